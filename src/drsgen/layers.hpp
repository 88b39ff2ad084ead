#pragma once

#include "gds/layout.hpp"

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

}  // namespace drs
