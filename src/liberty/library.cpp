// ======================================================================
// library.cpp  Liberty header, cell facts and model writer
// ======================================================================
#include "liberty/library.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>

#include <fmt/format.h>

#include "kit/error.h"
#include "kit/text.h"

namespace ileff::liberty {

namespace {

// ----------------------------------------------------------------------
// Value helpers
// ----------------------------------------------------------------------

// Finite number, whole text
bool to_number(const std::string& text, double& value) {
    std::string item = trim(text);
    if (item.empty()) return false;
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(item.c_str(), &stop);
    return stop == item.c_str() + item.size() && errno != ERANGE && std::isfinite(value);
}

// Digits, sign, point and exponent only: "nan" and "1ns" are not plain
bool plain_number(const std::string& text) {
    if (text.empty()) return false;
    for (char c : text)
        if (!std::isdigit(static_cast<unsigned char>(c)) && c != '.' && c != '-' && c != '+' && c != 'e' && c != 'E')
            return false;
    double value = 0;
    return to_number(text, value);
}

// Scale of an SI prefix letter, 0 when unknown
double prefix_scale(const std::string& prefix) {
    if (prefix.empty()) return 1;
    if (prefix == "m") return 1e-3;
    if (prefix == "u") return 1e-6;
    if (prefix == "n") return 1e-9;
    if (prefix == "p") return 1e-12;
    if (prefix == "f") return 1e-15;
    return 0;
}

// "100ps" with base "s" -> 1e-10; 0 when garbled
double unit_value(const std::string& text, char base) {
    std::string item = lower(trim(text));
    if (item.empty()) return 0;
    errno = 0;
    char* stop = nullptr;
    double number = std::strtod(item.c_str(), &stop);
    if (stop == item.c_str() || errno == ERANGE || !std::isfinite(number) || number <= 0) return 0;
    std::string suffix = trim(std::string(stop));
    if (suffix.empty() || suffix.back() != base) return 0;
    return number * prefix_scale(suffix.substr(0, suffix.size() - 1));
}

// Writable without quotes
bool bare_name(const std::string& text) {
    if (text.empty()) return false;
    for (char c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '.' && c != '[' && c != ']') return false;
    return true;
}

// ----------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------

const char* const header_names[] = {
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
};

const Attribute& simple_attribute(const Group& group, const std::string& name, const std::string& origin) {
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        throw Error(
            fmt::format("{}:{}: {} '{}' has no {} attribute", origin, group.line, group.type, group.name(), name));
    if (attribute->complex || attribute->values.size() != 1)
        throw Error(fmt::format("{}:{}: {} must be written as '{} : VALUE ;'", origin, attribute->line, name, name));
    return *attribute;
}

}  // namespace

Header read_header(const Group& library, const std::string& origin) {
    Header header;

    // Attributes as written
    for (const char* name : header_names) {
        const Attribute& attribute = simple_attribute(library, name, origin);
        header.simple.emplace_back(name, attribute.values.front());
    }

    // Capacitive load unit as written
    const Attribute* load = library.attribute("capacitive_load_unit");
    if (!load)
        throw Error(fmt::format("{}:{}: library '{}' has no capacitive_load_unit attribute", origin, library.line,
                                library.name()));
    if (!load->complex || load->values.size() != 2)
        throw Error(
            fmt::format("{}:{}: capacitive_load_unit must be written as "
                        "'capacitive_load_unit (1, pf) ;'",
                        origin, load->line));
    header.capacitive_load_unit[0] = load->values[0];
    header.capacitive_load_unit[1] = load->values[1];

    // Units in SI
    auto unit = [&](const char* name, char base, const char* examples) {
        const Attribute& attribute = *library.attribute(name);
        double value = unit_value(attribute.values.front(), base);
        if (value <= 0)
            throw Error(fmt::format("{}:{}: {} '{}' is not a unit such as {}", origin, attribute.line, name,
                                    attribute.values.front(), examples));
        return value;
    };
    header.time_unit = unit("time_unit", 's', "\"1ns\" or \"100ps\"");
    header.voltage_unit = unit("voltage_unit", 'v', "\"1V\" or \"1mV\"");
    header.leakage_unit = unit("leakage_power_unit", 'w', "\"1nW\" or \"1pW\"");

    // Capacitance unit in SI
    double load_scale = 0;
    double load_count = 0;
    if (!to_number(load->values[0], load_count) || load_count <= 0 ||
        (load_scale = unit_value("1" + load->values[1], 'f')) <= 0)
        throw Error(fmt::format("{}:{}: capacitive_load_unit ({}, {}) is not a unit such as (1, pf) or (1, ff)", origin,
                                load->line, load->values[0], load->values[1]));
    header.capacitance_unit = load_count * load_scale;

    // Thresholds as fractions
    auto percent = [&](const char* name) {
        const Attribute& attribute = *library.attribute(name);
        double value = 0;
        if (!to_number(attribute.values.front(), value))
            throw Error(
                fmt::format("{}:{}: {} '{}' is not a number", origin, attribute.line, name, attribute.values.front()));
        if (value < 0 || value > 100)
            throw Error(fmt::format("{}:{}: {} {} lies outside 0 to 100 percent", origin, attribute.line, name,
                                    attribute.values.front()));
        return value / 100;
    };
    header.input_threshold_rise = percent("input_threshold_pct_rise");
    header.input_threshold_fall = percent("input_threshold_pct_fall");
    header.output_threshold_rise = percent("output_threshold_pct_rise");
    header.output_threshold_fall = percent("output_threshold_pct_fall");
    header.slew_lower_rise = percent("slew_lower_threshold_pct_rise");
    header.slew_lower_fall = percent("slew_lower_threshold_pct_fall");
    header.slew_upper_rise = percent("slew_upper_threshold_pct_rise");
    header.slew_upper_fall = percent("slew_upper_threshold_pct_fall");

    // Slew thresholds in order
    auto ordered = [&](double lower_value, double upper_value, const char* lower_name, const char* upper_name) {
        if (lower_value >= upper_value)
            throw Error(fmt::format("{}:{}: {} must lie below {}", origin, library.attribute(lower_name)->line,
                                    lower_name, upper_name));
    };
    ordered(header.slew_lower_rise, header.slew_upper_rise, "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise");
    ordered(header.slew_lower_fall, header.slew_upper_fall, "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall");

    // Slew derate
    const Attribute& derate = *library.attribute("slew_derate_from_library");
    if (!to_number(derate.values.front(), header.slew_derate))
        throw Error(fmt::format("{}:{}: slew_derate_from_library '{}' is not a number", origin, derate.line,
                                derate.values.front()));
    if (header.slew_derate <= 0 || header.slew_derate > 1)
        throw Error(fmt::format("{}:{}: slew_derate_from_library {} lies outside (0, 1]", origin, derate.line,
                                derate.values.front()));

    return header;
}

// ----------------------------------------------------------------------
// Cell facts
// ----------------------------------------------------------------------

namespace {

std::string optional_text(const Group& group, const std::string& name) {
    const Attribute* attribute = group.attribute(name);
    if (!attribute || attribute->values.empty()) return {};
    return attribute->values.front();
}

// Table index, else template index
std::vector<double> table_index(const Group& table, const Group& table_template, const std::string& index,
                                const std::string& where) {
    const Attribute* attribute = table.attribute(index);
    const Group* owner = &table;
    if (!attribute) {
        attribute = table_template.attribute(index);
        owner = &table_template;
    }
    if (!attribute)
        throw Error(fmt::format("{}: neither the table nor template '{}' has {}", where, table_template.name(), index));
    if (attribute->values.size() != 1)
        throw Error(fmt::format("{}:{}: {} of {} '{}' must hold one quoted list", where, attribute->line, index,
                                owner->type, owner->name()));
    return parse_list(attribute->values.front(), fmt::format("{} line {}: {}", where, attribute->line, index));
}

}  // namespace

CellFacts read_cell(const Group& library, const std::string& cell, const std::string& origin) {
    // Cell group
    const Group* group = library.group("cell", cell);
    if (!group) throw Error(fmt::format("{}: cell '{}' is not in library '{}'", origin, cell, library.name()));
    std::string where = fmt::format("{}: cell '{}'", origin, cell);

    CellFacts facts;
    facts.name = cell;

    // Area and footprint
    const Attribute* area = group->attribute("area");
    if (!area) throw Error(fmt::format("{}:{}: cell '{}' has no area", origin, group->line, cell));
    if (area->values.size() != 1 || !to_number(area->values.front(), facts.area) || facts.area < 0)
        throw Error(fmt::format("{}:{}: area of cell '{}' is not a number of zero or more", origin, area->line, cell));
    facts.footprint = optional_text(*group, "cell_footprint");

    // Power pins
    for (const Group* pg_pin : group->groups_of("pg_pin"))
        for (const auto& name : pg_pin->names)
            facts.pg_pins.push_back({name, optional_text(*pg_pin, "pg_type"), optional_text(*pg_pin, "voltage_name")});

    // Signal pins
    for (const Group* pin : group->groups_of("pin")) {
        for (const auto& name : pin->names) {
            PinFacts facts_of_pin;
            facts_of_pin.name = name;
            facts_of_pin.direction = optional_text(*pin, "direction");
            facts_of_pin.function = optional_text(*pin, "function");
            facts_of_pin.three_state = optional_text(*pin, "three_state");
            facts_of_pin.power_down_function = optional_text(*pin, "power_down_function");
            facts_of_pin.related_power_pin = optional_text(*pin, "related_power_pin");
            facts_of_pin.related_ground_pin = optional_text(*pin, "related_ground_pin");
            facts.pins.push_back(std::move(facts_of_pin));
        }
    }

    // First delay table
    const Group* table = nullptr;
    for (const Group* pin : group->groups_of("pin")) {
        if (lower(optional_text(*pin, "direction")) != "output") continue;
        for (const Group* timing : pin->groups_of("timing")) {
            auto rise = timing->groups_of("cell_rise");
            auto fall = timing->groups_of("cell_fall");
            if (!rise.empty())
                table = rise.front();
            else if (!fall.empty())
                table = fall.front();
            if (table) break;
        }
        if (table) break;
    }
    if (!table)
        throw Error(fmt::format("{}:{}: cell '{}' has no delay table (cell_rise or cell_fall) under an output pin",
                                origin, group->line, cell));

    // Axes by the template's variables
    const Group* table_template = library.group("lu_table_template", table->name());
    if (!table_template)
        throw Error(fmt::format("{}:{}: {} of cell '{}' names template '{}', which the library does not define", origin,
                                table->line, table->type, cell, table->name()));

    std::string variables[2] = {optional_text(*table_template, "variable_1"),
                                optional_text(*table_template, "variable_2")};
    std::vector<double>* targets[2] = {nullptr, nullptr};
    for (int axis = 0; axis < 2; ++axis) {
        std::string variable = lower(variables[axis]);
        if (variable == "input_net_transition")
            targets[axis] = &facts.slew_index;
        else if (variable == "total_output_net_capacitance")
            targets[axis] = &facts.load_index;
        else
            throw Error(
                fmt::format("{}:{}: variable_{} of template '{}' is '{}', expected input_net_transition "
                            "or total_output_net_capacitance",
                            origin, table_template->line, axis + 1, table_template->name(), variables[axis]));
    }
    if (targets[0] == targets[1])
        throw Error(fmt::format("{}:{}: template '{}' uses {} on both axes", origin, table_template->line,
                                table_template->name(), variables[0]));
    *targets[0] = table_index(*table, *table_template, "index_1", origin);
    *targets[1] = table_index(*table, *table_template, "index_2", origin);

    return facts;
}

// ----------------------------------------------------------------------
// Table lookup
// ----------------------------------------------------------------------

namespace {

void check_table(const Table& table, const std::string& what) {
    // Table shape
    if (table.slew.empty() || table.load.empty())
        throw Error(
            fmt::format("{}: empty table ({} slew and {} load points)", what, table.slew.size(), table.load.size()));
    if (table.values.rows() != static_cast<Eigen::Index>(table.slew.size()) ||
        table.values.cols() != static_cast<Eigen::Index>(table.load.size()))
        throw Error(fmt::format("{}: values are {}x{} but the indices give {}x{}", what, table.values.rows(),
                                table.values.cols(), table.slew.size(), table.load.size()));

    // Finite, increasing axes
    auto increasing = [&](const std::vector<double>& axis, const char* name) {
        for (std::size_t i = 0; i < axis.size(); ++i) {
            if (!std::isfinite(axis[i]))
                throw Error(fmt::format("{}: {} index point {} is not finite", what, name, i + 1));
            if (i > 0 && axis[i] <= axis[i - 1])
                throw Error(fmt::format("{}: {} index does not increase at point {} ({:.10g} after {:.10g})", what,
                                        name, i + 1, axis[i], axis[i - 1]));
        }
    };
    increasing(table.slew, "slew");
    increasing(table.load, "load");
}

// Interval of x on axis and the fraction into it, which falls outside [0, 1] off the grid
void locate(const std::vector<double>& axis, double x, std::size_t& lower_point, double& fraction) {
    // Single point
    std::size_t count = axis.size();
    if (count == 1) {
        lower_point = 0;
        fraction = 0;
        return;
    }

    // Interval, ends beyond grid
    if (x <= axis[0])
        lower_point = 0;
    else if (x >= axis[count - 2])
        lower_point = count - 2;
    else
        lower_point = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
    fraction = (x - axis[lower_point]) / (axis[lower_point + 1] - axis[lower_point]);
}

}  // namespace

double lookup(const Table& table, double slew, double load) {
    check_table(table, "table lookup");
    if (!std::isfinite(slew) || !std::isfinite(load))
        throw Error(fmt::format("table lookup: slew {} and load {} must be finite", slew, load));

    // Bracket both axes
    std::size_t row = 0, column = 0;
    double row_fraction = 0, column_fraction = 0;
    locate(table.slew, slew, row, row_fraction);
    locate(table.load, load, column, column_fraction);
    std::size_t next_row = table.slew.size() == 1 ? row : row + 1;
    std::size_t next_column = table.load.size() == 1 ? column : column + 1;

    // Bilinear blend
    const Eigen::MatrixXd& v = table.values;
    auto r = static_cast<Eigen::Index>(row), c = static_cast<Eigen::Index>(column);
    auto r1 = static_cast<Eigen::Index>(next_row), c1 = static_cast<Eigen::Index>(next_column);
    return (1 - row_fraction) * (1 - column_fraction) * v(r, c) + row_fraction * (1 - column_fraction) * v(r1, c) +
           (1 - row_fraction) * column_fraction * v(r, c1) + row_fraction * column_fraction * v(r1, c1);
}

// ----------------------------------------------------------------------
// Written model read back
// ----------------------------------------------------------------------

namespace {

// Optional number attribute, 0 when absent
double optional_number(const Group& group, const std::string& name, const std::string& origin) {
    const Attribute* attribute = group.attribute(name);
    if (!attribute) return 0;
    double value = 0;
    if (attribute->values.size() != 1 || !to_number(attribute->values.front(), value))
        throw Error(fmt::format("{}:{}: {} of {} '{}' is not a number", origin, attribute->line, name, group.type,
                                group.name()));
    return value;
}

// Table with slew rows and load columns, whatever the template's order
Table read_table(const Group& library, const Group& table, const std::string& origin) {
    std::string where = fmt::format("{}:{}: {}", origin, table.line, table.type);
    const Group* table_template = library.group("lu_table_template", table.name());
    if (!table_template)
        throw Error(fmt::format("{} names template '{}', which the library does not define", where, table.name()));

    // Axes by variable
    std::vector<double> index[2] = {table_index(table, *table_template, "index_1", origin),
                                    table_index(table, *table_template, "index_2", origin)};
    bool slew_first = lower(optional_text(*table_template, "variable_1")) == "input_net_transition" &&
                      lower(optional_text(*table_template, "variable_2")) == "total_output_net_capacitance";
    bool load_first = lower(optional_text(*table_template, "variable_1")) == "total_output_net_capacitance" &&
                      lower(optional_text(*table_template, "variable_2")) == "input_net_transition";
    if (!slew_first && !load_first)
        throw Error(fmt::format("{}: template '{}' is not over input_net_transition and "
                                "total_output_net_capacitance",
                                where, table_template->name()));

    // Rows of values
    const Attribute* values = table.attribute("values");
    if (!values || values->values.size() != index[0].size())
        throw Error(fmt::format("{} has {} rows of values against {} points of index_1", where,
                                values ? values->values.size() : 0, index[0].size()));
    Table out;
    out.slew = slew_first ? index[0] : index[1];
    out.load = slew_first ? index[1] : index[0];
    out.values.resize(static_cast<Eigen::Index>(out.slew.size()), static_cast<Eigen::Index>(out.load.size()));
    for (std::size_t row = 0; row < index[0].size(); ++row) {
        std::vector<double> items =
            parse_list(values->values[row], fmt::format("{} line {}: values row {}", where, values->line, row + 1));
        if (items.size() != index[1].size())
            throw Error(fmt::format("{}: values row {} holds {} numbers against {} points of index_2", where, row + 1,
                                    items.size(), index[1].size()));
        for (std::size_t column = 0; column < items.size(); ++column) {
            auto first = static_cast<Eigen::Index>(slew_first ? row : column);
            auto second = static_cast<Eigen::Index>(slew_first ? column : row);
            out.values(first, second) = items[column];
        }
    }
    check_table(out, where);
    return out;
}

}  // namespace

Cell read_model(const Group& library, const std::string& cell, const std::string& origin) {
    const Group* group = library.group("cell", cell);
    if (!group) throw Error(fmt::format("{}: cell '{}' is not in library '{}'", origin, cell, library.name()));
    Cell out;
    out.name = cell;

    // Pins by direction
    for (const Group* pin : group->groups_of("pin")) {
        std::string direction = lower(optional_text(*pin, "direction"));
        for (const auto& name : pin->names) {
            if (direction == "input") {
                InputPin input;
                input.name = name;
                input.capacitance = optional_number(*pin, "capacitance", origin);
                input.rise_capacitance = optional_number(*pin, "rise_capacitance", origin);
                input.fall_capacitance = optional_number(*pin, "fall_capacitance", origin);
                out.inputs.push_back(input);
                continue;
            }
            if (direction != "output") continue;
            OutputPin output;
            output.name = name;
            output.function = optional_text(*pin, "function");
            output.max_capacitance = optional_number(*pin, "max_capacitance", origin);
            output.max_transition = optional_number(*pin, "max_transition", origin);

            // Timing groups and their tables
            for (const Group* timing : pin->groups_of("timing")) {
                TimingGroup arc;
                arc.related_pin = optional_text(*timing, "related_pin");
                arc.sense = optional_text(*timing, "timing_sense");
                arc.when = optional_text(*timing, "when");
                auto one = [&](const char* type, Table& table) {
                    auto found = timing->groups_of(type);
                    if (found.size() > 1)
                        throw Error(fmt::format("{}:{}: timing of {} from {} holds {} {} tables", origin,
                                                timing->line, name, arc.related_pin, found.size(), type));
                    if (found.empty()) return false;
                    table = read_table(library, *found.front(), origin);
                    return true;
                };
                arc.has_rise = one("cell_rise", arc.cell_rise);
                if (one("rise_transition", arc.rise_transition) != arc.has_rise)
                    throw Error(fmt::format("{}:{}: timing of {} from {} has cell_rise without rise_transition or "
                                            "the reverse",
                                            origin, timing->line, name, arc.related_pin));
                arc.has_fall = one("cell_fall", arc.cell_fall);
                if (one("fall_transition", arc.fall_transition) != arc.has_fall)
                    throw Error(fmt::format("{}:{}: timing of {} from {} has cell_fall without fall_transition or "
                                            "the reverse",
                                            origin, timing->line, name, arc.related_pin));
                output.timing.push_back(arc);
            }
            out.outputs.push_back(output);
        }
    }
    return out;
}

// ----------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------

namespace {

class Writer {
public:
    explicit Writer(const Library& library) : library_(library) {}

    std::string run() {
        if (library_.name.empty()) throw Error("Liberty writer: the library has no name");
        where_ = fmt::format("Liberty writer: library '{}'", library_.name);
        collect_templates();

        // Library line and comments
        line(0, fmt::format("library ({}) {{", name(library_.name, "library name")));
        for (std::size_t i = 0; i < library_.comments.size(); ++i) {
            const std::string& comment = library_.comments[i];
            if (comment.find("*/") != std::string::npos || comment.find('\n') != std::string::npos)
                throw Error(fmt::format("{}: comment line {} holds '*/' or a line break", where_, i + 1));
            line(1, fmt::format("/* {} */", comment));
        }

        // Header, templates and cells
        line(1, "delay_model : table_lookup ;");
        header();
        conditions();
        templates();
        for (const auto& cell : library_.cells) write_cell(cell);
        line(0, "}");
        return out_;
    }

private:
    void line(int depth, const std::string& text) {
        out_.append(static_cast<std::size_t>(depth) * 2, ' ');
        out_ += text;
        out_ += '\n';
    }

    std::string number(double value, const std::string& what) const {
        if (!std::isfinite(value)) throw Error(fmt::format("{}: {} is {}", where_, what, value));
        return fmt::format("{:.10g}", value);
    }

    std::string quoted(const std::string& text, const std::string& what) const {
        if (text.find('"') != std::string::npos || text.find('\n') != std::string::npos ||
            text.find('\\') != std::string::npos)
            throw Error(fmt::format("{}: {} '{}' holds a quote, backslash or line break", where_, what, text));
        return "\"" + text + "\"";
    }

    std::string name(const std::string& text, const std::string& what) const {
        if (text.empty()) throw Error(fmt::format("{}: {} is empty", where_, what));
        return bare_name(text) ? text : quoted(text, what);
    }

    // Header and operating point
    void header() {
        for (const auto& [attribute, value] : library_.header.simple) {
            if (value.empty()) throw Error(fmt::format("{}: header attribute {} is empty", where_, attribute));
            line(1, fmt::format("{} : {} ;", name(attribute, "header attribute name"),
                                plain_number(value) ? value : quoted(value, attribute)));
        }
        const auto& load = library_.header.capacitive_load_unit;
        double count = 0;
        if (!to_number(load[0], count) || !bare_name(load[1]))
            throw Error(
                fmt::format("{}: capacitive_load_unit ({}, {}) is not a number and a unit", where_, load[0], load[1]));
        line(1, fmt::format("capacitive_load_unit ({}, {}) ;", load[0], load[1]));
    }

    void conditions() {
        // Nominal values
        std::string process = number(library_.process, "process");
        std::string temperature = number(library_.temperature, "temperature");
        std::string voltage = number(library_.voltage, "voltage");
        line(1, fmt::format("nom_process : {} ;", process));
        line(1, fmt::format("nom_temperature : {} ;", temperature));
        line(1, fmt::format("nom_voltage : {} ;", voltage));

        // Operating conditions and slew limit
        std::string conditions = name(library_.operating_conditions, "operating_conditions name");
        line(1, fmt::format("operating_conditions ({}) {{", conditions));
        line(2, fmt::format("process : {} ;", process));
        line(2, fmt::format("temperature : {} ;", temperature));
        line(2, fmt::format("voltage : {} ;", voltage));
        line(1, "}");
        line(1, fmt::format("default_operating_conditions : {} ;", conditions));
        std::string transition = number(library_.default_max_transition, "default_max_transition");
        if (library_.default_max_transition > 0) line(1, fmt::format("default_max_transition : {} ;", transition));

        // Supply voltages
        for (const auto& [supply, value] : library_.voltage_map)
            line(1, fmt::format("voltage_map ({}, {}) ;", name(supply, "voltage_map name"),
                                number(value, "voltage_map " + supply)));
    }

    // Table templates by shape
    static std::string template_name(const Table& table) {
        return fmt::format("delay_template_{}x{}", table.slew.size(), table.load.size());
    }

    void collect_templates() {
        for (const auto& cell : library_.cells)
            for (const auto& output : cell.outputs)
                for (const auto& timing : output.timing) {
                    std::vector<const Table*> tables;
                    if (timing.has_rise) tables.insert(tables.end(), {&timing.cell_rise, &timing.rise_transition});
                    if (timing.has_fall) tables.insert(tables.end(), {&timing.cell_fall, &timing.fall_transition});
                    for (const Table* table : tables) {
                        std::pair<std::size_t, std::size_t> shape{table->slew.size(), table->load.size()};
                        if (std::find(shapes_.begin(), shapes_.end(), shape) == shapes_.end()) shapes_.push_back(shape);
                    }
                }
    }

    void templates() {
        auto placeholder = [](std::size_t count) {
            std::string text;
            for (std::size_t i = 1; i <= count; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
            return text;
        };
        for (const auto& [slews, loads] : shapes_) {
            line(1, fmt::format("lu_table_template (delay_template_{}x{}) {{", slews, loads));
            line(2, "variable_1 : input_net_transition ;");
            line(2, "variable_2 : total_output_net_capacitance ;");
            line(2, fmt::format("index_1 (\"{}\") ;", placeholder(slews)));
            line(2, fmt::format("index_2 (\"{}\") ;", placeholder(loads)));
            line(1, "}");
        }
    }

    // Cells and pins
    void write_cell(const Cell& cell) {
        std::string cell_name = name(cell.name, "cell name");
        std::string saved = where_;
        where_ = fmt::format("{}, cell '{}'", saved, cell.name);
        if (cell.inputs.empty() && cell.outputs.empty()) throw Error(fmt::format("{}: the cell has no pins", where_));

        // Cell attributes and leakage
        line(1, fmt::format("cell ({}) {{", cell_name));
        line(2, fmt::format("area : {} ;", number(cell.area, "area")));
        if (!cell.footprint.empty()) line(2, fmt::format("cell_footprint : {} ;", quoted(cell.footprint, "footprint")));
        line(2, fmt::format("cell_leakage_power : {} ;", number(cell.cell_leakage_power, "cell_leakage_power")));
        for (const auto& state : cell.leakage) {
            std::string what = state.when.empty() ? std::string("leakage_power") : "leakage_power when " + state.when;
            line(2, "leakage_power () {");
            if (!state.when.empty()) line(3, fmt::format("when : {} ;", quoted(state.when, "leakage when")));
            line(3, fmt::format("value : {} ;", number(state.value, what)));
            line(2, "}");
        }

        // Power pins
        for (const auto& pg_pin : cell.pg_pins) {
            line(2, fmt::format("pg_pin ({}) {{", name(pg_pin.name, "pg_pin name")));
            if (!pg_pin.pg_type.empty()) line(3, fmt::format("pg_type : {} ;", name(pg_pin.pg_type, "pg_type")));
            if (!pg_pin.voltage_name.empty())
                line(3, fmt::format("voltage_name : {} ;", name(pg_pin.voltage_name, "voltage_name")));
            line(2, "}");
        }

        // Input pins
        for (const auto& input : cell.inputs) {
            std::string pin = name(input.name, "input pin name");
            std::string what = "pin " + input.name + " ";
            line(2, fmt::format("pin ({}) {{", pin));
            line(3, "direction : input ;");
            line(3, fmt::format("capacitance : {} ;", number(input.capacitance, what + "capacitance")));
            line(3, fmt::format("rise_capacitance : {} ;", number(input.rise_capacitance, what + "rise_capacitance")));
            line(3, fmt::format("fall_capacitance : {} ;", number(input.fall_capacitance, what + "fall_capacitance")));
            related(input.related_power_pin, input.related_ground_pin);
            line(2, "}");
        }

        // Output pins
        for (const auto& output : cell.outputs) write_output(cell, output);
        line(1, "}");
        where_ = saved;
    }

    void related(const std::string& power, const std::string& ground) {
        if (!power.empty()) line(3, fmt::format("related_power_pin : {} ;", quoted(power, "related_power_pin")));
        if (!ground.empty()) line(3, fmt::format("related_ground_pin : {} ;", quoted(ground, "related_ground_pin")));
    }

    void write_output(const Cell& cell, const OutputPin& output) {
        // Pin attributes and limits
        line(2, fmt::format("pin ({}) {{", name(output.name, "output pin name")));
        line(3, "direction : output ;");
        if (!output.function.empty()) line(3, fmt::format("function : {} ;", quoted(output.function, "function")));
        if (!output.power_down_function.empty())
            line(3,
                 fmt::format("power_down_function : {} ;", quoted(output.power_down_function, "power_down_function")));
        std::string max_capacitance = number(output.max_capacitance, "pin " + output.name + " max_capacitance");
        if (output.max_capacitance > 0) line(3, fmt::format("max_capacitance : {} ;", max_capacitance));
        std::string max_transition = number(output.max_transition, "pin " + output.name + " max_transition");
        if (output.max_transition > 0) line(3, fmt::format("max_transition : {} ;", max_transition));
        related(output.related_power_pin, output.related_ground_pin);

        // Timing groups
        for (const auto& timing : output.timing) {
            std::string what = fmt::format("pin {} timing from {}{}", output.name, timing.related_pin,
                                           timing.when.empty() ? "" : " when " + timing.when);

            // Related pin known, tables present
            bool known = std::any_of(cell.inputs.begin(), cell.inputs.end(),
                                     [&](const InputPin& pin) { return pin.name == timing.related_pin; }) ||
                         std::any_of(cell.outputs.begin(), cell.outputs.end(),
                                     [&](const OutputPin& pin) { return pin.name == timing.related_pin; });
            if (!known)
                throw Error(
                    fmt::format("{}: {}: related pin '{}' is not a pin of the cell", where_, what, timing.related_pin));
            if (!timing.has_rise && !timing.has_fall)
                throw Error(fmt::format("{}: {}: neither rise nor fall tables are marked present", where_, what));

            // Group text
            line(3, "timing () {");
            line(4, fmt::format("related_pin : {} ;", quoted(timing.related_pin, "related_pin")));
            if (!timing.sense.empty()) line(4, fmt::format("timing_sense : {} ;", name(timing.sense, "timing_sense")));
            line(4, "timing_type : combinational ;");
            if (!timing.when.empty()) {
                line(4, fmt::format("when : {} ;", quoted(timing.when, "when")));
                line(4, fmt::format("sdf_cond : {} ;", quoted(timing.when, "sdf_cond")));
            }
            if (timing.has_rise) {
                table("cell_rise", timing.cell_rise, what);
                table("rise_transition", timing.rise_transition, what);
            }
            if (timing.has_fall) {
                table("cell_fall", timing.cell_fall, what);
                table("fall_transition", timing.fall_transition, what);
            }
            line(3, "}");
        }
        line(2, "}");
    }

    std::string list(const std::vector<double>& values, const std::string& what) const {
        std::string text;
        for (std::size_t i = 0; i < values.size(); ++i) {
            if (i > 0) text += ", ";
            text += number(values[i], what);
        }
        return text;
    }

    void table(const char* type, const Table& table, const std::string& what) {
        // Checked, and named in errors
        std::string table_what = fmt::format("{}: {} {}", where_, what, type);
        check_table(table, table_what);
        where_.swap(table_what);

        // Group and indices
        line(4, fmt::format("{} ({}) {{", type, template_name(table)));
        line(5, fmt::format("index_1 (\"{}\") ;", list(table.slew, "index_1 point")));
        line(5, fmt::format("index_2 (\"{}\") ;", list(table.load, "index_2 point")));

        // Values, one row a line
        for (Eigen::Index row = 0; row < table.values.rows(); ++row) {
            std::vector<double> values(static_cast<std::size_t>(table.values.cols()));
            for (Eigen::Index column = 0; column < table.values.cols(); ++column)
                values[static_cast<std::size_t>(column)] = table.values(row, column);
            std::string text = fmt::format("\"{}\"", list(values, fmt::format("value in row {}", row + 1)));
            bool last = row + 1 == table.values.rows();
            if (row == 0)
                line(5, fmt::format("values ({}{}", text, last ? ") ;" : ", \\"));
            else
                line(6, fmt::format("{}{}", text, last ? ") ;" : ", \\"));
        }
        line(4, "}");

        where_.swap(table_what);
    }

    const Library& library_;
    std::string out_;
    std::string where_;
    std::vector<std::pair<std::size_t, std::size_t>> shapes_;
};

}  // namespace

std::string write(const Library& library) {
    return Writer(library).run();
}

}  // namespace ileff::liberty
