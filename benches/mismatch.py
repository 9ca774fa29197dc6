#!/usr/bin/env python3
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError  # noqa: E402
from tools.duty import clock_timing, largest_signed  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

CORNER = "tt"
SEEDS = range(1, 11)
SIGMA = 15e-3                # V, threshold offset of one device
CELLS = ("ring", "outbuf")
PARAMETER = "delvtrand"      # BSIM-CMG instance parameter; +15 mV lowers |Vth| by 15 mV in this kit

# CODES
# Near 4.0 GHz at tt, the beta bench's preset at tt on the 19-fin injector (band 9 fine 33 read
# 3.919 GHz there, run CI16). The run without mismatch is checked against the target.
BAND = 8
FINE = 123
F_TARGET = 4.0e9
F_TOLERANCE = 0.02           # of the target

# TIMING
T_STEP_MAX = blocks.T_STEP_MAX
SETTLE = 0.25e-9
SEGMENT = 0.85e-9
LEAST_PERIODS = 3            # of the output; the window holds one fewer whole ring period


# OFFSETS

def cell_devices(netlist, cells=CELLS):
    """(cell, device) for every transistor of the cells, in netlist order, and the line that ends each.

    A device card can run on over '+' lines, so the offset is placed on its last line.
    """
    lines = netlist.split("\n")
    found = {}
    order = []
    cell = None
    card = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("+"):
            if card is not None:
                if PARAMETER in line.lower():
                    raise BenchError(f"{card[0]}: {card[1]} already sets {PARAMETER}")
                found[card] = index
            continue
        card = None
        if head == ".subckt":
            cell = words[1].lower() if len(words) > 1 and words[1].lower() in cells else None
        elif head == ".ends":
            cell = None
        elif cell is not None and head.startswith("x"):
            # a kit cell's devices are shared by every instance, so no offset of one instance can be set
            raise BenchError(f"{cell}: subcircuit instance {words[0]} would be left without mismatch")
        elif cell is not None and head.startswith("n"):
            if PARAMETER in line.lower():
                raise BenchError(f"{cell}: {words[0]} already sets {PARAMETER}")
            card = (cell, head)
            if card in found:
                raise BenchError(f"{cell}: device {words[0]} appears twice")
            order.append(card)
            found[card] = index
    missing = [name for name in cells if not any(key[0] == name for key in order)]
    if missing:
        raise BenchError("no transistors found in " + ", ".join(missing))
    order.sort(key=lambda key: cells.index(key[0]))
    return order, found


def draw_offsets(devices, seed, sigma=SIGMA):
    """One Gaussian threshold offset a device, in the order given."""
    return dict(zip(devices, np.random.default_rng(seed).normal(0.0, sigma, len(devices))))


def with_offsets(netlist, offsets, ends):
    lines = netlist.split("\n")
    for key, value in offsets.items():
        index = ends[key]
        card, comment = re.match(r"(.*?)(\s\$.*)?$", lines[index]).groups()
        lines[index] = f"{card} {PARAMETER}={value:.6e}{comment or ''}"
    return "\n".join(lines)


# RUNS

def ring_start(env, band, fine):
    """Initial conditions: ring_kick's travelling wave, and the off bank plates where it leaves them.

    A plate rests at its bias on average, but at the start its node stands away from mid-rail, and
    the coupling capacitor carries that step. Started at the bias, the plates settle through their
    resistors over about 1.5 ns and move the output duty by 0.7 %. An AC run of the ring alone, with each node
    driven by its start offset from mid-rail, gives each plate's offset by superposition.
    """
    vdd = env["vdd"]
    kick = deck.ring_kick(vdd)
    levels = {int(k): float(v) for k, v in re.findall(r"v\(xtop\.ph(\d)\)=(\S+)", kick)}
    if sorted(levels) != list(range(8)):
        raise BenchError("ring_kick does not start all eight ring nodes")
    others = [node for node in deck.off_plates(band, fine) if not node.startswith("xtop.xring.")]
    plates = [node for node in deck.off_plates(band, fine) if node.startswith("xtop.xring.")]
    inner = [node.split(".", 1)[1] for node in plates]

    run = env["dir"]
    lines = [
        f"* ring bank plates at the start, band {band} fine {fine}",
        env["header"],
        f".include {run / 'kitcells.sp'}",
        env["netlist"],
        "vsup vdd 0 {vdd}",
    ]
    for k in range(8):
        offset = levels[k] - vdd / 2
        lines.append(f"vph{k} ph{k} 0 dc {vdd / 2:.4f} ac {abs(offset):.4f} {180 if offset < 0 else 0}")
    for name, value, width in (("band", band, 5), ("fine", fine, 8)):
        for i, bit in enumerate(deck.bits(value, width)):
            lines.append(f"v{name}{i} {name}{i} 0 {vdd if bit else 0}")
    lines += [
        "xring " + " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"band{i}" for i in range(5))
        + " " + " ".join(f"fine{i}" for i in range(8)) + " vdd 0 ring",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"ac lin 3 {F_TARGET:.4e} {2 * F_TARGET:.4e}",
        "wrdata plates.txt " + " ".join(f"real(v({node}))" for node in inner),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    path = run / "plates.sp"
    path.write_text("\n".join(lines))
    log_path = run / "plates.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"\berror\b|aborted|unable to open", log, re.IGNORECASE):
        raise BenchError(f"the plate coupling run failed, see {log_path}")
    wave = read_wrdata(run / "plates.txt", [f"real(v({name}))" for name in inner])
    text = kick + "".join(f".ic v({node})={deck.plate_rest(node, vdd):.4f}\n" for node in others)
    for node, name in zip(plates, inner):
        start = deck.plate_rest(node, vdd) + float(wave[f"real(v({name}))"][0])
        if not 0 < start < 2 * vdd:
            raise BenchError(f"{node} would start at {start:.3f} V")
        text += f".ic v({node})={start:.4f}\n"
    return text


def run_seed(env, netlist, start, tag):
    run = env["dir"]
    vdd = env["vdd"]
    t_stop = SETTLE + SEGMENT
    text = deck.deck_head(dict(env, netlist=netlist), f"mismatch, band {BAND} fine {FINE}, {tag}")
    text += deck.top_instance()
    text += deck.reference(vdd, [], t_stop)
    text += deck.static_codes(vdd, BAND, FINE, 0)
    text += start
    text += deck.control(run / f"{tag}.txt", ["v(xtop.ph0)", "v(xtop.ph4)", "v(clkout)"], t_stop, T_STEP_MAX)
    path = run / f"{tag}.sp"
    path.write_text(text)
    wave, cpu = deck.ngspice(path, run / f"{tag}.log", t_stop, run / f"{tag}.txt")
    return measure(wave, vdd), cpu


def measure(wave, vdd):
    """Output duty (%) and ring frequency (Hz) over the whole periods after settling."""
    t = wave["time"]
    clkout = wave["v(clkout)"]
    output = clock_timing(crossings(t, clkout, vdd / 2, "rise"), crossings(t, clkout, vdd / 2, "fall"),
                          SETTLE, LEAST_PERIODS)
    ph0, ph4 = wave["v(xtop.ph0)"], wave["v(xtop.ph4)"]
    ring = clock_timing(crossings_diff(t, ph0, ph4, "rise"), crossings_diff(t, ph0, ph4, "fall"),
                        SETTLE, LEAST_PERIODS - 1)
    return {"duty": output.duty_pct, "f_ring": 1 / ring.period, "ring_duty": ring.duty_pct}


def main():
    env = deck.environment()
    if env["corner"] != CORNER:
        print(f"mismatch is sampled at the typical corner only, so nothing was run at {env['corner']}")
        return 0
    run = env["dir"]
    deck.prepare(run, logic=False)
    env["netlist"] = deck.inline_includes(env["netlist"])
    devices, ends = cell_devices(env["netlist"])

    start = ring_start(env, BAND, FINE)
    nominal, _ = run_seed(env, env["netlist"], start, "nominal")
    if abs(nominal["f_ring"] / F_TARGET - 1) > F_TOLERANCE:
        raise BenchError(f"ring runs at {nominal['f_ring'] / 1e9:.4f} GHz without mismatch at band {BAND} "
                         f"fine {FINE}, not within {F_TOLERANCE:.0%} of {F_TARGET / 1e9:.1f} GHz")
    print(f"# {len(devices)} transistors in {' and '.join(CELLS)}, {PARAMETER} of {SIGMA * 1e3:.0f} mV sigma")
    print(f"# without mismatch: duty {nominal['duty']:.3f} %, ring {nominal['f_ring'] / 1e9:.5f} GHz")

    rows = []
    for seed in SEEDS:
        offsets = draw_offsets(devices, seed)
        figures, _ = run_seed(env, with_offsets(env["netlist"], offsets, ends), start, f"seed{seed}")
        shift = 100 * (figures["f_ring"] / nominal["f_ring"] - 1)
        rows.append((figures["duty"], shift))
        print(f"# seed {seed:2d}: duty {figures['duty']:.3f} %, ring {figures['f_ring'] / 1e9:.5f} GHz "
              f"({shift:+.3f} %), ring duty {figures['ring_duty']:.3f} %", flush=True)

    duties = np.array([row[0] for row in rows])
    shifts = np.array([row[1] for row in rows])
    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"duty_min_pct = {duties.min():.3f}")
    print(f"duty_max_pct = {duties.max():.3f}")
    print(f"ring_shift_max_pct = {largest_signed(shifts):.4f}")
    print(f"ring_freq_ghz = {nominal['f_ring'] / 1e9:.5f}")
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in cpu) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        sys.exit(1)
