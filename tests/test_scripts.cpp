// Own read and pending checks
#include "support.hpp"

namespace {

int run_script(const std::string& script, const std::string& arguments)
{
    std::string command = "cd '" + std::string(CHALK_SOURCE_DIR) + "' && scripts/" + script + " " + arguments +
                          " > /dev/null 2>&1";
    chalk::test::progress(script + " " + arguments);
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

TEST(CheckLiberty, ReadsACleanLibrary)
{
    EXPECT_EQ(run_script("check-liberty", "tests/cases/small_inverter.lib"), 0);
}

TEST(CheckLiberty, FailsOnAWarning)
{
    EXPECT_EQ(run_script("check-liberty", "tests/cases/related_pin_unknown.lib"), 1);
    EXPECT_EQ(run_script("check-liberty", "tests/cases/small_inverter.lib tests/cases/related_pin_unknown.lib"), 1);
}

TEST(CheckLiberty, FailsOnMissingOrGarbledInput)
{
    EXPECT_EQ(run_script("check-liberty", "tests/cases/no_such_file.lib"), 1);
    EXPECT_EQ(run_script("check-liberty", "tests/cases/error_unbalanced_brace.lib"), 1);
    EXPECT_EQ(run_script("check-liberty", ""), 2);
}

TEST(CheckPending, PassesAListOfUnbuiltParts)
{
    EXPECT_EQ(run_script("check-pending", "tests/cases/pending_good.txt"), 0);
}

TEST(CheckPending, RefusesAccuracyGates)
{
    EXPECT_EQ(run_script("check-pending", "tests/cases/pending_arcs.txt"), 1);
    EXPECT_EQ(run_script("check-pending", "tests/cases/pending_reference.txt"), 1);
}

TEST(CheckPending, FailsOnMissingOrGarbledInput)
{
    EXPECT_EQ(run_script("check-pending", "tests/cases/no_such_list.txt"), 1);
    EXPECT_EQ(run_script("check-pending", "tests/cases/pending_no_reason.txt"), 1);
    EXPECT_EQ(run_script("check-pending", "tests/cases/pending_bad_key.txt"), 1);
}

} // namespace

namespace {

// Judge a runs.log of two cells with the given wall time and workers
int judge_wall(const std::string& log_text, const std::string& wall, const std::string& jobs)
{
    chalk::test::ScratchFolder scratch;
    chalk::test::write_text(scratch.file("runs.log"), log_text);
    return run_script("char-wall", "--judge " + scratch.file("runs.log") + " " + wall + " " + jobs);
}

// Summed analysis 100 s over 2 workers is 50 s, longer than the longest job of 40 s
const std::string analysis_bound = "a wall_s=40 analysis_s=60 model_loads=1\n"
                                   "b wall_s=30 analysis_s=40 model_loads=1\n";

// The longest job of 80 s is longer than the summed analysis over 2 workers, 45 s
const std::string longest_bound = "a wall_s=30 analysis_s=20 model_loads=1\n"
                                  "b wall_s=80 analysis_s=70 model_loads=1\n";

} // namespace

TEST(CharWall, JudgesAgainstTheSummedAnalysis)
{
    EXPECT_EQ(judge_wall(analysis_bound, "60", "2"), 0);
    EXPECT_EQ(judge_wall(analysis_bound, "60.1", "2"), 3);
}

TEST(CharWall, JudgesAgainstTheLongestJob)
{
    EXPECT_EQ(judge_wall(longest_bound, "96", "2"), 0);
    EXPECT_EQ(judge_wall(longest_bound, "96.1", "2"), 3);

    // The longest job may stand first or last
    std::string reversed = "b wall_s=80 analysis_s=70 model_loads=1\na wall_s=30 analysis_s=20 model_loads=1\n";
    EXPECT_EQ(judge_wall(reversed, "96", "2"), 0);
    EXPECT_EQ(judge_wall(reversed, "96.1", "2"), 3);
}

TEST(CharWall, CountsCellLinesOnly)
{
    // Screens and parts left out follow their cell and carry no times
    std::string screened = "a wall_s=40 analysis_s=60 model_loads=1\n"
                           "a screen A1 kept 2 of 3 states, dropped B1=0\n"
                           "b wall_s=30 analysis_s=40 model_loads=1\n"
                           "arc b/A->Y left out: no line; deck d, log l\n"
                           "capacitance of b pin A left out: no line; deck d, log l\n";
    EXPECT_EQ(judge_wall(screened, "60", "2"), 0);
    EXPECT_EQ(judge_wall(screened, "60.1", "2"), 3);

    // Refuse a line of no known kind
    EXPECT_EQ(judge_wall(analysis_bound + "stray text\n", "60", "2"), 1);
}

TEST(CharWall, FailsOnMissingOrGarbledInput)
{
    EXPECT_EQ(judge_wall("", "10", "2"), 1);
    EXPECT_EQ(judge_wall("a wall_s=30 model_loads=1\n", "10", "2"), 1);
    EXPECT_EQ(judge_wall("a wall_s=x analysis_s=1 model_loads=1\n", "10", "2"), 1);
    EXPECT_EQ(judge_wall(analysis_bound, "ten", "2"), 1);
    EXPECT_EQ(judge_wall(analysis_bound, "10", "0"), 1);
    EXPECT_EQ(run_script("char-wall", "--judge tests/cases/no_such_runs.log 10 2"), 1);
    EXPECT_EQ(run_script("char-wall", "--judge"), 2);
}

// The timed path's own refusals, each before any simulation

namespace {

chalk::test::Shell check_path(const chalk::test::ScratchFolder& project, const std::string& arguments)
{
    return chalk::test::shell("'" + project.file("scripts/check-path") + "' " + arguments);
}

std::string chalk_and_out(const chalk::test::ScratchFolder& project)
{
    return "'" + std::string(CHALK_TABLE_BINARY) + "' '" + project.file("out") + "'";
}

} // namespace

TEST(CheckPath, RefusesBadArguments)
{
    chalk::test::ScratchFolder project;
    chalk::test::copy_path_project(project.path());
    EXPECT_EQ(check_path(project, "").status, 2);
    EXPECT_EQ(check_path(project, "'" + std::string(CHALK_TABLE_BINARY) + "'").status, 2);
    EXPECT_EQ(check_path(project, chalk_and_out(project) + " --record x").status, 2);
    auto missing = check_path(project, "'" + project.file("no-chalk-table") + "' '" + project.file("out") + "'");
    EXPECT_EQ(missing.status, 1) << missing.output;
}

TEST(CheckPath, RefusesAMissingPathFile)
{
    chalk::test::ScratchFolder project;
    chalk::test::copy_path_project(project.path());
    std::filesystem::remove(project.file("cells/path.txt"));
    auto run = check_path(project, chalk_and_out(project));
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("no path file"), std::string::npos) << run.output;
}

TEST(CheckPath, RefusesAViewThatIsNotTheLibrarysOwn)
{
    chalk::test::ScratchFolder project;
    chalk::test::copy_path_project(project.path());

    // Put one load index of ebufn_2 back at the signed-off value
    std::string view = project.file("lib/hdll/timing/tt_025C_1v80.lib");
    std::string text = chalk::test::read_text(view);
    std::string marker = "index_2(\"";
    auto cell = text.find("cell (\"sky130_fd_sc_hdll__ebufn_2\")");
    ASSERT_NE(cell, std::string::npos);
    auto index = text.find(marker, cell);
    ASSERT_NE(index, std::string::npos);
    auto start = index + marker.size();
    auto comma = text.find(',', start);
    text.replace(start, comma - start, "0.0005");
    chalk::test::write_text(view, text);

    auto run = check_path(project, chalk_and_out(project));
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("is not the view of lib/hdll/tt_025C_1v80.lib"), std::string::npos) << run.output;
}
