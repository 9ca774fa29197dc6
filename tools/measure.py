#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.edges import HYSTERESIS, crossings  # noqa: E402
from tools.lock_error import lock_error_ps  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402
from tools.spur import ref_spur_dbc  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402


def parse(argv):
    parser = argparse.ArgumentParser(
        description="Print clock figures from an ngspice wrdata file as 'name = number' lines.")
    parser.add_argument("wrdata")
    parser.add_argument("--clock", required=True, help="vector name, e.g. v(clkout)")
    parser.add_argument("--clockb", help="complement vector, measures clock - clockb through 0")
    parser.add_argument("--level", type=float, default=0.35, help="threshold in V (single-ended)")
    parser.add_argument("--hysteresis", type=float, default=HYSTERESIS, help="band in V")
    parser.add_argument("--period", type=float, required=True, help="nominal clock period in s")
    parser.add_argument("--ref", type=float, help="reference period in s, enables the spur")
    parser.add_argument("--from", dest="t_from", type=float, default=0.0, help="window start in s")
    parser.add_argument("--window-periods", type=int,
                        help="window length in reference periods (default: to the end)")
    return parser.parse_args(argv)


def measure(args):
    names = [args.clock] + ([args.clockb] if args.clockb else [])
    waves = read_wrdata(args.wrdata, names)
    time = next(iter(waves.values()))

    # edges
    signal, level = waves[args.clock], args.level
    if args.clockb:
        signal, level = signal - waves[args.clockb], 0.0
    rises = crossings(time, signal, level, "rise", args.hysteresis)
    falls = crossings(time, signal, level, "fall", args.hysteresis)

    # window
    t_end = time[-1]
    if args.window_periods is not None:
        if args.ref is None:
            raise MeasureError("--window-periods needs --ref")
        t_end = args.t_from + args.window_periods * args.ref
        if t_end > time[-1]:
            raise MeasureError(f"window ends at {t_end:.6g} s, after the data ({time[-1]:.6g} s)")
    inside = rises[(rises >= args.t_from) & (rises <= t_end)]
    in_rises = rises[rises <= t_end]
    in_falls = falls[falls <= t_end]

    figures = {"edges": inside.size}
    if inside.size >= 2:
        figures["freq_hz"] = (inside.size - 1) / (inside[-1] - inside[0])
    figures["lock_error_ps"] = lock_error_ps(rises, args.period, args.t_from, t_end)
    if args.ref is not None:
        figures["ref_spur_dbc"] = ref_spur_dbc(inside, 1 / args.period, 1 / args.ref)

    # shortest pulse
    shortest = min_pulse_pct(in_rises, in_falls, args.period, args.t_from)
    figures["min_pulse_pct"] = shortest.pct
    figures["min_pulse_high"] = int(shortest.level == "high")
    figures["min_pulse_time"] = shortest.start
    return figures


def main(argv=None):
    args = parse(argv)
    try:
        figures = measure(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
