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

Moments admittance_moments(const Tree& tree, double load) {
    check_tree(tree);
    if (!std::isfinite(load) || load < 0)
        throw Error(fmt::format("tree '{}': receiver load {} F is negative or not finite", tree.name, load));

    // Order from the driver pin
    int count = static_cast<int>(tree.nodes.size());
    std::vector<std::vector<std::pair<int, double>>> neighbours(count);
    for (const Resistor& resistor : tree.resistors) {
        neighbours[resistor.from].emplace_back(resistor.to, resistor.ohms);
        neighbours[resistor.to].emplace_back(resistor.from, resistor.ohms);
    }
    std::vector<int> order{0}, parent(count, -1);
    std::vector<double> up(count, 0);  // resistance to the parent
    std::vector<bool> seen(count, false);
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

    // Next voltage moment, v_k = v_parent - R_k x (sum of C v below k)
    auto next_moment = [&](const std::vector<double>& previous) {
        std::vector<double> below(count);
        for (int node = 0; node < count; ++node) below[node] = caps[node] * previous[node];
        for (auto at = order.rbegin(); at != order.rend(); ++at)
            if (parent[*at] >= 0) below[parent[*at]] += below[*at];
        std::vector<double> moment(count, 0);
        for (int node : order)
            if (parent[node] >= 0) moment[node] = moment[parent[node]] - up[node] * below[node];
        return moment;
    };
    auto admittance = [&](const std::vector<double>& moment) {
        double sum = 0;
        for (int node = 0; node < count; ++node) sum += caps[node] * moment[node];
        return sum;
    };

    // y1, y2, y3
    std::vector<double> first(count, 1.0);
    std::vector<double> second = next_moment(first);
    std::vector<double> third = next_moment(second);
    return {admittance(first), admittance(second), admittance(third)};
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
