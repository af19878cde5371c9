# ---------------------------------------------------------------------------
# test_segments.py: strings drawn as few long res_xhigh_po units
# ---------------------------------------------------------------------------
import pytest

from draftsizer import DesignError
from draftsizer.corners import header
from draftsizer.kit import get_kit
from draftsizer.spice import printed, run_text

KIT = get_kit("sky130A")


@pytest.mark.parametrize("units, length", [(2, 20.0), (33, 20.0), (37, 40.0), (11, 20.0)])
def test_segments_keep_the_value_within_a_thousandth(units, length):
    value = units * KIT.xpoly_ohm(0.69, length)
    count, unit = KIT.xpoly_segments(0.69, value, 100.0)
    assert unit <= 100.0 and (count == 1 or KIT.xpoly_length(0.69, value / (count - 1)) > 100.0)
    assert count * KIT.xpoly_ohm(0.69, unit) == pytest.approx(value, rel=1e-3)


def test_segment_length_against_the_model_equation():
    # 2000 Ohm a square over 0.634 um, and two heads of 188.2 / 2.044 Ohm: 60 um
    # is 2 x 92.07 + 2000 x 59.9408 / 0.634 = 189273 Ohm
    assert KIT.xpoly_ohm(0.69, 60.0) == pytest.approx(189273, rel=1e-4)
    assert KIT.xpoly_length(0.69, 189273) == pytest.approx(60.0, abs=1e-3)
    assert KIT.xpoly_segments(0.69, 189273, 100.0) == (1, 60.0)
    # two halves of 94636 Ohm are 30.0005 um each, on the 5 nm grid 30 um
    assert KIT.xpoly_segments(0.69, 189273, 59.0) == (2, 30.0)


@pytest.mark.parametrize("ohm, longest", [(0.0, 100.0), (-5.0, 100.0), (float("nan"), 100.0),
                                          (1e5, 0.4), (100.0, 100.0)])
def test_no_segments_refused(ohm, longest):
    with pytest.raises(DesignError):
        KIT.xpoly_segments(0.69, ohm, longest)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_long_units_against_short_ones_in_ngspice(tmp_path, corner):
    """33 units of 20 um, 37 of 40 um and 11 of 20 um against their long units,
    1 V across each string, at the corner's model."""
    cases = [(33, 20.0), (37, 40.0), (11, 20.0)]
    lines = [f"* res_xhigh_po strings, short units against long ones at {corner}", *header(corner)]
    for index, (units, length) in enumerate(cases):
        count, unit = KIT.xpoly_segments(0.69, units * KIT.xpoly_ohm(0.69, length), 100.0)
        for kind, number, size in (("s", units, length), ("l", count, unit)):
            nodes = [f"{kind}{index}_0"] + [f"{kind}{index}_{n}" for n in range(1, number)] + ["0"]
            lines.append(f"v{kind}{index} {kind}{index}_0 0 1")
            lines += [f"x{kind}{index}r{n} {nodes[n]} {nodes[n + 1]} 0 "
                      f"sky130_fd_pr__res_xhigh_po_0p69 l={size:g}" for n in range(number)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo {kind}{index} = $&i(v{kind}{index})" for index in range(len(cases))
              for kind in "sl"]
    lines += ["shell echo done > strings.done", ".endc", ".end"]
    run_text("\n".join(lines) + "\n", "strings.sp", tmp_path, "strings.done")
    values = printed(tmp_path)
    for index in range(len(cases)):
        assert values[f"l{index}"] == pytest.approx(values[f"s{index}"], rel=0.01), cases[index]


def test_agc_strings_drawn_as_their_segments(built, sized):
    text = (built / "mso3_agc.spice").read_text()
    segments = sized["agc"]["string"]["segments"]
    for prefix, name in (("xrsp", "preset"), ("xrsa", "above"), ("xrst", "top"),
                         ("xrsb", "below"), ("xrsv", "bottom")):
        lines = [line for line in text.splitlines() if line.startswith(prefix)]
        assert len(lines) == segments[name]["count"], name
        assert {line.split()[-1] for line in lines} == {f"l={segments[name]['length_um']:g}"}
    zero = [line for line in text.splitlines() if line.startswith("xrz")]
    assert len(zero) == sized["agc"]["integrator"]["zero_segments"]["count"]


def test_string_taps_keep_their_ratio(sized):
    # each stretch's value over its unit count is one 20 um unit, so the taps of
    # the offset string keep the ratios that the size step chose within 1 %
    string = sized["agc"]["string"]
    units = dict(preset=string["preset_units"],
                 above=string["above_units"] - string["preset_units"],
                 top=string["top_units"] - string["above_units"], below=string["below_units"],
                 bottom=string["bottom_units"] - string["below_units"])
    for name, segment in string["segments"].items():
        value = segment["count"] * KIT.xpoly_ohm(string["width_um"], segment["length_um"])
        assert value == pytest.approx(units[name] * string["unit_ohm"], rel=0.01), name


def test_block_instance_counts():
    from draftsizer.netlist import instance_counts
    texts = [".subckt leaf a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 W=1 L=1\n"
             "xr1 a b a sky130_fd_pr__res_xhigh_po_0p69 l=20\nxc1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends",
             ".subckt mso3 a b\nxl1 a b leaf\nxl2 a b leaf\n"
             "xr9 a b b sky130_fd_pr__res_generic_nd w=0.5 l=30\n.ends"]
    assert instance_counts(texts, "mso3") == dict(mos=2, xhigh_po=2, resistor=1, mim=2)
    with pytest.raises(DesignError, match="no subcircuit"):
        instance_counts(texts, "mso5")
