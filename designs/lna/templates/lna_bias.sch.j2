{% import "devices.sch.j2" as dev -%}
v {xschem version=3.4.5 file_version=1.2
{{ banner }}
}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: delta-Vbe PTAT reference, PMOS mirror, start-up, Qref and bypass power-down} -400 -700 0 0 0.4 0.4 {}
{% for port in ports %}{{ dev.port(-400, -600 + 40 * loop.index0, port) }}{% endfor %}
{%- for unit in range(s.ptat.units) %}
{{ dev.npn("QA%d" % (unit + 1), 0 + 160 * unit, -400, s.ptat.nx_a, "ptat_base", "ptat_base", "GND", "GND") }}
{{ dev.npn("QB%d" % (unit + 1), 0 + 160 * unit, -200, s.ptat.nx_b, "mirror_gate", "ptat_base", "ptat_emitter", "GND") }}
{%- endfor %}
{{ dev.rppd("RPTAT", 0, 0, s.rptat.w_um, s.rptat.l_um, "ptat_emitter", "GND", "GND") }}
{{ dev.pmos("MA", 0, -800, s.mirror.w_um, s.mirror.l_um, s.mirror.fingers, "ptat_base", "mirror_gate", "VDD", "VDD") }}
{{ dev.pmos("MB", 200, -800, s.mirror.w_um, s.mirror.l_um, s.mirror.fingers, "mirror_gate", "mirror_gate", "VDD", "VDD") }}
{{ dev.pmos("MR", 400, -800, s.mirror.w_um * s.mirror.ratio, s.mirror.l_um, s.mirror.fingers * s.mirror.ratio, "VB", "mirror_gate", "VDD", "VDD") }}
{{ dev.pmos("MSU", 800, -800, s.startup.pullup_w_um, s.startup.pullup_l_um, 1, "startup", "BYP", "VDD", "VDD") }}
{{ dev.npn("QS", 800, -600, s.startup.sense_nx, "startup", "ptat_base", "GND", "GND") }}
{{ dev.nmos("MSW", 1000, -600, s.startup.switch_w_um, s.startup.switch_l_um, 1, "mirror_gate", "startup", "GND", "GND") }}
{{ dev.nmos("MCL", 1200, -600, s.powerdown.clamp_w_um, s.powerdown.l_um, 1, "startup", "BYP", "GND", "GND") }}
{{ dev.pmos("MIP", 800, -300, s.powerdown.inverter_p_w_um, s.powerdown.l_um, 1, "byp_n", "BYP", "VDD", "VDD") }}
{{ dev.nmos("MIN", 800, -150, s.powerdown.inverter_n_w_um, s.powerdown.l_um, 1, "byp_n", "BYP", "GND", "GND") }}
{{ dev.pmos("MOFF", 1000, -300, s.powerdown.gate_off_w_um, s.powerdown.l_um, 1, "mirror_gate", "byp_n", "VDD", "VDD") }}
{{ dev.nmos("MPD", 1200, -150, s.powerdown.node_off_w_um, s.powerdown.l_um, 1, "VB", "BYP", "GND", "GND") }}
{%- for unit in range(s.qref.units) %}
{{ dev.npn("QR%d" % (unit + 1), 0 + 160 * unit, 300, s.qref.nx, "VB", "ref_base", "GND", "GND") }}
{%- endfor %}
{%- for segment in range(s.rbal.segments) %}
{{ dev.rppd("RBAL%d" % (segment + 1), 0 + 100 * segment, 500, s.rbal.w_um, s.rbal.l_um,
            "VB" if loop.first else "bal%d" % segment, "ref_base" if loop.last else "bal%d" % (segment + 1), "GND") }}
{%- endfor %}
{{ dev.cmim("CDEC", 800, 300, s.cdec.w_um, s.cdec.l_um, "VB", "GND") }}
