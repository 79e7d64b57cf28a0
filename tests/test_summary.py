import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import summary  # noqa: E402
from summary import Source, SummaryError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = (CASES / "sim_power_lp_extracted.txt").read_text()
SCHEMATIC = (CASES / "sim_power_lp_schematic.txt").read_text()


def without_closing_line(text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Not a sign-off."))


# CAPTURED RUNS

def test_extracted_run():
    assert summary.figures(EXTRACTED, "power_lp")["idd_ma"] == pytest.approx(0.093301)
    found = summary.source(EXTRACTED, "power_lp")
    assert found == Source("tt", (), False, "extracted", ("sg13g2_buf_2", "yerzo_bias"))
    assert str(found) == "tt, no mismatch, yerzo_core extracted, schematic of sg13g2_buf_2 and yerzo_bias"


def test_schematic_run():
    assert summary.figures(SCHEMATIC, "power_lp")["idd_ma"] == pytest.approx(0.093029)
    found = summary.source(SCHEMATIC, "power_lp")
    assert found == Source("tt", (), False, "schematic", ("sg13g2_buf_2", "yerzo_bias"))
    assert "yerzo_core schematic" in str(found)


def test_mismatch_and_corner_are_read():
    text = EXTRACTED.replace("power_lp tt:", "power_lp ff_hot mismatch:")
    found = summary.source(text, "power_lp")
    assert (found.corner, found.mismatch) == ("ff_hot", True)


def test_conditions_on_top_of_the_corner_are_read():
    line = ("offset_fast tt rsource=1k: out_raw=1.0002, out_mean=1, ref_mean=1, out_max=1.0003, out_min=0.99975, "
            "inn_max=1.0013, inn_min=0.99788, vos_uv=1.7, vos_raw_uv=20.2, out_pp_mv=0.5106, inn_pp_mv=3.4399")
    text = line + "\n" + EXTRACTED.split("\n", 1)[1]
    assert summary.figures(text, "offset_fast")["vos_uv"] == pytest.approx(1.7)
    found = summary.source(text, "offset_fast")
    assert found.conditions == ("rsource=1k",)
    assert str(found).startswith("tt, rsource=1k, no mismatch, yerzo_core extracted")


def test_every_cell_extracted():
    text = EXTRACTED.replace("Schematic of sg13g2_buf_2, yerzo_bias;", "Extracted netlists;")
    assert summary.source(text, "power_lp") == Source("tt", (), False, "extracted")


def test_list_cut_short_names_the_core():
    text = SCHEMATIC.replace("yerzo_bias, yerzo_core;", "yerzo_core, yerzo_bias and 3 more;")
    found = summary.source(text, "power_lp")
    assert (found.core, found.unnamed) == ("schematic", 3)
    assert str(found).endswith("schematic of sg13g2_buf_2, yerzo_bias and 3 more")


# MISSING OR GARBLED OUTPUT

def test_list_cut_short_without_the_core_fails():
    text = EXTRACTED.replace("yerzo_bias;", "yerzo_bias and 3 more;")
    with pytest.raises(SummaryError, match="unknown"):
        summary.source(text, "power_lp")


@pytest.mark.parametrize("text", [
    (CASES / "sim_power_lp_garbled.txt").read_text(),
    without_closing_line(EXTRACTED),
    EXTRACTED + SCHEMATIC.splitlines(keepends=True)[-1],
    EXTRACTED.replace("Schematic of sg13g2_buf_2, yerzo_bias;", "Configured netlists;"),
    EXTRACTED.replace("yerzo_bias;", "yerzo bias!;"),
])
def test_missing_or_garbled_closing_line_fails(text):
    with pytest.raises(SummaryError, match="Not a sign-off|netlists|schematic cells"):
        summary.source(text, "power_lp")


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("power_lp tt:", "power_fast tt:"),
    EXTRACTED.replace("power_lp tt:", "power_lp tt vdd 3.0:"),
    EXTRACTED + EXTRACTED.splitlines(keepends=True)[0],
    "",
])
def test_missing_or_garbled_bench_line_fails(text):
    with pytest.raises(SummaryError, match="power_lp"):
        summary.source(text, "power_lp")


# WHOLE TABLE

def fake_run(closing_line=True):
    def run(bench):
        figures = ", ".join(f"{name}=1.5" for row_bench, name, *_ in summary.ROWS if row_bench == bench)
        text = EXTRACTED.replace("power_lp", bench).replace(EXTRACTED.splitlines()[0].split(": ", 1)[1], figures)
        text = text if closing_line else without_closing_line(text)
        return bench, text, text
    return run


def test_table_prints_the_source_once(monkeypatch, capsys):
    monkeypatch.setattr(summary, "run", fake_run())
    assert summary.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(summary.ROWS) + 2
    assert lines[-1] == "source: tt, no mismatch, yerzo_core extracted, schematic of sg13g2_buf_2 and yerzo_bias"


def test_table_without_closing_lines_fails(monkeypatch, capsys):
    monkeypatch.setattr(summary, "run", fake_run(closing_line=False))
    assert summary.main() == 1
    captured = capsys.readouterr()
    assert "source" not in captured.out
    assert "printed 0 lines 'Not a sign-off.'" in captured.err
