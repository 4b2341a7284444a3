{{ title }}

{{ banner }}
*
* S-parameters between 50 ohm ports: the band figures at {{ band_points }} points from
* f_low to f_high, and the lower of the Edwards-Sinsky factors mu and mu' at
* {{ per_decade }} points a decade from {{ sweep_low }} to {{ sweep_high }} Hz, refined around the
* lowest point, over the whole sweep and below {{ below }} Hz.
.csparam band_low = {f_low}
.csparam band_high = {f_high}

{{ circuit }}

.control
* band figures
sp lin {{ band_points }} $&band_low $&band_high
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let s21_min_db = vecmin(s21_db)
let s11_max_db = vecmax(s11_db)
let s22_max_db = vecmax(s22_db)
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"

* stability over the wide sweep
sp dec {{ per_decade }} {{ sweep_low }} {{ sweep_high }}
set sweep_plot = $curplot
{%- for name, stability, fine in ((lowest, stability, true), (lowest_below, stability_below, false)) %}

* {{ name }}: lowest point of the sweep{{ " below %s Hz" % below if not fine }}
setplot $sweep_plot
{{ stability }}
let points = length(factor)
let below = frequency[0]
let above = frequency[points - 1]
if best > 0
  let below = frequency[best - 1]
end
if best < points - 1
  let above = frequency[best + 1]
end
let coarse_f = frequency[best]
echo "{{ name }}_coarse = $&lowest"
echo "{{ name }}_coarse_hz = $&coarse_f"

* Refine between the neighbours of the lowest point; the coarse figures go
* through shell variables, because a new analysis hides the old plot's vectors
set coarse_min = $&lowest
set refine_low = $&below
set refine_high = $&above
sp lin {{ refine_points }} $refine_low $refine_high
{{ stability }}
let fine_f = frequency[best]
let figure = $coarse_min
if lowest < figure
  let figure = lowest
end
echo "{{ name }} = $&figure"
echo "{{ name }}_hz = $&fine_f"
{%- if fine %}

* S-parameters at the refined lowest point, for a check outside ngspice
{%- for row, column in ((1, 1), (1, 2), (2, 1), (2, 2)) %}
let part = s_{{ row }}_{{ column }}[best]
let part_re = real(part)
let part_im = imag(part)
echo "fine_s{{ row }}{{ column }}_re = $&part_re"
echo "fine_s{{ row }}{{ column }}_im = $&part_im"
{%- endfor %}
let fine_lowest = lowest
echo "{{ name }}_fine = $&fine_lowest"
{%- endif %}
{%- endfor %}
.endc

.end
