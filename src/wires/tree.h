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

// RC tree of one wire
struct Tree {
    std::string name;       // layer, um, driver (met1_100_inv_1)
    std::string layer;      // kit's routing layer name
    double length = 0;      // m, between the via centres
    std::string driver_cell, driver_pin;
    std::string receiver_cell, receiver_pin;
    std::vector<std::string> nodes;  // driver pin first, receiver last
    std::vector<double> caps;        // F to ground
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

// Pin-to-pin path resistance
double path_resistance(const Tree& tree);

// Resistance of the path between two nodes
double path_resistance(const Tree& tree, int from, int to);

}  // namespace ileff::wires
