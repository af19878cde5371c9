# ---------------------------------------------------------------------------
# test_headroom.py: saturation, body voltage and OTA figures against ngspice
# ---------------------------------------------------------------------------
import cmath
import json
import math
import re
import subprocess

import numpy
import pytest

from conftest import ROOT
from draftsizer import DesignError
from draftsizer.cells import ota
from draftsizer.corners import CORNERS, header
from draftsizer.gmid import LENGTHS_UM, VDS, VGS, WIDTH_UM, Table, write_table

SIZED = ROOT / "build" / "mso3" / "design.json"
TABLES = ROOT / "build" / "gmid"
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
VOLTAGE_AIM = 0.020        # V, tool against the operating point
FIGURE_AIM = 0.10          # mirror pole and input capacitance against the AC run


@pytest.fixture(scope="module")
def sized():
    return json.loads(SIZED.read_text())


@pytest.fixture(scope="module")
def tables():
    return ota.load_tables(TABLES)


def ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    return {key: float(value) for key, value in values.items()}


# ---------------------------------------------------------------------------
# saturation voltage on a square-law table
# ---------------------------------------------------------------------------
K, LAMBDA = 20e-6, 0.1     # A/V^2 a finger, 1/V


def overdrive(vgs):
    return 0.005 + 0.5 * vgs


def square_law(vgs, vds):
    above = overdrive(vgs)
    body = 2 * above * vds - vds ** 2 if vds < above else above ** 2
    return K * body * (1 + LAMBDA * vds)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    rows = [(1.0, 0.0, vgs, vds, square_law(vgs, vds), 1e-6, 1e-9, 1e-7, 1e-15, 5e-16, 2e-16,
             overdrive(vgs))
            for vgs in VGS for vds in VDS]
    return Table(write_table("nfet_square", "tt", rows, tmp_path_factory.mktemp("square")))


def density_at(vgs):
    return square_law(vgs, ota.LINE_FROM) / WIDTH_UM


def test_saturation_voltage_by_hand(synthetic):
    # 2x - x^2 = 0.95 gives the knee at (1 - sqrt(0.05)) of the overdrive
    vgs = 0.59
    expected = (1 - math.sqrt(1 - ota.SATURATED)) * overdrive(vgs)
    assert expected == pytest.approx(0.2329, abs=1e-4)
    assert ota.saturation_voltage(synthetic, 1.0, density_at(vgs)) == pytest.approx(expected,
                                                                                     abs=0.002)


@pytest.mark.parametrize("vgs, refused", [(0.01, True), (0.02, False)])
def test_knee_below_the_lowest_vds(synthetic, vgs, refused):
    # the knee lies at 0.7764 of the overdrive: 7.8 mV for 10 mV, below the
    # grid's 10 mV, and 11.6 mV for 15 mV, inside it
    if refused:
        with pytest.raises(DesignError, match="saturates below the table's lowest VDS of 0.01 V"):
            ota.saturation_voltage(synthetic, 1.0, density_at(vgs))
    else:
        assert 0.01 < ota.saturation_voltage(synthetic, 1.0, density_at(vgs)) < 0.02


@pytest.mark.parametrize("vgs, refused", [(1.13, False), (1.17, True)])
def test_knee_above_what_the_line_judges(synthetic, vgs, refused):
    # overdrive 0.57 V puts the knee at 0.443 V, inside 0.45 V, and 0.59 V at 0.458 V
    if refused:
        with pytest.raises(DesignError, match=r"saturates only at 0\.4[5-6]\d V, above the 0\.45 V"):
            ota.saturation_voltage(synthetic, 1.0, density_at(vgs))
    else:
        assert ota.saturation_voltage(synthetic, 1.0, density_at(vgs)) < ota.KNEE_TOP


# ---------------------------------------------------------------------------
# the pair's body voltage
# ---------------------------------------------------------------------------
def test_pair_body_past_the_old_axis_at_ff_cold(sized, tables, tmp_path):
    size = sized["ota"]["size"]
    pair = tables[ota.PAIR, "ff_cold"]
    density = size["tail_ua"] * 1e-6 / (size["pair_fingers"] * WIDTH_UM)
    vcm = sized["target"]["vcm_fraction"] * CORNERS["ff_cold"].vdd
    vgs, vsb = ota.pair_bias(pair, size["pair_l"], density, vcm)
    assert 0.4 < vsb < pair.body[-1]
    assert vgs + vsb == pytest.approx(vcm, abs=1e-4)

    # the same bias in ngspice carries the tool's current within 1 %
    values = ngspice(tmp_path, "pair", [
        "* pair device at its bias", *header("ff_cold"), f"vg g 0 {vcm:.6f}",
        f"vs s 0 {vsb:.6f}", f"vd d 0 {vcm:.6f}", f"xm1 d g s 0 {LVT} W={WIDTH_UM:g} "
        f"L={size['pair_l']:g} nf=1", ".control", "set num_threads=1", "op",
        "print -i(vd)", ".endc", ".end"])
    # within 1 mV of VGS (2.5 % of a weak-inversion current); a VSB held at 0.4 V is 50 % off
    print(f"ff_cold: VSB {vsb:.3f} V, current {values['-i(vd)'] / WIDTH_UM / density - 1:+.2%} "
          f"from the tool's")
    assert values["-i(vd)"] / WIDTH_UM == pytest.approx(density, rel=0.025)
    clamped = pair.at(size["pair_l"], vgs, vcm - 0.4, vsb=0.4)["id"] / WIDTH_UM
    assert abs(clamped / density - 1) > 0.2


def test_body_voltage_past_the_table_raises(tables):
    pair = tables[ota.PAIR, "ff_cold"]
    with pytest.raises(DesignError, match=r"VSB = 0.81 V lies outside the table's 0 to 0.8 V"):
        pair.at(0.5, 0.5, 0.5, vsb=0.81)
    with pytest.raises(DesignError, match=r"VSB = 1\.\d+ V lies outside"):
        ota.pair_bias(pair, 0.5, 0.1e-6, 1.7)


def test_body_axis_reaches_past_the_sizing():
    from draftsizer.gmid import BODY_V
    assert max(BODY_V[ota.PAIR]) >= 0.6


# ---------------------------------------------------------------------------
# headroom at ss_cold with the inputs at the phase's trough and peak
# ---------------------------------------------------------------------------
def operating_points(cell, folder, fraction):
    point = CORNERS[ota.HEADROOM_CORNER]
    vcm = fraction * point.vdd
    peak = 0.125                # the regulated 250 mVpp
    found = {}
    for level, gate in (("trough", vcm - peak), ("peak", vcm + peak)):
        if cell == "ota":
            instance = ["vout out 0 {gate:.6f}".format(gate=gate),
                        "xdut in in out ibias vdd 0 mso3_ota"]
            tail, pair = ("xm5_1", "s1", "0"), ("xm1_1", "d1", "s1")
        else:
            instance = [f"vcm cm 0 {vcm:.6f}", "rl w cm 100k", "xdut in in cm w ibias vdd 0 mso3_buf"]
            tail, pair = ("xm5a_1", "s1a", "0"), ("xm1a_1", "xa", "s1a")
        lines = [f"* {cell} at its {level}", *header(ota.HEADROOM_CORNER),
                 f".include {ROOT / 'cells' / ('mso3_ota' if cell == 'ota' else 'mso3_buf')}.spice",
                 f"vdd vdd 0 {point.vdd:g}", f"vin in 0 {gate:.6f}", "iref vdd ibias 1u", *instance,
                 ".control", "set num_threads=1", "op"]
        for name, (device, drain, source), model in (("tail", tail, NFET), ("pair", pair, LVT)):
            source_node = "0" if source == "0" else f"v(xdut.{source})"
            lines += [f"let {name}_vds = v(xdut.{drain}) - {source_node}",
                      f"let {name}_vdsat = @m.xdut.{device}.m{model}[vdsat]",
                      f"echo {name}_vds = $&{name}_vds", f"echo {name}_vdsat = $&{name}_vdsat"]
        lines += [".endc", ".end"]
        values = ngspice(folder, f"{cell}_{level}", lines)
        found["tail"] = (values["tail_vds"], values["tail_vdsat"]) if level == "trough" else found["tail"]
        if level == "peak":
            found["pair"] = (values["pair_vds"], values["pair_vdsat"])
    return found


def tool_saturation(sized, tables, cell, part):
    from draftsizer.cells.buffer import TAIL_LENGTH
    size = sized[cell]["size"]
    tail = size["tail_ua"] * 1e-6
    if part == "tail":
        length = size["tail_l"] if cell == "ota" else TAIL_LENGTH
        return ota.saturation_voltage(tables[ota.TAIL, ota.HEADROOM_CORNER], length,
                                      tail / (size["tail_fingers"] * WIDTH_UM))
    return ota.saturation_voltage(tables[ota.PAIR, ota.HEADROOM_CORNER], size["pair_l"],
                                  tail / (size["pair_fingers"] * WIDTH_UM))


@pytest.fixture(scope="module")
def headroom(sized, tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("headroom")
    rows = []
    for cell, record in (("ota", "ota"), ("buf", "buffer")):
        simulated = operating_points(cell, folder, sized["target"]["vcm_fraction"])
        headroom = sized[record]["corners"][ota.HEADROOM_CORNER]["headroom_mv"]
        for part in ("tail", "pair"):
            margin = headroom["regulated"][part] / 1000
            vds, vdsat = simulated[part]
            rows.append((f"{record} {part}", headroom["regulated_vdsat"][part] / 1000,
                         margin + tool_saturation(sized, tables, record, part), vds, vdsat))
    return rows


def test_tool_vds_against_the_operating_point(headroom):
    for name, margin, tool_vds, vds, vdsat in headroom:
        print(f"{name}: VDS tool {tool_vds * 1000:.0f} mV ngspice {vds * 1000:.0f} mV; "
              f"VDS - VDSAT tool {margin * 1000:.0f} mV ngspice {(vds - vdsat) * 1000:.0f} mV")
        assert tool_vds == pytest.approx(vds, abs=VOLTAGE_AIM), name


def test_margins_against_vds_less_vdsat(headroom):
    for name, margin, _, vds, vdsat in headroom:
        assert margin == pytest.approx(vds - vdsat, abs=VOLTAGE_AIM), name


def test_binding_test_is_the_stricter(headroom, sized):
    # the current-based saturation test sits above the model's VDSAT in weak inversion
    for record in ("ota", "buffer"):
        headroom = sized[record]["corners"][ota.HEADROOM_CORNER]["headroom_mv"]
        for peak in ("regulated", "startup"):
            for part, margin in headroom[peak].items():
                assert margin <= headroom[f"{peak}_vdsat"][part], (record, peak, part)


# ---------------------------------------------------------------------------
# mirror pole and input capacitance against an AC run of the OTA
# ---------------------------------------------------------------------------
def probed_ota(folder):
    """The OTA schematic with zero-volt probes in the drains of m1 and m4, and the drawn
    cell's wiring at d1 that the size step's model counts."""
    from draftsizer.design import load_wiring
    from draftsizer.spice import wired
    d1 = load_wiring(ROOT / "designs" / "mso3_wiring.toml").ota_inner["d1"]
    text = wired((ROOT / "cells" / "mso3_ota.spice").read_text(), {"d1": d1})
    text = re.sub(r"^(xm4_\d+) out ", r"\1 probe4 ", text, flags=re.M)
    text = re.sub(r"^(xm1_\d+) d1 ", r"\1 probe1 ", text, flags=re.M)
    text = text.replace(".ends mso3_ota", "vprobe4 probe4 out 0\nvprobe1 d1 probe1 0\n.ends mso3_ota")
    path = folder / "mso3_ota_probed.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_mirror_pole_and_input_capacitance(sized, corner, tmp_path):
    point = CORNERS[corner]
    frequencies = (1e3, 1e6, 10e6)
    lines = [f"* mso3_ota small-signal figures at {corner}", *header(corner),
             f".include {probed_ota(tmp_path)}", f"vdd vdd 0 {point.vdd:g}",
             f"vcm cm 0 {sized['target']['vcm_fraction'] * point.vdd:g}", "vinp inp cm dc 0 ac 1",
             "vinn inn cm dc 0",
             "vout out cm dc 0", "iref vdd ibias 1u", "xota inp inn out ibias vdd 0 mso3_ota",
             ".control", "set num_threads=1"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let ratio{index} = i(v.xota.vprobe4) / i(v.xota.vprobe1)",
                  f"let rr{index} = real(ratio{index})", f"let ri{index} = imag(ratio{index})",
                  f"let cin{index} = -imag(i(vinp)) / (2 * pi * {frequency:g})",
                  f"echo rr{index} = $&rr{index}", f"echo ri{index} = $&ri{index}",
                  f"echo cin{index} = $&cin{index}"]
    lines += [".endc", ".end"]
    values = ngspice(tmp_path, "ota_ac", lines)

    # the mirror's gain falls as 1 / (1 + j f / fp)
    slow = complex(values["rr0"], values["ri0"])
    fast = complex(values["rr2"], values["ri2"])
    pole = (1j * frequencies[2] / (slow / fast - 1)).real
    # the model's own figures, which the size step's search reads
    tool = sized["ota"]["corners"][corner]["model"]
    print(f"{corner}: mirror pole tool {tool['f_mirror_mhz']:.1f} MHz ngspice {pole / 1e6:.1f} MHz; "
          f"input capacitance tool {tool['cin_ff']:.1f} fF ngspice {values['cin1'] * 1e15:.1f} fF")
    assert tool["f_mirror_mhz"] * 1e6 == pytest.approx(pole, rel=FIGURE_AIM)
    assert tool["cin_ff"] * 1e-15 == pytest.approx(values["cin1"], rel=FIGURE_AIM)

