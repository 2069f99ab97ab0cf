"""Start-up after each enable edge of the toggle bench"""
import os
import sys

import numpy as np

from bakline import measure, raw

STOP = 48e-9


def startups(path, vdd):
    """Start-up times (s) after the first and the second rising en edge."""
    time, vectors = measure.load(path, (*measure.TANK, measure.ENABLE))
    diff = vectors[measure.TANK[0]] - vectors[measure.TANK[1]]
    en = vectors[measure.ENABLE]
    measure.check_settled(time, diff, STOP)
    final = measure.amplitude(*measure.window(time, diff, measure.MEASURE_WINDOW))

    # Split the run where en falls, so each part holds one rising edge
    falls = measure.crossings(time, -en, -vdd / 2)
    if falls.size != 1:
        raise measure.MeasureError(f"en falls {falls.size} times, expected once")
    first = time <= falls[0]
    second = time > falls[0] + 1e-9
    return (measure.startup(time[first], diff[first], en[first], vdd, final),
            measure.startup(time[second], diff[second], en[second], vdd, final))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        first, second = startups(os.path.join(folder, "enable.raw"), vdd)
    except (measure.MeasureError, raw.RawError, KeyError, ValueError) as error:
        message = f"enable: FAILED: {error}"
        print(message, flush=True)
        print(message, file=sys.stderr, flush=True)
        return 1
    print(f"startup_first_ns = {first * 1e9:.6g}")
    print(f"startup_second_ns = {second * 1e9:.6g}")
    print(f"startup_change_ns = {(second - first) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
