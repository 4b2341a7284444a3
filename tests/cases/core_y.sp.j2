LNA core: admittances at the base and the collector

* Rendered by tests/test_lna_rf.py. Ideal dc blocks take the ports to the
* base and collector of the block, an ideal choke feeds the collector, and
* RFIN and RFOUT are left open through 1 Tohm.
.param test_hz = {{ frequency }}
.csparam test_hz = test_hz

vsupply vdd 0 dc {vdd}
vbyp byp 0 dc 0
vbase_port base_port 0 dc 0 ac 1 portnum 1 z0 50
cbase_block base_port xlna.b 1
vcollector_port collector_port 0 dc 0 ac 0 portnum 2 z0 50
ccollector_block collector_port col 1
lchoke vdd col 1
rrfin_open rfin 0 1e12
rrfout_open rfout 0 1e12

xlna vdd 0 rfin rfout col byp lna

.control
sp lin 1 $&test_hz $&test_hz
{%- for row in (1, 2) %}{% for column in (1, 2) %}
let part_re = real(y_{{ row }}_{{ column }})
let part_im = imag(y_{{ row }}_{{ column }})
echo "y{{ row }}{{ column }}_re = $&part_re"
echo "y{{ row }}{{ column }}_im = $&part_im"
{%- endfor %}{% endfor %}
.endc

.end
