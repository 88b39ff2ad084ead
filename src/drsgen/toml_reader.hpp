#pragma once

#include "gds/layout.hpp"

#include <cstdint>
#include <fstream>
#include <initializer_list>
#include <string>
#include <vector>
#include <toml++/toml.hpp>

namespace drs {

// reads a TOML file, or fails with the file, line and reason
inline toml::table parse_toml(const std::string& path, const std::string& what)
{
    if (!std::ifstream(path))
        throw Error(path + ": can't read the " + what);
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    } catch (const std::exception& error) {
        throw Error(path + ": " + error.what());
    }
}

// lookups that fail with the file and line of the node at fault
struct TomlReader {
    std::string path;

    std::string at(const toml::node& node) const { return path + ":" + std::to_string(node.source().begin.line); }

    const toml::node& need(const toml::table& table, const char* key) const
    {
        const toml::node* node = table.get(key);
        if (!node)
            throw Error(at(table) + ": missing key '" + std::string(key) + "'");
        return *node;
    }

    const toml::table& table(const toml::table& root, const char* key) const
    {
        const toml::node* node = root.get(key);
        if (!node || !node->is_table())
            throw Error(path + ": missing table [" + std::string(key) + "]");
        return *node->as_table();
    }

    std::string text(const toml::table& table, const char* key) const
    {
        const auto& node = need(table, key);
        if (auto value = node.value_exact<std::string>())
            return *value;
        throw Error(at(node) + ": '" + std::string(key) + "' must be a string");
    }

    std::int64_t whole(const toml::node& node, const std::string& what) const
    {
        if (auto value = node.value_exact<int64_t>())
            return *value;
        throw Error(at(node) + ": " + what + " must be a whole number");
    }

    std::int64_t whole(const toml::table& table, const char* key) const { return whole(need(table, key), key); }

    const toml::array& list(const toml::node& node, const std::string& what) const
    {
        if (const toml::array* array = node.as_array())
            return *array;
        throw Error(at(node) + ": " + what + " must be a list");
    }

    std::vector<std::string> names(const toml::table& table, const char* key) const
    {
        std::vector<std::string> result;
        for (const auto& node : list(need(table, key), key)) {
            auto value = node.value_exact<std::string>();
            if (!value || value->empty())
                throw Error(at(node) + ": '" + std::string(key) + "' must list names");
            result.push_back(*value);
        }
        return result;
    }

    void only(const toml::table& table, std::initializer_list<const char*> keys) const
    {
        for (const auto& [key, node] : table) {
            bool known = false;
            for (const char* name : keys)
                known = known || key == name;
            if (!known)
                throw Error(at(node) + ": unknown key '" + std::string(key.str()) + "'");
        }
    }
};

}  // namespace drs
