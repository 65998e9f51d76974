import dataclasses
import math
import subprocess

import numpy
import pytest

from ostium import model, reconstruct
from ostium.model import ModelError, Parameters

CASES = "tests/cases"
COUNT = 125e-9 / 256
IDEAL = Parameters.ideal()
NEAR_TYPICAL = dataclasses.replace(IDEAL, i_plus=125.5e-9, i_minus=124.5e-9, delta=0.105, offset=-1e-3, gain=10 ** (89 / 20),
                                   gm=40e-6, ota_offset=-0.5e-3, noise_density=1e-12, delay=380e-9)


def window_error(parameters, iin, cycles=256, expected=None):
    try:
        found = reconstruct.window(model.decisions(parameters, iin, 1000).tolist(), 64, cycles)
    except reconstruct.RecordError:
        return math.inf
    return abs(found.current() - (iin if expected is None else expected))


# KNOWN COUNTS
# With ideal parameters these inputs repeat a pattern with one rising edge a period, so a window
# spans whole periods and its count is exact.
@pytest.mark.parametrize("iin", [75e-9, -75e-9, 0.0, 100e-9])
def test_ideal_loop_gives_exact_count(iin):
    assert window_error(IDEAL, iin) == pytest.approx(0, abs=1e-15)


# Any other input is off by at most the charge of one integrator step, (Iref + |iin|) over one
# cycle, spread over the window. The window opens and closes just past the same trip point, and the
# step sets how far past.
@pytest.mark.parametrize("iin", [-99e-9, -37.3e-9, -5e-9, 1e-9, 5e-9, 55e-9, 62.5e-9, 88.8e-9])
def test_window_within_one_step(iin):
    step = (125e-9 + abs(iin)) / 256
    offset = (NEAR_TYPICAL.i_plus - NEAR_TYPICAL.i_minus) / 2
    assert window_error(IDEAL, iin) <= step
    assert window_error(NEAR_TYPICAL, iin - offset, expected=iin) <= step


def test_conversion_gain_and_offset_follow_the_sources():
    applied = numpy.array([-80e-9, 0.0, 80e-9])
    slope, intercept, _ = model.line(applied, model.rebuilt(NEAR_TYPICAL, applied, 2))
    assert slope == pytest.approx(1, abs=2e-3)
    assert intercept == pytest.approx((NEAR_TYPICAL.i_plus - NEAR_TYPICAL.i_minus) / 2, abs=0.1e-9)


def test_noise_is_seeded():
    first = model.decisions(NEAR_TYPICAL, 10e-9, 500, seed=3)
    assert numpy.array_equal(first, model.decisions(NEAR_TYPICAL, 10e-9, 500, seed=3))
    assert not numpy.array_equal(first, model.decisions(NEAR_TYPICAL, 10e-9, 500, seed=4))


def test_inputs_run_side_by_side():
    quiet = dataclasses.replace(NEAR_TYPICAL, noise_density=0)
    both = model.decisions(quiet, numpy.array([-50e-9, 20e-9]), 300)
    assert both.shape == (2, 300)
    assert numpy.array_equal(both[1], model.decisions(quiet, 20e-9, 300))


# MUST FAIL
def test_swapped_reference_sign_fails(monkeypatch):
    steered = model.steered
    monkeypatch.setattr(model, "steered", lambda d, parameters: -steered(d, parameters))
    assert window_error(IDEAL, 75e-9) > 10 * COUNT


def test_swapped_comparator_sign_fails(monkeypatch):
    decide = model.decide
    monkeypatch.setattr(model, "decide", lambda u, previous, parameters: ~decide(u, previous, parameters))
    assert window_error(IDEAL, 75e-9) > 10 * COUNT


# PULSE CHARGE
# Over a window that opens and closes just past the same trip point, the charge balance gives the
# applied current plus the charge of the window's pulses over its length, within one integrator step.
# Every period of D holds one high and one low pulse.
def charge_shift(parameters, iin, cycles=4000):
    bits = model.decisions(parameters, iin, cycles + 200).tolist()
    found = reconstruct.window(bits, 64, cycles)
    inside = bits[found.start:found.start + found.cycles]
    periods = len(reconstruct.rising_edges(inside, 0)) + 1
    return found.current() - iin, periods / (found.cycles * model.CLOCK_PERIOD), inside


@pytest.mark.parametrize("iin", [-75e-9, 0.0, 30e-9, 75e-9])
def test_pulse_charge_shifts_the_current(iin):
    charge = 50e-15
    shift, rate, _ = charge_shift(dataclasses.replace(IDEAL, sink_charge=(charge,) * 4, source_charge=(charge,) * 4), iin)
    assert shift == pytest.approx(charge * rate, abs=(125e-9 + abs(iin)) / 4000)
    assert charge * rate > 1e-9


def test_charge_out_of_sum_lowers_the_current():
    charge = -50e-15
    shift, rate, _ = charge_shift(dataclasses.replace(IDEAL, sink_charge=(charge,) * 4, source_charge=(charge,) * 4), 10e-9)
    assert shift == pytest.approx(charge * rate, abs=0.05e-9)


# At +75 nA every low pulse lasts one cycle and every high one four or five, so each period carries
# the one-cycle source pulse's charge; at -75 nA the same holds for the one-cycle sink pulse.
@pytest.mark.parametrize("iin, short, sink, source", [
    (75e-9, 0, (10e-15,) * 4, (40e-15, 10e-15, 10e-15, 10e-15)),
    (-75e-9, 1, (40e-15, 10e-15, 10e-15, 10e-15), (10e-15,) * 4),
])
def test_one_cycle_pulses_carry_their_own_charge(iin, short, sink, source):
    shift, rate, inside = charge_shift(dataclasses.replace(IDEAL, sink_charge=sink, source_charge=source), iin)
    runs = [len(run) for run in "".join(map(str, inside)).split(str(1 - short)) if run]
    assert set(runs) == {1}
    assert shift == pytest.approx(40e-15 * rate, abs=0.05e-9)


# The long sink and source pulses differ, so that an edge which took the other level's charge,
# or the other level's long pulse, would show.
def test_edge_charges_give_back_the_bench_pulse():
    parameters = dataclasses.replace(IDEAL, sink_charge=(-0.18e-15, -0.16e-15, -0.14e-15, -0.12e-15),
                                     source_charge=(-0.11e-15, -0.14e-15, -0.15e-15, -0.19e-15))
    half_difference = (-0.19e-15 + 0.12e-15) / 2
    for cycles, sink, source in zip(model.PULSE_CYCLES, parameters.sink_charge, parameters.source_charge):
        assert (model.edge_charge(parameters, False, 100) + model.edge_charge(parameters, True, cycles)
                == pytest.approx(sink + half_difference, abs=1e-21))
        assert (model.edge_charge(parameters, True, 100) + model.edge_charge(parameters, False, cycles)
                == pytest.approx(source - half_difference, abs=1e-21))
    assert model.edge_charge(parameters, True, 3) == pytest.approx((-0.16e-15 * 2 - 0.14e-15) / 3 + 0.06e-15, abs=1e-21)
    assert model.edge_charge(parameters, False, 3) == pytest.approx((-0.14e-15 * 2 - 0.15e-15) / 3 + 0.095e-15, abs=1e-21)
    assert model.edge_charge(parameters, True, 100) + model.edge_charge(parameters, False, 100) == pytest.approx(-0.155e-15, abs=1e-21)


def test_swapped_pulse_charge_sign_fails(monkeypatch):
    edge_charge = model.edge_charge
    monkeypatch.setattr(model, "edge_charge", lambda *arguments: -edge_charge(*arguments))
    charge = 50e-15
    shift, rate, _ = charge_shift(dataclasses.replace(IDEAL, sink_charge=(charge,) * 4, source_charge=(charge,) * 4), 0.0)
    assert abs(shift - charge * rate) > 1e-9


# OVER-RANGE
@pytest.mark.parametrize("iin", [-300e-9, -130e-9, -126e-9, 126e-9, 130e-9, 300e-9])
def test_over_range_has_sign_and_no_window(iin):
    for parameters in (IDEAL, NEAR_TYPICAL):
        found = model.over_range(parameters, iin)
        assert len(found) == 2
        assert all(isinstance(item, reconstruct.OverRange) and item.high == (iin > 0) for item in found)


def test_full_scale_is_not_over_range():
    assert model.over_range_faults(IDEAL) == []
    assert model.rebuilt(NEAR_TYPICAL, [-100e-9, 100e-9], 1) == pytest.approx([-100e-9, 100e-9], abs=1e-9)


# BENCH LOGS
def test_figures_read():
    figures = model.read_figures(open(f"{CASES}/model_iref.log").read(), ("iplus_na", "iminus_na"))
    assert figures == {"iplus_na": 125.034, "iminus_na": 125.04644876}


@pytest.mark.parametrize("log, names", [
    ("model_iref_truncated.log", ("iplus_na", "iminus_na")),
    ("model_cmp_garbled.log", ("delta_mv", "offset_mv", "delay_ns")),
    ("model_ota_nan.log", ("offset_mv", "gain_db", "gm_us")),
])
def test_bad_log_is_an_error(log, names):
    with pytest.raises(ModelError):
        model.read_figures(open(f"{CASES}/{log}").read(), names)


def test_pulse_figures_read():
    figures = model.read_figures(open(f"{CASES}/model_pulse.log").read(), model.BENCHES["pulse"][1])
    assert figures["charge_err_fc_sink_1"] == -0.175 and figures["charge_err_fc_source_8"] == -0.157
    assert len(figures) == 8


@pytest.mark.parametrize("log", ["model_pulse_missing.log", "model_pulse_garbled.log"])
def test_bad_pulse_log_is_an_error(log):
    with pytest.raises(ModelError):
        model.read_figures(open(f"{CASES}/{log}").read(), model.BENCHES["pulse"][1])


def test_figure_printed_twice_is_an_error():
    with pytest.raises(ModelError):
        model.read_figures("gm_us = 39.5\ngm_us = 40.1\n", ("gm_us",))


@pytest.mark.parametrize("warning", ["", "Warning: IC on non-existent node xff.net5 ignored\n"])
def test_bench_with_a_missing_node_fails(monkeypatch, tmp_path, warning):
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
    (tmp_path / "cells.spice").write_text(".subckt riso we sum vss\n.ends\n")
    log = warning + "".join(f"{name} = 1\n" for name in model.BENCHES["passives"][1])

    def ngspice(command, cwd, stdout, stderr):
        stdout.write(log)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(model.subprocess, "run", ngspice)
    arguments = tmp_path / "passives", "passives", tmp_path / "header.spice", tmp_path / "cells.spice"
    if warning:
        with pytest.raises(ModelError):
            model.run_bench(*arguments)
    else:
        assert model.run_bench(*arguments)["out_low_v"] == 1


def test_measure_needs_the_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        model.measure(tmp_path)


def test_adapted_deck(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks/top.spice").write_text(".subckt top a b\n.ends\n")
    deck = tmp_path / "benches/bench.sp"
    deck.write_text("title\n.lib cornerMOShv.lib mos_tt\n.include ../blocks/amp.spice\n.include ../blocks/top.spice\n"
                    ".include sg13g2_stdcell.spice\n.param vdd=3.3\nv1 a 0 {vdd}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.param vdd=3.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt amp a b\n.ends\n")
    lines = model.adapted_deck(deck, header, netlist).strip().split("\n")
    assert lines[:3] == ["title", f'.include "{header}"', f'.include "{netlist}"']
    assert f'.include "{tmp_path / "blocks/top.spice"}"' in lines
    assert not any("amp.spice" in line or "stdcell" in line or line.startswith(".lib") for line in lines)
    assert lines[-2:] == [".param vdd=3.0", ".end"]


def test_printed_parameters_read_back():
    parameters = model.Parameters(i_plus=125.5e-9, i_minus=124.5e-9, delta=0.11, offset=-1e-4, gain=2.8e4,
                                  gm=4e-5, r_iso=1.01e5, c_int=2.5e-12, c_sum=2.1e-12, c_out=6.6e-14,
                                  ota_offset=-2e-5, ota_even=-5.7e-10,
                                  noise_density=1.1e-12, delay=3.8e-7, sink_charge=(-1.8e-16, -1.6e-16, -1.4e-16, -1.3e-16),
                                  source_charge=(-1.1e-16, -1.4e-16, -1.5e-16, 4.1e-16), out_low=0.042, out_high=3.3,
                                  vint=1.1, steer_delay=1.1e-8)
    again = model.from_printed(model.printed(parameters))
    for name, value in parameters.__dict__.items():
        assert getattr(again, name) == pytest.approx(value, rel=1e-12, abs=0)


def test_passives_figures_read():
    figures = model.read_figures(open(f"{CASES}/model_passives.log").read(), model.BENCHES["passives"][1])
    assert figures["c_out_pf"] == 6.5833048765e-02 and figures["ota_even_na"] == -5.669494156e-01
    assert (figures["ramp_delay_fall_ns"], figures["ramp_delay_rise_ns"]) == (481.405, 498.5225)
    assert (figures["out_low_v"], figures["out_high_v"]) == (4.1758668016e-02, 3.2999999948)
    assert (figures["steer_delay_fall_ns"], figures["steer_delay_rise_ns"]) == (11.33591744, 10.947586635)


@pytest.mark.parametrize("log", ["model_passives_missing.log", "model_passives_garbled.log", "model_passives_no_swing.log"])
def test_bad_passives_log_is_an_error(log):
    with pytest.raises(ModelError):
        model.read_figures(open(f"{CASES}/{log}").read(), model.BENCHES["passives"][1])


def test_printed_figures_without_the_out_load_fail():
    figures = model.printed(NEAR_TYPICAL)
    del figures["c_out_pf"]
    with pytest.raises(KeyError):
        model.from_printed(figures)


# LOAD AT OUT
# With the electrode held and D held high, SUM settles where the OTA carries the ramp of Cint and
# OUT's load, so the sink splits between Cint and R_ISO and OUT ramps at
# i / (c_int + (c_int + c_out) / (gm r_iso)).
def ramp_rate(c_out):
    parameters = dataclasses.replace(IDEAL, gm=40e-6, c_out=c_out, delta=10.0, c_sensor=1.0)
    start = model.State(u=0.0, electrode=0.0, d=1)
    _, early = model.trajectory(parameters, 0.0, 10, start)
    _, late = model.trajectory(parameters, 0.0, 20, start)
    return (late[2, 0] - early[2, 0]) / (10 * model.CLOCK_PERIOD)


@pytest.mark.parametrize("c_out", [0.0, 0.5e-12])
def test_out_load_slows_the_ramp(c_out):
    assert ramp_rate(c_out) == pytest.approx(125e-9 / (2.5e-12 + (2.5e-12 + c_out) / 4), rel=1e-6)


def test_out_load_ratio():
    assert ramp_rate(0.5e-12) / ramp_rate(0.0) == pytest.approx(3.125 / 3.25, rel=1e-6)


# OTA EVEN TERM
def test_working_offset_scales_with_the_swing():
    parameters = dataclasses.replace(IDEAL, gm=40e-6, r_iso=1e12, i_plus=200e-9, i_minus=200e-9,
                                     ota_offset=-20e-6, ota_even=-0.5e-9)
    assert model.working_offset(parameters) == pytest.approx(-20e-6 - 4 * 0.5e-9 / 40e-6, rel=1e-6)
    assert model.working_offset(dataclasses.replace(parameters, ota_even=0.5e-9)) == pytest.approx(30e-6, rel=1e-6)


def test_even_term_moves_the_loop_as_an_offset():
    quiet = dataclasses.replace(NEAR_TYPICAL, noise_density=0, ota_even=-0.6e-9)
    shifted = dataclasses.replace(quiet, ota_even=0.0, ota_offset=model.working_offset(quiet))
    assert model.working_offset(quiet) < quiet.ota_offset - 10e-6
    _, first = model.trajectory(quiet, 0.0, 300)
    _, second = model.trajectory(shifted, 0.0, 300)
    assert first == pytest.approx(second, abs=1e-12)
    _, plain = model.trajectory(dataclasses.replace(quiet, ota_even=0.0), 0.0, 300)
    assert abs(plain[0, 0] - first[0, 0]) > 5e-6


# RAMP DELAY
def test_ramp_delay_is_the_mean_of_both_edges():
    assert model.ramp_delay(480e-9, 500e-9) == pytest.approx(490e-9, rel=1e-12)
    assert model.ramp_delay(500e-9, 300e-9) == pytest.approx(400e-9, rel=1e-12)


@pytest.mark.parametrize("fall, rise", [(-20e-9, 500e-9), (480e-9, 0.0), (480e-9, 2.5e-6), (math.nan, 480e-9)])
def test_ramp_delay_out_of_place_fails(fall, rise):
    with pytest.raises(ModelError):
        model.ramp_delay(fall, rise)


# STEERING DELAY
# The decision is taken the comparator's delay before the CLK edge, and the current switches the
# steering delay after it, so the old current runs for both.
def test_steering_delay_extends_the_old_current():
    parameters = dataclasses.replace(NEAR_TYPICAL, noise_density=0, delay=380e-9, steer_delay=11e-9)
    longer = dataclasses.replace(parameters, delay=391e-9, steer_delay=0.0)
    for iin in (-60e-9, 0.0, 45e-9):
        assert numpy.array_equal(model.decisions(parameters, iin, 600), model.decisions(longer, iin, 600))
    _, first = model.trajectory(parameters, 0.0, 300)
    _, second = model.trajectory(longer, 0.0, 300)
    assert first == pytest.approx(second, rel=1e-9, abs=1e-12)


def test_steering_delay_is_the_mean_of_both_edges():
    assert model.steering_delay(11.3e-9, 10.9e-9) == pytest.approx(11.1e-9, rel=1e-12)


@pytest.mark.parametrize("fall, rise", [(0.0, 11e-9), (11e-9, -1e-9), (11e-9, 1.5e-6), (math.nan, 11e-9)])
def test_steering_delay_out_of_place_fails(fall, rise):
    with pytest.raises(ModelError):
        model.steering_delay(fall, rise)


# SPREAD
def test_spread_leaves_out_the_pulse_bench(monkeypatch, tmp_path):
    run = []
    passives = model.read_figures(open(f"{CASES}/model_passives.log").read(), model.BENCHES["passives"][1])
    capacitances = model.read_figures(open(f"{CASES}/model_capacitances.log").read(), model.BENCHES["capacitances"][1])
    canned = {"iref": {"iplus_na": 125.0, "iminus_na": 125.0}, "trip": {"delta_mv": 109.4, "offset_mv": -0.09},
              "ota": {"offset_mv": -0.02, "gain_db": 89.0, "gm_us": 39.5}, "passives": passives,
              "capacitances": capacitances, "noise": {}, "pulse": {name: 0.5 for name in model.BENCHES["pulse"][1]}}
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model, "run_bench", lambda folder, name, header, netlist: run.append(name) or canned[name])
    monkeypatch.setattr(model, "window_noise", lambda folder: 8e-12)
    spread = model.measure(tmp_path, pulse_charge=False)
    assert "pulse" not in run and spread.sink_charge == (0.0,) * 4 and spread.source_charge == (0.0,) * 4
    full = model.measure(tmp_path)
    assert run.count("pulse") == 1 and full.sink_charge == (0.5e-15,) * 4
    assert full.c_out == pytest.approx(65.833048765e-15) and full.delay == spread.delay
    assert full.steer_delay == pytest.approx((11.33591744e-9 + 10.947586635e-9) / 2)
    assert (full.c_int, full.c_sum) == (pytest.approx(2.5029790412e-12), pytest.approx(2.1315081183e-12))
    assert (full.out_low, full.out_high, full.vint) == (4.1758668016e-02, 3.2999999948, 1.5)


# TOGGLES
def test_toggles_in_a_window():
    bits = [0] * 64 + [int(bit) for bit in "11110" * 60]
    assert model.toggles(bits, reconstruct.window(bits, 64, 256)) == 103
    assert model.toggles(bits, reconstruct.Window(65, 6, 0)) == 2


@pytest.mark.parametrize("window", [reconstruct.Window(10, 0, 0), reconstruct.Window(10, 1, 0), reconstruct.Window(90, 20, 0)])
def test_empty_or_short_window_fails(window):
    with pytest.raises(ModelError):
        model.toggles([0, 1] * 50, window)


# OVERLOAD BEYOND THE REFERENCES
# Once R_ISO carries Iref, WE takes the rest of the input on the sensor, and SUM's own capacitance
# takes its small share as it follows WE.
CLIPPED = dataclasses.replace(IDEAL, gm=40e-6, gain=10 ** (89 / 20), delay=380e-9, out_low=0.08, out_high=3.3)


def expected_drift(parameters, level):
    iref = parameters.i_minus if level > 0 else parameters.i_plus
    return math.copysign(abs(level) - iref, level) / parameters.c_sensor


@pytest.mark.parametrize("level", [300e-9, -300e-9])
def test_held_out_lets_the_electrode_drift(level):
    result = model.overload_long(CLIPPED, level)
    assert result.drift == pytest.approx(expected_drift(CLIPPED, level), rel=0.01)
    assert result.expected == expected_drift(CLIPPED, level)
    assert result.held_cycles > 800
    assert result.we_from_vint > 0.13
    assert (result.sum_high if level > 0 else -result.sum_low) == pytest.approx(result.we_from_vint - 12.5e-3, abs=2e-3)
    assert 0 < result.first_change < model.RECOVERY_CYCLES


def test_conversions_after_the_first_change_settle():
    result = model.overload_long(CLIPPED, 300e-9)
    waits = [wait for wait, _ in result.conversions]
    errors = [abs(found.current() - 50e-9) for _, found in result.conversions]
    starts = [found.start for _, found in result.conversions]
    assert waits == list(model.SETTLING_WAITS)
    assert all(found.cycles >= model.CONVERSION for _, found in result.conversions)
    assert starts == sorted(starts) and starts[0] >= result.first_change + 1065  # the return is at cycle 1065
    # the electrode's left charge moves the conversion at once, and not after five time constants
    assert errors[0] > 0.5e-9
    assert errors[-1] < 0.12e-9


def test_unequal_references_set_the_drift():
    parameters = dataclasses.replace(CLIPPED, i_plus=120e-9, i_minus=130e-9)
    assert model.overload_long(parameters, 300e-9).drift == pytest.approx(170e-9 / 5e-9, rel=0.01)
    assert model.overload_long(parameters, -300e-9).drift == pytest.approx(-180e-9 / 5e-9, rel=0.01)


def test_unbounded_out_holds_the_electrode():
    cycles = 1000
    currents = model.cycle_currents([(0.0, 300e-9)], cycles, 0.0)
    record = model.run(IDEAL, currents[None, :], model.settled(IDEAL, 50e-9), keep=True)
    assert not record.sides.any()
    assert abs(model.drift_rate(record, numpy.arange(cycles - 200, cycles))) < 0.01 * expected_drift(IDEAL, 300e-9)
    with pytest.raises(ModelError):
        model.overload_long(IDEAL, 300e-9)


def held_run(cycles=400):
    return model.run(CLIPPED, numpy.full((1, cycles), 300e-9), model.settled(CLIPPED, 0.0), keep=True)


def test_out_stays_at_its_limit():
    record = held_run()
    held = record.sides[:, :, 0] != 0
    assert held[-100:].all() and (record.sides[held, 0] == -1).all()
    assert record.states[:, :, 2, 0][held] == pytest.approx(0.08 - 1.5, abs=1e-15)
    assert record.states[:, :, 2, 0].min() == pytest.approx(0.08 - 1.5, abs=1e-15)
    assert (record.bits[0, -200:] == 1).all()


def test_swapped_push_sign_shows(monkeypatch):
    push = model.Loop.push
    monkeypatch.setattr(model.Loop, "push", lambda self, x, w: -push(self, x, w))
    record = held_run()
    assert record.states[:, :, 2, 0].min() < 0.08 - 1.5 - 0.05
    assert model.drift_rate(record, numpy.arange(300, 400)) < 0.9 * expected_drift(CLIPPED, 300e-9)


def test_swapped_limits_fail(monkeypatch):
    limits = model.limits
    monkeypatch.setattr(model, "limits", lambda parameters: tuple(reversed(limits(parameters))))
    with pytest.raises(ModelError):
        model.overload_long(CLIPPED, 300e-9)


def test_ramp_is_averaged_within_its_cycle():
    points = [(0.0, 50e-9), (65.5e-6, 50e-9), (66.5e-6, 300e-9), (100e-6, 300e-9)]
    currents = model.cycle_currents(points, 30, 0.0)
    assert currents[15] == pytest.approx(50e-9) and currents[17] == pytest.approx(300e-9)
    assert currents[16] == pytest.approx((1.5 * 50e-9 + 175e-9 + 1.5 * 300e-9) / 4)
    assert model.cycle_currents(points, 30, 1e-6)[16] == pytest.approx((0.5 * 50e-9 + 175e-9 + 2.5 * 300e-9) / 4)


def test_constant_currents_repeat_the_trajectory():
    quiet = dataclasses.replace(NEAR_TYPICAL, noise_density=0)
    bits, last = model.trajectory(quiet, 30e-9, 400)
    record = model.run(quiet, numpy.full((1, 400), 30e-9))
    assert numpy.array_equal(bits, record.bits) and numpy.array_equal(last, record.last)


def test_over_range_swing_follows_the_electrode():
    low, high, electrode = model.over_range_swing(CLIPPED, 200e-9)
    assert electrode == pytest.approx(high + 12.5e-3, abs=1e-3)
    assert high > 0.2 and low > -0.01
    low, high, electrode = model.over_range_swing(CLIPPED, -200e-9)
    assert electrode == pytest.approx(low - 12.5e-3, abs=1e-3) and low < -0.2


def test_over_range_margin(monkeypatch, capsys):
    monkeypatch.setattr(model, "over_range_swing", lambda parameters, level: (-0.25, 0.01, -0.26))
    model.report_over_range(dataclasses.replace(CLIPPED, vint=1.1), -200e-9, 3.0)
    figures = model.read_figures(capsys.readouterr().out, ("sum_low_v", "sum_high_v", "junction_margin_v"))
    assert figures == {"sum_low_v": 0.85, "sum_high_v": 1.11, "junction_margin_v": 1.35}
    monkeypatch.setattr(model, "over_range_swing", lambda parameters, level: (-0.01, 0.25, 0.26))
    model.report_over_range(dataclasses.replace(CLIPPED, vint=3.0), 200e-9, 3.0)
    assert model.read_figures(capsys.readouterr().out, ("junction_margin_v",))["junction_margin_v"] == 0.25


def test_overload_cases_need_the_input(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IIN", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert model.main(["--overload-long"]) == 1
    assert model.main(["--over-range"]) == 1
