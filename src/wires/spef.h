// ======================================================================
// spef.h  SPEF and Verilog of the wire nets
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "wires/tree.h"

namespace ileff::wires {

// One net between two instances
struct SpefNet {
    std::string name;  // as met1_100_inv_1
    std::string driver_instance, receiver_instance;
    std::vector<std::string> driver_inputs;     // driver pins on top inputs
    std::vector<std::string> receiver_outputs;  // receiver pins on top outputs
    Tree tree;
};

// One kit and corner
struct SpefDesign {
    std::string name;     // *DESIGN, Verilog top module
    std::string version;  // *VERSION, the program's own
    std::vector<SpefNet> nets;
};

// One D_NET per net with *CONN, *CAP and *RES. The total and *CAP hold the
// wire's capacitance only, because OpenSTA adds the Liberty pin capacitance
// to a net read without -pin_cap_included. Throws naming the net when its tree
// fails check_tree or a name is not a plain identifier.
std::string write_spef(const SpefDesign& design);

// One top module whose input ports feed the driver inputs and whose output
// ports take the receiver outputs. Ports are named instance_pin (drv_A), and
// faults throw as in write_spef.
std::string write_verilog(const SpefDesign& design);

}  // namespace ileff::wires
