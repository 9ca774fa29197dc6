"""Ring measurements on the reduced deck: the whole top level with the logic replaced by code sources."""
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import deck  # noqa: E402
from benches.deck import BenchError, T_REF  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402

# Every transistor run of the loop bench takes this step limit. Against half of it the ring moves
# by 1.09 MHz (1 ps against 0.5 ps: 0.27 MHz), so calibration, timing and loop runs share the
# same offset, and the limit is not changed for one run alone.
T_STEP_MAX = 2e-12
FIRST_SETTLE = 0.35e-9       # ring start-up from the travelling-wave start
FINE_MID = 128
BAND_GUESS = {"tt": 9, "ss": 1, "ff": 22}    # 4.0 GHz near fine 128 with the larger low-bit switches


def supply_sensitivity(env, band, fine, step=0.01, segment=0.75e-9):
    """Ring frequency change per supply change, both relative, at (band, fine) from three short runs
    with both supplies at vdd and at vdd times 1 - step and 1 + step, every load of the ring in place.

    The supply is read as the mean of vdda over the measured part, after its 1 ohm feed.
    """
    from tools.tuning import supply_sensitivity as sensitivity

    run = env["dir"]
    vdd = env["vdd"]
    t_stop = FIRST_SETTLE + segment
    frequencies, supplies = [], []
    cpu_total = 0.0
    for scale in (1 - step, 1.0, 1 + step):
        name = f"ring_supply_b{band}_f{fine}_{scale:.4f}"
        deck_path = run / f"{name}.sp"
        wr = run / f"{name}.txt"
        level = vdd * scale
        text = deck.deck_head(env, f"ring frequency at band {band} fine {fine}, supply {scale:.4f} vdd")
        for source in ("vsupa supa", "vsupd supd"):
            if f"{source} 0 {{vdd}}\n" not in text:
                raise BenchError(f"the deck head has no supply source '{source} 0 {{vdd}}'")
            text = text.replace(f"{source} 0 {{vdd}}\n", f"{source} 0 {{vdd*{scale:.6f}}}\n")
        text += deck.top_instance()
        text += deck.reference(vdd, [], t_stop)
        text += deck.static_codes(level, band, fine, 0)
        text += deck.ring_kick(level, band, fine)
        text += deck.control(wr, ["v(xtop.ph0)", "v(xtop.ph4)", "v(vdda)"], t_stop, T_STEP_MAX)
        deck_path.write_text(text)
        wave, cpu = deck.ngspice(deck_path, run / f"{name}.log", t_stop, wr)
        cpu_total += cpu
        rises = crossings_diff(wave["time"], wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
        inside = rises[rises >= FIRST_SETTLE]
        if inside.size < 3:
            raise BenchError(f"ring does not oscillate at band {band} fine {fine}, supply {scale:.4f} vdd")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        measured = (wave["time"] >= inside[0]) & (wave["time"] <= inside[-1])
        t = wave["time"][measured]
        supplies.append(float(np.trapezoid(wave["v(vdda)"][measured], t) / (t[-1] - t[0])))
    low, nominal, high = frequencies
    return sensitivity(low, nominal, high, *supplies), frequencies, supplies, cpu_total


# PRESET CODES

PRESET_EDGE = 0.5e-9          # first reference edge of a preset timing run
PRESET_TAIL = 0.4e-9          # after the last tsam edge, a ring period and more
PRESET_TIMING_RUNS = 2
# The ring still speeds up over the first reference period after the start: at ss, band 1 fine
# 172, the period from 0.7 to 4.7 ns reads 1.7 MHz below every later one, which agree within
# 0.06 MHz. A bench whose ring runs on for tens of periods (the loop benches) measures the
# reference period after this many.
LOOP_SETTLE_PERIODS = 1


@dataclass
class Preset:
    """Codes that put the ring near a target with the reference running, and what the timing run saw.

    ring holds the rising crossings of ph0 against ph4 over the timing run, tsam_delay and
    refb_delay run from the 50 % point of the reference edge at edge, and refb_edge is refb's
    10 to 90 % rise time.
    """
    band: int
    fine: int
    strength: int
    gain: float
    f_ring: float
    tolerance: float
    ring: np.ndarray
    edge: float
    tsam_delay: float
    refb_delay: float
    refb_edge: float
    bands: dict = field(default_factory=dict)
    cpu: float = 0.0


def ring_crossing_after(ring, earliest, period):
    """First ring crossing of a timing run at or after earliest, carried on at period past the
    run's end."""
    ring = np.asarray(ring, dtype=float)
    if ring.size == 0:
        raise BenchError("the timing run shows no ring crossing")
    later = ring[ring >= earliest]
    if later.size:
        return float(later[0])
    return float(ring[-1] + np.ceil((earliest - ring[-1]) / period) * period)


def table_strength(run, band):
    """Strength target that the logic's band-indexed table gives, read from the RTL itself."""
    bench = run / "strength_query.sv"
    bench.write_text(
        "module strength_query;\n"
        "  logic [3:0] target;\n"
        f"  strength_table table_under_query (.band(5'd{band}), .target(target));\n"
        "  initial begin #1 $display(\"target=%0d\", target); $finish; end\n"
        "endmodule\n")
    image = run / "strength_query.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "strength_query",
                    str(ROOT / "rtl/strength_table.sv"), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    for line in output.splitlines():
        if line.startswith("target="):
            value = line.split("=", 1)[1].strip()
            if value.isdigit():
                return int(value)
    raise BenchError(f"strength table gave no target for band {band}: {output.strip()!r}")


def preset_timing(env, band, fine, strength, logic=None, settle_periods=0):
    """The reduced deck with the reference running and injection off, codes from static sources
    or, given logic (band, fine, strength to plusargs), from the co-simulated logic. f_ring is
    read over the reference period that follows settle_periods others."""
    run = env["dir"]
    vdd = env["vdd"]
    name = f"preset_b{band}_f{fine}"
    deck_path = run / f"{name}.sp"
    wr = run / f"{name}.txt"
    edges = [PRESET_EDGE + k * T_REF for k in range(settle_periods + 2)]
    t_stop = edges[-1] + PRESET_TAIL
    text = deck.deck_head(env, f"preset timing run, band {band} fine {fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, edges, t_stop)
    if logic is None:
        text += deck.static_codes(vdd, band, fine, strength)
    else:
        text += deck.cosim(vdd, logic(band, fine, strength))
    text += deck.ring_kick(vdd, band, fine)
    text += deck.control(wr, ["v(xtop.ph0)", "v(xtop.ph4)", "v(tsam)", "v(refb)"], t_stop, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / f"{name}.log", t_stop, wr)
    t = wave["time"]
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[tsam > PRESET_EDGE / 2]      # uic start-up can glitch tsam
    if tsam.size != len(edges):
        raise BenchError(f"expected {len(edges)} tsam edges in the preset timing run, found {tsam.size}")
    refb = crossings(t, wave["v(refb)"], vdd / 2, "rise")
    refb = refb[refb > PRESET_EDGE - 0.2e-9]
    if refb.size != len(edges):
        raise BenchError(f"expected {len(edges)} refb edges in the preset timing run, found {refb.size}")
    late = (t > PRESET_EDGE - 0.2e-9) & (t < PRESET_EDGE + T_REF / 2)
    low = crossings(t[late], wave["v(refb)"][late], 0.1 * vdd, "rise")
    high = crossings(t[late], wave["v(refb)"][late], 0.9 * vdd, "rise")
    if low.size == 0 or high.size == 0:
        raise BenchError("no whole rising refb edge in the preset timing run")
    ring = crossings_diff(t, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    return {"ring": ring, "tsam_delay": tsam[0] - PRESET_EDGE, "refb_delay": refb[0] - PRESET_EDGE,
            "refb_edge": abs(high[0] - low[0]), "f_ring": last_period_frequency(ring, tsam)}, cpu


def last_period_frequency(ring, tsam):
    """Ring frequency from the crossings between the last two tsam edges."""
    ring = np.asarray(ring, dtype=float)
    if len(tsam) < 2:
        raise BenchError(f"{len(tsam)} tsam edges, a reference period needs two")
    period = ring[(ring >= tsam[-2]) & (ring <= tsam[-1])]
    if period.size < 8:
        raise BenchError(f"only {period.size} ring crossings in one reference period")
    return (period.size - 1) / (period[-1] - period[0])


# PRESET SEARCH

# Band nearest 4 GHz at fine 128 by corner and temperature, from the kick runs K2 and K3 with the
# doubled wire loads, at each corner's own supply, each one band lower since the low bits' switches
# grew (osc bench run SW2 moved the bands at 4 GHz down by one at tt 25 C, ss 125 C and ff -40 C).
BAND_AT_TEMP = {("tt", 25): 8, ("tt", -40): 11, ("tt", 125): 6, ("ss", 125): 1, ("ss", -40): 4,
                ("ff", -40): 22, ("ff", 125): 15}
F_GUESS = 4.0e9
BAND_PERIOD = 0.095           # period added by one band code, of the band 0 fine 0 period
SUPPLY_EXPONENT = 1.3         # ring frequency against its supply, from the osc bench near 4 GHz
SEARCH_FINE = (0, FINE_MID, 255)
SEARCH_DWELL = 0.6e-9         # measured part of a setting, two crossings down to 3.35 GHz
SETTLE_ON = 0.2e-9            # after a change that only turns bits on
SETTLE_OFF = 0.75e-9          # an off plate charges to its bias through its resistors
SETTLE_COARSE = 0.6e-9        # the same, before a band that only picks the band and its neighbours
# The ring reads up to 5 MHz slow in the first nanosecond after the start (ss, band 2) and then
# creeps up by 0.3 to 0.4 MHz a nanosecond, so the fine codes are measured from this time on.
WARM_UP = 2.5e-9
CODE_EDGE = 10e-12
SEARCH_TAIL = 50e-12
SEARCH_WALKS = 4
# The sampler loads the ring more while tsam is high, so the ring runs slower with the reference
# running than in the stepped run. At the codes found, the timing runs read 0.57, 0.84 and 0.37 MHz
# below the stepped run's profile at tt, ss and ff.
RUNNING_SHIFT = -1.5e-4


def corner_vdd(corner):
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/ricochet.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise BenchError(f"no corner named {corner!r} in the limits")


def band_estimate(corner, temp, vdd, vdd_corner, f_target):
    """Band whose fine 128 lies nearest f_target, from the table and the supply's pull on the ring.

    Between the table's temperatures the band is interpolated, and a supply away from the corner's
    own moves the frequency by SUPPLY_EXPONENT percent a percent.
    """
    known = sorted((t, band) for (name, t), band in BAND_AT_TEMP.items() if name == corner)
    if not known:
        raise BenchError(f"no band guess for corner {corner!r}")
    temps, bands = zip(*known)
    band = float(np.interp(temp, temps, bands))
    ratio = (vdd / vdd_corner) ** SUPPLY_EXPONENT * F_GUESS / f_target
    band = ((1 + BAND_PERIOD * band) * ratio - 1) / BAND_PERIOD
    return int(min(max(round(band), 0), 31))


def first_settings(guess):
    """Fine codes of the guessed band, and its neighbours at fine 128."""
    return sorted({(guess, code) for code in SEARCH_FINE}
                  | {(band, FINE_MID) for band in (guess - 1, guess + 1) if 0 <= band <= 31})


def turns_off(old, new):
    """True when a band or fine bit that is on in old is off in new."""
    return bool((old[0] & ~new[0]) or (old[1] & ~new[1]))


def settle_time(previous, setting, profiles):
    if previous is None:
        return FIRST_SETTLE
    if not turns_off(previous, setting):
        return SETTLE_ON
    # a band that is run only at fine 128 needs its frequency within a few MHz, not a fine step
    return SETTLE_OFF if setting[0] in profiles else SETTLE_COARSE


def search_order(settings, profiles=()):
    """Settings in the order that gives the shortest run.

    The first setting starts with its off plates at rest, a step that only turns bits on settles at
    once, and a step that turns a bit off leaves a plate to charge to its bias. The bands
    in profiles carry fine codes and are measured settled, after the ring's own start.
    """
    from itertools import permutations
    settings = sorted(set(settings))
    if len(settings) > 8:
        raise BenchError(f"{len(settings)} settings in one stepped run, at most 8")
    return list(min(permutations(settings), key=lambda order: search_schedule(order, profiles)[-1][2]))


def search_schedule(order, profiles=(), dwell=SEARCH_DWELL):
    """(start, measured from, end, band, fine) of each setting of one stepped run."""
    rows = []
    time = 0.0
    previous = None
    for setting in order:
        settle = settle_time(previous, setting, profiles)
        if setting[0] in profiles:
            settle = max(settle, WARM_UP - time)
        rows.append((time, time + settle, time + settle + dwell, *setting))
        time += settle + dwell
        previous = setting
    return rows


def window_frequencies(rises, schedule):
    """Ring frequency over the measured part of each setting, from whole periods inside it."""
    rises = np.asarray(rises, dtype=float)
    values = []
    for _, begin, end, band, fine in schedule:
        inside = rises[(rises >= begin) & (rises <= end)]
        if inside.size < 2:
            raise BenchError(f"{inside.size} ring edges at band {band} fine {fine} in "
                             f"{(end - begin) * 1e9:.2f} ns: the ring does not oscillate")
        values.append((inside.size - 1) / (inside[-1] - inside[0]))
    return values


def fine_profile(frequencies, band):
    """Period at every code measured on band, relative to fine 128, as (codes, fractions)."""
    codes = sorted(code for b, code in frequencies if b == band)
    if FINE_MID not in codes or len(codes) < 2:
        raise BenchError(f"band {band} has no fine profile through code {FINE_MID}")
    periods = np.array([1 / frequencies[(band, code)] for code in codes])
    if np.any(np.diff(periods) <= 0):
        raise BenchError("fine tuning is not monotonic: " + ", ".join(
            f"{code} {frequencies[(band, code)] / 1e9:.4f}" for code in codes))
    return np.array(codes), periods * frequencies[(band, FINE_MID)] - 1


def fine_for_target(profile, f_mid, f_target):
    """Fine code and gain (Hz a code) for f_target on a band that runs at f_mid at fine 128.

    The profile is interpolated in period, and the gain is that of the segment the code falls in.
    """
    codes, fractions = profile
    wanted = f_mid / f_target - 1
    if not fractions[0] <= wanted <= fractions[-1]:
        raise BenchError(f"{f_target / 1e9:.4f} GHz is outside the fine range of the band at "
                         f"{f_mid / 1e9:.4f} GHz")
    code = int(min(max(round(float(np.interp(wanted, fractions, codes))), 0), 255))
    segment = min(max(int(np.searchsorted(codes, code)) - 1, 0), codes.size - 2)
    slope = (fractions[segment + 1] - fractions[segment]) / (codes[segment + 1] - codes[segment]) / f_mid
    period = (1 + float(np.interp(code, codes, fractions))) / f_mid
    return code, -slope / period ** 2


def preset_tolerance(gain):
    return max(1e6, abs(gain) / 2)


def nearest_band(bands, f_target):
    return min(bands, key=lambda band: (abs(bands[band] - f_target), band))


def missing_bands(bands, f_target):
    """Bands at fine 128 still to be run: the neighbours of the nearest band, or a jump toward the
    target from the band period fitted over the bands run so far when none brackets it."""
    band = nearest_band(bands, f_target)
    wanted = {band - 1, band + 1}
    beyond = f_target > max(bands.values()) or f_target < min(bands.values())
    if beyond and len(bands) >= 2:
        known = sorted(bands)
        slope, intercept = np.polyfit(known, [1 / bands[b] for b in known], 1)
        if slope > 0:
            jump = int(round((1 / f_target - intercept) / slope))
            wanted |= {jump - 1, jump, jump + 1}
    return sorted(b for b in wanted if 0 <= b <= 31 and b not in bands)


def stepped_run(env, order, profiles, tag):
    """Frequencies of the settings in one transient with the reference held low."""
    run = env["dir"]
    vdd = env["vdd"]
    schedule = search_schedule(order, profiles)
    # ngspice stops with a time step too small when the run ends on a window's end
    t_stop = schedule[-1][2] + SEARCH_TAIL
    name = f"preset_search_{tag}"
    deck_path = run / f"{name}.sp"
    wr = run / f"{name}.txt"
    first_band, first_fine = order[0]
    text = deck.deck_head(env, f"preset search, {len(order)} settings from band {first_band} fine {first_fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, [], t_stop)
    text += deck.stepped_codes(vdd, [(start, band, fine) for start, _, _, band, fine in schedule],
                               t_stop, CODE_EDGE)
    text += deck.ring_kick(vdd, first_band, first_fine)
    text += deck.control(wr, ["v(xtop.ph0)", "v(xtop.ph4)"], t_stop, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / f"{name}.log", t_stop, wr)
    rises = crossings_diff(wave["time"], wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    values = window_frequencies(rises, schedule)
    return dict(zip(order, values)), cpu, t_stop


def next_settings(frequencies, f_target):
    """Settings still to run: the bands that missing_bands asks for at fine 128, and the fine codes
    of the nearest band when it has none."""
    bands = {band: value for (band, fine), value in frequencies.items() if fine == FINE_MID}
    settings = {(band, FINE_MID) for band in missing_bands(bands, f_target)}
    nearest = nearest_band(bands, f_target)
    settings |= {(nearest, code) for code in SEARCH_FINE if (nearest, code) not in frequencies}
    return sorted(settings), bands, nearest


def search_codes(env, f_target, log=print):
    """Band, fine code, gain and the bands at fine 128, from stepped runs with the reference held."""
    guess = band_estimate(env["corner"], env["temp"], env["vdd"], corner_vdd(env["corner"]), f_target)
    settings = first_settings(guess)
    frequencies = {}
    cpu = 0.0
    for walk in range(SEARCH_WALKS):
        profiles = {band for band, fine in settings if fine != FINE_MID}
        order = search_order(settings, profiles)
        values, seconds, t_stop = stepped_run(env, order, profiles, str(walk))
        cpu += seconds
        frequencies.update(values)
        log(f"preset search {walk}: {len(order)} settings over {t_stop * 1e9:.2f} ns, "
            f"{seconds / 60:.2f} CPU minutes")
        for (band, fine), value in sorted(values.items()):
            log(f"ring band {band:2d} fine {fine:3d}: {value / 1e9:.4f} GHz")
        settings, bands, band = next_settings(frequencies, f_target)
        if not settings:
            break
    else:
        raise BenchError(f"no band brackets {f_target / 1e9:.4f} GHz after {SEARCH_WALKS} stepped runs")
    aim = f_target * (1 - RUNNING_SHIFT)
    fine, gain = fine_for_target(fine_profile(frequencies, band), bands[band], aim)
    return band, fine, gain, cpu, bands


def find_preset(env, f_target, log=print, logic=None, settle_periods=0):
    """Band, fine and strength for f_target, confirmed with the reference running.

    One stepped run gives the band and a first fine code, the strength comes from the RTL table,
    and at most two timing runs confirm the ring within the larger of 1 MHz and half a fine step.
    A bench that runs the logic co-simulated passes logic (band, fine, strength to plusargs), so
    that the timing runs take its own deck. settle_periods goes to preset_timing.
    """
    return confirm_preset(env, f_target, search_codes(env, f_target, log), log, logic,
                          settle_periods=settle_periods)


def confirm_preset(env, f_target, searched, log=print, logic=None, strength=None, settle_periods=0):
    """find_preset's timing runs, from what search_codes returned; strength, when given, is the
    table's code for the searched band, already read by the caller."""
    band, fine, gain, cpu, bands = searched
    if strength is None:
        strength = table_strength(env["dir"], band)
    tolerance = preset_tolerance(gain)
    measured = {}
    for _ in range(PRESET_TIMING_RUNS):
        if fine in measured:
            break
        timing, seconds = preset_timing(env, band, fine, strength, logic, settle_periods)
        cpu += seconds
        measured[fine] = timing
        log(f"preset band {band} fine {fine} strength {strength}: {timing['f_ring'] / 1e9:.5f} GHz "
            "with the reference running")
        if abs(timing["f_ring"] - f_target) <= tolerance:
            break
        fine = int(min(max(fine + round((f_target - timing["f_ring"]) / gain), 0), 255))
    best = min(measured, key=lambda code: abs(measured[code]["f_ring"] - f_target))
    timing = measured[best]
    if abs(timing["f_ring"] - f_target) > tolerance:
        raise BenchError(f"no preset within {tolerance / 1e6:.2f} MHz of {f_target / 1e9:.4f} GHz: band {band} "
                         f"fine {best} runs {(timing['f_ring'] - f_target) / 1e6:+.3f} MHz off")
    log(f"preset band {band} fine {best} strength {strength}, {(timing['f_ring'] - f_target) / 1e6:+.3f} MHz "
        f"against {tolerance / 1e6:.2f} MHz, {cpu / 60:.2f} CPU minutes")
    return Preset(band=band, fine=best, strength=strength, gain=gain, f_ring=timing["f_ring"],
                  tolerance=tolerance, ring=timing["ring"], edge=PRESET_EDGE,
                  tsam_delay=timing["tsam_delay"], refb_delay=timing["refb_delay"],
                  refb_edge=timing["refb_edge"], bands=bands, cpu=cpu)


# BENCH

def main():
    import argparse
    parser = argparse.ArgumentParser(description="preset codes near 4 GHz at one corner, outside sign-off")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    env = deck.standalone_environment(args.corner, ROOT / "build/preset" / args.corner)
    deck.prepare(env["dir"], logic=False)
    preset = find_preset(env, F_GUESS)
    print(f"band = {preset.band}")
    print(f"fine = {preset.fine}")
    print(f"strength = {preset.strength}")
    print(f"fine_gain_mhz = {preset.gain / 1e6:.4f}")
    print(f"ring_offset_mhz = {(preset.f_ring - F_GUESS) / 1e6:.4f}")
    print(f"tolerance_mhz = {preset.tolerance / 1e6:.4f}")
    print(f"tsam_delay_ps = {preset.tsam_delay * 1e12:.2f}")
    print(f"cpu_min = {preset.cpu / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"preset: error: {error}", file=sys.stderr)
        sys.exit(1)
