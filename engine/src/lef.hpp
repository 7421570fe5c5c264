// LEF abstract view of generated cells, as the kit's: MACRO with CLASS CORE on CoreSite, signal
// pins with their antenna data, VDD/VSS pins (the rail and the supply's Metal1 joined to it), OBS.
#pragma once
#include <string>
#include <vector>

#include "geom.hpp"
#include "tech.hpp"

namespace csr {

std::string lef_text(const Library& lib, const Tech& t);
// Atomic write (no partial file on failure).
void write_lef(const Library& lib, const Tech& t, const std::string& path);

}  // namespace csr
