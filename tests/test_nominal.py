# ---------------------------------------------------------------------------
# test_nominal.py: printed C and R against ngspice on the schematics
# ---------------------------------------------------------------------------
import os
import re
import subprocess

from conftest import ROOT, run_tool

DECK = """\
* nominal passives of mso3_cap and mso3_res
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/cells/mso3_cap.spice
.include {root}/cells/mso3_res.spice
.temp 25
.option tnom=25
xcap z1 0 0 0 mso3_cap
vz z1 0 dc 0 ac 1
xres w1 0 0 0 0 0 0 0 0 0 0 mso3_res
vw w1 0 dc 0.1
.control
set num_threads=1
op
let r2_ohm = -0.1 / i(vw)
print r2_ohm
ac lin 1 1meg 1meg
let c_f = -imag(i(vz)) / (2 * pi * 1e6)
print c_f
.endc
.end
"""


def printed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    assert match, f"{name} missing from the tool's output"
    return float(match.group(1))


def test_printed_values_match_simulation(tmp_path):
    deck = tmp_path / "nominal.sp"
    deck.write_text(DECK.format(pdk=os.environ["PDK_ROOT"], root=ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    r2_kohm = printed(result.stdout, "r2_ohm") / 1000
    c_pf = printed(result.stdout, "c_f") * 1e12

    tool = run_tool("netlist", "--cells", str(tmp_path / "cells"))
    assert tool.returncode == 0, tool.stderr
    assert abs(printed(tool.stdout, "r2_kohm") / r2_kohm - 1) < 0.01
    assert abs(printed(tool.stdout, "c_stage_pf") / c_pf - 1) < 0.01
