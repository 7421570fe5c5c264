#include "lef.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "error.hpp"

namespace csr {
namespace {

// The shortest exact decimal of `v` given to `digits` places ("0.48", "-0.22", "0.2418").
std::string decimal(double v, int digits) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.*f", digits, v);
    std::string s = buf;
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s == "-0" ? "0" : s;
}

// Microns of a 1 nm database value; square microns of an area in nm2.
std::string um(Coord nm) { return decimal(double(nm) / 1e3, 3); }
std::string um2(Coord nm2) { return decimal(double(nm2) / 1e6, 6); }

std::string rect(const Box& b) {
    return "RECT " + um(b.x0) + " " + um(b.y0) + " " + um(b.x1) + " " + um(b.y1) + " ;";
}

bool inside(const Box& a, const Box& b) { return a.x0 >= b.x0 && a.y0 >= b.y0 && a.x1 <= b.x1 && a.y1 <= b.y1; }

// The rectangles a port lists on one layer: `whole` as they are, then the merged `boxes` less the
// pieces that lie in one of those; no rectangle twice.
std::vector<Box> port_rects(const std::vector<Box>& boxes, const std::vector<Box>& whole) {
    std::vector<Box> out;
    for (const Box& b : whole)
        if (std::find(out.begin(), out.end(), b) == out.end()) out.push_back(b);
    for (const Box& b : merge_boxes(boxes))
        if (std::none_of(whole.begin(), whole.end(), [&](const Box& w) { return inside(b, w); })) out.push_back(b);
    return out;
}

}  // namespace

std::string lef_text(const Library& lib, const Tech& t) {
    std::ostringstream os;
    os << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    const LayerKey boundary = t.layer("prBoundary"), m1 = t.layer("Metal1"), m2 = t.layer("Metal2"),
                   v1 = t.layer("Via1");
    for (const Cell& c : lib.cells) {
        if (c.pins.empty()) continue;  // only library cells have an abstract view
        Box bb;
        bool found = false;
        for (const Shape& s : c.shapes)
            if (s.layer == boundary) { bb = s.box; found = true; }
        if (!found) throw Error(kErrInternal, c.name + ": no prBoundary for the LEF SIZE");
        os << "MACRO " << c.name << "\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN " << c.name << " 0 0 ;\n"
           << "  SIZE " << um(bb.width()) << " BY " << um(bb.height()) << " ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n";
        for (const PinInfo& p : c.pins) {
            os << "  PIN " << p.name << "\n    DIRECTION " << p.direction << " ;\n    USE " << p.use << " ;\n";
            if (p.use != "SIGNAL") os << "    SHAPE ABUTMENT ;\n";
            // Antenna data as the kit writes it: the diffusion, then the gate area under its model.
            if (p.diff_area > 0) os << "    ANTENNADIFFAREA " << um2(p.diff_area) << " LAYER Metal1 ;\n";
            if (p.gate_area > 0)
                os << "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA " << um2(p.gate_area) << " LAYER Metal1 ;\n";
            os << "    PORT\n      LAYER Metal1 ;\n";
            for (const Box& b : port_rects(p.boxes, p.whole)) os << "        " << rect(b) << "\n";
            if (!p.m2.empty()) {
                os << "      LAYER Metal2 ;\n";
                for (const Box& b : merge_boxes(p.m2)) os << "        " << rect(b) << "\n";
            }
            if (!p.v1.empty()) {  // each cut as it is (cuts are never merged)
                os << "      LAYER Via1 ;\n";
                for (const Box& b : p.v1) os << "        " << rect(b) << "\n";
            }
            os << "    END\n  END " << p.name << "\n";
        }
        bool any = false;
        for (LayerKey l : {m1, v1, m2}) {
            std::vector<Box> boxes;
            for (const Shape& s : c.obstructions)
                if (s.layer == l) boxes.push_back(s.box);
            if (boxes.empty()) continue;
            if (!any) { os << "  OBS\n"; any = true; }
            os << "    LAYER " << (l == m1 ? "Metal1" : l == v1 ? "Via1" : "Metal2") << " ;\n";
            for (const Box& b : l == v1 ? boxes : merge_boxes(boxes)) os << "      " << rect(b) << "\n";
        }
        if (any) os << "  END\n";
        os << "END " << c.name << "\n\n";
    }
    os << "END LIBRARY\n";
    return os.str();
}

void write_lef(const Library& lib, const Tech& t, const std::string& path) {
    const std::string text = lef_text(lib, t);
    const std::string tmp = path + ".tmp";
    {
        std::ofstream f(tmp);
        if (!(f << text)) { std::remove(tmp.c_str()); throw Error(kErrFile, path + ": cannot write the file"); }
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) {
        std::remove(tmp.c_str());
        throw Error(kErrFile, path + ": cannot write the file");
    }
}

}  // namespace csr
