# ---------------------------------------------------------------------------
# test_gmid.py: device tables against ngspice and refused lookups
# ---------------------------------------------------------------------------
import re
import subprocess

import pytest

from conftest import CASES, ROOT, run_tool
from draftsizer import DesignError
from draftsizer.corners import header
from draftsizer.gmid import Table, table

TABLES = ROOT / "build" / "gmid"

POINT = """\
* one operating point off the table grid
{header}
vd d 0 {vds}
vg g 0 {vgs}
vb b 0 {body}
XM1 d g 0 b sky130_fd_pr__{device} W=2 L={length} nf=1
.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__{device}[id]
print @m.xm1.msky130_fd_pr__{device}[gm]
print @m.xm1.msky130_fd_pr__{device}[gds]
.endc
.end
"""


@pytest.fixture(scope="module")
def lvt():
    return table(TABLES, "nfet_01v8_lvt", "tt")


# the second point is the worst of the design review's random draw (DR-27), in the
# triode region where the headroom test reads the tables
@pytest.mark.parametrize("device, corner, length, vgs, vds, vsb, limits", [
    ("nfet_01v8_lvt", "tt", 1.0, 0.5125, 0.625, 0.1, (0.01, 0.01, 0.01)),
    ("nfet_01v8", "ss_hot", 0.5, 0.5755, 0.0860, 0.0, (0.01, 0.01, 0.03)),
])
def test_lookup_matches_operating_point(device, corner, length, vgs, vds, vsb, limits, tmp_path):
    deck = tmp_path / "point.sp"
    deck.write_text(POINT.format(header="\n".join(header(corner)), device=device, length=length,
                                 vgs=vgs, vds=vds, body=-vsb))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    direct = {name: float(value) for name, value in
              re.findall(r"\[(id|gm|gds)\] = (\S+)", result.stdout)}
    looked = table(TABLES, device, corner).at(length, vgs, vds, vsb=vsb)
    for name, limit in zip(("id", "gm", "gds"), limits):
        print(f"{device} {corner} {name}: table {looked[name]:.5g}, ngspice {direct[name]:.5g}")
        assert looked[name] == pytest.approx(direct[name], rel=limit), name


def test_width_scales_the_lookup(lvt):
    one, four = lvt.at(1.0, 0.5, 0.6), lvt.at(1.0, 0.5, 0.6, width=8.0)
    assert four["id"] == pytest.approx(4 * one["id"], rel=1e-12)


def test_density_lookup_inverts_the_current(lvt):
    vgs = lvt.vgs_for(1.0, 0.2e-6, 0.5)
    assert lvt.at(1.0, vgs, 0.5)["id"] / 2.0 == pytest.approx(0.2e-6, rel=1e-3)
    assert 18 < lvt.by_density(1.0, 0.2e-6, 0.5)["gm_id"] < 30


@pytest.mark.parametrize("call, message", [
    (lambda t: t.at(1.0, 1.81, 0.6), "VGS = 1.81 V lies outside the table's 0 to 1.8 V"),
    (lambda t: t.at(1.0, 0.5, 0.009), "VDS = 0.009 V lies outside the table's 0.01 to 1.8 V"),
    (lambda t: t.at(1.0, 0.5, 1.81), "VDS = 1.81 V lies outside"),
    (lambda t: t.at(1.0, 0.5, 0.6, vsb=0.81), "VSB = 0.81 V lies outside the table's 0 to 0.8 V"),
    (lambda t: t.at(0.7, 0.5, 0.6), "L = 0.7 um is not in the table"),
    (lambda t: t.vgs_for(1.0, 1.0, 0.6), "current density 1 A/um lies outside"),
])
def test_lookup_outside_grid_fails(lvt, call, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        call(lvt)


def test_device_without_body_axis_refuses_body_voltage():
    with pytest.raises(DesignError, match="VSB = 0.1 V lies outside the table's 0 to 0 V"):
        table(TABLES, "pfet_01v8_lvt", "tt").at(1.0, 0.5, 0.6, vsb=0.1)


@pytest.mark.parametrize("case, message", [
    ("table_text", "table_text.csv:4: not a number in"),
    ("table_short_line", "table_short_line.csv:4: 6 fields, expected 12"),
    ("table_truncated", "table_truncated.csv: L = 1 um, VSB = 0 V has 2 points, expected 10860"),
    ("table_old_header", "table_old_header.csv:2: header is not"),
    ("table_missing", "table_missing.csv: no such table"),
])
def test_garbled_or_truncated_table_fails(case, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        Table(CASES / f"{case}.csv")


@pytest.mark.parametrize("device, corner, message", [
    ("nfet_nokit", "tt", "no table for device nfet_nokit"),
    ("nfet_01v8", "sf_hot", "no table for corner sf_hot"),
])
def test_unknown_device_or_corner_fails(device, corner, message):
    with pytest.raises(DesignError, match=message):
        table(TABLES, device, corner)


def test_gmid_with_nokit_fails(tmp_path):
    result = run_tool("gmid", "--kit", "nokit", "--tables", str(tmp_path / "tables"))
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "tables").exists()
