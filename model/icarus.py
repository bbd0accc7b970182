# ==============================================================================
# icarus.py    runs of the model in Icarus
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "robias_pa.sv"), os.path.join(HERE, "tb_robias_pa.sv")]
SAMPLE_NS = 1.0
TIMEOUT_S = 300


class IcarusError(Exception):
    pass


def build(folder, params_path):
    """Compiles the model and its testbench with one parameter file."""
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(params_path, os.path.join(folder, "params.svh"))
    binary = os.path.join(folder, "tb_robias_pa.vvp")
    command = ["iverilog", "-g2012", "-I", folder, "-o", binary] + SOURCES
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise IcarusError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run(binary, arguments, table):
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["vvp", "-n", binary] + arguments + [f"+table={table}"],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or not os.path.isfile(table):
        raise IcarusError(f"vvp failed: {result.stdout.strip()} {result.stderr.strip()}")


def sweep(binary, folder, name, drives, dwell_s, injection, range_bits=2):
    """Model on a drive staircase. Returns drives, output level (sqrt(W)),
    phase (deg), collector and injected current (A), one a step."""
    stimulus = os.path.join(folder, f"{name}_stimulus.txt")
    table = os.path.join(folder, f"{name}.txt")
    with open(stimulus, "w") as handle:
        for drive in drives:
            handle.write(f"{drive:.6f} {dwell_s * 1e9:.6f}\n")
    run(binary, ["+mode=sweep", f"+stimulus={stimulus}", f"+inj={1 if injection else 0}",
                 f"+rng={range_bits}", f"+sample_ns={SAMPLE_NS}"], table)
    data = np.loadtxt(table, comments="#", ndmin=2)
    if data.shape != (len(drives), 5) or not np.all(np.isfinite(data)):
        raise IcarusError(f"{table}: expected {len(drives)} finite rows of 5 values")
    if np.any(np.abs(data[:, 0] - np.asarray(drives)) > 1e-4):
        raise IcarusError(f"{table}: drives differ from the stimulus")
    level = np.hypot(data[:, 1], data[:, 2])
    phase = np.degrees(np.arctan2(data[:, 2], data[:, 1]))
    return data[:, 0], level, phase, data[:, 3], data[:, 4]


def two_tone(binary, folder, name, tone, spacing_hz, injection, range_bits=2):
    """Complex output record of two tones of amplitude tone (sqrt(W)) each."""
    table = os.path.join(folder, f"{name}.txt")
    run(binary, ["+mode=twotone", f"+tone={tone:.12e}", f"+spacing_hz={spacing_hz:.6e}",
                 f"+inj={1 if injection else 0}", f"+rng={range_bits}",
                 f"+sample_ns={SAMPLE_NS}"], table)
    with open(table) as handle:
        first = handle.readline().split()
    if len(first) != 3 or first[1] != "sample_s":
        raise IcarusError(f"{table}: no sample line")
    step = float(first[2])
    data = np.loadtxt(table, comments="#", ndmin=2)
    expected = int(round(2.0 / spacing_hz / step))
    if data.shape != (expected, 2) or not np.all(np.isfinite(data)):
        raise IcarusError(f"{table}: expected {expected} finite samples")
    return data[:, 0] + 1j * data[:, 1], step
