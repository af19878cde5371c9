# ---------------------------------------------------------------------------
# test_pool.py: the process pool's workers count in their caller's CPU time
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

from conftest import CASES, ROOT


def test_workers_cpu_counts_in_the_caller():
    # .ci/run reads a step's CPU time from its children; workers of a fork
    # server are not the caller's children and would count as 0
    result = subprocess.run([sys.executable, str(CASES / "pool_cpu.py"), "8000000"], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True,
                            text=True, check=True)
    words = result.stdout.split()
    assert words[:2] == ["threaded", "True"]
    own, children = float(words[3]), float(words[5])
    assert own > 0.5
    assert children >= 0.9 * own
