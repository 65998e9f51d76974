import re

import pytest

from ostium import coupling
from ostium.coupling import NetlistError

CASES = "tests/cases"
PASS = f"{CASES}/coupling_pass.spice"
CONTINUATION = f"{CASES}/coupling_continuation.spice"
MISSING_SUM = f"{CASES}/coupling_missing_sum.spice"


def read(path):
    with open(path) as stream:
        return stream.read()


def attofarads(totals):
    return {victim: {net: value * 1e18 for net, value in values.items()} for victim, values in totals.items()}


def printed(capsys, argv):
    status = coupling.main(argv)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def without_net(text, net):
    """The channel's body with every terminal on one net renamed to a name Magic makes up."""
    head, body = text.split(".subckt channel", 1)
    header, body = body.split("\n", 1)
    body = re.sub(rf"(?<=\s){re.escape(net)}(?=\s)", "a_1210_n340#", body, flags=re.I)
    return f"{head}.subckt channel{header}\n{body}"


# PASSING EXTRACTION
def test_pairs_sum_in_either_order_and_ignore_other_cells():
    totals = attofarads(coupling.coupling(read(PASS)))
    assert totals["sum"]["clk"] == pytest.approx(15.0)
    assert totals["sum"]["xswitch_pair_dhigh"] == pytest.approx(2.5)
    assert totals["sum"]["xff_net5"] == pytest.approx(1.0)
    assert totals["out"]["cmp"] == pytest.approx(40.0)
    assert totals["out"]["d"] == pytest.approx(7.0)
    assert totals["out"]["xcomparator_shift"] == pytest.approx(15.0)


def test_capacitor_cell_counts_and_mim_plate_to_fb_does_not():
    totals = attofarads(coupling.coupling(read(PASS)))
    assert totals["out"]["xswitch_pair_dbar"] == pytest.approx(20.0)
    assert sum(totals["sum"].values()) == pytest.approx(18.5)
    assert sum(totals["out"].values()) == pytest.approx(82.0)


def test_every_flip_flop_net_gets_a_figure(capsys):
    status, figures, _ = printed(capsys, [PASS])
    assert status == 0
    for net in ("clkneg", "net1", "net5", "net12"):
        assert f"coupling_sum_xff_{net}_af" in figures
        assert f"coupling_out_xff_{net}_af" in figures


def test_command_prints_every_pair_and_the_totals(capsys):
    status, figures, _ = printed(capsys, [PASS])
    assert status == 0
    assert figures["coupling_sum_clk_af"] == pytest.approx(15.0)
    assert figures["coupling_out_xswitch_pair_dbar_af"] == pytest.approx(20.0)
    assert figures["coupling_sum_total_af"] == pytest.approx(18.5)
    assert figures["coupling_out_total_af"] == pytest.approx(82.0)
    for victim in ("sum", "out"):
        for net in coupling.SWITCHING + coupling.COMPARATOR:
            assert f"coupling_{victim}_{net.lower()}_af" in figures


def test_command_reads_the_signoff_netlist(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", PASS)
    status, figures, _ = printed(capsys, [])
    assert status == 0
    assert figures["coupling_out_total_af"] == pytest.approx(82.0)


# CONTINUATIONS AND SUFFIXES
def test_continuation_lines_and_mixed_suffixes():
    totals = attofarads(coupling.coupling(read(CONTINUATION)))
    assert totals["sum"]["clk"] == pytest.approx(15.0)
    assert totals["sum"]["xswitch_pair_dhigh"] == pytest.approx(2.5)
    assert totals["sum"]["xcomparator_gain"] == pytest.approx(1.0)
    assert totals["sum"]["xff_net5"] == pytest.approx(1.0)
    assert totals["out"]["cmp"] == pytest.approx(40.0)
    assert totals["out"]["xcomparator_shift"] == pytest.approx(15.0)
    assert totals["out"]["d"] == pytest.approx(7.0)
    assert totals["out"]["xswitch_pair_dbar"] == pytest.approx(20.0)
    assert totals["out"]["xcomparator_left"] == pytest.approx(1.0)
    assert sum(totals["sum"].values()) == pytest.approx(19.5)
    assert sum(totals["out"].values()) == pytest.approx(83.0)


@pytest.mark.parametrize("text, farads", [
    ("2.2e-17", 2.2e-17), ("1.5f", 1.5e-15), ("250a", 250e-18), ("0.3p", 0.3e-12), ("4n", 4e-9),
    ("2u", 2e-6), ("3m", 3e-3), ("1meg", 1e6), ("1.5fF", 1.5e-15), ("1E-18", 1e-18), (".5F", 0.5e-15),
])
def test_number_suffixes(text, farads):
    assert coupling.number(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1..2", "abc", "1e-15$"])
def test_number_rejects_garbage(text):
    with pytest.raises(NetlistError):
        coupling.number(text)


# MISSING NETS
def test_missing_sum_fails(capsys):
    with pytest.raises(NetlistError, match="SUM"):
        coupling.coupling(read(MISSING_SUM))
    status, figures, error = printed(capsys, [MISSING_SUM])
    assert status != 0
    assert figures == {}
    assert "SUM" in error


@pytest.mark.parametrize("net", coupling.REQUIRED + coupling.SWITCHING[3:] + coupling.COMPARATOR)
def test_every_named_net_must_be_on_an_element(net):
    with pytest.raises(NetlistError, match=re.escape(net)):
        coupling.coupling(without_net(read(PASS), net))


def test_flip_flop_without_inner_nets_fails():
    text = re.sub(r"\bxff_", "ff_", read(PASS))
    with pytest.raises(NetlistError, match="xff_"):
        coupling.coupling(text)


def test_netlist_without_channel_fails():
    text = read(PASS).replace(".subckt channel", ".subckt channel_old").replace(".ends channel", ".ends")
    with pytest.raises(NetlistError, match="no subcircuit channel"):
        coupling.coupling(text)


def test_missing_file_and_no_netlist_fail(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert printed(capsys, [])[0] == 1
    assert printed(capsys, [str(tmp_path / "none.spice")])[0] == 1


# UNREADABLE LINES
def channel_with(line):
    return read(PASS).replace(".ends channel", f"{line}\n.ends channel")


@pytest.mark.parametrize("line", [
    "Cx SUM CLK junk",
    "Cx SUM CLK",
    "Cx OUT xff_net5 1f 2f",
    "Cx sum xcomparator_gain -1f",
    "Xcx OUT xswitch_pair_dlow cparasitic w=1u",
    "Ex SUM 0 CLK 0 1",
    "Qx OUT D VSS npn13G2",
])
def test_unreadable_line_on_a_named_net_fails(line):
    with pytest.raises(NetlistError, match="line"):
        coupling.coupling(channel_with(line))


def test_unreadable_line_elsewhere_is_left_alone():
    totals = coupling.coupling(channel_with("Ex VDDA 0 VINT 0 1"))
    assert sum(totals["out"].values()) * 1e18 == pytest.approx(82.0)


def test_mim_between_a_switching_net_and_sum_fails():
    with pytest.raises(NetlistError, match="MIM"):
        coupling.coupling(channel_with("X99 CLK SUM cap_cmim l=5u w=5u"))
