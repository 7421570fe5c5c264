#include "placer.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <map>
#include <set>

#include "error.hpp"

namespace csr {
namespace {

Coord snap_up(Coord v, Coord g) { return v >= 0 ? (v + g - 1) / g * g : -((-v) / g * g); }

Coord half5(Coord l) { return l / 2 / 5 * 5; }  // left half of a gate length, on the 5 nm grid

struct Trail {
    std::vector<int> dev;   // device indices in order
    std::vector<std::string> nets;  // nets.size() == dev.size() + 1
};

}  // namespace

Netlist fold(const Netlist& in, Coord n_max, Coord p_max) {
    Netlist out;
    out.name = in.name;
    out.pins = in.pins;
    out.metal2 = in.metal2;
    out.dynamic = in.dynamic;
    out.columns = in.columns;
    for (const Device& d : in.devices) {
        const Coord lim = d.type == MosType::N ? n_max : p_max;
        Coord n = (d.w + lim - 1) / lim;
        if (n <= 1) { out.devices.push_back(d); continue; }
        // Prefer a finger count that gives equal fingers on the grid (no Activ steps).
        for (Coord k = n; k < n + 8; ++k)
            if ((d.w / 5) % k == 0) { n = k; break; }
        // Equal fingers on the 5 nm grid; the remainder goes to the first fingers.
        const Coord steps = d.w / 5, base = steps / n, extra = steps % n;
        for (Coord i = 0; i < n; ++i) {
            Device f = d;
            f.name = d.name + "_f" + std::to_string(i);
            f.w = (base + (i < extra ? 1 : 0)) * 5;
            out.devices.push_back(f);
        }
    }
    return out;
}

std::vector<std::vector<int>> euler_chains(const Netlist& nl, MosType type, std::vector<std::string>* start_nets,
                                          const std::set<std::string>* contacted, int seed) {
    // Multigraph: vertices are S/D nets, edges the devices of this type (Boost Graph, parallel
    // edges allowed), plus virtual edges that pair up odd vertices.
    using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                        boost::property<boost::edge_index_t, int>>;
    Graph g;
    std::map<std::string, std::size_t> vid;
    std::vector<std::string> names;
    auto vertex = [&](const std::string& n) {
        auto it = vid.find(n);
        if (it != vid.end()) return it->second;
        const std::size_t v = boost::add_vertex(g);
        vid[n] = v;
        names.push_back(n);
        return v;
    };
    std::vector<int> dev_of_edge;  // edge index -> device (-1: virtual)
    for (std::size_t i = 0; i < nl.devices.size(); ++i) {
        const Device& d = nl.devices[i];
        if (d.type != type) continue;
        boost::add_edge(vertex(d.src), vertex(d.drn), int(dev_of_edge.size()), g);
        dev_of_edge.push_back(int(i));
    }
    // Components, and their odd vertices paired by virtual edges: an Euler circuit of the
    // augmented graph, cut at the virtual edges, gives the fewest trails (max(1, odd/2)).
    std::vector<int> comp(boost::num_vertices(g));
    const int ncomp = boost::num_vertices(g) ? boost::connected_components(g, comp.data()) : 0;
    std::vector<std::vector<std::size_t>> odd(static_cast<std::size_t>(ncomp));
    for (std::size_t v = 0; v < boost::num_vertices(g); ++v)
        if (boost::degree(v, g) % 2) odd[std::size_t(comp[v])].push_back(v);
    for (auto& o : odd)
        for (std::size_t k = 0; k + 1 < o.size(); k += 2) {
            boost::add_edge(o[k], o[k + 1], int(dev_of_edge.size()), g);
            dev_of_edge.push_back(-1);
        }
    auto eindex = boost::get(boost::edge_index, g);
    std::vector<bool> used(dev_of_edge.size(), false);
    std::vector<std::vector<int>> chains;
    std::vector<std::string> starts;
    for (int c = 0; c < ncomp; ++c) {
        // Start: a net that needs a contact anyway, the busiest first (never a private series node).
        // Other seeds start from the next-best vertices in turn.
        std::vector<std::pair<int, std::size_t>> ranked;
        for (std::size_t v = 0; v < boost::num_vertices(g); ++v) {
            if (comp[v] != c) continue;
            const int score = int(boost::degree(v, g)) * 2 + (contacted && contacted->count(names[v]) ? 1 : 0);
            ranked.push_back({-score, v});
        }
        std::stable_sort(ranked.begin(), ranked.end(),
                         [](const auto& a, const auto& b) { return a.first < b.first; });
        const std::size_t start = ranked[std::size_t(seed) % std::min<std::size_t>(ranked.size(), 3)].second;
        std::size_t visits = 0;
        // Hierholzer; popping yields the circuit backwards as (vertex, edge arrived by).
        std::vector<std::pair<std::size_t, int>> stack{{start, -1}}, circ;
        while (!stack.empty()) {
            const std::size_t v = stack.back().first;
            int next = -1;
            std::size_t to = v;
            // Seed 0 takes the first unused edge; other seeds a deterministic other one.
            std::vector<std::pair<int, std::size_t>> open;
            for (auto [ei, ee] = boost::out_edges(v, g); ei != ee; ++ei) {
                const int e = eindex[*ei];
                if (!used[std::size_t(e)]) open.push_back({e, boost::target(*ei, g)});
            }
            if (!open.empty()) {
                const std::size_t pick = seed / 3 == 0 ? 0 : (std::size_t(seed / 3) * 7 + visits * 13 + v) % open.size();
                next = open[pick].first;
                to = open[pick].second;
            }
            ++visits;
            if (next < 0) {
                circ.push_back(stack.back());
                stack.pop_back();
            } else {
                used[std::size_t(next)] = true;
                stack.push_back({to, next});
            }
        }
        std::reverse(circ.begin(), circ.end());
        // circ[k].second joins circ[k-1] and circ[k]. Rotate to begin after a virtual edge.
        std::size_t n = circ.size() - 1, first = 0;  // edges circ[1..n]
        for (std::size_t k = 1; k <= n; ++k)
            if (dev_of_edge[std::size_t(circ[k].second)] < 0) { first = k; break; }
        std::vector<int> chain;
        std::string chain_start = names[circ[first].first];
        for (std::size_t s = 0; s < n; ++s) {
            const std::size_t k = (first + s) % n + 1;  // edge circ[k] from circ[k-1] to circ[k]
            const int dev = dev_of_edge[std::size_t(circ[k].second)];
            if (dev < 0) {
                if (!chain.empty()) { chains.push_back(chain); starts.push_back(chain_start); }
                chain.clear();
                chain_start = names[circ[k].first];
                continue;
            }
            chain.push_back(dev);
        }
        if (!chain.empty()) { chains.push_back(chain); starts.push_back(chain_start); }
    }
    if (start_nets) *start_nets = starts;
    return chains;
}

namespace {

// Orients a chain of devices into a trail of nets; the chain is a walk in the S/D graph.
Trail orient(const Netlist& nl, const std::vector<int>& chain, const std::string& start) {
    Trail t;
    t.dev = chain;
    std::string cur = start;
    t.nets.push_back(cur);
    for (int di : chain) {
        const Device& d = nl.devices[std::size_t(di)];
        if (d.src == cur) cur = d.drn;
        else if (d.drn == cur) cur = d.src;
        else throw Error(kErrInternal, "placer: broken trail at device " + d.name);
        t.nets.push_back(cur);
    }
    return t;
}

// Nets that need a contact wherever they touch diffusion (everything but a private series node).
std::set<std::string> contacted_nets(const Netlist& nl) {
    std::map<std::string, int> sd;
    std::set<std::string> out;
    for (const Device& d : nl.devices) {
        ++sd[d.src];
        ++sd[d.drn];
        out.insert(d.gate);
    }
    std::map<std::string, std::set<MosType>> types;
    for (const Device& d : nl.devices) { types[d.src].insert(d.type); types[d.drn].insert(d.type); }
    for (const auto& kv : sd)
        if (kv.second != 2 || types[kv.first].size() != 1 || is_supply(kv.first)) out.insert(kv.first);
    for (const auto& p : nl.pins) out.insert(p);
    return out;
}

// One ordering of a diffusion row: its items, chain count and shared contacts.
struct RowCandidate {
    std::vector<RowItem> items;
    int breaks = 0, shared = 0;
};

// Items of a row from oriented trails, in the given order; `flip` reverses a trail.
RowCandidate row_from_trails(const std::vector<Trail>& trails, const std::vector<std::size_t>& order,
                             const std::vector<bool>& flip, const Netlist& nl, const std::set<std::string>& contacted) {
    RowCandidate rc;
    rc.breaks = trails.empty() ? 0 : int(trails.size()) - 1;
    for (std::size_t ci = 0; ci < order.size(); ++ci) {
        Trail t = trails[order[ci]];
        if (flip[order[ci]]) {
            std::reverse(t.dev.begin(), t.dev.end());
            std::reverse(t.nets.begin(), t.nets.end());
        }
        for (std::size_t k = 0; k < t.dev.size(); ++k) {
            RowItem s;
            s.chain = int(ci);
            s.net = t.nets[k];
            s.kind = (k == 0 || contacted.count(s.net)) ? RowItem::Contact : RowItem::Junction;
            if (k > 0 && s.kind == RowItem::Contact) ++rc.shared;
            rc.items.push_back(s);
            RowItem g;
            g.kind = RowItem::Gate;
            g.chain = int(ci);
            g.device = t.dev[k];
            g.net = nl.devices[std::size_t(t.dev[k])].gate;
            rc.items.push_back(g);
        }
        RowItem e;
        e.chain = int(ci);
        e.net = t.nets.back();
        e.kind = RowItem::Contact;
        rc.items.push_back(e);
    }
    return rc;
}

// Candidate orderings of one row: Euler trails from several seeds, the trails in several orders
// and orientations. The first candidate is the plain one (seed 0, longest trail first, as found).
// Duplicates (same sequence of items) are dropped; the order is deterministic.
std::vector<RowCandidate> row_candidates(const Netlist& nl, MosType type, const std::set<std::string>& contacted,
                                         int seeds) {
    std::vector<RowCandidate> out;
    std::set<std::string> seen;
    auto sig = [&](const RowCandidate& rc) {
        std::string k;
        for (const RowItem& e : rc.items)
            k += (e.kind == RowItem::Gate ? "g" + std::to_string(e.device) : e.net) + (e.chain ? "|" : ",") +
                 std::to_string(e.chain) + ";";
        return k;
    };
    for (int seed = 0; seed < seeds; ++seed) {
        std::vector<std::string> starts;
        auto raw = euler_chains(nl, type, &starts, &contacted, seed);
        std::vector<Trail> trails;
        for (std::size_t i = 0; i < raw.size(); ++i) trails.push_back(orient(nl, raw[i], starts[i]));
        std::vector<std::size_t> order(raw.size());
        for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
        // Longest chains first keeps the big diffusion together.
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return raw[a].size() > raw[b].size(); });
        const std::size_t n = order.size();
        // Orders: all permutations for a few trails, else the longest-first one and its reverse.
        std::vector<std::vector<std::size_t>> orders;
        if (n <= 4) {
            std::vector<std::size_t> perm(n);
            for (std::size_t i = 0; i < n; ++i) perm[i] = i;
            do {
                std::vector<std::size_t> o(n);
                for (std::size_t i = 0; i < n; ++i) o[i] = order[perm[i]];
                orders.push_back(o);
            } while (std::next_permutation(perm.begin(), perm.end()));
        } else {
            orders.push_back(order);
            orders.push_back(std::vector<std::size_t>(order.rbegin(), order.rend()));
        }
        // Orientations: all for up to 3 trails, else none flipped and each one flipped alone.
        std::vector<std::vector<bool>> flips;
        if (n <= 3) {
            for (std::size_t m = 0; m < (std::size_t(1) << n); ++m) {
                std::vector<bool> f(n);
                for (std::size_t i = 0; i < n; ++i) f[i] = (m >> i) & 1;
                flips.push_back(f);
            }
        } else {
            flips.push_back(std::vector<bool>(n, false));
            for (std::size_t i = 0; i < n; ++i) {
                std::vector<bool> f(n, false);
                f[i] = true;
                flips.push_back(f);
            }
        }
        for (const auto& o : orders)
            for (const auto& f : flips) {
                RowCandidate rc = row_from_trails(trails, o, f, nl, contacted);
                if (seen.insert(sig(rc)).second) out.push_back(std::move(rc));
            }
    }
    return out;
}

// Pairs of row orderings whose gate sequences are the same (every column one poly line from
// NMOS to PMOS, no column with one device alone): a depth-first search that extends both rows by
// a device of the same gate net, each adjacent to the row's last net (a diffusion break, a new
// chain, only when no device continues the row: fewest breaks first). Bounded by `max_steps`
// search steps; at most `max_out` pairs, in the order found (deterministic).
std::vector<std::pair<std::vector<Trail>, std::vector<Trail>>> matched_trails(const Netlist& nl, int max_breaks,
                                                                              long max_steps, std::size_t max_out) {
    std::vector<int> dv[2];
    for (std::size_t i = 0; i < nl.devices.size(); ++i) dv[nl.devices[i].type == MosType::N ? 0 : 1].push_back(int(i));
    std::vector<std::pair<std::vector<Trail>, std::vector<Trail>>> out;
    if (dv[0].size() != dv[1].size() || dv[0].empty()) return out;
    const std::size_t n = dv[0].size();
    if (!nl.columns.empty() && nl.columns.size() != n)
        throw Error(kErrArgument, nl.name + ": 'columns' names " + std::to_string(nl.columns.size()) +
                                      " gates, each diffusion row has " + std::to_string(n) + " devices");
    std::vector<bool> used[2] = {std::vector<bool>(n, false), std::vector<bool>(n, false)};
    std::vector<Trail> rows[2];
    long steps = 0;
    int limit = 0;
    std::set<std::string> seen;
    auto other = [&](int di, const std::string& net) {
        const Device& d = nl.devices[std::size_t(di)];
        return d.src == net ? d.drn : d.drn == net ? d.src : std::string();
    };
    // Candidate moves of one row for gate net g: (device slot, from net, new chain?).
    struct Move { std::size_t k; std::string from; bool fresh; };
    auto moves = [&](int r, const std::string& g, bool allow_break) {
        std::vector<Move> mv;
        const std::string cur = rows[r].empty() ? std::string() : rows[r].back().nets.back();
        bool cont = false;
        for (std::size_t k = 0; k < n; ++k) {
            const Device& d = nl.devices[std::size_t(dv[r][k])];
            if (used[r][k] || cur.empty()) continue;
            if (other(dv[r][k], cur).empty()) continue;
            cont = true;
            if (d.gate == g) mv.push_back({k, cur, false});
        }
        if (cur.empty() || (!cont && allow_break))
            for (std::size_t k = 0; k < n; ++k) {
                const Device& d = nl.devices[std::size_t(dv[r][k])];
                if (used[r][k] || d.gate != g) continue;
                mv.push_back({k, d.src, true});
                if (d.drn != d.src) mv.push_back({k, d.drn, true});
            }
        return mv;
    };
    std::function<void(std::size_t, int)> dfs = [&](std::size_t depth, int breaks) {
        if (out.size() >= max_out || ++steps > max_steps) return;
        if (depth == n) {
            std::string key;
            for (int r = 0; r < 2; ++r)
                for (const Trail& t : rows[r]) {
                    for (std::size_t k = 0; k < t.nets.size(); ++k)
                        key += t.nets[k] + (k < t.dev.size() ? "," + nl.devices[std::size_t(t.dev[k])].gate + "," : "");
                    key += "|";
                }
            if (seen.insert(key).second) out.push_back({rows[0], rows[1]});
            return;
        }
        std::set<std::string> gates;
        if (!nl.columns.empty()) gates.insert(nl.columns[depth]);  // the cell's own sequence
        else
            for (std::size_t k = 0; k < n; ++k)
                if (!used[0][k]) gates.insert(nl.devices[std::size_t(dv[0][k])].gate);
        for (const std::string& g : gates) {
            const auto mn = moves(0, g, breaks < limit);
            if (mn.empty()) continue;
            const auto mp = moves(1, g, breaks < limit);
            for (const Move& a : mn)
                for (const Move& b : mp) {
                    const int nb = breaks + ((a.fresh && !rows[0].empty()) ? 1 : 0) + ((b.fresh && !rows[1].empty()) ? 1 : 0);
                    if (nb > limit) continue;
                    const Move* m[2] = {&a, &b};
                    for (int r = 0; r < 2; ++r) {
                        if (m[r]->fresh) rows[r].push_back(Trail{{}, {m[r]->from}});
                        rows[r].back().dev.push_back(dv[r][m[r]->k]);
                        rows[r].back().nets.push_back(other(dv[r][m[r]->k], m[r]->from));
                        used[r][m[r]->k] = true;
                    }
                    dfs(depth + 1, nb);
                    for (int r = 1; r >= 0; --r) {
                        used[r][m[r]->k] = false;
                        rows[r].back().dev.pop_back();
                        rows[r].back().nets.pop_back();
                        if (rows[r].back().dev.empty()) rows[r].pop_back();
                    }
                    if (out.size() >= max_out || steps > max_steps) return;
                }
        }
    };
    // A sequence of the cell's own (`columns`) may need more breaks than the search's bound.
    if (!nl.columns.empty()) max_breaks = int(n);
    for (limit = 0; limit <= max_breaks && out.empty(); ++limit) {
        steps = 0;
        dfs(0, 0);
    }
    return out;
}

// Order-preserving pairing of NMOS and PMOS gates (sequence alignment): same gate net scores 3
// (one continuous poly), different nets 1 (split poly, when allowed), unpaired 0.
std::vector<std::pair<int, int>> align(const std::vector<RowItem>& n, const std::vector<RowItem>& p, bool split,
                                      const std::vector<int>& n_region = {}, const std::vector<int>& p_region = {}) {
    std::vector<int> gn, gp;
    for (std::size_t i = 0; i < n.size(); ++i) if (n[i].kind == RowItem::Gate) gn.push_back(int(i));
    for (std::size_t i = 0; i < p.size(); ++i) if (p[i].kind == RowItem::Gate) gp.push_back(int(i));
    const std::size_t A = gn.size(), B = gp.size();
    std::vector<std::vector<int>> dp(A + 1, std::vector<int>(B + 1, 0));
    auto region = [](const std::vector<int>& r, const RowItem& e) {
        return std::size_t(e.chain) < r.size() ? r[std::size_t(e.chain)] : 0;
    };
    auto score = [&](std::size_t i, std::size_t j) {
        if (region(n_region, n[std::size_t(gn[i])]) != region(p_region, p[std::size_t(gp[j])])) return -1;
        if (n[std::size_t(gn[i])].net == p[std::size_t(gp[j])].net) return 3;
        return split ? 1 : -1;
    };
    for (std::size_t i = A; i-- > 0;)
        for (std::size_t j = B; j-- > 0;) {
            int best = std::max(dp[i + 1][j], dp[i][j + 1]);
            int s = score(i, j);
            if (s > 0) best = std::max(best, dp[i + 1][j + 1] + s);
            dp[i][j] = best;
        }
    std::vector<std::pair<int, int>> cols;
    std::size_t i = 0, j = 0;
    while (i < A || j < B) {
        // An unpaired gate of an earlier region goes first (no gate of a later region pairs with it).
        const bool p_first = i < A && j < B && region(n_region, n[std::size_t(gn[i])]) > region(p_region, p[std::size_t(gp[j])]) &&
                             dp[i][j] == dp[i][j + 1];
        if (i < A && j < B && score(i, j) > 0 && dp[i][j] == dp[i + 1][j + 1] + score(i, j)) {
            cols.push_back({gn[i++], gp[j++]});
        } else if (!p_first && i < A && (j == B || dp[i][j] == dp[i + 1][j])) {
            cols.push_back({gn[i++], -1});
        } else {
            cols.push_back({-1, gp[j++]});
        }
    }
    return cols;
}

}  // namespace

namespace {

// x of every item of two ordered rows.
Placement place_rows(const Tech& t, const Netlist& nl, const RowCandidate& nrow, const RowCandidate& prow,
                     const PlaceOptions& opt) {
    Placement pl;
    pl.folded = nl;
    pl.n = nrow.items;
    pl.p = prow.items;
    pl.n_breaks = nrow.breaks;
    pl.p_breaks = prow.breaks;
    pl.shared_contacts = nrow.shared + prow.shared;
    const auto cols = align(pl.n, pl.p, opt.split_columns, opt.n_region, opt.p_region);

    const Coord g = opt.grid, ch = t["cnt.size"] / 2, enc = t["cnt.act_enc"];
    const Coord box_half = ch + enc;                       // half width of a contact's Activ
    const Coord min_cw = 2 * box_half;                     // device width that still holds a contact
    const Coord act_space = t["act.space"], poly_act = t["gat.to_act"], to_gate = t["cnt.to_gate"];

    // Distance from a contact centre to the centre of an adjacent gate of device d.
    // A contact's Activ box is as tall as the tallest device beside it (at least a contact's box).
    for (auto* items : {&pl.n, &pl.p})
        for (std::size_t k = 0; k < items->size(); ++k) {
            RowItem& e = (*items)[k];
            if (e.kind != RowItem::Contact) continue;
            e.box_h = min_cw;
            for (long nb : {long(k) - 1, long(k) + 1})
                if (nb >= 0 && nb < long(items->size()) && (*items)[std::size_t(nb)].kind == RowItem::Gate &&
                    (*items)[std::size_t(nb)].chain == e.chain)
                    e.box_h = std::max(e.box_h, nl.devices[std::size_t((*items)[std::size_t(nb)].device)].w);
        }
    auto cont_to_gate = [&](const Device& d, const RowItem& c) {
        Coord need = ch + to_gate + half5(d.l);
        // A box taller than the device faces its poly beyond the Activ: keep the poly-Activ space.
        if (d.w < c.box_h) need = std::max(need, box_half + poly_act + half5(d.l));
        return snap_up(need + (d.l - 2 * half5(d.l)), g);
    };

    struct RowState { std::vector<RowItem>* items; std::size_t next = 0; Coord last_x = 0; bool any = false; };
    RowState rows[2] = {{&pl.n}, {&pl.p}};
    auto dev = [&](const RowItem& it) -> const Device& { return nl.devices[std::size_t(it.device)]; };

    // Earliest centre of the gate at `gi` in row r, given the items since the last placed one;
    // also returns the items in between, placed as soon as possible.
    auto earliest = [&](RowState& r, std::size_t gi) {
        auto& it = *r.items;
        Coord x = r.last_x;
        bool have = r.any;
        const RowItem* prev = r.next > 0 ? &it[r.next - 1] : nullptr;
        for (std::size_t k = r.next; k < gi; ++k) {
            RowItem& e = it[k];
            if (e.kind == RowItem::Contact) {
                if (!have) x = 0;
                else if (prev && prev->kind == RowItem::Gate) x = x + cont_to_gate(dev(*prev), e);
                else x = x + snap_up(2 * box_half + act_space, g);  // diffusion break
                e.x = x;
                have = true;
            } else if (e.kind == RowItem::Junction) {
                e.x = x;  // resolved after the next gate is placed
            }
            prev = &e;
        }
        const RowItem& gate = it[gi];
        Coord gx = x;
        if (prev && prev->kind == RowItem::Contact) gx = x + cont_to_gate(dev(gate), *prev);
        else if (prev && prev->kind == RowItem::Junction) gx = x + opt.column_pitch;
        return gx;
    };

    Coord last_col = 0;
    bool first_col = true;
    for (const auto& c : cols) {
        Coord x = first_col ? 0 : last_col + opt.column_pitch;
        int members[2] = {c.first, c.second};
        for (int r = 0; r < 2; ++r)
            if (members[r] >= 0) x = std::max(x, earliest(rows[r], std::size_t(members[r])));
        // Re-place the items before each member gate: those after a diffusion break as late as the
        // gate allows (short diffusion), the rest as early as possible (already done).
        GateColumn col;
        col.x = x;
        for (int r = 0; r < 2; ++r) {
            if (members[r] < 0) continue;
            auto& it = *rows[r].items;
            const std::size_t gi = std::size_t(members[r]);
            // A chain that starts right before this gate: its first contact moves up to the gate.
            if (gi >= 1 && it[gi - 1].kind == RowItem::Contact &&
                (gi == 1 || it[gi - 2].chain != it[gi - 1].chain))
                it[gi - 1].x = std::max(it[gi - 1].x, x - cont_to_gate(dev(it[gi]), it[gi - 1]));
            it[gi].x = x;
            it[gi].column = int(pl.columns.size());
            // Junctions between this gate and the previous one sit midway.
            if (gi >= 2 && it[gi - 1].kind == RowItem::Junction) it[gi - 1].x = (it[gi - 2].x + x) / 2;
            rows[r].next = gi + 1;
            rows[r].last_x = x;
            rows[r].any = true;
            (r == 0 ? col.n_item : col.p_item) = members[r];
        }
        pl.columns.push_back(col);
        last_col = x;
        first_col = false;
    }
    // Trailing contacts of each row.
    for (auto& r : rows) {
        auto& it = *r.items;
        const RowItem* prev = r.next > 0 ? &it[r.next - 1] : nullptr;
        Coord x = r.last_x;
        for (std::size_t k = r.next; k < it.size(); ++k) {
            RowItem& e = it[k];
            if (prev && prev->kind == RowItem::Gate) x += cont_to_gate(dev(*prev), e);
            else if (prev) x += snap_up(2 * box_half + act_space, g);
            e.x = x;
            prev = &e;
        }
    }
    // Extent: Activ boxes of contacts and poly of gates (pads are added by the cell builder).
    bool init = false;
    for (auto* items : {&pl.n, &pl.p})
        for (const RowItem& e : *items) {
            Coord lo = e.x - box_half, hi = e.x + box_half;
            if (e.kind == RowItem::Gate) { lo = e.x - half5(dev(e).l); hi = lo + dev(e).l; }
            if (!init) { pl.x_min = lo; pl.x_max = hi; init = true; }
            pl.x_min = std::min(pl.x_min, lo);
            pl.x_max = std::max(pl.x_max, hi);
        }
    return pl;
}


// Wiring estimate of a placement: the x span of every signal net over its contacts and gates
// (a net on both rows or at several columns must be wired across that span), plus the width.
long placement_cost(const Placement& pl) {
    std::map<std::string, std::pair<Coord, Coord>> span;
    auto add = [&](const std::string& net, Coord x) {
        if (is_supply(net)) return;
        auto it = span.find(net);
        if (it == span.end()) span[net] = {x, x};
        else { it->second.first = std::min(it->second.first, x); it->second.second = std::max(it->second.second, x); }
    };
    for (const auto* items : {&pl.n, &pl.p})
        for (const RowItem& e : *items)
            if (e.kind != RowItem::Junction) add(e.net, e.x);
    long wire = 0;
    for (const auto& kv : span) wire += long(kv.second.second - kv.second.first);
    // A net found in one row only (a series node of fingers) whose contacts enclose another
    // signal net's contact must cross that net's exit toward the channel (supply contacts leave
    // toward their rail and cross nothing).
    long crossings = 0;
    std::map<std::string, int> rows_of;
    for (const auto* items : {&pl.n, &pl.p}) {
        std::set<std::string> here;
        for (const RowItem& e : *items) here.insert(e.net);
        for (const auto& n : here) ++rows_of[n];
    }
    for (const auto* items : {&pl.n, &pl.p}) {
        std::map<std::string, std::pair<Coord, Coord>> row_span;
        for (const RowItem& e : *items) {
            if (e.kind != RowItem::Contact || is_supply(e.net) || rows_of[e.net] > 1) continue;
            auto it = row_span.find(e.net);
            if (it == row_span.end()) row_span[e.net] = {e.x, e.x};
            else it->second.second = std::max(it->second.second, e.x);
        }
        for (const auto& kv : row_span)
            for (const RowItem& e : *items)
                if (e.kind == RowItem::Contact && !is_supply(e.net) && e.net != kv.first && e.x > kv.second.first &&
                    e.x < kv.second.second)
                    ++crossings;
    }
    return wire + 2 * long(pl.x_max - pl.x_min) + crossings * 3000;
}

}  // namespace

Placement place_chains(const Tech& t, const Netlist& nl, const std::vector<Chain>& n, const std::vector<Chain>& p,
                       const PlaceOptions& opt) {
    const auto contacted = contacted_nets(nl);
    PlaceOptions o = opt;
    RowCandidate rows[2];
    for (int r = 0; r < 2; ++r) {
        const auto& chains = r == 0 ? n : p;
        const auto& given = r == 0 ? opt.n_region : opt.p_region;
        std::vector<int>& region = r == 0 ? o.n_region : o.p_region;
        region.clear();
        std::vector<Trail> trails;
        for (std::size_t k = 0; k < chains.size(); ++k) {
            if (chains[k].devices.empty()) continue;  // the regions follow the chains kept
            trails.push_back(orient(nl, chains[k].devices, chains[k].start));
            region.push_back(k < given.size() ? given[k] : 0);
        }
        std::vector<std::size_t> order(trails.size());
        for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
        rows[r] = row_from_trails(trails, order, std::vector<bool>(trails.size(), false), nl, contacted);
    }
    return place_rows(t, nl, rows[0], rows[1], o);
}

Placement place(const Tech& t, const Netlist& nl, const PlaceOptions& opt) {
    const auto contacted = contacted_nets(nl);
    const int seeds = opt.variants ? 9 : 1;
    const auto nc = row_candidates(nl, MosType::N, contacted, seeds);
    const auto pc = row_candidates(nl, MosType::P, contacted, seeds);
    if (nc.empty() && pc.empty()) throw Error(kErrArgument, nl.name + ": no devices to place");
    static const RowCandidate kEmpty;
    auto row = [&](const std::vector<RowCandidate>& v, std::size_t i) -> const RowCandidate& {
        return v.empty() ? kEmpty : v[i];
    };
    // Coordinate descent: the best NMOS order for the current PMOS order, then the other way,
    // until neither improves. Ties keep the earlier candidate, so the result is deterministic.
    std::size_t bn = 0, bp = 0;
    Placement best = place_rows(t, nl, row(nc, 0), row(pc, 0), opt);
    if (!opt.variants) return best;
    long best_cost = placement_cost(best);
    if (opt.matched) {
        // Rows with the same gate sequence: the best of them, before any other ordering.
        const auto pairs = matched_trails(nl, 2, 200000, 400);
        if (pairs.empty() && !nl.columns.empty())
            throw Error(kErrArgument, nl.name + ": 'columns': no NMOS and PMOS row take that gate sequence");
        bool any = false;
        std::vector<std::pair<long, Placement>> ranked;
        for (const auto& [tn, tp] : pairs) {
            std::vector<std::size_t> on(tn.size()), op(tp.size());
            for (std::size_t i = 0; i < on.size(); ++i) on[i] = i;
            for (std::size_t i = 0; i < op.size(); ++i) op[i] = i;
            const RowCandidate rn = row_from_trails(tn, on, std::vector<bool>(tn.size(), false), nl, contacted);
            const RowCandidate rp = row_from_trails(tp, op, std::vector<bool>(tp.size(), false), nl, contacted);
            Placement pl = place_rows(t, nl, rn, rp, opt);
            const long c = placement_cost(pl);
            if (std::getenv("CSR_DEBUG_PLACE")) {
                std::fprintf(stderr, "matched cost %ld:", c);
                for (const RowItem& e : pl.n) std::fprintf(stderr, " %s%s", e.kind == RowItem::Gate ? "/" : "", e.net.c_str());
                std::fprintf(stderr, "   P:");
                for (const RowItem& e : pl.p) std::fprintf(stderr, " %s%s", e.kind == RowItem::Gate ? "/" : "", e.net.c_str());
                std::fprintf(stderr, "\n");
            }
            ranked.push_back({c, std::move(pl)});
            any = true;
        }
        std::stable_sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
        if (any) {
            const std::size_t r = std::size_t(opt.rank) % ranked.size();
            best = std::move(ranked[r].second);
            best_cost = ranked[r].first;
        }
        best.matched_pairs = int(ranked.size());
        if (std::getenv("CSR_DEBUG_PLACE")) std::fprintf(stderr, "matched: %zu pairs, best cost %ld\n", pairs.size(), best_cost);
        return best;
    }
    for (int round = 0; round < 4; ++round) {
        bool improved = false;
        for (int side = 0; side < 2; ++side) {
            const auto& cands = side == 0 ? nc : pc;
            for (std::size_t k = 0; k < cands.size(); ++k) {
                const std::size_t tn = side == 0 ? k : bn, tp = side == 0 ? bp : k;
                if (tn == bn && tp == bp) continue;
                Placement pl = place_rows(t, nl, row(nc, tn), row(pc, tp), opt);
                const long c = placement_cost(pl);
                if (std::getenv("CSR_DEBUG_PLACE")) {
                    std::fprintf(stderr, "cand %zu/%zu cost %ld:", tn, tp, c);
                    for (const RowItem& e : pl.n) if (e.kind != RowItem::Gate) std::fprintf(stderr, " %s", e.net.c_str());
                    std::fprintf(stderr, "\n");
                }
                if (c < best_cost) {
                    best_cost = c;
                    best = std::move(pl);
                    bn = tn;
                    bp = tp;
                    improved = true;
                }
            }
        }
        if (!improved) break;
    }
    return best;
}

}  // namespace csr
