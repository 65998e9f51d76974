import re
import subprocess

import numpy
import pytest

from ostium import model, transient
from ostium.transient import SimulationError


def raw_file(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = numpy.array(rows, dtype=numpy.float64).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


# CLOCK CONTINUATION
def test_clock_from_start_rises_after_one_microsecond():
    assert transient.clock(0.0) == {"clkfrom": 0, "clkto": "{vddd}", "clkdelay": "1e-06"}


def test_clock_in_high_phase_starts_high_and_falls_on_time():
    settings = transient.clock(4e-6 * 7 + 2e-6)
    assert settings["clkfrom"] == "{vddd}" and settings["clkto"] == 0
    assert float(settings["clkdelay"]) == pytest.approx(1e-6)


def test_clock_in_low_phase_waits_for_next_rise():
    settings = transient.clock(4e-6 * 3 + 3.5e-6)
    assert settings["clkfrom"] == 0
    assert float(settings["clkdelay"]) == pytest.approx(1.5e-6)


def test_edges_are_not_restart_points():
    times = numpy.array([0.5e-6, 1.002e-6, 1.2e-6, 3.001e-6, 3.5e-6]) + 8e-6
    assert list(transient.clear_of_edges(times)) == [True, False, True, False, True]


# SAVED STATE
def test_initial_conditions_skip_internal_nodes_and_currents():
    names = ["time", "v(xdut.out)", "v(n.xdut.xm.nsg13_hv_nmos#gi)", "i(vdda)", "v(d)"]
    text = transient.initial_conditions(names, [1e-6, 1.25, 0.7, -6e-6, 1.2])
    assert text == ".ic v(xdut.out)=1.25 v(d)=1.2"


def test_raw_file_is_read_by_name(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(d)"], [[0.0, 0.0], [1e-6, 1.2], [2e-6, 0.1]])
    names, values = transient.read_raw(path)
    assert names == ["time", "v(d)"]
    assert values[:, 1].tolist() == [0.0, 1.2, 0.1]


def test_stopped_raw_file_keeps_whole_points(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(d)"], [[0.0, 0.0], [1e-6, 1.2]])
    path.write_bytes(path.read_bytes()[:-8])
    _, values = transient.read_raw(path)
    assert values.shape == (1, 2)


def test_text_file_is_no_raw_file(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("time v(d)\n0 0\n")
    with pytest.raises(SimulationError):
        transient.read_raw(path)


# DECISION TIMING
def decision_record(change_times, cycles=8, vddd=1.2, edge=2e-9):
    """D with a 2 ns ramp at each time given, starting low, sampled every 10 ns and at the ramps."""
    times = set(numpy.arange(0, cycles * 4e-6, 10e-9).round(12))
    for change in change_times:
        times |= {round(change, 12), round(change + edge, 12)}
    times = numpy.array(sorted(times))
    d = numpy.zeros_like(times)
    for index, change in enumerate(change_times):
        level = vddd * ((index + 1) % 2)
        previous = vddd - level
        d = numpy.where(times >= change + edge, level, numpy.where(times > change, previous + (level - previous) * (times - change) / edge, d))
    return times, d


def test_changes_after_rising_edges_pass():
    times, d = decision_record([1e-6 + 4e-6 + 3e-9, 1e-6 + 3 * 4e-6 + 40e-9, 1e-6 + 6 * 4e-6 + 5e-9])
    assert len(transient.decision_changes(times, d, 1.2)) == 3
    assert len(transient.stray_changes(times, d, 1.2)) == 0


def test_change_at_falling_edge_is_stray():
    falling = 1e-6 + 2e-6 + 2 * 4e-6 + 3e-9
    times, d = decision_record([1e-6 + 4e-6 + 3e-9, falling])
    stray = transient.stray_changes(times, d, 1.2)
    assert len(stray) == 1
    assert stray[0] == pytest.approx(falling + 1e-9, abs=1e-12)


def test_change_in_mid_cycle_is_stray():
    times, d = decision_record([1e-6 + 4e-6 + 3e-9, 1e-6 + 3 * 4e-6 + 700e-9, 1e-6 + 5 * 4e-6 + 3e-9])
    assert len(transient.stray_changes(times, d, 1.2)) == 1


def test_change_just_past_the_decision_delay_is_stray():
    times, d = decision_record([1e-6 + 4e-6 + 120e-9])
    assert len(transient.stray_changes(times, d, 1.2)) == 1


def test_crossing_is_interpolated_at_half_supply():
    times = numpy.array([0.0, 1e-9, 3e-9, 4e-9])
    d = numpy.array([0.0, 0.0, 1.2, 1.2])
    assert transient.decision_changes(times, d, 1.2)[0] == pytest.approx(2e-9)


# CHARGE BALANCE
def flat(cycles, value=1.5):
    return numpy.full(cycles + 1, value)


def test_balance_adds_back_the_charge_left_on_cint():
    found = transient.reconstruct.Window(start=2, cycles=4, sum_d=2)
    out = flat(8)
    out[6] = 1.5 - 0.1
    current, _ = transient.balance_current(found, (flat(8), out, flat(8), flat(8)), 2.5e-12, 2e-12)
    assert current == pytest.approx(125e-9 * 2 / 4 + 2.5e-12 * 0.1 / 16e-6)


def test_balance_adds_back_the_charge_left_on_the_electrode():
    found = transient.reconstruct.Window(start=0, cycles=4, sum_d=-4)
    we = flat(4)
    we[4] = 1.5 + 1e-6
    current, _ = transient.balance_current(found, (flat(4), flat(4), we, flat(4)), 2.5e-12, 2e-12)
    assert current == pytest.approx(-125e-9 + 5e-9 * 1e-6 / 16e-6)


def test_balance_adds_back_the_charge_on_the_summing_node():
    # SUM and OUT rise together by 1 mV, so Cint keeps its charge and only the SUM node takes one.
    found = transient.reconstruct.Window(start=0, cycles=4, sum_d=0)
    summing, out = flat(4), flat(4)
    summing[4] += 1e-3
    out[4] += 1e-3
    current, _ = transient.balance_current(found, (flat(4), out, flat(4), summing), 2.5e-12, 2e-12)
    assert current == pytest.approx(2e-12 * 1e-3 / 16e-6)


def test_corner_cint_recovers_a_current_that_the_nominal_value_misses():
    # ss_cold: Cint 2.752 pF, and the integrator 0.2 V further on at the window's close.
    cycles = 256
    found = transient.reconstruct.Window(start=0, cycles=cycles, sum_d=0)
    span = cycles * transient.CLOCK_PERIOD
    out = flat(cycles)
    out[cycles] -= 0.2
    true = 2.752e-12 * 0.2 / span
    samples = (flat(cycles), out, flat(cycles), flat(cycles))
    measured, bound = transient.balance_current(found, samples, 2.752e-12, 2.31e-12)
    nominal, _ = transient.balance_current(found, samples, 2.5e-12, 2.31e-12)
    assert abs(measured - true) < 0.005e-9
    assert abs(nominal - true) > 0.005e-9
    assert 0 < bound < 0.012e-9


def test_balance_bound_follows_the_charge_on_cint_in_either_direction():
    found = transient.reconstruct.Window(start=0, cycles=4, sum_d=0)
    rising, falling = flat(4), flat(4)
    rising[4] += 0.3
    falling[4] -= 0.1
    _, high = transient.balance_current(found, (flat(4), rising, flat(4), flat(4)), 2.5e-12, 2e-12)
    _, low = transient.balance_current(found, (flat(4), falling, flat(4), flat(4)), 2.5e-12, 2e-12)
    assert high == pytest.approx(3 * low)


# STEPPED INPUT
def test_constant_input_uses_the_deck_parameter():
    assert transient.input_source({"iin": "80n"}, 0.0) == "iin ce we dc {iin}"


def test_stepped_input_continues_from_the_piece_start():
    steps = [(0.0, 50e-9), (100e-6, 50e-9), (100.1e-6, 150e-9), (900e-6, 150e-9), (900.1e-6, 50e-9)]
    line = transient.input_source({}, 400e-6, steps)
    words = line.removeprefix("iin ce we pwl(").removesuffix(")").split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    assert points[0] == (0.0, pytest.approx(150e-9))
    assert points[1] == (pytest.approx(500e-6), pytest.approx(150e-9))
    assert points[2] == (pytest.approx(500.1e-6), pytest.approx(50e-9))
    assert len(points) == 3


def test_stepped_input_between_points_is_interpolated():
    line = transient.input_source({}, 50e-9, [(0.0, 0.0), (100e-9, 100e-9)])
    assert line == "iin ce we pwl(0 5e-08 5e-08 1e-07)"


def test_stepped_input_out_of_order_fails():
    with pytest.raises(SimulationError):
        transient.input_source({}, 0.0, [(0.0, 0.0), (1e-6, 1e-9), (1e-6, 2e-9)])


# EQUILIBRIUM
def fake_equilibrium(log_text):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, 0)
    return run


@pytest.fixture
def spice_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_equilibrium_deck_closes_the_loop_on_the_instance(spice_environment):
    deck = transient.equilibrium_deck({"iin": "0", "vint": "1.5", "tclk": "4u"})
    assert "rfeedback feedback xdut.xchannel.sum 1k" in deck and "vfeedback xdut.out feedback 0" in deck
    assert "xcopy" not in deck and "loop_start" not in deck and "loop_latches" in deck
    assert "gmin=1e-15" in deck


def test_equilibrium_is_read_from_its_log(tmp_path, monkeypatch, spice_environment):
    monkeypatch.setattr(transient.subprocess, "run", fake_equilibrium("sum_start = 1.50213\nfeedback_na = 0.0004\n"))
    assert transient.find_equilibrium(tmp_path, {"iin": "0", "vint": "1.5"}) == pytest.approx(1.50213)


def test_equilibrium_with_current_left_in_the_ota_fails(tmp_path, monkeypatch, spice_environment):
    monkeypatch.setattr(transient.subprocess, "run", fake_equilibrium("sum_start = 1.4989\nfeedback_na = -45.1\n"))
    with pytest.raises(SimulationError, match="no equilibrium"):
        transient.find_equilibrium(tmp_path, {"iin": "80n", "vint": "1.5"})


def test_equilibrium_stopped_after_its_first_solution_is_read(tmp_path, monkeypatch, spice_environment):
    text = "sum_start = 1.49998\nfeedback_na = 0.0004\ndoAnalyses: TRAN:  Timestep too small; time = 2.7e-13\n"
    monkeypatch.setattr(transient.subprocess, "run", fake_equilibrium(text))
    assert transient.find_equilibrium(tmp_path, {"iin": "-80n", "vint": "1.5"}) == pytest.approx(1.49998)


def test_equilibrium_without_a_figure_fails(tmp_path, monkeypatch, spice_environment):
    monkeypatch.setattr(transient.subprocess, "run", fake_equilibrium("Error: incomplete or empty netlist\n"))
    with pytest.raises(SimulationError):
        transient.find_equilibrium(tmp_path, {"iin": "0", "vint": "1.5"})


def test_equilibrium_with_an_ignored_initial_condition_fails(tmp_path, monkeypatch, spice_environment):
    text = "Warning : IC on non-existent node - xdut.xchannel.xff_net5, ignored\nsum_start = 1.5\nfeedback_na = 0\n"
    monkeypatch.setattr(transient.subprocess, "run", fake_equilibrium(text))
    with pytest.raises(SimulationError):
        transient.find_equilibrium(tmp_path, {"iin": "0", "vint": "1.5"})


# LATCH FLIP RERUN
class FakeNgspice:
    """Writes a piece's raw file as ngspice would: D low throughout, except that a run with the
    first attempt's options flips D high at absolute time `flip`, mid-cycle, `flips` times."""

    def __init__(self, flip, flips=1):
        self.flip = flip
        self.flips = flips
        self.calls = []
        self.start = 0.0
        self.log = ""

    def __call__(self, command, cwd, stdout, stderr):
        deck = (cwd / command[-1]).read_text()
        if deck.startswith("* ostium loop equilibrium"):
            stdout.write("sum_start = 1.5\nfeedback_na = 0\n")
            return subprocess.CompletedProcess(command, 0)
        duration = re.search(r"^tran 4u (\S+) 0 \S+$", deck, re.M)[1]
        options = re.search(r"^\.option (.+)$", deck, re.M)[1]
        times = numpy.linspace(0.0, float(duration), 2001)
        absolute = times + self.start
        flipping = options == transient.ATTEMPTS[0]["options"] and self.flips > 0 and absolute[0] < self.flip < absolute[-1]
        d = numpy.where(flipping & (absolute > self.flip), 1.2, 0.0)
        self.flips -= flipping
        rows = numpy.column_stack([times, d, numpy.full_like(times, -5e-6), numpy.full_like(times, 1.5),
                                   numpy.full_like(times, 1.4), numpy.full_like(times, 1.5), numpy.full_like(times, 1.5)])
        raw_file(cwd / "piece.raw", ["time", "v(d)", "i(vdda)", "v(vint)", "v(xdut.out)", "v(we)", "v(xdut.xchannel.sum)"], rows.tolist())
        self.calls.append((self.start, float(duration), options))
        stdout.write(self.log)
        return subprocess.CompletedProcess(command, 0)


def test_flipped_stretch_is_run_again_with_a_tighter_attempt(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    fake = FakeNgspice(flip=13.5e-6)
    monkeypatch.setattr(transient.subprocess, "run", fake)
    original = transient.piece_deck

    def deck(first, state, start, stop, attempt, parameters, steps=None):
        fake.start = start
        return original(first, state, start, stop, attempt, parameters, steps)

    monkeypatch.setattr(transient, "piece_deck", deck)
    times, traces, restarts, reruns, work = transient.simulate(tmp_path, 8, {"iin": 0, "vint": "1.5"}, 1.2, piece_cycles=8)
    assert reruns == 1 and restarts == 0
    levels = [[attempt["options"] for attempt in transient.ATTEMPTS].index(call[2]) for call in fake.calls]
    assert levels == [0, 1, 0]
    assert fake.calls[1][0] < 13.49e-6 and fake.calls[1][0] > 13.0e-6
    assert fake.calls[1][0] + fake.calls[1][1] == pytest.approx(20e-6)
    assert times[-1] == pytest.approx(32e-6)
    assert len(transient.stray_changes(times, traces[:, 0], 1.2)) == 0


def test_flip_with_every_attempt_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    fake = FakeNgspice(flip=13.5e-6, flips=5)
    monkeypatch.setattr(transient.subprocess, "run", fake)
    monkeypatch.setattr(transient, "ATTEMPTS", [transient.ATTEMPTS[0]])
    with pytest.raises(SimulationError, match="flipped"):
        transient.simulate(tmp_path, 8, {"iin": 0, "vint": "1.5"}, 1.2, piece_cycles=8)


def test_piece_with_an_ignored_initial_condition_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    fake = FakeNgspice(flip=1.0)
    fake.log = "Warning : IC on non-existent node - xdut.xchannel.xswitch_pair_shifta, ignored\n"
    monkeypatch.setattr(transient.subprocess, "run", fake)
    with pytest.raises(SimulationError, match="lacks"):
        transient.simulate(tmp_path, 8, {"iin": 0, "vint": "1.5"}, 1.2, piece_cycles=8)


def test_windows_closed_only_after_every_lead_in():
    period = transient.CLOCK_PERIOD
    bits = [1, 1, 0, 0] * 150
    times = numpy.arange(len(bits) * 40) * period / 40
    d = numpy.repeat(numpy.array(bits, dtype=float) * 1.2, 40)
    traces = d[:, None]
    assert transient.windows_closed(times, traces, 1.2, [64], 256)
    assert not transient.windows_closed(times, traces, 1.2, [64, 400], 256)


def test_windows_closed_waits_on_an_undecided_level():
    times = numpy.linspace(0, 400 * transient.CLOCK_PERIOD, 16001)
    traces = numpy.full((times.size, 1), 0.6)
    assert not transient.windows_closed(times, traces, 1.2, [64], 256)


# START STATE
def test_start_level_reads_d_before_the_first_edge():
    times = numpy.linspace(0, 2 * transient.CLOCK_PERIOD, 801)
    d = numpy.where(times < transient.CLOCK_RISE + 50e-9, 1.2, 0.0)
    assert transient.start_level(times, d) == pytest.approx(1.2)


def test_start_level_sees_a_latch_that_started_low():
    times = numpy.linspace(0, 2 * transient.CLOCK_PERIOD, 801)
    d = numpy.where(times < 0.3e-6, 1.2, 0.0)
    assert transient.start_level(times, d) < 0.6


def test_missing_node_pattern_matches_ngspice(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("missing node\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.ic v(xdut.xchannel.nothing)=0\n"
                    ".nodeset v(xdut.nowhere)=1\n.control\ntran 1n 10n\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert model.MISSING_NODE.search(text), text
    assert len(model.MISSING_NODE.findall(text)) == 2
