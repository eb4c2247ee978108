// ======================================================================
// test_program.cpp  ileff program: folders, signals, options
// ======================================================================
#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "spice/run.h"
#include "support.h"

extern char** environ;

namespace fs = std::filesystem;

namespace {

const fs::path program = ILEFF_PROGRAM;

using ileff::test::scratch;

std::string read_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

// Start ileff, output to log
pid_t start(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& log) {
    std::vector<char*> argv{const_cast<char*>(program.c_str())};
    for (const auto& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    pid_t pid = 0;
    int status = posix_spawn(&pid, program.c_str(), &actions, nullptr, argv.data(), environ);
    posix_spawn_file_actions_destroy(&actions);
    EXPECT_EQ(status, 0) << "cannot start " << program;
    return pid;
}

int finish(pid_t pid) {
    return ileff::spice::wait_child(pid, "ileff under test");
}

int run(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& log) {
    return finish(start(arguments, folder, log));
}

// Live ngspice below a folder
std::vector<pid_t> ngspice_below(const fs::path& folder) {
    std::vector<pid_t> found;
    std::string root = fs::weakly_canonical(folder).string();
    for (const auto& entry : fs::directory_iterator("/proc")) {
        std::string name = entry.path().filename().string();
        if (name.find_first_not_of("0123456789") != std::string::npos) continue;
        std::string command = read_text(entry.path() / "comm");
        if (command.rfind("ngspice", 0) != 0) continue;
        std::string state = read_text(entry.path() / "stat");
        auto close = state.rfind(')');
        if (close != std::string::npos && close + 2 < state.size() && state[close + 2] == 'Z') continue;
        std::error_code error;
        fs::path cwd = fs::read_symlink(entry.path() / "cwd", error);
        if (!error && cwd.string().rfind(root, 0) == 0) found.push_back(std::stoi(name));
    }
    return found;
}

// A signal to the ileff process alone while ngspice runs
void interrupt_case(int signal, const std::string& name) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";

    // Earlier output in place
    auto folder = scratch(name);
    fs::path out = folder / "out", runs = folder / "runs";
    fs::path corner = out / "typ_1p20V_25C";
    fs::create_directories(corner);
    fs::path liberty = corner / "ileff_sg13g2_stdcell_typ_1p20V_25C.lib", report = corner / "report.txt";
    std::ofstream(liberty) << "earlier Liberty\n";
    std::ofstream(report) << "earlier report\n";

    // Characterise two cells
    pid_t pid = start({"characterise", "--kit", "sg13g2", "--cells", "inv_1,nand2_1", "--corner", "typ_1p20V_25C",
                       "--out", out.string(), "--runs", runs.string(), "--jobs", "2"},
                      folder, folder / "ileff.err");

    // Wait for ngspice, bounded
    std::vector<pid_t> running;
    for (int look = 0; look < 3000 && running.empty(); ++look) {
        if (look > 0) std::this_thread::sleep_for(std::chrono::milliseconds(10));
        running = ngspice_below(runs / "sg13g2" / "typ_1p20V_25C");
    }
    ASSERT_FALSE(running.empty()) << "no ngspice process seen; " << read_text(folder / "ileff.err");
    ASSERT_EQ(kill(pid, signal), 0);
    int status = 0;
    ASSERT_EQ(waitpid(pid, &status, 0), pid);

    // Same signal ends ileff, because a calling shell must stop too
    EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == signal) << read_text(folder / "ileff.err");

    // No ngspice left
    EXPECT_TRUE(ngspice_below(runs).empty()) << "ngspice still runs below " << runs;
    for (pid_t child : running) EXPECT_NE(kill(child, 0), 0) << "ngspice " << child << " still exists";

    // Earlier output kept, nothing partial
    EXPECT_EQ(read_text(liberty), "earlier Liberty\n");
    EXPECT_EQ(read_text(report), "earlier report\n");
    for (const auto& entry : fs::directory_iterator(corner))
        EXPECT_EQ(entry.path().extension(), entry.path().filename() == "report.txt" ? ".txt" : ".lib")
            << "left behind: " << entry.path();
}

}  // namespace

TEST(Program, InterruptEndsNgspiceAndKeepsEarlierOutput) {
    interrupt_case(SIGINT, "sigint");
}

TEST(Program, TerminateEndsNgspiceAndKeepsEarlierOutput) {
    interrupt_case(SIGTERM, "sigterm");
}

// The parent of the output folder is a file, which no user can get past
TEST(Program, UnwritableOutputFailsBeforeAnyRun) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto folder = scratch("unwritable");
    std::ofstream(folder / "plain_file") << "not a folder\n";
    fs::path runs = folder / "runs";
    int code = run({"characterise", "--kit", "sky130", "--cells", "inv_1", "--out", (folder / "plain_file/out").string(),
                    "--runs", runs.string()},
                   folder, folder / "ileff.err");
    std::string message = read_text(folder / "ileff.err");
    EXPECT_EQ(code, 1) << message;
    EXPECT_NE(message.find("output folder"), std::string::npos) << message;
    EXPECT_EQ(message.find("internal error"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(runs / "sky130")) << "a run started before the check";
}

TEST(Program, DevicesWidthNotInMetresFailsBeforeAnyRun) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto folder = scratch("devices-widths");
    fs::path runs = folder / "runs";
    for (const std::string widths : {"-0.42e-6", "0.42"}) {
        int code = run({"devices", "--kit", "sky130", "--widths", widths, "--out", (folder / "out").string(), "--runs",
                        runs.string()},
                       folder, folder / "ileff.err");
        std::string message = read_text(folder / "ileff.err");
        EXPECT_EQ(code, 1) << message;
        EXPECT_NE(message.find("--widths"), std::string::npos) << message;
        EXPECT_FALSE(fs::exists(runs)) << "a run started before the check";
    }
}

TEST(Program, DevicesCornerGivenTwiceFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto folder = scratch("devices-twice");
    fs::path runs = folder / "runs";
    int code = run({"devices", "--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--corner", "typ_1p20V_25C", "--out",
                    (folder / "out").string(), "--runs", runs.string()},
                   folder, folder / "ileff.err");
    std::string message = read_text(folder / "ileff.err");
    EXPECT_EQ(code, 1) << message;
    EXPECT_NE(message.find("given twice"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(runs)) << "a run started before the check";
}

TEST(Program, DevicesFailedRunKeepsTheEarlierFile) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be run";
    auto folder = scratch("devices-failed");
    fs::path earlier = folder / "out/tt_025C_1v80/sky130A_tt_025C_1v80.model";
    fs::create_directories(earlier.parent_path());
    std::ofstream(earlier) << "Name = earlier\n";

    // Widths in metres on a kit whose models take micrometres
    int code = run({"devices", "--kit", "sky130_metres", "--kits", (fs::path(ILEFF_SOURCE_DIR) / "tests/cases/kits").string(),
                    "--corner", "tt_025C_1v80", "--widths", "0.42e-6", "--out", (folder / "out").string(), "--runs",
                    (folder / "runs").string()},
                   folder, folder / "ileff.err");
    std::string message = read_text(folder / "ileff.err");
    EXPECT_EQ(code, 1) << message;
    EXPECT_NE(message.find("could not find a valid modelname"), std::string::npos) << message;
    EXPECT_EQ(read_text(earlier), "Name = earlier\n");
    EXPECT_FALSE(fs::exists(earlier.parent_path() / "devices_report.txt"));
}

TEST(Program, UnwritableRunFolderFailsBeforeAnyRun) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto folder = scratch("unwritable-runs");
    std::ofstream(folder / "plain_file") << "not a folder\n";
    int code = run({"characterise", "--kit", "sky130", "--cells", "inv_1", "--out", (folder / "out").string(), "--runs",
                    (folder / "plain_file/runs").string()},
                   folder, folder / "ileff.err");
    std::string message = read_text(folder / "ileff.err");
    EXPECT_EQ(code, 1) << message;
    EXPECT_NE(message.find("run folder"), std::string::npos) << message;
}

// Kits beside the program
TEST(Program, FindsItsKitsFromAnotherFolder) {
    auto folder = scratch("elsewhere");
    int code = run({"characterise", "--kit", "nokit", "--out", (folder / "out").string()}, folder,
                   folder / "ileff.err");
    std::string message = read_text(folder / "ileff.err");
    EXPECT_EQ(code, 1) << message;
    EXPECT_NE(message.find("unknown kit 'nokit'"), std::string::npos) << message;
    EXPECT_NE(message.find("sg13g2, sky130"), std::string::npos) << message;
}

TEST(Program, HelpShowsTheDefaultFolders) {
    auto folder = scratch("help");
    EXPECT_EQ(run({"characterise", "--help"}, folder, folder / "help.txt"), 0);
    std::string help = read_text(folder / "help.txt");
    fs::path root = fs::path(ILEFF_SOURCE_DIR).lexically_normal();
    EXPECT_NE(help.find((root / "kits").string()), std::string::npos) << help;
    EXPECT_NE(help.find((root / "decks").string()), std::string::npos) << help;
    EXPECT_NE(help.find((root / "build" / "runs").string()), std::string::npos) << help;
}

TEST(Program, VersionNamesTheCommit) {
    auto folder = scratch("version");
    EXPECT_EQ(run({"--version"}, folder, folder / "version.txt"), 0);
    std::string text = read_text(folder / "version.txt");
    EXPECT_EQ(text.rfind("ileff ", 0), 0u) << text;
    EXPECT_GT(text.size(), std::string("ileff \n").size()) << text;
}

// A wait error other than an interrupt throws at once
TEST(Program, WaitOnAProcessNotOursFails) {
    try {
        ileff::spice::wait_child(1, "init");
        ADD_FAILURE() << "no error for a process that is not a child";
    } catch (const ileff::Error& error) {
        EXPECT_NE(std::string(error.what()).find("lost the process of init"), std::string::npos) << error.what();
    }
}

TEST(Program, RunFolderInUseFails) {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "PDK_ROOT is not set, so the kit cannot be read";
    auto folder = scratch("locked");
    fs::path runs = folder / "runs";
    fs::create_directories(runs);

    // This process holds the lock
    ileff::spice::RunLock held(runs);
    int code = run({"characterise", "--kit", "sg13g2", "--cells", "inv_1", "--out", (folder / "out").string(), "--runs",
                    runs.string()},
                   folder, folder / "ileff.err");
    std::string message = read_text(folder / "ileff.err");
    EXPECT_EQ(code, 1) << message;
    EXPECT_NE(message.find("in use by another ileff"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(runs / "sg13g2")) << "a run started in a folder in use";
}
