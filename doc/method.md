# Moment method and OpenSTA

We turn a coupled set of RC trees into files that OpenSTA reads: a reduced SPEF whose pi model and `*RC` come from the moments of each switching mode, the same models as OpenSTA commands, an extractor-style detailed SPEF and an SDF of wire delays. This note gives the method as it is built and what runs of OpenSTA 3.1.0 on this machine showed about how it uses each file. The moment method follows "Moment Computation of Coupled RC Trees" (sections 2 to 4).

## Nets

A net file (JSON, SI units) holds one or more trees. Each tree has a root at its driver pin, with the driver cell, its input pin and the input slew, nodes with ground capacitance, resistors and distributed lines from parent to child, and sinks named by their receiver cell and pin. Couplings join nodes of two trees, or run along two lines of equal length with their orientation. A generated net holds wire capacitance alone and says so with `"pin_capacitance": "from_liberty"`. Before any moment is taken, each receiver's pin capacitance from our Liberty is placed on its sink node, because OpenSTA takes an `*R_NET` pi as the whole load (below).

The generator draws each net from its seed with NumPy's default generator:

| item | drawn |
|---|---|
| victim tree | a trunk from the driver, then 1 to 8 sinks (odds falling as k^-0.5), each at the end of a path of 1 to 5 segments from a node already placed, 40 nodes at most |
| aggressor trees | 1 to 6 (odds growing as k^0.5), each a lead, the segments that face the victim's in a chain, a tail half the time, and 0 to 3 branches of 1 or 2 segments to further sinks |
| segment | layer M2 to M5, lumped (half its capacitance at each end) or distributed with even odds, length log-uniform from 2 um to the tree's own longest, which is itself log-uniform from 2 to 80 um |
| coupling | 1 to 4 victim segments an aggressor, picked with odds in proportion to length times distance from the driver, each faced by an aggressor segment of the same layer, length and kind, with either orientation; a victim segment can have an aggressor on each side, each side coupling at least 10% of the segment's capacitance and both sides together at most 85% |
| cells | victim driver INVx1/A, NAND2xp5/A or /B, or DFFHQNx1/CLK; aggressor driver INVx2/A; receivers INVx1/A, NAND2xp5/A or /B, DFFHQNx1/D |
| input slew | 10 to 160 ps (log-uniform) |

The layer table is the asap7 platform's (M2 46.2 ohm/um and 0.185 fF/um, M3 36.3 and 0.154, M4 20.3 and 0.189, M5 19.3 and 0.172). A draw is kept only if, with every tree taken as victim in every mode, y1 is within its driver's max_capacitance and the driver's slower output transition at y1 (our Liberty, at the root's input slew) is within the smallest max_transition of its receivers. Seeds 0 to 999 form the training range and seeds 100000 to 100999 the unseen range.

| range | candidates | kept | y1 past max_capacitance (victim, aggressor) | slew past max_transition (victim, aggressor) |
|---|---:|---:|---:|---:|
| training | 1000 | 697 | 274, 0 | 29, 1 |
| unseen | 1000 | 713 | 250, 0 | 37, 0 |

A candidate can fail on more than one tree, so the reasons can add to more than the rejections. The figures come from `gull-trace nets --range training` and `--range unseen` on commit 5912e6b with the tt library of that commit, 10 and 12 s each on one core. The worst mode of each tree is found over all 3^n modes of its n aggressors at once, because y1 is linear in each aggressor's direction. Below the first load of a table the driver's slew is extrapolated, as OpenSTA does, because a same-mode aggressor load can fall below INVx2's 1.44 fF. The census of the kept nets is in doc/results.md (Net generator).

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
