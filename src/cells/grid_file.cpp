// ======================================================================
// grid_file.cpp  index grid given in a file
// ======================================================================
#include "cells/grid_file.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "kit/error.h"

namespace ileff::cells {

Grid read_grid(const std::filesystem::path& file) {
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }

    // Only slew and load
    for (const auto& [key, node] : table)
        if (key.str() != "slew" && key.str() != "load")
            throw Error(fmt::format("{}:{}: unknown key '{}'", file.string(), node.source().begin.line, key.str()));

    // Axes as numbers
    auto axis = [&](const char* name) {
        const auto* array = table[name].as_array();
        if (!array) throw Error(fmt::format("{}: '{}' must be a list of numbers", file.string(), name));
        std::vector<double> values;
        for (const auto& item : *array) {
            auto value = item.value<double>();
            if (!value) throw Error(fmt::format("{}: '{}' must be a list of numbers", file.string(), name));
            values.push_back(*value);
        }
        return values;
    };
    Grid grid{axis("slew"), axis("load")};
    check_grid(grid, file.string().c_str());
    return grid;
}

}  // namespace ileff::cells
