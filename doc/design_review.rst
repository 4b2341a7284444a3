Design review findings
======================

Nine findings (R1 to R9) on the LNA plan changed it before design work
started, and a second review of the plan raised five more cases (R10 to R14),
each of which held. A feasibility run of the whole LNA with ideal capacitors at
typical and at the slow corner, and a layout probe of the spiral through the
kit's decks and signoff, added R15 to R17. A later review of the changed plan
added R18 to R23. Its reviewer reported R18 to R22, of which R18 was checked
against the landed extraction, while R19 to R22 rest on the reviewer's
arithmetic and runs, which were read and not rerun. R23 came from a study of
the two-tone bench on the stabilised design. R24 to R30 came from the
review of the block with the kit's devices and from a reviewer of the plan
as it changed then. A fourth review, after the sizing search landed, added
R31 to R35 on the stretch rows, the ranking of the search, the extraction
guard band and the CI budget; R31 rests on a probe in a scratch copy, and
R32 to R35 on a reviewer's short runs and arithmetic, of which the centred
reference of R32 was rerun at two corners. R36 and R37 came from the runs
of the stretch-row work, R38 from drawing the spiral, and R39 from a report
on the extracted cells. This table keeps each finding with
its failing case, the fix that was taken, and the test or sign-off run that
covers it. A finding whose test comes with a part that is not built yet names
that part, which stays open in ``signoff/pending`` until it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 27 33

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 ohm source with instance temp=16.85 is noisy at 317 K at every
       corner temperature in ngspice 45, so a true NF of 2.67 dB prints as
       2.50 dB and passes.
     - high
     - The source resistor gets dtemp = 16.85 minus the corner temperature,
       so it is noisy at 290 K.
     - ``tests/test_noise.py`` reads a matched 3.01 dB pad through the noise
       deck as 3.0103 dB at 16.85 C and 3.4928 dB at 85 C, and
       ``tests/test_lna_rf.py`` compares the noise bench on the block with
       ngspice's two-port noise analysis referred to 290 K. The nf row runs on
       the block's schematic at every corner in ``signoff run``; the row on
       the extracted block comes with the top cell's layout.
   * - R2
     - A VDD-minus-Vbe reference gave 4.11 to 4.36 mA at the fast corner, and
       2.38 to 5.26 mA over -20 to 85 C and 1.14 to 1.26 V.
     - medium
     - A delta-Vbe PTAT reference (npn13G2 pair of area ratio 8, rppd Rptat)
       with a PMOS mirror and a start-up path sets 3.2 mA at typical.
     - The supply_current row of ``signoff run signoff/lna.toml`` at all five
       corners on the extracted netlists, the supply_current_temperature
       stretch row over -20 and 85 C and 1.14 and 1.26 V, and
       ``tests/test_dc.py``, which compares the simulated reference current
       with VT ln(N) / Rptat.
   * - R3
     - With Qref as one Nx=1 instance and Q1 as one Nx=8 instance, 8 of 40
       mismatch samples lie above the supply_current window.
     - high
     - Q1 and Qref are built from unit instances at equal current density
       (24 and 3 units of Nx 1 since the stability study, R24), the delta-Vbe
       pair four units a side, so the kit's per-instance area mismatch
       averages out.
     - The mc_supply_current row over 40 fixed seeds in
       ``signoff run signoff/lna.toml`` on the block's schematic (2.81 to
       3.28 mA, sigma 4.2 %). The row on the extracted block comes with the
       top cell's layout.
   * - R4
     - At Lb 10 nH, Le 0.5 nH and Cbe 380 fF the matched stage gave IIP3 of
       -3.3 dBm at Rb1 of 3 kohm, and a 1.0 nH spiral gave NF 2.55 dB at the
       slow corner.
     - high
     - The input network is budgeted near Lb 5 nH, Le 0.8 nH and Cbe 0.9 pF
       with Rb1 of 2 to 3 kohm, and the hand IIP3 includes the base impedance
       at the difference frequency.
     - ``tests/test_iip3.py`` compares the hand IIP3 with two-tone runs of the
       stage on the kit's npn13G2 within 1 dB at Lb 10 nH with Rb1 5 kohm,
       5 nH with 3 kohm and 2 nH with 5 kohm (8.60, 5.15 and 4.09 dBm by hand
       against 8.74, 5.55 and 4.33 dBm). ``tests/test_large_signal.py``
       holds the sign-off run's iip3 bench at typical within 1 dB of the hand IIP3
       with the sizing's networks at each pair. The nf and iip3 rows run at
       every corner in ``signoff run`` on the block's schematic.
   * - R5
     - At 15 dB of gain, ICP1dB of -14 dBm needs a collector swing that takes
       Vce to 1.83 V, above the vce_peak row.
     - medium
     - The gain is budgeted near 13 dB, and the hand equations carry the bound
       P = Vpk Ipk / 2.
     - The bound is in the hand equations, and ``tests/test_iip3.py`` checks
       it against the figures above. The p1db bench runs at every corner in
       ``signoff run``, and doc/large_signal.md compares it once with the
       bound at typical.
   * - R6
     - A bypass path near +26 dBm IIP3 read +13.6 dBm from an FFT of
       interpolated points, and +1.6 dBm with 20 ns of settling.
     - medium
     - Fourier coefficients over the simulator's own points, a step on the
       output grid, settling of ten slowest time constants, and a linear floor
       run.
     - ``loire/measure.py`` refuses a run whose floor run lies less than 20 dB
       below, whose products do not fall 30 dB within 3 dB, or whose IIP3 at
       the two input powers differ by more than 0.5 dB, as "Loire
       architecture" (section "Package and benches") asks. ``tests/test_measure.py`` covers each refusal
       and a behavioural cubic, and ``tests/test_iip3.py`` the stage. On the
       block, ``tests/test_large_signal.py`` runs the floor deck at the
       bench's grid and tolerances at typical after the sign-off run and sets
       it against that run's iip3 bench, and the iip3 and bypass benches
       run at every corner in ``signoff run``.
   * - R7
     - Magic sees the spiral as one wire, so Q1's emitter merges with GND and
       Le disappears from the extracted netlist.
     - medium
     - An own extracted netlist takes inductor2 from the kit's KLayout LVS deck
       and wiring capacitance from KLayout-PEX or from Magic on a copy with the
       spiral cut.
     - For the spiral cell, ``tests/test_spiral_cell.py``: the own netlist
       holds the inductor between LA and LB with the geometry read from the
       GDS, and a cell drawn with another d gives that d. The own netlist takes
       Magic on a copy with the outer turn cut, not KLayout-PEX. The test on
       Q1's emitter comes with the top cell, not built yet.
   * - R8
     - A noiseless through connection reads 3.0 dB, because the total output
       noise includes the 50 ohm load.
     - low
     - The output termination is noiseless (noisy=0).
     - ``tests/test_noise.py`` reads a through connection as 0.00 dB within
       0.02 dB at 16.85 C and 85 C. The noise bench of the block
       (``benches/noise.sp``) is rendered from the same deck.
   * - R9
     - A design at 3.45 mA passes the corners, yet 3 of its 40 mismatch
       samples lie above the supply_current window, and the hand IIP3 misses
       the slow-corner drop.
     - medium
     - Every trial runs the dc bench over 40 seeds, trials that pass the cheap
       rows run the two-tone bench at the slow corners, and a failed final
       check returns to the search with the row's shortfall added.
     - ``signoff run`` on the chosen sizing before layout, with the iip3 and
       mc_supply_current rows met on the schematic. Comes with the optimiser,
       not built yet.
   * - R10
     - Every high-gain bench starts from an ``.op``, which can return the
       conducting state of a bias loop that never leaves zero current after a
       supply ramp or bypass.
     - medium
     - A transient ramps VDD from 0 V with BYP low, then switches BYP high and
       low, and the current after each must settle inside the supply_current
       window.
     - ``tests/test_startup.py`` at every corner, at 27 C and at -20 and 85 C
       with 1.14 and 1.26 V, on the netlist that sign-off runs the block on
       (its schematic until the top cell is laid out). The
       deck takes 2 ns steps, because 5 ns stopped with a time step too small
       at slow_cap_low and 85 C.
   * - R11
     - Ten logarithmic points from 50 MHz to 20 GHz lie a factor of 1.95
       apart, so a narrow dip of mu, such as the 15.9 GHz resonance of a
       lossless 1 nH bond wire with a 100 fF pad, falls between two of them.
     - high
     - mu is swept at 200 points a decade from 50 MHz to 20 GHz in every
       sign-off run and refined around its lowest point.
     - ``benches/sp.sp`` sweeps mu this way in every run of
       ``signoff run``, at every corner and mismatch sample.
       ``tests/test_sp.py`` finds a dip planted at 14.8 GHz between two points
       of a ten-point sweep (1.355 on those points, 1.004 on the bench's
       sweep), and checks the lowest mu below 10 GHz against the sweep it is
       taken from, with the lowest point first and last.
   * - R12
     - No trial of the search measures bypass, so area alone shrinks Mbyp and
       Cfb and the bypass loss grows unseen.
     - medium
     - Every trial runs the bypass sp bench, and trials that pass the cheap
       rows run the bypass two-tone bench, with bypass_loss and bypass_iip3 as
       constraints.
     - Every trial of ``loire size`` runs the bypass sp bench at every corner
       in its second stage, with bypass_loss ranked among the stretch rows.
       The bypass two-tone bench runs in the verification of the chosen
       designs, not in every trial, because R22 prices it out of the trials.
       ``tests/test_optimise.py`` checks that a trial's record holds the
       bypass loss of every corner and the bypass current.
   * - R13
     - An extracted netlist with wiring capacitance only hides the drop of a
       thin emitter route (1 ohm lowers Q1's current by about 10 %) and the
       noise of a base route.
     - high
     - The cells are extracted with wire resistance (parasitics "rc"); the
       own netlist of the top cell carries the resistance of the emitter,
       base, ground and bias routes.
     - The start-up test and the supply_current rows on the rc-extracted
       cells, where 5.6 ohm of VB wiring in ``lna_bias`` moves the current by
       4.5 %. Magic extracts no resistance in the wires to an npn13G2, so the
       test that a narrowed emitter route changes the simulated current comes
       with the top cell's own extraction, not built yet.
   * - R14
     - The PTAT reference rises about 19 % from 27 C to 85 C, so the fast
       corners reach 4.43 mA on the schematic and 4.13 mA on the rc-extracted
       cells at 85 C and 1.26 V, against the 4.0 mA of the
       supply_current_temperature row.
     - medium
     - The reference's temperature coefficient, the typical current and the
       mirror ratio become sizing variables, and every trial runs the dc bench
       at the temperature and supply extremes.
     - Every trial of ``loire size`` runs the dc bench at every corner and at
       its four temperature and supply extremes, and ranks the
       supply_current_temperature row among the stretch rows. The mirror
       ratio and Rptat are sizing variables; the Vbe/R term beside the PTAT
       term is not drawn in ``lna_bias`` yet, so the search cannot flatten the
       reference. The row is in sign-off, and it stays listed in
       ``signoff/pending`` with its best figure while missed.
   * - R15
     - The feasibility design met S21, S11, S22, NF and IIP3 with margin at
       typical and slow, yet its lowest mu was 0.983 to 0.994, at 1.0 to
       1.3 GHz and 8 to 13 GHz. About 1,400 sized trials never passed 0.999,
       and Rfb down to 300 ohm did not remove the 10.5 GHz dip.
     - high
     - A stabilising network (Rstab) is part of the block and is sized with
       the rest. The bench's package stays ideal.
     - The stability row at every corner on the block's schematic, judged on
       the mu sweep of R11 in ``signoff run``. Rstab and Cstab stay in the
       chosen sizing (doc/stability.md). The row after extraction comes with
       the top cell's own extraction, not built yet.
   * - R16
     - A peak Vce of 1.6 V leaves a swing of 0.4 V, so with 2.5 mA in Q1 the
       output power is at most -3 dBm, and an ICP1dB of -14 dBm then allows at
       most 12 dB of gain. The feasibility design at 13.6 dB reached 1.77 V,
       and setting the current low for the temperature row (R14) closes the
       window.
     - medium
     - The search measures every stretch row in every trial and ranks trials
       by their shortfall. A stretch row that no trial meets is reported with
       its best figure and the rows that moved against it.
     - The p1db bench at every corner in ``signoff run``, whose vce_peak row is
       listed unmet in ``signoff/pending`` with its figure, and the report of
       ``loire size`` (doc/sizing.md), which names each unmet stretch row
       with its best figure on a feasible trial and the rows that moved
       against it.
   * - R17
     - The kit's KLayout deck extracted a 2-turn octagonal spiral of d 150 um,
       with its turn-to-turn jog on TopMetal2, as d 168 um, because it counts
       TopMetal2 pieces as turns and takes d from the bounding box, so LVS
       failed. A schematic with the device name inductor2 failed too, because
       the extracted class is inductor.
     - medium
     - The spiral is drawn in the kit PCell's topology, with every crossing on
       a TopMetal1 bridge, LA left of LB and the kit's recognition layers. The
       schematic uses the inductor device class, and the block names its own
       extracted netlist. The layout probe's bridged spiral passed the deck
       and the drc, lvs and pex checks of ``signoff``.
     - The lvs check of ``signoff`` on the spiral cell ``inductor2_le``, whose
       deck reads w, s, d and nr_r, and the fault short_spiral, which it
       catches. ``tests/test_spiral_cell.py`` holds the own netlist's inductor
       to the drawn geometry. The block's lvs comes with the top cell's
       layout, not built yet.
   * - R18
     - Magic writes the kit's Nx 8 PCell as one ``npn13g2`` with no Nx, which
       carries 0.59 mA where Nx 8 carries 4.92 mA at the same Vbe, so an own
       netlist built from Magic alone would simulate a different Q1.
     - high
     - The own netlist takes its device lines from ``signoff extract`` or the
       kit's KLayout deck, never from Magic alone. ``signoff extract`` already
       mends this, and the landed ``lna_gain`` extracts as eight instances of
       nx=8.
     - A test that the extracted Q1 current equals the schematic's within 2 %
       at typical. Comes with the top cell's own extraction, not built yet.
   * - R19
     - The only measured stabilising network, a collector RC of 150 ohm and
       0.4 pF, cost 1.9 dB of gain for a mu of 0.999, which leaves 11.4 dB at
       the slow corner against the 12 dB row. The plan booked Rstab in the
       noise line and showed a slow-corner gain of 12.5 dB and a mu of 1.01
       that no run supports.
     - high
     - The network is found on the schematic before any sizing, and its cost
       is booked in the gain line. Without one, stability needs the analysis
       and three recorded attempts. A study with the kit's capacitors and
       resistors found an RFOUT shunt of 1 kohm and 1.97 pF that, with the
       match re-tuned, held the lower of mu and mu' at 1.0014 at typical and
       slow for 0.23 dB of S21.
     - doc/stability.md, whose attempts book every point's S21 at its worst
       corner beside its mu, and the s21 and stability rows at every corner on
       the block's schematic in ``signoff run``.
   * - R20
     - Lc at a Q of 30 is a parallel loss near 1 kohm, which takes 0.66 dB of
       the collector power at 140 ohm, so at 2.85 mA the gain at an ICP1dB of
       -14 dBm is at most 11.9 dB, below the S21 row. The typical current that
       holds the temperature row lies between 2.0/0.740 and 4.0/1.389 mA,
       which is 2.70 to 2.88 mA and does not reach 2.99 mA.
     - medium
     - Both windows are recomputed with the output loss. The plan names icp1db
       as the stretch row expected to stay unmet, and asks the search for its
       analysis.
     - The p1db bench at every corner in ``signoff run``, and the report of
       ``loire size`` (doc/sizing.md) with the unmet stretch rows, their best
       figures and the rows that moved against them.
   * - R21
     - Adding shortfalls in mA, uA, V, dB and dBm lets a 15 uA bypass leak
       outweigh a 0.17 V peak-Vce overshoot thirtyfold. No trial meets every
       stretch row, so the sum is never zero and area only breaks ties.
     - medium
     - Each shortfall is scaled by its limit, and the search keeps area and
       the largest scaled shortfall as two objectives. The smallest design
       within 0.1 of the best shortfall is chosen.
     - ``tests/test_optimise.py`` ranks unequal shortfalls in V, dBm and mA in
       both orders, and chooses within 0.1 of the best shortfall with a
       smaller and a larger design on each side of it.
   * - R22
     - Compression and bypass two-tone benches in every trial are at least 17
       transients, about 5.4 CPU-minutes a trial at a measured 12 s for each
       150 ns run, so 1,400 trials take about 16 hours on 8 cores.
     - medium
     - The benches run in four stages, cheapest first. The compression and
       bypass transients run only for the best trials, and the bound
       P = Vpk Ipk / 2 estimates them until then.
     - The timed sign-off runs of the large-signal benches in the README, and
       the count of trials and runs per stage in the report of ``loire size``
       (doc/sizing.md). ``tests/test_optimise.py`` checks that a trial that
       fails stage 1 runs nothing of stage 2.
   * - R23
     - On the stabilised design at typical, a Fourier window from the first
       stored point, up to one step after tstart, left the tones in the
       third-order bins at -76 dBc and read IIP3 of -1.4 to +1.8 dBm against
       +4.2 to +4.5 dBm from the exact window at -50 dBm per tone. With the
       exact window, reltol 1e-3 at a 3 ps step passed the slope test but read
       0.4 to 0.9 dB high, with 1 to 5 dB between the two products, and
       100 ns of settling left 0.4 to 0.8 dB of error against a slowest time
       constant of 38 ns.
     - medium
     - The Fourier coefficients are integrated over the piecewise-linear
       interpolant of the simulator's points across exactly the 100 ns window,
       with saving started four steps before it. The deck uses the trapezoidal
       rule at a maximum step of 100 ns / 2^15 with reltol 1e-5, vntol 1e-9
       and abstol 1e-15. The settling of R6 and its refusal of a run whose
       IIP3 differ between the two input powers stay as they were. The review
       also asked to refuse a run whose two third-order products lie more than
       1 dB apart, and that refusal is not applied. In the project's tests the
       products of a stage differ by 2.7 to 9.5 dB on the kit's model, and the
       hand Volterra model and its power series show the same spread, because
       the difference-frequency term adds to one product and takes from the
       other.
     - ``tests/test_measure.py`` checks that points one step short of the
       window are refused and that the deck takes the step and settling above,
       and ``tests/test_iip3.py`` runs the measurement on the stage. On the
       block the step, settling and tolerances were chosen again against a
       reference run (R28, doc/large_signal.md), and the iip3 row runs at every
       corner in ``signoff run``.
   * - R24
     - The first sizing with the kit's devices (Q1 of 8 units of Nx 8, a
       1.13 nH spiral with 3.3 ohm at 2.14 GHz, Rfb 2.9 kohm, a 100 um Mbyp)
       gave a lowest mu of 0.48 at 1.57 GHz at typical and 0.06 at
       slow_cap_low. Q1's Cmu sees the Lc tank below its resonance as an
       inductive load and gives the base a negative conductance.
     - high
     - Q1's emitter area is a stability variable, sized with the match. Q1 is
       24 units of Nx 1 and Qref 3, with the networks re-sized by a seeded
       search (doc/stability.md).
     - The stability row on the block's schematic at every corner in
       ``signoff run``, and ``tests/test_lna_rf.py``, which runs the sp bench
       over 40 mismatch samples and finds the least base conductance under any
       passive collector load negative at 1.57 GHz for the first sizing and
       positive for the chosen one. ``python -m loire.stability mechanism``
       reruns the mechanism (0.480 at 1.56 GHz, 1.003 with Cmu cancelled). The
       row on the extracted block comes with the top cell's layout.
   * - R25
     - One two-tone transient of ``lna_bias`` and ``lna_gain`` took about
       120 s against 8 s for the stage with an ideal bias current, so the
       large-signal benches at five corners would take hours in every CI
       run.
     - medium
     - The large-signal benches are timed before they are relied on, with
       settling and step chosen against a reference run.
     - doc/large_signal.md, from ``python -m loire.large_signal timing``:
       device evaluation takes three quarters of a run, and the benches cut
       time points (a uniform 12.2 ps step and 130 ns of settling, 29 s a
       run). ``tests/test_large_signal.py`` holds each pair of the sign-off
       run within 0.2 dB of the reference runs.
   * - R26
     - Halving Q1 to 4 units of Nx 8 with every other value kept leaves mu
       below 1 at the slow corners, where the spiral's loss is highest.
     - high
     - The spiral is sized with Q1's area and the match is re-centred over
       the corners; every claimed point gives all five corners.
     - doc/stability.md, from ``python -m loire.stability attempts``: the
       halved Q1 reads 0.905 at 1.97 GHz at slow_cap_low, and the chosen
       point is given at all five corners. The stability row at every corner
       in ``signoff run``.
   * - R27
     - The extraction of the first ``lna_gain`` held 43 fF from COL to E and
       83 fF from B to E, because the emitter plate lay over the collector
       and base wiring, and 43 fF from COL to E takes mu of a halved Q1 below
       1 above 17.5 GHz.
     - high
     - The rows of Q1's array join their emitters at one end, so no emitter
       metal lies over the base or collector, and base and collector meet
       Metal2 only 1.3 and 1.5 um from the emitter.
     - ``python -m loire.couplings`` prints the extracted couplings (15.6 fF
       B-E, 15.0 fF COL-E, 0.4 fF B-COL), and ``tests/test_couplings.py``
       holds them to at most twice those values, with which doc/stability.md
       keeps mu at 1.0053 or more at every corner. ``loire size`` adds those
       doubled values, scaled with the emitter count, beside the block in the
       sp and noise runs of every trial, and the test holds the drawn cell to
       them at its own emitter count.
   * - R28
     - A two-tone transient of the block stopped with "Timestep too small" at
       the start-up sense transistor with abstol 1e-15.
     - high
     - The block's tolerances are chosen on the block by an accuracy test
       against a reference run, and a run that stops fails its row.
     - The two-tone benches keep abstol 1e-12; at their uniform 12.2 ps step
       abstol 1e-15 also runs and gives the same figures (doc/large_signal.md).
       In the p1db study, reltol 1e-6 stops with a time step too small at the
       same sense transistor, and a stopped run prints no figure, so its row
       fails.
   * - R29
     - Sixty two-tone runs at 120 s take 60 minutes on two cores, so the
       large-signal benches do not fit CI as planned.
     - high
     - The cost of a run comes down about three and a half times before the
       benches are relied on, and the budget is set from a timed sign-off
       pinned to two cores.
     - The README's timings of the benches and of ``.ci/run``, on this machine
       and pinned to two cores.
   * - R30
     - A screening margin that adds the measured shortfall learns the wrong
       quantity, so a candidate with the same hand error fails again.
     - medium
     - A screening margin for each corner, the largest hand-minus-measured
       error seen plus 0.3 dB.
     - ``loire size`` keeps a margin for each corner, updated after every
       verified design, and passes the errors it saw to the next study in
       ``designs/lna/screening.toml``. ``tests/test_optimise.py`` updates the
       margins with errors of unequal size in both orders and checks that one
       corner's error leaves the others' margins as they were.
   * - R31
     - The stage rectifies under drive: the supply current rises from 2.97
       to 3.73 mA at typical and the collector troughs at 0.09 V at ICP1dB,
       so compression is voltage-limited and the peak Vce reaches 1.90 to
       2.23 V at every corner against the 1.6 V stretch row. Returning Lc to
       a node 100 ohm below the supply brings the peak to 1.58 V but takes
       the slow corner's IIP3 to -6.62 dBm, under the binding -3 dBm.
     - high
     - The plan's budget describes the rectifying stage. The vce_peak row is
       settled by three recorded attempts, among them a dc-stabilised
       emitter, and stands as out of reach with its trade-off if none holds
       the binding rows.
     - ``python -m loire.peak_vce attempts`` and ``doc/stretch_rows.md``:
       three kinds of attempt (a dc-stabilised emitter with and without a
       lowered load, a high-impedance base feed and a lower collector dc
       level), each with its record in ``doc/vce_peak``. None holds every
       binding row and icp1db with the peak under 1.6 V, so
       ``loire:stretch:vce_peak`` stands as out of reach with its best
       figures. The runs put Lc fed 100 ohm below the supply at 1.725 V and
       -2.41 dBm at slow_cap_high, not at the probe's 1.58 V and -6.62 dBm;
       the difference was not traced.
   * - R32
     - With the sum of scaled stretch shortfalls and a 0.1 tolerance, trial
       132 (vce_peak 0.395, hot current 0.036) still beats trial 186
       (vce_peak 0.331, cold current 0.075), so the hot-current row is never
       ranked. Lengthening Rptat from 8.2 to 8.55 um at the same area meets
       it at every corner and extreme.
     - high
     - The second objective is the sum of the scaled shortfalls, the choice
       never takes a design that misses a stretch row which the front's best
       design meets, and the search starts from a centred reference.
     - ``tests/test_optimise.py`` chooses between trial 132's figures and
       a design of equal or slightly larger area that meets the hot-current
       row, in both orders and with vce_peak counted or out of reach, and
       places the centred and edge starts of Rptat against a hand
       calculation and a second dc run.
   * - R33
     - A guard band measured from sign-off's schematic would count Q1's
       couplings twice, because the search's stage 2 already adds them (S21
       12.93 dB there against 13.11 dB in sign-off at slow_cap_high), and at
       fast_cap_high it would loosen S11.
     - medium
     - The schematic-to-extraction shift is measured from the search's own
       coupled schematic, a shift that helps a row is not taken as a
       loosening, and every sizing is provisional until the block is first
       extracted.
     - The issue that lays out and extracts the top cell, which carries the
       guard band as an item.
   * - R34
     - The CI table's rows added to 48.3 minutes against a total of 44.5, and
       with the extracted block's transients the sign-off run alone comes to
       about 26.4 minutes on two cores, so the budget left no room.
     - medium
     - The table is taken from the run's own times, the sign-off budget is 27
       minutes with the extracted block, and pytest comes to 12 minutes on
       two cores, for 34 minutes in all now.
     - The README's times of ``.ci/run`` on clean clones pinned to two cores
       and on eight, with the profile of the two-core run before and after
       the change that cut pytest.
   * - R35
     - With RL set for a 1.6 V peak at the fast corner (3.40 mA), the slow
       corner's collector power is 0.2 V x I_slow^2 / I_fast, so the gain at
       an ICP1dB of -14 dBm is at most about 10.9 dB, and 12 dB needs 4.66 mA
       at the fast corner, above the binding 4.0 mA. A current-limited stage
       reaches ICP1dB near -15.4 dBm at today's current.
     - medium
     - The budget uses the corner spread, and a vce_peak attempt is committed
       only if it ranks better by the stretch ranking than the committed
       sizing.
     - ``doc/stretch_rows.md``: the Re 30 ohm stage with its load lowered
       to 105 ohm peaks at 1.526 V with ICP1dB at -17.84 dBm and IIP3 at
       -8.46 dBm, and Lc fed 170 ohm below the supply meets the peak at
       1.455 V by giving up icp1db (-15.45 dBm), which ranks below the
       committed sizing.
   * - R36
     - Optuna pops an enqueued trial under a row lock that SQLite ignores,
       so two workers on one file could both run the same start; the second
       then raised "Cannot tell a COMPLETE trial" outside the trial and
       stopped its worker and the whole ``loire size`` run. A run of three
       workers from three starts stopped this way, and the stand-in test
       failed one run in three without a fix.
     - high
     - Every worker of a run takes a file lock around ``study.ask``.
     - ``tests/test_optimise.py`` runs four workers from four enqueued
       starts on one SQLite file and asks that every start run once.
   * - R37
     - The iip3 bench at abstol 1e-12 stopped with "Timestep too small" at
       slow_cap_high on the committed sizing with Rptat lengthened from 8.2
       to 8.57 um, the design that first met the hot-current row, so its
       verification dropped it for a binding row it holds.
     - medium
     - The block's two-tone runs take abstol 1e-11, as the bypass runs do.
       That run then read -2.158 dBm, and the committed sizing reads
       -2.084 dBm at both tolerances.
     - The accuracy test of ``tests/test_large_signal.py`` against the
       reference runs, which were run again at the new tolerance.
   * - R38
     - The spiral model counted the TopMetal2 turns only. As drawn, the
       TopMetal1 feeds through the keep-out and the bridge and the TopVia2
       cuts add 0.48 ohm at dc and 0.63 ohm at 2.14 GHz to the 1.89 ohm of the
       turns, and the shield raises the capacitance from 41 to 63 fF. On the
       sizing of issue 24, S21 at slow_cap_high, 85 C and 1.14 V fell from
       12.06 to 11.82 dB, under the stretch row s21_temperature.
     - medium
     - The model counts the drawn conductor (``loire.spiral.Plan``), the pads
       carry rows of cuts along the turns' sides and diagonals, and the
       sizing was searched again with the new model.
     - ``tests/test_spiral_cell.py`` holds the model's dc resistance, part by
       part, to the drawn path within 10 % at one, two and three turns, and
       its capacitance to Magic's within 30 %; the sign-off run holds
       s21_temperature on the block's schematic (R39).
   * - R39
     - With the extracted lna_bias and lna_gain, mc_s21 and s21_temperature
       fail at slow_cap_high; sign-off runs the schematic cells, and mismatch
       at typical only.
     - high
     - None yet.
     - Their pending rows, until the top cell's extraction.
