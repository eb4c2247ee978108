// ======================================================================
// run.cpp  ngspice runs, one folder and process each
// ======================================================================
#include "spice/run.h"

#include <atomic>
#include <cerrno>
#include <csignal>
#include <chrono>
#include <condition_variable>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <mutex>
#include <ostream>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <pthread.h>
#include <sched.h>
#include <sys/file.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "kit/error.h"

extern char** environ;

namespace ileff::spice {

namespace fs = std::filesystem;

int default_jobs() {
    // Affinity mask, else hardware count
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof(set), &set) == 0) {
        int count = CPU_COUNT(&set);
        if (count > 0) return count;
    }
    unsigned count = std::thread::hardware_concurrency();
    return count > 0 ? static_cast<int>(count) : 1;
}

// ----------------------------------------------------------------------
// Children and interrupts
// ----------------------------------------------------------------------

namespace {

// Live children sit in a fixed table of lock-free atomics, because the signal
// handler reads them
constexpr int child_slots = 1024;
std::atomic<pid_t> children[child_slots];
std::atomic<int> arrived{0};

static_assert(std::atomic<pid_t>::is_always_lock_free && std::atomic<int>::is_always_lock_free,
              "the signal handler needs lock-free atomics");

extern "C" void end_children(int signal) {
    arrived.store(signal);
    for (auto& child : children) {
        pid_t pid = child.load();
        if (pid > 0) kill(pid, SIGKILL);
    }
}

void add_child(pid_t pid) {
    for (auto& child : children) {
        pid_t empty = 0;
        if (child.compare_exchange_strong(empty, pid)) {
            // Kill the child here if a signal came before the slot was filled,
            // because the handler did not see it
            if (arrived.load() != 0) kill(pid, SIGKILL);
            return;
        }
    }
    kill(pid, SIGKILL);
    int status = 0;
    waitpid(pid, &status, 0);
    throw Error(fmt::format("more than {} child processes at once", child_slots));
}

void drop_child(pid_t pid) {
    for (auto& child : children) {
        pid_t expected = pid;
        if (child.compare_exchange_strong(expected, 0)) return;
    }
}

// Interrupt signals are taken by the main thread alone, and each child starts
// with none blocked and the default actions
constexpr int interrupt_signals[] = {SIGINT, SIGTERM, SIGHUP};

sigset_t interrupt_set() {
    sigset_t set;
    sigemptyset(&set);
    for (int signal : interrupt_signals) sigaddset(&set, signal);
    return set;
}

pid_t spawn(const char* const argv[], const fs::path& folder, const std::string& log,
            const std::vector<std::string>& environment) {
    // Child environment
    std::vector<char*> envp;
    for (const auto& item : environment) envp.push_back(const_cast<char*>(item.c_str()));
    envp.push_back(nullptr);

    // Folder, input and log
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    // Signal mask and actions
    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    sigset_t none, defaults = interrupt_set();
    sigemptyset(&none);
    posix_spawnattr_setsigmask(&attributes, &none);
    posix_spawnattr_setsigdefault(&attributes, &defaults);
    posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);

    // Start and register
    pid_t pid = 0;
    int status = posix_spawnp(&pid, argv[0], &actions, &attributes, const_cast<char**>(argv), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
    if (status != 0) throw Error(fmt::format("cannot start {} in {}: {}", argv[0], folder.string(), std::strerror(status)));
    add_child(pid);
    return pid;
}

}  // namespace

std::vector<std::string> child_environment(const Kit& kit, const fs::path& folder) {
    std::vector<std::string> out;
    for (char** entry = environ; *entry; ++entry) {
        std::string item(*entry);
        auto name = item.substr(0, item.find('='));
        if (name == "HOME" || kit.environment.count(name)) continue;
        out.push_back(item);
    }
    out.push_back("HOME=" + folder.string());
    for (const auto& [name, value] : kit.environment) out.push_back(name + "=" + value);
    return out;
}

Interrupted::Interrupted(int signal)
    : Error(fmt::format("interrupted by signal {} ({}); every ngspice and Magic process was ended", signal, strsignal(signal))),
      signal_(signal) {}

void catch_interrupts() {
    struct sigaction action {};
    action.sa_handler = end_children;
    sigemptyset(&action.sa_mask);
    for (int signal : interrupt_signals) sigaction(signal, &action, nullptr);
}

int interrupt_signal() {
    return arrived.load();
}

void end_by_signal(int signal) {
    // Default action, signal unblocked
    struct sigaction action {};
    action.sa_handler = SIG_DFL;
    sigemptyset(&action.sa_mask);
    sigaction(signal, &action, nullptr);
    sigset_t set;
    sigemptyset(&set);
    sigaddset(&set, signal);
    pthread_sigmask(SIG_UNBLOCK, &set, nullptr);
    raise(signal);

    // Fallback if raise returns
    std::_Exit(128 + signal);
}

HeldInterrupts::HeldInterrupts() {
    sigset_t set = interrupt_set();
    pthread_sigmask(SIG_BLOCK, &set, nullptr);
}

HeldInterrupts::~HeldInterrupts() {
    sigset_t set = interrupt_set();
    pthread_sigmask(SIG_UNBLOCK, &set, nullptr);
}

RunLock::RunLock(const fs::path& root) {
    // Open, then lock without waiting
    fs::path file = root / ".ileff-lock";
    descriptor_ = open(file.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor_ < 0)
        throw Error(fmt::format("cannot open the lock {}: {}", file.string(), std::strerror(errno)));
    if (flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
        int error = errno;
        close(descriptor_);
        if (error == EWOULDBLOCK)
            throw Error(fmt::format("run folder {} is in use by another ileff (lock {}); give --runs another folder",
                                    root.string(), file.string()));
        throw Error(fmt::format("cannot lock {}: {}", file.string(), std::strerror(error)));
    }
}

RunLock::~RunLock() {
    close(descriptor_);
}

int wait_child(pid_t pid, const std::string& what, int attempts) {
    // The child is dropped from the table while it is still a zombie, so the
    // signal handler can never kill a process that reused its id
    for (int attempt = 0; attempt < attempts; ++attempt) {
        siginfo_t info{};
        if (waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT) == 0) {
            drop_child(pid);
            int wait_status = 0;
            if (waitpid(pid, &wait_status, WNOHANG) != pid)
                throw Error(fmt::format("lost the process of {}: {}", what, std::strerror(errno)));
            if (WIFEXITED(wait_status)) return WEXITSTATUS(wait_status);
            return 128 + (WIFSIGNALED(wait_status) ? WTERMSIG(wait_status) : 0);
        }
        if (errno != EINTR) throw Error(fmt::format("lost the process of {}: {}", what, std::strerror(errno)));
    }
    throw Error(fmt::format("the wait for the process of {} was interrupted {} times", what, attempts));
}

int run_ngspice(const fs::path& folder, const std::vector<std::string>& environment) {
    const char* argv[] = {"ngspice", "-b", "deck.sp", nullptr};
    pid_t pid = spawn(argv, folder, "ngspice.log", environment);
    return wait_child(pid, folder.string());
}

int run_program(const std::vector<std::string>& argv, const fs::path& folder, const std::string& log,
                const std::vector<std::string>& environment) {
    std::vector<const char*> pointers;
    for (const auto& word : argv) pointers.push_back(word.c_str());
    pointers.push_back(nullptr);
    pid_t pid = spawn(pointers.data(), folder, log, environment);
    return wait_child(pid, fmt::format("{} in {}", argv.front(), folder.string()));
}

std::string ngspice_version(const Kit& kit, const fs::path& folder) {
    // Run ngspice -v as the decks are run
    fs::create_directories(folder);
    const char* argv[] = {"ngspice", "-v", nullptr};
    pid_t pid = spawn(argv, folder, "version.log", child_environment(kit, folder));
    int code = wait_child(pid, "ngspice -v");
    if (interrupt_signal()) throw Interrupted(interrupt_signal());

    // First version line
    std::ifstream in(folder / "version.log");
    std::string line;
    while (std::getline(in, line)) {
        auto at = line.find("ngspice-");
        if (at == std::string::npos) continue;
        auto end = line.find_first_of(" \t:", at);
        std::string version = line.substr(at, end == std::string::npos ? std::string::npos : end - at);
        if (code == 0 && version.size() > 8) return version;
    }
    throw Error(fmt::format("ngspice -v gave no version line (exit code {}, see {})", code,
                            (folder / "version.log").string()));
}

namespace {

std::string read_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

}  // namespace

Runner::Runner(fs::path root, const Kit& kit, int jobs, std::ostream* progress)
    : root_(std::move(root)), kit_(kit), jobs_(jobs > 0 ? jobs : default_jobs()), progress_(progress) {}

RunOutcome Runner::execute(const Run& job) {
    RunOutcome outcome;
    auto start = std::chrono::steady_clock::now();
    try {
        // Fresh folder, deck, start-up files
        fs::path folder = fs::absolute(root_ / job.name);
        fs::remove_all(folder);
        fs::create_directories(folder);
        outcome.folder = folder;
        {
            std::ofstream deck(folder / "deck.sp");
            deck << job.deck;
            if (!deck) throw Error(fmt::format("cannot write {}", (folder / "deck.sp").string()));
        }
        for (const auto& file : kit_.startup)
            fs::copy_file(file.source, folder / file.target, fs::copy_options::overwrite_existing);

        // Run and check the log
        int exit_code = run_ngspice(folder, child_environment(kit_, folder));
        outcome.log = check_log(read_text(folder / "ngspice.log"), exit_code, job.rules);
    } catch (const std::exception& error) {
        outcome.log.faults.push_back(error.what());
    }
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return outcome;
}

void Runner::run(const std::vector<Chain*>& chains) {
    enum class State { idle, busy, ended };
    std::vector<State> states(chains.size(), State::idle);
    std::mutex lock;
    std::condition_variable changed, tick;
    std::string failure;
    bool over = false;
    int done = 0, given = 0, transients_done = 0, transients_given = 0;
    auto start = std::chrono::steady_clock::now();

    // Progress summary line
    auto decks_at_most = [&]() {
        int most = given;
        for (std::size_t c = 0; c < chains.size(); ++c)
            if (states[c] != State::ended) most += chains[c]->runs_left_at_most();
        return most;
    };
    auto summary = [&]() {
        int most = decks_at_most(), known = transients_given;
        for (std::size_t c = 0; c < chains.size(); ++c)
            if (states[c] != State::ended) known += chains[c]->transients_known();
        auto seconds = static_cast<long>(
            std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
        // DC decks plan no transients
        std::string transients =
            known ? fmt::format(", transients {} done of {} planned so far", transients_done, known) : "";
        return fmt::format("ileff: {}: decks {} done of {} at most{}, {} min {:02} s", kit_.name, done, most,
                           transients, seconds / 60, seconds % 60);
    };

    // Worker: take, run, record
    auto worker = [&]() {
        sigset_t blocked = interrupt_set();
        pthread_sigmask(SIG_BLOCK, &blocked, nullptr);
        std::unique_lock<std::mutex> guard(lock);
        while (true) {
            if (interrupt_signal() && failure.empty()) failure = "interrupted";
            if (!failure.empty()) return;

            // Next run, first idle chain
            std::optional<Run> job;
            std::size_t owner = 0;
            bool busy = false;
            for (std::size_t c = 0; c < chains.size() && !job; ++c) {
                if (states[c] == State::busy) busy = true;
                if (states[c] != State::idle) continue;
                try {
                    job = chains[c]->next();
                } catch (const std::exception& error) {
                    failure = error.what();
                    changed.notify_all();
                    return;
                }
                if (job) {
                    owner = c;
                    states[c] = State::busy;
                } else {
                    states[c] = State::ended;
                }
            }
            if (!job) {
                if (!busy) {
                    changed.notify_all();
                    return;
                }
                changed.wait(guard);
                continue;
            }
            ++given;
            transients_given += job->transients;

            // Run outside the lock
            guard.unlock();
            RunOutcome outcome = execute(*job);
            guard.lock();

            // Counts
            ++done;
            ++processes_;
            transients_ += job->transients;
            transients_done += job->transients;

            // Interrupt, failure or result
            if (interrupt_signal()) {
                if (failure.empty()) failure = "interrupted";
            } else if (!outcome.log.ok()) {
                std::string faults;
                for (std::size_t i = 0; i < outcome.log.faults.size() && i < 5; ++i)
                    faults += "\n  " + outcome.log.faults[i];
                if (failure.empty())
                    failure = fmt::format("ngspice run failed in {}:{}", outcome.folder.string(), faults);
            } else if (failure.empty()) {
                try {
                    chains[owner]->finished(outcome);
                } catch (const std::exception& error) {
                    failure = error.what();
                }
            }
            states[owner] = State::idle;

            // Progress, after the chain has planned what follows
            if (progress_) {
                const char* verdict = interrupt_signal() ? "stopped" : outcome.log.ok() ? "ok" : "FAILED";
                std::string transients = job->transients ? fmt::format(" {} transients,", job->transients) : "";
                *progress_ << fmt::format("[{}/{}] {} {}:{} {:.1f} s\n", done, decks_at_most(), job->name, verdict,
                                          transients, outcome.seconds)
                           << std::flush;
            }
            changed.notify_all();
        }
    };

    // Periodic progress line
    std::thread reporter;
    if (progress_)
        reporter = std::thread([&]() {
            sigset_t blocked = interrupt_set();
            pthread_sigmask(SIG_BLOCK, &blocked, nullptr);
            std::unique_lock<std::mutex> guard(lock);
            while (!tick.wait_for(guard, std::chrono::seconds(progress_period), [&]() { return over; }))
                *progress_ << summary() << "\n" << std::flush;
        });

    // First line, workers, then the final line
    if (progress_) {
        std::lock_guard<std::mutex> guard(lock);
        *progress_ << summary() << "\n" << std::flush;
    }
    std::vector<std::thread> workers;
    for (int i = 0; i < jobs_; ++i) workers.emplace_back(worker);
    for (auto& thread : workers) thread.join();
    {
        std::lock_guard<std::mutex> guard(lock);
        over = true;
        if (progress_ && failure.empty()) *progress_ << summary() << "\n" << std::flush;
    }
    tick.notify_all();
    if (reporter.joinable()) reporter.join();

    // Interrupt or failure
    if (interrupt_signal()) throw Interrupted(interrupt_signal());
    if (!failure.empty()) throw Error(failure);
}

std::vector<RunOutcome> Runner::run(const std::vector<Run>& runs) {
    // Each run as a chain
    struct Single : Chain {
        const Run* job = nullptr;
        RunOutcome* outcome = nullptr;
        bool given = false;
        std::optional<Run> next() override {
            if (given) return std::nullopt;
            given = true;
            return *job;
        }
        void finished(const RunOutcome& result) override { *outcome = result; }
        int runs_left_at_most() const override { return given ? 0 : 1; }
        int transients_known() const override { return given ? 0 : job->transients; }
    };

    // One chain per run
    std::vector<RunOutcome> outcomes(runs.size());
    std::vector<Single> singles(runs.size());
    std::vector<Chain*> chains;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        singles[i].job = &runs[i];
        singles[i].outcome = &outcomes[i];
        chains.push_back(&singles[i]);
    }
    run(chains);
    return outcomes;
}

}  // namespace ileff::spice
