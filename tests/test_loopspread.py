import pytest

from ostium import loopspread
from ostium.loopspread import SpreadError


def run_folder(root, name, seed, iin, balance_na, mismatch=True, rebuilt_na=None):
    folder = root / name
    folder.mkdir()
    models = ".lib /kit/cornerMOShv.lib mos_tt" + ("_mismatch" if mismatch else "")
    (folder / "header.spice").write_text(f"* tt\n{models}\n.option seed={seed} method=gear reltol=1e-4\n"
                                         f".param vdd=3.3\n.param iin={iin}\n")
    rebuilt_na = balance_na if rebuilt_na is None else rebuilt_na
    (folder / "command.log").write_text(f"cycles = 330\nwindow_cycles = 260\niin_rebuilt_na = {rebuilt_na}\n"
                                        f"iin_balance_na = {balance_na}\n")
    return folder


def test_offset_and_gain_of_paired_samples(tmp_path):
    run_folder(tmp_path, "a0", 11, "0", 0.5)
    run_folder(tmp_path, "a80", 11, "80n", 81.3)
    seed, applied, balance = loopspread.read_run(tmp_path / "a80")
    assert (seed, applied, balance) == (11, pytest.approx(80e-9), pytest.approx(81.3e-9))
    offsets, gains = loopspread.spread(loopspread.pairs([loopspread.read_run(tmp_path / "a0"), (seed, applied, balance)]))
    assert offsets == [pytest.approx(0.5e-9)]
    assert gains == [pytest.approx(100 * (80.8 / 80 - 1))]


def test_pairs_follow_the_seed_in_either_order():
    runs = [(2, 80e-9, 79e-9), (1, 0.0, 0.1e-9), (1, 80e-9, 80.5e-9), (2, 0.0, -0.2e-9)]
    assert loopspread.pairs(runs) == [(0.1e-9, 80.5e-9), (-0.2e-9, 79e-9)]
    assert loopspread.pairs(runs[::-1]) == [(0.1e-9, 80.5e-9), (-0.2e-9, 79e-9)]


def test_unpaired_seed_fails():
    with pytest.raises(SpreadError, match="lack"):
        loopspread.pairs([(1, 0.0, 0.0), (1, 80e-9, 80e-9), (2, 0.0, 0.0)])


def test_other_input_fails():
    with pytest.raises(SpreadError):
        loopspread.pairs([(1, 50e-9, 50e-9)])


def test_summary_of_a_known_sample():
    mean, sigma, mean_error, sigma_error = loopspread.summary([1.0, 2.0, 3.0, 4.0, 5.0])
    assert (mean, sigma) == (pytest.approx(3.0), pytest.approx(1.5811, abs=1e-4))
    assert mean_error == pytest.approx(1.5811 / 5 ** 0.5, abs=1e-4)
    assert sigma_error == pytest.approx(1.5811 / 8 ** 0.5, abs=1e-4)


def test_log_without_balance_fails(tmp_path):
    folder = run_folder(tmp_path, "a0", 3, "0", 0.0)
    (folder / "command.log").write_text("error: no rising edge of D\n")
    with pytest.raises(Exception, match="iin_balance_na"):
        loopspread.read_run(folder)


def test_command_skips_runs_without_samples_and_prints_the_spread(tmp_path, capsys):
    run_folder(tmp_path, "plain0", 1, "0", 9.0, mismatch=False)
    for seed, zero, high in ((1, 0.1, 80.2), (2, -0.1, 79.9), (3, 0.3, 80.6)):
        run_folder(tmp_path, f"s{seed}_0", seed, "0", zero)
        run_folder(tmp_path, f"s{seed}_80", seed, "80n", high)
    assert loopspread.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "samples = 3" in text and "offset_na_mean = 0.1000" in text


def test_command_without_runs_fails(tmp_path):
    assert loopspread.main([str(tmp_path)]) == 1


def test_rebuilt_current_within_one_step_of_the_balance_passes(tmp_path):
    # one step at +80 nA in 260 cycles is 205/260 = 0.788 nA
    run_folder(tmp_path, "a80", 4, "80n", 80.1, rebuilt_na=80.85)
    assert loopspread.read_run(tmp_path / "a80")[2] == pytest.approx(80.1e-9)


@pytest.mark.parametrize("rebuilt_na", [81.0, 79.2])
def test_rebuilt_current_beyond_one_step_of_the_balance_fails(tmp_path, rebuilt_na):
    run_folder(tmp_path, "a80", 4, "80n", 80.1, rebuilt_na=rebuilt_na)
    with pytest.raises(SpreadError, match="integrator step"):
        loopspread.read_run(tmp_path / "a80")


def test_step_bound_grows_with_the_input(tmp_path):
    # 0.6 nA off is within one step at +80 nA (0.788 nA) and beyond it at 0 nA (0.481 nA)
    run_folder(tmp_path, "a80", 5, "80n", 80.0, rebuilt_na=80.6)
    run_folder(tmp_path, "a0", 5, "0", 0.0, rebuilt_na=0.6)
    loopspread.read_run(tmp_path / "a80")
    with pytest.raises(SpreadError, match="integrator step"):
        loopspread.read_run(tmp_path / "a0")


def test_log_without_rebuilt_current_fails(tmp_path):
    folder = run_folder(tmp_path, "a0", 3, "0", 0.0)
    (folder / "command.log").write_text("window_cycles = 260\niin_balance_na = 0.0\n")
    with pytest.raises(Exception, match="iin_rebuilt_na"):
        loopspread.read_run(folder)
