// Cell and corner context shared by the subcommands
#pragma once

#include <string>
#include <vector>

#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "deck/decks.hpp"
#include "liberty/header.hpp"
#include "liberty/kit_cell.hpp"
#include "logic/function.hpp"
#include "timing/model.hpp"

namespace omber::flow {

struct CellContext {
    LibraryInfo library;
    std::string kind;       // plain
    std::string cell;       // full name
    std::string corner;     // target corner name
    CornerName corner_name;
    std::string netlist_path;  // imported netlist
    std::string timing_netlist_path;  // the same without lengths of diffusion, for timing, where the kind differs
    std::vector<std::string> ports;
    liberty::KitCell kit;
    std::string kit_file;          // the corner's own shipped file, or the header a target takes
    std::string states_file;       // the shipped file whose leakage groups give the states
    bool shipped_corner = false;   // the kit ships a file of this corner
    liberty::HeaderFacts shipped;  // header of the same library and section
    std::string output;
    std::string function;
};

// Netlist path that omber netlist writes for a cell, and the one that timing reads
std::string imported_netlist(const std::string& library, const std::string& kind, const std::string& cell);
std::string timing_netlist(const std::string& library, const std::string& kind, const std::string& cell);

CellContext load_cell(const std::string& library, const std::string& kind, const std::string& cell,
                      const std::string& corner);

// Setup of a deck on the given models; the title names the model file
deck::CellSetup cell_setup(const CellContext& context, const std::string& deck_dir, const std::string& title,
                           const ModelSource& models);

// Models of the named family at the context's section: leakage_corner, or combined (nominal)
ModelSource leakage_models(const CellContext& context, const std::string& family);
deck::Thresholds thresholds_of(const liberty::HeaderFacts& facts);

// One arc per input and sensitising side state, each with the kit's index of its pin
std::vector<timing::Arc> cell_arcs(const CellContext& context);

// Grid of each arc after the given number of finished rounds
std::vector<timing::Grid> grids_after(const std::vector<timing::Arc>& arcs, const timing::Measured& measured,
                                      size_t rounds, const timing::Limits& limits);

timing::Measured read_measured(const CellContext& context, const std::vector<timing::Arc>& arcs,
                               const std::vector<std::string>& run_dirs);

}  // namespace omber::flow
