// ======================================================================
// output.h  corners, output folders and staged files
// ======================================================================
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"

namespace ileff::cli {

// Corners named on the command line, or every corner of the kit; a corner
// given twice throws
std::vector<const Corner*> selected_corners(const Kit& kit, const std::vector<std::string>& names);

// Makes folder and writes a probe file into it; throws naming what it is for
void check_writable(const std::filesystem::path& folder, const std::string& what);

// Output files are written beside their final names and renamed only when
// every file of the run is complete, so earlier results stay until then
class Staged {
public:
    Staged() = default;
    ~Staged();
    Staged(const Staged&) = delete;
    Staged& operator=(const Staged&) = delete;

    void add(const std::filesystem::path& file, const std::string& text);
    void commit();  // renames with interrupts held

private:
    std::vector<std::pair<std::filesystem::path, std::filesystem::path>> files_;
};

}  // namespace ileff::cli
