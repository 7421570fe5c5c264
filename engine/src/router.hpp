// Grid router on two layers with rip-up and reroute: Metal1 and, above it, Metal2 joined by Via1,
// or (RouterOptions::poly) Metal1 and, below it, GatPoly joined by Cont, as the kit wires its cells.
//
// Wires run on a uniform grid (pitch 85 nm by default). A node owned by a net draws a square of the
// layer's wire width; adjacent nodes of a net overlap and merge. Spacing is kept by halos: a node
// may not be within `halo` grid steps (Chebyshev) of another net's node on the same layer, which
// the rule table turns into DRC-clean distances (see router.cpp). Terminal nodes (contact strips,
// gate pads, rails) are given beforehand and are never ripped up.
#pragma once
#include <array>
#include <string>
#include <vector>

#include "geom.hpp"
#include "tech.hpp"

namespace csr {

struct RouteNode {
    int layer, i, j;  // layer 0 = Metal1, 1 = Metal2 (or GatPoly with RouterOptions::poly)
};

struct RouterOptions {
    Coord pitch = 85;
    int max_ripups = 60;
    bool reverse_order = false;  // route the nets in the reverse of the usual order
    std::string first_net;       // route this net before all others (a net that failed before)
    // Layer 1 is GatPoly and the via a Cont on poly (rules gat.*, cnt.*), not Metal2 with Via1:
    // a cell wired on GatPoly, Cont and Metal1 alone.
    bool poly = false;
};

class GridRouter {
public:
    // Grid nodes at (x0 + i*pitch, y0 + j*pitch), 0 <= i < nx, 0 <= j < ny.
    GridRouter(const Tech& t, Coord x0, Coord y0, int nx, int ny, const RouterOptions& opt);

    int net_id(const std::string& name);  // creates the net on first use
    const std::string& net_name(int id) const { return names_[std::size_t(id)]; }

    // A terminal: a group of nodes that are already connected (a contact strip, a pad, a rail).
    // Virtual nodes lie inside existing metal (a rail): they connect but are not drawn.
    void add_terminal(const std::string& net, const std::vector<RouteNode>& nodes, bool is_virtual = false);
    // Nodes no net may use on `layer` (keep-out), and nodes only `net` may use.
    void block(int layer, int i, int j, int only_net = -1);
    // No via at (i, j), for any net (a Cont on poly too near Activ, say).
    void block_via(int i, int j) { if (inside(i, j)) via_block_[std::size_t(i * ny_ + j)] = true; }

    // Routes every net; throws csr::Error naming the first net that cannot be routed.
    void route();
    // Metal1 of `net` in rows j_lo..j_hi drops straight to row j_to (a rail's band: a wire there
    // joins the rail instead of leaving a slit beside it).
    void drop_to_rail(int net, int j_lo, int j_hi, int j_to);

    Coord x(int i) const { return x0_ + i * pitch_; }
    Coord y(int j) const { return y0_ + j * pitch_; }
    int nx() const { return nx_; }
    int ny() const { return ny_; }
    int owner(int layer, int i, int j) const { return owner_[idx(layer, i, j)]; }
    bool via(int i, int j) const { return via_[std::size_t(i * ny_ + j)] >= 0; }
    int via_net(int i, int j) const { return via_[std::size_t(i * ny_ + j)]; }
    int ripups() const { return ripups_; }
    int via_count() const;
    int nets() const { return int(names_.size()); }
    void dump() const;  // the ownership map on stderr (debugging)

    // Whether `net` may own node (l, i, j): its own already, or free and legal for it.
    bool can_take(int net, int l, int i, int j) const {
        const int o = owner_[idx(l, i, j)];
        return o == net ? !virtual_[idx(l, i, j)] : (o < 0 && legal(net, l, i, j));
    }
    // Other routed nets' nodes in the way of `net` at (l, i, j), collected in `who`: 0 free or
    // own, -1 unusable (blocked, a terminal of another net near). route() may be called again
    // after rip_up() and new terminals: it connects every net left with several groups.
    int occupancy(int net, int l, int i, int j, std::vector<int>* who) const;
    // Whether `net` may place a via at (i, j) (landings and cut spacing; the nodes themselves
    // are checked with can_take).
    bool via_legal(int net, int i, int j) const { return legal_via(net, i, j); }
    void rip_up(int net);
    void set_max_ripups(int n) { opt_.max_ripups = n; }

    // Every net's metal as drawn, per layer and net (metal[layer][net]): wires, via landing pads
    // and same-net bridges. The cell's drawing and its abstract view both take these boxes.
    using NetMetal = std::array<std::vector<std::vector<Box>>, 2>;
    NetMetal metal(const Tech& t) const;
    // Draws `metal` (from metal()) and every net's vias into `cell`.
    void draw(Cell& cell, const Tech& t, const NetMetal& metal) const;
    // Wire boxes of one net on a layer, and the via landing pads it has there.
    std::vector<Box> net_boxes(int net, int layer) const;
    std::vector<Box> via_lands(int net, int layer, const Tech& t) const;
    // The cuts between the two layers of one net, as drawn: Via1, or Cont with the GatPoly layer.
    std::vector<Box> via_cuts(int net) const;
    // Same-net bridges of one net, given every net's metal on the layer.
    std::vector<Box> bridges(int net, int layer, const Tech& t, const std::vector<std::vector<Box>>& all) const;

private:
    std::size_t idx(int l, int i, int j) const { return std::size_t((l * nx_ + i) * ny_ + j); }
    bool inside(int i, int j) const { return i >= 0 && j >= 0 && i < nx_ && j < ny_; }
    bool legal(int net, int l, int i, int j) const;
    bool legal_via(int net, int i, int j) const;
    int conflicts(int net, int l, int i, int j, std::vector<int>* who) const;
    bool connect(int net, bool soft, std::vector<int>* victims);
    int connect_once(int net, bool soft, std::vector<int>* victims, std::vector<std::size_t>* banned);
    bool route_net(int net, bool soft, std::vector<int>* victims);
    void rip(int net);
    void fill_gaps(int net);
    bool covered_between(int net, int l, std::pair<int, int> a, std::pair<int, int> b) const;
    void fix_area(int net);
    // Ownership changes go through these, which keep the neighbourhood maps up to date.
    void set_owner(int l, int i, int j, int net);  // net -1 releases the node
    void set_via(int i, int j, int net);
    using Near = std::vector<std::pair<int, int>>;  // (net, count) of nets reaching a node
    static void bump(Near& v, int net, int d);
    static bool only_mine(const Near& v, int net);
    void spread(std::vector<Near>& map, int l, int i, int j, int rx, int ry, int net, int d);

    Coord x0_, y0_, pitch_;
    int nx_, ny_;
    int halo_[2];
    int wide_halo_[2];     // the same beside metal wider than the wide-line threshold          // wire to other-net wire, per layer (Chebyshev, inclusive)
    int via_hx_[2], via_hy_[2];  // via landing pad to other-net wire, per layer: x and y reach
    int via_via_x_, via_via_y_;  // via to any other via
    bool near_via(int l, int di, int dj) const { return std::abs(di) <= via_hx_[l] && std::abs(dj) <= via_hy_[l]; }
    std::vector<std::string> names_;
    std::vector<int> owner_;        // per layer/node: net or -1
    std::vector<bool> fixed_;       // terminal node: never ripped
    std::vector<bool> virtual_;     // node inside existing metal: not drawn
    std::vector<int> only_;         // per layer/node: -1 free, -2 blocked, else only that net
    std::vector<int> via_;          // per (i, j): net with a via there, or -1
    // Which nets reach each node: wires within the wire halo, wires within a via's reach (for
    // placing a via), other nets' via pads, cuts of any net, and fixed (terminal) wires.
    std::vector<Near> near_wire_, near_wide_, near_land_, near_cut_, near_fixed_;
    std::vector<std::vector<std::vector<RouteNode>>> terms_;  // per net: terminal groups
    std::vector<std::vector<std::vector<RouteNode>>> orig_terms_;  // the same as given
    int ripups_ = 0;
    std::vector<long> hist_;   // per layer/node: times the node was contested (history cost)
    static constexpr long kHist = 40;
    std::vector<long> dist_, prev_;            // A* buffers, reused between searches
    std::vector<char> done_;
    std::vector<std::size_t> touched_;
    RouterOptions opt_;
    long m1_area_, m2_area_;  // minimum area of layer 0 and layer 1
    Coord half_[2];  // half wire width per layer
    Coord via_half_;                 // half the cut
    Coord land_x_[2], land_y_[2];    // half the via's landing pad per layer: across and along y
    Coord space_[2];                 // spacing per layer
    std::vector<bool> via_block_;    // per (i, j): no via
};

}  // namespace csr
