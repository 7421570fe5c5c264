# csr_o21ai_2

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 + A2) & B1)`

Size: 8 sites (3.84 um x 3.78 um, area 14.52 um^2).

![layout](../../build/datasheets/csr_o21ai_2.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 7.21 |  |
| A2 | input | 6.92 |  |
| B1 | input | 6.32 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 146.7 | 214.4 | 9.46 | 7.571 |
| A1 -> Y | Y fall | 120 | 176.5 | 9.778 | 7.985 |
| A2 -> Y | Y rise | 141.9 | 204.7 | 7.343 | 6.04 |
| A2 -> Y | Y fall | 114.1 | 167.3 | 8.026 | 6.637 |
| B1 -> Y | Y rise | 87.2 | 115 | 4.484 | 3.718 |
| B1 -> Y | Y fall | 112.8 | 162.7 | 5.11 | 4.394 |

## Leakage

Mean over the input states: typ 152 pW, slow 866.9 pW (per state: the Liberty `leakage_power` groups).
