# csr_block: shuttle-readiness check

Made by `python -m flow.shuttle --cores 2 --work build/block --report reports/shuttle.md` at 14e0e3c, 2026-12-17 (`make shuttle-check` runs `python -m flow.shuttle` with `--cores` and `--report reports/shuttle.md`; the test suite does not regenerate this file).

`flow/shuttle.py`: the routed block of `make block` (variant `all`) filled by the kit's `filler.py` (inside a temporary 1 um EdgeSeal frame), then the kit's full `run_drc.py` (density and antenna on) and `run_lvs.py --run_mode=deep` on the filled GDS. Density rules are global: on a block this small they judge the block alone; on a shuttle the chip-level fill decides.

| | |
|---|---|
| full DRC | **FAIL**: 5 markers (M1.j 1, M2.j 1, M3.j 1, M4.j 1, M5.j 1) |
| LVS after fill | PASS (log Status PASS) |
| fill shapes added | 1995 |
| densities after fill | Activ 36.3 % (35-55 %), GatPoly 21.5 % (>= 15 %), Metal1 30.6 % (35-60 %), Metal2 26.6 % (35-60 %), Metal3 21.1 % (35-60 %), Metal4 26.1 % (35-60 %), Metal5 27.1 % (35-60 %), TopMetal1 34.3 % (25-70 %), TopMetal2 35.6 % (25-70 %) |
| time | fill 5 s, DRC 84 s, LVS 16 s |

Not fatal: `make shuttle-check` reports this and exits 0. The block-level gate is `make block` (DRC with `--no_density`: 0 markers).
