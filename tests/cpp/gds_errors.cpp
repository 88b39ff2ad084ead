#include "gds/gds_writer.hpp"
#include "lef/lef_writer.hpp"

#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;

namespace {

int failures = 0;

void fail(const std::string& name, const std::string& message) {
    std::cout << "FAIL " << name << ": " << message << "\n";
    ++failures;
}

drs::Library good_library() {
    drs::Library library;
    drs::Cell leaf;
    leaf.name = "leaf";
    leaf.add_box({8, 0}, {0, 0, 100, 50});
    leaf.boundaries.push_back({{10, 0}, {{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 200}, {0, 200}}});
    leaf.labels.push_back({{8, 25}, {10, 10}, "A"});

    drs::Cell top;
    top.name = "top";
    top.references.push_back({"leaf", {0, 0}, true, 90});

    library.cells = {leaf, top};
    return library;
}

drs::LefMacro good_macro() {
    drs::LefMacro macro;
    macro.name = "drs_probe_1";
    macro.size = {0, 0, 960, 3780};
    macro.pins.push_back({"A", "INPUT", "SIGNAL", false, {{"Metal1", {100, 1000, 260, 2000}}}});
    macro.pins.push_back({"VDD", "INOUT", "POWER", true, {{"Metal1", {0, 3560, 960, 4000}}}});
    macro.obstructions.push_back({"Metal2", {400, 100, 560, 3600}});
    return macro;
}

// a stale file is placed at the path first, because a failed write must remove it too
void plant_stale(const fs::path& path) {
    std::ofstream(path) << "stale\n";
    std::ofstream(path.string() + ".tmp") << "stale\n";
}

bool leaves_nothing(const std::string& name, const fs::path& path) {
    bool clean = true;
    for (const fs::path& candidate : {path, fs::path(path.string() + ".tmp")}) {
        if (fs::exists(candidate)) {
            fail(name, "left " + candidate.string());
            clean = false;
        }
    }
    return clean;
}

void expect_rejected(const std::string& name, const std::string& reason, const fs::path& path,
                     const std::function<void()>& write) {
    plant_stale(path);
    try {
        write();
        fail(name, "no error");
        return;
    } catch (const drs::Error& error) {
        const std::string message = error.what();
        if (message.find(reason) == std::string::npos) {
            fail(name, "rejected for another reason: " + message);
        } else if (leaves_nothing(name, path)) {
            std::cout << "ok   " << name << ": " << message << "\n";
        }
    } catch (const std::exception& error) {
        fail(name, std::string("threw something other than drs::Error: ") + error.what());
    }
}

void expect_written(const std::string& name, const fs::path& path, const std::function<void()>& write) {
    plant_stale(path);
    try {
        write();
    } catch (const std::exception& error) {
        fail(name, error.what());
        return;
    }
    if (!fs::is_regular_file(path) || fs::file_size(path) <= 6) {
        fail(name, "no output at " + path.string());
    } else if (fs::exists(path.string() + ".tmp")) {
        fail(name, "temporary file left beside the output");
    } else {
        std::cout << "ok   " << name << "\n";
    }
}

void gds_case(const fs::path& folder, const std::string& name, const std::string& reason,
              const std::function<void(drs::Library&)>& change) {
    drs::Library library = good_library();
    change(library);
    const fs::path path = folder / (name + ".gds");
    const auto write = [&library, &path] { drs::write_gds(library, path.string()); };
    if (reason.empty()) {
        expect_written("gds " + name, path, write);
    } else {
        expect_rejected("gds " + name, reason, path, write);
    }
}

void lef_case(const fs::path& folder, const std::string& name, const std::string& reason,
              const std::function<void(drs::LefMacro&)>& change) {
    drs::LefMacro macro = good_macro();
    change(macro);
    const fs::path path = folder / (name + ".lef");
    const auto write = [&macro, &path] { drs::write_lef(macro, path.string()); };
    if (reason.empty()) {
        expect_written("lef " + name, path, write);
    } else {
        expect_rejected("lef " + name, reason, path, write);
    }
}

// a Manhattan staircase; an odd count adds a point on the closing edge
std::vector<drs::Point> staircase(std::size_t count) {
    const drs::Coord steps = static_cast<drs::Coord>((count - 2) / 2);
    std::vector<drs::Point> points = {{0, 0}};
    for (drs::Coord i = 1; i <= steps; ++i) {
        points.push_back({i, i - 1});
        points.push_back({i, i});
    }
    points.push_back({0, steps});
    if (count % 2 == 1) {
        points.push_back({0, 1});
    }
    return points;
}

drs::Boundary& first_boundary(drs::Library& library) {
    return library.cells.front().boundaries.front();
}

void gds_cases(const fs::path& folder) {
    const auto accept = [&folder](const std::string& name, const std::function<void(drs::Library&)>& change) {
        gds_case(folder, name, "", change);
    };
    const auto reject = [&folder](const std::string& name, const std::string& reason,
                                  const std::function<void(drs::Library&)>& change) {
        gds_case(folder, name, reason, change);
    };

    accept("good_library", [](drs::Library&) {});
    accept("layer_255", [](drs::Library& library) { first_boundary(library).layer = {255, 255}; });
    accept("datatype_0", [](drs::Library& library) { first_boundary(library).layer = {0, 0}; });
    accept("name_of_32", [](drs::Library& library) {
        library.cells[0].name = std::string(32, 'n');
        library.cells[1].references[0].cell = library.cells[0].name;
    });
    accept("points_8190", [](drs::Library& library) { first_boundary(library).points = staircase(8190); });
    accept("straight_run_point", [](drs::Library& library) {
        first_boundary(library).points = {{0, 0}, {50, 0}, {100, 0}, {100, 100}, {0, 100}};
    });

    reject("not_manhattan", "is not Manhattan", [](drs::Library& library) {
        first_boundary(library).points = {{0, 0}, {100, 0}, {100, 100}, {0, 150}};
    });
    reject("three_points", "at least four corners", [](drs::Library& library) {
        first_boundary(library).points = {{0, 0}, {100, 0}, {100, 100}};
    });
    reject("closed_ring", "repeated point", [](drs::Library& library) {
        first_boundary(library).points = {{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}};
    });
    reject("fold_back", "folds back", [](drs::Library& library) {
        first_boundary(library).points = {{0, 0}, {100, 0}, {100, 100}, {100, 50}, {0, 50}};
    });
    reject("points_8191", "do not fit one XY record",
           [](drs::Library& library) { first_boundary(library).points = staircase(8191); });
    reject("layer_256", "layer 256 is outside", [](drs::Library& library) {
        first_boundary(library).layer = {256, 0};
    });
    reject("datatype_minus_1", "datatype -1 is outside", [](drs::Library& library) {
        first_boundary(library).layer = {8, -1};
    });
    reject("label_layer_256", "layer 256 is outside", [](drs::Library& library) {
        library.cells[0].labels[0].layer = {256, 25};
    });
    reject("label_texttype_256", "datatype 256 is outside", [](drs::Library& library) {
        library.cells[0].labels[0].layer = {8, 256};
    });
    reject("empty_label", "has no text", [](drs::Library& library) { library.cells[0].labels[0].text.clear(); });
    reject("undefined_cell", "no such cell", [](drs::Library& library) {
        library.cells[1].references[0].cell = "missing";
    });
    reject("forward_reference", "no such cell", [](drs::Library& library) {
        std::swap(library.cells[0], library.cells[1]);
    });
    reject("self_reference", "no such cell", [](drs::Library& library) {
        library.cells[1].references[0].cell = "top";
    });
    reject("angle_45", "angle 45", [](drs::Library& library) { library.cells[1].references[0].angle = 45; });
    reject("empty_cell_name", "cell name is empty", [](drs::Library& library) { library.cells[0].name.clear(); });
    reject("name_of_33", "33 characters", [](drs::Library& library) {
        library.cells[0].name = std::string(33, 'n');
        library.cells[1].references[0].cell = library.cells[0].name;
    });
    reject("name_with_blank", "outside A-Z", [](drs::Library& library) {
        library.cells[0].name = "two words";
        library.cells[1].references[0].cell = library.cells[0].name;
    });
    reject("duplicate_cell", "defined twice", [](drs::Library& library) { library.cells[1].name = "leaf"; });
    reject("empty_library_name", "library name is empty", [](drs::Library& library) { library.name.clear(); });
    reject("coordinate_past_32_bits", "32-bit coordinate", [](drs::Library& library) {
        first_boundary(library).points[1].x = 2147483648;
    });
    reject("zero_meters_per_dbu", "meters per database unit", [](drs::Library& library) {
        library.meters_per_dbu = 0;
    });

    drs::Cell cell;
    cell.name = "boxes";
    try {
        cell.add_box({8, 0}, {0, 0, 0, 100});
        fail("add_box empty", "no error");
    } catch (const drs::Error& error) {
        std::cout << "ok   add_box empty: " << error.what() << "\n";
    }
    cell.add_box({8, 0}, {-5, -7, 10, 20});
    const std::vector<drs::Point> corners = {{-5, -7}, {10, -7}, {10, 20}, {-5, 20}};
    const drs::LayerSpec metal1{8, 0};
    if (cell.boundaries.size() != 1 || cell.boundaries[0].points != corners || cell.boundaries[0].layer != metal1) {
        fail("add_box corners", "unexpected boundary");
    } else {
        std::cout << "ok   add_box corners\n";
    }
}

void lef_cases(const fs::path& folder) {
    const auto accept = [&folder](const std::string& name, const std::function<void(drs::LefMacro&)>& change) {
        lef_case(folder, name, "", change);
    };
    const auto reject = [&folder](const std::string& name, const std::string& reason,
                                  const std::function<void(drs::LefMacro&)>& change) {
        lef_case(folder, name, reason, change);
    };

    accept("good_macro", [](drs::LefMacro&) {});
    accept("block_without_site", [](drs::LefMacro& macro) {
        macro.macro_class = "BLOCK";
        macro.site.clear();
    });

    reject("pin_without_shapes", "no shapes", [](drs::LefMacro& macro) { macro.pins[0].rects.clear(); });
    reject("empty_rectangle", "empty rectangle", [](drs::LefMacro& macro) { macro.pins[0].rects[0].box.x1 = 100; });
    reject("inverted_rectangle", "empty rectangle", [](drs::LefMacro& macro) {
        macro.pins[0].rects[0].box.y1 = 999;
    });
    reject("empty_obstruction", "empty rectangle", [](drs::LefMacro& macro) {
        macro.obstructions[0].box = {400, 100, 400, 3600};
    });
    reject("unknown_direction", "unknown direction", [](drs::LefMacro& macro) { macro.pins[0].direction = "IN"; });
    reject("unknown_use", "unknown use", [](drs::LefMacro& macro) { macro.pins[0].use = "SUPPLY"; });
    reject("empty_macro_name", "macro name is empty", [](drs::LefMacro& macro) { macro.name.clear(); });
    reject("empty_pin_name", "pin name is empty", [](drs::LefMacro& macro) { macro.pins[0].name.clear(); });
    reject("duplicate_pin", "defined twice", [](drs::LefMacro& macro) { macro.pins[1].name = "A"; });
    reject("unknown_class", "unknown class", [](drs::LefMacro& macro) { macro.macro_class = "PAD"; });
    reject("unknown_symmetry", "unknown symmetry", [](drs::LefMacro& macro) { macro.symmetry = "X Z"; });
    reject("empty_size", "empty size", [](drs::LefMacro& macro) { macro.size = {0, 0, 960, 0}; });
    reject("size_off_origin", "not at 0 0", [](drs::LefMacro& macro) { macro.size = {10, 0, 970, 3780}; });
    reject("layer_with_blank", "not a single LEF token", [](drs::LefMacro& macro) {
        macro.obstructions[0].layer = "Metal 2";
    });
}

void format_cases() {
    const std::pair<drs::Coord, std::string> table[] = {
        {0, "0"},         {1000, "1"},         {1500, "1.5"},     {1050, "1.05"},
        {1005, "1.005"},  {220, "0.22"},       {-220, "-0.22"},   {-5, "-0.005"},
        {3780, "3.78"},   {-1000, "-1"},       {999, "0.999"},    {123456789, "123456.789"},
    };
    for (const auto& [value, expected] : table) {
        const std::string written = drs::format_microns(value);
        if (written == expected) {
            std::cout << "ok   format_microns " << value << " = " << written << "\n";
        } else {
            fail("format_microns " + std::to_string(value), "gave " + written + ", expected " + expected);
        }
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: gds_errors WORK_FOLDER\n";
        return 2;
    }
    const fs::path folder = argv[1];
    std::error_code code;
    fs::create_directories(folder, code);
    if (code || !fs::is_directory(folder)) {
        std::cerr << "gds_errors: cannot create " << folder << "\n";
        return 2;
    }

    gds_cases(folder);
    lef_cases(folder);
    format_cases();

    std::cout << (failures == 0 ? "all cases passed" : std::to_string(failures) + " cases failed") << "\n";
    return failures == 0 ? 0 : 1;
}
