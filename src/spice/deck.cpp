// ======================================================================
// deck.cpp  deck template filling
// ======================================================================
#include "spice/deck.h"

#include "kit/error.h"

#include <fmt/format.h>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace ileff::spice {

namespace {

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

bool is_letter(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) != 0;
}

}  // namespace

std::string read_template(const std::filesystem::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw Error(fmt::format("cannot open deck template {}", file.string()));
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& origin) {
    std::string out;
    out.reserve(text.size());
    std::set<std::string> used;
    int line = 1;
    int depth = 0;  // open single-brace expressions
    size_t i = 0;

    while (i < text.size()) {
        char c = text[i];

        // Field: {{name}}, where a third brace belongs to an expression around it
        bool field =
            c == '{' && i + 1 < text.size() && text[i + 1] == '{' && !(i + 2 < text.size() && text[i + 2] == '{');
        if (field) {
            size_t start = i + 2;
            size_t close = text.find("}}", start);
            size_t end_of_line = text.find('\n', start);
            if (close == std::string::npos || (end_of_line != std::string::npos && end_of_line < close))
                throw Error(fmt::format("{}:{}: '{{{{' is not closed on its line", origin, line));

            // Field name and value
            std::string name = text.substr(start, close - start);
            bool valid = !name.empty();
            for (char n : name) valid = valid && is_name_char(n);
            if (!valid)
                throw Error(fmt::format("{}:{}: field '{{{{{}}}}}' is not a name of letters, digits and underscores",
                                        origin, line, name));

            auto found = fields.find(name);
            if (found == fields.end()) throw Error(fmt::format("{}:{}: field {} has no value", origin, line, name));

            // A scale letter after a field is refused, because ngspice does
            // not apply one after a brace expression and a field may sit in one
            size_t after = close + 2;
            if (after < text.size() && is_letter(text[after]))
                throw Error(
                    fmt::format("{}:{}: field {} is followed directly by the letter '{}'; "
                                "write the whole number into the field",
                                origin, line, name, text[after]));

            out += found->second;
            used.insert(name);
            i = after;
            continue;
        }

        // Brace expressions of ngspice
        if (c == '{') {
            ++depth;
        } else if (c == '}' && depth > 0) {
            --depth;
            if (i + 1 < text.size() && is_letter(text[i + 1]))
                throw Error(
                    fmt::format("{}:{}: brace expression is followed directly by the letter '{}'; "
                                "scale the value inside the braces",
                                origin, line, text[i + 1]));
        } else if (c == '\n') {
            ++line;
        }
        out += c;
        ++i;
    }

    // Unused fields refused
    std::string unused;
    for (const auto& [name, value] : fields)
        if (!used.count(name)) unused += (unused.empty() ? "" : ", ") + name;
    if (!unused.empty()) throw Error(fmt::format("{}: fields never used by the template: {}", origin, unused));

    return out;
}

std::string model_lines(const Corner& corner) {
    std::string out;
    for (const auto& line : corner.models) out += line + "\n";
    return out;
}

std::string spice_number(double value) {
    if (!std::isfinite(value)) throw Error(fmt::format("cannot write {} as a SPICE number", value));
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

}  // namespace ileff::spice
