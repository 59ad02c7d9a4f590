# DR-14: leakage against temperature, model against transistors (tt)

Run on 2026-12-24 by `make dr14` (doc/sweeps.py leakage): the transistor standby bench (schematic decks, extracted slice and cells; clock stopped, mean over 1.6..2.0 us) at tt 1.8 V at each temperature, and the model's I_leak with the tt parameters of build/model_params/model/tt/model.params.

| temperature (C) | transistors (nA) | model (nA) | model error |
|---|---|---|---|
| -40 | 4.25 | 3.355 | -21.1% |
| 27 | 4.495 | 3.555 | -20.9% |
| 85 | 6.541 | 6.465 | -1.2% |

