import math
import shutil
import subprocess
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import deck  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from tools.edges import crossings  # noqa: E402

VERILOG_A = ROOT / "model/ring_phase.va"
RTL_DIR = ROOT / "rtl"
LOGIC_WRAPPER = ROOT / "benches/loop_logic.sv"
KICK_POINTS_MAX = 24          # table size of the Verilog-A model
KICK_MERGE = 1e-12            # folded points closer than this are averaged
FRACTION_BITS = 16

# RUN SETTINGS
T_RECORD = 25e-12             # written record
T_STEP_MAX = 50e-12           # pre1 edges need only be seen, the kicks are placed by breakpoints
RESET_UNTIL = 0.3e-9
FIRST_EDGE = 1.0e-9           # one reference period with enable low before the arming edge
ENABLE_AFTER_ARM = 0.1e-9
PULSE_SIGMA = 10e-12
WINDOW_RAMP = 20e-12
READ_AFTER_TSAM = T_REF / 8   # the held error is read here, after the kick, before sel moves
LOGIC_DELAY = 10e-12          # d_cosim output delay
BRIDGE_DELAY = 1e-12
DAC_EDGE = 10e-12
RUN_DELAY = 50e-12            # codes that move with inj_en settle before the ring phase runs
SUPPLY_EDGE = 100e-12         # supply step, 0 to 100 %
RELTOL = 1e-6
# Cold starts and the self-test are read only at flag and code events, which came out the same
# at both tolerances at tt for less than half the CPU. The supply run keeps RELTOL, because its
# 0.25 mV step lies at the edge of the hold range and dropped the flag at 1e-4.
EVENT_RELTOL = 1e-4


class ModelError(BenchError):
    pass


@dataclass
class Params:
    f_free_hz: float              # ring at the held codes, reference running, injection off
    fine0: int                    # held fine code
    fine_gain_hz: float           # Hz per fine code, negative
    kick_offsets_s: list          # phase error before the injection, positive when the ring is early
    kick_s: list                  # change of that error caused by one injection
    tsam_delay_s: float           # refb edge to tsam
    band: int
    strength: int
    vdd: float
    n_word: float = 16.0
    divider_delay_s: float = 0.0  # ph0 edge to the prescaler state that tsam samples
    sample_offset_s: float = 0.0  # error at which the snapshot flips
    band_period_s: float = 0.0    # ring period per band code, used when the logic moves the band
    supply_sens: float = 0.0      # fraction of ring frequency per fraction of vdd
    kick_word: float = None       # word at which the kick curve was measured; n_word when not given

    def __post_init__(self):
        if self.kick_word is None:
            self.kick_word = self.n_word
        self.validate()

    def validate(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("kick_offsets_s", "kick_s"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ModelError(f"parameter {item.name} is not a number ({value!r})")
            if not math.isfinite(float(value)):
                raise ModelError(f"parameter {item.name} is not finite ({value!r})")
        for name, low, high in (("fine0", 0, 255), ("band", 0, 31), ("strength", 0, 15)):
            value = getattr(self, name)
            if int(value) != value or not low <= value <= high:
                raise ModelError(f"parameter {name} must be a code from {low} to {high} ({value!r})")
        if self.fine_gain_hz >= 0:
            raise ModelError(f"fine_gain_hz must be negative, the ring slows as fine rises ({self.fine_gain_hz})")
        if not 13.875 <= self.n_word <= 18.25:
            raise ModelError(f"n_word {self.n_word} is outside the word range")
        if not 13.875 <= self.kick_word <= 18.25:
            raise ModelError(f"kick_word {self.kick_word} is outside the word range")
        if abs(self.n_word * 2 ** FRACTION_BITS - round(self.n_word * 2 ** FRACTION_BITS)) > 1e-6:
            raise ModelError(f"n_word {self.n_word} is not a multiple of 2^-{FRACTION_BITS}")
        if abs(self.f_free_hz / (self.n_word * F_REF) - 1) > 0.2:
            raise ModelError(f"f_free_hz {self.f_free_hz:.6g} is more than 20% off the word")
        if not 0 <= self.band_period_s < 0.1 / self.f_free_hz:
            raise ModelError(f"band_period_s {self.band_period_s!r} is not a step of the ring period")
        if not abs(self.sample_offset_s) < 0.25 / self.f_free_hz:
            raise ModelError(f"sample_offset_s {self.sample_offset_s!r} is a quarter ring period or more")
        if not 0 < self.tsam_delay_s < T_REF / 4:
            raise ModelError(f"tsam_delay_s {self.tsam_delay_s!r} must lie between 0 and a quarter period")
        if not 0.3 < self.vdd < 1.2:
            raise ModelError(f"vdd {self.vdd!r} is not a supply voltage")
        if not 0 <= self.supply_sens < 5:
            raise ModelError(f"supply_sens {self.supply_sens!r} is not a ring's supply sensitivity (0 to 5)")
        if not 0 <= self.divider_delay_s < 0.5 / (self.n_word * F_REF):
            raise ModelError(f"divider_delay_s {self.divider_delay_s!r} must lie within half a ring period")
        kick_table(self)


def scaled_kick(params):
    """The measured kick curve moved from kick_word to n_word with the ring period.

    The injection window opens and closes on replica stages of the ring, so it lasts a fixed
    fraction of the ring period at every word, and the kick is taken as a fixed curve of phase:
    offsets and kicks both scale with the period, by kick_word / n_word. This is the first-order
    model; the injector's strength against the ring's own drive at another word is not modelled.
    """
    try:
        offsets = np.asarray(params.kick_offsets_s, dtype=float)
        kicks = np.asarray(params.kick_s, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the kick curve holds a value that is not a number") from None
    scale = params.kick_word / params.n_word
    return offsets * scale, kicks * scale


def kick_table(params):
    """The measured kick curve at n_word folded onto one half ring period, checked.

    Injectors k and k + 4 short the same pair, so the kick repeats every half ring period. The
    measured points must reach past a quarter period on both sides of the restoring zero, which
    takes them past both unstable zeros, and every point is folded into the half period that
    starts at the first one. Points that land within KICK_MERGE of each other are averaged.
    """
    offsets, kicks = scaled_kick(params)
    return fold_kick(offsets, kicks, params.n_word)


def restoring_zero(offsets, kicks):
    """Error where the kick falls through zero most steeply, between the two points either side."""
    change = np.flatnonzero((kicks[:-1] > 0) & (kicks[1:] <= 0))
    if change.size == 0:
        raise ModelError("the kick curve never falls through zero, so it has no lock point")
    i = change[np.argmax(kicks[change] - kicks[change + 1])]
    return offsets[i] - kicks[i] * (offsets[i + 1] - offsets[i]) / (kicks[i + 1] - kicks[i])


def fold_kick(offsets, kicks, n_word):
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if offsets.ndim != 1 or kicks.ndim != 1 or offsets.size != kicks.size:
        raise ModelError(f"kick curve: {offsets.size} offsets and {kicks.size} kicks")
    if offsets.size < 4:
        raise ModelError(f"kick curve has {offsets.size} points, at least 4 are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(kicks))):
        raise ModelError("kick curve holds a value that is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise ModelError("kick offsets must increase")
    half = 0.5 / (n_word * F_REF)
    if offsets[0] <= -half or offsets[-1] >= half:
        raise ModelError("kick offsets must lie within half a ring period")
    if np.any(np.abs(kicks) >= half):
        raise ModelError("a kick of half a ring period or more is not a measured kick")
    zero = restoring_zero(offsets, kicks)
    quarter = half / 2
    if offsets[0] > zero - quarter or offsets[-1] < zero + quarter:
        raise ModelError(f"the kick curve from {offsets[0] * 1e12:+.2f} to {offsets[-1] * 1e12:+.2f} ps does not "
                         f"reach a quarter period ({quarter * 1e12:.2f} ps) past its zero at {zero * 1e12:+.2f} ps "
                         "on both sides")

    # FOLD ONTO ONE HALF PERIOD
    start = offsets[0]
    folded = start + np.mod(offsets - start, half)
    order = np.argsort(folded, kind="stable")
    points = [[x, y] for x, y in zip(folded[order], kicks[order])]
    merged = True
    while merged and len(points) > 1:
        merged = False
        for i in range(len(points)):
            j = (i + 1) % len(points)
            gap = points[j][0] - points[i][0] + (half if j == 0 else 0.0)
            if gap < KICK_MERGE:
                x = 0.5 * (points[i][0] + points[j][0] + (half if j == 0 else 0.0))
                y = 0.5 * (points[i][1] + points[j][1])
                points[i] = [x - half if x >= start + half else x, y]
                del points[j]
                points.sort()
                merged = True
                break
    xs = np.array([x for x, _ in points])
    ys = np.array([y for _, y in points])
    if not 2 <= xs.size <= KICK_POINTS_MAX:
        raise ModelError(f"the folded kick curve has {xs.size} points, 2 to {KICK_POINTS_MAX} are needed")
    return xs, ys


def kick_slopes(xs, ys, half):
    """Monotone cubic slopes (Fritsch and Carlson) of the folded curve, closed around the half period."""
    x_next = np.append(xs[1:], xs[0] + half)
    y_next = np.append(ys[1:], ys[0])
    widths = x_next - xs
    secant = (y_next - ys) / widths
    slopes = np.empty_like(xs)
    for i in range(xs.size):
        left, right = secant[i - 1], secant[i]
        if left * right <= 0:
            slopes[i] = 0.0
        else:
            w_left = 2 * widths[i] + widths[i - 1]
            w_right = widths[i] + 2 * widths[i - 1]
            slopes[i] = (w_left + w_right) / (w_left / left + w_right / right)
    return slopes


def kick_at(params, errors):
    """Kick for the given errors, interpolated exactly as the Verilog-A model does, on the folded
    curve repeated every half ring period."""
    xs, ys = kick_table(params)
    return folded_kick_at(xs, ys, 0.5 / (params.n_word * F_REF), errors)


def folded_kick_at(xs, ys, half, errors):
    slopes = kick_slopes(xs, ys, half)
    x_all = np.append(xs, xs[0] + half)
    y_all = np.append(ys, ys[0])
    s_all = np.append(slopes, slopes[0])
    errors = np.asarray(errors, dtype=float)
    wrapped = errors - half * np.floor((errors - xs[0]) / half)
    segment = np.clip(np.searchsorted(x_all, wrapped, side="right") - 1, 0, xs.size - 1)
    h = x_all[segment + 1] - x_all[segment]
    t = (wrapped - x_all[segment]) / h
    return (y_all[segment] * (2 * t**3 - 3 * t**2 + 1) + h * s_all[segment] * (t**3 - 2 * t**2 + t)
            + y_all[segment + 1] * (3 * t**2 - 2 * t**3) + h * s_all[segment + 1] * (t**3 - t**2))


def drift_per_period(params):
    """Change of the error over one reference period from the ring's offset at the held codes."""
    f_nom = params.n_word * F_REF
    return (params.f_free_hz - f_nom) / f_nom * T_REF


def lock_error(params):
    """Error that the held codes settle to, where the kick cancels the drift of one period."""
    kick_table(params)
    zero = restoring_zero(*scaled_kick(params))
    drift = drift_per_period(params)
    quarter = 0.25 / (params.n_word * F_REF)
    grid = np.linspace(zero - quarter, zero + quarter, 4001)
    balance = kick_at(params, grid) + drift
    change = np.flatnonzero((balance[:-1] > 0) & (balance[1:] <= 0))
    if change.size == 0:
        raise ModelError(f"no error inside the kick curve holds a drift of {drift * 1e12:.3f} ps a period")
    nearest = change[np.argmin(np.abs(grid[change] - zero))]
    low, high = grid[nearest], grid[nearest + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if kick_at(params, middle) + drift > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def worst_spur_dbc(time, lead, f_carrier, start, periods, samples=16):
    """Worst spur of the output in dBc and its offset in Hz, from the lead of its phase on the
    ideal ramp (s) over whole reference periods from start.

    The lead is resampled samples times a reference period, and the change from the first
    sample to the one a whole record later, a frequency offset, is removed as a ramp. Each DFT bin gives the peak phase theta = 2 pi f_carrier a, and the
    spur is 20 log10(theta / 2) for narrowband phase modulation. DC and whole multiples of the
    reference are left out, because those are the reference spur and not a fractional one.
    """
    time = np.asarray(time, dtype=float)
    lead = np.asarray(lead, dtype=float)
    if time.ndim != 1 or lead.shape != time.shape or time.size < 2:
        raise ModelError("time and lead must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(lead))):
        raise ModelError("time or lead holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not increase")
    if int(periods) != periods or periods < 4 or f_carrier <= 0:
        raise ModelError(f"{periods!r} periods at {f_carrier!r} Hz cannot give a spectrum")
    count = int(periods) * samples
    grid = start + np.arange(count + 1) * (T_REF / samples)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ModelError(f"the record covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not the "
                         f"{periods} periods from {start * 1e9:.3f} ns")
    phase = np.interp(grid, time, lead)
    phase = phase[:-1] - (phase[-1] - phase[0]) * np.arange(count) / count
    amplitude = 2 * np.abs(np.fft.rfft(phase)) / count
    bins = np.arange(amplitude.size)
    keep = (bins > 0) & (bins % int(periods) != 0) & (bins < count / 2)
    worst = bins[keep][np.argmax(amplitude[keep])]
    theta = 2 * np.pi * f_carrier * amplitude[worst]
    offset = worst / (periods * T_REF)
    return (float(20 * np.log10(theta / 2)) if theta > 0 else float("-inf")), float(offset)


def settling_bandwidth_mhz(times, codes, smallest=3):
    """Closed-loop bandwidth of a first-order loop from the codes it steps through, in MHz.

    The distance of each code from the last one is fitted as an exponential in time by least
    squares on its logarithm, and the bandwidth is 1 / (2 pi tau). Codes within smallest of
    the last are left out, because rounding sets them more than the loop does.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times.ndim != 1 or codes.shape != times.shape:
        raise ModelError("times and codes must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(codes))):
        raise ModelError("a time or code is not finite")
    if np.any(np.diff(times) <= 0):
        raise ModelError("times do not increase")
    distance = codes - codes[-1]
    used = np.abs(distance) >= smallest
    if np.count_nonzero(used) < 3:
        raise ModelError(f"{np.count_nonzero(used)} codes lie {smallest} or more from the last, 3 are needed")
    if np.any(np.sign(distance[used]) != np.sign(distance[used][0])):
        raise ModelError("the codes cross their final value, which a first-order loop does not do")
    slope = np.polyfit(times[used], np.log(np.abs(distance[used])), 1)[0]
    if slope >= 0:
        raise ModelError("the codes move away from their final value")
    return float(-slope / (2 * np.pi) / 1e6)


def supply_step_figures(steps, vdd, relock_mv=None, relock_both=True):
    """Largest supply step held and smallest lost (mV), and the worst relock time (s) of the steps
    of relock_mv, from the lock flag around each step. With relock_both the relock size must have
    been stepped both ways, and without it one step of that size is enough.

    steps holds (size_mv, time, flag, t_step, t_end) for every step, the size signed, and only
    [t_step, t_end] of each flag is read. The flag must be up at t_step. A size is held when it was
    stepped both ways and the flag never fell, and lost when any of its steps dropped the flag. A
    step that kept the flag relocks in zero time, and one whose flag did not rise again by t_end
    leaves the relock time at None.
    """
    outcomes = []
    for entry in steps:
        try:
            size, time, flag, t_step, t_end = entry
            size, t_step, t_end = float(size), float(t_step), float(t_end)
            time = np.asarray(time, dtype=float)
            flag = np.asarray(flag, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"a supply step is not (size_mv, time, flag, t_step, t_end): {entry!r:.80}") from None
        if size == 0 or not all(math.isfinite(value) for value in (size, t_step, t_end)):
            raise ModelError(f"supply step of {size!r} mV at {t_step!r} s is not a step")
        if time.ndim != 1 or flag.shape != time.shape or time.size < 2:
            raise ModelError(f"{size:+g} mV step: time and flag must be 1-D arrays of equal length")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(flag))):
            raise ModelError(f"{size:+g} mV step: time or flag holds a value that is not finite")
        if np.any(np.diff(time) <= 0):
            raise ModelError(f"{size:+g} mV step: time does not increase")
        if not time[0] <= t_step < t_end <= time[-1]:
            raise ModelError(f"{size:+g} mV step: {t_step!r} to {t_end!r} s lies outside the record")
        inside = (time >= t_step) & (time <= t_end)
        high = flag[inside] > vdd / 2
        if not high[0]:
            raise ModelError(f"{size:+g} mV step came with the lock flag down")
        low = np.flatnonzero(~high)
        if low.size == 0:
            outcomes.append((size, False, 0.0))
            continue
        again = np.flatnonzero(high[low[0]:])
        relock = float(time[inside][low[0] + again[0]] - t_step) if again.size else None
        outcomes.append((size, True, relock))
    if not outcomes:
        raise ModelError("no supply steps")

    sizes = sorted({abs(size) for size, _, _ in outcomes})
    lost = [size for size in sizes if any(fell for step, fell, _ in outcomes if abs(step) == size)]
    for size in sizes:
        signs = {math.copysign(1, step) for step, _, _ in outcomes if abs(step) == size}
        if size not in lost and len(signs) < 2:
            raise ModelError(f"the {size:g} mV step held but was not made in both directions")
    held = [size for size in sizes if size not in lost]
    relock = None
    if relock_mv is not None:
        relocks = [(step, time) for step, _, time in outcomes if abs(step) == relock_mv]
        if not relocks:
            raise ModelError(f"no {relock_mv:g} mV step for the relock time")
        if relock_both and {math.copysign(1, step) for step, _ in relocks} != {-1.0, 1.0}:
            raise ModelError(f"the {relock_mv:g} mV step for the relock time was not made in both directions")
        times = [time for _, time in relocks]
        relock = None if None in times else max(times)
    return {
        "held_mv": max(held) if held else 0.0,
        "lost_mv": min(lost) if lost else None,
        "relock_s": relock,
        "fell": [(size, fell) for size, fell, _ in outcomes],
    }


# RUN FOLDER

# Images that compile_shared built, linked into every later run folder instead of compiled there
_shared_images = None


def compile_images(directory):
    """Compiles the Verilog-A ring and the logic into directory and returns both paths."""
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    for tool in ("openvaf", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    osdi = directory / "ring_phase.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {VERILOG_A.name}:\n{result.stdout}{result.stderr}")
    # ngspice lowers the case of sim_args, so the image gets a lower-case name
    image = directory / "loop_logic.vvp"
    sources = sorted(RTL_DIR.glob("*.sv")) + [LOGIC_WRAPPER]
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", str(image)]
                            + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed on the logic:\n{result.stdout}{result.stderr}")
    return osdi, image


def compile_shared(directory):
    """Compiles the images once into directory for every run folder prepared after it, so that
    runs in parallel do not compile the same sources side by side."""
    global _shared_images
    _shared_images = compile_images(directory)
    return _shared_images


def prepare(run_dir):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if _shared_images is None:
        osdi, _ = compile_images(run_dir)
    else:
        osdi, image = _shared_images
        if not (osdi.is_file() and image.is_file()):
            raise ModelError(f"the shared images in {image.parent} are gone")
        link = run_dir / "loop_logic.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return run_dir


# DECK

def _pwl(points):
    return "PWL(" + " ".join(f"{time:.9e} {value:.9g}" for time, value in points) + ")"


def tsam_timing(tsams, t_stop):
    """Sources for the time from the nearest tsam edge (ps) and the window around each edge.

    The time jumps halfway between edges, where the window is closed, so nothing in the
    model sees the jump.
    """
    bounds = [0.0] + [0.5 * (a + b) for a, b in zip(tsams[:-1], tsams[1:])] + [t_stop]
    delta, window = [], []
    for index, tsam in enumerate(tsams):
        start, end = bounds[index], bounds[index + 1]
        if index > 0:
            start += 0.5e-12
        for time in sorted({start, tsam - 6 * PULSE_SIGMA, tsam, tsam + 6 * PULSE_SIGMA, end}):
            if start <= time <= end:
                delta.append((time, (time - tsam) * 1e12))
        opened = max(start + 2 * WINDOW_RAMP, tsam - 0.4 * T_REF)
        closed = min(end - 2 * WINDOW_RAMP, tsam + 0.4 * T_REF)
        if index == 0:
            window.append((0.0, 0.0))
        window += [(opened - WINDOW_RAMP, 0.0), (opened, 1.0), (closed, 1.0), (closed + WINDOW_RAMP, 0.0)]
    window.append((t_stop, 0.0))
    return "\n".join(["* TSAM TIMING", f"vtdelta tdelta 0 {_pwl(delta)}", f"vwindow window 0 {_pwl(window)}", ""])


def model_card(params, t_origin, strength_scaled=False):
    offsets, kicks = kick_table(params)
    f_nom = params.n_word * F_REF
    values = {
        "f_nom": f_nom, "t_ref": T_REF, "t_origin": t_origin,
        "f_free": params.f_free_hz, "fine_ref": params.fine0, "fine_gain": params.fine_gain_hz,
        "band_ref": params.band, "band_period": params.band_period_s,
        "vdd0": params.vdd, "supply_sens": params.supply_sens, "vdd": params.vdd,
        "strength_ref": params.strength, "strength_scaled": 1 if strength_scaled else 0,
        "pulse_sigma": PULSE_SIGMA, "divider_delay": params.divider_delay_s,
        "sample_offset": params.sample_offset_s, "kick_n": offsets.size,
    }
    for i, (offset, kick) in enumerate(zip(offsets, kicks)):
        values[f"kick_x{i}"] = offset
        values[f"kick_y{i}"] = kick
    lines = [".model ring ring_phase"]
    lines += [f"+ {name}={value:.12g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def logic(params, plusargs, enable_at, run_from_start=False):
    vdd = params.vdd
    args = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    outputs = deck.CODE_OUTPUTS + deck.FLAG_OUTPUTS
    seld = [f"seld{k}" for k in range(8)]
    analog_out = [name for name in deck.CODE_OUTPUTS if name not in seld] + [f"sel{k}" for k in range(8)]
    lines = [
        "* LOGIC",
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        f"t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
        f".model inverted d_inverter(rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f".model flop d_dff(clk_delay={BRIDGE_DELAY} set_delay={BRIDGE_DELAY} reset_delay={BRIDGE_DELAY} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        ".model high d_pullup",
        f'.model logic d_cosim simulation="ivlng" delay={LOGIC_DELAY} sim_args=["loop_logic.vvp" {args}]',
        f"vrst_n rst_n 0 PWL(0 0 {RESET_UNTIL:.4e} 0 {RESET_UNTIL + 20e-12:.4e} {vdd})",
        f"venable enable 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {vdd})",
        f".model gate d_and(rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        "alogic_in [ref rst_n enable pre1 spre0 spre1 " + " ".join(f"snap{k}" for k in range(8)) + "] ["
        + " ".join("d_" + name for name in ["ref_raw"] + deck.LOGIC_INPUTS[1:]) + "] to_logic",
        "* ref_en gates the reference as the NAND of the reference buffer does",
        "aref_gate [d_ref_raw d_ref_en] d_refb gate",
        "alogic [" + " ".join("d_" + name for name in deck.LOGIC_INPUTS) + "] ["
        + " ".join("d_" + name for name in outputs) + "] logic",
        "",
        "* RETIME ON REFBN",
        "arefbn d_refb d_refbn inverted",
    ]
    lines += [f"aretime{k} d_seld{k} d_refbn NULL NULL d_sel{k} NULL flop" for k in range(8)]
    lines.append("")
    if run_from_start:
        lines.append(f"vrun run 0 {vdd}")
    else:
        # the ring phase stays on the ideal ramp until injection is enabled, so the error
        # at the first injection is set by the phase origin alone
        lines += [f".model run_flop d_dff(clk_delay={RUN_DELAY} set_delay={BRIDGE_DELAY} "
                  f"reset_delay={BRIDGE_DELAY} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
                  "apull d_one high", "areset d_rst_n d_reset inverted",
                  "arun d_one d_inj_en NULL d_reset d_run NULL run_flop",
                  "arun_out [d_run] [run] from_logic"]
    lines.append("aout [" + " ".join("d_" + name for name in analog_out) + "] [" + " ".join(analog_out)
                 + "] from_logic")
    lines.append("aflags [" + " ".join("d_" + name for name in deck.FLAG_OUTPUTS) + "] ["
                 + " ".join("flag_" + name for name in deck.FLAG_OUTPUTS) + "] from_logic")
    lines.append(f"bwindow_open window_open 0 V={{v(window) * min(max(v(flag_ref_en) / {vdd:.4f}, 0), 1)}}")
    return "\n".join(lines) + "\n"


def ring_instance():
    ports = (["tdelta", "window_open", "run", "inj_en"] + [f"sel{k}" for k in range(8)]
             + [f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)]
             + [f"str{i}" for i in range(4)] + ["vsense", "pre1", "spre0", "spre1"]
             + [f"snap{k}" for k in range(8)] + ["inj_error", "lead"])
    return "* RING\nnring " + " ".join(ports) + " ring\n"


def code_lets(vdd):
    """Control lines that read the fine and band codes from their bit lines as numbers."""
    fine = " + ".join(f"{2 ** i}*v(fine{i})" for i in range(8))
    band = " + ".join(f"{2 ** i}*v(band{i})" for i in range(5))
    return [f"let fine_code = ({fine}) / {vdd:.6g}", f"let band_code = ({band}) / {vdd:.6g}"]


def control(wr_name, vectors, t_stop, record=T_RECORD, vdd=0.7, stop_when=None):
    # The written record is resampled on a uniform grid, because the solver's own points
    # are far too many for a long run, and the codes are written as numbers. A run that
    # stops on a condition keeps its own points, because the resampled grid would run on
    # to t_stop past the stop.
    pointer = " + ".join(f"{k}*v(sel{k})" for k in range(1, 8))
    selected = " + ".join(f"v(sel{k})" for k in range(8))
    # only what is written is kept, which holds the memory of a long run down
    saved = ([vector for vector in vectors if vector.startswith("v(")] + [f"v(fine{i})" for i in range(8)]
             + [f"v(sel{k})" for k in range(8)] + [f"v(band{i})" for i in range(5)])
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(sorted(set(saved))),
        f"stop when {stop_when}" if stop_when else "",
        f"tran {record:.3e} {t_stop:.9e} 0 {T_STEP_MAX:.3e} uic",
        "" if stop_when else "linearize",
        *code_lets(vdd),
        f"let pointer_code = ({pointer}) / {vdd:.6g}",
        f"let sel_count = ({selected}) / {vdd:.6g}",
        f"wrdata {wr_name} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
        "",
    ])


# RUNS

def _plan(params, periods, step_s, step_after):
    """Reference edges, the index of the first injection's edge, and the stop time."""
    if int(periods) != periods or periods < 1:
        raise ModelError(f"periods must be a positive whole number ({periods!r})")
    arm = 1
    first = arm + 1
    rises = [FIRST_EDGE + index * T_REF for index in range(first + periods)]
    for index in range(first + step_after, len(rises)):
        rises[index] += step_s
    tsams = [rise + params.tsam_delay_s for rise in rises]
    t_stop = tsams[first + periods - 1] + READ_AFTER_TSAM + 0.1e-9
    t_stop = math.ceil(t_stop / T_RECORD) * T_RECORD      # the resampled record ends on its grid
    return rises, tsams, arm, first, t_stop


def _run(run_dir, params, start_error_s, periods, track, step_s=0.0, step_after=0, name="settle", supply_v=0.0,
         reenable=False):
    if not isinstance(params, Params):
        raise ModelError(f"params must be a Params, not {type(params).__name__}")
    params.validate()
    for label, value in (("start error", start_error_s), ("step", step_s), ("supply offset", supply_v)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ModelError(f"{label} {value!r} is not a number")
    period = 1 / (params.n_word * F_REF)
    if abs(start_error_s) >= 0.5 * period:
        raise ModelError(f"start error {start_error_s!r} is half a ring period or more")
    run_dir = prepare(run_dir)
    vdd = params.vdd
    f_nom = params.n_word * F_REF
    rises, tsams, arm, first, t_stop = _plan(params, periods, step_s, step_after)

    # phase origin: the ring leads node 0 of the first injection's tsam by start_error_s
    armed = rises[arm] + T_REF / 2 + BRIDGE_DELAY + LOGIC_DELAY + RUN_DELAY + DAC_EDGE / 2
    f_run = params.f_free_hz * (1 + params.supply_sens * supply_v / vdd)
    lead_at_first = (f_run - f_nom) / f_nom * (tsams[first] - armed)
    t_origin = tsams[first] - start_error_s + lead_at_first

    plusargs = {"fcw": int(round(params.n_word * 2 ** FRACTION_BITS)), "manual": 1, "band": params.band,
                "fine": params.fine0, "str": params.strength, "track": 1 if track else 0, "pointer": 0}
    text = "\n".join([f"* ricochet-edge loop model, {name} run", f".option method=trap reltol={RELTOL:g}", ""])
    text += deck.reference(vdd, rises, t_stop)
    text += tsam_timing(tsams, t_stop)
    text += logic(params, plusargs, rises[arm] + ENABLE_AFTER_ARM)
    text += f"vsense vsense 0 {vdd + supply_v:.9g}\n"
    text += ring_instance()
    text += model_card(params, t_origin)
    vectors = ["v(inj_en)", "v(run)", "v(inj_error)", "v(lead)", "v(pre1)", "v(spre0)", "v(spre1)", "v(snap0)",
               "v(flag_lock)", "fine_code", "pointer_code", "sel_count"]
    text += control(f"{name}.txt", vectors, t_stop, vdd=vdd)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run_dir / f"{name}.log", t_stop, run_dir / f"{name}.txt")
    missing = [vector for vector in vectors if vector not in wave]
    if missing:
        raise ModelError(f"{name}: vectors {', '.join(missing)} missing from the run")
    return _results(wave, params, tsams, first, periods, cpu, name, reenable)


def _results(wave, params, tsams, first, periods, cpu, name, reenable=False):
    t = wave["time"]
    vdd = params.vdd
    enabled = crossings(t, wave["v(inj_en)"], vdd / 2, "rise")
    if enabled.size == 0 or (enabled.size > 1 and not reenable):
        raise ModelError(f"{name}: inj_en rose {enabled.size} times, once is expected")
    tsams = np.asarray(tsams)
    injections = tsams[tsams > enabled[0]]
    if params.n_word != round(params.n_word) and injections[0] != tsams[first]:
        # in fractional mode the start phase holds for one reference edge only
        raise ModelError(f"{name}: the first injection came at {injections[0] * 1e9:.3f} ns, "
                         f"not at {tsams[first] * 1e9:.3f} ns")
    injections = injections[:periods]
    if injections.size < periods:
        raise ModelError(f"{name}: {injections.size} injections of {periods} inside the run")
    reads = injections + READ_AFTER_TSAM
    if reads[-1] > t[-1]:
        raise ModelError(f"{name}: the run ends before the last injection was read")
    error = np.interp(reads, t, wave["v(inj_error)"]) * 1e-12
    fine = np.rint(np.interp(injections, t, wave["fine_code"])).astype(int)
    pointer = np.rint(np.interp(reads, t, wave["pointer_code"])).astype(int)
    if np.any(np.abs(np.interp(reads, t, wave["sel_count"]) - 1) > 0.01):
        raise ModelError(f"{name}: the select is not one-hot at every injection")
    if not np.all(np.isfinite(error)):
        raise ModelError(f"{name}: the model's error is not finite")
    locked = crossings(t, wave["v(flag_lock)"], vdd / 2, "rise", hysteresis=0.0)
    # the lead on the ideal ramp is the output's phase deviation, kept for spur analysis
    return {"tsam": injections, "error": error, "fine": fine, "pointer": pointer, "cpu_s": cpu,
            "time": t, "lead": wave["v(lead)"] * 1e-12, "enabled_at": enabled,
            "injecting": np.interp(injections, t, wave["v(inj_en)"]) > vdd / 2,
            "lock_flag_at": locked, "lock_flag_end": bool(wave["v(flag_lock)"][-1] > vdd / 2)}


def settling_run(run_dir, params, start_error_s, periods=100, track=True, supply_v=0.0, reenable=False):
    """The model with the logic in manual mode from start_error_s at the first injection, for periods
    reference periods, the ring's supply supply_v from vdd; the error (s) at each injection is
    positive when the ring is early. With reenable the logic may drop injection and enable it again."""
    return _run(run_dir, params, start_error_s, periods, track, name="settle", supply_v=supply_v,
                reenable=reenable)


def step_run(run_dir, params, step_s, periods=22, step_after=2):
    """The model started in lock with the fine code held, the reference delayed by step_s from
    injection step_after on, so the error rises by step_s there."""
    if int(step_after) != step_after or not 0 <= step_after < periods:
        raise ModelError(f"step_after must be a whole number below periods ({step_after!r})")
    return _run(run_dir, params, lock_error(params), periods, False, step_s=step_s,
                step_after=int(step_after), name="step")


def supply_source(vdd, steps, t_stop, arm_at=None):
    """Supply of the ring model: vdd, moved to vdd + level at each (time, level) of steps over SUPPLY_EDGE.
    With arm_at, supply_arm rises there for a stop condition."""
    points = [(0.0, vdd)]
    for time, level in steps:
        if not (math.isfinite(time) and math.isfinite(level)) or abs(level) >= 0.1 * vdd:
            raise ModelError(f"supply step ({time!r}, {level!r}) is not a small move of vdd")
        if time <= points[-1][0] or time + SUPPLY_EDGE >= t_stop:
            raise ModelError(f"supply step at {time:.4e} s is not after the last one and inside the run")
        points += [(time, points[-1][1]), (time + SUPPLY_EDGE, vdd + level)]
    points.append((t_stop, points[-1][1]))
    text = f"vsense vsense 0 {_pwl(points)}\n"
    if arm_at is not None:
        if not 0 < arm_at < t_stop:
            raise ModelError(f"stop armed at {arm_at!r} s, outside the run")
        text += f"vsupply_arm supply_arm 0 {_pwl([(0.0, 0.0), (arm_at, 0.0), (arm_at + 1e-12, 1.0), (t_stop, 1.0)])}\n"
    return text


SEQUENCER_RECORD = 100e-12


def sequencer_timing(params, duration_s, record=SEQUENCER_RECORD):
    """Reference edges, tsam edges and stop time of a run from reset for duration_s."""
    count = int(math.ceil(duration_s / T_REF))
    rises = [FIRST_EDGE + index * T_REF for index in range(count)]
    tsams = [rise + params.tsam_delay_s for rise in rises]
    return rises, tsams, math.ceil((tsams[-1] + 0.5e-9) / record) * record


def _sequencer_run(run_dir, params, word, duration_s, selftest, vectors, stop_when, name, supply=(), arm_at=None,
                   reltol=RELTOL):
    if not isinstance(params, Params):
        raise ModelError(f"params must be a Params, not {type(params).__name__}")
    params = replace(params, n_word=word)
    if params.band_period_s <= 0:
        raise ModelError("a cold start needs the band tuning (band_period_s)")
    run_dir = prepare(run_dir)
    vdd = params.vdd
    rises, tsams, t_stop = sequencer_timing(params, duration_s)

    plusargs = {"fcw": int(round(word * 2 ** FRACTION_BITS)), "manual": 0, "selftest": 1 if selftest else 0}
    text = "\n".join([f"* ricochet-edge loop model, {name} at word {word}", f".option method=trap reltol={reltol:g}",
                       ""])
    text += deck.reference(vdd, rises, t_stop)
    text += tsam_timing(tsams, t_stop)
    text += logic(params, plusargs, RESET_UNTIL + 0.1e-9, run_from_start=True)
    text += supply_source(vdd, supply, t_stop, arm_at)
    text += ring_instance()
    text += model_card(params, 0.0, strength_scaled=True)
    text += control(f"{name}.txt", vectors, t_stop, SEQUENCER_RECORD, vdd, stop_when=stop_when)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(text)
    # the finish is checked by the caller, because a run that stops on a flag ends early
    wave, cpu = deck.ngspice(deck_path, run_dir / f"{name}.log", 0.0, run_dir / f"{name}.txt")
    missing = [vector for vector in vectors if vector not in wave]
    if missing:
        raise ModelError(f"{name}: vectors {', '.join(missing)} missing from the run")
    return wave, cpu, np.asarray(rises), t_stop


def cold_start_run(run_dir, params, word, duration_s, stop_at_lock=True):
    """The whole sequencer from reset (+manual=0) at the given word, for duration_s.

    The ring is the fitted model around the measured codes, with its period linear in the
    band and fine codes, and the kick scaled by the strength code against the measured one.
    Returns the time from reset to the first lock flag (None without one), the codes at the
    end, the flags at the end and the CPU seconds. With stop_at_lock the run ends at the flag.
    """
    vdd = params.vdd if isinstance(params, Params) else 0.0
    flag_names = ["lock", "lol", "cal_fail"]
    vectors = ["v(inj_en)", "fine_code", "band_code"] + [f"v(flag_{flag})" for flag in flag_names]
    wave, cpu, rises, t_stop = _sequencer_run(
        run_dir, params, word, duration_s, False, vectors,
        f"v(flag_lock) > {vdd / 2:.4f}" if stop_at_lock else None, "cold", reltol=EVENT_RELTOL)
    t = wave["time"]
    if t[-1] < t_stop * (1 - 1e-6) and not (stop_at_lock and wave["v(flag_lock)"][-1] > vdd / 2):
        raise ModelError(f"cold start: analysis stopped at {t[-1]:.4e} s of {t_stop:.4e} s without a lock flag")
    return cold_start_record(wave, rises, vdd, flag_names, cpu)


def cold_start_record(wave, rises, vdd, flag_names, cpu):
    """Lock time, final codes and flags of a cold start's waveforms, and its codes once a period."""
    t = wave["time"]
    locked = crossings(t, wave["v(flag_lock)"], vdd / 2, "rise", hysteresis=0.0)

    # codes once a period, at the rising reference edge, half a period from any change
    rises = np.asarray(rises)
    rises = rises[rises < t[-1]]
    return {
        "lock_time_s": float(locked[0] - RESET_UNTIL) if locked.size else None,
        "band": int(round(wave["band_code"][-1])),
        "fine": int(round(wave["fine_code"][-1])),
        "flags": {flag: bool(wave[f"v(flag_{flag})"][-1] > vdd / 2) for flag in flag_names},
        "edges": rises,
        "band_codes": np.rint(np.interp(rises, t, wave["band_code"])).astype(int),
        "fine_codes": np.rint(np.interp(rises, t, wave["fine_code"])).astype(int),
        "injecting": np.interp(rises, t, wave["v(inj_en)"]) > vdd / 2,
        "cpu_s": cpu, "time": t, "wave": wave,
    }


def supply_step_run(run_dir, params, word, steps, duration_s, stop_when=None, arm_at=None):
    """The whole sequencer from reset at the given word, with the supply moved as steps gives
    (time, volts from vdd), for duration_s or until stop_when. The condition may name
    v(supply_arm), which rises at arm_at.

    Returns the time, the lock flag and the supply seen by the ring, with the CPU seconds.
    """
    vectors = ["v(flag_lock)", "v(flag_lol)", "v(vsense)", "band_code", "fine_code"]
    if arm_at is not None:
        vectors.append("v(supply_arm)")     # a stop condition finds only saved vectors
    wave, cpu, _, t_stop = _sequencer_run(run_dir, params, word, duration_s, False, vectors, stop_when,
                                          "supply", supply=steps, arm_at=arm_at)
    t = wave["time"]
    if stop_when is None and t[-1] < t_stop * (1 - 1e-6):
        raise ModelError(f"supply run: analysis stopped at {t[-1]:.4e} s of {t_stop:.4e} s")
    return {"time": t, "lock": wave["v(flag_lock)"], "supply": wave["v(vsense)"], "band": wave["band_code"],
            "fine": wave["fine_code"], "t_stop": t_stop, "cpu_s": cpu}


def self_test_run(run_dir, params, word, duration_s):
    """The sequencer from reset with self-test started after calibration (+selftest=1).

    Returns when test_done rose, test_pass then, which status flags rose at any time and which
    after the first lock, with the CPU seconds. The run stops at test_done.
    """
    vdd = params.vdd if isinstance(params, Params) else 0.0
    flag_names = ["lock", "lol", "lor", "freq_err", "cal_fail", "test_done", "test_pass"]
    vectors = ["band_code"] + [f"v(flag_{flag})" for flag in flag_names]
    wave, cpu, _, t_stop = _sequencer_run(run_dir, params, word, duration_s, True, vectors,
                                          f"v(flag_test_done) > {0.95 * vdd:.4f}", "selftest", reltol=EVENT_RELTOL)
    t = wave["time"]
    # the resampled record runs on past a stop, so it is cut where test_done has risen
    finished = np.flatnonzero(wave["v(flag_test_done)"] > 0.95 * vdd)
    if finished.size:
        wave = {name: values[:finished[0] + 1] for name, values in wave.items()}
        t = wave["time"]
    elif t[-1] < t_stop * (1 - 1e-6):
        raise ModelError(f"self-test: analysis stopped at {t[-1]:.4e} s of {t_stop:.4e} s")
    done = crossings(t, wave["v(flag_test_done)"], vdd / 2, "rise", hysteresis=0.0)
    first_lock = crossings(t, wave["v(flag_lock)"], vdd / 2, "rise", hysteresis=0.0)
    after = t > (first_lock[0] if first_lock.size else t[-1])
    return {
        "done_time_s": float(done[0] - RESET_UNTIL) if done.size else None,
        "passed": bool(finished.size and wave["v(flag_test_pass)"][-1] > vdd / 2),
        "seen_after_lock": {flag: bool(np.any(wave[f"v(flag_{flag})"][after] > vdd / 2)) for flag in flag_names},
        "seen": {flag: bool(np.max(wave[f"v(flag_{flag})"]) > vdd / 2) for flag in flag_names},
        "band_moved": bool(np.ptp(np.rint(wave["band_code"][t > FIRST_EDGE])) > 0),
        "cpu_s": cpu, "time": t, "wave": wave,
    }


def fll_codes(start):
    """Fine codes that the FLL steps to in a cold start, after the last band change and before
    the first injection, with the time of each step."""
    edges, bands, fines = start["edges"], start["band_codes"], start["fine_codes"]
    injecting = np.flatnonzero(start["injecting"])
    end = injecting[0] if injecting.size else edges.size
    band_steps = np.flatnonzero(np.diff(bands[:end])) + 1
    begin = band_steps[-1] if band_steps.size else 0
    # the mid-scale start is left out, because the first update waits for a settled count
    steps = begin + np.flatnonzero(np.diff(fines[begin:end])) + 1
    return edges[steps], fines[steps]


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="settling run of the loop model with a linear kick, for bring-up")
    parser.add_argument("run_dir")
    parser.add_argument("--word", type=float, default=16.0)
    parser.add_argument("--beta", type=float, default=0.13)
    parser.add_argument("--offset-mhz", type=float, default=1.0, help="ring against the word at the held codes")
    parser.add_argument("--start-ps", type=float, default=30.0)
    parser.add_argument("--periods", type=int, default=100)
    parser.add_argument("--hold", action="store_true", help="fine code held (+track=0)")
    args = parser.parse_args(argv)

    # a sawtooth that repeats every half ring period
    half = 0.5 / (args.word * F_REF)
    offsets = [x * half / 125 for x in (-75, -60, -45, -30, -15, 0, 15, 30, 45, 60, 75)]
    kicks = [-args.beta * (math.remainder(x, half)) for x in offsets]
    params = Params(f_free_hz=args.word * F_REF + args.offset_mhz * 1e6, fine0=128, fine_gain_hz=-1.25e6,
                    kick_offsets_s=offsets, kick_s=kicks, tsam_delay_s=60e-12,
                    band=10, strength=8, vdd=0.7, n_word=args.word)
    result = settling_run(args.run_dir, params, args.start_ps * 1e-12, periods=args.periods, track=not args.hold)
    for index, (error, fine) in enumerate(zip(result["error"], result["fine"])):
        print(f"error_ps_period {index} {error * 1e12:.4f} fine {fine} pointer {result['pointer'][index]}")
    print(f"expected_offset_ps = {drift_per_period(params) / args.beta * 1e12:.4f}")
    print(f"cpu_s = {result['cpu_s']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"loop model: {error}", file=sys.stderr)
        sys.exit(1)
