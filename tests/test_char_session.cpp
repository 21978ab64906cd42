// Failed measurements against session errors, and the screen of side states, in ngspice and in a cell run
#include "char/arcs.hpp"
#include "char/blocks.hpp"
#include "char/cellrun.hpp"
#include "char/grid.hpp"
#include "char/ngspice.hpp"
#include "char/records.hpp"
#include "char/template.hpp"
#include "liberty/validate.hpp"
#include "support.hpp"

#include <algorithm>
#include <filesystem>
#include <set>

using namespace chalk::characterise;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::ScratchFolder;

namespace {

// Lines that ngspice-45 printed in pipe mode for a meas whose crossing never came
const std::vector<std::string> failed_point = {
    "Error: measure  cross1  when(WHEN) : out of interval",
    " meas tran cross1 when v(out)=5 rise=1 failed!",
    "Error: &cross1: no such variable.",
    "R rc 0 pin=A when= cross1= q=-5.31033E-13",
};

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::vector<std::string> with(std::vector<std::string> lines, const std::vector<std::string>& more)
{
    lines.insert(lines.end(), more.begin(), more.end());
    return lines;
}

Thresholds half_way()
{
    Thresholds thresholds;
    thresholds.input_rise = 0.5;
    thresholds.input_fall = 0.5;
    thresholds.output_rise = 0.5;
    thresholds.output_fall = 0.5;
    thresholds.slew_lower_rise = 0.2;
    thresholds.slew_lower_fall = 0.2;
    thresholds.slew_upper_rise = 0.8;
    thresholds.slew_upper_fall = 0.8;
    thresholds.derate = 1;
    return thresholds;
}

Condition test_condition()
{
    Condition condition;
    condition.corner = "tt";
    condition.section = "tt";
    condition.vdd = 1.8;
    condition.temperature = 25;
    condition.models = case_path("char_models.spice");
    return condition;
}

CellSpec test_cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& function)
{
    CellSpec spec;
    spec.name = name;
    spec.netlist = case_path("char_cells.spice");
    spec.ports = inputs;
    spec.ports.insert(spec.ports.end(), {"VGND", "VPWR", "Y"});
    spec.pg_pins = {{"VGND", "primary_ground"}, {"VPWR", "primary_power"}};
    for (const auto& input : inputs)
        spec.inputs.push_back({input, 0.1e-9});
    spec.output = "Y";
    spec.function = function;
    spec.output_max_transition = 0.1e-9;
    spec.arcs = enumerate_arcs(name, inputs, {{"Y", function, ""}});
    return spec;
}

}  // namespace

// Error lines of one block

TEST(BlockErrors, FailedMeasureIsNoSessionError)
{
    BlockErrors errors = scan_block(failed_point);
    ASSERT_EQ(errors.failed_measures.size(), 1u);
    progress(errors.failed_measures.front());
    EXPECT_EQ(errors.failed_measures.front().rfind("cross1: ", 0), 0u);
    EXPECT_EQ(errors.first_error, "");
}

TEST(BlockErrors, MeasureThatLostItsOperand)
{
    // Take a meas whose window ends at the failed crossing as failed too
    std::vector<std::string> lines = {
        "Error: measure  cross1  when(WHEN) : out of interval",
        " meas tran cross1 when v(out)=5 rise=1 failed!",
        "",
        "Error: &cross1: no such variable.",
        "",
        "Error: meas failed due to missing token in ",
        "    meas tran q integ i(vin) from=0.1n to= ",
        "Error: &cross1: no such variable.",
        "Error: &q: no such variable.",
        "R rc 0 pin=A when= cross1= q=",
    };
    BlockErrors errors = scan_block(lines);
    EXPECT_EQ(errors.first_error, "");
    ASSERT_EQ(errors.failed_measures.size(), 2u);
    EXPECT_EQ(errors.failed_measures[1].rfind("q: ", 0), 0u);
}

TEST(BlockErrors, OtherErrorsStay)
{
    // Use a vector that no meas made
    BlockErrors errors = scan_block({"Error: &nothere: no such variable.", "R rc 0 cross1="});
    EXPECT_EQ(errors.first_error, "Error: &nothere: no such variable.");

    // Measure a node the circuit lacks
    errors = scan_block({"Error: measure  bad  when(WHEN) : no such vector as 'v(nonode)'",
                         " meas tran bad when v(nonode)=0.5 rise=1 failed!"});
    EXPECT_TRUE(contains(errors.first_error, "no such vector")) << errors.first_error;
    EXPECT_TRUE(errors.failed_measures.empty());

    // Report a failed meas with no reason before it, and the errors of the simulation itself
    EXPECT_FALSE(scan_block({" meas tran cross1 when v(out)=5 rise=1 failed!"}).first_error.empty());
    EXPECT_FALSE(scan_block({"doAnalyses: TRAN:  Timestep too small"}).first_error.empty());
    EXPECT_FALSE(scan_block({"Warning from checkvalid: vector bad is not available or has zero length."})
                     .first_error.empty());
    EXPECT_FALSE(scan_block({"Error: meas failed due to missing token in ", "    meas tran q integ i(vin)"})
                     .first_error.empty());

    // Keep a session error even after a failed meas
    errors = scan_block(with(failed_point, {"doAnalyses: TRAN:  Timestep too small"}));
    EXPECT_EQ(errors.failed_measures.size(), 1u);
    EXPECT_TRUE(contains(errors.first_error, "Timestep too small")) << errors.first_error;
}

TEST(BlockErrors, FailureEndsWithItsPoint)
{
    // Use the failed name again after the point's result line, where no meas failed
    BlockErrors errors = scan_block(with(failed_point, {"Error: &cross1: no such variable.", "R rc 1 cross1="}));
    EXPECT_EQ(errors.first_error, "Error: &cross1: no such variable.");
}

TEST(BlockErrors, OrdinaryLinesPass)
{
    BlockErrors errors = scan_block({"cross1              =  8.435638e-10", "R rc 0 cross1=8.43564E-10",
                                     "No. of Data Rows : 3020", ""});
    EXPECT_TRUE(errors.failed_measures.empty());
    EXPECT_EQ(errors.first_error, "");
}

// A session of ngspice itself

TEST(SessionErrors, FailedMeasureInPipeMode)
{
    ScratchFolder folder;
    chalk::test::write_text(folder.file("rc.cir"),
                            fill_file(case_path("char_rc.cir"), {{"cells", case_path("char_cells.spice")}}));
    Session session(folder.path().string());
    session.load("rc.cir");

    // Ask for a level the output never reaches at point 0 and reaches at point 1
    std::string block = "compose level values 5 0.9 0.9\n"
                        "foreach k 0 1\n"
                        "  let level_now = level[$k]\n"
                        "  tran 1p 3n\n"
                        "  meas tran cross1 when v(load)=$&level_now rise=1\n"
                        "  meas tran q integ i(vin) from=0 to=$&cross1\n"
                        "  echo \"R rc $k pin=A when= cross1=$&cross1 q=$&q\"\n"
                        "  destroy all\n"
                        "end\n";
    Reply reply = session.send(block, "failing meas");
    for (const auto& failed : reply.failed_measures)
        progress("failed meas " + failed);
    ASSERT_EQ(reply.failed_measures.size(), 2u);
    EXPECT_EQ(reply.failed_measures[0].rfind("cross1: ", 0), 0u);

    // Point 0 has no number, point 1 has both
    try {
        collect(reply.lines, "rc", 2, {"cross1", "q"}, "A", "");
        ADD_FAILURE() << "the failed point was read";
    } catch (const MeasureError& error) {
        progress(error.what());
        EXPECT_TRUE(contains(error.what(), "no number for cross1")) << error.what();
    }
    int read = 0;
    for (const auto& line : reply.lines) {
        if (line.rfind("R rc 1 ", 0) != 0)
            continue;
        Record record = parse_record(line, {"cross1", "q"});
        EXPECT_GT(record.at("cross1"), 0.1e-9);
        EXPECT_LT(record.at("q"), 0);
        ++read;
    }
    EXPECT_EQ(read, 1);

    // An unknown vector is an error of the session
    EXPECT_THROW(session.send("let x = nothere + 1", "unknown vector"), SpiceError);
    EXPECT_THROW(session.send("tran 1p 3n\nmeas tran bad when v(nonode)=0.5 rise=1", "unknown node"), SpiceError);
    session.close();
}

// A cell run with arcs that fail

TEST(CellRunFailures, FailedMeasureFailsOnlyItsArc)
{
    ScratchFolder folder;
    CellSpec spec = test_cell("small_ao21", {"A", "B", "C"}, "(A&B) | (A&C)");
    ASSERT_EQ(spec.arcs.arcs.size(), 3u);
    CellRun run(spec, test_condition(), half_way(), std::string(CHALK_SOURCE_DIR) + "/decks",
                folder.path().string());
    CellResult result = run.run();
    progress(std::to_string(result.arcs.size()) + " arcs written, " + std::to_string(result.loads.size()) +
             " loads up to " + std::to_string(result.max_capacitance * 1e15) + " fF");

    // Keep the arc from C and nothing else
    ASSERT_EQ(result.arcs.size(), 1u);
    EXPECT_EQ(result.arcs[0].plan.input, "C");
    EXPECT_EQ(result.arcs[0].plan.sense, Sense::positive);
    EXPECT_EQ(result.arcs[0].cell_rise.values.size(), result.slews.size());
    EXPECT_EQ(result.arcs[0].cell_rise.values[0].size(), result.loads.size());

    // Name the arcs from A, one state of three failing, and from B, with the deck and the log
    ASSERT_EQ(result.failures.size(), 2u);
    for (const auto& failure : result.failures) {
        progress(failure.name() + ": " + failure.reason);
        EXPECT_EQ(failure.cell, "small_ao21");
        EXPECT_EQ(failure.output, "Y");
        EXPECT_TRUE(contains(failure.reason, "failed meas")) << failure.reason;
        EXPECT_TRUE(contains(failure.reason, "out of interval")) << failure.reason;
        EXPECT_EQ(failure.log, folder.file("ngspice.log"));
        EXPECT_EQ(failure.deck, folder.file("session.ctl"));
    }
    EXPECT_EQ(result.failures[0].name(), "small_ao21 Y from A");
    EXPECT_EQ(result.failures[1].name(), "small_ao21 Y from B");

    // Leave out the capacitance of A and B, and give C its five values
    ASSERT_EQ(result.capacitance_failures.size(), 2u);
    EXPECT_EQ(result.capacitance_failures[0].pin, "A");
    ASSERT_EQ(result.pins.size(), 1u);
    EXPECT_EQ(result.pins[0].pin, "C");
    EXPECT_EQ(result.pins[0].rise_when, "A&!B");
    EXPECT_GT(result.pins[0].rise, 1e-15);
    EXPECT_LE(result.pins[0].rise_least, result.pins[0].rise);
    EXPECT_GE(result.pins[0].rise_greatest, result.pins[0].rise);

    // Expect insensitive cases of C in its three other states
    std::set<std::string> states;
    for (const auto& entry : result.cases)
        if (entry.pin == "C" && entry.kind == "insensitive")
            states.insert(entry.when);
    EXPECT_EQ(states, (std::set<std::string>{"!A&!B", "!A&B", "A&B"}));
    EXPECT_EQ(result.model_loads, 1);

    // Keep the circuit of a cell without a three-state output as it was before them, and its blocks free of
    // the release switch and the pull
    Fields fields = {{"cell", "small_ao21"},
                     {"corner", "tt"},
                     {"vdd", "1.8"},
                     {"temp", "25"},
                     {"models", case_path("char_models.spice")},
                     {"section", "tt"},
                     {"netlist", case_path("char_cells.spice")},
                     {"input_sources", input_sources({"A", "B", "C"})},
                     {"ports", "in_a in_b in_c vgnd vpwr out"}};
    EXPECT_EQ(chalk::test::read_text(folder.file("cell.cir")), fill_file(case_path("char/cell_two_state.cir"), fields));
    std::string session = chalk::test::read_text(folder.file("session.ctl"));
    for (const std::string part : {"vrelease", "rpull", "vpull", "close switch"})
        EXPECT_FALSE(contains(session, part)) << part;
}

// The screen of side states in a cell run

TEST(CellRunScreen, TrailingStateIsDroppedAndStillCounts)
{
    ScratchFolder folder;
    CellRun run(test_cell("small_ao21_strong", {"A", "B", "C"}, "(A&B) | (A&C)"), test_condition(), half_way(),
                std::string(CHALK_SOURCE_DIR) + "/decks", folder.path().string());
    CellResult result = run.run();
    progress(std::to_string(result.arcs.size()) + " arcs written, " + std::to_string(result.loads.size()) +
             " loads up to " + std::to_string(result.max_capacitance * 1e15) + " fF");
    EXPECT_TRUE(result.failures.empty());
    EXPECT_TRUE(result.capacitance_failures.empty());
    EXPECT_EQ(result.arcs.size(), 3u);

    // Keep the slews of a cell whose tables interpolate within the bound
    EXPECT_EQ(result.slews_added, 0);
    EXPECT_EQ(result.slews.size(), static_cast<size_t>(slew_count));

    // Screen A alone, whose state with B and C high trails by about half
    ASSERT_EQ(result.screens.size(), 1u);
    const ScreenReport& screen = result.screens.front();
    progress(screen_text(screen));
    EXPECT_EQ(screen.pin, "A");
    EXPECT_EQ(screen.states, (std::vector<std::string>{"!B&C", "B&!C", "B&C"}));
    EXPECT_EQ(screen.outcome.kept, (std::vector<std::size_t>{0, 1}));
    ASSERT_EQ(screen.outcome.dropped, (std::vector<std::size_t>{2}));
    EXPECT_GT(screen.outcome.least[2].fraction, 0.3);
    EXPECT_EQ(screen.points.size(), 5u);

    // Sweep and write the kept states only
    std::set<std::string> swept;
    for (const auto& state : result.states)
        if (state.pin == "A")
            swept.insert(state.when);
    EXPECT_EQ(swept, (std::set<std::string>{"!B&C", "B&!C"}));
    for (const auto& arc : result.arcs) {
        ASSERT_EQ(arc.cell_rise.values.size(), result.slews.size()) << arc.plan.input;
        EXPECT_EQ(arc.cell_rise.values.back().size(), result.loads.size()) << arc.plan.input;
    }
    std::string session = chalk::test::read_text(folder.file("session.ctl"));
    EXPECT_TRUE(contains(session, "-A-B&C-screen")) << "no screen block of A when B&C";
    EXPECT_FALSE(contains(session, "-A-B&C-grid")) << "the dropped state was swept";

    // Count the dropped state's screening runs and held sweep among A's cases
    size_t screened = 0;
    size_t held = 0;
    double least = 1;
    double greatest = 0;
    for (const auto& entry : result.cases) {
        if (entry.pin != "A" || entry.edge != "rise")
            continue;
        least = std::min(least, entry.capacitance);
        greatest = std::max(greatest, entry.capacitance);
        if (entry.when != "B&C")
            continue;
        if (entry.kind == "held")
            ++held;
        else if (contains(entry.run, "-screen") || contains(entry.run, "-middle"))
            ++screened;
        else
            ADD_FAILURE() << "switching case of the dropped state from " << entry.run;
    }
    progress(std::to_string(screened) + " switching and " + std::to_string(held) + " held cases of A when B&C");
    EXPECT_GE(screened, 5u);
    EXPECT_LE(screened, 6u);
    EXPECT_EQ(held, result.slews.size());

    // Take the value from a kept state and span every case
    ASSERT_EQ(result.pins.size(), 3u);
    const PinCapacitance& pin = result.pins.front();
    EXPECT_EQ(pin.pin, "A");
    EXPECT_NE(pin.rise_when, "B&C");
    EXPECT_NE(pin.fall_when, "B&C");
    EXPECT_EQ(pin.rise_least, least);
    EXPECT_EQ(pin.rise_greatest, greatest);
    EXPECT_EQ(result.model_loads, 1);
}

TEST(CellRunScreen, FailureInTheScreenFailsOnlyItsArc)
{
    ScratchFolder folder;
    CellRun run(test_cell("small_ao21_quick", {"A", "B", "C"}, "(A&B) | (A&C)"), test_condition(), half_way(),
                std::string(CHALK_SOURCE_DIR) + "/decks", folder.path().string());
    CellResult result = run.run();

    // Fail the arc from A in its screen, and keep B and C
    ASSERT_EQ(result.failures.size(), 1u);
    const ArcFailure& failure = result.failures.front();
    progress(failure.name() + ": " + failure.reason);
    EXPECT_EQ(failure.name(), "small_ao21_quick Y from A");
    EXPECT_TRUE(contains(failure.reason, "-A-B&!C-screen")) << failure.reason;
    EXPECT_TRUE(contains(failure.reason, "failed meas")) << failure.reason;
    ASSERT_EQ(result.arcs.size(), 2u);
    EXPECT_EQ(result.arcs[0].plan.input, "B");
    EXPECT_EQ(result.arcs[1].plan.input, "C");
    EXPECT_TRUE(result.screens.empty());

    // Leave out A's capacitance, and every state of A from the tables
    ASSERT_EQ(result.capacitance_failures.size(), 1u);
    EXPECT_EQ(result.capacitance_failures[0].pin, "A");
    for (const auto& state : result.states)
        EXPECT_NE(state.pin, "A") << state.when;
}

// Slews added where the tables bend between grid slews

TEST(CellRunGrid, BendBetweenTheSlowestSlewsAddsOneSlew)
{
    ScratchFolder folder;
    CellRun run(test_cell("small_bend", {"A"}, "A"), test_condition(), half_way(),
                std::string(CHALK_SOURCE_DIR) + "/decks", folder.path().string());
    CellResult result = run.run();
    std::string slews;
    for (double slew : result.slews)
        slews += std::to_string(slew * 1e12) + " ";
    progress("slews " + slews + "ps, " + std::to_string(result.slews_added) + " added, " +
             std::to_string(result.loads.size()) + " loads");
    ASSERT_TRUE(result.failures.empty());
    ASSERT_EQ(result.arcs.size(), 1u);

    // Add the middle of the last base interval and nothing else
    auto base = geometric(first_slew, 0.1e-9, slew_count);
    for (double& slew : base)
        slew = round_significant(slew);
    EXPECT_EQ(result.slews_added, 1);
    ASSERT_EQ(result.slews.size(), base.size() + 1);
    EXPECT_EQ(result.slews[slew_count - 1], round_significant((base[slew_count - 2] + base[slew_count - 1]) / 2));
    EXPECT_TRUE(std::equal(base.begin(), base.end() - 1, result.slews.begin()));
    EXPECT_EQ(result.slews.back(), base.back());

    // Write every table and sweep over the grown axis, and keep the bend in the new row
    const ArcResult& arc = result.arcs.front();
    for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
        ASSERT_EQ(table->values.size(), result.slews.size());
        for (const auto& row : table->values)
            EXPECT_EQ(row.size(), result.loads.size());
    }
    size_t held = 0;
    for (const auto& entry : result.cases)
        held += entry.kind == "held" && entry.edge == "rise";
    EXPECT_EQ(held, result.slews.size());
    // Show that the old neighbours miss the new row at the lightest load, where 2 ps is the bound
    const auto& rise = arc.cell_rise.values;
    size_t added = slew_count - 1;
    for (size_t load = 0; load < result.loads.size(); ++load)
        progress("cell_rise at " + std::to_string(result.loads[load] * 1e15) + " fF: " +
                 std::to_string(rise[added - 1][load] * 1e12) + ", " + std::to_string(rise[added][load] * 1e12) +
                 ", " + std::to_string(rise[added + 1][load] * 1e12) + " ps");
    EXPECT_TRUE(misses((rise[added - 1][0] + rise[added + 1][0]) / 2, rise[added][0]));
    std::string session = chalk::test::read_text(folder.file("session.ctl"));
    EXPECT_TRUE(contains(session, "-A-cell-midpoints")) << "no block of cell midpoints";
}

TEST(CellRunGrid, StepAcrossSlewsFailsTheCell)
{
    ScratchFolder folder;
    CellRun run(test_cell("small_step", {"A"}, "A"), test_condition(), half_way(),
                std::string(CHALK_SOURCE_DIR) + "/decks", folder.path().string());
    try {
        run.run();
        ADD_FAILURE() << "a delay that steps between two slews was written";
    } catch (const MeasureError& error) {
        progress(error.what());
        EXPECT_TRUE(contains(error.what(), "still misses inside grid cells after 4 rounds")) << error.what();
    }
    std::string session = chalk::test::read_text(folder.file("session.ctl"));
    size_t blocks = 0;
    for (size_t at = session.find("-cell-midpoints"); at != std::string::npos;
         at = session.find("-cell-midpoints", at + 1))
        ++blocks;
    EXPECT_EQ(blocks, 4u);
}

TEST(CellRunFailures, SessionErrorFailsTheCell)
{
    ScratchFolder folder;
    CellRun run(test_cell("small_broken", {"A"}, "(!A)"), test_condition(), half_way(),
                std::string(CHALK_SOURCE_DIR) + "/decks", folder.path().string());
    try {
        run.run();
        ADD_FAILURE() << "a deck with an unknown model ran";
    } catch (const SpiceError& error) {
        progress(error.what());
        EXPECT_TRUE(contains(error.what(), "ngspice.log")) << error.what();
    }
}

// The char command with arcs that fail

namespace {

// Write a kit of the test cells, with CELL's netlist under its own name and a cell list of CELL alone
void write_small_kit(const ScratchFolder& folder, const std::string& cell)
{
    chalk::test::write_text(folder.file("kit"), "[kit]\nname = small\nprefix = small_\nlef = " +
                                                    case_path("char_cells.lef") + "\nmodels = " +
                                                    case_path("char_models.spice") + "\n\n[tt]\nliberty = " +
                                                    case_path("char_cells.lib") + "\nsection = tt\n");
    std::filesystem::create_directories(folder.file("netlists"));
    std::filesystem::copy_file(case_path("char_cells.spice"), folder.file("netlists/small_" + cell + ".spice"));
    chalk::test::write_text(folder.file("cells.txt"), cell + "\n");
}

} // namespace

TEST(CharCommand, FailedArcsAreListedAndLeftOut)
{
    ScratchFolder folder;
    write_small_kit(folder, "ao21");

    auto run = chalk::test::run_chalk("char --kit " + folder.file("kit") + " --corner tt --cells " +
                                      folder.file("cells.txt") + " --netlists " + folder.file("netlists") +
                                      " --decks " + CHALK_SOURCE_DIR + "/decks --out " + folder.file("run") +
                                      " --lib " + folder.file("small.lib"));
    progress(run.output + run.error);
    EXPECT_EQ(run.status, 1);

    // List both arcs and both pins, with the deck and the log, on stderr and in runs.log
    std::string log = chalk::test::read_text(folder.file("run/runs.log"));
    for (const std::string& text : {run.error, log}) {
        EXPECT_TRUE(contains(text, "arc small_ao21 Y from A left out: block switching-")) << text;
        EXPECT_TRUE(contains(text, "arc small_ao21 Y from B left out: ")) << text;
        EXPECT_TRUE(contains(text, "capacitance of small_ao21 pin A left out")) << text;
        EXPECT_TRUE(contains(text, "capacitance of small_ao21 pin B left out")) << text;
        EXPECT_TRUE(contains(text, "; deck " + folder.file("run/small_ao21/session.ctl") + ", log " +
                                       folder.file("run/small_ao21/ngspice.log")))
            << text;
    }
    EXPECT_TRUE(contains(run.error, "0 of 1 cells and 4 arcs or pin capacitances failed")) << run.error;

    // Write the arc from C alone, and no capacitance on A and B
    auto document = chalk::liberty::read_checked(folder.file("small.lib"));
    const auto& cell = document.library().group("cell", "small_ao21");
    auto timings = cell.group("pin", "Y").groups("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_EQ(timings[0]->text("related_pin"), "C");
    EXPECT_EQ(timings[0]->text("timing_sense"), "positive_unate");
    EXPECT_FALSE(timings[0]->find_attribute("when"));
    EXPECT_FALSE(cell.group("pin", "A").find_attribute("rise_capacitance"));
    EXPECT_FALSE(cell.group("pin", "B").find_attribute("capacitance"));
    for (const char* form : {"capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                             "fall_capacitance_range", "max_transition"})
        EXPECT_TRUE(cell.group("pin", "C").find_attribute(form)) << form;

    // Keep only C in the measurement file
    std::string measurements = chalk::test::read_text(folder.file("run/measurements.csv"));
    EXPECT_TRUE(contains(measurements, "small_ao21,C,rise_capacitance,")) << measurements;
    EXPECT_FALSE(contains(measurements, "small_ao21,A,")) << measurements;
}

TEST(CharCommand, ScreenIsLogged)
{
    ScratchFolder folder;
    write_small_kit(folder, "ao21_strong");

    auto run = chalk::test::run_chalk("char --kit " + folder.file("kit") + " --corner tt --cells " +
                                      folder.file("cells.txt") + " --netlists " + folder.file("netlists") +
                                      " --decks " + CHALK_SOURCE_DIR + "/decks --out " + folder.file("run") +
                                      " --lib " + folder.file("small.lib"));
    progress(run.output + run.error);
    EXPECT_EQ(run.status, 0);

    // Name the kept and the dropped states on the terminal and in runs.log
    std::string screen = "screen Y from A: kept !B&C, B&!C; dropped B&C (largest shortfall ";
    EXPECT_TRUE(contains(run.output, "4 states swept, 1 dropped")) << run.output;
    EXPECT_TRUE(contains(run.output, "\n    " + screen)) << run.output;
    std::string log = chalk::test::read_text(folder.file("run/runs.log"));
    EXPECT_TRUE(contains(log, "\nsmall_ao21_strong " + screen)) << log;
    EXPECT_TRUE(contains(log, "% at ")) << log;

    // Write all three arcs and every capacitance form of A
    auto document = chalk::liberty::read_checked(folder.file("small.lib"));
    const auto& cell = document.library().group("cell", "small_ao21_strong");
    EXPECT_EQ(cell.group("pin", "Y").groups("timing").size(), 3u);
    for (const char* form : {"capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                             "fall_capacitance_range"})
        EXPECT_TRUE(cell.group("pin", "A").find_attribute(form)) << form;

    // Keep the dropped state's cases in capacitance.csv
    std::string cases = chalk::test::read_text(folder.file("run/capacitance.csv"));
    EXPECT_TRUE(contains(cases, "small_ao21_strong,A,B&C,rise,switching,")) << cases;
    EXPECT_TRUE(contains(cases, "small_ao21_strong,A,B&C,rise,held,")) << cases;
}

TEST(CharCommand, WorkerCountLeavesTheLibraryUnchanged)
{
    ScratchFolder folder;
    write_small_kit(folder, "ao21_strong");

    // Run the same cell with one worker and with three, each spelling of --jobs
    std::string common = "char --kit " + folder.file("kit") + " --corner tt --cells " + folder.file("cells.txt") +
                         " --netlists " + folder.file("netlists") + " --decks " + CHALK_SOURCE_DIR +
                         "/decks --out " + folder.file("run") + " --lib " + folder.file("small.lib");
    std::vector<std::string> texts;
    for (const char* jobs : {"--jobs 1", "-j3", "--jobs=3"}) {
        auto run = chalk::test::run_chalk(common + " " + std::string(jobs));
        EXPECT_EQ(run.status, 0) << run.output << run.error;
        texts.push_back(chalk::test::read_text(folder.file("small.lib")));
    }

    // Name the command without its worker count, and write the same bytes
    ASSERT_FALSE(texts[0].empty());
    std::string header = texts[0].substr(0, texts[0].find("library ("));
    progress(header);
    EXPECT_TRUE(contains(header, "/* Command: chalk-table " + common + " */\n")) << header;
    EXPECT_FALSE(contains(header, " -j")) << header;
    EXPECT_FALSE(contains(header, "--jobs")) << header;
    EXPECT_EQ(texts[0], texts[1]);
    EXPECT_EQ(texts[0], texts[2]);
}
