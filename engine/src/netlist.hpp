// Transistor-level netlist of one cell: what the placer orders and the router connects.
#pragma once
#include <string>
#include <vector>

#include "geom.hpp"

namespace csr {

enum class MosType { N, P };

struct Device {
    std::string name;
    MosType type = MosType::N;
    std::string gate, src, drn;  // net names; bulk is VSS (N) / VDD (P)
    Coord w = 0, l = 0;          // nm
};

struct Netlist {
    std::string name;
    std::vector<std::string> pins;  // signal pins in port order (VDD, VSS implicit)
    std::vector<Device> devices;
    // The generator's first attempt, "FOLD:EXTRA:VARIANT:ACCESS" (cells/FORMAT.md), or empty:
    // the attempt a full search found first for this cell, so that it is built without the search.
    std::string attempt;
    // Whether the router may wire the cell on Metal2 (with Via1) as well as Metal1 (`metal2 on`,
    // cells/FORMAT.md). Off: GatPoly, Cont and Metal1 only, as the kit wires its cells; Metal2 is
    // the block's first vertical routing layer.
    bool metal2 = false;
    // The dynamic stages (`dynamic` statements): output net, clock net and the footer node ("" for
    // a footless stage). A cell with one is laid out with the domino floorplan (domino.hpp).
    struct Dynamic { std::string out, clk, foot; };
    std::vector<Dynamic> dynamic;
    // The kit floorplan's gate sequence (`columns`, cells/FORMAT.md): the gate net of each column
    // from left to right, or empty (the placer's search orders the columns).
    std::vector<std::string> columns;

    void add(MosType t, const std::string& name, const std::string& d, const std::string& g, const std::string& s,
             Coord w, Coord l) {
        devices.push_back({name, t, g, s, d, w, l});
    }
};

inline bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

}  // namespace csr
