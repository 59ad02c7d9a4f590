# Crossings: each block's shortest bench beyond the sign-off corners

What was run: `make crossings` (benches/crossings.sh) on 2026-12-24, once, outside CI: `signoff sim`
of each bench at the five crossings of process, supply and temperature that the specification's
ranges allow beyond the sign-off corners, each with `--corner P --at vdd=V --at temp=T`. The drawn
cell and slice are simulated as extracted (C only) from the layout of this landing; every other leaf
(row decoder, sense amplifier alone in sa_delay, the write path's leaves in write_margin) from its
schematic. The slice row is colslice_read of signoff/cavsel_colslice.toml (its sf and fs corners
were added for these runs). Every row of each bench was met at every crossing: nothing stopped
working and nothing needed mending, so no crossing became a row of its own.

| bench (block) | ff 1.62 V 85 C | ff 1.98 V -40 C | ss 1.98 V -40 C | sf 1.98 V 85 C | fs 1.98 V -40 C |
|---|---|---|---|---|---|
| rowdec: wordline rise, ns (0 wrong wordlines, 16 addresses in each) | 0.617 | 0.431 | 0.566 | 0.523 | 0.464 |
| sa_delay: SAE to Q, ns (0 wrong reads in each) | 0.640 | 0.409 | 0.531 | 0.519 | 0.463 |
| write_margin: static margin, mV (path, kOhm) | 576 (4.23) | 752 (2.66) | 644 (3.23) | 774 (3.89) | 583 (3.06) |
| write_margin, 30 mismatch samples: sigma/mean (lowest sample, mV) | 0.099 (439) | 0.073 (616) | 0.091 (502) | 0.045 (670) | 0.103 (441) |
| cell_margin, 30 samples: read noise margin sigma/mean (lowest, mV) | 0.059 (258) | 0.042 (353) | 0.035 (426) | 0.057 (262) | 0.036 (444) |
| leak_um: pA/um, p L 0.25 / p L 0.35 / n L 0.15 | 2.6 / 0.56 / 33.6 | 0.11 / 0.50 / 0.014 | 0.002 / 0.47 / 0.002 | 0.61 / 0.93 / 30.7 | 0.07 / 0.49 / 0.002 |
| colslice_read (slice alone): SAE to Q, ns (0 wrong reads) | 0.740 | 0.437 | 0.593 | 0.582 | 0.517 |
| colslice_read: wordline to 120 mV on DL/DLB, ns | 0.171 | 0.110 | 0.156 | 0.139 | 0.139 |

The hardest crossing for the write is ff at 1.62 V and 85 C: the drawn cell pushes 17 uA into BL and
the write path holds it at 72 mV (4.2 kOhm, above the 1.5 kOhm budget, as at sf cold), with
the margin still 576 mV and the lowest mismatch sample 439 mV. The hardest for the cell's read noise
margin are the hot crossings (ff 1.62 V and sf 1.98 V at 85 C, lowest samples 258 and 262 mV).
