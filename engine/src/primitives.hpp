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
// nand2 (wn, wp). Throws kErrArgument naming the parameter and its allowed range.
// A stacked device (depth > 1) must fit the NMOS row without folding: its W is limited to the row.
Netlist primitive_netlist(const Tech& t, const std::string& kind, const Params& params, const std::string& cell_name);

// The kinds, for listings and error messages.
const char* primitive_kinds();

}  // namespace csr
