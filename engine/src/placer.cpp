#include "placer.hpp"

#include <algorithm>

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
                                          const std::set<std::string>* contacted) {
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
        std::size_t start = 0;
        int best = -1;
        for (std::size_t v = 0; v < boost::num_vertices(g); ++v) {
            if (comp[v] != c) continue;
            const int score = int(boost::degree(v, g)) * 2 + (contacted && contacted->count(names[v]) ? 1 : 0);
            if (score > best) { best = score; start = v; }
        }
        // Hierholzer; popping yields the circuit backwards as (vertex, edge arrived by).
        std::vector<std::pair<std::size_t, int>> stack{{start, -1}}, circ;
        while (!stack.empty()) {
            const std::size_t v = stack.back().first;
            int next = -1;
            std::size_t to = v;
            for (auto [ei, ee] = boost::out_edges(v, g); ei != ee; ++ei) {
                const int e = eindex[*ei];
                if (!used[std::size_t(e)]) { next = e; to = boost::target(*ei, g); break; }
            }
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

std::vector<RowItem> row_items(const Netlist& nl, MosType type, const std::set<std::string>& contacted,
                               int* breaks, int* shared) {
    std::vector<RowItem> items;
    std::vector<std::string> starts;
    auto raw = euler_chains(nl, type, &starts, &contacted);
    // Longest chains first keeps the big diffusion together; deterministic.
    std::vector<std::size_t> order(raw.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return raw[a].size() > raw[b].size(); });
    *breaks = raw.empty() ? 0 : int(raw.size()) - 1;
    for (std::size_t ci = 0; ci < order.size(); ++ci) {
        Trail t = orient(nl, raw[order[ci]], starts[order[ci]]);
        for (std::size_t k = 0; k < t.dev.size(); ++k) {
            RowItem s;
            s.chain = int(ci);
            s.net = t.nets[k];
            s.kind = (k == 0 || contacted.count(s.net)) ? RowItem::Contact : RowItem::Junction;
            if (k > 0 && s.kind == RowItem::Contact) ++*shared;
            items.push_back(s);
            RowItem g;
            g.kind = RowItem::Gate;
            g.chain = int(ci);
            g.device = t.dev[k];
            g.net = nl.devices[std::size_t(t.dev[k])].gate;
            items.push_back(g);
        }
        RowItem e;
        e.chain = int(ci);
        e.net = t.nets.back();
        e.kind = RowItem::Contact;
        items.push_back(e);
    }
    return items;
}

// Order-preserving pairing of NMOS and PMOS gates (sequence alignment): same gate net scores 3
// (one continuous poly), different nets 1 (split poly, when allowed), unpaired 0.
std::vector<std::pair<int, int>> align(const std::vector<RowItem>& n, const std::vector<RowItem>& p, bool split) {
    std::vector<int> gn, gp;
    for (std::size_t i = 0; i < n.size(); ++i) if (n[i].kind == RowItem::Gate) gn.push_back(int(i));
    for (std::size_t i = 0; i < p.size(); ++i) if (p[i].kind == RowItem::Gate) gp.push_back(int(i));
    const std::size_t A = gn.size(), B = gp.size();
    std::vector<std::vector<int>> dp(A + 1, std::vector<int>(B + 1, 0));
    auto score = [&](std::size_t i, std::size_t j) {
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
        if (i < A && j < B && score(i, j) > 0 && dp[i][j] == dp[i + 1][j + 1] + score(i, j)) {
            cols.push_back({gn[i++], gp[j++]});
        } else if (i < A && (j == B || dp[i][j] == dp[i + 1][j])) {
            cols.push_back({gn[i++], -1});
        } else {
            cols.push_back({-1, gp[j++]});
        }
    }
    return cols;
}

}  // namespace

Placement place(const Tech& t, const Netlist& nl, const PlaceOptions& opt) {
    Placement pl;
    pl.folded = nl;
    const auto contacted = contacted_nets(nl);
    pl.n = row_items(nl, MosType::N, contacted, &pl.n_breaks, &pl.shared_contacts);
    pl.p = row_items(nl, MosType::P, contacted, &pl.p_breaks, &pl.shared_contacts);
    const auto cols = align(pl.n, pl.p, opt.split_columns);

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

}  // namespace csr
