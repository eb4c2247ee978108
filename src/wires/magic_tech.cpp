// ======================================================================
// magic_tech.cpp  Magic extract section and wire hand calculation
// ======================================================================
#include "wires/magic_tech.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "kit/error.h"
#include "kit/text.h"

namespace ileff::wires {

namespace {

// Nested includes beyond this depth are taken as a loop
constexpr int include_depth = 16;

// Tech file units in SI
constexpr double milliohm        = 1e-3;
constexpr double attofarad_um2   = 1e-18 / 1e-12;
constexpr double attofarad_um    = 1e-18 / 1e-6;

struct TechLine {
    std::string origin;  // file and first physical line
    std::vector<std::string> tokens;
};

// ----------------------------------------------------------------------
// Magic's lines and tokens
// ----------------------------------------------------------------------

// Tokens, quotes and backslash escapes
std::vector<std::string> split_tokens(const std::string& text) {
    std::vector<std::string> tokens;
    std::size_t at = 0;
    while (true) {
        while (at < text.size() && is_blank(text[at])) ++at;
        if (at >= text.size()) break;
        bool quoted = text[at] == '"';
        if (quoted) ++at;
        std::string token;
        while (at < text.size()) {
            char c = text[at];
            if (quoted ? c == '"' : is_blank(c)) break;
            if (c == '\\') {
                ++at;
                if (at >= text.size()) break;
                c = text[at];
            }
            token += c;
            ++at;
        }
        if (at < text.size()) ++at;
        tokens.push_back(token);
    }
    return tokens;
}

void read_lines(const std::filesystem::path& file, const std::filesystem::path& folder, int depth,
                std::vector<TechLine>& lines);

// Magic appends .tech to every include name, even one with a suffix. Its
// search of the working directory is left out, to avoid a result that
// depends on where the program is started.
void include(const TechLine& line, const std::filesystem::path& folder, int depth, std::vector<TechLine>& lines) {
    if (depth >= include_depth)
        throw Error(fmt::format("{}: includes nest deeper than {}", line.origin, include_depth));
    std::filesystem::path name = line.tokens[1] + ".tech";
    std::filesystem::path target = name.is_absolute() ? name : folder / name;
    if (!std::filesystem::is_regular_file(target))
        throw Error(fmt::format("{}: include {}: {} not found", line.origin, line.tokens[1], target.string()));
    read_lines(target, folder, depth + 1, lines);
}

void read_lines(const std::filesystem::path& file, const std::filesystem::path& folder, int depth,
                std::vector<TechLine>& lines) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw Error(fmt::format("{}: cannot open the tech file", file.string()));

    // Finish one logical line
    std::string physical, joined;
    int number = 0, first = 0;
    auto finish = [&]() {
        TechLine line{fmt::format("{}:{}", file.string(), first), split_tokens(joined)};
        joined.clear();
        if (line.tokens.empty()) return;
        if (line.tokens.size() > 1 && line.tokens[0] == "include")
            include(line, folder, depth, lines);
        else
            lines.push_back(std::move(line));
    };

    // Join continued lines
    while (std::getline(stream, physical)) {
        ++number;
        if (!physical.empty() && physical.back() == '\r') physical.pop_back();

        // Comment lines are skipped even inside a continued line
        std::string text = trim(physical);
        if (!text.empty() && text.front() == '#') continue;

        // Backslash continuation
        if (joined.empty()) first = number;
        if (!physical.empty() && physical.back() == '\\') {
            joined += physical.substr(0, physical.size() - 1);
            continue;
        }
        joined += physical;
        finish();
    }
    if (stream.bad()) throw Error(fmt::format("{}: cannot read the tech file", file.string()));
    if (!joined.empty()) finish();
}

// ----------------------------------------------------------------------
// Tech file numbers
// ----------------------------------------------------------------------

bool whole_number(const std::string& text) {
    std::size_t at = (!text.empty() && (text[0] == '+' || text[0] == '-')) ? 1 : 0;
    if (at >= text.size()) return false;
    return std::all_of(text.begin() + static_cast<std::ptrdiff_t>(at), text.end(),
                       [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

// Whole milliohms, as Magic requires
double milliohms(const TechLine& line, const std::string& text, const std::string& what) {
    if (!whole_number(text))
        throw Error(fmt::format("{}: {} '{}' is not a whole number of milliohms", line.origin, what, text));
    double value = std::stod(text);
    if (value < 0) throw Error(fmt::format("{}: {} {} is negative", line.origin, what, text));
    return value;
}

double decimal(const TechLine& line, const std::string& text, const std::string& what) {
    if (text.empty() || decimal_length(text) != text.size())
        throw Error(fmt::format("{}: {} '{}' is not a number", line.origin, what, text));
    double value = std::stod(text);
    if (!std::isfinite(value)) throw Error(fmt::format("{}: {} '{}' is not finite", line.origin, what, text));
    return value;
}

[[noreturn]] void garbled(const TechLine& line, const std::string& usage) {
    throw Error(fmt::format("{}: {} must be written as '{}'", line.origin, line.tokens[0], usage));
}

std::vector<std::string> comma_list(const std::string& text) {
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) items.push_back(trim(item));
    return items;
}

// ----------------------------------------------------------------------
// Extract section
// ----------------------------------------------------------------------

// Lines of the first style
std::vector<TechLine> first_style(const std::vector<TechLine>& lines, const std::string& file) {
    bool in_section = false, in_extract = false, found = false;
    std::vector<TechLine> style;
    for (const TechLine& line : lines) {
        const std::string& word = line.tokens[0];

        // Section header and end
        if (!in_section) {
            if (line.tokens.size() != 1)
                throw Error(fmt::format("{}: '{}' stands outside any section", line.origin, word));
            in_section = true;
            in_extract = word == "extract";
            found = found || in_extract;
            continue;
        }
        if (line.tokens.size() == 1 && word == "end") {
            if (in_extract) break;
            in_section = false;
            continue;
        }
        if (!in_extract) continue;

        // Style lines
        if (word == "style") {
            if (!style.empty()) break;
        } else if (style.empty()) {
            throw Error(fmt::format("{}: '{}' comes before the first style", line.origin, word));
        }
        style.push_back(line);
    }
    if (!found) throw Error(fmt::format("{}: no extract section", file));
    if (style.empty()) throw Error(fmt::format("{}: the extract section holds no style", file));
    return style;
}

void add(std::map<std::string, std::vector<TechValue>>& values, const std::string& key, double value,
         const TechLine& line) {
    values[key].push_back({value, line.origin});
}

// cscale or rscale, only 1
void check_scale(const TechLine& line) {
    if (line.tokens.size() != 2) garbled(line, line.tokens[0] + " VALUE");
    if (!whole_number(line.tokens[1]) || std::stod(line.tokens[1]) != 1)
        throw Error(fmt::format("{}: {} {} is not read; only 1 is", line.origin, line.tokens[0], line.tokens[1]));
}

// Value given on one line
double single(const std::map<std::string, std::vector<TechValue>>& values, const std::string& key,
              const std::string& what, const MagicExtract& extract) {
    auto found = values.find(key);
    if (found == values.end() || found->second.empty())
        throw Error(fmt::format("{}: style {}{} gives no {} for '{}'", extract.file, extract.style, extract.variant,
                                what, key));
    if (found->second.size() > 1) {
        std::vector<std::string> origins;
        for (const TechValue& value : found->second) origins.push_back(value.origin);
        throw Error(fmt::format("{}: {} of '{}' is given on {} lines of style {}{}: {}", extract.file, what, key,
                                origins.size(), extract.style, extract.variant, fmt::join(origins, ", ")));
    }
    return found->second.front().value;
}

}  // namespace

// ----------------------------------------------------------------------
// Extract section reader
// ----------------------------------------------------------------------

MagicExtract read_magic_extract(const std::filesystem::path& tech) {
    std::vector<TechLine> lines;
    read_lines(tech, tech.parent_path(), 0, lines);
    std::vector<TechLine> style = first_style(lines, tech.string());

    MagicExtract extract;
    extract.file = tech.string();

    // Style name and default variant
    const TechLine& header = style.front();
    if (header.tokens.size() == 4 && header.tokens[2].rfind("variant", 0) == 0)
        extract.variant = comma_list(header.tokens[3]).front();
    else if (header.tokens.size() != 2)
        garbled(header, "style NAME [variants (),(...)]");
    extract.style = header.tokens[1];

    // Lines of the style
    bool units = false, cscale = false, applies = true;
    for (std::size_t index = 1; index < style.size(); ++index) {
        const TechLine& line = style[index];
        const std::vector<std::string>& tokens = line.tokens;
        const std::string& word = tokens[0];

        // Variant blocks
        if (word == "variants") {
            if (tokens.size() != 2) garbled(line, "variants (),(...)");
            auto variants = comma_list(tokens[1]);
            applies = std::any_of(variants.begin(), variants.end(), [&](const std::string& item) {
                return item == extract.variant || (!item.empty() && item[0] == '*');
            });
            continue;
        }
        if (!applies) continue;

        // Units and scales
        if (word == "units") {
            if (tokens.size() != 2) garbled(line, "units microns");
            if (tokens[1] != "microns" && tokens[1] != "um")
                throw Error(fmt::format("{}: units {} are not read; only microns are", line.origin, tokens[1]));
            units = true;
        } else if (word == "cscale") {
            check_scale(line);
            cscale = true;
        } else if (word == "rscale") {
            check_scale(line);
        } else if (word == "lambda") {
            // Magic scales only the geometry it writes to .ext files by
            // lambda. The values of this section are not scaled.
            if (tokens.size() != 2) garbled(line, "lambda VALUE");
            extract.lambda = decimal(line, tokens[1], "lambda");
            if (extract.lambda <= 0)
                throw Error(fmt::format("{}: lambda {} is not positive", line.origin, tokens[1]));

        // Sheet resistance, None skipped
        } else if (word == "resist") {
            if (tokens.size() < 3 || tokens.size() > 4) garbled(line, "resist (TYPES)/PLANE MILLIOHMS [CHOP]");
            if (tokens[2] == "None") continue;
            double value = milliohms(line, tokens[2], "sheet resistance");
            if (tokens.size() == 4) decimal(line, tokens[3], "corner chop");
            auto slash = tokens[1].rfind('/');
            if (slash == std::string::npos || slash + 1 == tokens[1].size())
                throw Error(fmt::format("{}: resist {} names no plane", line.origin, tokens[1]));
            add(extract.sheet_resistances, tokens[1].substr(slash + 1), value * milliohm, line);

        // Contact resistance, after deprecated sizes
        } else if (word == "contact") {
            if (tokens.size() < 3 || tokens.size() > 6) garbled(line, "contact TYPES MILLIOHMS");
            double value = milliohms(line, tokens.back(), "contact resistance");
            for (const std::string& type : comma_list(tokens[1])) {
                if (type.empty()) throw Error(fmt::format("{}: empty type in '{}'", line.origin, tokens[1]));
                add(extract.contacts, type, value * milliohm, line);
            }

        // Substrate capacitance, short form only
        } else if (word == "defaultareacap" || word == "defaultperimeter") {
            if (tokens.size() < 4 || tokens.size() > 6) garbled(line, word + " TYPES PLANE VALUE");
            if (tokens.size() != 4) continue;
            bool area = word == "defaultareacap";
            double value = decimal(line, tokens[3], area ? "area capacitance" : "perimeter capacitance");
            if (value < 0) throw Error(fmt::format("{}: {} {} is negative", line.origin, word, tokens[3]));
            if (area)
                add(extract.area_caps, tokens[2], value * attofarad_um2, line);
            else
                add(extract.perimeter_caps, tokens[2], value * attofarad_um, line);
        }
    }

    // Without 'units microns' the values would be per lambda of the layout grid.
    std::string name = extract.style + extract.variant;
    if (!units) throw Error(fmt::format("{}: style {} has no 'units microns' line", extract.file, name));
    if (!cscale) throw Error(fmt::format("{}: style {} has no cscale line", extract.file, name));
    return extract;
}

// ----------------------------------------------------------------------
// Values by plane and type
// ----------------------------------------------------------------------

double MagicExtract::sheet_resistance(const std::string& plane) const {
    return single(sheet_resistances, plane, "sheet resistance", *this);
}

double MagicExtract::contact_resistance(const std::string& type) const {
    return single(contacts, type, "contact resistance", *this);
}

double MagicExtract::area_cap(const std::string& plane) const {
    return single(area_caps, plane, "area capacitance", *this);
}

double MagicExtract::perimeter_cap(const std::string& plane) const {
    return single(perimeter_caps, plane, "perimeter capacitance", *this);
}

// ----------------------------------------------------------------------
// Hand calculation
// ----------------------------------------------------------------------

HandWire hand_wire(const MagicExtract& extract, const WireLayer& layer, double length) {
    if (!std::isfinite(length) || length <= 0)
        throw Error(fmt::format("layer {}: wire length {} m is not positive", layer.name, length));
    if (!std::isfinite(layer.width) || layer.width <= 0)
        throw Error(fmt::format("layer {}: width {} m is not positive", layer.name, layer.width));

    // Per length and per stack
    HandWire hand;
    hand.resistance_per_length = extract.sheet_resistance(layer.magic) / layer.width;
    hand.capacitance_per_length =
        extract.area_cap(layer.magic) * layer.width + 2 * extract.perimeter_cap(layer.magic);
    for (const std::string& via : layer.vias) hand.stack_resistance += extract.contact_resistance(via);

    // Totals at this length
    hand.resistance = hand.resistance_per_length * length + 2 * hand.stack_resistance;
    hand.capacitance = hand.capacitance_per_length * length;
    return hand;
}

HandError hand_error(const HandWire& hand, double resistance, double capacitance) {
    auto check = [](double value, const char* what) {
        if (!std::isfinite(value) || value <= 0)
            throw Error(fmt::format("{} {} is not positive and finite", what, value));
    };
    check(hand.resistance, "hand resistance");
    check(hand.capacitance, "hand capacitance");
    check(resistance, "extracted resistance");
    check(capacitance, "extracted capacitance");
    return {resistance / hand.resistance - 1, capacitance / hand.capacitance - 1};
}

}  // namespace ileff::wires
