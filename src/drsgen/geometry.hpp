#pragma once

#include "cellfile.hpp"
#include "floorplan.hpp"
#include "gds/layout.hpp"
#include "grid.hpp"
#include "lef/lef_writer.hpp"
#include "netlist.hpp"
#include "routing.hpp"
#include "template.hpp"

namespace drs {

struct CellViews {
    Cell layout;
    LefMacro abstract;
};

CellViews draw_cell(const Template& t, const Netlist& netlist, const CellFile& file, const Floorplan& floorplan,
                    const CellGraph& graph, const RouteResult& routes);

}  // namespace drs
