// ======================================================================
// step.cpp  stage cases of the table driver
// ======================================================================
#include "stages/step.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "cells/function.h"
#include "kit/error.h"
#include "wires/pi.h"
#include "wires/step.h"

namespace ileff::stages {

namespace {

// One sensitised arc with its tables
struct ArcTables {
    std::string pin;
    std::vector<std::pair<std::string, int>> ties;
    Edge input_edge = Edge::rise;
    const liberty::Table* delay = nullptr;
    const liberty::Table* transition = nullptr;
};

// Timing group of an arc state: its own when table where the pin has
// several states, else the pin's one table
const liberty::TimingGroup& timing_of(const liberty::OutputPin& output, const cells::Arc& arc,
                                      const cells::ArcState& state, const std::string& cell) {
    std::string when = arc.states.size() > 1 ? state.when : "";
    const liberty::TimingGroup* found = nullptr;
    for (const auto& group : output.timing) {
        if (group.related_pin != arc.input || group.when != when) continue;
        if (found)
            throw Error(fmt::format("{}: two timing groups of {} from {} when '{}'", cell, output.name, arc.input,
                                    when));
        found = &group;
    }
    if (!found)
        throw Error(fmt::format("{}: no timing group of {} from {}{}", cell, output.name, arc.input,
                                when.empty() ? "" : fmt::format(" when '{}'", when)));
    return *found;
}

// Arcs into one output edge
std::vector<ArcTables> edge_arcs(const liberty::OutputPin& output, const std::vector<std::string>& inputs,
                                 const std::string& cell, Edge output_edge) {
    cells::Function function = cells::Function::parse(output.function, inputs);
    std::vector<ArcTables> out;
    for (const cells::Arc& arc : cells::arcs(function, output.name)) {
        for (const cells::ArcState& state : arc.states) {
            const liberty::TimingGroup& group = timing_of(output, arc, state, cell);
            bool rising = output_edge == Edge::rise;
            if (rising ? !group.has_rise : !group.has_fall)
                throw Error(fmt::format("{}: timing of {} from {} has no {} tables", cell, output.name, arc.input,
                                        edge_name(output_edge)));

            // Input edge and side levels
            ArcTables tables;
            tables.pin = arc.input;
            tables.input_edge = state.inverting == rising ? Edge::fall : Edge::rise;
            for (std::size_t index = 0; index < inputs.size(); ++index)
                if (static_cast<int>(index) != arc.input_index)
                    tables.ties.emplace_back(inputs[index], static_cast<int>((state.side >> index) & 1U));
            tables.delay = rising ? &group.cell_rise : &group.cell_fall;
            tables.transition = rising ? &group.rise_transition : &group.fall_transition;
            out.push_back(tables);
        }
    }
    if (out.empty()) throw Error(fmt::format("{}: no arc into {} {}", cell, output.name, edge_name(output_edge)));
    return out;
}

}  // namespace

std::string wire_label(const std::string& tree) {
    std::size_t first = tree.find('_');
    std::size_t second = first == std::string::npos ? first : tree.find('_', first + 1);
    return second == std::string::npos ? tree : tree.substr(0, second);
}

std::string StageCase::name() const {
    return fmt::format("{} {} {} {:g}ps {}", cell, pin, edge_name(output_edge), input_slew * 1e12,
                       wire_label(tree));
}

std::vector<double> case_slews(const std::vector<double>& index, const std::string& set) {
    if (index.empty()) throw Error("the cell's slew index is empty");
    if (set == "ci") return {index.front()};
    if (set == "full") {
        std::vector<double> slews{index.front()};
        std::size_t middle = (index.size() - 1) / 2;
        if (middle > 0) slews.push_back(index[middle]);
        return slews;
    }
    throw Error(fmt::format("unknown stage set '{}' (ci or full)", set));
}

std::vector<wires::Tree> stage_trees(const Kit& kit, const std::vector<wires::Tree>& trees) {
    std::string receiver = kit.cell_name(kit.wires.receiver);
    std::vector<wires::Tree> out;
    for (const std::string& layer : kit.routing_layers) {
        for (double length : kit.wires.lengths) {
            std::string name = wires::wire_name(layer, length, kit.wires.receiver);
            const wires::Tree* found = nullptr;
            for (const auto& tree : trees)
                if (tree.name == name) found = &tree;
            if (!found) throw Error(fmt::format("no tree of {} among the wire step's trees", name));
            if (found->driver_cell != receiver || found->receiver_cell != receiver)
                throw Error(fmt::format("tree {} runs from {} to {}, not from {} to itself", name,
                                        found->driver_cell, found->receiver_cell, receiver));
            out.push_back(*found);
        }
    }
    return out;
}

void plan_cell(CornerStages& stages, const liberty::Group& library, const std::string& cell,
               const std::vector<wires::Tree>& trees, const std::string& set,
               const std::vector<LeftCase>& left_out) {
    const liberty::Header& header = stages.header;
    liberty::Cell model = liberty::read_model(library, cell, stages.liberty.string());
    std::vector<std::string> inputs;
    for (const auto& input : model.inputs) inputs.push_back(input.name);
    if (model.outputs.empty()) throw Error(fmt::format("{}: no output pin in {}", cell, stages.liberty.string()));

    // Each output, edge, slew and tree
    for (const liberty::OutputPin& output : model.outputs) {
        if (!(output.max_capacitance > 0))
            throw Error(fmt::format("{}: output {} has no max_capacitance in {}, so no case can be held against it",
                                    cell, output.name, stages.liberty.string()));
        for (Edge edge : {Edge::rise, Edge::fall}) {
            std::vector<ArcTables> arcs = edge_arcs(output, inputs, cell, edge);
            for (const auto& arc : arcs)
                if (arc.delay->slew != arcs.front().delay->slew)
                    throw Error(fmt::format("{}: the tables of {} and {} into {} {} have different slew indices", cell,
                                            arcs.front().pin, arc.pin, output.name, edge_name(edge)));
            for (double slew_units : case_slews(arcs.front().delay->slew, set)) {
                double slew = slew_units * header.time_unit;
                for (const wires::Tree& tree : trees) {
                    double total = tree.wire_cap() + stages.receiver_cap;
                    double limit = output.max_capacitance * header.capacitance_unit;

                    // Past max_capacitance
                    if (total > limit) {
                        stages.skipped.push_back({cell, output.name, edge, slew, tree.name, total, limit});
                        continue;
                    }

                    // Slowest arc at the total load
                    double load_units = total / header.capacitance_unit;
                    const ArcTables* slowest = nullptr;
                    double slowest_delay = 0;
                    for (const auto& arc : arcs) {
                        double delay = liberty::lookup(*arc.delay, slew_units, load_units);
                        if (!slowest || delay > slowest_delay) {
                            slowest = &arc;
                            slowest_delay = delay;
                        }
                    }

                    StageCase item;
                    item.cell = cell;
                    item.pin = slowest->pin;
                    item.output = output.name;
                    item.ties = slowest->ties;
                    item.input_edge = slowest->input_edge;
                    item.output_edge = edge;
                    item.input_slew = slew;
                    item.tree = tree.name;
                    item.total = total;
                    for (const auto& left : left_out)
                        if (left.cell == cell && left.wire == wire_label(tree.name)) item.left_out = left.reason;
                    std::string name = fmt::format("{} at {}", item.name(), stages.corner->name);

                    // Ceff, then the delays at it
                    wires::Pi pi = wires::pi_model(wires::admittance_moments(tree, stages.receiver_cap), tree.name);
                    auto slew_at = [&](double load) {
                        return liberty::lookup(*slowest->transition, slew_units, load / header.capacitance_unit) *
                               header.time_unit;
                    };
                    item.ceff = effective_capacitance(pi, slew_at, header, edge, name);
                    item.driver_delay =
                        liberty::lookup(*slowest->delay, slew_units, item.ceff.ceff / header.capacitance_unit) *
                        header.time_unit;
                    item.wire_delay =
                        wire_delay(tree, stages.receiver_cap, item.ceff.full_ramp, header, edge, name);
                    stages.cases.push_back(item);
                }
            }
        }
    }
}

}  // namespace ileff::stages
