// ======================================================================
// test_wire_bench.cpp  pi playback bench of the sign-off
// ======================================================================
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <sys/wait.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit/kit.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "bench_run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff;
using ileff::test::BenchCall;
using ileff::test::BenchRun;
using ileff::test::CheckRun;
using ileff::test::expect_same_worst;
using ileff::test::kit_header;
using ileff::test::read_text;
using ileff::test::run_script;
using ileff::test::run_signoff_bench;
using ileff::test::worst_case;
using ileff::test::scratch;
using ileff::test::scratch_root;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path cases = source_dir / "tests/cases/wires";
const std::string corner = "typ_1p20V_25C";

// Runs the bench as the sign-off starts it at typ_1p20V_25C of ihp-sg13g2
BenchRun run_bench(const std::string& name, const std::string& arguments, const std::string& header = "",
                   const std::string& path = "") {
    const BenchCall call{"src/wires/playback_bench.py", "sg13g2", corner, "1.2", "25", "wires_playback.txt"};
    return run_signoff_bench(call, scratch("wire-bench-" + name), arguments, header, path);
}

BenchRun run_results(const std::string& name, const std::string& file, const std::string& more = "") {
    return run_bench(name, fmt::format("--results '{}' {}", (cases / file).string(), more));
}

// Written Liberty table, library units
liberty::Table written_table(const fs::path& file, const std::string& cell, const std::string& pin,
                             const std::string& kind) {
    liberty::Group root = liberty::read_file(file);
    const liberty::Group* library = &liberty::library_group(root, file.string());
    const liberty::Group* table = nullptr;
    if (library->group("cell", cell) && library->group("cell", cell)->group("pin", pin)) {
        auto timings = library->group("cell", cell)->group("pin", pin)->groups_of("timing");
        if (timings.size() == 1) {
            auto found = timings.front()->groups_of(kind);
            if (found.size() == 1) table = found.front();
        }
    }
    if (!table) throw Error(fmt::format("{}: no single {} of {}/{}", file.string(), kind, cell, pin));
    // Indices and values
    liberty::Table out;
    out.slew = liberty::parse_list(table->attribute("index_1")->values.at(0), "index_1");
    out.load = liberty::parse_list(table->attribute("index_2")->values.at(0), "index_2");
    out.values.resize(out.slew.size(), out.load.size());
    const auto& rows = table->attribute("values")->values;
    for (std::size_t row = 0; row < rows.size(); ++row) {
        auto values = liberty::parse_list(rows[row], "values");
        for (std::size_t column = 0; column < values.size(); ++column) out.values(row, column) = values[column];
    }
    return out;
}

// Tree capacitance (F) from trees.txt
double tree_capacitance(const fs::path& file, const std::string& wire) {
    std::istringstream lines(read_text(file));
    std::string line;
    bool inside = false;
    double sum = 0;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string key, name, index;
        words >> key;
        if (key == "wire") {
            words >> name;
            inside = name == wire;
        } else if (inside && key == "node") {
            double value = 0;
            words >> index >> name >> value;
            sum += value;
        }
    }
    return sum;
}

double percent(double tree, double pi) {
    return std::abs(pi - tree) / tree * 100;
}

}  // namespace

// ----------------------------------------------------------------------
// Figures from measured cases
// ----------------------------------------------------------------------

TEST(WireBench, ResultsGiveBothFiguresAsByHand) {
    auto run = run_results("results", "bench_results.txt");
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    ASSERT_EQ(run.figures.size(), 2u) << run.errors;

    // The 4 ps and 3 ps delay errors exceed the 2 ps limit, the 1.5 ps one (7.5%) does not.
    double delay = std::max(percent(80, 84), percent(75, 72));
    EXPECT_NEAR(run.figures["pi_delay_error_pct"], delay, 1e-4);
    EXPECT_EQ(worst_case(run.report, "pi_delay_error_pct"), "Metal2_1600_buf_8 rise") << run.report;

    // The two 3 ps slew errors exceed the limit, the 1 ps one does not.
    double slew = std::max(percent(50, 47), percent(25, 22));
    EXPECT_NEAR(run.figures["pi_slew_error_pct"], slew, 1e-4);
    EXPECT_EQ(worst_case(run.report, "pi_slew_error_pct"), "Metal2_25_inv_1 rise") << run.report;

    // Every case is listed
    for (const std::string wire : {"Metal2_1600_buf_8", "Metal3_1600_buf_8", "Metal2_25_inv_1"})
        EXPECT_NE(run.report.find(wire), std::string::npos) << wire;
}

TEST(WireBench, WorstIsTheSameInBothOrders) {
    auto forward = run_results("forward", "bench_order_forward.txt");
    auto backward = run_results("backward", "bench_order_backward.txt");
    expect_same_worst(forward, backward, {"pi_delay_error_pct", "pi_slew_error_pct"});

    // The larger delay error stands first, the larger slew error second
    EXPECT_NEAR(forward.figures["pi_delay_error_pct"], percent(100, 109), 1e-4);
    EXPECT_NEAR(forward.figures["pi_slew_error_pct"], percent(60, 65.4), 1e-4);
    EXPECT_EQ(worst_case(forward.report, "pi_delay_error_pct"), "Metal2_1600_buf_8 rise");
    EXPECT_EQ(worst_case(forward.report, "pi_slew_error_pct"), "Metal3_1600_buf_8 rise");
}

TEST(WireBench, ErrorJustPastTheLimitIsJudged) {
    auto run = run_results("limit", "bench_limit.txt");
    ASSERT_EQ(run.exit_code, 0) << run.errors;

    // 2.01 ps is judged in both figures. The 1.99 ps cases would give 9.95% and 1.99%.
    EXPECT_NEAR(run.figures["pi_delay_error_pct"], percent(100, 102.01), 1e-4);
    EXPECT_NEAR(run.figures["pi_slew_error_pct"], percent(20, 22.01), 1e-4);
    EXPECT_EQ(worst_case(run.report, "pi_delay_error_pct"), "Metal2_400_buf_8 rise");
    EXPECT_EQ(worst_case(run.report, "pi_slew_error_pct"), "Metal2_25_inv_1 fall");
}

TEST(WireBench, MissingOrGarbledLimitOrResultsFail) {
    // Garbled results file
    auto garbled = run_results("garbled-results", "bench_results_garbled.txt");
    EXPECT_NE(garbled.exit_code, 0);
    EXPECT_TRUE(garbled.figures.empty());
    EXPECT_NE(garbled.errors.find("bench_results_garbled.txt:4: garbled number '8.4x-11'"), std::string::npos)
        << garbled.errors;

    // Absent results file
    auto absent = run_results("absent-results", "bench_nothing.txt");
    EXPECT_NE(absent.exit_code, 0);
    EXPECT_NE(absent.errors.find("bench_nothing.txt: results file not found"), std::string::npos) << absent.errors;

    // Garbled or missing limit
    for (const std::string name : {"garbled", "missing"}) {
        std::string file = "bench_limits_" + name + ".toml";
        auto run = run_results("limits-" + name, "bench_results.txt",
                               fmt::format("--limits '{}'", (cases / file).string()));
        EXPECT_NE(run.exit_code, 0) << name;
        EXPECT_TRUE(run.figures.empty()) << name;
        EXPECT_NE(run.errors.find(file + ": "), std::string::npos) << run.errors;
        EXPECT_NE(run.errors.find("arc_error_ps"), std::string::npos) << run.errors;
    }
}

// ----------------------------------------------------------------------
// Inputs of the wire step
// ----------------------------------------------------------------------

TEST(WireBench, FaultyInputFailsNamingTheFile) {
    struct Fault {
        std::string folder, file, message;
    };
    const std::string pi = corner + "/pi.txt";
    const std::vector<Fault> faults{
        {"bench_absent_pi", pi, "pi file not found"},
        {"bench_garbled_pi", pi + ":6", "garbled number '4x7.1'"},
        {"bench_foreign_pi", pi, "kit sky130A, but the bench runs ihp-sg13g2"},
        {"bench_corner_pi", pi, "corner typ_1p20V_340K, but the bench runs typ_1p20V_25C"},
        {"bench_missing_pi", pi, "no pi of Metal2_1600_buf_8"},
        {"bench_node_count", "trees.txt:8", "Metal2_25_inv_1 gives nodes 20, but 19 node lines follow"},
        {"bench_receiver_past", pi, "receiver capacitance 3.74918896e-15 F"},
        {"bench_sum_past", pi + ":8", "C_near + C_far of Metal3_1600_buf_8"},
    };
    for (const auto& fault : faults) {
        auto run = run_bench(fault.folder, fmt::format("--partial --wires '{}'", (cases / fault.folder).string()));
        EXPECT_NE(run.exit_code, 0) << fault.folder;
        EXPECT_TRUE(run.figures.empty()) << fault.folder;
        std::string named = (cases / fault.folder / fault.file).string() + ": ";
        EXPECT_NE(run.errors.find(named), std::string::npos) << "'" << named << "' not in: " << run.errors;
        EXPECT_NE(run.errors.find(fault.message), std::string::npos) << run.errors;
        EXPECT_NE(run.errors.find("playback_bench: error: "), std::string::npos) << run.errors;
    }

    // Without --partial every wire counts
    auto partial = run_bench("no-partial", fmt::format("--wires '{}'", (cases / "bench_few").string()));
    EXPECT_NE(partial.exit_code, 0);
    EXPECT_NE(partial.errors.find("trees.txt: no tree of Metal2_100_inv_1, so 12 of the kit's 16 wires"),
              std::string::npos)
        << partial.errors;
}

// Within 0.5e-6 of the receiver capacitance and 0.09% of the total, every check passes and the run
// is reached. With no ngspice on the path, the run then fails.
TEST(WireBench, JustInsideTheCapacitanceMatchesReachesTheRun) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto run = run_bench("inside", fmt::format("--partial --wires '{}'", (cases / "bench_inside").string()), "",
                         "/nonexistent");
    EXPECT_NE(run.exit_code, 0);
    EXPECT_TRUE(run.figures.empty());
    EXPECT_NE(run.errors.find("cannot start ngspice"), std::string::npos) << run.errors;
}

// ----------------------------------------------------------------------
// Limits of the bench
// ----------------------------------------------------------------------

namespace {

// One bench_checks.py command
CheckRun run_checks(const fs::path& folder, const std::string& arguments) {
    return run_script(folder, "tests/cases/wires/bench_checks.py", arguments);
}

// Log of a one-wire deck as ngspice writes it, with any line left out by an empty value
std::string playback_log(int analyses, const std::string& late, const std::string& tree_level,
                         const std::string& pi_level, const std::string& edge) {
    std::string text = "Circuit: * ileff wire playback: sg13g2_inv_1 into rc trees and pi models, input rise\n";
    for (int pass = 0; pass < analyses; ++pass)
        text += "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nNo. of Data Rows : 334\n";
    if (!late.empty()) text += "ileff: settle " + late + " 1.2E-09\n";
    text += fmt::format("ileff: start 0 {} {}\n", tree_level, pi_level);
    if (!edge.empty())
        text += "ileff: case 0 " + edge + " 4.73088E-11 1.35979E-11 4.7333E-11 1.35627E-11 4.7447E-11 1.35904E-11\n";
    return text;
}

// Judged log of Metal2_25_inv_1
CheckRun judge(const std::string& name, const std::string& log) {
    fs::path folder = scratch("wire-log-" + name);
    std::ofstream(folder / "wire_playback.log") << log;
    return run_checks(folder, fmt::format("log '{}' Metal2_25_inv_1", (folder / "wire_playback.log").string()));
}

// First-pass step count
double deck_steps(const fs::path& deck) {
    std::string text = read_text(deck);
    std::smatch stop, step;
    if (!std::regex_search(text, stop, std::regex(R"(\nlet stop = (\S+)\n)")) ||
        !std::regex_search(text, step, std::regex(R"(\n +tran (\S+) \$&stop )")))
        return std::nan("");
    return std::stod(stop[1]) / std::stod(step[1]);
}

}  // namespace

TEST(WireBench, InitialLevelJustInsideTheRailBandPasses) {
    // Just inside, 4.99% of vdd
    struct Levels {
        std::string edge, tree, pi;
    };
    for (const Levels& levels : std::vector<Levels>{{"rise", "0.0599", "-0.0599"},
                                                    {"rise", "-0.0599", "0.0599"},
                                                    {"fall", "1.1401", "1.2599"},
                                                    {"fall", "1.2599", "1.1401"}}) {
        std::string label = levels.edge + " " + levels.tree + " " + levels.pi;
        auto run = judge("inside", playback_log(1, "0", levels.tree, levels.pi, levels.edge));
        EXPECT_EQ(run.exit_code, 0) << label << ": " << run.output << run.errors;
        EXPECT_NE(run.output.find("case Metal2_25_inv_1 " + levels.edge + " "), std::string::npos) << label;
        EXPECT_EQ(run.output.find("fault"), std::string::npos) << label << ": " << run.output;
    }
}

TEST(WireBench, InitialLevelJustPastTheRailBandFails) {
    // 5.01% of vdd, singly
    struct Levels {
        std::string edge, tree, pi, past, rail;
    };
    for (const Levels& levels : std::vector<Levels>{{"rise", "0.0601", "0", "0.0601", "0"},
                                                    {"rise", "0", "0.0601", "0.0601", "0"},
                                                    {"rise", "-0.0601", "0", "-0.0601", "0"},
                                                    {"fall", "1.1399", "1.2", "1.1399", "1.2"},
                                                    {"fall", "1.2", "1.2601", "1.2601", "1.2"}}) {
        std::string label = levels.edge + " " + levels.tree + " " + levels.pi;
        auto run = judge("past", playback_log(1, "0", levels.tree, levels.pi, levels.edge));
        EXPECT_NE(run.exit_code, 0) << label;
        std::string message =
            fmt::format("fault Metal2_25_inv_1 starts at {} V, not within 0.06 V of {} V for a {} output\n",
                        levels.past, levels.rail, levels.edge);
        EXPECT_EQ(run.output, message) << label;
    }
}

TEST(WireBench, FourPassesPassAndMoreFail) {
    // Four analyses pass
    auto four = judge("four", playback_log(4, "0", "0", "0", "rise"));
    EXPECT_EQ(four.exit_code, 0) << four.output << four.errors;
    EXPECT_NE(four.output.find("case Metal2_25_inv_1 rise "), std::string::npos) << four.output;

    // Fifth analysis, none, still moving
    auto five = judge("five", playback_log(5, "0", "0", "0", "rise"));
    EXPECT_NE(five.exit_code, 0);
    EXPECT_EQ(five.output, "fault 5 analyses, not 1 to 4\n");
    auto none = judge("none", playback_log(0, "0", "0", "0", "rise"));
    EXPECT_NE(none.exit_code, 0);
    EXPECT_EQ(none.output, "fault 0 analyses, not 1 to 4\n");
    auto late = judge("late", playback_log(4, "1", "0", "0", "rise"));
    EXPECT_NE(late.exit_code, 0);
    EXPECT_EQ(late.output, "fault 1 outputs had not passed their far slew threshold at 1.2E-09 s\n");
}

TEST(WireBench, GarbledOrMissingLogLinesFail) {
    // Garbled start line
    auto garbled = judge("garbled", playback_log(1, "0", "0.0x1", "0", "rise"));
    EXPECT_NE(garbled.exit_code, 0);
    EXPECT_EQ(garbled.output, "fault line 5: ileff: start 0 0.0x1 0\nfault no initial levels of case 0\n");

    // No case line
    auto no_case = judge("no-case", playback_log(1, "0", "0", "0", ""));
    EXPECT_NE(no_case.exit_code, 0);
    EXPECT_EQ(no_case.output, "fault no measured values of case 0\n");

    // No settle line
    auto no_settle = judge("no-settle", playback_log(1, "", "0", "0", "rise"));
    EXPECT_NE(no_settle.exit_code, 0);
    EXPECT_EQ(no_settle.output, "fault 0 settle lines, not one with two numbers\n");
}

TEST(WireBench, StepCountAtTheLimitPassesAndJustPastFails) {
    // A step of 2^-40 s keeps every count exact
    double step = std::ldexp(1.0, -40);
    double limit = 100000 * step;
    struct Count {
        double stop;
        bool passes;
    };
    for (const Count& count : std::vector<Count>{{99999 * step, true},
                                                 {limit, true},
                                                 {std::nextafter(limit, 1.0), false},
                                                 {100001 * step, false}}) {
        std::string label = fmt::format("{} steps", count.stop / step);
        auto run = run_checks(scratch("wire-steps"), fmt::format("steps {:.17g} {:.17g}", count.stop, step));
        if (count.passes) {
            EXPECT_EQ(run.exit_code, 0) << label << ": " << run.errors;
            EXPECT_EQ(run.output, "steps within the limit\n") << label;
        } else {
            EXPECT_NE(run.exit_code, 0) << label;
            EXPECT_NE(run.errors.find("playback_sg13g2_inv_1_input_rise: a stop time of "), std::string::npos)
                << label << ": " << run.errors;
            EXPECT_NE(run.errors.find(" takes more than 100000 steps (Elmore delay of Metal2_25_inv_1 "),
                      std::string::npos)
                << label << ": " << run.errors;
        }
    }
}

// The resistors of Metal3_1600_inv_1 are scaled so that the first pass takes 99900 and 100100
// steps (tests/cases/wires/bench_steps_cases.py). Neither run reaches ngspice.
TEST(WireBench, TreeJustInsideTheStepLimitReachesTheRun) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto run = run_bench("steps-inside", fmt::format("--partial --wires '{}'", (cases / "bench_steps_inside").string()),
                         "", "/nonexistent");
    EXPECT_NE(run.exit_code, 0);
    EXPECT_NE(run.errors.find("cannot start ngspice"), std::string::npos) << run.errors;
    EXPECT_EQ(run.errors.find("steps"), std::string::npos) << run.errors;

    // Both written decks
    for (const std::string edge : {"rise", "fall"}) {
        fs::path deck = scratch_root() / "wire-bench-steps-inside" / ("playback_sg13g2_inv_1_input_" + edge) /
                        "wire_playback.sp";
        double steps = deck_steps(deck);
        EXPECT_LE(steps, 100000) << deck;
        EXPECT_GT(steps, 99800) << deck;
        EXPECT_NE(read_text(deck).find("\nrepeat 4\n"), std::string::npos) << deck;
    }
}

TEST(WireBench, TreeJustPastTheStepLimitFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto run = run_bench("steps-past", fmt::format("--partial --wires '{}'", (cases / "bench_steps_past").string()),
                         "", "/nonexistent");
    EXPECT_NE(run.exit_code, 0);
    EXPECT_TRUE(run.figures.empty());
    EXPECT_NE(run.errors.find("playback_bench: error: playback_sg13g2_inv_1_input_rise: a stop time of "),
              std::string::npos)
        << run.errors;
    EXPECT_NE(run.errors.find("takes more than 100000 steps (Elmore delay of Metal3_1600_inv_1 "), std::string::npos)
        << run.errors;
    EXPECT_EQ(run.errors.find("cannot start ngspice"), std::string::npos) << run.errors;
}

// ----------------------------------------------------------------------
// Load lookup
// ----------------------------------------------------------------------

// The first row of bench_table.lib rises by 3, 4 and 5 ps/fF over loads of 1, 2, 4 and 8 fF,
// and the second row differs everywhere.
TEST(WireBench, RowAtInterpolatesAndExtrapolatesTheFirstRow) {
    const std::vector<std::pair<std::string, double>> points{
        {"0.0015", 0.0115},  // first interval
        {"0.003", 0.017},    // inner interval
        {"0.006", 0.031},    // last interval
        {"0.001", 0.010},    // grid points
        {"0.004", 0.021},
        {"0.008", 0.041},
        {"0.0005", 0.0085},  // below grid, first interval
        {"0.01", 0.051},     // above grid, last interval
    };
    std::string loads;
    for (const auto& point : points) loads += " " + point.first;
    auto run = run_checks(scratch("wire-row"),
                          fmt::format("row '{}' table_cell{}", (cases / "bench_table.lib").string(), loads));
    ASSERT_EQ(run.exit_code, 0) << run.errors;

    // Printed rows against points
    std::map<std::string, double> found;
    std::regex line(R"(row (\S+) (\S+))");
    std::istringstream lines(run.output);
    std::string text;
    std::smatch match;
    while (std::getline(lines, text))
        if (std::regex_match(text, match, line)) found[match[1]] = std::stod(match[2]);
    for (const auto& [load, value] : points) {
        ASSERT_TRUE(found.count(load)) << load << " not in: " << run.output;
        EXPECT_NEAR(found[load], value, 1e-12) << "load " << load << " pF";
    }
}

TEST(WireBench, GarbledTableFails) {
    const std::vector<std::pair<std::string, std::string>> faults{
        {"descending", ":10: cell_rise index_2 0.001, 0.004, 0.002, 0.008 is not strictly ascending"},
        {"repeated", ":24: cell_rise index_2 0.001, 0.001, 0.004, 0.008 is not strictly ascending"},
        {"short_row", ":38: cell_rise row of 3 values against 4 loads"},
        {"garbled_value", ":55: garbled number '0.0x13'"},
        {"no_values", ":66: cell_rise has no values"},
        {"no_loads", ":78: cell_rise has no index_2"},
        {"one_load", ":91: cell_rise row of 1 values against 1 loads"},
    };
    for (const auto& [cell, message] : faults) {
        auto run = run_checks(scratch("wire-row-" + cell),
                              fmt::format("row '{}' {} 0.003", (cases / "bench_table_garbled.lib").string(), cell));
        EXPECT_NE(run.exit_code, 0) << cell;
        EXPECT_EQ(run.output.find("row "), std::string::npos) << cell << ": " << run.output;
        EXPECT_NE(run.errors.find("bench_table_garbled.lib" + message), std::string::npos)
            << cell << ": " << run.errors;
    }
}

// ----------------------------------------------------------------------
// ngspice runs
// ----------------------------------------------------------------------

TEST(WireBench, Sg13g2PlaybackPassesAndExchangedPiFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    std::string header = kit_header("sg13g2", "25");
    auto clean = run_bench("few", fmt::format("--partial --wires '{}'", (cases / "bench_few").string()), header);
    ASSERT_EQ(clean.exit_code, 0) << clean.errors;
    ASSERT_EQ(clean.figures.size(), 2u);
    EXPECT_GE(clean.figures["pi_delay_error_pct"], 0);
    EXPECT_LT(clean.figures["pi_delay_error_pct"], 5);
    EXPECT_GE(clean.figures["pi_slew_error_pct"], 0);
    EXPECT_LT(clean.figures["pi_slew_error_pct"], 5);

    // Four wires, two output edges each, every one within 5% before the 2 ps limit is applied
    std::regex row(R"((Metal[23]_\d+_(?:inv_1|buf_8)) +sg13g2_\S+ +(rise|fall) +\S+ +\S+ +(\S+) +\S+ +\S+ +\S+ +(\S+) )");
    int rows = 0;
    for (auto match = std::sregex_iterator(clean.report.begin(), clean.report.end(), row);
         match != std::sregex_iterator(); ++match, ++rows) {
        EXPECT_LT(std::stod((*match)[3]), 5) << (*match)[1] << " " << (*match)[2] << " delay";
        EXPECT_LT(std::stod((*match)[4]), 5) << (*match)[1] << " " << (*match)[2] << " slew";
    }
    EXPECT_EQ(rows, 8) << clean.report;

    // On the 25 um wire the tree is nearly a lumped load, so the driver-pin delay and slew must lie
    // near the written inv_1 tables at the smallest slew and the total capacitance. This catches a
    // swapped edge, threshold or unit in the bench's own measures.
    fs::path liberty = source_dir / "models/sg13g2" / corner / ("ileff_sg13g2_stdcell_" + corner + ".lib");
    double load = (tree_capacitance(cases / "bench_few/trees.txt", "Metal2_25_inv_1") + 3.74918e-15) / 1e-12;
    std::regex short_row(
        R"(Metal2_25_inv_1 +sg13g2_inv_1 +(rise|fall) +(\S+) +\S+ +\S+ +\S+ +(\S+) )");
    int edges = 0;
    for (auto match = std::sregex_iterator(clean.report.begin(), clean.report.end(), short_row);
         match != std::sregex_iterator(); ++match, ++edges) {
        std::string edge = (*match)[1];
        auto delay = written_table(liberty, "sg13g2_inv_1", "Y", "cell_" + edge);
        auto slew = written_table(liberty, "sg13g2_inv_1", "Y", edge + "_transition");
        double table_delay = liberty::lookup(delay, delay.slew.front(), load) * 1e3;
        double table_slew = liberty::lookup(slew, slew.slew.front(), load) * 1e3;
        std::cout << fmt::format("Metal2_25_inv_1 {}: delay {} ps against the table's {:.3f} ps, slew {} ps against {:.3f} ps\n",
                                 edge, std::string((*match)[2]), table_delay, std::string((*match)[3]), table_slew);
        EXPECT_NEAR(std::stod((*match)[2]) / table_delay, 1, 0.02) << edge << " delay, table " << table_delay;
        EXPECT_NEAR(std::stod((*match)[3]) / table_slew, 1, 0.02) << edge << " slew, table " << table_slew;
    }
    EXPECT_EQ(edges, 2) << clean.report;

    // C_near and C_far exchanged
    auto exchanged =
        run_bench("exchanged", fmt::format("--partial --wires '{}'", (cases / "bench_exchanged").string()), header);
    ASSERT_EQ(exchanged.exit_code, 0) << exchanged.errors;
    std::cout << fmt::format("pi_delay_error_pct {:.4g} clean, {:.4g} with C_near and C_far exchanged (worst {})\n",
                             clean.figures["pi_delay_error_pct"], exchanged.figures["pi_delay_error_pct"],
                             worst_case(exchanged.report, "pi_delay_error_pct"));
    EXPECT_GT(exchanged.figures["pi_delay_error_pct"], 15);
    EXPECT_NE(worst_case(exchanged.report, "pi_delay_error_pct").find("_1600_buf_8 "), std::string::npos)
        << exchanged.report;
}

TEST(WireBench, FailedRunFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    std::string wires = fmt::format("--partial --wires '{}'", (cases / "bench_few").string());

    // Models that ngspice cannot find
    auto missing = run_bench("no-models", wires, ".lib \"/nonexistent/models.lib\" mos_tt\n.temp 25\n");
    EXPECT_NE(missing.exit_code, 0);
    EXPECT_TRUE(missing.figures.empty());
    EXPECT_NE(missing.errors.find("ngspice run failed"), std::string::npos) << missing.errors;
    EXPECT_NE(missing.errors.find("/nonexistent/models.lib"), std::string::npos) << missing.errors;

    // Header at another temperature
    auto hot = run_bench("hot-header", wires, kit_header("sg13g2", "30"));
    EXPECT_NE(hot.exit_code, 0);
    EXPECT_TRUE(hot.figures.empty());
    EXPECT_NE(hot.errors.find("analysis at 30"), std::string::npos) << hot.errors;
}
