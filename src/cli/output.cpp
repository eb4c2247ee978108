// ======================================================================
// output.cpp  corners, output folders and staged files
// ======================================================================
#include "cli/output.h"

#include <algorithm>
#include <fstream>

#include <fmt/format.h>

#include "cli/commands.h"
#include "kit/error.h"
#include "spice/run.h"

namespace ileff::cli {

namespace fs = std::filesystem;

void add_run_options(CLI::App* command, RunArguments& args, const Folders& folders) {
    args.kits = folders.kits;
    args.decks = folders.decks;
    args.runs = folders.runs;
    command->add_option("--kit", args.kit, "kit description name (KITS/NAME.toml)")->required();
    command->add_option("--corner", args.corners, "corner name; default every corner of the kit");
    command->add_option("--out", args.out, "output folder; one sub-folder a corner")->required();
    command->add_option("--jobs", args.jobs, "ngspice processes at once (0: every core)")
        ->check(CLI::NonNegativeNumber)
        ->capture_default_str();
    command->add_option("--kits", args.kits, "kit descriptions folder")->capture_default_str();
    command->add_option("--decks", args.decks, "deck templates folder")->capture_default_str();
    command->add_option("--runs", args.runs, "run folders root")->capture_default_str();
}

std::vector<const Corner*> selected_corners(const Kit& kit, const std::vector<std::string>& names) {
    std::vector<const Corner*> corners;
    if (names.empty())
        for (const auto& corner : kit.corners) corners.push_back(&corner);
    for (const auto& name : names) {
        const Corner* corner = &kit.corner(name);
        if (std::find(corners.begin(), corners.end(), corner) != corners.end())
            throw Error(fmt::format("corner {} given twice", name));
        corners.push_back(corner);
    }
    return corners;
}

void check_writable(const fs::path& folder, const std::string& what) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw Error(fmt::format("{} {} cannot be made: {}", what, folder.string(), error.message()));
    fs::path probe = folder / ".ileff-write-check";
    {
        std::ofstream out(probe);
        out << "ileff\n";
        if (!out) throw Error(fmt::format("{} {} cannot be written", what, folder.string()));
    }
    fs::remove(probe, error);
}

Staged::~Staged() {
    std::error_code error;
    for (const auto& [partial, final] : files_) fs::remove(partial, error);
}

void Staged::add(const fs::path& file, const std::string& text) {
    for (const auto& [partial, final] : files_)
        if (final == file) throw Error(fmt::format("{} would be written twice in one run", file.string()));
    fs::path partial = file;
    partial += ".partial";
    files_.push_back({partial, file});
    std::ofstream out(partial, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw Error(fmt::format("cannot write {}", partial.string()));
}

void Staged::commit() {
    spice::HeldInterrupts hold;
    if (spice::interrupt_signal()) throw spice::Interrupted(spice::interrupt_signal());
    for (const auto& [partial, final] : files_) {
        std::error_code error;
        fs::rename(partial, final, error);
        if (error)
            throw Error(fmt::format("cannot rename {} to {}: {}", partial.string(), final.string(), error.message()));
    }
    files_.clear();
}

}  // namespace ileff::cli
