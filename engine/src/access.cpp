#include "access.hpp"

#include <algorithm>
#include <cmath>
#include <set>

namespace csr {
namespace {

using Iv = std::pair<Coord, Coord>;

std::vector<Iv> intersect(const std::vector<Iv>& a, const std::vector<Iv>& b) {
    std::vector<Iv> out;
    std::size_t i = 0, j = 0;
    while (i < a.size() && j < b.size()) {
        const Coord lo = std::max(a[i].first, b[j].first), hi = std::min(a[i].second, b[j].second);
        if (lo < hi) out.push_back({lo, hi});
        if (a[i].second < b[j].second) ++i;
        else ++j;
    }
    return out;
}

// y intervals where the strip x0..x1 lies entirely inside the union of the boxes.
std::vector<Iv> covered(const std::vector<Box>& boxes, Coord x0, Coord x1) {
    std::set<Coord> xs{x0, x1};
    for (const Box& b : boxes) {
        if (b.x0 > x0 && b.x0 < x1) xs.insert(b.x0);
        if (b.x1 > x0 && b.x1 < x1) xs.insert(b.x1);
    }
    std::vector<Coord> v(xs.begin(), xs.end());
    std::vector<Iv> result;
    bool first = true;
    for (std::size_t k = 0; k + 1 < v.size(); ++k) {
        std::vector<Iv> ivs;
        for (const Box& b : boxes)
            if (b.x0 <= v[k] && b.x1 >= v[k + 1]) ivs.push_back({b.y0, b.y1});
        std::sort(ivs.begin(), ivs.end());
        std::vector<Iv> merged;
        for (const Iv& iv : ivs) {
            if (!merged.empty() && iv.first <= merged.back().second) merged.back().second = std::max(merged.back().second, iv.second);
            else merged.push_back(iv);
        }
        result = first ? merged : intersect(result, merged);
        first = false;
        if (result.empty()) return {};
    }
    return result;
}

}  // namespace

std::vector<Coord> track_phases(const Tech& t) {
    const Coord pitch = t["flow.m2_pitch"], site = t["row.site"];
    std::set<Coord> s;
    for (Coord m = 0; m < pitch; ++m) s.insert(((-m * site) % pitch + pitch) % pitch);
    return {s.begin(), s.end()};
}

bool landing_ok(const Tech& t, Coord x, const std::vector<Box>& pin, const std::vector<Box>& m2) {
    const Coord half = t["v1.size"] / 2, space = t["m2.space"];
    const Coord mx = half + t["m2.v1_enc"], my = half + t["m2.v1_endcap"];
    // Centres (y) that bring the Metal2 land too close to a Metal2 shape: open intervals.
    std::vector<std::pair<double, double>> forbidden;
    for (const Box& b : m2) {
        const Coord dx = std::max({b.x0 - (x + mx), (x - mx) - b.x1, Coord(0)});
        if (dx >= space) continue;
        const double dy = dx > 0 ? std::sqrt(double(space * space - dx * dx)) : double(space);
        forbidden.push_back({double(b.y0) - dy - double(my), double(b.y1) + dy + double(my)});
    }
    const Coord lands[2][2] = {{half + t["v1.m1_endcap"], half + t["v1.m1_enc"]},
                               {half + t["v1.m1_enc"], half + t["v1.m1_endcap"]}};
    for (const auto& l : lands)
        for (const Iv& iv : covered(pin, x - l[0], x + l[0])) {
            const Coord ylo = iv.first + l[1], yhi = iv.second - l[1];
            Coord y = (ylo + kGrid - 1) / kGrid * kGrid;
            while (y <= yhi) {
                const std::pair<double, double>* blocker = nullptr;
                for (const auto& f : forbidden)
                    if (f.first < double(y) && double(y) < f.second) { blocker = &f; break; }
                if (!blocker) return true;
                y = Coord(std::ceil(blocker->second / double(kGrid))) * kGrid;  // open interval: its end is allowed
            }
        }
    return false;
}

std::vector<int> pin_landings(const Tech& t, Coord width, const std::vector<Box>& pin, const std::vector<Box>& m2) {
    const Coord pitch = t["flow.m2_pitch"];
    std::vector<int> out;
    for (Coord ph : track_phases(t)) {
        int n = 0;
        for (Coord x = ph; x <= width; x += pitch) n += landing_ok(t, x, pin, m2) ? 1 : 0;
        out.push_back(n);
    }
    return out;
}

}  // namespace csr
