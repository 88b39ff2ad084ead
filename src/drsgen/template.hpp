#pragma once

#include "gds/layout.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace drs {

struct Template {
    std::string path;

    Coord height = 0;
    Coord metal1_pitch = 0;
    int bit_pitch_tracks = 0;
    std::vector<int> signal_tracks;
    Coord metal2_pitch = 0;
    Coord metal2_offset = 0;

    Coord rail_width = 0;
    Coord nwell_side = 0;
    Coord nwell_bottom = 0;
    Coord nwell_band_bottom = 0;  // lower edge under a crossing band
    Coord nwell_band_edge_space = 0;  // least distance from the dip under a band to the cell's sides
    Coord nwell_top_extension = 0;
    Coord psd_side = 0;
    bool ntap = false;
    bool ptap = false;
    Coord tap_width = 0;

    Coord metal1_width = 0;
    Coord metal2_width = 0;
    Coord metal1_space = 0;
    double metal1_min_area = 0;  // um2
    double metal2_min_area = 0;
    Coord via1_size = 0;
    Coord via1_metal1_enclosure = 0;
    Coord via1_metal1_endcap = 0;
    Coord via1_metal2_enclosure = 0;
    Coord via1_metal2_endcap = 0;

    Coord gate_length = 0;
    Coord contact_size = 0;
    Coord contact_space = 0;
    Coord activ_contact_enclosure = 0;
    Coord contact_gate_space = 0;
    Coord uncontacted_gate_space = 0;
    Coord poly_contact_enclosure = 0;
    Coord poly_endcap = 0;
    Coord nmos_bottom = 0;
    Coord nmos_top_max = 0;
    Coord nmos_contact_top = 0;
    Coord pmos_top = 0;
    Coord pmos_bottom_min = 0;
    Coord pmos_contact_bottom = 0;
    Coord psd_bottom = 0;
    Coord psd_top = 0;
    Coord poly_pad = 0;
    Coord metal1_contact_endcap = 0;
    Coord activ_space = 0;
    Coord poly_space = 0;
    Coord edge_clearance = 0;  // activ and inner metal1 from the left and right cell edges

    Coord metal2_space = 0;
    Coord via1_space = 0;
    Coord coupling_space = 0;  // facing edges closer than this count as a parallel run

    std::uint64_t placement_rlimit = 0;
    std::uint64_t routing_rlimit = 0;
    Coord route_margin = 0;
    std::vector<Coord> contact_offsets;  // tried in turn until the cell routes
    int placement_tries = 0;             // placements tried at each offset, best first
    int improve_rounds = 0;              // searches for a better route after the first  // a net may route this far beyond its outermost terminals

    Coord track_y(int track) const { return metal1_pitch * track; }
    Coord column_x(int column) const { return metal2_offset + metal2_pitch * column; }
    bool is_signal_track(int track) const;
};

Template load_template(const std::string& path);

}  // namespace drs
