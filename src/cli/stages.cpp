// ======================================================================
// stages.cpp  ileff stages subcommand
// ======================================================================
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <iostream>

#include <fmt/format.h>

#include "cli/commands.h"
#include "cli/output.h"
#include "kit/error.h"
#include "kit/kit.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "report/stages.h"
#include "spice/run.h"
#include "stages/sta.h"
#include "stages/stage_file.h"
#include "stages/step.h"
#include "wires/step.h"
#include "wires/tree_file.h"

namespace ileff::cli {

namespace {

namespace fs = std::filesystem;

struct Arguments : RunArguments {
    std::string tcl, models, wires, set = "ci";
};

// Driver cells of the set: the CI list, or every cell of the written Liberty
std::vector<std::string> drivers_of(const Kit& kit, const CellList& cells, const std::string& set,
                                    const liberty::Group& library) {
    std::vector<std::string> out;
    if (set == "ci") {
        for (const auto& name : cells.stages) out.push_back(kit.cell_name(name));
    } else {
        for (const liberty::Group* cell : library.groups_of("cell")) out.push_back(cell->name());
    }
    return out;
}

int run(const Arguments& args) {
    spice::catch_interrupts();
    if (args.set != "ci" && args.set != "full")
        throw Error(fmt::format("unknown stage set '{}' (ci or full)", args.set));

    // Kit, corners and drivers
    Kit kit = load_kit(args.kits, args.kit);
    std::vector<const Corner*> corners = selected_corners(kit, args.corners);
    CellList cells = load_cells(args.kits, args.kit);
    for (const auto& name : cells.stages)
        if (std::find(cells.ci.begin(), cells.ci.end(), name) == cells.ci.end())
            throw Error(fmt::format("stage driver {} of {}.cells.toml is not in its ci list", name, args.kit));
    fs::path script = fs::path(args.tcl) / "stages.tcl";
    if (!fs::is_regular_file(script)) throw Error(fmt::format("OpenSTA script {} not found", script.string()));

    // Folders before the first run
    fs::path runs = args.runs;
    check_writable(runs, "run folder");
    spice::RunLock lock(runs);
    check_writable(args.out, "output folder");
    for (const Corner* corner : corners) check_writable(fs::path(args.out) / corner->name, "output folder");

    // Trees of the wire step
    fs::path wires = args.wires.empty() ? fs::path("build/wires") / kit.name : fs::path(args.wires);
    std::vector<wires::Tree> trees = stages::stage_trees(kit, wires::read_trees(wires / "trees.txt", kit.process));

    // Drivers and wires left out, each a wire of the kit
    std::vector<stages::LeftCase> left_out;
    for (const auto& entry : cells.stages_left_out) {
        for (const auto& wire : entry.wires) {
            bool known = std::any_of(trees.begin(), trees.end(),
                                     [&](const wires::Tree& tree) { return stages::wire_label(tree.name) == wire; });
            if (!known)
                throw Error(fmt::format("{}.cells.toml: left-out wire {} is none of the kit's wires", args.kit, wire));
            for (const auto& driver : entry.drivers) left_out.push_back({kit.cell_name(driver), wire, entry.reason});
        }
    }
    auto start = std::chrono::steady_clock::now();
    std::string version = stages::sta_version(kit, runs / kit.name / "stages" / "version");

    // Cases and OpenSTA at each corner
    std::vector<stages::CornerStages> results;
    for (const Corner* corner : corners) {
        stages::CornerStages item;
        item.corner = corner;
        item.liberty = wires::written_liberty(fs::path(args.models) / kit.name, *corner);
        liberty::Group root = liberty::read_file(item.liberty);
        const liberty::Group& library = liberty::library_group(root, item.liberty.string());
        item.header = liberty::read_header(library, item.liberty.string());
        item.receiver_cell = trees.front().receiver_cell;
        item.receiver_pin = trees.front().receiver_pin;
        item.receiver_cap = wires::pin_capacitance(item.liberty, item.receiver_cell, item.receiver_pin);
        std::vector<std::string> drivers = drivers_of(kit, cells, args.set, library);
        for (const auto& driver : drivers) stages::plan_cell(item, library, driver, trees, args.set, left_out);
        auto left = std::count_if(item.cases.begin(), item.cases.end(),
                                  [](const stages::StageCase& stage) { return !stage.left_out.empty(); });
        std::cerr << fmt::format(
            "ileff: {} {}: {} cases of {} drivers ({} with the stage delay left out), {} past max_capacitance; timing "
            "in OpenSTA\n",
            kit.name, corner->name, item.cases.size(), drivers.size(), left, item.skipped.size());

        std::vector<std::string> outputs;
        for (const auto& output : liberty::read_model(library, item.receiver_cell, item.liberty.string()).outputs)
            outputs.push_back(output.name);
        stages::time_in_sta(item, trees, outputs, program_commit(), kit, script,
                            runs / kit.name / "stages" / corner->name);
        results.push_back(std::move(item));
    }

    // Staged output files
    std::vector<std::string> comments{
        fmt::format("Generated by ileff stages ({} set) from {} and the wire step's trees; do not edit", args.set,
                    kit.process)};
    Staged staged;
    for (const auto& item : results)
        staged.add(fs::path(args.out) / item.corner->name / "stages.txt",
                   stages::stages_text(kit.process, comments, item));
    staged.add(fs::path(args.out) / "stages_report.txt", report::stage_report(kit, args.set, version, results));
    staged.commit();

    // Summary line
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cerr << fmt::format("ileff: wrote {} ({} corner{}) in {:.0f} s\n",
                             (fs::path(args.out) / "stages_report.txt").string(), results.size(),
                             results.size() == 1 ? "" : "s", seconds);
    return 0;
}

}  // namespace

void add_stages(CLI::App& app, std::function<int()>& action, const Folders& folders) {
    auto args = std::make_shared<Arguments>();

    // Subcommand and options
    auto* command = app.add_subcommand(
        "stages", "Ceff and stage delay of the table driver into the wire step's trees, timed beside OpenSTA");
    add_run_options(command, *args, folders);
    args->tcl = folders.tcl;
    args->models = folders.models;
    command->add_option("--tcl", args->tcl, "folder of the OpenSTA script stages.tcl")->capture_default_str();
    command->add_option("--models", args->models, "folder of the written Liberty, MODELS/KIT/CORNER/*.lib")
        ->capture_default_str();
    command->add_option("--wires", args->wires, "folder of the wire step's trees.txt (default build/wires/KIT)");
    command->add_option("--set", args->set, "driver set: ci (the kit's stage drivers) or full (every written cell)")
        ->capture_default_str();
    command->callback([args, &action]() { action = [args]() { return run(*args); }; });
}

}  // namespace ileff::cli
