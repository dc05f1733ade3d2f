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
| 100,000 | 1,000 | 32 | 0.027 | 0.047 | 0.185 | 4.0 | 1.2e-12 |
| 1,000,000 | 10,000 | 33 | 0.394 | 0.453 | 2.217 | 4.9 | 2.6e-12 |

Build is `build()` from the arrays, engine is `moments()` for orders 0 to 3, and LU is the factorisation with its four solves. Assembly of G and C is not counted. Every time is the best of 3.

The engine runs 1e6 nodes and 3 orders in 0.45 s, well inside the 2 s budget, and agrees with LU to about 1e-12. Over three runs of the benchmark its 1e6 time ranged from 0.35 to 0.45 s and the ratio from 4.9 to 5.8. Most of the LU time is the factorisation, which takes about 1.8 s at 1e6 nodes.

The figures were made on an 8-core machine (`os.cpu_count()`), with numpy and its BLAS held to one thread by the script. We used Python 3.11.7, numpy 2.4.6 and scipy 1.17.1, on commit 5649f41 with the benchmark script added in the working tree. The command was:

```
.venv/bin/python benchmarks/engine.py --nodes 100000 1000000
```

scipy comes with the `benchmark` extra (`pip install -e '.[benchmark]'`).
