import cmath
import math

import pytest

from ostium import loopgain
from ostium.loopgain import LoopError

# Driver and load impedances at the break. With a unilateral driver of gain K the true
# loop gain is K * LOAD / (DRIVE + LOAD), so the voltage ratio alone reads K + 1 here.
DRIVE = 1e3
LOAD = 1e3


def frequencies(low=10.0, high=1e9, points_per_decade=40):
    decades = math.log10(high / low)
    return [low * 10 ** (index / points_per_decade) for index in range(int(decades * points_per_decade) + 1)]


def write_runs(folder, loop, sweep=None):
    """Both injection files for a loop gain loop(f), as the ota bench writes them."""
    sweep = sweep or frequencies()
    voltage_rows, current_rows = [], []
    for f in sweep:
        drive_gain = loop(f) * (DRIVE + LOAD) / LOAD
        forward = 1 / (1 + drive_gain + DRIVE / LOAD)
        returned = forward - 1
        junction = DRIVE / (1 + drive_gain + DRIVE / LOAD)
        current = -junction / LOAD
        voltage_rows.append(f"{f:.10e} {returned.real:.12e} {returned.imag:.12e} {forward.real:.12e} {forward.imag:.12e}")
        current_rows.append(f"{f:.10e} {current.real:.12e} {current.imag:.12e}")
    (folder / loopgain.VOLTAGE_FILE).write_text(
        "frequency v(out) v(out) v(fb) v(fb)\n" + "\n".join(voltage_rows) + "\n")
    (folder / loopgain.CURRENT_FILE).write_text(
        "frequency i(vbreak) i(vbreak)\n" + "\n".join(current_rows) + "\n")


def two_pole(gain, first_hz, second_hz):
    return lambda f: gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))


def two_pole_answer(gain, first_hz, second_hz):
    a, b = 1 / first_hz ** 2, 1 / second_hz ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    return crossover, margin


def test_two_pole_loop_matches_closed_form(tmp_path):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    results = loopgain.figures(*loopgain.loop_gain(tmp_path))
    crossover, margin = two_pole_answer(4.0, 700e3, 30e6)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert results["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert results["loopgain_db"] == pytest.approx(20 * math.log10(abs(two_pole(4.0, 700e3, 30e6)(math.sqrt(1e9)))), abs=0.01)


def test_double_gain_moves_crossover_and_margin(tmp_path):
    write_runs(tmp_path, two_pole(8.0, 700e3, 3e6))
    results = loopgain.figures(*loopgain.loop_gain(tmp_path))
    crossover, margin = two_pole_answer(8.0, 700e3, 3e6)
    single_crossover, single_margin = two_pole_answer(4.0, 700e3, 3e6)
    assert results["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert abs(results["pm_deg"] - single_margin) > 5
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert results["loopgain_db"] == pytest.approx(18.06, abs=0.05)


def test_positive_feedback_reads_negative_margin(tmp_path):
    write_runs(tmp_path, lambda f: -two_pole(4.0, 700e3, 30e6)(f))
    results = loopgain.figures(*loopgain.loop_gain(tmp_path))
    _, margin = two_pole_answer(4.0, 700e3, 30e6)
    assert results["pm_deg"] == pytest.approx(margin - 180, abs=0.2)


def test_highest_unity_crossing_is_taken(tmp_path):
    # A resonance at 40 MHz lifts the loop gain through unity a second time.
    resonance_hz, peaking = 40e6, 50.0

    def loop(f):
        s = 1j * f / resonance_hz
        bump = (s * s + s / 0.5 + 1) / (s * s + s / (0.5 * peaking) + 1)
        return two_pole(4.0, 700e3, 1e9)(f) * bump

    write_runs(tmp_path, loop, frequencies(points_per_decade=200))
    results = loopgain.figures(*loopgain.loop_gain(tmp_path))
    assert results["crossover_hz"] > resonance_hz
    assert abs(loop(results["crossover_hz"])) == pytest.approx(1.0, abs=0.02)
    expected = 180 + math.degrees(cmath.phase(loop(results["crossover_hz"])))
    assert (results["pm_deg"] - expected + 180) % 360 - 180 == pytest.approx(0, abs=1.0)
    assert 0 < results["pm_deg"] < 90


def test_command_prints_figures(tmp_path, capsys):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    assert loopgain.main([str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(lines) == {"loopgain_db", "crossover_hz", "pm_deg"}
    assert float(lines["pm_deg"]) == pytest.approx(two_pole_answer(4.0, 700e3, 30e6)[1], abs=0.2)


def test_missing_file_fails(tmp_path):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    (tmp_path / loopgain.CURRENT_FILE).unlink()
    assert loopgain.main([str(tmp_path)]) != 0


def test_empty_file_fails(tmp_path):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    (tmp_path / loopgain.VOLTAGE_FILE).write_text("")
    assert loopgain.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    path = tmp_path / loopgain.VOLTAGE_FILE
    lines = path.read_text().split("\n")
    lines[10] = lines[10][:25]
    path.write_text("\n".join(lines))
    assert loopgain.main([str(tmp_path)]) != 0
    lines[10] = "1.0e+03 nan 0 1 0"
    path.write_text("\n".join(lines))
    with pytest.raises(LoopError):
        loopgain.loop_gain(tmp_path)


def test_swapped_columns_fail(tmp_path):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    path = tmp_path / loopgain.VOLTAGE_FILE
    path.write_text(path.read_text().replace("frequency v(out) v(out) v(fb) v(fb)", "frequency v(fb) v(fb) v(out) v(out)"))
    with pytest.raises(LoopError):
        loopgain.loop_gain(tmp_path)


def test_different_sweeps_fail(tmp_path):
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6))
    voltage = (tmp_path / loopgain.VOLTAGE_FILE).read_text()
    write_runs(tmp_path, two_pole(4.0, 700e3, 30e6), frequencies(points_per_decade=20))
    (tmp_path / loopgain.VOLTAGE_FILE).write_text(voltage)
    with pytest.raises(LoopError):
        loopgain.loop_gain(tmp_path)
