#include "characterise/job_pool.h"

#include <sched.h>

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <thread>

#include "common.h"

namespace sumplace {

int usableCores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
  return std::max(1u, std::thread::hardware_concurrency());
}

std::vector<std::string> runDecks(const std::vector<std::string>& folders, int jobs) {
  std::vector<std::string> outputs(folders.size());
  std::vector<std::string> failures(folders.size());
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t k = next++; k < folders.size(); k = next++) {
      std::string command = "cd \"" + folders[k] + "\" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
      int status = std::system(command.c_str());
      try {
        outputs[k] = readFile(folders[k] + "/ngspice.log");
      } catch (const Error& e) {
        failures[k] = e.what();
        continue;
      }
      if (status != 0) failures[k] = folders[k] + "/ngspice.log: ngspice exited with status " + std::to_string(status);
    }
  };
  std::vector<std::thread> threads;
  for (int j = 0; j < std::max(1, jobs); ++j) threads.emplace_back(worker);
  for (auto& t : threads) t.join();
  for (const auto& failure : failures)
    if (!failure.empty()) throw Error(failure);
  return outputs;
}

}  // namespace sumplace
