# ---------------------------------------------------------------------------
# test_reference.py: the buffers and the ring at mso3_bias's own reference
# current of each corner
# ---------------------------------------------------------------------------
import json
import math
from types import SimpleNamespace

import pytest

from conftest import ROOT
from draftsizer import sizing
from draftsizer.corners import CORNERS

SIZED = ROOT / "build" / "mso3" / "design.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(SIZED.read_text())


@pytest.mark.parametrize("name", list(CORNERS))
def test_buffer_at_the_reference_current_by_hand(record, name):
    # The buffer's tails follow the reference. Its bandwidth moves with gm,
    # which grows as the current to a power between 0.5 and 1, beside fixed
    # capacitances: from the design's 1 uA to the reference's own current it
    # moves the same way and by no more than the current's ratio.
    own = record["at_reference"][name]
    current = record["bias"]["reference"]["currents_ua"][name]
    assert own["reference_ua"] == pytest.approx(current, rel=1e-5)
    ratio = current / record["bias"]["ref_ua"]
    bandwidth = own["buffer"]["f_buffer_mhz"] / record["buffer"]["corners"][name]["f_buffer_mhz"]
    assert min(ratio, 1.0) - 1e-3 <= bandwidth <= max(ratio, 1.0) + 1e-3
    if abs(ratio - 1) > 0.02:
        assert (bandwidth - 1) * (ratio - 1) > 0


def predictions(threshold):
    return {name: SimpleNamespace(threshold=threshold, frequency=1e6) for name in CORNERS}


@pytest.mark.parametrize("threshold, short", [(0.8001, False), (0.7999, True), (1.1499, False),
                                              (1.1501, True), (math.nan, True)])
def test_reference_report_names_a_threshold_outside_its_window(threshold, short):
    design = predictions(0.81)
    own = predictions(0.81)
    own["ff_cold"] = SimpleNamespace(threshold=threshold, frequency=1e6)
    lines = sizing.reference_report({"predictions": design}, own,
                                    {name: 0.9 for name in CORNERS})
    found = [line for line in lines if line.startswith("threshold: shortfall")]
    assert found == ([f"threshold: shortfall (reference's own current) {threshold:.4f} at ff_cold"]
                     if short else [])
