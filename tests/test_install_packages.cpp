// Package install script
#include "support.hpp"

#include <sys/stat.h>

#include <filesystem>

using chalk::test::progress;
using chalk::test::read_text;
using chalk::test::ScratchFolder;
using chalk::test::write_text;

namespace {

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Stand-ins for dpkg-query, apt-get and id. dpkg-query reports the packages
// listed in the folder's installed file, apt-get logs its arguments and
// installs what it is given unless told to fail, and id prints the uid file.
class StubMachine {
public:
    StubMachine(const std::string& installed, const std::string& uid)
    {
        write_text(scratch_.file("installed"), installed);
        write_text(scratch_.file("uid"), uid + "\n");
        stub("dpkg-query",
             "for package; do :; done\n"
             "grep -qx -- \"$package\" \"$STUB/installed\" && { printf installed; exit 0; }\n"
             "grep -qx -- \"$package half\" \"$STUB/installed\" && { printf half-installed; exit 0; }\n"
             "echo \"dpkg-query: no packages found matching $package\" >&2\n"
             "exit 1\n");
        stub("apt-get",
             "echo \"$*\" >> \"$STUB/apt.log\"\n"
             "[ -f \"$STUB/apt-fails\" ] && exit 0\n"
             "if [ \"$1\" = install ]; then\n"
             "  for package; do case $package in -*|install) ;; *) echo \"$package\" >> \"$STUB/installed\" ;; esac; done\n"
             "fi\n");
        stub("id", "cat \"$STUB/uid\"\n");
    }

    std::string file(const std::string& name) const { return scratch_.file(name); }

    // Run the script on LIST with the stubs first on PATH
    chalk::test::Shell run(const std::string& list) const
    {
        std::string command = "STUB='" + scratch_.path().string() + "' PATH='" + scratch_.path().string() +
                              ":/usr/bin:/bin' '" + CHALK_SOURCE_DIR + "/scripts/install-packages' '" + list + "'";
        auto result = chalk::test::shell(command);
        progress("exit " + std::to_string(result.status) + ": " + result.output);
        return result;
    }

    std::string apt_log() const
    {
        return std::filesystem::exists(file("apt.log")) ? read_text(file("apt.log")) : std::string();
    }

private:
    void stub(const std::string& name, const std::string& body)
    {
        std::string path = scratch_.file(name);
        write_text(path, "#!/bin/sh\n" + body);
        ::chmod(path.c_str(), 0755);
    }

    ScratchFolder scratch_;
};

const std::string three = "# build\nflex\nbison   # parser\n\nlibgtest-dev\n";

std::string project_list()
{
    return std::string(CHALK_SOURCE_DIR) + "/scripts/packages.txt";
}

} // namespace

TEST(InstallPackages, AllPresentInstallsNothing)
{
    StubMachine machine("flex\nbison\nlibgtest-dev\n", "1000");
    write_text(machine.file("list"), three);
    auto run = machine.run(machine.file("list"));
    EXPECT_EQ(run.status, 0);
    EXPECT_TRUE(contains(run.output, "all 3 packages present")) << run.output;
    EXPECT_EQ(machine.apt_log(), "");
}

TEST(InstallPackages, ProjectListAllPresent)
{
    // Mark every package of the project's own list installed
    std::string installed;
    std::istringstream lines(read_text(project_list()));
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        line = line.substr(0, line.find('#'));
        line.erase(0, line.find_first_not_of(" \t"));
        line.erase(line.find_last_not_of(" \t") + 1);
        if (line.empty())
            continue;
        installed += line + "\n";
        ++count;
    }
    ASSERT_GT(count, 0);
    StubMachine machine(installed, "0");
    auto run = machine.run(project_list());
    EXPECT_EQ(run.status, 0);
    EXPECT_TRUE(contains(run.output, "all " + std::to_string(count) + " packages present")) << run.output;
    EXPECT_EQ(machine.apt_log(), "");
}

TEST(InstallPackages, MissingWithoutRootNamesThePackage)
{
    StubMachine machine("flex\nbison\n", "1000");
    write_text(machine.file("list"), three);
    auto run = machine.run(machine.file("list"));
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(contains(run.output, "missing: libgtest-dev\n")) << run.output;
    EXPECT_TRUE(contains(run.output, "apt-get install -y libgtest-dev\n")) << run.output;
    EXPECT_EQ(machine.apt_log(), "");
}

TEST(InstallPackages, HalfInstalledCountsAsMissing)
{
    StubMachine machine("flex half\nbison\nlibgtest-dev\n", "1000");
    write_text(machine.file("list"), three);
    auto run = machine.run(machine.file("list"));
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(contains(run.output, "missing: flex\n")) << run.output;
}

TEST(InstallPackages, MissingAsRootInstallsOnlyThose)
{
    StubMachine machine("bison\n", "0");
    write_text(machine.file("list"), three);
    auto run = machine.run(machine.file("list"));
    EXPECT_EQ(run.status, 0);
    EXPECT_TRUE(contains(run.output, "installed flex libgtest-dev")) << run.output;
    EXPECT_EQ(machine.apt_log(), "update -q\ninstall -y -q flex libgtest-dev\n");
}

TEST(InstallPackages, InstallThatLeavesAPackageOutFails)
{
    StubMachine machine("bison\n", "0");
    write_text(machine.file("list"), three);
    write_text(machine.file("apt-fails"), "");
    auto run = machine.run(machine.file("list"));
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(contains(run.output, "apt-get left these missing: flex libgtest-dev")) << run.output;
}

TEST(InstallPackages, GarbledListIsRefused)
{
    StubMachine machine("flex\nbison\nlibgtest-dev\n", "0");
    struct Garbled {
        std::string text;
        std::string message;
    };
    const Garbled cases[] = {
        {"flex\nlib gtest-dev\n", ":2: 'lib gtest-dev' is not a Debian package name"},
        {"flex\nLibgtest-dev\n", ":2: 'Libgtest-dev' is not a Debian package name"},
        {"flex;\n", ":1: 'flex;' is not a Debian package name"},
        {"-y\n", ":1: '-y' is not a Debian package name"},
        {"# nothing but a comment\n\n", " names no package"},
        {"", " names no package"},
    };
    for (const auto& garbled : cases) {
        write_text(machine.file("list"), garbled.text);
        auto run = machine.run(machine.file("list"));
        EXPECT_EQ(run.status, 2) << garbled.text;
        EXPECT_TRUE(contains(run.output, garbled.message)) << run.output;
    }
    EXPECT_EQ(machine.apt_log(), "");
}

TEST(InstallPackages, MissingListIsRefused)
{
    StubMachine machine("flex\n", "0");
    auto run = machine.run(machine.file("no_such_list"));
    EXPECT_EQ(run.status, 2);
    EXPECT_TRUE(contains(run.output, "cannot read the package list")) << run.output;
    EXPECT_EQ(machine.apt_log(), "");
}
