#!/usr/bin/env python3
"""Datasheet plots: the model's DNL and the channel's transfer curve"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from channel_measure import LINEARITY_FRAMES, frame_codes, need, read_figures, two_point_fit  # noqa: E402
from model.bank import bank_from  # noqa: E402
from model.linearity import dnl, transitions  # noqa: E402

SIZE = (7.5, 3.6)


def plot_dnl(params_path, out, label):
    params = json.loads(Path(params_path).read_text())
    print(f"plot_datasheet: DNL of the model from {params_path}", flush=True)
    values = dnl(transitions(bank_from(params)))
    codes = np.arange(1, values.size + 1)
    figure, axis = plt.subplots(figsize=SIZE, dpi=110)
    axis.plot(codes, values, linewidth=0.6)
    axis.axhline(0.9, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-0.9, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, 1023)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"DNL, model ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_datasheet: wrote {out}, worst |DNL| {np.max(np.abs(values)):.3f} LSB", flush=True)


def plot_transfer(log_path, out, label):
    figures = read_figures(Path(log_path).read_text())
    print(f"plot_datasheet: transfer curve from {log_path}", flush=True)
    codes = frame_codes(figures, LINEARITY_FRAMES)
    charges = [need(figures, f"charge_fc_{frame}") for frame in range(1, LINEARITY_FRAMES + 1)]
    slope, offset = two_point_fit(charges, codes)
    order = np.argsort(charges)
    charges = np.asarray(charges)[order]
    codes = np.asarray(codes)[order]
    errors = codes - (slope * charges + offset)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), dpi=110, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(charges, codes, "o", markersize=4)
    line = np.array([0.0, 500.0])
    upper.plot(line, slope * line + offset, linewidth=0.8)
    upper.set_ylabel("code")
    upper.set_title(f"Transfer curve and two-point fit error ({label})", fontsize=9)
    lower.plot(charges, errors, "o-", markersize=4)
    lower.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-1.5, color="grey", linestyle="--", linewidth=0.8)
    lower.set_xlabel("burst charge (fC)")
    lower.set_ylabel("fit error (LSB)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_datasheet: wrote {out}, worst fit error {np.max(np.abs(errors)):.2f} LSB", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the datasheet's DNL and transfer curve")
    parser.add_argument("--params", help="params.json of a model bench run")
    parser.add_argument("--channel-log", help="run.log of a channel bench run")
    parser.add_argument("--label", required=True, help="the run that made the data")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if not args.params and not args.channel_log:
        parser.error("give --params, --channel-log or both")
    if args.params:
        plot_dnl(args.params, Path(args.out) / "dnl.png", args.label)
    if args.channel_log:
        plot_transfer(args.channel_log, Path(args.out) / "transfer.png", args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
