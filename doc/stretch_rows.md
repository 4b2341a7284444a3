# Stretch rows of the LNA

The gain stage of the LNA is Q1 with its emitter on the degeneration spiral
and its collector on the off-chip Lc from the 1.2 V supply. Its base is fed
from the mirror node VB through Rb1, and VB is decoupled by Cdec. Every
attempt below starts from the base sizing, the sizing of commit 873ce5f
(trial 132 of the earlier study). On it this stage meets every binding row
and the icp1db stretch row, and misses the vce_peak stretch row at every
corner. The sizing committed since (trial 74 of the study in doc/sizing.md)
behaves the same way, with a peak of 1.86 to 2.22 V at ICP1dB in that
study's verification. This page explains why, gives the attempts made to
meet vce_peak with their figures and runs, and records the row as out of
reach. It then shows how the supply_current_temperature row was met.

| Row | Limit | Base sizing, worst corner |
| --- | --- | --- |
| vce_peak (stretch) | peak Vce of Q1 at ICP1dB at most 1.6 V | 2.232 V (fast_cap_low) |
| icp1db (stretch) | ICP1dB at least -14 dBm | -10.97 dBm (slow_cap_high) |
| s21 | at least 12 dB | 13.11 dB |
| nf | at most 2.5 dB | 1.53 dB |
| s11 | at most -10 dB | -12.75 dB |
| stability | mu at least 1 | 1.0084 |
| iip3 | at least -3 dBm | -2.08 dBm |
| supply_current | 2.0 to 4.0 mA | 2.69 to 3.40 mA |

The limits are those of `signoff/lna.limits.toml`, and the figures are the
reference row of the attempts below.

## Why the stage is voltage-limited

The base of Q1 sees a low impedance at dc (VB behind Rb1, with Cdec), and
the emitter has almost no dc resistance, only the spiral's 1.14 ohm. Under
drive the stage rectifies: the mean of the exponential collector current
rises with the input swing, so the supply current rises instead of holding
at its bias value. The collector then swings until it reaches saturation,
with a trough near 0.09 V, and the peak settles near twice the collector's
dc voltage. Compression therefore comes from the voltage at the collector,
not from the current. The base sizing reaches ICP1dB only at -9.1 to
-11.0 dBm, and its peak Vce there is 1.90 to 2.23 V ("Design review of the
LNA plan", finding R31).

Two ways out follow from this. You can hold the current under drive, so the
stage becomes current-limited and its peak follows I x RL, or you can lower
the collector's dc voltage, so twice that voltage lies under 1.6 V.

## Corner-spread budget of a current-limited stage

A current-limited stage peaks at the dc voltage plus I x RL. The peak is
worst at the fast corners, where the current is highest (3.40 mA), and the
gain is lowest at the slow corners (2.69 mA). When you set RL for a 1.6 V
peak at the fast corner, RL = 0.4 V / I_fast, and the collector power at the
slow corner is

    P = (I_slow RL) I_slow / 2 = 0.2 V x I_slow^2 / I_fast

which is 0.426 mW (-3.71 dBm) at 2.69 and 3.40 mA. "Loire architecture"
(section "Budgets") works the same bound at a 3.2 mA typical current to
-3.4 dBm, a gain of at most 10.9 dB at an ICP1dB of -14 dBm after the output
losses, and an ICP1dB near -15.4 dBm at today's current and gain. Reaching
12 dB at -14 dBm needs 4.66 mA at the fast corner, above the 4.0 mA of the
supply_current row (finding R35 of "Design review of the LNA plan"). A
current-limited stage can therefore meet vce_peak only by giving up icp1db.

## Attempts

`python -m loire.peak_vce attempts` builds each attempt into its own folder
under `build/peak_vce` from the base sizing, with `corners.build_fresh`,
and then edits the built netlists or benches. It runs the project's p1db,
dc, sp and noise benches at every corner and the iip3 bench at the two slow
corners, one ngspice thread a run, and reads ICP1dB and the peak Vce with
`loire.compression`. It writes `doc/vce_peak/attempts.csv` (every attempt
and corner), `doc/vce_peak/tradeoff.csv`, `doc/vce_peak/tradeoff.svg` and one
record per attempt, `doc/vce_peak/attempt_N.md`, with what was changed, the
command, the commit and the table of that attempt. `read_attempts` in
`loire/peak_vce.py` reads the CSV back and refuses a missing figure, a failed
run and a garbled line. The iip3 bench was not run at typical and at the
fast corners, because the sign-off run of the base sizing finds its
lowest IIP3 at the slow corners; those cells read "not run".

| Attempt | Record | Kind | What was changed |
| --- | --- | --- | --- |
| base sizing | attempt_0.md | reference | nothing |
| Re 15 ohm, 2 x 8 pF | attempt_1.md | dc-stabilised emitter | rppd Re between the spiral and GND, bypassed by two 8 pF cap_cmim, 8 x Re in Qref's emitter, spiral d 110 um |
| Re 30 ohm, 4 x 8 pF | attempt_5.md | dc-stabilised emitter | as above with four 8 pF cap_cmim and spiral d 93 um |
| Re 60 ohm, 4 x 8 pF | attempt_6.md | dc-stabilised emitter | as above |
| Re 30 ohm, load 105 ohm | attempt_8.md | current-limited, lower load | Re 30 ohm as above, C1 1.2 pF, Lc 4.0 nH |
| Re 30 ohm, load 76 ohm | attempt_9.md | current-limited, lower load | Re 30 ohm as above, C1 1.6 pF, Lc 4.0 nH |
| base fed through 4 x Rb1 | attempt_10.md | high-impedance base feed | Rb1 from 15.2 to 60.8 um, each Rbal segment from 30.67 to 122.68 um |
| Lc fed 100, 130 and 170 ohm below the supply | attempt_11.md to attempt_13.md | collector dc level (package) | in every bench, Lc returns to an off-chip node fed through the resistor and decoupled by 100 nF |

Qref's emitter resistor keeps the mirror ratio: at typical the supply
current is 3.026 mA with Re 30 ohm against 3.007 mA on the committed
sizing. The spiral grows because the bypass capacitor takes part of the
degeneration's reactance at 2.14 GHz (0.346 nH for 16 pF, 0.173 nH for
32 pF), and the larger spiral returns it. The collector loads of 105 and
76 ohm (175 ohm on the base sizing) are the parallel resistance at COL
at 2.14 GHz from `collector_load`, a hand calculation of the package, C1,
C2, Rstab/Cstab and Rfb/Cfb that leaves out Q1's own output capacitance.

The worst figures over the five corners, as the command printed them:

| Attempt | Current, mA | S21, dB | S11, dB | S22, dB | NF, dB | mu | IIP3, dBm | ICP1dB, dBm | Peak Vce, V | Binding rows missed | Stretch rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| base sizing | 2.69 to 3.40 | 13.11 (slow_cap_high) | -12.75 (fast_cap_high) | -13.28 (slow_cap_high) | 1.53 (slow_cap_low) | 1.0084 (slow_cap_high) | -2.08 (slow_cap_high) | -10.97 (slow_cap_high) | 2.232 (fast_cap_low) | none | vce_peak |
| stabilised emitter, Re 15 ohm, 2 x 8 pF | 2.68 to 3.41 | 12.45 (slow_cap_high) | -11.98 (fast_cap_high) | -12.25 (slow_cap_high) | 1.67 (slow_cap_low) | 1.0066 (slow_cap_high) | -5.58 (slow_cap_high) | -14.81 (slow_cap_high) | 1.996 (fast_cap_low) | iip3 | icp1db, vce_peak |
| stabilised emitter, Re 30 ohm, 4 x 8 pF | 2.70 to 3.41 | 12.91 (slow_cap_high) | -12.53 (fast_cap_high) | -12.96 (slow_cap_high) | 1.56 (slow_cap_low) | 1.0055 (fast_cap_low) | -6.99 (slow_cap_high) | -16.40 (slow_cap_high) | 1.829 (fast_cap_low) | iip3 | icp1db, vce_peak |
| stabilised emitter, Re 60 ohm, 4 x 8 pF | 2.66 to 3.35 | 12.87 (slow_cap_high) | -12.67 (fast_cap_high) | -12.93 (slow_cap_high) | 1.55 (slow_cap_low) | -1.1101 (fast_cap_low) | -7.79 (slow_cap_high) | -17.59 (slow_cap_high) | 1.663 (fast_cap_low) | iip3, stability | icp1db, vce_peak |
| Re 30 ohm, collector load lowered to 105 ohm | 2.70 to 3.41 | 12.67 (slow_cap_high) | -10.42 (slow_cap_low) | -7.22 (slow_cap_high) | 1.54 (slow_cap_low) | 1.0083 (fast_cap_high) | -8.46 (slow_cap_high) | -17.84 (slow_cap_high) | 1.526 (fast_cap_low) | iip3 | icp1db, s22 |
| Re 30 ohm, collector load lowered to 76 ohm | 2.70 to 3.41 | 12.01 (slow_cap_high) | -8.84 (slow_cap_low) | -6.43 (slow_cap_high) | 1.55 (slow_cap_low) | 1.0081 (fast_cap_high) | -9.17 (slow_cap_high) | -18.03 (typical) | 1.380 (fast_cap_low) | failed runs at slow_cap_high, slow_cap_low | icp1db, s22 |
| base fed through 4 x Rb1 | 2.75 to 3.48 | 13.24 (slow_cap_high) | -12.48 (fast_cap_high) | -13.51 (slow_cap_high) | 1.47 (slow_cap_low) | 1.0083 (slow_cap_high) | -2.46 (slow_cap_high) | -12.75 (slow_cap_high) | 2.221 (fast_cap_low) | none | vce_peak |
| Lc fed 100 ohm below the supply | 2.67 to 3.35 | 13.05 (slow_cap_high) | -13.00 (fast_cap_high) | -13.30 (slow_cap_high) | 1.53 (slow_cap_low) | 1.0084 (slow_cap_high) | -2.41 (slow_cap_high) | -13.21 (fast_cap_low) | 1.725 (slow_cap_low) | none | vce_peak |
| Lc fed 130 ohm below the supply | 2.67 to 3.34 | 13.03 (slow_cap_high) | -13.07 (fast_cap_high) | -13.32 (slow_cap_high) | 1.54 (slow_cap_low) | 1.0084 (slow_cap_high) | -2.44 (slow_cap_high) | -14.04 (fast_cap_low) | 1.610 (slow_cap_low) | none | icp1db, vce_peak |
| Lc fed 170 ohm below the supply | 2.67 to 3.32 | 13.01 (slow_cap_high) | -13.18 (fast_cap_high) | -13.36 (slow_cap_high) | 1.54 (slow_cap_low) | 1.0084 (slow_cap_high) | -2.56 (slow_cap_low) | -15.45 (fast_cap_low) | 1.455 (slow_cap_low) | none | icp1db |

The transients ran in three batches on 2026-12-21, each from a commit of
this branch, one ngspice thread a run and at most four at once. Every record
file and the first lines of the CSV files name their batch.

| Attempts | Command | Commit |
| --- | --- | --- |
| base sizing, Re 15 ohm, base feed, Lc fed 100 ohm | `taskset -c 4-6 python -m loire.peak_vce attempts --jobs 3 --only reference re_15 base_feed lc_feed` | c424818 |
| Re 30 ohm, 4 x 8 pF | `taskset -c 7 python -m loire.peak_vce attempts --jobs 1 --only re32_30` | 0e207bb |
| Re 60 ohm, both lowered loads, Lc fed 130 and 170 ohm | `taskset -c 4-7 python -m loire.peak_vce attempts --jobs 4 --only lc_feed_130 lc_feed_170 re32_60 load_105 load_76` | d93698a |

The tables in `doc/vce_peak` were then written from the stored runs by
`python -m loire.peak_vce attempts --write-only`. The later commits changed
only the tables' columns, the reader and the probe, not the benches or the
edits. The first batch reproduces the sign-off figures of the committed
sizing (README, "Figures"): -9.88 dBm and 2.153 V at typical, -10.97 dBm at
slow_cap_high and 2.232 V at fast_cap_low. The 76 ohm attempt has two failed
p1db runs, so `read_attempts` refuses `doc/vce_peak/attempts.csv` as it
stands. That is the reader doing its job, and the failed runs stay in the
file as they were run.

### What the runs show

The dc-stabilised emitter makes the stage current-limited, as intended: the
peak Vce falls from 2.232 V to 1.996 V with Re 15 ohm and to 1.829 V with
Re 30 ohm, and ICP1dB falls with it, to -14.81 and -16.40 dBm at
slow_cap_high. The same resistor costs IIP3, 3.5 dB at Re 15 ohm and 4.9 dB
at Re 30 ohm at slow_cap_high, which takes the binding iip3 row under
-3 dBm. The bypass capacitor is about 1 kohm (16 pF) or 500 ohm (32 pF) at
the 10 MHz tone spacing, so Re is in the emitter at the difference
frequency, where the committed stage has only the spiral's 1.14 ohm. That
is the likely path, but the runs here do not isolate it. Re also sets
stability: with two 8 pF capacitors the emitter looks capacitive below the
series resonance of the spiral and the bypass, and mu falls to -0.27 at
0.87 GHz with Re 30 ohm and to -1.28 at 0.69 GHz with Re 60 ohm at typical.
Four capacitors hold mu at 1.0055 or more up to Re 30 ohm, and at Re 60 ohm
mu falls to -1.11 at 0.61 GHz at fast_cap_low. These figures come from the probes under "Probes" below.

Re 60 ohm takes the peak to 1.663 V and ICP1dB to -17.59 dBm, with IIP3 at
-7.79 dBm. Lowering the collector load of the Re 30 ohm stage brings the
peak under the row: with 105 ohm at COL the highest peak is 1.526 V
(fast_cap_low), and ICP1dB falls to -17.84 dBm at slow_cap_high, close to
the budget above. With 76 ohm the p1db bench refuses both slow corners,
because the gain already falls by 0.06 dB from -40 to -30 dBm there, so the
bench finds no small-signal level (`tests/misses.md`), and its S11 rises to
-8.84 dB at slow_cap_low, over the binding s11 row. These two attempts
meet vce_peak only by missing icp1db by 3.8 dB or more, and the iip3 row with
it, which is the trade of finding R35.

The high-impedance base feed does not help. With Rb1 four times longer, the
peak stays at 2.221 V and ICP1dB moves to -12.75 dBm, because the base
current is small against the collector current and a higher base resistance
shifts the base voltage by little under drive.

Lowering the collector's dc level costs only 0.3 to 0.5 dB of IIP3, far
less than Re. With Lc fed 100 ohm below the supply, every binding row holds, ICP1dB
stays at -13.21 dBm and the highest peak falls to 1.725 V. At 130 ohm the
peak is 1.610 V at slow_cap_low and ICP1dB -14.04 dBm at fast_cap_low, so
both stretch rows miss by a small margin at different corners. At 170 ohm
the peak is 1.455 V at most and ICP1dB falls to -15.45 dBm at fast_cap_low.
The feed resistor moves the two rows against each other, and at 130 ohm,
where they cross, neither holds. Finding R31 of "Design review of the LNA
plan" reports 1.58 V and -6.62 dBm of IIP3 at the slow corner for a 100 ohm
feed from a probe whose netlist is not in the project. The runs here give
1.725 V and IIP3 of -2.41 dBm at 100 ohm, so the two do not agree, and the
difference is not traced. Note that this attempt changes the application
circuit around the block: the package is part of the specification, so a
fed Lc would need the limits file's package to change before it could count
for any row.

## Trade-off

The feed resistor of Lc is the knob that trades the two stretch rows
against each other while every binding row holds. The table is
`doc/vce_peak/tradeoff.csv`, written by the same command from the runs above,
and the 0 ohm row is the base sizing.

| Lc feed | Peak Vce, fast_cap_low | Highest peak Vce | ICP1dB, slow_cap_high | ICP1dB, slow_cap_low | IIP3, slow_cap_high | IIP3, slow_cap_low | Lowest S21 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 ohm | 2.232 V | 2.232 V | -10.97 dBm | -10.96 dBm | -2.08 dBm | -1.25 dBm | 13.11 dB |
| 100 ohm | 1.691 V | 1.725 V | -11.49 dBm | -12.62 dBm | -2.41 dBm | -2.16 dBm | 13.05 dB |
| 130 ohm | 1.535 V | 1.610 V | -11.81 dBm | -13.18 dBm | -2.44 dBm | -2.33 dBm | 13.03 dB |
| 170 ohm | 1.315 V | 1.455 V | -12.62 dBm | -14.00 dBm | -2.46 dBm | -2.56 dBm | 13.01 dB |

Note that the worst corner of ICP1dB moves to fast_cap_low as the feed
grows (-13.21, -14.04 and -15.45 dBm at 100, 130 and 170 ohm), and the
highest peak sits at slow_cap_low. `doc/vce_peak/tradeoff.svg` plots the
peak at fast_cap_low against the lower slow-corner ICP1dB.

The dc-stabilised family gives the other trade at a fixed feed: Re of 0, 15,
30 and 60 ohm take the highest peak from 2.232 to 1.996, 1.829 and 1.663 V,
ICP1dB at slow_cap_high from -10.97 to -14.81, -16.40 and -17.59 dBm, and IIP3
at slow_cap_high from -2.08 to -5.58, -6.99 and -7.79 dBm (Re 15 ohm with
16 pF, the others with 32 pF).

## Probes

`python -m loire.peak_vce probe` runs only the dc, sp and noise benches of
an attempt at every corner. The table below is
`taskset -c 4-7 python -m loire.peak_vce probe re_30 re_60 re32_15 re32_30 re32_60 re32_120 --jobs 4`
on commit 2e463d2, 2026-12-21. The transients of re_30, re_60 and re32_120
were not run, because their mu already misses the stability row, and
re32_15 was left out of the transients for time.

| Attempt | Corner | Current, mA | S21, dB | S11, dB | NF, dB | mu | mu at, GHz |
| --- | --- | --- | --- | --- | --- | --- | --- |
| re_30 | typical | 3.015 | 13.27 | -15.67 | 1.46 | -0.2652 | 0.867 |
| re_30 | slow_cap_high | 2.692 | 12.61 | -13.67 | 1.56 | 0.3883 | 0.888 |
| re_30 | slow_cap_low | 2.692 | 13.19 | -19.72 | 1.62 | -0.4408 | 0.929 |
| re_30 | fast_cap_high | 3.403 | 13.35 | -12.22 | 1.33 | -0.1709 | 0.809 |
| re_30 | fast_cap_low | 3.403 | 13.71 | -17.23 | 1.38 | -0.6097 | 0.883 |
| re_60 | typical | 2.971 | 13.33 | -16.02 | 1.43 | -1.2825 | 0.691 |
| re_60 | slow_cap_high | 2.652 | 12.63 | -13.92 | 1.55 | -1.0276 | 0.686 |
| re_60 | slow_cap_low | 2.652 | 13.24 | -20.45 | 1.59 | -1.2390 | 0.742 |
| re_60 | fast_cap_high | 3.345 | 13.40 | -12.39 | 1.31 | -1.3471 | 0.649 |
| re_60 | fast_cap_low | 3.345 | 13.79 | -17.29 | 1.34 | -1.4211 | 0.722 |
| re32_15 | typical | 3.024 | 13.50 | -16.20 | 1.42 | 1.0097 | 19.9 |
| re32_15 | slow_cap_high | 2.700 | 12.87 | -14.52 | 1.53 | 1.0087 | 19.9 |
| re32_15 | slow_cap_low | 2.700 | 13.38 | -21.49 | 1.57 | 1.0124 | 19.9 |
| re32_15 | fast_cap_high | 3.423 | 13.62 | -12.50 | 1.30 | 1.0086 | 19.9 |
| re32_15 | fast_cap_low | 3.423 | 13.90 | -16.34 | 1.33 | 1.0112 | 19.9 |
| re32_30 | typical | 3.026 | 13.55 | -16.33 | 1.40 | 1.0096 | 19.9 |
| re32_30 | slow_cap_high | 2.703 | 12.91 | -14.68 | 1.52 | 1.0087 | 19.9 |
| re32_30 | slow_cap_low | 2.703 | 13.44 | -22.10 | 1.56 | 1.0123 | 19.9 |
| re32_30 | fast_cap_high | 3.414 | 13.66 | -12.53 | 1.28 | 1.0086 | 19.9 |
| re32_30 | fast_cap_low | 3.414 | 13.96 | -16.23 | 1.31 | 1.0055 | 0.727 |
| re32_60 | typical | 2.978 | 13.53 | -16.50 | 1.40 | 1.0087 | 0.635 |
| re32_60 | slow_cap_high | 2.659 | 12.87 | -14.76 | 1.52 | 1.0086 | 19.9 |
| re32_60 | slow_cap_low | 2.659 | 13.41 | -22.25 | 1.55 | 1.0118 | 19.9 |
| re32_60 | fast_cap_high | 3.351 | 13.63 | -12.67 | 1.28 | 1.0017 | 0.588 |
| re32_60 | fast_cap_low | 3.351 | 13.94 | -16.39 | 1.30 | -1.1101 | 0.611 |
| re32_120 | typical | 2.541 | 13.06 | -17.00 | 1.47 | 1.0102 | 19.9 |
| re32_120 | slow_cap_high | 2.256 | 12.34 | -14.23 | 1.60 | 1.0086 | 19.9 |
| re32_120 | slow_cap_low | 2.256 | 12.93 | -19.29 | 1.63 | 1.0117 | 19.9 |
| re32_120 | fast_cap_high | 2.859 | 13.18 | -13.72 | 1.35 | 1.0073 | 0.551 |
| re32_120 | fast_cap_low | 2.859 | 13.54 | -18.85 | 1.37 | -0.8838 | 0.6 |

## Conclusion

No attempt qualifies. None meets vce_peak with every binding row and icp1db
held at every corner.

| Row | Status | Best figure with the binding rows and icp1db held | Best figure of the block itself |
| --- | --- | --- | --- |
| vce_peak | out of reach | 1.725 V at slow_cap_low, Lc fed 100 ohm below the supply (attempt_11.md) | 2.221 V at fast_cap_low, base fed through 4 x Rb1 (attempt_10.md); 2.232 V on the committed sizing (attempt_0.md) |

The records are `doc/vce_peak/attempt_0.md` to `attempt_13.md`, of three
kinds: a dc-stabilised emitter (with and without a lowered collector load),
a high-impedance base feed, and a lower collector dc level. The runs agree
with the corner-spread budget. A current-limited stage (Re of 15 ohm or
more) meets the peak only with a lowered load and ICP1dB near -18 dBm, and it also loses
the binding iip3 row, by 2.6 to 5.5 dB at slow_cap_high. A lower collector
dc level holds every binding row, and the feed resistor then trades the peak
against ICP1dB. At 130 ohm, where the two cross, the peak is 1.610 V and
ICP1dB -14.04 dBm, so both miss together. With 170 ohm vce_peak is met at
1.455 V with every binding row held, and icp1db is lost at -15.45 dBm
(fast_cap_low). That is a met stretch row traded for a missed one. By the
stretch ranking of doc/sizing.md it sums 1.45 (icp1db short by 1.45 dB)
against 0.395 for the sizing it started from (vce_peak short by 0.63 V of
1.6 V), so it ranks below it, and it would also need a change of the
specification's package, because the fed Lc lies outside the block. No
attempt therefore became the committed sizing. Every attempt was made on
the sizing of commit 873ce5f (trial 132 of the earlier study), which keeps
icp1db and leaves vce_peak at 2.232 V.

The row is recorded as out of reach in `signoff/pending`, and `loire size`
then leaves it out of the summed shortfall, so it no longer masks the rows
that a design can move.

## Supply current over temperature

The supply_current_temperature row asks for 2.0 to 4.0 mA at every corner
at -20 and 85 C with 1.14 and 1.26 V. The reference is a PTAT current, the
pair's delta-Vbe over Rptat, so the supply current rises by about 358/300
from 27 to 85 C on top of the process spread. The sizing of commit 873ce5f
drew 2.229 to 4.145 mA over those 20 extremes, a ratio of 1.86 inside a
window of 2.0, so the spread fits and the window only has to be centred.

| Rptat | Extremes (mA) | Hand IIP3 screen at slow_cap_high | iip3 bench at slow_cap_high | Run |
| --- | --- | --- | --- | --- |
| 8.2 um (commit 873ce5f) | 2.229 to 4.145 | passes | -2.084 dBm | trial 0 of the study |
| 8.5 um | 2.157 to 4.010 | -2.976 dBm, passes by 0.02 dB | not run | probe of stages 1 to 3 of the search with the stage code of commit 873ce5f |
| 8.57 um (edge start) | 2.140 to 3.980 | passes | -2.158 dBm; stopped at abstol 1e-12 | trial 2 of the study; probes of the iip3 bench on commit 80e06f4 |
| 8.875 um (centred start) | 2.072 to 3.855 | -3.066 dBm, fails by 0.07 dB | -2.208 dBm | trial 1 of the study; probe of the iip3 bench on commit 80e06f4 |

The hot end falls under 4.0 mA from about 8.55 um, and the hand IIP3
screen of the search fails from about 8.6 um. The window that centring
alone leaves is narrow on this sizing. It is narrow for the screen only: the
iip3 bench keeps 0.79 dB of margin at the fully centred point, while the
screen takes 0.22 dB off a hand figure that already reads 0.64 dB low
there. `loire size` therefore starts from both the centred point and the
edge point (doc/sizing.md, "Starting points"). The study behind the
committed sizing kept the edge start's Rptat of 8.57 um and moved the rest
of the block around it. Its chosen design, trial 74, drew 2.071 to
3.835 mA over the extremes with every binding row held, S21 at the extremes
of 12.06 dB or more, and the start-up check passed at every corner and
extreme.

Centring alone therefore holds the row, and no Vbe/R term was added to
`lna_bias`. A resistor from the pair's base to ground, the plain way to add
a Vbe/R current, does not flatten this cell. The PMOS mirror forces equal
currents I into both branches, so that resistor takes Vbe/R from the diode
branch, and the loop solves I Rptat = VT ln(N (1 - Vbe / (R I))). As the
temperature rises, Vbe falls and the logarithm grows, so the current rises
faster than VT instead of slower. This was worked by hand and not
simulated. A true added Vbe/R current needs a second self-biased loop with
its own start-up, or an amplifier, within the 1.14 V supply. Another way is
to build part of Rptat from rsil, whose temperature coefficient is
3,100 ppm/K against 170 ppm/K for rppd in the kit's models. Neither is
built. Either would give the row more margin than centring, at some cost to
s21_temperature at 85 C, because gm falls as 1/T at a constant current.

