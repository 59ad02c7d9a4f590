# Energy against supply at tt, model against transistors

Run on 2026-12-24 by `make sweeps` (doc/sweeps.py supply): the model bench at tt at each supply (its own block runs, model, and transistor read and write of the whole macro).

| supply (V) | read_pj | tr_read_pj | read_error_pct | write_pj | tr_write_pj | write_error_pct | develop_ns | tr_develop_ns | develop_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| 1.62 | 2.217 | 2.268 | 2.256 | 1.656 | 1.67 | 0.7981 | 0.316 | 0.2948 | 7.172 |
| 1.98 | 3.366 | 3.427 | 1.79 | 2.519 | 2.523 | 0.1819 | 0.2012 | 0.1773 | 13.48 |

