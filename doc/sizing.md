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

The committed sizing is trial 132 of one study on this machine:

    loire size --trials 180 --jobs 6 --rounds 3 --verify 2 --screening none

It started from the sizing of the stability study (doc/stability.md) with
margins of 1 dB, and ran from 02:47 to 04:33 on eight cores, two of which
also ran the baseline below. A trial that reached stage 3 took 82 s of one
worker (median). `build/size/report.md` holds the study's report, from which
the tables below are taken.

The study was stopped and resumed from its storage three times, each time to
take a fix to the search, so its trials did not all run the same code:

1. After 44 trials had started, so that while no trial passes the hand IIP3 screen the
   nearest misses are verified in place of a chosen design.
2. After the first round's verification, so that Q1 starts at three eights
   (Qref of 2 units fails LVS) and a trial outside the bounds is never
   chosen. Two trials with Qref of 2 units had run before it.
3. At once after that, so that a resumed study does not verify a finished
   round again. The first round had run before the storage recorded
   finished rounds, so it was marked verified in the storage by hand.

The stops left 11 trials running, which were failed and enqueued again, and
11 finished trials that record a simulation error because their ngspice runs
were stopped (trials 28 to 32, 71, 72 and 74 to 77). After the last round the same
command ran once more with one more fix: a verification run that gives no
figure drops the design only when it holds a binding row (the iip3 bench, S21
over the samples or the start-up transient). That run added no trial and
verified nothing new, and it chose trial 132 in place of trial 175, whose
area is 1 um2 larger. A last run, again without trials, followed a fix that
keeps the two ends of a two-sided row apart, so that the
supply_current_temperature row's shortfall counts in the ranking; the choice
stayed, and that run wrote the report quoted here.

| Stage | Trials that reached it | Runs |
| --- | --- | --- |
| 1: dc, mismatch and extremes | 153 (27 more were refused by the netlister) | 9,558 |
| 2: sp, noise and bypass sp | 140 | 2,047 |
| 3: hand IIP3 and compression bound | 124 | unit-device runs only |
| 4: verification | 7 designs | 840 |

Of the 180 trials, 85 passed stage 3 at the margins of their time. The
first did so at trial 38, the 34th to finish, after 1,449 runs, because the committed starting
point missed the 1 dB screen at slow_cap_high and the first round had to
move away from it. Three trials stopped with an ngspice error in the dc run
at slow_cap_high, 85 C and 1.14 V.

Seven designs were verified. Trial 57 was dropped because its two-tone run at
fast_cap_low stopped with "Timestep too small", so its IIP3 there is unknown.
On trial 132 the bypass bench stopped the same way at fast_cap_low, so the
bypass rows are not measured at that corner. Every other run of stage 4
gave its figure, and every verified design held iip3 (-2.13 to -1.53 dBm at
its worst corner), mc_s21 (13.29 to 13.81 dB) and the start-up check.

The hand IIP3 read between 1.39 dB under and 1.24 dB over the two-tone
benches, so the margins ended at 0.19 dB (typical), 0.22 dB
(slow_cap_high), -0.76 dB (slow_cap_low), 1.54 dB (fast_cap_high) and
0.90 dB (fast_cap_low). The compression bound read ICP1dB 3.7 to 6.5 dB
under the p1db bench and the peak Vce 0.35 to 0.58 V under it, because the
collector's current rises with the drive instead of clipping at the bias
current. `designs/lna/screening.toml` holds every error.

The Pareto front of the trials that may be chosen:

| Trial | Area (um2) | Largest scaled shortfall | Row | Verified |
| --- | --- | --- | --- | --- |
| 132 | 49,472 | 0.395 | vce_peak | yes |
| 162 | 49,942 | 0.394 | vce_peak | yes |
| 170 | 50,037 | 0.365 | vce_peak | no |
| 189 | 51,169 | 0.355 | vce_peak | no |
| 188 | 51,376 | 0.342 | vce_peak | no |
| 166 | 51,718 | 0.332 | vce_peak | no |
| 156 | 52,034 | 0.332 | vce_peak | no |
| 186 | 52,081 | 0.331 | vce_peak | no |

The best shortfall is 0.331, so the tolerance reaches 0.431 and the
smallest design, trial 132, is chosen. It is 11 % smaller than the starting
point (55,828 um2): Q1 becomes 12 units of Nx 2 (the same 24 emitters), the
spiral 2 turns of w 5.81 um, s 3.18 um and d 75.89 um, Rfb 1.11 kohm, Lb
1.37 nH, and the PTAT pair's ratio 7 with a mirror ratio of 15. Its figures
in the study, with the large-signal benches of stage 4:

| Corner | Current (mA) | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | mu | Hand IIP3 (dBm) | IIP3 (dBm) | ICP1dB (dBm) | Peak Vce (V) | Bypass S21 (dB) | Bypass IIP3 (dBm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 3.007 | 13.51 | -16.45 | -18.46 | 1.39 | 1.009 | -0.14 | 0.65 | -9.88 | 2.153 | -3.79 | 28.99 |
| slow_cap_high | 2.694 | 12.93 | -15.34 | -13.56 | 1.51 | 1.007 | -2.65 | -2.08 | -10.97 | 1.895 | -3.40 | 28.25 |
| slow_cap_low | 2.694 | 13.36 | -21.84 | -19.84 | 1.53 | 1.012 | -2.63 | -1.25 | -10.96 | 2.115 | -4.07 | 28.28 |
| fast_cap_high | 3.404 | 13.68 | -12.90 | -17.65 | 1.27 | 1.007 | 2.96 | 2.80 | -9.14 | 2.174 | -3.60 | 29.80 |
| fast_cap_low | 3.404 | 13.88 | -15.49 | -20.27 | 1.28 | 1.011 | 3.24 | 2.86 | -10.77 | 2.232 | -4.42 | not measured |

S21, S11, S22, NF and mu are those of stage 2, with Q1's assumed couplings
beside the block, so they lie a little under the sign-off figures of the
README, which run without them. The bypass S21 at fast_cap_low is that of
stage 2's sp run. The study wrote the spiral's d as 75.89 um where its trials
ran 75.895 um, because the file takes four digits; the search now rounds
the spiral to four digits before it snaps to the grid, so a new study writes
what it ran.

## The stretch rows left unmet

vce_peak is the stretch row that every feasible trial misses by most. On the
chosen design the collector swings to 2.23 V at ICP1dB (fast_cap_low). Its
best figure on a feasible trial is 2.13 V on trial 186, estimated from the
corrected bound and not verified, and the verified designs lie between 2.226
and 2.234 V. The rows that moved against it from trial 132 to trial 186 are
the supply current (2.69 to 2.24 mA at the slow corners), S21 (12.93 to
12.71 dB at slow_cap_high), NF (1.53 to 1.62 dB), S22 (-13.56 to -11.83 dB),
the IIP3 (-2.08 dBm measured on trial 132, -2.89 dBm screened by hand on
trial 186), the lowest current at -20 C (2.23 to 1.85 mA) and ICP1dB
(-10.97 to -12.58 dBm): the peak falls only as the current and the gain fall,
as
"Loire architecture" (section "Budgets") works out for a class-A collector
at 1.2 V. Every design the study measured peaks about 0.63 V above the
1.6 V row, so no design of this topology inside the binding rows comes
near it. The row stays open in `signoff/pending` with its figure; it is not
marked out of reach, because that needs three recorded attempts of its own.

supply_current_temperature is the other stretch row left unmet: the chosen
design reaches 4.14 mA at the fast corners at 85 C and 1.26 V. Its best high
end on a feasible trial is 3.45 mA, on the same trial 186, whose low end then
falls to 1.85 mA at -20 C, under the row's 2.0 mA, with the same rows moving
against it as above. The reference is PTAT and the Vbe/R term that would
flatten it is not drawn in `lna_bias`, so the search can move it only
through Rptat, the pair's ratio and the mirror ratio, which also set the
current at 27 C. The other stretch rows hold on the chosen design.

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
