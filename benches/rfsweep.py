#!/usr/bin/env python3
# ==============================================================================
# rfsweep.py    gain, compression and efficiency from a stepped drive
# ==============================================================================
"""Reads the per-step table that a drive-sweep deck writes and prints figures.

The table's header line names its columns. Every table holds, for one drive
step:
    pavail_dbm out_cos out_sin src_cos src_sin icc_a iddl_a rfout_min_v c1_min_v
where out_* and src_* are the quadrature amplitudes (V) of the load voltage and
of the generator EMF over the last carrier periods of the step, icc_a and
iddl_a the mean currents drawn from vcc and vddl over the same window, and the
last two the least collector and cascode-emitter voltages in it. A table may
add, all together:
    icoil_a inj_a vce1_max_v vce2_max_v vce2c_max_v vcb2_max_v
the mean collector current through the output coil, the mean injected bias
current, and the largest Vce of Q1, Q2 and Q2c and Vcb of Q2 in the window.
A table with those may also hold
    veb2c_max_v
the largest reverse emitter-base voltage of the idle sense cascode Q2c, and
    x_v
the mean of the bias driver's gate node x, whose headroom under vcc the
DAC's output cascode needs.

A table of one step is a small-signal table: it gives the gain and the idle
current alone.
"""

import math
import os
import sys

LOAD_OHM = 50.0
TARGET_DBM = 7.0
FAIL_HIGH = 99.0
FAIL_LOW = -99.0
BASE_COLUMNS = ("pavail_dbm", "out_cos", "out_sin", "src_cos", "src_sin", "icc_a", "iddl_a",
                "rfout_min_v", "c1_min_v")
STAGE_COLUMNS = ("icoil_a", "inj_a", "vce1_max_v", "vce2_max_v", "vce2c_max_v", "vcb2_max_v")
SENSE_COLUMNS = ("veb2c_max_v",)
BIAS_COLUMNS = ("x_v",)


class SweepError(Exception):
    pass


def read_steps(path):
    """Rows of the table as dictionaries keyed by column name."""
    if not os.path.isfile(path):
        raise SweepError(f"no step table at {path}")
    columns = None
    steps = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                names = text[1:].split()
                if columns is None and names and names[0] == BASE_COLUMNS[0]:
                    columns = check_columns(path, names)
                continue
            if columns is None:
                raise SweepError(f"{path}:{number}: data before the header line")
            fields = text.split()
            if len(fields) != len(columns):
                raise SweepError(f"{path}:{number}: expected {len(columns)} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SweepError(f"{path}:{number}: unparsed line: {text}")
            if not all(math.isfinite(value) for value in values):
                raise SweepError(f"{path}:{number}: value not finite: {text}")
            steps.append(dict(zip(columns, values)))
    if len(steps) == 2 or not steps:
        raise SweepError(f"{path}: {len(steps)} steps, one or at least 3 needed")
    return steps


def check_columns(path, names):
    if len(set(names)) != len(names):
        raise SweepError(f"{path}: a column is named twice")
    known = set(BASE_COLUMNS) | set(STAGE_COLUMNS) | set(SENSE_COLUMNS) | set(BIAS_COLUMNS)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SweepError(f"{path}: unknown columns {' '.join(unknown)}")
    missing = [name for name in BASE_COLUMNS if name not in names]
    if missing:
        raise SweepError(f"{path}: missing columns {' '.join(missing)}")
    stage = [name for name in STAGE_COLUMNS if name in names]
    if stage and len(stage) != len(STAGE_COLUMNS):
        raise SweepError(f"{path}: stage columns incomplete")
    if not stage and any(name in names for name in SENSE_COLUMNS + BIAS_COLUMNS):
        raise SweepError(f"{path}: stage columns incomplete")
    return names


def interpolate(first, second, share, keys):
    return {key: first[key] + share * (second[key] - first[key]) for key in keys}


def analyse(steps, vdd, vddl):
    rows = []
    stage = STAGE_COLUMNS[0] in steps[0]
    sense = SENSE_COLUMNS[0] in steps[0]
    bias = BIAS_COLUMNS[0] in steps[0]
    for step in steps:
        amplitude = math.hypot(step["out_cos"], step["out_sin"])
        if amplitude <= 0.0:
            raise SweepError("zero output amplitude in a step")
        pout = 10.0 * math.log10(amplitude ** 2 / (2.0 * LOAD_OHM) / 1e-3)
        phase = math.degrees(math.atan2(step["out_sin"], step["out_cos"])
                             - math.atan2(step["src_sin"], step["src_cos"]))
        pdc_mw = (vdd * step["icc_a"] + vddl * step["iddl_a"]) * 1e3
        row = {"pin": step["pavail_dbm"], "pout": pout, "gain": pout - step["pavail_dbm"],
               "phase": phase, "pdc": pdc_mw, "isup": step["icc_a"] * 1e3,
               "rfout_min": step["rfout_min_v"], "c1_min": step["c1_min_v"]}
        if stage:
            row.update({"icc": step["icoil_a"] * 1e3, "inj": step["inj_a"] * 1e6,
                        "vce1": step["vce1_max_v"], "vce2": step["vce2_max_v"],
                        "vce2c": step["vce2c_max_v"], "vcb2": step["vcb2_max_v"]})
        else:
            row["icc"] = row["isup"]
        if sense:
            row["veb2c"] = step["veb2c_max_v"]
        if bias:
            row["x"] = step["x_v"]
        rows.append(row)
    for first, second in zip(rows, rows[1:]):
        if second["pin"] <= first["pin"]:
            raise SweepError("drive steps must rise")

    # phase unwrapped against the first step
    reference = rows[0]["phase"]
    for row in rows:
        row["ampm"] = (row["phase"] - reference + 180.0) % 360.0 - 180.0

    small_signal = rows[0]["gain"]
    for row in rows:
        row["dev"] = row["gain"] - small_signal

    figures = {"gain_db": small_signal, "icc_idle_ma": rows[0]["icc"]}
    if len(rows) == 1:
        return rows, figures

    stress = ("inj", "vce1", "vce2", "vce2c", "vcb2") if stage else ()
    stress += ("veb2c",) if sense else ()
    stress += ("x",) if bias else ()
    figures["sweep_ok"] = 1.0 if min(row["dev"] for row in rows) <= -3.0 else 0.0

    # 1-dB compression, first crossing
    op1db = pae = ip1db = None
    at_op1db = {key: FAIL_HIGH for key in stress}
    rise = FAIL_HIGH
    for index, (first, second) in enumerate(zip(rows, rows[1:])):
        if second["dev"] <= -1.0 < first["dev"]:
            rise = max(row["dev"] for row in rows[:index + 1])
            share = (-1.0 - first["dev"]) / (second["dev"] - first["dev"])
            ip1db = first["pin"] + share * (second["pin"] - first["pin"])
            op1db = first["pout"] + share * (second["pout"] - first["pout"])
            pdc = first["pdc"] + share * (second["pdc"] - first["pdc"])
            pae = 100.0 * (10 ** (op1db / 10.0) - 10 ** (ip1db / 10.0)) / pdc
            at_op1db = interpolate(first, second, share, stress)
            break
    figures["op1db_dbm"] = op1db if op1db is not None else FAIL_LOW
    figures["ip1db_dbm"] = ip1db if ip1db is not None else FAIL_LOW
    figures["pae_op1db_pct"] = pae if pae is not None else FAIL_LOW
    # largest gain above small signal on the way to OP1dB
    figures["gain_rise_db"] = rise

    # gain, current and headroom at the 7 dBm output
    at7 = None
    for first, second in zip(rows, rows[1:]):
        if first["pout"] < TARGET_DBM <= second["pout"]:
            share = (TARGET_DBM - first["pout"]) / (second["pout"] - first["pout"])
            at7 = interpolate(first, second, share, ("dev", "icc", "isup", "rfout_min", "c1_min") + stress)
            break
    if at7 is None:
        at7 = {"dev": FAIL_HIGH, "icc": FAIL_LOW, "isup": FAIL_LOW, "rfout_min": FAIL_LOW,
               "c1_min": FAIL_LOW}
        at7.update({key: FAIL_HIGH for key in stress})
    figures["gain_dev_7dbm_db"] = abs(at7["dev"])
    figures["gain_shift_7dbm_db"] = at7["dev"]
    figures["icc_7dbm_ma"] = at7["icc"]
    figures["isup_7dbm_ma"] = at7["isup"]
    figures["rfout_min_7dbm_v"] = at7["rfout_min"]
    figures["c1_min_7dbm_v"] = at7["c1_min"]

    # device stress and injection, at 7 dBm output and at OP1dB
    names = {"inj": "inj_{}_ua", "vce1": "vce_q1_{}_v", "vce2": "vce_q2_{}_v",
             "vce2c": "vce_q2c_{}_v", "vcb2": "vcb_q2_{}_v", "veb2c": "veb_q2c_{}_v",
             "x": "x_{}_v"}
    for key in stress:
        figures[names[key].format("7dbm")] = at7[key]
        figures[names[key].format("op1db")] = at_op1db[key]
    if bias:
        figures["x_headroom_op1db_v"] = (vdd - at_op1db["x"] if op1db is not None
                                         else FAIL_LOW)
    figures["ampm_max_deg"] = max((abs(row["ampm"]) for row in rows
                                   if op1db is None or row["pout"] <= op1db + 0.5), default=0.0)
    return rows, figures


def table_arguments(argv):
    """Each argument is a table path, optionally followed by =SUFFIX for the
    names of its figures. Relative paths are taken in the run folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    tables = []
    for argument in argv[1:] or ["steps.txt"]:
        path, _, suffix = argument.partition("=")
        tables.append((os.path.join(folder, path), suffix))
    return tables


def compare(path_on, path_off, vdd, vddl):
    """CSV lines of output power, gain and supply current against drive,
    with injection enabled and disabled, on one drive grid."""
    rows_on, figures_on = analyse(read_steps(path_on), vdd, vddl)
    rows_off, figures_off = analyse(read_steps(path_off), vdd, vddl)
    if len(rows_on) == 1 or len(rows_off) == 1:
        raise SweepError("a small-signal table has no compression to compare")
    if [row["pin"] for row in rows_on] != [row["pin"] for row in rows_off]:
        raise SweepError("the two tables have different drive steps")
    if "inj" not in rows_on[0] or "inj" not in rows_off[0]:
        raise SweepError("the tables carry no coil or injected current")
    lines = ["pin_dbm,pout_on_dbm,gain_on_db,icoil_on_ma,inj_on_ua,"
             "pout_off_dbm,gain_off_db,icoil_off_ma,inj_off_ua"]
    for on, off in zip(rows_on, rows_off):
        lines.append(f"{on['pin']:.2f},{on['pout']:.3f},{on['gain']:.3f},{on['icc']:.3f},"
                     f"{on['inj']:.2f},{off['pout']:.3f},{off['gain']:.3f},{off['icc']:.3f},"
                     f"{off['inj']:.2f}")
    lines.append(f"# op1db_on_dbm,{figures_on['op1db_dbm']:.3f}")
    lines.append(f"# op1db_off_dbm,{figures_off['op1db_dbm']:.3f}")
    lines.append(f"# op1db_gain_db,{figures_on['op1db_dbm'] - figures_off['op1db_dbm']:.3f}")
    lines.append(f"# gain_rise_on_db,{figures_on['gain_rise_db']:.3f}")
    return lines


def main(argv):
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as error:
        print(f"rfsweep: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"rfsweep: {error}", file=sys.stderr)
        return 2

    if len(argv) == 4 and argv[1] == "--compare":
        try:
            print("\n".join(compare(argv[2], argv[3], vdd, vddl)))
        except SweepError as error:
            print(f"rfsweep: {error}", file=sys.stderr)
            return 2
        return 0

    status = 0
    for path, suffix in table_arguments(argv):
        try:
            rows, figures = analyse(read_steps(path), vdd, vddl)
        except SweepError as error:
            print(f"rfsweep: {error}", file=sys.stderr)
            return 2
        for row in rows:
            print(f"# {suffix or 'table'} pin {row['pin']:7.2f} pout {row['pout']:7.2f} "
                  f"gain {row['gain']:6.2f} dev {row['dev']:6.2f} ampm {row['ampm']:6.2f} "
                  f"icc {row['icc']:6.2f} pdc {row['pdc']:6.2f}"
                  + (f" inj {row['inj']:7.2f} vce1 {row['vce1']:5.3f} vce2 {row['vce2']:5.3f}"
                     f" vce2c {row['vce2c']:5.3f} vcb2 {row['vcb2']:5.3f}" if "inj" in row else "")
                  + (f" veb2c {row['veb2c']:5.3f}" if "veb2c" in row else "")
                  + (f" x {row['x']:5.3f}" if "x" in row else ""))
        for name, value in figures.items():
            print(f"{name}{suffix} = {value:.4f}")
        if figures.get("sweep_ok", 1.0) < 1.0:
            print(f"rfsweep: {path}: the gain never fell 3 dB, so the sweep is too short",
                  file=sys.stderr)
            status = 3
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
