# =============================================================================
# test_readback.py  Macro read-back and march sequence tests
# =============================================================================

import numpy as np
import pytest

from measure import readback, stimulus

SUPPLY = 1.2


def write_outputs(path, words, times, level=None):
    """Q columns holding words[k] from times[k] on, as ngspice's wrdata writes them."""
    grid = np.linspace(0.0, times[-1] + 40e-9, 4001)
    columns = [grid, np.full_like(grid, SUPPLY)]
    for bit in range(stimulus.BITS):
        trace = np.zeros_like(grid)
        for start, word in zip(times, words):
            trace[grid >= start] = SUPPLY * ((word >> bit) & 1)
        if level is not None and bit == 0:
            trace[:] = level
        columns.append(trace)
    header = "time v(vdd) " + " ".join(f"v(q{bit})" for bit in range(stimulus.BITS))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def march_memory(stuck_address_bit=None):
    """Words a march reads from an ideal memory, optionally with an address bit stuck low."""
    memory, reads = {}, []
    for cycle in stimulus.march():
        address = cycle.address
        if stuck_address_bit is not None:
            address &= ~(1 << stuck_address_bit)
        if cycle.write:
            memory[address] = cycle.data
        else:
            reads.append(memory.get(address, 0))
    return reads


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------

def test_march_has_69_cycles_and_34_reads():
    cycles = stimulus.march()
    assert len(cycles) == 69
    assert len(stimulus.read_checks(cycles)) == 34
    assert {c.address for c in cycles if c.write} == set(range(16))


def test_march_reads_its_own_writes():
    expected = [check[2] for check in stimulus.read_checks(stimulus.march())]
    assert march_memory() == expected


@pytest.mark.parametrize("bit", [0, 1, 2, 3])
def test_march_sees_a_stuck_address_bit(bit):
    expected = [check[2] for check in stimulus.read_checks(stimulus.march())]
    assert march_memory(stuck_address_bit=bit) != expected


def test_checkerboard_alternates_by_row_and_bit():
    assert stimulus.pattern(0) == 0x5555
    assert stimulus.pattern(1) == 0xAAAA
    assert stimulus.invert(0x5555) == 0xAAAA


def test_inputs_change_at_the_falling_edge():
    points = stimulus.levels(stimulus.access(), lambda c: c.write)
    assert points[0] == (0.0, 1)
    assert points[1][0] == pytest.approx(stimulus.edge_time(2) - stimulus.PERIOD / 2)
    assert points[1][1] == 0


# -----------------------------------------------------------------------------
# Read-back
# -----------------------------------------------------------------------------

def test_known_words_read_without_error(tmp_path):
    path = tmp_path / "q.txt"
    write_outputs(path, [0x5555, 0xAAAA], [10e-9, 30e-9])
    vectors = readback.load(path)
    checks = [(0, 25e-9, 0x5555), (1, 45e-9, 0xAAAA)]
    assert readback.read_errors(vectors, checks, SUPPLY)[0] == 0


def test_one_flipped_bit_and_a_swapped_word_are_counted(tmp_path):
    path = tmp_path / "q.txt"
    write_outputs(path, [0x5554, 0xAAAA], [10e-9, 30e-9])
    vectors = readback.load(path)
    assert readback.read_errors(vectors, [(0, 25e-9, 0x5555)], SUPPLY)[0] == 1
    assert readback.read_errors(vectors, [(1, 45e-9, 0x5555)], SUPPLY)[0] == 16


def test_sampling_before_the_output_settles_sees_the_old_word(tmp_path):
    path = tmp_path / "q.txt"
    write_outputs(path, [0x5555, 0xAAAA], [10e-9, 30e-9])
    vectors = readback.load(path)
    assert readback.read_errors(vectors, [(1, 29e-9, 0xAAAA)], SUPPLY)[0] == 16


def test_midrail_output_counts_as_error(tmp_path):
    path = tmp_path / "q.txt"
    write_outputs(path, [0x0000], [10e-9], level=0.5 * SUPPLY)
    vectors = readback.load(path)
    assert readback.read_errors(vectors, [(0, 25e-9, 0x0000)], SUPPLY)[0] == 1


def write_levels(path, levels):
    """A cells file of constant vectors, each at its fraction of SUPPLY."""
    grid = np.linspace(0, 1e-7, 11)
    columns = [grid] + [np.full_like(grid, level * SUPPLY) for level in levels.values()]
    np.savetxt(path, np.column_stack(columns), header="time " + " ".join(levels), comments="")


def test_midrail_storage_node_is_found(tmp_path):
    path = tmp_path / "cells.txt"
    write_levels(path, {"v(vdda)": 1, "xdut.xcol0.xcell0_q": 1, "xdut.xcol0.xcell1_q": 0.55})
    assert readback.midrail_nodes(readback.load(path), 5e-8, SUPPLY) == ["xdut.xcol0.xcell1_q"]


def test_midrail_bitline_is_no_storage_node(tmp_path):
    path = tmp_path / "cells.txt"
    write_levels(path, {"v(vdda)": 1, "xdut.xcol3.xcell2_q": 1, "xdut.bl3": 0.5})
    assert readback.midrail_nodes(readback.load(path), 5e-8, SUPPLY) == []


def test_no_storage_node_fails(tmp_path):
    path = tmp_path / "cells.txt"
    write_levels(path, {"v(vdda)": 1, "xdut.bl3": 1})
    with pytest.raises(readback.ReadbackError):
        readback.midrail_nodes(readback.load(path), 5e-8, SUPPLY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(readback.ReadbackError):
        readback.load(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "q.txt"
    path.write_text("time v(q0)\n0 1 2\nnot numbers\n")
    with pytest.raises(readback.ReadbackError):
        readback.load(path)


def test_sample_outside_the_run_fails(tmp_path):
    path = tmp_path / "q.txt"
    write_outputs(path, [0x5555], [10e-9])
    with pytest.raises(readback.ReadbackError):
        readback.sample(readback.load(path), "q0", 1.0)


def test_main_exits_nonzero_without_files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert readback.main(["macro"]) == 1


# -----------------------------------------------------------------------------
# Standby exit and reset events
# -----------------------------------------------------------------------------

def test_events_reset_pulses_fall_inside_their_cycles():
    cycles = stimulus.events()
    points = stimulus.resets(cycles)
    assert points[:2] == [(0.0, 0), (stimulus.RESET_RELEASE, 1)]
    pulsed = [index for index, cycle in enumerate(cycles) if cycle.reset_pulse is not None]
    assert len(points) == 2 + 2 * len(pulsed)
    for (start, low), (stop, high), index in zip(points[2::2], points[3::2], pulsed):
        assert (low, high) == (0, 1)
        assert stimulus.edge_time(index) < start < stop < stimulus.edge_time(index + 1)


def test_events_open_with_single_accesses_after_standby():
    cycles = stimulus.events()
    woken = [index for index in range(1, len(cycles))
             if cycles[index].enable and not cycles[index - 1].enable]
    assert [cycles[index].write for index in woken] == [1, 0]


# -----------------------------------------------------------------------------
# Clock edges
# -----------------------------------------------------------------------------

def clock_points(high=stimulus.PERIOD / 2):
    text = stimulus.clock(stimulus.access(), high)
    values = text.split("pwl(")[1].rstrip(")").split()
    return [(float(values[k].rstrip("n")), values[k + 1]) for k in range(0, len(values), 2)]


def test_clock_edges_of_the_access_sequence():
    points = clock_points()
    # first rise one period before cycle 0, 100 ps edges, high for half the period
    assert points[:5] == [(0.0, "0"), (10.0, "0"), (10.1, "{vdd}"), (20.0, "{vdd}"), (20.1, "0")]
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}"
             and before == "0"]
    assert rises[:3] == pytest.approx([10.1, 30.1, 50.1])
    assert len(rises) == len(stimulus.access()) + 2


def test_clock_high_time_follows_the_duty():
    points = clock_points(12e-9)
    assert points[3] == (22.0, "{vdd}") and points[4] == (22.1, "0")
    assert points[5] == (30.0, "0")


# -----------------------------------------------------------------------------
# Cells kept through a sequence
# -----------------------------------------------------------------------------

def write_cells(path, words, flipped=(), drop=None):
    grid = np.linspace(0, 1e-7, 5)
    names, columns = ["time", "v(vdda)"], [grid, np.full_like(grid, SUPPLY)]
    for word in range(stimulus.WORDS):
        for bit in range(stimulus.BITS):
            if (bit, word) == drop:
                continue
            level = (words[word] >> bit) & 1
            if (bit, word) in flipped:
                level ^= 1
            names.append(f"v(xdut.xcol{bit}.xcell{word}.q)")
            columns.append(np.full_like(grid, SUPPLY * level))
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_final_words_follow_the_writes():
    words = stimulus.final_words(stimulus.access())
    assert words[15] == stimulus.pattern(1) and words[0] == stimulus.pattern(0)
    assert words[7] == 0x0000 and words[8] == words[9] == 0xFFFF
    assert words[3] == stimulus.power_up(3) == stimulus.invert(stimulus.pattern(3))


def test_solid_reads_follow_a_write_of_their_complement_with_d_held():
    cycles = stimulus.access()
    solid = [index for index, cycle in enumerate(cycles)
             if cycle.expect in (0x0000, 0xFFFF) and not cycle.write]
    assert len(solid) == 2
    for index in solid:
        before, read = cycles[index - 1], cycles[index]
        complement = stimulus.invert(read.expect)
        assert before.write and before.data == complement
        assert read.data == complement


def test_kept_cells_give_no_error_and_flipped_ones_count(tmp_path):
    cycles = stimulus.access()
    path = tmp_path / "cells.txt"
    write_cells(path, stimulus.final_words(cycles))
    assert readback.cell_errors(readback.load(path), cycles, 1e-7, SUPPLY) == 0
    write_cells(path, stimulus.final_words(cycles), flipped=[(0, 0), (15, 9), (4, 15)])
    assert readback.cell_errors(readback.load(path), cycles, 1e-7, SUPPLY) == 3


def test_extracted_cell_names_are_read_too(tmp_path):
    cycles = stimulus.access()
    path = tmp_path / "cells.txt"
    write_cells(path, stimulus.final_words(cycles), flipped=[(3, 3)])
    path.write_text(path.read_text().replace(".q)", "_q)", 1 << 12))
    assert readback.cell_errors(readback.load(path), cycles, 1e-7, SUPPLY) == 1


def test_a_cell_not_saved_fails(tmp_path):
    cycles = stimulus.access()
    path = tmp_path / "cells.txt"
    write_cells(path, stimulus.final_words(cycles), drop=(7, 7))
    with pytest.raises(readback.ReadbackError):
        readback.cell_errors(readback.load(path), cycles, 1e-7, SUPPLY)
