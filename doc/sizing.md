# Sizing search

`loire size` writes `designs/lna/sizing.toml`, from which the schematic, the
layouts and the benches are built. It searches for the smallest block that
holds every binding row of the limits file at every corner and over
mismatch, and ranks the designs that do by their stretch rows. The search is
an Optuna study with a fixed seed and trial count. It starts from the hand
design of `loire equations` and from the sizing it was given, and moves from
the designs it has found, because Optuna's TPE from a random start found no
feasible point in 250 trials over the RF networks at five corners.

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
PCells, and such a trial costs no simulation. Qref of 2 units is left out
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

## Objectives and choice

A trial has two objectives, both minimised: the block's area from
`loire/area.py`, and the largest shortfall over the stretch rows it has
measured. Each shortfall is scaled by its own limit: dB and dBm rows by 1 dB,
currents and voltages as a fraction of the limit, so a peak Vce of 1.76 V
(0.10) weighs less than an ICP1dB 0.3 dB short. A trial that fails a stage
is infeasible, and its constraint grows with the stages it did not pass.

The chosen design is the smallest on the Pareto front of the feasible trials
whose shortfall lies within 0.1 of the front's best. After each round of
trials the chosen design and the next one on that list run stage 4. A
design that misses a row there is dropped, and when the mismatch samples
take S21 under its row, later trials hold S21 higher by that shortfall.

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
