// ======================================================================
// parser.h  Liberty syntax tree reader
// ======================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace ileff::liberty {

// "name : value ;" is simple; "name (v1, v2, ...) ;" is complex
struct Attribute {
    std::string name;
    std::vector<std::string> values;  // quotes removed
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;                // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> names;  // the bracketed names, quotes removed
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const std::string& name() const;  // first name, or empty
    const Attribute* attribute(const std::string& name) const;
    const Group* group(const std::string& type, const std::string& name) const;
    std::vector<const Group*> groups_of(const std::string& type) const;
};

// Throws ileff::Error naming origin and line on garbled text
Group parse(const std::string& text, const std::string& origin);
Group read_file(const std::filesystem::path& file);

// The library group of a read file: the root itself, or its one library
// child. Throws naming origin when there is none.
const Group& library_group(const Group& root, const std::string& origin);

// Numbers of a values or index string: "0.01, 0.02" -> {0.01, 0.02}
std::vector<double> parse_list(const std::string& text, const std::string& what);

}  // namespace ileff::liberty
