// ======================================================================
// run.cpp  ngspice runs, one folder and process each
// ======================================================================
#include "spice/run.h"

#include <atomic>
#include <cerrno>
#include <chrono>
#include <condition_variable>
#include <cstring>
#include <fstream>
#include <mutex>
#include <ostream>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sched.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "kit/error.h"

extern char** environ;

namespace ileff::spice {

namespace fs = std::filesystem;

int default_jobs() {
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof(set), &set) == 0) {
        int count = CPU_COUNT(&set);
        if (count > 0) return count;
    }
    unsigned count = std::thread::hardware_concurrency();
    return count > 0 ? static_cast<int>(count) : 1;
}

int run_ngspice(const fs::path& folder, const std::vector<std::string>& environment) {
    std::vector<char*> envp;
    for (const auto& item : environment) envp.push_back(const_cast<char*>(item.c_str()));
    envp.push_back(nullptr);

    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, "ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    const char* argv[] = {"ngspice", "-b", "deck.sp", nullptr};
    pid_t pid = 0;
    int status = posix_spawnp(&pid, "ngspice", &actions, nullptr, const_cast<char**>(argv), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    if (status != 0) throw Error(fmt::format("cannot start ngspice in {}: {}", folder.string(), std::strerror(status)));

    int wait_status = 0;
    while (waitpid(pid, &wait_status, 0) < 0) {
        if (errno != EINTR) throw Error(fmt::format("lost the ngspice process of {}", folder.string()));
    }
    if (WIFEXITED(wait_status)) return WEXITSTATUS(wait_status);
    return 128 + (WIFSIGNALED(wait_status) ? WTERMSIG(wait_status) : 0);
}

namespace {

std::string read_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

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

}  // namespace

Runner::Runner(fs::path root, const Kit& kit, int jobs, std::ostream* progress)
    : root_(std::move(root)), kit_(kit), jobs_(jobs > 0 ? jobs : default_jobs()), progress_(progress) {}

RunOutcome Runner::execute(const Run& job) {
    RunOutcome outcome;
    auto start = std::chrono::steady_clock::now();
    try {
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
    std::condition_variable changed;
    std::string failure;
    int done = 0;

    auto worker = [&]() {
        std::unique_lock<std::mutex> guard(lock);
        while (true) {
            if (!failure.empty()) return;

            // Next run of the first chain that waits for one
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

            guard.unlock();
            RunOutcome outcome = execute(*job);
            guard.lock();

            ++done;
            ++processes_;
            transients_ += job->transients;
            if (progress_)
                *progress_ << fmt::format("[{}] {} {}: {} transients, {:.1f} s\n", done, job->name,
                                          outcome.log.ok() ? "ok" : "FAILED", job->transients, outcome.seconds)
                           << std::flush;
            if (!outcome.log.ok()) {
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
            changed.notify_all();
        }
    };

    std::vector<std::thread> workers;
    for (int i = 0; i < jobs_; ++i) workers.emplace_back(worker);
    for (auto& thread : workers) thread.join();
    if (!failure.empty()) throw Error(failure);
}

std::vector<RunOutcome> Runner::run(const std::vector<Run>& runs) {
    // Each run is a chain of one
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
    };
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
