// One-rule DRC probes: for each rule of the table a tiny layout drawn at the rule's value (must be
// clean) and one grid step tighter (must be flagged by exactly the rule's kit deck names).
#pragma once
#include <string>
#include <vector>

#include "geom.hpp"
#include "tech.hpp"

namespace csr {

enum class ProbeVariant { At, Tight };

struct ProbeInfo {
    std::string cell;      // GDS cell name
    std::string rule;      // rule table key
    ProbeVariant variant;
    long value;            // the value the probe was drawn at
    std::string expect;    // kit rule names expected to flag it ('' = clean)
    Box slot;              // the probe's region in the top cell
};

// Value the tight variant is drawn at: one grid step past the rule (5 nm, or 5 nm on one side of an area).
long tight_value(const Rule& r);

// Draws the probe of `rule` at its table value or one step tighter (throws kErrUnknown for a rule
// that has no probe).
Cell make_probe(const Tech& t, const std::string& rule, ProbeVariant variant, const std::string& cell_name);

// Names of the rules with a DRC probe (every rule of kind min/max/exact).
std::vector<std::string> probe_rules(const Tech& t);

// A library with the probe pairs of `rules` (all when empty), the row-template arrays, and a top
// cell `top` that places each of them in its own slot. `index` receives one entry per placed probe.
Library probe_library(const Tech& t, const std::vector<std::string>& rules, const std::string& top,
                      std::vector<ProbeInfo>* index);

}  // namespace csr
