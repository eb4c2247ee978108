// ======================================================================
// stage_file.cpp  stages.txt of one corner
// ======================================================================
#include "stages/stage_file.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "kit/error.h"
#include "wires/tree_file.h"

namespace ileff::stages {

namespace {

std::string name_field(const std::string& what, const std::string& text) {
    if (text.empty() || std::any_of(text.begin(), text.end(), [](char c) { return std::isspace(c) != 0; }))
        throw Error(fmt::format("stages.txt: {} '{}' is empty or holds a blank", what, text));
    return text;
}

std::string number(const std::string& what, double value) {
    if (!std::isfinite(value)) throw Error(fmt::format("stages.txt: {} is not finite", what));
    return fmt::format("{:.9g}", value);
}

}  // namespace

std::string stages_text(const std::string& process, const std::vector<std::string>& comments,
                        const CornerStages& stages) {
    std::string corner = stages.corner->name;
    std::string out = wires::file_head(fmt::format("stages.txt  stage cases of {} at {}", process, corner), comments);
    out += fmt::format("kit {}\ncorner {}\n", name_field("kit", process), name_field("corner", corner));
    out += fmt::format("receiver {} {} {}\n", name_field("receiver cell", stages.receiver_cell),
                       name_field("receiver pin", stages.receiver_pin),
                       number("receiver capacitance", stages.receiver_cap));

    // Case and OpenSTA lines
    for (std::size_t index = 0; index < stages.cases.size(); ++index) {
        const StageCase& item = stages.cases[index];
        std::string what = item.name();
        std::string ties;
        for (const auto& [pin, level] : item.ties)
            ties += fmt::format("{}{}={}", ties.empty() ? "" : ",", name_field("tie", pin), level);
        out += fmt::format("case {} {} {} {} {} {} {} {} {} {} {} {} {} {} {}\n", index, name_field("cell", item.cell),
                           name_field("pin", item.pin), ties.empty() ? "-" : ties, edge_name(item.input_edge),
                           edge_name(item.output_edge), number(what, item.input_slew), name_field("tree", item.tree),
                           number(what, item.total), number(what, item.ceff.ceff), item.ceff.iterations,
                           number(what, item.driver_delay), number(what, item.wire_delay),
                           number(what, item.stage_delay()), number(what, item.ceff.slew));
        out += fmt::format("sta {} {} {} {} {}\n", index, number(what, item.sta.ceff),
                           number(what, item.sta.driver_delay), number(what, item.sta.slew),
                           number(what, item.sta.wire_delay));
        if (!item.left_out.empty()) {
            if (item.left_out.find_first_of("\r\n") != std::string::npos)
                throw Error(fmt::format("stages.txt: reason of {} spans lines", what));
            out += fmt::format("left {} {}\n", index, item.left_out);
        }
    }

    // Cases past max_capacitance
    for (const SkippedCase& skipped : stages.skipped)
        out += fmt::format("skip {} {} {} {} {} {} {}\n", name_field("cell", skipped.cell),
                           name_field("output", skipped.output), edge_name(skipped.output_edge),
                           number("skip", skipped.input_slew), name_field("tree", skipped.tree),
                           number("skip", skipped.total), number("skip", skipped.max_capacitance));
    return out;
}

}  // namespace ileff::stages
