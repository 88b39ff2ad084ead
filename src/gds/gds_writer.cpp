#include "gds_writer.hpp"

#include <cmath>
#include <cstdint>
#include <limits>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace drs {

namespace {

enum class Record : std::uint16_t {
    header = 0x0002,
    begin_library = 0x0102,
    library_name = 0x0206,
    units = 0x0305,
    end_library = 0x0400,
    begin_structure = 0x0502,
    structure_name = 0x0606,
    end_structure = 0x0700,
    boundary = 0x0800,
    structure_reference = 0x0A00,
    text = 0x0C00,
    layer = 0x0D02,
    datatype = 0x0E02,
    xy = 0x1003,
    end_element = 0x1100,
    reference_name = 0x1206,
    text_type = 0x1602,
    string = 0x1906,
    transform = 0x1A01,
    angle = 0x1C05,
};

constexpr int stream_version = 600;
constexpr std::size_t name_limit = 32;
constexpr std::size_t text_limit = 512;
constexpr std::size_t record_limit = 65534;
constexpr std::uint16_t reflection_bit = 0x8000;

std::string layer_text(const LayerSpec& spec) {
    return std::to_string(spec.layer) + "/" + std::to_string(spec.datatype);
}

std::string point_text(const Point& point) {
    return "(" + std::to_string(point.x) + ", " + std::to_string(point.y) + ")";
}

// characters of the GDSII structure name set
bool name_character(char c) {
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_' ||
           c == '?' || c == '$';
}

void check_name(const std::string& name, const std::string& what) {
    if (name.empty()) {
        throw Error(what + " is empty");
    }
    if (name.size() > name_limit) {
        throw Error(what + " '" + name + "' has " + std::to_string(name.size()) + " characters, more than " +
                    std::to_string(name_limit));
    }
    for (char c : name) {
        if (!name_character(c)) {
            throw Error(what + " '" + name + "' contains a character outside A-Z a-z 0-9 _ ? $");
        }
    }
}

void check_layer(const LayerSpec& spec, const std::string& where) {
    if (spec.layer < 0 || spec.layer > 255) {
        throw Error(where + ": layer " + std::to_string(spec.layer) + " is outside 0..255");
    }
    if (spec.datatype < 0 || spec.datatype > 255) {
        throw Error(where + ": datatype " + std::to_string(spec.datatype) + " is outside 0..255");
    }
}

void check_point(const Point& point, const std::string& where) {
    constexpr Coord low = std::numeric_limits<std::int32_t>::min();
    constexpr Coord high = std::numeric_limits<std::int32_t>::max();
    if (point.x < low || point.x > high || point.y < low || point.y > high) {
        throw Error(where + ": point " + point_text(point) + " does not fit a 32-bit coordinate");
    }
}

int sign(Coord value) {
    return (value > 0) - (value < 0);
}

void check_boundary(const Boundary& shape, const std::string& where) {
    check_layer(shape.layer, where);

    const std::size_t count = shape.points.size();
    if (count < 4) {
        throw Error(where + ": " + std::to_string(count) + " points, a boundary needs at least four corners");
    }
    if (8 * (count + 1) + 4 > record_limit) {
        throw Error(where + ": " + std::to_string(count) + " points do not fit one XY record");
    }
    for (const Point& point : shape.points) {
        check_point(point, where);
    }

    for (std::size_t i = 0; i < count; ++i) {
        const Point& here = shape.points[i];
        const Point& next = shape.points[(i + 1) % count];
        if (here == next) {
            throw Error(where + ": repeated point " + point_text(here));
        }
        if (here.x != next.x && here.y != next.y) {
            throw Error(where + ": edge " + point_text(here) + " to " + point_text(next) + " is not Manhattan");
        }
    }

    // with every edge axis-parallel and no run reversing, the ring has at least four corners
    for (std::size_t i = 0; i < count; ++i) {
        const Point& previous = shape.points[(i + count - 1) % count];
        const Point& here = shape.points[i];
        const Point& next = shape.points[(i + 1) % count];
        const bool straight = (previous.y == here.y) == (here.y == next.y);
        if (straight && (sign(here.x - previous.x) != sign(next.x - here.x) ||
                         sign(here.y - previous.y) != sign(next.y - here.y))) {
            throw Error(where + ": edge folds back on itself at " + point_text(here));
        }
    }
}

void check_library(const Library& library) {
    check_name(library.name, "library name");
    if (!std::isfinite(library.user_units_per_dbu) || library.user_units_per_dbu <= 0) {
        throw Error("user units per database unit must be positive");
    }
    if (!std::isfinite(library.meters_per_dbu) || library.meters_per_dbu <= 0) {
        throw Error("meters per database unit must be positive");
    }

    std::set<std::string> defined;
    for (const Cell& cell : library.cells) {
        check_name(cell.name, "cell name");
        if (defined.count(cell.name) != 0) {
            throw Error("cell " + cell.name + " is defined twice");
        }

        for (std::size_t i = 0; i < cell.boundaries.size(); ++i) {
            const Boundary& shape = cell.boundaries[i];
            check_boundary(shape, "cell " + cell.name + ", boundary " + std::to_string(i) + " on " +
                                      layer_text(shape.layer));
        }

        for (const Label& label : cell.labels) {
            const std::string where = "cell " + cell.name + ", label '" + label.text + "'";
            check_layer(label.layer, where);
            check_point(label.at, where);
            if (label.text.empty()) {
                throw Error("cell " + cell.name + ": label at " + point_text(label.at) + " has no text");
            }
            if (label.text.size() > text_limit) {
                throw Error(where + ": text longer than " + std::to_string(text_limit) + " characters");
            }
            for (char c : label.text) {
                if (c < 0x20 || c > 0x7e) {
                    throw Error(where + ": text holds a character outside printable ASCII");
                }
            }
        }

        for (const Reference& reference : cell.references) {
            const std::string where = "cell " + cell.name + ", reference to " + reference.cell;
            if (defined.count(reference.cell) == 0) {
                throw Error(where + ": no such cell earlier in the library");
            }
            if (reference.angle != 0 && reference.angle != 90 && reference.angle != 180 &&
                reference.angle != 270) {
                throw Error(where + ": angle " + std::to_string(reference.angle) + " is not 0, 90, 180 or 270");
            }
            check_point(reference.at, where);
        }

        defined.insert(cell.name);
    }
}

// excess-64 base-16 real; the conversion is exact for every double in range
std::uint64_t stream_real(double value) {
    if (value == 0) {
        return 0;
    }
    const std::uint64_t negative = value < 0 ? 1 : 0;
    int binary_exponent = 0;
    const double fraction = std::frexp(std::fabs(value), &binary_exponent);
    const int exponent = binary_exponent >= 0 ? (binary_exponent + 3) / 4 : -(-binary_exponent / 4);
    if (exponent + 64 < 0 || exponent + 64 > 127) {
        throw Error("value " + std::to_string(value) + " is outside the GDSII real range");
    }
    const double mantissa = std::ldexp(fraction, 56 + binary_exponent - 4 * exponent);
    return negative << 63 | static_cast<std::uint64_t>(exponent + 64) << 56 | static_cast<std::uint64_t>(mantissa);
}

class Stream {
public:
    void record(Record type) { begin(type, 0); }

    void integers(Record type, const std::vector<int>& values) {
        begin(type, 2 * values.size());
        for (int value : values) {
            put(static_cast<std::uint16_t>(value), 2);
        }
    }

    void reals(Record type, const std::vector<double>& values) {
        begin(type, 8 * values.size());
        for (double value : values) {
            put(stream_real(value), 8);
        }
    }

    void points(Record type, const std::vector<Point>& points) {
        begin(type, 8 * points.size());
        for (const Point& point : points) {
            put(static_cast<std::uint32_t>(static_cast<std::int32_t>(point.x)), 4);
            put(static_cast<std::uint32_t>(static_cast<std::int32_t>(point.y)), 4);
        }
    }

    void characters(Record type, const std::string& value) {
        const std::size_t padded = value.size() + value.size() % 2;
        begin(type, padded);
        bytes_ += value;
        bytes_.resize(bytes_.size() + (padded - value.size()), '\0');
    }

    void flags(Record type, std::uint16_t value) {
        begin(type, 2);
        put(value, 2);
    }

    std::string take() { return std::move(bytes_); }

private:
    void begin(Record type, std::size_t payload) {
        put(payload + 4, 2);
        put(static_cast<std::uint16_t>(type), 2);
    }

    void put(std::uint64_t value, int size) {
        for (int shift = 8 * (size - 1); shift >= 0; shift -= 8) {
            bytes_.push_back(static_cast<char>((value >> shift) & 0xff));
        }
    }

    std::string bytes_;
};

// zero timestamps keep a rebuilt stream byte-identical to the last one
const std::vector<int> no_time(12, 0);

std::string encode(const Library& library) {
    Stream stream;
    stream.integers(Record::header, {stream_version});
    stream.integers(Record::begin_library, no_time);
    stream.characters(Record::library_name, library.name);
    stream.reals(Record::units, {library.user_units_per_dbu, library.meters_per_dbu});

    for (const Cell& cell : library.cells) {
        stream.integers(Record::begin_structure, no_time);
        stream.characters(Record::structure_name, cell.name);

        for (const Boundary& shape : cell.boundaries) {
            std::vector<Point> ring = shape.points;
            ring.push_back(shape.points.front());
            stream.record(Record::boundary);
            stream.integers(Record::layer, {shape.layer.layer});
            stream.integers(Record::datatype, {shape.layer.datatype});
            stream.points(Record::xy, ring);
            stream.record(Record::end_element);
        }

        for (const Label& label : cell.labels) {
            stream.record(Record::text);
            stream.integers(Record::layer, {label.layer.layer});
            stream.integers(Record::text_type, {label.layer.datatype});
            stream.points(Record::xy, {label.at});
            stream.characters(Record::string, label.text);
            stream.record(Record::end_element);
        }

        for (const Reference& reference : cell.references) {
            stream.record(Record::structure_reference);
            stream.characters(Record::reference_name, reference.cell);
            if (reference.mirror_x || reference.angle != 0) {
                stream.flags(Record::transform, reference.mirror_x ? reflection_bit : 0);
                if (reference.angle != 0) {
                    stream.reals(Record::angle, {static_cast<double>(reference.angle)});
                }
            }
            stream.points(Record::xy, {reference.at});
            stream.record(Record::end_element);
        }

        stream.record(Record::end_structure);
    }

    stream.record(Record::end_library);
    return stream.take();
}

}  // namespace

void write_gds(const Library& library, const std::string& path) {
    write_output(path, [&library] {
        check_library(library);
        return encode(library);
    });
}

}  // namespace drs
