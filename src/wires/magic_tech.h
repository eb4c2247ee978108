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

// Extract value and its origin
struct TechValue {
    double value = 0;    // in SI units
    std::string origin;  // file and line
};

// First style of the extract section in its default variant (the first one
// the style line lists), in SI units. Every line's value is kept, and a plane
// or contact given twice throws only when it is asked for.
struct MagicExtract {
    std::string file;     // top-level tech file
    std::string style;    // style name (ngspice)
    std::string variant;  // first listed variant
    double lambda = 0;    // units per lambda, or 0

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

// Hand values, minimum-width wire
struct HandWire {
    double resistance_per_length = 0;   // ohm/m, the wire alone
    double capacitance_per_length = 0;  // F/m, area and both edges
    double stack_resistance = 0;        // ohm, one via stack
    double resistance = 0;              // ohm, wire and both stacks
    double capacitance = 0;             // F, the wire alone
};

// Length is in m between the via centres. Throws naming the layer on a length
// or width that is not positive, or a plane or contact missing from extract.
HandWire hand_wire(const MagicExtract& extract, const WireLayer& layer, double length);

// Extracted over hand, minus 1
struct HandError {
    double resistance = 0;
    double capacitance = 0;
};

// Extracted resistance (ohm, pin to pin) and capacitance (F) against the hand
// totals. Every value must be positive and finite.
HandError hand_error(const HandWire& hand, double resistance, double capacitance);

}  // namespace ileff::wires
