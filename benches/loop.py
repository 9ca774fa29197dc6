#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.lock_error import lock_error_ps  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402
from tools.spur import ref_spur_dbc  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

# FREQUENCY PLAN
F_REF = 250e6
T_REF = 1 / F_REF
N_INT = 16
F_OUT = N_INT * F_REF
T_OUT = 1 / F_OUT

# RUN SETTINGS
T_STOP = 100e-9            # the whole transistor run
T_STEP_MAX = 1e-12
START_ERROR = -30e-12      # ring late by this much at the first injection, where the kick is strongest
POINTER = 0                # integer mode: the pointer rests on ph0/ph4
STRENGTH = 8               # preset strength code
SETTLE_PERIODS = 10        # lock error and spur window, reference periods
CAL_STOP = 3.0e-9
CAL_FROM = 1.0e-9
FINE_MID = 128
BAND_GUESS = {"tt": 10, "ss": 3, "ff": 23}   # ring bench, fine 128, at each corner

KIT_CELLS_ALWAYS = ["INVx1_ASAP7_75t_R"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# RUN FOLDER SET-UP

def kit_cells():
    cells = list(KIT_CELLS_ALWAYS)
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for line in path.read_text().splitlines():
            if line.lower().startswith("* kit cells:"):
                cells += line.split(":", 1)[1].split()
    return sorted(set(cells))


def prepare(env):
    run = env["dir"]
    run.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"{osdi}: no BSIM-CMG model library")
    (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    subprocess.run([sys.executable, str(ROOT / "tools/kitcells.py"), "-o", str(run / "kitcells.sp")]
                   + kit_cells(), check=True)

    # ngspice lowers the case of sim_args, so the image gets a lower-case name
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/loop_logic.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(run / "loop_logic.vvp"), "-s", "loop_logic"]
                   + [str(path) for path in sources], check=True)


# DECKS

def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def deck_head(env, title):
    run = env["dir"]
    return "\n".join([
        f"* {title}",
        env["header"],
        ".param wire=1",
        f".include {run / 'kitcells.sp'}",
        env["netlist"],
        f".include {ROOT / 'circuits/ricochet.sp'}",
        ".option method=trap klu",
        "",
        "* SUPPLIES",
        "vsupa supa 0 {vdd}",
        "rsupa supa vdda 1",
        "csupa vdda 0 10p",
        "vsupd supd 0 {vdd}",
        "rsupd supd vddd 1",
        "csupd vddd 0 10p",
        "",
    ])


def top_instance():
    def names(prefix, width):
        return " ".join(f"{prefix}{i}" for i in range(width))
    return "\n".join([
        "* IP",
        "xtop ref vddd clkout",
        "+ " + names("band_b", 5),
        "+ " + names("fine_b", 8),
        "+ " + names("str_b", 4),
        "+ inj_en_b",
        "+ " + names("seld_b", 8),
        "+ rst_b",
        "+ " + names("snap", 8),
        "+ " + names("scnt", 8),
        "+ spre0 spre1 pre1 clk_div refb refbn tsam",
        "+ vdda vddd 0 ricochet",
        "cserial clkout 0 20f",
        "",
    ])


def reference(vdd, first_edge):
    # 50 % of the first rising edge falls at first_edge
    edge = 20e-12
    delay = first_edge - edge / 2
    return "\n".join([
        "* REFERENCE",
        f"vrefsrc refsrc 0 PULSE(0 {vdd} {delay:.6e} {edge:.1e} {edge:.1e} "
        f"{T_REF / 2 - edge:.6e} {T_REF:.6e})",
        "rrefsrc refsrc ref 100",
        "",
    ])


def ring_kick(vdd):
    # The whole deck has no DC solution that Newton finds (latches, dividers and a ring at
    # its metastable point), so runs start from these initial conditions with uic: charged
    # supplies and a travelling-wave snapshot of the ring just after a rising edge of ph0.
    levels = [vdd / 2, 0, 0, 0, vdd / 2, vdd, vdd, vdd]
    return (f".ic v(vdda)={vdd} v(vddd)={vdd} "
            + " ".join(f"v(xtop.ph{k})={level:.4f}" for k, level in enumerate(levels)))


def static_codes(vdd, band, fine, strength):
    # code sources drive the kit inverters of the logic interface
    lines = ["* STATIC CODES"]
    for name, value, width in (("band_b", band, 5), ("fine_b", fine, 8), ("str_b", strength, 4)):
        for i, bit in enumerate(bits(value, width)):
            lines.append(f"v{name}{i} {name}{i} 0 {0 if bit else vdd}")
    for k in range(8):
        lines.append(f"vseld_b{k} seld_b{k} 0 {0 if k == POINTER else vdd}")
    lines.append(f"vinj_en_b inj_en_b 0 {vdd}")
    lines.append(f"vrst_b rst_b 0 {vdd}")
    return "\n".join(lines) + "\n"


def ngspice(deck_path, log_path, t_stop, wr_path):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            stdout=open(log_path, "w"), stderr=subprocess.STDOUT)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {log_path}")
    # d_cosim keeps running with dead outputs when the logic image fails to load
    for pattern in (r"\berror\b", r"aborted", r"timestep too small", r"doAnalyses: .*failed",
                    r"unable to open", r"mismatched XSPICE"):
        match = re.search(pattern, log, re.IGNORECASE)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
            raise BenchError(f"ngspice reported '{line.strip()}', see {log_path}")
    wave = read_wrdata(wr_path)
    if wave["time"][-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{deck_path.name}: analysis stopped at {wave['time'][-1]:.4e} s of {t_stop:.4e} s")
    return wave, cpu


def control(wr_path, vectors, t_stop, t_step_max):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {t_step_max / 2:.3e} {t_stop:.6e} 0 {t_step_max:.3e} uic",
        f"wrdata {wr_path.name} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
        "",
    ])


# RING CALIBRATION

def ring_frequency(env, band, fine, tag):
    run = env["dir"]
    vdd = env["vdd"]
    deck = run / f"cal_{tag}.sp"
    wr = run / f"cal_{tag}.txt"
    text = deck_head(env, f"ring calibration band {band} fine {fine}")
    text += top_instance()
    text += reference(vdd, 10e-9)        # no reference edge inside the run
    text += static_codes(vdd, band, fine, STRENGTH)
    text += ring_kick(vdd) + "\n"
    text += control(wr, ["v(xtop.ph0)", "v(xtop.ph4)"], CAL_STOP, T_STEP_MAX)
    deck.write_text(text)
    wave, cpu = ngspice(deck, run / f"cal_{tag}.log", CAL_STOP, wr)
    rises = crossings_diff(wave["time"], wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    rises = rises[rises > CAL_FROM]
    if rises.size < 3:
        raise BenchError(f"ring does not oscillate at band {band} fine {fine} ({rises.size} edges)")
    return 1 / np.mean(np.diff(rises)), cpu


def calibrate(env, log):
    cache = {}
    cpu_total = 0.0

    def freq(band, fine):
        nonlocal cpu_total
        key = (band, fine)
        if key not in cache:
            value, cpu = ring_frequency(env, band, fine, f"b{band}_f{fine}")
            cache[key] = value
            cpu_total += cpu
            log(f"ring band {band:2d} fine {fine:3d}: {value / 1e9:.4f} GHz")
        return cache[key]

    # band whose fine mid-scale lies nearest the target, walking from the design guess
    band = BAND_GUESS.get(env["corner"], 12)
    while band < 31 and freq(band, FINE_MID) > F_OUT:
        band += 1
    while band > 0 and freq(band, FINE_MID) < F_OUT:
        band -= 1
    if band < 31 and abs(freq(band + 1, FINE_MID) - F_OUT) < abs(freq(band, FINE_MID) - F_OUT):
        band += 1

    # fine code by bracketing: the DAC is monotonic but not linear, so interpolate
    # inside the bracket and measure again
    low, high = 0, 255
    for code in (FINE_MID - 64, FINE_MID + 64):
        if freq(band, code) > F_OUT:
            low = max(low, code)
        else:
            high = min(high, code)
    if freq(band, low) < F_OUT or freq(band, high) > F_OUT:
        raise BenchError(f"4 GHz is outside the fine range of band {band}")
    for _ in range(6):
        if high - low <= 1:
            break
        f_low, f_high = freq(band, low), freq(band, high)
        code = low + (f_low - F_OUT) / (f_low - f_high) * (high - low)
        code = min(max(int(round(code)), low + 1), high - 1)
        if freq(band, code) > F_OUT:
            low = code
        else:
            high = code
    fine = min((low, high), key=lambda code: abs(freq(band, code) - F_OUT))
    gain = (freq(band, FINE_MID - 64) - freq(band, FINE_MID + 64)) / 128
    return band, fine, gain, freq(band, fine), cpu_total


# START TIMING

def start_timing(env, band, fine):
    """Ring crossings after the kick, the delay from a reference edge to tsam, and the ring's
    frequency over one whole reference period.

    The sampler loads the ring more while tsam is high, so the free-running frequency that the
    loop sees is the average over a reference period with the reference running.
    """
    run = env["dir"]
    vdd = env["vdd"]
    first_edge = 0.5e-9
    t_stop = first_edge + T_REF + 1.5e-9
    deck = run / f"cal_timing_f{fine}.sp"
    wr = run / f"cal_timing_f{fine}.txt"
    # the logic drives the codes here too, with injection held off, so that the ring sees
    # the same code start-up as in the closed loop
    text = deck_head(env, "ring start timing")
    text += top_instance()
    text += reference(vdd, first_edge)
    text += cosim(env, band, fine, STRENGTH, enable=False)
    text += ring_kick(vdd) + "\n"
    text += control(wr, [f"v(xtop.ph{POINTER})", f"v(xtop.ph{POINTER + 4})", "v(tsam)"], t_stop, T_STEP_MAX)
    deck.write_text(text)
    wave, cpu = ngspice(deck, run / f"cal_timing_f{fine}.log", t_stop, wr)
    t = wave["time"]

    # uic start-up leaves a glitch on tsam in the first tens of ps
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[tsam > first_edge / 2]
    if tsam.size != 2:
        raise BenchError(f"expected two tsam edges in the timing run, found {tsam.size}")
    ring = crossings_diff(t, wave[f"v(xtop.ph{POINTER})"], wave[f"v(xtop.ph{POINTER + 4})"], "rise")
    period = ring[(ring >= tsam[0]) & (ring <= tsam[1])]
    if period.size < N_INT - 1:
        raise BenchError(f"only {period.size} ring crossings in one reference period")
    f_ring = (period.size - 1) / (period[-1] - period[0])
    return ring, tsam[0] - first_edge, f_ring, cpu


def first_reference_edge(ring, tsam_delay, target_error):
    """Reference edge 0 placed so that tsam on edge 1 leads the ring crossing by target_error."""
    earliest = 0.4e-9
    for crossing in ring:
        edge = crossing + target_error - tsam_delay - T_REF
        if edge >= earliest:
            return edge
    raise BenchError("the timing run is too short to place the first injection")


# LOOP RUN

def cosim(env, band, fine, strength, enable=True):
    vdd = env["vdd"]
    inputs = ["refb", "rst_n", "enable"] + [f"snap{k}" for k in range(8)]
    outputs = ([f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)]
               + [f"str{i}" for i in range(4)] + ["inj_en"] + [f"seld{k}" for k in range(8)])
    lines = [
        "* LOGIC",
        f".model to_logic adc_bridge(in_low={vdd * 0.5:.4f} in_high={vdd * 0.5:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=10e-12 t_fall=10e-12)",
        ".model inverted d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f".model logic d_cosim simulation=\"ivlng\" delay=10e-12 sim_args=[\"loop_logic.vvp\" "
        f"\"+band={band}\" \"+fine={fine}\" \"+str={strength}\" \"+fcw={N_INT << 16}\"]",
        "vrst_n rst_n_a 0 PWL(0 0 0.3n 0 0.32n {vdd})",
        f"venable enable_a 0 {vdd if enable else 0}",
        "aref_in [refb rst_n_a enable_a " + " ".join(f"snap{k}" for k in range(8)) + "] "
        "[d_refb d_rst_n d_enable " + " ".join(f"d_snap{k}" for k in range(8)) + "] to_logic",
        "alogic [" + " ".join("d_" + n for n in inputs) + "] [" + " ".join("d_" + n for n in outputs) + "] logic",
    ]
    # the logic drives each code in complement through a kit inverter
    for name in outputs:
        lines.append(f"ainv_{name} d_{name} d_{name}_b inverted")
    lines.append("aout [" + " ".join(f"d_{n}_b" for n in outputs) + "] ["
                 + " ".join(f"{n[:-1]}_b{n[-1]}" if n[-1].isdigit() else f"{n}_b" for n in outputs)
                 + "] from_logic")
    lines.append(f"vrst_b rst_b 0 PWL(0 0 0.3n 0 0.32n {vdd})")
    return "\n".join(lines) + "\n"


def loop_run(env, band, fine, first_edge):
    run = env["dir"]
    vdd = env["vdd"]
    deck = run / "loop.sp"
    wr = run / "loop.txt"
    vectors = (["v(clkout)", "v(tsam)", "v(xtop.inj_en)", f"v(xtop.ig{POINTER})",
                f"v(xtop.ph{POINTER})", f"v(xtop.ph{POINTER + 4})", "i(vsupa)", "i(vsupd)"]
               + [f"v(xtop.fine{i})" for i in range(8)])
    text = deck_head(env, "ricochet-edge closed loop at N = 16")
    text += top_instance()
    text += reference(vdd, first_edge)
    text += cosim(env, band, fine, STRENGTH)
    text += ring_kick(vdd) + "\n"
    text += control(wr, vectors, T_STOP, T_STEP_MAX)
    deck.write_text(text)
    return ngspice(deck, run / "loop.log", T_STOP, wr)


def phase_errors(wave, vdd, t_enable):
    """Ring crossing against tsam at every injection, positive when the ring is early."""
    t = wave["time"]
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[tsam > t_enable]
    ring = crossings_diff(t, wave[f"v(xtop.ph{POINTER})"], wave[f"v(xtop.ph{POINTER + 4})"], "rise")
    if tsam.size < SETTLE_PERIODS + 5:
        raise BenchError(f"only {tsam.size} injections after enable")
    nearest = ring[np.clip(np.searchsorted(ring, tsam), 1, ring.size - 1)]
    before = ring[np.clip(np.searchsorted(ring, tsam) - 1, 0, ring.size - 2)]
    nearest = np.where(np.abs(tsam - before) < np.abs(tsam - nearest), before, nearest)
    return tsam, tsam - nearest


def measure_loop(run, vdd, wave):
    """Figures of the closed-loop run, from its waveforms."""
    t = wave["time"]
    enable = crossings(t, wave["v(xtop.inj_en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise BenchError(f"inj_en rose {enable.size} times")
    t_enable = enable[0]
    tsam, error = phase_errors(wave, vdd, t_enable)
    offset = np.mean(error[-5:])
    residual = error - offset
    beta = np.mean([1 - residual[n + 1] / residual[n] for n in range(3)])

    # output clock over the last reference periods
    t_end = T_STOP
    t_start = t_end - SETTLE_PERIODS * T_REF
    rises = crossings(t, wave["v(clkout)"], vdd / 2, "rise")
    falls = crossings(t, wave["v(clkout)"], vdd / 2, "fall")
    window = rises[(rises >= t_start) & (rises <= t_end)]
    window = window[: (window.size // N_INT) * N_INT]
    lock = lock_error_ps(window, T_OUT, t_start, t_end)
    spur = ref_spur_dbc(window, F_OUT, F_REF)
    pulse = min_pulse_pct(rises, falls, T_OUT, t_enable)

    # both supplies, last reference periods
    inside = (t >= t_start) & (t <= t_end)
    current = -(wave["i(vsupa)"] + wave["i(vsupd)"])
    power = vdd * np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])

    # phase record for the lock plot
    with open(run / "loop_phase.csv", "w") as handle:
        handle.write("time_ns,error_ps\n")
        for time, value in zip(tsam, error):
            handle.write(f"{time * 1e9:.4f},{value * 1e12:.3f}\n")

    print(f"# first injection at {tsam[0] * 1e9:.3f} ns, shortest pulse {pulse.level} "
          f"at {pulse.start * 1e9:.3f} ns", flush=True)
    return {
        "start_error_ps": f"{abs(residual[0]) * 1e12:.2f}",
        "start_offset_ps": f"{error[0] * 1e12:.2f}",
        "lock_offset_ps": f"{offset * 1e12:.2f}",
        "beta": f"{beta:.4f}",
        "lock_error_ps": f"{lock:.3f}",
        "ref_spur_dbc": f"{spur:.2f}",
        "min_pulse_pct": f"{pulse.pct:.2f}",
        "power_mw": f"{power * 1e3:.4f}",
    }


def remeasure(folder, vdd):
    """Figures of a finished run folder, without simulating again."""
    folder = Path(folder)
    wave = read_wrdata(folder / "loop.txt")
    for name, value in measure_loop(folder, vdd, wave).items():
        print(f"{name} = {value}")


def main():
    env = environment()
    run = env["dir"]
    vdd = env["vdd"]

    def log(text):
        print("# " + text, flush=True)

    prepare(env)

    # presets from the ring at this corner
    band, fine, gain, f_cal, cpu_cal = calibrate(env, log)
    log(f"presets: band {band}, fine {fine}, fine gain {gain / 1e6:.3f} MHz per code, "
        f"ring {f_cal / 1e9:.5f} GHz")
    # trim the fine code on the frequency seen with the reference running
    for _ in range(3):
        ring, tsam_delay, f_cal, cpu = start_timing(env, band, fine)
        cpu_cal += cpu
        log(f"ring with reference running, fine {fine}: {f_cal / 1e9:.5f} GHz")
        step = int(round((f_cal - F_OUT) / gain))
        if step == 0:
            break
        fine = min(max(fine + step, 0), 255)

    # aim the first pulse so that the error left after lock is START_ERROR away
    drift = (f_cal - F_OUT) / F_OUT * T_REF
    expected_beta = 0.13
    expected_offset = drift * (1 - expected_beta) / expected_beta
    first_edge = first_reference_edge(ring, tsam_delay, START_ERROR + expected_offset)
    log(f"reference to tsam {tsam_delay * 1e12:.1f} ps, first reference edge {first_edge * 1e9:.4f} ns, "
        f"expected lock offset {expected_offset * 1e12:.2f} ps")

    # closed loop
    wave, cpu_loop = loop_run(env, band, fine, first_edge)
    figures = measure_loop(run, vdd, wave)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"fine_gain_mhz = {gain / 1e6:.4f}")
    print(f"ring_cal_ghz = {f_cal / 1e9:.5f}")
    print(f"tsam_delay_ps = {tsam_delay * 1e12:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_cal_min = {cpu_cal / 60:.2f}")
    print(f"cpu_min = {cpu_loop / 60:.2f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--remeasure":
            remeasure(sys.argv[2], float(sys.argv[3]))
        else:
            main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
