# What the library's Liberty states, and how it is measured

The Liberty files `char/lib/cellstickrouter_{typ,slow,fast}.lib` are written by `make views`
(`python -m char.library views`: extraction, then char/engine.py and char/domino.py per cell and
corner). Beyond the delay, transition and energy tables of every arc, they state:

## State-dependent arcs (AOI and OAI cells)

An input whose output follows it for several settings of the other inputs (a sensitizing side
vector) has one `timing` group and one `internal_power` group per vector, each with its `when`
and, on `timing`, its `sdf_cond`, written as the kit's Liberty writes them
(`when : "(A1 * !A2)"`, `sdf_cond : "(A1 == 1'b1 && A2 == 1'b0)"`, the vectors in the kit's
order: the other inputs as a binary number, highest first). After them comes the default group,
which holds at every table point the largest value of its `when` groups (the slowest vector's
delay, the slowest transition, the largest energy): a tool that ignores `when` times the worst
case. An input with one sensitizing vector (the NAND, NOR and OR cells, A1/A2 of the 21 cells)
has the default group alone. The kit's own Liberty lists only some vectors of a pin (5 of the 9
of sg13g2_a221oi_1 C1); this library lists every one, because the slowest vector of
csr_a221oi_1 C1 (A1 and B1 high) is one the kit leaves out.

Checked by `tests/test_char_library.py`: `test_default_arc_is_the_worst_of_its_when_arcs` (every
AOI/OAI cell, every pin, 3 corners, every table point) and
`test_liberty_agrees_with_independent_decks[vectors]` (the pin with the most vectors of each
AOI/OAI cell, at 0.0966 ns and 0.0234 pF, typ and slow, against `python -m checks.indep vectors`,
a deck that imports nothing of char/: the largest delay and transition over its vectors within
10 % of the default arc).
<!-- stated -->

## Set-up of the domino data inputs (`setup_rising` from CLK)

- `fall_constraint`: a data input falling before the CLK rise. Pass = Z at most 10 % of VDD
  from the start of the CLK rise through the evaluation, with the output loaded by 0.0234 pF.
  The footless forms (fl, ck, hs) start from the evaluated state (CLK and the data high, Z
  high): CLK falls, the precharge fights the data until it falls, then CLK rises; so the
  set-up includes the precharge after the data fall. Checked within 10 % against
  `python -m checks.indep setup CELL A0` for every fl, ck and hs cell (typ, fastest slews), and
  with the data falling at 0.8 x the Liberty's value the same deck sees Z above 10 % of VDD.
<!-- stated -->
- `rise_constraint` of the footed form (ft): a data rise before the CLK rise must not push the
  evaluation out by more than 10 %.
<!-- stated -->
- `rise_constraint` of the hs form: the late-input window, negative. The hs keeper's gate is
  driven through the delayed clock: a data input that rises after the delayed clock has turned
  the keeper on fights the keeper until CLK falls (tens of uA). The window ends where the
  current the cell draws from VDD, 2 ns after both edges, has gone 10 % of the way from an
  early input's (its edge ending as the CLK edge starts) to a late input's (starting 1 ns
  after the CLK edge ends). Written as -W, so a data rise arriving more than W after the CLK
  rise is a set-up violation in OpenSTA (`test_sta_reports_a_data_rise_after_the_hs_window`).
  With a slow CLK edge the keeper is partly on from the start and the window closes before
  the CLK's 50 % point (a positive constraint). Checked within 10 % against
  `python -m checks.indep window CELL A0` for each hs cell (typ, fastest slews).
<!-- stated -->

All data inputs of a domino OR are parallel transistors of one size: the tables are measured for
the slowest input and written for every input.

## CLK energy

The CLK pin of every domino cell has an `internal_power` group with `when` = every data input
low (`rise_power` and `fall_power` per CLK slew, template `passive_POWER_7x1ds1`): the energy
the cell draws from VDD over a CLK edge that moves no output, the delayed-clock chain of the ck
and hs forms included. Their sum is what one precharge/evaluate cycle with the data low draws
from VDD, checked within 10 % against `python -m checks.indep clock CELL` for every domino cell
(typ, CLK slew 0.0966 ns). The fl form's only clocked device is the precharge transistor
(the ft form's, the foot too), whose gate charge is the CLK driver's: what the cell draws from
VDD is zero within the measurement (in the committed Liberty, `make views` for 6987d3c,
2026-12-17, one cycle at typ and slow: fl -0.009 to 0.014 fJ, numerical residue of the coupling
charges; ft 0.076 to 0.18 fJ; the datasheets' CLK energy tables), so the check takes two values
below 0.02 fJ as agreeing.
The windows are the CLK edge and 3 ns after it (the slow tails of those coupling charges). When
a data input is high, Z switches and the CLK arcs of pin Z carry the energy. Not counted: the hs form feeds its keeper gate from CLK through a pass
transistor, so its CLK driver delivers more charge per cycle than the pin capacitance
states (the driver's energy).

## Cost

`make views` on 2 cores (`taskset -c 6,7 make views JOBS=2`, c6ddf43, 2026-12-17, the other
cores busy): 25.3 min, 49.8 CPU-min of extraction and ngspice (19356 transients per corner);
before these additions (main 34a1365) 26.4 CPU-min. Most of it is every side vector of the AOI/OAI pins (130 static arcs
instead of 58, full 7x7 tables each); the rest the footless fall set-up's longer transients and
wider bracket (10 steps), the window's bisection (14 steps) and 14 CLK-energy transients per
domino cell and corner. The same regeneration runs in `tests/test_char_library.py`, and its
independent decks (`decks` fixture: 20 vector decks, 9 set-up, 3 window and 12 clock decks, plus
18 set-up peaks) take 4 min of 2 cores.
