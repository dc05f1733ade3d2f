# Moment method and OpenSTA

We turn a coupled set of RC trees into files that OpenSTA reads: a reduced SPEF whose pi model and load delays come from the moments of each switching mode, the same models as OpenSTA commands, an extractor-style detailed SPEF and an SDF of wire delays. This note gives the method as it is built and what runs of OpenSTA 3.1.0 on this machine showed about how it uses each file. The moment method follows "Moment Computation of Coupled RC Trees" (sections 2 to 4).

## Nets

A net file (JSON, SI units) holds one or more trees. Each tree has a root at its driver pin, with the driver cell, its input pin and the input slew, nodes with ground capacitance, resistors and distributed lines from parent to child, and sinks named by their receiver cell and pin. Couplings join nodes of two trees, or run along two lines of equal length with their orientation. A generated net holds wire capacitance alone and says so with `"pin_capacitance": "from_liberty"`. Before any moment is taken, each receiver's pin capacitance from our Liberty is placed on its sink node, because OpenSTA takes the reduced pi as the whole load (below).

The generator draws each net from its seed with NumPy's default generator:

| item | drawn |
|---|---|
| victim tree | a trunk from the driver, then 1 to 8 sinks (odds falling as k^-0.5), each at the end of a path of 1 to 5 segments from a node already placed, 40 nodes at most |
| aggressor trees | 1 to 6 (odds growing as k^0.5), each a lead, the segments that face the victim's in a chain, a tail half the time, and 0 to 3 branches of 1 or 2 segments to further sinks |
| segment | layer M2 to M5, lumped (half its capacitance at each end) or distributed with even odds, length log-uniform from 2 um to the tree's own longest, which is itself log-uniform from 2 to 80 um |
| coupling | 1 to 4 victim segments an aggressor, picked with odds in proportion to length times distance from the driver, each faced by an aggressor segment of the same layer, length and kind, with either orientation; a victim segment can have an aggressor on each side, each side coupling at least 10% of the segment's capacitance and both sides together at most 85% |
| cells | victim driver INVx1/A, NAND2xp5/A or /B, or DFFHQNx1/CLK; aggressor driver INVx2/A; receivers INVx1/A, NAND2xp5/A or /B, DFFHQNx1/D |
| input slew | 10 to 160 ps (log-uniform) |

The layer table is the asap7 platform's (M2 46.2 ohm/um and 0.185 fF/um, M3 36.3 and 0.154, M4 20.3 and 0.189, M5 19.3 and 0.172). A draw is kept only if, with every tree taken as victim in every mode, y1 is within its driver's max_capacitance, the driver's slower output transition (our Liberty, at the root's input slew) is within the smallest max_transition of its receivers, and each sink's slew is within its own receiver's max_transition. Seeds 0 to 999 form the training range and seeds 100000 to 100999 the unseen range.

| range | candidates | kept | y1 past max_capacitance (victim, aggressor) | driver slew past max_transition (victim, aggressor) | sink slew past max_transition (victim, aggressor) | sink slews alone |
|---|---:|---:|---:|---:|---:|---:|
| training | 1000 | 690 | 274, 0 | 29, 1 | 36, 28 | 7 |
| unseen | 1000 | 709 | 250, 0 | 37, 0 | 40, 12 | 4 |

A candidate can fail on more than one tree, so the reasons can add to more than the rejections. The figures come from `gull-trace nets --range training` and `--range unseen` on commit fddc8e2, 6 and 8 s each on one core. No mode is enumerated. y1 and each sink's Elmore delay are linear in each aggressor's direction, so each extreme is the victim's own term plus the magnitude of every aggressor's term, and the driver's slew is bounded over the y1 interval by its table at both ends and at the grid loads between them. A sink's slew is the root-sum-square of that bound and ln(9) times its greatest Elmore delay. Below the first load of a table the driver's slew is extrapolated, as OpenSTA does, because a same-mode aggressor load can fall below INVx2's 1.44 fF. The census of the kept nets is in doc/results.md (Net generator).

## One sample net

Training seed 0 as the generator of commit e69fd83 drew it (the generator has since widened, and the seed now draws another net): a DFFHQNx1 victim with three loads (clock slew 109 ps) beside one INVx1 aggressor. Arrivals (ps) at the victim's driver pin and at its second load, from `gull-trace write` and `gull-trace arrivals` on commit e69fd83:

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

The SPEF rows show the reach of an `*R_NET`: only the max rise moves. The SDF row shows the driver at its pins alone, about 90 ps short of the SPEF's. The net bench sets ngspice beside OpenSTA on the nets that the generator draws now (doc/results.md, Net bench).

## Reduced SPEF

The reduced model of a tree in one mode is its pi model (y1, y2 and y3 of the driving point, receiver pins included) and one Elmore delay T_k per load. OpenSTA 3.1.0 files an `*R_NET` under the rising driver edge in max analysis only, so we write a small `*D_NET` that OpenSTA's own reduction, which runs in every edge and analysis, maps back to that model. For any RC tree -y2 is the sum of C_i T_i and y3 the sum of C_i T_i^2 over its nodes. With P_k the load pins, S, W and Q the sums of P_k, P_k T_k and P_k T_k^2, A = -y2 - W and B = y3 - Q, the network is

| element | value |
|---|---|
| trunk delay x | B / A |
| C_mid, at the inner node | A^2 / B |
| C_drv, at the driver node | y1 - S - C_mid |
| R_trunk | x / (C_mid + the pins hung from the inner node) |
| R_k of a load with T_k >= x, from the inner node | (T_k - x) / P_k |
| R_k of a load with T_k < x, from the driver node | T_k / P_k |

Such a network exists with no negative value exactly when A >= 0, B >= 0 and A^2 <= (y1 - S) B.

With receiver models, each load's pin is C1_k at the load node and C2_k behind R_r, with P_k = C1_k + C2_k and tau_k = R_r C2_k. The C2 node's Elmore delay is T_k + tau_k, so the load adds P_k T_k + C2_k tau_k to -y2 and P_k T_k^2 + 2 C2_k T_k tau_k + C2_k tau_k^2 to y3. W and Q take these sums in place of P_k T_k and P_k T_k^2, and the network above is solved with them. Taken over P_k T_k alone, the receivers' shielding would stay in C_mid as well as in the written C2 nodes (design review X3).

A = B = 0 gives a lumped network with every load on the driver node. A = 0 with B > 0 is reached only in the limit of a vanishing C_mid infinitely far out, so it is moved like any infeasible target. A load with T_k = 0 hangs from the driver node through 0 ohm, which OpenSTA reads as it is.

A moved target keeps y1 and every T_k, which carry the equivalent Elmore delays of "Moment Computation of Coupled RC Trees". A capacitor target (y2 >= 0, mostly same-mode aggressor trees) is written at the capacitor corner: C_mid = 2e-4 of y1, so far out that OpenSTA's reduction sees a far side below 5e-4 of y1, where its delay calculator takes the capacitor branch (far below 1e-3 of near) and times the tree as the capacitor y1 with each load at its T_k, as the commands of the target do. Any other infeasible target, mostly the two-moment pi models of the same mode, is moved along the boundary C_drv = 0, with all the wire at the inner node and x free, from the lumped end x = 0 up to 4 times the larger of the longest T_k and the target's R_pi C_far. Along it the receiver arrival and the load slew trade against each other: a near-lumped model holds the arrival and leaves the slew fast, and a shielded one the reverse. The point taken is the one whose largest relative shift of receiver arrival or load slew, over every load and both edges, is least in our OpenSTA relation (below), found by a golden-section search of 10 evaluations with the lumped end beside them. A point where OpenSTA would take another branch (capacitor, far only or pi) once it adds each pin's rise or fall capacitance in place of the value solved with is passed over, because a user file would then be timed across a step of several ps. The solve time of a moved tree is in doc/results.md.

The study's files hold the receiver models at the load pins, with 1e-4 fF more at each driver, say `PIN_CAP INPUT_ONLY` and must be read with `read_spef -pin_cap_included`. The commands files carry the same receiver-aware targets and margin. The files for users hold wire alone with `PIN_CAP NONE`, solved with each pin's Liberty `capacitance`. OpenSTA then adds rise_capacitance on a rising edge and fall_capacitance on a falling one. A load's delay rests on its own pin through R_k, so a pin whose two values differ from `capacitance` by some percent moves that load's T_k - x by the same share. In a real tree only the resistance of the path moves it, which is far smaller, so the files for users carry a pin cost of up to a few ps at DFFHQNx1 D (doc/results.md). max.spef takes the opposite mode with each load's larger T_k of the two edges, and min.spef the same mode with the smaller. The load model `elmore` has one T_k for both edges, so today nothing is merged. The commands files carry the targets themselves, unmoved and each edge its own.

Our OpenSTA relation (gull_trace/wire_delay.py) is a model of what dmp_ceff_elmore makes of a pi and one load delay, held against OpenSTA by `test_rc_becomes_a_pole_on_the_driver_waveform` and the other tests of *RC in tests/test_opensta.py. The driver is a source ramp behind a resistance, taken from the slope of the delay table over 1 fF, whose response on Ceff crosses 50% at the table delay and 10% half a table slew earlier. Ceff draws the same charge as the pi over the ramp. OpenSTA takes its capacitor branch when R_pi is below 1e-3 of that resistance or the far side below 1e-3 of the near one, and its far-only branch when the near side is below 1e-3 of the far one. A load's wire delay is the 50% crossing of the driver waveform through one more pole at its T_k, less the driver's own crossing, and its slew is never below the driver's.
