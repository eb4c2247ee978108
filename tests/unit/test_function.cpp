// ======================================================================
// test_function.cpp  Liberty function, arc and side state cases
// ======================================================================
#include "cells/function.h"

#include "kit/error.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using ileff::cells::Arc;
using ileff::cells::arcs;
using ileff::cells::Function;
using ileff::cells::Sense;
using ileff::cells::sense_name;
using ileff::cells::State;
using ileff::cells::when_text;

namespace {

// Truth table, state 0 first
std::string table(const Function& function) {
    std::string bits;
    const State count = State(1) << function.inputs().size();
    for (State state = 0; state < count; ++state) bits += function.eval(state) ? '1' : '0';
    return bits;
}

std::string table(const std::string& text, const std::vector<std::string>& inputs) {
    return table(Function::parse(text, inputs));
}

std::string parse_error(const std::string& text, const std::vector<std::string>& inputs) {
    try {
        Function::parse(text, inputs);
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

bool quotes(const std::string& message, const std::string& text) {
    return message.find("\"" + text + "\"") != std::string::npos;
}

const Arc* find_arc(const std::vector<Arc>& found, const std::string& input) {
    for (const auto& arc : found)
        if (arc.input == input) return &arc;
    return nullptr;
}

std::vector<State> sides(const Arc& arc) {
    std::vector<State> result;
    for (const auto& state : arc.states) result.push_back(state.side);
    return result;
}

std::vector<std::string> whens(const Arc& arc) {
    std::vector<std::string> result;
    for (const auto& state : arc.states) result.push_back(state.when);
    return result;
}

std::vector<bool> inversions(const Arc& arc) {
    std::vector<bool> result;
    for (const auto& state : arc.states) result.push_back(state.inverting);
    return result;
}

const std::vector<std::string> o21ai_inputs = {"A1", "A2", "B1"};
const std::vector<std::string> mux_inputs = {"A0", "A1", "S"};
const std::vector<std::string> adder_inputs = {"A", "B", "CIN"};
const std::vector<std::string> abc_inputs = {"A", "B", "C"};

const std::string o21ai_text = "(!A1&!A2) | (!B1)";
const std::string mux_hd_text = "(A0&!S) | (A1&S)";
const std::string sum_text = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
const std::string carry_text = "(A&B) | (A&CIN) | (B&CIN)";
const std::string nand_text = "(!A) | (!B)";
const std::string a21oi_text = "!((A1*A2)+B1)";
const std::string mux_sg13g2_text = "(!S*A0)+(S*A1)";

}  // namespace

// ======================================================================
// Truth tables of kit functions
// ======================================================================

TEST(FunctionTable, KitFunctions) {
    EXPECT_EQ(table(o21ai_text, o21ai_inputs), "11111000");
    EXPECT_EQ(table(mux_hd_text, mux_inputs), "01010011");
    EXPECT_EQ(table(sum_text, adder_inputs), "01101001");
    EXPECT_EQ(table(carry_text, adder_inputs), "00010111");
    EXPECT_EQ(table(nand_text, {"A", "B"}), "1110");
    EXPECT_EQ(table(a21oi_text, o21ai_inputs), "11100000");
    EXPECT_EQ(table(mux_sg13g2_text, mux_inputs), "01010011");
    EXPECT_EQ(table("(A B)'", {"A", "B"}), "1110");
}

TEST(FunctionTable, NamesAndSpacing) {
    EXPECT_EQ(table("!(A+!B_N)", {"A", "B_N"}), "0010");
    EXPECT_EQ(table("  ( A1 & A2 )\t| B1 ", o21ai_inputs), "00011111");
    EXPECT_EQ(table("(A1*A2)+B1", o21ai_inputs), "00011111");
}

TEST(FunctionTable, InputOrderSetsBits) {
    EXPECT_EQ(table("A&!B", {"A", "B"}), "0100");
    EXPECT_EQ(table("A&!B", {"B", "A"}), "0010");
}

TEST(FunctionTable, Constants) {
    EXPECT_FALSE(Function::parse("0", {}).eval(0));
    EXPECT_TRUE(Function::parse("1", {}).eval(0));
    EXPECT_EQ(table("A&1", {"A"}), "01");
    EXPECT_EQ(table("A&0", {"A"}), "00");
    EXPECT_EQ(table("A|0", {"A"}), "01");
    EXPECT_EQ(table("A+1", {"A"}), "11");
}

TEST(FunctionTable, Inversions) {
    EXPECT_EQ(table("A'", {"A"}), "10");
    EXPECT_EQ(table("A''", {"A"}), "01");
    EXPECT_EQ(table("!A'", {"A"}), "01");
    EXPECT_EQ(table("!!A", {"A"}), "01");
    EXPECT_EQ(table("(A+B)'", {"A", "B"}), "1000");
}

TEST(FunctionTable, KeepsTextAndInputs) {
    const Function function = Function::parse(a21oi_text, o21ai_inputs);
    EXPECT_EQ(function.text(), a21oi_text);
    EXPECT_EQ(function.inputs(), o21ai_inputs);
}

// ======================================================================
// Precedence
// ======================================================================

TEST(FunctionPrecedence, AndBeforeOr) {
    const Function loose = Function::parse("A+B*C", abc_inputs);
    const Function grouped = Function::parse("(A+B)*C", abc_inputs);

    // A=1, B=0, C=0 tells them apart
    EXPECT_TRUE(loose.eval(0b001));
    EXPECT_FALSE(grouped.eval(0b001));
    EXPECT_EQ(table(loose), "01010111");
    EXPECT_EQ(table(grouped), "00000111");
    EXPECT_EQ(table("A|B&C", abc_inputs), "01010111");
}

TEST(FunctionPrecedence, NotBeforeXor) {
    EXPECT_EQ(table("!A^B", {"A", "B"}), "1001");
    EXPECT_EQ(table("!A&B", {"A", "B"}), "0010");
}

TEST(FunctionPrecedence, XorBeforeAnd) {
    const Function function = Function::parse("A^B*C", abc_inputs);

    // (A^B)*C is 0 at A=1, B=0, C=0, where A^(B*C) would be 1
    EXPECT_FALSE(function.eval(0b001));
    EXPECT_EQ(table(function), "00000110");
}

TEST(FunctionPrecedence, BlankIsAnd) {
    EXPECT_EQ(table("A B", {"A", "B"}), "0001");
    EXPECT_EQ(table("A B+C", abc_inputs), "00011111");
    EXPECT_EQ(table("A !B", {"A", "B"}), "0100");
    EXPECT_EQ(table("A^B^C", abc_inputs), "01101001");
}

// ======================================================================
// Garbled text and limits
// ======================================================================

TEST(FunctionErrors, GarbledText) {
    for (const std::string text :
         {"A &", "(A", "A )", "", "   ", "A $ B", "&A", "()", "A!", "A ^", "A 2", "(A))", "A | | B"}) {
        const std::string message = parse_error(text, {"A", "B"});
        EXPECT_TRUE(quotes(message, text)) << "text '" << text << "': " << message;
    }
}

TEST(FunctionErrors, MessagesNameTheFault) {
    EXPECT_NE(parse_error("(A", {"A"}).find("unbalanced '('"), std::string::npos);
    EXPECT_NE(parse_error("A )", {"A"}).find("unbalanced ')'"), std::string::npos);
    EXPECT_NE(parse_error("A $ B", {"A", "B"}).find("'$' at column 3"), std::string::npos);
    EXPECT_NE(parse_error("", {"A"}).find("empty"), std::string::npos);
}

TEST(FunctionErrors, UnknownName) {
    const std::string message = parse_error("A&C", {"A", "B"});
    EXPECT_TRUE(quotes(message, "A&C")) << message;
    EXPECT_NE(message.find("C"), std::string::npos);
    EXPECT_NE(message.find("A, B"), std::string::npos) << message;
}

TEST(FunctionErrors, DuplicateInput) {
    const std::string message = parse_error("A", {"A", "A"});
    EXPECT_TRUE(quotes(message, "A")) << message;
}

TEST(FunctionErrors, InputLimit) {
    std::vector<std::string> inputs;
    std::string text;
    for (int index = 0; index < 16; ++index) {
        inputs.push_back("I" + std::to_string(index));
        text += (index ? "&I" : "I") + std::to_string(index);
    }

    // 16 inputs parse
    const Function function = Function::parse(text, inputs);
    EXPECT_TRUE(function.eval(0xFFFF));
    EXPECT_FALSE(function.eval(0x7FFF));
    EXPECT_FALSE(function.eval(0xFFFE));

    // 17 do not
    inputs.push_back("I16");
    const std::string message = parse_error(text, inputs);
    EXPECT_TRUE(quotes(message, text)) << message;
    EXPECT_NE(message.find("17"), std::string::npos) << message;
}

TEST(FunctionErrors, UnparsedFunction) {
    EXPECT_THROW(Function().eval(0), ileff::Error);
}

// ======================================================================
// Condition text and sense names
// ======================================================================

TEST(WhenText, InputOrderAndSkip) {
    EXPECT_EQ(when_text(o21ai_inputs, 0b101), "A1&!A2&B1");
    EXPECT_EQ(when_text(o21ai_inputs, 0b000), "!A1&!A2&!B1");
    EXPECT_EQ(when_text(o21ai_inputs, 0b101, 1), "A1&B1");
    EXPECT_EQ(when_text(o21ai_inputs, 0b100, 0), "!A2&B1");
    EXPECT_EQ(when_text(o21ai_inputs, 0b011, 2), "A1&A2");
    EXPECT_EQ(when_text({"A"}, 0, 0), "");
    EXPECT_EQ(when_text({}, 0), "");
}

TEST(WhenText, SenseNames) {
    EXPECT_STREQ(sense_name(Sense::positive_unate), "positive_unate");
    EXPECT_STREQ(sense_name(Sense::negative_unate), "negative_unate");
    EXPECT_STREQ(sense_name(Sense::non_unate), "non_unate");
}

// ======================================================================
// Arcs
// ======================================================================

TEST(FunctionArcs, O21ai) {
    const auto found = arcs(Function::parse(o21ai_text, o21ai_inputs), "Y");
    ASSERT_EQ(found.size(), 3u);
    EXPECT_EQ(found[0].input, "A1");
    EXPECT_EQ(found[1].input, "A2");
    EXPECT_EQ(found[2].input, "B1");
    for (int index = 0; index < 3; ++index) {
        EXPECT_EQ(found[index].input_index, index);
        EXPECT_EQ(found[index].output, "Y");
        EXPECT_EQ(found[index].sense, Sense::negative_unate);
    }

    // A1 arc
    EXPECT_EQ(sides(found[0]), (std::vector<State>{0b100}));
    EXPECT_EQ(whens(found[0]), (std::vector<std::string>{"!A2&B1"}));
    EXPECT_EQ(inversions(found[0]), (std::vector<bool>{true}));

    // A2 arc
    EXPECT_EQ(whens(found[1]), (std::vector<std::string>{"!A1&B1"}));

    // B1 arc, side states A1=1, then A2=1, then both
    EXPECT_EQ(sides(found[2]), (std::vector<State>{0b001, 0b010, 0b011}));
    EXPECT_EQ(whens(found[2]), (std::vector<std::string>{"A1&!A2", "!A1&A2", "A1&A2"}));
    EXPECT_EQ(inversions(found[2]), (std::vector<bool>{true, true, true}));
}

TEST(FunctionArcs, A21oi) {
    const auto found = arcs(Function::parse(a21oi_text, o21ai_inputs), "Y");
    ASSERT_EQ(found.size(), 3u);

    // A1 arc
    const Arc* a1 = find_arc(found, "A1");
    ASSERT_NE(a1, nullptr);
    EXPECT_EQ(a1->sense, Sense::negative_unate);
    EXPECT_EQ(whens(*a1), (std::vector<std::string>{"A2&!B1"}));

    // B1 arc
    const Arc* b1 = find_arc(found, "B1");
    ASSERT_NE(b1, nullptr);
    EXPECT_EQ(b1->sense, Sense::negative_unate);
    EXPECT_EQ(whens(*b1), (std::vector<std::string>{"!A1&!A2", "A1&!A2", "!A1&A2"}));
}

TEST(FunctionArcs, Nand2) {
    const auto found = arcs(Function::parse(nand_text, {"A", "B"}), "Y");
    ASSERT_EQ(found.size(), 2u);
    EXPECT_EQ(found[0].sense, Sense::negative_unate);
    EXPECT_EQ(whens(found[0]), (std::vector<std::string>{"B"}));
    EXPECT_EQ(whens(found[1]), (std::vector<std::string>{"A"}));
}

// A0 has two side states: it matters while S=0, whatever A1 is
TEST(FunctionArcs, Mux2) {
    for (const std::string& text : {mux_hd_text, mux_sg13g2_text}) {
        SCOPED_TRACE(text);
        const auto found = arcs(Function::parse(text, mux_inputs), "X");
        ASSERT_EQ(found.size(), 3u);

        // Select arc
        const Arc* select = find_arc(found, "S");
        ASSERT_NE(select, nullptr);
        EXPECT_EQ(select->sense, Sense::non_unate);
        EXPECT_EQ(sides(*select), (std::vector<State>{0b001, 0b010}));
        EXPECT_EQ(inversions(*select), (std::vector<bool>{true, false}));
        EXPECT_EQ(whens(*select), (std::vector<std::string>{"A0&!A1", "!A0&A1"}));

        // A0 arc
        const Arc* a0 = find_arc(found, "A0");
        ASSERT_NE(a0, nullptr);
        EXPECT_EQ(a0->sense, Sense::positive_unate);
        EXPECT_EQ(whens(*a0), (std::vector<std::string>{"!A1&!S", "A1&!S"}));

        // A1 arc
        const Arc* a1 = find_arc(found, "A1");
        ASSERT_NE(a1, nullptr);
        EXPECT_EQ(a1->sense, Sense::positive_unate);
        EXPECT_EQ(whens(*a1), (std::vector<std::string>{"!A0&S", "A0&S"}));
    }
}

TEST(FunctionArcs, FullAdderSum) {
    const auto found = arcs(Function::parse(sum_text, adder_inputs), "SUM");
    ASSERT_EQ(found.size(), 3u);
    for (const auto& arc : found) {
        EXPECT_EQ(arc.sense, Sense::non_unate) << arc.input;
        EXPECT_EQ(arc.states.size(), 4u) << arc.input;
    }
    EXPECT_EQ(sides(found[0]), (std::vector<State>{0b000, 0b010, 0b100, 0b110}));
    EXPECT_EQ(inversions(found[0]), (std::vector<bool>{false, true, true, false}));
    EXPECT_EQ(whens(found[0]), (std::vector<std::string>{"!B&!CIN", "B&!CIN", "!B&CIN", "B&CIN"}));
}

TEST(FunctionArcs, FullAdderCarry) {
    const auto found = arcs(Function::parse(carry_text, adder_inputs), "COUT");
    ASSERT_EQ(found.size(), 3u);
    for (const auto& arc : found) {
        EXPECT_EQ(arc.sense, Sense::positive_unate) << arc.input;
        EXPECT_EQ(arc.states.size(), 2u) << arc.input;
    }
    EXPECT_EQ(whens(found[0]), (std::vector<std::string>{"B&!CIN", "!B&CIN"}));
    EXPECT_EQ(whens(found[1]), (std::vector<std::string>{"A&!CIN", "!A&CIN"}));
    EXPECT_EQ(whens(found[2]), (std::vector<std::string>{"A&!B", "!A&B"}));
}

TEST(FunctionArcs, InputThatNeverMatters) {
    const auto found = arcs(Function::parse("A", {"A", "B"}), "X");
    ASSERT_EQ(found.size(), 1u);
    EXPECT_EQ(found[0].input, "A");
    EXPECT_EQ(found[0].sense, Sense::positive_unate);
    EXPECT_EQ(find_arc(found, "B"), nullptr);
}

TEST(FunctionArcs, SingleInputHasNoWhen) {
    const auto found = arcs(Function::parse("!A", {"A"}), "Y");
    ASSERT_EQ(found.size(), 1u);
    EXPECT_EQ(found[0].sense, Sense::negative_unate);
    ASSERT_EQ(found[0].states.size(), 1u);
    EXPECT_EQ(found[0].states[0].side, 0u);
    EXPECT_EQ(found[0].states[0].when, "");
}

TEST(FunctionArcs, ConstantHasNoArcs) {
    EXPECT_TRUE(arcs(Function::parse("1", {"A"}), "HI").empty());
    EXPECT_TRUE(arcs(Function::parse("0", {}), "LO").empty());
}

TEST(FunctionArcs, SixteenInputAnd) {
    std::vector<std::string> inputs;
    std::string text;
    for (int index = 0; index < 16; ++index) {
        inputs.push_back("I" + std::to_string(index));
        text += (index ? "*I" : "I") + std::to_string(index);
    }
    const auto found = arcs(Function::parse(text, inputs), "X");
    ASSERT_EQ(found.size(), 16u);
    for (const auto& arc : found) {
        ASSERT_EQ(arc.states.size(), 1u);
        EXPECT_EQ(arc.states[0].side, State(0xFFFF) & ~(State(1) << arc.input_index));
        EXPECT_EQ(arc.sense, Sense::positive_unate);
    }
}
