// Leakage of a library's twins at its target corners
#pragma once

#include <string>
#include <vector>

namespace omber::flow {

// Run folder of one cell's leakage at a corner's section and supply, on one model family
std::string leakage_run_dir(const std::string& runs, const std::string& cell, const std::string& corner,
                            const std::string& family);

// Every state of every cell at every target corner of the library, on the leakage corner and the combined library
std::string target_leakage_report(const std::string& library, const std::string& kind,
                                  const std::vector<std::string>& cells, const std::string& runs,
                                  const std::string& made);

}  // namespace omber::flow
