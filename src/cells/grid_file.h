// ======================================================================
// grid_file.h  index grid given in a file
// ======================================================================
#pragma once

#include <filesystem>

#include "cells/grid.h"

namespace ileff::cells {

// TOML file with slew = [...] and load = [...] in library units; any other
// key, or a grid that check_grid refuses, throws naming the file
Grid read_grid(const std::filesystem::path& file);

}  // namespace ileff::cells
