// ======================================================================
// test_deck.cpp  tests of deck template filling
// ======================================================================
#include "spice/deck.h"

#include "kit/error.h"

#include <gtest/gtest.h>

#include "support.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>

namespace ileff::spice {
namespace {

using test::expect_error;

// ----------------------------------------------------------------------
// Filling
// ----------------------------------------------------------------------

TEST(FillTemplate, ReplacesEveryField) {
    std::string text =
        "* {{cell}} delay arc\n"
        "Vdd vdd 0 {{vdd}}\n"
        "Cload y 0 {{load}}\n"
        ".tran {{step}} {{stop}}\n"
        "* again {{cell}}\n";
    std::map<std::string, std::string> fields{
        {"cell", "inv_1"}, {"vdd", "1.8"}, {"load", "5e-15"}, {"step", "1e-12"}, {"stop", "1.5e-09"}};

    std::string deck = fill_template(text, fields, "delay.sp");
    EXPECT_EQ(deck,
              "* inv_1 delay arc\n"
              "Vdd vdd 0 1.8\n"
              "Cload y 0 5e-15\n"
              ".tran 1e-12 1.5e-09\n"
              "* again inv_1\n");
}

TEST(FillTemplate, NamesWithDigitsAndUnderscores) {
    std::string deck = fill_template("w={{w_n2}} l={{L0}}", {{"w_n2", "1"}, {"L0", "2"}}, "names.sp");
    EXPECT_EQ(deck, "w=1 l=2");
}

TEST(FillTemplate, BraceExpressionsOfNgspicePassThrough) {
    std::string text = ".param w={{w}}\nX1 a b c d nch w={w*2} l={ {{l}} + 0 }\nXa a b c d nch w={{{w}}*3}\n";
    std::string deck = fill_template(text, {{"w", "0.5"}, {"l", "0.15"}}, "expr.sp");
    EXPECT_EQ(deck, ".param w=0.5\nX1 a b c d nch w={w*2} l={ 0.15 + 0 }\nXa a b c d nch w={0.5*3}\n");
}

TEST(FillTemplate, ValuesAreNotScannedAgain) {
    EXPECT_EQ(fill_template("x={{a}}", {{"a", "{{b}}"}}, "raw.sp"), "x={{b}}");
}

TEST(FillTemplate, FieldFollowedByDigitOrSymbolIsAllowed) {
    EXPECT_EQ(fill_template("n{{i}}0 {{w}}*2 {{w}}_x", {{"i", "3"}, {"w", "1"}}, "ok.sp"), "n30 1*2 1_x");
}

// ----------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------

TEST(FillTemplate, UnknownFieldThrows) {
    expect_error([] { fill_template("a\nVdd vdd 0 {{vdd}}\n", {}, "supply.sp"); }, {"supply.sp:2", "vdd"});
}

TEST(FillTemplate, UnusedFieldThrows) {
    expect_error(
        [] {
            fill_template("Vdd vdd 0 {{vdd}}\n", {{"vdd", "1.8"}, {"vss", "0"}}, "supply.sp");
        },
        {"supply.sp", "vss"});
}

TEST(FillTemplate, UnclosedFieldThrows) {
    expect_error([] { fill_template("a\nb\nw={{w\n", {{"w", "1"}}, "open.sp"); }, {"open.sp:3", "not closed"});
    expect_error([] { fill_template("w={{w\n}}\n", {{"w", "1"}}, "split.sp"); }, {"split.sp:1", "not closed"});
    expect_error([] { fill_template("w={{w}", {{"w", "1"}}, "half.sp"); }, {"half.sp:1", "not closed"});
}

TEST(FillTemplate, BadFieldNameThrows) {
    expect_error([] { fill_template("w={{ w }}", {{"w", "1"}}, "blank.sp"); }, {"blank.sp:1", " w "});
    expect_error([] { fill_template("w={{a-b}}", {{"a", "1"}}, "dash.sp"); }, {"dash.sp:1", "a-b"});
    expect_error([] { fill_template("w={{}}", {}, "empty.sp"); }, {"empty.sp:1"});
}

TEST(FillTemplate, LetterAfterFieldThrows) {
    expect_error(
        [] {
            fill_template("X1 a b c d nch\n+ w={{w}}u l=1\n", {{"w", "0.65"}}, "width.sp");
        },
        {"width.sp:2", "w", "'u'"});
    expect_error([] { fill_template("C1 y 0 {{load}}f\n", {{"load", "5"}}, "load.sp"); }, {"load.sp:1", "load", "'f'"});
}

TEST(FillTemplate, LetterAfterBraceExpressionThrows) {
    expect_error(
        [] {
            fill_template("X1 a b c d nch w={{{w}}*2}u\n", {{"w", "0.65"}}, "expr.sp");
        },
        {"expr.sp:1", "'u'"});
}

// ----------------------------------------------------------------------
// Numbers and files
// ----------------------------------------------------------------------

TEST(SpiceNumber, PlainAndExponentForms) {
    EXPECT_EQ(spice_number(1.8), "1.8");
    EXPECT_EQ(spice_number(0.0), "0");
    EXPECT_EQ(spice_number(-0.25), "-0.25");
    EXPECT_EQ(spice_number(6.5e-7), "6.5e-07");
    EXPECT_EQ(spice_number(1.5e-9), "1.5e-09");
    EXPECT_EQ(spice_number(1e6), "1000000");
    EXPECT_EQ(spice_number(12345678901.0), "1.23456789e+10");
}

TEST(SpiceNumber, TenSignificantDigits) {
    EXPECT_EQ(spice_number(1.23456789012345), "1.23456789");
    EXPECT_EQ(spice_number(1.234567891e-12), "1.234567891e-12");
    EXPECT_EQ(spice_number(2.0 / 3.0), "0.6666666667");
}

TEST(SpiceNumber, NotFiniteThrows) {
    expect_error([] { spice_number(std::numeric_limits<double>::quiet_NaN()); }, {"nan"});
    expect_error([] { spice_number(std::numeric_limits<double>::infinity()); }, {"inf"});
    expect_error([] { spice_number(-std::numeric_limits<double>::infinity()); }, {"-inf"});
}

TEST(ReadTemplate, MissingFileThrows) {
    expect_error([] { read_template("no/such/dir/delay.sp"); }, {"no/such/dir/delay.sp"});
}

TEST(ReadTemplate, ReadsWholeFile) {
    std::filesystem::path file = test::scratch("deck-template") / "delay.sp";
    std::string text = "* arc {{cell}}\r\nVdd vdd 0 {{vdd}}\n.end\n";
    {
        std::ofstream stream(file, std::ios::binary);
        stream << text;
    }
    std::string read = read_template(file);
    std::filesystem::remove(file);
    EXPECT_EQ(read, text);
}

}  // namespace
}  // namespace ileff::spice
