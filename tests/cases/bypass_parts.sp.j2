* Behavioural cubic between 150 ohm terminations, for the bypass bench's two runs
*
* The input sees 150 ohm, and the cubic's output drives port 2 through 150 ohm,
* so S21 is 2 x 2 (150 / 200) (50 / 200) = 0.75 (-2.499 dB) at every frequency.
rterm rf_port 0 150
bcubic cubic_out 0 v = 2 * (v(rf_port) + {{ a3 }} * v(rf_port) * v(rf_port) * v(rf_port))
rout cubic_out rf_load 150
{%- if stop %}

* A switch that discharges its own capacitor at 0.5 V chatters without end once
* the pulse has charged it, so every transient stops with a time step too small
* after about 0.5 ns. Nothing flows before 10 ps, so .op and .sp run as without it.
istop 0 stop pulse(0 1m 10p 1p 1p 1 2)
cstop stop 0 1p
sstop stop 0 stop 0 chatter
.model chatter sw vt=0.5 vh=0 ron=1 roff=1e12
{%- endif %}
