// ======================================================================
// magic.h  Magic runs of the wire layouts
// ======================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace ileff::wires {

// One wire layout, in m
struct Layout {
    std::string name;  // as met1_100_inv_1
    std::string layouts;
    std::string driver, receiver, tap;  // full cell names, tap optional
    double tap_width = 0, receiver_width = 0;
    std::string pin_magic;
    WireLayer layer;
    std::vector<WireVia> vias;  // from the pin layer up
    double length = 0;
    int pieces = 0;
    double start_x = 0, start_y = 0;  // driver via, driver's frame
    double end_x = 0;                 // receiver via, receiver's frame
};

// Text of settings.tcl, in um
std::string settings_tcl(const Layout& layout);

// Nearest point of the grid
double snap(double value, double grid);

// DRC error count from a Magic log. A missing count or done line, any line
// holding "error", or a non-zero exit code throws naming the log.
int check_magic_log(const std::string& text, int exit_code, const std::string& name, const std::string& log);

// Runs tcl/wires.tcl in a folder holding settings.tcl and returns the DRC count
int run_magic(const Kit& kit, const std::filesystem::path& script, const std::filesystem::path& folder,
              const std::string& name);

// Magic version on PATH ("8.3.629")
std::string magic_version(const Kit& kit, const std::filesystem::path& folder);

}  // namespace ileff::wires
