# PERAL

PERAL is a small standard-cell library for IHP SG13G2, made for always-on register files where standby leakage matters more than speed. Its cells sit on a 12-track template (5.04 um rows on a 0.48 um site) that leaves room for narrow and stacked devices and for a substrate and well guard strip in every cell. Each cell is generated in Python from one description in `peral/cells.py`: the schematic, the layout (gdsfactory with the ihp-gdsfactory layer map, columns ordered by the Euler placer and wired in Metal1 by a maze router, or along Metal1 tracks in a cell of several stages) and the LEF taken from the drawn layout. Liberty and Verilog come from our own ngspice runs on the netlist that `signoff extract` writes, and datasheets follow.

Device columns are ordered by the common Euler path of the NMOS and PMOS graphs, after the lab handout "Complex AOI or OAI gate design: layout optimisation" (AGH University of Krakow, Integrated Systems Design Laboratory, task 3). The placer (`peral/euler.py`) searches over the orders of every series group and returns the order with the fewest diffusion breaks. A verifier and a brute force on networkx (`peral/euler_check.py`) share only the expression parser with it, and doc/euler_study.md compares them on the handout's fifteen functions.

The template is described in doc/template.md, and the review of the plan in doc/design_review.rst.

## Cells

| cell | function | sites | area (um2) | nearest kit cell |
|---|---|---|---|---|
| peral_inv_1 | Y = !A | 3 | 7.2576 | sg13g2_inv_1 (5.4432) |
| peral_dlhq_1 | Q follows D while GATE is high | 12 | 29.0304 | sg13g2_dlhq_1 (30.8448) |
| peral_a22oi_1 | Y = !(A1&A2 \| B1&B2) | 6 | 14.5152 | sg13g2_a22oi_1 (10.8864) |
| peral_tap | well and substrate tie at row ends | 1 | 2.4192 | none |
| peral_inv_4 | Y = !A, four fingers | 6 | 14.5152 | sg13g2_inv_4 (10.8864) |
| peral_buf_4 | X = A, two stages, the second of three fingers | 8 | 19.3536 | sg13g2_buf_4 (14.5152) |
| peral_tiehl | HI = 1, LO = 0 | 4 | 9.6768 | sg13g2_tiehi and sg13g2_tielo (7.2576 each) |
| peral_fill_1 | filler, no device | 1 | 2.4192 | sg13g2_fill_1 (1.8144) |
| peral_dlclkp_1 | GCLK = CLK & GATE, with GATE latched while CLK is low | 18 | 43.5456 | sg13g2_lgcp_1 (27.216) |
| peral_a222oi_1 | Y = !(A1&A2 \| B1&B2 \| C1&C2) | 9 | 21.7728 | sg13g2_a221oi_1 (14.5152) |
| peral_cmp_1 | Y = !(D&SN \| DN&S), legal only with D ^ DN and S ^ SN | 6 | 14.5152 | sg13g2_a22oi_1 (10.8864) |
| peral_nor2_0 | Y = !(A \| B), sized for standby | 4 | 9.6768 | sg13g2_nor2_1 (7.2576) |
| peral_pchg_1 | Y = !LINE, LINE precharged while PRE_B is low and kept while Y is low | 6 | 14.5152 | none |
| peral_rom4_HEX | BLn pulled low while WL is high, for each 1 bit of the code HEX | 4 for a code of two 1 bits | 9.6768 | none |

The third release adds precharged lines, which replace the static read and decode logic that holds most of a register file's standby leakage. A line is precharged while CLK is high and evaluated while CLK is low. peral_pchg_1 ends each line: it precharges LINE while PRE_B is low, holds it with a narrow long keeper (0.15 by 0.50 um) while Y is low, and senses it to Y. Every word adds only an NMOS stack to the line, and peral_nor2_0 drives each word line as NOR(CLK, the word's inverted select), so that no word line rises before CLK falls. The ROM word cells are generated from the block's ROM table, block/regfile/rom.txt (one hexadecimal code a word): `make` builds a peral_rom4_HEX for each nonzero code, of one 0.15 um NMOS from BLn to VSS for each 1 bit, gated by WL, so a user's own table builds its own cells. In the Liberty each BLn is a three-state output with function 0, enabled by WL, and LINE is an inout with function 1, three-state on PRE_B, with the arc LINE to Y, so that OpenSTA times a read from the word line's select through the driver, the stack and the line to Y (tests/test_line_timing.py). A path that starts at CLK through the driver is clock network to OpenSTA, which the block's timing must state. LINE's max_capacitance (10 fF) is the line that the keeper and the precharge device were sized for, and PRE_B's min_pulse_width is measured at that load. The Verilog model of peral_pchg_1 holds LINE at a weak 1 while Y is low, as the keeper does. doc/keeper.md gives the keeper's margin over the off current of a full line and the time that one stack takes to pull the line through the sense threshold against it. The register file has no precharged port yet.

What the request asks for and is not built yet is listed in signoff/pending. peral_dlhq_1's topology and sizes come from doc/leakage_study.md, which draws, extracts and benches latch candidates against sg13g2_dlhq_1 and fails if the latch in `peral/cells.py` is not the one it chooses. The latch has one GATE inverter and a storage loop of 0.15 um devices, whose diffusion widens to 0.30 um only where a contact lands (doc/template.md). Its Liberty carries setup, hold and pulse width as well as its delays, and doc/latch_timing.md compares these with sg13g2_dlhq_1's Liberty. peral_dlclkp_1, the word-line clock gate, holds its enable in a latch of the same form that is transparent while CLK is low, and makes GCLK with a NAND and an inverter. Its Liberty cell is a `clock_gating_integrated_cell` with a statetable, so OpenSTA times GATE against the rising edge of CLK from the cell's own setup and hold. peral_a222oi_1 needs one diffusion break whatever the order of its columns, as the brute force of doc/euler_study.md also finds, and its Liberty takes each delay from the side states that are slowest at the grid's corners. peral_cmp_1 compares a stored bit with a search bit, each on a true and a complement line, and is high on a match. Its inputs are legal only with each pair at unlike levels, and its characterisation, Liberty and bench move a pair together.

## Building

```
make          # builds every cell into build/: spice, gds, lef, extraction, lib at tt and ss, verilog
make test     # builds, runs our own tests, the leakage bench, the register file testbench and `signoff run`, then prints signoff/pending
make views    # copies build/{spice,lef,lib,verilog} and the layout, study and latch timing reports of build/doc into the committed tree
make platform-example  # runs tests/cases/orfs_small through OpenROAD-flow-scripts on our platform into build/platform_example
make study    # places the handout's functions and writes build/doc/euler_study.md (also part of make)
make extract-kit    # extracts the kit's counterparts of our cells with signoff/kit.toml (also part of make)
make bench    # runs each cell and its kit cell on the bench into build/bench (also part of make)
make datasheets     # writes build/datasheets/CELL.md and CELL.svg from the bench, Liberty, LEF and GDS (also part of make)
make leakage-study  # DC sweeps, schematic and drawn latch candidates and both extracted latches into doc/leakage_study.md
make driver-sizing  # peral_inv_4, peral_buf_4 and peral_a222oi_1 candidates drawn, extracted and benched against the kit's into doc/driver_sizing.md
make keeper   # the line-end cell's keeper against a full line of off stacks, and one stack's pull, into build/doc/keeper.md (also part of make)
```

Characterisation and the benches against the kit are described in doc/characterisation.md, and each cell has a one-page datasheet in doc/datasheets/. peral_tiehl has a bench of its own (`.venv/bin/python -m peral.tie_bench`), which loads HI and LO with 1 uA, starts the cell from the wrong levels and compares its leakage with sg13g2_tiehi and sg13g2_tielo together. peral_inv_4, peral_buf_4 and peral_a222oi_1 are sized in doc/driver_sizing.md. It runs one ngspice process per table on `nproc` workers (set JOBS to use fewer).

The first `make` creates a Python 3.12 virtual environment in .venv with uv, installs the pinned requirements.txt and then ihp-gdsfactory 2.0.1 with --no-deps. The gdsfactory stack installs and runs here, so the fallback to our own layer map with klayout.db is not used.

Committed views (spice/, lef/, lib/, verilog/, doc/layout.md, doc/euler_study.md, doc/latch_timing.md, doc/keeper.md, doc/datasheets/ and doc/regfile.md) must equal a fresh build, so run `make views` after changing a cell or the placer and commit the result. The study's run times go to doc/euler_study_times.md, which is not compared. GDS and extraction output stay in build/ and are never committed.

## Register file

block/regfile/regfile.v is the second-release 4-word by 4-bit latch-array register file, structural Verilog with every device cell of the library in it. WE, WADDR and WDATA pass through input latches that are open while CLK is low, so they may change just after the rising edge of CLK, as flops drive them. Each of them reaches its latch through an inverter pair, and peral_inv_4 drives the input latches' GATE, so that they close before the flops' new values arrive. Each word has a peral_dlclkp_1 clock gate, enabled by the held WE and the word's decode, whose GCLK opens the word's storage latches while CLK is high after the edge that follows. RDATA reads the word at RADDR combinationally, through peral_a222oi_1 for words 0 to 2 and peral_a22oi_1 for word 3. MATCH is high for each word that equals SKEY, from one peral_cmp_1 per bit on the stored bit and its complement, with a mask bit of the compare logic tied by peral_tiehl. peral_buf_4 drives RDATA and MATCH.

`make block` flattens it in Yosys (block/regfile/synth.ys) into build/block/regfile_synth.v, and OpenROAD-flow-scripts places and routes that netlist on our platform with the design configuration block/regfile/config.mk, in a fresh work folder under build/block/orfs. Every instance of the flattened netlist is set dont_touch right after the supply pins are joined (block/regfile/dont_touch.tcl), and the clock tree step skips the block's own clock nets (block/regfile/clock_nets.tcl), because OpenROAD's clock_tree_synthesis rewires the clock pins of dont_touch sinks and stops with ODB-0370. The flow runs on one thread, so that a rebuild gives the same block. Its final database and GDS are copied to build/block/regfile.odb and regfile.gds, which signoff's routed check reads. `make block` then writes the routed netlist without supply ports (block/regfile/netlist.tcl), runs the register file bench at tt and ss, and writes the block report that `make views` copies to doc/regfile.md, with the cells that the flow added counted apart. The report fails if an instance of the flattened netlist is missing from the routed block or placed as another cell, and if a cell of the library is not in the routed block, so that signoff's routed check is not the first to find an unused cell. `make regfile-test` runs the Icarus testbench (block/regfile/regfile_tb.v) on the routed netlist with our cells' Verilog and their specify delays. It writes, reads and searches every word, including a search that matches no word and one that matches two.

The bench (`.venv/bin/python -m peral.regfile_bench --corner tt`, or ss) is also signoff's regfile bench. It extracts the routed database with OpenRCX and the platform's rules (block/regfile/extract.tcl), times the routed netlist with OpenSTA on our Liberty and block/regfile/regfile.sdc (block/regfile/timing.tcl, read by peral/block_timing.py), and prints the worst setup and hold slack. It then runs the testbench with `+state` to dump every net after the last write, and sums each instance's leakage in that state, from ngspice runs on the extracted cells, for our cells and for the kit's cells in the same netlist (peral/block_leakage.py). tests/test_block_faults.py applies the two planted netlist patches of tests/faults/ to copies of the routed netlist and checks that the timing catches them.

## OpenROAD-flow-scripts platform

block/platform/peral is an OpenROAD-flow-scripts platform laid out like the kit's platform in $FLOW_HOME/platforms/ihp-sg13g2. It takes the kit's technology LEF from $PDK_ROOT, our site, cell LEFs, Liberty and GDS from build/ (run `make` first, or set PERAL_BUILD to another build folder), and the RC estimates, OpenRCX rules, KLayout technology and layer map from the kit's platform by path. Rows are PeralSite with peral_tap at both ends, peral_fill_1 fills them, peral_tiehl ties constants (HI and LO), and peral_buf_4 is the buffer for port buffering, repair and clock trees. The PDN is Metal1 followpins with Metal4 and Metal5 straps and its pins on Metal5, because a small block has no room for the kit's TopMetal ring. peral_cmp_1, peral_dlclkp_1, peral_tiehl, peral_tap and peral_fill_1 are dont_use for the resizer and synthesis. cells_latch.v maps latches onto peral_dlhq_1 and cells_clkgate.v maps OPENROAD_CLKGATE onto peral_dlclkp_1, which tests/test_platform.py checks in Yosys.

A design is pointed at the platform in its config.mk:

```
export PLATFORM = peral
export PLATFORM_DIR = /path/to/peral/block/platform/peral
export SYNTH_NETLIST_FILES = /path/to/netlist.v
```

and run with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/config.mk`. The netlist must be structural PERAL cells for now. ORFS's own synthesis reaches ABC, which cannot map onto the core library (yosys-abc stops on an assertion in its mapper with the speed script, and the area script aborts), because the core has no NAND2 or NOR2. tests/cases/orfs_small is such a design: a clock gate in front of four latches, an AOI read gate and a constant field, with nothing set dont_touch. `make platform-example` runs it into build/platform_example. In a run of that target's flow command on 096df9e, the flow replaced the design's tie cell with 4 peral_tiehl (one for each constant load), added 5 input and 5 output peral_buf_4 and 3 peral_buf_4 in the clock tree of the gated clock, and routed it with an empty detailed-route violation report, in 93 s on six cores. Its GDS was not run through signoff or the kit's DRC.

## Sign-off

The project needs the `signoff` command, which is installed on the machine, as well as ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit in $PDK_ROOT. signoff/peral.toml configures it and includes signoff/peral.limits.toml, the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.
