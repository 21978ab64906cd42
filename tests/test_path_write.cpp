// Path file, tie check, path-write and path-measure
#include "support.hpp"

#include "char/kit.hpp"
#include "liberty/reader.hpp"
#include "path/measure.hpp"
#include "path/path_file.hpp"
#include "path/ties.hpp"
#include "path/writer.hpp"

#include <cmath>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::read_text;
using chalk::test::run_chalk;
using chalk::test::ScratchFolder;
using chalk::test::write_text;

namespace {

namespace liberty = chalk::liberty;
namespace path = chalk::path;

std::string path_case(const std::string& name)
{
    return case_path("path/" + name);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

const liberty::Document& small_library()
{
    static const liberty::Document document = liberty::read_file(path_case("cells.lib"));
    return document;
}

path::Stage stage(const std::string& cell, const std::string& entry, const std::string& output,
                  const std::vector<path::Tie>& ties)
{
    path::Stage result;
    result.cell = cell;
    result.entry = entry;
    result.output = output;
    result.ties = ties;
    return result;
}

// Message of the tie error that a stage check throws, empty when it passes
std::string tie_failure(const path::Stage& checked)
{
    try {
        path::check_stage(small_library().library(), "nokit__", checked, 1);
    } catch (const path::TieError& error) {
        progress(std::string("refused: ") + error.what());
        return error.what();
    }
    return {};
}

std::string path_failure(const std::string& file)
{
    try {
        path::read_path_file(file);
    } catch (const path::PathError& error) {
        progress(std::string("refused: ") + error.what());
        return error.what();
    }
    return {};
}

std::string write_arguments(const std::string& path_file, const std::string& library, const std::string& folder)
{
    return "path-write --path '" + path_file + "' --kit '" + path_case("kit") + "' --lib '" + library +
           "' --netlists '" + path_case("netlists") + "' --out '" + folder + "'";
}

// Numbers inside pwl( ) of the input source
std::vector<double> input_points(const std::string& deck)
{
    std::smatch match;
    std::vector<double> points;
    if (!std::regex_search(deck, match, std::regex(R"(\nVpath_in path_in 0 pwl\(([^)]*)\))")))
        return points;
    std::istringstream words(match[1].str());
    for (double value = 0; words >> value;)
        points.push_back(value);
    return points;
}

// Rise ramp of the deck that path-write makes from LIBRARY
double rise_ramp(const std::string& library)
{
    ScratchFolder folder;
    auto run = run_chalk(write_arguments(path_case("small.txt"), library, folder.file("out")));
    EXPECT_EQ(run.status, 0) << run.error;
    auto points = input_points(read_text(folder.file("out/path.cir")));
    EXPECT_EQ(points.size(), 10u);
    return points.size() == 10 ? points[4] - points[2] : -1;
}

} // namespace

TEST(PathFile, ReadsTheStagesAndTheirNets)
{
    progress("read small.txt");
    auto file = path::read_path_file(path_case("small.txt"));
    EXPECT_DOUBLE_EQ(file.input_slew_ns, 0.1);
    EXPECT_DOUBLE_EQ(file.output_load_ff, 8);
    ASSERT_EQ(file.stages.size(), 4u);
    EXPECT_EQ(file.stages[1].cell, "a21o");
    EXPECT_EQ(path::ties_text(file.stages[1].ties), "A1&!A2");
    ASSERT_TRUE(file.stages[1].net);
    EXPECT_DOUBLE_EQ(file.stages[1].net->resistance_ohm, 300);
    EXPECT_FALSE(file.stages[3].net);
}

TEST(PathFile, RefusesGarbledFiles)
{
    EXPECT_TRUE(contains(path_failure(path_case("missing_slew.txt")), "input_slew_ns is missing"));
    EXPECT_TRUE(contains(path_failure(path_case("last_net.txt")), "the last stage drives the output load"));
    EXPECT_TRUE(contains(path_failure(path_case("bad_number.txt")), "net_r_ohm is not a number: '2x0'"));
}

TEST(TieCheck, TakesTheWhenArcOfTheTies)
{
    progress("xnor2 B with A=1");
    auto cell = path::stage_cell(small_library().library(), "nokit__", stage("xnor2", "B", "Y", {{"A", true}}), 2);
    const auto& arc = path::entry_arc(cell, stage("xnor2", "B", "Y", {{"A", true}}));
    EXPECT_EQ(arc.text("when"), "A");
    EXPECT_FALSE(cell.inverting);

    progress("xnor2 B with A=0, a state with no when arc");
    auto message = tie_failure(stage("xnor2", "B", "Y", {{"A", false}}));
    EXPECT_TRUE(contains(message, "stage u2 (nokit__xnor2, entry B)")) << message;
    EXPECT_TRUE(contains(message, "ties !A match no when of the arcs (A)")) << message;
}

TEST(TieCheck, MatchesTheCommentOfANoWhenArc)
{
    progress("a21o B1 with A1=1 A2=0, a listed state");
    EXPECT_EQ(tie_failure(stage("a21o", "B1", "X", {{"A1", true}, {"A2", false}})), "");

    progress("a21o B1 with A1=0 A2=1, sensitizing but not listed");
    auto message = tie_failure(stage("a21o", "B1", "X", {{"A1", false}, {"A2", true}}));
    EXPECT_TRUE(contains(message, "ties !A1&A2 are not among the side states of the arc (!A1&!A2, A1&!A2)"))
        << message;

    progress("a21o B1 with A1=1 A2=1, the output held at 1");
    message = tie_failure(stage("a21o", "B1", "X", {{"A1", true}, {"A2", true}}));
    EXPECT_TRUE(contains(message, "stays at 1")) << message;
}

TEST(TieCheck, MatchesTheOneSensitizingState)
{
    EXPECT_EQ(tie_failure(stage("a21o", "A1", "X", {{"A2", true}, {"B1", false}})), "");
    EXPECT_EQ(tie_failure(stage("ebufn", "A", "Z", {{"TE_B", false}})), "");
    EXPECT_EQ(tie_failure(stage("inv", "A", "Y", {})), "");

    progress("a21o A1 with A2=1 B1=1");
    auto message = tie_failure(stage("a21o", "A1", "X", {{"A2", true}, {"B1", true}}));
    EXPECT_TRUE(contains(message, "nokit__a21o, entry A1")) << message;
    EXPECT_TRUE(contains(message, "A2&B1")) << message;

    progress("ebufn A with TE_B=1, the output off");
    message = tie_failure(stage("ebufn", "A", "Z", {{"TE_B", true}}));
    EXPECT_TRUE(contains(message, "is not driven (three_state TE_B)")) << message;
}

TEST(TieCheck, RefusesAnArcOfSeveralUnlistedStates)
{
    path::Stage checked = stage("o21a", "B1", "X", {{"A1", true}, {"A2", false}});
    try {
        path::check_stage(small_library().library(), "nokit__", checked, 1);
        ADD_FAILURE() << "o21a B1 passed with no side-state comment";
    } catch (const path::UnlistedState& error) {
        std::string message = error.what();
        progress("refused: " + message);
        EXPECT_TRUE(contains(message, "3 sensitizing states")) << message;
        EXPECT_TRUE(contains(message, "must list A1&!A2")) << message;
    }
}

TEST(TieCheck, RefusesAMissingOrAnExtraTie)
{
    auto message = tie_failure(stage("a21o", "B1", "X", {{"A1", true}}));
    EXPECT_TRUE(contains(message, "side input A2 is not tied")) << message;

    message = tie_failure(stage("inv", "A", "Y", {{"B", true}}));
    EXPECT_TRUE(contains(message, "tie B is not a side input")) << message;
}

TEST(TieCheck, ReadsTheListedStates)
{
    const auto& output = small_library().library().group("cell", "nokit__a21o").group("pin", "X");
    auto timing = output.groups("timing");
    ASSERT_EQ(timing.size(), 3u);
    auto states = path::listed_states(*timing[2]);
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0], (path::State{{"A1", false}, {"A2", false}}));
    EXPECT_EQ(states[1], (path::State{{"A1", true}, {"A2", false}}));
    EXPECT_TRUE(path::listed_states(*timing[0]).empty());
    EXPECT_EQ(path::parse_state("A1_N&!A2_N&B2"), (path::State{{"A1_N", true}, {"A2_N", false}, {"B2", true}}));
}

TEST(TieCheck, CommittedLibrariesHoldThePathTies)
{
    std::string source = CHALK_SOURCE_DIR;
    auto file = path::read_path_file(source + "/cells/path.txt");
    for (const std::string kit : {"hd", "hdll"}) {
        auto prefix = chalk::characterise::read_kit(source + "/kits/" + kit).prefix;
        std::string library_file = source + "/lib/" + kit + "/tt_025C_1v80.lib";
        progress("read " + library_file);
        auto document = liberty::read_file(library_file);
        for (std::size_t index = 0; index < file.stages.size(); ++index) {
            const auto& checked = file.stages[index];
            progress(kit + " " + checked.cell + " " + checked.entry + " ties " + path::ties_text(checked.ties));
            try {
                path::check_stage(document.library(), prefix, checked, index);
            } catch (const path::UnlistedState& error) {
                ADD_FAILURE() << kit << ": the library needs a side-state comment on the arc: " << error.what();
            } catch (const path::TieError& error) {
                ADD_FAILURE() << kit << ": " << error.what();
            }
        }

        // Refuse ties in which no table of the entry pin holds the stage
        const std::vector<std::pair<std::size_t, std::vector<path::Tie>>> wrong = {
            {1, {{"A1_N", false}, {"A2_N", false}, {"B2", true}}},
            {2, {{"A0", true}, {"A1", true}}},
            {4, {{"A2", true}, {"B1", true}, {"C1", true}}},
            {5, {{"TE_B", true}}},
        };
        for (const auto& [index, ties] : wrong) {
            auto stage = file.stages[index];
            stage.ties = ties;
            progress(kit + " " + stage.cell + " " + stage.entry + " ties " + path::ties_text(ties) + " must fail");
            EXPECT_THROW(path::check_stage(document.library(), prefix, stage, index), path::TieError);
        }
    }
}

TEST(PathWrite, WritesTheNetlistParasiticsAndConstraints)
{
    ScratchFolder folder;
    auto run = run_chalk(write_arguments(path_case("small.txt"), path_case("cells.lib"), folder.file("out")));
    ASSERT_EQ(run.status, 0) << run.error;

    progress("check path.v");
    auto verilog = read_text(folder.file("out/path.v"));
    EXPECT_TRUE(contains(verilog, "module path (path_in, path_out);\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "  wire n1, n2, n3;\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "  nokit__a21o u2 (.A1(1'b1), .A2(1'b0), .B1(n1), .X(n2));\n")) << verilog;
    EXPECT_TRUE(contains(verilog, "  nokit__ebufn u4 (.A(n3), .TE_B(1'b0), .Z(path_out));\n")) << verilog;

    progress("check path.spef");
    auto spef = read_text(folder.file("out/path.spef"));
    EXPECT_TRUE(contains(spef, "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n")) << spef;
    EXPECT_TRUE(contains(spef, "*D_NET n2 5\n*CONN\n*I u2:X O *D nokit__a21o\n*I u3:B I *D nokit__xnor2\n"
                               "*CAP\n1 u2:X 2.5\n2 u3:B 2.5\n*RES\n1 u2:X u3:B 300\n*END\n"))
        << spef;

    progress("check path.sdc in ns and pF");
    auto sdc = read_text(folder.file("out/path.sdc"));
    EXPECT_TRUE(contains(sdc, "create_clock -name virtual -period 10\n")) << sdc;
    EXPECT_TRUE(contains(sdc, "set_input_transition 0.1 [get_ports path_in]\n")) << sdc;
    EXPECT_TRUE(contains(sdc, "set_load 0.008 [get_ports path_out]\n")) << sdc;

    progress("check path.cir");
    auto deck = read_text(folder.file("out/path.cir"));
    std::string netlist = (std::filesystem::path(path_case("netlists")) / "nokit__a21o.spice").lexically_normal();
    EXPECT_EQ(deck.rfind("* ", 0), 0u) << "the deck has no title line";
    EXPECT_TRUE(contains(deck, ".lib \"" + chalk::characterise::expand("$PDK_ROOT") +
                                   "/nokit/models/nokit.lib.spice\" tt\n"))
        << deck;
    EXPECT_TRUE(contains(deck, ".include \"" + netlist + "\"\n")) << deck;
    EXPECT_TRUE(contains(deck, ".temp 25\n.option method=gear reltol=1e-4 chgtol=1e-16\n")) << deck;
    EXPECT_TRUE(contains(deck, "Vvpwr vpwr 0 1.8\n")) << deck;
    EXPECT_TRUE(contains(deck, "Vvnb vnb 0 0\n")) << deck;
    EXPECT_TRUE(contains(deck, "X2 vpwr vgnd n1_load vgnd vnb vpb vpwr n2_driver nokit__a21o\n")) << deck;
    EXPECT_TRUE(contains(deck, "Rn2 n2_driver n2_load 300\nCn2_driver n2_driver 0 2.5e-15\n"
                               "Cn2_load n2_load 0 2.5e-15\n"))
        << deck;
    EXPECT_TRUE(contains(deck, "Cpath_out path_out 0 8e-15\n")) << deck;
    EXPECT_TRUE(contains(deck, "set num_threads=1\n")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran rise_p3_delay trig at=1e-09 targ v(n1_load) val=0.9 fall=1 td=1e-09\n")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran rise_p2_low trig at=1e-09 targ v(n1_driver) val=0.36 fall=1 td=1e-09\n")) << deck;
    EXPECT_TRUE(contains(deck, "quit\n.endc\n")) << deck;
}

TEST(PathWrite, ConvertsTheConstraintsToTheLibraryUnits)
{
    ScratchFolder folder;
    std::string text = read_text(path_case("cells.lib"));
    text = std::regex_replace(text, std::regex("time_unit : \"1ns\""), "time_unit : \"1ps\"");
    text = std::regex_replace(text, std::regex("capacitive_load_unit\\(1, \"pf\"\\)"), "capacitive_load_unit(1, \"ff\")");
    write_text(folder.file("cells_ps.lib"), text);
    auto run = run_chalk(write_arguments(path_case("small.txt"), folder.file("cells_ps.lib"), folder.file("out")));
    ASSERT_EQ(run.status, 0) << run.error;

    progress("check path.sdc in ps and fF");
    auto sdc = read_text(folder.file("out/path.sdc"));
    EXPECT_TRUE(contains(sdc, "create_clock -name virtual -period 10000\n")) << sdc;
    EXPECT_TRUE(contains(sdc, "set_input_transition 100 [get_ports path_in]\n")) << sdc;
    EXPECT_TRUE(contains(sdc, "set_load 8 [get_ports path_out]\n")) << sdc;
}

TEST(PathWrite, StretchesTheInputRampByTheDerate)
{
    progress("derate 0.75, thresholds 20 and 80");
    EXPECT_NEAR(rise_ramp(path_case("cells.lib")), 0.1e-9 * 0.75 / 0.6, 1e-17);

    progress("derate 1.0");
    ScratchFolder folder;
    std::string text = read_text(path_case("cells.lib"));
    text = std::regex_replace(text, std::regex("slew_derate_from_library : 0.75"), "slew_derate_from_library : 1.0");
    write_text(folder.file("cells_no_derate.lib"), text);
    EXPECT_NEAR(rise_ramp(folder.file("cells_no_derate.lib")), 0.1e-9 / 0.6, 1e-17);
}

TEST(PathWrite, RefusesBadTiesAndNetlists)
{
    ScratchFolder folder;

    progress("o21a B1 without a side-state comment");
    std::string text = read_text(path_case("small.txt"));
    text = std::regex_replace(text, std::regex("a21o    B1     X       A1=1,A2=0"), "o21a    B1     X       A1=1,A2=0");
    write_text(folder.file("o21a.txt"), text);
    auto run = run_chalk(write_arguments(folder.file("o21a.txt"), path_case("cells.lib"), folder.file("out")));
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "must list A1&!A2")) << run.error;
    EXPECT_FALSE(std::filesystem::exists(folder.file("out")));

    progress("a netlist whose ports differ from the library's pins");
    std::filesystem::create_directory(folder.file("netlists"));
    for (const auto& entry : std::filesystem::directory_iterator(path_case("netlists")))
        std::filesystem::copy(entry.path(), folder.path() / "netlists" / entry.path().filename());
    write_text(folder.file("netlists/nokit__xnor2.spice"), ".subckt nokit__xnor2 A B VGND VNB VPB VPWR Q\n.ends\n");
    run = run_chalk("path-write --path '" + path_case("small.txt") + "' --kit '" + path_case("kit") + "' --lib '" +
                    path_case("cells.lib") + "' --netlists '" + folder.file("netlists") + "' --out '" +
                    folder.file("other") + "'");
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "port Q of nokit__xnor2 is no pin of the library's cell")) << run.error;
    EXPECT_FALSE(std::filesystem::exists(folder.file("other")));

    progress("a kit without the corner");
    run = run_chalk(write_arguments(path_case("small.txt"), path_case("cells.lib"), folder.file("other")) +
                    " --corner ff");
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "kit nokit has no corner ff")) << run.error;
}

TEST(PathMeasure, ReadsArrivalsAndSlews)
{
    ScratchFolder folder;
    auto run = run_chalk("path-measure --path '" + path_case("small.txt") + "' --lib '" + path_case("cells.lib") +
                         "' --log '" + path_case("ngspice.log") + "' -o '" + folder.file("pins.txt") + "'");
    ASSERT_EQ(run.status, 0) << run.error;
    auto table = read_text(folder.file("pins.txt"));
    progress("pin table:\n" + table);
    EXPECT_EQ(table.rfind("# Generated by chalk-table path-measure", 0), 0u) << table;
    EXPECT_TRUE(contains(table, "\npin rise path_in rise 0.000000 0.120000\n")) << table;
    EXPECT_TRUE(contains(table, "\npin rise u1/A rise 0.000000 0.120000\npin rise u1/Y fall 0.020000 0.100000\n"))
        << table;
    EXPECT_TRUE(contains(table, "\npin rise u4/Z fall 0.080000 0.100000\n")) << table;
    EXPECT_TRUE(contains(table, "\npin fall path_in fall 0.000000 0.100000\n")) << table;
    EXPECT_TRUE(contains(table, "\npin fall u4/Z rise 0.080000 0.120000\n")) << table;
    EXPECT_EQ(std::count(table.begin(), table.end(), '\n'), 2 + 2 * 9);
}

TEST(PathMeasure, RefusesMissingAndFailedMeasurements)
{
    ScratchFolder folder;
    std::string log = read_text(path_case("ngspice.log"));
    auto measure = [&](const std::string& text) {
        write_text(folder.file("ngspice.log"), text);
        return run_chalk("path-measure --path '" + path_case("small.txt") + "' --lib '" + path_case("cells.lib") +
                         "' --log '" + folder.file("ngspice.log") + "' -o '" + folder.file("pins.txt") + "'");
    };

    progress("fall_p6_high missing");
    auto run = measure(std::regex_replace(log, std::regex("fall_p6_high[^\n]*\n"), ""));
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "u3/Y in the fall launch (fall_p6_high) is missing")) << run.error;

    progress("rise_p4_low failed");
    run = measure(std::regex_replace(log, std::regex("rise_p4_low[^\n]*\n"),
                                     " meas tran rise_p4_low trig at=1e-09 targ v(n2_driver) val=0.36 fall=1 td=1e-09 failed!\n"));
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "u2/X in the rise launch (rise_p4_low) failed")) << run.error;

    progress("rise_p5_delay not a number");
    run = measure(std::regex_replace(log, std::regex("(rise_p5_delay\\s+=\\s+)\\S+"), "$1nan"));
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "u3/B in the rise launch (rise_p5_delay) is not a number")) << run.error;

    progress("rise_p1 slew thresholds swapped");
    std::smatch low;
    std::smatch high;
    ASSERT_TRUE(std::regex_search(log, low, std::regex("rise_p1_low\\s+=\\s+(\\S+)")));
    ASSERT_TRUE(std::regex_search(log, high, std::regex("rise_p1_high\\s+=\\s+(\\S+)")));
    std::string swapped = std::regex_replace(log, std::regex("(rise_p1_low\\s+=\\s+)\\S+"), "$01" + high[1].str());
    swapped = std::regex_replace(swapped, std::regex("(rise_p1_high\\s+=\\s+)\\S+"), "$01" + low[1].str());
    run = measure(swapped);
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "u1/A in the rise launch crosses its late slew threshold before its early one"))
        << run.error;

    progress("no launch window");
    run = measure(std::regex_replace(log, std::regex("path_launch fall[^\n]*\n"), ""));
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.error, "the fall launch did not run")) << run.error;
    EXPECT_FALSE(std::filesystem::exists(folder.file("pins.txt")));
}
