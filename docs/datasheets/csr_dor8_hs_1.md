# csr_dor8_hs_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footless, high-speed keeper). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7)`

Size: 20 sites (9.6 um x 3.78 um, area 36.29 um^2).

![layout](../../build/datasheets/csr_dor8_hs_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 3.79 | clock |
| A0 | input | 1.28 |  |
| A1 | input | 1.22 |  |
| A2 | input | 1.4 |  |
| A3 | input | 1.22 |  |
| A4 | input | 1.4 |  |
| A5 | input | 1.22 |  |
| A6 | input | 1.4 |  |
| A7 | input | 1.23 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 179.4 | 261.7 | 17.07 | 11.25 |
| CLK -> Z | precharge (Z fall) | 263.8 | 406.1 | 17.04 | 13.87 |
| A0 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A1 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A2 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A3 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A4 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A5 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A6 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |
| A7 -> Z | Z rise | 191.3 | 286 | 46.5 | 37.36 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise at most -value after CLK rise (late-input window: a later input fights the keeper until CLK falls) | -13.66 | -28.83 |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | 318 | 516.7 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). Footless: data must be low while CLK is low; the fall set-up starts from the evaluated state (CLK and the data high), so it includes the precharge after the data fall. Late-input window: a data input rising later than the window after the CLK rise meets the keeper already on (the delayed clock has turned it on) and fights it until CLK falls; the window ends where the current the cell draws from VDD after the data edge has gone 10 % of the way from an early input's to a late input's. It is the `rise_constraint` of the set-up group, negative: STA reports a later data rise as a set-up violation.

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | 0.7267 | 0.7195 |
| fall (precharge) | 6.853 | 5.51 |
| one cycle | 7.58 | 6.229 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5455 V, slow 0.5301 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 178.3 pW, slow 1093 pW (per state: the Liberty `leakage_power` groups).
