# ---------------------------------------------------------------------------
# pool_cpu.py: run_all's workers' CPU time seen by their caller, for
# tests/test_pool.py. Prints the workers' own CPU seconds and those that the
# caller's children account for.
# ---------------------------------------------------------------------------
import resource
import sys
import time

import numpy  # noqa: F401, starts BLAS threads as the tool's own steps do

from draftsizer.spice import run_all, threaded


def spin(count):
    total = 0
    for index in range(count):
        total += index
    return time.process_time()


if __name__ == "__main__":
    own = sum(run_all([(spin, (int(sys.argv[1]),))] * 4, 4))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"threaded {threaded()} own {own:.3f} children {used.ru_utime + used.ru_stime:.3f}")
