// ======================================================================
// test_off_state.cpp  off-state and capacitance fits of the device step
// ======================================================================
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <tuple>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "devices/cap.h"
#include "devices/fit.h"
#include "devices/off.h"
#include "devices/step.h"
#include "devices/sweep.h"
#include "devices/techfile.h"
#include "spice/deck.h"
#include "spice/logcheck.h"
#include "spice/netlist.h"
#include "spice/run.h"
#include "one_micron.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff;
using namespace ileff::devices;
using ileff::test::expect_error;
using ileff::test::field;
using ileff::test::read_text;
using ileff::test::run_case_deck;
using ileff::test::step_at_one_micron;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path cases = source_dir / "tests/cases";

}  // namespace

// ----------------------------------------------------------------------
// Swing, DIBL and temperature swing
// ----------------------------------------------------------------------

TEST(OffState, SwingOfAnExponentialByHand) {
    // I = 1e-12 x 10^(V / 0.085): 85 mV/dec
    std::vector<double> voltages, currents;
    for (int k = 0; k <= 10; ++k) {
        voltages.push_back(0.018 * k);
        currents.push_back(1e-12 * std::pow(10, 0.018 * k / 0.085));
    }
    EXPECT_NEAR(subthreshold_swing(voltages, currents), 0.085, 1e-9);

    // Falling, zero and single points
    std::vector<double> falling(currents.rbegin(), currents.rend());
    expect_error([&] { subthreshold_swing(voltages, falling); }, {"does not rise"});
    currents[3] = 0;
    expect_error([&] { subthreshold_swing(voltages, currents); }, {"not a positive number"});
    expect_error([] { subthreshold_swing({0.1}, {1e-12}); }, {"two points"});
}

TEST(OffState, DiblByHand) {
    // A tenfold current over 0.9 V at 90 mV/dec: 0.09 x 1 / 0.9 = 0.1
    EXPECT_NEAR(dibl(0.09, 1.8, 1e-11, 1e-12), 0.1, 1e-12);
    EXPECT_NEAR(dibl(0.09, 1.8, 1e-12, 1e-11), -0.1, 1e-12);
}

// DR5: the swing of exp(-5700/T) grows as T squared
TEST(OffState, TemperatureSwingFromThePairAtFiveKelvin) {
    double kelvin = 298.15;
    auto current = [](double t) { return std::exp(-5700 / t); };
    double local = kelvin * kelvin * std::log(10.0) / 5700;  // dT / dlog10 I at T

    double pair = temperature_swing({kelvin - 5, kelvin + 5}, {current(kelvin - 5), current(kelvin + 5)});
    EXPECT_NEAR(pair / local, 1, 0.01);

    // A point 15 K above the corner reads (T + 15)^2 / T^2 - 1 more: 10.3% at 25 C, 9.0% at 340 K
    double fifteen =
        temperature_swing({kelvin + 14.5, kelvin + 15.5}, {current(kelvin + 14.5), current(kelvin + 15.5)});
    EXPECT_NEAR(fifteen / local - 1, 0.103, 0.003);
    double hot = 340, hot_local = hot * hot * std::log(10.0) / 5700;
    double hot_fifteen = temperature_swing({hot + 14.5, hot + 15.5}, {current(hot + 14.5), current(hot + 15.5)});
    EXPECT_NEAR(hot_fifteen / hot_local - 1, 0.090, 0.003);
    double hot_pair = temperature_swing({hot - 5, hot + 5}, {current(hot - 5), current(hot + 5)});
    EXPECT_NEAR(hot_pair / hot_local, 1, 0.01);

    // Four-point fit of the step
    std::vector<double> kelvins, currents;
    for (double offset : {-20.0, -10.0, 10.0, 20.0}) {
        kelvins.push_back(kelvin + offset);
        currents.push_back(current(kelvin + offset));
    }
    EXPECT_NEAR(temperature_swing(kelvins, currents) / local, 1, 0.01);
}

// ----------------------------------------------------------------------
// Off current model
// ----------------------------------------------------------------------

TEST(OffCurrentFit, MinimumTakesEffectBelowAWidth) {
    // 1e-13 A flat up to 0.5 um, then 2e-7 A/m
    std::vector<double> widths{0.3e-6, 0.4e-6, 0.5e-6, 0.8e-6, 1.2e-6, 2e-6};
    std::vector<double> currents;
    for (double width : widths) currents.push_back(std::max(2e-7 * width, 1e-13));
    auto fit = fit_off_current(widths, currents);
    EXPECT_NEAR(fit.per_width, 2e-7, 2e-7 * 1e-9);
    EXPECT_NEAR(fit.minimum, 1e-13, 1e-13 * 1e-9);
    EXPECT_NEAR(fit.at(0.3e-6), 1e-13, 1e-22);
    EXPECT_NEAR(fit.at(2e-6), 4e-13, 1e-22);
    EXPECT_TRUE(fit.fit.accepted);

    // Other order
    std::vector<double> reversed_widths(widths.rbegin(), widths.rend()), reversed(currents.rbegin(), currents.rend());
    auto backward = fit_off_current(reversed_widths, reversed);
    EXPECT_NEAR(backward.per_width, fit.per_width, 1e-20);
    EXPECT_NEAR(backward.minimum, fit.minimum, 1e-25);
}

TEST(OffCurrentFit, MinimumTakesNoEffect) {
    std::vector<double> widths{0.42e-6, 0.5e-6, 0.65e-6};
    std::vector<double> currents{0.42 * 3e-13, 0.5 * 3e-13, 0.65 * 3e-13};
    auto fit = fit_off_current(widths, currents);
    EXPECT_NEAR(fit.per_width, 3e-7, 1e-15);
    EXPECT_LE(fit.minimum, fit.per_width * 0.42e-6 * (1 + 1e-12));
    for (double residual : fit.fit.residuals) EXPECT_NEAR(residual, 0, 1e-9);
}

TEST(OffCurrentFit, UnequalErrorsPickTheWorstInBothOrders) {
    // 3e-7 A/m with errors of +2%, +1% and -6%, the worst at the widest
    std::vector<double> widths{0.42e-6, 0.5e-6, 0.65e-6};
    std::vector<double> currents{0.42e-6 * 3e-7 * 1.02, 0.5e-6 * 3e-7 * 1.01, 0.65e-6 * 3e-7 * 0.94};
    auto fit = fit_off_current(widths, currents);
    EXPECT_EQ(fit.fit.worst, 2u);
    EXPECT_GT(fit.fit.worst_residual(), 0.03);
    auto backward = fit_off_current({widths[2], widths[1], widths[0]}, {currents[2], currents[1], currents[0]});
    EXPECT_EQ(backward.fit.worst, 0u);
    EXPECT_NEAR(backward.fit.worst_residual(), fit.fit.worst_residual(), 1e-12);
}

// DR12: the probe's sky130A NMOS currents grow faster than width
TEST(OffCurrentFit, Sky130NmosCurrentsMissAtTheMidpoints) {
    std::ifstream in(cases / "devices/sky130_nfet_off.csv");
    ASSERT_TRUE(in);
    std::vector<double> widths, currents, middle_widths, middle_currents;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#' || line.rfind("width", 0) == 0) continue;
        double width, current;
        char kind[16] = {};
        ASSERT_EQ(std::sscanf(line.c_str(), "%lf,%lf,%15s", &width, &current, kind), 3) << line;
        (std::string(kind) == "fit" ? widths : middle_widths).push_back(width);
        (std::string(kind) == "fit" ? currents : middle_currents).push_back(current);
    }
    ASSERT_EQ(widths.size(), 6u);
    ASSERT_EQ(middle_widths.size(), 5u);

    auto fit = fit_off_current(widths, currents);
    for (std::size_t i = 0; i < middle_widths.size(); ++i)
        fit.fit.checks.push_back(fit.at(middle_widths[i]) / middle_currents[i] - 1);
    judge(fit.fit);
    EXPECT_NEAR(fit.fit.worst_check_error(), 0.4210, 0.0001);
    EXPECT_NEAR(fit.fit.worst_residual(), 0.6646, 0.0001);
    EXPECT_FALSE(fit.fit.accepted);

    // Left out of the file and named there
    Kit kit = load_kit(source_dir / "kits", "sky130");
    DeviceResult result;
    result.corner = &kit.corners.front();
    for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        DeviceFits device;
        device.polarity = polarity;
        device.off_current = fit;
        result.devices.push_back(device);
    }
    std::string text = technology_file(kit, result);
    EXPECT_TRUE(std::isnan(field(text, "Nmos->OffCurrent"))) << text;
    EXPECT_TRUE(std::isnan(field(text, "Nmos->MinOffCurrent"))) << text;
    EXPECT_NE(text.find("# Nmos->OffCurrent and MinOffCurrent are left out: worst fit residual 66.5% and worst "
                        "midpoint error 42.1%, against 5%"),
              std::string::npos)
        << text;
}

TEST(OffCurrentFit, GarbledInputFails) {
    expect_error([] { fit_off_current({}, {}); }, {"no off currents"});
    expect_error([] { fit_off_current({1e-6}, {0}); }, {"off current"});
    expect_error([] { fit_off_current({1e-6, 2e-6}, {1e-12}); }, {"count"});
}

TEST(CapacitanceFit, ThroughTheOriginOnRelativeError) {
    // 1 fF/um with errors of 0%, +1% and -5%: least squares of c W / C - 1
    std::vector<double> widths{1e-6, 2e-6, 3e-6}, capacitances{1.00e-15, 2.02e-15, 2.85e-15};
    Fit fit = fit_proportional(widths, capacitances);
    double sum = 0, squares = 0;
    for (std::size_t i = 0; i < widths.size(); ++i) {
        sum += widths[i] / capacitances[i];
        squares += widths[i] / capacitances[i] * widths[i] / capacitances[i];
    }
    EXPECT_NEAR(fit.value, sum / squares, 1e-18);
    EXPECT_EQ(fit.worst, 2u);
    EXPECT_EQ(fit_proportional({3e-6, 2e-6, 1e-6}, {2.85e-15, 2.02e-15, 1.00e-15}).worst, 0u);
}

namespace {

WidthSpan span_of(double smallest, double largest) {
    WidthSpan span;
    span.smallest.width = smallest;
    span.largest.width = largest;
    return span;
}

}  // namespace

TEST(CapacitanceFit, ScaleFactorsStayInsideBothSpans) {
    // NMOS allows 0.5 to 2, PMOS 0.4 to 1.5 times the inverter: 0.5 to 1.5
    Inverter inverter{"inv", 1e-6, 2e-6};
    auto scales = scale_factors(inverter, span_of(0.5e-6, 2e-6), span_of(0.8e-6, 3e-6));
    ASSERT_EQ(scales.size(), 6u);
    EXPECT_NEAR(scales.front(), 0.5, 1e-12);
    EXPECT_NEAR(scales.back(), 1.5, 1e-12);
    EXPECT_NEAR(scales[1] / scales[0], std::pow(3.0, 0.2), 1e-12);

    // Other type at each end
    scales = scale_factors(inverter, span_of(0.3e-6, 1.2e-6), span_of(1.0e-6, 5e-6));
    EXPECT_NEAR(scales.front(), 0.5, 1e-12);
    EXPECT_NEAR(scales.back(), 1.2, 1e-12);

    // Spans without overlap
    expect_error([&] { scale_factors(inverter, span_of(0.3e-6, 0.6e-6), span_of(1.4e-6, 3e-6)); },
                 {"inv", "no span inside both"});
}

TEST(CapacitanceFit, InverterOfEachKit) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    for (const auto& [name, cell, nmos, pmos] :
         {std::tuple<std::string, std::string, double, double>{"sky130", "sky130_fd_sc_hd__inv_1", 0.65e-6, 1e-6},
          {"sg13g2", "sg13g2_inv_1", 0.74e-6, 1.12e-6}}) {
        Kit kit = load_kit(source_dir / "kits", name);
        Inverter inverter = read_inverter(kit, spice::Netlist::read(kit.netlist));
        EXPECT_EQ(inverter.cell, cell);
        EXPECT_NEAR(inverter.nmos_width, nmos, 1e-12) << name;
        EXPECT_NEAR(inverter.pmos_width, pmos, 1e-12) << name;
    }
}

// ----------------------------------------------------------------------
// Decks and logs
// ----------------------------------------------------------------------

TEST(DeviceDecks, DeviceWithoutJunctionFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    std::string good = device_line(kit, Polarity::nmos, "one", "d", "g", "s", "b");
    EXPECT_NO_THROW(check_junctions(kit, "* deck\n" + good + "\n", "case"));
    for (const char* key : {"ad=", "pd=", "as=", "ps="}) {
        std::string line = good;
        line.replace(line.find(key), 2, "xx");
        expect_error([&] { check_junctions(kit, "* deck\n" + line + "\n", "case"); },
                     {"case", "Xone", std::string(key, 2)});
    }
}

TEST(DeviceDecks, OffDeckDeclaresItsTemperatures) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    auto run = off_run(kit, kit.corners.front(), Polarity::nmos, {0.42e-6, 0.77e-6},
                       spice::read_template(source_dir / "decks/device_off.sp"), "case");
    std::vector<double> expected{25, 5, 15, 20, 30, 35, 45};
    EXPECT_EQ(run.rules.temperatures, expected);

    // Committed log with and without them
    auto log_text = read_text(cases / "logs/off_clean.out");
    EXPECT_TRUE(spice::check_log(log_text, 0, run.rules).ok());
    auto rules = run.rules;
    rules.temperatures = {25};
    rules.sequence.clear();
    auto log = spice::check_log(log_text, 0, rules);
    ASSERT_FALSE(log.ok());
    EXPECT_NE(log.faults.front().find("temperature"), std::string::npos) << log.faults.front();

    // Half-drain point of the first width at T + 20 K, a declared temperature in the wrong place
    std::string moved = log_text;
    std::string second = "Doing analysis at TEMP = 25.000000";
    auto at = moved.find(second, moved.find(second) + 1);
    moved.replace(at, second.size(), "Doing analysis at TEMP = 45.000000");
    log = spice::check_log(moved, 0, run.rules);
    ASSERT_EQ(log.faults.size(), 1u);
    EXPECT_NE(log.faults.front().find("analysis 2 at 45 C where the deck runs it at 25 C"), std::string::npos)
        << log.faults.front();
}

// DR15: the off current at the tenfold lower gmin must stay within 1%, on
// either side and at either width
TEST(DeviceDecks, OffCurrentThatMovesWithGminFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    std::vector<double> widths{0.42e-6, 0.77e-6};
    auto run = off_run(kit, kit.corners.front(), Polarity::nmos, widths,
                       spice::read_template(source_dir / "decks/device_off.sp"), "case");
    std::string clean = read_text(cases / "logs/off_clean.out");
    auto read_with = [&](const std::string& line, double factor) {
        double current = line == "g_1" ? 7.37949e-12 : 1.62392e-11;
        std::string old_line = fmt::format("ileff: {} = {}", line, line == "g_1" ? "7.37949E-12" : "1.62392E-11");
        std::string text = clean;
        EXPECT_NE(text.find(old_line), std::string::npos) << old_line;
        text.replace(text.find(old_line), old_line.size(), fmt::format("ileff: {} = {:.6e}", line, current * factor));
        return read_off(spice::check_log(text, 0, run.rules), widths);
    };

    EXPECT_NEAR(read_off(spice::check_log(clean, 0, run.rules), widths)[1].off(), 1.62392e-11, 1e-17);
    for (const std::string line : {"g_1", "g_2"}) {
        EXPECT_NO_THROW(read_with(line, 1.0099));
        EXPECT_NO_THROW(read_with(line, 0.9901));
        expect_error([&] { read_with(line, 1.0101); }, {"tenfold lower gmin", "more than 1%"});
        expect_error([&] { read_with(line, 0.9899); }, {"tenfold lower gmin"});
    }
}

namespace {

// Step at one width on a copy of the deck templates in which every from in
// file is replaced by to; the step must stop with every piece in its error
void expect_patched_step_fails(const std::string& kit_name, const std::string& file, const std::string& from,
                               const std::string& to, int count, double width,
                               std::initializer_list<std::string> pieces) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    Kit kit = load_kit(source_dir / "kits", kit_name);
    fs::path decks = ileff::test::scratch("patched-decks-" + kit_name);
    for (const char* name : {"device_drive.sp", "device_off.sp", "device_cap.sp"})
        fs::copy_file(source_dir / "decks" / name, decks / name);
    std::string text = read_text(decks / file);
    int replaced = 0;
    for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()), ++replaced)
        text.replace(at, from.size(), to);
    ASSERT_EQ(replaced, count) << from;
    std::ofstream(decks / file) << text;

    Options options;
    options.decks = decks;
    options.runs = ileff::test::scratch("patched-runs-" + kit_name);
    options.jobs = 2;
    options.widths = std::vector<double>{width};
    expect_error([&] { characterise_devices(kit, {&kit.corners.front()}, {}, options); }, pieces);
}

}  // namespace

// DR3 at the step's own gmin: the swing test of the second deck runs at the
// default gmin, so it cannot see a step that reads the drain at gmin 1e-15,
// and the tenfold gmin check must stop such a step
TEST(DeviceDecks, Sky130DrainMeterStopsTheStep) {
    expect_patched_step_fails("sky130", "device_off.sp", "abs(i(vsource))", "abs(i(vdrain))", 3, 0.42e-6,
                              {"devices/nmos_off", "tenfold lower gmin"});
}

// A charge measure that starts after the transient ends fails, and the step
// stops with the run folder named
TEST(DeviceDecks, FailedChargeMeasureStopsTheStep) {
    expect_patched_step_fails("sg13g2", "device_cap.sp", "integ i(vin) from=0 to={{stop}}",
                              "integ i(vin) from=3n to={{stop}}", 1, 1e-6,
                              {"devices/charge", "measure gate_charge ran over a window"});
}

// ----------------------------------------------------------------------
// Second decks at one point
// ----------------------------------------------------------------------

namespace {

// Two-point swing of the off deck, from the source or the drain current
double two_point_swing(const spice::LogResult& log, const std::string& current, double vdd) {
    return vdd / 10 / std::log10(log.values.at(current + "_high") / log.values.at(current + "_low"));
}

const std::vector<std::string> off_values{"source_low", "drain_low", "source_high", "drain_high", "off"};

}  // namespace

// The step's 11-point swing against the two-point swing of I_S at default
// gmin, within the field's own 5% proof bound. DR3: the drain current of a
// sky130A NMOS at VGS = 0 is mostly gmin, so the drain definition misses.
TEST(SecondDeck, Sky130SwingFromTheSourceNotTheDrain) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const auto& step = step_at_one_micron("sky130");
    auto log = run_case_deck(step.kit, "off_sky130", off_values);
    double written = field(step.text, "Nmos->SubthresholdSwing");
    double source = two_point_swing(log, "source", step.kit.vdd);
    double drain = two_point_swing(log, "drain", step.kit.vdd);
    std::cout << fmt::format("sky130A NMOS 1 um swing: written {:.4f}, source {:.4f}, drain {:.4f} V/dec\n", written,
                             source, drain);
    EXPECT_NEAR(written / source, 1, fit_bound);
    EXPECT_GT(std::abs(written / drain - 1), fit_bound);
}

TEST(SecondDeck, Sg13g2SwingFromTheSource) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const auto& step = step_at_one_micron("sg13g2");
    auto log = run_case_deck(step.kit, "off_sg13g2", off_values);
    double written = field(step.text, "Nmos->SubthresholdSwing");
    double source = two_point_swing(log, "source", step.kit.vdd);
    std::cout << fmt::format("ihp-sg13g2 NMOS 1 um swing: written {:.4f}, source {:.4f} V/dec\n", written, source);
    EXPECT_NEAR(written / source, 1, fit_bound);
}

// One width, so the written OffCurrent x 1 um is the step's own measured current
TEST(SecondDeck, OffCurrentAgainstAnOperatingPoint) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    for (const std::string kit_name : {"sky130", "sg13g2"}) {
        const auto& step = step_at_one_micron(kit_name);
        auto log = run_case_deck(step.kit, "off_" + kit_name, off_values);
        double written = field(step.text, "Nmos->OffCurrent") * 1e-6;
        std::cout << fmt::format("{} NMOS 1 um off current: written {:.4e} A, operating point {:.4e} A\n", kit_name,
                                 written, log.values.at("off"));
        EXPECT_NEAR(written / log.values.at("off"), 1, gmin_agreement) << kit_name;
    }
}

// Gate charge of the step's transient against the small-signal input
// capacitance at 101 biases, integrated over the swing by the trapezoid rule.
// The 11 biases of every tenth point sample the Miller peak at the switching
// point too coarsely and are printed only.
TEST(SecondDeck, GateChargeAgainstSmallSignalCapacitance) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    constexpr int steps = 100;
    for (const std::string kit_name : {"sky130", "sg13g2"}) {
        const auto& step = step_at_one_micron(kit_name);
        const Kit& kit = step.kit;
        std::string biases;
        std::vector<std::string> expected;
        for (int k = 0; k <= steps; ++k) {
            biases += " " + spice::spice_number(kit.vdd * k / steps);
            expected.push_back(fmt::format("c{}", k));
        }
        auto log = ileff::test::run_case_deck(kit, "gate_ac_" + kit_name, expected, {{"biases", biases}});

        // Trapezoid over every point and over every tenth
        auto integral = [&](int stride) {
            double charge = 0, step_voltage = kit.vdd * stride / steps;
            for (int k = 0; k < steps; k += stride)
                charge += (log.values.at(fmt::format("c{}", k)) + log.values.at(fmt::format("c{}", k + stride))) / 2 *
                          step_voltage;
            const Inverter& inverter = step.result.capacitance.inverter;
            return charge / kit.vdd / (inverter.nmos_width + inverter.pmos_width);
        };
        double written = field(step.text, "Gate->CapPerWidth");
        double fine = integral(1), coarse = integral(10);

        // Miller peak against the rails
        int peak = 0;
        for (int k = 1; k <= steps; ++k)
            if (log.values.at(fmt::format("c{}", k)) > log.values.at(fmt::format("c{}", peak))) peak = k;
        std::cout << fmt::format("{} inverter input capacitance: {:.2f} fF at 0 V, {:.2f} fF at {:.3g} V, {:.2f} fF "
                                 "at {:.3g} V\n",
                                 kit_name, log.values.at("c0") * 1e15, log.values.at(fmt::format("c{}", peak)) * 1e15,
                                 kit.vdd * peak / steps, log.values.at(fmt::format("c{}", steps)) * 1e15, kit.vdd);
        std::cout << fmt::format("{} gate capacitance: written {:.4e} F/m, small-signal {:.4e} F/m at 101 biases "
                                 "({:+.2f}%), {:.4e} F/m at 11 ({:+.1f}%)\n",
                                 kit_name, written, fine, 100 * (fine / written - 1), coarse,
                                 100 * (coarse / written - 1));
        EXPECT_NEAR(fine / written, 1, fit_bound) << kit_name;
    }
}
