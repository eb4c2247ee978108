// ======================================================================
// main.cpp  ileff program entry
// ======================================================================
#include <filesystem>
#include <iostream>

#include "cli/commands.h"
#include "ileff_version.h"
#include "kit/error.h"
#include "spice/run.h"

namespace ileff::cli {

// The source tree lies at ILEFF_DATA_RELATIVE from the build folder, which
// holds the program. The working folder stands in when /proc/self/exe cannot
// be read.
Folders default_folders() {
    namespace fs = std::filesystem;
    std::error_code error;
    fs::path program = fs::read_symlink("/proc/self/exe", error);
    fs::path root = error ? fs::current_path() : (program.parent_path() / ILEFF_DATA_RELATIVE).lexically_normal();
    return {(root / "kits").string(), (root / "decks").string(), (root / "build" / "runs").string(),
            (root / "tcl").string(), (root / "models").string()};
}

const char* program_commit() {
    return ILEFF_COMMIT;
}

}  // namespace ileff::cli

int main(int argc, char** argv) {
    // Program and subcommands
    CLI::App app{"ileff: cell, device and path models from ngspice on open process kits"};
    app.set_version_flag("--version", std::string("ileff ") + ILEFF_COMMIT, "print the commit ileff was built from");
    app.require_subcommand(1);
    std::function<int()> action;
    auto folders = ileff::cli::default_folders();
    ileff::cli::add_characterise(app, action, folders);
    ileff::cli::add_devices(app, action, folders);
    ileff::cli::add_netlist(app, action, folders);
    ileff::cli::add_wires(app, action, folders);
    ileff::cli::add_stages(app, action, folders);

    // Command line
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    }

    // Action and exit code
    try {
        return action();
    } catch (const ileff::spice::Interrupted& error) {
        std::cerr << "ileff: " << error.what() << "; earlier output left in place\n";
        ileff::spice::end_by_signal(error.signal());
    } catch (const ileff::Error& error) {
        std::cerr << "ileff: error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "ileff: internal error: " << error.what() << "\n";
        return 2;
    }
}
