// Characterisation of one cell at one corner
#include "cellrun.hpp"

#include "grid.hpp"
#include "template.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <stdexcept>

namespace chalk::characterise {

namespace {

// Time before the first edge, so that the operating point settles
constexpr double lead_time = 20e-12;

// Longest time step of a transient that times an output. The grid is checked on these runs, and
// a hundredth of a slow window alone leaves crossings tenths of a picosecond early.
constexpr double switching_step_limit = 5e-12;

// Most rounds of the midpoint sweep before the cell fails
constexpr int midpoint_rounds = 4;

// Most simulations in the search for the largest load
constexpr int search_limit = 24;

// A settled output is this close to its rail, as a fraction of the supply
constexpr double settle_fraction = 0.01;

// A clamped output moves at most this much while its input ramps
constexpr double held_swing_volts = 1e-3;

const std::vector<std::string> input_names = {"start1", "start2", "ramp1",    "ramp2",       "window",
                                              "in1",    "inearly1", "inlate1", "charge1",    "slewcharge1",
                                              "in2",    "inearly2", "inlate2", "charge2",    "slewcharge2"};

std::vector<std::string> with(std::vector<std::string> names, const std::vector<std::string>& more)
{
    names.insert(names.end(), more.begin(), more.end());
    return names;
}

const std::vector<std::string> switching_names =
    with(input_names, {"load", "out1", "early1", "late1", "settle1", "out2", "early2", "late2", "settle2"});

const std::vector<std::string> held_names = with(input_names, {"swing1", "swing2"});

// Write a list for compose with one spare copy of its last entry, because
// ngspice refuses to index a vector of length one
std::string join(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += spice_number(value) + ' ';
    return text + spice_number(values.back());
}

std::string indexes(size_t count)
{
    std::string text;
    for (size_t index = 0; index < count; ++index) {
        if (!text.empty())
            text += ' ';
        text += std::to_string(index);
    }
    return text;
}

std::vector<double> rounded(std::vector<double> values)
{
    for (double& value : values)
        value = round_significant(value);
    return values;
}

double interpolate(const std::map<double, double>& curve, double x)
{
    if (curve.empty())
        throw MeasureError("no transition is known yet to size the windows");
    if (curve.size() == 1 || x <= curve.begin()->first)
        return curve.begin()->second;
    auto upper = curve.lower_bound(x);
    if (upper == curve.end())
        upper = std::prev(curve.end());
    if (upper == curve.begin())
        ++upper;
    auto lower = std::prev(upper);
    double share = (x - lower->first) / (upper->first - lower->first);
    return lower->second + share * (upper->second - lower->second);
}

// When text of a side state, empty for a cell with no side input
std::string state_when(const State& sides, const std::vector<std::string>& order)
{
    return sides.empty() ? std::string() : when_text(sides, order);
}

// Output edge of a transient that gives the rising or the falling output
int output_edge(bool negative, bool output_rising)
{
    bool first_rises = !negative;
    return first_rises == output_rising ? 0 : 1;
}

// Delay and transition of one output edge over points [row][column]
StateTable edge_table(const std::vector<std::vector<const SwitchingResult*>>& points, int edge)
{
    StateTable table;
    for (const auto& row : points) {
        table.delay.emplace_back();
        table.transition.emplace_back();
        for (const SwitchingResult* point : row) {
            table.delay.back().push_back(point->edge[edge].delay);
            table.transition.back().push_back(point->edge[edge].transition);
        }
    }
    return table;
}

// Midpoint of the interval above INDEX, rounded as the grid is
double interval_middle(const std::vector<double>& axis, size_t index)
{
    return round_significant((axis[index] + axis[index + 1]) / 2);
}

// Midpoints of the intervals whose lower end is not checked yet
std::vector<double> open_midpoints(const std::vector<double>& axis, const std::set<double>& checked)
{
    std::vector<double> middles;
    for (size_t index = 0; index + 1 < axis.size(); ++index)
        if (!checked.count(axis[index]))
            middles.push_back(interval_middle(axis, index));
    return middles;
}

// Name of a grid point for the log: "10 ps, 0.5 fF"
std::string point_text(double slew, double load)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4g ps, %.4g fF", slew * 1e12, load * 1e15);
    return buffer;
}

}  // namespace

std::string ArcFailure::name() const
{
    std::string text = cell + " " + output + " from " + pin + (when.empty() ? "" : " when " + when);
    if (type != TimingType::combinational)
        text += std::string(" ") + timing_type_name(type);
    return text;
}

bool midpoint_misses(const std::vector<StateTable>& neighbours, const std::vector<StateTable>& centres)
{
    if (neighbours.size() != centres.size())
        throw std::invalid_argument("a midpoint needs the same states as its neighbours");
    CombinedTable sides = slowest_state(neighbours);
    CombinedTable centre = slowest_state(centres);
    if (sides.delay.size() != 1 || sides.delay[0].size() != 2 || centre.delay.size() != 1 ||
        centre.delay[0].size() != 1)
        throw std::invalid_argument("a midpoint is judged on one row of two neighbours and one centre");
    if (misses((sides.delay[0][0] + sides.delay[0][1]) / 2, centre.delay[0][0]))
        return true;
    if (sides.transition.empty() != centre.transition.empty())
        throw std::invalid_argument("a midpoint and its neighbours differ in having transitions");
    return !sides.transition.empty() &&
           misses((sides.transition[0][0] + sides.transition[0][1]) / 2, centre.transition[0][0]);
}

CellVerdict cell_split(const std::vector<StateTable>& corners, const std::vector<StateTable>& edges,
                       const std::vector<StateTable>& centres, double slew_share, double load_share)
{
    if (corners.size() != edges.size() || corners.size() != centres.size())
        throw std::invalid_argument("a grid cell needs the same states at its corners, edges and centre");
    if (!(slew_share > 0 && slew_share < 1 && load_share > 0 && load_share < 1))
        throw std::invalid_argument("a grid cell's midpoint lies outside it");
    CombinedTable corner = slowest_state(corners);
    CombinedTable edge = slowest_state(edges);
    CombinedTable centre = slowest_state(centres);
    auto shaped = [](const CombinedTable& table, size_t rows, size_t columns) {
        return table.delay.size() == rows && table.delay[0].size() == columns;
    };
    if (!shaped(corner, 2, 2) || !shaped(edge, 1, 2) || !shaped(centre, 1, 1))
        throw std::invalid_argument("a grid cell is judged on 2 by 2 corners, 1 by 2 edges and one centre");
    if (corner.transition.empty() != edge.transition.empty() || corner.transition.empty() != centre.transition.empty())
        throw std::invalid_argument("a grid cell's points differ in having transitions");

    // Interpolate each quantity along the slews on both loads, then across to the centre
    CellVerdict verdict;
    auto judge = [&](const std::vector<std::vector<double>>& corners_of, const std::vector<std::vector<double>>& edges_of,
                     double centre_value) {
        double low = corners_of[0][0] + slew_share * (corners_of[1][0] - corners_of[0][0]);
        double high = corners_of[0][1] + slew_share * (corners_of[1][1] - corners_of[0][1]);
        for (int side = 0; side < 2; ++side) {
            double ratio = miss_ratio(side == 0 ? low : high, edges_of[0][side]);
            if (ratio > verdict.ratio)
                verdict = {ratio > 1 ? Split::slew : Split::none, ratio};
        }
        double interpolated = low + load_share * (high - low);
        double ratio = miss_ratio(interpolated, centre_value);
        if (ratio > verdict.ratio) {
            double slew_part = (low - edges_of[0][0]) + load_share * ((high - edges_of[0][1]) - (low - edges_of[0][0]));
            double load_part = (interpolated - centre_value) - slew_part;
            Split axis = std::fabs(slew_part) >= std::fabs(load_part) ? Split::slew : Split::load;
            verdict = {ratio > 1 ? axis : Split::none, ratio};
        }
    };
    judge(corner.delay, edge.delay, centre.delay[0][0]);
    if (!corner.transition.empty())
        judge(corner.transition, edge.transition, centre.transition[0][0]);
    return verdict;
}

double library_transition(const SwitchingResult& result)
{
    if (!result.driven[0] && !result.driven[1])
        throw std::invalid_argument("a transient that moves no output has no transition");
    double largest = 0;
    for (int edge = 0; edge < 2; ++edge)
        if (result.driven[edge])
            largest = std::max(largest, result.edge[edge].transition);
    return largest;
}

CellRun::CellRun(CellSpec spec, Condition condition, Thresholds thresholds, std::string decks, std::string folder)
    : spec_(std::move(spec)),
      condition_(std::move(condition)),
      thresholds_(thresholds),
      decks_(std::move(decks)),
      folder_(std::move(folder))
{
    // List every sensitizing state under the arc that holds it
    const CellArcs& arcs = spec_.arcs;
    arc_failures_.assign(arcs.arcs.size(), std::string());
    pin_failures_.assign(arcs.pins.size(), std::string());
    for (size_t arc = 0; arc < arcs.arcs.size(); ++arc) {
        const ArcPlan& plan = arcs.arcs[arc];
        size_t pin = arcs.pins.size();
        for (size_t index = 0; index < arcs.pins.size(); ++index)
            if (arcs.pins[index].output == plan.output && arcs.pins[index].input == plan.input)
                pin = index;
        if (pin == arcs.pins.size())
            throw MeasureError(spec_.name + ": arc from " + plan.input + " has no states");
        const InputStates& states = arcs.pins[pin];
        for (size_t state : plan.states) {
            if (state >= states.sensitizing.size())
                throw MeasureError(spec_.name + ": arc from " + plan.input + " names a state it lacks");
            const SideState& side = states.sensitizing[state];
            std::string when = state_when(side.sides, states.sides);

            // Refuse an enable that acts on its rise, since the enable sweep disables on the rising edge first
            if (plan.type != TimingType::combinational && side.sense != Sense::negative)
                throw MeasureError(spec_.name + ": input " + plan.input + " enables " + plan.output +
                                   " as it rises, and only enables that act as they fall are characterised");
            if (plan.type == TimingType::three_state_disable) {
                Disable disable;
                disable.pin = pin;
                disable.state = state;
                disable.arc = arc;
                disable.when = when;
                disable.level = side.level;
                disables_.push_back(disable);
                continue;
            }

            Probe probe;
            probe.pin = pin;
            probe.state = state;
            probe.arc = arc;
            probe.when = when;
            probe.negative = side.sense == Sense::negative;
            probe.enable = plan.type == TimingType::three_state_enable;
            probe.level = side.level;
            probe.first_rises = probe.enable ? !side.level : !probe.negative;
            probes_.push_back(probe);
        }
    }
    if (probes_.empty())
        throw MeasureError(spec_.name + " has no arc to characterise");

    // Take the states in which the output floats
    disabled_ = disabled_states(arcs, spec_.output);
    if (three_state() != !disabled_.empty())
        throw MeasureError(spec_.name + ": output " + spec_.output + " has three_state '" + spec_.three_state +
                           "' and " + std::to_string(disabled_.size()) + " states that disable it");
}

double CellRun::ramp(double slew, bool rising) const
{
    double span = rising ? thresholds_.slew_upper_rise - thresholds_.slew_lower_rise
                         : thresholds_.slew_upper_fall - thresholds_.slew_lower_fall;
    return slew * thresholds_.derate / span;
}

double CellRun::settle_estimate(double load) const
{
    return interpolate(transition_by_load_, load);
}

double CellRun::window(double slew, double load) const
{
    double longest_ramp = std::max(ramp(slew, true), ramp(slew, false));
    return longest_ramp + 0.2e-9 + 6 * settle_estimate(load);
}

std::vector<double> CellRun::held_windows(const std::vector<double>& slews) const
{
    std::vector<double> windows;
    for (double slew : slews)
        windows.push_back(std::max(ramp(slew, true), ramp(slew, false)) + 0.3e-9);
    return windows;
}

void CellRun::write_circuit()
{
    Fields fields;
    fields["cell"] = spec_.name;
    fields["corner"] = condition_.corner;
    fields["vdd"] = spice_number(condition_.vdd);
    fields["temp"] = spice_number(condition_.temperature);
    fields["models"] = condition_.models;
    fields["section"] = condition_.section;
    fields["netlist"] = spec_.netlist;
    std::vector<std::string> inputs = spec_.input_names();
    fields["input_sources"] = input_sources(inputs);

    // Map the subcircuit's ports onto the bench's nets
    std::string ports;
    for (const auto& port : spec_.ports) {
        std::string net;
        if (std::find(inputs.begin(), inputs.end(), port) != inputs.end()) {
            net = input_node(port);
        } else if (port == spec_.output) {
            net = "out";
        } else {
            for (const auto& pg : spec_.pg_pins)
                if (pg.name == port)
                    net = (pg.type == "primary_power" || pg.type == "nwell") ? "vpwr" : "vgnd";
        }
        if (net.empty())
            throw MeasureError(spec_.name + ": port " + port + " of " + spec_.netlist +
                               " is neither an input, the output nor a supply");
        ports += (ports.empty() ? "" : " ") + net;
    }
    for (const auto& input : inputs)
        if (std::find(spec_.ports.begin(), spec_.ports.end(), input) == spec_.ports.end())
            throw MeasureError(spec_.name + ": " + spec_.netlist + " has no port " + input);
    fields["ports"] = ports;

    std::string deck = fill_file(decks_ + "/cell.cir", fields);

    // Add the release switch and the pull resistor ahead of .end, for a three-state output only
    if (three_state()) {
        size_t end = deck.rfind("\n.end");
        if (end == std::string::npos)
            throw MeasureError(decks_ + "/cell.cir has no .end line");
        deck.insert(end + 1, "\n" + fill_file(decks_ + "/three_state.cir", {{"output", spec_.output}}));
    }
    std::ofstream out(folder_ + "/cell.cir");
    out << deck;
    if (!out)
        throw MeasureError("cannot write " + folder_ + "/cell.cir");
}

BlockSetup CellRun::setup_for(size_t pin, const State& sides, const std::string& when, bool output_rises) const
{
    BlockSetup setup;
    setup.cell = spec_.name;
    setup.output = spec_.output;
    setup.inputs = spec_.input_names();
    setup.pin = spec_.arcs.pins[pin].input;
    setup.sides = sides;
    setup.when = when;
    setup.output_rises = output_rises;
    setup.vdd = condition_.vdd;
    setup.lead = lead_time;
    setup.thresholds = thresholds_;
    return setup;
}

Fields CellRun::sweep_fields(const BlockSetup& setup, const std::vector<double>& slews,
                             const std::vector<double>& windows) const
{
    std::vector<double> ramps1;
    std::vector<double> ramps2;
    for (double slew : slews) {
        ramps1.push_back(ramp(slew, true));
        ramps2.push_back(ramp(slew, false));
    }
    Fields fields = block_fields(setup);
    fields["ramps1"] = join(ramps1);
    fields["ramps2"] = join(ramps2);
    fields["windows"] = join(windows);
    fields["points"] = indexes(slews.size());
    fields["step_limit"] = spice_number(switching_step_limit);
    return fields;
}

std::string CellRun::next_label(const std::string& kind, const std::string& pin, const std::string& when,
                                const std::string& purpose)
{
    return kind + "-" + std::to_string(++blocks_) + "-" + pin + (when.empty() ? "" : "-" + when) + "-" + purpose;
}

int CellRun::edge_of(const Probe& probe, bool rising) const
{
    if (!probe.enable)
        return output_edge(probe.negative, rising);

    // An enable that acts as it falls turns the output on in the second edge
    return rising == probe.level ? 1 : -1;
}

void CellRun::set_switch(bool closed)
{
    Fields fields = {{"cell", spec_.name}, {"action", closed ? "close" : "open"}, {"level", closed ? "1" : "0"}};
    session_->send(fill_file(decks_ + "/switch.ctl", fields), closed ? "close switch" : "open switch");
}

bool CellRun::active(const Probe& probe) const
{
    return arc_failures_[probe.arc].empty();
}

bool CellRun::swept(const Probe& probe) const
{
    return active(probe) && !probe.dropped;
}

void CellRun::fail_arc(size_t arc, const std::string& reason)
{
    if (arc_failures_[arc].empty())
        arc_failures_[arc] = reason;
}

std::string CellRun::pin_failure(size_t pin) const
{
    if (!pin_failures_[pin].empty())
        return pin_failures_[pin];
    for (const auto& probe : probes_) {
        if (probe.pin != pin || active(probe))
            continue;
        const ArcPlan& plan = spec_.arcs.arcs[probe.arc];
        ArcFailure failed{spec_.name, plan.output, plan.input, plan.when, {}, {}, {}, plan.type};
        return "arc " + failed.name() + " failed";
    }
    return {};
}

namespace {

// Reason for a failed block: the first meas that ngspice refused, else what broke
std::string block_failure(const std::string& label, const std::string& error, const Reply& reply)
{
    if (!reply.failed_measures.empty())
        return "block " + label + ": failed meas " + reply.failed_measures.front();
    return "block " + label + ": " + error;
}

}  // namespace

std::vector<SwitchingResult> CellRun::read_input_only(const std::vector<Record>& records,
                                                      const std::vector<double>& slews, const std::string& label,
                                                      bool clamped) const
{
    double vdd = condition_.vdd;
    std::vector<SwitchingResult> results;
    for (size_t index = 0; index < slews.size(); ++index) {
        const Record& record = records[index];
        std::string where = "point " + std::to_string(index);
        SwitchingResult result;
        result.slew = slews[index];
        result.block = label;
        result.point = static_cast<int>(index);
        for (int edge = 0; edge < 2; ++edge) {
            std::string suffix = std::to_string(edge + 1);
            bool input_rises = edge == 0;
            double start = record.at("start" + suffix);
            double ramp_now = record.at("ramp" + suffix);
            double input = record.at("in" + suffix) - start;
            double early = record.at("inearly" + suffix) - start;
            double late = record.at("inlate" + suffix) - start;
            double charge = record.at("charge" + suffix);
            double slew_charge = record.at("slewcharge" + suffix);

            // Check the input crossings and the sign of each window's charge
            if (!(input > 0 && input <= ramp_now * 1.001))
                throw MeasureError("input crossing outside its ramp at " + where);
            if (!(early > 0 && late > early && late <= ramp_now * 1.001))
                throw MeasureError("input slew crossings out of order or outside the ramp at " + where);
            if (input_rises ? !(charge < 0 && slew_charge < 0) : !(charge > 0 && slew_charge > 0))
                throw MeasureError("input charge of edge " + suffix + " has the wrong sign at " + where);
            if (clamped && record.at("swing" + suffix) > held_swing_volts)
                throw MeasureError("the clamped output moved at " + where);

            EdgeResult& out = result.edge[edge];
            out.charge = charge;
            out.swing = input_rises ? thresholds_.input_rise * vdd : vdd - thresholds_.input_fall * vdd;
            out.capacitance = std::fabs(charge) / out.swing;
            out.slew_charge = slew_charge;
            out.slew_swing = input_rises ? (thresholds_.slew_upper_rise - thresholds_.slew_lower_rise) * vdd
                                         : (thresholds_.slew_upper_fall - thresholds_.slew_lower_fall) * vdd;
            out.slew_capacitance = std::fabs(slew_charge) / out.slew_swing;
        }
        results.push_back(result);
    }
    return results;
}

std::vector<SwitchingResult> CellRun::read_switching(const std::vector<Record>& records, const Points& points,
                                                     const std::string& label, bool output_rises) const
{
    std::vector<double> slews;
    for (const auto& point : points)
        slews.push_back(point.first);
    auto results = read_input_only(records, slews, label, false);

    double vdd = condition_.vdd;
    for (size_t index = 0; index < points.size(); ++index) {
        const Record& record = records[index];
        std::string where = "point " + std::to_string(index);
        SwitchingResult& result = results[index];
        result.load = points[index].second;
        for (int edge = 0; edge < 2; ++edge) {
            std::string suffix = std::to_string(edge + 1);
            double start = record.at("start" + suffix);
            double window_now = record.at("window");
            double input = record.at("in" + suffix) - start;
            double output = record.at("out" + suffix) - start;
            double early = record.at("early" + suffix) - start;
            double late = record.at("late" + suffix) - start;
            double settle = record.at("settle" + suffix);

            // Check the output crossings lie inside this edge's window and the output settled
            if (!(output > 0 && output < window_now && early > 0 && late > early && late < window_now))
                throw MeasureError("output crossings out of order or outside the window at " + where);
            bool rising = (edge == 0) == output_rises;
            double rail = rising ? vdd : 0;
            if (std::fabs(settle - rail) > settle_fraction * vdd)
                throw MeasureError("output had not settled by the end of edge " + suffix + " at " + where);

            result.edge[edge].delay = output - input;
            result.edge[edge].transition = (late - early) / thresholds_.derate;
        }
    }
    return results;
}

std::optional<std::vector<SwitchingResult>> CellRun::switching(const Probe& probe, const Points& points,
                                                               const std::vector<double>& windows,
                                                               const std::string& purpose)
{
    if (probe.enable)
        return enabling(probe, points, windows, purpose);
    const InputStates& states = spec_.arcs.pins[probe.pin];
    std::vector<double> slews;
    std::vector<double> loads;
    for (const auto& [slew, load] : points) {
        slews.push_back(slew);
        loads.push_back(load);
    }
    BlockSetup setup = setup_for(probe.pin, states.sensitizing[probe.state].sides, probe.when, !probe.negative);
    Fields fields = sweep_fields(setup, slews, windows);
    fields["loads"] = join(loads);
    std::string label = next_label("switching", states.input, probe.when, purpose);
    Reply reply = session_->send(fill_file(decks_ + "/switching.ctl", fields), label);
    try {
        auto records =
            collect(reply.lines, "switching", static_cast<int>(points.size()), switching_names, states.input, probe.when);
        return read_switching(records, points, label, !probe.negative);
    } catch (const MeasureError& error) {
        fail_arc(probe.arc, block_failure(label, error.what(), reply));
        return std::nullopt;
    }
}

std::optional<std::vector<SwitchingResult>> CellRun::enabling(const Probe& probe, const Points& points,
                                                               const std::vector<double>& windows,
                                                               const std::string& purpose)
{
    const InputStates& states = spec_.arcs.pins[probe.pin];
    std::vector<double> slews;
    std::vector<double> loads;
    for (const auto& [slew, load] : points) {
        slews.push_back(slew);
        loads.push_back(load);
    }
    BlockSetup setup = setup_for(probe.pin, states.sensitizing[probe.state].sides, probe.when, probe.first_rises);
    Fields fields = sweep_fields(setup, slews, windows);
    fields["loads"] = join(loads);
    fields["off_time"] = spice_number(off_time);
    fields["hold_time"] = spice_number(hold_time);
    std::string label = next_label("enable", states.input, probe.when, purpose);
    Reply reply = session_->send(fill_file(decks_ + "/enable.ctl", fields), label);
    try {
        auto records =
            collect(reply.lines, "enable", static_cast<int>(points.size()), enable_names, states.input, probe.when);
        auto results = read_input_only(records, slews, label, false);
        for (size_t index = 0; index < points.size(); ++index) {
            EnableEdge edge = read_enable_edge(records[index], probe.level, condition_.vdd, thresholds_,
                                               settle_fraction);
            SwitchingResult& result = results[index];
            result.load = loads[index];
            result.driven[0] = false;
            result.edge[1].delay = edge.delay;
            result.edge[1].transition = edge.transition;
        }
        return results;
    } catch (const MeasureError& error) {
        fail_arc(probe.arc, block_failure(label, error.what(), reply));
        return std::nullopt;
    }
}

std::optional<std::vector<DisablePoint>> CellRun::disabling(const Disable& disable, const std::vector<double>& slews)
{
    const InputStates& states = spec_.arcs.pins[disable.pin];
    std::vector<double> windows;
    for (double slew : slews)
        windows.push_back(disable_window(ramp(slew, true)));
    double vdd = condition_.vdd;
    BlockSetup setup = setup_for(disable.pin, states.sensitizing[disable.state].sides, disable.when, !disable.level);
    Fields fields = sweep_fields(setup, slews, windows);
    fields["held"] = spice_number(disable.level ? (1 - hold_fraction) * vdd : hold_fraction * vdd);
    fields["fraction"] = spice_number(current_fraction);
    fields["off_dir1"] = disable.level ? "fall" : "rise";
    fields["step_limit"] = spice_number(disable_step_limit);
    std::string label = next_label("disable", states.input, disable.when, "slews");
    Reply reply = session_->send(fill_file(decks_ + "/disable.ctl", fields), label);
    try {
        auto records =
            collect(reply.lines, "disable", static_cast<int>(slews.size()), disable_names, states.input, disable.when);
        return read_disable(records, slews, label, disable.level);
    } catch (const MeasureError& error) {
        fail_arc(disable.arc, block_failure(label, error.what(), reply));
        return std::nullopt;
    }
}

void CellRun::output_capacitance(const std::vector<double>& slews)
{
    // Hold every input in each state that floats the output, and ramp the output through the clamp
    for (const auto& state : disabled_) {
        BlockSetup setup;
        setup.cell = spec_.name;
        setup.output = spec_.output;
        setup.inputs = spec_.input_names();
        setup.pin = spec_.output;
        setup.sides = state;
        setup.when = when_text(state, setup.inputs);
        setup.vdd = condition_.vdd;
        setup.lead = lead_time;
        setup.thresholds = thresholds_;
        Fields fields = output_fields(setup);
        std::vector<double> ramps1;
        std::vector<double> ramps2;
        for (double slew : slews) {
            ramps1.push_back(ramp(slew, true));
            ramps2.push_back(ramp(slew, false));
        }
        fields["ramps1"] = join(ramps1);
        fields["ramps2"] = join(ramps2);
        fields["windows"] = join(held_windows(slews));
        fields["points"] = indexes(slews.size());
        std::string label = next_label("output", spec_.output, setup.when, "slews");
        Reply reply = session_->send(fill_file(decks_ + "/output.ctl", fields), label);
        try {
            auto records =
                collect(reply.lines, "output", static_cast<int>(slews.size()), input_names, spec_.output, setup.when);
            output_runs_.push_back(read_input_only(records, slews, label, false));
        } catch (const MeasureError& error) {
            output_failure_ = block_failure(label, error.what(), reply);
            output_runs_.clear();
            return;
        }
    }
}

std::optional<std::vector<SwitchingResult>> CellRun::held(const Probe& probe, const std::vector<double>& slews)
{
    const InputStates& states = spec_.arcs.pins[probe.pin];
    BlockSetup setup = setup_for(probe.pin, states.sensitizing[probe.state].sides, probe.when, probe.first_rises);
    Fields fields = sweep_fields(setup, slews, held_windows(slews));
    std::string label = next_label("held", states.input, probe.when, "slews");
    Reply reply = session_->send(fill_file(decks_ + "/held.ctl", fields), label);
    try {
        auto records = collect(reply.lines, "held", static_cast<int>(slews.size()), held_names, states.input, probe.when);
        return read_input_only(records, slews, label, true);
    } catch (const MeasureError& error) {
        fail_arc(probe.arc, block_failure(label, error.what(), reply));
        return std::nullopt;
    }
}

std::optional<std::vector<SwitchingResult>> CellRun::insensitive(size_t pin, size_t state,
                                                                 const std::vector<double>& slews)
{
    const InputStates& states = spec_.arcs.pins[pin];
    std::string when = state_when(states.insensitive[state], states.sides);
    BlockSetup setup = setup_for(pin, states.insensitive[state], when, false);
    Fields fields = sweep_fields(setup, slews, held_windows(slews));
    std::string label = next_label("insensitive", states.input, when, "slews");
    Reply reply = session_->send(fill_file(decks_ + "/free.ctl", fields), label);
    try {
        auto records = collect(reply.lines, "insensitive", static_cast<int>(slews.size()), input_names, states.input, when);
        return read_input_only(records, slews, label, false);
    } catch (const MeasureError& error) {
        pin_failures_[pin] = block_failure(label, error.what(), reply);
        return std::nullopt;
    }
}

double CellRun::search_transition(double slew, double load, double window_now)
{
    double largest = 0;
    bool measured = false;
    for (const auto& probe : probes_) {
        if (!active(probe))
            continue;
        auto result = switching(probe, {{slew, load}}, {window_now}, "search");
        if (!result)
            continue;
        largest = std::max(largest, library_transition(result->front()));
        measured = true;
    }
    if (!measured)
        throw MeasureError(spec_.name + ": every arc failed in the search for max_capacitance");
    return largest;
}

double CellRun::find_max_capacitance(double slew)
{
    double target = spec_.output_max_transition;
    double load = first_load;
    double window_now = std::max(ramp(slew, true), ramp(slew, false)) + 1e-9;
    int runs = 0;

    // Climb by factors of four until the transition passes the limit
    std::pair<double, double> below{0, 0};
    std::pair<double, double> above{0, 0};
    for (;;) {
        if (++runs > search_limit)
            throw MeasureError(spec_.name + ": no load up to " + std::to_string(load) + " F reaches max_transition");
        double transition = search_transition(slew, load, window_now);
        transition_by_load_[load] = transition * thresholds_.derate;
        if (transition >= target) {
            above = {load, transition};
            break;
        }
        below = {load, transition};
        double next = load * 4;
        window_now = std::max(ramp(slew, true), ramp(slew, false)) + 0.2e-9 +
                     6 * transition * thresholds_.derate * (next / load);
        load = next;
    }
    if (below.first == 0)
        throw MeasureError(spec_.name + ": the smallest load already passes max_transition");

    // Close in by false position, since the transition is nearly linear in load
    for (;;) {
        if (++runs > search_limit)
            throw MeasureError(spec_.name + ": the search for max_capacitance did not converge");
        double guess = round_significant(below.first + (target - below.second) * (above.first - below.first) /
                                                           (above.second - below.second));
        transition_by_load_[guess] = target * thresholds_.derate;
        double transition = search_transition(slew, guess, window(slew, guess));
        transition_by_load_[guess] = transition * thresholds_.derate;
        if (std::fabs(transition - target) <= 1e-3 * target)
            return guess;
        if (transition < target)
            below = {guess, transition};
        else
            above = {guess, transition};
    }
}

void CellRun::screen(CellResult& result)
{
    const CellArcs& arcs = spec_.arcs;
    std::vector<ScreenPoint> places = screen_points(result.slews.size(), result.loads.size());
    Points points;
    std::vector<double> windows;
    std::vector<std::string> names;
    for (const auto& place : places) {
        double slew = result.slews[place.slew];
        double load = result.loads[place.load];
        points.push_back({slew, load});
        windows.push_back(window(slew, load));
        names.push_back(point_text(slew, load));
    }

    // Screen each data arc without when that holds more than one state. Each
    // state of an enable arc alone gives one output edge, so none is screened.
    for (size_t arc = 0; arc < arcs.arcs.size(); ++arc) {
        const ArcPlan& plan = arcs.arcs[arc];
        if (!plan.when.empty() || plan.states.size() < 2 || plan.type != TimingType::combinational)
            continue;
        std::vector<size_t> members;
        for (size_t index = 0; index < probes_.size(); ++index)
            if (probes_[index].arc == arc)
                members.push_back(index);

        // Run every state at the screening points, which are grid points that the sweep then skips
        for (size_t index : members) {
            Probe& probe = probes_[index];
            if (!active(probe))
                break;
            auto measured = switching(probe, points, windows, "screen");
            if (!measured)
                break;
            for (size_t n = 0; n < places.size(); ++n)
                probe.grid[{places[n].slew, result.loads[places[n].load]}] = (*measured)[n];
        }
        if (!arc_failures_[arc].empty())
            continue;

        // Collect each state's delays, stopping at a point it lacks
        ScreenReport report;
        report.output = plan.output;
        report.pin = plan.input;
        report.points = names;
        std::vector<ScreenDelays> delays;
        for (size_t index : members) {
            const Probe& probe = probes_[index];
            ScreenDelays state;
            state.state = probe.when;
            for (const auto& place : places) {
                auto found = probe.grid.find({place.slew, result.loads[place.load]});
                if (found == probe.grid.end())
                    break;
                state.rise.push_back(found->second.edge[edge_of(probe, true)].delay);
                state.fall.push_back(found->second.edge[edge_of(probe, false)].delay);
            }
            delays.push_back(state);
            report.states.push_back(probe.when);
        }

        // Judge them, failing the arc as a failed measurement would
        try {
            report.outcome = screen_states(delays, names);
        } catch (const std::exception& error) {
            fail_arc(arc, error.what());
            continue;
        }
        for (size_t index : report.outcome.dropped)
            probes_[members[index]].dropped = true;
        result.screens.push_back(report);
    }
}

size_t middle_row(const CellResult& result)
{
    auto found = std::lower_bound(result.slews.begin(), result.slews.end(), result.middle_slew);
    if (found == result.slews.end() || *found != result.middle_slew)
        throw MeasureError(result.spec.name + ": the middle slew is not on the grid");
    return static_cast<size_t>(found - result.slews.begin());
}

void CellRun::run_dropped_at_middle(const CellResult& result)
{
    size_t slew_index = middle_row(result);
    double load = result.loads[static_cast<size_t>(middle(static_cast<int>(result.loads.size())))];
    double slew = result.slews[slew_index];
    for (auto& probe : probes_) {
        if (!active(probe) || !probe.dropped || probe.grid.count({slew_index, load}))
            continue;
        auto measured = switching(probe, {{slew, load}}, {window(slew, load)}, "middle");
        if (measured)
            probe.grid[{slew_index, load}] = measured->front();
    }
}

void CellRun::sweep_grid(const std::vector<double>& slews, size_t rows, const std::vector<double>& loads,
                         const std::string& purpose)
{
    for (auto& probe : probes_) {
        if (!swept(probe))
            continue;

        // Take the points this state has not run yet
        Points points;
        std::vector<double> windows;
        std::vector<std::pair<size_t, double>> keys;
        for (size_t slew_index = 0; slew_index < rows; ++slew_index)
            for (double load : loads) {
                if (probe.grid.count({slew_index, load}))
                    continue;
                points.push_back({slews[slew_index], load});
                windows.push_back(window(slews[slew_index], load));
                keys.push_back({slew_index, load});
            }
        if (points.empty())
            continue;
        auto measured = switching(probe, points, windows, purpose);
        if (!measured)
            continue;
        for (size_t index = 0; index < measured->size(); ++index)
            probe.grid[keys[index]] = (*measured)[index];
    }
}

void CellRun::sweep_disables(const std::vector<double>& slews)
{
    for (auto& disable : disables_) {
        if (!arc_failures_[disable.arc].empty())
            continue;
        auto measured = disabling(disable, slews);
        if (measured)
            disable.points = *measured;
    }
}

bool CellRun::interval_misses(const std::map<size_t, Interval>& runs) const
{
    for (size_t arc = 0; arc < spec_.arcs.arcs.size(); ++arc) {
        if (!arc_failures_[arc].empty())
            continue;
        for (bool rising : {true, false}) {
            std::vector<StateTable> sides;
            std::vector<StateTable> centres;
            for (const auto& [index, interval] : runs) {
                const Probe& probe = probes_[index];
                int edge = edge_of(probe, rising);
                if (probe.arc != arc || edge < 0)
                    continue;
                sides.push_back(edge_table({{interval.low, interval.high}}, edge));
                centres.push_back(edge_table({{interval.centre}}, edge));
            }
            if (!sides.empty() && midpoint_misses(sides, centres))
                return true;
        }
    }
    return false;
}

void CellRun::add_midpoint_loads(CellResult& result)
{
    size_t slowest = result.slews.size() - 1;
    std::set<double> checked;
    for (int round = 0;; ++round) {
        std::vector<double> middles = open_midpoints(result.loads, checked);
        if (middles.empty())
            return;
        if (round == midpoint_rounds)
            throw MeasureError(spec_.name + ": interpolation still misses between loads after " +
                               std::to_string(midpoint_rounds) + " rounds of added points; see " + folder_);

        // Simulate every midpoint in every state along the slowest row
        Points points;
        std::vector<double> windows;
        for (double load : middles) {
            points.push_back({result.slews[slowest], load});
            windows.push_back(window(result.slews[slowest], load));
        }
        std::map<size_t, std::vector<SwitchingResult>> measured;
        for (size_t index = 0; index < probes_.size(); ++index) {
            if (!swept(probes_[index]))
                continue;
            auto runs = switching(probes_[index], points, windows, "midpoints");
            if (runs)
                measured[index] = *runs;
        }

        // Judge each written table at each midpoint against the mean of its neighbours
        std::vector<double> added;
        for (size_t middle = 0; middle < middles.size(); ++middle) {
            auto lower = std::prev(std::upper_bound(result.loads.begin(), result.loads.end(), middles[middle]));
            std::map<size_t, Interval> runs;
            for (const auto& [index, centres] : measured) {
                const Probe& probe = probes_[index];
                if (active(probe))
                    runs[index] = {&probe.grid.at({slowest, *lower}), &probe.grid.at({slowest, *std::next(lower)}),
                                   &centres[middle]};
            }
            if (interval_misses(runs))
                added.push_back(middles[middle]);
            else
                checked.insert(*lower);
        }
        if (added.empty())
            return;

        // Keep the missed midpoints of the slowest row, and sweep them at every other slew
        auto kept = [&](size_t middle) {
            return std::find(added.begin(), added.end(), middles[middle]) != added.end();
        };
        for (auto& [index, runs] : measured)
            for (size_t middle = 0; middle < middles.size(); ++middle)
                if (kept(middle))
                    probes_[index].grid[{slowest, middles[middle]}] = runs[middle];
        result.loads.insert(result.loads.end(), added.begin(), added.end());
        std::sort(result.loads.begin(), result.loads.end());
        result.loads_added += static_cast<int>(added.size());
        sweep_grid(result.slews, slowest, added, "added-loads");
    }
}

Split CellRun::cell_misses(const CellResult& result, size_t slew, size_t load) const
{
    double slew_middle = interval_middle(result.slews, slew);
    double load_middle = interval_middle(result.loads, load);
    double slew_share = (slew_middle - result.slews[slew]) / (result.slews[slew + 1] - result.slews[slew]);
    double load_share = (load_middle - result.loads[load]) / (result.loads[load + 1] - result.loads[load]);
    std::pair<double, double> centre{slew_middle, load_middle};
    std::pair<double, double> low{slew_middle, result.loads[load]};
    std::pair<double, double> high{slew_middle, result.loads[load + 1]};

    // Judge each arc and output edge on its swept states, and split where the worst miss says
    CellVerdict worst;
    for (size_t arc = 0; arc < spec_.arcs.arcs.size(); ++arc) {
        if (!arc_failures_[arc].empty())
            continue;
        for (bool rising : {true, false}) {
            std::vector<StateTable> corners;
            std::vector<StateTable> edges;
            std::vector<StateTable> centres;
            for (const Probe& probe : probes_) {
                int edge = edge_of(probe, rising);
                if (probe.arc != arc || edge < 0 || !swept(probe))
                    continue;
                auto at = [&](size_t row, size_t column) {
                    return &probe.grid.at({slew + row, result.loads[load + column]});
                };
                corners.push_back(edge_table({{at(0, 0), at(0, 1)}, {at(1, 0), at(1, 1)}}, edge));
                edges.push_back(edge_table({{&probe.inside.at(low), &probe.inside.at(high)}}, edge));
                centres.push_back(edge_table({{&probe.inside.at(centre)}}, edge));
            }
            if (corners.empty())
                continue;
            CellVerdict verdict = cell_split(corners, edges, centres, slew_share, load_share);
            if (verdict.ratio > worst.ratio)
                worst = verdict;
        }
    }
    return worst.split;
}

void CellRun::add_cell_midpoints(CellResult& result)
{
    using Cell = std::array<double, 4>;
    std::set<Cell> checked;
    auto cell_of = [&](size_t slew, size_t load) {
        return Cell{result.slews[slew], result.slews[slew + 1], result.loads[load], result.loads[load + 1]};
    };
    for (int round = 0;; ++round) {
        std::vector<std::pair<size_t, size_t>> open;
        for (size_t slew = 0; slew + 1 < result.slews.size(); ++slew)
            for (size_t load = 0; load + 1 < result.loads.size(); ++load)
                if (!checked.count(cell_of(slew, load)))
                    open.push_back({slew, load});
        if (open.empty())
            return;
        if (round == midpoint_rounds)
            throw MeasureError(spec_.name + ": interpolation still misses inside grid cells after " +
                               std::to_string(midpoint_rounds) + " rounds of added points; see " + folder_);

        // Simulate the midpoint of every open cell and its slew midpoints on both loads, once each
        std::set<std::pair<double, double>> wanted;
        for (const auto& [slew, load] : open) {
            double slew_middle = interval_middle(result.slews, slew);
            wanted.insert({slew_middle, result.loads[load]});
            wanted.insert({slew_middle, result.loads[load + 1]});
            wanted.insert({slew_middle, interval_middle(result.loads, load)});
        }
        for (auto& probe : probes_) {
            if (!swept(probe))
                continue;
            Points points;
            std::vector<double> windows;
            for (const auto& point : wanted)
                if (!probe.inside.count(point)) {
                    points.push_back(point);
                    windows.push_back(window(point.first, point.second));
                }
            if (points.empty())
                continue;
            auto runs = switching(probe, points, windows, "cell-midpoints");
            if (runs)
                for (size_t index = 0; index < points.size(); ++index)
                    probe.inside[points[index]] = (*runs)[index];
        }

        // Judge every open cell, and gather the slew and load intervals to split
        std::set<size_t> split_slews;
        std::set<size_t> split_loads;
        for (const auto& [slew, load] : open) {
            Split split = cell_misses(result, slew, load);
            if (split == Split::slew)
                split_slews.insert(slew);
            else if (split == Split::load)
                split_loads.insert(load);
            else
                checked.insert(cell_of(slew, load));
        }
        if (split_slews.empty() && split_loads.empty())
            return;

        // Renumber every run for the new slews, then add the new loads
        std::vector<double> slews = result.slews;
        for (size_t slew : split_slews)
            slews.push_back(interval_middle(result.slews, slew));
        std::sort(slews.begin(), slews.end());
        for (auto& probe : probes_) {
            std::map<std::pair<size_t, double>, SwitchingResult> grid;
            for (auto& [key, run] : probe.grid) {
                auto row = std::lower_bound(slews.begin(), slews.end(), result.slews[key.first]) - slews.begin();
                grid[{static_cast<size_t>(row), key.second}] = run;
            }
            probe.grid = std::move(grid);
        }
        for (size_t load : split_loads)
            result.loads.push_back(interval_middle(result.loads, load));
        std::sort(result.loads.begin(), result.loads.end());
        result.slews = slews;
        result.slews_added += static_cast<int>(split_slews.size());
        result.loads_added += static_cast<int>(split_loads.size());

        // Take the new grid points from the runs inside the cells, and sweep the rest
        for (auto& probe : probes_) {
            if (!swept(probe))
                continue;
            for (size_t row = 0; row < result.slews.size(); ++row)
                for (double load : result.loads) {
                    auto found = probe.inside.find({result.slews[row], load});
                    if (found != probe.inside.end() && !probe.grid.count({row, load}))
                        probe.grid[{row, load}] = found->second;
                }
        }
        sweep_grid(result.slews, result.slews.size(), result.loads, "added-points");
    }
}

void CellRun::assemble(CellResult& result, const std::vector<std::vector<std::vector<SwitchingResult>>>& free_runs)
{
    const CellArcs& arcs = spec_.arcs;
    auto table = [&](const StateTable& state, bool transition) {
        Table out;
        out.values = transition ? state.transition : state.delay;
        return out;
    };

    // Take every state's tables over the whole grid
    auto grid_of = [&](const Probe& probe) {
        std::vector<std::vector<const SwitchingResult*>> points;
        for (size_t slew_index = 0; slew_index < result.slews.size(); ++slew_index) {
            points.emplace_back();
            for (double load : result.loads)
                points.back().push_back(&probe.grid.at({slew_index, load}));
        }
        return points;
    };
    auto edges_of = [&](const Probe& probe) {
        auto points = grid_of(probe);
        StateEdges edges;
        if (edge_of(probe, true) >= 0)
            edges.rise = edge_table(points, edge_of(probe, true));
        if (edge_of(probe, false) >= 0)
            edges.fall = edge_table(points, edge_of(probe, false));
        return edges;
    };
    auto disable_state = [&](const Disable& disable) {
        DisableState state{disable.when, disable.level, {}};
        for (const auto& point : disable.points)
            state.delays.push_back(point.delay);
        return state;
    };
    auto add_state = [&](size_t pin, size_t index, const std::string& when, Sense sense, const StateEdges& edges) {
        StateResult state;
        state.output = arcs.pins[pin].output;
        state.pin = arcs.pins[pin].input;
        state.state = index;
        state.when = when;
        state.sense = sense;
        if (edges.rise) {
            state.cell_rise = table(*edges.rise, false);
            state.rise_transition = table(*edges.rise, true);
        }
        if (edges.fall) {
            state.cell_fall = table(*edges.fall, false);
            state.fall_transition = table(*edges.fall, true);
        }
        result.states.push_back(state);
    };
    for (const auto& probe : probes_)
        if (swept(probe))
            add_state(probe.pin, probe.state, probe.when, probe.negative ? Sense::negative : Sense::positive,
                      edges_of(probe));
    for (const auto& disable : disables_) {
        if (!arc_failures_[disable.arc].empty())
            continue;
        StateResult state;
        state.output = arcs.pins[disable.pin].output;
        state.pin = arcs.pins[disable.pin].input;
        state.state = disable.state;
        state.when = disable.when;
        state.sense = arcs.arcs[disable.arc].sense;
        (disable.level ? state.cell_fall : state.cell_rise).values = {disable_state(disable).delays};
        result.states.push_back(state);
    }

    // Combine each output edge of each arc that stands over the states that give it
    for (size_t arc = 0; arc < arcs.arcs.size(); ++arc) {
        if (!arc_failures_[arc].empty())
            continue;
        ArcResult written;
        written.plan = arcs.arcs[arc];

        // Take a disable's two edges over slew alone
        if (written.plan.type == TimingType::three_state_disable) {
            std::vector<DisableState> states;
            for (const auto& disable : disables_)
                if (disable.arc == arc)
                    states.push_back(disable_state(disable));
            DisableTables tables;
            try {
                tables = disable_tables(states);
            } catch (const std::runtime_error& error) {
                throw MeasureError(spec_.name + ": " + error.what() + "; see " + folder_);
            }
            written.cell_rise.values = {tables.rise};
            written.cell_fall.values = {tables.fall};
            result.arcs.push_back(written);
            continue;
        }

        std::vector<StateEdges> states;
        for (const auto& probe : probes_) {
            if (probe.arc == arc && !probe.dropped) {
                states.push_back(edges_of(probe));
                if (!probe.when.empty())
                    written.held_states.push_back(probe.when);
            }
        }
        EdgeTables combined = slowest_states(states);
        const CombinedTable& rise = combined.rise;
        const CombinedTable& fall = combined.fall;
        written.cell_rise.values = rise.delay;
        written.rise_transition.values = rise.transition;
        written.cell_fall.values = fall.delay;
        written.fall_transition.values = fall.transition;
        result.arcs.push_back(written);
    }

    // Collect every capacitance case of the states that stand
    auto add_case = [&](const std::string& pin, const std::string& when, const std::string& kind,
                        const SwitchingResult& point, bool with_load) {
        for (int edge = 0; edge < 2; ++edge) {
            const EdgeResult& measured = point.edge[edge];
            CapacitanceCase entry;
            entry.pin = pin;
            entry.when = when;
            entry.edge = edge == 0 ? "rise" : "fall";
            entry.kind = kind;
            entry.slew = point.slew;
            entry.load = with_load ? point.load : 0;
            entry.charge = measured.charge;
            entry.swing = measured.swing;
            entry.capacitance = measured.capacitance;
            entry.slew_charge = measured.slew_charge;
            entry.slew_swing = measured.slew_swing;
            entry.slew_capacitance = measured.slew_capacitance;
            entry.run = point.block + " point " + std::to_string(point.point);
            result.cases.push_back(entry);
        }
    };
    // Count the dropped states' screening runs too, so that the ranges span every state
    for (const auto& probe : probes_) {
        if (!active(probe))
            continue;
        const std::string& pin = arcs.pins[probe.pin].input;
        for (const auto& [key, point] : probe.grid)
            add_case(pin, probe.when, "switching", point, true);
        for (const auto& point : probe.held)
            add_case(pin, probe.when, "held", point, false);
    }
    for (size_t pin = 0; pin < arcs.pins.size(); ++pin) {
        const InputStates& states = arcs.pins[pin];
        for (size_t state = 0; state < free_runs[pin].size(); ++state)
            for (const auto& point : free_runs[pin][state])
                add_case(states.input, state_when(states.insensitive[state], states.sides), "insensitive", point,
                         false);
    }
    std::vector<std::string> disabled_whens;
    for (const auto& state : disabled_)
        disabled_whens.push_back(when_text(state, spec_.input_names()));
    for (size_t state = 0; state < output_runs_.size(); ++state)
        for (const auto& point : output_runs_[state])
            add_case(spec_.output, disabled_whens[state], "disabled", point, false);

    // Give each pin whose arcs all stand its values at the middle point
    size_t middle_slew = middle_row(result);
    double middle_load = result.loads[static_cast<size_t>(middle(static_cast<int>(result.loads.size())))];
    for (size_t pin = 0; pin < arcs.pins.size(); ++pin) {
        std::string failure = pin_failure(pin);
        if (!failure.empty()) {
            result.capacitance_failures.push_back({arcs.pins[pin].input, failure});
            continue;
        }
        // Take an enable input's values from its larger state, since its disabling edge has no delay
        if (arcs.pins[pin].enable) {
            std::vector<std::string> whens;
            for (const auto& probe : probes_)
                if (probe.pin == pin)
                    whens.push_back(probe.when);
            try {
                result.pins.push_back(enable_capacitance(arcs.pins[pin].input, result.cases, whens,
                                                         result.slews[middle_slew], middle_load));
            } catch (const std::runtime_error& error) {
                throw MeasureError(spec_.name + ": " + error.what() + "; see " + folder_);
            }
            continue;
        }

        std::vector<StateDelay> delays;
        std::vector<StateDelay> dropped;
        for (const auto& probe : probes_) {
            if (probe.pin != pin)
                continue;
            const SwitchingResult& centre = probe.grid.at({middle_slew, middle_load});
            (probe.dropped ? dropped : delays).push_back({probe.when, centre.edge[0].delay, centre.edge[1].delay});
        }

        // Stop the cell if the screen dropped the state that the value must come from
        try {
            check_dropped_states(arcs.pins[pin].input, delays, dropped);
        } catch (const std::runtime_error& error) {
            throw MeasureError(spec_.name + ": " + error.what() + "; see " + folder_);
        }
        result.pins.push_back(pin_capacitance(arcs.pins[pin].input, result.cases, delays,
                                              result.slews[middle_slew], middle_load));
    }

    // Give a three-state output its values with the driver disabled
    if (three_state()) {
        if (!output_failure_.empty()) {
            result.capacitance_failures.push_back({spec_.output, output_failure_});
        } else {
            try {
                result.pins.push_back(disabled_capacitance(spec_.output, result.cases, disabled_whens,
                                                           result.slews[middle_slew]));
            } catch (const std::runtime_error& error) {
                throw MeasureError(spec_.name + ": " + error.what() + "; see " + folder_);
            }
        }
    }

    // Name every arc left out
    for (size_t arc = 0; arc < arcs.arcs.size(); ++arc) {
        if (arc_failures_[arc].empty())
            continue;
        const ArcPlan& plan = arcs.arcs[arc];
        result.failures.push_back({spec_.name, plan.output, plan.input, plan.when, arc_failures_[arc],
                                   folder_ + "/session.ctl", folder_ + "/ngspice.log", plan.type});
    }
}

CellResult CellRun::run()
{
    write_circuit();
    session_ = std::make_unique<Session>(folder_);
    session_->send("set numdgt=10", "digits");
    session_->load("cell.cir");

    CellResult result;
    result.spec = spec_;
    result.folder = folder_;
    result.vdd = condition_.vdd;
    result.slews = rounded(geometric(first_slew, spec_.input_max_transition(), slew_count));
    result.middle_slew = result.slews[static_cast<size_t>(middle(slew_count))];

    // Find the largest load at the middle slew over every state
    result.max_capacitance = find_max_capacitance(result.middle_slew);
    result.loads = load_grid(first_load, result.max_capacitance);

    // Screen the states of each arc without when at the grid corners and the middle point
    screen(result);

    // Sweep the grid in every state kept, then split load intervals that interpolate badly on the slowest row
    // and grid cells that do so at their slew midpoints or centres
    sweep_grid(result.slews, result.slews.size(), result.loads, "grid");
    add_midpoint_loads(result);
    add_cell_midpoints(result);

    // Time each disable over the slews alone, since the held output takes the load out of it
    sweep_disables(result.slews);

    // Run the dropped states at the middle point where added loads moved it, to check the pin's value there
    run_dropped_at_middle(result);

    // Measure the input with the output clamped, in every sensitizing state, dropped or not. A three-state
    // output is clamped through the release switch too.
    if (three_state())
        set_switch(true);
    for (auto& probe : probes_) {
        if (!active(probe))
            continue;
        auto clamped = held(probe, result.slews);
        if (clamped)
            probe.held = *clamped;
    }
    if (three_state())
        set_switch(false);

    // Measure the input in every state where the output does not follow it. A
    // three-state output has no such state on an input whose other levels
    // float it (ebufn_2 A, with TE_B high) nor on an input that enables it at
    // every level of the others (ebufn_2 TE_B), so those pins have switching
    // and held cases only.
    const CellArcs& arcs = spec_.arcs;
    std::vector<std::vector<std::vector<SwitchingResult>>> free_runs(arcs.pins.size());
    for (size_t pin = 0; pin < arcs.pins.size(); ++pin) {
        for (size_t state = 0; state < arcs.pins[pin].insensitive.size() && pin_failure(pin).empty(); ++state) {
            auto runs = insensitive(pin, state, result.slews);
            if (!runs) {
                free_runs[pin].clear();
                break;
            }
            free_runs[pin].push_back(*runs);
        }
    }

    // Measure a three-state output with its driver disabled
    output_capacitance(result.slews);

    bool any = false;
    for (const auto& failure : arc_failures_)
        any = any || failure.empty();
    if (!any)
        throw MeasureError(spec_.name + ": every arc failed, the first with " + arc_failures_.front());
    assemble(result, free_runs);

    result.analysis_seconds = session_->analysis_seconds();
    result.model_loads = session_->loads();
    session_->close();
    return result;
}

}  // namespace chalk::characterise
