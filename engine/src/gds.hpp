// GDSII stream writer. Deterministic: fixed timestamps, cells and shapes in library order.
#pragma once
#include <string>
#include <vector>

#include "geom.hpp"

namespace csr {

// Serialises `lib` (all its cells) as GDSII with a 1 nm database unit.
std::vector<unsigned char> gds_bytes(const Library& lib);

// Writes the GDS atomically: to <path>.tmp, then renamed, so no half file is ever left at <path>.
void write_gds(const Library& lib, const std::string& path);

}  // namespace csr
