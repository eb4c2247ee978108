// ======================================================================
// step.cpp  wire step: layouts, trees, pi models
// ======================================================================
#include "wires/step.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <fstream>
#include <mutex>
#include <ostream>
#include <thread>

#include <fmt/format.h>

#include "kit/error.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "spice/run.h"
#include "wires/extraction.h"
#include "wires/lef.h"
#include "wires/magic.h"
#include "wires/magic_tech.h"

namespace ileff::wires {

namespace fs = std::filesystem;

namespace {

constexpr double micron = 1e-6;

int node_named(const Tree& tree, const std::string& name) {
    auto found = std::find(tree.nodes.begin(), tree.nodes.end(), name);
    if (found == tree.nodes.end()) throw Error(fmt::format("{}: no node {}", tree.name, name));
    return static_cast<int>(found - tree.nodes.begin());
}

// Labelled pieces, stacks left out
double piece_resistance(const Tree& tree) {
    auto labelled = [&](int node) { return tree.nodes[node].rfind("wire_", 0) == 0; };
    double sum = 0;
    for (const auto& resistor : tree.resistors)
        if (labelled(resistor.from) && labelled(resistor.to)) sum += resistor.ohms;
    return sum;
}

// ----------------------------------------------------------------------
// Cells and pins
// ----------------------------------------------------------------------

// Single pin of a direction
std::string only_pin(const Kit& kit, const liberty::Group& library, const std::string& cell,
                     const std::string& direction) {
    auto facts = liberty::read_cell(library, cell, kit.corners.front().liberty);
    std::string found;
    for (const auto& pin : facts.pins) {
        if (pin.direction != direction) continue;
        if (!found.empty())
            throw Error(fmt::format("{} has more than one {} pin in {}", cell, direction, kit.corners.front().liberty));
        found = pin.name;
    }
    if (found.empty())
        throw Error(fmt::format("{} has no {} pin in {}", cell, direction, kit.corners.front().liberty));
    return found;
}

}  // namespace

// ----------------------------------------------------------------------
// Written Liberty of a corner
// ----------------------------------------------------------------------

fs::path written_liberty(const fs::path& models, const Corner& corner) {
    fs::path folder = models / corner.name;
    std::vector<fs::path> found;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.path().extension() == ".lib") found.push_back(entry.path());
    if (found.size() != 1)
        throw Error(fmt::format("{} must hold exactly one written Liberty (.lib), not {}", folder.string(),
                                found.size()));
    return found.front();
}

// Input pin capacitance in F
double pin_capacitance(const fs::path& file, const std::string& cell, const std::string& pin) {
    liberty::Group root = liberty::read_file(file);
    const liberty::Group* library = &liberty::library_group(root, file.string());
    auto header = liberty::read_header(*library, file.string());
    const liberty::Group* cell_group = library->group("cell", cell);
    if (!cell_group) throw Error(fmt::format("{} holds no cell {}", file.string(), cell));
    const liberty::Group* pin_group = cell_group->group("pin", pin);
    if (!pin_group) throw Error(fmt::format("{} cell {} has no pin {}", file.string(), cell, pin));
    const liberty::Attribute* attribute = pin_group->attribute("capacitance");
    if (!attribute || attribute->values.size() != 1)
        throw Error(fmt::format("{} pin {}/{} has no capacitance", file.string(), cell, pin));
    std::vector<double> values;
    try {
        values = liberty::parse_list(attribute->values.front(), "capacitance");
    } catch (const Error& error) {
        throw Error(fmt::format("{}:{}: {}", file.string(), attribute->line, error.what()));
    }
    if (values.size() != 1 || !(values.front() > 0) || !std::isfinite(values.front()))
        throw Error(fmt::format("{}:{}: capacitance of {}/{} is not a positive number", file.string(),
                                attribute->line, cell, pin));
    return values.front() * header.capacitance_unit;
}

std::string wire_name(const std::string& layer, double length, const std::string& driver) {
    return fmt::format("{}_{}_{}", layer, static_cast<long>(std::lround(length / micron)), driver);
}

std::vector<WirePlan> plan_wires(const Kit& kit) {
    const WireKit& wires = kit.wires;

    // Cells and their pins
    liberty::Group kit_root = liberty::read_file(kit.corners.front().liberty);
    const liberty::Group& kit_library = liberty::library_group(kit_root, kit.corners.front().liberty);
    std::string receiver = kit.cell_name(wires.receiver);
    std::string receiver_pin = only_pin(kit, kit_library, receiver, "input");
    std::string tap = wires.tap.empty() ? std::string() : kit.cell_name(wires.tap);

    // Tech file for hand values
    MagicExtract tech = read_magic_extract(wires.tech);

    // Jobs by layer, length, driver
    std::vector<WirePlan> jobs;
    for (const auto& layer_name : kit.routing_layers) {
        auto found = std::find_if(wires.layers.begin(), wires.layers.end(),
                                  [&](const WireLayer& item) { return item.name == layer_name; });
        if (found == wires.layers.end()) throw Error(fmt::format("no [[wires.layer]] entry for {}", layer_name));
        const WireLayer& layer = *found;
        std::vector<WireVia> vias;
        for (const auto& via : layer.vias) vias.push_back(wires.via(via));
        for (double length : wires.lengths) {
            HandWire hand = hand_wire(tech, layer, length);
            for (const auto& driver_short : wires.drivers) {
                std::string driver = kit.cell_name(driver_short);
                std::string driver_pin = only_pin(kit, kit_library, driver, "output");
                ViaPoints points = via_points(kit.lef, driver, driver_pin, receiver, receiver_pin, wires.pin_layer,
                                              vias.front().size);

                // Layout settings
                WirePlan job;
                job.driver = driver_short;
                Layout& layout = job.layout;
                layout.name = wire_name(layer.name, length, driver_short);
                layout.layouts = wires.layouts;
                layout.driver = driver;
                layout.receiver = receiver;
                layout.tap = tap;
                layout.tap_width = tap.empty() ? 0 : macro_size(kit.lef, tap).width;
                layout.receiver_width = macro_size(kit.lef, receiver).width;
                layout.pin_magic = wires.pin_magic;
                layout.layer = layer;
                layout.vias = vias;
                layout.length = length;
                layout.pieces = wires.pieces;

                // Via centres are snapped to Magic's grid, so that every drawn edge lands
                // on it.
                layout.start_x = snap(points.driver_x, wires.grid);
                layout.start_y = snap(points.y, wires.grid);
                layout.end_x = snap(points.receiver_x, wires.grid);

                // Facts and hand values
                job.facts = {layout.name, layer.name, length, wires.pieces, driver, driver_pin, receiver, receiver_pin};
                job.hand = hand;
                jobs.push_back(job);
            }
        }
    }

    return jobs;
}

WireResult extract_wire(const Kit& kit, const WirePlan& plan, const fs::path& script, const fs::path& folder) {
    // Fresh folder and settings
    fs::remove_all(folder);
    fs::create_directories(folder);
    {
        std::ofstream settings(folder / "settings.tcl");
        settings << settings_tcl(plan.layout);
        if (!settings) throw Error(fmt::format("cannot write {}", (folder / "settings.tcl").string()));
    }

    // Magic run and tree
    WireResult wire;
    wire.drc_count = run_magic(kit, script, folder, plan.layout.name);
    wire.tree = read_extraction(plan.facts, folder / (plan.layout.name + "_flat.res.ext"),
                                folder / (plan.layout.name + "_wire.ext"));
    wire.driver = plan.driver;
    wire.resistance = path_resistance(wire.tree);
    wire.wire_resistance = piece_resistance(wire.tree);
    wire.driver_stack = path_resistance(wire.tree, wire.tree.driver(), node_named(wire.tree, "wire_0"));
    wire.receiver_stack = path_resistance(wire.tree, node_named(wire.tree, fmt::format("wire_{}", plan.layout.pieces)),
                                             wire.tree.receiver());
    wire.capacitance = wire.tree.wire_cap();
    wire.hand = plan.hand;
    return wire;
}

double WireResult::resistance_error() const {
    return wire_resistance / tree.length / hand.resistance_per_length - 1;
}

double WireResult::capacitance_error() const {
    return capacitance / tree.length / hand.capacitance_per_length - 1;
}

double WireResult::stack_error() const {
    double driver = driver_stack / hand.stack_resistance - 1, receiver = receiver_stack / hand.stack_resistance - 1;
    return std::fabs(driver) >= std::fabs(receiver) ? driver : receiver;
}

void check_hand(const std::vector<WireResult>& wires, const std::string& tech) {
    if (wires.empty()) throw Error("no wire to hold against the hand calculation");
    double longest = 0;
    for (const auto& wire : wires) longest = std::max(longest, wire.tree.length);

    // Stacks are judged on every wire, because a lost or extra resistor in a
    // stack shows at any length.
    for (const auto& wire : wires) {
        std::vector<std::pair<const char*, double>> figures{{"via stack resistance", wire.stack_error()}};
        if (wire.tree.length == longest) {
            figures.push_back({"resistance per length", wire.resistance_error()});
            figures.push_back({"capacitance per length", wire.capacitance_error()});
        }
        for (auto [what, error] : figures)
            if (!(std::fabs(error) <= hand_bound))
                throw Error(fmt::format("{}: extracted {} misses the hand calculation from {} by {:+.2f}% (bound {:g}%)",
                                        wire.tree.name, what, tech, 100 * error, 100 * hand_bound));
    }
}

StepResult run_wire_step(const Kit& kit, const std::vector<const Corner*>& corners, const Options& options) {
    StepResult result;
    const WireKit& wires = kit.wires;
    std::ostream* progress = options.progress;

    // Plan every wire
    std::vector<WirePlan> jobs = plan_wires(kit);
    std::string receiver = kit.cell_name(wires.receiver);
    std::string receiver_pin = jobs.front().facts.receiver_pin;

    // Receiver loads, before any run
    for (const Corner* corner : corners) {
        CornerResult item;
        item.corner = corner;
        fs::path liberty = written_liberty(options.models, *corner);
        item.liberty = liberty.filename().string();
        item.receiver_cap = pin_capacitance(liberty, receiver, receiver_pin);
        result.corners.push_back(item);
    }

    // Tool versions
    fs::path root = options.runs / kit.name / "wires";
    result.magic_version = magic_version(kit, root / "version");
    result.ngspice_version = spice::ngspice_version(kit, root / "version");

    // Magic runs, one folder each
    result.wires.resize(jobs.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stop{false};
    std::mutex lock;
    std::string failure;
    int done = 0;
    auto start = std::chrono::steady_clock::now();
    auto worker = [&]() {
        for (std::size_t index = next++; index < jobs.size() && !stop; index = next++) {
            const WirePlan& job = jobs[index];
            try {
                WireResult& wire = result.wires[index];
                wire = extract_wire(kit, job, options.script, root / job.layout.name);

                // Progress line
                std::lock_guard<std::mutex> guard(lock);
                ++done;
                double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                if (progress)
                    *progress << fmt::format("ileff: {}: Magic run {}/{} done: {}, DRC {} ({:.0f} s)\n", kit.name,
                                             done, jobs.size(), job.layout.name, wire.drc_count, seconds)
                              << std::flush;
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                if (failure.empty()) failure = error.what();
                stop = true;
            }
        }
    };
    int workers = std::max(1, std::min<int>(options.jobs > 0 ? options.jobs : spice::default_jobs(),
                                            static_cast<int>(jobs.size())));
    std::vector<std::thread> threads;
    for (int i = 0; i < workers; ++i) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();
    if (spice::interrupt_signal()) throw spice::Interrupted(spice::interrupt_signal());
    if (!failure.empty()) throw Error(failure);

    // Hand calculation
    check_hand(result.wires, wires.tech);

    // Pi models at each corner
    for (auto& item : result.corners)
        for (const auto& wire : result.wires)
            item.pis.push_back(pi_model(admittance_moments(wire.tree, item.receiver_cap), wire.tree.name));
    return result;
}

}  // namespace ileff::wires
