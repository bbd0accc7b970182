# ==============================================================================
# deck.py    drive-sweep decks of the model bench
# ==============================================================================

import os
import re

CARRIER_HZ = 2.4e9
EDGE_S = 2e-9
WINDOW_PERIODS = 10
TRIM_START = "*---- trim"
TRIM_END = "*---- drive staircase"
INJECTED_PROBE = "@n.xdut.xvtoi.xpout.nsg13_hv_pmos[ids]"
ENV_NODE = "xdut.env"
ENVREF_NODE = "xdut.envref"


class DeckError(Exception):
    pass


def trim_search(root):
    """The trim search of the compression bench, as it stands in its deck."""
    path = os.path.join(root, "benches", "compression.sp")
    if not os.path.isfile(path):
        raise DeckError(f"no compression deck at {path}")
    text = open(path).read()
    start = text.find(TRIM_START)
    end = text.find(TRIM_END)
    if start < 0 or end < start:
        raise DeckError(f"{path}: trim search not found between '{TRIM_START}' and '{TRIM_END}'")
    block = text[start:end]
    for needed in ("alterparam b5", "reset", "op", "if i(vq) < 6e-3", "trim_code"):
        if needed not in block:
            raise DeckError(f"{path}: trim search lacks '{needed}'")
    return block.rstrip() + "\n"


def window_ends(dwell, offsets):
    """End times of the measure windows inside one step, from its start."""
    if any(offset > dwell * (1 + 1e-9) for offset in offsets):
        raise DeckError("a measure window ends after its step")
    ends = sorted({round(offset, 15) for offset in offsets if offset < dwell * (1 - 1e-9)} | {dwell})
    if ends[0] < EDGE_S + WINDOW_PERIODS / CARRIER_HZ:
        raise DeckError("a measure window starts before the drive edge ends")
    return ends


def sweep_deck(root, header, netlist, drives, dwell, step, injection, offsets, table):
    """Deck of one drive staircase. Every step writes one line of table with
    the quadrature amplitudes of load voltage and EMF, the mean coil and
    injected currents and the mean detector difference (envref - env) over
    each window of ten carrier periods."""
    if len(drives) < 3 or any(b <= a for a, b in zip(drives, drives[1:])):
        raise DeckError("drives must be three or more, rising")
    ends = window_ends(dwell, offsets)
    window = WINDOW_PERIODS / CARRIER_HZ
    lines = [
        f"robias model bench: trimmed core, drive staircase, injection {'on' if injection else 'off'}",
        f".include {header}",
        f".include {netlist}",
        ".include benches/fixture_core.spice",
        ".option klu",
        "vxg     x xg 0",
        "vamp    amp 0 pwl(0 0 1 0)",
        f"bgen    src 0 v = v(amp)*sin(2*pi*{CARRIER_HZ:g}*time)",
        "rsrc    src rfin 50",
        "rload   out 0 50",
        "",
        ".control",
        "set noaskquit",
        "",
        trim_search(root),
    ]

    # The trim runs with injection enabled, as in the compression bench, in
    # both decks. With it disabled one op of the search failed at slow_hot.
    if not injection:
        lines += ["alterparam inj = 0", "reset"]

    # staircase of the generator EMF, 50 ohm available power
    points = []
    previous = 0.0
    for number, pavail in enumerate(drives):
        emf = (8 * 50 * 1e-3 * 10 ** (pavail / 10)) ** 0.5
        points += [number * dwell, previous, number * dwell + EDGE_S, emf]
        previous = emf
    lines.append("let points = vector(%d)" % len(points))
    for index, value in enumerate(points):
        lines.append(f"let points[{index}] = {value:.9e}")
    tstop = len(drives) * dwell
    lines += [
        "alter @vamp[pwl] = points",
        f"save v(out) v(src) i(vq) {INJECTED_PROBE} v({ENV_NODE}) v({ENVREF_NODE})",
        f"tran {step:g} {tstop:.9e} 0 {step:g}",
        "",
        f"let omega = 2*pi*{CARRIER_HZ:g}",
        "let out_cos = v(out)*cos(omega*time)",
        "let out_sin = v(out)*sin(omega*time)",
        "let src_cos = v(src)*cos(omega*time)",
        "let src_sin = v(src)*sin(omega*time)",
        "let icoil = i(vq)",
        f"let injected = {INJECTED_PROBE}",
        f"let difference = v({ENVREF_NODE}) - v({ENV_NODE})",
        f"let scale = {2 / window:.9e}",
        f"echo \"# pavail_dbm window_end_s out_cos out_sin src_cos src_sin icoil_a inj_a det_v\" > {table}",
    ]
    for number, pavail in enumerate(drives):
        for end in ends:
            t2 = number * dwell + end
            t1 = t2 - window
            lines += [
                f"meas tran m_oc integ out_cos from={t1:.9e} to={t2:.9e}",
                f"meas tran m_os integ out_sin from={t1:.9e} to={t2:.9e}",
                f"meas tran m_sc integ src_cos from={t1:.9e} to={t2:.9e}",
                f"meas tran m_ss integ src_sin from={t1:.9e} to={t2:.9e}",
                f"meas tran m_icoil avg icoil from={t1:.9e} to={t2:.9e}",
                f"meas tran m_inj avg injected from={t1:.9e} to={t2:.9e}",
                f"meas tran m_det avg difference from={t1:.9e} to={t2:.9e}",
                "let r_oc = scale*m_oc",
                "let r_os = scale*m_os",
                "let r_sc = scale*m_sc",
                "let r_ss = scale*m_ss",
                f"echo \"{pavail:g} {end:.6e} $&r_oc $&r_os $&r_sc $&r_ss $&m_icoil $&m_inj $&m_det\" >> {table}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
