# Model record tests

import csv
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAKE = Path(__file__).resolve().parent / "cases" / "fake_model.py"
sys.path.insert(0, str(ROOT / "model"))


def load(name):
    specification = importlib.util.spec_from_file_location(f"{name}_script", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


backoff = load("backoff")
spur_map = load("spur_map")


def fake(style):
    return f"{sys.executable} {FAKE} {style}"


def read(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


# Back-off

def test_every_code_once():
    assert len(backoff.CODES) == 81 == len(set(backoff.CODES))


@pytest.mark.parametrize("code, share, ideal", [
    ("FFFF", 1.0, 0.0), ("TTTT", 1.0 / 3.0, -9.54), ("FFTT", 2.0 / 3.0, -3.52), ("TTFF", 2.0 / 3.0, -3.52),
    ("F000", 0.25, -12.04), ("000T", 1.0 / 12.0, -21.58)])
def test_code_amplitude(code, share, ideal):
    assert backoff.amplitude(code) == pytest.approx(share)
    assert backoff.ideal_db(code) == pytest.approx(ideal, abs=0.01)


def test_off_code_has_no_level():
    assert backoff.ideal_db("0000") is None


def test_backoff_record(tmp_path, monkeypatch):
    # Run three codes to keep the test short; test_every_code_once covers the list
    monkeypatch.setattr(backoff, "CODES", ["FFFF", "FFTT", "0000"])
    params = tmp_path / "tt.params"
    params.write_text("")
    output = tmp_path / "backoff.csv"
    assert backoff.main(["--model", fake("closed"), "--params", f"tt={params}", "--csv", str(output),
                         "--run", "a test"]) == 0
    header, rows = read(output)
    assert header.startswith("# written by model/backoff.py from a test")
    assert len(rows) == 3
    by_code = {row["code"]: row for row in rows}
    assert float(by_code["FFFF"]["backoff_db"]) == pytest.approx(0.0, abs=1e-4)
    assert float(by_code["FFTT"]["backoff_db"]) == pytest.approx(-3.52, abs=0.01)
    assert by_code["0000"]["backoff_db"] == ""


@pytest.mark.parametrize("entry", ["tt", "=file", "tt="])
def test_bad_params_entry_fails(entry, tmp_path):
    assert backoff.main(["--model", fake("closed"), "--params", entry, "--csv", str(tmp_path / "x.csv"),
                         "--run", "a test"]) == 1


@pytest.mark.parametrize("style", ["garbled", "crash", "missing"])
def test_backoff_fails_on_a_bad_run(style, tmp_path):
    output = tmp_path / "backoff.csv"
    assert backoff.main(["--model", fake(style), "--params", "tt=none", "--csv", str(output),
                         "--run", "a test"]) == 1
    assert not output.exists()


# Spur map

def test_spur_map_grid_spans_minus_60_to_minus_20():
    points = spur_map.grid()
    for kind in ("amplitude", "phase"):
        levels = [point["closed_dbc"] for point in points if point["kind"] == kind]
        assert min(levels) == pytest.approx(-60.0, abs=0.01)
        assert max(levels) == pytest.approx(-20.0, abs=0.01)


def test_spur_map_record(tmp_path, monkeypatch):
    monkeypatch.setattr(spur_map, "LEVELS_DBC", [-60.0, -40.0, -20.0])
    output = tmp_path / "spur_map.csv"
    assert spur_map.main(["--model", fake("closed"), "--params", "none", "--csv", str(output),
                          "--run", "a test"]) == 0
    header, rows = read(output)
    assert "eqs. (14) and (19)" in header
    assert len(rows) == 2 * len(spur_map.LEVELS_DBC)
    for row in rows:
        assert float(row["src_fc3_dbc"]) == pytest.approx(float(row["closed_dbc"]), abs=1e-3)


@pytest.mark.parametrize("style", ["garbled", "nan", "crash"])
def test_spur_map_fails_on_a_bad_run(style, tmp_path):
    output = tmp_path / "spur_map.csv"
    assert spur_map.main(["--model", fake(style), "--params", "none", "--csv", str(output),
                          "--run", "a test"]) == 1
    assert not output.exists()


# Fault shift

fault_shift = load("fault_shift")


def params_file(path, dead_rise):
    path.write_text(f"# from a test\nr_up_ohm = 12.5\ndead_rise_s = {dead_rise}\n")
    return str(path)


def test_fault_shift_record(tmp_path):
    clean = params_file(tmp_path / "clean.params", 2.79e-11)
    faulted = params_file(tmp_path / "faulted.params", -5.7e-11)
    output = tmp_path / "shift.csv"
    assert fault_shift.main(["--model", fake("closed"), "--clean", clean, "--faulted", faulted,
                             "--csv", str(output), "--run", "a test"]) == 0
    header, rows = read(output)
    assert header.startswith("# written by model/fault_shift.py from a test")
    by_item = {row["item"]: row for row in rows}
    assert float(by_item["parameter dead_rise_s"]["change"]) == pytest.approx(-8.49e-11)
    assert float(by_item["parameter r_up_ohm"]["change"]) == 0.0
    assert len(rows) == 2 + len(fault_shift.CODES) * len(fault_shift.FIGURES)


def test_fault_that_moves_nothing_fails(tmp_path):
    clean = params_file(tmp_path / "clean.params", 2.79e-11)
    assert fault_shift.main(["--model", fake("closed"), "--clean", clean, "--faulted", clean,
                             "--csv", str(tmp_path / "shift.csv"), "--run", "a test"]) == 1


@pytest.mark.parametrize("text", ["r_up_ohm = 12.5\ndead_rise_s 1e-11\n", "r_up_ohm = twelve\n", "r_up_ohm = nan\n",
                                  "# nothing\n"])
def test_garbled_params_fail(text, tmp_path):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(fault_shift.sfdr.Failure):
        fault_shift.read_params(path)


def test_params_naming_different_parameters_fail(tmp_path):
    clean = params_file(tmp_path / "clean.params", 2.79e-11)
    other = tmp_path / "other.params"
    other.write_text("r_up_ohm = 12.5\n")
    assert fault_shift.main(["--model", fake("closed"), "--clean", clean, "--faulted", str(other),
                             "--csv", str(tmp_path / "shift.csv"), "--run", "a test"]) == 1


# Agreement

agreement = load("agreement")

BENCH_LOG = """characterise: corner {corner}, vdd 1.8 V
characterise: simulating array_ac
error_db = {error}
model_pout_dbm = {model}
transistor_pout_dbm = {transistor}
model_pdc_mw = 103.88
transistor_pdc_mw = 96.768
model_eff_pct = 44.062
transistor_eff_pct = 44.587
dead_rise_s = 2.7928e-11
"""


def bench_logs(folder, values):
    for corner, (model, transistor) in values.items():
        path = folder / "spec" / "model" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(BENCH_LOG.format(corner=corner, error=abs(model - transistor), model=model,
                                         transistor=transistor))
    return folder


def test_agreement_record(tmp_path):
    runs = bench_logs(tmp_path / "runs", {"tt": (16.606, 16.349), "ss_hot": (15.1, 15.4)})
    output = tmp_path / "agreement.csv"
    assert agreement.main(["--corner", f"tt={runs}", "--corner", f"ss_hot={runs}", "--view", "extracted txpa_array",
                           "--csv", str(output), "--run", "a test"]) == 0
    header, rows = read(output)
    assert header.startswith("# written by model/agreement.py from a test")
    by_item = {(row["corner"], row["item"]): row for row in rows}
    assert float(by_item[("tt", "pout_dbm")]["difference"]) == pytest.approx(0.257)
    assert float(by_item[("ss_hot", "pout_dbm")]["difference"]) == pytest.approx(-0.3)
    assert float(by_item[("ss_hot", "parameter dead_rise_s")]["model"]) == pytest.approx(2.7928e-11)


@pytest.mark.parametrize("entry", ["tt", "=folder", "tt="])
def test_agreement_fails_on_a_bad_corner_entry(entry, tmp_path):
    assert agreement.main(["--corner", entry, "--view", "x", "--csv", str(tmp_path / "a.csv"), "--run", "a"]) == 1


def test_agreement_fails_on_a_missing_corner(tmp_path):
    runs = bench_logs(tmp_path / "runs", {"tt": (16.606, 16.349)})
    assert agreement.main(["--corner", f"tt={runs}", "--corner", f"ff_hot={runs}", "--view", "x",
                           "--csv", str(tmp_path / "a.csv"), "--run", "a test"]) == 1


@pytest.mark.parametrize("edit", [("model_pout_dbm = 16.606", "model_pout_dbm = 16.6O6"),
                                  ("transistor_pout_dbm = 16.349\n", ""),
                                  ("error_db = 0.257", "error_db = nan")])
def test_agreement_fails_on_a_garbled_log(edit, tmp_path):
    runs = bench_logs(tmp_path / "runs", {"tt": (16.606, 16.349)})
    path = runs / "spec" / "model" / "tt" / "command.log"
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(*edit))
    with pytest.raises(agreement.Failure):
        agreement.read_log(path)


def test_fault_shift_takes_the_bench_figures(tmp_path):
    clean = params_file(tmp_path / "clean.params", 2.79e-11)
    faulted = params_file(tmp_path / "faulted.params", -5.7e-11)
    runs = bench_logs(tmp_path / "clean", {"tt": (16.606, 16.349)})
    other = bench_logs(tmp_path / "faulted", {"tt": (16.2, 16.0)})
    logs = [str(folder / "spec" / "model" / "tt" / "command.log") for folder in (runs, other)]
    output = tmp_path / "shift.csv"
    assert fault_shift.main(["--model", fake("closed"), "--clean", clean, "--faulted", faulted, "--logs", *logs,
                             "--csv", str(output), "--run", "a test"]) == 0
    by_item = {row["item"]: row for row in read(output)[1]}
    assert float(by_item["bench transistor_pout_dbm"]["change"]) == pytest.approx(-0.349)
