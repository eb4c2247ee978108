// ======================================================================
// kit.h  kit description
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ileff {

struct StartupFile {
    std::string source;  // expanded path
    std::string target;  // name next to each deck
};

struct Corner {
    std::string name;
    double temperature = 0;  // C
    std::string liberty;     // kit Liberty of the corner's process and supply
    std::vector<std::string> models;
};

// Contact of a wire's via stack, by its Magic type; sizes in m
struct WireVia {
    std::string name, below, above;  // Magic type and the layers it joins
    double size = 0;                 // drawn square
    double pad = 0;                  // square of metal drawn around it
};

// Routing layer of the wire step at its minimum width (m)
struct WireLayer {
    std::string name;   // as the kit names it (met1, Metal2)
    std::string magic;  // Magic type and plane (metal1)
    double width = 0;
    std::vector<std::string> vias;  // from the pin layer up
};

// Wire layouts drawn in Magic between a driver and a receiver cell
struct WireKit {
    std::string tech;     // Magic tech file, expanded
    std::string layouts;  // folder of .mag files or a GDS file, expanded
    std::string receiver;
    std::vector<std::string> drivers;
    std::string tap;  // tap cell beside each cell; empty where the cells hold their own
    std::string pin_layer, pin_magic;  // the cells' pin layer in LEF and in Magic
    std::vector<double> lengths;       // m
    int pieces = 0;                    // labelled pieces of each wire
    double grid = 0;                   // m, Magic's internal grid
    std::vector<WireLayer> layers;
    std::vector<WireVia> vias;

    const WireVia& via(const std::string& name) const;
};

struct Kit {
    std::string name;  // file stem: sky130, sg13g2
    std::string process;
    std::string signoff_kit;
    std::string library;
    std::string cell_prefix;
    double vdd = 0;
    double geometry_unit = 0;  // metres per netlist unit

    std::string nmos, pmos;
    std::string inner_device;  // "m.{instance}.m{model}": the model's device in an instance
    double min_width = 0, min_length = 0;
    std::string finger_parameter;  // instance parameter counting fingers; empty when one instance is one finger
    double diffusion_length = 0;   // m; drain and source area is W times this

    // Name of the model's device inside an instance, as @NAME[w] reads it
    std::string inner(const std::string& instance, const std::string& model) const;

    std::vector<std::string> power_ports, ground_ports;
    std::string netlist, lef, magicrc;
    std::vector<StartupFile> startup;
    std::map<std::string, std::string> environment;
    std::vector<std::string> routing_layers;
    WireKit wires;
    std::vector<Corner> corners;

    const Corner& corner(const std::string& name) const;
    std::string cell_name(const std::string& short_name) const;  // o21ai_2 -> full name
    bool is_power(const std::string& port) const;
    bool is_ground(const std::string& port) const;
};

// Reads kits/NAME.toml; an unknown kit, an unknown or missing key or a bad value throws
Kit load_kit(const std::filesystem::path& kits_folder, const std::string& name);

// Replaces $NAME and ${NAME} from the environment; an unset name throws
std::string expand(const std::string& text);

// Stage cases left out for a measured miss: each driver into each wire
// (layer and length, met1_25), with the miss
struct StageLeftOut {
    std::vector<std::string> drivers, wires;
    std::string reason;
};

// Cell lists of kits/NAME.cells.toml
struct CellList {
    std::vector<std::string> brief, support, ci, full;
    std::vector<std::string> stages;  // stage drivers of CI, each in ci
    std::vector<StageLeftOut> stages_left_out;
};
// An unknown or missing list throws
CellList load_cells(const std::filesystem::path& kits_folder, const std::string& name);

}  // namespace ileff
