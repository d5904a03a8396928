// Cell and corner context shared by the subcommands
#include "flow/context.hpp"

#include <algorithm>
#include <filesystem>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "netlist/netlist.hpp"

namespace omber::flow {

std::string imported_netlist(const std::string& library, const std::string& kind, const std::string& cell)
{
    return "build/netlist/" + library + "/" + kind + "/" + cell + ".spice";
}

std::string timing_netlist(const std::string& library, const std::string& kind, const std::string& cell)
{
    // Signoff simulates its own extraction, which has no sa and sb, so timing reads the extraction without them
    if (kind == "extracted") return "build/netlist/" + library + "/extracted-timing/" + cell + ".spice";
    return imported_netlist(library, kind, cell);
}

CellContext load_cell(const std::string& library, const std::string& kind, const std::string& cell,
                      const std::string& corner)
{
    CellContext context;
    context.library = library_info(library);
    if (kind != "plain" && kind != "extracted")
        throw Error("unknown netlist kind '" + kind + "' (known: plain, extracted)");
    context.kind = kind;
    context.cell = full_cell_name(context.library, cell);
    context.corner = corner;
    context.corner_name = require_known_corner(library, corner);

    context.netlist_path = imported_netlist(library, kind, context.cell);
    context.timing_netlist_path = timing_netlist(library, kind, context.cell);
    if (!file_exists(context.netlist_path))
        throw Error("imported netlist " + context.netlist_path + " is missing; run omber netlist first");
    context.ports = netlist::subckt_ports(read_file(context.netlist_path), context.cell);

    // A shipped corner reads its own file, a target the header it takes its units from
    const auto shipped = read_shipped_corners(library);
    const ShippedCorner* header = &header_for(shipped, library, context.corner_name);
    for (const auto& candidate : shipped)
        if (candidate.name == corner) {
            header = &candidate;
            context.shipped_corner = true;
        }
    context.shipped = header->facts;
    context.kit_file = header->file;
    context.kit = liberty::read_kit_cell(header->file, context.cell, context.ports);
    context.states_file = header->file;

    // Take the states from another file of the library where this one ships no leakage group for the cell
    for (const auto& candidate : shipped) {
        if (!context.kit.leakage_whens.empty()) break;
        context.kit.leakage_whens = liberty::read_kit_cell(candidate.file, context.cell, context.ports).leakage_whens;
        context.states_file = candidate.file;
    }
    if (context.kit.leakage_whens.empty())
        throw Error(context.cell + ": no shipped " + library + " file has a leakage group for it");
    if (context.kit.outputs.size() != 1)
        throw Error(context.cell + ": only single-output cells are characterised so far");
    context.output = context.kit.outputs.front();
    const auto function = context.kit.functions.find(context.output);
    if (function == context.kit.functions.end()) throw Error(context.cell + ": output has no function");
    context.function = function->second;
    return context;
}

deck::CellSetup cell_setup(const CellContext& context, const std::string& deck_dir, const std::string& title,
                           const ModelSource& models)
{
    deck::CellSetup setup;
    setup.title = title + " on " + models.description();
    setup.models = models.deck_lines();
    setup.netlist = std::filesystem::relative(std::filesystem::absolute(context.netlist_path),
                                              std::filesystem::absolute(deck_dir))
                        .string();
    setup.cell = context.cell;
    setup.ports = context.ports;
    setup.inputs = context.kit.inputs;
    setup.outputs = context.kit.outputs;
    setup.vdd = context.corner_name.voltage;
    return setup;
}

ModelSource leakage_models(const CellContext& context, const std::string& family)
{
    if (family == "leakage_corner") return leakage_corner_models(context.corner_name.process);
    if (family == "combined") return combined_models(context.corner_name.process);
    throw Error("unknown model family '" + family + "' (known: leakage_corner, combined)");
}

deck::Thresholds thresholds_of(const liberty::HeaderFacts& facts)
{
    deck::Thresholds th;
    const auto& t = facts.thresholds;
    th.input_rise = t.at("input_threshold_pct_rise");
    th.input_fall = t.at("input_threshold_pct_fall");
    th.output_rise = t.at("output_threshold_pct_rise");
    th.output_fall = t.at("output_threshold_pct_fall");
    th.lower_rise = t.at("slew_lower_threshold_pct_rise");
    th.upper_rise = t.at("slew_upper_threshold_pct_rise");
    th.lower_fall = t.at("slew_lower_threshold_pct_fall");
    th.upper_fall = t.at("slew_upper_threshold_pct_fall");
    th.slew_derate = facts.slew_derate_from_library;
    return th;
}

std::vector<timing::Arc> cell_arcs(const CellContext& context)
{
    const auto function = logic::Expression::parse(context.function);
    const double time_scale = context.shipped.seconds_per_time_unit();
    const double load_scale = context.shipped.farads_per_capacitance_unit();
    std::vector<timing::Arc> arcs;
    for (const auto& pin : context.kit.inputs) {
        const auto index = context.kit.index.find(pin);
        if (index == context.kit.index.end()) throw Error(context.cell + ": the kit gives no index for " + pin);
        const auto sides = logic::side_states(*function, context.kit.inputs, pin);
        if (sides.empty()) throw Error(context.cell + ": input " + pin + " never changes the output");
        for (const auto& side : sides) {
            timing::Arc arc;
            arc.pin = pin;
            arc.side = side.others;
            arc.side_text = deck::side_key(side.others, context.kit.inputs);
            arc.sense = side.sense;
            arc.only_state = sides.size() == 1;
            for (double slew : index->second.slews) arc.slews.push_back(timing::snap(slew * time_scale));
            for (double load : index->second.loads) arc.loads.push_back(timing::snap(load * load_scale));
            arcs.push_back(arc);
        }
    }
    return arcs;
}

timing::Measured read_measured(const CellContext& context, const std::vector<timing::Arc>& arcs,
                               const std::vector<std::string>& run_dirs)
{
    timing::Measured measured;
    for (const auto& dir : run_dirs) {
        const std::string path = dir + "/OMBER_TIM.tsv";
        if (!file_exists(path)) throw Error("timing results " + path + " are missing");
        timing::add_timing_rows(measured, read_tsv(path), arcs, context.corner_name.voltage,
                                context.shipped.slew_derate_from_library);
    }
    return measured;
}

std::vector<timing::Grid> grids_after(const std::vector<timing::Arc>& arcs, const timing::Measured& measured,
                                      size_t rounds, const timing::Limits& limits)
{
    std::vector<timing::Grid> grids;
    for (const auto& arc : arcs) {
        timing::Grid grid{arc.slews, arc.loads};
        for (size_t round = 0; round < rounds; ++round) grid = timing::refine(arc, grid, measured, limits);
        grids.push_back(grid);
    }
    return grids;
}

}  // namespace omber::flow
