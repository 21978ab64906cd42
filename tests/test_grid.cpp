// Grid tests
#include "char/cellrun.hpp"
#include "char/grid.hpp"
#include "support.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

using namespace chalk::characterise;
using chalk::test::progress;

namespace {

// A femtofarad-sized power of two, so that 1.9 times it divides back to 1.9 exactly
const double unit_load = std::ldexp(1.0, -50);

std::string join(const std::vector<double>& values)
{
    std::ostringstream text;
    for (double value : values)
        text << value * 1e15 << " ";
    text << "fF";
    return text.str();
}

} // namespace

TEST(Grid, StepOfExactlyTheRatioPasses)
{
    std::vector<double> loads = {unit_load, 1.9 * unit_load};
    ASSERT_EQ(loads[1] / loads[0], max_load_ratio);
    EXPECT_TRUE(steps_within(loads));

    // Follow a full step with a shorter one
    loads.push_back(3 * unit_load);
    EXPECT_TRUE(steps_within(loads));
}

TEST(Grid, StepJustAboveTheRatioFails)
{
    std::vector<double> loads = {unit_load, 1.9 * (1 + 1e-9) * unit_load};
    ASSERT_GT(loads[1] / loads[0], max_load_ratio);
    EXPECT_FALSE(steps_within(loads));

    // Put the long step last, behind a short one
    EXPECT_FALSE(steps_within({unit_load, 1.5 * unit_load, 1.5 * 1.9 * (1 + 1e-9) * unit_load}));
}

TEST(Grid, StepsWithinTakesTheRatioGiven)
{
    std::vector<double> loads = {1, 2.5};
    EXPECT_FALSE(steps_within(loads));
    EXPECT_TRUE(steps_within(loads, 2.5));
    EXPECT_FALSE(steps_within(loads, 2.4999));
}

TEST(Grid, NonIncreasingOrNonPositiveLoadsFail)
{
    EXPECT_FALSE(steps_within({1e-15, 1e-15}));
    EXPECT_FALSE(steps_within({2e-15, 1e-15}));
    EXPECT_FALSE(steps_within({1e-15, 1.5e-15, 1.4e-15}));
    EXPECT_FALSE(steps_within({0, 1e-15}));
    EXPECT_FALSE(steps_within({-1e-15, 1e-15}));
    EXPECT_FALSE(steps_within({-2e-15, -1.5e-15}));
    EXPECT_FALSE(steps_within({1e-15, NAN}));
    EXPECT_FALSE(steps_within({1e-15}));
    EXPECT_FALSE(steps_within({}));
}

TEST(Grid, LoadGridForInv8)
{
    const double first = 0.5e-15;
    const double last = 1.1353e-12;
    auto loads = load_grid(first, last);
    progress("load grid " + join(loads));

    // Keep both ends as given
    ASSERT_GE(loads.size(), 3u);
    EXPECT_EQ(loads.front(), first);
    EXPECT_EQ(loads.back(), last);

    // Check every step and the rounding
    EXPECT_TRUE(steps_within(loads));
    for (size_t index = 1; index < loads.size(); ++index)
        EXPECT_LE(loads[index] / loads[index - 1], max_load_ratio) << "step " << index;
    for (double load : loads)
        EXPECT_EQ(load, round_significant(load));

    // Show that one point fewer needs a step above the ratio
    double fewest_step = std::pow(last / first, 1.0 / static_cast<double>(loads.size() - 2));
    progress("with " + std::to_string(loads.size() - 1) + " points the smallest largest step is " +
             std::to_string(fewest_step));
    EXPECT_GT(fewest_step, max_load_ratio);
    EXPECT_EQ(loads.size(), 14u);
}

TEST(Grid, LoadGridOfOneStep)
{
    auto loads = load_grid(unit_load, 1.5 * unit_load);
    ASSERT_EQ(loads.size(), 2u);
    EXPECT_EQ(loads.front(), round_significant(unit_load));
    EXPECT_EQ(loads.back(), round_significant(1.5 * unit_load));
}

TEST(Grid, LoadGridRefusesBadEnds)
{
    EXPECT_THROW(load_grid(1e-12, 0.5e-15), std::invalid_argument);
    EXPECT_THROW(load_grid(1e-12, 1e-12), std::invalid_argument);
    EXPECT_THROW(load_grid(0, 1e-12), std::invalid_argument);
    EXPECT_THROW(load_grid(-0.5e-15, 1e-12), std::invalid_argument);
    EXPECT_THROW(load_grid(0.5e-15, 1e-12, 1.0), std::invalid_argument);
    EXPECT_THROW(load_grid(0.5e-15, 1e-12, 0.5), std::invalid_argument);
}

TEST(Grid, GeometricKeepsEnds)
{
    auto slews = geometric(first_slew, 1.5e-9, slew_count);
    ASSERT_EQ(slews.size(), static_cast<size_t>(slew_count));
    EXPECT_EQ(slews.front(), first_slew);
    EXPECT_EQ(slews.back(), 1.5e-9);
    double step = slews[1] / slews[0];
    for (size_t index = 2; index < slews.size(); ++index)
        EXPECT_NEAR(slews[index] / slews[index - 1], step, 1e-12);

    EXPECT_THROW(geometric(1.5e-9, first_slew, slew_count), std::invalid_argument);
    EXPECT_THROW(geometric(0, 1.5e-9, slew_count), std::invalid_argument);
    EXPECT_THROW(geometric(first_slew, 1.5e-9, 1), std::invalid_argument);
}

TEST(Grid, MissesAtLargeValue)
{
    // Allow 5 % of 1 ns, which is 50 ps
    const double simulated = 1e-9;
    EXPECT_FALSE(misses(simulated + 49.999e-12, simulated));
    EXPECT_TRUE(misses(simulated + 50.001e-12, simulated));
    EXPECT_FALSE(misses(simulated - 49.999e-12, simulated));
    EXPECT_TRUE(misses(simulated - 50.001e-12, simulated));
}

TEST(Grid, MissesAtSmallValue)
{
    // Allow 2 ps, as 5 % of 10 ps is only 0.5 ps
    const double simulated = 10e-12;
    EXPECT_FALSE(misses(simulated + 1.999e-12, simulated));
    EXPECT_TRUE(misses(simulated + 2.001e-12, simulated));
    EXPECT_FALSE(misses(simulated - 1.999e-12, simulated));
    EXPECT_TRUE(misses(simulated - 2.001e-12, simulated));
}

TEST(Grid, MissesAroundNegativeDelay)
{
    const double simulated = -0.5e-12;
    EXPECT_FALSE(misses(1.499e-12, simulated));
    EXPECT_TRUE(misses(1.501e-12, simulated));
    EXPECT_FALSE(misses(-2.499e-12, simulated));
    EXPECT_TRUE(misses(-2.501e-12, simulated));

    // Take 5 % of the size of a large negative value
    EXPECT_FALSE(misses(-1.049e-9, -1e-9));
    EXPECT_TRUE(misses(-1.051e-9, -1e-9));
}

TEST(Grid, MissesScalesWithTheSimulatedValue)
{
    // Swap the two: 5.2 ps is over 5 % of 100 ps but under 5 % of 105.2 ps
    EXPECT_TRUE(misses(105.2e-12, 100e-12));
    EXPECT_FALSE(misses(100e-12, 105.2e-12));
}

TEST(Grid, MissesAnythingNotFinite)
{
    EXPECT_TRUE(misses(NAN, 1e-10));
    EXPECT_TRUE(misses(1e-10, NAN));
    EXPECT_TRUE(misses(INFINITY, 1e-10));
    EXPECT_TRUE(misses(1e-10, -INFINITY));
}

TEST(Grid, MiddleOfOddAndEvenCounts)
{
    EXPECT_EQ(middle(1), 0);
    EXPECT_EQ(middle(2), 1);
    EXPECT_EQ(middle(7), 3);
    EXPECT_EQ(middle(slew_count), 4);
    EXPECT_EQ(middle(13), 6);
    EXPECT_EQ(middle(14), 7);
    EXPECT_THROW(middle(0), std::invalid_argument);
    EXPECT_THROW(middle(-1), std::invalid_argument);
}

TEST(Grid, RoundsToSignificantDigits)
{
    EXPECT_EQ(round_significant(1.23456789e-15), 1.23457e-15);
    EXPECT_EQ(round_significant(-1.23456789e-15), -1.23457e-15);
    EXPECT_EQ(round_significant(9.9999996e-12), 1e-11);
    EXPECT_EQ(round_significant(1.23456789e-15, 3), 1.23e-15);
    EXPECT_EQ(round_significant(0.0), 0.0);
    EXPECT_TRUE(std::isinf(round_significant(INFINITY)));
}

// Midpoints of a table written from several states

namespace {

StateTable neighbours(double delay_low, double delay_high, double transition_low, double transition_high)
{
    return {{{delay_low * 1e-12, delay_high * 1e-12}}, {{transition_low * 1e-12, transition_high * 1e-12}}};
}

StateTable centre(double delay, double transition)
{
    return {{{delay * 1e-12}}, {{transition * 1e-12}}};
}

} // namespace

TEST(Grid, MidpointJudgesTheSlowestStateTable)
{
    // Let the slowest state change between the neighbours: the written table
    // takes state 1 on the left and state 0 on the right, 155 ps and 70 ps on average
    StateTable first = neighbours(100, 200, 50, 60);
    StateTable second = neighbours(110, 190, 80, 90);

    // Each state alone interpolates to its own midpoint exactly, but the written table misses
    StateTable first_centre = centre(150, 55);
    StateTable second_centre = centre(152, 85);
    EXPECT_FALSE(midpoint_misses({first}, {first_centre}));
    EXPECT_FALSE(midpoint_misses({second}, {second_centre}));
    EXPECT_TRUE(midpoint_misses({first, second}, {first_centre, second_centre}));
    EXPECT_TRUE(midpoint_misses({second, first}, {second_centre, first_centre}));

    // Bring the slower state's transition just within 5 % of the mean, then just past it
    EXPECT_FALSE(midpoint_misses({first, second}, {first_centre, centre(152, 73.68)}));
    EXPECT_FALSE(midpoint_misses({second, first}, {centre(152, 73.68), first_centre}));
    EXPECT_TRUE(midpoint_misses({first, second}, {first_centre, centre(152, 73.69)}));
    EXPECT_TRUE(midpoint_misses({second, first}, {centre(152, 73.69), first_centre}));
}

TEST(Grid, MidpointDelayMissFromEitherState)
{
    // Put the written table at 155 ps and 65 ps on average, and the first state slowest at the
    // midpoint, just within 5 % of the mean and then just past it
    StateTable first = neighbours(100, 200, 50, 60);
    StateTable second = neighbours(110, 190, 70, 70);
    EXPECT_FALSE(midpoint_misses({first, second}, {centre(163.15, 65), centre(120, 70)}));
    EXPECT_FALSE(midpoint_misses({second, first}, {centre(120, 70), centre(163.15, 65)}));
    EXPECT_TRUE(midpoint_misses({first, second}, {centre(163.17, 65), centre(120, 70)}));
    EXPECT_TRUE(midpoint_misses({second, first}, {centre(120, 70), centre(163.17, 65)}));
}

TEST(Grid, MidpointWithMismatchedStatesFails)
{
    StateTable first = neighbours(100, 200, 50, 60);
    EXPECT_THROW(midpoint_misses({first, first}, {centre(150, 55)}), std::invalid_argument);
    EXPECT_THROW(midpoint_misses({centre(150, 55)}, {centre(150, 55)}), std::invalid_argument);
}

// Grid cells judged with the errors of both axes together

namespace {

// One state of a grid cell in ps: the corners [slew][load], the slew midpoints on both loads, and the centre
struct CellValues {
    double corners[2][2];
    double edges[2];
    double centre;
};

std::vector<std::vector<double>> seconds(std::vector<std::vector<double>> values)
{
    for (auto& row : values)
        for (double& value : row)
            value *= 1e-12;
    return values;
}

StateTable corner_table(const CellValues& cell, const CellValues* transition = nullptr)
{
    StateTable table;
    table.delay = seconds({{cell.corners[0][0], cell.corners[0][1]}, {cell.corners[1][0], cell.corners[1][1]}});
    if (transition)
        table.transition = corner_table(*transition).delay;
    return table;
}

StateTable edge_table(const CellValues& cell, const CellValues* transition = nullptr)
{
    StateTable table;
    table.delay = seconds({{cell.edges[0], cell.edges[1]}});
    if (transition)
        table.transition = edge_table(*transition).delay;
    return table;
}

StateTable centre_table(const CellValues& cell, const CellValues* transition = nullptr)
{
    StateTable table;
    table.delay = seconds({{cell.centre}});
    if (transition)
        table.transition = centre_table(*transition).delay;
    return table;
}

CellVerdict judge_cell(const std::vector<CellValues>& states)
{
    std::vector<StateTable> corners, edges, centres;
    for (const auto& state : states) {
        corners.push_back(corner_table(state));
        edges.push_back(edge_table(state));
        centres.push_back(centre_table(state));
    }
    return cell_split(corners, edges, centres, 0.5, 0.5);
}

// A flat cell of 10 ps whose slew midpoints read SLEW_ERROR fast and whose centre reads
// SLEW_ERROR + LOAD_ERROR fast, against the 2 ps floor
CellValues flat_cell(double slew_error, double load_error)
{
    return {{{10, 10}, {10, 10}}, {10 + slew_error, 10 + slew_error}, 10 + slew_error + load_error};
}

} // namespace

TEST(CellSplit, CentreJustPastTheBoundSplitsTheLoads)
{
    EXPECT_EQ(judge_cell({flat_cell(0, 1.999)}).split, Split::none);
    EXPECT_EQ(judge_cell({flat_cell(0, 2.001)}).split, Split::load);
    EXPECT_EQ(judge_cell({flat_cell(0, -2.001)}).split, Split::load);
    EXPECT_NEAR(judge_cell({flat_cell(0, 2.001)}).ratio, 1.0005, 1e-9);
}

TEST(CellSplit, InterpolatesUnequalCornersAtTheGivenShares)
{
    // Put the centre 0.3 through the slews and 0.6 through the loads: 16 and 29 ps on the two
    // loads, 23.8 ps at the centre. Swapped shares would give 26.8 ps there and 22 ps on the
    // light load, both misses.
    CellValues cell{{{10, 20}, {30, 50}}, {16, 29}, 23.8 - 1.9};
    auto judge = [&] {
        return cell_split({corner_table(cell)}, {edge_table(cell)}, {centre_table(cell)}, 0.3, 0.6);
    };
    EXPECT_EQ(judge().split, Split::none);
    EXPECT_NEAR(judge().ratio, 0.95, 1e-9);
    cell.centre = 23.8 + 2.001;
    EXPECT_EQ(judge().split, Split::load);
    cell.centre = 23.8;
    cell.edges[1] = 29 - 2.001;
    EXPECT_EQ(judge().split, Split::slew);
}

TEST(CellSplit, SlewMidpointJustPastTheBoundSplitsTheSlews)
{
    // Miss on one load only, with the centre inside its bound
    CellValues cell{{{10, 10}, {10, 10}}, {10, 12.001}, 11};
    EXPECT_EQ(judge_cell({cell}).split, Split::slew);
    cell.edges[1] = 11.999;
    EXPECT_EQ(judge_cell({cell}).split, Split::none);
    std::swap(cell.edges[0], cell.edges[1]);
    cell.edges[0] = 12.001;
    EXPECT_EQ(judge_cell({cell}).split, Split::slew);
}

TEST(CellSplit, LargerShareChoosesTheAxis)
{
    // Pass on both axes alone and miss by their sum at the centre, in either order
    EXPECT_EQ(judge_cell({flat_cell(1.2, 1.0)}).split, Split::slew);
    EXPECT_EQ(judge_cell({flat_cell(1.0, 1.2)}).split, Split::load);
    EXPECT_EQ(judge_cell({flat_cell(-1.2, -1.0)}).split, Split::slew);
    EXPECT_EQ(judge_cell({flat_cell(-1.0, -1.2)}).split, Split::load);
}

TEST(CellSplit, SlewShareIsTakenAcrossToTheCentre)
{
    // Read 0.4 ps fast on the light load and 1.8 ps on the heavy one: 1.1 ps at the centre's load,
    // so the 1.3 ps left of a 2.4 ps centre error is the loads'
    CellValues cell{{{10, 10}, {10, 10}}, {10.4, 11.8}, 12.4};
    EXPECT_EQ(judge_cell({cell}).split, Split::load);
    cell.centre = 12.1;
    EXPECT_EQ(judge_cell({cell}).split, Split::slew);
}

TEST(CellSplit, WorstErrorDecidesBetweenDelayAndTransition)
{
    // Miss the delay on its loads by 1.2 of the bound, and the transition on its slews by 1.1
    CellValues delay = flat_cell(0.4, 2.0);
    CellValues transition = flat_cell(1.8, 0.4);
    auto verdict = [&] {
        return cell_split({corner_table(delay, &transition)}, {edge_table(delay, &transition)},
                          {centre_table(delay, &transition)}, 0.5, 0.5);
    };
    EXPECT_EQ(verdict().split, Split::load);
    EXPECT_NEAR(verdict().ratio, 1.2, 1e-9);

    // Swap the sizes
    delay = flat_cell(0.4, 1.8);
    transition = flat_cell(2.0, 0.4);
    EXPECT_EQ(verdict().split, Split::slew);
    EXPECT_NEAR(verdict().ratio, 1.2, 1e-9);
}

TEST(CellSplit, WorstErrorDecidesBetweenSlewMidpointAndCentre)
{
    // Miss a slew midpoint by 1.1 of the bound and the centre by 1.2, mostly on its loads
    CellValues cell{{{10, 10}, {10, 10}}, {12.2, 10}, 12.4};
    EXPECT_EQ(judge_cell({cell}).split, Split::load);
    EXPECT_NEAR(judge_cell({cell}).ratio, 1.2, 1e-9);

    // Miss the slew midpoint by 1.3 and the centre by 1.1, on the other side and mostly on its loads
    cell.edges[0] = 12.6;
    cell.centre = 7.8;
    EXPECT_EQ(judge_cell({cell}).split, Split::slew);
    EXPECT_NEAR(judge_cell({cell}).ratio, 1.3, 1e-9);
}

TEST(CellSplit, SlowestStateAtEachPointInEitherOrder)
{
    // Judge the slower state, which misses by 2.5 ps; the faster one holds
    CellValues fast = flat_cell(0, 0);
    CellValues slow = {{{20, 20}, {20, 20}}, {20, 20}, 22.5};
    EXPECT_EQ(judge_cell({fast, slow}).split, Split::load);
    EXPECT_EQ(judge_cell({slow, fast}).split, Split::load);
    slow.centre = 21.9;
    EXPECT_EQ(judge_cell({fast, slow}).split, Split::none);
    EXPECT_EQ(judge_cell({slow, fast}).split, Split::none);

    // Let the faster state miss by 3 ps, which the table does not hold
    fast = flat_cell(0, 3);
    EXPECT_EQ(judge_cell({fast, slow}).split, Split::none);
    EXPECT_EQ(judge_cell({slow, fast}).split, Split::none);
}

TEST(CellSplit, MissingOrGarbledInputFails)
{
    CellValues cell = flat_cell(0, 0);
    StateTable corners = corner_table(cell);
    StateTable edges = edge_table(cell);
    StateTable centre = centre_table(cell);
    EXPECT_THROW(cell_split({corners}, {edges}, {}, 0.5, 0.5), std::invalid_argument);
    EXPECT_THROW(cell_split({}, {}, {}, 0.5, 0.5), std::runtime_error);
    EXPECT_THROW(cell_split({edges}, {edges}, {centre}, 0.5, 0.5), std::invalid_argument);
    EXPECT_THROW(cell_split({corners}, {corners}, {centre}, 0.5, 0.5), std::invalid_argument);
    EXPECT_THROW(cell_split({corners}, {edges}, {corners}, 0.5, 0.5), std::invalid_argument);
    EXPECT_THROW(cell_split({corners}, {edges}, {centre}, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(cell_split({corners}, {edges}, {centre}, 0.5, 1), std::invalid_argument);
    EXPECT_THROW(cell_split({corners}, {edges}, {centre}, NAN, 0.5), std::invalid_argument);

    // Refuse a transition at some points only, and a value that is not a number
    StateTable with_transition = corner_table(cell, &cell);
    EXPECT_THROW(cell_split({with_transition}, {edges}, {centre}, 0.5, 0.5), std::invalid_argument);
    centre.delay[0][0] = NAN;
    EXPECT_THROW(cell_split({corners}, {edges}, {centre}, 0.5, 0.5), std::runtime_error);
}
