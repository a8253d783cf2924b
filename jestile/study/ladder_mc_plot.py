"""Draws doc/ladder_mc.png, the ladder Monte Carlo in the form of the seed paper's Fig. 16."""

import argparse
import math
import sys

from .. import ladder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.ladder_mc_plot")
    parser.add_argument("--out", default="doc/ladder_mc.png")
    parser.add_argument("--samples", type=int, default=ladder.SAMPLES)
    parser.add_argument("--seed", type=int, default=ladder.SEED)
    args = parser.parse_args(argv)

    # matplotlib is the optional plot extra, so it is imported here only
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    percents = [100 * sigma for sigma in ladder.SIGMAS]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 7), sharex=True)
    for bits in ladder.BITS:
        found = [ladder.study(bits, sigma, args.samples, args.seed) for sigma in ladder.SIGMAS]
        top.loglog(percents, [600 * one["worst_sigma"] for one in found], marker="o", label=f"{bits} bits")
        bottom.semilogx(percents, [one["bits"] for one in found], marker="o", label=f"{bits} bits")

    # the paper's resistor ladder and its one-third rule, for comparison
    resistor = [ladder.study(5, sigma, args.samples, args.seed, "r2r") for sigma in ladder.SIGMAS]
    top.loglog(percents, [600 * one["worst_sigma"] for one in resistor], "k--", label="r2r, 5 bits")
    top.loglog(percents, [2 * percent for percent in percents], "k:", label="6 sigma / 3")
    bottom.semilogx(percents, [one["bits"] for one in resistor], "k--", label="r2r, 5 bits")
    bottom.semilogx(percents, [math.log2(50 / percent) for percent in percents], "k:", label="6 sigma / 3")

    top.set_ylabel("worst 6 sigma, % of full scale")
    bottom.set_ylabel("bits")
    bottom.set_xlabel("element sigma, %")
    top.set_title(f"Current-biased ladders, {args.samples} samples, seed {args.seed}")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
