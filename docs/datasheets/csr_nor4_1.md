# csr_nor4_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Static CMOS gate.

Function: `Y = !(A + B + C + D)`

Size: 6 sites (2.88 um x 3.78 um, area 10.89 um^2).

![layout](../../build/datasheets/csr_nor4_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| A | input | 3.38 |  |
| B | input | 3.32 |  |
| C | input | 3.28 |  |
| D | input | 3.05 |  |
| Y | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded). An input with several sensitizing side vectors: the worst of them (the Liberty's default arc; its `when` arcs give each vector).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| A -> Y | Y rise | 411.9 | 632.3 | 6.716 | 5.285 |
| A -> Y | Y fall | 117.1 | 167.2 | 6.15 | 4.975 |
| B -> Y | Y rise | 406.6 | 624.1 | 5.832 | 4.661 |
| B -> Y | Y fall | 116 | 165.1 | 5.34 | 4.333 |
| C -> Y | Y rise | 392 | 602.8 | 4.898 | 3.988 |
| C -> Y | Y fall | 113.6 | 161 | 4.456 | 3.621 |
| D -> Y | Y rise | 366.4 | 564.4 | 3.825 | 3.216 |
| D -> Y | Y fall | 110 | 155.2 | 3.457 | 2.805 |

## Leakage

Mean over the input states: typ 45.68 pW, slow 435.8 pW (per state: the Liberty `leakage_power` groups).
