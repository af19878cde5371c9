# ---------------------------------------------------------------------------
# test_clipped.py: the clipped-mode start's end swing
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from draftsizer import DesignError, clipped


def wave(path, swings, stop=40e-6, step=10e-9):
    time = numpy.arange(0, stop, step)
    rows = [" ".join(clipped.HEADER)]
    for t in time:
        values = [1.0 + 0.5 * swing * math.sin(2 * math.pi * 1e6 * t + phase)
                  for swing, phase in zip(swings, (0, 2.1, 4.2))]
        rows.append(" ".join(f"{t:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("swings", [(0.25, 0.6, 0.3), (0.6, 0.3, 0.25)])
def test_end_swing_is_the_widest_phase_in_any_place(tmp_path, swings):
    assert clipped.end_swing(wave(tmp_path / "clipped.out", swings)) == pytest.approx(0.6,
                                                                                      rel=1e-3)


@pytest.mark.parametrize("swing, verdict", [(0.299, "0"), (0.301, "1")])
def test_clipped_against_the_headroom_swing(tmp_path, capsys, swing, verdict):
    path = wave(tmp_path / "clipped.out", (swing, 0.1, 0.1))
    assert clipped.main([str(path)]) == 0
    assert f"clipped = {verdict}" in capsys.readouterr().out


def test_run_ending_before_the_window_refused(tmp_path):
    with pytest.raises(DesignError, match="before"):
        clipped.end_swing(wave(tmp_path / "clipped.out", (0.2, 0.2, 0.2), stop=20e-6))


def test_garbled_or_missing_wave_fails(tmp_path):
    path = wave(tmp_path / "clipped.out", (0.2, 0.2, 0.2))
    path.write_text(path.read_text().replace("v(w2)", "v(w9)", 1))
    assert clipped.main([str(path)]) == 1
    assert clipped.main([str(tmp_path / "none.out")]) == 1
