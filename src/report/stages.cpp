// ======================================================================
// stages.cpp  stage step report text
// ======================================================================
#include "report/stages.h"

#include <algorithm>

#include <fmt/format.h>

namespace ileff::report {

namespace {

constexpr double femto = 1e-15, pico = 1e-12;

// Short cell name without the kit's prefix
std::string short_name(const Kit& kit, const std::string& cell) {
    return cell.rfind(kit.cell_prefix, 0) == 0 ? cell.substr(kit.cell_prefix.size()) : cell;
}

}  // namespace

std::string stage_report(const Kit& kit, const std::string& set, const std::string& sta_version,
                         const std::vector<stages::CornerStages>& corners) {
    // Report heading
    std::string out;
    out += "Ileff stage report (written by ileff stages)\n\n";
    out += fmt::format("kit          {} ({})\n", kit.process, kit.library);
    out += fmt::format("cases        {} set, table driver into the wire step's trees, receiver {}\n", set,
                       kit.wires.receiver);
    out += fmt::format("OpenSTA      {}, dmp_ceff_elmore on the same Liberty and SPEF\n\n", sta_version);
    out += "Each case is a driver arc (the slowest at the total load), an output edge, an input\n"
           "slew and a wire. Ceff matches the charge of the table slew's ramp into the pi up to the\n"
           "output threshold, and the wire delay is the two-pole crossing under that ramp less the\n"
           "ramp's own. The sta columns are OpenSTA's, and diff is Ileff against OpenSTA.\n"
           "The errors against ngspice are given by the stages bench of the sign-off.\n";

    // One table a corner
    for (const auto& corner : corners) {
        out += fmt::format("\nStages at {}, {} from {}\n\n", corner.corner->name, corner.receiver_cell,
                           corner.liberty.filename().string());
        out += fmt::format("{:<10} {:<3} {:<4} {:>5} {:<11} {:>7} {:>7} {:>2} {:>8} {:>7} {:>8} {:>7} {:>7} "
                           "{:>8} {:>7} {:>6} {:>6}\n",
                           "driver", "pin", "edge", "slew", "wire", "total", "Ceff", "it", "driver", "wire", "stage",
                           "slew", "sta", "sta", "sta", "diff", "diff");
        out += fmt::format("{:<10} {:<3} {:<4} {:>5} {:<11} {:>7} {:>7} {:>2} {:>8} {:>7} {:>8} {:>7} {:>7} "
                           "{:>8} {:>7} {:>6} {:>6}\n",
                           "", "", "", "ps", "", "fF", "fF", "", "ps", "ps", "ps", "ps", "Ceff fF", "stage ps",
                           "slew ps", "Ceff %", "stage %");
        // Reasons of the stage delays left out of the judged figure
        std::vector<std::string> reasons;
        for (const auto& item : corner.cases)
            if (!item.left_out.empty() && std::find(reasons.begin(), reasons.end(), item.left_out) == reasons.end())
                reasons.push_back(item.left_out);

        for (const auto& item : corner.cases) {
            double sta_stage = item.sta.driver_delay + item.sta.wire_delay;
            std::string mark;
            if (!item.left_out.empty())
                mark = fmt::format(" {}", std::find(reasons.begin(), reasons.end(), item.left_out) - reasons.begin() + 1);
            out += fmt::format("{:<10} {:<3} {:<4} {:>5.1f} {:<11} {:>7.3f} {:>7.3f} {:>2} {:>8.3f} {:>7.3f} "
                               "{:>8.3f} {:>7.2f} {:>7.3f} {:>8.3f} {:>7.2f} {:>6.2f} {:>6.2f}{}\n",
                               short_name(kit, item.cell), item.pin, stages::edge_name(item.output_edge),
                               item.input_slew / pico, stages::wire_label(item.tree),
                               item.total / femto, item.ceff.ceff / femto, item.ceff.iterations,
                               item.driver_delay / pico, item.wire_delay / pico, item.stage_delay() / pico,
                               item.ceff.slew / pico, item.sta.ceff / femto, sta_stage / pico, item.sta.slew / pico,
                               100 * (item.ceff.ceff / item.sta.ceff - 1), 100 * (item.stage_delay() / sta_stage - 1), mark);
        }

        // Stage delays left out
        for (std::size_t index = 0; index < reasons.size(); ++index)
            out += fmt::format("left out {}: the stage delay of the cases marked {} is not judged; {}\n", index + 1,
                               index + 1, reasons[index]);

        // Cases past max_capacitance
        for (const auto& skipped : corner.skipped)
            out += fmt::format("not built: {} {} {} at {:.1f} ps into {}, total {:.3f} fF past max_capacitance "
                               "{:.3f} fF\n",
                               short_name(kit, skipped.cell), skipped.output, stages::edge_name(skipped.output_edge),
                               skipped.input_slew / pico, skipped.tree, skipped.total / femto,
                               skipped.max_capacitance / femto);
    }
    return out;
}

}  // namespace ileff::report
