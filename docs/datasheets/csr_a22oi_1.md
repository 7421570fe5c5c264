# csr_a22oi_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 & A2) + (B1 & B2))`

Size: 6 sites (2.88 um x 3.78 um, area 10.89 um^2).

![layout](../../build/datasheets/csr_a22oi_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 3.31 |  |
| A2 | input | 3.55 |  |
| B1 | input | 3.06 |  |
| B2 | input | 3.37 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 224.1 | 334.6 | 5.759 | 4.586 |
| A1 -> Y | Y fall | 173.3 | 262.7 | 5.817 | 4.791 |
| A2 -> Y | Y rise | 232 | 346.2 | 6.483 | 5.15 |
| A2 -> Y | Y fall | 176.7 | 270.6 | 6.67 | 5.418 |
| B1 -> Y | Y rise | 208.2 | 308.8 | 4.095 | 3.355 |
| B1 -> Y | Y fall | 157.1 | 236 | 3.765 | 3.065 |
| B2 -> Y | Y rise | 216.9 | 321.7 | 4.868 | 3.967 |
| B2 -> Y | Y fall | 161 | 244.8 | 4.646 | 3.721 |

## Leakage

Mean over the input states: typ 91.41 pW, slow 550.1 pW (per state: the Liberty `leakage_power` groups).
