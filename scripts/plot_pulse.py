"""Plot the load current and electrode voltage of one pulse bench record."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.post import PULSE_COLUMNS
from measure.waveform import read_wrdata


def main(record, picture):
    time, wave = read_wrdata(record, PULSE_COLUMNS)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time * 1e6, wave["current"] * 1e6, color="tab:blue")
    top.set_ylabel("current ELA to ELB (uA)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, wave["ela"] - wave["elb"], color="tab:red")
    bottom.set_ylabel("V(ELA) - V(ELB) (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("pulse bench, tt, extracted core")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:3])
