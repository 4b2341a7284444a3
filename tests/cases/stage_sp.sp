Degenerated npn13G2 stage with its networks, S-parameters and input impedance

* Second simulation of the hand equations. The caller sets units, nx, vbe and
* every network value; the package comes from the corner. Le is an ideal
* inductor, the base is fed from an ideal source through 1 H, and the pads
* return to the board ground as in the hand equations.
.param f_centre = {(f_low + f_high) / 2}
.param w_centre = {6.283185307 * f_centre}
.csparam f_test = {f_test}

* RF input: port, Lb with its loss, bond wire, pad and Cin
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
lb p1 lb_loss {lb}
rlb lb_loss rfin_board {w_centre * lb / q_offchip}
lrfin_bond rfin_board rfin_pad {l_bond}
crfin_pad rfin_pad 0 {c_pad}
cin rfin_pad cin_out {cin}
vsense cin_out base dc 0

* bias of the base
vbias bias 0 dc {vbe}
lbias bias base 1

* Q1 with Cbe, the feedback and Le through the ground return
xq1 col base emitter 0 npn13G2 Nx={nx} m={units}
cbe base emitter {cbe}
rfb base feedback {rfb}
cfb feedback col {cfb}
le emitter die_ground {le}
lground die_ground 0 {l_ground}

* collector: pad, bond wire and Lc with its loss from the supply
ccol_pad col 0 {c_pad}
lcol_bond col col_board {l_bond}
lc col_board lc_loss {lc}
rlc lc_loss supply {w_centre * lc / q_offchip}
vsupply supply 0 dc {vdd}

* output divider, pad, bond wire and port
c1 col rfout {c1}
c2 rfout 0 {c2}
crfout_pad rfout 0 {c_pad}
lrfout_bond rfout p2 {l_bond}
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let ic_ma = -i(vsupply) * 1e3
echo "ic_ma = $&ic_ma"

* impedance into the base with port 2 terminated
ac lin 1 $&f_test $&f_test
let zbase = v(base) / i(vsense)
let zbase_re = real(zbase)
let zbase_im = imag(zbase)
echo "zbase_re = $&zbase_re"
echo "zbase_im = $&zbase_im"

sp lin 1 $&f_test $&f_test
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let zin = 50 * (1 + s_1_1) / (1 - s_1_1)
let zport_re = real(zin)
let zport_im = imag(zin)
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "zport_re = $&zport_re"
echo "zport_im = $&zport_im"
.endc

.end
