# ---------------------------------------------------------------------------
# test_machine.py: a missing kit or tool stops the flow with one line
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

from conftest import ROOT


def run_machine(environment, *command):
    command = command or (sys.executable, "-m", "draftsizer", "machine")
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def without(*names):
    return {key: value for key, value in os.environ.items() if key not in names}


def test_machine_passes_here():
    result = run_machine(dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert "sky130A" in result.stdout


def test_pdk_root_unset_fails_with_one_line():
    result = run_machine(without("PDK_ROOT"))
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        "draftsizer: error: PDK_ROOT is not set; it must name the folder that holds sky130A"]


def test_pdk_root_without_kit_fails(tmp_path):
    result = run_machine(dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 1
    assert f"PDK_ROOT={tmp_path} holds no sky130A kit" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_tools_are_named(tmp_path):
    result = run_machine(dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        "draftsizer: error: missing on PATH: ngspice, magic, netgen, klayout, signoff"]


def test_one_missing_tool_is_named(tmp_path):
    for tool in ("ngspice", "magic", "netgen", "klayout"):
        (tmp_path / tool).symlink_to("/bin/true")
    result = run_machine(dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode == 1
    assert "missing on PATH: signoff" in result.stderr


def test_make_stops_without_pdk_root():
    result = run_machine(without("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL"), "make", "-s", "netlist")
    assert result.returncode != 0
    assert "draftsizer: error: PDK_ROOT is not set" in result.stderr
    assert "Traceback" not in result.stderr
