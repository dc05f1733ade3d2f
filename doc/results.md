# Results

## Moment engine speed

The lumped moment engine (`gull_trace/rc/moments.py`) keeps every node of every net in flat arrays sorted by depth, each node once for every tree of its own net (a node-run). Each order is then one upstream sweep that sums subtree currents level by level and one downstream sweep of IR drops. A net of n trees makes n runs, each driving one of its trees, so a set of 2 trees is never swept as often as the largest set in the forest.

We time it on forests of coupled 100-node nets. Every net has a victim and an aggressor tree of 50 nodes each, and each new node hangs on one of the previous 3 nodes, so the trees are about 30 levels deep. The nets are drawn from a fixed seed with these values:

- edge resistance from 10 ohm to 1 kohm
- ground capacitance from 0.05 to 2 fF a node
- 10 coupling capacitors a net between the two trees, from 0.1 to 1 fF

The reference is the same two runs through scipy's sparse LU (`splu`, default COLAMD ordering). G is factored once over the non-root nodes with every root held at its source, and each order from 0 to 3 is one solve with the right-hand side -C m(k-1), plus the driven roots' terms at order 0. The worst difference is relative, taken over every non-root node of both runs at orders 1 to 3. Nodes of a quiet tree that no coupled path reaches are exactly 0 both ways and count as no difference.

| nodes | nets | depth | build s | engine s | LU s | LU/engine | worst difference |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 100,000 | 1,000 | 32 | 0.025 | 0.046 | 0.200 | 4.3 | 1.2e-12 |
| 1,000,000 | 10,000 | 33 | 0.313 | 0.495 | 2.202 | 4.4 | 2.6e-12 |

Build is `build()` from the arrays, engine is `moments()` for orders 0 to 3, and LU is the factorisation with its four solves. Assembly of G and C is not counted. Every time is the best of 3.

The engine runs 1e6 nodes and 3 orders in 0.50 s, well inside the 2 s budget, and agrees with LU to about 1e-12. Over four runs of the benchmark its 1e6 time ranged from 0.35 to 0.50 s and the ratio from 4.4 to 5.8. After the distributed lines came into the engine, a run on commit dc24233 gave 0.394 s and a ratio of 5.6 at 1e6 nodes, because a forest with no lines skips the line terms. Most of the LU time is the factorisation, which takes about 1.8 s at 1e6 nodes. `build()` finds the depth of every node one frontier at a time, so its cost grows with the node count and not with the depth times the node count.

The figures were made on an 8-core machine (`os.cpu_count()`), with numpy and its BLAS held to one thread by the script. We used Python 3.11.7, numpy 2.4.6 and scipy 1.17.1, on commit e2eb3f4. The command was:

```
.venv/bin/python benchmarks/engine.py --nodes 100000 1000000
```

scipy comes with the `benchmark` extra (`pip install -e '.[benchmark]'`).

### Sets of unequal size

Before commit 5912e6b a forest made as many runs as its largest set had trees. The second table of `benchmarks/engine.py` draws 400 coupled sets to the extraction's distribution (see Net generator): tree count and node count log-normal with medians 5 and 71 and p90s 14 and 304, their logs correlated at 0.8, the victim's coupling share with median 0.36 and p90 0.59, cut at 0.85, and every aggressor coupled to the victim. The reference is splu with one factorisation a set and its solves for every run of that set, summed over the sets, with assembly not timed.

| sets | nodes | node-runs | padded node-runs | depth | build s | engine s | LU s | LU/engine | worst difference |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 400 | 53,686 | 714,136 | 3,060,102 | 82 | 0.075 | 0.0654 | 0.4653 | 7.1 | 1.0e-08 |

The padded node-runs are the work of the forest before 5912e6b (every set swept for the 57 trees of the largest), 4.3 times the node-runs swept now. Two more runs with `--sets-only` gave ratios of 4.7 and 4.6, so the engine is 4.6 to 7.1 times as fast as splu here, against an aim of 10. The engine took 27 to 35 ns a node-run and order in these runs, spent in NumPy's gathers and scatters, while splu reuses each set's factorisation for all its runs in compiled code. The rest of the aim would need compiled sweeps, and the miss stands in signoff/pending as `gull-trace:engine:unequal_sets_speed`. The worst difference of 1e-8 is on a moment close to 0. The lumped rows of the first table on the same commit gave 0.016 s and 0.153 s for the engine at 1e5 and 1e6 nodes, 12.9 and 20.1 times faster than LU, with `build()` at 0.045 and 0.514 s, because it now also lays out the node-runs.

These runs were made on commit 5912e6b with the script held to one core (`taskset -c 7`) while ngspice ran on six others of the same 8-core machine, so the times carry that load:

```
taskset -c 7 .venv/bin/python benchmarks/engine.py
taskset -c 7 .venv/bin/python benchmarks/engine.py --sets-only
```

## Moment proof

The engine's moments are held against ngspice on the nets of tests/cases/nets, five lumped and five with lines. The moment bench fits m0 to m7 to AC runs (one per driven root, and one more for each other root that has a holding resistance) and judges m1 to m3 of every node, of the points at z = 1/4, 1/2 and 3/4 of every line and of the driving point. The Elmore bench integrates step responses in every mode of every tree as victim, and with each victim held through its holding resistance. For ngspice every line is cut into 16 and into 32 symmetric pi sections, and each figure is extrapolated from the two as (4 m(32) - m(16))/3. A lumped net gives the same deck twice, which runs once.

| net | trees | lines | moment points | worst moment error | Elmore points | worst Elmore error |
|---|---:|---:|---:|---:|---:|---:|
| single_rc | 1 | 0 | 6 | 3.7e-9% | 1 | 1.0e-8% |
| coupled_trees | 2 | 0 | 90 | 4.1e-7% | 64 | 1.8e-7% |
| stiff_pair | 2 | 0 | 48 | 2.2e-4% | 34 | 2.1e-5% |
| branching_victim | 3 | 0 | 288 | 4.7e-7% | 483 | 4.3e-7% |
| r6_same_mode | 2 | 0 | 102 | 1.6e-7% | 96 | 1.2e-7% |
| open_line | 1 | 1 | 15 | 2.9e-5% | 4 | 1.9e-8% |
| coupled_lines_far | 2 | 2 | 114 | 3.1e-5% | 84 | 1.6e-7% |
| coupled_lines_near | 2 | 2 | 114 | 5.1e-5% | 84 | 1.6e-7% |
| mixed_tree | 2 | 3 | 198 | 2.0e-5% | 154 | 3.6e-7% |
| three_line_bus | 3 | 3 | 369 | 4.0e-4% | 636 | 9.7e-8% |

The specification allows 0.1% for moments and 0.5% for the equivalent Elmore delay. The worst moment is m3 at the far end of the right line of the three-line bus with the left line driven, a node that sees the driven line only through two couplings. On the lines the moment errors are about 100 times those of the lumped nets, which is the 1/N^4 remainder of the extrapolation at 16 sections (see the sweep under Distributed lines). With `ac.SECTIONS` set to 32 for one run, the bus's worst fell from 4.0e-4% to 3.7e-5%. The equivalent Elmore delays need no extrapolation, because a symmetric pi ladder gives m1 of a uniform line exactly. The worst Elmore figure is still the fast victim of the stiff pair, whose Elmore delay of 0.13 ps sits 2400 times below the band's tau_max of 314 ps. The figures come from `.venv/bin/python -m gull_trace.bench moments` and `.venv/bin/python -m gull_trace.bench elmore` on commit 3e16a73, the same commands that signoff's spec rows run.

## Net generator

The generator is meant to draw the coupled sets that an extractor gives on a routed ASAP7 design. An OpenRCX extraction of a small routed design gave, per victim net, the figures in the right-hand columns below. `gull-trace nets` prints the same census over the nets it keeps, with the Elmore delays taken with the receiver pins from our Liberty. A set's nodes are counted as the detailed SPEF writes them, every line of the set cut into pi sections of at most 5 um by its longest line.

| figure | training median | p90 | max or min | unseen median | p90 | max or min | extraction median | p90 | max or min |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| coupled set, nets (max) | 5 | 7 | 7 | 5 | 7 | 7 | 5 | 14 | |
| coupled set, nodes (max) | 87 | 212 | 458 | 85 | 203 | 522 | 71 | 304 | |
| victim coupling share (max) | 0.459 | 0.719 | 0.837 | 0.467 | 0.739 | 0.846 | 0.36 | 0.59 | 0.85 |
| opposite over quiet Elmore, worst sink (max) | 1.37 | 1.58 | 1.77 | 1.38 | 1.59 | 1.79 | 1.45 | | 1.92 |
| same over quiet Elmore, worst sink (min) | 0.632 | 0.873 | 0.228 | 0.622 | 0.877 | 0.205 | 0.55 | | 0.08 |

The same mode's pi model falls back to a capacitor (y2 >= 0) on 266 of the 690 kept training victims (39%) and on 170 of the 219 whose coupling share is above 0.59 (78%). On the unseen range the counts are 282 of 709 (40%) and 189 of 233 (81%). The figures come from `gull-trace nets --range training --out DIR` and `--range unseen` on commit fddc8e2, 1000 candidates each, 6 and 8 s on one core.

The range check bounds every sink's slew as well as the driver's (see the README). A sink slew stands among the reasons of a rejection 36 times at a victim receiver and 28 times at an aggressor receiver in the training range, and 40 and 12 times in the unseen range. 7 training and 4 unseen candidates are rejected for sink slews alone, which the checks of y1 and the driver's slew had kept (training seeds 15, 134, 197, 226, 299, 728 and 884, unseen seeds 100101, 100184, 100505 and 100684). The worst of these bounds is 367.6 ps at a receiver of training seed 134, and the least 320.2 ps on unseen seed 100184, against the 320 ps top of the tables. The kept nets went from 697 to 690 (training) and from 713 to 709 (unseen). Against the census of commit 5912e6b, before the sink bound, every median and p90 moved by less than 0.01 and no extreme moved.

The medians of set size, delay ratios and nodes lie near the extraction's, while its tails are not all reached:
- A set has at most 7 nets (6 aggressors), against a p90 of 14 in the extraction.
- The delay ratios stop at about 1.8 (opposite) and 0.2 (same), against 1.92 and 0.08, because no segment couples more than 85% and the receiver pins dilute the coupling.
- In our trees the opposite ratio less 1 is about 0.8 times the coupling share, against about 1.25 in the extraction's medians, so both medians cannot be met at once. The generator follows the delay ratios, and its share runs high (median 0.46 against 0.36).
- Cut line by line at 5 um, as an extractor would, the training sets have 49 nodes at the median, 75 at p90 and 129 at most, so by that count they are smaller than the extraction's.

These misses stand in signoff/pending as `gull-trace:netgen:coverage`.

## Receiver models

Each input pin's model is C1 at the pin and C2 behind R_r, fitted to the charge that the pin draws when INVx1 drives it from a 20 ps ramp ("gull-trace", section Receiver models). liberty/receivers_tt.json holds them, written by `gull-trace receiver-models --liberty liberty/gull_asap7_tt.lib --out liberty/receivers_tt.json` (26 ngspice runs, 16.8 s of ngspice time). The same command on the code of commit d2e0a04 wrote the same models again, and so did `gull-trace --jobs 4 liberty` on that commit, run into a folder outside the repository from a cold run cache in 1209 s on 4 cores, which also wrote the Liberty, the CI sample and the Verilog models byte for byte as committed. Each edge's own fit is given as its share s of C1, its tau and its rms misfit, and the last column is the rms misfit of the averaged network on the rising and the falling edge, all as a share of (C1 + C2) times the swing.

| pin | C1 (fF) | R_r (kohm) | C2 (fF) | tau (ps) | rise: s / tau (ps) / rms % | fall: s / tau (ps) / rms % | averaged rms %, rise / fall |
|---|---:|---:|---:|---:|---|---|---|
| INVx1/A | 0.3285 | 21.27 | 0.2866 | 6.10 | 0.502 / 5.41 / 1.18 | 0.566 / 6.89 / 1.04 | 1.26 / 1.14 |
| INVx2/A | 0.4034 | 4.36 | 0.7706 | 3.36 | 0.288 / 3.02 / 1.79 | 0.399 / 3.77 / 1.32 | 1.81 / 1.35 |
| BUFx2/A | 0.3096 | 41.08 | 0.2218 | 9.11 | 0.555 / 7.92 / 0.70 | 0.610 / 10.47 / 0.59 | 0.94 / 0.86 |
| NAND2xp5/A | 0.3438 | 67.86 | 0.1452 | 9.86 | 0.680 / 8.12 / 0.87 | 0.726 / 11.88 / 0.84 | 1.09 / 1.08 |
| NAND2xp5/B | 0.2769 | 44.51 | 0.2384 | 10.61 | 0.490 / 10.88 / 1.84 | 0.585 / 10.27 / 1.18 | 2.23 / 1.75 |
| DFFHQNx1/CLK | 0.2602 | 35.93 | 0.2096 | 7.53 | 0.520 / 6.55 / 0.85 | 0.588 / 8.67 / 0.60 | 1.01 / 0.83 |
| DFFHQNx1/D | 0.1730 | 1.89 | 0.3255 | 0.62 | 0.000 / 0.60 / 0.76 | 0.694 / 0.67 / 0.13 | 0.98 / 0.70 |
| SDFHx1/CLK | 0.2617 | 37.48 | 0.2074 | 7.77 | 0.525 / 6.76 / 0.87 | 0.590 / 8.94 / 0.60 | 1.04 / 0.84 |
| SDFHx1/D | 0.3328 | 6.50 | 0.1285 | 0.84 | 0.644 / 0.95 / 0.28 | 0.799 / 0.63 / 0.21 | 0.43 / 0.42 |
| SDFHx1/SE | 0.6999 | 32.72 | 0.2715 | 8.88 | 0.692 / 7.78 / 0.49 | 0.749 / 10.22 / 0.40 | 0.58 / 0.55 |
| SDFHx1/SI | 0.3163 | 24.96 | 0.0798 | 1.99 | 1.000 / 0.00 / 0.55 | 0.597 / 1.99 / 0.30 | 1.65 / 1.35 |
| DHLx1/CLK | 0.2590 | 36.90 | 0.2096 | 7.73 | 0.521 / 6.62 / 0.68 | 0.584 / 9.01 / 0.64 | 0.96 / 0.94 |
| DHLx1/D | 0.1714 | 1.99 | 0.3176 | 0.63 | 0.000 / 0.62 / 0.80 | 0.701 / 0.66 / 0.13 | 1.04 / 0.75 |

Averaging the edges adds 0.02 to 0.6 points of rms on most pins and 1.1 points on SDFHx1/SI, whose rising edge fits as a plain capacitor. On the rising edge of the data pins of DFFHQNx1 and DHLx1 the fit puts no charge at the pin itself (s = 0), and only the averaged network has C1 above 0. The data pins' taus (0.6 to 2 ps) are near the 0.5 ps sample spacing, so they say little beyond a fast charge. Their fall capacitance lies 12% below their rise capacitance, so a model settled at the larger edge's capacitance holds up to 15% more charge than the pin draws on its falling edge. NAND2xp5/B's tau of 10.61 ps is near the 10.46 ps of the review's probe (design review X3).

`test_charge_at_a_quarter_of_the_step` runs the deck again at a quarter of its maximum step on NAND2xp5/B and on DFFHQNx1/D, whose tau is the shortest of the library, and holds the normalised charge at every sample to 0.5% of (C1 + C2) times the swing, against fits that miss by about 1%.

One stage by a second simulation: INVx1 into four NAND2xp5/B pins with no wire, at transistor level against OpenSTA with our Liberty and the receiver SPEF (`.venv/bin/python -m pytest tests/test_receiver_stage.py -s` on commit d446c05). OpenSTA is +5.77% late on the rising edge and +0.33% on the falling one with the committed models, and +20.15% and +14.87% with each pin's C2 moved into C1, so the test's bound of 8% holds the models and fails a model with C2 = 0. Each edge's own fit in place of the averaged network moves the arrival by 0.26 ps on the rising edge (14.968 to 14.705 ps, which brings it to +3.9%) and by 0.24 ps on the falling one (13.356 to 13.594 ps).

## Net bench

The net bench times each drawn net at transistor level in ngspice and in OpenSTA with our Liberty, and reports OpenSTA's signed error at the victim's receivers, (OpenSTA - ngspice) / ngspice. The ngspice figure is the latest arrival over the five skews in the opposite mode, the earliest in the same mode and the zero-skew run in the quiet mode, each from the victim driver input's 50% point. OpenSTA's is the max arrival of the same edge, with the detailed SPEF (coupling capacitors as an extractor gives them), since commit d2e0a04 also with the detailed SPEF carrying the receiver models, and with the mode's reduced model (load model `elmore`, receiver models inside since d2e0a04). "gull-trace" (section Net bench) gives the decks.

### The 12 nets of the drift rows

These are the first 12 seeds of the unseen range that the generator keeps (`DRIFT_SEEDS` in `gull_trace/bench.py`), 28 victim receivers in all. The table is the one that `signoff run signoff/gull.toml` printed for the drift bench in `.ci/run` on a clean clone of commit 5912e6b (`.venv/bin/python -m gull_trace.bench drift`, 2 cores):

| mode | edge | receivers | detailed median % | detailed worst % | detailed worst ps | reduced median % | reduced worst % | reduced worst ps |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| quiet | rise | 28 | +4.18 | +7.65 | +5.83 | +3.90 | +5.60 | +4.26 |
| quiet | fall | 28 | +4.34 | +8.93 | +6.59 | +4.67 | +6.65 | +4.91 |
| same | rise | 28 | +58.46 | +2557.73 | +66.81 | +25.04 | +1140.62 | +29.80 |
| same | fall | 28 | +66.82 | +3217.03 | +66.72 | +32.44 | +1490.57 | +27.47 |
| opposite | rise | 28 | -27.41 | -65.30 | -130.64 | -12.61 | -46.53 | -93.10 |
| opposite | fall | 28 | -23.24 | -52.29 | -88.15 | -7.01 | -22.37 | -37.71 |

The 288 decks took 2183 s of ngspice time, 5.3 s at the median, 14.2 s at p90 and 28.3 s at worst, against the architecture's estimate of about 1 s a deck. A deck's time follows its cells more than its wire: seed_100011 (6 cells) ran in 0.6 s a deck and seed_100000 (24 cells, DFFHQNx1 driving the victim and 6 DFFHQNx1 receivers) in 16.8 s, because each kit DFFHQNx1 brings 24 devices and 786 parasitic elements. The bench took 1136 s of the 1701 s of that CI run.

### Seeds 100000 to 100199

These runs, and those of the step study below, came before the receiver models of commit d2e0a04, which changed the reduced models that place the aggressors. They have not been repeated since.

`gull-trace --jobs 6 drift --seeds 100000:100199` on commit 5912e6b kept 149 of the 200 nets (44 rejected for y1 past the victim driver's max_capacitance, 7 for its output slew) and ran 3576 decks in 4884 s on 6 cores of an 8-core machine, 28972 s of ngspice time (6.3 s a deck at the median, 17.5 s at p90, 56 s at worst). The run was made outside CI, and its rows are in build/drift/100000-100199.csv, which is not committed. Its summary:

| mode | edge | receivers | detailed median % | detailed worst % | detailed worst ps | reduced median % | reduced worst % | reduced worst ps |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| quiet | rise | 432 | +3.29 | +9.91 | +8.90 | +2.99 | +7.38 | +6.63 |
| quiet | fall | 432 | +3.34 | +12.01 | +9.43 | +3.42 | +9.37 | +7.35 |
| same | rise | 432 | +41.93 | +2557.73 | +86.61 | +19.25 | +1140.62 | +39.47 |
| same | fall | 432 | +46.48 | +10540.45 | +88.25 | +24.07 | +3611.26 | +44.59 |
| opposite | rise | 432 | -20.62 | -71.62 | -208.66 | -7.52 | -52.96 | -154.31 |
| opposite | fall | 432 | -18.67 | -55.95 | -107.11 | -5.50 | -26.27 | -47.52 |

| victim held | receivers | median glitch peak (vdd) | largest glitch peak (vdd) |
|---|---:|---:|---:|
| low, aggressors rise | 432 | 0.1171 | 0.4452 |
| high, aggressors fall | 432 | 0.1462 | 0.4986 |

What the rows show:
- Quiet, OpenSTA is late by about 3 ps (3%) at the median with either file. No coupling acts there. The receiver models of the net bench since commit d2e0a04 move the quiet median of the 12 drift nets by only 0.1 point (section Receiver models in the net bench below), so this is not the error of lumped receiver pins. 722 of the 864 quiet receivers are within 5% or 2 ps with the reduced model.
- In the same mode OpenSTA is late, 28 ps at the median with the detailed file and 13 ps with the reduced one, because the aggressors pull the victim early. The percentages grow without bound where the aggressors drive a receiver past 50% nearly on their own: 14 of the 864 same-mode receivers cross within 10 ps of the victim driver's input.
- In the opposite mode OpenSTA is early, by 21 ps at the median with the detailed file and 7 ps with the reduced one. The worst row (seed_100091, rising, skew +0.5) arrives at 291 ps in ngspice against 137 ps with the reduced model, and its ngspice slew of 380 ps lies past the 320 ps top of the tables. The generator's range check takes the driver's Liberty slew at y1, and the real slew under a late opposite aggressor is slower.
- The mode's figure came from skew -0.5 or -1 on every same-mode receiver but 2, and from skew 0 or -0.5 on every opposite-mode receiver but 3, so the aggressor just ahead of the victim is the worst alignment here.

These figures were computed from the CSV with a short script, which is not part of the kit.

The same seeds were run again with the step rule and the range check of commit fddc8e2 (`gull-trace --jobs 7 drift --seeds 100000:100199`, 1576 s on 7 cores of the same 8-core machine, reported again on fddc8e2 from its cached runs). The check kept 147 nets. It rejected 44 for y1, 7 for the victim driver's slew and now 9 for a victim receiver's slew and 2 for an aggressor receiver's, which took out seed_100101 and seed_100184. The 3528 decks took 10763 s of ngspice processor time (3.05 s a deck at the mean, 2.38 s at the median, 6.22 s at p90, 17.3 s at worst). The older run's ngspice time was taken in another way, and the two are not compared here.

| mode | edge | receivers | detailed median % | detailed worst % | detailed worst ps | reduced median % | reduced worst % | reduced worst ps |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| quiet | rise | 425 | +3.31 | +9.91 | +8.90 | +3.04 | +7.39 | +6.63 |
| quiet | fall | 425 | +3.39 | +12.03 | +9.43 | +3.42 | +9.38 | +7.36 |
| same | rise | 425 | +40.90 | +2558.33 | +86.61 | +18.81 | +1140.90 | +39.46 |
| same | fall | 425 | +45.55 | +10544.94 | +88.25 | +23.82 | +3612.83 | +44.61 |
| opposite | rise | 425 | -20.12 | -71.62 | -208.63 | -6.91 | -52.96 | -154.28 |
| opposite | fall | 425 | -18.32 | -55.95 | -107.10 | -5.36 | -26.28 | -47.54 |

| victim held | receivers | median glitch peak (vdd) | largest glitch peak (vdd) |
|---|---:|---:|---:|
| low, aggressors rise | 425 | 0.1164 | 0.4451 |
| high, aggressors fall | 425 | 0.1374 | 0.4985 |

Against the older run the worst errors moved by at most 0.03 ps and the medians by up to 1.0 point, over 7 receivers fewer in each row (the two nets that left). The summary now lists every victim receiver whose ngspice slew passes its max_transition in some run. 54 of the 147 kept nets have one, in 342 rows of the opposite mode and 5 of the same mode, the worst 596.6 ps on seed_100031 against the tables' 320 ps. In the opposite mode the slew grows with the skew (seed_100031 rising: 212 ps at skew -1, 326 ps at 0, 589 ps at +1), because an aggressor that switches the other way after the victim's edge pulls the node back below 90% and its last crossing comes after the aggressor's own edge. The range check reads static loads and cannot see that, so the nets stand by name in signoff/pending under `gull-trace:netgen:range_slew`.

### Net deck step

Each net deck leaves its step to ngspice's truncation-error control at trtol=0.2 under a maximum step of 10 ps, from a first step of 1 fs (the README gives the reasons). The rule was chosen on the decks of the first 12 kept nets of the training range (seeds 1 to 22), 288 decks a rule, against the same decks at a fixed maximum step of a 100th of the fastest input ramp. Every arrival and slew at the victim's driver pin and receivers must stay within 0.5% or 0.1 ps of that reference, and every glitch peak within 0.5% or 0.001 vdd. The worst of each kind, as a share of its bound:

| rule | arrival | slew | glitch peak | misses | mean s | median s | p90 s | worst s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 10 ps, trtol 1 | 2.255 | 1.115 | 0.552 | 5 | 2.95 | 2.17 | 6.47 | 12.06 |
| 10 ps, trtol 0.5 | 1.378 | 0.704 | 0.224 | 1 | 3.42 | 2.47 | 7.36 | 14.89 |
| 10 ps, trtol 0.3 | 0.946 | 0.602 | 0.170 | 0 | 3.86 | 2.96 | 8.76 | 14.11 |
| 10 ps, trtol 0.2 (chosen) | 0.679 | 0.445 | 0.135 | 0 | 4.24 | 3.16 | 9.46 | 17.57 |
| 5 ps, trtol 0.5 | 1.299 | 0.802 | 0.224 | 1 | 3.49 | 2.58 | 7.35 | 13.61 |
| 2 ps, trtol 1 | 0.583 | 0.844 | 0.553 | 0 | 3.65 | 2.63 | 8.16 | 13.31 |
| a 25th of the fastest ramp, trtol 7 (before) | 0.518 | 0.507 | 0.544 | 0 | 6.23 | 3.88 | 14.36 | 24.27 |

Times are ngspice's processor time a deck. The rule before ran 282 of its 288 decks. The other 6 (training seed_11, victim falling in the same mode and held high) stopped at 9 fs with "timestep too small", which is why every controlled rule starts at 1 fs. The worst arrivals of the coarser rules all lie at a driver pin in the opposite mode at zero skew, where the aggressor holds the waveform just past 50% and the crossing falls between two long steps: training seed_19 has 114.56 ps in the reference, 113.27 ps at trtol 1 and 114.17 ps at the chosen rule. The committed test net drift_pair has the same shape (0.282 ps at trtol 1, 0.34 of the bound at the chosen rule), and `test_deck_step_against_the_reference` holds it with one glitch run. We took trtol=0.2 over the faster 2 ps and trtol 1 because its worst lies further inside every bound. The figures come from `gull-trace --jobs 2 --build DIR timestep --range training --nets 12 --rule 10:1 --rule 10:0.5 --rule 10:0.3 --rule 10:0.2 --rule 5:0.5 --rule 2:1 --rule fixed --reference` on commit fddc8e2, whose runs had been made with 7 jobs on this 8-core machine by the same command on the uncommitted tree before it, with the same deck texts.

The drift bench's 12 unseen nets ran both rules in one run, the decks of each run side by side, with `gull-trace --jobs 7 --build DIR timestep --range unseen --nets 12 --rule fixed --rule step` (deck times and drift rows from the same runs, reported on commit fddc8e2):

| figure | before (a 25th of the fastest ramp, trtol 7) | after (10 ps, trtol 0.2) | after over before |
|---|---:|---:|---:|
| decks | 288 | 288 | |
| ngspice time, s | 1228 | 848 | 0.691 |
| mean a deck, s | 4.26 | 2.94 | 0.691 |
| median, s | 3.23 | 2.49 | 0.771 |
| p90, s | 8.16 | 5.94 | 0.727 |
| worst, s | 11.78 | 8.88 | 0.754 |

With 7 decks at once on 8 cores a deck ran faster than in CI on 2 cores (7.6 s at the mean before), so the ratios carry over and the seconds do not. At 0.69 of the old mean, a net that cost 182 core-s in the earlier CI would cost about 126 core-s on the same host, against the 91 core-s that the architecture's Budgets take from a probe at trtol=1, which misses the bound here. This machine is faster: in `.ci/run` held to 2 cores (CI time below) the drift bench's 288 decks took 768 s of ngspice time, 2.67 s a deck at the mean (2.18 s median, 5.38 s p90, 9.12 s worst), which is 64 core-s a net.

The drift figures of signoff's rows before and after:

| figure (%) | before | after |
|---|---:|---:|
| drift_quiet_detailed_worst | +8.9278 | +8.9161 |
| drift_quiet_detailed_median | +4.3448 | +4.3246 |
| drift_quiet_reduced_worst | +6.6492 | +6.6378 |
| drift_quiet_reduced_median | +4.4055 | +4.3975 |
| drift_same_detailed_worst | +3217.0305 | +3226.2862 |
| drift_same_detailed_median | +62.8746 | +62.8656 |
| drift_same_reduced_worst | +1490.5669 | +1495.0051 |
| drift_same_reduced_median | +29.4144 | +29.4191 |
| drift_opposite_detailed_worst | -65.2982 | -65.2960 |
| drift_opposite_detailed_median | -25.3442 | -25.3344 |
| drift_opposite_reduced_worst | -46.5339 | -46.5304 |
| drift_opposite_reduced_median | -7.6913 | -7.7036 |

No ngspice figure at a victim pin moved by more than 0.075 ps (quiet, the falling driver pin of seed_100004), and the same and opposite modes moved by at most 0.062 and 0.061 ps, so no drift figure moved by 0.2 ps. The same mode's worst percentages moved by 9 and 4 points because they sit on a receiver that the aggressors drive past 50% about 2 ps after the victim's input (66.72 ps of error on 2.07 ps before, 66.71 ps on 2.07 ps after).

The same run lists the victim receivers whose ngspice slew passes their max_transition of 320 ps in some run, with either rule, although the range check keeps these nets. All are in the opposite mode, and the slew grows with the skew: seed_100010 reaches 519.1 ps rising and 494.3 ps falling at r_victim_1/A (skew +1), seed_100005 474.6 ps at all four receivers, seed_100001 336.6 ps at r_victim_1/D and seed_100009 328.1 ps at r_victim_2/A. An aggressor that switches the other way while the victim is still in its edge holds the node back, and no bound from the table slew and the Elmore delay sees that. They stand in signoff/pending under `gull-trace:netgen:range_slew`.

### Receiver models in the net bench

The net bench now times the detailed SPEF twice, as an extractor gives it (OpenSTA adds each pin's Liberty capacitance) and with the receiver models at the load pins (detailed_receivers.spef, read with `-pin_cap_included`), and the reduced models of each mode carry the receiver models. Because the aggressors are placed from OpenSTA's arrivals with the reduced models, the decks of the same and opposite modes moved as well. The figures of the drift bench on its 12 nets, before (`.ci/run` on commit 67fcfd2) and after (`.venv/bin/python -m gull_trace.bench drift --jobs 6` on commit d2e0a04):

| figure (%) | detailed, before | detailed, after | receivers, after | reduced, before | reduced, after |
|---|---:|---:|---:|---:|---:|
| quiet, worst | +8.9161 | +8.9161 | +8.7823 | +6.6378 | +6.4958 |
| quiet, median | +4.3246 | +4.3219 | +4.2275 | +4.3975 | +4.1672 |
| same, worst | +3226.29 | +3290.41 | +3302.17 | +1495.01 | +1528.50 |
| same, median | +62.8656 | +62.8031 | +62.6002 | +29.4191 | +30.4784 |
| opposite, worst | -65.2960 | -65.3601 | -65.3656 | -46.5304 | -46.5644 |
| opposite, median | -25.3344 | -25.3053 | -25.0335 | -7.7036 | -7.7154 |

In the quiet mode the receiver models move OpenSTA's median error only from +4.32% to +4.23%, so the 4% by which OpenSTA is late on these nets, with no coupling acting, does not come from lumped pins. The bench's nets carry segments of 2 to 80 um, whose capacitance outweighs a receiver's, while on the 5 um net of design review X4 the pins dominate. The fit, which targets what OpenSTA adds to the driver arrival, is where that error is to be closed. The reduced model's quiet median moved from +4.40% to +4.17%. The same mode's worst percentages sit on a receiver that the aggressors drive past 50% about 2 ps after the victim's input, where a fraction of a ps moves them by tens of points.

### CI time

`.ci/run` on a clean clone of commit 67fcfd2, held to 2 cores of this machine by `taskset -c 0,1` and with an empty HOME, passed in 762 s: the tests 164 s, the CI sample 125 s and `signoff run signoff/gull.toml` 473 s. Within signoff the spec stage (moment and Elmore benches and the drift bench on its 12 nets) took 435 s, the arcs 117 s, logic 44 s and the faults 37 s. The drift figures that signoff printed there equal those of the "after" column above to the digits shown. `.ci/run` on a clean clone of commit d2e0a04, held the same way while other runs used the other 6 cores, passed in 645 s: the tests 148 s, the CI sample 94 s and `signoff run signoff/gull.toml` 403 s, of which the spec stage took 377 s. The path bench printed 80.6 s of wall time there, and the drift bench's figures equal those of the receiver table above.

### Deck checks

Every line is cut into max(2, ceil(length / 5 um)) symmetric pi sections. On 80 um lines of each layer coupled at 85% to an INVx2 aggressor (tests/cases/nets/drift), the receiver arrival in the opposite mode at zero skew moves by 0.003% at most between N and 2N sections:

| layer | arrival N ps | arrival 2N ps | difference % | slew N ps | slew 2N ps |
|---|---:|---:|---:|---:|---:|
| M2 | 186.676 | 186.669 | +0.003 | 226.34 | 226.39 |
| M3 | 154.562 | 154.557 | +0.003 | 257.30 | 257.30 |
| M4 | 179.926 | 179.922 | +0.002 | 288.87 | 288.88 |
| M5 | 164.602 | 164.598 | +0.002 | 262.48 | 262.49 |

The figures come from a script that runs `drift.decks` at both section counts on commit 5912e6b. `test_sectioning_error_per_layer` holds the same runs to 0.1%, and `test_deck_step_against_the_reference` holds arrival, slew and glitch peak of one delay run and one glitch run of the same kind of net against the step rule's reference.

## Reduced SPEF

Every net that the generator keeps from seeds 0 to 999 and from 100000 to 100999 (697 and 713 nets, 3434 and 3519 trees, each tree as victim in each of the three modes) was written as the study's `*D_NET` files and as the files for users, and timed in OpenSTA 3.1.0 with the default delay calculator against commands. The figures come from `gull-trace --jobs 4 reduced --range training` and `--range unseen` on commit c0107e5, run side by side on 8 cores in 345 and 354 s. Load model `elmore`, corner tt.

| range | mode | trees | exact | capacitor corner | moved along the boundary | largest arrival move (ps) | largest slew move (ps) | moves above 1 ps | *D_NET against its own values (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| training | same | 3434 | 2128 | 518 | 788 | 4.98 | 8.57 | 73 | 0.0008 |
| training | quiet | 3434 | 3434 | 0 | 0 | | | | 0.1195 |
| training | opposite | 3434 | 3194 | 0 | 240 | 2.15 | 3.56 | 8 | 0.0005 |
| unseen | same | 3519 | 2169 | 530 | 820 | 5.84 | 6.25 | 73 | 0.0012 |
| unseen | quiet | 3519 | 3519 | 0 | 0 | | | | 0.0005 |
| unseen | opposite | 3519 | 3241 | 0 | 278 | 2.40 | 2.76 | 4 | 0.0005 |

A move is the shift at a receiver between the study's `*D_NET` and the commands of the target itself, the largest over every receiver of the tree, both edges and both analyses. The capacitor corner moves nothing (0.0000 ps in every case). Along the boundary the median move is 0.20 ps on the training range and 0.19 ps on the unseen one, and 15 and 20 trees move by more than 2 ps. Of those 35, 33 are two-moment targets of the same mode and 2 are three-moment pi targets of the opposite mode. The last column compares each study file with commands built from the values of its own networks, at every pin, edge and analysis. One tree misses the 0.01 ps: training seed 261, aggressor2 in the quiet mode, where OpenSTA's driver arrival steps by 0.12 ps for a 1e-7 change in the pi (signoff/pending, `gull-trace:writer:dnet_solver_step`).

The files for users are solved once for both edges. max.spef is read with `-max` and min.spef with `-min`.

| range | file | trees | moved | merge, arrival (ps) | merge, slew (ps) | pins to OpenSTA, arrival (ps) | pins to OpenSTA, slew (ps) | trees with a pin cost above 0.5 ps |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| training | max.spef | 3434 | 240 | 0 | 0 | 2.97 | 5.67 | 180 |
| training | min.spef | 3434 | 1306 | 0 | 0 | 3.37 | 6.71 | 182 |
| unseen | max.spef | 3519 | 278 | 0 | 0 | 5.24 | 11.08 | 160 |
| unseen | min.spef | 3519 | 1350 | 0 | 0 | 5.16 | 10.97 | 155 |

The merge cost is the commands of the merged targets against each edge's own. It is 0 because the load model `elmore` has one delay for both edges. The pin cost is each file against commands of its own networks with the pins at their Liberty `capacitance`, at every load. Its median over the trees is 0.06 ps (training) and under 0.001 ps (unseen), and 1% of trees lie above 1.0 ps. The large ones are loads of DFFHQNx1 D, whose rise and fall capacitance lie 6% either side of its `capacitance`, on a branch resistor that carries tens of ps of the load's delay (doc/design_review.rst, B15).

A tree moved along the boundary took 0.17 core-s to solve at the median and 0.70 core-s at most (process time of the worker, 1028 training and 1098 unseen trees), against the budget of 1 core-s.

### With receiver models inside

Since commit d2e0a04 the study's files and the commands carry every receiver pin as its receiver model, and the ladder takes the C2 terms in W and Q. The counts were taken again with `gull-trace --jobs 2 reduced --range training` and `--range unseen` on that commit (uncommitted changes to the documents alone), in 389 and 397 s side by side. The range check has kept fewer nets since the sink-slew bound landed (690 and 709 nets, 3404 and 3497 trees).

| range | mode | trees | exact | capacitor corner | moved along the boundary | largest arrival move (ps) | largest slew move (ps) | moves above 1 ps | *D_NET against its own values (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| training | same | 3404 | 2044 | 258 | 1102 | 5.08 | 8.54 | 56 | 0.0008 |
| training | quiet | 3404 | 3404 | 0 | 0 | | | | 0.0008 |
| training | opposite | 3404 | 3091 | 0 | 313 | 0.98 | 1.29 | 0 | 0.0009 |
| unseen | same | 3497 | 2076 | 275 | 1146 | 5.99 | 6.47 | 71 | 0.0005 |
| unseen | quiet | 3497 | 3497 | 0 | 0 | | | | 0.0074 |
| unseen | opposite | 3497 | 3179 | 0 | 318 | 1.09 | 1.78 | 1 | 0.0005 |

Every quiet tree is still exact. Fewer same-mode targets are capacitors (258 and 275 capacitor corners, against 518 and 530 with Liberty pins in the table above, on slightly more nets), because the C2 nodes add to -y2, and more are moved along the boundary. In the opposite mode 313 and 318 trees are moved, against 240 and 278. Every study file gives the arrivals of commands built from its own values to 0.01 ps, the worst being 0.0074 ps (unseen seed_100789, aggressor1, quiet). The tree of training seed 261 that misses with Liberty pins does not miss with receiver models. A tree moved along the boundary took 0.06 core-s to solve at the median and 0.17 core-s at most. The files for users are unchanged, and their pin costs on these nets are those of the table above within the change in the nets kept (max.spef 2.97 and 4.34 ps, min.spef 3.37 and 4.17 ps of arrival on the training and unseen nets).

## Mapped-design paths

The path bench times register-to-register paths of our designs, mapped onto DFFHQNx1, INVx1 and NAND2xp5, at transistor level in ngspice and in OpenSTA ("gull-trace", section Mapped-design paths). There is no wire, so the figures are those of the cells, the Liberty and the receiver models. The table is what `.venv/bin/python -m gull_trace.bench design_paths --jobs 2` printed on commit d2e0a04, from a cold run cache, in 26.9 s of wall time. Cells count both flops, errors are (OpenSTA - ngspice) / ngspice at the capture pin, and the last column is the deck's ngspice time.

| path | rule | cells | most pins on a net | ngspice ps | pins alone ps | receiver SPEF ps | kit Liberty ps | worst slew error % (receiver SPEF) | ngspice s |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| mac_longest | longest | 51 | 9 | 659.33 | 728.86 (+10.55%) | 664.55 (+0.79%) | 748.01 (+13.45%) | -20.63 | 22.9 |
| rotator_longest | longest | 15 | 18 | 379.45 | 409.96 (+8.04%) | 398.80 (+5.10%) | 411.27 (+8.39%) | +92.22 | 9.1 |
| rotator_widest | widest | 12 | 19 | 323.59 | 346.51 (+7.08%) | 339.28 (+4.85%) | 349.04 (+7.86%) | +26.20 | 7.8 |
| mux_bank_widest | widest | 5 | 18 | 174.73 | 186.47 (+6.72%) | 183.16 (+4.82%) | 184.90 (+5.82%) | -11.10 | 3.1 |

The worst path error falls from +10.55% with pins alone (mac_longest) to +5.10% with the receiver SPEF (rotator_longest, `design_path_error_max_pct = 5.09905`), and the long path of the multiply-accumulate goes from +10.55% to +0.79%. The paths through nets of 18 and 19 pins, whose edges are slow, stay about 5% late, as a linear RC model of a receiver cannot hold charge back on a slow edge. The kit's own Liberty is 1 to 3 points later than ours with pins alone on three paths (+13.45% on mac_longest) and 0.9 points earlier on mux_bank_widest.

OpenSTA keeps one slew per pin, the worst over every arc into it, while the deck holds each side input still. Timed through each path's own arcs alone (the bench's second table), the arrivals move by 0 to 7.4 ps and the worst slews are:

| path | pins alone, merged % | pins alone, own arcs % | receivers, merged % | receivers, own arcs % | merged slews cost, receivers ps |
|---|---:|---:|---:|---:|---:|
| mac_longest | -21.97 | -21.97 | -20.63 | -20.63 | +2.97 |
| rotator_longest | +88.94 | -23.15 | +92.22 | -27.60 | +7.42 |
| rotator_widest | +29.82 | -20.31 | +26.20 | -22.06 | +2.52 |
| mux_bank_widest | -18.12 | -18.12 | -11.10 | -11.10 | +0.00 |

The bench also lists every stage whose delay with the receiver SPEF is off by more than 2 ps, a stage running from one path cell's input pin to the next one's (from the clock's 50% point at the launch flop). On commit db52ae7 (`.venv/bin/python -m gull_trace.bench design_paths --jobs 2`, from the run cache of the table above) these are:

| path | stage | driver | pins on driven net | edge | ngspice ps | receiver SPEF ps | pins alone ps | error ps | ngspice slew ps |
|---|---:|---|---:|---|---:|---:|---:|---:|---:|
| mac_longest | 2 of 50 | INVx1 | 9 | rise | 19.27 | 22.32 | 25.15 | +3.04 | 48.6 |
| rotator_longest | 4 of 14 | NAND2xp5 | 17 | rise | 54.68 | 61.12 | 62.34 | +6.44 | 116.6 |
| rotator_longest | 2 of 14 | INVx1 | 18 | rise | 55.70 | 59.91 | 59.70 | +4.21 | 96.1 |
| rotator_longest | 1 of 14 | DFFHQNx1 | 18 | fall | 84.36 | 88.32 | 90.15 | +3.97 | 78.3 |
| rotator_longest | 5 of 14 | INVx1 | 15 | fall | 63.58 | 59.72 | 59.39 | -3.85 | 80.9 |
| rotator_longest | 9 of 14 | NAND2xp5 | 2 | fall | 9.83 | 12.93 | 13.76 | +3.10 | 15.1 |
| rotator_longest | 6 of 14 | NAND2xp5 | 2 | rise | 20.98 | 23.68 | 23.01 | +2.70 | 24.6 |
| rotator_widest | 1 of 11 | DFFHQNx1 | 19 | rise | 86.31 | 92.14 | 93.78 | +5.83 | 93.8 |
| rotator_widest | 4 of 11 | NAND2xp5 | 12 | fall | 38.06 | 42.53 | 44.19 | +4.47 | 77.2 |
| rotator_widest | 3 of 11 | NAND2xp5 | 3 | rise | 26.28 | 29.15 | 28.75 | +2.87 | 31.9 |
| rotator_widest | 5 of 11 | INVx1 | 12 | rise | 46.20 | 48.87 | 48.48 | +2.67 | 72.8 |
| mux_bank_widest | 1 of 4 | DFFHQNx1 | 18 | fall | 83.83 | 88.69 | 91.53 | +4.86 | 81.7 |
| mux_bank_widest | 2 of 4 | INVx1 | 17 | rise | 57.03 | 59.81 | 60.07 | +2.78 | 98.9 |

Ten of the 13 stages drive 9 to 19 pins with edges of 49 to 117 ps, where the receiver models help least (they were fitted behind a 20 ps ramp). Part of a slow edge's error lands in the next stage through its input slew: stage 5 of rotator_longest is 3.85 ps early and stage 6, into 2 pins, 2.70 ps late. Stage 9 of rotator_longest (+3.10 ps into 2 pins) follows a NAND2xp5 output whose slew OpenSTA takes from the slower side arc, the merged slew of the second table.

On its own arcs OpenSTA's slews are 11 to 28% fast with either pin model. The ngspice edges of those nets have a shelf at about 0.45 to 0.6 V, where the receivers draw their Miller charge, and the shelf stretches the 10 to 90% time. The slew row stands in signoff/pending as `gull-trace:study:design_path_slews`.

The deck uses the net deck's step rule. `test_step_rule_holds_every_path_arrival_against_a_quarter_of_its_step_and_trtol` runs mux_bank_widest again at a quarter of its maximum step and trtol (2.5 ps, 0.05) and holds every path node's arrival to 0.5%. The other three paths and the slews were compared only by a script that is not committed, so they are not quoted here. A path deck takes 3 to 23 s of ngspice time, under the architecture's 2 core-min for a 42-cell path, so the bench's four paths cost about 43 core-s and a list of 12 would cost about 3 core-min.

## Distributed lines

The engine carries a distributed RC line as polynomials in z along it, so a line adds one edge and one set of coefficients whatever its length. A sectioned model adds a node for every section, so its size grows with the length when the sections are kept at a fixed pitch. We time both on the same nets at three line lengths.

Each net has a victim and an aggressor tree of 8 nodes. Each new node hangs on one of the previous 3 nodes, and 3 of the 7 edges of each tree, chosen at random, are lines. Line i of the victim runs beside line i of the aggressor, on the same layer and with the same length L. The nets are drawn from a fixed seed that does not depend on L, so only the line values change from row to row:

- layer of each line pair from the asap7 table (M2 46.2 ohm/um and 0.185 fF/um, M3 36.3 and 0.154, M4 20.3 and 0.189, M5 19.3 and 0.172)
- line coupling from 0.2 to 0.8 of the ground capacitance of one line, and half of the pairs reversed (the far end of the aggressor line beside the near end of the victim line)
- lumped edges from 10 ohm to 1 kohm, node capacitance from 0.05 to 2 fF, and 2 lumped coupling capacitors a net from 0.1 to 1 fF

The reference cuts every line into N symmetric pi sections, as `net.sectioned` does, with one section a micron (N = L/1 um). It is solved with the `Nodal` class of `benchmarks/engine.py`, which factors G once with scipy's `splu` and makes one solve for each order. The worst difference is relative, over m1 to m3 at the far node of every line in both runs. It is taken on the first 100 nets against the reference at N and 2N sections, extrapolated as (4 m(2N) - m(N))/3.

| L um | sections | engine nodes | build s | engine s | sectioned nodes | LU s | LU/engine | worst difference |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 10 | 10 | 16,000 | 0.0088 | 0.0346 | 70,000 | 0.123 | 4 | 2.2e-06 |
| 100 | 100 | 16,000 | 0.0075 | 0.0391 | 610,000 | 1.009 | 26 | 4.1e-10 |
| 1000 | 1,000 | 16,000 | 0.0079 | 0.0389 | 6,010,000 | 11.261 | 289 | 1.5e-09 |

Build is `build()` from the arrays with the lines, engine is `moments()` for orders 0 to 3, and LU is the factorisation of the sectioned G with its four solves. The cutting of the lines into sections, the assembly of G and C and the accuracy check are not timed. Every time is the best of 3, and the ratio is LU over engine.

The engine time does not follow the length. It stayed between 0.026 and 0.042 s over three runs of the script on commits eaa376e and 3e16a73, with no order among the lengths, and the spread is the machine's. The sectioned reference grows with its node count, from 0.12 s at 10 sections a line to between 11 and 15 s at 1000. The 1000 um row sets the peak memory of the run at 3.7 GB, and the whole run takes about 60 s. Before eaa376e the engine flipped every coupled pair with `einsum` and kept the reversed ones, and took 0.07 to 0.12 s on the same forests.

The difference at 10 um is the error left in the extrapolated reference, not in the engine. With `--nets 100` and other `--sections-per-um` values, the script gives the worst differences below. Up to 100 sections they fall 16 times for each doubling of N, as a 1/N^4 remainder does. Beyond 200 sections they rise again, which we take to be rounding in the sectioned reference, because the engine result is the same in every case.

| sections | 10 um | 1000 um |
|---:|---:|---:|
| 10 | 2.4e-6 | 4.6e-6 |
| 20 | 1.5e-7 | 2.9e-7 |
| 50 | 3.9e-9 | 7.4e-9 |
| 100 | 2.4e-10 | 4.6e-10 |
| 200 | 8.0e-11 | 2.9e-11 |
| 500 | 2.4e-10 | 4.0e-10 |
| 1000 | 5.0e-10 | 1.2e-9 |

The figures were made on an 8-core machine (`os.cpu_count()`), with the script held to cores 4 to 7 and numpy and its BLAS held to one thread. We used Python 3.11.7, numpy 2.4.6 and scipy 1.17.1. The first table is from commit 3e16a73. The sweep was run on commit 23c72ef, whose engine gives the same worst differences in the first table. The command was:

```
taskset -c 4-7 .venv/bin/python benchmarks/lines.py
```
