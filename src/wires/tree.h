// ======================================================================
// tree.h  RC tree of one extracted wire
// ======================================================================
#pragma once

#include <string>
#include <vector>

namespace ileff::wires {

struct Resistor {
    int from = 0, to = 0;  // node indices
    double ohms = 0;
};

// Nodes run from the driver pin (index 0) to the receiver pin (the last
// index); every capacitance is to ground, in farads
struct Tree {
    std::string name;       // met1_100_inv_1: layer, length in um, driver
    std::string layer;      // routing layer as the kit names it
    double length = 0;      // m, between the via centres
    std::string driver_cell, driver_pin;
    std::string receiver_cell, receiver_pin;
    std::vector<std::string> nodes;
    std::vector<double> caps;
    std::vector<Resistor> resistors;

    int driver() const { return 0; }
    int receiver() const { return static_cast<int>(nodes.size()) - 1; }
    double wire_cap() const;  // sum of the node capacitances
};

// Throws naming the tree unless it has at least two nodes with distinct,
// non-empty names, one capacitance per node, every value finite (the length
// too), capacitances not negative, resistances positive, no resistor from a
// node to itself, and exactly one path of resistors from every node to the
// driver pin (a tree, connected)
void check_tree(const Tree& tree);

// Resistance of the path from the driver pin to the receiver pin
double path_resistance(const Tree& tree);

}  // namespace ileff::wires
