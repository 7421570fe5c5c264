#include "domino.hpp"

#include <algorithm>
#include <set>
#include <string>

namespace csr {
namespace {

bool joins(const Device& d, const std::string& a, const std::string& b) {
    return (d.src == a && d.drn == b) || (d.src == b && d.drn == a);
}

std::string other(const Device& d, const std::string& net) { return d.src == net ? d.drn : d.src; }

// Devices in `pool` (indices) chained greedily: each chain starts at a supply net where it can
// and takes the first unused device on its current net; deterministic.
std::vector<Chain> side_chains(const Netlist& nl, std::vector<int> pool) {
    std::vector<Chain> out;
    std::vector<bool> used(pool.size(), false);
    for (;;) {
        int first = -1;
        std::string start;
        for (std::size_t k = 0; k < pool.size() && first < 0; ++k) {
            if (used[k]) continue;
            const Device& d = nl.devices[std::size_t(pool[k])];
            if (is_supply(d.src) || is_supply(d.drn)) { first = int(k); start = is_supply(d.src) ? d.src : d.drn; }
        }
        for (std::size_t k = 0; k < pool.size() && first < 0; ++k)
            if (!used[k]) { first = int(k); start = nl.devices[std::size_t(pool[k])].src; }
        if (first < 0) break;
        Chain c{start, {}};
        std::string cur = start;
        for (int k = first; k >= 0;) {
            used[std::size_t(k)] = true;
            c.devices.push_back(pool[std::size_t(k)]);
            cur = other(nl.devices[std::size_t(pool[std::size_t(k)])], cur);
            k = -1;
            // Prefer a device that leaves the current net for a supply (a shared supply contact).
            for (int pass = 0; pass < 2 && k < 0; ++pass)
                for (std::size_t q = 0; q < pool.size() && k < 0; ++q) {
                    if (used[q]) continue;
                    const Device& d = nl.devices[std::size_t(pool[q])];
                    if ((d.src == cur || d.drn == cur) && (pass == 1 || is_supply(other(d, cur)))) k = int(q);
                }
        }
        out.push_back(c);
    }
    return out;
}

}  // namespace

int domino_arrangements() { return 4; }

bool domino_chains(const Netlist& nl, int k, std::vector<Chain>* n, std::vector<Chain>* p) {
    if (nl.dynamic.size() != 1) return false;
    const std::string& out = nl.dynamic[0].out;
    const std::string& clk = nl.dynamic[0].clk;
    const std::string& foot = nl.dynamic[0].foot;
    const std::string bot = foot.empty() ? "VSS" : foot;
    // The output inverter: a gate on the dynamic node driving a pin from VSS and VDD.
    std::string z;
    for (const Device& d : nl.devices)
        if (d.gate == out && d.type == MosType::N && (d.src == "VSS" || d.drn == "VSS") &&
            std::find(nl.pins.begin(), nl.pins.end(), other(d, "VSS")) != nl.pins.end())
            z = other(d, "VSS");
    if (z.empty()) return false;
    std::vector<int> pull, footer, inv_n, inv_p, to_dyn, side_n, side_p;
    for (std::size_t i = 0; i < nl.devices.size(); ++i) {
        const Device& d = nl.devices[i];
        const int di = int(i);
        if (d.type == MosType::N) {
            if (joins(d, out, bot) && d.gate != clk && d.gate != out) pull.push_back(di);
            else if (!foot.empty() && joins(d, foot, "VSS") && d.gate == clk) footer.push_back(di);
            else if (d.gate == out && joins(d, "VSS", z)) inv_n.push_back(di);
            else side_n.push_back(di);
        } else {
            if (joins(d, out, "VDD") && d.gate != out) to_dyn.push_back(di);
            else if (d.gate == out && joins(d, "VDD", z)) inv_p.push_back(di);
            else side_p.push_back(di);
        }
    }
    if (pull.size() < 2 || inv_n.empty() || inv_p.empty() || to_dyn.empty()) return false;
    // The precharge first among the devices between the dynamic node and VDD; arrangement bit 0
    // reverses their order.
    std::stable_sort(to_dyn.begin(), to_dyn.end(), [&](int a, int b) {
        return (nl.devices[std::size_t(a)].gate == clk) > (nl.devices[std::size_t(b)].gate == clk);
    });
    if (k & 1) std::reverse(to_dyn.begin(), to_dyn.end());
    const bool side_left = (k & 2) != 0;

    // NMOS: [a footer finger] bot /A0 dyn /A1 bot ... [the other footer fingers] VSS /dyn Z ...
    Chain main_n;
    std::string cur;
    std::size_t f_front = (!footer.empty() && footer.size() % 2 == 0) ? 1 : 0;
    if (f_front) { main_n.start = "VSS"; main_n.devices.push_back(footer[0]); cur = foot; }
    else { main_n.start = bot; cur = bot; }
    for (int di : pull) {
        main_n.devices.push_back(di);
        cur = other(nl.devices[std::size_t(di)], cur);
    }
    std::vector<Chain> nch;
    for (std::size_t q = f_front; q < footer.size(); ++q) {
        if (cur != foot && cur != "VSS") break;
        main_n.devices.push_back(footer[q]);
        cur = other(nl.devices[std::size_t(footer[q])], cur);
    }
    if (cur != "VSS") {  // an odd pull-down or footer left over: the inverter starts a chain of its own
        nch.push_back(main_n);
        main_n = Chain{"VSS", {}};
        cur = "VSS";
    }
    for (int di : inv_n) {
        main_n.devices.push_back(di);
        cur = other(nl.devices[std::size_t(di)], cur);
    }
    nch.push_back(main_n);
    // PMOS: the devices between the dynamic node and VDD alternate from a contact of the dynamic
    // node at the left (its Metal1 reaches the riser at the cell's left edge), `dyn /CLK VDD /Zk
    // dyn`, then the inverter's PMOS fingers from VDD (sharing it when the strip ends there).
    std::vector<Chain> pch;
    Chain main_p{out, {}};
    cur = out;
    for (int di : to_dyn) {
        main_p.devices.push_back(di);
        cur = other(nl.devices[std::size_t(di)], cur);
    }
    if (cur != "VDD") {
        pch.push_back(main_p);
        main_p = Chain{"VDD", {}};
        cur = "VDD";
    }
    for (int di : inv_p) {
        main_p.devices.push_back(di);
        cur = other(nl.devices[std::size_t(di)], cur);
    }
    pch.push_back(main_p);
    const auto sn = side_chains(nl, side_n), sp = side_chains(nl, side_p);
    if (side_left) {
        nch.insert(nch.begin(), sn.begin(), sn.end());
        pch.insert(pch.begin(), sp.begin(), sp.end());
    } else {
        nch.insert(nch.end(), sn.begin(), sn.end());
        pch.insert(pch.end(), sp.begin(), sp.end());
    }
    *n = nch;
    *p = pch;
    return true;
}

void spread_after_inverter(Placement& pl, const std::string& out, Coord d, Coord box_half) {
    Coord xi = 0;
    bool found = false;
    for (const GateColumn& gc : pl.columns)
        if (gc.n_item >= 0 && gc.p_item >= 0 && pl.n[std::size_t(gc.n_item)].net == out &&
            pl.p[std::size_t(gc.p_item)].net == out) { xi = gc.x; found = true; }
    if (!found) return;
    for (auto* items : {&pl.n, &pl.p})
        for (RowItem& e : *items)
            if (e.x > xi) e.x += d;
    for (GateColumn& gc : pl.columns)
        if (gc.x > xi) gc.x += d;
    for (auto* items : {&pl.n, &pl.p})
        for (const RowItem& e : *items)
            if (e.kind != RowItem::Gate) pl.x_max = std::max(pl.x_max, e.x + box_half);
}

}  // namespace csr
