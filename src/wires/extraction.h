// ======================================================================
// extraction.h  RC tree of one wire from Magic's extractions
// ======================================================================
#pragma once

#include <filesystem>
#include <string>

#include "wires/tree.h"

namespace ileff::wires {

// Facts of one drawn wire
struct WireFacts {
    std::string name;   // as met1_100_inv_1
    std::string layer;
    double length = 0;  // m, between the via centres
    int pieces = 0;     // wire_0 (driver) to wire_PIECES
    std::string driver_cell, driver_pin;
    std::string receiver_cell, receiver_pin;
};

// Resistances come from the extresist output of the flattened layout
// (NAME_flat.res.ext). The wire capacitance comes from the wire extracted
// alone (NAME_wire.ext) and is spread over the pieces by length, half of each
// piece to either end label. Throws naming the file, and the line where there
// is one, on anything it cannot read or place.
Tree read_extraction(const WireFacts& facts, const std::filesystem::path& resistance_file,
                     const std::filesystem::path& wire_file);

}  // namespace ileff::wires
