# ---------------------------------------------------------------------------
# conftest.py: shared fixtures of the draftsizer tests
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


def run_tool(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "draftsizer", *arguments], cwd=cwd,
                          capture_output=True, text=True)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One build of the default design: GDS and schematics in a scratch folder."""
    folder = tmp_path_factory.mktemp("build")
    for step in (("netlist", "--cells", str(folder)), ("layout", "--gds", str(folder))):
        result = run_tool(*step)
        assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="session")
def design():
    from draftsizer.design import load
    return load(ROOT / "designs" / "mso3.toml")


@pytest.fixture(scope="session")
def sized():
    """The size step's record of the default design, which make builds before the tests."""
    from draftsizer.design import load_sized
    return load_sized(ROOT / "build" / "mso3" / "design.json", "designs/mso3.toml")
