import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import coupling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "coupling_small.spice"
SCRIPT = ROOT / "measure" / "coupling.py"


def rows(path=SMALL, **options):
    return {line: (to, ground) for line, to, ground in coupling.table(*coupling.read(path), **options)}


# KNOWN ANSWERS
def test_both_orders_and_scales_are_summed():
    to, ground = rows()["ph_h"]
    assert to["INP"] == pytest.approx(3.5, abs=1e-9)
    assert to["INN"] == pytest.approx(0.25, abs=1e-9)
    assert ground == pytest.approx(5.0, abs=1e-9)


def test_duplicates_are_summed():
    to, _ = rows()["xswitches_a_t"]
    assert to["INN"] == pytest.approx(0.8, abs=1e-9)
    assert to["N2"] == pytest.approx(1.5, abs=1e-9)


def test_continuation_and_atto():
    assert rows()["xswitches_b_t"][0]["N1"] == pytest.approx(0.7, abs=1e-9)


def test_only_logic_lines_are_rows():
    found = rows()
    assert set(found) == {"ph_h", "ph", "xswitches_a_t", "xswitches_b_t", "xswitches_sb1_t", "xshift_ph_node_set"}
    assert found["xshift_ph_node_set"][0]["X1"] == pytest.approx(0.05, abs=1e-9)
    assert found["ph"][0]["OUT"] == pytest.approx(0.1, abs=1e-9)


def test_worst_input_coupling_first():
    table = coupling.table(*coupling.read(SMALL))
    assert [row[0] for row in table[:2]] == ["ph_h", "xswitches_a_t"]


def test_limit():
    table = coupling.table(*coupling.read(SMALL))
    assert coupling.over(table, {"INP": 1.0, "INN": 1.0}) == [("ph_h", "INP", pytest.approx(3.5), 1.0)]
    assert coupling.over(table, {"INP": 4.0, "INN": 1.0}) == []


def test_command_prints_table_and_fails_on_limit():
    run = subprocess.run([sys.executable, str(SCRIPT), str(SMALL)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "ph_h" in run.stdout and "3.500" in run.stdout
    run = subprocess.run([sys.executable, str(SCRIPT), str(SMALL), "--limit", "INP=1"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "FAIL ph_h" in run.stdout


# INPUTS THAT MUST FAIL
def test_missing_netlist(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no netlist"):
        coupling.read(tmp_path / "absent.spice")
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert run.returncode == 2


def test_garbled_netlist():
    with pytest.raises(coupling.CouplingError, match="not a number"):
        coupling.read(CASES / "coupling_garbled.spice")
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "coupling_garbled.spice")], capture_output=True,
                         text=True)
    assert run.returncode == 2


def test_short_capacitor(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt core INP VSS\nCw0 INP ph_h\n.ends core\n")
    with pytest.raises(coupling.CouplingError, match="two nets and a value"):
        coupling.read(path)


def test_unterminated_subcircuit(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt core INP VSS\nCw0 INP ph_h 1f\n")
    with pytest.raises(coupling.CouplingError, match="no .ends"):
        coupling.read(path)


def test_absent_victim():
    with pytest.raises(coupling.CouplingError, match="no net vnr"):
        coupling.table(*coupling.read(SMALL), victims=coupling.VICTIMS + (("VNR", "vnr"),))
    run = subprocess.run([sys.executable, str(SCRIPT), str(SMALL), "--victims", "INP", "VNR"], capture_output=True,
                         text=True)
    assert run.returncode == 2
    assert "no net vnr" in run.stderr


def test_no_capacitor(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt core INP VSS\nX0 INP VSS VSS VSS sg13_hv_nmos w=1u l=1u\n.ends core\n")
    with pytest.raises(coupling.CouplingError, match="no capacitor"):
        coupling.read(path)


def test_floating_metal_is_a_line():
    found = rows(CASES / "coupling_floating.spice")
    to, ground = found["net_107_025_97_85_m3"]
    assert to["INP"] == pytest.approx(13.6)
    assert ground == pytest.approx(5.0)
    assert found["xswitches_sb1_t"][0]["INP"] == pytest.approx(0.3)


def test_floating_metal_over_the_limit_fails():
    assert coupling.main([str(CASES / "coupling_floating.spice"), "--limit", "INP=1"]) != 0
