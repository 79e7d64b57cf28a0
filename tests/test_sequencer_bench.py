import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sequencer  # noqa: E402
from sequencer import BenchError  # noqa: E402

TABLE = "range  case  WAKE\nfast   PD 10 ns after rise  7  3.99\nFAIL at 1.000 us: PHR released late\n"


# COUNT

def test_count_reads_the_figure_among_other_lines():
    assert sequencer.count(TABLE + "bench_failures = 3\n- Verilator: $finish at 28ms\n", "bench_failures") == 3
    assert sequencer.count("reset_unknowns = 0\n", "reset_unknowns") == 0
    assert sequencer.count("  bench_failures=12  \n", "bench_failures") == 12


@pytest.mark.parametrize("output", [
    "",
    TABLE,
    "bench_failures = three\n",
    "bench_failures = -1\n",
    "bench_failures = 2.5\n",
    "bench_failures =\n",
    "bench_failures = 1\nbench_failures = 0\n",
    "bench_failures = 0\nreset_unknowns = 0\n",
    "reset_unknowns = 0\n",
])
def test_count_refuses_a_missing_garbled_or_extra_figure(output):
    with pytest.raises(BenchError):
        sequencer.count(output, "bench_failures")


# STEPS

def test_execute_returns_the_output_and_keeps_it_in_the_log(tmp_path):
    log = tmp_path / "step.log"
    assert sequencer.execute("echo", ["echo", "reset_unknowns = 0"], log) == "reset_unknowns = 0\n"
    assert log.read_text() == "reset_unknowns = 0\n"


def test_execute_fails_on_an_exit_code_or_a_missing_tool(tmp_path):
    with pytest.raises(BenchError, match="exited with code 1"):
        sequencer.execute("false", ["false"], tmp_path / "false.log")
    with pytest.raises(BenchError, match="could not start"):
        sequencer.execute("missing", ["no-such-simulator-here"], tmp_path / "missing.log")


# WHOLE RUN

def fake_steps(outputs, broken=None):
    """Stand-in for execute: each step returns its output, and the step named broken fails."""
    def execute(step, command, log):
        if step == broken:
            raise BenchError(f"{step} exited with code 1; see {log}")
        return outputs.get(step, "")
    return execute


GOOD = {"the Verilator bench": TABLE + "bench_failures = 2\n", "the Icarus reset test": "reset_unknowns = 0\n"}


def run_main(monkeypatch, capsys, tmp_path, execute, model=None):
    if model is None:
        model = tmp_path / "yerzo_model.sv"
        model.write_text("module yerzo_model; endmodule\n")
    monkeypatch.setattr(sequencer, "execute", execute)
    code = sequencer.main(["--model", str(model), "--work", str(tmp_path / "work")])
    return code, capsys.readouterr()


def test_run_prints_both_figures_last_in_order(monkeypatch, capsys, tmp_path):
    code, printed = run_main(monkeypatch, capsys, tmp_path, fake_steps(GOOD))
    assert code == 0
    assert printed.out.splitlines()[-2:] == ["bench_failures = 2", "reset_unknowns = 0"]
    assert "FAIL at 1.000 us: PHR released late" in printed.out


def test_run_keeps_the_two_figures_apart(monkeypatch, capsys, tmp_path):
    swapped = {"the Verilator bench": "bench_failures = 0\n", "the Icarus reset test": "reset_unknowns = 5\n"}
    code, printed = run_main(monkeypatch, capsys, tmp_path, fake_steps(swapped))
    assert code == 0
    assert printed.out.splitlines()[-2:] == ["bench_failures = 0", "reset_unknowns = 5"]


@pytest.mark.parametrize("broken", ["the Verilator build", "the Verilator bench", "the Icarus build",
                                    "the Icarus reset test"])
def test_a_failed_step_exits_non_zero_and_prints_no_figure(monkeypatch, capsys, tmp_path, broken):
    code, printed = run_main(monkeypatch, capsys, tmp_path, fake_steps(GOOD, broken))
    assert code != 0
    assert not any(sequencer.FIGURE.match(line) for line in printed.out.splitlines())
    assert not any(sequencer.FIGURE.match(line) for line in printed.err.splitlines())
    assert broken in printed.err


def test_a_bench_that_prints_no_figure_fails(monkeypatch, capsys, tmp_path):
    cut_short = dict(GOOD, **{"the Verilator bench": TABLE})
    code, printed = run_main(monkeypatch, capsys, tmp_path, fake_steps(cut_short))
    assert code != 0
    assert printed.out == ""


def test_a_missing_model_fails_before_any_build(monkeypatch, capsys, tmp_path):
    steps = []
    code, printed = run_main(monkeypatch, capsys, tmp_path, lambda step, command, log: steps.append(step) or "",
                             model=tmp_path / "absent.sv")
    assert code != 0
    assert steps == []
    assert "absent.sv" in printed.err
