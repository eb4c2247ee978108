// ======================================================================
// magic.cpp  Magic runs of the wire layouts
// ======================================================================
#include "wires/magic.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/run.h"

namespace ileff::wires {

namespace fs = std::filesystem;

namespace {

constexpr double micron = 1e-6;

std::string microns(double metres) {
    return fmt::format("{:.4f}", metres / micron);
}

std::string read_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

double snap(double value, double grid) {
    return std::round(value / grid) * grid;
}

std::string settings_tcl(const Layout& layout) {
    // Via stack, bottom first
    std::string vias;
    for (const auto& via : layout.vias)
        vias += fmt::format("{}{{{} {} {} {} {}}}", vias.empty() ? "" : " ", via.name, via.below, via.above,
                            microns(via.size), microns(via.pad));

    // One set line each
    std::string out;
    out += fmt::format("set wire(name)           {}\n", layout.name);
    out += fmt::format("set wire(layouts)        {{{}}}\n", layout.layouts);
    out += fmt::format("set wire(driver)         {}\n", layout.driver);
    out += fmt::format("set wire(receiver)       {}\n", layout.receiver);
    out += fmt::format("set wire(tap)            {{{}}}\n", layout.tap);
    out += fmt::format("set wire(tap_width)      {}\n", microns(layout.tap_width));
    out += fmt::format("set wire(receiver_width) {}\n", microns(layout.receiver_width));
    out += fmt::format("set wire(pin_layer)      {}\n", layout.pin_magic);
    out += fmt::format("set wire(layer)          {}\n", layout.layer.magic);
    out += fmt::format("set wire(width)          {}\n", microns(layout.layer.width));
    out += fmt::format("set wire(length)         {}\n", microns(layout.length));
    out += fmt::format("set wire(pieces)         {}\n", layout.pieces);
    out += fmt::format("set wire(start)          {{{} {}}}\n", microns(layout.start_x), microns(layout.start_y));
    out += fmt::format("set wire(end_x)          {}\n", microns(layout.end_x));
    out += fmt::format("set wire(vias)           {{{}}}\n", vias);
    return out;
}

int check_magic_log(const std::string& text, int exit_code, const std::string& name, const std::string& log) {
    static const std::regex count_line(R"(^wires: DRC count (\d+)\s*$)");
    std::istringstream lines(text);
    std::string line;
    int line_number = 0, count = -1;
    bool done = false;
    while (std::getline(lines, line)) {
        ++line_number;
        std::smatch match;
        if (std::regex_match(line, match, count_line)) count = std::stoi(match[1]);
        if (line == "wires: done " + name) done = true;

        // Every line that names an error stops the step, because Magic carries on
        // after most errors.
        if (lower(line).find("error") != std::string::npos)
            throw Error(fmt::format("Magic run of {} printed an error, {}:{}: {}", name, log, line_number, line));
    }
    if (exit_code != 0) throw Error(fmt::format("Magic run of {} exited with code {} (see {})", name, exit_code, log));
    if (count < 0) throw Error(fmt::format("Magic run of {} printed no DRC count (see {})", name, log));
    if (!done) throw Error(fmt::format("Magic run of {} did not finish (see {})", name, log));
    return count;
}

int run_magic(const Kit& kit, const fs::path& script, const fs::path& folder, const std::string& name) {
    if (!fs::is_regular_file(folder / "settings.tcl"))
        throw Error(fmt::format("no settings.tcl in {}", folder.string()));
    std::vector<std::string> argv{"magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, script.string()};
    int exit_code = spice::run_program(argv, folder, "magic.log", spice::child_environment(kit, folder));
    if (spice::interrupt_signal()) throw spice::Interrupted(spice::interrupt_signal());
    fs::path log = folder / "magic.log";
    return check_magic_log(read_text(log), exit_code, name, log.string());
}

std::string magic_version(const Kit& kit, const fs::path& folder) {
    fs::create_directories(folder);
    int exit_code = spice::run_program({"magic", "--version"}, folder, "version.log",
                                       spice::child_environment(kit, folder));
    if (spice::interrupt_signal()) throw spice::Interrupted(spice::interrupt_signal());

    // First line, a dotted version
    std::istringstream lines(read_text(folder / "version.log"));
    std::string line;
    static const std::regex version(R"(^\s*(\d+\.\d+\.\d+)\s*$)");
    std::smatch match;
    while (std::getline(lines, line))
        if (exit_code == 0 && std::regex_match(line, match, version)) return match[1];
    throw Error(fmt::format("magic --version gave no version line (exit code {}, see {})", exit_code,
                            (folder / "version.log").string()));
}

}  // namespace ileff::wires
