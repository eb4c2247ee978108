// ======================================================================
// test_pending.cpp  tests of the pending list rules
// ======================================================================
#include "report/pending.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

namespace ileff::report {
namespace {

// Faults that start with "line N:" and hold every piece
void expect_fault(const std::vector<std::string>& faults, int line, std::initializer_list<std::string> pieces) {
    std::string prefix = "line " + std::to_string(line) + ":";
    for (const auto& fault : faults) {
        if (fault.rfind(prefix, 0) != 0) continue;
        bool all = true;
        for (const auto& piece : pieces) all = all && fault.find(piece) != std::string::npos;
        if (all) return;
    }
    std::string seen;
    for (const auto& fault : faults) seen += "\n  " + fault;
    ADD_FAILURE() << "no fault on line " << line << " with the expected text; faults:" << seen;
}

// ----------------------------------------------------------------------
// Good rows
// ----------------------------------------------------------------------

TEST(PendingRead, GoodRows) {
    std::string text =
        "sky130:liberty:sky130_fd_sc_hd__mux2_4/tt_025C_1v80/present  mux2_4 is not characterised yet\n"
        "\n"
        "sky130:spec:nmos_dibl\tthe models give no DIBL point at minimum length\n"
        "   \n"
        "ileff:paths:correlation  OpenSTA path run is not part of CI yet\n"
        "sg13g2:liberty  header values still come from the 25 C library\n";
    std::vector<std::string> faults;
    auto rows = read_pending(text, faults);

    EXPECT_TRUE(faults.empty()) << faults.front();
    ASSERT_EQ(rows.size(), 4u);

    EXPECT_EQ(rows[0].line, 1);
    EXPECT_EQ(rows[0].key, "sky130:liberty:sky130_fd_sc_hd__mux2_4/tt_025C_1v80/present");
    EXPECT_EQ(rows[0].name, "sky130");
    EXPECT_EQ(rows[0].check, "liberty");
    EXPECT_EQ(rows[0].item, "sky130_fd_sc_hd__mux2_4/tt_025C_1v80/present");
    EXPECT_EQ(rows[0].reason, "mux2_4 is not characterised yet");

    EXPECT_EQ(rows[1].line, 3);
    EXPECT_EQ(rows[1].name, "sky130");
    EXPECT_EQ(rows[1].check, "spec");
    EXPECT_EQ(rows[1].item, "nmos_dibl");
    EXPECT_EQ(rows[1].reason, "the models give no DIBL point at minimum length");

    EXPECT_EQ(rows[2].line, 5);
    EXPECT_EQ(rows[2].name, "ileff");
    EXPECT_EQ(rows[2].check, "paths");
    EXPECT_EQ(rows[2].item, "correlation");
    EXPECT_EQ(rows[2].reason, "OpenSTA path run is not part of CI yet");

    EXPECT_EQ(rows[3].line, 6);
    EXPECT_EQ(rows[3].name, "sg13g2");
    EXPECT_EQ(rows[3].check, "liberty");
    EXPECT_EQ(rows[3].item, "");
}

TEST(PendingRead, EmptyText) {
    std::vector<std::string> faults;
    EXPECT_TRUE(read_pending("", faults).empty());
    EXPECT_TRUE(read_pending("\n\n  \n", faults).empty());
    EXPECT_TRUE(faults.empty());
}

// ----------------------------------------------------------------------
// Faults
// ----------------------------------------------------------------------

TEST(PendingRead, AccuracyChecksMayNotBePending) {
    std::string text =
        "sky130:arcs:sky130_fd_sc_hd__o21ai_2  waiting for the next run\n"
        "\n"
        "sg13g2:reference  waiting for the next run\n";
    std::vector<std::string> faults;
    read_pending(text, faults);

    EXPECT_EQ(faults.size(), 2u);
    expect_fault(faults, 1, {"arcs"});
    expect_fault(faults, 3, {"reference"});
}

TEST(PendingRead, KeyWithOnePart) {
    std::vector<std::string> faults;
    auto rows = read_pending("\nsky130  no check named\n", faults);
    EXPECT_TRUE(rows.empty());
    ASSERT_EQ(faults.size(), 1u);
    expect_fault(faults, 2, {"'sky130'"});
}

TEST(PendingRead, KeyWithEmptyPart) {
    std::string text =
        "sky130::nmos_dibl  empty check\n"
        ":spec:nmos_dibl  empty name\n"
        "sky130:spec:  empty item\n"
        "\n"
        "sky130:liberty:a:b  four parts\n";
    std::vector<std::string> faults;
    auto rows = read_pending(text, faults);

    EXPECT_TRUE(rows.empty());
    EXPECT_EQ(faults.size(), 4u);
    expect_fault(faults, 1, {"sky130::nmos_dibl"});
    expect_fault(faults, 2, {":spec:nmos_dibl"});
    expect_fault(faults, 3, {"sky130:spec:"});
    expect_fault(faults, 5, {"sky130:liberty:a:b"});
}

TEST(PendingRead, RowWithoutReason) {
    std::string text =
        "sky130:spec:nmos_dibl  models give no point\n"
        "\n"
        "\n"
        "sky130:spec:pmos_dibl\n"
        "sg13g2:spec:nmos_dibl   \t\n";
    std::vector<std::string> faults;
    read_pending(text, faults);

    EXPECT_EQ(faults.size(), 2u);
    expect_fault(faults, 4, {"sky130:spec:pmos_dibl", "reason"});
    expect_fault(faults, 5, {"sg13g2:spec:nmos_dibl", "reason"});
}

TEST(PendingRead, CarriageReturnsAreNotPartOfTheReason) {
    std::vector<std::string> faults;
    auto rows = read_pending("sky130:spec:nmos_dibl  models give no point\r\n\r\nileff:paths:correlation\r\n", faults);

    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].reason, "models give no point");
    EXPECT_EQ(rows[1].item, "correlation");
    EXPECT_EQ(faults.size(), 1u);
    expect_fault(faults, 3, {"ileff:paths:correlation", "reason"});
}

}  // namespace
}  // namespace ileff::report
