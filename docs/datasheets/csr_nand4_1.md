# csr_nand4_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !(A & B & C & D)`

Size: 6 sites (2.88 um x 3.78 um, area 10.89 um^2).

![layout](../../build/datasheets/csr_nand4_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A | input | 3.09 |  |
| B | input | 3.33 |  |
| C | input | 3.35 |  |
| D | input | 3.37 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A -> Y | Y rise | 124.2 | 173 | 3.637 | 2.955 |
| A -> Y | Y fall | 263.3 | 417.3 | 3.911 | 3.326 |
| B -> Y | Y rise | 127.9 | 178.5 | 4.452 | 3.607 |
| B -> Y | Y fall | 276.6 | 439.2 | 4.711 | 3.907 |
| C -> Y | Y rise | 131 | 183.1 | 5.159 | 4.158 |
| C -> Y | Y fall | 284.7 | 453 | 5.472 | 4.47 |
| D -> Y | Y rise | 133.3 | 186.5 | 5.796 | 4.65 |
| D -> Y | Y fall | 288.7 | 460 | 6.225 | 5.023 |

## Leakage

Mean over the input states: typ 61.92 pW, slow 175.7 pW (per state: the Liberty `leakage_power` groups).
