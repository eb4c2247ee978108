// ======================================================================
// test_small_cells.cpp  inv_1 and buf_1 on a 2x2 grid, both kits
// ======================================================================
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <memory>
#include <regex>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cells/characterise.h"
#include "cells/grid_file.h"
#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;

// One shared run per kit
struct KitRun {
    Kit kit;
    cells::Characterisation result;
    std::map<std::string, double> second_deck;
    std::string progress;
    std::string failure;
};

const KitRun& kit_run(const std::string& name) {
    static std::map<std::string, std::unique_ptr<KitRun>> runs;
    auto& slot = runs[name];
    if (slot) return *slot;
    slot = std::make_unique<KitRun>();
    KitRun& run = *slot;
    if (!std::getenv("PDK_ROOT")) {
        run.failure = "PDK_ROOT is not set, so the kit cannot be run";
        return run;
    }
    try {
        run.kit = load_kit(source_dir / "kits", name);
        const Corner& corner = run.kit.corners.front();
        auto folder = test::scratch("small-" + name);

        // One pass on two_by_two.toml
        cells::Options options;
        options.decks = source_dir / "decks";
        options.runs = folder;
        options.jobs = 2;
        options.max_passes = 1;
        options.grid = cells::read_grid(source_dir / "tests/cases/grids/two_by_two.toml");
        std::ostringstream progress;
        options.progress = &progress;
        run.result = cells::characterise(run.kit, corner, {"inv_1", "buf_1"}, options);
        run.progress = progress.str();

        // Second deck, same models
        auto text = spice::read_template(source_dir / "tests/cases/decks" / fmt::format("inv_1_{}.sp", name));
        std::string models;
        for (const auto& line : corner.models) models += line + "\n";
        spice::Run deck;
        deck.name = "second_deck";
        deck.deck = spice::fill_template(text, {{"models", models}, {"netlist", run.kit.netlist}}, "inv_1 deck");
        deck.rules.temperatures.assign(1, corner.temperature);
        deck.rules.expected = {"leak_low",   "leak_high",  "cap_rise",  "cap_fall",
                               "delay_fall", "delay_rise", "slew_fall", "slew_rise"};
        spice::Runner runner(folder, run.kit, 1, nullptr);
        run.second_deck = runner.run({deck}).front().log.values;
    } catch (const std::exception& error) {
        run.failure = error.what();
    }
    return run;
}

const liberty::Cell* written(const KitRun& run, const std::string& short_name) {
    for (const auto& cell : run.result.library.cells)
        if (cell.name == run.kit.cell_name(short_name)) return &cell;
    for (const auto& summary : run.result.cells)
        if (summary.name == run.kit.cell_name(short_name)) ADD_FAILURE() << summary.name << ": " << summary.left_out;
    return nullptr;
}

// inv_1 against the second deck
void compare_inverter(const std::string& name) {
    const KitRun& run = kit_run(name);
    ASSERT_TRUE(run.failure.empty()) << run.failure;
    const liberty::Cell* cell = written(run, "inv_1");
    ASSERT_NE(cell, nullptr);
    const auto& header = run.result.library.header;
    ASSERT_EQ(cell->inputs.size(), 1u);

    // Pin capacitance
    double rise = cell->inputs[0].rise_capacitance * header.capacitance_unit;
    double fall = cell->inputs[0].fall_capacitance * header.capacitance_unit;
    EXPECT_NEAR(rise, run.second_deck.at("cap_rise"), 0.01 * run.second_deck.at("cap_rise"));
    EXPECT_NEAR(fall, run.second_deck.at("cap_fall"), 0.01 * run.second_deck.at("cap_fall"));

    // Leakage by state
    std::map<std::string, double> leakage;
    for (const auto& state : cell->leakage) leakage[state.when] = state.value * header.leakage_unit;
    ASSERT_EQ(leakage.count("!A"), 1u);
    ASSERT_EQ(leakage.count("A"), 1u);
    EXPECT_NEAR(leakage["!A"], run.second_deck.at("leak_low"), 0.01 * run.second_deck.at("leak_low"));
    EXPECT_NEAR(leakage["A"], run.second_deck.at("leak_high"), 0.01 * run.second_deck.at("leak_high"));
}

// Written inv_1 delay and slew at the deck's grid point (0.06 ns, 2 fF) against
// the second deck in seconds
void compare_inverter_timing(const std::string& name) {
    const KitRun& run = kit_run(name);
    ASSERT_TRUE(run.failure.empty()) << run.failure;
    const liberty::Cell* cell = written(run, "inv_1");
    ASSERT_NE(cell, nullptr);
    ASSERT_EQ(cell->outputs.size(), 1u);
    ASSERT_EQ(cell->outputs[0].timing.size(), 1u);
    const auto& timing = cell->outputs[0].timing[0];
    double unit = run.result.library.header.time_unit;
    ASSERT_EQ(unit, 1e-9);

    for (const auto& [table, figure] :
         {std::pair<const liberty::Table*, std::string>{&timing.cell_fall, "delay_fall"},
          {&timing.cell_rise, "delay_rise"},
          {&timing.fall_transition, "slew_fall"},
          {&timing.rise_transition, "slew_rise"}}) {
        auto slew = std::find(table->slew.begin(), table->slew.end(), 0.06);
        auto load = std::find(table->load.begin(), table->load.end(), 0.002);
        ASSERT_NE(slew, table->slew.end()) << figure;
        ASSERT_NE(load, table->load.end()) << figure;
        double seconds = unit * table->values(slew - table->slew.begin(), load - table->load.begin());
        double reference = run.second_deck.at(figure);
        EXPECT_NEAR(seconds / reference, 1, 0.01)
            << name << " " << figure << ": written " << seconds << " s, second deck " << reference << " s";
    }
}

// Positive-unate buffer written
void check_buffer(const std::string& name) {
    const KitRun& run = kit_run(name);
    ASSERT_TRUE(run.failure.empty()) << run.failure;
    const liberty::Cell* cell = written(run, "buf_1");
    ASSERT_NE(cell, nullptr) << "buf_1 was left out";
    ASSERT_EQ(cell->outputs.size(), 1u);
    ASSERT_EQ(cell->outputs[0].timing.size(), 1u);
    const auto& timing = cell->outputs[0].timing[0];
    EXPECT_EQ(timing.sense, "positive_unate");
    for (const auto* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition})
        EXPECT_GT(table->values.minCoeff(), 0);
}

// Static deck and pass decks
void check_decks(const std::string& name) {
    const KitRun& run = kit_run(name);
    ASSERT_TRUE(run.failure.empty()) << run.failure;
    ASSERT_EQ(run.result.cells.size(), 2u);
    for (const auto& cell : run.result.cells) EXPECT_EQ(cell.processes, cell.passes + 1) << cell.name;
    EXPECT_EQ(run.result.processes, 4);
}

// The deck total of every progress line stays at the first line's four
void check_progress(const std::string& name) {
    const KitRun& run = kit_run(name);
    ASSERT_TRUE(run.failure.empty()) << run.failure;
    std::smatch match;
    std::regex first("decks 0 done of (\\d+) at most");
    ASSERT_TRUE(std::regex_search(run.progress, match, first)) << run.progress;
    EXPECT_EQ(match[1], "4") << run.progress;
    std::regex deck_line("\\[(\\d+)/(\\d+)\\] ");
    int lines = 0;
    for (auto it = std::sregex_iterator(run.progress.begin(), run.progress.end(), deck_line);
         it != std::sregex_iterator(); ++it, ++lines)
        EXPECT_EQ((*it)[2], "4") << run.progress;
    EXPECT_EQ(lines, 4) << run.progress;
}

}  // namespace

TEST(SmallCells, Sky130InverterMatchesASecondDeck) {
    compare_inverter("sky130");
}

TEST(SmallCells, Sg13g2InverterMatchesASecondDeck) {
    compare_inverter("sg13g2");
}

TEST(SmallCells, Sky130InverterTimingMatchesASecondDeck) {
    compare_inverter_timing("sky130");
}

TEST(SmallCells, Sg13g2InverterTimingMatchesASecondDeck) {
    compare_inverter_timing("sg13g2");
}

TEST(SmallCells, Sky130ProgressTotalHoldsFromTheFirstLine) {
    check_progress("sky130");
}

TEST(SmallCells, Sky130BufferIsCharacterised) {
    check_buffer("sky130");
}

TEST(SmallCells, Sg13g2BufferIsCharacterised) {
    check_buffer("sg13g2");
}

TEST(SmallCells, Sky130OneDeckACellAndPass) {
    check_decks("sky130");
}

TEST(SmallCells, Sg13g2OneDeckACellAndPass) {
    check_decks("sg13g2");
}
