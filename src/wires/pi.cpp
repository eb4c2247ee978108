// ======================================================================
// pi.cpp  admittance moments and O'Brien-Savarino pi model
// ======================================================================
#include "wires/pi.h"

#include <cmath>
#include <vector>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::wires {

namespace {

// C_near below this fraction of y1 is taken as rounding of y1 - C2. A single
// R and C gives y1 - C2 of a few ulps of either sign.
constexpr double near_cap_floor = 1e-9;

}  // namespace

std::vector<std::vector<double>> voltage_moments(const Tree& tree, double load, int count) {
    check_tree(tree);
    if (!std::isfinite(load) || load < 0)
        throw Error(fmt::format("tree '{}': receiver load {} F is negative or not finite", tree.name, load));

    // Order from the driver pin
    int nodes = static_cast<int>(tree.nodes.size());
    std::vector<std::vector<std::pair<int, double>>> neighbours(nodes);
    for (const Resistor& resistor : tree.resistors) {
        neighbours[resistor.from].emplace_back(resistor.to, resistor.ohms);
        neighbours[resistor.to].emplace_back(resistor.from, resistor.ohms);
    }
    std::vector<int> order{0}, parent(nodes, -1);
    std::vector<double> up(nodes, 0);  // resistance to the parent
    std::vector<bool> seen(nodes, false);
    seen[0] = true;
    for (std::size_t at = 0; at < order.size(); ++at) {
        int node = order[at];
        for (const auto& [next, ohms] : neighbours[node]) {
            if (seen[next]) continue;
            seen[next] = true;
            parent[next] = node;
            up[next] = ohms;
            order.push_back(next);
        }
    }

    // Ground capacitance with the load
    std::vector<double> caps = tree.caps;
    caps[tree.receiver()] += load;

    // Next moment, v_k = v_parent - R_k x (sum of C v below k)
    std::vector<std::vector<double>> moments{std::vector<double>(nodes, 1.0)};
    while (static_cast<int>(moments.size()) < count) {
        const std::vector<double>& previous = moments.back();
        std::vector<double> below(nodes);
        for (int node = 0; node < nodes; ++node) below[node] = caps[node] * previous[node];
        for (auto at = order.rbegin(); at != order.rend(); ++at)
            if (parent[*at] >= 0) below[parent[*at]] += below[*at];
        std::vector<double> moment(nodes, 0);
        for (int node : order)
            if (parent[node] >= 0) moment[node] = moment[parent[node]] - up[node] * below[node];
        moments.push_back(moment);
    }
    return moments;
}

Moments admittance_moments(const Tree& tree, double load) {
    std::vector<std::vector<double>> moments = voltage_moments(tree, load, 3);

    // y_k is the sum of C v_(k-1) over the nodes
    std::vector<double> caps = tree.caps;
    caps[tree.receiver()] += load;
    auto admittance = [&](const std::vector<double>& moment) {
        double sum = 0;
        for (std::size_t node = 0; node < caps.size(); ++node) sum += caps[node] * moment[node];
        return sum;
    };
    return {admittance(moments[0]), admittance(moments[1]), admittance(moments[2])};
}

Pi pi_model(const Moments& moments, const std::string& wire) {
    // Elements from the moments
    Pi pi;
    pi.c_far = moments.y2 * moments.y2 / moments.y3;
    pi.c_near = moments.y1 - pi.c_far;
    pi.r = -moments.y3 * moments.y3 / (moments.y2 * moments.y2 * moments.y2);

    // Refuse a non-positive element
    auto bad = [](double value) { return !std::isfinite(value) || value <= 0; };
    std::string fault;
    if (bad(pi.c_near) || pi.c_near <= near_cap_floor * moments.y1)
        fault = fmt::format("C_near {:.6g} F", pi.c_near);
    else if (bad(pi.r))
        fault = fmt::format("R {:.6g} ohm", pi.r);
    else if (bad(pi.c_far))
        fault = fmt::format("C_far {:.6g} F", pi.c_far);
    if (!fault.empty())
        throw Error(fmt::format("wire {}: pi model has {}, not positive (y1 {:.6g}, y2 {:.6g}, y3 {:.6g})", wire, fault,
                                moments.y1, moments.y2, moments.y3));
    return pi;
}

}  // namespace ileff::wires
