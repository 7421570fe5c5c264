# csr_dor16_ck_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footless, conditional keeper). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7+A8+A9+A10+A11+A12+A13+A14+A15)`

Size: 32 sites (15.36 um x 3.78 um, area 58.06 um^2).

![layout](../../build/datasheets/csr_dor16_ck_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 2.88 | clock |
| A0 | input | 1.12 |  |
| A1 | input | 1.35 |  |
| A2 | input | 1.17 |  |
| A3 | input | 1.35 |  |
| A4 | input | 1.17 |  |
| A5 | input | 1.35 |  |
| A6 | input | 1.17 |  |
| A7 | input | 1.35 |  |
| A8 | input | 1.17 |  |
| A9 | input | 1.35 |  |
| A10 | input | 1.17 |  |
| A11 | input | 1.35 |  |
| A12 | input | 1.17 |  |
| A13 | input | 1.35 |  |
| A14 | input | 1.17 |  |
| A15 | input | 1.33 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 219.3 | 331.7 | 20.6 | 16.5 |
| CLK -> Z | precharge (Z fall) | 326.3 | 506.6 | 21.88 | 17.72 |
| A0 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A1 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A2 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A3 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A4 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A5 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A6 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A7 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A8 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A9 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A10 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A11 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A12 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A13 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A14 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |
| A15 -> Z | Z rise | 253.1 | 391.6 | 27.65 | 22.46 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | - | - |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | 395.8 | 637.7 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). Footless: data must be low while CLK is low; the fall set-up starts from the evaluated state (CLK and the data high), so it includes the precharge after the data fall. Footless: a data rise is timed by its data->Z arc.

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | 3.889 | 3.224 |
| fall (precharge) | 8.83 | 7.035 |
| one cycle | 12.72 | 10.26 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5424 V, slow 0.5187 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 314.8 pW, slow 1653 pW (per state: the Liberty `leakage_power` groups).
