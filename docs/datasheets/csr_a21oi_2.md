# csr_a21oi_2

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 & A2) + B1)`

Size: 8 sites (3.84 um x 3.78 um, area 14.52 um^2).

![layout](../../build/datasheets/csr_a21oi_2.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 7.06 |  |
| A2 | input | 7.19 |  |
| B1 | input | 6.24 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 140.1 | 204.4 | 8.271 | 6.752 |
| A1 -> Y | Y fall | 115.8 | 167.7 | 7.688 | 6.393 |
| A2 -> Y | Y rise | 147.8 | 215.3 | 9.968 | 8.02 |
| A2 -> Y | Y fall | 118.9 | 175.1 | 9.333 | 7.576 |
| B1 -> Y | Y rise | 137.2 | 197 | 7.202 | 5.983 |
| B1 -> Y | Y fall | 80.78 | 106.3 | 6.384 | 5.153 |

## Leakage

Mean over the input states: typ 151.5 pW, slow 858.8 pW (per state: the Liberty `leakage_power` groups).
