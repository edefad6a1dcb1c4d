#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: the documents' plots from one run
# ------------------------------------------------------------------------------
"""plots.py RUN [PLOT ...] [--corner tt] [--out doc/plots]

RUN is the folder that holds the bench folders of one run: build/bench
(BENCH-CORNER) outside signoff, build/signoff/quadclock/spec (BENCH/CORNER)
under it. PLOT is phase_noise, lock, tuning or step, by default all four.
"""
import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402
from PIL import Image            # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise_budget  # noqa: E402

OUT = ROOT / "doc" / "plots"
DPI = 100
RUN_KEYS = ("bench", "corner", "commit", "signoff")
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")
SOURCE_NAME = re.compile(r"[a-z][a-z0-9_]*")
HOLD_PS = 25
TOTAL_TOLERANCE = 1e-3


class PlotError(ValueError):
    pass


# ------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------
def lines_of(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text().splitlines()


def read_run(folder):
    """The provenance that a bench writes into its folder on start (run.txt)."""
    path = Path(folder) / "run.txt"
    found = {}
    for number, line in enumerate(lines_of(path), 1):
        key, sign, value = (part.strip() for part in line.partition("="))
        if not sign or key not in RUN_KEYS or key in found or not value:
            raise PlotError(f"{path}:{number}: garbled line {line!r}")
        found[key] = value
    missing = [key for key in RUN_KEYS if key not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    if not COMMIT.fullmatch(found["commit"]):
        raise PlotError(f"{path}: commit {found['commit']!r} is not a commit")
    if found["signoff"] not in ("yes", "no"):
        raise PlotError(f"{path}: signoff {found['signoff']!r} is neither yes nor no")
    return found


def bench_folder(run, bench, corner):
    """The folder of one bench at one corner of a run, and its provenance."""
    run = Path(run)
    places = [run / bench / corner, run / f"{bench}-{corner}"]
    found = [place for place in places if place.is_dir()]
    if len(found) != 1:
        where = " or ".join(str(place) for place in places)
        raise PlotError(f"{'no' if not found else 'more than one'} folder of the {bench} bench at {corner}: {where}")
    provenance = read_run(found[0])
    if (provenance["bench"], provenance["corner"]) != (bench, corner):
        raise PlotError(f"{found[0]}: run.txt names the {provenance['bench']} bench at {provenance['corner']}")
    return found[0], provenance


def data_file(folder, name):
    """A file that the run wrote; one older than run.txt is left over from an earlier run."""
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    if path.stat().st_mtime < (Path(folder) / "run.txt").stat().st_mtime:
        raise PlotError(f"{path}: older than run.txt, so written by an earlier run")
    return path


def read_table(path, columns, least=2):
    """A CSV file with exactly these columns and a finite number in every field."""
    lines = lines_of(path)
    if not lines or [field.strip() for field in lines[0].split(",")] != list(columns):
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: garbled line {line!r}")
        rows.append(values)
    if len(rows) < least:
        raise PlotError(f"{path}: {len(rows)} rows, at least {least} needed")
    data = np.array(rows)
    return {column: data[:, index] for index, column in enumerate(columns)}


def rising(path, values, name):
    if np.any(np.diff(values) <= 0):
        raise PlotError(f"{path}: {name} does not rise")


def read_jitter(path):
    """jitter_budget.csv of the model bench: ps rms by source, and the total."""
    lines = lines_of(path)
    if not lines or lines[0].strip() != "source,jitter_ps":
        raise PlotError(f"{path}: header is not source,jitter_ps")
    budget = {}
    for number, line in enumerate(lines[1:], 2):
        name, _, text = line.partition(",")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not SOURCE_NAME.fullmatch(name) or name in budget or not math.isfinite(value) or value < 0:
            raise PlotError(f"{path}:{number}: garbled line {line!r}")
        budget[name] = value
    total = budget.pop("total", None)
    if total is None or not budget:
        raise PlotError(f"{path}: needs every source and the total")
    summed = math.sqrt(sum(value ** 2 for value in budget.values()))
    if abs(summed - total) > TOTAL_TOLERANCE * max(total, 1e-12):
        raise PlotError(f"{path}: total {total:g} ps is not the sources' root sum of squares, {summed:g} ps")
    return budget, total


def read_budget(folder):
    """The model bench's phase noise (dBc/Hz) and jitter (ps) by source and in total."""
    jitter_path = data_file(folder, "jitter_budget.csv")
    noise_path = data_file(folder, "phase_noise.csv")
    budget, total = read_jitter(jitter_path)
    noise = read_table(noise_path, ["offset_hz", *budget, "total"])
    if np.any(noise["offset_hz"] <= 0):
        raise PlotError(f"{noise_path}: an offset that is not positive")
    rising(noise_path, noise["offset_hz"], "offset_hz")
    return {"noise": noise, "jitter": budget, "total_ps": total}


def read_tuning(folder):
    """tuning.csv of the osc bench: both ends of the fine range in every band."""
    path = data_file(folder, "tuning.csv")
    table = read_table(path, ["band", "low_hz", "high_hz"])
    if not np.array_equal(table["band"], np.arange(table["band"].size)):
        raise PlotError(f"{path}: bands are not 0, 1, 2 and so on in order")
    if np.any(table["low_hz"] <= 0) or np.any(table["high_hz"] <= table["low_hz"]):
        raise PlotError(f"{path}: a band whose high end is not above its low end")
    return table


def read_settling(folder):
    """settling_edges.csv and settling_code.csv of the loop bench's settling run."""
    edges_path = data_file(folder, "settling_edges.csv")
    code_path = data_file(folder, "settling_code.csv")
    edges = read_table(edges_path, ["reference_s", "difference_s"])
    code = read_table(code_path, ["time_s", "fine_code"])
    rising(edges_path, edges["reference_s"], "reference_s")
    if np.any(np.diff(code["time_s"]) < 0):
        raise PlotError(f"{code_path}: time_s falls")
    return edges, code


def read_response(folder, name):
    """NAME_response.csv of the loop bench: the ring's deviation after the phase step."""
    path = data_file(folder, f"{name}_response.csv")
    response = read_table(path, ["cycle", "time_s", "deviation_s"])
    if np.any(response["cycle"] != np.round(response["cycle"])):
        raise PlotError(f"{path}: a cycle that is not a whole number")
    rising(path, response["cycle"], "cycle")
    rising(path, response["time_s"], "time_s")
    return response


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
def run_text(folder, provenance, source):
    """Footer naming the run and the source of what is drawn."""
    commit = provenance["commit"]
    if commit.endswith("-dirty"):
        commit = commit[:-len("-dirty")] + " with uncommitted changes"
    command = "signoff run" if provenance["signoff"] == "yes" else f"bench.py {provenance['bench']}"
    try:
        place = Path(folder).resolve().relative_to(ROOT)
    except ValueError:
        place = Path(folder).resolve()
    return (f"{source}. {provenance['bench']} bench at {provenance['corner']} ({command}), commit {commit}\n"
            f"{place}")


def finish(figure, footer, target):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A palette of 256 colours keeps a plot of many antialiased curves to a few tens of kB.
    Image.open(buffer).convert("RGB").quantize(colors=256).save(target, optimize=True)


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def draw_phase_noise(found, target):
    noise = found["noise"]
    offsets = noise["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    drawn = [(name, value) for name, value in found["jitter"].items() if value > 0]
    colours = plt.get_cmap("tab10").colors
    for index, (name, value) in enumerate(drawn):
        label = f"{noise_budget.LABELS.get(name, name.replace('_', ' '))} {value:.2f} ps"
        # past ten sources the colours repeat, so the later lines are dashed
        style = "-" if index < len(colours) else "--"
        axes.semilogx(offsets, noise[name], linewidth=1.0, color=colours[index % len(colours)], linestyle=style,
                      label=label)
    axes.semilogx(offsets, noise["total"], color="black", linewidth=2.0, label=f"total {found['total_ps']:.2f} ps")
    top = 10 * math.ceil(np.max(noise["total"]) / 10) + 10
    axes.set_ylim(top - 100, top)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {found['corner']} (jitter over {hertz(offsets[0])} to "
                   f"{hertz(offsets[-1])})", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    finish(figure, found["footer"], target)


def draw_lock(found, target):
    edges, code = found["edges"], found["code"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(edges["reference_s"] * 1e9, edges["difference_s"] * 1e12, ".", markersize=2)
    upper.axhline(HOLD_PS, color="tab:red", linewidth=0.8, label=f"hold limit, \u00b1{HOLD_PS} ps")
    upper.axhline(-HOLD_PS, color="tab:red", linewidth=0.8)
    upper.legend(fontsize=7, loc="lower right")
    upper.set_ylabel("divider - reference (ps)")
    upper.set_title(f"Lock transient at {found['corner']}, settling run of the loop bench", fontsize=10)
    upper.grid(alpha=0.3)
    keep = code["time_s"] >= 0
    lower.plot(code["time_s"][keep] * 1e9, code["fine_code"][keep], linewidth=0.8)
    lower.set_xlabel("time from loop closing (ns)")
    lower.set_ylabel("fine code (LSB)")
    lower.grid(alpha=0.3)
    finish(figure, found["footer"], target)


def draw_tuning(found, target):
    table = found["table"]
    figure, axes = plt.subplots(figsize=(6, 4))
    for low, high in zip(table["low_hz"], table["high_hz"]):
        axes.plot([0, 1023], [low / 1e9, high / 1e9], color="tab:blue", linewidth=1, marker=".", markersize=3)
    axes.axhspan(2.8, 4.8, color="tab:green", alpha=0.1, label="2.8 to 4.8 GHz")
    axes.set_xlabel("fine code (ends of the range measured, joined by lines)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning at {found['corner']}, {table['band'].size} bands", fontsize=10)
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    finish(figure, found["footer"], target)


def draw_step(found, target):
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, style in (("transistors", "o-"), ("model", "s--")):
        response = found[name]
        axes.plot(response["time_s"] * 1e9, response["deviation_s"] * 1e12, style, markersize=3, linewidth=1,
                  label=name)
    axes.axvline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("time from the reference step (ns)")
    axes.set_ylabel("ring phase against the reference (ps)")
    axes.set_title(f"Reference frequency step with a phase step set against it, {found['corner']}",
                   fontsize=10)
    axes.legend(loc="best")
    axes.grid(alpha=0.3)
    finish(figure, found["footer"], target)


# ------------------------------------------------------------------------------
# plots of a run
# ------------------------------------------------------------------------------
def load_phase_noise(run, corner):
    folder, provenance = bench_folder(run, "model", corner)
    found = read_budget(folder)
    found["footer"] = run_text(folder, provenance, "Model estimate from sensitivities and device noise "
                                                   "simulated on transistors")
    return found


def load_lock(run, corner):
    folder, provenance = bench_folder(run, "loop", corner)
    edges, code = read_settling(folder)
    return {"edges": edges, "code": code, "footer": run_text(folder, provenance, "Model")}


def load_tuning(run, corner):
    folder, provenance = bench_folder(run, "osc", corner)
    return {"table": read_tuning(folder), "footer": run_text(folder, provenance, "Transistors")}


def load_step(run, corner):
    folder, provenance = bench_folder(run, "loop", corner)
    return {"transistors": read_response(folder, "transistor"), "model": read_response(folder, "model"),
            "footer": run_text(folder, provenance, "Transistors and model")}


PLOTS = {
    "phase_noise": (load_phase_noise, draw_phase_noise),
    "lock":        (load_lock, draw_lock),
    "tuning":      (load_tuning, draw_tuning),
    "step":        (load_step, draw_step),
}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Draws the documents' plots from one run.")
    parser.add_argument("run", type=Path, help="folder of the run's bench folders")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the PNG files")
    arguments = parser.parse_args(argv)
    names = arguments.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    # every file is read before any plot is written, so that a bad run leaves the old plots alone
    loaded, errors = {}, []
    for name in names:
        try:
            loaded[name] = PLOTS[name][0](arguments.run, arguments.corner)
            loaded[name]["corner"] = arguments.corner
        except PlotError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plots.py: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, found in loaded.items():
        target = arguments.out / f"{name}_{arguments.corner}.png"
        PLOTS[name][1](found, target)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
