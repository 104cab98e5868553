import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# usage: plots.py MODEL_CURVE TRANSISTOR_POINTS DEMO_WAVEFORM FOLDER

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def fields(line):
    return dict(item.split("=", 1) for item in line.split() if "=" in item)


def read_curves(path):
    curves = {}
    corner = None
    with open(path) as file:
        for line in file:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "corner":
                corner = words[1]
            elif words[0] == "curve":
                if corner is None:
                    raise SystemExit(f"plots: {path}: a curve line before any corner")
                record = fields(line)
                curves.setdefault((corner, words[1]), []).append(
                    (float(record["vin"]), int(record["code"]), float(record["err_db"])))
    for corner in CORNERS:
        for mode in ("fine", "fast"):
            if len(curves.get((corner, mode), [])) < 2:
                raise SystemExit(f"plots: {path} has no {mode} curve at {corner}")
    return curves


def read_points(path):
    points = []
    with open(path) as file:
        for line in file:
            if line.startswith("point "):
                points.append(fields(line))
    if not points:
        raise SystemExit(f"plots: {path} holds no point")
    return points


# wrdata with one time column and the vector names on its first line
def read_waveform(path):
    with open(path) as file:
        names = file.readline().split()
        columns = {name: [] for name in names}
        for line in file:
            values = line.split()
            if len(values) != len(names):
                continue
            for name, value in zip(names, values):
                columns[name].append(float(value))
    for name in ("time", "v(clk)", "v(valid)", "v(xcore.vc)"):
        if not columns.get(name):
            raise SystemExit(f"plots: {path} has no {name}")
    return columns


def decibels(vin):
    return 20 * math.log10(vin)


def transfer_curve(curves, points, target):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner in CORNERS:
        for mode, style in (("fine", "-"), ("fast", "--")):
            curve = curves[(corner, mode)]
            axes.plot([decibels(vin) for vin, _, _ in curve], [code for _, code, _ in curve],
                      style, marker=".", markersize=3, color=COLOURS[corner], linewidth=0.8,
                      label=f"model {corner} {mode}")
        for mode, marker in (("fine", "o"), ("fast", "s")):
            chosen = [p for p in points if p["corner"] == corner and p["mode"] == mode]
            axes.plot([decibels(float(p["vin"])) for p in chosen], [int(p["code"]) for p in chosen],
                      marker, color=COLOURS[corner], markersize=4, fillstyle="none", linestyle="none")
    axes.plot([], [], "ko", fillstyle="none", markersize=4, label="transistors, fine")
    axes.plot([], [], "ks", fillstyle="none", markersize=4, label="transistors, fast")
    axes.invert_xaxis()
    axes.set_xlabel("input above vcm (dB re 1 V)")
    axes.set_ylabel("code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def calibrated_error(curves, points, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        curve = curves[(corner, "fine")]
        axes.plot([vin * 1000 for vin, _, _ in curve], [error for _, _, error in curve],
                  "-", color=COLOURS[corner], linewidth=1, label=f"model {corner}")
        chosen = [p for p in points if p["corner"] == corner and "err_db" in p]
        axes.plot([float(p["vin"]) * 1000 for p in chosen], [float(p["err_db"]) for p in chosen],
                  "o", color=COLOURS[corner], markersize=4, fillstyle="none", linestyle="none",
                  label=f"transistors {corner}")
    axes.set_xscale("log")
    axes.set_xlabel("input above vcm (mV)")
    axes.set_ylabel("calibrated error (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def demo_decay(waveform, target):
    time = [t * 1e6 for t in waveform["time"]]
    held = [v - 0.5 for v in waveform["v(xcore.vc)"]]
    clk = waveform["v(clk)"]
    pre = waveform["v(pre)"]
    valid = waveform["v(valid)"]

    # time from the start of the first precharge; the run starts from vc at 10 mV before it
    start = next(t for t, v in zip(time, pre) if v > 0.6)
    rise = next(t for t, v in zip(time, valid) if v > 0.5)
    since = [t - start for t in time]
    figure, (whole, detail, logic) = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100,
                                                  gridspec_kw={"height_ratios": [3, 2, 1.3]})

    shown = [i for i, t in enumerate(time) if start - 0.25 <= t <= rise + 0.25]
    whole.plot([since[i] for i in shown], [held[i] for i in shown], color="tab:blue", linewidth=0.8,
               label="vc - vcm")
    whole.axhline(0.1, color="tab:red", linewidth=0.8, linestyle="--", label="input, 100 mV")
    whole.set_yscale("log")
    whole.set_ylim(0.08, 1.3)
    whole.set_xlim(since[shown[0]], since[shown[-1]])
    whole.set_xlabel("time from the start of precharge (us)")
    whole.set_ylabel("vc - vcm (V)")
    whole.grid(alpha=0.3, which="both")
    whole.legend(fontsize=7, loc="upper right")

    # the last periods before valid, where the held level crosses the input
    window = [i for i, t in enumerate(time) if rise - 1.75 <= t <= rise + 0.1]
    before = [held[i] * 1000 for i in window if time[i] < rise]
    detail.plot([since[i] for i in window], [held[i] * 1000 for i in window], color="tab:blue",
                linewidth=1, label="vc - vcm")
    detail.axhline(100, color="tab:red", linewidth=0.8, linestyle="--", label="input")
    detail.set_ylim(min(before) - 0.5, max(before) + 0.5)
    detail.set_ylabel("vc - vcm (mV)")
    detail.grid(alpha=0.3)
    detail.legend(fontsize=7, loc="upper right")

    for offset, (name, trace, scale) in enumerate((("clk", clk, 1.2), ("pre", pre, 1.2), ("valid", valid, 1.0))):
        logic.plot([since[i] for i in window], [2 - offset + 0.7 * trace[i] / scale for i in window],
                   color="black", linewidth=0.8)
    logic.set_yticks([2.35, 1.35, 0.35])
    logic.set_yticklabels(["clk", "pre", "valid"])
    logic.set_xlabel("time from the start of precharge (us)")
    for axes in (detail, logic):
        axes.set_xlim(since[window[0]], since[window[-1]])
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plots.py MODEL_CURVE TRANSISTOR_POINTS DEMO_WAVEFORM FOLDER")
    curve_path, points_path, waveform_path, folder = sys.argv[1:]
    curves = read_curves(curve_path)
    points = read_points(points_path)
    waveform = read_waveform(waveform_path)
    transfer_curve(curves, points, f"{folder}/transfer_curve.png")
    calibrated_error(curves, points, f"{folder}/calibrated_error.png")
    demo_decay(waveform, f"{folder}/demo_decay.png")


main()
