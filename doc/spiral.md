# Spiral cell

The degeneration spiral Le is drawn as a cell of its own, `inductor2_le`, by
`loire/layout/spiral.py` with klayout.db. The cell holds the spiral with the
kit's inductor recognition, a patterned Metal1 shield under it and a ptap ring
around it, both on GND. `make layout` writes `build/gds/inductor2_le.gds` from
the `[spiral]` table of the sizing file (w, s, d and turns).

![The spiral cell as built from the committed sizing](spiral/inductor2_le.png)

| Port | Layer | Function |
| --- | --- | --- |
| LA | TopMetal1 (TopMetal2 for one turn) | the spiral's left feed, to Q1's emitter |
| LB | TopMetal1 (TopMetal2 for one turn) | the spiral's right feed, to GND in the block |
| GND | Metal1 | the ring, the shield and the substrate |

## Spiral

The turns are octagons on TopMetal2, centred on the origin. Turn k runs
between the octagons of apothem d/2 + k (w + s) and w further out. Two turns
cross at the top of the spiral for an even k and at the bottom for an odd k,
so the crossings of a spiral of three or more turns alternate. At each
crossing the path from the inner turn's left end to the outer turn's right end
stays on TopMetal2 as a 45-degree diagonal of width w, and the other path
drops to a TopMetal1 bridge, the diagonal's mirror image. The crossing opens a
gap of half width w/sqrt(2) + s (sqrt(2) - 1/2) in both turns, which keeps the
TopMetal2 diagonal s clear of the turn it leaves. The outer turn is closed
where it has no crossing. The inner turn opens at the bottom into two feeds
that run straight down, under the outer turns, through the 30 um keep-out to
the edge of IND and on through the ring to the cell's pins. The feeds are
TopMetal1, twice the trace width where the inner turn leaves room, and
TopMetal2 for a one-turn spiral. This is the topology of the kit's own
inductor2 PCell, which the kit's KLayout LVS deck needs: the deck counts the
TopMetal2 pieces inside IND as the turns and takes d from the extent of the
spiral, so a spiral with one underpass and a jog on TopMetal2 reads as one
turn with a larger d (finding R17 of doc/design_review.rst).

Each change of layer carries a row of TopVia2 cuts (0.9 um at a 1.96 um
pitch, 0.5 um inside both metals, SG13G2 Layout Rules, section 5.24) on a
TopMetal1 pad under the turn. A cut is 1.1 ohm (SG13G2 Process Specification,
section 2.14), so one cut at each end of a bridge would add about as much as
the TopMetal1 itself. The pads of the feeds and of the top bridges therefore
run along the turn's straight side and down its diagonal, with the cuts on
the diagonal stepped by 1.65 um in x and y. The committed spiral has 19 and
22 cuts at the bridge's ends and 20 at each feed. A bottom bridge, which
exists from three turns on, keeps a pad of one trace width beside the feeds,
and so one cut at each end.

The diagonals' edges lie on lines x + y = c with c on a 10 nm grid, twice the
drawing grid, so that a pad's end normal to a diagonal meets both edges on
the grid. The diagonals are therefore up to 0.2 % wider or narrower than w,
and the kit's deck reads s as 2.199 um where the sizing gives 2.205 um.

The recognition layers are those of SG13G2 Layout Rules, section 6.12: IND
around the spiral, 30 um beyond the outer turn as the kit's PCell draws it;
IND.pin where the feeds cross IND's edge, with the texts LA (left) and LB on
IND.text; the text inductor2 on TEXT; and PWell.block over IND, which gives
the deck the substrate terminal.

## Shield and ring

The shield is four combs of Metal1 under the spiral, one under each side of
the octagon. A comb's fingers run normal to the turns above them (4.7 um wide
with 0.3 um slots, which keeps M1.e), and its spine runs 2 um outside the
outer turn. The fingers stop 0.3 um short of the diagonals, so that the combs
never touch and no loop closes round the centre, and their ends follow the
diagonals at 45 degrees. A staircase of Manhattan ends along the diagonals
would cover only about 86 % of the octagon, under the 90 % the shield check
asks. Where a finger's end meets its side at 45 degrees the corner is cut
back by 0.2 um, to keep Metal1's width rules. One strap from each spine runs
to the ring.

The ring is a square of ptap1 pieces, 2 um wide, 0.5 um outside IND (PWB.f
asks 0.24 um from PWell.block), with Metal1 over it. It closes around the
spiral, so it carries an eddy current of its own at 30 um from the outer
turn; this was not simulated.

## Sign-off

`signoff/lna.toml` lists the cell with a schematic of its own
(`designs/lna/templates/inductor2_le.sch.j2`: the inductor between LA and LB
on GND). signoff's drc runs the kit's full deck on it (density off, since it
is not a finished tile), and its lvs runs the kit's KLayout deck, which reads
the spiral as the device inductor with w, s, d and nr_r. signoff compares all
four: a schematic with nr_r 3, or with d 70 um, fails lvs on the drawn cell.

Magic does not recognise the kit's inductor and reads the spiral as one wire
from LA to LB, so `signoff extract` refuses the cell. signoff's pex takes the
project's own netlist instead (`extracted`), which `make extracted`
(`python -m loire.spiral_netlist`) builds from the drawn GDS:

1. A copy of the GDS loses IND, IND.pin, IND.text and TEXT, and the outer
   turn is cut with a 2 um slot where it closes, at the middle of the path
   from LA to LB.
2. `signoff extract` runs Magic on the copy for capacitance only, which gives
   the capacitance of each half of the spiral to GND and between the halves.
3. The inductor is added with w, s, d and turns read back from the drawn GDS
   by `loire/spiral_gds.py`, never from the sizing file, and with shield=0,
   since the extraction already holds its capacitance to the shield.

The copy is extracted without resistance because the inductor's own model
holds the spiral's resistance; the 3.5 um of each feed beyond IND therefore
carries none.

The shield check, `python -m loire.shield FILE.gds`, finds every spiral (an
IND polygon holding TopMetal2) in a GDS and prints what it measured:

| Check | Passes when |
| --- | --- |
| coverage | Metal1 covers at least 90 % of the convex hull of the TopMetal2 inside IND |
| loop | the Metal1-free space that holds the centre of IND reaches the ring's hole |
| ring | a ring of Activ and pSD, outside NWell, has a hole that holds all of IND |
| nets | the shield's pieces, the ring's Metal1 (through Cont on its Activ) and the GND text are one net |

It exits 1 on a miss and 2 on a file it cannot read. CI runs it on the built
cell, and the faults of the cell are planted as patches of the generator:

| Fault | Patch | Caught by |
| --- | --- | --- |
| short_spiral | `tests/faults/short_spiral.patch`: the inner turn's right half left out and a TopMetal1 strip from the bridge to LB, one and a half turns | signoff's lvs of `inductor2_le` (the deck reads one TopMetal2 piece) |
| missing_shield | `tests/faults/missing_shield.patch`: the combs left out | the shield check (coverage 0.0 %) |

## Model

`loire/spiral.py` models the spiral as drawn. `loire.spiral.Plan` places the
drawing's pieces, and the model counts the same conductor:

| Element | Model |
| --- | --- |
| L | modified Wheeler expression, as before |
| R, TopMetal2 | the turns' octagons on their mean diameters at 11 mohm/sq (7.5 to 14.5 at the res corners, 3800 ppm/K) |
| R, TopMetal1 | the bridges at the trace width and the feeds at their width, at 18 mohm/sq (15 to 21, 3700 ppm/K, SG13G2 Process Specification, section 2.13) |
| R, TopVia2 | 1.1 ohm over the cuts of each pad, counted as the pad's usable length over the cut pitch along its straight side and its diagonal |
| skin effect | TopMetal2 (3 um) and TopMetal1 (2 um) each by its own thickness at 2.14 GHz |
| C | to the shield: Sakurai and Tamaru's line over a plane, eps (1.15 w/h + 2.80 (t/h)^0.222), for TopMetal2 9.77 um and TopMetal1 4.97 um above Metal1, half on each port |

The heights come from the layer thicknesses of SG13G2 Process Specification,
section 2.16, and the oxide's relative permittivity of 4.1 from its section
1.1. Section 2.17 gives area capacitances only, and none from TopMetal2 to
Metal1; a plate over 9.77 um of this oxide gives 3.716 aF/um2. The expression
counts both edges of every turn as fringe, which neighbouring turns partly
shield. The cuts take 1.1 ohm at every corner and temperature, since the
process specification gives neither a corner spread used here nor a
temperature coefficient for them. The subcircuit counts the bridges' cuts of
up to four turns, and `loire.spiral.Spiral` refuses more, and refuses a
geometry whose inner turn leaves no room for the feeds beside a bottom
bridge.

## Figures

The table is printed by `python -m loire.spiral_report` on the built cell; the
run is named with it in the README ("Spiral cell").

The tests hold the model to the drawing:

| Test | Compares | Asked |
| --- | --- | --- |
| `tests/test_inductance.py` | the model's L against a sum of partial self and mutual inductances (Greenhouse's method with Grover's bar and the Neumann integral) over the centre lines read from the GDS, at one, two and three turns | 10 % |
| `tests/test_spiral_cell.py` | the model's dc resistance, part by part, against the drawn path's squares and cuts, at one, two and three turns | 10 % |
| `tests/test_spiral_cell.py` | the model's capacitance to the shield against Magic's, from a copy of the whole spiral as one net | 30 % |
| `tests/test_spiral_cell.py` | the drawn cell's area against `loire/area.py`'s square over the keep-out and the ring | 5 % |
| `tests/test_spiral_gds.py` | the reader's w, s, d and turns against the sizing, and a cell drawn with one value changed | 5 nm |
| `tests/test_shield.py` | the shield check on the built cell and on damaged copies | pass and fail as named |

The figures of the committed spiral are in the README ("Spiral cell"). At the
geometry that the spiral had before the sizing was searched again (w 3.255
um, s 2.205 um, d 75.89 um, two turns), the filament sum gave 0.639 nH
against the model's 0.701 nH (9.6 % apart, 14 % without the feeds), the drawn
path 2.316 ohm at dc against the model's 2.376 ohm, and Magic 58.8 fF against
the model's 63.1 fF. The Wheeler figure sits near the edge of the 10 % asked,
at three turns too (9.7 %), so the model may overstate L by several per cent
at this size.

## Effect on the block

The model before this cell counted TopMetal2 only, at 1.89 ohm dc, and the
substrate under it, at 41 fF. The TopMetal1 bridge and feeds and the cuts add
0.48 ohm at dc and 0.63 ohm at 2.14 GHz, and the shield raises the
capacitance to 63 fF. On the sizing of issue 24, the sign-off bench at
slow_cap_high, 85 C and 1.14 V read S21 of 11.82 dB against 12.06 dB before,
which misses the stretch row s21_temperature. A run with the added resistance
at RF only (the dc path as before) read 11.87 dB, and one with the old
capacitance 11.83 dB, so the loss at RF costs most of it and the capacitance
almost nothing. The sizing was searched again with the new model (doc/sizing.md),
and its trial 111 meets s21_temperature with 0.06 dB to spare on the block's
schematic. With the extracted `lna_bias` and `lna_gain` it fails at
slow_cap_high (README, "Figures").
