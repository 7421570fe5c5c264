#include "domino.hpp"

#include <algorithm>
#include <functional>
#include <set>
#include <string>

namespace csr {
namespace {

bool joins(const Device& d, const std::string& a, const std::string& b) {
    return (d.src == a && d.drn == b) || (d.src == b && d.drn == a);
}

std::string other(const Device& d, const std::string& net) { return d.src == net ? d.drn : d.src; }

// Orderings of the devices in `pool` as chains: every permutation, each device joined to the
// chain before it when they share a net, else starting a new chain in either orientation;
// distinct rows only, fewest chains first (then in the order found), at most `keep`.
std::vector<std::vector<Chain>> side_candidates(const Netlist& nl, std::vector<int> pool, std::size_t keep) {
    if (pool.empty()) return {std::vector<Chain>{}};
    std::sort(pool.begin(), pool.end());
    std::set<std::string> seen;
    std::vector<std::pair<std::size_t, std::vector<Chain>>> all;  // (chains, rows) in the order found
    std::vector<Chain> cs;
    std::function<void(std::size_t, const std::string&)> extend = [&](std::size_t q, const std::string& cur) {
        if (q == pool.size()) {
            std::string key;
            for (const Chain& c : cs) {
                key += c.start;
                for (int di : c.devices) key += "," + std::to_string(di);
                key += "|";
            }
            if (seen.insert(key).second) all.push_back({cs.size(), cs});
            return;
        }
        const Device& d = nl.devices[std::size_t(pool[q])];
        if (!cs.empty() && (d.src == cur || d.drn == cur)) {
            cs.back().devices.push_back(pool[q]);
            extend(q + 1, other(d, cur));
            cs.back().devices.pop_back();
            return;
        }
        // A new chain from a supply first (its other end faces the next device), then the other way.
        const bool flip = is_supply(d.drn) && !is_supply(d.src);
        for (int o = 0; o < 2; ++o) {
            const std::string start = (o == 0) != flip ? d.src : d.drn;
            cs.push_back(Chain{start, {pool[q]}});
            extend(q + 1, other(d, start));
            cs.pop_back();
        }
    };
    do extend(0, std::string());
    while (std::next_permutation(pool.begin(), pool.end()));
    std::stable_sort(all.begin(), all.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    // The first `keep` of them, then the first `keep` of those whose new chains all start from a
    // supply where they can (more of them end at a supply beside the riser).
    std::vector<std::vector<Chain>> best, supply_first;
    for (std::size_t q = 0; q < all.size() && best.size() < keep; ++q) best.push_back(all[q].second);
    for (std::size_t q = 0; q < all.size() && supply_first.size() < keep; ++q) {
        bool ok = true;
        for (const Chain& c : all[q].second) {
            const Device& d = nl.devices[std::size_t(c.devices.front())];
            ok = ok && c.start == (is_supply(d.drn) && !is_supply(d.src) ? d.drn : d.src);
        }
        if (ok && std::find(best.begin(), best.end(), all[q].second) == best.end()) supply_first.push_back(all[q].second);
    }
    best.insert(best.end(), supply_first.begin(), supply_first.end());
    return best;
}

// The chain walked from its other end.
Chain reversed(const Netlist& nl, const Chain& c) {
    std::string cur = c.start;
    for (int di : c.devices) cur = other(nl.devices[std::size_t(di)], cur);
    return Chain{cur, std::vector<int>(c.devices.rbegin(), c.devices.rend())};
}

// The roles of a domino cell's devices (folded netlist indices).
struct Roles {
    std::string out, clk, foot, bot, z;
    std::vector<int> pull, footer, inv_n, inv_p, to_dyn, side_n, side_p;
};

bool classify(const Netlist& nl, Roles* r) {
    if (nl.dynamic.size() != 1) return false;
    r->out = nl.dynamic[0].out;
    r->clk = nl.dynamic[0].clk;
    r->foot = nl.dynamic[0].foot;
    r->bot = r->foot.empty() ? "VSS" : r->foot;
    // The output inverter: a gate on the dynamic node driving a pin from VSS and VDD.
    for (const Device& d : nl.devices)
        if (d.gate == r->out && d.type == MosType::N && (d.src == "VSS" || d.drn == "VSS") &&
            std::find(nl.pins.begin(), nl.pins.end(), other(d, "VSS")) != nl.pins.end())
            r->z = other(d, "VSS");
    if (r->z.empty()) return false;
    for (std::size_t i = 0; i < nl.devices.size(); ++i) {
        const Device& d = nl.devices[i];
        const int di = int(i);
        if (d.type == MosType::N) {
            if (joins(d, r->out, r->bot) && d.gate != r->clk && d.gate != r->out) r->pull.push_back(di);
            else if (!r->foot.empty() && joins(d, r->foot, "VSS") && d.gate == r->clk) r->footer.push_back(di);
            else if (d.gate == r->out && joins(d, "VSS", r->z)) r->inv_n.push_back(di);
            else r->side_n.push_back(di);
        } else {
            if (joins(d, r->out, "VDD") && d.gate != r->out) r->to_dyn.push_back(di);
            else if (d.gate == r->out && joins(d, "VDD", r->z)) r->inv_p.push_back(di);
            else r->side_p.push_back(di);
        }
    }
    return r->pull.size() >= 2 && !r->inv_n.empty() && !r->inv_p.empty() && !r->to_dyn.empty() &&
           r->side_n.size() <= 6 && r->side_p.size() <= 6;
}

constexpr std::size_t kSideKeep = 4;  // orderings of each row's other devices the arrangements try

}  // namespace

int domino_arrangements(const Netlist& nl) {
    Roles r;
    if (!classify(nl, &r)) return 0;
    return 2 * int(side_candidates(nl, r.side_n, kSideKeep).size() * side_candidates(nl, r.side_p, kSideKeep).size());
}

namespace {

}  // namespace

bool domino_chains(const Netlist& nl, int k, DominoRows* rows) {
    Roles roles;
    if (!classify(nl, &roles)) return false;
    const std::string &out = roles.out, &clk = roles.clk, &foot = roles.foot, &bot = roles.bot;
    const auto &pull = roles.pull, &footer = roles.footer, &inv_n = roles.inv_n, &inv_p = roles.inv_p;
    auto to_dyn = roles.to_dyn;
    // The precharge first among the devices between the dynamic node and VDD; arrangement bit 0
    // reverses their order.
    std::stable_sort(to_dyn.begin(), to_dyn.end(), [&](int a, int b) {
        return (nl.devices[std::size_t(a)].gate == clk) > (nl.devices[std::size_t(b)].gate == clk);
    });
    if (k & 1) std::reverse(to_dyn.begin(), to_dyn.end());
    // The other devices (the clock delay and keeper control of the ck and hs forms) form a block
    // left of the pull-down with the precharge and the keepers not gated by the output, the
    // dynamic node's riser between the block and the pull-down (a net from the block crossing to
    // the output's side would have to cross the riser); without them the riser runs at the left
    // edge and the precharge and keeper sit over the first inputs.
    const bool side_left = !roles.side_n.empty() || !roles.side_p.empty();
    auto walk = [&](Chain& c, std::string& cur, const std::vector<int>& devs) {
        for (int di : devs) {
            c.devices.push_back(di);
            cur = other(nl.devices[std::size_t(di)], cur);
        }
    };
    DominoRows r;
    // NMOS: bot /A0 dyn /A1 bot ... [the footer fingers] VSS /dyn Z.
    Chain main_n;
    std::string cur;
    // The footer's fingers all follow the pull-down (their clock gates side by side, under the
    // precharge); an even count leaves the strip on the footer node and the inverter starts a
    // chain of its own.
    const std::size_t f_front = 0;
    if (f_front) { main_n.start = "VSS"; main_n.devices.push_back(footer[0]); cur = foot; }
    else { main_n.start = bot; cur = bot; }
    walk(main_n, cur, pull);
    std::vector<Chain> nch;
    for (std::size_t q = f_front; q < footer.size(); ++q) {
        if (cur != foot && cur != "VSS") break;
        walk(main_n, cur, {footer[q]});
    }
    if (cur != "VSS") {  // an odd pull-down or footer left over: the inverter starts a chain of its own
        nch.push_back(main_n);
        main_n = Chain{"VSS", {}};
        cur = "VSS";
    }
    walk(main_n, cur, inv_n);
    nch.push_back(main_n);
    // PMOS: the devices between the dynamic node and VDD alternate from a contact of the dynamic
    // node, `dyn /CLK VDD /Zk dyn` (at the left its Metal1 reaches the riser at the cell's left
    // edge; in a left block, the riser at its right), then the inverter's PMOS fingers from VDD.
    // In a left block the devices between the dynamic node and VDD whose gate is the output stay
    // over the pull-down (the ck form's PK2: the output reaches it as the fl form's keeper).
    std::vector<int> pre_side, pre_main;
    for (int di : to_dyn) (side_left && nl.devices[std::size_t(di)].gate != roles.z ? pre_side : pre_main).push_back(di);
    Chain pre{out, {}};
    cur = out;
    walk(pre, cur, pre_side);
    if (cur != out) pre = reversed(nl, pre);  // the dynamic node next to the riser
    Chain main_p{out, {}};
    cur = out;
    walk(main_p, cur, pre_main);
    Chain inv{"VDD", {}};
    walk(inv, cur = "VDD", inv_p);
    // Arrangement bits 1 and up: the orderings of the other devices of each row.
    const auto cn = side_candidates(nl, roles.side_n, kSideKeep), cp = side_candidates(nl, roles.side_p, kSideKeep);
    const std::size_t idx = std::size_t(k >> 1);
    if (idx >= cn.size() * cp.size()) return false;
    auto sn = cn[idx % cn.size()], sp = cp[idx / cn.size()];
    // The main PMOS strip shares VDD with the inverter when it ends there.
    std::string end = out;
    for (int di : main_p.devices) end = other(nl.devices[std::size_t(di)], end);
    std::vector<Chain> main_rows;
    if (main_p.devices.empty()) main_rows = {inv};
    else if (end == "VDD") {
        for (int di : inv.devices) main_p.devices.push_back(di);
        main_rows = {main_p};
    } else {
        main_rows = {main_p, inv};
    }
    if (side_left) {
        // The left block's chains end at a supply (short strips beside the riser), the precharge
        // and keepers' strip at the dynamic node.
        for (Chain& c : sn) c = reversed(nl, c);
        for (Chain& c : sp) c = reversed(nl, c);
        for (const Chain& c : sn) { r.n.push_back(c); r.n_region.push_back(0); }
        for (const Chain& c : nch) { r.n.push_back(c); r.n_region.push_back(1); }
        for (const Chain& c : sp) { r.p.push_back(c); r.p_region.push_back(0); }
        if (!pre.devices.empty()) { r.p.push_back(pre); r.p_region.push_back(0); }
        for (const Chain& c : main_rows) { r.p.push_back(c); r.p_region.push_back(1); }
    } else {
        r.n = nch;
        r.n.insert(r.n.end(), sn.begin(), sn.end());
        r.p = main_rows;
        r.p.insert(r.p.end(), sp.begin(), sp.end());
    }
    r.riser_left = !side_left;
    *rows = r;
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
