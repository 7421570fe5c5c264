# Set-up and the commands of the Makefile

`make` (the main job) and `make test` (the tests, what `.ci/run` calls) both run `scripts/setup.sh`
first. It is idempotent: it installs the Debian packages that are missing (`cmake`, `g++`, `make`,
`libboost-graph-dev`, `klayout`, `iverilog`, `ngspice`, `python3-venv`, after one `apt-get update`)
and creates `build/venv` with the Python packages of `requirements.txt` (`klayout`, the
`klayout.db` module that the kit's `run_drc.py` and the checks import; `liberty-parser`, the
Liberty reader under `char/libparse.py`; `pytest`, `pytest-xdist`;
`matplotlib` for the PNG plots of `make compare`), and `build/kpex-venv` (Python 3.12 from pyenv,
`klayout-pex==0.6.12`) for parasitic extraction, the only extractor (`char/extract.py` stops with an
error when it is missing).

Set-up does not install these, which the tests use; it checks each one and, if any is missing,
stops with one message naming all of them and how to get each: the IHP kit at
`$PDK_ROOT/ihp-sg13g2` (the Makefile's default `PDK_ROOT=/opt/pdk`; the `python -m` commands need
`PDK_ROOT` set, and name it when it is not: `checks/kit.py` is the one place that finds the kit); OpenSTA `sta` (Liberty checks); OpenROAD
`openroad` (DRT pin access, block flow and timing); Yosys `yosys` with `read_slang` (block
synthesis); OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`, with
`platforms/ihp-sg13g2`). Python 3.12 for klayout-pex is looked up without `$HOME` (CI runs with an
empty one): `$PYENV_ROOT`, the pyenv install of the `pyenv` on `PATH`, `/root/.pyenv`, then
`python3.12` on `PATH`; without it set-up stops too.

## Make targets

The head of the `Makefile` lists every target with one line each. Besides `make` and `make test`:
`make area` (`reports/area.md`, each cell's width against the kit's), `make views` (the
library's views, [characterization](characterization.md)), `make char-corners` (the library at
every model corner of the kit into `build/char-corners/`), `make func` (the
functional check after extraction), `make compare`, `make keeper` ([benches](benches.md)),
`make block`, `make block-sim`, `make shuttle-check` ([the routed block](block.md)),
`make route-check` ([routability](route-check.md)), `make char-kit` and `make bench-char` (kit
cells through the characterization), `make sizing` (the domino sizing bench, `cells/SIZING.md`),
`make bench` (timings, apart from the tests), `make unmet` and `make release VERSION=x.y.z`
([UNMET.md](../UNMET.md)).

Built artefacts (GDS, DRC and LVS runs, extraction, the venvs) stay in `build/`, which git ignores.

## CI time

`.ci/run` is `make test` on a clean clone. On 2 cores (`git clone . ../ci-clone && cd ../ci-clone &&
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, main 62cb123, 2026-12-17, the machine's other
cores idle) it took 62.0 min, 1947 tests passed: over the 60 min of the brief (UNMET.md
`ci-time`). The views' regeneration and its checks (`tests/test_char_library.py`) take one pytest
worker for 60.2 min; route-check (22.1 min), the routed block (10.8 min) and the rest run on the
other.
