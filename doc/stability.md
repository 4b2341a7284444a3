# Stability of the LNA

The LNA is unconditionally stable from 50 MHz to 20 GHz at every corner and
over 40 mismatch samples on its schematic, with the specification's package
between 50 ohm ports. This page shows why the first sizing was not, how the
chosen sizing was found, and how much margin it keeps. You can rerun every
table with `python -m loire.stability`, whose subcommands are named under
each table. Each run renders the dc, sp and noise benches of the block from
the sizing it studies, as `make netlist` does, and adds the S-parameter deck
with BYP high.

## Chosen point

Q1 is 24 npn13G2 units of Nx 1 and Qref 3 units of Nx 1, at the same current
density as before. The networks are those of `designs/lna/sizing.toml`.

| Device | Value |
| --- | --- |
| Q1, Qref | 24 and 3 units of npn13G2 Nx 1 |
| Le | spiral of w 8.28 um, s 3 um, d 82.15 um, 2 turns |
| Lb, Lc (off chip) | 1.578 nH, 6.263 nH |
| Cin, Cbe | 6.691 pF, 0.388 pF |
| Rfb, Cfb | 1400 ohm, 2.234 pF |
| C1, C2 | 0.821 pF, 0.069 pF |
| Rstab, Cstab | 200 ohm (rppd 2 um wide), 4.605 pF |
| Mbyp | 51.3 um in 5 fingers, l 0.13 um |

The figures below come from `signoff run signoff/lna.toml` on the block's
schematic (`build/signoff/lna/spec/values.csv` and the sp bench's logs), with
the bypass column from `python -m loire.stability corners`. At every corner
the lowest mu to 20 GHz lies at 19.9 GHz and the lowest mu below 10 GHz at
50 MHz, the ends of the sweep.

| Corner | S21, dB | S11, dB | S22, dB | NF, dB | Lowest mu to 20 GHz | Lowest mu below 10 GHz | Current, mA | Bypass S21, dB |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 14.38 | -16.48 | -15.61 | 1.27 | 1.0092 | 1.0392 | 3.03 | -3.59 |
| slow_cap_high | 13.72 | -15.69 | -11.92 | 1.38 | 1.0078 | 1.0467 | 2.72 | -3.20 |
| slow_cap_low | 14.29 | -22.88 | -16.53 | 1.41 | 1.0127 | 1.0344 | 2.72 | -3.89 |
| fast_cap_high | 14.49 | -12.75 | -15.25 | 1.15 | 1.0079 | 1.0411 | 3.43 | -3.40 |
| fast_cap_low | 14.86 | -15.83 | -19.92 | 1.17 | 1.0107 | 1.0297 | 3.43 | -4.11 |

Over the 40 mismatch samples at typical (the mc rows of the same sign-off
run, and `python -m loire.stability corners --samples 40` for mu and NF), S21 lies
between 14.19 and 14.59 dB, mu stays at 1.0087 or more (1.0387 below
10 GHz), NF at 1.31 dB or less, and the supply current between 2.81 and
3.28 mA with a sigma of 4.2 %. At -20 and 85 C with 1.14 and 1.26 V, S21 is
at least 13.53 dB and NF at most 1.66 dB at every corner, so the stretch rows
s22, s21_temperature and nf_temperature hold. The bypass column is a study
figure; the bypass bench of sign-off comes later.

## Mechanism

Below the band the off-chip Lc with the collector's capacitances is an
inductive load, and Q1's base-collector capacitance turns it into a negative
conductance at the base. The first sizing (Q1 of 8 units of Nx 8, a 1.13 nH
spiral of d 123 um, Rfb 2.9 kohm and a 100 um Mbyp) shows it at typical. Each
row below changes one thing on that block (`python -m loire.stability
mechanism`).

| Change to the first sizing, typical | Lowest mu | S21, dB |
| --- | --- | --- |
| none | 0.480 at 1.56 GHz | 13.17 |
| Q1's Cmu cancelled by a negative capacitor of 113.8 fF from B to COL | 1.003 at 19.9 GHz | 14.66 |
| spiral's resistance 0 ohm above dc, dc resistance kept | 0.964 at 1.69 GHz | 13.25 |
| spiral's resistance 3.3 ohm above dc | 0.337 at 1.53 GHz | 13.00 |
| spiral's resistance 6.6 ohm above dc | 0.023 at 1.46 GHz | 12.63 |
| Mbyp removed | 0.795 at 1.73 GHz | 13.61 |
| Rfb removed | -0.734 at 0.982 GHz | 14.19 |
| Rstab and Cstab removed | 0.487 at 1.57 GHz | 13.41 |

Cmu is taken from the kit's npn13G2 at Q1's bias (the imaginary part of y12
at 100 MHz, as in `loire equations`), which includes the extrinsic
base-collector capacitance, so it is larger than the 76 fF of the review.
Cancelling it removes the instability. The spiral's series resistance undoes
the phase lag that inductive degeneration gives the transconductance, so a
lossy spiral is worse than an ideal one of the same inductance. Mbyp's off
capacitance adds to Cmu, while Rfb with Cfb damps the loop. The RFOUT shunt
does little at 1.57 GHz.

The same mechanism is checked by hand in `tests/test_lna_rf.py`. From the
Y-parameters of the on-chip block with ports at B and COL at 1.57 GHz, the
least input conductance that any passive collector load can give the base is
Re y11 - (|y12 y21| + Re(y12 y21)) / (2 Re y22). It is -2.92 mS for the first
sizing and positive for the chosen one.

## Attempts

Every attempt is run at the five corners (`python -m loire.stability
attempts`). Each column gives the worst value and the corner where it falls.
The halved Q1 and the points A and B are the starting points of the design
review; A keeps Cin at 8 pF, the most that one cap_cmim holds, where the
review had 10 pF, and A and B draw their resistors 2 um wide.

| Attempt | Lowest mu to 20 GHz | Lowest mu below 10 GHz | S21, dB | S11, dB | S22, dB | NF, dB | Current, mA | Bypass S21, dB |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first sizing | 0.0591 (slow_cap_low, 1.48 GHz) | 0.0591 (slow_cap_low, 1.48 GHz) | 12.58 (slow_cap_high) | -6.12 (slow_cap_low) | -14.64 (slow_cap_high) | 0.91 (slow_cap_low) | 2.62 to 3.31 | -2.79 (fast_cap_low) |
| Q1 halved to 4 x Nx 8, Qref 4 | 0.9047 (slow_cap_low, 1.97 GHz) | 0.9047 (slow_cap_low, 1.97 GHz) | 14.06 (slow_cap_low) | -5.76 (slow_cap_low) | -7.31 (fast_cap_low) | 1.10 (slow_cap_low) | 2.63 to 3.32 | -2.92 (fast_cap_low) |
| Q1 halved, Cbe 0.6 pF | 1.0018 (slow_cap_high, 19.9 GHz) | 1.0226 (fast_cap_low, 0.05 GHz) | 13.28 (slow_cap_low) | -7.66 (slow_cap_low) | -6.69 (fast_cap_low) | 1.09 (slow_cap_low) | 2.63 to 3.32 | -2.50 (fast_cap_low) |
| A: Q1 kept, one-turn spiral | 1.0016 (slow_cap_high, 19.9 GHz) | 1.0316 (slow_cap_low, 1.8 GHz) | 13.21 (slow_cap_high) | -12.48 (slow_cap_low) | -14.96 (slow_cap_high) | 1.36 (slow_cap_low) | 2.76 to 3.48 | -1.48 (fast_cap_low) |
| B: Q1 of 24 x Nx 1, Qref 3 | 1.0091 (slow_cap_high, 19.9 GHz) | 1.0288 (fast_cap_low, 0.05 GHz) | 13.64 (slow_cap_high) | -14.21 (fast_cap_high) | -11.53 (slow_cap_high) | 1.38 (slow_cap_low) | 2.70 to 3.40 | -4.51 (fast_cap_low) |
| search on the rows alone, trial 199 | 1.0087 (fast_cap_high, 19.9 GHz) | 1.0430 (fast_cap_low, 0.05 GHz) | 14.47 (slow_cap_high) | -15.43 (fast_cap_high) | -10.05 (slow_cap_high) | 1.26 (slow_cap_low) | 2.66 to 3.35 | -5.53 (fast_cap_low) |
| search with S22 and bypass loss, trial 194 (chosen) | 1.0078 (slow_cap_high, 19.9 GHz) | 1.0297 (fast_cap_low, 0.05 GHz) | 13.72 (slow_cap_high) | -12.75 (fast_cap_high) | -11.92 (slow_cap_high) | 1.41 (slow_cap_low) | 2.72 to 3.43 | -4.11 (fast_cap_low) |

Halving Q1 alone leaves the slow corners unstable, because the spiral's
resistance follows the res corner. A larger Cbe stabilises the halved Q1 but
leaves the match off centre. Point A holds mu with Q1 kept, at the cost of
S21 and NF. Point B and both searches keep Q1 at 24 units of Nx 1. The
searches also tried 16 units of Nx 1, 12 of Nx 2 and the arrays of Nx 8, and
their best trials stayed with 24 units, the most instances of the arrays
tried, which suits the kit's area mismatch, drawn per instance. The array of
32 units was offered and never drawn.

## Search

`python -m loire.stability search --seed 1 --trials 200` starts from A and
B. Each trial moves one to three values of the best point so far by a
log-normal step (sigma 0.12), with the spiral's turns and the Q1 array moved
now and then, and runs dc, sp, noise and the BYP-high sp run at the five
corners. A trial is scored by its least margin at any corner, each margin
scaled to its own unit: mu to 20 GHz above 1.0 in steps of 0.005, mu below
10 GHz above 1.02 in steps of 0.01, S21 above 12.5 dB per dB, S11 below
-11 dB per 2 dB and NF below 1.6 dB per 0.2 dB. A supply current outside its
row scores below every such margin. A sizing that the netlister refuses
(a spiral under the kit's inner diameter, an rppd under 0.5 um, a capacitor
over 8 pF) is recorded and not simulated.

On the rows alone the search simulated 191 trials, of which 168 held every
target, and its best was trial 199. It bought S21 and S11 by shrinking Mbyp to
26.7 um, which left the bypass loss at 5.53 dB and S22 at -10.05 dB (finding
R12 of the design review). With `--stretch` the S22 and bypass-loss stretch
rows join the margin (S22 below -10 dB per 2 dB, BYP-high S21 above -5 dB per
dB). That search simulated 166 trials, 145 of which held every target, and
refused 34. Its trial 194 is the chosen point, with the spiral's width put on
the kit's 5 nm grid (8.283 to 8.28 um); its least margin is S11 at
fast_cap_high.

## Margin

Both ports become nearly lossless through the ideal package above about
12 GHz, so mu tends to 1 there at every point, and the lowest mu to 20 GHz
sits at 19.9 GHz on every corner. Below 10 GHz the margin is set at 50 MHz,
least at fast_cap_low.

The rows hold with the layout's own couplings. The extraction of the new
`lna_gain` (`signoff extract signoff/lna.toml lna_gain`, read by
`python -m loire.couplings`) holds 15.6 fF from B to E, 15.0 fF from COL to E
and 0.4 fF from B to COL, where the previous array with its emitter plate held
82.7, 42.5 and 1.5 fF. Added to the schematic with
`python -m loire.stability corners --couplings build/extracted/lna_gain.spice
--coupling-scale N`, the lowest mu at every corner is:

| Couplings | Lowest mu to 20 GHz | Lowest mu below 10 GHz | S21, dB |
| --- | --- | --- | --- |
| none | 1.0078 (slow_cap_high) | 1.0297 (fast_cap_low) | 13.72 |
| as extracted | 1.0067 (fast_cap_high) | 1.0297 (fast_cap_low) | 13.63 |
| twice the extraction | 1.0053 (slow_cap_high, fast_cap_high) | 1.0297 (fast_cap_low) | 13.53 |
| four times the extraction | 1.0014 (slow_cap_high) | 1.0297 (fast_cap_low) | 13.33 |

`tests/test_couplings.py` holds the extracted couplings of `lna_gain` to at
most twice these values. With the bond wires and ground return 20 % below
and above nominal at every corner (`--bond 0.8`, `--bond 1.2`), mu stays at
1.0130 and 1.0050 or more, S21 at 13.85 and 13.60 dB, and S11 at -13.92 and
-11.86 dB.

## Limits of the study

- The spiral model's resistance is its dc value plus a skin branch that is
  exact at dc and at 2.14 GHz only. Above the band it rises less than the
  square root of frequency, so mu near 20 GHz may be read high; the
  mechanism rows show that more spiral loss lowers mu.
- The package is ideal, as the specification gives it. The figures near
  20 GHz depend on that.
- Every figure here is on the schematic. The rows on the extracted block
  come with the top cell's layout.
- The hand noise match and input resistance of `loire equations` miss their
  second simulations on the new Q1 (`tests/misses.md`).
