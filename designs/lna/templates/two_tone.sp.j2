{{ title }}

{{ banner }}
*
* Two tones of {{ pin_dbm }} dBm available power each from the 50 ohm port, and a
* second run {{ lower_db }} dB lower for the slope of the third-order products. The window of
* {{ window_ns }} ns starts after {{ settle_ns }} ns of settling{{ settle_note }}, and
* python -m loire.measure reads the runs listed in {{ plan }}.
.csparam pin_dbm = {{ pin_dbm }}
{%- if ports %}

* two tones from port 1, and port 2 as the load
vtone_low tone_mid 0 dc 0 sin(0 0 {{ '%.10g' % pairs[0][0] }}) portnum 1 z0 50
vtone_high {{ port }} tone_mid dc 0 sin(0 0 {{ '%.10g' % pairs[0][1] }})
vrfout {{ load }} 0 dc 0 portnum 2 z0 50
{%- else %}

* two tones behind the port
vtone_low tone_mid 0 dc 0 sin(0 0 {{ '%.10g' % pairs[0][0] }})
vtone_high rf_emf tone_mid dc 0 sin(0 0 {{ '%.10g' % pairs[0][1] }})
rsource rf_emf {{ port }} 50
{%- endif %}

{{ circuit }}

* integration method and tolerances
.options {{ options }}

.control
{{ operating }}

* keep the amplitudes in the const plot, which destroy all leaves
setplot const
save v({{ load }})
let amplitude = sqrt(8 * 50 * 1e-3 * 10^(pin_dbm / 10))
let amplitude_lower = amplitude / sqrt(10^({{ lower_db }} / 10))
let pin_lower = pin_dbm - {{ lower_db }}
echo "* two-tone runs: raw file, tones in Hz, dBm per tone, window start and length in s" > {{ plan }}
{% for low, high in pairs %}{% for level in levels %}
* {{ (low / 1e6) | int }}/{{ (high / 1e6) | int }} MHz{{ " at the lower input" if level }}
alter @vtone_low[sin] = [ 0 $&amplitude{{ level }} {{ '%.10g' % low }} ]
alter @vtone_high[sin] = [ 0 $&amplitude{{ level }} {{ '%.10g' % high }} ]
tran {{ step }} {{ stop }} {{ begin }} {{ step }}
write two_tone_{{ (low / 1e6) | int }}_{{ (high / 1e6) | int }}{{ level }}.raw v({{ load }})
echo "two_tone two_tone_{{ (low / 1e6) | int }}_{{ (high / 1e6) | int }}{{ level }}.raw {{ '%.10g' % low }} {{ '%.10g' % high }} $&pin{{ "_lower" if level else "_dbm" }} {{ start }} {{ window }}" >> {{ plan }}
destroy all
{% endfor %}{% endfor %}
.endc

.end
