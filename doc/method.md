# Moment method and OpenSTA

We turn a coupled set of RC trees into files that OpenSTA reads: a reduced SPEF whose pi model and `*RC` come from the moments of each switching mode, the same models as OpenSTA commands, an extractor-style detailed SPEF and an SDF of wire delays. This note gives the method as it is built and what runs of OpenSTA 3.1.0 on this machine showed about how it uses each file. The moment method follows "Moment Computation of Coupled RC Trees" (sections 2 to 4).

## Nets

A net file (JSON, SI units) holds one or more trees. Each tree has a root at its driver pin, with the driver cell, its input pin and the input slew, nodes with ground capacitance, resistors and distributed lines from parent to child, and sinks named by their receiver cell and pin. Couplings join nodes of two trees, or run along two lines of equal length with their orientation. A generated net holds wire capacitance alone and says so with `"pin_capacitance": "from_liberty"`. Before any moment is taken, each receiver's pin capacitance from our Liberty is placed on its sink node, because OpenSTA takes an `*R_NET` pi as the whole load (below).

The generator draws each net from its seed with NumPy's default generator:

| item | drawn |
|---|---|
| victim tree | a trunk from the driver, then 1 to 4 sinks, each at the end of 1 or 2 segments from a node already placed |
| aggressor trees | 1 or 2, each a lead, then the segments that face the victim's in a chain, a tail half the time and a second sink on a branch half the time |
| segment | layer M2 to M5, length 2 to 80 um (log-uniform), lumped (half its capacitance at each end) or distributed, each with even odds |
| coupling | 1 or 2 victim segments an aggressor, each faced by an aggressor segment of the same layer, length and kind, coupled at 20 to 70% of the segment's capacitance, with either orientation |
| cells | victim driver INVx1/A, NAND2xp5/A or /B, or DFFHQNx1/CLK; aggressor driver INVx1/A; receivers INVx1/A, NAND2xp5/A or /B, DFFHQNx1/D |
| input slew | 10 to 160 ps (log-uniform) |

The layer table is the asap7 platform's (M2 46.2 ohm/um and 0.185 fF/um, M3 36.3 and 0.154, M4 20.3 and 0.189, M5 19.3 and 0.172). A draw is kept only if, with every tree taken as victim in every mode, y1 is within its driver's max_capacitance and the driver's slower output transition at y1 (our Liberty, at the root's input slew) is within the smallest max_transition of its receivers. Seeds 0 to 999 form the training range and seeds 100000 to 100999 the unseen range.

| range | candidates | kept | y1 past max_capacitance (victim, aggressor) | slew past max_transition (victim, aggressor) |
|---|---:|---:|---:|---:|
| training | 1000 | 669 | 250, 8 | 66, 49 |
| unseen | 1000 | 687 | 244, 8 | 49, 39 |

A candidate can fail on more than one tree, so the reasons add to more than the rejections. The figures come from `gull-trace nets --range training` and `--range unseen` on commit e69fd83 with the tt library of that commit. Most rejections are NAND2xp5 victims, whose max_capacitance is 23.04 fF.

## Moments and modes

The engine gives the node moments m0 to m3 of every run (one tree's root driven by a unit impulse, the other roots grounded) without cutting any line into sections. A switching mode is a sum of runs: the victim's run plus, for each aggressor, its run times +1 (same edge), 0 (quiet) or -1 (opposite). The writers use the uniform modes, in which every aggressor of a tree does the same.

| figure | from the mode's moments |
|---|---|
| equivalent Elmore delay at a node | -m1, the sum over the path of R (C + k Cc) with k = 1 quiet, 0 same and 2 opposite |
| driving-point moments y1 to y3 | the order-k currents at the victim's root |
| pi model | C_far = y2^2 / y3, R_pi = -y3^2 / y2^3, C_near = y1 - C_far, used where 0 < C_far < y1 and R_pi > 0 |
| two-moment fallback | C_near = 0, C_far = y1, R_pi = -y2 / y1^2 |
| capacitor | y1 alone, where y2 >= 0 |

The engine and both fallbacks are held against ngspice by the moment and Elmore benches ("Results", section Moment proof).

## Files

`gull-trace write NET` gives the files below. The load model built today is `elmore`, in which each load's `*RC` is its equivalent Elmore delay in the mode.

| file | what it holds |
|---|---|
| NET.v | drivers fed from input ports (a flop's clock from `clk`), receivers on each tree's net, side inputs tied high, receiver outputs on output ports |
| reduced_MODE_EDGE.spef | one `*R_NET` per tree: `*DRIVER`, `*CELL`, `*C2_R1_C1` (near, R_pi, far) and one `*RC` per load, no `*Q` or `*K` |
| max.spef, min.spef | the opposite mode with each load's larger value of the two edges, and the same mode with the smaller |
| reduced_MODE.tcl, reduced.tcl | the same models as `sta::set_pi_model_cmd` and `sta::set_elmore_cmd`, one line per edge and analysis (reduced.tcl: max from opposite, min from same) |
| detailed.spef | one `*D_NET` per tree, wire alone, lines in symmetric pi sections of at most 5 um, couplings as two-node `*CAP` on both nets |
| interconnect.sdf | INTERCONNECT per driver and load, rise and fall, (min:typ:max) from the same, quiet and opposite modes |

## How OpenSTA uses what we write

Each item below was shown by a test of tests/test_opensta.py, run with OpenSTA 3.1.0 and its default delay calculator, unless it says otherwise. `D(s, C)` and `S(s, C)` are the driver's cell delay and transition tables of the output edge at input slew `s`.

**Reach of an `*R_NET`.** OpenSTA keeps a pi model read from SPEF under the rising driver edge and max analysis only. With an `*R_NET` the max rise arrival moves, while the max fall and both min arrivals stay those of a run with no parasitics, with no warning. The commands files set both edges and both analyses and give the same max rise arrival to 1e-6 ps. The net bench is therefore to load the commands, and the SPEF files serve other tools.

**Pin capacitance.** OpenSTA takes the pi of an `*R_NET` as the whole load and adds no receiver pin. A short net (1 ohm, 2 fF, one INVx1 load) written with the pin in its moments gives a driver arrival equal to `D(s, 2.615 fF)`, and written without it `D(s, 2 fF)`, each within 0.01 ps. A `*D_NET` is the other way round, so the detailed file holds wire alone.

**`*RC` on a plain capacitor.** Where `R_pi` is below a thousandth of the driver resistance, or `C_far` below a thousandth of `C_near`, or either is 0, the driver arrival is `D(s, C)` and its slew `S(s, C)` with `C = C_near + C_far`, the wire delay is `*RC` itself and the load slew is the driver's slew (exact to 0.001 ps at `*RC` of 5 and 20 ps).

**`*RC` on a pi.** OpenSTA drives the pi from a source ramp behind a resistance and passes the driver's waveform through one pole of time constant `*RC`:

1. The driver resistance is `Rd = ln 2 (D(s, C + 1 fF) - D(s, C)) / 1 fF`.
2. A source ramp from 0 to 1, starting at `t0` and lasting `dt`, behind `Rd` into a capacitor `Ceff` crosses 50% at `D(s, Ceff)` and 10% at `D(s, Ceff) - S(s, Ceff) / 2`, and over the window `min(S(s, Ceff) / 0.8, 1.4 dt)` it draws the same charge through `Rd` into `Ceff` as into the pi. These three conditions fix `t0`, `dt` and `Ceff`.
3. The driver pin's waveform `v_o` is that ramp behind `Rd` into the pi. Its arrival is reported as `D(s, Ceff)` and its slew as the 10 to 90% time of `v_o`.
4. The load waveform is `v_o` through `1 / (1 + s *RC)`. The wire delay is the 50% time of the load minus that of `v_o`, and the load slew is the load's 10 to 90% time, never below the driver's. An `*RC` below a thousandth of the driver slew is taken as the wire delay itself.

Where `C_near` is below a thousandth of `C_far` (our two-moment fallback writes `C_near = 0`), `Ceff` is `C_far` and the driver arrival is the 50% time of `v_o`. `gull_trace/wire_delay.py` carries this relation. On an INVx1 driving an INVx1 through `*C2_R1_C1 3 300 5` (pi) and `0 300 8` (far only) at a 20 ps input:

| branch | edge | `*RC` (ps) | wire delay OpenSTA (ps) | ours (ps) | load slew OpenSTA (ps) | ours (ps) |
|---|---|---:|---:|---:|---:|---:|
| pi | rise | 5 | 4.9417 | 4.9414 | 78.9430 | 78.9568 |
| pi | rise | 20 | 18.3938 | 18.3912 | 93.0430 | 93.0651 |
| pi | fall | 5 | 4.9124 | 4.9119 | 63.6505 | 63.6591 |
| pi | fall | 20 | 17.8912 | 17.8889 | 79.8917 | 79.8965 |
| far only | rise | 5 | 4.9416 | 4.9412 | 81.7641 | 81.7687 |
| far only | rise | 20 | 18.4286 | 18.4264 | 95.5572 | 95.5683 |
| far only | fall | 5 | 4.9134 | 4.9130 | 66.4775 | 66.4820 |
| far only | fall | 20 | 17.9673 | 17.9653 | 82.3211 | 82.3322 |

The figures are printed by `python -m pytest tests/test_opensta.py -k pole -s` on commit e69fd83, which holds each within 0.1 ps. At `*RC` 20 ps the wire delay is 1.6 to 2.1 ps below the `*RC`, so the relation is not the identity. Our solve of step 2 runs to convergence, while OpenSTA stops its Newton steps once each is under 1%. That leaves a few hundredths of a ps here and grows on strongly shielded pi models, which is why the SDF check below allows 0.2 ps.

**SDF.** An INTERCONNECT value is taken as the wire delay itself, rise and fall separately, the max value in max analysis and the min value in min analysis. typ is not used. With no SPEF the driver sees its pins' capacitance alone. Our SDF therefore carries, for each edge and mode, the wire delay that OpenSTA gives that mode's reduced model by the relation above, and on every sample net, edge and mode it lies within 0.2 ps of OpenSTA's wire delay with that mode's commands. The driver's IOPATH per mode is not written yet (it comes with the fit), so a netlist with our Liberty and the SDF alone still times each driver at its pins' capacitance.

**Warnings and annotation.** OpenSTA prints a warning and goes on for a pin it cannot find, and it drops without a word an `*RC` on a pin of another net. Our arrivals script fails on any Warning or Error line and unless the annotation report finds no partially unannotated driver. A `get_property` arrival asked right after `read_spef` ended OpenSTA with a segmentation fault (exit status 139) in runs while the script was written, so the script updates timing first, and no test asks it the other way.

**Detailed SPEF.** OpenSTA reads our detailed files with no warning. In a run outside the tests on a hand-written pair of nets, it grounded each coupling capacitor at a factor of 1, added the load pins and reduced the net to a pi and Elmore delays of its own, so the baseline times every aggressor as quiet.

## One sample net

Training seed 0: a DFFHQNx1 victim with three loads (clock slew 109 ps) beside one INVx1 aggressor. Arrivals (ps) at the victim's driver pin and at its second load, from `gull-trace write` and `gull-trace arrivals` on commit e69fd83:

| file | QN max rise | QN max fall | load max rise | load max fall | load min rise | load min fall |
|---|---:|---:|---:|---:|---:|---:|
| none | 79.307 | 79.516 | 79.307 | 79.516 | 79.307 | 79.516 |
| detailed.spef | 168.283 | 157.824 | 181.393 | 170.873 | 181.393 | 170.873 |
| reduced_same_rise.spef | 167.085 | 79.516 | 179.730 | 79.516 | 79.307 | 79.516 |
| reduced_quiet_rise.spef | 168.239 | 79.516 | 181.348 | 79.516 | 79.307 | 79.516 |
| reduced_opposite_rise.spef | 172.314 | 79.516 | 185.900 | 79.516 | 79.307 | 79.516 |
| reduced_same.tcl | 167.085 | 157.670 | 179.730 | 170.261 | 179.730 | 170.261 |
| reduced_quiet.tcl | 168.239 | 157.777 | 181.348 | 170.826 | 181.348 | 170.826 |
| reduced_opposite.tcl | 172.314 | 161.074 | 185.900 | 174.598 | 185.900 | 174.598 |
| reduced.tcl | 172.314 | 161.074 | 185.900 | 174.598 | 179.730 | 170.261 |
| interconnect.sdf | 79.307 | 79.516 | 92.892 | 93.038 | 91.950 | 92.106 |

The SPEF rows show the reach of an `*R_NET`: only the max rise moves. The SDF row shows the driver at its pins alone, about 90 ps short of the SPEF's. No ngspice figure stands beside these yet, because the net bench comes next.
