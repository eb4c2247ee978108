// ======================================================================
// test_stage_bench.cpp  Ceff and stage delay bench of the sign-off
// ======================================================================
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "bench_run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff::test;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;
const fs::path cases = source_dir / "tests/cases/stages";
const fs::path trees = source_dir / "tests/cases/wires/bench_sg13g2";
const std::string corner = "typ_1p20V_25C";

// Runs the bench as the sign-off starts it at typ_1p20V_25C of ihp-sg13g2
BenchRun run_bench(const std::string& name, const std::string& arguments, const std::string& header = "",
                   const std::string& path = "", const std::string& kit = "sg13g2") {
    const BenchCall call{"src/stages/stage_bench.py", kit, corner, "1.2", "25", "stages_bench.txt"};
    return run_signoff_bench(call, scratch("stage-bench-" + name), arguments, header, path);
}

BenchRun run_results(const std::string& name, const std::string& file) {
    return run_bench(name, fmt::format("--results '{}'", (cases / file).string()));
}

// The case files hold three of the kit's eight wires
std::string stages_of(const std::string& folder) {
    return fmt::format("--stages '{}' --wires '{}' --partial", (cases / folder).string(), trees.string());
}

double percent(double reference, double value) {
    return std::abs(value - reference) / reference * 100;
}

// One stage_checks.py command
CheckRun run_checks(const std::string& name, const std::string& arguments) {
    return run_script(scratch("stage-checks-" + name), "tests/cases/stages/stage_checks.py", arguments);
}

// The bench on the six sg13g2_inv_1 cases of tests/cases/stages/stages_sg13g2, run once
const BenchRun& sg13g2_run() {
    static const BenchRun run = [] {
        auto start = std::chrono::steady_clock::now();
        auto out = run_bench("sg13g2", stages_of("stages_sg13g2"), kit_header("sg13g2", "25"));
        std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
        std::cout << fmt::format("stage bench on 6 cases: {:.1f} s\n", seconds.count());
        return out;
    }();
    return run;
}

// Report rows: tree, total, OpenSTA Ceff, reference, stage error (%), receiver term and judged or left
struct Row {
    std::string tree;
    double total, sta_ceff, reference, stage_error, receiver;
    std::string judged;
};

std::vector<Row> report_rows(const std::string& report) {
    std::regex row(R"(\n\d+ +sg13g2_inv_1 +A +- +\S+ +(\S+) +\S+ +(\S+) +\S+ +(\S+) +(\S+))"
                   R"((?: +\S+){20} +(\S+)(?: +\S+){3} +(\S+) +(yes|left))");
    std::vector<Row> rows;
    std::smatch match;
    std::string rest = report;
    while (std::regex_search(rest, match, row)) {
        rows.push_back({match[1], std::stod(match[2]), std::stod(match[3]), std::stod(match[4]), std::stod(match[5]),
                        std::stod(match[6]), match[7]});
        rest = match.suffix();
    }
    return rows;
}

}  // namespace

// ----------------------------------------------------------------------
// Figures from measured cases
// ----------------------------------------------------------------------

TEST(StageBench, ResultsGiveBothFiguresAsByHand) {
    auto run = run_results("results", "stage_results.txt");
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    ASSERT_EQ(run.figures.size(), 2u) << run.errors;

    // Ceff of every case: 95 against 97 fF, 33 against 32 fF, 5.5 against 5.5 fF
    double ceff = std::max({percent(97, 95), percent(32, 33), 0.0});
    EXPECT_NEAR(run.figures["ceff_error_pct"], ceff, 1e-4);
    EXPECT_EQ(worst_case(run.report, "ceff_error_pct"), "sg13g2_inv_1 A fall Metal2_400_inv_1 18.6ps") << run.report;

    // The 9 ps and 2.5 ps stage errors exceed 2 ps, the 1.5 ps one (5.5%) does not
    double stage = std::max(percent(270, 261), percent(108, 110.5));
    EXPECT_NEAR(run.figures["stage_delay_error_pct"], stage, 1e-4);
    EXPECT_EQ(worst_case(run.report, "stage_delay_error_pct"), "sg13g2_inv_1 A rise Metal3_1600_inv_1 18.6ps")
        << run.report;
    EXPECT_NE(run.report.find("(2 of 3 cases judged)"), std::string::npos) << run.report;

    // Every case and the skipped one are listed
    for (const std::string wire : {"Metal3_1600_inv_1", "Metal2_400_inv_1", "Metal2_25_inv_1"})
        EXPECT_NE(run.report.find(wire), std::string::npos) << wire;
    EXPECT_NE(run.report.find("Not built, total above the driver's max_capacitance (1;"), std::string::npos);
    EXPECT_NE(run.report.find("\n  sg13g2_inv_1 A rise 1.86e-11 Metal3_6400_inv_1 4.2e-13 3e-13\n"), std::string::npos)
        << run.report;

    // OpenSTA's stage is its driver plus wire delay: 230 + 40 ps against 270 ps
    std::regex first(R"(\n0 +sg13g2_inv_1 .* 261\.000 +270\.000 +270\.000 +3\.333 +9\.000 +0\.000 +0\.000 +-2\.000 +yes\n)");
    EXPECT_TRUE(std::regex_search(run.report, first))
        << run.report;
}

TEST(StageBench, LeftOutCaseIsReportedButNotJudged) {
    // Metal3_1600 left out: the stage figure falls to the 108 against 110.5 ps case, Ceff keeps every case
    auto run = run_results("left", "stage_results_left.txt");
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    EXPECT_NEAR(run.figures["stage_delay_error_pct"], percent(108, 110.5), 1e-4);
    EXPECT_NEAR(run.figures["ceff_error_pct"], std::max(percent(97, 95), percent(32, 33)), 1e-4);
    EXPECT_NE(run.report.find("1 cases are left out of stage_delay_error_pct"), std::string::npos) << run.report;
    EXPECT_NE(run.report.find(fmt::format("the worst {:.4g}% (sg13g2_inv_1 A rise Metal3_1600_inv_1 18.6ps)",
                                          percent(270, 261))),
              std::string::npos)
        << run.report;
    EXPECT_TRUE(std::regex_search(run.report, std::regex(R"(\n0 +sg13g2_inv_1 .* left\n)"))) << run.report;

    // A left line of a case that is not there
    auto unknown = run_results("left-unknown", "stage_results_left_unknown.txt");
    EXPECT_NE(unknown.exit_code, 0);
    EXPECT_NE(unknown.errors.find("left line of case 3, which is not given before it"), std::string::npos)
        << unknown.errors;
}

TEST(StageBench, WorstIsTheSameInBothOrders) {
    auto forward = run_results("forward", "stage_order_forward.txt");
    auto backward = run_results("backward", "stage_order_backward.txt");
    expect_same_worst(forward, backward, {"ceff_error_pct", "stage_delay_error_pct"});

    // Two cases tie on both figures, so the name decides
    const std::string tied = "sg13g2_inv_1 A rise Metal3_400_inv_1 18.6ps";
    expect_figures(forward,
                   {{"ceff_error_pct", percent(31, 30), tied}, {"stage_delay_error_pct", percent(105, 100), tied}});
}

TEST(StageBench, ErrorJustPastTheLimitIsJudged) {
    // 2.01 ps is judged; the 1.99 ps case would give 9.95%. Both Ceff errors are zero, so the name decides.
    auto run = run_results("limit", "stage_limit.txt");
    const std::string judged = "sg13g2_inv_1 A rise Metal2_400_inv_1 18.6ps";
    expect_figures(run, {{"stage_delay_error_pct", percent(100, 102.01), judged}, {"ceff_error_pct", 0, judged}});
    EXPECT_NE(run.report.find("(1 of 2 cases judged)"), std::string::npos) << run.report;
}

TEST(StageBench, GarbledOrAbsentResultsFail) {
    expect_failure(run_results("garbled-results", "stage_results_garbled.txt"),
                   {"stage_results_garbled.txt:8: garbled number '9.5x-14'"});
    expect_failure(run_results("absent-results", "stage_nothing.txt"), {"stage_nothing.txt: results file not found"});
}

// ----------------------------------------------------------------------
// Stages file of the stage step
// ----------------------------------------------------------------------

TEST(StageBench, FaultyStagesFileFailsNamingFileAndLine) {
    struct Fault {
        std::string folder, line, message;
    };
    const std::vector<Fault> faults{
        {"stages_absent", "", "stages file not found"},
        {"stages_garbled", ":9", "garbled number '1.2x3e-14'"},
        {"stages_foreign", ":6", "kit sky130A, but the bench runs ihp-sg13g2"},
        {"stages_fields", ":9", "expected 'case' with 15 fields"},
        {"stages_order", ":9", "case 1 is out of order, 0 is expected"},
        {"stages_no_sta", ":9", "case 0 has no sta line"},
        {"stages_tree", ":9", "tree Metal2_800_inv_1 of case 0 is not in"},
        {"stages_total", ":9", "of case 0, but Metal2_25_inv_1 and the receiver hold"},
        {"stages_receiver", ":8", "receiver capacitance 3.74918895e-15 F, but"},
        {"stages_no_case", "", "no case"},
    };
    for (const auto& fault : faults) {
        SCOPED_TRACE(fault.folder);
        std::string named = (cases / fault.folder / corner / "stages.txt").string() + fault.line + ": ";
        expect_failure(run_bench(fault.folder, stages_of(fault.folder), "* no models\n"),
                       {"stage_bench: error: " + named, fault.message});
    }

    // A kit that is not there
    expect_failure(run_bench("nokit", stages_of("stages_sg13g2"), "* no models\n", "", "nokit"),
                   {"kits/nokit.toml: kit description not found"});
}

// A total 0.09% above the tree and receiver passes every check and reaches the run, which fails with no
// ngspice on the path.
TEST(StageBench, TotalJustInsideTheMatchReachesTheRun) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    expect_failure(run_bench("total-inside", stages_of("stages_total_inside"), "* no models\n", "/nonexistent"),
                   {"cannot start ngspice"});
}

// ----------------------------------------------------------------------
// Logs of the decks
// ----------------------------------------------------------------------

namespace {

const std::string analysis = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";

std::string repeated(const std::string& line, int count) {
    std::string text;
    for (int pass = 0; pass < count; ++pass) text += line;
    return text;
}

// Log of a one-case lumped deck (case 0 of tests/cases/stages/stage_checks.py, a falling output)
std::string lumped_log(const std::string& bisect, int analyses = 17, const std::string& settle = "0 7.82E-10") {
    std::string text = "Circuit: * ileff stage bisection: sg13g2_inv_1 into lumped capacitors, input rise\n";
    text += repeated(analysis, analyses);
    if (!settle.empty()) text += "ileff: settle " + settle + "\n";
    text += "ileff: start 0 1.2\n";
    if (!bisect.empty()) text += "ileff: bisect 0 " + bisect + "\n";
    return text;
}

std::string trees_log(const std::string& start, const std::string& values) {
    std::string text = "Circuit: * ileff stage trees: sg13g2_inv_1 into rc trees, input rise\n" + analysis;
    text += "ileff: settle 0 7.82E-10\n";
    if (!start.empty()) text += "ileff: start 0 " + start + "\n";
    if (!values.empty()) text += "ileff: case 0 " + values + "\n";
    return text;
}

CheckRun judge(const std::string& kind, const std::string& name, const std::string& log) {
    fs::path file = scratch("stage-log-" + name) / ("stage_" + kind + ".log");
    std::ofstream(file) << log;
    return run_checks(name, fmt::format("log {} '{}'", kind, file.string()));
}

}  // namespace

TEST(StageBench, BisectionThatMovedBothEndsGivesTheMidpoint) {
    auto run = judge("lumped", "inside", lumped_log("9.68974E-14 9.68995E-14 9 7"));
    ASSERT_EQ(run.exit_code, 0) << run.output << run.errors;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(run.output, match, std::regex(R"(case 0 (\S+)\n)"))) << run.output;
    EXPECT_NEAR(std::stod(match[1]), (9.68974e-14 + 9.68995e-14) / 2, 1e-24);
}

TEST(StageBench, BisectionAtEitherEndOfItsBracketFails) {
    struct Bracket {
        std::string name, bisect, fault;
    };
    const std::string named = "fault case 0 sg13g2_inv_1 A rise Metal3_1600_inv_1 18.6ps: bisection ended at ";
    const std::vector<Bracket> brackets{
        // Never raised: the target lies below every load but the lowest
        {"low-end", "0 2.06158E-18 0 16", named + "the low end of its bracket, below 2.06158e-18 F\n"},
        // Never lowered: Ceff above 1.25 times the total
        {"high-end", "1.35084E-13 1.35086E-13 16 0",
         named + "the high end of its bracket, above 1.35084e-13 F and 1.25 times the total\n"},
        // Fewer steps than the bisection takes
        {"short", "9.68974E-14 9.68995E-14 8 7",
         named + "9.68974e-14 to 9.68995e-14 F after 8 raised and 7 lowered ends\n"},
    };
    for (const auto& bracket : brackets) {
        auto run = judge("lumped", bracket.name, lumped_log(bracket.bisect));
        EXPECT_NE(run.exit_code, 0) << bracket.name;
        EXPECT_EQ(run.output, bracket.fault) << bracket.name;
    }
}

TEST(StageBench, GarbledOrMissingLogLinesFail) {
    struct Log {
        std::string kind, name, text, fault;
    };
    const std::string values = "2.29695E-10 3.37971E-10 2.71614E-10 2.27748E-10 2.69395E-10";
    const std::vector<Log> logs{
        {"trees", "clean", trees_log("1.2 1.2", values), ""},
        {"trees", "garbled-case", trees_log("1.2 1.2", "2.29695E-10 3.3x971E-10 2.71614E-10 2.27748E-10 2.69395E-10"),
         "fault line 5: ileff: case 0 2.29695E-10 3.3x971E-10"},
        {"trees", "short-case", trees_log("1.2 1.2", "2.29695E-10 3.37971E-10 2.71614E-10 2.27748E-10"),
         "fault line 5: unparsed line ileff: case 0 "},
        {"trees", "no-case", trees_log("1.2 1.2", ""), "fault no case line of case 0\n"},
        {"trees", "no-start", trees_log("", values), "fault no start line of case 0\n"},
        {"trees", "wrong-rail", trees_log("1.2 0.0601", values),
         "fault case 0 starts at 0.0601 V, not within 0.06 V of 1.2 V for a fall output\n"},
        {"lumped", "no-bisect", lumped_log(""), "fault no bisect line of case 0\n"},
        {"lumped", "garbled-bisect", lumped_log("9.68974E-14 9.6x8995E-14 9 7"),
         "fault line 21: ileff: bisect 0 9.68974E-14 9.6x8995E-14 9 7\n"},
        {"lumped", "no-settle", lumped_log("9.68974E-14 9.68995E-14 9 7", 17, ""),
         "fault 0 settle lines, not one with two numbers\n"},
        {"lumped", "late", lumped_log("9.68974E-14 9.68995E-14 9 7", 17, "1 7.82E-10"),
         "fault 1 outputs had not passed their far slew threshold at 7.82E-10 s\n"},
        {"lumped", "one-short", lumped_log("9.68974E-14 9.68995E-14 9 7", 16), "fault 16 analyses, not 17 to 20\n"},
    };
    for (const auto& log : logs) {
        auto run = judge(log.kind, log.name, log.text);
        if (log.fault.empty()) {
            EXPECT_EQ(run.exit_code, 0) << log.name << ": " << run.output << run.errors;
            EXPECT_NE(run.output.find("case 0 [2.29695e-10, 3.37971e-10, "), std::string::npos) << run.output;
        } else {
            EXPECT_NE(run.exit_code, 0) << log.name;
            EXPECT_NE(run.output.find(log.fault), std::string::npos) << log.name << ": " << run.output;
        }
    }
}

// ----------------------------------------------------------------------
// Load sweep
// ----------------------------------------------------------------------

TEST(StageBench, SweepCrossingAsByHand) {
    // 40 ps at 10 fF and 46 ps at 11 fF: 44.5 ps lies three quarters of the way
    auto run = run_checks("crossing", "crossing 4.45e-11 9e-15:3.4e-11 1e-14:4e-11 1.1e-14:4.6e-11 1.2e-14:5.2e-11");
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    EXPECT_NEAR(std::stod(run.output.substr(run.output.find(' '))), 10.75e-15, 1e-27) << run.output;

    // Outside the swept delays
    auto outside = run_checks("crossing-outside", "crossing 6e-11 1e-14:4e-11 1.1e-14:4.6e-11");
    EXPECT_NE(outside.exit_code, 0);
    EXPECT_NE(outside.errors.find("the target delay 6e-11 s lies outside the swept delays"), std::string::npos)
        << outside.errors;

    // From a log of six points, and with one point garbled
    std::string log = "Circuit: * ileff stage sweep\n" + repeated(analysis, 7) + "ileff: settle 0 1.55637E-09\n";
    for (int point = 0; point < 6; ++point)
        log += fmt::format("ileff: sweep {}E-14 {}E-10\n", 9.4 + 0.1 * point, 2.2 + 0.02 * point);
    fs::path file = scratch("stage-sweep-log") / "stage_sweep.log";
    std::ofstream(file) << log;
    auto read = run_checks("sweep-log", fmt::format("sweep-log '{}' 2.25e-10", file.string()));
    ASSERT_EQ(read.exit_code, 0) << read.errors;
    EXPECT_NEAR(std::stod(read.output.substr(read.output.find(' '))), 9.65e-14, 1e-25) << read.output;
    std::ofstream(file) << std::regex_replace(log, std::regex("9.6E-14"), "9.6x-14");
    auto garbled = run_checks("sweep-log-garbled", fmt::format("sweep-log '{}' 2.25e-10", file.string()));
    EXPECT_NE(garbled.exit_code, 0);
    EXPECT_NE(garbled.errors.find("ileff: sweep 9.6x-14"), std::string::npos) << garbled.errors;
}

// ----------------------------------------------------------------------
// ngspice runs
// ----------------------------------------------------------------------

TEST(StageBench, Sg13g2RunGivesSmallCeffAndListsEveryCase) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const auto& run = sg13g2_run();
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    ASSERT_EQ(run.figures.size(), 2u);
    std::cout << fmt::format("ceff_error_pct {:.4g} (worst {}), stage_delay_error_pct {:.4g} (worst {})\n",
                             run.figures.at("ceff_error_pct"), worst_case(run.report, "ceff_error_pct"),
                             run.figures.at("stage_delay_error_pct"),
                             worst_case(run.report, "stage_delay_error_pct"));
    EXPECT_LT(run.figures.at("ceff_error_pct"), 5);

    // The reference lies below the total, and OpenSTA's dmp_ceff_elmore within 1% of it, as in the probe
    auto rows = report_rows(run.report);
    ASSERT_EQ(rows.size(), 6u) << run.report;
    for (const auto& row : rows) {
        EXPECT_LT(row.reference, row.total) << row.tree;
        EXPECT_NEAR(row.sta_ceff / row.reference, 1, 0.01) << row.tree;
        EXPECT_LT(row.receiver, 0) << row.tree << ": the receiver's transistors load less than its pin capacitance";
    }
}

// Listed miss: on the 25 um wire the stage delay misses by its receiver term, about -3 ps. Those cases carry
// the kit's left-out reason and stay in the run and the report; the figure judges the others. While a left-out
// case misses, signoff/pending must hold the row that names it, and the row must go once none misses.
TEST(StageBench, Sg13g2StageDelayWithinFivePercent) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const auto& run = sg13g2_run();
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    EXPECT_LT(run.figures.at("stage_delay_error_pct"), 5) << run.report;

    // Left-out cases still measured and printed
    double left_worst = 0;
    int left = 0;
    for (const auto& row : report_rows(run.report)) {
        std::cout << fmt::format("{}: stage error {:.3f}%, receiver term {:.3f} ps, judged {}\n", row.tree,
                                 row.stage_error, row.receiver, row.judged);
        EXPECT_EQ(row.judged, row.tree == "Metal2_25_inv_1" ? "left" : "yes") << row.tree;
        if (row.judged == "left") {
            left_worst = std::max(left_worst, row.stage_error);
            ++left;
        }
    }
    EXPECT_EQ(left, 2);

    // Missed and listed, or met and no longer listed
    bool listed = read_text(source_dir / "signoff/pending").find("ileff:stages:sg13g2_inv_1_short_wires ") !=
                  std::string::npos;
    if (left_worst >= 5) std::cout << fmt::format("listed miss: the 25 um stage delay misses by {:.4g}%\n", left_worst);
    EXPECT_EQ(left_worst >= 5, listed) << "left-out cases miss by " << left_worst << "%, pending row "
                                       << (listed ? "present" : "absent");
}

TEST(StageBench, CasesIntoOnlySomeWiresFailWithoutPartial) {
    auto run = run_bench("incomplete", fmt::format("--stages '{}' --wires '{}'", (cases / "stages_sg13g2").string(),
                                                   trees.string()),
                         "* no models\n");
    EXPECT_NE(run.exit_code, 0);
    EXPECT_NE(run.errors.find("sg13g2_inv_1 fall at 18.6 ps has no case into Metal2_100_inv_1"), std::string::npos)
        << run.errors;
}

TEST(StageBench, SweepAgreesWithTheBisection) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    const auto& run = sg13g2_run();
    ASSERT_EQ(run.exit_code, 0) << run.errors;

    // Case 4, Metal3_1600_inv_1 with a rising input
    fs::path results = scratch_root() / "stage-bench-sg13g2" / "stages_results.txt";
    std::string command = fmt::format("sweep sg13g2 '{}' 4 '{}'", results.string(),
                                      scratch("stage-sweep").string());
    std::string environment = fmt::format("SIGNOFF_CORNER={} SIGNOFF_VDD=1.2 SIGNOFF_TEMP=25 SIGNOFF_HEADER='{}' ",
                                          corner, (scratch_root() / "stage-bench-sg13g2" / "header.spice").string());
    auto sweep = run_script(scratch("stage-sweep-run"), "tests/cases/stages/stage_checks.py", command, environment);
    ASSERT_EQ(sweep.exit_code, 0) << sweep.errors;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(sweep.output, match, std::regex(R"(difference (\S+) %)"))) << sweep.output;
    std::cout << sweep.output;
    EXPECT_LT(std::abs(std::stod(match[1])), 1) << sweep.output;
}

TEST(StageBench, CeffEqualToTheTotalOnALongWireGivesALargeFigure) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto run = run_bench("ceff-total", stages_of("stages_ceff_total"), kit_header("sg13g2", "25"));
    ASSERT_EQ(run.exit_code, 0) << run.errors;

    // The 1600 um references lie 8 to 12% below the 108 fF total
    std::cout << fmt::format("ceff_error_pct {:.4g} with Ceff equal to the total\n", run.figures["ceff_error_pct"]);
    EXPECT_GT(run.figures["ceff_error_pct"], 8);
    EXPECT_EQ(worst_case(run.report, "ceff_error_pct"), "sg13g2_inv_1 A rise Metal3_1600_inv_1 18.6ps") << run.report;
}

TEST(StageBench, FailedRunFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";

    // Models that ngspice cannot find, and a header at another temperature
    const std::string nowhere = ".lib \"/nonexistent/models.lib\" mos_tt\n.temp 25\n";
    expect_failure(run_bench("no-models", stages_of("stages_sg13g2"), nowhere),
                   {"ngspice run failed", "/nonexistent/models.lib"});
    expect_failure(run_bench("hot-header", stages_of("stages_sg13g2"), kit_header("sg13g2", "30")), {"analysis at 30"});
}
