{{ title }}

{{ banner }}
*
* One transient at {{ frequency_mhz }} MHz steps the available power from the 50 ohm
* port through {{ levels | length }} levels, {{ levels[0].dbm }} to {{ levels[-1].dbm }} dBm. A level holds {{ hold_ns }} ns
* (the first {{ first_hold_ns }} ns), and the last {{ window_ns }} ns of each hold are its Fourier window.
* python -m loire.compression reads the windows listed in {{ plan }}.

* staircase envelope of the source EMF, times the carrier
venvelope envelope 0 pwl(
{%- for time, amplitude in corners %}
+ {{ time }} {{ amplitude }}
{%- endfor %}
+ )
bsource rf_emf 0 v = v(envelope) * sin({{ omega }} * time)
rsource rf_emf {{ port }} 50

{{ circuit }}

* collector-emitter voltage as a node of its own
bvce {{ vce_node }} 0 v = {{ vce }}

* integration method and tolerances
.options {{ options }}

.control
save v({{ load }}) v({{ vce_node }})
tran {{ step }} {{ stop }} {{ begin }} {{ step }}
write {{ raw }} v({{ load }}) v({{ vce_node }})

* plan of the windows, written last so that it exists only after a whole run
echo "* p1db run: raw file, output and vce vectors, frequency in Hz" > {{ plan }}
echo "run {{ raw }} v({{ load }}) v({{ vce_node }}) {{ frequency }}" >> {{ plan }}
echo "* levels: available power in dBm, window start and length in s" >> {{ plan }}
{%- for level in levels %}
echo "level {{ level.dbm }} {{ level.start }} {{ window }}" >> {{ plan }}
{%- endfor %}
.endc

.end
