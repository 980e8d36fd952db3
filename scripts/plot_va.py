# ----------------------------------------------------------------------
# plot_va.py  Model and extracted filter response, from a sign-off run
# ----------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = [("5e-09", "0.5 x IBIAS"), ("1e-08", "IBIAS 10 nA"), ("4e-08", "4 x IBIAS")]


def read_response(path):
    """Frequency, extracted and model gain (dB) of the bench's wrdata file."""
    if not os.path.isfile(path):
        raise SystemExit(f"plot_va.py: {path}: no such file")
    freq, ext, model = [], [], []
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if len(words) != 4:
                raise SystemExit(f"plot_va.py: {path}: unparsed line '{line.strip()}'")
            freq.append(float(words[0]))
            ext.append(float(words[1]))
            model.append(float(words[3]))
    if not freq:
        raise SystemExit(f"plot_va.py: {path}: no data")
    return freq, ext, model


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_va.py")
    parser.add_argument("runs", help="the va_ac folder of a sign-off run's spec")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    args = parser.parse_args(argv)

    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=120)
    for ibias, label in POINTS:
        folder = os.path.join(args.runs, f"{args.corner}_ibias_{ibias}_temp_{args.temp}")
        freq, ext, model = read_response(os.path.join(folder, "va_ac.txt"))
        line, = ax.semilogx(freq, ext, linewidth=2.2, alpha=0.45, label=f"extracted, {label}")
        ax.semilogx(freq, model, "--", color=line.get_color(), linewidth=1.1, label=f"model, {label}")
    ax.axhline(-60, color="0.4", linewidth=0.8, linestyle=":")
    ax.set_xlim(1, 2000)
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain IN to OUT (dB)")
    ax.set_title(f"gmc_lpf4, {args.corner}, {args.temp} C, 1 pF on OUT")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
