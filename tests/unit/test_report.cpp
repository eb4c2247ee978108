// ======================================================================
// test_report.cpp  tests of the characterisation report text
// ======================================================================
#include "report/characterisation.h"

#include <gtest/gtest.h>

#include <string>

namespace ileff::report {
namespace {

const std::string left_out_heading = "Left out of the Liberty:";

std::size_t count(const std::string& text, const std::string& piece) {
    std::size_t found = 0;
    for (auto at = text.find(piece); at != std::string::npos; at = text.find(piece, at + piece.size())) ++found;
    return found;
}

Kit hand_kit() {
    Kit kit;
    kit.name = "sky130";
    kit.process = "sky130A";
    kit.library = "sky130_fd_sc_hd";
    kit.cell_prefix = "sky130_fd_sc_hd__";
    kit.vdd = 1.8;
    return kit;
}

Corner hand_corner() {
    Corner corner;
    corner.name = "tt_025C_1v80";
    corner.temperature = 25;
    corner.liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib";
    return corner;
}

cells::CellSummary cell(const std::string& name, const std::string& left_out = {}) {
    cells::CellSummary summary;
    summary.name = name;
    summary.arcs = 2;
    summary.states = 1;
    summary.written = left_out.empty();
    summary.left_out = left_out;
    return summary;
}

// ----------------------------------------------------------------------
// Cells left out
// ----------------------------------------------------------------------

TEST(ReportCharacterisation, ListsLeftOutCellsUnderOneHeading) {
    const std::string rise_reason =
        "between-point error 6.3% (3.2 ps) of cell_rise at slew 0.35, load 0.012, past 5% and 2 ps";
    const std::string fall_reason =
        "between-point error 7.8% (2.7 ps) of fall_transition at slew 1.2, load 0.05, past 5% and 2 ps";
    cells::Characterisation result;
    result.cells = {cell("sky130_fd_sc_hd__o21ai_2", rise_reason), cell("sky130_fd_sc_hd__inv_1"),
                    cell("sky130_fd_sc_hd__nand2_1", fall_reason)};

    std::string text = characterisation(hand_kit(), hand_corner(), result);

    // One heading, each reason once
    EXPECT_EQ(count(text, left_out_heading), 1u) << text;
    EXPECT_EQ(count(text, "  sky130_fd_sc_hd__o21ai_2: " + rise_reason + "\n"), 1u) << text;
    EXPECT_EQ(count(text, "  sky130_fd_sc_hd__nand2_1: " + fall_reason + "\n"), 1u) << text;
    EXPECT_EQ(count(text, "sky130_fd_sc_hd__inv_1:"), 0u) << text;

    // Both reasons follow the heading
    auto heading = text.find(left_out_heading);
    ASSERT_NE(heading, std::string::npos) << text;
    EXPECT_GT(text.find(rise_reason), heading) << text;
    EXPECT_GT(text.find(fall_reason), heading) << text;
}

TEST(ReportCharacterisation, NoHeadingWhenEveryCellIsWritten) {
    cells::Characterisation result;
    result.cells = {cell("sky130_fd_sc_hd__o21ai_2"), cell("sky130_fd_sc_hd__inv_1")};

    std::string text = characterisation(hand_kit(), hand_corner(), result);

    // No heading, cells still listed
    EXPECT_EQ(count(text, left_out_heading), 0u) << text;
    EXPECT_NE(text.find("sky130_fd_sc_hd__o21ai_2"), std::string::npos) << text;
    EXPECT_NE(text.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << text;
}

// ----------------------------------------------------------------------
// Method note
// ----------------------------------------------------------------------

TEST(ReportCharacterisation, MethodNoteFollowsTheRun) {
    cells::Characterisation defaults;
    defaults.cells = {cell("sky130_fd_sc_hd__inv_1")};
    defaults.ngspice_version = "ngspice-45";
    std::string text = characterisation(hand_kit(), hand_corner(), defaults);
    EXPECT_NE(text.find("from the kit's index values."), std::string::npos) << text;
    EXPECT_NE(text.find("for at most\nthree passes."), std::string::npos) << text;
    EXPECT_NE(text.find("ngspice      ngspice-45,"), std::string::npos) << text;

    cells::Characterisation short_run = defaults;
    short_run.max_passes = 1;
    short_run.grid_given = true;
    text = characterisation(hand_kit(), hand_corner(), short_run);
    EXPECT_NE(text.find("from the grid file given."), std::string::npos) << text;
    EXPECT_NE(text.find("for at most\none pass."), std::string::npos) << text;
}

}  // namespace
}  // namespace ileff::report
