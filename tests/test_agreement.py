import dataclasses

import numpy
import pytest

from ostium import agreement, model, reconstruct, transient
from ostium.reconstruct import RecordError


def pattern(text, repeats):
    return [int(bit) for bit in text * repeats]


# WINDOW PAIR
def test_known_pair():
    transistor = [0] * 64 + pattern("11110", 60)
    found = [0] + pattern("1110", 100)
    opened, closed, difference = agreement.compare(transistor, found)
    assert (opened.start, opened.cycles, opened.current()) == (64, 260, pytest.approx(75e-9))
    assert (closed.start, closed.cycles, closed.current()) == (1, 256, pytest.approx(62.5e-9))
    assert difference == pytest.approx(12.5e-9)


def test_equal_windows_agree():
    transistor = [1] * 70 + pattern("1100", 80)
    assert agreement.compare(transistor, [0] + pattern("1100", 80))[2] == pytest.approx(0, abs=1e-15)


def test_missing_transistor_window_fails():
    with pytest.raises(RecordError):
        agreement.compare([1] * 400, [0] + pattern("1110", 100))


def test_unclosed_model_window_fails():
    with pytest.raises(RecordError):
        agreement.compare([0] * 64 + pattern("11110", 60), [0] + [1] * 300)


# TOGGLES
def test_toggle_counts_in_both_orders():
    four, three = [0] * 64 + pattern("11110", 60), [0] + pattern("1110", 100)
    opened, closed, _ = agreement.compare(four, three)
    assert agreement.toggle_difference(four, opened, three, closed) == (103, 127, pytest.approx(100 * 24 / 103))
    three, four = [0] * 64 + pattern("1110", 100), [0] + pattern("11110", 60)
    opened, closed, _ = agreement.compare(three, four)
    assert agreement.toggle_difference(three, opened, four, closed) == (127, 103, pytest.approx(100 * 24 / 127))


def test_equal_toggles_agree():
    transistor = [1] * 70 + pattern("1100", 80)
    record = [0] + pattern("1100", 80)
    opened, closed, _ = agreement.compare(transistor, record)
    assert agreement.toggle_difference(transistor, opened, record, closed) == (127, 127, 0)


def test_window_without_toggles_fails():
    with pytest.raises(model.ModelError):
        agreement.toggle_difference([1] * 300, reconstruct.Window(64, 256, 256), [0] + pattern("1100", 80),
                                    reconstruct.Window(1, 256, 0))


def test_same_decisions_up_to_the_first_difference():
    transistor = [0, 0, 0, 1, 1, 0, 1, 1, 0]
    assert agreement.same_decisions(transistor, 3, [0, 1, 1, 0, 1, 0, 0]) == 4
    assert agreement.same_decisions(transistor, 3, [0] + transistor[3:]) == 6


# OPENING STATE
def test_state_at_the_comparator_instant():
    times = numpy.linspace(0, 40e-6, 4001)
    traces = numpy.zeros((times.size, len(transient.TRACES)))
    column = transient.TRACES.index
    traces[:, column("v(vint)")] = 1.5
    traces[:, column("v(xdut.out)")] = 1.5 + 1e3 * times
    traces[:, column("v(we)")] = 1.5 - 1e2 * times
    bits = [1, 1, 0, 0, 1, 1]
    state = agreement.opening_state(times, traces, bits, 4, 300e-9)
    instant = 3 * 4e-6 + 1e-6 - 300e-9
    assert state.u == pytest.approx(1e3 * instant)
    assert state.electrode == pytest.approx(-1e2 * instant)
    assert state.d == 0 and state.held == 2
    assert agreement.opening_state(times, traces, bits, 2, 300e-9).held == 2
    assert agreement.opening_state(times, traces, [0, 1, 1, 1, 0, 1], 5, 300e-9).held == 1


def test_model_record_leads_with_the_previous_decision():
    state = model.State(u=-0.15, electrode=0.0, d=0)
    bits = agreement.model_bits(model.Parameters.ideal(), 0.0, state)
    assert bits[:2] == [0, 1] and len(bits) == 1 + 2 * agreement.WINDOW
    assert reconstruct.window(bits, 0, agreement.WINDOW).start == 1


# The transistor transient has no noise, so neither has the model's side.
def test_model_side_runs_without_noise():
    state = model.State(u=-0.05, electrode=0.0, d=0)
    ideal = model.Parameters.ideal()
    noisy = dataclasses.replace(ideal, noise_density=200e-12)
    assert agreement.quiet(noisy) == ideal
    assert agreement.model_bits(noisy, 3e-9, state) == agreement.model_bits(ideal, 3e-9, state)
    assert model.decisions(noisy, 3e-9, 2 * agreement.WINDOW, state).tolist() != agreement.model_bits(ideal, 3e-9, state)[1:]
