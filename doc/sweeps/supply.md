# Energy against supply at tt, model against transistors

Run on 2026-12-25 by `make sweeps` (doc/sweeps.py supply): the model bench at tt at each supply (its own block runs, model, and transistor read and write of the whole macro).

| supply (V) | read_pj | tr_read_pj | read_error_pct | write_pj | tr_write_pj | write_error_pct | develop_ns | tr_develop_ns | develop_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| 1.62 | 3.018 | 3.032 | 0.4361 | 2.477 | 2.497 | 0.8098 | 0.2995 | 0.2991 | 0.1098 |
| 1.98 | 4.584 | 4.601 | 0.3711 | 3.75 | 3.808 | 1.526 | 0.1839 | 0.1739 | 5.77 |

