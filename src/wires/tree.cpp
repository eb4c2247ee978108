// ======================================================================
// tree.cpp  RC tree checks and path resistance
// ======================================================================
#include "wires/tree.h"

#include <cmath>
#include <numeric>
#include <set>
#include <vector>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::wires {

namespace {

// Set root, with path halving
int root_of(std::vector<int>& parent, int node) {
    while (parent[node] != node) {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    return node;
}

}  // namespace

double Tree::wire_cap() const {
    return std::accumulate(caps.begin(), caps.end(), 0.0);
}

void check_tree(const Tree& tree) {
    auto fail = [&](const std::string& message) {
        throw Error(fmt::format("tree '{}': {}", tree.name, message));
    };

    // Sizes and length
    int count = static_cast<int>(tree.nodes.size());
    if (count < 2) fail(fmt::format("{} nodes, at least 2 needed", count));
    if (tree.caps.size() != tree.nodes.size())
        fail(fmt::format("{} capacitances for {} nodes", tree.caps.size(), count));
    if (!std::isfinite(tree.length)) fail(fmt::format("length {} is not finite", tree.length));

    // Node names and capacitances
    std::set<std::string> names;
    for (int node = 0; node < count; ++node) {
        const std::string& name = tree.nodes[node];
        if (name.empty()) fail(fmt::format("node {} has no name", node));
        if (!names.insert(name).second) fail(fmt::format("node name '{}' is used twice", name));
        double cap = tree.caps[node];
        if (!std::isfinite(cap) || cap < 0)
            fail(fmt::format("node {} ({}) capacitance {} is negative or not finite", node, name, cap));
    }

    // Resistors are joined one at a time, so that a loop is reported at its
    // closing resistor.
    std::vector<int> parent(count);
    std::iota(parent.begin(), parent.end(), 0);
    for (std::size_t index = 0; index < tree.resistors.size(); ++index) {
        const Resistor& resistor = tree.resistors[index];
        if (resistor.from < 0 || resistor.from >= count || resistor.to < 0 || resistor.to >= count)
            fail(fmt::format("resistor {} joins nodes {} and {}, outside 0 to {}", index, resistor.from, resistor.to,
                             count - 1));
        if (resistor.from == resistor.to)
            fail(fmt::format("resistor {} runs from node {} to itself", index, resistor.from));
        if (!std::isfinite(resistor.ohms) || resistor.ohms <= 0)
            fail(fmt::format("resistor {} ({} to {}) of {} ohm is not positive and finite", index,
                             tree.nodes[resistor.from], tree.nodes[resistor.to], resistor.ohms));
        int from = root_of(parent, resistor.from);
        int to = root_of(parent, resistor.to);
        if (from == to)
            fail(fmt::format("resistor {} ({} to {}) closes a loop", index, tree.nodes[resistor.from],
                             tree.nodes[resistor.to]));
        parent[to] = from;
    }

    // Connection to the driver
    int driver = root_of(parent, 0);
    for (int node = 1; node < count; ++node)
        if (root_of(parent, node) != driver)
            fail(fmt::format("node {} ({}) is not connected to the driver pin", node, tree.nodes[node]));
}

double path_resistance(const Tree& tree) {
    return path_resistance(tree, tree.driver(), tree.receiver());
}

double path_resistance(const Tree& tree, int from, int to) {
    check_tree(tree);
    int count = static_cast<int>(tree.nodes.size());
    if (from < 0 || from >= count || to < 0 || to >= count)
        throw Error(fmt::format("tree '{}': no node {} or {}", tree.name, from, to));

    // Breadth-first resistance from the first node
    std::vector<std::vector<std::pair<int, double>>> neighbours(count);
    for (const Resistor& resistor : tree.resistors) {
        neighbours[resistor.from].emplace_back(resistor.to, resistor.ohms);
        neighbours[resistor.to].emplace_back(resistor.from, resistor.ohms);
    }
    std::vector<double> resistance(count, -1);
    std::vector<int> queue{from};
    resistance[from] = 0;
    for (std::size_t at = 0; at < queue.size(); ++at) {
        int node = queue[at];
        for (const auto& [next, ohms] : neighbours[node]) {
            if (resistance[next] >= 0) continue;
            resistance[next] = resistance[node] + ohms;
            queue.push_back(next);
        }
    }
    return resistance[to];
}

}  // namespace ileff::wires
