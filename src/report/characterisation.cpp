// ======================================================================
// characterisation.cpp  characterisation report text
// ======================================================================
#include "report/characterisation.h"

#include <filesystem>

#include <fmt/format.h>

namespace ileff::report {

std::string characterisation(const Kit& kit, const Corner& corner, const cells::Characterisation& result) {
    // Report heading
    std::string out;
    out += fmt::format("Ileff characterisation report (written by ileff characterise)\n\n");
    out += fmt::format("kit          {} ({})\n", kit.process, kit.library);
    out += fmt::format("corner       {}, {} C, {} V\n", corner.name, corner.temperature, kit.vdd);
    out += fmt::format("header from  {}\n", std::filesystem::path(corner.liberty).filename().string());
    out += fmt::format("ngspice      {}, {} processes, {} transients\n\n",
                       result.ngspice_version.empty() ? "version not read" : result.ngspice_version, result.processes,
                       result.transients);

    // Cell table
    out += fmt::format("{:<26} {:>4} {:>6} {:>5} {:>10} {:>6} {:>6} {:>7} {:>6} {:>23}  {}\n", "cell", "arcs", "states",
                       "decks", "transients", "passes", "grid", "checks", "missed", "worst check", "written");
    for (const auto& cell : result.cells) {
        out += fmt::format("{:<26} {:>4} {:>6} {:>5} {:>10} {:>6} {:>6} {:>7} {:>6} {:>23}  {}\n", cell.name, cell.arcs,
                           cell.states, cell.processes, cell.transients, cell.passes,
                           fmt::format("{}x{}", cell.slew_points, cell.load_points), cell.checks, cell.check_misses,
                           fmt::format("{:.2f} ({:.2f}%, {:.2f} ps)", cell.worst_check_share, cell.worst_check_pct,
                                       cell.worst_check_ps),
                           cell.written ? "yes" : "no");
    }

    // Method note
    const char* counts[] = {"no", "one", "two", "three"};
    std::string passes = result.max_passes >= 0 && result.max_passes <= 3 ? counts[result.max_passes]
                                                                           : std::to_string(result.max_passes);
    passes += result.max_passes == 1 ? " pass" : " passes";
    out += fmt::format(
        "\nEach cell takes one static deck (leakage, settling) and one deck a pass. The grid starts\n"
        "from {}. After each pass the centre of every new grid cell and the\n"
        "midpoint of every new interval on the outer grid lines are simulated and compared with\n"
        "their bilinear estimate; a check off by more than 2.5% and 1 ps cuts intervals, for at most\n"
        "{}. Missed counts the checks of the final grid still past that limit. Worst check\n"
        "gives the error that stands furthest towards it, as a share of the limit in its nearer\n"
        "term (1 is at the limit).\n",
        result.grid_given ? "the grid file given" : "the kit's index values", passes);

    // Cells left out
    bool any = false;
    for (const auto& cell : result.cells) {
        if (cell.written) continue;
        if (!any) out += "\nLeft out of the Liberty:\n";
        any = true;
        out += fmt::format("  {}: {}\n", cell.name, cell.left_out);
    }
    return out;
}

}  // namespace ileff::report
