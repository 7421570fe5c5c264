# csr_or4_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `X = A + B + C + D`

Size: 7 sites (3.36 um x 3.78 um, area 12.7 um^2).

![layout](../../build/datasheets/csr_or4_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A | input | 3.02 |  |
| B | input | 2.88 |  |
| C | input | 2.89 |  |
| D | input | 2.81 |  |
| X | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A -> X | X rise | 175 | 255.7 | 10.58 | 8.532 |
| A -> X | X fall | 315.5 | 484 | 10.87 | 8.59 |
| B -> X | X rise | 171.5 | 250.1 | 9.716 | 7.847 |
| B -> X | X fall | 307.6 | 471.5 | 10.03 | 7.965 |
| C -> X | X rise | 167.1 | 243 | 8.838 | 7.149 |
| C -> X | X fall | 293 | 450.2 | 9.177 | 7.35 |
| D -> X | X rise | 160.7 | 233.2 | 7.816 | 6.316 |
| D -> X | X fall | 266.6 | 409.7 | 8.143 | 6.585 |

## Leakage

Mean over the input states: typ 83.1 pW, slow 536.1 pW (per state: the Liberty `leakage_power` groups).
