// SPICE deck templates
#pragma once

#include <map>
#include <string>

namespace omber::deck {

// Folder of the deck templates: OMBER_TEMPLATES, else templates/ under the working folder
std::string template_dir();
std::string load_template(const std::string& name);

// Fill every {{key}}; a key the template lacks or a placeholder left unfilled is an error
std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& name);

}  // namespace omber::deck
