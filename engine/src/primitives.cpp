#include "primitives.hpp"

#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include "cellgen.hpp"
#include "error.hpp"

namespace csr {
namespace {

constexpr Coord kMinW = 150, kMaxW = 20000, kMinL = 130, kMaxL = 10000;

[[noreturn]] void bad(const std::string& param, const std::string& msg) {
    throw Error(kErrArgument, "parameter '" + param + "': " + msg);
}

long get_int(const Params& p, const std::string& key, long lo, long hi, long def) {
    auto it = p.find(key);
    if (it == p.end()) return def;
    char* end = nullptr;
    long v = std::strtol(it->second.c_str(), &end, 10);
    if (it->second.empty() || *end) bad(key, "'" + it->second + "' is not an integer (allowed " + std::to_string(lo) + ".." + std::to_string(hi) + ")");
    if (v < lo || v > hi)
        bad(key, std::to_string(v) + " is out of range " + std::to_string(lo) + ".." + std::to_string(hi));
    return v;
}

std::string um(Coord nm) {
    std::ostringstream os;
    os << double(nm) / 1000 << "u";
    return os.str();
}

Coord get_len(const Params& p, const std::string& key, Coord lo, Coord hi, Coord def) {
    auto it = p.find(key);
    if (it == p.end()) return def;
    Coord v = parse_length(key, it->second);
    if (v < lo || v > hi) bad(key, it->second + " is out of range " + um(lo) + ".." + um(hi));
    return v;
}

void only(const Params& p, std::set<std::string> keys, const std::string& kind) {
    for (const auto& kv : p)
        if (!keys.count(kv.first)) {
            std::string allowed;
            for (const auto& k : keys) allowed += (allowed.empty() ? "" : ", ") + k;
            bad(kv.first, "not a parameter of " + kind + " (allowed: " + allowed + ")");
        }
}

}  // namespace

Params parse_params(const std::string& text) {
    Params p;
    std::istringstream in(text);
    std::string word;
    while (in >> word) {
        auto eq = word.find('=');
        if (eq == std::string::npos || eq == 0) throw Error(kErrArgument, "parameters: '" + word + "' is not key=value");
        p[word.substr(0, eq)] = word.substr(eq + 1);
    }
    return p;
}

Coord parse_length(const std::string& param, const std::string& text) {
    std::string s = text;
    double scale = 1000;  // um by default
    if (!s.empty() && (s.back() == 'u' || s.back() == 'U')) s.pop_back();
    else if (!s.empty() && (s.back() == 'n' || s.back() == 'N')) { s.pop_back(); scale = 1; }
    char* end = nullptr;
    const double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end || !std::isfinite(v)) bad(param, "'" + text + "' is not a length (e.g. '0.42u' or '420n')");
    const double nm = v * scale;
    const long r = std::lround(nm);
    if (std::fabs(nm - double(r)) > 1e-6 || r % 5 != 0) bad(param, "'" + text + "' is not on the 5 nm grid");
    return r;
}

const char* primitive_kinds() { return "nmos_network, precharge, footer, keeper, inverter, nand2"; }

Netlist primitive_netlist(const Tech& t, const std::string& kind, const Params& p, const std::string& cell) {
    Netlist nl;
    nl.name = cell;
    const Coord L = kMinL;
    if (kind == "nmos_network") {
        only(p, {"n", "depth", "w"}, kind);
        const int n = int(get_int(p, "n", 1, 32, 4)), depth = int(get_int(p, "depth", 1, 4, 1));
        // Folding a stack into fingers would split its inner nodes across the row: a stack fits the row.
        const RowGeometry rg = row_geometry(t, 85);
        const Coord w = get_len(p, "w", kMinW, depth > 1 ? rg.n_y1max - rg.n_y0 : kMaxW, 740);
        // n branches in parallel between D and S, each a stack of `depth` devices (top level 0).
        nl.pins = {"D", "S"};
        for (int i = 0; i < n; ++i)
            for (int j = 0; j < depth; ++j) {
                const std::string g = depth == 1 ? "A" + std::to_string(i) : "A" + std::to_string(i) + "_" + std::to_string(j);
                nl.pins.push_back(g);
                const std::string top = j == 0 ? "D" : "n" + std::to_string(i) + "_" + std::to_string(j - 1);
                const std::string bot = j == depth - 1 ? "S" : "n" + std::to_string(i) + "_" + std::to_string(j);
                nl.add(MosType::N, "MN" + std::to_string(i) + "_" + std::to_string(j), top, g, bot, w, L);
            }
    } else if (kind == "precharge") {
        only(p, {"w"}, kind);
        nl.pins = {"CLK", "DYN"};
        nl.add(MosType::P, "MPRE", "DYN", "CLK", "VDD", get_len(p, "w", kMinW, kMaxW, 500), L);
    } else if (kind == "footer") {
        only(p, {"w"}, kind);
        nl.pins = {"CLK", "FOOT"};
        nl.add(MosType::N, "MFOOT", "FOOT", "CLK", "VSS", get_len(p, "w", kMinW, kMaxW, 1000), L);
    } else if (kind == "keeper") {
        only(p, {"w", "l"}, kind);
        nl.pins = {"K", "DYN"};
        nl.add(MosType::P, "MK", "DYN", "K", "VDD", get_len(p, "w", kMinW, kMaxW, 300), get_len(p, "l", kMinL, kMaxL, 130));
    } else if (kind == "inverter") {
        only(p, {"wn", "wp"}, kind);
        nl.pins = {"A", "Y"};
        nl.add(MosType::N, "MN", "Y", "A", "VSS", get_len(p, "wn", kMinW, kMaxW, 740), L);
        nl.add(MosType::P, "MP", "Y", "A", "VDD", get_len(p, "wp", kMinW, kMaxW, 1120), L);
    } else if (kind == "nand2") {
        only(p, {"wn", "wp"}, kind);
        nl.pins = {"A", "B", "Y"};
        const RowGeometry rg = row_geometry(t, 85);  // the NMOS stack is not folded (see nmos_network)
        const Coord wn = get_len(p, "wn", kMinW, rg.n_y1max - rg.n_y0, 740), wp = get_len(p, "wp", kMinW, kMaxW, 1120);
        nl.add(MosType::N, "MNA", "Y", "A", "n0", wn, L);
        nl.add(MosType::N, "MNB", "n0", "B", "VSS", wn, L);
        nl.add(MosType::P, "MPA", "Y", "A", "VDD", wp, L);
        nl.add(MosType::P, "MPB", "Y", "B", "VDD", wp, L);
    } else {
        throw Error(kErrUnknown, "unknown primitive '" + kind + "' (kinds: " + primitive_kinds() + ")");
    }
    return nl;
}

}  // namespace csr
