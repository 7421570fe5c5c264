# csr_dor8_fl_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footless). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7)`

Size: 12 sites (5.76 um x 3.78 um, area 21.77 um^2).

![layout](../../build/datasheets/csr_dor8_fl_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 1.12 | clock |
| A0 | input | 1.32 |  |
| A1 | input | 1.25 |  |
| A2 | input | 1.25 |  |
| A3 | input | 1.41 |  |
| A4 | input | 1.25 |  |
| A5 | input | 1.41 |  |
| A6 | input | 1.25 |  |
| A7 | input | 1.39 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 188.7 | 278.8 | 14.06 | 11.1 |
| CLK -> Z | precharge (Z fall) | 257.3 | 396.3 | 11.46 | 9.334 |
| A0 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A1 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A2 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A3 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A4 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A5 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A6 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |
| A7 -> Z | Z rise | 187.5 | 276.7 | 14.43 | 11.35 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | - | - |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | 328.8 | 534 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). Footless: data must be low while CLK is low; the fall set-up starts from the evaluated state (CLK and the data high), so it includes the precharge after the data fall. Footless: a data rise is timed by its data->Z arc.

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | -1.397 | -1.08 |
| fall (precharge) | 1.399 | 1.083 |
| one cycle | 0.00176 | 0.00268 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5471 V, slow 0.5273 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 144.6 pW, slow 898.1 pW (per state: the Liberty `leakage_power` groups).
