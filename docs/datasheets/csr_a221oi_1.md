# csr_a221oi_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 & A2) + (B1 & B2) + C1)`

Size: 8 sites (3.84 um x 3.78 um, area 14.52 um^2).

![layout](../../build/datasheets/csr_a221oi_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 3.28 |  |
| A2 | input | 3.56 |  |
| B1 | input | 3.21 |  |
| B2 | input | 3.55 |  |
| C1 | input | 3.1 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 336.4 | 512.2 | 7.861 | 6.292 |
| A1 -> Y | Y fall | 180.5 | 275.2 | 7.071 | 5.772 |
| A2 -> Y | Y rise | 348.6 | 530.2 | 8.582 | 6.859 |
| A2 -> Y | Y fall | 183.7 | 282.8 | 7.906 | 6.383 |
| B1 -> Y | Y rise | 323.2 | 492.8 | 6.332 | 5.178 |
| B1 -> Y | Y fall | 170.2 | 257.9 | 5.474 | 4.456 |
| B2 -> Y | Y rise | 335.4 | 510.8 | 7.089 | 5.773 |
| B2 -> Y | Y fall | 173.5 | 265.6 | 6.275 | 5.05 |
| C1 -> Y | Y rise | 310.7 | 473.1 | 5.775 | 4.833 |
| C1 -> Y | Y fall | 109.7 | 154.6 | 4.56 | 3.621 |

## Leakage

Mean over the input states: typ 94.27 pW, slow 538.5 pW (per state: the Liberty `leakage_power` groups).
