#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "ricochet_ctrl"
LIBERTY = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"

# Flop, latch and memory cells of Yosys' own library, which stay when dfflibmap finds no kit
# cell for them ($_ALDFF_ for a flop whose reset value is a signal).
SEQUENTIAL = re.compile(r"^\$_?(ff|dff|adff|aldff|sdff|dffsr|dlatch|adlatch|sr|mem)", re.IGNORECASE)


class SynthError(Exception):
    pass


def find_liberty(environ):
    """The kit's sequential Liberty file, looked for in the kit and then in the flow's platform."""
    roots = [Path(environ[name]) / below for name, below in (("PDK_ROOT", "asap7"), ("FLOW_HOME", "platforms/asap7"))
             if environ.get(name)]
    for root in roots:
        found = sorted(root.rglob(LIBERTY)) if root.is_dir() else []
        if found:
            return found[0]
    where = " or ".join(str(root) for root in roots) or "PDK_ROOT and FLOW_HOME, both unset"
    raise SynthError(f"no {LIBERTY} under {where}")


def script(sources, top, liberty, stat_path):
    return "\n".join([
        "read_slang " + " ".join(str(path) for path in sources) + f" --top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"tee -q -o {stat_path} stat -json",
        "",
    ])


def cell_counts(text, top=TOP):
    """Cell counts by type of the top module, from the text of Yosys' stat -json."""
    try:
        modules = json.loads(text)["modules"]
        (name, module), = modules.items()
        counts = module["num_cells_by_type"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"cell statistics not readable ({type(error).__name__}: {error})")
    if name.lstrip("\\") != top:
        raise SynthError(f"cell statistics are of module {name}, not {top}")
    if not isinstance(counts, dict) or not counts:
        raise SynthError("cell statistics list no cells")
    for kind, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise SynthError(f"cell count {count!r} of {kind} is not a count")
    return counts


def judge(counts):
    """Unmapped sequential cells by type, and the number of kit cells."""
    unmapped = {kind: count for kind, count in counts.items() if SEQUENTIAL.match(kind)}
    kit = sum(count for kind, count in counts.items() if not kind.startswith("$"))
    return unmapped, kit


def synthesise(build, environ, sources=None, top=TOP):
    """Runs Yosys on the logic and returns its cell counts and the Liberty file used."""
    if shutil.which("yosys", path=environ.get("PATH")) is None:
        raise SynthError("yosys is not on PATH")
    liberty = find_liberty(environ)
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else list(sources)
    if not sources:
        raise SynthError("no RTL sources")
    build.mkdir(parents=True, exist_ok=True)
    stat_path = build / "cells.json"
    log_path = build / "yosys.log"
    for stale in (stat_path, log_path):
        stale.unlink(missing_ok=True)
    (build / "synth.ys").write_text(script(sources, top, liberty, stat_path))
    result = subprocess.run(["yosys", "-q", "-l", str(log_path), str(build / "synth.ys")],
                            capture_output=True, text=True, env=dict(environ))
    if result.returncode != 0:
        tail = (log_path.read_text() if log_path.is_file() else result.stdout + result.stderr).splitlines()[-15:]
        raise SynthError(f"yosys exited with {result.returncode}:\n" + "\n".join(tail))
    if not stat_path.is_file():
        raise SynthError("yosys wrote no cell statistics")
    return cell_counts(stat_path.read_text(), top), liberty


def main(argv=None):
    parser = argparse.ArgumentParser(description="maps the logic onto the kit's flops and lists what stays unmapped")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl" / "synth")
    args = parser.parse_args(argv)
    try:
        counts, liberty = synthesise(args.build, os.environ)
        unmapped, kit = judge(counts)
        if kit == 0:
            raise SynthError("no cell was mapped onto the kit")
    except SynthError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    print(f"liberty = {liberty}")
    for kind, count in sorted(unmapped.items()):
        print(f"unmapped {kind} {count}")
    print(f"kit_flops = {kit}")
    print(f"unmapped_cells = {sum(unmapped.values())}")
    return 1 if unmapped else 0


if __name__ == "__main__":
    sys.exit(main())
