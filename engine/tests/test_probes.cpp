#include <set>

#include "check.hpp"
#include "error.hpp"
#include "probes.hpp"

using namespace csr;

static bool on_grid(const Box& b) {
    return b.x0 % kGrid == 0 && b.y0 % kGrid == 0 && b.x1 % kGrid == 0 && b.y1 % kGrid == 0;
}

int main() {
    Tech t = Tech::load(CSR_TECH_DIR);
    std::vector<ProbeInfo> idx;
    Library lib = probe_library(t, {}, "PROBES", &idx);
    const auto rules = probe_rules(t);
    CHECK(idx.size() == 2 * rules.size() + 2);  // a pair per rule + the two row-template cells
    std::set<std::string> names;
    for (const Cell& c : lib.cells) {
        CHECK(names.insert(c.name).second);  // unique cell names
        for (const Shape& s : c.shapes) CHECK(on_grid(s.box) && !s.box.empty());
    }
    // Each pair differs, and the tight variant names the kit rules while the "at" variant expects none.
    for (const std::string& r : rules) {
        Cell at = make_probe(t, r, ProbeVariant::At, "a"), tight = make_probe(t, r, ProbeVariant::Tight, "b");
        bool same = at.shapes.size() == tight.shapes.size();
        for (std::size_t i = 0; same && i < at.shapes.size(); ++i) same = at.shapes[i].box == tight.shapes[i].box;
        CHECK(!same);
    }
    CHECK(tight_value(t.rule("m1.width")) == 155);
    CHECK(tight_value(t.rule("lu.ptap_dist")) == 20005);
    CHECK_THROWS(make_probe(t, "row.height", ProbeVariant::At, "x"), "has no DRC probe");
    CHECK_THROWS(make_probe(t, "bogus", ProbeVariant::At, "x"), "unknown rule 'bogus'");
    CHECK_THROWS(probe_library(t, {"m1.width", "nope"}, "T", nullptr), "unknown rule 'nope'");
    return report("test_probes");
}
