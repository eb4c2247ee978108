// ======================================================================
// commands.h  ileff subcommand registration
// ======================================================================
#pragma once

#include <functional>
#include <string>

#include <CLI/CLI.hpp>

namespace ileff::cli {

// Project data folders
struct Folders {
    std::string kits, decks, runs;
};
Folders default_folders();

// Each adds its subcommand and sets action to run it; the action returns the exit code
void add_characterise(CLI::App& app, std::function<int()>& action, const Folders& folders);
void add_netlist(CLI::App& app, std::function<int()>& action, const Folders& folders);
void add_devices(CLI::App& app, std::function<int()>& action, const Folders& folders);

}  // namespace ileff::cli
