// csr: the command-line face of the engine (same code as libcsr).
//
//   csr rules  [--tech DIR]                       print the rule table
//   csr gds    [--tech DIR] --out FILE.gds [--probes all|R1,R2] [--set RULE=VALUE]... [--index FILE.tsv]
//                                                 write the probe set (and its slot index) as one GDS
//   csr cells  [--tech DIR] --out FILE.gds [--lef FILE.lef] [--report FILE.tsv] [--pin-access] CELL.cell...
//                                                 generate library cells from topology files
//   csr prim   [--tech DIR] --out FILE.gds --kind KIND --name CELL [--params "k=v ..."]
//                                                 generate one primitive cell and print its report
#include <cstdlib>
#include <fstream>
#include <atomic>
#include <thread>
#include <algorithm>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "error.hpp"
#include "cellgen.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "topology.hpp"
#include "primitives.hpp"
#include "probes.hpp"
#include "tech.hpp"

#ifndef CSR_DEFAULT_TECH
#define CSR_DEFAULT_TECH "tech/sg13g2"
#endif

namespace {

const char* kUsage =
    "usage: csr rules [--tech DIR]\n"
    "       csr gds [--tech DIR] --out FILE.gds [--probes all|RULE,RULE...] [--set RULE=VALUE]...\n"
    "               [--index FILE.tsv]\n"
    "       csr cells [--tech DIR] --out FILE.gds [--lef FILE.lef] [--report FILE.tsv] [--pin-access] CELL.cell...\n"
    "       csr prim [--tech DIR] --out FILE.gds --kind KIND --name CELL [--params \"k=v ...\"]\n";

struct Args {
    std::string cmd, tech, out, probes = "all", index, kind, name, params, lef, report;
    std::vector<std::string> files;
    bool pin_access = false;  // --pin-access: access bars for >= 2 Metal2 track landings per phase (builds with the Metal2 option)
    std::vector<std::pair<std::string, long>> sets;
};

long parse_value(const std::string& s, const std::string& what) {
    char* end = nullptr;
    long v = std::strtol(s.c_str(), &end, 10);
    if (s.empty() || *end) throw csr::Error(csr::kErrArgument, what + ": '" + s + "' is not an integer (nm)");
    return v;
}

Args parse(int argc, char** argv) {
    if (argc < 2) throw csr::Error(csr::kErrArgument, std::string("missing command\n") + kUsage);
    Args a;
    a.cmd = argv[1];
    const char* env = std::getenv("CSR_TECH");
    a.tech = env && *env ? env : CSR_DEFAULT_TECH;
    for (int i = 2; i < argc; ++i) {
        std::string k = argv[i];
        auto val = [&]() -> std::string {
            if (i + 1 >= argc) throw csr::Error(csr::kErrArgument, "option " + k + " needs a value");
            return argv[++i];
        };
        if (k == "--tech") a.tech = val();
        else if (k == "--out") a.out = val();
        else if (k == "--probes") a.probes = val();
        else if (k == "--index") a.index = val();
        else if (k == "--kind") a.kind = val();
        else if (k == "--lef") a.lef = val();
        else if (k == "--report") a.report = val();
        else if (k == "--name") a.name = val();
        else if (k == "--params") a.params = val();
        else if (k == "--pin-access") a.pin_access = true;
        else if (k == "--set") {
            std::string s = val();
            auto eq = s.find('=');
            if (eq == std::string::npos) throw csr::Error(csr::kErrArgument, "--set: '" + s + "' is not RULE=VALUE");
            a.sets.emplace_back(s.substr(0, eq), parse_value(s.substr(eq + 1), "--set " + s.substr(0, eq)));
        } else if (!k.empty() && k[0] != '-') a.files.push_back(k);
        else throw csr::Error(csr::kErrArgument, "unknown option '" + k + "'\n" + kUsage);
    }
    return a;
}

int cmd_rules(const csr::Tech& t) {
    for (const auto& r : t.rules())
        std::cout << r.name << '\t' << r.value << '\t' << r.unit << '\t' << csr::kind_name(r.kind) << '\t' << r.rules
                  << '\n';
    return 0;
}

// Writes `text` to `path` via a temporary file (no partial file on failure).
void write_text(const std::string& path, const std::string& text) {
    const std::string tmp = path + ".tmp";
    {
        std::ofstream f(tmp);
        if (!(f << text)) throw csr::Error(csr::kErrFile, path + ": cannot write the file");
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) throw csr::Error(csr::kErrFile, path + ": cannot write the file");
}

void write_index(const std::string& path, const std::vector<csr::ProbeInfo>& idx) {
    std::ostringstream os;
    os << "# cell\trule\tvariant\tvalue\texpect\tx0\ty0\tx1\ty1\n";
    for (const auto& p : idx)
        os << p.cell << '\t' << p.rule << '\t' << (p.variant == csr::ProbeVariant::At ? "at" : "tight") << '\t'
           << p.value << '\t' << (p.expect.empty() ? "-" : p.expect) << '\t' << p.slot.x0 << '\t' << p.slot.y0 << '\t'
           << p.slot.x1 << '\t' << p.slot.y1 << '\n';
    write_text(path, os.str());
}

int cmd_gds(csr::Tech& t, const Args& a) {
    if (a.out.empty()) throw csr::Error(csr::kErrArgument, "gds: --out FILE.gds is required");
    for (const auto& s : a.sets) t.set(s.first, s.second);
    std::vector<std::string> rules;
    if (a.probes != "all") {
        std::stringstream ss(a.probes);
        std::string n;
        while (std::getline(ss, n, ',')) rules.push_back(n);
    }
    std::vector<csr::ProbeInfo> idx;
    csr::Library lib = csr::probe_library(t, rules, "PROBES", &idx);
    csr::write_gds(lib, a.out);  // everything is built before the first byte is written
    if (!a.index.empty()) write_index(a.index, idx);
    return 0;
}

int cmd_cells(const csr::Tech& t, const Args& a) {
    if (a.out.empty() || a.files.empty())
        throw csr::Error(csr::kErrArgument, "cells: --out FILE.gds and at least one .cell file are required");
    csr::Library lib;
    lib.name = "CSR";
    std::ostringstream rep;
    rep << "# cell\tsites\tdevices\tn_breaks\tp_breaks\tshared_contacts\tvias\tripups\tattempt\n";
    // Cells are independent: they are generated on one thread per CPU (CSR_JOBS overrides) and
    // added in the order given, so the output does not depend on the thread count.
    std::vector<csr::Netlist> nets;
    for (const std::string& f : a.files) {
        nets.push_back(csr::read_topology(f));
        for (std::size_t k = 0; k + 1 < nets.size(); ++k)
            if (nets[k].name == nets.back().name) throw csr::Error(csr::kErrArgument, f + ": cell " + nets.back().name + " given twice");
    }
    const std::size_t n = nets.size();
    std::vector<csr::Cell> cells(n);
    std::vector<csr::CellReport> reps(n);
    std::vector<std::string> errors(n);
    std::vector<int> codes(n, 0);
    std::atomic<std::size_t> next{0};
    auto work = [&]() {
        for (std::size_t k; (k = next++) < n;) {
            csr::CellOptions opt;
            opt.pin_access = a.pin_access;
            try {
                cells[k] = csr::generate_cell(t, nets[k], opt, &reps[k]);
            } catch (const csr::Error& e) {
                errors[k] = a.files[k] + ": " + e.what();
                codes[k] = e.code;
            }
        }
    };
    unsigned jobs = std::max(1u, std::thread::hardware_concurrency());
    if (const char* j = std::getenv("CSR_JOBS")) jobs = unsigned(std::max(1, std::atoi(j)));
    std::vector<std::thread> pool;
    for (unsigned k = 0; k < std::min<std::size_t>(jobs, n); ++k) pool.emplace_back(work);
    for (std::thread& th : pool) th.join();
    for (std::size_t k = 0; k < n; ++k)
        if (!errors[k].empty()) throw csr::Error(codes[k], errors[k]);
    for (std::size_t k = 0; k < n; ++k) {
        const csr::CellReport& r = reps[k];
        lib.add(std::move(cells[k]));
        rep << nets[k].name << '\t' << r.sites << '\t' << r.devices << '\t' << r.n_breaks << '\t' << r.p_breaks << '\t'
            << r.shared_contacts << '\t' << r.vias << '\t' << r.ripups << '\t' << r.attempt << '\n';
    }
    // Everything is generated before any file is written.
    const auto gds = csr::gds_bytes(lib);
    const std::string lef = a.lef.empty() ? "" : csr::lef_text(lib, t);
    csr::write_gds(lib, a.out);
    if (!a.lef.empty()) write_text(a.lef, lef);
    if (!a.report.empty()) write_text(a.report, rep.str());
    std::cout << "cells: " << lib.cells.size() << " cell(s) written to " << a.out << "\n";
    return 0;
}

int cmd_prim(const csr::Tech& t, const Args& a) {
    if (a.out.empty() || a.kind.empty() || a.name.empty())
        throw csr::Error(csr::kErrArgument, "prim: --out, --kind and --name are required");
    csr::CellOptions opt;
    csr::CellReport rep;
    csr::Library lib;
    opt.landings = csr::is_library_family(a.kind);  // parts of cells are not routed to in a block
    lib.add(csr::generate_cell(t, csr::primitive_netlist(t, a.kind, csr::parse_params(a.params), a.name), opt, &rep));
    csr::write_gds(lib, a.out);
    std::cout << a.name << ": sites " << rep.sites << ", devices " << rep.devices << ", diffusion breaks N "
              << rep.n_breaks << " P " << rep.p_breaks << ", shared contacts " << rep.shared_contacts << ", vias "
              << rep.vias << ", rip-ups " << rep.ripups << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Args a = parse(argc, argv);
        if (a.cmd == "-h" || a.cmd == "--help") { std::cout << kUsage; return 0; }
        if (a.cmd != "rules" && a.cmd != "gds" && a.cmd != "prim" && a.cmd != "cells")
            throw csr::Error(csr::kErrArgument, "unknown command '" + a.cmd + "'\n" + kUsage);
        csr::Tech t = csr::Tech::load(a.tech);
        if (a.cmd == "prim") return cmd_prim(t, a);
        if (a.cmd == "cells") return cmd_cells(t, a);
        return a.cmd == "rules" ? cmd_rules(t) : cmd_gds(t, a);
    } catch (const csr::Error& e) {
        std::cerr << "csr: error: " << e.what() << '\n';
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "csr: internal error: " << e.what() << '\n';
        return 3;
    }
}
