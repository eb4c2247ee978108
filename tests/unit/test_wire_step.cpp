// ======================================================================
// test_wire_step.cpp  Magic wire layouts, extraction and hand check
// ======================================================================
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <sys/wait.h>

#include "kit/kit.h"
#include "support.h"
#include "wires/magic.h"
#include "wires/magic_tech.h"
#include "wires/pi.h"
#include "wires/step.h"

namespace fs = std::filesystem;
using namespace ileff;
using namespace ileff::wires;
using ileff::test::expect_error;
using ileff::test::read_text;
using ileff::test::scratch;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path script = source_dir / "tcl" / "wires.tcl";
const fs::path program = ILEFF_PROGRAM;

Kit kit_named(const std::string& name) {
    if (!std::getenv("PDK_ROOT")) throw Error("PDK_ROOT is not set, so the kit cannot be read");
    return load_kit(source_dir / "kits", name);
}

// Plan by layer, length, driver
WirePlan plan_of(const Kit& kit, const std::string& layer, double length, const std::string& driver) {
    for (const auto& plan : plan_wires(kit))
        if (plan.facts.layer == layer && plan.facts.length == length && plan.driver == driver) return plan;
    throw Error(fmt::format("no plan {} {} {}", layer, length, driver));
}

// First corner's committed receiver load
double receiver_load(const Kit& kit, const WirePlan& plan) {
    fs::path liberty = written_liberty(source_dir / "models" / kit.name, kit.corners.front());
    return pin_capacitance(liberty, plan.facts.receiver_cell, plan.facts.receiver_pin);
}

double relative(double value, double reference) {
    return value / reference - 1;
}

}  // namespace

// ----------------------------------------------------------------------
// Magic log
// ----------------------------------------------------------------------

TEST(MagicLog, CleanRunGivesItsCount) {
    EXPECT_EQ(check_magic_log("Loading\nwires: DRC count 0\nwires: done w\n", 0, "w", "magic.log"), 0);
}

TEST(MagicLog, ErrorLineFails) {
    expect_error([] { check_magic_log("wires: DRC count 0\nError: cannot read\nwires: done w\n", 0, "w", "m.log"); },
                 {"m.log:2", "Error: cannot read"});
}

TEST(MagicLog, NonZeroExitFails) {
    expect_error([] { check_magic_log("wires: DRC count 0\nwires: done w\n", 139, "w", "m.log"); },
                 {"code 139", "m.log"});
}

TEST(MagicLog, MissingCountFails) {
    expect_error([] { check_magic_log("wires: done w\n", 0, "w", "m.log"); }, {"no DRC count"});
}

TEST(MagicLog, UnfinishedRunFails) {
    expect_error([] { check_magic_log("wires: DRC count 0\nwires: done other\n", 0, "w", "m.log"); },
                 {"did not finish"});
}

TEST(MagicLog, SnapPicksTheNearestGridPoint) {
    EXPECT_NEAR(snap(4.4176e-6, 0.005e-6), 4.42e-6, 1e-15);
    EXPECT_NEAR(snap(4.4174e-6, 0.005e-6), 4.415e-6, 1e-15);
    EXPECT_NEAR(snap(-0.0026e-6, 0.005e-6), -0.005e-6, 1e-15);
}

// ----------------------------------------------------------------------
// Extracted wires
// ----------------------------------------------------------------------

// The tech file is read here apart from the step, so a wrong layer or unit
// in the step's own reading shows as a miss.
TEST(WireStep, LongestWiresAgreeWithTheTechFile) {
    for (const std::string name : {"sky130", "sg13g2"}) {
        Kit kit = kit_named(name);
        MagicExtract tech = read_magic_extract(kit.wires.tech);
        double longest = *std::max_element(kit.wires.lengths.begin(), kit.wires.lengths.end());
        for (const auto& layer_name : kit.routing_layers) {
            WirePlan plan = plan_of(kit, layer_name, longest, kit.wires.receiver);
            WireResult wire = extract_wire(kit, plan, script, scratch("hand-" + plan.layout.name));

            // Hand values of the layer
            const WireLayer& layer = plan.layout.layer;
            double stacks = 0;
            for (const auto& via : layer.vias) stacks += 2 * tech.contact_resistance(via);
            double resistance = tech.sheet_resistance(layer.magic) * longest / layer.width + stacks;
            double capacitance =
                (tech.area_cap(layer.magic) * layer.width + 2 * tech.perimeter_cap(layer.magic)) * longest;

            // Clean DRC, within hand_bound
            EXPECT_EQ(wire.drc_count, 0) << plan.layout.name;
            EXPECT_LE(std::fabs(relative(wire.resistance, resistance)), hand_bound)
                << plan.layout.name << ": " << wire.resistance << " ohm against " << resistance;
            EXPECT_LE(std::fabs(relative(wire.capacitance, capacitance)), hand_bound)
                << plan.layout.name << ": " << wire.capacitance << " F against " << capacitance;
        }
    }
}

TEST(WireStep, SixteenPiecesGiveThePiOfOneHundredTwentyEight) {
    for (const std::string name : {"sky130", "sg13g2"}) {
        Kit kit = kit_named(name);
        double longest = *std::max_element(kit.wires.lengths.begin(), kit.wires.lengths.end());
        WirePlan plan = plan_of(kit, kit.routing_layers.front(), longest, kit.wires.receiver);
        WirePlan fine = plan;
        fine.layout.pieces = fine.facts.pieces = 128;
        ASSERT_EQ(plan.layout.pieces, 16);

        // 16 and 128 pieces
        double load = receiver_load(kit, plan);
        Pi coarse = pi_model(admittance_moments(extract_wire(kit, plan, script, scratch("cut16-" + name)).tree, load),
                             plan.layout.name);
        WireResult fine_wire = extract_wire(kit, fine, script, scratch("cut128-" + name));
        EXPECT_EQ(fine_wire.tree.nodes.size(), 131u);
        Pi reference = pi_model(admittance_moments(fine_wire.tree, load), fine.layout.name);

        // Within 1% of 128
        EXPECT_LE(std::fabs(relative(coarse.c_near, reference.c_near)), 0.01) << name;
        EXPECT_LE(std::fabs(relative(coarse.r, reference.r)), 0.01) << name;
        EXPECT_LE(std::fabs(relative(coarse.c_far, reference.c_far)), 0.01) << name;
    }
}

// A Metal2 landing smaller than the minimum area is a DRC error, which stops the step
TEST(WireStep, DrcErrorStopsTheStep) {
    Kit kit = kit_named("sg13g2");
    WirePlan plan = plan_of(kit, "Metal3", 25e-6, "inv_1");
    for (auto& via : plan.layout.vias) via.pad = 0.3e-6;
    expect_error([&] { extract_wire(kit, plan, script, scratch("drc-error")); }, {"Metal3_25_inv_1", "DRC"});
}

TEST(WireStep, MissingLibertyFailsBeforeAnyRun) {
    Kit kit = kit_named("sg13g2");
    expect_error([&] { written_liberty(scratch("no-liberty"), kit.corners.front()); },
                 {"no-liberty", "exactly one written Liberty"});
}

// Without its tap cells a sky130A layout breaks the latch-up rules of the full deck
TEST(WireStep, Sky130LayoutWithoutTapsFails) {
    Kit kit = kit_named("sky130");
    WirePlan plan = plan_of(kit, "met1", 25e-6, "inv_1");
    ASSERT_FALSE(plan.layout.tap.empty());
    plan.layout.tap.clear();
    expect_error([&] { extract_wire(kit, plan, script, scratch("no-taps")); }, {"met1_25_inv_1", "DRC"});
}

TEST(WireStep, PinCapacitanceMissingOrGarbledFails) {
    fs::path cases = source_dir / "tests/cases/wires";
    expect_error([&] { pin_capacitance(cases / "liberty_missing_cap.lib", "sg13g2_inv_1", "A"); },
                 {"liberty_missing_cap.lib", "no capacitance"});
    expect_error([&] { pin_capacitance(cases / "liberty_garbled_cap.lib", "sg13g2_inv_1", "A"); },
                 {"liberty_garbled_cap.lib"});
    expect_error([&] { pin_capacitance(cases / "liberty_garbled_cap.lib", "sg13g2_inv_1", "B"); }, {"no pin B"});
}

// ----------------------------------------------------------------------
// Hand calculation gate
// ----------------------------------------------------------------------

namespace {

// Wire missing hand by fractions
WireResult hand_case(const std::string& name, double length, double stack, double pieces, double capacitance) {
    WireResult wire;
    wire.tree.name = name;
    wire.tree.length = length;
    wire.hand.stack_resistance = 9.3;
    wire.hand.resistance_per_length = 0.893e6;
    wire.hand.capacitance_per_length = 84.75e-12;
    wire.driver_stack = 9.3;
    wire.receiver_stack = 9.3 * (1 + stack);
    wire.wire_resistance = 0.893e6 * length * (1 + pieces);
    wire.capacitance = 84.75e-12 * length * (1 + capacitance);
    return wire;
}

}  // namespace

TEST(HandGate, JustInsideEachBoundPasses) {
    for (double sign : {1.0, -1.0}) {
        EXPECT_NO_THROW(check_hand({hand_case("w", 1600e-6, sign * 0.0199, 0, 0)}, "t.tech"));
        EXPECT_NO_THROW(check_hand({hand_case("w", 1600e-6, 0, sign * 0.0199, 0)}, "t.tech"));
        EXPECT_NO_THROW(check_hand({hand_case("w", 1600e-6, 0, 0, sign * 0.0199)}, "t.tech"));
    }
}

TEST(HandGate, JustPastEachBoundFails) {
    for (double sign : {1.0, -1.0}) {
        expect_error([&] { check_hand({hand_case("w", 1600e-6, sign * 0.0201, 0, 0)}, "t.tech"); },
                     {"w", "via stack resistance", "t.tech"});
        expect_error([&] { check_hand({hand_case("w", 1600e-6, 0, sign * 0.0201, 0)}, "t.tech"); },
                     {"w", "resistance per length"});
        expect_error([&] { check_hand({hand_case("w", 1600e-6, 0, 0, sign * 0.0201)}, "t.tech"); },
                     {"w", "capacitance per length"});
    }
}

// Per length only the longest wire is judged, in whichever order the wires come,
// while a stack is judged on every wire.
TEST(HandGate, LongestWireIsJudgedInEitherOrder) {
    WireResult short_miss = hand_case("short", 25e-6, 0, 0.1, 0.1);
    WireResult long_miss = hand_case("long", 1600e-6, 0, 0.03, 0);
    WireResult long_fine = hand_case("long", 1600e-6, 0, 0, 0);
    EXPECT_NO_THROW(check_hand({short_miss, long_fine}, "t.tech"));
    EXPECT_NO_THROW(check_hand({long_fine, short_miss}, "t.tech"));
    expect_error([&] { check_hand({short_miss, long_miss}, "t.tech"); }, {"long", "resistance per length"});
    expect_error([&] { check_hand({long_miss, short_miss}, "t.tech"); }, {"long", "resistance per length"});
    expect_error([&] { check_hand({hand_case("short", 25e-6, 0.05, 0, 0), long_fine}, "t.tech"); },
                 {"short", "via stack resistance"});
    expect_error([] { check_hand({}, "t.tech"); }, {"no wire"});
}

// ----------------------------------------------------------------------
// ileff wires program
// ----------------------------------------------------------------------

TEST(WireProgram, UnknownKitFails) {
    fs::path folder = scratch("wires-nokit");
    std::string command = fmt::format("'{}' wires --kit nokit --out '{}' --runs '{}' > '{}' 2>&1", program.string(),
                                      (folder / "out").string(), (folder / "runs").string(),
                                      (folder / "log").string());
    int status = std::system(command.c_str());
    EXPECT_EQ(WEXITSTATUS(status), 1);
    EXPECT_NE(read_text(folder / "log").find("unknown kit 'nokit'"), std::string::npos) << read_text(folder / "log");
}

// A bad input stops the step before any output is touched
TEST(WireProgram, BadModelsFolderKeepsEarlierOutput) {
    fs::path folder = scratch("wires-bad-models");
    fs::create_directories(folder / "out");
    std::ofstream(folder / "out" / "wires_report.txt") << "earlier\n";
    std::string command = fmt::format("'{}' wires --kit sg13g2 --out '{}' --runs '{}' --models '{}' > '{}' 2>&1",
                                      program.string(), (folder / "out").string(), (folder / "runs").string(),
                                      (folder / "none").string(), (folder / "log").string());
    int status = std::system(command.c_str());
    EXPECT_EQ(WEXITSTATUS(status), 1) << read_text(folder / "log");
    EXPECT_NE(read_text(folder / "log").find("exactly one written Liberty"), std::string::npos)
        << read_text(folder / "log");
    EXPECT_EQ(read_text(folder / "out" / "wires_report.txt"), "earlier\n");
}
