// ======================================================================
// test_grid.cpp  tests of index grids and their refinement
// ======================================================================
#include "cells/grid.h"
#include "cells/grid_file.h"

#include "kit/error.h"

#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace ileff::cells {
namespace {

using test::expect_error;

const double nan = std::numeric_limits<double>::quiet_NaN();

// Half the sign-off bound, seconds
const SplitLimit split_limit{0.025, 1e-12};

// ----------------------------------------------------------------------
// Grid shape
// ----------------------------------------------------------------------

TEST(GridCheck, GoodGrid) {
    EXPECT_NO_THROW(check_grid({{0.01, 0.1, 1.5}, {0.0005, 0.002}}, "good.lib"));
}

TEST(GridCheck, OnePointThrows) {
    expect_error([] { check_grid({{0.1}, {0.001, 0.002}}, "slew.lib"); }, {"slew.lib", "two points"});
    expect_error([] { check_grid({{0.1, 0.2}, {0.001}}, "load.lib"); }, {"load.lib", "two points"});
    expect_error([] { check_grid({{}, {0.001, 0.002}}, "empty.lib"); }, {"empty.lib"});
}

TEST(GridCheck, NonIncreasingAxisThrows) {
    expect_error([] { check_grid({{0.1, 0.1, 0.3}, {0.001, 0.002}}, "equal.lib"); }, {"equal.lib", "increasing"});
    expect_error([] { check_grid({{0.1, 0.3, 0.2}, {0.001, 0.002}}, "falling.lib"); }, {"falling.lib", "increasing"});
    expect_error([] { check_grid({{0.1, 0.2}, {0.002, 0.001}}, "load.lib"); }, {"load.lib", "increasing"});
}

TEST(GridCheck, ZeroOrNegativeThrows) {
    expect_error([] { check_grid({{0, 0.1}, {0.001, 0.002}}, "zero.lib"); }, {"zero.lib", "positive"});
    expect_error([] { check_grid({{-0.1, 0.1}, {0.001, 0.002}}, "negative.lib"); }, {"negative.lib", "positive"});
    expect_error([] { check_grid({{0.1, 0.2}, {0, 0.002}}, "load.lib"); }, {"load.lib", "positive"});
    expect_error([] { check_grid({{0.1, nan}, {0.001, 0.002}}, "nan.lib"); }, {"nan.lib"});
}

// ----------------------------------------------------------------------
// Grid file
// ----------------------------------------------------------------------

const std::filesystem::path grids_folder = std::filesystem::path(ILEFF_SOURCE_DIR) / "tests/cases/grids";

TEST(GridFile, ReadsBothAxes) {
    Grid grid = read_grid(grids_folder / "two_by_two.toml");
    EXPECT_EQ(grid.slew, (std::vector<double>{0.06, 0.1}));
    EXPECT_EQ(grid.load, (std::vector<double>{0.002, 0.004}));
}

TEST(GridFile, TextInTheSlewAxisThrows) {
    expect_error([] { read_grid(grids_folder / "text_slew.toml"); }, {"text_slew.toml", "'slew'", "list of numbers"});
}

// ----------------------------------------------------------------------
// Split
// ----------------------------------------------------------------------

using Parts = std::map<std::size_t, int>;

TEST(GridSplit, MarkedIntervalsOnly) {
    Grid grid{{0.1, 0.3, 0.9, 1.5}, {0.001, 0.005, 0.02}};
    Grid refined = split(grid, Parts{{0, 2}, {2, 2}}, Parts{{1, 2}});
    EXPECT_EQ(refined.slew, (std::vector<double>{0.1, 0.2, 0.3, 0.9, 1.2, 1.5}));
    EXPECT_EQ(refined.load, (std::vector<double>{0.001, 0.005, 0.0125, 0.02}));
}

TEST(GridSplit, NothingMarkedLeavesTheGrid) {
    Grid grid{{0.1, 0.3}, {0.001, 0.005}};
    Grid same = split(grid, Parts{}, Parts{});
    EXPECT_EQ(same.slew, grid.slew);
    EXPECT_EQ(same.load, grid.load);
}

TEST(GridSplit, IntervalFromTheLastPointThrows) {
    Grid grid{{0.1, 0.3, 0.9}, {0.001, 0.005}};
    expect_error([&] { split(grid, Parts{{2, 2}}, Parts{}); }, {"beyond"});
    expect_error([&] { split(grid, Parts{}, Parts{{1, 2}}); }, {"beyond"});
}

TEST(GridSplit, IntervalPastTheAxisThrows) {
    Grid grid{{0.1, 0.3, 0.9}, {0.001, 0.005}};
    expect_error([&] { split(grid, Parts{{5, 2}}, Parts{}); }, {"beyond"});
    expect_error([&] { split(grid, Parts{}, Parts{{7, 2}}); }, {"beyond"});
}

TEST(GridSplit, IntoEqualParts) {
    Grid grid{{0.1, 0.4, 1.0}, {0.001, 0.005}};
    Grid refined = split(grid, Parts{{0, 3}, {1, 2}}, Parts{{0, 4}});
    ASSERT_EQ(refined.slew.size(), 6u);
    EXPECT_DOUBLE_EQ(refined.slew[1], 0.2);
    EXPECT_DOUBLE_EQ(refined.slew[2], 0.3);
    EXPECT_DOUBLE_EQ(refined.slew[4], 0.7);
    ASSERT_EQ(refined.load.size(), 5u);
    EXPECT_DOUBLE_EQ(refined.load[1], 0.002);
    EXPECT_DOUBLE_EQ(refined.load[2], 0.003);
    EXPECT_DOUBLE_EQ(refined.load[3], 0.004);

    // Refused marks
    expect_error([&] { split(grid, Parts{{2, 2}}, Parts{}); }, {"beyond"});
    expect_error([&] { split(grid, Parts{{9, 2}}, Parts{}); }, {"beyond"});
    expect_error([&] { split(grid, Parts{{0, 0}}, Parts{}); }, {"part"});
}

// ----------------------------------------------------------------------
// Centre errors
// ----------------------------------------------------------------------

// In either corner order
TEST(GridMisses, CentreEstimateIsTheMeanOfTheCorners) {
    Grid grid{{1, 2}, {1, 2}};
    for (bool reversed : {false, true}) {
        TableValues values = [reversed](const Point& p) {
            if (p.slew == 1.5) return std::vector<double>{15};
            double corner = 10 + 2 * (p.slew - 1) * 2 + 2 * (p.load - 1) + (p.slew == 2 && p.load == 2 ? 4 : 0);
            return std::vector<double>{reversed ? 34 - corner : corner};
        };
        // Corners 10, 12, 14, 20 (or 24, 22, 20, 14): mean 14 or 20
        CentreError error = centre_error(grid, 0, 0, values, {0.025, 0.001}, {0.05, 0.002});
        double mean = reversed ? 20 : 14;
        EXPECT_NEAR(error.absolute, std::fabs(mean - 15), 1e-12);
        EXPECT_NEAR(error.fraction, std::fabs(mean - 15) / 15, 1e-12);
    }
}

TEST(GridMisses, RelativeError) {
    EXPECT_DOUBLE_EQ(relative_error(105, 100), 0.05);
    EXPECT_DOUBLE_EQ(relative_error(95, 100), 0.05);
    EXPECT_DOUBLE_EQ(relative_error(-105, -100), 0.05);
    EXPECT_DOUBLE_EQ(relative_error(0, 0), 0);
    EXPECT_TRUE(std::isinf(relative_error(1, 0)));
}

TEST(GridMisses, PastBothTermsSplits) {
    // 2.6% and 2.6 ps
    EXPECT_TRUE(misses(102.6e-12, 100e-12, split_limit));
    EXPECT_TRUE(misses(97.4e-12, 100e-12, split_limit));

    // 2.6% and 2 ps
    EXPECT_TRUE(misses(2e-12 / 0.026 + 2e-12, 2e-12 / 0.026, split_limit));
}

TEST(GridMisses, InsideTheFractionDoesNotSplit) {
    // 2.4% and 2 ps
    double simulated = 2e-12 / 0.024;
    EXPECT_FALSE(misses(simulated + 2e-12, simulated, split_limit));
    EXPECT_FALSE(misses(simulated - 2e-12, simulated, split_limit));
}

TEST(GridMisses, InsideTheAbsoluteTermDoesNotSplit) {
    // 10% and 0.5 ps
    EXPECT_FALSE(misses(5.5e-12, 5e-12, split_limit));
    EXPECT_FALSE(misses(4.5e-12, 5e-12, split_limit));
}

TEST(GridMisses, AtTheLimitDoesNotSplit) {
    // 2.95 ps off 118 ps is 2.5% exactly, also in binary
    ASSERT_EQ(std::fabs(120.95e-12 - 118e-12), 0.025 * 118e-12);
    EXPECT_FALSE(misses(120.95e-12, 118e-12, split_limit));

    // 1 ps off 2.2 ps is 1 ps exactly, also in binary
    ASSERT_EQ(std::fabs(1.2e-12 - 2.2e-12), 1e-12);
    EXPECT_FALSE(misses(1.2e-12, 2.2e-12, split_limit));
}

TEST(GridMisses, NotANumberThrows) {
    expect_error([] { misses(nan, 100e-12, split_limit); }, {"not a number"});
    expect_error([] { misses(100e-12, nan, split_limit); }, {"not a number"});
}

// Two table values (ps) on a 2x2 grid whose corners all differ. The second
// table bends far more at the centre than the first.
class GridCentreError : public ::testing::Test {
protected:
    Grid grid{{0.1, 0.3}, {0.01, 0.05}};
    SplitLimit limit{0.025, 1};
    SplitLimit bound{0.05, 2};

    // Corners give the estimates 13.25 and 28.75, the centre is 13.2 and 25
    std::map<Point, std::vector<double>> points{
        {{0.1, 0.01}, {10, 20}}, {{0.1, 0.05}, {12, 25}},   {{0.3, 0.01}, {14, 30}},
        {{0.3, 0.05}, {17, 40}}, {{0.2, 0.03}, {13.2, 25}},
    };

    TableValues values(bool swapped) const {
        return [this, swapped](const Point& point) {
            for (const auto& [at, table] : points) {
                if (!near(at, point)) continue;
                std::vector<double> out = table;
                if (swapped) std::swap(out[0], out[1]);
                return out;
            }
            ADD_FAILURE() << "no value at slew " << point.slew << ", load " << point.load;
            return std::vector<double>{0, 0};
        };
    }

    // Points match to a part in 1e9, because midpoints carry rounding
    static bool near(const Point& first, const Point& second) {
        return std::fabs(first.slew - second.slew) <= 1e-9 * std::fabs(first.slew) &&
               std::fabs(first.load - second.load) <= 1e-9 * std::fabs(first.load);
    }
};

TEST_F(GridCentreError, WorstTableLast) {
    CentreError error = centre_error(grid, 0, 0, values(false), limit, bound);
    EXPECT_NEAR(error.fraction, 3.75 / 25, 1e-12);
    EXPECT_NEAR(error.absolute, 3.75, 1e-12);
    EXPECT_TRUE(error.split);
    EXPECT_TRUE(error.bound);
    EXPECT_TRUE(near(error.centre, {0.2, 0.03})) << error.centre.slew << ", " << error.centre.load;
}

TEST_F(GridCentreError, WorstTableFirst) {
    CentreError error = centre_error(grid, 0, 0, values(true), limit, bound);
    EXPECT_NEAR(error.fraction, 3.75 / 25, 1e-12);
    EXPECT_NEAR(error.absolute, 3.75, 1e-12);
    EXPECT_TRUE(error.split);
    EXPECT_TRUE(error.bound);
}

TEST_F(GridCentreError, SplitInsideTheBound) {
    // Second table at the centre: 27.5 is 1.25 off 28.75, 4.5%
    points[{0.2, 0.03}] = {13.2, 27.5};
    for (bool swapped : {false, true}) {
        CentreError error = centre_error(grid, 0, 0, values(swapped), limit, bound);
        EXPECT_NEAR(error.absolute, 1.25, 1e-12) << swapped;
        EXPECT_NEAR(error.fraction, 1.25 / 27.5, 1e-12) << swapped;
        EXPECT_TRUE(error.split) << swapped;
        EXPECT_FALSE(error.bound) << swapped;
    }
}

TEST_F(GridCentreError, InsideTheLimit) {
    // Second table at the centre: 28.0 is 0.75 off 28.75, 2.7% but under 1 ps
    points[{0.2, 0.03}] = {13.2, 28};
    for (bool swapped : {false, true}) {
        CentreError error = centre_error(grid, 0, 0, values(swapped), limit, bound);
        EXPECT_NEAR(error.absolute, 0.75, 1e-12) << swapped;
        EXPECT_FALSE(error.split) << swapped;
        EXPECT_FALSE(error.bound) << swapped;
    }
}

TEST_F(GridCentreError, CountMismatchThrows) {
    auto uneven = [](const Point& point) {
        return near(point, {0.2, 0.03}) ? std::vector<double>{1} : std::vector<double>{1, 2};
    };
    expect_error([&] { centre_error(grid, 0, 0, uneven, limit, bound); }, {"count"});
}

// ----------------------------------------------------------------------
// Refinement passes
// ----------------------------------------------------------------------

// Delay-like tables in ns over slew (ns) and load (pF)
TableValues plane() {
    return [](const Point& point) { return std::vector<double>{0.02 + 0.3 * point.slew + 4.0 * point.load}; };
}

TableValues curved() {
    return [](const Point& point) { return std::vector<double>{1 / point.slew + point.load * point.load}; };
}

const SplitLimit ns_limit{0.025, 0.001};
const SplitLimit ns_bound{0.05, 0.002};

bool same_grid(const Grid& first, const Grid& second) {
    return first.slew == second.slew && first.load == second.load;
}

TEST(Refinement, PlaneFinishesAfterOnePass) {
    Grid start{{0.1, 0.5, 1.5}, {0.001, 0.01, 0.1}};
    Refinement refinement(start, 3, ns_limit, ns_bound);

    // Points, centres, outer midpoints
    EXPECT_EQ(refinement.needed().size(), 9u + 4u + 8u);

    // One pass, nothing missed
    EXPECT_EQ(refinement.finish_pass(plane()), 0u);
    EXPECT_TRUE(refinement.done());
    EXPECT_EQ(refinement.passes(), 1);
    EXPECT_EQ(refinement.centres_judged(), 4u + 8u);
    EXPECT_TRUE(same_grid(refinement.grid(), start));
    EXPECT_TRUE(refinement.needed().empty());
}

// Grid points, centres, outer midpoints
std::set<Point> wanted(const Grid& grid) {
    std::set<Point> out;
    for (const auto& point : grid.points()) out.insert(point);
    for (std::size_t i = 0; i < grid.slew_intervals(); ++i)
        for (std::size_t j = 0; j < grid.load_intervals(); ++j) out.insert(grid.midpoint(i, j));
    for (std::size_t i = 0; i < grid.slew_intervals(); ++i)
        for (double load : {grid.load.front(), grid.load.back()})
            out.insert({(grid.slew[i] + grid.slew[i + 1]) / 2, load});
    for (std::size_t j = 0; j < grid.load_intervals(); ++j)
        for (double slew : {grid.slew.front(), grid.slew.back()})
            out.insert({slew, (grid.load[j] + grid.load[j + 1]) / 2});
    return out;
}

bool holds(const Grid& grid, const Grid& coarser) {
    auto within = [](const std::vector<double>& axis, const std::vector<double>& part) {
        return std::includes(axis.begin(), axis.end(), part.begin(), part.end());
    };
    return within(grid.slew, coarser.slew) && within(grid.load, coarser.load);
}

TEST(Refinement, CurvedSplitsTwiceAndStopsAfterThreePasses) {
    Grid start{{0.5, 1, 2}, {0.1, 0.5, 1}};
    Refinement refinement(start, 10, ns_limit, ns_bound);

    // Pass 1 on 3x3 points, 2x2 centres and 8 outer midpoints. The estimates
    // of all four centres are 12% to 17% above 1/slew + load^2. Along slew
    // the midpoints at 0.75 and 1.5 are 0.167 and 0.083 high, so all four
    // miss. Along load the midpoints at 0.3 and 0.75 are 0.04 and 0.0625
    // high: 1.9% and 2.4% on the slew 0.5 line, which pass, and 6.8% and
    // 5.9% on the slew 2 line, which miss. Ten checks miss in all.
    auto first = refinement.needed();
    EXPECT_EQ(first.size(), 9u + 4u + 8u);
    std::set<Point> sampled(first.begin(), first.end());
    EXPECT_EQ(refinement.finish_pass(curved()), 10u);
    EXPECT_FALSE(refinement.done());
    EXPECT_EQ(refinement.passes(), 1);
    Grid after_first = refinement.grid();
    EXPECT_TRUE(holds(after_first, start));
    EXPECT_GT(after_first.slew.size(), start.slew.size());
    EXPECT_GT(after_first.load.size(), start.load.size());

    // Pass 2: new points only
    auto second = refinement.needed();
    std::size_t fresh = 0;
    for (const auto& point : wanted(after_first)) fresh += sampled.count(point) ? 0 : 1;
    EXPECT_EQ(second.size(), fresh);
    for (const auto& point : second)
        EXPECT_EQ(sampled.count(point), 0u) << "slew " << point.slew << ", load " << point.load;
    EXPECT_GT(refinement.finish_pass(curved()), 0u);
    EXPECT_FALSE(refinement.done());
    EXPECT_EQ(refinement.passes(), 2);
    Grid after_second = refinement.grid();
    EXPECT_TRUE(holds(after_second, after_first));
    EXPECT_GT(after_second.slew.size() * after_second.load.size(), after_first.slew.size() * after_first.load.size());

    // Pass 3: all centres inside
    EXPECT_FALSE(refinement.needed().empty());
    EXPECT_EQ(refinement.finish_pass(curved()), 0u);
    EXPECT_TRUE(refinement.done());
    EXPECT_EQ(refinement.passes(), 3);
    EXPECT_TRUE(refinement.needed().empty());
    EXPECT_TRUE(same_grid(refinement.grid(), after_second));

    // No pass after the last
    expect_error([&] { refinement.finish_pass(curved()); }, {"after the last"});
}

TEST(Refinement, MaxPassesOneStopsAfterOnePass) {
    Grid start{{0.5, 1, 2}, {0.1, 0.5, 1}};
    Refinement refinement(start, 1, ns_limit, ns_bound);

    EXPECT_EQ(refinement.needed().size(), 9u + 4u + 8u);
    EXPECT_EQ(refinement.finish_pass(curved()), 10u);
    EXPECT_TRUE(refinement.done());
    EXPECT_EQ(refinement.passes(), 1);
    EXPECT_TRUE(same_grid(refinement.grid(), start));
    EXPECT_TRUE(refinement.needed().empty());

    // Final checks
    auto final = refinement.final_centres(curved());
    EXPECT_EQ(final.misses, 10u);
    EXPECT_TRUE(final.first_past_bound.bound);

    // No pass after the last
    expect_error([&] { refinement.finish_pass(curved()); }, {"after the last"});
}

TEST(Refinement, BadStartThrows) {
    expect_error([] { Refinement({{0.5}, {0.1, 0.5}}, 3, ns_limit, ns_bound); }, {"refinement"});
    expect_error([] { Refinement({{0.5, 1}, {0.1, 0.5}}, 0, ns_limit, ns_bound); }, {"pass"});
}

// ----------------------------------------------------------------------
// Slowest side state
// ----------------------------------------------------------------------

TEST(Slowest, LargerOfTwoInBothOrders) {
    EXPECT_EQ(slowest({1, 2}), 1u);
    EXPECT_EQ(slowest({2, 1}), 0u);
}

TEST(Slowest, LargestInTheMiddle) {
    EXPECT_EQ(slowest({1e-10, 3e-10, 2e-10}), 1u);
}

TEST(Slowest, TieKeepsTheFirst) {
    EXPECT_EQ(slowest({2, 2}), 0u);
}

TEST(Slowest, EmptyThrows) {
    expect_error([] { slowest({}); }, {"slowest"});
}

TEST(Slowest, NotANumberThrows) {
    expect_error([] { slowest({nan, 1}); }, {"not a number"});
    expect_error([] { slowest({1, nan}); }, {"not a number"});
    expect_error([] { slowest({1, nan, 2}); }, {"not a number"});
    expect_error([] { slowest({nan}); }, {"not a number"});
}

// ----------------------------------------------------------------------
// Outer lines and point limits
// ----------------------------------------------------------------------

// A bump along slew on the smallest-load line alone, zero at every grid slew:
// every centre and the other outer lines are exact, the two midpoints on that
// line are not
TableValues bump_on_first_load() {
    return [](const Point& point) {
        double bump = point.load == 0.1 ? -10 * (point.slew - 0.5) * (point.slew - 1) * (point.slew - 2) : 0;
        return std::vector<double>{1 + point.slew + bump};
    };
}

TEST(Refinement, OuterLineMissCutsItsOwnAxis) {
    Grid start{{0.5, 1, 2}, {0.1, 0.5, 1}};
    Refinement refinement(start, 3, ns_limit, ns_bound);
    EXPECT_EQ(refinement.finish_pass(bump_on_first_load()), 2u);
    EXPECT_FALSE(refinement.done());
    EXPECT_EQ(refinement.grid().load, start.load);
    EXPECT_GT(refinement.grid().slew.size(), start.slew.size());
}

TEST(Refinement, AxesStayWithinTheirPointLimit) {
    Grid start{{0.5, 1, 2}, {0.1, 0.5, 1}};
    Refinement refinement(start, 3, ns_limit, ns_bound, 4);
    refinement.finish_pass(curved());
    EXPECT_LE(refinement.grid().slew.size(), 4u);
    EXPECT_LE(refinement.grid().load.size(), 4u);
    EXPECT_TRUE(holds(refinement.grid(), start));

    // No room ends the refinement
    Refinement full(start, 3, ns_limit, ns_bound, 3);
    EXPECT_GT(full.finish_pass(curved()), 0u);
    EXPECT_TRUE(full.done());
    EXPECT_TRUE(same_grid(full.grid(), start));
}

TEST(Refinement, StartLargerThanThePointLimitThrows) {
    expect_error([] { Refinement({{0.5, 1, 2}, {0.1, 0.5}}, 3, ns_limit, ns_bound, 2); }, {"points allowed"});
}

TEST(Checks, CentresAndOuterLineMidpoints) {
    Grid grid{{0.5, 1, 2}, {0.1, 0.5, 1}};
    auto all = checks(grid);
    ASSERT_EQ(all.size(), 4u + 8u);
    std::size_t centres = 0, along_slew = 0, along_load = 0;
    for (const auto& check : all) {
        if (check.slew_interval >= 0 && check.load_interval >= 0) {
            ++centres;
            EXPECT_EQ(check.ends.size(), 4u);
        } else if (check.slew_interval >= 0) {
            ++along_slew;
            EXPECT_EQ(check.ends.size(), 2u);
            EXPECT_TRUE(check.middle.load == 0.1 || check.middle.load == 1);
        } else {
            ++along_load;
            EXPECT_EQ(check.ends.size(), 2u);
            EXPECT_TRUE(check.middle.slew == 0.5 || check.middle.slew == 2);
        }
    }
    EXPECT_EQ(centres, 4u);
    EXPECT_EQ(along_slew, 4u);
    EXPECT_EQ(along_load, 4u);
}

// ----------------------------------------------------------------------
// Cuts within the point limit
// ----------------------------------------------------------------------

using Excess = std::map<std::size_t, double>;

TEST(CapParts, FurthestPastTheLimitCutFirst) {
    // Room for one cut
    Parts parts{{0, 2}, {1, 2}};
    cap_parts(parts, Excess{{0, 1.5}, {1, 3.0}}, 3, 4);
    EXPECT_EQ(parts, (Parts{{1, 2}}));

    // Excess swapped
    parts = {{0, 2}, {1, 2}};
    cap_parts(parts, Excess{{0, 3.0}, {1, 1.5}}, 3, 4);
    EXPECT_EQ(parts, (Parts{{0, 2}}));
}

TEST(CapParts, RoomLeftGoesToTheNextInterval) {
    // Room for three points: the worse interval takes all its cuts, the
    // other keeps one
    Parts parts{{0, 4}, {1, 3}};
    cap_parts(parts, Excess{{0, 2.0}, {1, 5.0}}, 3, 6);
    EXPECT_EQ(parts, (Parts{{0, 2}, {1, 3}}));

    // Intervals swapped
    parts = {{0, 3}, {1, 4}};
    cap_parts(parts, Excess{{0, 5.0}, {1, 2.0}}, 3, 6);
    EXPECT_EQ(parts, (Parts{{0, 3}, {1, 2}}));
}

TEST(CapParts, RoomForEveryCutKeepsThemAll) {
    Parts parts{{0, 2}, {2, 3}};
    cap_parts(parts, Excess{{0, 1.2}, {2, 4.0}}, 4, 7);
    EXPECT_EQ(parts, (Parts{{0, 2}, {2, 3}}));

    // One point short
    parts = {{0, 2}, {2, 3}};
    cap_parts(parts, Excess{{0, 1.2}, {2, 4.0}}, 4, 6);
    EXPECT_EQ(parts, (Parts{{2, 3}}));
}

TEST(CapParts, NoRoomDropsEveryCut) {
    Parts parts{{0, 2}, {1, 4}};
    cap_parts(parts, Excess{{0, 1.2}, {1, 4.0}}, 5, 5);
    EXPECT_TRUE(parts.empty());
}

TEST(CapParts, TieGoesToTheLowerInterval) {
    Parts parts{{0, 2}, {1, 2}, {2, 2}};
    cap_parts(parts, Excess{{0, 1.1}, {1, 2.5}, {2, 2.5}}, 4, 5);
    EXPECT_EQ(parts, (Parts{{1, 2}}));
}

// ----------------------------------------------------------------------
// Checks of the final grid
// ----------------------------------------------------------------------

// One table (ps) on a 3x2 grid: a plane with corners 135, 160, 145, 170,
// 155 and 180, exact between its points but for the bumps added
class FinalCentres : public ::testing::Test {
protected:
    Grid grid{{1, 2, 3}, {1, 2}};
    double scale = 1;
    std::map<Point, double> bumps;

    TableValues values() const {
        return [this](const Point& point) {
            auto found = bumps.find(point);
            double bump = found == bumps.end() ? 0 : found->second;
            return std::vector<double>{scale * (100 + 10 * point.slew + 25 * point.load) + bump};
        };
    }

    Refinement::Final judge() const {
        return Refinement(grid, 1, {0.025, 1}, {0.05, 2}).final_centres(values());
    }
};

TEST_F(FinalCentres, WorstInTheFirstCell) {
    // 7 ps over 159.5 ps against 5 ps over 167.5 ps
    bumps = {{{1.5, 1.5}, 7}, {{2.5, 1.5}, 5}};
    auto final = judge();
    EXPECT_EQ(final.worst.centre.slew, 1.5);
    EXPECT_EQ(final.worst.centre.load, 1.5);
    EXPECT_NEAR(final.worst.absolute, 7, 1e-12);
    EXPECT_NEAR(final.worst.fraction, 7 / 159.5, 1e-12);
    EXPECT_NEAR(final.worst.share, 7 / 159.5 / 0.025, 1e-12);
    EXPECT_EQ(final.misses, 2u);
    EXPECT_FALSE(final.first_past_bound.bound);
}

TEST_F(FinalCentres, WorstInTheLastCell) {
    // 5 ps over 157.5 ps against 7 ps over 169.5 ps
    bumps = {{{1.5, 1.5}, 5}, {{2.5, 1.5}, 7}};
    auto final = judge();
    EXPECT_EQ(final.worst.centre.slew, 2.5);
    EXPECT_EQ(final.worst.centre.load, 1.5);
    EXPECT_NEAR(final.worst.absolute, 7, 1e-12);
    EXPECT_NEAR(final.worst.fraction, 7 / 169.5, 1e-12);
    EXPECT_EQ(final.misses, 2u);
    EXPECT_FALSE(final.first_past_bound.bound);
}

TEST_F(FinalCentres, MissesCountCentresAndOuterLines) {
    // Past the split limit: 5 ps at a centre, 6 ps at a midpoint on the
    // largest load. Inside it: 0.9 ps, and 3 ps over 170.5 ps
    bumps = {{{1.5, 1.5}, 5}, {{2.5, 2}, 6}, {{1, 1.5}, -0.9}, {{3, 1.5}, 3}};
    auto final = judge();
    EXPECT_EQ(final.misses, 2u);
    EXPECT_EQ(final.worst.centre.slew, 2.5);
    EXPECT_EQ(final.worst.centre.load, 2);
    EXPECT_NEAR(final.worst.absolute, 6, 1e-12);

    // Plane alone
    bumps.clear();
    EXPECT_EQ(judge().misses, 0u);
}

TEST_F(FinalCentres, BoundByFraction) {
    // 8 ps over 160.5 ps is 4.98%, 8.1 ps over 160.6 ps is 5.04%
    bumps = {{{1.5, 1.5}, 8}};
    auto under = judge();
    EXPECT_EQ(under.misses, 1u);
    EXPECT_FALSE(under.first_past_bound.bound);

    // Just past 5%
    bumps = {{{1.5, 1.5}, 8.1}};
    auto past = judge();
    EXPECT_TRUE(past.first_past_bound.bound);
    EXPECT_EQ(past.first_past_bound.centre.slew, 1.5);
    EXPECT_EQ(past.first_past_bound.centre.load, 1.5);
    EXPECT_NEAR(past.first_past_bound.absolute, 8.1, 1e-12);
}

TEST_F(FinalCentres, BoundByAbsoluteError) {
    // A plane near 1.5 ps: 1.99 ps off is over 50% but under 2 ps
    scale = 0.01;
    bumps = {{{1.5, 1.5}, 1.99}};
    auto under = judge();
    EXPECT_EQ(under.misses, 1u);
    EXPECT_FALSE(under.first_past_bound.bound);

    // Just past 2 ps
    bumps = {{{1.5, 1.5}, 2.01}};
    auto past = judge();
    EXPECT_TRUE(past.first_past_bound.bound);
    EXPECT_NEAR(past.first_past_bound.absolute, 2.01, 1e-12);
}

TEST_F(FinalCentres, FirstPastTheBoundNotTheWorst) {
    bumps = {{{1.5, 1.5}, 9}, {{2.5, 1.5}, 12}};
    auto both = judge();
    EXPECT_TRUE(both.first_past_bound.bound);
    EXPECT_EQ(both.first_past_bound.centre.slew, 1.5);
    EXPECT_EQ(both.worst.centre.slew, 2.5);

    // Cell under bound passed over
    bumps = {{{1.5, 1.5}, 5}, {{2.5, 1.5}, 9}};
    auto last = judge();
    EXPECT_TRUE(last.first_past_bound.bound);
    EXPECT_EQ(last.first_past_bound.centre.slew, 2.5);
    EXPECT_NEAR(last.first_past_bound.absolute, 9, 1e-12);
}

// ----------------------------------------------------------------------
// Predicted interval error
// ----------------------------------------------------------------------

const SplitLimit ps_limit{0.025, 1};

TEST(IntervalExcess, InnerIntervalTakesTheLeftBend) {
    // Second differences -10 over points 0 to 2 and 2 over points 1 to 3.
    // A bend of 10 puts the midpoint 1.25 ps off, against 2.5% of 120 ps.
    std::vector<double> axis{1, 2, 3, 4}, values{100, 120, 130, 142};
    EXPECT_NEAR(interval_excess(axis, values, 1, ps_limit), 1.25 / 3, 1e-12);

    // End intervals, own triple only
    EXPECT_NEAR(interval_excess(axis, values, 0, ps_limit), 1.25 / 2.5, 1e-12);
    EXPECT_NEAR(interval_excess(axis, values, 2, ps_limit), 0.25 / 3.25, 1e-12);
}

TEST(IntervalExcess, InnerIntervalTakesTheRightBend) {
    // Second differences 4 over points 0 to 2 and -16 over points 1 to 3.
    // A bend of 16 puts the midpoint 2 ps off, against 2.5% of 110 ps.
    std::vector<double> axis{1, 2, 3, 4}, values{100, 110, 124, 122};
    EXPECT_NEAR(interval_excess(axis, values, 1, ps_limit), 2 / 2.75, 1e-12);

    // End intervals
    EXPECT_NEAR(interval_excess(axis, values, 0, ps_limit), 0.5 / 2.5, 1e-12);
    EXPECT_NEAR(interval_excess(axis, values, 2, ps_limit), 2 / 3.05, 1e-12);
}

// Delays of 0.5, 1 and 2.5 ps bend by 1 ps: each midpoint is 0.125 ps off,
// which is 25% and 12.5% of the smaller end but under 1 ps
TEST(IntervalExcess, NearZeroDelayUnderOnePicosecondStaysUnderTheLimit) {
    std::vector<double> axis{1, 2, 3};
    EXPECT_NEAR(interval_excess(axis, {0.5e-12, 1e-12, 2.5e-12}, 0, split_limit), 0.125, 1e-9);
    EXPECT_NEAR(interval_excess(axis, {0.5e-12, 1e-12, 2.5e-12}, 1, split_limit), 0.125, 1e-9);

    // 8.4 times larger: 1.05 ps off, just past 1 ps
    EXPECT_NEAR(interval_excess(axis, {4.2e-12, 8.4e-12, 21e-12}, 0, split_limit), 1.05, 1e-9);
}

// ----------------------------------------------------------------------
// Settling time
// ----------------------------------------------------------------------

TEST(SettleAtLoad, StraightBetweenTheEndLoads) {
    // 5 ns at 0.002 pF rising to 45 ns at 0.01 pF
    EXPECT_NEAR(settle_at_load(0.002, 0.01, 5e-9, 45e-9, 0.004), 15e-9, 1e-18);
    EXPECT_NEAR(settle_at_load(0.002, 0.01, 5e-9, 45e-9, 0.009), 40e-9, 1e-18);
    EXPECT_NEAR(settle_at_load(0.002, 0.01, 45e-9, 5e-9, 0.004), 35e-9, 1e-18);
    EXPECT_NEAR(settle_at_load(0.002, 0.01, 45e-9, 5e-9, 0.009), 10e-9, 1e-18);
}

TEST(SettleAtLoad, EndLoadsGiveTheirOwnTimes) {
    EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 5e-9, 45e-9, 0.002), 5e-9);
    EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 5e-9, 45e-9, 0.01), 45e-9);
    EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 45e-9, 5e-9, 0.002), 45e-9);
    EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 45e-9, 5e-9, 0.01), 5e-9);
}

TEST(SettleAtLoad, HeldBeyondTheEndLoads) {
    for (double below : {0.0019, 0.0005}) {
        EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 5e-9, 45e-9, below), 5e-9) << below;
        EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 45e-9, 5e-9, below), 45e-9) << below;
    }
    for (double past : {0.0101, 0.05}) {
        EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 5e-9, 45e-9, past), 45e-9) << past;
        EXPECT_DOUBLE_EQ(settle_at_load(0.002, 0.01, 45e-9, 5e-9, past), 5e-9) << past;
    }
}

TEST(SettleAtLoad, EndLoadsNotIncreasingThrow) {
    expect_error([] { settle_at_load(0.004, 0.004, 5e-9, 45e-9, 0.004); }, {"largest load"});
    expect_error([] { settle_at_load(0.01, 0.002, 5e-9, 45e-9, 0.004); }, {"largest load"});
}

TEST(SettleAtLoad, LoadNotANumberThrows) {
    expect_error([] { settle_at_load(0.002, 0.01, 5e-9, 45e-9, std::numeric_limits<double>::quiet_NaN()); },
                 {"not a number"});
}

// ----------------------------------------------------------------------
// Cell around a point
// ----------------------------------------------------------------------

const std::vector<double> load_axis{0.001, 0.004, 0.01, 0.03};

TEST(Bracket, IntervalHoldingAValue) {
    EXPECT_EQ(bracket(load_axis, 0.002), 0u);
    EXPECT_EQ(bracket(load_axis, 0.007), 1u);
    EXPECT_EQ(bracket(load_axis, 0.02), 2u);
}

TEST(Bracket, GridPointOpensTheIntervalAbove) {
    EXPECT_EQ(bracket(load_axis, 0.001), 0u);
    EXPECT_EQ(bracket(load_axis, 0.004), 1u);
    EXPECT_EQ(bracket(load_axis, 0.01), 2u);

    // Last point, last interval
    EXPECT_EQ(bracket(load_axis, 0.03), 2u);
}

TEST(Bracket, OffTheAxisTakesTheEndInterval) {
    EXPECT_EQ(bracket(load_axis, 0.0005), 0u);
    EXPECT_EQ(bracket(load_axis, 0.05), 2u);
}

TEST(Bracket, TwoPointAxisHasOneInterval) {
    for (double value : {0.05, 0.2, 0.4})
        EXPECT_EQ(bracket({0.1, 0.3}, value), 0u) << value;
}

TEST(Bracket, OnePointThrows) {
    expect_error([] { bracket({0.1}, 0.1); }, {"two points"});
}

TEST(Bracket, NotANumberThrows) {
    expect_error([] { bracket({0.1, 0.2}, std::numeric_limits<double>::quiet_NaN()); }, {"not a number"});
}

// Output slews (ps) on a 3x4 grid, all different, each cell with its own
// smallest corner
//
//               load 0.001  0.004  0.01   0.03
//   slew 0.1           10     20     30     11
//   slew 0.3           31     32     33     34
//   slew 0.9           12     35     21     13
//
// Smallest by cell: 10, 20 and 11 on the first slew interval, 12, 21 and 13
// on the second
class SmallestAround : public ::testing::Test {
protected:
    Grid grid{{0.1, 0.3, 0.9}, {0.001, 0.004, 0.01, 0.03}};
    std::vector<std::vector<double>> slews{{10, 20, 30, 11}, {31, 32, 33, 34}, {12, 35, 21, 13}};

    double at(double slew, double load) const {
        return smallest_around(grid, {slew, load}, [this](const Point& corner) {
            auto i = static_cast<std::size_t>(std::find(grid.slew.begin(), grid.slew.end(), corner.slew) -
                                              grid.slew.begin());
            auto j = static_cast<std::size_t>(std::find(grid.load.begin(), grid.load.end(), corner.load) -
                                              grid.load.begin());
            if (i == grid.slew.size() || j == grid.load.size()) {
                ADD_FAILURE() << "not a grid point: slew " << corner.slew << ", load " << corner.load;
                return nan;
            }
            return slews[i][j];
        });
    }
};

TEST_F(SmallestAround, FirstIntervalOfBothAxes) {
    EXPECT_EQ(at(0.2, 0.002), 10);
}

TEST_F(SmallestAround, MiddleLoadInterval) {
    EXPECT_EQ(at(0.2, 0.007), 20);
    EXPECT_EQ(at(0.5, 0.007), 21);
}

TEST_F(SmallestAround, LastIntervals) {
    EXPECT_EQ(at(0.2, 0.02), 11);
    EXPECT_EQ(at(0.5, 0.002), 12);
    EXPECT_EQ(at(0.5, 0.02), 13);
}

TEST_F(SmallestAround, OffTheGridTakesTheEndCells) {
    EXPECT_EQ(at(0.05, 0.0005), 10);
    EXPECT_EQ(at(0.05, 0.05), 11);
    EXPECT_EQ(at(1.2, 0.0005), 12);
    EXPECT_EQ(at(1.2, 0.05), 13);

    // Off one axis only
    EXPECT_EQ(at(0.05, 0.007), 20);
    EXPECT_EQ(at(1.2, 0.007), 21);
}

// Inner line: cell above it
TEST_F(SmallestAround, OnAnInnerGridLine) {
    EXPECT_EQ(at(0.3, 0.007), 21);
    EXPECT_EQ(at(0.2, 0.004), 20);
    EXPECT_EQ(at(0.2, 0.01), 11);
}

TEST_F(SmallestAround, OnTheGridCorners) {
    EXPECT_EQ(at(0.1, 0.001), 10);
    EXPECT_EQ(at(0.9, 0.03), 13);
}

}  // namespace
}  // namespace ileff::cells
