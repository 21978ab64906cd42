// Three-state output timing
#include "three_state.hpp"

#include <cmath>
#include <cstdio>

namespace chalk::characterise {

namespace {

std::string volts(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g V", value);
    return buffer;
}

std::string percent(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.2f %%", value * 100);
    return buffer;
}

}  // namespace

const std::vector<std::string> disable_names = {"start1", "ramp1", "load",  "window",
                                                "level1", "in1",   "moved1"};

const std::vector<std::string> enable_names = {
    "start1", "start2", "ramp1", "ramp2", "load", "window", "in1", "inearly1", "inlate1", "charge1", "slewcharge1",
    "in2", "inearly2", "inlate2", "out2", "early2", "late2", "charge2", "slewcharge2", "preset2", "settle2"};

double disable_window(double ramp, double load)
{
    double move = pull_resistance * (load + output_allowance) * std::log(1 / (1 - disable_fraction));
    return ramp + 0.2e-9 + 2 * move;
}

std::vector<DisablePoint> read_disable(const std::vector<Record>& records,
                                       const std::vector<std::pair<double, double>>& points,
                                       const std::string& label, bool driven_high, double vdd)
{
    if (records.size() != points.size())
        throw MeasureError(std::to_string(records.size()) + " disable records for " +
                           std::to_string(points.size()) + " points");
    double rail = driven_high ? vdd : 0;
    std::vector<DisablePoint> results;
    for (size_t index = 0; index < points.size(); ++index) {
        const Record& record = records[index];
        std::string where = "point " + std::to_string(index);
        double start = record.at("start1");
        double ramp = record.at("ramp1");
        double window = record.at("window");
        double level = record.at("level1");
        double input = record.at("in1") - start;
        double moved = record.at("moved1") - start;

        // Check the driven level before the edge, then the crossings
        double off = std::fabs(level - rail) / vdd;
        if (!(off <= rail_fraction))
            throw MeasureError("the driven output sat at " + volts(level) + ", " + percent(off) +
                               " of the swing off its rail and more than " + percent(rail_fraction) +
                               ", at the start of the disabling edge at " + where);
        if (!(input > 0 && input <= ramp * 1.001))
            throw MeasureError("input crossing outside its ramp at " + where);
        if (!(moved > 0 && moved < window))
            throw MeasureError("output move outside the window at " + where);

        DisablePoint point;
        point.slew = points[index].first;
        point.load = points[index].second;
        point.delay = moved - input;
        point.level = level;
        point.block = label;
        point.point = static_cast<int>(index);
        results.push_back(point);
    }
    return results;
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
