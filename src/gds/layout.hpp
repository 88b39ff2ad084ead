#pragma once

#include <cstdint>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace drs {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// coordinates are database units (1 nm)
using Coord = std::int64_t;

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
    bool operator!=(const Point& other) const { return !(*this == other); }
};

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Box& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator!=(const Box& other) const { return !(*this == other); }
};

struct LayerSpec {
    int layer = 0;
    int datatype = 0;
    bool operator==(const LayerSpec& other) const {
        return layer == other.layer && datatype == other.datatype;
    }
    bool operator!=(const LayerSpec& other) const { return !(*this == other); }
};

struct Boundary {
    LayerSpec layer;
    std::vector<Point> points;  // open ring, no repeated first point
};

struct Label {
    LayerSpec layer;
    Point at;
    std::string text;
};

struct Reference {
    std::string cell;
    Point at;
    bool mirror_x = false;  // reflect about the x axis before rotation
    int angle = 0;          // 0, 90, 180 or 270
};

struct Cell {
    std::string name;
    std::vector<Boundary> boundaries;
    std::vector<Label> labels;
    std::vector<Reference> references;

    void add_box(LayerSpec layer, const Box& box);
};

struct Library {
    std::string name = "LIB";
    double user_units_per_dbu = 1e-3;
    double meters_per_dbu = 1e-9;
    std::vector<Cell> cells;  // referenced cells before the cells that use them
};

// Builds the contents, writes them to path + ".tmp" and renames that over path. Any
// failure, in the build or in the write, removes both files and rethrows.
void write_output(const std::string& path, const std::function<std::string()>& contents);

}  // namespace drs
