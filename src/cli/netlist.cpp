// ======================================================================
// netlist.cpp  ileff netlist subcommand
// ======================================================================
#include <iostream>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "cli/commands.h"
#include "kit/kit.h"
#include "spice/netlist.h"

namespace ileff::cli {

void add_netlist(CLI::App& app, std::function<int()>& action, const Folders& folders) {
    struct Arguments {
        std::string kit, cell, kits;
    };
    auto args = std::make_shared<Arguments>();
    args->kits = folders.kits;
    auto* command = app.add_subcommand("netlist", "list a kit cell's devices with W and L in metres");
    command->add_option("--kit", args->kit, "kit description name")->required();
    command->add_option("--cell", args->cell, "cell name, short or full")->required();
    command->add_option("--kits", args->kits, "kit descriptions folder")->capture_default_str();
    command->callback([args, &action]() {
        action = [args]() {
            // Devices with W and L
            Kit kit = load_kit(args->kits, args->kit);
            auto netlist = spice::Netlist::read(kit.netlist);
            const auto& subckt = netlist.subckt(kit.cell_name(args->cell));
            std::cout << fmt::format("{} ({})\n", subckt.name, fmt::join(subckt.ports, " "));
            for (const auto& device : subckt.devices)
                std::cout << fmt::format("{:<6} {:<30} W {:.4g} m  L {:.4g} m\n", device.name, device.model,
                                         spice::width_m(device, kit.geometry_unit),
                                         spice::length_m(device, kit.geometry_unit));
            return 0;
        };
    });
}

}  // namespace ileff::cli
