#include "gds/gds_writer.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <limits>

namespace {

constexpr drs::LayerSpec activ{1, 0};
constexpr drs::LayerSpec gate_poly{5, 0};
constexpr drs::LayerSpec metal1{8, 0};
constexpr drs::LayerSpec metal1_pin{8, 2};
constexpr drs::LayerSpec metal1_text{8, 25};
constexpr drs::LayerSpec metal2{10, 0};
constexpr drs::LayerSpec metal2_text{10, 25};
constexpr drs::LayerSpec boundary_layer{189, 0};
constexpr drs::LayerSpec highest{255, 255};

drs::Library sample() {
    drs::Library library;
    library.name = "DRS_SAMPLE";

    drs::Cell leaf;
    leaf.name = "sample_leaf";
    leaf.add_box(activ, {0, 0, 1000, 500});
    leaf.add_box(gate_poly, {400, -130, 530, 630});
    leaf.add_box(metal1_pin, {60, 360, 260, 540});
    leaf.add_box(highest, {-7, -9, 3, 11});
    leaf.add_box({63, 0}, {-2000000000, -2000000000, 2000000000, 2000000000});

    // L and U shapes, both clockwise and counter-clockwise
    leaf.boundaries.push_back({metal1, {{0, 0}, {800, 0}, {800, 200}, {200, 200}, {200, 900}, {0, 900}}});
    leaf.boundaries.push_back(
        {metal2, {{0, 0}, {0, 800}, {200, 800}, {200, 200}, {400, 200}, {400, 800}, {600, 800}, {600, 0}}});

    leaf.labels.push_back({metal1_text, {160, 450}, "A"});
    leaf.labels.push_back({metal1_text, {-35, 905}, "D[0]"});
    leaf.labels.push_back({metal2_text, {500, 100}, "VDD!"});

    drs::Cell top;
    top.name = "sample_top";
    top.add_box(boundary_layer, {-1000, -1000, 21000, 11000});
    top.labels.push_back({metal2_text, {20000, 10000}, "top_label"});

    const int angles[] = {0, 90, 180, 270};
    for (int row = 0; row < 2; ++row) {
        for (int column = 0; column < 4; ++column) {
            top.references.push_back({leaf.name, {5000 * column + 17, 5000 * row - 3}, row == 1, angles[column]});
        }
    }

    library.cells.push_back(leaf);
    library.cells.push_back(top);
    return library;
}

void write_manifest(const drs::Library& library, std::ostream& out) {
    out.precision(std::numeric_limits<double>::max_digits10);
    out << "library " << library.name << " " << library.user_units_per_dbu << " " << library.meters_per_dbu
        << "\n";
    for (const drs::Cell& cell : library.cells) {
        out << "cell " << cell.name << "\n";
        for (const drs::Boundary& shape : cell.boundaries) {
            out << "boundary " << cell.name << " " << shape.layer.layer << " " << shape.layer.datatype;
            for (const drs::Point& point : shape.points) {
                out << " " << point.x << "," << point.y;
            }
            out << "\n";
        }
        for (const drs::Label& label : cell.labels) {
            out << "label " << cell.name << " " << label.layer.layer << " " << label.layer.datatype << " "
                << label.at.x << " " << label.at.y << " " << label.text << "\n";
        }
        for (const drs::Reference& reference : cell.references) {
            out << "reference " << cell.name << " " << reference.cell << " " << reference.at.x << " "
                << reference.at.y << " " << (reference.mirror_x ? 1 : 0) << " " << reference.angle << "\n";
        }
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: gds_sample OUTPUT.gds MANIFEST.txt\n";
        return 2;
    }

    try {
        const drs::Library library = sample();
        drs::write_gds(library, argv[1]);

        std::ofstream manifest(argv[2]);
        write_manifest(library, manifest);
        manifest.close();
        if (!manifest) {
            std::remove(argv[2]);
            std::cerr << "gds_sample: cannot write " << argv[2] << "\n";
            return 1;
        }
    } catch (const drs::Error& error) {
        std::cerr << "gds_sample: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
