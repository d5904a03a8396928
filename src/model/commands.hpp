// The model and leakage commands
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"
#include "model/interpolate.hpp"

namespace omber::model {

// File name of a state: A1&!A2&B1 becomes A1_and_not_A2_and_B1
std::string state_file_name(const std::string& state);

// Normal quantile plots and histograms of log10 leakage at the grid centre, one of each per state
void draw_plots(const std::vector<Statistics>& statistics, const std::string& dir, const std::string& prefix,
                const std::string& title);

// One line of figures, with seven significant digits so that the anchored line can be recomputed
std::string figures_text(const Answer& answer);

// What omber leakage prints: the anchored figures, then the raw figures at the point and at the grid centre and
// the anchor's at the grid centre
std::string answer_text(const Query& query, const AnchoredAnswer& answer, const std::string& model_file,
                        const std::string& anchor_file);

int model_command(const Args& args);
int leakage_command(const Args& args);

}  // namespace omber::model
