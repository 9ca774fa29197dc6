#!/usr/bin/env python3
import argparse
import os
import re
import sys

KIT_FILE = "asap7/netlist/asap7sc7p5t_28_R.sp"

# BSIM-CMG has no W instance parameter and ngspice stops on it
DROPPED_PARAMS = {"w"}


class KitError(Exception):
    pass


def default_kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("no kit file given and PDK_ROOT is not set")
    return os.path.join(root, KIT_FILE)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def strip_comment(line):
    return re.split(r"\s\$|\s;", line, maxsplit=1)[0]


def read_subcircuits(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None

    subcircuits = {}
    name = None
    body = []
    for number, line in enumerate(logical_lines(text), start=1):
        words = strip_comment(line).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None:
                raise KitError(f"{path}: .subckt {words[1:2]} inside {name} (line {number})")
            if len(words) < 2:
                raise KitError(f"{path}: .subckt without a name (line {number})")
            name = words[1]
            body = [line]
        elif keyword == ".ends":
            if name is None:
                raise KitError(f"{path}: .ends outside a subcircuit (line {number})")
            body.append(".ends")
            subcircuits[name.upper()] = (name, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise KitError(f"{path}: subcircuit {name} has no .ends")
    if not subcircuits:
        raise KitError(f"{path}: no subcircuits found, not a cell netlist")
    return subcircuits


def called_subcircuits(body):
    called = []
    for line in body[1:]:
        words = strip_comment(line).split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise KitError(f"instance {words[0]} names no subcircuit")
        called.append(nodes[-1])
    return called


def convert_device(line):
    words = line.split()
    kept = []
    for word in words:
        key = word.split("=", 1)[0].lower()
        if "=" in word and key in DROPPED_PARAMS:
            continue
        kept.append(word)
    kept[0] = "N" + kept[0]
    return " ".join(kept)


def convert_body(body):
    converted = []
    for line in body:
        if line[:1] in ("M", "m"):
            line = convert_device(line)
        converted.append(line)
    return converted


def extract(subcircuits, cells):
    missing = [cell for cell in cells if cell.upper() not in subcircuits]
    if missing:
        raise KitError("cells not in the kit: " + " ".join(missing))

    order = []
    seen = set()

    def visit(key, parent):
        if key in seen:
            return
        if key not in subcircuits:
            raise KitError(f"{parent} calls {key}, which is not in the kit")
        seen.add(key)
        for child in called_subcircuits(subcircuits[key][1]):
            visit(child.upper(), subcircuits[key][0])
        order.append(key)

    for cell in cells:
        visit(cell.upper(), "command line")
    return order


def write_cells(path, subcircuits, order, kit_path):
    lines = [f"* kit cells from {kit_path}, M devices renamed N and W dropped"]
    for key in order:
        lines.append("")
        lines.extend(convert_body(subcircuits[key][1]))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract ASAP7 cells for ngspice with OSDI BSIM-CMG.")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    parser.add_argument("-k", "--kit", help="kit cell netlist (default $PDK_ROOT/" + KIT_FILE + ")")
    parser.add_argument("cells", nargs="+", help="cell names, e.g. INVx1_ASAP7_75t_R")
    args = parser.parse_args(argv)

    try:
        kit_path = args.kit or default_kit_path()
        subcircuits = read_subcircuits(kit_path)
        order = extract(subcircuits, args.cells)
        write_cells(args.output, subcircuits, order, kit_path)
    except KitError as error:
        print(f"kitcells: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"kitcells: error: cannot write {args.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
