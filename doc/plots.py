import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# SETTINGS
# The committed PNGs are generated here by make plots and are never edited by hand
TABLES = "doc/tables"
OUT = "doc"
CORNERS = [("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red")]
SIZE = (6.4, 4.0)
DPI = 100


def rows(name):
    path = os.path.join(TABLES, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        sys.exit(f"plots: {path} holds no rows")
    return table


def number(row, key, where):
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError):
        sys.exit(f"plots: {where} has no number in column {key}: {row}")
    if value != value:
        sys.exit(f"plots: {where} has NaN in column {key}")
    return value


def wave(path, columns):
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing (run make plots, which simulates it)")
    with open(path) as handle:
        names = handle.readline().split()
        data = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                sys.exit(f"plots: {path} has a ragged row")
            for name, field in zip(names, fields):
                data[name].append(float(field))
    for column in columns:
        if column not in data or len(data[column]) < 2:
            sys.exit(f"plots: {path} has no column {column}")
    return data


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=DPI)
    plt.close(figure)


# PCE AGAINST INPUT POWER
def pce():
    model = rows("model_sweep.csv")
    transistors = rows("pce_transistor.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(-13, -5, color="0.93", zorder=0)
    axes.axhline(15, color="0.4", linestyle=":", linewidth=1)
    for corner, colour in CORNERS:
        points = sorted(
            (number(r, "dbm", "model_sweep.csv"), number(r, "pce_pct", "model_sweep.csv"))
            for r in model
            if r["corner"] == corner and r.get("status", "ok") == "ok"
        )
        if points:
            axes.plot(*zip(*points), color=colour, label=f"{corner} model")
        points = sorted(
            (number(r, "dbm", "pce_transistor.csv"), number(r, "pce_pct", "pce_transistor.csv"))
            for r in transistors
            if r["corner"] == corner and r["status"] == "ok"
        )
        if points:
            axes.plot(*zip(*points), "o", color=colour, label=f"{corner} transistors")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("PCE (%)")
    axes.set_xlim(-20.5, -4.5)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "pce.png")


# THRESHOLD AGAINST TRIM CODE
def threshold():
    table = rows("model_trim.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(5, 15, color="0.93", zorder=0)
    for corner, colour in CORNERS:
        mine = [r for r in table if r["corner"] == corner]
        model = sorted(
            (number(r, "code", "model_trim.csv"), number(r, "model_mv", "model_trim.csv"))
            for r in mine
            if r["model_mv"] not in ("", "none")
        )
        measured = sorted(
            (number(r, "code", "model_trim.csv"), number(r, "transistor_mv", "model_trim.csv"))
            for r in mine
            if r["transistor_mv"] not in ("", "none")
        )
        if model:
            axes.plot(*zip(*model), color=colour, label=f"{corner} model")
        if measured:
            axes.plot(*zip(*measured), "o", color=colour, markersize=4, label=f"{corner} extracted core")
    axes.set_xlabel("signed trim code (trimp positive, trimn negative)")
    axes.set_ylabel("turn-off threshold VRECT2 - VOUT (mV)")
    axes.set_xticks(range(-7, 8))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "threshold.png")


# WAVEFORMS
# The step run restarts from a settled state 1.05 us before the step, so its first
# half microsecond is left out as the bench leaves it out
def waveform(path, name, title, t_shift, t_from):
    columns = ["time", "v(vout)", "v(vrect2)", "v(xdut.xcore.vsw)", "i(vpath)"]
    data = wave(path, columns)
    kept = [i for i, t in enumerate(data["time"]) if t >= t_from]
    if len(kept) < 2:
        sys.exit(f"plots: {path} holds nothing after {t_from} s")
    data = {column: [data[column][i] for i in kept] for column in columns}
    time = [1e6 * (t - t_shift) for t in data["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, data["v(vout)"], label="VOUT")
    top.plot(time, data["v(vrect2)"], label="VRECT2")
    top.plot(time, data["v(xdut.xcore.vsw)"], label="VSW", linewidth=0.8)
    top.set_ylabel("V")
    top.set_title(title, fontsize=9)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    bottom.plot(time, [1e6 * i for i in data["i(vpath)"]], color="tab:purple")
    bottom.axhline(0, color="0.4", linewidth=0.6)
    bottom.set_ylabel("path current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    save(figure, name)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py SIM_FOLDER")
    sim = sys.argv[1]
    pce()
    threshold()
    waveform(os.path.join(sim, "spec", "cold_start_wave", "tt", "harvest.txt"), "cold_start.png",
             "cold start at -13 dBm from 0 V, DIS high, tt", 0.0, 0.0)
    waveform(os.path.join(sim, "spec", "reverse_step", "tt", "step", "harvest.txt"), "power_step.png",
             "input step from -5 to -13 dBm at 0 us, tt", 1.5e-6, 1.0e-6)


if __name__ == "__main__":
    main()
