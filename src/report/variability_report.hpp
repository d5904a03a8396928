// Variability report of the model cell
#pragma once

#include <string>
#include <vector>

#include "common/args.hpp"
#include "model/table.hpp"

namespace omber::report {

// Plots committed beside the report must each stay under this size
constexpr size_t plot_size_limit = 30 * 1024;

struct VariabilityInputs {
    std::vector<model::ModelRow> model, anchor;
    std::string model_path, anchor_path, unseen_report;
    std::vector<std::string> plots;  // one picture a state, relative to the report, or none
    std::string plots_note;          // why no picture is committed, where none is
};

// The grid's axes against the specification's 5 by 5 points: the offsets added, each with its reason, and those
// missing
std::vector<std::string> added_grid_points(const std::vector<model::ModelRow>& rows);
std::vector<std::string> missing_grid_points(const std::vector<model::ModelRow>& rows);

std::string variability_report(const VariabilityInputs& inputs);

int variability_command(const Args& args);

}  // namespace omber::report
