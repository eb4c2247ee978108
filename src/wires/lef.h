// ======================================================================
// lef.h  cell pins from LEF and wire via points
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ileff::wires {

// LEF port RECT, in m
struct Rect {
    double left = 0, bottom = 0, right = 0, top = 0;
    std::string origin;  // file and line

    double centre_x() const { return (left + right) / 2; }
    double centre_y() const { return (bottom + top) / 2; }
    double area() const { return (right - left) * (top - bottom); }

    // Centred square fits inside
    bool holds(double x, double y, double size) const;
};

// One LEF MACRO
struct LefMacro {
    std::string file, name;
    double width = 0, height = 0;  // SIZE, m
    std::map<std::string, std::map<std::string, std::vector<Rect>>> pins;  // pin, layer, port RECTs

    // Pin RECTs on a layer
    const std::vector<Rect>& rects(const std::string& pin, const std::string& layer) const;
};

// Reads the named MACROs. A missing macro, a macro without SIZE or with an
// ORIGIN other than 0 0, a garbled statement or RECT, or a POLYGON in a pin
// throws naming the file and line.
std::map<std::string, LefMacro> read_lef(const std::filesystem::path& file, const std::vector<std::string>& macros);
LefMacro read_lef_macro(const std::filesystem::path& file, const std::string& macro);

// SIZE of a MACRO, m
struct MacroSize {
    double width = 0, height = 0;
};
MacroSize macro_size(const std::filesystem::path& file, const std::string& macro);

// Via points of one wire, in m, each in its own cell's frame
struct ViaPoints {
    double y = 0;           // wire height in both cells
    double driver_x = 0;    // driver's output pin
    double receiver_x = 0;  // receiver's input pin
};

// The wire runs at the centre height of the receiver pin's largest RECT (the
// first of equal ones), whose centre is the receiver via. The driver via is
// at the largest centre x among the driver pin's RECTs that hold the via
// square at the wire height. Throws naming the cell and pin when no RECT
// holds the via.
ViaPoints via_points(const LefMacro& driver, const std::string& driver_pin, const LefMacro& receiver,
                     const std::string& receiver_pin, const std::string& layer, double via_size);

// Same, cells read from LEF
ViaPoints via_points(const std::filesystem::path& file, const std::string& driver, const std::string& driver_pin,
                     const std::string& receiver, const std::string& receiver_pin, const std::string& layer,
                     double via_size);

}  // namespace ileff::wires
