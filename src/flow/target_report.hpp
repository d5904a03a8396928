// Leakage of a library's twins at its target corners
#pragma once

#include <string>
#include <vector>

namespace omber::flow {

// Run folder of one cell's leakage at a corner's section and supply, on one model family
std::string leakage_run_dir(const std::string& runs, const std::string& cell, const std::string& corner,
                            const std::string& family);

// The section and supply of a corner, as its leakage runs are filed (tt_150C_1v80 into tt_1v80)
std::string corner_condition(const std::string& corner);

struct TargetReportOptions {
    std::vector<std::string> families = {"leakage_corner"};  // the leakage corner first, the combined library beside
    std::vector<std::string> conditions;  // SECTION_SUPPLY of the targets to report, such as tt_1v80; empty for all
    bool as_section = false;              // a ## section to append to another report, instead of a whole report
    std::string elsewhere;                // where the figures of a family not run here are
};

// Every state of every cell at the library's target corners, on each model family
std::string target_leakage_report(const std::string& library, const std::string& kind,
                                  const std::vector<std::string>& cells, const std::string& runs,
                                  const std::string& made, const TargetReportOptions& options);

}  // namespace omber::flow
