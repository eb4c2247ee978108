// ======================================================================
// library.h  Liberty header, cell facts and written model
// ======================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "liberty/parser.h"

namespace ileff::liberty {

// Kit Liberty header
struct Header {
    std::vector<std::pair<std::string, std::string>> simple;  // name, value as written
    std::string capacitive_load_unit[2];                      // "1", "pf"

    double time_unit = 0;         // seconds per time unit
    double capacitance_unit = 0;  // farads per capacitance unit
    double voltage_unit = 0;      // volts per voltage unit
    double leakage_unit = 0;      // watts per leakage power unit

    double input_threshold_rise = 0, input_threshold_fall = 0;  // fractions of VDD
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;
};

// Throws ileff::Error naming the attribute that is missing or garbled
Header read_header(const Group& library, const std::string& origin);

struct PgPin {
    std::string name;
    std::string pg_type;  // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

struct PinFacts {
    std::string name;
    std::string direction;    // input, output, inout
    std::string function;     // outputs only
    std::string three_state;  // empty unless three-state
    std::string power_down_function;
    std::string related_power_pin, related_ground_pin;
};

// Facts of one kit cell: no timing, power or capacitance value is kept
struct CellFacts {
    std::string name;
    double area = 0;
    std::string footprint;
    std::vector<PgPin> pg_pins;
    std::vector<PinFacts> pins;
    std::vector<double> slew_index;  // index of the first delay table, library units
    std::vector<double> load_index;
};

// Throws when the cell is absent or a fact is missing
CellFacts read_cell(const Group& library, const std::string& cell, const std::string& origin);

// Rows slew, columns load
struct Table {
    std::vector<double> slew;  // library units
    std::vector<double> load;
    Eigen::MatrixXd values;
};

// Bilinear inside the grid, linear extrapolation outside it (as OpenSTA)
double lookup(const Table& table, double slew, double load);

struct TimingGroup {
    std::string related_pin;
    std::string sense;  // positive_unate, negative_unate, non_unate
    std::string when;   // empty for the default table
    bool has_rise = false, has_fall = false;
    Table cell_rise, rise_transition, cell_fall, fall_transition;
};

struct OutputPin {
    std::string name;
    std::string function;
    std::string power_down_function;
    std::string related_power_pin, related_ground_pin;
    double max_capacitance = 0;  // library units, 0 for none
    double max_transition = 0;
    std::vector<TimingGroup> timing;
};

struct InputPin {
    std::string name;
    std::string related_power_pin, related_ground_pin;
    double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // library units
};

struct LeakageState {
    std::string when;
    double value = 0;  // library units
};

struct Cell {
    std::string name;
    double area = 0;
    std::string footprint;
    std::vector<PgPin> pg_pins;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
    std::vector<LeakageState> leakage;
    double cell_leakage_power = 0;
};

struct Library {
    std::string name;
    std::vector<std::string> comments;  // written as /* */ lines after the library line
    Header header;
    std::string operating_conditions;
    double process = 1, voltage = 0, temperature = 0;
    std::vector<std::pair<std::string, double>> voltage_map;
    double default_max_transition = 0;  // library units, 0 for none
    std::vector<Cell> cells;
};

// Pins, max_capacitance and timing tables of one cell of a written Liberty.
// Throws naming the line on a missing cell, a garbled number or table, or a
// delay table without its transition.
Cell read_model(const Group& library, const std::string& cell, const std::string& origin);

// Liberty text of the library; numbers with ten significant digits
std::string write(const Library& library);

}  // namespace ileff::liberty
