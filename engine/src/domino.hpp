// The domino floorplan of a cell wired on GatPoly, Cont and Metal1 alone (issue 17): the rows of
// a cell with a dynamic stage (Netlist::dynamic) given as chains, so that the wide dynamic node
// runs as Metal1 over one NMOS diffusion strip.
//
// NMOS row, left to right: the pull-down devices in one strip that alternates the dynamic node and
// the bottom node (VSS, or the footer node), `bot /A0 dyn /A1 bot /A2 dyn ...`, the footer fingers
// at its ends (the strip returns to VSS), then the output inverter's NMOS (`VSS /dyn Z`) whose gate
// column carries the dynamic node to the PMOS row as one poly line. The other NMOS devices (the
// ck and hs forms' clock delay, NAND and keeper-gate pull-down) follow as chains of their own.
// PMOS row: the precharge and keeper(s) sharing VDD and the dynamic node, then the inverter's PMOS
// under the inverter's column; the other PMOS devices as chains of their own.
#pragma once
#include <vector>

#include "netlist.hpp"
#include "placer.hpp"

namespace csr {

// The number of arrangements the floorplan offers a netlist (bit 0: the order of the precharge
// and keepers; the bits above: the orderings of the left block's devices in each row, the ck and
// hs forms); 0 when it is not a domino stage the floorplan knows.
int domino_arrangements(const Netlist& nl);

// The rows of one arrangement: chains left to right, their regions (PlaceOptions::n_region), and
// whether the dynamic node rises at the cell's left edge (else between the left block and the
// pull-down, in the diffusion break).
struct DominoRows {
    std::vector<Chain> n, p;
    std::vector<int> n_region, p_region;
    bool riser_left = true;
};

// The rows of arrangement `k` (0 <= k < domino_arrangements(folded)) of a folded netlist with one
// dynamic stage. False when the netlist is not a stage this floorplan knows (no dynamic stage,
// several, or a pull-down that is not a wide OR).
bool domino_chains(const Netlist& folded, int k, DominoRows* rows);

// Moves every item and column right of the inverter's gate column (the gate on `out` in both
// rows) by `d`, and the placement's extent with them.
void spread_after_inverter(Placement& pl, const std::string& out, Coord d, Coord box_half);

}  // namespace csr
