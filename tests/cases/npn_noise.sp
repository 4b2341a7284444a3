Noise parameters of an npn13G2 array from the two-port noise analysis

* Second simulation of the noise match. The caller sets units, nx, vbe, vce
* and f_test. Ideal feeds bias the base and collector, and 1 F capacitors
* couple the ports.
.csparam f_test = {f_test}

vbias bias 0 dc {vbe}
lbias bias base 1
vcollector supply 0 dc {vce}
lcollector supply col 1
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cp1 p1 base 1
cp2 p2 col 1
xq1 col base 0 0 npn13G2 Nx={nx} m={units}

.control
op
let ic_ma = -i(vcollector) * 1e3
echo "ic_ma = $&ic_ma"
sp lin 1 $&f_test $&f_test 1
let nfmin_db = real(nfmin)
let rn_ohm = real(rn)
let zopt = 50 * (1 + sopt) / (1 - sopt)
let zopt_re = real(zopt)
let zopt_im = imag(zopt)
echo "nfmin_db = $&nfmin_db"
echo "rn_ohm = $&rn_ohm"
echo "zopt_re = $&zopt_re"
echo "zopt_im = $&zopt_im"
.endc

.end
