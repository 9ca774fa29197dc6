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
from tools.switch_stress import control_lines, read_extremes, save_lines, switch_stress  # noqa: E402
from tools.tuning import band_overlap, pair_crossings, supply_sensitivity, window_frequency  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

DECK = ROOT / "benches/osc.sp"
BANDS = 32
FINE_TOP = 255

# SWEEP SCHEDULE
# The first setting (band 0, fine 0) holds from the cold start for START, FIRST_SETTLE and 1.35
# periods of the ring at ss and 125 C, at every corner, so osc_high keeps its timing. Every later
# setting waits after its code change (below) and then measures for WINDOW_PERIODS periods of the
# period model at the corner's speed. The eight crossing lists of the four pairs lie an eighth of
# a period apart, so any window longer than 1.25 periods holds two whole periods, and the rest is
# margin for the period model. The model is fitted to run CI2 at ss and 125 C (5.334 GHz at band 0
# and fine 0, 1.099 GHz at band 31 and fine 255, bands overlapping by 0.42), with the band and fine
# banks adding to the period in proportion to their codes. The speed probe scales its band 0
# period and the banks' share apart, because the band 31 to band 0 period ratio runs from 3.4 at
# ff and -40 C to 4.95 at ss and -40 C (run CI3). Scaled from band 0 and band 15 in this way, the
# tables of commit 49cc7be at ff -40 C, tt 25 C and ss 125 C lie within 2.4 % of the model.
START = 1.0e-9               # supply ramp and ring start, added to the first setting
PERIOD_BAND0 = 0.1875e-9
PERIOD_PER_BAND = 0.1178     # of the band 0 period, for each band code
PERIOD_FINE = 0.203          # of the band 0 period, fine 0 to 255
FIRST_SETTLE = 0.15e-9
FIRST_WINDOW_PERIODS = 1.35
WINDOW_PERIODS = 1.3
TAIL = 0.1e-9                # keeps the last window's crossings inside the run
STOP_ROUNDING = 1e-12
EDGE = 20e-12
CODE_SETTLED = 0.1           # of vdd from either rail at the start of a window

# Code line settling after a change, from the middle of its edge. Each line drives its switch gates
# through 1 kohm and came within 5 % of its rail in 8 to 121 ps at ff and -40 C and ss and 125 C
# (osc runs on commit 49cc7be), longest on band 4.
# A setting that turns any bit off waits OFF_SETTLE, as every setting did before, because the
# plate is left at vss and its switch conducts on the ring's low half-cycles until the plate's
# divider has raised it toward vdd/2. Cut to the code lines alone, band 1 at fine 0 read 10 MHz
# slow at ss and 125 C (plates pulled up to vdd then). A
# setting that only turns bits on still starts with a short run of fast periods (24 MHz high in
# the first period of band 3 at fine 255, ss and 125 C), so it waits ON_SETTLE scaled with the
# ring's speed, which keeps the old timing at ss and 125 C.
SETTLE_BAND = (30e-12, 45e-12, 70e-12, 120e-12, 160e-12)
SETTLE_FINE = 45e-12
OFF_SETTLE = 0.15e-9
ON_SETTLE = 0.15e-9

# SPEED PROBE
# A short cold start before the sweep reads the ring period at band 0 and fine 0 (two rising
# crossings), then turns band bits 0 to 3 on and reads band 15 (a rising and a falling crossing,
# which fit in the run at a ring 30 % slower than the model). The ring oscillates from about
# 0.25 ns at ss and 125 C and at ff and -40 C. The plates of the bits that are off are still
# settling there, which makes the probe read slow and the windows longer.
PROBE_FROM = 0.55e-9
PROBE_SWITCH = 1.0e-9
PROBE_SLOW_FROM = 1.15e-9
PROBE_STOP = 1.85e-9
PROBE_BAND = 15
SPEED_LIMITS = {"time_scale": (0.3, 1.3), "slope_scale": (0.1, 1.5)}
MODEL_SPEED = (1.0, 1.0)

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

# BANK SWITCHES
# Every coarse and fine switch, as its plate in the ring and its code line. The sweep visits each
# in both states, so its extremes hold the largest drain-source and drain-gate voltages.
SWITCHES = ([(f"b{k}_{bit}", f"band{bit}") for k in range(8) for bit in range(5)]
            + [(f"f{k}_{bit}", f"fine{bit}") for k in range(8) for bit in range(8)])


def settings():
    """Band and fine code of each setting, fine 0 and 255 in turn so that each step moves one code."""
    order = []
    for band in range(BANDS):
        fines = (0, FINE_TOP) if band % 2 == 0 else (FINE_TOP, 0)
        order += [(band, fine) for fine in fines]
    return order


def bank_share(band, fine):
    return PERIOD_PER_BAND * band + PERIOD_FINE * fine / FINE_TOP


def period(band, fine, speed=MODEL_SPEED):
    """Ring period that the schedule assumes; speed (1, 1) is ss and 125 C."""
    return PERIOD_BAND0 * (speed[0] + speed[1] * bank_share(band, fine))


def settle(before, after):
    """Wait after a code change as (fixed, per time_scale) terms."""
    lines = [SETTLE_BAND[bit] for bit in range(5) if (before[0] ^ after[0]) >> bit & 1]
    if before[1] != after[1]:
        lines.append(SETTLE_FINE)
    if not lines:
        raise MeasureError(f"settings {before} and {after} are the same")
    if before[0] & ~after[0] or before[1] & ~after[1]:
        return max(lines + [OFF_SETTLE]), 0.0
    if max(lines) > ON_SETTLE * SPEED_LIMITS["time_scale"][0]:
        raise MeasureError(f"code lines from {before} to {after} settle slower than the scaled wait")
    return 0.0, ON_SETTLE


def schedule_terms():
    """Start and end of each setting as (fixed, per time_scale, per slope_scale) terms."""
    rows = []
    now = (0.0, 0.0, 0.0)
    order = settings()
    for index, (band, fine) in enumerate(order):
        if index == 0:
            end = (round(START + FIRST_SETTLE + FIRST_WINDOW_PERIODS * period(band, fine), 12), 0.0, 0.0)
        else:
            fixed, per_time = settle(order[index - 1], (band, fine))
            end = (round(now[0] + fixed, 12),
                   now[1] + per_time + WINDOW_PERIODS * PERIOD_BAND0,
                   now[2] + WINDOW_PERIODS * PERIOD_BAND0 * bank_share(band, fine))
        rows.append((now, end, band, fine))
        now = end
    return rows


def at_speed(terms, speed):
    return terms[0] + terms[1] * speed[0] + terms[2] * speed[1]


def schedule(speed=MODEL_SPEED):
    """(start, end, band, fine) of each setting at a speed (time_scale, slope_scale)."""
    return [(at_speed(start, speed), at_speed(end, speed), band, fine)
            for start, end, band, fine in schedule_terms()]


def stop_terms():
    fixed, per_time, per_slope = schedule_terms()[-1][1]
    return fixed + TAIL, per_time, per_slope


def sweep_stop(speed=MODEL_SPEED):
    return at_speed(stop_terms(), speed)


def window_terms():
    """Start and end of each measurement window, the part of its dwell after the settling time."""
    rows = []
    for index, (_, end, band, fine) in enumerate(schedule_terms()):
        if index == 0:
            start = (end[0] - FIRST_WINDOW_PERIODS * period(band, fine), 0.0, 0.0)
        else:
            length = WINDOW_PERIODS * PERIOD_BAND0
            start = (end[0], end[1] - length, end[2] - length * bank_share(band, fine))
        rows.append((start, end))
    return rows


def windows(speed=MODEL_SPEED):
    return [(at_speed(start, speed), at_speed(end, speed)) for start, end in window_terms()]


def supply_stop():
    return SUPPLY_START + 3 * SEGMENT


# DECK TEXT

def time_text(terms):
    fixed, per_time, per_slope = terms
    if per_time == 0 and per_slope == 0:
        return f"{fixed * 1e9:.4f}n"
    return f"{{{fixed * 1e9:.4f}e-9+{per_time * 1e9:.4f}e-9*time_scale+{per_slope * 1e9:.4f}e-9*slope_scale}}"


def pwl(points, per_line=6):
    pairs = [f"{text} {level}" for text, level in points]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def code_points(level_of):
    high = "{vdd*sweep}"
    points = [(time_text((0.0, 0.0, 0.0)), high if level_of(settings()[0]) else 0)]
    for (fixed, per_time, per_slope), _, band, fine in schedule_terms()[1:]:
        old = points[-1][1]
        new = high if level_of((band, fine)) else 0
        if new != old:
            points += [(time_text((fixed - EDGE / 2, per_time, per_slope)), old),
                       (time_text((fixed + EDGE / 2, per_time, per_slope)), new)]
    return points


def code_sources():
    lines = []
    for bit in range(5):
        points = code_points(lambda setting, bit=bit: (setting[0] >> bit) & 1)
        lines += (f"vband{bit} band{bit}_sweep 0 " + pwl(points, per_line=2)).splitlines()
    points = code_points(lambda setting: setting[1] == FINE_TOP)
    lines += ("vfine fine_sweep 0 " + pwl(points, per_line=2)).splitlines()
    return lines


def window_vectors():
    starts = [start for start, _ in window_terms()]
    return [f"compose window_{name} values " + " ".join(f"{terms[index] * 1e9:.4f}n" for terms in starts)
            for index, name in enumerate(("fixed", "time", "slope"))]


def supply_sources():
    nominal, low, high = "{vdd}", "{vdd*(1-supply_step)}", "{vdd*(1+supply_step)}"
    points = [(0.0, "0"), (SUPPLY_RAMP, nominal)]
    for index, level in ((1, low), (2, high)):
        step = SUPPLY_START + index * SEGMENT
        points += [(step, points[-1][1]), (step + EDGE, level)]
    points = [(time_text((time, 0.0, 0.0)), level) for time, level in points]
    lines = []
    for name in ("a", "d"):
        lines += (f"vsup{name} sup{name} 0 " + pwl(points, per_line=4)).splitlines()
    return lines


def generated_sections():
    """The blocks of benches/osc.sp that follow from the schedules above."""
    return {"SWEEP SOURCES": code_sources(), "SWEEP WINDOWS": window_vectors(),
            "SWEEP STOP": [".param " + " ".join(f"sweep_{name}={value * 1e9:.4f}n" for name, value in
                                                zip(("fixed", "time", "slope"), stop_terms())),
                           f".param probe_from={PROBE_FROM * 1e9:.4f}n probe_switch={PROBE_SWITCH * 1e9:.4f}n",
                           f".param probe_slow_from={PROBE_SLOW_FROM * 1e9:.4f}n probe_stop={PROBE_STOP * 1e9:.4f}n",
                           f".param probe_band={PROBE_BAND} period_band0={PERIOD_BAND0 * 1e9:.4f}n",
                           f".param period_per_band={PERIOD_BAND0 * PERIOD_PER_BAND * 1e9:.6f}n",
                           f".param supply_stop={supply_stop() * 1e9:.4f}n"],
            "SUPPLY SOURCES": supply_sources(),
            "SWITCH SAVES": save_lines(SWITCHES, "xring"),
            "SWITCH STRESS": control_lines(SWITCHES, "xring")}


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


def sweep_frequencies(wave, vdd, speed):
    edges = pair_crossings(wave["time"], [wave[name] for name in PHASE_VECTORS])
    high = {}
    low = {}
    for (t_from, t_to), (_, _, band, fine) in zip(windows(speed), schedule(speed)):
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
    """CPU seconds of the probe, sweep and supply runs."""
    seconds = [float(value) for value in
               re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    if len(seconds) != 3:
        raise MeasureError(f"expected three analysis times in the deck's log, found {len(seconds)}")
    return seconds


def speed(log):
    """(time_scale, slope_scale) as the deck used them."""
    values = []
    for name, (low, high) in SPEED_LIMITS.items():
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"expected one {name} line in the deck's log, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} '{found[0]}' is not a number") from None
        if not low <= value <= high:
            raise MeasureError(f"{name} {value} outside {low} to {high}")
        values.append(value)
    return tuple(values)


def finished(wave, stop, name):
    """The run must reach its stop time, within the 0.1 ps to which the deck rounds each term."""
    if wave["time"][-1] < stop - STOP_ROUNDING:
        raise MeasureError(f"{name} stopped at {wave['time'][-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")


def figures(folder, vdd, log_text):
    scales = speed(log_text)
    seconds = analysis_seconds(log_text)
    sweep = read_wrdata(folder / "osc_sweep.txt", PHASE_VECTORS + CODE_VECTORS)
    finished(sweep, sweep_stop(scales), "sweep")
    f_high, f_low = sweep_frequencies(sweep, vdd, scales)
    with open(folder / "osc_tuning.csv", "w") as handle:
        handle.write("band,f_fine0_ghz,f_fine255_ghz\n")
        for code in range(BANDS):
            handle.write(f"{code},{f_high[code] / 1e9:.6f},{f_low[code] / 1e9:.6f}\n")
    overlap, worst = band_overlap(f_low, f_high)

    stress = switch_stress(read_extremes(log_text, SWITCHES), vdd)
    worst_pair = max(stress, key=lambda pair: stress[pair][0])
    print(f"largest switch voltage: {stress[worst_pair][0]:.2f} % of vdd, {worst_pair} of "
          f"xring.{stress[worst_pair][1]}'s switch", file=sys.stderr)

    supply = read_wrdata(folder / "osc_supply.txt",
                         PHASE_VECTORS + CODE_VECTORS + ["v(vdda)", "v(xring.vddr)", "i(vsupa)"])
    finished(supply, supply_stop(), "supply run")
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
        ("switch_v_pct", f"{stress[worst_pair][0]:.2f}"),
        ("switch_ds_pct", f"{stress['drain to source'][0]:.2f}"),
        ("switch_dg_pct", f"{stress['drain to gate'][0]:.2f}"),
        ("time_scale", f"{scales[0]}"),
        ("slope_scale", f"{scales[1]}"),
        ("sweep_ns", f"{sweep_stop(scales) * 1e9:.3f}"),
        ("cpu_probe_min", f"{seconds[0] / 60:.3f}"),
        ("cpu_sweep_min", f"{seconds[1] / 60:.3f}"),
        ("cpu_supply_min", f"{seconds[2] / 60:.3f}"),
        ("cpu_min", f"{sum(seconds) / 60:.3f}"),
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
    text, count = re.subn(r"^\.param probe=1$", ".param probe=0", text, flags=re.M)
    if count != 1:
        raise MeasureError(f"{DECK.name}: no parameter line of the speed probe")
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
