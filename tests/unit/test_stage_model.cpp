// ======================================================================
// test_stage_model.cpp  Ceff, two-pole wire delay and stage cases
// ======================================================================
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "kit/kit.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "stages/model.h"
#include "stages/step.h"
#include "support.h"
#include "wires/pi.h"
#include "wires/tree.h"

namespace fs = std::filesystem;
using namespace ileff;
using namespace ileff::stages;
using ileff::test::expect_error;
using ileff::test::plain_header;
using ileff::test::read_text;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path cases = source_dir / "tests/cases/stages";

constexpr double femto = 1e-15, pico = 1e-12;

// Case library and its header
struct CaseLibrary {
    liberty::Group root;
    liberty::Header header;
    const liberty::Group& library() const { return root; }
};

CaseLibrary case_library(const std::string& text = "") {
    CaseLibrary out;
    fs::path file = cases / "thresholds.lib";
    out.root = text.empty() ? liberty::read_file(file) : liberty::parse(text, file.string());
    out.header = liberty::read_header(out.root, file.string());
    return out;
}

// Driver, one resistor, receiver: C1 10 fF near, 38 fF plus the 2 fF pin far
wires::Tree single_tree() {
    wires::Tree tree;
    tree.name = "met1_100_case_inv";
    tree.layer = "met1";
    tree.length = 100e-6;
    tree.driver_cell = tree.receiver_cell = "case_inv";
    tree.driver_pin = "Y";
    tree.receiver_pin = "A";
    tree.nodes = {"Y", "A"};
    tree.caps = {10 * femto, 38 * femto};
    tree.resistors = {{0, 1, 1000}};
    return tree;
}

// Uniform line of pieces, first node at the driver
wires::Tree line_tree(int pieces, double ohms, double farads) {
    wires::Tree tree = single_tree();
    tree.nodes.clear();
    tree.caps.clear();
    tree.resistors.clear();
    for (int node = 0; node <= pieces; ++node) {
        tree.nodes.push_back(node == 0 ? "Y" : node == pieces ? "A" : "wire_" + std::to_string(node));
        tree.caps.push_back(node == 0 || node == pieces ? farads / pieces / 2 : farads / pieces);
        if (node > 0) tree.resistors.push_back({node - 1, node, ohms / pieces});
    }
    return tree;
}

const Corner& case_corner() {
    static Corner corner = [] {
        Corner out;
        out.name = "case";
        return out;
    }();
    return corner;
}

CornerStages corner_stages(const liberty::Header& header) {
    CornerStages stages;
    stages.corner = &case_corner();
    stages.liberty = cases / "thresholds.lib";
    stages.header = header;
    stages.receiver_cell = "case_inv";
    stages.receiver_pin = "A";
    stages.receiver_cap = 2 * femto;
    return stages;
}

// Cases of one cell into the one-resistor tree
CornerStages planned(const CaseLibrary& library, const std::string& cell) {
    CornerStages stages = corner_stages(library.header);
    plan_cell(stages, library.library(), cell, {single_tree()}, "ci");
    return stages;
}

// Moves of a fixed size, then one below the tolerance
std::function<double(double)> moves(int large, double large_move, double last_move) {
    auto count = std::make_shared<int>(0);
    return [=](double value) {
        ++*count;
        return value * (1 + (*count <= large ? large_move : last_move));
    };
}

}  // namespace

// ----------------------------------------------------------------------
// Charge match and iteration
// ----------------------------------------------------------------------

TEST(StageCeff, ChargeMatchAgainstHandCase) {
    // C1 10 fF, C2 40 fF, R 1 kohm, T 80 ps: tau 40 ps, x 2, (1 - e^-2) / 2 = 0.4323324
    wires::Pi pi{10 * femto, 1000, 40 * femto};
    EXPECT_NEAR(charge_match(pi, 80 * pico) / femto, 10 + 40 * (1 - 0.4323323584), 1e-8);

    // Long and short ramps tend to the total and to C1
    EXPECT_NEAR(charge_match(pi, 1e-6) / femto, 50, 0.01);
    EXPECT_NEAR(charge_match(pi, 1e-16) / femto, 10, 0.01);
}

TEST(StageCeff, PiWithoutResistanceGivesTheTotal) {
    wires::Pi pi{10 * femto, 0, 40 * femto};
    EXPECT_DOUBLE_EQ(charge_match(pi, 80 * pico), 50 * femto);
    auto result = effective_capacitance(pi, [](double) { return 100 * pico; }, plain_header(), Edge::fall, "r0");
    EXPECT_DOUBLE_EQ(result.ceff, 50 * femto);
    EXPECT_EQ(result.iterations, 1);
}

TEST(StageCeff, RampTimeMustBePositive) {
    wires::Pi pi{10 * femto, 1000, 40 * femto};
    expect_error([&] { charge_match(pi, 0); }, {"not positive"});
    expect_error([&] { charge_match(pi, NAN); }, {"not positive"});
}

TEST(StageCeff, FiftyIterationsPassAndFiftyOneFail) {
    int iterations = 0;

    // 49 moves of 1%, then one of 0.05%: settles at the 50th update
    double value = converge(1.0, moves(49, 0.01, 0.0005), "exactly fifty", iterations);
    EXPECT_EQ(iterations, 50);
    EXPECT_NEAR(value, std::pow(1.01, 49) * 1.0005, 1e-12);

    // 50 moves of 1% reach the limit unsettled
    expect_error([] {
        int count = 0;
        converge(1.0, moves(50, 0.01, 0.0005), "case met1_1600 fall", count);
    }, {"case met1_1600 fall", "50 iterations"});
}

TEST(StageCeff, MoveJustPastTheToleranceGoesOn) {
    int iterations = 0;
    converge(1.0, moves(1, 0.001001, 0.0009), "past", iterations);
    EXPECT_EQ(iterations, 2);
    converge(1.0, moves(0, 0.001001, 0.000999), "inside", iterations);
    EXPECT_EQ(iterations, 1);
}

TEST(StageCeff, NegativeSlewFailsNamingTheCase) {
    wires::Pi pi{10 * femto, 1000, 40 * femto};
    expect_error([&] { effective_capacitance(pi, [](double) { return -1 * pico; }, plain_header(), Edge::rise,
                                             "inv_1 A rise met1_25"); },
                 {"inv_1 A rise met1_25", "not positive"});
}

TEST(StageCeff, NonPositiveUpdateFails) {
    expect_error([] {
        int count = 0;
        converge(1.0, [](double) { return 0.0; }, "zero", count);
    }, {"zero", "iteration 1"});
}

// ----------------------------------------------------------------------
// Thresholds and derate from the header
// ----------------------------------------------------------------------

TEST(StageCeff, RampFromTheHeaderThresholdsAndDerate) {
    liberty::Header header = case_library().header;

    // 100 ps slew: rise 10 to 90% at derate 0.5 is a 62.5 ps ramp, fall 30 to 70% a 125 ps one
    EXPECT_NEAR(full_ramp(100 * pico, header, Edge::rise) / pico, 62.5, 1e-9);
    EXPECT_NEAR(full_ramp(100 * pico, header, Edge::fall) / pico, 125, 1e-9);

    // 45% rising, and 55% falling after 45% of the swing
    EXPECT_NEAR(threshold_fraction(header, Edge::rise), 0.45, 1e-12);
    EXPECT_NEAR(threshold_fraction(header, Edge::fall), 0.45, 1e-12);
    EXPECT_NEAR(full_ramp(100 * pico, plain_header(), Edge::rise) / pico, 100 / 0.6, 1e-9);
}

TEST(StageCeff, CaseLibraryGivesTheHandAnswerNotTheFiftyPercentOne) {
    CornerStages stages = planned(case_library(), "case_inv");
    ASSERT_EQ(stages.cases.size(), 2u);

    // Hand values: T = 0.45 x 62.5 ps rising and 0.45 x 125 ps falling into tau 40 ps
    const StageCase& rise = stages.cases[0];
    const StageCase& fall = stages.cases[1];
    EXPECT_EQ(rise.output_edge, Edge::rise);
    EXPECT_EQ(rise.input_edge, Edge::fall);
    EXPECT_NEAR(rise.ceff.ceff / femto, 21.27315325, 1e-6);
    EXPECT_NEAR(fall.ceff.ceff / femto, 28.52616645, 1e-6);
    EXPECT_EQ(rise.ceff.iterations, 2);

    // At 50%, 20 to 80% and no derate the answer is 33.19 fF
    wires::Pi pi{10 * femto, 1000, 40 * femto};
    double plain = effective_capacitance(pi, [](double) { return 100 * pico; }, plain_header(), Edge::rise, "plain")
                       .ceff;
    EXPECT_NEAR(plain / femto, 33.19067785, 1e-6);
    EXPECT_GT(std::abs(plain - rise.ceff.ceff), 10 * femto);

    // Driver delay from the table at Ceff: 20 ps + 1 ps/fF rising, 30 ps + 0.5 ps/fF falling
    EXPECT_NEAR(rise.driver_delay / pico, 20 + rise.ceff.ceff / femto, 1e-6);
    EXPECT_NEAR(fall.driver_delay / pico, 30 + 0.5 * fall.ceff.ceff / femto, 1e-6);

    // Single pole of 40 ps under the 62.5 ps ramp, crossing inside it: (t - tau(1 - e^(-t/tau))) / T = 0.45
    double t = rise.wire_delay + 0.45 * 62.5 * pico, tau = 40 * pico;
    ASSERT_LT(t, 62.5 * pico);
    EXPECT_NEAR((t - tau * (1 - std::exp(-t / tau))) / (62.5 * pico), 0.45, 1e-9);
    EXPECT_NEAR(rise.stage_delay(), rise.driver_delay + rise.wire_delay, 1e-18);
}

TEST(StageCeff, LoadDependentSlewSettlesAtTheHandFixedPoint) {
    // Slew 50 ps + 2 ps/fF: the hand iteration from 50 fF settles at its sixth update, 20.4442 fF, within
    // 0.1% of the fixed point 20.44315 fF
    CornerStages stages = planned(case_library(), "slewed_inv");
    ASSERT_EQ(stages.cases.size(), 2u);
    const StageCase& rise = stages.cases[0];
    EXPECT_EQ(rise.ceff.iterations, 6);
    EXPECT_NEAR(rise.ceff.ceff / femto, 20.44419606, 1e-6);
    EXPECT_NEAR(rise.ceff.ceff / femto / 20.44315081, 1, 1e-3);
    EXPECT_NEAR(rise.ceff.slew / pico, 50 + 2 * rise.ceff.ceff / femto, 1e-6);

    // Falling: 30 to 70% slews, fixed point 29.54978 fF after five updates
    EXPECT_EQ(stages.cases[1].ceff.iterations, 5);
    EXPECT_NEAR(stages.cases[1].ceff.ceff / femto, 29.55783016, 1e-6);
}

TEST(StageCeff, FallingThresholdIsTheFallingOne) {
    // output_threshold_pct_fall 40%: the falling ramp reaches it after 60% of 125 ps
    std::string text = read_text(cases / "thresholds.lib");
    text.replace(text.find("output_threshold_pct_fall : 55"), 30, "output_threshold_pct_fall : 40");
    CornerStages stages = planned(case_library(text), "case_inv");
    ASSERT_EQ(stages.cases.size(), 2u);
    EXPECT_NEAR(stages.cases[0].ceff.ceff / femto, 21.27315325, 1e-6);
    EXPECT_NEAR(stages.cases[1].ceff.ceff / femto, 31.93823929, 1e-6);

    // Wire delay at 60% of the swing: (t - tau(1 - e^(-t/tau))) / T = 0.6 inside the 125 ps ramp
    double t = stages.cases[1].wire_delay + 0.6 * 125 * pico, tau = 40 * pico;
    ASSERT_LT(t, 125 * pico);
    EXPECT_NEAR((t - tau * (1 - std::exp(-t / tau))) / (125 * pico), 0.6, 1e-9);
}

// ----------------------------------------------------------------------
// Two-pole wire delay
// ----------------------------------------------------------------------

TEST(StageWire, SlowRampGivesTheElmoreDelay) {
    wires::Tree tree = line_tree(16, 1447, 135.7 * femto);
    double load = 2 * femto;
    double elmore = -wires::voltage_moments(tree, load, 2)[1][tree.receiver()];
    EXPECT_NEAR(elmore / pico, 1447 * (135.7 / 2 + 2) * 1e-3, 0.5);
    double delay = wire_delay(tree, load, 1000 * elmore, plain_header(), Edge::fall, "slow");
    EXPECT_NEAR(delay / elmore, 1, 0.01);
}

TEST(StageWire, StepGivesTheTwoPoleStepDelay) {
    // Poles at -1/10 ps and -1/40 ps: b1 = 50 ps, b2 = 400 ps^2
    TwoPole model{50 * pico, 400 * pico * pico};
    double t = crossing_time(model, 0, 0.5, "step");
    double t1 = 10 * pico, t2 = 40 * pico;
    double step = 1 - (t2 * std::exp(-t / t2) - t1 * std::exp(-t / t1)) / (t2 - t1);
    EXPECT_NEAR(step, 0.5, 1e-9);
    EXPECT_GT(t, 0.5 * 40 * pico);
}

TEST(StageWire, RampOfTheWiresOwnScaleMatchesANumericalSolution) {
    // b2 y'' + b1 y' + y = ramp, poles at 10 and 40 ps, a 50 ps ramp, RK4 at 1 fs steps in ps units
    TwoPole model{50 * pico, 400 * pico * pico};
    double ramp = 50, step = 0.001, time = 0, y = 0, slope = 0, crossing = 0;
    auto input = [&](double at) { return std::min(at / ramp, 1.0); };
    auto acceleration = [&](double at, double level, double rate) { return (input(at) - level - 50 * rate) / 400; };
    while (crossing == 0 && time < 1000) {
        double k1y = slope, k1v = acceleration(time, y, slope);
        double k2y = slope + step / 2 * k1v, k2v = acceleration(time + step / 2, y + step / 2 * k1y, k2y);
        double k3y = slope + step / 2 * k2v, k3v = acceleration(time + step / 2, y + step / 2 * k2y, k3y);
        double k4y = slope + step * k3v, k4v = acceleration(time + step, y + step * k3y, k4y);
        double next = y + step / 6 * (k1y + 2 * k2y + 2 * k3y + k4y);
        slope += step / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
        if (y < 0.5 && next >= 0.5) crossing = time + step * (0.5 - y) / (next - y);
        y = next;
        time += step;
    }
    ASSERT_GT(crossing, 0);
    EXPECT_NEAR(crossing_time(model, ramp * pico, 0.5, "ramp") / pico, crossing, 1e-3);

    // A single pole at b1 misses it by more than a picosecond
    EXPECT_GT(std::abs(crossing_time(TwoPole{50 * pico, 0}, ramp * pico, 0.5, "single") / pico - crossing), 1);
}

TEST(StageWire, SinglePoleGivesItsClosedForm) {
    // Step: -tau ln(1 - f)
    TwoPole single{50 * pico, 0};
    EXPECT_NEAR(crossing_time(single, 0, 0.45, "step") / pico, 29.891850038, 1e-6);

    // A 20 ps ramp into 50 ps crosses after the ramp: tau ln((tau / T)(e^(T/tau) - 1) / (1 - f))
    EXPECT_NEAR(crossing_time(single, 20 * pico, 0.45, "ramp") / pico, 40.224740052, 1e-6);

    // The one-resistor tree's moments give that pole
    wires::Tree tree = single_tree();
    auto moments = wires::voltage_moments(tree, 2 * femto, 3);
    TwoPole model = two_pole(moments[1][1], moments[2][1], "tree");
    EXPECT_NEAR(model.b1 / pico, 40, 1e-9);
    EXPECT_NEAR(model.b2 / (pico * pico), 0, 1e-6);
}

TEST(StageWire, ComplexOrPositivePolesFail) {
    // m1 = -b1, m2 = b1^2 - b2
    expect_error([] { two_pole(-50 * pico, 2500 * pico * pico - 700 * pico * pico, "complex"); },
                 {"complex", "complex poles"});
    expect_error([] { two_pole(-50 * pico, 2600 * pico * pico, "positive"); }, {"positive", "positive pole"});
    expect_error([] { two_pole(10 * pico, 0, "sign"); }, {"sign", "no delay"});

    // Just inside the real-pole bound: b2 = b1^2 / 4 is a double pole
    TwoPole double_pole = two_pole(-50 * pico, 2500 * pico * pico - 625 * pico * pico, "double");
    double t = crossing_time(double_pole, 0, 0.5, "double");
    double p = 25 * pico;
    EXPECT_NEAR(1 - (1 + t / p) * std::exp(-t / p), 0.5, 1e-9);
}

// ----------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------

TEST(StageCases, SlewsOfEachSet) {
    std::vector<double> index{0.01, 0.02, 0.05, 0.1, 0.2};
    EXPECT_EQ(case_slews(index, "ci"), std::vector<double>{0.01});
    EXPECT_EQ(case_slews(index, "full"), (std::vector<double>{0.01, 0.05}));
    EXPECT_EQ(case_slews({0.01, 0.02, 0.05, 0.1}, "full"), (std::vector<double>{0.01, 0.02}));
    expect_error([&] { case_slews(index, "most"); }, {"most"});
    expect_error([] { case_slews({}, "ci"); }, {"empty"});
}

TEST(StageCases, SlowestArcInBothOrders) {
    CaseLibrary library = case_library();
    for (const char* cell : {"slow_first", "slow_second"}) {
        CornerStages stages = corner_stages(library.header);
        plan_cell(stages, library.library(), cell, {single_tree()}, "ci");
        ASSERT_EQ(stages.cases.size(), 2u) << cell;
        for (const auto& item : stages.cases) {
            EXPECT_EQ(item.pin, std::string(cell) == "slow_first" ? "A" : "B") << cell;
            ASSERT_EQ(item.ties.size(), 1u);
            EXPECT_EQ(item.ties.front().second, 1) << cell;
            EXPECT_EQ(item.input_edge, item.output_edge == Edge::rise ? Edge::fall : Edge::rise);
        }
    }
}

TEST(StageCases, LoadJustPastMaxCapacitanceIsNotBuilt) {
    // Total 50 fF against max_capacitance 0.05 pF just above and just below
    std::string text = read_text(cases / "thresholds.lib");
    for (const auto& [limit, built] : {std::pair{"0.05000001", true}, std::pair{"0.04999999", false}}) {
        std::string changed = text;
        for (std::size_t at = changed.find("max_capacitance : 0.5"); at != std::string::npos;
             at = changed.find("max_capacitance : 0.5", at))
            changed.replace(at, 21, std::string("max_capacitance : ") + limit);
        CaseLibrary library = case_library(changed);
        CornerStages stages = corner_stages(library.header);
        plan_cell(stages, library.library(), "case_inv", {single_tree()}, "ci");
        EXPECT_EQ(stages.cases.size(), built ? 2u : 0u) << limit;
        EXPECT_EQ(stages.skipped.size(), built ? 0u : 2u) << limit;
        if (!built) {
            EXPECT_NEAR(stages.skipped.front().total / femto, 50, 1e-9);
        }
    }
}

TEST(StageCases, MissingCellOrTableFails) {
    CaseLibrary library = case_library();
    CornerStages stages = corner_stages(library.header);
    expect_error([&] { plan_cell(stages, library.library(), "nocell", {single_tree()}, "ci"); }, {"nocell"});

    // A timing group without its fall tables
    std::string text = read_text(cases / "thresholds.lib");
    std::size_t at = text.find("cell_fall (stage_2x2)", text.find("cell (case_inv)"));
    std::size_t end = text.find("        }\n", text.find("fall_transition", at)) + 10;
    std::string changed = text.substr(0, at) + text.substr(end);
    CaseLibrary broken = case_library(changed);
    CornerStages other = corner_stages(broken.header);
    expect_error([&] { plan_cell(other, broken.library(), "case_inv", {single_tree()}, "ci"); },
                 {"case_inv", "no fall tables"});
}

TEST(StageCases, LeftOutCaseIsBuiltWithItsReason) {
    CaseLibrary library = case_library();
    CornerStages stages = corner_stages(library.header);
    wires::Tree other = single_tree();
    other.name = "met1_400_case_inv";
    std::vector<LeftCase> left{{"case_inv", "met1_100", "misses by its receiver term"},
                               {"slow_first", "met1_400", "another driver"}};
    plan_cell(stages, library.library(), "case_inv", {single_tree(), other}, "ci", left);

    // Both edges into both wires, the met1_100 ones with the reason
    ASSERT_EQ(stages.cases.size(), 4u);
    for (const auto& item : stages.cases)
        EXPECT_EQ(item.left_out, item.tree == "met1_100_case_inv" ? "misses by its receiver term" : "") << item.tree;
}

TEST(StageCases, KitListsItsLeftOutCases) {
    CellList sg13g2 = load_cells(source_dir / "kits", "sg13g2");
    ASSERT_EQ(sg13g2.stages_left_out.size(), 4u);
    EXPECT_EQ(sg13g2.stages_left_out[0].drivers, std::vector<std::string>{"inv_1"});
    EXPECT_EQ(sg13g2.stages_left_out[0].wires.size(), 4u);
    EXPECT_EQ(load_cells(source_dir / "kits", "sky130").stages_left_out.size(), 2u);
}

TEST(StageCases, MissingMaxCapacitanceFails) {
    std::string text = read_text(cases / "thresholds.lib");
    std::size_t at = text.find("max_capacitance : 0.5 ;", text.find("cell (case_inv)"));
    text.erase(at, std::string("max_capacitance : 0.5 ;").size());
    CaseLibrary library = case_library(text);
    CornerStages stages = corner_stages(library.header);
    expect_error([&] { plan_cell(stages, library.library(), "case_inv", {single_tree()}, "ci"); },
                 {"case_inv", "no max_capacitance"});
}
