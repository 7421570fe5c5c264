#include "router.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <queue>

#include "error.hpp"

namespace csr {
namespace {

// Grid steps two different-net shapes need between their centres: (half_a + half_b + space)/pitch.
int steps(Coord half_a, Coord half_b, Coord space, Coord pitch) {
    return int((half_a + half_b + space + pitch - 1) / pitch);
}

constexpr int kHard = -1;

}  // namespace

GridRouter::GridRouter(const Tech& t, Coord x0, Coord y0, int nx, int ny, const RouterOptions& opt)
    : x0_(x0), y0_(y0), pitch_(opt.pitch), nx_(nx), ny_(ny), opt_(opt) {
    // Layer 1 and the via between it and Metal1: Metal2 and Via1, or GatPoly and Cont.
    const bool poly = opt.poly;
    const Coord m1h = t["m1.width"] / 2, m2h = (poly ? t["gat.width"] : t["m2.width"]) / 2;
    const Coord vh = (poly ? t["cnt.size"] : t["v1.size"]) / 2;
    const Coord s1 = poly ? t["gat.space"] : t["m2.space"], s1_wide = poly ? t["gat.space"] : t["m2.space_wide"];
    const Coord vspace = poly ? t["cnt.space"] : t["v1.space"];
    // Via landing pads: enclosure across, end cap along the (vertical) wire. A Cont takes Metal1
    // with no enclosure across and the end cap along, and GatPoly around it on all sides.
    const Coord m1_lx = vh + (poly ? 0 : t["v1.m1_enc"]), m1_ly = vh + (poly ? t["m1.cnt_endcap"] : t["v1.m1_endcap"]);
    const Coord m2_lx = vh + (poly ? t["cnt.poly_enc"] : t["m2.v1_enc"]);
    const Coord m2_ly = vh + (poly ? t["cnt.poly_enc"] : t["m2.v1_endcap"]);
    via_half_ = vh;
    land_x_[0] = m1_lx; land_y_[0] = m1_ly; land_x_[1] = m2_lx; land_y_[1] = m2_ly;
    space_[0] = t["m1.space"]; space_[1] = s1;
    // A node may not lie within halo_ steps of another net's node (wire squares), nor within the
    // via reach of another net's via (its landing pads are larger than a wire).
    halo_[0] = steps(m1h, m1h, t["m1.space"], pitch_) - 1;
    halo_[1] = steps(m2h, m2h, s1, pitch_) - 1;
    wide_halo_[0] = steps(m1h, m1h, t["m1.space_wide"], pitch_) - 1;
    wide_halo_[1] = steps(m2h, m2h, s1_wide, pitch_) - 1;
    via_hx_[0] = steps(m1_lx, m1h, t["m1.space"], pitch_) - 1;
    via_hy_[0] = steps(m1_ly, m1h, t["m1.space"], pitch_) - 1;
    via_hx_[1] = steps(m2_lx, m2h, s1, pitch_) - 1;
    via_hy_[1] = steps(m2_ly, m2h, s1, pitch_) - 1;
    // Two vias (any nets): cut space, and their landing pads on both layers.
    via_via_x_ = std::max({steps(vh, vh, vspace, pitch_), steps(m1_lx, m1_lx, t["m1.space"], pitch_),
                           steps(m2_lx, m2_lx, s1, pitch_)}) - 1;
    via_via_y_ = std::max({steps(vh, vh, vspace, pitch_), steps(m1_ly, m1_ly, t["m1.space"], pitch_),
                           steps(m2_ly, m2_ly, s1, pitch_)}) - 1;
    owner_.assign(std::size_t(2 * nx_ * ny_), -1);
    hist_.assign(owner_.size(), 0);
    fixed_.assign(owner_.size(), false);
    virtual_.assign(owner_.size(), false);
    only_.assign(owner_.size(), -1);
    via_.assign(std::size_t(nx_ * ny_), -1);
    near_wire_.assign(owner_.size(), {});
    near_wide_.assign(owner_.size(), {});
    near_land_.assign(owner_.size(), {});
    near_fixed_.assign(owner_.size(), {});
    near_cut_.assign(std::size_t(nx_ * ny_), {});
    via_block_.assign(std::size_t(nx_ * ny_), false);
    half_[0] = m1h;
    half_[1] = m2h;
    m1_area_ = t["m1.area"];
    m2_area_ = poly ? t["gat.area"] : t["m2.area"];
}

int GridRouter::net_id(const std::string& name) {
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name) return int(i);
    names_.push_back(name);
    terms_.emplace_back();
    orig_terms_.emplace_back();
    return int(names_.size()) - 1;
}

void GridRouter::bump(Near& v, int net, int d) {
    for (auto it = v.begin(); it != v.end(); ++it)
        if (it->first == net) {
            it->second += d;
            if (it->second == 0) v.erase(it);
            return;
        }
    if (d > 0) v.push_back({net, d});
}

bool GridRouter::only_mine(const Near& v, int net) {
    for (const auto& e : v)
        if (e.first != net) return false;
    return true;
}

void GridRouter::spread(std::vector<Near>& map, int l, int i, int j, int rx, int ry, int net, int d) {
    const bool per_layer = map.size() == owner_.size();
    for (int a = std::max(0, i - rx); a <= std::min(nx_ - 1, i + rx); ++a)
        for (int b = std::max(0, j - ry); b <= std::min(ny_ - 1, j + ry); ++b)
            bump(map[per_layer ? idx(l, a, b) : std::size_t(a * ny_ + b)], net, d);
}

void GridRouter::set_owner(int l, int i, int j, int net) {
    const std::size_t k = idx(l, i, j);
    const int old = owner_[k];
    if (old == net) return;
    if (old >= 0) {
        spread(near_wire_, l, i, j, halo_[l], halo_[l], old, -1);
        spread(near_wide_, l, i, j, via_hx_[l], via_hy_[l], old, -1);
    }
    owner_[k] = net;
    if (net >= 0) {
        spread(near_wire_, l, i, j, halo_[l], halo_[l], net, 1);
        spread(near_wide_, l, i, j, via_hx_[l], via_hy_[l], net, 1);
    }
}

void GridRouter::set_via(int i, int j, int net) {
    int& v = via_[std::size_t(i * ny_ + j)];
    if (v == net) return;
    for (int l = 0; l < 2; ++l) {
        if (v >= 0) spread(near_land_, l, i, j, via_hx_[l], via_hy_[l], v, -1);
        if (net >= 0) spread(near_land_, l, i, j, via_hx_[l], via_hy_[l], net, 1);
    }
    if (v >= 0) spread(near_cut_, 0, i, j, via_via_x_, via_via_y_, 0, -1);
    if (net >= 0) spread(near_cut_, 0, i, j, via_via_x_, via_via_y_, 0, 1);
    v = net;
}

void GridRouter::add_terminal(const std::string& net, const std::vector<RouteNode>& nodes, bool is_virtual) {
    const int n = net_id(net);
    if (std::getenv("CSR_DEBUG_ROUTER")) {
        std::fprintf(stderr, "terminal %s:", net.c_str());
        for (const RouteNode& r : nodes) std::fprintf(stderr, " (%d,%d,%d)", r.layer, r.i, r.j);
        std::fprintf(stderr, "\n");
    }
    std::vector<RouteNode> group;
    for (const RouteNode& r : nodes) {
        if (!inside(r.i, r.j)) continue;
        const std::size_t k = idx(r.layer, r.i, r.j);
        if (owner_[k] >= 0 && owner_[k] != n)
            throw Error(kErrInternal, "router: terminals of nets '" + names_[std::size_t(owner_[k])] + "' and '" +
                                          net + "' overlap");
        set_owner(r.layer, r.i, r.j, n);
        fixed_[k] = true;
        spread(near_fixed_, r.layer, r.i, r.j, halo_[r.layer], halo_[r.layer], n, 1);
        virtual_[k] = is_virtual;
        group.push_back(r);
    }
    if (group.empty()) throw Error(kErrInternal, "router: terminal of net '" + net + "' lies outside the grid");
    terms_[std::size_t(n)].push_back(group);
    orig_terms_[std::size_t(n)].push_back(group);
}

void GridRouter::block(int layer, int i, int j, int only_net) {
    if (!inside(i, j)) return;
    int& o = only_[idx(layer, i, j)];
    if (only_net < 0 || (o >= 0 && o != only_net)) o = -2;
    else if (o == -1) o = only_net;
}

// Number of other nets violating a node for `net`; with `who`, collects routed (rippable) ones.
// Returns kHard when the node cannot be used at all (blocked, or a terminal of another net near).
int GridRouter::conflicts(int net, int l, int i, int j, std::vector<int>* who) const {
    const std::size_t k = idx(l, i, j);
    const int only = only_[k];
    if (only == -2 || (only >= 0 && only != net)) return kHard;
    if (owner_[k] >= 0 && owner_[k] != net && fixed_[k]) return kHard;
    if (!only_mine(near_fixed_[k], net)) return kHard;
    int found = 0;
    for (const Near* m : {&near_wire_[k], &near_land_[k]})
        for (const auto& e : *m)
            if (e.first != net) {
                found += e.second;
                if (who) who->push_back(e.first);
            }
    return found;
}

bool GridRouter::legal(int net, int l, int i, int j) const { return conflicts(net, l, i, j, nullptr) == 0; }

bool GridRouter::legal_via(int net, int i, int j) const {
    if (via_block_[std::size_t(i * ny_ + j)]) return false;
    if (!legal(net, 0, i, j) || !legal(net, 1, i, j)) return false;
    // The landing pads reach farther than a wire: no other net's wire within their reach, and
    // no other cut (any net) within the via-to-via distance.
    for (int l = 0; l < 2; ++l)
        if (!only_mine(near_wide_[idx(l, i, j)], net)) return false;
    const int own = via_[std::size_t(i * ny_ + j)] >= 0 ? 1 : 0;
    const Near& c = near_cut_[std::size_t(i * ny_ + j)];
    return c.empty() || c.front().second <= own;
}

// One search from the net's tree to another of its terminals. A path whose own vias come too
// close to each other (the search checks each via only against vias already placed) is searched
// again without the later of the two via sites.
bool GridRouter::connect(int net, bool soft, std::vector<int>* victims) {
    std::vector<std::size_t> banned;
    for (int attempt = 0; attempt < 12; ++attempt) {
        const int r = connect_once(net, soft, victims, &banned);
        if (r >= 0) return r == 1;
    }
    return false;
}

// 1: connected, 0: no path, -1: retry (a via site was added to `banned`).
int GridRouter::connect_once(int net, bool soft, std::vector<int>* victims, std::vector<std::size_t>* banned) {
    auto& groups = terms_[std::size_t(net)];
    const std::size_t N = owner_.size();
    // Which group each terminal node belongs to; group 0 is the tree (with the net's routed nodes).
    std::vector<int> group_of(N, -1);
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (const RouteNode& r : groups[g]) group_of[idx(r.layer, r.i, r.j)] = int(g);
    for (std::size_t k = 0; k < N; ++k)
        if (owner_[k] == net && group_of[k] < 0) group_of[k] = 0;

    // A*: the heuristic is the grid distance to the nearest other terminal's bounding box.
    struct BBox { int i0, j0, i1, j1; };
    std::vector<BBox> boxes;
    for (std::size_t g = 1; g < groups.size(); ++g) {
        BBox bb{nx_, ny_, -1, -1};
        for (const RouteNode& r : groups[g]) {
            bb.i0 = std::min(bb.i0, r.i); bb.j0 = std::min(bb.j0, r.j);
            bb.i1 = std::max(bb.i1, r.i); bb.j1 = std::max(bb.j1, r.j);
        }
        boxes.push_back(bb);
    }
    // On GatPoly (the Metal1-only mode) a step costs less than on Metal1: gate nets keep to poly
    // and leave Metal1 to the nets that cross the channel.
    const long kStep[2] = {10, opt_.poly ? 8 : 14}, kVia = 60, kBend = 25, kSoft = 5000, kM2Across = 120;
    auto heur = [&](int i, int j) {
        long best = std::numeric_limits<long>::max();
        for (const BBox& bb : boxes) {
            const long di = i < bb.i0 ? bb.i0 - i : (i > bb.i1 ? i - bb.i1 : 0);
            const long dj = j < bb.j0 ? bb.j0 - j : (j > bb.j1 ? j - bb.j1 : 0);
            best = std::min(best, di + dj);
        }
        return best * kStep[0];
    };
    // Search states are (node, direction of arrival): 0..3 planar, 4 = start or via. A change of
    // direction costs kBend, which keeps wires straight (staircases leave notches to fill).
    const std::size_t S = N * 5;
    const long kInf = std::numeric_limits<long>::max();
    // Search buffers are kept between searches; only the entries a search touched are reset.
    if (dist_.size() != S) { dist_.assign(S, kInf); prev_.assign(S, -1); done_.assign(S, 0); }
    auto& dist = dist_;
    auto& prev = prev_;
    auto& done = done_;
    std::vector<std::size_t>& touched = touched_;
    struct Reset {
        std::vector<std::size_t>& t; std::vector<long>& d; std::vector<long>& p; std::vector<char>& o;
        ~Reset() { for (std::size_t k : t) { d[k] = std::numeric_limits<long>::max(); p[k] = -1; o[k] = 0; } t.clear(); }
    } reset{touched, dist, prev, done};
    using QE = std::pair<long, std::size_t>;
    std::priority_queue<QE, std::vector<QE>, std::greater<QE>> pq;
    auto node_lij = [&](std::size_t k, int* l, int* i, int* j) {
        *l = int(k / std::size_t(nx_ * ny_));
        *i = int((k / std::size_t(ny_)) % std::size_t(nx_));
        *j = int(k % std::size_t(ny_));
    };
    for (std::size_t k = 0; k < N; ++k)
        if (group_of[k] == 0) {
            int l, i, j;
            node_lij(k, &l, &i, &j);
            dist[k * 5 + 4] = 0;
            touched.push_back(k * 5 + 4);
            pq.push({heur(i, j), k * 5 + 4});
        }
    auto cost_of = [&](int l, int i, int j, bool is_via) -> long {
        const std::size_t k = idx(l, i, j);
        if (is_via && std::find(banned->begin(), banned->end(), std::size_t(i * ny_ + j)) != banned->end()) return -1;
        if (group_of[k] > 0) return is_via && !legal_via(net, i, j) ? -1 : 0;  // reaching another terminal
        int c = conflicts(net, l, i, j, nullptr);
        if (c == kHard) return -1;
        const long h = hist_[k] * kHist;
        if (is_via && !legal_via(net, i, j)) {
            if (!soft) return -1;
            c += 1;
        }
        if (c > 0 && !soft) return -1;
        return c * kSoft + h;
    };
    std::size_t hit = S;
    while (!pq.empty()) {
        const std::size_t st = pq.top().second;
        pq.pop();
        if (done[st]) continue;
        done[st] = 1;
        const std::size_t k = st / 5;
        const int dir = int(st % 5);
        if (group_of[k] > 0) { hit = st; break; }
        int l, i, j;
        node_lij(k, &l, &i, &j);
        const int moves[5][3] = {{l, i + 1, j}, {l, i - 1, j}, {l, i, j + 1}, {l, i, j - 1}, {1 - l, i, j}};
        for (int m = 0; m < 5; ++m) {
            const int ml = moves[m][0], mi = moves[m][1], mj = moves[m][2];
            if (!inside(mi, mj)) continue;
            // Metal2 prefers the vertical, as the block's Metal2 tracks run: across costs more.
            const long across = (ml == 1 && m < 2 && !opt_.poly) ? kM2Across : 0;
            const bool is_via = m == 4;
            const long c = cost_of(ml, mi, mj, is_via);
            if (c < 0) continue;
            const std::size_t nk = idx(ml, mi, mj), ns = nk * 5 + std::size_t(m);
            const long bend = (!is_via && dir != 4 && dir != m) ? kBend : 0;
            const long nd = dist[st] + c + bend + across + (is_via ? kVia : kStep[ml]);
            if (nd < dist[ns]) {
                if (dist[ns] == kInf) touched.push_back(ns);
                dist[ns] = nd;
                prev[ns] = long(st);
                pq.push({nd + heur(mi, mj), ns});
            }
        }
    }
    if (hit == S) return 0;
    // The path's own vias must keep the via-to-via distance from each other.
    {
        std::vector<std::pair<int, int>> vias;
        for (std::size_t s2 = hit; prev[s2] >= 0; s2 = std::size_t(prev[s2])) {
            int l, i, j, pl, pi, pj;
            node_lij(s2 / 5, &l, &i, &j);
            node_lij(std::size_t(prev[s2]) / 5, &pl, &pi, &pj);
            if (l == pl) continue;
            for (const auto& v : vias)
                if ((v.first != i || v.second != j) && std::abs(v.first - i) <= via_via_x_ && std::abs(v.second - j) <= via_via_y_) {
                    banned->push_back(std::size_t(i * ny_ + j));
                    return -1;
                }
            vias.push_back({i, j});
        }
    }
    // Walk back, claim the path, note vias and victims; in a soft search the contested nodes
    // gain history cost, so that the nets ripped for it avoid them next time (PathFinder).
    const int g = group_of[hit / 5];
    std::size_t st = hit;
    while (prev[st] >= 0) {
        const std::size_t ps = std::size_t(prev[st]);
        const std::size_t k = st / 5;
        int l, i, j, pl, pi, pj;
        node_lij(k, &l, &i, &j);
        node_lij(ps / 5, &pl, &pi, &pj);
        if (soft && victims) {
            const std::size_t before = victims->size();
            conflicts(net, l, i, j, victims);
            if (victims->size() > before) ++hist_[k];
            if (l != pl)
                for (int ll = 0; ll < 2; ++ll)
                    for (const auto& e : near_wide_[idx(ll, i, j)])
                        if (e.first != net) victims->push_back(e.first);
        }
        if (owner_[k] < 0) set_owner(l, i, j, net);
        if (l != pl) {
            // The via's landing pads reach past its node: the nodes beside it along the pads'
            // long side join the net on both layers (so gap filling and spacing see them).
            set_via(i, j, net);
            for (int ll = 0; ll < 2; ++ll)
                for (int dj = -1; dj <= 1; ++dj)
                    if (inside(i, j + dj) && owner_[idx(ll, i, j + dj)] < 0 && only_[idx(ll, i, j + dj)] != -2 &&
                        (only_[idx(ll, i, j + dj)] < 0 || only_[idx(ll, i, j + dj)] == net))
                        set_owner(ll, i, j + dj, net);
        }
        st = ps;
    }
    // The reached terminal joins the tree.
    if (g > 0) {
        for (const RouteNode& r : groups[std::size_t(g)]) groups[0].push_back(r);
        groups.erase(groups.begin() + g);
    }
    return 1;
}

bool GridRouter::route_net(int net, bool soft, std::vector<int>* victims) {
    while (terms_[std::size_t(net)].size() > 1)
        if (!connect(net, soft, victims)) return false;
    return true;
}

void GridRouter::rip(int net) {
    for (int l = 0; l < 2; ++l)
        for (int i = 0; i < nx_; ++i)
            for (int j = 0; j < ny_; ++j)
                if (owner_[idx(l, i, j)] == net && !fixed_[idx(l, i, j)]) set_owner(l, i, j, -1);
    for (int i = 0; i < nx_; ++i)
        for (int j = 0; j < ny_; ++j)
            if (via_[std::size_t(i * ny_ + j)] == net) set_via(i, j, -1);
}

int GridRouter::occupancy(int net, int l, int i, int j, std::vector<int>* who) const {
    if (owner_[idx(l, i, j)] == net) return virtual_[idx(l, i, j)] ? -1 : 0;
    const int c = conflicts(net, l, i, j, who);
    return c == kHard ? -1 : c;
}

void GridRouter::rip_up(int net) {
    rip(net);
    terms_[std::size_t(net)] = orig_terms_[std::size_t(net)];
}

int GridRouter::via_count() const {
    int n = 0;
    for (int v : via_) n += v >= 0 ? 1 : 0;
    return n;
}

void GridRouter::route() {
    // Terminal groups as given, kept to restore a net that is ripped up.
    const auto& original = orig_terms_;
    std::vector<int> order;
    for (int n = 0; n < nets(); ++n)
        if (terms_[std::size_t(n)].size() > 1) order.push_back(n);
    // Nets with more terminals first: they are the hardest to fit.
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
        return terms_[std::size_t(a)].size() > terms_[std::size_t(b)].size();
    });
    if (opt_.reverse_order) std::reverse(order.begin(), order.end());
    if (!opt_.first_net.empty())
        std::stable_partition(order.begin(), order.end(), [&](int n) { return names_[std::size_t(n)] == opt_.first_net; });
    std::vector<int> queue(order.rbegin(), order.rend());
    const int ripups_before = ripups_;  // each call has the full rip-up budget
    while (!queue.empty()) {
        const int net = queue.back();
        queue.pop_back();
        auto saved = terms_[std::size_t(net)];
        if (route_net(net, false, nullptr)) continue;
        if (std::getenv("CSR_DEBUG_MAP")) {
            std::fprintf(stderr, "fail %s, %zu groups left:", names_[std::size_t(net)].c_str(), terms_[std::size_t(net)].size());
            for (const auto& g : terms_[std::size_t(net)]) std::fprintf(stderr, " (%d,%d)", g[0].i, g[0].j);
            std::fprintf(stderr, "\n");
            dump();
        }
        // Rip-up: route through the others with a penalty, remove the nets in the way, requeue them.
        rip(net);
        terms_[std::size_t(net)] = original[std::size_t(net)];
        std::vector<int> victims;
        if (!route_net(net, true, &victims))
            throw Error(kErrArgument, "router: net '" + names_[std::size_t(net)] +
                                          "' cannot be routed (no legal path on Metal1/" + (opt_.poly ? "GatPoly" : "Metal2") + " after " +
                                          std::to_string(ripups_) + " rip-ups)");
        // The bound by count that ends every routing: rip-ups per call of route().
        if (++ripups_ - ripups_before > opt_.max_ripups)
            throw Error(kErrArgument, "router: net '" + names_[std::size_t(net)] +
                                          "' cannot be routed (rip-up limit of " + std::to_string(opt_.max_ripups) +
                                          " reached)");
        std::sort(victims.begin(), victims.end());
        victims.erase(std::unique(victims.begin(), victims.end()), victims.end());
        rip(net);
        terms_[std::size_t(net)] = original[std::size_t(net)];
        for (int v : victims) {
            rip(v);
            terms_[std::size_t(v)] = original[std::size_t(v)];
        }
        if (!route_net(net, false, nullptr))
            throw Error(kErrArgument, "router: net '" + names_[std::size_t(net)] + "' cannot be routed");
        for (int v : victims) queue.insert(queue.begin(), v);
    }
    // A path may go up and down again within a few steps: its two cuts would be too close (the
    // search checks each via against the vias already placed, not against its own path).
    for (int i = 0; i < nx_; ++i)
        for (int j = 0; j < ny_; ++j) {
            const int v = via_[std::size_t(i * ny_ + j)];
            if (v < 0) continue;
            for (int di = 0; di <= via_via_x_; ++di)
                for (int dj = -via_via_y_; dj <= via_via_y_; ++dj)
                    if ((di > 0 || dj > 0) && inside(i + di, j + dj) && via_[std::size_t((i + di) * ny_ + j + dj)] >= 0)
                        throw Error(kErrArgument, "router: net '" + names_[std::size_t(v)] + "' has two vias too close");
        }
    for (int n = 0; n < nets(); ++n) fix_area(n);
    for (int n = 0; n < nets(); ++n) fill_gaps(n);
    if (std::getenv("CSR_DEBUG_MAP")) dump();
}

// Two nodes of one net closer than the halo but not merged would leave a notch narrower than the
// spacing rule: fill the rectangle between them where the halo allows it.
// Whether two nodes of a net leave no notch between their squares (no fill needed). Facing
// nodes (offset along one axis, at most a step across) need a node of the net in the gap on one
// of their lines; diagonal ones need a path of the net inside their bounding box (their corners
// then meet at inner corners, which the spacing rules do not flag).
bool GridRouter::covered_between(int net, int l, std::pair<int, int> a, std::pair<int, int> b) const {
    auto mine = [&](int i, int j) { return owner_[idx(l, i, j)] == net; };
    const int di = std::abs(a.first - b.first), dj = std::abs(a.second - b.second);
    if (dj <= 1 || di <= 1) {
        const bool along_i = dj <= 1;  // facing across vertical edges
        const int lo = along_i ? std::min(a.first, b.first) : std::min(a.second, b.second);
        const int hi = along_i ? std::max(a.first, b.first) : std::max(a.second, b.second);
        for (int c = lo + 1; c < hi; ++c) {
            const bool filled = along_i ? (mine(c, a.second) || mine(c, b.second)) : (mine(a.first, c) || mine(b.first, c));
            if (!filled) return false;
        }
        return true;
    }
    // Diagonal: flood inside the bounding box from a, looking for b.
    const int i0 = std::min(a.first, b.first), i1 = std::max(a.first, b.first);
    const int j0 = std::min(a.second, b.second), j1 = std::max(a.second, b.second);
    std::vector<std::pair<int, int>> todo{a};
    std::vector<bool> seen(std::size_t((i1 - i0 + 1) * (j1 - j0 + 1)), false);
    seen[std::size_t((a.first - i0) * (j1 - j0 + 1) + a.second - j0)] = true;
    while (!todo.empty()) {
        auto [i, j] = todo.back();
        todo.pop_back();
        if (i == b.first && j == b.second) return true;
        const int nb[4][2] = {{i + 1, j}, {i - 1, j}, {i, j + 1}, {i, j - 1}};
        for (auto& q : nb) {
            if (q[0] < i0 || q[0] > i1 || q[1] < j0 || q[1] > j1 || !mine(q[0], q[1])) continue;
            const std::size_t k = std::size_t((q[0] - i0) * (j1 - j0 + 1) + q[1] - j0);
            if (!seen[k]) { seen[k] = true; todo.push_back({q[0], q[1]}); }
        }
    }
    return false;
}

void GridRouter::fill_gaps(int net) {
    // Repeated until nothing changes: a fill can bring new nodes close to old ones.
    for (bool changed = true; changed;) {
    changed = false;
    for (int l = 0; l < 2; ++l) {
        const int h = halo_[l];
        std::vector<std::pair<int, int>> nodes;
        for (int i = 0; i < nx_; ++i)
            for (int j = 0; j < ny_; ++j)
                if (owner_[idx(l, i, j)] == net && !virtual_[idx(l, i, j)]) nodes.push_back({i, j});
        for (std::size_t a = 0; a < nodes.size(); ++a)
            for (std::size_t b = a + 1; b < nodes.size(); ++b) {
                const int di = std::abs(nodes[a].first - nodes[b].first), dj = std::abs(nodes[a].second - nodes[b].second);
                if (std::max(di, dj) > h || std::max(di, dj) <= 1) continue;
                if (covered_between(net, l, nodes[a], nodes[b])) continue;  // joined directly: no notch
                const int i0 = std::min(nodes[a].first, nodes[b].first), i1 = std::max(nodes[a].first, nodes[b].first);
                const int j0 = std::min(nodes[a].second, nodes[b].second), j1 = std::max(nodes[a].second, nodes[b].second);
                bool ok = true;
                for (int i = i0; i <= i1 && ok; ++i)
                    for (int j = j0; j <= j1 && ok; ++j)
                        ok = owner_[idx(l, i, j)] == net || (owner_[idx(l, i, j)] < 0 && legal(net, l, i, j));
                // A fill two steps or more in both directions makes metal wider than the layer's
                // wide-line threshold (M1 0.3 um at 330 nm; M2 0.39 um at 455 nm, so 370 nm is
                // conservative): other nets keep the wide-line spacing from it.
                if (ok && i1 - i0 >= 2 && j1 - j0 >= 2) {
                    const int w = wide_halo_[l];
                    for (int i = std::max(0, i0 - w); i <= std::min(nx_ - 1, i1 + w) && ok; ++i)
                        for (int j = std::max(0, j0 - w); j <= std::min(ny_ - 1, j1 + w) && ok; ++j) {
                            const int o = owner_[idx(l, i, j)];
                            ok = o < 0 || o == net;
                        }
                }
                if (!ok) continue;
                for (int i = i0; i <= i1; ++i)
                    for (int j = j0; j <= j1; ++j)
                        if (owner_[idx(l, i, j)] != net) {
                            set_owner(l, i, j, net);
                            changed = true;
                        }
            }
    }
    }
}

// Each connected piece of metal must reach the layer's minimum area: grow short pieces along
// their length where the grid is free.
void GridRouter::fix_area(int net) {
    for (int l = 0; l < 2; ++l) {
        const long min_area = l == 0 ? m1_area_ : m2_area_;
        std::vector<int> comp(std::size_t(nx_ * ny_), -1);
        for (int i0 = 0; i0 < nx_; ++i0)
            for (int j0 = 0; j0 < ny_; ++j0) {
                if (owner_[idx(l, i0, j0)] != net || virtual_[idx(l, i0, j0)] || comp[std::size_t(i0 * ny_ + j0)] >= 0)
                    continue;
                // Flood the component.
                std::vector<std::pair<int, int>> cells{{i0, j0}};
                comp[std::size_t(i0 * ny_ + j0)] = 1;
                for (std::size_t q = 0; q < cells.size(); ++q) {
                    const auto [i, j] = cells[q];
                    const int nb[4][2] = {{i + 1, j}, {i - 1, j}, {i, j + 1}, {i, j - 1}};
                    for (auto& p : nb)
                        if (inside(p[0], p[1]) && owner_[idx(l, p[0], p[1])] == net &&
                            comp[std::size_t(p[0] * ny_ + p[1])] < 0) {
                            comp[std::size_t(p[0] * ny_ + p[1])] = 1;
                            cells.push_back({p[0], p[1]});
                        }
                }
                int imin = nx_, imax = -1, jmin = ny_, jmax = -1;
                for (auto [i, j] : cells) {
                    imin = std::min(imin, i); imax = std::max(imax, i);
                    jmin = std::min(jmin, j); jmax = std::max(jmax, j);
                }
                // Exact area of the union of the node squares (coordinate compression).
                auto area = [&]() {
                    std::vector<Coord> xs, ys;
                    for (auto [i, j] : cells) {
                        xs.push_back(x(i) - half_[l]); xs.push_back(x(i) + half_[l]);
                        ys.push_back(y(j) - half_[l]); ys.push_back(y(j) + half_[l]);
                    }
                    std::sort(xs.begin(), xs.end()); xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
                    std::sort(ys.begin(), ys.end()); ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
                    long total = 0;
                    for (std::size_t a = 0; a + 1 < xs.size(); ++a)
                        for (std::size_t b = 0; b + 1 < ys.size(); ++b) {
                            const Coord cx = (xs[a] + xs[a + 1]) / 2, cy = (ys[b] + ys[b + 1]) / 2;
                            for (auto [i, j] : cells)
                                if (std::abs(cx - x(i)) < half_[l] && std::abs(cy - y(j)) < half_[l]) {
                                    total += long(xs[a + 1] - xs[a]) * long(ys[b + 1] - ys[b]);
                                    break;
                                }
                        }
                    return total;
                };
                // A piece of a dozen nodes or more is above either layer's minimum area.
                if (cells.size() >= 12) continue;
                // Grow along the piece first, then across, alternating ends, while legal.
                const bool vertical = (jmax - jmin) >= (imax - imin);
                for (int pass = 0; pass < 2 && area() < min_area; ++pass) {
                    const bool along_j = pass == 0 ? vertical : !vertical;
                    int lo = along_j ? jmin : imin, hi = along_j ? jmax : imax;
                    const int fixed_coord = along_j ? (imin + imax) / 2 : (jmin + jmax) / 2;
                    bool grew = true;
                    while (grew && area() < min_area) {
                        grew = false;
                        for (int side = 0; side < 2 && area() < min_area; ++side) {
                            const int c = side == 0 ? hi + 1 : lo - 1;
                            const int i = along_j ? fixed_coord : c, j = along_j ? c : fixed_coord;
                            if (!inside(i, j) || owner_[idx(l, i, j)] >= 0 || !legal(net, l, i, j)) continue;
                            set_owner(l, i, j, net);
                            cells.push_back({i, j});
                            (side == 0 ? hi : lo) = c;
                            grew = true;
                        }
                    }
                }
            }
    }
}

void GridRouter::dump() const {
        for (int l = 0; l < 2; ++l) {
            for (int j = ny_ - 1; j >= 0; --j) {
                std::fprintf(stderr, "%5lld ", (long long)y(j));
                for (int i = 0; i < nx_; ++i) {
                    const int o = owner_[idx(l, i, j)];
                    std::fprintf(stderr, "%c", via(i, j) ? '*' : o < 0 ? '.' : char('A' + o % 26));
                }
                std::fprintf(stderr, "\n");
            }
            std::fprintf(stderr, "\n");
        }
        for (int n = 0; n < nets(); ++n) std::fprintf(stderr, "%c=%s ", char('A' + n % 26), names_[std::size_t(n)].c_str());
        std::fprintf(stderr, "\n");
    }

void GridRouter::drop_to_rail(int net, int j_lo, int j_hi, int j_to) {
    for (int i = 0; i < nx_; ++i)
        for (int j = std::max(0, j_lo); j <= std::min(ny_ - 1, j_hi); ++j) {
            if (owner_[idx(0, i, j)] != net || virtual_[idx(0, i, j)]) continue;
            const int step = j_to < j ? -1 : 1;
            for (int k = j + step; k != j_to; k += step)
                if (owner_[idx(0, i, k)] < 0) set_owner(0, i, k, net);
        }
}

std::vector<Box> GridRouter::net_boxes(int net, int l) const {
    const Coord h = half_[l];
    std::vector<Box> out;
    auto mine = [&](int i, int j) { return owner_[idx(l, i, j)] == net && !virtual_[idx(l, i, j)]; };
    // Horizontal runs, then vertical runs of length >= 2; squares for isolated nodes.
    std::vector<bool> covered(std::size_t(nx_ * ny_), false);
    for (int j = 0; j < ny_; ++j)
        for (int i = 0; i < nx_;) {
            if (!mine(i, j)) { ++i; continue; }
            int e = i;
            while (e + 1 < nx_ && mine(e + 1, j)) ++e;
            if (e > i) {
                out.push_back({x(i) - h, y(j) - h, x(e) + h, y(j) + h});
                for (int k = i; k <= e; ++k) covered[std::size_t(k * ny_ + j)] = true;
            }
            i = e + 1;
        }
    for (int i = 0; i < nx_; ++i)
        for (int j = 0; j < ny_;) {
            if (!mine(i, j)) { ++j; continue; }
            int e = j;
            while (e + 1 < ny_ && mine(i, e + 1)) ++e;
            if (e > j || !covered[std::size_t(i * ny_ + j)]) out.push_back({x(i) - h, y(j) - h, x(i) + h, y(e) + h});
            j = e + 1;
        }
    return out;
}

std::vector<Box> GridRouter::via_lands(int net, int layer, const Tech& t) const {
    (void)t;
    const Coord hx = land_x_[layer], hy = land_y_[layer];
    std::vector<Box> out;
    for (int i = 0; i < nx_; ++i)
        for (int j = 0; j < ny_; ++j)
            if (via_[std::size_t(i * ny_ + j)] == net) out.push_back({x(i) - hx, y(j) - hy, x(i) + hx, y(j) + hy});
    return out;
}

// Same-net shapes closer than the spacing rule (a wire beside a via's landing pad, say) leave a
// notch the grid does not see: bridge the gap with the rectangle between them, where the bridge
// keeps the spacing to every other net.
std::vector<Box> GridRouter::bridges(int net, int layer, const Tech& t,
                                     const std::vector<std::vector<Box>>& all) const {
    (void)t;
    const Coord space = space_[layer];
    const std::vector<Box>& own = all[std::size_t(net)];
    std::vector<Box> others;
    for (int n = 0; n < nets(); ++n)
        if (n != net) others.insert(others.end(), all[std::size_t(n)].begin(), all[std::size_t(n)].end());
    auto gap = [](const Box& a, const Box& b, Coord* gx, Coord* gy) {
        *gx = std::max<Coord>(0, std::max(b.x0 - a.x1, a.x0 - b.x1));
        *gy = std::max<Coord>(0, std::max(b.y0 - a.y1, a.y0 - b.y1));
    };
    std::vector<Box> out;
    for (std::size_t a = 0; a < own.size(); ++a)
        for (std::size_t b = a + 1; b < own.size(); ++b) {
            Coord gx, gy;
            gap(own[a], own[b], &gx, &gy);
            if (gx == 0 && gy == 0) continue;                  // touching or overlapping
            if (gx * gx + gy * gy >= space * space) continue;  // far enough
            // The bridge spans the gap over the overlap of the two (or the corner region).
            Box br;
            br.x0 = gx ? std::min(own[a].x1, own[b].x1) : std::max(own[a].x0, own[b].x0);
            br.x1 = gx ? std::max(own[a].x0, own[b].x0) : std::min(own[a].x1, own[b].x1);
            br.y0 = gy ? std::min(own[a].y1, own[b].y1) : std::max(own[a].y0, own[b].y0);
            br.y1 = gy ? std::max(own[a].y0, own[b].y0) : std::min(own[a].y1, own[b].y1);
            if (br.empty()) continue;
            bool ok = true;
            for (const Box& o : others) {
                Coord ox, oy;
                gap(br, o, &ox, &oy);
                if (ox * ox + oy * oy < space * space) { ok = false; break; }
            }
            if (ok) out.push_back(br);
        }
    return out;
}

GridRouter::NetMetal GridRouter::metal(const Tech& t) const {
    NetMetal all;
    for (int l = 0; l < 2; ++l)
        for (int n = 0; n < nets(); ++n) {
            auto b = net_boxes(n, l);
            for (const Box& v : via_lands(n, l, t)) b.push_back(v);
            all[std::size_t(l)].push_back(std::move(b));
        }
    // Bridges, again over the bridged metal until none is added: a bridge to a corner can leave
    // a small step next to a third shape of the net.
    for (int l = 0; l < 2; ++l) {
        auto& layer = all[std::size_t(l)];
        for (int pass = 0; pass < 4; ++pass) {
            bool added = false;
            for (int n = 0; n < nets(); ++n)
                for (const Box& b : bridges(n, l, t, layer)) {
                    auto& own = layer[std::size_t(n)];
                    bool inside = false;
                    for (const Box& o : own)
                        inside = inside || (o.x0 <= b.x0 && o.y0 <= b.y0 && o.x1 >= b.x1 && o.y1 >= b.y1);
                    if (inside) continue;
                    own.push_back(b);
                    added = true;
                }
            if (!added) break;
        }
    }
    return all;
}

std::vector<Box> GridRouter::via_cuts(int net) const {
    const Coord vh = via_half_;
    std::vector<Box> out;
    for (int i = 0; i < nx_; ++i)
        for (int j = 0; j < ny_; ++j)
            if (via_[std::size_t(i * ny_ + j)] == net) out.push_back({x(i) - vh, y(j) - vh, x(i) + vh, y(j) + vh});
    return out;
}

void GridRouter::draw(Cell& c, const Tech& t, const NetMetal& metal) const {
    const LayerKey m1 = t.layer("Metal1"), m2 = t.layer(opt_.poly ? "GatPoly" : "Metal2"),
                   v1 = t.layer(opt_.poly ? "Cont" : "Via1");
    for (int n = 0; n < nets(); ++n) {
        for (int l = 0; l < 2; ++l) {
            const LayerKey lk = l == 0 ? m1 : m2;
            for (const Box& b : metal[std::size_t(l)][std::size_t(n)]) c.add(lk, b);
        }
        for (const Box& b : via_cuts(n)) c.add(v1, b);
    }
}

}  // namespace csr
