// ======================================================================
// grid.cpp  index grids and their refinement
// ======================================================================
#include "cells/grid.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::cells {

std::vector<Point> Grid::points() const {
    std::vector<Point> out;
    for (double s : slew)
        for (double l : load) out.push_back({s, l});
    return out;
}

Point Grid::midpoint(std::size_t slew_interval, std::size_t load_interval) const {
    return {(slew.at(slew_interval) + slew.at(slew_interval + 1)) / 2,
            (load.at(load_interval) + load.at(load_interval + 1)) / 2};
}

void check_grid(const Grid& grid, const char* origin) {
    for (const auto* axis : {&grid.slew, &grid.load}) {
        if (axis->size() < 2) throw Error(fmt::format("{}: index grid needs at least two points an axis", origin));
        for (std::size_t i = 0; i < axis->size(); ++i) {
            if (!((*axis)[i] > 0) || !std::isfinite((*axis)[i]))
                throw Error(fmt::format("{}: index value {} is not a positive number", origin, (*axis)[i]));
            if (i > 0 && !((*axis)[i] > (*axis)[i - 1]))
                throw Error(fmt::format("{}: index values are not strictly increasing", origin));
        }
    }
}

double relative_error(double estimate, double simulated) {
    if (simulated == 0) return estimate == 0 ? 0 : INFINITY;
    return std::fabs(estimate - simulated) / std::fabs(simulated);
}

bool misses(double estimate, double simulated, const SplitLimit& limit) {
    if (!std::isfinite(estimate) || !std::isfinite(simulated)) throw Error("refinement: a table value is not a number");
    double difference = std::fabs(estimate - simulated);
    return difference > limit.fraction * std::fabs(simulated) && difference > limit.absolute;
}

namespace {

// Excess in the weaker term
double severity(double fraction, double absolute, const SplitLimit& limit) {
    double by_fraction = limit.fraction > 0 ? fraction / limit.fraction : INFINITY;
    double by_absolute = limit.absolute > 0 ? absolute / limit.absolute : INFINITY;
    return std::min(by_fraction, by_absolute);
}

}  // namespace

namespace {

Check centre_check(const Grid& grid, std::size_t i, std::size_t j) {
    if (i + 1 >= grid.slew.size() || j + 1 >= grid.load.size())
        throw Error("refinement: cell beyond the last index point");
    return {grid.midpoint(i, j),
            {{grid.slew[i], grid.load[j]},
             {grid.slew[i], grid.load[j + 1]},
             {grid.slew[i + 1], grid.load[j]},
             {grid.slew[i + 1], grid.load[j + 1]}},
            static_cast<int>(i),
            static_cast<int>(j)};
}

}  // namespace

std::vector<Check> checks(const Grid& grid) {
    // Cell centres
    std::vector<Check> out;
    for (std::size_t i = 0; i < grid.slew_intervals(); ++i)
        for (std::size_t j = 0; j < grid.load_intervals(); ++j) out.push_back(centre_check(grid, i, j));

    // Outer load lines
    for (double load : {grid.load.front(), grid.load.back()})
        for (std::size_t i = 0; i < grid.slew_intervals(); ++i)
            out.push_back({{(grid.slew[i] + grid.slew[i + 1]) / 2, load},
                           {{grid.slew[i], load}, {grid.slew[i + 1], load}},
                           static_cast<int>(i),
                           -1});

    // Outer slew lines
    for (double slew : {grid.slew.front(), grid.slew.back()})
        for (std::size_t j = 0; j < grid.load_intervals(); ++j)
            out.push_back({{slew, (grid.load[j] + grid.load[j + 1]) / 2},
                           {{slew, grid.load[j]}, {slew, grid.load[j + 1]}},
                           -1,
                           static_cast<int>(j)});
    return out;
}

CentreError check_error(const Check& check, const TableValues& values, const SplitLimit& limit,
                        const SplitLimit& bound) {
    CentreError worst;
    worst.centre = check.middle;

    // Values at ends and middle
    std::vector<std::vector<double>> ends;
    for (const auto& point : check.ends) ends.push_back(values(point));
    std::vector<double> middle = values(check.middle);
    for (const auto& end : ends)
        if (end.size() != middle.size()) throw Error("refinement: table values differ in count between points");
    if (middle.empty() || ends.empty()) throw Error("refinement: no table value at a point");

    // Worst table value
    double worst_severity = -1;
    for (std::size_t k = 0; k < middle.size(); ++k) {
        double estimate = 0;
        for (const auto& end : ends) estimate += end[k];
        estimate /= static_cast<double>(ends.size());
        double simulated = middle[k];
        worst.split = misses(estimate, simulated, limit) || worst.split;
        worst.bound = misses(estimate, simulated, bound) || worst.bound;
        double fraction = relative_error(estimate, simulated);
        double absolute = std::fabs(estimate - simulated);
        double rank = severity(fraction, absolute, limit);
        if (rank > worst_severity) {
            worst_severity = rank;
            worst.fraction = fraction;
            worst.absolute = absolute;
            worst.share = rank;
            worst.table = k;
        }
    }
    return worst;
}

CentreError centre_error(const Grid& grid, std::size_t i, std::size_t j, const TableValues& values,
                         const SplitLimit& limit, const SplitLimit& bound) {
    return check_error(centre_check(grid, i, j), values, limit, bound);
}

Refinement::Refinement(Grid start, int max_passes, SplitLimit limit, SplitLimit bound, std::size_t max_points)
    : grid_(std::move(start)), max_passes_(max_passes), limit_(limit), bound_(bound), max_points_(max_points) {
    check_grid(grid_, "refinement");
    if (max_passes_ < 1) throw Error("refinement: at least one pass is needed");
    if (max_points_ < grid_.slew.size() || max_points_ < grid_.load.size())
        throw Error("refinement: the starting grid is larger than the points allowed an axis");
}

std::vector<Point> Refinement::needed() const {
    std::set<Point> wanted;
    if (done_) return {};
    for (const auto& point : grid_.points()) wanted.insert(point);
    for (const auto& check : checks(grid_)) wanted.insert(check.middle);
    std::vector<Point> out;
    for (const auto& point : wanted)
        if (!sampled_.count(point)) out.push_back(point);
    return out;
}

namespace {

// Parts for an interval whose error is share times the limit. Error falls
// with the square of the interval; with the factor 1.25 a part predicts at
// most 80% of the limit, unless the cap of four parts binds.
int parts_for(double share) {
    return std::clamp(static_cast<int>(std::ceil(std::sqrt(share * 1.25))), 2, 4);
}

}  // namespace

void cap_parts(std::map<std::size_t, int>& parts, const std::map<std::size_t, double>& excess, std::size_t points,
               std::size_t max_points) {
    // Furthest past the limit first
    std::vector<std::pair<double, std::size_t>> order;
    for (const auto& [interval, count] : parts) order.push_back({excess.at(interval), interval});
    std::sort(order.begin(), order.end(), [](const auto& a, const auto& b) {
        return a.first > b.first || (a.first == b.first && a.second < b.second);
    });

    // Keep cuts while room lasts
    std::size_t room = max_points > points ? max_points - points : 0;
    std::map<std::size_t, int> kept;
    for (const auto& [share, interval] : order) {
        int added = std::min<int>(parts.at(interval) - 1, static_cast<int>(room));
        if (added <= 0) continue;
        kept[interval] = added + 1;
        room -= static_cast<std::size_t>(added);
    }
    parts = kept;
}

std::size_t Refinement::finish_pass(const TableValues& values) {
    if (done_) throw Error("refinement: a pass after the last one");
    for (const auto& point : needed()) sampled_.insert(point);
    ++passes_;
    sampled_grid_ = grid_;

    // Table values at grid points
    std::size_t rows = grid_.slew.size(), columns = grid_.load.size();
    std::vector<std::vector<std::vector<double>>> at(rows, std::vector<std::vector<double>>(columns));
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < columns; ++j) at[i][j] = values({grid_.slew[i], grid_.load[j]});
    std::size_t tables = at[0][0].size();

    // Predicted excess along each axis
    auto along_slew = [&](std::size_t i, std::size_t j) {
        double worst = -1;
        for (std::size_t column : {j, j + 1})
            for (std::size_t k = 0; k < tables; ++k) {
                std::vector<double> line(rows);
                for (std::size_t r = 0; r < rows; ++r) line[r] = at[r][column].at(k);
                worst = std::max(worst, interval_excess(grid_.slew, line, i, limit_));
            }
        return worst;
    };
    auto along_load = [&](std::size_t i, std::size_t j) {
        double worst = -1;
        for (std::size_t row : {i, i + 1})
            for (std::size_t k = 0; k < tables; ++k) {
                std::vector<double> line(columns);
                for (std::size_t c = 0; c < columns; ++c) line[c] = at[row][c].at(k);
                worst = std::max(worst, interval_excess(grid_.load, line, j, limit_));
            }
        return worst;
    };

    // Cuts by interval
    std::map<std::size_t, int> slew_parts, load_parts;
    std::map<std::size_t, double> slew_excess, load_excess;
    auto mark = [](std::map<std::size_t, int>& parts, std::map<std::size_t, double>& excess, std::size_t interval,
                   double share) {
        parts[interval] = std::max(parts[interval], parts_for(std::max(share, 1.0)));
        excess[interval] = std::max(excess[interval], share);
    };

    // Judge new checks
    std::size_t missed = 0;
    for (const auto& check : checks(grid_)) {
        if (judged_.count(check.middle)) continue;
        CentreError error = check_error(check, values, limit_, bound_);
        judged_[check.middle] = error.split;
        if (!error.split) continue;
        ++missed;

        // Centre, then outer-line midpoints
        if (check.slew_interval >= 0 && check.load_interval >= 0) {
            auto i = static_cast<std::size_t>(check.slew_interval), j = static_cast<std::size_t>(check.load_interval);
            double by_slew = along_slew(i, j), by_load = along_load(i, j);
            bool slew_split = by_slew >= 1, load_split = by_load >= 1;
            if (!slew_split && !load_split) {
                by_slew = by_load = error.share;
                slew_split = load_split = true;
            }
            if (slew_split) mark(slew_parts, slew_excess, i, by_slew);
            if (load_split) mark(load_parts, load_excess, j, by_load);
        } else if (check.slew_interval >= 0) {
            mark(slew_parts, slew_excess, static_cast<std::size_t>(check.slew_interval), error.share);
        } else {
            mark(load_parts, load_excess, static_cast<std::size_t>(check.load_interval), error.share);
        }
    }

    // Capped cuts, split or stop
    cap_parts(slew_parts, slew_excess, grid_.slew.size(), max_points_);
    cap_parts(load_parts, load_excess, grid_.load.size(), max_points_);
    if (missed == 0 || passes_ >= max_passes_ || (slew_parts.empty() && load_parts.empty()))
        done_ = true;
    else
        grid_ = split(grid_, slew_parts, load_parts);
    return missed;
}

Refinement::Final Refinement::final_centres(const TableValues& values) const {
    Final out;
    double worst_severity = -1;
    for (const auto& check : checks(grid_)) {
        CentreError error = check_error(check, values, limit_, bound_);
        if (error.split) ++out.misses;
        if (error.share > worst_severity) {
            worst_severity = error.share;
            out.worst = error;
        }
        if (error.bound && !out.first_past_bound.bound) out.first_past_bound = error;
    }
    return out;
}

Grid split(const Grid& grid, const std::map<std::size_t, int>& slew_parts,
           const std::map<std::size_t, int>& load_parts) {
    auto refine = [](const std::vector<double>& axis, const std::map<std::size_t, int>& marked) {
        // Marks inside the axis
        for (const auto& [interval, parts] : marked) {
            if (interval + 1 >= axis.size()) throw Error("refinement: interval beyond the last index point");
            if (parts < 1) throw Error("refinement: an interval needs at least one part");
        }

        // Axis with the cut points
        std::vector<double> out;
        for (std::size_t i = 0; i < axis.size(); ++i) {
            out.push_back(axis[i]);
            auto found = marked.find(i);
            if (found == marked.end()) continue;
            for (int k = 1; k < found->second; ++k)
                out.push_back(axis[i] + (axis[i + 1] - axis[i]) * k / found->second);
        }
        return out;
    };
    return {refine(grid.slew, slew_parts), refine(grid.load, load_parts)};
}

double interval_excess(const std::vector<double>& axis, const std::vector<double>& values, std::size_t interval,
                       const SplitLimit& limit) {
    if (axis.size() != values.size()) throw Error("refinement: axis and values differ in length");
    if (interval + 1 >= axis.size()) throw Error("refinement: interval beyond the last index point");
    if (axis.size() < 3) return -1;

    // Curvature, one or two triples
    std::size_t first = interval + 2 < axis.size() ? interval : interval - 1;
    double x0 = axis[first], x1 = axis[first + 1], x2 = axis[first + 2];
    double f0 = values[first], f1 = values[first + 1], f2 = values[first + 2];
    double curvature = 2 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0);
    if (interval > 0 && interval + 2 < axis.size()) {
        double xm = axis[interval - 1], fm = values[interval - 1];
        double other = 2 * ((f1 - f0) / (x1 - x0) - (f0 - fm) / (x0 - xm)) / (x1 - xm);
        if (std::fabs(other) > std::fabs(curvature)) curvature = other;
    }

    // Midpoint error of the interval
    double width = axis[interval + 1] - axis[interval];
    double error = std::fabs(curvature) * width * width / 8;
    double level = std::min(std::fabs(values[interval]), std::fabs(values[interval + 1]));
    return severity(level > 0 ? error / level : INFINITY, error, limit);
}

double settle_at_load(double low_load, double high_load, double settle_low, double settle_high, double load) {
    if (!(high_load > low_load)) throw Error("settling time: the largest load is not above the smallest");
    if (!std::isfinite(load)) throw Error("settling time: the load is not a number");
    double share = (load - low_load) / (high_load - low_load);
    return settle_low + (settle_high - settle_low) * std::clamp(share, 0.0, 1.0);
}

std::size_t bracket(const std::vector<double>& axis, double value) {
    if (axis.size() < 2) throw Error("bracket: an axis needs two points");
    if (!std::isfinite(value)) throw Error("bracket: the value is not a number");
    std::size_t i = 0;
    while (i + 2 < axis.size() && axis[i + 1] <= value) ++i;
    return i;
}

double smallest_around(const Grid& grid, const Point& point, const std::function<double(const Point&)>& value) {
    std::size_t i = bracket(grid.slew, point.slew), j = bracket(grid.load, point.load);
    double smallest = INFINITY;
    for (std::size_t a : {i, i + 1})
        for (std::size_t b : {j, j + 1}) smallest = std::min(smallest, value({grid.slew[a], grid.load[b]}));
    return smallest;
}

std::size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw Error("no side state to pick the slowest from");
    std::size_t best = 0;
    for (std::size_t i = 1; i < delays.size(); ++i) {
        if (!std::isfinite(delays[i])) throw Error("side state delay is not a number");
        if (delays[i] > delays[best]) best = i;
    }
    if (!std::isfinite(delays[0])) throw Error("side state delay is not a number");
    return best;
}

}  // namespace ileff::cells
