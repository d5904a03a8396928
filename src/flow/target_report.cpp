// Leakage of a library's twins at its target corners
#include "flow/target_report.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

#include "common/error.hpp"
#include "common/text.hpp"
#include "corners/corners.hpp"
#include "corners/report.hpp"
#include "flow/characterise.hpp"
#include "flow/context.hpp"

namespace omber::flow {

std::string corner_condition(const std::string& corner)
{
    const auto parts = split(corner, '_');
    if (parts.size() != 3) throw Error("corner '" + corner + "' is not SECTION_TEMPERATURE_SUPPLY");
    return parts[0] + "_" + parts[2];
}

std::string leakage_run_dir(const std::string& runs, const std::string& cell, const std::string& corner,
                            const std::string& family)
{
    return runs + "/" + cell + "/" + corner_condition(corner) + "/" + family;
}

namespace {

std::string figure(const LeakageRow& row)
{
    if (!row.solved) return "unsolved";
    std::string text = format_general(row.total() * 1e9, 4);
    if (std::isfinite(row.gmin_shift) && std::fabs(row.gmin_shift) > gmin_flag) text += " g";
    return text;
}

std::string file_name(const std::string& path)
{
    return std::filesystem::path(path).filename().string();
}

}  // namespace

std::string target_leakage_report(const std::string& library, const std::string& kind,
                                  const std::vector<std::string>& cells, const std::string& runs,
                                  const std::string& made, const TargetReportOptions& options)
{
    const auto& families = options.families;
    if (families.empty() || families.front() != "leakage_corner")
        throw Error("the target report takes the leakage corner first, then the combined library if it is run");
    for (const auto& family : families)
        if (family != "leakage_corner" && family != "combined") throw Error("unknown model family '" + family + "'");
    const bool combined_run = families.size() > 1;

    // Target corners of the library, of the given conditions
    std::vector<std::string> corners;
    std::vector<std::string> conditions_found;
    const auto shipped = read_shipped_corners(library);
    for (const auto& target : plan_targets(shipped, target_sections(), target_temperatures())) {
        if (target.library != library) continue;
        const std::string key = corner_condition(target.name);
        if (!options.conditions.empty() &&
            std::find(options.conditions.begin(), options.conditions.end(), key) == options.conditions.end())
            continue;
        corners.push_back(target.name);
        if (std::find(conditions_found.begin(), conditions_found.end(), key) == conditions_found.end())
            conditions_found.push_back(key);
    }
    for (const auto& condition : options.conditions)
        if (std::find(conditions_found.begin(), conditions_found.end(), condition) == conditions_found.end())
            throw Error(condition + " gives no target corner of " + library);
    if (corners.empty()) throw Error(library + " has no target corners");
    const std::string top = options.as_section ? "## " : "# ";
    const std::string sub = options.as_section ? "### " : "## ";

    std::string body;
    std::vector<std::pair<std::string, std::string>> models;  // section, then each family's models
    std::map<std::string, std::vector<std::string>> borrowed;  // section and both files, then the cells
    size_t unsolved = 0, flagged = 0, states = 0;
    for (const auto& cell : cells) {
        // Read both families at every target corner, keyed by corner, family and state
        std::map<std::string, LeakageRow> rows;
        std::vector<std::string> order;
        std::string header_cell;
        for (const auto& corner : corners) {
            const auto context = load_cell(library, kind, cell, corner);
            header_cell = context.cell;
            const std::string section = context.corner_name.process;
            if (context.states_file != context.kit_file) {
                const std::string key =
                    section + "|" + file_name(context.states_file) + "|" + file_name(context.kit_file);
                auto& list = borrowed[key];
                if (std::find(list.begin(), list.end(), context.cell) == list.end()) list.push_back(context.cell);
            }
            const std::string temperature = format_number(context.corner_name.temperature);
            for (const auto& family : families) {
                const std::pair<std::string, std::string> entry = {section,
                                                                   leakage_models(context, family).description()};
                if (std::find(models.begin(), models.end(), entry) == models.end()) models.push_back(entry);
                size_t found = 0;
                const std::string dir = leakage_run_dir(runs, context.cell, corner, family);
                for (const auto& row : read_leakage(context, dir, true)) {
                    if (row.temperature != temperature || std::fabs(row.supply - context.corner_name.voltage) > 1e-9)
                        continue;
                    if (!rows.emplace(corner + "|" + family + "|" + row.when, row).second)
                        throw Error(context.cell + ": state " + row.when + " twice at " + corner + " on " + family);
                    if (corner == corners.front() && family == families.front()) order.push_back(row.when);
                    ++found;
                }
                if (found != context.kit.leakage_whens.size())
                    throw Error(context.cell + ": " + std::to_string(found) + " states at " + corner + " on " + family +
                                ", the kit lists " + std::to_string(context.kit.leakage_whens.size()));
            }
        }

        // One row per state, every family at each corner
        body += "\n" + sub + header_cell + "\n\n| state |";
        std::string rule = "|---|";
        for (const auto& corner : corners) {
            body += " " + corner + " leakage corner |" + (combined_run ? " combined |" : "");
            rule += combined_run ? "---|---|" : "---|";
        }
        body += "\n" + rule + "\n";
        for (const auto& when : order) {
            body += "| " + when + " |";
            for (const auto& corner : corners)
                for (const auto& family : families) {
                    const auto found = rows.find(corner + "|" + family + "|" + when);
                    if (found == rows.end())
                        throw Error(header_cell + ": no state " + when + " at " + corner + " on " + family);
                    body += " " + figure(found->second) + " |";
                    unsolved += !found->second.solved;
                    flagged += found->second.solved && std::isfinite(found->second.gmin_shift) &&
                               std::fabs(found->second.gmin_shift) > gmin_flag;
                    ++states;
                }
            body += "\n";
        }
    }

    std::string out = top + "Leakage of the " + library + " twins at the target corners\n\n" + made + "\n\n";
    out += "Each state is one operating point of the nominal device (sample 0, mismatch off) with static inputs, on "
           "the " + kind + " netlist. Its figure is the power drawn from VPWR and VPB, together with the power of "
           "the source that holds a latch node of a flip-flop, in nW. The leakage corner is the model family that a "
           "Liberty of the corner takes its leakage from" +
           (combined_run ? ", and the combined library is printed beside it.\n\n"
                         : ". The combined library is not run here; " + options.elsewhere + ".\n\n");
    out += combined_run ? "| section | leakage corner | combined library |\n|---|---|---|\n"
                        : "| section | leakage corner |\n|---|---|\n";
    for (size_t i = 0; i < models.size(); i += families.size()) {
        out += "| " + models[i].first + " |";
        for (size_t f = 0; f < families.size(); ++f) out += " " + models.at(i + f).second + " |";
        out += "\n";
    }
    out += "\n" + extrapolation_note() + "\n\n";
    for (const auto& [key, list] : borrowed) {
        const auto parts = split(key, '|');
        out += "At " + parts[0] + " the states of " + (list.size() == cells.size() ? "every cell" : join(list, ", ")) +
               " are the when strings of " + parts[1] + ", because " + parts[2] + " ships no leakage group for " +
               (list.size() == 1 ? "it" : "them") + ". ";
    }
    out += "A figure marked g moves by more than " + format_fixed(100 * gmin_flag, 0) + "% when gmin falls from "
           "1e-15 to 1e-16 S, and unsolved marks a state for which ngspice gave no operating point. Of the " +
           std::to_string(states) + " figures, " + std::to_string(flagged) + " are marked g and " +
           std::to_string(unsolved) + " are unsolved.\n";
    return out + body;
}

}  // namespace omber::flow
