import math
import re

from .measure_error import MeasureError

LINE = re.compile(r"^switch\b(.*)$", re.M)
PAIRS = ("drain to source", "drain to gate")


def save_lines(switches, instance, per_line=8):
    """ngspice save commands for every switch's plate."""
    nodes = [f"v({instance}.{plate})" for plate, _ in switches]
    return ["save " + " ".join(nodes[i:i + per_line]) for i in range(0, len(nodes), per_line)]


def control_lines(switches, instance):
    """ngspice control lines that reduce each switch's drain-source and drain-gate voltage over the
    last analysis to their extremes and echo them as one 'switch' line.

    Every switch has its source on vss, so its drain-source voltage is the plate's own voltage.
    """
    lines = []
    for plate, gate in switches:
        node = f"v({instance}.{plate})"
        lines += [f"let sw_ds_high = vecmax({node})",
                  f"let sw_ds_low = vecmin({node})",
                  f"let sw_dg_high = vecmax({node} - v({gate}))",
                  f"let sw_dg_low = vecmin({node} - v({gate}))",
                  f"echo switch {plate} {gate} $&sw_ds_high $&sw_ds_low $&sw_dg_high $&sw_dg_low"]
    return lines


def read_extremes(text, switches):
    """(ds_high, ds_low, dg_high, dg_low) of every listed switch from the 'switch' lines of a log."""
    gates = dict(switches)
    found = {}
    for match in LINE.finditer(text):
        fields = match.group(1).split()
        if len(fields) != 6:
            raise MeasureError(f"switch line '{match.group(0).strip()}' does not hold a plate, a gate "
                               "and four voltages")
        plate, gate, *values = fields
        if plate not in gates:
            raise MeasureError(f"switch line for an unknown plate {plate}")
        if gate != gates[plate]:
            raise MeasureError(f"plate {plate} read against {gate}, where its gate is {gates[plate]}")
        if plate in found:
            raise MeasureError(f"two switch lines for plate {plate}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"switch line for {plate} holds '{' '.join(values)}', "
                               "not four numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"switch line for {plate} holds a value that is not finite")
        if numbers[0] < numbers[1] or numbers[2] < numbers[3]:
            raise MeasureError(f"switch line for {plate} has a maximum below its minimum")
        found[plate] = tuple(numbers)
    missing = [plate for plate in gates if plate not in found]
    if missing:
        raise MeasureError(f"no switch line for {len(missing)} of {len(gates)} plates, "
                           f"{', '.join(missing[:4])} among them")
    return found


def switch_stress(extremes, vdd):
    """Largest drain-source and drain-gate voltage, in percent of vdd, with the switch that sees each."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    if not extremes:
        raise MeasureError("no switch to judge")
    worst = {}
    for plate, (ds_high, ds_low, dg_high, dg_low) in extremes.items():
        for pair, values in zip(PAIRS, ((ds_high, ds_low), (dg_high, dg_low))):
            for value in values:
                if pair not in worst or abs(value) > worst[pair][0]:
                    worst[pair] = (abs(value), plate)
    return {pair: (100 * value / vdd, plate) for pair, (value, plate) in worst.items()}
