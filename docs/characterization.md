# Characterization (`char/`) and the library's views

`python -m char.characterize --netlist N --cell C --spec SPEC.toml --corner typ --out F.lib`
(or `--gds G --cdl D` to extract first) writes an NLDM Liberty of one cell; the Python API
(`char.engine.characterize`, `char.liberty.write_library`) writes several cells into one file.

| module | what |
|---|---|
| `corners.py` | typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C, fast = mos_ff 1.32 V -40 C, each tied to the kit Liberty of the same PVT |
| `spec.py` | cell description (TOML: inputs, outputs with Liberty functions, footprint, area, `kind = "domino"` + `clock`); arcs, unateness and sensitizing side inputs derived from the functions |
| `netlist.py` | SPICE/CDL netlists read by KLayout (`klayout.db.Netlist`, `NetlistSpiceReader` with a delegate that keeps names, W, L and m as written and reads the kit devices as `M` cards or `X` instances): ports in the netlist's own order (kpex has its own), devices, capacitors; `checks/cdl.py`, `checks/spice.py`, `checks/indep.py`, `checks/damage.py`, `char/extract.py`, `char/library.py` (canonical netlist) and `flow/block.py` (cell usage) read through it |
| `bench.py` | ngspice decks: one instance, one PWL source per input, `.control` loop of `alter` + `tran` + `meas` (many table points per start-up, each transient with its own length, each starting from the DC point of its input state; only the sources that change are altered); time steps from ngspice's truncation-error control (see below); `Session`: one ngspice in pipe mode (`ngspice -p`) for batches that depend on each other (set-up bisection); at most `nproc` ngspice processes (honours `taskset`), one OpenMP thread each; every run in a folder of its own, `<workdir>/<cell>/<corner>/<deck id>/` (deck, log, `.spiceinit`; deterministic names, a second run given a folder in use is an error) |
| `engine.py` | the 7x7 grid of the kit templates per arc: 50 % delay, 20-80 % transition, internal energy, input capacitance; leakage per input state (static cells: one instance, an operating point per state) |
| `domino.py` | `setup_rising` constraints of domino data inputs (bisection per 4x4 point) |
| `libparse.py` | Liberty reading: the `liberty-parser` package (pinned in requirements.txt) under the API the callers use (`read`, `Group.sub/one/cplx/attrs`, `table`, `timing`, `cell`), values as text as the file writes them; a truncated or garbled file is an error naming the file and line |
| `liberty.py` | deterministic writer: kit header, units, thresholds and templates mirrored, fixed order, `%.6g` numbers |
| `extract.py` | klayout-pex 2.5D with `--schematic` = CDL (LVS must match; its cache is cleared so each run is checked; kpex's LVS keeps folded fingers apart, so when it does not match the kit's `run_lvs.py`, which joins parallel devices, decides); without kpex (build/kpex-venv) extraction is an error naming `make setup`, there is no other extractor |
| `sta.py` | OpenSTA load check: any `Warning`/`Error` line fails |
| `libdiff.py` | value-by-value comparison of two Liberty files (`python -m char.libdiff OLD NEW`): per quantity the largest relative and absolute differences and where |
| `verify.py`, `kitproof.py` | comparison with a reference Liberty, independent one-point re-simulation; `make char-kit` characterizes kit cells and compares the result with the kit's Liberty |
<!-- stated -->

Conventions: input = linear ramp whose 20-80 % time is the table slew; delay 50 %-50 %;
transition 20-80 %. Internal energy per output edge = VDD x (Q from VDD + Q into VSS)/2 minus
C_L VDD^2 / 2 (same formula on both edges; rise + fall = cycle energy less C_L VDD^2). Input
capacitance = charge delivered while the input crosses 20-80 % over 0.6 VDD, at slew 0.0966 ns
and load 0.0234 pF. Leakage `when` strings name the inputs only.
<!-- stated -->

Domino cells: CLK has `clock : true`; CLK->Z has two timing groups, `rising_edge` (evaluate,
cell_rise / rise_transition) and `falling_edge` (precharge, cell_fall / fall_transition), so
OpenSTA treats CLK as a register clock (a CTS sink), launches Z rise on the rising edge and
Z fall on the falling edge; data->Z arcs are combinational, rise only; each data input has a
`setup_rising` group to CLK (rise_constraint: pushout of CLK->Z by 10 %; fall_constraint: a
late falling input must not glitch Z above 10 % VDD). Function written with the clock, e.g.
`CLK&(A+B)`.
<!-- stated -->

The kit proof (`make char-kit`, `python -m char.kitproof`): the kit's sg13g2_inv_1, sg13g2_nand2_1
and sg13g2_or4_1 extracted from the kit GDS and characterized at typ, compared with the kit's
Liberty at every point of every table, with tolerances fixed by the method before the comparison:
delays and transitions 10 %, input capacitance 10 %, internal energy (rise + fall of a point) and
leakage 15 % (`char.kitproof.figures`). Each comparison outside its tolerance is an UNMET.md row
(`kitproof-<cell>-<quantity>`) naming its points and values; `tests/test_char_engine.py` holds them
both ways. `make bench-char` times the characterization of two kit cells on two cores.
<!-- stated -->

## The library's views (`make views`)

`make views` regenerates, deterministically, from the cells of `cells/library.list`:

1. `build/gds/csr_cells.gds` and `.lef` (`make cells`);
2. extraction of every cell with klayout-pex 2.5D (`char/library.py`, in parallel), its
   LVS against `cells/<cell>.cdl` checked in its log. The engine folds wide devices into
   fingers and kpex compares without combining devices, so for a folded cell the schematic is
   rewritten with the layout's fingers (`char/extract.py fingered_schematic`: the finger limit
   that reproduces the layout's device list, then a real LVS of the connectivity; if kpex still does not match, the kit's `run_lvs.py`, which joins parallel devices, decides). Each netlist
   is rewritten in a canonical order (`build/views/extract/<cell>.spice`);
3. `char/lib/cellstickrouter_{typ,slow,fast}.lib`: one library per corner, all cells, from our
   ngspice runs on the extracted netlists; a Liberty is written only when the whole corner is
   done (temporary file, then renamed). Extraction and the three corners share one pool of
   `nproc` CPU slots (`char/library.py regenerate`, honours `taskset`; a kpex or ngspice process
   takes one): a cell's corners start as soon as its netlist is written, biggest cells first;
4. `cells/lef/cellstickrouter.lef`: the engine's LEF, copied;
5. the Verilog models' `specify` delays (`cells/verilog/*.v`) and `docs/datasheets/<cell>.md`
   from the typ/slow tables at input slew 0.0966 ns, load 0.0234 pF (`char/views.py`; domino
   datasheets add CLK->Z evaluate and precharge, the set-up times and the UNG of
   `reports/compare.md`); layout pictures rendered by KLayout into `build/datasheets/` (not
   committed).
<!-- stated -->

**Every model corner** (`make char-corners`): the library characterized at the five corners of
the kit's MOS models (`char/corners.py`): typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V,
125 C), fast (mos_ff, 1.32 V, -40 C) and the two skewed corners sf (slow NMOS, fast PMOS) and fs
(the reverse), both at 1.20 V and 25 C, into `build/char-corners/cellstickrouter_<corner>.lib`
(not committed; `python -m char.library liberty --corner sf,fs --lib-dir D` for some). The kit
has no Liberty of the skewed corners: theirs takes the typ header and table templates. The suite
characterizes csr_nor4_1 at sf and fs on its own netlist and asserts that each skew moves its edge
its own way (the fall slower and the rise faster than typ at sf, the reverse at fs).
<!-- stated -->

Cell functions are in `char/cells.toml` (pins and their order come from the Verilog model;
`footless = true` marks domino cells without a clocked footer). Footprints are the cell names.

Before the tables, probe transients per arc edge measure the output transition per pF (largest
load) and the settling time at the smallest load; they set each point's window (a heavily
loaded rise takes several times the default window of 0.6 ns, a light load settles in a
fraction of it). Time steps come from ngspice's truncation-error control with `chgtol` 1e-17 C
and `trtol` 1: the default `chgtol` (10 fC) is more than a cell's nodes hold, so with it the
control never acts and every step is the fixed maximum. The maximum step is 1/200 of the input
ramp plus 1/50 of the rest of the window (the measurements interpolate linearly between points,
and a slow input's smooth output edge is crossed in long steps). `reltol` is ngspice's default
1e-3. The set-up bisection of a (pin, edge) runs in one ngspice session, its 16 points per step
in one batch. (How far these steps are from fixed steps ten times finer, and what `reltol` 1e-4
changes, was measured on 2026-12-16, written in aae080d, by runs that no command of the
repository repeats; their figures are left out.)
Domino cells: the data inputs are parallel pull-down transistors of one size; each
is simulated once at the reference point (its capacitance and delay), the full tables and the
set-up constraints of the slowest are measured and written for every data input. CLK->Z
`rising_edge` starts from the precharged state with the sensitizing data input rising with CLK;
`falling_edge` starts evaluated, the data falls, then CLK. Footless cells have a
`fall_constraint` set-up only (a data input must be low while CLK is low; a data rise after CLK
is timed by its data->Z arc), and no leakage state "CLK low with a data input high" (a
precharge fight, outside the contract).
<!-- stated -->

Bad input stops the run with a message naming the cell, corner and arc (no CDL, no Verilog
model, no function, ngspice failing, a transient that does not converge — every transient
carries a `ran` measurement that exists only when it reached its end, and the message quotes
ngspice's complaint, e.g. `singular matrix` —, a measurement that does not trigger). The first
failure stops the run (what has not started is not run); a Liberty is written to a temporary
file and renamed only when every cell of its corner is done, so a failure leaves the previous
file as it was and no temporary file behind.

**Functional check after extraction** (`make func`, `python -m checks.spice [--cells ..]
[--corners typ,slow,fast]`): every extracted netlist in ngspice at typ (mos_tt, 1.20 V, 25 C),
slow (mos_ss, 1.08 V, 125 C) and fast (mos_ff, 1.32 V, -40 C) against an Icarus run of its Verilog model on the same stimulus
(static cells: every input vector in Gray order; domino cells: precharge/evaluate cycles with
no input, each input alone, all inputs, plus an input pulse inside the evaluation for the forms
that latch: not the hs forms, UNMET.md `func-hs-pulse`), one ngspice per CPU. A mismatch reads
`csr_x (slow): at t=12.500 ns, A=1 B=0: SPICE Y=0.61 V (x), Verilog model 0`. All 26 cells pass
at the three corners (78 runs, 53.3 s on two cores: `taskset -c 0,1 python -m checks.spice`,
404f983, 2026-12-17); `tests/test_char_library.py` runs it on all 26 cells at typ, slow and fast
on the netlists it extracts.

**Measured.** `make views` on 2 cores (`taskset -c 6,7 make views JOBS=2`, c6ddf43, 2026-12-17,
the other cores busy): 25.3 min, 49.8 CPU-min of extraction and ngspice ([liberty.md](liberty.md),
Cost); the latest regeneration, `python -m char.library views` on 8 cores for 6987d3c
(2026-12-17): 334 s. The suite measures UNMET.md's `char-time` in its own regeneration. About
80 % of the ngspice CPU is the PSP model (`psp103.osdi` and `libm`), Python well under 1 %, and
each transient needs ~110 accepted steps of ~3 Newton iterations (`perf` on the ngspice runs of
`make views`, 2026-12-16, written in aae080d, an earlier layout of the same library). The extracted netlists get canonical inner net
names (kpex numbers them differently from run to run) and the decks do not depend on the number of
CPUs or on the order the pool runs them, so the regenerated Liberty is byte-equal on any machine
with the same ngspice.

`tests/test_char_library.py` regenerates everything (engine GDS and LEF, extraction, the three
corners) and compares the Liberty files and the LEF byte for byte with the committed ones, runs
OpenSTA on each Liberty (no warning, no error; domino CLK a register clock with set-up checks
between kit flip-flops), the functional check of all 26 cells at typ, slow and fast (in parallel;
planted fault: an inner node cut in a static and a domino cell), re-simulates one arc per cell
at typ (and at fast for csr_or4_1 and csr_dor8_fl_1) with a deck of `char/verify.py`, the table
value within 10 % of it measured either way (all in parallel; planted faults: a Liberty copy with
that delay halved, the fast Liberty alone at the deck's value x1.11 and x0.89 failing while x1.09
and x0.92 pass; the deck shares the characterization's ramp and thresholds, so it is not
independent of them), checks the specify values and the datasheets against the
tables, and the bad inputs above.
<!-- stated -->

