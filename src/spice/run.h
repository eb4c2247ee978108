// ======================================================================
// run.h  ngspice runs, one folder and process each
// ======================================================================
#pragma once

#include <filesystem>
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include <sys/types.h>

#include "kit/error.h"
#include "kit/kit.h"
#include "spice/logcheck.h"

namespace ileff::spice {

struct Run {
    std::string name;  // folder below the runs root, e.g. sky130/tt_025C_1v80/inv_1/pass1
    std::string deck;  // filled deck text
    LogRules rules;
    int transients = 0;  // planned transient analyses, for the report
};

struct RunOutcome {
    std::filesystem::path folder;
    LogResult log;
    double seconds = 0;
};

// Runs that depend on each other, such as a cell's passes: each run is made
// from the results of the ones before it
class Chain {
public:
    virtual ~Chain() = default;
    virtual std::optional<Run> next() = 0;                 // none when the chain is finished
    virtual void finished(const RunOutcome& outcome) = 0;  // the run that next() gave, passed

    // Progress figures: runs still to come at most, and the transients of
    // the runs that are known now but not yet given out
    virtual int runs_left_at_most() const { return 0; }
    virtual int transients_known() const { return 0; }
};

// Starts at most jobs ngspice processes at once, each in its own folder,
// with the kit's start-up files beside the deck and HOME set to the folder
// so that no user .spiceinit is read.
class Runner {
public:
    Runner(std::filesystem::path root, const Kit& kit, int jobs, std::ostream* progress);

    // Progress period, seconds
    static constexpr int progress_period = 30;

    // Results follow the order of runs. When a run fails, no new run is
    // started and Error is thrown naming the folder of the first failure.
    std::vector<RunOutcome> run(const std::vector<Run>& runs);

    // Runs every chain to its end, one run of a chain at a time. A failed
    // run, or an error thrown by a chain, stops every chain and is thrown.
    void run(const std::vector<Chain*>& chains);

    int processes() const { return processes_; }
    int transients() const { return transients_; }

private:
    RunOutcome execute(const Run& run);

    std::filesystem::path root_;
    const Kit& kit_;
    int jobs_;
    std::ostream* progress_;
    int processes_ = 0;
    int transients_ = 0;
};

// Cores this process may use
int default_jobs();

// Runs ngspice once in folder on deck.sp; returns the exit code and leaves ngspice.log
int run_ngspice(const std::filesystem::path& folder, const std::vector<std::string>& environment);

// Environment of every child process: HOME is the run folder, so that no
// user start-up file is read, and the kit's own variables are set
std::vector<std::string> child_environment(const Kit& kit, const std::filesystem::path& folder);

// Runs program (argv[0] found on PATH) in folder with its output in log,
// registered like ngspice so that an interrupt ends it; returns the exit code
int run_program(const std::vector<std::string>& argv, const std::filesystem::path& folder, const std::string& log,
                const std::vector<std::string>& environment);

// Version line of the ngspice on PATH ("ngspice-45"), from a run in folder
std::string ngspice_version(const Kit& kit, const std::filesystem::path& folder);

// Waits for a child in at most attempts waits, each of which an interrupt
// may end, and throws on any other wait error. Returns the exit code, or 128
// plus the signal that ended it.
int wait_child(pid_t pid, const std::string& what, int attempts = 1000);

// SIGINT, SIGTERM and SIGHUP end every ngspice and Magic process that this program
// started, by its process id, and make the runners stop with Interrupted
void catch_interrupts();
int interrupt_signal();  // the signal that arrived, or 0

// Ends the program by a signal with its default action, so that a calling
// shell sees the signal and stops as well
[[noreturn]] void end_by_signal(int signal);

// Interrupts held, for final renames
class HeldInterrupts {
public:
    HeldInterrupts();
    ~HeldInterrupts();
    HeldInterrupts(const HeldInterrupts&) = delete;
    HeldInterrupts& operator=(const HeldInterrupts&) = delete;
};

// Lock on a run root
class RunLock {
public:
    explicit RunLock(const std::filesystem::path& root);
    ~RunLock();
    RunLock(const RunLock&) = delete;
    RunLock& operator=(const RunLock&) = delete;

private:
    int descriptor_ = -1;
};

// Error after an interrupt
class Interrupted : public Error {
public:
    explicit Interrupted(int signal);
    int signal() const { return signal_; }

private:
    int signal_;
};

}  // namespace ileff::spice
