# Cell topology files (`cells/<cell>.cell`)

A cell of the library is defined by two source files, kept apart on purpose:

- `cells/<cell>.cell` — the topology and sizing that the engine reads to generate the layout;
- `cells/<cell>.cdl` — the CDL subcircuit written from the same topology as a file of its own,
  never produced by the engine or from the layout. LVS compares the generated layout with this file, so a slip in
  either one shows up as an LVS mismatch.

## Syntax of a `.cell` file

Line oriented; `#` starts a comment; tokens are separated by blanks. Widths and lengths are in um
with a `u` suffix (`0.42u`), on the 5 nm grid; L defaults to `0.13u`.

```
cell  csr_a21oi_1                       # the cell name (= file name)
pins  A1 A2 B1 Y                        # signal pins in CDL port order; VDD VSS are implicit, last
gate  Y = !((A1 & A2) | B1)  wn=0.74u wp=1.12u
```

Statements:

| statement | meaning |
|---|---|
| `cell NAME` | first statement |
| `pins P1 P2 ...` | signal pins in the CDL `.SUBCKT` order; the CDL adds `VDD VSS` at the end |
| `gate OUT = !(EXPR) wn=W wp=W [m=K]` | a static complementary CMOS gate. EXPR uses pin/net names, `&` (series in the pull-down), `\|` (parallel in the pull-down) and parentheses; the pull-up is the dual. Every NMOS has width `wn`, every PMOS `wp`. `!X` alone is an inverter. `m=K` draws K parallel copies (drive strength). |
| `dynamic OUT = !(EXPR) clk=NET wpre=W wn=W [wfoot=W]` | a dynamic stage: precharge PMOS (gate `clk`, VDD to OUT, width `wpre`), pull-down network of EXPR (NMOS width `wn`) from OUT, and with `wfoot` a footer NMOS (gate `clk`) between the network and VSS. |
| `nmos D G S w=W [l=L]` / `pmos D G S w=W [l=L]` | one transistor (keepers and other devices outside the gate patterns); `D G S` are net names, the bulk is VSS for nmos and VDD for pmos. |
| `metal2 on\|off` | optional, no device: the cell's Metal2 option (default off). Off: the router wires the cell on GatPoly, Cont and Metal1 alone, as the kit wires its cells (GatPoly is the router's second layer, joined to Metal1 by Cont; no poly within Gat.d of Activ or a space of another gate, no Cont on poly within Cnt.e of Activ), and each input pin is a Metal1 pad of 0.33 x 0.50 um reserved over one of its gates in the channel before routing (one pass: place, reserve the pins, route; no repair after). On: Metal1 and Metal2 with Via1, gate pads in the channel, and the pin-access repair after routing (`ACCESS` below) — no library cell uses it. |
| `columns G1 G2 ...` | optional, no device, only without the Metal2 option: the kit floorplan's gate sequence, the gate net of each poly column from left to right (one per device of a row, a net as often as it gates devices). The placer's search for row pairs of the same gate sequence then takes this sequence alone, with as many diffusion breaks as it needs (without it, the fewest breaks any sequence needs, at most 2). csr_nor8_1 names its own: each NOR4 next to the NAND2 input it drives and the inverter at the end (`H G F E y1 y0 A B C D o`), where the fewest-break sequences put the NAND2 at one end and the inverter at the other, with `o` across the whole cell. A sequence that names a net that gates no device, has another length than the rows, or that no pair of rows takes is an error naming the cell. |
| `attempt FOLD:EXTRA:VARIANT:ACCESS[+any\|+kitR\|+domR][:NET]` | optional, no device: the generator's first attempt. The generator searches fixed attempts in order (fingers folded to 100 then 70 % of the row, 0..3 extra sites, router variants 0..5 — column pairing, net order, the failed net `NET` first —, pin-access repair from all / the first / the last pad of a pin), first with pin landings that leave room for a minimum-area Metal2 land, then (`+any`) with landings that need only a legal Via1, and reports the first that builds the cell (`csr cells --report`, column `attempt`); naming it here builds the cell at once, with the same result (a search is still made if it fails). `CSR_ANY_LANDING=1` starts the search at the `+any` pass. In a cell without the Metal2 option, ACCESS names the pin-pad plan instead (all: pads alternate between a low and a high tier from left to right; first: a pad sits on the tier of its gate, low over an NMOS gate; last: alternate starting high), and there is no `+any` pass. A Metal1-only cell is searched first with the kit floorplan (`+kitR`, R 0..15, then the stick floorplan as above): both diffusion rows take the same gate sequence, so that every gate column is one poly line (the row pairs found by a depth-first search, fewest diffusion breaks first, ranked by the placer's wiring estimate; R names the rank), and each signal contact's terminal is one Cont — on the channel side for a net that leaves its row, on the rail side or in the middle for a net inside it, the level that leaves the fewest other contacts in the way of its straps — whose Metal1 the router extends along the contact column or across the row as a strap (the kit's one net per height); a Cont is drawn wherever the routed Metal1 covers one of the column's Cont places with its end caps. The output's reserved segment is then 0.33 x 0.33 um (3 x 3 nodes) on the channel side of its NMOS contact. A Metal1-only cell with a `dynamic` statement is searched with the domino floorplan instead (`+domR`, R 0..255 its arrangement: fingers folded to 100 then 70 %, 0..3 extra sites, pin-pad plans, router variants 0..5): the NMOS row is one strip that alternates the dynamic node and VSS (`VSS /A0 dyn /A1 VSS ... /dyn Z`, the footer's fingers at its ends) with the inverter's NMOS last, its gate column one poly line to the inverter's PMOS; the precharge and keeper(s) form a PMOS strip from a contact of the dynamic node at the left (`dyn /CLK VDD /Zk dyn`; odd R reverses their order), paired into columns with the first inputs' NMOS gates; the dynamic node's Metal1 runs as a bus one routing row above the NMOS contacts and rises at the cell's left edge to the PMOS row; GatPoly runs only along the gate columns; an input's pad sits low, a PMOS gate's pad in a column shared with an input as low as the PMOS strips allow above it. A footed stage (ft) puts the footer's fingers after the pull-down (folded to 100 or 70 % of the NMOS row only) and starts the NMOS row higher: the footer node's Metal1 bus runs under the contacts, clear of the VSS rail, its contacts with one Cont low and the dynamic node's with one Cont at the top of the diffusion. The ck and hs forms put their other devices (clock delay, NAND or keeper-gate pair) with the precharge and the keepers not gated by the output in a block left of the pull-down, the dynamic node's riser in the diffusion break between them; R numbers the block's orderings of each row (bit 0: the order of the precharge and keepers; fl and ft have 2 arrangements). `CSR_DEBUG_ONCE=1` builds the named attempt alone (no search after it: a debug aid). |

Series order matters to LVS (a stack is not commutative): in the pull-down the first operand of
`&` sits next to the output, in the pull-up (the dual) the first operand of `|` sits next to VDD.
`!(B1 & (A1 | A2))` therefore puts B1 next to Y in the pull-down and A1 next to VDD in the pull-up.

Net names: pins, `VDD`, `VSS`, and internal nets in lower case (`dyn`, `clkd`, `k1`, ...).
Every device is `sg13_lv_nmos` / `sg13_lv_pmos`.

## The CDL

```
.SUBCKT csr_a21oi_1 A1 A2 B1 Y VDD VSS
MN0 Y  A1 n0  VSS sg13_lv_nmos W=0.74U L=0.13U
...
.ENDS
```

Device names are free; widths must equal the topology's (a device the generator folds into fingers
is one device in the CDL: the LVS deck joins parallel devices).
