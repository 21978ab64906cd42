// chalk-table path-judge tests
#include "liberty/reader.hpp"
#include "path/judge.hpp"
#include "path/pin_table.hpp"
#include "support.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

using chalk::path::Edge;
using chalk::path::Producer;
using chalk::test::case_path;
using chalk::test::progress;
using chalk::test::read_text;
using chalk::test::run_chalk;
using chalk::test::ScratchFolder;
using chalk::test::write_text;

namespace {

const std::vector<std::string> case_files = {"path.txt", "cells.lib", "sta.txt", "sdf.txt", "spice.txt",
                                             "kit_sta.txt"};

// Replace whole lines OLD of TEXT, or remove them when NEW is empty
std::string replace_lines(std::string text, const std::string& old_lines, const std::string& new_lines)
{
    std::size_t at = text.find(old_lines + "\n");
    bool whole = at != std::string::npos && (at == 0 || text[at - 1] == '\n');
    EXPECT_TRUE(whole) << "no lines '" << old_lines << "'";
    if (whole)
        text.replace(at, old_lines.size() + 1, new_lines.empty() ? "" : new_lines + "\n");
    return text;
}

// Copy of the case files in a scratch folder, edited before each run
class PathCase {
public:
    PathCase()
    {
        for (const auto& name : case_files)
            files_[name] = read_text(case_path("path_judge/" + name));
    }

    std::string& text(const std::string& name) { return files_.at(name); }

    void replace(const std::string& name, const std::string& old_line, const std::string& new_line)
    {
        progress(name + ": '" + old_line + "' -> '" + new_line + "'");
        text(name) = replace_lines(text(name), old_line, new_line);
    }

    void remove(const std::string& name, const std::string& old_line)
    {
        progress(name + ": remove '" + old_line + "'");
        text(name) = replace_lines(text(name), old_line, "");
    }

    // Edit an OpenSTA pin line in both runs, so that the SDF round trip still holds
    void replace_arrival(const std::string& old_line, const std::string& new_line)
    {
        replace("sta.txt", old_line, new_line);
        replace("sdf.txt", old_line, new_line);
    }

    std::string file(const std::string& name) const { return scratch_.file(name); }
    std::string output() const { return scratch_.file("section.md"); }

    void write() const
    {
        for (const auto& [name, text] : files_)
            write_text(scratch_.file(name), text);
    }

    chalk::test::CommandResult run(const std::string& extra = "")
    {
        write();
        return run_written(extra);
    }

    // Run on the files as they stand in the folder
    chalk::test::CommandResult run_written(const std::string& extra = "", const std::string& kit = "hd") const
    {
        return run_chalk("path-judge --path '" + file("path.txt") + "' --lib '" + file("cells.lib") + "' --kit " +
                         kit + " --sta '" + file("sta.txt") + "' --sdf '" + file("sdf.txt") + "' --spice '" +
                         file("spice.txt") + "' " + extra + " -o '" + output() + "'");
    }

    // Judge through the library, without the command
    chalk::path::Judgement judge()
    {
        write();
        path_ = chalk::path::read_path_file(file("path.txt"));
        document_ = chalk::liberty::read_file(file("cells.lib"));
        sta_ = chalk::path::read_pin_table(file("sta.txt"), Producer::opensta);
        sdf_ = chalk::path::read_pin_table(file("sdf.txt"), Producer::opensta);
        spice_ = chalk::path::read_pin_table(file("spice.txt"), Producer::ngspice);
        request_.path = &path_;
        request_.kit = "hd";
        request_.library = &document_.library();
        request_.library_file = file("cells.lib");
        request_.opensta = &sta_;
        request_.sdf = &sdf_;
        request_.ngspice = &spice_;
        return chalk::path::judge_path(request_);
    }

private:
    ScratchFolder scratch_;
    std::map<std::string, std::string> files_;
    chalk::path::PathFile path_;
    chalk::liberty::Document document_;
    chalk::path::PinTable sta_;
    chalk::path::PinTable sdf_;
    chalk::path::PinTable spice_;
    chalk::path::JudgeRequest request_;
};

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

void expect_refused(const chalk::test::CommandResult& result, const PathCase& files, const std::string& reason)
{
    EXPECT_EQ(result.status, 2) << result.output << result.error;
    EXPECT_TRUE(contains(result.error, reason)) << "wanted '" << reason << "' in: " << result.error;
    EXPECT_FALSE(std::filesystem::exists(files.output())) << "a refused run wrote its section";
}

const chalk::path::LaunchJudgement& launch_of(const chalk::path::Judgement& judgement, Edge launch)
{
    return judgement.launches.at(launch == Edge::rise ? 0 : 1);
}

// Read FILE expecting a refusal that names FILE:LINE
void expect_table_refused(const std::string& file, Producer producer, const std::string& where,
                          const std::string& reason)
{
    try {
        chalk::path::read_pin_table(file, producer);
        ADD_FAILURE() << file << " was read";
    } catch (const chalk::path::PathError& error) {
        std::string message = error.what();
        progress("refused: " + message);
        EXPECT_TRUE(contains(message, where)) << message;
        EXPECT_TRUE(contains(message, reason)) << message;
    }
}

} // namespace

TEST(PathJudge, CaseFilesPassAndWriteTheSection)
{
    PathCase files;
    auto result = files.run("--kit-sta '" + files.file("kit_sta.txt") + "'");
    ASSERT_EQ(result.status, 0) << result.output << result.error;

    EXPECT_TRUE(contains(result.output, "path-judge: hd rise path 130.0 ps OpenSTA, 125.0 ps ngspice, +4.00 % "
                                        "(limit 10 %): within"))
        << result.output;
    EXPECT_TRUE(contains(result.output, "path-judge: hd fall path 150.0 ps OpenSTA, 155.0 ps ngspice, -3.23 % "
                                        "(limit 10 %): within"))
        << result.output;
    EXPECT_TRUE(contains(result.output, "SDF round trip worst 0.00 ps")) << result.output;

    std::string section = read_text(files.output());
    progress("section:\n" + section);
    EXPECT_EQ(section.rfind("## hd\n", 0), 0u);
    EXPECT_TRUE(contains(section, "The path passes."));
    EXPECT_TRUE(contains(section, "| Kit library delay (ps) |"));
    EXPECT_TRUE(contains(section, "an error of +4.00 %, within 10 %."));
    EXPECT_TRUE(contains(section, "an error of -3.23 %, within 10 %."));
    EXPECT_TRUE(contains(section, "within the 0.1 ps limit"));
    EXPECT_TRUE(contains(section, "no next-stage delay is affected"));
}

TEST(PathJudge, StageDelayIsTheArrivalDifference)
{
    PathCase files;
    auto judgement = files.judge();

    // Rise launch u2: S falls at 34 ps, Y rises at 90 ps in OpenSTA
    const auto& rise = launch_of(judgement, Edge::rise).stages.at(1);
    progress("u2 rise launch: " + std::to_string(rise.opensta_delay_ns) + " ns OpenSTA, " +
             std::to_string(rise.ngspice_delay_ns) + " ns ngspice");
    EXPECT_EQ(rise.entry_edge, Edge::fall);
    EXPECT_EQ(rise.output_edge, Edge::rise);
    EXPECT_NEAR(rise.opensta_delay_ns, 0.090 - 0.034, 1e-12);
    EXPECT_NEAR(rise.ngspice_delay_ns, 0.0850 - 0.0328, 1e-12);
    EXPECT_NEAR(*rise.opensta_wire_ns, 0.095 - 0.090, 1e-12);
    EXPECT_NEAR(*rise.ngspice_wire_ns, 0.0902 - 0.0850, 1e-12);
    EXPECT_NEAR(rise.opensta_slew_ns, 0.080, 1e-12);

    // Fall launch u2: S rises at 45 ps, Y falls at 112 ps
    const auto& fall = launch_of(judgement, Edge::fall).stages.at(1);
    EXPECT_EQ(fall.entry_edge, Edge::rise);
    EXPECT_EQ(fall.output_edge, Edge::fall);
    EXPECT_NEAR(fall.opensta_delay_ns, 0.112 - 0.045, 1e-12);
    EXPECT_NEAR(fall.ngspice_delay_ns, 0.1150 - 0.0462, 1e-12);
    EXPECT_FALSE(launch_of(judgement, Edge::fall).stages.back().opensta_wire_ns.has_value());

    // Check the row as the section prints it: 56.0 - 52.2 = 3.8 ps, 7.28 %
    auto result = files.run();
    ASSERT_EQ(result.status, 0) << result.error;
    std::string row = "| u2 | `mux2i_1` | S fall -> Y rise | 56.0 | 52.2 | +3.8 | +7.28 | 80.0 | 78.0 | +2.56 | 5.0 | 5.2 |";
    EXPECT_TRUE(contains(read_text(files.output()), row)) << read_text(files.output());
}

TEST(PathJudge, PathErrorAtTheTenPercentLimit)
{
    // ngspice has the rise path at 125 ps
    struct Point {
        std::string arrival;
        std::string error;
        int status;
    };
    const std::vector<Point> points = {{"0.1374875", "+9.99", 0},
                                       {"0.1375125", "+10.01", 1},
                                       {"0.1125125", "-9.99", 0},
                                       {"0.1124875", "-10.01", 1}};
    for (const auto& point : points) {
        progress("OpenSTA rise path at " + point.arrival + " ns, " + point.error + " %");
        PathCase files;
        files.replace_arrival("pin rise u3/Y fall 0.130 0.060", "pin rise u3/Y fall " + point.arrival + " 0.060");
        auto result = files.run();
        EXPECT_EQ(result.status, point.status) << result.output << result.error;
        std::string verdict = point.error + " % (limit 10 %): " + (point.status == 0 ? "within" : "missed");
        EXPECT_TRUE(contains(result.output, verdict)) << result.output;

        // The section is written either way, and names a miss
        std::string section = read_text(files.output());
        EXPECT_TRUE(contains(section, "an error of " + point.error + " %, " +
                                          (point.status == 0 ? "within" : "missed") + " 10 %."))
            << section;
        if (point.status == 1) {
            EXPECT_TRUE(contains(section, "The path fails. The rise launch misses the 10 % limit")) << section;
        }
    }
}

TEST(PathJudge, MissingOpenstaArrivalIsRefused)
{
    PathCase files;
    files.remove("sta.txt", "pin rise u2/S fall 0.034 0.050");
    expect_refused(files.run(), files, "sta.txt: no arrival at u2/S for a rise launch");
}

TEST(PathJudge, MissingNgspiceMeasurementIsRefused)
{
    PathCase files;
    files.remove("spice.txt", "pin fall u3/Y rise 0.1550 0.093");
    expect_refused(files.run(), files, "spice.txt: no arrival at u3/Y for a fall launch");
}

TEST(PathJudge, MissingSdfPinIsRefused)
{
    PathCase files;
    files.remove("sdf.txt", "pin fall u2/Y fall 0.112 0.070");
    expect_refused(files.run(), files, "sdf.txt: no arrival at u2/Y for a fall launch");
}

TEST(PathJudge, EdgeDisagreementIsRefused)
{
    PathCase files;
    files.replace("spice.txt", "pin rise u2/Y rise 0.0850 0.078", "pin rise u2/Y fall 0.0850 0.078");
    expect_refused(files.run(), files, "u2/Y has a fall edge, but");
}

TEST(PathJudge, SdfRoundTripAtTheTenthOfAPicosecond)
{
    const std::vector<std::pair<std::string, int>> points = {{"0.11209", 0}, {"0.11211", 1}};
    for (const auto& [arrival, status] : points) {
        progress("SDF fall u2/Y at " + arrival + " ns against 0.112 ns");
        PathCase files;
        files.replace("sdf.txt", "pin fall u2/Y fall 0.112 0.070", "pin fall u2/Y fall " + arrival + " 0.070");
        auto result = files.run();
        EXPECT_EQ(result.status, status) << result.output << result.error;
        std::string worst = status == 0 ? "0.09" : "0.11";
        EXPECT_TRUE(contains(result.output, "SDF round trip worst " + worst + " ps at u2/Y fall launch (limit 0.1 ps): " +
                                                (status == 0 ? "within" : "missed")))
            << result.output;
        std::string section = read_text(files.output());
        EXPECT_TRUE(contains(section, "is " + worst + " ps, at u2/Y in the fall launch, " +
                                          (status == 0 ? "within" : "beyond") + " the 0.1 ps limit."))
            << section;
    }
}

TEST(PathJudge, SlewFlagAtFivePercentOfTheEnabledArc)
{
    // The enabled arc of u2 (A1&!A0) has 80 ps and the disabled one 95 ps
    const std::string enabled = "arc rise u2 S Y rise A1&!A0 0.050 0.0046 0.056 0.080";
    const std::string disabled = "arc rise u2 S Y rise A0&!A1 0.050 0.0046 0.051 0.095";
    for (bool enabled_first : {false, true}) {
        for (const auto& [slew, flagged] : std::vector<std::pair<std::string, bool>>{{"0.0839", false},
                                                                                    {"0.0841", true}}) {
            progress(std::string("enabled arc listed ") + (enabled_first ? "first" : "second") + ", u2/Y slew " +
                     slew + " ns");
            PathCase files;
            if (enabled_first)
                files.replace("sta.txt", disabled + "\n" + enabled, enabled + "\n" + disabled);
            const std::string& text = files.text("sta.txt");
            EXPECT_EQ(text.find(enabled) < text.find(disabled), enabled_first);
            files.replace("sta.txt", "pin rise u2/Y rise 0.090 0.080", "pin rise u2/Y rise 0.090 " + slew);
            auto judgement = files.judge();

            const auto& findings = launch_of(judgement, Edge::rise).slew_findings;
            EXPECT_TRUE(launch_of(judgement, Edge::fall).slew_findings.empty());
            ASSERT_EQ(findings.size(), flagged ? 1u : 0u);
            if (!flagged)
                continue;
            EXPECT_EQ(findings[0].instance, "u2");
            EXPECT_EQ(findings[0].when, "A1&!A0");
            EXPECT_NEAR(findings[0].arc_slew_ns, 0.080, 1e-12);
            EXPECT_NEAR(findings[0].difference(), 0.0041 / 0.080, 1e-9);
            ASSERT_TRUE(findings[0].effect.has_value());
            EXPECT_EQ(findings[0].effect->instance, "u3");
            EXPECT_EQ(findings[0].effect->table, "cell_fall");
        }
    }
}

TEST(PathJudge, SlewEffectAgainstAHandCalculation)
{
    struct Point {
        std::string name;
        std::string arc_slew;
        std::string pin_slew;
        std::string load;
        double at_opensta_ns;
        double at_arc_ns;
    };

    // mux2i_1 cell_rise when A1&!A0, slews 0.01 0.1 0.5 by loads 0.001 0.01 0.05:
    //   0.020 0.050 0.150 / 0.035 0.068 0.171 / 0.080 0.122 0.236
    // At 0.0046 pF (0.4 of the first load interval) the rows give 0.032 and
    // 0.0482, so 0.064 ns (0.6 of the way) gives 0.04172 and 0.046 ns (0.4)
    // gives 0.03848. At 0.03 pF (half of the last interval) the rows give
    // 0.1195 and 0.179, so 0.3 ns gives 0.14925 and 0.2 ns gives 0.134375.
    const std::vector<Point> points = {{"first intervals", "0.046", "0.064", "0.0046", 0.04172, 0.03848},
                                       {"last intervals", "0.2", "0.3", "0.03", 0.14925, 0.134375}};
    for (const auto& point : points) {
        progress(point.name + ": u1/Y at " + point.pin_slew + " ns against the arc's " + point.arc_slew +
                 " ns, u2 load " + point.load + " pF");
        PathCase files;
        files.replace("sta.txt", "arc rise u1 A Y fall - 0.1 0.0081 0.030 0.046",
                      "arc rise u1 A Y fall - 0.1 0.0081 0.030 " + point.arc_slew);
        files.replace("sta.txt", "pin rise u1/Y fall 0.030 0.046", "pin rise u1/Y fall 0.030 " + point.pin_slew);
        files.replace("sta.txt", "arc rise u2 S Y rise A1&!A0 0.050 0.0046 0.056 0.080",
                      "arc rise u2 S Y rise A1&!A0 0.050 " + point.load + " 0.056 0.080");
        auto judgement = files.judge();

        const auto& findings = launch_of(judgement, Edge::rise).slew_findings;
        ASSERT_EQ(findings.size(), 1u);
        ASSERT_TRUE(findings[0].effect.has_value());
        const auto& effect = *findings[0].effect;
        progress("effect " + std::to_string(effect.effect_ns() * 1000) + " ps, from the worked figures " +
                 std::to_string((point.at_opensta_ns - point.at_arc_ns) * 1000) + " ps");
        EXPECT_EQ(effect.instance, "u2");
        EXPECT_EQ(effect.when, "A1&!A0");
        EXPECT_EQ(effect.table, "cell_rise");
        EXPECT_NEAR(effect.delay_at_opensta_ns, point.at_opensta_ns, 1e-12);
        EXPECT_NEAR(effect.delay_at_arc_ns, point.at_arc_ns, 1e-12);
        EXPECT_NEAR(effect.effect_ns(), point.at_opensta_ns - point.at_arc_ns, 1e-12);
    }

    // Show the finding in the section
    PathCase files;
    files.replace("sta.txt", "pin rise u1/Y fall 0.030 0.046", "pin rise u1/Y fall 0.030 0.064");
    auto result = files.run();
    EXPECT_EQ(result.status, 0) << result.error;
    EXPECT_TRUE(contains(read_text(files.output()),
                         "| rise | u1 | `inv_1` | `-` | 64.00 | 46.00 | +39.13 | u2 `mux2i_1` | `A1&!A0` | cell_rise | "
                         "0.0046 | 41.72 | 38.48 | +3.24 |"))
        << read_text(files.output());
}

TEST(PathJudge, EnabledArcMustBeSingle)
{
    PathCase files;
    files.replace("sta.txt", "arc rise u2 S Y rise A0&!A1 0.050 0.0046 0.051 0.095",
                  "arc rise u2 S Y rise !A0&A1 0.050 0.0046 0.051 0.095");
    expect_refused(files.run(), files, "stage u2 (mux2i_1) in a rise launch: 2 arc lines match ties !A0&A1");

    PathCase none;
    none.remove("sta.txt", "arc rise u2 S Y rise A1&!A0 0.050 0.0046 0.056 0.080");
    expect_refused(none.run(), none, "stage u2 (mux2i_1) in a rise launch: no arc line matches ties !A0&A1");
}

TEST(PathJudge, BadInputIsRefused)
{
    {
        progress("a garbled pin line");
        PathCase files;
        files.replace("sta.txt", "pin rise u1/Y fall 0.030 0.046", "pin rise u1/Y fall 0.030");
        expect_refused(files.run(), files, "sta.txt:4: unexpected line 'pin rise u1/Y fall 0.030'");
    }
    {
        progress("an OpenSTA warning");
        PathCase files;
        files.replace("sdf.txt", "pin rise u2/S fall 0.034 0.050",
                      "Warning: path.sdf line 12, instance u9 not found.\npin rise u2/S fall 0.034 0.050");
        expect_refused(files.run(), files, "sdf.txt:5: unexpected line 'Warning: path.sdf line 12");
    }
    {
        progress("no path done");
        PathCase files;
        files.remove("sta.txt", "path done");
        expect_refused(files.run(), files, "'path done' is missing");
    }
    {
        progress("a missing file");
        PathCase files;
        files.write();
        std::filesystem::remove(files.file("spice.txt"));
        expect_refused(files.run_written(), files, "spice.txt: cannot read the pin table");
    }
    {
        progress("a kit whose cells the view lacks");
        PathCase files;
        files.write();
        expect_refused(files.run_written("", "nokit"), files, "no cell nokit__inv_1");
    }
    {
        progress("no output option");
        PathCase files;
        files.write();
        auto result = run_chalk("path-judge --path '" + files.file("path.txt") + "' --kit hd");
        EXPECT_EQ(result.status, 2);
        EXPECT_TRUE(contains(result.error, "--help")) << result.error;
    }
}

TEST(PathJudge, ReaderRefusals)
{
    ScratchFolder scratch;
    const std::string header = "# refusal case\n";
    const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {"pin rise path_in rise 0 0.1\npin rise path_in rise 0 0.1\npath done\n", ":3:", "given twice"},
        {"pin rise path_in rise 0 nan\npath done\n", ":2:", "not a finite number"},
        {"pin rise path_in rise 1e999 0.1\npath done\n", ":2:", "not a finite number"},
        {"pin up path_in rise 0 0.1\npath done\n", ":2:", "unknown launch 'up'"},
        {"pin rise path_in high 0 0.1\npath done\n", ":2:", "unknown edge 'high'"},
        {"arc rise u1 A Y down - 0.1 0.008 0.03 0.04\npath done\n", ":2:", "unknown edge 'down'"},
        {"pin rise path_in rise 0 0.1\npath done\nWarning: late\n", ":4:", "line after 'path done'"}};
    for (const auto& [body, where, reason] : cases) {
        std::string file = scratch.file("table.txt");
        write_text(file, header + body);
        expect_table_refused(file, Producer::opensta, file + where, reason);
    }

    // Take an ngspice table without an end mark, but no arc lines in it
    std::string file = scratch.file("spice.txt");
    write_text(file, header + "pin rise path_in rise 0 0.1\n");
    EXPECT_EQ(chalk::path::read_pin_table(file, Producer::ngspice).pins.size(), 1u);
    write_text(file, header + "pin rise path_in rise 0 0.1\narc rise u1 A Y fall - 0.1 0.008 0.03 0.04\n");
    expect_table_refused(file, Producer::ngspice, file + ":3:", "an ngspice table holds comments and pin lines");
}
