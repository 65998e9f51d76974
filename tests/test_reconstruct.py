import pytest

from ostium import reconstruct
from ostium.reconstruct import RecordError

CASES = "tests/cases"


def record(tmp_path, pattern, repeats, vddd=1.2, name="d.txt"):
    bits = (pattern * repeats)
    path = tmp_path / name
    lines = ["time v(d)"] + [f"{(cycle + 1) * 4e-6:.6e} {vddd * int(bit):.6e}" for cycle, bit in enumerate(bits)]
    path.write_text("\n".join(lines) + "\n")
    return path


def rebuilt(path, cycles=256, lead_in=64, vddd=1.2):
    bits = reconstruct.to_bits(reconstruct.read_levels(path), vddd)
    return reconstruct.window(bits, lead_in, cycles)


# KNOWN COUNTS
@pytest.mark.parametrize("pattern, current", [("1100", 0.0), ("11110", 75e-9), ("00001", -75e-9), ("1110", 62.5e-9)])
def test_constant_current(tmp_path, pattern, current):
    found = rebuilt(record(tmp_path, pattern, 200))
    assert found.cycles % len(pattern) == 0
    assert found.cycles >= 256
    assert found.current() == pytest.approx(current, abs=1e-15)


def test_window_opens_on_rising_edge_after_lead_in(tmp_path):
    found = rebuilt(record(tmp_path, "11110", 200))
    bits = reconstruct.to_bits(reconstruct.read_levels(record(tmp_path, "11110", 200)), 1.2)
    assert found.start >= 64
    assert bits[found.start] == 1 and bits[found.start - 1] == 0
    assert bits[found.start + found.cycles] == 1 and bits[found.start + found.cycles - 1] == 0


def test_sum_counts_low_as_minus_one(tmp_path):
    found = rebuilt(record(tmp_path, "1100", 200))
    assert found.sum_d == 0


def test_full_conversion_length(tmp_path):
    found = rebuilt(record(tmp_path, "11110", 500), cycles=2048)
    assert found.cycles >= 2048 and found.current() == pytest.approx(75e-9)


# MUST FAIL
def test_sign_swapped_record_misses(tmp_path):
    swapped = "".join("1" if bit == "0" else "0" for bit in "11110")
    found = rebuilt(record(tmp_path, swapped, 200))
    assert abs(found.current() - 75e-9) > 4e-9


def test_truncated_record_fails(tmp_path):
    with pytest.raises(RecordError):
        rebuilt(record(tmp_path, "11110", 60))


def test_record_without_rising_edge_fails(tmp_path):
    with pytest.raises(RecordError):
        rebuilt(record(tmp_path, "1", 400))


def test_empty_record_fails():
    with pytest.raises(RecordError):
        reconstruct.read_levels(f"{CASES}/d_empty.txt")


def test_garbled_line_fails():
    with pytest.raises(RecordError):
        reconstruct.read_levels(f"{CASES}/d_garbled.txt")


def test_undecided_level_fails():
    with pytest.raises(RecordError):
        reconstruct.to_bits(reconstruct.read_levels(f"{CASES}/d_undecided.txt"), 1.2)


# COMMAND
def test_command_prints_error(tmp_path, capsys):
    path = record(tmp_path, "11110", 200)
    assert reconstruct.main(["--bench", "conv", "--record", str(path), "--iin", "80n", "--vddd", "1.2"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["iin_rebuilt_na"]) == pytest.approx(75.0)
    assert float(lines["error_na"]) == pytest.approx(5.0)


def test_command_fails_on_missing_record(tmp_path):
    assert reconstruct.main(["--bench", "conv", "--record", str(tmp_path / "none.txt"), "--iin", "0", "--vddd", "1.2"]) == 1


def test_command_fails_on_truncated_record(tmp_path):
    path = record(tmp_path, "1100", 50)
    assert reconstruct.main(["--bench", "conv", "--record", str(path), "--iin", "0", "--vddd", "1.2"]) == 1


def test_spice_numbers():
    assert reconstruct.spice_number("-80n") == pytest.approx(-80e-9)
    assert reconstruct.spice_number("0") == 0.0
    assert reconstruct.spice_number("50n") == pytest.approx(50e-9)


# COUNTER REPORTS
def test_reports_agree_with_window():
    bits = [int(bit) for bit in "11110" * 1000]
    first = reconstruct.reports(bits)[0]
    found = reconstruct.window(bits, 1, 2048)
    assert (first.start, first.cycles, first.sum_d) == (found.start, found.cycles, found.sum_d)


def test_reports_back_to_back():
    found = reconstruct.reports([int(bit) for bit in "00001" * 2000])
    assert len(found) >= 3
    for earlier, later in zip(found, found[1:]):
        assert later.start == earlier.start + earlier.cycles
        assert later.current() == pytest.approx(-75e-9)


@pytest.mark.parametrize("level", [0, 1])
def test_held_level_is_over_range(level):
    found = reconstruct.reports([level] * 5000)
    assert found == [reconstruct.OverRange(4094, bool(level))]


def test_no_closing_edge_is_over_range():
    bits = [0, 1] + [1] * 5000
    found = reconstruct.reports(bits)
    assert found == [reconstruct.OverRange(4095, True)]
