// Reader of cell topology files (cells/<cell>.cell, see cells/FORMAT.md): static CMOS gates from
// Boolean expressions, dynamic stages, and single devices, expanded to a transistor netlist.
#pragma once
#include <string>

#include "netlist.hpp"

namespace csr {

// Parses topology text; `source` names the file in error messages ("file:line: ...").
Netlist parse_topology(const std::string& text, const std::string& source);

// Reads and parses a .cell file.
Netlist read_topology(const std::string& path);

}  // namespace csr
