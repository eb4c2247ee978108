// ======================================================================
// netlist.h  SPICE subcircuit reader
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ileff::spice {

// Instance line of any element
struct Device {
    std::string name;
    std::vector<std::string> nodes;
    std::string model;                     // empty for elements without one
    std::map<std::string, double> params;  // keys in lower case, values in netlist units
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;

    const Device& device(const std::string& name) const;  // throws ileff::Error when absent
};

class Netlist {
public:
    static Netlist read(const std::filesystem::path& file);  // throws on a missing file
    static Netlist parse(const std::string& text, const std::string& origin);

    bool has(const std::string& subckt) const;
    const Subckt& subckt(const std::string& name) const;  // throws, naming the file
    const std::string& origin() const { return origin_; }

private:
    std::string origin_;
    std::map<std::string, Subckt> subckts_;
};

// SPICE number with an optional scale suffix (650000u, 740.00n, 1e+06u, 2meg)
double parse_number(const std::string& text);

// Device width and length in metres; unit is the kit's geometry unit in metres
double width_m(const Device& device, double unit);
double length_m(const Device& device, double unit);

}  // namespace ileff::spice
