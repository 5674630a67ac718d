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
- One deck covers a whole table. The input rises and then falls at each grid point, and each edge gets a window of the input ramp plus 2 ns plus 50 ns per pF of load. The time step is 1 ps under light loads and up to 10 ps under heavy ones, which agrees with a 1 ps step everywhere to within a tenth of signoff's 5 percent or 2 ps.
- Internal energy is the charge drawn from VDD over an edge's window times the supply, less the static current at the window's end times its length, and less the load's C V^2 on a rising output.
- Pin capacitance is the charge delivered by the input source over one edge divided by the supply, at an input slew of 96.6 ps and a load of 1 fF, averaged over the side states.
- Leakage is simulated by DC operating points for every input state. It is the power delivered by every source, the supply and the driven inputs, so that gate leakage through an input counts. cell_leakage_power is the mean over the states.

Each ngspice process runs one thread in its own folder under build/char/CORNER/CELL, and the decks are spread over `nproc` workers.

## Cross-checks

signoff's models checks simulate the tables, capacitances, energies and leakage again. Our own second simulation, `peral/leakage_bench.py`, shares no code with the characteriser. It simulates every input state of every cell with its own deck and compares each with Liberty's leakage_power, and `make test` fails if any state differs by more than 2 percent. The tests also compare one pin capacitance with a hand calculation from the kit's model parameters, and one table delay with a transient bench written apart from the characteriser.

## Runs and time

| cell | side states | ngspice runs per corner | time for both corners on one pinned core (s) |
|---|---|---|---|
| peral_inv_1 | 1 | 2 | 8.7 |
| peral_a22oi_1 | 12 | 13 | 253.5 |

The times come from one run of `peral.characterise` with one worker, pinned with taskset to one core of this 8-core machine while other work ran on the remaining cores. In one run of .ci/run on a clean clone pinned to two cores of this machine, the step took 141 s with two workers and the whole of .ci/run 283 s. Tabulating every side state will not scale to peral_a222oi_1, whose inputs each have nine, so that cell will need the slowest states chosen from a few grid points first.
