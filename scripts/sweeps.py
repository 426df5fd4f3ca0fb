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
RULE      = re.compile(r"[-= ]+")
MISSED    = re.compile(r"^row (\w+), missed", re.MULTILINE)
FIGURE    = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def configuration(path):
    """Rows and corners of a configuration, those of its includes first."""
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    merged = configuration(data["include"]) if "include" in data else {"spec": [], "corner": []}
    return {key: merged[key] + data.get(key, []) for key in merged}


ROWS = {spec["name"]: spec for spec in configuration(CONFIG)["spec"]}


def corner_settings():
    """Supply and temperature of every corner, the crossings' own included."""
    return {corner["name"]: (corner["vdd"], corner["temp"])
            for corner in configuration(CROSSINGS)["corner"]}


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
        self.extracted, self.missed = set(), []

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


def point_runs(bench, corners, supplies, temperatures):
    """One run of the bench at every corner, supply and temperature, corner first."""
    return [Run(f"{bench}_{corner}_{vdd:g}v_{temp:g}c", bench, corner, vdd, temp)
            for corner in corners for vdd in supplies for temp in temperatures]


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
    where_ = "in every run"
    if not all(run.extracted for run in runs):
        where_ = "in the runs of " + phrase(dict.fromkeys(run.bench for run in runs
                                                          if run.extracted))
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
    log = run.folder(target).parent / f"{run.name}.log"
    run.missed = MISSED.findall(log.read_text(errors="replace")) if log.exists() else []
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
    # signoff sim exits 1 when it finds a row missed, which verdict judges
    if run.returncode != 0 and not (run.returncode == 1 and run.missed):
        run.failures.append(f"signoff sim exit {run.returncode}")


class Record:
    """Commit, date, command and CPU time of the runs behind a document."""

    def __init__(self, command, start, end, cpu_s):
        self.command, self.start, self.end, self.cpu_s = command, start, end, cpu_s

    def origin(self):
        return span(self.start, self.end)

    def sentence(self):
        return (f"The runs were made by ``{self.command}``, with build/venv/bin first on "
                f"PATH, {self.origin()}, and took {self.cpu_s:.0f} s of CPU time in all.")


def execute_all(runs, target, workers, phase, report=False):
    """Run every case, or with report read back the record of the last runs."""
    record = RUNS / target / f"{phase}.json"
    if report:
        saved = json.loads(record.read_text())
        for run in runs:
            run.returncode = saved["runs"][run.name]["returncode"]
            run.cpu_s = saved["runs"][run.name]["cpu_s"]
            collect(run, target)
        return Record(saved["command"], saved["start"], saved["end"],
                      sum(run.cpu_s for run in runs))

    (RUNS / target).mkdir(parents=True, exist_ok=True)
    command = shlex.join(["python3", "scripts/sweeps.py", *sys.argv[1:]])
    start = provenance()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for run in pool.map(lambda item: execute(item, target), runs):
            state = "ok" if not run.failures else "; ".join(run.failures)
            print(f"{run.name:36s} {run.cpu_s:8.1f} s  {state}", flush=True)
    end = provenance()
    record.write_text(json.dumps({"command": command, "start": start, "end": end, "runs": {
        run.name: {"returncode": run.returncode, "cpu_s": run.cpu_s} for run in runs}}, indent=1))
    return Record(command, start, end, sum(run.cpu_s for run in runs))


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
# (figure, "min" or "max", bound, "limit" or "budget"). Limits are read from the
# rows of the configuration. Budgets come from the architecture's budget tables,
# from a row where one holds the same figure.

def row(name, kind="limit", figure=None):
    spec = ROWS[name]
    figure = figure or spec["figure"].split(".", 1)[1]
    checks = [(figure, sense, spec[sense], kind) for sense in ("min", "max") if sense in spec]
    if not checks:
        raise ValueError(f"row {name} has no bound")
    return checks


def rows(*names, kind="limit"):
    return [check for name in names for check in row(name, kind)]


def budget(figure, sense, bound):
    return [(figure, sense, bound, "budget")]


# Rows that signoff judges at every run of their bench but that hold only at
# their own conditions. The fast decoder row types the flow's figure for ff,
# 1.32 V, -40 C, so the slow row alone bounds t_decoder_ns elsewhere.
NOT_HELD = {
    "decoder_delay_fast": "the flow's figure at ff, 1.32 V, -40 C",
}

CHECKS = {
    "read_snm":         row("read_snm") + budget("snm_mv", "min", 80),
    "hold_snm":         [],
    "write_snm":        [],
    "write_margin":     row("write_margin") + budget("wm_wl093_mv", "min", 100),
    "drv":              row("retention_voltage") + budget("drv_mv", "max", 450),
    "decoder":          row("decoder_one_hot"),
    "sequencer_timing": rows("precharge_window", "address_setup", "word_line_width",
                             "precharge_gap", "reset_order", "read_window_lead",
                             "sense_enable_before_precharge", "write_enable_on_writes",
                             "sense_enable_on_reads", "standby_quiet", "decoder_delay_slow"),
    "column_rw":        row("column_read_write")
                        + row("model_dv_at_sae", "budget", figure="dv_mv"),
    "replica":          rows("replica_differential", "replica_word_line_match")
                        + row("sense_enable_after_detector", "budget",
                              figure="t_sae_after_detector_ns"),
    "sense_offset":     [],
    "cell_current":     row("cell_read_current"),
    # the second revision's access budget, under the 3.5 ns of model_access_budget
    "access":           rows("access_time", "reads_after_complement_slow", "sense_differential_slow",
                             "sense_differential_ceiling_slow", "sense_enable_after_detector")
                        + budget("tacc_ns", "max", 3.2),
    "duty":             rows("reads_at_60_percent_duty", "cells_kept_at_60_percent_duty"),
    "wl_rc":            row("far_end_write"),
    "model":            rows("model_agreement", "read_error_probability", "model_dv_at_sae",
                             "model_dv_100ps", "model_dv_200ps", "model_dv_400ps",
                             "model_sense_enable_time", "model_access_agreement",
                             "model_noise_hand_check", "model_error_bound")
                        + row("access_time", figure="access_ns")
                        + budget("dv_error_pct", "max", 8)
                        + rows("model_access_budget", "model_error_budget", kind="budget"),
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
                         "t_pre_window_ns", "t_addr_setup_ns", "t_decoder_ns", "t_reset_wl_ns",
                         "t_reset_order_ns", "t_window_lead_ns", "t_sae_pre_ns", "we_on_write",
                         "sae_on_read", "standby_quiet"],
    "column_rw":        ["vcell_v", "column_errors", "t_write_ns", "t_precharge_ns", "dv_mv"],
    "replica":          ["vcell_v", "t_done_ns", "t_sae_after_detector_ns", "rwl_lag_ps",
                         "dv_done_mv", "dv_sae_mv", "rbl_swing_mv"],
    "sense_offset":     ["vcell_v", "offset_mv", "kick_mv", "t_sense_ns"],
    "cell_current":     ["vcell_v", "icell_ua", "ireplica_ua"],
    "access":           ["vdd_saved_v", "vdda_saved_v", "read_errors", "late_bits", "tacc_ns",
                         "t_sae_after_detector_ns", "dv_at_sae_mv", "dv_at_sae_max_mv"],
    "duty":             ["vdd_saved_v", "vdda_saved_v", "read_errors", "cell_errors"],
    "wl_rc":            ["tau_ns", "first_ok", "second_ok", "cell_written", "written"],
    "model":            ["vcell_v", "dv_error_pct", "dv_model_mv", "access_ns", "p_error",
                         "p_error_95", "dv_100ps_error_pct", "dv_200ps_error_pct",
                         "dv_400ps_error_pct", "t_sae_error_pct", "access_error_pct",
                         "sigma_n_ratio"],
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

    # rows that signoff found missed and that no check above holds
    held, notes = {check[:3] for check in CHECKS[run.bench]}, []
    for name in run.missed:
        if {check[:3] for check in row(name)} <= held:
            continue
        if name in NOT_HELD:
            bounds = ", ".join(bound_text(*check[:3]) for check in row(name))
            notes.append(f"{name} ({bounds}, {NOT_HELD[name]})")
        else:
            failed.append(f"signoff missed {name}")
    note = "; signoff also missed " + ", ".join(notes) + ", not held here" if notes else ""
    if failed:
        return "FAIL: " + ", ".join(failed) + note
    if over:
        return "pass, over budget: " + ", ".join(over) + note
    return "pass" + note


def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def bounds_of(bench, kind, figure=None):
    """The checks of a bench, or of one of its figures, as a phrase."""
    if figure:
        return ", ".join(f"{'>=' if sense == 'min' else '<='} {bound:g}"
                         for name, sense, bound, which in CHECKS[bench]
                         if which == kind and name == figure)
    return ", ".join(bound_text(name, sense, bound)
                     for name, sense, bound, which in CHECKS[bench] if which == kind)


# -----------------------------------------------------------------------------
# Documents
# -----------------------------------------------------------------------------

def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "spice",
                              "xschem", "measure", "rtl", "signoff", "model", "layout"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    changed = sorted(line[3:] for line in changed.splitlines())
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = f"commit {commit}"
    if changed:
        text += " (working tree with uncommitted changes in " + ", ".join(changed) + ")"
    return [text, date]


def span(start, end):
    """When the runs were made, and the commit below them at each end."""
    if start[0] == end[0]:
        return f"at {start[0]}, from {start[1]} to {end[1]}"
    return f"from {start[0]} on {start[1]} to {end[0]} on {end[1]}"


def table(header, body):
    cells = [header] + [[str(cell) for cell in line] for line in body]
    widths = [max(len(line[index]) for line in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for index, line in enumerate(cells):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if index == 0:
            lines.append(rule)
    lines.append(rule)
    return "\n".join(lines)


def phrase(words):
    """Words joined as in a sentence (a, b and c)."""
    words = list(words)
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 1 else words)


def literal(text):
    return f"``{text}``"


def banner(name, description, title):
    rule = ".. " + "=" * 76
    heading = "=" * len(title)
    return f"{rule}\n.. {name}  {description}\n{rule}\n\n{heading}\n{title}\n{heading}\n"


def section(number_, title):
    heading = f"{number_}. {title}"
    return f"\n\n{heading}\n{'=' * len(heading)}\n"


def subsection(number_, title):
    heading = f"{number_} {title}"
    return f"\n\n{heading}\n{'-' * len(heading)}\n"


def commands(number_, runs, target, noun):
    text = section(number_, "Commands")
    text += f"\nEach {noun} was made by the command below, from the project's root.\n\n"
    return text + table(["Run", "CPU, s", "Command"],
                        [[literal(run.name), f"{run.cpu_s:.0f}",
                          literal(shlex.join(run.command(target)))] for run in runs])


def write(path, text):
    blocks = []
    for block in text.strip("\n").split("\n\n"):
        lines = block.strip("\n").splitlines()
        if lines and not any(line.startswith("..") or RULE.fullmatch(line) for line in lines):
            block = textwrap.fill(" ".join(line.strip() for line in lines), width=78)
        blocks.append(block.strip("\n"))
    (ROOT / path).write_text("\n\n".join(blocks) + "\n")
    print(f"wrote {path}")


# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------

CROSSING_BENCHES = {
    "hold_snm":         "hold SNM of the bitcell, nominal devices",
    "read_snm":         "read SNM of the bitcell, nominal devices",
    "write_snm":        "write noise margin of the bitcell, nominal devices",
    "write_margin":     "write margin, and with the word line at 0.93 V",
    "drv":              "retention voltage of the bitcell",
    "cell_current":     "read current of a bitcell and of a replica cell",
    "sense_offset":     "sense amplifier offset on the extracted column",
    "decoder":          "row decoder and word-line drivers",
    "sequencer_timing": "routed sequencer, control drivers, row decoder and the replica "
                        "column with its detector and sae driver into 16 column loads",
    "column_rw":        "one column written and read back",
    "replica":          "replica column, detector and sae driver against a real column",
    "wl_rc":            "far-end write through the added word-line RC",
    "access":           "macro access sequence",
    "duty":             "macro reads with CLK high for 12 ns",
}

CASES = [
    ("slow_cold",    "ss, 1.08 V, -40 C",                      "ss",         1.08, -40, CONFIG),
    ("fast_hot_low", "ff, 1.08 V, 125 C",                      "ff",         1.08, 125, CONFIG),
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
    record = execute_all(runs, "crossings", workers, "runs", report)
    results = {run.name: verdict(run, run.nominal) for run in runs}
    failing = [run for run in runs if results[run.name].startswith("FAIL")]

    text = banner("corner_crossings.rst", "Block benches at the corner crossings",
                  "Corner crossings")
    text += f"""
Every block's shortest bench was run once at the crossings of the
specification's ranges that the five sign-off corners leave out. The sense
enable driver beside the replica detector has no bench of its own and is
seen through the sequencer_timing and replica benches. {record.sentence()}
{netlist_sentence(runs)}
"""
    text += section(1, "Crossings")
    text += """
The crossings are listed in the table below. The macro benches set vdda to
the run's supply beside vdd, and the supplies that they saved are shown with
their figures. The two corners that mix passives and transistors are defined
in sweeps/crossings.toml, which adds them to the sign-off configuration
outside signoff/, so CI does not run them.

"""
    text += table(["Crossing", "Corner", "Benches"],
                  [[label, corner, "every block's shortest bench" if config == CONFIG else "wl_rc"]
                   for _, label, corner, _, _, config in CASES])
    text += section(2, "Results")
    text += f"""
Each run is held to the bounds of the rows that its figures feed, at every
crossing, whichever corner the row names, and to its budgets (Forbit
architecture, section 5, Budgets, and section 10.1, Sense timing set by the
replica). The bounds are read from the sign-off configuration. A figure that
misses its budget but meets its limit is recorded as over budget, not failed.
The write margin at 1.08 V is held to the 100 mV budget of the cell with its
word line at 0.93 V (wm_wl093_mv), because the 300 mV budget is given at
1.32 V. The decoder delay is held to the slow row's
{ROWS["decoder_delay_slow"]["max"]:g} ns alone, because the fast row's
{ROWS["decoder_delay_fast"]["max"]:g} ns is the flow's figure at ff, 1.32 V,
-40 C, which no crossing is. hold_snm, write_snm and sense_offset (nominal
devices) have no bound, so only a missing figure fails them. A run that
printed no figure is failed, and so is a run that signoff sim ended with a
non-zero exit, unless the exit comes only from rows that signoff found missed.
Such a row fails the run too, except the fast decoder row, which is named in
the result. Section 3 gives the reasons of every result other than a plain
pass.
"""
    for index, bench in enumerate(CROSSING_BENCHES, start=1):
        bench_runs = [run for run in runs if run.bench == bench]
        lines = [[name, bounds_of(bench, "limit", name), bounds_of(bench, "budget", name)]
                 + [number(run.nominal.get(name)) for run in bench_runs]
                 for name in SHOWN[bench]]
        lines.append(["Netlist", "", ""] + [netlist_of([run]) for run in bench_runs])
        lines.append(["Result", "", ""] + [re.split("[:;]", results[run.name])[0]
                                            for run in bench_runs])
        text += subsection(f"2.{index}", bench)
        text += f"\nThe table below gives the figures of the {bench} bench "
        text += f"({CROSSING_BENCHES[bench]}) at each crossing, with their bounds.\n\n"
        text += table(["Figure", "Limit", "Budget"] + [run.case for run in bench_runs], lines)
    noted = [run for run in runs if results[run.name] != "pass" and run not in failing]
    text += section(3, "Failures and notes")
    if noted:
        text += "\nThe runs below passed with a note.\n\n"
        text += table(["Run", "Result"], [[literal(run.name), results[run.name]]
                                          for run in noted])
        text += "\n"
    if failing:
        text += "\nThe runs below failed. Their folders are under build/sweeps/crossings/.\n\n"
        text += table(["Run", "Result"], [[literal(run.name), results[run.name]]
                                          for run in failing])
        window = [run for run in failing if "tau_ns outside" in results[run.name]]
        if window:
            text += """

wl_rc prints written = 1 only when tau_ns also lies within 4.75 to 5.25 ns,
the window of the word-line RC sized for ss, -40 C and wcs. Where cell_written
is 1, both polarities of the far-end cell were written and read back, and only
the window was missed. The window belongs to the row far_end_write at its own
corner, where the RC is 5 ns.
"""
        if window and len(window) == len(failing):
            text += """
Every failed run is such a case, so the far-end write holds at every crossing.
"""
    else:
        text += "\nEvery run passed.\n"
    text += commands(4, runs, "crossings", "run")
    write("doc/corner_crossings.rst", text)
    return 1 if failing else 0


# -----------------------------------------------------------------------------
# Margin sweep
# -----------------------------------------------------------------------------
# Supply, temperature and limit follow the quantity's row, and a condition that
# the row leaves open is the corner's own. worst picks the corner from the
# nominal runs.

QUANTITIES = [
    {"name": "Read SNM", "bench": "read_snm", "figure": "snm_mv", "unit": "mV",
     "row": "read_snm", "worst": min, "statistic": "mean - 3 sigma",
     "budget": ("min", 80)},
    {"name": "Hold SNM", "bench": "hold_snm", "figure": "snm_mv", "unit": "mV",
     "row": "hold_snm", "worst": min, "statistic": "mean - 3 sigma",
     "budget": None},
    {"name": "Write margin", "bench": "write_margin", "figure": "wm_mv", "unit": "mV",
     "row": "write_margin", "worst": min, "statistic": "every sample",
     "budget": ("min", 300)},
    {"name": "Sense offset", "bench": "sense_offset", "figure": "offset_mv", "unit": "mV",
     "row": "sense_offset_sigma", "worst": None, "statistic": "sigma",
     "budget": ("max", ROWS["sense_offset_sigma"]["max"])},
    {"name": "Retention voltage", "bench": "drv", "figure": "drv_mv", "unit": "mV",
     "row": "retention_voltage", "worst": max, "statistic": "mean + 3 sigma",
     "budget": ("max", 450)},
    {"name": "Cell read current", "bench": "cell_current", "figure": "icell_ua", "unit": "uA",
     "row": "cell_read_current", "worst": min, "statistic": "every sample",
     "budget": ("min", ROWS["cell_read_current"]["min"])},
]

SPREAD_BUDGET_PCT = ROWS["cell_current_spread"]["max"]


def limit_of(quantity):
    spec = ROWS[quantity["row"]]
    for sense in ("min", "max"):
        if sense in spec:
            return sense, spec[sense]
    return None


def conditions(quantity, corner):
    vdd, temp = corner_settings()[corner]
    at = ROWS[quantity["row"]].get("at", {})
    return at.get("vdd", vdd), at.get("temp", temp)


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
    limit = limit_of(quantity)
    if limit is None or quantity["statistic"] == "sigma":
        return False
    return not holds(value, *limit)


def margin(workers, report):
    target = "margin"

    # nominal runs at the five corners
    nominal = []
    for quantity in QUANTITIES:
        for corner in CORNERS:
            vdd, temp = conditions(quantity, corner)
            nominal.append(Run(f"{quantity['bench']}_{corner}_nominal", quantity["bench"],
                               corner, vdd, temp))
    first = execute_all(nominal, target, workers, "nominal", report)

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
    second = execute_all(sweeps, target, workers, "seeds", report)
    record = Record(first.command, first.start, second.end, first.cpu_s + second.cpu_s)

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
                                "none", quantity["statistic"], "none", "none", "none",
                                f"FAIL: {len(values)} of {SEEDS} samples"])
                failed_any = True
                continue
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            judged = statistic(quantity, values)
            limit, budget_ = limit_of(quantity), quantity["budget"]
            result = []
            if limit and not holds(judged, *limit):
                result.append("limit missed")
            if missing:
                result.append(f"{len(missing)} of {SEEDS} samples printed no figure")
            result += run.failures
            result += [f"signoff missed {name}" for name in run.missed if name != quantity["row"]]
            if result:
                state = "FAIL: " + ", ".join(result)
                failed_any = True
            elif limit is None:
                state = "no bound"
            elif budget_ and not holds(judged, *budget_):
                state = "pass, over budget"
            else:
                state = "pass"
            if quantity["bench"] == "cell_current":
                spread = f"sigma/mean {100 * sigma / mean:.1f}%"
                if state.startswith("pass") and 100 * sigma / mean > SPREAD_BUDGET_PCT:
                    state = f"pass, over budget ({spread})"
                else:
                    state += f" ({spread})"
            sign = {"min": ">=", "max": "<="}
            summary.append([
                quantity["name"], label, f"{mean:.4g}", f"{sigma:.3g}", f"{min(values):.4g}",
                f"{max(values):.4g}", f"{mean - 3 * sigma:.4g}", f"{mean + 3 * sigma:.4g}",
                quantity["statistic"], f"{judged:.4g}",
                f"{sign[limit[0]]} {limit[1]:g}" if limit else "none",
                f"{sign[budget_[0]]} {budget_[1]:g}" if budget_ else "none",
                state])

    text = banner("margin_sweep.rst", "Bitcell and sense margins over 40 seeds",
                  "Margin sweep")
    text += f"""
The bitcell, sense amplifier and read-current benches were run over 40 fixed
mismatch seeds (signoff's samples 1 to 40, seeds 1 to 40) at the worst corner
of each quantity. {record.sentence()} {netlist_sentence(nominal + sweeps)}
"""
    text += section(1, "Worst corners")
    text += """
Each quantity was first run with nominal devices at the five sign-off corners,
under the supply and temperature of its row (read SNM at 1.08 V and 125 C,
write margin at 1.32 V and -40 C, retention voltage at 125 C with the corner's
supply, the others at the corner's own supply and temperature). The corner
with the least margin (the greatest retention voltage) was then swept. The sense
offset row bounds the sigma of the samples, which a nominal run cannot rank,
so the offset was swept at all five. The nominal figures are given in the
table below.

"""
    text += table(["Quantity"] + CORNERS + ["Swept"], pick_rows)
    text += section(2, "Results")
    text += f"""
The table below gives the statistics of the 40 seeds. The judged statistic is
the one that the quantity's row uses (sense_offset_sigma, read_snm,
retention_voltage), or every sample where the row has none, and is held to the
row's limit and to its budget (Forbit architecture, section 5, Budgets). Cell
read current is also held to the budget of {SPREAD_BUDGET_PCT:g}% for sigma
over mean. Hold SNM has no bound.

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
    text += commands(4, nominal + sweeps, target, "sweep")
    write("doc/margin_sweep.rst", text)
    return 1 if failed_any else 0


# -----------------------------------------------------------------------------
# Grids over supply and temperature
# -----------------------------------------------------------------------------

GRID_CORNERS = ["ss", "tt", "ff"]


def grid_rows(runs, figures):
    """A table row a point (corner, supply, temperature, figures, result)."""
    lines, failed_any = [], False
    for run in runs:
        state = verdict(run, run.nominal)
        failed_any |= state.startswith("FAIL")
        lines.append([run.corner, f"{run.vdd:g}", f"{run.temp:g}"]
                     + [number(run.nominal.get(name)) for name in figures] + [state])
    return lines, failed_any


def listing(values, unit):
    return phrase(f"{value:g}" for value in values) + f" {unit}"


# -----------------------------------------------------------------------------
# Access grid
# -----------------------------------------------------------------------------

GRID_SUPPLIES     = [1.08, 1.2, 1.32]
GRID_TEMPERATURES = [-40, 27, 125]
GRID_FIGURES      = ["tacc_ns", "read_errors", "late_bits", "dv_at_sae_mv", "dv_at_sae_max_mv",
                     "t_sae_after_detector_ns", "vdda_saved_v"]


def grid(workers, report):
    runs = point_runs("access", GRID_CORNERS, GRID_SUPPLIES, GRID_TEMPERATURES)
    record = execute_all(runs, "grid", workers, "runs", report)
    lines, failed_any = grid_rows(runs, GRID_FIGURES)

    text = banner("grid.rst", "Access time over supply and temperature", "Access grid")
    text += f"""
The access bench (11 cycles, in which far and near words are read with every
Q bit toggling and solid words are read right after writes of their
complement) was run at the slow, typical and fast corners over {listing(GRID_SUPPLIES, "V")} and
{listing(GRID_TEMPERATURES, "C")}, with the array supply vdda set equal to vdd.
{record.sentence()} {netlist_sentence(runs)}
"""
    text += section(1, "Results")
    text += f"""
The table below gives the access time from CLK to the slowest toggling Q bit,
the bits read wrong, the timed bits not valid before the next edge
(late_bits), the least and greatest bitline differential at sae over the 16
columns and the six reads, the delay from the replica detector's output to sae,
and the array supply that the bench saved. Every point is held to the limits
of the rows that these figures feed ({bounds_of("access", "limit")}) and to
the access budget of this revision ({bounds_of("access", "budget")}, Forbit
architecture, section 10.1, Sense timing set by the replica), whichever corner
the row names.

"""
    text += table(["Corner", "VDD, V", "Temp, C"] + GRID_FIGURES[:-1] + ["VDDA, V", "Result"],
                  lines)
    text += commands(2, runs, "grid", "case")
    write("doc/grid.rst", text)
    return 1 if failed_any else 0


# -----------------------------------------------------------------------------
# Model grid
# -----------------------------------------------------------------------------
# The model bench at every point, with the comparison transient of the column
# that the bench always makes, so each point also shows the model's error.

MODEL_SUPPLIES     = [1.08, 1.14, 1.2, 1.26, 1.32]
MODEL_TEMPERATURES = [-40, 0, 27, 85, 125]
MODEL_FIGURES      = ["access_ns", "t_sae_ns", "dv_model_mv", "dv_error_pct", "dv_100ps_error_pct",
                      "dv_200ps_error_pct", "dv_400ps_error_pct", "access_error_pct", "sigma_os_mv",
                      "sigma_n_mv", "p_error_95"]


def model_grid(workers, report):
    runs = point_runs("model", CORNERS, MODEL_SUPPLIES, MODEL_TEMPERATURES)
    record = execute_all(runs, "model_grid", workers, "runs", report)
    lines, failed_any = grid_rows(runs, MODEL_FIGURES)

    csv_lines = [f"# model_grid.csv  written by scripts/sweeps.py model-grid, {record.origin()}",
                 ",".join(["corner", "vdd", "temp"] + MODEL_FIGURES)]
    csv_lines += [",".join(line[:-1]) for line in lines]
    (ROOT / "doc/model_grid.csv").write_text("\n".join(csv_lines) + "\n")

    text = banner("model_grid.rst", "Model access time and error over supply and temperature",
                  "Model grid")
    text += f"""
The model bench was run at the five process corners over
{listing(MODEL_SUPPLIES, "V")} and {listing(MODEL_TEMPERATURES, "C")}, with the
array at the supply of the periphery. At every point the bench simulates its
blocks, evaluates the model and checks it against a transient of the extracted
column. {record.sentence()} The figures are the model's, with parameters from
block simulations at the same point. The noise term is an estimate from
.noise, because ngspice has no periodic noise analysis.
"""
    text += section(1, "Results")
    text += f"""
The table below gives the model's access time from CLK to Q, sense enable
after wl_en, the bitline differential at sense enable, the model's error
against the extracted column at sense enable and 100, 200 and 400 ps after
the word line reaches 50%, the error of its access against the transistor
read, the sense offset and noise sigmas and the read error probability per
bit with every sampled sigma at its 95% confidence limit. Every point is held
to the limits
{bounds_of("model", "limit")} and to the budgets {bounds_of("model", "budget")}
(Forbit architecture, section 5, Budgets).

"""
    text += table(["Corner", "VDD, V", "Temp, C", "access_ns", "t_sae_ns", "dv_mv", "error_pct",
                   "100ps_pct", "200ps_pct", "400ps_pct", "access_pct", "sigma_os_mv", "sigma_n_mv",
                   "p_error_95", "Result"], lines)
    text += commands(2, runs, "model_grid", "point")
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
