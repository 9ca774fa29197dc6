#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.tuning import band_overlap, pair_crossings, supply_sensitivity, window_frequency  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

DECK = ROOT / "benches/osc.sp"
BANDS = 32
FINE_TOP = 255

# SWEEP SCHEDULE
# Every setting dwells while its code lines settle and then for 1.35 periods of the ring at ss and
# 125 C, the slowest case. The eight crossing lists of the four pairs lie an eighth of a period
# apart, so any window longer than 1.25 periods holds two whole periods, and the rest is margin
# for the period model. The model is fitted to run CI2 at ss and 125 C (5.334 GHz at band 0 and
# fine 0, 1.099 GHz at band 31 and fine 255, bands overlapping by 0.42), with the band and fine
# banks adding to the period in proportion to their codes. Faster corners get more periods.
START = 1.0e-9               # supply ramp and ring start, added to the first setting
PERIOD_BAND0 = 0.1875e-9
PERIOD_PER_BAND = 0.1178     # of the band 0 period, for each band code
PERIOD_FINE = 0.203          # of the band 0 period, fine 0 to 255
SETTLE = 0.15e-9             # code lines through 1 kohm, left out of the measurement
WINDOW_PERIODS = 1.35
TAIL = 0.1e-9                # keeps the last window's crossings inside the run
EDGE = 20e-12
CODE_SETTLED = 0.1           # of vdd from either rail at the start of a window

# SUPPLY STEP RUN
SUPPLY_STEP = 0.02
SUPPLY_START = 1.0e-9
SEGMENT = 0.8e-9             # nominal, low and high supply, after SUPPLY_START
SEGMENT_SETTLE = 0.25e-9
SUPPLY_RAMP = 0.2e-9
TARGET = 4.0e9

# DIVIDER CHECK
# The stand-in's short run against the whole divider, at one setting near 4 GHz.
CHECK_STOP = 3.0e-9
CHECK_FROM = 1.5e-9
CHECK_LIMIT = 0.2e6
STAND_IN = "xdivider ph0 vddd 0 divider_input"
WHOLE_DIVIDER = "xdivider ph0 0 0 pre1 spre0 spre1 vddd 0 divider"

CODE_VECTORS = [f"v(band{i})" for i in range(5)] + [f"v(fine{i})" for i in range(8)]
PHASE_VECTORS = [f"v(ph{k})" for k in range(8)]


def settings():
    """Band and fine code of each setting, fine 0 and 255 in turn so that each step moves one code."""
    order = []
    for band in range(BANDS):
        fines = (0, FINE_TOP) if band % 2 == 0 else (FINE_TOP, 0)
        order += [(band, fine) for fine in fines]
    return order


def period(band, fine):
    """Ring period that the schedule assumes, at ss and 125 C."""
    return PERIOD_BAND0 * (1 + PERIOD_PER_BAND * band + PERIOD_FINE * fine / FINE_TOP)


def schedule():
    """(start, end, band, fine) of each setting."""
    rows = []
    time = 0.0
    for index, (band, fine) in enumerate(settings()):
        dwell = round(SETTLE + WINDOW_PERIODS * period(band, fine), 12)
        if index == 0:
            dwell += START
        rows.append((time, time + dwell, band, fine))
        time = round(time + dwell, 12)
    return rows


def sweep_stop():
    return schedule()[-1][1] + TAIL


def windows():
    """Measurement window of each setting, the part of its dwell after the settling time."""
    return [(end - WINDOW_PERIODS * period(band, fine), end) for _, end, band, fine in schedule()]


def supply_stop():
    return SUPPLY_START + 3 * SEGMENT


# DECK TEXT

def pwl(points, per_line=6):
    pairs = [f"{time * 1e9:.4f}n {level}" for time, level in points]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def code_points(level_of):
    high = "{vdd*sweep}"
    points = [(0.0, high if level_of(settings()[0]) else 0)]
    for start, _, band, fine in schedule()[1:]:
        old = points[-1][1]
        new = high if level_of((band, fine)) else 0
        if new != old:
            points += [(start - EDGE / 2, old), (start + EDGE / 2, new)]
    return points


def code_sources():
    lines = []
    for bit in range(5):
        points = code_points(lambda setting, bit=bit: (setting[0] >> bit) & 1)
        lines += (f"vband{bit} band{bit}_sweep 0 " + pwl(points)).splitlines()
    lines += ("vfine fine_sweep 0 " + pwl(code_points(lambda setting: setting[1] == FINE_TOP))).splitlines()
    return lines


def window_vectors():
    starts = [f"{start * 1e9:.4f}n" for start, _ in windows()]
    return [f"compose window_from values " + " ".join(starts)]


def supply_sources():
    nominal, low, high = "{vdd}", "{vdd*(1-supply_step)}", "{vdd*(1+supply_step)}"
    points = [(0.0, "0"), (SUPPLY_RAMP, nominal)]
    for index, level in ((1, low), (2, high)):
        step = SUPPLY_START + index * SEGMENT
        points += [(step, points[-1][1]), (step + EDGE, level)]
    lines = []
    for name in ("a", "d"):
        lines += (f"vsup{name} sup{name} 0 " + pwl(points, per_line=4)).splitlines()
    return lines


def generated_sections():
    """The blocks of benches/osc.sp that follow from the schedules above."""
    return {"SWEEP SOURCES": code_sources(), "SWEEP WINDOWS": window_vectors(),
            "SWEEP STOP": [f".param sweep_stop={sweep_stop() * 1e9:.4f}n",
                           f".param supply_stop={supply_stop() * 1e9:.4f}n"],
            "SUPPLY SOURCES": supply_sources()}


def deck_section(text, name):
    match = re.search(rf"^\* BEGIN {name}\n(.*?)^\* END {name}\n", text, re.M | re.S)
    if not match:
        raise MeasureError(f"{DECK.name}: no generated section {name}")
    return [line for line in match.group(1).splitlines() if line.strip()]


def write_sections(path):
    text = path.read_text()
    for name, lines in generated_sections().items():
        body = "".join(line + "\n" for line in lines)
        text, count = re.subn(rf"(^\* BEGIN {name}\n).*?(^\* END {name}\n)",
                              lambda match: match.group(1) + body + match.group(2), text,
                              flags=re.M | re.S)
        if count != 1:
            raise MeasureError(f"{path.name}: section {name} found {count} times")
    path.write_text(text)


# FIGURES

def decode(wave, time, vdd):
    """Band and fine codes at a time point, read from the code nodes, which must have settled."""
    index = min(int(wave["time"].searchsorted(time)), wave["time"].size - 1)
    levels = [wave[name][index] for name in CODE_VECTORS]
    for name, level in zip(CODE_VECTORS, levels):
        if CODE_SETTLED * vdd < level < (1 - CODE_SETTLED) * vdd:
            raise MeasureError(f"{name} at {level:.3f} V at {time * 1e9:.4f} ns, still moving")
    bits = [level > vdd / 2 for level in levels]
    band = sum(int(bit) << i for i, bit in enumerate(bits[:5]))
    fine = sum(int(bit) << i for i, bit in enumerate(bits[5:]))
    return band, fine


def sweep_frequencies(wave, vdd):
    edges = pair_crossings(wave["time"], [wave[name] for name in PHASE_VECTORS])
    high = {}
    low = {}
    for (t_from, t_to), (_, _, band, fine) in zip(windows(), schedule()):
        read = decode(wave, t_from, vdd)
        if read != (band, fine):
            raise MeasureError(f"codes read band {read[0]} fine {read[1]} where the schedule "
                               f"has band {band} fine {fine}")
        frequency = window_frequency(edges, t_from, t_to)
        (high if fine == 0 else low)[band] = frequency
    return [high[band] for band in range(BANDS)], [low[band] for band in range(BANDS)]


def supply_figures(wave, vdd):
    edges = pair_crossings(wave["time"], [wave[name] for name in PHASE_VECTORS])
    frequencies = []
    supplies = []
    for segment in range(3):
        t_from = SUPPLY_START + segment * SEGMENT + SEGMENT_SETTLE
        t_to = SUPPLY_START + (segment + 1) * SEGMENT
        inside = (wave["time"] >= t_from) & (wave["time"] <= t_to)
        frequencies.append(window_frequency(edges, t_from, t_to))
        supplies.append(float(wave["v(vdda)"][inside].mean()))
    nominal, low, high = frequencies
    sensitivity = supply_sensitivity(low, nominal, high, supplies[1], supplies[0], supplies[2])
    band, fine = decode(wave, SUPPLY_START, vdd)

    # header drop and analog supply power at the nominal supply, over whole ring periods
    rises = edges[0][(edges[0] >= SUPPLY_START + SEGMENT_SETTLE) & (edges[0] <= SUPPLY_START + SEGMENT)]
    if rises.size < 2:
        raise MeasureError("no whole ring period at the nominal supply")
    inside = (wave["time"] >= rises[0]) & (wave["time"] <= rises[-1])
    t = wave["time"][inside]
    drop = np.trapezoid(wave["v(vdda)"][inside] - wave["v(xring.vddr)"][inside], t) / (t[-1] - t[0])
    power = np.trapezoid(-wave["v(vdda)"][inside] * wave["i(vsupa)"][inside], t) / (t[-1] - t[0])
    return {"sens_ghz": nominal / 1e9, "supply_sens_pct_per_pct": sensitivity, "sens_band": band,
            "sens_fine": fine, "header_drop_mv": drop * 1e3, "vdda_power_mw": power * 1e3}


def analysis_seconds(log):
    seconds = [float(value) for value in
               re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    if len(seconds) != 2:
        raise MeasureError(f"expected two analysis times in the deck's log, found {len(seconds)}")
    return sum(seconds)


def figures(folder, vdd, log_text):
    sweep = read_wrdata(folder / "osc_sweep.txt", PHASE_VECTORS + CODE_VECTORS)
    if sweep["time"][-1] < sweep_stop() * (1 - 1e-6):
        raise MeasureError(f"sweep stopped at {sweep['time'][-1] * 1e9:.3f} ns")
    f_high, f_low = sweep_frequencies(sweep, vdd)
    with open(folder / "osc_tuning.csv", "w") as handle:
        handle.write("band,f_fine0_ghz,f_fine255_ghz\n")
        for code in range(BANDS):
            handle.write(f"{code},{f_high[code] / 1e9:.6f},{f_low[code] / 1e9:.6f}\n")
    overlap, worst = band_overlap(f_low, f_high)

    supply = read_wrdata(folder / "osc_supply.txt",
                         PHASE_VECTORS + CODE_VECTORS + ["v(vdda)", "v(xring.vddr)", "i(vsupa)"])
    if supply["time"][-1] < supply_stop() * (1 - 1e-6):
        raise MeasureError(f"supply run stopped at {supply['time'][-1] * 1e9:.3f} ns")
    near = supply_figures(supply, vdd)

    return [
        ("f_min_ghz", f"{f_low[BANDS - 1] / 1e9:.5f}"),
        ("f_max_ghz", f"{f_high[0] / 1e9:.5f}"),
        ("band_overlap", f"{overlap:.4f}"),
        ("overlap_band", f"{worst}"),
        ("supply_sens_pct_per_pct", f"{near['supply_sens_pct_per_pct']:.4f}"),
        ("sens_band", f"{near['sens_band']}"),
        ("sens_fine", f"{near['sens_fine']}"),
        ("sens_ghz", f"{near['sens_ghz']:.5f}"),
        ("header_drop_mv", f"{near['header_drop_mv']:.2f}"),
        ("vdda_power_mw", f"{near['vdda_power_mw']:.4f}"),
        ("cpu_min", f"{analysis_seconds(log_text) / 60:.3f}"),
    ]


# DIVIDER CHECK

def check_deck(text, band, fine, whole_divider):
    """The osc deck held at one setting for a short run, with the stand-in or the whole divider."""
    if text.count(STAND_IN + "\n") != 1:
        raise MeasureError(f"{DECK.name}: the stand-in instance '{STAND_IN}' is not there exactly once")
    if whole_divider:
        text = text.replace(STAND_IN + "\n", WHOLE_DIVIDER + "\n")
    text, count = re.subn(r"^\.param sweep=1 hold_band=0 hold_fine=0", f".param sweep=0 hold_band={band} "
                          f"hold_fine={fine}", text, flags=re.M)
    if count != 1:
        raise MeasureError(f"{DECK.name}: no parameter line of the sweep and hold codes")
    control = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 1p {CHECK_STOP:.4e} 0 $&max_step uic",
        "wrdata divider_check.txt " + " ".join(PHASE_VECTORS),
        "quit",
        ".endc",
        ".end",
        "",
    ])
    return text[:text.index(".control")] + control


def divider_check(corner, folder):
    env = deck.standalone_environment(corner, folder)
    deck.prepare(env["dir"], logic=False)
    band, fine = blocks.BAND_GUESS[corner], blocks.FINE_MID
    source = DECK.read_text()
    title, body = source.split("\n", 1)
    frequencies = {}
    for name, whole in (("stand-in", False), ("whole divider", True)):
        run = env["dir"] / ("whole" if whole else "stand_in")
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text((env["dir"] / ".spiceinit").read_text())
        deck_path = run / "divider_check.sp"
        deck_path.write_text("\n".join([title, env["header"], env["netlist"],
                                        check_deck(body, band, fine, whole)]))
        wave, cpu = deck.ngspice(deck_path, run / "divider_check.log", CHECK_STOP, run / "divider_check.txt")
        edges = pair_crossings(wave["time"], [wave[vector] for vector in PHASE_VECTORS])
        frequencies[name] = window_frequency(edges, CHECK_FROM, CHECK_STOP)
        print(f"{name}: {frequencies[name] / 1e9:.6f} GHz at {corner}, band {band} fine {fine}, "
              f"{cpu:.1f} CPU s")
    offset = frequencies["stand-in"] - frequencies["whole divider"]
    print(f"stand-in against the whole divider: {offset / 1e6:+.3f} MHz")
    if abs(offset) > CHECK_LIMIT:
        raise MeasureError(f"the stand-in moves the ring by {offset / 1e6:+.3f} MHz, more than "
                           f"{CHECK_LIMIT / 1e6:.1f} MHz")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-deck", action="store_true",
                        help="rewrite the generated sections of benches/osc.sp")
    parser.add_argument("--divider-check", metavar="CORNER",
                        help="run the stand-in against the whole divider near 4 GHz, outside sign-off")
    parser.add_argument("--folder", help="measure a finished run folder, or the divider check's folder")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    if args.write_deck:
        write_sections(DECK)
        return
    if args.divider_check:
        divider_check(args.divider_check, Path(args.folder or ROOT / "build/osc_divider_check"))
        return

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", ""))
    vdd = args.vdd or float(os.environ.get("SIGNOFF_VDD", "0"))
    if not folder.is_dir() or vdd <= 0:
        raise MeasureError("run folder or supply unknown (SIGNOFF_DIR, SIGNOFF_VDD)")
    logs = [path for path in (folder / "run.log", folder / "osc.log") if path.is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no ngspice log")
    for name, value in figures(folder, vdd, logs[0].read_text(errors="replace")):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
