// ======================================================================
// devices.cpp  ileff devices subcommand
// ======================================================================
#include <chrono>
#include <filesystem>
#include <iostream>

#include <fmt/format.h>

#include "cli/commands.h"
#include "cli/output.h"
#include "devices/span.h"
#include "devices/step.h"
#include "devices/techfile.h"
#include "kit/error.h"
#include "kit/kit.h"
#include "report/devices.h"
#include "spice/run.h"

namespace ileff::cli {

namespace {

namespace fs = std::filesystem;

struct Arguments : RunArguments {
    std::vector<double> widths;
};

int run(const Arguments& args) {
    spice::catch_interrupts();

    // Kit, cells and corners
    Kit kit = load_kit(args.kits, args.kit);
    std::vector<std::string> cells;
    if (args.widths.empty()) cells = devices::listed_cells(load_cells(args.kits, args.kit));
    std::vector<const Corner*> corners = selected_corners(kit, args.corners);

    // Run options
    devices::Options options;
    options.decks = args.decks;
    options.runs = args.runs;
    options.jobs = args.jobs;
    options.progress = &std::cerr;
    if (!args.widths.empty()) {
        for (double width : args.widths)
            if (!(width > 0) || width > 1e-3)
                throw Error(fmt::format("--widths: {} is not a width in metres", width));
        options.widths = args.widths;
    }

    // Folders before the first run
    check_writable(args.runs, "run folder");
    spice::RunLock lock(args.runs);
    for (const Corner* corner : corners) check_writable(fs::path(args.out) / corner->name, "output folder");
    std::string version = spice::ngspice_version(kit, fs::path(args.runs) / kit.name);

    // Sweeps and fits
    auto start = std::chrono::steady_clock::now();
    std::cerr << fmt::format("ileff: {}: devices at {} corners, {}\n", kit.name, corners.size(), version);
    auto results = devices::characterise_devices(kit, corners, cells, options);

    // Technology file and report per corner
    Staged staged;
    for (auto& result : results) {
        result.ngspice_version = version;
        fs::path folder = fs::path(args.out) / result.corner->name;
        for (const auto& field : devices::field_fits(result))
            if (!field.fit->accepted)
                std::cerr << fmt::format(
                    "ileff: left out {} at {}: worst fit residual {:.2f}%, worst midpoint error {:.2f}%\n", field.name,
                    result.corner->name, 100 * field.fit->worst_residual(), 100 * field.fit->worst_check_error());
        staged.add(folder / devices::technology_file_name(kit, *result.corner), devices::technology_file(kit, result));
        staged.add(folder / "devices_report.txt", report::device_fits(kit, result));
    }
    staged.commit();

    // Summary lines
    for (const auto& result : results) {
        fs::path file = fs::path(args.out) / result.corner->name / devices::technology_file_name(kit, *result.corner);
        std::cerr << fmt::format("ileff: wrote {} ({} processes, {} DC points)\n", file.string(), result.processes,
                                 result.dc_points);
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cerr << fmt::format("ileff: {} devices done in {:.0f} s\n", kit.name, seconds);

    // Fields left out, by corner
    int left_out = 0;
    std::string corners_left;
    for (const auto& result : results) {
        int count = devices::fields_left_out(result);
        left_out += count;
        if (count)
            corners_left += fmt::format("{}{} at {}", corners_left.empty() ? "" : ", ", count, result.corner->name);
    }
    if (left_out)
        std::cerr << fmt::format(
            "ileff: {} {} left out ({}); each technology file names them in its comments, and its "
            "devices_report.txt gives their errors\n",
            left_out, left_out == 1 ? "field" : "fields", corners_left);
    return 0;
}

}  // namespace

void add_devices(CLI::App& app, std::function<int()>& action, const Folders& folders) {
    auto args = std::make_shared<Arguments>();

    // Subcommand and options
    auto* command = app.add_subcommand("devices", "fit device fields into a technology file at the kit's corners");
    add_run_options(command, *args, folders);
    command
        ->add_option("--widths", args->widths, "fit widths in metres for both types; default six over the cells' span")
        ->delimiter(',');
    command->callback([args, &action]() { action = [args]() { return run(*args); }; });
}

}  // namespace ileff::cli
