"""Band selection over the eight codes"""
import os
import re
import subprocess
import sys

from bakline import measure, raw

DECK = os.path.join("tb", "band.sp")
STOP = 30e-9
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set: run this through the sign-off bench")
    return value


def write_deck(folder, header, netlist):
    """Join the corner's header, the cells and the band deck into one run deck."""
    with open(DECK) as stream:
        title, body = stream.read().split("\n", 1)
    path = os.path.join(folder, "band_run.sp")
    with open(path, "w") as stream:
        stream.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def simulate(folder, deck):
    """Run ngspice once over the eight codes; any error voids the sweep."""
    log = os.path.join(folder, "band_run.log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    with open(log) as stream:
        text = stream.read()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise measure.MeasureError(f"ngspice failed ({reason}), see {log}")


def sweep(folder):
    freqs = []
    for code in range(measure.BAND_CODES):
        path = os.path.join(folder, f"band_code{code}.raw")
        figures = measure.differential(path, STOP)
        print(f"band: code {code} at {figures['freq_ghz']:.4f} GHz", file=sys.stderr, flush=True)
        freqs.append(figures["freq_ghz"])
    return freqs


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        deck = write_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        print(f"band: running eight codes in {folder}", file=sys.stderr, flush=True)
        simulate(folder, deck)
        figures = measure.band_figures(sweep(folder))
    except (measure.MeasureError, raw.RawError, OSError) as error:
        message = f"band: FAILED: {error}"
        print(message, flush=True)
        print(message, file=sys.stderr, flush=True)
        return 1

    # Select the code nearest the target
    nearest = min(range(measure.BAND_CODES),
                  key=lambda code: abs(figures[f"f_code{code}"] - measure.TARGET_GHZ))
    figures["selected_code"] = nearest
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
