import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core_netlist  # noqa: E402
from core_netlist import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (CASES / "core_flat.spice").read_text()
HIER = (CASES / "core_hier.spice").read_text()


def changed_lines(before, after):
    old, new = before.split("\n"), after.split("\n")
    assert len(old) == len(new)
    return {number: line for number, (was, line) in enumerate(zip(old, new)) if was != line}


def line_of(text, start):
    return next(number for number, line in enumerate(text.split("\n")) if line.startswith(start))


# FLAT CORE

def test_flat_cut_renames_only_the_gates_on_the_net():
    after = core_netlist.core_copy(FLAT, cut="N1")
    changes = changed_lines(FLAT, after)
    assert changes == {
        line_of(FLAT, ".subckt yerzo_core"): ".subckt yerzo_core INP INN OUT VNR VDDA VSS N1 N1_CUT",
        line_of(FLAT, "X0 xmain_x1"): "X0 xmain_x1 N1_CUT xmain_ntail xmain_ntail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u",
        line_of(FLAT, "+ N1 xmain_ntail"): "+ N1_CUT xmain_ntail xmain_ntail sg13_hv_pmos",
    }


def test_flat_cut_keeps_drains_sources_capacitors_and_other_cells():
    after = core_netlist.core_copy(FLAT, cut="N1")
    for kept in ("X3 AOUT xswitches_b_t N1 VSS", "X4 N1 xswitches_b_b N1 VSS", "X8 N1 VSS cap_cmim",
                 "Cw0 N1 VSS", "Cw2 AOUT N1", "X1 VNR N1 VSS VSS sg13_hv_nmos"):
        assert kept in after


def test_flat_cut_of_n2_leaves_n1_alone():
    after = core_netlist.core_copy(FLAT, cut="N2")
    changes = changed_lines(FLAT, after)
    assert sorted(changes) == sorted([line_of(FLAT, ".subckt yerzo_core"), line_of(FLAT, "X5 ")])
    assert changes[line_of(FLAT, "X5 ")].startswith("X5 xnull_foldr N2_CUT xnull_ntail")


def test_cut_matches_the_net_in_any_case():
    after = core_netlist.core_copy(FLAT.replace(" N1 ", " n1 "), cut="N1")
    assert "X0 xmain_x1 N1_CUT xmain_ntail" in after
    assert after.split("\n")[line_of(FLAT, ".subckt yerzo_core")].endswith("VSS N1 N1_CUT")


def test_continued_subckt_line_gets_the_ports_at_its_end():
    text = FLAT.replace(".subckt yerzo_core INP INN OUT VNR VDDA VSS", ".subckt yerzo_core INP INN OUT\n+ VNR VDDA VSS")
    after = core_netlist.core_copy(text, cut="N1")
    assert "\n+ VNR VDDA VSS N1 N1_CUT\n" in after


def test_expose_adds_only_the_port():
    after = core_netlist.core_copy(FLAT, expose=["AOUT"])
    assert changed_lines(FLAT, after) == {line_of(FLAT, ".subckt yerzo_core"): ".subckt yerzo_core INP INN OUT VNR VDDA VSS AOUT"}


def test_cut_and_expose_keep_their_order():
    after = core_netlist.core_copy(FLAT, cut="N2", expose=["AOUT", "N1"])
    assert ".subckt yerzo_core INP INN OUT VNR VDDA VSS N2 N2_CUT AOUT N1\n" in after


def test_wiring_sums_every_capacitor_on_the_net_once():
    assert core_netlist.wiring(FLAT, "AOUT") == pytest.approx(3.2e-15 + 1.5e-15 + 0.4e-15, rel=1e-9)
    assert core_netlist.wiring(FLAT, "N1") == pytest.approx(2.5e-15 + 1.5e-15, rel=1e-9)


def test_wiring_counts_estimated_loads_and_skips_a_capacitor_on_one_net():
    text = FLAT.replace("Cw5 OUT VSS 6e-14", "Cw5 AOUT AOUT 6e-14\nXCw_aout AOUT VSS cparasitic c=4f")
    assert core_netlist.wiring(text, "AOUT") == pytest.approx(9.1e-15, rel=1e-9)


def test_wiring_of_a_schematic_core_is_zero():
    assert core_netlist.wiring(HIER, "AOUT") == 0


# HIERARCHICAL CORE

def test_hierarchical_cut_renames_the_terminal_of_the_main_amplifier():
    after = core_netlist.core_copy(HIER, cut="N1")
    assert changed_lines(HIER, after) == {
        line_of(HIER, ".subckt yerzo_core"): ".subckt yerzo_core INP INN OUT VNR VDDA VSS N1 N1_CUT",
        line_of(HIER, "Xmain "): "Xmain INP INN N1_CUT VNR OUT VDDA VSS yerzo_main_amp",
    }


def test_hierarchical_cut_follows_the_gate_two_levels_down():
    after = core_netlist.core_copy(HIER, cut="N2")
    assert changed_lines(HIER, after) == {
        line_of(HIER, ".subckt yerzo_core"): ".subckt yerzo_core INP INN OUT VNR VDDA VSS N2 N2_CUT",
        line_of(HIER, "Xnull "): "Xnull AP INN N2_CUT VNR AOUT VDDA VSS yerzo_null_amp",
    }


def test_instance_with_gates_and_drains_on_the_net_fails():
    text = HIER.replace("XMcasr AOUT VCN FOLDR VSS", "XMcasr N2 VCN FOLDR VSS")
    with pytest.raises(NetlistError, match="gates and to other terminals"):
        core_netlist.core_copy(text, cut="N2")


def test_flatness():
    assert core_netlist.Circuit(FLAT).is_flat("yerzo_core")
    assert not core_netlist.Circuit(HIER).is_flat("yerzo_core")


# FAULTS

def test_netlist_without_the_core_fails():
    with pytest.raises(NetlistError, match="no .subckt yerzo_core"):
        core_netlist.core_copy(FLAT.replace("yerzo_core", "yerzo_other"), cut="N1")


def test_core_without_the_net_fails():
    with pytest.raises(NetlistError, match="no net N3"):
        core_netlist.core_copy(FLAT, cut="N3")
    with pytest.raises(NetlistError, match="no net N3"):
        core_netlist.core_copy(HIER, expose=["N3"])
    with pytest.raises(NetlistError, match="no net N3"):
        core_netlist.wiring(FLAT, "N3")


def test_net_with_no_gate_fails():
    with pytest.raises(NetlistError, match="no gate"):
        core_netlist.core_copy(FLAT, cut="AOUT")


def test_exposing_a_port_or_reusing_a_cut_name_fails():
    with pytest.raises(NetlistError, match="already a port"):
        core_netlist.core_copy(FLAT, expose=["OUT"])
    with pytest.raises(NetlistError, match="already has a net N1_CUT"):
        core_netlist.core_copy(FLAT.replace("Cw0 N1 VSS", "Cw0 N1_CUT VSS"), cut="N1")


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError, match="no .ends"):
        core_netlist.core_copy(FLAT.replace(".ends yerzo_core", ""), cut="N1")
    with pytest.raises(NetlistError, match="continues nothing"):
        core_netlist.core_copy("+ w=1u\n" + FLAT, cut="N1")
    with pytest.raises(NetlistError, match="not a number"):
        core_netlist.wiring(FLAT.replace("3.2e-15", "big"), "AOUT")
    with pytest.raises(NetlistError, match="8 nodes and yerzo_main_amp 7 ports"):
        core_netlist.core_copy(HIER.replace("Xmain INP INN N1", "Xmain EXTRA INP INN N1"), cut="N1")


# DECK AND FIGURES

def test_flat_names_follow_the_core_instance_only():
    deck = ".nodeset v(xcore.xswitches.ph_b)=0 v(xcore.n2)=1.2 v(xother.xa.n)=1 v(xcore.xshift_ph.in_b)=0"
    assert core_netlist.flat_names(deck, ["Xcore"]) == (
        ".nodeset v(xcore.xswitches_ph_b)=0 v(xcore.n2)=1.2 v(xother.xa.n)=1 v(xcore.xshift_ph_in_b)=0")


def test_figures_asked_are_the_echoed_names():
    deck = 'echo "loop_re_lf = $&re_lf"\n  echo "pm_deg = $&pm"\necho "error: never"\necho "note: estimate"'
    assert core_netlist.figures_asked(deck) == ["loop_re_lf", "pm_deg"]


def test_figures_found_take_the_last_number():
    output = "pm_deg = 12\nloop_re_lf = 3.5E+03\npm_deg = 61.5\n"
    assert core_netlist.figures_found(output, ["pm_deg", "loop_re_lf"]) == {"pm_deg": 61.5, "loop_re_lf": 3500}


def test_missing_or_empty_figure_fails():
    with pytest.raises(NetlistError, match="pm_deg"):
        core_netlist.figures_found("loop_re_lf = 3\n", ["loop_re_lf", "pm_deg"])
    with pytest.raises(NetlistError, match="aout_op_v"):
        core_netlist.figures_found("aout_op_v = \n", ["aout_op_v"])
    with pytest.raises(NetlistError, match="en_1khz_nv"):
        core_netlist.figures_found("en_1khz_nv = nan\n", ["en_1khz_nv"])


# WHOLE COMMAND, WITH A STAND-IN FOR NGSPICE

DECK = """Test deck
.param vin=0
Xcore inp inn out vnr vdda 0 n1_sw n1_amp yerzo_core
.nodeset v(xcore.xswitches.ph_b)=0
.control
echo "pm_deg = $&pm"
echo "loop_re_lf = $&re"
.endc
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "run").mkdir()
    (tmp_path / "cells.spice").write_text(FLAT)
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
    (tmp_path / "deck.sp").write_text(DECK)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    def fake_ngspice(output, code=0):
        script = tmp_path / "bin" / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)

    return tmp_path, fake_ngspice


def test_command_writes_the_deck_and_prints_the_figures(bench, monkeypatch, capsys):
    folder, fake_ngspice = bench
    fake_ngspice("Note: gmin stepping\npm_deg = 61.5\nloop_re_lf = 1.2e+04")
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1", "--wiring", "AOUT"])
    assert core_netlist.main() == 0
    printed = capsys.readouterr().out.split("\n")
    assert "pm_deg = 61.5" in printed and "loop_re_lf = 12000" in printed
    assert "c_aout_wiring_ff = 5.1" in printed
    deck = (folder / "run" / "run.sp").read_text().split("\n")
    assert deck[:3] == ["Test deck", f'.include "{folder / "header.spice"}"', '.include "core_netlist.spice"']
    assert ".nodeset v(xcore.xswitches_ph_b)=0" in deck
    assert deck.count(".end") == 1
    assert "VSS N1 N1_CUT" in (folder / "run" / "core_netlist.spice").read_text()


@pytest.mark.parametrize("output, code", [
    ("pm_deg = 61.5\nloop_re_lf = 1.2e+04", 1),
    ("Error: singular matrix\npm_deg = 61.5\nloop_re_lf = 1.2e+04", 0),
    ("doAnalyses: TRAN: Timestep too small\npm_deg = 61.5\nloop_re_lf = 1.2e+04", 0),
    ("Note: Transient op started\nNote: Transient op finished successfully\npm_deg = 61.5\nloop_re_lf = 1.2e+04", 0),
    ("loop_re_lf = 1.2e+04\nerror: the loop gain never falls through 0 dB", 0),
    ("loop_re_lf = 1.2e+04", 0),
])
def test_failed_run_or_missing_figure_exits_non_zero(bench, monkeypatch, capsys, output, code):
    folder, fake_ngspice = bench
    fake_ngspice(output, code)
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1"])
    assert core_netlist.main() == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_command_outside_signoff_fails(bench, monkeypatch):
    folder, _ = bench
    monkeypatch.delenv("SIGNOFF_NETLIST")
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1"])
    assert core_netlist.main() == 1


def test_command_on_a_netlist_without_the_core_fails(bench, monkeypatch):
    folder, fake_ngspice = bench
    fake_ngspice("pm_deg = 61.5\nloop_re_lf = 1.2e+04")
    (folder / "cells.spice").write_text(FLAT.replace("yerzo_core", "yerzo_other"))
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1"])
    assert core_netlist.main() == 1


def test_included_netlist_is_read_in(tmp_path):
    (tmp_path / "core.spice").write_text(FLAT)
    (tmp_path / "cells.spice").write_text(f'* The cells of bench azloop_fast\n.include "{tmp_path / "core.spice"}"\n')
    text = core_netlist.read_netlist(tmp_path / "cells.spice")
    assert "X0 xmain_x1 N1_CUT" in core_netlist.core_copy(text, cut="N1")


def test_missing_included_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "gone.spice"\n')
    with pytest.raises(NetlistError, match="no netlist at"):
        core_netlist.read_netlist(tmp_path / "cells.spice")


def test_ignored_nodeset_is_noted(bench, monkeypatch, capsys):
    folder, fake_ngspice = bench
    fake_ngspice("Warning : Nodeset on non-existent node - xcore.xswitches_ph_b, ignored\npm_deg = 61.5\nloop_re_lf = 3")
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1"])
    assert core_netlist.main() == 0
    assert "note: ngspice ignored the nodesets of xcore.xswitches_ph_b" in capsys.readouterr().out


def test_parameter_from_signoff_follows_the_deck_default(bench, monkeypatch, capsys):
    folder, fake_ngspice = bench
    fake_ngspice("pm_deg = 61.5\nloop_re_lf = 1.2e+04")
    (folder / "deck.sp").write_text(DECK.replace(".param vin=0", ".param vin=0 noise_gain=10"))
    monkeypatch.setenv("SIGNOFF_NOISE_GAIN", "50")
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1", "--param", "noise_gain"])
    assert core_netlist.main() == 0
    deck = (folder / "run" / "run.sp").read_text().split("\n")
    assert deck.index(".param noise_gain=50") > deck.index(".param vin=0 noise_gain=10")
    assert deck[-2:] == [".end", ""]


@pytest.mark.parametrize("setting", [None, "", "fifty", "5,0"])
def test_missing_or_garbled_parameter_fails(bench, monkeypatch, setting):
    folder, fake_ngspice = bench
    fake_ngspice("pm_deg = 61.5\nloop_re_lf = 1.2e+04")
    if setting is None:
        monkeypatch.delenv("SIGNOFF_NOISE_GAIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NOISE_GAIN", setting)
    monkeypatch.setattr(sys, "argv", ["core_netlist.py", str(folder / "deck.sp"), "--cut", "N1", "--param", "noise_gain"])
    assert core_netlist.main() == 1
