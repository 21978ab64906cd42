// Three-state output timing
#include "three_state.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace chalk::characterise {

namespace {

std::string volts(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g V", value);
    return buffer;
}

std::string amperes(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g uA", value * 1e6);
    return buffer;
}

std::string percent(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.2f %%", value * 100);
    return buffer;
}

}  // namespace

const std::vector<std::string> disable_names = {"start1", "ramp1", "window", "current1",
                                                "in1",    "off1",  "last1"};

const std::vector<std::string> enable_names = {
    "start1", "start2", "ramp1", "ramp2", "load", "window", "in1", "inearly1", "inlate1", "charge1", "slewcharge1",
    "in2", "inearly2", "inlate2", "out2", "early2", "late2", "charge2", "slewcharge2", "preset2", "settle2"};

double disable_window(double ramp)
{
    return ramp + disable_margin;
}

std::vector<DisablePoint> read_disable(const std::vector<Record>& records, const std::vector<double>& slews,
                                       const std::string& label, bool driven_high)
{
    if (records.size() != slews.size())
        throw MeasureError(std::to_string(records.size()) + " disable records for " + std::to_string(slews.size()) +
                           " slews");
    std::vector<DisablePoint> results;
    for (size_t index = 0; index < slews.size(); ++index) {
        const Record& record = records[index];
        std::string where = "point " + std::to_string(index);
        double start = record.at("start1");
        double ramp = record.at("ramp1");
        double window = record.at("window");
        double current = record.at("current1");
        double input = record.at("in1") - start;
        double off = record.at("off1") - start;
        double last = record.at("last1");

        // Check that the driver delivered current before the edge, the way its level gives
        if (driven_high ? !(current > 0) : !(current < 0))
            throw MeasureError("the driver delivered " + amperes(current) +
                               " into the held output before the edge at " + where + ", where an output driven " +
                               (driven_high ? "high sources" : "low sinks") + " current");

        // Check the crossings, then that the current stayed down to the window's end
        if (!(input > 0 && input <= ramp * 1.001))
            throw MeasureError("input crossing outside its ramp at " + where);
        if (!(off > 0 && off < window))
            throw MeasureError("current crossing outside the window at " + where);
        double left = std::fabs(last / current);
        if (!(left <= current_fraction))
            throw MeasureError("the current into the held output was " + amperes(last) + ", " + percent(left) +
                               " of its " + amperes(current) + " before the edge and more than " +
                               percent(current_fraction) + ", at the end of the window at " + where);

        DisablePoint point;
        point.slew = slews[index];
        point.delay = off - input;
        point.current = current;
        point.block = label;
        point.point = static_cast<int>(index);
        results.push_back(point);
    }
    return results;
}

DisableTables disable_tables(const std::vector<DisableState>& states)
{
    if (states.empty())
        throw std::runtime_error("a disable arc with no state");
    size_t count = states.front().delays.size();
    DisableTables tables;
    for (const auto& state : states) {
        if (state.delays.size() != count || count == 0)
            throw std::runtime_error("disable state " + state.when + " has " + std::to_string(state.delays.size()) +
                                     " delays, not " + std::to_string(count));
        std::vector<double>& table = state.driven_high ? tables.fall : tables.rise;
        if (table.empty()) {
            table = state.delays;
            continue;
        }
        for (size_t slew = 0; slew < count; ++slew)
            table[slew] = std::max(table[slew], state.delays[slew]);
    }
    if (tables.rise.empty())
        throw std::runtime_error("no disable state is driven low, so the arc has no cell_rise (0 to Z)");
    if (tables.fall.empty())
        throw std::runtime_error("no disable state is driven high, so the arc has no cell_fall (1 to Z)");
    return tables;
}

EnableEdge read_enable_edge(const Record& record, bool driven_high, double vdd, const Thresholds& thresholds,
                            double settle_fraction)
{
    double start = record.at("start2");
    double window = record.at("window");
    double preset = record.at("preset2");
    double input = record.at("in2") - start;
    double output = record.at("out2") - start;
    double early = record.at("early2") - start;
    double late = record.at("late2") - start;
    double settle = record.at("settle2");
    std::string where = "point " + std::to_string(record.point);

    // Check the preset rail, the crossings and the settled level
    double far = driven_high ? 0 : vdd;
    double rail = driven_high ? vdd : 0;
    if (!(std::fabs(preset - far) <= settle_fraction * vdd))
        throw MeasureError("the released output sat at " + volts(preset) +
                           ", off the far rail, at the start of the enabling edge at " + where);
    if (!(output > 0 && output < window && early > 0 && late > early && late < window))
        throw MeasureError("output crossings out of order or outside the window at " + where);
    if (!(std::fabs(settle - rail) <= settle_fraction * vdd))
        throw MeasureError("output had not settled by the end of the enabling edge at " + where);

    EnableEdge edge;
    edge.delay = output - input;
    edge.transition = (late - early) / thresholds.derate;
    return edge;
}

}  // namespace chalk::characterise
