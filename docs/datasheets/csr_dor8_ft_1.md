# csr_dor8_ft_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footed). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7)`

Size: 16 sites (7.68 um x 3.78 um, area 29.03 um^2).

![layout](../../build/datasheets/csr_dor8_ft_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 3.86 | clock |
| A0 | input | 1.41 |  |
| A1 | input | 1.35 |  |
| A2 | input | 1.36 |  |
| A3 | input | 1.35 |  |
| A4 | input | 1.36 |  |
| A5 | input | 1.35 |  |
| A6 | input | 1.36 |  |
| A7 | input | 1.29 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 210.2 | 314.5 | 15.54 | 12.42 |
| CLK -> Z | precharge (Z fall) | 259.3 | 399.2 | 9.5 | 7.821 |
| A0 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A1 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A2 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A3 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A4 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A5 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A6 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |
| A7 -> Z | Z rise | 202.7 | 303.5 | 14.08 | 11.16 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | -22.41 | -38.27 |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | -79.5 | -127.1 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). 

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | -1.366 | -1.04 |
| fall (precharge) | 1.452 | 1.146 |
| one cycle | 0.08597 | 0.1057 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5508 V, slow 0.5358 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 116.7 pW, slow 698 pW (per state: the Liberty `leakage_power` groups).
