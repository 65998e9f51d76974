import dataclasses
import math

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


def test_figure_printed_twice_is_an_error():
    with pytest.raises(ModelError):
        model.read_figures("gm_us = 39.5\ngm_us = 40.1\n", ("gm_us",))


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
                                  gm=4e-5, r_iso=1.01e5, c_int=2.5e-12, c_sum=2.1e-12, ota_offset=-2e-5,
                                  noise_density=1.1e-12, delay=3.8e-7)
    again = model.from_printed(model.printed(parameters))
    for name, value in parameters.__dict__.items():
        assert getattr(again, name) == pytest.approx(value, rel=1e-12)
