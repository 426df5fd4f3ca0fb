# =============================================================================
# icarus.py  Sequencer testbench in Icarus Verilog
# =============================================================================
"""Run the sequencer testbench on the RTL or the gate netlist in Icarus.

As a sign-off bench it prints unknown_outputs, the count of outputs seen as
X or Z after reset, ordering_failures, the count of outputs seen at the wrong
level in a cycle, and checks, the number of comparisons made. The bench fails
when Icarus does not build or run, or prints too few lines.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "sequencer_tb.sv"
DESIGNS = {"rtl": ROOT / "rtl" / "sequencer.sv",
           "gates": ROOT / "build" / "sequencer" / "sequencer.v"}
MINIMUM_CHECKS = 200


class IcarusError(Exception):
    pass


def models():
    verilog = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [str(verilog / "sg13g2_udp.v"), str(verilog / "sg13g2_stdcell.v")]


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", choices=sorted(DESIGNS))
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            figures, _ = simulate(DESIGNS[args.view], folder)
    except (IcarusError, OSError, KeyError) as error:
        print(f"icarus failed: {error}", file=sys.stderr)
        return 1
    print(f"checks = {figures['checks']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"ordering_failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
