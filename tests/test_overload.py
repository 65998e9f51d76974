from pathlib import Path

import math

import numpy
import pytest

from ostium import overload, reconstruct, transient
from ostium.overload import OverloadError

CASES = Path(__file__).parent / "cases"
PERIOD = transient.CLOCK_PERIOD
VDDD = 1.2
VINT = 1.5
RETURN = overload.RETURN_CYCLE
HELD_FROM = 70  # D holds the overload's level from this cycle on
OPENING = 277  # first rising edge after the return


def bits_of(sign, chatter=(), recovers=True, cycles=600):
    """D of a known overload: the base pattern (7 of 10 cycles high at +50 nA), three cycles of the
    other level after the step, the held level up to the return and seven cycles beyond, and a
    window pattern of 3 in 4 cycles high (+62.5 nA) from the rising edge at OPENING. The negative
    record mirrors the levels and opens on its first rising edge."""
    level = 1 if sign > 0 else 0
    base = [1] * 7 + [0] * 3 if sign > 0 else [1] * 3 + [0] * 7
    pattern = [1, 1, 1, 0] if sign > 0 else [1, 0, 0, 0]
    bits = [base[cycle % 10] for cycle in range(overload.STEP_CYCLE + 1)]
    bits += [level] + [1 - level] * 3
    if recovers:
        bits += [level] * (RETURN + 8 - len(bits))
        bits += [0] * (OPENING - len(bits))
        bits += [pattern[cycle % 4] for cycle in range(cycles - OPENING)]
    else:
        bits += [level] * (cycles - len(bits))
    for cycle in chatter:
        bits[cycle] = 1 - bits[cycle]
    return bits


def record(sign, **options):
    """One sample a cycle: D, OUT ramping 70 mV a cycle to a rail 1.3 V from VINT and back, and WE
    5 mV off VINT at the base, 15 mV at the step, 4 mV more by the return and decaying after it."""
    bits = bits_of(sign, **options)
    cycles = numpy.arange(len(bits))
    out = numpy.where(numpy.array(bits) == 1, 0.1, -0.1)
    ramp = numpy.clip(0.07 * (cycles - overload.STEP_CYCLE), 0, 1.3)
    recovery = numpy.clip(1.3 - 0.12 * (cycles - RETURN), 0, 1.3)
    inside = (cycles >= overload.STEP_CYCLE) & (cycles <= RETURN)
    out = numpy.where(inside, numpy.maximum(numpy.abs(out), ramp), out)
    after = cycles > RETURN
    out = numpy.where(after & (recovery > 0.1), recovery, out)
    out = VINT - out if sign > 0 else VINT + out
    we = numpy.full(len(bits), 0.005)
    we = numpy.where(inside, 0.015 + 2e-5 * (cycles - overload.STEP_CYCLE), we)
    we = numpy.where(after, 0.005 + 0.014 * numpy.exp(-(cycles - RETURN) / 125), we)
    traces = numpy.zeros((len(bits), len(transient.TRACES)))
    traces[:, overload.DECISION] = numpy.array(bits) * VDDD
    traces[:, overload.OUTPUT] = out
    traces[:, overload.ELECTRODE] = VINT + sign * we
    traces[:, overload.POTENTIAL] = VINT
    traces[:, overload.SUMMING] = VINT
    return cycles * PERIOD, traces


def analyse(times, traces, vddd, sign=1):
    return overload.analyse(times, traces, vddd, sign * 50e-9)


# INPUT
def test_steps_ramp_between_the_clock_edges():
    points = overload.steps(150e-9)
    rise = overload.LEAD_IN * PERIOD + 1.5e-6
    fall = (overload.LEAD_IN + overload.OVERLOAD) * PERIOD + 1.5e-6
    expected = [(0.0, 50e-9), (rise, 50e-9), (rise + 1e-6, 150e-9), (fall, 150e-9), (fall + 1e-6, 50e-9)]
    assert numpy.ravel(points) == pytest.approx(numpy.ravel(expected))
    assert [value for _, value in overload.steps(-150e-9)] == pytest.approx([-50e-9, -50e-9, -150e-9, -150e-9, -50e-9])
    assert transient.input_source({}, 0.0, points).startswith("iin ce we pwl(0 5e-08 0.0002575 5e-08 ")


def test_overload_within_the_references_fails():
    for level in (100e-9, -125e-9, 0.0):
        with pytest.raises(OverloadError):
            overload.steps(level)


# HOLD AND RECOVERY
@pytest.mark.parametrize("sign", [1, -1])
def test_known_overload_and_recovery(sign):
    result = analyse(*record(sign), VDDD, sign)
    assert result.saturated_from == 74  # 0.07 V a cycle from cycle 65 passes 0.6 V at cycle 74
    assert result.hold_changes == 0
    assert result.overload_changes == 2
    assert result.first_change == (RETURN + 8 if sign > 0 else OPENING)
    assert result.window == reconstruct.Window(OPENING, 256, sign * 128)
    assert result.window.current() == pytest.approx(sign * 62.5e-9)
    assert abs(result.window.current() - overload.base_current(sign * 150e-9)) == pytest.approx(12.5e-9)
    assert result.window.start - RETURN == 12


def test_swings_of_out_and_we_in_both_polarities():
    positive = analyse(*record(1), VDDD)
    negative = analyse(*record(-1), VDDD, -1)
    assert (positive.out_low, positive.out_high) == pytest.approx((VINT - 1.3, VINT + 0.1))
    assert (negative.out_low, negative.out_high) == pytest.approx((VINT - 0.1, VINT + 1.3))
    for result, sign in ((positive, 1), (negative, -1)):
        assert result.we_from_vint == pytest.approx(0.019)
        assert result.we_from_step == pytest.approx(0.014)
        assert result.we_at_return == pytest.approx(sign * 0.014)


@pytest.mark.parametrize("sign", [1, -1])
def test_delivered_current_takes_the_sensor_discharge(sign):
    # WE falls by 14 mV times exp(-12/125) - exp(-268/125) over the window from 277 to 533.
    fall = 0.014 * (math.exp(-12 / 125) - math.exp(-268 / 125))
    expected = sign * (50e-9 + 5e-9 * fall / (256 * PERIOD))
    assert analyse(*record(sign), VDDD, sign).delivered == pytest.approx(expected, rel=1e-6)


def test_chatter_while_saturated_is_counted():
    result = analyse(*record(1, chatter=(150, 200, 201)), VDDD)
    assert result.saturated_from == 74
    assert result.hold_changes == 4
    assert result.overload_changes == 6


def test_chatter_before_saturation_is_not_a_hold_change():
    result = analyse(*record(-1, chatter=(72,)), VDDD, -1)
    assert result.hold_changes == 0
    assert result.overload_changes == 4


def test_chatter_at_the_last_cycle_before_the_return_is_counted():
    assert analyse(*record(1, chatter=(RETURN,)), VDDD).hold_changes == 1


def test_full_traces_give_the_cycle_figures():
    times, traces = record(1)
    fine = numpy.linspace(0, times[-1], 20 * (len(times) - 1) + 1)
    columns = [numpy.interp(fine, times, traces[:, column]) for column in range(traces.shape[1])]
    # D is held at each sample and moves 50 ns after the rising edge.
    launched = numpy.floor((fine - transient.CLOCK_RISE - 50e-9) / PERIOD) + 1
    columns[overload.DECISION] = traces[numpy.clip(launched, 0, len(times) - 1).astype(int), overload.DECISION]
    fine_result = analyse(fine, numpy.column_stack(columns), VDDD)
    assert fine_result.window == analyse(times, traces, VDDD).window
    assert fine_result.hold_changes == 0


# FAILURES
def test_no_recovery_fails():
    with pytest.raises(OverloadError):
        analyse(*record(1, recovers=False), VDDD)


def test_no_recovery_of_the_negative_loop_fails():
    with pytest.raises(OverloadError):
        analyse(*record(-1, recovers=False), VDDD, -1)


def test_window_still_open_at_the_end_fails():
    times, traces = record(1)
    with pytest.raises(reconstruct.RecordError):
        analyse(times[:OPENING + 200], traces[:OPENING + 200], VDDD)


def test_record_ending_before_the_return_fails():
    times, traces = record(1)
    with pytest.raises(OverloadError):
        analyse(times[:RETURN], traces[:RETURN], VDDD)


def test_out_within_its_band_has_no_hold(capsys):
    times, traces = record(1)
    traces[:, overload.OUTPUT] = VINT - 0.3
    result = analyse(times, traces, VDDD)
    assert (result.saturated_from, result.hold_changes, result.overload_changes) == (None, None, 2)
    overload.report(result, 150e-9)
    printed = capsys.readouterr().out
    assert "saturated_cycles = 0\n" in printed and "hold_changes" not in printed


def test_saturation_on_the_last_cycle_before_the_return_counts_one_cycle(capsys):
    times, traces = record(1)
    traces[:, overload.OUTPUT] = numpy.where(numpy.arange(len(times)) == RETURN, VINT - 0.61, VINT - 0.3)
    result = analyse(times, traces, VDDD)
    assert (result.saturated_from, result.hold_changes) == (RETURN, 0)
    overload.report(result, 150e-9)
    assert "saturated_cycles = 1\n" in capsys.readouterr().out


def test_undecided_d_fails():
    times, traces = record(1)
    traces[100, overload.DECISION] = 0.6
    with pytest.raises(reconstruct.RecordError):
        analyse(times, traces, VDDD)


def test_not_a_number_or_wrong_shape_fails():
    times, traces = record(1)
    traces[300, overload.ELECTRODE] = numpy.nan
    with pytest.raises(OverloadError):
        analyse(times, traces, VDDD)
    with pytest.raises(OverloadError):
        analyse(times, traces[:, :3], VDDD)
    with pytest.raises(OverloadError):
        analyse([], numpy.zeros((0, len(transient.TRACES))), VDDD)


# RECORD FILE
def test_record_file_round_trip(tmp_path):
    times, traces = record(-1)
    path = tmp_path / "overload_record.txt"
    overload.write_record(path, numpy.column_stack([times, traces]))
    read = overload.read_record(path)
    again, first = vars(analyse(*read, VDDD, -1)), vars(analyse(times, traces, VDDD, -1))
    assert again.pop("window") == first.pop("window")
    assert again.pop("span") == first.pop("span")
    assert again == pytest.approx(first, rel=1e-6)


@pytest.mark.parametrize("name", ["overload_empty.txt", "overload_garbled.txt", "overload_short_row.txt",
                                  "overload_no_header.txt"])
def test_bad_record_file_fails(name):
    with pytest.raises(OverloadError):
        overload.read_record(CASES / name)


def test_command_on_a_garbled_record_exits_non_zero(capsys):
    assert overload.main(["--record", str(CASES / "overload_garbled.txt"), "--iin", "150n", "--vddd", "1.2"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_prints_the_figures(tmp_path, capsys):
    times, traces = record(1)
    path = tmp_path / "overload_record.txt"
    overload.write_record(path, numpy.column_stack([times, traces]))
    assert overload.main(["--record", str(path), "--iin", "150n", "--vddd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["hold_changes"] == "0"
    assert printed["saturated_from"] == "74"
    assert printed["saturated_cycles"] == str(RETURN + 1 - 74)
    assert printed["recovery_cycles"] == "12"
    assert printed["network_error_na"] == "12.5000"
    rebuilt, delivered = float(printed["iin_rebuilt_na"]), float(printed["iin_delivered_na"])
    assert float(printed["window_error_na"]) == pytest.approx(abs(rebuilt - delivered), abs=1e-4)
    assert printed["we_from_step_mv"] == "14.000"


# WHOLE SPAN AND DRIFT
def test_mean_input_of_the_steps():
    points = overload.steps(150e-9)
    end = (overload.LEAD_IN + overload.OVERLOAD + 100) * PERIOD
    # 100 nA above the base for the overload and half of each 1 us ramp
    expected = 50e-9 + 100e-9 * (overload.OVERLOAD * PERIOD) / end
    assert overload.mean_input(points, 0.0, end) == pytest.approx(expected, rel=1e-9)
    assert overload.mean_input(points, 0.0, 10 * PERIOD) == pytest.approx(50e-9)
    assert overload.mean_input(overload.steps(-300e-9, 1000), 0.0, end) < -50e-9


def test_span_opens_on_the_last_rising_edge_before_the_step():
    bits = bits_of(1)
    span = overload.span_window(bits, 400)
    assert span.start == 60
    assert span.cycles == 340
    assert span.sum_d == sum(2 * bit - 1 for bit in bits[60:400])
    with pytest.raises(OverloadError, match="no rising edge"):
        overload.span_window([1] * 400, 400)


def test_span_of_a_record_ends_at_the_window_close():
    result = analyse(*record(1), VDDD)
    assert result.span.start == 60
    assert result.span.start + result.span.cycles == result.window.start + result.window.cycles


@pytest.mark.parametrize("we_step, expected_na", [(0.0, 62.5), (1e-3, 75.0)])
def test_span_balance_against_the_applied_input(we_step, expected_na):
    span = reconstruct.Window(0, 100, 50)
    result = overload.Result(None, None, 0, 0, 0, 0, 0, 0, 0, span, 0, 0, 0, None, span)
    flat = numpy.full(101, VINT)
    we = VINT + numpy.linspace(0, we_step, 101)
    points = [(0.0, 62.5e-9), (1.0, 62.5e-9)]
    balance, applied, bound = overload.span_balance(result, [flat, flat, we, flat], 2.5e-12, 2e-12, points)
    # 1 mV on 5 nF over 100 cycles is 12.5 nA
    assert balance == pytest.approx(expected_na * 1e-9)
    assert applied == pytest.approx(62.5e-9)
    assert bound == 0


def test_drift_at_the_rail_from_the_later_saturated_cycles():
    for sign in (1, -1):
        result = analyse(*record(sign), VDDD, sign)
        # WE climbs 20 uV a cycle, 5 V/s, in the record
        assert result.we_drift == pytest.approx(sign * 5.0)


def test_no_drift_without_saturation():
    times, traces = record(1)
    traces[:, overload.OUTPUT] = VINT - 0.1
    assert analyse(times, traces, VDDD).we_drift is None


def test_long_overload_returns_later():
    assert overload.return_cycle(overload.LONG_OVERLOAD) == overload.LEAD_IN + 1001
    fall = (overload.LEAD_IN + overload.LONG_OVERLOAD) * PERIOD + 1.5e-6
    assert overload.steps(300e-9, overload.LONG_OVERLOAD)[3] == (pytest.approx(fall), 300e-9)
