# Results

## Moment engine speed

The lumped moment engine (`gull_trace/rc/moments.py`) keeps every node of every net in flat arrays sorted by depth. Each order is then one upstream sweep that sums subtree currents level by level and one downstream sweep of IR drops, and one run for each tree rank drives that rank in every net at once.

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
