// Primitive cells of the domino library, as netlists the cell builder lays out:
// NMOS network, precharge PMOS, footer NMOS, keeper PMOS, output inverter and NAND2.
#pragma once
#include <map>
#include <string>

#include "netlist.hpp"
#include "tech.hpp"

namespace csr {

// Parameters as "key=value" words; lengths as the kit's PCells take them ("0.42u", "420n").
using Params = std::map<std::string, std::string>;
Params parse_params(const std::string& text);

// Length string -> nm. Accepts "<number>u", "<number>n" or a bare number of um; on the 5 nm grid.
Coord parse_length(const std::string& param, const std::string& text);

// Kinds: nmos_network (n, depth, w), precharge (w), footer (w), keeper (w, l), inverter (wn, wp),
// nand2 (wn, wp), and the library's cell families:
//   domino_or (n 2..32, form fl|ft|ck|hs, wpre, wn, winvn, winvp, wkeep, lkeep; ft: wfoot; ck/hs: wdly;
//              ck: wk1 (PK1; wkeep/lkeep is PK2); hs: wkp, wkn (the keeper-gate pair)),
//   static_gate (function nor4|nand4|or4|nor8|a21oi|a22oi|a221oi|o21ai|o22ai, wn, wp of the output
//              stage; or4/nor8: wn_in, wp_in of the input NORs; nor8: wn_mid, wp_mid of its NAND2).
//   Both families take metal2 (on | off, off by default): the cell's
//   Metal2 option (cells/FORMAT.md `metal2`). The parts are wired on Metal1 and Metal2. Throws kErrArgument naming the parameter and its allowed range.
// A stacked device (depth > 1) must fit the NMOS row without folding: its W is limited to the row.
Netlist primitive_netlist(const Tech& t, const std::string& kind, const Params& params, const std::string& cell_name);

// The kinds, for listings and error messages.
const char* primitive_kinds();

// The library-cell families (domino_or, static_gate), as opposed to the parts of cells.
inline bool is_library_family(const std::string& kind) { return kind == "domino_or" || kind == "static_gate"; }

}  // namespace csr
