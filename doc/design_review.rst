Design review
=============

The plan was put through one round of review before any design work, by
reviewers who had no part in writing it. Each case below was worked with the
kit's rule values, the signoff documentation and small ngspice runs, and was
checked before the plan changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 24 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - A cell placed alone, as signoff's drc places it, breaks three rules.
       With the NWell ending 0.31 um past the top edge, its margin over the
       ntap strip, whose top is at 5.19 um, was 0.16 um where NW.e asks for
       0.24 um. A PMOS gate had 0.18 um of pSD around it where pSD.i asks for
       0.30 um, and the ptap's pSD sat 0.27 um from an NMOS gate where pSD.j
       asks for 0.30 um.
     - high
     - The NWell is extended to 0.39 um past the top edge. pSD spans y = 2.18
       to 4.83 um over the PMOS band, and the NMOS band begins at
       y = 0.63 um.
     - The template check runs on each cell placed alone, and its tests hold
       cases that fail NW.e, pSD.i and pSD.j by a small margin
       (peral/template_check.py and tests/test_template_check.py). Signoff
       drc and abutment.
     - built (template check, and drc and abutment for peral_inv_1,
       peral_a22oi_1 and peral_tap)
   * - DR-2
     - The first-release register file cannot run through stock
       OpenROAD-flow-scripts. The resize step always calls repair_design,
       and repair_design gives up with RSZ-0022 (no buffers found). The
       clock-tree step calls clock_tree_synthesis in any case, and synthesis
       ties constants through hilomap. The first release has neither a
       buffer nor a tie cell. With no routed database, signoff's routed check
       cannot run.
     - high
     - The first release is placed and routed by our OpenROAD script
       (floorplan, endcaps, PDN, placement, routing and GDS merge). The steps
       it leaves out are listed in signoff/pending. When peral_buf_4 and
       peral_tiehl are in the library, the block changes over to our ORFS
       platform.
     - Signoff's routed check on the first-release block.
     - built. The first release was placed and routed by our own script
       until the ORFS platform (block/platform/peral) took over. ORFS now
       runs every step from floorplan to the GDS merge with peral_buf_4,
       peral_tiehl, peral_tap and peral_fill_1, and signoff's routed check
       passes DRC and LVS on its result. The second release has to use the
       row cells that the first-release netlist lacks, which signoff/pending
       lists
   * - DR-3
     - The generators wrote straight into the committed view folders. The
       [[rebuilt]] check therefore had either one file on both sides, which is
       an error, or a build copy that nothing made. A view
       that had gone stale in the repository would pass unnoticed.
     - medium
     - Generators write into build/, signoff's file patterns point there,
       and ``make views`` copies the results into the committed folders.
       There is one [[rebuilt]] entry for each committed folder.
     - Signoff's rebuilt check on each landing.
     - built for spice, lef, lib, verilog and the datasheets (doc/datasheets,
       copied from build/datasheets)
   * - DR-4
     - If the LEF writer reads nothing but the GDS labels, pins come out in
       label order or sorted (A1 A2 B1 B2 VDD VSS Y). The schematic's
       .subckt line has Y A1 A2 B1 B2 VDD VSS, and signoff's lvs reports
       port_order. A LEF pin without DIRECTION counts as an input, and
       liberty then rejects Y.
     - medium
     - Pin shapes come from the GDS. Pin order, DIRECTION and USE come from
       the schematic and the cell description.
     - Signoff lvs (port order) and lef (pins) on each cell. Signoff liberty
       (Y as an output).
     - built for lvs and lef on peral_inv_1, peral_a22oi_1 and peral_tap,
       and for liberty on peral_inv_1 and peral_a22oi_1
   * - DR-5
     - Nothing in the second-release block needs peral_a222oi_1 or
       peral_inv_4, and it has no constant for hilomap. Buffers are present
       only when repair chooses to add them, and the floorplan step can take
       them out again. For each absent cell, signoff's routed check reports
       uses/CELL.
     - high
     - The RTL instantiates each device cell for a real purpose and marks it
       dont_touch. Before signoff runs, a block test looks for each library
       cell in the routed database.
     - That block test and signoff's routed check.
     - not yet built
   * - DR-6
     - Planting the D/GATE swap in the latch description lets Liberty follow
       it, and the characteriser then fails because the swapped latch is
       enabled by its data input and has no setup point. A fault whose build
       fails is scored as not caught, and signoff's faults check would fail
       on each landing.
     - high
     - Building this fault regenerates the latch's schematic and GDS and
       nothing else. Signoff's logic check then finds it against the Verilog
       model, which is left as it was.
     - Signoff's faults check with all three patches planted.
     - built (the dlhq_1_d_gate fault, whose build remakes only the latch's
       schematic and GDS)
   * - DR-7
     - The placer put one NMOS and one PMOS edge in a column only when both
       had the same gate. Cells whose devices are driven by different nets
       in the two bands, such as peral_tiehl or a single clocked inverter
       with GATE_BB on the NMOS and GATE_B on the PMOS, had no legal
       placement.
     - medium
     - A column can now hold one device, or two devices with different
       gates when the poly is cut in the gap. Each cell description lists
       its pairs, and the latch places both clocked inverters as a single
       stage.
     - Placer tests on the tie cell's pairs and on the clocked-inverter
       pair, both placed from stated columns and checked by the verifier
       and the brute force.
     - built (the tie cell's topology is provisional until peral_tiehl is
       designed). The layout builder draws lone-device columns and poly cuts,
       and peral_dlhq_1 is drawn with two cut columns.
   * - DR-8
     - With series reordering, all fifteen functions of the handout have a
       common path. The brute-force comparison would then only ever compare
       zero breaks with zero breaks.
     - low
     - The Euler study also places each function with reordering switched
       off, which costs functions 5 and 10 one break each. It adds cells that
       need breaks whatever the order (the AOI222, the tie cell and the
       clocked-inverter pair).
     - The Euler study and the placer's tests, with and without
       reordering.
     - built
   * - DR-9
     - The first characterisation plan tabulated all side states and ran a
       10-step bisection over a 4 by 4 constraint grid. That comes to about
       10,500 ngspice runs for the two corners, or 34 minutes on 2 cores at
       0.31 s for one batched transient, and CI would need 72 to 80 minutes
       where 60 are allowed. Unless told otherwise, ngspice also occupies
       about two cores.
     - high
     - Only the slowest side state, found at the smallest and largest grid
       points, goes into the tables. The bisection range is set from the D
       to Q delay, ngspice runs single-threaded, and fault builds are not
       characterised. The estimate was then about 13 minutes. Cases 3 and 4
       of the second review change the side-state choice and the bracket.
       For the first two logic cells we tabulate every side state instead,
       with one single-threaded ngspice process per table and a time step
       that follows the load, which the measured time allows.
     - Characterisation time measured on a single pinned core and reported
       with each set of new cells. CI time on a 2-core machine.
     - built. Cells of up to four inputs tabulate every side state,
       peral_a222oi_1 chooses its states at the grid corners, and setup and
       hold come from bracketed searches (measured times in the
       characterisation notes)
   * - DR-10
     - The plan lowered latch leakage by lengthening channels. The kit's
       models show the opposite for NMOS. An NMOS with W = 0.15 um and
       Vgs = 0 draws 23 pA at ss with L = 0.13 um and 255 pA with L = 0.5 um
       (3.1 and 32 pA at tt). Built in the kit's latch topology with
       W = 0.15 um, a latch draws 0.18 nA at ss at minimum length and
       0.47 nA once its keeper and GATE buffers use L = 0.5 um.
     - high
     - NMOS devices stay at minimum length, and leakage is cut by width and
       stacking. Any PMOS length above minimum comes from a DC sweep kept in
       the leakage study.
     - The DC sweep in the leakage study. The dlhq_1 leakage rows
       (dlhq_1_leakage_ratio and dlhq_1_leakage_tenfold) at tt and ss.
     - built for the DC sweep (doc/leakage_study.md) and for peral_dlhq_1,
       whose devices are all at minimum length; the leakage rows wait for
       the latch's bench
   * - DR-11
     - When both bands are drawn to their full height, the only place for a
       gate contact is the 0.62 um gap from y = 2.00 to 2.34 um. Columns
       with contacted gates are 0.51 um apart and do not fit the 0.48 um
       sites.
     - medium
     - The bands are maximum extents and columns are placed off the site
       grid. Cell widths are rounded up to whole sites, and only pin pads must
       reach the access points.
     - The template check's pin access rule. Signoff lef and the routed
       block.
     - built for the pin access rule and signoff lef, not yet built for the
       routed block
   * - DR-12
     - On this machine $PDK points to a different kit by default. The kit's
       .spiceinit then finds no OSDI models and no model library, and all
       ngspice simulations fail. This case came up while DR-10 was being
       checked.
     - medium
     - Each ngspice process is started with PDK=ihp-sg13g2 set in its
       environment.
     - A characteriser test run with $PDK set to another value (nokit) that
       must still simulate.
     - built

One proposed fix for DR-2 was to bring peral_buf_4 and peral_tiehl forward
into the first release. We did not take it because it changes the release
order set in the request, and we use the separate OpenROAD script for the
first release instead.

Second review
-------------

Four more cases were raised later against the plan by reading it, and nothing
was simulated for them. Each case is carried in signoff/pending until the part
it touches (register file block, benches or characteriser) exists, and no
covering test is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 24 16 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - A user drives address, write enable and data from rising-edge flops.
       In the second release peral_dlclkp_1 latches the word enable while CLK
       is low and opens the word's latches at the rising edge. The flops
       change the data at that same edge, and the latches stay open until CLK
       falls, so the word stores the data of the next cycle. In the first
       release the word gates are purely combinational, and a change of
       address while the write clock is high opens the wrong word. A
       testbench that holds its inputs through the whole pulse shows neither
       failure.
     - high, because ordinary use stores wrong data without any error
     - The write data, and in the first release the word enables as well,
       are held in peral_dlhq_1 latches that are open only while CLK is low.
     - The Icarus testbench of the register file changes all write inputs
       just after the rising edge.
     - built in block/regfile/regfile.v and block/regfile/regfile_tb.v. The
       bench passes on the routed netlist with the cells' specify delays, and
       fails on a copy without the input latches
   * - 2
     - A bench that toggles only one input (D with GATE high) never times
       GATE to Q, which runs through the GATE inverters that a
       leakage-driven design narrows. Its power figure leaves out the
       clocked devices switching. For the AOI cells, a bench that times A1
       alone tells nothing about B2. The rows dlhq_1_tpd_ratio and
       dlhq_1_power_ratio then judge the latch on its easiest arc.
     - medium, because the cell works but a limit can pass on a partial
       measurement
     - Each cell's bench times every arc from input to output, on both edges
       and in all side states, and divides the cell's worst delay by the kit
       cell's worst. Power is measured with each input toggling, GATE and CLK
       included.
     - The dlhq_1_tpd_ratio and dlhq_1_power_ratio rows and the matching
       rows of the other cells, at tt and ss.
     - built in peral/bench.py for peral_inv_1, peral_a22oi_1 and
       peral_dlhq_1. The latch's worst arc is GATE to Q, and its delay row
       misses (1.73 at tt, 1.84 at ss)
   * - 3
     - One tabulated side state cannot be the slowest for both output edges.
       For peral_a222oi_1, A1 to Y at 2.5 ns slew and light load, Y falls
       latest with B and C low and rises latest with one PMOS on in each
       pair. The gap is about 100 ps, which is what a 30 mV shift in
       switching threshold gives on a 4.17 ns ramp. The two extreme grid
       points also miss slow slew with light load.
     - medium, because Liberty is optimistic by about 100 ps on one edge at
       slow slews
     - The slowest state is chosen separately for rise and fall at all four
       corners of the grid. All states that win at any corner are
       tabulated, and the larger delay is kept at each point.
     - A characteriser test with different slowest states for rise and fall,
       in both orders. The A1 to Y arc of peral_a222oi_1 at 2.5 ns slew and
       light load.
     - built. Cells of up to four inputs take the slowest state at every
       grid point and for each edge. peral_a222oi_1 ranks its nine states
       per input at the four grid corners and tabulates each corner's
       winners. At 1.263 ns and 1 fF its A1 arc rises latest with one PMOS
       on in each other pair and falls latest with B and C low, 22 and 7
       percent apart from the fastest state, and a test checks the Liberty
       there against all nine states (tests/test_characterise.py)
   * - 4
     - The 64 ps bisection range, placed from the D to Q delay measured with
       GATE already high, misses the boundary at slow GATE slews. At 2.5 ns
       slew the latch closes about 208 ps from the reference time if the
       GATE inverter switches 5 percent of the supply away from the
       midpoint. A bisection with a fixed number of steps then reports a
       value near one end of the range, more than 100 ps wrong.
     - high, because setup and hold in Liberty can be wrong by more than
       100 ps without any error
     - Both ends of the range are simulated first. The range is widened, up
       to a fixed number of times, until one end captures and the other
       fails, and is then halved down to 2 ps. If no bracket is found, the
       characteriser stops with an error.
     - A characteriser test with the boundary outside the first range, and
       one with no bracket, which must fail.
     - built in peral.sequential, which widens the range up to four times
       and then stops with an error; tests hold a boundary found by the last
       widening and one just beyond it, which fails

Review of the changed plan
--------------------------

The plan was changed for the four cases above and gained a section on the
storage latch. One reviewer who had no part in the change read the request,
the changed plan and OpenSTA's clock gating code, and reported the five cases
below, each checked against the plan before it changed. The latch's leakage
row now binds the hold states, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-13
     - With ideal clocks OpenSTA puts the CLK edge at every latch GATE at
       time zero, so the falling-edge race between a word gate closing and
       new WDATA_l arriving is reported better by exactly the word gate's
       delay. At ss, with 260 ps of GATE to Q and wire, a 180 ps word gate
       and 120 ps of hold, the block fails by 40 ps while OpenSTA reports
       +140 ps.
     - high
     - The block is timed with set_propagated_clock, since it has no clock
       tree. A miss at the falling edge is fixed by delaying WDATA_l on its
       way to the storage latches.
     - A planted patch on a copy of the routed netlist (extra inverters in
       one word line) that must give negative hold slack at ss.
     - built. The storage latches' hold slack at the falling edge was 0.210 ns
       at tt and 0.368 ns at ss with the first latch, and is 0.224 ns and
       0.366 ns with the resized one. The planted patch (tests/faults/
       word_line_delay.patch) needs twelve inverters in word line 1, since
       the two that the plan named add less than that slack, and gives
       -0.106 ns at ss. The same copy with ideal clocks reports no hold
       violation (tests/test_block_faults.py)
   * - DR-14
     - The input latches close through the CLK inverter after CLK rises, so
       an input that changes within that delay plus the latch's hold is
       taken in the current cycle. Without a minimum input delay the path is
       unconstrained, and a hold slack of at least zero holds vacuously.
       Delaying the input latches' GATE to fix DR-13 would widen the window.
     - high
     - A minimum input delay on WE, WADDR and WDATA from the fastest CLK to
       Q of the kit's sg13g2_dfrbpq_1 at that corner, less 50 ps of skew,
       with its source written in the SDC. The input latches' closing edge
       is not moved later. DR-18 moves it earlier.
     - The regfile_hold_slack row at tt and ss.
     - built. The row failed at first (-0.119 ns at tt, -0.195 ns at ss, at
       the input latches) and is met after DR-18's fix
   * - DR-15
     - OpenSTA infers a clock gating check only on AND and OR cells. An
       AOI22 used as a word gate is neither, so the decode path, which has
       only the low half of the period, and an enable that moves while CLK
       is high are both unchecked at any period.
     - medium
     - set_data_check setup and hold on each word gate's enable pins
       against CLK.
     - A planted extra inverter pair in one decode line that must give
       negative gating setup at a stated short period.
     - built. With the resized latch the word gates' setup check has
       4.267 ns of slack at tt and 3.816 ns at ss at 10 ns. The planted pair
       (tests/faults/decode_delay.patch, on select[1]) takes 109 ps of it
       at ss, and at a 2.48 ns period the word gates' setup slack is
       positive without it (0.056 ns) and negative with it (-0.053 ns)
       (tests/test_block_faults.py). With the first latch the period was
       2.87 ns
   * - DR-16
     - Tabulating every sensitizing state per output edge and a bracketed
       search of about ten runs a point bring the full library to about
       3,000 points a corner plus 294 for each state kept for
       peral_a222oi_1, which is 18 to 27 minutes of characterisation and 48
       to 57 minutes of CI on two cores, against the plan's 45. The first
       estimate's own base did not reproduce either (10,500 runs at 0.31 s
       on two cores is 27 minutes, not 34).
     - medium
     - A secant search inside the bracket, state selection at the grid
       corners for wide cells, and characterisation and CI times measured on
       two pinned cores by every issue that adds a cell. The grid is reduced
       before a cell is added if CI passes 45 minutes.
     - The times reported with each issue.
     - in force for the cells built so far. The latch's and the clock
       gate's searches took about 12 runs, not about five, because Q's final
       level is close to a step function of the offset and most steps are
       bisections. With 3 by 3 tables, warm starts and a constraint run's
       step set by its slower ramp they take 10.4 to 11.4, and the two
       sequential cells take 380.9 s and 452.1 s on one pinned core, against
       867.9 s and 1258.1 s (doc/characterisation.md). peral_a222oi_1 ranks
       its 54 side states at the grid corners with four times the table
       step and tabulates 12 (tt) and 10 (ss) of them
   * - DR-17
     - With GATE high the stored value equals D, so two of the eight
       combinations of GATE, D and stored value cannot be held, and a
       characteriser and an independent bench that both settle into the
       reachable state agree by construction. A mean over all states also
       gives the transparent states half the weight. A latch whose hold
       states leak 1.2 times the kit's and whose transparent states leak half
       as much has a mean ratio of 0.85 and passes while being worse in
       standby.
     - medium
     - Liberty carries six states. The bench's latch leakage figure is the
       mean of the four hold states, and the locked row says so.
     - The dlhq_1_leakage_ratio and dlhq_1_leakage_tenfold rows. The
       independent leakage bench on the six states. The leakage study already
       reports each of the four hold states of the schematic candidates
       beside sg13g2_dlhq_1's.
     - row locked; the leakage study reports the four hold states of the
       extracted peral_dlhq_1 beside sg13g2_dlhq_1's. Liberty carries the six
       states, written by a transient, and the independent leakage bench
       holds each by a DC point from .nodeset on the storage nodes and
       agrees within 2 percent. The dlhq_1 bench prints the four-state mean
       as leakage_pw (ratio 0.290 at tt, 0.253 at ss) and the six-state mean
       for information

Review of the register file's write timing
------------------------------------------

The routed register file missed the regfile_hold_slack row at its input
latches, and the fix changed the circuit and one line of the plan. A separate
review run with no part in the change read the request, the plan, the change
and the timing logs, reran OpenSTA with a CLK transition, derates, other
periods and extra word-line inverters, and simulated the word gate with its
clock pins tied in ngspice. It found no failing case in the falling-edge race,
the word gate checks or the decode, and reported the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-18
     - One peral_inv_1 drove the GATE of the seven input latches and the
       clock pins of the four word gates (15 pins, 47 fF). The input
       latches closed 0.148 ns after CLK rose at tt, and with 0.075 ns of
       hold they needed the write inputs to hold for 0.223 ns, against the
       minimum input delay of 0.104 ns. Hold slack was -0.119 ns at tt and
       -0.195 ns at ss. Delay on the inputs alone needs about eight
       peral_inv_1 an input (56 cells and about 40 percent more standby
       leakage), because the clock net grows with the block: four gave
       -0.016 and -0.028 ns, six gave -0.002 and -0.014 ns.
     - high
     - The input latches get a CLK inverter of their own and the word gates
       another, and each write input passes through an inverter pair. This
       moves the input latches' closing edge earlier, which the plan's fix
       for DR-14 ruled out, since that rule was written against a later
       edge, which widens the window. The earlier edge also opens the input
       latches earlier, so the falling-edge race of DR-13 loses margin
       (0.257 to 0.210 ns at tt, 0.449 to 0.368 ns at ss).
     - The regfile_hold_slack and regfile_setup_slack rows at tt and ss, and
       the storage latches' hold slack in the same run.
     - met. Hold slack 0.052 ns at tt and 0.106 ns at ss with the first
       latch, and 0.143 ns and 0.249 ns with the resized one, which become
       0.140 ns and 0.241 ns with its 3 by 3 constraint tables. With the
       first latch and derates the falling-edge race failed only past about
       29 percent at tt and 31 percent at ss
   * - DR-19
     - The SDC set no transition on CLK, so the CLK inverter was timed at
       zero input slew, below the Liberty's first index. With a CLK
       transition of 0.15 ns at the block and the flops' CLK to Q held at
       its fastest, the input latches' hold slack is -0.013 ns at tt.
     - medium
     - The SDC takes CLK's transition (0.0186 ns) and the write inputs'
       (sg13g2_dfrbpq_1's Q fall_transition) at the same table point as the
       minimum input delay. A slower CLK also slows the flops' CLK to Q,
       about 45 ps at 0.12 ns of transition, which the constraint does not
       credit.
     - The regfile_hold_slack row at tt and ss.
     - met at the stated transitions (figures as DR-18)

Review of the latch resize and the second release
-------------------------------------------------

One reviewer, given the request and the plan as changed for the latch resize
and the second release, worked the new parts through by reading, four short
DC operating points with the kit's ss models and a replay of the search rules
on the first latch's constraint tables. The latch resize brings DR-21,
DR-22 and a report for DR-23.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-20
     - In the second release peral_inv_4 drove each word's gated clock to
       its storage latches. GCLK = CLK & EN is high only while the word is
       written, so its inverse opens every unwritten word for the whole
       high phase. After a write of 0x5 to word 0 and 0xA to word 1, a
       read of word 0 returns 0xA. The plan also moved the falling-edge race
       onto the clock gate's hold, which a latch_posedge gate checks at the
       rising edge.
     - high
     - GCLK drives the four storage latch GATE pins of its word directly
       (about 6 fF), and peral_inv_4 becomes the CLK inverter of the input
       latches. The falling-edge race stays the storage latches' hold at the
       fall of GCLK, with the planted word-line patch on it.
     - block/regfile/regfile_tb.v writes 0x5 to word 0 and 0xA to word 1
       in consecutive cycles, then the reverse, and reads and searches
       every word after each pair (`make regfile-test` on the routed
       netlist with specify delays, 351 checks). tests/test_regfile_tb.py
       plants an inverter between word 0's clock gate and its latches,
       which the testbench must catch. tests/test_block_faults.py puts sixteen
       inverters on word 1's GCLK in a copy of the routed netlist: the
       storage latches' hold at ss is -0.215 ns with propagated clocks and
       0.570 ns with ideal ones.
     - closed. In the second-release block from `make block`, the storage
       latches' hold at the fall of GCLK is 0.299 ns at tt and 0.513 ns at
       ss, and OpenSTA times each clock gate's GATE against the rising CLK
       edge from peral_dlclkp_1's Liberty.
   * - DR-21
     - The device groups sized the closing-edge GATE devices (MP0, MN1)
       for leakage, but with GATE low both are on. The off devices are MN0
       and MP1, which the plan sized for delay alone. Doubling them to
       0.60 um adds about 127 pA at ss to every hold state (mean 428 to
       about 555 pA, 0.26 to 0.33 of the kit's). Both clock devices of the
       input clocked inverter are off in hold, not one.
     - medium
     - MN0 and MP1 are sized by the worst arc and the hold leakage at ss
       together, and the single GATE inverter form is weighed as the way to
       drop an off device. MP0 and MN1 are sized by the closing edge's
       setup and hold only.
     - The leakage study's drawn candidates, with the worst arc and the
       hold leakage of each at tt and ss, and the dlhq_1 rows.
     - met by the latch resize. The drawn candidates weigh MN0 and MP1 at
       0.45 um against one GATE inverter, which drops MP1 and is chosen.
       MN0 and MP0 stay at 0.30 um. The latch's worst arc is 1.38 times the
       kit's at tt and 1.43 at ss, and its hold leakage 0.146 and 0.144 of
       the kit's
   * - DR-22
     - The plan said a stacked output inverter at twice the width leaks a
       third to a half as much. At ss two stacked 0.60 um PMOS leak
       118.4 pA against 98.3 pA for one 0.30 um device (on current 33.8
       against 35.7 uA), because about 28 pA of the single device's current
       flows into the NWell and scales with the bottom device's width. The
       NMOS ratio is 0.65.
     - medium
     - The output inverter is widened plain, and every sizing choice comes
       from ss runs that count the bulk current, with the added leakage of
       a wider output in the study.
     - The leakage study's output inverter candidates at ss, each a drawn
       and extracted latch on the dlhq_1 bench.
     - met by the latch resize. Three candidates widen the output inverter
       plain, and the chosen one widens only its NMOS, to 0.45 um, which adds
       13.9 pW to the hold mean at ss (229.7 to 243.6 pW). No stacked output
       inverter is drawn
   * - DR-23
     - The CI projection of 47 minutes on two cores took the low end of
       every measured spread and was already past the 45 minutes at which
       DR-16 reduces the grid. A replay of the first latch's tables gave 7
       to 10 runs a search with warm guesses and a 2 ps first bracket, not
       6, so warm starts save 2 to 4 minutes, not 8. At the slow end CI
       reaches 56 minutes, and a run 40 percent slower passes 60. An ff
       corner for block hold does not fit at all.
     - high
     - Constraint tables of 3 by 3, warm guesses along the grid index with
       the first bracket at the expected interpolation error, the
       characteriser's time per point as the next lever, and no ff claim
       until two-core CI is below 40 minutes.
     - Runs per search, and the characterisation and CI times on two pinned
       cores, reported by every issue that adds or redraws a cell.
     - reported. For the latch resize, one clean-clone run of .ci/run on
       two pinned cores took 1496 s, 818.9 s of it in characterisation
       (doc/characterisation.md), with 1002 and 980 transient runs for the
       latch at tt and ss. With the drivers, the tie cell and the filler
       the same kind of run took 1692 s, 905.3 s of it in characterisation.
       With the clock gate and 4 by 4 tables it took 2341 s, 1431.9 s of it
       in characterisation. With 3 by 3 tables, warm starts and a
       constraint run's step set by its slower ramp, it took 1746 s, 851.4 s
       of it in characterisation. With peral_a222oi_1 and peral_cmp_1 it
       took 2976 s (49.6 minutes), 1551.7 s of it in characterisation, so
       the logic tables' step was capped at 20 ps instead of 10 ps, which
       moved no delay or slew of the two tables tried by more than 0.053
       percent. The same kind of run then took 2552 s (42.5 minutes),
       1162.5 s of it in characterisation, for a core still without the
       ORFS block. With the six precharged line cells and the ROM line bench
       it took 2415 s (40.3 minutes), 1238.8 s of it in characterisation.
       The ff corner is not claimed
   * - DR-24
     - The locked row dlclkp_1_leakage_ratio is the mean over all states,
       but the planned bench printed the mean over the two states with CLK
       low. A clock gate at 0.8 of the kit's leakage with CLK low and 1.3
       with CLK high passes as planned and fails as locked (1.13). The
       kit's own CLK-high state leaks 10 percent more.
     - low
     - The bench prints the six-state mean as leakage_ratio and the CLK-low
       mean for information.
     - The dlclkp_1 leakage row at tt and ss.
     - met. peral/bench.py prints the mean over all six states as
       leakage_pw, and the two CLK-low states' mean as leakage_clk_low_pw.
       In `make bench` the six-state ratio is 0.450 at tt and 0.368 at ss,
       and the CLK-low ratio 0.434 and 0.347

Review of the precharged lines
------------------------------

One reviewer, given the request and the plan as changed for the third
release's precharged lines, worked the new parts through by reading, a toy
netlist in OpenSTA, two Icarus runs, a Yosys run and the state leakages of the
committed Liberty. The ROM words come first, so DR-25, DR-26 and DR-28 are
met in the cells, and the rest waits for the register file's ROM port.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 24 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-25
     - peral_pchg_1's LINE was planned as a three-state output. OpenSTA
       propagates no arc from a net's other drivers through an output pin,
       so with the ROM cells' pull-downs and the line-end cell on one net no
       path reaches Y from a word line, and the output latch is reached only
       through the precharge edge.
     - high
     - LINE is an inout pin in the Liberty, the LEF and the Verilog, with
       the arc LINE to Y.
     - tests/test_line_timing.py times a one-word ROM line in OpenSTA from
       the select through the driver, WL, BL0, LINE and Y to the output
       latch's D, and finds no such path when LINE is made an output in a
       copy of the Liberty. The planted inverter pair in a word line of the
       routed netlist comes with the block's ROM port.
     - met in the cell views. In the toy netlist the clock reaches the word
       line through the driver's A pin, so OpenSTA counts the path from CLK
       falling as clock network, which the block's timing must handle
   * - DR-26
     - The Verilog line floats. In evaluation a line that no stack pulls
       down has only high-impedance drivers, so Icarus reads every 0 bit as
       x.
     - high
     - peral_pchg_1's model holds LINE at a weak 1 while Y is 0, as the
       keeper does.
     - tests/test_rom_line_verilog.py runs a two-word ROM line with the
       built models under `iverilog -gspecify`. Word 0 reads 1 and word 1
       reads 0, and a copy of the model without the keeper fails with Y = x.
       The block testbench reads a 0 on every precharged port bit when the
       port is in the block.
     - met in the cell views
   * - DR-27
     - Yosys's `check -assert` stops on every line net ("multiple
       conflicting drivers"), so the block cannot be flattened.
     - high
     - `check` without -assert, and a block test that fails on any warning
       but multiple drivers on a net with exactly one peral_pchg_1 LINE and
       otherwise only pull-down outputs.
     - that block test, with a planted second line-end cell on one line
     - open until the ROM port is in the block
   * - DR-28
     - Word-line drivers built from peral_a22oi_1 rest unselected with two
       parallel PMOS off and leak 807 pW at ss, more than the stacks that
       they drive save, and the benches left the drivers out.
     - high
     - peral_nor2_0, a NOR2 sized for standby, drives every word line, and
       the line bench includes its share of the drivers and its output
       latch. The kit's counterpart has its static decode and no latch.
     - the nor2_0 rows against sg13g2_nor2_1 and the rom_line rows, from
       signoff's spec check at tt and ss
     - met for the ROM line. peral_nor2_0 leaks 0.186 of sg13g2_nor2_1 at tt
       and 0.224 at ss (row 0.25), at 2.63 and 2.80 times its delay (row
       4.0). The ROM line leaks 0.250 and 0.332 of the kit's static read
       (row 0.5), with the drivers' share and the transparent output latch,
       and misses its power row (1.283 and 1.288 against 1.2)
   * - DR-29
     - OpenSTA applies a Liberty min_pulse_width only on a pin that clocks
       a setup or hold check, and peral_pchg_1 has none, so "precharge
       completes in the high phase" was never checked.
     - medium
     - The SDC states `set_min_pulse_width -low` on every PRE_B pin with
       that corner's Liberty value, and the timing run reports the pulse
       width checks.
     - a planted short clock high phase that must fail the pulse width check
       at ss
     - open until the ROM port is in the block. The Liberty value is
       measured at LINE's max_capacitance of 10 fF (438 ps at ss at the
       smallest transition)
