#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py: model parameters from stage benches, model against transistors
# ----------------------------------------------------------------------------
"""Model parameters from the stage benches at one corner, and the model's
access time against the transistors' on the same read sequence."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import pwl        # noqa: E402
import readback   # noqa: E402

STAGES = ROOT / "model" / "stages"
LEVELS = ["spice/column.spice", "spice/wclk.spice", "spice/iguram_crit.spice",
          "spice/iguram_seq.spice", "spice/iguram_rig.spice"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Bitline split that the sense amplifier needs: |mean| + 6 sigma of its input
# offset at the read's common mode (up to 149 mV, at ff_hot), rounded up, so
# that the split stage ends where a read is safe.
V_SA_NEED = 0.150

# Transistor and model runs stop after the third read, which holds both edges.
ACCESS_STOP_NS = 124.0
READS = "tests/cases/access.reads"
VECTORS = "tests/cases/access.vec"
PINS = "tests/cases/access.pins.spice"

# SystemVerilog parameter, stage figure and scale from SI
PARAMETERS = [
    ("T_CLK_WLEN", "t_clk_wlen",     1e9),
    ("T_WLEN_SAE", "t_wlen_sae",     1e9),
    ("T_WL",       "t_wl",           1e9),
    ("T_SPLIT",    "t_split",        1e9),
    ("T_DECIDE",   "t_decide",       1e9),
    ("T_OUT",      "t_out",          1e9),
    ("I_CELL",     "i_cell",         1e6),
    ("I_HEADER",   "i_header",       1e6),
    ("I_SEQ",      "i_seq",          1e6),
    ("I_ISO",      "i_iso",          1e6),
    ("T_VVDD",     "t_vvdd",         1e9),
    ("T_GRST",     "t_grst_release", 1e9),
    ("T_RDY",      "t_rdy_rise",     1e9),
]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such command|"
                   r"measure .* failed|failed!", re.I)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class StageError(Exception):
    pass


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------
def subcircuits(text):
    """Name -> text of every .subckt in a SPICE file, and the lines outside them."""
    found, outside, current, lines = {}, [], None, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current, lines = words[1], [line]
        elif current is not None:
            lines.append(line)
            if head == ".ends":
                found[current] = "\n".join(lines)
                current = None
        elif head not in (".end",):
            outside.append(line)
    if current is not None:
        raise StageError(f"subcircuit {current} has no .ends")
    return found, outside


def kit_cells_used(text, library, defined=()):
    """The kit's standard cells that text instantiates, with the cells they use,
    less those already defined (the sign-off netlist's extracted kit cells)."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    cells, _ = subcircuits(library)
    chosen, queue = {}, sorted(wanted)
    while queue:
        name = queue.pop()
        if name in chosen or name in defined:
            continue
        if name not in cells:
            raise StageError(f"kit cell {name} is not in the library")
        chosen[name] = cells[name]
        queue.extend(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", cells[name])) - {name})
    return [chosen[name] for name in sorted(chosen)]


def levels(netlist_text, pdk_root):
    """The project's levels above the leaves, less what the sign-off netlist defines."""
    defined, _ = subcircuits(netlist_text)
    parts, kept = [], {}
    for path in LEVELS:
        found, outside = subcircuits((ROOT / path).read_text())
        parts.extend(line for line in outside if line.lower().startswith(".param"))
        for name, text in found.items():
            if name not in defined:
                kept.setdefault(name, text)
    body = "\n".join(kept.values())
    library = Path(pdk_root, KIT_CELLS).read_text()
    kit = kit_cells_used(body, library, defined)
    return "\n".join(["* levels above the leaves, and the kit cells they place"] + parts + [body] + kit) + "\n"


# ----------------------------------------------------------------------------
# one stage
# ----------------------------------------------------------------------------
def printed_figures(text):
    """Every 'name = number' line of a log, by name."""
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run_stage(work, deck, params, shared, name=None):
    """Run one stage deck in its own folder; its printed figures."""
    folder = work / (name or deck.replace(".sp", ""))
    folder.mkdir(parents=True, exist_ok=True)
    for name, path in shared.items():
        target = folder / name
        if target.exists() or target.is_symlink():
            target.unlink()
        target.symlink_to(path)
    (folder / "params.spice").write_text(
        "".join(f".param {key} = {value:.6g}\n" for key, value in params.items()))
    shutil.copy(STAGES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise StageError(f"{folder.name}: ngspice failed: {bad[:3] or result.returncode}")
    return folder, printed_figures(log)


def need(figures, stage, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise StageError(f"{stage}: no {', '.join(missing)} in its log")
    return [figures[name] for name in names]


# ----------------------------------------------------------------------------
# the read path, the leakage paths and the wake path
# ----------------------------------------------------------------------------
def characterise(work, vdd, shared):
    stage = {}

    _, front = run_stage(work, "front.sp", {"t_edge": 40e-9}, shared)
    (stage["t_clk_wlen"], stage["t_wlen_sae"], pdis_lead, wlen_rise, sae_rise,
     rdy) = need(front, "front", "t_clk_wlen", "t_wlen_sae", "t_pdis_lead", "wlen_rise",
                 "sae_rise", "rdy_frac")
    if rdy < 0.9:
        raise StageError(f"front: RDY at {rdy:.2f} of VDD at the clock edge, so the edge was ignored")

    _, line = run_stage(work, "wordline.sp", {"wlen_rise": wlen_rise}, shared)
    stage["t_wl"], wl_rise = need(line, "wordline", "t_wl", "wl_rise")

    splits, decides, edges = [], [], []
    for data in (1, 0):
        _, bit = run_stage(work, "bitline.sp", {
            "data": data, "t_pdis_lead": pdis_lead, "wl_rise": wl_rise, "t_wl": stage["t_wl"],
            "t_wlen_sae": stage["t_wlen_sae"], "v_sa_need": V_SA_NEED}, shared, name=f"bitline_{data}")
        split, bl, blb = need(bit, f"bitline {data}", "t_split", "v_bl_sae", "v_blb_sae")
        splits.append(split)
        _, sense = run_stage(work, "sense.sp", {
            "data": data, "v_bl_sae": bl, "v_blb_sae": blb, "sae_rise": sae_rise}, shared,
            name=f"sense_{data}")
        decide, edge, level = need(sense, f"sense {data}", "t_decide", "out_edge", "out_level")
        if abs(level - data) > 0.1:
            raise StageError(f"sense {data}: the output settled at {level:.2f} of VDD")
        decides.append(decide)
        edges.append(edge)
    stage["t_split"] = max(splits)
    stage["t_decide"] = max(decides)

    _, out = run_stage(work, "output.sp", {"out_edge": max(edges)}, shared)
    stage["t_out"] = max(need(out, "output", "t_rise", "t_fall"))

    for deck, name in (("leak_cell.sp", "i_cell"), ("leak_header.sp", "i_header"),
                       ("leak_seq.sp", "i_seq"), ("leak_iso.sp", "i_iso")):
        _, leak = run_stage(work, deck, {}, shared)
        stage[name] = need(leak, deck, name)[0]

    _, wake = run_stage(work, "wake.sp", {}, shared)
    stage["t_vvdd"], stage["t_grst_release"], stage["t_rdy_rise"] = need(
        wake, "wake", "t_vvdd", "t_grst_release", "t_rdy_rise")
    return stage


# ----------------------------------------------------------------------------
# the transistors' access and the model's
# ----------------------------------------------------------------------------
def trimmed_reads(work):
    """The access sequence's reads that end before the runs stop."""
    kept = [line for line in (ROOT / READS).read_text().splitlines()
            if line.startswith("#") or (line.split() and float(line.split()[1]) < ACCESS_STOP_NS)]
    path = work / "access.reads"
    path.write_text("\n".join(kept) + "\n")
    return path


def readback_access(reads, waves, vdd):
    figures = readback.judge(readback.load_reads(reads), readback.load_waves(waves), vdd, "crit")
    errors, access = figures
    if not access:
        raise StageError(f"{waves}: no read moved a live Q pin")
    return errors, max(access)


def transistor_access(work, vdd, shared, reads):
    shared = dict(shared, **{"pins.spice": ROOT / PINS, "fixture.spice": ROOT / "benches/fixture.spice"})
    folder, _ = run_stage(work, "access.sp", {"t_stop": ACCESS_STOP_NS * 1e-9}, shared)
    return readback_access(reads, folder / "waves.txt", vdd)


def stimulus(path):
    """The access vectors as SystemVerilog delays and pin assignments."""
    pins, rows = pwl.read_vectors(path)
    lines, now = [], 0.0
    for time, levels in rows:
        if time > ACCESS_STOP_NS:
            break
        if time > now:
            lines.append(f"#({time - now:.4f});")
            now = time
        lines.extend(f"{pin_name(pin)} = 1'b{level};" for pin, level in zip(pins, levels))
    lines.append(f"#({ACCESS_STOP_NS - now:.4f});")
    return "\n".join(lines) + "\n"


def pin_name(pin):
    match = re.fullmatch(r"([A-Z]+)(\d+)", pin)
    if match and match.group(1) in ("A", "D"):
        return f"{match.group(1)}[{match.group(2)}]"
    return pin


def model_parameters(stage):
    lines = []
    for parameter, figure, scale in PARAMETERS:
        lines.append(f"localparam real {parameter:<10} = {stage[figure] * scale:.6g};")
    return "\n".join(lines) + "\n"


def model_waves(trace, vdd, path):
    """The model's CLK and Q events as a stepped waveform table for readback."""
    events = []
    for line in trace.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "pins":
            clk, q = words[2][0], words[2][1:]
            if len(q) != 16 or clk not in "01" or any(bit not in "01" for bit in q):
                raise StageError(f"model: unknown level at {words[1]} ns: {words[2]}")
            events.append((float(words[1]) * 1e-9, int(clk), [int(bit) for bit in reversed(q)]))
    if len(events) < 2:
        raise StageError("model: no pin events in its trace")
    rows, step = [], 1e-12
    for number, (time, clk, q) in enumerate(events):
        if number:
            previous = rows[-1]
            rows.append([time - step] + previous[1:])
        rows.append([time, clk * vdd] + [bit * vdd for bit in q])
    rows.append([ACCESS_STOP_NS * 1e-9 + 1e-9] + rows[-1][1:])
    with open(path, "w") as handle:
        handle.write("time v(clk) " + " ".join(f"v(q{bit})" for bit in range(16)) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def model_access(work, stage, vdd, reads, pdk_root):
    folder = work / "model"
    folder.mkdir(exist_ok=True)
    (folder / "params.svh").write_text(model_parameters(stage))
    (folder / "stimulus.svh").write_text(stimulus(ROOT / VECTORS))
    verilog = Path(pdk_root, KIT_VERILOG)
    compile_line = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-I", str(folder),
                    "-o", str(folder / "access_tb.vvp"), str(ROOT / "model/access_tb.sv"),
                    str(ROOT / "model/iguram.sv"), str(ROOT / "rtl/iguram_seq.sv"),
                    str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v")]
    built = subprocess.run(compile_line, capture_output=True, text=True)
    if built.returncode != 0:
        raise StageError(f"model: iverilog failed: {built.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(folder / "access_tb.vvp")], cwd=folder,
                         capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StageError(f"model: vvp failed: {run.stderr.strip()[:400]}")
    figures = printed_figures(run.stdout)
    model_waves(run.stdout, vdd, folder / "waves.txt")
    errors, access = readback_access(reads, folder / "waves.txt", vdd)
    return errors, access, figures


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main(argv=None):
    """The sign-off command bench `model`, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
    SIGNOFF_DIR and SIGNOFF_VDD from the environment."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise StageError(f"{missing.args[0]} is not set: run under the sign-off command")

    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     "set numdgt=10\nset ngbehavior=hsa\n")
    (work / "levels.spice").write_text(levels(netlist.read_text(), pdk_root))
    shared = {"header.spice": header, "cells.spice": netlist, "levels.spice": work / "levels.spice"}

    stage = characterise(work, vdd, shared)
    reads = trimmed_reads(work)
    transistor_errors, transistor = transistor_access(work, vdd, shared, reads)
    model_errors, model, figures = model_access(work, stage, vdd, reads, pdk_root)
    if transistor_errors or model_errors:
        raise StageError(f"wrong bits in the access sequence: transistors {transistor_errors}, "
                         f"model {model_errors}")

    for parameter, figure, scale in PARAMETERS:
        print(f"{parameter.lower()} = {stage[figure] * scale:.6g}")
    for name in ("i_sleep_ua", "t_wake_ns"):
        if name not in figures:
            raise StageError(f"model: no {name} in its run")
        print(f"model_{name} = {figures[name]:.6g}")
    print(f"t_access_model_ns = {model * 1e9:.4f}")
    print(f"t_access_transistor_ns = {transistor * 1e9:.4f}")
    print(f"t_access_err_pct = {abs(model - transistor) / transistor * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (StageError, readback.BenchError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
