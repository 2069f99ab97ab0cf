"""ngspice batch runs"""
import os
import re
import subprocess

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|not available or has zero length|"
                    r"unable to open|could not find")


class RunError(Exception):
    pass


def start(folder, deck):
    """Start ngspice on a deck in folder, its output going to the deck's .log."""
    log = os.path.splitext(deck)[0] + ".log"
    stream = open(log, "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
    except OSError:
        stream.close()
        raise
    return process, stream, log


def finish(run):
    """Wait for a run; its exit code or any error line in its log voids it."""
    process, stream, log = run
    code = process.wait()
    stream.close()
    with open(log) as text:
        found = ERRORS.search(text.read())
    if code != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {code}"
        raise RunError(f"ngspice failed ({reason}), see {log}")


def stop(runs):
    """Kill runs that are still going."""
    for process, stream, _ in runs:
        process.kill()
        process.wait()
        stream.close()


def run_all(folder, decks):
    """Run decks side by side, one ngspice each; any error voids them all."""
    runs = []
    try:
        for deck in decks:
            runs.append(start(folder, deck))
    except OSError:
        # Stop the runs already started, so none is left going on its own
        stop(runs)
        raise

    failures = []
    for run in runs:
        try:
            finish(run)
        except RunError as error:
            failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures))
