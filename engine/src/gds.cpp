#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>

#include "error.hpp"

namespace csr {
namespace {

// Record types (GDSII stream format) with their data type in the low byte.
enum : std::uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
    BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
    TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100,
    SNAME = 0x1206, TEXTTYPE = 0x1602, STRING = 0x1906, STRANS = 0x1A01,
};

class Stream {
public:
    std::vector<unsigned char> buf;

    void record(std::uint16_t type, const std::vector<unsigned char>& data = {}) {
        std::size_t len = 4 + data.size();
        put16(std::uint16_t(len));
        put16(type);
        buf.insert(buf.end(), data.begin(), data.end());
    }
    void shorts(std::uint16_t type, std::initializer_list<int> v) {
        std::vector<unsigned char> d;
        for (int x : v) { d.push_back((x >> 8) & 0xff); d.push_back(x & 0xff); }
        record(type, d);
    }
    void ints(std::uint16_t type, const std::vector<Coord>& v) {
        std::vector<unsigned char> d;
        for (Coord c : v) {
            if (c > INT32_MAX || c < INT32_MIN) throw Error(kErrArgument, "coordinate out of GDS range");
            auto u = std::uint32_t(std::int32_t(c));
            for (int s = 24; s >= 0; s -= 8) d.push_back((u >> s) & 0xff);
        }
        record(type, d);
    }
    void str(std::uint16_t type, const std::string& s) {
        std::vector<unsigned char> d(s.begin(), s.end());
        if (d.size() % 2) d.push_back(0);  // records have even length
        record(type, d);
    }
    void reals(std::uint16_t type, std::initializer_list<double> v) {
        std::vector<unsigned char> d;
        for (double x : v) {
            auto r = real8(x);
            d.insert(d.end(), r.begin(), r.end());
        }
        record(type, d);
    }

private:
    void put16(std::uint16_t v) { buf.push_back(v >> 8); buf.push_back(v & 0xff); }

    // GDSII 8-byte real: sign, 7-bit excess-64 base-16 exponent, 56-bit mantissa.
    static std::vector<unsigned char> real8(double x) {
        std::vector<unsigned char> out(8, 0);
        if (x == 0) return out;
        unsigned char sign = x < 0 ? 0x80 : 0;
        x = std::fabs(x);
        int exp = 64;
        while (x >= 1) { x /= 16; ++exp; }
        while (x < 1.0 / 16) { x *= 16; --exp; }
        auto mant = std::uint64_t(std::llround(x * std::pow(2.0, 56)));
        out[0] = sign | std::uint8_t(exp);
        for (int i = 7; i >= 1; --i) { out[i] = mant & 0xff; mant >>= 8; }
        return out;
    }
};

// Fixed modification/access time (2000-01-01 00:00:00) so that output is byte-identical.
constexpr std::initializer_list<int> kStamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

}  // namespace

std::vector<unsigned char> gds_bytes(const Library& lib) {
    Stream s;
    s.shorts(HEADER, {600});
    s.shorts(BGNLIB, kStamp);
    s.str(LIBNAME, lib.name);
    s.reals(UNITS, {1e-3, 1e-9});  // 1 nm database unit, 1 um user unit
    for (const Cell& c : lib.cells) {
        s.shorts(BGNSTR, kStamp);
        s.str(STRNAME, c.name);
        for (const Shape& sh : c.shapes) {
            const Box& b = sh.box;
            if (b.empty()) throw Error(kErrInternal, "cell " + c.name + ": empty box");
            s.record(BOUNDARY);
            s.shorts(LAYER, {sh.layer.layer});
            s.shorts(DATATYPE, {sh.layer.datatype});
            s.ints(XY, {b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0});
            s.record(ENDEL);
        }
        for (const Text& t : c.texts) {
            s.record(TEXT);
            s.shorts(LAYER, {t.layer.layer});
            s.shorts(TEXTTYPE, {t.layer.datatype});
            s.ints(XY, {t.x, t.y});
            s.str(STRING, t.text);
            s.record(ENDEL);
        }
        for (const Instance& in : c.instances) {
            if (in.cell >= lib.cells.size()) throw Error(kErrInternal, "cell " + c.name + ": bad instance");
            s.record(SREF);
            s.str(SNAME, lib.cells[in.cell].name);
            if (in.mirror_x) s.shorts(STRANS, {0x8000});
            s.ints(XY, {in.x, in.y});
            s.record(ENDEL);
        }
        s.record(ENDSTR);
    }
    s.record(ENDLIB);
    return s.buf;
}

void write_gds(const Library& lib, const std::string& path) {
    auto bytes = gds_bytes(lib);  // built fully before any file is touched
    const std::string tmp = path + ".tmp";
    {
        std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
        if (!out) throw Error(kErrFile, path + ": cannot write the file");
        out.write(reinterpret_cast<const char*>(bytes.data()), std::streamsize(bytes.size()));
        if (!out) { std::remove(tmp.c_str()); throw Error(kErrFile, path + ": write failed"); }
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) {
        std::remove(tmp.c_str());
        throw Error(kErrFile, path + ": cannot rename the temporary file into place");
    }
}

}  // namespace csr
