// Reader of cell topology files (cells/<cell>.cell, see cells/FORMAT.md): static CMOS gates from
// Boolean expressions, dynamic stages, and single devices, expanded to a transistor netlist.
#pragma once
#include <string>

#include "netlist.hpp"

namespace csr {

// Parses topology text; `source` names the file in error messages ("file:line: ...").
Netlist parse_topology(const std::string& text, const std::string& source);

// One attempt of the generator's search (generate_cell): fingers folded to `fold` % of the row,
// `extra` sites, router `variant` 0..5, pad-access repair mode 0 all / 1 first / 2 last; variants
// 4 and 5 route `net` first. `any_landing`: a pin's landing needs only a legal Via1, not the
// clearance of a minimum-area Metal2 land (the search's second pass, cellgen.cpp).
struct Attempt {
    int fold = 100, extra = 0, variant = 0, access = 0;
    std::string net;
    bool any_landing = false;
    int kit_rank = -1;  // "+kitR": the kit floorplan with the R-th row pair (CellOptions::kit_rows), -1 none
    int dom_rank = -1;  // "+domR": the domino floorplan, arrangement R (CellOptions::domino), -1 none
};
// "FOLD:EXTRA:VARIANT:ACCESS[+any|+kitR|+domR][:NET]", e.g. "70:0:3:first", "100:2:4:all+any:Y" or
// "100:0:0:first+kit4"; errors
// name `where` and the allowed values.
Attempt parse_attempt(const std::string& text, const std::string& where);
std::string attempt_text(const Attempt& a);

// Reads and parses a .cell file.
Netlist read_topology(const std::string& path);

}  // namespace csr
