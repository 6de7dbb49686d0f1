import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waveform import MeasureError, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of the function bench's wake-up waveforms")
    parser.add_argument("run", help="run folder of the function bench")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(os.path.join(arguments.run, "function.dat"))
    except MeasureError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1
    time_us = [t * 1e6 for t in table["time"]]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(time_us, table["pd"], label="pd")
    axes[0].plot(time_us, table["fsh"], label="fast, level-shifted")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time_us, table["vcm"])
    axes[1].set_ylabel("collector CM (V)")
    axes[2].plot(time_us, [1e3 * v for v in table["vdiff"]])
    axes[2].set_ylabel("outp - outn (mV)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("function bench at typ: code 63 release, then code 0 release")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
