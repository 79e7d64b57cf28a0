"""yerzo_level_shifter: NMOS row below with each cascode on its pull-down, mirrored PMOS row above, nets on Metal3 tracks between."""
import gdstk

from parts import (THICKGATEOX, METAL1, METAL3, METAL4, NWELL, PSD, Mos, Placed, drop, hbar, label, pcell, rect, via)


def level_shifter():
    cell = gdstk.Cell("yerzo_level_shifter")

    # DEVICES
    inv_n = Mos("n", 1, 0.45)
    inv_p = Mos("p", 2, 0.4)
    pull = Mos("n", 3.6, 0.45, 2)
    cascode = Mos("n", 4.8, 0.6, 2)
    keep = Mos("n", 1, 0.6)
    up = Mos("p", 0.3, 1.8)
    out_n = Mos("n", 2, 0.6)
    out_p = Mos("p", 4, 0.5, 2)

    # NMOS columns: inverter, set stack, set keeper, reset stack, reset keeper, OUT and OUT_B buffers
    top = 10.0
    col = [0.0, 2.4, 5.5, 7.6, 10.7, 12.6, 15.4]
    # PMOS columns: inverter, the pull-ups with their drains right over their keepers', then the buffers
    up_x = [col[2] + keep.strips[1] - up.strips[1], col[4] + keep.strips[1] - up.strips[1]]
    n_inv = Placed(cell, inv_n, col[0], 0)
    p_inv = Placed(cell, inv_p, col[0], top, flip=True)
    n_set = Placed(cell, pull, col[1], 0)
    n_reset = Placed(cell, pull, col[3], 0)
    # Each cascode stands on its pull-down, with its source bus on the pull-down's drain bus (MID).
    mid_y = n_set.drain_y
    c_set = Placed(cell, cascode, col[1], mid_y - cascode.source_y)
    c_reset = Placed(cell, cascode, col[3], mid_y - cascode.source_y)
    k_set = Placed(cell, keep, col[2], 0)
    k_reset = Placed(cell, keep, col[4], 0)
    p_set = Placed(cell, up, up_x[0], top, flip=True)
    p_reset = Placed(cell, up, up_x[1], top, flip=True)
    n_out = Placed(cell, out_n, col[5], 0)
    p_out = Placed(cell, out_p, col[5], top, flip=True)
    n_outb = Placed(cell, out_n, col[6], 0)
    p_outb = Placed(cell, out_p, col[6], top, flip=True)
    right = col[6] + out_p.right

    # SUPPLY BUSES
    vss_y = n_inv.source_y
    hbar(cell, METAL3, vss_y, n_inv.strip_x(0), n_outb.strip_x(0))
    vdda_y = p_set.source_y
    hbar(cell, METAL3, vdda_y, p_set.strip_x(0), col[6] + 0.7)
    vddd_y = p_inv.source_y

    # NET TRACKS
    # IN_B runs between NODE_RESET and NODE_SET: side by side they coupled 3.5 fF, which kicked the
    # low node below VSS as the other fell.
    track = {"IN": 4.2, "NODE_RESET": 4.8, "IN_B": 5.4, "NODE_SET": 6.0}
    gate = {}
    for name, device in [("inv_n", n_inv), ("inv_p", p_inv), ("set", n_set), ("reset", n_reset),
                         ("c_set", c_set), ("c_reset", c_reset), ("k_set", k_set), ("k_reset", k_reset),
                         ("out_n", n_out), ("out_p", p_out), ("outb_n", n_outb), ("outb_p", p_outb)]:
        gate[name] = device.gate_pad(cell)
    # A pull-up's gate pad sits over its long gate, right above the gate pad of the keeper on the same
    # net, because the narrow device's source strip leaves no room for it at the usual place.
    gate["up_set"] = p_set.gate_pad(cell, x=gate["k_set"][0])
    gate["up_reset"] = p_reset.gate_pad(cell, x=gate["k_reset"][0])

    def to_track(net, x, y):
        drop(cell, x, y, track[net])

    # IN: inverter gates and the set pull-down
    to_track("IN", *gate["inv_n"])
    to_track("IN", *gate["inv_p"])
    to_track("IN", *gate["set"])
    hbar(cell, METAL3, track["IN"], gate["inv_n"][0], gate["set"][0])

    # IN_B: inverter drains and the reset pull-down
    to_track("IN_B", n_inv.strip_x(1), n_inv.drain_y)
    to_track("IN_B", n_inv.strip_x(1), p_inv.drain_y)
    to_track("IN_B", *gate["reset"])
    hbar(cell, METAL3, track["IN_B"], n_inv.strip_x(1), gate["reset"][0])

    # VDDD: cascode gates joined above the tracks, up to the inverter's source bus
    x_vddd, y_cascode = gate["c_set"]
    hbar(cell, METAL3, y_cascode, x_vddd, gate["c_reset"][0])
    drop(cell, x_vddd, y_cascode, vddd_y)
    hbar(cell, METAL3, vddd_y, p_inv.strip_x(0), x_vddd)

    # NODE_SET: set cascode, pull-up and keeper drains; gates of the reset pull-up and keeper and the OUT buffer
    to_track("NODE_SET", c_set.strip_x(1), c_set.drain_y)
    to_track("NODE_SET", p_set.strip_x(1), p_set.drain_y)
    to_track("NODE_SET", k_set.strip_x(1), k_set.drain_y)
    for name in ("up_reset", "k_reset", "out_n", "out_p"):
        to_track("NODE_SET", *gate[name])
    hbar(cell, METAL3, track["NODE_SET"], c_set.strip_x(1), gate["out_p"][0])

    # NODE_RESET: the mirror, to the OUT_B buffer
    to_track("NODE_RESET", c_reset.strip_x(1), c_reset.drain_y)
    to_track("NODE_RESET", p_reset.strip_x(1), p_reset.drain_y)
    to_track("NODE_RESET", k_reset.strip_x(1), k_reset.drain_y)
    for name in ("up_set", "k_set", "outb_n", "outb_p"):
        to_track("NODE_RESET", *gate[name])
    hbar(cell, METAL3, track["NODE_RESET"], gate["up_set"][0], gate["outb_p"][0])

    # OUTPUTS: each buffer's drains joined by one Metal4 line, the port at the height that the core expects
    for n_dev, p_dev, name in [(n_out, p_out, "OUT"), (n_outb, p_outb, "OUT_B")]:
        x = n_dev.strip_x(1)
        drop(cell, x, n_dev.drain_y, p_dev.drain_y)
        label(cell, METAL4, name, x, 4.5, size=0.3)

    # WELLS AND TIES
    # One thick-oxide region over both rows, so the devices' own rims do not leave gaps under 0.86 um.
    rect(cell, THICKGATEOX, -0.62, -0.52, right + 0.62, top + 0.62)
    tie_y = vss_y - 1.6
    for x in [col[0], col[1] + 0.6, col[2] + 0.2, col[3] + 0.6, col[4] + 0.2, col[5], col[6]]:
        cell.add(gdstk.Reference(pcell("ptap1", w="0.78u", l="0.78u"), (x, tie_y - 0.39)))
        via(cell, x + 0.39, tie_y, 1, 3)
        drop(cell, x + 0.39, tie_y, vss_y, bottom=3, top=3)
    tap = pcell("ntap1", w="1u", l="1u")
    ntap_y = vdda_y + 1.1
    for x in [up_x[0] + 1, col[5] + 0.2, col[6] + 0.2]:
        cell.add(gdstk.Reference(tap, (x, ntap_y - 0.5)))
        via(cell, x + 0.5, ntap_y, 1, 3)
        drop(cell, x + 0.5, ntap_y, vdda_y, bottom=3, top=3)
    rect(cell, NWELL, up_x[0] - 0.62, top - 2.62, right + 0.62, ntap_y + 0.74)
    # the reset pull-up's implant and the OUT buffer's are joined, being closer than the 0.31 um space
    rect(cell, PSD, up_x[1] + up.right, top - 0.7, col[5], top + 0.4)
    cell.add(gdstk.Reference(tap, (col[0], ntap_y - 0.5)))
    via(cell, col[0] + 0.5, ntap_y, 1, 3)
    drop(cell, col[0] + 0.5, ntap_y, vddd_y, bottom=3, top=3)
    hbar(cell, METAL3, vddd_y, p_inv.strip_x(0), col[0] + 0.5)
    rect(cell, NWELL, col[0] - 0.62, top - 2.62, col[0] + inv_p.right + 0.62, ntap_y + 0.74)

    # PORTS
    label(cell, METAL3, "IN", gate["inv_n"][0] + 1.0, track["IN"], size=0.3)
    label(cell, METAL3, "VSS", 5.58, vss_y, size=0.3)
    label(cell, METAL3, "VDDA", 7.13, vdda_y, size=0.3)
    label(cell, METAL3, "VDDD", col[0] + 0.5, vddd_y, size=0.3)
    return cell


if __name__ == "__main__":
    import sys
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top_cell = level_shifter()
    library.add(top_cell, *top_cell.dependencies(True))
    library.write_gds(sys.argv[1])
