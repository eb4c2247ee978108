// ======================================================================
// netlist.cpp  SPICE subcircuit reader
// ======================================================================
#include "spice/netlist.h"

#include "kit/error.h"
#include "kit/text.h"

#include <fmt/format.h>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <sstream>

namespace ileff::spice {

using ileff::decimal_length;
using ileff::is_blank;
using ileff::lower;
using ileff::trim;

namespace {

// Statement with continuations joined
struct Statement {
    std::string text;
    int line = 0;
};

// Drops a ; comment anywhere and a $ comment that starts a field. Braces
// and quotes are skipped, because expressions may hold either character.
std::string strip_trailing_comment(const std::string& text) {
    int depth = 0;
    char quote = 0;
    for (size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (quote) {
            if (c == quote) quote = 0;
            continue;
        }
        if (c == '\'' || c == '"') {
            quote = c;
        } else if (c == '{') {
            ++depth;
        } else if (c == '}') {
            if (depth > 0) --depth;
        } else if (depth == 0 && c == ';') {
            return text.substr(0, i);
        } else if (depth == 0 && c == '$' && (i == 0 || is_blank(text[i - 1]))) {
            return text.substr(0, i);
        }
    }
    return text;
}

std::vector<Statement> join_lines(const std::string& text, const std::string& origin) {
    std::vector<Statement> statements;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;

    while (std::getline(stream, raw)) {
        ++number;
        // Comment and blank lines dropped
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;

        // Trailing comment dropped
        line = trim(strip_trailing_comment(line));
        if (line.empty()) continue;

        // Continuation of the last statement
        if (line[0] == '+') {
            if (statements.empty())
                throw Error(fmt::format("{}:{}: continuation line '+' has no line to continue", origin, number));
            statements.back().text += ' ';
            statements.back().text += trim(line.substr(1));
            continue;
        }
        statements.push_back({line, number});
    }
    return statements;
}

// Splits on blanks but keeps {expressions} and quoted strings whole and
// joins "key = value" written with blanks around the equals sign
std::vector<std::string> split_fields(const std::string& text, const std::string& where) {
    std::vector<std::string> fields;
    std::string current;
    int depth = 0;
    char quote = 0;

    auto next_solid = [&](size_t from) {
        while (from < text.size() && is_blank(text[from])) ++from;
        return from;
    };

    for (size_t i = 0; i < text.size(); ++i) {
        char c = text[i];

        // Quotes and expressions kept whole
        if (quote) {
            current += c;
            if (c == quote) quote = 0;
            continue;
        }
        if (depth > 0) {
            current += c;
            if (c == '{')
                ++depth;
            else if (c == '}')
                --depth;
            continue;
        }

        // Blanks, except around '='
        if (is_blank(c)) {
            size_t next = next_solid(i);
            bool joins = (!current.empty() && current.back() == '=') ||
                         (next < text.size() && text[next] == '=' && !current.empty());
            if (joins) {
                i = next - 1;
                continue;
            }
            if (!current.empty()) fields.push_back(current);
            current.clear();
            i = next - 1;
            continue;
        }
        if (c == '\'' || c == '"')
            quote = c;
        else if (c == '{')
            ++depth;
        current += c;
    }

    // Nothing left open
    if (quote) throw Error(fmt::format("{}: quote {} is not closed", where, quote));
    if (depth > 0) throw Error(fmt::format("{}: brace '{{' is not closed", where));
    if (!current.empty()) fields.push_back(current);
    return fields;
}

bool is_assignment(const std::string& field) {
    if (field.empty() || field[0] == '{' || field[0] == '\'' || field[0] == '"') return false;
    return field.find('=') != std::string::npos;
}

bool is_expression(const std::string& value) {
    return !value.empty() && (value[0] == '{' || value[0] == '\'' || value[0] == '"');
}

bool starts_with_nocase(const std::string& text, const std::string& prefix) {
    return text.size() >= prefix.size() && lower(text.substr(0, prefix.size())) == prefix;
}

// ----------------------------------------------------------------------
// Statements
// ----------------------------------------------------------------------

Subckt read_header(const std::vector<std::string>& fields, const std::string& where) {
    if (fields.size() < 2) throw Error(fmt::format("{}: .subckt line has no subcircuit name", where));

    // Ports up to the parameters
    Subckt subckt;
    subckt.name = fields[1];
    for (size_t i = 2; i < fields.size(); ++i) {
        if (is_assignment(fields[i]) || starts_with_nocase(fields[i], "params:")) break;
        subckt.ports.push_back(fields[i]);
    }
    return subckt;
}

Device read_device(const std::vector<std::string>& fields, const std::string& where) {
    const std::string& name = fields[0];
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(name[0])));
    if (!std::isalpha(static_cast<unsigned char>(kind)))
        throw Error(fmt::format("{}: device line '{}' does not start with an element letter", where, name));

    Device device;
    device.name = name;

    // Positional fields before parameters
    size_t first_param = 1;
    while (first_param < fields.size() && !is_assignment(fields[first_param])) ++first_param;
    std::vector<std::string> positional(fields.begin() + 1, fields.begin() + static_cast<long>(first_param));

    // Terminal counts
    if (kind == 'X') {
        if (positional.size() < 2)
            throw Error(
                fmt::format("{}: device {} has too few fields (needs nodes and a subcircuit name)", where, name));
    } else if (kind == 'M') {
        if (positional.size() < 5)
            throw Error(fmt::format("{}: device {} has too few fields (needs 4 nodes and a model)", where, name));
    } else if (positional.size() < 2) {
        throw Error(fmt::format("{}: device {} has too few fields (needs at least 2 nodes)", where, name));
    }

    // Every field of other elements stays in nodes, values included, because
    // the reader does not know each element's terminal count
    if (kind == 'X' || kind == 'M') {
        device.model = positional.back();
        positional.pop_back();
    }
    device.nodes = positional;

    // Named parameters
    for (size_t i = first_param; i < fields.size(); ++i) {
        const std::string& field = fields[i];
        if (!is_assignment(field))
            throw Error(fmt::format("{}: device {} has field '{}' after its parameters", where, name, field));

        // Key and value, expressions skipped
        size_t equals = field.find('=');
        std::string key = lower(field.substr(0, equals));
        std::string value = field.substr(equals + 1);
        if (key.empty() || value.empty())
            throw Error(fmt::format("{}: device {} has garbled parameter '{}'", where, name, field));
        if (is_expression(value)) continue;

        // Number, set once
        if (device.params.count(key))
            throw Error(fmt::format("{}: device {} sets parameter {} twice", where, name, key));
        try {
            device.params[key] = parse_number(value);
        } catch (const Error& error) {
            throw Error(fmt::format("{}: device {} parameter {}: {}", where, name, key, error.what()));
        }
    }
    return device;
}

double scaled(const Device& device, const std::string& key, double unit) {
    if (!(unit > 0.0) || !std::isfinite(unit))
        throw Error(fmt::format("geometry unit {} is not a positive number", unit));

    auto found = device.params.find(key);
    if (found == device.params.end()) throw Error(fmt::format("device {} has no {} parameter", device.name, key));
    return found->second * unit;
}

}  // namespace

// ----------------------------------------------------------------------
// Subckt
// ----------------------------------------------------------------------

const Device& Subckt::device(const std::string& device_name) const {
    for (const Device& device : devices)
        if (device.name == device_name) return device;
    throw Error(fmt::format("subcircuit {} has no device {}", name, device_name));
}

// ----------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------

Netlist Netlist::read(const std::filesystem::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw Error(fmt::format("cannot open netlist {}", file.string()));
    std::ostringstream text;
    text << stream.rdbuf();
    return parse(text.str(), file.string());
}

Netlist Netlist::parse(const std::string& text, const std::string& origin) {
    Netlist netlist;
    netlist.origin_ = origin;

    std::optional<Subckt> open;
    int open_line = 0;
    std::map<std::string, int> device_lines;

    for (const Statement& statement : join_lines(text, origin)) {
        std::string where = fmt::format("{}:{}", origin, statement.line);
        std::string keyword = lower(statement.text.substr(0, statement.text.find_first_of(" \t")));

        // Lines outside a subcircuit are not split, so control blocks with
        // unbalanced quotes do not stop the read
        bool wanted = keyword == ".subckt" || keyword == ".ends" || keyword == ".end" || (open && keyword[0] != '.');
        if (!wanted) continue;
        std::vector<std::string> fields = split_fields(statement.text, where);

        // Open a subcircuit
        if (keyword == ".subckt") {
            if (open)
                throw Error(
                    fmt::format("{}: .subckt inside subcircuit {} (opened on line {}), "
                                "nested subcircuits are not read",
                                where, open->name, open_line));
            Subckt subckt = read_header(fields, where);
            if (netlist.subckts_.count(subckt.name))
                throw Error(fmt::format("{}: subcircuit {} is defined twice", where, subckt.name));
            open = std::move(subckt);
            open_line = statement.line;
            device_lines.clear();
            continue;
        }

        // Close it
        if (keyword == ".ends") {
            if (!open) throw Error(fmt::format("{}: .ends without a .subckt", where));
            if (fields.size() > 1 && lower(fields[1]) != lower(open->name))
                throw Error(fmt::format("{}: .ends {} closes subcircuit {}", where, fields[1], open->name));
            std::string name = open->name;
            netlist.subckts_.emplace(name, std::move(*open));
            open.reset();
            continue;
        }

        if (keyword == ".end") break;

        // Device of the open subcircuit
        Device device = read_device(fields, where);
        auto [previous, added] = device_lines.emplace(device.name, statement.line);
        if (!added)
            throw Error(fmt::format("{}: device {} of subcircuit {} is also on line {}", where, device.name, open->name,
                                    previous->second));
        open->devices.push_back(std::move(device));
    }

    if (open) throw Error(fmt::format("{}:{}: subcircuit {} has no .ends", origin, open_line, open->name));
    return netlist;
}

bool Netlist::has(const std::string& subckt) const {
    return subckts_.count(subckt) > 0;
}

const Subckt& Netlist::subckt(const std::string& name) const {
    auto found = subckts_.find(name);
    if (found == subckts_.end()) throw Error(fmt::format("cell {} is not in netlist {}", name, origin_));
    return found->second;
}

// ----------------------------------------------------------------------
// Numbers and geometry
// ----------------------------------------------------------------------

double parse_number(const std::string& text) {
    auto garbled = [&](const char* why) { return Error(fmt::format("garbled number '{}' ({})", text, why)); };

    // Leading decimal
    std::size_t at = decimal_length(text);
    if (at == 0) throw garbled("no digits, or an exponent without digits");

    double value = std::strtod(text.substr(0, at).c_str(), nullptr);

    // Scale suffix; unit letters ignored
    std::string rest = lower(text.substr(at));
    double scale = 1.0;
    size_t suffix = 0;
    if (rest.compare(0, 3, "meg") == 0) {
        scale = 1e6;
        suffix = 3;
    } else if (rest.compare(0, 3, "mil") == 0) {
        scale = 25.4e-6;
        suffix = 3;
    } else if (!rest.empty()) {
        suffix = 1;
        switch (rest[0]) {
            case 'f':
                scale = 1e-15;
                break;
            case 'p':
                scale = 1e-12;
                break;
            case 'n':
                scale = 1e-9;
                break;
            case 'u':
                scale = 1e-6;
                break;
            case 'm':
                scale = 1e-3;
                break;
            case 'k':
                scale = 1e3;
                break;
            case 'g':
                scale = 1e9;
                break;
            case 't':
                scale = 1e12;
                break;
            default:
                suffix = 0;
                break;
        }
    }

    // Letters only after the number
    for (size_t i = suffix; i < rest.size(); ++i)
        if (!std::isalpha(static_cast<unsigned char>(rest[i]))) throw garbled("stray characters after the number");

    // Scaled and finite
    value *= scale;
    if (!std::isfinite(value)) throw garbled("out of range");
    return value;
}

double width_m(const Device& device, double unit) {
    return scaled(device, "w", unit);
}

double length_m(const Device& device, double unit) {
    return scaled(device, "l", unit);
}

}  // namespace ileff::spice
