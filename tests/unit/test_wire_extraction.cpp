// ======================================================================
// test_wire_extraction.cpp  tests of the wire tree from Magic's files
// ======================================================================
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit/error.h"
#include "support.h"
#include "wires/extraction.h"
#include "wires/tree.h"

namespace {

namespace fs = std::filesystem;
using namespace ileff::wires;
using ileff::test::expect_error;

const fs::path cases = fs::path(ILEFF_SOURCE_DIR) / "tests/cases/wires";
constexpr int pieces = 16;

WireFacts facts(const std::string& layer) {
    bool sky130 = layer.rfind("met", 0) == 0;
    std::string cell = sky130 ? "sky130_fd_sc_hd__inv_1" : "sg13g2_inv_1";
    WireFacts out;
    out.name = layer + "_100_inv_1";
    out.layer = layer;
    out.length = 100e-6;
    out.pieces = pieces;
    out.driver_cell = out.receiver_cell = cell;
    out.driver_pin = "Y";
    out.receiver_pin = "A";
    return out;
}

fs::path flat(const std::string& name) {
    return cases / (name + "_flat.res.ext");
}

fs::path wire(const std::string& name) {
    return cases / (name + "_wire.ext");
}

// ----------------------------------------------------------------------
// Independent readings of the files
// ----------------------------------------------------------------------

// Resistors touching a label
std::multimap<std::pair<std::string, std::string>, double> label_resistors(const fs::path& file) {
    std::multimap<std::pair<std::string, std::string>, double> out;
    std::regex line(R"re(^resist "([^"]+)" "([^"]+)" (\S+)$)re");
    std::regex label("wire_([0-9]+)");
    std::istringstream lines(ileff::test::read_text(file));
    for (std::string text; std::getline(lines, text);) {
        std::smatch match;
        if (!std::regex_match(text, match, line)) continue;
        std::string from = match[1], to = match[2];
        if (!std::regex_match(from, label) && !std::regex_match(to, label)) continue;
        out.emplace(std::make_pair(from, to), std::stod(match[3]));
    }
    return out;
}

// Sole resistor, else NaN
double between(const std::multimap<std::pair<std::string, std::string>, double>& resistors, const std::string& a,
               const std::string& b) {
    std::vector<double> found;
    for (const auto& [names, ohms] : resistors)
        if ((names.first == a && names.second == b) || (names.first == b && names.second == a)) found.push_back(ohms);
    return found.size() == 1 ? found.front() : std::nan("");
}

// Wire-only node capacitance, F
double node_capacitance(const fs::path& file) {
    std::string text = ileff::test::read_text(file);
    std::smatch scale, node;
    EXPECT_TRUE(std::regex_search(text, scale, std::regex(R"(\nscale (\S+) (\S+) (\S+)\n)"))) << file;
    EXPECT_TRUE(std::regex_search(text, node, std::regex(R"re(\nnode "[^"]+" (\S+) (\S+) )re"))) << file;
    if (scale.empty() || node.empty()) return std::nan("");
    return std::stod(node[2]) * std::stod(scale[2]) * 1e-18;
}

int index_of(const Tree& tree, const std::string& node) {
    for (std::size_t index = 0; index < tree.nodes.size(); ++index)
        if (tree.nodes[index] == node) return static_cast<int>(index);
    ADD_FAILURE() << "no node " << node << " in " << tree.name;
    return -1;
}

// Tree resistor by node names
double tree_resistor(const Tree& tree, const std::string& a, const std::string& b) {
    int from = index_of(tree, a), to = index_of(tree, b);
    for (const Resistor& resistor : tree.resistors)
        if ((resistor.from == from && resistor.to == to) || (resistor.from == to && resistor.to == from))
            return resistor.ohms;
    return std::nan("");
}

// ----------------------------------------------------------------------
// Committed samples
// ----------------------------------------------------------------------

class WireSample : public testing::TestWithParam<std::string> {};

TEST_P(WireSample, TreeMatchesFiles) {
    std::string layer = GetParam();
    std::string name = layer + "_100_inv_1";
    Tree tree = read_extraction(facts(layer), flat(name), wire(name));
    auto resistors = label_resistors(flat(name));

    // Wire facts
    EXPECT_EQ(tree.name, name);
    EXPECT_EQ(tree.layer, layer);
    EXPECT_DOUBLE_EQ(tree.length, 100e-6);
    EXPECT_EQ(tree.driver_pin, "Y");
    EXPECT_EQ(tree.receiver_pin, "A");

    // Pins, labels, one-resistor stacks
    ASSERT_EQ(tree.nodes.size(), static_cast<std::size_t>(pieces + 3));
    ASSERT_EQ(tree.resistors.size(), static_cast<std::size_t>(pieces + 2));
    EXPECT_EQ(tree.nodes.front(), "Y");
    EXPECT_EQ(tree.nodes.back(), "A");
    for (int label = 0; label <= pieces; ++label) EXPECT_EQ(tree.nodes[label + 1], fmt::format("wire_{}", label));

    // Pieces as in the file
    for (int piece = 0; piece < pieces; ++piece) {
        std::string from = fmt::format("wire_{}", piece), to = fmt::format("wire_{}", piece + 1);
        double expected = between(resistors, from, to);
        ASSERT_FALSE(std::isnan(expected)) << name << " piece " << piece;
        EXPECT_DOUBLE_EQ(tree_resistor(tree, from, to), expected) << name << " piece " << piece;
    }

    // Path resistance, pieces plus stacks
    double sum = 0;
    for (const auto& item : resistors) sum += item.second;
    EXPECT_NEAR(path_resistance(tree), sum, 1e-9 * sum) << name;

    // Wire capacitance spread by length
    double total = node_capacitance(wire(name));
    EXPECT_NEAR(tree.wire_cap(), total, 1e-12 * total) << name;
    EXPECT_EQ(tree.caps.front(), 0);
    EXPECT_EQ(tree.caps.back(), 0);
    EXPECT_NEAR(tree.caps[1], total / pieces / 2, 1e-12 * total);
    EXPECT_NEAR(tree.caps[pieces + 1], total / pieces / 2, 1e-12 * total);
    for (int label = 1; label < pieces; ++label)
        EXPECT_NEAR(tree.caps[label + 1], total / pieces, 1e-12 * total) << name << " wire_" << label;
}

INSTANTIATE_TEST_SUITE_P(Samples, WireSample, testing::Values("met1", "met2", "Metal2", "Metal3"));

TEST(WireExtraction, Met1Values) {
    Tree tree = read_extraction(facts("met1"), flat("met1_100_inv_1"), wire("met1_100_inv_1"));

    // Values of the committed file
    EXPECT_DOUBLE_EQ(tree_resistor(tree, "Y", "wire_0"), 9.3);
    EXPECT_DOUBLE_EQ(tree_resistor(tree, "wire_16", "A"), 9.3);
    EXPECT_DOUBLE_EQ(tree_resistor(tree, "wire_0", "wire_1"), 5.51339);
    EXPECT_DOUBLE_EQ(tree_resistor(tree, "wire_15", "wire_16"), 5.51339);
    for (int piece = 1; piece < pieces - 1; ++piece)
        EXPECT_DOUBLE_EQ(tree_resistor(tree, fmt::format("wire_{}", piece), fmt::format("wire_{}", piece + 1)),
                         5.58036);
    EXPECT_NEAR(path_resistance(tree), 2 * 9.3 + 2 * 5.51339 + 14 * 5.58036, 1e-9);
    EXPECT_NEAR(tree.wire_cap(), 8593.44e-18, 1e-27);
}

TEST(WireExtraction, UnequalPieces) {
    // wire_8 is moved 1250 units toward wire_7, so pieces 7 and 8 are 250 and
    // 2250 units of 20000 against 1250 for the others.
    Tree tree = read_extraction(facts("met1"), cases / "case_unequal_flat.res.ext", wire("met1_100_inv_1"));
    double total = 8593.44e-18;
    auto share = [&](double units) { return total * units / 20000 / 2; };
    EXPECT_NEAR(tree.caps[index_of(tree, "wire_6")], share(1250 + 1250), 1e-12 * total);
    EXPECT_NEAR(tree.caps[index_of(tree, "wire_7")], share(1250 + 250), 1e-12 * total);
    EXPECT_NEAR(tree.caps[index_of(tree, "wire_8")], share(250 + 2250), 1e-12 * total);
    EXPECT_NEAR(tree.caps[index_of(tree, "wire_9")], share(2250 + 1250), 1e-12 * total);
    EXPECT_NEAR(tree.wire_cap(), total, 1e-12 * total);
}

TEST(WireExtraction, ChainedViaStack) {
    // wire_0 reaches wire_0.n0 through wire_0.v1, both at wire_0's place
    Tree tree = read_extraction(facts("met1"), cases / "case_chain_flat.res.ext", wire("met1_100_inv_1"));
    ASSERT_EQ(tree.nodes.size(), static_cast<std::size_t>(pieces + 4));
    EXPECT_EQ(tree.nodes[0], "Y");
    EXPECT_EQ(tree.nodes[1], "wire_0.v1");
    EXPECT_EQ(tree.nodes[2], "wire_0");
    EXPECT_DOUBLE_EQ(tree_resistor(tree, "Y", "wire_0.v1"), 4.1);
    EXPECT_DOUBLE_EQ(tree_resistor(tree, "wire_0.v1", "wire_0"), 5.2);
    EXPECT_EQ(tree.caps[1], 0);
    EXPECT_NEAR(path_resistance(tree), 4.1 + 5.2 + 9.3 + 2 * 5.51339 + 14 * 5.58036, 1e-9);
}

// ----------------------------------------------------------------------
// Refused files
// ----------------------------------------------------------------------

TEST(WireExtraction, MissingLabel) {
    fs::path file = cases / "case_missing_label_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string(), "wire_7", "no rnode"});
}

TEST(WireExtraction, MissingPiece) {
    fs::path file = cases / "case_missing_piece_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string(), "piece 7 does not connect wire_7 to wire_8"});
}

TEST(WireExtraction, GarbledLine) {
    fs::path file = cases / "case_garbled_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string() + ":80:", "5.58O36", "not a number"});
    file = cases / "case_garbled_wire.ext";
    expect_error([&] { read_extraction(facts("met1"), flat("met1_100_inv_1"), file); },
                 {file.string() + ":7:", "85x3.44"});
}

TEST(WireExtraction, NegativeResistance) {
    fs::path file = cases / "case_negative_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string() + ":80:", "not positive"});
}

TEST(WireExtraction, EmptyAndMissingFiles) {
    fs::path empty = cases / "case_empty.ext";
    expect_error([&] { read_extraction(facts("met1"), empty, wire("met1_100_inv_1")); }, {empty.string(), "empty"});
    expect_error([&] { read_extraction(facts("met1"), flat("met1_100_inv_1"), empty); }, {empty.string(), "empty"});
    fs::path absent = cases / "case_absent_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), absent, wire("met1_100_inv_1")); },
                 {absent.string(), "cannot read"});
}

TEST(WireExtraction, TwoWireNodes) {
    fs::path file = cases / "case_two_nodes_wire.ext";
    expect_error([&] { read_extraction(facts("met1"), flat("met1_100_inv_1"), file); },
                 {file.string(), "2 node lines"});
}

TEST(WireExtraction, NoDriverVia) {
    fs::path file = cases / "case_no_driver_via_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string(), "wire_0", "driver pin"});
}

TEST(WireExtraction, NoReceiverVia) {
    fs::path file = cases / "case_no_receiver_via_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string(), "wire_16", "receiver pin"});
}

TEST(WireExtraction, BranchOffInnerLabel) {
    fs::path file = cases / "case_branch_flat.res.ext";
    expect_error([&] { read_extraction(facts("met1"), file, wire("met1_100_inv_1")); },
                 {file.string() + ":", "wire_5", "neither a piece nor a via stack"});
}

TEST(WireExtraction, PieceCountOfFacts) {
    // Fewer pieces, wire_16 beyond
    WireFacts fewer = facts("met1");
    fewer.pieces = 15;
    expect_error([&] { read_extraction(fewer, flat("met1_100_inv_1"), wire("met1_100_inv_1")); },
                 {flat("met1_100_inv_1").string(), "wire_16"});

    // More pieces, wire_17 missing
    WireFacts more = facts("met1");
    more.pieces = 17;
    expect_error([&] { read_extraction(more, flat("met1_100_inv_1"), wire("met1_100_inv_1")); },
                 {flat("met1_100_inv_1").string(), "wire_17"});
}

}  // namespace
