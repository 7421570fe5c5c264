# csr_dor16_hs_1

Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` regenerates it from the committed Liberty and compares it with this file, and regenerates that Liberty and compares it byte for byte with char/lib.

Domino OR (footless, high-speed keeper). CLK low: precharge, Z = 0; CLK high: evaluation, Z = OR of the data inputs, held high until CLK falls.

Function: `Z = CLK&(A0+A1+A2+A3+A4+A5+A6+A7+A8+A9+A10+A11+A12+A13+A14+A15)`

Size: 29 sites (13.92 um x 3.78 um, area 52.62 um^2).

![layout](../../build/datasheets/csr_dor16_hs_1.png)

(layout picture rendered by KLayout into build/datasheets/ by `make views`)

## Pins

| pin | direction | capacitance typ (fF) | |
|---|---|---|---|
| CLK | input | 3.76 | clock |
| A0 | input | 1.24 |  |
| A1 | input | 1.19 |  |
| A2 | input | 1.37 |  |
| A3 | input | 1.19 |  |
| A4 | input | 1.36 |  |
| A5 | input | 1.19 |  |
| A6 | input | 1.36 |  |
| A7 | input | 1.19 |  |
| A8 | input | 1.36 |  |
| A9 | input | 1.19 |  |
| A10 | input | 1.36 |  |
| A11 | input | 1.19 |  |
| A12 | input | 1.36 |  |
| A13 | input | 1.19 |  |
| A14 | input | 1.37 |  |
| A15 | input | 1.19 |  |
| Z | output | | |
| VDD, VSS | supply | | Metal1 rails |

## Timing and energy (input slew 0.0966 ns, load 0.0234 pF)

typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = internal energy per output edge (load energy excluded).

| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |
|---|---|---|---|---|---|
| CLK -> Z | evaluate (Z rise) | 204.8 | 302.8 | 25.12 | 14.23 |
| CLK -> Z | precharge (Z fall) | 308.1 | 478.3 | 20.82 | 17.04 |
| A0 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A1 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A2 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A3 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A4 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A5 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A6 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A7 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A8 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A9 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A10 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A11 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A12 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A13 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A14 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |
| A15 -> Z | Z rise | 216.9 | 331.7 | 50.5 | 40.68 |

## Set-up to CLK rise

| constraint | typ (ps) | slow (ps) |
|---|---|---|
| data rise at most -value after CLK rise (late-input window: a later input fights the keeper until CLK falls) | -6.141 | -17.61 |
| data fall before CLK rise (Z at most 10 % VDD from the CLK rise on) | 350.4 | 572.9 |

Set-up at data slew 0.0186 ns and CLK slew 0.0186 ns, every data input (the tables of the slowest, all inputs being parallel transistors of one size). Footless: data must be low while CLK is low; the fall set-up starts from the evaluated state (CLK and the data high), so it includes the precharge after the data fall. Late-input window: a data input rising later than the window after the CLK rise meets the keeper already on (the delayed clock has turned it on) and fights it until CLK falls; the window ends where the current the cell draws from VDD after the data edge has gone 10 % of the way from an early input's to a late input's. It is the `rise_constraint` of the set-up group, negative: STA reports a later data rise as a set-up violation.

## CLK energy

Energy the cell draws from VDD per CLK edge with every data input low (no output moves; the delayed-clock chain of the ck and hs forms included), the CLK pin's `internal_power`, CLK slew 0.0966 ns:

| CLK edge | typ (fJ) | slow (fJ) |
|---|---|---|
| rise (evaluate) | 0.7281 | 0.722 |
| fall (precharge) | 6.849 | 5.512 |
| one cycle | 7.577 | 6.234 |

UNG (unity noise gain: a pulse on every input during evaluation; the amplitude at which Z's disturbance equals it; `make compare`, reports/compare.md, made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17): typ 0.5002 V, slow 0.4846 V (extracted (kpex) netlist).

## Leakage

Mean over the input states: typ 249.3 pW, slow 1541 pW (per state: the Liberty `leakage_power` groups).
