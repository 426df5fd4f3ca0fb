# =============================================================================
# sequencer_bench.py  Constrained-random cocotb bench of the sequencer
# =============================================================================

import os
import pathlib
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.read_path import replica_delay_s

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

SEED            = 1
CYCLES          = 4000
PERIOD_NS       = 20
REPORTED_ERRORS = 20

# operation weights per cycle
WEIGHTS = {"read": 40, "write": 40, "standby": 15, "reset": 5}

# Replica column at tt, 1.2 V, 25 C. The replica bitline is loaded like a
# bitline, so it takes the bitline budget of the architecture (section 5).
CELL_CURRENT_A    = 60.03e-6   # cell_current bench at tt, icell_ua
RBL_CAPACITANCE_F = 30e-15     # architecture, section 5, bitline capacitance
VDD_V             = 1.2        # tt supply
TRIP_V            = 0.157      # replica bench at tt, VDD less rbl_swing_mv at rbl_done
REPLICA_CELLS     = 12         # active cells of spice/replica_column.spice
REPLICA_DELAY_NS  = 1e9 * replica_delay_s(CELL_CURRENT_A, RBL_CAPACITANCE_F, VDD_V, TRIP_V,
                                          REPLICA_CELLS)

# The replica bitline recovery is not modelled. It is given the 1 ns that the
# directed testbench uses, well inside the 10 ns low phase.
RBL_RECOVERY_NS = 1.0

OUTPUTS = ("wl_en", "pre_n", "we_en", "read_window", "a_q", "d_q")
WATCHED = ("CLK", "RST_N") + OUTPUTS
INPUTS  = ("EN", "WE", "A", "D")


# -----------------------------------------------------------------------------
# Scoreboard
# -----------------------------------------------------------------------------

class Scoreboard:

    def __init__(self, log):
        self.log = log
        self.checks = 0
        self.failures = 0
        self.en_q = 0
        self.we_q = 0
        self.a_q = 0
        self.d_q = 0
        self.write_enables = 0
        self.sense_enables = 0

    def expect(self, name, condition, now, detail=""):
        self.checks += 1
        if condition:
            return
        self.failures += 1
        if self.failures <= REPORTED_ERRORS:
            self.log.error("%10.3f ns  %s %s", now / 1000, name, detail)

    def clear(self):
        self.en_q = self.we_q = self.a_q = self.d_q = 0

    def step(self, before, after, now):
        # registers, cleared by reset and loaded at a rising edge
        if not after["RST_N"]:
            self.clear()
        elif not before["CLK"] and after["CLK"] and before["RST_N"]:
            self.en_q = after["EN"]
            if after["EN"]:
                self.we_q = after["WE"]
                self.a_q = after["A"]
                if after["WE"]:
                    self.d_q = after["D"]

        if after["we_en"] and not before["we_en"]:
            self.write_enables += 1
        if after["sae"] and not before["sae"]:
            self.sense_enables += 1

        unknown = [name for name in OUTPUTS if after[name] is None]
        self.expect("known outputs", not unknown, now, f"{unknown} unknown")
        if unknown:
            return

        access = after["CLK"] and after["RST_N"] and self.en_q
        write = access and self.we_q
        read = access and not self.we_q

        # word line for the high phase of an access only
        self.expect("wl_en", after["wl_en"] == access, now,
                    f"= {after['wl_en']}, expected {int(access)}")

        # address and data held while the word line is open
        self.expect("a_q stable", not (before["wl_en"] and after["wl_en"]
                                       and before["a_q"] != after["a_q"]), now,
                    f"moved from {before['a_q']:x} to {after['a_q']:x} under wl_en")
        self.expect("a_q", after["a_q"] == self.a_q, now,
                    f"= {after['a_q']:x}, expected {self.a_q:x}")
        self.expect("d_q", after["d_q"] == self.d_q, now,
                    f"= {after['d_q']:04x}, expected {self.d_q:04x}")

        # write enable on writes, held until precharge starts
        self.expect("we_en", after["we_en"] == write, now,
                    f"= {after['we_en']}, expected {int(write)}")
        self.expect("we_en against pre_n", not (after["we_en"] and not after["pre_n"]), now,
                    "high with precharge on")
        if before["we_en"] and not after["we_en"]:
            self.expect("we_en held", not after["pre_n"] or not after["RST_N"], now,
                        "fell before precharge started")

        # read window on reads only; sense enable, as the driver beside the
        # replica makes it, once the replica has fired and never into precharge
        self.expect("read_window", after["read_window"] == read, now,
                    f"= {after['read_window']}, expected {int(read)}")
        self.expect("sae against pre_n", not (after["sae"] and not after["pre_n"]), now,
                    "high with precharge on")

        # precharge off only in the high phase of an access, held on in standby
        self.expect("pre_n", after["pre_n"] == (after["CLK"] and self.en_q), now,
                    f"= {after['pre_n']}, expected {int(after['CLK'] and self.en_q)}")

        # reset
        if not after["RST_N"]:
            self.expect("reset", not (after["wl_en"] or after["we_en"] or after["read_window"]),
                        now, "left a word line, write enable or read window high")


# -----------------------------------------------------------------------------
# Monitor and replica column
# -----------------------------------------------------------------------------

def level(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class ReplicaColumn:
    """Detector output of the replica column, and the event of its change."""

    def __init__(self):
        self.done = 0
        self.changed = Event()

    def set(self, level):
        self.done = level
        self.changed.set()


def snapshot(dut, replica):
    levels = {name: level(getattr(dut, name)) for name in WATCHED + INPUTS}
    levels["rbl_done"] = replica.done
    window = levels["read_window"]
    levels["sae"] = None if window is None else window & replica.done
    return levels


async def monitor(dut, scoreboard, replica):
    triggers = [getattr(dut, name).value_change for name in WATCHED]
    await ReadOnly()
    before = snapshot(dut, replica)
    while True:
        replica.changed.clear()
        await First(*triggers, replica.changed.wait())
        await ReadOnly()
        after = snapshot(dut, replica)
        scoreboard.step(before, after, get_sim_time("ps"))
        before = after


async def replica_column(dut, replica):
    while True:
        await RisingEdge(dut.wl_en)
        fired = await First(Timer(REPLICA_DELAY_NS, unit="ns", round_mode="round"),
                            FallingEdge(dut.wl_en))
        if isinstance(fired, Timer):
            replica.set(1)

        # the bitline recovers once precharge is on
        if dut.pre_n.value == 1:
            await FallingEdge(dut.pre_n)
        await Timer(RBL_RECOVERY_NS, unit="ns")
        replica.set(0)


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

async def pulse_reset(dut, generator):
    # Assertion lands anywhere in the cycle. Release falls in a low phase at
    # least 1 ns from either clock edge, and the pulse is at least 2 ns long
    # as the reset delay cells need.
    await Timer(generator.randint(5, 195) / 10, unit="ns")
    dut.RST_N.value = 0
    await Timer(2, unit="ns")
    for _ in range(generator.randint(1, 3)):
        await FallingEdge(dut.CLK)
    await Timer(generator.randint(10, 90) / 10, unit="ns")
    dut.RST_N.value = 1


def write_results(path, counts):
    lines = [f"{name} = {value}" for name, value in counts.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


@cocotb.test()
async def random_cycles(dut):
    generator = random.Random(SEED)
    cycles = int(os.environ.get("SEQUENCER_CYCLES", CYCLES))
    scoreboard = Scoreboard(dut._log)
    counts = {"reads": 0, "writes": 0, "standby_cycles": 0, "resets": 0}

    # power-up in reset
    dut._log.info("replica delay %.3f ns", REPLICA_DELAY_NS)
    dut.RST_N.value = 0
    dut.EN.value = 0
    dut.WE.value = 0
    dut.A.value = 0
    dut.D.value = 0
    replica = ReplicaColumn()
    cocotb.start_soon(monitor(dut, scoreboard, replica))
    cocotb.start_soon(replica_column(dut, replica))
    Clock(dut.CLK, PERIOD_NS, unit="ns").start(start_high=False)
    await Timer(3 * PERIOD_NS + 3, unit="ns")
    dut.RST_N.value = 1

    # one operation per cycle, inputs moved in the low phase
    resetting = None
    for _ in range(cycles):
        await FallingEdge(dut.CLK)
        await Timer(generator.randint(5, 85) / 10, unit="ns")

        if resetting is not None and resetting.done():
            resetting = None
        operation = generator.choices(list(WEIGHTS), weights=list(WEIGHTS.values()))[0]
        if operation == "reset" and resetting is not None:
            operation = "read"

        dut.EN.value = int(operation != "standby")
        dut.WE.value = int(operation == "write") if operation != "reset" else generator.randint(0, 1)
        dut.A.value = generator.randrange(16)
        dut.D.value = generator.randrange(1 << 16)
        if operation == "reset":
            resetting = cocotb.start_soon(pulse_reset(dut, generator))
            counts["resets"] += 1
        elif operation == "standby":
            counts["standby_cycles"] += 1
        else:
            counts[operation + "s"] += 1

    await RisingEdge(dut.CLK)
    await FallingEdge(dut.CLK)
    await Timer(5, unit="ns")

    results = os.environ.get("SEQUENCER_RESULTS")
    if results:
        write_results(results, {"cycles": cycles, **counts,
                                "write_enables": scoreboard.write_enables,
                                "sense_enables": scoreboard.sense_enables,
                                "checks": scoreboard.checks,
                                "failures": scoreboard.failures})
    dut._log.info("%d checks, %d failures", scoreboard.checks, scoreboard.failures)
