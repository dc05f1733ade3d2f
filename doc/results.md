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

The engine runs 1e6 nodes and 3 orders in 0.50 s, well inside the 2 s budget, and agrees with LU to about 1e-12. Over four runs of the benchmark its 1e6 time ranged from 0.35 to 0.50 s and the ratio from 4.4 to 5.8. Most of the LU time is the factorisation, which takes about 1.8 s at 1e6 nodes. `build()` finds the depth of every node one frontier at a time, so its cost grows with the node count and not with the depth times the node count.

The figures were made on an 8-core machine (`os.cpu_count()`), with numpy and its BLAS held to one thread by the script. We used Python 3.11.7, numpy 2.4.6 and scipy 1.17.1, on commit e2eb3f4. The command was:

```
.venv/bin/python benchmarks/engine.py --nodes 100000 1000000
```

scipy comes with the `benchmark` extra (`pip install -e '.[benchmark]'`).

## Moment proof

The engine's moments are held against ngspice on the lumped nets of tests/cases/nets. The moment bench fits m0 to m7 to AC runs (one per driven root, and one more for each other root that has a holding resistance) and judges m1 to m3 of every node and of the driving point. The Elmore bench integrates step responses in every mode of every tree as victim, and with each victim held through its holding resistance.

| net | trees | moment points | worst moment error | Elmore points | worst Elmore error |
|---|---:|---:|---:|---:|---:|
| single_rc | 1 | 6 | 3.7e-9% | 1 | 1.0e-8% |
| coupled_trees | 2 | 90 | 4.1e-7% | 64 | 1.8e-7% |
| stiff_pair | 2 | 48 | 2.2e-4% | 34 | 2.1e-5% |
| branching_victim | 3 | 288 | 4.7e-7% | 483 | 4.3e-7% |
| r6_same_mode | 2 | 102 | 1.6e-7% | 96 | 1.2e-7% |

The specification allows 0.1% for moments and 0.5% for the equivalent Elmore delay. The worst moment is m2 of the fast victim of the stiff pair, whose Elmore delay of 0.13 ps sits 2400 times below the band's tau_max of 314 ps. The figures come from `.venv/bin/python -m gull_trace.bench moments` and `.venv/bin/python -m gull_trace.bench elmore` on commit e2eb3f4, the same commands that signoff's spec rows run.
