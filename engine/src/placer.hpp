// Placer: orders each diffusion row (NMOS, PMOS) into chains by Euler trails so that adjacent
// devices share source/drain, pairs NMOS and PMOS gates into common poly columns, and assigns x.
#pragma once
#include <set>
#include <string>
#include <vector>

#include "netlist.hpp"
#include "tech.hpp"

namespace csr {

// One element of a diffusion row: a source/drain junction or a gate.
struct RowItem {
    enum Kind { Contact, Junction, Gate } kind = Contact;  // Junction: shared diffusion, no contact
    std::string net;       // S/D net (Contact, Junction) or gate net (Gate)
    int device = -1;       // index in the folded netlist (Gate)
    int column = -1;       // gate column index (Gate)
    Coord x = 0;           // contact centre, or gate left edge
    int chain = 0;         // chain number within the row (diffusion breaks between chains)
    Coord box_h = 0;       // Contact: height of its Activ box
};

struct GateColumn {
    int n_item = -1, p_item = -1;  // indices into the rows' items (-1: none)
    Coord x = 0;                   // centre of the column (on the routing grid)
    bool split() const { return n_item >= 0 && p_item >= 0; }
};

struct Placement {
    Netlist folded;                // devices after folding into fingers
    std::vector<RowItem> n, p;     // the two rows, left to right
    std::vector<GateColumn> columns;
    Coord x_min = 0, x_max = 0;    // extent of all Activ and poly
    int n_breaks = 0, p_breaks = 0;
    int shared_contacts = 0;       // contacts shared by two devices
    int matched_pairs = -1;        // with PlaceOptions::matched: how many row pairs were found
};

struct PlaceOptions {
    Coord grid = 85;               // routing grid pitch: contacts and gate centres sit on it
    Coord column_pitch = 510;      // minimum distance between gate columns (pads side by side)
    bool split_columns = true;     // an NMOS and a PMOS gate of different nets may share a column
    bool variants = true;          // search row orderings for the least wiring (else the first one)
    int rank = 0;                  // with `matched`: the rank-th cheapest pair (modulo their count)
    bool matched = false;          // rows with the same gate sequence first (every column NMOS and PMOS)
    // Regions of the chains (place_chains): an NMOS and a PMOS gate share a column only when their
    // chains lie in the same region (index = chain number in its row; empty: no limit).
    std::vector<int> n_region, p_region;
};

// Splits devices wider than the row allows into equal fingers (the sum is exact on the 5 nm grid).
Netlist fold(const Netlist& in, Coord n_max, Coord p_max);

// Minimal set of trails covering every edge (device) of one diffusion type; deterministic.
// `start_nets` receives the net each chain starts from; a circuit starts at a net of `contacted`
// (one that needs a contact anyway) rather than at a private series node.
std::vector<std::vector<int>> euler_chains(const Netlist& nl, MosType type, std::vector<std::string>* start_nets = nullptr,
                                          const std::set<std::string>* contacted = nullptr, int seed = 0);

// A diffusion chain given in full: the net it starts from and its devices in order, each sharing
// a source/drain net with the one before (a walk in the S/D graph).
struct Chain {
    std::string start;
    std::vector<int> devices;  // indices into the folded netlist
    bool operator==(const Chain& o) const { return start == o.start && devices == o.devices; }
};

// Places rows given as chains, left to right (the gates of the two rows paired into columns as in
// place()). Throws csr::Error when a chain is not a walk.
Placement place_chains(const Tech& t, const Netlist& folded, const std::vector<Chain>& n, const std::vector<Chain>& p,
                       const PlaceOptions& opt);

// Places an already folded netlist.
Placement place(const Tech& t, const Netlist& folded, const PlaceOptions& opt);

}  // namespace csr
