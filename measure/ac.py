import argparse
import math
import sys

from measure.waveform import MeasureError, column, read_table, report

REFERENCE = 10e6


def gain_at(frequencies, gains, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (math.log(frequency) - f0) / (f1 - f0)
            return gains[index - 1] + share * (gains[index] - gains[index - 1])
    return gains[-1]


def corner(frequencies, gains, upward):
    """First frequency, away from the reference in the given direction, where the gain is 3 dB down."""
    level = gain_at(frequencies, gains, REFERENCE) - 3.0
    indices = range(len(frequencies)) if upward else range(len(frequencies) - 1, -1, -1)
    previous = None
    for index in indices:
        beyond = frequencies[index] > REFERENCE if upward else frequencies[index] < REFERENCE
        if beyond and previous is not None and gains[index] < level <= gains[previous]:
            f0, f1 = math.log(frequencies[previous]), math.log(frequencies[index])
            share = (gains[previous] - level) / (gains[previous] - gains[index])
            return math.exp(f0 + share * (f1 - f0))
        previous = index
    raise MeasureError(f"the gain never falls 3 dB {'above' if upward else 'below'} {REFERENCE:g} Hz")


def response(path):
    table = read_table(path)
    frequencies = column(table, "frequency")
    gains = [20 * math.log10(magnitude) for magnitude in column(table, "gain")]
    return frequencies, gains


def ac_figures(high, low, fast):
    frequencies, gains = response(high)
    top = gain_at(frequencies, gains, REFERENCE)
    bottom = gain_at(*response(low), REFERENCE)
    fast_frequencies, fast_gains = response(fast)
    return {
        "gain_max_db": top,
        "gain_min_db": bottom,
        "gain_range_db": top - bottom,
        "bw_mhz": corner(frequencies, gains, upward=True) / 1e6,
        "fhp_khz": corner(frequencies, gains, upward=False) / 1e3,
        "fhp_fast_khz": corner(fast_frequencies, fast_gains, upward=False) / 1e3,
        "dc_rejection_db": top - gains[0],
    }


def bandwidth_figures(path):
    return {"bw_mhz": corner(*response(path), upward=True) / 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain, corners and DC rejection from the ac bench's records")
    parser.add_argument("--high", default="ac_c63.dat", help="highest code, normal mode")
    parser.add_argument("--low", default="ac_c0.dat", help="lowest code, normal mode")
    parser.add_argument("--fast", default="ac_c63_fast.dat", help="highest code, fast mode")
    parser.add_argument("--bandwidth", metavar="RECORD", help="only the upper corner of this record, as bw_mhz")
    arguments = parser.parse_args(argv)
    if arguments.bandwidth:
        return report("ac", lambda: bandwidth_figures(arguments.bandwidth))
    return report("ac", lambda: ac_figures(arguments.high, arguments.low, arguments.fast))


if __name__ == "__main__":
    sys.exit(main())
