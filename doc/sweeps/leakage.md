# DR-14: leakage against temperature, model against transistors (tt)

Run on 2026-12-25 by `make dr14` (doc/sweeps.py leakage): the transistor standby bench (schematic decks, extracted slice and cells; clock stopped, mean over 1.6..2.0 us) at tt 1.8 V at each temperature, and the model's I_leak with the tt parameters of build/model_params/model/tt/model.params.

| temperature (C) | transistors (nA) | model (nA) | model error |
|---|---|---|---|
| -40 | 1.287 | 0.3984 | -69.0% |
| 27 | 1.49 | 0.4687 | -68.5% |
| 85 | 3.509 | 3.352 | -4.5% |

The model gives the settled state. The standby bench reads 2 us after the clock stops, when the macro still settles (floating data and global lines after the last access); the model bench's own transistor run keeps its clock stopped for 200 us and holds the model to the settled macro at the corner's temperature (row model_standby). The difference is largest when cold, where the settled leakage is smallest.

