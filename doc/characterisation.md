# Characterisation

`zitrim characterise` turns the extracted netlist of each cell into one Liberty library per corner and a Verilog model per cell. It runs ngspice on `build/extracted/<cell>.spice`, the netlist that `signoff extract` writes and that sign-off simulates again, with the kit's cornerMOSlv models. The corners are read from the locked limits, `signoff/zitrim.limits.toml`, so a corner added there is characterised without a change to the code.

| Output | Committed copy |
|---|---|
| `build/lib/zitrim_tt_0p30V_25C.lib` | `lib/zitrim_tt_0p30V_25C.lib` |
| `build/lib/zitrim_ss_0p30V_25C.lib` | `lib/zitrim_ss_0p30V_25C.lib` |
| `build/verilog/<cell>.v` | `verilog/<cell>.v` |

`make library` runs the step last, and `make views` copies its files. Sign-off pairs each committed file with its build copy.

## Conventions

Each library states its conditions in the header: 0.30 V, 25 C, time in ns, capacitance in pF, leakage in pW and energy in pJ. Delays are taken at 50% of the supply and slews between 20% and 80%, reported as measured (`slew_derate_from_library : 1`). The input is a straight ramp whose 20% to 80% time is the index slew, so the whole edge lasts the slew divided by 0.6.

- Delay and slew tables are 7 by 7, indexed by input slew and by total output capacitance.
- Pin capacitance is the charge that the input source delivers over the edge, divided by the swing. The Liberty value is the mean of the rising and falling edges at the middle of the table, the larger over side states.
- Leakage is the supply current of every input state from an operating point, times the supply. `cell_leakage_power` is the mean over the states.
- Internal energy is the supply charge over the edge's window, less the leakage of the state before and after the output's 50% crossing, times the supply, less the load's CV2 on a rising output.

## Table indices

The indices are chosen for each corner from a calibration run of zt_inv_1. The slew index runs from the output slew of a zt_inv_1 that drives one zt_inv_1 input, up to that of a zt_inv_1 at fanout 8 plus 5 fF of wire. The load index runs from one zt_inv_1 input to eight inputs plus the same wire. Both are spread in equal ratios and kept to three significant digits. The calibration runs twice, first with a long window to find the corner's time scale and then with a step bound set from it.

| Corner | Input slew (ns) | Load (pF) |
|---|---|---|
| tt_0p30V_25C | 15.9 to 113 | 0.00267 to 0.0263 |
| ss_0p30V_25C | 100 to 1210 | 0.0026 to 0.0258 |

These come from the committed libraries, which `make library` wrote from the sources of the commit that added them.

## Runs

Each cell and corner has its own folders under `build/charac/<cell>/<corner>/`. The table points of an arc go 13 to an ngspice process, one after another with `alterparam` and `reset`, because loading the PSP models costs about as much as a point. The leakage states share one more process. Every run has one thread, and `--jobs` sets how many run at once (`make library` gives it the core count). A progress line is printed at each tenth of the points.

Each point has a lead, then the rising and the falling input edge, each followed by a window of 30 reference delays. The time step is bounded at a fortieth of the ramp plus one reference delay, so a point takes a few thousand steps at most. The output must be within 2% of its rail at the end of each window, or the step stops. A failed measure, a point missing from the log, a figure that is not a number or a run that did not converge also stop the step. The libraries and models of the previous run are removed before the first simulation, and a library is written through a temporary file, so a failed run leaves none behind.

An arc with several side states is simulated in each of them. Every table entry takes the state with the largest delay at that point, and its slew and energy come from the same state.

## Verilog models

The model of a cell assigns its outputs from the Liberty function and carries a specify block. Each path delay is the `cell_rise` and `cell_fall` entry of the tt library at the middle of the index, which is the fourth slew and the fourth load. The model states that point in a comment above the block.

Liberty and Verilog read the same operators with different precedence. Liberty binds `^` tighter than `&` and reads two inputs side by side as an AND, while Verilog binds `&` tighter than `^`. The step therefore parses the Liberty function by Liberty's rules and writes it with every inner operation in parentheses. It then reads the written expression back by Verilog's rules and compares its truth table with the cell's transistor networks for every input vector, and it stops on any difference before the first ngspice run.

## Rise to fall ratio

`benches/ratio_zt_inv_1.sp` drives zt_inv_1 from a zt_inv_1, which a third zt_inv_1 shapes, and loads it with four zt_inv_1. Sign-off runs it on the extracted netlists at both corners. The deck prints the rise and fall delay of each arc, named by its pins and, for a cell with side states, by the state. `python3 -m zitrim.ratio benches/ratio_zt_inv_1.sp` pairs rise and fall of the same name and prints the least and greatest ratio at full precision, so that a ratio just past a limit is never printed on it. It reads the delay measures from the deck and fails when one of them is missing from the log or when the log holds any ngspice error, a failed measure among them. Sign-off itself voids a run on a failed measure only when another line uses it, so without this an arc whose measures both failed would drop out of the ratio unseen. The figures below are from the ratio bench of `signoff run signoff/zitrim.toml` in `.ci/run` on a fresh clone at 1836c66, on the extracted netlist that the run built and against the libraries committed here.

| Corner | Rise delay (ns) | Fall delay (ns) | Ratio | Input slew, rise and fall (ns) |
|---|---|---|---|---|
| tt_0p30V_25C | 48.54 | 43.34 | 1.1199 | 16.94, 16.39 |
| ss_0p30V_25C | 311.4 | 348.4 | 0.8939 | 103.1, 141.8 |

## Known offsets

For the single stage of the ratio bench, the Liberty tables predict a slower fanout of four than the bench measures. We read the committed tables bilinearly at four times the pin capacitance, with each output edge at the bench's slew of the input edge that causes it. At tt they give 53.3 ns (rise) and 48.2 ns (fall), 10% and 11% above the bench, and at ss 318.1 ns and 408.8 ns, 2% and 17% above. Charge over swing counts the charge that the load inverters draw through their gate to drain capacitance after the edge has passed its 50% point, and that charge does little to slow the edge.

This excess does not carry over to a path. The tables are taken with straight ramps, and the edge of a sub-threshold inverter has a long tail outside its 20% to 80% span, so a stage that another cell drives switches later than a ramp of the same slew would make it. The tables therefore hold for a stage driven by a ramp but read fast in a chain of cells, as the review runs of *zitrim architecture*, section "Timing in a path", found on zt_inv_1 chains. Setup checks on these tables are optimistic and hold checks pessimistic. The project has no chain bench of its own yet, so we give no figure for the error here, and the pending row `block:timer:critical_path` keeps it open.

The falling output of zt_inv_1 has a small negative internal energy at every point of both tables. The committed tt table holds -2.39e-5 to -4.07e-5 pJ on the fall against 2.07e-4 to 2.26e-4 pJ on the rise. The input's rising edge pushes charge back into the supply through the pmos gate to source capacitance while the output falls. The sum of rise and fall, which sign-off compares with ngspice, is positive.

## Checks of our own

Sign-off repeats the delays, slews, capacitances, leakage and energies with its own ngspice runs. Besides that, `make library-tests` runs a deck of its own on the extracted zt_inv_1 at the tt point where rise and fall differ most, and holds both delays to 2% and to the right edge. On the committed library that point is the smallest slew and the largest load (15.9 ns and 0.0263 pF), where the table gives 102.63 ns (rise) and 90.97 ns (fall) and the same deck, run on the extracted netlist that `.ci/run` built at 1836c66, gives 102.80 ns and 91.13 ns. The unit tests hold the specify delays to the table entries at the stated point, the energy of one point to a hand calculation, and the ratio pickers to unequal values in both orders.

The step parses each library it has made before it writes anything, and fails when an index of a timing or power table runs past the input's `max_transition` or the output's `max_capacitance`. Both limits are the last index of the tables, and the library tests hold the built libraries to that. A run with `--cells` that names only some of the drawn cells (those whose description names a PCell) writes its views to build/charac/subset/ and leaves build/lib/ and build/verilog/ alone, because each library's indices come from its own run's calibration. A library of a corner that the limits no longer list is removed.
