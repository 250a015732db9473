# SFDR closed-form tests

import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAKE = Path(__file__).resolve().parent / "cases" / "fake_model.py"

specification = importlib.util.spec_from_file_location("sfdr_script", ROOT / "model" / "sfdr.py")
sfdr = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sfdr)


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def fake(style):
    return f"{sys.executable} {FAKE} {style}"


# Known answers of Zhang and Chen, Section II.C

def test_one_percent_amplitude_gives_40_db():
    assert sfdr.amplitude_sfdr_db(0.01) == pytest.approx(40.03, abs=0.01)


def test_low_bank_reads_slightly_better():
    assert sfdr.amplitude_sfdr_db(-0.01) == pytest.approx(39.97, abs=0.01)


def test_amplitude_error_twice_as_large_costs_6_db():
    assert sfdr.amplitude_sfdr_db(0.01) - sfdr.amplitude_sfdr_db(0.02) == pytest.approx(6.0, abs=0.05)


def test_0p6_degrees_at_fc3_gives_40_db():
    assert sfdr.phase_sfdr_db(math.radians(0.6)) == pytest.approx(39.6, abs=0.05)


def test_phase_is_taken_at_fc3_not_fc():
    # 1.8 degrees is the paper's figure at Fc; read as an Fc/3 error it gives 9.5 dB less
    assert sfdr.phase_sfdr_db(math.radians(1.8)) == pytest.approx(30.05, abs=0.05)


def test_fc_sum_uses_5_plus_4_cos():
    # Three carriers in phase give 9 in the numerator; 5 + cos(3 dtheta) would give 6, 1.76 dB less
    small = math.radians(0.01)
    assert sfdr.phase_sfdr_db(small) == pytest.approx(10.0 * math.log10(9.0 / (9.0 * small**2)), abs=0.001)


def test_delay_of_5p46_ps_is_0p6_degrees():
    assert math.degrees(sfdr.delay_phase(5.464e-12)) == pytest.approx(0.6, abs=0.001)


def test_zero_error_has_no_sfdr():
    with pytest.raises(ValueError):
        sfdr.amplitude_sfdr_db(0.0)
    with pytest.raises(ValueError):
        sfdr.phase_sfdr_db(0.0)


def test_solved_grid_lands_on_its_levels():
    for point in sfdr.check_grid():
        assert point["closed_dbc"] in [pytest.approx(level, abs=0.01) for level in sfdr.CHECK_LEVELS_DBC]
    assert sfdr.amplitude_for(-40.0, -1.0) < 0.0


# Worst pick

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(order):
    points = [
        {"closed_dbc": -40.0, "src_fc3_dbc": -40.1},
        {"closed_dbc": -30.0, "src_fc3_dbc": -30.7},
        {"closed_dbc": -20.0, "src_fc3_dbc": -19.8},
    ][::order]
    worst, error = sfdr.worst_error(points)
    assert worst["closed_dbc"] == -30.0
    assert error == pytest.approx(0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_counts_either_sign(order):
    points = [{"closed_dbc": -40.0, "src_fc3_dbc": -40.3}, {"closed_dbc": -30.0, "src_fc3_dbc": -29.6}][::order]
    assert sfdr.worst_error(points)[1] == pytest.approx(0.4)


def test_no_points_fail():
    with pytest.raises(sfdr.Failure):
        sfdr.worst_error([])


# Model output

def test_model_figures_are_read():
    text = "txpa_model_run: code TTTT\npout_dbm = 7.0655\nsrc_fc3_dbc = -40.0289\n"
    assert sfdr.parse_figures(text, ["src_fc3_dbc"])["src_fc3_dbc"] == -40.0289


@pytest.mark.parametrize("text", [
    "src_fc3_dbc = -40.02x\n",
    "src_fc3_dbc -40.02\n",
    "src_fc3_dbc = -40.0\nsrc_fc3_dbc = -41.0\n",
    "src_fc3_dbc = inf\n",
    "pout_dbm = 7.0\n",
    "",
])
def test_garbled_model_output_fails(text):
    with pytest.raises(sfdr.Failure):
        sfdr.parse_figures(text, ["src_fc3_dbc"])


def test_closed_form_model_checks_to_zero(capsys, tmp_path):
    assert sfdr.main(["--model", fake("closed")]) == 0
    params = (tmp_path / "sfdr.params").read_text().splitlines()
    assert params[0] == "step_s = 4e-11"
    assert [line.split(" = ")[1] for line in params if line.startswith("ph_rise")] == ["2.95e-10"] * 3
    assert [line.split(" = ")[1] for line in params if line.startswith("ph_fall")] == ["2.922e-10"] * 3
    output = capsys.readouterr().out
    assert len(re.findall(r"^grid ", output, re.M)) == 2 * len(sfdr.CHECK_LEVELS_DBC)
    assert float(re.search(r"^error_db = (\S+)$", output, re.M).group(1)) < 0.001


def test_model_off_at_one_bank_reads_its_offset(capsys):
    assert sfdr.main(["--model", fake("offset")]) == 0
    output = capsys.readouterr().out
    assert float(re.search(r"^error_db = (\S+)$", output, re.M).group(1)) == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("style", ["garbled", "missing", "nan", "stray", "crash"])
def test_bad_model_run_fails(style, capsys):
    assert sfdr.main(["--model", fake(style)]) == 1
    assert "error_db" not in capsys.readouterr().out


def test_missing_model_fails(capsys):
    assert sfdr.main(["--model", "/nonexistent/vvp"]) == 1


def test_model_that_does_not_build_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sfdr.main([]) == 1
