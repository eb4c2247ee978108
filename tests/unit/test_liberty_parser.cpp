// ======================================================================
// test_liberty_parser.cpp  Liberty syntax tree reader tests
// ======================================================================
#include <chrono>
#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "kit/error.h"
#include "liberty/parser.h"

using namespace ileff::liberty;

namespace {

const std::string cases = std::string(ILEFF_SOURCE_DIR) + "/tests/cases/liberty/";

std::string kit_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    return root ? std::string(root) + "/" + relative : std::string();
}

// Parse error message
std::string parse_error(const std::string& text, const std::string& origin = "bad.lib") {
    try {
        parse(text, origin);
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

std::string list_error(const std::string& text) {
    try {
        parse_list(text, "index_1");
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

double seconds_to_read(const std::string& file, Group& library) {
    auto start = std::chrono::steady_clock::now();
    library = read_file(file);
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}  // namespace

// ----------------------------------------------------------------------
// Kit files
// ----------------------------------------------------------------------

TEST(LibertyParser, ReadsSky130Library) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the sky130A Liberty file cannot be found";
    Group library;
    double seconds =
        seconds_to_read(kit_file("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"), library);
    EXPECT_LT(seconds, 3.0);

    // Library group
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(library.groups_of("cell").size(), 428u);

    // Complex define attribute
    const Attribute* define = library.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"def_sim_opt", "library", "string"}));

    // Cell, pin and function
    const Group* cell = library.group("cell", "sky130_fd_sc_hd__o21ai_2");
    ASSERT_NE(cell, nullptr);
    const Group* pin = cell->group("pin", "Y");
    ASSERT_NE(pin, nullptr);
    ASSERT_NE(pin->attribute("function"), nullptr);
    EXPECT_EQ(pin->attribute("function")->values.front(), "(!A1&!A2) | (!B1)");

    // First delay table
    const Group* table = pin->groups_of("timing").front()->groups_of("cell_rise").front();
    ASSERT_NE(table->attribute("values"), nullptr);
    EXPECT_EQ(table->attribute("values")->values.size(), 7u);
}

TEST(LibertyParser, ReadsSg13g2Library) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the ihp-sg13g2 Liberty file cannot be found";
    Group library;
    double seconds =
        seconds_to_read(kit_file("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"), library);
    EXPECT_LT(seconds, 3.0);

    // Library group
    EXPECT_EQ(library.name(), "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_EQ(library.groups_of("cell").size(), 84u);
    ASSERT_NE(library.attribute("delay_model"), nullptr);
    EXPECT_EQ(library.attribute("delay_model")->values.front(), "table_lookup");

    // First delay table
    const Group* cell = library.group("cell", "sg13g2_a21oi_1");
    ASSERT_NE(cell, nullptr);
    const Group* table = cell->group("pin", "Y")->groups_of("timing").front()->groups_of("cell_rise").front();
    EXPECT_EQ(table->name(), "TIMING_DELAY_7x7ds1");
    const Attribute* values = table->attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 7u);
    EXPECT_EQ(values->values.front(), "0.0469064, 0.178705, 0.26874, 0.417648, 0.666251, 1.08112, 1.77306");
}

// ----------------------------------------------------------------------
// Own case
// ----------------------------------------------------------------------

TEST(LibertyParser, ReadsSmallCase) {
    Group library = read_file(cases + "small.lib");
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "small_typ");
    EXPECT_EQ(library.line, 2);

    // define() statements, spaced and unspaced
    std::vector<const Attribute*> defines;
    for (const auto& attribute : library.attributes)
        if (attribute.name == "define") defines.push_back(&attribute);
    ASSERT_EQ(defines.size(), 2u);
    EXPECT_TRUE(defines[0]->complex);
    EXPECT_EQ(defines[0]->values, (std::vector<std::string>{"ileff_note", "cell", "string"}));
    EXPECT_EQ(defines[1]->values, (std::vector<std::string>{"ileff_weight", "pin", "float"}));
    EXPECT_EQ(defines[1]->line, 4);

    // Quoted and unquoted values
    EXPECT_EQ(library.attribute("delay_model")->values.front(), "table_lookup");
    EXPECT_FALSE(library.attribute("delay_model")->complex);
    EXPECT_EQ(library.attribute("voltage_unit")->values.front(), "1V");
    EXPECT_EQ(library.attribute("time_unit")->values.front(), "1ns");
    EXPECT_EQ(library.attribute("capacitive_load_unit")->values, (std::vector<std::string>{"1", "pf"}));
    EXPECT_EQ(library.attribute("technology")->values, (std::vector<std::string>{"cmos"}));

    // Missing ';', trailing comment
    ASSERT_NE(library.attribute("slew_lower_threshold_pct_rise"), nullptr);
    EXPECT_EQ(library.attribute("slew_lower_threshold_pct_rise")->values.front(), "20");
    EXPECT_EQ(library.attribute("slew_lower_threshold_pct_fall")->line, 16);
    EXPECT_EQ(library.attribute("slew_upper_threshold_pct_rise")->values.front(), "80");

    // Quoted and unquoted group names
    const Group* inverter = library.group("cell", "small_inv");
    ASSERT_NE(inverter, nullptr);
    EXPECT_EQ(inverter->line, 29);
    EXPECT_EQ(inverter->attribute("ileff_note")->values.front(), "quoted continued");
    EXPECT_EQ(inverter->attribute("cell_footprint")->values.front(), "inv");
    ASSERT_NE(inverter->group("pg_pin", "VDD"), nullptr);
    ASSERT_NE(inverter->group("pg_pin", "VSS"), nullptr);
    EXPECT_EQ(inverter->group("pg_pin", "VDD")->attribute("pg_type")->values.front(), "primary_power");
    EXPECT_EQ(inverter->group("pg_pin", "VSS")->attribute("pg_type")->values.front(), "primary_ground");
    EXPECT_EQ(inverter->group("pin", "A")->attribute("related_power_pin")->values.front(), "VDD");
    EXPECT_EQ(inverter->group("pin", "Y")->attribute("function")->values.front(), "!A");

    // Continued values list
    const Group* timing = inverter->group("pin", "Y")->groups_of("timing").front();
    EXPECT_TRUE(timing->names.empty());
    EXPECT_EQ(timing->name(), "");
    const Group* rise = timing->group("cell_rise", "delay_3x2");
    ASSERT_NE(rise, nullptr);
    const Attribute* values = rise->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_TRUE(values->complex);
    EXPECT_EQ(values->values, (std::vector<std::string>{"0.011, 0.021", "0.031, 0.041", "0.051, 0.061"}));
    EXPECT_EQ(values->line, 54);
    EXPECT_EQ(timing->group("cell_fall", "delay_3x2")->attribute("values")->values.size(), 3u);

    // Several names in one pin group, and a missing ';' before a group
    const Group* buffer = library.group("cell", "small_buf");
    ASSERT_NE(buffer, nullptr);
    const Group* pair = buffer->groups_of("pin").front();
    EXPECT_EQ(pair->names, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(buffer->group("pin", "Y")->attribute("function")->values.front(), "A&B");
    EXPECT_EQ(buffer->group("pin", "Y")->groups_of("timing").size(), 1u);

    // Absent names
    EXPECT_EQ(library.attribute("no_such_attribute"), nullptr);
    EXPECT_EQ(library.group("cell", "no_such_cell"), nullptr);
    EXPECT_EQ(library.groups_of("cell").size(), 2u);
}

TEST(LibertyParser, KeepsAttributeWithoutSemicolonBeforeBrace) {
    Group library = parse("library (x) { cell (a) { area : 1 } }", "inline.lib");
    ASSERT_NE(library.group("cell", "a"), nullptr);
    EXPECT_EQ(library.group("cell", "a")->attribute("area")->values.front(), "1");
}

// ----------------------------------------------------------------------
// Garbled text
// ----------------------------------------------------------------------

TEST(LibertyParser, RejectsUnclosedGroup) {
    // Unclosed group
    std::string message = parse_error("library (x) {\n  cell (a) {\n    area : 1 ;\n  \n}\n");
    EXPECT_NE(message.find("bad.lib:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("library"), std::string::npos) << message;

    // Unclosed name list
    message = parse_error("library (x) {\n  cell (a {\n  }\n}\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;
}

TEST(LibertyParser, RejectsStrayToken) {
    // Bare word
    std::string message = parse_error("library (x) {\n  area : 1 ;\n  junk\n}\n");
    EXPECT_NE(message.find("bad.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("junk"), std::string::npos) << message;

    // Two values
    message = parse_error("library (x) {\n  area : 1 2 ;\n}\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("'2'"), std::string::npos) << message;

    // Extra '}'
    message = parse_error("library (x) {\n  area : 1 ;\n}\n}\n");
    EXPECT_NE(message.find("bad.lib:4:"), std::string::npos) << message;

    // Missing comma
    message = parse_error("library (x) {\n  index_1 (\"1\" \"2\") ;\n}\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;

    // Missing value
    message = parse_error("library (x) {\n  area : ;\n}\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;

    // Backslash not ending a line
    message = parse_error("library (x) {\n  values (\"1\") \\ x ;\n}\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;
}

TEST(LibertyParser, RejectsUnterminatedString) {
    std::string message = parse_error("library (x) {\n  time_unit : \"1ns ;\n  voltage_unit : \"1V\" ;\n}\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("unterminated string"), std::string::npos) << message;

    // At end of file
    message = parse_error("library (x) {\n  time_unit : \"1ns");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;
}

TEST(LibertyParser, RejectsUnterminatedComment) {
    std::string message = parse_error("library (x) {\n\n  /* open\n  area : 1 ;\n}\n");
    EXPECT_NE(message.find("bad.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("comment"), std::string::npos) << message;
}

TEST(LibertyParser, RejectsEmptyFile) {
    std::string message = parse_error("", "empty.lib");
    EXPECT_NE(message.find("empty.lib:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("empty"), std::string::npos) << message;

    // Comment only
    message = parse_error("/* only a comment */\n\n", "empty.lib");
    EXPECT_NE(message.find("empty.lib:3:"), std::string::npos) << message;
}

TEST(LibertyParser, RejectsTopLevelAttribute) {
    std::string message = parse_error("\ndelay_model : table_lookup ;\n");
    EXPECT_NE(message.find("bad.lib:2:"), std::string::npos) << message;
}

TEST(LibertyParser, RejectsMissingFile) {
    try {
        read_file(cases + "no_such_file.lib");
        FAIL() << "no error thrown";
    } catch (const ileff::Error& error) {
        EXPECT_NE(std::string(error.what()).find("no_such_file.lib"), std::string::npos) << error.what();
    }
}

// ----------------------------------------------------------------------
// Number lists
// ----------------------------------------------------------------------

TEST(LibertyParser, ParsesNumberList) {
    EXPECT_EQ(parse_list("0.01, 0.02", "index_1"), (std::vector<double>{0.01, 0.02}));
    EXPECT_EQ(parse_list("  1e-3,2.5E+1 ,-4 ", "index_1"), (std::vector<double>{1e-3, 25, -4}));
    EXPECT_EQ(parse_list("7", "index_1"), (std::vector<double>{7}));
}

TEST(LibertyParser, RejectsGarbledNumberList) {
    std::string message = list_error("0.01, 0.0x2");
    EXPECT_NE(message.find("index_1"), std::string::npos) << message;
    EXPECT_NE(message.find("0.0x2"), std::string::npos) << message;

    // Empty, garbled, out of range
    EXPECT_NE(list_error("").find("empty"), std::string::npos);
    EXPECT_NE(list_error("   ").find("empty"), std::string::npos);
    EXPECT_NE(list_error("1,,2").find("index_1"), std::string::npos);
    EXPECT_NE(list_error("1, 2,").find("index_1"), std::string::npos);
    EXPECT_NE(list_error("1 2").find("index_1"), std::string::npos);
    EXPECT_NE(list_error("nan").find("index_1"), std::string::npos);
    EXPECT_NE(list_error("1, inf").find("index_1"), std::string::npos);
    EXPECT_NE(list_error("1e999").find("index_1"), std::string::npos);
}

TEST(LibertyParser, NamesTheItemOfAGarbledNumber) {
    std::string message = list_error("0.01, 0.02, 0.0x3, 0.04");
    EXPECT_NE(message.find("'0.0x3' is not a number (item 3 of"), std::string::npos) << message;

    // First item
    message = list_error("0.0x1, 0.02");
    EXPECT_NE(message.find("(item 1 of"), std::string::npos) << message;

    // Empty item
    message = list_error("0.01, 0.02, , 0.04");
    EXPECT_NE(message.find("empty item 3 in"), std::string::npos) << message;
}

TEST(LibertyParser, LibraryGroupOfTheRootOrItsChild) {
    Group library = parse("library (lib) { }", "one.lib");
    EXPECT_EQ(&library_group(library, "one.lib"), &library);

    // A root that is not a library and holds none
    Group other;
    other.type = "cell";
    try {
        library_group(other, "other.lib");
        ADD_FAILURE() << "no error thrown";
    } catch (const ileff::Error& error) {
        EXPECT_NE(std::string(error.what()).find("other.lib holds no library group"), std::string::npos);
    }
}
