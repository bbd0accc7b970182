#!/usr/bin/env python3
# ==============================================================================
# rfsweep.py    gain, compression and efficiency from a stepped drive
# ==============================================================================
"""Reads the per-step table that a drive-sweep deck writes and prints figures.

Each table line holds, for one drive step:
    pavail_dbm out_cos out_sin src_cos src_sin icc_a iddl_a rfout_min_v c1_min_v
where out_* and src_* are the quadrature amplitudes (V) of the load voltage and
of the generator EMF over the last carrier periods of the step, icc_a and
iddl_a the mean currents drawn from vcc and vddl over the same window, and the
last two the least collector and cascode-emitter voltages in it.
"""

import math
import os
import sys

LOAD_OHM = 50.0
TARGET_DBM = 7.0
FAIL_HIGH = 99.0
FAIL_LOW = -99.0
FIELDS = 9


class SweepError(Exception):
    pass


def read_steps(path):
    if not os.path.isfile(path):
        raise SweepError(f"no step table at {path}")
    steps = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != FIELDS:
                raise SweepError(f"{path}:{number}: expected {FIELDS} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SweepError(f"{path}:{number}: unparsed line: {text}")
            if not all(math.isfinite(value) for value in values):
                raise SweepError(f"{path}:{number}: value not finite: {text}")
            steps.append(values)
    if len(steps) < 3:
        raise SweepError(f"{path}: {len(steps)} steps, at least 3 needed")
    return steps


def analyse(steps, vdd, vddl):
    rows = []
    for pavail, out_cos, out_sin, src_cos, src_sin, icc, iddl, rfout_min, c1_min in steps:
        amplitude = math.hypot(out_cos, out_sin)
        if amplitude <= 0.0:
            raise SweepError("zero output amplitude in a step")
        pout = 10.0 * math.log10(amplitude ** 2 / (2.0 * LOAD_OHM) / 1e-3)
        phase = math.degrees(math.atan2(out_sin, out_cos) - math.atan2(src_sin, src_cos))
        pdc_mw = (vdd * icc + vddl * iddl) * 1e3
        rows.append({"pin": pavail, "pout": pout, "gain": pout - pavail,
                     "phase": phase, "pdc": pdc_mw, "icc": icc * 1e3,
                     "rfout_min": rfout_min, "c1_min": c1_min})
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
    figures["sweep_ok"] = 1.0 if min(row["dev"] for row in rows) <= -3.0 else 0.0

    # 1-dB compression, first crossing
    op1db = pae = ip1db = None
    for first, second in zip(rows, rows[1:]):
        if second["dev"] <= -1.0 < first["dev"]:
            share = (-1.0 - first["dev"]) / (second["dev"] - first["dev"])
            ip1db = first["pin"] + share * (second["pin"] - first["pin"])
            op1db = first["pout"] + share * (second["pout"] - first["pout"])
            pdc = first["pdc"] + share * (second["pdc"] - first["pdc"])
            pae = 100.0 * (10 ** (op1db / 10.0) - 10 ** (ip1db / 10.0)) / pdc
            break
    figures["op1db_dbm"] = op1db if op1db is not None else FAIL_LOW
    figures["ip1db_dbm"] = ip1db if ip1db is not None else FAIL_LOW
    figures["pae_op1db_pct"] = pae if pae is not None else FAIL_LOW

    # gain, current and headroom at the 7 dBm output
    at7 = None
    for first, second in zip(rows, rows[1:]):
        if first["pout"] < TARGET_DBM <= second["pout"]:
            share = (TARGET_DBM - first["pout"]) / (second["pout"] - first["pout"])
            at7 = {key: first[key] + share * (second[key] - first[key])
                   for key in ("dev", "icc", "rfout_min", "c1_min")}
            break
    if at7 is None:
        at7 = {"dev": FAIL_HIGH, "icc": FAIL_LOW, "rfout_min": FAIL_LOW, "c1_min": FAIL_LOW}
    figures["gain_dev_7dbm_db"] = abs(at7["dev"])
    figures["gain_shift_7dbm_db"] = at7["dev"]
    figures["icc_7dbm_ma"] = at7["icc"]
    figures["rfout_min_7dbm_v"] = at7["rfout_min"]
    figures["c1_min_7dbm_v"] = at7["c1_min"]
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
    if [row["pin"] for row in rows_on] != [row["pin"] for row in rows_off]:
        raise SweepError("the two tables have different drive steps")
    lines = ["pin_dbm,pout_on_dbm,gain_on_db,icc_on_ma,pout_off_dbm,gain_off_db,icc_off_ma"]
    for on, off in zip(rows_on, rows_off):
        lines.append(f"{on['pin']:.2f},{on['pout']:.3f},{on['gain']:.3f},{on['icc']:.3f},"
                     f"{off['pout']:.3f},{off['gain']:.3f},{off['icc']:.3f}")
    lines.append(f"# op1db_on_dbm,{figures_on['op1db_dbm']:.3f}")
    lines.append(f"# op1db_off_dbm,{figures_off['op1db_dbm']:.3f}")
    lines.append(f"# op1db_gain_db,{figures_on['op1db_dbm'] - figures_off['op1db_dbm']:.3f}")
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
                  f"icc {row['icc']:6.2f} pdc {row['pdc']:6.2f}")
        for name, value in figures.items():
            print(f"{name}{suffix} = {value:.4f}")
        if figures["sweep_ok"] < 1.0:
            print(f"rfsweep: {path}: the gain never fell 3 dB, so the sweep is too short",
                  file=sys.stderr)
            status = 3
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
