"""Datasheet plots from one signoff run of signoff/strobe.toml and the built core GDS.

Run from the project's root, after `signoff run signoff/strobe.toml` and `make layout`:

    python3 doc/make_plots.py --run build/signoff/strobe --out doc/plots

The layout picture needs the klayout module, which $PYTHON_EXE has; the script runs it there.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SWINGS = (0.2, 1.0, 3.0)
RATES = (0.5, 1.0, 3.0)
MODEL_DELAY = re.compile(r"^\s*(?:model_)?delay_([rf])_(\d+p\d+)ns_(\d+p\d+)v_ps\s*=\s*(\S+)", re.M)


class PlotError(Exception):
    pass


def number_text(text):
    return float(text.replace("p", "."))


def edge_delays(path):
    """Delay in ps by (direction, rate_ns, swing_v) from a dispersion_edges.csv."""
    if not path.is_file():
        raise PlotError(f"no edge table at {path}")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) != 18:
        raise PlotError(f"{path} holds {len(rows)} edges, not 18")
    return {(row["direction"][0], float(row["rate_ns"]), float(row["swing_v"])): float(row["delay_ps"])
            for row in rows}


def model_delays(path):
    """Delay in ps by (direction, rate_ns, swing_v) from the model bench's printed lines."""
    if not path.is_file():
        raise PlotError(f"no model output at {path}")
    found = {(d, number_text(rate), number_text(swing)): float(value)
             for d, rate, swing, value in MODEL_DELAY.findall(path.read_text())}
    if len(found) != 18:
        raise PlotError(f"{path} gives {len(found)} model delays, not 18")
    return found


def plot_delays(run, out, plt):
    transistors = edge_delays(run / "spec/dispersion/tt/dispersion_edges.csv")
    model = model_delays(run / "spec/model/tt/command.log")
    figure, axes = plt.subplots(figsize=(6, 4))
    for swing, colour in zip(SWINGS, ("tab:blue", "tab:orange", "tab:green")):
        for source, marker, style, label in ((transistors, "o", "-", "extracted"), (model, "s", "--", "model")):
            rise = [source[("r", rate, swing)] for rate in RATES]
            fall = [source[("f", rate, swing)] for rate in RATES]
            mean = [(a + b) / 2 for a, b in zip(rise, fall)]
            axes.plot(RATES, mean, style, marker=marker, color=colour, mfc="none" if source is model else colour,
                      label=f"{swing:g} V swing, {label}")
    axes.set_xscale("log")
    axes.minorticks_off()
    axes.set_xticks(RATES, [f"{rate:g}" for rate in RATES])
    axes.set_xlabel("edge 10-90 % time (ns)")
    axes.set_ylabel("delay, mean of rise and fall (ps)")
    axes.set_title("Delay against slew and overdrive, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "delay_tt.png", dpi=100)
    plt.close(figure)


def plot_corners(run, out, plt):
    names = [f"{d}{rate:g}/{swing:g}" for rate in RATES for swing in SWINGS for d in ("r", "f")]
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        delays = edge_delays(run / f"spec/dispersion/{corner}/dispersion_edges.csv")
        keys = [(d, rate, swing) for rate in RATES for swing in SWINGS for d in ("r", "f")]
        low = min(delays.values())
        axes.plot(range(18), [delays[key] - low for key in keys], marker="o", ms=3,
                  label=f"{corner} ({max(delays.values()) - low:.1f} ps)")
    axes.axhline(80, color="k", lw=0.8, ls=":")
    axes.set_xticks(range(18), names, rotation=60, fontsize=7)
    axes.set_xlabel("edge: direction, 10-90 % time (ns) / swing (V)")
    axes.set_ylabel("delay above the corner's fastest (ps)")
    axes.set_title("Dispersion of each edge, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "dispersion_corners.png", dpi=100)
    plt.close(figure)


def plot_noise(run, out, plt):
    path = run / "spec/noise/ss_hot/noise_density.txt"
    if not path.is_file():
        raise PlotError(f"no noise density at {path}")
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}: unreadable line {line!r}")
        points.append((float(fields[0]), float(fields[1]) * 1e9))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog([f for f, _ in points], [v for _, v in points])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.set_title("Input-referred noise, ss_hot, master in track (.noise estimate)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise_ss_hot.png", dpi=100)
    plt.close(figure)


LAYOUT_SCRIPT = """
import sys
import klayout.db as db
import klayout.lay as lay
gds, lyp, png, width = sys.argv[1:5]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
box = view.cellview(0).cell.dbbox()
width = int(width)
height = max(100, min(1300, int(width * box.height() / box.width())))
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
"""


def plot_layout(gds, out):
    """One picture a cell, named after it without the strobe_ prefix (core_layout.png)."""
    if not gds.is_file():
        raise PlotError(f"no GDS at {gds}; run make layout")
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    png = out / f"{gds.stem.removeprefix('strobe_')}_layout.png"
    width = 420 if gds.stem == "strobe_core" else 300
    done = subprocess.run([python, "-c", LAYOUT_SCRIPT, str(gds), str(lyp), str(png), str(width)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"the layout picture of {gds} failed: {done.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=Path("build/signoff/strobe"))
    parser.add_argument("--gds", type=Path, nargs="+",
                        default=[Path(f"build/gds/{cell}.gds") for cell in ("strobe_core", "strobe_follower",
                                                                             "strobe_latch", "strobe_bias")])
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    options.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_delays(options.run, options.out, plt)
        plot_corners(options.run, options.out, plt)
        plot_noise(options.run, options.out, plt)
        for gds in options.gds:
            plot_layout(gds, options.out)
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
