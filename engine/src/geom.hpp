// Geometry kernel: boxes, texts and cell instances in database units (1 nm).
// Layout is kept as axis-parallel boxes only: every shape the generator draws is Manhattan.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace csr {

using Coord = std::int64_t;

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Box moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    Box grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    Box grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    bool operator==(const Box& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

// A kit layer by GDS number/datatype; the name comes from tech/sg13g2/layers.tsv.
struct LayerKey {
    int layer = 0, datatype = 0;
    bool operator==(const LayerKey& o) const { return layer == o.layer && datatype == o.datatype; }
    bool operator<(const LayerKey& o) const {
        return layer != o.layer ? layer < o.layer : datatype < o.datatype;
    }
};

struct Shape {
    LayerKey layer;
    Box box;
};

struct Text {
    LayerKey layer;
    std::string text;
    Coord x = 0, y = 0;
};

// Placement of another cell of the same library: mirror about the x axis first, then move.
struct Instance {
    std::size_t cell = 0;  // index in Library::cells
    Coord x = 0, y = 0;
    bool mirror_x = false;
};

// A pin as the abstract view (LEF) sees it.
struct PinInfo {
    std::string name;
    std::string direction;  // INPUT | OUTPUT | INOUT
    std::string use;        // SIGNAL | POWER | GROUND
    std::vector<Box> boxes; // Metal1
    std::vector<Box> m2;    // Metal2 of the pin's net inside the cell (part of the pin, not an obstruction)
    std::vector<Box> v1;    // Via1 cuts of the pin's net (part of the pin, as the kit's LEF lists them)
    // Metal1 rectangles (inside `boxes`) the abstract view lists as they are: a supply's rail, the
    // block centred on a signal pin's Via1 landing (its centre is a point the flow's router tries).
    std::vector<Box> whole;
    // Antenna data (nm2): the GatPoly over Activ of the gates on the pin's net, the Activ of its
    // source/drain junctions.
    Coord gate_area = 0, diff_area = 0;
};

struct Cell {
    std::string name;
    std::vector<PinInfo> pins;     // for the abstract view
    std::vector<Shape> obstructions;  // routing metal that is not a pin (abstract view)
    std::vector<Shape> shapes;  // kept in drawing order: output is deterministic
    std::vector<Text> texts;
    std::vector<Instance> instances;

    void add(LayerKey layer, const Box& b) { shapes.push_back({layer, b}); }
    void label(LayerKey layer, const std::string& t, Coord x, Coord y) { texts.push_back({layer, t, x, y}); }
};

struct Library {
    std::string name = "CSR";
    std::vector<Cell> cells;
    std::size_t add(Cell c) { cells.push_back(std::move(c)); return cells.size() - 1; }
    // Index of the cell named `name`, or cells.size() when absent.
    std::size_t find(const std::string& name) const {
        for (std::size_t i = 0; i < cells.size(); ++i)
            if (cells[i].name == name) return i;
        return cells.size();
    }
};

// The union of `boxes` as disjoint rectangles: vertical slabs between the boxes' x edges, each
// cut into the merged y intervals, then neighbouring slabs with equal intervals joined. Abstract
// views list these instead of the router's overlapping wire squares (sorted, deterministic).
std::vector<Box> merge_boxes(const std::vector<Box>& boxes);
// The common part of two boxes (empty() when they do not overlap).
Box intersection(const Box& a, const Box& b);
// The area of the union of `boxes` (nm2).
Coord union_area(const std::vector<Box>& boxes);

}  // namespace csr
