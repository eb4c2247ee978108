// ======================================================================
// span.h  device width span of the kit's cells
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/netlist.h"

namespace ileff::devices {

// One finger width read from a cell
struct CellWidth {
    std::string cell;
    std::string instance;
    double width = 0;  // m, one finger
};

struct WidthSpan {
    std::string model;
    std::vector<CellWidth> widths;  // every instance of the model in the cells
    CellWidth smallest, largest;
    std::vector<std::string> cells;  // cells that hold the model
};

// Width of one finger in metres, by the kit's geometry unit and finger parameter
double finger_width(const Kit& kit, const spice::Device& device);

// Every instance of model in the given cells (short or full names). A cell
// missing from the netlist, or no instance of the model at all, throws.
WidthSpan read_span(const Kit& kit, const spice::Netlist& netlist, const std::vector<std::string>& cells,
                    const std::string& model);

// Every cell named in the kit's cell lists, in list order without repeats
std::vector<std::string> listed_cells(const CellList& list);

// count widths spaced geometrically from smallest to largest, both included
std::vector<double> fit_widths(double smallest, double largest, int count = 6);

// Geometric midpoints of neighbouring widths
std::vector<double> midpoints(const std::vector<double>& widths);

}  // namespace ileff::devices
