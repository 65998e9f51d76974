import pytest

from ostium import logic, reconstruct
from ostium.logic import BenchError, Case

CASES = "tests/cases"
REFERENCE = [(388, 2048, 0, 0), (389, 2049, 0, 0), (0, 4095, 1, 1), (-1024, 2048, 0, 0)]


def output(segments, unknown=0, cycles=7500):
    lines = []
    for fall, reports in segments:
        lines.append(f"reset {fall}")
        lines += ["report " + " ".join(str(word) for word in report) for report in reports]
    return "\n".join(lines + [f"unknown {unknown}", f"end {cycles}"]) + "\n"


# COMPARISON
def test_equal_reports_pass():
    assert logic.failures(REFERENCE, list(REFERENCE)) == 0


def test_missing_report_counts():
    assert logic.failures(REFERENCE, REFERENCE[:1] + REFERENCE[2:]) == 1


def test_extra_report_counts():
    assert logic.failures(REFERENCE, REFERENCE[:2] + [(388, 2048, 0, 0)] + REFERENCE[2:]) == 1


def test_wrong_report_counts():
    wrong = list(REFERENCE)
    wrong[1] = (389, 2049, 0, 1)
    assert logic.failures(REFERENCE, wrong) == 1


def test_no_reports_against_some():
    assert logic.failures(REFERENCE, []) == len(REFERENCE)


def test_reference_as_printed():
    found = [reconstruct.Window(5, 2048, 388), reconstruct.OverRange(7000, False)]
    assert logic.as_tuples(found) == [(388, 2048, 0, 0), (0, 4095, 1, 0)]


# TESTBENCH OUTPUT
def test_output_parses():
    segments, unknown, cycles = logic.parse(output([(0, REFERENCE[:2]), (3080, REFERENCE[2:])], 3, 11000))
    assert segments == [(0, REFERENCE[:2]), (3080, REFERENCE[2:])]
    assert (unknown, cycles) == (3, 11000)


def test_unknown_value_is_a_wrong_report():
    segments, _, _ = logic.parse(output([(0, [("x", 2048, 0, 0)])]))
    assert logic.failures(REFERENCE[:1], segments[0][1]) == 1


def test_garbled_line_fails():
    with open(f"{CASES}/logic_garbled.txt") as file:
        text = file.read()
    with pytest.raises(BenchError):
        logic.parse(text)


def test_truncated_output_fails():
    with open(f"{CASES}/logic_truncated.txt") as file:
        text = file.read()
    with pytest.raises(BenchError):
        logic.parse(text)


@pytest.mark.parametrize("text", ["", "reset 0\n", "report 1 2048 0 0\nunknown 0\nend 10\n",
                                  "reset 0\nunknown 0\nend 10\nreset 11\n", "reset 0\n\nunknown 0\nend 10\n"])
def test_malformed_output_fails(text):
    with pytest.raises(BenchError):
        logic.parse(text)


# CASES
def test_counted_cycles_around_resets():
    case = Case("two_resets", [0] * 100, [(40, 10)])
    assert case.reset_levels()[:5] == [0, 0, 0, 0, 1]
    assert case.reset_levels()[39:51] == [1] + [0] * 10 + [1]
    assert case.segments() == [(0, 6, 39), (40, 52, 99)]


def test_held_level_expects_over_range():
    case = Case("held_high", logic.after_reset([1] * 5000))
    assert case.expected() == [[(0, 4095, 1, 1)]]


# ICARUS
def test_counter_matches_reference(tmp_path):
    image = logic.compile_bench(tmp_path)
    case = Case("pattern", logic.after_reset([1, 1, 1, 1, 0] * 1800), [(2500, 20)])
    failures, reports, unknown, _ = logic.run_case(case, image, tmp_path)
    assert (failures, unknown) == (0, 0)
    assert reports == sum(len(segment) for segment in case.expected()) >= 3
