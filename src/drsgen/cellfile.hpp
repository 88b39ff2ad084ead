#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace drs {

// a dual-rail pair that crosses the centre line on two neighbouring tracks, between the tracks of a side net
struct Band {
    std::pair<std::string, std::string> pair;
    std::pair<int, int> tracks{0, 0};  // of the pair's first and second rail
    std::string side;
    std::pair<int, int> side_tracks{0, 0};
    int entry = 0;  // via stops outward from the outermost gate to the rails' entry into the band
    int line = 0, side_line = 0, tracks_line = 0, side_tracks_line = 0, entry_line = 0;
};

// the figures that the search outside CI reached, at which CI makes one solve of each stage
struct Figures {
    bool given = false;
    std::int64_t contact_offset = -1;  // nm; -1 takes the first of the solver's offsets
    std::int64_t width = 0;            // diffusion length, nm
    int wirelength = -1;               // half columns
    int placement = 1;                 // which of the placements that meet width and wirelength, in the solver's order
    std::int64_t route_length = -1;    // Metal1 and Metal2, nm
    int vias = -1;                     // Via1 cuts
};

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
    int mirror_line = 0;
    std::string centre;  // net of the n and p contacts on the centre line
    int centre_line = 0;
    int spare_columns = 0;
    int crossing_limit = 0;  // most signal nets that the placer lets cross any cut; 0 sets none
    std::vector<Band> bands;
    std::uint64_t placement_rlimit = 0;  // 0 takes the template's
    std::uint64_t routing_rlimit = 0;
    std::vector<std::int64_t> contact_offsets;  // nm; empty takes the template's
    int placement_tries = 0;
    int improve_rounds = 0;
    Figures figures;
};

CellFile load_cell_file(const std::string& path);

}  // namespace drs
