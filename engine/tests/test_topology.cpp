// Topology files: expansion of gate expressions to devices, and clear errors for bad input.
#include "check.hpp"
#include "error.hpp"
#include "topology.hpp"

using namespace csr;

static int count(const Netlist& nl, MosType t) {
    int n = 0;
    for (const Device& d : nl.devices) n += d.type == t ? 1 : 0;
    return n;
}

int main() {
    Netlist a = parse_topology("cell csr_a21oi_1\npins A1 A2 B1 Y\ngate Y = !((A1 & A2) | B1) wn=0.74u wp=1.12u\n", "t");
    CHECK(a.name == "csr_a21oi_1");
    CHECK(a.pins.size() == 4);
    CHECK(count(a, MosType::N) == 3 && count(a, MosType::P) == 3);
    // Series order: the first operand next to the output in the pull-down, next to VDD in the pull-up.
    CHECK(a.devices[0].gate == "A1" && a.devices[0].drn == "Y");
    for (const Device& d : a.devices)
        if (d.type == MosType::P && d.gate != "B1") CHECK(d.src == "VDD");
    for (const Device& d : a.devices)
        if (d.type == MosType::P && d.gate == "B1") CHECK(d.drn == "Y");
    for (const Device& d : a.devices) CHECK(d.w == (d.type == MosType::N ? 740 : 1120) && d.l == 130);

    Netlist m = parse_topology("cell x\npins A B Y\ngate Y = !(A & B) wn=0.5u wp=0.5u m=2\n", "t");
    CHECK(m.devices.size() == 8);  // two copies of a NAND2

    Netlist d = parse_topology("cell d\npins CLK A0 A1 Z\ndynamic dyn = !(A0 | A1) clk=CLK wpre=0.4u wn=0.6u wfoot=1u\n"
                               "pmos dyn Z VDD w=0.22u l=0.2u\ngate Z = !dyn wn=0.5u wp=1u\n", "t");
    CHECK(count(d, MosType::N) == 4 && count(d, MosType::P) == 3);  // 2 eval + footer + inv N
    bool keeper = false;
    for (const Device& x : d.devices) keeper = keeper || (x.gate == "Z" && x.l == 200 && x.w == 220);
    CHECK(keeper);

    CHECK_THROWS(parse_topology("cell x\npins A Y\ngate Y = !(A & ) wn=1u wp=1u\n", "f.cell"), "f.cell:3: expression");
    CHECK_THROWS(parse_topology("cell x\npins A Y\ngate Y = !A wn=abc wp=1u\n", "f.cell"), "f.cell:3: parameter 'wn'");
    CHECK_THROWS(parse_topology("cell x\npins A Y\ngate Y = !A wp=1u\n", "f.cell"), "'wn' is required");
    CHECK_THROWS(parse_topology("cell x\npins A Y Q\ngate Y = !A wn=1u wp=1u\n", "f.cell"), "pin 'Q' of cell x is not connected");
    CHECK_THROWS(parse_topology("cell x\nfrob\n", "f.cell"), "f.cell:2: unknown statement 'frob'");
    CHECK_THROWS(read_topology("/nonexistent.cell"), "cannot open");

    // The attempt statement: the kit floorplan's row-pair rank R (+kitR) is 0..15.
    const Attempt k0 = parse_attempt("100:0:0:all+kit0", "f.cell:5");
    CHECK(k0.kit_rank == 0 && k0.access == 0 && !k0.any_landing);
    const Attempt k15 = parse_attempt("100:2:3:first+kit15", "f.cell:5");
    CHECK(k15.kit_rank == 15 && k15.extra == 2 && k15.variant == 3 && k15.access == 1);
    CHECK(attempt_text(k15) == "100:2:3:first+kit15");
    CHECK(parse_attempt("100:0:0:last", "f.cell:5").kit_rank == -1);
    CHECK_THROWS(parse_attempt("100:0:0:all+kit16", "f.cell:5"), "f.cell:5: attempt '100:0:0:all+kit16' must be");
    CHECK_THROWS(parse_attempt("100:0:0:all+kit-1", "f.cell:5"), "R 0..15");
    CHECK_THROWS(parse_attempt("100:0:0:all+kit", "f.cell:5"), "R 0..15");
    CHECK_THROWS(parse_attempt("100:0:0:all+kitx", "f.cell:5"), "R 0..15");
    CHECK_THROWS(parse_attempt("100:0:0:al+kit1", "f.cell:5"), "R 0..15");
    return report("test_topology");
}
