# csr_dor16_ft_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footed). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7+A8+A9+A10+A11+A12+A13+A14+A15)`

Size: 25 sites (12 um x 3.78 um, area 45.36 um^2).

![layout](../../build/datasheets/csr_dor16_ft_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 3.85 | clock |
| A0 | input | 1.37 |  |
| A1 | input | 1.32 |  |
| A2 | input | 1.33 |  |
| A3 | input | 1.32 |  |
| A4 | input | 1.33 |  |
| A5 | input | 1.32 |  |
| A6 | input | 1.33 |  |
| A7 | input | 1.32 |  |
| A8 | input | 1.33 |  |
| A9 | input | 1.32 |  |
| A10 | input | 1.33 |  |
| A11 | input | 1.32 |  |
| A12 | input | 1.33 |  |
| A13 | input | 1.32 |  |
| A14 | input | 1.33 |  |
| A15 | input | 1.26 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 243.4 | 373.9 | 18.95 | 15.33 |
| CLK -> Z | precharge (Z fall) | 304.8 | 473 | 13.24 | 10.96 |
| A0 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A1 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A2 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A3 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A4 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A5 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A6 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A7 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A8 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A9 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A10 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A11 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A12 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A13 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A14 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |
| A15 -> Z | Z rise | 235.4 | 361.7 | 17.22 | 13.83 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | -28.75 | -50.95 |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | -104.9 | -171.5 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). 

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | -1.305 | -0.9778 |
| fall (precharge) | 1.463 | 1.154 |
| one cycle | 0.1579 | 0.1762 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5118 V, slow 0.5007 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 147 pW, slow 871.1 pW (per state: the Liberty `leakage_power` groups).
