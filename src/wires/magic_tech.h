// ======================================================================
// magic_tech.h  Magic extract section and wire hand calculation
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace ileff::wires {

// One value of the extract section and the line that gave it
struct TechValue {
    double value = 0;    // SI
    std::string origin;  // file:line
};

// First style of the extract section in its default variant (the first one
// the style line lists), in SI units. Values are kept a line each, so that a
// plane or contact given twice throws when it is asked for.
struct MagicExtract {
    std::string file;     // top-level tech file
    std::string style;    // ngspice
    std::string variant;  // ()
    double lambda = 0;    // units per lambda of the .ext geometry; 0 when not given

    std::map<std::string, std::vector<TechValue>> sheet_resistances;  // ohm per square, by plane
    std::map<std::string, std::vector<TechValue>> contacts;           // ohm a contact, by type
    std::map<std::string, std::vector<TechValue>> area_caps;          // F/m^2 to substrate, by plane
    std::map<std::string, std::vector<TechValue>> perimeter_caps;     // F/m to substrate, by plane

    // Each throws naming the plane or type when it has no line or more than one
    double sheet_resistance(const std::string& plane) const;
    double contact_resistance(const std::string& type) const;
    double area_cap(const std::string& plane) const;
    double perimeter_cap(const std::string& plane) const;
};

// Reads the extract section, following include lines relative to the tech
// file's folder. Throws naming the file and line on a missing section or
// style, a garbled line or number, units other than microns, or a cscale or
// rscale other than 1.
MagicExtract read_magic_extract(const std::filesystem::path& tech);

// Hand calculation of one straight wire of minimum width
struct HandWire {
    double resistance_per_length = 0;   // ohm/m, the wire alone
    double capacitance_per_length = 0;  // F/m, the wire alone, area and both edges
    double stack_resistance = 0;        // ohm, one via stack from the pin layer
    double resistance = 0;              // ohm, the wire and a stack at each end
    double capacitance = 0;             // F, the wire alone
};

// Length in m between the via centres; throws naming the layer when the
// length or width is not positive, or a plane or contact is not in extract
HandWire hand_wire(const MagicExtract& extract, const WireLayer& layer, double length);

// Extracted value / hand value - 1
struct HandError {
    double resistance = 0;
    double capacitance = 0;
};

// Extracted resistance (ohm, pin to pin) and capacitance (F) against the hand
// totals; every value must be positive and finite
HandError hand_error(const HandWire& hand, double resistance, double capacitance);

}  // namespace ileff::wires
