#include <fstream>

#include "check.hpp"
#include "error.hpp"
#include "tech.hpp"

using namespace csr;

int main() {
    Tech t = Tech::load(CSR_TECH_DIR);
    CHECK(t["row.height"] == 3780);
    CHECK(t["row.site"] == 480);
    CHECK(t["gat.length"] == 130);
    CHECK(t.rule("m1.area").unit == "nm2");
    CHECK(t.rule("lu.ptap_dist").kind == RuleKind::Max);
    CHECK(t.layer("Metal1").layer == 8 && t.layer("Metal1.pin").datatype == 2);
    CHECK(t.layer("prBoundary").layer == 189 && t.layer("prBoundary").datatype == 4);
    // Every length in the table is on the manufacturing grid.
    for (const Rule& r : t.rules())
        if (r.unit == "nm") CHECK(r.value % kGrid == 0);

    CHECK_THROWS(t.rule("no.such_rule"), "unknown rule 'no.such_rule'");
    CHECK_THROWS(t.layer("Metal9"), "unknown layer 'Metal9'");
    CHECK_THROWS(t.set("m1.width", 162), "off the 5 nm grid");
    t.set("m1.width", 165);
    CHECK(t["m1.width"] == 165);

    // Malformed tables name the file, the line and the field.
    const std::string cases = CSR_CASES_DIR "/tables";
    CHECK_THROWS(Tech::load(cases + "/bad_value"), "rules.tsv:2: field 'value': '0.16u' is not an integer");
    CHECK_THROWS(Tech::load(cases + "/bad_columns"), "rules.tsv:2: field 'columns'");
    CHECK_THROWS(Tech::load(cases + "/bad_grid"), "rules.tsv:2: field 'value': 162 nm is off the 5 nm grid");
    CHECK_THROWS(Tech::load(cases + "/bad_kind"), "field 'kind'");
    CHECK_THROWS(Tech::load(cases + "/nokit"), "nokit/layers.tsv: cannot open the file");
    return report("test_tech");
}
