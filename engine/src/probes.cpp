#include "probes.hpp"

#include <functional>
#include <map>

#include "error.hpp"
#include "row.hpp"

namespace csr {
namespace {

// Drawing context of one probe. Every dimension other than the one under test is drawn with a
// comfortable margin over its own rule, so that only the rule under test can fire.
struct Pen {
    const Tech& t;
    Cell& c;
    bool own_ties = false;  // the probe draws its own substrate tie (no harness ptap)

    void box(const char* layer, Coord x0, Coord y0, Coord x1, Coord y1) { c.add(t.layer(layer), {x0, y0, x1, y1}); }
    Coord cs() const { return t["cnt.size"]; }
    // A Cont with lower-left (x, y) and a Metal1 pad over it (80 nm sides, 150 nm ends: M1.c1, M1.d).
    void cont(Coord x, Coord y) {
        box("Cont", x, y, x + cs(), y + cs());
        box("Metal1", x - 80, y - 150, x + cs() + 80, y + cs() + 150);
    }
    // A contacted Activ tap centred in (x0,y0)-(x1,y1); p = substrate tie (pSD), else NWell tie.
    void tap(Coord x0, Coord y0, Coord x1, Coord y1, bool p) {
        box("Activ", x0, y0, x1, y1);
        if (p) box("pSD", x0 - 100, y0 - 100, x1 + 100, y1 + 100);
        Coord cx = (x0 + x1) / 2 / kGrid * kGrid - cs() / 2, cy = (y0 + y1) / 2 / kGrid * kGrid - cs() / 2;
        cont(cx, cy);
    }
    // A straight NMOS/PMOS-free transistor: Activ (x0,y0)-(x1,y1) crossed by a vertical gate of
    // length l at gx with end caps `cap` (bottom) and `cap_top`.
    void gate(Coord x0, Coord y0, Coord x1, Coord y1, Coord gx, Coord l, Coord cap = 300, Coord cap_top = 300) {
        box("Activ", x0, y0, x1, y1);
        box("GatPoly", gx, y0 - cap, gx + l, y1 + cap_top);
    }
    // A Via1 with lower-left (x, y), Metal1 and Metal2 grown by `m` on every side.
    void via(Coord x, Coord y, Coord m1 = 100, Coord m2 = 100) {
        Coord v = t["v1.size"];
        box("Via1", x, y, x + v, y + v);
        box("Metal1", x - m1, y - m1, x + v + m1, y + v + m1);
        box("Metal2", x - m2, y - m2, x + v + m2, y + v + m2);
    }
    // A P+ Activ box inside an NWell, with its NWell tie (LU.a) 1.5 um to the right.
    void pdiff_in_nwell(Coord x0, Coord y0, Coord x1, Coord y1, Coord psd_enc_left) {
        box("Activ", x0, y0, x1, y1);
        box("pSD", x0 - psd_enc_left, y0 - 180, x1 + 180, y1 + 180);
        tap(x1 + 1500, y0, x1 + 2300, y0 + 800, false);
    }
};

// A rectangle of area >= a with one side w (on the grid); `tight` shortens the other side by a step.
Box area_box(long a, Coord w, bool tight) {
    Coord h = (a + w - 1) / w;
    h = (h + kGrid - 1) / kGrid * kGrid;
    if (tight) h -= kGrid;
    return {0, 0, w, h};
}

using ProbeFn = std::function<void(Pen&, long v, bool tight)>;

const std::map<std::string, ProbeFn>& probe_table() {
    static const std::map<std::string, ProbeFn> table = {
        {"act.width", [](Pen& p, long v, bool) { p.box("Activ", 0, 0, v, 2000); }},
        {"act.space", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("Activ", 1000 + v, 0, 2000 + v, 1000);
         }},
        {"act.sd_ext", [](Pen& p, long v, bool) { p.gate(1000 - v, 0, 1730, 800, 1000, 130); }},
        {"act.area", [](Pen& p, long v, bool tight) {
             Box b = area_box(v, 200, tight);
             p.box("Activ", b.x0, b.y0, b.x1, b.y1);
         }},
        {"gat.width", [](Pen& p, long v, bool) { p.box("GatPoly", 0, 0, v, 2000); }},
        {"gat.length", [](Pen& p, long v, bool) { p.gate(0, 0, 1000, 800, 435, v); }},
        {"gat.space", [](Pen& p, long v, bool) {
             p.box("GatPoly", 0, 0, 200, 2000);
             p.box("GatPoly", 200 + v, 0, 400 + v, 2000);
         }},
        {"gat.endcap", [](Pen& p, long v, bool) { p.gate(0, 0, 1000, 800, 435, 130, v, 300); }},
        {"gat.to_act", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("GatPoly", 1000 + v, 0, 1200 + v, 1000);
         }},
        {"gat.area", [](Pen& p, long v, bool tight) {
             Box b = area_box(v, 300, tight);
             p.box("GatPoly", b.x0, b.y0, b.x1, b.y1);
         }},
        {"cnt.size", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("Cont", 300, 300, 300 + v, 300 + v);
             p.box("Metal1", 220, 150, 300 + v + 80, 300 + v + 150);
         }},
        {"cnt.space", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1500, 1000);
             Coord x2 = 300 + p.cs() + v;
             p.box("Cont", 300, 420, 300 + p.cs(), 420 + p.cs());
             p.box("Cont", x2, 420, x2 + p.cs(), 420 + p.cs());
             p.box("Metal1", 220, 270, x2 + p.cs() + 80, 420 + p.cs() + 150);
         }},
        {"cnt.act_enc", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.cont(v, 420);
         }},
        {"cnt.poly_enc", [](Pen& p, long v, bool) {
             p.box("GatPoly", 0, 0, v + p.cs() + 200, 600);
             p.cont(v, 220);
         }},
        {"cnt.poly_to_act", [](Pen& p, long v, bool) {
             // A wide gate whose end cap carries the contact: no poly edge faces the Activ (Gat.d).
             p.gate(0, 0, 1000, 800, 350, 300, 300, v + p.cs() + 70);
             p.cont(420, 800 + v);
         }},
        {"cnt.to_gate", [](Pen& p, long v, bool) {
             p.gate(0, 0, 1200, 800, 600, 130);
             p.cont(600 - v - p.cs(), 320);
         }},
        {"m1.width", [](Pen& p, long v, bool) { p.box("Metal1", 0, 0, v, 2000); }},
        {"m1.space", [](Pen& p, long v, bool) {  // 280 wide: below the M1.e wide-line threshold
             p.box("Metal1", 0, 0, 280, 2000);
             p.box("Metal1", 280 + v, 0, 560 + v, 2000);
         }},
        {"m1.space_wide", [](Pen& p, long v, bool) {  // a 400 nm line beside a 160 nm one over 2 um
             p.box("Metal1", 0, 0, 400, 2500);
             p.box("Metal1", 400 + v, 250, 560 + v, 2250);
         }},
        {"m1.cnt_endcap", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("Cont", 420, 420, 420 + p.cs(), 420 + p.cs());
             p.box("Metal1", 420, 420 - v, 420 + p.cs(), 1580);
         }},
        {"m1.area", [](Pen& p, long v, bool tight) {
             Box b = area_box(v, 300, tight);
             p.box("Metal1", b.x0, b.y0, b.x1, b.y1);
         }},
        {"v1.size", [](Pen& p, long v, bool) {
             p.box("Via1", 100, 100, 100 + v, 100 + v);
             p.box("Metal1", 0, 0, v + 200, v + 200);
             p.box("Metal2", 0, 0, v + 200, v + 200);
         }},
        {"v1.space", [](Pen& p, long v, bool) {
             Coord s = p.t["v1.size"], x2 = 100 + s + v;
             p.box("Via1", 100, 100, 100 + s, 100 + s);
             p.box("Via1", x2, 100, x2 + s, 100 + s);
             p.box("Metal1", 0, 0, x2 + s + 100, s + 200);
             p.box("Metal2", 0, 0, x2 + s + 100, s + 200);
         }},
        {"v1.m1_enc", [](Pen& p, long v, bool) {
             Coord s = p.t["v1.size"];
             p.box("Via1", v, 100, v + s, 100 + s);
             p.box("Metal1", 0, 0, v + s + 100, s + 200);
             p.box("Metal2", v - 100, 0, v + s + 100, s + 200);
         }},
        {"v1.m1_endcap", [](Pen& p, long v, bool) {
             Coord s = p.t["v1.size"];
             p.box("Via1", 10, v, 10 + s, v + s);
             p.box("Metal1", 0, 0, s + 20, 1000);
             p.box("Metal2", -90, v - 100, s + 110, v + s + 100);
         }},
        {"m2.width", [](Pen& p, long v, bool) { p.box("Metal2", 0, 0, v, 2000); }},
        {"m2.space", [](Pen& p, long v, bool) {  // 300 wide: below the M2.e wide-line threshold
             p.box("Metal2", 0, 0, 300, 2000);
             p.box("Metal2", 300 + v, 0, 600 + v, 2000);
         }},
        {"m2.space_wide", [](Pen& p, long v, bool) {  // a 500 nm line beside a 200 nm one over 2 um
             p.box("Metal2", 0, 0, 500, 2500);
             p.box("Metal2", 500 + v, 250, 700 + v, 2250);
         }},
        {"m2.v1_enc", [](Pen& p, long v, bool) {
             Coord s = p.t["v1.size"];
             p.box("Via1", v, 100, v + s, 100 + s);
             p.box("Metal2", 0, -200, v + s + 100, s + 400);  // tall enough for M2.d at any v
             p.box("Metal1", v - 100, 0, v + s + 100, s + 200);
         }},
        {"m2.v1_endcap", [](Pen& p, long v, bool) {
             Coord s = p.t["v1.size"];
             p.box("Via1", 5, v, 5 + s, v + s);
             p.box("Metal2", 0, 0, s + 10, 1000);
             p.box("Metal1", -95, v - 100, s + 105, v + s + 100);
         }},
        {"m2.area", [](Pen& p, long v, bool tight) {
             Box b = area_box(v, 360, tight);
             p.box("Metal2", b.x0, b.y0, b.x1, b.y1);
         }},
        {"nw.width", [](Pen& p, long v, bool) { p.box("NWell", 0, 0, v, 3000); }},
        {"nw.space", [](Pen& p, long v, bool) {
             // Two wells joined by their ties and Metal1: the same net, so NW.b (not NW.b1) applies.
             Coord x2 = 2000 + v;
             p.box("NWell", 0, 0, 2000, 2000);
             p.box("NWell", x2, 0, x2 + 2000, 2000);
             p.tap(600, 600, 1400, 1400, false);
             p.tap(x2 + 600, 600, x2 + 1400, 1400, false);
             p.box("Metal1", 920, 770, x2 + 1160, 1230);
         }},
        {"nw.pact_enc", [](Pen& p, long v, bool) {
             p.box("NWell", 0, 0, 5000, 2000);
             p.pdiff_in_nwell(v, 500, v + 1000, 1300, 180);
         }},
        {"nw.to_nact", [](Pen& p, long v, bool) {
             p.box("NWell", 0, 0, 2000, 2000);
             p.tap(600, 600, 1400, 1400, false);
             p.box("Activ", 2000 + v, 0, 3000 + v, 1000);
         }},
        {"nw.ntap_enc", [](Pen& p, long v, bool) {
             p.box("NWell", 0, 0, 2000, 2000);
             p.tap(v, 600, v + 800, 1400, false);
         }},
        {"nw.to_ptap", [](Pen& p, long v, bool) {
             p.box("NWell", 0, 0, 2000, 2000);
             p.tap(600, 600, 1400, 1400, false);
             p.tap(2000 + v, 0, 3000 + v, 1000, true);
         }},
        {"psd.width", [](Pen& p, long v, bool) { p.box("pSD", 0, 0, v, 2000); }},
        {"psd.space", [](Pen& p, long v, bool) {
             p.box("pSD", 0, 0, 600, 2000);
             p.box("pSD", 600 + v, 0, 1200 + v, 2000);
         }},
        {"psd.pact_enc_nw", [](Pen& p, long v, bool) {
             p.box("NWell", 0, 0, 5000, 2000);
             p.pdiff_in_nwell(1000, 500, 2000, 1300, v);
         }},
        {"psd.pact_enc_pw", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("pSD", -v, -100, 1100, 1100);
         }},
        {"psd.to_nact_pw", [](Pen& p, long v, bool) {
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("pSD", 1000 + v, 0, 2000 + v, 1000);
         }},
        {"psd.pgate_enc", [](Pen& p, long v, bool) {
             p.box("NWell", -1000, -1000, 4000, 2500);
             p.gate(0, 0, 1000, 800, 435, 130, 400, 300);
             p.box("pSD", -180, -v, 1180, 1100);
             p.tap(2200, 0, 3000, 800, false);
         }},
        {"psd.to_ngate", [](Pen& p, long v, bool) {
             p.gate(0, 0, 1000, 800, 435, 130);
             p.box("pSD", -500, 800 + v, 1500, 1400 + v);
         }},
        {"psd.area", [](Pen& p, long v, bool tight) {
             Box b = area_box(v, 500, tight);
             p.box("pSD", b.x0, b.y0, b.x1, b.y1);
         }},
        {"lu.ptap_dist", [](Pen& p, long v, bool) {
             // The deck flags an N+Activ none of whose parts lies within reach of a substrate tie.
             p.own_ties = true;
             p.box("Activ", 0, 0, 1000, 1000);
             p.tap(1000 + v, 0, 2000 + v, 1000, true);
         }},
        {"lu.ntap_dist", [](Pen& p, long v, bool) {
             // Any portion of the P+Activ farther than the value from the NWell tie is flagged.
             p.box("NWell", -1000, -1000, v + 2000, 2000);
             p.box("Activ", 0, 0, 1000, 1000);
             p.box("pSD", -180, -180, 1180, 1180);
             p.tap(v, 0, v + 800, 1000, false);
         }},
    };
    return table;
}

std::string cell_name(const std::string& rule, ProbeVariant v) {
    std::string n = "P_";
    for (char ch : rule) n += (ch == '.' ? '_' : ch);
    return n + (v == ProbeVariant::At ? "_AT" : "_TIGHT");
}

constexpr Coord kSlot = 15000;        // pitch of ordinary probe slots
constexpr Coord kLatchupSlot = 60000; // probes that test tie reach keep 60 um from any other tie

}  // namespace

long tight_value(const Rule& r) {
    switch (r.kind) {
        case RuleKind::Max: return r.value + kGrid;
        case RuleKind::Row: throw Error(kErrArgument, "rule '" + r.name + "' is a row value: no tight probe");
        default: return r.unit == "nm2" ? r.value : r.value - kGrid;  // areas: one side shortened
    }
}

Cell make_probe(const Tech& t, const std::string& rule, ProbeVariant variant, const std::string& name) {
    const Rule& r = t.rule(rule);
    auto it = probe_table().find(rule);
    if (it == probe_table().end() || r.kind == RuleKind::Row)
        throw Error(kErrUnknown, "rule '" + rule + "' has no DRC probe");
    Cell c;
    c.name = name;
    Pen pen{t, c};
    const bool tight = variant == ProbeVariant::Tight;
    it->second(pen, tight ? tight_value(r) : r.value, tight);
    // LU.b: every N+Activ needs a substrate tie within 20 um; the harness tie sits 3 um below.
    if (!pen.own_ties) pen.tap(0, -4000, 1000, -3000, true);
    return c;
}

std::vector<std::string> probe_rules(const Tech& t) {
    std::vector<std::string> out;
    for (const Rule& r : t.rules())
        if (r.kind != RuleKind::Row) out.push_back(r.name);
    return out;
}

Library probe_library(const Tech& t, const std::vector<std::string>& wanted, const std::string& top,
                      std::vector<ProbeInfo>* index) {
    Library lib;
    lib.name = "CSR_PROBES";
    Cell topc;
    topc.name = top;
    const std::vector<std::string> rules = wanted.empty() ? probe_rules(t) : wanted;
    Coord x = 0, lu_x = 0;
    std::vector<std::pair<std::size_t, Box>> placed;
    for (std::size_t i = 0; i < rules.size(); ++i) {
        const Rule& r = t.rule(rules[i]);
        const bool lu = r.name.rfind("lu.", 0) == 0;
        for (ProbeVariant var : {ProbeVariant::At, ProbeVariant::Tight}) {
            const long v = var == ProbeVariant::At ? r.value : tight_value(r);
            std::size_t ci = lib.add(make_probe(t, r.name, var, cell_name(r.name, var)));
            Coord px, py;
            if (lu) {  // latch-up probes on their own row, far from every other tie
                px = lu_x; py = 4 * kSlot;
                lu_x += kLatchupSlot;
            } else {
                px = x; py = var == ProbeVariant::At ? 0 : kSlot;
            }
            topc.instances.push_back({ci, px, py, false});
            Box slot{px - kSlot / 3, py - kSlot / 3, px + 2 * kSlot / 3, py + 2 * kSlot / 3};
            if (lu) slot = {px - kLatchupSlot / 2, py - kSlot, px + kLatchupSlot / 2, py + kSlot};
            if (index)
                index->push_back({lib.cells[ci].name, r.name, var, v,
                                  var == ProbeVariant::At ? std::string() : r.rules, slot});
        }
        if (!lu) x += kSlot;
    }
    // Row template: alone, abutted left/right, and mirrored top/bottom rows sharing rails.
    const int sites = 4;
    std::size_t tpl = lib.add(row_template(t, sites, "ROW_TEMPLATE"));
    Cell arr;
    arr.name = "ROW_ARRAY";
    const Coord w = sites * t["row.site"], h = t["row.height"];
    for (int row = 0; row < 3; ++row)
        for (int col = 0; col < 3; ++col) {
            const bool mirror = row % 2 == 1;  // mirrored about x: the row below shares its rail
            arr.instances.push_back({tpl, col * w, mirror ? (row + 1) * h : row * h, mirror});
        }
    std::size_t ai = lib.add(arr);
    const Coord ry = 2 * kSlot;
    topc.instances.push_back({tpl, 0, ry, false});
    topc.instances.push_back({ai, kSlot, ry, false});
    if (index) {
        index->push_back({"ROW_TEMPLATE", "row", ProbeVariant::At, 0, "", {-kSlot / 3, ry - kSlot / 3, 2 * kSlot / 3, ry + 2 * kSlot / 3}});
        index->push_back({"ROW_ARRAY", "row", ProbeVariant::At, 0, "", {2 * kSlot / 3, ry - kSlot / 3, 2 * kSlot, ry + 2 * kSlot / 3}});
    }
    lib.add(topc);
    return lib;
}

}  // namespace csr
