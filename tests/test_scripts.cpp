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
