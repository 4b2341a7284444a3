LNA bias start-up from a supply ramp and after bypass

* The supply ramps in 10 us with BYP low; BYP is high from 20 us to 30 us
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
vbyp byp 0 dc 0 pwl(0 0 20u 0 20.1u {vdd} 30u {vdd} 30.1u 0)
le_standin emitter 0 0.8n
xbias supply 0 byp vb lna_bias
xgain vb base supply emitter 0 lna_gain

.control
op
let settled_ma = -i(vsupply) * 1e3
echo "settled_ma = $&settled_ma"
* Gear integration and steps of at most 2 ns, because the trapezoidal rule or
* longer steps stop with a time step too small on the regenerative restart
* after bypass at some corners (5 ns at slow_cap_low, 85 C)
option method=gear
tran 2n 40u
let current_ma = -i(vsupply) * 1e3
meas tran powerup_ma find current_ma at=19u
meas tran bypass_ma find current_ma at=29u
meas tran restart_ma find current_ma at=40u
.endc

.end
