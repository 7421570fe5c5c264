# Noise, keeper and comparison benches (`make compare`)

`char/orbench.py` wraps each wide OR into one bench: our domino cells extracted from
`build/gds/csr_cells.gds` (a cell without layout, none today, from its CDL written from the
topology, marked *schematic*), the kit ORs extracted from the kit GDS (`sg13g2_or4_1`; OR8 = two
`sg13g2_nor4_1` into `sg13g2_nand2_1`; OR16 = four `nor4_1` into `nand4_1`), 50 ps (20-80 %)
input and CLK ramps, load 4 x `sg13g2_inv_1` (extracted, own supply), 500 MHz clock.
<!-- stated -->

| command | what |
|---|---|
| `python -m char.noise [--n 8 --forms fl --corner typ --sweep 0.05]` | unit noise gain: the same pulse on all inputs during evaluation, 30 % of the clock period wide; the amplitude where the output disturbance equals it, by bisection to 1 mV (12 runs); ratio to the footless form; `--sweep` checks the point against a coarse linear sweep |
| `python -m char.keeper [--cell 8,fl --w ... --l ...]` (`make keeper`) | keeper W x L sweep of one cell (its CDL with the keeper's W/L replaced, in `build/keeper/`): CLK-to-Z, standby leakage (CLK high, inputs low), UNG; table and `build/keeper_tradeoff.png` |
| `make compare` (`python -m char.compare --keeper`) | every domino cell against the kit OR of its width, typ and slow: CLK-to-Z, precharge, worst input-to-Z / worst static edge, energy per cycle (A0 active, idle), area, UNG; the ratios of survey Table I/Table II printed beside ours for reference; writes `reports/compare.md`, `build/compare.png`, `build/keeper_tradeoff.png` |
<!-- stated -->

The full comparison with the keeper sweep, for the committed `reports/compare.md`: 380 s on two
cores, extraction included (`make compare`, taskset -c 6,7, f756937, 2026-12-17, other jobs on
the machine); the run before it (the work tree committed as 53586a8, 2026-12-17) gave the same
figures in 266 s. `tests/test_or_benches.py` runs a CI-sized form (typ, OR8 footless against the kit
OR8, three keeper widths): 74 s on two cores (`python -m pytest -n 2 tests/test_or_benches.py`,
taskset -c 6,7, 404f983, 2026-12-17).

