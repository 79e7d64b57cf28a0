"""yerzo_null_amp: rows of devices, each with its channel of Metal3 tracks above it, and the nets that
cross rows on Metal4 lines along the right edge. The folding sinks and the input pair are
interdigitated or cross-coupled, and both cascodes at AOUT sit side by side in one row, so AOUT
stays a few micrometres long."""
import gdstk

from parts import (METAL3, METAL4, NWELL, PSD, THICKGATEOX, Mos, Row, drop, hbar, label, rect, ring,
                   tap, via)

PITCH = 0.7


def channel(y0, names):
    return {name: y0 + i * PITCH for i, name in enumerate(names)}


def null_amp():
    cell = gdstk.Cell("yerzo_null_amp")

    # UNITS
    sink_half = Mos("n", 16, 8, 2)       # half of a folding sink device, two 8 um fingers
    sref = Mos("n", 8, 8, 1)
    cn_bot = Mos("n", 12, 2, 2)
    cn_top = Mos("n", 3, 1, 2)
    cascode_n = Mos("n", 3, 1, 2)
    cp_sink = Mos("n", 2, 2, 1)
    clamp_n = Mos("n", 1, 0.6, 1)
    cascode_p = Mos("p", 2.6, 0.5, 2)
    pair_half = Mos("p", 44, 2, 5)       # half of AP's or AN's device, five 8.8 um fingers
    finger = Mos("p", 8.8, 2, 1)         # one null-pair finger, also the pair's dummy
    tail = Mos("p", 20, 2, 4)
    ntail = Mos("p", 6, 2, 1)
    mirror = Mos("p", 18, 8, 2)
    bias_p = Mos("p", 5, 2, 1)
    cp_top = Mos("p", 11.4, 1, 2)
    clamp_p = Mos("p", 1, 0.5, 1)

    x0 = 3.0
    tracks = {}

    # ROW 2: TOP SINKS, CASCODES AND THE CASCODE-BIAS PMOS, AT THE BOTTOM SO AOUT LEAVES DOWNWARDS
    y2 = 3.0
    # AOUT on the lowest track, so its way down crosses no other net
    ch2 = channel(y2 + 8 + 2.0, ["AOUT", "VSINK", "SINKL", "SINKR", "SREF", "CNREF", "VCN", "FOLDL",
                                 "FOLDR", "MIRROR", "VCP", "MIRL", "MIRR", "VCPREF"])
    row2 = Row(cell, x0, y2, [
        (sink_half, "SINKL", "VSINK", "FOLDL"),
        (sink_half, "SINKR", "VSINK", "FOLDR"),
        (sink_half, "SINKR", "VSINK", "FOLDR"),
        (sink_half, "SINKL", "VSINK", "FOLDL"),
        (sref, "SREF", "VSINK", "VSINK"),
        (cn_top, "CNREF", "VCN", "VCN"),
        (cascode_n, "FOLDL", "VCN", "MIRROR"),
        (cascode_n, "FOLDR", "VCN", "AOUT"),
        (cascode_p, "MIRR", "VCP", "AOUT", {"before": 1.5}),
        (cascode_p, "MIRL", "VCP", "MIRROR"),
        (cascode_p, "VCPREF", "VCP", "VCP"),
    ], ch2, gap=1.5)
    tracks[2] = (ch2, row2)
    p_left = row2.devices[8].x + cascode_p.left - 0.62
    # ROW 1: BOTTOM SINKS AND THE BIAS LEGS' LOWER DEVICES, SOURCES ON VSS
    y1 = max(ch2.values()) + 3.6
    ch1 = channel(y1 + 16 + 2.0, ["VSINK", "SINKL", "SINKR", "SREF", "CNREF", "VBN", "VCP", "PD_H", "VCN"])
    row1 = Row(cell, x0, y1, [
        (sink_half, "VSS", "VSINK", "SINKL"),
        (sink_half, "VSS", "VSINK", "SINKR"),
        (sink_half, "VSS", "VSINK", "SINKR"),
        (sink_half, "VSS", "VSINK", "SINKL"),
        (sref, "VSS", "VSINK", "SREF"),
        (cn_bot, "VSS", "CNREF", "CNREF"),
        (cp_sink, "VSS", "VBN", "VCP"),
        (clamp_n, "VSS", "PD_H", "VSINK"),
        (clamp_n, "VSS", "PD_H", "VCN"),
    ], ch1, gap=1.5, shared=("VSS",))
    tracks[1] = (ch1, row1)

    # substrate tie under the NMOS of row 2, joined to VSS along the left edge
    tap(cell, "p", x0, y2 - 2.4, p_left - 1.5, y2 - 1.6, lift=1)
    via(cell, x0 + 0.4, y2 - 2.0, 1, 3)
    drop(cell, x0 - 1.0, row1.source_y, y2 - 2.0)
    hbar(cell, METAL3, y2 - 2.0, x0 - 1.0, x0 + 0.4)
    hbar(cell, METAL3, row1.source_y, x0 - 1.0, row1.devices[0].strip_x(0))

    # ROWS 3 AND 4: INPUT PAIR AS A B / B A IN THE TAIL WELL, NULL PAIR IN THE NTAIL WELL
    y3 = max(ch1.values()) + 4.0
    ch3 = channel(y3 + 8.8 + 2.0, ["AP", "AN", "FOLDL", "FOLDR", "N2", "VNR"])
    row3 = Row(cell, x0 + 2.0, y3, [
        (finger, "TAIL", "TAIL", "TAIL"),
        (pair_half, "TAIL", "AP", "FOLDL"),
        (pair_half, "TAIL", "AN", "FOLDR"),
        (finger, "TAIL", "TAIL", "TAIL"),
        (finger, "NTAIL", "NTAIL", "NTAIL", {"before": 6.0}),
        (finger, "NTAIL", "N2", "FOLDR"),
        (finger, "NTAIL", "VNR", "FOLDL"),
        (finger, "NTAIL", "VNR", "FOLDL"),
        (finger, "NTAIL", "N2", "FOLDR"),
        (finger, "NTAIL", "N2", "FOLDR"),
        (finger, "NTAIL", "VNR", "FOLDL"),
        (finger, "NTAIL", "NTAIL", "NTAIL"),
    ], ch3, gap=1.2, shared=("TAIL", "NTAIL"))
    tracks[3] = (ch3, row3)
    y4 = max(ch3.values()) + 1.6
    ch4 = channel(y4 + 8.8 + 2.0, ["AP", "AN", "FOLDL", "FOLDR"])
    row4 = Row(cell, x0 + 2.0, y4, [
        (finger, "TAIL", "TAIL", "TAIL"),
        (pair_half, "TAIL", "AN", "FOLDR"),
        (pair_half, "TAIL", "AP", "FOLDL"),
        (finger, "TAIL", "TAIL", "TAIL"),
    ], ch4, gap=1.2, shared=("TAIL",))
    tracks[4] = (ch4, row4)
    tail_right = row4.right
    null_left = row3.devices[4].x + finger.left
    null_right = row3.right
    # the two TAIL buses joined at both ends of the pair
    for x in (row3.devices[0].strip_x(0) + 0.75, row3.devices[3].strip_x(0) - 0.75):
        drop(cell, x, row3.source_y, row4.source_y)
    # the ties sit inside the rows' thick oxide, which asks 0.62 um of well round them
    ring(cell, "n", x0 - 0.6, y3 - 3.0, tail_right + 1.6, max(ch4.values()) + 1.2)
    rect(cell, NWELL, x0 - 1.3, y3 - 3.7, tail_right + 2.3, max(ch4.values()) + 1.9)
    for x in (x0 + 6.0, x0 + 20.0):
        via(cell, x, y3 - 2.61, 1, 3)
        drop(cell, x, y3 - 2.61, row3.source_y, bottom=3, top=3)
    ring(cell, "n", null_left - 2.0, y3 - 3.0, null_right + 2.0, y3 + 8.8 + 1.9)
    rect(cell, NWELL, null_left - 2.7, y3 - 3.7, null_right + 2.7, y3 + 8.8 + 2.6)
    via(cell, null_left + 4.0, y3 - 2.61, 1, 3)
    drop(cell, null_left + 4.0, y3 - 2.61, row3.source_y, bottom=3, top=3)
    rect(cell, PSD, null_left - 0.18, y3 - 0.4, null_right + 0.18, y3 + 9.2)

    # ROW 5: VDDA DEVICES
    y5 = max(ch4.values()) + 7.0
    ch5 = channel(y5 + 9 + 2.0, ["VBP", "TAIL", "NTAIL", "MIRROR", "MIRL", "MIRR", "VSINK", "VCN",
                                 "VCPREF", "PD_HB", "VCP"])
    row5 = Row(cell, x0, y5, [
        (tail, "VDDA", "VBP", "TAIL"),
        (ntail, "VDDA", "VBP", "NTAIL"),
        (mirror, "VDDA", "MIRROR", "MIRL"),
        (mirror, "VDDA", "MIRROR", "MIRR"),
        (bias_p, "VDDA", "VBP", "VSINK"),
        (bias_p, "VDDA", "VBP", "VCN"),
        (cp_top, "VDDA", "VCPREF", "VCPREF"),
        (clamp_p, "VDDA", "PD_HB", "VCP"),
        (clamp_p, "VDDA", "PD_HB", "MIRROR"),
    ], ch5, gap=1.5, shared=("VDDA",))
    tracks[5] = (ch5, row5)
    rect(cell, NWELL, x0 - 1.0, y5 - 2.9, row5.right + 1.0, y5 + 9.62)
    tap(cell, "n", x0 - 0.4, y5 - 2.6, row5.right + 0.4, y5 - 1.8, lift=1)
    for x in (x0 + 2.0, x0 + 40.0):
        via(cell, x, y5 - 2.2, 1, 3)
        drop(cell, x, y5 - 2.2, row5.source_y, bottom=3, top=3)
    # TAIL and NTAIL down to the wells' source buses, VDDA down to the cascode well in row 2
    right = max(row.right for _, row in tracks.values()) + 2.0
    rect(cell, NWELL, p_left - 0.3, y2 - 2.5, right - 0.1, y2 + 3.3)
    tap(cell, "n", p_left + 0.3, y2 - 2.2, right - 0.4, y2 - 1.4, lift=1)
    tail_x = x0 + 1.0
    drop(cell, tail_x, ch5["TAIL"], row4.source_y)
    hbar(cell, METAL3, row4.source_y, tail_x, row4.devices[0].strip_x(0))
    ntail_x = right - 1.7
    drop(cell, ntail_x, ch5["NTAIL"], row3.source_y)
    hbar(cell, METAL3, row3.source_y, null_left, ntail_x)
    vdda_x = right - 1.0
    via(cell, vdda_x, y2 - 1.8, 1, 3)
    drop(cell, vdda_x, row5.source_y, y2 - 1.8)
    hbar(cell, METAL3, row5.source_y, row5.devices[-1].strip_x(0), vdda_x)

    # SUBSTRATE TIES UNDER THE NMOS
    tap(cell, "p", x0 - 0.4, y1 - 2.9, row1.right + 0.4, y1 - 2.1, lift=1)
    for x in (x0 + 2.0, x0 + 30.0, x0 + 60.0):
        via(cell, x, y1 - 2.5, 1, 3)
        drop(cell, x, y1 - 2.5, row1.source_y, bottom=3, top=3)

    # TRACKS, AND THE NETS THAT CROSS ROWS ON METAL4 AT THE RIGHT EDGE
    links = ["VSINK", "SINKL", "SINKR", "SREF", "CNREF", "VCN", "VCP", "FOLDL", "FOLDR", "MIRROR",
             "MIRL", "MIRR", "VCPREF", "AP", "AN"]
    link_x = {net: right + i * PITCH for i, net in enumerate(links)}
    for index, (chan, row) in tracks.items():
        for net, y in chan.items():
            if net not in row.landed and net not in ("TAIL", "NTAIL"):
                continue
            xs = list(row.landed.get(net, []))
            if net in link_x:
                xs.append(link_x[net])
                via(cell, link_x[net], y, 3, 4)
            if net == "NTAIL":
                xs.append(ntail_x)
            if net == "TAIL":
                xs.append(tail_x)
            hbar(cell, METAL3, y, min(xs), max(xs))
    for net, x in link_x.items():
        ys = [chan[net] for chan, row in tracks.values() if net in chan and net in row.landed]
        rect(cell, METAL4, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

    # THICK OXIDE OVER EACH ROW
    for y, h, row in ((y1, 16, row1), (y2, 8, row2), (y3, 8.8, row3), (y4, 8.8, row4), (y5, 9, row5)):
        rect(cell, THICKGATEOX, x0 - 0.7 + (2.0 if row in (row3, row4) else 0), y - 0.62,
             row.right + 0.7, y + h + 0.62)

    # PORTS
    label(cell, METAL4, "AP", link_x["AP"], ch3["AP"], size=0.3)
    label(cell, METAL4, "AN", link_x["AN"], ch3["AN"], size=0.3)
    # AOUT leaves straight down between the two cascodes, to the output switches below the block
    x_aout = (row2.devices[7].x + cascode_n.right + row2.devices[8].x + cascode_p.left) / 2
    drop(cell, x_aout, ch2["AOUT"], 0.0)
    hbar(cell, METAL3, ch2["AOUT"], x_aout, row2.span("AOUT")[1])
    label(cell, METAL4, "AOUT", x_aout, 0.2, size=0.3)
    label(cell, METAL3, "N2", row3.span("N2")[1], ch3["N2"], size=0.3)
    label(cell, METAL3, "VNR", row3.span("VNR")[1], ch3["VNR"], size=0.3)
    label(cell, METAL3, "VBP", row5.span("VBP")[0], ch5["VBP"], size=0.3)
    label(cell, METAL3, "VBN", row1.span("VBN")[0], ch1["VBN"], size=0.3)
    label(cell, METAL3, "PD_H", row1.span("PD_H")[0], ch1["PD_H"], size=0.3)
    label(cell, METAL3, "PD_HB", row5.span("PD_HB")[0], ch5["PD_HB"], size=0.3)
    label(cell, METAL3, "VDDA", x0 + 2.0, row5.source_y, size=0.3)
    label(cell, METAL3, "VSS", x0 + 2.0, row1.source_y, size=0.3)
    return cell


if __name__ == "__main__":
    import sys
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top_cell = null_amp()
    library.add(top_cell, *top_cell.dependencies(True))
    library.write_gds(sys.argv[1])
