# ==============================================================================
# test_rfsweep.py    known-answer tests of the drive-sweep measurement
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import rfsweep  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "rfsweep.py")
CASES = os.path.join(HERE, "cases")


def rapp_table(gain_db=18.0, vsat=1.2, smooth=2.0, shift_deg=0.0, icc=0.01,
               start=-30.0, stop=-2.0, step=0.5, expand_db=0.0):
    """Steps of a Rapp amplifier into 50 ohm, as the deck writes them."""
    rows = []
    gain = 10 ** (gain_db / 20.0)
    pin = start
    while pin <= stop + 1e-9:
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        linear = gain * emf / 2.0
        amplitude = linear / (1 + (linear / vsat) ** (2 * smooth)) ** (1 / (2 * smooth))
        amplitude *= 10 ** (expand_db * (linear / 0.7079) ** 2 / 20.0)
        phase = math.radians(shift_deg * (linear / vsat) ** 2)
        rows.append([pin, amplitude * math.cos(phase), amplitude * math.sin(phase),
                     emf, 0.0, icc, 1e-6, 1.0, 0.4])
        pin += step
    return rows


def rapp_op1db(gain_db=18.0, vsat=1.2, smooth=2.0):
    """Output 1-dB point of the same curve, solved in closed form."""
    ratio = (10 ** (1 / 20.0)) ** (2 * smooth) - 1
    linear = vsat * ratio ** (1 / (2 * smooth))
    amplitude = linear / 10 ** (1 / 20.0)
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def write(path, rows):
    with open(path, "w") as table:
        table.write("# pavail_dbm out_cos out_sin src_cos src_sin icc_a iddl_a rfout_min_v c1_min_v\n")
        for row in rows:
            table.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def two_tables(tmp_path, first_rows, second_rows):
    first = tmp_path / "first.txt"
    second = tmp_path / "second.txt"
    write(first, first_rows)
    write(second, second_rows)
    return str(first), str(second)


# ---- known answers

def test_small_signal_gain_and_op1db():
    rows, figures = rfsweep.analyse(rapp_table(step=0.25), 1.8, 1.2)
    assert figures["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(rapp_op1db(), abs=0.1)
    assert figures["sweep_ok"] == 1.0


def test_op1db_moves_with_saturation():
    low = rfsweep.analyse(rapp_table(vsat=0.6, step=0.25), 1.8, 1.2)[1]["op1db_dbm"]
    high = rfsweep.analyse(rapp_table(vsat=1.2, step=0.25), 1.8, 1.2)[1]["op1db_dbm"]
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.15)


def test_pae_at_op1db():
    figures = rfsweep.analyse(rapp_table(step=0.25, icc=0.01), 1.8, 0.0)[1]
    op1db = figures["op1db_dbm"]
    ip1db = figures["ip1db_dbm"]
    expected = 100 * (10 ** (op1db / 10) - 10 ** (ip1db / 10)) / 18.0
    assert figures["pae_op1db_pct"] == pytest.approx(expected, rel=1e-3)
    assert 20.0 < figures["pae_op1db_pct"] < 60.0


def test_gain_deviation_sign_both_ways():
    compressing = rfsweep.analyse(rapp_table(vsat=1.0, smooth=1.0, step=0.25), 1.8, 1.2)[1]
    expanding = rfsweep.analyse(rapp_table(vsat=3.0, smooth=4.0, expand_db=0.6, step=0.25), 1.8, 1.2)[1]
    assert compressing["gain_shift_7dbm_db"] < -0.2
    assert expanding["gain_shift_7dbm_db"] == pytest.approx(0.6, abs=0.1)
    assert compressing["gain_dev_7dbm_db"] == pytest.approx(-compressing["gain_shift_7dbm_db"])
    assert expanding["gain_dev_7dbm_db"] == pytest.approx(expanding["gain_shift_7dbm_db"])


def test_am_pm_follows_output_phase():
    figures = rfsweep.analyse(rapp_table(shift_deg=4.0, step=0.25), 1.8, 1.2)[1]
    assert 1.0 < figures["ampm_max_deg"] < 5.0
    flat = rfsweep.analyse(rapp_table(shift_deg=0.0, step=0.25), 1.8, 1.2)[1]
    assert flat["ampm_max_deg"] == pytest.approx(0.0, abs=1e-6)


def test_output_that_never_reaches_7_dbm_fails():
    figures = rfsweep.analyse(rapp_table(vsat=0.4, step=0.25), 1.8, 1.2)[1]
    assert figures["gain_dev_7dbm_db"] == rfsweep.FAIL_HIGH
    assert figures["op1db_dbm"] < 7.0


# ---- bad input must fail

def run_script(*arguments, supplies=True):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    if supplies:
        environment.update(SIGNOFF_VDD="1.8", SIGNOFF_VDDL="1.2")
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment)


def test_missing_table_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no step table" in result.stderr


def test_garbled_table_fails():
    result = run_script(os.path.join(CASES, "steps_garbled.txt"))
    assert result.returncode != 0
    assert "unparsed" in result.stderr


def test_short_row_fails():
    result = run_script(os.path.join(CASES, "steps_short_row.txt"))
    assert result.returncode != 0
    assert "fields" in result.stderr


def test_sweep_that_stops_early_fails(tmp_path):
    path = tmp_path / "early.txt"
    write(path, rapp_table(stop=-16.0))
    result = run_script(str(path))
    assert result.returncode != 0
    assert "too short" in result.stderr


def test_falling_drive_fails(tmp_path):
    path = tmp_path / "falling.txt"
    write(path, list(reversed(rapp_table())))
    result = run_script(str(path))
    assert result.returncode != 0


def test_whole_sweep_prints_figures(tmp_path):
    path = tmp_path / "good.txt"
    write(path, rapp_table())
    result = run_script(str(path))
    assert result.returncode == 0
    assert "op1db_dbm = " in result.stdout


def test_second_table_gets_its_suffix(tmp_path):
    first, second = two_tables(tmp_path, rapp_table(vsat=1.2), rapp_table(vsat=0.6))
    result = run_script(first, f"{second}=_inj_off")
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines()
                  if " = " in line and not line.startswith("#"))
    assert float(values["op1db_dbm"]) == pytest.approx(rapp_op1db(vsat=1.2), abs=0.15)
    assert float(values["op1db_dbm_inj_off"]) == pytest.approx(rapp_op1db(vsat=0.6), abs=0.15)


def test_missing_second_table_fails(tmp_path):
    first = tmp_path / "on.txt"
    write(first, rapp_table())
    result = run_script(str(first), f"{tmp_path / 'absent.txt'}=_inj_off")
    assert result.returncode != 0
    assert "no step table" in result.stderr


def test_missing_supply_setting_fails(tmp_path):
    path = tmp_path / "good.txt"
    write(path, rapp_table())
    result = run_script(str(path), supplies=False)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_compare_puts_both_states_on_one_grid(tmp_path):
    on, off = two_tables(tmp_path, rapp_table(vsat=1.2, icc=0.02), rapp_table(vsat=0.6, icc=0.01))
    result = run_script("--compare", on, off)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("pin_dbm,pout_on_dbm")
    first = [float(value) for value in lines[1].split(",")]
    assert first[3] == pytest.approx(20.0)
    assert first[6] == pytest.approx(10.0)
    gain = float([line for line in lines if line.startswith("# op1db_gain_db")][0].split(",")[1])
    assert gain == pytest.approx(rapp_op1db(vsat=1.2) - rapp_op1db(vsat=0.6), abs=0.2)


def test_compare_refuses_unequal_grids(tmp_path):
    on, off = two_tables(tmp_path, rapp_table(step=0.5), rapp_table(step=0.25))
    result = run_script("--compare", on, off)
    assert result.returncode != 0
    assert "different drive steps" in result.stderr


def test_compare_gain_changes_sign_with_order(tmp_path):
    better, worse = two_tables(tmp_path, rapp_table(vsat=1.2), rapp_table(vsat=0.6))
    forward = run_script("--compare", better, worse).stdout
    backward = run_script("--compare", worse, better).stdout
    pick = lambda text: float([line for line in text.splitlines()
                               if line.startswith("# op1db_gain_db")][0].split(",")[1])
    assert pick(forward) > 1.0
    assert pick(backward) == pytest.approx(-pick(forward), abs=1e-3)
