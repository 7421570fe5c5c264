# Sizing of the library cells

## Static cells

Same function and drive as a kit cell: the kit's widths (`sg13g2_nor4_1`, `nand4_1`, `or4_1`,
`a21oi_1/2`, `a22oi_1`, `a221oi_1`, `o21ai_1`), all at L = 0.13 um (the kit's `o21ai_1` uses
L = 0.15 um; ours is no larger). Drive 2 (`_2`) is twice the widths of `_1` (NMOS 1.48 um,
PMOS 2.24 um, as the kit's `a21oi_2`; the generator folds them into two fingers); the kit has no
`a22oi_2`, `a221oi_2`, `o21ai_2`, `o22ai_*`, so these follow the same rule. `csr_nor8_1` has no
kit counterpart: two NOR4 (NMOS 0.42, PMOS 1.00 — they drive only the NAND2), a NAND2
(0.55/0.55) and an output inverter at the drive-1 widths (0.74/1.12).

## Domino wide OR (`csr_dor{4,8,16}_{fl,ft,ck,hs}_1`)

### Bench

`char/sizing/dor_bench.py` (`make sizing`; about 10 s on 8 cores) netlists each form from a set of
widths (its own netlister, not the cells' CDL), runs ngspice with the kit models and prints one row
per cell. Load 10 fF on Z; CLK and inputs are ideal 50 ps ramps. `--sweep` prints the keeper
variants below; `--set KEY=VAL` changes one width.

| figure | corner | meaning |
|---|---|---|
| d_eval | typ (mos_tt, 1.2 V, 25 C) | A0 rises with CLK (start of evaluation) → Z rise, 50–50 % |
| d_late | typ | A0 rises 0.6 ns into the evaluation (keeper fully on) → Z rise |
| d_pre | typ | CLK fall → Z fall |
| vnoise | typ / leak / slow | inputs A1..A(N-1) ramp together 0 → VDD in 10 ns during evaluation: input voltage at which Z crosses VDD/2 (noise the keeper withstands) |
| vdyn_min, vz_max | leak (mos_ff, 1.32 V, 125 C), slow (mos_ss, 1.08 V, 125 C) | lowest V(dyn), highest V(Z) over 11 ns of standby (CLK high, all inputs low) |
| vdyn_nk | leak | the same standby with the keeper removed |
| vdyn_late | slow | V(dyn) at the end of the late evaluation |

Leakage: mos_ff at 1.32 V 125 C leaks more than mos_ss at 1.08 V 125 C, so "leak" is the hold
corner. Leakage is small in this process: with no keeper at all, dyn of the 16-input gate only
droops from 1.32 V to 1.296 V in 11 ns at the leak corner. The keeper therefore is sized for noise,
not for leakage.

### Rule

All devices are at least 0.30 um wide (a contacted diffusion without a dogbone; the kit's smallest
device is 0.30 um). Common to all forms: precharge PMOS 0.55, pull-down NMOS 0.55, output
inverter NMOS 0.42 / PMOS 1.12 (skewed for the rising Z); delay inverters and the ck NAND at
0.30/0.30. The keeper of each form is chosen, one set for N = 4, 8 and 16, by: **vnoise at the leak
corner ≥ 0.40 V for N = 16**, then the smallest d_eval (ties within 2 ps), then the smallest d_late,
then the smallest area. The common widths, checked on fl/ft N = 16 with the chosen keepers:
pull-down NMOS 0.42 / 0.55 / 0.74 → d_eval 139 / 126 / 116 ps, d_pre 183 / 203 / 231 ps, vnoise
(leak) 0.434 / 0.413 / 0.391 V — 0.74 fails the 0.40 V bound, 0.55 taken. Footer 0.74 / 1.00 /
1.48 / 2.00 → 175 / 161 / 148 / 142 ps: 1.48 (two 0.74 fingers) taken; 2.00 saves 6 ps for 35 %
more footer.

### Chosen sizes (um, W/L)

| form | keeper(s) | other |
|---|---|---|
| fl | keeper 0.30/0.18 | |
| ft | keeper 0.30/0.26 | footer 1.48/0.13 |
| ck | PK2 (gate Z) 0.30/0.50, PK1 (gate k1) 0.30/0.13 | delay inverters 0.30/0.30, NAND k1 0.30/0.30 |
| hs | keeper (gate k) 0.30/0.26 | k pull-up to CLK 0.42, k pull-down 0.30, delay inverters 0.30/0.30 |

### Measured figures of the chosen sizes

`python3 char/sizing/dor_bench.py` (delays in ps, voltages in V; leak-corner VDD is 1.32 V, slow
1.08 V):

| cell | d_eval | d_late | d_pre | vnoise typ | leak: vdyn_min | vdyn_nk | vz_max | vnoise | slow: vdyn_min | d_eval | d_late | vdyn_late | vnoise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dor4_fl | 91 | 90 | 148 | 0.662 | 1.320 | 1.341 | 0.000 | 0.563 | 1.080 | 140 | 138 | 0.000 | 0.636 |
| dor8_fl | 103 | 102 | 166 | 0.589 | 1.320 | 1.322 | 0.000 | 0.473 | 1.080 | 162 | 160 | 0.001 | 0.567 |
| dor16_fl | 126 | 124 | 203 | 0.540 | 1.320 | 1.296 | 0.000 | 0.413 | 1.080 | 205 | 202 | 0.005 | 0.522 |
| dor4_ft | 104 | 99 | 145 | 0.657 | 1.320 | 1.341 | 0.000 | 0.548 | 1.080 | 159 | 154 | 0.001 | 0.631 |
| dor8_ft | 119 | 114 | 166 | 0.591 | 1.320 | 1.322 | 0.000 | 0.469 | 1.080 | 186 | 181 | 0.003 | 0.570 |
| dor16_ft | 148 | 141 | 205 | 0.549 | 1.319 | 1.296 | 0.000 | 0.418 | 1.080 | 236 | 231 | 0.019 | 0.532 |
| dor4_ck | 98 | 114 | 162 | 0.730 | 1.320 | 1.341 | 0.000 | 0.658 | 1.066 | 150 | 180 | 0.002 | 0.696 |
| dor8_ck | 109 | 127 | 180 | 0.638 | 1.319 | 1.322 | 0.000 | 0.542 | 1.070 | 170 | 204 | 0.004 | 0.610 |
| dor16_ck | 130 | 152 | 217 | 0.577 | 1.319 | 1.296 | 0.000 | 0.465 | 1.074 | 209 | 252 | 0.018 | 0.553 |
| dor4_hs | 87 | 91 | 151 | 0.652 | 1.320 | 1.341 | 0.000 | 0.546 | 1.080 | 131 | 142 | 0.067 | 0.628 |
| dor8_hs | 97 | 102 | 167 | 0.581 | 1.320 | 1.322 | 0.000 | 0.460 | 1.080 | 149 | 162 | 0.066 | 0.561 |
| dor16_hs | 117 | 124 | 193 | 0.534 | 1.319 | 1.296 | 0.000 | 0.402 | 1.080 | 186 | 203 | 0.068 | 0.517 |

Standby hold: with the keeper dyn stays within 1 mV of VDD and Z at 0 V over 11 ns at the leak
corner for every cell (ck at the slow corner dips by 6–14 mV at the start of evaluation, when CLK
couples into dyn before PK1 turns on). Every cell evaluates with one input at both corners.

### What the sweeps showed (`--sweep`, N = 16, typ d_eval / d_late, vnoise at leak)

- fl: keeper W at L 0.13: 0.30 → 131/129 ps, 0.441 V; 0.42 → 142 ps, 0.466 V; 0.74 → 192 ps,
  0.516 V. At W 0.30: L 0.18 → 126/124 ps, 0.413 V; L 0.26 → 124/122 ps, 0.394 V (fails the
  0.40 V bound). Chosen 0.30/0.18.
- ft: at W 0.30: L 0.13 → 160 ps, 0.488 V; L 0.18 → 152 ps, 0.446 V; L 0.26 → 148 ps, 0.418 V.
  Chosen 0.30/0.26. A 0.74/0.13 keeper no longer evaluates a late input at the slow corner.
- ck: PK1 hardly slows d_eval (it turns on only after the clock delay): PK1 W 0.30 … 0.74 →
  130 … 132 ps, but d_late 152 → 242 ps, and with PK1 0.74 a late input at the slow corner takes
  502 ps and leaves dyn at 0.43 V. PK2 L 0.13 / 0.18 / 0.26 / 0.50 → d_eval 138 / 133 / 131 /
  130 ps, d_late 171 / 160 / 155 / 152 ps, vnoise 0.503 / 0.487 / 0.476 / 0.465 V. Chosen PK2
  0.30/0.50, PK1 0.30/0.13. The NAND input on dyn costs ~4 ps against fl; in exchange vnoise at
  the leak corner is 0.465 V against 0.413 V.
- hs: the keeper is released at the start of evaluation, so d_eval depends less on it than d_late
  does: W 0.30 … 0.74 at L 0.13 → d_eval 116 … 140 ps, d_late 139 … 244 ps (0.74 fails the late
  input at the slow corner). At W 0.30: L 0.18 → 117/129 ps, 0.425 V; L 0.26 → 117/124 ps,
  0.402 V. The k pull-up to CLK: 0.30 / 0.42 / 0.55 / 0.74 → 119 / 117 / 116 / 116 ps. Chosen
  keeper 0.30/0.26, k pull-up 0.42.

### Late inputs in hs

The hs keeper is off only inside the clkd window at the start of evaluation. An input that rises
after the window discharges dyn against a keeper that stays on (k is left low: nothing pulls it up
once clkd is high), so dyn settles ratioed at about 0.07 V (vdyn_late) with a static current until
the input falls or CLK falls; Z is correct. If such an input fell again before the end of the
evaluation, dyn would recharge and Z fall: hs does not latch a late input pulse. Domino inputs are
monotonic (they rise during evaluation and fall with the precharge), so this is within the
contract; the functional check (`checks/spice.py`) applies the in-evaluation pulse only to fl, ft
and ck, which do latch.
