// Own checks of the written Liberty
#include "check/checks.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>

#include "common/args.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "common/tsv.hpp"
#include "corners/corners.hpp"
#include "corners/kits.hpp"
#include "corners/report.hpp"
#include "deck/decks.hpp"
#include "deck/template.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "netlist/netlist.hpp"
#include "run/parse.hpp"

namespace omber::check {

LibertyFacts read_liberty_facts(const std::string& text, const std::string& source, bool require_leakage)
{
    const liberty::Group library = liberty::parse_library(text, source);
    LibertyFacts facts;
    facts.library_name = library.name();
    facts.temperature = library.number("nom_temperature");
    facts.voltage = library.number("nom_voltage");
    facts.corner = library.simple("default_operating_conditions");
    const double scale = liberty::unit_scale(library.simple("leakage_power_unit"), "W");
    for (const auto* cell : library.children("cell")) {
        LibertyCell entry;
        entry.name = cell->name();
        for (const auto* pin : cell->children("pin"))
            if (pin->simple("direction") == "input") entry.inputs.push_back(pin->name());
        for (const auto* group : cell->children("leakage_power")) {
            const std::string when = group->simple("when");
            entry.leakage.emplace_back(when, group->number("value") * scale);
            if (group->has("nominal_value")) entry.nominal[when] = group->number("nominal_value") * scale;
        }
        if (entry.leakage.empty() && require_leakage)
            throw Error(source + ": cell " + entry.name + " has no leakage_power group");
        facts.cells.push_back(entry);
    }
    if (facts.cells.empty()) throw Error(source + ": no cells");
    return facts;
}

double state_probability(const logic::Assignment& state, const std::map<std::string, double>& duties)
{
    double probability = 1;
    for (const auto& [pin, high] : state) {
        const auto found = duties.find(pin);
        if (found == duties.end()) throw Error("no duty for " + pin);
        if (found->second < 0 || found->second > 1) throw Error("duty of " + pin + " is outside 0 to 1");
        probability *= high ? found->second : 1 - found->second;
    }
    return probability;
}

double weighted_leakage(const LibertyCell& cell, const std::map<std::string, double>& duties)
{
    double total = 0, covered = 0;
    for (const auto& [when, watts] : cell.leakage) {
        const double probability = state_probability(logic::parse_when(when, cell.inputs), duties);
        total += probability * watts;
        covered += probability;
    }
    if (std::fabs(covered - 1) > 1e-9)
        throw Error(cell.name + ": leakage states cover " + format_number(covered) + " of the probability, not all");
    return total;
}

namespace {

Comparison compare(const std::string& name, double model, double reference, double allowed)
{
    Comparison row;
    row.name = name;
    row.model = model;
    row.reference = reference;
    row.allowed = allowed;
    row.passes = std::isfinite(model) && std::isfinite(reference) && std::fabs(model - reference) <= allowed;
    return row;
}

}  // namespace

std::string mean_state(const LibertyCell& cell)
{
    std::string chosen;
    double greatest = 0;
    for (const auto& [when, watts] : cell.leakage) {
        if (!cell.nominal.count(when)) continue;
        if (chosen.empty() || watts > greatest) {
            chosen = when;
            greatest = watts;
        }
    }
    return chosen;
}

Comparison playback_compare(const std::string& name, double liberty_watts, double simulated_watts, double vdd)
{
    return compare(name, liberty_watts, simulated_watts, std::max(0.05 * std::fabs(simulated_watts), 1e-12 * vdd));
}

Comparison ratio_compare(const std::string& name, double model, double reference)
{
    Comparison row = compare(name, model, reference, 0);
    const double ratio = model / reference;
    row.allowed = 0.25 * std::fabs(reference);
    row.passes = reference > 0 && std::isfinite(ratio) && ratio >= 0.8 && ratio <= 1.25;
    return row;
}

double gate_oxide_capacitance(const std::vector<std::pair<std::string, std::vector<double>>>& gates, double tox_n,
                              double tox_p)
{
    if (!(tox_n > 0) || !(tox_p > 0)) throw Error("oxide thickness must be positive");
    constexpr double eps_ox = 3.9 * 8.8541878128e-12;
    double total = 0;
    for (const auto& [model, size] : gates) {
        if (size.size() != 3 || !(size[0] > 0) || !(size[1] > 0) || !(size[2] >= 1))
            throw Error("gate of " + model + " needs w, l and a count");
        const bool n = model.find("nfet") != std::string::npos;
        const bool p = model.find("pfet") != std::string::npos;
        if (n == p) throw Error("cannot tell the polarity of " + model);
        total += eps_ox * size[0] * size[1] * 1e-12 * size[2] / (n ? tox_n : tox_p);
    }
    if (gates.empty()) throw Error("no gate on the pin");
    return total;
}

Comparison sta_compare(const std::string& name, double sta_watts, double expected_watts)
{
    return compare(name, sta_watts, expected_watts, 1e-3 * std::fabs(expected_watts));
}

std::string comparison_table(const std::vector<Comparison>& rows, const std::string& unit, double scale)
{
    std::string out = "| item | model (" + unit + ") | reference (" + unit + ") | error | allowed | result |\n";
    out += "|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        const double error = row.model - row.reference;
        const std::string pct = row.reference != 0 ? format_fixed(100.0 * error / row.reference, 2) + "%" : "-";
        out += "| " + row.name + " | " + format_general(row.model / scale, 5) + " | " +
               format_general(row.reference / scale, 5) + " | " + pct + " | " + format_general(row.allowed / scale, 3) +
               " " + unit + " | " + (row.passes ? "pass" : "FAIL") + " |\n";
    }
    return out;
}

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source)
{
    std::vector<PendingRow> rows;
    int number = 0;
    for (const std::string& line : split_lines(text)) {
        ++number;
        const std::string body = trim(line);
        if (body.empty() || body[0] == '#') continue;
        const size_t gap = body.find_first_of(" \t");
        if (gap == std::string::npos || trim(body.substr(gap)).empty())
            throw Error(source + ":" + std::to_string(number) + ": row without a reason: " + body);
        rows.push_back({body.substr(0, gap), trim(body.substr(gap))});
    }
    return rows;
}

std::vector<MissedPath> missed_paths(const std::vector<PendingRow>& pending, const std::string& corner)
{
    std::vector<MissedPath> rows;
    const std::string prefix = "missed-path:";
    for (const auto& row : pending) {
        if (!starts_with(row.key, prefix)) continue;
        const auto parts = split(row.key.substr(prefix.size()), '/');
        const auto arc = parts.size() == 3 ? split(parts[2], '-') : std::vector<std::string>{};
        if (parts.size() != 3 || arc.size() != 2 || parts[0].empty() || parts[1].empty() || arc[0].empty() ||
            arc[1].empty())
            throw Error("pending row " + row.key + " is not missed-path:CELL/CORNER/PIN-OUTPUT");
        if (parts[1] == corner) rows.push_back({row.key, parts[0], parts[1], arc[0], arc[1]});
    }
    return rows;
}

std::vector<std::string> compare_misses(const std::vector<PendingRow>& pending,
                                        const std::vector<std::pair<std::string, std::string>>& misses)
{
    std::vector<std::string> problems;
    for (const auto& [key, error] : misses) {
        const bool listed = std::any_of(pending.begin(), pending.end(), [&](const PendingRow& row) { return row.key == key; });
        if (!listed) problems.push_back(key + " is left out of the Liberty (" + error + ") but not listed in signoff/pending");
    }
    for (const auto& row : pending) {
        if (!starts_with(row.key, "missed:")) continue;
        const bool missed = std::any_of(misses.begin(), misses.end(), [&](const auto& miss) { return miss.first == row.key; });
        if (!missed) problems.push_back(row.key + " is listed in signoff/pending but passes now; remove the row");
    }
    return problems;
}

namespace {

void write_out(const std::string& path, const std::string& text)
{
    write_file_atomic(path, text);
    std::cerr << "omber: wrote " << path << "\n";
}

std::string section_of(const LibertyFacts& facts)
{
    return parse_corner_name(facts.corner).process;
}

}  // namespace

// Leakage states of every cell, simulated on the kit's own netlist file
int playback_deck(const Args& args)
{
    const std::string lib = args.get("lib");
    const LibertyFacts facts = read_liberty_facts(read_file(lib), lib);
    const LibraryInfo library = library_info(args.get("library"));

    // Play back on the kit's netlist file, or on the extractions that the check made itself, as they are
    std::vector<std::string> netlists = {library.netlist};
    if (!args.get_or("netlists", "").empty()) netlists = args.list("netlists");
    else if (library.netlist_format != "spice") throw Error("playback on a CDL netlist is not built yet");
    std::string kit_text, includes;
    for (const auto& netlist : netlists) {
        kit_text += read_file(netlist) + "\n";
        includes += ".include \"" + std::filesystem::absolute(netlist).string() + "\"\n";
    }
    includes.pop_back();
    const std::string vdd = format_number(facts.voltage);

    const long samples = parse_integer(args.get("samples"), "--samples");
    const long seed_base = parse_integer(args.get_or("seed-base", "1000"), "--seed-base");
    if (samples < 2) throw UsageError("--samples must be at least 2");
    if (seed_base < 1) throw UsageError("--seed-base must be positive");
    std::vector<std::string> numbers;
    for (long k = 1; k <= samples; ++k) numbers.push_back(std::to_string(k));

    std::string states, expect = "*@ OMBER_PLAY keys=cell,state values=i_vpwr,i_vpb\n";
    std::string instances, means, mean_expect;
    for (size_t c = 0; c < facts.cells.size(); ++c) {
        const auto& cell = facts.cells[c];
        const std::string prefix = "c" + std::to_string(c) + "_";
        const auto ports = netlist::subckt_ports(kit_text, cell.name);
        std::vector<std::string> nets;
        for (const auto& port : ports) nets.push_back(prefix + port);
        instances += "X" + std::to_string(c) + " " + join(nets, " ") + " " + cell.name + "\n";
        for (const auto& supply : {"VPWR", "VPB"}) instances += "V" + prefix + supply + " " + prefix + supply + " 0 " + vdd + "\n";
        for (const auto& ground : {"VGND", "VNB"}) instances += "V" + prefix + ground + " " + prefix + ground + " 0 0\n";
        for (const auto& input : cell.inputs) instances += "V" + prefix + input + " " + prefix + input + " 0 0\n";

        const auto inputs_of = [&](const std::string& when) {
            const auto state = logic::parse_when(when, cell.inputs);
            std::string lines;
            for (const auto& input : cell.inputs)
                lines += "alter V" + prefix + input + " dc=" + (state.at(input) ? vdd : "0") + "\n";
            return lines;
        };
        const std::string currents = " $&i(V" + prefix + "VPWR) $&i(V" + prefix + "VPB)\"\ndestroy all\n";

        // Nominal device in every state
        std::vector<std::string> whens;
        for (const auto& [when, watts] : cell.leakage) {
            states += inputs_of(when) + "op\necho \"OMBER_PLAY " + cell.name + " " + when + currents;
            whens.push_back(when);
        }
        expect += "*@ OMBER_PLAY cell=" + cell.name + " state=" + join(whens, ",") + "\n";

        // Fresh samples of one state with the mismatch switch on, each seeded before its reset
        const std::string chosen = mean_state(cell);
        if (chosen.empty()) continue;
        means += "* " + cell.name + " " + chosen + ", samples 1 to " + std::to_string(samples) +
                 "\nalterparam MC_MM_SWITCH=1\nforeach sample " + join(numbers, " ") + "\nlet seed = " +
                 std::to_string(seed_base) + " + $sample\nsetseed $&seed\nreset\n" + inputs_of(chosen) +
                 "op\necho \"OMBER_MC " + cell.name + " " + chosen + " $sample" + currents + "end\n";
        mean_expect += "*@ OMBER_MC cell=" + cell.name + " state=" + chosen + " sample=" + join(numbers, ",") + "\n";
    }
    if (!mean_expect.empty())
        expect += "*@ OMBER_MC keys=cell,state,sample values=i_vpwr,i_vpb\n" + mean_expect;
    expect.pop_back();
    states += means;
    if (!states.empty()) states.pop_back();

    const std::string text = deck::fill(deck::load_template("playback.sp"),
                                        {{"title", "omber playback " + facts.library_name + " on " +
                                                       leakage_corner_models(section_of(facts)).description()},
                                         {"expect", expect},
                                         {"models", leakage_corner_models(section_of(facts)).deck_lines()},
                                         {"netlists", includes},
                                         {"temperature", format_number(facts.temperature)},
                                         {"instances", instances},
                                         {"states", states}},
                                        "playback.sp");
    write_out(args.get("out"), text);
    return 0;
}

int playback_compare_command(const Args& args)
{
    const std::string lib = args.get("lib");
    const LibertyFacts facts = read_liberty_facts(read_file(lib), lib);
    const Tsv results = read_tsv(args.get("run") + "/OMBER_PLAY.tsv");
    const auto simulated_watts = [&](const Tsv& table, size_t row) {
        return -(table.number(row, "i_vpwr") + table.number(row, "i_vpb")) * facts.voltage;
    };

    // Sample 0 against nominal_value, or against the value where a group carries the nominal device alone
    std::vector<Comparison> rows;
    size_t expected = 0;
    for (const auto& cell : facts.cells) {
        for (const auto& [when, watts] : cell.leakage) {
            ++expected;
            const auto nominal = cell.nominal.find(when);
            const bool carried = nominal != cell.nominal.end();
            bool found = false;
            for (size_t r = 0; r < results.rows.size(); ++r) {
                if (results.at(r, "cell") != cell.name || results.at(r, "state") != when) continue;
                rows.push_back(playback_compare(cell.name + " " + when + (carried ? " nominal_value" : " value"),
                                                carried ? nominal->second : watts, simulated_watts(results, r),
                                                facts.voltage));
                found = true;
            }
            if (!found) throw Error("no playback result for " + cell.name + " " + when);
        }
    }
    if (rows.size() != expected || results.rows.size() != expected)
        throw Error("playback results do not match the library's states one to one");

    // The value of one state a cell against the mean of its fresh samples
    std::vector<Comparison> mean_rows;
    bool any_mean = false;
    for (const auto& cell : facts.cells) any_mean = any_mean || !mean_state(cell).empty();
    const std::string mean_path = args.get("run") + "/OMBER_MC.tsv";
    if (any_mean != file_exists(mean_path))
        throw Error(any_mean ? mean_path + " is missing, but the library carries nominal_value"
                             : mean_path + " exists, but the library carries no nominal_value");
    if (any_mean) {
        const Tsv samples = read_tsv(mean_path);
        size_t used = 0;
        for (const auto& cell : facts.cells) {
            const std::string chosen = mean_state(cell);
            if (chosen.empty()) continue;
            std::set<std::string> numbers;
            double sum = 0;
            for (size_t r = 0; r < samples.rows.size(); ++r) {
                if (samples.at(r, "cell") != cell.name) continue;
                if (samples.at(r, "state") != chosen)
                    throw Error(mean_path + ": " + cell.name + " holds state " + samples.at(r, "state") + ", not " + chosen);
                if (!numbers.insert(samples.at(r, "sample")).second)
                    throw Error(mean_path + ": " + cell.name + " sample " + samples.at(r, "sample") + " is repeated");
                sum += simulated_watts(samples, r);
            }
            if (numbers.size() < 2) throw Error(mean_path + ": fewer than 2 samples of " + cell.name + " " + chosen);
            used += numbers.size();
            const auto value = std::find_if(cell.leakage.begin(), cell.leakage.end(),
                                            [&](const auto& group) { return group.first == chosen; });
            mean_rows.push_back(playback_compare(cell.name + " " + chosen + " value, mean of " +
                                                     std::to_string(numbers.size()) + " samples",
                                                 value->second, sum / static_cast<double>(numbers.size()),
                                                 facts.voltage));
        }
        if (used != samples.rows.size()) throw Error(mean_path + " holds samples of a cell that the library does not");
    }

    bool passes = true;
    for (const auto& row : rows) passes = passes && row.passes;
    for (const auto& row : mean_rows) passes = passes && row.passes;
    const std::string table = comparison_table(rows, "nW", 1e-9);
    const std::string mean_table = mean_rows.empty() ? std::string() : comparison_table(mean_rows, "nW", 1e-9);
    std::cout << table << mean_table;
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"),
                  "# Own checks of " + facts.library_name + "\n\nGenerated by `make checks` (omber check).\n\n" +
                      (facts.temperature > model_temperature_limit ? extrapolation_note() + "\n\n" : std::string()) +
                      "## Leakage playback\n\nEvery when string of " + std::filesystem::path(lib).filename().string() +
                      " turned back into an input vector and simulated on " + args.get("netlist-origin") + ", on " +
                      leakage_corner_models(section_of(facts)).description() + " at " + format_number(facts.temperature) +
                      " C, the library's own temperature, with the mismatch switch off. A group that carries "
                      "nominal_value is compared on it, and any other on its value. Bound: 5% or 1 pA at the "
                      "supply.\n\n" + table +
                      (mean_rows.empty()
                           ? std::string()
                           : "\nFor one state a cell (the greatest value among those that carry nominal_value) the "
                             "value is compared with the mean of fresh samples with the mismatch switch on, sample k "
                             "seeded with the seed base plus k. Bound: 5% or 1 pA at the supply.\n\n" + mean_table) +
                      "\n" + (passes ? "All states pass.\n" : "Some states FAIL.\n"));
    std::cout << (passes ? "playback: all states pass\n" : "playback: FAIL\n");
    return passes ? 0 : 1;
}

int device_deck(const Args& args)
{
    const std::string lib = args.get("lib");
    const LibertyFacts facts = read_liberty_facts(read_file(lib), lib);
    const std::string polarity = args.get("polarity");
    if (polarity != "n" && polarity != "p") throw Error("--polarity must be n or p");
    const std::string vdd = format_number(facts.voltage);
    // An off pfet has source and gate at the supply and drain at ground; an nfet the other way round
    const std::string drain = polarity == "p" ? "0" : vdd;
    const std::string source = polarity == "p" ? vdd : "0";

    // One device alone, or one instance for each given sa:sb pair, all off side by side between the same rails
    const std::string size = "w=" + format_number(parse_number(args.get("w"), "--w")) +
                             " l=" + format_number(parse_number(args.get("l"), "--l"));
    std::string devices;
    if (args.given("lengths") && args.get("lengths").empty()) throw Error("--lengths names no sa:sb pair");
    if (!args.given("lengths")) {
        devices = "XDEVICE drain source source bulk " + args.get("model") + " " + size + "\n";
    } else {
        size_t index = 0;
        for (const auto& pair : args.list("lengths")) {
            const auto colon = pair.find(':');
            if (colon == std::string::npos) throw Error("--lengths takes sa:sb pairs, not '" + pair + "'");
            const double sa = parse_number(pair.substr(0, colon), "--lengths sa");
            const double sb = parse_number(pair.substr(colon + 1), "--lengths sb");
            if (!(sa > 0) || !(sb > 0)) throw Error("--lengths: sa and sb must be positive in '" + pair + "'");
            devices += "XDEVICE" + std::to_string(index++) + " drain source source bulk " + args.get("model") + " " +
                       size + " sa=" + format_number(sa) + " sb=" + format_number(sb) + "\n";
        }
    }
    devices.pop_back();
    const std::string text = deck::fill(deck::load_template("device.sp"),
                                        {{"title", "omber single device " + args.get("model") + " on " +
                                                       leakage_corner_models(section_of(facts)).description()},
                                         {"expect", "*@ OMBER_DEVICE keys=name values=i_drain,i_source,i_bulk\n"
                                                    "*@ OMBER_DEVICE name=off"},
                                         {"models", leakage_corner_models(section_of(facts)).deck_lines()},
                                         {"temperature", format_number(facts.temperature)},
                                         {"devices", devices},
                                         {"drain", drain},
                                         {"source", source},
                                         {"bulk", source},
                                         {"name", "off"}},
                                        "device.sp");
    write_out(args.get("out"), text);
    return 0;
}

int device_compare_command(const Args& args)
{
    const std::string lib = args.get("lib");
    const LibertyFacts facts = read_liberty_facts(read_file(lib), lib);
    const std::string cell_name = args.get("cell");
    const std::string when = args.get("state");
    const long count = parse_integer(args.get("count"), "--count");
    if (count < 1) throw Error("--count must be at least 1");
    const Tsv results = read_tsv(args.get("run") + "/OMBER_DEVICE.tsv");
    if (results.rows.size() != 1) throw Error("device run must hold one row");
    // Power drawn from the supply side of one device: source and bulk sit at the supply for a pfet
    const double single = args.get("polarity") == "p"
                              ? -(results.number(0, "i_source") + results.number(0, "i_bulk")) * facts.voltage
                              : results.number(0, "i_drain") * facts.voltage;
    // The single device is nominal, so it meets nominal_value where the group carries one
    double liberty_watts = NAN;
    std::string figure = "value";
    for (const auto& cell : facts.cells)
        if (cell.name == cell_name)
            for (const auto& [state, watts] : cell.leakage) {
                if (state != when) continue;
                const auto nominal = cell.nominal.find(state);
                liberty_watts = nominal == cell.nominal.end() ? watts : nominal->second;
                figure = nominal == cell.nominal.end() ? "value" : "nominal_value";
            }
    if (std::isnan(liberty_watts)) throw Error(lib + " has no state " + when + " for " + cell_name);
    const Comparison row = ratio_compare(cell_name + " " + when + " " + figure, liberty_watts, count * single);

    // The run held one device alone, or the cell's off devices side by side with their own sa and sb
    const std::string instances = args.get_or("instances", "");
    std::string devices_text = std::to_string(count), run_text;
    if (instances.empty()) {
        run_text = "One such device was run alone, and " + std::to_string(count) + " times its power is the reference,";
    } else {
        if (count != 1) throw Error("--instances needs --count 1, because the run already holds every device");
        devices_text = instances;
        run_text = "The run held these " + instances + " devices side by side, each with the sa and sb that the "
                   "playback's own extraction measured on the layout, and its power is the reference,";
    }
    const std::string table = comparison_table({row}, "nW", 1e-9);
    const bool listed_miss = args.flag("listed-miss");
    std::cout << table;
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"),
                  std::string(listed_miss ? "## Single-device comparison, listed miss\n\n" : "## Single-device comparison\n\n") +
                      "The reference takes state " + when + " of " + cell_name + " to leak through " + devices_text +
                      " parallel off " + args.get("model") + " devices (w = " + args.get("w") +
                      " um, l = " + args.get("l") + " um) with the full supply across each. " + run_text + " on " +
                      leakage_corner_models(section_of(facts)).description() + " at " +
                      format_number(facts.temperature) + " C. The ratio must lie "
                      "within 0.8 to 1.25.\n\n" + table + "\nReference run: " + format_general(single * 1e9, 5) +
                      " nW.\n" +
                      (listed_miss ? "\nThis case stands in signoff/pending as a listed miss with its reason, and it "
                                     "does not gate CI.\n"
                                   : ""));
    if (listed_miss) {
        // A listed miss that starts to pass must leave the pending list, so it fails here
        std::cout << (row.passes ? "device: listed miss now passes; remove it from signoff/pending\n"
                                 : "device: listed miss, still failing as listed\n");
        return row.passes ? 1 : 0;
    }
    std::cout << (row.passes ? "device: pass\n" : "device: FAIL\n");
    return row.passes ? 0 : 1;
}

namespace {

std::map<std::string, double> parse_duties(const std::string& text)
{
    const auto fields = split_whitespace(text);
    if (fields.empty() || fields.size() % 2) throw Error("duties must be pin and duty pairs");
    std::map<std::string, double> duties;
    for (size_t i = 0; i < fields.size(); i += 2)
        if (!duties.emplace(fields[i], parse_number(fields[i + 1], "duty of " + fields[i])).second)
            throw Error("duty of " + fields[i] + " given twice");
    return duties;
}

const LibertyCell& find_cell(const LibertyFacts& facts, const std::string& name)
{
    for (const auto& cell : facts.cells)
        if (cell.name == name) return cell;
    throw Error("library has no cell " + name);
}

}  // namespace

int sta_design(const Args& args)
{
    const std::string lib = args.get("lib");
    const LibertyFacts facts = read_liberty_facts(read_file(lib), lib);
    const LibertyCell& cell = find_cell(facts, args.get("cell"));
    const liberty::Group library = liberty::parse_library(read_file(lib), lib);
    std::vector<std::string> ports = cell.inputs, connections;
    std::string output;
    for (const auto* pin : library.child("cell", cell.name)->children("pin"))
        if (pin->simple("direction") == "output") output = pin->name();
    if (output.empty()) throw Error(cell.name + " has no output");
    ports.push_back(output);
    for (const auto& port : ports) connections.push_back("." + port + "(" + port + ")");
    std::string verilog = "// One instance of " + cell.name + ", written by omber check sta design\n";
    verilog += "module top (" + join(ports, ", ") + ");\n";
    for (const auto& input : cell.inputs) verilog += "  input " + input + ";\n";
    verilog += "  output " + output + ";\n";
    verilog += "  " + cell.name + " u0 (" + join(connections, ", ") + ");\nendmodule\n";
    write_out(args.get("out-dir") + "/top.v", verilog);
    return 0;
}

int sta_compare_command(const Args& args)
{
    const std::string lib = args.get("lib");
    const LibertyFacts facts = read_liberty_facts(read_file(lib), lib);
    const LibertyCell& cell = find_cell(facts, args.get("cell"));
    const auto duties = parse_duties(args.get("duties"));
    const double expected = weighted_leakage(cell, duties);

    double reported = NAN;
    int lines = 0;
    for (const std::string& line : split_lines(read_file(args.get("sta-log")))) {
        const auto fields = split_whitespace(line);
        if (fields.size() == 2 && fields[0] == "OMBER_STA_LEAKAGE") {
            reported = parse_number(fields[1], "OpenSTA leakage");
            ++lines;
        }
    }
    if (lines != 1) throw Error(args.get("sta-log") + ": expected one OMBER_STA_LEAKAGE line, found " + std::to_string(lines));
    const Comparison row = sta_compare(cell.name + " at duties " + args.get("duties"), reported, expected);
    const std::string table = comparison_table({row}, "nW", 1e-9);
    std::cout << table;
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"),
                  "## OpenSTA leakage\n\nOpenSTA's report_power on one instance of " + cell.name + " at input duties " +
                      args.get("duties") + " (toggle density 0), against the sum over the Liberty's leakage_power "
                      "groups of each state's probability times its value, computed apart. Bound: 0.1%.\n\n" + table);
    std::cout << (row.passes ? "sta: pass\n" : "sta: FAIL\n");
    return row.passes ? 0 : 1;
}

double wiring_capacitance(const std::vector<netlist::Capacitor>& capacitors, const std::string& node)
{
    double total = 0;
    for (const auto& capacitor : capacitors) {
        if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
            throw Error("capacitor " + capacitor.name + " has no finite, non-negative value");
        if ((capacitor.first == node) != (capacitor.second == node)) total += capacitor.farads;
    }
    return total;
}

int capacitance_command(const Args& args)
{
    const std::string lib = args.get("lib");
    const liberty::Group library = liberty::parse_library(read_file(lib), lib);
    const std::string cell_name = args.get("cell");
    const liberty::Group* cell = library.child("cell", cell_name);
    if (!cell) throw Error(lib + " has no cell " + cell_name);
    const double scale = liberty::header_facts(library, lib).farads_per_capacitance_unit();
    const std::string netlist_path = args.get("netlist");
    const auto subckt = netlist::parse_spice(read_file(netlist_path), netlist_path, {cell_name}).at(cell_name);
    const double tox_n = parse_number(args.get("tox-n"), "--tox-n");
    const double tox_p = parse_number(args.get("tox-p"), "--tox-p");

    std::vector<Comparison> rows;
    for (const auto* pin : cell->children("pin")) {
        if (pin->simple("direction") != "input") continue;
        std::vector<std::pair<std::string, std::vector<double>>> gates;
        for (const auto& device : subckt.devices) {
            if (device.nodes.at(1) != pin->name()) continue;
            const double count = device.has_param("m") ? device.param("m") : 1.0;
            gates.push_back({device.model, {device.param("w"), device.param("l"), count}});
        }
        rows.push_back(ratio_compare(cell_name + " " + pin->name(), pin->number("capacitance") * scale,
                                     gate_oxide_capacitance(gates, tox_n, tox_p) +
                                         wiring_capacitance(subckt.capacitors, pin->name())));
    }
    if (rows.empty()) throw Error(cell_name + " has no input pin");
    bool passes = true;
    for (const auto& row : rows) passes = passes && row.passes;
    const std::string table = comparison_table(rows, "fF", 1e-15);
    std::cout << table;
    if (!args.get_or("report", "").empty())
        write_out(args.get("report"),
                  "## Pin capacitance against the gate oxide\n\nEach input's Liberty capacitance against the oxide "
                  "capacitance of every gate on the pin in the imported netlist, 3.9 eps0 W L / tox, with tox " +
                      args.get("tox-n") + " m for nfets and " + args.get("tox-p") +
                      " m for pfets (the toxe of the kit's nshort and phighvt model cards), plus every extracted "
                      "capacitor with one end on the pin, counted once. Overlap, fringe and the Miller charge of "
                      "the capacitors to nodes that swing against the pin are left out, so the Liberty value should "
                      "lie a little above. The ratio must lie within 0.8 to 1.25.\n\n" + table);
    std::cout << (passes ? "capacitance: pass\n" : "capacitance: FAIL\n");
    return passes ? 0 : 1;
}

int misses_command(const Args& args)
{
    const std::string pending_path = args.get("pending");
    const auto pending = parse_pending(read_file(pending_path), pending_path);
    std::vector<std::pair<std::string, std::string>> misses;
    for (const auto& path : args.positional()) {
        const Tsv table = read_tsv(path);
        for (size_t r = 0; r < table.rows.size(); ++r) misses.emplace_back(table.at(r, "key"), table.at(r, "error"));
    }
    if (args.positional().empty()) throw Error("check misses needs the misses files of the written cells");
    const auto problems = compare_misses(pending, misses);
    for (const auto& problem : problems) std::cout << "misses: " << problem << "\n";
    std::cout << "misses: " << misses.size() << " arcs left out, " << (problems.empty() ? "all listed" : "FAIL") << "\n";
    return problems.empty() ? 0 : 1;
}

}  // namespace omber::check
