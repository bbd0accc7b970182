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
               start=-30.0, stop=-2.0, step=0.5, expand_db=0.0, stage=False, sense=None,
               bias=None):
    """Steps of a Rapp amplifier into 50 ohm, as the deck writes them. With
    stage, the coil current is half the supply current, the injected current
    is 1 uA for each dBm of drive above -20 dBm, and each device's stress
    voltage rises linearly with the output amplitude. sense, a function of the
    output amplitude, adds Q2c's reverse Veb, and bias, another, the mean of
    x."""
    rows = []
    gain = 10 ** (gain_db / 20.0)
    pin = start
    while pin <= stop + 1e-9:
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        linear = gain * emf / 2.0
        amplitude = linear / (1 + (linear / vsat) ** (2 * smooth)) ** (1 / (2 * smooth))
        amplitude *= 10 ** (expand_db * (linear / 0.7079) ** 2 / 20.0)
        phase = math.radians(shift_deg * (linear / vsat) ** 2)
        row = [pin, amplitude * math.cos(phase), amplitude * math.sin(phase),
               emf, 0.0, icc, 1e-6, 1.0, 0.4]
        if stage:
            row += [icc / 2, max(pin + 20.0, 0.0) * 1e-6, 0.4 + 0.5 * amplitude,
                    1.3 + 0.5 * amplitude, 1.4 + 0.2 * amplitude, 1.0 + amplitude]
        if sense:
            row.append(sense(amplitude))
        if bias:
            row.append(bias(amplitude))
        rows.append(row)
        pin += step
    return rows


def column_names(row):
    names = rfsweep.BASE_COLUMNS
    if len(row) > len(names):
        names += rfsweep.STAGE_COLUMNS
    if len(row) > len(names):
        names += rfsweep.SENSE_COLUMNS
    if len(row) > len(names):
        names += rfsweep.BIAS_COLUMNS
    return names


def steps(rows):
    """Table rows as read_steps returns them."""
    names = column_names(rows[0])
    return [dict(zip(names, row)) for row in rows]


def output_amplitude(pout_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm / 10))


def rapp_op1db(gain_db=18.0, vsat=1.2, smooth=2.0):
    """Output 1-dB point of the same curve, solved in closed form."""
    ratio = (10 ** (1 / 20.0)) ** (2 * smooth) - 1
    linear = vsat * ratio ** (1 / (2 * smooth))
    amplitude = linear / 10 ** (1 / 20.0)
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def write(path, rows, names=None, header=True):
    if names is None:
        names = column_names(rows[0])
    with open(path, "w") as table:
        if header:
            table.write("# " + " ".join(names) + "\n")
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
    rows, figures = rfsweep.analyse(steps(rapp_table(step=0.25)), 1.8, 1.2)
    assert figures["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(rapp_op1db(), abs=0.1)
    assert figures["sweep_ok"] == 1.0


def test_op1db_moves_with_saturation():
    low = rfsweep.analyse(steps(rapp_table(vsat=0.6, step=0.25)), 1.8, 1.2)[1]["op1db_dbm"]
    high = rfsweep.analyse(steps(rapp_table(vsat=1.2, step=0.25)), 1.8, 1.2)[1]["op1db_dbm"]
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.15)


def test_pae_at_op1db():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, icc=0.01)), 1.8, 0.0)[1]
    op1db = figures["op1db_dbm"]
    ip1db = figures["ip1db_dbm"]
    expected = 100 * (10 ** (op1db / 10) - 10 ** (ip1db / 10)) / 18.0
    assert figures["pae_op1db_pct"] == pytest.approx(expected, rel=1e-3)
    assert 20.0 < figures["pae_op1db_pct"] < 60.0


def test_gain_deviation_sign_both_ways():
    compressing = rfsweep.analyse(steps(rapp_table(vsat=1.0, smooth=1.0, step=0.25)), 1.8, 1.2)[1]
    expanding = rfsweep.analyse(steps(rapp_table(vsat=3.0, smooth=4.0, expand_db=0.6, step=0.25)), 1.8, 1.2)[1]
    assert compressing["gain_shift_7dbm_db"] < -0.2
    assert expanding["gain_shift_7dbm_db"] == pytest.approx(0.6, abs=0.1)
    assert compressing["gain_dev_7dbm_db"] == pytest.approx(-compressing["gain_shift_7dbm_db"])
    assert expanding["gain_dev_7dbm_db"] == pytest.approx(expanding["gain_shift_7dbm_db"])


def test_am_pm_follows_output_phase():
    figures = rfsweep.analyse(steps(rapp_table(shift_deg=4.0, step=0.25)), 1.8, 1.2)[1]
    assert 1.0 < figures["ampm_max_deg"] < 5.0
    flat = rfsweep.analyse(steps(rapp_table(shift_deg=0.0, step=0.25)), 1.8, 1.2)[1]
    assert flat["ampm_max_deg"] == pytest.approx(0.0, abs=1e-6)


def test_output_that_never_reaches_7_dbm_fails():
    figures = rfsweep.analyse(steps(rapp_table(vsat=0.4, step=0.25)), 1.8, 1.2)[1]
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


@pytest.mark.parametrize("case, message", [
    ("steps_garbled.txt", "unparsed"),
    ("steps_short_row.txt", "fields"),
    ("steps_sense_without_stage.txt", "incomplete"),
    ("steps_sense_garbled.txt", "unparsed"),
])
def test_bad_table_fails(case, message):
    result = run_script(os.path.join(CASES, case))
    assert result.returncode != 0
    assert message in result.stderr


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
    on, off = two_tables(tmp_path, rapp_table(vsat=1.2, icc=0.02, stage=True),
                         rapp_table(vsat=0.6, icc=0.01, stage=True))
    result = run_script("--compare", on, off)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("pin_dbm,pout_on_dbm")
    first = [float(value) for value in lines[1].split(",")]
    assert first[3] == pytest.approx(10.0)
    assert first[7] == pytest.approx(5.0)
    gain = float([line for line in lines if line.startswith("# op1db_gain_db")][0].split(",")[1])
    assert gain == pytest.approx(rapp_op1db(vsat=1.2) - rapp_op1db(vsat=0.6), abs=0.2)


def test_compare_refuses_unequal_grids(tmp_path):
    on, off = two_tables(tmp_path, rapp_table(step=0.5, stage=True), rapp_table(step=0.25, stage=True))
    result = run_script("--compare", on, off)
    assert result.returncode != 0
    assert "different drive steps" in result.stderr


def test_compare_gain_changes_sign_with_order(tmp_path):
    better, worse = two_tables(tmp_path, rapp_table(vsat=1.2, stage=True),
                               rapp_table(vsat=0.6, stage=True))
    forward = run_script("--compare", better, worse).stdout
    backward = run_script("--compare", worse, better).stdout
    pick = lambda text: float([line for line in text.splitlines()
                               if line.startswith("# op1db_gain_db")][0].split(",")[1])
    assert pick(forward) > 1.0
    assert pick(backward) == pytest.approx(-pick(forward), abs=1e-3)


# ---- stage columns

def test_stress_read_at_7_dbm_and_at_op1db():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True)), 1.8, 1.2)[1]
    at7 = output_amplitude(7.0)
    at_op1db = output_amplitude(figures["op1db_dbm"])
    assert figures["vce_q1_7dbm_v"] == pytest.approx(0.4 + 0.5 * at7, abs=0.01)
    assert figures["vce_q2_7dbm_v"] == pytest.approx(1.3 + 0.5 * at7, abs=0.01)
    assert figures["vce_q2c_7dbm_v"] == pytest.approx(1.4 + 0.2 * at7, abs=0.01)
    assert figures["vcb_q2_op1db_v"] == pytest.approx(1.0 + at_op1db, abs=0.01)
    assert figures["vce_q2_op1db_v"] > figures["vce_q2_7dbm_v"]


def test_collector_current_comes_from_the_coil():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, icc=0.02, stage=True)), 1.8, 1.2)[1]
    assert figures["icc_7dbm_ma"] == pytest.approx(10.0)
    assert figures["isup_7dbm_ma"] == pytest.approx(20.0)


def test_injected_current_follows_drive():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True)), 1.8, 1.2)[1]
    ip7 = 7.0 - figures["gain_db"] - figures["gain_shift_7dbm_db"]
    assert figures["inj_7dbm_ua"] == pytest.approx(ip7 + 20.0, abs=0.05)
    assert figures["inj_op1db_ua"] == pytest.approx(figures["ip1db_dbm"] + 20.0, abs=0.05)


def test_table_without_stage_columns_prints_no_stress():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25)), 1.8, 1.2)[1]
    assert "vce_q2_7dbm_v" not in figures
    assert figures["icc_7dbm_ma"] == pytest.approx(10.0)


def test_incomplete_stage_columns_fail(tmp_path):
    path = tmp_path / "partial.txt"
    rows = [row[:11] for row in rapp_table(stage=True)]
    write(path, rows, rfsweep.BASE_COLUMNS + rfsweep.STAGE_COLUMNS[:2])
    result = run_script(str(path))
    assert result.returncode != 0
    assert "incomplete" in result.stderr


def test_unknown_column_fails(tmp_path):
    path = tmp_path / "unknown.txt"
    write(path, rapp_table(), rfsweep.BASE_COLUMNS[:-1] + ("c2_min_v",))
    result = run_script(str(path))
    assert result.returncode != 0
    assert "unknown columns" in result.stderr


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "headless.txt"
    write(path, rapp_table(), header=False)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "header" in result.stderr


def test_compare_writes_coil_and_injected_current(tmp_path):
    on, off = two_tables(tmp_path, rapp_table(icc=0.02, stage=True), rapp_table(icc=0.01, stage=True))
    lines = run_script("--compare", on, off).stdout.splitlines()
    assert lines[0] == ("pin_dbm,pout_on_dbm,gain_on_db,icoil_on_ma,inj_on_ua,"
                        "pout_off_dbm,gain_off_db,icoil_off_ma,inj_off_ua")
    last = [float(value) for value in lines[-5].split(",")]
    assert last[3] == pytest.approx(10.0)
    assert last[7] == pytest.approx(5.0)
    assert last[4] == pytest.approx(18.0)


def test_compare_refuses_tables_without_stage_columns(tmp_path):
    on, off = two_tables(tmp_path, rapp_table(), rapp_table())
    result = run_script("--compare", on, off)
    assert result.returncode != 0
    assert "injected" in result.stderr


# ---- reverse Veb of the sense cascode

def test_sense_cascode_veb_read_at_op1db():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True,
                                               sense=lambda a: 0.1 + 0.4 * a)), 1.8, 1.2)[1]
    assert figures["veb_q2c_op1db_v"] == pytest.approx(
        0.1 + 0.4 * output_amplitude(figures["op1db_dbm"]), abs=0.01)
    assert figures["veb_q2c_7dbm_v"] == pytest.approx(0.1 + 0.4 * output_amplitude(7.0), abs=0.01)


def test_sense_cascode_veb_is_the_step_value_not_the_largest():
    rising = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True,
                                              sense=lambda a: 0.2 + 0.3 * a)), 1.8, 1.2)[1]
    falling = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True,
                                               sense=lambda a: 0.9 - 0.3 * a)), 1.8, 1.2)[1]
    at_op1db = output_amplitude(rising["op1db_dbm"])
    assert rising["veb_q2c_op1db_v"] == pytest.approx(0.2 + 0.3 * at_op1db, abs=0.01)
    assert falling["veb_q2c_op1db_v"] == pytest.approx(0.9 - 0.3 * at_op1db, abs=0.01)
    assert falling["veb_q2c_op1db_v"] < falling["veb_q2c_7dbm_v"]


def test_forward_biased_sense_cascode_keeps_its_sign():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True,
                                               sense=lambda a: -0.25)), 1.8, 1.2)[1]
    assert figures["veb_q2c_op1db_v"] == pytest.approx(-0.25)


def test_sweep_without_op1db_fails_the_veb_figure():
    figures = rfsweep.analyse(steps(rapp_table(vsat=3.0, stop=-16.0, stage=True,
                                               sense=lambda a: 0.3)), 1.8, 1.2)[1]
    assert figures["veb_q2c_op1db_v"] == rfsweep.FAIL_HIGH


def test_table_without_sense_column_prints_no_veb():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True)), 1.8, 1.2)[1]
    assert "veb_q2c_op1db_v" not in figures


def test_whole_sweep_prints_the_veb_figure(tmp_path):
    path = tmp_path / "sense.txt"
    write(path, rapp_table(stage=True, sense=lambda a: 0.1 + 0.4 * a))
    result = run_script(str(path))
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines()
                  if " = " in line and not line.startswith("#"))
    assert 0.3 < float(values["veb_q2c_op1db_v"]) < 1.0


# ---- small-signal table of one step

def figures_of(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines()
             if " = " in line and not line.startswith("#"))}


def test_small_signal_table_gives_gain_alone(tmp_path):
    path = tmp_path / "small.txt"
    write(path, rapp_table(gain_db=12.0, icc=0.008, start=-25.0, stop=-25.0))
    result = run_script(str(path))
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["icc_idle_ma"] == pytest.approx(8.0, abs=1e-6)
    assert "op1db_dbm" not in figures
    assert "sweep_ok" not in figures


def test_small_signal_gain_equals_first_step_of_the_staircase():
    whole = rfsweep.analyse(steps(rapp_table(gain_db=18.0)), 1.8, 1.2)[1]
    single = rfsweep.analyse(steps(rapp_table(gain_db=18.0, stop=-30.0)), 1.8, 1.2)[1]
    assert single["gain_db"] == pytest.approx(whole["gain_db"], abs=1e-9)
    assert set(single) == {"gain_db", "icc_idle_ma"}


def test_small_signal_tables_keep_their_suffix(tmp_path):
    first, second = two_tables(tmp_path, rapp_table(gain_db=18.0, stop=-25.0, start=-25.0),
                               rapp_table(gain_db=17.5, stop=-25.0, start=-25.0))
    result = run_script(first, f"{second}=_early")
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert figures["gain_db_early"] == pytest.approx(17.5, abs=0.01)


def test_table_of_two_steps_fails(tmp_path):
    path = tmp_path / "two.txt"
    write(path, rapp_table(start=-30.0, stop=-29.0, step=1.0))
    result = run_script(str(path))
    assert result.returncode != 0
    assert "one or at least 3" in result.stderr


def test_table_without_steps_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# " + " ".join(rfsweep.BASE_COLUMNS) + "\n")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "0 steps" in result.stderr


def test_compare_refuses_small_signal_tables(tmp_path):
    on, off = two_tables(tmp_path, rapp_table(stop=-30.0, stage=True),
                         rapp_table(stop=-30.0, stage=True))
    result = run_script("--compare", on, off)
    assert result.returncode != 0
    assert "small-signal" in result.stderr


# ---- gain rise up to OP1dB

def gain_table(gains, start=-30.0, step=1.0, stage=False):
    """Steps with the given gains in dB and no phase shift, one a dBm."""
    rows = []
    for index, gain_db in enumerate(gains):
        pin = start + index * step
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        amplitude = emf / 2.0 * 10 ** (gain_db / 20.0)
        row = [pin, amplitude, 0.0, emf, 0.0, 0.01, 1e-6, 1.0, 0.4]
        if stage:
            row += [0.005, 0.0, 0.5, 1.3, 1.4, 1.0]
        rows.append(row)
    return rows


def test_gain_rise_is_the_largest_step_before_op1db():
    figures = rfsweep.analyse(steps(gain_table([18.0, 18.3, 18.45, 18.2, 17.5, 16.5, 14.8])), 1.8, 1.2)[1]
    assert figures["gain_rise_db"] == pytest.approx(0.45, abs=1e-6)


def test_gain_rise_does_not_depend_on_the_order_of_the_steps():
    early = rfsweep.analyse(steps(gain_table([18.0, 18.45, 18.2, 17.5, 16.5, 14.8])), 1.8, 1.2)[1]
    late = rfsweep.analyse(steps(gain_table([18.0, 18.2, 18.45, 17.5, 16.5, 14.8])), 1.8, 1.2)[1]
    assert early["gain_rise_db"] == pytest.approx(0.45, abs=1e-6)
    assert late["gain_rise_db"] == pytest.approx(0.45, abs=1e-6)


def test_gain_rise_ignores_steps_past_op1db():
    figures = rfsweep.analyse(steps(gain_table([18.0, 18.1, 17.5, 16.5, 18.9, 14.0])), 1.8, 1.2)[1]
    assert figures["gain_rise_db"] == pytest.approx(0.1, abs=1e-6)


def test_compressing_stage_has_no_gain_rise():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25)), 1.8, 1.2)[1]
    assert figures["gain_rise_db"] == pytest.approx(0.0, abs=1e-9)


def test_sweep_without_op1db_fails_the_gain_rise():
    figures = rfsweep.analyse(steps(gain_table([18.0, 18.2, 18.1, 17.8])), 1.8, 1.2)[1]
    assert figures["gain_rise_db"] == rfsweep.FAIL_HIGH


def test_compare_writes_the_gain_rise_of_the_enabled_table(tmp_path):
    rising = gain_table([18.0, 18.4, 18.3, 17.5, 16.5, 14.8], stage=True)
    flat = gain_table([18.0, 18.0, 17.9, 17.5, 16.5, 14.8], stage=True)
    pick = lambda text: float([line for line in text.splitlines()
                               if line.startswith("# gain_rise_on_db")][0].split(",")[1])
    forward, backward = two_tables(tmp_path, rising, flat)
    assert pick(run_script("--compare", forward, backward).stdout) == pytest.approx(0.4, abs=1e-3)
    assert pick(run_script("--compare", backward, forward).stdout) == pytest.approx(0.0, abs=1e-3)


# ---- bias driver's gate node x

def test_x_and_its_headroom_read_at_op1db():
    figures = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True, sense=lambda a: 0.3,
                                               bias=lambda a: 1.2 + 0.1 * a)), 1.71, 1.14)[1]
    x = 1.2 + 0.1 * output_amplitude(figures["op1db_dbm"])
    assert figures["x_op1db_v"] == pytest.approx(x, abs=0.005)
    assert figures["x_headroom_op1db_v"] == pytest.approx(1.71 - x, abs=0.005)
    assert figures["x_7dbm_v"] == pytest.approx(1.2 + 0.1 * output_amplitude(7.0), abs=0.005)


def test_x_headroom_falls_as_x_rises_both_ways():
    rising = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True, sense=lambda a: 0.3,
                                              bias=lambda a: 1.2 + 0.2 * a)), 1.71, 1.14)[1]
    falling = rfsweep.analyse(steps(rapp_table(step=0.25, stage=True, sense=lambda a: 0.3,
                                               bias=lambda a: 1.5 - 0.2 * a)), 1.71, 1.14)[1]
    assert rising["x_headroom_op1db_v"] < 1.71 - 1.2
    assert falling["x_headroom_op1db_v"] > 1.71 - 1.5
    assert rising["x_headroom_op1db_v"] == pytest.approx(1.71 - rising["x_op1db_v"])
    assert falling["x_headroom_op1db_v"] == pytest.approx(1.71 - falling["x_op1db_v"])


def test_sweep_without_op1db_fails_the_x_headroom():
    figures = rfsweep.analyse(steps(rapp_table(vsat=3.0, stop=-16.0, stage=True, sense=lambda a: 0.3,
                                               bias=lambda a: 1.3)), 1.71, 1.14)[1]
    assert figures["x_headroom_op1db_v"] == rfsweep.FAIL_LOW


def test_x_column_without_stage_columns_fails(tmp_path):
    path = tmp_path / "bias.txt"
    write(path, [row + [1.3] for row in rapp_table()], names=rfsweep.BASE_COLUMNS + rfsweep.BIAS_COLUMNS)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "stage columns incomplete" in result.stderr
