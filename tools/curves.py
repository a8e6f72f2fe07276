#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py: datasheet curves and their tables from bench runs
# ----------------------------------------------------------------------------
"""Read the figures that the benches printed in each run folder of signoff sim
and draw the datasheet's curves (doc/plots/) with a table of each
(build/curves/*.txt).

    access   t_access_ns in post.log       CORNER_temp_T folders
    sleep    i_sleep_ua in run.log         CORNER_temp_T folders
    hold     hold_snm_mv in post.log       CORNER_sample_N folders
    mismatch split_min_mv, errors in post.log of a mismatch run

Each run must have printed its figure exactly once; a missing run, a missing
figure or a value that is not a number stops the script."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_cold"]
TEMPS = [0.0, 27.0, 70.0]
HOLD_CORNERS = ["fs_cold", "ss_cold"]
SPLIT_CORNERS = ["ss_cold", "ff_hot"]
CURVES = ["access", "sleep", "hold", "split"]
MIN_HOLD_SAMPLES = 20
TIMER_SPLIT_MV = 100.0          # split that the timer's SAE delay is sized for
CONFIG = "signoff/iguram.toml"
LIMITS = "signoff/iguram.limits.toml"

TEMP_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_temp_(?P<temp>-?[0-9.]+)$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_sample_(?P<sample>[0-9]+)$")


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def read_figure(path, name):
    """The value printed once as 'name = number' in a log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error}") from None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = pattern.findall(text)
    if not found:
        raise CurveError(f"{path}: no {name}")
    if len(found) > 1:
        raise CurveError(f"{path}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise CurveError(f"{path}: {name} = {found[0]}")
    return value


def temperature_sweep(runs, log, name, corners=CORNERS, temps=TEMPS):
    """{corner: {temp: value}} from CORNER_temp_T folders; every pair must be there."""
    runs = pathlib.Path(runs)
    if not runs.is_dir():
        raise CurveError(f"{runs}: no such folder")
    values = {}
    for folder in sorted(runs.iterdir()):
        match = TEMP_FOLDER.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        corner, temp = match.group("corner"), float(match.group("temp"))
        values.setdefault(corner, {})[temp] = read_figure(folder / log, name)
    missing = [f"{corner} {temp:g} C" for corner in corners for temp in temps
               if temp not in values.get(corner, {})]
    if missing:
        raise CurveError(f"{runs}: no run at {', '.join(missing)}")
    return {corner: {temp: values[corner][temp] for temp in temps} for corner in corners}


def samples(runs, names, corners, minimum=1, unfinished_ok=False):
    """{corner: [{name: value}]} from CORNER_sample_N folders, in sample order.

    A run counts as finished when its post.log has anything in it; with
    unfinished_ok the others are left out and counted, otherwise they stop
    the script."""
    runs = pathlib.Path(runs)
    if not runs.is_dir():
        raise CurveError(f"{runs}: no such folder")
    found = {corner: [] for corner in corners}
    unfinished = {corner: 0 for corner in corners}
    for folder in runs.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if not folder.is_dir() or not match or match.group("corner") not in found:
            continue
        corner = match.group("corner")
        log = folder / "post.log"
        if not log.exists() or log.stat().st_size == 0:
            if not unfinished_ok:
                raise CurveError(f"{folder}: no post.log, the run did not finish")
            unfinished[corner] += 1
            continue
        figures = {name: read_figure(log, name) for name in names}
        found[corner].append((int(match.group("sample")), figures))
    for corner in corners:
        if len(found[corner]) < minimum:
            raise CurveError(f"{runs}: {len(found[corner])} finished samples at {corner}, "
                             f"at least {minimum} needed")
    ordered = {corner: [figures for _, figures in sorted(found[corner], key=lambda item: item[0])]
               for corner in corners}
    return ordered, unfinished


def mismatch_run(folder, unfinished_ok=False):
    """Splits and errors of a mismatch run of signoff sim (its --out folder).

    signoff sim writes spec/values.csv when the whole run ends; before that,
    only unfinished_ok lets the finished samples through."""
    folder = pathlib.Path(folder)
    finished = (folder / "spec" / "values.csv").exists()
    if not finished and not unfinished_ok:
        raise CurveError(f"{folder}: the mismatch run has not ended (no spec/values.csv)")
    values, unfinished = samples(folder / "spec" / "mismatch", ["split_min_mv", "errors"],
                                 SPLIT_CORNERS, unfinished_ok=not finished)
    return values, unfinished, finished


def spec_limit(row, key, config=CONFIG, limits=LIMITS):
    """A limit of a row of the specification or of the project."""
    for path in (limits, config):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CurveError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            if spec.get("name") == row:
                if key not in spec:
                    raise CurveError(f"{path}: row {row} has no {key}")
                return float(spec[key])
    raise CurveError(f"no row {row} in {limits} or {config}")


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def worst_of_sweep(values, highest=True):
    """(value, corner, temp) of the highest value, or of the lowest."""
    points = [(value, corner, temp) for corner, row in values.items() for temp, value in row.items()]
    pick = max if highest else min
    return pick(points, key=lambda point: point[0])


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else 0.0
    return {"count": count, "least": min(values), "mean": mean, "sigma": sigma, "greatest": max(values)}


def sweep_table(values, header, title, unit, limit_text, highest=True, digits=4):
    """Corners by temperatures, and the worst value."""
    temps = list(next(iter(values.values())))
    lines = [f"# {header}", f"# {title} ({unit}); {limit_text}",
             f"{'corner':<10}" + "".join(f"{f'{temp:g} C':>12}" for temp in temps)]
    for corner, row in values.items():
        lines.append(f"{corner:<10}" + "".join(f"{row[temp]:>12.{digits}g}" for temp in temps))
    value, corner, temp = worst_of_sweep(values, highest)
    lines.append(f"worst: {value:.{digits}g} {unit} at {corner}, {temp:g} C")
    return "\n".join(lines) + "\n"


def sample_table(values, name, header, title, unit, limit_text, extra=None):
    lines = [f"# {header}", f"# {title} ({unit}); {limit_text}",
             f"{'corner':<10}{'samples':>8}{'least':>10}{'mean':>10}{'sigma':>9}{'greatest':>10}"
             + ("" if extra is None else f"{extra[0]:>14}")]
    for corner, runs in values.items():
        s = statistics([run[name] for run in runs])
        line = (f"{corner:<10}{s['count']:>8}{s['least']:>10.1f}{s['mean']:>10.1f}"
                f"{s['sigma']:>9.2f}{s['greatest']:>10.1f}")
        if extra is not None:
            line += f"{extra[1](runs):>14}"
        lines.append(line)
    least = min((run[name], corner) for corner, runs in values.items() for run in runs)
    lines.append(f"worst: {least[0]:.1f} {unit} at {least[1]}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------
SIZE = (4.6, 3.1)
DPI = 110
STYLE = {"tt": ("black", "o"), "ss_cold": ("tab:blue", "s"), "ff_hot": ("tab:red", "^"),
         "fs_cold": ("tab:green", "D"), "sf_cold": ("tab:purple", "v")}


def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.set_title(title)
    ax.grid(True, color="0.85", linewidth=0.6)
    return fig, ax


def save(fig, path, source):
    fig.text(0.01, 0.01, f"generated by make curves from {source}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)


def resolution_band(values):
    """Half-width of the band about zero that a reading below zero shows the
    bench cannot resolve: the largest such reading's size, or None."""
    negative = [value for row in values.values() for value in row.values() if value < 0]
    return -min(negative) if negative else None


def plot_sweep(values, path, title, ylabel, source, limit=None, limit_label=None, scale=1.0, band=None):
    """Each corner's values against temperature, times scale. A limit beyond
    three times the largest value is written at the top instead of drawn."""
    fig, ax = figure(title)
    for corner, row in values.items():
        color, marker = STYLE.get(corner, ("0.4", "o"))
        ax.plot(list(row), [value * scale for value in row.values()], color=color, marker=marker,
                markersize=4, linewidth=1.2, label=corner)
    shown = [value * scale for row in values.values() for value in row.values()]
    drawn = limit is not None and limit * scale <= 3 * max(shown)
    top = max(shown + ([limit * scale] if drawn else []))
    bottom = min(shown + [0.0])
    ax.set_ylim(bottom - 0.1 * (top - bottom) if bottom < 0 else 0, top + 0.2 * (top - bottom))
    if band is not None:
        ax.axhspan(-band * scale, band * scale, color="0.9", zorder=0)
        ax.annotate("below the bench's resolution", (0.99, -band * scale), xycoords=("axes fraction", "data"),
                    xytext=(0, 3), textcoords="offset points", ha="right", fontsize=7, color="0.35")
    if drawn:
        ax.axhline(limit * scale, color="0.2", linestyle="--", linewidth=0.9)
        ax.annotate(limit_label, (0.01, limit * scale), xycoords=("axes fraction", "data"),
                    xytext=(0, 3), textcoords="offset points", fontsize=7)
    elif limit is not None:
        ax.annotate(f"{limit_label}, off scale", (0.01, 0.97), xycoords="axes fraction", va="top", fontsize=7)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel(ylabel)
    ax.set_xticks(list(next(iter(values.values()))))
    ax.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), frameon=False)
    save(fig, path, source)


def plot_samples(values, name, path, title, xlabel, source, limit, limit_label, bins=12, note=None):
    """Histogram of each corner's samples, bins a twelfth of the samples' spread."""
    fig, ax = figure(title)
    everything = [run[name] for runs in values.values() for run in runs]
    width = (max(everything) - min(everything)) / bins or 1.0
    low = min(everything + [limit]) - width
    count = int((max(everything + [limit]) - low) / width) + 2
    edges = [low + i * width for i in range(count + 1)]
    for corner, runs in values.items():
        color, _ = STYLE.get(corner, ("0.4", "o"))
        ax.hist([run[name] for run in runs], bins=edges, color=color, alpha=0.55,
                label=f"{corner} ({len(runs)} samples)")
    ax.axvline(limit, color="0.2", linestyle="--", linewidth=0.9)
    ax.annotate(limit_label, (limit, 0.97), xycoords=("data", "axes fraction"),
                xytext=(3, -8), textcoords="offset points", fontsize=7)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("samples")
    if note:
        ax.annotate(note, (0.99, 0.70), xycoords="axes fraction", ha="right", fontsize=7)
    ax.legend(loc="upper right", frameon=False)
    save(fig, path, source)


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def write(path, text):
    pathlib.Path(path).write_text(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--runs", required=True, help="folder of the access, sleep and hold runs")
    parser.add_argument("--mismatch", help="--out folder of a mismatch run, needed for the split curve")
    parser.add_argument("--unfinished", action="store_true",
                        help="plot the finished samples of a mismatch run still going")
    parser.add_argument("--plots", required=True)
    parser.add_argument("--tables", required=True)
    parser.add_argument("--only", nargs="+", choices=CURVES, default=CURVES,
                        help="draw these curves and leave the other plots as they are")
    args = parser.parse_args(argv)
    if "split" in args.only and not args.mismatch:
        parser.error("the split curve needs --mismatch")

    runs = pathlib.Path(args.runs)
    plots = pathlib.Path(args.plots)
    tables = pathlib.Path(args.tables)
    plots.mkdir(parents=True, exist_ok=True)
    tables.mkdir(parents=True, exist_ok=True)
    header = "generated by tools/curves.py (make curves) from {}; do not edit"

    # access time
    if "access" in args.only:
        access = temperature_sweep(runs / "access/spec/access", "post.log", "t_access_ns")
        access_max = spec_limit("t_access", "max")
        write(tables / "access.txt", sweep_table(
            access, header.format(runs / "access"), "read access time, CLK to Q", "ns",
            f"the specification's limit is {access_max:g} ns at ss_cold, 0 and 70 C"))
        plot_sweep(access, plots / "access_time.png", "Read access time, CLK to Q", "t_access (ns)",
                   "bench access", access_max, f"limit {access_max:g} ns (ss_cold)")

    # power-down current
    if "sleep" in args.only:
        sleep = temperature_sweep(runs / "sleep/spec/sleep", "run.log", "i_sleep_ua")
        sleep_max = spec_limit("i_sleep", "max")
        band = resolution_band(sleep)
        note = "" if band is None else (f"; readings below zero put the bench's resolution at about "
                                        f"{band * 1e3:.1f} nA")
        write(tables / "sleep.txt", sweep_table(
            sleep, header.format(runs / "sleep"), "power-down supply current", "uA",
            f"the specification's limit is {sleep_max:g} uA at ff_hot, 70 C{note}"))
        plot_sweep(sleep, plots / "sleep_current.png", "Power-down supply current", "i_sleep (nA)",
                   "bench sleep", sleep_max, f"limit {sleep_max:g} uA (ff_hot, 70 C)", scale=1e3, band=band)

    # hold margin under mismatch
    if "hold" in args.only:
        hold, _ = samples(runs / "hold/spec/hold", ["hold_snm_mv"], HOLD_CORNERS, MIN_HOLD_SAMPLES)
        hold_min = spec_limit("hold_mismatch", "min")
        write(tables / "hold.txt", sample_table(
            hold, "hold_snm_mv", header.format(runs / "hold"), "hold noise margin under mismatch", "mV",
            f"the project's limit is at least {hold_min:g} mV"))
        plot_samples(hold, "hold_snm_mv", plots / "hold_margin.png", "Bit cell hold margin under mismatch",
                     "hold noise margin (mV)", "bench hold", hold_min, f"limit {hold_min:g} mV")

    # bitline split under mismatch
    if "split" in args.only:
        split, unfinished, finished = mismatch_run(args.mismatch, args.unfinished)
        errors = sum(run["errors"] for runs in split.values() for run in runs)
        count = sum(len(runs) for runs in split.values())
        state = "run ended" if finished else f"run still going, {sum(unfinished.values())} runs unfinished"
        write(tables / "split.txt", sample_table(
            split, "split_min_mv", header.format(f"{args.mismatch} ({state})"),
            "least bitline split at SAE under mismatch", "mV",
            f"the timer waits for about {TIMER_SPLIT_MV:g} mV",
            extra=("wrong bits", lambda runs: f"{sum(run['errors'] for run in runs):g}")))
        plot_samples(split, "split_min_mv", plots / "bitline_split.png", "Bitline split at SAE under mismatch",
                     "least split of a sample's reads (mV)", "bench mismatch", TIMER_SPLIT_MV,
                     f"{TIMER_SPLIT_MV:g} mV timed",
                     note=f"wrong bits: {errors:g} in {count} samples" + ("" if finished else ",\nrun still going"))

    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
