"""Deck pieces shared by the transistor benches that include the whole top level."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.waveform import read_wrdata  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12                 # reference source edge, 0 to 100 %
REF_IMPEDANCE = 100           # ohm, reference source
KIT_CELLS_ALWAYS = ["INVx1_ASAP7_75t_R"]

# logic wrapper ports, in the order of benches/loop_logic.sv
LOGIC_INPUTS = (["refb", "rst_n", "enable", "pre1", "spre0", "spre1"]
                + [f"snap{k}" for k in range(8)])
CODE_OUTPUTS = ([f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)]
                + [f"str{i}" for i in range(4)] + ["inj_en"] + [f"seld{k}" for k in range(8)])
FLAG_OUTPUTS = ["ref_en", "clk_div", "lock", "lol", "lor", "freq_err", "cal_fail",
                "test_done", "test_pass"]


class BenchError(RuntimeError):
    pass


def integer_word(word, bench):
    """word as an int, for a bench that runs integer words from 14 to 18 outside sign-off."""
    if word != int(word) or not 14 <= word <= 18:
        raise BenchError(f"the {bench} bench runs integer words from 14 to 18, not {word}")
    return int(word)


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
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


def inline_includes(netlist, depth=4):
    """The netlist with every .include replaced by the file's text, so that the cells' cards can be edited."""
    lines = []
    for line in netlist.split("\n"):
        match = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1))
        if not path.is_absolute():
            path = ROOT / path
        if not path.is_file():
            raise BenchError(f"{path}: included by the netlist and not found")
        if depth == 0:
            raise BenchError(f"{path}: includes nested too deep")
        lines.append(inline_includes(path.read_text(), depth - 1))
    return "\n".join(lines)


def standalone_environment(corner, run):
    """The same settings as environment() for a run outside sign-off, from the locked corners."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/ricochet.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/ricochet.toml").read_text())
    found = [entry for entry in limits["corner"] if entry["name"] == corner]
    if not found:
        raise BenchError(f"no corner named {corner!r} in the limits")
    entry = found[0]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    params = " ".join(f"{name}={value}" for name, value in entry.get("params", {}).items())
    includes = [ROOT / path for path in config.get("spice", {}).get("include", [])]
    header = "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']} {params}",
    ] + [f".include {path}" for path in includes])
    pattern = config["library"]["netlist"]
    netlist = "\n".join((ROOT / pattern.format(cell=cell)).read_text() for cell in config["library"]["cells"])
    return {"dir": Path(run), "header": header, "netlist": netlist, "vdd": float(entry["vdd"]),
            "corner": corner, "temp": float(entry["temp"])}


# RUN FOLDER

def kit_cells():
    cells = list(KIT_CELLS_ALWAYS)
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for line in path.read_text().splitlines():
            if line.lower().startswith("* kit cells:"):
                cells += line.split(":", 1)[1].split()
    return sorted(set(cells))


def prepare(run, logic=True):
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
    if logic:
        # ngspice lowers the case of sim_args, so the image gets a lower-case name
        sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/loop_logic.sv"]
        subprocess.run(["iverilog", "-g2012", "-o", str(run / "loop_logic.vvp"), "-s", "loop_logic"]
                       + [str(path) for path in sources], check=True)


# DECK PIECES

def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def deck_head(env, title, step_options="method=trap klu"):
    return "\n".join([
        f"* {title}",
        env["header"],
        f".include {env['dir'] / 'kitcells.sp'}",
        env["netlist"],
        f".include {ROOT / 'circuits/ricochet.sp'}",
        f".option {step_options}",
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


def top_instance(ref_en="vddd"):
    def names(prefix, width):
        return " ".join(f"{prefix}{i}" for i in range(width))
    return "\n".join([
        "* IP",
        f"xtop ref {ref_en} clkout",
        "+ " + names("band_b", 5),
        "+ " + names("fine_b", 8),
        "+ " + names("str_b", 4),
        "+ inj_en_b",
        "+ " + names("seld_b", 8),
        "+ rst_b",
        "+ " + names("snap", 8),
        "+ spre0 spre1 pre1 refb refbn tsam",
        "+ vdda vddd 0 ricochet",
        "cserial clkout 0 20f",
        "",
    ])


def reference(vdd, rises, t_stop, high=T_REF / 2):
    """Reference source with 50 % of each rising edge at the given times, high for the given time."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        for time, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                            (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
    if points[-1][0] < t_stop:
        points.append((t_stop, points[-1][1]))
    pwl = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return "\n".join([
        "* REFERENCE",
        f"vrefsrc refsrc 0 PWL({pwl})",
        f"rrefsrc refsrc ref {REF_IMPEDANCE}",
        "",
    ])


def ring_kick(vdd, band=None, fine=None):
    # The whole deck has no DC solution that Newton finds (latches, dividers and a ring at
    # its metastable point), so runs start from these initial conditions with uic: charged
    # supplies and a travelling-wave snapshot of the ring just after a rising edge of ph0.
    levels = [vdd / 2, 0, 0, 0, vdd / 2, vdd, vdd, vdd]
    text = (f".ic v(vdda)={vdd} v(vddd)={vdd} "
            + " ".join(f"v(xtop.ph{k})={level:.4f}" for k, level in enumerate(levels)) + "\n")
    if band is not None and fine is not None:
        text += "".join(f".ic v({node})={plate_rest(node, vdd):.4f}\n" for node in off_plates(band, fine))
    return text


# Where an off plate rests, as a fraction of vdd: the ring's plates sit on their vdd/2 dividers,
# the replica's are pulled up to vdd.
PLATE_REST = {"xring": 0.5, "xinjgen": 1.0}


def plate_rest(node, vdd):
    cell = node.split(".")[-2]
    if cell not in PLATE_REST:
        raise BenchError(f"no rest level for the plate {node}")
    return PLATE_REST[cell] * vdd


def off_plates(band, fine):
    """Bank plates whose switch is off at these codes. A run that starts them at their rest level
    (plate_rest) starts with the banks settled."""
    plates = []
    for bit in range(5):
        if not (band >> bit) & 1:
            plates += [f"xtop.xring.b{k}_{bit}" for k in range(8)]
            plates += [f"xtop.xinjgen.{side}{stage}_{bit}" for side in "ab" for stage in range(1, 6)]
    for bit in range(8):
        if not (fine >> bit) & 1:
            plates += [f"xtop.xring.f{k}_{bit}" for k in range(8)]
    return plates


def static_codes(vdd, band, fine, strength, pointer=0, inj_en=False):
    """Code sources into the kit inverters of the logic interface, which take every code in complement."""
    lines = ["* STATIC CODES"]
    for name, value, width in (("band_b", band, 5), ("fine_b", fine, 8), ("str_b", strength, 4)):
        for i, bit in enumerate(bits(value, width)):
            lines.append(f"v{name}{i} {name}{i} 0 {0 if bit else vdd}")
    for k in range(8):
        lines.append(f"vseld_b{k} seld_b{k} 0 {0 if k == pointer else vdd}")
    lines.append(f"vinj_en_b inj_en_b 0 {0 if inj_en else vdd}")
    lines.append(f"vrst_b rst_b 0 {vdd}")
    return "\n".join(lines) + "\n"


def stepped_codes(vdd, settings, t_stop, edge, strength=0):
    """Code sources that step through (start, band, fine) settings, in complement as static_codes."""
    lines = ["* STEPPED CODES"]
    for name, index, width in (("band_b", 1, 5), ("fine_b", 2, 8)):
        for i in range(width):
            levels = [0.0 if (setting[index] >> i) & 1 else vdd for setting in settings]
            points = [(0.0, levels[0])]
            for setting, level in zip(settings[1:], levels[1:]):
                if level != points[-1][1]:
                    points += [(setting[0] - edge / 2, points[-1][1]), (setting[0] + edge / 2, level)]
            points.append((t_stop, points[-1][1]))
            pwl = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
            lines.append(f"v{name}{i} {name}{i} 0 PWL({pwl})")
    for i, bit in enumerate(bits(strength, 4)):
        lines.append(f"vstr_b{i} str_b{i} 0 {0 if bit else vdd}")
    for k in range(8):
        lines.append(f"vseld_b{k} seld_b{k} 0 {0 if k == 0 else vdd}")
    lines.append(f"vinj_en_b inj_en_b 0 {vdd}")
    lines.append(f"vrst_b rst_b 0 {vdd}")
    return "\n".join(lines) + "\n"


def cosim(vdd, plusargs, enable_at=None, reset_until=0.3e-9):
    """The logic through d_cosim; plusargs is a dict of the wrapper's +name=value settings."""
    args = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    outputs = CODE_OUTPUTS + FLAG_OUTPUTS
    lines = [
        "* LOGIC",
        f".model to_logic adc_bridge(in_low={vdd * 0.5:.4f} in_high={vdd * 0.5:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        "t_rise=10e-12 t_fall=10e-12)",
        ".model inverted d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f'.model logic d_cosim simulation="ivlng" delay=10e-12 sim_args=["loop_logic.vvp" {args}]',
        # reset falls after time zero, because the logic cannot see an edge that ngspice sets
        # before the first Icarus process runs
        f"vrst_n rst_n_a 0 PWL(0 {vdd} 50p {vdd} 70p 0 {reset_until:.4e} 0 {reset_until + 20e-12:.4e} {vdd})",
    ]
    if enable_at is None:
        lines.append("venable enable_a 0 0")
    else:
        lines.append(f"venable enable_a 0 PWL(0 0 {enable_at:.4e} 0 {enable_at + 20e-12:.4e} {vdd})")
    analog_in = ["refb", "rst_n_a", "enable_a", "pre1", "spre0", "spre1"] + [f"snap{k}" for k in range(8)]
    lines.append("alogic_in [" + " ".join(analog_in) + "] ["
                 + " ".join("d_" + n for n in LOGIC_INPUTS) + "] to_logic")
    lines.append("alogic [" + " ".join("d_" + n for n in LOGIC_INPUTS) + "] ["
                 + " ".join("d_" + n for n in outputs) + "] logic")
    # codes reach the IP in complement, through its kit inverters
    for name in CODE_OUTPUTS:
        lines.append(f"ainv_{name} d_{name} d_{name}_b inverted")
    lines.append("aout [" + " ".join(f"d_{n}_b" for n in CODE_OUTPUTS) + "] ["
                 + " ".join(f"{n[:-1]}_b{n[-1]}" if n[-1].isdigit() else f"{n}_b" for n in CODE_OUTPUTS)
                 + "] from_logic")
    lines.append("aflags [" + " ".join(f"d_{n}" for n in FLAG_OUTPUTS) + "] ["
                 + " ".join(f"flag_{n}" for n in FLAG_OUTPUTS) + "] from_logic")
    lines.append(f"vrst_b rst_b 0 PWL(0 0 {reset_until:.4e} 0 {reset_until + 20e-12:.4e} {vdd})")
    return "\n".join(lines) + "\n"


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


# RUNNING

def batch(deck_path, log_path, failures):
    """Runs ngspice in batch mode on a deck and returns its log and the CPU seconds it took; an
    exit code or a log line that matches one of the failure patterns raises."""
    # the run's own usage, so that runs in parallel threads of one bench are not counted twice
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice exited {returncode}, see {log_path}")
    for pattern in failures:
        match = re.search(pattern, log, re.IGNORECASE)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
            raise BenchError(f"ngspice reported '{line.strip()}', see {log_path}")
    return log, cpu


def ngspice(deck_path, log_path, t_stop, wr_path):
    """Runs a deck to its end and returns its waveforms and the CPU seconds it took."""
    # d_cosim keeps running with dead outputs when the logic image fails to load
    _, cpu = batch(deck_path, log_path, (r"\berror\b", r"aborted", r"timestep too small", r"doAnalyses: .*failed",
                                         r"unable to open", r"mismatched XSPICE"))
    wave = read_wrdata(wr_path)
    if wave["time"][-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{deck_path.name}: analysis stopped at {wave['time'][-1]:.4e} s of {t_stop:.4e} s")
    return wave, cpu
