# csr_o22ai_2

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 + A2) & (B1 + B2))`

Size: 10 sites (4.8 um x 3.78 um, area 18.14 um^2).

![layout](../../build/datasheets/csr_o22ai_2.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 6.71 |  |
| A2 | input | 6.5 |  |
| B1 | input | 7.17 |  |
| B2 | input | 6.86 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 140.5 | 205.3 | 8.168 | 6.596 |
| A1 -> Y | Y fall | 123.6 | 180.2 | 8.432 | 6.992 |
| A2 -> Y | Y rise | 135.9 | 195.7 | 6.023 | 5.052 |
| A2 -> Y | Y fall | 117.9 | 171.2 | 6.701 | 5.667 |
| B1 -> Y | Y rise | 158.8 | 233 | 12.33 | 9.896 |
| B1 -> Y | Y fall | 134.1 | 199 | 11.79 | 9.51 |
| B2 -> Y | Y rise | 154 | 223.1 | 10.2 | 8.359 |
| B2 -> Y | Y fall | 128.2 | 189.8 | 10.06 | 8.193 |

## Leakage

Mean over the input states: typ 182.7 pW, slow 1208 pW (per state: the Liberty `leakage_power` groups).
