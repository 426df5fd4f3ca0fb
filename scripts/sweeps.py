#!/usr/bin/env python3
# =============================================================================
# sweeps.py  Crossings, margin sweep, access and model grids
# =============================================================================

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import readback  # noqa: E402

CONFIG    = "signoff/forbit.toml"
CROSSINGS = "sweeps/crossings.toml"
RUNS      = pathlib.Path("build/sweeps")
CORNERS   = ["tt", "ss", "ff", "sf", "fs"]
SEEDS     = 40
MACRO     = {"access", "duty", "power", "standby", "events", "macro"}
FIGURE    = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")



def corner_settings():
    """Supply and temperature of every corner that the two configurations define."""
    settings = {}
    for path in ("signoff/forbit.limits.toml", CROSSINGS):
        with open(ROOT / path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                settings[corner["name"]] = (corner["vdd"], corner["temp"])
    return settings


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Run:
    def __init__(self, name, bench, corner, vdd, temp, samples=0, config=CONFIG, case=""):
        self.name, self.bench, self.corner = name, bench, corner
        self.vdd, self.temp, self.samples = vdd, temp, samples
        self.config, self.case = config, case
        self.returncode, self.cpu_s = None, 0.0
        self.nominal, self.sampled, self.failures = {}, {}, []
        self.extracted = set()

    def folder(self, target):
        return RUNS / target / self.name

    def command(self, target):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "--at", f"vdd={self.vdd:g}", "--at", f"temp={self.temp:g}"]

        # Macro benches take the array supply from vdda, which signoff leaves at
        # the corner's value. signoff refuses vdda on any other deck.
        if self.bench in MACRO:
            words += ["--at", f"vdda={self.vdd:g}"]
        return words + ["--samples", str(self.samples), "-j", "1",
                        "--out", str(self.folder(target))]


def execute(run, target):
    folder = run.folder(target)
    if folder.exists():
        shutil.rmtree(folder)
    log = folder.parent / f"{folder.name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(run.command(target), cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of signoff and of the ngspice runs it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = run.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    collect(run, target)
    return run


def figures_of(folder):
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def extracted_of(folder):
    """Cells that signoff took from their layout, as cells.spice names them."""
    path = folder / "cells.spice"
    if not path.exists():
        return set()
    return set(re.findall(r"^\* (\w+), extracted by Magic", path.read_text(), re.MULTILINE))


def netlist_of(runs):
    cells = sorted(set().union(*(run.extracted for run in runs)))
    return "extracted " + ", ".join(cells) if cells else "schematic"


def netlist_sentence(runs):
    cells = sorted(set().union(*(run.extracted for run in runs)))
    if not cells:
        return "Figures are from the schematic."
    where_ = "in every run" if all(run.extracted for run in runs) else "where the table says so"
    return (f"Figures are from the schematic, with the {', '.join(cells)} simulated as "
            f"extracted by Magic (capacitance only) {where_}.")


def supplies_of(folder, values):
    """Add the supplies that a macro bench saved, to show that vdda followed vdd."""
    try:
        cells = readback.load(folder / "cells.txt")
        values["vdd_saved_v"] = float(readback.column(cells, "vdd")[-1])
        values["vdda_saved_v"] = float(readback.column(cells, "vdda")[-1])
    except readback.ReadbackError as error:
        values.pop("vdda_saved_v", None)
        return str(error)
    return None


def collect(run, target):
    bench_folder = run.folder(target) / "spec" / run.bench
    if not bench_folder.is_dir():
        run.failures.append("no run folder")
        return
    for folder in sorted(bench_folder.iterdir()):
        if not folder.is_dir():
            continue
        values = figures_of(folder)
        run.extracted |= extracted_of(folder)
        if run.bench in MACRO:
            problem = supplies_of(folder, values)
            if problem:
                run.failures.append(problem)
        match = re.search(r"_sample_(\d+)$", folder.name)
        if match:
            run.sampled[int(match.group(1))] = values
        else:
            run.nominal = values
    if run.returncode != 0:
        run.failures.append(f"signoff sim exit {run.returncode}")


def execute_all(runs, target, workers, phase, report=False):
    """Run every case, or with report read back the record of the last runs."""
    record = RUNS / target / f"{phase}.json"
    if report:
        saved = json.loads(record.read_text())
        for run in runs:
            run.returncode = saved["runs"][run.name]["returncode"]
            run.cpu_s = saved["runs"][run.name]["cpu_s"]
            collect(run, target)
        if "origin" in saved:
            return sum(run.cpu_s for run in runs), (None, saved["origin"])
        return sum(run.cpu_s for run in runs), (saved["start"], saved["end"])

    (RUNS / target).mkdir(parents=True, exist_ok=True)
    start = provenance()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for run in pool.map(lambda item: execute(item, target), runs):
            state = "ok" if not run.failures else "; ".join(run.failures)
            print(f"{run.name:36s} {run.cpu_s:8.1f} s  {state}", flush=True)
    end = provenance()
    record.write_text(json.dumps({"start": start, "end": end, "runs": {
        run.name: {"returncode": run.returncode, "cpu_s": run.cpu_s} for run in runs}}, indent=1))
    return sum(run.cpu_s for run in runs), (start, end)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
# (figure, "min" or "max", bound, what holds it)

CHECKS = {
    "read_snm":         [("snm_mv", "min", 50, "limit"), ("snm_mv", "min", 80, "budget")],
    "hold_snm":         [],
    "write_snm":        [],
    "write_margin":     [("wm_mv", "min", 200, "limit"), ("wm_wl093_mv", "min", 100, "budget")],
    "drv":              [("drv_mv", "max", 600, "limit"), ("drv_mv", "max", 450, "budget")],
    "decoder":          [("decode_errors", "max", 0, "limit")],
    "sequencer_timing": [("t_pre_window_ns", "min", 3, "limit"),
                         ("t_addr_setup_ns", "min", 0.2, "limit")],
    "column_rw":        [("column_errors", "max", 0, "limit"), ("dv_mv", "min", 170, "budget")],
    "replica":          [("dv_done_mv", "min", 170, "limit")],
    "sense_offset":     [],
    "cell_current":     [("icell_ua", "min", 15, "limit")],
    "access":           [("read_errors", "max", 0, "limit"), ("tacc_ns", "max", 6, "limit"),
                         ("tacc_ns", "max", 3.5, "budget")],
    "duty":             [("read_errors", "max", 0, "limit"), ("cell_errors", "max", 0, "limit")],
    "wl_rc":            [("written", "min", 1, "limit")],
    "model":            [("dv_error_pct", "max", 15, "limit"), ("access_ns", "max", 6, "limit"),
                         ("p_error", "max", 1e-9, "limit"), ("dv_error_pct", "max", 8, "budget"),
                         ("dv_model_mv", "min", 170, "budget"), ("access_ns", "max", 3.5, "budget"),
                         ("p_error", "max", 1e-12, "budget")],
}

# Every bench prints a figure that these lists show, so a run that printed
# none of them has failed even where no bound applies.
SHOWN = {
    "read_snm":         ["vcell_v", "snm_mv"],
    "hold_snm":         ["vcell_v", "snm_mv"],
    "write_snm":        ["vcell_v", "wnm_mv"],
    "write_margin":     ["vcell_v", "wm_mv", "wm_wl093_mv"],
    "drv":              ["vcell_v", "drv_mv"],
    "decoder":          ["vcell_v", "decode_errors", "twl_ns", "trwl_ns"],
    "sequencer_timing": ["vcell_v", "t_wl_en_ns", "t_wl_width_ns", "t_pre_gap_ns",
                         "t_pre_window_ns", "t_addr_setup_ns", "we_on_write",
                         "sae_on_read", "standby_quiet"],
    "column_rw":        ["vcell_v", "column_errors", "t_write_ns", "t_precharge_ns", "dv_mv"],
    "replica":          ["vcell_v", "t_done_ns", "dv_done_mv", "rbl_swing_mv"],
    "sense_offset":     ["vcell_v", "offset_mv", "kick_mv", "t_sense_ns"],
    "cell_current":     ["vcell_v", "icell_ua", "ireplica_ua"],
    "access":           ["vdd_saved_v", "vdda_saved_v", "read_errors", "late_bits", "tacc_ns"],
    "duty":             ["vdd_saved_v", "vdda_saved_v", "read_errors", "cell_errors"],
    "wl_rc":            ["tau_ns", "first_ok", "second_ok", "cell_written", "written"],
    "model":            ["vcell_v", "dv_error_pct", "access_ns", "p_error"],
}


def holds(value, sense, bound):
    return value >= bound if sense == "min" else value <= bound


def bound_text(figure, sense, bound):
    return f"{figure} {'>=' if sense == 'min' else '<='} {bound:g}"


def verdict(run, values):
    """Pass, or every limit missed, then every budget missed."""
    failed, over = list(run.failures), []
    if not any(name in values for name in SHOWN[run.bench] if not name.endswith("_saved_v")):
        failed.append("no figure printed")
    if run.bench in MACRO and "vdda_saved_v" in values:
        if abs(values["vdda_saved_v"] - run.vdd) > 1e-3:
            failed.append(f"vdda {values['vdda_saved_v']:.3f} V, not {run.vdd:g} V")
    for figure, sense, bound, kind in CHECKS[run.bench]:
        if figure not in values:
            if kind == "limit":
                failed.append(f"{figure} missing")
            continue
        if not holds(values[figure], sense, bound):
            if kind == "limit":
                failed.append("missed " + bound_text(figure, sense, bound))
            else:
                over.append(bound_text(figure, sense, bound))
    if run.bench == "wl_rc" and values.get("written") == 0:
        # written also demands tau within 4.75 to 5.25 ns, so say which part missed
        if values.get("cell_written", values.get("first_ok", 0) * values.get("second_ok", 0)):
            failed.append("both writes read back, tau_ns outside 4.75 to 5.25")
    if failed:
        return "FAIL: " + ", ".join(failed)
    if over:
        return "pass, over budget: " + ", ".join(over)
    return "pass"


def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


# -----------------------------------------------------------------------------
# Documents
# -----------------------------------------------------------------------------

def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "spice",
                              "xschem", "measure", "rtl", "signoff"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    changed = sorted(line[3:] for line in changed.splitlines())
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = f"commit {commit}"
    if changed:
        text += " (working tree with uncommitted changes in " + ", ".join(changed) + ")"
    return [text, date]


def span(start, end):
    """When the runs were made, and the commit below them at each end."""
    if start is None:
        return f"and finished at {end}"
    if start[0] == end[0]:
        return f"at {start[0]}, from {start[1]} to {end[1]}"
    return f"from {start[0]} on {start[1]} to {end[0]} on {end[1]}"


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for index, row in enumerate(cells):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            lines.append(rule)
    lines.append(rule)
    return "\n".join(lines)


def literal(text):
    return f"``{text}``"


def banner(name, description, title):
    rule = ".. " + "=" * 76
    heading = "=" * len(title)
    return f"{rule}\n.. {name}  {description}\n{rule}\n\n{heading}\n{title}\n{heading}\n"


def section(number_, title):
    heading = f"{number_}. {title}"
    return f"\n\n{heading}\n{'=' * len(heading)}\n"


def write(path, text):
    blocks = []
    for block in text.strip("\n").split("\n\n"):
        lines = block.strip("\n").splitlines()
        if lines and not any(line.startswith(("=", "..")) for line in lines):
            block = textwrap.fill(" ".join(line.strip() for line in lines), width=78)
        blocks.append(block.strip("\n"))
    (ROOT / path).write_text("\n\n".join(blocks) + "\n")
    print(f"wrote {path}")


# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------

CROSSING_BENCHES = ["hold_snm", "read_snm", "write_snm", "write_margin", "drv", "cell_current",
                    "sense_offset", "decoder", "sequencer_timing", "column_rw", "replica",
                    "wl_rc", "access", "duty"]

CASES = [
    ("slow_cold",    "ss, 1.08 V, -40 C",                   "ss", 1.08, -40, CONFIG),
    ("fast_hot_low", "ff, 1.08 V, 125 C",                   "ff", 1.08, 125, CONFIG),
    ("ss_res_bcs",   "MOS ss, res and cap bcs, 1.08 V, -40 C", "ss_res_bcs", 1.08, -40, CROSSINGS),
    ("ff_res_wcs",   "MOS ff, res and cap wcs, 1.32 V, -40 C", "ff_res_wcs", 1.32, -40, CROSSINGS),
]


def crossing_runs():
    runs = []
    for bench in CROSSING_BENCHES:
        for case, label, corner, vdd, temp, config in CASES:
            if config == CONFIG or bench == "wl_rc":
                runs.append(Run(f"{bench}_{case}", bench, corner, vdd, temp, config=config,
                                case=label))
    return runs


def crossings(workers, report):
    runs = crossing_runs()
    cpu, (start, end) = execute_all(runs, "crossings", workers, "runs", report)
    origin = span(start, end)

    results = []
    for run in runs:
        values = run.nominal
        shown = ", ".join(f"{name} {number(values[name])}" for name in SHOWN[run.bench]
                          if name in values) or "none"
        results.append([run.bench, run.case, netlist_of([run]), shown, verdict(run, values),
                        literal(run.name)])
    commands = [[literal(run.name), f"{run.cpu_s:.0f}",
                 literal(shlex.join(run.command("crossings")))] for run in runs]
    failing = [row for row in results if row[4].startswith("FAIL")]

    text = banner("corner_crossings.rst", "Block benches at the corner crossings",
                  "Corner crossings")
    text += f"""
Every block's shortest bench was run once at the crossings of the
specification's ranges that the five sign-off corners leave out. The runs were
made by ``make crossings`` {origin}, with build/venv/bin first on PATH, and
took {cpu:.0f} s of CPU time in all. {netlist_sentence(runs)}
"""
    text += section(1, "Crossings")
    text += """
The crossings are listed in the table below. The macro benches set vdda to
the run's supply beside vdd, and the supplies that they saved are shown with
their figures. The two corners that mix passives and transistors are defined
in sweeps/crossings.toml, which adds them to the sign-off configuration
outside signoff/, so CI does not run them.

=======================================  ==================================================
Crossing                                 Benches
=======================================  ==================================================
ss, 1.08 V, -40 C                        every block's shortest bench (the ss corner)
ff, 1.08 V, 125 C                        every block's shortest bench
MOS ss, res and cap bcs, 1.08 V, -40 C   wl_rc
MOS ff, res and cap wcs, 1.32 V, -40 C   wl_rc
=======================================  ==================================================
"""
    text += section(2, "Results")
    text += """
Each run is judged against the limit of the row that its figure feeds and
against its budget (Forbit architecture, section 5, Budgets). A figure that misses its budget but
meets its limit is recorded as over budget, not failed. The write margin at
1.08 V is held to the 100 mV budget of the cell with its word line at 0.93 V
(wm_wl093_mv), because the 300 mV budget is given at 1.32 V. hold_snm,
write_snm and sense_offset (nominal devices) have no bound, so only a missing
figure fails them. A run that printed no figure is failed, and so is a run
that signoff sim ended with a non-zero exit.

"""
    text += table(["Bench", "Crossing", "Netlist", "Figures", "Result", "Run"], results)
    text += section(3, "Failures")
    if failing:
        text += "\nThe runs below failed. Their folders are under build/sweeps/crossings/.\n\n"
        text += table(["Run", "Result"], [[row[5], row[4]] for row in failing])
        if any("tau_ns outside" in row[4] for row in failing):
            text += """

wl_rc prints written = 1 only when tau_ns also lies within 4.75 to 5.25 ns,
the window of the word-line RC sized for ss, -40 C and wcs. Where cell_written
is 1, both polarities of the far-end cell were written and read back, and only
the window was missed.
"""
            if all("both writes read back" in row[4] for row in failing):
                text += """
Every failed run is such a case, so the far-end write holds at every crossing
and no circuit was changed. The window belongs to the row far_end_write at its
own corner, where the RC is 5 ns.
"""
    else:
        text += "\nEvery run passed.\n"
    text += section(4, "Commands")
    text += "\nEach run was made by the command below, from the project's root.\n\n"
    text += table(["Run", "CPU, s", "Command"], commands)
    write("doc/corner_crossings.rst", text)
    return 1 if failing else 0


# -----------------------------------------------------------------------------
# Margin sweep
# -----------------------------------------------------------------------------
# The conditions of each quantity follow its row: None keeps the corner's own.
# worst picks the corner from the nominal runs.

QUANTITIES = [
    {"name": "Read SNM", "bench": "read_snm", "figure": "snm_mv", "unit": "mV",
     "vdd": 1.08, "temp": 125, "worst": min, "statistic": "mean - 3 sigma",
     "limit": ("min", 50), "budget": ("min", 80)},
    {"name": "Hold SNM", "bench": "hold_snm", "figure": "snm_mv", "unit": "mV",
     "vdd": None, "temp": None, "worst": min, "statistic": "mean - 3 sigma",
     "limit": None, "budget": None},
    {"name": "Write margin", "bench": "write_margin", "figure": "wm_mv", "unit": "mV",
     "vdd": 1.32, "temp": -40, "worst": min, "statistic": "every sample",
     "limit": ("min", 200), "budget": ("min", 300)},
    {"name": "Sense offset", "bench": "sense_offset", "figure": "offset_mv", "unit": "mV",
     "vdd": None, "temp": None, "worst": None, "statistic": "sigma",
     "limit": ("max", 15), "budget": ("max", 15)},
    {"name": "Retention voltage", "bench": "drv", "figure": "drv_mv", "unit": "mV",
     "vdd": None, "temp": 125, "worst": max, "statistic": "mean + 3 sigma",
     "limit": ("max", 600), "budget": ("max", 450)},
    {"name": "Cell read current", "bench": "cell_current", "figure": "icell_ua", "unit": "uA",
     "vdd": None, "temp": None, "worst": min, "statistic": "every sample",
     "limit": ("min", 15), "budget": ("min", 15)},
]

ROW_OF = {"read_snm": "read_snm", "write_margin": "write_margin",
          "sense_offset": "sense_offset_sigma", "drv": "retention_voltage",
          "cell_current": "cell_read_current", "hold_snm": "hold_snm"}


def conditions(quantity, corner):
    vdd, temp = corner_settings()[corner]
    return (quantity["vdd"] if quantity["vdd"] is not None else vdd,
            quantity["temp"] if quantity["temp"] is not None else temp)


def where(corner, vdd, temp):
    return f"{corner}, {vdd:g} V, {temp:g} C"


def statistic(quantity, values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    kind = quantity["statistic"]
    if kind == "mean - 3 sigma":
        return mean - 3 * sigma
    if kind == "mean + 3 sigma":
        return mean + 3 * sigma
    if kind == "sigma":
        return sigma
    return quantity["worst"](values)


def sample_fails(quantity, value):
    # a sigma row bounds no single sample
    if quantity["limit"] is None or quantity["statistic"] == "sigma":
        return False
    sense, bound = quantity["limit"]
    return not holds(value, sense, bound)


def margin(workers, report):
    target = "margin"

    # nominal runs at the five corners
    nominal = []
    for quantity in QUANTITIES:
        for corner in CORNERS:
            vdd, temp = conditions(quantity, corner)
            nominal.append(Run(f"{quantity['bench']}_{corner}_nominal", quantity["bench"],
                               corner, vdd, temp))
    cpu, (start, nominal_end) = execute_all(nominal, target, workers, "nominal", report)

    picks, pick_rows = {}, []
    for quantity in QUANTITIES:
        runs = [run for run in nominal if run.bench == quantity["bench"]]
        figures = {run.corner: run.nominal.get(quantity["figure"]) for run in runs}
        failed = [run.corner for run in runs if run.failures or figures[run.corner] is None]
        if quantity["worst"] is None:
            picks[quantity["bench"]] = CORNERS
            chosen = "all five"
        elif failed:
            picks[quantity["bench"]] = CORNERS
            chosen = "all five (nominal run failed at " + ", ".join(failed) + ")"
        else:
            corner = quantity["worst"](CORNERS, key=lambda name: figures[name])
            picks[quantity["bench"]] = [corner]
            chosen = corner
        pick_rows.append([quantity["name"]] + [number(figures[corner]) for corner in CORNERS]
                         + [chosen])

    # 40 seeds at the chosen corners
    sweeps = []
    for quantity in QUANTITIES:
        for corner in picks[quantity["bench"]]:
            vdd, temp = conditions(quantity, corner)
            sweeps.append(Run(f"{quantity['bench']}_{corner}_seeds", quantity["bench"], corner,
                              vdd, temp, samples=SEEDS))
    seconds, (_, end) = execute_all(sweeps, target, workers, "seeds", report)
    cpu += seconds
    origin = span(start, end)
    if start is None:
        origin = f"and finished the nominal runs at {nominal_end} and the seeds at {end}"

    summary, failing_samples, failed_any = [], [], False
    for quantity in QUANTITIES:
        for run in [run for run in sweeps if run.bench == quantity["bench"]]:
            values, missing = [], []
            for seed in range(1, SEEDS + 1):
                value = run.sampled.get(seed, {}).get(quantity["figure"])
                if value is None:
                    missing.append(seed)
                    failing_samples.append([quantity["name"], run.corner, seed, "no figure"])
                    continue
                values.append(value)
                if sample_fails(quantity, value):
                    failing_samples.append([quantity["name"], run.corner, seed,
                                            f"{value:.4g} {quantity['unit']}"])
            label = where(run.corner, run.vdd, run.temp)
            if len(values) < 2:
                summary.append([quantity["name"], label, "none", "none", "none", "none", "none",
                                "none", quantity["statistic"], "none", "none",
                                f"FAIL: {len(values)} of {SEEDS} samples"])
                failed_any = True
                continue
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            judged = statistic(quantity, values)
            limit, budget = quantity["limit"], quantity["budget"]
            result = []
            if limit and not holds(judged, *limit):
                result.append("limit missed")
            if missing:
                result.append(f"{len(missing)} of {SEEDS} samples printed no figure")
            result += run.failures
            if result:
                state = "FAIL: " + ", ".join(result)
                failed_any = True
            elif limit is None:
                state = "no bound"
            elif budget and not holds(judged, *budget):
                state = "pass, over budget"
            else:
                state = "pass"
            if quantity["bench"] == "cell_current":
                spread = f"sigma/mean {100 * sigma / mean:.1f}%"
                if state.startswith("pass") and sigma / mean > 0.12:
                    state = f"pass, over budget ({spread})"
                else:
                    state += f" ({spread})"
            sign = {"min": ">=", "max": "<="}
            summary.append([
                quantity["name"], label, f"{mean:.4g}", f"{sigma:.3g}", f"{min(values):.4g}",
                f"{max(values):.4g}", f"{mean - 3 * sigma:.4g}", f"{mean + 3 * sigma:.4g}",
                quantity["statistic"], f"{judged:.4g}",
                f"{sign[limit[0]]} {limit[1]:g}" if limit else "none",
                f"{sign[budget[0]]} {budget[1]:g}" if budget else "none",
                state])

    text = banner("margin_sweep.rst", "Bitcell and sense margins over 40 seeds",
                  "Margin sweep")
    text += f"""
The bitcell, sense amplifier and read-current benches were run over 40 fixed
mismatch seeds (signoff's samples 1 to 40, seeds 1 to 40) at the worst corner of each
quantity. The runs were made by ``make margin-sweep`` {origin}, and took
{cpu:.0f} s of CPU time in all. {netlist_sentence(nominal + sweeps)}
"""
    text += section(1, "Worst corners")
    text += """
Each quantity was first run with nominal devices at the five sign-off corners,
under the supply and temperature of its row (read SNM at 1.08 V and 125 C,
write margin at 1.32 V and -40 C, retention voltage at 125 C with the corner's
supply, the others at the corner's own supply and temperature). The corner
with the least margin (the greatest retention voltage) was then swept. The
nominal offset of the sense amplifier is zero within its 0.1 mV search step at
every corner and cannot rank them, so the offset was swept at all five. The
nominal figures are given in the table below.

"""
    text += table(["Quantity"] + CORNERS + ["Swept"], pick_rows)
    text += section(2, "Results")
    text += f"""
The table below gives the statistics of the 40 seeds. The judged statistic is
the one that the quantity's row uses (sense_offset_sigma, read_snm,
retention_voltage), or every sample where the row has none, and is held to the
row's limit and to its budget (Forbit architecture, section 5, Budgets). Cell read current is also
held to the budget of 12% for sigma over mean. Hold SNM has no bound.

"""
    text += table(["Quantity", "Corner", "Mean", "Sigma", "Min", "Max", "Mean - 3s",
                   "Mean + 3s", "Judged", "Value", "Limit", "Budget", "Result"], summary)
    text += section(3, "Failing samples")
    if failing_samples:
        text += "\nThe samples below missed their row's limit or printed no figure.\n\n"
        text += table(["Quantity", "Corner", "Seed", "Figure"], failing_samples)
    else:
        text += "\nNo sample missed its row's limit, and every sample printed its figure.\n"
    text += ("\nThe sense offset row bounds the sigma of the samples, so no offset sample is "
             "judged alone.\n")
    text += section(4, "Commands")
    text += "\nEach sweep was made by the command below, from the project's root.\n\n"
    text += table(["Run", "CPU, s", "Command"],
                  [[literal(run.name), f"{run.cpu_s:.0f}", literal(shlex.join(run.command(target)))]
                   for run in nominal + sweeps])
    write("doc/margin_sweep.rst", text)
    return 1 if failed_any else 0


# -----------------------------------------------------------------------------
# Supply-temperature grid
# -----------------------------------------------------------------------------

def grid(workers, report):
    runs = []
    for corner in ["ss", "tt", "ff"]:
        for vdd in [1.08, 1.2, 1.32]:
            for temp in [-40, 27, 125]:
                runs.append(Run(f"access_{corner}_{vdd:g}v_{temp:g}c", "access", corner, vdd,
                                temp))
    cpu, (start, end) = execute_all(runs, "grid", workers, "runs", report)
    origin = span(start, end)

    rows, failed_any = [], False
    for run in runs:
        values = run.nominal
        state = verdict(run, values)
        failed_any |= state.startswith("FAIL")
        rows.append([run.corner, f"{run.vdd:g}", f"{run.temp:g}",
                     number(values.get("tacc_ns")), number(values.get("read_errors")),
                     number(values.get("late_bits")),
                     f"{values['vdda_saved_v']:.3f}" if "vdda_saved_v" in values else "none",
                     state])

    text = banner("grid.rst", "Access time over supply and temperature", "Access grid")
    text += f"""
The access bench (two writes and four reads, far and near words) was run at
the slow, typical and fast corners over 1.08, 1.2 and 1.32 V and -40, 27 and
125 C, with the array supply vdda set equal to vdd. The runs were made by
``make grid`` {origin}, and took {cpu:.0f} s of CPU time in all.
{netlist_sentence(runs)}
"""
    text += section(1, "Results")
    text += """
The table below gives the access time from CLK to the slowest toggling Q bit,
the bits read wrong and the timed bits not valid before the next edge
(late_bits), with the array supply that the bench saved. Every case is held to
the specification's 6 ns and to zero bits read wrong, and to the access budget
of 3.5 ns (Forbit architecture, section 5, Budgets).

"""
    text += table(["Corner", "VDD, V", "Temp, C", "tacc_ns", "read_errors", "late_bits",
                   "VDDA, V", "Result"], rows)
    text += section(2, "Commands")
    text += "\nEach case was run by the command below, from the project's root.\n\n"
    text += table(["Run", "CPU, s", "Command"],
                  [[literal(run.name), f"{run.cpu_s:.0f}", literal(shlex.join(run.command("grid")))]
                   for run in runs])
    write("doc/grid.rst", text)
    return 1 if failed_any else 0


# -----------------------------------------------------------------------------
# Model grid
# -----------------------------------------------------------------------------
# The model bench at every point, with the comparison transient of the column
# that the bench always makes, so each point also shows the model's error.

MODEL_SUPPLIES     = [1.08, 1.14, 1.2, 1.26, 1.32]
MODEL_TEMPERATURES = [-40, 0, 27, 85, 125]
MODEL_FIGURES      = ["access_ns", "t_sae_ns", "dv_model_mv", "dv_error_pct", "sigma_os_mv",
                      "sigma_n_mv", "p_error"]


def model_grid(workers, report):
    runs = []
    for corner in ["ss", "tt", "ff"]:
        for vdd in MODEL_SUPPLIES:
            for temp in MODEL_TEMPERATURES:
                runs.append(Run(f"model_{corner}_{vdd:g}v_{temp:g}c", "model", corner, vdd, temp))
    cpu, (start, end) = execute_all(runs, "model_grid", workers, "runs", report)
    origin = span(start, end)

    rows, records, failed_any = [], [], False
    for run in runs:
        values = run.nominal
        state = verdict(run, values)
        failed_any |= state.startswith("FAIL")
        figures = [number(values.get(name)) for name in MODEL_FIGURES]
        rows.append([run.corner, f"{run.vdd:g}", f"{run.temp:g}"] + figures + [state])
        records.append([run.corner, f"{run.vdd:g}", f"{run.temp:g}"] + figures)

    csv_lines = ["# model_grid.csv  written by scripts/sweeps.py model-grid, " + origin,
                 ",".join(["corner", "vdd", "temp"] + MODEL_FIGURES)]
    csv_lines += [",".join(record) for record in records]
    (ROOT / "doc/model_grid.csv").write_text("\n".join(csv_lines) + "\n")

    text = banner("model_grid.rst", "Model access time and error over supply and temperature",
                  "Model grid")
    text += f"""
The model bench was run at the slow, typical and fast corners over
{", ".join(f"{vdd:g}" for vdd in MODEL_SUPPLIES)} V and
{", ".join(f"{temp:g}" for temp in MODEL_TEMPERATURES)} C, with the array at the
supply of the periphery. At every point the bench simulates its blocks,
evaluates the model and checks it against a transient of the extracted column.
The runs were made by ``make model-grid`` {origin}, and took {cpu:.0f} s of CPU
time in all. The figures are the model's, with parameters from block
simulations at the same point. The noise term is an estimate from .noise,
because ngspice has no periodic noise analysis.
"""
    text += section(1, "Results")
    text += """
The table below gives the model's access time from CLK to Q, sense enable
after the word line, the bitline differential at sense enable, the model's
error against the extracted column, the sense offset and noise sigmas and the
read error probability per bit. Every point is held to the specification's
6 ns, 15% and 1e-9, and to the budgets of 3.5 ns, 8%, 170 mV and 1e-12
(Forbit architecture, section 5, Budgets).

"""
    text += table(["Corner", "VDD, V", "Temp, C", "access_ns", "t_sae_ns", "dv_mv",
                   "error_pct", "sigma_os_mv", "sigma_n_mv", "p_error", "Result"], rows)
    text += section(2, "Commands")
    text += "\nEach point was run by the command below, from the project's root.\n\n"
    text += table(["Run", "CPU, s", "Command"],
                  [[literal(run.name), f"{run.cpu_s:.0f}",
                    literal(shlex.join(run.command("model_grid")))] for run in runs])
    write("doc/model_grid.rst", text)
    return 1 if failed_any else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweeps outside CI")
    parser.add_argument("mode", choices=["crossings", "margin", "grid", "model-grid"])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--report", action="store_true",
                        help="write the document again from the last runs")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    if not shutil.which("signoff"):
        print("sweeps: signoff is not on PATH", file=sys.stderr)
        return 1
    modes = {"crossings": crossings, "margin": margin, "grid": grid, "model-grid": model_grid}
    return modes[args.mode](args.workers, args.report)


if __name__ == "__main__":
    sys.exit(main())
