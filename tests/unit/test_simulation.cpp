// ======================================================================
// test_simulation.cpp  ngspice runs against hand calculations
// ======================================================================
#include <sched.h>
#include <unistd.h>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/measure.h"
#include "kit/error.h"
#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;

using ileff::test::scratch;
using ileff::test::plain_header;

bool have_kits() {
    return std::getenv("PDK_ROOT") != nullptr;
}

spice::RunOutcome run_one(const Kit& kit, const std::string& name, const std::string& deck,
                          const spice::LogRules& rules) {
    spice::Runner runner(scratch(name), kit, 1, nullptr);
    spice::Run run;
    run.name = name;
    run.deck = deck;
    run.rules = rules;
    return runner.run({run}).front();
}

// Case deck at 27 C
std::map<std::string, double> run_case(const std::string& name, const std::string& measures,
                                       const std::vector<std::string>& expected) {
    auto text = spice::read_template(source_dir / "tests/cases/decks" / (name + ".sp"));
    auto deck = spice::fill_template(text, {{"measures", measures}}, name + ".sp");
    Kit kit;
    kit.name = name;
    spice::LogRules rules;
    rules.temperatures = {27};
    rules.expected = expected;
    return run_one(kit, name, deck, rules).log.values;
}

// ----------------------------------------------------------------------
// Delay and slew measures on an RC step
// ----------------------------------------------------------------------

struct RcResult {
    double rise_delay, fall_delay, rise_slew, fall_slew;
};

RcResult run_rc() {
    using cells::Edge;
    auto header = plain_header();
    std::string measures;
    measures += cells::delay_measure("dr", "in", Edge::rise, "out", Edge::rise, header, 1.0, 1e-9) + "\n";
    measures += cells::delay_measure("df", "in", Edge::fall, "out", Edge::fall, header, 1.0, 30e-9) + "\n";
    measures += cells::slew_measure("sr", "out", Edge::rise, header, 1.0, 1e-9) + "\n";
    measures += cells::slew_measure("sf", "out", Edge::fall, header, 1.0, 30e-9) + "\n";
    for (const char* name : {"dr", "df", "sr", "sf"}) measures += cells::result_echo(name, name) + "\n";

    auto values = run_case("rc_step", measures, {"dr", "df", "sr", "sf"});
    return {values.at("dr"), values.at("df"), cells::written_slew(values.at("sr"), header),
            cells::written_slew(values.at("sf"), header)};
}

}  // namespace

// 1 kohm into 1 pF: tau = 1 ns, so the 50% point is ln 2 x 1 ns = 0.6931 ns.
// The falling edge goes through 2 kohm, so a swap of edges reads 1.386 ns.
TEST(Simulation, RcStepDelayMatchesHandCalculation) {
    auto result = run_rc();
    EXPECT_NEAR(result.rise_delay, 0.693147e-9, 0.005 * 0.693147e-9);
    EXPECT_NEAR(result.fall_delay, 1.386294e-9, 0.005 * 1.386294e-9);
}

// 20% to 80% of an exponential takes tau ln 4: 1.3863 ns rising, 2.7726 ns falling
TEST(Simulation, RcStepSlewMatchesHandCalculation) {
    auto result = run_rc();
    EXPECT_NEAR(result.rise_slew, 1.386294e-9, 0.005 * 1.386294e-9);
    EXPECT_NEAR(result.fall_slew, 2.772589e-9, 0.005 * 2.772589e-9);
}

// Output pulse before the edge
TEST(Simulation, GlitchBeforeTheEdgeIsNotRead) {
    using cells::Edge;
    auto header = plain_header();
    std::string measures =
        cells::delay_measure("delay", "in", Edge::rise, "out", Edge::rise, header, 1.0, 5e-9) + "\n" +
        cells::slew_measure("slew", "out", Edge::rise, header, 1.0, 5e-9) + "\n" +
        cells::settle_measure("settle", "in", Edge::rise, "out", 0.99, Edge::rise, 0.5, 5e-9) + "\n";
    for (const char* name : {"delay", "slew", "settle"}) measures += cells::result_echo(name, name) + "\n";
    auto values = run_case("glitch", measures, {"delay", "slew", "settle"});

    // Read from time zero, the pulse gives -4.25 ns, 0.3 ns and -4.005 ns
    EXPECT_NEAR(values.at("delay"), 1.0e-9, 1e-12);
    EXPECT_NEAR(values.at("slew"), 0.6e-9, 1e-12);
    EXPECT_NEAR(values.at("settle"), 1.49e-9, 1e-12);
}

// Charge over swing of a 2 fF capacitor, through the same measure and sign rule as a pin
TEST(Simulation, CapacitorChargeOverSwingMatchesHandCalculation) {
    std::string measures = cells::charge_measure("qr", "vin_a", 0, 0.9e-9) + "\n" +
                           cells::charge_measure("qf", "vin_a", 0.9e-9, 2e-9) + "\n" + cells::result_echo("qr", "qr") +
                           "\n" + cells::result_echo("qf", "qf") + "\n";
    auto values = run_case("cap_charge", measures, {"qr", "qf"});
    EXPECT_NEAR(cells::pin_capacitance(values.at("qr"), cells::Edge::rise, 1.8, "Cpin"), 2e-15, 1e-17);
    EXPECT_NEAR(cells::pin_capacitance(values.at("qf"), cells::Edge::fall, 1.8, "Cpin"), 2e-15, 1e-17);
}

// Supply power counts every source at a nonzero level: 3.24 nW from the
// supply and 1.62 nW from the input held high; the supply alone reads 3.24 nW
TEST(Simulation, DeliveredPowerMatchesHandCalculation) {
    std::string measures = cells::delivered_power("power", {{"vdd", 1.8}, {"vin_a", 1.8}, {"vin_b", 0.0}}) + "\n" +
                           cells::result_echo("power", "power") + "\n";
    auto values = run_case("supply_power", measures, {"power"});
    EXPECT_NEAR(values.at("power"), 4.86e-9, 0.001 * 4.86e-9);
}

TEST(Simulation, DeliveredPowerNeedsASource) {
    EXPECT_THROW(cells::delivered_power("power", {{"vin_b", 0.0}}), Error);
    EXPECT_THROW(cells::delivered_power("power", {}), Error);
}

// ----------------------------------------------------------------------
// Netlist widths reach the models in the kit's geometry unit
// ----------------------------------------------------------------------

namespace {

struct WidthRun {
    spice::RunOutcome outcome;
    std::string error;
};

WidthRun run_width(const std::string& kit_name, const std::string& cell, const std::string& instance,
                   double width_in_units_override = 0) {
    // Device size in netlist units
    Kit kit = load_kit(source_dir / "kits", kit_name);
    const Corner& corner = kit.corners.front();
    auto netlist = spice::Netlist::read(kit.netlist);
    const auto& device = netlist.subckt(kit.cell_name(cell)).device(instance);
    double width = spice::width_m(device, kit.geometry_unit) / kit.geometry_unit;
    double length = spice::length_m(device, kit.geometry_unit) / kit.geometry_unit;
    if (width_in_units_override > 0) width = width_in_units_override;

    // Width echo deck
    std::string models;
    for (const auto& line : corner.models) models += line + "\n";
    auto text = spice::read_template(source_dir / "decks/width_echo.sp");
    auto deck = spice::fill_template(text,
                                     {{"title", fmt::format("{} {} width", kit.name, device.model)},
                                      {"models", models},
                                      {"device", device.model},
                                      {"width", spice::spice_number(width)},
                                      {"length", spice::spice_number(length)},
                                      {"vdd", spice::spice_number(kit.vdd)},
                                      {"temperature", spice::spice_number(corner.temperature)},
                                      {"inner", kit.inner("xdev", device.model)}},
                                     "width_echo.sp");

    // One run, its error kept
    spice::LogRules rules;
    rules.temperatures = {corner.temperature};
    rules.expected = {"width", "current"};
    WidthRun out;
    try {
        out.outcome = run_one(kit, kit_name + "-width", deck, rules);
    } catch (const Error& error) {
        out.error = error.what();
    }
    return out;
}

}  // namespace

TEST(Simulation, Sky130WidthEchoesInMetres) {
    if (!have_kits()) FAIL() << "PDK_ROOT is not set, so the kit models cannot be run";
    auto run = run_width("sky130", "o21ai_2", "X1");
    ASSERT_TRUE(run.error.empty()) << run.error;
    EXPECT_NEAR(run.outcome.log.values.at("width"), 6.5e-7, 1e-12);
    EXPECT_GT(run.outcome.log.values.at("current"), 1e-5);
}

TEST(Simulation, Sg13g2WidthEchoesInMetres) {
    if (!have_kits()) FAIL() << "PDK_ROOT is not set, so the kit models cannot be run";
    auto run = run_width("sg13g2", "inv_1", "XN0");
    ASSERT_TRUE(run.error.empty()) << run.error;
    EXPECT_NEAR(run.outcome.log.values.at("width"), 7.4e-7, 1e-12);
    EXPECT_GT(run.outcome.log.values.at("current"), 1e-5);
}

// A width written in metres to a sky130A deck falls in no model bin
TEST(Simulation, Sky130WidthInMetresFailsTheRun) {
    if (!have_kits()) FAIL() << "PDK_ROOT is not set, so the kit models cannot be run";
    auto run = run_width("sky130", "o21ai_2", "X1", 6.5e-7);
    EXPECT_NE(run.error.find("run failed"), std::string::npos) << run.error;
    EXPECT_NE(run.error.find("could not find a valid modelname"), std::string::npos) << run.error;
}

// ----------------------------------------------------------------------
// Workers and failed runs
// ----------------------------------------------------------------------

namespace {

// Chain of a fixed number of one-line runs; the run numbered fail_at has a
// deck that ngspice refuses
struct CountingChain : spice::Chain {
    std::string name;
    int runs = 0, fail_at = -1, given = 0, finished_runs = 0;

    std::optional<spice::Run> next() override {
        if (given == runs) return std::nullopt;
        spice::Run run;
        run.name = fmt::format("{}/run{}", name, given);
        std::string body = given == fail_at ? "Vbad a 0 nosuchvalue\n" : "Vok a 0 1\nR1 a 0 1k\n";
        run.deck = "* ileff worker case\n" + body + ".control\nop\necho \"ileff: done = 1\"\n.endc\n.end\n";
        run.rules.temperatures = {27};
        run.rules.expected = {"done"};
        ++given;
        return run;
    }
    void finished(const spice::RunOutcome&) override { ++finished_runs; }
};

}  // namespace

TEST(Workers, FailedRunStopsEveryChainAndKeepsItsFolder) {
    auto folder = scratch("failed-chain");
    Kit kit;
    kit.name = "workers";

    // First chain fails at run1
    CountingChain first, second;
    first.name = "first";
    first.runs = 4;
    first.fail_at = 1;
    second.name = "second";
    second.runs = 4;
    spice::Runner runner(folder, kit, 1, nullptr);
    std::string message;
    try {
        runner.run(std::vector<spice::Chain*>{&first, &second});
    } catch (const Error& error) {
        message = error.what();
    }

    // Failed folder named and kept
    EXPECT_NE(message.find((folder / "first/run1").string()), std::string::npos) << message;
    EXPECT_TRUE(fs::exists(folder / "first/run1/deck.sp"));
    EXPECT_TRUE(fs::exists(folder / "first/run1/ngspice.log"));

    // No run starts after the failure, because one worker takes the chains in turn
    EXPECT_EQ(first.given, 2);
    EXPECT_LE(second.given, 2);
    EXPECT_EQ(runner.processes(), first.given + second.given);
    EXPECT_EQ(first.finished_runs, 1);
}

TEST(Workers, DefaultCountFollowsTheAffinityMask) {
    cpu_set_t set;
    ASSERT_EQ(sched_getaffinity(0, sizeof(set), &set), 0);
    EXPECT_EQ(spice::default_jobs(), CPU_COUNT(&set));
}

// ----------------------------------------------------------------------
// Waits bounded by count
// ----------------------------------------------------------------------

TEST(WaitChild, NoAttemptLeftGivesUpBeforeWaiting) {
    pid_t pid = fork();
    ASSERT_GE(pid, 0);
    if (pid == 0) _exit(7);
    ileff::test::expect_error([&] { spice::wait_child(pid, "child", 0); }, {"interrupted 0 times"});
    EXPECT_EQ(spice::wait_child(pid, "child", 1), 7);
}
