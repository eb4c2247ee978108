// ======================================================================
// characterise.cpp  ileff characterise subcommand
// ======================================================================
#include <chrono>
#include <filesystem>
#include <iostream>

#include <fmt/format.h>

#include "cells/characterise.h"
#include "cells/grid_file.h"
#include "cli/commands.h"
#include "cli/output.h"
#include "kit/error.h"
#include "kit/kit.h"
#include "liberty/library.h"
#include "report/characterisation.h"
#include "spice/run.h"

namespace ileff::cli {

namespace {

namespace fs = std::filesystem;

struct Arguments : RunArguments {
    std::vector<std::string> cells;
    std::string set;
    std::string grid;
    int passes = 3;
};

int run(const Arguments& args) {
    spice::catch_interrupts();

    // Kit, cells and corners
    Kit kit = load_kit(args.kits, args.kit);
    std::vector<std::string> cells = args.cells;
    if (!args.set.empty()) {
        if (!cells.empty()) throw Error("give either --cells or --set, not both");
        CellList list = load_cells(args.kits, args.kit);
        if (args.set == "ci")
            cells = list.ci;
        else if (args.set == "full")
            cells = list.full;
        else
            throw Error(fmt::format("unknown cell set '{}' (ci or full)", args.set));
    }
    if (cells.empty()) throw Error("no cells given (--cells or --set)");

    // Corners to run
    std::vector<const Corner*> corners = selected_corners(kit, args.corners);

    // Run options
    cells::Options options;
    options.decks = args.decks;
    options.runs = args.runs;
    options.jobs = args.jobs;
    options.max_passes = args.passes;
    options.progress = &std::cerr;
    if (!args.grid.empty()) options.grid = cells::read_grid(args.grid);

    // Folders before the first run
    check_writable(args.runs, "run folder");
    spice::RunLock lock(args.runs);
    for (const Corner* corner : corners) check_writable(fs::path(args.out) / corner->name, "output folder");
    std::string version = spice::ngspice_version(kit, fs::path(args.runs) / kit.name);

    // Characterise all cells
    auto start = std::chrono::steady_clock::now();
    std::cerr << fmt::format("ileff: {}: {} cells at {} corners, {}\n", kit.name, cells.size(), corners.size(), version);
    auto results = cells::characterise(kit, corners, cells, options);

    // Liberty and report per corner
    int left_out = 0;
    Staged staged;
    for (std::size_t c = 0; c < corners.size(); ++c) {
        const Corner* corner = corners[c];
        auto& result = results[c];
        result.ngspice_version = version;
        fs::path folder = fs::path(args.out) / corner->name;
        for (const auto& cell : result.cells)
            if (!cell.written) {
                ++left_out;
                std::cerr << fmt::format("ileff: left out {} at {}: {}\n", cell.name, corner->name, cell.left_out);
            }
        if (result.library.cells.empty())
            throw Error(fmt::format("{} {}: every cell was left out; no Liberty written", kit.name, corner->name));

        // Liberty comments and staged files
        result.library.comments = {
            fmt::format("Written by ileff characterise from its own ngspice runs on {} ({}).", kit.process,
                        kit.library),
            fmt::format("Corner {}: {} C, {} V. Header from {}.", corner->name, corner->temperature, kit.vdd,
                        fs::path(corner->liberty).filename().string()),
            fmt::format("{}: {} processes, {} transients.", version, result.processes, result.transients)};
        staged.add(folder / (cells::library_name(kit, *corner) + ".lib"), liberty::write(result.library));
        staged.add(folder / "report.txt", report::characterisation(kit, *corner, result));
    }
    staged.commit();

    // Summary lines
    for (std::size_t c = 0; c < corners.size(); ++c)
        std::cerr << fmt::format("ileff: wrote {} ({} processes, {} transients)\n",
                                 (fs::path(args.out) / corners[c]->name).string(), results[c].processes,
                                 results[c].transients);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cerr << fmt::format("ileff: {} done in {:.0f} s\n", kit.name, seconds);
    if (left_out) std::cerr << fmt::format("ileff: {} cell models left out; list them on signoff/pending\n", left_out);
    return 0;
}

}  // namespace

void add_characterise(CLI::App& app, std::function<int()>& action, const Folders& folders) {
    auto args = std::make_shared<Arguments>();

    // Subcommand and options
    auto* command = app.add_subcommand("characterise", "characterise cells into Liberty at the kit's corners");
    add_run_options(command, *args, folders);
    command->add_option("--cells", args->cells, "cell names, short or full")->delimiter(',');
    command->add_option("--set", args->set, "cell set of KITS/NAME.cells.toml: ci or full");
    command->add_option("--grid", args->grid, "TOML file with slew and load index lists for every cell");
    command->add_option("--passes", args->passes, "grid passes at most")->check(CLI::Range(1, 3))->capture_default_str();
    command->callback([args, &action]() { action = [args]() { return run(*args); }; });
}

}  // namespace ileff::cli
