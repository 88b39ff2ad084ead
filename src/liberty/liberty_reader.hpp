#pragma once

#include "gds/layout.hpp"

#include <string>
#include <vector>

namespace drs {

struct LibertyAttribute {
    std::string name;
    std::vector<std::string> values;  // a simple attribute has exactly one
    bool complex = false;
    int line = 0;
};

struct LibertyGroup {
    std::string type;
    std::vector<std::string> names;
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup> groups;
    int line = 0;

    const LibertyAttribute* attribute(const std::string& name) const;
    // the value of a simple attribute, or an empty string when there is none
    std::string value(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& type) const;
    const LibertyGroup* child(const std::string& type, const std::string& name) const;
};

struct Liberty {
    std::string path;
    LibertyGroup library;

    std::string at(int line) const;
};

// both throw drs::Error with the file and line for a syntax error, and for a table
// whose shape or numbers do not match the template it names
Liberty read_liberty(const std::string& path);
Liberty parse_liberty(const std::string& text, const std::string& path);

struct LibertyTable {
    std::string name;  // cell_rise, cell_fall, ...
    std::string template_name;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> index;   // index_1, index_2, ...
    std::vector<std::vector<double>> values;  // a row per index_1 point, a column per index_2 point
    std::string when;                         // of the timing group
    int line = 0;
};

// a table group with its index from the group itself or else from its template
LibertyTable read_table(const Liberty& liberty, const LibertyGroup& table);

struct LibertyArc {
    std::string pin;
    std::string direction;  // of the pin
    std::string related_pin;
    std::string timing_type;  // empty for the default, combinational
    std::string when;
    int line = 0;
};

// one entry per timing group and related pin, in file order
std::vector<LibertyArc> timing_arcs(const Liberty& liberty, const std::string& cell);

// the named table of every timing group from related_pin to pin, which throws for a
// missing cell, pin or arc and for a timing group of the arc that lacks the table
std::vector<LibertyTable> timing_tables(const Liberty& liberty, const std::string& cell, const std::string& pin,
                                        const std::string& related_pin, const std::string& table);

}  // namespace drs
