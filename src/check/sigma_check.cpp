// Second simulation of sigma
#include "check/sigma_check.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "corners/kits.hpp"
#include "deck/template.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"
#include "model/table.hpp"
#include "model/variability.hpp"

namespace omber::check {

namespace {

const std::string sigma_tag = "OMBER_SIGMA";

// A port of one copy: the supplies and outputs get a net of their own, the rest are shared
std::string copy_net(const deck::CellSetup& setup, const std::string& port, long copy)
{
    const bool own = port == "VPWR" || port == "VPB" ||
                     std::find(setup.outputs.begin(), setup.outputs.end(), port) != setup.outputs.end();
    return own ? port + "_" + std::to_string(copy) : port;
}

long copy_count(const Args& args)
{
    const long copies = parse_integer(args.get("copies"), "--copies");
    if (copies < 2) throw Error("--copies must be at least 2 for a sample sigma");
    return copies;
}

}  // namespace

std::string sigma_deck(const SigmaDeck& deck)
{
    const deck::CellSetup& setup = deck.setup;
    if (deck.copies < 2) throw Error("sigma deck: at least 2 copies are needed");
    if (deck.seed < 1) throw Error("sigma deck: the seed must be positive");
    if (!(setup.vdd > 0)) throw Error("sigma deck: supply must be positive");
    if (deck.state_name.empty() || deck.state_name.find_first_of(" \t\",") != std::string::npos)
        throw Error("sigma deck: state name '" + deck.state_name + "' must be one word without commas");

    // Copies, their supplies and result lines
    std::string copies, results;
    std::vector<std::string> numbers;
    for (long k = 1; k <= deck.copies; ++k) {
        const std::string number = std::to_string(k);
        numbers.push_back(number);
        std::vector<std::string> nets;
        for (const auto& port : setup.ports) nets.push_back(copy_net(setup, port, k));
        copies += "X" + number + " " + join(nets, " ") + " " + setup.cell + "\n";
        copies += "VVPWR_" + number + " VPWR_" + number + " 0 " + format_number(setup.vdd) + "\n";
        copies += "VVPB_" + number + " VPB_" + number + " 0 " + format_number(setup.vdd) + "\n";
        results += "echo \"" + sigma_tag + " " + number + " $&i(VVPWR_" + number + ") $&i(VVPB_" + number + ")";
        for (const auto& output : setup.outputs) results += " $&v(" + output + "_" + number + ")";
        results += "\"\n";
    }
    copies.pop_back();
    results.pop_back();

    // Inputs at the state's levels
    std::string inputs;
    for (const auto& pin : setup.inputs) {
        const auto level = deck.state.find(pin);
        if (level == deck.state.end()) throw Error("sigma deck: state " + deck.state_name + " lacks " + pin);
        inputs += deck::source_name(pin) + " " + pin + " 0 " + (level->second ? format_number(setup.vdd) : "0") + "\n";
    }
    if (!inputs.empty()) inputs.pop_back();

    std::string fields = "values=i_vpwr,i_vpb";
    for (const auto& output : setup.outputs) fields += ",v_" + output;
    const std::string expect = "*@ " + sigma_tag + " keys=copy " + fields + "\n*@ " + sigma_tag + " copy=" +
                               join(numbers, ",");

    return deck::fill(deck::load_template("sigma.sp"),
                      {{"title", setup.title},
                       {"expect", expect},
                       {"models", setup.models},
                       {"netlist", setup.netlist},
                       {"copies", copies},
                       {"inputs", inputs},
                       {"seed", std::to_string(deck.seed)},
                       {"options", deck::solver_options()},
                       {"temperature", format_number(deck.temperature)},
                       {"results", results}},
                      "sigma.sp");
}

std::vector<double> copy_log10_leakage(const Tsv& results, double supply, long copies, const std::string& source)
{
    if (static_cast<long>(results.rows.size()) != copies)
        throw Error(source + ": " + std::to_string(results.rows.size()) + " copies where " + std::to_string(copies) +
                    " were run");
    std::vector<double> values;
    for (size_t r = 0; r < results.rows.size(); ++r) {
        const double watts = -(results.number(r, "i_vpwr") + results.number(r, "i_vpb")) * supply;
        if (!std::isfinite(watts) || !(watts > 0))
            throw Error(source + ": copy " + results.at(r, "copy") + " draws no leakage");
        values.push_back(std::log10(watts));
    }
    return values;
}

double sigma_standard_error(size_t count)
{
    if (count < 2) throw Error("a standard error of sigma needs at least 2 values");
    return 1 / std::sqrt(2.0 * static_cast<double>(count - 1));
}

double sigma_ratio(double model_sigma, double copies_sigma)
{
    if (!std::isfinite(model_sigma) || !std::isfinite(copies_sigma) || model_sigma < 0 || copies_sigma < 0)
        throw Error("sigma must be a finite number, not negative");
    if (copies_sigma == 0) return model_sigma == 0 ? 0 : INFINITY;
    return model_sigma / copies_sigma;
}

bool sigma_ratio_within(double ratio)
{
    return std::isfinite(ratio) && ratio >= sigma_ratio_low && ratio <= sigma_ratio_high;
}

int sigma_deck_command(const Args& args)
{
    const auto context = flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));
    if (!context.kit.flops.empty()) throw Error(context.cell + ": the sigma deck takes combinational cells only");
    const std::string out = args.get("out");
    const std::string dir = std::filesystem::path(out).parent_path().string();
    if (dir.empty()) throw Error("--out must name a file inside a run folder");
    const std::string section = context.corner_name.process + "_mm";

    SigmaDeck deck;
    deck.setup = flow::cell_setup(context, dir, "omber sigma " + context.cell + " " + context.corner,
                                  combined_models(section));
    deck.state_name = args.get("state");
    deck.state = logic::parse_when(deck.state_name, context.kit.inputs);
    if (std::find(context.kit.leakage_whens.begin(), context.kit.leakage_whens.end(), deck.state_name) ==
        context.kit.leakage_whens.end())
        throw Error(context.cell + " has no leakage state written '" + deck.state_name + "'");
    deck.temperature = context.corner_name.temperature;
    deck.copies = copy_count(args);
    deck.seed = parse_integer(args.get("seed"), "--seed");
    write_file_atomic(out, sigma_deck(deck));
    return 0;
}

int sigma_compare_command(const Args& args)
{
    const auto context = flow::load_cell(args.get("library"), args.get("kind"), args.get("cell"), args.get("corner"));
    const std::string when = args.get("state");
    const auto state = logic::parse_when(when, context.kit.inputs);
    const long copies = copy_count(args);
    const double vdd = context.corner_name.voltage;
    const double temperature = context.corner_name.temperature;

    // The model's row of the state and temperature at the grid centre
    const std::string model_path = args.get("model");
    if (!file_exists(model_path)) throw Error("model file " + model_path + " is missing");
    const auto rows = model::read_model_table(read_tsv(model_path), model_path);
    const model::ModelRow* found = nullptr;
    for (const auto& row : rows) {
        if (row.identity.library != context.library.key || row.identity.kind != context.kind ||
            row.identity.cell != context.cell || row.identity.section != context.corner_name.process ||
            row.identity.supply != vdd || row.state != when || row.temp != temperature || row.dpoly_nm != 0 ||
            row.dactive_nm != 0)
            continue;
        if (found) throw Error(model_path + ": " + when + " at " + format_number(temperature) + " C is given twice");
        found = &row;
    }
    if (!found)
        throw Error(model_path + " has no row of " + context.cell + " " + when + " at " + format_number(temperature) +
                    " C and the grid centre");
    if (found->samples < 2) throw Error(model_path + ": the model row holds fewer than 2 samples");

    // The copies, each at its intended output level
    const std::string run = args.get("run");
    const std::string results_path = run + "/OMBER_SIGMA.tsv";
    if (!file_exists(results_path)) throw Error("sigma run " + results_path + " is missing");
    const Tsv results = read_tsv(results_path);
    for (size_t r = 0; r < results.rows.size(); ++r)
        for (const auto& output : context.kit.outputs)
            flow::check_output_level(context.kit, output, state, results.number(r, "v_" + output), vdd,
                                     results_path + " copy " + results.at(r, "copy"));
    const auto values = copy_log10_leakage(results, vdd, copies, results_path);
    const double copies_sigma = model::sample_sigma(values);

    const double ratio = sigma_ratio(found->sigma_log10, copies_sigma);
    const bool passes = sigma_ratio_within(ratio);
    std::cout << "sigma: " << context.cell << " " << when << " at " << format_number(temperature)
              << " C, grid centre: model " << format_general(found->sigma_log10, 4) << " decades ("
              << found->samples << " samples), " << copies << " copies " << format_general(copies_sigma, 4)
              << " decades, ratio " << format_general(ratio, 4) << " (bound " << format_fixed(sigma_ratio_low, 3)
              << " to " << format_fixed(sigma_ratio_high, 3) << ", standard error of each sigma about "
              << format_fixed(100 * sigma_standard_error(values.size()), 1) << "%)\n";
    std::cout << (passes ? "sigma: pass\n" : "sigma: FAIL\n");
    return passes ? 0 : 1;
}

}  // namespace omber::check
