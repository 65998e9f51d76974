import pytest

from ostium import merge
from ostium.merge import NetlistError

CASE = "tests/cases/extracted_pair.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("X")}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:] if "=" in word)


@pytest.fixture
def merged():
    with open(CASE) as stream:
        return devices(merge.merge(stream.read()))


# PARALLEL FINGERS
def test_fingers_with_swapped_drain_and_source_become_one_device(merged):
    finger = parameters(merged["X0"])
    assert "X1" not in merged
    assert merged["X0"][1:6] == ["out", "IN", "tail", "VDD", "sg13_hv_pmos"]
    assert float(finger["w"]) == pytest.approx(20e-6)
    assert finger["ng"] == "2"
    assert float(finger["ad"]) == pytest.approx(3.8e-12)
    assert float(finger["as"]) == pytest.approx(6.8e-12)
    assert float(finger["pd"]) == pytest.approx(20.76e-6)


def test_fingers_on_either_side_of_the_supply_merge_with_their_areas(merged):
    assert "X4" not in merged
    finger = parameters(merged["X3"])
    assert finger["ng"] == "2"
    assert float(finger["ad"]) == pytest.approx(0.19e-12 + 0.34e-12)
    assert float(finger["as"]) == pytest.approx(0.38e-12)


def test_other_drain_or_finger_width_stays_apart(merged):
    assert "X5" in merged
    assert "X6" in merged and "X7" in merged


def test_shorted_dummy_is_left_out(merged):
    assert "X2" not in merged


def test_capacitors_pass_unchanged():
    with open(CASE) as stream:
        text = merge.merge(stream.read())
    assert "X8 IN OUT cap_cmim l=10u w=10u" in text
    assert "Cw0 out VSS 1.5e-15" in text
    assert text.index("X0 ") < text.index(".ends")


# BAD INPUT
def test_device_without_length_fails():
    with pytest.raises(NetlistError):
        merge.merge(".subckt a D G S B\nX0 D G S B sg13_hv_nmos w=1u\n.ends\n")


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge.merge(".subckt a D G S B\nX0 D G S B sg13_hv_nmos w=1u l=2u junk\n.ends\n")


def test_device_after_the_last_ends_fails():
    with pytest.raises(NetlistError):
        merge.merge(".subckt a D G S B\n.ends\nX0 D G S B sg13_hv_nmos w=1u l=2u\n")


def test_command_fails_on_a_file_without_subcircuit(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text("* nothing\n")
    assert merge.main([str(source), str(tmp_path / "b.spice")]) == 1
    assert merge.main([str(tmp_path / "missing.spice"), str(tmp_path / "b.spice")]) == 1


# SEPARATE INSTANCES
UNITS = "tests/cases/units_schematic.spice"


def test_schematic_counts_separate_instances_and_m_once():
    with open(UNITS) as stream:
        counts = merge.schematic_instances([stream.read()], "units")
    assert counts[("sg13_hv_pmos", "in", "vdd", ("mid", "vdd"), 90e-6)] == 2
    assert counts[("sg13_hv_pmos", "in", "vdd", ("drain", "vdd"), 90e-6)] == 1


def test_fingers_of_separate_instances_stay_apart():
    with open(UNITS) as stream:
        counts = merge.schematic_instances([stream.read()], "units")
    with open("tests/cases/units_extracted.spice") as stream:
        found = devices(merge.merge(stream.read(), counts))
    pair = [words for words in found.values() if "MID" in words[1:4]]
    assert len(pair) == 2
    assert all(float(parameters(words)["w"]) == pytest.approx(2.5e-6) for words in pair)
    assert len({words[0] for words in pair}) == 2
    single = [words for words in found.values() if "DRAIN" in words[1:4]]
    assert len(single) == 1
    assert float(parameters(single[0])["w"]) == pytest.approx(7.5e-6)
    assert parameters(single[0])["ng"] == "3"


def test_a_device_line_with_fingers_splits_among_instances():
    counts = {("sg13_hv_pmos", "in", "vdd", ("drain", "vdd"), 90e-6): 3}
    with open("tests/cases/units_extracted.spice") as stream:
        found = devices(merge.merge(stream.read(), counts))
    single = [words for words in found.values() if "DRAIN" in words[1:4]]
    assert len(single) == 3
    assert all(float(parameters(words)["ad"]) == pytest.approx(0.85e-12) for words in single)


def test_fingers_that_do_not_divide_among_instances_fail():
    counts = {("sg13_hv_pmos", "in", "vdd", ("mid", "vdd"), 90e-6): 3}
    with open("tests/cases/units_extracted.spice") as stream:
        with pytest.raises(NetlistError, match="do not divide"):
            merge.merge(stream.read(), counts)


def test_schematic_without_the_top_cell_fails():
    with pytest.raises(NetlistError, match="no schematic"):
        merge.schematic_instances([".subckt other A\n.ends\n"], "units")
