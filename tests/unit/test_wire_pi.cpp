// ======================================================================
// test_wire_pi.cpp  tests of RC tree moments and pi models
// ======================================================================
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit/error.h"
#include "support.h"
#include "wires/pi.h"
#include "wires/tree.h"

namespace {

using namespace ileff::wires;
using ileff::test::expect_error;

constexpr double femto = 1e-15;

// Relative agreement
void expect_relative(double value, double expected, double bound, const std::string& what) {
    EXPECT_LE(std::abs(value / expected - 1), bound) << what << ": " << value << " against " << expected;
}

Tree make_tree(const std::string& name, std::vector<std::string> nodes, std::vector<double> caps,
               std::vector<Resistor> resistors) {
    Tree tree;
    tree.name = name;
    tree.layer = "met1";
    tree.length = 1e-4;
    tree.nodes = std::move(nodes);
    tree.caps = std::move(caps);
    tree.resistors = std::move(resistors);
    return tree;
}

// Driver pin Y, receiver pin A and a side branch off node a:
//   Y (0.5 fF) -100- a (1 fF) -200- side (2 fF)
//                      a      -300- A (3 fF)
Tree branch_tree() {
    return make_tree("branch", {"Y", "a", "side", "A"}, {0.5 * femto, 1 * femto, 2 * femto, 3 * femto},
                     {{0, 1, 100}, {1, 2, 200}, {1, 3, 300}});
}

// Uniform line of equal pieces
Tree uniform_line(int pieces, double resistance, double capacitance) {
    Tree tree;
    tree.name = "uniform";
    tree.length = 1e-3;
    for (int node = 0; node <= pieces; ++node) {
        tree.nodes.push_back(fmt::format("n{}", node));
        tree.caps.push_back(0);
    }
    for (int piece = 0; piece < pieces; ++piece) {
        tree.resistors.push_back({piece, piece + 1, resistance / pieces});
        tree.caps[piece] += capacitance / pieces / 2;
        tree.caps[piece + 1] += capacitance / pieces / 2;
    }
    return tree;
}

// ----------------------------------------------------------------------
// Admittance moments
// ----------------------------------------------------------------------

TEST(WireMoments, SingleResistorAndCapacitor) {
    // One RC by hand
    double r = 250, c = 7 * femto;
    Tree tree = make_tree("single", {"Y", "A"}, {0, c}, {{0, 1, r}});
    Moments moments = admittance_moments(tree, 0);
    expect_relative(moments.y1, c, 1e-12, "y1");
    expect_relative(moments.y2, -r * c * c, 1e-12, "y2");
    expect_relative(moments.y3, r * r * c * c * c, 1e-12, "y3");

    // With nothing at the driver pin, C_near is zero and refused.
    expect_error([&] { pi_model(moments, "single_wire"); }, {"single_wire", "C_near"});
}

TEST(WireMoments, BranchAgainstHand) {
    // By hand, in ohm and fF:
    //   y1 = 0.5 + 1 + 2 + 3 = 6.5
    //   first moments: v_a = -100 x 6 = -600, v_side = -600 - 200 x 2 = -1000,
    //   v_A = -600 - 300 x 3 = -1500
    //   y2 = 1 x -600 + 2 x -1000 + 3 x -1500 = -7100
    //   second moments: sums of C v below a, side, A: -7100, -2000, -4500, so
    //   v_a = 710000, v_side = 710000 + 400000 = 1110000,
    //   v_A = 710000 + 1350000 = 2060000
    //   y3 = 710000 + 2 x 1110000 + 3 x 2060000 = 9110000
    Moments moments = admittance_moments(branch_tree(), 0);
    expect_relative(moments.y1, 6.5e-15, 1e-12, "y1");
    expect_relative(moments.y2, -7100e-30, 1e-12, "y2");
    expect_relative(moments.y3, 9110000e-45, 1e-12, "y3");

    // Receiver path skips the branch
    EXPECT_NEAR(path_resistance(branch_tree()), 400, 1e-9);

    // Between inner nodes, in both directions
    EXPECT_NEAR(path_resistance(branch_tree(), 2, 3), 500, 1e-9);
    EXPECT_NEAR(path_resistance(branch_tree(), 3, 2), 500, 1e-9);
    ileff::test::expect_error([] { path_resistance(branch_tree(), 0, 4); }, {"branch", "no node"});
}

TEST(WireMoments, ReceiverLoad) {
    // Load adds to y1
    double load = 4 * femto;
    Tree tree = branch_tree();
    Moments bare = admittance_moments(tree, 0);
    Moments loaded = admittance_moments(tree, load);
    EXPECT_NEAR(loaded.y1 - bare.y1, load, 1e-12 * loaded.y1);
    EXPECT_NEAR(tree.wire_cap(), bare.y1, 1e-12 * bare.y1);

    // A load behind the wire goes to C_far.
    Pi before = pi_model(bare, "branch");
    Pi after = pi_model(loaded, "branch");
    EXPECT_GT(after.c_far, before.c_far + 0.5 * load);

    // Load adds to C2 alone
    Tree pi_tree = make_tree("pi", {"Y", "A"}, {3 * femto, 7 * femto}, {{0, 1, 250}});
    Pi loaded_pi = pi_model(admittance_moments(pi_tree, load), "pi");
    expect_relative(loaded_pi.c_near, 3 * femto, 1e-9, "C1");
    expect_relative(loaded_pi.r, 250, 1e-9, "R");
    expect_relative(loaded_pi.c_far, 11 * femto, 1e-9, "C2");

    // Load out of range
    expect_error([&] { admittance_moments(tree, -1 * femto); }, {"branch", "load"});
    expect_error([&] { admittance_moments(tree, std::nan("")); }, {"branch", "load"});
}

// ----------------------------------------------------------------------
// Pi models
// ----------------------------------------------------------------------

TEST(WirePi, PiReturnsItself) {
    double c1 = 3 * femto, r = 250, c2 = 7 * femto;
    Tree tree = make_tree("pi", {"Y", "A"}, {c1, c2}, {{0, 1, r}});
    Pi pi = pi_model(admittance_moments(tree, 0), "pi");
    expect_relative(pi.c_near, c1, 1e-9, "C1");
    expect_relative(pi.r, r, 1e-9, "R");
    expect_relative(pi.c_far, c2, 1e-9, "C2");
}

TEST(WirePi, UniformLine) {
    double resistance = 1000, capacitance = 200 * femto;
    Pi pi = pi_model(admittance_moments(uniform_line(1000, resistance, capacitance), 0), "uniform");
    expect_relative(pi.c_near / capacitance, 1.0 / 6, 1e-3, "C1/C");
    expect_relative(pi.r / resistance, 12.0 / 25, 1e-3, "R/Rtotal");
    expect_relative(pi.c_far / capacitance, 5.0 / 6, 1e-3, "C2/C");
}

TEST(WirePi, RefusedMoments) {
    // Positive y2, negative R
    expect_error([] { pi_model({6.5e-15, 7100e-30, 9110000e-45}, "met1_25_inv_1"); }, {"met1_25_inv_1", "R"});

    // Zero y3, infinite C_far
    expect_error([] { pi_model({6.5e-15, -7100e-30, 0}, "met1_25_inv_1"); }, {"met1_25_inv_1"});

    // C_far above y1, negative C_near
    expect_error([] { pi_model({1e-15, -7100e-30, 9110000e-45}, "met1_25_inv_1"); },
                 {"met1_25_inv_1", "C_near"});

    // NaN moment
    expect_error([] { pi_model({std::nan(""), -7100e-30, 9110000e-45}, "met1_25_inv_1"); }, {"met1_25_inv_1"});
}

// Moments of a pi whose C_near is the given fraction of C_far (8 fF behind 250 ohm)
Moments pi_with_near(double fraction) {
    double r = 250, c = 8 * femto;
    return {c * (1 + fraction), -r * c * c, r * r * c * c * c};
}

TEST(WirePi, NearCapacitanceJustAboveTheFloorPasses) {
    Pi pi = pi_model(pi_with_near(1.01e-9), "met1_100_inv_1");
    expect_relative(pi.c_near, 1.01e-9 * 8 * femto, 1e-5, "C1");
    expect_relative(pi.r, 250, 1e-9, "R");
    expect_relative(pi.c_far, 8 * femto, 1e-9, "C2");
}

TEST(WirePi, NearCapacitanceJustBelowTheFloorThrows) {
    expect_error([] { pi_model(pi_with_near(0.99e-9), "met1_100_inv_1"); },
                 {"wire met1_100_inv_1: pi model has C_near 7.92", "e-24 F, not positive"});
}

// ----------------------------------------------------------------------
// Tree checks
// ----------------------------------------------------------------------

TEST(WireTreeCheck, AcceptsBranch) {
    EXPECT_NO_THROW(check_tree(branch_tree()));
}

TEST(WireTreeCheck, Loop) {
    Tree tree = branch_tree();
    tree.resistors.push_back({2, 3, 50});
    expect_error([&] { check_tree(tree); }, {"branch", "loop"});
    expect_error([&] { admittance_moments(tree, 0); }, {"branch", "loop"});
}

TEST(WireTreeCheck, DisconnectedNode) {
    Tree tree = branch_tree();
    tree.resistors.erase(tree.resistors.begin() + 1);
    expect_error([&] { check_tree(tree); }, {"branch", "side", "not connected"});
}

TEST(WireTreeCheck, NegativeCapacitance) {
    Tree tree = branch_tree();
    tree.caps[2] = -1e-18;
    expect_error([&] { check_tree(tree); }, {"branch", "side", "capacitance"});
}

TEST(WireTreeCheck, ZeroResistance) {
    Tree tree = branch_tree();
    tree.resistors[2].ohms = 0;
    expect_error([&] { check_tree(tree); }, {"branch", "resistor 2"});
}

TEST(WireTreeCheck, CapacitanceCount) {
    Tree tree = branch_tree();
    tree.caps.pop_back();
    expect_error([&] { check_tree(tree); }, {"branch", "3 capacitances for 4 nodes"});
    tree = branch_tree();
    tree.caps.push_back(0);
    expect_error([&] { check_tree(tree); }, {"branch", "5 capacitances for 4 nodes"});
}

TEST(WireTreeCheck, NotFinite) {
    Tree tree = branch_tree();
    tree.caps[1] = std::nan("");
    expect_error([&] { check_tree(tree); }, {"branch", "capacitance"});
    tree = branch_tree();
    tree.resistors[0].ohms = std::nan("");
    expect_error([&] { check_tree(tree); }, {"branch", "resistor 0"});
    tree = branch_tree();
    tree.resistors[0].ohms = std::numeric_limits<double>::infinity();
    expect_error([&] { check_tree(tree); }, {"branch", "resistor 0"});
    tree = branch_tree();
    tree.length = std::nan("");
    expect_error([&] { check_tree(tree); }, {"branch", "length"});
}

TEST(WireTreeCheck, OtherRefusals) {
    // Self resistor
    Tree tree = branch_tree();
    tree.resistors[1].to = 1;
    expect_error([&] { check_tree(tree); }, {"branch", "itself"});

    // Index outside the nodes
    tree = branch_tree();
    tree.resistors[1].to = 4;
    expect_error([&] { check_tree(tree); }, {"branch", "outside"});

    // Repeated name, single node
    tree = branch_tree();
    tree.nodes[2] = "a";
    expect_error([&] { check_tree(tree); }, {"branch", "'a'"});
    tree = make_tree("lonely", {"Y"}, {0}, {});
    expect_error([&] { check_tree(tree); }, {"lonely", "at least 2"});
}

}  // namespace
