"""Fine tune capacitance and loss on the default and the RF model card"""
import os
import re
import sys

import numpy as np

from bakline import measure, ngspice, raw
from bakline.tune import environment

CELL = "bakline_tune"
FREQ = 5.2e9
STEP = 0.05
EDGE = 0.3
SPAN = 0.2
FAILED = re.compile(r"(?im)^warning: source stepping failed")


def rf_copy(netlist):
    """The tune's subcircuit renamed, with rfmode=1 on every varactor."""
    with open(netlist) as stream:
        text = stream.read()
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise measure.MeasureError(f"{netlist} holds no subcircuit {CELL}")
    body = re.sub(rf"(?im)^(\.subckt\s+){CELL}\b", rf"\g<1>{CELL}_rf", match.group(0))
    body = re.sub(rf"(?im)^(\.ends\s+){CELL}\b", rf"\g<1>{CELL}_rf", body)
    body, count = re.subn(r"(?im)^(XV[PN]\d+\s.*sg13_lv_nmos.*)$", r"\1 rfmode=1", body)
    if count == 0:
        raise measure.MeasureError(f"no varactor line XV... in {CELL}")
    return body


def write_deck(folder, header, netlist, levels):
    lines = [f"bakline fine tune on both model cards", f".include {header}", f".include {netlist}",
             rf_copy(netlist), "",
             "* default and RF card, xp and xn driven in antiphase",
             f"Xdefault vdd 0 dp dn vtune vdd {CELL}",
             f"Xrf vdd 0 rp rn vtune vdd {CELL}_rf",
             "Vdp dp 0 dc 0 ac 1", "Vdn dn 0 dc 0 ac -1",
             "Vrp rp 0 dc 0 ac 1", "Vrn rn 0 dc 0 ac -1",
             "Vdd vdd 0 {vdd}", "Vtune vtune 0 0.55", "", ".control", "set num_threads=1"]
    for index, level in enumerate(levels):
        lines += [f"alter vtune dc = {level:.4f}", "op", f"ac lin 1 {FREQ:g} {FREQ:g}",
                  f"write tune_card{index}.raw i(vdp) i(vrp)", f"echo level {index} done"]
    lines += [".endc", ".end"]
    path = os.path.join(folder, "tune_card.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def converged(log, count):
    """Levels whose operating point ngspice could not find, from the log's order of lines."""
    with open(log) as stream:
        text = stream.read()
    failed, index = [], 0
    for line in text.splitlines():
        if FAILED.match(line):
            failed.append(index)
        match = re.match(r"level (\d+) done", line.strip())
        if match:
            index = int(match.group(1)) + 1
    if index != count:
        raise measure.MeasureError(f"{log} reports {index} of {count} levels")
    return sorted(set(failed))


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        levels = np.round(np.arange(SPAN, vdd - SPAN + 1e-9, STEP), 4)
        deck = write_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          levels)
        run = ngspice.start(folder, deck)
        ngspice.finish(run)
        failed = converged(run[2], len(levels))

        # Capacitance and conductance per node against the odd-mode virtual ground
        omega = 2 * np.pi * FREQ
        rows = []
        for index, level in enumerate(levels):
            plot = raw.last_plot(os.path.join(folder, f"tune_card{index}.raw"), "ac")
            default, rf = -plot["i(vdp)"][0], -plot["i(vrp)"][0]
            rows.append((level, default.imag / omega * 1e15, default.real * 1e6,
                         rf.imag / omega * 1e15, rf.real * 1e6, index in failed))
    except (measure.MeasureError, raw.RawError, ngspice.RunError, OSError, ValueError) as error:
        message = f"tune_card: FAILED: {error}"
        print(message, flush=True)
        print(message, file=sys.stderr, flush=True)
        return 1

    print("tune_card: vtune (V), default card C (fF) and G (uS), RF card C (fF) and G (uS)",
          file=sys.stderr)
    for level, c_default, g_default, c_rf, g_rf, bad in rows:
        note = "  operating point not found" if bad else ""
        print(f"tune_card: {level:.2f} {c_default:8.2f} {g_default:8.2f} {c_rf:8.2f} {g_rf:8.2f}{note}",
              file=sys.stderr)
    window = [row for row in rows if EDGE - 1e-9 <= row[0] <= vdd - EDGE + 1e-9 and not row[5]]
    if failed:
        print(f"tune_card: FAILED: no operating point at {len(failed)} levels", flush=True)
        return 1
    centre = min(rows, key=lambda row: abs(row[0] - 0.55))
    print(f"g_default_max_us = {max(row[2] for row in window):.6g}")
    print(f"g_rf_max_us = {max(row[4] for row in window):.6g}")
    print(f"c_centre_ff = {centre[1]:.6g}")
    print(f"c_centre_rf_ff = {centre[3]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
