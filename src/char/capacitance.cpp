// Input capacitance cases and the values a pin gets
#include "capacitance.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace chalk::characterise {

namespace {

const CapacitanceCase& one_case(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                                const std::string& when, const std::string& edge, const std::string& kind,
                                double slew, double load)
{
    const CapacitanceCase* found = nullptr;
    for (const auto& entry : cases) {
        if (entry.pin != pin || entry.when != when || entry.edge != edge || entry.kind != kind ||
            entry.slew != slew || (kind == "switching" && entry.load != load))
            continue;
        if (found)
            throw std::runtime_error("two " + kind + " " + edge + " cases of " + pin + " when '" + when +
                                     "' at the middle point");
        found = &entry;
    }
    if (!found)
        throw std::runtime_error("no " + kind + " " + edge + " case of " + pin + " when '" + when +
                                 "' at the middle point");
    return *found;
}

// State of STATES whose case of this edge and kind at the middle point is
// the larger, the first of equal ones
std::string larger_state(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                         const std::vector<std::string>& states, const std::string& edge, const std::string& kind,
                         double slew, double load)
{
    if (states.empty())
        throw std::runtime_error("pin " + pin + " has no state to take its " + kind + " value from");
    std::vector<double> values;
    for (const auto& when : states) {
        double value = one_case(pin, cases, when, edge, kind, slew, load).capacitance;
        if (!std::isfinite(value))
            throw std::runtime_error("the " + kind + " " + edge + " case of " + pin + " when '" + when +
                                     "' has no capacitance");
        values.push_back(value);
    }
    return states[greatest(values)];
}

// Span every case of each edge of the pin
void span_cases(PinCapacitance& result, const std::vector<CapacitanceCase>& cases)
{
    const std::string& pin = result.pin;
    bool rise_seen = false;
    bool fall_seen = false;
    for (const auto& entry : cases) {
        if (entry.pin != pin)
            continue;
        if (entry.edge != "rise" && entry.edge != "fall")
            throw std::runtime_error("case of " + pin + " with edge '" + entry.edge + "'");
        bool rise = entry.edge == "rise";
        double& least = rise ? result.rise_least : result.fall_least;
        double& most = rise ? result.rise_greatest : result.fall_greatest;
        bool& seen = rise ? rise_seen : fall_seen;
        if (!std::isfinite(entry.capacitance))
            throw std::runtime_error("case of " + pin + " with no capacitance");
        least = seen ? std::min(least, entry.capacitance) : entry.capacitance;
        most = seen ? std::max(most, entry.capacitance) : entry.capacitance;
        seen = true;
    }
    if (!rise_seen || !fall_seen)
        throw std::runtime_error("pin " + pin + " has no " + (rise_seen ? "fall" : "rise") + " case");
}

}  // namespace

std::size_t greatest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no value to take the greatest of");
    std::size_t index = 0;
    for (std::size_t other = 1; other < values.size(); ++other)
        if (values[other] > values[index])
            index = other;
    return index;
}

PinCapacitance pin_capacitance(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                               const std::vector<StateDelay>& delays, double middle_slew, double middle_load)
{
    if (delays.empty())
        throw std::runtime_error("pin " + pin + " has no sensitizing state");
    for (const auto& state : delays)
        if (!std::isfinite(state.rise_input) || !std::isfinite(state.fall_input))
            throw std::runtime_error("pin " + pin + " when '" + state.when + "' has no delay at the middle point");

    // Pick the slowest state for each input edge
    std::vector<double> rise_delays;
    std::vector<double> fall_delays;
    for (const auto& state : delays) {
        rise_delays.push_back(state.rise_input);
        fall_delays.push_back(state.fall_input);
    }
    PinCapacitance result;
    result.pin = pin;
    result.rise_when = delays[greatest(rise_delays)].when;
    result.fall_when = delays[greatest(fall_delays)].when;
    result.rise = one_case(pin, cases, result.rise_when, "rise", "switching", middle_slew, middle_load).capacitance;
    result.fall = one_case(pin, cases, result.fall_when, "fall", "switching", middle_slew, middle_load).capacitance;
    result.rise_held = one_case(pin, cases, result.rise_when, "rise", "held", middle_slew, 0).capacitance;
    result.fall_held = one_case(pin, cases, result.fall_when, "fall", "held", middle_slew, 0).capacitance;

    span_cases(result, cases);
    return result;
}

PinCapacitance enable_capacitance(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                                  const std::vector<std::string>& states, double middle_slew, double middle_load)
{
    PinCapacitance result;
    result.pin = pin;
    result.rise_when = larger_state(pin, cases, states, "rise", "switching", middle_slew, middle_load);
    result.fall_when = larger_state(pin, cases, states, "fall", "switching", middle_slew, middle_load);
    result.rise = one_case(pin, cases, result.rise_when, "rise", "switching", middle_slew, middle_load).capacitance;
    result.fall = one_case(pin, cases, result.fall_when, "fall", "switching", middle_slew, middle_load).capacitance;
    result.rise_held = one_case(pin, cases, result.rise_when, "rise", "held", middle_slew, 0).capacitance;
    result.fall_held = one_case(pin, cases, result.fall_when, "fall", "held", middle_slew, 0).capacitance;
    span_cases(result, cases);
    return result;
}

PinCapacitance disabled_capacitance(const std::string& pin, const std::vector<CapacitanceCase>& cases,
                                    const std::vector<std::string>& states, double middle_slew)
{
    PinCapacitance result;
    result.pin = pin;
    result.output = true;
    result.rise_when = larger_state(pin, cases, states, "rise", "disabled", middle_slew, 0);
    result.fall_when = larger_state(pin, cases, states, "fall", "disabled", middle_slew, 0);
    result.rise = one_case(pin, cases, result.rise_when, "rise", "disabled", middle_slew, 0).capacitance;
    result.fall = one_case(pin, cases, result.fall_when, "fall", "disabled", middle_slew, 0).capacitance;
    span_cases(result, cases);
    return result;
}

}  // namespace chalk::characterise
