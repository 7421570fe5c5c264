// C ABI over the engine: every entry point catches everything and turns it into a return code.
#include "csr/csr.h"

#include <sstream>
#include <string>

#include "error.hpp"
#include "cellgen.hpp"
#include "gds.hpp"
#include "primitives.hpp"
#include "probes.hpp"
#include "row.hpp"
#include "topology.hpp"
#include "tech.hpp"

struct csr_tech {
    csr::Tech tech;
};
struct csr_library {
    csr::Library lib;
};

namespace {

thread_local std::string g_last_error;

template <class Fn>
int guarded(Fn fn) {
    try {
        g_last_error.clear();
        fn();
        return CSR_OK;
    } catch (const csr::Error& e) {
        g_last_error = e.what();
        return e.code;
    } catch (const std::exception& e) {
        g_last_error = std::string("internal error: ") + e.what();
        return CSR_EINTERNAL;
    } catch (...) {
        g_last_error = "internal error";
        return CSR_EINTERNAL;
    }
}

void need(const void* p, const char* what) {
    if (!p) throw csr::Error(CSR_EARGUMENT, std::string(what) + ": NULL pointer");
}

const csr::Cell& cell_at(const csr_library* lib, int cell) {
    need(lib, "lib");
    if (cell < 0 || std::size_t(cell) >= lib->lib.cells.size())
        throw csr::Error(CSR_EARGUMENT, "cell index " + std::to_string(cell) + " out of range 0.." +
                                            std::to_string(int(lib->lib.cells.size()) - 1));
    return lib->lib.cells[std::size_t(cell)];
}

void check_index(int i, std::size_t n, const char* what) {
    if (i < 0 || std::size_t(i) >= n)
        throw csr::Error(CSR_EARGUMENT, std::string(what) + " index " + std::to_string(i) + " out of range 0.." +
                                            std::to_string(int(n) - 1));
}

}  // namespace

extern "C" {

const char* csr_version(void) { return "0.1.0"; }
const char* csr_last_error(void) { return g_last_error.c_str(); }

int csr_tech_load(const char* dir, csr_tech** out) {
    return guarded([&] {
        need(dir, "dir");
        need(out, "out");
        *out = nullptr;
        auto* t = new csr_tech{csr::Tech::load(dir)};
        *out = t;
    });
}

void csr_tech_free(csr_tech* tech) { delete tech; }

int csr_tech_rule_count(const csr_tech* tech, int* out) {
    return guarded([&] { need(tech, "tech"); need(out, "out"); *out = int(tech->tech.rules().size()); });
}

int csr_tech_rule_name(const csr_tech* tech, int i, const char** out) {
    return guarded([&] {
        need(tech, "tech"); need(out, "out");
        check_index(i, tech->tech.rules().size(), "rule");
        *out = tech->tech.rules()[std::size_t(i)].name.c_str();
    });
}

int csr_tech_rule_value(const csr_tech* tech, const char* name, long* out) {
    return guarded([&] { need(tech, "tech"); need(name, "name"); need(out, "out"); *out = tech->tech[name]; });
}

int csr_tech_set_rule(csr_tech* tech, const char* name, long value) {
    return guarded([&] { need(tech, "tech"); need(name, "name"); tech->tech.set(name, value); });
}

int csr_library_new(const char* name, csr_library** out) {
    return guarded([&] {
        need(name, "name"); need(out, "out");
        auto* l = new csr_library;
        l->lib.name = name;
        *out = l;
    });
}

void csr_library_free(csr_library* lib) { delete lib; }

int csr_library_add_probes(csr_library* lib, const csr_tech* tech, const char* rules, const char* top) {
    return guarded([&] {
        need(lib, "lib"); need(tech, "tech"); need(top, "top");
        std::vector<std::string> names;
        if (rules && *rules) {
            std::stringstream ss(rules);
            std::string n;
            while (std::getline(ss, n, ',')) names.push_back(n);
        }
        csr::Library probes = csr::probe_library(tech->tech, names, top, nullptr);
        // Built completely first: the target library is only touched on success.
        const std::size_t base = lib->lib.cells.size();
        for (auto& c : probes.cells) {
            for (auto& in : c.instances) in.cell += base;
            lib->lib.cells.push_back(std::move(c));
        }
    });
}

int csr_library_add_row_template(csr_library* lib, const csr_tech* tech, int sites, const char* name) {
    return guarded([&] {
        need(lib, "lib"); need(tech, "tech"); need(name, "name");
        lib->lib.add(csr::row_template(tech->tech, sites, name));
    });
}

int csr_library_add_primitive(csr_library* lib, const csr_tech* tech, const char* kind, const char* params,
                              const char* name) {
    return guarded([&] {
        need(lib, "lib"); need(tech, "tech"); need(kind, "kind"); need(name, "name");
        if (lib->lib.find(name) != lib->lib.cells.size())
            throw csr::Error(CSR_EARGUMENT, std::string("cell '") + name + "' already exists");
        csr::Netlist nl = csr::primitive_netlist(tech->tech, kind, csr::parse_params(params ? params : ""), name);
        csr::CellOptions opt;
        opt.landings = csr::is_library_family(kind);  // parts of cells are not routed to in a block
        lib->lib.add(csr::generate_cell(tech->tech, nl, opt));
    });
}

int csr_library_add_topology(csr_library* lib, const csr_tech* tech, const char* path) {
    return guarded([&] {
        need(lib, "lib"); need(tech, "tech"); need(path, "path");
        csr::Netlist nl = csr::read_topology(path);
        if (lib->lib.find(nl.name) != lib->lib.cells.size())
            throw csr::Error(CSR_EARGUMENT, "cell '" + nl.name + "' already exists");
        lib->lib.add(csr::generate_cell(tech->tech, nl, {}));
    });
}

int csr_library_write_gds(const csr_library* lib, const char* path) {
    return guarded([&] { need(lib, "lib"); need(path, "path"); csr::write_gds(lib->lib, path); });
}

int csr_library_cell_count(const csr_library* lib, int* out) {
    return guarded([&] { need(lib, "lib"); need(out, "out"); *out = int(lib->lib.cells.size()); });
}

int csr_library_find_cell(const csr_library* lib, const char* name, int* out) {
    return guarded([&] {
        need(lib, "lib"); need(name, "name"); need(out, "out");
        std::size_t i = lib->lib.find(name);
        if (i == lib->lib.cells.size()) throw csr::Error(CSR_EUNKNOWN, std::string("unknown cell '") + name + "'");
        *out = int(i);
    });
}

int csr_cell_name(const csr_library* lib, int cell, const char** out) {
    return guarded([&] { need(out, "out"); *out = cell_at(lib, cell).name.c_str(); });
}

int csr_cell_shape_count(const csr_library* lib, int cell, int* out) {
    return guarded([&] { need(out, "out"); *out = int(cell_at(lib, cell).shapes.size()); });
}

int csr_cell_shape(const csr_library* lib, int cell, int i, int* layer, int* datatype, long* x0, long* y0,
                   long* x1, long* y1) {
    return guarded([&] {
        const csr::Cell& c = cell_at(lib, cell);
        check_index(i, c.shapes.size(), "shape");
        need(layer, "layer"); need(datatype, "datatype");
        need(x0, "x0"); need(y0, "y0"); need(x1, "x1"); need(y1, "y1");
        const csr::Shape& s = c.shapes[std::size_t(i)];
        *layer = s.layer.layer; *datatype = s.layer.datatype;
        *x0 = long(s.box.x0); *y0 = long(s.box.y0); *x1 = long(s.box.x1); *y1 = long(s.box.y1);
    });
}

int csr_cell_text_count(const csr_library* lib, int cell, int* out) {
    return guarded([&] { need(out, "out"); *out = int(cell_at(lib, cell).texts.size()); });
}

int csr_cell_text(const csr_library* lib, int cell, int i, int* layer, int* datatype, const char** text,
                  long* x, long* y) {
    return guarded([&] {
        const csr::Cell& c = cell_at(lib, cell);
        check_index(i, c.texts.size(), "text");
        need(layer, "layer"); need(datatype, "datatype"); need(text, "text"); need(x, "x"); need(y, "y");
        const csr::Text& t = c.texts[std::size_t(i)];
        *layer = t.layer.layer; *datatype = t.layer.datatype; *text = t.text.c_str();
        *x = long(t.x); *y = long(t.y);
    });
}

}  // extern "C"
