# Loire

Loire sizes RF blocks on IHP SG13G2 from a receiver budget and a specification,
and returns the smallest-area design that meets them, with its schematic,
layout and datasheet. The first block is a bypassable 2.1 GHz low-noise
amplifier for a WCDMA direct-conversion receiver. Its specification is the
locked limits file `signoff/lna.limits.toml`.

Today Loire prints the receiver budget and the hand design of the gain stage,
including its IIP3 and compression bound, searches the sizes of the LNA for
the smallest block that meets its binding rows (`loire size`), and builds the
LNA from the sizing file `designs/lna/sizing.toml` that the search writes.
Three cells have schematics and layouts: `lna_bias` (the supply-independent
bias with its bypass power-down), `lna_gain` (the gain transistor Q1 with its
base resistor) and `inductor2_le` (the degeneration spiral over its shield and
inside its ground ring, doc/spiral.md). The block `lna` adds the spiral, the
RF devices and the bypass switch, and has a schematic only. Its dc,
S-parameter, noise, two-tone, bypass and compression benches run in sign-off
at every corner, and the dc and S-parameter benches also over mismatch. On its
schematic the block is stable from 50 MHz to 20 GHz and meets the s21, s11,
nf, stability and iip3 rows; doc/sizing.md gives the search that sized it,
doc/stability.md the stability study it started from, and doc/large_signal.md
the study of the large-signal benches. The layout of `lna` comes later;
`signoff/pending` lists what is not built or not met yet.

## Quick start

On a fresh machine, from the repository's root:

| Command | What it does |
| --- | --- |
| `make run` | Sets up the Python environment, renders the xschem schematics and the KLayout layouts of the three cells from the sizing file, and runs the dc bench at the typical corner, printing its figures. |
| `make test` | Sets up the Python environment, builds every netlist and layout from source and the spiral cell's own extracted netlist (`make extracted`), runs pytest and then `signoff run signoff/lna.toml` whole. |

`make test` is what CI runs (`.ci/run`), after `make budget` and after
drawing the layouts twice at once, which shows that two builds on one machine
keep apart. Every `klayout -zz` call of the project gets a temporary folder of
its own under `build/tmp`, because the kit's PCell library writes its
preprocessed modules under fixed names in the temporary folder. After the
sign-off run, CI runs `pytest -m signoff_run`, which holds the sign-off run's
own benches to the reference runs and second simulations (see "Large-signal
benches"). The default pytest run leaves those tests out, because they need a
finished sign-off run in `build/signoff/lna` (`--signoff-run` names another).

CI then runs two checks of its own on the drawn cells: the shield check of
the spiral cell (doc/spiral.md) and the wide-metal space check. The latter,
`python -m loire.wide_space FILE.gds ...`, holds Metal1 to Metal5 of each
cell to the kit's M1.e, M1.f, Mn.e and Mn.f, with the values read from the
kit's rule file (on Metal2, 0.24 um beside a line wider than 0.39 um over a
run of more than 1.0 um). It stands in for sign-off's drc check on these
rules, because the kit's KLayout deck that the check runs reports no such
space when both lines are wide (`tests/misses.md`). `tests/test_layout.py`
also runs it on both cells drawn from the committed sizing and from a
changed one.

## Tools

| Tool | Used for |
| --- | --- |
| Python 3.11 | the `loire` package, in a virtual environment in `.venv` |
| xschem 3.4 | netlisting the generated schematics in batch |
| KLayout 0.30 | placing the kit's SG13_dev PCells and routing them (`klayout -zz`) |
| ngspice 45 | the benches |
| `signoff` | sign-off: DRC, LVS, extraction, the specification's rows over corners and mismatch, and the planted faults |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

`signoff` is the project's sign-off command, and Magic and Netgen run under it.
Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, and any
other verdict is a failure.

The Python packages are numpy, scipy, optuna, jinja2, spicelib, pytest and
klayout (the standalone klayout.db, which reads the GDS in the shield and
wide-metal space checks, the spiral reader and the extraction copies), all
installed from PyPI as named.

## Cells

`lna_bias` sets a PTAT current of VT ln(N) / Rptat in a delta-Vbe pair of
npn13G2 units of area ratio N (7 in the committed sizing), closes the loop with an sg13_lv_pmos mirror and copies the
current into the diode-connected Qref. A start-up path leaves the zero-current
state. With BYP high, the mirror gate is pulled to VDD and the mirror node VB
to ground, so the bias and Q1 draw only leakage.

| Port | Function |
| --- | --- |
| VDD | 1.2 V supply |
| GND | ground and substrate |
| BYP | mode: low for high gain, high (VDD) for bypass |
| VB | mirror node, decoupled by Cdec, to Rb1 of `lna_gain` |

`lna_gain` holds Q1, built from npn13G2 units at the current density of
Qref, and its base resistor Rb1; the sizing file gives the count and Nx of
both. A base-balance resistor in series with Qref's base cancels the
base-current drop across Rb1.

| Port | Function |
| --- | --- |
| VB | bias from `lna_bias`, through Rb1 to the base |
| B | base of Q1, where the input network attaches |
| COL | collector of Q1, to the off-chip Lc |
| E | emitter of Q1, to the degeneration spiral |
| GND | ground and substrate |

`inductor2_le` is the degeneration spiral Le as drawn: an octagonal TopMetal2
spiral with TopMetal1 bridges, over a Metal1 shield of four combs and inside a
ptap ring (doc/spiral.md).

| Port | Function |
| --- | --- |
| LA | the spiral's left feed, to Q1's emitter |
| LB | the spiral's right feed, to GND in the block |
| GND | ring, shield and substrate |

`lna` is the block. It holds `lna_bias` and `lna_gain`, the degeneration
spiral Le (the kit's inductor symbol, simulated with Loire's own model), and
the RF devices below. It has no layout yet.

| Port | Function |
| --- | --- |
| VDD | 1.2 V supply |
| GND | ground, also the spiral's return |
| RFIN | RF input, behind the off-chip Lb |
| RFOUT | 50 ohm output after the capacitive divider |
| COL | collector of Q1, to the off-chip Lc |
| BYP | mode: low for high gain, high (VDD) for bypass |

| Device | Kit device | Between |
| --- | --- | --- |
| Le | inductor (own model) | E and GND |
| Cin | cap_cmim | RFIN and B |
| Cbe | cap_cmim | B and E |
| Rfb, Cfb | rppd, cap_cmim in series | B and COL |
| C1, C2 | cap_cmim | COL to RFOUT, RFOUT to GND |
| Rstab, Cstab | rppd, cap_cmim in series | RFOUT and GND |
| Mbyp | sg13_lv_nmos | B and the Rfb/Cfb junction, gate through Rg from BYP |
| Rg | rppd | BYP and the gate of Mbyp |

## Spiral model

The kit has no ngspice model for its inductor, so `loire/spiral.py` writes the
subcircuit `inductor` (terminals LA, LB and the substrate, parameters w, s, d
and nr_r of the kit's inductor symbol) to `build/spice/inductor.spice`. The
same device name serves the schematic, LVS and sign-off, where
`signoff/lna.toml` includes the file for every simulation. The model follows
the spiral as `loire/layout/spiral.py` draws it, bridges, feeds and TopVia2
cuts included (doc/spiral.md, "Model").

| Element | Model |
| --- | --- |
| L | modified Wheeler expression of "Simple Accurate Expressions for Planar Spiral Inductances" (section II, octagon: K1 2.25, K2 3.55) |
| R | TopMetal2 turns at 11 mohm/sq, TopMetal1 bridges and feeds at 18 mohm/sq (SG13G2 Process Specification, section 2.13), each with its own skin effect at 2.14 GHz, and 1.1 ohm a TopVia2 cut (section 2.14) |
| C | to the Metal1 shield, a line over a plane through the layer stack of section 2.16, half on each port |

The res corner is read from the kit's rsh_rppd (234, 260 and 286 ohm), which
maps onto the three sheet values of each top metal. The series R is the dc
resistance, with the skin effect's excess at 2.14 GHz across an inductor of
ten times its reactance there, so the bias sees the dc value and the band
centre the skin-effect value. A geometry below the kit's smallest inner
diameter for its turns (the rule of the kit's inductor PCell), with more than
four turns, or whose inner turn leaves no room for the feeds is an error. The
parameter shield=0 leaves the capacitance out, for the cell's own extracted
netlist, whose extraction holds it.

`tests/test_spiral.py` checks the inductance by hand and against the paper's
current-sheet expression (1.41 against 1.43 nH at w 6 um, s 3 um, d 150 um
and 2 turns, where a swapped inner and outer diameter or a doubled turn count
misses by 92 % and 294 %), the resistance, skin factors and capacitance by
hand, and the subcircuit's L, Q and dc resistance in ngspice within 1 %.

## Spiral cell

![inductor2_le as built from the committed sizing](doc/spiral/inductor2_le.png)

The picture is drawn from the built GDS with the kit's layer colours by
`klayout -zz -r doc/spiral/render.py -rd gds=build/gds/inductor2_le.gds -rd png=doc/spiral/inductor2_le.png`.
TopMetal2 turns and the TopMetal1 bridge at the top, the Metal1 combs under
them, the feeds down through IND's keep-out, and the ptap ring.

On the committed sizing (trial 111: w 3.255 um, s 2.205 um, d 73.19 um,
two turns), `python -m loire.spiral_report` printed the figures below on
commit 82b8da6. The model's L is the modified Wheeler figure, the
second calculation a sum of partial self and mutual inductances over the
centre lines read from the GDS (`loire/inductance.py`); its R against the
squares and TopVia2 cuts of the drawn path; its C against Magic's capacitance
of the whole spiral to the shield (`signoff extract` of a copy without the
inductor's recognition layers).

| Figure | Model | Second calculation or extraction | Ratio |
| --- | --- | --- | --- |
| L | 0.6724 nH | 0.613 nH (filament sum) | 1.097 |
| R dc | 2.324 ohm | 2.265 ohm (drawn path) | 1.026 |
| R at 2.14 GHz | 4.204 ohm | none | |
| C to the shield | 61.42 fF | 56.98 fF (Magic) | 1.078 |

The kit's LVS deck reads the drawn spiral as inductor w 3.255 um, s 2.199 um,
d 73.202 um, nr_r 2, and the shield check reads 92.9 % coverage with the ring
closed and on GND. The cell measures 155.68 x 156.65 um (24,387 um2), 2.0 %
over the square of 23,907 um2 that `loire/area.py` assumes for the spiral
(5 % asked, so the area model is kept). doc/spiral.md gives the drawing, the
sign-off and the model.

## Flow

| Command | Output |
| --- | --- |
| `make budget` | the receiver budget (`loire budget`), printed |
| `make size` | the sizing search (`loire size`, from the modules of `loire/search`), which writes `designs/lna/sizing.toml`, `designs/lna/screening.toml` and the trial table `designs/lna/trials.csv`, with its report in `build/size/report.md`; pass options in `SIZE_OPTIONS` |
| `benchmarks/size_baseline.py` | `loire size` and plain TPE from a random start with the same benches and trial budget, and the trials and simulations each took to its first feasible design |
| `make equations` | the hand figures of the block as sized and then of the hand design's starting point at the typical corner (`loire equations`), with their IIP3 and compression bound, printed |
| `python -m loire.measure MEASURED FLOOR` | IIP3 of the runs of a two-tone deck and of its linear floor deck, printed as name = value |
| `make netlist` | `build/xschem/CELL.sch`, `CELL.sym` and `build/netlist/CELL.spice` from the templates in `designs/lna/templates` and the kit's device rules of `loire/devices.py`, the spiral's subcircuit `build/spice/inductor.spice`, and the benches of the block in `build/benches` |
| `make layout` | `build/gds/CELL.gds`, from `loire/layout/CELL.py` |
| `python -m loire.wide_space GDS ...` | the misses of the wide-metal space rules (M1.e, M1.f, Mn.e, Mn.f) in each cell, printed with a verdict line a cell; exit 1 on a miss, 2 on a file it cannot judge |
| `python -m loire.couplings NETLIST` | the B-E, COL-E and B-COL couplings of an extracted `lna_gain` such as `build/extracted/lna_gain.spice`, printed as name = value in fF |
| `python -m loire.peak_vce attempts` | the peak-Vce study of doc/stretch_rows.md: each attempt's p1db, dc, sp and noise benches at every corner and its iip3 bench at the slow corners, with the tables and records written to `doc/vce_peak` (`--only KEY` runs some attempts, `--write-only` rewrites the tables from the stored runs) |
| `python -m loire.stability COMMAND` | the stability study of doc/stability.md: `corners` runs dc, sp and noise of a sizing file at every corner (or `--samples 40`, with `--couplings` and `--bond`), `attempts` and `mechanism` print its tables, and `search --seed 1 --trials 200 --stretch` repeats the search that found the sizing |
| `make views` | copies the generated schematics, symbols and netlists to `designs/lna/xschem` and `designs/lna/netlist`, and the generated benches to `benches`, where they are committed |
| `make signoff` | `signoff run signoff/lna.toml`, with its report in `build/signoff/lna` |
| `make lock` | copies the locked limits file from the shared lock; never run by CI |

The sizing file is written by `loire size` (see "Sizing search" below), and
its first lines name the command, the seed, the trial count and the study.
The hand design's first choices are not part of it. They are kept in the
hand-written `designs/lna/hand.toml`, from which `loire equations` solves the
hand design's own Cbe, Lb, C1 and C2 and `loire size` starts its first trial.
Nothing of the block is built from that file.
Capacitors are given in pF and resistors in ohm, and `loire netlist` draws
them as square cap_cmim and as rppd of the given width from the kit's typical
area, perimeter, sheet and contact values. It refuses a capacitor above the
8 pF that one cap_cmim holds or with a side under 1.14 um, and an rppd
shorter or narrower than 0.5 um.

The benches of the block, `benches/dc.sp`, `benches/sp.sp` and
`benches/noise.sp`, are rendered from their templates in
`designs/lna/templates` with the off-chip Lb and Lc of the sizing file. Each
places the specification's package (`package.sp.j2`) between ideal sources and
the block `lna`: the bond wires, the pads, the ground return, Lb and Lc with
their loss, and a decoupling capacitor after the supply's bond wire. The bench prints `supply_current_ma` with BYP low and
`bypass_current_ua` with BYP high. `tests/test_dc.py` compares the block's
current at typical with that of the landed cells with ideal stand-ins
(`tests/cases/dc_cells.sp`): 3.007 mA against 3.193 mA, 5.8 % lower, because
the spiral's dc resistance of 1.14 ohm lies in Q1's emitter and nothing
matches it in Qref's. The case asks for 1 % and is a listed miss.

Every bench starts from an operating point, which can be the conducting state
of a bias loop that would never leave zero current. `tests/test_startup.py`
therefore ramps VDD from 0 V with BYP low, holds BYP high for 10 us and
releases it, at every corner at 27 C and at -20 and 85 C with 1.14 and 1.26 V,
on the netlist that sign-off runs the block's benches on. That is the
schematic while the top cell has no layout, and the extracted cells once it
has one; the test reads which from `signoff/lna.toml`. After the ramp and after bypass
the current must equal the operating point's within 1 % and lie inside the
supply_current window. A planted copy of `lna_bias` without the start-up
switch stays at zero current after bypass, and the test catches it.

## Receiver budget

`make budget` (or `.venv/bin/loire budget`) reproduces the sensitivity
arithmetic of "A direct-conversion receiver integrated circuit for WCDMA mobile
systems" and places the LNA's rows in the receiver. The receiver's inputs are
in `designs/wcdma_receiver.toml`, each with the section or table it comes from.
The LNA's gain, noise figure, IIP3, current and ICP1dB are the s21, nf, iip3,
supply_current and icp1db rows of `signoff/lna.limits.toml`, and the supply is
that of its typical corner. The command prints every value with its unit and,
where the paper prints one, the paper's value beside it. It exits with 1 when
the LNA's rows miss a receiver target of Table 4.

The cascade is Friis' noise figure and the input IP3 of the LNA's rows followed
by the downconverter of Table 3, in both columns (nominal simulation and
measured), with S21 taken as the available gain of matched stages. Each target
keeps the lower of its two margins. The figures below are from `make budget`
in `.ci/run`.

| Figure | Value | Target (Table 4) |
| --- | --- | --- |
| Noise figure, before the simulated downconverter | 3.96 dB | below 5 dB, margin 1.04 dB |
| In-band IIP3, before the measured downconverter | -18.14 dBm | above -19.5 dBm, margin 1.37 dB |
| Linearity efficiency at the least IIP3 and the highest current | 0.104 | the paper's LNA target gives 0.209 |

The cascade has no interstage filter, because the paper gives no loss for its
SAW filter. The paper's own LNA (Table 2) before the measured downconverter
gives 3.02 dB where Table 4 measured 4 dB, so 2.90 dB of loss between the
stages (SAW filter, board and the worst channel's gain ripple) is implied.
Behind that loss the LNA's rows give 4.91 dB, a margin of only 0.09 dB. These
lines gate nothing.

Two printed values differ from the paper by more than its rounding: kTB in
3.84 MHz is -108.13 dBm against the paper's -108.2 dBm, and with the 4 dB noise
figure -104.13 dBm against -104.2 dBm. The paper takes kT at 290 K as
-174 dBm/Hz, where the exact figure is -173.98 dBm/Hz. The values that follow
agree within the paper's rounding. The empirical noise-figure expansion, 2.5 dB
times the blocker over ICP1dB in mW, gives 0.31 dB for a -21 dBm blocker and
the paper's -12 dBm ICP1dB, where the paper states less than 0.3 dB, and
0.50 dB at the -14 dBm of the icp1db row. It is printed as a comparison.

## Hand equations

`make equations` (or `.venv/bin/loire equations --corner NAME`) prints the hand
figures of Q1 and its networks at the band centre, first for the block as
sized and then for the hand design's starting point. The starting point is
the first trial of the optimiser, so its equations are compared with second
simulations on the kit's models.

The small-signal parameters of one npn13G2 unit come from the kit's model, not
from typed-in constants. `benches/npn_unit.sp` finds the base voltage that gives
the unit its share of Q1's current at Vce equal to the corner's supply, then
reads gm, the base current, rbx + rbi and re from the operating point, Cpi,
Cmu and Ccs from the short-circuit admittances at 100 MHz, and fT as f |h21|
at the band centre. The current is the hand value VT ln(N) / Rptat through the
mirror ratio and Q1's emitter count over Qref's.

The equations are these.

| Figure | Equation |
| --- | --- |
| Noise match of Q1 | Rn = rb + re + 2qIc / (4kT gm^2); the collector's shot noise gives an input current Ic y11 / gm correlated with the input voltage, and Yopt cancels that correlation's susceptance, so Zopt is inductive |
| Input impedance | rb + 1/Ypi + (re + jw(Le + Lground))(1 + gm/Ypi) with Ypi = gm/beta + jw(Cpi + Cbe), in parallel with (Yfb + jwCmu)(1 - Av) |
| Match | Cbe sets the real part at the RF port to 50 ohm, and Lb cancels the reactance with the bond wire and pad |
| Output | C1 and C2 present the chosen collector resistance and resonate the collector with Lc through its bond wire |
| Gain | 4 x 50 ohm x Re(Yout) \|vc/vs\|^2 with vc = Av vb, because the output network is lossless apart from the load |

The block as sized takes Q1 and its bias, Le from the spiral's geometry and
every network from the sizing file. The hand design's starting point keeps Q1
and the bias, takes Le, Lc, Cin, Rfb, Cfb and the resistance that the divider
presents at the collector from `designs/lna/hand.toml`, and solves Cbe, Lb, C1
and C2 from them. The values below were printed by `make equations` on the
committed sizing, at the typical corner.

| Element | Block as sized | Hand design's starting point | Set by, in the starting point |
| --- | --- | --- | --- |
| Q1 | 12 x npn13G2 Nx 2 at 2.759 mA | the same | sizing file and the bias equations |
| Le | 0.649 nH (spiral) | 1.000 nH | hand design file |
| Cbe | 0.388 pF | 1.579 pF | 50 ohm at the RF port |
| Lb | 1.366 nH | 1.656 nH | input resonance with the bond wire and pad |
| Cin | 6.691 pF | 5 pF | hand design file |
| Rfb, Cfb | 1109 ohm, 2.161 pF | 2900 ohm, 4.5 pF | hand design file |
| C1, C2 | 0.821 pF, 0.056 pF | 2.087 pF, 1.260 pF | 140 ohm at the collector, resonant with Lc |
| Lc | 6.263 nH | 3.9 nH | hand design file, Q of 30 |

| Figure at 2140 MHz | Block as sized | Hand design's starting point |
| --- | --- | --- |
| Zopt of Q1 | 338.4 + j117.1 ohm | the same |
| NFmin of Q1, source at 290 K | 0.251 dB | the same |
| Impedance at the RF port | 70.2 + j16.3 ohm | 50.0 ohm |
| Degeneration real part | 155.6 ohm | 65.5 ohm |
| Base resistance without and with Rfb/Cfb | 73.1 and 71.9 ohm | 52.0 and 54.1 ohm |
| Resistance the divider presents at the collector | 182 ohm | 140 ohm |
| Transducer gain, and its lowest in the band | 15.60 and 15.52 dB | 13.33 and 13.23 dB |

In the starting point, Le with the ground return gives 65.5 ohm of series real
part (gm (Le + Lground) / (Cpi + Cbe)) with its Cbe. The base-collector
capacitance, multiplied by 1 - Av across the resistive collector load, shunts
the base and brings it to 52.0 ohm, and Rfb/Cfb moves it to 54.1 ohm. The hand
model holds the spiral as an ideal inductor and leaves out Rstab, Cstab and
Mbyp, so the figures of the block as sized are not those of its benches: the
sp bench reads S21 of 13.69 dB at typical (see "S-parameter and noise
benches"), against 15.52 dB here.

`tests/test_equations.py` compares each equation with a second simulation at
the typical corner. The noise match is compared with ngspice's two-port noise
analysis (`sp ... 1`) of the same units at the same bias in
`tests/cases/npn_noise.sp`, and the input impedance and gain with `.sp` on the
stage in `tests/cases/stage_sp.sp`, which holds an ideal Le, ideal capacitors
and the specification's package. The figures below were printed by
`pytest -s tests/test_equations.py`. The noise match and the impedance into
the base also run on the review's Q1 of 8 units of Nx 8
(`tests/cases/sizing_review.toml`), where they were first compared.

| Figure | Hand | Second simulation | Asked agreement |
| --- | --- | --- | --- |
| gm of a unit | 8.286 mS | Ic/VT = 8.888 mS | 10 % |
| fT | 107.70 GHz (f \|h21\|) | 105.85 GHz (gm / (1 + gm re) / 2pi(Cpi + Cmu)) | 5 % |
| Zopt of Q1 at 2140 MHz | 338.4 + j117.1 ohm | 342.5 + j152.7 ohm, a listed miss | 15 % in each part |
| NFmin of Q1, source at the device temperature | 0.242 dB | 0.259 dB | 10 % of F - 1 |
| Rn of Q1 | 10.62 ohm | 12.17 ohm | 15 % |
| Impedance into the base | 54.1 - j18.9 ohm | 45.7 - j18.2 ohm, a listed miss | 10 % in each part |
| Port impedance of the hand design | 50.0 ohm | 42.5 + j1.6 ohm, S11 of -21.7 dB | S11 below -20 dB |
| Transducer gain | 13.33 dB | S21 13.28 dB | 0.15 dB |
| Zopt of the review's Q1 | 165.4 + j138.3 ohm | 155.2 + j153.9 ohm | 15 % in each part |
| NFmin and Rn of the review's Q1 | 0.223 dB, 7.22 ohm | 0.221 dB, 7.80 ohm | 10 % of F - 1, 15 % |
| Impedance into the base, review's Q1 | 55.0 - j27.5 ohm | 53.1 - j28.2 ohm | 10 % in each part |

ngspice refers its two-port noise figure to a source at the circuit
temperature, so the comparison does the same. The printed NFmin is referred to
290 K. The hand model lumps the base-collector capacitance at the base terminal
and leaves out the substrate network and the collector resistances.

## Two-tone measurement

A two-tone deck is rendered from `designs/lna/templates/two_tone.sp.j2` by
`loire/benches.py` around a circuit that takes the port at `rf_port` and ends
in its load at `rf_load`. Each tone pair (2110/2120, 2130/2140 and
2160/2170 MHz, every tone a whole multiple of 10 MHz) runs twice, at the input
power per tone of the bench (-30 dBm in high-gain mode, -20 dBm in bypass
mode) and 10 dB lower. Every run uses the trapezoidal rule. On the stage of
the tests, the maximum step is 100 ns / 2^15 with reltol 1e-5, vntol 1e-9 and
abstol 1e-15, and the window of 100 ns starts after ten times the slowest time
constant of the bias and DC-blocking network, which
`equations.bias_time_constant` finds from the sizing as the largest eigenvalue
of the low-frequency RC network (port, Cin, base, Rfb/Cfb, Rb1 to the mirror
node with Qref and Cdec, and the output divider). The benches on the block use
their own step, settling and tolerances (see "Large-signal benches"). Saving
starts four steps before the window. Each run writes a raw file and a line of
`two_tone.plan` in its run folder.

`python -m loire.measure [FOLDER] [--floor FLOOR]` reads the runs of a deck,
and of the same deck with linear elements in place of the devices where
`--floor` names it, and prints IIP3 for each pair and `iip3_min_dbm` last.
Without FOLDER it reads `$SIGNOFF_DIR`, which is how sign-off runs it after
the iip3 and bypass decks. The tone and third-order amplitudes are
Fourier coefficients of the piecewise-linear interpolant of the simulator's
points, integrated in closed form over exactly the window, with no
resampling. Each product gives IIP3 = Pin + (tone - product) / 2 against its
neighbouring tone, and the figure is the lower of the two. The measurement
gives no figure, and names the reason, when:

- the window is not a whole number of periods of every tone and product,
- the points do not cover the window,
- a raw file is missing or garbled, or `two_tone.plan` holds a line it cannot read,
- the products do not fall by 30 dB within 3 dB for the 10 dB lower input,
- the IIP3 at the two inputs differ by more than 0.5 dB, or
- a floor run is given and its products lie less than 20 dB under the measured
  ones.

"Loire architecture" (section "Package and benches") also asks to refuse a run
whose two products differ by more than 1 dB. That test is not applied, because
the spread is real. In the stage of
`tests/test_iip3.py` with the kit's model the two products differ by 2.7 to
9.5 dB (their IIP3 by 1.35 to 4.74 dB), and the hand model and its power
series in ngspice show the same spread: when the base
impedance at the difference frequency is reactive, the difference-frequency
term adds to one product and subtracts from the other. The lower IIP3 is the
one reported.

`tests/test_measure.py` checks the measurement on synthetic runs (both orders
of unequal products, a case just past each limit, broken raw files and plans)
and on a behavioural cubic y = x - 4x^3 in ngspice
(`tests/cases/two_tone_cubic.sp.j2`), whose IIP3 of +5.23 dBm is known in
closed form. The measurement must read it within 0.2 dB, and the tone
amplitude within 0.05 dB of its hand value.

Raw files are read with spicelib's `RawRead`, and `measure.read_raw` adds the
checks that `RawRead` leaves out: every header line, the variable count and the
exact size of the body. Time is taken from the stored vector, because
`RawRead` returns the magnitude of a time axis. The test deck
`tests/cases/raw_rc.sp` writes one transient as a binary and as a 17-digit
ASCII raw file, and the two must agree exactly at every point.


## S-parameter and noise benches

`benches.sp_deck` renders `designs/lna/templates/sp.sp.j2` around a circuit
whose ports are vsources with portnum 1 and 2 and a z0 of 50 ohm. It prints
s21_min_db, s11_max_db and s22_max_db as the worst of seven points from f_low
to f_high, and mu_min as the lowest of the Edwards-Sinsky factors mu and mu'
from 50 MHz to 20 GHz at 200 points a decade, refined at 201 points between
the neighbours of the lowest point. Because the margin of a stable block lies
below 10 GHz (above about 12 GHz both ports become nearly lossless through
the ideal package and mu tends to 1), it also prints mu_below_10ghz, the
lowest of the same sweep below 10 GHz, refined the same way. Each figure's
frequency follows as `_hz`. `tests/test_sp.py` checks the deck on a matched
3.01 dB attenuator (mu of 2), a lossless through (mu of 1) and a negative
resistance (mu below 1). It also compares the deck's mu with
`measure.edwards_sinsky` in Python from the S-parameters the deck prints. A
dip planted at 14.8 GHz between the 11.0 and 20.0 GHz points of a ten-point
sweep reads 1.355 on those points and 1.004 at 14.800 GHz on the bench's
sweep. Shunt elements that put the lowest point below 10 GHz at the sweep's
first point (1.01024 at 50 MHz) or at its last point below 10 GHz (1.02805 at
9.976 GHz, while the whole sweep's lowest falls at 19.9 GHz) check
mu_below_10ghz against mu and mu' computed in Python from the written sweep.

`benches.noise_deck` renders `designs/lna/templates/noise.sp.j2` around a
circuit that takes the source at `rf_port` and drives `rf_load`. It prints
nf_max_db, the worst of seven points from f_low to f_high, as the input noise
over that of the 50 ohm source at 290 K. ngspice 45 makes a resistor with an
instance temp of 16.85 C noisy at 317 K, so the deck reads the circuit
temperature after an operating point and sets the source's dtemp to 16.85 C
minus it. The termination is noiseless (noisy=0). `tests/test_noise.py` reads
a matched 3.01 dB pad as 3.0103 dB at 16.85 C and 3.4928 dB at 85 C, where
1 + (L - 1) T / 290 K gives 3.0103 and 3.4926 dB, and a through connection as
0.0000 dB at both.

`benches/sp.sp` and `benches/noise.sp` are these decks around the package and
the block, and `signoff/lna.toml` runs them at every corner, over 40 mismatch
samples and at the temperature and supply extremes. `tests/test_lna_rf.py`
compares them on the block at typical with second simulations (figures from
`pytest -s tests/test_lna_rf.py`):

| Figure | Bench | Second simulation | Asked agreement |
| --- | --- | --- | --- |
| NF at 2140 MHz | 1.381 dB | 1.381 dB from `sp ... 1`, whose 1.341 dB with the source at 300.15 K is referred to 290 K | 0.1 dB |
| S21, lowest in the band and at 2140 MHz | 13.693 and 13.788 dB | 13.693 and 13.788 dB, twice the load voltage over the emf in an `.ac` run | 0.1 dB |

After the sign-off run, the same test reads mu from each of the sign-off
run's 40 sp runs over the mismatch samples at typical (the runs of the mc_s21
row) and holds it to the stability row (1.0117 at least). It also checks the mechanism of
doc/stability.md by hand. From the Y-parameters of the block with ports at B
and COL at 1.57 GHz, the least conductance that any passive collector load can
give the base, Re y11 - (|y12 y21| + Re(y12 y21)) / (2 Re y22), is -2.92 mS for
the first sizing (`tests/cases/sizing_review.toml`) and 2.81 mS for the
committed one.

## Large-signal benches

Three transient benches run the block with the same package as the
small-signal benches, at every corner in sign-off. Each deck writes raw files
in its run folder, and a post script (`python -m loire.measure` or
`python -m loire.compression`) prints the figures from them.

| Bench | Runs | Figures | Rows |
| --- | --- | --- | --- |
| iip3 | two tones at -30 and -40 dBm each, at 2110/2120, 2130/2140 and 2160/2170 MHz | `iip3_min_dbm`, and each pair's IIP3 of both products | iip3, and the linearity-efficiency goal |
| bypass | BYP high: `.sp` at seven band points, then the same tone pairs at -20 and -30 dBm | `s21_min_db`, `iip3_min_dbm` | bypass_loss, bypass_iip3 |
| p1db | one transient at 2140 MHz through 14 input levels from -40 to -8 dBm, 0.5 dB apart from -12 dBm | `icp1db_dbm`, `vce_peak_v`, `small_signal_gain_db` | icp1db, vce_peak |

The two-tone runs of the block take a uniform step of 100 ns / 2^13 (12.2 ps),
with the trapezoidal rule, reltol 1e-5, vntol 1e-9, abstol 1e-11 and trtol 50,
so that the truncation-error test never shortens a step, and settle for 130 ns
before the 100 ns window. abstol was 1e-12 until a run at slow_cap_high
stopped with "Timestep too small" on a sizing with Rptat 8.57 um (R37); the
sizing before it reads the same IIP3 at both. The bypass runs take 2^14
points (6.1 ps), because their products at -30 dBm lie about 120 dB under
the tones, where 2^13 points read IIP3 up to 0.8 dB low, and with BYP high
the block draws nanoamperes and abstol 1e-12 stopped runs in their first
picosecond. They settle for 70 ns, because with the bias off only the
coupling network settles. The p1db run lets the truncation-error test (trtol 1) set its step
under a maximum of 1/16 of a cycle, holds each level for 20 ns and takes a
window of ten cycles at the end of each hold. ICP1dB is the input where the
gain has fallen 1 dB below that of the lowest level, interpolated between
levels, and the peak Vce is the highest of v(col_pad) - v(xlna.e) over a
window, interpolated the same way. doc/large_signal.md gives the study behind
these settings: where the time of a run goes, the settling, and the step
studies of both kinds of run.

After the sign-off run, `pytest -m signoff_run` reads the runs that sign-off
made of the three benches (`build/signoff/lna/spec/BENCH/CORNER`) and
`tests/test_large_signal.py` compares them with the reference runs of
`tests/cases/large_signal_reference.toml`, which
`python -m loire.large_signal reference` writes (2^16 points a window and ten
hand time constants of settling for the two-tone runs, 273 ns at typical and
321 ns at fast_cap_low, where the bypass runs are made as well, and 90 ns
holds for the p1db run):

| Check at typical | Bench | Reference or second calculation | Asked |
| --- | --- | --- | --- |
| iip3, lowest product at 2110/2120, 2130/2140, 2160/2170 MHz | 0.709, 0.682, 0.648 dBm | 0.697, 0.669, 0.632 dBm | 0.2 dB |
| bypass IIP3 at the same pairs, -20 dBm per tone | 29.572, 29.520, 29.430 dBm | 29.517, 29.461, 29.378 dBm | 0.2 dB |
| settling to 0.1 dB in the reference | 130 ns in the iip3 bench, 70 ns in the bypass bench | 105 ns (high gain), 40 ns (bypass; 35 ns at fast_cap_low) | no shorter |
| ICP1dB and peak Vce | -9.879 dBm, 2.1527 V | -10.015 dBm, 2.1355 V | 0.2 dB, 1 % |
| iip3 against the hand Volterra IIP3 with the sizing's networks | 0.709, 0.682, 0.648 dBm | 0.032, 0.009, -0.019 dBm | 1 dB |
| bypass S21, lowest in the band | -3.787 dB from `.sp` | -3.787 dB from `.ac` | 0.1 dB |
| linear floor of the iip3 bench's deck | | 74.1, 86.8, 73.1 dB under the block's products | 20 dB |

The figures are those printed by `pytest -s -m signoff_run` after the sign-off
run in the two-core `.ci/run` of commit 345f01a (see "Run times"). At
fast_cap_low the bypass bench read 30.231, 30.164 and 30.060 dBm against
30.179, 30.113 and 30.015 dBm in the reference. The comparison refuses a sign-off run whose row was measured on
another netlist than the reference's schematic, a missing run folder, and a
missing or garbled `values.csv`. The compression measurement itself is checked
in `tests/test_compression.py` on a behavioural cubic y = x - a3 x^3 in
ngspice, whose ICP1dB lies 9.64 dB under its IIP3 in closed form (read within
0.01 dB), on cubics placed 0.3 dB either side of the icp1db limit, on a linear
circuit that never compresses, on a known sine on a known bias for the peak
Vce (1.1995 V for 1.2 V), and on missing or garbled files.

The reference runs take 219 to 768 s of CPU each, so they are committed, with
a hash of the sources they ran on; the test refuses a reference whose sources
have changed. `python -m loire.large_signal timing` and
`python -m loire.large_signal compression` print the step and settling
studies of doc/large_signal.md.

### Run times

Sign-off runs each bench at every corner as one ngspice run, which for the
two-tone benches holds the six transients of three pairs at two inputs, and
gives every run a core of its own. The runs below are `.ci/run` on clean
clones with an empty HOME on this machine: pinned to two cores
(`taskset -c 0,1`) on commit 82b8da6, the committed sizing (trial 111) with
the spiral cell, on commits 5851d26 and f503c63, the sizing before it
(trial 74; f503c63 changes only the README and the misses), and on
commits 345f01a and f5b5e0f, the sizing before it, with the other cores idle,
and on all eight cores on commit 7a8dbb4, which adds two layout tests to
345f01a. The bench table
gives wall seconds from `python -m loire.large_signal times`, which `.ci/run`
prints after the sign-off run.

| Bench | Runs | Two cores, 82b8da6: longest, all runs (s) | Two cores, 5851d26 | Two cores, 345f01a | Eight cores, 7a8dbb4 |
| --- | --- | --- | --- | --- | --- |
| iip3 | 5 | 112, 528 | 147, 705 | 127, 586 | 142, 691 |
| bypass | 5 | 168, 788 | 170, 769 | 176, 860 | 175, 854 |
| p1db | 5 | 177, 791 | 193, 873 | 179, 832 | 183, 882 |
| sp | 65 | 18, 161 | 6, 180 | 4, 175 | 6, 188 |
| dc | 65 | 19, 65 | 11, 61 | 12, 57 | 4, 52 |
| noise | 25 | 1, 15 | 1, 12 | 2, 16 | 4, 25 |

| Step of `.ci/run` | Two cores, before (17ed0e5) | Two cores (345f01a) | Two cores (f5b5e0f) | Two cores (5851d26) | Two cores (f503c63) | Two cores (82b8da6) | Eight cores (7a8dbb4) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Install, budget, equations, netlists, layouts and the spiral's own netlist | 71 s | 66 s | 74 s | 72 s | 76 s | 77 s | 79 s |
| pytest | 29 min 3 s | 7 min 2 s | 8 min 19 s | 9 min 19 s | 9 min 45 s | 8 min 55 s | 5 min 12 s |
| `signoff run signoff/lna.toml` | 24 min 31 s (spec 1420 s) | 21 min 43 s (spec 1267 s) | 21 min 22 s (spec 1240 s) | 22 min 13 s (spec 1303 s) | 20 min 26 s (spec 1192 s) | 20 min 51 s (spec 1178 s) | 7 min 10 s (spec 402 s) |
| Shield check and comparisons with the sign-off run (`pytest -m signoff_run`) | | 7 s | 6 s | 7 s | 6 s | 11 s | 9 s |
| `loire size` smoke run, printed figures and couplings | 1 min 37 s | 1 min 20 s | 1 min 5 s | 1 min 23 s | 1 min 20 s | 1 min 45 s | 1 min 25 s |
| Whole run | 56 min 22 s | 31 min 18 s | 32 min 6 s | 34 min 20 s | 32 min 53 s | 33 min 0 s | 15 min 15 s |

The two-core run of commit 82b8da6, with the spiral cell, took 33 min 0 s
against the 36 minutes asked for it, and that of c495245, which only moves
the GDS reading into `loire/gds.py` and changes documents, 35 min 21 s
(pytest 9 min 34 s, sign-off 22 min 9 s, spec 1274 s), which shows how far
runs of the same benches spread here. Its sign-off run added drc, lvs and pex
of `inductor2_le` and the faults short_spiral and missing_shield (the faults
check took 73 s), and its pytest the spiral cell's tests (about 40 s on one
core); the iip3 bench's runs on trial 111 took 528 CPU-seconds against 705
on trial 74. The two-core run of commit 5851d26 took 34 min 20 s, 20 s over
the 34 minutes that the plan's CI budget asked for then, and that of
f503c63, with the same code, 32 min 53 s (`tests/misses.md`). The sign-off runs' benches
summed 2,600 and 2,378 CPU-seconds on the same decks. Against
f5b5e0f, pytest took 61 s more, of which the tests added with the stretch-row
work are about 25 s on two cores (the four-worker study, the verified round
of the stand-in, the trial tables and the centring runs), and the sign-off
run 51 s more, almost all in the iip3 bench, whose runs on trial 74 took
705 CPU-seconds against 586 on the sizing before it.

Every run ended green with `SIGNOFF OPEN lna`. Commit f5b5e0f adds only
documents to 7a8dbb4. Its pytest took 18 % longer than that of 345f01a, of
which the two layout tests added since are about 10 s; the rest is the
spread between runs on this machine. The run before the change was
made on commit 17ed0e5 while other simulations held the machine's other six
cores, which slowed it (an earlier run of the same commit with the machine
less loaded took 44 min 29 s, pytest 24 min 18 s). Most of the sign-off time
is the three large-signal benches, 2,278 CPU-seconds on two cores, and the
bypass bench, whose runs now take 2^14 points, is 860 s of that
(`tests/misses.md`).

pytest runs its ngspice decks on every core it is given, one thread and one
folder a run. Its longest fixtures on two cores, before and after:

| Fixture | Before | After | What changed |
| --- | --- | --- | --- |
| start-up transients (`tests/test_startup.py`) | 791 s | 157 s | 25 cases on the netlist that sign-off runs the block on, not 50 on two netlists |
| large-signal benches at typical (`tests/test_large_signal.py`) | 338 s | 7 s, after sign-off | the comparisons read the sign-off run's own iip3, bypass and p1db runs |
| hand IIP3 against two-tone runs (`tests/test_iip3.py`) | 299 s | 102 s | the cells run at the block benches' grid and tolerances |
| 40 mismatch samples of the sp bench (`tests/test_lna_rf.py`) | 64 s | after sign-off | mu read from the sign-off run's own sample runs |
| repeatability of the search (`tests/test_optimise.py`) | 43 s | 6 s | four trials a study instead of twelve |
| area model against the drawn cells (`tests/test_area.py`) | 34 s | 26 s | unchanged |

No check was dropped. The comparisons that repeated a sign-off run now read
that run in a step of their own after it, with the floor and AC runs they
need, and the start-up test follows the netlist that sign-off judges.

## Hand IIP3 and compression bound

The hand IIP3 is a Volterra analysis of the degenerated stage by the method of
nonlinear currents. A nodal model of the stage at the tone, at twice the tone
and at the 10 MHz difference holds the port behind Lb with its loss, the bond
wires and pads, Cin, Rb1 to the mirror node (the diode-connected Qref behind
Rbal, with Cdec), Cbe, Rfb/Cfb, Q1's small-signal model with rb and re, Le
with the ground return, Lc with its loss and the output divider. Five
nonlinear sources drive it:

| Source | In | Power series from the kit's model |
| --- | --- | --- |
| Collector current | vbe | gm at Ic and Ic (1 +- 5 %), because d/dvbe = gm d/dIc |
| Base current | vbe | the base current at the same three currents |
| Base-emitter charge | vbe | Cpi at the same three currents |
| Avalanche current into the base, Ic m(vcb) | vcb, and vbe through Ic | the base current of an isothermal copy over Vce +- 60 mV at fixed Vbe |
| Base-collector charge | vcb | Cmu at Vce and Vce +- 0.1 V |

The second-order vbe and vcb at the difference frequency and at twice the tone
mix back with the first-order ones. The difference-frequency term is where Rb1
and the mirror node enter, and the term at twice the tone is where the Lb/Le
split enters. `make equations` prints the hand IIP3 at the three tone pairs
for the block as sized (Le from the spiral's geometry), which
`tests/test_large_signal.py` compares with the block, and then for the hand
design's starting point.

`tests/test_iip3.py` compares the hand IIP3 with two-tone runs of the stage
with the kit's npn13G2 (`tests/cases/two_tone_stage.sp.j2`, with an ideal
current into Qref standing in for the PMOS mirror) at three input networks,
with Cin tuned for resonance at the band centre. It also runs the same stage
with Q1 replaced by the hand model's own power series, which checks the
kernels. The figures below were printed by `pytest -s tests/test_iip3.py`.

| Lb, Rb1 | Cin | Hand | Kit's model, -30 dBm per tone | Power series, -50 dBm |
| --- | --- | --- | --- | --- |
| 10 nH, 5 kohm | 1.11 pF | 3.85 dBm | 3.82 dBm | 3.85 dBm |
| 5 nH, 3 kohm | 1.41 pF | 2.80 dBm | 2.90 dBm | 2.79 dBm |
| 2 nH, 5 kohm | 4.14 pF | 1.56 dBm | 1.78 dBm | 1.56 dBm |

The same test runs the hand design itself on the landed cells at
2130/2140 MHz: `lna_bias` and `lna_gain` from their schematic netlists, with
the hand design's networks as ideal elements and the package
(`tests/cases/two_tone_cells.sp.j2`). With Rb1 of 4 kohm, Q1 runs at 2.801 mA
against 2.759 mA by hand, and the hand IIP3 of 1.83 dBm lies 0.28 dB under the
cells' 2.11 dBm. Q1 is the committed 12 units of Nx 2 in every case; on the
previous 8 units of Nx 8 the three networks gave 8.60, 5.15 and 4.09 dBm by
hand and 8.74, 5.55 and 4.33 dBm on the kit's model.
A transient of the cells takes about two minutes, against 7 to 9 s for the
stage with an ideal current into Qref (`tests/misses.md`).

The asked agreement is 1 dB with the kit's model and 0.3 dB with the power
series. The floor runs of the kit's model lay 97 to 111 dB under the tones.
Avalanche and the base-collector charge matter here: on the previous Q1 of 8
units of Nx 8, with both left out of the same hand model, the three figures
were 6.16, 3.17 and 2.42 dBm, 1.9 to 2.6 dB under the kit's (computed with
those coefficients set to zero). The
collector swings about ten times as far as vbe, and the base impedance at the
difference frequency is a few kohm, so a small avalanche current in the base
moves the difference-frequency term.

The power series are checked against the model's own equations in the same
test, on the review's Q1 of 8 units of Nx 8 and on the committed one. On the
review's, g2 and h2 follow the exponential law with the model's nf and nei
within 5 %, and g3 lies 11 % under it, inside the 15 % that the test allows,
and m1 meets the VBIC avalanche expression with the model's avc1, avc2, pc and
mc within 3 %. On the committed 12 units of Nx 2, g2 lies 9 % and g3 25 % under
the law, and m1 9 % under the expression, so those two cases are listed
misses; the test does not separate the model's terms that cause it. k2 meets
the depletion law of cjc and cjep within 1 %.

The compression bound of a class-A collector is P = Vpk Ipk / 2, with Ipk the
bias current and Vpk the lesser of Ic RL and the headroom from the DC Vce to
the vce_peak row. `make equations` prints it with the share of the collector's
power that misses the load, the highest ICP1dB that the hand gain allows, and
the peak Vce at the icp1db row. The test checks it against the figures of
"Loire architecture" (section "Budgets") and of finding R5 of "Design review of
the LNA plan" (0.399 V and -2.45 dBm at 2.85 mA and 140 ohm, and 1.825 V at
15 dB of gain and 3.2 mA).

At typical, `make equations` printed these figures on the committed sizing
(trial 111, on commit be6f922).
The block as sized presents 182 ohm at the collector, so its Vpk is also held
by the vce_peak row.

| Figure | Block as sized | Hand design's starting point |
| --- | --- | --- |
| Hand IIP3 at 2110/2120, 2130/2140 and 2160/2170 MHz, Rb1 of 4 kohm | 0.22, 0.20 and 0.19 dBm | 1.60, 1.65 and 1.73 dBm |
| Slowest bias time constant, and the settling before the window | 27.3 ns, 273 ns | 37.6 ns, 376 ns |
| Vpk at the collector, limited by the vce_peak row | 0.400 V | 0.379 V |
| Collector power | -2.66 dBm | -2.89 dBm |
| Share of it that misses the load | 0.85 dB | 0.43 dB |
| Highest ICP1dB at the hand gain | -17.97 dBm at 15.46 dB | -15.65 dBm at 13.33 dB |
| Peak Vce with the input at the icp1db row | 2.198 V | 1.754 V |

At these gains and currents the bound leaves the icp1db stretch row out of
reach, as "Loire architecture" (section "Budgets") expects. The p1db bench
reads -9.36 dBm at typical on the block (see "Figures"), because the
collector's current rises with the drive instead of clipping at the bias
current, as the bound assumes.

## Sizing search

`loire size` (or `make size`) searches the sizes of the block for the
smallest area that holds every binding row at every corner and over mismatch,
and writes the chosen design to `designs/lna/sizing.toml`. doc/sizing.md
describes its variables, stages, objectives and screening margins, and gives
the study that wrote the committed sizing.

| Option | Default | Meaning |
| --- | --- | --- |
| `--trials N` | 200 | trials of the study, over all rounds |
| `--rounds N` | 2 | rounds; after each, the chosen designs run the large-signal benches |
| `--verify N` | 3 | designs verified after each round (0 skips verification, and the sizing file says so) |
| `--jobs N` | the cores it may use | worker processes, each running one ngspice thread at a time in its own folder |
| `--seed N` | 1 | seed of the sampler |
| `--storage URL` | SQLite in the work folder | Optuna's storage, such as a PostgreSQL server shared by workers on several machines |
| `--work PATH` | `build/size` | work folder, with `study.db` and `report.md` |
| `--out PATH` | `designs/lna/sizing.toml` | sizing file written; `screening.toml` and `trials.csv` are written beside it |
| `--sizing PATH`, `--screening PATH` | the committed files | base sizing and the errors its study saw (`none` starts at 1 dB) |
| `--sampler tpe`, `--no-starts` | | plain TPE, and no enqueued starting points, for the baseline |

A study that is stopped resumes from its storage when the same command runs
again: finished trials are kept, and trials left running on the default
SQLite file are failed and enqueued again. On a shared storage Optuna's
heartbeat fails a stopped worker's trial after three minutes. While it runs,
the search prints each trial's stage, area and summed shortfall, with the
rows it misses and the best feasible area so far. A stretch row that
`signoff/pending` records as out of reach (vce_peak today) is left out of
the sum. CI runs two trials into `build/size` and checks that a
sizing file is written; sign-off holds the committed sizing to the table.

The committed sizing is trial 111 of a study of 120 trials on seven workers
(`loire size --trials 120 --jobs 7 --rounds 3 --verify 2`, 62 minutes on
commit 3daa17e), started from trial 74 of the study before it, with the
spiral model of the drawn spiral cell. It took the block from 45,012 to
43,162 um2 by the area model, verified five designs with the large-signal
benches, and meets every stretch row but vce_peak on the block's schematic
("Figures" gives the rows that fail with the extracted cells). doc/sizing.md
gives its stages, front and chosen design.

`benchmarks/size_baseline.py --trials 60 --jobs 2`, run on this machine
beside the earlier study from its starting sizing, printed:

| Search | First feasible trial | Trials to it | Simulations to it | Simulations, all 60 trials |
| --- | --- | --- | --- | --- |
| loire size | 3 | 4 | 320 | 4,320 |
| plain TPE from a random start | none | more than 60 | more than 2,508 | 2,508 |

Plain TPE took more than 15 times the trials and more than 7.8 times the
simulations of `loire size` to a first feasible design. The script is a
benchmark and not a test, and it takes about an hour on two cores.

## Figures

The figures below come from `signoff run signoff/lna.toml` on the committed
sizing, and are read from `build/signoff/lna/spec/values.csv` of that run.
The benches run on the block `lna`, which has no layout yet, so they are
measured on its schematic.

| Figure | Typical | Corners | 40 mismatch samples at typical |
| --- | --- | --- | --- |
| Supply current, BYP low | 2.80 mA | 2.52 to 3.16 mA | 2.57 to 3.05 mA, sigma 4.5 % |
| Bypass current, BYP high | 1.0 nA | 0.3 to 4.3 nA | |
| S21, lowest in the band | 13.00 dB | 12.35 to 13.46 dB | 12.80 to 13.24 dB |
| S11, highest in the band | -14.76 dB | -17.37 to -12.31 dB | |
| S22, highest in the band | -15.79 dB | -18.47 to -11.99 dB | |
| NF, highest in the band | 1.44 dB | 1.32 to 1.59 dB | |
| Lowest mu, 50 MHz to 20 GHz | 1.0124 | 1.0093 to 1.0164 | |
| Supply current over -20 to 85 C and 1.14 to 1.26 V | 2.32 to 3.39 mA | 2.09 to 3.83 mA | |
| S21 over -20 to 85 C and 1.14 to 1.26 V | 12.76 to 13.21 dB | 12.06 to 13.62 dB | |
| NF over -20 to 85 C and 1.14 to 1.26 V | 1.23 to 1.71 dB | 1.12 to 1.88 dB | |
| IIP3, lowest of the three pairs | -0.14 dBm | -2.23 to 2.25 dBm | |
| ICP1dB at 2140 MHz | -9.36 dBm | -10.79 to -8.61 dBm | |
| Peak Vce at ICP1dB | 2.13 V | 1.85 to 2.22 V | |
| S21 with BYP high, lowest in the band | -3.94 dB | -4.42 to -3.60 dB | |
| IIP3 with BYP high, -20 dBm per tone | 26.14 dBm | 24.59 to 27.68 dBm | |

These are the figures of the sign-off run in the two-core `.ci/run` of
commit 82b8da6 (the committed sizing, trial 111; "Run times"). On the
block's schematic every stretch row but vce_peak is met. The supply current
stays inside the supply_current_temperature row at every corner and extreme
(2.09 to 3.83 mA), because the study centred the PTAT reference (Rptat
8.33 um). The collector swings to 1.85 to 2.22 V at ICP1dB, so vce_peak is
missed; doc/stretch_rows.md records it as out of reach with three kinds of
attempt. The bypass rows are met at every corner, with 0.58 dB of loss to
spare at fast_cap_low and 9.6 dB of IIP3 at slow_cap_high. The iip3 row
holds with 0.77 dB to spare at slow_cap_high.

S21 at slow_cap_high holds with 0.35 dB to spare, and S21 over temperature
with 0.06 dB at slow_cap_high, 85 C and 1.14 V. These are the schematic's
margins. The extracted `lna_bias` and `lna_gain` leave almost no margin to
S21 at slow_cap_high, and with them two rows fail there: mc_s21, where part of
the 40 mismatch samples fall under 12 dB, and s21_temperature, where S21
falls under 12 dB at 85 C with either supply. Both stay on the pending list.
Sign-off does not show this, because it runs the block's schematic with the
cells' schematics until the top cell is laid out, and it runs the mismatch
samples at typical only.

At slow_cap_high the p1db bench's 20 ns holds do not settle: they are
shorter than the bias network's slowest time constant in the hand equations,
and there the gain falls so slowly with the input near the compression point
that a small unsettled error in the gain moves ICP1dB a long way. The bench's
ICP1dB therefore reads high at slow_cap_high, which flatters the icp1db row.
Its agreement with the reference within 0.2 dB was shown at typical only
(doc/large_signal.md, "Compression").

Sign-off computes the linearity-efficiency goal only from the laid-out
block. `tests/misses.md` lists the known weaknesses.

The cells are laid out and extracted with wiring resistance (parasitics "rc"),
except the spiral cell, whose own netlist takes capacitance only (doc/spiral.md).
The figures are those of the same run.

| Cell | Area | Wiring |
| --- | --- | --- |
| `lna_bias` | 2571 um2 | 253 fF, 260 resistors |
| `lna_gain` | 851 um2 | 84 fF, 13 resistors |
| `inductor2_le` | 24387 um2 | 69 fF, no resistors |

Q1 lies in two rows with the bases to the middle. Each row's emitters are
stacked from Metal2 to TopMetal2 over the emitter strips alone, and the rows
join at the right end of the array, beyond the base. The collector bars run
outside the rows and meet around that junction, and the base leaves on Metal2
to Rb1 at the left end, so no emitter metal lies over the base or the
collector. What is left is mostly lateral Metal2 coupling, so base and
collector meet Metal2 only 1.3 um and 1.5 um away from the emitter. The
table compares this with the earlier emitter plate over the whole array.

| Q1 layout | B-E | COL-E | B-COL |
| --- | --- | --- | --- |
| 8 x Nx 8, emitter plate over the array | 82.7 fF | 42.5 fF | 1.5 fF |
| 24 x Nx 1, emitter plate over the array | 71.6 fF | 41.9 fF | 0.8 fF |
| 8 x Nx 8, rows joined at one end | 26.1 fF | 24.4 fF | 1.1 fF |
| 24 x Nx 1, rows joined at one end | 15.6 fF | 15.0 fF | 0.4 fF |
| 12 x Nx 2 (committed), rows joined at one end | 12.4 fF | 12.3 fF | 0.4 fF |

On the extracted cells of the previous sizing (Rb1 of 2.5 kohm), the wiring
resistance lowered the typical current from 3.19 mA to 3.03 mA. Most of the
drop came from 5.6 ohm of VB wiring in `lna_bias` that carries the mirror's
output current between the tap of the base-balance resistor and the VB port,
where Rb1 takes Q1's base bias (`tests/misses.md`). Magic extracts no
resistance in the wires to an npn13G2, so Q1's emitter and base routes carry
none.
