#include "topology.hpp"

#include <cctype>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include "error.hpp"
#include "primitives.hpp"

namespace csr {
namespace {

// Expression tree of a pull-down network: a leaf is a gate input; AND is series, OR parallel.
struct Expr {
    enum Kind { Leaf, And, Or } kind = Leaf;
    std::string name;
    std::vector<std::unique_ptr<Expr>> kids;
};

class Parser {
public:
    Parser(const std::string& text, std::string where) : s_(text), where_(std::move(where)) {}

    std::unique_ptr<Expr> expr() {
        auto first = term();
        if (!peek('|')) return first;
        auto e = std::make_unique<Expr>();
        e->kind = Expr::Or;
        e->kids.push_back(std::move(first));
        while (eat('|')) e->kids.push_back(term());
        return e;
    }
    void expect_end() {
        skip();
        if (p_ != s_.size()) fail("unexpected '" + s_.substr(p_) + "'");
    }
    bool eat(char c) {
        skip();
        if (p_ < s_.size() && s_[p_] == c) { ++p_; return true; }
        return false;
    }
    [[noreturn]] void fail(const std::string& m) const { throw Error(kErrFormat, where_ + ": expression: " + m); }

private:
    std::unique_ptr<Expr> term() {
        auto first = factor();
        if (!peek('&')) return first;
        auto e = std::make_unique<Expr>();
        e->kind = Expr::And;
        e->kids.push_back(std::move(first));
        while (eat('&')) e->kids.push_back(factor());
        return e;
    }
    std::unique_ptr<Expr> factor() {
        if (eat('(')) {
            auto e = expr();
            if (!eat(')')) fail("missing ')'");
            return e;
        }
        skip();
        std::size_t b = p_;
        while (p_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[p_])) || s_[p_] == '_')) ++p_;
        if (b == p_) fail(p_ < s_.size() ? "unexpected '" + std::string(1, s_[p_]) + "'" : "missing operand");
        auto e = std::make_unique<Expr>();
        e->name = s_.substr(b, p_ - b);
        return e;
    }
    bool peek(char c) {
        skip();
        return p_ < s_.size() && s_[p_] == c;
    }
    void skip() {
        while (p_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[p_]))) ++p_;
    }
    std::string s_, where_;
    std::size_t p_ = 0;
};

struct Builder {
    Netlist& nl;
    std::string prefix;  // for device and internal node names
    int nodes = 0, devs = 0;

    std::string node() { return prefix + "_n" + std::to_string(nodes++); }

    // Network of `e` between `top` (the output) and `bot` (the supply). For the pull-up, `dual`
    // swaps series and parallel. Series order (cells/FORMAT.md): in the pull-down the first
    // operand sits next to the output, in the pull-up next to VDD.
    void build(const Expr& e, MosType t, bool dual, const std::string& top, const std::string& bot, Coord w, Coord l) {
        const bool series = (e.kind == Expr::And) != dual;
        if (e.kind == Expr::Leaf) {
            nl.add(t, "M" + prefix + "_" + std::to_string(devs++), top, e.name, bot, w, l);
        } else if (series) {
            // Walk from the end the first operand sits at.
            std::string a = dual ? bot : top;
            for (std::size_t i = 0; i < e.kids.size(); ++i) {
                const std::string b = i + 1 == e.kids.size() ? (dual ? top : bot) : node();
                if (dual) build(*e.kids[i], t, dual, b, a, w, l);
                else build(*e.kids[i], t, dual, a, b, w, l);
                a = b;
            }
        } else {
            for (const auto& k : e.kids) build(*k, t, dual, top, bot, w, l);
        }
    }
};

std::string trim(const std::string& s) {
    std::size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t\r");
    return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

}  // namespace

Attempt parse_attempt(const std::string& text, const std::string& where) {
    static const char* const modes[] = {"all", "first", "last"};
    const std::string usage = where + ": attempt '" + text +
                              "' must be FOLD:EXTRA:VARIANT:ACCESS[+any|+kitR|+domR][:NET] (FOLD 70 or 100, EXTRA 0..3, VARIANT 0..5, ACCESS all|first|last, R 0..15 (+dom: 0..255), NET only with variants 4 and 5)";
    std::vector<std::string> f;
    std::stringstream ss(text);
    for (std::string w; std::getline(ss, w, ':');) f.push_back(w);
    if (f.size() != 4 && f.size() != 5) throw Error(kErrFormat, usage);
    Attempt a;
    try {
        std::size_t n = 0;
        a.fold = std::stoi(f[0], &n);
        if (n != f[0].size()) throw Error(kErrFormat, usage);
        a.extra = std::stoi(f[1], &n);
        if (n != f[1].size()) throw Error(kErrFormat, usage);
        a.variant = std::stoi(f[2], &n);
        if (n != f[2].size()) throw Error(kErrFormat, usage);
    } catch (const std::logic_error&) {
        throw Error(kErrFormat, usage);
    }
    a.access = -1;
    std::string mode = f[3];
    if (mode.size() > 4 && mode.compare(mode.size() - 4, 4, "+any") == 0) {
        a.any_landing = true;
        mode.resize(mode.size() - 4);
    } else if (const auto k = mode.find("+kit"); k != std::string::npos) {
        const std::string r = mode.substr(k + 4);
        if (r.empty() || r.size() > 2 || r.find_first_not_of("0123456789") != std::string::npos) throw Error(kErrFormat, usage);
        a.kit_rank = std::stoi(r);
        if (a.kit_rank > 15) throw Error(kErrFormat, usage);
        mode.resize(k);
    } else if (const auto k = mode.find("+dom"); k != std::string::npos) {
        const std::string r = mode.substr(k + 4);
        if (r.empty() || r.size() > 3 || r.find_first_not_of("0123456789") != std::string::npos) throw Error(kErrFormat, usage);
        a.dom_rank = std::stoi(r);
        if (a.dom_rank > 255) throw Error(kErrFormat, usage);
        mode.resize(k);
    }
    for (int k = 0; k < 3; ++k)
        if (mode == modes[k]) a.access = k;
    if (f.size() == 5) a.net = f[4];
    if ((a.fold != 70 && a.fold != 100) || a.extra < 0 || a.extra > 3 || a.variant < 0 || a.variant > 5 || a.access < 0 ||
        (a.variant < 4 && !a.net.empty()))
        throw Error(kErrFormat, usage);
    return a;
}

std::string attempt_text(const Attempt& a) {
    static const char* const modes[] = {"all", "first", "last"};
    return std::to_string(a.fold) + ":" + std::to_string(a.extra) + ":" + std::to_string(a.variant) + ":" + modes[a.access] +
           (a.any_landing ? "+any" : "") + (a.kit_rank >= 0 ? "+kit" + std::to_string(a.kit_rank) : "") +
           (a.dom_rank >= 0 ? "+dom" + std::to_string(a.dom_rank) : "") +
           (a.net.empty() ? "" : ":" + a.net);
}

Netlist parse_topology(const std::string& text, const std::string& source) {
    Netlist nl;
    std::istringstream in(text);
    std::string line;
    int n = 0;
    std::set<std::string> driven;
    const Coord kL = 130;
    while (std::getline(in, line)) {
        ++n;
        const std::string where = source + ":" + std::to_string(n);
        if (auto h = line.find('#'); h != std::string::npos) line = line.substr(0, h);
        line = trim(line);
        if (line.empty()) continue;
        std::istringstream ws(line);
        std::string kw;
        ws >> kw;
        auto need_cell = [&]() {
            if (nl.name.empty()) throw Error(kErrFormat, where + ": '" + kw + "' before 'cell'");
        };
        // "key=value" words after the statement's fixed part.
        auto params = [&](const std::string& rest, std::set<std::string> allowed) {
            Params p = parse_params(rest);
            for (const auto& kv : p)
                if (!allowed.count(kv.first)) throw Error(kErrFormat, where + ": unknown parameter '" + kv.first + "'");
            return p;
        };
        auto len = [&](const Params& p, const std::string& k, bool required, Coord def) -> Coord {
            auto it = p.find(k);
            if (it == p.end()) {
                if (required) throw Error(kErrFormat, where + ": parameter '" + k + "' is required");
                return def;
            }
            try {
                return parse_length(k, it->second);
            } catch (const Error& e) {
                throw Error(kErrFormat, where + ": " + e.what());
            }
        };
        if (kw == "cell") {
            if (!nl.name.empty()) throw Error(kErrFormat, where + ": a second 'cell'");
            if (!(ws >> nl.name)) throw Error(kErrFormat, where + ": 'cell' needs a name");
        } else if (kw == "pins") {
            need_cell();
            std::string p;
            while (ws >> p) {
                if (is_supply(p)) throw Error(kErrFormat, where + ": VDD and VSS are implicit, not listed in 'pins'");
                nl.pins.push_back(p);
            }
        } else if (kw == "attempt") {
            need_cell();
            if (!(ws >> nl.attempt)) throw Error(kErrFormat, where + ": 'attempt' needs FOLD:EXTRA:VARIANT:ACCESS[+any][:NET]");
            parse_attempt(nl.attempt, where);
        } else if (kw == "metal2") {
            need_cell();
            std::string v, extra;
            if (!(ws >> v) || (v != "on" && v != "off") || (ws >> extra))
                throw Error(kErrFormat, where + ": 'metal2' takes one value, on or off");
            nl.metal2 = v == "on";
        } else if (kw == "columns") {
            need_cell();
            if (!nl.columns.empty()) throw Error(kErrFormat, where + ": a second 'columns'");
            std::string g;
            while (ws >> g) {
                if (is_supply(g)) throw Error(kErrFormat, where + ": 'columns' names gate nets, not " + g);
                nl.columns.push_back(g);
            }
            if (nl.columns.empty()) throw Error(kErrFormat, where + ": 'columns' needs the gate net of each column");
        } else if (kw == "gate" || kw == "dynamic") {
            need_cell();
            // OUT = !(EXPR) key=value...
            const std::string rest = trim(line.substr(kw.size()));
            const auto eq = rest.find('=');
            const auto bang = rest.find('!');
            if (eq == std::string::npos || bang == std::string::npos || bang < eq)
                throw Error(kErrFormat, where + ": expected '" + kw + " OUT = !(EXPR) ...'");
            const std::string out = trim(rest.substr(0, eq));
            // The expression ends where the key=value words start (after its last ')' or name).
            std::size_t e = bang + 1, depth = 0;
            while (e < rest.size()) {
                const char c = rest[e];
                if (c == '(') ++depth;
                else if (c == ')') { if (depth == 0) break; --depth; }
                else if (depth == 0 && c == '=') break;
                ++e;
            }
            if (e < rest.size() && rest[e] == '=') e = rest.rfind(' ', e);  // back to the key's start
            Parser ps(rest.substr(bang + 1, e - bang - 1), where);
            auto ex = ps.expr();
            ps.expect_end();
            if (!driven.insert(out).second) throw Error(kErrFormat, where + ": net '" + out + "' is driven twice");
            const std::string kv = e < rest.size() ? rest.substr(e) : "";
            if (kw == "gate") {
                Params p = params(kv, {"wn", "wp", "m", "l"});
                const Coord wn = len(p, "wn", true, 0), wp = len(p, "wp", true, 0), l = len(p, "l", false, kL);
                const int m = p.count("m") ? std::atoi(p["m"].c_str()) : 1;
                if (m < 1 || m > 8) throw Error(kErrFormat, where + ": parameter 'm' must be 1..8");
                for (int k = 0; k < m; ++k) {
                    Builder b{nl, out + (m > 1 ? "_m" + std::to_string(k) : "")};
                    b.build(*ex, MosType::N, false, out, "VSS", wn, l);
                    b.build(*ex, MosType::P, true, out, "VDD", wp, l);
                }
            } else {
                Params p = params(kv, {"clk", "wpre", "wn", "wfoot"});
                if (!p.count("clk")) throw Error(kErrFormat, where + ": parameter 'clk' is required");
                const std::string clk = p["clk"];
                const Coord wpre = len(p, "wpre", true, 0), wn = len(p, "wn", true, 0), wfoot = len(p, "wfoot", false, 0);
                Builder b{nl, out};
                nl.add(MosType::P, "M" + out + "_pre", out, clk, "VDD", wpre, kL);
                const std::string bot = wfoot ? out + "_foot" : "VSS";
                b.build(*ex, MosType::N, false, out, bot, wn, kL);
                if (wfoot) nl.add(MosType::N, "M" + out + "_ft", bot, clk, "VSS", wfoot, kL);
                nl.dynamic.push_back({out, clk, wfoot ? bot : std::string()});
            }
        } else if (kw == "nmos" || kw == "pmos") {
            need_cell();
            std::string d, g, s;
            if (!(ws >> d >> g >> s)) throw Error(kErrFormat, where + ": expected '" + kw + " D G S w=W [l=L]'");
            std::string rest;
            std::getline(ws, rest);
            Params p = params(rest, {"w", "l"});
            nl.add(kw == "nmos" ? MosType::N : MosType::P, "M" + std::to_string(nl.devices.size()), d, g, s,
                   len(p, "w", true, 0), len(p, "l", false, kL));
        } else {
            throw Error(kErrFormat, where + ": unknown statement '" + kw + "'");
        }
    }
    if (nl.name.empty()) throw Error(kErrFormat, source + ": no 'cell' statement");
    if (nl.devices.empty()) throw Error(kErrFormat, source + ": cell " + nl.name + " has no devices");
    // A column sequence names gate nets of the cell's devices.
    for (const auto& g : nl.columns) {
        bool gate = false;
        for (const Device& d : nl.devices) gate = gate || d.gate == g;
        if (!gate) throw Error(kErrFormat, source + ": 'columns' of cell " + nl.name + ": '" + g + "' is no device's gate");
    }
    if (!nl.columns.empty() && nl.metal2)
        throw Error(kErrFormat, source + ": 'columns' of cell " + nl.name + " orders the kit floorplan, which needs a cell without 'metal2 on'");
    // Every pin must touch a device.
    for (const auto& p : nl.pins) {
        bool used = false;
        for (const Device& d : nl.devices) used = used || d.gate == p || d.src == p || d.drn == p;
        if (!used) throw Error(kErrFormat, source + ": pin '" + p + "' of cell " + nl.name + " is not connected");
    }
    return nl;
}

Netlist read_topology(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw Error(kErrFile, path + ": cannot open the file");
    std::stringstream ss;
    ss << f.rdbuf();
    return parse_topology(ss.str(), path);
}

}  // namespace csr
