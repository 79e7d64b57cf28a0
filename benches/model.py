#!/usr/bin/env python3
"""The real-number model's fast-range wake-up against the transistors' at one corner."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import core_netlist  # noqa: E402
from core_netlist import CORE, Circuit, NetlistError  # noqa: E402
from measure import wake  # noqa: E402

DECKS = ROOT / "benches" / "model"
ANALOG = ROOT / "cells" / "yerzo_analog.spice"
BIAS = ROOT / "cells" / "yerzo_bias.spice"
SEQUENCER = ROOT / "build" / "seq" / "yerzo_sequencer"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_SOURCES = [ROOT / "model" / "yerzo_cosim.sv", ROOT / "model" / "yerzo_model.sv", ROOT / "rtl" / "yerzo_sequencer.sv"]

# Mismatch sample 28 of signoff's numbering starts the extracted core at tt with about -1.7 mV of
# raw offset on A1 and -1.3 mV on A2, so both amplifiers need their nulls and the output settles
# only after PHR release, on both sides. The row itself runs on nominal models, so the bench
# switches the header to the kit's mismatch sections and sets the seed.
SAMPLE = 28
MISMATCH_LIBRARIES = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")

STEP_S = 10e-9
VIN_V = 0.020  # as wake_fast
FINAL_PERIODS = 3


class BenchError(RuntimeError):
    pass


# HEADER AND CIRCUIT

def mismatch_header(text, seed):
    """The header with its MOS, resistor, capacitor and HBT corners in their mismatch sections and
    the given seed, as signoff writes it for a mismatch sample."""
    changed = 0

    def section(match):
        nonlocal changed
        changed += 1
        name = match[3] if match[3].lower().endswith("_mismatch") else match[3] + "_mismatch"
        return match[1] + name

    pattern = rf"(?im)^(\.lib\s+\S*({'|'.join(MISMATCH_LIBRARIES)})\.lib\s+)(\w+)[ \t]*$"
    text = re.sub(pattern, section, text)
    if changed != len(MISMATCH_LIBRARIES):
        raise BenchError(f"the header names {changed} of the {len(MISMATCH_LIBRARIES)} corner libraries with mismatch sections")
    text, seeds = re.subn(r"(?im)^(\.option\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if seeds == 0:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    elif seeds > 1:
        raise BenchError("the header sets the seed more than once")
    return text


def analog_copy(text, added):
    """yerzo_analog with the nets added to the core's ports brought out, in that order, as its own
    last ports."""
    if not added:
        return text
    circuit = Circuit(text)
    cores = [(statement, model) for statement, _, model in circuit.elements("yerzo_analog")
             if model and model.lower() == CORE]
    if len(cores) != 1:
        raise NetlistError(f"yerzo_analog holds {len(cores)} instances of {CORE}, not one")
    statement = cores[0][0]
    model = statement.positional()[-1]
    head = circuit.subcircuit("yerzo_analog")[0].positional()[-1]
    nets = " ".join(added)
    changes = [(model, f"{nets} {model.text}"), (head, f"{head.text} {nets}")]
    return "\n".join(core_netlist.edit(circuit.lines, changes))


def cells(netlist, cuts=()):
    """Every subcircuit that a deck around the macro needs: the core from the netlist with its cuts,
    the macro's own netlist, and the bias block and the kit's cells where the netlist lacks them."""
    core, added = netlist, []
    for net in cuts:
        core = core_netlist.core_copy(core, cut=net)
        added += [net, f"{net}_CUT"]
    defined = Circuit(netlist).subcircuits
    parts = [core, analog_copy(ANALOG.read_text(), added)]
    if "yerzo_bias" not in defined:
        parts.append(BIAS.read_text())
    if "sg13g2_buf_2" not in defined:
        parts.append(f".include {KIT_CELLS}")
    return "\n".join(parts) + "\n"


def deck_body(path, flat):
    """The deck's body with the project's includes read in, its own cells dropped and the core's inner
    nets named as in a flat core."""
    title, _, body = Path(path).read_text().partition("\n")
    body = "\n".join(line for line in body.split("\n")
                     if not re.match(r"\s*\.inc\w*\s+\$ROOT/cells/", line, re.I))
    body = core_netlist.inline(body, ROOT)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    if flat:
        body = core_netlist.flat_names(body, ["xmacro.xcore"])
    return title, body


# SIMULATION

def ngspice(folder, deck):
    """Runs the deck in its folder and returns the output. A failed run raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    failures = [line.strip() for line in output.split("\n") if core_netlist.FAILURE.search(line)]
    if done.returncode or failures:
        raise BenchError(f"ngspice failed ({(failures or [f'exit code {done.returncode}'])[0]}); see {folder / 'run.log'}")
    return output


def run_deck(name, folder, header, netlist, cuts=()):
    """A deck of benches/model, or else of benches, run around the macro with the core from the
    netlist, and the figures that it echoes."""
    path = DECKS / f"{name}.sp" if (DECKS / f"{name}.sp").is_file() else ROOT / "benches" / f"{name}.sp"
    title, body = deck_body(path, Circuit(netlist).is_flat(CORE))
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(netlist, cuts))
    output = ngspice(folder, f'{title}\n.include "{header}"\n.include "cells.spice"\n{body}\n.end\n')
    if ignored := re.findall(r"Nodeset on non-existent node - ([^,\s]+)", output):
        print(f"note: {name}: ngspice ignored the nodesets of {', '.join(dict.fromkeys(ignored))}")
    try:
        return core_netlist.figures_found(output, core_netlist.figures_asked(body)), folder
    except NetlistError as error:
        raise BenchError(f"{name}: {error}") from None


# MODEL

def model_parameters(phase_a, phase_b, clocked):
    """The model's parameters from the figures of the three block benches.

    Each loop is taken as its low-frequency gain over one pole, so its pole follows from the gain and
    the unity-gain frequency, and the model's time constant is that pole over the gain. The null loop
    also passes the stage's own pole, which is taken out first. N2's step at release is the one from
    which A2's own loop, settling as the model's does, leaves N2 where the clocked bench finds it at
    the end of the first phase A.

    The common mode moves OUT less VREF by G times A1's term plus what the stage itself leaves, since
    OUT follows VREF with a gain of G times the feedback ratio. That share is taken out, so that the
    model, which adds it back, gives the same OUT. A2's term is read on N2 as its offset is.
    """
    gain = phase_a["stage_gain"]
    loop_a, loop_b = phase_a["loop_a"], phase_b["loop_b"]
    for name, value in (("stage_gain", gain), ("f_stage_hz", phase_a["f_stage_hz"]),
                        ("f_unity_a_hz", phase_a["f_unity_a_hz"]), ("f_unity_b_hz", phase_b["f_unity_b_hz"]),
                        ("n2_from_ap", phase_a["n2_from_ap"])):
        if not value > 0:
            raise BenchError(f"{name} is {value}, so the model has no parameters to take from it")
    tau_stage = 1 / (2 * math.pi * phase_a["f_stage_hz"])
    a2_gain = phase_a["n2_from_ap"] * (1 + loop_a)

    omega_a = 2 * math.pi * phase_a["f_unity_a_hz"]
    if loop_a <= 1:
        raise BenchError(f"A2's own loop has a gain of {loop_a} at 1 Hz, so it never crosses unity")
    tau_null_a = math.sqrt(loop_a ** 2 - 1) / omega_a / loop_a
    null_a = phase_a["n2_op_v"]
    if not clocked["first_phase_a_s"] > 0:
        raise BenchError(f"the first phase A lasts {clocked['first_phase_a_s']} s")
    release = null_a + (clocked["n2_first_v"] - null_a) * math.exp(
        clocked["first_phase_a_s"] * (1 + loop_a) / (tau_null_a * loop_a))

    omega_b = 2 * math.pi * phase_b["f_unity_b_hz"]
    stage_pole = math.hypot(1, omega_b * tau_stage)
    if loop_b <= stage_pole:
        raise BenchError(f"the null loop has a gain of {loop_b} at 1 Hz, too low to cross unity past the stage's pole")
    tau_null_b = math.sqrt((loop_b / stage_pole) ** 2 - 1) / omega_b / loop_b

    return {
        "ALPHA1": phase_a["out_from_n1"] / gain,
        "VOS1_V": phase_a["out_op_v"] / gain,
        "STAGE_GAIN": gain,
        "STAGE_FEEDBACK": phase_a["stage_feedback"],
        "TAU_STAGE_S": tau_stage,
        "A2_GAIN": a2_gain,
        "ALPHA2": loop_a / a2_gain,
        "VOS2_V": phase_a["n2_op_v"] / phase_a["n2_from_ap"],
        "TAU_NULL_A_S": tau_null_a,
        "TAU_NULL_B_S": tau_null_b,
        "STEP_CA_V": clocked["step_ca_v"],
        "STEP_CB_V": clocked["step_cb_v"],
        "GAP_CA_V": clocked["gap_ca_v"],
        "GAP_CB_V": clocked["gap_cb_v"],
        "RELEASE_CA_V": release,
        "BIAS_DELAY_S": clocked["bias_delay_s"],
        "BIAS_TAU_S": clocked["bias_tau_s"],
        "CM1_V_PER_V": phase_a["out_from_cm"] / gain - phase_a["stage_feedback"] + 1 / gain,
        "CM2_V_PER_V": phase_a["n2_from_cm"] / phase_a["n2_from_ap"],
    }


def verilator_settings(parameters):
    """The -G options that set the model's step, input and parameters."""
    settings = {"STEP_S": STEP_S, "VIN_V": VIN_V, **parameters}
    return [f"-G{name}={float(value)!r}" for name, value in settings.items()]


def write_parameters(path, parameters):
    """The -G options, one a line, for a longer record built with the same model."""
    Path(path).write_text("\n".join(verilator_settings(parameters)) + "\n")


def build_model(folder, parameters):
    """yerzo_cosim with the parameters, built by ngspice's vlnggen into folder/yerzo_cosim.so."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", "yerzo_cosim",
               *verilator_settings(parameters), *map(str, MODEL_SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    # vlnggen names the library after the first source ending in .v, and ours end in .sv, so it writes .so
    library = folder / ".so"
    if done.returncode or "%Error" in done.stdout + done.stderr or not library.is_file():
        raise BenchError(f"the model did not build; see {folder / 'build.log'}")
    return library.rename(folder / "yerzo_cosim.so")


def settling(folder):
    try:
        return wake.measure(*wake.load(folder / "wake.txt"), final_periods=FINAL_PERIODS)
    except wake.RecordError as error:
        raise BenchError(f"{folder.name}: {error}") from None


def wake_error_pct(t_model, t_transistor):
    """The model's settling time less the transistors', in percent of the transistors'."""
    if not t_transistor > 0:
        raise BenchError(f"the transistors settle at {t_transistor} us, which gives no error to scale")
    return 100 * (t_model - t_transistor) / t_transistor


# BENCH

def environment(name):
    if not os.environ.get(name):
        raise BenchError(f"${name} is not set; this runs as a command bench under signoff")
    return os.environ[name]


def bench():
    netlist = core_netlist.read_netlist(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    vddd = float(environment("SIGNOFF_VDDD"))
    header = folder / "header_mismatch.spice"
    header.write_text(mismatch_header(Path(environment("SIGNOFF_HEADER")).read_text(), SAMPLE))
    if not SEQUENCER.is_file():
        raise BenchError(f"no sequencer at {SEQUENCER}; run make sequencer")
    figures = {}

    # BLOCK BENCHES
    phase_a, _ = run_deck("phase_a", folder, header, netlist, cuts=("N1", "N2", "AP"))
    phase_b, _ = run_deck("phase_b", folder, header, netlist, cuts=("N1",))
    clocked, _ = run_deck("clocked", folder, header, netlist)
    parameters = model_parameters(phase_a, phase_b, clocked)
    write_parameters(folder / "parameters.txt", parameters)

    # MODEL
    library = build_model(folder / "model", parameters)
    title, body = deck_body(DECKS / "model_wake.sp", flat=False)
    ngspice(library.parent, f"{title}\n.param vddd={vddd} step_period={STEP_S}\n{body}\n.end\n")
    model = settling(library.parent)

    # TRANSISTORS
    transistor, run = run_deck("wake_fast", folder, header, netlist)
    transistor.update(settling(run))

    t_release = transistor["t_release_us"]
    for side, figures_of in (("model", model), ("transistor", transistor)):
        if not figures_of["t_settle_us"] > t_release:
            raise BenchError(f"the {side} settles at {figures_of['t_settle_us']:.4g} us, "
                             f"not after PHR release at {t_release:.4g} us")

    figures.update({
        "alpha1": parameters["ALPHA1"],
        "alpha2": parameters["ALPHA2"],
        "a2_gain": parameters["A2_GAIN"],
        "vos1_uv": parameters["VOS1_V"] * 1e6,
        "vos2_uv": parameters["VOS2_V"] * 1e6,
        "tau_stage_us": parameters["TAU_STAGE_S"] * 1e6,
        "tau_null_a_us": parameters["TAU_NULL_A_S"] * 1e6,
        "tau_null_b_us": parameters["TAU_NULL_B_S"] * 1e6,
        "step_ca_uv": parameters["STEP_CA_V"] * 1e6,
        "step_cb_uv": parameters["STEP_CB_V"] * 1e6,
        "gap_ca_uv": parameters["GAP_CA_V"] * 1e6,
        "gap_cb_uv": parameters["GAP_CB_V"] * 1e6,
        "release_ca_mv": parameters["RELEASE_CA_V"] * 1e3,
        "bias_delay_us": parameters["BIAS_DELAY_S"] * 1e6,
        "bias_tau_us": parameters["BIAS_TAU_S"] * 1e6,
        "cm1_uv_per_v": parameters["CM1_V_PER_V"] * 1e6,
        "cm2_uv_per_v": parameters["CM2_V_PER_V"] * 1e6,
        "final_model_mv": model["signal_final_mv"],
        "final_transistor_mv": transistor["signal_final_mv"],
        "t_release_us": t_release,
        "t_settle_model_us": model["t_settle_us"],
        "t_settle_transistor_us": transistor["t_settle_us"],
        "wake_error_pct": wake_error_pct(model["t_settle_us"], transistor["t_settle_us"]),
    })
    return figures


def main():
    try:
        figures = bench()
    except (BenchError, NetlistError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
