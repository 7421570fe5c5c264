# csr_o21ai_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 + A2) & B1)`

Size: 5 sites (2.4 um x 3.78 um, area 9.072 um^2).

![layout](../../build/datasheets/csr_o21ai_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 3.72 |  |
| A2 | input | 3.33 |  |
| B1 | input | 3.18 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 217.5 | 326.3 | 5.171 | 4.159 |
| A1 -> Y | Y fall | 170.3 | 260.1 | 5.294 | 4.342 |
| A2 -> Y | Y rise | 212.3 | 315.6 | 4.092 | 3.372 |
| A2 -> Y | Y fall | 163.8 | 249.7 | 4.45 | 3.66 |
| B1 -> Y | Y rise | 121.4 | 168.6 | 2.732 | 2.276 |
| B1 -> Y | Y fall | 163.5 | 247.2 | 3.035 | 2.609 |

## Leakage

Mean over the input states: typ 76.02 pW, slow 433.5 pW (per state: the Liberty `leakage_power` groups).
