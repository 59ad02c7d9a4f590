# Energy against rate at tt: one point on transistors

Run on 2026-12-25 by `make sweeps` (doc/sweeps.py rate): the whole macro with the controller (the model bench's macro deck, schematic row decoder and control, extracted slice and cells), reads of two words of inverse data 1 us apart, energy of VDD and VPC per period over two periods; the model with the tt parameters at the same rate.

| rate | energy per read (pJ) |
|---|---|
| 1 MHz (transistors) | 3.607 |
| 1 MHz (model) | 3.621 |

Model error: +0.4%
