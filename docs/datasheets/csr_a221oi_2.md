# csr_a221oi_2

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 & A2) + (B1 & B2) + C1)`

Size: 13 sites (6.24 um x 3.78 um, area 23.59 um^2).

![layout](../../build/datasheets/csr_a221oi_2.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 6.46 |  |
| A2 | input | 7.41 |  |
| B1 | input | 6.35 |  |
| B2 | input | 7.27 |  |
| C1 | input | 6.11 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 227.7 | 339.9 | 14.24 | 11.25 |
| A1 -> Y | Y fall | 127.6 | 187.1 | 13.54 | 10.97 |
| A2 -> Y | Y rise | 241.5 | 359.9 | 16.01 | 12.64 |
| A2 -> Y | Y fall | 131.8 | 196.4 | 15.28 | 12.26 |
| B1 -> Y | Y rise | 213.6 | 319.1 | 11.08 | 8.944 |
| B1 -> Y | Y fall | 118.6 | 171.7 | 10.17 | 8.253 |
| B2 -> Y | Y rise | 227.2 | 339 | 12.85 | 10.32 |
| B2 -> Y | Y fall | 122.5 | 180.7 | 11.77 | 9.427 |
| C1 -> Y | Y rise | 200.2 | 297.6 | 9.904 | 8.156 |
| C1 -> Y | Y fall | 81.97 | 108 | 8.238 | 6.483 |

## Leakage

Mean over the input states: typ 188.5 pW, slow 1077 pW (per state: the Liberty `leakage_power` groups).
