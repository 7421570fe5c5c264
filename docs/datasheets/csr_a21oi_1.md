# csr_a21oi_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 & A2) + B1)`

Size: 5 sites (2.4 um x 3.78 um, area 9.072 um^2).

![layout](../../build/datasheets/csr_a21oi_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 3.36 |  |
| A2 | input | 3.71 |  |
| B1 | input | 3.17 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 210.3 | 314.7 | 4.653 | 3.772 |
| A1 -> Y | Y fall | 165.8 | 250.9 | 4.207 | 3.508 |
| A2 -> Y | Y rise | 218.2 | 326.2 | 5.437 | 4.379 |
| A2 -> Y | Y fall | 169.2 | 258.7 | 4.992 | 4.082 |
| B1 -> Y | Y rise | 207.3 | 308.1 | 4.047 | 3.38 |
| B1 -> Y | Y fall | 107.8 | 151.6 | 3.441 | 2.796 |

## Leakage

Mean over the input states: typ 75.76 pW, slow 429.4 pW (per state: the Liberty `leakage_power` groups).
