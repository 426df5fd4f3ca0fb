# =============================================================================
# icarus.py  Sequencer testbenches in Icarus Verilog
# =============================================================================
"""Run the sequencer testbenches on the RTL or the gate netlist in Icarus."""

import argparse
import contextlib
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "sequencer_tb.sv"
BENCH_MODULE = "tests.sequencer_bench"
DESIGNS = {"rtl": ROOT / "rtl" / "sequencer.sv",
           "gates": ROOT / "build" / "sequencer" / "sequencer.v"}
MINIMUM_CHECKS = 200
BENCH_SEED = 1
BENCH_CYCLES = 4000
BENCH_FIGURES = ("cycles", "reads", "writes", "standby_cycles", "resets",
                 "write_enables", "sense_enables", "checks", "failures")


class IcarusError(Exception):
    pass


def models():
    verilog = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [str(verilog / "sg13g2_udp.v"), str(verilog / "sg13g2_stdcell.v")]


# -----------------------------------------------------------------------------
# Directed testbench
# -----------------------------------------------------------------------------

def parse(log):
    figures = {name: int(value) for name, value in
               re.findall(r"^(\w+) = (\d+)$", log, re.M)}
    for name in ("checks", "failures", "unknown_outputs"):
        if name not in figures:
            raise IcarusError(f"the testbench printed no {name}")
    if figures["checks"] < MINIMUM_CHECKS:
        raise IcarusError(f"only {figures['checks']} checks ran")
    return figures


def simulate(design, folder):
    image = pathlib.Path(folder) / "sequencer_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH),
                            str(design), *models()], capture_output=True, text=True)
    if build.returncode:
        raise IcarusError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode:
        raise IcarusError(f"vvp failed: {run.stderr.strip()}")
    return parse(run.stdout), run.stdout


# -----------------------------------------------------------------------------
# Constrained-random cocotb bench
# -----------------------------------------------------------------------------

def parse_results(path, cycles):
    """Read the bench's results file, which must hold every figure once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise IcarusError(f"the bench wrote no results file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match[1] not in BENCH_FIGURES or match[1] in figures:
            raise IcarusError(f"{path.name}, line {number}: cannot read {line!r}")
        figures[match[1]] = int(match[2])
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise IcarusError(f"{path.name} has no {', '.join(missing)}")
    if figures["cycles"] != cycles:
        raise IcarusError(f"{path.name} covers {figures['cycles']} cycles, not {cycles}")
    for name in ("reads", "writes", "standby_cycles", "resets"):
        if figures[name] == 0:
            raise IcarusError(f"{path.name} has no {name}")
    if figures["checks"] < cycles:
        raise IcarusError(f"only {figures['checks']} checks in {cycles} cycles")
    return figures


def run_bench(design, folder, cycles=BENCH_CYCLES):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    # The simulator's Python imports the bench and the model from sys.path.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    folder = pathlib.Path(folder).resolve()
    results = folder / "sequencer_bench.txt"
    xml = folder / "bench_results.xml"
    results.unlink(missing_ok=True)
    xml.unlink(missing_ok=True)

    # The runner passes the environment on to the simulator, and exits the
    # process when the simulator fails, so that is turned into an error here.
    settings = {"SEQUENCER_RESULTS": str(results), "SEQUENCER_CYCLES": str(cycles)}
    saved = {name: os.environ.get(name) for name in settings}
    os.environ.update(settings)
    try:
        runner = get_runner("icarus")
        runner.build(sources=[str(design), *models()], hdl_toplevel="sequencer",
                     build_dir=folder, timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "bench_build.log")
        runner.test(hdl_toplevel="sequencer", test_module=BENCH_MODULE,
                    build_dir=folder, test_dir=folder, seed=BENCH_SEED,
                    results_xml=str(xml), log_file=folder / "bench.log")
    except SystemExit as error:
        raise IcarusError(f"the cocotb bench did not run (exit {error.code}), "
                          f"see {folder}") from None
    except Exception as error:
        raise IcarusError(f"the cocotb bench did not run: {error}") from None
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    try:
        tests, failed = get_results(xml)
    except RuntimeError as error:
        raise IcarusError(str(error)) from None
    if tests != 1 or failed:
        raise IcarusError(f"the cocotb bench stopped ({failed} of {tests} tests), see {folder}")
    return parse_results(results, cycles)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", choices=sorted(DESIGNS))
    parser.add_argument("--cycles", type=int, default=BENCH_CYCLES)
    args = parser.parse_args(argv)

    # logs are kept in the sign-off run folder, else thrown away
    run_folder = os.environ.get("SIGNOFF_DIR")
    try:
        with contextlib.ExitStack() as stack:
            if run_folder:
                folder = pathlib.Path(run_folder) / "icarus"
                folder.mkdir(parents=True, exist_ok=True)
            else:
                folder = pathlib.Path(stack.enter_context(tempfile.TemporaryDirectory()))
            directed, _ = simulate(DESIGNS[args.view], folder)
            bench = run_bench(DESIGNS[args.view], folder, args.cycles)
    except (IcarusError, OSError, KeyError, ImportError) as error:
        print(f"icarus failed: {error}", file=sys.stderr)
        return 1

    print(f"ordering_checks = {directed['checks']}")
    print(f"unknown_outputs = {directed['unknown_outputs']}")
    print(f"ordering_failures = {directed['failures']}")
    for name in BENCH_FIGURES:
        print(f"{name} = {bench[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
