"""yerzo_main_amp: the mirror and the output NMOS units at the bottom, the input pair as a 2D common
centroid in its own well, the null pair interdigitated beside it with the floating class-AB pair
above, the VDDA row with the output PMOS units on top and the Miller capacitor on the right."""
import gdstk

from parts import (PSD, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPVIA1,
                   VIA4, Mos, Placed, drop, hbar, label, pcell, rect, ring, tap, via)


def end_units(cell, dummy, switch, tie_y, tie_top):
    """A floating-pair row's two end units: the left one a dummy with every terminal on its source,
    the right one a power-down switch; both sources go to the tie at tie_y (Metal3 pad, then a drop
    on Metal(tie_top)). The switch's gate and drain are the caller's."""
    gx, gy = dummy.gate_pad(cell)
    drop(cell, gx, gy, dummy.source_y)
    drop(cell, dummy.strip_x(1), dummy.drain_y, dummy.source_y)
    hbar(cell, METAL3, dummy.source_y, gx, dummy.strip_x(1))
    for device in (dummy, switch):
        via(cell, device.strip_x(0), tie_y, 1, 3)
        drop(cell, device.strip_x(0), tie_y, device.source_y, bottom=3, top=tie_top)


def main_amp():
    cell = gdstk.Cell("yerzo_main_amp")

    # UNITS
    pair_half = Mos("p", 100, 1, 5)      # half of INP or INN, five 20 um fingers
    pair_dummy = Mos("p", 20, 1, 1)
    null_half = Mos("p", 10, 1, 1)       # half of a null device
    mirror_unit = Mos("n", 15, 4, 1)     # half of the mirror diode or its copy
    tail_unit = Mos("p", 35, 2, 7)
    ntail_unit = Mos("p", 3.5, 2, 1)
    source_pair = Mos("p", 10, 2, 2)     # two tail units, for XMab_top and XMn_source
    clamp_unit = Mos("n", 1, 0.6, 1)
    off_unit = Mos("p", 1, 0.5, 1)       # XMvbp_off and XMgp_off
    pout_unit = Mos("p", 11, 0.5, 1)     # one XMpout finger, also XMp3 and the row's dummies
    nout_unit = Mos("n", 4.5, 1, 1)      # one XMnout finger, also XMn6, XMab_bottom, XMp_sink and dummies
    float_p = Mos("p", 20, 1, 2)         # XMab_p, or half of XMp4
    float_p_dummy = Mos("p", 10, 1, 1)
    float_n = Mos("n", 6, 1, 1)          # XMab_n, half of XMn5, and the dummies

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

    # COLUMN BETWEEN THE NULL PAIR AND THE CAPACITOR
    # BN below the floating pair and GP above it share a line, as do VSS and VBAN.
    column = {"BN": 49.2, "GP": 49.2, "VBAP": 49.9, "VSS": 50.6, "VBAN": 50.6, "OUT": 52.3}

    # OUTPUT NMOS ROW WITH ITS COPIES IN THE MIDDLE
    clamp = Placed(cell, clamp_unit, 38.0, y_mirror)
    gx, gy = clamp.gate_pad(cell)
    pd_h = (gx, gy)
    via(cell, gx, gy, 3, 5)
    drop(cell, clamp.strip_x(1), clamp.drain_y, track["X1"])
    # dummy, five XMnout units, XMn6, XMab_bottom, XMp_sink, five units, dummy
    out_row = [Placed(cell, nout_unit, 41.5 + i * 2.2, y_mirror) for i in range(15)]
    # the supply buses are twice the usual width, for the 1 mA the output stage can carry
    hbar(cell, METAL3, vss_y, mirror[0].strip_x(0), out_row[-1].strip_x(1), width=0.6)
    low = {"X1": y_mirror + 6.8, "OUT": y_mirror + 7.5, "BN": y_mirror + 8.2, "VBAP": y_mirror + 8.9}
    for half in (out_row[1:6], out_row[9:14]):
        for device in half:
            device.gate_pad(cell)
        hbar(cell, METAL3, half[0].gate_y, half[0].strip_x(0), half[-1].strip_x(0))
        hbar(cell, METAL3, half[0].drain_y, half[0].strip_x(1), half[-1].strip_x(1))
        drop(cell, half[0].strip_x(0), half[0].gate_y, low["X1"])
        for device in half[0::2]:
            drop(cell, device.strip_x(1), device.drain_y, low["OUT"])
    n6, ab_bottom, p_sink = out_row[6:9]
    for device in (n6, ab_bottom, p_sink):
        device.gate_pad(cell)
    hbar(cell, METAL3, n6.gate_y, n6.strip_x(0), p_sink.strip_x(0))
    drop(cell, n6.strip_x(0), n6.gate_y, low["BN"])
    drop(cell, n6.strip_x(1), n6.drain_y, low["BN"])
    drop(cell, ab_bottom.strip_x(1), ab_bottom.drain_y, low["X1"])
    drop(cell, p_sink.strip_x(1), p_sink.drain_y, low["VBAP"])
    for dummy in (out_row[0], out_row[-1]):
        gx, gy = dummy.gate_pad(cell)
        drop(cell, gx, gy, vss_y)
        drop(cell, dummy.strip_x(1), dummy.drain_y, vss_y)
    x_link = 42.3
    hbar(cell, METAL3, low["X1"], x_link, out_row[9].strip_x(0))
    hbar(cell, METAL3, low["OUT"], out_row[1].strip_x(1), out_row[13].strip_x(1))
    hbar(cell, METAL3, low["BN"], column["BN"], n6.strip_x(1))
    hbar(cell, METAL3, low["VBAP"], column["VBAP"], p_sink.strip_x(1))
    drop(cell, x_link, low["X1"], track["X1"])

    # SUBSTRATE RING AROUND THE NMOS
    ring_top = y_mirror + 18.8
    ring(cell, "p", 0.6, -0.6, out_row[-1].x + nout_unit.right + 1.2, ring_top)
    for x in [2.0, 20.0, 34.0, 46.0, 60.0, 71.0]:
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

    # FLOATING PAIR, NMOS HALF, IN ITS OWN P-TIE RING
    y_fn = 53.0
    # dummy, XMn5 half, XMab_n, XMn5 half, XMban_off
    # The group's x is set by XMab_n's source, which drops to X1 between two drain drops of the null pair.
    floating_n = [Placed(cell, float_n, 35.0 + i * 2.2, y_fn) for i in range(5)]
    mid = {"BN": y_fn - 1.7, "GP": y_fn + 8.2, "VBAN": y_fn + 8.9, "X1": y_fn + 9.6, "VBAP": y_fn + 10.3}
    ring_bottom = y_fn - 2.81
    # The right end unit is XMban_off, drawn as the dummy it stands for: source on the ring, drain
    # up to VBAN, and its gate on PD_H, which comes up from the clamp on Metal5 at x_pd_h.
    ban_off = floating_n[4]
    x_pd_h = 47.0
    end_units(cell, floating_n[0], ban_off, ring_bottom, tie_top=4)
    gate_pd_h = ban_off.gate_pad(cell, top=5, x=x_pd_h)
    for device in (floating_n[1], floating_n[3]):
        gx, gy = device.gate_pad(cell)
        drop(cell, gx, gy, mid["VBAN"])
        drop(cell, device.strip_x(1), device.drain_y, mid["VBAN"])
        rect(cell, METAL3, gx - 0.15, mid["BN"], gx + 0.15, device.source_y)
    drop(cell, ban_off.strip_x(1), ban_off.drain_y, mid["VBAN"])
    ab_n = floating_n[2]
    gx, gy = ab_n.gate_pad(cell)
    drop(cell, gx, gy, mid["VBAN"])
    drop(cell, ab_n.strip_x(1), ab_n.drain_y, mid["GP"])
    drop(cell, ab_n.strip_x(0), ab_n.source_y, channel["X1"])
    ring(cell, "p", 31.0, y_fn - 3.2, 51.0, y_fn + 10.7)
    # VSS by metal to the main ring, not only through the substrate
    drop(cell, column["VSS"], ring_bottom, ring_top - 0.39, bottom=1, top=4)

    # FLOATING PAIR, PMOS HALF, FLIPPED, IN ITS OWN WELL
    y_fp = 75.55
    # dummy, XMp4 half, XMab_p, XMp4 half, XMbap_off
    floating_p = [Placed(cell, float_p_dummy, 31.0, y_fp, flip=True),
                  Placed(cell, float_p, 33.6, y_fp, flip=True),
                  Placed(cell, float_p, 37.6, y_fp, flip=True),
                  Placed(cell, float_p, 41.6, y_fp, flip=True),
                  Placed(cell, float_p_dummy, 45.6, y_fp, flip=True)]
    tie_y = y_fp + 2.1
    # The right end unit is XMbap_off, drawn as the dummy it stands for: source on the well tie,
    # drain down to VBAP, and its gate on PD_HB, which comes down from the VDDA row at x_pd_hb.
    bap_off = floating_p[4]
    x_pd_hb = 45.3
    end_units(cell, floating_p[0], bap_off, tie_y, tie_top=3)
    gate_pd_hb = bap_off.gate_pad(cell, x=x_pd_hb)
    drop(cell, bap_off.strip_x(1), bap_off.drain_y, mid["VBAP"])
    for device in floating_p[1:4]:
        gx, gy = device.gate_pad(cell)
        drop(cell, gx, gy, mid["VBAP"])
    ab_p = floating_p[2]
    drop(cell, floating_p[1].strip_x(1), floating_p[1].drain_y, mid["VBAP"])
    drop(cell, floating_p[3].strip_x(1), floating_p[3].drain_y, mid["VBAP"])
    drop(cell, ab_p.strip_x(1), ab_p.drain_y, mid["X1"])
    tap(cell, "n", 29.3, y_fp + 1.6, 47.3, y_fp + 2.6, lift=1)
    rect(cell, NWELL, 28.7, y_fp - 11.0, 48.3, y_fp + 3.2)
    rect(cell, PSD, 31.0 - 0.18, y_fp - 10.4, 45.6 + 1.86, y_fp + 0.4)

    # PD_H ON METAL5 FROM THE CLAMP'S GATE TO XMban_off'S, right of the null pair's gate tracks and
    # left of the zero resistor's pad
    hbar(cell, METAL5, pd_h[1], pd_h[0], x_pd_h)
    rect(cell, METAL5, x_pd_h - 0.15, pd_h[1] - 0.15, x_pd_h + 0.15, gate_pd_h[1] + 0.15)

    # TRACKS BETWEEN THE TWO HALVES
    x_riser = 32.0
    drop(cell, x_riser, channel["X1"], mid["X1"])
    hbar(cell, METAL3, mid["BN"], floating_n[1].strip_x(0), column["BN"])
    hbar(cell, METAL3, mid["GP"], ab_n.strip_x(1), column["GP"])
    hbar(cell, METAL3, mid["VBAN"], floating_n[1].strip_x(0), column["VBAN"])
    hbar(cell, METAL3, mid["X1"], x_riser, ab_p.strip_x(1))
    hbar(cell, METAL3, mid["VBAP"], floating_p[1].strip_x(0), column["VBAP"])

    # VDDA ROW, FLIPPED SO THE DRAINS FACE DOWN
    y_top = 95.5
    tail = Placed(cell, tail_unit, 3.0, y_top, flip=True)
    vbp_off = Placed(cell, off_unit, 21.5, y_top, flip=True)
    ntail = Placed(cell, ntail_unit, 26.07, y_top, flip=True)
    n_source = Placed(cell, source_pair, 30.5, y_top, flip=True)
    ab_top = Placed(cell, source_pair, 37.5, y_top, flip=True)
    gp_off = Placed(cell, off_unit, 43.5, y_top, flip=True)
    # dummy, five XMpout units, XMp3, five units, dummy
    pout_row = [Placed(cell, pout_unit, 46.0 + i * 1.7, y_top, flip=True) for i in range(13)]
    row_right = pout_row[-1].x + pout_unit.right
    vdda_y = tail.source_y
    hbar(cell, METAL3, vdda_y, tail.strip_x(0), pout_row[-1].strip_x(1), width=0.6)
    vbp_track = y_top - 7.4
    pd_hb_track = y_top - 8.1
    high = {"VBAN": y_top - 15.3, "P3": y_top - 14.6, "OUT": y_top - 13.9, "GP": y_top - 13.2}
    gates = [device.gate_pad(cell) for device in (tail, ntail, n_source, ab_top)]
    for gx, gy in gates:
        drop(cell, gx, gy, vbp_track)
    hbar(cell, METAL3, vbp_track, gates[0][0], gates[-1][0])
    drop(cell, vbp_off.strip_x(1), vbp_off.drain_y, vbp_track)
    pd_hb = vbp_off.gate_pad(cell, x=vbp_off.strip_x(0))
    gx, gy = gp_off.gate_pad(cell)
    drop(cell, pd_hb[0], pd_hb[1], pd_hb_track)
    drop(cell, gx, gy, pd_hb_track)
    hbar(cell, METAL3, pd_hb_track, pd_hb[0], x_pd_hb)
    drop(cell, x_pd_hb, gate_pd_hb[1], pd_hb_track)
    drop(cell, gp_off.strip_x(1), gp_off.drain_y, high["GP"])
    drop(cell, ab_top.strip_x(1), ab_top.drain_y, high["GP"])
    drop(cell, n_source.strip_x(1), n_source.drain_y, high["VBAN"])
    # TAIL and NTAIL down to the pair and null wells
    drop(cell, tail.strip_x(1), tail.drain_y, tail_b)
    drop(cell, ntail.strip_x(1), ntail.drain_y, ntail_y, bottom=3, top=4)

    # OUTPUT PMOS UNITS, GATES AND DRAINS JOINED IN EACH HALF
    for half in (pout_row[1:6], pout_row[7:12]):
        for device in half:
            device.gate_pad(cell)
        hbar(cell, METAL3, half[0].gate_y, half[0].strip_x(0), half[-1].strip_x(0))
        hbar(cell, METAL3, half[0].drain_y, half[0].strip_x(1), half[-1].strip_x(1))
        drop(cell, half[0].strip_x(0), half[0].gate_y, high["GP"])
    for device in (pout_row[2], pout_row[4], pout_row[8], pout_row[10]):
        drop(cell, device.strip_x(1), device.drain_y, high["OUT"])
    p3 = pout_row[6]
    gx, gy = p3.gate_pad(cell)
    drop(cell, gx, gy, high["P3"])
    drop(cell, p3.strip_x(1), p3.drain_y, high["P3"])
    for dummy in (pout_row[0], pout_row[-1]):
        gx, gy = dummy.gate_pad(cell)
        drop(cell, gx, gy, vdda_y)
        drop(cell, dummy.strip_x(1), dummy.drain_y, vdda_y)

    # SOURCES OF THE FLOATING PMOS UP TO THE ROW'S TRACKS
    drop(cell, floating_p[1].strip_x(2), floating_p[1].source_y, high["P3"])
    drop(cell, floating_p[3].strip_x(0), floating_p[3].source_y, high["P3"])
    drop(cell, ab_p.strip_x(0), ab_p.source_y, high["GP"])
    x_tie = 29.6
    via(cell, x_tie, tie_y, 1, 3)
    drop(cell, x_tie, tie_y, vdda_y)
    hbar(cell, METAL3, high["GP"], ab_p.strip_x(0), pout_row[7].strip_x(0))
    hbar(cell, METAL3, high["OUT"], pout_row[2].strip_x(1), pout_row[10].strip_x(1))
    hbar(cell, METAL3, high["P3"], floating_p[1].strip_x(2), p3.strip_x(1))
    hbar(cell, METAL3, high["VBAN"], n_source.strip_x(1), column["VBAN"])

    # WELL AND TIE OF THE VDDA ROW
    rect(cell, NWELL, 2.0, y_top - 12.0, row_right + 1.0, y_top + 3.2)
    tap(cell, "n", 3.0, y_top + 1.6, row_right, y_top + 2.6, lift=1)
    for x in [3.6, 40.0, 60.0]:
        via(cell, x, y_top + 2.1, 1, 3)
        drop(cell, x, y_top + 2.1, vdda_y, bottom=3, top=3)

    # COLUMN LINES
    drop(cell, column["BN"], low["BN"], mid["BN"])
    drop(cell, column["VBAP"], low["VBAP"], mid["VBAP"])
    drop(cell, column["GP"], mid["GP"], high["GP"])
    drop(cell, column["VBAN"], mid["VBAN"], high["VBAN"])
    drop(cell, column["OUT"], low["OUT"], high["OUT"], width=0.6)

    # MILLER CAPACITOR AND ZERO RESISTOR
    cc = pcell("cmim", w="63u", l="63u")
    cc_x, cc_y = 53.0, 16.0
    cell.add(gdstk.Reference(cc, (cc_x, cc_y)))
    # OUT on the bottom plate (Metal5) along its left edge
    out_x = column["OUT"]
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
    rect(cell, THICKGATEOX, 2.0, y_mirror - 0.6, out_row[-1].x + nout_unit.right + 0.5, y_mirror + 16.0)
    rect(cell, THICKGATEOX, 2.5, y_a - 0.62, 24.5, y_b + 0.62)
    rect(cell, THICKGATEOX, xn[0] - 0.7, y_n - 0.62, xn[5] + 2.3, y_n + 10.62)
    rect(cell, THICKGATEOX, floating_n[0].x - 0.7, y_fn - 0.62, floating_n[4].x + 2.3, y_fn + 6.62)
    rect(cell, THICKGATEOX, floating_p[0].x - 0.7, y_fp - 10.62, floating_p[4].x + 2.3, y_fp + 0.62)
    rect(cell, THICKGATEOX, 2.3, y_top - 11.62, row_right + 0.5, y_top + 0.62)
    rect(cell, PSD, 2.8, y_top - 5.4, gp_off.x + off_unit.right + 0.2, y_top + 0.4)
    rect(cell, PSD, pout_row[0].x - 0.2, y_top - 11.4, row_right + 0.2, y_top + 0.4)

    # PORTS
    label(cell, METAL3, "INP", xs[3] + 2.3, channel["INP"], size=0.3)
    label(cell, METAL3, "INN", xs[3] + 2.3, channel["INN"], size=0.3)
    label(cell, METAL3, "N1", xn[5] + 2.5, gate_track["N1"], size=0.3)
    label(cell, METAL3, "VNR", xn[5] + 2.5, gate_track["VNR"], size=0.3)
    label(cell, METAL3, "OUT", 60.0, high["OUT"], size=0.3)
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
