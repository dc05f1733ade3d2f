# gull-trace

gull-trace measures how far OpenSTA's timing of flop-to-flop and ring-oscillator paths on ASAP7 drifts from transistor-level ngspice once the wires between cells are coupled, and it writes the parasitics that close that gap. Its heart is the moment method for coupled RC trees of "Moment Computation of Coupled RC Trees".

Every number in our models comes from our own ngspice runs of the kit's cell netlists. No table is copied from a shipped library.

## What is built

The characteriser writes our own Liberty (NLDM) and Verilog models for the release-1 cells at the tt corner (7nm_TT, 0.70 V, 25 C): INVx1, INVx2, BUFx2 and NAND2xp5, the flip-flop DFFHQNx1, the scan flip-flop SDFHx1 and the high-transparent latch DHLx1, each with the suffix `_ASAP7_75t_R`. A cell any of whose tables still misses the refinement bound after the last pass is left out of the written library, named on stderr and in liberty/char_tt.md with its worst miss, and must stand in signoff/pending until it passes.

| view | file | written by |
|---|---|---|
| tt library | liberty/gull_asap7_tt.lib | `make liberty` |
| CI sample (INVx1 in full, DFFHQNx1 CLK to QN and the setup of a rising D) | liberty/sample_tt.lib | `make liberty`, rebuilt in CI by `make sample` |
| Verilog models with specify delays | liberty/verilog/*.v | `make liberty` |
| runs and refinement report | liberty/char_tt.md | `make liberty` |
| receiver models of every input pin | liberty/receivers_tt.json | `make liberty`, or `gull-trace receiver-models` alone |

Delay and slew tables start on a 7 by 7 grid, log-spaced from 5 to 320 ps and over the kit's load range of the cell. Each grid cell's centre is simulated, and the cell is split where the bilinear value misses ngspice by more than 2% or 0.8 ps, for at most 3 passes. The library uses the kit's units and thresholds (ps, fF, fJ, pW, delay at 50%, slew from 10 to 90%). The input waveform is a straight ramp from rail to rail whose 10 to 90% time is the slew. Pin capacitance is the input's charge between the settled states on either side of a 10 ps edge, over the swing. A combinational input is taken with its other inputs non-controlling, so that its output switches. With another input controlling, a NAND2xp5 input draws less charge, so OpenSTA times a net that drives it late, which is pessimistic for setup and optimistic for hold. Each edge is held for 1 us, because a stack node behind the input can take 100 ns to settle, and what the input leaks in its new state is taken out. The rise and fall figures of a pin therefore agree to within the leakage read. Leakage of each input state is the current that VSS and the input sources return after a 2 us hold, because ngspice rounds the VDD branch current in steps of 0.23 pA. A specify delay in the Verilog models is the table entry at an input slew of 20 ps and a load of 2.88 fF.

Before its tables, each cell runs every deck template once more at a quarter of its time step. A delay or slew that moves by more than 0.5% or 0.1 ps, whichever is larger, a charge or an energy by more than 1%, or a leakage by more than 0.5% stops the build, unless signoff/pending lists it as `gull-trace:step:CELL/TEMPLATE`. The figures nearest their bounds, and any listed miss, are in liberty/char_tt.md.

### Flip-flops and the latch

The operating point of DFFHQNx1 with CLK and D low does not converge, so every deck of a stored bit runs from `uic`, with `.ic` on the output at the level of the value to be stored, and a clock pulse in a 400 ps preamble stores that value through the data pin before anything is measured. The other data inputs present the data pin to the stored bit during the preamble (SE low on SDFHx1). CLK to output delay, slew and energy come from two captures in one deck, and the table is refined like a combinational one. The first measured capture comes 80 ps plus 40 ps per fF of load after the preamble, so that the output stored by the preamble has settled into the load first. At CLK slew 5 ps and 46.08 fF, moving it 2 ns later moves cell_fall of DFFHQNx1 by less than 0.05 ps (tests/test_flop.py). The latch's D to Q arc is taken in the same deck with CLK held high after the preamble and D rising then falling.

Setup, hold and pulse width are found by bisection. A flip-flop run passes when the output ends within 10% of the captured value's rail and its last 50% crossing comes at most 10% later after the clock's 50% point than in a reference run with the data (or the pulse end) far from the clock edge. Each point is bracketed from its neighbour in the table (10 ps either side, doubled outwards up to 400 ps from the clock edge) and bisected to 0.5 ps, and the passing end is written. A point with no pass in the widest bracket stops the build with an error that names it. The tables sit on a fixed 5 by 5 grid of 5, 20, 80, 160 and 320 ps (data slew by CLK slew), with the output loaded by 0.72 fF. min_pulse_width holds the high pulse in rise_constraint and the low pulse in fall_constraint, each the larger over both captured values. A pulse shorter than the ramp turns where its two ramps meet.

SDFHx1 stores SE ? SI : D, and each of D, SE and SI has its own setup and hold against the rising clock edge. Each entry is searched under every set of levels of the other two data inputs in which its pin decides the stored value, and the largest is written. D is searched with SE low and SI either way, and SI with SE high and D either way. SE decides only where D and SI differ, and then it can store either level, so each SE entry is searched once with D low and SI high and once the other way. A pin that decides nothing under its side levels is refused before any run.

DHLx1 follows D while CLK is high, and its setup_falling and hold_falling are taken against the closing (falling) clock edge. Its output follows D while the clock is open, so a clock-to-output delay means nothing there, and a run passes on its own criterion instead. Q must end within 10% of the captured value's rail. In a setup run, its last 50% crossing must come at most 10% later after D's 50% point than with D well inside the open phase. In a hold run, Q must also stay within 10% of the rail from the clock's closing on (or from D's leaving edge, if that comes first).

| cell | arcs | constraints |
|---|---|---|
| DFFHQNx1 | CLK to QN (rising_edge) | setup_rising, hold_rising on D; min_pulse_width on CLK |
| SDFHx1 | CLK to QN (rising_edge) | setup_rising, hold_rising on D, SE and SI; min_pulse_width on CLK |
| DHLx1 | CLK to Q (rising_edge), D to Q (combinational) | setup_falling, hold_falling on D |

A flop held for more than a few ns stalls ngspice's step control, because stack nodes that its edges drove past the rails drift back for microseconds. Its leakage states therefore come from DC solves at each state's input levels, started from `.nodeset` on every node at its voltage at the end of a short run that stored the state. Gmin and source stepping are off, because they start afresh and lose the stored value. The solve runs with KLU at reltol 1e-2. With ngspice's default solver, DHLx1 storing 0 with CLK low converged at no tighter setting, and in the states where both converged 1e-2 moved the current by under 0.1%. In SDFHx1 with CLK high and QN low the solve is numerically noisy by about 2% at every setting tried, and the pending list holds that miss. A solve whose output is not at the state's level fails. Pin capacitance uses a 5 ns hold in place of 1 us, with the same settled test. Data inputs of a flip-flop are taken with CLK high. D of DFFHQNx1 with CLK low does not settle within the hold, and that state stands in signoff/pending. D of the latch is taken with CLK low, where it is closed.

Every deck of the kit's cells runs with abstol=1e-11, and all but the leakage deck and a combinational cell's pin-capacitance deck with the KLU solver. The pin-capacitance deck of BUFx2 stalls with KLU and runs in a second without it, while the charge of DHLx1's D settles within the hold only with KLU. With ngspice's default solver and abstol of 1 pA, the floating nodes of SDFHx1's scan mux take some 19 Newton iterations a time step, and one run takes minutes. The inner node of BUFx2 stalls its arc and leakage decks in the same way. With both changes a step takes about two iterations. In the runs compared before and after (clock to output of DFFHQNx1 and DHLx1 at 5 ps and 46.08 fF, A to Y of BUFx2 at 5 ps and 1.44 fF), delays and slews moved by under 2 fs, and the leakage of INVx1 and NAND2xp5 by under 0.001%. Over the whole table of DFFHQNx1, where the later first capture came in too, entries below the heaviest load moved by at most 0.17 ps (fall_transition at 40 ps and 0.72 fF, 0.8%).

### Yosys mapping

`gull-trace map` synthesises a design with Yosys (`read_slang`, `synth`, `dfflibmap -liberty` and `abc -liberty` on our library), writes the netlist, and times its worst register-to-register path with OpenSTA, failing on any Warning or Error line.

```
gull-trace map tests/cases/designs/scan_counter.sv --top scan_counter --out build/map
```

The sample design is an 8-bit counter with a scan chain and a count enable held in a latch. dfflibmap maps a register onto a cell only when the output function is the bare state variable, so the library writes QN as `IQN` and Q as `IQ`. It maps the counter's flops onto DFFHQNx1 with an inverter behind QN, and the enable latch onto DHLx1. It does not use SDFHx1, whose next state is a mux, so the scan mux comes out as NAND2xp5 and inverters. `abc -liberty` refuses a library without a buffer cell.

### Receiver models

A receiver draws only part of its charge by the time its driver crosses 50%. Gate capacitance is lower below threshold, and the Miller charge comes once the receiver's own output moves. A Liberty pin capacitance is one capacitor, and OpenSTA 3.1.0 uses none of Liberty's receiver capacitances in any delay calculator, so OpenSTA times a path of small gates late with pins alone (see Mapped-design paths below). We therefore carry each input pin as a small RC model inside the SPEF that we write: C1 at the pin, and C2 behind a resistor R_r. The Liberty stays plain, with the charge over the swing as its pin capacitance.

Each pin's model comes from one ngspice run per edge (gull_trace/decks/receiver.sp) in one context:

| item | value |
|---|---|
| driver | INVx1, its input a rail-to-rail ramp of 20 ps (10 to 90%) |
| receiver | the kit cell, 1 fF on each output, other inputs as in the pin-capacitance runs (a flop's data pins with CLK high, a clock pin with the data pins presenting the stored value, the latch's D with CLK low) |
| charge | the pin's current integrated on a meter in the circuit, sampled with its voltage at 151 times over 150 ps (0.5 ps apart over the first 60 ps), maximum step 0.25 ps |
| settling | the pin and every receiver output must stay within 1% of vdd from half the window on, or the run fails |

C1 + C2 is the larger of the pin's rise_capacitance and fall_capacitance, because OpenSTA drops a net's parasitics when their total falls below its pins' Liberty capacitance for the edge. The share s = C1 / (C1 + C2) and tau = R_r C2 are fitted by least squares to the charge normalised to its value at the end of the window. For each tau the best s is a closed form, and tau is searched over 0 and 37 log-spaced values from 1 fs to 1 ns, then refined by 40 golden-section steps. A best tau in the top interval fails the fit. On some edges the window holds only 87 to 99.7% of (C1 + C2) times the swing, because the edge's own capacitance lies below the larger edge's (the data pins of DFFHQNx1 and DHLx1 fall 12% below their rise) or a stack node charges on long after the window (NAND2xp5 A). A fit to the charge itself then ran tau to the top of the search, while the shape normalised to the window's end fits every pin. A SPEF holds one network per pin for both edges, so s and C2 tau are averaged over the two edges, which keeps the delayed charge that the ladder's W takes. Each pin's entry in the file holds both edges' own fits and the rms misfit of the averaged network on each edge, as a share of (C1 + C2) times the swing. The models and their misfits are in "Results" (section Receiver models).

Receiver models go only into files read with `read_spef -pin_cap_included`, whose first lines give that command. Read without the flag, OpenSTA adds every pin again without a message, and the runner's y1 read-back check fails. The files for users (max.spef and min.spef) hold wire alone with `PIN_CAP NONE` and no receiver model, and users get the receiver-aware models as OpenSTA commands (reduced.tcl), which need no flag. Every file or command set that carries receiver models adds 1e-4 fF at each driver. OpenSTA sums the pins' Liberty capacitance in single precision, so a net written at exactly that sum can fall just below it and be timed lumped on one edge (design review X1).

`gull-trace receivers` writes a pins-included SPEF of receiver models alone for a mapped netlist without wires, so that a design timed from its pins gets them too:

```
gull-trace map tests/cases/designs/scan_counter.sv --top scan_counter --out build/map
gull-trace receivers build/map/scan_counter.v --top scan_counter --out build/map/scan_counter.spef
```

Each net with a load gets one `*D_NET` with the margin at its driver, a 0 ohm resistor from the driver to each load, C1 at each cell load pin and C2 behind R_r. Without the 0 ohm resistors OpenSTA reports every load as unannotated. The reader of the Yosys netlist takes escaped names, bus bits, `assign` aliases (merged as OpenSTA merges them) and constants, and fails with the line on anything else. A timing run with such a file (`opensta.design_arrivals`) checks every arc into every driver of the given nets, in both edges and both analyses, as the net runner does.

### Moment engine

A net file (JSON, SI units) holds one or more RC trees and the coupling capacitors between them. Each tree has a root with its driver cell, input pin, input slew and an optional holding resistance to its grounded source, nodes with their ground capacitance, resistors from parent to child, and sinks with their receiver cell and pin. An edge can also be a distributed line with its total resistance, ground capacitance and length, and a distributed coupling joins two lines of equal length, with `far_end_beside` saying whether the far end of the second line lies beside the far end (`far`) or the near end (`near`) of the first. A resistor loop, a node with two parents or none, a zero or negative resistance, a negative capacitance, a line of zero length, lines of unequal length in one coupling, a distributed coupling to a lumped resistor, a node name containing `@` (which names points along lines), an unknown key, a missing field and broken JSON are rejected with the file, the JSON path and the reason. Node capacitances are taken as written, so receiver pins must be included in them until the net generator places them.

The engine (`gull_trace/rc/moments.py`) follows "Moment Computation of Coupled RC Trees" (sections 2 to 4). Many nets are held as one forest of arrays ordered by depth. Each coupling capacitor is split into two grounded sources, and each order takes one upstream pass (currents) and one downstream pass (voltages), both vectorised over the nodes of one depth in every net. One run is made per driven root, and no linear system is solved. A line is never cut into sections. Its moment of order k is a polynomial of degree 2k in the coordinate z along it (0 at the near end, 1 at the far end), whose coefficients are carried exactly, and the line appears to its tree as a current source J at its near node and a voltage source E in series with its resistance. `Moments.along(line, z)` gives the moments at any point of a line. The switching modes come from these runs by superposition (`gull_trace/rc/modes.py`): quiet, same and opposite for each aggressor, the equivalent Elmore delay of every node, glitch moments with the victim's root held through its holding resistance, the driving-point moments y1 to y3 and the pi model. Where the three-moment pi has C_far outside 0 to y1, the model keeps y1 and y2 alone with C_near = 0.

```
gull-trace moments tests/cases/nets/coupled_trees.json [--victim t2]
```

prints the moments and the equivalent Elmore delay of every node and of the points at z = 1/4, 1/2 and 3/4 of every line (named far node@z) in every mode, the driving-point moments and the pi model.

Two benches prove the engine against ngspice on the nets of tests/cases/nets (written by `python tests/cases/nets/write_nets.py`), five lumped and five with lines. For ngspice each line is cut into 16 and into 32 symmetric pi sections, and the two results are extrapolated as (4 m(32) - m(16))/3, because the sectioning error falls as 1/N^2. The moment bench runs each net as an AC analysis per driven root, over 1e-3 to 1e-2 of 1/(2 pi tau_max) with tau_max the largest m2/m1 of any node in any run, and fits m0 to m7 to the 16-digit results. Its figure is the worst relative error of m1 to m3 over every node, the three points along each line and the driving point. The Elmore bench runs each mode with ideal steps and integrates every switching node against its own source and swing, and every quiet node against its glitch area. A node's error is taken relative to the sum of the magnitudes of the runs superposed there, because the glitch area of a node between two aggressors switching opposite ways can cancel to nearly zero. Both are signoff spec rows, and planted faults in tests/faults turn each from pass to fail: `split_source_sign` and `line_orientation_ignored` the moment row, `no_opposite_doubling` the Elmore row. Timings of the engine are in doc/results.md.

### Nets and writers

The net generator draws coupled sets from a seed and the layer table of the asap7 platform (M2 to M5): one victim tree of up to 40 nodes with 1 to 8 sinks, 1 to 6 aggressor trees driven by INVx2, segments of 2 to 80 um that are lumped or distributed, and facing segment pairs on the same layer. A victim segment can have an aggressor on each side, with 10 to 85% of its capacitance coupled on both sides together. Drivers and receivers are cells of our Liberty. A generated net holds wire capacitance alone (`"pin_capacitance": "from_liberty"`), and each receiver's pin capacitance is placed on its sink node before any moment is taken. A draw is kept only if, with every tree as victim in every mode, y1 stays within the driver's max_capacitance, the driver's slower output transition within the max_transition of its receivers, and each sink's slew within its own receiver's max_transition. The check never enumerates the 3^n modes of a set. y1 and every sink's Elmore delay are linear in each aggressor's direction, so each extreme is the victim's own term plus the magnitude of every aggressor's term, which for coupling capacitors is every coupled aggressor switching the other way (the greatest y1 and delays) or the same way (the least y1). The driver's slew is bounded over that y1 interval by its table at both ends and at every grid load between them, and a sink's slew is the root-sum-square of that bound and ln(9) times the sink's greatest Elmore delay. The tests check a set of 40 trees (tests/cases/nets/range), whose victim has 3^39 modes, and hold the extremes to the enumeration on sets of up to 6 trees. Seeds 0 to 999 are the training range and seeds from 100000 up the unseen range. `gull-trace nets` prints the rejections by reason and a census of the kept nets (set size, nodes, coupling share, the opposite and same over quiet Elmore delay at the worst sink, and how often the same mode's pi model is a capacitor) beside the figures of an extraction of a routed ASAP7 design. A sample of each range is committed in tests/cases/nets/training and tests/cases/nets/unseen, written by `gull-trace nets --range training --candidates 20 --out tests/cases/nets/training` and `gull-trace nets --range unseen --candidates 8 --out tests/cases/nets/unseen`.

```
gull-trace nets --range training --out build/nets/training      # 1000 candidates, with the rejections by reason
gull-trace write tests/cases/nets/training/seed_2.json --out build/files/seed_2
gull-trace arrivals tests/cases/nets/training/seed_2.json --tcl build/files/seed_2/reduced.tcl --out build/sta/seed_2
```

`gull-trace write` gives these files for one net, each saying in its first lines that it is generated and by which command:

| file | contents |
|---|---|
| NET.v | structural Verilog: each driver from its own input port (a flop from `clk`), every receiver on its tree's net, side inputs tied high |
| reduced_MODE.spef | a small `*D_NET` per tree that OpenSTA reduces to the mode's pi model and the equivalent Elmore delay of each load, with the receiver models at the load pins, for the study (`-pin_cap_included`) |
| max.spef, min.spef | for users: wire alone (`PIN_CAP NONE`, no receiver model), the opposite mode with each load's larger value of the two edges, and the same mode with the smaller |
| reduced_MODE.tcl, reduced.tcl | the receiver-aware models as OpenSTA commands for each edge, and for max (opposite) and min (same) analysis |
| detailed.spef | `*D_NET` per tree as an extractor would give it: wire alone, lines in pi sections of at most 5 um, couplings as two-node `*CAP` |
| detailed_receivers.spef | the same wire with the receiver models at the load pins (`-pin_cap_included`) |
| interconnect.sdf | INTERCONNECT from each driver pin to each receiver pin, rise and fall, (min:typ:max) from the same, quiet and opposite modes, of the models with Liberty pins |

Each reduced model is written as a `*D_NET` of a driver node with C_drv, a trunk resistor to an inner node with C_mid, and one resistor per load, from the inner node where the load's delay is at least the trunk's and from the driver node otherwise. OpenSTA reduces a `*D_NET` in each edge and analysis, and with its default delay calculator (dmp_ceff_elmore) that reduction gives back our pi model and load delays. OpenSTA 3.1.0 reads an `*R_NET` into the rising driver edge in max analysis alone, so no written file holds one. A user reads the two files for users as

```
read_spef -max max.spef
read_spef -min min.spef
```

and the study's files, which hold the load pins, as `read_spef -pin_cap_included reduced_same.spef`. The first lines of each file give its read command. A study file read without `-pin_cap_included` has its pins counted twice, with no message from OpenSTA. With receiver models in the target, each load adds P_k T_k + C2_k tau_k to W and P_k T_k^2 + 2 C2_k T_k tau_k + C2_k tau_k^2 to Q (P_k = C1_k + C2_k), because the target's y2 and y3 already hold the shielding of C2. The files for users are solved with each pin's Liberty `capacitance`, and OpenSTA adds rise_capacitance on a rising edge and fall_capacitance on a falling one, which moves 1% of trees by more than 1 ps and a DFFHQNx1 D load by up to 5.2 ps, because the network hangs a load's delay on its own pin (doc/results.md). Other delay calculators time the made-up network itself rather than our model, and arnoldi adds the pins even with `-pin_cap_included`, so the exactness holds for dmp_ceff_elmore alone. With arnoldi (`set_delay_calculator arnoldi` before `read_spef -pin_cap_included`, on the study files that the writer of commit 7d14d48 gave for training seed_19 and seed_3 and unseen seed_100001) the arrivals moved by up to 25.3 ps (37%) from those of dmp_ceff_elmore. No other calculator was tried.

A target with no network of positive values (A < 0, B < 0 or A^2 > (y1 - S) B, mostly the capacitor and two-moment pi models of the same mode) is moved. y1 and every load delay are kept, a capacitor target is written at the corner where OpenSTA takes its capacitor branch, and any other takes the point of the feasible boundary (C_drv = 0) that best holds receiver arrival and load slew in our OpenSTA relation. Each header gives the mode, the edges, the load model and the count of moved trees with the largest move. The commands files carry the targets themselves, with no move. `gull-trace reduced --range training` times the `*D_NET` files of every kept net of a range against commands and writes the counts and costs of doc/results.md.

The SDF values are the wire delays that OpenSTA gives each edge's reduced model, so the SDF and the commands agree on each wire to within a few tenths of a ps. How OpenSTA turns a load's Elmore delay into a wire delay, and the rest of what the tests established, is written up in "Moment method and OpenSTA". `gull-trace arrivals` writes the netlist and times it with one SPEF (`--spef`, with `--pin-cap-included` for a study file), the two user files (`--max` and `--min` together), an SDF or a commands file. Any Warning or Error line of OpenSTA fails it, and so does a load that the parasitics leave out. For every driver the runner also asks OpenSTA for its reduced model in both edges and both analyses (`sta::find_pi_elmore`) and fails a driver with none, one whose y1 read back differs from the file's own with its pins, or one that `report_dcalc` does not show timed with its pi model. OpenSTA drops a net's parasitics without a message when the net's capacitance falls below its pins' Liberty capacitance, and `report_parasitic_annotation` looks at the max side only, so neither of those shows otherwise.

### Net bench

The net bench times drawn nets twice, at transistor level in ngspice and in OpenSTA, and reports OpenSTA's drift at the victim's receivers in each switching mode and victim edge. The same runs are the targets of the fit.

```
gull-trace drift --seeds 100000:100199                  # build/drift/100000-100199.csv and .md
.venv/bin/python -m gull_trace.bench drift              # the 12 unseen nets of signoff's drift rows
gull-trace timestep --range training --rule step --rule fixed --reference   # the deck's step rule, build/timestep
```

One deck (gull_trace/decks/net.sp) is written for each run of a net:

| part | in the deck |
|---|---|
| victim driver | the victim tree's root cell, its input a ramp at the net file's input slew; DFFHQNx1 first stores its value with a clock pulse in a 400 ps preamble, then its clock rises |
| aggressor drivers | each aggressor tree's root cell (INVx2 in drawn nets), its input a ramp at the tree's input slew |
| receivers | the real receiver cell at every sink, its other inputs tied high (a flop's CLK held high), each output loaded with 1 fF |
| lines | N symmetric pi sections, N = max(2, ceil(length / 5 um)), couplings split between facing section ends |
| start | `uic` with every net node at its first level, 100 ps to settle (400 ps behind a flop driver) |
| step | ngspice's truncation-error control at trtol=0.2 (in the `.options` line) under a maximum step of 10 ps, from a first step of 1 fs |

Each net and victim edge has a quiet run (aggressor inputs held), five same and five opposite runs at skews of -1, -0.5, 0, 0.5 and 1 times the victim driver's output slew, and the net has two glitch runs (victim held low with the aggressors rising, held high with them falling). The skew places each aggressor's input ramp so that its driver's output 50% point lands at the victim driver's plus the skew, both taken from OpenSTA's arrivals with the mode's reduced model. ngspice gives at the driver pin and at every victim receiver the arrival from the victim driver input's 50% point to the node's last 50% crossing, the 10 to 90% slew of the same edge, and in the glitch runs the peak as a share of vdd. The mode's figure is the latest arrival over the skews in the opposite mode, the earliest in the same mode and the zero-skew run in the quiet mode.

The step rule was chosen by a second simulation on the decks of the first 12 kept nets of the training range. Each deck was run again at a fixed maximum step of a 100th of the fastest input ramp (a quarter of the fixed step that the decks used before), and every arrival and slew had to stay within 0.5% or 0.1 ps of it, every glitch peak within 0.5% or 0.001 vdd. A reference at a quarter of the new maximum step would show nothing, because at a fast edge the controlled step already lies below it. `gull-trace timestep` runs such comparisons and times every deck in ngspice's processor time, and the figures are in "Results" (section Net bench). The tests repeat the comparison on one delay run and one glitch run.

OpenSTA times the Verilog netlist of the net with our Liberty and `set_input_transition` of each driver input from the net file, with detailed.spef as an extractor gives it (OpenSTA adds the pins), with detailed_receivers.spef, and with each mode's reduced model (load model `elmore`, receiver models inside). The two detailed figures keep the error of lumped pins apart from the drift of coupling. The reduced model goes in as reduced_MODE.tcl, whose commands carry each mode's target itself, so that a tree moved to a feasible `*D_NET` does not move the bench's figure. A failed ngspice run or measure, a receiver cell that our Liberty lacks, a net outside the characterised range and any OpenSTA warning stop the bench, and no figure is filled in. The bench and `gull-trace drift` also list every victim receiver whose ngspice slew passes its max_transition in some run, which the generator's bound cannot always foresee.

### Mapped-design paths

The path bench times whole register-to-register paths of designs mapped onto our cells, at transistor level in ngspice and in OpenSTA with our Liberty and the receiver SPEF of `gull-trace receivers`. It has no wires, so it measures the cells, the Liberty and the receiver models alone.

```
.venv/bin/python -m gull_trace.bench design_paths       # the paths of tests/cases/designs/paths.json
```

The designs are ours (tests/cases/designs): an 8 by 8 multiply-accumulate into a 16-bit register, a 16-bit rotator, and a registered select that steers one of two 16-bit buses, each mapped with `gull-trace map` onto DFFHQNx1, INVx1 and NAND2xp5. paths.json names each path by its design, top, clock port and rule:

| rule | path |
|---|---|
| longest | OpenSTA's worst setup path from a register clock pin to a register data pin, with our Liberty and pins alone |
| widest | the worst such path through the driver of the net with the most pins (ports counted, clock nets left out, ties by net name) |

`widest` goes through the net's driver pin, because `find_timing_paths -through` a net crashed OpenSTA 3.1.0. Each path becomes one deck (gull_trace/decks/design_path.sp):

| part | in the deck |
|---|---|
| path cells | each cell on the path, its side inputs at their non-controlling level |
| side receivers | every other pin on a path net as its own kit instance, its other inputs non-controlling, its output loaded by the Liberty capacitance of its own fanout |
| clock | one ramp of 20 ps for every flop, equal to OpenSTA's `set_clock_transition`; a first pulse stores the launch flop's first value, so that its output makes the edge of OpenSTA's path |
| start | `uic` with every path node and side output at its logic level |
| step | the net deck's rule: truncation-error control at trtol=0.2 under 10 ps |
| figures | arrival at the capture pin from the clock's 50% point to the pin's last 50% crossing, and the 10 to 90% slew at every path pin |

OpenSTA times the same netlist with pins alone, with the receiver SPEF (every driver of a path net checked for its pi model) and with the kit's own NLDM Liberty (TT, RVT) and pins alone. The bench prints the path table and `design_path_error_max_pct`, the worst magnitude of the error with the receiver SPEF, which a spec row holds to 10%. The bound holds with the side receivers' other inputs non-controlling. With the other inputs of the NAND2xp5 loads on the path nets held low, OpenSTA is late by more than 10% on the rotator and mux_bank paths. The signed error, the error with pins alone and with the kit's Liberty, and the worst path-pin slew are stretch rows. OpenSTA keeps one slew per pin, the worst over every arc into it, while the deck holds the side inputs still, so a second table gives each path timed through its own arcs alone. The paths and their figures are in "Results" (section Mapped-design paths).

Everything not built yet stands in signoff/pending, one row each with its reason.

## Set-up on a fresh machine

```
make run     # characterise the tt cells, rebuild the CI sample and run signoff
make test    # the test suite (pytest), as CI runs it
```

Both create the virtual environment in .venv and install the package with its test extra from PyPI. `JOBS=N` sets the number of ngspice runs at once (default: the core count).

The tests compare figures in the field's units (ps, fF, fJ, pW). `pytest.approx` keeps an absolute tolerance of 1e-12 even beside `rel`, which would pass almost any figure in seconds, farads, joules or watts, so tests/conftest.py refuses an `approx` of a value below 1e-9 in magnitude that has no explicit `abs`.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's bsimcmg.osdi |
| OpenSTA (`sta`) | reads our Liberty and times the nets and designs with the files we write, in the tests, `gull-trace arrivals`, `gull-trace drift`, the drift bench and the path bench |
| Yosys (with `read_slang`) | maps designs onto our Liberty (`gull-trace map`, the tests) and reads it in sign-off |
| ASAP7 in $PDK_ROOT/asap7 | cell netlists and model cards |
| OpenROAD-flow-scripts platform asap7 in $FLOW_HOME | cell areas from the platform LEF, and the kit's NLDM Liberty that the path bench times beside ours |
| `signoff` | the project's sign-off |

`signoff run signoff/gull.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, and SIGNOFF FAIL or SIGNOFF ERROR is a failure. CI runs it whole and fails when it fails. A pass covers the cells, corner and spec rows that signoff/gull.toml names, with those of the locked signoff/gull.limits.toml that it includes. The locked file is a copy of the specification's and is never edited here. The rows of signoff/pending under gull-trace: are the project's own open items, which signoff does not judge, and no release is made while the list holds a row.

## Layout

| folder | contents |
|---|---|
| gull_trace/ | kit adapter, ngspice runner, job runner, characteriser (char/), Liberty reader (library.py), net files, moment engine and net generator (rc/), writers (write/), OpenSTA runner and its Tcl (opensta.py, sta/), Yosys mapping (synthesis.py), OpenSTA's wire delay (wire_delay.py), moment proof, net bench, the net deck step study, the reduced SPEF study and the path bench (study/), receiver models (receivers.py, char/receivers.py), spec figures (bench.py), deck templates (decks/) |
| benchmarks/ | timing of the moment engine |
| liberty/ | committed Liberty, Verilog models and the characterisation report (generated) |
| signoff/ | gull.toml, the locked gull.limits.toml, the pending list |
| tests/ | pytest tests, our own inputs in cases/ (nets, decks, designs), inputs from other tools in fixtures/, planted faults in faults/ |
| doc/ | the method as built, the project's review table and results |
