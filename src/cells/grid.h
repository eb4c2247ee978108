// ======================================================================
// grid.h  index grids and their refinement
// ======================================================================
#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace ileff::cells {

// Index point in library units
struct Point {
    double slew = 0, load = 0;
    bool operator<(const Point& other) const { return slew < other.slew || (slew == other.slew && load < other.load); }
    bool operator==(const Point& other) const { return slew == other.slew && load == other.load; }
};

struct Grid {
    std::vector<double> slew, load;  // strictly increasing

    std::vector<Point> points() const;
    Point midpoint(std::size_t slew_interval, std::size_t load_interval) const;
    std::size_t slew_intervals() const { return slew.size() - 1; }
    std::size_t load_intervals() const { return load.size() - 1; }
};

// Throws unless both axes hold at least two strictly increasing positive values
void check_grid(const Grid& grid, const char* origin);

// Error limit; the default fraction is half the 5% sign-off bound
struct SplitLimit {
    double fraction = 0.025;
    double absolute = 0;  // in the table's unit (1 ps in library time units)
};

// A point misses when it is off its estimate by more than both the fraction
// of the simulated value and the absolute limit
bool misses(double estimate, double simulated, const SplitLimit& limit);
double relative_error(double estimate, double simulated);

// Cut marked intervals evenly
Grid split(const Grid& grid, const std::map<std::size_t, int>& slew_parts,
           const std::map<std::size_t, int>& load_parts);

// Midpoint error of linear interpolation on one interval, predicted from the
// second divided difference over it and a neighbouring point (the larger of
// the two where both exist), as a multiple of the split limit (1 is at the
// limit). Negative when the axis has fewer than three points.
double interval_excess(const std::vector<double>& axis, const std::vector<double>& values, std::size_t interval,
                       const SplitLimit& limit);

// A point between grid points, with the grid points whose mean is its
// interpolated estimate: the four corners of a cell for its centre, or the
// two ends of an interval on an outer grid line for its midpoint
struct Check {
    Point middle;
    std::vector<Point> ends;
    int slew_interval = -1;  // the interval it cuts, or -1 on a grid line of that axis
    int load_interval = -1;
};

// Cell centres and outer-line midpoints
std::vector<Check> checks(const Grid& grid);

// Error of a check against its estimate, over every table value at once;
// fraction and absolute belong to the worst table
struct CentreError {
    double fraction = 0, absolute = 0;
    double share = 0;    // worst error as a share of the split limit in its nearer term
    bool split = false;  // past the split limit
    bool bound = false;  // past the sign-off bound
    Point centre;
    std::size_t table = 0;  // index of the worst table value
};

// All table values, fixed order
using TableValues = std::function<std::vector<double>(const Point&)>;

CentreError check_error(const Check& check, const TableValues& values, const SplitLimit& limit,
                        const SplitLimit& bound);
CentreError centre_error(const Grid& grid, std::size_t slew_interval, std::size_t load_interval,
                         const TableValues& values, const SplitLimit& limit, const SplitLimit& bound);

// Passes of grid refinement. Each pass simulates needed(); finish_pass then
// judges the checks not judged before. For a centre that misses, each axis
// whose interval is predicted to miss along it is cut into enough parts for
// its predicted error to fall under the limit (at most four a pass); when
// neither axis is predicted to miss, both are halved. An outer-line midpoint
// that misses cuts its own interval by its measured error. No axis grows
// past max_points; the intervals furthest past the limit are cut first.
// Passes end when nothing misses, nothing can be cut, or after max_passes.
class Refinement {
public:
    static constexpr std::size_t default_max_points = 25;

    Refinement(Grid start, int max_passes, SplitLimit limit, SplitLimit bound,
               std::size_t max_points = default_max_points);

    std::vector<Point> needed() const;
    std::size_t finish_pass(const TableValues& values);  // checks that missed

    const Grid& grid() const { return grid_; }
    const Grid& sampled_grid() const { return sampled_grid_; }  // every point of it simulated; empty before pass 1
    int passes() const { return passes_; }
    int max_passes() const { return max_passes_; }
    bool done() const { return done_; }
    std::size_t centres_judged() const { return judged_.size(); }

    // Checks of the final grid: misses past the split limit, the worst error,
    // and the first check past the sign-off bound (bound set) if any
    struct Final {
        std::size_t misses = 0;
        CentreError worst;
        CentreError first_past_bound;
    };
    Final final_centres(const TableValues& values) const;

private:
    Grid grid_;
    Grid sampled_grid_;
    int max_passes_;
    SplitLimit limit_, bound_;
    std::size_t max_points_;
    int passes_ = 0;
    bool done_ = false;
    std::set<Point> sampled_;
    std::map<Point, bool> judged_;
};

// Settling time at a load: straight between the smallest and largest load
// of the grid, and held at its end values beyond them
double settle_at_load(double low_load, double high_load, double settle_low, double settle_high, double load);

// Interval of an axis that holds a value; below the axis the first, past it the last
std::size_t bracket(const std::vector<double>& axis, double value);

// Smallest of the cell's corners
double smallest_around(const Grid& grid, const Point& point, const std::function<double(const Point&)>& value);

// Keeps an axis within max_points: the intervals furthest past the limit
// (by excess) keep their cuts, ties going to the lower interval
void cap_parts(std::map<std::size_t, int>& parts, const std::map<std::size_t, double>& excess, std::size_t points,
               std::size_t max_points);

// Picks the index of the largest value; ties keep the first. Throws on an empty list
std::size_t slowest(const std::vector<double>& delays);

}  // namespace ileff::cells
