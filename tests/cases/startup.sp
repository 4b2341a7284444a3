LNA bias start-up from a supply ramp and after bypass

* The supply ramps in 10 us with BYP low; BYP is high from 50 us to 70 us
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
vbyp byp 0 dc 0 pwl(0 0 50u 0 50.1u {vdd} 70u {vdd} 70.1u 0)
le_standin emitter 0 0.8n
xbias supply 0 byp vb lna_bias
xgain vb base supply emitter 0 lna_gain

.control
op
let settled_ma = -i(vsupply) * 1e3
echo "settled_ma = $&settled_ma"
* Gear integration and steps of at most 5 ns, because the trapezoidal rule or
* 20 ns steps stop with a time step too small on the regenerative restart after
* bypass at some corners
option method=gear
tran 5n 100u
let current_ma = -i(vsupply) * 1e3
meas tran powerup_ma find current_ma at=45u
meas tran bypass_ma find current_ma at=65u
meas tran restart_ma find current_ma at=100u
.endc

.end
