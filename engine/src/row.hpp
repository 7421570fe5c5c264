// The standard-cell row frame shared by every generated cell: prBoundary, Metal1 rails with pins,
// the substrate tie under VSS and the NWell tie under VDD (wells tied in every cell, as the kit does),
// NWell and the PMOS pSD. Coordinates: prBoundary from (0,0) to (width, row.height).
#pragma once
#include "geom.hpp"
#include "tech.hpp"

namespace csr {

struct RowFrameOptions {
    bool pmos_psd = true;  // draw the PMOS-region pSD band (row.psd_p_y0..y1)
};

// Draws the row frame of a cell `sites` sites wide into `cell`.
void draw_row_frame(Cell& cell, const Tech& t, int sites, const RowFrameOptions& opt = {});

// The empty row template (frame only). Not a library cell: its DRC run checks the row values.
Cell row_template(const Tech& t, int sites, const std::string& name);

}  // namespace csr
