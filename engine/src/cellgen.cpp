#include "cellgen.hpp"

#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <tuple>

#include <cstdio>
#include <cstdlib>

#include "access.hpp"
#include "domino.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "row.hpp"
#include "topology.hpp"

namespace csr {
namespace {

Coord snap_up(Coord v, Coord g) { return v >= 0 ? (v + g - 1) / g * g : -((-v) / g * g); }
Coord snap_down(Coord v, Coord g) { return v >= 0 ? v / g * g : -((-v + g - 1) / g * g); }
Coord half5(Coord l) { return l / 2 / 5 * 5; }

// Everything the geometry stage derives from one placement.
struct Geometry {
    Coord offset = 0, width = 0;
    Coord pad_lo = 0, pad_hi = 0;  // pad rows (cont centres) for NMOS-side and PMOS-side pads
    bool split_ok = false;
};

// A part of a diffusion row for the antenna data: a gate's poly (gate net) or the diffusion of a
// junction (its net), `span` cut by the row's Activ.
struct AntennaRegion {
    std::string net;
    int row = 0;  // 0 NMOS, 1 PMOS
    bool gate = false;
    Box span;
};

// Per net: {gate area, diffusion area} in nm2, the regions' spans over their row's Activ.
std::map<std::string, std::pair<Coord, Coord>> antenna_areas(const std::vector<AntennaRegion>& regions,
                                                            const std::vector<Box> (&row_activ)[2]) {
    std::map<std::string, std::pair<Coord, Coord>> out;
    for (const AntennaRegion& g : regions) {
        std::vector<Box> over;
        for (const Box& a : row_activ[g.row]) {
            const Box b = intersection(a, g.span);
            if (!b.empty()) over.push_back(b);
        }
        (g.gate ? out[g.net].first : out[g.net].second) += union_area(over);
    }
    return out;
}

}  // namespace

RowGeometry row_geometry(const Tech& t, Coord pitch) {
    RowGeometry g;
    g.n_y0 = std::max({t["row.vss_tie_y1"] + t["act.space"], t["row.psd_tie_y1"] + t["psd.to_nact_pw"],
                       t["row.psd_tie_y1"] + t["psd.to_ngate"], t["row.vss_tie_y1"] + t["gat.to_act"] + t["gat.endcap"]});
    g.n_y1max = std::min({t["row.nwell_y0"] - t["nw.to_nact"], t["row.psd_p_y0"] - t["psd.to_nact_pw"],
                          t["row.psd_p_y0"] - t["psd.to_ngate"]});
    g.p_y1 = std::min({t["row.vdd_tie_y0"] - t["act.space"], t["row.vdd_tie_y0"] - t["gat.to_act"] - t["gat.endcap"],
                       t["row.psd_p_y1"] - t["psd.pact_enc_nw"], t["row.psd_p_y1"] - t["psd.pgate_enc"]});
    g.p_y0min = std::max({t["row.nwell_y0"] + t["nw.pact_enc"], t["row.psd_p_y0"] + t["psd.pact_enc_nw"],
                          t["row.psd_p_y0"] + t["psd.pgate_enc"]});
    // Routing rows pass through the centre of the lowest NMOS contact.
    const Coord first = g.n_y0 + t["cnt.act_enc"] + t["cnt.size"] / 2;
    g.grid_y0 = first - first / pitch * pitch;
    return g;
}

namespace {

// Pin access: every signal pin must offer Via1 landings on at least two distinct Metal2 tracks of
// the flow at every track phase (access.hpp). Where the routed metal does not, a Metal1 bar two
// grid rows tall (tall enough for the 0.29 x 0.21 land) becomes a new terminal of the pin: chosen
// greedily by the phases it completes, then by the routed metal of other nets it displaces, then
// nearest to the pin's metal, then shortest. The displaced nets are ripped up and everything is
// routed again (the router connects the bar to its pin). A pin still short of landings is an
// error: the cell is retried (other variants, then wider).
void add_pin_access(GridRouter& router, const Tech& t, const std::vector<std::string>& pins, Coord width) {
    const Coord pitch = t["flow.m2_pitch"], m1h = t["m1.width"] / 2, half = t["v1.size"] / 2;
    const Coord land_hx = half + t["v1.m1_endcap"];
    const std::vector<Coord> phases = track_phases(t);
    Coord step = pitch;  // spacing of all track positions over all phases
    for (Coord ph : phases)
        if (ph > 0) step = std::min(step, ph);
    const int nx = router.nx(), ny = router.ny();
    const int max_len = int((2 * pitch + 2 * land_hx - 2 * m1h) / (router.x(1) - router.x(0)) + 2);
    const int full = 2 * int(phases.size());
    auto counts = [&](const std::set<Coord>& xs) {
        std::vector<int> c(phases.size(), 0);
        for (Coord x : xs)
            for (std::size_t p = 0; p < phases.size(); ++p)
                if ((x - phases[p]) % pitch == 0) ++c[p];
        return c;
    };
    auto score = [](const std::vector<int>& c) {
        int s = 0;
        for (int n : c) s += std::min(n, 2);
        return s;
    };
    auto m2_all = [&]() {
        std::vector<Box> m2;
        for (int k = 0; k < router.nets(); ++k) {
            for (const Box& b : router.net_boxes(k, 1)) m2.push_back(b);
            for (const Box& b : router.via_lands(k, 1, t)) m2.push_back(b);
        }
        return m2;
    };
    auto landings = [&](int id, const std::vector<Box>& m2) {
        std::vector<Box> pin = router.net_boxes(id, 0);
        for (const Box& b : router.via_lands(id, 0, t)) pin.push_back(b);
        std::set<Coord> have;
        // the LEF's pin starts pin_edge_keep(t) inside the side edges: DRT centres its Via1 there
        for (Coord x = 0; x <= width; x += step)
            if (x >= pin_edge_keep(t) && x <= width - pin_edge_keep(t) && landing_ok(t, x, pin, m2)) have.insert(x);
        return have;
    };
    std::vector<int> ids;
    for (const std::string& pname : pins)
        for (int k = 0; k < router.nets(); ++k)
            if (router.net_name(k) == pname) ids.push_back(k);
    for (int id : ids) {
        for (int round = 0; round < 4; ++round) {
            const std::vector<Box> m2 = m2_all();
            const std::set<Coord> have = landings(id, m2);
            const int base = score(counts(have));
            if (base == full) break;
            // Bar rows j, j+1 give a landing at track x when the Metal2 land fits there (cached).
            const int nslots = int(width / step) + 1;
            std::vector<signed char> bar_ok(std::size_t(nslots * ny), -1);
            auto bar_landing = [&](Coord x, int j) {
                signed char& c = bar_ok[std::size_t(int(x / step) * ny + j)];
                if (c < 0) {
                    const Box bar{x - land_hx, router.y(j) - m1h, x + land_hx, router.y(j + 1) + m1h};
                    c = landing_ok(t, x, {bar}, m2) ? 1 : 0;
                }
                return c == 1;
            };
            std::vector<std::pair<int, int>> own;
            for (int i = 0; i < nx; ++i)
                for (int j = 0; j < ny; ++j)
                    if (router.owner(0, i, j) == id) own.push_back({i, j});
            auto distance = [&](int i0, int i1, int j) {
                int d = 1 << 20;
                for (const auto& [i, jj] : own)
                    d = std::min(d, std::max({0, i0 - i, i - i1}) + std::max({0, j - jj, jj - j - 1}));
                return d;
            };
            // Occupancy per node (other nets' routed metal in the way), -1 unusable.
            std::vector<int> occ(std::size_t(nx * ny));
            for (int i = 0; i < nx; ++i)
                for (int j = 0; j < ny; ++j) occ[std::size_t(i * ny + j)] = router.occupancy(id, 0, i, j, nullptr);
            struct Cand { int sc, cost, d, len, i0, j; };
            std::vector<Cand> cands;
            for (int j = 0; j + 1 < ny; ++j)
                for (int i0 = 0; i0 < nx; ++i0) {
                    int cost = 0;
                    for (int i1 = i0; i1 < nx && i1 - i0 < max_len; ++i1) {
                        const int a = occ[std::size_t(i1 * ny + j)], b = occ[std::size_t(i1 * ny + j + 1)];
                        if (a < 0 || b < 0) break;
                        cost += a + b;
                        const Coord lo = router.x(i0) - m1h + land_hx, hi = router.x(i1) + m1h - land_hx;
                        if (hi < lo) continue;
                        std::set<Coord> xs = have;
                        for (Coord x = (lo + step - 1) / step * step; x <= hi; x += step)
                            if (x >= 0 && x <= width && !have.count(x) && bar_landing(x, j)) xs.insert(x);
                        const int sc = score(counts(xs));
                        if (sc > base) cands.push_back({sc, cost, distance(i0, i1, j), i1 - i0 + 1, i0, j});
                    }
                }
            if (cands.empty()) break;
            std::stable_sort(cands.begin(), cands.end(), [](const Cand& a, const Cand& b) {
                if (a.sc != b.sc) return a.sc > b.sc;
                if (a.cost != b.cost) return a.cost < b.cost;
                if (a.d != b.d) return a.d < b.d;
                return a.len < b.len;
            });
            // The best candidates in turn, each on a copy of the routed grid, until one routes.
            bool placed = false;
            for (std::size_t k = 0; k < cands.size() && k < 6 && !placed; ++k) {
                const Cand& c = cands[k];
                GridRouter trial = router;
                std::vector<int> victims;
                std::vector<RouteNode> bar;
                for (int i = c.i0; i < c.i0 + c.len; ++i)
                    for (int j = c.j; j <= c.j + 1; ++j) {
                        trial.occupancy(id, 0, i, j, &victims);
                        if (trial.owner(0, i, j) != id) bar.push_back({0, i, j});
                    }
                std::sort(victims.begin(), victims.end());
                victims.erase(std::unique(victims.begin(), victims.end()), victims.end());
                for (int v : victims) trial.rip_up(v);
                if (!bar.empty()) trial.add_terminal(trial.net_name(id), bar);
                try {
                    trial.route();
                } catch (const Error& e) {
                    if (std::string(e.what()).find("router:") == std::string::npos) throw;
                    continue;
                }
                router = std::move(trial);
                placed = true;
            }
            if (!placed) break;
        }
    }
    const std::vector<Box> m2 = m2_all();
    for (int id : ids) {
        const auto c = counts(landings(id, m2));
        for (std::size_t p = 0; p < phases.size(); ++p)
            if (c[p] < 2) {
                if (std::getenv("CSR_DEBUG_MAP")) router.dump();
                throw Error(kErrArgument, "router: pin '" + router.net_name(id) + "' has " + std::to_string(c[p]) +
                                              " Metal2 track landing(s) at track phase " + std::to_string(phases[p]) +
                                              " nm (at least 2 needed)");
            }
    }
}

}  // namespace

namespace {

struct PadSite { std::string net; int i, j; };

struct Reach { int x, y; };

// Calls f(a, b) for every grid node within `r` of (i, j).
template <class F>
void for_window(const GridRouter& router, int i, int j, Reach r, F f) {
    for (int di = -r.x; di <= r.x; ++di)
        for (int dj = -r.y; dj <= r.y; ++dj) {
            const int a = i + di, b = j + dj;
            if (a >= 0 && b >= 0 && a < router.nx() && b < router.ny()) f(a, b);
        }
}

// A landing DRT finds whatever the track phase: a Via1 at the centre of a 3 x 3 block of the
// pin's own Metal1 nodes (a gate pad, or a landing pad): the cut lies inside the pin's metal and
// the block is a rectangle of the pin whose centre DRT tries. DRT lands there only with a Metal2
// land of the minimum area (Via1_XY_s, 0.20 x 0.72): no other net's Metal2 within `r` of it.
bool find_landing(const GridRouter& router, int net, Reach r, int* li, int* lj) {
    *li = *lj = -1;
    for (int i = 1; i + 1 < router.nx(); ++i)
        for (int j = 1; j + 1 < router.ny(); ++j) {
            bool ok = true;
            for (int di = -1; di <= 1 && ok; ++di)
                for (int dj = -1; dj <= 1 && ok; ++dj) ok = router.owner(0, i + di, j + dj) == net;
            if (!ok || !router.can_take(net, 1, i, j) || !router.via_legal(net, i, j)) continue;
            for_window(router, i, j, r, [&](int a, int b) {
                const int o = router.owner(1, a, b);
                ok = ok && (o < 0 || o == net);
            });
            if (ok) {
                *li = i;
                *lj = j;
                return true;
            }
        }
    return false;
}

// Keeps other nets' Metal2 out of reach of a landing from now on; nodes they own already stay
// theirs (the landing is legal with them).
void reserve_landing(GridRouter& router, int net, int i, int j, Reach r) {
    for_window(router, i, j, r, [&](int a, int b) {
        const int o = router.owner(1, a, b);
        if (o < 0 || o == net) router.block(1, a, b, net);
    });
}

// Pin access: every signal pin must offer the flow's detailed router a landing (find_landing).
// A pin without one gets a gate pad cleared (the other nets' Metal2 within reach of a landing
// centred on the pad is ripped up and kept out, and the cell routed again; pads that displace the
// fewest nets first) or, failing that, a landing pad of its own Metal1 in free room. Pins with
// several pads may use any of them (`mode` First/Last limits the choice, a retry variant of
// generate_cell). The landings found are returned in `landings` (pin -> node).
void ensure_landings(GridRouter& router, const Tech& t, const std::vector<std::string>& pins,
                     const std::vector<PadSite>& pads, CellOptions::PadAccess mode, int max_ripups,
                     bool any_landing, std::map<std::string, std::pair<int, int>>* landings) {
    // Reach of a landing: a Metal2 land of the minimum area along y (0.20 x 0.72, the kit's
    // Via1_XY_s); another net's Metal2 (a wire, or a via's 0.20 x 0.29 land) stays a space away.
    const Coord P = router.x(1) - router.x(0);
    const Coord hx = t["v1.size"] / 2 + t["m2.v1_enc"];
    const Coord hy = any_landing ? t["v1.size"] / 2 + t["m2.v1_endcap"] : t["m2.area"] / t["m2.width"] / 2;
    const Coord ox = std::max(t["m2.width"] / 2, hx), oy = t["v1.size"] / 2 + t["m2.v1_endcap"];
    // The space is the wide-line one: the cell's Metal2 wires merge into lines wider than 0.39 um
    // beside which DRT keeps 0.24 um along a run longer than 1 um (its access wire makes one).
    // The second pass of the search (`any_landing`) keeps only the via's own land a space away.
    const Coord space = any_landing ? t["m2.space"] : t["m2.space_wide"];
    const Reach r{int((hx + ox + space - 1) / P), int((hy + oy + space - 1) / P)};
    // Pins that have a landing keep it: it is reserved before any other pin is repaired.
    std::vector<int> ids;
    for (const std::string& pin : pins)
        for (int k = 0; k < router.nets(); ++k)
            if (router.net_name(k) == pin) ids.push_back(k);
    for (int id : ids) {
        int li, lj;
        if (find_landing(router, id, r, &li, &lj)) reserve_landing(router, id, li, lj, r);
    }
    for (int id : ids) {
        const std::string& pin = router.net_name(id);
        int li, lj;
        if (find_landing(router, id, r, &li, &lj)) continue;
        std::vector<const PadSite*> mine;
        for (const PadSite& p : pads)
            if (p.net == pin) mine.push_back(&p);
        if (mine.size() > 1 && mode != CellOptions::PadAccess::All)
            mine = {mode == CellOptions::PadAccess::First ? mine.front() : mine.back()};
        // Candidates: the pin's own pads (fewest displaced nets first), then free spots where a
        // landing pad of the pin's Metal1 fits (nearest to the pin's pads first): the router
        // joins such a pad to the pin.
        struct Cand { std::size_t victims; int dist, i, j; bool own; std::vector<int> nets; };
        std::vector<Cand> cands;
        auto window_nets = [&](int ci, int cj, std::set<int>* v) {
            for_window(router, ci, cj, r, [&](int a, int b) {
                const int o = router.owner(1, a, b);
                if (o >= 0 && o != id) v->insert(o);
            });
        };
        for (const PadSite* p : mine) {
            std::set<int> v;
            window_nets(p->i, p->j, &v);
            cands.push_back({v.size(), 0, p->i, p->j, true, std::vector<int>(v.begin(), v.end())});
        }
        std::stable_sort(cands.begin(), cands.end(), [](const Cand& a, const Cand& b) { return a.victims < b.victims; });
        std::vector<Cand> spots;
        for (int ci = 1; ci + 1 < router.nx(); ++ci)
            for (int cj = 1; cj + 1 < router.ny(); ++cj) {
                bool free = true;
                for (int di = -1; di <= 1 && free; ++di)
                    for (int dj = -1; dj <= 1 && free; ++dj)
                        free = router.owner(0, ci + di, cj + dj) < 0 && router.can_take(id, 0, ci + di, cj + dj);
                if (!free || !router.can_take(id, 1, ci, cj)) continue;
                std::set<int> v;
                window_nets(ci, cj, &v);
                if (!v.empty()) continue;
                int d = 1 << 20;
                for (const PadSite* p : mine) d = std::min(d, std::abs(p->i - ci) + std::abs(p->j - cj));
                spots.push_back({0, d, ci, cj, false, {}});
            }
        std::stable_sort(spots.begin(), spots.end(), [](const Cand& a, const Cand& b) { return a.dist < b.dist; });
        // Six spots at least a landing's reach apart: neighbouring spots fail alike.
        for (const Cand& sp : spots) {
            bool far = true;
            for (const Cand& c : cands)
                far = far && (c.own || std::abs(c.i - sp.i) > r.x || std::abs(c.j - sp.j) > r.y);
            if (far) cands.push_back(sp);
            if (cands.size() >= mine.size() + 6) break;
        }
        bool done = false;
        for (const Cand& c : cands) {
            GridRouter trial = router;
            trial.set_max_ripups(20);  // a repair that needs more is not the one to keep
            for_window(trial, c.i, c.j, r, [&](int a, int b) { trial.block(1, a, b, id); });
            for (int v : c.nets) trial.rip_up(v);
            if (!c.own) {
                std::vector<RouteNode> pad;
                for (int di = -1; di <= 1; ++di)
                    for (int dj = -1; dj <= 1; ++dj) pad.push_back({0, c.i + di, c.j + dj});
                trial.add_terminal(pin, pad);
            }
            try {
                trial.route();
            } catch (const Error& e) {
                if (std::string(e.what()).find("router:") == std::string::npos) throw;
                if (std::getenv("CSR_DEBUG_TRIES"))
                    std::fprintf(stderr, "  repair %s at (%d,%d)%s, %zu victims: %s\n", pin.c_str(), c.i, c.j,
                                 c.own ? "" : " (landing pad)", c.victims, e.what());
                continue;
            }
            if (!find_landing(trial, id, r, &li, &lj)) continue;
            reserve_landing(trial, id, li, lj, r);
            trial.set_max_ripups(max_ripups);
            router = std::move(trial);
            done = true;
            break;
        }
        if (!done)
            throw Error(kErrArgument, "router: pin '" + pin + "' has no legal Via1 landing for the flow's router");
    }
    // The reroutes of the repairs keep every reservation; check that they kept every landing.
    for (int id : ids) {
        int li, lj;
        if (!find_landing(router, id, r, &li, &lj))
            throw Error(kErrArgument, "router: pin '" + router.net_name(id) + "' lost its Via1 landing");
        (*landings)[router.net_name(id)] = {li, lj};
    }
}

}  // namespace

Coord pin_edge_keep(const Tech& t) {
    // A neighbour's Metal1 keeps half a Metal1 space inside its edge (the generator's own margin,
    // and the kit cells' least, 0.105 um); a Via1 land (V1.a cut, V1.c1 end cap of Metal1 on two
    // sides, V1.c on the others) on a pin keeps the other half when its centre, which the flow's
    // router may put on any point of the pin, lies this far inside.
    return t["m1.space"] / 2 + t["v1.size"] / 2 + std::max(t["v1.m1_enc"], t["v1.m1_endcap"]);
}

namespace {

// One attempt at a cell (generate_once) runs these stages in order, each a function of the state
// they share (CellBuild below) and of what the stages before it returned: frame_rows,
// fold_for_pads, place_devices, frame_cell, set_up_router, draw_diffusion; then a Metal1-only
// cell's keep_poly_clear, draw_gate_lines, reserve_input_pads, reserve_output_pads, or a
// Metal2-option cell's draw_gate_pads; then route_cell, draw_metal, add_signal_pins,
// add_supply_pins_and_obstructions, fill_report.

// Contact, poly and Metal1 sizes the stages share (rule table and routing pitch).
struct Dims {
    Coord P = 0;                          // the routing pitch
    Coord cs = 0, ch = 0, cspace = 0;     // Cont: size, half size, space
    Coord box_half = 0, min_box = 0;      // a contact's Activ box (Cont and its enclosure): half, whole
    Coord endcap = 0, pad_half = 0;       // poly end cap over Activ; half a gate pad (Cont in poly)
    Coord m1h = 0;                        // half the Metal1 width
    int min_strip_nodes = 0;              // nodes a lone Metal1 strip needs for the minimum area
    Coord top_cont_row(Coord h) const { return (h - min_box) / (cs + cspace); }  // index of the last cont
};

Dims dims_of(const Tech& t, Coord P) {
    Dims d;
    d.P = P;
    d.cs = t["cnt.size"];
    d.ch = d.cs / 2;
    d.cspace = t["cnt.space"];
    d.box_half = d.ch + t["cnt.act_enc"];
    d.min_box = 2 * d.box_half;
    d.endcap = t["gat.endcap"];
    d.pad_half = d.ch + t["cnt.poly_enc"];
    d.m1h = t["m1.width"] / 2;
    d.min_strip_nodes = int(((t["m1.area"] + 2 * d.m1h - 1) / (2 * d.m1h) - 2 * d.m1h + P - 1) / P) + 1;
    return d;
}

// The state one attempt carries from stage to stage; each field says which stage sets it.
struct CellBuild {
    CellBuild(const Tech& tech, const Netlist& netlist, const CellOptions& options)
        : t(tech), nl(netlist), opt(options), d(dims_of(tech, options.router.pitch)), m1_only(!netlist.metal2) {}
    const Tech& t;
    const Netlist& nl;
    const CellOptions& opt;
    const Dims d;
    // A cell without the Metal2 option is wired on GatPoly, Cont and Metal1 (the router's layer 1
    // is GatPoly); with it, on Metal1 and Metal2 (Via1), its gates reaching Metal1 through pads.
    const bool m1_only;
    RowGeometry rg{};         // frame_rows
    bool foot_bus = false;    // frame_rows: the domino floorplan of a footed stage
    Netlist folded;           // fold_for_pads
    Geometry geo;             // fold_for_pads (pad rows), frame_cell (width, offset)
    PlaceOptions po;          // place_devices
    Placement pl;             // place_devices
    int sites = 0;            // frame_cell
    Coord grid_x0 = 0;        // set_up_router: x of the router's first column
    int ny = 0;               // set_up_router: the router's rows

    const Device& dev(const RowItem& e) const { return folded.devices[std::size_t(e.device)]; }
    int col(Coord x) const { return int((x - grid_x0) / d.P); }
    int row(Coord y) const { return int((y - rg.grid_y0) / d.P); }
};

// A contact strip of the NMOS row: its net, column and rows.
struct Strip { std::string net; int i, j0, j1; };
// Short strips: the contact columns whose Conts are drawn under the routed Metal1.
struct ContColumn { std::string net; Coord x; int i; std::vector<Coord> cys; };

// What draw_diffusion leaves to the later stages.
struct Diffusion {
    std::vector<Box> row_activ[2];        // each row's Activ, for the antenna data
    std::vector<Box> gate_polys;          // every device's poly with its end caps
    std::vector<Strip> n_strips;          // the NMOS contact strips' nodes
    std::vector<AntennaRegion> regions;   // a gate's poly, the diffusion of a junction
    std::vector<ContColumn> cont_cols;    // short strips (kit floorplan)
};

// A gate pad of a cell with the Metal2 option.
struct Pad { std::string net; Coord x, y; };

using PinPads = std::map<std::string, Box>;                     // pin -> its reserved Metal1 pad
using Landings = std::map<std::string, std::pair<int, int>>;    // pin -> landing node

// The row frame: the rule table's vertical frame of the device rows, the NMOS row raised for a
// footed domino stage; every device's W and L checked. Sets cb.rg, cb.foot_bus.
void frame_rows(CellBuild& cb) {
    const Tech& t = cb.t;
    const Netlist& nl = cb.nl;
    const Coord P = cb.d.P;
    RowGeometry& rg = cb.rg;
    rg = row_geometry(t, P);
    // The domino floorplan of a footed stage: the footer node's Metal1 bus runs under the NMOS
    // row's contacts, just clear of the VSS rail, and the dynamic node's contacts keep their Cont
    // at the top of the diffusion, a halo above it: the NMOS row starts higher to make room.
    cb.foot_bus = cb.opt.domino && !nl.metal2 && nl.dynamic.size() == 1 && !nl.dynamic[0].foot.empty();
    if (cb.foot_bus) {
        const Coord rail_top = t["row.rail_width"] / 2 + t["m1.space_wide"];
        const Coord hw = t["m1.width"] / 2;
        const Coord halo_m1 = (2 * hw + t["m1.space"] + P - 1) / P * P;
        const Coord bus = snap_up(rail_top + hw - rg.grid_y0, P) + rg.grid_y0;  // the bus's routing row
        const Coord cont_bot = bus + halo_m1 - hw + t["m1.cnt_endcap"];        // the dynamic node's Cont
        Coord w_pull = 0;
        for (const Device& d : nl.devices)
            if (d.type == MosType::N && (d.src == nl.dynamic[0].out || d.drn == nl.dynamic[0].out) && d.gate != nl.dynamic[0].out)
                w_pull = std::max(w_pull, d.w);
        rg.n_y0 = std::max(rg.n_y0, snap_up(cont_bot + t["cnt.size"] + t["cnt.act_enc"] - w_pull, kGrid));
    }
    for (const Device& d : nl.devices) {
        if (d.w < t["act.width"] || d.w % kGrid)
            throw Error(kErrArgument, nl.name + ": device " + d.name + " W=" + std::to_string(d.w) + " nm: must be >= " +
                                          std::to_string(t["act.width"]) + " nm on the 5 nm grid");
        if (d.l < t["gat.length"] || d.l % kGrid)
            throw Error(kErrArgument, nl.name + ": device " + d.name + " L=" + std::to_string(d.l) + " nm: must be >= " +
                                          std::to_string(t["gat.length"]) + " nm on the 5 nm grid");
    }
}

// Folding: the devices into fingers, the finger limits (the row's room) narrowed until the gate
// pads fit between the rows. Sets cb.folded and the pad rows cb.geo.pad_lo, pad_hi, split_ok.
void fold_for_pads(CellBuild& cb) {
    const Tech& t = cb.t;
    const CellOptions& opt = cb.opt;
    const RowGeometry& rg = cb.rg;
    const Coord P = cb.d.P, cs = cb.d.cs, ch = cb.d.ch, cspace = cb.d.cspace, box_half = cb.d.box_half;
    const Coord min_box = cb.d.min_box, pad_half = cb.d.pad_half, m1h = cb.d.m1h;
    // Finger limits: the row's room, narrowed until the gate pads fit between the rows.
    Coord n_max = opt.n_max_w ? opt.n_max_w : (rg.n_y1max - rg.n_y0) * opt.fold_pct / 100 / kGrid * kGrid;
    Coord p_max = opt.p_max_w ? opt.p_max_w : (rg.p_y1 - rg.p_y0min) * (cb.foot_bus ? 100 : opt.fold_pct) / 100 / kGrid * kGrid;
    for (int attempt = 0;; ++attempt) {
        cb.folded = fold(cb.nl, n_max, p_max);
        Coord nt = rg.n_y0, pb = rg.p_y1;  // NMOS top, PMOS bottom
        Coord n_strip = 0, p_strip = rg.p_y1;
        for (const Device& d : cb.folded.devices) {
            const Coord h = std::max(d.w, min_box);
            if (d.type == MosType::N) {
                nt = std::max(nt, rg.n_y0 + h);
                n_strip = std::max(n_strip, rg.n_y0 + box_half + cb.d.top_cont_row(h) * (cs + cspace) + ch);
            } else {
                pb = std::min(pb, rg.p_y1 - h);
                p_strip = std::min(p_strip, rg.p_y1 - box_half - cb.d.top_cont_row(h) * (cs + cspace) - ch);
            }
        }
        // Pad rows: Cont on poly clear of Activ (Cnt.e), and the pad's Metal1 clear of the contact strips.
        const int halo = int((2 * m1h + t["m1.space"] + P - 1) / P);
        // Lowest/highest routing row the contact strips reach (their Metal1 end caps included);
        // signal strips are at least long enough for the Metal1 minimum area on their own.
        Coord strip_top = snap_up(n_strip + t["m1.cnt_endcap"] - m1h - rg.grid_y0, P) + rg.grid_y0;
        Coord strip_bot = snap_down(p_strip - t["m1.cnt_endcap"] + m1h - rg.grid_y0, P) + rg.grid_y0;
        bool has_n = false, has_p = false;
        for (const Device& d : cb.folded.devices) (d.type == MosType::N ? has_n : has_p) = true;
        const Coord n_first = snap_down(rg.n_y0 + box_half - ch - t["m1.cnt_endcap"] + m1h - rg.grid_y0, P) + rg.grid_y0;
        const Coord p_first = snap_up(rg.p_y1 - box_half + ch + t["m1.cnt_endcap"] - m1h - rg.grid_y0, P) + rg.grid_y0;
        if (has_n) strip_top = std::max(strip_top, n_first + (cb.d.min_strip_nodes - 1) * P);
        if (has_p) strip_bot = std::min(strip_bot, p_first - (cb.d.min_strip_nodes - 1) * P);
        // The domino floorplan keeps one routing row more above the NMOS strips: the dynamic
        // node's Metal1 bus runs there, a halo above the supply contacts' Metal1.
        Coord lo = std::max(nt + t["cnt.poly_to_act"] + ch, strip_top + (halo + 1 + (opt.domino ? 1 : 0)) * P);
        lo = snap_up(lo - rg.grid_y0, P) + rg.grid_y0;
        Coord hi = std::min(pb - t["cnt.poly_to_act"] - ch, strip_bot - (halo + 1) * P);
        hi = snap_down(hi - rg.grid_y0, P) + rg.grid_y0;
        if (lo <= hi) {
            cb.geo.pad_lo = lo;
            cb.geo.pad_hi = hi;
            cb.geo.split_ok = hi - lo >= snap_up(2 * pad_half + t["gat.space"], P);
            break;
        }
        if (attempt > 40 || n_max <= min_box || p_max <= min_box)
            throw Error(kErrArgument, cb.nl.name + ": gate pads do not fit between the device rows");
        n_max = std::max(min_box, n_max - P);
        p_max = std::max(min_box, p_max - P);
    }
}

// Placement: the rows' items and gate columns, from the domino floorplan's chains or from the
// placer's search (with the kit floorplan: row pairs of the same gate sequence). Sets cb.po, cb.pl.
void place_devices(CellBuild& cb) {
    const Tech& t = cb.t;
    const Netlist& nl = cb.nl;
    const CellOptions& opt = cb.opt;
    PlaceOptions& po = cb.po;
    Placement& pl = cb.pl;
    po.grid = cb.d.P;
    // The domino floorplan pairs the short PMOS gates over the pull-down with NMOS gates of other
    // nets: each such column's PMOS pad is placed on its own (high, under the short PMOS).
    po.split_columns = (cb.geo.split_ok || (opt.domino && !nl.metal2)) && opt.split_columns;
    po.matched = !nl.metal2 && opt.kit_rows;
    po.rank = opt.rank;
    if (opt.domino && !nl.metal2) {
        DominoRows dr;
        if (!domino_chains(cb.folded, opt.rank, &dr))
            throw Error(kErrArgument, nl.name + ": the domino floorplan needs one dynamic stage with an output inverter");
        po.n_region = dr.n_region;
        po.p_region = dr.p_region;
        pl = place_chains(t, cb.folded, dr.n, dr.p, po);
        // The output's contacts one routing step farther from the inverter's gate column, so that
        // the dynamic node's Cont on that column and the output's Metal1 riser keep a halo.
        spread_after_inverter(pl, cb.folded.dynamic[0].out, cb.d.P, cb.d.box_half);
        // Room at the left edge for the dynamic node's Metal1 riser from the NMOS bus to the PMOS
        // row, a halo left of the first column's pads.
        if (dr.riser_left) pl.x_min -= cb.d.P;
        if (std::getenv("CSR_DEBUG_PLACE")) {
            for (int r = 0; r < 2; ++r) {
                std::fprintf(stderr, "%s:", r == 0 ? "N" : "P");
                for (const RowItem& e : r == 0 ? pl.n : pl.p)
                    std::fprintf(stderr, " %s%s@%lld", e.kind == RowItem::Gate ? "/" : "", e.net.c_str(), (long long)e.x);
                std::fprintf(stderr, "\n");
            }
        }
    } else {
        pl = place(t, cb.folded, po);
    }
    if (po.matched && opt.rank >= pl.matched_pairs)
        throw Error(kErrArgument, "router: no row pair of rank " + std::to_string(opt.rank) + " (" +
                                      std::to_string(pl.matched_pairs) + " pairs with the same gate sequence)");
}

// The horizontal frame: Activ half a space from the edges, the content centred in whole sites.
// Sets cb.sites, cb.geo.width, cb.geo.offset; returns the cell with its row frame (row.cpp).
Cell frame_cell(CellBuild& cb) {
    const Tech& t = cb.t;
    const Placement& pl = cb.pl;
    Geometry& geo = cb.geo;
    const Coord act_margin = snap_up(t["act.space"] / 2, kGrid);
    const Coord site = t["row.site"];
    const Coord need_left = act_margin - pl.x_min, content = pl.x_max - pl.x_min + 2 * act_margin;
    cb.sites = int((content + site - 1) / site) + cb.opt.extra_sites;
    geo.width = cb.sites * site;
    geo.offset = snap_down(need_left + (geo.width - content) / 2, kGrid);

    Cell c;
    c.name = cb.nl.name;
    draw_row_frame(c, t, cb.sites);
    return c;
}

// The router over the cell: its grid, the rails as terminals with their bands, the keep-outs
// along the edges. Sets cb.grid_x0, cb.ny; returns the router.
GridRouter set_up_router(CellBuild& cb) {
    const Tech& t = cb.t;
    const Geometry& geo = cb.geo;
    const RowGeometry& rg = cb.rg;
    const Coord P = cb.d.P, m1h = cb.d.m1h;
    const bool m1_only = cb.m1_only;
    // Router grid over the cell; Metal1 kept half a space from the side edges.
    const Coord xg0 = (geo.offset % P + P) % P;
    const Coord m1_margin = snap_up(t["m1.space"] / 2, kGrid) + m1h;
    const int i0 = int((m1_margin - xg0 + P - 1) / P), i1 = int((geo.width - m1_margin - xg0) / P);
    const int ny = int((t["row.height"] - rg.grid_y0) / P) + 1;
    RouterOptions ropt = cb.opt.router;
    ropt.poly = m1_only;
    GridRouter router(t, xg0 + i0 * P, rg.grid_y0, i1 - i0 + 1, ny, ropt);
    cb.grid_x0 = router.x(0);
    cb.ny = ny;

    // Rails: nodes whose Metal1 square lies inside a rail are its (virtual) terminal; the band
    // within a spacing of the rail belongs to the rail's net alone.
    // The rails are wide lines running the whole cell: wires beside them keep the wide spacing.
    const Coord rail = t["row.rail_width"] / 2, h = t["row.height"], sp = t["m1.space_wide"];
    for (int net = 0; net < 2; ++net) {
        const std::string name = net == 0 ? "VSS" : "VDD";
        const Coord yc = net == 0 ? 0 : h;
        std::vector<RouteNode> nodes;
        for (int j = 0; j < ny; ++j) {
            const Coord yy = router.y(j);
            const bool inside = yy - m1h >= yc - rail && yy + m1h <= yc + rail;
            const bool near = yy + m1h > yc - rail - sp && yy - m1h < yc + rail + sp;
            for (int i = 0; i < router.nx(); ++i) {
                if (inside) nodes.push_back({0, i, j});
                else if (near) router.block(0, i, j, router.net_id(name));
            }
        }
        router.add_terminal(name, nodes, true);
    }
    // Metal2 stays a half space (with its via landing) from every cell edge; GatPoly a half space
    // (the neighbour's poly) from the side edges, and its landing around a Cont as well.
    const Coord m2_margin = m1_only ? t["gat.space"] / 2 + t["cnt.size"] / 2 + t["cnt.poly_enc"]
                                    : t["m2.space"] / 2 + t["v1.size"] / 2 + t["m2.v1_endcap"];
    for (int i = 0; i < router.nx(); ++i)
        for (int j = 0; j < ny; ++j) {
            const Coord xx = router.x(i), yy = router.y(j);
            if (xx < m2_margin || xx > geo.width - m2_margin || yy < m2_margin || yy > h - m2_margin)
                router.block(1, i, j);
        }
    return router;
}

// Nets that leave a diffusion row: pins, gates, nets on both rows.
std::set<std::string> nets_leaving_rows(const CellBuild& cb) {
    std::set<std::string> leaves_row;
    std::set<std::string> on[2];
    for (const Device& d : cb.folded.devices) {
        leaves_row.insert(d.gate);
        on[d.type == MosType::N ? 0 : 1].insert(d.src);
        on[d.type == MosType::N ? 0 : 1].insert(d.drn);
    }
    for (const std::string& n : on[0])
        if (on[1].count(n)) leaves_row.insert(n);
    for (const std::string& pn : cb.nl.pins) leaves_row.insert(pn);
    return leaves_row;
}

// Short strips: the level of each signal net's terminal in row r (0 NMOS, 1 PMOS), 0 next to the
// rail, 1 in the middle (a row of three Conts or more), 2 next to the channel. Supplies keep the
// rail side, nets that leave the row the channel side; the nets inside a row take the levels that
// leave the fewest contacts of other nets in the way of their straps (the same level 10, a level
// next to it 1; ties: rail, middle, channel), every choice tried (at most 3^6).
std::map<std::string, int> strip_levels(const CellBuild& cb, int r, const std::set<std::string>& leaves_row) {
    std::map<std::string, int> level;
    const auto& items = r == 0 ? cb.pl.n : cb.pl.p;
    std::vector<std::pair<std::string, Coord>> conts;
    bool three = false;
    for (const RowItem& e : items)
        if (e.kind == RowItem::Contact) {
            conts.push_back({e.net, e.x});
            three = three || cb.d.top_cont_row(e.box_h) >= 2;
        }
    std::vector<std::string> inner;
    for (const auto& [net, x] : conts) {
        if (is_supply(net)) level[net] = 0;
        else if (leaves_row.count(net)) level[net] = 2;
        else if (std::find(inner.begin(), inner.end(), net) == inner.end()) inner.push_back(net);
    }
    if (inner.size() > 6) inner.resize(6);  // the rest keep the middle / rail default below
    for (const auto& [net, x] : conts)
        if (!level.count(net)) level[net] = three ? 1 : 0;
    auto conflicts = [&]() {
        int sum = 0;
        std::map<std::string, std::pair<Coord, Coord>> span;
        for (const auto& [net, x] : conts) {
            if (is_supply(net)) continue;
            auto it = span.find(net);
            if (it == span.end()) span[net] = {x, x};
            else it->second = {std::min(it->second.first, x), std::max(it->second.second, x)};
        }
        for (const auto& [net, sp] : span)
            for (const auto& [other, x] : conts) {
                if (other == net || x <= sp.first || x >= sp.second) continue;
                const int d = std::abs(level[net] - level[other]);
                sum += d == 0 ? 10 : d == 1 ? 1 : 0;
            }
        return sum;
    };
    const std::vector<int> choices = three ? std::vector<int>{0, 1, 2} : std::vector<int>{0, 2};
    int combos = 1;
    for (std::size_t k = 0; k < inner.size(); ++k) combos *= int(choices.size());
    int best = -1, best_combo = 0;
    for (int m = 0; m < combos; ++m) {
        int v = m;
        for (const std::string& net : inner) {
            level[net] = choices[std::size_t(v % int(choices.size()))];
            v /= int(choices.size());
        }
        const int cf = conflicts();
        if (best < 0 || cf < best) { best = cf; best_combo = m; }
    }
    int v = best_combo;
    for (const std::string& net : inner) {
        level[net] = choices[std::size_t(v % int(choices.size()))];
        v /= int(choices.size());
    }
    return level;
}

// Diffusion rows: Activ, each device's poly through it, and the contacts' Conts with their Metal1
// strips as router terminals. Each row's Activ and the regions of its items (a gate's poly, the
// diffusion of a junction between the gates beside it) are kept for the antenna data.
Diffusion draw_diffusion(const CellBuild& cb, Cell& c, GridRouter& router) {
    const Tech& t = cb.t;
    const RowGeometry& rg = cb.rg;
    const Geometry& geo = cb.geo;
    const Coord P = cb.d.P, cs = cb.d.cs, ch = cb.d.ch, cspace = cb.d.cspace, box_half = cb.d.box_half;
    const Coord min_box = cb.d.min_box, endcap = cb.d.endcap, m1h = cb.d.m1h;
    const LayerKey activ = t.layer("Activ"), poly = t.layer("GatPoly"), cont = t.layer("Cont");
    Diffusion diff;
    const bool short_strips = cb.m1_only && cb.opt.kit_rows;
    std::map<std::string, int> level[2];
    if (short_strips) {
        const std::set<std::string> leaves_row = nets_leaving_rows(cb);
        for (int r = 0; r < 2; ++r) level[r] = strip_levels(cb, r, leaves_row);
    }
    auto gate_left = [&](const RowItem& g) { return g.x + geo.offset - half5(cb.dev(g).l); };
    for (int r = 0; r < 2; ++r) {
        const bool is_n = r == 0;
        const auto& items = is_n ? cb.pl.n : cb.pl.p;
        auto yspan = [&](Coord hgt) {
            return is_n ? std::make_pair(rg.n_y0, rg.n_y0 + hgt) : std::make_pair(rg.p_y1 - hgt, rg.p_y1);
        };
        for (std::size_t k = 0; k < items.size(); ++k) {
            const RowItem& e = items[k];
            const Coord x = e.x + geo.offset;
            if (e.kind == RowItem::Gate) {
                const Device& d = cb.dev(e);
                const Coord left = gate_left(e);
                const Coord xl = items[k - 1].x + geo.offset, xr = items[k + 1].x + geo.offset;
                auto [y0, y1] = yspan(d.w);
                c.add(activ, {xl, y0, xr, y1});
                diff.row_activ[r].push_back({xl, y0, xr, y1});
                // Poly: through the device with end caps; toward its pad (see the columns below).
                const Box gate_poly{left, y0 - endcap, left + d.l, y1 + endcap};
                c.add(poly, gate_poly);
                diff.gate_polys.push_back(gate_poly);
                diff.regions.push_back({d.gate, r, true, gate_poly});
                continue;
            }
            // A junction's diffusion reaches the poly of the gates beside it, or its contact box's
            // edge at the end of a chain (across the row: the row's Activ bounds it in y).
            const bool gate_before = k > 0 && items[k - 1].kind == RowItem::Gate;
            const bool gate_after = k + 1 < items.size() && items[k + 1].kind == RowItem::Gate;
            const Coord lo = gate_before ? gate_left(items[k - 1]) + cb.dev(items[k - 1]).l : x - box_half;
            const Coord hi = gate_after ? gate_left(items[k + 1]) : x + box_half;
            diff.regions.push_back({e.net, r, false, {lo, -t["row.height"], hi, 2 * t["row.height"]}});
            if (e.kind == RowItem::Contact) {
                // One box as tall as the tallest device beside it (the placer spaced narrower
                // gates for it).
                const Coord hmin = e.box_h;
                {
                    auto [y0, y1] = yspan(hmin);
                    c.add(activ, {x - box_half, y0, x + box_half, y1});
                    diff.row_activ[r].push_back({x - box_half, y0, x + box_half, y1});
                }
                // Conts up the strip, and the Metal1 strip over them as a terminal.
                // Supply contacts stay in the half of the diffusion next to their rail, which frees
                // the other half for Metal1 tracks across the row.
                int n_cont = int(cb.d.top_cont_row(hmin)) + 1;
                if (is_supply(e.net)) n_cont = std::max(1, int(cb.d.top_cont_row(std::max(min_box, hmin / 2))) + 1);
                // Footed domino: the footer node's contacts one Cont low (the bus under them), the
                // dynamic node's one Cont at the top of its diffusion.
                const bool foot_cont = cb.foot_bus && is_n && e.net == cb.nl.dynamic[0].foot;
                const bool top_cont = cb.foot_bus && is_n && e.net == cb.nl.dynamic[0].out;
                if (foot_cont || top_cont) n_cont = 1;
                auto cont_y = [&](int q) {
                    if (top_cont) return rg.n_y0 + hmin - box_half;
                    return is_n ? rg.n_y0 + box_half + q * (cs + cspace) : rg.p_y1 - box_half - q * (cs + cspace);
                };
                // Short strips (kit floorplan): a signal contact's terminal is one Cont, on the
                // channel side for a net that leaves the row, else in the middle of the diffusion;
                // the router's Metal1 decides where the other Conts go (drawn after routing).
                const bool short_strip = short_strips && !is_supply(e.net) && n_cont > 1;
                int q_lo = 0, q_hi = n_cont - 1;
                if (short_strip) {
                    const int lv = level[r][e.net];
                    const int q = lv == 0 ? 0 : lv == 2 || n_cont < 3 ? n_cont - 1 : n_cont / 2;
                    q_lo = q_hi = q;
                    diff.cont_cols.push_back({e.net, x, cb.col(x), {}});
                    for (int k = 0; k < n_cont; ++k) diff.cont_cols.back().cys.push_back(cont_y(k));
                }
                Coord lo = 0, hi = 0;
                for (int q = q_lo; q <= q_hi; ++q) {
                    const Coord cy = cont_y(q);
                    if (!short_strip) c.add(cont, {x - ch, cy - ch, x + ch, cy + ch});
                    if (q == q_lo) { lo = hi = cy; }
                    lo = std::min(lo, cy);
                    hi = std::max(hi, cy);
                }
                // Strip nodes cover the conts with the Metal1 end-cap enclosure.
                const Coord need_lo = lo - ch - t["m1.cnt_endcap"] + m1h, need_hi = hi + ch + t["m1.cnt_endcap"] - m1h;
                int j0 = cb.row(snap_down(need_lo - rg.grid_y0, P) + rg.grid_y0);
                int j1 = cb.row(snap_up(need_hi - rg.grid_y0, P) + rg.grid_y0);
                if (!short_strip && !is_supply(e.net) && !foot_cont && !top_cont && j1 - j0 + 1 < cb.d.min_strip_nodes) {  // reach the minimum area
                    if (is_n) j1 = j0 + cb.d.min_strip_nodes - 1;
                    else j0 = j1 - cb.d.min_strip_nodes + 1;
                }
                std::vector<RouteNode> nodes;
                for (int j = j0; j <= j1; ++j) nodes.push_back({0, cb.col(x), j});
                router.add_terminal(e.net, nodes);
                if (is_n) diff.n_strips.push_back({e.net, cb.col(x), j0, j1});
            }
        }
    }
    return diff;
}

// A Metal1-only cell's GatPoly keep-outs: GatPoly as the router's second layer, nowhere near Activ
// (no gate is made, Gat.d), and no Cont on poly within Cnt.e of Activ (its poly land within Gat.d).
void keep_poly_clear(const CellBuild& cb, const Diffusion& diff, GridRouter& router) {
    const Tech& t = cb.t;
    const Geometry& geo = cb.geo;
    const Placement& pl = cb.pl;
    const Coord ch = cb.d.ch, pad_half = cb.d.pad_half;
    const int ny = cb.ny;
    std::vector<Box> act_all = diff.row_activ[0];
    act_all.insert(act_all.end(), diff.row_activ[1].begin(), diff.row_activ[1].end());
    act_all.push_back({-geo.width, -t["row.vss_tie_y1"], 2 * geo.width, t["row.vss_tie_y1"]});
    act_all.push_back({-geo.width, t["row.vdd_tie_y0"], 2 * geo.width, t["row.vdd_tie_y1"]});
    const Coord gh = t["gat.width"] / 2, to_act = t["gat.to_act"];
    const Coord via_keep = std::max(ch + t["cnt.poly_to_act"], pad_half + to_act);
    auto hits = [&](const Box& b) {
        for (const Box& a : act_all)
            if (!intersection(a, b).empty()) return true;
        return false;
    };
    // Nor within a poly space of another column's gate (its end caps are not terminals).
    auto near_gate = [&](const Box& b, Coord xx) {
        for (const Box& g : diff.gate_polys)
            if ((xx < g.x0 || xx > g.x1) && !intersection(g, b).empty()) return true;
        return false;
    };
    for (int i = 0; i < router.nx(); ++i)
        for (int j = 0; j < ny; ++j) {
            const Coord xx = router.x(i), yy = router.y(j);
            const Box sq{xx - gh, yy - gh, xx + gh, yy + gh};
            if (hits(sq.grown(to_act)) || near_gate(sq.grown(t["gat.space"]), xx)) router.block(1, i, j);
            if (hits(Box{xx, yy, xx, yy}.grown(via_keep))) router.block_via(i, j);
        }
    // The domino floorplan: GatPoly only along the gate columns (the gates rise to their pads
    // and the dynamic node's Cont), every horizontal run on Metal1.
    // (The block of the other devices, the ck and hs forms' clock delay and keeper control,
    // keeps GatPoly straps as the kit floorplan's.)
    if (cb.opt.domino) {
        std::set<int> cols;
        for (const GateColumn& gc : pl.columns) cols.insert(cb.col(gc.x + geo.offset));
        const std::string& out = cb.folded.dynamic[0].out;
        Coord x0 = geo.width, x1 = 0;  // the pull-down and the inverter: from the first
        for (const RowItem& e : pl.n)  // contact of the dynamic node to the output's
            if (e.kind == RowItem::Contact && e.net == out) x0 = std::min(x0, e.x + geo.offset);
        for (const RowItem& e : pl.n)
            if (e.kind == RowItem::Gate && e.net == out && e.x + geo.offset >= x0) x1 = std::max(x1, e.x + geo.offset);
        x0 -= 2 * cb.po.column_pitch;
        x1 += cb.po.column_pitch;
        for (int i = 0; i < router.nx(); ++i)
            if (!cols.count(i) && router.x(i) >= x0 && router.x(i) <= x1)
                for (int j = 0; j < ny; ++j) router.block(1, i, j);
    }
}

// The poly of gate `e` in its column at x, from ya to yb (either order): toward its pad or its
// routing terminal, or across the channel to the other row's gate of the same net.
void gate_line(const CellBuild& cb, Cell& c, LayerKey poly, Coord x, const RowItem& e, Coord ya, Coord yb) {
    const Device& d = cb.dev(e);
    const Coord left = x - half5(d.l);
    c.add(poly, {left, std::min(ya, yb), left + d.l, std::max(ya, yb)});
}

// A Metal1-only cell's gates: each gate's poly reaches the first routing node past its end cap on
// the channel side, a terminal on GatPoly; an NMOS and a PMOS gate of one net in one column are one
// poly line across the channel. The router joins them (GatPoly, Cont, Metal1).
void draw_gate_lines(const CellBuild& cb, Cell& c, GridRouter& router) {
    const Tech& t = cb.t;
    const RowGeometry& rg = cb.rg;
    const Placement& pl = cb.pl;
    const Coord P = cb.d.P;
    const LayerKey poly = t.layer("GatPoly");
    const Coord gh = t["gat.width"] / 2;
    for (const GateColumn& gc : pl.columns) {
        const Coord x = gc.x + cb.geo.offset;
        const RowItem* n = gc.n_item >= 0 ? &pl.n[std::size_t(gc.n_item)] : nullptr;
        const RowItem* p = gc.p_item >= 0 ? &pl.p[std::size_t(gc.p_item)] : nullptr;
        const int i = cb.col(x);
        int jn = -1, jp = -1;  // terminal rows above the NMOS gate, below the PMOS gate
        if (n) {
            const Coord top = rg.n_y0 + cb.dev(*n).w;
            jn = cb.row(snap_up(top + gh - rg.grid_y0, P) + rg.grid_y0);
        }
        if (p) {
            const Coord bot = rg.p_y1 - cb.dev(*p).w;
            jp = cb.row(snap_down(bot - gh - rg.grid_y0, P) + rg.grid_y0);
        }
        if (n && p && n->net == p->net) {
            gate_line(cb, c, poly, x, *n, rg.n_y0, rg.p_y1);
            std::vector<RouteNode> nodes;
            for (int j = jn; j <= jp; ++j) nodes.push_back({1, i, j});
            router.add_terminal(n->net, nodes);
            continue;
        }
        if (n) {
            gate_line(cb, c, poly, x, *n, rg.n_y0, router.y(jn) + gh);
            router.add_terminal(n->net, {{1, i, jn}});
        }
        if (p) {
            gate_line(cb, c, poly, x, *p, rg.p_y1, router.y(jp) - gh);
            router.add_terminal(p->net, {{1, i, jp}});
        }
    }
}

// The input pins of a Metal1-only cell (pins no device drives), each with its leftmost gate
// column, in that order.
std::vector<std::pair<int, std::string>> inputs_by_column(const CellBuild& cb) {
    const Placement& pl = cb.pl;
    std::vector<std::pair<int, std::string>> inputs;  // (leftmost column, pin)
    for (const std::string& pin : cb.nl.pins) {
        bool driven = false;
        for (const Device& d : cb.nl.devices) driven = driven || d.drn == pin || d.src == pin;
        if (driven) continue;
        int first = -1;
        for (std::size_t k = 0; k < pl.columns.size() && first < 0; ++k) {
            const GateColumn& gc = pl.columns[k];
            if ((gc.n_item >= 0 && pl.n[std::size_t(gc.n_item)].net == pin) ||
                (gc.p_item >= 0 && pl.p[std::size_t(gc.p_item)].net == pin))
                first = int(k);
        }
        if (first >= 0) inputs.push_back({first, pin});
    }
    std::stable_sort(inputs.begin(), inputs.end());
    return inputs;
}

// Pins reserved for access before routing (Metal1-only cells): each input pin is one Metal1 pad
// of 3 x 5 nodes (0.33 x 0.50 um, the kit's pins are 0.365 x 0.48 at the median) over one of its
// gate columns, in the channel: a low tier above the NMOS strips, a high one below the PMOS
// strips. A pin's column is the one of its columns farthest from the pads placed before (pins by
// their leftmost column), one pad per column. The plan (attempt's ACCESS word): all = tiers
// alternate from left to right, first = the tier of the pin's gate (NMOS low), last = tiers
// alternate starting high. Returns the pads (pin -> its Metal1 pad).
PinPads reserve_input_pads(const CellBuild& cb, GridRouter& router) {
    const Tech& t = cb.t;
    const CellOptions& opt = cb.opt;
    const Placement& pl = cb.pl;
    const Coord P = cb.d.P, m1h = cb.d.m1h;
    const int ny = cb.ny;
    PinPads pin_pads;
    const std::vector<std::pair<int, std::string>> inputs = inputs_by_column(cb);
    const int halo_nodes = int((2 * m1h + t["m1.space"] + P - 1) / P);
    const int jl = cb.row(cb.geo.pad_lo), jh = std::max(jl, cb.row(cb.geo.pad_hi));
    // Pads taken per column and tier (0 low, 1 high, 2 both): a column gives its pad both
    // tiers; in the domino floorplan a split column (an NMOS and a PMOS gate of different
    // nets) gives a tier to each, the NMOS gate's pad low and the PMOS gate's high (their poly
    // lines end apart).
    std::vector<std::pair<int, int>> taken;
    auto tier_free = [&](int k, int tier) {
        for (const auto& [o, ot] : taken)
            if (o == k && (ot == 2 || tier == 2 || ot == tier)) return false;
        return true;
    };
    for (std::size_t q = 0; q < inputs.size(); ++q) {
        const std::string& pin = inputs[q].second;
        int best = -1, best_d = -1, best_tier = 2;
        bool best_n = false;
        for (std::size_t k = 0; k < pl.columns.size(); ++k) {
            const GateColumn& gc = pl.columns[k];
            const bool on_n = gc.n_item >= 0 && pl.n[std::size_t(gc.n_item)].net == pin;
            const bool on_p = gc.p_item >= 0 && pl.p[std::size_t(gc.p_item)].net == pin;
            const bool split = opt.domino && gc.split() && pl.n[std::size_t(gc.n_item)].net != pl.p[std::size_t(gc.p_item)].net;
            const int tier = split ? (on_n ? 0 : 1) : 2;
            if ((!on_n && !on_p) || !tier_free(int(k), tier)) continue;
            int d = 1 << 20;
            for (const auto& [o, ot] : taken) d = std::min(d, std::abs(o - int(k)));
            if (d > best_d) { best = int(k); best_d = d; best_n = on_n; best_tier = tier; }
        }
        if (best < 0) throw Error(kErrArgument, "router: pin '" + pin + "' has no gate column left for its pad");
        taken.push_back({best, best_tier});
        bool low = best_n;
        if (opt.pad_access == CellOptions::PadAccess::All) low = q % 2 == 0;
        if (opt.pad_access == CellOptions::PadAccess::Last) low = q % 2 == 1;
        if (best_tier != 2) low = best_tier == 0;
        const int i = cb.col(pl.columns[std::size_t(best)].x + cb.geo.offset);
        int j0 = low ? jl - 1 : std::max(jl - 1, jh - 3), j1 = low ? std::min(jl + 3, jh + 1) : jh + 1;
        if (opt.domino && best_tier == 1) {
            // A PMOS gate's pad in a column shared with an NMOS gate of another net: the lowest
            // place a halo above the NMOS gate's low pad that the PMOS row's strips and the
            // gate's Activ allow (the PMOS devices over the pull-down are short), which leaves
            // the room under the PMOS row to the straps.
            const int id = router.net_id(pin);
            const int floor_j = jl + 3 + halo_nodes;
            for (int top = floor_j + 4; top < ny - 1; ++top) {
                bool ok = true;
                for (int di = -1; di <= 1 && ok; ++di)
                    for (int j = top - 4; j <= top && ok; ++j) ok = router.can_take(id, 0, i + di, j);
                bool via = false;
                for (int j = top - 4; j <= top && ok && !via; ++j) via = router.via_legal(id, i, j);
                if (ok && via) { j0 = top - 4; j1 = top; break; }
            }
        }
        std::vector<RouteNode> nodes;
        for (int di = -1; di <= 1; ++di)
            for (int j = j0; j <= j1; ++j) nodes.push_back({0, i + di, j});
        router.add_terminal(pin, nodes);
        pin_pads[pin] = Box{router.x(i - 1) - m1h, router.y(j0) - m1h, router.x(i + 1) + m1h, router.y(j1) + m1h};
    }
    return pin_pads;
}

// An output pin of a Metal1-only cell is reserved too: its NMOS contact strip nearest the cell's
// middle is 3 nodes wide over its 4 top nodes (0.33 x 0.415 um), a rectangle whose centre takes a
// Via1 with its land inside (the kit's outputs have such a segment). Beside the strip lie only the
// gates' poly, and the pads start a halo above the strips' top. Adds its pad to `pin_pads`.
void reserve_output_pads(const CellBuild& cb, const Diffusion& diff, GridRouter& router, PinPads& pin_pads) {
    const Coord m1h = cb.d.m1h, width = cb.geo.width;
    const bool short_strips = cb.m1_only && cb.opt.kit_rows;
    for (const std::string& pin : cb.nl.pins) {
        if (pin_pads.count(pin)) continue;
        const Strip* best = nullptr;
        for (const Strip& st : diff.n_strips)
            if (st.net == pin && st.j1 - st.j0 >= (short_strips ? 2 : 3) &&
                (!best || std::abs(router.x(st.i) - width / 2) < std::abs(router.x(best->i) - width / 2)))
                best = &st;
        if (!best || best->i < 1 || best->i + 1 >= router.nx()) continue;
        // With short strips (the kit floorplan) the segment is as tall as the one-Cont strip
        // (3 nodes, 0.33 x 0.33 um: the Via1's Metal1 land still lies inside): straps pass
        // next to it on the rail side.
        const int jb = short_strips ? best->j1 - 2 : best->j1 - 3;
        std::vector<RouteNode> nodes;
        for (int di = -1; di <= 1; ++di)
            for (int j = jb; j <= best->j1; ++j)
                if (di != 0) nodes.push_back({0, best->i + di, j});
        router.add_terminal(pin, nodes);
        pin_pads[pin] = Box{router.x(best->i - 1) - m1h, router.y(jb) - m1h, router.x(best->i + 1) + m1h,
                            router.y(best->j1) + m1h};
    }
}

// Gate columns of a cell with the Metal2 option: pads, and the poly from each device to its pad.
// Pads of one net in neighbouring columns on the same row are joined by a poly strap and become
// one terminal. Returns the pads.
std::vector<Pad> draw_gate_pads(const CellBuild& cb, Cell& c, GridRouter& router) {
    const RowGeometry& rg = cb.rg;
    const Geometry& geo = cb.geo;
    const Placement& pl = cb.pl;
    const Coord ch = cb.d.ch, pad_half = cb.d.pad_half;
    const LayerKey poly = cb.t.layer("GatPoly"), cont = cb.t.layer("Cont");
    std::vector<Pad> pads;
    for (const GateColumn& gc : pl.columns) {
        const Coord x = gc.x + geo.offset;
        const RowItem* n = gc.n_item >= 0 ? &pl.n[std::size_t(gc.n_item)] : nullptr;
        const RowItem* p = gc.p_item >= 0 ? &pl.p[std::size_t(gc.p_item)] : nullptr;
        if (n && p && n->net == p->net) {
            gate_line(cb, c, poly, x, *n, rg.n_y0, rg.p_y1);
            pads.push_back({n->net, x, geo.pad_lo});
        } else {
            if (n) { gate_line(cb, c, poly, x, *n, rg.n_y0, geo.pad_lo); pads.push_back({n->net, x, geo.pad_lo}); }
            if (p) { gate_line(cb, c, poly, x, *p, rg.p_y1, geo.pad_hi); pads.push_back({p->net, x, geo.pad_hi}); }
        }
    }
    std::stable_sort(pads.begin(), pads.end(), [](const Pad& a, const Pad& b) { return a.y != b.y ? a.y < b.y : a.x < b.x; });
    std::vector<RouteNode> group;
    for (std::size_t k = 0; k < pads.size(); ++k) {
        const Pad& pd = pads[k];
        c.add(poly, {pd.x - pad_half, pd.y - pad_half, pd.x + pad_half, pd.y + pad_half});
        c.add(cont, {pd.x - ch, pd.y - ch, pd.x + ch, pd.y + ch});
        // A 3x3 block of nodes: Metal1 over the Cont with end caps, and the minimum area on its own.
        for (int di = -1; di <= 1; ++di)
            for (int dj = -1; dj <= 1; ++dj) group.push_back({0, cb.col(pd.x) + di, cb.row(pd.y) + dj});
        const bool strap = k + 1 < pads.size() && pads[k + 1].net == pd.net && pads[k + 1].y == pd.y &&
                           pads[k + 1].x - pd.x <= 2 * cb.po.column_pitch;
        if (strap) {
            c.add(poly, {pd.x, pd.y - pad_half, pads[k + 1].x, pd.y + pad_half});
            continue;
        }
        router.add_terminal(pd.net, group);
        group.clear();
    }
    return pads;
}

// Routing, then (the Metal2 option) the pins' Via1 landings kept or repaired (ensure_landings)
// and, in the strict mode, the Metal2 track landings (add_pin_access). Returns the landings.
Landings route_cell(const CellBuild& cb, const std::vector<Pad>& pads, Cell& c, GridRouter& router) {
    const Tech& t = cb.t;
    const Netlist& nl = cb.nl;
    const CellOptions& opt = cb.opt;
    Landings landings;  // pin -> landing node
    try {
        router.route();
        std::vector<PadSite> sites_of_pads;
        for (const Pad& pd : pads) sites_of_pads.push_back({pd.net, cb.col(pd.x), cb.row(pd.y)});
        if (opt.landings && nl.metal2)
            ensure_landings(router, t, nl.pins, sites_of_pads, opt.pad_access, opt.router.max_ripups, opt.any_landing,
                            &landings);
        if (opt.pin_access) add_pin_access(router, t, nl.pins, cb.geo.width);
    } catch (const Error&) {
        // Debug aid: the unfinished layout, for looking at what blocked the router.
        if (std::getenv("CSR_DEBUG_MAP")) router.dump();
        if (const char* dump = std::getenv("CSR_DEBUG_GDS")) {
            router.draw(c, t, router.metal(t));
            Library lib;
            lib.add(c);
            write_gds(lib, dump);
        }
        throw;
    }
    return landings;
}

// The routed metal: supply wires in a rail's band join the rail; the metal drawn, and with short
// strips a Cont wherever the net's Metal1 covers one of its column's places. Returns the metal,
// which the abstract view takes too (bridges included).
GridRouter::NetMetal draw_metal(const CellBuild& cb, const Diffusion& diff, Cell& c, GridRouter& router) {
    const Tech& t = cb.t;
    const Coord ch = cb.d.ch, m1h = cb.d.m1h;
    const int ny = cb.ny;
    const Coord rail = t["row.rail_width"] / 2, h = t["row.height"], sp = t["m1.space_wide"];
    // Supply wires in a rail's band join the rail.
    {
        int vss_top = -1, vdd_bot = ny;
        for (int j = 0; j < ny; ++j) {
            const Coord yy = router.y(j);
            if (yy - m1h < rail + sp) vss_top = j;
            if (yy + m1h > h - rail - sp && vdd_bot == ny) vdd_bot = j;
        }
        router.drop_to_rail(router.net_id("VSS"), 0, vss_top, 0);
        router.drop_to_rail(router.net_id("VDD"), vdd_bot, ny - 1, ny - 1);
    }
    // The drawing and the abstract view take the same metal (bridges included).
    const GridRouter::NetMetal metal = router.metal(t);
    router.draw(c, t, metal);
    // Short strips: a Cont wherever the net's Metal1 covers it with the end-cap enclosure.
    const LayerKey cont = t.layer("Cont");
    for (const ContColumn& cc : diff.cont_cols) {
        const int id = router.net_id(cc.net);
        for (Coord cy : cc.cys) {
            const Coord need_lo = cy - ch - t["m1.cnt_endcap"], need_hi = cy + ch + t["m1.cnt_endcap"];
            Coord reach = need_lo;  // covered up to here, from need_lo upward
            for (int j = 0; j < ny; ++j)
                if (router.owner(0, cc.i, j) == id && router.y(j) - m1h <= reach && router.y(j) + m1h > reach)
                    reach = router.y(j) + m1h;
            if (reach >= need_hi) c.add(cont, {cc.x - ch, cy - ch, cc.x + ch, cy + ch});
        }
    }
    return metal;
}

// Signal pins: labels on Metal1.text, the net's Metal1 as pin shape, and the abstract view.
// The abstract view's signal pin is the Metal1 where the flow's router may land a Via1: the
// net's Metal1 at least pin_edge_keep(t) inside the side edges. The rest of the net's Metal1 is
// listed as an obstruction (drawn the same, in the GDS pin shape too). A Via1 centred anywhere
// on the pin then keeps its Metal1 land half a Metal1 space inside the edge, in any orientation.
// Returns that edge metal (the obstructions' part of the pins' nets).
std::vector<Box> add_signal_pins(const CellBuild& cb, const Diffusion& diff, const GridRouter& router,
                                 const GridRouter::NetMetal& metal, const Landings& landings,
                                 const PinPads& pin_pads, Cell& c) {
    const Tech& t = cb.t;
    const Netlist& nl = cb.nl;
    const Coord m1h = cb.d.m1h, width = cb.geo.width;
    const bool m1_only = cb.m1_only;
    const LayerKey pin = t.layer("Metal1.pin"), txt = t.layer("Metal1.text"), m2pin = t.layer("Metal2.pin");
    const Coord edge_keep = pin_edge_keep(t);
    std::vector<Box> edge_metal;  // signal pins' Metal1 within edge_keep of a side edge
    auto landable = [&](const std::vector<Box>& in, bool keep_edges) {
        std::vector<Box> out;
        for (const Box& b : in) {
            if (b.x0 >= edge_keep && b.x1 <= width - edge_keep) {
                out.push_back(b);
                continue;
            }
            const Box mid{std::max(b.x0, edge_keep), b.y0, std::min(b.x1, width - edge_keep), b.y1};
            if (mid.width() < t["m1.width"]) {  // no landable piece of a wire's width: all of it is edge
                if (keep_edges) edge_metal.push_back(b);
                continue;
            }
            out.push_back(mid);
            if (!keep_edges) continue;
            if (b.x0 < mid.x0) edge_metal.push_back({b.x0, b.y0, mid.x0, b.y1});
            if (b.x1 > mid.x1) edge_metal.push_back({mid.x1, b.y0, b.x1, b.y1});
        }
        return out;
    };
    auto antenna = antenna_areas(diff.regions, diff.row_activ);
    for (const std::string& pname : nl.pins) {
        int id = -1;
        for (int k = 0; k < router.nets(); ++k)
            if (router.net_name(k) == pname) id = k;
        if (id < 0) throw Error(kErrArgument, nl.name + ": pin " + pname + " is not connected to any device");
        const std::vector<Box>& boxes = metal[0][std::size_t(id)];
        static const std::vector<Box> kNone;
        const std::vector<Box>& m2_boxes = m1_only ? kNone : metal[1][std::size_t(id)];
        for (const Box& b : boxes) c.add(pin, b);
        for (const Box& b : m2_boxes) c.add(m2pin, b);
        const Box& b0 = boxes.front();
        c.label(txt, pname, (b0.x0 + b0.x1) / 2 / kGrid * kGrid, (b0.y0 + b0.y1) / 2 / kGrid * kGrid);
        // An output is a drain of the topology's devices (a stage's output); a pin that is only a
        // source, like the hs cells' CLK passed to the keeper gate, stays an input.
        bool driven = false;
        for (const Device& d : nl.devices) driven = driven || d.drn == pname;
        PinInfo info{pname, driven ? "OUTPUT" : "INPUT", "SIGNAL", landable(boxes, true), m2_boxes,
                     m1_only ? kNone : router.via_cuts(id), {}};
        if (info.boxes.empty())
            throw Error(kErrArgument, nl.name + ": pin " + pname + " has no Metal1 " + std::to_string(edge_keep) +
                                          " nm inside the side edges (a Via1 land there would come within half a "
                                          "Metal1 space of a neighbour cell)");
        std::tie(info.gate_area, info.diff_area) = antenna[pname];
        if (const auto it = landings.find(pname); it != landings.end()) {  // its 3 x 3 block, as a rectangle of its own
            const auto [li, lj] = it->second;
            info.whole = {Box{router.x(li - 1) - m1h, router.y(lj - 1) - m1h, router.x(li + 1) + m1h, router.y(lj + 1) + m1h}};
        }
        if (const auto it = pin_pads.find(pname); it != pin_pads.end()) info.whole = {it->second};
        info.whole = landable(info.whole, false);
        c.pins.push_back(info);
    }
    return edge_metal;
}

// Supply pins as the kit's: the rail (drawn by the row frame on Metal1 and Metal1.pin) and the
// supply's Metal1 joined to it. Obstructions: the signal pins' edge metal, Metal1, Via1 and Metal2
// of internal nets, Via1 and Metal2 of the supplies (the pins' own Via1 and Metal2 are part of the
// pin).
void add_supply_pins_and_obstructions(const CellBuild& cb, GridRouter& router, const GridRouter::NetMetal& metal,
                                      const std::vector<Box>& edge_metal, Cell& c) {
    const Tech& t = cb.t;
    const Coord rail = t["row.rail_width"] / 2, h = t["row.height"], width = cb.geo.width;
    const LayerKey pin = t.layer("Metal1.pin"), m1 = t.layer("Metal1"), m2 = t.layer("Metal2");
    for (int net = 0; net < 2; ++net) {
        const std::string name = net == 0 ? "VSS" : "VDD";
        const Box rail_box = net == 0 ? Box{0, -rail, width, rail} : Box{0, h - rail, width, h + rail};
        PinInfo p{name, "INOUT", net == 0 ? "GROUND" : "POWER", {rail_box}, {}, {}, {rail_box}};
        for (const Box& b : metal[0][std::size_t(router.net_id(name))]) {
            c.add(pin, b);
            p.boxes.push_back(b);
        }
        c.pins.push_back(p);
    }
    const LayerKey v1 = t.layer("Via1");
    const std::set<std::string> pin_nets(cb.nl.pins.begin(), cb.nl.pins.end());
    for (const Box& b : edge_metal) c.obstructions.push_back({m1, b});
    for (int k = 0; k < router.nets(); ++k) {
        const std::string& n = router.net_name(k);
        if (pin_nets.count(n)) continue;
        if (!is_supply(n))
            for (const Box& b : metal[0][std::size_t(k)]) c.obstructions.push_back({m1, b});
        if (!cb.m1_only) {
            for (const Box& b : router.via_cuts(k)) c.obstructions.push_back({v1, b});
            for (const Box& b : metal[1][std::size_t(k)]) c.obstructions.push_back({m2, b});
        }
    }
}

// The attempt's figures for `csr cells --report`.
void fill_report(const CellBuild& cb, const GridRouter& router, CellReport* report) {
    if (!report) return;
    report->sites = cb.sites;
    report->n_breaks = cb.pl.n_breaks;
    report->p_breaks = cb.pl.p_breaks;
    report->shared_contacts = cb.pl.shared_contacts;
    report->vias = router.via_count();
    report->ripups = router.ripups();
    report->devices = int(cb.folded.devices.size());
}

Cell generate_once(const Tech& t, const Netlist& nl, const CellOptions& opt, CellReport* report) {
    if (nl.devices.empty()) throw Error(kErrArgument, nl.name + ": no devices");
    CellBuild cb(t, nl, opt);
    frame_rows(cb);
    fold_for_pads(cb);
    place_devices(cb);
    Cell c = frame_cell(cb);
    GridRouter router = set_up_router(cb);
    const Diffusion diff = draw_diffusion(cb, c, router);
    PinPads pin_pads;        // input and output pins' reserved Metal1 pads (Metal1-only cells)
    std::vector<Pad> pads;   // gate pads (the Metal2 option)
    if (cb.m1_only) {
        keep_poly_clear(cb, diff, router);
        draw_gate_lines(cb, c, router);
        pin_pads = reserve_input_pads(cb, router);
        reserve_output_pads(cb, diff, router, pin_pads);
    } else {
        pads = draw_gate_pads(cb, c, router);
    }
    const Landings landings = route_cell(cb, pads, c, router);
    const GridRouter::NetMetal metal = draw_metal(cb, diff, c, router);
    const std::vector<Box> edge_metal = add_signal_pins(cb, diff, router, metal, landings, pin_pads, c);
    add_supply_pins_and_obstructions(cb, router, metal, edge_metal, c);
    fill_report(cb, router, report);
    return c;
}

}  // namespace

namespace {

CellOptions options_for(const CellOptions& opt, const Attempt& a) {
    using PA = CellOptions::PadAccess;
    CellOptions o = opt;
    o.fold_pct = a.fold;
    o.extra_sites = opt.extra_sites + a.extra;
    o.pad_access = a.access == 0 ? PA::All : a.access == 1 ? PA::First : PA::Last;
    o.any_landing = a.any_landing;
    o.kit_rows = a.kit_rank >= 0;
    o.domino = a.dom_rank >= 0;
    o.rank = std::max({0, a.kit_rank, a.dom_rank});
    o.split_columns = a.variant % 2 == 0;
    o.router.reverse_order = a.variant >= 2 && a.variant < 4;
    if (a.variant >= 4) o.router.first_net = a.net;  // the net that failed last goes first
    return o;
}

}  // namespace

Cell generate_cell(const Tech& t, const Netlist& given, const CellOptions& opt, CellReport* report) {
    // The strict pin-access mode (CellOptions::pin_access) is defined by Via1 landings on Metal2
    // tracks: it builds the cell with the Metal2 option.
    Netlist with_m2 = given;
    if (opt.pin_access) with_m2.metal2 = true;
    const Netlist& nl = opt.pin_access ? with_m2 : given;
    // A cell the router cannot complete is tried again with the other column pairing, with the
    // nets in reverse order, with the net that failed routed first, up to three sites wider,
    // then all of that again with fingers folded to 70 % of the row; a routed cell whose pin
    // lacks a Via1 landing is retried with only the first / the last pad of each pin as repair
    // candidates. The first error is reported. A cell that names its attempt (`attempt`, found
    // by such a search) is tried with it first.
    std::string first, failed;
    if (!nl.attempt.empty()) {
        const Attempt a = parse_attempt(nl.attempt, nl.name);
        if (a.kit_rank >= 0 && nl.metal2)
            throw Error(kErrArgument, nl.name + ": attempt '" + nl.attempt + "': the kit floorplan (+kit) needs a cell without the Metal2 option");
        if (a.dom_rank >= 0 && (nl.metal2 || nl.dynamic.size() != 1))
            throw Error(kErrArgument, nl.name + ": attempt '" + nl.attempt + "': the domino floorplan (+dom) needs a cell with one dynamic stage, without the Metal2 option");
        if (a.dom_rank >= domino_arrangements(nl))
            throw Error(kErrArgument, nl.name + ": attempt '" + nl.attempt + "': the domino floorplan has arrangements 0.." + std::to_string(domino_arrangements(nl) - 1));
        try {
            Cell c = generate_once(t, nl, options_for(opt, a), report);
            if (report) report->attempt = attempt_text(a);
            return c;
        } catch (const Error& e) {
            if (std::string(e.what()).find("router:") == std::string::npos) throw;
            if (std::getenv("CSR_DEBUG_ONCE")) throw;  // debug aid: the named attempt alone
        }
    }
    // CSR_ANY_LANDING=1 starts at the second pass (to find the attempt of a cell the first pass
    // cannot build in reasonable time).
    const bool skip_strict = std::getenv("CSR_ANY_LANDING") != nullptr;
    // One attempt of a Metal1-only floorplan: the cell, or nothing with the router's message in
    // `what` (the first one kept for the final error, the failed net for variants 4 and 5).
    std::optional<Cell> built;
    auto try_attempt = [&](const Attempt& a, std::string* what) {
        try {
            built = generate_once(t, nl, options_for(opt, a), report);
            if (report) report->attempt = attempt_text(a);
            return true;
        } catch (const Error& e) {
            *what = e.what();
            if (what->find("router:") == std::string::npos) throw;
            if (std::getenv("CSR_DEBUG_TRIES")) std::fprintf(stderr, "try %s: %s\n", attempt_text(a).c_str(), what->c_str());
            return false;
        }
    };
    auto note_failure = [&](const std::string& what) {
        if (first.empty()) first = what;
        const auto q = what.find("net '");
        if (q != std::string::npos) failed = what.substr(q + 5, what.find('\'', q + 5) - q - 5);
    };
    // A Metal1-only cell with a dynamic stage: the domino floorplan (0..3 extra sites, its
    // arrangements, fingers folded to 100 then 70 % of the row, the pin-pad plans, router
    // variants 0..5), then the floorplans below.
    if (!nl.metal2 && nl.dynamic.size() == 1)
        for (int extra = 0; extra <= 3; ++extra)
            for (int rank = 0; rank < domino_arrangements(nl); ++rank)
                for (int fold : {100, 70})
                    for (int access = 0; access < 3; ++access)
                        for (int variant = 0; variant < 6; ++variant) {
                            Attempt a{fold, extra, variant, access, variant >= 4 ? failed : "", false};
                            a.dom_rank = rank;
                            std::string what;
                            if (try_attempt(a, &what)) return std::move(*built);
                            note_failure(what);
                        }
    // A Metal1-only cell: the kit floorplan first (0..3 extra sites, the row pairs by cost, the
    // pin-pad plans, router variants 0..5), then the stick floorplan below.
    if (!nl.metal2)
        for (int extra = 0; extra <= 3; ++extra)
            for (int rank = 0; rank < 16; ++rank) {
                bool last_rank = false;
                for (int access = 0; access < 3 && !last_rank; ++access)
                    for (int variant = 0; variant < 6; ++variant) {
                        Attempt a{100, extra, variant, access, variant >= 4 ? failed : "", false};
                        a.kit_rank = rank;
                        std::string what;
                        if (try_attempt(a, &what)) return std::move(*built);
                        if (what.find("no row pair") != std::string::npos) { last_rank = true; break; }
                        note_failure(what);
                    }
                if (last_rank) break;
            }
    for (bool any : {false, true})
    for (int fold : {100, 70})
        for (int extra = 0; extra <= (opt.pin_access ? 6 : 3); ++extra)
            for (int variant = 0; variant < 6; ++variant)
                for (int access = 0; access < 3; ++access) {
                    if (!any && skip_strict) break;
                    if (any && !nl.metal2) break;  // no Metal2 land: the second pass is the first
                    const Attempt a{fold, extra, variant, access, variant >= 4 ? failed : "", any};
                    try {
                        Cell c = generate_once(t, nl, options_for(opt, a), report);
                        if (report) report->attempt = attempt_text(a);
                        return c;
                    } catch (const Error& e) {
                        const std::string what = e.what();
                        if (what.find("router:") == std::string::npos) throw;
                        if (std::getenv("CSR_DEBUG_TRIES"))
                            std::fprintf(stderr, "try %s: %s\n", attempt_text(a).c_str(), what.c_str());
                        if (first.empty()) first = what;
                        const auto q = what.find("net '");
                        if (q == std::string::npos) continue;  // a landing: the other repair modes
                        failed = what.substr(q + 5, what.find('\'', q + 5) - q - 5);
                        // A routing failure: the repair mode does not matter, but a Metal1-only
                        // cell's pin-pad plan (the same word) does.
                        if (nl.metal2) break;
                    }
                }
    throw Error(kErrArgument, nl.name + ": " + first);
}

}  // namespace csr
