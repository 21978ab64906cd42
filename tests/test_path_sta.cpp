// Timed path through OpenSTA
#include "liberty/reader.hpp"
#include "path/path_file.hpp"
#include "path/pin_table.hpp"
#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using chalk::path::Edge;
using chalk::path::edge_name;
using chalk::test::progress;
using chalk::test::ScratchFolder;
using chalk::test::shell;

namespace {

const std::vector<Edge> launches = {Edge::rise, Edge::fall};

const std::vector<std::string> path_pins = {"path_in", "u1/A", "u1/Y", "u2/B1", "u2/X", "u3/S", "u3/Y",
                                            "u4/B",    "u4/Y", "u5/A1", "u5/X", "u6/A", "u6/Z"};

using PinPoint = chalk::path::PinRow;
using Arc = chalk::path::ArcRow;

// One run of the script, its records read by the judge's own reader
struct PathRun {
    int status = -1;
    std::string output;
    chalk::path::PinTable table;
    std::string refused;
    std::vector<std::string> complaints;
    bool done = false;

    const PinPoint* pin(Edge launch, const std::string& name) const { return table.find(launch, name); }
};

using Settings = std::vector<std::pair<std::string, std::string>>;

std::string source(const std::string& relative)
{
    return std::string(CHALK_SOURCE_DIR) + "/" + relative;
}

std::string case_file(const std::string& name)
{
    return source("tests/cases/path_sta/" + name);
}

std::string shell_word(const std::string& text)
{
    return "'" + text + "'";
}

bool sta_on_path()
{
    return shell("command -v sta").status == 0;
}

// Read the records with the pin-table reader, keeping its refusal
void parse(PathRun& run)
{
    std::istringstream lines(run.output);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0)
            run.complaints.push_back(line);
        run.done = run.done || line == "path done";
    }

    ScratchFolder scratch;
    std::string file = scratch.file("sta.txt");
    chalk::test::write_text(file, run.output);
    try {
        run.table = chalk::path::read_pin_table(file, chalk::path::Producer::opensta);
    } catch (const chalk::path::PathError& error) {
        run.refused = error.what();
    }
}

// Run sta/path.tcl with SETTINGS in its environment
PathRun run_path(const Settings& settings)
{
    std::string command = "cd " + shell_word(CHALK_SOURCE_DIR) + " && env";
    for (const auto& [name, value] : settings)
        command += " " + name + "=" + shell_word(value);
    command += " sta -no_init -no_splash -exit sta/path.tcl";
    auto result = shell(command);
    PathRun run;
    run.status = result.status;
    run.output = result.output;
    parse(run);
    progress("exit " + std::to_string(run.status) + ", " + std::to_string(run.table.pins.size()) + " pin, " +
             std::to_string(run.table.arcs.size()) + " arc and " + std::to_string(run.table.wires.size()) +
             " wire lines, " +
             std::to_string(run.complaints.size()) + " complaints" + (run.done ? "" : ", no end marker"));
    return run;
}

// Require a clean run: exit 0, no complaint, every record parsed, end marker last
void expect_clean(const PathRun& run)
{
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_TRUE(run.complaints.empty()) << run.output;
    EXPECT_TRUE(run.refused.empty()) << run.refused;
    EXPECT_TRUE(run.done) << run.output;
}

// Require a run that stops with SAYS in its output and no end marker
void expect_refused(const PathRun& run, const std::string& says)
{
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_FALSE(run.done) << run.output;
    EXPECT_NE(run.output.find(says), std::string::npos) << "expected '" << says << "' in:\n" << run.output;
}

struct Kit {
    std::string name;
    std::string library() const { return source("lib/" + name + "/tt_025C_1v80.lib"); }
    std::string netlist() const { return case_file(name + "_path.v"); }
    std::string prefix() const { return "sky130_fd_sc_" + name + "__"; }
};

Settings first_run(const Kit& kit, const std::string& library, const std::string& sdf_out = "")
{
    Settings settings = {{"CHALK_LIB", library},
                         {"CHALK_NETLIST", kit.netlist()},
                         {"CHALK_SDC", case_file("path.sdc")},
                         {"CHALK_SPEF", case_file("path.spef")}};
    if (!sdf_out.empty())
        settings.push_back({"CHALK_SDF_OUT", sdf_out});
    return settings;
}

Settings second_run(const Kit& kit, const std::string& library, const std::string& sdf)
{
    return {{"CHALK_LIB", library},
            {"CHALK_NETLIST", kit.netlist()},
            {"CHALK_SDC", case_file("path.sdc")},
            {"CHALK_SDF", sdf}};
}

std::size_t occurrences(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

std::string stage_instance(std::size_t index)
{
    return chalk::path::instance_name(index);
}

chalk::path::PathFile path_file()
{
    return chalk::path::read_path_file(source("cells/path.txt"));
}

// Copy a library twice into SCRATCH: without any sdf_cond, and with one
// beside every when. Both start from the stripped copy, so that the pair
// still means the same once the characteriser writes sdf_cond itself.
struct LibraryVariants {
    std::string plain;
    std::string with_cond;
};

LibraryVariants library_variants(const Kit& kit, const ScratchFolder& scratch)
{
    std::string plain = scratch.file(kit.name + "_plain.lib");
    std::string with_cond = scratch.file(kit.name + "_cond.lib");
    EXPECT_EQ(shell("sed '/sdf_cond/d' " + shell_word(kit.library()) + " > " + shell_word(plain)).status, 0);
    auto added = shell("awk -f " + shell_word(case_file("add_sdf_cond.awk")) + " " + shell_word(plain) + " > " +
                       shell_word(with_cond));
    EXPECT_EQ(added.status, 0) << added.output;

    std::string plain_text = chalk::test::read_text(plain);
    std::string cond_text = chalk::test::read_text(with_cond);
    std::size_t whens = occurrences(plain_text, "when : ");
    EXPECT_GT(whens, 0u);
    EXPECT_EQ(occurrences(plain_text, "sdf_cond"), 0u);
    EXPECT_EQ(occurrences(cond_text, "sdf_cond : "), whens);
    progress(kit.name + ": " + std::to_string(whens) + " when arcs, copies with and without sdf_cond");
    return {plain, with_cond};
}

struct RoundTrip {
    PathRun first;
    PathRun second;
    std::string sdf;
    double worst_ps = -1;
    std::string worst_place;
    std::size_t compared = 0;
};

// Time the path with the SPEF and write SDF, then again from that SDF alone
RoundTrip round_trip(const Kit& kit, const std::string& library, const ScratchFolder& scratch,
                     const std::string& label)
{
    RoundTrip trip;
    trip.sdf = scratch.file(kit.name + "_" + label + ".sdf");
    progress(kit.name + " " + label + ": first run, SPEF in, SDF out");
    trip.first = run_path(first_run(kit, library, trip.sdf));
    progress(kit.name + " " + label + ": second run, SDF in");
    trip.second = run_path(second_run(kit, library, trip.sdf));

    for (const auto& launch : launches) {
        for (const auto& name : path_pins) {
            const PinPoint* before = trip.first.pin(launch, name);
            const PinPoint* after = trip.second.pin(launch, name);
            if (!before || !after)
                continue;
            double moved_ps = std::fabs(after->arrival_ns - before->arrival_ns) * 1000;
            ++trip.compared;
            if (moved_ps > trip.worst_ps) {
                trip.worst_ps = moved_ps;
                char text[160];
                std::snprintf(text, sizeof text, "%s launch %s (%.6f ns, then %.6f ns)", edge_name(launch), name.c_str(),
                              before->arrival_ns, after->arrival_ns);
                trip.worst_place = text;
            }
        }
    }
    char text[200];
    std::snprintf(text, sizeof text, "%s %s: %zu arrivals compared, worst move %.6f ps at %s", kit.name.c_str(),
                  label.c_str(), trip.compared, trip.worst_ps, trip.worst_place.c_str());
    progress(text);
    return trip;
}

class PathSta : public ::testing::TestWithParam<std::string> {
protected:
    Kit kit{GetParam()};
};

} // namespace

TEST_P(PathSta, PrintsEveryPinAndArcOfBothLaunches)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    auto run = run_path(first_run(kit, kit.library()));
    expect_clean(run);
    auto stages = path_file().stages;
    ASSERT_EQ(stages.size(), 6u);

    for (const auto& launch : launches) {
        // Check the points, in path order
        std::vector<const PinPoint*> points;
        for (const auto& point : run.table.pins)
            if (point.launch == launch)
                points.push_back(&point);
        ASSERT_EQ(points.size(), path_pins.size()) << edge_name(launch) << "\n" << run.output;
        for (std::size_t index = 0; index < points.size(); ++index) {
            EXPECT_EQ(points[index]->pin, path_pins[index]) << edge_name(launch);
            if (index > 0) {
                EXPECT_GE(points[index]->arrival_ns, points[index - 1]->arrival_ns)
                    << edge_name(launch) << " " << path_pins[index];
            }
        }
        EXPECT_EQ(points.front()->edge, launch);
        EXPECT_EQ(points.front()->arrival_ns, 0.0);
        EXPECT_NEAR(points.front()->slew_ns, 0.1, 1e-6);

        // Check each stage's arcs against its points
        for (std::size_t index = 0; index < stages.size(); ++index) {
            const auto& stage = stages[index];
            std::string instance = stage_instance(index);
            const PinPoint* entry = run.pin(launch, instance + "/" + stage.entry);
            const PinPoint* output = run.pin(launch, instance + "/" + stage.output);
            ASSERT_TRUE(entry && output) << instance;

            std::vector<const Arc*> arcs;
            for (const auto& arc : run.table.arcs)
                if (arc.launch == launch && arc.instance == instance)
                    arcs.push_back(&arc);
            ASSERT_FALSE(arcs.empty()) << edge_name(launch) << " " << instance;

            double worst_slew = 0;
            bool path_delay_found = false;
            double stage_delay = output->arrival_ns - entry->arrival_ns;
            for (const Arc* arc : arcs) {
                EXPECT_EQ(arc->from, stage.entry);
                EXPECT_EQ(arc->to, stage.output);
                EXPECT_EQ(arc->edge, output->edge);
                EXPECT_GT(arc->load_pf, 0.0);
                EXPECT_GT(arc->delay_ns, 0.0);
                EXPECT_GT(arc->slew_ns, 0.0);
                worst_slew = std::max(worst_slew, arc->slew_ns);
                if (std::fabs(arc->delay_ns - stage_delay) < 1e-6 && std::fabs(arc->input_slew_ns - entry->slew_ns) < 1e-6)
                    path_delay_found = true;
            }
            EXPECT_TRUE(path_delay_found) << edge_name(launch) << " " << instance << ": no arc gives the stage delay "
                                          << stage_delay;
            EXPECT_NEAR(worst_slew, output->slew_ns, 1e-6) << edge_name(launch) << " " << instance;
        }

        // Require both when arcs of the xnor2_1 and mux2i_1 stages
        std::set<std::string> xnor_whens;
        std::set<std::string> mux_whens;
        for (const auto& arc : run.table.arcs) {
            if (arc.launch == launch && arc.instance == "u4")
                xnor_whens.insert(arc.when);
            if (arc.launch == launch && arc.instance == "u3")
                mux_whens.insert(arc.when);
        }
        EXPECT_EQ(xnor_whens, (std::set<std::string>{"A", "!A"})) << edge_name(launch);
        EXPECT_EQ(mux_whens, (std::set<std::string>{"!A0&A1", "A0&!A1"})) << edge_name(launch);
        progress(kit.name + " " + edge_name(launch) + " launch: arrival at path_out " +
                 std::to_string(run.pin(launch, "u6/Z")->arrival_ns) + " ns");
    }
}

TEST_P(PathSta, SdfRoundTripAgreesWithSdfCond)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    ScratchFolder scratch;
    auto libraries = library_variants(kit, scratch);
    auto trip = round_trip(kit, libraries.with_cond, scratch, "sdf_cond");
    expect_clean(trip.first);
    expect_clean(trip.second);
    EXPECT_EQ(occurrences(chalk::test::read_text(trip.sdf), "(COND "), 6u) << trip.sdf;
    EXPECT_EQ(trip.compared, 2 * path_pins.size());
    EXPECT_GE(trip.worst_ps, 0.0);
    EXPECT_LE(trip.worst_ps, 0.1) << kit.name << " worst at " << trip.worst_place;
}

// Without sdf_cond, write_sdf gives both xnor2_1 B->Y arcs the same IOPATH
// with no COND, and read_sdf puts the last one on both arcs without a warning
TEST_P(PathSta, SdfRoundTripMovesArrivalsWithoutSdfCond)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    ScratchFolder scratch;
    auto libraries = library_variants(kit, scratch);
    auto trip = round_trip(kit, libraries.plain, scratch, "no_sdf_cond");
    expect_clean(trip.first);
    expect_clean(trip.second);
    std::string sdf = chalk::test::read_text(trip.sdf);
    EXPECT_EQ(occurrences(sdf, "(COND "), 0u);
    EXPECT_EQ(occurrences(sdf, "(IOPATH B Y "), 2u) << trip.sdf;
    EXPECT_EQ(trip.compared, 2 * path_pins.size());
    EXPECT_GT(trip.worst_ps, 0.1) << kit.name << ": the round trip without sdf_cond kept every arrival";

    // Show where it starts, at the xnor2_1 output
    for (const auto& launch : launches) {
        const PinPoint* before = trip.first.pin(launch, "u4/Y");
        const PinPoint* after = trip.second.pin(launch, "u4/Y");
        ASSERT_TRUE(before && after);
        char text[160];
        std::snprintf(text, sizeof text, "%s %s launch u4/Y: %.6f ns with the SPEF, %.6f ns from the SDF",
                      kit.name.c_str(), edge_name(launch), before->arrival_ns, after->arrival_ns);
        progress(text);
    }
}

// Compare every wire delay with the Elmore delay of its net from cells/path.txt.
// OpenSTA's default calculator (dmp_ceff_elmore) reduces the SPEF net to a pi
// model and delays the load by the 50 % lag of a one-pole response, with the
// net's Elmore delay as time constant, behind the driver waveform. With
// driver slews of 20 ps and more against time constants near 2 ps, that lag
// is the Elmore delay itself to well under 1 %, the root finder's own
// tolerance. The bound of 5 % or 0.1 ps leaves room for that and still fails
// a wire that is off by a factor of 2.
TEST_P(PathSta, WireDelayIsTheElmoreDelayOfItsNet)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    auto run = run_path(first_run(kit, kit.library()));
    expect_clean(run);
    auto stages = path_file().stages;
    auto document = chalk::liberty::read_file(kit.library());

    std::size_t checked = 0;
    for (const auto& wire : run.table.wires) {
        std::size_t index = 0;
        while (index + 1 < stages.size() && chalk::path::net_name(index) != wire.net)
            ++index;
        ASSERT_LT(index + 1, stages.size()) << "no stage drives " << wire.net;
        const auto& net = *stages[index].net;
        const auto& next = stages[index + 1];
        EXPECT_EQ(wire.driver, stage_instance(index) + "/" + stages[index].output);
        EXPECT_EQ(wire.load, stage_instance(index + 1) + "/" + next.entry);
        EXPECT_NEAR(wire.resistance_ohm, net.resistance_ohm, 1e-3) << wire.net;
        EXPECT_NEAR(wire.capacitance_ff, net.capacitance_ff, 1e-4 * net.capacitance_ff) << wire.net;

        // Delay between the points of the path
        const PinPoint* driver = run.pin(wire.launch, wire.driver);
        const PinPoint* load = run.pin(wire.launch, wire.load);
        ASSERT_TRUE(driver && load) << wire.net;
        EXPECT_NEAR(wire.delay_ns, load->arrival_ns - driver->arrival_ns, 1e-6) << wire.net;

        // Name the capacitance forms of the load pin that OpenSTA's figure matches
        const auto& pin = document.library().group("cell", kit.prefix() + next.cell).group("pin", next.entry);
        std::vector<std::pair<std::string, double>> forms = {
            {"capacitance", pin.number("capacitance")},
            {"rise_capacitance", pin.number("rise_capacitance")},
            {"fall_capacitance", pin.number("fall_capacitance")},
        };
        for (const char* range : {"rise_capacitance_range", "fall_capacitance_range"}) {
            const auto* attribute = pin.find_attribute(range);
            ASSERT_TRUE(attribute && attribute->values.size() == 2) << range;
            forms.push_back({std::string(range) + " lower", *attribute->values[0].to_number()});
            forms.push_back({std::string(range) + " upper", *attribute->values[1].to_number()});
        }
        std::string matched;
        for (const auto& [form, value] : forms)
            if (std::fabs(value - wire.pin_pf) < 1e-8)
                matched += (matched.empty() ? "" : ", ") + form;
        std::string expected = std::string(edge_name(load->edge)) + "_capacitance_range upper";
        EXPECT_NE(matched.find(expected), std::string::npos)
            << wire.net << " " << edge_name(wire.launch) << ": OpenSTA's pin capacitance " << wire.pin_pf << " pF matches '"
            << matched << "', not " << expected;

        double elmore_ns = net.resistance_ohm * (net.capacitance_ff / 2 * 1e-15 + wire.pin_pf * 1e-12) * 1e9;
        double bound_ns = std::max(0.05 * elmore_ns, 1e-4);
        EXPECT_NEAR(wire.delay_ns, elmore_ns, bound_ns) << wire.net << " " << edge_name(wire.launch);

        char text[240];
        std::snprintf(text, sizeof text,
                      "%s %s %s: OpenSTA %.6f ps, Elmore %.6f ps (%+.2f %%), pin %.6f fF as %s", kit.name.c_str(),
                      edge_name(wire.launch), wire.net.c_str(), wire.delay_ns * 1000, elmore_ns * 1000,
                      (wire.delay_ns / elmore_ns - 1) * 100, wire.pin_pf * 1000, matched.c_str());
        progress(text);
        ++checked;
    }
    EXPECT_EQ(checked, 2 * (stages.size() - 1));
}

TEST_P(PathSta, RefusesALibraryInOtherUnits)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    ScratchFolder scratch;
    std::string library = scratch.file("picoseconds.lib");
    ASSERT_EQ(shell("sed 's/time_unit : \"1ns\"/time_unit : \"1ps\"/' " + shell_word(kit.library()) + " > " +
                    shell_word(library))
                  .status,
              0);
    ASSERT_EQ(occurrences(chalk::test::read_text(library), "time_unit : \"1ps\""), 1u);
    expect_refused(run_path(first_run(kit, library)), "the library time unit is ps, not ns");
}

INSTANTIATE_TEST_SUITE_P(Kits, PathSta, ::testing::Values("hd", "hdll"));

TEST(PathStaComplaints, FailsOnAnUnknownCell)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    Kit kit{"hd"};
    auto settings = first_run(kit, kit.library());
    settings[1].second = case_file("error_unknown_cell.v");
    auto run = run_path(settings);
    expect_refused(run, "OpenSTA complained during link_design");
    EXPECT_FALSE(run.complaints.empty()) << run.output;
    EXPECT_NE(run.output.find("sky130_fd_sc_hd__inv_99 not found"), std::string::npos) << run.output;
}

TEST(PathStaComplaints, FailsOnASpefNetNotInTheDesign)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    Kit kit{"hd"};
    auto settings = first_run(kit, kit.library());
    settings[3].second = case_file("error_unknown_net.spef");
    auto run = run_path(settings);
    expect_refused(run, "OpenSTA complained during read_spef");
    EXPECT_FALSE(run.complaints.empty()) << run.output;
    EXPECT_NE(run.output.find("net n9 not found"), std::string::npos) << run.output;
}

TEST(PathStaInputs, FailsOnAMissingFile)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    Kit kit{"hd"};
    ScratchFolder scratch;
    std::string missing = scratch.file("missing");
    for (std::size_t index = 0; index < 4; ++index) {
        auto settings = first_run(kit, kit.library());
        progress("point " + settings[index].first + " at no file");
        settings[index].second = missing;
        expect_refused(run_path(settings), settings[index].first + " names no readable file");
    }
    expect_refused(run_path(second_run(kit, kit.library(), missing)), "CHALK_SDF names no readable file");
}

TEST(PathStaInputs, FailsOnMissingOrConflictingSettings)
{
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH";
    Kit kit{"hd"};
    auto settings = first_run(kit, kit.library());
    settings.erase(settings.begin());
    expect_refused(run_path(settings), "CHALK_LIB is not set");

    settings = first_run(kit, kit.library());
    settings.pop_back();
    expect_refused(run_path(settings), "set exactly one of CHALK_SPEF and CHALK_SDF");

    settings = first_run(kit, kit.library());
    settings.push_back({"CHALK_SDF", case_file("path.sdc")});
    expect_refused(run_path(settings), "set exactly one of CHALK_SPEF and CHALK_SDF");
}
