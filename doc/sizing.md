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

The committed sizing is trial 74 of one uninterrupted study on this machine,
run on commit bf2437d from the sizing before it (trial 132 of the earlier
study) and the screening file that study wrote:

    loire size --trials 120 --jobs 8 --rounds 3 --verify 2

It ran from 15:34 to 16:50 on eight cores, 76 minutes in all, with
`signoff/pending` recording vce_peak as out of reach (doc/stretch_rows.md).
A trial that reached stage 3 took 74 s of one worker (median). The study's
report, from which the tables below are taken, was written to
`build/size/report.md`, and `designs/lna/trials.csv` holds every trial.

| Stage | Trials that reached it | Runs |
| --- | --- | --- |
| 1: dc, mismatch and extremes | 117 (3 more were refused by the netlister) | 7,579 |
| 2: sp, noise and bypass sp | 115 | 1,725 |
| 3: hand IIP3 and compression bound | 84 | unit-device runs only |
| 4: verification | 9 designs | 1,080 |

60 of the 120 trials passed stage 3. Of the others, 28 failed s21, 24 the
hand IIP3 screen, 3 stability and 2 stopped on an ngspice error (trials 28
and 48). The four starts ran as expected. The sizing as given (trial 0)
passed with 2.229 to 4.145 mA at the extremes. The centred start (trial 1,
Rptat 8.875 um, 2.072 to 3.855 mA) failed the hand IIP3 screen at
slow_cap_high, where it read -2.846 dBm less a margin of 0.22 dB, although
the iip3 bench reads -2.208 dBm on it there. The edge start (trial 2,
Rptat 8.57 um, 2.140 to 3.980 mA) passed. 94 of the 120 trials kept its
Rptat of 8.57 um, the chosen design among them. The hand design (trial 3) failed s21.

The nine verified designs all held every binding row. The verification
printed IIP3 of -2.12 to -1.65 dBm at the worst corner and S21 over the
mismatch samples of 12.65 to 13.90 dB. One p1db run stopped, on trial 106
at slow_cap_low, so its icp1db and vce_peak rows are unmeasured. Six
designs near 44,520 um2 (trials 94, 105, 106, 108, 109 and 115) missed
s21_temperature at 11.88 to 11.93 dB. Trial 119, at 40,995 um2, missed the
hot current instead. The hand IIP3 margins ended at 0.26 dB (typical),
0.22 dB (slow_cap_high), -0.76 dB (slow_cap_low), 1.66 dB (fast_cap_high)
and 1.31 dB (fast_cap_low).

The Pareto front of the trials that may be chosen, with vce_peak left out
of the sum:

| Trial | Area (um2) | Summed scaled shortfall | Rows missed | Order of choice | Verified |
| --- | --- | --- | --- | --- | --- |
| 110 | 39,611 | 0.141 | supply_current_temperature_max | 6 | no |
| 111 | 39,749 | 0.141 | supply_current_temperature_max | 5 | no |
| 119 | 40,995 | 0.139 | supply_current_temperature_max | 4 | yes |
| 115 | 44,521 | 0.124 | s21_temperature | 3 | yes |
| 116 | 44,522 | 0.034 | supply_current_temperature_max | 2 | no |
| 74 | 45,012 | 0.000 | none | 1 | yes |

Trial 74 is the front's best and meets every stretch row left in the sum,
so every design that misses one of them comes after it. Trial 116 lies
within the 0.1 tolerance and is 490 um2 smaller. It misses the hot current
by 0.14 mA, and the second rule bars it. The choice reached trial 74 only
after the last round. Each of the six designs near 44,520 um2 was the
smallest with no measured shortfall until stage 4 measured its
s21_temperature, so the study verified them one after another.

Trial 74 is 9 % smaller than the sizing it started from (49,472 um2). Rptat
is 8.57 um where it was 8.2 um, which is the edge start's centring of the
reference. The spiral is narrower (w 3.255 um, s 2.205 um). Cdec grows to
49.49 um a side. Cstab falls to 4.33 pF, Mbyp to 45.7 um and Rg rises to
14.29 kohm. Its figures in the study, with the large-signal benches of
stage 4:

| Corner | Current (mA) | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | mu | Hand IIP3 (dBm) | IIP3 (dBm) | ICP1dB (dBm) | Peak Vce (V) | Bypass S21 (dB) | Bypass IIP3 (dBm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 2.786 | 12.84 | -14.85 | -16.27 | 1.44 | 1.009 | -0.10 | 0.21 | -9.33 | 2.135 | -3.85 | 28.60 |
| slow_cap_high | 2.499 | 12.17 | -12.97 | -12.25 | 1.57 | 1.007 | -2.68 | -2.10 | -10.68 | 1.855 | -3.48 | 27.46 |
| slow_cap_low | 2.499 | 12.68 | -17.16 | -17.16 | 1.59 | 1.012 | -2.68 | -1.31 | -10.62 | 2.077 | -4.13 | 27.81 |
| fast_cap_high | 3.163 | 13.05 | -12.48 | -15.98 | 1.31 | 1.008 | 3.08 | 2.11 | -8.59 | 2.162 | -3.66 | 29.55 |
| fast_cap_low | 3.163 | 13.33 | -16.02 | -19.59 | 1.33 | 1.011 | 3.30 | 2.68 | -10.29 | 2.220 | -4.34 | 29.62 |

Over the extremes it drew 2.071 to 3.835 mA, and S21 there stayed at
12.06 dB or more. S21, S11, S22, NF and mu are those of stage 2, with Q1's
assumed couplings beside the block, so they lie a little under the sign-off
figures of the README. The search drives the tightest rows towards their
limits: S21 at slow_cap_high has 0.17 dB left in stage 2, and
s21_temperature 0.06 dB.

The sizing is provisional. The search runs on the schematic, and no
schematic-to-extraction shift has been measured on the block yet, because
the top cell is not laid out. When it is, the shift of each row becomes a
guard band of that row in the search, as described under "Stages", and the
sizing is searched again.

## The stretch rows left unmet

vce_peak is the only stretch row that the chosen design misses: its
collector swings to 2.220 V at ICP1dB (fast_cap_low). doc/stretch_rows.md
records the row as out of reach with three kinds of attempt, so the search
leaves it out of the sum. Its best figure on a feasible trial of this study
is 2.178 V (trial 66, estimated from the corrected bound and not verified),
where the supply current at the slow corners (2.499 to 2.348 mA), S21,
NF, IIP3 (-2.10 to -2.83 dBm), the cold current, S22, the bypass loss and
ICP1dB moved against it. The peak falls only as the current and the gain
fall.

supply_current_temperature is met: 2.071 to 3.835 mA over the corners and
extremes in stage 1 of the study. The reference stays PTAT. Lengthening
Rptat from 8.2 to 8.57 um at the same width moved both ends of the window
inside the row. doc/stretch_rows.md gives the runs behind that, and why no
Vbe/R term was added.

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
