// ======================================================================
// kit.cpp  kit description loader
// ======================================================================
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "kit/error.h"

namespace ileff {

namespace {

std::vector<std::string> available_kits(const std::filesystem::path& folder) {
    std::vector<std::string> names;
    if (!std::filesystem::is_directory(folder)) return names;
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        auto file = entry.path().filename().string();
        if (entry.path().extension() == ".toml" && file.find(".cells.") == std::string::npos)
            names.push_back(entry.path().stem().string());
    }
    std::sort(names.begin(), names.end());
    return names;
}

toml::table read_toml(const std::filesystem::path& file) {
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(
            fmt::format("{}:{}: {}", file.string(), error.source().begin.line, std::string(error.description())));
    }
}

struct Reader {
    const toml::table& table;
    std::string origin;

    const toml::node& node(const std::string& path) const {
        auto found = table.at_path(path);
        if (!found) throw Error(fmt::format("{}: missing key '{}'", origin, path));
        return *found.node();
    }
    std::string text(const std::string& path) const {
        auto value = node(path).value<std::string>();
        if (!value || value->empty()) throw Error(fmt::format("{}: key '{}' must be a non-empty string", origin, path));
        return *value;
    }
    double number(const std::string& path) const {
        auto value = node(path).value<double>();
        if (!value) throw Error(fmt::format("{}: key '{}' must be a number", origin, path));
        return *value;
    }
    double positive(const std::string& path) const {
        double value = number(path);
        if (!(value > 0)) throw Error(fmt::format("{}: key '{}' must be positive", origin, path));
        return value;
    }
    std::vector<std::string> texts(const std::string& path, bool may_be_empty = false) const {
        const auto* array = node(path).as_array();
        if (!array) throw Error(fmt::format("{}: key '{}' must be a list of strings", origin, path));
        std::vector<std::string> out;
        for (const auto& item : *array) {
            auto value = item.value<std::string>();
            if (!value || value->empty())
                throw Error(fmt::format("{}: key '{}' must hold non-empty strings", origin, path));
            out.push_back(*value);
        }
        if (out.empty() && !may_be_empty) throw Error(fmt::format("{}: key '{}' is empty", origin, path));
        return out;
    }
};

}  // namespace

std::string expand(const std::string& text) {
    std::string out;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        std::size_t start = i + 1;
        bool braced = start < text.size() && text[start] == '{';
        if (braced) ++start;
        std::size_t end = start;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
        std::string name = text.substr(start, end - start);
        if (name.empty() || (braced && (end >= text.size() || text[end] != '}')))
            throw Error(fmt::format("bad variable reference in '{}'", text));
        const char* value = std::getenv(name.c_str());
        if (!value || !*value)
            throw Error(fmt::format("environment variable {} is not set (needed by '{}')", name, text));
        out += value;
        i = braced ? end : end - 1;
    }
    return out;
}

const Corner& Kit::corner(const std::string& wanted) const {
    for (const auto& item : corners)
        if (item.name == wanted) return item;
    std::string known;
    for (const auto& item : corners) known += (known.empty() ? "" : ", ") + item.name;
    throw Error(fmt::format("kit {} has no corner '{}' (corners: {})", name, wanted, known));
}

std::string Kit::cell_name(const std::string& short_name) const {
    if (short_name.rfind(cell_prefix, 0) == 0) return short_name;
    return cell_prefix + short_name;
}

std::string Kit::inner(const std::string& instance, const std::string& model) const {
    std::string out = inner_device;
    for (auto [field, value] : {std::pair<std::string, std::string>{"{instance}", instance}, {"{model}", model}}) {
        auto at = out.find(field);
        if (at != std::string::npos) out.replace(at, field.size(), value);
    }
    for (auto& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

bool Kit::is_power(const std::string& port) const {
    return std::find(power_ports.begin(), power_ports.end(), port) != power_ports.end();
}

bool Kit::is_ground(const std::string& port) const {
    return std::find(ground_ports.begin(), ground_ports.end(), port) != ground_ports.end();
}

Kit load_kit(const std::filesystem::path& kits_folder, const std::string& name) {
    auto file = kits_folder / (name + ".toml");
    if (name.empty() || name.find('/') != std::string::npos || !std::filesystem::is_regular_file(file)) {
        std::string known;
        for (const auto& item : available_kits(kits_folder)) known += (known.empty() ? "" : ", ") + item;
        throw Error(fmt::format("unknown kit '{}': no {} (kits here: {})", name, file.string(),
                                known.empty() ? "none" : known));
    }
    auto table = read_toml(file);
    Reader read{table, file.string()};

    Kit kit;
    kit.name = name;
    kit.process = read.text("process");
    kit.signoff_kit = read.text("signoff_kit");
    kit.library = read.text("library");
    kit.cell_prefix = read.text("cell_prefix");
    kit.vdd = read.positive("vdd");
    kit.geometry_unit = read.positive("geometry_unit");
    kit.nmos = read.text("devices.nmos");
    kit.pmos = read.text("devices.pmos");
    kit.inner_device = read.text("devices.inner");
    if (kit.inner_device.find("{instance}") == std::string::npos ||
        kit.inner_device.find("{model}") == std::string::npos)
        throw Error(fmt::format("{}: devices.inner must hold {{instance}} and {{model}}", file.string()));
    kit.min_width = read.positive("devices.min_width");
    kit.min_length = read.positive("devices.min_length");
    kit.power_ports = read.texts("ports.power");
    kit.ground_ports = read.texts("ports.ground");
    kit.netlist = expand(read.text("files.netlist"));
    kit.lef = expand(read.text("files.lef"));
    kit.magicrc = expand(read.text("files.magicrc"));
    kit.routing_layers = read.texts("routing.layers");

    for (const auto& path : {kit.netlist, kit.lef})
        if (!std::filesystem::is_regular_file(path))
            throw Error(fmt::format("{}: file not found: {}", file.string(), path));

    if (const auto* startup = table["startup"].as_array()) {
        for (std::size_t i = 0; i < startup->size(); ++i) {
            const auto* entry = (*startup)[i].as_table();
            if (!entry) throw Error(fmt::format("{}: [[startup]] entry {} is not a table", file.string(), i + 1));
            Reader item{*entry, fmt::format("{} [[startup]] {}", file.string(), i + 1)};
            StartupFile startup_file{expand(item.text("source")), item.text("target")};
            if (!std::filesystem::is_regular_file(startup_file.source))
                throw Error(fmt::format("{}: start-up file not found: {}", file.string(), startup_file.source));
            kit.startup.push_back(startup_file);
        }
    }

    if (const auto* environment = table["environment"].as_table()) {
        for (const auto& [key, value] : *environment) {
            auto text = value.value<std::string>();
            if (!text) throw Error(fmt::format("{}: environment.{} must be a string", file.string(), key.str()));
            kit.environment[std::string(key.str())] = *text;
        }
    }

    const auto* corners = table["corner"].as_array();
    if (!corners || corners->empty()) throw Error(fmt::format("{}: no [[corner]] entries", file.string()));
    for (std::size_t i = 0; i < corners->size(); ++i) {
        const auto* entry = (*corners)[i].as_table();
        if (!entry) throw Error(fmt::format("{}: [[corner]] entry {} is not a table", file.string(), i + 1));
        Reader item{*entry, fmt::format("{} [[corner]] {}", file.string(), i + 1)};
        Corner corner;
        corner.name = item.text("name");
        corner.temperature = item.number("temperature");
        corner.liberty = expand(item.text("liberty"));
        for (const auto& line : item.texts("models")) corner.models.push_back(expand(line));
        if (!std::filesystem::is_regular_file(corner.liberty))
            throw Error(
                fmt::format("{}: Liberty of corner {} not found: {}", file.string(), corner.name, corner.liberty));
        for (const auto& other : kit.corners)
            if (other.name == corner.name)
                throw Error(fmt::format("{}: corner {} given twice", file.string(), corner.name));
        kit.corners.push_back(corner);
    }
    return kit;
}

CellList load_cells(const std::filesystem::path& kits_folder, const std::string& name) {
    auto file = kits_folder / (name + ".cells.toml");
    if (!std::filesystem::is_regular_file(file))
        throw Error(fmt::format("unknown kit '{}': no cell list {}", name, file.string()));
    auto table = read_toml(file);
    Reader read{table, file.string()};
    CellList list;
    list.brief = read.texts("brief");
    list.support = read.texts("support");
    list.ci = read.texts("ci");
    list.full = read.texts("full");
    return list;
}

}  // namespace ileff
