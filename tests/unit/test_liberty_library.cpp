// ======================================================================
// test_liberty_library.cpp  Liberty header, cell and writer tests
// ======================================================================
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "kit/error.h"
#include "liberty/library.h"

using namespace ileff::liberty;

namespace {

const std::string cases = std::string(ILEFF_SOURCE_DIR) + "/tests/cases/liberty/";

const char* const sky130_file = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const char* const sg13g2_file = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

std::string kit_file(const std::string& relative) {
    return std::string(std::getenv("PDK_ROOT")) + "/" + relative;
}

// Valid header, read_header order
std::vector<std::pair<std::string, std::string>> base_header() {
    return {
        {"time_unit", "\"1ns\""},
        {"voltage_unit", "\"1V\""},
        {"leakage_power_unit", "\"1nW\""},
        {"input_threshold_pct_rise", "50"},
        {"input_threshold_pct_fall", "50"},
        {"output_threshold_pct_rise", "50"},
        {"output_threshold_pct_fall", "50"},
        {"slew_lower_threshold_pct_rise", "20"},
        {"slew_lower_threshold_pct_fall", "20"},
        {"slew_upper_threshold_pct_rise", "80"},
        {"slew_upper_threshold_pct_fall", "80"},
        {"slew_derate_from_library", "1"},
    };
}

// Header text with changes
std::string header_text(const std::map<std::string, std::string>& changes = {}, const std::string& left_out = "",
                        const std::string& load = "capacitive_load_unit (1, pf) ;") {
    std::string text = "library (header_case) {\n  delay_model : table_lookup ;\n";
    for (const auto& [name, value] : base_header()) {
        if (name == left_out) continue;
        auto change = changes.find(name);
        text += "  " + name + " : " + (change == changes.end() ? value : change->second) + " ;\n";
    }
    if (left_out != "capacitive_load_unit") text += "  " + load + "\n";
    return text + "}\n";
}

Header header_of(const std::string& text) {
    return read_header(parse(text, "header.lib"), "header.lib");
}

std::string header_error(const std::string& text) {
    try {
        header_of(text);
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

std::string cell_error(const Group& library, const std::string& cell, const std::string& origin) {
    try {
        read_cell(library, cell, origin);
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

}  // namespace

// ======================================================================
// Header
// ======================================================================

TEST(LibertyHeader, ReadsSky130Header) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the sky130A Liberty file cannot be found";
    std::string file = kit_file(sky130_file);
    Header header = read_header(read_file(file), file);

    // Units and threshold fractions
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);

    // Values as written
    EXPECT_EQ(header.capacitive_load_unit[0], "1.0000000000");
    EXPECT_EQ(header.capacitive_load_unit[1], "pf");
    ASSERT_EQ(header.simple.size(), 12u);
    EXPECT_EQ(header.simple.front(), (std::pair<std::string, std::string>{"time_unit", "1ns"}));
    EXPECT_EQ(header.simple.back().first, "slew_derate_from_library");
}

TEST(LibertyHeader, ReadsSg13g2Header) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the ihp-sg13g2 Liberty file cannot be found";
    std::string file = kit_file(sg13g2_file);
    Header header = read_header(read_file(file), file);

    EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
    EXPECT_EQ(header.capacitive_load_unit[0], "1");
    EXPECT_EQ(header.simple[3], (std::pair<std::string, std::string>{"input_threshold_pct_rise", "50"}));
}

TEST(LibertyHeader, KeepsValuesAsWrittenInOrder) {
    Header header = read_header(read_file(cases + "small.lib"), "small.lib");
    ASSERT_EQ(header.simple.size(), 12u);
    auto expected = base_header();
    for (std::size_t i = 0; i < expected.size(); ++i) EXPECT_EQ(header.simple[i].first, expected[i].first);
    EXPECT_EQ(header.simple[1].second, "1V");
    EXPECT_EQ(header.simple[4].second, "50.0");
    EXPECT_EQ(header.simple[6].second, "50");
    EXPECT_EQ(header.simple[11].second, "1.0");
}

TEST(LibertyHeader, ConvertsOtherUnitsAndThresholds) {
    Header header = read_header(read_file(cases + "swapped.lib"), "swapped.lib");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-10);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-6);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.4);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.6);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.45);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.55);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.1);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.3);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.9);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.7);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
}

TEST(LibertyHeader, ReadsUnitSpellings) {
    EXPECT_DOUBLE_EQ(header_of(header_text({{"time_unit", "\"1ps\""}})).time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"time_unit", "\"10ps\""}})).time_unit, 1e-11);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"time_unit", "1NS"}})).time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"voltage_unit", "\"1mV\""}})).voltage_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"voltage_unit", "\"1v\""}})).voltage_unit, 1);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"leakage_power_unit", "\"1pW\""}})).leakage_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"leakage_power_unit", "\"1uW\""}})).leakage_unit, 1e-6);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"leakage_power_unit", "\"1mW\""}})).leakage_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"leakage_power_unit", "1NW"}})).leakage_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header_of(header_text({}, "", "capacitive_load_unit (1, ff) ;")).capacitance_unit, 1e-15);
    EXPECT_DOUBLE_EQ(header_of(header_text({}, "", "capacitive_load_unit (1000, ff) ;")).capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header_of(header_text({}, "", "capacitive_load_unit (1, PF) ;")).capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header_of(header_text()).capacitance_unit, 1e-12);
}

TEST(LibertyHeader, RejectsGarbledUnits) {
    for (const char* value : {"\"1xs\"", "\"ns\"", "\"-1ns\"", "\"0ns\"", "\"1nW\"", "\"1n\""}) {
        std::string message = header_error(header_text({{"time_unit", value}}));
        EXPECT_TRUE(contains(message, "time_unit")) << value << ": " << message;
    }
    EXPECT_TRUE(contains(header_error(header_text({{"voltage_unit", "\"1kV\""}})), "voltage_unit"));
    EXPECT_TRUE(contains(header_error(header_text({{"leakage_power_unit", "\"1nJ\""}})), "leakage_power_unit"));
    EXPECT_TRUE(contains(header_error(header_text({{"time_unit", "(\"1ns\")"}})), "time_unit"));

    // Capacitive load unit
    for (const char* load :
         {"capacitive_load_unit (1, pv) ;", "capacitive_load_unit (x, pf) ;", "capacitive_load_unit (0, pf) ;",
          "capacitive_load_unit (1) ;", "capacitive_load_unit : 1pf ;"}) {
        std::string message = header_error(header_text({}, "", load));
        EXPECT_TRUE(contains(message, "capacitive_load_unit")) << load << ": " << message;
    }
}

TEST(LibertyHeader, RejectsEachMissingAttribute) {
    std::vector<std::string> names;
    for (const auto& [name, value] : base_header()) names.push_back(name);
    names.push_back("capacitive_load_unit");
    for (const auto& name : names) {
        std::string message = header_error(header_text({}, name));
        EXPECT_TRUE(contains(message, name)) << name << ": " << message;
        EXPECT_TRUE(contains(message, "header.lib")) << message;
    }
}

TEST(LibertyHeader, RejectsMissingSlewDerate) {
    std::string message = header_error(header_text({}, "slew_derate_from_library"));
    EXPECT_TRUE(contains(message, "slew_derate_from_library")) << message;
}

TEST(LibertyHeader, RejectsGarbledThreshold) {
    std::string message = header_error(header_text({{"input_threshold_pct_fall", "5O"}}));
    EXPECT_TRUE(contains(message, "input_threshold_pct_fall")) << message;
    EXPECT_TRUE(contains(message, "header.lib:")) << message;

    // Empty string
    message = header_error(header_text({{"slew_upper_threshold_pct_rise", "\"\""}}));
    EXPECT_TRUE(contains(message, "slew_upper_threshold_pct_rise")) << message;
}

TEST(LibertyHeader, ChecksThresholdLimits) {
    EXPECT_DOUBLE_EQ(header_of(header_text({{"output_threshold_pct_rise", "100"}})).output_threshold_rise, 1.0);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"output_threshold_pct_rise", "0"}})).output_threshold_rise, 0.0);
    EXPECT_TRUE(
        contains(header_error(header_text({{"output_threshold_pct_rise", "100.01"}})), "output_threshold_pct_rise"));
    EXPECT_TRUE(
        contains(header_error(header_text({{"output_threshold_pct_rise", "-0.01"}})), "output_threshold_pct_rise"));

    // Slew lower below upper
    Header header = header_of(header_text({{"slew_lower_threshold_pct_fall", "79.9"}}));
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.799);
    EXPECT_TRUE(contains(header_error(header_text({{"slew_lower_threshold_pct_fall", "80"}})),
                         "slew_lower_threshold_pct_fall"));
    EXPECT_TRUE(contains(
        header_error(header_text({{"slew_lower_threshold_pct_rise", "80"}, {"slew_upper_threshold_pct_rise", "20"}})),
        "slew_lower_threshold_pct_rise"));
    EXPECT_TRUE(contains(header_error(header_text({{"slew_upper_threshold_pct_rise", "101"}})),
                         "slew_upper_threshold_pct_rise"));
}

TEST(LibertyHeader, ChecksSlewDerateLimits) {
    EXPECT_DOUBLE_EQ(header_of(header_text({{"slew_derate_from_library", "1"}})).slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(header_of(header_text({{"slew_derate_from_library", "0.0001"}})).slew_derate, 0.0001);
    for (const char* value : {"0", "-0.5", "1.0001", "x"}) {
        std::string message = header_error(header_text({{"slew_derate_from_library", value}}));
        EXPECT_TRUE(contains(message, "slew_derate_from_library")) << value << ": " << message;
    }
}

// ======================================================================
// Cell facts
// ======================================================================

TEST(LibertyCell, ReadsSky130Cell) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the sky130A Liberty file cannot be found";
    std::string file = kit_file(sky130_file);
    CellFacts cell = read_cell(read_file(file), "sky130_fd_sc_hd__o21ai_2", file);

    // Cell attributes
    EXPECT_EQ(cell.name, "sky130_fd_sc_hd__o21ai_2");
    EXPECT_DOUBLE_EQ(cell.area, 8.7584);
    EXPECT_EQ(cell.footprint, "sky130_fd_sc_hd__o21ai");

    // Power pins
    ASSERT_EQ(cell.pg_pins.size(), 4u);
    EXPECT_EQ(cell.pg_pins[0].name, "VGND");
    EXPECT_EQ(cell.pg_pins[0].pg_type, "primary_ground");
    EXPECT_EQ(cell.pg_pins[3].name, "VPWR");
    EXPECT_EQ(cell.pg_pins[3].pg_type, "primary_power");
    EXPECT_EQ(cell.pg_pins[3].voltage_name, "VPWR");

    // Signal pins
    ASSERT_EQ(cell.pins.size(), 4u);
    EXPECT_EQ(cell.pins[0].name, "A1");
    EXPECT_EQ(cell.pins[0].direction, "input");
    EXPECT_EQ(cell.pins[0].related_power_pin, "VPWR");
    const PinFacts& output = cell.pins[3];
    EXPECT_EQ(output.name, "Y");
    EXPECT_EQ(output.direction, "output");
    EXPECT_EQ(output.function, "(!A1&!A2) | (!B1)");
    EXPECT_EQ(output.power_down_function, "(!VPWR + VGND)");
    EXPECT_EQ(output.related_ground_pin, "VGND");
    EXPECT_EQ(output.three_state, "");

    // First delay table index
    ASSERT_EQ(cell.slew_index.size(), 7u);
    ASSERT_EQ(cell.load_index.size(), 7u);
    EXPECT_DOUBLE_EQ(cell.slew_index.front(), 0.01);
    EXPECT_DOUBLE_EQ(cell.slew_index.back(), 1.5);
    EXPECT_DOUBLE_EQ(cell.load_index.front(), 0.0005);
    EXPECT_DOUBLE_EQ(cell.load_index.back(), 0.13917);
}

TEST(LibertyCell, ReadsSg13g2Cell) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the ihp-sg13g2 Liberty file cannot be found";
    std::string file = kit_file(sg13g2_file);
    CellFacts cell = read_cell(read_file(file), "sg13g2_a21oi_1", file);

    EXPECT_DOUBLE_EQ(cell.area, 9.072);
    EXPECT_EQ(cell.footprint, "a21oi");
    EXPECT_TRUE(cell.pg_pins.empty());
    ASSERT_EQ(cell.pins.size(), 4u);
    EXPECT_EQ(cell.pins[0].name, "Y");
    EXPECT_EQ(cell.pins[0].function, "!((A1*A2)+B1)");
    ASSERT_EQ(cell.slew_index.size(), 7u);
    ASSERT_EQ(cell.load_index.size(), 7u);
    EXPECT_DOUBLE_EQ(cell.slew_index.front(), 0.0186);
    EXPECT_DOUBLE_EQ(cell.load_index.front(), 0.001);
    EXPECT_DOUBLE_EQ(cell.slew_index.back(), 2.5074);
    EXPECT_DOUBLE_EQ(cell.load_index.back(), 0.3);
}

TEST(LibertyCell, RejectsAbsentCell) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is unset, so the sky130A Liberty file cannot be found";
    std::string file = kit_file(sky130_file);
    std::string message = cell_error(read_file(file), "sky130_fd_sc_hd__nokit_1", file);
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nokit_1")) << message;
    EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__tt_025C_1v80.lib")) << message;
}

TEST(LibertyCell, RejectsAbsentCellInSmallCase) {
    std::string message = cell_error(read_file(cases + "small.lib"), "small_nand", "small.lib");
    EXPECT_TRUE(contains(message, "small_nand")) << message;
    EXPECT_TRUE(contains(message, "small.lib")) << message;
}

TEST(LibertyCell, ReadsSmallCase) {
    Group library = read_file(cases + "small.lib");

    CellFacts inverter = read_cell(library, "small_inv", "small.lib");
    EXPECT_DOUBLE_EQ(inverter.area, 1.25);
    EXPECT_EQ(inverter.footprint, "inv");
    ASSERT_EQ(inverter.pg_pins.size(), 2u);
    EXPECT_EQ(inverter.pg_pins[1].name, "VSS");
    EXPECT_EQ(inverter.pg_pins[1].voltage_name, "VSS");
    EXPECT_EQ(inverter.slew_index, (std::vector<double>{0.01, 0.1, 0.5}));
    EXPECT_EQ(inverter.load_index, (std::vector<double>{0.001, 0.01}));

    // cell_fall only, indices from the template, two pins in one group
    CellFacts buffer = read_cell(library, "small_buf", "small.lib");
    EXPECT_EQ(buffer.footprint, "");
    ASSERT_EQ(buffer.pins.size(), 3u);
    EXPECT_EQ(buffer.pins[0].name, "A");
    EXPECT_EQ(buffer.pins[1].name, "B");
    EXPECT_EQ(buffer.pins[1].direction, "input");
    EXPECT_EQ(buffer.pins[2].function, "A&B");
    EXPECT_EQ(buffer.slew_index, (std::vector<double>{1, 2, 3}));
    EXPECT_EQ(buffer.load_index, (std::vector<double>{1, 2}));
}

TEST(LibertyCell, MapsSwappedTemplateVariables) {
    Group library = read_file(cases + "swapped.lib");

    // Axes from the template
    CellFacts from_template = read_cell(library, "template_axes", "swapped.lib");
    EXPECT_EQ(from_template.slew_index, (std::vector<double>{0.05, 0.2, 0.8}));
    EXPECT_EQ(from_template.load_index, (std::vector<double>{0.002, 0.02}));

    // Axes of the table
    CellFacts own = read_cell(library, "own_axes", "swapped.lib");
    EXPECT_EQ(own.slew_index, (std::vector<double>{0.03, 0.3, 0.9}));
    EXPECT_EQ(own.load_index, (std::vector<double>{0.004, 0.04}));
}

TEST(LibertyCell, RejectsMissingFacts) {
    Group library = read_file(cases + "swapped.lib");

    // No area
    std::string message = cell_error(library, "no_area", "swapped.lib");
    EXPECT_TRUE(contains(message, "area")) << message;
    EXPECT_TRUE(contains(message, "no_area")) << message;

    // No delay table
    message = cell_error(library, "no_table", "swapped.lib");
    EXPECT_TRUE(contains(message, "delay table")) << message;
    EXPECT_TRUE(contains(message, "no_table")) << message;

    // Undefined template
    message = cell_error(library, "unknown_template", "swapped.lib");
    EXPECT_TRUE(contains(message, "missing_template")) << message;
}

TEST(LibertyCell, RejectsBadTemplateAndArea) {
    const std::string head =
        "library (t) {\n"
        "  lu_table_template (constraint) {\n"
        "    variable_1 : related_pin_transition ;\n"
        "    variable_2 : total_output_net_capacitance ;\n"
        "    index_1 (\"1, 2\") ;\n"
        "  }\n"
        "  cell (c) {\n";
    const std::string tail =
        "    pin (Y) { direction : output ; timing () { related_pin : A ;\n"
        "      cell_rise (constraint) { values (\"1, 2\", \"3, 4\") ; } } }\n"
        "  }\n"
        "}\n";

    // Constraint template variable
    std::string message = cell_error(parse(head + "    area : 1 ;\n" + tail, "t.lib"), "c", "t.lib");
    EXPECT_TRUE(contains(message, "related_pin_transition")) << message;

    // Negative or garbled area
    message = cell_error(parse(head + "    area : -1 ;\n" + tail, "t.lib"), "c", "t.lib");
    EXPECT_TRUE(contains(message, "area")) << message;
    message = cell_error(parse(head + "    area : big ;\n" + tail, "t.lib"), "c", "t.lib");
    EXPECT_TRUE(contains(message, "area")) << message;
}

// ======================================================================
// Table lookup
// ======================================================================

namespace {

// Rows follow slew, columns follow load; v00 + v11 differs from v01 + v10 in every cell,
// so no plane passes through the four corners of any cell
Table sample_table() {
    Table table;
    table.slew = {0.1, 0.3, 0.7};
    table.load = {0.01, 0.03, 0.1};
    table.values.resize(3, 3);
    table.values << 1.0, 1.7, 3.1, 1.4, 2.5, 4.6, 2.3, 3.9, 7.5;
    return table;
}

double line_through(double x0, double y0, double x1, double y1, double x) {
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

// Bilinear form of one cell
double expected(const Table& table, int row, int column, double slew, double load) {
    const auto& v = table.values;
    double low = line_through(table.load[column], v(row, column), table.load[column + 1], v(row, column + 1), load);
    double high =
        line_through(table.load[column], v(row + 1, column), table.load[column + 1], v(row + 1, column + 1), load);
    return line_through(table.slew[row], low, table.slew[row + 1], high, slew);
}

std::string lookup_error(const Table& table) {
    try {
        lookup(table, 0.2, 0.02);
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

}  // namespace

TEST(LibertyLookup, SampleTableIsNotPlanar) {
    Table table = sample_table();
    for (int row = 0; row < 2; ++row)
        for (int column = 0; column < 2; ++column)
            EXPECT_GT(std::abs(table.values(row, column) + table.values(row + 1, column + 1) -
                               table.values(row, column + 1) - table.values(row + 1, column)),
                      0.1);
}

TEST(LibertyLookup, ReturnsGridPoints) {
    Table table = sample_table();
    for (int row = 0; row < 3; ++row)
        for (int column = 0; column < 3; ++column)
            EXPECT_NEAR(lookup(table, table.slew[row], table.load[column]), table.values(row, column), 1e-12);
}

TEST(LibertyLookup, InterpolatesInsideGrid) {
    Table table = sample_table();

    // Off-grid slew, load, then both
    EXPECT_NEAR(lookup(table, 0.2, 0.03), line_through(0.1, 1.7, 0.3, 2.5, 0.2), 1e-12);
    EXPECT_NEAR(lookup(table, 0.3, 0.02), line_through(0.01, 1.4, 0.03, 2.5, 0.02), 1e-12);
    EXPECT_NEAR(lookup(table, 0.15, 0.025), expected(table, 0, 0, 0.15, 0.025), 1e-12);

    // Last intervals, alone and together
    EXPECT_NEAR(lookup(table, 0.6, 0.02), expected(table, 1, 0, 0.6, 0.02), 1e-12);
    EXPECT_NEAR(lookup(table, 0.2, 0.08), expected(table, 0, 1, 0.2, 0.08), 1e-12);
    EXPECT_NEAR(lookup(table, 0.45, 0.05), expected(table, 1, 1, 0.45, 0.05), 1e-12);

    // Bilinear, not a plane
    double plane = 1.4 + (2.5 - 1.4) * 0.5 + (3.9 - 2.5) * 0.5;
    EXPECT_GT(std::abs(lookup(table, 0.5, 0.02) - plane), 0.01);
}

TEST(LibertyLookup, ExtrapolatesOutsideGrid) {
    Table table = sample_table();

    // Each side of each axis
    EXPECT_NEAR(lookup(table, 0.05, 0.02), expected(table, 0, 0, 0.05, 0.02), 1e-12);
    EXPECT_NEAR(lookup(table, 0.9, 0.02), expected(table, 1, 0, 0.9, 0.02), 1e-12);
    EXPECT_NEAR(lookup(table, 0.2, 0.004), expected(table, 0, 0, 0.2, 0.004), 1e-12);
    EXPECT_NEAR(lookup(table, 0.2, 0.2), expected(table, 0, 1, 0.2, 0.2), 1e-12);

    // Both axes at once
    EXPECT_NEAR(lookup(table, 0.05, 0.004), expected(table, 0, 0, 0.05, 0.004), 1e-12);
    EXPECT_NEAR(lookup(table, 1.0, 0.2), expected(table, 1, 1, 1.0, 0.2), 1e-12);
    EXPECT_NEAR(lookup(table, 0.0, 0.15), expected(table, 0, 1, 0.0, 0.15), 1e-12);

    // On a grid line outside the other axis the first or last interval's line holds
    EXPECT_NEAR(lookup(table, 0.7, 0.2), line_through(0.03, 3.9, 0.1, 7.5, 0.2), 1e-12);
    EXPECT_NEAR(lookup(table, 0.0, 0.01), line_through(0.1, 1.0, 0.3, 1.4, 0.0), 1e-12);
}

TEST(LibertyLookup, HoldsSinglePointAxisConstant) {
    // Single slew point
    Table row;
    row.slew = {0.2};
    row.load = {0.01, 0.03, 0.1};
    row.values.resize(1, 3);
    row.values << 1.0, 2.0, 4.5;
    EXPECT_NEAR(lookup(row, 5.0, 0.02), 1.5, 1e-12);
    EXPECT_NEAR(lookup(row, -1.0, 0.08), line_through(0.03, 2.0, 0.1, 4.5, 0.08), 1e-12);
    EXPECT_NEAR(lookup(row, 0.2, 0.2), line_through(0.03, 2.0, 0.1, 4.5, 0.2), 1e-12);

    // Single load point
    Table column;
    column.slew = {0.1, 0.3};
    column.load = {0.05};
    column.values.resize(2, 1);
    column.values << 3.0, 5.0;
    EXPECT_NEAR(lookup(column, 0.2, 9.0), 4.0, 1e-12);
    EXPECT_NEAR(lookup(column, 0.0, 0.0), 2.0, 1e-12);

    // Single point
    Table single;
    single.slew = {0.1};
    single.load = {0.05};
    single.values.resize(1, 1);
    single.values << 7.0;
    EXPECT_DOUBLE_EQ(lookup(single, 3.0, 3.0), 7.0);
}

TEST(LibertyLookup, RejectsBadTables) {
    Table empty;
    EXPECT_TRUE(contains(lookup_error(empty), "empty"));

    // Values not matching the indices
    Table wrong_size = sample_table();
    wrong_size.values.resize(3, 2);
    wrong_size.values.setOnes();
    EXPECT_TRUE(contains(lookup_error(wrong_size), "3x2")) << lookup_error(wrong_size);

    // Load index too short
    Table transposed = sample_table();
    transposed.load = {0.01, 0.03};
    EXPECT_TRUE(contains(lookup_error(transposed), "3x3")) << lookup_error(transposed);

    // Load not increasing
    Table descending = sample_table();
    descending.load = {0.01, 0.1, 0.03};
    EXPECT_TRUE(contains(lookup_error(descending), "load")) << lookup_error(descending);

    // Slew point repeated
    Table repeated = sample_table();
    repeated.slew = {0.1, 0.1, 0.7};
    EXPECT_TRUE(contains(lookup_error(repeated), "slew")) << lookup_error(repeated);

    // Slew not a number
    EXPECT_THROW(lookup(sample_table(), std::nan(""), 0.02), ileff::Error);
}

// ======================================================================
// Writer
// ======================================================================

namespace {

Table grid(double base, int rows, int columns) {
    Table table;
    for (int row = 0; row < rows; ++row) table.slew.push_back(0.0123456789012 * (row + 1) * (row + 1));
    for (int column = 0; column < columns; ++column) table.load.push_back(0.00098765432109 * (column + 1) * 3);
    table.values.resize(rows, columns);
    for (int row = 0; row < rows; ++row)
        for (int column = 0; column < columns; ++column)
            table.values(row, column) = base + 0.1234567890123 * row + 0.0098765432101 * column * column / 3.0;
    return table;
}

Library sample_library() {
    // Header and operating point
    Library library;
    library.name = "ileff_small";
    library.comments = {"Characterised with ngspice", "second line"};
    library.header = read_header(parse(header_text(), "header.lib"), "header.lib");
    library.operating_conditions = "typical";
    library.process = 1;
    library.voltage = 1.8;
    library.temperature = 25;
    library.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}};

    // NAND2 with a conditional arc
    Cell nand;
    nand.name = "ileff_nand2";
    nand.area = 3.75362514;
    nand.footprint = "nand2";
    nand.cell_leakage_power = 0.00123456789123;
    nand.leakage = {{"!A&!B", 0.000987654321987}, {"A&B", 0.0045678901234}};
    nand.pg_pins = {{"VPWR", "primary_power", "VPWR"}, {"VGND", "primary_ground", "VGND"}};
    for (const char* name : {"A", "B"}) {
        InputPin input;
        input.name = name;
        input.related_power_pin = "VPWR";
        input.related_ground_pin = "VGND";
        input.capacitance = 0.00234567891234;
        input.rise_capacitance = 0.00245678912345;
        input.fall_capacitance = 0.00223456789123;
        nand.inputs.push_back(input);
    }
    OutputPin output;
    output.name = "Y";
    output.function = "!(A&B)";
    output.power_down_function = "(!VPWR + VGND)";
    output.related_power_pin = "VPWR";
    output.related_ground_pin = "VGND";
    output.max_capacitance = 0.1391701234567;
    for (const char* related : {"A", "B"}) {
        TimingGroup timing;
        timing.related_pin = related;
        timing.sense = "negative_unate";
        timing.has_rise = timing.has_fall = true;
        timing.cell_rise = grid(0.02, 3, 4);
        timing.rise_transition = grid(0.03, 3, 4);
        timing.cell_fall = grid(0.04, 3, 4);
        timing.fall_transition = grid(0.05, 3, 4);
        output.timing.push_back(timing);
    }
    TimingGroup conditional;
    conditional.related_pin = "A";
    conditional.sense = "negative_unate";
    conditional.when = "B";
    conditional.has_fall = true;
    conditional.cell_fall = grid(0.06, 2, 2);
    conditional.fall_transition = grid(0.07, 2, 2);
    output.timing.push_back(conditional);
    nand.outputs.push_back(output);
    library.cells.push_back(nand);

    // Inverter, rise tables only
    Cell inverter;
    inverter.name = "ileff_inv";
    inverter.area = 1.25;
    InputPin input;
    input.name = "A";
    input.capacitance = input.rise_capacitance = input.fall_capacitance = 0.0017;
    inverter.inputs.push_back(input);
    OutputPin inverted;
    inverted.name = "Y";
    inverted.function = "!A";
    TimingGroup timing;
    timing.related_pin = "A";
    timing.sense = "negative_unate";
    timing.has_rise = true;
    timing.cell_rise = grid(0.011, 3, 4);
    timing.rise_transition = grid(0.012, 3, 4);
    inverted.timing.push_back(timing);
    inverter.outputs.push_back(inverted);
    library.cells.push_back(inverter);
    return library;
}

bool same_to_ten_digits(double written, double original) {
    return std::abs(written - original) <= 5e-10 * std::abs(original) + 1e-300;
}

void expect_table(const Group& group, const Table& table, const std::string& what) {
    const Attribute* values = group.attribute("values");
    ASSERT_NE(values, nullptr) << what;
    ASSERT_EQ(values->values.size(), table.slew.size()) << what;
    auto slew = parse_list(group.attribute("index_1")->values.front(), what);
    auto load = parse_list(group.attribute("index_2")->values.front(), what);
    ASSERT_EQ(slew.size(), table.slew.size()) << what;
    ASSERT_EQ(load.size(), table.load.size()) << what;
    for (std::size_t i = 0; i < slew.size(); ++i) EXPECT_TRUE(same_to_ten_digits(slew[i], table.slew[i])) << what;
    for (std::size_t i = 0; i < load.size(); ++i) EXPECT_TRUE(same_to_ten_digits(load[i], table.load[i])) << what;
    for (std::size_t row = 0; row < slew.size(); ++row) {
        auto numbers = parse_list(values->values[row], what);
        ASSERT_EQ(numbers.size(), load.size()) << what;
        for (std::size_t column = 0; column < numbers.size(); ++column)
            EXPECT_TRUE(same_to_ten_digits(
                numbers[column], table.values(static_cast<Eigen::Index>(row), static_cast<Eigen::Index>(column))))
                << what << " row " << row << " column " << column;
    }
}

double number_of(const Group& group, const std::string& name) {
    const Attribute* attribute = group.attribute(name);
    EXPECT_NE(attribute, nullptr) << name;
    return attribute ? parse_list(attribute->values.front(), name).front() : std::nan("");
}

std::string write_error(const Library& library) {
    try {
        write(library);
    } catch (const ileff::Error& error) {
        return error.what();
    }
    return "no error thrown";
}

}  // namespace

TEST(LibertyWriter, WritesExpectedLayout) {
    std::string text = write(sample_library());
    EXPECT_EQ(text.rfind("library (ileff_small) {\n  /* Characterised with ngspice */\n  /* second line */\n"
                         "  delay_model : table_lookup ;\n  time_unit : \"1ns\" ;\n",
                         0),
              0u)
        << text.substr(0, 200);

    // Header, templates and continuations
    EXPECT_TRUE(contains(text, "  input_threshold_pct_rise : 50 ;\n"));
    EXPECT_TRUE(contains(text, "  capacitive_load_unit (1, pf) ;\n"));
    EXPECT_TRUE(contains(text, "  default_operating_conditions : typical ;\n"));
    EXPECT_TRUE(contains(text, "  voltage_map (VGND, 0) ;\n"));
    EXPECT_TRUE(contains(text,
                         "lu_table_template (delay_template_3x4) {\n"
                         "    variable_1 : input_net_transition ;\n"
                         "    variable_2 : total_output_net_capacitance ;\n"
                         "    index_1 (\"1, 2, 3\") ;\n"
                         "    index_2 (\"1, 2, 3, 4\") ;\n"));
    EXPECT_TRUE(contains(text, "lu_table_template (delay_template_2x2)"));
    EXPECT_TRUE(contains(text, "timing_type : combinational ;"));
    EXPECT_TRUE(contains(text, "\", \\\n"));

    // No bare nan or inf
    for (const std::string word : {"nan", "inf"})
        for (std::size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1)) {
            auto part_of_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
            bool alone = (at == 0 || !part_of_name(text[at - 1])) &&
                         (at + word.size() >= text.size() || !part_of_name(text[at + word.size()]));
            EXPECT_FALSE(alone) << word << " written at offset " << at;
        }
}

TEST(LibertyWriter, RoundTripKeepsNumbersAndConditions) {
    Library library = sample_library();
    Group parsed = parse(write(library), "written.lib");

    // Header and operating point
    EXPECT_EQ(parsed.name(), "ileff_small");
    Header header = read_header(parsed, "written.lib");
    EXPECT_EQ(header.simple, library.header.simple);
    EXPECT_EQ(header.capacitive_load_unit[0], "1");
    EXPECT_EQ(header.capacitive_load_unit[1], "pf");
    EXPECT_DOUBLE_EQ(number_of(parsed, "nom_voltage"), 1.8);
    ASSERT_NE(parsed.group("operating_conditions", "typical"), nullptr);
    EXPECT_DOUBLE_EQ(number_of(*parsed.group("operating_conditions", "typical"), "temperature"), 25);
    EXPECT_EQ(parsed.groups_of("lu_table_template").size(), 2u);

    // Cell facts read back
    const Cell& nand = library.cells[0];
    CellFacts facts = read_cell(parsed, "ileff_nand2", "written.lib");
    EXPECT_TRUE(same_to_ten_digits(facts.area, nand.area));
    EXPECT_EQ(facts.footprint, "nand2");
    ASSERT_EQ(facts.pg_pins.size(), 2u);
    EXPECT_EQ(facts.pg_pins[1].pg_type, "primary_ground");
    ASSERT_EQ(facts.pins.size(), 3u);
    EXPECT_EQ(facts.pins[2].function, "!(A&B)");
    EXPECT_EQ(facts.pins[2].power_down_function, "(!VPWR + VGND)");
    EXPECT_EQ(facts.pins[0].related_power_pin, "VPWR");
    ASSERT_EQ(facts.slew_index.size(), 3u);
    EXPECT_TRUE(same_to_ten_digits(facts.slew_index[2], nand.outputs[0].timing[0].cell_rise.slew[2]));

    // Every number to ten digits
    const Group* cell = parsed.group("cell", "ileff_nand2");
    ASSERT_NE(cell, nullptr);
    EXPECT_TRUE(same_to_ten_digits(number_of(*cell, "area"), nand.area));
    EXPECT_TRUE(same_to_ten_digits(number_of(*cell, "cell_leakage_power"), nand.cell_leakage_power));

    // Leakage states
    auto leakage = cell->groups_of("leakage_power");
    ASSERT_EQ(leakage.size(), 2u);
    for (std::size_t i = 0; i < leakage.size(); ++i) {
        EXPECT_EQ(leakage[i]->attribute("when")->values.front(), nand.leakage[i].when);
        EXPECT_TRUE(same_to_ten_digits(number_of(*leakage[i], "value"), nand.leakage[i].value));
    }

    // Input pin
    const Group* input = cell->group("pin", "B");
    ASSERT_NE(input, nullptr);
    EXPECT_TRUE(same_to_ten_digits(number_of(*input, "capacitance"), nand.inputs[1].capacitance));
    EXPECT_TRUE(same_to_ten_digits(number_of(*input, "rise_capacitance"), nand.inputs[1].rise_capacitance));
    EXPECT_TRUE(same_to_ten_digits(number_of(*input, "fall_capacitance"), nand.inputs[1].fall_capacitance));

    // Output pin and timing groups
    const Group* output = cell->group("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_TRUE(same_to_ten_digits(number_of(*output, "max_capacitance"), nand.outputs[0].max_capacitance));
    auto timings = output->groups_of("timing");
    ASSERT_EQ(timings.size(), 3u);
    for (std::size_t i = 0; i < timings.size(); ++i) {
        const TimingGroup& timing = nand.outputs[0].timing[i];
        const Group& group = *timings[i];
        EXPECT_EQ(group.attribute("related_pin")->values.front(), timing.related_pin);
        EXPECT_EQ(group.attribute("timing_sense")->values.front(), timing.sense);
        if (timing.when.empty()) {
            EXPECT_EQ(group.attribute("when"), nullptr);
        } else {
            ASSERT_NE(group.attribute("when"), nullptr);
            EXPECT_EQ(group.attribute("when")->values.front(), timing.when);
            EXPECT_EQ(group.attribute("sdf_cond")->values.front(), timing.when);
        }
        EXPECT_EQ(group.groups_of("cell_rise").size(), timing.has_rise ? 1u : 0u);
        EXPECT_EQ(group.groups_of("cell_fall").size(), timing.has_fall ? 1u : 0u);
        if (timing.has_rise) {
            expect_table(*group.groups_of("cell_rise").front(), timing.cell_rise, "cell_rise");
            expect_table(*group.groups_of("rise_transition").front(), timing.rise_transition, "rise_transition");
        }
        if (timing.has_fall) {
            expect_table(*group.groups_of("cell_fall").front(), timing.cell_fall, "cell_fall");
            expect_table(*group.groups_of("fall_transition").front(), timing.fall_transition, "fall_transition");
        }
    }

    // Empty optional attributes omitted
    const Group* inverter = parsed.group("cell", "ileff_inv");
    ASSERT_NE(inverter, nullptr);
    EXPECT_EQ(inverter->attribute("cell_footprint"), nullptr);
    EXPECT_EQ(inverter->group("pin", "Y")->attribute("max_capacitance"), nullptr);
    EXPECT_EQ(inverter->group("pin", "Y")->attribute("power_down_function"), nullptr);
    EXPECT_EQ(inverter->group("pin", "A")->attribute("related_power_pin"), nullptr);
    EXPECT_EQ(inverter->group("pin", "Y")->groups_of("timing").front()->groups_of("cell_fall").size(), 0u);
}

TEST(LibertyWriter, WritesTenSignificantDigits) {
    Library library = sample_library();
    library.cells[1].area = 1.23456789012345;
    std::string text = write(library);
    EXPECT_TRUE(contains(text, "area : 1.23456789 ;")) << "%.10g of 1.23456789012345 is 1.23456789";
    library.cells[1].area = 12345.6789012345;
    EXPECT_TRUE(contains(write(library), "area : 12345.6789 ;"));
    library.cells[1].area = 3.1415926535897;
    EXPECT_TRUE(contains(write(library), "area : 3.141592654 ;"));
}

TEST(LibertyWriter, RejectsNonFiniteValues) {
    Library library = sample_library();
    // Table value
    library.cells[0].outputs[0].timing[1].cell_fall.values(2, 3) = std::nan("");
    std::string message = write_error(library);
    EXPECT_TRUE(contains(message, "ileff_nand2")) << message;
    EXPECT_TRUE(contains(message, "cell_fall")) << message;

    // Pin capacitance
    library = sample_library();
    library.cells[0].inputs[0].capacitance = std::numeric_limits<double>::infinity();
    EXPECT_TRUE(contains(write_error(library), "capacitance"));

    // Leakage value
    library = sample_library();
    library.cells[0].leakage[1].value = std::nan("");
    EXPECT_TRUE(contains(write_error(library), "leakage_power"));

    // Nominal voltage
    library = sample_library();
    library.voltage = std::nan("");
    EXPECT_TRUE(contains(write_error(library), "voltage"));

    // Index point
    library = sample_library();
    library.cells[1].outputs[0].timing[0].rise_transition.slew[1] = std::nan("");
    EXPECT_TRUE(contains(write_error(library), "rise_transition"));
}

TEST(LibertyWriter, RejectsInvalidModel) {
    Library library = sample_library();
    // Table shape
    library.cells[0].outputs[0].timing[0].cell_rise.load.pop_back();
    EXPECT_TRUE(contains(write_error(library), "cell_rise"));

    // Cell without pins
    library = sample_library();
    library.cells[1].inputs.clear();
    library.cells[1].outputs.clear();
    std::string message = write_error(library);
    EXPECT_TRUE(contains(message, "ileff_inv")) << message;
    EXPECT_TRUE(contains(message, "no pins")) << message;

    // Empty library name
    library = sample_library();
    library.name.clear();
    EXPECT_TRUE(contains(write_error(library), "no name"));

    // Empty operating conditions
    library = sample_library();
    library.operating_conditions.clear();
    EXPECT_TRUE(contains(write_error(library), "operating_conditions"));

    // Unknown related pin
    library = sample_library();
    library.cells[0].outputs[0].timing[0].related_pin = "C";
    EXPECT_TRUE(contains(write_error(library), "'C'"));

    // No tables marked
    library = sample_library();
    library.cells[0].outputs[0].timing[2].has_fall = false;
    EXPECT_TRUE(contains(write_error(library), "neither"));

    // Comment closing early
    library = sample_library();
    library.comments.push_back("closes */ early");
    EXPECT_TRUE(contains(write_error(library), "comment"));

    // Quote in a function
    library = sample_library();
    library.cells[0].outputs[0].function = "!(A&\"B)";
    EXPECT_TRUE(contains(write_error(library), "function"));
}

// ----------------------------------------------------------------------
// Written model read back
// ----------------------------------------------------------------------

TEST(LibertyModel, ReadsBackWhatTheWriterWrote) {
    Library library = sample_library();
    Group parsed = parse(write(library), "written.lib");
    Cell nand = read_model(parsed, "ileff_nand2", "written.lib");

    // Pins and limit
    ASSERT_EQ(nand.inputs.size(), 2u);
    EXPECT_EQ(nand.inputs[1].name, "B");
    EXPECT_TRUE(same_to_ten_digits(nand.inputs[0].capacitance, 0.00234567891234));
    ASSERT_EQ(nand.outputs.size(), 1u);
    EXPECT_EQ(nand.outputs[0].function, "!(A&B)");
    EXPECT_TRUE(same_to_ten_digits(nand.outputs[0].max_capacitance, 0.1391701234567));

    // Timing groups with their tables and conditions
    const auto& timing = nand.outputs[0].timing;
    ASSERT_EQ(timing.size(), 3u);
    EXPECT_EQ(timing[2].when, "B");
    EXPECT_FALSE(timing[2].has_rise);
    EXPECT_TRUE(timing[2].has_fall);
    const Table& original = library.cells[0].outputs[0].timing[1].fall_transition;
    const Table& read = timing[1].fall_transition;
    ASSERT_EQ(read.values.rows(), original.values.rows());
    ASSERT_EQ(read.values.cols(), original.values.cols());
    for (Eigen::Index row = 0; row < read.values.rows(); ++row)
        for (Eigen::Index column = 0; column < read.values.cols(); ++column)
            EXPECT_TRUE(same_to_ten_digits(read.values(row, column), original.values(row, column)));
    EXPECT_NEAR(lookup(read, 0.5 * (read.slew[0] + read.slew[1]), read.load.back()),
                lookup(original, 0.5 * (original.slew[0] + original.slew[1]), original.load.back()), 1e-9);
}

TEST(LibertyModel, GarbledOrHalfTablesFail) {
    std::string text = write(sample_library());
    auto model_error = [](const std::string& changed, const std::string& cell = "ileff_nand2") {
        try {
            read_model(parse(changed, "changed.lib"), cell, "changed.lib");
        } catch (const ileff::Error& error) {
            return std::string(error.what());
        }
        return std::string("no error thrown");
    };

    // Missing cell
    EXPECT_TRUE(contains(model_error(text, "nocell"), "nocell"));

    // A garbled number in a values row
    std::string garbled = text;
    std::size_t at = garbled.find("values (\"", garbled.find("cell_rise"));
    garbled.insert(at + 9, "x");
    EXPECT_TRUE(contains(model_error(garbled), "changed.lib")) << model_error(garbled);

    // A delay table without its transition
    std::string half = text;
    std::size_t start = half.find("rise_transition");
    std::size_t end = half.find("}", start) + 1;
    half.erase(start, end - start);
    EXPECT_TRUE(contains(model_error(half), "without rise_transition")) << model_error(half);

    // A garbled max_capacitance
    std::string limit = text;
    std::size_t cap = limit.find("max_capacitance : ") + 18;
    limit.insert(cap, "big");
    EXPECT_TRUE(contains(model_error(limit), "max_capacitance")) << model_error(limit);
}
