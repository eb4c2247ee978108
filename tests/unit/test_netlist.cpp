// ======================================================================
// test_netlist.cpp  tests of the SPICE subcircuit reader
// ======================================================================
#include "spice/netlist.h"

#include "kit/error.h"

#include <gtest/gtest.h>

#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <string>

namespace ileff::spice {
namespace {

using test::expect_error;

std::filesystem::path pdk_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    return root ? std::filesystem::path(root) / relative : std::filesystem::path();
}

// ----------------------------------------------------------------------
// Kit netlists
// ----------------------------------------------------------------------

TEST(NetlistKit, Sky130O21aiGeometryAndPorts) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the sky130A netlist cannot be found";

    Netlist netlist = Netlist::read(pdk_file("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"));
    const Subckt& cell = netlist.subckt("sky130_fd_sc_hd__o21ai_2");

    // Ports in order
    std::vector<std::string> ports{"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
    EXPECT_EQ(cell.ports, ports);

    // Device model, nodes and size
    const Device& device = cell.device("X1");
    EXPECT_EQ(device.model, "sky130_fd_pr__nfet_01v8");
    std::vector<std::string> nodes{"VGND", "A2", "a_29_47#", "VNB"};
    EXPECT_EQ(device.nodes, nodes);
    EXPECT_NEAR(width_m(device, 1e-6), 6.5e-7, 1e-18);
    EXPECT_NEAR(length_m(device, 1e-6), 1.5e-7, 1e-18);
}

TEST(NetlistKit, Sg13g2InverterGeometryAndPorts) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the ihp-sg13g2 netlist cannot be found";

    Netlist netlist = Netlist::read(pdk_file("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"));
    const Subckt& cell = netlist.subckt("sg13g2_inv_1");

    // Ports in order
    std::vector<std::string> ports{"Y", "A", "VDD", "VSS"};
    EXPECT_EQ(cell.ports, ports);

    // Device model and size
    const Device& device = cell.device("XN0");
    EXPECT_EQ(device.model, "sg13_lv_nmos");
    EXPECT_NEAR(width_m(device, 1.0), 7.4e-7, 1e-18);
    EXPECT_NEAR(length_m(device, 1.0), 1.3e-7, 1e-18);
    EXPECT_DOUBLE_EQ(device.params.at("ng"), 1.0);
}

TEST(NetlistKit, Sky130ContinuedPortList) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the sky130A netlist cannot be found";

    Netlist netlist = Netlist::read(pdk_file("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"));
    const Subckt& cell = netlist.subckt("sky130_fd_sc_hd__sdfbbn_1");
    ASSERT_EQ(cell.ports.size(), 12u);
    EXPECT_EQ(cell.ports[10], "Q");
    EXPECT_EQ(cell.ports[11], "Q_N");
}

TEST(NetlistKit, MissingCellNamesCellAndFile) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the ihp-sg13g2 netlist cannot be found";

    Netlist netlist = Netlist::read(pdk_file("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"));
    EXPECT_FALSE(netlist.has("sg13g2_inv_99"));
    expect_error([&] { netlist.subckt("sg13g2_inv_99"); }, {"sg13g2_inv_99", "sg13g2_stdcell.spice"});
}

// ----------------------------------------------------------------------
// Syntax
// ----------------------------------------------------------------------

TEST(NetlistText, ContinuationLinesAreJoined) {
    std::string text =
        ".subckt cell A B\n"
        "+ VDD VSS\n"
        "X1 A\n"
        "* comment between a line and its continuation\n"
        "+ B VSS VSS nch\n"
        "+ w=1u l=0.15u\n"
        ".ends cell\n";
    Netlist netlist = Netlist::parse(text, "join.sp");
    const Subckt& cell = netlist.subckt("cell");

    std::vector<std::string> ports{"A", "B", "VDD", "VSS"};
    EXPECT_EQ(cell.ports, ports);
    const Device& device = cell.device("X1");
    std::vector<std::string> nodes{"A", "B", "VSS", "VSS"};
    EXPECT_EQ(device.nodes, nodes);
    EXPECT_EQ(device.model, "nch");
    EXPECT_DOUBLE_EQ(device.params.at("w"), 1e-6);
    EXPECT_DOUBLE_EQ(device.params.at("l"), 0.15e-6);
}

TEST(NetlistText, CommentsAndBlankLinesAreDropped) {
    std::string text =
        "* library header\n"
        "\n"
        "   * indented comment\n"
        ".SUBCKT Cell A Y VDD VSS $ trailing dollar comment\n"
        "\n"
        "XP Y A VDD VDD pch W=2u L=1u ; trailing semicolon comment\n"
        "XN Y A VSS VSS nch w=1u l=1u $ note w=9u\n"
        ".ENDS\n";
    Netlist netlist = Netlist::parse(text, "comments.sp");

    // Name keeps its case
    ASSERT_TRUE(netlist.has("Cell"));
    EXPECT_FALSE(netlist.has("cell"));

    // Comments out of ports, values
    const Subckt& cell = netlist.subckt("Cell");
    std::vector<std::string> ports{"A", "Y", "VDD", "VSS"};
    EXPECT_EQ(cell.ports, ports);
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_DOUBLE_EQ(cell.device("XP").params.at("w"), 2e-6);
    EXPECT_DOUBLE_EQ(cell.device("XN").params.at("w"), 1e-6);
    EXPECT_EQ(cell.device("XN").params.size(), 2u);
}

TEST(NetlistText, NamesKeepTheirCaseAndKeysAreLowered) {
    Netlist netlist = Netlist::parse(".subckt MyCell In Out\nXa In Out Sub W=3 NF=2\n.ends\n", "case.sp");
    const Device& device = netlist.subckt("MyCell").device("Xa");
    EXPECT_EQ(device.model, "Sub");
    EXPECT_DOUBLE_EQ(device.params.at("w"), 3.0);
    EXPECT_DOUBLE_EQ(device.params.at("nf"), 2.0);
    expect_error([&] { netlist.subckt("MyCell").device("XA"); }, {"MyCell", "XA"});
}

TEST(NetlistText, SubcircuitParametersEndThePortList) {
    std::string text =
        ".subckt a P Q wn=1u\nX1 P Q s\n.ends\n"
        ".subckt b P Q params: wn=1u\nX1 P Q s\n.ends\n";
    Netlist netlist = Netlist::parse(text, "params.sp");
    std::vector<std::string> ports{"P", "Q"};
    EXPECT_EQ(netlist.subckt("a").ports, ports);
    EXPECT_EQ(netlist.subckt("b").ports, ports);
}

TEST(NetlistText, InstanceWithoutParametersTakesLastFieldAsModel) {
    Netlist netlist = Netlist::parse(".subckt top A Y\nXinv A Y VDD VSS inv_1\n.ends\n", "top.sp");
    const Device& device = netlist.subckt("top").device("Xinv");
    EXPECT_EQ(device.model, "inv_1");
    EXPECT_EQ(device.nodes.size(), 4u);
    EXPECT_TRUE(device.params.empty());
}

TEST(NetlistText, MosLineHasModel) {
    Netlist netlist = Netlist::parse(".subckt c D G S B\nM1 D G S B nmos_a w=0.5u l=0.15u m=2\n.ends\n", "m.sp");
    const Device& device = netlist.subckt("c").device("M1");
    EXPECT_EQ(device.model, "nmos_a");
    EXPECT_EQ(device.nodes.size(), 4u);
    EXPECT_DOUBLE_EQ(device.params.at("m"), 2.0);
}

TEST(NetlistText, OtherElementsKeepEveryFieldAsNode) {
    Netlist netlist = Netlist::parse(".subckt c A B\nC1 A B 1.5f\nR1 A B 2k tc1=0\n.ends\n", "rc.sp");
    const Subckt& cell = netlist.subckt("c");
    std::vector<std::string> fields{"A", "B", "1.5f"};
    EXPECT_EQ(cell.device("C1").nodes, fields);
    EXPECT_TRUE(cell.device("C1").model.empty());
    EXPECT_DOUBLE_EQ(cell.device("R1").params.at("tc1"), 0.0);
}

TEST(NetlistText, ExpressionValuesStayOutOfParams) {
    std::string text =
        ".subckt c A B\n"
        "X1 A B A B nch w={wn * 2} l='ln' nf=\"2\" m=1\n"
        ".ends\n";
    Netlist netlist = Netlist::parse(text, "expr.sp");
    const Device& device = netlist.subckt("c").device("X1");
    EXPECT_EQ(device.params.count("w"), 0u);
    EXPECT_EQ(device.params.count("l"), 0u);
    EXPECT_EQ(device.params.count("nf"), 0u);
    EXPECT_DOUBLE_EQ(device.params.at("m"), 1.0);
    EXPECT_EQ(device.model, "nch");
    expect_error([&] { width_m(device, 1e-6); }, {"X1", "w"});
}

TEST(NetlistText, BlanksAroundEqualsSign) {
    Netlist netlist = Netlist::parse(".subckt c A B\nX1 A B A B nch w = 2u l =1u\n.ends\n", "eq.sp");
    const Device& device = netlist.subckt("c").device("X1");
    EXPECT_DOUBLE_EQ(device.params.at("w"), 2e-6);
    EXPECT_DOUBLE_EQ(device.params.at("l"), 1e-6);
}

TEST(NetlistText, LinesOutsideSubcircuitsAreIgnored) {
    std::string text =
        "title line\n"
        ".param wn=1u\n"
        "V1 a 0 1.8\n"
        ".control\n"
        "echo \"it's fine\n"
        ".endc\n"
        ".subckt c A\nX1 A A A A nch w=1u l=1u\n.ends\n"
        ".end\n"
        ".subckt after_end A\n";
    Netlist netlist = Netlist::parse(text, "deck.sp");
    EXPECT_TRUE(netlist.has("c"));
    EXPECT_FALSE(netlist.has("after_end"));
}

// ----------------------------------------------------------------------
// Numbers
// ----------------------------------------------------------------------

TEST(ParseNumber, EachScaleSuffix) {
    EXPECT_DOUBLE_EQ(parse_number("2f"), 2e-15);
    EXPECT_DOUBLE_EQ(parse_number("2p"), 2e-12);
    EXPECT_DOUBLE_EQ(parse_number("2n"), 2e-9);
    EXPECT_DOUBLE_EQ(parse_number("2u"), 2e-6);
    EXPECT_DOUBLE_EQ(parse_number("2m"), 2e-3);
    EXPECT_DOUBLE_EQ(parse_number("2k"), 2e3);
    EXPECT_DOUBLE_EQ(parse_number("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(parse_number("2g"), 2e9);
    EXPECT_DOUBLE_EQ(parse_number("2t"), 2e12);
    EXPECT_DOUBLE_EQ(parse_number("2"), 2.0);
}

TEST(ParseNumber, SuffixCaseDoesNotMatter) {
    EXPECT_DOUBLE_EQ(parse_number("2F"), 2e-15);
    EXPECT_DOUBLE_EQ(parse_number("2U"), 2e-6);
    EXPECT_DOUBLE_EQ(parse_number("2M"), 2e-3);
    EXPECT_DOUBLE_EQ(parse_number("2MEG"), 2e6);
    EXPECT_DOUBLE_EQ(parse_number("2Meg"), 2e6);
    EXPECT_DOUBLE_EQ(parse_number("2K"), 2e3);
}

TEST(ParseNumber, KitSpellings) {
    EXPECT_DOUBLE_EQ(parse_number("1e+06u"), 1.0);
    EXPECT_DOUBLE_EQ(parse_number("650000u"), 0.65);
    EXPECT_DOUBLE_EQ(parse_number("740.00n"), 7.4e-7);
    EXPECT_DOUBLE_EQ(parse_number("1.12u"), 1.12e-6);
    EXPECT_DOUBLE_EQ(parse_number("2.516e-13"), 2.516e-13);
    EXPECT_DOUBLE_EQ(parse_number("-1.5E-3"), -1.5e-3);
    EXPECT_DOUBLE_EQ(parse_number(".5"), 0.5);
    EXPECT_DOUBLE_EQ(parse_number("+5."), 5.0);
}

TEST(ParseNumber, UnitLettersAfterSuffixAreIgnored) {
    EXPECT_DOUBLE_EQ(parse_number("3pF"), 3e-12);
    EXPECT_DOUBLE_EQ(parse_number("10nH"), 10e-9);
    EXPECT_DOUBLE_EQ(parse_number("5megohm"), 5e6);
    EXPECT_DOUBLE_EQ(parse_number("1.8V"), 1.8);
    EXPECT_DOUBLE_EQ(parse_number("1mil"), 25.4e-6);
}

TEST(ParseNumber, GarbledNumbersThrow) {
    for (const char* text :
         {"", "u", "abc", "-", ".", "1e", "1e+", "1.2.3", "12u3", "1 u", "1u-", "0x10", "nan", "inf", "1e999"})
        expect_error([&] { parse_number(text); }, {"garbled number", std::string("'") + text + "'"});
}

// ----------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------

TEST(DeviceGeometry, UnitScalesTheParameter) {
    Device device;
    device.name = "X7";
    device.params = {{"w", 0.42}, {"l", 0.15}};
    EXPECT_DOUBLE_EQ(width_m(device, 1e-6), 0.42e-6);
    EXPECT_DOUBLE_EQ(length_m(device, 1e-6), 0.15e-6);
    EXPECT_DOUBLE_EQ(width_m(device, 1.0), 0.42);
}

TEST(DeviceGeometry, MissingParameterThrows) {
    Device device;
    device.name = "X7";
    device.params = {{"w", 1.0}};
    expect_error([&] { length_m(device, 1e-6); }, {"X7", "l parameter"});
    device.params = {{"l", 1.0}};
    expect_error([&] { width_m(device, 1e-6); }, {"X7", "w parameter"});
}

TEST(DeviceGeometry, NonPositiveUnitThrows) {
    Device device;
    device.name = "X7";
    device.params = {{"w", 1.0}, {"l", 1.0}};
    expect_error([&] { width_m(device, 0.0); }, {"unit"});
    expect_error([&] { length_m(device, -1e-6); }, {"unit"});
}

// ----------------------------------------------------------------------
// Failures
// ----------------------------------------------------------------------

TEST(NetlistFailure, MissingFile) {
    expect_error([] { Netlist::read("no/such/dir/cells.spice"); }, {"no/such/dir/cells.spice"});
}

TEST(NetlistFailure, MissingSubcircuit) {
    Netlist netlist = Netlist::parse(".subckt inv A Y\nX1 A Y s\n.ends\n", "lib.sp");
    expect_error([&] { netlist.subckt("nand2"); }, {"nand2", "lib.sp"});
}

TEST(NetlistFailure, UnterminatedSubcircuit) {
    expect_error([] { Netlist::parse("* lib\n.subckt inv A Y\nX1 A Y s\n", "open.sp"); },
                 {"open.sp:2", "inv", ".ends"});
    expect_error([] { Netlist::parse(".subckt inv A Y\nX1 A Y s\n.end\n", "end.sp"); }, {"end.sp:1", "inv"});
}

TEST(NetlistFailure, NestedSubcircuit) {
    expect_error([] { Netlist::parse(".subckt a P\n.subckt b P\n.ends\n.ends\n", "nest.sp"); }, {"nest.sp:2", "a"});
}

TEST(NetlistFailure, StrayEnds) {
    expect_error([] { Netlist::parse(".ends\n", "stray.sp"); }, {"stray.sp:1", ".ends"});
}

TEST(NetlistFailure, EndsNamesAnotherSubcircuit) {
    expect_error([] { Netlist::parse(".subckt a P\n.ends b\n", "mismatch.sp"); }, {"mismatch.sp:2", "b", "a"});
}

TEST(NetlistFailure, DeviceLinesWithTooFewFields) {
    expect_error([] { Netlist::parse(".subckt c A\nX1 sub\n.ends\n", "x.sp"); }, {"x.sp:2", "X1", "too few"});
    expect_error([] { Netlist::parse(".subckt c A\nM1 A A A nch w=1u\n.ends\n", "m.sp"); },
                 {"m.sp:2", "M1", "too few"});
    expect_error([] { Netlist::parse(".subckt c A\nR1 A\n.ends\n", "r.sp"); }, {"r.sp:2", "R1", "too few"});
    expect_error([] { Netlist::parse(".subckt c A\nX1 A w=1u\n.ends\n", "xp.sp"); }, {"xp.sp:2", "X1"});
}

TEST(NetlistFailure, GarbledParameterValue) {
    expect_error([] { Netlist::parse(".subckt c A\nX1 A A s w=1.2.3u\n.ends\n", "v.sp"); },
                 {"v.sp:2", "X1", "w", "1.2.3u"});
    expect_error([] { Netlist::parse(".subckt c A\nX1 A A s w=\n.ends\n", "e.sp"); }, {"e.sp:2", "w="});
    expect_error([] { Netlist::parse(".subckt c A\nX1 A A s w=1u extra\n.ends\n", "f.sp"); }, {"f.sp:2", "extra"});
}

TEST(NetlistFailure, ParameterSetTwice) {
    expect_error([] { Netlist::parse(".subckt c A\nX1 A A s w=1u W=2u\n.ends\n", "w2.sp"); },
                 {"w2.sp:2", "X1", "w twice"});
}

TEST(NetlistFailure, UnclosedBraceOrQuote) {
    expect_error([] { Netlist::parse(".subckt c A\nX1 A A s w={wn\n.ends\n", "b.sp"); }, {"b.sp:2", "brace"});
    expect_error([] { Netlist::parse(".subckt c A\nX1 A A s w='wn\n.ends\n", "q.sp"); }, {"q.sp:2", "quote"});
}

TEST(NetlistFailure, ContinuationWithoutLine) {
    expect_error([] { Netlist::parse("+ A B\n", "plus.sp"); }, {"plus.sp:1", "continu"});
}

TEST(NetlistFailure, DuplicateNames) {
    expect_error([] { Netlist::parse(".subckt a P\n.ends\n.subckt a P\n.ends\n", "twice.sp"); }, {"twice.sp:3", "a"});
    expect_error([] { Netlist::parse(".subckt a P\nX1 P P s\nX1 P P s\n.ends\n", "dev.sp"); },
                 {"dev.sp:3", "X1", "line 2"});
}

TEST(NetlistFailure, DeviceLineWithoutElementLetter) {
    expect_error([] { Netlist::parse(".subckt a P\n1X P P s\n.ends\n", "digit.sp"); }, {"digit.sp:2", "1X"});
}

}  // namespace
}  // namespace ileff::spice
