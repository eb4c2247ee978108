// ======================================================================
// characterise.h  combinational cell characterisation
// ======================================================================
#pragma once

#include <filesystem>
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "cells/grid.h"
#include "kit/kit.h"
#include "liberty/library.h"

namespace ileff::cells {

struct Options {
    std::filesystem::path decks;  // deck templates
    std::filesystem::path runs;   // run folders
    int jobs = 0;                 // 0: every core
    int max_passes = 3;
    std::optional<Grid> grid;  // starting grid of every cell instead of the kit's index
    std::ostream* progress = nullptr;
};

struct CellSummary {
    std::string name;
    int arcs = 0, states = 0, passes = 0, processes = 0, transients = 0;
    std::size_t slew_points = 0, load_points = 0;
    std::size_t checks = 0;        // centres and outer-line midpoints simulated and judged
    std::size_t check_misses = 0;  // checks of the final grid past the split limit
    double worst_check_pct = 0;    // worst check error of the final grid
    double worst_check_ps = 0;
    double worst_check_share = 0;  // the same as a share of the split limit
    bool written = true;
    std::string left_out;  // reason when not written
};

struct Characterisation {
    liberty::Library library;
    std::vector<CellSummary> cells;
    int processes = 0, transients = 0;
    int max_passes = 3;
    bool grid_given = false;      // every cell started from Options::grid
    std::string ngspice_version;  // for the report, set by the caller
};

// Characterises the cells (short names) at each corner, all runs sharing
// the workers. A failed ngspice run throws, naming its folder; nothing
// stands in for it.
std::vector<Characterisation> characterise(const Kit& kit, const std::vector<const Corner*>& corners,
                                           const std::vector<std::string>& cells, const Options& options);
Characterisation characterise(const Kit& kit, const Corner& corner, const std::vector<std::string>& cells,
                              const Options& options);

// Library and file name
std::string library_name(const Kit& kit, const Corner& corner);

}  // namespace ileff::cells
