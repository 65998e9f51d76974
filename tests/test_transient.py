import numpy
import pytest

from ostium import transient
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
def test_initial_conditions_skip_internal_and_copy_nodes():
    names = ["time", "v(xdut.out)", "v(n.xdut.xm.nsg13_hv_nmos#gi)", "v(sum_copy)", "i(vdda)", "v(d)"]
    text = transient.initial_conditions(names, [1e-6, 1.25, 0.7, 1.5, -6e-6, 1.2])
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
