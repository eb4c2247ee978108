// ======================================================================
// bench_run.h  sign-off bench runs of the unit tests
// ======================================================================
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit/kit.h"
#include "support.h"

namespace ileff::test {

struct BenchRun {
    int exit_code = -1;
    std::map<std::string, double> figures;
    std::string errors;
    std::string report;
};

// Models of the kit's first corner at a temperature, as the sign-off writes its header
inline std::string kit_header(const std::string& kit_name, const std::string& temperature) {
    Kit kit = load_kit(std::filesystem::path(ILEFF_SOURCE_DIR) / "kits", kit_name);
    std::string text;
    for (const auto& line : kit.corners.front().models) text += line + "\n";
    return text + ".temp " + temperature + fmt::format("\n.param vdd={:g}\n", kit.vdd);
}

struct BenchCall {
    std::string script;  // below the source tree
    std::string kit;
    std::string corner;
    std::string vdd;
    std::string temperature;
    std::string report;  // file name in the output folder
};

// Runs a bench as the sign-off starts it, with the header text in the output folder. The interpreter
// is found before the bench starts, so that path can leave ngspice out.
inline BenchRun run_signoff_bench(const BenchCall& call, const std::filesystem::path& folder,
                                  const std::string& arguments, const std::string& header,
                                  const std::string& path) {
    std::ofstream(folder / "header.spice") << header;
    std::string command = fmt::format(
        "cd '{}' && python=\"$(python3 -c 'import sys; print(sys.executable)')\" && {}"
        "SIGNOFF_CORNER={} SIGNOFF_VDD={} SIGNOFF_TEMP={} SIGNOFF_HEADER='{}' SIGNOFF_DIR='{}' "
        "\"$python\" {} {} {} > '{}' 2> '{}'",
        ILEFF_SOURCE_DIR, path.empty() ? "" : "PATH='" + path + "' ", call.corner, call.vdd, call.temperature,
        (folder / "header.spice").string(), folder.string(), call.script, call.kit, arguments,
        (folder / "figures.txt").string(), (folder / "errors.txt").string());

    // Exit code and files
    BenchRun out;
    int status = std::system(command.c_str());
    out.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    out.errors = read_text(folder / "errors.txt");
    if (std::filesystem::exists(folder / call.report)) out.report = read_text(folder / call.report);

    // Only figure lines on stdout
    std::istringstream lines(read_text(folder / "figures.txt"));
    std::string line;
    std::regex figure(R"((\w+) = (\S+))");
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_match(line, match, figure))
            out.figures[match[1]] = std::stod(match[2]);
        else
            ADD_FAILURE() << "stray line on stdout: " << line;
    }
    return out;
}

// Worst case of a figure in a bench report
inline std::string worst_case(const std::string& report, const std::string& figure) {
    std::smatch match;
    std::regex line(figure + R"( = \S+  worst (.+?)  \()");
    return std::regex_search(report, match, line) ? std::string(match[1]) : "";
}

// Both runs of the same cases in opposite orders give the same figures and the same worst cases
inline void expect_same_worst(const BenchRun& forward, const BenchRun& backward,
                              std::initializer_list<std::string> figures) {
    ASSERT_EQ(forward.exit_code, 0) << forward.errors;
    ASSERT_EQ(backward.exit_code, 0) << backward.errors;
    for (const std::string& figure : figures) {
        ASSERT_TRUE(forward.figures.count(figure)) << figure;
        EXPECT_NEAR(backward.figures.at(figure), forward.figures.at(figure), 1e-9) << figure;
        EXPECT_EQ(worst_case(backward.report, figure), worst_case(forward.report, figure)) << figure;
    }
}

// Expected figure of a run and its worst case
struct Figure {
    std::string name;
    double value;
    std::string worst;
};

inline void expect_figures(const BenchRun& run, const std::vector<Figure>& figures) {
    ASSERT_EQ(run.exit_code, 0) << run.errors;
    for (const auto& figure : figures) {
        ASSERT_TRUE(run.figures.count(figure.name)) << figure.name << ": " << run.errors;
        EXPECT_NEAR(run.figures.at(figure.name), figure.value, 1e-4) << figure.name;
        EXPECT_EQ(worst_case(run.report, figure.name), figure.worst) << figure.name << "\n" << run.report;
    }
}

// A failed run with no figure, whose errors hold every piece
inline void expect_failure(const BenchRun& run, std::initializer_list<std::string> pieces) {
    EXPECT_NE(run.exit_code, 0);
    EXPECT_TRUE(run.figures.empty()) << run.errors;
    for (const std::string& piece : pieces)
        EXPECT_NE(run.errors.find(piece), std::string::npos) << "'" << piece << "' not in: " << run.errors;
}

struct CheckRun {
    int exit_code = -1;
    std::string output;
    std::string errors;
};

// One command of a check script below the source tree, environment assignments ahead of it
inline CheckRun run_script(const std::filesystem::path& folder, const std::string& script,
                           const std::string& arguments, const std::string& environment = "") {
    std::string command =
        fmt::format("cd '{}' && {}python3 {} {} > '{}' 2> '{}'", ILEFF_SOURCE_DIR, environment, script, arguments,
                    (folder / "output.txt").string(), (folder / "errors.txt").string());
    CheckRun out;
    int status = std::system(command.c_str());
    out.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    out.output = read_text(folder / "output.txt");
    out.errors = read_text(folder / "errors.txt");
    return out;
}

}  // namespace ileff::test
