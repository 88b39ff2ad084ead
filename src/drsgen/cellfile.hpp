#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace drs {

struct CellFile {
    std::string path;
    std::string name;
    std::map<std::string, std::string> pin_directions;
    std::vector<std::pair<std::string, std::string>> pairs;
    std::vector<int> pair_lines;
    // nets that are each other's mirror image but not matched rails, such as nodes inside the diffusion
    std::vector<std::pair<std::string, std::string>> images;
    std::vector<int> image_lines;
    bool mirror = false;
    std::uint64_t placement_rlimit = 0;  // 0 takes the template's
    std::uint64_t routing_rlimit = 0;
    std::vector<std::int64_t> contact_offsets;  // nm; empty takes the template's
    int placement_tries = 0;
    int improve_rounds = 0;
};

CellFile load_cell_file(const std::string& path);

}  // namespace drs
