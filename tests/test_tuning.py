# ---------------------------------------------------------------------------
# test_tuning.py: the tuning bench's post script and osc.sp's 5 uA run
# ---------------------------------------------------------------------------
import math

import pytest

from draftsizer import DesignError, tuning
from test_measure import ring


def runs(root, frequencies=(0.8e6, 1.1e6, 1.4e6)):
    """signoff's tree of one corner: tuning.sp's two waveforms and osc.sp's."""
    tuning_folder = root / "spec" / "tuning" / "tt"
    osc_folder = root / "spec" / "osc" / "tt"
    tuning_folder.mkdir(parents=True)
    osc_folder.mkdir(parents=True)
    for path, frequency in zip((tuning_folder / "osc_2p5.out", osc_folder / "osc.out",
                                tuning_folder / "osc_10.out"), frequencies):
        ring(path, frequency=frequency)
    return tuning_folder


def test_span_takes_5_ua_from_the_osc_run_beside_it(tmp_path, capsys):
    folder = runs(tmp_path, frequencies=(0.8e6, 1.25e6, 1.4e6))
    assert tuning.main([str(folder)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "freq_mhz_5 = 1.2500" in printed
    assert "freq_mhz_2p5 = 0.8000" in printed and "freq_mhz_10 = 1.4000" in printed
    assert printed.count("phase_deg_5 = 120.00") == 3
    assert printed[-1] == "bias_span = 4"


def test_missing_osc_run_refused(tmp_path, capsys):
    folder = runs(tmp_path)
    (tmp_path / "spec" / "osc" / "tt" / "osc.out").unlink()
    assert tuning.main([str(folder)]) == 1
    assert "tuning: 5 uA: " in capsys.readouterr().err


def test_garbled_osc_run_refused(tmp_path, capsys):
    folder = runs(tmp_path)
    wave = tmp_path / "spec" / "osc" / "tt" / "osc.out"
    lines = wave.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    assert tuning.main([str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_osc_run_given_on_the_command_line(tmp_path, capsys):
    folder = runs(tmp_path)
    other = tmp_path / "elsewhere.out"
    ring(other, frequency=1.2e6)
    assert tuning.main([str(folder), "--osc", str(other)]) == 0
    assert "freq_mhz_5 = 1.2000" in capsys.readouterr().out


def test_nominal_bias_in_the_folder_refused(tmp_path, capsys):
    assert tuning.main([str(runs(tmp_path)), "--biases", "2.5,5,10"]) == 1
    assert "5 uA is osc.sp's run" in capsys.readouterr().err


def test_osc_beside_follows_signoff_tree(tmp_path):
    assert tuning.osc_beside(tmp_path / "spec" / "tuning" / "ss_hot") == \
        tmp_path / "spec" / "osc" / "ss_hot" / "osc.out"


def test_osc_run_that_ends_early_refused(tmp_path, capsys):
    # an osc.sp waveform cut short, as one still being written would be
    folder = runs(tmp_path)
    ring(tmp_path / "spec" / "osc" / "tt" / "osc.out", frequency=1.1e6, stop=52e-6)
    assert tuning.main([str(folder)]) == 1
    assert "end at other times" in capsys.readouterr().err


@pytest.mark.parametrize("ends", [{2.5: 53e-6, 5.0: 53e-6 + 1.5e-9},
                                  {2.5: 53e-6 + 1.5e-9, 5.0: 53e-6},
                                  {2.5: 53e-6, 5.0: math.nan}])
def test_waveforms_past_a_nanosecond_apart_refused_in_either_order(ends):
    tuning.same_end({2.5: 53e-6, 5.0: 53e-6 + 0.5e-9, 10.0: 53e-6})
    with pytest.raises(DesignError, match="end at other times"):
        tuning.same_end(ends)
