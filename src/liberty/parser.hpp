// Liberty reader
#pragma once

#include <string>
#include <vector>

namespace omber::liberty {

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // unquoted; one value for a simple attribute
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> args;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* find(const std::string& name) const;
    // Value of a simple attribute; throws when missing
    const std::string& simple(const std::string& name) const;
    double number(const std::string& name) const;
    bool has(const std::string& name) const { return find(name) != nullptr; }
    std::vector<const Group*> children(const std::string& type) const;
    const Group* child(const std::string& type, const std::string& arg) const;
    std::string name() const { return args.empty() ? std::string() : args.front(); }
};

// Parse every top-level group of a Liberty text
std::vector<Group> parse(const std::string& text, const std::string& source);
// Parse a text that holds exactly one library group
Group parse_library(const std::string& text, const std::string& source);

// Text of one cell group of a library, found without parsing the rest
std::string extract_cell_text(const std::string& library_text, const std::string& cell);
// Names of every cell group in a library text
std::vector<std::string> list_cells(const std::string& library_text);

// Numbers of an index or values attribute ("1, 2, 3" per argument)
std::vector<double> numbers_of(const Attribute& attribute);

}  // namespace omber::liberty
