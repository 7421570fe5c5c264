// Pin access from the OpenROAD flow's Metal2 tracks (ORFS make_tracks.tcl: vertical Metal2 at
// x = k * flow.m2_pitch; rows start at multiples of the site). A cell at x = m * site sees its
// tracks at local x = phase + k * pitch, phase = (-m * site) mod pitch. A landing on track x is
// a Via1 whose Metal1 land (either kit orientation) lies inside the pin's metal and whose Metal2
// land keeps the Metal2 space from the cell's Metal2. checks/pin_access.py checks the LEF alike.
#pragma once
#include <vector>

#include "geom.hpp"
#include "tech.hpp"

namespace csr {

// Local x of the first track for every cell position (sorted, distinct).
std::vector<Coord> track_phases(const Tech& t);

// Whether a Via1 centred on x lands legally on the pin (union of `pin`) clear of `m2`.
bool landing_ok(const Tech& t, Coord x, const std::vector<Box>& pin, const std::vector<Box>& m2);

// Per phase (in track_phases order): the number of tracks within 0..width with a legal landing.
std::vector<int> pin_landings(const Tech& t, Coord width, const std::vector<Box>& pin, const std::vector<Box>& m2);

}  // namespace csr
