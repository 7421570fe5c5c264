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
    const Coord m1h = t["m1.width"] / 2, m2h = t["m2.width"] / 2, vh = t["v1.size"] / 2;
    const Coord m1_land = vh + t["v1.m1_endcap"], m2_land = vh + t["m2.v1_endcap"];
    // A node may not lie closer than halo_ steps to another net's node (wire squares), nor closer
    // than via_halo_ steps to another net's via (its landing pads are larger than a wire).
    halo_[0] = steps(m1h, m1h, t["m1.space"], pitch_) - 1 - opt.shrink_steps;
    halo_[1] = steps(m2h, m2h, t["m2.space"], pitch_) - 1 - opt.shrink_steps;
    via_halo_[0] = steps(m1_land, m1h, t["m1.space"], pitch_) - 1;
    via_halo_[1] = steps(m2_land, m2h, t["m2.space"], pitch_) - 1;
    // Two vias (any nets): cut space, and their Metal2 landing pads.
    via_halo_[1] = std::max(via_halo_[1], std::max(steps(vh, vh, t["v1.space"], pitch_),
                                                   steps(m2_land, m2_land, t["m2.space"], pitch_)) - 1);
    owner_.assign(std::size_t(2 * nx_ * ny_), -1);
    fixed_.assign(owner_.size(), false);
    virtual_.assign(owner_.size(), false);
    only_.assign(owner_.size(), -1);
    via_.assign(std::size_t(nx_ * ny_), -1);
    half_[0] = m1h;
    half_[1] = m2h;
    m1_area_ = t["m1.area"];
    m2_area_ = t["m2.area"];
}

int GridRouter::net_id(const std::string& name) {
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name) return int(i);
    names_.push_back(name);
    terms_.emplace_back();
    return int(names_.size()) - 1;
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
        owner_[k] = n;
        fixed_[k] = true;
        virtual_[k] = is_virtual;
        group.push_back(r);
    }
    if (group.empty()) throw Error(kErrInternal, "router: terminal of net '" + net + "' lies outside the grid");
    terms_[std::size_t(n)].push_back(group);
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
    const int only = only_[idx(l, i, j)];
    if (only == -2 || (only >= 0 && only != net)) return kHard;
    int found = 0;
    const int r = std::max(halo_[l], via_halo_[l]);
    for (int di = -r; di <= r; ++di)
        for (int dj = -r; dj <= r; ++dj) {
            const int a = i + di, b = j + dj;
            if (!inside(a, b)) continue;
            const int d = std::max(std::abs(di), std::abs(dj));
            const std::size_t k = idx(l, a, b);
            int other = -1;
            if (d <= halo_[l] && owner_[k] >= 0 && owner_[k] != net) other = owner_[k];
            const int v = via_[std::size_t(a * ny_ + b)];
            if (other < 0 && d <= via_halo_[l] && v >= 0 && v != net) other = v;
            if (other < 0) continue;
            if (fixed_[k] && owner_[k] == other) return kHard;
            ++found;
            if (who) who->push_back(other);
        }
    return found;
}

bool GridRouter::legal(int net, int l, int i, int j) const { return conflicts(net, l, i, j, nullptr) == 0; }

bool GridRouter::legal_via(int net, int i, int j) const {
    if (!legal(net, 0, i, j) || !legal(net, 1, i, j)) return false;
    // The landing pads reach farther than a wire: no other net's wire within the via halo.
    for (int l = 0; l < 2; ++l) {
        const int r = via_halo_[l];
        for (int di = -r; di <= r; ++di)
            for (int dj = -r; dj <= r; ++dj) {
                const int a = i + di, b = j + dj;
                if (!inside(a, b)) continue;
                const int o = owner_[idx(l, a, b)];
                if (o >= 0 && o != net) return false;
                const int v = via_[std::size_t(a * ny_ + b)];
                if (v >= 0 && (di != 0 || dj != 0)) return false;  // no two cuts this close, any net
            }
    }
    return true;
}

// One Dijkstra from the net's connected tree to the nearest node of another of its terminals.
bool GridRouter::connect(int net, bool soft, std::vector<int>* victims) {
    auto& groups = terms_[std::size_t(net)];
    const std::size_t N = owner_.size();
    // Which group each terminal node belongs to; group 0 is the tree.
    std::vector<int> group_of(N, -1);
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (const RouteNode& r : groups[g]) group_of[idx(r.layer, r.i, r.j)] = int(g);
    // Routed nodes of the net join the tree.
    for (std::size_t k = 0; k < N; ++k)
        if (owner_[k] == net && group_of[k] < 0) group_of[k] = 0;

    const long kInf = std::numeric_limits<long>::max();
    std::vector<long> dist(N, kInf);
    std::vector<long> prev(N, -1);
    using QE = std::pair<long, std::size_t>;
    std::priority_queue<QE, std::vector<QE>, std::greater<QE>> pq;
    for (std::size_t k = 0; k < N; ++k)
        if (group_of[k] == 0) { dist[k] = 0; pq.push({0, k}); }
    const long kStep[2] = {10, 14}, kVia = 60, kSoft = 5000;
    std::size_t hit = N;
    auto cost_of = [&](int l, int i, int j, bool is_via) -> long {
        const std::size_t k = idx(l, i, j);
        if (group_of[k] > 0) return is_via && !legal_via(net, i, j) ? -1 : 0;  // reaching another terminal
        int c = conflicts(net, l, i, j, nullptr);
        if (c == kHard) return -1;
        if (is_via && !legal_via(net, i, j)) {
            if (!soft) return -1;
            c += 1;
        }
        if (c > 0 && !soft) return -1;
        return c * kSoft;
    };
    while (!pq.empty()) {
        auto [d, k] = pq.top();
        pq.pop();
        if (d != dist[k]) continue;
        if (group_of[k] > 0) { hit = k; break; }
        const int l = int(k / std::size_t(nx_ * ny_));
        const int i = int((k / std::size_t(ny_)) % std::size_t(nx_));
        const int j = int(k % std::size_t(ny_));
        const int moves[5][3] = {{l, i + 1, j}, {l, i - 1, j}, {l, i, j + 1}, {l, i, j - 1}, {1 - l, i, j}};
        for (int m = 0; m < 5; ++m) {
            const int ml = moves[m][0], mi = moves[m][1], mj = moves[m][2];
            if (!inside(mi, mj)) continue;
            if (ml == 1 && m < 2) continue;  // Metal2 runs vertically, as the block's Metal2 tracks do
            const bool is_via = m == 4;
            long c = cost_of(ml, mi, mj, is_via);
            if (c < 0) continue;
            const std::size_t nk = idx(ml, mi, mj);
            const long nd = d + c + (is_via ? kVia : kStep[ml]);
            if (nd < dist[nk]) { dist[nk] = nd; prev[nk] = long(k); pq.push({nd, nk}); }
        }
    }
    if (hit == N) return false;
    // Walk back, claim the path, note vias and victims.
    const int g = group_of[hit];
    std::size_t k = hit;
    while (prev[k] >= 0) {
        const std::size_t p = std::size_t(prev[k]);
        const int l = int(k / std::size_t(nx_ * ny_)), pl = int(p / std::size_t(nx_ * ny_));
        const int i = int((k / std::size_t(ny_)) % std::size_t(nx_)), j = int(k % std::size_t(ny_));
        if (soft && victims) {
            conflicts(net, l, i, j, victims);
            if (l != pl) {
                for (int ll = 0; ll < 2; ++ll)
                    for (int di = -via_halo_[ll]; di <= via_halo_[ll]; ++di)
                        for (int dj = -via_halo_[ll]; dj <= via_halo_[ll]; ++dj)
                            if (inside(i + di, j + dj)) {
                                const int o = owner_[idx(ll, i + di, j + dj)];
                                if (o >= 0 && o != net) victims->push_back(o);
                                const int v = via_[std::size_t((i + di) * ny_ + j + dj)];
                                if (v >= 0 && v != net) victims->push_back(v);
                            }
            }
        }
        if (owner_[k] < 0) owner_[k] = net;
        if (l != pl) {
            // The via's landing pads reach past its node: the nodes beside it along the pads'
            // long side join the net on both layers (so gap filling and spacing see them).
            via_[std::size_t(i * ny_ + j)] = net;
            for (int ll = 0; ll < 2; ++ll)
                for (int dj = -1; dj <= 1; ++dj)
                    if (inside(i, j + dj) && owner_[idx(ll, i, j + dj)] < 0) owner_[idx(ll, i, j + dj)] = net;
        }
        k = p;
    }
    // The reached terminal joins the tree.
    if (g > 0) {
        for (const RouteNode& r : groups[std::size_t(g)]) groups[0].push_back(r);
        groups.erase(groups.begin() + g);
    }
    return true;
}

bool GridRouter::route_net(int net, bool soft, std::vector<int>* victims) {
    while (terms_[std::size_t(net)].size() > 1)
        if (!connect(net, soft, victims)) return false;
    return true;
}

void GridRouter::rip(int net) {
    for (std::size_t k = 0; k < owner_.size(); ++k)
        if (owner_[k] == net && !fixed_[k]) owner_[k] = -1;
    for (auto& v : via_)
        if (v == net) v = -1;
}

int GridRouter::via_count() const {
    int n = 0;
    for (int v : via_) n += v >= 0 ? 1 : 0;
    return n;
}

void GridRouter::route() {
    // Terminal groups as given, kept to restore a net that is ripped up.
    const auto original = terms_;
    std::vector<int> order;
    for (int n = 0; n < nets(); ++n)
        if (terms_[std::size_t(n)].size() > 1) order.push_back(n);
    // Nets with more terminals first: they are the hardest to fit.
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
        return terms_[std::size_t(a)].size() > terms_[std::size_t(b)].size();
    });
    std::vector<int> queue(order.rbegin(), order.rend());
    while (!queue.empty()) {
        const int net = queue.back();
        queue.pop_back();
        auto saved = terms_[std::size_t(net)];
        if (route_net(net, false, nullptr)) continue;
        // Rip-up: route through the others with a penalty, remove the nets in the way, requeue them.
        rip(net);
        terms_[std::size_t(net)] = original[std::size_t(net)];
        std::vector<int> victims;
        if (!route_net(net, true, &victims) || ++ripups_ > opt_.max_ripups)
            throw Error(kErrArgument, "router: net '" + names_[std::size_t(net)] +
                                          "' cannot be routed (no legal path on Metal1/Metal2 after " +
                                          std::to_string(ripups_) + " rip-ups)");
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
    for (int n = 0; n < nets(); ++n) fix_area(n);
    for (int n = 0; n < nets(); ++n) fill_gaps(n);
    if (std::getenv("CSR_DEBUG_MAP")) {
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
}

// Two nodes of one net closer than the halo but not merged would leave a notch narrower than the
// spacing rule: fill the rectangle between them where the halo allows it.
void GridRouter::fill_gaps(int net) {
    for (int l = 0; l < 2; ++l) {
        const int h = halo_[l] + opt_.shrink_steps;
        std::vector<std::pair<int, int>> nodes;
        for (int i = 0; i < nx_; ++i)
            for (int j = 0; j < ny_; ++j)
                if (owner_[idx(l, i, j)] == net && !virtual_[idx(l, i, j)]) nodes.push_back({i, j});
        for (std::size_t a = 0; a < nodes.size(); ++a)
            for (std::size_t b = a + 1; b < nodes.size(); ++b) {
                const int di = std::abs(nodes[a].first - nodes[b].first), dj = std::abs(nodes[a].second - nodes[b].second);
                if (std::max(di, dj) > h || std::max(di, dj) <= 1) continue;
                const int i0 = std::min(nodes[a].first, nodes[b].first), i1 = std::max(nodes[a].first, nodes[b].first);
                const int j0 = std::min(nodes[a].second, nodes[b].second), j1 = std::max(nodes[a].second, nodes[b].second);
                bool ok = true;
                for (int i = i0; i <= i1 && ok; ++i)
                    for (int j = j0; j <= j1 && ok; ++j)
                        ok = owner_[idx(l, i, j)] == net || (owner_[idx(l, i, j)] < 0 && legal(net, l, i, j));
                if (!ok) continue;
                for (int i = i0; i <= i1; ++i)
                    for (int j = j0; j <= j1; ++j) owner_[idx(l, i, j)] = net;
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
                            owner_[idx(l, i, j)] = net;
                            cells.push_back({i, j});
                            (side == 0 ? hi : lo) = c;
                            grew = true;
                        }
                    }
                }
            }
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

void GridRouter::draw(Cell& c, const Tech& t) const {
    const LayerKey m1 = t.layer("Metal1"), m2 = t.layer("Metal2"), v1 = t.layer("Via1");
    const Coord vh = t["v1.size"] / 2, land = vh + t["v1.m1_endcap"];
    const Coord m1s = vh + t["v1.m1_enc"], m2s = vh + t["m2.v1_enc"], m2land = vh + t["m2.v1_endcap"];
    for (int n = 0; n < nets(); ++n) {
        for (const Box& b : net_boxes(n, 0)) c.add(m1, b);
        for (const Box& b : net_boxes(n, 1)) c.add(m2, b);
    }
    for (int i = 0; i < nx_; ++i)
        for (int j = 0; j < ny_; ++j) {
            if (via_[std::size_t(i * ny_ + j)] < 0) continue;
            const Coord cx = x(i), cy = y(j);
            c.add(v1, {cx - vh, cy - vh, cx + vh, cy + vh});
            c.add(m1, {cx - m1s, cy - land, cx + m1s, cy + land});
            c.add(m2, {cx - m2s, cy - m2land, cx + m2s, cy + m2land});
        }
}

}  // namespace csr
