#include "geom.hpp"

#include <algorithm>
#include <map>
#include <set>

namespace csr {

std::vector<Box> merge_boxes(const std::vector<Box>& boxes) {
    std::set<Coord> xs;
    for (const Box& b : boxes) {
        xs.insert(b.x0);
        xs.insert(b.x1);
    }
    const std::vector<Coord> xv(xs.begin(), xs.end());
    std::vector<Box> out;
    // Open rectangles of the previous slab, keyed by their y interval.
    std::map<std::pair<Coord, Coord>, Coord> open;  // (y0, y1) -> x0
    for (std::size_t k = 0; k + 1 < xv.size(); ++k) {
        const Coord xa = xv[k], xb = xv[k + 1];
        std::vector<std::pair<Coord, Coord>> ivs;
        for (const Box& b : boxes)
            if (b.x0 <= xa && b.x1 >= xb && b.y1 > b.y0) ivs.push_back({b.y0, b.y1});
        std::sort(ivs.begin(), ivs.end());
        std::vector<std::pair<Coord, Coord>> merged;
        for (const auto& iv : ivs) {
            if (!merged.empty() && iv.first <= merged.back().second) merged.back().second = std::max(merged.back().second, iv.second);
            else merged.push_back(iv);
        }
        std::map<std::pair<Coord, Coord>, Coord> next;
        for (const auto& iv : merged) {
            const auto it = open.find(iv);
            next[iv] = it != open.end() ? it->second : xa;
        }
        for (const auto& [iv, x0] : open)
            if (!next.count(iv)) out.push_back({x0, iv.first, xa, iv.second});
        open = std::move(next);
    }
    if (!xv.empty())
        for (const auto& [iv, x0] : open) out.push_back({x0, iv.first, xv.back(), iv.second});
    std::sort(out.begin(), out.end(), [](const Box& a, const Box& b) {
        return a.x0 != b.x0 ? a.x0 < b.x0 : a.y0 != b.y0 ? a.y0 < b.y0 : a.x1 != b.x1 ? a.x1 < b.x1 : a.y1 < b.y1;
    });
    return out;
}

Box intersection(const Box& a, const Box& b) {
    return {std::max(a.x0, b.x0), std::max(a.y0, b.y0), std::min(a.x1, b.x1), std::min(a.y1, b.y1)};
}

Coord union_area(const std::vector<Box>& boxes) {
    Coord a = 0;
    for (const Box& b : merge_boxes(boxes)) a += b.width() * b.height();
    return a;
}

}  // namespace csr
