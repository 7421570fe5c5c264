#include <cstdio>
#include <algorithm>
#include <fstream>
#include <iterator>

#include "check.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "probes.hpp"

using namespace csr;

static std::vector<unsigned char> slurp(const std::string& p) {
    std::ifstream f(p, std::ios::binary);
    return {std::istreambuf_iterator<char>(f), {}};
}

int main() {
    Tech t = Tech::load(CSR_TECH_DIR);
    Library lib = probe_library(t, {}, "PROBES", nullptr);
    auto a = gds_bytes(lib), b = gds_bytes(lib);
    CHECK(a == b);  // deterministic
    // HEADER record: length 6, type 0x0002, version 600.
    CHECK(a.size() > 6 && a[0] == 0 && a[1] == 6 && a[2] == 0 && a[3] == 2 && a[4] == 0x02 && a[5] == 0x58);
    // UNITS record follows BGNLIB and LIBNAME: 1e-3 encodes as 0x3E 41 89 37 4B C6 A7 F0.
    const unsigned char units_1e3[] = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0};
    CHECK(std::search(a.begin(), a.end(), std::begin(units_1e3), std::end(units_1e3)) != a.end());
    // ENDLIB last.
    CHECK(a[a.size() - 2] == 0x04 && a[a.size() - 1] == 0x00);

    const std::string path = "test_gds_out.gds";
    write_gds(lib, path);
    CHECK(slurp(path) == a);
    std::remove(path.c_str());
    // A failing write leaves nothing behind.
    CHECK_THROWS(write_gds(lib, "/nonexistent_dir/x.gds"), "/nonexistent_dir/x.gds: cannot write");
    std::ifstream gone("/nonexistent_dir/x.gds");
    CHECK(!gone);
    return report("test_gds");
}
