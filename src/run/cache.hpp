// Result cache keyed by the deck
#pragma once

#include <string>

namespace omber::run {

// What the key covers: the deck text, the content of every file it reaches through .include and
// .lib (model files included from model files too), ngspice's own spinit and its version
std::string key_material(const std::string& deck_path, const std::string& ngspice_version,
                         const std::string& spinit_path);
std::string cache_key(const std::string& deck_path);

// First version line of `ngspice -v`
std::string ngspice_version();
// The spinit that ngspice loads before every deck
std::string ngspice_spinit();

std::string cache_root();

// A run folder whose deck generator found nothing to simulate
bool run_has_no_points(const std::string& run_dir);

// Copy a cached run.log into the run folder; false on a miss. The log is parsed again by the
// current parser, so a stricter rule also judges old runs.
bool fetch(const std::string& run_dir, const std::string& key);
// Store the log of a run that parsed; the entry appears whole or not at all
void store(const std::string& key, const std::string& run_dir, const std::string& material);

}  // namespace omber::run
