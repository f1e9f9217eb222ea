"""Lock trajectory of a tdc_tran run: vctrl and 32(t1 - t2) against time, as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tdc import measure
from tdc.tran_post import BIAS, REPLICA
from tdc.waves import read_wrdata


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="tdc_tran run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    bias = read_wrdata(Path(args.run) / BIAS[0], BIAS[1])
    replica = read_wrdata(Path(args.run) / REPLICA[0], REPLICA[1])
    threshold = float(np.max(replica["v(sa_in)"])) / 2
    edges = [measure.crossings(replica.time, replica[name], threshold, "rise", 100e-12) for name in REPLICA[1][:4]]
    decisions = measure.replica_decisions(*edges)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(bias.time * 1e9, bias["v(vctrl)"], label="vctrl")
    top.plot(bias.time * 1e9, bias["v(vbn)"], label="vbn")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(decisions.start * 1e9, decisions.difference / measure.PERIOD, ".", markersize=3)
    bottom.axhspan(0.98, 1.02, color="0.85", label="2% of T")
    bottom.set_ylabel("32 (t1 - t2) / T")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower right")
    if args.title:
        top.set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
