// ======================================================================
// test_devices.cpp  device step: spans, fits, logs, technology file
// ======================================================================
#include <cmath>
#include <cstdlib>
#include <map>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

#include <sys/wait.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "devices/fit.h"
#include "devices/span.h"
#include "devices/step.h"
#include "devices/sweep.h"
#include "devices/techfile.h"
#include "report/devices.h"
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
using ileff::test::scratch;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path cases = source_dir / "tests/cases";

// Two-point fit whose worst residual is target, by bisection on the second point
Fit two_point_fit(double target) {
    double low = 1, high = 2;
    for (int step = 0; step < 200; ++step) {
        double middle = (low + high) / 2;
        Fit fit = fit_per_width({1e-6, 1e-6}, {1e6, 1e6 / middle});
        (std::abs(fit.worst_residual()) < target ? low : high) = middle;
    }
    return fit_per_width({1e-6, 1e-6}, {1e6, 1e6 / low});
}

}  // namespace

// ----------------------------------------------------------------------
// Fits
// ----------------------------------------------------------------------

TEST(DeviceFit, EffectiveResistanceByHand) {
    // I_EFF = (1e-4 + 3e-4) / 2 = 2e-4 A; R = 1.8 / 2e-4 / (2 ln 2) = 6492.13 ohm
    EXPECT_NEAR(effective_resistance(1.8, 1e-4, 3e-4), 6492.127, 0.01);
    expect_error([] { effective_resistance(1.8, 0, 0); }, {"I_EFF"});
    expect_error([] { effective_resistance(1.8, std::nan(""), 1e-4); }, {"I_EFF"});
}

TEST(DeviceFit, ExactInverseWidthGivesItsRho) {
    std::vector<double> widths{0.42e-6, 0.5e-6, 0.65e-6};
    std::vector<double> resistances;
    for (double width : widths) resistances.push_back(5.9e-3 / width);
    Fit fit = fit_per_width(widths, resistances);
    EXPECT_NEAR(fit.value, 5.9e-3, 1e-12);
    EXPECT_TRUE(fit.accepted);
    for (double residual : fit.residuals) EXPECT_NEAR(residual, 0, 1e-12);
}

TEST(DeviceFit, WorstResidualIsFoundInBothOrders) {
    // R W of 5.0, 5.2 and 6.0 ohm um: the 6.0 point lies furthest from the fit
    std::vector<double> widths{1e-6, 2e-6, 3e-6};
    std::vector<double> resistances{5.0e-6 / 1e-6, 5.2e-6 / 2e-6, 6.0e-6 / 3e-6};
    Fit forward = fit_per_width(widths, resistances);
    EXPECT_EQ(forward.worst, 2u);
    EXPECT_LT(forward.worst_residual(), 0);

    Fit backward = fit_per_width({3e-6, 2e-6, 1e-6}, {resistances[2], resistances[1], resistances[0]});
    EXPECT_EQ(backward.worst, 0u);
    EXPECT_NEAR(backward.worst_residual(), forward.worst_residual(), 1e-12);

    // Unequal magnitudes of either sign
    EXPECT_EQ(largest_magnitude({-0.03, 0.02}), 0u);
    EXPECT_EQ(largest_magnitude({0.02, -0.03}), 1u);
    EXPECT_EQ(largest_magnitude({0.01, 0.04, -0.02}), 1u);
}

TEST(DeviceFit, ResidualJustPastTheBoundIsRefused) {
    Fit past;
    past.residuals = {0.01, -0.0501};
    judge(past);
    EXPECT_FALSE(past.accepted);

    Fit fitted = two_point_fit(0.0501);
    EXPECT_NEAR(std::abs(fitted.worst_residual()), 0.0501, 1e-6);
    EXPECT_FALSE(fitted.accepted);
}

TEST(DeviceFit, ResidualJustInsideTheBoundPasses) {
    Fit inside;
    inside.residuals = {0.0499, -0.01};
    judge(inside);
    EXPECT_TRUE(inside.accepted);

    Fit fitted = two_point_fit(0.0499);
    EXPECT_NEAR(std::abs(fitted.worst_residual()), 0.0499, 1e-6);
    EXPECT_TRUE(fitted.accepted);
}

TEST(DeviceFit, MidpointErrorJustPastTheBoundIsRefused) {
    // Exact fit; midpoint errors just past and just inside 5%
    std::vector<double> widths{1e-6, 4e-6};
    Fit fit = fit_per_width(widths, {5e-3 / 1e-6, 5e-3 / 4e-6});
    ASSERT_TRUE(fit.accepted);
    fit.checks = {0.01, -0.0501};
    judge(fit);
    EXPECT_FALSE(fit.accepted);
    EXPECT_EQ(fit.worst_check, 1u);
    fit.checks = {0.0499, 0.01};
    judge(fit);
    EXPECT_TRUE(fit.accepted);
    EXPECT_EQ(fit.worst_check, 0u);
}

TEST(DeviceFit, MidpointChecksByHand) {
    // rho 5e-3 ohm m, stack ratio 0.7; at 2 um the device reads R = 2600 ohm
    // (rho / W = 2500, 3.85% low) and R(2) = 4500 (prediction 4420, 1.78% low)
    DeviceFits fits;
    fits.eff_res_width.value = 5e-3;
    fits.eff_res_width.residuals = {0};
    fits.stack_ratio.value = 0.7;
    fits.stack_ratio.residuals = {0};
    DrivePoint point;
    double single = 2600, scale = 1.8 / (2 * std::log(2.0));
    for (int n = 1; n <= max_stack; ++n) {
        double resistance = n == 1 ? single : n == 2 ? 4500 : single * (1 + (n - 1) * 0.7);
        point.half_gate[n - 1] = point.half_drain[n - 1] = scale / resistance;
    }
    check_midpoints(fits, 1.8, {2e-6}, {point});
    ASSERT_EQ(fits.eff_res_width.checks.size(), 1u);
    ASSERT_EQ(fits.stack_ratio.checks.size(), 3u);
    EXPECT_NEAR(fits.eff_res_width.checks[0], 2500.0 / 2600 - 1, 1e-9);
    EXPECT_NEAR(fits.stack_ratio.checks[0], 2600 * 1.7 / 4500 - 1, 1e-9);
    EXPECT_NEAR(fits.stack_ratio.checks[2], 0, 1e-9);
    EXPECT_TRUE(fits.eff_res_width.accepted);
    EXPECT_EQ(fits.stack_ratio.worst_check, 0u);

    // Measured values that the report prints
    ASSERT_EQ(fits.midpoint_resistances.size(), 1u);
    ASSERT_EQ(fits.midpoint_stack_points.size(), 3u);
    EXPECT_NEAR(fits.midpoint_resistances[0], 2600, 1e-6);
    EXPECT_NEAR(fits.midpoint_stack_points[0].ratio, 4500.0 / 2600, 1e-9);
    EXPECT_EQ(fits.midpoint_stack_points[0].devices, 2);
    EXPECT_EQ(fits.midpoint_stack_points[2].devices, 4);
    EXPECT_NEAR(fits.midpoint_stack_points[2].ratio, 1 + 3 * 0.7, 1e-9);
    EXPECT_EQ(fits.midpoint_stack_points[1].width, 2e-6);
}

TEST(DeviceReport, ErrorOfExactlyFivePercentIsInTheTopRow) {
    std::string text = report::error_histograms({0.05, -0.012, 0.049}, {-0.051, 0.0});
    EXPECT_NE(text.find("+5.0 and above     1 #           0\n"), std::string::npos) << text;
    EXPECT_NE(text.find("+2.5 to +5.0       1 #           0\n"), std::string::npos) << text;
    EXPECT_NE(text.find("-2.5 to +0.0       1 #           0\n"), std::string::npos) << text;
    EXPECT_NE(text.find("below -5.0         0             1 #\n"), std::string::npos) << text;
    EXPECT_NE(text.find("+0.0 to +2.5       0             1 #\n"), std::string::npos) << text;
}

TEST(DeviceFit, GarbledPointsFail) {
    expect_error([] { fit_per_width({}, {}); }, {"no widths"});
    expect_error([] { fit_per_width({1e-6, 2e-6}, {1e3}); }, {"count"});
    expect_error([] { fit_per_width({1e-6, -2e-6}, {1e3, 1e3}); }, {"width"});
    expect_error([] { fit_per_width({1e-6, 2e-6}, {1e3, std::nan("")}); }, {"resistance"});
}

// DR2: over 0.42 to 6.72 um no single rho holds sky130A nfet_01v8
TEST(DeviceFit, WideSky130SpanIsRefused) {
    std::ifstream in(cases / "devices/sky130_nfet_wide.csv");
    ASSERT_TRUE(in);
    std::vector<double> widths, resistances;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#' || line.rfind("width", 0) == 0) continue;
        double width, half_gate, half_drain;
        ASSERT_EQ(std::sscanf(line.c_str(), "%lf,%lf,%lf", &width, &half_gate, &half_drain), 3) << line;
        widths.push_back(width);
        resistances.push_back(effective_resistance(1.8, half_gate, half_drain));
    }
    ASSERT_EQ(widths.size(), 6u);

    // Least squares on relative error; the mean of R W would give 5.372e-3
    Fit fit = fit_per_width(widths, resistances);
    EXPECT_NEAR(fit.value, 5.33159e-3, 1e-8);
    EXPECT_NEAR(fit.worst_residual(), -0.10535, 1e-4);
    EXPECT_EQ(fit.worst, 0u);
    EXPECT_FALSE(fit.accepted);
}

TEST(StackFit, KnownRatioFromExactPoints) {
    std::vector<StackPoint> points;
    for (double width : {0.42e-6, 0.65e-6})
        for (int n = 2; n <= 4; ++n) points.push_back({n, width, 1 + (n - 1) * 0.75});
    Fit fit = fit_stack_ratio(points);
    EXPECT_NEAR(fit.value, 0.75, 1e-12);
    EXPECT_TRUE(fit.accepted);
}

TEST(StackFit, UnequalErrorsPickTheWorstInBothOrders) {
    // Ratio 0.7 with errors of +1%, -3% and +0.5% on R(2), R(3), R(4)
    std::vector<StackPoint> points{{2, 1e-6, 1.7 * 1.01}, {3, 1e-6, 2.4 * 0.97}, {4, 1e-6, 3.1 * 1.005}};
    // Least squares on the relative error of R(n); a plain fit of q gives 0.69425
    Fit forward = fit_stack_ratio(points);
    EXPECT_NEAR(forward.value, 0.6920114, 1e-6);
    EXPECT_EQ(forward.worst, 1u);
    EXPECT_GT(forward.worst_residual(), 0.02);

    Fit backward = fit_stack_ratio({points[2], points[1], points[0]});
    EXPECT_EQ(backward.worst, 1u);
    EXPECT_NEAR(backward.value, forward.value, 1e-12);

    std::vector<StackPoint> moved{points[1], points[0], points[2]};
    EXPECT_EQ(fit_stack_ratio(moved).worst, 0u);
}

TEST(StackFit, FewerThanThreePointsFail) {
    expect_error([] { fit_stack_ratio({{2, 1e-6, 1.7}, {3, 1e-6, 2.4}}); }, {"three"});
    expect_error([] { fit_stack_ratio({{1, 1e-6, 1}, {2, 1e-6, 1.7}, {3, 1e-6, 2.4}}); }, {"two"});
    expect_error([] { fit_stack_ratio({{2, 1e-6, 1.7}, {3, 1e-6, -2.4}, {4, 1e-6, 3.1}}); }, {"positive"});
}

// ----------------------------------------------------------------------
// Widths
// ----------------------------------------------------------------------

TEST(DeviceSpan, FitWidthsAreGeometricWithBothEnds) {
    auto widths = fit_widths(0.42e-6, 0.65e-6);
    ASSERT_EQ(widths.size(), 6u);
    EXPECT_DOUBLE_EQ(widths.front(), 0.42e-6);
    EXPECT_DOUBLE_EQ(widths.back(), 0.65e-6);
    for (std::size_t i = 1; i + 1 < widths.size(); ++i)
        EXPECT_NEAR(widths[i + 1] / widths[i], widths[1] / widths[0], 1e-12);

    auto middle = midpoints({1e-6, 4e-6, 9e-6});
    ASSERT_EQ(middle.size(), 2u);
    EXPECT_NEAR(middle[0], 2e-6, 1e-18);
    EXPECT_NEAR(middle[1], 6e-6, 1e-18);
    expect_error([] { fit_widths(0.65e-6, 0.42e-6); }, {"span"});
}

TEST(DeviceSpan, Sg13g2Buf8IsReadAsFingers) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    auto netlist = spice::Netlist::read(kit.netlist);

    // w=5.92u ng=8 is eight fingers of 0.74 um, w=2.22u ng=3 three
    const auto& buffer = netlist.subckt("sg13g2_buf_8");
    EXPECT_NEAR(finger_width(kit, buffer.device("XN1")), 0.74e-6, 1e-12);
    EXPECT_NEAR(finger_width(kit, buffer.device("XN0")), 0.74e-6, 1e-12);
    WidthSpan alone = read_span(kit, netlist, {"buf_8"}, kit.nmos);
    EXPECT_NEAR(alone.largest.width, 0.74e-6, 1e-12);
    EXPECT_NEAR(finger_width(kit, buffer.device("XP1")), 1.12e-6, 1e-12);
    EXPECT_NEAR(read_span(kit, netlist, {"buf_8"}, kit.pmos).largest.width, 1.12e-6, 1e-12);

    // Span of every listed cell, in the report
    auto cells = listed_cells(load_cells(source_dir / "kits", "sg13g2"));
    WidthSpan span = read_span(kit, netlist, cells, kit.nmos);
    EXPECT_NEAR(span.smallest.width, 0.42e-6, 1e-12);
    EXPECT_NEAR(span.largest.width, 0.77e-6, 1e-12);
    EXPECT_NE(std::find(span.cells.begin(), span.cells.end(), "sg13g2_buf_8"), span.cells.end());

    DeviceFits fits;
    fits.model = kit.nmos;
    fits.span = span;
    DeviceResult result;
    result.corner = &kit.corners.front();
    result.devices.push_back(fits);
    std::string report = report::device_fits(kit, result);
    EXPECT_NE(report.find("0.42 to 0.77 um"), std::string::npos) << report;
    EXPECT_EQ(report.find("5.92"), std::string::npos) << report;
    EXPECT_EQ(report.find("11.84"), std::string::npos) << report;
}

TEST(DeviceSpan, Sky130SpecialNfetIsNotInTheSpan) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    auto netlist = spice::Netlist::read(kit.netlist);

    // dfxtp_1 also holds 0.36 um sky130_fd_pr__special_nfet_01v8 devices
    WidthSpan span = read_span(kit, netlist, {"dfxtp_1"}, kit.nmos);
    EXPECT_NEAR(span.smallest.width, 0.42e-6, 1e-12);
    for (const auto& width : span.widths) EXPECT_GE(width.width, 0.42e-6 - 1e-12) << width.instance;

    auto cells = listed_cells(load_cells(source_dir / "kits", "sky130"));
    WidthSpan nmos = read_span(kit, netlist, cells, kit.nmos);
    WidthSpan pmos = read_span(kit, netlist, cells, kit.pmos);
    EXPECT_NEAR(nmos.smallest.width, 0.42e-6, 1e-12);
    EXPECT_NEAR(nmos.largest.width, 0.65e-6, 1e-12);
    EXPECT_NEAR(pmos.smallest.width, 0.42e-6, 1e-12);
    EXPECT_NEAR(pmos.largest.width, 1.0e-6, 1e-12);
}

TEST(DeviceSpan, FingerCountGarbledOrModelAbsentFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    auto netlist = spice::Netlist::parse(
        ".subckt sg13g2_nokit_cell Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=0\n.ends\n", "case");
    expect_error([&] { read_span(kit, netlist, {"nokit_cell"}, kit.nmos); }, {"XN0", "ng=0", "finger"});
    expect_error([&] { read_span(kit, netlist, {"nokit_cell"}, kit.pmos); }, {"no sg13_lv_pmos"});
    expect_error([&] { read_span(kit, netlist, {"nokit_other"}, kit.nmos); }, {"nokit_other"});
}

// ----------------------------------------------------------------------
// Sweep logs
// ----------------------------------------------------------------------

namespace {

// Rules of the deck that wrote the drive_*.out logs
struct DriveCase {
    Kit kit;
    std::vector<double> widths;
    spice::Run run;
};

DriveCase drive_case() {
    DriveCase out{load_kit(source_dir / "kits", "sg13g2"), fit_widths(0.42e-6, 0.77e-6), {}};
    out.run = drive_run(out.kit, out.kit.corners.front(), Polarity::nmos, out.widths,
                        spice::read_template(source_dir / "decks/device_drive.sp"), "case");
    return out;
}

}  // namespace

TEST(DriveLog, CleanLogIsRead) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto drive = drive_case();
    auto log = spice::check_log(read_text(cases / "logs/drive_clean.out"), 0, drive.run.rules);
    ASSERT_TRUE(log.ok()) << log.faults.front();
    auto points = read_drive(log, drive.widths);
    ASSERT_EQ(points.size(), 6u);
    EXPECT_NEAR(points[2].half_gate[0], 1.14698e-05, 1e-10);
    EXPECT_NEAR(points[0].half_drain[3], points[0].half_drain[3], 0);
    EXPECT_GT(points[0].half_drain[0], points[0].half_drain[3]);
}

namespace {

// A drive log that must fail, its first fault naming piece
spice::LogResult failed_drive_log(const std::string& file, const std::string& piece) {
    auto drive = drive_case();
    auto log = spice::check_log(read_text(cases / "logs" / file), 0, drive.run.rules);
    EXPECT_FALSE(log.ok()) << file;
    if (!log.ok()) {
        EXPECT_NE(log.faults.front().find(piece), std::string::npos) << log.faults.front();
    }
    return log;
}

}  // namespace

TEST(DriveLog, MissingCurrentFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto log = failed_drive_log("drive_missing.out", "ib3_4");
    expect_error([&] { read_drive(log, drive_case().widths); }, {"ib3_4"});
}

TEST(DriveLog, RepeatedCurrentFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    failed_drive_log("drive_repeated.out", "ia2_5");
}

TEST(DriveLog, GarbledCurrentFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    failed_drive_log("drive_garbled.out", "ia1_3");
}

TEST(DriveLog, UndeclaredTemperatureFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    failed_drive_log("drive_temperature.out", "30");
}

TEST(DriveLog, WidthNotAsAskedFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto drive = drive_case();
    auto log = spice::check_log(read_text(cases / "logs/drive_clean.out"), 0, drive.run.rules);
    ASSERT_TRUE(log.ok());
    auto wider = drive.widths;
    wider[4] *= 1.001;
    expect_error([&] { read_drive(log, wider); }, {"received"});
}

// ----------------------------------------------------------------------
// Technology file
// ----------------------------------------------------------------------

namespace {

// Result of the kit's first corner with both types at the given fit widths
DeviceResult result_at(const Kit& kit, const std::vector<double>& nmos_widths,
                       const std::vector<double>& pmos_widths) {
    DeviceResult result;
    result.corner = &kit.corners.front();
    for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        DeviceFits fits;
        fits.polarity = polarity;
        fits.widths = polarity == Polarity::nmos ? nmos_widths : pmos_widths;
        result.devices.push_back(fits);
    }
    return result;
}

}  // namespace

TEST(TechnologyFile, RefusedFieldIsLeftOutAndNamed) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    DeviceResult result = result_at(kit, {0.42e-6, 0.65e-6}, {0.42e-6, 0.65e-6});
    for (auto& fits : result.devices) {
        fits.eff_res_width =
            fit_per_width(fits.widths, {14000, fits.polarity == Polarity::nmos ? 9000.0 : 7500.0});
        fits.stack_ratio = fit_stack_ratio({{2, 1e-6, 1.75}, {3, 1e-6, 2.5}, {4, 1e-6, 3.25}});
    }
    ASSERT_TRUE(result.devices[0].eff_res_width.accepted);
    ASSERT_FALSE(result.devices[1].eff_res_width.accepted);

    std::string text = technology_file(kit, result);
    EXPECT_EQ(technology_file_name(kit, *result.corner), "sky130A_tt_025C_1v80.model");
    EXPECT_NEAR(field(text, "Nmos->EffResWidth"), result.devices[0].eff_res_width.value, 1e-7);
    EXPECT_TRUE(std::isnan(field(text, "Pmos->EffResWidth"))) << text;
    EXPECT_NE(text.find("Pmos->EffResWidth is left out"), std::string::npos) << text;
    EXPECT_NEAR(field(text, "Pmos->EffResStackRatio"), 0.75, 1e-4);
    EXPECT_NEAR(field(text, "Temperature"), 298.15, 1e-9);
    EXPECT_NEAR(field(text, "Vdd"), 1.8, 1e-12);
    EXPECT_NE(text.find("# Nmos fit widths (m): 4.2e-07 6.5e-07"), std::string::npos) << text;
}

TEST(TechnologyFile, RangeLineNamesBothEndsOfEachSpan) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    DeviceResult result = result_at(kit, {0.65e-6, 0.42e-6, 0.5e-6}, {0.42e-6, 1e-6, 0.7e-6});
    std::string text = technology_file(kit, result);
    EXPECT_NE(text.find("# fit width of its type, and a wider device is several fingers in parallel:\n"
                        "# Nmos from 4.2e-07 to 6.5e-07 m, Pmos from 4.2e-07 to 1e-06 m\n"),
              std::string::npos)
        << text;
}

TEST(TechnologyFile, BiasPointsAreHalfAndFullSupply) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    for (const auto& [name, line] :
         {std::pair<std::string, std::string>{"sky130", "# I_EFF = (I(VG = 0.9, VD = 1.8) + I(VG = 1.8, VD = 0.9))/2"},
          {"sg13g2", "# I_EFF = (I(VG = 0.6, VD = 1.2) + I(VG = 1.2, VD = 0.6))/2"}}) {
        Kit kit = load_kit(source_dir / "kits", name);
        DeviceResult result;
        result.corner = &kit.corners.front();
        std::string text = technology_file(kit, result);
        EXPECT_NE(text.find(line + "\n"), std::string::npos) << text;
    }
}

TEST(TechnologyFile, OffCurrentCountsAsTwoFields) {
    DeviceResult result;
    for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        DeviceFits fits;
        fits.polarity = polarity;
        for (Fit* fit : {&fits.eff_res_width, &fits.stack_ratio, &fits.off_current.fit, &fits.swing, &fits.dibl_factor,
                         &fits.temperature_swing})
            fit->accepted = true;
        result.devices.push_back(fits);
    }
    result.capacitance.gate.accepted = result.capacitance.drain.accepted = true;
    EXPECT_EQ(fields_left_out(result), 0);

    // Both off currents of one type, then the DIBL of the other
    result.devices[0].off_current.fit.accepted = false;
    EXPECT_EQ(fields_left_out(result), 2);
    result.devices[1].dibl_factor.accepted = false;
    EXPECT_EQ(fields_left_out(result), 3);
    result.capacitance.drain.accepted = false;
    EXPECT_EQ(fields_left_out(result), 4);
}

TEST(TechnologyFile, FieldFitsNameEveryFieldOnce) {
    DeviceResult result;
    for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        DeviceFits fits;
        fits.polarity = polarity;
        result.devices.push_back(fits);
    }
    auto fields = field_fits(result);
    ASSERT_EQ(fields.size(), 14u);
    EXPECT_EQ(fields[0].name, "Gate->CapPerWidth");
    EXPECT_EQ(fields[0].fit, &result.capacitance.gate);
    EXPECT_EQ(fields[4].name, "Nmos->OffCurrent and MinOffCurrent");
    EXPECT_EQ(fields[4].fit, &result.devices[0].off_current.fit);
    EXPECT_EQ(fields[4].fields, 2);
    EXPECT_EQ(fields[5].fields, 1);
    EXPECT_EQ(fields[13].name, "Pmos->SubthresholdTempSwing");
    EXPECT_EQ(fields[13].fit, &result.devices[1].temperature_swing);
    std::set<std::string> names;
    for (const auto& field : fields) names.insert(field.name);
    EXPECT_EQ(names.size(), fields.size());
}

// ----------------------------------------------------------------------
// Kit runs
// ----------------------------------------------------------------------

namespace {

Options run_options(const std::string& name) {
    Options options;
    options.decks = source_dir / "decks";
    options.runs = scratch(name);
    options.jobs = 2;
    return options;
}

// R_EFF at 1 um from a separately written deck against the written field
void second_deck_matches(const std::string& kit_name) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const auto& step = ileff::test::step_at_one_micron(kit_name);
    const Kit& kit = step.kit;
    ASSERT_EQ(kit.corners.front().temperature, 25);
    const std::string& text = step.text;

    // Second deck, same models
    auto values = ileff::test::run_case_deck(kit, "reff_" + kit_name,
                                             {"nmos_half_gate", "nmos_half_drain", "pmos_half_gate", "pmos_half_drain"})
                      .values;

    // VDD / I_EFF / (2 ln 2) times 1 um, by hand
    for (const std::string type : {"nmos", "pmos"}) {
        double current = (values.at(type + "_half_gate") + values.at(type + "_half_drain")) / 2;
        double by_hand = kit.vdd / current / (2 * std::log(2.0)) * 1e-6;
        std::string name = (type == "nmos" ? "Nmos" : "Pmos") + std::string("->EffResWidth");
        double written = field(text, name);
        std::cout << fmt::format("{} {} refitted at 1 um alone: {:.4e} ohm m, by hand {:.4e} ohm m\n", kit_name, name,
                                 written, by_hand);
        EXPECT_NEAR(written / by_hand, 1, 0.01) << kit_name << " " << name << ": written " << written
                                                << " ohm m, by hand " << by_hand << " ohm m";
    }
}

}  // namespace

TEST(DeviceRuns, Sky130SecondDeckMatchesTheWrittenField) { second_deck_matches("sky130"); }

TEST(DeviceRuns, Sg13g2SecondDeckMatchesTheWrittenField) { second_deck_matches("sg13g2"); }

// Drive and off state of each type and the charge deck: five decks from the first line
TEST(DeviceRuns, FirstProgressLineNamesTheFinalDeckCount) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const std::string& progress = ileff::test::step_at_one_micron("sg13g2").progress;
    std::istringstream lines(progress);
    std::string first;
    std::getline(lines, first);
    EXPECT_NE(first.find("decks 0 done of 5 at most"), std::string::npos) << progress;
    EXPECT_NE(progress.find("[5/5] "), std::string::npos) << progress;
    EXPECT_NE(progress.find("decks 5 done of 5 at most"), std::string::npos) << progress;
    for (const std::string total : {"/4]", "/6]", "of 4 at", "of 6 at"})
        EXPECT_EQ(progress.find(total), std::string::npos) << progress;
}

TEST(DeviceRuns, Sky130WidthInMetresFailsWithTheModelError) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    Kit kit = load_kit(cases / "kits", "sky130_metres");
    Options options = run_options("metres");
    options.jobs = 1;
    options.widths = std::vector<double>{0.42e-6};
    expect_error([&] { characterise_devices(kit, {&kit.corners.front()}, {}, options); },
                 {"could not find a valid modelname", "devices/nmos"});
}

// ----------------------------------------------------------------------
// Devices bench of the sign-off
// ----------------------------------------------------------------------

namespace {

struct BenchRun {
    int exit_code = -1;
    std::map<std::string, double> figures;
    std::string errors;
};

// The bench as the sign-off starts it, at the 25 C corner of ihp-sg13g2; header_temperature
// goes into the header's .temp only
BenchRun run_bench(const fs::path& models, const std::string& name, const std::string& header_temperature = "25") {
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    const Corner& corner = kit.corners.front();
    fs::path folder = scratch("bench-" + name);
    {
        std::ofstream header(folder / "header.spice");
        for (const auto& line : corner.models) header << line << "\n";
        header << ".temp " << header_temperature << "\n.param vdd=1.2\n";
    }
    std::string command = fmt::format(
        "cd '{}' && SIGNOFF_CORNER={} SIGNOFF_VDD=1.2 SIGNOFF_TEMP=25 SIGNOFF_HEADER='{}' SIGNOFF_DIR='{}' "
        "python3 src/devices/proof_bench.py sg13g2 --models '{}' > '{}' 2> '{}'",
        source_dir.string(), corner.name, (folder / "header.spice").string(), folder.string(), models.string(),
        (folder / "figures.txt").string(), (folder / "errors.txt").string());
    BenchRun out;
    int status = std::system(command.c_str());
    out.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    out.errors = read_text(folder / "errors.txt");

    // name = number lines
    std::istringstream lines(read_text(folder / "figures.txt"));
    std::string line;
    std::regex figure(R"((\w+) = (\S+))");
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_match(line, match, figure)) out.figures[match[1]] = std::stod(match[2]);
    return out;
}

const std::vector<std::string> bench_figures{"nmos_eff_res_width_error_pct", "pmos_eff_res_width_error_pct",
                                             "nmos_stack_ratio_error_pct", "pmos_stack_ratio_error_pct"};

}  // namespace

TEST(ProofBench, CommittedFileGivesEveryFigure) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto run = run_bench(source_dir / "models", "committed");
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    for (const auto& name : bench_figures) {
        ASSERT_EQ(run.figures.count(name), 1u) << name << "\n" << run.errors;
        EXPECT_GE(run.figures[name], 0) << name;
        EXPECT_LT(run.figures[name], 5) << name;
    }
}

TEST(ProofBench, WorstIsTheSameInBothOrders) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto forward = run_bench(source_dir / "models", "forward");
    auto backward = run_bench(cases / "devices/reversed", "reversed");
    ASSERT_EQ(forward.exit_code, 0) << forward.errors;
    ASSERT_EQ(backward.exit_code, 0) << backward.errors;
    for (const auto& name : bench_figures) EXPECT_NEAR(backward.figures[name], forward.figures[name], 1e-4) << name;
}

TEST(ProofBench, DoubledFieldMissesByAboutOneHundredPercent) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto clean = run_bench(source_dir / "models", "clean");
    auto doubled = run_bench(cases / "devices/doubled", "doubled");
    ASSERT_EQ(doubled.exit_code, 0) << doubled.errors;

    // 2 (1 + e) - 1 at the worst point, where e is at most the clean worst;
    // both figures are printed to six digits
    double printed = 0.0005;
    for (const std::string type : {"nmos", "pmos"}) {
        double error = doubled.figures[type + "_eff_res_width_error_pct"];
        double worst = clean.figures[type + "_eff_res_width_error_pct"];
        EXPECT_GE(error, 100 - 2 * worst - printed) << type;
        EXPECT_LE(error, 100 + 2 * worst + printed) << type;
    }
    EXPECT_NEAR(doubled.figures["nmos_stack_ratio_error_pct"], clean.figures["nmos_stack_ratio_error_pct"], 1e-4);
}

TEST(ProofBench, AbsentFieldIsNotPrintedAndNamed) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto run = run_bench(cases / "devices/absent", "absent");
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    EXPECT_EQ(run.figures.count("pmos_stack_ratio_error_pct"), 0u);
    EXPECT_EQ(run.figures.count("nmos_stack_ratio_error_pct"), 1u);
    EXPECT_NE(run.errors.find("Pmos->EffResStackRatio"), std::string::npos) << run.errors;
}

TEST(ProofBench, GarbledOrMissingInputFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto garbled = run_bench(cases / "devices/garbled", "garbled");
    EXPECT_NE(garbled.exit_code, 0);
    EXPECT_TRUE(garbled.figures.empty());
    EXPECT_NE(garbled.errors.find("4.8x97e-03"), std::string::npos) << garbled.errors;

    auto widths = run_bench(cases / "devices/no_widths", "no-widths");
    EXPECT_NE(widths.exit_code, 0);
    EXPECT_NE(widths.errors.find("Pmos fit widths"), std::string::npos) << widths.errors;

    auto span = run_bench(cases / "devices/wrong_span", "wrong-span");
    EXPECT_NE(span.exit_code, 0);
    EXPECT_NE(span.errors.find("not the span of the kit's cells"), std::string::npos) << span.errors;

    auto temperature = run_bench(cases / "devices/wrong_temperature", "wrong-temperature");
    EXPECT_NE(temperature.exit_code, 0);
    EXPECT_NE(temperature.errors.find("Temperature is 340 K"), std::string::npos) << temperature.errors;

    auto missing = run_bench(cases / "devices/nokit", "missing");
    EXPECT_NE(missing.exit_code, 0);
    EXPECT_NE(missing.errors.find("not found"), std::string::npos) << missing.errors;
}

// ----------------------------------------------------------------------
// Capacitance and off-state figures of the devices bench
// ----------------------------------------------------------------------

namespace {

const std::vector<std::string> new_figures{"gate_cap_per_width_error_pct",      "drain_cap_per_width_error_pct",
                                           "nmos_off_current_error_pct",        "pmos_off_current_error_pct",
                                           "nmos_subthreshold_swing_error_pct", "pmos_subthreshold_swing_error_pct",
                                           "nmos_dibl_error_pct",               "pmos_dibl_error_pct",
                                           "nmos_temp_swing_error_pct",         "pmos_temp_swing_error_pct"};

// Every field present; run once and shared by the tests that compare with it
const BenchRun& full_run() {
    static const BenchRun run = run_bench(cases / "devices/full", "full");
    return run;
}

}  // namespace

TEST(ProofBench, FullFileGivesEveryFigure) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const BenchRun& run = full_run();
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    std::vector<std::string> names = bench_figures;
    names.insert(names.end(), new_figures.begin(), new_figures.end());
    for (const auto& name : names) {
        ASSERT_EQ(run.figures.count(name), 1u) << name << "\n" << run.errors;
        EXPECT_GE(run.figures.at(name), 0) << name;
        if (name.find("off_current") == std::string::npos) {
            EXPECT_LT(run.figures.at(name), 5) << name;
        }
    }

    // The step found both off-current fields past 5% and left them out; its report gives 7.60% and 7.22%
    // at the midpoints, rounded to 0.01%, from fields that the file rounds to five digits (0.0055% more)
    EXPECT_NEAR(run.figures.at("nmos_off_current_error_pct"), 7.60, 0.011);
    EXPECT_NEAR(run.figures.at("pmos_off_current_error_pct"), 7.22, 0.011);
}

TEST(ProofBench, NewFiguresAreTheSameInBothOrders) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const BenchRun& forward = full_run();
    auto backward = run_bench(cases / "devices/full_reversed", "full-reversed");
    ASSERT_EQ(forward.exit_code, 0) << forward.errors;
    ASSERT_EQ(backward.exit_code, 0) << backward.errors;
    for (const auto& name : new_figures) {
        ASSERT_EQ(backward.figures.count(name), 1u) << name << "\n" << backward.errors;
        EXPECT_NEAR(backward.figures.at(name), forward.figures.at(name), 1e-4) << name;
    }
}

TEST(ProofBench, DoubledGateCapacitanceMissesByAboutOneHundredPercent) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const BenchRun& clean = full_run();
    auto doubled = run_bench(cases / "devices/cap_doubled", "cap-doubled");
    ASSERT_EQ(clean.exit_code, 0) << clean.errors;
    ASSERT_EQ(doubled.exit_code, 0) << doubled.errors;

    // 2 (1 + e) - 1 = 1 + 2 e at the worst point, where e is at most the clean worst. The deck prints
    // six significant digits, so 100.1306 reads 100.131.
    double error = doubled.figures.at("gate_cap_per_width_error_pct");
    double worst = clean.figures.at("gate_cap_per_width_error_pct");
    double printed = 0.0005;
    EXPECT_GE(error, 100 - 2 * worst - printed);
    EXPECT_LE(error, 100 + 2 * worst + printed);
    EXPECT_NEAR(doubled.figures.at("drain_cap_per_width_error_pct"), clean.figures.at("drain_cap_per_width_error_pct"),
                1e-4);
}

TEST(ProofBench, OffCurrentOfTheOtherTypeFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const BenchRun& clean = full_run();
    auto swapped = run_bench(cases / "devices/off_swapped", "off-swapped");
    ASSERT_EQ(clean.exit_code, 0) << clean.errors;
    ASSERT_EQ(swapped.exit_code, 0) << swapped.errors;

    // By hand from the step's report: 1.9252e-05 A/m x 0.4633 um = 8.92e-12 A against the measured
    // 2.16e-11 A of the narrowest Pmos midpoint, 58.7% low
    EXPECT_GT(swapped.figures.at("pmos_off_current_error_pct"), 5);
    EXPECT_NEAR(swapped.figures.at("pmos_off_current_error_pct"), 58.7, 0.1);
    EXPECT_NEAR(swapped.figures.at("nmos_off_current_error_pct"), clean.figures.at("nmos_off_current_error_pct"), 1e-4);
}

TEST(ProofBench, GarbledOrForeignScaleFactorsFail) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto garbled = run_bench(cases / "devices/garbled_scales", "garbled-scales");
    EXPECT_NE(garbled.exit_code, 0);
    EXPECT_TRUE(garbled.figures.empty());
    EXPECT_NE(garbled.errors.find("0.71x1886"), std::string::npos) << garbled.errors;

    auto span = run_bench(cases / "devices/wrong_scales", "wrong-scales");
    EXPECT_NE(span.exit_code, 0);
    EXPECT_TRUE(span.figures.empty());
    EXPECT_NE(span.errors.find("not the span of sg13g2_inv_1"), std::string::npos) << span.errors;

    auto missing = run_bench(cases / "devices/no_scales", "no-scales");
    EXPECT_NE(missing.exit_code, 0);
    EXPECT_TRUE(missing.figures.empty());
    EXPECT_NE(missing.errors.find("without a line '# Capacitance scale factors"), std::string::npos) << missing.errors;
}

TEST(ProofBench, HeaderAtTheUpperTemperatureFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";

    // 30 C is T + 5 K, which the temperature runs may use, but not every analysis
    auto run = run_bench(cases / "devices/full", "hot-header", "30");
    EXPECT_NE(run.exit_code, 0);
    EXPECT_TRUE(run.figures.empty());
    EXPECT_NE(run.errors.find("analyses at 30 C"), std::string::npos) << run.errors;
}
