#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


class PlotError(Exception):
    pass


def samples(spec_dir, bench, figure):
    """Per-corner lists of a figure printed by a bench's post script over its mismatch samples."""
    pattern = re.compile(rf"^{figure} = (-?[0-9.eE+-]+)$", re.M)
    values = {}
    for run in sorted((spec_dir / bench).glob("*_sample_*")):
        corner = run.name.split("_")[0]
        log = run / "post.log"
        if not log.exists():
            raise PlotError(f"{log}: missing")
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise PlotError(f"{log}: expected one '{figure} = ...' line, found {len(found)}")
        values.setdefault(corner, []).append(float(found[0]))
    if not values:
        raise PlotError(f"{spec_dir / bench}: no sample runs")
    return values


def margin_plot(values, label, limit, out):
    fig, ax = plt.subplots(figsize=(7.2, 3.0), dpi=100)
    low = min(min(v) for v in values.values())
    high = max(max(v) for v in values.values())
    bins = np.linspace(min(low, limit) - 10, high + 10, 40)
    for corner in CORNERS:
        if corner in values:
            v = np.array(values[corner])
            ax.hist(v, bins=bins, histtype="step", linewidth=1.4,
                    label=f"{corner}: {v.mean():.0f} mV, sigma {v.std(ddof=1):.1f}")
    ax.axvline(limit, color="k", linestyle="--", linewidth=1)
    ax.text(limit, ax.get_ylim()[1] * 0.95, " limit of mean - 4 sigma", va="top", fontsize=8)
    ax.set_xlabel(f"{label} (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7, frameon=False, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def read_columns(path, names):
    """Columns of a wrdata file with a header of vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise PlotError(f"{path}: can't read ({err.strerror})") from err
    if len(lines) < 10:
        raise PlotError(f"{path}: too short")
    header = [h.lower() for h in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise PlotError(f"{path}: not numbers ({err})") from err
    out = {}
    for name in names:
        if name not in header:
            raise PlotError(f"{path}: no column {name} (has {' '.join(header)})")
        out[name] = data[:, header.index(name)]
    return out


def waves_plot(path, traces, out, title, window=None, vdd=0.9):
    columns = read_columns(path, ["time"] + [t for t, _ in traces])
    t = columns["time"] * 1e9
    if window:
        keep = (t >= window[0]) & (t <= window[1])
        if keep.sum() < 10:
            raise PlotError(f"{path}: fewer than 10 points between {window[0]} and {window[1]} ns")
        t = t[keep]
        columns = {name: values[keep] for name, values in columns.items()}
    fig, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(6, 0.65 * len(traces) + 0.9), dpi=100)
    top = vdd
    for ax, (name, label) in zip(axes, traces):
        ax.plot(t, columns[name], linewidth=1)
        ax.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        ax.set_ylim(-0.1 * top, 1.1 * top)
        ax.set_yticks([0, top])
        ax.tick_params(labelsize=7)
        for side in ("top", "right"):
            ax.spines[side].set_visible(False)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (ns)")
    fig.tight_layout(h_pad=0.2)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from signoff run folders")
    parser.add_argument("what", choices=["margins", "read", "timing"])
    parser.add_argument("source", help="signoff spec folder (margins) or a wrdata file")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=0.9)
    parser.add_argument("--window", nargs=2, type=float, metavar=("FROM_NS", "TO_NS"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.what == "margins":
            spec = Path(args.source)
            margin_plot(samples(spec, "rsnm", "rsnm_mv"), "read static noise margin", 120, out / "rsnm.png")
            margin_plot(samples(spec, "wm", "wm_mv"), "write margin", 80, out / "wm.png")
        elif args.what == "read":
            waves_plot(args.source, [("v(wle)", "WLE"), ("v(xdut.wl0)", "WL0"), ("v(xdut.xb0.dl)", "DL"),
                                     ("v(xdut.xb0.dlb)", "DLB"), ("v(sae)", "SAE"), ("v(q0)", "Q0")],
                       out / "read_ss.png", args.title, args.window, args.vdd)
        else:
            waves_plot(args.source, [("v(pch_n)", "PCH_N"), ("v(wle)", "WLE"), ("v(ae)", "AE"),
                                     ("v(csle)", "CSLE"), ("v(sae)", "SAE"), ("v(a0)", "A0"),
                                     ("v(d0)", "D0"), ("v(q0)", "Q0")],
                       out / "timing.png", args.title, args.window, args.vdd)
    except PlotError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
