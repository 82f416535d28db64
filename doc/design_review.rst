==============================
benchmatch design review table
==============================

1. Findings of the design review
================================

Every finding of the benchmatch design review (section 2, Findings) is listed below with the case that
fails, its severity, the fix or the reason for none, the test or run that covers it, and its state. A finding
whose part is not built yet names the row of signoff/pending that holds it. Tests are named by suite and
number (magic/draw-1.11 is test draw-1.11 of tests/magic/draw.test).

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
       4 strips to A's drain. A lumped StrongARM, whose deck is not kept, moved about 5 mV for 0.2 fF on one
       drain node. That estimate of 25 mV per fF sets the tolerance of the coupling test (0.01 fF, 0.25 mV).
       benches/studies/drain_capacitance_offset.sp measures 7.0 mV per fF on design A of sa_top (1.402 mV for
       0.2 fF on X at tt, 1.8 V, 27 C and 1.166 V), so the tolerance holds with margin.
     - high
     - A letter is a two-finger unit (source, gate, drain, gate, source), so every boundary is a source and both
       drains get the same strips.
     - magic/extract-1.1 and 2.1 to 2.3 compare AD, PD and terminal counts of the extracted da and db for
       ABBAABBA, ABAB, ABBA/BAAB and separate sources. Planted fault dummy_drain_on_da must fail extract-1.1.
       magic/coupling-1.2 to 4.3 compare the coupling of each matched net to every other net, and
       magic/symmetry-1.1 to 2.4 run bm::check symmetry.
     - covered for the drains of bm::pair, which agree within 0.002 fF with the tracks over the devices, and
       BAB is drawn by bm::mirror (magic/mirror-1.1). The coupling of rows that end in A at both ends is a
       listed miss (api:bm::pair).
   * - O2
     - The user's session, run in build/mag, replaced the budget-sized sa_in, and bm::check read a stale log.
       An interactive bm::pair could still write into build/mag, and make then kept that cell because it was
       newer than its sources.
     - high
     - A command writes into BM_BUILD or, when that is unset, into the folder where Magic was started. make
       sets BM_BUILD to build/mag. The session runs in build/session, and bm::check refuses a log older than
       its layout.
     - magic/folders-1.1 (an interactive call leaves build/mag/sa_in.mag as it was) and folders-1.2.
       magic/session-1.1 to 2.1 run the user's lines in build/session, and magic/symmetry-4.1 shows a log
       older than its layout refused.
     - covered for the build folder, the lines that exist and the log check. The lines of bm::guardring,
       bm::array and the checks of sa_top are listed misses (api:bm::guardring, api:bm::array, cell:sa_top).
   * - O3
     - The position log held only tiled fingers with local names, so the gradient testbench could not map them.
     - high
     - Every transistor is logged with top-level net names and placed w and l.
     - magic/pairs-5.1 and 5.2 compare the logs of sa_in and of a cross-coupled pair with their extracted
       transistors (count, w, l, nets). An extracted sa_top and its log as a fixture, and the narrowed-finger
       fault failing gradient_offset, are not built yet.
     - covered for bm::pair. A parent's log and the gradient testbench are open (api:bm::check-symmetry,
       benchmatch:spec:gradient_offset, fault:narrow_input_finger)
   * - O4
     - The specification's faults were missing or could not be drawn (ABBABABA).
     - high
     - The faults as the specification names them, each sized to twice its limit.
     - One fault entry each in signoff/benchmatch.toml.
     - not built yet (the fault rows of signoff/pending)
   * - O5
     - Energy from an ideal clock source read about 7 times low.
     - high
     - CLK through a real buffer on its own supply, both supplies summed, bias counted at VDD.
     - The energy testbench's clock term within 10 % of Q_clk VDD (bench/energy-1.1), and fault
       clock_supply_left_out.
     - covered on the schematic. In run CI1 (benchmatch CI budget) the clock term was 52.80 fJ against
       55.52 fJ by hand, and the fault failed energy-1.1. The row on the drawn sa_top is open
       (benchmatch:spec:energy)
   * - L1
     - A zero-Vgs nfet_01v8 footer passes as little as one unselected access device, so the bitline follows gmin.
     - high
     - Zero-Vgs nfet_03v3_nvt footer and transmission-gate switches.
     - The puf testbench's data-inverted and gmin cases within 1 mV.
     - not built yet (leaf:footer, benchmatch:spec:sensor_sigma)
   * - L2
     - BAB and ABBABABA have a finger with no drain strip, so the build stopped.
     - high
     - The two-finger unit. bm::pair refuses what it cannot draw with one line naming -pattern.
     - tcl/settings-3.1 to 3.4 and magic/draw-2.1 to 2.9 (BAB, unequal counts, empty, other letters), each with no
       cell left behind.
     - covered. bm::mirror draws BAB for 1:2 (magic/mirror-1.1 and 1.2) and refuses a ratio that no row can
       centre (mirror-1.3, 1.4).
   * - L3
     - A cell listed before its layout existed failed drc, lvs and pex.
     - high
     - A block enters the cell list only once it is drawn clean.
     - The signoff run of every CI run. sa_in entered with drc, lvs and pex passing.
     - covered
   * - L4
     - A fault that makes a testbench stop counts as an error, not a catch.
     - high
     - Faults are sized to twice their limit and the testbenches finish under them.
     - The faults check of the signoff run.
     - covered for dummy_drain_on_da, pattern_aabbaabb, budget_without_size_factor and ring_gap (a 0.36 um
       gap that drc and lvs pass and bm::check ring fails). The specification's other faults come with their
       parts (fault rows).
   * - L5
     - Interpolated trnoise has about 0.82 of its set rms, so a 10 % window failed often.
     - medium
     - Measure at the breakpoints with 600 or more independent samples.
     - The noise testbench's known source into a resistor, 1.00 +- 0.03.
     - not built yet (benchmatch:spec:noise_check)
   * - B1
     - CI could not end within 60 minutes on 2 cores.
     - high
     - Coarse then fine ramp, 200-sample checks outside CI, a 45-minute budget measured and kept.
     - benchmatch CI budget, measured on a clean clone held to 2 cores.
     - covered for what is built. Run CI1 took 23.4 minutes on design A's schematic, of which the offset row's
       240 runs took 12.4 minutes.
   * - B2
     - A static 1:2 mirror tail met neither the energy nor the decision time row.
     - high
     - The tail is chosen by a schematic sweep before layout, and sa_tail is signed off on its own.
     - The tail sweep of sa_top schematic sizing, section 4.5 (run T1): the clocked tail at 2 to 16 fingers
       took 1324 to 1710 ps and 433 to 533 fJ, the 1:2 mirror at 25 to 400 uA 1309 to 2016 ps or wrong
       decisions and 717 to 5946 fJ. The clocked tail is kept.
     - covered. sa_tail is signed off on its own for drc, lvs and pex, and its extracted ratio is 2.000 at
       equal drain voltages (magic/mirror-2.1).
   * - B3
     - A sigma from 40 samples lies within 0.78 to 1.22 of the true one, so 4 mV had no margin.
     - high
     - Design target 3.3 mV, checked against a recorded 200-sample run.
     - The 200-sample record of sa_top (sa_top offset record, runs W1 and W3).
     - covered on the schematic. On design C the largest sigma of W3 is 3.332 mV (ff, 125 C), 0.03 mV over
       the 3.3 mV target and inside the 4 mV limit, and bm::budget lies within 15 % of it at all six
       conditions. Design A's largest was 2.633 mV (W1).
   * - B4
     - A change that held the repository, leaves, tiler, routing and sign-off at once could not be verified
       part by part, and the budget check needed sa_top before sa_top existed.
     - medium
     - Every change holds one part with its own tests, and the whole-sa_top check follows the offset testbench.
     - None, a rule of the project with no circuit.
     - closed without a test
   * - B5
     - v times the integral of i equals the integral of v i on a constant supply, so that energy fault was
       never caught.
     - medium
     - The fault is the clock supply left out of the sum.
     - Fault clock_supply_left_out against the energy testbench's hand check.
     - covered. The faults check of run CI1 saw energy-1.1 fail under the fault.
   * - A1
     - The row and column average rows were missing from the specification.
     - medium
     - Sixteen stretch rows with the band 0.5 +- 0.0395 for n = 160.
     - signoff's lock check, which compares the project with the locked specification beside it, passed in
       .ci/run on a clean clone with the fixes of findings P1 to P11. In a clone without the locked copy the
       check reads N/A.
     - covered
   * - A2
     - make test did not build the views, so a rebuilt check had nothing to compare.
     - medium
     - make test builds every view.
     - The rebuilt check of the signoff run, once views exist.
     - not built yet (make:views and the views rows)
   * - A3
     - The area of sa_top was estimated at 150 to 260 um2 against 200 um2.
     - medium
     - The floorplan is set before the sizes are final, and the pair routes over its devices.
     - Sign-off measured sa_in at 115.34 um2 at the example sizes with its tracks beside the devices, and
       at 40.40 um2 with the tracks over the devices, against 36.19 um2 for the kit generator's unrouted
       transistor of the same fingers, and in its ptap ring without taps at 74.92 um2 against 63.95 um2 for
       the kit generator's ringed transistor (benchmatch layout area, section 1).
     - open for sa_top (benchmatch:spec:area)

2. Findings on the output stage, common mode and build order
============================================================

Findings C1 to C5 of the benchmatch design review concern the output stage, the common-mode range, the latch
pairs and the order in which parts are built. They are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - C1
     - Reset pulls both latch outputs high and both inverters low, and a NAND2 SR latch with both inputs low
       sets OUTP and OUTN high, so one sign of every decision never reaches the flip-flop.
     - high
     - Equal inverters on the latch outputs set a NOR2 SR latch, which holds through reset.
     - Run H1 of the schematic sizing (tt at 27 C and ss at -40 C, both ends of the common-mode range, 10
       cycles each): OUTP and OUTN were never both above VDD/2 (highest min(OUTP, OUTN) 0.109 V) and every
       cycle decided right. Run D1 decided right at every point with the latch preset to the opposite state.
     - covered on the schematic. The decision testbench's flip-flop captured the right value at all 12 points
       of the row (bench/decision-1.1, run CI1). The decision testbench of the drawn sa_top is open
       (benchmatch:spec:decision_time).
   * - C2
     - SRAM reads near VDD gave 11.9 mV of offset sigma and 374 fJ, and the sensor's spread moves the common mode
       at every corner, so one nominal common mode hides failures.
     - high
     - The amplifier never sees a common mode above the sensor's range, and every row holds over the whole
       range of each mode, with offset and energy measured at the high end and decision time at both ends.
     - The common-mode study of sa_top sizing, section 10 (runs C1 to C3 of the offset study): the high end
       had the larger energy (by 55 to 58 fJ) and the larger offset sigma at all nine corners and
       temperatures, and the sizing measured offset and energy there and decision time at both ends (runs
       L1 to L4, MC4, MC6, E1 and D1 of design A, CO1 to CO6, CE1 and CD1 of design C). The sram
       testbench's read common mode is not built yet.
     - covered on the schematic. The testbenches of the drawn sa_top are open (benchmatch:spec:offset_sigma,
       benchmatch:spec:energy, benchmatch:spec:decision_time, benchmatch:spec:sram_pattern)
   * - C3
     - With dummies on the source net, ABBAABBA puts every end dummy on X of a cross-coupled nfet pair, and
       shared A|A strips give X 7 strips to Y's 6 (0.55 fF each at w 2.0).
     - high
     - With separate sources each unit is its own island and the dummies tie to the body, never to X or Y.
     - magic/extract-2.3 and 2.4 show equal sa and sb AD, PD and terminal counts and dummies on b for ABBA.
       magic/pairs-3.1 and 3.2 show equal X and Y AD, PD and terminals and dummies on VSS for cross-coupled
       ABBA and ABBAABBA, and pairs-2.1 to 2.4 match the cross-coupled pairs with their schematics. The
       coupling of a separate-source ABBA is not equal (sa to b 0.846 fF against sb to b 0.569 fF,
       coupling-3.2), while ABBABAAB is (coupling-4.3, symmetry-2.3).
     - covered. The latch pairs of sa_top must use a pattern that ends in A on one side and B on the other, or
       two rows.
   * - C4
     - Three units a side in one row cannot share a centroid (a third of a unit apart, about 0.45 mV under the
       stated gradient), so six fingers a side is no common centroid.
     - medium
     - The sizing chooses even unit counts a side, or a two-row pattern whose centroids coincide.
     - The sizes of sa_top sizing, section 1: 4 fingers a side (AB/BA in two rows) for every pair of design
       C, each drawn by layout/area_budget.tcl (runs CA1 to CA3). magic/symmetry-3.1 shows AABBAABB
       failing its centroid, and symmetry-2.2 to 2.4 pass ABBABAAB pairs.
     - covered for the sizes. bm::check symmetry on the drawn sa_top is open (cell:sa_top).
   * - C5
     - Parts were needed before they existed: pfet leaves for the pfet latch pair, a body tie for a pair drawn
       without taps, and the gradient testbench for the AABBAABB fault.
     - medium
     - pfet and ntap leaves come with the dense pair, sa_in keeps its tap strip until its ring is drawn, and
       the fault's gradient half comes with the gradient testbench.
     - A part is built only after the parts it uses, and enters the build with its own tests. magic/leaves-1.4
       lists the committed pfet and ntap leaves.
     - covered for the leaves. The fault's gradient half is open (fault:pattern_aabbaabb).

3. Findings on shared sources, the sensor and decision time
===========================================================

Four more cases concern the sources of a cross-coupled pair, the held sensor input, the common mode of the
decision testbench and the sensor cell (R1 to R4), and the decision study found one in the output latch (S1).
They are listed below in the same form.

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
       tracks that are each other's image, and ties the dummies to the body. X and Y join the matched nets of
       bm::check symmetry.
     - tcl/plan-3.1 to 3.5 (own source nets, congruent routes, equal strip counts, mirror symmetry),
       magic/draw-1.7, 1.8 and 1.12 (clean under Magic's full rules), magic/extract-2.3 and 2.4 (AD, PD and
       terminals of da, db, sa and sb balance, and X and Y stay apart in the extracted netlist).
     - fixed in bm::pair and checked: magic/symmetry-2.3 passes a cross-coupled latch with X and Y.
   * - R2
     - The puf testbench solves each side as an operating point, so a step coupled onto the held input (for
       example 0.2 fF onto 20 fF gives -10 mV) is never seen, yet it would move the ones from 50 % to 45 %.
     - high
     - The full sample, swap, hold and clock sequence runs on a few cells at each corner, and INP minus INN
       before CLK must match the operating-point difference within 1 mV.
     - The puf testbench.
     - not built yet (benchmatch:spec:sensor_sigma)
   * - R3
     - The decision testbench sets no input common mode, so 2 ns could be met near VDD and missed at the
       sensor's 0.86 V, or below it for a cell 2 sigma low.
     - high
     - The decision testbench runs at the solved sensor common mode less its spread and near VDD, and reports
       the slower. A schematic study of a first StrongARM sizing at ss, 1.62 V and -40 C (Decision time against
       input common mode, run R1) gave 671 ps at 0.86 V and 1510 ps at 0.76 V, and run R6 gave 1984 ps at 0.74 V.
       The row holds at 0.86 V with that sizing, but the margin ends within the sensor's spread, and a
       low-threshold pair (run R8) gave 635 ps at 0.76 V.
     - The decision testbench, and the sizing of sa_top.
     - covered on the schematic. The decision testbench solves both ends of the range in its run, and in run
       CI1 the slowest point was 1.487 ns at ss, -40 C and the low end (0.772 V). The row on the drawn sa_top is
       open (benchmatch:spec:decision_time)
   * - R4
     - Every device of sensor6t is 0.42/0.15 um, so pull-down and access devices are equally strong and a
       mismatched cell may lose its bit when read, while the sram testbench runs without mismatch.
     - high
     - The pull-downs of sensor6t are drawn at 0.55 um or more, and the sram testbench gets fixed-seed mismatch
       runs and a read and write margin Monte Carlo of the extracted cell. A schematic study (Read and write
       margins of the 6T sensor cell, 512 samples at sf_mm and 125 C) gave a read noise margin of 0.156 V mean
       and 34.6 mV sigma at 0.42 um, which is -0.051 V at 6 sigma, and +0.043 V at 0.55 um. No read flipped a
       cell in 512 samples, because the shortfall lies near 4.6 sigma.
     - The sensor cell and the sram testbench.
     - not built yet (leaf:sensor6t, benchmatch:spec:sram_pattern)
   * - S1
     - The NAND2 SR latch loads the two latch outputs unequally, depending on the state it holds, which acts
       as 1 to 2 mV of offset. The decision study decided wrongly at 1 mV at tt near VDD and right at 2 mV (runs
       R2 and R4), and right at 1 mV with equal inverter loads (run R5).
     - high
     - The latch outputs drive equal loads in either held state (an inverter on each), and the decision
       testbench presets the opposite state and checks the flip-flop's D.
     - The sa_top schematic and the decision testbench (bench/decision-1.1).
     - covered on the schematic. In run CI1 every point decided right after the opposite preset and the
       flip-flop captured it. The drawn sa_top is open (cell:sa_top, benchmatch:spec:decision_time)

The sram study also found that the kit's sf_mm section, and not fs_mm, holds the fast nfet and slow pfet
that make the worst read. The specification's corners are tt, ss and ff only, so the corner crossings must
include sf for the cell (study:corner_crossings).

4. Findings of interactive use
==============================

The faults below were found in interactive use of bm::pair in Magic and in the text of the package and its
documents. They are listed in the same form, except for the text corrections, which have no test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - P1
     - bm::pair with -w 1e9 was accepted, and Magic died with signal 11.
     - high
     - Upper limits on -w (100 um, by the estimated poly delay of a gate contacted at one end), -l (20 um, the
       model bins), -nf (128) and -dummies (8), each given with its reason in the README, and on the reach of
       the end taps (D2 below). A number is read as a plain decimal, so nan, inf and hexadecimal are refused
       too.
     - tcl/settings-2.14 to 2.25 (each limit and one step past it), magic/draw-1.13 and 1.14 (every limit drawn
       clean), draw-2.1 to 2.16 (refusals leave no cell).
     - fixed
   * - P2
     - A second call with the same name returned the name but did not save, because Magic renames a cell that
       is saved under a path, and it stopped at a prompt.
     - high
     - A cell is saved from inside its folder under its own name.
     - magic/draw-1.11 (the file and memory both hold the second drawing).
     - fixed
   * - P3
     - A second call on a cell placed in a parent failed, and its clean-up deleted the good file the parent used.
     - high
     - A placed cell is refused before anything is drawn. Every call runs as one transaction that puts back the
       files it named and reads a replaced cell back when it fails.
     - magic/replace-1.1 and 1.2 (refused, files and placed cell unchanged), replace-2.1 and 2.2 (a failure
       planted in the save puts every file and the old cell back, and new leaves are removed).
     - fixed
   * - P4
     - A pair named after one of its own leaves returned success while Magic reported a circular structure.
     - medium
     - A name equal to one of its leaves, or to a committed leaf, is refused.
     - tcl/settings-4.13 to 4.15, magic/replace-3.1.
     - fixed
   * - P5
     - A saved cell recorded its leaves relative to where Magic was started, and reopened elsewhere without them.
     - high
     - Every child folder is written relative to the saved file, and leaves are read from their files by path.
     - magic/folders-2.1 and 2.2 (a fresh Magic started in another folder finds every leaf), folders-2.3 (a
       deleted leaf is seen). make test prints no "New path does not exist" line.
     - fixed
   * - P6
     - An interactive bm::pair wrote build/mag/sa_in.mag, the file that signoff judges.
     - high
     - Entered under O2 above.
     - magic/folders-1.1.
     - fixed
   * - P7
     - Leaves drawn on demand were reused after their drawing code changed.
     - medium
     - Each leaf carries a digest of its drawing. A stale leaf in the build folder is drawn again, and a stale
       committed leaf is refused until make leaves redraws it.
     - magic/leaves-2.1 and 2.2.
     - fixed
   * - P8
     - The README described parts that are not built, and documents pointed to the order of work instead of
       to parts.
     - medium
     - The README describes what is built and sends the reader to signoff/pending. Documents name parts, rows
       and runs.
     - None, a text correction.
     - fixed
   * - P9
     - The package said that da and db see the same neighbours, but the extracted couplings differ (ga-b
       4.475 fF against gb-b 4.588 fF, da-gb 0.066 fF against db-ga 0.081 fF).
     - high
     - The text is corrected. The coupling test compares every pair within 0.01 fF. The tracks now run over
       the devices, with B flipped, so the row maps onto itself upside down with A and B exchanged.
     - magic/coupling-1.2 to 4.3. The drains of sa_in agree within 0.002 fF, and ABBABAAB and ABBA/BAAB agree
       on every pair. sa_in, a common-source ABBA and a separate-source ABBA remain listed misses, because
       they end in A at both row ends (D1 below).
     - open for rows that end in the same letter (api:bm::pair)
   * - P10
     - Rules that were never read, licon.14 given as 210 nm where the kit's deck has 190 nm, unused parameters,
       a Makefile recipe written twice, tests that depended on earlier tests' state.
     - low
     - gate_contact_bottom is derived from licon.14, li.3 and licon.8 (the poly bar's enclosure binds at
       210 nm). The rest was tidied.
     - tcl/plan-4.1 to 4.3 and magic/leaves-1.1 (the derived leaves are the committed ones).
     - fixed
   * - P11
     - The design review table claimed the lock check of every run, and lacked findings C1 to C5.
     - low
     - A1 names the run in which the lock check passed, and C1 to C5 are in the table.
     - None, a text correction.
     - fixed

Magic 8.3.629 crashed with signal 11 in a drc catchup of the drawing suite.
gdb showed the cell refused_folder, deleted after the failed call of magic/draw-2.10, still on Magic's pending
DRC list. bm::draw::forget and the suites' forget_all now finish pending DRC work before they delete a cell,
and the suite passes. A smaller script of the same calls did not crash, so the case has no test of its own.

5. Findings of the dense pair
=============================

Drawing the pair over its devices, in pfet and cross-coupled forms, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - D1
     - A row that ends in A at both ends (ABBAABBA, ABBA) puts only A's gates beside the dummies and taps.
       sa_in with its tap columns had ga to s 0.560 fF against gb to s 0.486 fF, and a separate-source ABBA has sa to b 0.846 fF
       against sb to b 0.569 fF, which on the latch's X and Y would be several mV by the 25 mV per fF of O1.
     - high
     - No drawing of such a row maps A onto B. Three dummy forms were tried on sa_in, in trial copies of the
       package that were not kept: bars at both ends
       (ga to s 0.074 fF over gb to s, b to ga 0.010 fF over b to gb), the dummy next to the pattern
       with its bar below the row only (0.003 and 0.051 fF), and dummies tied to the gates on islands of their own (0 and 0.027 fF).
       None met 0.01 fF on every pair, so the dummies stay on the source net. Rows that end in A on one side
       and B on the other, or two rows such as ABBA/BAAB, map onto themselves and balance exactly.
     - magic/coupling-1.2 to 3.2 (listed misses), coupling-4.1 to 4.3 and symmetry-2.1 to 2.4 (pass).
     - open (api:bm::pair). The sizing of sa_top chooses balanced patterns.
   * - D2
     - Taps at the row ends reach only so far, and Magic's LU.2 check failed a row whose middle lay 14.93 um
       from a tap contact.
     - medium
     - -tap ends refuses a row that would reach more than 14.85 um (LU.2 passed at 14.84 um), and names more
       rows or -tap none inside a ring.
     - tcl/settings-5.1 to 5.4, magic/draw-1.15 and 1.16.
     - fixed
   * - D3
     - The mirrored-finger figure required every A to land on an A, which a balanced pattern such as ABBABAAB
       does not do (its mirror maps A onto B).
     - medium
     - The figure accepts either mapping, every A onto an A or every A onto a B, so long as one holds for every
       finger. AABBAABB maps A onto B too, and fails its centroid instead.
     - tcl/check-6.1 to 6.10, magic/symmetry-2.2 and 3.1.
     - fixed

6. Findings on mirrors, rings, sessions and files
=================================================

Drawing with the landed package in a Magic session started in an empty folder, on inputs its tests did not
use, found the faults below. Each has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - K1
     - bm::check symmetry refused every mirror of equal counts that bm::mirror draws (2:2 BAAB, AB/BA, ABBA)
       with "group m22 maps net ref onto both ref and out". An AB/BA mirror also labelled its port ref on a
       spine that joined no track, so its reference drain was extracted unlabelled.
     - high
     - A net that is the same terminal of both halves (a mirror's gate and source) is common to the group. A
       mirror's drains are compared by their extracted area, perimeter and terminal count, and a one-row
       mirror's wire against its own mirror image. The capacitance figure, and the wire figure of a two-row
       mirror, print "not compared" with the reason, because ref carries every gate and out none. Only spines
       that join tracks are labelled. An AABB mirror still fails its centroid.
     - tcl/check-4.7 and 4.8, magic/symmetry-8.1 to 8.5.
     - fixed
   * - K2
     - bm::mirror refused -ratio 1:1, the commonest mirror, and 1:3, because two odd counts have no centroid
       in one row.
     - high
     - Such a ratio is drawn at twice its counts (1:1 as BAAB, 1:3 as 2:6 in BABBBBAB), the call says so on one
       line, and every mirror keeps what was drawn in its property ratio. An explicit pattern may hold any
       multiple of the ratio. The README lists what each ratio draws.
     - magic/mirror-1.2, 1.3 and 1.8 to 1.11.
     - fixed
   * - K3
     - After select, delete and save of one ring edge, bm::check ring answered only that the ring record was
       older than its layout. bm::guardring also ignored such a record and could draw a second ring of a type,
       a redraw dropped the ring without a word, and after a check Magic renamed the caller's leaves to NAME__0.
     - high
     - The ring check and bm::guardring read the record and log whatever their age, and the check judges the
       layout as it stands, with a figure for the layout's own transistors. A cell drawn again by bm::pair or
       bm::mirror says in one line that it lost its ring and which call draws it again. The flat copy of a
       check uses the leaves that Magic holds already.
     - magic/rings-2.9 and 2.12 to 2.14, tcl/rings-5.9.
     - fixed
   * - K4
     - Every command left the caller's Magic changed: DRC off, snap and units internal, the box moved and the
       drawn cell in the window, and every call printed Magic's snap deprecation warning.
     - medium
     - Each command saves the DRC state and style, units, snap, box and window cell, and puts them back on
       success and on refusal. The units are set before the snap, so Magic prints no warning.
     - magic/state-1.1 to 1.5 and state-2.1.
     - fixed
   * - K5
     - A cell's committed leaves are named by a path into the clone, so the cell breaks in a Magic without the
       package when either folder moves. Scratch folders of the checks were left in the user's folder.
     - medium
     - bm::bundle copies every cell that a cell places beside it and drops the folders from its use lines.
       The README lists every file a command writes.
     - tcl/bundle-1.1 to 2.5, magic/folders-3.1 and 3.2.
     - fixed
   * - K6
     - A listed miss hid a failure of another kind: coupling-1.2 once failed by an error while it was listed.
     - high
     - Each listed miss names the text its result must show. A listed case that errors, or fails with another
       result, fails the run, and so does a listing without that text.
     - tcl/runner-1.3 and 1.8 to 1.11.
     - fixed
   * - K7
     - Leaves drawn into a build folder were saved with timestamp 1 while their parents recorded Magic's own
       time, so every reread printed "Timestamp mismatches found in these cells".
     - low
     - Every leaf's timestamp is made from the digest of its drawing and set in memory before the save, so the
       file, the cell in memory and each parent's record agree, a leaf drawn again in another folder reads the
       same, and make leaves still redraws the same file. Magic's own save times were tried first: they cured
       one folder, but a leaf drawn again elsewhere got another time and the mismatch came back.
     - magic/folders-2.4 and 2.5.
     - fixed

7. Findings of the amplifier's layout commands
==============================================

Drawing the parts that sa_top needs beyond the matched pairs, and judging a cell made of other cells, found the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - V1
     - A cell made of other cells had no position log, so bm::check symmetry could not judge the amplifier
       as a whole, and no figure held its matched groups to one axis.
     - high
     - bm::place places a cell into a parent with its net map and group, and bm::positions writes the
       parent's log again from the saved layout. The check relabels the children's ports in the flat copy,
       so wire, device and capacitance figures are taken on whole nets, and an axis figure holds every
       group's centre line to the parent's within 0.001 um.
     - tcl/parent-1.1 to 6.5, magic/parent-1.1 to 4.9 (a jog on LN fails 1.3, a child 0.05 um off the axis
       fails 1.4).
     - fixed for parents of pairs and mirrors; sa_top open (cell:sa_top)
   * - V2
     - A bm::pair of two or more rows has the spines of its common nets (its source, and its body when tied)
       at its left end only, so a parent that places it is not mirrored there. The parent of parent-1.1
       already differs by 0.0067 fF (LN to X against LP to Y) of the 0.01 fF allowed.
     - medium
     - None yet. Routing near those spines in sa_top may fail the capacitance figure, which the check will
       show on sa_top itself.
     - magic/parent-1.1 (figure printed).
     - open (cell:sa_top)
   * - V3
     - The tail, reset pfets, clock buffer, output inverters and NOR2 latch of design C are single fingers,
       which the two-finger unit leaf cannot draw.
     - high
     - A one-finger leaf (DEV_wW_lL_finger) drawn by the package, and bm::device and bm::row, which draw one
       transistor of 1 to 16 fingers or a row of 1 to 8 gates on one diffusion.
     - magic/device-1.1 to 1.13 and 3.3 (DRC and extraction against hand schematics), device-2.1 to 2.3
       (wrong sizes fail to match), tcl/settings-8.1 to 9.9.
     - fixed
   * - V4
     - In a row of several gate nets, contacts of two nets side by side at l 0.15 um break poly.2 and li.3.
     - medium
     - Gate contacts alternate sides, and a net left between two others on one side is refused on -gates
       below l 0.22 um.
     - tcl/settings-9.8, magic/device-1.12.
     - fixed
   * - V5
     - Below l 0.52 um a gate contact blocks the metal1 straps of the strips on both sides of its finger.
     - medium
     - Those strips use tracks over the diffusion, and a row that needs more of them than w holds is refused
       on -w (the NOR2 nfets at w 0.42 um with -tap none).
     - tcl/settings-9.3, 9.4 and 9.9, magic/device-1.13.
     - fixed
   * - V6
     - The log reader of the checks took only A, B and D devices, so a parent holding single devices was
       refused.
     - medium
     - Single devices are logged as S1 to Sk with role single, and the reader takes them.
     - tcl/check-1.11, magic/device-4.1.
     - fixed
   * - V7
     - bm::positions refused any parent that held a guard ring, because the ring pieces have no log.
     - medium
     - A parent's log leaves out the ring's pieces.
     - magic/sa_top-2.2, symmetry-5.sa_top and session-3.1 (no test of its own yet).
     - covered
   * - V8
     - sa_top fails the capacitance figure of bm::check symmetry by 22 couplings (the first CLK to LN 0.0142 fF
       against CLK to LP 0). bm::pair is symmetric under a half turn, with A's gate track above each row and
       B's below, not about the vertical axis, so INP's track lies under the latch's LP track (INP to LP
       0.347 fF against INN to LN 0.006 fF). Common-net spines at the left end only add LN to VDD 4.21 fF
       against LP to VDD 3.92 fF.
     - high
     - None yet. Meeting 0.01 fF needs a pair drawn mirror-symmetric about its vertical axis, and spines at
       both ends, not only other routing in sa_top.
     - magic/sa_top-2.3 (listed miss), session-1.6 (listed miss).
     - open (cell:sa_top)
   * - V9
     - The clock must reach the tail and the four resets by one symmetric tree.
     - medium
     - CLKI runs from the clock buffer down the axis in metal3 to the tail, with one branch to both reset rows.
       The reset group's wire and device figures pass, but CLKI to LN and CLKI to LP differ (1.187 against
       1.236 fF), which V8 counts.
     - magic/sa_top-2.3 (listed miss).
     - open (cell:sa_top)
   * - V10
     - A latch output wire lengthened by a drawn jog must be caught.
     - high
     - The planted fault latch_output_wire adds a 0.4 um metal3 jog on LN in layout/sa_top.tcl, and the wire
       figure of bm::check symmetry catches it (LN 3.0515 against LP 2.9155 um2 of metal3).
     - magic/sa_top-2.2, the fault entry latch_output_wire of sign-off.
     - covered
   * - V11
     - Design C, sized on the schematic, fails once drawn: X and Y carry 19.85 fF of wiring (18.1 fF inside the
       pair cells) and LP and LN 15.8 fF, so the extracted sa_top makes no decision at 1 mV at ss, 1.62 V, and
       takes 465.1 fJ with 4 of 8 decisions wrong. The drawn area is 409.34 um2 against 200 um2.
     - high
     - None yet. The sizing must carry the drawn wiring load, and the floorplan of seven rows on the axis must
       shrink.
     - sa_top extracted against its schematic (study); benchmatch layout area, section 3.
     - open (benchmatch:spec:area, benchmatch:spec:energy, cell:sa_top)
   * - V12
     - At a 5 ns clock the extracted sa_top keeps its last decision at ss; resets pump sensor-driven inputs
       above VDD.
     - high
     - README states both conditions.
     - Run D2, sa_top extracted against its schematic; pumping not run.
     - open (benchmatch:spec:decision_time, stretch:kickback)

8. Findings of the review of the energy floor
=============================================

The sizing's conclusion that energy and offset cannot both be met, and the floor of about 267 fJ that a
schematic probe put on it, were reviewed (benchmatch design review, review of the energy floor after the
sizing). The floor and the three findings are listed below in the same form, each with the run of design C
that answers it (sa_top sizing).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30 12

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - Floor
     - Design A met offset and decision time at 454.5 fJ, and the probe put the floor near 267 fJ, above the
       250 fJ limit, from the input pair's inversion charge at the gate area that the offset needs.
     - high
     - The pair's energy is given against its sigma from the kit's mismatch constant, the size factor of the
       finger drawn and Cox, and design C is sized to the offset target with the rest of the circuit as small
       as the decision time and the outputs allow.
     - sa_top sizing, sections 6.2 and 6.5: E sigma^2 of the pair is 773 to 826 fJ mV2 by formula and 679 to
       723 fJ mV2 by runs CW1 to CW3 and CP1 to CP3. Design C takes 239.8 fJ (run CE1) at 3.109 mV (run
       CO6), whose parts run alone put the expected sigma at 3.31 mV. By the 200-seed figures the target
       is reached near 4 x w 4.3 at about 230 fJ with no margin, interpolated between runs CW1 and CW2,
       because a smaller pair also lowers the gain ahead of the latch.
     - open for the 200 fJ target and for the drawn sa_top (benchmatch:spec:energy). The schematic is
       inside the 250 fJ limit by less than the junction charge that extraction will add.
   * - E1
     - The floor took the mismatch constant of one finger size as fixed, while the kit's size factor falls
       as a finger widens.
     - high
     - The floor uses the factor of the finger drawn, and the input pair has the fewest and widest fingers
       that still form a centroid, two units a side.
     - sa_top sizing, sections 3 and 6.2: F is 1.276 at w 4.6 l 0.3, and 200 samples of the pair alone gave
       2.488 mV against 2.577 mV by formula (run CP2), 3 to 4 % under at all three areas (CP1 to CP3).
     - covered on the schematic
   * - E2
     - Fewer, wider fingers beat the probe's best point, but neither wide-finger point was run in Monte
       Carlo or at the ss high end.
     - high
     - Design C starts from the drawable wide-finger point (4 x w 5.27 l 0.25, AB/BA) and shrinks toward the
       offset target.
     - sa_top sizing, sections 3, 4 and 7.4: the wide-finger point reproduced at 271.5 fJ and 1500 ps (run
       CX1). Design C's 200-sample offset is 2.794 to 3.109 mV at the six conditions (CO1 to CO6), and its
       decision at the ss high end takes 763 to 996 ps (CD1).
     - covered on the schematic. The drawn sa_top is open (cell:sa_top).
   * - E3
     - The energy condition (high end, 1 mV, alternating signs) is stricter than the row's tt, 1.8 V and
       27 C, and its price was not known.
     - medium
     - The row is judged at that condition, and the record gives the figure at the nominal sensor level, at
       a repeated sign and at a larger overdrive. No requirement is eased.
     - sa_top sizing, section 6.4: 239.8 fJ at the row's condition (CE1), 220.6 fJ at the sensor level
       (CE4), 231.1 fJ at a repeated sign (CE7), 211.9 fJ at both (CE8) and 233.4 fJ at 10 mV (CE9).
     - covered on the schematic. The energy testbench of the drawn sa_top is open (benchmatch:spec:energy).
   * - Y1
     - bm::budget's decision time was about 2.1 times short of design C's runs and its offset 36 % high at
       ff and 125 C, because its device figures came from the long-channel bin (an input threshold of 0.59 V
       where the kit's model gives 0.71 V).
     - high
     - Currents, gm and thresholds come from ngspice operating points of single fingers under the kit's
       models at the bias of each phase, the pair sigma uses the size factor of the finger drawn, and the
       latch pairs are referred through the gain ahead of each. No constant is fitted to the runs.
     - tcl/budget-6 (each condition within 30 %, a budget doubled or halved fails), run B11 of sa_top budgets:
       offset 2.4 to 9.0 % under runs CO1 to CO6, decision 15.5 and 16.9 % under run CD1 at 27 and 125 C.
     - fixed but for Y2
   * - Y2
     - At ss, 1.62 V and -40 C the decision budget is 42.7 % long: both latch pairs sit below threshold at
       their trip, so the gm the regeneration term takes is too small (1025 ps against about 400 ps).
     - medium
     - None yet. The integration terms agree within 5 % of a transient of the point (run B13).
     - tcl/budget-6.decision.-40 (listed miss).
     - open (api:bm::budget)
   * - Y3
     - Run A1 of the area budget was read as design A in one record and the first sizes in another.
     - low
     - A1 is named as a run on the first sizes (version S). Runs B9 and B10 repeat it on design C (259.60 um2,
       as run CA1) and design A (241.29 um2). Schematic versions are named by letter and MD5.
     - sa_top budgets, section 7; sa_top schematic sizing, section 9.
     - fixed

9. Testbenches of sa_top
========================

The offset, decision and energy testbenches were built and cross-checked on the schematic of design A (run
CI1), before sa_top was drawn, and sign-off now runs them on the extracted sa_top. Each testbench is listed below with the finding it answers, its cross-check and the test that runs
it. Tests of tests/bench are named bench/SUITE-N.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30 12

   * - Testbench
     - Method
     - Cross-check
     - Test or run
     - State
   * - offset (benches/offset/offset.sp)
     - Coarse ramp of 2 mV steps over +-30 mV, then fine ramps of 0.1 mV steps over +-1.5 mV up and down
       around the coarse flip, in one transient of 93 cycles of 8 ns, at the sensor level plus 0.117 V solved
       in the same run. A cycle that does not decide, or a flip outside a ramp, is an error (B1, C2).
     - A DC source of +2.00 and -2.00 mV planted at INP moves vos_mv by the same within 0.05 mV.
     - bench/offset-1.1 and 1.2 (both moved by 2.000 mV in run CI1), offset-2.1 (a flip beyond the coarse ramp is
       reported as an error), range-1.1 and 1.2, inputs-1.1 to 1.4.
     - covered on the schematic. Run CI1 gave 2.538 mV at ff and 125 C, the largest of the six. The row on the
       drawn sa_top is open (benchmatch:spec:offset_sigma)
   * - decision (benches/decision/decision.sp)
     - 1 mV of both signs at both ends of the range, the SR latch preset to the opposite state, CLK from a
       source with 50 ps edges through sa_top's buffer, time from CLK at 50 % to the flip-flop's D at VDD/2,
       the slowest of the four. OUTP and OUTN both above VDD/2 is an error (C1, R3, S1).
     - The flip-flop, clocked 2.2 ns into each evaluation, holds the preset and then captures the right value.
     - bench/decision-1.1 (all 12 points of the row), decision-1.2, range-1.1.
     - covered on the schematic. Run CI1 gave 1.487 ns at -40 C. The row on the drawn sa_top is open
       (benchmatch:spec:decision_time)
   * - energy (benches/energy/energy.sp)
     - Integral of v i of VDD and VDD_CLK over 8 decisions of alternating sign at 1 mV, at the high end, with
       a 5 ns clock. A wrong decision is an error (O5, B5).
     - The clock term, the total less the VDD term, within 10 % of C VDD^2 by hand from the gates and driver
       drains on the nodes that VDD_CLK drives.
     - bench/energy-1.1. Planted fault clock_supply_left_out drops VDD_CLK from e_fj and must fail energy-1.1.
     - covered on the schematic. Run CI1 gave 455.8 fJ, which misses the row
       (benchmatch:spec:energy/schematic)
