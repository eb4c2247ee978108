// ======================================================================
// wires.cpp  wire step report text
// ======================================================================
#include "report/wires.h"

#include <cmath>
#include <filesystem>

#include <fmt/format.h>

namespace ileff::report {

namespace {

// Percent, zero without a sign
double percent(double error) {
    double value = 100 * error;
    return std::fabs(value) < 0.005 ? 0.0 : value;
}

}  // namespace

std::string wire_report(const Kit& kit, const wires::StepResult& result) {
    constexpr double femto = 1e-15;

    // Report heading
    std::string out;
    out += "Ileff wire report (written by ileff wires)\n\n";
    out += fmt::format("kit          {} ({})\n", kit.process, kit.library);
    out += fmt::format("Magic        {}, tech file {}\n", result.magic_version,
                       std::filesystem::path(kit.wires.tech).filename().string());
    out += fmt::format("ngspice      {}\n", result.ngspice_version);
    std::string drivers;
    for (const auto& driver : kit.wires.drivers) drivers += (drivers.empty() ? "" : " and ") + driver;
    out += fmt::format("cells        {} into {}{}\n", drivers, kit.wires.receiver,
                       kit.wires.tap.empty() ? "" : fmt::format(", {} beside each", kit.wires.tap));
    out += fmt::format("pieces       {} labelled pieces a wire\n\n", kit.wires.pieces);

    // Wire table
    out += "Each wire is extracted from driver pin to receiver pin. R is the whole path and C the\n"
           "wire with its vias alone. The hand values come from the extract section of the tech\n"
           "file: the contacts' sum for each via stack (both ends shown), sheet resistance over\n"
           "width for the pieces, and area and perimeter capacitance. err % is extracted / hand - 1,\n"
           "with a bound of 2% on every stack and on both values per length at the longest wire.\n\n";
    out += fmt::format("{:<18} {:>3} {:>5} {:>8} {:>11} {:>5} {:>6} {:>7} {:>7} {:>6} {:>8} {:>6} {:>6} {:>6}\n",
                       "wire", "DRC", "nodes", "R (ohm)", "stacks", "hand", "err %", "ohm/um", "hand", "err %",
                       "C (fF)", "aF/um", "hand", "err %");
    for (const auto& wire : result.wires) {
        double microns = wire.tree.length / 1e-6;
        out += fmt::format(
            "{:<18} {:>3} {:>5} {:>8.2f} {:>11} {:>5.2f} {:>6.2f} {:>7.4f} {:>7.4f} {:>6.2f} {:>8.3f} {:>6.2f} {:>6.2f} "
            "{:>6.2f}\n",
            wire.tree.name, wire.drc_count, wire.tree.nodes.size(), wire.resistance,
            fmt::format("{:.2f}/{:.2f}", wire.driver_stack, wire.receiver_stack), wire.hand.stack_resistance,
            percent(wire.stack_error()), wire.wire_resistance / microns, wire.hand.resistance_per_length * 1e-6,
            percent(wire.resistance_error()), wire.capacitance / femto, wire.capacitance / 1e-18 / microns,
            wire.hand.capacitance_per_length / 1e-18 * 1e-6, percent(wire.capacitance_error()));
    }

    // Pi tables by corner
    for (const auto& corner : result.corners) {
        out += fmt::format("\nPi models at {}, receiver {} pin capacitance {:.4f} fF from {}\n\n", corner.corner->name,
                           kit.cell_name(kit.wires.receiver), corner.receiver_cap / femto, corner.liberty);
        out += fmt::format("{:<18} {:>11} {:>9} {:>11}\n", "wire", "C_near (fF)", "R (ohm)", "C_far (fF)");
        for (std::size_t i = 0; i < corner.pis.size(); ++i)
            out += fmt::format("{:<18} {:>11.4f} {:>9.2f} {:>11.4f}\n", result.wires[i].tree.name,
                               corner.pis[i].c_near / femto, corner.pis[i].r, corner.pis[i].c_far / femto);
    }
    return out;
}

}  // namespace ileff::report
