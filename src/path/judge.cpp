// Timed path against ngspice
#include "path/judge.hpp"

#include "liberty/table.hpp"

#include <cmath>
#include <cstdio>
#include <set>
#include <utility>

namespace chalk::path {

namespace {

using Literals = std::set<std::pair<std::string, bool>>;

[[noreturn]] void fail(const std::string& message)
{
    throw PathError(message);
}

std::string pin_name(std::size_t index, const std::string& pin)
{
    return instance_name(index) + "/" + pin;
}

// Pins in path order: path_in, then each stage's entry and output
std::vector<std::string> path_pins(const PathFile& path)
{
    std::vector<std::string> pins{"path_in"};
    for (std::size_t index = 0; index < path.stages.size(); ++index) {
        pins.push_back(pin_name(index, path.stages[index].entry));
        pins.push_back(pin_name(index, path.stages[index].output));
    }
    return pins;
}

std::string launch_text(Edge launch)
{
    return std::string("a ") + edge_name(launch) + " launch";
}

std::string stage_text(const PathFile& path, std::size_t index)
{
    return instance_name(index) + " (" + path.stages[index].cell + ")";
}

const PinRow& row_of(const PinTable& table, Edge launch, const std::string& pin)
{
    const PinRow* row = table.find(launch, pin);
    if (!row)
        fail(table.file + ": no arrival at " + pin + " for " + launch_text(launch));
    return *row;
}

void require_nonzero(double reference, const std::string& what)
{
    if (reference == 0)
        fail(what + " is zero, so no relative error can be given");
}

bool ends_with(const std::string& text, const std::string& suffix)
{
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

// Read a when as a conjunction of literals; "-" is the empty one
Literals when_literals(const ArcRow& arc, const PinTable& table)
{
    Literals literals;
    if (arc.when == "-")
        return literals;
    std::size_t start = 0;
    while (true) {
        std::size_t end = arc.when.find('&', start);
        std::string literal = arc.when.substr(start, end == std::string::npos ? std::string::npos : end - start);
        bool level = literal.empty() || literal.front() != '!';
        std::string pin = level ? literal : literal.substr(1);
        if (pin.empty() || pin.find_first_of("!|^*+()' ") != std::string::npos)
            fail(table.where(arc.line) + ": when '" + arc.when + "' is not a conjunction of pin literals");
        literals.emplace(pin, level);
        if (end == std::string::npos)
            break;
        start = end + 1;
    }
    return literals;
}

// Check that every pin of TABLE lies on the path and matches the edges of REFERENCE
void check_table(const PinTable& table, const std::vector<std::string>& pins, const PinTable* reference)
{
    std::set<std::string> known(pins.begin(), pins.end());
    for (const auto& row : table.pins)
        if (!known.count(row.pin))
            fail(table.where(row.line) + ": pin " + row.pin + " is not on the path");

    for (Edge launch : {Edge::rise, Edge::fall}) {
        for (const auto& pin : pins) {
            const PinRow& row = row_of(table, launch, pin);
            if (!reference)
                continue;
            const PinRow& other = row_of(*reference, launch, pin);
            if (row.edge != other.edge)
                fail(table.where(row.line) + ": " + pin + " has a " + edge_name(row.edge) + " edge, but " +
                     reference->where(other.line) + " gives it a " + edge_name(other.edge) + " edge for " +
                     launch_text(launch));
        }

        const PinRow& start = row_of(table, launch, "path_in");
        if (start.edge != launch)
            fail(table.where(start.line) + ": path_in has a " + edge_name(start.edge) + " edge in " +
                 launch_text(launch));
        if (start.arrival_ns != 0)
            fail(table.where(start.line) + ": path_in arrives at " + liberty::format_number(start.arrival_ns) +
                 " ns, and arrivals are taken from path_in, where they are 0");
    }
}

// Check that every arc line joins a stage's entry pin to its output
void check_arcs(const PinTable& table, const PathFile& path)
{
    for (const auto& arc : table.arcs) {
        bool found = false;
        for (std::size_t index = 0; index < path.stages.size() && !found; ++index) {
            const Stage& stage = path.stages[index];
            found = arc.instance == instance_name(index) && arc.from == stage.entry && arc.to == stage.output;
        }
        if (!found)
            fail(table.where(arc.line) + ": arc " + arc.instance + " " + arc.from + " -> " + arc.to +
                 " is not the entry-to-output arc of a stage");
    }
}

// Check that every wire line names a net of the path with its driver and load
void check_wires(const PinTable& table, const PathFile& path)
{
    for (const auto& wire : table.wires) {
        bool found = false;
        for (std::size_t index = 0; index + 1 < path.stages.size() && !found; ++index)
            found = wire.net == net_name(index) && wire.driver == pin_name(index, path.stages[index].output) &&
                    wire.load == pin_name(index + 1, path.stages[index + 1].entry);
        if (!found)
            fail(table.where(wire.line) + ": wire " + wire.net + " from " + wire.driver + " to " + wire.load +
                 " is not a net of the path");
    }
}

const liberty::Node& library_timing(const JudgeRequest& request, const std::string& cell, const Stage& stage,
                                    const ArcRow& arc, Edge entry_edge)
{
    // Pick by when, then by sense where the library has one group of each sense
    liberty::ArcFilter by_when;
    by_when.when = arc.when == "-" ? std::string() : arc.when;
    liberty::ArcFilter by_sense = by_when;
    by_sense.timing_sense = entry_edge == arc.edge ? "positive_unate" : "negative_unate";
    liberty::ArcFilter by_non_unate = by_when;
    by_non_unate.timing_sense = "non_unate";

    std::string first_error;
    for (const auto* filter : {&by_when, &by_sense, &by_non_unate}) {
        try {
            return liberty::find_arc(*request.library, cell, stage.output, stage.entry, *filter);
        } catch (const liberty::Error& error) {
            if (first_error.empty())
                first_error = error.what();
        }
    }
    fail(request.library_file + ": " + first_error);
}

// Enabled arc of stage INDEX, which must give the output's edge
const ArcRow& checked_arc(const JudgeRequest& request, std::size_t index, Edge launch)
{
    const PathFile& path = *request.path;
    const ArcRow& arc = enabled_arc(*request.opensta, path, index, launch);
    const PinRow& output = row_of(*request.opensta, launch, pin_name(index, path.stages[index].output));
    if (arc.edge != output.edge)
        fail(request.opensta->where(arc.line) + ": the enabled arc of " + stage_text(path, index) + " gives a " +
             edge_name(arc.edge) + " output, but " + output.pin + " has a " + edge_name(output.edge) + " edge");
    return arc;
}

// Delay of the stage after INDEX at both slews, from the library
SlewEffect slew_effect(const JudgeRequest& request, std::size_t index, Edge launch, double opensta_slew_ns,
                       double arc_slew_ns)
{
    const PathFile& path = *request.path;
    std::size_t next = index + 1;
    const Stage& stage = path.stages[next];
    const ArcRow& arc = checked_arc(request, next, launch);
    Edge entry_edge = row_of(*request.opensta, launch, pin_name(next, stage.entry)).edge;

    std::string cell = library_cell(*request.library, request.kit, stage.cell);
    const liberty::Node& timing = library_timing(request, cell, stage, arc, entry_edge);
    std::string kind = arc.edge == Edge::rise ? "cell_rise" : "cell_fall";
    auto table = liberty::read_table(*request.library, liberty::find_table(timing, kind), cell, stage.output);

    SlewEffect effect;
    effect.instance = instance_name(next);
    effect.cell = stage.cell;
    effect.when = arc.when;
    effect.table = kind;
    effect.load_pf = arc.load_pf;
    effect.delay_at_opensta_ns = liberty::lookup(table, opensta_slew_ns, arc.load_pf);
    effect.delay_at_arc_ns = liberty::lookup(table, arc_slew_ns, arc.load_pf);
    return effect;
}

// Report text

// Adding zero turns a negative zero into a plain one
std::string number_text(double value, int decimals, bool sign = false)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, sign ? "%+.*f" : "%.*f", decimals, value + 0.0);
    return buffer;
}

std::string picoseconds(double ns, int decimals = 1)
{
    return number_text(ns * 1000, decimals);
}

std::string signed_picoseconds(double ns, int decimals = 1)
{
    return number_text(ns * 1000, decimals, true);
}

std::string percent(double fraction)
{
    return number_text(fraction * 100, 2, true);
}

std::string optional_ps(const std::optional<double>& ns)
{
    return ns ? picoseconds(*ns) : "-";
}

std::string table_line(const std::vector<std::string>& cells)
{
    std::string line = "|";
    for (const auto& cell : cells)
        line += " " + cell + " |";
    return line + "\n";
}

std::string table_rule(std::size_t columns)
{
    return table_line(std::vector<std::string>(columns, "---"));
}

std::string code(const std::string& text)
{
    return "`" + text + "`";
}

std::string launch_title(Edge launch)
{
    return launch == Edge::rise ? "Rising launch" : "Falling launch";
}

std::string path_result(const LaunchJudgement& launch)
{
    return launch.path_within() ? "within 10 %" : "missed 10 %";
}

std::string stage_table(const LaunchJudgement& launch, bool with_kit)
{
    std::vector<std::string> header{"Stage", "Cell", "Entry -> output", "OpenSTA delay (ps)", "ngspice delay (ps)",
                                    "Delay error (ps)", "Delay error (%)", "OpenSTA slew (ps)", "ngspice slew (ps)",
                                    "Slew error (%)", "OpenSTA wire (ps)", "ngspice wire (ps)"};
    if (with_kit)
        header.push_back("Kit library delay (ps)");
    std::string text = table_line(header) + table_rule(header.size());
    for (const auto& stage : launch.stages) {
        std::vector<std::string> cells{
            stage.instance,
            code(stage.cell),
            stage.entry + " " + edge_name(stage.entry_edge) + " -> " + stage.output + " " + edge_name(stage.output_edge),
            picoseconds(stage.opensta_delay_ns),
            picoseconds(stage.ngspice_delay_ns),
            signed_picoseconds(stage.opensta_delay_ns - stage.ngspice_delay_ns),
            percent((stage.opensta_delay_ns - stage.ngspice_delay_ns) / stage.ngspice_delay_ns),
            picoseconds(stage.opensta_slew_ns),
            picoseconds(stage.ngspice_slew_ns),
            percent((stage.opensta_slew_ns - stage.ngspice_slew_ns) / stage.ngspice_slew_ns),
            optional_ps(stage.opensta_wire_ns),
            optional_ps(stage.ngspice_wire_ns)};
        if (with_kit)
            cells.push_back(optional_ps(stage.kit_delay_ns));
        text += table_line(cells);
    }
    return text;
}

std::string slew_table(const Judgement& judgement)
{
    std::vector<std::string> header{"Launch", "Stage", "Cell", "Enabled arc when", "OpenSTA slew (ps)",
                                    "Arc slew (ps)", "Difference (%)", "Next stage", "Next arc when", "Table", "Load (pF)",
                                    "Next delay at OpenSTA slew (ps)", "Next delay at arc slew (ps)", "Effect (ps)"};
    std::string text = table_line(header) + table_rule(header.size());
    for (const auto& launch : judgement.launches) {
        for (const auto& finding : launch.slew_findings) {
            std::vector<std::string> cells{edge_name(launch.launch), finding.instance, code(finding.cell),
                                           code(finding.when), picoseconds(finding.opensta_slew_ns, 2),
                                           picoseconds(finding.arc_slew_ns, 2), percent(finding.difference())};
            if (finding.effect) {
                const SlewEffect& effect = *finding.effect;
                cells.insert(cells.end(), {effect.instance + " " + code(effect.cell), code(effect.when), effect.table,
                                           liberty::format_number(effect.load_pf),
                                           picoseconds(effect.delay_at_opensta_ns, 2),
                                           picoseconds(effect.delay_at_arc_ns, 2),
                                           signed_picoseconds(effect.effect_ns(), 2)});
            } else {
                cells.insert(cells.end(), {"none (last stage)", "-", "-", "-", "-", "-", "-"});
            }
            text += table_line(cells);
        }
    }
    return text;
}

} // namespace

bool LaunchJudgement::path_within() const
{
    return std::fabs(path_error()) <= path_limit;
}

bool LaunchJudgement::sdf_within() const
{
    return sdf_worst_ns <= sdf_limit_ns;
}

const LaunchJudgement* Judgement::sdf_worst() const
{
    const LaunchJudgement* worst = nullptr;
    for (const auto& launch : launches)
        if (!worst || launch.sdf_worst_ns > worst->sdf_worst_ns)
            worst = &launch;
    return worst;
}

bool Judgement::passed() const
{
    for (const auto& launch : launches)
        if (!launch.path_within() || !launch.sdf_within())
            return false;
    return !launches.empty();
}

std::string library_cell(const liberty::Node& library, const std::string& kit, const std::string& cell)
{
    std::string exact = kit + "__" + cell;
    std::vector<std::string> found;
    for (const auto* group : library.groups("cell")) {
        std::string name = group->first_name();
        if (name == exact || ends_with(name, "_" + exact))
            found.push_back(name);
    }
    if (found.size() == 1)
        return found.front();
    if (found.empty())
        fail("the library has no cell " + exact + " or *_" + exact + " for kit " + kit);
    std::string names;
    for (const auto& name : found)
        names += " " + name;
    fail("kit " + kit + " matches several cells for " + cell + ":" + names);
}

const ArcRow& enabled_arc(const PinTable& table, const PathFile& path, std::size_t index, Edge launch)
{
    const Stage& stage = path.stages[index];
    Literals ties;
    for (const auto& tie : stage.ties)
        ties.emplace(tie.pin, tie.level);

    // Gather the stage's arcs and those that its ties enable
    std::vector<const ArcRow*> arcs;
    std::vector<const ArcRow*> matches;
    bool every_without_when = true;
    for (const auto& arc : table.arcs) {
        if (arc.launch != launch || arc.instance != instance_name(index) || arc.from != stage.entry ||
            arc.to != stage.output)
            continue;
        arcs.push_back(&arc);
        every_without_when = every_without_when && arc.when == "-";
        if (when_literals(arc, table) == ties)
            matches.push_back(&arc);
    }
    std::string where = table.file + ": stage " + stage_text(path, index) + " in " + launch_text(launch);
    if (arcs.empty())
        fail(where + " has no arc line from " + stage.entry + " to " + stage.output);

    // Take the one arc of a cell without when arcs, whatever its ties
    if (matches.empty() && every_without_when && arcs.size() == 1)
        return *arcs.front();
    if (matches.size() == 1)
        return *matches.front();

    std::string ties_shown = stage.ties.empty() ? "no ties" : "ties " + ties_text(stage.ties);
    std::string lines;
    for (const auto* arc : matches.empty() ? arcs : matches)
        lines += " " + std::to_string(arc->line) + " (" + arc->when + ")";
    if (matches.empty())
        fail(where + ": no arc line matches " + ties_shown + "; the arc lines are" + lines);
    fail(where + ": " + std::to_string(matches.size()) + " arc lines match " + ties_shown + ", at lines" + lines);
}

void check_request(const JudgeRequest& request)
{
    const PathFile& path = *request.path;
    auto pins = path_pins(path);

    check_table(*request.opensta, pins, nullptr);
    check_table(*request.sdf, pins, request.opensta);
    check_table(*request.ngspice, pins, request.opensta);
    if (request.kit_opensta)
        check_table(*request.kit_opensta, pins, request.opensta);
    for (const auto* table : {request.opensta, request.sdf, request.kit_opensta}) {
        if (!table)
            continue;
        check_arcs(*table, path);
        check_wires(*table, path);
    }

    for (const auto& stage : path.stages)
        library_cell(*request.library, request.kit, stage.cell);
}

LaunchJudgement judge_launch(const JudgeRequest& request, Edge launch)
{
    const PathFile& path = *request.path;
    LaunchJudgement result;
    result.launch = launch;

    // Tabulate each stage and the net after it
    auto arrival = [&](const PinTable& table, const std::string& pin) { return row_of(table, launch, pin).arrival_ns; };
    for (std::size_t index = 0; index < path.stages.size(); ++index) {
        const Stage& stage = path.stages[index];
        std::string entry = pin_name(index, stage.entry);
        std::string output = pin_name(index, stage.output);

        StageFigures figures;
        figures.instance = instance_name(index);
        figures.cell = stage.cell;
        figures.entry = stage.entry;
        figures.output = stage.output;
        figures.entry_edge = row_of(*request.opensta, launch, entry).edge;
        figures.output_edge = row_of(*request.opensta, launch, output).edge;
        figures.opensta_delay_ns = arrival(*request.opensta, output) - arrival(*request.opensta, entry);
        figures.ngspice_delay_ns = arrival(*request.ngspice, output) - arrival(*request.ngspice, entry);
        figures.opensta_slew_ns = row_of(*request.opensta, launch, output).slew_ns;
        figures.ngspice_slew_ns = row_of(*request.ngspice, launch, output).slew_ns;
        if (index + 1 < path.stages.size()) {
            std::string next = pin_name(index + 1, path.stages[index + 1].entry);
            figures.opensta_wire_ns = arrival(*request.opensta, next) - arrival(*request.opensta, output);
            figures.ngspice_wire_ns = arrival(*request.ngspice, next) - arrival(*request.ngspice, output);
        }
        if (request.kit_opensta)
            figures.kit_delay_ns = arrival(*request.kit_opensta, output) - arrival(*request.kit_opensta, entry);

        require_nonzero(figures.ngspice_delay_ns, request.ngspice->file + ": the delay of " + stage_text(path, index));
        require_nonzero(figures.ngspice_slew_ns, request.ngspice->file + ": the slew at " + output);
        result.stages.push_back(figures);
    }

    // Take the path delay at the last output
    std::string last = pin_name(path.stages.size() - 1, path.stages.back().output);
    result.opensta_path_ns = arrival(*request.opensta, last);
    result.ngspice_path_ns = arrival(*request.ngspice, last);
    if (request.kit_opensta)
        result.kit_path_ns = arrival(*request.kit_opensta, last);
    require_nonzero(result.ngspice_path_ns, request.ngspice->file + ": the path delay");

    // Compare the SDF run with the SPEF run at every pin
    for (const auto& pin : path_pins(path)) {
        double difference = std::fabs(arrival(*request.sdf, pin) - arrival(*request.opensta, pin));
        if (result.sdf_worst_pin.empty() || difference > result.sdf_worst_ns) {
            result.sdf_worst_ns = difference;
            result.sdf_worst_pin = pin;
        }
    }

    // Compare each output slew with its enabled arc's
    for (std::size_t index = 0; index < path.stages.size(); ++index) {
        const Stage& stage = path.stages[index];
        const ArcRow& arc = checked_arc(request, index, launch);
        const PinRow& output = row_of(*request.opensta, launch, pin_name(index, stage.output));

        SlewFinding finding;
        finding.instance = instance_name(index);
        finding.cell = stage.cell;
        finding.when = arc.when;
        finding.opensta_slew_ns = output.slew_ns;
        finding.arc_slew_ns = arc.slew_ns;
        require_nonzero(arc.slew_ns, request.opensta->where(arc.line) + ": the arc's slew");
        if (std::fabs(finding.difference()) <= slew_limit)
            continue;
        if (index + 1 < path.stages.size())
            finding.effect = slew_effect(request, index, launch, output.slew_ns, arc.slew_ns);
        result.slew_findings.push_back(finding);
    }
    return result;
}

std::string launch_verdict(const std::string& kit, const LaunchJudgement& launch)
{
    return "path-judge: " + kit + " " + edge_name(launch.launch) + " path " + picoseconds(launch.opensta_path_ns) +
           " ps OpenSTA, " + picoseconds(launch.ngspice_path_ns) + " ps ngspice, " + percent(launch.path_error()) +
           " % (limit 10 %): " + (launch.path_within() ? "within" : "missed");
}

std::string sdf_verdict(const std::string& kit, const Judgement& judgement)
{
    const LaunchJudgement* worst = judgement.sdf_worst();
    if (!worst)
        return "path-judge: " + kit + " SDF round trip not judged";
    return "path-judge: " + kit + " SDF round trip worst " + picoseconds(worst->sdf_worst_ns, 2) + " ps at " +
           worst->sdf_worst_pin + " " + edge_name(worst->launch) + " launch (limit 0.1 ps): " +
           (worst->sdf_within() ? "within" : "missed");
}

std::string slew_verdict(const std::string& kit, const Judgement& judgement)
{
    std::size_t count = 0;
    for (const auto& launch : judgement.launches)
        count += launch.slew_findings.size();
    return "path-judge: " + kit + " " + std::to_string(count) + " stage output" + (count == 1 ? "" : "s") +
           " with an OpenSTA slew more than 5 % off the enabled arc's";
}

std::string judgement_section(const JudgeRequest& request, const Judgement& judgement)
{
    std::string text = "## " + request.kit + "\n\n";

    // State the verdict and its misses
    std::vector<std::string> misses;
    for (const auto& launch : judgement.launches) {
        if (!launch.path_within())
            misses.push_back("The " + std::string(edge_name(launch.launch)) + " launch misses the 10 % limit on the path delay (" +
                             percent(launch.path_error()) + " %).");
        if (!launch.sdf_within())
            misses.push_back("The SDF run differs from the SPEF run by " + picoseconds(launch.sdf_worst_ns, 2) +
                             " ps at " + launch.sdf_worst_pin + " in the " + edge_name(launch.launch) +
                             " launch, beyond 0.1 ps.");
    }
    if (misses.empty()) {
        text += "The path passes. OpenSTA is within 10 % of ngspice on the path delay for both launches, and the "
                "SDF run repeats every arrival of the SPEF run within 0.1 ps.\n";
    } else {
        text += "The path fails.";
        for (const auto& miss : misses)
            text += " " + miss;
        text += "\n";
    }

    // Tabulate each launch and give its path delay
    for (const auto& launch : judgement.launches) {
        text += "\n### " + launch_title(launch.launch) + "\n\n";
        text += stage_table(launch, request.kit_opensta != nullptr);
        text += "\nThe path delay is " + picoseconds(launch.opensta_path_ns) + " ps from OpenSTA and " +
                picoseconds(launch.ngspice_path_ns) + " ps from ngspice, an error of " + percent(launch.path_error()) +
                " %, " + path_result(launch) + ".";
        if (launch.kit_path_ns) {
            double error = (*launch.kit_path_ns - launch.ngspice_path_ns) / launch.ngspice_path_ns;
            text += " The kit's own library, timed as shipped, gives " + picoseconds(*launch.kit_path_ns) + " ps (" +
                    percent(error) + " %).";
        }
        text += "\n";
    }

    // Give the worst SDF difference
    const LaunchJudgement* worst = judgement.sdf_worst();
    text += "\n### SDF round trip\n\n";
    if (worst)
        text += "The worst arrival difference between the SDF and the SPEF run is " +
                picoseconds(worst->sdf_worst_ns, 2) + " ps, at " + worst->sdf_worst_pin + " in the " +
                edge_name(worst->launch) + " launch, " + (worst->sdf_within() ? "within" : "beyond") +
                " the 0.1 ps limit.\n";

    // List the slews off their enabled arc
    text += "\n### Slews against the enabled arc\n\n";
    bool any = false;
    for (const auto& launch : judgement.launches)
        any = any || !launch.slew_findings.empty();
    if (!any) {
        text += "At every stage OpenSTA's output slew is within 5 % of the slew of the arc that the ties enable, "
                "so no next-stage delay is affected.\n";
        return text;
    }
    text += "OpenSTA takes a pin's slew as the worst over every arc into it, including a `when` arc that a tie "
            "disables. At the stages below it differs from the enabled arc's slew by more than 5 %. The effect "
            "is the next stage's delay from the library table at OpenSTA's slew minus at the arc's slew, both "
            "at the load of the next stage's arc line. It is reported and does not fail the path.\n\n";
    text += slew_table(judgement);
    return text;
}

Judgement judge_path(const JudgeRequest& request)
{
    check_request(request);
    Judgement judgement;
    for (Edge launch : {Edge::rise, Edge::fall})
        judgement.launches.push_back(judge_launch(request, launch));
    return judgement;
}

}  // namespace chalk::path
