# Large-signal benches of the LNA

Three transient benches hold the LNA's linearity rows at every corner in
sign-off, around the same package as the small-signal benches:

| Bench | Runs | Figures | Rows |
| --- | --- | --- | --- |
| iip3 | two tones at -30 and -40 dBm each, at 2110/2120, 2130/2140 and 2160/2170 MHz | iip3_min_dbm, and each pair's IIP3 of both products | iip3, the linearity-efficiency goal |
| bypass | .sp over the band, then the same two-tone runs at -10 and -20 dBm, with BYP high | s21_min_db, iip3_min_dbm | bypass_loss, bypass_iip3 |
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
and the CPU times are those of ngspice. The studies ran on the sizing of the
stability study, before `loire size` wrote the committed one (doc/sizing.md);
the sign-off figures at the end are those of the committed sizing.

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
same figures. The benches keep abstol at 1e-12. With ngspice's default
truncation-error test (trtol 7), the step at 2^13 points a window is set by
the truncation error, not by the maximum step. The steps are then uneven, and
the run takes 36368 points instead of 18871 and reads one product 0.6 dB
high and the other 0.7 dB low. With trtol 50, every step is the maximum step,
100 ns / 2^13 = 12.2 ps, so the simulator's points lie on the output grid.
Coarser than that, at 2^12 points, the products are off by 2.3 and 3.7 dB.
Gear integration takes more points and reads 0.4 dB off.

## Settling

The hand equations give a slowest time constant of 27.0 ns for the bias and
DC-blocking network of the block (`make equations`), so ten time constants
are 270 ns. In the reference runs below, the products settle to within 0.1 dB
of their value at 270 ns after 100 ns in high-gain mode and after 5 ns in
bypass mode. The products swing through a bias transient between 70 and
120 ns (up to 0.19 dB high at 90 ns), so the benches settle for 130 ns, 30 ns
past the last excursion. The bench's 130 ns of settling and the reference's
270 ns differ by 0.03 dB at 2130/2140 MHz.

## Accuracy against the reference runs

`python -m loire.large_signal reference` runs each tone pair at typical with
2^16 points a window, ten hand time constants of settling (269.8 ns) and the
benches' tolerances, keeps the settling span, and writes
`tests/cases/large_signal_reference.toml`. The file holds a hash of the sizing,
the cells' netlists, the package and deck templates and the spiral model, and
`tests/test_large_signal.py` refuses it when any of them has changed since.
The test runs the committed benches at typical and holds each pair's IIP3
within 0.2 dB of the reference, and the benches' settling at or above the
reference's settled span.

| Pair (MHz) | Reference, -30 dBm | iip3 bench at typical | Reference, bypass, -10 dBm | bypass bench at typical |
| --- | --- | --- | --- | --- |
| 2110/2120 | 0.649 dBm | 0.676 dBm | 29.162 dBm | 29.146 dBm |
| 2130/2140 | 0.644 dBm | 0.672 dBm | 29.096 dBm | 29.072 dBm |
| 2160/2170 | 0.643 dBm | 0.639 dBm | 28.999 dBm | 28.981 dBm |

The bench figures are those of `signoff sim signoff/lna.toml iip3 --corner
typical --schematic` and the same for bypass. Each two-tone reference run
took 240 to 270 s of CPU, and the p1db reference 755 s, so the reference is
committed rather than run in CI; a change to the block asks for it to be run
again.

The hand Volterra IIP3 of `make equations` with the sizing's own networks is
0.03 to 0.04 dBm at the three pairs, 0.6 to 0.65 dB under the block. The
linear floor of the bench's grid and tolerances, run on the hand equations'
stage with Q1 and Qref as small-signal models, is checked in the same test.

The bypass bench's S21 from `.sp` meets an `.ac` run of the same circuit
(twice the load voltage over the EMF) to 0.001 dB at typical (-3.592 dB both),
where 0.1 dB is asked. The linear floor of the bench's grid and tolerances,
run on the hand equations' stage with Q1 and Qref as small-signal models and
the block's networks, lies 73.7, 92.9 and 74.0 dB under the block's products
at the three pairs, where 20 dB is asked.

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
and 30 ns holds, not in the table, stopped the same way at -9 dBm. `tests/test_large_signal.py` holds the bench within 0.2 dB of
the reference for ICP1dB and 1 % for the peak Vce (0.134 dB and 0.8 % at
typical).

The spread over all settings, -10.15 to -10.71 dBm and 2.13 to 2.19 V, is
much smaller than the margins of both rows: ICP1dB lies more than 3 dB above
its -14 dBm limit, and the peak Vce more than 0.5 V above its 1.6 V limit, so
neither verdict turns on the step.

The class-A bound of the hand equations (`make equations`), P = Vpk Ipk / 2
with Vce held at 1.6 V, allows an ICP1dB of at most -15.54 dBm at the hand
design's gain and puts the peak Vce at 1.749 V for -14 dBm of input. The
block reads 1.909 V at the -14 dBm level at typical, 1.878 V at fast_cap_high
and 2.085 V at fast_cap_low, and compresses by 1 dB only at -10.5 dBm,
because its collector is not held at 1.6 V: the bound and the bench agree
that the two stretch rows cannot both hold at this gain (R5, R16), and the
block meets icp1db by letting the swing past vce_peak.

## Sign-off figures

`signoff run signoff/lna.toml` in the six-core `.ci/run` of commit 734371e
(build/signoff/lna/spec) gave these figures on the block's schematic with the
committed sizing. The bypass columns are empty at fast_cap_low, where the
bypass run stopped (below).

| Corner | IIP3 (dBm) | ICP1dB (dBm) | Peak Vce (V) | Bypass S21 (dB) | Bypass IIP3 (dBm) |
| --- | --- | --- | --- | --- | --- |
| typical | 0.648 | -9.879 | 2.153 | -3.787 | 28.986 |
| slow_cap_high | -2.084 | -10.968 | 1.895 | -3.395 | 28.254 |
| slow_cap_low | -1.253 | -10.959 | 2.115 | -4.071 | 28.283 |
| fast_cap_high | 2.798 | -9.136 | 2.174 | -3.596 | 29.796 |
| fast_cap_low | 2.860 | -10.767 | 2.232 | | |

The iip3 row holds at every corner, with 0.9 dB to spare at slow_cap_high,
where Q1 runs at the lowest current.

At fast_cap_low with BYP high, the two-tone transient stops with "Timestep too
small" at the ground return's branch 0.14 ps into the run, so the bypass
bench prints no IIP3 there; its `.sp`, run before the transients, printed
-4.29 dB. On the sizing of the stability study the same corner ran, and the
measurement refused it because the 2110/2120 MHz pair read 29.63 dBm at
-10 dBm and 30.14 dBm at -20 dBm per tone, 0.51 dB apart, where the switch's
products leave the cube law. Both bypass rows stay unmeasured at that corner.
