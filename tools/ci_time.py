#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ci_time.py: simulation time of each sign-off run
# ----------------------------------------------------------------------------
"""Core time of each bench at each corner, from a sign-off run's folders."""

import argparse
import collections
import os
import pathlib
import sys


def run_times(spec):
    """{bench: {run: seconds}} for every run folder that holds a deck and a log.

    The folders are build/signoff/NAME/spec/BENCH/RUN/. A deck's run is timed
    from its deck (run.sp, written just before ngspice starts) to the last
    write of run.log, and a command bench's run from its command line
    (command.log.cmd) to the last write of command.log. Both run one
    simulation at a time on one thread, so the span is their core time."""
    times = collections.defaultdict(dict)
    starts = sorted(pathlib.Path(spec).glob("*/*/run.sp")) + sorted(pathlib.Path(spec).glob("*/*/command.log.cmd"))
    for deck in starts:
        log = deck.with_name("run.log" if deck.name == "run.sp" else "command.log")
        if not log.exists():
            raise SystemExit(f"ci_time: {deck.parent} has no {log.name}")
        seconds = os.stat(log).st_mtime - os.stat(deck).st_mtime
        if seconds < 0:
            raise SystemExit(f"ci_time: {deck.parent}: log older than deck")
        times[deck.parent.parent.name][deck.parent.name] = seconds
    if not times:
        raise SystemExit(f"ci_time: no runs under {spec}")
    return times


def table(times, title):
    lines = [f"# {title}", "",
             "Core time of each sign-off simulation, from the run folders of the sign-off run named below. "
             "Runs of a bench at several corners, temperatures or mismatch samples are summed into one line per bench.", "",
             "| Bench | Runs | Core minutes | Longest run (min) |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(times):
        values = list(times[bench].values())
        total += sum(values)
        lines.append(f"| {bench} | {len(values)} | {sum(values) / 60:.1f} | {max(values) / 60:.1f} |")
    lines += ["", f"Total: {total / 60:.1f} core-minutes of simulation.", ""]
    lines += ["| Bench | Run | Seconds |", "|---|---|---|"]
    for bench in sorted(times):
        for run, seconds in sorted(times[bench].items()):
            lines.append(f"| {bench} | {run} | {seconds:.0f} |")
    return "\n".join(lines) + "\n", total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="e.g. build/signoff/iguram/spec")
    parser.add_argument("--title", default="CI simulation time")
    args = parser.parse_args(argv)
    text, total = table(run_times(args.spec), args.title)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
