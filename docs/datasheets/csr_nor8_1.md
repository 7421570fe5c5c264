# csr_nor8_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !(A + B + C + D + E + F + G + H)`

Size: 16 sites (7.68 um x 3.78 um, area 29.03 um^2).

![layout](../../build/datasheets/csr_nor8_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A | input | 2.77 |  |
| B | input | 2.7 |  |
| C | input | 2.68 |  |
| D | input | 2.6 |  |
| E | input | 2.8 |  |
| F | input | 2.67 |  |
| G | input | 2.63 |  |
| H | input | 2.64 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A -> Y | Y rise | 351.1 | 540.4 | 15.06 | 11.87 |
| A -> Y | Y fall | 236.3 | 358.9 | 13.81 | 11.12 |
| B -> Y | Y rise | 345.1 | 531.4 | 14.2 | 11.25 |
| B -> Y | Y fall | 232.4 | 352.5 | 12.98 | 10.47 |
| C -> Y | Y rise | 329.5 | 508.3 | 13.39 | 10.67 |
| C -> Y | Y fall | 226.1 | 342.2 | 12.02 | 9.718 |
| D -> Y | Y rise | 302.6 | 467.1 | 12.39 | 9.926 |
| D -> Y | Y fall | 217.4 | 328.5 | 10.93 | 8.845 |
| E -> Y | Y rise | 355.8 | 550.6 | 16.06 | 12.61 |
| E -> Y | Y fall | 242.2 | 367.2 | 13.58 | 10.96 |
| F -> Y | Y rise | 348 | 538.2 | 15.21 | 11.99 |
| F -> Y | Y fall | 237.5 | 359.4 | 12.72 | 10.28 |
| G -> Y | Y rise | 333 | 516.1 | 14.36 | 11.37 |
| G -> Y | Y fall | 231.4 | 349.6 | 11.81 | 9.557 |
| H -> Y | Y rise | 307.7 | 477.5 | 13.36 | 10.63 |
| H -> Y | Y fall | 223.3 | 336.7 | 10.76 | 8.707 |

## Leakage

Mean over the input states: typ 180.9 pW, slow 1260 pW (per state: the Liberty `leakage_power` groups).
