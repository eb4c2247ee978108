// ======================================================================
// output.cpp  output folders and staged files
// ======================================================================
#include "cli/output.h"

#include <fstream>

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/run.h"

namespace ileff::cli {

namespace fs = std::filesystem;

void check_writable(const fs::path& folder, const std::string& what) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw Error(fmt::format("{} {} cannot be made: {}", what, folder.string(), error.message()));
    fs::path probe = folder / ".ileff-write-check";
    {
        std::ofstream out(probe);
        out << "ileff\n";
        if (!out) throw Error(fmt::format("{} {} cannot be written", what, folder.string()));
    }
    fs::remove(probe, error);
}

Staged::~Staged() {
    std::error_code error;
    for (const auto& [partial, final] : files_) fs::remove(partial, error);
}

void Staged::add(const fs::path& file, const std::string& text) {
    for (const auto& [partial, final] : files_)
        if (final == file) throw Error(fmt::format("{} would be written twice in one run", file.string()));
    fs::path partial = file;
    partial += ".partial";
    files_.push_back({partial, file});
    std::ofstream out(partial, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw Error(fmt::format("cannot write {}", partial.string()));
}

void Staged::commit() {
    spice::HeldInterrupts hold;
    if (spice::interrupt_signal()) throw spice::Interrupted(spice::interrupt_signal());
    for (const auto& [partial, final] : files_) {
        std::error_code error;
        fs::rename(partial, final, error);
        if (error)
            throw Error(fmt::format("cannot rename {} to {}: {}", partial.string(), final.string(), error.message()));
    }
    files_.clear();
}

}  // namespace ileff::cli
