// ======================================================================
// spef.cpp  SPEF and Verilog of the wire nets
// ======================================================================
#include "wires/spef.h"

#include <regex>
#include <set>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::wires {

namespace {

// ======================================================================
// Name and tree checks
// ======================================================================

void check_identifier(const std::string& name, const std::string& what, const std::string& owner) {
    static const std::regex identifier("[A-Za-z_][A-Za-z0-9_]*");
    if (!std::regex_match(name, identifier))
        throw Error(fmt::format("{}: {} '{}' is not a plain identifier", owner, what, name));
}

void claim(std::set<std::string>& names, const std::string& name, const std::string& owner) {
    if (!names.insert(name).second)
        throw Error(fmt::format("{}: name '{}' is used twice in the design", owner, name));
}

std::string input_port(const SpefNet& net, const std::string& pin) { return net.driver_instance + "_" + pin; }
std::string output_port(const SpefNet& net, const std::string& pin) { return net.receiver_instance + "_" + pin; }

// Nets, instances and ports share one Verilog scope, and with it one set of
// unique names.
void check_design(const SpefDesign& design) {
    check_identifier(design.name, "design name", "SPEF design");
    if (design.version.empty() || design.version.find_first_of("\"\n\\") != std::string::npos)
        throw Error(fmt::format("SPEF design {}: version '{}' is empty or holds a quote, backslash or newline",
                                design.name, design.version));
    if (design.nets.empty()) throw Error(fmt::format("SPEF design {}: no net", design.name));

    // Each net's names and tree
    std::set<std::string> names;
    for (const SpefNet& net : design.nets) {
        std::string owner = fmt::format("SPEF net {}", net.name);
        const Tree& tree = net.tree;
        check_identifier(net.name, "net name", owner);
        check_identifier(net.driver_instance, "driver instance", owner);
        check_identifier(net.receiver_instance, "receiver instance", owner);
        check_identifier(tree.driver_cell, "driver cell", owner);
        check_identifier(tree.driver_pin, "driver pin", owner);
        check_identifier(tree.receiver_cell, "receiver cell", owner);
        check_identifier(tree.receiver_pin, "receiver pin", owner);
        try {
            check_tree(tree);
        } catch (const Error& error) {
            throw Error(fmt::format("{}: {}", owner, error.what()));
        }

        // Unique names and ports
        claim(names, net.name, owner);
        claim(names, net.driver_instance, owner);
        claim(names, net.receiver_instance, owner);
        std::set<std::string> driver_pins{tree.driver_pin}, receiver_pins{tree.receiver_pin};
        for (const std::string& pin : net.driver_inputs) {
            check_identifier(pin, "driver input", owner);
            if (!driver_pins.insert(pin).second)
                throw Error(fmt::format("{}: driver pin {} is connected twice", owner, pin));
            claim(names, input_port(net, pin), owner);
        }
        for (const std::string& pin : net.receiver_outputs) {
            check_identifier(pin, "receiver output", owner);
            if (!receiver_pins.insert(pin).second)
                throw Error(fmt::format("{}: receiver pin {} is connected twice", owner, pin));
            claim(names, output_port(net, pin), owner);
        }
    }
}

// Instance pins, else NET:index
std::string node_name(const SpefNet& net, int node) {
    const Tree& tree = net.tree;
    if (node == tree.driver()) return net.driver_instance + ":" + tree.driver_pin;
    if (node == tree.receiver()) return net.receiver_instance + ":" + tree.receiver_pin;
    return fmt::format("{}:{}", net.name, node);
}

}  // namespace

// ======================================================================
// SPEF writer
// ======================================================================

std::string write_spef(const SpefDesign& design) {
    check_design(design);

    // Header with a fixed *DATE, so that the same trees give the same file
    std::string text;
    text += "*SPEF \"IEEE 1481-1998\"\n";
    text += fmt::format("*DESIGN \"{}\"\n", design.name);
    text += "*DATE \"undated\"\n";
    text += "*VENDOR \"ileff\"\n";
    text += "*PROGRAM \"ileff\"\n";
    text += fmt::format("*VERSION \"{}\"\n", design.version);
    text += "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\" \"PIN_CAP NONE\"\n";
    text += "*DIVIDER /\n";
    text += "*DELIMITER :\n";
    text += "*BUS_DELIMITER [ ]\n";
    text += "*T_UNIT 1 NS\n";
    text += "*C_UNIT 1 FF\n";
    text += "*R_UNIT 1 OHM\n";
    text += "*L_UNIT 1 HENRY\n";

    // One D_NET per net
    for (const SpefNet& net : design.nets) {
        const Tree& tree = net.tree;
        text += fmt::format("\n*D_NET {} {:.9g}\n", net.name, tree.wire_cap() * 1e15);

        // Connected pins
        text += "\n*CONN\n";
        text += fmt::format("*I {}:{} O *D {}\n", net.driver_instance, tree.driver_pin, tree.driver_cell);
        text += fmt::format("*I {}:{} I *D {}\n", net.receiver_instance, tree.receiver_pin, tree.receiver_cell);

        // Wire capacitance, fF
        text += "\n*CAP\n";
        int count = 0;
        for (int node = 0; node < static_cast<int>(tree.caps.size()); ++node) {
            if (tree.caps[node] == 0) continue;
            text += fmt::format("{} {} {:.9g}\n", ++count, node_name(net, node), tree.caps[node] * 1e15);
        }

        // Resistors, ohm
        text += "\n*RES\n";
        count = 0;
        for (const Resistor& resistor : tree.resistors)
            text += fmt::format("{} {} {} {:.9g}\n", ++count, node_name(net, resistor.from),
                                node_name(net, resistor.to), resistor.ohms);

        text += "*END\n";
    }
    return text;
}

// ======================================================================
// Verilog writer
// ======================================================================

std::string write_verilog(const SpefDesign& design) {
    check_design(design);

    // Top ports
    std::vector<std::string> inputs, outputs;
    for (const SpefNet& net : design.nets) {
        for (const std::string& pin : net.driver_inputs) inputs.push_back(input_port(net, pin));
        for (const std::string& pin : net.receiver_outputs) outputs.push_back(output_port(net, pin));
    }
    std::vector<std::string> ports = inputs;
    ports.insert(ports.end(), outputs.begin(), outputs.end());

    // Module header and directions
    std::string text;
    if (ports.empty()) {
        text += fmt::format("module {};\n", design.name);
    } else {
        text += fmt::format("module {} (\n", design.name);
        for (std::size_t index = 0; index < ports.size(); ++index)
            text += fmt::format("  {}{}\n", ports[index], index + 1 < ports.size() ? "," : "");
        text += ");\n";
    }
    for (const std::string& port : inputs) text += fmt::format("  input {};\n", port);
    for (const std::string& port : outputs) text += fmt::format("  output {};\n", port);

    // Wire nets
    text += "\n";
    for (const SpefNet& net : design.nets) text += fmt::format("  wire {};\n", net.name);

    // Driver and receiver instances
    for (const SpefNet& net : design.nets) {
        const Tree& tree = net.tree;
        std::string driver, receiver;
        for (const std::string& pin : net.driver_inputs)
            driver += fmt::format(".{}({}), ", pin, input_port(net, pin));
        driver += fmt::format(".{}({})", tree.driver_pin, net.name);
        receiver += fmt::format(".{}({})", tree.receiver_pin, net.name);
        for (const std::string& pin : net.receiver_outputs)
            receiver += fmt::format(", .{}({})", pin, output_port(net, pin));

        text += "\n";
        text += fmt::format("  {} {} ({});\n", tree.driver_cell, net.driver_instance, driver);
        text += fmt::format("  {} {} ({});\n", tree.receiver_cell, net.receiver_instance, receiver);
    }
    text += "endmodule\n";
    return text;
}

}  // namespace ileff::wires
