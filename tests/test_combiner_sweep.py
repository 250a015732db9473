# Combiner sweep tests

import csv
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAKE = Path(__file__).resolve().parent / "cases" / "fake_sweep_model.py"
CAPBANK = Path(__file__).resolve().parent / "cases" / "capbank_2pf.sch"
sys.path.insert(0, str(ROOT / "model"))

specification = importlib.util.spec_from_file_location("combiner_sweep_script", ROOT / "model" / "combiner_sweep.py")
sweep = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sweep)

PARAMS = """# txpa_model parameters, from a test
c_unit_f = 2.09e-12
c_plate_f = 2.80e-13
c_top_f = 5.96e-14
l_primary_h = 3.8e-09
l_secondary_h = 6.2e-09
c_tune_f = 1.64e-12
k_coupling = 0.7
q_coil = 15
r_up_ohm = 11.4
r_down_ohm = 10.7
e_driver_j = 1.9e-12
"""

LOG = """characterise: corner tt, vdd 1.8 V
error_db = 0.0862
model_pout_dbm = 16.2772
transistor_pout_dbm = 16.3634
model_pdc_mw = 95.9033
transistor_pdc_mw = 101.5630
model_eff_pct = 44.2473
transistor_eff_pct = 42.6196
c_driver_f = 1.4e-13
"""


def fake(style):
    return f"{sys.executable} {FAKE} {style}"


def params_files(folder, text=PARAMS, corners=sweep.CORNERS, log=LOG):
    entries = []
    for corner in corners:
        path = folder / corner / "model.params"
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        if log is not None:
            (path.parent / "command.log").write_text(log)
        entries += ["--params", f"{corner}={path}"]
    return entries


def arguments(folder, style="closed", params=None, capbank=CAPBANK):
    return ["--model", fake(style), *(params if params is not None else params_files(folder)),
            "--capbank", str(capbank), "--work", str(folder / "work"), "--jobs", "2",
            "--csv", str(folder / "sweep.csv"), "--run", "a test"]


@pytest.fixture
def small_grid(monkeypatch):
    # Two candidates keep the test short
    points = [sweep.candidate(**sweep.TODAY), sweep.designed(1.1, 18.0)]
    monkeypatch.setattr(sweep, "grid", lambda: points)
    monkeypatch.setattr(sweep, "CHOSEN", points[1]["name"])
    monkeypatch.setattr(sweep, "STAGE_CANDIDATE", points[1]["name"])
    return points


# Combiner arithmetic

def test_today_reflects_25_ohm():
    today = sweep.candidate(**sweep.TODAY)
    assert today["load_ohm"] == pytest.approx(25.4, abs=0.1)
    assert today["lp_ratio"] == pytest.approx(1.005, abs=0.002)
    assert today["tune_ratio"] == pytest.approx(1.008, abs=0.002)


@pytest.mark.parametrize("unit_pf, load_ohm", [(2.0, 25.0), (1.1, 18.0), (0.8, 12.0)])
def test_designed_candidate_is_resonant_and_tuned(unit_pf, load_ohm):
    point = sweep.designed(unit_pf, load_ohm)
    assert point["load_ohm"] == pytest.approx(load_ohm, rel=0.01)
    assert point["lp_ratio"] == pytest.approx(1.0, abs=0.002)
    assert point["tune_ratio"] == pytest.approx(1.0, abs=0.002)


def test_every_candidate_has_its_named_load_and_detuning():
    for point in sweep.grid()[1:]:
        fields = {name: float(value) for name, value in re.findall(r"([a-z]+)([\d.]+)", point["name"])}
        assert point["load_ohm"] == pytest.approx(fields["r"], rel=0.01)
        assert point["lp_ratio"] == pytest.approx(fields.get("lp", 1.0), abs=0.003)
        assert point["tune_ratio"] == pytest.approx(fields.get("ct", 1.0), abs=0.003)


def test_grid_names_are_unique():
    names = [point["name"] for point in sweep.grid()]
    assert len(names) == len(set(names))


# Codes

def test_every_composition_once():
    codes = sweep.compositions()
    assert len(codes) == 35
    assert len({tuple(sorted(code)) for code in codes}) == 35
    assert {"FFFF", "GGGG", "TTTT", "0000", "FFTT"} <= set(codes)


@pytest.mark.parametrize("code, share", [("FFFF", 1.0), ("GGGG", 2.0 / 3.0), ("TTTT", 1.0 / 3.0), ("FGT0", 0.5)])
def test_code_amplitude(code, share):
    assert sweep.amplitude(code) == pytest.approx(share)


# Parameter files

def test_scaled_params_move_only_the_mim_share(tmp_path):
    params, c_driver = sweep.read_params(params_files(tmp_path)[1].split("=")[1])
    assert c_driver == pytest.approx(1.4e-13)
    point = sweep.candidate("half", 1.0, 7.6, 2.0, 5.0)
    result = sweep.scaled(params, point, 2.0e-12)
    assert result["c_unit_f"] == pytest.approx(1.045e-12)
    assert params["c_plate_f"] - result["c_plate_f"] == pytest.approx(8.2e-15, abs=0.2e-15)
    assert result["c_top_f"] == params["c_top_f"]
    assert result["l_primary_h"] == pytest.approx(7.6e-9)
    assert result["q_coil"] == 12.0 and result["k_coupling"] == 0.8
    assert result["r_up_ohm"] == params["r_up_ohm"]


def test_wider_stage_moves_the_switch_and_the_driver(tmp_path):
    params, c_driver = sweep.read_params(params_files(tmp_path)[1].split("=")[1])
    point = sweep.candidate(**sweep.TODAY)
    result = sweep.scaled(params, point, 2.0e-12, stage=1.5, c_driver=c_driver)
    assert result["r_up_ohm"] == pytest.approx(11.4 / 1.5)
    assert result["r_down_ohm"] == pytest.approx(10.7 / 1.5)
    assert result["e_driver_j"] == pytest.approx(1.9e-12 * 1.5)
    assert result["c_plate_f"] - params["c_plate_f"] == pytest.approx(0.7e-13)


def test_scaled_params_start_from_the_drawn_unit(tmp_path):
    params, _ = sweep.read_params(params_files(tmp_path)[1].split("=")[1])
    point = sweep.candidate(**sweep.TODAY)
    result = sweep.scaled(params, point, 1.45e-12)
    assert result["c_unit_f"] == pytest.approx(2.09e-12 * 2.0 / 1.45)
    assert result["c_plate_f"] - params["c_plate_f"] == pytest.approx(
        sweep.bottom_plate_f(2.0e-12) - sweep.bottom_plate_f(1.45e-12))


def test_drawn_unit_from_the_bank_schematic():
    assert sweep.drawn_unit_f(CAPBANK) == pytest.approx(2.0e-12)
    assert sweep.drawn_unit_f(ROOT / "design" / "txpa_capbank.sch") == pytest.approx(2.0e-12 * (17.91 / 22.21) ** 2)


@pytest.mark.parametrize("edit", [lambda text: text.replace("W=22.21 L=22.21", "W=22.21 L=20", 1),
                                  lambda text: text.replace("W=22.21 L=22.21", "W=20 L=20", 1),
                                  lambda text: "\n".join(text.splitlines()[:-1]),
                                  lambda text: ""])
def test_unequal_or_missing_halves_fail(edit, tmp_path, small_grid):
    capbank = tmp_path / "bank.sch"
    capbank.write_text(edit(CAPBANK.read_text()))
    assert sweep.main(arguments(tmp_path, capbank=capbank)) == 1
    assert not (tmp_path / "sweep.csv").exists()


def test_absent_bank_schematic_fails(tmp_path, small_grid):
    assert sweep.main(arguments(tmp_path, capbank=tmp_path / "absent.sch")) == 1


# Record

def test_sweep_record(tmp_path, small_grid):
    assert sweep.main(arguments(tmp_path)) == 0
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by model/combiner_sweep.py (make combiner-sweep) from the parameter"
                               " files of a test")
    assert "identical" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == len(small_grid) * 3 * 4 + 2 * 3 * 35 + 2 * 3 * 2 * 3 + 2 * 3 * 3
    sweep_rows = [row for row in rows if row["stage"] == "sweep"]
    assert {row["code"] for row in sweep_rows} == set(sweep.SWEEP_CODES)
    codes_rows = [row for row in rows if row["stage"] == "codes"]
    assert {row["candidate"] for row in codes_rows} == {"today", small_grid[1]["name"]}
    for row in rows:
        if row["code"] == "FFFF":
            assert float(row["backoff_db"]) == 0.0
        if row["code"] == "0000":
            assert row["backoff_db"] == ""

    # The MIM's low and high corners move only the unit
    low = sweep.fault_shift.read_params(tmp_path / "work" / "ss_hot_today_mim_low.params")
    high = sweep.fault_shift.read_params(tmp_path / "work" / "ss_hot_today_mim_high.params")
    assert low["c_unit_f"] == pytest.approx(2.09e-12 * 0.89)
    assert high["c_unit_f"] == pytest.approx(2.09e-12 * 1.115)
    assert low["c_plate_f"] == high["c_plate_f"] and low["r_up_ohm"] == high["r_up_ohm"]
    assert {row["variant"] for row in rows if row["stage"] == "check"} == {"mim_low", "mim_high", "stage"}

    # The largest of the three primaries stands for them
    peak = next(row for row in rows if row["code"] == "FFFF")
    assert float(peak["primary_rms_ma"]) == pytest.approx(22.0)


def test_no_choice_runs_today_alone(tmp_path, small_grid, monkeypatch):
    monkeypatch.setattr(sweep, "CHOSEN", None)
    assert sweep.main(arguments(tmp_path)) == 0
    rows = list(csv.DictReader((tmp_path / "sweep.csv").read_text().splitlines()[1:]))
    assert {row["candidate"] for row in rows if row["stage"] == "codes"} == {"today"}


def test_choice_outside_the_grid_fails(tmp_path, small_grid, monkeypatch):
    monkeypatch.setattr(sweep, "CHOSEN", "u3_r40")
    assert sweep.main(arguments(tmp_path)) == 1
    assert not (tmp_path / "sweep.csv").exists()


def test_missing_corner_fails(tmp_path, small_grid):
    params = params_files(tmp_path, corners=["tt", "ss_hot"])
    assert sweep.main(arguments(tmp_path, params=params)) == 1
    assert not (tmp_path / "sweep.csv").exists()


def test_missing_params_file_fails(tmp_path, small_grid):
    params = params_files(tmp_path)
    params[-1] = f"ss_cold={tmp_path / 'absent.params'}"
    assert sweep.main(arguments(tmp_path, params=params)) == 1
    assert not (tmp_path / "sweep.csv").exists()


@pytest.mark.parametrize("log", [None, LOG.replace("c_driver_f = 1.4e-13\n", ""), LOG.replace("1.4e-13", "1.4e-13F"),
                                 LOG.replace("error_db = 0.0862\n", "")])
def test_missing_or_garbled_bench_log_fails(log, tmp_path, small_grid):
    params = params_files(tmp_path, log=log)
    assert sweep.main(arguments(tmp_path, params=params)) == 1
    assert not (tmp_path / "sweep.csv").exists()


@pytest.mark.parametrize("text", [PARAMS.replace("c_unit_f = 2.09e-12", "c_unit_f 2.09e-12"),
                                  PARAMS.replace("2.80e-13", "2.80e-13 F"),
                                  PARAMS.replace("c_unit_f = 2.09e-12\n", ""),
                                  PARAMS.replace("e_driver_j = 1.9e-12\n", ""),
                                  "# nothing\n"])
def test_garbled_params_fail(text, tmp_path, small_grid):
    params = params_files(tmp_path, text=text)
    assert sweep.main(arguments(tmp_path, params=params)) == 1
    assert not (tmp_path / "sweep.csv").exists()


@pytest.mark.parametrize("entry", ["tt", "=file", "tt="])
def test_bad_params_entry_fails(entry, tmp_path, small_grid):
    assert sweep.main(arguments(tmp_path, params=["--params", entry])) == 1


@pytest.mark.parametrize("style", ["garbled", "crash", "missing"])
def test_bad_run_fails(style, tmp_path, small_grid):
    assert sweep.main(arguments(tmp_path, style=style)) == 1
    assert not (tmp_path / "sweep.csv").exists()
