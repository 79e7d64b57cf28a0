import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (CASES / "core_flat.spice").read_text()
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 itl1=300
.temp 27
.param vdd=3.3
"""


# MISMATCH HEADER

def test_header_takes_the_mismatch_sections_and_the_seed():
    lines = model.mismatch_header(HEADER, 28).split("\n")
    assert lines[1:6] == [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch", f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
                          f".lib {MODELS}/cornerRES.lib res_typ_mismatch", f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
                          f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch"]
    assert lines[6] == f".lib {MODELS}/cornerDIO.lib dio_tt"
    assert lines[8] == ".option seed=28 method=gear reltol=1e-4 itl1=300"
    assert lines[9:] == HEADER.split("\n")[9:]


def test_header_of_other_corners():
    slow = HEADER.replace("mos_tt", "mos_ss").replace("res_typ", "res_wcs").replace("cap_typ", "cap_wcs").replace("hbt_typ", "hbt_wcs")
    text = model.mismatch_header(slow, 28)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert "mos_tt" not in text


def test_header_already_on_mismatch_keeps_one_suffix():
    text = model.mismatch_header(model.mismatch_header(HEADER, 5), 28)
    assert "mismatch_mismatch" not in text and text.count("_mismatch") == 5
    assert ".option seed=28 " in text and "seed=5" not in text


def test_header_without_a_seed_gets_one():
    text = model.mismatch_header(HEADER.replace("seed=1 ", ""), 28)
    assert text.rstrip().split("\n")[-1] == ".option seed=28"


def test_header_missing_a_library_or_garbled_fails():
    with pytest.raises(BenchError, match="4 of the 5"):
        model.mismatch_header(HEADER.replace(f".lib {MODELS}/cornerHBT.lib hbt_typ\n", ""), 28)
    with pytest.raises(BenchError, match="0 of the 5"):
        model.mismatch_header("* nothing here\n", 28)
    with pytest.raises(BenchError, match="more than once"):
        model.mismatch_header(HEADER + ".option seed=3\n", 28)


# CIRCUIT AROUND THE MACRO

ANALOG = model.ANALOG.read_text()


def test_analog_copy_brings_the_added_nets_out():
    after = model.analog_copy(ANALOG, ["N1", "N1_CUT", "AP", "AP_CUT"])
    old, new = ANALOG.split("\n"), after.split("\n")
    changed = {k: line for k, (was, line) in enumerate(zip(old, new)) if was != line}
    assert len(old) == len(new) and len(changed) == 2
    header, core = (changed[k] for k in sorted(changed))
    assert header.endswith("READY VDDA VDDD VSS N1 N1_CUT AP AP_CUT")
    assert core.startswith("Xcore ") and core.endswith("VDDA VDDD VSS N1 N1_CUT AP AP_CUT yerzo_core")


def test_analog_copy_without_cuts_is_the_same():
    assert model.analog_copy(ANALOG, []) == ANALOG


def test_analog_without_one_core_fails():
    with pytest.raises(model.NetlistError, match="0 instances"):
        model.analog_copy(ANALOG.replace(" yerzo_core", " yerzo_other"), ["N1"])


def test_cells_add_the_bias_and_kit_cells_only_where_missing():
    text = model.cells(FLAT, cuts=("N1",))
    assert ".subckt yerzo_core INP INN OUT VNR VDDA VSS N1 N1_CUT" in text
    assert "VSS N1 N1_CUT yerzo_core" in text
    assert text.count(".subckt yerzo_bias") == 1
    assert f".include {model.KIT_CELLS}" in text
    bare = FLAT.split(".ends yerzo_bias")[1]
    assert model.cells(bare).count(".subckt yerzo_bias") == 1


def test_deck_body_drops_cells_and_names_flat_nets(tmp_path):
    (tmp_path / "part.inc").write_text("Rpart a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"Title line\n.include $ROOT/cells/yerzo_core.spice\n.include {tmp_path}/part.inc\n"
                    ".save v(xmacro.xcore.xswitches.a_t) v(xmacro.xcore.n1)\n.end\n")
    title, body = model.deck_body(deck, flat=True)
    assert title == "Title line"
    assert "yerzo_core.spice" not in body and ".include" in body
    assert "v(xmacro.xcore.xswitches_a_t) v(xmacro.xcore.n1)" in body
    assert not re.search(r"(?m)^\.end\s*$", body)
    _, body = model.deck_body(deck, flat=False)
    assert "v(xmacro.xcore.xswitches.a_t)" in body


# PARAMETERS

TRUE = {"gain": 9.975, "feedback": 0.10002, "alpha1": 0.1007, "vos1": -1.7368e-3, "a2": 28284.0, "alpha2": 0.2963,
        "vos2": -1.3222e-3, "tau_stage": 0.2e-6, "tau_a": 0.27e-6, "tau_b": 0.8e-6, "release": 67e-3,
        "cm1": 199e-6, "cm2": -2.4e-6}
FIRST_PHASE_A = 0.99e-6


def figures(true=TRUE):
    """Bench figures that a circuit with exactly these parameters gives."""
    loop_a = true["a2"] * true["alpha2"]
    loop_b = true["a2"] * true["alpha1"] * true["gain"] * true["feedback"]
    n2_from_ap = true["a2"] / (1 + loop_a)
    pole_a = true["tau_a"] * loop_a
    pole_b = true["tau_b"] * loop_b
    omega_a = math.sqrt(loop_a ** 2 - 1) / pole_a
    # |L(jw)| = 1 with the stage's pole, solved for w by bisection
    low, high = 1.0, 1e9
    for _ in range(200):
        omega = math.sqrt(low * high)
        size = loop_b / math.hypot(1, omega * pole_b) / math.hypot(1, omega * true["tau_stage"])
        low, high = (omega, high) if size > 1 else (low, omega)
    phase_a = {"out_op_v": true["gain"] * true["vos1"], "n2_op_v": true["vos2"] * n2_from_ap, "stage_gain": true["gain"],
               "stage_feedback": true["feedback"], "f_stage_hz": 1 / (2 * math.pi * true["tau_stage"]),
               "out_from_n1": true["gain"] * true["alpha1"], "loop_a": loop_a, "f_unity_a_hz": omega_a / (2 * math.pi),
               "n2_from_ap": n2_from_ap,
               "out_from_cm": true["gain"] * (true["cm1"] + true["feedback"]) - 1, "n2_from_cm": true["cm2"] * n2_from_ap}
    phase_b = {"loop_b": loop_b, "f_unity_b_hz": low / (2 * math.pi)}
    null_a = phase_a["n2_op_v"]
    n2_first = null_a + (true["release"] - null_a) * math.exp(-FIRST_PHASE_A * (1 + loop_a) / (true["tau_a"] * loop_a))
    clocked = {"step_ca_v": -85e-6, "step_cb_v": -112e-6, "gap_ca_v": 240e-6, "gap_cb_v": 90e-6,
               "bias_delay_s": 20e-9, "bias_tau_s": 40e-9, "n2_first_v": n2_first, "first_phase_a_s": FIRST_PHASE_A}
    return phase_a, phase_b, clocked


def test_parameters_come_back_from_their_figures():
    found = model.model_parameters(*figures())
    expected = {"ALPHA1": TRUE["alpha1"], "VOS1_V": TRUE["vos1"], "STAGE_GAIN": TRUE["gain"], "STAGE_FEEDBACK": TRUE["feedback"],
                "TAU_STAGE_S": TRUE["tau_stage"], "A2_GAIN": TRUE["a2"], "ALPHA2": TRUE["alpha2"], "VOS2_V": TRUE["vos2"],
                "TAU_NULL_A_S": TRUE["tau_a"], "TAU_NULL_B_S": TRUE["tau_b"], "STEP_CA_V": -85e-6, "STEP_CB_V": -112e-6,
                "GAP_CA_V": 240e-6, "GAP_CB_V": 90e-6, "RELEASE_CA_V": TRUE["release"], "BIAS_DELAY_S": 20e-9,
                "BIAS_TAU_S": 40e-9, "CM1_V_PER_V": TRUE["cm1"], "CM2_V_PER_V": TRUE["cm2"]}
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_release_step_keeps_its_sign():
    found = model.model_parameters(*figures(dict(TRUE, release=-30e-3)))
    assert found["RELEASE_CA_V"] == pytest.approx(-30e-3, rel=1e-6)


def test_offsets_keep_their_signs():
    true = dict(TRUE, vos1=+0.9e-3, vos2=-2.0e-3)
    found = model.model_parameters(*figures(true))
    assert found["VOS1_V"] == pytest.approx(0.9e-3, rel=1e-9)
    assert found["VOS2_V"] == pytest.approx(-2.0e-3, rel=1e-9)


def test_common_mode_terms_keep_their_signs_and_lose_the_stage_share():
    found = model.model_parameters(*figures(dict(TRUE, cm1=-40e-6, cm2=+3e-6)))
    assert found["CM1_V_PER_V"] == pytest.approx(-40e-6, abs=1e-11)
    assert found["CM2_V_PER_V"] == pytest.approx(3e-6, rel=1e-9)

    # an OUT that follows VREF exactly leaves A1 with minus the stage's own share
    phase_a, phase_b, clocked = figures()
    found = model.model_parameters(dict(phase_a, out_from_cm=0.0), phase_b, clocked)
    assert found["CM1_V_PER_V"] == pytest.approx(1 / TRUE["gain"] - TRUE["feedback"], abs=1e-12)


def test_stage_pole_is_taken_out_of_the_null_loop():
    # A faster stage leaves the same null-loop figures with a smaller share for the stage
    slow = model.model_parameters(*figures(dict(TRUE, tau_stage=0.4e-6)))
    assert slow["TAU_NULL_B_S"] == pytest.approx(TRUE["tau_b"], rel=1e-6)
    phase_a, phase_b, clocked = figures()
    phase_a["f_stage_hz"] *= 2
    assert model.model_parameters(phase_a, phase_b, clocked)["TAU_NULL_B_S"] > TRUE["tau_b"]


def test_loop_that_never_crosses_unity_or_a_failed_figure_fails():
    phase_a, phase_b, clocked = figures()
    with pytest.raises(BenchError, match="A2's own loop"):
        model.model_parameters(dict(phase_a, loop_a=-8000.0), phase_b, clocked)
    with pytest.raises(BenchError, match="null loop"):
        model.model_parameters(phase_a, dict(phase_b, loop_b=-2800.0), clocked)
    with pytest.raises(BenchError, match="f_unity_b_hz"):
        model.model_parameters(phase_a, dict(phase_b, f_unity_b_hz=0.0), clocked)
    with pytest.raises(BenchError, match="first phase A"):
        model.model_parameters(phase_a, phase_b, dict(clocked, first_phase_a_s=-1e-6))
    with pytest.raises(KeyError):
        model.model_parameters(phase_a, {"loop_b": 2800.0}, clocked)


# COMPARISON

def test_wake_error_in_both_orders():
    assert model.wake_error_pct(11.99, 9.99) == pytest.approx(20.02, abs=0.01)
    assert model.wake_error_pct(9.99, 11.99) == pytest.approx(-16.68, abs=0.01)
    assert model.wake_error_pct(9.99, 9.99) == 0


def test_wake_error_without_a_transistor_time_fails():
    with pytest.raises(BenchError):
        model.wake_error_pct(9.99, 0.0)
    with pytest.raises(BenchError):
        model.wake_error_pct(9.99, float("nan"))


def test_model_defaults_match_between_its_two_files():
    pattern = r"parameter real (\w+)\s*=\s*([^,\s)]+)"
    own = dict(re.findall(pattern, (ROOT / "model" / "yerzo_model.sv").read_text()))
    top = dict(re.findall(pattern, (ROOT / "model" / "yerzo_cosim.sv").read_text()))
    assert own == top and len(own) > 10
    assert set(model.model_parameters(*figures())) <= set(own)


# RUNS, WITH A STAND-IN FOR NGSPICE

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")

    def install(output, code=0, creates=None):
        script = tmp_path / "bin" / "ngspice"
        make = f"touch '{creates}'\n" if creates else ""
        script.write_text(f"#!/bin/sh\n{make}cat <<'EOF'\n{output}\nEOF\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)

    return install


@pytest.mark.parametrize("output, code", [
    ("No. of Data Rows : 10", 1),
    ("Error: singular matrix", 0),
    ("doAnalyses: TRAN: Timestep too small", 0),
    ("error: the transient stopped at 1e-05 s, before 34u", 0),
])
def test_failed_simulation_raises(tmp_path, fake_ngspice, output, code):
    fake_ngspice(output, code)
    with pytest.raises(BenchError, match="ngspice failed"):
        model.ngspice(tmp_path / "run", "Title\n.end\n")


def test_model_that_does_not_build_raises(tmp_path, fake_ngspice):
    fake_ngspice("%Error: yerzo_model.sv:1: syntax error")
    with pytest.raises(BenchError, match="did not build"):
        model.build_model(tmp_path / "model", {"ALPHA1": 0.1})
    fake_ngspice("built nothing")
    with pytest.raises(BenchError, match="did not build"):
        model.build_model(tmp_path / "model", {"ALPHA1": 0.1})


def test_model_build_passes_every_parameter(tmp_path, fake_ngspice):
    fake_ngspice("done", creates=tmp_path / "model" / ".so")
    library = model.build_model(tmp_path / "model", {"ALPHA1": 0.1007, "VOS1_V": -1.7e-3})
    assert library == tmp_path / "model" / "yerzo_cosim.so" and library.is_file()
    command = (tmp_path / "model" / "build.log").read_text().split("\n")[0].split()
    assert command[:5] == ["ngspice", "vlnggen", "--", "--top-module", "yerzo_cosim"]
    assert {"-GSTEP_S=1e-08", "-GVIN_V=0.02", "-GALPHA1=0.1007", "-GVOS1_V=-0.0017"} <= set(command)


def test_parameters_file_holds_the_build_options(tmp_path):
    parameters = {"ALPHA1": 0.1007, "VOS1_V": -1.7368e-3, "CM1_V_PER_V": 1.99e-4}
    model.write_parameters(tmp_path / "parameters.txt", parameters)
    lines = (tmp_path / "parameters.txt").read_text().split("\n")
    assert lines == ["-GSTEP_S=1e-08", "-GVIN_V=0.02", "-GALPHA1=0.1007", "-GVOS1_V=-0.0017368",
                     "-GCM1_V_PER_V=0.000199", ""]
    assert lines[:-1] == model.verilator_settings(parameters)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="no record"):
        model.settling(tmp_path)


# THE MODEL ITSELF

SOURCES = [str(ROOT / "model" / "yerzo_cosim.sv"), str(ROOT / "model" / "yerzo_model.sv"), str(ROOT / "rtl" / "yerzo_sequencer.sv")]


def test_model_lints_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "yerzo_cosim", *SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr + done.stdout


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """OUT in microvolts from tests/cases/model_tb.sv: after power-down, after reset, then at the end of
    each phase A and phase B."""
    folder = tmp_path_factory.mktemp("model_tb")
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--Mdir", str(folder), "--top-module", "model_tb",
                           str(CASES / "model_tb.sv"), str(ROOT / "model" / "yerzo_model.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run([str(folder / "Vmodel_tb")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in done.stdout.split("\n") if re.fullmatch(r"(pd|reset|a|b) \d+", line)]
    return {"pd": int(lines[0][1]), "reset": int(lines[1][1]), "a": [int(w[1]) for w in lines[2::2]],
            "b": [int(w[1]) for w in lines[3::2]]}


# The testbench's parameters, with the stage much faster than a step.
BENCH = {"vin": 0.020, "alpha1": 0.1, "vos1": -1.5e-3, "gain": 9.98, "feedback": 0.1, "a2": 30000.0, "alpha2": 0.3,
         "vos2": -1.2e-3, "tau_b": 0.8e-6}


def test_model_holds_vref_in_power_down_and_its_raw_offset_in_reset(printed):
    assert printed["pd"] == 1_000_000
    assert printed["reset"] == pytest.approx(1e6 + 1e6 * BENCH["gain"] * (BENCH["vin"] + BENCH["vos1"]), abs=1)


def test_model_nulls_to_the_loop_equilibrium(printed):
    b = BENCH
    loop_a = b["a2"] * b["alpha2"]
    nulled = b["vin"] + b["vos2"] / (1 + loop_a)
    out = b["gain"] * (b["vin"] + b["vos1"] + b["alpha1"] * b["a2"] * nulled) / (1 + b["gain"] * b["alpha1"] * b["a2"] * b["feedback"])
    assert len(printed["a"]) == len(printed["b"]) == 20
    assert printed["a"][-1] == pytest.approx(1e6 + 1e6 * out, abs=1)
    assert printed["b"][-1] == pytest.approx(1e6 + 1e6 * out, abs=1)
    assert printed["reset"] < printed["b"][0] < printed["b"][1] < printed["b"][-1]


def test_model_null_loop_shrinks_each_phase_b_by_its_time_constant(printed):
    b = BENCH
    loop_b = b["a2"] * b["alpha1"] * b["gain"] * b["feedback"]
    expected = math.exp(-1e-6 * (1 + loop_b) / (b["tau_b"] * loop_b))
    final = printed["b"][-1]
    errors = [code - final for code in printed["b"][1:5]]
    for before, after in zip(errors, errors[1:]):
        assert after / before == pytest.approx(expected, rel=0.03)
