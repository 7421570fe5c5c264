#include "row.hpp"

#include "error.hpp"

namespace csr {

void draw_row_frame(Cell& c, const Tech& t, int sites, const RowFrameOptions& opt) {
    if (sites < 1) throw Error(kErrArgument, "cell width: " + std::to_string(sites) + " sites, must be >= 1");
    const Coord w = Coord(sites) * t["row.site"];
    const Coord h = t["row.height"];
    const Coord rail = t["row.rail_width"] / 2;
    const LayerKey activ = t.layer("Activ"), cont = t.layer("Cont"), m1 = t.layer("Metal1"),
                   m1pin = t.layer("Metal1.pin"), m1txt = t.layer("Metal1.text"), psd = t.layer("pSD"),
                   nwell = t.layer("NWell");

    c.add(t.layer("prBoundary"), {0, 0, w, h});
    // Metal1 rails, drawn and pin, centred on the cell's bottom (VSS) and top (VDD) edges.
    for (LayerKey l : {m1, m1pin}) {
        c.add(l, {0, -rail, w, rail});
        c.add(l, {0, h - rail, w, h + rail});
    }
    c.label(m1txt, "VSS", w / 2, 0);
    c.label(m1txt, "VDD", w / 2, h);

    // Tie strips: Activ across the whole width so that abutted cells merge them.
    const Coord vss_y1 = t["row.vss_tie_y1"];
    c.add(activ, {0, -vss_y1, w, vss_y1});
    c.add(activ, {0, t["row.vdd_tie_y0"], w, t["row.vdd_tie_y1"]});
    const Coord cs = t["cnt.size"];
    for (int k = 0; k < sites; ++k) {
        const Coord x = t["row.tie_cnt_x0"] + k * t["row.tie_cnt_pitch"];
        c.add(cont, {x, t["row.vss_cnt_y0"], x + cs, t["row.vss_cnt_y0"] + cs});
        c.add(cont, {x, t["row.vdd_cnt_y0"], x + cs, t["row.vdd_cnt_y0"] + cs});
    }

    // Implant and well.
    const Coord po = t["row.psd_ovh"];
    c.add(psd, {-po, -t["row.psd_tie_y1"], w + po, t["row.psd_tie_y1"]});
    if (opt.pmos_psd) c.add(psd, {-po, t["row.psd_p_y0"], w + po, t["row.psd_p_y1"]});
    const Coord no = t["row.nwell_ovh"];
    c.add(nwell, {-no, t["row.nwell_y0"], w + no, t["row.nwell_y1"]});
}

Cell row_template(const Tech& t, int sites, const std::string& name) {
    Cell c;
    c.name = name;
    draw_row_frame(c, t, sites);
    return c;
}

}  // namespace csr
