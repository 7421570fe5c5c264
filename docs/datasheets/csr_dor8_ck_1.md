# csr_dor8_ck_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footless, conditional keeper). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7)`

Size: 24 sites (11.52 um x 3.78 um, area 43.55 um^2).

![layout](../../build/datasheets/csr_dor8_ck_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 2.9 | clock |
| A0 | input | 1.14 |  |
| A1 | input | 1.37 |  |
| A2 | input | 1.19 |  |
| A3 | input | 1.37 |  |
| A4 | input | 1.19 |  |
| A5 | input | 1.37 |  |
| A6 | input | 1.19 |  |
| A7 | input | 1.36 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 194.2 | 287.5 | 17.7 | 14.12 |
| CLK -> Z | precharge (Z fall) | 279.9 | 431 | 17.86 | 14.38 |
| A0 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A1 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A2 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A3 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A4 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A5 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A6 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |
| A7 -> Z | Z rise | 223.4 | 337.8 | 23.74 | 19.04 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | - | - |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | 354.7 | 575.1 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). Footless: data must be low while CLK is low; the fall set-up starts from the evaluated state (CLK and the data high), so it includes the precharge after the data fall. Footless: a data rise is timed by its data->Z arc.

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | 3.887 | 3.221 |
| fall (precharge) | 8.833 | 7.032 |
| one cycle | 12.72 | 10.25 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5977 V, slow 0.5681 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 243.8 pW, slow 1203 pW (per state: the Liberty `leakage_power` groups).
