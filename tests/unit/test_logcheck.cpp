// ======================================================================
// test_logcheck.cpp  tests of the ngspice log check
// ======================================================================
#include "spice/logcheck.h"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

namespace ileff::spice {
namespace {

// Logs captured from ngspice 45 in batch mode (ngspice -b deck.sp > out 2>&1)
std::string read_log(const std::string& name) {
    std::string path = std::string(ILEFF_SOURCE_DIR) + "/tests/cases/logs/" + name;
    std::ifstream stream(path, std::ios::binary);
    if (!stream) {
        ADD_FAILURE() << "cannot open " << path;
        return {};
    }
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

// Lines after the anchor line
std::string insert_after(const std::string& log, const std::string& anchor, const std::string& lines) {
    size_t at = log.find(anchor);
    EXPECT_NE(at, std::string::npos) << anchor;
    size_t end = log.find('\n', at);
    return log.substr(0, end + 1) + lines + log.substr(end + 1);
}

std::string replace(std::string log, const std::string& from, const std::string& to) {
    size_t at = log.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return log.replace(at, from.size(), to);
}

int count_with(const LogResult& result, const std::string& piece) {
    int count = 0;
    for (const std::string& fault : result.faults)
        if (fault.find(piece) != std::string::npos) ++count;
    return count;
}

std::string listing(const LogResult& result) {
    std::string text;
    for (const std::string& fault : result.faults) text += "\n  " + fault;
    return text;
}

LogRules rc_rules() {
    LogRules rules;
    rules.temperatures = {25.0};
    rules.expected = {"dx"};
    return rules;
}

// ----------------------------------------------------------------------
// Passing runs
// ----------------------------------------------------------------------

TEST(CheckLog, CleanLogWithSeveralValuesPasses) {
    LogRules rules;
    rules.temperatures = {25.0};
    rules.expected = {"dx", "vb", "qb"};
    LogResult result = check_log(read_log("rc_clean.out"), 0, rules);

    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_EQ(result.analyses, 1);
    ASSERT_EQ(result.values.size(), 3u);
    EXPECT_DOUBLE_EQ(result.values.at("dx"), 6.93151e-10);
    EXPECT_DOUBLE_EQ(result.values.at("vb"), 0.863986);
    EXPECT_DOUBLE_EQ(result.values.at("qb"), -8.63985e-13);
    EXPECT_TRUE(result.not_captured.empty());
}

TEST(CheckLog, Sky130LogAtTwoDeclaredTemperaturesPasses) {
    LogRules rules;
    rules.temperatures = {66.85, 25.0};
    rules.expected = {"tphl_25", "tplh_25", "q_25", "tphl_340k", "tplh_340k"};
    LogResult result = check_log(read_log("inv_two_temps.out"), 0, rules);

    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_EQ(result.analyses, 2);
    ASSERT_EQ(result.values.size(), 5u);
    EXPECT_DOUBLE_EQ(result.values.at("tphl_25"), 2.37769e-11);
    EXPECT_DOUBLE_EQ(result.values.at("q_25"), -1.1148e-14);
    EXPECT_DOUBLE_EQ(result.values.at("tplh_340k"), 4.63799e-11);
}

TEST(CheckLog, HarmlessLinesPass) {
    std::string log = insert_after(read_log("rc_clean.out"), "No. of Data Rows",
                                   "Warning: m=xx on .subckt line will override multiplier m hierarchy!\n"
                                   "option SCALE: Scale is set to 1e-06 for instance and model parameters\n"
                                   "Note: Compatibility modes selected: hs a\n"
                                   " Reference value :  0.00000e+00\n"
                                   "Warning: model parameter errorflag is ignored\n"
                                   "Warning from checkvalid: vector nosuch is not available or has zero length.\n"
                                   "ileff: arc_error = 0.5\n");
    LogResult result = check_log(log, 0, rc_rules());
    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_DOUBLE_EQ(result.values.at("arc_error"), 0.5);
}

TEST(CheckLog, ValueSpellingsOfNgspiceEcho) {
    std::string log = insert_after(read_log("rc_clean.out"), "ileff: qb",
                                   "ileff: a = 6.93142E-10\n"
                                   "ileff: b = 0.693142\n"
                                   "ileff: c = -1.2e-12\n"
                                   "ileff: d=+3\n"
                                   "ileff: arc[0]/rise = 1E-09\r\n");
    LogResult result = check_log(log, 0, rc_rules());
    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_DOUBLE_EQ(result.values.at("a"), 6.93142e-10);
    EXPECT_DOUBLE_EQ(result.values.at("b"), 0.693142);
    EXPECT_DOUBLE_EQ(result.values.at("c"), -1.2e-12);
    EXPECT_DOUBLE_EQ(result.values.at("d"), 3.0);
    EXPECT_DOUBLE_EQ(result.values.at("arc[0]/rise"), 1e-9);
}

// ----------------------------------------------------------------------
// Rule 1: exit code
// ----------------------------------------------------------------------

TEST(CheckLog, NonZeroExitFails) {
    LogResult result = check_log(read_log("rc_clean.out"), 1, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "exited with code 1"), 1);

    // Negative exit code
    result = check_log(read_log("rc_clean.out"), -11, rc_rules());
    EXPECT_EQ(count_with(result, "exited with code -11"), 1) << listing(result);
}

// ----------------------------------------------------------------------
// Rule 2: reported failures
// ----------------------------------------------------------------------

TEST(CheckLog, ErrorLineFails) {
    LogResult result = check_log(read_log("rc_error.out"), 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "ngspice reports error"), 1);
    EXPECT_EQ(count_with(result, "line 23"), 1);
    EXPECT_EQ(count_with(result, "\"Error: RHS \"nosuch + 1\" invalid\""), 1);
}

TEST(CheckLog, FatalLineFails) {
    LogResult result = check_log(read_log("rc_fatal.out"), 1, rc_rules());
    EXPECT_FALSE(result.ok());
    EXPECT_EQ(count_with(result, "\"ERROR: fatal error in ngspice, exit(1)\""), 1) << listing(result);
    EXPECT_EQ(count_with(result, "exited with code 1"), 1);

    // Fatal without the word error
    std::string log = insert_after(read_log("rc_clean.out"), "No. of Data Rows", "FATAL: out of memory\n");
    result = check_log(log, 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "ngspice reports fatal"), 1);
}

TEST(CheckLog, CouldNotFindModelFails) {
    LogResult result = check_log(read_log("rc_model_missing.out"), 1, rc_rules());
    EXPECT_EQ(count_with(result, "ngspice reports could not find a valid modelname"), 1) << listing(result);
    EXPECT_EQ(count_with(result, "no analysis"), 1);
}

TEST(CheckLog, NoModelAvailableFails) {
    // The wording after the phrase is composed, not captured from a run
    std::string log = insert_after(read_log("rc_clean.out"),
                                   "Circuit:", "Warning: no model available for instance m.x1.mn0 at w=0.2 l=0.15\n");
    LogResult result = check_log(log, 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "ngspice reports no model available"), 1);
}

TEST(CheckLog, TimestepTooSmallAndAbortFail) {
    LogResult result = check_log(read_log("rc_timestep.out"), 1, rc_rules());
    EXPECT_EQ(count_with(result, "ngspice reports timestep too small"), 1) << listing(result);
    EXPECT_EQ(count_with(result, "ngspice reports simulation(s) aborted"), 1);
    EXPECT_EQ(count_with(result, "\"tran simulation(s) aborted\""), 1);
    EXPECT_EQ(count_with(result, "measure dx failed"), 2);
    EXPECT_EQ(count_with(result, "garbled result line"), 1);
    EXPECT_TRUE(result.values.empty());
}

TEST(CheckLog, SimulationAbortedAloneFails) {
    std::string log = insert_after(read_log("rc_clean.out"), "No. of Data Rows", "op simulation(s) aborted\n");
    LogResult result = check_log(log, 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "simulation(s) aborted"), 1);
}

TEST(CheckLog, SingularMatrixFails) {
    LogResult result = check_log(read_log("rc_singular.out"), 0, rc_rules());
    EXPECT_EQ(result.faults.size(), 6u) << listing(result);
    EXPECT_EQ(count_with(result, "ngspice reports singular matrix"), 6);
    EXPECT_EQ(count_with(result, "log line 1: "), 1);
    EXPECT_DOUBLE_EQ(result.values.at("dx"), 1.03972e-09);
}

TEST(CheckLog, ReportedKindsMatchAnyCase) {
    std::string log = insert_after(read_log("rc_clean.out"), "No. of Data Rows", "TIMESTEP TOO SMALL\nerror\n");
    LogResult result = check_log(log, 0, rc_rules());
    EXPECT_EQ(result.faults.size(), 2u) << listing(result);
}

// ----------------------------------------------------------------------
// Rule 3: failed measures
// ----------------------------------------------------------------------

TEST(CheckLog, DeclaredMayFailMeasurePasses) {
    LogRules rules = rc_rules();
    rules.may_fail = {"dslow"};
    LogResult result = check_log(read_log("rc_may_fail.out"), 0, rules);
    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_EQ(result.not_captured, std::set<std::string>{"dslow"});
    EXPECT_DOUBLE_EQ(result.values.at("dx"), 6.93151e-10);
}

TEST(CheckLog, UndeclaredFailedMeasureFails) {
    LogResult result = check_log(read_log("rc_may_fail.out"), 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 2u) << listing(result);
    EXPECT_EQ(count_with(result, "measure dslow failed and is not declared may-fail"), 2);
    EXPECT_EQ(count_with(result, "\"Error: measure  dslow  trig(TARG) : out of interval\""), 1);
    EXPECT_TRUE(result.not_captured.empty());
}

TEST(CheckLog, Sky130MayFailMeasure) {
    LogRules rules;
    rules.temperatures = {25.0};
    rules.expected = {"tphl", "tplh"};

    // Failing measure declared
    rules.may_fail = {"never"};
    LogResult result = check_log(read_log("inv_may_fail.out"), 0, rules);
    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_EQ(result.not_captured, std::set<std::string>{"never"});

    // Another measure declared
    rules.may_fail = {"tphl"};
    result = check_log(read_log("inv_may_fail.out"), 0, rules);
    EXPECT_EQ(count_with(result, "measure never failed"), 2) << listing(result);
    EXPECT_TRUE(result.not_captured.empty());
}

TEST(CheckLog, MayFailNameIgnoresCase) {
    // ngspice prints measure names in lower case
    LogRules rules = rc_rules();
    rules.may_fail = {"DSlow"};
    LogResult result = check_log(read_log("rc_may_fail.out"), 0, rules);
    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_EQ(result.not_captured, std::set<std::string>{"DSlow"});
}

TEST(CheckLog, DeclaredMeasureFailingForAnotherReasonFails) {
    std::string log =
        replace(read_log("rc_may_fail.out"), "trig(TARG) : out of interval", "trig(TARG) : no such vector as 'v(q)'");
    LogRules rules = rc_rules();
    rules.may_fail = {"dslow"};
    LogResult result = check_log(log, 0, rules);
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "other than out of interval"), 1);
    EXPECT_TRUE(result.not_captured.empty());
}

TEST(CheckLog, DotMeasureEchoOfBatchRun) {
    std::string log = insert_after(read_log("rc_clean.out"), "No. of Data Rows",
                                   "Error: measure  tw  when(WHEN) : out of interval\n"
                                   " .meas tran tw when v(b)=2 failed!\n");

    // Measure declared
    LogRules rules = rc_rules();
    rules.may_fail = {"tw"};
    LogResult result = check_log(log, 0, rules);
    EXPECT_TRUE(result.ok()) << listing(result);
    EXPECT_EQ(result.not_captured, std::set<std::string>{"tw"});

    // Measure undeclared
    result = check_log(log, 0, rc_rules());
    EXPECT_EQ(count_with(result, "measure tw failed"), 2) << listing(result);
}

// ----------------------------------------------------------------------
// Rule 4: values
// ----------------------------------------------------------------------

TEST(CheckLog, MissingExpectedValueFails) {
    LogRules rules = rc_rules();
    rules.expected = {"dx", "tau", "vb"};
    LogResult result = check_log(read_log("rc_clean.out"), 0, rules);
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "expected result tau is missing"), 1);
}

TEST(CheckLog, NanValueFails) {
    LogRules rules = rc_rules();
    rules.expected = {"dx", "slope"};
    LogResult result = check_log(read_log("rc_nan.out"), 0, rules);
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "result slope is not a finite number"), 1);
    EXPECT_EQ(count_with(result, "\"ileff: slope = -NAN\""), 1);
    EXPECT_EQ(result.values.count("slope"), 0u);
}

TEST(CheckLog, InfiniteValuesFail) {
    std::string log = insert_after(read_log("rc_clean.out"), "ileff: qb",
                                   "ileff: ratio = -INF\nileff: gain = inf\nileff: big = 1e999\nileff: n = nan\n");
    LogResult result = check_log(log, 0, rc_rules());
    EXPECT_EQ(result.faults.size(), 4u) << listing(result);
    EXPECT_EQ(count_with(result, "is not a finite number"), 4);
}

TEST(CheckLog, AnalysesMustFollowTheDeclaredSequence) {
    LogRules rules = rc_rules();
    rules.temperatures = {25.0, 30.0};
    std::string log = insert_after(read_log("rc_clean.out"), "ileff: qb",
                                   "Doing analysis at TEMP = 30.000000 and TNOM = 27.000000\n");
    rules.sequence = {25.0, 30.0};
    EXPECT_TRUE(check_log(log, 0, rules).ok()) << listing(check_log(log, 0, rules));

    // Swapped, one short and one over
    rules.sequence = {30.0, 25.0};
    LogResult swapped = check_log(log, 0, rules);
    EXPECT_EQ(count_with(swapped, "analysis 1 at 25 C where the deck runs it at 30 C"), 1) << listing(swapped);
    EXPECT_EQ(count_with(swapped, "analysis 2 at 30 C where the deck runs it at 25 C"), 1) << listing(swapped);
    rules.sequence = {25.0, 30.0, 30.0};
    EXPECT_EQ(count_with(check_log(log, 0, rules), "log holds 2 analyses where the deck runs 3"), 1);
    rules.sequence = {25.0};
    EXPECT_EQ(count_with(check_log(log, 0, rules), "analysis 2 where the deck runs 1"), 1);
}

TEST(CheckLog, MeasureWindowThatIsNotANumberFails) {
    std::string log = insert_after(read_log("rc_clean.out"), "ileff: qb",
                                   "gate_charge         =  0.00000e+00 from=  nan to=  2.10000e-09\n"
                                   "drain_charge        =  -1.81942e-15 from=  0.00000e+00 to=  2.10000e-09\n"
                                   "late_charge         =  nan from=  0.00000e+00 to=  inf\n");
    LogResult result = check_log(log, 0, rc_rules());
    EXPECT_EQ(result.faults.size(), 2u) << listing(result);
    EXPECT_EQ(count_with(result, "measure gate_charge ran over a window"), 1);
    EXPECT_EQ(count_with(result, "measure late_charge ran over a window"), 1);
}

// ----------------------------------------------------------------------
// Rule 5: temperatures
// ----------------------------------------------------------------------

TEST(CheckLog, UndeclaredTemperatureFails) {
    LogRules rules;
    rules.temperatures = {25.0};
    LogResult result = check_log(read_log("inv_two_temps.out"), 0, rules);
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "analysis at 66.85 C"), 1);
    EXPECT_EQ(count_with(result, "\"Doing analysis at TEMP = 66.850000 and TNOM = 27.000000\""), 1);
    EXPECT_EQ(result.analyses, 2);
}

TEST(CheckLog, TemperatureToleranceBothSides) {
    const std::string line = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000";
    auto run = [&](const std::string& temperature) {
        std::string log = replace(read_log("rc_clean.out"), line,
                                  "Doing analysis at TEMP = " + temperature + " and TNOM = 27.000000");
        return check_log(log, 0, rc_rules());
    };

    // Within 1e-6 C
    EXPECT_TRUE(run("25.0000009").ok());
    EXPECT_TRUE(run("24.9999991").ok());

    // Past the tolerance
    EXPECT_FALSE(run("25.0000020").ok());
    EXPECT_FALSE(run("24.9999980").ok());
    EXPECT_FALSE(run("27.000000").ok());
}

TEST(CheckLog, NoDeclaredTemperatureFailsEveryAnalysis) {
    LogRules rules;
    LogResult result = check_log(read_log("inv_two_temps.out"), 0, rules);
    EXPECT_EQ(result.faults.size(), 2u) << listing(result);
    EXPECT_EQ(count_with(result, "declares no temperature"), 2);
}

TEST(CheckLog, GarbledTemperatureFails) {
    std::string log = replace(read_log("rc_clean.out"), "TEMP = 25.000000", "TEMP = 25.0.0");
    LogResult result = check_log(log, 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "garbled temperature"), 1);
    EXPECT_EQ(result.analyses, 1);
}

// ----------------------------------------------------------------------
// Rule 6: garbled logs
// ----------------------------------------------------------------------

TEST(CheckLog, EmptyLogFails) {
    for (const std::string& log : {std::string(), std::string("\n \n\t\n")}) {
        LogResult result = check_log(log, 0, rc_rules());
        EXPECT_EQ(count_with(result, "log is empty"), 1) << listing(result);
        EXPECT_EQ(count_with(result, "expected result dx is missing"), 1);
        EXPECT_FALSE(result.ok());
    }
}

TEST(CheckLog, LogWithoutAnalysisFails) {
    LogResult result = check_log(read_log("rc_no_analysis.out"), 1, LogRules{});
    EXPECT_EQ(count_with(result, "no analysis"), 1) << listing(result);

    // Analysis line removed
    std::string log = replace(read_log("rc_clean.out"), "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "");
    result = check_log(log, 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "no analysis"), 1);
}

TEST(CheckLog, EmptyResultValueIsGarbled) {
    LogRules rules = rc_rules();
    rules.expected = {"dx", "gain"};
    LogResult result = check_log(read_log("rc_garbled.out"), 0, rules);

    // ngspice also reports the failed ln(-1) on three error lines
    ASSERT_EQ(result.faults.size(), 4u) << listing(result);
    EXPECT_EQ(count_with(result, "ngspice reports error"), 3);
    EXPECT_EQ(count_with(result, "garbled result line"), 1);
    EXPECT_EQ(count_with(result, "\"ileff: gain =\""), 1);
    EXPECT_EQ(count_with(result, "missing"), 0);
}

TEST(CheckLog, GarbledResultLinesFail) {
    for (std::string line : {"ileff: x = 1.2.3", "ileff: x = 5 V", "ileff: = 3", "ileff: x 3",
                             "ileff:", "ileff: x = 0x1p3", "ileff: x = 1e", "ileff: x = 2u", "ileff: x == 2"}) {
        std::string log = insert_after(read_log("rc_clean.out"), "ileff: qb", line + "\n");
        LogResult result = check_log(log, 0, rc_rules());
        EXPECT_EQ(result.faults.size(), 1u) << line << listing(result);
        EXPECT_EQ(count_with(result, "garbled"), 1) << line;
        EXPECT_EQ(result.values.count("x"), 0u) << line;
    }
}

TEST(CheckLog, NamePrintedTwiceFails) {
    LogResult result = check_log(read_log("rc_duplicate.out"), 0, rc_rules());
    ASSERT_EQ(result.faults.size(), 1u) << listing(result);
    EXPECT_EQ(count_with(result, "result dx printed twice"), 1);
    EXPECT_DOUBLE_EQ(result.values.at("dx"), 6.93151e-10);
}

}  // namespace
}  // namespace ileff::spice
