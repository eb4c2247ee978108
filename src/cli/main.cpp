// ======================================================================
// main.cpp  ileff program entry
// ======================================================================
#include <iostream>

#include "cli/commands.h"
#include "kit/error.h"

int main(int argc, char** argv) {
    CLI::App app{"ileff: cell, device and path models from ngspice on open process kits"};
    app.require_subcommand(1);
    std::function<int()> action;
    ileff::cli::add_characterise(app, action);
    ileff::cli::add_pending(app, action);
    ileff::cli::add_netlist(app, action);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    }

    try {
        return action();
    } catch (const ileff::Error& error) {
        std::cerr << "ileff: error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "ileff: internal error: " << error.what() << "\n";
        return 2;
    }
}
