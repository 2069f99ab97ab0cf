"""bakline figures from a run folder"""
import argparse
import os
import re
import sys

from bakline import enable, headroom, measure, raw, step

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}


class UsageError(Exception):
    pass


def spice_number(text):
    """Parse a number with an optional SPICE scale suffix and unit (40n, 40ns, 4e-8)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*\s*",
                         str(text).lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def setting(value, variable, what):
    """Return a command-line value, or else the run environment's."""
    if value is not None:
        return value
    text = os.environ.get(variable)
    if not text:
        raise UsageError(f"no {what}: give it on the command line or set {variable}")
    try:
        return spice_number(text)
    except argparse.ArgumentTypeError as error:
        raise UsageError(f"{variable}: {error}") from error


def folder(args):
    path = args.dir or os.environ.get("SIGNOFF_DIR")
    if not path:
        raise UsageError("no run folder: give --dir or set SIGNOFF_DIR")
    return path


def progress(args, text):
    print(f"{args.bench}: {text}", file=sys.stderr, flush=True)


def run_osc(args):
    path = os.path.join(folder(args), "osc.raw")
    vdd = setting(args.vdd, "SIGNOFF_VDD", "supply voltage")
    progress(args, f"reading {path}, stop {args.tstop * 1e9:g} ns, vdd {vdd:g} V")
    return measure.oscillation(path, args.tstop, vdd)


def run_lowq(args):
    path = os.path.join(folder(args), "lowq.raw")
    vdd = setting(args.vdd, "SIGNOFF_VDD", "supply voltage")
    progress(args, f"reading {path}, stop {args.tstop * 1e9:g} ns, vdd {vdd:g} V")
    return measure.lowq(path, args.tstop, vdd)


def run_enable(args):
    path = os.path.join(folder(args), "enable.raw")
    vdd = setting(args.vdd, "SIGNOFF_VDD", "supply voltage")
    progress(args, f"reading {path}, stop {args.tstop * 1e9:g} ns, vdd {vdd:g} V")
    first, second = enable.startups(path, vdd, args.tstop)
    return {"startup_first_ns": first * 1e9, "startup_second_ns": second * 1e9,
            "startup_change_ns": (second - first) * 1e9}


def run_iref_step(args):
    path = os.path.join(folder(args), "iref_step.raw")
    progress(args, f"reading {path}, step at {args.step_at * 1e9:g} ns, "
                   f"stop {args.tstop * 1e9:g} ns")
    return step.iref_step(path, args.step_at, args.tstop)


def run_headroom(args):
    base = folder(args)
    vdd = setting(args.vdd, "SIGNOFF_VDD", "supply voltage")
    progress(args, f"reading headroom_code0, 4 and 7 in {base}, stop {args.tstop * 1e9:g} ns")
    return headroom.headroom(base, vdd, args.tstop)


def run_push(args):
    base = folder(args)
    low = setting(args.vdd_low, "SIGNOFF_VDD_LOW", "vdd_low")
    high = setting(args.vdd_high, "SIGNOFF_VDD_HIGH", "vdd_high")
    progress(args, f"reading push_low.raw ({low:g} V) and push_high.raw ({high:g} V) "
                   f"in {base}, stop {args.tstop * 1e9:g} ns")
    return measure.pushing(os.path.join(base, "push_low.raw"),
                           os.path.join(base, "push_high.raw"), args.tstop, low, high)


def parser():
    main = argparse.ArgumentParser(prog="python3 -m bakline",
                                   description="Print the figures of a bakline run.")
    benches = main.add_subparsers(dest="bench", required=True)

    # Add one command per bench
    for name, stop, action in (("osc", "40n", run_osc), ("lowq", "40n", run_lowq),
                               ("push", "30n", run_push), ("enable", "48n", run_enable),
                               ("iref_step", "45n", run_iref_step),
                               ("headroom", "40n", run_headroom)):
        bench = benches.add_parser(name)
        bench.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        bench.add_argument("--tstop", type=spice_number, default=spice_number(stop),
                           help=f"stop time of the transient (default: {stop})")
        if name == "push":
            bench.add_argument("--vdd-low", type=spice_number,
                               help="lower supply in V (default: $SIGNOFF_VDD_LOW)")
            bench.add_argument("--vdd-high", type=spice_number,
                               help="upper supply in V (default: $SIGNOFF_VDD_HIGH)")
        elif name == "iref_step":
            bench.add_argument("--step-at", type=spice_number, default=spice_number("30n"),
                               help="time of the iref step (default: 30n)")
        else:
            bench.add_argument("--vdd", type=spice_number,
                               help="supply in V (default: $SIGNOFF_VDD)")
        bench.set_defaults(action=action)
    return main


def main(argv=None):
    args = parser().parse_args(argv)

    # Measure everything before printing any figure
    try:
        figures = args.action(args)
    except (measure.MeasureError, raw.RawError, UsageError) as error:
        message = f"{args.bench}: FAILED: {error}"
        print(message, flush=True)
        print(message, file=sys.stderr, flush=True)
        return 1

    progress(args, "settled, figures follow")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
