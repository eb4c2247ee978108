// ======================================================================
// tree_file.cpp  trees.txt and pi.txt of the wire step
// ======================================================================
#include "wires/tree_file.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "kit/error.h"
#include "kit/text.h"

namespace ileff::wires {

namespace {

const std::string rule = "# " + std::string(70, '=') + "\n";

const std::set<std::string> tree_keywords = {"kit",   "wire",  "layer", "length",    "driver", "receiver",
                                             "nodes", "node",  "resistors", "res",  "end"};
const std::set<std::string> pi_keywords = {"kit", "corner", "receiver", "pi"};

// ----------------------------------------------------------------------
// Writing the files
// ----------------------------------------------------------------------

std::string number(double value) {
    return fmt::format("{:.9g}", value);
}

bool has_blank(const std::string& text) {
    return std::any_of(text.begin(), text.end(), [](char c) { return is_blank(c); });
}

// Single-field names only
void check_name(const std::string& owner, const std::string& what, const std::string& name) {
    if (name.empty() || has_blank(name))
        throw Error(fmt::format("{}: {} '{}' is empty or holds a blank", owner, what, name));
}

std::string head(const std::string& title, const std::vector<std::string>& comments) {
    std::string out = rule + "# " + title + "\n" + rule;
    for (const std::string& comment : comments) {
        if (comment.find_first_of("\r\n") != std::string::npos)
            throw Error(fmt::format("comment '{}' spans more than one line", comment));
        out += "# " + comment + "\n";
    }
    return out;
}

void write_text(const std::filesystem::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw Error(fmt::format("{}: cannot write the file", file.string()));
}

// ----------------------------------------------------------------------
// Reading the files
// ----------------------------------------------------------------------

struct Line {
    int number = 0;
    std::vector<std::string> fields;
};

// Data lines in file order
class Reader {
public:
    Reader(std::filesystem::path file, const std::set<std::string>& keywords)
        : file_(std::move(file)), keywords_(keywords) {
        std::ifstream in(file_);
        if (!in) throw Error(fmt::format("{}: cannot read the file", file_.string()));
        std::string text;
        while (std::getline(in, text)) {
            ++last_;
            std::string content = trim(text);
            if (content.empty() || content[0] == '#') continue;
            std::istringstream split(content);
            Line line{last_, {}};
            for (std::string field; split >> field;) line.fields.push_back(field);
            lines_.push_back(std::move(line));
        }
        if (lines_.empty()) throw Error(fmt::format("{}: empty file, no data line", file_.string()));
    }

    bool done() const { return next_ == lines_.size(); }
    const std::string& peek() const { return lines_[next_].fields[0]; }

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}", file_.string(), line, message));
    }
    [[noreturn]] void fail(const Line& line, const std::string& message) const { fail(line.number, message); }

    // Next keyword line, exact fields
    const Line& take(const std::string& keyword, std::size_t count) {
        if (done()) fail(last_, fmt::format("file ends where '{}' is expected", keyword));
        const Line& line = lines_[next_];
        const std::string& found = line.fields[0];
        if (!keywords_.count(found)) fail(line, fmt::format("unknown keyword '{}'", found));
        if (found != keyword) fail(line, fmt::format("'{}' found where '{}' is expected", found, keyword));
        std::size_t given = line.fields.size() - 1;
        if (given < count)
            fail(line, fmt::format("'{}' has {} fields, {} expected (a field is missing)", keyword, given, count));
        if (given > count) fail(line, fmt::format("'{}' has {} fields, {} expected", keyword, given, count));
        ++next_;
        return line;
    }

    double value(const Line& line, std::size_t field) const {
        const std::string& text = line.fields[field];
        if (decimal_length(text) == text.size()) {
            errno = 0;
            double out = std::strtod(text.c_str(), nullptr);
            if (errno != ERANGE && std::isfinite(out)) return out;
        }
        fail(line, fmt::format("'{}' field {} ({}) is not a number", line.fields[0], field, text));
    }

    double positive(const Line& line, std::size_t field) const {
        double out = value(line, field);
        if (!(out > 0)) fail(line, fmt::format("'{}' field {} ({}) is not positive", line.fields[0], field, out));
        return out;
    }

    // Index, at most nine digits
    int index(const Line& line, std::size_t field) const {
        const std::string& text = line.fields[field];
        if (text.empty() || text.size() > 9 ||
            !std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
            fail(line, fmt::format("'{}' field {} ({}) is not a whole number", line.fields[0], field, text));
        return std::stoi(text);
    }

    // Expected kit on first line
    void kit(const std::string& process) {
        const Line& line = take("kit", 1);
        if (line.fields[1] != process)
            fail(line, fmt::format("kit {}, expected {}: a file of another kit", line.fields[1], process));
    }

    const std::filesystem::path& file() const { return file_; }
    int last() const { return last_; }

private:
    std::filesystem::path file_;
    const std::set<std::string>& keywords_;
    std::vector<Line> lines_;
    std::size_t next_ = 0;
    int last_ = 0;
};

Tree read_tree(Reader& in, std::set<std::string>& names) {
    // Wire facts
    Tree tree;
    const Line& wire = in.take("wire", 1);
    int wire_line = wire.number;
    tree.name = wire.fields[1];
    if (!names.insert(tree.name).second) in.fail(wire, fmt::format("wire {} is given twice", tree.name));
    tree.layer = in.take("layer", 1).fields[1];
    const Line& length = in.take("length", 1);
    tree.length = in.positive(length, 1);
    const Line& driver = in.take("driver", 2);
    tree.driver_cell = driver.fields[1];
    tree.driver_pin = driver.fields[2];
    const Line& receiver = in.take("receiver", 2);
    tree.receiver_cell = receiver.fields[1];
    tree.receiver_pin = receiver.fields[2];

    // Nodes, numbered in order
    const Line& nodes = in.take("nodes", 1);
    int node_count = in.index(nodes, 1);
    while (!in.done() && in.peek() == "node") {
        const Line& node = in.take("node", 3);
        int index = in.index(node, 1);
        if (index >= node_count)
            in.fail(node, fmt::format("node index {} out of range 0 to {} of 'nodes'", index, node_count - 1));
        if (index != static_cast<int>(tree.nodes.size()))
            in.fail(node, fmt::format("node index {} out of order, {} expected", index, tree.nodes.size()));
        tree.nodes.push_back(node.fields[2]);
        tree.caps.push_back(in.value(node, 3));
    }
    if (static_cast<int>(tree.nodes.size()) != node_count)
        in.fail(nodes, fmt::format("'nodes' gives {}, but {} node lines follow", node_count, tree.nodes.size()));

    // Resistors between given nodes
    const Line& resistors = in.take("resistors", 1);
    int resistor_count = in.index(resistors, 1);
    while (!in.done() && in.peek() == "res") {
        const Line& line = in.take("res", 3);
        if (static_cast<int>(tree.resistors.size()) == resistor_count)
            in.fail(line, fmt::format("more res lines than the {} of 'resistors'", resistor_count));
        Resistor resistor{in.index(line, 1), in.index(line, 2), in.value(line, 3)};
        for (int end : {resistor.from, resistor.to})
            if (end >= node_count)
                in.fail(line, fmt::format("node index {} out of range 0 to {}", end, node_count - 1));
        tree.resistors.push_back(resistor);
    }
    if (static_cast<int>(tree.resistors.size()) != resistor_count)
        in.fail(resistors, fmt::format("'resistors' gives {}, but {} res lines follow", resistor_count,
                                       tree.resistors.size()));
    in.take("end", 0);

    // Whole tree and pins
    try {
        check_tree(tree);
    } catch (const Error& error) {
        in.fail(wire_line, error.what());
    }
    if (tree.nodes.front() != tree.driver_pin || tree.nodes.back() != tree.receiver_pin)
        in.fail(wire_line, fmt::format("wire {} runs from node {} to {}, not from pin {} to pin {}", tree.name,
                                       tree.nodes.front(), tree.nodes.back(), tree.driver_pin, tree.receiver_pin));
    return tree;
}

}  // namespace

// ----------------------------------------------------------------------
// Trees file, trees.txt
// ----------------------------------------------------------------------

std::string trees_text(const std::string& process, const std::vector<std::string>& comments,
                       const std::vector<Tree>& trees) {
    check_name("trees.txt", "kit", process);
    std::string out = head(fmt::format("trees.txt  RC trees of the {} wires", process), comments);
    out += fmt::format("kit {}\n", process);
    for (const Tree& tree : trees) {
        // Tree, names and end pins
        check_tree(tree);
        std::string owner = fmt::format("tree '{}'", tree.name);
        check_name(owner, "name", tree.name);
        check_name(owner, "layer", tree.layer);
        for (const std::string* name : {&tree.driver_cell, &tree.driver_pin, &tree.receiver_cell, &tree.receiver_pin})
            check_name(owner, "cell or pin", *name);
        for (const std::string& node : tree.nodes) check_name(owner, "node", node);
        if (!(tree.length > 0)) throw Error(fmt::format("{}: length {} is not positive", owner, tree.length));
        if (tree.nodes.front() != tree.driver_pin || tree.nodes.back() != tree.receiver_pin)
            throw Error(fmt::format("{}: runs from node {} to {}, not from pin {} to pin {}", owner,
                                    tree.nodes.front(), tree.nodes.back(), tree.driver_pin, tree.receiver_pin));

        // One tree block
        out += fmt::format("wire {}\nlayer {}\nlength {}\n", tree.name, tree.layer, number(tree.length));
        out += fmt::format("driver {} {}\nreceiver {} {}\n", tree.driver_cell, tree.driver_pin, tree.receiver_cell,
                           tree.receiver_pin);
        out += fmt::format("nodes {}\n", tree.nodes.size());
        for (std::size_t node = 0; node < tree.nodes.size(); ++node)
            out += fmt::format("node {} {} {}\n", node, tree.nodes[node], number(tree.caps[node]));
        out += fmt::format("resistors {}\n", tree.resistors.size());
        for (const Resistor& resistor : tree.resistors)
            out += fmt::format("res {} {} {}\n", resistor.from, resistor.to, number(resistor.ohms));
        out += "end\n";
    }
    return out;
}

void write_trees(const std::filesystem::path& file, const std::string& process,
                 const std::vector<std::string>& comments, const std::vector<Tree>& trees) {
    write_text(file, trees_text(process, comments, trees));
}

std::vector<Tree> read_trees(const std::filesystem::path& file, const std::string& process) {
    Reader in(file, tree_keywords);
    in.kit(process);
    std::vector<Tree> trees;
    std::set<std::string> names;
    while (!in.done()) trees.push_back(read_tree(in, names));
    if (trees.empty()) in.fail(in.last(), "no wire in the file");
    return trees;
}

// ----------------------------------------------------------------------
// Pi file, pi.txt
// ----------------------------------------------------------------------

std::string file_head(const std::string& title, const std::vector<std::string>& comments) {
    return head(title, comments);
}

std::string pi_text(const std::string& process, const std::vector<std::string>& comments, const PiSet& pis) {
    // Names and receiver load
    check_name("pi.txt", "kit", process);
    check_name("pi.txt", "corner", pis.corner);
    check_name("pi.txt", "receiver cell", pis.receiver_cell);
    check_name("pi.txt", "receiver pin", pis.receiver_pin);
    auto positive = [](const std::string& what, double value) {
        if (!std::isfinite(value) || value <= 0)
            throw Error(fmt::format("pi.txt: {} {} is not positive and finite", what, value));
    };
    positive("receiver capacitance", pis.receiver_cap);

    // Head and pi lines
    std::string out =
        head(fmt::format("pi.txt  pi models of the {} wires at {}", process, pis.corner), comments);
    out += fmt::format("kit {}\ncorner {}\n", process, pis.corner);
    out += fmt::format("receiver {} {} {}\n", pis.receiver_cell, pis.receiver_pin, number(pis.receiver_cap));
    for (const WirePi& wire : pis.wires) {
        check_name("pi.txt", "wire", wire.wire);
        positive(wire.wire + " C_near", wire.pi.c_near);
        positive(wire.wire + " R", wire.pi.r);
        positive(wire.wire + " C_far", wire.pi.c_far);
        out += fmt::format("pi {} {} {} {}\n", wire.wire, number(wire.pi.c_near), number(wire.pi.r),
                           number(wire.pi.c_far));
    }
    return out;
}

void write_pis(const std::filesystem::path& file, const std::string& process,
               const std::vector<std::string>& comments, const PiSet& pis) {
    write_text(file, pi_text(process, comments, pis));
}

PiSet read_pis(const std::filesystem::path& file, const std::string& process, const std::string& corner) {
    // Kit, corner and receiver
    Reader in(file, pi_keywords);
    in.kit(process);
    PiSet pis;
    const Line& corner_line = in.take("corner", 1);
    pis.corner = corner_line.fields[1];
    if (pis.corner != corner)
        in.fail(corner_line, fmt::format("corner {}, expected {}: a file of another corner", pis.corner, corner));
    const Line& receiver = in.take("receiver", 3);
    pis.receiver_cell = receiver.fields[1];
    pis.receiver_pin = receiver.fields[2];
    pis.receiver_cap = in.positive(receiver, 3);

    // One pi line per wire
    std::set<std::string> names;
    while (!in.done()) {
        const Line& line = in.take("pi", 4);
        WirePi wire{line.fields[1], {in.positive(line, 2), in.positive(line, 3), in.positive(line, 4)}};
        if (!names.insert(wire.wire).second) in.fail(line, fmt::format("wire {} is given twice", wire.wire));
        pis.wires.push_back(wire);
    }
    if (pis.wires.empty()) in.fail(in.last(), "no pi line in the file");
    return pis;
}

}  // namespace ileff::wires
