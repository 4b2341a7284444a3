* Behavioural cubic y = x - a3 x^3 behind a matched input, and a known vce

* ngspice's power operator takes the magnitude of a negative base, so the cube
* is written as a product
rterm rf_port 0 50
bcubic rf_load 0 v = v(rf_port) - {{ a3 }} * v(rf_port) * v(rf_port) * v(rf_port)
rload rf_load 0 50

* collector and emitter of a known vce: {{ vce_dc }} V dc and {{ vce_amplitude }} V at the carrier
vknown_collector known_collector 0 dc 0 sin({{ vce_dc + 0.2 }} {{ vce_amplitude }} {{ frequency }})
vknown_emitter known_emitter 0 dc 0.2
