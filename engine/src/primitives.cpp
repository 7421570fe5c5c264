#include "primitives.hpp"

#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <vector>

#include "cellgen.hpp"
#include "error.hpp"
#include "topology.hpp"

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


// The generator's first attempt of a family cell ("attempt" parameter, topology.hpp), checked
// here so that a bad one is named as a parameter.
std::string attempt_statement(const Params& p) {
    auto it = p.find("attempt");
    if (it == p.end()) return "";
    try {
        parse_attempt(it->second, "attempt");
    } catch (const Error& e) {
        bad("attempt", e.what());
    }
    return "attempt " + it->second + "\n";
}

// The Metal2 option of a family cell ("metal2" parameter: on | off, default `def`), as the
// topology statement (cells/FORMAT.md).
std::string metal2_statement(const Params& p, const char* def);

std::string get_choice(const Params& p, const std::string& key, const std::vector<std::string>& allowed) {
    auto it = p.find(key);
    std::string list;
    for (const auto& a : allowed) list += (list.empty() ? "" : ", ") + a;
    if (it == p.end()) bad(key, "missing (allowed: " + list + ")");
    for (const auto& a : allowed)
        if (a == it->second) return a;
    bad(key, "'" + it->second + "' is not allowed (allowed: " + list + ")");
}

std::string metal2_statement(const Params& p, const char* def) {
    const std::string v = p.count("metal2") ? get_choice(p, "metal2", {"on", "off"}) : std::string(def);
    return "metal2 " + v + "\n";
}

// A width word "key=<um>u" for a topology statement, checked against [lo, hi].
std::string len_word(const Params& p, const std::string& param, const std::string& word, Coord lo, Coord hi, Coord def) {
    return word + "=" + um(get_len(p, param, lo, hi, def));
}

// Library cell families as topology text (cells/FORMAT.md), in the statement order of the library's
// own .cell files, so that the same parameters give the same layout as the CLI.
Netlist domino_or_netlist(const Params& p, const std::string& cell) {
    const std::string form = get_choice(p, "form", {"fl", "ft", "ck", "hs"});
    std::set<std::string> keys = {"n", "form", "wpre", "wn", "winvn", "winvp", "wkeep", "lkeep", "attempt", "metal2"};
    if (form == "ft") keys.insert("wfoot");
    if (form == "ck" || form == "hs") keys.insert("wdly");
    if (form == "ck") keys.insert("wk1");
    if (form == "hs") keys.insert({"wkp", "wkn"});
    only(p, keys, "domino_or form " + form);
    const int n = int(get_int(p, "n", 2, 32, 8));
    const Coord lkeep_def = form == "fl" ? 180 : form == "ck" ? 500 : 260;
    std::ostringstream t;
    t << "cell " << cell << "\npins CLK";
    for (int i = 0; i < n; ++i) t << " A" << i;
    t << " Z\ndynamic dyn = !(";
    for (int i = 0; i < n; ++i) t << (i ? " | A" : "A") << i;
    t << ") clk=CLK " << len_word(p, "wpre", "wpre", kMinW, kMaxW, 550) << " " << len_word(p, "wn", "wn", kMinW, kMaxW, 550);
    if (form == "ft") t << " " << len_word(p, "wfoot", "wfoot", kMinW, kMaxW, 1480);
    const std::string keeper_w = len_word(p, "wkeep", "w", kMinW, kMaxW, 300);
    const std::string keeper_l = len_word(p, "lkeep", "l", kMinL, kMaxL, lkeep_def);
    const std::string inverter = "gate Z = !dyn " + len_word(p, "winvn", "wn", kMinW, kMaxW, 420) + " " +
                                 len_word(p, "winvp", "wp", kMinW, kMaxW, 1120) + "\n";
    t << "\n";
    if (form == "fl" || form == "ft") {
        t << "pmos dyn Z VDD " << keeper_w << " " << keeper_l << "\n" << inverter;
    } else {
        const std::string dn = len_word(p, "wdly", "wn", kMinW, kMaxW, 300), dp = len_word(p, "wdly", "wp", kMinW, kMaxW, 300);
        t << inverter;
        if (form == "ck") t << "pmos dyn Z VDD " << keeper_w << " " << keeper_l << "\n";  // PK2
        t << "gate clkb = !CLK " << dn << " " << dp << "\ngate clkd = !clkb " << dn << " " << dp << "\n";
        if (form == "ck") {
            t << "gate k1 = !(clkd & dyn) " << dn << " " << dp << "\n";
            t << "pmos dyn k1 VDD " << len_word(p, "wk1", "w", kMinW, kMaxW, 300) << "\n";  // PK1
        } else {
            t << "pmos k clkd CLK " << len_word(p, "wkp", "w", kMinW, kMaxW, 420) << "\n";
            t << "nmos k dyn VSS " << len_word(p, "wkn", "w", kMinW, kMaxW, 300) << "\n";
            t << "pmos dyn k VDD " << keeper_w << " " << keeper_l << "\n";
        }
    }
    t << metal2_statement(p, "off") << attempt_statement(p);
    return parse_topology(t.str(), "domino_or");
}

struct StaticFunction {
    const char* name;
    const char* pins;
    const char* body;  // statements; {N}/{P} = output stage widths, {NI}/{PI} input NOR, {NM}/{PM} middle NAND
    const char* columns = "";  // the kit floorplan's gate order without the Metal2 option (`columns`), or ""
};

const std::vector<StaticFunction>& static_functions() {
    static const std::vector<StaticFunction> f = {
        {"nor4", "A B C D Y", "gate Y = !(A | B | C | D) {N} {P}\n"},
        {"nand4", "A B C D Y", "gate Y = !(A & B & C & D) {N} {P}\n"},
        {"or4", "A B C D X", "gate x0 = !(A | B | C | D) {NI} {PI}\ngate X = !x0 {N} {P}\n"},
        {"nor8", "A B C D E F G H Y",
         "gate y0 = !(A | B | C | D) {NI} {PI}\ngate y1 = !(E | F | G | H) {NI} {PI}\n"
         "gate o = !(y0 & y1) {NM} {PM}\ngate Y = !o {N} {P}\n", "H G F E y1 y0 A B C D o"},
        {"a21oi", "A1 A2 B1 Y", "gate Y = !((A1 & A2) | B1) {N} {P}\n"},
        {"a22oi", "A1 A2 B1 B2 Y", "gate Y = !((A1 & A2) | (B1 & B2)) {N} {P}\n"},
        {"a221oi", "A1 A2 B1 B2 C1 Y", "gate Y = !((A1 & A2) | (B1 & B2) | C1) {N} {P}\n"},
        {"o21ai", "A1 A2 B1 Y", "gate Y = !(B1 & (A1 | A2)) {N} {P}\n"},
        {"o22ai", "A1 A2 B1 B2 Y", "gate Y = !((A1 | A2) & (B1 | B2)) {N} {P}\n"},
    };
    return f;
}

Netlist static_gate_netlist(const Params& p, const std::string& cell) {
    std::vector<std::string> names;
    for (const auto& f : static_functions()) names.push_back(f.name);
    const std::string fn = get_choice(p, "function", names);
    const StaticFunction* f = nullptr;
    for (const auto& g : static_functions())
        if (fn == g.name) f = &g;
    std::string body = f->body;
    std::set<std::string> keys = {"function", "wn", "wp", "attempt", "metal2"};
    if (body.find("{NI}") != std::string::npos) keys.insert({"wn_in", "wp_in"});
    if (body.find("{NM}") != std::string::npos) keys.insert({"wn_mid", "wp_mid"});
    only(p, keys, "static_gate function " + fn);
    const std::vector<std::pair<std::string, std::string>> fields = {
        {"{NI}", len_word(p, "wn_in", "wn", kMinW, kMaxW, 550)}, {"{PI}", len_word(p, "wp_in", "wp", kMinW, kMaxW, 1000)},
        {"{NM}", len_word(p, "wn_mid", "wn", kMinW, kMaxW, 550)}, {"{PM}", len_word(p, "wp_mid", "wp", kMinW, kMaxW, 550)},
        {"{N}", len_word(p, "wn", "wn", kMinW, kMaxW, 740)}, {"{P}", len_word(p, "wp", "wp", kMinW, kMaxW, 1120)},
    };
    for (const auto& [key, word] : fields)
        for (std::size_t at; (at = body.find(key)) != std::string::npos;) body.replace(at, key.size(), word);
    // Without the Metal2 option a function may name its kit floorplan's gate order, as its library
    // cell does (csr_nor8_1).
    const std::string m2 = metal2_statement(p, "off");
    if (*f->columns && m2 == "metal2 off\n") body += std::string("columns ") + f->columns + "\n";
    return parse_topology("cell " + cell + "\npins " + f->pins + "\n" + body + m2 + attempt_statement(p),
                          "static_gate");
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

const char* primitive_kinds() { return "nmos_network, precharge, footer, keeper, inverter, nand2, domino_or, static_gate"; }

Netlist primitive_netlist(const Tech& t, const std::string& kind, const Params& p, const std::string& cell) {
    Netlist nl;
    nl.name = cell;
    nl.metal2 = true;  // parts of cells are wired as before, on Metal1 and Metal2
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
    } else if (kind == "domino_or") {
        return domino_or_netlist(p, cell);
    } else if (kind == "static_gate") {
        return static_gate_netlist(p, cell);
    } else {
        throw Error(kErrUnknown, "unknown primitive '" + kind + "' (kinds: " + primitive_kinds() + ")");
    }
    return nl;
}

}  // namespace csr
