import math

import pytest

from ostium import noise
from ostium.noise import SpectrumError

SECONDS = 2048 / 250e3


def spectrum(tmp_path, density, name="s.txt", low=0.01, high=1e6, points_per_decade=20):
    decades = math.log10(high / low)
    frequencies = [low * 10 ** (index / points_per_decade) for index in range(int(decades * points_per_decade) + 1)]
    path = tmp_path / name
    lines = ["frequency inoise_spectrum"] + [f"{f:.8e} {density(f):.8e}" for f in frequencies]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_white_noise_in_window_bandwidth(tmp_path):
    points = noise.read_spectrum(spectrum(tmp_path, lambda f: 1e-12))
    expected = 1e-12 * math.sqrt(1 / (2 * SECONDS) - noise.LOWEST_HZ)
    assert noise.window_noise(points, SECONDS) == pytest.approx(expected, rel=0.01)


def test_double_density_doubles_noise(tmp_path):
    one = noise.window_noise(noise.read_spectrum(spectrum(tmp_path, lambda f: 1e-12, "a.txt")), SECONDS)
    two = noise.window_noise(noise.read_spectrum(spectrum(tmp_path, lambda f: 2e-12, "b.txt")), SECONDS)
    assert two / one == pytest.approx(2.0, rel=1e-6)


def test_flicker_noise_closed_form(tmp_path):
    corner = 10.0
    points = noise.read_spectrum(spectrum(tmp_path, lambda f: 1e-12 * math.sqrt(corner / f), points_per_decade=40))
    found = noise.window_noise(points, SECONDS) ** 2
    step = 1e-3
    reference = sum(1e-24 * corner / f * noise.sinc_squared(f, SECONDS) * step
                    for f in (noise.LOWEST_HZ + step * (index + 0.5) for index in range(int(2000 / step))))
    assert found == pytest.approx(reference, rel=0.02)


def test_command_averages_switch_states(tmp_path, capsys):
    low = spectrum(tmp_path, lambda f: 1e-12, "d0.txt")
    high = spectrum(tmp_path, lambda f: math.sqrt(7) * 1e-12, "d1.txt")
    assert noise.main([str(low), str(high)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["current_pa"]) / float(lines["current_d0_pa"]) == pytest.approx(2.0, rel=1e-4)
    assert float(lines["bandwidth_hz"]) == pytest.approx(61.035, rel=1e-4)


def test_spectrum_starting_too_high_fails(tmp_path):
    with pytest.raises(SpectrumError):
        noise.window_noise(noise.read_spectrum(spectrum(tmp_path, lambda f: 1e-12, low=1.0)), SECONDS)


def test_garbled_spectrum_fails(tmp_path):
    path = spectrum(tmp_path, lambda f: 1e-12)
    lines = path.read_text().split("\n")
    lines[5] = "1.0e+00 nan-ish"
    path.write_text("\n".join(lines))
    with pytest.raises(SpectrumError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    assert noise.main([str(tmp_path / "none.txt"), str(tmp_path / "none.txt")]) == 1


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SpectrumError):
        noise.read_spectrum(path)
