#include "lef_writer.hpp"

#include <cstdint>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace drs {

namespace {

const std::set<std::string> directions = {"INPUT", "OUTPUT", "INOUT"};
const std::set<std::string> uses = {"SIGNAL", "POWER", "GROUND"};
const std::set<std::string> classes = {"CORE", "BLOCK"};
const std::set<std::string> symmetries = {"X", "Y", "R90"};

std::vector<std::string> words(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> result;
    for (std::string word; stream >> word;) {
        result.push_back(word);
    }
    return result;
}

// a LEF name is one token, so it may hold no blank, semicolon, quote or comment mark
void check_token(const std::string& value, const std::string& what) {
    if (value.empty()) {
        throw Error(what + " is empty");
    }
    for (char c : value) {
        if (c <= ' ' || c > '~' || c == ';' || c == '"' || c == '#') {
            throw Error(what + " '" + value + "' is not a single LEF token");
        }
    }
}

void check_rect(const LefRect& rect, const std::string& where) {
    check_token(rect.layer, where + ": layer name");
    if (rect.box.empty()) {
        throw Error(where + ": empty rectangle on " + rect.layer + " (" + format_microns(rect.box.x0) + " " +
                    format_microns(rect.box.y0) + " " + format_microns(rect.box.x1) + " " +
                    format_microns(rect.box.y1) + ")");
    }
}

void check_macro(const LefMacro& macro) {
    check_token(macro.name, "macro name");
    if (classes.count(macro.macro_class) == 0) {
        throw Error("macro " + macro.name + ": unknown class '" + macro.macro_class + "'");
    }
    if (!macro.site.empty()) {
        check_token(macro.site, "macro " + macro.name + ": site");
    }
    for (const std::string& symmetry : words(macro.symmetry)) {
        if (symmetries.count(symmetry) == 0) {
            throw Error("macro " + macro.name + ": unknown symmetry '" + symmetry + "'");
        }
    }
    if (macro.size.empty()) {
        throw Error("macro " + macro.name + ": empty size");
    }

    // The macro is written with ORIGIN 0 0 and FOREIGN at 0 0, which only holds when
    // the layout origin is the lower left corner of the size box.
    if (macro.size.x0 != 0 || macro.size.y0 != 0) {
        throw Error("macro " + macro.name + ": size box starts at " + format_microns(macro.size.x0) + " " +
                    format_microns(macro.size.y0) + ", not at 0 0");
    }

    std::set<std::string> names;
    for (const LefPin& pin : macro.pins) {
        check_token(pin.name, "macro " + macro.name + ": pin name");
        const std::string where = "macro " + macro.name + ", pin " + pin.name;
        if (!names.insert(pin.name).second) {
            throw Error(where + ": defined twice");
        }
        if (directions.count(pin.direction) == 0) {
            throw Error(where + ": unknown direction '" + pin.direction + "'");
        }
        if (uses.count(pin.use) == 0) {
            throw Error(where + ": unknown use '" + pin.use + "'");
        }
        if (pin.rects.empty()) {
            throw Error(where + ": no shapes");
        }
        for (const LefRect& rect : pin.rects) {
            check_rect(rect, where);
        }
    }
    for (const LefRect& rect : macro.obstructions) {
        check_rect(rect, "macro " + macro.name + ", obstruction");
    }
}

// rectangles are grouped by layer in the order the layers first appear
void put_rects(std::ostringstream& out, const std::vector<LefRect>& rects, const std::string& indent) {
    std::vector<std::string> layers;
    for (const LefRect& rect : rects) {
        bool seen = false;
        for (const std::string& layer : layers) {
            seen = seen || layer == rect.layer;
        }
        if (!seen) {
            layers.push_back(rect.layer);
        }
    }

    for (const std::string& layer : layers) {
        out << indent << "LAYER " << layer << " ;\n";
        for (const LefRect& rect : rects) {
            if (rect.layer == layer) {
                out << indent << "  RECT " << format_microns(rect.box.x0) << " " << format_microns(rect.box.y0)
                    << " " << format_microns(rect.box.x1) << " " << format_microns(rect.box.y1) << " ;\n";
            }
        }
    }
}

std::string render(const LefMacro& macro) {
    std::ostringstream out;
    if (macro.note.find('\n') != std::string::npos)
        throw Error("LEF " + macro.name + ": the note must be one line");
    if (!macro.note.empty())
        out << "# " << macro.note << "\n";
    out << "VERSION 5.8 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n\n"
        << "UNITS\n"
        << "  DATABASE MICRONS 1000 ;\n"
        << "END UNITS\n\n";

    out << "MACRO " << macro.name << "\n"
        << "  CLASS " << macro.macro_class << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << macro.name << " 0 0 ;\n"
        << "  SIZE " << format_microns(macro.size.width()) << " BY " << format_microns(macro.size.height())
        << " ;\n";
    const std::vector<std::string> symmetry = words(macro.symmetry);
    if (!symmetry.empty()) {
        out << "  SYMMETRY";
        for (const std::string& axis : symmetry) {
            out << " " << axis;
        }
        out << " ;\n";
    }
    if (!macro.site.empty()) {
        out << "  SITE " << macro.site << " ;\n";
    }

    for (const LefPin& pin : macro.pins) {
        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << pin.direction << " ;\n"
            << "    USE " << pin.use << " ;\n";
        if (pin.abutment) {
            out << "    SHAPE ABUTMENT ;\n";
        }
        out << "    PORT\n";
        put_rects(out, pin.rects, "      ");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }

    if (!macro.obstructions.empty()) {
        out << "  OBS\n";
        put_rects(out, macro.obstructions, "    ");
        out << "  END\n";
    }

    out << "END " << macro.name << "\n\n"
        << "END LIBRARY\n";
    return out.str();
}

}  // namespace

std::string format_microns(Coord value) {
    const bool negative = value < 0;
    const std::uint64_t magnitude =
        negative ? 0 - static_cast<std::uint64_t>(value) : static_cast<std::uint64_t>(value);

    std::string text = std::to_string(magnitude / 1000);
    const unsigned fraction = static_cast<unsigned>(magnitude % 1000);
    if (fraction != 0) {
        std::string decimals = {static_cast<char>('0' + fraction / 100), static_cast<char>('0' + fraction / 10 % 10),
                                static_cast<char>('0' + fraction % 10)};
        while (decimals.back() == '0') {
            decimals.pop_back();
        }
        text += "." + decimals;
    }
    return negative ? "-" + text : text;
}

void write_lef(const LefMacro& macro, const std::string& path) {
    write_output(path, [&macro] {
        check_macro(macro);
        return render(macro);
    });
}

}  // namespace drs
