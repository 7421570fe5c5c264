// The technology data of one kit: layer numbers and the rule table (tech/<kit>/*.tsv).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom.hpp"

namespace csr {

enum class RuleKind { Min, Max, Exact, Row };

struct Rule {
    std::string name;
    long value = 0;     // nm or nm2
    std::string unit;   // "nm" | "nm2"
    RuleKind kind = RuleKind::Min;
    std::string rules;  // kit deck rule names, '+' separated
    std::string source;
    int line = 0;       // line in the table file, for messages
};

class Tech {
public:
    // Reads <dir>/layers.tsv and <dir>/rules.tsv; throws csr::Error naming the file, line and field.
    static Tech load(const std::string& dir);

    const Rule& rule(const std::string& name) const;  // throws kErrUnknown
    long operator[](const std::string& name) const { return rule(name).value; }
    // Changes one value (what-if studies, the DRC probe variants); the grid is still enforced.
    void set(const std::string& name, long value);
    LayerKey layer(const std::string& name) const;     // throws kErrUnknown

    const std::vector<Rule>& rules() const { return rules_; }
    const std::string& dir() const { return dir_; }

private:
    std::string dir_;
    std::vector<Rule> rules_;
    std::map<std::string, std::size_t> index_;
    std::map<std::string, LayerKey> layers_;
};

const char* kind_name(RuleKind k);

constexpr long kGrid = 5;  // the kit's manufacturing grid in nm

}  // namespace csr
