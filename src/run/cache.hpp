// Result cache keyed by the deck
#pragma once

#include <map>
#include <string>

#include "common/tsv.hpp"

namespace omber::run {

// What the key covers: the deck text, every file it includes (by content), the file list of every
// model library it loads (sizes and modification times) and the ngspice version
std::string key_material(const std::string& deck_path, const std::string& ngspice_version);
std::string cache_key(const std::string& deck_path, const std::string& ngspice_version);

// Output of `ngspice -v`, the part that names the build
std::string ngspice_version();

std::string cache_root();

// Copy a cached result into the run folder; false on a miss
bool fetch(const std::string& run_dir, const std::string& key);
// Store the tables of a parsed run; the entry appears whole or not at all
void store(const std::string& key, const std::map<std::string, Tsv>& tables, const std::string& material);

}  // namespace omber::run
