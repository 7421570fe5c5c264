// Cell builder: netlist -> folded devices -> placement -> stick geometry -> routed layout in a row.
#pragma once
#include <string>

#include "geom.hpp"
#include "netlist.hpp"
#include "placer.hpp"
#include "router.hpp"
#include "tech.hpp"

namespace csr {

struct CellOptions {
    RouterOptions router;
    Coord n_max_w = 0, p_max_w = 0;  // finger limits; 0 = the row's room
    int extra_sites = 0;             // extra routing room
    int fold_pct = 100;              // finger limit in percent of the row's room (lower: a taller channel)
    bool split_columns = true;       // allow NMOS and PMOS gates of different nets in one column
    bool pin_access = false;         // every signal pin: >= 2 Metal2 track landings at every phase
    // Gate pads of a pin kept clear of other nets' Metal2 for the flow's Via1 (see cellgen.cpp):
    // all of them, or only the first / the last pad of each pin.
    enum class PadAccess { All, First, Last } pad_access = PadAccess::All;
    bool any_landing = false;  // a landing needs only a legal Via1 (not a minimum-area Metal2 land's room)
    bool landings = true;      // library cells: every signal pin keeps a landing; primitives (parts) need none
    // The kit floorplan of a Metal1-only cell: both rows with the same gate sequence (every column
    // one poly line), signal contact strips of one Cont that the router's Metal1 extends (its
    // Conts drawn where the Metal1 covers them), so that nets strap across the rows as the kit's;
    // `rank`: the rank-th cheapest of those row pairs.
    bool kit_rows = false;
    int rank = 0;
    // The domino floorplan (domino.hpp) of a Metal1-only cell with a dynamic stage; `rank`: its
    // arrangement.
    bool domino = false;
};

struct CellReport {
    int sites = 0;
    int n_breaks = 0, p_breaks = 0, shared_contacts = 0;
    int vias = 0, ripups = 0, devices = 0;
    std::string attempt;  // the attempt that built the cell (topology.hpp)
};

// The vertical frame of the device rows, derived from the rule table.
struct RowGeometry {
    Coord n_y0, n_y1max;   // NMOS Activ: bottom, highest top
    Coord p_y1, p_y0min;   // PMOS Activ: top, lowest bottom
    Coord grid_y0;         // routing rows at grid_y0 + k*pitch
};
RowGeometry row_geometry(const Tech& t, Coord pitch);

// How far inside the side edges a signal pin's Metal1 in the abstract view (LEF) starts: a Via1
// centred anywhere on it keeps its Metal1 land half a Metal1 space inside the cell (235 nm on
// ihp-sg13g2). The net's Metal1 nearer the edges is listed as an obstruction.
Coord pin_edge_keep(const Tech& t);

Cell generate_cell(const Tech& t, const Netlist& nl, const CellOptions& opt, CellReport* report = nullptr);

}  // namespace csr
