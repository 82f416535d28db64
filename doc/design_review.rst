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
       4 strips to A's drain. A lumped StrongARM moved about 5 mV for 0.2 fF on one drain node (25 mV per fF),
       which also sets the tolerance of the coupling test (0.01 fF, 0.25 mV).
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
       The first landing still wrote an interactive bm::pair into build/mag, which make then kept because it
       was newer than its sources.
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
     - A block enters the cell list only in the landing that draws it clean.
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
     - covered for what is built. Run CI1 took 23.4 minutes, of which the offset row's 240 runs took 12.4
   * - B2
     - A static 1:2 mirror tail met neither the energy nor the decision time row.
     - high
     - The tail is chosen by a schematic sweep before layout, and sa_tail is signed off on its own.
     - The tail sweep of sa_top sizing, section 4 (run T1): the clocked tail at 2 to 16 fingers took 1324 to
       1710 ps and 433 to 533 fJ, the 1:2 mirror at 25 to 400 uA 1309 to 2016 ps or wrong decisions and 717
       to 5946 fJ. The clocked tail is kept.
     - covered. sa_tail is signed off on its own for drc, lvs and pex, and its extracted ratio is 2.000 at
       equal drain voltages (magic/mirror-2.1).
   * - B3
     - A sigma from 40 samples lies within 0.78 to 1.22 of the true one, so 4 mV had no margin.
     - high
     - Design target 3.3 mV, checked against a recorded 200-sample run.
     - The 200-sample record of sa_top (sa_top offset record, run W1).
     - covered on the schematic. The largest sigma of W1 is 2.633 mV (ff, 125 C), and every 95 % interval
       ends below 3.3 mV. bm::budget holds within 30 % at -40 C only (study:whole_budget_record)
   * - B4
     - The first work steps were larger than three hours.
     - medium
     - Smaller issues of about three hours.
     - None, because it concerns planning and no circuit.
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
     - signoff's lock check passed in the .ci/run of this landing on a clean clone, which compares the project
       with the locked specification beside it. In a clone without the locked copy the check reads N/A.
     - covered
   * - A2
     - make test did not build the views, so a rebuilt check had nothing to compare.
     - medium
     - make test builds every view.
     - The rebuilt check of the signoff run, once views exist.
     - not built yet (make:views and the views rows)
   * - A3
     - The plan's area estimate of sa_top was 150 to 260 um2 against 200 um2.
     - medium
     - The floorplan is set before the sizes are final, and the pair routes over its devices.
     - The signoff run of the first landing measured sa_in at 115.34 um2 at the example sizes, with its
       tracks beside the devices. With the tracks over the devices the signoff run of this landing measured
       40.40 um2, against 36.19 um2 for the kit generator's unrouted transistor of the same fingers, and in its
       ptap ring without taps 74.92 um2 against 63.95 um2 for the kit generator's ringed transistor (Layout
       area, section 1).
     - open for sa_top (benchmatch:spec:area)

2. Findings of the second review of the plan
============================================

The review of the plan change after the first landing (benchmatch design review, last section) found five
faults. They are listed below in the same form.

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
     - The common-mode study of sa_top sizing, section 7 (runs C1 to C3 of the offset study): the high end
       had the larger energy (by 55 to 58 fJ) and the larger offset sigma at all nine corners and
       temperatures, and the sizing measured offset and energy there and decision time at both ends (runs
       L1 to L4, MC4, MC6, E1 and D1). The sram testbench's read common mode is not built yet.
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
     - The sizes of sa_top sizing, section 1: 8 fingers a side (ABBABAAB) for the input pair and 4 (AB/BA)
       for the latch pairs, each drawn by layout/area_budget.tcl. magic/symmetry-3.1 shows AABBAABB
       failing its centroid, and symmetry-2.2 to 2.4 pass ABBABAAB pairs.
     - covered for the sizes. bm::check symmetry on the drawn sa_top is open (cell:sa_top).
   * - C5
     - The order of work used parts before they existed: pfet leaves for the pfet latch pair, a body tie for a
       pair drawn without taps, and the gradient testbench for the AABBAABB fault.
     - medium
     - pfet and ntap leaves come with the dense pair, sa_in keeps its tap strip until its ring is drawn, and
       the fault's gradient half comes with the gradient testbench.
     - The order of the issues and each issue's done condition. magic/leaves-1.4 lists the committed pfet and
       ntap leaves.
     - covered for the leaves. The fault's gradient half is open (fault:pattern_aabbaabb).

3. Findings of the project's own reviews
========================================

The project's review of the plan found four more cases (R1 to R4), and the decision study found one in the
output latch (S1). They are listed below in the same form.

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

4. Findings of the review of the first landing
==============================================

The first landing was tried as a new user would and read file by file. The faults found are listed below in
the same form, except for the text corrections, which have no test.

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
     - The README described parts that are not built, and documents named plan steps and sections.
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
     - The design review table claimed the lock check of every run, and lacked the second review's findings.
     - low
     - A1 names the run in which the lock check passed, and C1 to C5 are in the table.
     - None, a text correction.
     - fixed

While these repairs were tested, Magic 8.3.629 crashed with signal 11 in a drc catchup of the drawing suite.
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

6. Testbenches of sa_top
========================

The offset, decision and energy testbenches measure their rows on the schematic of sa_top until its layout
exists. Each testbench is listed below with the finding it answers, its cross-check and the test that runs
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
