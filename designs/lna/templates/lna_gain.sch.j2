{% import "devices.sch.j2" as dev -%}
v {xschem version=3.4.5 file_version=1.2
{{ banner }}
}
G {}
K {}
V {}
S {}
E {}
T {lna_gain: Q1 from unit npn13G2 instances and its base resistor Rb1} -400 -500 0 0 0.4 0.4 {}
{% for port in ports %}{{ dev.port(-400, -400 + 40 * loop.index0, port) }}{% endfor %}
{{ dev.rppd("RB1", 0, -200, s.rb1.w_um, s.rb1.l_um, "VB", "B", "GND") }}
{%- for unit in range(s.q1.units) %}
{{ dev.npn("Q1_%d" % (unit + 1), 200 + 160 * unit, 0, s.q1.nx, "COL", "B", "E", "GND") }}
{%- endfor %}
