===========================
benchmatch design review table
===========================

1. Findings
===========

Every finding of the benchmatch design review (section 2) and of the second review of the plan is listed
below with the case that fails, its severity, the fix or the reason for none, the test or run that covers it,
and its state. A finding that a later work step covers names that step of the benchmatch architecture
(section 12), and its part stays on signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - O1
     - With one finger a letter in ABBAABBA, A's drain gets 3 strips and B's 2, and the shorted end dummies add
       4 strips to A's drain.
     - high
     - A letter is a two-finger unit (source, gate, drain, gate, source), so every boundary is a source and both
       drains get the same strips.
     - magic/extract-1.1 and 2.1 to 2.3 compare AD, PD and terminal counts of the extracted da and db for
       ABBAABBA, ABAB, ABBA/BAAB and separate sources. Planted fault dummy_drain_on_da must fail extract-1.1.
     - covered for bm::pair; BAB with bm::mirror in step 4
   * - O2
     - The user's session, run in build/mag, replaced the budget-sized sa_in, and bm::check read a stale log.
     - high
     - The session runs in build/session; bm::check refuses a log older than its layout.
     - Step 2, the session test; step 6, the session builds and checks its own sa_top.
     - not built yet (step 2)
   * - O3
     - The position log held only tiled fingers with local names, so the gradient testbench could not map them.
     - high
     - Every transistor is logged with top-level net names and placed w and l.
     - Step 8, an extracted sa_top and its log as a fixture; the narrowed-finger fault fails gradient_offset.
     - not built yet (steps 2 and 8)
   * - O4
     - The specification's faults were missing or could not be drawn (ABBABABA).
     - high
     - The four faults as the specification names them, each sized to twice its limit.
     - Steps 4, 6 and 8, one fault entry each.
     - not built yet
   * - O5
     - Energy from an ideal clock source read about 7 times low.
     - high
     - CLK through a real buffer on its own supply, both supplies summed, bias counted at VDD.
     - Step 7, the clock term within 10 % of Q_clk VDD; fault clock_supply_left_out.
     - not built yet (step 7)
   * - L1
     - A zero-Vgs nfet_01v8 footer passes as little as one unselected access device, so the bitline follows gmin.
     - high
     - Zero-Vgs nfet_03v3_nvt footer and transmission-gate switches.
     - Step 13, data-inverted and gmin cases within 1 mV.
     - not built yet (step 13)
   * - L2
     - BAB and ABBABABA have a finger with no drain strip, so the build stopped.
     - high
     - The two-finger unit; bm::pair refuses what it cannot draw with one line naming -pattern.
     - tcl/settings-3.1 to 3.4 and magic/draw-2.1 to 2.9 (BAB, unequal counts, empty, other letters), each with no
       cell left behind.
     - covered for bm::pair; bm::mirror draws BAB in step 4
   * - L3
     - A cell listed before its layout existed failed drc, lvs and pex.
     - high
     - A block enters the cell list only in the landing that draws it clean.
     - Every CI run. sa_in entered with drc, lvs and pex passing.
     - covered
   * - L4
     - A fault that makes a testbench stop counts as an error, not a catch.
     - high
     - Faults are sized to twice their limit and the testbenches finish under them.
     - The faults check of every signoff run.
     - covered for the one fault listed; the specification's faults come with their parts
   * - L5
     - Interpolated trnoise has about 0.82 of its set rms, so a 10 % window failed often.
     - medium
     - Measure at the breakpoints with 600 or more independent samples.
     - Step 9, a known source into a resistor gives 1.00 +- 0.03.
     - not built yet (step 9)
   * - B1
     - CI could not end within 60 minutes on 2 cores.
     - high
     - Coarse then fine ramp, 200-sample checks outside CI, a 45-minute budget measured and kept.
     - doc/ci_budget.md, measured on this landing with 2 cores.
     - covered for this landing
   * - B2
     - A static 1:2 mirror tail met neither the energy nor the decision time row.
     - high
     - The tail is chosen by a schematic sweep before layout; sa_tail is signed off on its own.
     - Step 5, the sweep recorded in doc.
     - not built yet (step 5)
   * - B3
     - A sigma from 40 samples lies within 0.78 to 1.22 of the true one, so 4 mV had no margin.
     - high
     - Design target 3.3 mV, checked against a recorded 200-sample run.
     - Step 7.
     - not built yet (step 7)
   * - B4
     - The first work steps were larger than three hours.
     - medium
     - Fifteen steps of about three hours.
     - None, because it concerns planning and no circuit.
     - closed without a test
   * - B5
     - v times the integral of i equals the integral of v i on a constant supply, so that energy fault was
       never caught.
     - medium
     - The fault is the clock supply left out of the sum.
     - Step 7.
     - not built yet (step 7)
   * - A1
     - The row and column average rows were missing from the specification.
     - medium
     - Sixteen stretch rows with the band 0.5 +- 0.0395 for n = 160.
     - signoff's lock check of every run reads them from the locked limits.
     - covered
   * - A2
     - make test did not build the views, so a rebuilt check had nothing to compare.
     - medium
     - make test builds every view.
     - Step 10.
     - not built yet (step 10)
   * - A3
     - The plan's area estimate of sa_top was 150 to 260 um2 against 200 um2.
     - medium
     - The floorplan is set before the sizes are final.
     - Step 5. The signoff run of this landing measured sa_in alone at 115.34 um2 at the example sizes. Its
       track bundles sit beside the devices, so no drain track crosses a gate. Tracks laid over the devices
       would cut the row from 4.97 to about 3.5 um high by a hand count of the track pitches, but da and db
       would then cover the channels unequally, so the
       sa_top floorplan must weigh area against that coupling.
     - open (step 5)

2. Second review of the plan
============================

The second review found four cases by reading the plan. Each was given the shortest run that would show it,
and the decision study found one more case in the output latch. They are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - R1
     - bm::pair shares every unit boundary as one source strip, so the cross-coupled nfets of the latch, whose
       sources are X and Y, would be shorted. Splitting the diffusion only where A meets B leaves A with four
       source strips and B with three.
     - high
     - bm::pair -source separate draws each unit as its own island with its own row end, routes sa and sb on
       congruent tracks, and ties the dummies to the body. X and Y join the matched nets of bm::check symmetry
       in step 2.
     - tcl/plan-3.1 to 3.5 (own source nets, congruent routes, equal strip counts, mirror symmetry),
       magic/draw-1.7, 1.8 and 1.12 (clean under Magic's full rules), magic/extract-2.3 and 2.4 (AD, PD and
       terminals of da, db, sa and sb balance, and X and Y stay apart in the extracted netlist).
     - fixed in bm::pair; the check is step 2
   * - R2
     - The puf testbench solves each side as an operating point, so a step coupled onto the held input (for
       example 0.2 fF onto 20 fF gives -10 mV) is never seen, yet it would move the ones from 50 % to 45 %.
     - high
     - The full sample, swap, hold and clock sequence runs on a few cells at each corner, and INP minus INN
       before CLK must match the operating-point difference within 1 mV.
     - Step 13, with the puf testbench. The rule stands in the sensor_sigma row of signoff/pending.
     - not built yet (step 13)
   * - R3
     - The decision testbench sets no input common mode, so 2 ns could be met near VDD and missed at the
       sensor's 0.86 V, or below it for a cell 2 sigma low.
     - high
     - The decision testbench runs at the solved sensor common mode less its spread and near VDD, and reports
       the slower. A schematic study of a first StrongARM sizing at ss, 1.62 V and -40 C (Decision time against
       input common mode, run R1) gave 671 ps at 0.86 V and 1510 ps at 0.76 V, and run R6 gave 1984 ps at 0.74 V.
       The row holds at 0.86 V with that sizing, but the margin ends within the sensor's spread, and a
       low-threshold pair (run R8) gave 635 ps at 0.76 V.
     - Step 7, the decision testbench; step 5, the sizing. The rule stands in the decision_time row.
     - not built yet (steps 5 and 7)
   * - R4
     - Every device of sensor6t is 0.42/0.15 um, so pull-down and access devices are equally strong and a
       mismatched cell may lose its bit when read, while the sram testbench runs without mismatch.
     - high
     - The pull-downs of sensor6t are drawn at 0.55 um or more, and the sram testbench gets fixed-seed mismatch
       runs and a read and write margin Monte Carlo of the extracted cell. A schematic study (Read and write
       margins of the 6T sensor cell, 512 samples at sf_mm and 125 C) gave a read noise margin of 0.156 V mean
       and 34.6 mV sigma at 0.42 um, which is -0.051 V at 6 sigma, and +0.043 V at 0.55 um. No read flipped a
       cell in 512 samples, because the shortfall lies near 4.6 sigma.
     - Steps 11 and 12. The rules stand in the leaf:sensor6t and sram_pattern rows.
     - not built yet (steps 11 and 12)
   * - S1
     - The NAND2 SR latch loads the two latch outputs unequally, depending on the state it holds, which acts
       as 1 to 2 mV of offset. The decision study decided wrongly at 1 mV at tt near VDD and right at 2 mV (runs
       R2 and R4), and right at 1 mV with equal inverter loads (run R5).
     - high
     - The latch outputs drive equal loads in either held state (a buffer on each), and the decision
       testbench presets the opposite state and checks the flip-flop's D.
     - Step 5, the sa_top schematic; step 7, the decision testbench. The rule stands in the cell:sa_top and
       decision_time rows.
     - not built yet (steps 5 and 7)

The sram study also found that the kit's sf_mm section, and not fs_mm, holds the fast nfet and slow pfet
that make the worst read. The specification's corners are tt, ss and ff only, so the corner crossings of
step 15 must include sf for the cell.
