// A fixed pool of std::threads over a list of independent tasks.
#pragma once
#include <cstddef>
#include <functional>

namespace ortap {

// Runs task(0) .. task(n - 1) on `jobs` threads, each thread taking the next task in turn
// (jobs <= 1: all in order on this thread). If tasks throw, the exception of the lowest task
// index is rethrown once every thread has ended.
void parallel_for(size_t n, int jobs, const std::function<void(size_t)>& task);

// The CPUs this process may run on (as `nproc` says, so `taskset` is obeyed).
int available_cpus();

}  // namespace ortap
