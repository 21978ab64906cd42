// Pin capacitance choice tests
#include "char/capacitance.hpp"
#include "support.hpp"

#include <cmath>
#include <stdexcept>

using namespace chalk::characterise;
using chalk::test::progress;

namespace {

constexpr double middle_slew = 0.1e-9;
constexpr double middle_load = 8e-15;

CapacitanceCase make_case(const std::string& when, const std::string& edge, const std::string& kind, double slew,
                          double load, double femtofarads)
{
    CapacitanceCase entry;
    entry.pin = "S";
    entry.when = when;
    entry.edge = edge;
    entry.kind = kind;
    entry.slew = slew;
    entry.load = load;
    entry.capacitance = femtofarads * 1e-15;
    entry.slew_capacitance = 2 * femtofarads * 1e-15;
    return entry;
}

// Cases of the two select states of a mux: each has its own value at the
// middle point, so the value taken names the state it came from
std::vector<CapacitanceCase> select_cases()
{
    std::vector<CapacitanceCase> cases;
    for (const std::string when : {"!A0&A1", "A0&!A1"}) {
        double base = when == "!A0&A1" ? 3 : 4;
        for (const std::string edge : {"rise", "fall"}) {
            double offset = edge == "rise" ? 0.1 : 0.2;
            cases.push_back(make_case(when, edge, "switching", middle_slew, middle_load, base + offset));
            cases.push_back(make_case(when, edge, "switching", middle_slew, 2 * middle_load, base + offset + 0.5));
            cases.push_back(make_case(when, edge, "switching", 2 * middle_slew, middle_load, base + offset + 0.6));
            cases.push_back(make_case(when, edge, "held", middle_slew, 0, base + offset - 0.05));
            cases.push_back(make_case(when, edge, "held", 2 * middle_slew, 0, base + offset - 0.04));
        }
    }
    return cases;
}

double femtofarads(double farads)
{
    return std::round(farads * 1e15 * 1e6) / 1e6;
}

}  // namespace

TEST(PinCapacitance, GreatestTakesTheFirstOfEqualValues)
{
    EXPECT_EQ(greatest({1, 3, 2}), 1u);
    EXPECT_EQ(greatest({3, 1, 2}), 0u);
    EXPECT_EQ(greatest({1, 2, 3}), 2u);
    EXPECT_EQ(greatest({2, 2}), 0u);
    EXPECT_EQ(greatest({-2e-12, -1e-12}), 1u);
    EXPECT_THROW(greatest({}), std::invalid_argument);
}

TEST(PinCapacitance, SlowerStateFirst)
{
    // The first state is slower for a rising input, the second for a falling one
    std::vector<StateDelay> delays = {{"!A0&A1", 80e-12, 60e-12}, {"A0&!A1", 70e-12, 65e-12}};
    PinCapacitance pin = pin_capacitance("S", select_cases(), delays, middle_slew, middle_load);
    progress("rise from " + pin.rise_when + ", fall from " + pin.fall_when);
    EXPECT_EQ(pin.pin, "S");
    EXPECT_EQ(pin.rise_when, "!A0&A1");
    EXPECT_EQ(pin.fall_when, "A0&!A1");
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise), 3.1);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall), 4.2);
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_held), 3.05);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall_held), 4.15);
}

TEST(PinCapacitance, SlowerStateSecond)
{
    // Swap which state is slower for each edge
    std::vector<StateDelay> delays = {{"!A0&A1", 70e-12, 65e-12}, {"A0&!A1", 80e-12, 60e-12}};
    PinCapacitance pin = pin_capacitance("S", select_cases(), delays, middle_slew, middle_load);
    EXPECT_EQ(pin.rise_when, "A0&!A1");
    EXPECT_EQ(pin.fall_when, "!A0&A1");
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise), 4.1);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall), 3.2);

    // List the states the other way round; the choice follows the delays, not the order
    std::vector<StateDelay> swapped = {delays[1], delays[0]};
    PinCapacitance same = pin_capacitance("S", select_cases(), swapped, middle_slew, middle_load);
    EXPECT_EQ(same.rise_when, "A0&!A1");
    EXPECT_EQ(same.fall_when, "!A0&A1");
}

TEST(PinCapacitance, EqualDelaysTakeTheFirstState)
{
    std::vector<StateDelay> delays = {{"A0&!A1", 70e-12, 70e-12}, {"!A0&A1", 70e-12, 70e-12}};
    PinCapacitance pin = pin_capacitance("S", select_cases(), delays, middle_slew, middle_load);
    EXPECT_EQ(pin.rise_when, "A0&!A1");
    EXPECT_EQ(pin.fall_when, "A0&!A1");
}

TEST(PinCapacitance, RangesSpanEveryCaseOfEveryState)
{
    std::vector<StateDelay> delays = {{"!A0&A1", 80e-12, 60e-12}, {"A0&!A1", 70e-12, 65e-12}};
    auto cases = select_cases();

    // Put the least rising case in an insensitive state, the greatest falling one in a held case
    cases.push_back(make_case("A0&A1", "rise", "insensitive", middle_slew, 0, 1.5));
    cases.push_back(make_case("!A0&!A1", "fall", "insensitive", middle_slew, 0, 3.3));
    cases.push_back(make_case("A0&!A1", "fall", "held", 4 * middle_slew, 0, 9.5));
    PinCapacitance pin = pin_capacitance("S", cases, delays, middle_slew, middle_load);
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_least), 1.5);
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_greatest), 4.7);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall_least), 3.15);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall_greatest), 9.5);

    // Put the extremes first instead of last
    std::vector<CapacitanceCase> reordered(cases.rbegin(), cases.rend());
    PinCapacitance same = pin_capacitance("S", reordered, delays, middle_slew, middle_load);
    EXPECT_EQ(same.rise_least, pin.rise_least);
    EXPECT_EQ(same.fall_greatest, pin.fall_greatest);

    // Leave cases of other pins out of the ranges
    CapacitanceCase other = make_case("!A0&A1", "rise", "switching", middle_slew, middle_load, 0.1);
    other.pin = "A0";
    cases.push_back(other);
    EXPECT_EQ(pin_capacitance("S", cases, delays, middle_slew, middle_load).rise_least, pin.rise_least);
}

TEST(PinCapacitance, MissingOrRepeatedMiddleCaseFails)
{
    std::vector<StateDelay> delays = {{"!A0&A1", 80e-12, 60e-12}, {"A0&!A1", 70e-12, 65e-12}};

    // Drop the slowest state's rising switching case at the middle point
    auto cases = select_cases();
    cases.erase(cases.begin());
    try {
        pin_capacitance("S", cases, delays, middle_slew, middle_load);
        ADD_FAILURE() << "a missing middle case was not noticed";
    } catch (const std::runtime_error& error) {
        progress(error.what());
        EXPECT_NE(std::string(error.what()).find("no switching rise case of S when '!A0&A1'"), std::string::npos);
    }

    // Repeat it
    cases = select_cases();
    cases.push_back(cases.front());
    EXPECT_THROW(pin_capacitance("S", cases, delays, middle_slew, middle_load), std::runtime_error);

    // Ask for a middle load that no case has
    EXPECT_THROW(pin_capacitance("S", select_cases(), delays, middle_slew, 3 * middle_load), std::runtime_error);
}

TEST(PinCapacitance, NoStateOrNoDelayFails)
{
    EXPECT_THROW(pin_capacitance("S", select_cases(), {}, middle_slew, middle_load), std::runtime_error);
    std::vector<StateDelay> delays = {{"!A0&A1", NAN, 60e-12}, {"A0&!A1", 70e-12, 65e-12}};
    EXPECT_THROW(pin_capacitance("S", select_cases(), delays, middle_slew, middle_load), std::runtime_error);
}

// An enable input and a three-state output

namespace {

// Cases of TE_B in its two states: the larger switching value at the middle
// point is RISE_LOW for A low and RISE_HIGH for A high, and the fall the same
std::vector<CapacitanceCase> enable_cases(double rise_low, double rise_high, double fall_low, double fall_high)
{
    std::vector<CapacitanceCase> cases;
    for (const std::string when : {"!A", "A"}) {
        bool low = when == "!A";
        for (const std::string edge : {"rise", "fall"}) {
            double value = edge == "rise" ? (low ? rise_low : rise_high) : (low ? fall_low : fall_high);
            cases.push_back(make_case(when, edge, "switching", middle_slew, middle_load, value));
            cases.push_back(make_case(when, edge, "switching", 2 * middle_slew, middle_load, value + 1));
            cases.push_back(make_case(when, edge, "held", middle_slew, 0, value - 0.5));
        }
    }
    for (auto& entry : cases)
        entry.pin = "TE_B";
    return cases;
}

// Disabled cases of Z at two levels of A, over two slews
std::vector<CapacitanceCase> output_cases(double rise_low, double rise_high, double fall_low, double fall_high)
{
    std::vector<CapacitanceCase> cases;
    for (const std::string when : {"!A&TE_B", "A&TE_B"}) {
        bool low = when == "!A&TE_B";
        for (const std::string edge : {"rise", "fall"}) {
            double value = edge == "rise" ? (low ? rise_low : rise_high) : (low ? fall_low : fall_high);
            cases.push_back(make_case(when, edge, "disabled", middle_slew, 0, value));
            cases.push_back(make_case(when, edge, "disabled", 2 * middle_slew, 0, value / 2));
        }
    }
    for (auto& entry : cases)
        entry.pin = "Z";
    return cases;
}

const std::vector<std::string> enable_states = {"!A", "A"};
const std::vector<std::string> output_states = {"!A&TE_B", "A&TE_B"};

}  // namespace

TEST(EnableCapacitance, LargerStateInBothOrders)
{
    // A low is larger for the rise, A high for the fall
    PinCapacitance pin = enable_capacitance("TE_B", enable_cases(4.4, 4.1, 3.2, 3.6), enable_states, middle_slew,
                                            middle_load);
    progress("rise from " + pin.rise_when + ", fall from " + pin.fall_when);
    EXPECT_EQ(pin.rise_when, "!A");
    EXPECT_EQ(pin.fall_when, "A");
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise), 4.4);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall), 3.6);
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_held), 3.9);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall_held), 3.1);
    EXPECT_FALSE(pin.output);

    // Swap which state is larger, and list the states the other way round
    PinCapacitance swapped = enable_capacitance("TE_B", enable_cases(4.1, 4.4, 3.6, 3.2), enable_states,
                                                middle_slew, middle_load);
    EXPECT_EQ(swapped.rise_when, "A");
    EXPECT_EQ(swapped.fall_when, "!A");
    PinCapacitance reversed = enable_capacitance("TE_B", enable_cases(4.1, 4.4, 3.6, 3.2), {"A", "!A"},
                                                 middle_slew, middle_load);
    EXPECT_EQ(reversed.rise_when, "A");
    EXPECT_EQ(reversed.fall_when, "!A");
    EXPECT_DOUBLE_EQ(femtofarads(reversed.rise), 4.4);

    // Take the first state of equal values, and span every case
    PinCapacitance tie = enable_capacitance("TE_B", enable_cases(4.0, 4.0, 3.0, 3.0), {"A", "!A"}, middle_slew,
                                            middle_load);
    EXPECT_EQ(tie.rise_when, "A");
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_least), 3.6);
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_greatest), 5.4);
}

TEST(EnableCapacitance, MissingCaseFails)
{
    // Drop the held rise of A low, then the switching fall of A high
    auto cases = enable_cases(4.4, 4.1, 3.2, 3.6);
    cases.erase(cases.begin() + 2);
    std::string message;
    try {
        enable_capacitance("TE_B", cases, enable_states, middle_slew, middle_load);
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    progress(message);
    EXPECT_NE(message.find("no held rise case of TE_B when '!A'"), std::string::npos) << message;

    cases = enable_cases(4.4, 4.1, 3.2, 3.6);
    cases.erase(cases.begin() + 9);
    EXPECT_THROW(enable_capacitance("TE_B", cases, enable_states, middle_slew, middle_load), std::runtime_error);
    EXPECT_THROW(enable_capacitance("TE_B", enable_cases(4.4, 4.1, 3.2, 3.6), {}, middle_slew, middle_load),
                 std::runtime_error);
}

TEST(DisabledCapacitance, LargerLevelOfTheDataInputInBothOrders)
{
    // A low is larger for the rise (the NMOS passes its inner node), A high for the fall
    PinCapacitance pin = disabled_capacitance("Z", output_cases(5.5, 2.2, 2.2, 6.4), output_states, middle_slew);
    EXPECT_TRUE(pin.output);
    EXPECT_EQ(pin.rise_when, "!A&TE_B");
    EXPECT_EQ(pin.fall_when, "A&TE_B");
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise), 5.5);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall), 6.4);

    // Swap the levels, and the states' order
    PinCapacitance swapped = disabled_capacitance("Z", output_cases(2.2, 5.5, 6.4, 2.2), output_states, middle_slew);
    EXPECT_EQ(swapped.rise_when, "A&TE_B");
    EXPECT_EQ(swapped.fall_when, "!A&TE_B");
    PinCapacitance reversed =
        disabled_capacitance("Z", output_cases(2.2, 5.5, 6.4, 2.2), {"A&TE_B", "!A&TE_B"}, middle_slew);
    EXPECT_EQ(reversed.rise_when, "A&TE_B");
    EXPECT_DOUBLE_EQ(femtofarads(reversed.fall), 6.4);

    // Span every case of the pin, at every slew
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_least), 1.1);
    EXPECT_DOUBLE_EQ(femtofarads(pin.rise_greatest), 5.5);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall_least), 1.1);
    EXPECT_DOUBLE_EQ(femtofarads(pin.fall_greatest), 6.4);
}

TEST(DisabledCapacitance, MissingOrRepeatedCaseFails)
{
    // Drop the middle-slew fall of A high, or repeat it, or ask for a state with no case
    auto cases = output_cases(5.5, 2.2, 2.2, 6.4);
    cases.erase(cases.begin() + 6);
    EXPECT_THROW(disabled_capacitance("Z", cases, output_states, middle_slew), std::runtime_error);
    cases = output_cases(5.5, 2.2, 2.2, 6.4);
    cases.push_back(cases[6]);
    EXPECT_THROW(disabled_capacitance("Z", cases, output_states, middle_slew), std::runtime_error);
    EXPECT_THROW(disabled_capacitance("Z", output_cases(5.5, 2.2, 2.2, 6.4), {"!A&TE_B", "A&!TE_B"}, middle_slew),
                 std::runtime_error);

    // A case with no capacitance fails too
    cases = output_cases(5.5, 2.2, 2.2, 6.4);
    cases[0].capacitance = NAN;
    EXPECT_THROW(disabled_capacitance("Z", cases, output_states, middle_slew), std::runtime_error);
}
