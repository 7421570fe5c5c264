// Grid router: a congested case that only routes after rip-up (and stops at a rip-up limit of 0),
// the unroutable-net error, the halos the rule table gives, and GatPoly with Cont
// as the second layer.
#include "check.hpp"
#include "error.hpp"
#include "router.hpp"

using namespace csr;

// Metal1 only (Metal2 blocked). Net B's two terminals sit above and below row 10; net A runs
// from the left to the right edge. A routed first takes the straight row 10 and walls B off; B
// only fits after A is ripped up and rerouted around B's upper terminal.
static GridRouter congested(const Tech& t, RouterOptions opt) {
    GridRouter r(t, 0, 0, 40, 30, opt);
    for (int i = 0; i < 40; ++i)
        for (int j = 0; j < 30; ++j) r.block(1, i, j);
    r.add_terminal("A", {{0, 0, 10}});
    r.add_terminal("A", {{0, 39, 10}});
    r.add_terminal("B", {{0, 20, 2}});
    r.add_terminal("B", {{0, 20, 17}});
    return r;
}

int main() {
    Tech t = Tech::load(CSR_TECH_DIR);
    {
        GridRouter r = congested(t, {});
        r.route();
        CHECK(r.ripups() >= 1);
        bool b_crosses = false;  // B crosses row 10 (beside its terminals' column); A went round
        for (int i = 18; i <= 22; ++i) b_crosses = b_crosses || r.owner(0, i, 10) == r.net_id("B");
        CHECK(b_crosses);
        CHECK(r.owner(0, 20, 10) != r.net_id("A"));
    }
    {
        // The same case with no rip-up allowed: it stops at the bound, naming the net and the bound.
        RouterOptions none;
        none.max_ripups = 0;
        GridRouter r = congested(t, none);
        CHECK_THROWS(r.route(), "net 'B' cannot be routed (rip-up limit of 0 reached)");
    }
    {
        // Same, but B fully enclosed by A's terminals: no legal path at all.
        GridRouter r(t, 0, 0, 20, 20, {});
        for (int i = 0; i < 20; ++i)
            for (int j = 0; j < 20; ++j) r.block(1, i, j);
        std::vector<RouteNode> ring;
        for (int k = 4; k <= 14; ++k) {
            ring.push_back({0, k, 4}); ring.push_back({0, k, 14});
            ring.push_back({0, 4, k}); ring.push_back({0, 14, k});
        }
        r.add_terminal("A", ring);
        r.add_terminal("B", {{0, 9, 9}});
        r.add_terminal("B", {{0, 19, 19}});
        CHECK_THROWS(r.route(), "net 'B' cannot be routed");
    }
    {
        // Halos follow the rule table: Metal1 wires of two nets keep 4 grid steps (340 nm) between
        // centres, i.e. 180 nm between edges (tests/patches/router-halo-one-step-short.patch makes a
        // copy of the router keep 3, and the kit's DRC catches it: tests/test_planted_patches.py).
        GridRouter ok(t, 0, 0, 12, 12, {});
        ok.add_terminal("A", {{0, 5, 0}});
        ok.add_terminal("A", {{0, 5, 11}});
        ok.add_terminal("B", {{0, 0, 5}});
        ok.route();
        CHECK(ok.owner(0, 5, 5) == ok.net_id("A"));
        // C runs parallel to A's wire: three steps away would be too close.
        ok.add_terminal("C", {{0, 8, 0}});
        ok.add_terminal("C", {{0, 8, 11}});
        ok.route();
        CHECK(ok.owner(0, 8, 5) != ok.net_id("C"));   // detours to keep 4 steps
    }
    {
        // GatPoly as the second layer (RouterOptions::poly): A's Metal1 wall (column 20) splits
        // B's terminals; B passes under it on GatPoly through two Conts, each with its poly land,
        // drawn as GatPoly and Cont (no Metal2, no Via1). Conts only where block_via allows.
        RouterOptions poly;
        poly.poly = true;
        GridRouter r(t, 0, 0, 41, 30, poly);
        std::vector<RouteNode> wall;
        for (int j = 0; j < 30; ++j) wall.push_back({0, 20, j});
        r.add_terminal("A", wall);
        r.add_terminal("B", {{0, 5, 15}});
        r.add_terminal("B", {{0, 35, 15}});
        for (int i = 0; i < 41; ++i)
            for (int j = 0; j < 30; ++j)
                if (j != 3) r.block_via(i, j);  // Conts only on row 3
        r.route();
        CHECK(r.via_count() == 2);
        bool under = false;  // B's poly crosses A's column
        for (int j = 0; j < 30; ++j) under = under || r.owner(1, 20, j) == r.net_id("B");
        CHECK(under);
        Cell c;
        r.draw(c, t, r.metal(t));
        bool poly_drawn = false, cont_drawn = false, m2 = false;
        for (const Shape& s : c.shapes) {
            poly_drawn = poly_drawn || s.layer == t.layer("GatPoly");
            cont_drawn = cont_drawn || s.layer == t.layer("Cont");
            m2 = m2 || s.layer == t.layer("Metal2") || s.layer == t.layer("Via1");
        }
        CHECK(poly_drawn && cont_drawn && !m2);
        int on_row_3 = 0;
        for (int i = 0; i < 41; ++i) on_row_3 += r.via(i, 3) ? 1 : 0;
        CHECK(on_row_3 == 2);
        // The poly land around a Cont is the rule table's: 0.16 cut + 2 x 0.07.
        const auto lands = r.via_lands(r.net_id("B"), 1, t);
        CHECK(!lands.empty() && lands[0].width() == 300 && lands[0].height() == 300);
    }
    return report("test_router");
}
