# csr_o22ai_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !((A1 + A2) & (B1 + B2))`

Size: 6 sites (2.88 um x 3.78 um, area 10.89 um^2).

![layout](../../build/datasheets/csr_o22ai_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A1 | input | 3.44 |  |
| A2 | input | 3.05 |  |
| B1 | input | 3.61 |  |
| B2 | input | 3.31 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A1 -> Y | Y rise | 207.5 | 310.4 | 4.122 | 3.323 |
| A1 -> Y | Y fall | 171.3 | 259.2 | 3.93 | 3.256 |
| A2 -> Y | Y rise | 201.4 | 298.1 | 3.044 | 2.524 |
| A2 -> Y | Y fall | 164.2 | 247.5 | 2.978 | 2.476 |
| B1 -> Y | Y rise | 225.5 | 337.9 | 6.266 | 5.038 |
| B1 -> Y | Y fall | 181.6 | 277.7 | 5.567 | 4.465 |
| B2 -> Y | Y rise | 220.2 | 327.3 | 5.235 | 4.292 |
| B2 -> Y | Y fall | 175.2 | 267.2 | 4.658 | 3.73 |

## Leakage

Mean over the input states: typ 91.37 pW, slow 604 pW (per state: the Liberty `leakage_power` groups).
