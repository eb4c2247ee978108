// ======================================================================
// support.h  shared helpers of the unit tests
// ======================================================================
#pragma once

#include <filesystem>
#include <fstream>
#include <cmath>
#include <initializer_list>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "kit/error.h"
#include "kit/kit.h"
#include "liberty/library.h"
#include "spice/deck.h"
#include "spice/run.h"

namespace ileff::test {

// 50% delays, 20/80 slews, no derate, as both kits' headers
inline liberty::Header plain_header() {
    liberty::Header header;
    header.time_unit = 1e-9;
    header.capacitance_unit = 1e-12;
    header.voltage_unit = 1;
    header.leakage_unit = 1e-9;
    header.input_threshold_rise = header.input_threshold_fall = 0.5;
    header.output_threshold_rise = header.output_threshold_fall = 0.5;
    header.slew_lower_rise = header.slew_lower_fall = 0.2;
    header.slew_upper_rise = header.slew_upper_fall = 0.8;
    header.slew_derate = 1;
    return header;
}

// Error holding all pieces
template <typename Call>
void expect_error(Call call, std::initializer_list<std::string> pieces) {
    try {
        call();
        ADD_FAILURE() << "no ileff::Error thrown";
    } catch (const Error& error) {
        std::string message = error.what();
        for (const std::string& piece : pieces)
            EXPECT_NE(message.find(piece), std::string::npos) << "'" << piece << "' not in: " << message;
    }
}

// Whole file as text; a file that cannot be read fails the test
inline std::string read_text(const std::filesystem::path& file) {
    std::ifstream in(file, std::ios::binary);
    EXPECT_TRUE(in) << "cannot read " << file;
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

// Field value of a technology file, or NaN when absent
inline double field(const std::string& text, const std::string& name) {
    std::smatch match;
    std::regex line("(^|\n)" + std::regex_replace(name, std::regex(R"(([>\-]))"), R"(\$1)") + R"( = (\S+))");
    if (!std::regex_search(text, match, line)) return std::nan("");
    return std::stod(match[2]);
}

// Root of every scratch folder of this test process; scratch.cpp removes it
// after the last test
inline std::filesystem::path scratch_root() {
    return std::filesystem::temp_directory_path() / fmt::format("ileff-test-{}", getpid());
}

// Empty folder under the scratch root
inline std::filesystem::path scratch(const std::string& name) {
    auto folder = scratch_root() / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// Deck of tests/cases/decks at the kit's first corner, run once in its own
// scratch folder; the log must hold every expected value
inline spice::LogResult run_case_deck(const Kit& kit, const std::string& name,
                                      const std::vector<std::string>& expected,
                                      std::map<std::string, std::string> values = {}) {
    const Corner& corner = kit.corners.front();
    values["models"] = spice::model_lines(corner);
    spice::Run deck;
    deck.name = name;
    deck.deck = spice::fill_template(
        spice::read_template(std::filesystem::path(ILEFF_SOURCE_DIR) / "tests/cases/decks" / (name + ".sp")),
        values, name);
    deck.rules.temperatures = {corner.temperature};
    deck.rules.expected = expected;
    spice::Runner runner(scratch(name), kit, 1, nullptr);
    return runner.run({deck}).front().log;
}

}  // namespace ileff::test
