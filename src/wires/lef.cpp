// ======================================================================
// lef.cpp  cell pins from LEF and wire via points
// ======================================================================
#include "wires/lef.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>

#include <fmt/format.h>

#include "kit/error.h"
#include "kit/text.h"

namespace ileff::wires {

namespace {

constexpr double micron = 1e-6;

// Slack of the via fit in m, far below the 5 nm grid of both kits
constexpr double fit_slack = 1e-12;

struct Token {
    std::string text;
    int line = 0;
};

// ----------------------------------------------------------------------
// LEF tokens
// ----------------------------------------------------------------------

// Splits at blanks, and a ';' is a token of its own even next to a word.
// Quoted strings stay whole and '#' comments are dropped.
std::vector<Token> tokenise(const std::filesystem::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw Error(fmt::format("{}: cannot open the LEF file", file.string()));

    // Tokens line by line
    std::vector<Token> tokens;
    std::string text;
    int line = 0;
    while (std::getline(stream, text)) {
        ++line;
        std::size_t at = 0;
        while (at < text.size()) {
            char c = text[at];
            if (is_blank(c)) {
                ++at;
            } else if (c == '#') {
                break;
            } else if (c == ';') {
                tokens.push_back({";", line});
                ++at;
            } else if (c == '"') {
                auto close = text.find('"', at + 1);
                if (close == std::string::npos)
                    throw Error(fmt::format("{}:{}: string not closed", file.string(), line));
                tokens.push_back({text.substr(at, close + 1 - at), line});
                at = close + 1;
            } else {
                std::size_t start = at;
                while (at < text.size() && !is_blank(text[at]) && text[at] != ';') ++at;
                tokens.push_back({text.substr(start, at - start), line});
            }
        }
    }
    if (stream.bad()) throw Error(fmt::format("{}: cannot read the LEF file", file.string()));
    return tokens;
}

// ----------------------------------------------------------------------
// MACRO parser
// ----------------------------------------------------------------------

class Parser {
public:
    Parser(std::string file, std::vector<Token> tokens) : file_(std::move(file)), tokens_(std::move(tokens)) {}

    std::map<std::string, LefMacro> run(const std::set<std::string>& wanted) {
        std::map<std::string, LefMacro> macros;
        while (at_ < tokens_.size()) {
            const Token& word = next();
            if (word.text == "MACRO") {
                const Token& name = next_name(word);
                if (wanted.count(name.text) && !macros.count(name.text))
                    macros[name.text] = macro(name);
                else
                    skip_to_end(name.text, word);
            } else if (word.text == "SITE" || word.text == "LAYER" || word.text == "VIA" ||
                       word.text == "VIARULE" || word.text == "NONDEFAULTRULE") {
                skip_to_end(next_name(word).text, word);
            } else if (word.text == "PROPERTYDEFINITIONS" || word.text == "UNITS" || word.text == "SPACING") {
                skip_to_end(word.text, word);
            } else if (word.text == "END") {
                const Token& what = next_name(word);
                if (what.text != "LIBRARY") fail(word, fmt::format("END {} outside any block", what.text));
                break;
            } else {
                statement(word);
            }
        }
        return macros;
    }

private:
    [[noreturn]] void fail(const Token& token, const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}", file_, token.line, message));
    }

    const Token& next() { return tokens_[at_++]; }

    const Token& next_name(const Token& after) {
        if (at_ >= tokens_.size() || tokens_[at_].text == ";")
            fail(after, fmt::format("{} has no name", after.text));
        return next();
    }

    // Statement words up to ';'
    std::vector<Token> statement(const Token& word) {
        std::vector<Token> words;
        while (at_ < tokens_.size() && tokens_[at_].text != ";") words.push_back(next());
        if (at_ >= tokens_.size()) fail(word, fmt::format("{} is not closed by ';'", word.text));
        ++at_;
        return words;
    }

    void skip_to_end(const std::string& name, const Token& opening) {
        while (at_ + 1 < tokens_.size()) {
            if (tokens_[at_].text == "END" && tokens_[at_ + 1].text == name) {
                at_ += 2;
                return;
            }
            ++at_;
        }
        fail(opening, fmt::format("{} {} has no END {}", opening.text, name, name));
    }

    double number(const Token& token) const {
        const std::string& text = token.text;
        if (text.empty() || decimal_length(text) != text.size())
            fail(token, fmt::format("'{}' is not a number", text));
        return std::stod(text);
    }

    LefMacro macro(const Token& name) {
        LefMacro result;
        result.file = file_;
        result.name = name.text;
        bool sized = false;
        while (true) {
            if (at_ >= tokens_.size()) fail(name, fmt::format("MACRO {} has no END {}", name.text, name.text));
            const Token& word = next();

            // End of the macro
            if (word.text == "END") {
                const Token& closing = next_name(word);
                if (closing.text != name.text)
                    fail(closing, fmt::format("END {} inside MACRO {}", closing.text, name.text));
                break;
            }

            // Macro statements
            if (word.text == "SIZE") {
                auto words = statement(word);
                if (words.size() != 3 || words[1].text != "BY") fail(word, "SIZE must be written as 'SIZE W BY H ;'");
                result.width = number(words[0]) * micron;
                result.height = number(words[2]) * micron;
                if (result.width <= 0 || result.height <= 0) fail(word, "SIZE must be positive");
                sized = true;
            } else if (word.text == "ORIGIN") {
                // Only ORIGIN 0 0 is read, because a shifted origin would move the pins
                // out of the cell's own frame.
                auto words = statement(word);
                if (words.size() != 2) fail(word, "ORIGIN must be written as 'ORIGIN X Y ;'");
                if (number(words[0]) != 0 || number(words[1]) != 0)
                    fail(word, fmt::format("MACRO {} has ORIGIN {} {}; only 0 0 is read", name.text, words[0].text,
                                           words[1].text));
            } else if (word.text == "PIN") {
                const Token& pin = next_name(word);
                this->pin(pin, result.pins[pin.text]);
            } else if (word.text == "OBS") {
                geometry(word, nullptr);
            } else {
                statement(word);
            }
        }
        if (!sized) fail(name, fmt::format("MACRO {} has no SIZE", name.text));
        return result;
    }

    void pin(const Token& name, std::map<std::string, std::vector<Rect>>& layers) {
        while (true) {
            if (at_ >= tokens_.size()) fail(name, fmt::format("PIN {} has no END {}", name.text, name.text));
            const Token& word = next();
            if (word.text == "END") {
                const Token& closing = next_name(word);
                if (closing.text != name.text)
                    fail(closing, fmt::format("END {} inside PIN {}", closing.text, name.text));
                return;
            }
            if (word.text == "PORT")
                geometry(word, &layers);
            else
                statement(word);
        }
    }

    // Shapes up to bare END
    void geometry(const Token& opening, std::map<std::string, std::vector<Rect>>* layers) {
        std::string layer;
        while (true) {
            if (at_ >= tokens_.size()) fail(opening, fmt::format("{} has no END", opening.text));
            const Token& word = next();
            if (word.text == "END") return;

            // One statement
            auto words = statement(word);
            if (word.text == "LAYER") {
                if (words.empty()) fail(word, "LAYER has no name");
                layer = words[0].text;
            } else if (word.text == "RECT") {
                Rect rect = this->rect(word, words);
                if (layer.empty()) fail(word, "RECT comes before any LAYER");
                if (layers) (*layers)[layer].push_back(rect);
            } else if (layers && (word.text == "POLYGON" || word.text == "PATH" || word.text == "VIA")) {
                fail(word, fmt::format("{} in a pin port is not read", word.text));
            }
        }
    }

    // RECT [MASK n] x1 y1 x2 y2 ;
    Rect rect(const Token& word, const std::vector<Token>& words) const {
        std::size_t first = 0;
        if (!words.empty() && words[0].text == "MASK") first = 2;
        if (words.size() != first + 4) fail(word, "RECT must be written as 'RECT X1 Y1 X2 Y2 ;'");
        double x1 = number(words[first]), y1 = number(words[first + 1]);
        double x2 = number(words[first + 2]), y2 = number(words[first + 3]);

        // Corners in m, ordered
        Rect rect;
        rect.left = std::min(x1, x2) * micron;
        rect.right = std::max(x1, x2) * micron;
        rect.bottom = std::min(y1, y2) * micron;
        rect.top = std::max(y1, y2) * micron;
        rect.origin = fmt::format("{}:{}", file_, word.line);
        return rect;
    }

    std::string file_;
    std::vector<Token> tokens_;
    std::size_t at_ = 0;
};

std::string microns(double metres) {
    return fmt::format("{:.4f} um", metres / micron);
}

}  // namespace

// ----------------------------------------------------------------------
// Rects and macros
// ----------------------------------------------------------------------

bool Rect::holds(double x, double y, double size) const {
    double half = size / 2;
    return x - half >= left - fit_slack && x + half <= right + fit_slack && y - half >= bottom - fit_slack &&
           y + half <= top + fit_slack;
}

const std::vector<Rect>& LefMacro::rects(const std::string& pin, const std::string& layer) const {
    auto found = pins.find(pin);
    if (found == pins.end()) throw Error(fmt::format("{}: MACRO {} has no PIN {}", file, name, pin));
    auto shapes = found->second.find(layer);
    if (shapes == found->second.end() || shapes->second.empty())
        throw Error(fmt::format("{}: PIN {} of MACRO {} has no RECT on LAYER {}", file, pin, name, layer));
    return shapes->second;
}

std::map<std::string, LefMacro> read_lef(const std::filesystem::path& file, const std::vector<std::string>& macros) {
    std::set<std::string> wanted(macros.begin(), macros.end());
    auto found = Parser(file.string(), tokenise(file)).run(wanted);
    for (const std::string& name : wanted)
        if (!found.count(name)) throw Error(fmt::format("{}: no MACRO {}", file.string(), name));
    return found;
}

LefMacro read_lef_macro(const std::filesystem::path& file, const std::string& macro) {
    return read_lef(file, {macro}).at(macro);
}

MacroSize macro_size(const std::filesystem::path& file, const std::string& macro) {
    LefMacro cell = read_lef_macro(file, macro);
    return {cell.width, cell.height};
}

// ----------------------------------------------------------------------
// Via points
// ----------------------------------------------------------------------

ViaPoints via_points(const LefMacro& driver, const std::string& driver_pin, const LefMacro& receiver,
                     const std::string& receiver_pin, const std::string& layer, double via_size) {
    if (!std::isfinite(via_size) || via_size <= 0)
        throw Error(fmt::format("via size {} m is not positive", via_size));

    // Receiver via on largest rect
    const auto& inputs = receiver.rects(receiver_pin, layer);
    const Rect* largest = &inputs.front();
    for (const Rect& rect : inputs)
        if (rect.area() > largest->area()) largest = &rect;

    ViaPoints points;
    points.y = largest->centre_y();
    points.receiver_x = largest->centre_x();
    if (!largest->holds(points.receiver_x, points.y, via_size))
        throw Error(fmt::format("{}: {} pin {}: its largest {} RECT ({} by {}) cannot hold the {} via",
                                largest->origin, receiver.name, receiver_pin, layer,
                                microns(largest->right - largest->left), microns(largest->top - largest->bottom),
                                microns(via_size)));

    // Driver via, rightmost fitting rect
    const Rect* rightmost = nullptr;
    for (const Rect& rect : driver.rects(driver_pin, layer))
        if (rect.holds(rect.centre_x(), points.y, via_size) &&
            (!rightmost || rect.centre_x() > rightmost->centre_x()))
            rightmost = &rect;
    if (!rightmost)
        throw Error(fmt::format("{}: no {} RECT of {} pin {} holds the {} via at y = {}", driver.file, layer,
                                driver.name, driver_pin, microns(via_size), microns(points.y)));
    points.driver_x = rightmost->centre_x();
    return points;
}

ViaPoints via_points(const std::filesystem::path& file, const std::string& driver, const std::string& driver_pin,
                     const std::string& receiver, const std::string& receiver_pin, const std::string& layer,
                     double via_size) {
    auto macros = read_lef(file, {driver, receiver});
    return via_points(macros.at(driver), driver_pin, macros.at(receiver), receiver_pin, layer, via_size);
}

}  // namespace ileff::wires
