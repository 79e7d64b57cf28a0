import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "stress_cells.spice"
TOP = CASES / "stress_top.inc"


def devices():
    return {device.name: device for device in stress.devices_of(TOP, [CELLS])}


def write_raw(path, names, columns, flags="real", points=None):
    data = np.column_stack(columns).astype("<f8")
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


# Five time points. xfirst.xmn sees 3.35 V gate to source at t1, xsecond.xmp -3.35 V drain to
# source at t3, and every other device stays at or under 3.0 V.
WAVES = {
    "a": [0.0, 3.35, 0.0, 0.0, 0.0],
    "xdut.mid": [3.0, 0.1, 3.0, 1.5, 3.0],
    "y": [0.0, 0.0, 0.0, -0.35, 0.0],
    "vdda": [3.0] * 5,
}


def judge(path):
    names, values = stress.read_raw(path)
    found = stress.stresses(list(devices().values()), stress.node_voltages(names, values), stress.time_of(names, values))
    return {item.device.name: item for item in found}


def record(tmp_path, waves=WAVES):
    names = ["time", *(f"v({net})" for net in waves)]
    return write_raw(tmp_path / "stress.raw", names, [np.arange(5) * 1e-9, *waves.values()])


# NETLIST
def test_hierarchy_flattens_to_ngspice_names_and_nets():
    found = devices()
    assert sorted(found) == ["xdut.xfirst.xmn", "xdut.xfirst.xmp", "xdut.xmcap", "xdut.xsecond.xmn", "xdut.xsecond.xmp"]
    first_n, second_p = found["xdut.xfirst.xmn"], found["xdut.xsecond.xmp"]
    assert (first_n.drain, first_n.gate, first_n.source, first_n.bulk) == ("xdut.mid", "a", "0", "0")
    assert (second_p.drain, second_p.gate, second_p.source, second_p.bulk) == ("y", "xdut.mid", "vdda", "vdda")
    assert first_n.cell == "pair_leaf" and found["xdut.xmcap"].cell == "pair_top"
    assert first_n.kind == "nmos" and second_p.kind == "pmos"


def test_sizes_come_from_the_instance_with_its_continuation():
    found = devices()
    assert found["xdut.xfirst.xmn"].w_um == pytest.approx(1.0)
    assert found["xdut.xfirst.xmn"].l_um == pytest.approx(0.6)
    assert found["xdut.xfirst.xmp"].w_um == pytest.approx(2.0)
    assert found["xdut.xfirst.xmp"].l_um == pytest.approx(0.5)
    assert found["xdut.xfirst.xmp"].ng == 2
    assert found["xdut.xmcap"].w_um == pytest.approx(4.0)


def test_save_list_holds_every_net_but_ground():
    assert stress.nets_of(devices().values()) == ["a", "vdda", "xdut.mid", "y"]


def test_unknown_subcircuit_fails(tmp_path):
    top = tmp_path / "top.inc"
    top.write_text("Xdut a y vdda 0 odd\n")
    with pytest.raises(stress.StressError, match="mystery_cell"):
        stress.devices_of(top, [CASES / "stress_cells_unknown.spice"])


def test_wrong_port_count_fails(tmp_path):
    top = tmp_path / "top.inc"
    top.write_text("Xdut a y vdda pair_top\n")
    with pytest.raises(stress.StressError, match="3 nets to pair_top"):
        stress.devices_of(top, [CELLS])


def test_unreadable_line_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("XCw MID", "Cw MID"))
    with pytest.raises(stress.StressError, match="can't read"):
        stress.devices_of(TOP, [cells])


# STRESS
def test_one_device_over_on_vgs_one_on_vds_the_rest_under(tmp_path):
    found = judge(record(tmp_path))
    over = sorted(name for name, item in found.items() if item.over())
    assert over == ["xdut.xfirst.xmn", "xdut.xsecond.xmp"]
    assert found["xdut.xfirst.xmn"].vgs == pytest.approx(3.35)
    assert found["xdut.xfirst.xmn"].vgd == pytest.approx(3.25)
    assert found["xdut.xfirst.xmn"].at == pytest.approx(1e-9)
    assert found["xdut.xsecond.xmp"].at == pytest.approx(3e-9)
    assert found["xdut.xsecond.xmp"].vds == pytest.approx(-3.35)
    assert found["xdut.xsecond.xmp"].vgd == pytest.approx(3.0)
    assert found["xdut.xfirst.xmp"].vds == pytest.approx(-2.9)
    assert found["xdut.xmcap"].vds == pytest.approx(3.0)


@pytest.mark.parametrize("volts, over", [(3.301, True), (-3.301, True), (3.299, False), (-3.299, False), (3.3, False)])
def test_limit_crossed_by_a_little_in_either_sign(tmp_path, volts, over):
    waves = {"a": [0.0, volts, 0.0, 0.0, 0.0], "xdut.mid": [0.0] * 5, "y": [0.0] * 5, "vdda": [0.0] * 5}
    found = judge(record(tmp_path, waves))
    assert found["xdut.xfirst.xmn"].vgs == pytest.approx(volts)
    assert found["xdut.xfirst.xmn"].over() is over
    assert not found["xdut.xmcap"].over()


def test_a_net_missing_from_the_record_fails(tmp_path):
    waves = {name: values for name, values in WAVES.items() if name != "xdut.mid"}
    with pytest.raises(stress.StressError, match="xdut.mid"):
        judge(record(tmp_path, waves))


# RECORD
def test_truncated_record_fails(tmp_path):
    path = write_raw(tmp_path / "short.raw", ["time", "v(a)"], [np.arange(5.0), np.zeros(5)], points=6)
    with pytest.raises(stress.StressError, match="bytes"):
        stress.read_raw(path)


def test_complex_record_fails(tmp_path):
    path = write_raw(tmp_path / "ac.raw", ["frequency", "v(a)"], [np.arange(5.0), np.zeros(5)], flags="complex")
    with pytest.raises(stress.StressError, match="no real data"):
        stress.read_raw(path)


def test_time_that_does_not_increase_fails(tmp_path):
    path = write_raw(tmp_path / "back.raw", ["time", "v(a)"], [np.array([0.0, 1.0, 1.0, 2.0, 3.0]), np.zeros(5)])
    with pytest.raises(stress.StressError, match="time does not increase"):
        stress.time_of(*stress.read_raw(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no record"):
        stress.read_raw(tmp_path / "absent.raw")


# COMMAND
def test_check_writes_the_table_and_prints_figures(tmp_path, capsys):
    raw = record(tmp_path)
    table = tmp_path / "table.rst"
    assert stress.main(["check", "--top", str(TOP), "--cells", str(CELLS), "--raw", str(raw), "--table", str(table)]) == 0
    printed = capsys.readouterr().out
    assert "stress_devices = 5" in printed
    assert "stress_over_limit = 2" in printed
    assert "stress_peak_vgs_v = 3.35" in printed
    text = table.read_text()
    assert "xdut.xfirst.xmn" in text and "xdut.xsecond.xmp" in text and "xdut.xmcap" not in text
    assert "3.350" in text and "-3.350" in text


def test_check_fails_on_a_missing_net(tmp_path, capsys):
    raw = record(tmp_path, {name: values for name, values in WAVES.items() if name != "y"})
    assert stress.main(["check", "--top", str(TOP), "--cells", str(CELLS), "--raw", str(raw),
                        "--table", str(tmp_path / "table.rst")]) == 1
    assert "net y" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


# HEADROOM
# Cells with a bulk of its own, so that a pair with the bulk can be the largest.
HEADROOM_CELLS = """.subckt stack D G S B VDDA VSS
XMtop D G S B sg13_hv_nmos w=1u l=0.6u
XMload D VSS VDDA VDDA sg13_hv_pmos w=1u l=0.5u
.ends stack
"""


def headroom_devices(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(HEADROOM_CELLS)
    top = tmp_path / "top.inc"
    top.write_text("Xdut d g s b vdda 0 stack\n")
    return stress.devices_of(top, [cells])


def headroom_of(tmp_path, waves, start=0.0):
    names = ["time", *(f"v({net})" for net in waves)]
    raw = write_raw(tmp_path / "headroom.raw", names, [np.arange(5) * 1e-9, *waves.values()])
    names, values = stress.read_raw(raw)
    found = stress.headroom(headroom_devices(tmp_path), stress.node_voltages(names, values),
                            stress.time_of(names, values), "vdda", start)
    return {item.device.name: item for item in found}


QUIET = {"d": [1.0] * 5, "g": [1.0] * 5, "s": [0.5] * 5, "b": [0.0] * 5, "vdda": [3.0] * 5}


def test_gate_to_bulk_less_the_supply_at_that_time(tmp_path):
    waves = dict(QUIET, g=[1.0, 1.0, 3.4, 1.0, 1.0], b=[0.0, 0.0, -0.2, 0.0, 0.0])
    found = headroom_of(tmp_path, waves)
    top = found["xdut.xmtop"]
    assert (top.pair, top.over, top.at) == ("gb", pytest.approx(0.6), pytest.approx(2e-9))


def test_a_dip_below_ground_counts_with_its_magnitude(tmp_path):
    waves = dict(QUIET, d=[1.0, 1.0, 1.0, -0.25, 1.0])
    load = headroom_of(tmp_path, waves)["xdut.xmload"]
    assert load.pair in ("ds", "db") and load.over == pytest.approx(0.25)
    assert load.at == pytest.approx(3e-9)


def test_the_supply_is_taken_at_the_same_time_point(tmp_path):
    waves = dict(QUIET, vdda=[3.0, 3.0, 2.0, 3.0, 3.0], g=[1.0, 1.0, 2.5, 1.0, 1.0])
    top = headroom_of(tmp_path, waves)["xdut.xmtop"]
    assert (top.pair, top.over, top.at) == ("gb", pytest.approx(0.5), pytest.approx(2e-9))


@pytest.mark.parametrize("first, second", [(3.3, 3.5), (3.5, 3.3)])
def test_the_larger_of_two_peaks_is_kept_in_either_order(tmp_path, first, second):
    waves = dict(QUIET, g=[1.0, first, 1.0, second, 1.0])
    top = headroom_of(tmp_path, waves)["xdut.xmtop"]
    assert top.over == pytest.approx(0.5)
    assert top.at == pytest.approx((1 if first > second else 3) * 1e-9)


def test_the_record_before_the_start_is_left_out(tmp_path):
    waves = dict(QUIET, g=[4.0, 1.0, 1.0, 3.2, 1.0])
    top = headroom_of(tmp_path, waves, start=2e-9)["xdut.xmtop"]
    assert top.over == pytest.approx(0.2)
    with pytest.raises(stress.StressError, match="ends at"):
        headroom_of(tmp_path, waves, start=5e-9)


def test_flat_extracted_names_are_found(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(HEADROOM_CELLS + ".subckt core D G S B VDDA VSS\nXinner D G S B VDDA VSS stack\n.ends core\n")
    top = tmp_path / "top.inc"
    top.write_text("Xcore d g s b vdda 0 core\n")
    devices = stress.devices_of(top, [cells])
    assert stress.nets_of(devices, flat="xcore") == ["b", "d", "g", "s", "vdda"]
    assert stress.flat_names("xcore.xinner.mid") == ["xcore.xinner.mid", "xcore.xinner_mid", "xcore_xinner_mid"]
    waves = dict(QUIET, d=[1.0, 1.0, 3.6, 1.0, 1.0])
    raw = write_raw(tmp_path / "flat.raw", ["time", *(f"v({net})" for net in waves)], [np.arange(5) * 1e-9, *waves.values()])
    names, values = stress.read_raw(raw)
    found = stress.headroom(devices, stress.node_voltages(names, values), stress.time_of(names, values), "vdda")
    assert max(item.over for item in found) == pytest.approx(0.6)


def test_a_missing_supply_or_net_fails(tmp_path):
    with pytest.raises(stress.StressError, match="supply vdda"):
        headroom_of(tmp_path, {name: wave for name, wave in QUIET.items() if name != "vdda"})
    with pytest.raises(stress.StressError, match="net b"):
        headroom_of(tmp_path, {name: wave for name, wave in QUIET.items() if name != "b"})


def test_only_the_cell_asked_for(tmp_path):
    devices = headroom_devices(tmp_path)
    assert [item.name for item in stress.of_cell(devices, "stack")] == ["xdut.xmtop", "xdut.xmload"]
    with pytest.raises(stress.StressError, match="no sg13_hv device"):
        stress.of_cell(devices, "yerzo_level_shifter")


def test_headroom_command_prints_its_figure(tmp_path, capsys):
    headroom_devices(tmp_path)
    waves = dict(QUIET, g=[1.0, 3.45, 1.0, 1.0, 1.0])
    raw = write_raw(tmp_path / "cmd.raw", ["time", *(f"v({net})" for net in waves)], [np.arange(5) * 1e-9, *waves.values()])
    arguments = ["headroom", "--top", str(tmp_path / "top.inc"), "--cells", str(tmp_path / "cells.spice"),
                 "--cell", "stack", "--raw", str(raw)]
    assert stress.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "headroom_devices = 2" in printed and "over_vdda_v = 0.4500" in printed
    (tmp_path / "cmd.raw").write_bytes(b"garbled")
    assert stress.main(arguments) == 1
    assert "not a binary raw file" in capsys.readouterr().err


def test_the_bench_saves_every_shifter_net_as_extracted():
    saved = (ROOT / "benches" / "include" / "save_shifters.inc").read_text().split("\n")
    devices = stress.of_cell(stress.devices_of(ROOT / "benches" / "include" / "macro.inc",
                                               sorted((ROOT / "cells").glob("*.spice"))), "yerzo_level_shifter")
    assert [line for line in saved if line] == [f".save v({net})" for net in stress.nets_of(devices, "xmacro.xcore")]
