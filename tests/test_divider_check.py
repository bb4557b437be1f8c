import subprocess

import numpy as np
import pytest

from benches import divider, divider_check, waves
from model import mash
from benches.divider_check import CheckError

VDD = 1.8
PERIOD = 1e-9
STEP = 2e-12
RAMP = 40e-12
LATENCY = 1.3e-9
DIVIDER_DELAY = 0.55e-9          # divider edge after a tap-0 rising edge


def pulses(time, starts, width):
    """Logic level with linear ramps, high for width from each start."""
    starts = np.sort(np.asarray(starts, dtype=float))
    corners = np.stack([starts - RAMP / 2, starts + RAMP / 2, starts + width - RAMP / 2, starts + width + RAMP / 2], 1)
    levels = np.tile([0.0, 1.0, 1.0, 0.0], len(starts))
    return VDD * np.interp(time, corners.ravel(), levels, left=0.0, right=0.0)


def make_wave(program, path_shift=None, cycle_error=None, fb_shift=None, delays=(0.3e-9, 0.3e-9, 1.3e-9, 1.3e-9),
              taps=8, tap_duty=0.4, period=PERIOD, latency=LATENCY):
    """A run that does exactly what the program asks, with the faults given.

    program[j] is the word (modulus, D) on the pins at divider edge j. path_shift[k] adds to the
    path from tap k, cycle_error[j] lengthens cycle j, fb_shift[j] moves retimed edge j.
    """
    path_shift = path_shift or {}
    cycle_error = cycle_error or {}
    division = [20 * period + DIVIDER_DELAY]
    grid = [division[0]]
    for j, (modulus, _) in enumerate(program[:-1]):
        division.append(division[-1] + modulus * period + cycle_error.get(j, 0.0))
        # The retimer takes its edges from the taps, so only whole periods of error reach fb.
        grid.append(grid[-1] + modulus * period + round(cycle_error.get(j, 0.0) / period) * period)
    stop = division[-1] + 12 * period
    time = np.arange(0, stop, STEP)
    wave = {"time": time}
    for k in range(taps):
        starts = np.arange(k * period / 8, stop, period)
        wave[f"v(tap{k})"] = pulses(time, starts, tap_duty * period)
    wave["v(div)"] = pulses(time, division, period)
    feedback = []
    for j, (_, offset) in enumerate(program):
        moment = grid[j] + offset * period / 8 + latency + path_shift.get(offset % 8, 0.0)
        feedback.append(moment + (fb_shift or {}).get(j, 0.0))
    wave["v(fb)"] = pulses(time, feedback, period / 2)
    for stem, width, field in (("n", 5, 0), ("d", 6, 1)):
        for bit in range(width):
            level = np.full_like(time, (program[0][field] >> bit) & 1)
            for j in range(1, len(program)):
                change = division[j - 1] + delays[(j - 1) % len(delays)]
                level[time >= change] = (program[j][field] >> bit) & 1
            # Bits ramp like the rest, so an edge search on them has real crossings.
            wave[f"v({stem}{bit})"] = VDD * np.convolve(level, np.ones(20) / 20, mode="same")
    return wave


def program():
    words = [(7, 16), (7, 16)]
    words += [(7, offset) for offset in (0, 39, 9, 30, 20, 3, 36, 14)]
    words += [(12, 5), (9, 33), (14, 22)]
    return words


# KNOWN ANSWERS

def test_clean_run_has_no_fault_and_known_figures():
    result = divider_check.check_run(make_wave(program()), VDD, PERIOD)
    assert result["bad"] == []
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["moduli"] == [modulus for modulus, _ in program()[2:-1]]
    assert result["offsets"] == [offset for _, offset in program()[2:-1]]
    assert np.allclose(result["latencies"], LATENCY, atol=0.2e-12)
    # The path runs from the tap edge before the retimed edge: (0.55 + 1.3) ns modulo 1 ns.
    assert np.allclose(result["paths"], 0.85e-9, atol=0.2e-12)
    assert divider_check.spread(result["paths"]) < 0.5e-12


def test_word_delays_are_measured_from_the_divider_edge():
    result = divider_check.check_run(make_wave(program()), VDD, PERIOD)
    delays = np.array(result["word_delays"])
    moved = delays[np.isfinite(delays)]
    assert moved.min() == pytest.approx(0.3e-9, abs=30e-12)
    assert moved.max() == pytest.approx(1.3e-9, abs=30e-12)


def test_d_counts_in_eighths_not_quarters():
    # A factor of 2 in the weight of D would move the latency of D = 39 by 39/8 periods.
    wave = make_wave(program())
    result = divider_check.check_run(wave, VDD, PERIOD)
    by_offset = dict(zip(result["offsets"], result["latencies"]))
    assert by_offset[39] == pytest.approx(by_offset[0], abs=0.5e-12)


def test_tap_period_must_match_the_run():
    with pytest.raises(CheckError):
        divider_check.check_run(make_wave(program()), VDD, 2 * PERIOD)


# FAULTS THAT MUST COUNT

def test_divider_cycle_is_judged_as_whole_periods():
    # A quarter of an eighth is 31 ps at 1 GHz: 20 ps of state-dependent delay is no wrong count.
    near = divider_check.check_run(make_wave(program(), cycle_error={5: 20e-12}), VDD, PERIOD)
    far = divider_check.check_run(make_wave(program(), cycle_error={5: 40e-12}), VDD, PERIOD)
    assert [kind for kind, _, _ in near["bad"]] == []
    assert "period" in [kind for kind, _, _ in far["bad"]]
    assert max(abs(error) for _, error in near["cycles"]) == pytest.approx(20e-12, abs=0.5e-12)


def test_edge_before_the_start_is_left_out():
    wave = make_wave(program())
    early = (wave["time"] > 1e-9) & (wave["time"] < 1.5e-9)
    wave["v(div)"] = np.where(early, VDD, wave["v(div)"])
    shifted = divider_check.check_run(wave, VDD, PERIOD)
    result = divider_check.check_run(wave, VDD, PERIOD, start=5e-9)
    assert shifted["moduli"] != result["moduli"]
    assert result["moduli"] == [modulus for modulus, _ in program()[2:-1]]
    assert result["bad"] == []


def test_long_cycle_is_a_bad_period():
    wave = make_wave(program(), cycle_error={5: PERIOD})
    kinds = [kind for kind, _, _ in divider_check.check_run(wave, VDD, PERIOD)["bad"]]
    assert "period" in kinds


def test_six_picoseconds_off_is_bad_and_four_is_not():
    late = divider_check.check_run(make_wave(program(), fb_shift={6: 6e-12}), VDD, PERIOD)
    near = divider_check.check_run(make_wave(program(), fb_shift={6: 4e-12}), VDD, PERIOD)
    assert [kind for kind, _, _ in late["bad"]] == ["spacing", "spacing"]
    assert near["bad"] == []


def test_edge_on_the_wrong_tap_is_counted():
    wave = make_wave(program(), fb_shift={7: PERIOD / 8})
    result = divider_check.check_run(wave, VDD, PERIOD)
    assert sorted((kind, index) for kind, index, _ in result["bad"]) == [("spacing", 7), ("spacing", 8)]
    assert [(name, index) for name, index, _ in divider_check.latency_outliers({"run": result})] == [("run", 7)]


def test_late_edge_between_lost_edges_is_an_outlier():
    # Every other edge lost, as D = 28 was at ss, leaves no spacing to judge the ones between.
    lost = {j: 1000 * PERIOD for j in (4, 6)}
    late = divider_check.check_run(make_wave(program(), fb_shift={**lost, 5: PERIOD}), VDD, PERIOD)
    assert "spacing" not in [kind for kind, _, _ in late["bad"]]
    found = divider_check.latency_outliers({"late": late})
    assert [(name, index) for name, index, _ in found] == [("late", 5)]
    assert found[0][2] == pytest.approx(PERIOD, abs=1e-12)
    near = divider_check.check_run(make_wave(program(), fb_shift={**lost, 5: 20e-12}), VDD, PERIOD)
    assert divider_check.latency_outliers({"near": near}) == []


def test_missing_retimed_edge_is_counted():
    wave = make_wave(program(), fb_shift={8: 40 * PERIOD})
    kinds = [kind for kind, _, _ in divider_check.check_run(wave, VDD, PERIOD)["bad"]]
    assert "edges" in kinds


def test_falling_tap_edges_are_not_taken():
    # With a 40% duty the falling edge of each tap lies 0.4 ns after its rising edge, so a
    # swapped edge would read paths near 0.45 ns.
    result = divider_check.check_run(make_wave(program(), tap_duty=0.4), VDD, PERIOD)
    assert np.allclose(result["paths"], 0.85e-9, atol=0.2e-12)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("slow, fast", [(1, 6), (6, 1)])
def test_skew_and_latency_take_the_worst_tap(slow, fast):
    shifts = {slow: 3e-12, fast: -1e-12}
    result = divider_check.check_run(make_wave(program(), path_shift=shifts), VDD, PERIOD)
    assert divider_check.spread(result["paths"]) == pytest.approx(4e-12, abs=0.3e-12)
    assert max(result["latencies"]) == pytest.approx(LATENCY + 3e-12, abs=0.3e-12)
    assert min(result["latencies"]) == pytest.approx(LATENCY - 1e-12, abs=0.3e-12)


@pytest.mark.parametrize("values", [[1.0, 4.0, 2.5], [4.0, 1.0, 2.5], [2.5, 1.0, 4.0]])
def test_spread_in_any_order(values):
    assert divider_check.spread(values) == pytest.approx(3.0)


# RANGE CHANGES

def test_range_changes_find_every_direction():
    assert divider_check.range_changes([7, 8, 31, 7, 16, 15, 7]) == divider_check.DIRECTIONS
    assert divider_check.range_changes([7, 7, 9, 15]) == {(2, 3)}
    with pytest.raises(CheckError):
        divider_check.active_cells(32)


# MISSING AND GARBLED INPUT

def test_missing_column_fails():
    wave = make_wave(program())
    del wave["v(fb)"]
    with pytest.raises(waves.WaveError):
        divider_check.check_run(wave, VDD, PERIOD)


def test_run_without_divider_edges_fails():
    wave = make_wave(program())
    wave["v(div)"] = np.zeros_like(wave["time"])
    with pytest.raises(CheckError):
        divider_check.check_run(wave, VDD, PERIOD)


def test_garbled_and_missing_files_fail(tmp_path):
    (tmp_path / "run.dat").write_text("time v(div)\n1 2 3\nnot numbers\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(tmp_path / "run.dat"))
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(tmp_path / "none.dat"))


def test_spread_of_nothing_fails():
    with pytest.raises(CheckError):
        divider_check.spread([])


# PROGRAMS

def test_programs_cover_what_the_bench_claims():
    moduli = set()
    offsets = set()
    for index in range(len(divider.FREQUENCIES_MHZ)):
        words = divider.moduli_program(index)
        assert divider_check.range_changes([m for m, _ in words[divider.SKIP:]]) == divider_check.DIRECTIONS
        moduli |= {m for m, _ in words}
        sweep = divider.offsets_program(index)[divider.SKIP:]
        halves = [divider.offsets_program(index, part)[divider.SKIP:] for part in (1, 2)]
        assert halves[0] + halves[1] == sweep
        assert {d % 8 for _, d in sweep} == set(range(8))
        assert {d // 8 for _, d in sweep} == set(range(5))
        offsets |= {d for _, d in sweep}
    assert set(range(7, 32)) <= {m for m, _ in divider.moduli_program(0)}
    assert moduli == set(range(7, 32))
    assert offsets == set(range(40))


def test_program_outside_the_range_fails():
    with pytest.raises(divider.BenchError):
        divider.hex_program([(7, 40)])
    with pytest.raises(divider.BenchError):
        divider.hex_program([(32, 0)])
    assert divider.hex_program([(31, 39)]).split()[0] == f"{(31 << 6) | 39:03x}"


# LOADS OF A BLOCK LEFT OUT

FAKE = """\
.subckt fake vdd vss clk div q
xlatch q div vss vss vdd vdd w wb sky130_fd_sc_hd__dlxbn_1   ; latch on div
xinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_2
xn1 x div vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
cdiv div vss 5f
.ends
"""


def test_block_inputs_keep_the_cells_on_the_pin(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE)
    text = divider.block_inputs(netlist, "fake", {"div": "div_bench"})
    lines = text.split("\n")
    assert "xload_fake_xlatch 0 div_bench 0 0 vdd vdd load_fake_xlatch_q load_fake_xlatch_q_n sky130_fd_sc_hd__dlxbn_1" in lines
    assert "xload_fake_xn1 0 div_bench 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15" in lines
    assert "cload_fake_cdiv div_bench 0 5f" in lines
    assert not any("clkinv" in line for line in lines)


def test_block_inputs_refuse_a_channel_on_the_pin(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE.replace("xn1 x div vss", "xn1 div x vss"))
    with pytest.raises(divider.BenchError):
        divider.block_inputs(netlist, "fake", {"div": "div_bench"})
    with pytest.raises(divider.BenchError):
        divider.block_inputs(netlist, "absent", {"div": "div_bench"})


# BENCH FIGURES FROM EVERY RUN

def bench_results(dr11=None):
    runs, results = [], {}
    for index, mhz in enumerate(divider.FREQUENCIES_MHZ):
        plans = [("moduli", False, divider.moduli_program(index)),
                 ("offsets1", True, divider.offsets_program(index, 1)),
                 ("offsets2", True, divider.offsets_program(index, 2)),
                 ("dr11", True, dr11 or divider.dr11_program()),
                 ("modulator", True, divider.WARMUP + [(11, 15), (9, 20), (12, 13), (10, 18)])]
        for kind, retimed, words in plans:
            run = divider.Run(f"{kind}_{mhz}", mhz * 1e6, retimed, words)
            wave = make_wave(words + [words[-1]] * 2, taps=8 if retimed else 1)
            results[run.name] = divider_check.check_run(wave, VDD, PERIOD, divider.SKIP, retimed)
            runs.append(run)
    return runs, results


def test_bench_prints_its_figures_when_every_run_is_covered(capsys):
    runs, results = bench_results()
    failures = {}
    divider.report(runs, results, {run.name: 60.0 for run in runs}, failures, full=True)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert failures == {}
    assert printed["bad_periods"] == "0"
    assert float(printed["skew_ps"]) < 0.5
    assert float(printed["latency_ns_714"]) == pytest.approx(LATENCY * 1e9, abs=1e-3)
    assert float(printed["cpu_s"]) == pytest.approx(60.0 * len(runs))


def test_bench_without_both_word_delays_on_a_dr11_step_counts_a_bad_period(capsys):
    runs, results = bench_results(dr11=divider.WARMUP + [(7, 28), (14, 4), (7, 28)])
    failures = {}
    divider.report(runs, results, {}, failures, full=True)
    assert failures == {}
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    frequencies = len(divider.FREQUENCIES_MHZ)
    assert printed["bad_periods"] == str(frequencies) and printed["coverage_missing"] == str(frequencies)
    assert "coverage: 1000 MHz: DR11" in output.err and "coverage: 500 MHz: DR11" in output.err


def test_only_the_shim_reversal_note_is_passed_over(tmp_path):
    note = "Error: time reversal (1.1242e-08->1.122953738e-08) in Icarus Shim VPI!\n"
    (tmp_path / "run.log").write_text(note * 3)
    assert divider.finish(tmp_path, subprocess.Popen(["true"])) >= 0
    (tmp_path / "run.log").write_text(note + "Error: no such vector v(fb)\n")
    with pytest.raises(divider.BenchError):
        divider.finish(tmp_path, subprocess.Popen(["true"]))
    (tmp_path / "run.log").write_text("")
    with pytest.raises(divider.BenchError):
        divider.finish(tmp_path, subprocess.Popen(["false"]))


def test_run_with_every_retimed_edge_lost_counts_them():
    wave = make_wave(program())
    wave["v(fb)"] = np.zeros_like(wave["time"])
    result = divider_check.check_run(wave, VDD, PERIOD)
    assert result["paths"] == []
    assert len(result["bad"]) == len(program()) - 3


# THE ROW'S RUNS

def sequence_words(count, start=3):
    planned, _ = mash.contract_words(divider.MODULATOR_NINT, divider.MODULATOR_K, count + start)
    return [(int(modulus), 16) for modulus in planned[start:]]


def row_results(cycle_error=None, sequence=None):
    runs = divider.row_runs(None)
    plans = {"moduli_1000": divider.moduli_program(0),
             "sequence_1000": sequence or sequence_words(divider.SEQUENCE_CYCLES + 4)}
    results = {}
    for run in runs:
        words = plans[run.name]
        wave = make_wave(words + [words[-1]] * 2, cycle_error=(cycle_error or {}).get(run.name), taps=1)
        results[run.name] = divider_check.check_run(wave, VDD, PERIOD, divider.SKIP, False)
    return runs, results


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_row_runs_are_the_divider_alone_at_1_ghz():
    runs = divider.row_runs(None)
    assert [run.name for run in runs] == ["moduli_1000", "sequence_1000"]
    assert all(run.frequency == 1e9 and not run.retimed and run.steps == 10 for run in runs)
    assert runs[1].modulator and runs[1].modulator_cycles == divider.SEQUENCE_CYCLES
    assert [run.steps for run in divider.row_runs(50)] == [50, 50]


def test_row_prints_bad_periods_and_cpu(capsys):
    runs, results = row_results()
    failures = {}
    divider.report(runs, results, {"moduli_1000": 100.0, "sequence_1000": 150.0}, failures, full=True)
    printed = printed_figures(capsys)
    assert failures == {}
    assert printed["bad_periods"] == "0"
    assert float(printed["cpu_s"]) == pytest.approx(250.0)
    assert "skew_ps" not in printed


@pytest.mark.parametrize("faults", [{"moduli_1000": {3: PERIOD}, "sequence_1000": {10: -PERIOD, 20: PERIOD}},
                                    {"moduli_1000": {3: PERIOD, 7: 2 * PERIOD}, "sequence_1000": {20: PERIOD}}])
def test_row_counts_every_wrong_period_in_both_runs(capsys, faults):
    runs, results = row_results(cycle_error=faults)
    failures = {}
    divider.report(runs, results, {}, failures, full=True)
    printed = printed_figures(capsys)
    assert failures == {}
    assert printed["bad_periods"] == "3"
    assert int(printed["bad_periods_moduli_1000"]) == len(faults["moduli_1000"])


def test_wrong_period_names_its_transition(capsys):
    runs, results = row_results(cycle_error={"moduli_1000": {3: PERIOD}})
    divider.report(runs, results, {}, {}, full=True)
    # Cycle 3 of the program is its third judged cycle, from 8 to 31.
    assert "modulus 8 to 31" in capsys.readouterr().err


def test_sequence_that_is_not_the_fraction_path_fails(capsys):
    words = sequence_words(divider.SEQUENCE_CYCLES + 4)
    words[30] = (14 if words[30][0] != 14 else 7, 16)
    runs, results = row_results(sequence=words)
    failures = {}
    divider.report(runs, results, {}, failures, full=True)
    assert failures == {}
    output = capsys.readouterr()
    assert "not the fraction path" in output.err
    assert dict(line.split(" = ") for line in output.out.splitlines())["bad_periods"] == "1"


def test_short_or_empty_sequence_fails():
    moduli = [modulus for modulus, _ in sequence_words(40)]
    assert divider.sequence_shortfalls(moduli, 40) == []
    assert "cycles judged" in divider.sequence_shortfalls(moduli[:30], 40)[0]
    assert divider.sequence_shortfalls([], 1)
    assert divider.sequence_shortfalls([12] * 40, 40)


def test_row_without_a_run_fails(capsys):
    runs, results = row_results()
    del results["sequence_1000"]
    failures = {"sequence_1000": "ngspice in sequence_1000: exit 1"}
    divider.report(runs, results, {}, failures, full=True)
    assert "bad_periods" not in printed_figures(capsys)
    failures = {}
    divider.report(runs, results, {}, failures, full=True)
    assert "sequence_1000: not judged" in failures["coverage"]
    assert "bad_periods" not in printed_figures(capsys)


# THE RETIMER BENCH

def retimer_results(corner, path_shift=None, fb_shift=None, latency=None, words=None):
    """Runs of the retimer bench at a corner, with faults by run name and latencies by frequency."""
    runs = divider.retimer_runs(corner, None)
    results = {}
    for run in runs:
        program = (words or {}).get(run.name, run.program)
        wave = make_wave(program + [program[-1]] * 2, path_shift=(path_shift or {}).get(run.name),
                         fb_shift=(fb_shift or {}).get(run.name), period=1 / run.frequency,
                         latency=(latency or {}).get(round(run.frequency / 1e6), LATENCY))
        results[run.name] = divider_check.check_run(wave, VDD, 1 / run.frequency, divider.SKIP, True)
    return runs, results


def retimer_report(runs, results, seconds=None):
    failures = {}
    divider.report(runs, results, seconds or {}, failures, True, retimer=True)
    return failures


def test_retimer_bench_covers_every_d_over_its_corners_and_every_tap_at_each_point():
    offsets = []
    for corner in ("tt", "ss", "ff"):
        runs = divider.retimer_runs(corner, None)
        assert all(run.retimed and run.steps == 50 and not run.modulator for run in runs)
        assert [(run.name, run.frequency) for run in runs if run.name.startswith("dr11")] == [("dr11_1000", 1e9)]
        for run in runs:
            if run.name.startswith("offsets"):
                words = [d for _, d in run.program[divider.SKIP:]]
                assert {d % 8 for d in words} == set(range(8))
                assert {d // 8 for d in words} == set(range(5))
                offsets += words
    assert sorted(offsets) == list(range(40))
    points = {corner: {run.frequency / 1e6 for run in divider.retimer_runs(corner, None)} for corner in ("ss", "ff")}
    assert points == {"ss": {500, 1000}, "ff": {1000}}
    with pytest.raises(divider.BenchError):
        divider.retimer_runs("sf", None)


def test_retimer_bench_prints_latency_at_each_frequency(capsys):
    runs, results = retimer_results("ss", latency={1000: 1.3e-9, 500: 2.4e-9})
    failures = retimer_report(runs, results, {run.name: 100.0 for run in runs})
    printed = printed_figures(capsys)
    assert failures == {}
    assert float(printed["latency_ns_1000"]) == pytest.approx(1.3, abs=1e-3)
    assert float(printed["latency_ns_500"]) == pytest.approx(2.4, abs=1e-3)
    assert float(printed["latency_ns"]) == pytest.approx(2.4, abs=1e-3)
    assert float(printed["skew_ps"]) < 0.5
    assert printed["wrong_edges"] == "0"
    assert float(printed["cpu_s"]) == pytest.approx(300.0)
    assert "bad_periods" not in printed


@pytest.mark.parametrize("worse, better", [(1000, 500), (500, 1000)])
def test_retimer_skew_is_the_worst_frequency_in_both_orders(capsys, worse, better):
    shifts = {f"offsets_{worse}": {1: 3e-12, 6: -1e-12}, f"offsets_{better}": {2: 1e-12}}
    runs, results = retimer_results("ss", path_shift=shifts, latency={1000: 1.3e-9, 500: 2.4e-9})
    assert retimer_report(runs, results) == {}
    printed = printed_figures(capsys)
    assert float(printed["skew_ps"]) == pytest.approx(4.0, abs=0.3)
    assert float(printed[f"skew_ps_{worse}"]) == pytest.approx(4.0, abs=0.3)
    assert float(printed[f"skew_ps_{better}"]) == pytest.approx(1.0, abs=0.3)


@pytest.mark.parametrize("shift, count", [(PERIOD / 8, 2), (1000 * PERIOD, 1)])
def test_retimer_counts_a_wrong_or_missing_edge(capsys, shift, count):
    runs, results = retimer_results("ff", fb_shift={"offsets_1000": {6: shift}})
    assert retimer_report(runs, results) == {}
    assert printed_figures(capsys)["wrong_edges"] == str(count)


def test_retimer_frequency_without_a_tap_fails(capsys):
    words = [(modulus, offset - 1 if offset % 8 == 7 else offset) for modulus, offset in divider.offsets_program(4)]
    runs, results = retimer_results("ss", words={"offsets_500": words})
    assert retimer_report(runs, results) == {}
    output = capsys.readouterr()
    assert "500 MHz" in output.err and "misses a tap or a count" in output.err
    assert "coverage: 1000 MHz" not in output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert printed["wrong_edges"] == "1" and printed["coverage_missing"] == "1"
    assert "skew_ps" in printed


def test_retimer_bench_with_a_run_lost_fails(capsys):
    runs, results = retimer_results("ff")
    del results["dr11_1000"]
    failures = retimer_report(runs, results)
    assert "dr11_1000: not judged" in failures["coverage"]
    assert "no DR11 run judged" in failures["coverage"]
    assert "wrong_edges" not in printed_figures(capsys)


def test_retimer_counts_a_run_whose_every_edge_is_a_period_late(capsys):
    late = {j: PERIOD for j in range(1, 10)}
    runs, results = retimer_results("ff", fb_shift={"dr11_1000": late})
    assert retimer_report(runs, results) == {}
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert printed["wrong_edges"] == str(len(results["dr11_1000"]["cycles"]))
    assert "dr11_1000: latency wrong after divider edge 3" in output.err
