// SPICE deck templates
#include "deck/template.hpp"

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace omber::deck {

std::string template_dir()
{
    return getenv_or("OMBER_TEMPLATES", "templates");
}

std::string load_template(const std::string& name)
{
    return read_file(template_dir() + "/" + name);
}

std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& name)
{
    std::string out;
    std::map<std::string, int> used;
    size_t position = 0;
    for (;;) {
        const size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out += text.substr(position);
            break;
        }
        const size_t close = text.find("}}", open);
        if (close == std::string::npos) throw Error("template " + name + ": unclosed placeholder");
        out += text.substr(position, open - position);
        const std::string key = text.substr(open + 2, close - open - 2);
        const auto found = values.find(key);
        if (found == values.end()) throw Error("template " + name + ": no value for {{" + key + "}}");
        out += found->second;
        ++used[key];
        position = close + 2;
    }
    for (const auto& entry : values)
        if (!used.count(entry.first)) throw Error("template " + name + " has no {{" + entry.first + "}}");
    return out;
}

}  // namespace omber::deck
