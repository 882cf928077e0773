import io
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/vfc.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/signoff/plots")
DOC = ROOT / "doc"
SOURCE = "vfc_gm from its extracted layout, other blocks from schematics"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
INPUTS_MV = (-200, -150, -100, -50, 0, 50, 100, 150, 200)
LEVELS = ("fm200", "fm150", "fm100", "fm050", "f0_mhz", "fp050", "fp100", "fp150", "fp200")


class PlotError(Exception):
    pass


# CORNERS FROM THE CONFIGURATION
def corner_labels():
    labels = {}
    pending = [CONFIG]
    while pending:
        with open(ROOT / pending.pop(), "rb") as file:
            config = tomllib.load(file)
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for corner in config.get("corner", []):
            labels[corner["name"]] = f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"
    missing = [corner for corner in CORNERS if corner not in labels]
    if missing:
        raise PlotError(f"{CONFIG}: no corner {', '.join(missing)}")
    return labels


# BENCH RUNS
def simulate(bench, corner):
    out = RUNS / f"{bench}.{corner}"
    # Each run is the nominal corner on one core, since three runs go at once.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"signoff: {error}") from error
    return command, result, ROOT / out / "spec" / bench / corner


def figures(folder, names):
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{log}: cannot parse '{line.strip()}'") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise PlotError(f"{log}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def table(path, names):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != names:
        raise PlotError(f"{path}: header is not '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: cannot parse '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: {names[0]} does not rise")
    return columns


def run_all():
    jobs = [("vfc_static", corner) for corner in CORNERS]
    jobs += [("gm_dc", corner) for corner in CORNERS]
    jobs.append(("startup", "ss_cold"))
    folders = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(simulate, bench, corner) for bench, corner in jobs]
        for (bench, corner), future in zip(jobs, futures):
            command, result, folder = future.result()
            print(f"$ {' '.join(command)}")
            print(result.stdout + result.stderr, end="", flush=True)
            if result.returncode != 0:
                pool.shutdown(cancel_futures=True)
                raise PlotError(f"{bench} at {corner}: signoff exited {result.returncode}")
            folders[bench, corner] = folder
    return folders


# PLOTS
def caption(figure, bench, corners):
    where = ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]
    figure.text(0.01, 0.015, f"{SOURCE}.\nRun: signoff sim {CONFIG} {bench} at {where}, no mismatch.",
                fontsize=7, color="0.3", linespacing=1.3)


def label_input_axes(axes, ylabel, title):
    axes.set_xlabel("Differential input VINP - VINN (mV)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    return buffer.getvalue()


def frequency_plot(folders, labels):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        printed = figures(folders["vfc_static", corner], LEVELS)
        axes.plot(INPUTS_MV, [printed[name] for name in LEVELS], marker="o", label=labels[corner])
    axes.set_xticks(INPUTS_MV[::2])
    label_input_axes(axes, "FOUT frequency (MHz)", "Output frequency, bench vfc_static")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2)
    caption(figure, "vfc_static", CORNERS)
    return render(figure)


def static_deviation_plot(folders, labels):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        folder = folders["vfc_static", corner]
        printed = figures(folder, [*LEVELS, "linearity_pct"])
        first, last = printed[LEVELS[0]], printed[LEVELS[-1]]
        span = last - first
        line = [first + span * index / (len(LEVELS) - 1) for index in range(len(LEVELS))]
        deviation = [100 * (printed[name] - value) / abs(span) for name, value in zip(LEVELS, line)]

        # the plotted points must give the bench's own figure
        worst = max(abs(value) for value in deviation)
        if abs(worst - printed["linearity_pct"]) > 0.01 * printed["linearity_pct"] + 1e-4:
            raise PlotError(f"{folder}: worst deviation {worst:.4f} against the printed "
                            f"{printed['linearity_pct']:.4f} %FS")
        axes.plot(INPUTS_MV, deviation, marker="o", label=f"{labels[corner]}, worst {worst:.3f} %FS")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xticks(INPUTS_MV[::2])
    label_input_axes(axes, "Deviation from endpoint line (%FS)",
                     "Converter deviation from its endpoint line, bench vfc_static")
    figure.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.2)
    caption(figure, "vfc_static", CORNERS)
    return render(figure)


def deviation_plot(folders, labels):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        folder = folders["gm_dc", corner]
        worst = figures(folder, ["nonlinearity_pct"])["nonlinearity_pct"]
        path = folder / "gm_dc_deviation.txt"
        curve = table(path, ["vd_mv", "dev_pct"])
        if abs(curve["vd_mv"][0] + 200) > 1 or abs(curve["vd_mv"][-1] - 200) > 1:
            raise PlotError(f"{path}: does not span -200 to +200 mV")

        # Every point lies on the ramp, so none may exceed the bench's own worst figure.
        if max(abs(value) for value in curve["dev_pct"]) > worst * 1.001:
            raise PlotError(f"{path}: deviation beyond the printed {worst} %FS")
        axes.plot(curve["vd_mv"], curve["dev_pct"], label=f"{labels[corner]}, worst {worst:.3f} %FS")
    axes.axhline(0, color="0.5", linewidth=0.8)
    label_input_axes(axes, "Deviation from endpoint line (%FS)",
                     "Transconductor deviation from its endpoint line, bench gm_dc")
    figure.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.2)
    caption(figure, "gm_dc", CORNERS)
    return render(figure)


def startup_plot(folders, labels):
    folder = folders["startup", "ss_cold"]
    printed = figures(folder, ["startup_us", "f0_mhz"])
    path = folder / "startup_waves.txt"
    waves = table(path, ["time_us", "vbp_v", "vc1_v", "fout_v"])
    if waves["time_us"][0] != 0 or waves["time_us"][-1] < 2.99:
        raise PlotError(f"{path}: does not span 0 to 3 us")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(waves["time_us"], waves["vbp_v"], label="VBP")
    top.plot(waves["time_us"], waves["vc1_v"], label="VC1")
    top.set_ylabel("Voltage (V)")
    top.legend(fontsize=8, loc="upper right")
    bottom.plot(waves["time_us"], waves["fout_v"], color="C2", label="FOUT")
    bottom.set_ylabel("FOUT (V)")
    bottom.set_xlabel("Time (us), IREF and EN rise at 0.1 us")

    # second rising edge of FOUT, where the bench ends its start-up time
    edge = 0.1 + printed["startup_us"]
    for axes in (top, bottom):
        axes.axvline(edge, color="0.4", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
    bottom.text(edge + 0.03, 0.8, f"start-up {printed['startup_us']:.2f} us", fontsize=7, va="center")
    top.set_title(f"Start-up at {labels['ss_cold']}, bench startup", fontsize=10)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2, hspace=0.12)
    caption(figure, "startup", ["ss_cold"])
    return render(figure)


def main():
    try:
        labels = corner_labels()
        folders = run_all()
        pictures = {
            "frequency.png": frequency_plot(folders, labels),
            "static_deviation.png": static_deviation_plot(folders, labels),
            "gm_deviation.png": deviation_plot(folders, labels),
            "startup.png": startup_plot(folders, labels),
        }
    except PlotError as error:
        print(f"plots: {error}; no plot written", file=sys.stderr)
        return 1
    for name, picture in pictures.items():
        (DOC / name).write_bytes(picture)
        print(f"plots: doc/{name}, {len(picture) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
