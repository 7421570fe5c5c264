# The routed block (`make block`, `flow/`)

```sh
make block                    # the full design (flow/rtl/csr_block.v); BLOCK_CORES (NUM_CORES) = nproc
make block-sim                # the full design's pipeline in Icarus against a word-level reference
make shuttle-check            # after make block: fill, full kit DRC with density -> reports/shuttle.md
```

`csr_block` goes through OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`; ORFS,
OpenROAD and Yosys come with the machine, `scripts/setup.sh` does not install them and
`flow/block.py` names `FLOW_HOME` when it is missing) on the ihp-sg13g2 platform in
`build/block/` (FLOW_VARIANT `all`). `flow/config.mk` takes our
cells from the build, never from a copy: `build/gds/csr_cells.{lef,gds}` (`make cells`),
`char/lib/cellstickrouter_{typ,slow,fast}.lib` (`ADDITIONAL_TYP_LIBS`: the platform reads only
that one for `LIB_FILES`) and `cells/<cell>.cdl` of every cell of `cells/library.list` beside the
kit's CDL for LVS; our cells are `DONT_USE` (instanced by name only). Die 95 um, core 60 um: the
smallest the TopMetal power grid takes. Fill cells only (the kit's decaps are spacers with
transistors, which the flow's CDL leaves out). CTS runs without dummy loads: a floating
inverter output has no layout pin in a deep LVS and our LVS reading counts that against the cell.
The flow writes pins on the kit's pin datatype (`x/2`, labels `x/25`), where the kit's DRC
and LVS read them, so no datatype copy is needed (the 16 -> 20 copy of the machine notes is
sky130's).

`flow/block.py` then runs the kit's `run_drc.py --no_density` on `6_final.gds` (markers counted
in the `.lyrdb`), `run_lvs.py --run_mode=deep` against `6_final_concat.cdl` (the flow's netlist,
the kit CDL and ours; match = the log's `Status | PASS` *and* every circuit pair of the `.lvsdb`
a match without error entries, `checks/lvs.py`), and OpenSTA (`flow/timing.tcl`, in openroad) on
`6_final.odb` at three corners: worst set-up/hold slack, violations, and for domino cells that
CLK is a register clock (the `rising_edge`/`falling_edge` arcs) with set-up checks at the data
pins. It writes `build/block/<variant>/summary.json` and `reports/block.md`, and exits 1 unless
DRC is 0, LVS matches and timing is met at every corner.

## Constraints

`flow/constraint.sdc` (the flow writes them into `6_final.sdc`; `tests/test_block.py` compares both
with this table):

| value | stated | |
|---|---|---|
| `period` | 7.0 | ns, core_clock on `clk` |
| `uncertainty` | 0.1 | ns, clock uncertainty (set-up and hold) |
| `input_delay` | 1.0 | ns, every input but `clk` |
| `output_delay` | 1.0 | ns, every output |
| `derate_late` | 1.05 | late paths (set-up launch and data, hold capture) |
| `derate_early` | 0.95 | early paths |
| `max_transition` | 1.0 | ns at every pin |
| `max_capacitance` | 0.2 | pF on every net |
| `max_fanout` | 8 | loads per net (the kit Liberty's `default_max_fanout`) |

The timing is met when set-up and hold slack are >= 0 at every corner and no pin is over a limit.

## Corners and their RC

Each Liberty corner is timed with the parasitics of one RC corner, extracted from `6_final.odb` by
OpenRCX (`flow/rcx.tcl`) with the kit's rules in `libs.tech/librelane/openrcx` (`flow/block.py`
`CORNERS`):

| corner | Liberty (kit's and ours) | RC corner | OpenRCX rules |
|---|---|---|---|
| typ | `sg13g2_stdcell_typ_1p20V_25C.lib`, `cellstickrouter_typ.lib` | nom | `IHP_rcx_patterns.rules` (the same file as the platform's `rcx_patterns.rules`, from which the flow's own `6_final.spef` comes) |
| slow | `sg13g2_stdcell_slow_1p08V_125C.lib`, `cellstickrouter_slow.lib` | max | `ihp-sg13g2.max.magic.rules` |
| fast | `sg13g2_stdcell_fast_1p32V_m40C.lib`, `cellstickrouter_fast.lib` | min | `ihp-sg13g2.min.magic.rules` |

The kit's own LibreLane set-up (`libs.tech/librelane/config.tcl`) times its three corners with the
nom rules and leaves the min/max rule sets as a commented-out choice; the block is timed here with
the pessimistic pairs (the slow corner with the most RC, the fast corner with the least), so set-up
is judged at its worst and hold at its least. `tests/test_block.py` checks that each corner is
timed apart (slow set-up slack < typ < fast). A design whose
pins the detailed router cannot reach stops with every DRT-0073 of the logs named by cell, pin
and instance.

## The design

(`flow/rtl/csr_block.v`; the reasoning is in its header): 16 kit flip-flops (R1)
-> stage 1, footed domino ORs (`ft`) of the rows, columns, bytes and word of the 4x4 bit
matrix -> positive-unate static logic (level A: NOR4/AOI of stage-1 outputs only, level B:
NAND4/OAI of level-A outputs only; one OR4) -> stage 2, footless domino ORs (`fl`, `ck`, `hs`,
4/8/16 inputs) -> AOI/OAI/NOR8 -> 6 kit flip-flops (R2). Flip-flops take `clk`; both domino
stages take `clk_dom = !(clk | dom_stop)` (one kit NOR2; an inverter would be cloned next to
every domino by the flow's `repair_clock_inverters`, after which OpenROAD 26Q2's CTS crashes).
So R1 changes when the dominos start precharging, the dominos evaluate while `clk` is low, and R2
captures at the end of the evaluation. Footed gates tolerate the flop inputs changing during
precharge; footless gates see only domino outputs or two-level inverting logic of them, which are
low in precharge and only rise in evaluation. OpenSTA times it: R1 -> stage 1 and stage 1 ->
R2 are half-cycle paths, R2's hold is against the precharge (`falling_edge`) arcs. One condition
no Liberty arc covers is measured by `flow/timing.tcl`: a footed gate's input must change only
after its footer is off (`footed_input_margin`). `flow/tb/csr_block_tb.v` checks the function
against a word-level reference, that every footless input is low in precharge and never falls in
evaluation, and each output toggling (`tests/test_block.py` plants an inverting gate before a
footless input, a non-inverted domino clock and two swapped pins: each is caught).

## Measured

`reports/block.md` holds the full design's figures (clock, worst set-up and hold slack at each
corner, area, cell usage, DRC markers, LVS verdict, DRT iterations, flow time); `tests/test_block.py`
regenerates it with 2 threads (the detailed router's result depends on the thread count) and
compares every line but the two wall-time lines with the committed file; those name the run that
measured them. The suite's run for 53586a8 (`python -m pytest tests/test_block.py`, taskset -c 4,5,
on main 6987d3c, 2026-12-17) and `python -m flow.block --cores 2` at 404f983 (taskset -c 6,7,
2026-12-17, which wrote the committed file) gave the same compared lines: at 7 ns, set-up / hold
worst slack typ 1.956 / 0.226 ns, slow 0.103 / 0.420, fast 2.171 / 0.150; DRT 201, 64, 51, 0
violations after iterations 0-3; kit DRC 0 markers, kit LVS PASS (31 circuits); 36 instances of
our 26 cells; footed inputs change 0.120 ns after the footer turns off. Wall times: flow 162 s,
DRC 56 s, LVS 7 s and the test module 300 s in the first; flow 248 s, DRC 82 s, LVS 12 s in the
second (other jobs on the machine). At 5 ns the slow corner missed set-up by 0.648 ns (a
half-cycle domino evaluation path; measured before 53586a8, 2026-12-17), hence the stated 7 ns.
`make shuttle-check` on the full design (`python -m flow.shuttle --cores 2 --work build/block`,
taskset -c 6,7, 14e0e3c, 2026-12-17, on the block that `python -m flow.block --cores 2` routed at
404f983; fill 5 s, DRC 84 s, LVS 16 s; the same figures as the run on main 6987d3c's routed
block): FAIL, not
fatal, only the global density rules `M1.j`..`M5.j` (Metal1-5 at 21-31 % after fill, 35 %
required; Activ, GatPoly and TopMetal pass), LVS still PASS after fill: on a shuttle the chip-level
fill decides those (UNMET.md `shuttle-drc`).
`tests/test_block.py` runs the routed full design with its DRC, LVS and three timing corners,
the pipeline simulation, the constraints against this page, and the planted faults: swapped CDL
pins -> LVS FAIL naming the nets, an added Metal1 square -> DRC `M1.a`/`M1.d`, a 0.5 ns clock and
a clock 0.1 ns under the zero-slack period -> set-up violations, each limit just under the worst
value -> that limit's violations, a hold fault, DRT-0073 lines -> named pins.
