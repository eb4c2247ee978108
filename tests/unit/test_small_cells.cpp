// ======================================================================
// test_small_cells.cpp  inv_1 and buf_1 on a 2x2 grid, both kits
// ======================================================================
#include <cstdlib>
#include <filesystem>
#include <map>
#include <memory>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "cells/characterise.h"
#include "cells/grid_file.h"
#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/run.h"

namespace fs = std::filesystem;
using namespace ileff;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;

// One shared run per kit
struct KitRun {
    Kit kit;
    cells::Characterisation result;
    std::map<std::string, double> second_deck;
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
        auto folder = fs::temp_directory_path() / fmt::format("ileff-test-{}-small-{}", getpid(), name);
        fs::remove_all(folder);

        // One pass on two_by_two.toml
        cells::Options options;
        options.decks = source_dir / "decks";
        options.runs = folder;
        options.jobs = 2;
        options.max_passes = 1;
        options.grid = cells::read_grid(source_dir / "tests/cases/grids/two_by_two.toml");
        run.result = cells::characterise(run.kit, corner, {"inv_1", "buf_1"}, options);

        // Second deck, same models
        auto text = spice::read_template(source_dir / "tests/cases/decks" / fmt::format("inv_1_{}.sp", name));
        std::string models;
        for (const auto& line : corner.models) models += line + "\n";
        spice::Run deck;
        deck.name = "second_deck";
        deck.deck = spice::fill_template(text, {{"models", models}, {"netlist", run.kit.netlist}}, "inv_1 deck");
        deck.rules.temperatures.assign(1, corner.temperature);
        deck.rules.expected = {"leak_low", "leak_high", "cap_rise", "cap_fall"};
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

}  // namespace

TEST(SmallCells, Sky130InverterMatchesASecondDeck) {
    compare_inverter("sky130");
}

TEST(SmallCells, Sg13g2InverterMatchesASecondDeck) {
    compare_inverter("sg13g2");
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
