// ======================================================================
// characterise.cpp  ileff characterise subcommand
// ======================================================================
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>

#include <fmt/format.h>

#include "cells/characterise.h"
#include "cli/commands.h"
#include "kit/error.h"
#include "kit/kit.h"
#include "liberty/library.h"
#include "report/characterisation.h"

namespace ileff::cli {

namespace {

namespace fs = std::filesystem;

struct Arguments {
    std::string kit;
    std::vector<std::string> corners;
    std::vector<std::string> cells;
    std::string set;
    std::string out;
    std::string kits = "kits";
    std::string decks = "decks";
    std::string runs = "build/runs";
    int jobs = 0;
    int passes = 3;
};

void write_file(const fs::path& file, const std::string& text) {
    fs::path partial = file;
    partial += ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        out << text;
        if (!out) throw Error(fmt::format("cannot write {}", partial.string()));
    }
    fs::rename(partial, file);
}

int run(const Arguments& args) {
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

    std::vector<const Corner*> corners;
    if (args.corners.empty())
        for (const auto& corner : kit.corners) corners.push_back(&corner);
    else
        for (const auto& name : args.corners) corners.push_back(&kit.corner(name));

    cells::Options options;
    options.decks = args.decks;
    options.runs = args.runs;
    options.jobs = args.jobs;
    options.max_passes = args.passes;
    options.progress = &std::cerr;

    int left_out = 0;
    auto start = std::chrono::steady_clock::now();
    std::cerr << fmt::format("ileff: {}: {} cells at {} corners\n", kit.name, cells.size(), corners.size());
    for (const Corner* corner : corners) {
        fs::path folder = fs::path(args.out) / corner->name;
        fs::remove(folder / (cells::library_name(kit, *corner) + ".lib"));
        fs::remove(folder / "report.txt");
    }
    auto results = cells::characterise(kit, corners, cells, options);

    for (std::size_t c = 0; c < corners.size(); ++c) {
        const Corner* corner = corners[c];
        auto& result = results[c];
        fs::path folder = fs::path(args.out) / corner->name;
        fs::path liberty_file = folder / (cells::library_name(kit, *corner) + ".lib");
        fs::create_directories(folder);
        for (const auto& cell : result.cells)
            if (!cell.written) {
                ++left_out;
                std::cerr << fmt::format("ileff: left out {} at {}: {}\n", cell.name, corner->name, cell.left_out);
            }
        if (result.library.cells.empty())
            throw Error(fmt::format("{} {}: every cell was left out; no Liberty written", kit.name, corner->name));

        result.library.comments = {
            fmt::format("Written by ileff characterise from its own ngspice runs on {} ({}).", kit.process,
                        kit.library),
            fmt::format("Corner {}: {} C, {} V. Header from {}.", corner->name, corner->temperature, kit.vdd,
                        fs::path(corner->liberty).filename().string()),
            fmt::format("ngspice: {} processes, {} transients.", result.processes, result.transients)};
        write_file(liberty_file, liberty::write(result.library));
        write_file(folder / "report.txt", report::characterisation(kit, *corner, result));
        std::cerr << fmt::format("ileff: wrote {} ({} processes, {} transients)\n", liberty_file.string(),
                                 result.processes, result.transients);
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cerr << fmt::format("ileff: {} done in {:.0f} s\n", kit.name, seconds);
    if (left_out) std::cerr << fmt::format("ileff: {} cell models left out; list them on signoff/pending\n", left_out);
    return 0;
}

}  // namespace

void add_characterise(CLI::App& app, std::function<int()>& action) {
    auto args = std::make_shared<Arguments>();
    auto* command = app.add_subcommand("characterise", "characterise cells into Liberty at the kit's corners");
    command->add_option("--kit", args->kit, "kit description name (kits/NAME.toml)")->required();
    command->add_option("--corner", args->corners, "corner name; default every corner of the kit");
    command->add_option("--cells", args->cells, "cell names, short or full")->delimiter(',');
    command->add_option("--set", args->set, "cell set of kits/NAME.cells.toml: ci or full");
    command->add_option("--out", args->out, "output folder; one sub-folder a corner")->required();
    command->add_option("--jobs", args->jobs, "ngspice processes at once (default: every core)")
        ->check(CLI::NonNegativeNumber);
    command->add_option("--passes", args->passes, "grid passes at most")->check(CLI::Range(1, 3));
    command->add_option("--kits", args->kits, "kit descriptions folder");
    command->add_option("--decks", args->decks, "deck templates folder");
    command->add_option("--runs", args->runs, "run folders root");
    command->callback([args, &action]() { action = [args]() { return run(*args); }; });
}

}  // namespace ileff::cli
