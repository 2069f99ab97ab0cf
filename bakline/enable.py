"""Start-up after each enable edge of the toggle bench"""
from bakline import measure

STOP = 48e-9


def startups(path, vdd, tstop=STOP):
    """Start-up times (s) after the first and the second rising en edge."""
    time, vectors = measure.load(path, (*measure.TANK, measure.ENABLE))
    diff = measure.tank_voltage(vectors)
    en = vectors[measure.ENABLE]
    measure.check_settled(time, diff, tstop)
    final = measure.amplitude(*measure.window(time, diff, measure.MEASURE_WINDOW))

    # Split the run where en falls, so each part holds one rising edge
    falls = measure.crossings(time, -en, -vdd / 2)
    if falls.size != 1:
        raise measure.MeasureError(f"en falls {falls.size} times, expected once")
    first = time <= falls[0]
    second = time > falls[0] + 1e-9
    return (measure.startup(time[first], diff[first], en[first], vdd, final),
            measure.startup(time[second], diff[second], en[second], vdd, final))

