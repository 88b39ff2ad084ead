#pragma once

#include "gds/layout.hpp"

#include <algorithm>

namespace drs {

// kit layers of SG13G2
namespace layers {
constexpr LayerSpec activ{1, 0};
constexpr LayerSpec gatpoly{5, 0};
constexpr LayerSpec cont{6, 0};
constexpr LayerSpec metal1{8, 0};
constexpr LayerSpec metal1_pin{8, 2};
constexpr LayerSpec metal1_text{8, 25};
constexpr LayerSpec metal2{10, 0};
constexpr LayerSpec metal2_pin{10, 2};
constexpr LayerSpec metal2_text{10, 25};
constexpr LayerSpec psd{14, 0};
constexpr LayerSpec via1{19, 0};
constexpr LayerSpec nwell{31, 0};
constexpr LayerSpec boundary{189, 4};
}  // namespace layers

struct Shape {
    LayerSpec layer;
    Box box;
};

// distance between two spans, zero where they meet or overlap
inline Coord gap_between(Coord a0, Coord a1, Coord b0, Coord b1)
{
    return std::max<Coord>(0, std::max(b0 - a1, a0 - b1));
}

inline bool touches(const Box& a, const Box& b)
{
    return gap_between(a.x0, a.x1, b.x0, b.x1) == 0 && gap_between(a.y0, a.y1, b.y0, b.y1) == 0;
}

inline Coord distance_squared(const Box& a, const Box& b)
{
    const Coord dx = gap_between(a.x0, a.x1, b.x0, b.x1);
    const Coord dy = gap_between(a.y0, a.y1, b.y0, b.y1);
    return dx * dx + dy * dy;
}

// the image of a box in the vertical centre line of a cell this wide
inline Box mirrored(const Box& box, Coord width) { return {width - box.x1, box.y0, width - box.x0, box.y1}; }

}  // namespace drs
