LNA dc bench: supply current in both modes

{{ banner }}

* 50 ohm port
vrfin rf_source 0 dc 0
rsource rf_source rf_port 50

{{ package }}

* 50 ohm load
rload rf_load 0 50

.control
op
let supply_current_ma = -i(vsupply) * 1e3
let ptat_voltage_mv = v(xlna.xbias.ptat_emitter) * 1e3
let bias_voltage_v = v(xlna.vb)
echo "supply_current_ma = $&supply_current_ma"
echo "ptat_voltage_mv = $&ptat_voltage_mv"
echo "bias_voltage_v = $&bias_voltage_v"

* bypass mode: BYP at the supply
let byp_high = v(supply)
alter vbyp dc = byp_high
op
let bypass_current_ua = -i(vsupply) * 1e6
echo "bypass_current_ua = $&bypass_current_ua"
.endc

.end
