# csr_a22oi_2

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 & A2) + (B1 & B2))`

Size: 10 sites (4.8 um x 3.78 um, area 18.14 um^2).

![layout](../../build/datasheets/csr_a22oi_2.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 6.51 |  |
| A2 | input | 7.32 |  |
| B1 | input | 6.09 |  |
| B2 | input | 7.06 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 155.5 | 227 | 11.36 | 9.096 |
| A1 -> Y | Y fall | 124.2 | 181.1 | 11.21 | 9.207 |
| A2 -> Y | Y rise | 164.1 | 239.4 | 13.03 | 10.36 |
| A2 -> Y | Y fall | 128.1 | 190 | 12.95 | 10.49 |
| B1 -> Y | Y rise | 140.2 | 202 | 7.997 | 6.578 |
| B1 -> Y | Y fall | 108.7 | 155.7 | 7.278 | 5.962 |
| B2 -> Y | Y rise | 149.8 | 216.2 | 9.706 | 7.926 |
| B2 -> Y | Y fall | 113.2 | 165.9 | 9.087 | 7.352 |

## Leakage

Mean over the input states: typ 182.8 pW, slow 1100 pW (per state: the Liberty `leakage_power` groups).
