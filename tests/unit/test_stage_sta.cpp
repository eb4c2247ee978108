// ======================================================================
// test_stage_sta.cpp  OpenSTA timing of the stage cases
// ======================================================================
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include <sys/wait.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit/kit.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "stages/sta.h"
#include "stages/stage_file.h"
#include "stages/step.h"
#include "support.h"
#include "wires/step.h"
#include "wires/tree_file.h"

namespace fs = std::filesystem;
using namespace ileff;
using namespace ileff::stages;
using ileff::test::expect_error;
using ileff::test::read_text;
using ileff::test::scratch;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
constexpr double femto = 1e-15, pico = 1e-12;

// inv_1 and o21ai_2 of the committed sky130A sample into two case trees, timed once
struct Timed {
    Kit kit;
    std::vector<wires::Tree> trees;
    liberty::Group root;
    CornerStages stages;
    std::string log;
};

const Timed& timed() {
    static Timed* out = [] {
        auto* item = new Timed;
        item->kit = load_kit(source_dir / "kits", "sky130");
        const Corner& corner = item->kit.corners.front();
        for (const auto& tree : wires::read_trees(source_dir / "tests/cases/wires/bench_sky130/trees.txt", "sky130A"))
            if (tree.name == "met1_400_inv_1" || tree.name == "met1_1600_inv_1") item->trees.push_back(tree);

        // Cases at the first corner
        CornerStages& stages = item->stages;
        stages.corner = &corner;
        stages.liberty = wires::written_liberty(source_dir / "models/sky130", corner);
        item->root = liberty::read_file(stages.liberty);
        stages.header = liberty::read_header(item->root, stages.liberty.string());
        stages.receiver_cell = "sky130_fd_sc_hd__inv_1";
        stages.receiver_pin = "A";
        stages.receiver_cap = wires::pin_capacitance(stages.liberty, stages.receiver_cell, "A");
        for (const char* cell : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__o21ai_2"})
            plan_cell(stages, item->root, cell, item->trees, "ci");

        // One OpenSTA run
        fs::path folder = scratch("stage-sta");
        time_in_sta(stages, item->trees, {"Y"}, "test", item->kit, source_dir / "tcl/stages.tcl", folder / "run");
        item->log = read_text(folder / "run/sta.log");
        return item;
    }();
    return *out;
}

// Reads an altered log into a fresh copy of the cases
void read_altered(const std::string& log) {
    CornerStages stages = timed().stages;
    for (auto& item : stages.cases) item.sta = {};
    read_sta_log(log, stages, "altered.log");
}

std::string replace_first(std::string text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("'" + from + "' not in the log");
    return text.replace(at, from.size(), to);
}

// The log with pattern replaced inside one case's report alone
std::string replace_in_case(const std::string& log, int index, const std::string& pattern,
                            const std::string& replacement) {
    std::string changed = log;
    std::size_t start = changed.find(fmt::format("ileff: case {}\n", index));
    std::size_t end = changed.find(fmt::format("ileff: end {}\n", index));
    changed.replace(start, end - start,
                    std::regex_replace(changed.substr(start, end - start), std::regex(pattern), replacement));
    return changed;
}

// Table of the case's arc, found by its pin alone (inv_1 has one)
const liberty::Table& inv_table(const Timed& run, const StageCase& item, bool delay) {
    static liberty::Cell cell = liberty::read_model(run.root, "sky130_fd_sc_hd__inv_1", "sample");
    const auto& group = cell.outputs.front().timing.front();
    if (item.output_edge == Edge::rise) return delay ? group.cell_rise : group.rise_transition;
    return delay ? group.cell_fall : group.fall_transition;
}

}  // namespace

// ----------------------------------------------------------------------
// Real run
// ----------------------------------------------------------------------

TEST(StageSta, EveryCaseGetsItsFigures) {
    const Timed& run = timed();
    ASSERT_EQ(run.stages.cases.size(), 8u);
    for (const auto& item : run.stages.cases) {
        EXPECT_GT(item.sta.ceff, 0) << item.name();
        EXPECT_GT(item.sta.driver_delay, 0) << item.name();
        EXPECT_GT(item.sta.slew, 0) << item.name();
        EXPECT_GT(item.sta.wire_delay, 0) << item.name();

        // Same load and wire delay within a few percent, both below the total
        EXPECT_NEAR(item.sta.ceff / item.ceff.ceff, 1, 0.06) << item.name();
        EXPECT_LT(item.sta.ceff, item.total) << item.name();
        EXPECT_NEAR(item.sta.wire_delay / item.wire_delay, 1, 0.1) << item.name();
    }
}

TEST(StageSta, DriverDelayIsTheTableAtItsCeff) {
    // Second calculation of OpenSTA's driver delay: inv_1's own table at OpenSTA's Ceff
    const Timed& run = timed();
    const liberty::Header& header = run.stages.header;
    int checked = 0;
    for (const auto& item : run.stages.cases) {
        if (item.cell != "sky130_fd_sc_hd__inv_1") continue;
        double slew = item.input_slew / header.time_unit, load = item.sta.ceff / header.capacitance_unit;
        double delay = liberty::lookup(inv_table(run, item, true), slew, load) * header.time_unit;
        EXPECT_NEAR(delay / pico, item.sta.driver_delay / pico, 0.02) << item.name();
        ++checked;
    }
    EXPECT_EQ(checked, 4);
}

TEST(StageSta, StagesFileHoldsBothTimers) {
    const Timed& run = timed();
    std::string text = stages_text("sky130A", {"test"}, run.stages);
    EXPECT_NE(text.find("kit sky130A\ncorner tt_025C_1v80\nreceiver sky130_fd_sc_hd__inv_1 A "), std::string::npos);
    std::regex case_line(R"(case 0 sky130_fd_sc_hd__inv_1 A - fall rise \S+ met1_400_inv_1( \S+){7})");
    EXPECT_TRUE(std::regex_search(text, case_line)) << text;
    EXPECT_TRUE(std::regex_search(text, std::regex(R"(case 4 sky130_fd_sc_hd__o21ai_2 A1 A2=0,B1=1 fall rise)")))
        << text;
    EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 4 + 3 + 16);
}

// ----------------------------------------------------------------------
// Log refusals
// ----------------------------------------------------------------------

TEST(StageSta, IntactLogReads) {
    EXPECT_NO_THROW(read_altered(timed().log));
}

TEST(StageSta, WarningOrStrayLineFails) {
    const std::string& log = timed().log;
    expect_error([&] { read_altered(replace_first(log, "ileff: case 1\n", "ileff: case 1\nWarning: odd\n")); },
                 {"altered.log:", "Warning: odd"});
    expect_error([&] { read_altered(replace_first(log, "ileff: case 1\n", "ileff: case 1\nsomething new\n")); },
                 {"unparsed OpenSTA line 'something new'"});
    expect_error([&] { read_altered(replace_first(log, "Startpoint: d2_A", "No paths found.\nStartpoint: d2_A")); },
                 {"finds no path"});
}

TEST(StageSta, MissingRowMarkerOrArcFails) {
    const std::string& log = timed().log;

    // Receiver pin row of case 0
    std::smatch match;
    ASSERT_TRUE(std::regex_search(log, match, std::regex(R"([^\n]* r0/A \([^\n]*\n)")));
    expect_error([&] { read_altered(replace_first(log, match[0], "")); }, {"case 0", "no path row of r0/A"});

    // End marker
    expect_error([&] { read_altered(replace_first(log, "ileff: end 3\n", "")); }, {"out of order"});
    std::string cut = log.substr(0, log.rfind("ileff: end"));
    expect_error([&] { read_altered(cut); }, {"ends inside a case"});

    // Delay lines that no longer match the path
    std::string changed = replace_in_case(log, 0, R"(Delay = \S+)", "Delay = 9.999999");
    expect_error([&] { read_altered(changed); }, {"case 0", "no arc of report_dcalc"});
}

TEST(StageSta, SlewIsTheLiveArcsWaveform) {
    // Case 0 is inv_1 with a falling input: the driver waveform slew after its A v -> Y ^ arc
    const Timed& run = timed();
    const std::string& log = run.log;
    std::size_t start = log.find("ileff: case 0\n");
    std::size_t arc = log.find("A v -> Y ^", start);
    std::smatch match;
    std::string rest = log.substr(arc, log.find("ileff: end 0\n") - arc);
    ASSERT_TRUE(std::regex_search(rest, match, std::regex(R"(Driver waveform slew = (\S+))")));
    EXPECT_NEAR(run.stages.cases[0].sta.slew / 1e-9, std::stod(match[1]), 1e-9);

    // Without its waveform lines case 1 fails
    std::string changed = replace_in_case(log, 1, R"(Driver waveform slew = \S+\n)", "");
    expect_error([&] { read_altered(changed); }, {"case 1", "lacks its Ceff, delay or driver waveform slew"});
}

TEST(StageSta, StrayEndMarkerFails) {
    const std::string& log = timed().log;
    expect_error([&] { read_altered(replace_first(log, "ileff: case 0\n", "ileff: end 0\nileff: case 0\n")); },
                 {"end marker 'ileff: end 0' out of order"});
    expect_error([&] { read_altered(replace_first(log, "ileff: case 0\n", "ileff: end 99\nileff: case 0\n")); },
                 {"end marker 'ileff: end 99' out of order"});
}

TEST(StageSta, EdgeOtherThanTheCaseFails) {
    const std::string& log = timed().log;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(log, match, std::regex(R"(\^ d0/Y \()")));
    expect_error([&] { read_altered(replace_first(log, match[0], "v d0/Y (")); }, {"case 0", "d0/Y v"});
}

TEST(StageSta, MissingOpenStaFails) {
    const Timed& run = timed();
    fs::path folder = scratch("stage-sta-missing");
    std::string path = std::getenv("PATH");
    setenv("PATH", folder.c_str(), 1);
    CornerStages stages = run.stages;
    bool failed = false;
    try {
        time_in_sta(stages, run.trees, {"Y"}, "test", run.kit, source_dir / "tcl/stages.tcl", folder / "run");
    } catch (const Error&) {
        failed = true;
    }
    setenv("PATH", path.c_str(), 1);
    EXPECT_TRUE(failed);
}

// ----------------------------------------------------------------------
// ileff stages program
// ----------------------------------------------------------------------

namespace {

const fs::path program = ILEFF_PROGRAM;

// Runs ileff stages on the case trees of ihp-sg13g2 with more options; returns the exit code and log
std::pair<int, std::string> run_stages(const fs::path& folder, const std::string& more) {
    std::string command = fmt::format(
        "'{}' stages --kit sg13g2 --wires '{}' --out '{}' --runs '{}' {} > '{}' 2>&1", program.string(),
        (source_dir / "tests/cases/wires/bench_sg13g2").string(), (folder / "out").string(),
        (folder / "runs").string(), more, (folder / "log").string());
    int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, read_text(folder / "log")};
}

}  // namespace

TEST(StageProgram, WritesBothCornersAndKeepsThemOnBadInput) {
    fs::path folder = scratch("stages-program");
    auto [code, log] = run_stages(folder, "");
    ASSERT_EQ(code, 0) << log;
    std::string first = read_text(folder / "out/typ_1p20V_25C/stages.txt");
    EXPECT_TRUE(std::regex_search(first, std::regex("\ncase (\\d+) sg13g2_inv_1 A - \\S+ \\S+ \\S+ Metal2_25_inv_1 .*\n"
                                                     "sta \\1 .*\nleft \\1 stage delay misses")))
        << first;
    EXPECT_NE(read_text(folder / "out/stages_report.txt").find("Stages at typ_1p20V_340K"), std::string::npos);

    // Unknown set and missing models each fail and leave the files as they were
    auto [set_code, set_log] = run_stages(folder, "--set most");
    EXPECT_EQ(set_code, 1);
    EXPECT_NE(set_log.find("unknown stage set 'most'"), std::string::npos) << set_log;
    auto [model_code, model_log] = run_stages(folder, "--models '" + (folder / "none").string() + "'");
    EXPECT_EQ(model_code, 1);
    EXPECT_NE(model_log.find("exactly one written Liberty"), std::string::npos) << model_log;
    EXPECT_EQ(read_text(folder / "out/typ_1p20V_25C/stages.txt"), first);
}

TEST(StageProgram, UnknownLeftOutWireOrKitFails) {
    // A copy of the kit descriptions with a left-out wire that the kit does not have
    fs::path folder = scratch("stages-left-out");
    fs::create_directories(folder / "kits");
    for (const char* name : {"sg13g2.toml", "sg13g2.cells.toml"})
        fs::copy_file(source_dir / "kits" / name, folder / "kits" / name);
    std::string cells = read_text(folder / "kits/sg13g2.cells.toml");
    cells.replace(cells.find("\"Metal3_100\"]"), 13, "\"Metal4_100\"]");
    std::ofstream(folder / "kits/sg13g2.cells.toml") << cells;
    auto [code, log] = run_stages(folder, "--kits '" + (folder / "kits").string() + "'");
    EXPECT_EQ(code, 1);
    EXPECT_NE(log.find("left-out wire Metal4_100 is none of the kit's wires"), std::string::npos) << log;

    fs::path other = scratch("stages-nokit");
    std::string command = fmt::format("'{}' stages --kit nokit --out '{}' --runs '{}' > '{}' 2>&1", program.string(),
                                      (other / "out").string(), (other / "runs").string(),
                                      (other / "log").string());
    int status = std::system(command.c_str());
    EXPECT_EQ(WEXITSTATUS(status), 1);
    EXPECT_NE(read_text(other / "log").find("unknown kit 'nokit'"), std::string::npos) << read_text(other / "log");
}
