import shutil
from pathlib import Path

import pytest

from ostium import headroom
from ostium.headroom import HeadroomError

CASES = Path(__file__).parent / "cases"


def sweep(root, logs, corner="tt"):
    """A signoff sim folder with one run of the headroom bench per VINT."""
    for vint, case in logs.items():
        run = root / "spec" / "headroom" / f"{corner}_vint_{vint}"
        run.mkdir(parents=True)
        if case is not None:
            shutil.copy(CASES / case, run / "run.log")
    return root


def full(root):
    return sweep(root, {vint: f"headroom_{vint}.log" for vint in ("1.1", "1.5", "2.0")})


def test_known_crossings(tmp_path):
    runs = headroom.read_runs(full(tmp_path))
    points = {name: [(vint, figures[name]) for vint, figures in runs["tt"].items()] for name in headroom.MARGINS}
    assert headroom.crossings(points["cascr_margin_v"]) == [pytest.approx(1.15)]
    assert headroom.crossings(points["cmp_tail_margin_v"]) == [pytest.approx(1.9)]
    assert headroom.crossings(points["source_cascode_margin_v"]) == [pytest.approx(1.8)]


def test_device_that_never_crosses(tmp_path):
    runs = headroom.read_runs(full(tmp_path))
    assert headroom.crossings((vint, figures["sink_cascode_margin_v"]) for vint, figures in runs["tt"].items()) == []
    line = next(line for line in headroom.margin_table(runs) if "xsinkcascode" in line)
    assert line.split()[-1] == "none"


def test_table_prints_values_and_crossings(tmp_path, capsys):
    assert headroom.main([str(full(tmp_path))]) == 0
    out = capsys.readouterr().out
    line = next(line for line in out.split("\n") if "xmcascr" in line)
    assert line.split()[-4:] == ["-0.050", "+0.350", "+0.850", "1.15"]
    assert "VCN (IBIAS)" in out


def test_missing_log_fails(tmp_path, capsys):
    sweep(tmp_path, {"1.1": "headroom_1.1.log", "1.5": None, "2.0": "headroom_2.0.log"})
    with pytest.raises(HeadroomError, match="run.log does not exist"):
        headroom.read_runs(tmp_path)
    assert headroom.main([str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_missing_reported_vint_fails(tmp_path):
    sweep(tmp_path, {"1.1": "headroom_1.1.log", "1.5": "headroom_1.5.log"})
    with pytest.raises(HeadroomError, match="VINT = 2"):
        headroom.read_runs(tmp_path)


def test_garbled_log_fails(tmp_path, capsys):
    sweep(tmp_path, {"1.1": "headroom_1.1.log", "1.5": "headroom_garbled.log", "2.0": "headroom_2.0.log"})
    with pytest.raises(HeadroomError, match="cmp_tail_margin_v is not a number"):
        headroom.read_runs(tmp_path)
    assert headroom.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_empty_folder_fails(tmp_path):
    assert headroom.main([str(tmp_path)]) == 1


def test_nodeset_on_a_missing_node_fails(tmp_path):
    full(tmp_path)
    log = tmp_path / "spec" / "headroom" / "tt_vint_1.5" / "run.log"
    log.write_text("Warning : Nodeset on non-existent node - xswitchhigh.shifta, ignored\n" + log.read_text())
    with pytest.raises(HeadroomError, match="nodeset"):
        headroom.read_runs(tmp_path)


def test_transient_op_fallback_fails(tmp_path):
    full(tmp_path)
    log = tmp_path / "spec" / "headroom" / "tt_vint_2.0" / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n" + log.read_text())
    with pytest.raises(HeadroomError, match="transient op"):
        headroom.read_runs(tmp_path)
