# Characterisation

We characterise every logic cell with our own ngspice runs on the netlist that `signoff extract` writes (build/extracted/CELL.spice), which is the same netlist that signoff simulates again. Each run loads the kit's models from `cornerMOSlv.lib` and sets PDK=ihp-sg13g2 in ngspice's own environment, because the machine's default PDK names another kit and the kit's .spiceinit finds its models through it.

| corner | model section | supply (V) | temperature (C) | Liberty |
|---|---|---|---|---|
| tt | mos_tt | 1.2 | 25 | lib/peral_tt.lib |
| ss | mos_ss | 1.08 | 125 | lib/peral_ss.lib |

## Method

- The input is a straight ramp. Delays are taken at 50 percent of the supply, and slews from 20 to 80 percent, as in the kit's libraries.
- Tables are 7 by 7 on the kit's grid: input slew 18.6 ps to 2.507 ns, load 1 fF to 300 fF.
- Every side state under which an input toggles the output is simulated over the whole grid. At each grid point and for each output edge, the table takes the delay of the slowest side state, with that state's slew and energy. A rising and a falling output may therefore come from different side states, and so may different points of one table.
- One deck covers a whole table. The input rises and then falls at each grid point, and each edge gets a window of the input ramp plus 2 ns plus 50 ns per pF of load. The time step is 1 ps under light loads and up to 20 ps under heavy ones, which agrees with a 1 ps step everywhere to within a tenth of signoff's 5 percent or 2 ps.
- Internal energy is the charge drawn from VDD over an edge's window times the supply, less the static current at the window's end times its length, and less the load's C V^2 on a rising output.
- Pin capacitance is the charge delivered by the input source over one edge divided by the supply, at an input slew of 96.6 ps and a load of 1 fF, averaged over the side states.
- A cell of more than four inputs chooses its side states first. peral_a222oi_1 has nine for each input, and each of its 54 is simulated only at the four corners of the grid, with four times the time step, because these runs only rank the states. Every state that is slowest at some corner for either output edge is a candidate, and a candidate is dropped when a slower kept one is within 1 percent of it in every delay and slew at the four corners and on both edges. The kept states are tabulated over the whole grid at the table's own step, and the table takes the slowest of them at each point and edge as above. The states kept for one pin differ by at least 21 percent somewhere at both corners, so no state is dropped today, and the cell still tabulates 12 states at tt and 10 at ss. A test simulates all nine states of A1 at 1.263 ns and 1 fF, a point where no corner run was made and the states spread by 22 percent on the rising output and 7 percent on the falling one, and checks that the Liberty holds the slowest of them within 1 percent.
- peral_cmp_1's inputs come in pairs (D with DN, S with SN) that are legal only at unlike levels, as signoff's `legal` key says. In every run a pin's partner moves the other way on the same ramp, and only legal side states and leakage states are simulated. A complement line's tables come from its partner's runs, because the transitions are the same, with the output edges read the other way round and the complement line's own input charge, which the same runs measure. Each line of a pair therefore carries the whole energy of the pair's transition.
- Leakage is simulated by DC operating points for every input state. It is the power delivered by every source, the supply and the driven inputs, so that gate leakage through an input counts. cell_leakage_power is the mean over the states.

Each ngspice process runs one thread in its own folder under build/char/CORNER/CELL, and the decks are spread over `nproc` workers.

A fingered driver is characterised as any logic cell, on its extracted netlist with the fingers as parallel devices. The tie cell has no input and no arc, so its Liberty gives HI and LO the functions "1" and "0" and carries only its leakage, from one operating point in which both outputs are checked at their rails. The filler, like peral_tap, has no device and no Liberty cell.

## The storage latch

peral_dlhq_1 is characterised on the same netlist, corners, thresholds and input ramp. Every run starts with GATE high, so that the DC point fixes the stored value. The edges that bring the latch into a state before a measured edge are 20 ps ramps, and Q carries 1 fF wherever the load is not a table index.

| Liberty group | how it is measured |
|---|---|
| Q, related D, combinational | a 7 by 7 table as for a logic cell, with GATE held high |
| Q, related GATE, rising_edge | at each grid point GATE closes, D moves to the other level and GATE opens at the table's slew, once for each Q edge |
| D, setup_falling and hold_falling | 3 by 3 tables of D's slew (rows) by GATE's slew (columns) at the first, middle and last slew of the delay grid (18.6 ps, 329.4 ps, 2.5074 ns), for D rising and falling |
| GATE, min_pulse_width | the narrowest GATE pulse, between its 50 percent points, that writes a new level, by GATE's slew |
| internal_power of D and GATE | an input edge that moves no output: D with GATE low at either stored value, GATE with D equal to the stored value, by input slew |
| leakage_power | the six states that exist, four with GATE low and two with GATE high and D equal to Q |

Setup is the least time from D's 50 percent point to GATE's falling 50 percent point at which Q settles within a tenth of the supply of the new level. Hold is the least time from GATE's 50 percent point to D's at which Q never moves half of its swing toward the new level, which is the disturbance that signoff's arcs check looks for. Both come from runs of the same shape, in which D moves once while GATE closes, so setup plus hold is the width of the window in which Q glitches without settling.

Each setup, hold and pulse width figure is found by a search:

- The four corners of a table start cold. Their first range runs from half of GATE's ramp before closing to the D to Q delay (measured with GATE high at that slew) plus half of D's ramp, and both ends are simulated.
- Every other point starts warm, once its neighbours are done. The points on the table's edges are guessed by straight interpolation between the two corners of their edge, along the table's index by slew value, and the centre from both the row and the column through it. The first range opens around the guess by a quarter of the neighbours' difference (at least 5 ps), and also covers both guesses of the centre where the row and the column disagree.
- When both ends agree, the range is moved past the end that agreed and doubled. After four widenings without a boundary the characteriser stops with an error, and so it does when the latch works at the early end and fails at the late one.
- Inside the bracket a secant step is taken on Q's margin, with bisection whenever the last step did not halve the bracket. Where both margins are informative, the secant point is straddled by two runs. Setup's margin is Q's distance from the new level read early, once GATE has closed and a D to Q delay has passed, while whether the latch works is still read from Q's settled level.
- A search ends when the bracket is at most 2 ps wide and also within a tenth of the result or 0.2 ps, so that a check 30 percent short of a small result still lands beyond the boundary. The result is the end at which the latch works.
- The searches of one phase (corners, edges, centre) run side by side, and each round of them is one ngspice deck.
- A run's longest time step is a tenth of its slower input ramp, between 5 and 20 ps. At the grid's fastest slews both ramps are 31 ps, so those runs keep the 5 ps step that a boundary of 2 ps needs there. Where a ramp is slow, the latch's boundaries at tt moved by at most 1.2 ps with the longer step, and one deck of 32 runs took 5.9 s instead of 17.6 s on one core.

Q's settled level is close to a step function of the offset, so a margin read from it rarely lets the secant shorten a search. Q read early moves with the offset only within a few picoseconds of the boundary, so most steps are still bisections. The table below counts the runs of the searches alone (the runs that measure the D to Q delay for the ranges are left out).

| search | 4 by 4, cold, 5 ps step (540ce1c) | 3 by 3, warm (this version) |
|---|---|---|
| latch setup and hold, one D edge | 386 to 419 runs for 32 searches (12.1 to 13.1 a search) | 187 to 205 runs for 18 searches (10.4 to 11.4 a search) |
| latch pulse width | 48 to 49 runs for 4 searches | 32 to 34 runs for 3 searches |
| clock gate setup and hold, one GATE edge | 402 to 407 runs for 32 searches (12.6 to 12.7 a search) | 192 to 200 runs for 18 searches (10.7 to 11.1 a search) |
| clock gate pulse widths | 109 to 118 runs for 8 searches | 76 to 79 runs for 6 searches |

The figures are from `peral.characterise` at tt and ss, in .ci/run on a clean clone of 540ce1c and in a run of this version with six workers. The warm starts save one to two runs a search. The guess along the index by slew value was 2 to 17 percent of the neighbours' difference away from the result in the latch's rising-D setup table at tt. Taking the middle of the two corners instead, as the position in the index alone would give, was 20 to 33 percent away in that table and in the clock gate's falling-GATE one, because the middle slew lies only an eighth of the way from the first to the last. Most searches therefore still bisect a bracket of some tens of picoseconds. The larger saving is in the number of searches and in each run's time step.

A pulse shorter than its two ramps becomes a triangle with the same slopes. D's pin capacitance is read from the D to Q table at 96.6 ps and 1 fF, and GATE's from the passive runs at 96.6 ps, as the mean over both stored values. Each leakage state is written by the same sequence and then simulated for 1 ms, so that the nodes between off devices settle, and the power of every source is averaged over the last tenth of the run.

peral.verilog writes the latch's specify block from the typical Liberty. Its path delays are the table entries at 96.6 ps and 23.4 fF, as for the logic cells. Its $setuphold and $width limits are the largest entries of their tables over every slew and both D edges, so that a gate-level simulation would flag any timing that could fail at a slew the Liberty covers. Icarus 13 compiles these checks but does not run them, and says so in a warning.

doc/latch_timing.md, written by `python -m peral.study.latch` from both libraries, compares the latch with sg13g2_dlhq_1 at the handout bench's point.

## The word-line clock gate

peral_dlclkp_1 is a latch that is transparent while CLK is low, followed by GCLK = CLK & en, where en is the stored enable. It is characterised by peral/clock_gate.py on the same netlist, corners, thresholds and input ramp as the latch, and uses the latch's search, deck and run code. Every run starts with CLK low, so that the DC point stores GATE, and GCLK carries 1 fF wherever the load is not a table index.

| Liberty group | how it is measured |
|---|---|
| GCLK, related CLK, positive_unate | a 7 by 7 table as for a logic cell, with GATE held high so that GCLK follows CLK on both edges |
| GATE, setup_rising and hold_rising | 3 by 3 tables of GATE's slew (rows) by CLK's slew (columns) at the latch's constraint slews, for GATE rising and falling |
| CLK, min_pulse_width | the narrowest high pulse of CLK that carries GCLK to within a tenth of the supply with the enable high, and the narrowest low pulse that stores a new high enable, by CLK's slew |
| internal_power of GATE and CLK | edges that move no output: GATE with CLK low, GATE with CLK high at either stored enable, and CLK with GATE and the enable low |
| leakage_power | the six states that exist, two with CLK low (en equal to GATE) and four with CLK high (every GATE and stored enable) |

Setup is the least time from GATE's 50 percent point to CLK's rising 50 percent point at which GCLK settles within a tenth of the supply of CLK & the new enable. A new enable of 0 must also never lift GCLK half way, because a gated clock may not glitch. Hold is the least time from CLK's rise to GATE's at which GCLK never moves half its swing toward the new enable. When the old enable is high, GCLK is watched only once it has risen, which a probe of the CLK to GCLK delay at each CLK slew times. The search, its widenings and its 2 ps end are the latch's. Setup's first range runs from half of CLK's ramp after CLK's 50 percent point to half of both ramps plus 100 ps before it, and hold's from half of GATE's ramp plus 100 ps before CLK's rise to the time at which GCLK has risen.

Its searches and their run counts are those of the latch (see the table above). A corner takes 96 decks and 560 to 561 transient runs.

At the smallest slews the clock gate needs GATE 85 ps (tt) and 145 ps (ss) before CLK rises on a rising enable, against the kit Liberty's 75 and 120 ps, and 162 and 265 ps on a falling one, against 55 and 88 ps. The falling enable's setup grows with CLK's slew to 683 ps at tt and 920 ps at ss at 2.5 ns, where the kit's falls below zero. The input clocked inverter's PMOS and the feedback NMOS are both gated by CLK itself, which on a slow CLK ramp would let the feedback hold en from about the NMOS threshold on, well before CLK's 50 percent point. That reading has not been checked in a simulation of its own. A clock tree drives CLK far faster than that, and the Liberty carries the slow-ramp values, so the block is timed with them.

signoff's arcs check simulates the setup, hold and low pulse width of the clock gate again, and notes that it finds no input sequence for the high pulse. tests/test_clock_gate.py runs that pulse at the smallest slew at its tabulated width and 30 percent short of it, and the setup and hold likewise.

## Precharged line cells

The ROM word cells only pull their bit lines low, and peral/pulldown.py characterises them on the same netlist, corners, thresholds and ramps. Each takes seven decks a corner.

| Liberty group | how it is measured |
|---|---|
| BLn, three_state_enable related to WL | a 7 by 7 fall table: the line starts precharged at VDD with the grid's load on it, and WL rises. At the slowest ramp the delay is negative, because the bit line falls before WL reaches half the supply |
| BLn, three_state_disable related to WL | WL falls while BLn is held at a tenth of the supply. The delay runs to the point where the stack's current has dropped to a tenth of its on value, and the transition is that current's fall from 80 to 20 percent, so the table is the same at every load |
| capacitance of BLn | BLn driven up and down with WL low, so with the stack off |
| internal_power | WL's rising energy shared equally among the bit lines, and its falling energy in a passive group on WL |
| leakage_power | WL low with every bit line held at VDD, as a precharged line holds it, and WL high with every bit line held at 0, each counting the power of the sources that hold the lines |

peral_pchg_1 is characterised by peral/line_end.py in four jobs a corner. LINE to Y is a 7 by 7 table in both directions with PRE_B high, and its input charge gives LINE's capacitance with the precharge device off. PRE_B to LINE is the precharge's rise, a three_state_enable table over the grid from a line held at 0 by an ideal switch until just before PRE_B falls. The min_pulse_width of PRE_B low is searched at each of the latch's three constraint slews with LINE at its max_capacitance of 10 fF (LINE_CAPACITANCE in peral/cells.py) and 1 fF on Y. A pulse works when Y stays within a tenth of the supply of VSS from PRE_B's rise through half the supply until 2 ns later, and LINE ends within a tenth of VDD. The leakage states are the three that exist: precharging, kept high by the keeper with PRE_B high, and held low by a stack with Y high. The narrowest pulses at the smallest transition are 265 ps at tt and 438 ps at ss.

signoff's models checks simulate the ROM cells again in full, but note that they simulate neither their energies nor the WL-low leakage state, which tests/test_pulldown.py compares with a hand calculation and a deck of its own. signoff cannot simulate peral_pchg_1. It reads LINE, an inout with a function, only as an output and drives no inout, so its logic and arcs checks find no input sequence that moves Y, and its float test pulls the line harder than the keeper holds it. These items are open in signoff/pending with that reason, and tests/test_line_end.py checks the LINE to Y and PRE_B to LINE tables, LINE's capacitance, the pulse width and the three leakage states against decks of its own, while tests/test_rom_line_verilog.py runs the model in a two-word ROM line. doc/keeper.md gives the keeper's margin and the time that one stack takes to pull the line through the sense threshold against it.

peral_nor2_0 is characterised as any logic cell. Its series PMOS pair takes over 15 ns to lift the grid's heaviest load at ss, so its runs wait four times as long per pF of load (the cell's `drive` of 0.25).

## Cross-checks

signoff's models checks simulate the tables, capacitances, energies and leakage again. Our own second simulation, `peral/leakage_bench.py`, shares no code with the characteriser. It simulates every input state of every logic cell (the four legal ones of peral_cmp_1), and every state of the latch and the clock gate, with its own deck and compares each with Liberty's leakage_power, and `make test` fails if any state differs by more than 2 percent. The tie cell is left out of it, and a test compares its Liberty leakage with the tie bench's instead. It holds each of the six states of the latch and of the clock gate by a DC operating point started from `.nodeset` on both storage nodes, where the characteriser writes the state in a transient. A test runs the latch's tabulated setup and hold at the smallest slews, and 30 percent short of each, in a deck of its own. The tests also compare one pin capacitance with a hand calculation from the kit's model parameters, and one table delay with a transient bench written apart from the characteriser.

## Benches against the kit

Each cell is compared with its nearest kit cell by `peral/bench.py`, which shares no code with the characteriser. signoff runs it as the [[bench]] of the cell (inv_1, a22oi_1, dlhq_1, inv_4, buf_4, dlclkp_1) at tt and ss with its own model header and the cell's extracted netlist, and the same deck runs on the kit cell, extracted by `signoff extract signoff/kit.toml` into build/extracted. `make bench` runs it with a header of our own (the MOS models of the corner, temperature and supply) and writes build/bench/CELL.json for the datasheets.

- Every input is driven by a 50 ps ramp (20 to 80 percent) into 10 fF on the output.
- Every arc is timed in every side state in which the output follows, on both edges. For the latch this means D to Q with GATE high, and GATE to Q on the opening edge after D has moved. tpd_ps is the largest delay (50 to 50 percent), and tr_ps and tf_ps are the largest output rise and fall times (10 to 90 percent).
- For power, each input toggles at 100 MHz in turn with the others in each state in which the output follows it. The latch's GATE toggles with D at either level. The power is the average VDD power over two periods after the first, and power_uw is the largest.
- leakage_pw is the power of all sources, as a mean over every input state of a logic cell (DC points) or over the latch's four hold states. Each hold state is written and then held for 1 ms, and the six-state mean is printed as leakage_all_pw.
- peral_cmp_1's pairs move together. D is driven with DN as its exact complement, and S with SN, so the arcs and power runs move D or S, and the side states and leakage states are the four legal ones. sg13g2_a22oi_1 is driven the same way, with D on A1, SN on A2, DN on B1 and S on B2. peral_a222oi_1 is set beside sg13g2_a221oi_1, whose C term is one input, so the kit cell's mean leakage is over 32 states and ours over 64.
- The clock gate is timed from CLK to GCLK with GATE high, on both edges. Its power is the largest of CLK toggling with GATE high, CLK toggling with GATE low, and GATE toggling with CLK low. Its leakage_pw is the mean of all six states, as the locked row defines it, each written with CLK low and then held for 1 ms, and the mean of the two states with CLK low is printed as leakage_clk_low_pw for information.
- Each ratio is our figure over the kit cell's.

| cell | corner | tpd_ratio | power_ratio | leakage_ratio |
|---|---|---|---|---|
| peral_inv_1 | tt | 1.094 | 0.972 | 0.797 |
| peral_inv_1 | ss | 1.105 | 0.970 | 0.807 |
| peral_a22oi_1 | tt | 1.122 | 0.956 | 0.825 |
| peral_a22oi_1 | ss | 1.129 | 0.957 | 0.830 |
| peral_dlhq_1 | tt | 1.376 | 0.555 | 0.146 |
| peral_dlhq_1 | ss | 1.434 | 0.559 | 0.144 |
| peral_inv_4 | tt | 1.227 | 0.833 | 0.523 |
| peral_inv_4 | ss | 1.239 | 0.834 | 0.508 |
| peral_buf_4 | tt | 1.143 | 0.797 | 0.522 |
| peral_buf_4 | ss | 1.153 | 0.807 | 0.509 |
| peral_dlclkp_1 | tt | 1.230 | 0.783 | 0.450 |
| peral_dlclkp_1 | ss | 1.228 | 0.787 | 0.368 |
| peral_a222oi_1 | tt | 1.342 | 0.894 | 0.743 |
| peral_a222oi_1 | ss | 1.351 | 0.892 | 0.885 |
| peral_cmp_1 | tt | 1.165 | 0.989 | 0.829 |
| peral_cmp_1 | ss | 1.176 | 0.993 | 0.830 |
| peral_nor2_0 | tt | 2.628 | 0.843 | 0.186 |
| peral_nor2_0 | ss | 2.802 | 0.840 | 0.224 |

These come from `.venv/bin/python -m peral.bench --out build/bench`, and signoff's spec check printed the same ratios. The latch's output rise time is 3.4 times the kit's at tt and 3.5 times at ss, and its fall time 2.6 times at both, because its output PMOS is 0.30 um and its NMOS 0.45 um against the kit's 1.12 and 0.74 um. A wider output costs hold leakage, which the drawn candidates of doc/leakage_study.md count, and the delay row is met without it. The drivers are the least leaky candidates of doc/driver_sizing.md that keep their rows, so peral_inv_4 sits 2 percent under its delay row at ss. The clock gate's GCLK fall is its slower edge (128.4 ps at tt and 195.3 ps at ss, against the kit's slower rise of 104.4 and 159.1 ps), and its output NMOS was widened within the room that the tracks between the bands leave until that edge met the delay row. With CLK low, as a stopped block rests, it leaks 0.434 and 0.347 of sg13g2_lgcp_1.

peral_a222oi_1 is the least leaky candidate of doc/driver_sizing.md that keeps its rows, with NMOS at 0.52 um and PMOS at 0.72 um. At the 0.62 and 0.94 um of peral_a22oi_1 it leaked 1.155 of the kit cell's at ss. Most of its standby leakage is in the states with one AND term on, where a whole PMOS pair is off with the supply across it and the kit cell's single C1 device has no match. The narrower NMOS also loads Y less and made the rising output, its slower edge, faster. Its worst arc is the rising Y as A2 falls, with A1, B1 and C1 high and B2 and C2 low (267.4 ps at tt and 412.9 ps at ss, against the kit's 199.2 and 305.7 ps in the same arc with C1 low), and its output rise time is 1.39 times the kit's. peral_cmp_1 is peral_a22oi_1's topology and widths with other pin names. Its worst arc is the rising Y as S rises (and SN falls) with D high, which is also the kit cell's worst arc when driven the same way. The a222oi_1 figures come from `.venv/bin/python -m peral.bench --out build/bench a222oi_1` and the cmp_1 ones from the same command with `a222oi_1 cmp_1`, both on the cells as committed, and the study's runs of the chosen candidate gave the same a222oi_1 figures.

peral_nor2_0, the word-line driver, is set beside sg13g2_nor2_1. Its NMOS are 0.15 um and its series PMOS 0.30 um, for the word line's rise. It leaks less than a quarter of the kit cell at both corners, at 2.6 and 2.8 times its delay. Its figures come from the same `make bench` run.

The precharged ROM line is benched as a whole by `peral/line_bench.py` (signoff's rom_line bench), because the kit has no dynamic cell. It simulates the whole four-bit ROM port on both sides and divides power and leakage by the four lines.

- Ours is the four ROM word cells of block/regfile/rom.txt, a peral_nor2_0 for each word (A on CLK, B on the word's inverted select), and for each bit line a peral_pchg_1 and a peral_dlhq_1 (D on Y) as its output latch. A peral_inv_1 makes PRE_B and the latches' GATE from CLK, on a supply of its own. The kit's is each bit's constants from sg13g2_tiehi and sg13g2_tielo into two sg13g2_a22oi_1 and an sg13g2_nand2_1, with an sg13g2_nor2_1 for each word decoding the address.
- CLK runs at 100 MHz, the selects move 0.2 ns after CLK rises, and the kit's address moves where CLK falls. Every edge is a 50 ps ramp, and each port output carries 10 fF.
- tpd_ps is the worst bit and edge, from CLK falling for ours and from the address for the kit's. power_uw reads words 0 and 1, which differ in every bit, one word every 10 ns on both ports, and counts the port's supply only, so the CLK inverter's share is printed apart as clock_uw. leakage_pw is the mean over the four states with CLK low, one for each word selected.
- The bench stops if any output is off its level at the end of an evaluation, of a precharge or of a rest state.

| corner | tpd ours / kit (ps) | power ours / kit (uW) | leakage ours / kit (pW) | tpd_ratio | power_ratio | leakage_ratio |
|---|---|---|---|---|---|---|
| tt | 437.3 / 267.2 | 2.650 / 2.065 | 129.8 / 519.7 | 1.636 | 1.283 | 0.250 |
| ss | 719.2 / 416.0 | 2.152 / 1.671 | 606.3 / 1826 | 1.729 | 1.288 | 0.332 |

The line meets its delay and leakage rows and misses its power row of 1.2 at both corners. At ss the output latch takes 1.55 uW of the line's 2.15 uW, 0.58 uW of it the port load, and peral_pchg_1 0.51 uW. Counting the CLK inverter (0.49 uW a line at ss) would raise the ratio to about 1.58. Neither side carries wire. With 3 fF on each line and 2.6 fF on each word line added to ours alone, a trial run gave 950 ps and 2.41 uW at ss (ratios 2.28 and 1.44). A test holds our port's leakage in each state to the sum of its cells simulated alone within 1 percent, and the kit port's to the kit's own Liberty within 3 percent. The figures come from `.venv/bin/python -m peral.line_bench rom_line --corner CORNER`, which `make bench` runs into build/bench/rom_line.json for the datasheets, and signoff's runs of the bench gave the same.

The tie cell's bench (`.venv/bin/python -m peral.tie_bench`) holds HI at 99.52 and 99.20 percent of VDD with 1 uA drawn from it, and LO at 0.20 and 0.36 percent with 1 uA driven into it, at tt and ss. Its leakage is 0.089 and 0.086 of sg13g2_tiehi and sg13g2_tielo together, because with both outputs at their rails no device has a voltage across its channel, so the leakage is mostly gate current. Started from HI low and LO high, both low or both high, it reaches its levels within the run at both corners. The figures are from `.venv/bin/python -m peral.tie_bench --out build/bench` (build/bench/peral_tiehl.json).

Three tests hold the bench to our Liberty. At 96.6 ps and 23.4 fF, a point of the tables, the slowest bench delay of each AOI pin and edge equals the Liberty entry within 2 percent, and the AOI's rise and fall differ there by about a quarter. At the same point the compare cell's bench, moving D with DN and S with SN, equals the Liberty tables of both lines of each pair within 2 percent. At the bench's own point, the inverter's power equals C V^2 f plus the Liberty's rise and fall energy times f plus its leakage within 3 percent, of which the load's share is 1.44 uW of about 1.74 uW.

## Time per transient point

We ran single decks again with ngspice's `rusage`, one core pinned with taskset (core 5) while other work ran on the rest of the machine.

| deck | runs | transient points | analysis time (s) | per point (ms) | per run (s) |
|---|---|---|---|---|---|
| peral_inv_1, A to Y table at tt | 49 | 118,111 | 8.2 | 0.070 | 0.17 |
| peral_dlhq_1, one round of setup and hold searches at tt, 5 ps step | 32 | 31,977 | 15.9 | 0.50 | 0.50 |
| the same round with a 20 ps step | 32 | 8,533 | 5.9 (elapsed) | 0.69 | 0.18 |

- A logic table's run is two windows of the input ramp plus 2 ns plus 50 ns per pF of load, at a step of 1 to 10 ps that follows the load, so the 300 fF column holds most of its points (up to 10,066 in one run). Allowing ngspice four times the step there cut the inverter's table from 11.5 s to 3.1 s, but moved a slew by up to 5.9 percent (0.6 ps) and another by 2.5 ps, most of signoff's 5 percent or 2 ps, so the logic tables keep their step.
- Only the step's cap was then raised, from 10 to 20 ps, which leaves the 1 fF and 23.4 fF columns at their step and lengthens it from the 39 fF column on. In single-table runs on one pinned core each (cores 4 to 7, while tests ran on cores 2 and 3), the inverter's A to Y table took 5.3 s against 9.4 s, and peral_a222oi_1's A1 table in its slowest rising state 26.0 s against 31.8 s. No delay or slew of either table moved by more than 0.053 percent (0.09 ps), and a cap of 40 ps gave the same figures, so under heavy loads ngspice's own error control sets the step.
- A constraint run lasts until 2 ns after the later of its two edges (4.9 ns on average in that round), and a point of the latch's netlist costs about seven times one of the inverter's. Before this version the searches were about four fifths of a sequential cell's characterisation time, so their step (above) and their count are what we changed.

## Runs and time

| cell | side states | ngspice decks per corner | time for both corners on one pinned core (s) |
|---|---|---|---|
| peral_inv_1 | 1 | 2 | 8.7 |
| peral_a22oi_1 | 12 | 13 | 253.5 |
| peral_dlhq_1 | none (GATE held high for D to Q) | 96 and 98 at tt and ss, with 557 and 567 transient runs | 380.9 |
| peral_inv_4 | 1 | 2 | 49.6 |
| peral_buf_4 | 1 | 2 | 52.9 |
| peral_tiehl | none (no input, leakage only) | 1 | 0.6 |
| peral_dlclkp_1 | none (GATE held high for CLK to GCLK) | 96 at tt and ss, with 561 and 560 transient runs | 452.1 |
| peral_a222oi_1 | 54, ranked at the grid corners, of which 12 (tt) and 10 (ss) tabulated | 67 and 65 at tt and ss | 1182.7 |
| peral_cmp_1 | 8, of which the 4 of D and S simulated and DN's and SN's read from them | 5 | 236.0 |
| peral_nor2_0 | 2 | 3 | 72.5 |
| peral_pchg_1 | none (PRE_B held high for LINE to Y) | 30 and 29 at tt and ss, with 149 and 148 transient runs | 62.4 |
| peral_rom4_5, peral_rom4_A, peral_rom4_3, peral_rom4_C | none (WL alone) | 7 | 29.6, 30.2, 30.7 and 27.6 |

The six precharged line cells' times come from one run of `peral.characterise --jobs 1` on all six, pinned to core 7 while other work ran on cores 0 to 5, 253.1 s in all. peral_a222oi_1's and peral_cmp_1's times come from `peral.characterise --jobs 1` on each at 8efd909, with the step capped at 10 ps, pinned to cores 6 and 7 at once while CI ran on cores 0 and 1. A single A1 to Y table of peral_a22oi_1 took 29.4 s in the same kind of run on core 6, against the 10.6 s a table that its figure in the table implies, so the figures of different rounds of work do not compare. The logic cells' times come from one run of `peral.characterise` with one worker in an earlier round of work, pinned with taskset to one core of this 8-core machine while other work ran on the remaining cores. The drivers' and the tie cell's times come from the same kind of run, one cell at a time on core 7, at commit 775c02b. The two sequential cells' times come from `peral.characterise --jobs 1` on each, pinned to cores 7 and 6 at once while other work ran on cores 0 to 5, with this version's 3 by 3 tables, warm starts and time steps. With 540ce1c's 4 by 4 tables and 5 ps steps the same kind of run took 1258.1 s for the clock gate (pinned to core 0), with 1022 and 1010 transient runs, and 867.9 s for the latch (pinned to core 7), whose first, unresized form had taken 903.4 s. The clock gate makes about as many runs as the latch, on an extracted netlist of 22 transistors against the latch's 14.

In one run of .ci/run on a clean clone of 5dec28c, which adds the six precharged line cells, the ROM line bench and the keeper note, pinned with taskset to cores 0 and 1 while a six-core run of the same commit used cores 2 to 7 for its first 1392 s, characterisation of all fifteen characterised cells took 1238.8 s with two workers and the whole of .ci/run 2415 s (40.3 minutes). The cell benches with the ROM line bench took 302 s of it, the line bench about 80 s at its two corners, the unit tests 197 s and signoff 416 s. In one run of .ci/run on a clean clone of 096df9e, which places and routes the register file with OpenROAD-flow-scripts on our platform, pinned with taskset to cores 0 and 1 (with other work on cores 2 to 7 for part of it), characterisation took 1314.9 s with two workers and the whole of .ci/run 2837 s (47.3 minutes). The ORFS run took 90 s of that and the unit tests 336 s. The characteriser and the cells are those of 035cb26, so the 152 s that characterisation took beyond that run's come from the machine and not from the code. In one run of .ci/run on a clean clone of 035cb26, which adds peral_a222oi_1 and peral_cmp_1 and caps the table step at 20 ps, pinned with taskset to two cores of this machine (cores 0 and 1, while another clean-clone run used cores 2 to 7), characterisation of all nine characterised cells took 1162.5 s with two workers and the whole of .ci/run 2552 s. The same kind of run of 8efd909, the same cells with the step capped at 10 ps and other work on cores 2 to 7, took 1551.7 s to characterise and 2976 s in all, past the 45 minutes at which the plan reduces the characteriser's work before a cell is added, so the cap was raised in 035cb26. On six cores (taskset -c 2-7) a run of a1d3711, whose characterisation is that of 035cb26, took 397.6 s to characterise and 1524 s in all. With the code of 8efd909, `peral.characterise --jobs 2 peral_a222oi_1 peral_cmp_1` on cores 0 and 1 took 614.2 s for the two new cells alone, while other work ran on cores 2 to 7. In one run of .ci/run on a clean clone of 595a8aa, with the 3 by 3 constraint tables, warm starts and the constraint runs' time step, pinned with taskset to two cores of this machine (cores 0 and 1, with other work on the other six), characterisation of all seven characterised cells took 851.4 s with two workers and the whole of .ci/run 1746 s. A run of 167db6c, whose characterisation is the same, took 814.3 s to characterise. In the same kind of run of 540ce1c, which adds the clock gate with 4 by 4 tables, characterisation took 1431.9 s and the whole of .ci/run 2341 s, and on six cores (taskset -c 2-7) the whole took 1336 s against 1090 s for 595a8aa. In one run of .ci/run on a clean clone of 775c02b, which adds the drivers, the tie cell and the filler, pinned with taskset to two cores of this machine (cores 0 and 1, with other work on the other six), characterisation of all six characterised cells took 905.3 s with two workers and the whole of .ci/run 1692 s. In the same kind of run of c3e8f46, the commit that resized the latch, pinned with taskset to two cores of this machine (cores 0 and 1, with other work on the other six), characterisation of all three cells took 818.9 s with two workers and the whole of .ci/run 1496 s. With the first latch the same kind of run of f05adc3 took 782.1 s and 1495 s, and in the round before the latch's characterisation the two logic cells alone took 291.6 s and 657 s, so the latch adds about 530 s, most of it in its setup and hold searches.

## CI profile

Each profile is one run of .ci/run on a clean clone with ../shared beside it and an empty HOME. A wrapper outside the project stamped every line of its output with the seconds since the start, and a step's time runs from its first command to the next step's. The two-core runs were pinned with taskset. The before run, 10b0df2 (the second-release register file on ORFS), shared the machine with a six-core clean-clone run of the previous commit on cores 2 to 7 for its first 38 minutes and with test runs after that. The two after runs, ee21fb9, ran at the same time on cores 0 and 1 and on cores 2 and 3, with the rest of the machine idle.

| step | before, 10b0df2, cores 0 and 1 (s) | after, ee21fb9, cores 0 and 1 (s) | after, ee21fb9, cores 2 and 3 (s) |
|---|---|---|---|
| environment (virtual environment and packages) | 27 | 79 | 79 |
| generation and extraction | 63 | 47 | 48 |
| characterisation at two corners | 1314 | 952 | 947 |
| Liberty, Verilog and studies | 30 | 12 | 12 |
| kit extraction, benches and datasheets | 333 | 211 | 220 |
| block, its benches and report | 113 | 106 | 111 |
| unit tests | 364 | 179 | 175 |
| leakage bench and register file testbench | 17 | 14 | 18 |
| signoff run (spec, arcs, faults, logic) | 740 (430, 434, 304, 175) | 521 (306, 322, 198, 132) | 525 (313, 322, 201, 143) |
| total | 3001 (50.0 minutes) | 2121 (35.4 minutes) | 2135 (35.6 minutes) |

The cuts between the two commits are these.

- The unit tests run over `nproc` pytest-xdist workers, with each test module on one worker so that its fixtures run once. Pinned to cores 4 and 5 with nothing else on them, the suite of 10b0df2 took 401 and 345 s in one process and 202 and 181 s over two workers.
- The packages are compiled to bytecode at install. The machine sets PYTHONDONTWRITEBYTECODE, so without that every process compiled gdsfactory, ihp-gdsfactory and their dependencies again on import, which took 44.3 s on one core against 13.2 s with the bytecode in place. The install takes about 50 s longer on two cores, and generation, the benches and every process of the tests and the faults that load the layout stack are quicker.
- signoff's fault commands no longer load the layout stack. The placer fault runs only the placer's tests, the builder fault checks the diffusion breaks of its cases through the placement alone (`make placement-test`), and the a22oi_1 fault remakes only the GDS that LVS reads. The faults check took 304 s before and 198 and 201 s after.
- peral_a222oi_1 drops a side state that a slower kept one covers within 1 percent, which drops none today (see Method), so it saves nothing.

Characterisation ran the same 18 sets of decks and transient runs in all three runs, so its difference of about 365 s, like part of the others, comes from the load of the machine and not from less work.

On all eight cores, with nothing else on the machine, the same two commits ran as follows.

| step | before, 10b0df2 (s) | after, ee21fb9 (s) |
|---|---|---|
| environment (virtual environment and packages) | 25 | 41 |
| generation and extraction | 72 | 47 |
| characterisation at two corners | 324 | 341 |
| Liberty, Verilog and studies | 16 | 20 |
| kit extraction, benches and datasheets | 150 | 149 |
| block, its benches and report | 128 | 117 |
| unit tests | 386 | 69 |
| leakage bench and register file testbench | 20 | 17 |
| signoff run (spec, arcs, faults, logic) | 381 (192, 66, 186, 58) | 247 (156, 59, 89, 27) |
| total | 1502 (25.0 minutes) | 1048 (17.5 minutes) |

On a quiet machine the cuts show apart from the load. The unit tests gain most, from the workers, and the faults check from the fault commands and the bytecode. Characterisation and the benches, which the cuts do not touch, stay within the spread between runs, and so does signoff's logic check (58 and 27 s), which runs no process of ours.
