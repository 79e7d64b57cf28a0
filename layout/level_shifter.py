"""yerzo_level_shifter: NMOS row below, mirrored PMOS row above, nets on Metal3 tracks between."""
import gdstk

from parts import (THICKGATEOX, METAL1, METAL3, METAL4, NWELL, Mos, Placed, drop, hbar, label, pcell, rect, via)


def level_shifter():
    cell = gdstk.Cell("yerzo_level_shifter")

    # DEVICES
    inv_n = Mos("n", 1, 0.45)
    inv_p = Mos("p", 2, 0.4)
    pull = Mos("n", 3.6, 0.45, 2)
    up = Mos("p", 0.5, 2)
    out_n = Mos("n", 1, 0.6)
    out_p = Mos("p", 2, 0.5)

    # columns: inverter, set side, reset side, OUT buffer, OUT_B buffer
    top = 10.0
    col = [0.0, 4.6, 8.6, 12.6, 15.4]
    n_inv = Placed(cell, inv_n, col[0], 0)
    p_inv = Placed(cell, inv_p, col[0], top, flip=True)
    n_set = Placed(cell, pull, col[1], 0)
    p_set = Placed(cell, up, col[1], top, flip=True)
    n_reset = Placed(cell, pull, col[2], 0)
    p_reset = Placed(cell, up, col[2], top, flip=True)
    n_out = Placed(cell, out_n, col[3], 0)
    p_out = Placed(cell, out_p, col[3], top, flip=True)
    n_outb = Placed(cell, out_n, col[4], 0)
    p_outb = Placed(cell, out_p, col[4], top, flip=True)
    right = col[4] + out_p.right

    # SUPPLY BUSES
    vss_y = n_inv.source_y
    hbar(cell, METAL3, vss_y, n_inv.strip_x(0), n_outb.strip_x(0))
    vdda_y = p_set.source_y
    hbar(cell, METAL3, vdda_y, p_set.strip_x(0), col[4] + 0.7)
    vddd_y = p_inv.source_y

    # NET TRACKS
    track = {"IN": 4.2, "IN_B": 4.8, "NODE_SET": 5.4, "NODE_RESET": 6.0}
    gate = {}
    for name, device in [("inv_n", n_inv), ("inv_p", p_inv), ("set", n_set), ("reset", n_reset),
                         ("up_set", p_set), ("out_n", n_out),
                         ("out_p", p_out), ("outb_n", n_outb), ("outb_p", p_outb)]:
        gate[name] = device.gate_pad(cell)
    gate["up_reset"] = p_reset.gate_pad(cell, x=col[2] - 0.6)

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

    # NODE_SET: set drains, reset pull-up gate, OUT buffer gates
    to_track("NODE_SET", n_set.strip_x(1), n_set.drain_y)
    to_track("NODE_SET", p_set.strip_x(1), p_set.drain_y)
    to_track("NODE_SET", *gate["up_reset"])
    to_track("NODE_SET", *gate["out_n"])
    to_track("NODE_SET", *gate["out_p"])
    hbar(cell, METAL3, track["NODE_SET"], n_set.strip_x(1), gate["out_p"][0])

    # NODE_RESET: reset drains, set pull-up gate, OUT_B buffer gates
    to_track("NODE_RESET", n_reset.strip_x(1), n_reset.drain_y)
    to_track("NODE_RESET", p_reset.strip_x(1), p_reset.drain_y)
    to_track("NODE_RESET", *gate["up_set"])
    to_track("NODE_RESET", *gate["outb_n"])
    to_track("NODE_RESET", *gate["outb_p"])
    hbar(cell, METAL3, track["NODE_RESET"], gate["up_set"][0], gate["outb_p"][0])

    # OUTPUTS: each buffer's drains joined by one Metal4 line
    for n_dev, p_dev, name in [(n_out, p_out, "OUT"), (n_outb, p_outb, "OUT_B")]:
        x = n_dev.strip_x(1)
        drop(cell, x, n_dev.drain_y, p_dev.drain_y)
        label(cell, METAL4, name, x, (n_dev.drain_y + p_dev.drain_y) / 2, size=0.3)

    # WELLS AND TIES
    # One thick-oxide region over both rows, so the devices' own rims do not leave gaps under 0.86 um.
    rect(cell, THICKGATEOX, -0.62, -0.52, right + 0.62, top + 0.62)
    tie_y = vss_y - 1.6
    for x in [col[0], col[1] + 1, col[2] + 1, col[3], col[4]]:
        cell.add(gdstk.Reference(pcell("ptap1", w="0.78u", l="0.78u"), (x, tie_y - 0.39)))
        via(cell, x + 0.39, tie_y, 1, 3)
        drop(cell, x + 0.39, tie_y, vss_y, bottom=3, top=3)
    tap = pcell("ntap1", w="1u", l="1u")
    ntap_y = vdda_y + 1.1
    for x in [col[1] + 1, col[3] + 0.2, col[4] + 0.2]:
        cell.add(gdstk.Reference(tap, (x, ntap_y - 0.5)))
        via(cell, x + 0.5, ntap_y, 1, 3)
        drop(cell, x + 0.5, ntap_y, vdda_y, bottom=3, top=3)
    rect(cell, NWELL, col[1] - 0.62, top - 2.62, right + 0.62, ntap_y + 0.74)
    cell.add(gdstk.Reference(tap, (col[0], ntap_y - 0.5)))
    via(cell, col[0] + 0.5, ntap_y, 1, 3)
    drop(cell, col[0] + 0.5, ntap_y, vddd_y, bottom=3, top=3)
    hbar(cell, METAL3, vddd_y, p_inv.strip_x(0), col[0] + 0.5)
    rect(cell, NWELL, col[0] - 0.62, top - 2.62, col[0] + inv_p.right + 0.62, ntap_y + 0.74)

    # PORTS
    label(cell, METAL3, "IN", gate["inv_n"][0] + 1.0, track["IN"], size=0.3)
    label(cell, METAL3, "VSS", n_set.strip_x(1), vss_y, size=0.3)
    label(cell, METAL3, "VDDA", p_set.strip_x(1), vdda_y, size=0.3)
    label(cell, METAL3, "VDDD", col[0] + 0.5, vddd_y, size=0.3)
    return cell


if __name__ == "__main__":
    import sys
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top_cell = level_shifter()
    library.add(top_cell, *top_cell.dependencies(True))
    library.write_gds(sys.argv[1])
