// ======================================================================
// span.cpp  device width span of the kit's cells
// ======================================================================
#include "devices/span.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "kit/error.h"
#include "kit/text.h"

namespace ileff::devices {

double finger_width(const Kit& kit, const spice::Device& device) {
    double width = spice::width_m(device, kit.geometry_unit);
    if (kit.finger_parameter.empty()) return width;

    // Total width over ng fingers; absent means one finger
    auto found = device.params.find(lower(kit.finger_parameter));
    if (found == device.params.end()) return width;
    double fingers = found->second;
    if (!(fingers >= 1) || fingers != std::floor(fingers))
        throw Error(fmt::format("device {}: {}={} is not a finger count", device.name, kit.finger_parameter, fingers));
    return width / fingers;
}

WidthSpan read_span(const Kit& kit, const spice::Netlist& netlist, const std::vector<std::string>& cells,
                    const std::string& model) {
    WidthSpan span;
    span.model = model;
    for (const auto& short_name : cells) {
        // Instances of the model
        const auto& subckt = netlist.subckt(kit.cell_name(short_name));
        bool holds = false;
        for (const auto& device : subckt.devices) {
            if (lower(device.model) != lower(model)) continue;
            span.widths.push_back({subckt.name, device.name, finger_width(kit, device)});
            holds = true;
        }
        if (holds) span.cells.push_back(subckt.name);
    }
    if (span.widths.empty())
        throw Error(fmt::format("no {} device in the cells of {} ({})", model, kit.name, netlist.origin()));

    // Narrowest and widest, the first of equal ones
    auto by_width = [](const CellWidth& a, const CellWidth& b) { return a.width < b.width; };
    span.smallest = *std::min_element(span.widths.begin(), span.widths.end(), by_width);
    span.largest = *std::max_element(span.widths.begin(), span.widths.end(), by_width);
    return span;
}

std::vector<std::string> listed_cells(const CellList& list) {
    std::vector<std::string> out;
    for (const auto* names : {&list.brief, &list.support, &list.ci, &list.full})
        for (const auto& name : *names)
            if (std::find(out.begin(), out.end(), name) == out.end()) out.push_back(name);
    return out;
}

std::vector<double> fit_widths(double smallest, double largest, int count) {
    if (!(smallest > 0) || !(largest > smallest) || count < 2)
        throw Error(fmt::format("width span {} to {} m cannot hold {} fit widths", smallest, largest, count));
    std::vector<double> out;
    for (int i = 0; i < count; ++i) out.push_back(smallest * std::pow(largest / smallest, double(i) / (count - 1)));
    out.back() = largest;
    return out;
}

std::vector<double> midpoints(const std::vector<double>& widths) {
    std::vector<double> out;
    for (std::size_t i = 0; i + 1 < widths.size(); ++i) out.push_back(std::sqrt(widths[i] * widths[i + 1]));
    return out;
}

}  // namespace ileff::devices
