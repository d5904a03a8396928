// Decks and Liberty cells of one cell and corner
#pragma once

#include <string>
#include <vector>

#include "flow/context.hpp"
#include "liberty/writer.hpp"

namespace omber::flow {

std::string leakage_deck_text(const CellContext& context, const std::string& deck_dir,
                              const std::vector<double>& temperatures);

// Deck of one refinement round, or an empty string when the round adds no point
std::string timing_deck_text(const CellContext& context, const std::string& deck_dir, size_t round,
                             const std::vector<std::string>& previous_dirs);

struct LeakageRow {
    std::string temperature;
    std::string when;
    double vpwr = 0, vpb = 0;  // watts
};

// Leakage states of a run, each output checked against the function within 10% of its rail
std::vector<LeakageRow> read_leakage(const CellContext& context, const std::string& run_dir);

struct Miss {
    std::string key;    // missed:CELL/CORNER/PIN-OUTPUT[@SIDE]
    std::string error;  // the measured error and where
};

struct CellResult {
    liberty::CellModel model;
    std::string report;          // markdown body for the cell report
    std::vector<Miss> misses;    // arcs left out of the Liberty
};

CellResult build_cell(const CellContext& context, const std::string& leakage_dir,
                      const std::vector<std::string>& timing_dirs);

// Refinement target, tighter than the sign-off bound of 5% or 2 ps
timing::Limits refinement_limits();
timing::Limits signoff_limits();

}  // namespace omber::flow
