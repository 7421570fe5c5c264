#include "tech.hpp"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "error.hpp"

namespace csr {
namespace {

std::vector<std::string> split_tabs(const std::string& line) {
    std::vector<std::string> out;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, '\t')) out.push_back(field);
    return out;
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& field, const std::string& msg) {
    std::ostringstream os;
    os << file << ":" << line << ": field '" << field << "': " << msg;
    throw Error(kErrFormat, os.str());
}

long parse_int(const std::string& file, int line, const std::string& field, const std::string& text) {
    if (text.empty()) fail(file, line, field, "empty, expected an integer");
    char* end = nullptr;
    errno = 0;
    long v = std::strtol(text.c_str(), &end, 10);
    if (*end != '\0' || errno != 0) fail(file, line, field, "'" + text + "' is not an integer");
    return v;
}

// Calls fn(fields, line_number) for each non-comment, non-blank line.
template <class Fn>
void read_table(const std::string& path, Fn fn) {
    std::ifstream in(path);
    if (!in) throw Error(kErrFile, path + ": cannot open the file");
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty() || line[0] == '#') continue;
        fn(split_tabs(line), n);
    }
}

}  // namespace

const char* kind_name(RuleKind k) {
    switch (k) {
        case RuleKind::Min: return "min";
        case RuleKind::Max: return "max";
        case RuleKind::Exact: return "exact";
        case RuleKind::Row: return "row";
    }
    return "?";
}

Tech Tech::load(const std::string& dir) {
    Tech t;
    t.dir_ = dir;
    const std::string lpath = dir + "/layers.tsv";
    read_table(lpath, [&](const std::vector<std::string>& f, int n) {
        if (f.size() != 3) fail(lpath, n, "columns", "expected 3 tab-separated fields (name layer datatype)");
        LayerKey k{int(parse_int(lpath, n, "layer", f[1])), int(parse_int(lpath, n, "datatype", f[2]))};
        if (!t.layers_.emplace(f[0], k).second) fail(lpath, n, "name", "layer '" + f[0] + "' given twice");
    });
    const std::string rpath = dir + "/rules.tsv";
    read_table(rpath, [&](const std::vector<std::string>& f, int n) {
        if (f.size() != 6)
            fail(rpath, n, "columns", "expected 6 tab-separated fields (name value unit kind rules source), got " +
                                          std::to_string(f.size()));
        Rule r;
        r.name = f[0];
        r.line = n;
        r.value = parse_int(rpath, n, "value", f[1]);
        r.unit = f[2];
        if (r.unit != "nm" && r.unit != "nm2") fail(rpath, n, "unit", "'" + f[2] + "' is not nm or nm2");
        if (f[3] == "min") r.kind = RuleKind::Min;
        else if (f[3] == "max") r.kind = RuleKind::Max;
        else if (f[3] == "exact") r.kind = RuleKind::Exact;
        else if (f[3] == "row") r.kind = RuleKind::Row;
        else fail(rpath, n, "kind", "'" + f[3] + "' is not one of min, max, exact, row");
        if (r.unit == "nm" && r.value % kGrid != 0)
            fail(rpath, n, "value", std::to_string(r.value) + " nm is off the 5 nm grid");
        r.rules = f[4];
        r.source = f[5];
        if (r.rules.empty()) fail(rpath, n, "rules", "empty");
        if (!t.index_.emplace(r.name, t.rules_.size()).second) fail(rpath, n, "name", "rule '" + r.name + "' given twice");
        t.rules_.push_back(r);
    });
    if (t.rules_.empty()) throw Error(kErrFormat, rpath + ": no rules in the table");
    return t;
}

const Rule& Tech::rule(const std::string& name) const {
    auto it = index_.find(name);
    if (it == index_.end())
        throw Error(kErrUnknown, "unknown rule '" + name + "' (not in " + dir_ + "/rules.tsv)");
    return rules_[it->second];
}

void Tech::set(const std::string& name, long value) {
    const Rule& r = rule(name);
    if (r.unit == "nm" && value % kGrid != 0)
        throw Error(kErrArgument, "rule '" + name + "': " + std::to_string(value) + " nm is off the 5 nm grid");
    rules_[index_.at(name)].value = value;
}

LayerKey Tech::layer(const std::string& name) const {
    auto it = layers_.find(name);
    if (it == layers_.end())
        throw Error(kErrUnknown, "unknown layer '" + name + "' (not in " + dir_ + "/layers.tsv)");
    return it->second;
}

}  // namespace csr
