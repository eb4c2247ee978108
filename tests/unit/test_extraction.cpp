// ======================================================================
// test_extraction.cpp  drain junction against Magic's inv_1 extraction
// ======================================================================
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <sys/wait.h>

#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff;
using ileff::test::read_text;
using ileff::test::scratch;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;

// Proof bound of Drain->CapPerWidth, on the charge
constexpr double charge_bound = 0.05;

// Output port of inv_1 in both kits
const std::string output = "Y";

// One extracted device, SI units
struct Junction {
    std::string name;
    double width = 0, length = 0;
    double output_area = 0, output_perimeter = 0;  // terminal on the output
    double rail_area = 0, rail_perimeter = 0;      // terminal on the rail
};

// The device of model whose drain or source is the output
Junction read_junction(const Kit& kit, const spice::Subckt& cell, const std::string& model) {
    const spice::Device* found = nullptr;
    for (const auto& device : cell.devices) {
        if (device.model != model) continue;
        if (found) throw Error(fmt::format("{} holds more than one {}", cell.name, model));
        found = &device;
    }
    if (!found) throw Error(fmt::format("{} holds no {}", cell.name, model));
    const spice::Device& device = *found;
    if (device.nodes.size() != 4)
        throw Error(fmt::format("{} device {} has {} nodes, not 4", cell.name, device.name, device.nodes.size()));

    // Drain first, source third
    bool drain_out = device.nodes[0] == output;
    bool source_out = device.nodes[2] == output;
    if (drain_out == source_out)
        throw Error(fmt::format("{} device {} does not have exactly one terminal on {}", cell.name, device.name,
                                output));

    auto value = [&](const std::string& key, int power) {
        auto at = device.params.find(key);
        if (at == device.params.end())
            throw Error(fmt::format("{} device {} has no {} parameter", cell.name, device.name, key));
        return at->second * std::pow(kit.geometry_unit, power);
    };
    Junction junction;
    junction.name = device.name;
    junction.width = spice::width_m(device, kit.geometry_unit);
    junction.length = spice::length_m(device, kit.geometry_unit);
    junction.output_area = value(drain_out ? "ad" : "as", 2);
    junction.output_perimeter = value(drain_out ? "pd" : "ps", 1);
    junction.rail_area = value(drain_out ? "as" : "ad", 2);
    junction.rail_perimeter = value(drain_out ? "ps" : "pd", 1);
    return junction;
}

// Width of model in the kit's own cell netlist
double netlist_width(const Kit& kit, const std::string& model) {
    auto netlist = spice::Netlist::read(kit.netlist);
    const auto& cell = netlist.subckt(kit.cell_name("inv_1"));
    for (const auto& device : cell.devices)
        if (device.model == model) return spice::width_m(device, kit.geometry_unit);
    throw Error(fmt::format("{} holds no {}", cell.name, model));
}

void print_junction(const Kit& kit, const std::string& type, const Junction& junction) {
    double area = junction.width * kit.diffusion_length;
    double perimeter = 2 * (junction.width + kit.diffusion_length);
    std::cout << fmt::format("  {:<5} {:>7.3f} {:>10.4f} {:>10.4f} {:>10.4f} {:>8.3f} {:>8.3f} {:>10.3f}\n", type,
                             junction.width * 1e6, junction.output_area * 1e12, junction.rail_area * 1e12,
                             area * 1e12, junction.output_perimeter * 1e6, junction.rail_perimeter * 1e6,
                             perimeter * 1e6);
}

void check_kit(const std::string& name) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be extracted";
    Kit kit = load_kit(source_dir / "kits", name);
    const Corner& corner = kit.corners.front();
    std::string cell = kit.cell_name("inv_1");
    fs::path folder = scratch("extraction-" + name);

    // Magic runs with its input closed, because after an uncaught error
    // it waits at its prompt
    std::string command =
        fmt::format("cd '{}' && magic -dnull -noconsole -rcfile '{}' '{}' < /dev/null > magic.log 2>&1",
                    folder.string(), kit.magicrc, (source_dir / "tcl/extract_inv.tcl").string());
    int status = std::system(command.c_str());
    std::string log = fs::exists(folder / "magic.log") ? read_text(folder / "magic.log") : "(no magic.log)";
    int exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    ASSERT_EQ(exit_code, 0) << "magic failed in " << folder << "\n" << log;
    fs::path netlist = folder / (cell + ".spice");
    ASSERT_TRUE(fs::exists(netlist)) << "magic wrote no " << netlist << "\n" << log;

    // Output-side junctions
    Junction nmos, pmos;
    try {
        auto extracted = spice::Netlist::read(netlist);
        nmos = read_junction(kit, extracted.subckt(cell), kit.nmos);
        pmos = read_junction(kit, extracted.subckt(cell), kit.pmos);
    } catch (const Error& error) {
        FAIL() << error.what() << "\n" << read_text(netlist);
    }

    // Widths against the kit's netlist, which catches a wrong unit or scale in ext2spice
    EXPECT_NEAR(nmos.width, netlist_width(kit, kit.nmos), 1e-9 * nmos.width);
    EXPECT_NEAR(pmos.width, netlist_width(kit, kit.pmos), 1e-9 * pmos.width);

    // Both junctions beside the formula
    std::cout << fmt::format("{} {} junctions in um and um2, extracted against W x {:.3f} um\n", kit.process,
                             cell, kit.diffusion_length * 1e6);
    std::cout << fmt::format("  {:<5} {:>7} {:>10} {:>10} {:>10} {:>8} {:>8} {:>10}\n", "type", "W", "AD", "AS",
                             "W Ldiff", "PD", "PS", "2(W+Ldiff)");
    print_junction(kit, "nmos", nmos);
    print_junction(kit, "pmos", pmos);

    // Both pairs in one deck
    double unit = kit.geometry_unit;
    auto number = [](double value) { return spice::spice_number(value); };
    auto text = spice::read_template(source_dir / "tests/cases/decks" / fmt::format("drain_pair_{}.sp", name));
    spice::Run deck;
    deck.name = "drain_pair";
    deck.deck = spice::fill_template(text,
                                     {{"models", spice::model_lines(corner)},
                                      {"nmos_w", number(nmos.width / unit)},
                                      {"pmos_w", number(pmos.width / unit)},
                                      {"nmos_l", number(nmos.length / unit)},
                                      {"pmos_l", number(pmos.length / unit)},
                                      {"diffusion", number(kit.diffusion_length / unit)},
                                      {"nmos_ad", number(nmos.output_area / (unit * unit))},
                                      {"nmos_as", number(nmos.rail_area / (unit * unit))},
                                      {"nmos_pd", number(nmos.output_perimeter / unit)},
                                      {"nmos_ps", number(nmos.rail_perimeter / unit)},
                                      {"pmos_ad", number(pmos.output_area / (unit * unit))},
                                      {"pmos_as", number(pmos.rail_area / (unit * unit))},
                                      {"pmos_pd", number(pmos.output_perimeter / unit)},
                                      {"pmos_ps", number(pmos.rail_perimeter / unit)}},
                                     "drain pair deck");
    deck.rules.temperatures.assign(1, corner.temperature);
    deck.rules.expected = {"charge_extracted", "charge_formula"};
    spice::Runner runner(folder / "runs", kit, 1, nullptr);
    auto values = runner.run({deck}).front().log.values;
    double extracted = values.at("charge_extracted");
    double formula = values.at("charge_formula");

    // One point against the proof bound
    double per_width = kit.vdd * (nmos.width + pmos.width);
    double difference = (formula - extracted) / extracted;
    std::cout << fmt::format("  drain charge extracted {:.5g} C ({:.4f} fF/um), formula {:.5g} C ({:.4f} fF/um), "
                             "difference {:+.2f}%\n",
                             extracted, extracted / per_width * 1e9, formula, formula / per_width * 1e9,
                             100 * difference);
    EXPECT_GT(extracted, 0);
    EXPECT_LE(std::abs(difference), charge_bound)
        << "drain charge with W x diffusion length is " << 100 * difference << "% off the extracted junctions";
}

}  // namespace

TEST(Extraction, Sky130Inverter) {
    check_kit("sky130");
}

TEST(Extraction, Sg13g2Inverter) {
    check_kit("sg13g2");
}
