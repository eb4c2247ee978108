// ======================================================================
// test_wire_spef.cpp  SPEF and Verilog writer, read back by OpenSTA
// ======================================================================
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <sys/wait.h>

#include "kit/error.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "support.h"
#include "wires/spef.h"
#include "wires/tree_file.h"
#include "wires/tree.h"

using namespace ileff::wires;
using ileff::test::expect_error;
using ileff::test::read_text;
using ileff::test::scratch;

namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path cases = source_dir / "tests/cases/wires";

// ======================================================================
// Test trees
// ======================================================================

// Straight wire in equal pieces with a via stack at each end. Node 0 is the
// driver pin, node 1 the wire start, node pieces + 1 the wire end and the
// last node the receiver pin.
struct Line {
    std::string name, layer;
    double length_um = 100;
    double ohm_per_um = 0.893, af_per_um = 84.8, stack_ohm = 9.3;
    double pin_node_cap = 0;  // F on each pin node
    int pieces = 16;
    std::string cell = "sky130_fd_sc_hd__inv_1";
};

Tree line_tree(const Line& line) {
    // Tree facts
    Tree tree;
    tree.name = line.name;
    tree.layer = line.layer;
    tree.length = line.length_um * 1e-6;
    tree.driver_cell = line.cell;
    tree.driver_pin = "Y";
    tree.receiver_cell = line.cell;
    tree.receiver_pin = "A";

    // Nodes and pin capacitances
    int count = line.pieces + 3;
    for (int node = 0; node < count; ++node) tree.nodes.push_back(fmt::format("n{}", node));
    tree.caps.assign(count, 0.0);
    tree.caps.front() = line.pin_node_cap;
    tree.caps.back() = line.pin_node_cap;

    // Stacks and pieces
    double piece_um = line.length_um / line.pieces;
    tree.resistors.push_back({0, 1, line.stack_ohm});
    for (int piece = 0; piece < line.pieces; ++piece) {
        tree.resistors.push_back({piece + 1, piece + 2, piece_um * line.ohm_per_um});
        tree.caps[piece + 1] += 0.5 * piece_um * line.af_per_um * 1e-18;
        tree.caps[piece + 2] += 0.5 * piece_um * line.af_per_um * 1e-18;
    }
    tree.resistors.push_back({count - 2, count - 1, line.stack_ohm});
    return tree;
}

SpefNet net_of(const Tree& tree, const std::string& driver, const std::string& receiver) {
    SpefNet net;
    net.name = tree.name;
    net.driver_instance = driver;
    net.receiver_instance = receiver;
    net.driver_inputs = {"A"};
    net.receiver_outputs = {"Y"};
    net.tree = tree;
    return net;
}

// Three nodes, mixed resistor ends
Tree small_tree() {
    Tree tree;
    tree.name = "met1_25_inv_1";
    tree.layer = "met1";
    tree.length = 25e-6;
    tree.driver_cell = tree.receiver_cell = "sky130_fd_sc_hd__inv_1";
    tree.driver_pin = "Y";
    tree.receiver_pin = "A";
    tree.nodes = {"Y", "mid", "A"};
    tree.caps = {0.0, 1.23456789012e-15, 0.5e-15};
    tree.resistors = {{1, 0, 12.5}, {1, 2, 0.123456789012}};
    return tree;
}

SpefDesign small_design() {
    SpefDesign design;
    design.name = "wires_small";
    design.version = "test";
    design.nets.push_back(net_of(small_tree(), "drv0", "rcv0"));
    Tree second = small_tree();
    second.name = "met2_25_inv_1";
    second.caps = {2e-16, 0.0, 3e-16};
    second.resistors = {{0, 1, 1000}, {1, 2, 2e-3}};
    design.nets.push_back(net_of(second, "drv1", "rcv1"));
    design.nets[1].driver_inputs = {};
    return design;
}

// ======================================================================
// Kit cases
// ======================================================================

struct KitCase {
    std::string name;
    std::string cell;
    fs::path liberty;
    std::vector<Line> lines;
};

void PrintTo(const KitCase& kit, std::ostream* out) { *out << kit.name; }

std::vector<KitCase> kit_cases() {
    KitCase sky130{"sky130", "sky130_fd_sc_hd__inv_1",
                   source_dir / "models/sky130/tt_025C_1v80/ileff_sky130_fd_sc_hd_tt_025C_1v80.lib",
                   {}};
    sky130.lines.push_back({"met1_100_inv_1", "met1", 100, 0.893, 84.8, 9.3, 0, 16, sky130.cell});
    sky130.lines.push_back({"met2_25_inv_1", "met2", 25, 0.893, 78.1, 13.8, 0.21e-15, 16, sky130.cell});

    KitCase sg13g2{"sg13g2", "sg13g2_inv_1",
                   source_dir / "models/sg13g2/typ_1p20V_25C/ileff_sg13g2_stdcell_typ_1p20V_25C.lib",
                   {}};
    sg13g2.lines.push_back({"Metal2_100_inv_1", "Metal2", 100, 0.440, 73.3, 9, 0, 16, sg13g2.cell});
    sg13g2.lines.push_back({"Metal3_25_inv_1", "Metal3", 25, 0.440, 65.2, 18, 0.17e-15, 16, sg13g2.cell});
    return {sky130, sg13g2};
}

SpefDesign kit_design(const KitCase& kit) {
    SpefDesign design;
    design.name = "wires_" + kit.name;
    design.version = "test";
    for (std::size_t index = 0; index < kit.lines.size(); ++index)
        design.nets.push_back(
            net_of(line_tree(kit.lines[index]), fmt::format("drv{}", index), fmt::format("rcv{}", index)));
    return design;
}

// Pin capacitance, Liberty units
struct PinCap {
    double nominal = 0, rise = 0, fall = 0;
    double unit = 0;  // F per Liberty unit
};

PinCap pin_cap(const fs::path& file, const std::string& cell, const std::string& pin) {
    using namespace ileff::liberty;
    Group library = read_file(file);
    Header header = read_header(library, file.string());
    const Group* cell_group = library.group("cell", cell);
    if (!cell_group) throw ileff::Error(fmt::format("{}: no cell {}", file.string(), cell));
    const Group* pin_group = cell_group->group("pin", pin);
    if (!pin_group) throw ileff::Error(fmt::format("{}: no pin {}/{}", file.string(), cell, pin));
    auto value = [&](const std::string& name) {
        const Attribute* attribute = pin_group->attribute(name);
        if (!attribute || attribute->values.size() != 1)
            throw ileff::Error(fmt::format("{}: pin {}/{} has no {}", file.string(), cell, pin, name));
        return std::stod(attribute->values.front());
    };
    return {value("capacitance"), value("rise_capacitance"), value("fall_capacitance"), header.capacitance_unit};
}

// ======================================================================
// OpenSTA runs
// ======================================================================

// Printed range or value
struct Range {
    double low = std::nan(""), high = std::nan("");
};

struct NetReport {
    Range pin, wire, total;
    int drivers = -1, loads = -1, pins = -1;
    std::vector<std::string> driver_pins, load_pins;  // "drv0/Y sky130_fd_sc_hd__inv_1"
    std::vector<Range> load_caps;
};

struct StaRun {
    int exit_code = -1;
    std::string log;
    std::map<std::string, NetReport> nets;
    std::vector<std::string> faults;  // warnings, errors and unparsed lines
};

bool on_path(const std::string& program) {
    return std::system(fmt::format("command -v {} > /dev/null 2>&1", program).c_str()) == 0;
}

// Lines of report_net -digits 6 as OpenSTA 3.1 prints them. Every other line
// is a fault.
void parse_reports(StaRun& run) {
    // Report line patterns
    const std::string number = R"((\d+\.\d{6}))";
    const std::string range = number + "(?:-" + number + ")?";
    const std::regex net_line(R"(Net (\S+))");
    const std::regex cap_line(R"( (Pin|Wire|Total) capacitance: )" + range);
    const std::regex count_line(R"( Number of (drivers|loads|pins): (\d+))");
    const std::regex driver_line(R"( (\S+) output \((\S+)\))");
    const std::regex load_line(R"( (\S+) input \((\S+)\) )" + range);
    const std::regex trouble(R"(warning|error)", std::regex::icase);

    // Range from a match
    auto to_range = [](const std::smatch& match, int first) {
        Range value;
        value.low = std::stod(match[first]);
        value.high = match[first + 1].matched ? std::stod(match[first + 1]) : value.low;
        return value;
    };

    // Line by line
    std::istringstream lines(run.log);
    std::string line;
    NetReport* net = nullptr;
    enum class Section { head, drivers, loads } section = Section::head;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, trouble)) {
            run.faults.push_back("sta reported: " + line);
        } else if (line.empty()) {
        } else if (std::regex_match(line, match, net_line)) {
            if (run.nets.count(match[1])) run.faults.push_back("net reported twice: " + line);
            net = &run.nets[match[1]];
            section = Section::head;
        } else if (!net) {
            run.faults.push_back("unparsed line before any report: " + line);
        } else if (section == Section::head && std::regex_match(line, match, cap_line)) {
            Range value = to_range(match, 2);
            if (match[1] == "Pin") net->pin = value;
            if (match[1] == "Wire") net->wire = value;
            if (match[1] == "Total") net->total = value;
        } else if (section == Section::head && std::regex_match(line, match, count_line)) {
            int count = std::stoi(match[2]);
            if (match[1] == "drivers") net->drivers = count;
            if (match[1] == "loads") net->loads = count;
            if (match[1] == "pins") net->pins = count;
        } else if (line == "Driver pins") {
            section = Section::drivers;
        } else if (line == "Load pins") {
            section = Section::loads;
        } else if (section == Section::drivers && std::regex_match(line, match, driver_line)) {
            net->driver_pins.push_back(fmt::format("{} {}", match[1].str(), match[2].str()));
        } else if (section == Section::loads && std::regex_match(line, match, load_line)) {
            net->load_pins.push_back(fmt::format("{} {}", match[1].str(), match[2].str()));
            net->load_caps.push_back(to_range(match, 3));
        } else {
            run.faults.push_back("unparsed line: " + line);
        }
    }
}

// OpenSTA read and report_net
StaRun run_sta(const fs::path& folder, const fs::path& liberty, const std::string& top,
               const std::vector<std::string>& nets) {
    StaRun run;
    if (!on_path("sta")) {
        run.faults.push_back("sta (OpenSTA) is not on PATH, so the SPEF cannot be read back");
        return run;
    }

    // Read script
    std::string script = fmt::format("read_liberty {{{}}}\nread_verilog design.v\nlink_design {}\nread_spef design.spef\n",
                                     liberty.string(), top);
    for (const std::string& net : nets) script += fmt::format("report_net -digits 6 {}\n", net);
    std::ofstream(folder / "read.tcl") << script;

    // Batch run
    std::string command =
        fmt::format("cd '{}' && sta -no_init -no_splash -exit read.tcl < /dev/null > sta.log 2>&1", folder.string());
    int status = std::system(command.c_str());
    run.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.log = fs::exists(folder / "sta.log") ? read_text(folder / "sta.log") : "";
    if (run.exit_code != 0)
        run.faults.push_back(fmt::format("sta exit code {}", run.exit_code));
    parse_reports(run);
    return run;
}

// The fault must hold the piece, to avoid passing a run that failed for
// another reason (no sta on PATH).
void expect_fault(const StaRun& run, const std::string& piece) {
    bool found = false;
    for (const std::string& fault : run.faults) found = found || fault.find(piece) != std::string::npos;
    EXPECT_TRUE(found) << "no fault holding '" << piece << "'\n" << run.log;
}

void write_design(const fs::path& folder, const SpefDesign& design, const std::string& spef) {
    std::ofstream(folder / "design.v") << write_verilog(design);
    std::ofstream(folder / "design.spef") << spef;
}

// Printed with six decimals, so within half a unit of the sixth
void expect_printed(double printed, double expected, const std::string& what) {
    EXPECT_LE(std::abs(printed - expected), 0.5e-6 * (1 + 1e-9))
        << fmt::format("{}: printed {:.6f}, expected {:.9f}", what, printed, expected);
}

void expect_printed(const Range& printed, double low, double high, const std::string& what) {
    expect_printed(printed.low, low, what + " (low end)");
    expect_printed(printed.high, high, what + " (high end)");
}

// A net must show the tree's capacitance and the receiver pin once, with one
// driver and one load.
void expect_report(const StaRun& run, const SpefNet& net, const PinCap& pin, double extra_wire_cap) {
    auto found = run.nets.find(net.name);
    ASSERT_NE(found, run.nets.end()) << "no report of " << net.name << "\n" << run.log;
    const NetReport& report = found->second;
    double least = std::min(pin.rise, pin.fall), most = std::max(pin.rise, pin.fall);
    double wire = net.tree.wire_cap() / pin.unit + extra_wire_cap;

    // Capacitance lines
    ASSERT_FALSE(std::isnan(report.pin.low)) << net.name << ": no pin capacitance line\n" << run.log;
    ASSERT_FALSE(std::isnan(report.wire.low)) << net.name << ": no wire capacitance line\n" << run.log;
    ASSERT_FALSE(std::isnan(report.total.low)) << net.name << ": no total capacitance line\n" << run.log;
    expect_printed(report.pin, least, most, net.name + " pin capacitance");
    expect_printed(report.wire, wire, wire, net.name + " wire capacitance");
    expect_printed(report.total, wire + least, wire + most, net.name + " total capacitance");

    // Driver and load pins
    EXPECT_EQ(report.drivers, 1) << net.name;
    EXPECT_EQ(report.loads, 1) << net.name;
    EXPECT_EQ(report.pins, 2) << net.name;
    EXPECT_EQ(report.driver_pins,
              std::vector<std::string>{fmt::format("{}/{} {}", net.driver_instance, net.tree.driver_pin,
                                                   net.tree.driver_cell)})
        << net.name;
    EXPECT_EQ(report.load_pins,
              std::vector<std::string>{fmt::format("{}/{} {}", net.receiver_instance, net.tree.receiver_pin,
                                                   net.tree.receiver_cell)})
        << net.name;
    ASSERT_EQ(report.load_caps.size(), 1u) << net.name;
    expect_printed(report.load_caps.front(), least, most, net.name + " load pin capacitance");
}

// The receiver pin's *CAP line of one net with the pin capacitance added, as
// a writer that counted the pin would give it
std::string add_pin_cap(const std::string& spef, const SpefNet& net, double pin_ff) {
    std::string node = net.receiver_instance + ":" + net.tree.receiver_pin;
    std::istringstream lines(spef);
    std::string line, out, current;
    bool changed = false;
    std::smatch match;
    const std::regex cap_line(R"((\d+) (\S+) (\S+))");
    while (std::getline(lines, line)) {
        if (line.rfind("*D_NET ", 0) == 0) current = line.substr(7, line.find(' ', 7) - 7);
        if (current == net.name && std::regex_match(line, match, cap_line) && match[2] == node) {
            line = fmt::format("{} {} {:.9g}", match[1].str(), node, std::stod(match[3]) + pin_ff);
            changed = true;
        }
        out += line + "\n";
    }
    EXPECT_TRUE(changed) << "no *CAP line of " << node << " in net " << net.name;
    return out;
}

// ======================================================================
// Written text
// ======================================================================

// The expected SPEF ends in .txt because .gitignore drops *.spef
TEST(WireSpef, SmallDesignMatchesCase) {
    SpefDesign design = small_design();
    EXPECT_EQ(write_spef(design), read_text(cases / "spef_small.spef.txt"));
    EXPECT_EQ(write_verilog(design), read_text(cases / "spef_small.v"));
}

TEST(WireSpef, TotalIsSumOfCapLines) {
    for (const KitCase& kit : kit_cases()) {
        SpefDesign design = kit_design(kit);
        std::istringstream lines(write_spef(design));
        std::string line;
        std::map<std::string, double> totals, sums;
        std::string current;
        bool in_cap = false;
        std::smatch match;
        while (std::getline(lines, line)) {
            if (std::regex_match(line, match, std::regex(R"(\*D_NET (\S+) (\S+))"))) {
                current = match[1];
                totals[current] = std::stod(match[2]);
            } else if (line.rfind("*", 0) == 0) {
                in_cap = line == "*CAP";
            } else if (in_cap && std::regex_match(line, match, std::regex(R"(\d+ (\S+) (\S+))"))) {
                sums[current] += std::stod(match[2]);
                EXPECT_GT(std::stod(match[2]), 0) << line;
            }
        }
        for (const SpefNet& net : design.nets) {
            ASSERT_TRUE(totals.count(net.name)) << net.name;
            EXPECT_NEAR(totals[net.name], net.tree.wire_cap() * 1e15, 1e-8 * totals[net.name]) << net.name;
            EXPECT_NEAR(sums[net.name], totals[net.name], 1e-8 * totals[net.name]) << net.name;
        }
    }
}

// ======================================================================
// Refused input
// ======================================================================

TEST(WireSpef, RefusesTreeThatFailsCheck) {
    auto refused = [](auto change, const std::string& what) {
        SpefDesign design = small_design();
        change(design.nets[0].tree);
        SCOPED_TRACE(what);
        expect_error([&] { write_spef(design); }, {"met1_25_inv_1"});
        expect_error([&] { write_verilog(design); }, {"met1_25_inv_1"});
    };
    refused([](Tree& tree) { tree.caps[1] = -1e-30; }, "negative capacitance");
    refused([](Tree& tree) { tree.caps.pop_back(); }, "capacitance missing");
    refused([](Tree& tree) { tree.caps[2] = std::nan(""); }, "capacitance not a number");
    refused([](Tree& tree) { tree.resistors[1].ohms = 0; }, "zero resistance");
    refused([](Tree& tree) { tree.resistors[1].to = 1; }, "resistor to itself");
    refused([](Tree& tree) { tree.resistors.pop_back(); }, "receiver not connected");
    refused(
        [](Tree& tree) {
            tree.nodes = {"Y"};
            tree.caps = {0};
            tree.resistors.clear();
        },
        "one node");
}

TEST(WireSpef, AcceptsTreeAtItsLimits) {
    SpefDesign design = small_design();
    Tree& tree = design.nets[0].tree;
    tree.nodes = {"Y", "A"};
    tree.caps = {0, 0};
    tree.resistors = {{0, 1, 1e-30}};
    std::string spef = write_spef(design);
    EXPECT_NE(spef.find("*D_NET met1_25_inv_1 0\n\n*CONN\n"), std::string::npos) << spef;
    EXPECT_NE(spef.find("*CAP\n\n*RES\n1 drv0:Y rcv0:A 1e-30\n*END\n"), std::string::npos) << spef;
}

TEST(WireSpef, RefusesBadNames) {
    auto refused = [](auto change, std::initializer_list<std::string> pieces) {
        SpefDesign design = small_design();
        change(design);
        expect_error([&] { write_spef(design); }, pieces);
        expect_error([&] { write_verilog(design); }, pieces);
    };
    refused([](SpefDesign& design) { design.name = ""; }, {"design name"});
    refused([](SpefDesign& design) { design.name = "1wires"; }, {"design name", "1wires"});
    refused([](SpefDesign& design) { design.version = ""; }, {"version"});
    refused([](SpefDesign& design) { design.version = "a\"b"; }, {"version"});
    refused([](SpefDesign& design) { design.nets.clear(); }, {"no net"});
    refused([](SpefDesign& design) { design.nets[0].name = "met1 25"; }, {"net name", "met1 25"});
    refused([](SpefDesign& design) { design.nets[0].name = "met1:25"; }, {"net name"});
    refused([](SpefDesign& design) { design.nets[0].driver_instance = "top/drv0"; }, {"driver instance"});
    refused([](SpefDesign& design) { design.nets[0].receiver_instance = ""; }, {"receiver instance"});
    refused([](SpefDesign& design) { design.nets[0].tree.driver_cell = ""; }, {"driver cell"});
    refused([](SpefDesign& design) { design.nets[0].tree.receiver_pin = "A[0]"; }, {"receiver pin"});
    refused([](SpefDesign& design) { design.nets[0].driver_inputs = {"B-"}; }, {"driver input"});
    refused([](SpefDesign& design) { design.nets[0].receiver_outputs = {"Y", "Y"}; }, {"receiver pin Y"});
    refused([](SpefDesign& design) { design.nets[0].driver_inputs = {"Y"}; }, {"driver pin Y"});
    refused([](SpefDesign& design) { design.nets[1].name = design.nets[0].name; }, {"used twice"});
    refused([](SpefDesign& design) { design.nets[1].receiver_instance = "drv0"; }, {"'drv0'", "used twice"});
    refused([](SpefDesign& design) { design.nets[1].name = "drv0_A"; }, {"'drv0_A'", "used twice"});
}

TEST(WireSpef, AcceptsNamesAtTheirLimits) {
    SpefDesign design = small_design();
    design.name = "_";
    design.nets[0].name = "_9";
    design.nets[0].driver_instance = "D";
    EXPECT_NO_THROW(write_spef(design));
    EXPECT_NO_THROW(write_verilog(design));
}

// ======================================================================
// Read back by OpenSTA
// ======================================================================

class WireSpefSta : public ::testing::TestWithParam<KitCase> {};

TEST_P(WireSpefSta, ReadBackHoldsWireAndPinOnce) {
    const KitCase& kit = GetParam();
    PinCap pin;
    ASSERT_NO_THROW(pin = pin_cap(kit.liberty, kit.cell, "A"));
    ASSERT_GT(pin.unit, 0);

    // Write and read back
    SpefDesign design = kit_design(kit);
    fs::path folder = scratch("wire-spef-" + kit.name);
    write_design(folder, design, write_spef(design));
    std::vector<std::string> names;
    for (const SpefNet& net : design.nets) names.push_back(net.name);

    // One report per net
    StaRun run = run_sta(folder, kit.liberty, design.name, names);
    for (const std::string& fault : run.faults) ADD_FAILURE() << fault << "\n" << run.log;
    ASSERT_EQ(run.nets.size(), design.nets.size()) << run.log;
    for (const SpefNet& net : design.nets) expect_report(run, net, pin, 0);
}

// A SPEF that carries the receiver pin on its node reads one pin high
TEST_P(WireSpefSta, PinCapInSpefIsCountedTwice) {
    const KitCase& kit = GetParam();
    PinCap pin;
    ASSERT_NO_THROW(pin = pin_cap(kit.liberty, kit.cell, "A"));
    SpefDesign design = kit_design(kit);
    std::vector<std::string> names;
    for (const SpefNet& net : design.nets) names.push_back(net.name);
    const SpefNet& doubled = design.nets.back();
    ASSERT_GT(doubled.tree.caps.back(), 0) << "the receiver node needs a *CAP line to change";

    // SPEF as written
    fs::path right = scratch("wire-spef-right-" + kit.name);
    write_design(right, design, write_spef(design));
    StaRun first = run_sta(right, kit.liberty, design.name, names);

    // Pin added at receiver node
    fs::path wrong = scratch("wire-spef-pin-cap-" + kit.name);
    double pin_ff = pin.nominal * pin.unit * 1e15;
    write_design(wrong, design, add_pin_cap(write_spef(design), doubled, pin_ff));
    StaRun second = run_sta(wrong, kit.liberty, design.name, names);

    // Both runs clean
    for (const std::string& fault : first.faults) ADD_FAILURE() << fault << "\n" << first.log;
    for (const std::string& fault : second.faults) ADD_FAILURE() << fault << "\n" << second.log;
    ASSERT_TRUE(first.nets.count(doubled.name) && second.nets.count(doubled.name));

    // Other nets unchanged, the doubled one a pin high in wire and total
    for (std::size_t index = 0; index + 1 < design.nets.size(); ++index)
        expect_report(second, design.nets[index], pin, 0);
    expect_report(second, doubled, pin, pin.nominal);
    const NetReport& before = first.nets.at(doubled.name);
    const NetReport& after = second.nets.at(doubled.name);
    EXPECT_NEAR(after.total.low - before.total.low, pin.nominal, 1e-6 * (1 + 1e-9));
    EXPECT_NEAR(after.total.high - before.total.high, pin.nominal, 1e-6 * (1 + 1e-9));
    EXPECT_GT(after.total.low - before.total.low, 0.9 * pin.nominal);
}

INSTANTIATE_TEST_SUITE_P(Kits, WireSpefSta, ::testing::ValuesIn(kit_cases()),
                         [](const auto& info) { return info.param.name; });

// ======================================================================
// Faults of the read-back itself
// ======================================================================

TEST(WireSpefReadBack, GarbledSpefFails) {
    KitCase kit = kit_cases().front();
    SpefDesign design = kit_design(kit);
    fs::path folder = scratch("wire-spef-garbled");
    std::string spef = write_spef(design);
    spef.replace(spef.find("*RES"), 4, "*REZ");
    write_design(folder, design, spef);
    StaRun run = run_sta(folder, kit.liberty, design.name, {design.nets.front().name});
    expect_fault(run, "syntax error");
    expect_fault(run, "sta exit code 1");
}

TEST(WireSpefReadBack, MissingLibertyFails) {
    KitCase kit = kit_cases().front();
    SpefDesign design = kit_design(kit);
    fs::path folder = scratch("wire-spef-no-liberty");
    write_design(folder, design, write_spef(design));
    StaRun run = run_sta(folder, folder / "nokit.lib", design.name, {design.nets.front().name});
    expect_fault(run, "nokit.lib");
    expect_fault(run, "sta exit code 1");
    EXPECT_TRUE(run.nets.empty()) << run.log;
}

TEST(WireSpefReadBack, UnknownNetFails) {
    KitCase kit = kit_cases().back();
    SpefDesign design = kit_design(kit);
    fs::path folder = scratch("wire-spef-unknown-net");
    write_design(folder, design, write_spef(design));
    StaRun run = run_sta(folder, kit.liberty, design.name, {"nokit_net"});
    expect_fault(run, "nokit_net not found");
    expect_fault(run, "sta exit code 1");
}

TEST(WireSpefReadBack, ReportParserRefusesStrayLine) {
    // Stray line
    StaRun run;
    run.log = "Net a\n Wire capacitance: 0.001000\n Pin capacitance 0.002\n";
    parse_reports(run);
    ASSERT_EQ(run.faults.size(), 1u);
    EXPECT_NE(run.faults.front().find("Pin capacitance 0.002"), std::string::npos);

    // OpenSTA warning
    StaRun warned;
    warned.log = "Warning: design.spef line 20, pin rcv0:A not found.\nNet a\n";
    parse_reports(warned);
    ASSERT_EQ(warned.faults.size(), 1u);
}

}  // namespace

// ======================================================================
// Output of the wire step
// ======================================================================

// The SPEF and Verilog that ileff wires writes for a corner are read back with
// the committed Liberty, and each inv_1 net holds its tree's capacitance and
// the receiver pin once.
TEST(WireSpefStep, Sky130StepOutputReadsBack) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    const std::string corner = "tt_025C_1v80";
    fs::path folder = scratch("spef-step");
    std::string command = fmt::format("'{}' wires --kit sky130 --corner {} --jobs 2 --out '{}' --runs '{}' > '{}' 2>&1",
                                      std::string(ILEFF_PROGRAM), corner, (folder / "out").string(),
                                      (folder / "runs").string(), (folder / "wires.log").string());
    int status = std::system(command.c_str());
    ASSERT_EQ(WEXITSTATUS(status), 0) << read_text(folder / "wires.log");

    // inv_1 trees and copied files
    auto trees = ileff::wires::read_trees(folder / "out" / "trees.txt", "sky130A");
    fs::copy_file(folder / "out" / corner / "wires.v", folder / "design.v");
    fs::copy_file(folder / "out" / corner / "wires.spef", folder / "design.spef");
    fs::path liberty = source_dir / "models/sky130" / corner / ("ileff_sky130_fd_sc_hd_" + corner + ".lib");
    std::vector<SpefNet> nets;
    std::vector<std::string> names;
    for (const auto& tree : trees) {
        if (tree.driver_cell != "sky130_fd_sc_hd__inv_1") continue;
        nets.push_back(net_of(tree, "d_" + tree.name, "r_" + tree.name));
        names.push_back(tree.name);
    }
    ASSERT_EQ(nets.size(), 8u);

    // Reports of every net
    StaRun run = run_sta(folder, liberty, "wires_" + corner, names);
    EXPECT_TRUE(run.faults.empty()) << run.faults.front() << "\n" << run.log;
    PinCap pin = pin_cap(liberty, "sky130_fd_sc_hd__inv_1", "A");
    for (const auto& net : nets) expect_report(run, net, pin, 0);
}

