// ======================================================================
// extraction.cpp  RC tree of one wire from Magic's extractions
// ======================================================================
#include "wires/extraction.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

#include <fmt/format.h>

#include "kit/error.h"
#include "kit/text.h"

namespace ileff::wires {

namespace {

constexpr double attofarad = 1e-18;

// Non-blank line, split at blanks
struct Line {
    int number = 0;
    std::vector<std::string> fields;
};

struct NodePlace {
    std::string name;
    double x = 0, y = 0;
    int line = 0;
};

struct ResistorLine {
    std::string from, to;
    double ohms = 0;
    int line = 0;
};

// Nodes and resistors of NAME_flat.res.ext
struct ResistanceFile {
    std::vector<NodePlace> nodes;
    std::vector<ResistorLine> resistors;
};

// ----------------------------------------------------------------------
// Lines and fields
// ----------------------------------------------------------------------

std::vector<Line> read_lines(const std::filesystem::path& file) {
    std::ifstream in(file);
    if (!in) throw Error(fmt::format("{}: cannot read the file", file.string()));
    std::vector<Line> lines;
    std::string text;
    for (int number = 1; std::getline(in, text); ++number) {
        std::istringstream split(text);
        Line line{number, {}};
        for (std::string field; split >> field;) line.fields.push_back(field);
        if (!line.fields.empty()) lines.push_back(std::move(line));
    }
    if (lines.empty()) throw Error(fmt::format("{}: empty file", file.string()));
    return lines;
}

class Fields {
public:
    Fields(const std::filesystem::path& file, const Line& line) : file_(file), line_(line) {}

    [[noreturn]] void fail(const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}", file_.string(), line_.number, message));
    }

    // Field count check
    void expect(std::size_t count, bool more_allowed = false) const {
        std::size_t given = line_.fields.size();
        if (given < count || (!more_allowed && given > count))
            fail(fmt::format("'{}' line has {} fields, {}{} expected", line_.fields[0], given,
                             more_allowed ? "at least " : "", count));
    }

    std::string quoted(std::size_t index) const {
        const std::string& field = line_.fields[index];
        if (field.size() < 3 || field.front() != '"' || field.back() != '"')
            fail(fmt::format("field {} ({}) is not a quoted name", index + 1, field));
        return field.substr(1, field.size() - 2);
    }

    double number(std::size_t index) const {
        const std::string& field = line_.fields[index];
        double value = 0;
        if (decimal_length(field) == field.size()) {
            errno = 0;
            value = std::strtod(field.c_str(), nullptr);
            if (errno != ERANGE && std::isfinite(value)) return value;
        }
        fail(fmt::format("field {} ({}) is not a number", index + 1, field));
    }

private:
    const std::filesystem::path& file_;
    const Line& line_;
};

// ----------------------------------------------------------------------
// Extraction files
// ----------------------------------------------------------------------

ResistanceFile read_resistance_file(const std::filesystem::path& file) {
    ResistanceFile out;
    for (const Line& line : read_lines(file)) {
        Fields fields(file, line);
        const std::string& keyword = line.fields[0];
        if (keyword == "scale") {
            fields.expect(4);
            for (std::size_t index = 1; index < 4; ++index) fields.number(index);
        } else if (keyword == "killnode") {
            fields.expect(2);
            fields.quoted(1);
        } else if (keyword == "rnode") {
            fields.expect(7);
            for (std::size_t index = 2; index < 7; ++index) fields.number(index);
            out.nodes.push_back({fields.quoted(1), fields.number(4), fields.number(5), line.number});
        } else if (keyword == "resist") {
            fields.expect(4);
            ResistorLine resistor{fields.quoted(1), fields.quoted(2), fields.number(3), line.number};
            if (!(resistor.ohms > 0)) fields.fail(fmt::format("resistance {} is not positive", resistor.ohms));
            out.resistors.push_back(resistor);
        } else if (keyword != "device" && keyword != "fet") {
            // Unknown unless a cell device
            fields.fail(fmt::format("unknown keyword '{}'", keyword));
        }
    }
    return out;
}

// Wire capacitance (F) of NAME_wire.ext
double read_wire_capacitance(const std::filesystem::path& file) {
    std::vector<double> scales;
    std::vector<std::pair<int, double>> nodes;  // line, aF
    for (const Line& line : read_lines(file)) {
        Fields fields(file, line);
        const std::string& keyword = line.fields[0];
        if (keyword == "timestamp" || keyword == "version" || keyword == "tech" || keyword == "style" ||
            keyword == "resistclasses") {
            fields.expect(1, true);
        } else if (keyword == "scale") {
            fields.expect(4);
            double cscale = fields.number(2);
            if (!(cscale > 0)) fields.fail(fmt::format("capacitance scale {} is not positive", cscale));
            fields.number(1);
            fields.number(3);
            scales.push_back(cscale);
        } else if (keyword == "node") {
            fields.expect(6, true);
            fields.quoted(1);
            fields.number(2);
            double cap = fields.number(3);
            if (!(cap > 0)) fields.fail(fmt::format("node capacitance {} is not positive", cap));
            nodes.emplace_back(line.number, cap);
        } else if (keyword == "substrate") {
            fields.expect(2, true);
            fields.quoted(1);
        } else {
            fields.fail(fmt::format("unknown keyword '{}'", keyword));
        }
    }
    if (scales.size() != 1)
        throw Error(fmt::format("{}: {} scale lines, exactly 1 expected", file.string(), scales.size()));
    if (nodes.size() != 1)
        throw Error(fmt::format("{}: {} node lines, exactly 1 expected for the wire alone", file.string(),
                                nodes.size()));
    return nodes.front().second * scales.front() * attofarad;
}

// ----------------------------------------------------------------------
// Wire in the resistance network
// ----------------------------------------------------------------------

// k of wire_k, else -1
int label_index(const std::string& name) {
    const std::string prefix = "wire_";
    if (name.size() <= prefix.size() || name.compare(0, prefix.size(), prefix) != 0) return -1;
    std::string digits = name.substr(prefix.size());
    auto digit = [](char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; };
    if (digits.size() > 6 || !std::all_of(digits.begin(), digits.end(), digit)) return -1;
    return std::stoi(digits);
}

std::string label(int index) {
    return fmt::format("wire_{}", index);
}

// A via stack is walked from an end label through resistors to nodes at the
// label's own place, until none is left. Parallel resistors between two
// nodes are merged into one step.
struct Stack {
    std::vector<std::string> nodes;  // walk order, pin last
    std::vector<double> ohms;        // ohms[i] ends at nodes[i]
};

Stack follow_stack(const ResistanceFile& network, const std::filesystem::path& file, const NodePlace& end,
                   const std::string& pin_side) {
    // Node places by name
    std::multimap<std::string, const NodePlace*> places;
    for (const NodePlace& node : network.nodes) places.emplace(node.name, &node);
    auto at_end = [&](const std::string& name) {
        auto [first, last] = places.equal_range(name);
        int count = 0, here = 0;
        for (auto at = first; at != last; ++at, ++count)
            if (at->second->x == end.x && at->second->y == end.y) ++here;
        if (here > 0 && count > 1)
            throw Error(fmt::format("{}: via stack node {} at wire end {} has {} rnode lines, so its place is "
                                    "ambiguous",
                                    file.string(), name, end.name, count));
        return here > 0;
    };

    // Walk toward the pin
    Stack stack;
    std::vector<std::string> visited{end.name};
    std::string current = end.name;
    while (true) {
        std::map<std::string, double> conductance;
        for (const ResistorLine& resistor : network.resistors) {
            std::string other;
            if (resistor.from == current)
                other = resistor.to;
            else if (resistor.to == current)
                other = resistor.from;
            else
                continue;
            if (label_index(other) >= 0 ||
                std::find(visited.begin(), visited.end(), other) != visited.end() || !at_end(other))
                continue;
            conductance[other] += 1 / resistor.ohms;
        }
        if (conductance.empty()) break;
        if (conductance.size() > 1)
            throw Error(fmt::format("{}: via stack at wire end {} branches at {} to {} and {}", file.string(),
                                    end.name, current, conductance.begin()->first,
                                    std::next(conductance.begin())->first));
        current = conductance.begin()->first;
        visited.push_back(current);
        stack.nodes.push_back(current);
        stack.ohms.push_back(1 / conductance.begin()->second);
    }
    if (stack.nodes.empty())
        throw Error(fmt::format("{}: no via resistor from {} to a node at its place ({}, {}), so the wire does "
                                "not reach the {} pin",
                                file.string(), end.name, end.x, end.y, pin_side));
    return stack;
}

}  // namespace

Tree read_extraction(const WireFacts& facts, const std::filesystem::path& resistance_file,
                     const std::filesystem::path& wire_file) {
    if (facts.pieces < 1) throw Error(fmt::format("wire {}: {} pieces, at least 1 needed", facts.name, facts.pieces));
    ResistanceFile network = read_resistance_file(resistance_file);
    double wire_cap = read_wire_capacitance(wire_file);
    const std::string file = resistance_file.string();
    int last = facts.pieces;

    // Labels, one rnode each
    std::vector<const NodePlace*> labels(last + 1, nullptr);
    for (const NodePlace& node : network.nodes) {
        int index = label_index(node.name);
        if (index < 0) continue;
        if (index > last)
            throw Error(fmt::format("{}:{}: label {} lies beyond the {} pieces of {}", file, node.line, node.name,
                                    last, facts.name));
        if (labels[index])
            throw Error(fmt::format("{}:{}: label {} has a second rnode line (first at line {})", file, node.line,
                                    node.name, labels[index]->line));
        labels[index] = &node;
    }
    for (int index = 0; index <= last; ++index)
        if (!labels[index]) throw Error(fmt::format("{}: label {} has no rnode line", file, label(index)));

    // Pieces and inner labels
    std::vector<double> pieces(last, 0);
    std::vector<int> joins(last, 0);
    for (const ResistorLine& resistor : network.resistors) {
        int from = label_index(resistor.from), to = label_index(resistor.to);
        if (from < 0 && to < 0) continue;
        if (from > last || to > last)
            throw Error(fmt::format("{}:{}: resistor from {} to {} names a label beyond the {} pieces of {}", file,
                                    resistor.line, resistor.from, resistor.to, last, facts.name));
        if (from >= 0 && to >= 0 && std::abs(from - to) == 1) {
            int piece = std::min(from, to);
            pieces[piece] = resistor.ohms;
            ++joins[piece];
            continue;
        }
        int end = from >= 0 ? from : to;
        bool stack_side = (from < 0 || to < 0) && (end == 0 || end == last);
        if (!stack_side)
            throw Error(fmt::format("{}:{}: resistor from {} to {} is neither a piece nor a via stack", file,
                                    resistor.line, resistor.from, resistor.to));
    }
    for (int piece = 0; piece < last; ++piece)
        if (joins[piece] != 1)
            throw Error(fmt::format("{}: piece {} does not connect {} to {}: {} resistors join them", file, piece,
                                    label(piece), label(piece + 1), joins[piece]));

    // Via stacks and end labels
    Stack driver = follow_stack(network, file, *labels[0], "driver");
    Stack receiver = follow_stack(network, file, *labels[last], "receiver");
    for (int end : {0, last}) {
        const Stack& stack = end == 0 ? driver : receiver;
        for (const ResistorLine& resistor : network.resistors) {
            std::string other = resistor.from == label(end) ? resistor.to
                                : resistor.to == label(end) ? resistor.from
                                                            : std::string();
            if (other.empty() || label_index(other) >= 0 || other == stack.nodes.front()) continue;
            throw Error(fmt::format("{}:{}: resistor from {} to {} is neither a piece nor a via stack", file,
                                    resistor.line, resistor.from, resistor.to));
        }
    }

    // Piece lengths from label places
    std::vector<double> lengths(last);
    double total = 0;
    for (int piece = 0; piece < last; ++piece) {
        lengths[piece] = std::hypot(labels[piece + 1]->x - labels[piece]->x, labels[piece + 1]->y - labels[piece]->y);
        if (!(lengths[piece] > 0))
            throw Error(fmt::format("{}: {} and {} lie at the same place, so piece {} has no length", file,
                                    label(piece), label(piece + 1), piece));
        total += lengths[piece];
    }

    // Tree facts
    Tree tree;
    tree.name = facts.name;
    tree.layer = facts.layer;
    tree.length = facts.length;
    tree.driver_cell = facts.driver_cell;
    tree.driver_pin = facts.driver_pin;
    tree.receiver_cell = facts.receiver_cell;
    tree.receiver_pin = facts.receiver_pin;
    auto add_node = [&](const std::string& name) {
        tree.nodes.push_back(name);
        tree.caps.push_back(0);
        return static_cast<int>(tree.nodes.size()) - 1;
    };

    // Chain from pin to pin
    int driver_pin = add_node(facts.driver_pin);
    int previous = driver_pin;
    for (int step = static_cast<int>(driver.nodes.size()) - 2; step >= 0; --step) {
        int node = add_node(driver.nodes[step]);
        tree.resistors.push_back({previous, node, driver.ohms[step + 1]});
        previous = node;
    }
    int first_label = static_cast<int>(tree.nodes.size());
    for (int index = 0; index <= last; ++index) add_node(label(index));
    tree.resistors.push_back({previous, first_label, driver.ohms[0]});
    for (int piece = 0; piece < last; ++piece) {
        tree.resistors.push_back({first_label + piece, first_label + piece + 1, pieces[piece]});
        double share = wire_cap * lengths[piece] / total / 2;
        tree.caps[first_label + piece] += share;
        tree.caps[first_label + piece + 1] += share;
    }
    previous = first_label + last;
    for (std::size_t step = 0; step < receiver.nodes.size(); ++step) {
        bool pin = step + 1 == receiver.nodes.size();
        int node = add_node(pin ? facts.receiver_pin : receiver.nodes[step]);
        tree.resistors.push_back({previous, node, receiver.ohms[step]});
        previous = node;
    }

    // Whole tree check
    try {
        check_tree(tree);
    } catch (const Error& error) {
        throw Error(fmt::format("{}: {}", file, error.what()));
    }
    return tree;
}

}  // namespace ileff::wires
