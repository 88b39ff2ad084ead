#include "liberty_reader.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace drs {

namespace {

enum class Kind { word, text, mark, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 1;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::end:
        return "the end of the file";
    case Kind::text:
        return "the string \"" + token.text + "\"";
    default:
        return "'" + token.text + "'";
    }
}

bool is_mark(char c)
{
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> result;
    for (std::string word; stream >> word;)
        result.push_back(word);
    return result;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& path) : text(text), path(path) {}

    Token next()
    {
        skip_space();
        Token token;
        token.line = line;
        if (position >= text.size())
            return token;

        const char c = text[position];
        if (c == '"') {
            token.kind = Kind::text;
            token.text = string_body();
        } else if (is_mark(c)) {
            token.kind = Kind::mark;
            token.text = std::string(1, c);
            ++position;
        } else {
            token.kind = Kind::word;
            while (position < text.size()) {
                const char d = text[position];
                if (std::isspace(static_cast<unsigned char>(d)) || is_mark(d) || d == '"' || opens_comment() ||
                    continuation() != std::string::npos)
                    break;
                token.text += d;
                ++position;
            }
        }
        return token;
    }

private:
    const std::string& text;
    const std::string& path;
    std::size_t position = 0;
    int line = 1;

    [[noreturn]] void fail(int at, const std::string& message) const
    {
        throw Error(path + ":" + std::to_string(at) + ": " + message);
    }

    bool opens_comment() const { return text.compare(position, 2, "/*") == 0; }

    // a backslash at the end of a line joins the next line, and this gives the position after the newline
    std::size_t continuation() const
    {
        if (position >= text.size() || text[position] != '\\')
            return std::string::npos;
        std::size_t after = position + 1;
        while (after < text.size() && (text[after] == ' ' || text[after] == '\t' || text[after] == '\r'))
            ++after;
        if (after < text.size() && text[after] == '\n')
            return after + 1;
        return std::string::npos;
    }

    void skip_space()
    {
        while (position < text.size()) {
            const char c = text[position];
            if (c == '\n') {
                ++line;
                ++position;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position;
            } else if (opens_comment()) {
                const std::size_t close = text.find("*/", position + 2);
                if (close == std::string::npos)
                    fail(line, "comment is not closed");
                for (std::size_t i = position; i < close; ++i)
                    line += text[i] == '\n';
                position = close + 2;
            } else if (const std::size_t after = continuation(); after != std::string::npos) {
                ++line;
                position = after;
            } else {
                return;
            }
        }
    }

    std::string string_body()
    {
        const int start = line;
        std::string body;
        ++position;
        while (true) {
            if (position >= text.size() || text[position] == '\n')
                fail(start, "string is not closed");
            if (text[position] == '"')
                break;
            if (const std::size_t after = continuation(); after != std::string::npos) {
                ++line;
                position = after;
                continue;
            }
            body += text[position++];
        }
        ++position;
        return body;
    }
};

class Parser {
public:
    Parser(const std::string& text, const std::string& path) : lexer(text, path), path(path) { advance(); }

    LibertyGroup library()
    {
        LibertyGroup top;
        while (current.kind != Kind::end) {
            if (is(")") || is("}"))
                fail(current.line, describe(current) + " without an open group");
            statement(top);
        }
        if (top.groups.empty() || top.groups.front().type != "library")
            fail(top.groups.empty() ? current.line : top.groups.front().line, "no library group");
        if (top.groups.size() > 1)
            fail(top.groups[1].line, "a second group after the library");
        if (!top.attributes.empty())
            fail(top.attributes.front().line, "attribute " + top.attributes.front().name + " outside the library");
        return std::move(top.groups.front());
    }

private:
    Lexer lexer;
    const std::string& path;
    Token current;

    [[noreturn]] void fail(int at, const std::string& message) const
    {
        throw Error(path + ":" + std::to_string(at) + ": " + message);
    }

    void advance() { current = lexer.next(); }

    bool is(const char* mark) const { return current.kind == Kind::mark && current.text == mark; }

    bool is_value() const { return current.kind == Kind::word || current.kind == Kind::text; }

    void statement(LibertyGroup& parent)
    {
        if (current.kind != Kind::word)
            fail(current.line, "expected an attribute or group name, found " + describe(current));
        const std::string name = current.text;
        const int line = current.line;
        advance();

        // simple attribute
        if (is(":")) {
            advance();
            std::string value;
            while (is_value()) {
                value += (value.empty() ? "" : " ") + current.text;
                advance();
            }
            if (value.empty())
                fail(line, "attribute " + name + " has no value");
            if (!is(";"))
                fail(line, "attribute " + name + " is not ended by ';'");
            advance();
            parent.attributes.push_back({name, {value}, false, line});
            return;
        }

        if (!is("("))
            fail(line, "expected ':' or '(' after " + name + ", found " + describe(current));
        advance();
        std::vector<std::string> arguments;
        while (!is(")")) {
            if (!is_value())
                fail(current.line, "expected a value in " + name + " (...), found " + describe(current));
            arguments.push_back(current.text);
            advance();
            if (is(",")) {
                advance();
                if (!is_value())
                    fail(current.line, "expected a value after ',' in " + name + " (...), found " + describe(current));
            } else if (!is(")")) {
                fail(current.line, "expected ',' or ')' in " + name + " (...), found " + describe(current));
            }
        }
        advance();

        // complex attribute, where the semicolon is optional
        if (!is("{")) {
            if (is(";"))
                advance();
            parent.attributes.push_back({name, arguments, true, line});
            return;
        }

        LibertyGroup group;
        group.type = name;
        group.names = arguments;
        group.line = line;
        advance();
        while (!is("}")) {
            if (current.kind == Kind::end)
                fail(line, "group " + name + " (" + (arguments.empty() ? "" : arguments.front()) +
                               ") is not closed");
            statement(group);
        }
        advance();
        parent.groups.push_back(std::move(group));
    }
};

std::vector<double> numbers(const std::string& text, const std::string& where, const std::string& what)
{
    std::vector<double> result;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        const std::size_t length = comma == std::string::npos ? std::string::npos : comma - start;
        const std::string item = trim(text.substr(start, length));
        char* stop = nullptr;
        const double value = std::strtod(item.c_str(), &stop);
        if (item.empty() || *stop != '\0' || !std::isfinite(value))
            throw Error(where + ": '" + item + "' in " + what + " is not a number");
        result.push_back(value);
        if (comma == std::string::npos)
            return result;
        start = comma + 1;
    }
}

const LibertyGroup* find_template(const LibertyGroup& library, const std::string& name)
{
    const std::string suffix = "_template";
    for (const LibertyGroup& group : library.groups)
        if (group.type.size() > suffix.size() &&
            group.type.compare(group.type.size() - suffix.size(), suffix.size(), suffix) == 0 &&
            !group.names.empty() && group.names.front() == name)
            return &group;
    return nullptr;
}

void check_tables(const Liberty& liberty, const LibertyGroup& group)
{
    for (const LibertyGroup& child : group.groups) {
        if (child.attribute("values"))
            read_table(liberty, child);
        check_tables(liberty, child);
    }
}

const LibertyGroup& find_cell(const Liberty& liberty, const std::string& cell)
{
    const LibertyGroup* found = liberty.library.child("cell", cell);
    if (!found)
        throw Error(liberty.path + ": no cell " + cell);
    return *found;
}

}  // namespace

const LibertyAttribute* LibertyGroup::attribute(const std::string& name) const
{
    for (const LibertyAttribute& entry : attributes)
        if (entry.name == name)
            return &entry;
    return nullptr;
}

std::string LibertyGroup::value(const std::string& name) const
{
    const LibertyAttribute* entry = attribute(name);
    if (!entry || entry->complex || entry->values.empty())
        return "";
    return entry->values.front();
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& kind) const
{
    std::vector<const LibertyGroup*> result;
    for (const LibertyGroup& group : groups)
        if (group.type == kind)
            result.push_back(&group);
    return result;
}

const LibertyGroup* LibertyGroup::child(const std::string& kind, const std::string& name) const
{
    for (const LibertyGroup& group : groups)
        if (group.type == kind)
            for (const std::string& entry : group.names)
                if (entry == name)
                    return &group;
    return nullptr;
}

std::string Liberty::at(int line) const { return path + ":" + std::to_string(line); }

Liberty parse_liberty(const std::string& text, const std::string& path)
{
    Liberty liberty;
    liberty.path = path;
    liberty.library = Parser(text, path).library();
    check_tables(liberty, liberty.library);
    return liberty;
}

Liberty read_liberty(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error(path + ": cannot read the Liberty file");
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        throw Error(path + ": cannot read the Liberty file");
    return parse_liberty(text.str(), path);
}

LibertyTable read_table(const Liberty& liberty, const LibertyGroup& group)
{
    LibertyTable table;
    table.name = group.type;
    table.line = group.line;
    const std::string where = liberty.at(group.line);
    if (group.names.size() != 1)
        throw Error(where + ": table " + group.type + " names no template");
    table.template_name = group.names.front();
    const std::string what = group.type + " (" + table.template_name + ")";

    const LibertyAttribute* values = group.attribute("values");
    if (!values || !values->complex)
        throw Error(where + ": " + what + " has no values");

    // scalar tables hold one number and have no template
    if (table.template_name != "scalar") {
        const LibertyGroup* pattern = find_template(liberty.library, table.template_name);
        if (!pattern)
            throw Error(where + ": " + what + " names no template of the library");
        for (int k = 1;; ++k) {
            const std::string variable = pattern->value("variable_" + std::to_string(k));
            if (variable.empty())
                break;
            table.variables.push_back(variable);
        }
        if (table.variables.empty())
            throw Error(liberty.at(pattern->line) + ": template " + table.template_name + " has no variable_1");
        for (std::size_t k = 1; k <= table.variables.size(); ++k) {
            const std::string name = "index_" + std::to_string(k);
            const LibertyAttribute* index = group.attribute(name);
            if (!index)
                index = pattern->attribute(name);
            if (!index)
                throw Error(where + ": " + what + " has no " + name + ", nor has its template");
            if (!index->complex || index->values.size() != 1)
                throw Error(liberty.at(index->line) + ": " + name + " must be one quoted list");
            table.index.push_back(numbers(index->values.front(), liberty.at(index->line), name));
            const std::vector<double>& points = table.index.back();
            for (std::size_t i = 1; i < points.size(); ++i)
                if (points[i] <= points[i - 1])
                    throw Error(liberty.at(index->line) + ": " + name + " is not increasing");
        }
    }

    // index_1 gives the rows and the last index the columns, and a third index multiplies the rows
    std::size_t rows = 1;
    std::size_t columns = 1;
    std::string shape = "one number";
    if (table.index.size() == 1) {
        columns = table.index[0].size();
        shape = "one row of index_1's " + std::to_string(columns);
    } else if (table.index.size() >= 2) {
        columns = table.index.back().size();
        for (std::size_t k = 0; k + 1 < table.index.size(); ++k)
            rows *= table.index[k].size();
        shape = std::to_string(rows) + " rows of " + std::to_string(columns) + " from " + table.template_name +
                "'s index lengths";
    }

    const std::string values_at = liberty.at(values->line);
    if (values->values.size() != rows)
        throw Error(values_at + ": " + what + " has " + std::to_string(values->values.size()) +
                    " rows, where its index gives " + shape);
    for (std::size_t row = 0; row < rows; ++row) {
        table.values.push_back(numbers(values->values[row], values_at, what));
        if (table.values.back().size() != columns)
            throw Error(values_at + ": " + what + " row " + std::to_string(row + 1) + " has " +
                        std::to_string(table.values.back().size()) + " values, where its index gives " + shape);
    }
    return table;
}

std::vector<LibertyArc> timing_arcs(const Liberty& liberty, const std::string& cell)
{
    std::vector<LibertyArc> arcs;
    for (const LibertyGroup* pin : find_cell(liberty, cell).children("pin")) {
        const std::string direction = pin->value("direction");
        for (const LibertyGroup* timing : pin->children("timing")) {
            const std::vector<std::string> related = words(timing->value("related_pin"));
            if (related.empty())
                throw Error(liberty.at(timing->line) + ": cell " + cell + ": timing group has no related_pin");
            for (const std::string& name : pin->names)
                for (const std::string& from : related)
                    arcs.push_back({name, direction, from, timing->value("timing_type"), timing->value("when"),
                                    timing->line});
        }
    }
    return arcs;
}

std::vector<LibertyTable> timing_tables(const Liberty& liberty, const std::string& cell, const std::string& pin,
                                        const std::string& related_pin, const std::string& table)
{
    const std::string arc = "cell " + cell + ", arc " + related_pin + " => " + pin;
    const LibertyGroup* output = find_cell(liberty, cell).child("pin", pin);
    if (!output)
        throw Error(liberty.path + ": cell " + cell + " has no pin " + pin);

    std::vector<LibertyTable> tables;
    for (const LibertyGroup* timing : output->children("timing")) {
        const std::vector<std::string> related = words(timing->value("related_pin"));
        if (std::find(related.begin(), related.end(), related_pin) == related.end())
            continue;
        const std::vector<const LibertyGroup*> found = timing->children(table);
        if (found.empty())
            throw Error(liberty.at(timing->line) + ": " + arc + ": timing group has no " + table);
        if (found.size() > 1)
            throw Error(liberty.at(found[1]->line) + ": " + arc + ": timing group has a second " + table);
        tables.push_back(read_table(liberty, *found.front()));
        tables.back().when = timing->value("when");
    }
    if (tables.empty())
        throw Error(liberty.path + ": " + arc + ": no timing group");
    return tables;
}

}  // namespace drs
