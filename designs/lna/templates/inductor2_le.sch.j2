{% import "devices.sch.j2" as dev -%}
v {xschem version=3.4.5 file_version=1.2
{{ banner }}
}
G {}
K {}
V {}
S {}
E {}
T {inductor2_le: the degeneration spiral between LA and LB, over its shield and inside its ring on GND} -400 -300 0 0 0.4 0.4 {}
{% for port in ports %}{{ dev.port(-400, -200 + 40 * loop.index0, port) }}{% endfor %}
{{ dev.inductor("L1", 0, 0, s.spiral.w_um, s.spiral.s_um, s.spiral.d_um, s.spiral.turns, "LA", "LB", "GND") }}
