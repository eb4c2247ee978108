// ======================================================================
// commands.h  ileff subcommand registration
// ======================================================================
#pragma once

#include <functional>

#include <CLI/CLI.hpp>

namespace ileff::cli {

// Each adds its subcommand and sets action to run it; the action returns the exit code
void add_characterise(CLI::App& app, std::function<int()>& action);
void add_pending(CLI::App& app, std::function<int()>& action);
void add_netlist(CLI::App& app, std::function<int()>& action);

}  // namespace ileff::cli
