"""Band selection over the eight codes"""
import os
import sys

from bakline import measure, ngspice, raw

DECK = os.path.join("tb", "band.sp")
STOP = 40e-9
SWEEP = "foreach band_code 0 1 2 3 4 5 6 7"
# Four groups of two codes keep the longest run short in a whole sign-off run
CODE_GROUPS = ((0, 1), (2, 3), (4, 5), (6, 7))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set: run this through the sign-off bench")
    return value


def write_decks(folder, header, netlist):
    """Join the corner's header, the cells and the band deck into one run deck a group of codes."""
    with open(DECK) as stream:
        title, body = stream.read().split("\n", 1)
    if body.count(SWEEP) != 1:
        raise measure.MeasureError(f"{DECK} does not hold the line '{SWEEP}'")
    paths = []
    for group, codes in enumerate(CODE_GROUPS):
        part = body.replace(SWEEP, "foreach band_code " + " ".join(str(code) for code in codes))
        path = os.path.join(folder, f"band_run{group}.sp")
        with open(path, "w") as stream:
            stream.write(f"{title}\n.include {header}\n.include {netlist}\n{part}")
        paths.append(path)
    return paths


def simulate(folder, decks):
    """Run the groups side by side, one ngspice each; any error voids the sweep."""
    try:
        ngspice.run_all(folder, decks)
    except ngspice.RunError as error:
        raise measure.MeasureError(str(error)) from error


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
        decks = write_decks(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        print(f"band: running eight codes as {len(decks)} runs in {folder}", file=sys.stderr,
              flush=True)
        simulate(folder, decks)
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
