# csr_dor4_ft_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footed). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3)`

Size: 12 sites (5.76 um x 3.78 um, area 21.77 um^2).

![layout](../../build/datasheets/csr_dor4_ft_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 3.87 | clock |
| A0 | input | 1.45 |  |
| A1 | input | 1.38 |  |
| A2 | input | 1.4 |  |
| A3 | input | 1.32 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 193.1 | 283.9 | 13.82 | 10.92 |
| CLK -> Z | precharge (Z fall) | 235.8 | 361.4 | 7.572 | 6.21 |
| A0 -> Z | Z rise | 186.1 | 273.8 | 12.51 | 9.815 |
| A1 -> Z | Z rise | 186.1 | 273.8 | 12.51 | 9.815 |
| A2 -> Z | Z rise | 186.1 | 273.8 | 12.51 | 9.815 |
| A3 -> Z | Z rise | 186.1 | 273.8 | 12.51 | 9.815 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | -19.23 | -31.92 |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | -66.81 | -101.7 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). 

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | -1.372 | -1.058 |
| fall (precharge) | 1.448 | 1.145 |
| one cycle | 0.07612 | 0.08679 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.6025 V, slow 0.5852 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 101.3 pW, slow 610.1 pW (per state: the Liberty `leakage_power` groups).
