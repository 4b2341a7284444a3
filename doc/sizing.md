# Sizing search

`loire size` writes `designs/lna/sizing.toml`, from which the schematic, the
layouts and the benches are built. It searches for the smallest block that
holds every binding row of the limits file at every corner and over
mismatch, and ranks the designs that do by their stretch rows. The search is
an Optuna study with a fixed seed and trial count. It starts from the hand
design of `loire equations` and from the sizing it was given, and moves from
the designs it has found, because Optuna's TPE from a random start found no
feasible point in 250 trials over the RF networks at five corners.

The search is the package `loire/search`, in four modules.

| Module | Holds |
| --- | --- |
| `space.py` | the searched values and their bounds, the sizing of a trial, and the starting points |
| `stages.py` | the rows as the search judges them, the stages of a trial, and the verification of a chosen design |
| `margins.py` | the screening margins of the hand IIP3, the compression corrections, and the screening file |
| `study.py` | the sampler, the Optuna study with its workers and rounds, the choice, the report, and the writing of the sizing file |

## Variables

Every trial sets the values below. Floats are searched on a log scale and
rounded to four digits, and the spiral's geometry to the kit's 5 nm grid.

| Value | Range | Device |
| --- | --- | --- |
| `q1.groups`, `q1.nx` | 3 to 6, and Nx of 1, 2, 4 or 8 | Q1 of 8 x groups emitters as units of Nx; Qref follows as `groups` units of Nx 1, so both run at one current density |
| `ptat.nx_b` | 4 to 10 | area ratio of the delta-Vbe pair |
| `rptat.l_um` | 4 to 16 um | Rptat, and with it the reference current |
| `mirror.ratio` | 6 to 24 | PMOS mirror ratio into Qref |
| `rb1.l_um` | 5 to 40 um | Rb1; Rbal follows as eight times its resistance in four segments |
| `cdec.w_um` | 15 to 50 um | square Cdec |
| `powerdown.node_off_w_um` | 0.5 to 4 um | Mpd, the mirror-node pull-down of bypass |
| `spiral.w_um`, `s_um`, `d_um`, `turns` | 3 to 20 um, 2 to 6 um, 40 to 250 um, 1 to 3 | degeneration spiral |
| `capacitors.*` | Cin 0.5 to 8 pF, Cbe 0.01 to 2 pF, Cfb 0.2 to 8 pF, C1 0.1 to 5 pF, C2 0.01 to 5 pF, Cstab 0.2 to 8 pF | cap_cmim |
| `resistors.*` | Rfb 200 ohm to 10 kohm, Rstab 100 ohm to 5 kohm, Rg 2 to 20 kohm | rppd |
| `bypass.w_um` | 10 to 150 um | Mbyp, in fingers of about 10 um |
| `offchip.lb_nh`, `lc_nh` | 0.5 to 10 nH, 1 to 15 nH | off-chip Lb and Lc |

The netlister refuses a trial whose spiral is under the kit's smallest inner
diameter, or whose capacitor or resistor is outside the cap_cmim and rppd
PCells, and such a trial costs no simulation. These rules are the kit's
device rules of `loire/devices.py`, which the netlister, the area model and the
hand equations use, and from which the layouts take the drawing grid. Qref of 2 units is left out
because `lna_bias` fails LVS with it (`tests/misses.md`). The start-up
devices, the rest of the power-down switches, the mirror's geometry and the
resistor width keep the values of the sizing the search starts from.

## Stages

A trial runs the stages in order, on the schematic netlists of its own sizing
in its worker's folder, one ngspice run at a time, and stops at the first
stage that fails.

| Stage | Runs | Rows held | Stretch rows measured |
| --- | --- | --- | --- |
| 1 | dc at the five corners, over the 40 mismatch seeds at typical, and at -20 and 85 C with 1.14 and 1.26 V at every corner (65 runs) | supply_current, mc_supply_current | bypass_current, supply_current_temperature |
| 2 | sp with the fine mu sweep, noise, and sp with BYP high at every corner (15 runs), with Q1's B-E, C-E and B-C couplings beside the block | s21, s11, nf, stability | s22, bypass_loss |
| 3 | hand IIP3 of `loire equations` at every corner with the block's own networks and the Q1 current of stage 1, less that corner's screening margin; the class-A compression bound | iip3 | icp1db, vce_peak (estimated) |
| 4 | for the chosen designs only: the iip3, bypass and p1db benches at every corner, sp over the 40 seeds, sp and noise at the 20 temperature and supply extremes, and the start-up transient at every corner and extreme (130 runs) | iip3, mc_s21, start-up | icp1db, vce_peak, bypass_iip3, bypass_loss, s21_temperature, nf_temperature |

The couplings are those of `couplings.ASSUMED_FF`, twice the extraction of
the drawn Q1 array of 24 emitters, scaled with the trial's emitter count;
`tests/test_couplings.py` holds the drawn cell to them. The start-up check of
stage 4 asks that the current after the supply ramp and after bypass equal
the operating point's within 1 % and that the bias draw nothing in bypass.

## Starting points

The study enqueues four trials before its sampler moves anything: the sizing
it was given, that sizing with Rptat moved twice, and the hand design of
`loire equations`. The two moves of Rptat aim at the supply_current_temperature
row, whose window (2.0 to 4.0 mA at every corner and at -20 and 85 C with
1.14 and 1.26 V) the PTAT reference spans almost whole. The search's own
steps on Rptat are log-normal with a sigma of 15 % and move one to three
values of 24 at a time, so a move of 4 % on Rptat alone, which is what the
committed sizing needed, is drawn about once in 500 trials.

| Start | Rptat | Aim |
| --- | --- | --- |
| centred | scaled so that the lowest and the highest current at the extremes sit at equal scaled margins, (I_low - 2.0) / 2.0 = (4.0 - I_high) / 4.0 | the widest margin the row can have at this bias |
| edge | the least move that brings both ends inside the row with 0.5 % of the limit to spare | the least current given up |

Both are placed by two passes of dc runs at the 20 extremes. The first pass
measures the sizing as given and guesses Rptat with the current following
1/R. The second measures that guess and gives the exponent k of I ~ R^-k
(0.94 on the committed sizing, because the contacts' temperature coefficient
differs from the body's), which places both starts. The edge start is left
out when the sizing already fits the row, or when its spread is wider than
the row.

## Objectives and choice

A trial has two objectives, both minimised: the block's area from
`loire/area.py`, and the sum of its scaled stretch shortfalls. Each
shortfall is scaled by its own limit: dB and dBm rows by 1 dB, currents and
voltages as a fraction of the limit. A peak Vce of 1.76 V (0.10) thus weighs
less than an ICP1dB 0.3 dB short, and a hot current of 4.14 mA (0.035) adds
to a peak Vce 0.39 short instead of hiding behind it. The sum is a scalar,
so Optuna's front stays two-dimensional. A stretch row that `signoff/pending`
records as out of reach (a row `loire:stretch:NAME` whose reason begins with
"out of reach") leaves the sum, because no design can move it and it would
otherwise outweigh every row that can move. The study keeps the list it
started with. A trial that fails a stage is infeasible, and its constraint
grows with the stages it did not pass.

The choice is made on the Pareto front of the feasible trials that passed
the screen or stage 4:

1. The front's best is its design of least summed shortfall, the smaller on
   a tie.
2. A design that misses a stretch row which the best meets is never chosen.
   A row that a design has not measured (the stage 4 rows of a design not yet
   verified) does not count against it.
3. Among the rest, the smallest design whose sum lies within 0.1 of the
   best's is chosen.

The second rule is the one that decides the hot-current row. With the sum
alone, trial 132 of the earlier study (vce_peak 0.395 and the hot current
0.036 short) lies within the tolerance of a design of slightly larger area
that meets the hot current, and would win on area. The tolerance still
matters where two designs miss the same rows: it keeps an area objective
from trading a useful bypass for a slightly better one at a large area.

After each round of trials the chosen design and the next one in that order
run stage 4. A design that misses a binding row there is dropped, and when
the mismatch samples take S21 under its row, later trials hold S21 higher by
that shortfall.

`loire size` writes every finished trial to `designs/lna/trials.csv` beside
the sizing: its area, stages, screen and verification, each stretch row's
scaled shortfall, its place in the order of choice, its worst figures and its
searched values. `search.study.choice_of_table` makes the choice again from
that table, without the study's database, and `tests/test_optimise.py`
holds it to the committed sizing's trial.

The area model places the drawn cells the way their generators do, so it
meets the bounding boxes of `lna_bias` and `lna_gain` within 0.01 % on the
committed sizing and on four changed ones (`tests/test_area.py`, 10 % asked).
The top cell is not drawn yet, so its spiral, capacitors, resistors and Mbyp
are summed from their drawn outlines with the keep-out that the kit's
inductor PCell draws around a spiral, plus 15 % for routing. That share is an
allowance, not a measurement.

## Screening margins

The hand IIP3 is screened with a margin for each corner, 1 dB until a design
has been measured there. After each verified design, the margin of each
corner becomes the largest hand-minus-measured IIP3 seen at that corner plus
0.3 dB. A hand figure that reads low therefore loosens the screen of its
corner, and one that reads high tightens it. The compression bound is a
bound, not a figure: it assumes the collector current cannot swing past the
bias current. Each corner's estimate is therefore moved by the mean
measured-minus-estimated error that the verified designs showed there.

`loire size` writes the errors it saw to `designs/lna/screening.toml` beside
the sizing, and a study that starts from that sizing starts with those
margins and corrections. While no trial passes the screen, the trials that
missed only the hand IIP3 screen are verified in place of a chosen design, so
a margin that is too wide can still be corrected.

## The study behind the committed sizing

The committed sizing is trial 111 of one uninterrupted study on this machine,
run on commit 3daa17e from the sizing before it (trial 74 of the earlier
study) and the screening file that study wrote:

    loire size --trials 120 --jobs 7 --rounds 3 --verify 2

It ran from 20:34 to 21:36 on seven cores, 62 minutes in all, with
`signoff/pending` recording vce_peak as out of reach (doc/stretch_rows.md).
It is the first study with the spiral model of the drawn spiral cell
(doc/spiral.md): TopMetal1 bridges and feeds, TopVia2 cuts and the
capacitance to the shield. On that model the sizing before it missed
s21_temperature (11.82 dB at slow_cap_high, 85 C and 1.14 V), which is why
the study was run. It is also the first in which Rptat, Rb1, Cdec and the
power-down switch are snapped to the 5 nm drawing grid. A run of the same
command on the commit before chose an Rptat of 8.744 um, which the kit's
DRC deck refused as off the grid, and was discarded. The study's report, from
which the tables below are taken, was written to `build/size/report.md`, and
`designs/lna/trials.csv` holds every trial.

| Stage | Trials that reached it | Runs |
| --- | --- | --- |
| 1: dc, mismatch and extremes | 120 | 7,800 |
| 2: sp, noise and bypass sp | 120 | 1,800 |
| 3: hand IIP3 and compression bound | 72 | unit-device runs only |
| 4: verification | 5 designs | 600 |

59 of the 120 trials passed stage 3. Of the others, 44 failed s21, 13 the
hand IIP3 screen, 3 stability and 1 nf. The sizing as given (trial 0) failed
s21 in stage 2 on the new model. The centred start (trial 1) moved Rptat
from 8.57 to 8.33 um, which takes the current at the extremes from 2.035 to
3.734 mA to about 2.086 to 3.828 mA, and passed stage 3. No edge start was
run, because the base's current already fitted the row. The hand design
(trial 2) failed s21.

The five verified designs all held every binding row. Trials 39 and 58
missed s21_temperature at 11.94 and 11.95 dB, trials 68, 111 and 119 met it
at 12.06 to 12.16 dB. The hand IIP3 margins ended at 0.77 dB (typical),
0.22 dB (slow_cap_high), -0.59 dB (slow_cap_low), 2.91 dB (fast_cap_high)
and 2.22 dB (fast_cap_low).

The Pareto front of the trials that may be chosen, with vce_peak left out
of the sum:

| Trial | Area (um2) | Summed scaled shortfall | Rows missed | Order of choice | Verified |
| --- | --- | --- | --- | --- | --- |
| 110 | 37,989 | 0.019 | supply_current_temperature_max | 4 | no |
| 109 | 41,080 | 0.005 | supply_current_temperature_max | 3 | no |
| 119 | 42,104 | 0.002 | supply_current_temperature_max | 2 | yes |
| 111 | 43,162 | 0.000 | none | 1 | yes |

Trial 111 is the front's best and meets every stretch row left in the sum.
Trials 119, 109 and 110 lie within the 0.1 tolerance and are smaller, but
each misses the hot current, which trial 111 meets, so the second rule bars
them.

Trial 111 is 4 % smaller than the sizing it started from (45,012 um2).
Rptat is 8.33 um where it was 8.57 um, the centred start's. The PTAT ratio
rises to 8 and the mirror ratio falls to 14. The spiral keeps w 3.255 um and
s 2.205 um with d 73.19 um. Cdec falls to 44.87 um a side, Cstab to 3.31 pF
and Mbyp to 31.2 um in three fingers, and Rg rises to 15.07 kohm. Its
figures in the study, with the large-signal benches of stage 4:

| Corner | Current (mA) | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | mu | Hand IIP3 (dBm) | IIP3 (dBm) | ICP1dB (dBm) | Peak Vce (V) | Bypass S21 (dB) | Bypass IIP3 (dBm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 2.799 | 12.84 | -14.54 | -16.28 | 1.45 | 1.008 | 0.01 | -0.14 | -9.36 | 2.128 | -3.94 | 26.14 |
| slow_cap_high | 2.523 | 12.19 | -12.68 | -12.22 | 1.57 | 1.007 | -2.62 | -2.23 | -10.79 | 1.847 | -3.60 | 24.59 |
| slow_cap_low | 2.523 | 12.70 | -16.75 | -17.08 | 1.59 | 1.011 | -2.63 | -1.42 | -10.70 | 2.070 | -4.22 | 25.25 |
| fast_cap_high | 3.159 | 13.03 | -12.37 | -16.13 | 1.33 | 1.007 | 3.28 | 1.45 | -8.61 | 2.153 | -3.77 | 27.24 |
| fast_cap_low | 3.159 | 13.30 | -15.93 | -19.79 | 1.34 | 1.010 | 3.50 | 2.25 | -10.28 | 2.216 | -4.42 | 27.68 |

S21 at the extremes stayed at 12.06 dB or more, and S21 over the mismatch
samples at 12.80 dB or more. S21, S11, S22, NF and mu are those of stage 2,
with Q1's assumed couplings beside the block, so they lie a little under the
sign-off figures of the README. The search drives the tightest rows towards
their limits: s21_temperature has 0.06 dB left, as in the study before.
That margin is the schematic's: with the extracted `lna_bias` and `lna_gain`,
s21_temperature and mc_s21 fail at slow_cap_high (README, "Figures").

The sizing is provisional. The search runs on the schematic, with the spiral
as its model, and no schematic-to-extraction shift has been measured on the
block yet, because the top cell is not laid out. When it is, the shift of
each row becomes a guard band of that row in the search, as described under
"Stages", and the sizing is searched again.

## The stretch rows left unmet

On the block's schematic, vce_peak is the only stretch row that the chosen
design misses (s21_temperature fails with the extracted cells, above): its
collector swings to 2.216 V at ICP1dB (fast_cap_low). doc/stretch_rows.md
records the row as out of reach with three kinds of attempt, so the search
leaves it out of the sum. Its best figure on a feasible trial of this study
is 2.195 V (trial 10, 45,013 um2), where the supply current at the slow
corners (2.523 to 2.457 mA), S21, NF, IIP3 (-2.23 to -2.94 dBm), the cold
current, S22 and ICP1dB moved against it. The peak falls only as the
current and the gain fall.

supply_current_temperature is met: 2.090 to 3.828 mA over the corners and
extremes in stage 1 of the study. The reference stays PTAT, centred by Rptat
alone.
doc/stretch_rows.md gives the runs behind that, and why no Vbe/R term was
added.

## Baseline

`benchmarks/size_baseline.py` runs the same stages with the same trial
budget twice, once as `loire size` does it and once with Optuna's TPE from a
random start, without verification and with margins of 1 dB. A run with
`--trials 60 --jobs 2` from the same starting sizing as the study, from
03:50 to 04:55 beside the study, printed:

| Search | First feasible trial | Trials to it | Runs to it | Runs, all 60 trials |
| --- | --- | --- | --- | --- |
| loire size | 3 | 4 | 320 | 4,320 |
| plain TPE | none | more than 60 | more than 2,508 | 2,508 |

Plain TPE found no feasible design in 60 trials, so it took more than 15
times the trials and more than 7.8 times the runs of `loire size`. Most of
its trials left the supply-current window (28) or failed s21 (27). An
earlier run of the script from the same sizing, before the second and third
fixes above, printed the same first feasible trial and the same TPE figures.
