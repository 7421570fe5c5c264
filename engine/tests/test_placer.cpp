// Euler ordering on known networks, checked against hand-worked answers.
#include "check.hpp"
#include "error.hpp"
#include "placer.hpp"
#include "topology.hpp"

using namespace csr;

struct Counts { int breaks, shared, contacts, junctions; };

static Counts n_row(const std::string& topo) {
    Tech t = Tech::load(CSR_TECH_DIR);
    Netlist nl = parse_topology(topo, "test");
    Placement p = place(t, fold(nl, 960, 1240), {});
    Counts c{p.n_breaks, 0, 0, 0};
    for (std::size_t k = 0; k < p.n.size(); ++k) {
        const RowItem& e = p.n[k];
        if (e.kind == RowItem::Contact) {
            ++c.contacts;
            if (k > 0 && k + 1 < p.n.size() && p.n[k - 1].kind == RowItem::Gate && p.n[k + 1].kind == RowItem::Gate &&
                p.n[k - 1].chain == e.chain && p.n[k + 1].chain == e.chain)
                ++c.shared;
        }
        if (e.kind == RowItem::Junction) ++c.junctions;
    }
    return c;
}

static void expect(const char* what, const std::string& topo, Counts want) {
    Counts got = n_row(topo);
    const bool ok = got.breaks == want.breaks && got.shared == want.shared && got.contacts == want.contacts &&
                    got.junctions == want.junctions;
    if (!ok)
        std::cerr << what << ": breaks/shared/contacts/junctions " << got.breaks << "/" << got.shared << "/"
                  << got.contacts << "/" << got.junctions << ", expected " << want.breaks << "/" << want.shared << "/"
                  << want.contacts << "/" << want.junctions << "\n";
    CHECK(ok);
}

static std::string gate(const std::string& pins, const std::string& fn) {
    return "cell t\npins " + pins + "\ngate Y = " + fn + " wn=0.74u wp=1.12u\n";
}

int main() {
    // NAND4 pull-down: one stack, contacts only at its ends, three private junctions.
    expect("nand4", gate("A B C D Y", "!(A & B & C & D)"), {0, 0, 2, 3});
    // NOR4 pull-down: four devices in parallel, Y VSS Y VSS Y: three shared contacts.
    expect("nor4", gate("A B C D Y", "!(A | B | C | D)"), {0, 3, 5, 0});
    // AOI21: Y-A1-n-A2-VSS-B1-Y, n a junction, VSS shared.
    expect("aoi21", gate("A1 A2 B1 Y", "!((A1 & A2) | B1)"), {0, 1, 3, 1});
    // AOI22: Y-A1-n1-A2-VSS-B2-n2-B1-Y.
    expect("aoi22", gate("A1 A2 B1 B2 Y", "!((A1 & A2) | (B1 & B2))"), {0, 1, 3, 2});
    // AOI221: (A1&A2)|(B1&B2)|C1: two stacks and a single device between Y and VSS.
    expect("aoi221", gate("A1 A2 B1 B2 C1 Y", "!((A1 & A2) | (B1 & B2) | C1)"), {0, 2, 4, 2});
    // OAI21: Y-B1-n, n-A1-VSS, n-A2-VSS: one trail Y B1 n A1 VSS A2 n.
    expect("oai21", gate("A1 A2 B1 Y", "!((A1 | A2) & B1)"), {0, 2, 4, 0});
    // OAI22: Y-A1|A2-n-B1|B2-VSS: n and Y/VSS each twice: Y A1 n B1 VSS B2 n A2 Y.
    expect("oai22", gate("A1 A2 B1 B2 Y", "!((A1 | A2) & (B1 | B2))"), {0, 3, 5, 0});
    // A 16-wide parallel network (domino pull-down): 17 contacts, 15 shared.
    std::string or16 = "cell t\npins CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 Z\n"
                       "dynamic dyn = !(A0|A1|A2|A3|A4|A5|A6|A7|A8|A9|A10|A11|A12|A13|A14|A15) clk=CLK wpre=0.5u wn=0.5u\n"
                       "gate Z = !dyn wn=0.5u wp=1u\n";
    expect("or16 domino", or16, {0, 16, 18, 0});
    // Series-parallel with a forced break: two gates whose pull-downs share no net.
    expect("two inverters", "cell t\npins A B X Y\ngate X = !A wn=0.5u wp=0.5u\ngate Y = !B wn=0.5u wp=0.5u\n",
           {0, 1, 3, 0});
    expect("forced break", "cell t\npins A B\nnmos n1 A n2 w=0.5u\nnmos n3 B n4 w=0.5u\n", {1, 0, 4, 0});
    return report("test_placer");
}
