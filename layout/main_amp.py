"""yerzo_main_amp: mirror and second-stage NMOS at the bottom, the input pair as a 2D common centroid
in its own well, the null pair interdigitated beside it, the VDDA row on top and the Miller
capacitor on the right."""
import gdstk

from parts import (PSD, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPVIA1,
                   VIA4, Mos, Placed, drop, hbar, label, pcell, rect, ring, tap, via)


def main_amp():
    cell = gdstk.Cell("yerzo_main_amp")

    # UNITS
    pair_half = Mos("p", 100, 1, 5)      # half of INP or INN, five 20 um fingers
    pair_dummy = Mos("p", 20, 1, 1)
    null_half = Mos("p", 10, 1, 1)       # half of a null device
    mirror_unit = Mos("n", 15, 4, 1)     # half of the mirror diode or its copy
    tail_unit = Mos("p", 35, 2, 7)
    ntail_unit = Mos("p", 3.5, 2, 1)
    source_half = Mos("p", 85, 2, 17)
    gain_unit = Mos("n", 77, 1, 8)
    clamp_unit = Mos("n", 1, 0.6, 1)
    vbp_off_unit = Mos("p", 1, 0.5, 1)

    # MIRROR ROW, VSS SOURCES DOWN
    y_mirror = 3.0
    pitch = 5.8
    mirror = [Placed(cell, mirror_unit, 3.0 + i * pitch, y_mirror) for i in range(6)]
    role = ["dummy", "mir", "out1", "out1", "mir", "dummy"]
    vss_y = mirror[0].source_y
    track = {"MIR": y_mirror + 17.3, "X1": y_mirror + 18.0}
    for device, name in zip(mirror, role):
        gx, gy = device.gate_pad(cell)
        dx, dy = device.strip_x(1), device.drain_y
        if name == "dummy":
            drop(cell, gx, gy, vss_y)
            drop(cell, dx, dy, vss_y)
        elif name == "mir":
            drop(cell, gx, gy, track["MIR"])
            drop(cell, dx, dy, track["MIR"])
        else:
            drop(cell, gx, gy, track["MIR"])
            drop(cell, dx, dy, track["X1"])
    hbar(cell, METAL3, track["MIR"], mirror[1].strip_x(0), mirror[4].strip_x(1))
    hbar(cell, METAL3, track["X1"], mirror[2].strip_x(1), 48.3)

    # SECOND STAGE AND CLAMP
    clamp = Placed(cell, clamp_unit, 38.0, y_mirror)
    gain = Placed(cell, gain_unit, 41.5, y_mirror)
    hbar(cell, METAL3, vss_y, mirror[0].strip_x(0), gain.strip_x(8))
    gx, gy = clamp.gate_pad(cell)
    pd_h = (gx, gy)
    drop(cell, clamp.strip_x(1), clamp.drain_y, track["X1"])
    gx, gy = gain.gate_pad(cell)
    drop(cell, gx, gy, track["X1"])
    out_gain = (gain.strip_x(5), gain.drain_y)

    # SUBSTRATE RING AROUND THE NMOS
    ring(cell, "p", 0.6, -0.6, gain.x + gain_unit.right + 1.2, y_mirror + 18.8)
    for x in [2.0, 20.0, 34.0]:
        via(cell, x, -0.21, 1, 3)
        drop(cell, x, -0.21, vss_y, bottom=3, top=3)

    # INPUT PAIR, TWO ROWS, A B / B A
    y_a = 26.0
    y_b = y_a + 46.5
    xs = [3.0, 5.7, 13.9, 22.1]
    row_a = [Placed(cell, pair_dummy, xs[0], y_a), Placed(cell, pair_half, xs[1], y_a),
             Placed(cell, pair_half, xs[2], y_a), Placed(cell, pair_dummy, xs[3], y_a)]
    row_b = [Placed(cell, pair_dummy, xs[0], y_b, flip=True), Placed(cell, pair_half, xs[1], y_b, flip=True),
             Placed(cell, pair_half, xs[2], y_b, flip=True), Placed(cell, pair_dummy, xs[3], y_b, flip=True)]
    channel = {"X1": y_a + 22.2, "MIR": y_a + 22.9, "INP": y_a + 23.6, "INN": y_a + 24.3}
    tail_a, tail_b = row_a[0].source_y, row_b[0].source_y
    hbar(cell, METAL3, tail_a, xs[0], xs[3] + 1.7)
    hbar(cell, METAL3, tail_b, xs[0], xs[3] + 1.7)
    for row, tail_y, order in [(row_a, tail_a, ["INP", "INN"]), (row_b, tail_b, ["INN", "INP"])]:
        # dummies: every terminal on TAIL, through one Metal4 line that also joins the two rows
        for dummy in (row[0], row[3]):
            gx, gy = dummy.gate_pad(cell)
            drop(cell, gx, gy, tail_y)
            via(cell, dummy.strip_x(1), dummy.drain_y, 3, 4)
        for half, net in zip(row[1:3], order):
            gx, gy = half.gate_pad(cell, x=half.strip_x(0 if row is row_a else 2))
            drop(cell, gx, gy, channel[net])
            drain_net = "X1" if net == "INP" else "MIR"
            strip = 1 if row is row_a else 3
            drop(cell, half.strip_x(strip), half.drain_y, channel[drain_net])
    for dummy in (row_a[0], row_a[3]):
        drop(cell, dummy.strip_x(1), tail_a, tail_b)
    for net in channel:
        hbar(cell, METAL3, channel[net], xs[1], 27.7 if net in ("X1", "MIR") else xs[3] + 2.4)

    # TAIL WELL WITH ITS TIE RING
    ring(cell, "n", 1.0, y_a - 3.0, 25.8, y_b + 2.8)
    rect(cell, NWELL, 0.5, y_a - 3.5, 26.3, y_b + 3.3)
    for x in [8.0, 18.0]:
        via(cell, x, y_a - 2.61, 1, 3)
        drop(cell, x, y_a - 2.61, tail_a, bottom=3, top=3)
        via(cell, x, y_b + 2.41, 1, 3)
        drop(cell, x, y_b + 2.41, tail_b, bottom=3, top=3)

    # X1 AND MIR DOWN TO THE MIRROR ROW
    drop(cell, 27.0, channel["X1"], track["X1"])
    drop(cell, 27.7, channel["MIR"], track["MIR"])
    hbar(cell, METAL3, track["MIR"], mirror[4].strip_x(1), 27.7)

    # NULL PAIR, INTERDIGITATED N1 VNR VNR N1, IN ITS OWN WELL
    y_n = 30.0
    xn = [32.5 + i * 2.2 for i in range(6)]
    null = [Placed(cell, null_half, x, y_n) for x in xn]
    null_role = ["dummy", "N1", "VNR", "VNR", "N1", "dummy"]
    ntail_y = null[1].source_y
    hbar(cell, METAL3, ntail_y, 28.6, xn[5] + 1.7)
    gate_track = {"N1": y_n + 12.2, "VNR": y_n + 12.9}
    for device, name in zip(null, null_role):
        gx, gy = device.gate_pad(cell)
        if name == "dummy":
            drop(cell, gx, gy, ntail_y)
            drop(cell, device.strip_x(1), device.drain_y, ntail_y)
            continue
        drop(cell, gx, gy, gate_track[name])
        drain_net = "X1" if name == "N1" else "MIR"
        drop(cell, device.strip_x(1), device.drain_y, channel[drain_net])
    for net in gate_track:
        hbar(cell, METAL3, gate_track[net], xn[1] + 0.15, xn[5] + 3.0)
    for net in ("X1", "MIR"):
        hbar(cell, METAL3, channel[net], 27.0, xn[4] + 1.7)
    ring(cell, "n", xn[0] - 2.0, y_n - 3.0, xn[5] + 3.6, y_n + 14.4)
    rect(cell, PSD, xn[0] - 0.18, y_n - 0.4, xn[5] + 1.86, y_n + 10.4)
    rect(cell, NWELL, xn[0] - 2.5, y_n - 3.5, xn[5] + 4.1, y_n + 14.9)
    via(cell, xn[2] + 1.0, y_n - 2.61, 1, 3)
    drop(cell, xn[2] + 1.0, y_n - 2.61, ntail_y, bottom=3, top=3)

    # VDDA ROW, FLIPPED SO THE DRAINS FACE DOWN
    y_top = 90.0
    tail = Placed(cell, tail_unit, 3.0, y_top, flip=True)
    vbp_off = Placed(cell, vbp_off_unit, 21.5, y_top, flip=True)
    ntail = Placed(cell, ntail_unit, 26.07, y_top, flip=True)
    src = [Placed(cell, source_half, 29.3, y_top, flip=True), Placed(cell, source_half, 71.0, y_top, flip=True)]
    vdda_y = tail.source_y
    hbar(cell, METAL3, vdda_y, 3.15, src[1].strip_x(17))
    vbp_track = y_top - 7.4
    gates = [tail.gate_pad(cell), ntail.gate_pad(cell), src[0].gate_pad(cell), src[1].gate_pad(cell)]
    for gx, gy in gates:
        drop(cell, gx, gy, vbp_track)
    hbar(cell, METAL3, vbp_track, gates[0][0], gates[3][0])
    drop(cell, vbp_off.strip_x(1), vbp_off.drain_y, vbp_track)
    pd_hb = vbp_off.gate_pad(cell, x=vbp_off.strip_x(0))
    # TAIL and NTAIL down to the pair and null wells
    drop(cell, tail.strip_x(1), tail.drain_y, tail_b)
    drop(cell, ntail.strip_x(1), ntail.drain_y, ntail_y, bottom=3, top=4)
    # OUT: the source drains joined, then down to the gain drain
    out_track = y_top - 8.3
    for half in src:
        for k in (1, 9, 15):
            drop(cell, half.strip_x(k), half.drain_y, out_track)
    hbar(cell, METAL3, out_track, src[0].strip_x(1), src[1].strip_x(15))
    rect(cell, NWELL, 2.0, y_top - 6.0, src[1].x + source_half.right + 1.0, y_top + 3.2)
    tap(cell, "n", 3.0, y_top + 1.6, src[1].x + source_half.right, y_top + 2.6, lift=1)
    for x in [3.6, 40.0, 80.0]:
        via(cell, x, y_top + 2.1, 1, 3)
        drop(cell, x, y_top + 2.1, vdda_y, bottom=3, top=3)

    # MILLER CAPACITOR AND ZERO RESISTOR
    cc = pcell("cmim", w="63u", l="63u")
    cc_x, cc_y = 53.0, 16.0
    cell.add(gdstk.Reference(cc, (cc_x, cc_y)))
    # OUT on the bottom plate (Metal5) along its left edge
    out_x = 47.5
    drop(cell, out_x, out_gain[1], out_track, bottom=3, top=4)
    hbar(cell, METAL3, out_gain[1], out_gain[0], out_x)
    rect(cell, METAL5, out_x - 0.3, cc_y - 0.6, cc_x, cc_y + 20.0)
    for k in range(8):
        via(cell, out_x, cc_y + 1.0 + k * 2.0, 4, 5)
    rz = pcell("rppd", w="1u", l="5.8u")
    rz_x, rz_y = 47.8, 40.0
    cell.add(gdstk.Reference(rz, (rz_x, rz_y)))
    # X1 end at the bottom, ZC end at the top, up to TopMetal1 over the capacitor
    via(cell, rz_x + 0.5, rz_y - 0.28, 1, 3)
    drop(cell, rz_x + 0.5, rz_y - 0.28, track["X1"], bottom=3, top=4)
    zc_y = rz_y + 5.8 + 0.28
    via(cell, rz_x + 0.5, zc_y, 1, 5)
    rect(cell, METAL5, rz_x + 0.1, zc_y - 0.5, rz_x + 2.4, zc_y + 0.5)
    rect(cell, TOPVIA1, rz_x + 1.6, zc_y - 0.21, rz_x + 2.02, zc_y + 0.21)
    rect(cell, TOPMETAL1, rz_x + 0.99, zc_y - 0.82, cc_x + 20.0, zc_y + 0.82)

    # THICK OXIDE OVER EVERY DEVICE ROW
    rect(cell, THICKGATEOX, 2.0, y_mirror - 0.6, gain.x + gain_unit.right + 0.5, y_mirror + 16.0)
    rect(cell, THICKGATEOX, 2.5, y_a - 0.62, 24.5, y_b + 0.62)
    rect(cell, THICKGATEOX, xn[0] - 0.7, y_n - 0.62, xn[5] + 2.3, y_n + 10.62)
    rect(cell, THICKGATEOX, 2.3, y_top - 5.62, src[1].x + source_half.right + 0.5, y_top + 0.62)
    rect(cell, PSD, 2.8, y_top - 5.4, src[1].x + source_half.right + 0.2, y_top + 0.4)

    # PORTS
    label(cell, METAL3, "INP", xs[3] + 2.3, channel["INP"], size=0.3)
    label(cell, METAL3, "INN", xs[3] + 2.3, channel["INN"], size=0.3)
    label(cell, METAL3, "N1", xn[5] + 2.5, gate_track["N1"], size=0.3)
    label(cell, METAL3, "VNR", xn[5] + 2.5, gate_track["VNR"], size=0.3)
    label(cell, METAL3, "OUT", 60.0, out_track, size=0.3)
    label(cell, METAL3, "VBP", 10.0, vbp_track, size=0.3)
    label(cell, METAL3, "PD_H", *pd_h, size=0.3)
    label(cell, METAL3, "PD_HB", *pd_hb, size=0.3)
    label(cell, METAL3, "VDDA", 10.0, vdda_y, size=0.3)
    label(cell, METAL3, "VSS", 10.0, vss_y, size=0.3)
    return cell


if __name__ == "__main__":
    import sys
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top_cell = main_amp()
    library.add(top_cell, *top_cell.dependencies(True))
    library.write_gds(sys.argv[1])
