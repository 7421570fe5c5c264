// LEF abstract view of generated cells: MACRO with CLASS CORE on CoreSite, Metal1 pins, OBS.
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
