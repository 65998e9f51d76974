import numpy
import pytest

from ostium import logic, model, reconstruct, reset, transient
from ostium.reset import ResetError

PERIOD = transient.CLOCK_PERIOD


def model_bits(iin, cycles=reset.CYCLES):
    return [int(bit) for bit in model.decisions(model.Parameters.ideal(), iin, cycles, seed=0)]


# DECISIONS AT THE EDGES
def test_stimulus_takes_d_launched_at_each_edge():
    # D rises 50 ns after rising edge 2 and falls 50 ns after rising edge 5.
    times = numpy.linspace(0, 8 * PERIOD, 8001)
    launched = 2 * PERIOD + transient.CLOCK_RISE + 50e-9
    dropped = 5 * PERIOD + transient.CLOCK_RISE + 50e-9
    d = numpy.where((times > launched) & (times < dropped), 1.2, 0.0)
    assert reset.stimulus_bits(times, d, 1.2) == [0, 0, 1, 1, 1, 0, 0, 0]


def test_undecided_level_fails():
    times = numpy.linspace(0, 4 * PERIOD, 401)
    with pytest.raises(reconstruct.RecordError):
        reset.stimulus_bits(times, numpy.full_like(times, 0.6), 1.2)


# WINDOW AFTER THE RELEASE
def test_window_after_release_follows_the_counted_cycles():
    bits = model_bits(80e-9)
    found = reset.window_after_release(bits)
    assert found.start >= reset.FALL + reset.LOW + logic.SYNC_CYCLES
    assert found.cycles >= reset.WINDOW
    assert found.current() == pytest.approx(80e-9, abs=1e-9)


def test_window_still_open_is_none():
    bits = model_bits(80e-9)
    assert reset.window_after_release(bits[:reset.FALL + reset.LOW + 200]) is None


def test_counter_window_is_the_reference_window(tmp_path):
    bits = model_bits(-80e-9)
    image = logic.compile_bench(tmp_path, reset.WINDOW)
    failures, _, unknown, segments = logic.run_case(reset.channel_case(bits), image, tmp_path)
    reference = reset.window_after_release(bits)
    assert (failures, unknown) == (0, 0)
    assert segments[0][1] == []
    assert reset.counted_window(segments[1][1]) == (reference.cycles, reference.sum_d)


# COUNTER REPORTS
def test_first_report_must_be_a_window():
    assert reset.counted_window([(164, 257, 0, 0), (170, 260, 0, 0)]) == (257, 164)
    with pytest.raises(ResetError):
        reset.counted_window([(0, 4095, 1, 1)])
    with pytest.raises(ResetError):
        reset.counted_window([])
    with pytest.raises(ResetError):
        reset.counted_window([(None, 257, 0, 0)])


# ELECTRODE MOVE
def test_move_is_measured_from_the_first_sample():
    samples = [1.6, 1.6002, 1.5991, 1.6004, 1.7]
    assert reset.largest_move(samples, 1, 3) == pytest.approx(0.0011)


def test_move_takes_the_larger_side_in_either_order():
    assert reset.largest_move([0.0, 1.5e-3, -2e-3], 0, 2) == pytest.approx(2e-3)
    assert reset.largest_move([0.0, -2e-3, 1.5e-3], 0, 2) == pytest.approx(2e-3)


def test_move_beyond_the_record_fails():
    with pytest.raises(ResetError):
        reset.largest_move([1.6, 1.6], 0, 2)
