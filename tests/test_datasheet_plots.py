import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402


def write_loop(path, unity_hz, second_pole_hz):
    """Integrator with a second pole: wrdata's columns of frequency, dB, frequency, degrees."""
    frequency = np.logspace(1, 9, 321)
    loop = unity_hz / (1j * frequency) / (1 + 1j * frequency / second_pole_hz)
    rows = np.column_stack([frequency, 20 * np.log10(abs(loop)), frequency, np.degrees(np.angle(loop))])
    np.savetxt(path, rows)


def test_loop_unity_gain_and_margin_of_a_known_loop(tmp_path):
    # With the second pole at twice the integrator's unity frequency the loop crosses 0 dB at
    # 0.786 of it, with 180 - 90 - atan(0.393) = 68.5 degrees left.
    write_loop(tmp_path / "loop.txt", 5e6, 10e6)
    f_unity, margin = datasheet_plots.loop_plot(tmp_path / "loop.txt", tmp_path / "loop.png")
    exact = 5e6 * np.sqrt((np.sqrt(1 + 4 * (5e6 / 10e6) ** 2) - 1) / (2 * (5e6 / 10e6) ** 2))
    assert f_unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / 10e6)), abs=0.5)
    assert (tmp_path / "loop.png").stat().st_size > 0


def test_loop_margin_falls_with_a_lower_second_pole(tmp_path):
    write_loop(tmp_path / "wide.txt", 5e6, 20e6)
    write_loop(tmp_path / "narrow.txt", 5e6, 5e6)
    _, wide = datasheet_plots.loop_plot(tmp_path / "wide.txt", tmp_path / "wide.png")
    _, narrow = datasheet_plots.loop_plot(tmp_path / "narrow.txt", tmp_path / "narrow.png")
    assert wide > 75 > 55 > narrow > 45


def test_loop_that_never_crosses_fails(tmp_path):
    frequency = np.logspace(1, 9, 50)
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, np.full(50, 20.0), frequency, np.full(50, -90.0)]))
    with pytest.raises(PlotError, match="never falls"):
        datasheet_plots.loop_plot(tmp_path / "loop.txt", tmp_path / "loop.png")


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "1 2 x 4\n"])
def test_garbled_or_missing_loop_record_fails(tmp_path, text):
    (tmp_path / "loop.txt").write_text(text)
    with pytest.raises((PlotError, ValueError)):
        datasheet_plots.loop_plot(tmp_path / "loop.txt", tmp_path / "loop.png")
    with pytest.raises(OSError):
        datasheet_plots.loop_plot(tmp_path / "none.txt", tmp_path / "loop.png")
