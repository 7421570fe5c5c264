# csr_block: a routed block with OpenROAD

Written by `make block` (`flow/block.py`): OpenROAD-flow-scripts on ihp-sg13g2 (`flow/config.mk`), then the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` (against the flow's netlist with our hand CDL) on the merged GDS, OpenSTA with our Liberty (typ) and the flow's SPEF.

## Full design `all` (every library cell)

Blocked at pin access: DRT-0073 on 1 instances of 1 cells (the log names one pin per instance): `csr_o22ai_2` A1.

Timing after CTS (placement parasitics), clock 5.000 ns: setup WS 1.091 ns, hold WS 0.231 ns; 20 domino cells, 20 with CLK as a register clock, 148 set-up checks at domino data pins; footed inputs change 0.120 ns after the footer turns off (worst: `g_rc[0].u_r/A2`).

Synthesized netlist: 36 instances of 26 of our 26 cells.
