# Large-signal benches of the LNA

Three transient benches hold the LNA's linearity rows at every corner in
sign-off, around the same package as the small-signal benches:

| Bench | Runs | Figures | Rows |
| --- | --- | --- | --- |
| iip3 | two tones at -30 and -40 dBm each, at 2110/2120, 2130/2140 and 2160/2170 MHz | iip3_min_dbm, and each pair's IIP3 of both products | iip3, the linearity-efficiency goal |
| bypass | .sp over the band, then the same two-tone runs at -20 and -30 dBm, with BYP high | s21_min_db, iip3_min_dbm | bypass_loss, bypass_iip3 |
| p1db | one transient at 2140 MHz, stepped through 18 input levels | icp1db_dbm, vce_peak_v, small_signal_gain_db | icp1db, vce_peak |

The decks are rendered by `make netlist` from `designs/lna/templates`
(`two_tone.sp.j2`, `bypass.control.j2` and `p1db.sp.j2` around
`package.sp.j2`) and committed in `benches/`. After each deck, sign-off runs
`python -m loire.measure` or `python -m loire.compression` in the run folder,
which read the raw files that the deck wrote. A method check that fails (the
third-order slope, the two inputs' IIP3, a small-signal first level, a gain
that never compresses) prints no figure, so the row fails with the reason in
the post script's log.

This page shows where the time of a run goes, why the benches use the step,
settling and tolerances they do, and how close that puts them to the
reference runs. The runs were made on this machine, one ngspice thread each,
and the CPU times are those of ngspice. The timing, settling and compression
studies ran on the sizing of the stability study, before `loire size` wrote
the committed one (doc/sizing.md). The bypass bench's study, the reference
runs and the sign-off figures are those of the committed sizing.

## Where the time of a two-tone run goes

One run at -30 dBm per tone of 2130/2140 MHz at typical, 130 ns of settling
and the 100 ns window, takes 29 s of CPU at the sign-off settings. Every row
below changes one thing. The table is printed by
`python -m loire.large_signal timing` (run here with `--jobs 3`).

| Setting | CPU (s) | Time points | Newton iterations | Device load (s) | IIP3 below, above (dBm) |
| --- | --- | --- | --- | --- | --- |
| sign-off bench | 29.2 | 18871 | 59560 | 21.6 | 0.672, 0.728 |
| 2^14 points | 55.0 | 37700 | 113724 | 41.3 | 0.641, 0.724 |
| 2^15 points | 106.0 | 75375 | 224817 | 80.8 | 0.628, 0.716 |
| 2^12 points | 31.0 | 18344 | 61490 | 22.9 | -1.659, -2.932 |
| 2^13 points, default trtol | 48.7 | 36368 | 110627 | 36.7 | 1.246, 0.064 |
| reltol 1e-3 | 23.3 | 18850 | 55640 | 17.3 | 0.683, 0.742 |
| abstol 1e-15 | 27.5 | 18871 | 60146 | 20.7 | 0.672, 0.728 |
| gear, order 2 | 33.5 | 23919 | 74651 | 25.4 | 1.109, -0.031 |
| ten time constants of settling | 43.3 | 30341 | 95324 | 32.8 | 0.682, 0.738 |
| Q1 as one instance, m = 24 | 16.3 | 18871 | 59560 | 12.9 | 0.672, 0.728 |
| bias cell as an ideal mirror | 14.1 | 18868 | 59746 | 10.1 | 0.675, 0.729 |
| start-up circuit removed | 24.8 | 18869 | 59509 | 18.5 | 0.674, 0.730 |

Three quarters of the time is spent evaluating devices, about 1.1 ms for
each time point at three Newton iterations a point. The block holds 36
npn13G2 instances (Q1's 24 units, the PTAT pair's 8, Qref's 3 and the sense
transistor) and 10 PSP MOSFETs, and the per-point cost follows their count.
Writing Q1 as one instance of m = 24 saves 44 %, and an ideal mirror in place
of the bias cell saves 52 %, which is most of the fifteenfold gap between the
block and the stage with an ideal bias of R25. The start-up circuit costs
15 %. None of these is open to a bench, because sign-off simulates the cells
as drawn, and Q1's units must stay separate instances so that each draws its
own mismatch.

The cost of a run is therefore its number of time points. The tolerances
hardly change it, because the maximum step binds everywhere at -30 dBm:
reltol 1e-3 saves 20 % and moves IIP3 by 0.01 dB, and abstol 1e-15, which
stopped the block at a 3.05 ps step (R28), runs at this setting and gives the
same figures. The study below kept abstol at 1e-12. The benches now take
1e-11, because 1e-12 stopped an iip3 run at slow_cap_high on a sizing with
Rptat 8.57 um (R37 of doc/design_review.rst). With ngspice's default
truncation-error test (trtol 7), the step at 2^13 points a window is set by
the truncation error, not by the maximum step. The steps are then uneven, and
the run takes 36368 points instead of 18871 and reads one product 0.6 dB
high and the other 0.7 dB low. With trtol 50, every step is the maximum step,
100 ns / 2^13 = 12.2 ps, so the simulator's points lie on the output grid.
Coarser than that, at 2^12 points, the products are off by 2.3 and 3.7 dB.
Gear integration takes more points and reads 0.4 dB off.

## Settling

The hand equations gave a slowest time constant of 27.0 ns for the bias and
DC-blocking network of the block on the sizing of this study (27.3 ns at
typical on the committed sizing, trial 111, whose two-tone reference runs
settle for 273 ns), so ten time constants were 270 ns. In the reference runs
of that sizing, the products settled to within 0.1 dB of their value at 270 ns after 100 ns in high-gain mode and
after 5 ns in bypass mode at -10 dBm per tone. The products swing through a bias transient between 70 and
120 ns (up to 0.19 dB high at 90 ns), so the benches settle for 130 ns, 30 ns
past the last excursion. The bench's 130 ns of settling and the reference's
270 ns differ by 0.03 dB at 2130/2140 MHz.

In bypass mode, at -20 dBm per tone, the reference runs of the committed
sizing (tests/cases/large_signal_reference.toml) settle to 0.1 dB after 30 ns
at typical and after 35 ns at fast_cap_low, where ten hand time constants are
273 ns and 321 ns. With BYP
high the bias is off, and only the coupling network settles, so the bypass
bench settles for 70 ns, 30 ns past the last excursion, as the iip3 bench
does at 130 ns ("Settling of the bypass runs" below).

## Accuracy against the reference runs

`python -m loire.large_signal reference` runs each tone pair with 2^16 points
a window, ten hand time constants of the corner's settling and the benches'
tolerances, keeps the settling span, and writes
`tests/cases/large_signal_reference.toml`. The iip3 and p1db runs are at
typical, and the bypass runs at typical and fast_cap_low. The file holds a hash
of the sizing, the cells' netlists, the package and deck templates and the
spiral model, and `tests/test_large_signal.py` refuses it when any of them has
changed since, when it lacks a pair or one of the bypass corners, and when
its runs are at another level per tone than the bench's. After the
sign-off run, `pytest -m signoff_run` holds each pair's IIP3 in the sign-off
run's own bench folders within 0.2 dB of the reference, at each corner the
reference holds, and the benches' settling at or above the reference's settled
span.

The reference of the committed sizing took 2,944 s of CPU in all (17 min 27 s
on three cores): 768 s for p1db, 220 to 237 s for each iip3 run and 219 to
276 s for each bypass run. It is committed rather than run in CI, and a change
to the block asks for it to be run again.

| Pair (MHz) | Reference, -30 dBm | iip3 bench at typical |
| --- | --- | --- |
| 2110/2120 | 0.697 dBm | 0.709 dBm |
| 2130/2140 | 0.669 dBm | 0.682 dBm |
| 2160/2170 | 0.632 dBm | 0.648 dBm |

The iip3 bench figures are the README's, from `pytest -s -m signoff_run`
after a sign-off run. The iip3 bench is unchanged, and its reference and the
p1db reference read the same as before to the file's last digit. The bypass
bench against its reference is in "Bypass bench" below.

The hand Volterra IIP3 of `make equations` with the sizing's own networks is
-0.02 to 0.03 dBm at the three pairs, 0.67 dB under the block, in the
comparisons after the two-core sign-off run of commit 345f01a. The
linear floor of the bench's grid and tolerances, run on the hand equations'
stage with Q1 and Qref as small-signal models, is checked in the same test.

The bypass bench's S21 from `.sp` meets an `.ac` run of the same circuit
(twice the load voltage over the EMF) to 0.001 dB at typical (-3.787 dB both
on the committed sizing), where 0.1 dB is asked. The linear floor of the
bench's grid and tolerances, run on the hand equations' stage with Q1 and Qref as small-signal models and
the block's networks, lies 74.1, 86.8 and 73.1 dB under the block's products
at the three pairs in the same comparisons, where 20 dB is asked.

## Compression

The p1db bench steps the input within one transient: each level holds for
20 ns, its ten-cycle window ends the hold, and the envelope ramps to the next
level over four cycles. Below -12 dBm every setting tried agrees within
0.01 dB. Above it the collector swings past 2.1 V, beyond the model's own
vce_max of 1.6 V, and the figure depends on the time step in a way that does
not settle. The table is printed by `python -m loire.large_signal compression`
(run here with `--jobs 4`, beside the reference runs), with every run at
typical.

| Setting | CPU (s) | Time points | Rejected | Small-signal gain (dB) | ICP1dB (dBm) | Peak Vce (V) |
| --- | --- | --- | --- | --- | --- | --- |
| sign-off bench | 248.2 | 157954 | 32927 | 14.489 | -10.508 | 2.1521 |
| hold 30 ns | 338.9 | 237074 | 49326 | 14.488 | -10.581 | 2.1432 |
| hold 90 ns (reference) | 932.0 | 708214 | 145202 | 14.486 | -10.642 | 2.1355 |
| maximum step 1/32 cycle | 241.9 | 157979 | 33005 | 14.489 | -10.508 | 2.1521 |
| trtol 7, maximum step 1/32 cycle, hold 30 ns | 168.8 | 132144 | 35195 | 14.461 | -10.426 | 2.1565 |
| uniform steps of 1/32 cycle, hold 30 ns | 46.0 | 30490 | 1065 | 14.445 | -10.152 | 2.1850 |
| uniform steps of 1/64 cycle, hold 30 ns | 71.7 | 57615 | 0 | 14.486 | -10.297 | 2.1736 |
| uniform steps of 1/128 cycle, hold 30 ns | 152.7 | 115141 | 0 | 14.495 | -10.422 | 2.1612 |
| uniform steps of 1/256 cycle, hold 30 ns | 294.6 | 230193 | 0 | 14.495 | -10.562 | 2.1460 |
| uniform steps of 1/512 cycle, hold 30 ns | 594.4 | 460283 | 0 | 14.492 | -10.712 | 2.1296 |
| trtol 0.3 | 332.9 | 248233 | 45966 | 14.495 | -10.648 | 2.1369 |
| reltol 1e-6 | 210.8 | stopped: Timestep too small | | | | |

With a uniform step, halving the step lowers ICP1dB by 0.12 to 0.15 dB every
time, from 1/32 to 1/512 of a cycle, while the small-signal gain has settled
at 1/128. Under the truncation-error test the figure no longer follows the
maximum step (1/16 and 1/32 of a cycle give the same), and trtol 1 with 90 ns
holds and trtol 0.3 with 20 ns holds meet within 0.01 dB, at -10.64 dBm.
The bench takes trtol 1 and 20 ns holds, -10.51 dBm at typical, because it
costs a quarter of the 90 ns reference. A tighter test is not used, because
reltol 1e-6 stops with a time step too small at the start-up circuit's sense
transistor at the -10.5 dBm level, and a separate scratch run with trtol 0.3
and 30 ns holds, not in the table, stopped the same way at -9 dBm.
`tests/test_large_signal.py` holds the bench within 0.2 dB of the reference
for ICP1dB and 1 % for the peak Vce (0.134 dB and 0.8 % at typical). That
agreement was shown at typical only, where the reference runs.

At slow_cap_high the 20 ns holds do not settle. They are shorter than the
slowest time constant of the bias network in the hand equations (27.3 ns at
typical on the committed sizing by `make equations`), so each level's window
still carries part of the bias transient of the step before it. Near the
compression point at that corner the gain falls slowly with the input, so a
small unsettled error in the gain moves the point by a large step in input,
and the bench's ICP1dB reads high there, which flatters the icp1db row,
whose limit is a least value.

The spread over all settings, -10.15 to -10.71 dBm and 2.13 to 2.19 V, is
much smaller than the margins of both rows: ICP1dB lies more than 3 dB above
its -14 dBm limit, and the peak Vce more than 0.5 V above its 1.6 V limit, so
neither verdict turns on the step.

The class-A bound of the hand equations (`make equations`), P = Vpk Ipk / 2
with Vce held at 1.6 V, allows an ICP1dB of at most -15.65 dBm at the hand
design's gain with the committed sizing's Q1 and bias, and puts the peak Vce
at 1.754 V for -14 dBm of input. The
block reads 1.909 V at the -14 dBm level at typical, 1.878 V at fast_cap_high
and 2.085 V at fast_cap_low, and compresses by 1 dB only at -10.5 dBm,
because its collector is not held at 1.6 V: the bound and the bench agree
that the two stretch rows cannot both hold at this gain (R5, R16), and the
block meets icp1db by letting the swing past vce_peak.

## Bypass bench

With BYP high the signal passes Cin, the switch Mbyp, Cfb and C1, and the
block draws only leakage. The bench runs `.sp` over the band first, which
prints s21_min_db, and then the two-tone runs at -20 and -30 dBm per tone
with 2^14 points a window and abstol 1e-11, where the iip3 bench takes 2^13
points and abstol 1e-12. The study below ran on the committed sizing, on the
block's schematic, with `loire.simulate.block` and scratch copies of the
deck that are not committed.

### Where the earlier bench stopped

The earlier bench took -10 and -20 dBm per tone, 2^13 points and the iip3
bench's tolerances. At fast_cap_low (108 s of CPU) its `.sp` printed
-4.294 dB, the first four transients ran, and the fifth, 2160/2170 MHz at
-10 dBm, stopped with

    doAnalyses: TRAN:  Timestep too small; time = 1.37504e-13, timestep = 1.52588e-23: trouble with node "lground#branch"

The node is the branch current of the ground return (lground, 0.09 nH at this
corner). The last accepted point lies at 0.13750 ps, the 50th after t = 0. The
first step, 0.122 ps, was accepted, the second fell to 6.3 fs, and from there
each failed Newton iteration cut the step eightfold. Over those points the
current in lground rises to 5 uA over the last 0.1 fs while v(gnd_die) stays near
13 nV, far more than L di/dt allows, so the solution is numerical. The sixth
transient, the same pair at -20 dBm, ran. Run alone, the fifth transient
stopped at the same point, so the state left by the earlier runs plays no
part.

At the operating point with BYP high the supply carries 4.4 nA and the ground
return none, so ngspice's Newton test on those branch currents rests on abstol
alone. At a step h the 1 nF decoupling capacitor from vdd_pad to gnd_die is
stamped as 2C/h, 1.6e4 S at the first step, and a rounding error of one
double-precision epsilon (2.2e-16) on the 1.2 V across it is then a current of
about 4 pA, above abstol 1e-12 A. In high-gain mode the ground return carries
the block's 3 mA, and the test is reltol's 30 nA instead. The failing transient alone, changed one
setting at a time (a run that did not stop was simulated for 2 ns or for the
whole 230 ns):

| Change | Result |
| --- | --- |
| none | stops at 0.1375 ps, lground#branch |
| -20 dBm per tone | runs |
| abstol 1e-11, or 1e-10 | runs |
| reltol 1e-4 | runs |
| trtol 7, or 1e6 | runs |
| KLU in place of Sparse 1.3 | runs |
| gmin 1e-10 | runs |
| decoupling capacitor of 1 pF in place of the package's 1 nF | runs |
| itl4 100, or vntol 1e-6 | stops at 0.1375 ps, lground#branch |
| rshunt 1e12 | stops at 0.1725 ps, lground#branch |
| Gear | stops at 0.1292 ps, at the internal base node of one of Q1's units |

To see whether the level decides, the first 2 ns of one run were simulated at
every level from -35 to -5 dBm in 1 dB steps, at the three pairs and the five
corners, 465 runs of about 1 s of CPU for each entry below. Besides the
committed sizing, the sweep ran on the sizing of the stability study (the
committed `designs/lna/sizing.toml` of commit a0bc896) and on the first
sizing (`tests/cases/sizing_review.toml`).

| Sizing | 2^13 points, abstol 1e-12 | 2^13, 1e-11 | 2^14, 1e-12 | 2^14, 1e-11 |
| --- | --- | --- | --- | --- |
| committed | 12 stopped | 0 | 0 | 0 |
| stability study | 5 | 0 | 0 | 0 |
| first sizing | 20 | 0 | 0 | 0 |

The 37 stops came at every corner and at levels from -33 to -5 dBm, all within
0.56 ps of the start, and 35 of them at lground#branch (the other two at
internal nodes of Q1's units). On the committed sizing none of the 465 runs
stopped at abstol 1e-10, nor at abstol 1e-12 with the decoupling capacitor at
1 pF. A lower level alone therefore leaves the start to chance, and the bench
mends the tolerance: abstol 1e-11. At 2^14 points no run stopped at either
abstol, so the sweep does not show how much margin 1e-11 adds on the bench's
own grid. The change moves no figure: -20 and -30 dBm at 2^13 points read
within 0.007 dB at abstol 1e-12, 1e-11 and 1e-10 at typical, at all three
pairs.

### Tone levels

Single runs of one pair, lower IIP3 of the two products, with 130 ns of
settling (abstol 1e-12 at typical and 1e-11 at fast_cap_low):

| Per tone | typical 2130/2140: 2^13 | 2^14 | 2^15 | fast_cap_low 2110/2120: 2^13 | 2^14 | 2^15 |
| --- | --- | --- | --- | --- | --- | --- |
| -10 dBm | 29.071 | 29.080 | 29.083 | 29.696 | 29.711 | 29.714 |
| -15 dBm | 29.342 | 29.374 | 29.376 | 30.048 | 30.076 | 30.079 |
| -20 dBm | 29.410 | 29.440 | 29.452 | 30.106 | 30.173 | 30.177 |
| -25 dBm | 29.394 | 29.432 | 29.467 | 30.011 | 30.182 | 30.204 |
| -30 dBm | 28.662 | 29.434 | 29.457 | 29.867 | 30.168 | 30.206 |

At -10 dBm the switch's products leave the cube law. On the finest grid,
-10 dBm reads 0.37 dB under -20 dBm at typical and 0.46 dB at fast_cap_low,
and on the stability study's sizing the earlier bench is refused at
fast_cap_low with 29.63 against 30.14 dBm at 2110/2120 (132 s of CPU). From -20 to -30 dBm
the finest grid agrees within 0.03 dB. At -30 dBm the products lie about
120 dB under the tones, and at 2^13 points the grid's own error reads IIP3
0.8 dB low at typical, so the earlier grid refuses -20 against -30 dBm there
(29.41 against 28.66 dBm, 0.75 dB apart). The error is the step's: at 2^13
points, reltol 1e-6 with trtol 500, which tightens the Newton test and leaves
the truncation test as it was, reads the same 28.66 dBm, and 270 ns of
settling, which moves the window, reads 29.12 dBm. At 2^14 points -30 dBm
lies within 0.04 dB of 2^15 at both corners.

The bench therefore takes -20 and -30 dBm at 2^14 points. -15 and -25 dBm at
2^13 points would cost no more and agree within 0.06 dB at both corners, but
-15 dBm lies 0.1 dB under the figures of -20 to -30 dBm on the finest grid,
and the -25 dBm run reads 0.19 dB low at fast_cap_low.

### Figures by corner

The changed bench run whole at each corner, as sign-off runs it, with 130 ns
of settling as the iip3 bench has. Each pair gives the lower IIP3 at -20 and
at -30 dBm per tone. The slopes are the fall of both products for the 10 dB
step.

| Corner | S21 (dB) | 2110/2120 (dBm) | 2130/2140 (dBm) | 2160/2170 (dBm) | Slopes (dB) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | -3.787 | 29.503, 29.513 | 29.440, 29.433 | 29.365, 29.366 | 29.94 to 30.02 | 264 |
| slow_cap_high | -3.395 | 28.661, 28.648 | 28.606, 28.590 | 28.532, 28.520 | 29.92 to 29.98 | 272 |
| slow_cap_low | -4.071 | 28.805, 28.814 | 28.744, 28.735 | 28.661, 28.664 | 29.95 to 30.02 | 247 |
| fast_cap_high | -3.596 | 30.303, 30.315 | 30.248, 30.253 | 30.175, 30.188 | 29.96 to 30.03 | 282 |
| fast_cap_low | -4.294 | 30.173, 30.168 | 30.105, 30.056 | 30.007, 29.999 | 29.90 to 29.99 | 273 |

The two inputs agree within 0.05 dB at every pair and corner (0.049 dB at
fast_cap_low, 2130/2140), where 0.5 dB is allowed, and every slope lies within
0.1 dB of 30 dB. iip3_min_dbm runs from 28.532 dBm (slow_cap_high) to
30.175 dBm (fast_cap_high), and S21 from -4.294 to -3.395 dB. The same deck
at 2^13 points took 133 s at typical, so the bypass bench costs about twice
its earlier CPU, about 670 s more over the five corners of a sign-off run.

The same bench rendered from two other sizings:

| Sizing | Corner | S21 (dB) | iip3_min_dbm | Inputs apart, at most | Slopes (dB) |
| --- | --- | --- | --- | --- | --- |
| stability study | fast_cap_low | -4.108 | 29.959 | 0.041 dB | 30.02 to 30.08 |
| stability study | typical | -3.592 | 29.413 | 0.024 dB | 29.98 to 30.05 |
| stability study | slow_cap_low | -3.888 | 28.735 | 0.020 dB | 29.97 to 30.04 |
| first sizing | fast_cap_low | -2.787 | 27.564 | 0.040 dB | 30.07 to 30.10 |
| first sizing | typical | -2.171 | 27.025 | 0.032 dB | 30.04 to 30.07 |
| first sizing | slow_cap_low | -2.647 | 26.527 | 0.045 dB | 30.07 to 30.09 |

### Settling of the bypass runs

The 130 ns of the table above doubled the bench's cost, so the settling was
cut to what the reference's settling curves show: 70 ns, 30 ns past the last
excursion of either corner. `signoff sim signoff/lna.toml bypass --schematic`
ran the committed bench (`benches/bypass.sp`, 70 ns) at the five corners in
3 min 3 s on five cores, 877 s of CPU, about 175 s a corner against 247 to
282 s with 130 ns. Each pair's lower IIP3 at -20 dBm:

| Corner | 2110/2120 (dBm) | 2130/2140 (dBm) | 2160/2170 (dBm) | Slopes (dB) | S21 (dB) |
| --- | --- | --- | --- | --- | --- |
| typical | 29.572 | 29.520 | 29.430 | 30.31 to 30.36 | -3.787 |
| slow_cap_high | 28.737 | 28.687 | 28.608 | 30.33 to 30.36 | -3.395 |
| slow_cap_low | 28.868 | 28.814 | 28.720 | 30.28 to 30.33 | -4.072 |
| fast_cap_high | 30.382 | 30.332 | 30.245 | 30.39 to 30.40 | -3.596 |
| fast_cap_low | 30.231 | 30.164 | 30.060 | 29.74 to 30.26 | -4.294 |

Against 130 ns the figures read 0.05 to 0.09 dB higher and the slopes move
by up to 0.4 dB, because the -30 dBm run is the one that has not quite
settled. Both stay well inside the measurement's 0.5 dB and 3 dB, and the
comparison below holds the bench within 0.06 dB of the reference. The bench
keeps 70 ns, because the two-core CI run has no room for the 130 ns runs;
the reference's settling curves are taken at typical and fast_cap_low only
(`tests/misses.md`).

### Against the reference

Each pair's lower IIP3 of the bench at -20 dBm against the reference run of
the same level, with 130 ns of settling (the bench as first changed) and with
the committed 70 ns:

| Pair (MHz) | Reference, typical | Bench, typical: 130 ns, 70 ns | Reference, fast_cap_low | Bench, fast_cap_low: 130 ns, 70 ns |
| --- | --- | --- | --- | --- |
| 2110/2120 | 29.517 dBm | 29.503, 29.572 dBm | 30.179 dBm | 30.173, 30.231 dBm |
| 2130/2140 | 29.461 dBm | 29.440, 29.520 dBm | 30.113 dBm | 30.105, 30.164 dBm |
| 2160/2170 | 29.378 dBm | 29.365, 29.430 dBm | 30.015 dBm | 30.007, 30.060 dBm |

With 130 ns the bench lay at most 0.021 dB under the reference, and with
70 ns it lies at most 0.059 dB over it, where 0.2 dB is asked. `pytest -s -m
signoff_run` on the folder of the five-corner `signoff sim` run above
printed the 70 ns figures and passed the bypass comparisons.

### Against the plan

"Loire architecture" (section "Package and benches") asks for -10 dBm per
tone in bypass mode, and "Design review of the LNA plan" (finding R6) fixes
-10 and -20 dBm, because a bypass path at -30 and -40 dBm read the
simulator's floor. On this block -10 dBm lies outside the cube law, while at
2^14 points the floor that R6 guards against lies under the -30 dBm products,
as the level study shows. The bench departs from both for that reason, and
keeps R6's 10 dB between the two inputs.

### The search's own runs

Sign-off runs the bench as one deck and voids every figure of a run that
errors, so a stopped two-tone run still fails both bypass rows at that corner,
with the reason in its log. The verification of `loire size`
(`loire/search/stages.py`) instead runs the bench through
`loire.bypass_runs`, which cuts the deck at its two-tone runs
(`benches.split_operating`) and runs the `.sp` and the transients as two
ngspice runs. A failed two-tone run then records its error against
iip3_min_dbm (the bypass_iip3 row) and keeps s21_min_db.
`tests/test_bypass_runs.py` checks this on a behavioural cubic whose
transients stop after 0.5 ns, while its `.sp` prints the closed-form S21 of
-2.499 dB.

## Sign-off figures

`signoff run signoff/lna.toml` in the two-core `.ci/run` of commit 345f01a
(build/signoff/lna/spec) gave these figures on the block's schematic with the
committed sizing, the same as the six-core run of commit 734371e gave before
the bypass bench changed. The bypass figures by corner are in "Bypass bench"
above ("Settling of the bypass runs"); that run gave the same S21 and lowest
IIP3 at every corner.

| Corner | IIP3 (dBm) | ICP1dB (dBm) | Peak Vce (V) |
| --- | --- | --- | --- |
| typical | 0.648 | -9.879 | 2.153 |
| slow_cap_high | -2.084 | -10.968 | 1.895 |
| slow_cap_low | -1.253 | -10.959 | 2.115 |
| fast_cap_high | 2.798 | -9.136 | 2.174 |
| fast_cap_low | 2.860 | -10.767 | 2.232 |

The iip3 row holds at every corner, with 0.9 dB to spare at slow_cap_high,
where Q1 runs at the lowest current.
