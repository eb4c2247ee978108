// ======================================================================
// logcheck.cpp  failed-run rules for ngspice logs
// ======================================================================
#include "spice/logcheck.h"

#include <fmt/format.h>

#include "kit/error.h"
#include "kit/text.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <optional>
#include <sstream>

namespace ileff::spice {

using ileff::decimal_length;
using ileff::is_blank;
using ileff::lower;
using ileff::trim;

namespace {

constexpr double temperature_tolerance = 1e-6;  // C

std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

bool is_word_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

// Whole-word search, lower case
bool has_word(const std::string& line, const std::string& word) {
    for (size_t at = line.find(word); at != std::string::npos; at = line.find(word, at + 1)) {
        bool starts = at == 0 || !is_word_char(line[at - 1]);
        size_t end = at + word.size();
        bool ends = end == line.size() || !is_word_char(line[end]);
        if (starts && ends) return true;
    }
    return false;
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

// ----------------------------------------------------------------------
// Values as ngspice prints them
// ----------------------------------------------------------------------

enum class Reading { number, not_finite, garbled };

// Plain decimal with an optional exponent; nan and inf forms are read as
// not finite rather than garbled so the fault says what ngspice produced
Reading read_value(const std::string& text, double& value) {
    std::size_t sign = !text.empty() && (text[0] == '+' || text[0] == '-') ? 1 : 0;
    std::string word = lower(text.substr(sign));
    if (starts_with(word, "nan") || word == "inf" || word == "infinity") return Reading::not_finite;

    // Decimal form only
    std::size_t length = decimal_length(text);
    if (length == 0 || length != text.size()) return Reading::garbled;

    value = std::strtod(text.c_str(), nullptr);
    return std::isfinite(value) ? Reading::number : Reading::not_finite;
}

struct ResultLine {
    std::string name;
    std::string value;
};

// Name before blank or '='
std::string leading_name(const std::string& rest, size_t* end = nullptr) {
    size_t at = 0;
    while (at < rest.size() && is_blank(rest[at])) ++at;
    size_t start = at;
    while (at < rest.size() && !is_blank(rest[at]) && rest[at] != '=') ++at;
    if (end) *end = at;
    return rest.substr(start, at - start);
}

// NAME = VALUE after "ileff:"
std::optional<ResultLine> split_result(const std::string& rest) {
    size_t at = 0;
    std::string name = leading_name(rest, &at);
    while (at < rest.size() && is_blank(rest[at])) ++at;
    if (name.empty() || at >= rest.size() || rest[at] != '=') return std::nullopt;

    // One value without blanks
    std::string value = trim(rest.substr(at + 1));
    if (value.empty()) return std::nullopt;
    for (char c : value)
        if (is_blank(c)) return std::nullopt;
    return ResultLine{name, value};
}

// ----------------------------------------------------------------------
// Failed measures
// ----------------------------------------------------------------------

// "Error: measure  NAME  FUNCTION(WHICH) : REASON"
std::optional<std::string> measure_error_name(const std::string& line) {
    std::vector<std::string> parts = words(line);
    if (parts.size() < 3 || lower(parts[0]) != "error:" || lower(parts[1]) != "measure") return std::nullopt;
    return parts[2];
}

// " meas tran NAME ... failed!", with or without the leading dot
std::optional<std::string> measure_echo_name(const std::string& line) {
    std::vector<std::string> parts = words(line);
    if (parts.size() < 3 || parts.back().size() < 7 ||
        lower(parts.back()).compare(parts.back().size() - 7, 7, "failed!") != 0)
        return std::nullopt;

    // meas or measure, dot optional
    std::string command = lower(parts[0]);
    if (command[0] == '.') command.erase(0, 1);
    if (command != "meas" && command != "measure") return std::nullopt;
    return parts[2];
}

// "NAME = VALUE from= START to= END" of an integ or avg measure whose value
// or window is not a number. ngspice prints such a line for a window that
// starts after the analysis ends and reports no failure.
std::optional<std::string> measure_window_fault(const std::string& line) {
    std::vector<std::string> parts = words(line);
    if (parts.size() != 7 || parts[1] != "=" || lower(parts[3]) != "from=" || lower(parts[5]) != "to=")
        return std::nullopt;
    double value = 0.0;
    for (std::size_t k : {2, 4, 6})
        if (read_value(parts[k], value) != Reading::number) return parts[0];
    return std::nullopt;
}

std::optional<std::string> declared(const std::set<std::string>& may_fail, const std::string& name) {
    for (const std::string& measure : may_fail)
        if (lower(measure) == lower(name)) return measure;
    return std::nullopt;
}

// ----------------------------------------------------------------------
// Reported failures
// ----------------------------------------------------------------------

std::optional<std::string> reported_failure(const std::string& line) {
    static const char* const phrases[] = {
        "no model available",    "could not find a valid modelname", "timestep too small", "singular matrix",
        "simulation(s) aborted",
    };

    // Phrases, then whole words
    std::string text = lower(line);
    for (const char* phrase : phrases)
        if (text.find(phrase) != std::string::npos) return std::string(phrase);
    if (has_word(text, "error")) return std::string("error");
    if (has_word(text, "fatal")) return std::string("fatal");
    return std::nullopt;
}

// "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
std::optional<std::string> analysis_temperature(const std::string& line) {
    static const std::string prefix = "doing analysis at temp";
    std::string text = lower(line);
    if (!starts_with(text, prefix)) return std::nullopt;

    // Value after '=', else empty
    std::vector<std::string> parts = words(line.substr(prefix.size()));
    if (parts.size() >= 2 && parts[0] == "=") return parts[1];
    if (!parts.empty() && parts[0].size() > 1 && parts[0][0] == '=') return parts[0].substr(1);
    return std::string();
}

}  // namespace

LogResult check_log(const std::string& log, int exit_code, const LogRules& rules) {
    LogResult result;
    auto fault = [&](int number, const std::string& what, const std::string& line) {
        result.faults.push_back(fmt::format("log line {}: {}: \"{}\"", number, what, line));
    };

    // Exit code
    if (exit_code != 0) result.faults.push_back(fmt::format("ngspice exited with code {}", exit_code));

    // Empty log
    bool empty = trim(log).empty();
    if (empty) result.faults.push_back("log is empty");

    // Line by line
    std::map<std::string, int> printed;  // result name to its line
    std::istringstream stream(log);
    std::string raw;
    int number = 0;

    while (std::getline(stream, raw)) {
        ++number;
        std::string line = trim(raw);
        if (line.empty()) continue;

        // Result lines
        if (starts_with(line, "ileff:")) {
            std::optional<ResultLine> entry = split_result(line.substr(6));
            if (!entry) {
                fault(number, "garbled result line, expected ileff: NAME = VALUE", line);
                std::string name = leading_name(line.substr(6));
                if (!name.empty()) printed.emplace(name, number);
                continue;
            }
            auto [previous, first] = printed.emplace(entry->name, number);
            if (!first) {
                fault(number, fmt::format("result {} printed twice (first on line {})", entry->name, previous->second),
                      line);
                continue;
            }
            double value = 0.0;
            switch (read_value(entry->value, value)) {
                case Reading::number:
                    result.values[entry->name] = value;
                    break;
                case Reading::not_finite:
                    fault(number, fmt::format("result {} is not a finite number", entry->name), line);
                    break;
                case Reading::garbled:
                    fault(number, fmt::format("result {} has a garbled value", entry->name), line);
                    break;
            }
            continue;
        }

        // Analyses and their temperatures
        if (std::optional<std::string> temperature = analysis_temperature(line)) {
            ++result.analyses;
            double value = 0.0;
            if (read_value(*temperature, value) != Reading::number) {
                fault(number, "analysis line with a garbled temperature", line);
                continue;
            }
            if (!rules.sequence.empty()) {
                std::size_t at = result.analyses - 1;
                if (at >= rules.sequence.size())
                    fault(number, fmt::format("analysis {} where the deck runs {}", result.analyses,
                                              rules.sequence.size()), line);
                else if (std::abs(value - rules.sequence[at]) > temperature_tolerance)
                    fault(number, fmt::format("analysis {} at {} C where the deck runs it at {} C", result.analyses,
                                              value, rules.sequence[at]), line);
            }
            bool known = false;
            for (double allowed : rules.temperatures)
                known = known || std::abs(value - allowed) <= temperature_tolerance;
            if (rules.temperatures.empty())
                fault(number, "analysis run, but the deck declares no temperature", line);
            else if (!known)
                fault(number, fmt::format("analysis at {} C, a temperature the deck does not declare", value), line);
            continue;
        }

        // Failed measures, error or echo
        if (std::optional<std::string> name = measure_error_name(line)) {
            std::optional<std::string> declaration = declared(rules.may_fail, *name);
            if (declaration && lower(line).find("out of interval") != std::string::npos)
                result.not_captured.insert(*declaration);
            else if (declaration)
                fault(number, fmt::format("measure {} failed for a reason other than out of interval", *name), line);
            else
                fault(number, fmt::format("measure {} failed and is not declared may-fail", *name), line);
            continue;
        }
        if (std::optional<std::string> name = measure_echo_name(line)) {
            if (!declared(rules.may_fail, *name))
                fault(number, fmt::format("measure {} failed and is not declared may-fail", *name), line);
            continue;
        }

        if (std::optional<std::string> name = measure_window_fault(line)) {
            fault(number, fmt::format("measure {} ran over a window or gave a value that is not a number", *name),
                  line);
            continue;
        }

        // Other reported failures
        if (std::optional<std::string> kind = reported_failure(line))
            fault(number, fmt::format("ngspice reports {}", *kind), line);
    }

    // No analysis, too few, or missing results
    if (!empty && result.analyses == 0)
        result.faults.push_back("log holds no analysis (no \"Doing analysis at TEMP\" line)");
    if (!rules.sequence.empty() && result.analyses > 0 && std::size_t(result.analyses) < rules.sequence.size())
        result.faults.push_back(
            fmt::format("log holds {} analyses where the deck runs {}", result.analyses, rules.sequence.size()));

    for (const std::string& name : rules.expected)
        if (!printed.count(name))
            result.faults.push_back(fmt::format("expected result {} is missing from the log", name));

    return result;
}

}  // namespace ileff::spice
