// ======================================================================
// kit.cpp  kit description loader
// ======================================================================
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <optional>
#include <set>
#include <string_view>
#include <utility>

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

// Reads the keys of one table and notes each, so that finish() can reject
// the keys no one read. Faults are held back until finish() so that a
// misspelt key is reported as unknown, not as the missing key it replaced.
class Reader {
public:
    Reader(const toml::table& table, std::string file, std::string origin, std::string prefix = {})
        : table_(table), file_(std::move(file)), origin_(std::move(origin)), prefix_(std::move(prefix)) {}

    std::string text(const std::string& path) {
        const toml::node* found = node(path);
        if (!found) return {};
        auto value = found->value<std::string>();
        if (!value || value->empty()) {
            fault(fmt::format("{}: key '{}' must be a non-empty string", origin_, path));
            return {};
        }
        return *value;
    }

    // Optional string; empty when absent
    std::string optional_text(const std::string& path) {
        if (!find(path)) return {};
        return text(path);
    }

    double number(const std::string& path) {
        const toml::node* found = node(path);
        if (!found) return 0;
        auto value = found->value<double>();
        if (!value) {
            fault(fmt::format("{}: key '{}' must be a number", origin_, path));
            return 0;
        }
        return *value;
    }

    double positive(const std::string& path) {
        double value = number(path);
        if (!(value > 0)) fault(fmt::format("{}: key '{}' must be positive", origin_, path));
        return value;
    }

    // List of numbers, at least one, each positive
    std::vector<double> positives(const std::string& path) {
        const toml::node* found = node(path);
        if (!found) return {};
        const auto* array = found->as_array();
        std::vector<double> out;
        for (std::size_t i = 0; array && i < array->size(); ++i) {
            auto value = (*array)[i].value<double>();
            if (!value || !(*value > 0)) break;
            out.push_back(*value);
        }
        if (!array || out.empty() || out.size() != array->size())
            fault(fmt::format("{}: key '{}' must be a list of positive numbers", origin_, path));
        return out;
    }

    std::vector<std::string> texts(const std::string& path, bool may_be_empty = false) {
        const toml::node* found = node(path);
        if (!found) return {};
        const auto* array = found->as_array();
        if (!array) {
            fault(fmt::format("{}: key '{}' must be a list of strings", origin_, path));
            return {};
        }
        std::vector<std::string> out;
        for (const auto& item : *array) {
            auto value = item.value<std::string>();
            if (!value || value->empty()) {
                fault(fmt::format("{}: key '{}' must hold non-empty strings", origin_, path));
                return {};
            }
            out.push_back(*value);
        }
        if (out.empty() && !may_be_empty) fault(fmt::format("{}: key '{}' is empty", origin_, path));
        return out;
    }

    // Entries of [[path]]
    std::vector<const toml::table*> entries(const std::string& path, bool may_be_absent) {
        const toml::node* found = find(path);
        const auto* array = found ? found->as_array() : nullptr;
        if (found && !array) {
            fault(fmt::format("{}: key '{}' must be given as [[{}]] entries", origin_, path, path));
            return {};
        }
        std::vector<const toml::table*> out;
        for (std::size_t i = 0; array && i < array->size(); ++i) {
            const auto* entry = (*array)[i].as_table();
            if (!entry) {
                fault(fmt::format("{}: [[{}]] entry {} is not a table", origin_, path, i + 1));
                return {};
            }
            out.push_back(entry);
        }
        if (out.empty() && !may_be_absent) fault(fmt::format("{}: no [[{}]] entries", origin_, path));
        return out;
    }

    // Optional free-form table
    const toml::table* free_table(const std::string& path) {
        const toml::node* found = find(path);
        if (found && !found->is_table()) fault(fmt::format("{}: key '{}' must be a table", origin_, path));
        return found ? found->as_table() : nullptr;
    }

    // Throws on the first key not read, in file order, else on the first fault
    void finish() const {
        // Unknown keys, file order
        std::vector<std::pair<toml::source_index, std::string>> unknown;
        unread(table_, prefix_, unknown);
        if (!unknown.empty()) {
            auto first = *std::min_element(unknown.begin(), unknown.end());
            throw Error(fmt::format("{}:{}: unknown key '{}'", file_, first.first, first.second));
        }
        if (fault_) throw Error(*fault_);
    }

private:
    // Mark node and parents
    const toml::node* find(const std::string& path) {
        for (auto dot = path.find('.'); dot != std::string::npos; dot = path.find('.', dot + 1)) {
            const toml::node* step = table_.at_path(std::string_view(path).substr(0, dot)).node();
            if (!step) break;
            if (step->is_table())
                opened_.insert(step);
            else
                read_.insert(step);
        }
        const toml::node* found = table_.at_path(path).node();
        if (found) read_.insert(found);
        return found;
    }

    const toml::node* node(const std::string& path) {
        const toml::node* found = find(path);
        if (!found) fault(fmt::format("{}: missing key '{}'", origin_, path));
        return found;
    }

    void fault(std::string message) {
        if (!fault_) fault_ = std::move(message);
    }

    void unread(const toml::table& level, const std::string& prefix,
                std::vector<std::pair<toml::source_index, std::string>>& out) const {
        for (const auto& [key, value] : level) {
            std::string name = prefix + std::string(key.str());
            if (read_.count(&value)) continue;
            if (opened_.count(&value))
                unread(*value.as_table(), name + ".", out);
            else
                out.emplace_back(value.source().begin.line, name);
        }
    }

    const toml::table& table_;
    std::string file_, origin_, prefix_;
    std::set<const toml::node*> read_, opened_;
    std::optional<std::string> fault_;
};

}  // namespace

std::string expand(const std::string& text) {
    std::string out;
    for (std::size_t i = 0; i < text.size(); ++i) {
        // Plain characters
        if (text[i] != '$') {
            out += text[i];
            continue;
        }

        // Name, braced or bare
        std::size_t start = i + 1;
        bool braced = start < text.size() && text[start] == '{';
        if (braced) ++start;
        std::size_t end = start;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
        std::string name = text.substr(start, end - start);
        if (name.empty() || (braced && (end >= text.size() || text[end] != '}')))
            throw Error(fmt::format("bad variable reference in '{}'", text));

        // Value from the environment
        const char* value = std::getenv(name.c_str());
        if (!value) throw Error(fmt::format("environment variable {} is not set (needed by '{}')", name, text));
        if (!*value)
            throw Error(fmt::format("environment variable {} is set but empty (needed by '{}')", name, text));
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

const WireVia& WireKit::via(const std::string& wanted) const {
    for (const auto& item : vias)
        if (item.name == wanted) return item;
    throw Error(fmt::format("no [[wires.via]] entry named '{}'", wanted));
}

bool Kit::is_power(const std::string& port) const {
    return std::find(power_ports.begin(), power_ports.end(), port) != power_ports.end();
}

bool Kit::is_ground(const std::string& port) const {
    return std::find(ground_ports.begin(), ground_ports.end(), port) != ground_ports.end();
}

Kit load_kit(const std::filesystem::path& kits_folder, const std::string& name) {
    // Kit file
    auto file = kits_folder / (name + ".toml");
    if (name.empty() || name.find('/') != std::string::npos || !std::filesystem::is_regular_file(file)) {
        std::string known;
        for (const auto& item : available_kits(kits_folder)) known += (known.empty() ? "" : ", ") + item;
        throw Error(fmt::format("unknown kit '{}': no {} (kits here: {})", name, file.string(),
                                known.empty() ? "none" : known));
    }
    auto table = read_toml(file);
    Reader read{table, file.string(), file.string()};

    // Top-level keys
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
    kit.min_width = read.positive("devices.min_width");
    kit.min_length = read.positive("devices.min_length");
    kit.finger_parameter = read.optional_text("devices.fingers");
    kit.diffusion_length = read.positive("devices.diffusion_length");
    kit.power_ports = read.texts("ports.power");
    kit.ground_ports = read.texts("ports.ground");
    kit.netlist = read.text("files.netlist");
    kit.lef = read.text("files.lef");
    kit.magicrc = read.text("files.magicrc");
    kit.routing_layers = read.texts("routing.layers");
    kit.wires.tech = read.text("wires.tech");
    kit.wires.layouts = read.text("wires.layouts");
    kit.wires.receiver = read.text("wires.receiver");
    kit.wires.drivers = read.texts("wires.drivers");
    kit.wires.tap = read.optional_text("wires.tap");
    kit.wires.pin_layer = read.text("wires.pin_layer");
    kit.wires.pin_magic = read.text("wires.pin_magic");
    kit.wires.lengths = read.positives("wires.lengths");
    double pieces = read.positive("wires.pieces");
    kit.wires.grid = read.positive("wires.grid");
    auto wire_layers = read.entries("wires.layer", false);
    auto wire_vias = read.entries("wires.via", false);
    auto startup = read.entries("startup", true);
    const auto* environment = read.free_table("environment");
    auto corners = read.entries("corner", false);
    read.finish();

    // Start-up files
    for (std::size_t i = 0; i < startup.size(); ++i) {
        Reader item{*startup[i], file.string(), fmt::format("{} [[startup]] {}", file.string(), i + 1), "startup."};
        kit.startup.push_back({item.text("source"), item.text("target")});
        item.finish();
    }

    // Corner entries
    for (std::size_t i = 0; i < corners.size(); ++i) {
        Reader item{*corners[i], file.string(), fmt::format("{} [[corner]] {}", file.string(), i + 1), "corner."};
        Corner corner;
        corner.name = item.text("name");
        corner.temperature = item.number("temperature");
        corner.liberty = item.text("liberty");
        corner.models = item.texts("models");
        item.finish();

        // Names unique
        for (const auto& other : kit.corners)
            if (other.name == corner.name)
                throw Error(fmt::format("{}: corner {} given twice", file.string(), corner.name));
        kit.corners.push_back(corner);
    }

    // Wire layers and contacts
    for (std::size_t i = 0; i < wire_layers.size(); ++i) {
        Reader item{*wire_layers[i], file.string(), fmt::format("{} [[wires.layer]] {}", file.string(), i + 1),
                    "wires.layer."};
        WireLayer layer;
        layer.name = item.text("name");
        layer.magic = item.text("magic");
        layer.width = item.positive("width");
        layer.vias = item.texts("vias");
        item.finish();
        kit.wires.layers.push_back(layer);
    }
    for (std::size_t i = 0; i < wire_vias.size(); ++i) {
        Reader item{*wire_vias[i], file.string(), fmt::format("{} [[wires.via]] {}", file.string(), i + 1),
                    "wires.via."};
        WireVia via;
        via.name = item.text("name");
        via.below = item.text("below");
        via.above = item.text("above");
        via.size = item.positive("size");
        via.pad = item.positive("pad");
        item.finish();
        if (!(via.pad > via.size))
            throw Error(fmt::format("{}: [[wires.via]] {} must have a pad larger than its size", file.string(), via.name));
        kit.wires.vias.push_back(via);
    }
    if (pieces != static_cast<int>(pieces) || pieces < 2 || pieces > 1024)
        throw Error(fmt::format("{}: wires.pieces must be a whole number from 2 to 1024", file.string()));
    kit.wires.pieces = static_cast<int>(pieces);

    // Every routing layer drawn, its stack from the pin layer up to it
    for (const auto& name : kit.routing_layers) {
        auto layer = std::find_if(kit.wires.layers.begin(), kit.wires.layers.end(),
                                  [&](const WireLayer& item) { return item.name == name; });
        if (layer == kit.wires.layers.end())
            throw Error(fmt::format("{}: routing layer {} has no [[wires.layer]] entry", file.string(), name));
        std::string below = kit.wires.pin_magic;
        for (const auto& via_name : layer->vias) {
            auto via = std::find_if(kit.wires.vias.begin(), kit.wires.vias.end(),
                                    [&](const WireVia& item) { return item.name == via_name; });
            if (via == kit.wires.vias.end())
                throw Error(fmt::format("{}: layer {} names via {}, which has no [[wires.via]] entry",
                                        file.string(), name, via_name));
            if (via->below != below)
                throw Error(fmt::format("{}: via {} of layer {} lands on {}, not on {}", file.string(), via_name,
                                        name, via->below, below));
            below = via->above;
        }
        if (below != layer->magic)
            throw Error(fmt::format("{}: the vias of layer {} end on {}, not on {}", file.string(), name, below,
                                    layer->magic));
    }

    // Environment table
    if (environment) {
        for (const auto& [key, value] : *environment) {
            auto text = value.value<std::string>();
            if (!text) throw Error(fmt::format("{}: environment.{} must be a string", file.string(), key.str()));
            kit.environment[std::string(key.str())] = *text;
        }
    }

    // Inner device pattern
    if (kit.inner_device.find("{instance}") == std::string::npos ||
        kit.inner_device.find("{model}") == std::string::npos)
        throw Error(fmt::format("{}: devices.inner must hold {{instance}} and {{model}}", file.string()));

    // Expand and check paths
    kit.netlist = expand(kit.netlist);
    kit.lef = expand(kit.lef);
    kit.magicrc = expand(kit.magicrc);
    kit.wires.tech = expand(kit.wires.tech);
    kit.wires.layouts = expand(kit.wires.layouts);
    for (const auto& path : {kit.netlist, kit.lef, kit.magicrc, kit.wires.tech})
        if (!std::filesystem::is_regular_file(path))
            throw Error(fmt::format("{}: file not found: {}", file.string(), path));
    if (!std::filesystem::exists(kit.wires.layouts))
        throw Error(fmt::format("{}: cell layouts not found: {}", file.string(), kit.wires.layouts));

    // Start-up files exist
    for (auto& startup_file : kit.startup) {
        startup_file.source = expand(startup_file.source);
        if (!std::filesystem::is_regular_file(startup_file.source))
            throw Error(fmt::format("{}: start-up file not found: {}", file.string(), startup_file.source));
    }

    // Corner Liberty and models
    for (auto& corner : kit.corners) {
        corner.liberty = expand(corner.liberty);
        for (auto& line : corner.models) line = expand(line);
        if (!std::filesystem::is_regular_file(corner.liberty))
            throw Error(
                fmt::format("{}: Liberty of corner {} not found: {}", file.string(), corner.name, corner.liberty));
    }
    return kit;
}

CellList load_cells(const std::filesystem::path& kits_folder, const std::string& name) {
    // Cell list file
    auto file = kits_folder / (name + ".cells.toml");
    if (!std::filesystem::is_regular_file(file))
        throw Error(fmt::format("unknown kit '{}': no cell list {}", name, file.string()));
    auto table = read_toml(file);
    Reader read{table, file.string(), file.string()};

    // All four lists
    CellList list;
    list.brief = read.texts("brief");
    list.support = read.texts("support");
    list.ci = read.texts("ci");
    list.full = read.texts("full");
    list.stages = read.texts("stages");
    auto left_out = read.entries("stages_left_out", true);
    read.finish();

    // Stage cases left out
    for (std::size_t i = 0; i < left_out.size(); ++i) {
        Reader item{*left_out[i], file.string(), fmt::format("{} [[stages_left_out]] {}", file.string(), i + 1),
                    "stages_left_out."};
        StageLeftOut entry{item.texts("drivers"), item.texts("wires"), item.text("reason")};
        item.finish();
        list.stages_left_out.push_back(entry);
    }
    return list;
}

}  // namespace ileff
