#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider.sp"
BLOCK = ROOT / "circuits" / "divider.sp"
VDD = 0.7
REFERENCE_PERIOD = 4e-9
SETTLE = 0.2e-9  # tsam to settled scnt and spre
DRIVERS = ["INVx1_ASAP7_75t_R"]  # bench drivers of ph0 and tsam


def run_deck(run):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("divider: PDK_ROOT is not set")
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), "-o", str(run / "kitcells.sp"), *DRIVERS],
                   check=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run, capture_output=True, text=True)
    (run / "divider.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def crossings(time, wave, rising=True):
    above = wave > VDD / 2
    index = np.where(above[1:] & ~above[:-1])[0] if rising else np.where(~above[1:] & above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)


def gray_to_binary(bits):
    value = 0
    acc = 0
    for bit in reversed(bits):
        acc ^= bit
        value = (value << 1) | acc
    return value


def load_case(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def analyse(case, stop):
    time = case["time"]
    if time[-1] < stop * 0.999:
        raise RuntimeError(f"run stopped at {time[-1]:.3e} s of {stop:.3e} s")
    released = crossings(time, case["v(rst)"], rising=False)[0]
    ring_edges = crossings(time, case["v(ph0)"])
    ring_edges = ring_edges[ring_edges > released]
    period = np.median(np.diff(ring_edges))

    samples = []
    for edge in crossings(time, case["v(tsam)"]):
        at = min(edge + SETTLE, time[-1])
        level = {name: int(np.interp(at, time, wave) > VDD / 2) for name, wave in case.items()}
        gray = [level[f"v(scnt{bit})"] for bit in range(8)]
        count = gray_to_binary(gray)
        state = 2 * level["v(spre1)"] + level["v(spre0)"]
        cycles = 4 * count + state - (4 if state >= 2 else 0)
        true_cycles = int(np.sum(ring_edges < edge))
        since = edge - ring_edges[ring_edges < edge].max() if true_cycles else float("nan")
        samples.append(dict(edge=edge, count=count, state=state, error=cycles - true_cycles, since=since))
    return period, samples


def main():
    parser = argparse.ArgumentParser(description="Divider bench at 4 and 7 GHz.")
    parser.add_argument("--run", type=Path, help="run folder (default: a new temporary folder)")
    args = parser.parse_args()
    run = args.run or Path(tempfile.mkdtemp(prefix="divider_"))

    log = run_deck(run)
    stops = {int(k): float(s) for k, s in re.findall(r"case (\d+) done at (\S+)", log)}
    if len(stops) != 17:
        print(log[-3000:])
        sys.exit(f"divider: {len(stops)} of 17 cases finished, see {run}/divider.log")

    # RESULTS
    print(f"{'case':>4} {'f_ring GHz':>10} {'tsam ns':>8} {'after ph0 ps':>12} {'spre':>4} {'count':>5} {'error':>5}")
    consistent = {4: True, 7: True}
    steps = {}
    for index in sorted(stops):
        case = load_case(run / f"divider_case{index}.txt")
        period, samples = analyse(case, stops[index])
        ghz = 4 if index < 8 or index == 16 else 7
        for sample in samples:
            print(f"{index:>4} {1e-9 / period:>10.3f} {sample['edge'] * 1e9:>8.3f} {sample['since'] * 1e12:>12.1f}"
                  f" {sample['state']:>4} {sample['count']:>5} {sample['error']:>5}")
            # a sample within the prescaler lag after a ring edge reads one cycle low, which the snapshot resolves
            if sample["error"] not in (0, -1):
                consistent[ghz] = False
        if len(samples) >= 2:
            changes = {(later["count"] - earlier["count"]) % 256 for earlier, later in zip(samples, samples[1:])}
            steps[ghz] = (changes.pop() if len(changes) == 1 else None, round(REFERENCE_PERIOD / period / 4))
        if index == 16:
            divided = crossings(case["time"], case["v(clk_div)"])
            clk_div_mhz = 1e-6 / np.median(np.diff(divided))

    print()
    ok = True
    for ghz in (4, 7):
        step, expected = steps.get(ghz, (None, None))
        print(f"count_step = {step} at {ghz} GHz (expected {expected})")
        print(f"count_consistent = {int(consistent[ghz])} at {ghz} GHz")
        ok &= step == expected and consistent[ghz]
    fmax_ok = int(steps.get(7, (0, 1))[0] == steps.get(7, (0, 1))[1] and consistent[7])
    print(f"fmax_ok = {fmax_ok}")
    print(f"clk_div_mhz = {clk_div_mhz:.1f} at 4 GHz")

    cpu = re.findall(r"cpu run done at (\S+)\s+Transient analysis time = (\S+)", log)
    if not cpu or float(cpu[-1][0]) < 20e-9 * 0.999:
        print("divider: the 20 ns run did not finish")
        ok = False
    else:
        print(f"cpu_20ns_s = {float(cpu[-1][1]):.1f}")
    devices = sum(1 for line in BLOCK.read_text().splitlines() if line[:1].upper() == "N")
    print(f"devices = {devices}")
    print(f"run folder: {run}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
