# csr_dor4_ck_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footless, conditional keeper). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3)`

Size: 19 sites (9.12 um x 3.78 um, area 34.47 um^2).

![layout](../../build/datasheets/csr_dor4_ck_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 2.94 | clock |
| A0 | input | 1.15 |  |
| A1 | input | 1.39 |  |
| A2 | input | 1.21 |  |
| A3 | input | 1.38 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 181.3 | 265 | 16.25 | 12.93 |
| CLK -> Z | precharge (Z fall) | 256.2 | 392.6 | 15.85 | 12.68 |
| A0 -> Z | Z rise | 208.3 | 310 | 21.78 | 17.29 |
| A1 -> Z | Z rise | 208.3 | 310 | 21.78 | 17.29 |
| A2 -> Z | Z rise | 208.3 | 310 | 21.78 | 17.29 |
| A3 -> Z | Z rise | 208.3 | 310 | 21.78 | 17.29 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise before CLK rise (evaluation not pushed out > 10 %) | - | - |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | 335.3 | 542.7 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). Footless: data must be low while CLK is low; the fall set-up starts from the evaluated state (CLK and the data high), so it includes the precharge after the data fall. Footless: a data rise is timed by its data->Z arc.

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | 3.886 | 3.209 |
| fall (precharge) | 8.795 | 7.028 |
| one cycle | 12.68 | 10.24 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.6684 V, slow 0.6251 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 208.1 pW, slow 978.2 pW (per state: the Liberty `leakage_power` groups).
