#include "lef/lef_writer.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>

namespace {

drs::LefMacro sample() {
    drs::LefMacro macro;
    macro.name = "drs_sample_1";
    macro.size = {0, 0, 1920, 3780};

    macro.pins.push_back({"VDD", "INOUT", "POWER", true, {{"Metal1", {0, 3560, 1920, 4000}}}});
    macro.pins.push_back({"VSS", "INOUT", "GROUND", true, {{"Metal1", {0, -220, 1920, 220}}}});
    macro.pins.push_back({"A",
                          "INPUT",
                          "SIGNAL",
                          false,
                          {{"Metal1", {150, 1005, 310, 1850}},
                           {"Metal2", {-5, 1260, 475, 1420}},
                           {"Metal1", {150, 1690, 1050, 1850}}}});
    macro.pins.push_back({"D[0]", "INPUT", "SIGNAL", false, {{"Metal2", {720, 840, 880, 2940}}}});
    macro.pins.push_back({"Y", "OUTPUT", "SIGNAL", false, {{"Metal1", {1500, 630, 1660, 3150}}}});

    macro.obstructions.push_back({"Metal1", {400, 420, 1300, 580}});
    macro.obstructions.push_back({"Metal2", {1200, 300, 1360, 3480}});
    macro.obstructions.push_back({"Metal1", {1, 2999, 999, 3001}});
    return macro;
}

void write_manifest(const drs::LefMacro& macro, std::ostream& out) {
    out << "macro " << macro.name << " " << macro.macro_class << " " << macro.site << " " << macro.size.x0 << " "
        << macro.size.y0 << " " << macro.size.x1 << " " << macro.size.y1 << "\n";
    out << "symmetry " << macro.symmetry << "\n";
    for (const drs::LefPin& pin : macro.pins) {
        for (const drs::LefRect& rect : pin.rects) {
            out << "pin " << pin.name << " " << pin.direction << " " << pin.use << " " << (pin.abutment ? 1 : 0)
                << " " << rect.layer << " " << rect.box.x0 << " " << rect.box.y0 << " " << rect.box.x1 << " "
                << rect.box.y1 << "\n";
        }
    }
    for (const drs::LefRect& rect : macro.obstructions) {
        out << "obs " << rect.layer << " " << rect.box.x0 << " " << rect.box.y0 << " " << rect.box.x1 << " "
            << rect.box.y1 << "\n";
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: lef_sample OUTPUT.lef MANIFEST.txt\n";
        return 2;
    }

    try {
        const drs::LefMacro macro = sample();
        drs::write_lef(macro, argv[1]);

        std::ofstream manifest(argv[2]);
        write_manifest(macro, manifest);
        manifest.close();
        if (!manifest) {
            std::remove(argv[2]);
            std::cerr << "lef_sample: cannot write " << argv[2] << "\n";
            return 1;
        }
    } catch (const drs::Error& error) {
        std::cerr << "lef_sample: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
