// ======================================================================
// commands.h  ileff subcommand registration
// ======================================================================
#pragma once

#include <functional>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

namespace ileff::cli {

// Project data folders
struct Folders {
    std::string kits, decks, runs, tcl, models;
};
Folders default_folders();

// Commit the program was built from
const char* program_commit();

// Options that every run subcommand takes
struct RunArguments {
    std::string kit;
    std::vector<std::string> corners;
    std::string out;
    std::string kits, decks, runs;
    int jobs = 0;
};

// Adds --kit, --corner, --out, --jobs and the folder options, the folders
// defaulting to the given ones
void add_run_options(CLI::App* command, RunArguments& args, const Folders& folders);

// Each adds its subcommand and sets action to run it; the action returns the exit code
void add_characterise(CLI::App& app, std::function<int()>& action, const Folders& folders);
void add_netlist(CLI::App& app, std::function<int()>& action, const Folders& folders);
void add_devices(CLI::App& app, std::function<int()>& action, const Folders& folders);
void add_wires(CLI::App& app, std::function<int()>& action, const Folders& folders);
void add_stages(CLI::App& app, std::function<int()>& action, const Folders& folders);

}  // namespace ileff::cli
