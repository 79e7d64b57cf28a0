"""yerzo_switches: CA and CB side by side at the bottom, the NMOS row above them and the PMOS row above
that, each with its own channel of Metal3 tracks above it. The analog switches sit at the right end,
the input switches last.
In each channel the analog nets take the tracks nearest the row, then comes a VSS shield track, then
the logic. Only the analog nets and the shield leave by Metal4 links at the right, and the logic is
joined between the channels by Metal5 at the left end of its tracks."""
import gdstk

from parts import (Placed, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPVIA1, Mos, Row, drop,
                   hbar, label, pcell, rect, tap, via)

PITCH = 0.7
ANALOG = ("N2", "N1", "VNR", "AP", "INN", "INP")    # channel order from the row up

# name, kind, w, l, source, gate, drain: the order along the rows
DEVICES = [
    ("ph_n", "n", 1, 0.6, "VSS", "PH_H", "PH_B"),
    ("ph_p", "p", 2, 0.5, "VDDA", "PH_H", "PH_B"),
    ("phr_n", "n", 1, 0.6, "VSS", "PHR_H", "PHR_B"),
    ("phr_p", "p", 2, 0.5, "VDDA", "PHR_H", "PHR_B"),
    ("hold_n1", "n", 1, 0.6, "VSS", "PHR_H", "HOLD_B"),
    ("hold_n2", "n", 1, 0.6, "VSS", "R_T", "HOLD_B"),
    ("hold_p1", "p", 4, 0.5, "VDDA", "PHR_H", "HOLD_MID"),
    ("hold_p2", "p", 4, 0.5, "HOLD_MID", "R_T", "HOLD_B"),
    ("hold_inv_n", "n", 1, 0.6, "VSS", "HOLD_B", "HOLD"),
    ("hold_inv_p", "p", 2, 0.5, "VDDA", "HOLD_B", "HOLD"),
    ("a_n1", "n", 1, 0.6, "VSS", "PH_B", "PHASE_A"),
    ("a_n2", "n", 1, 0.6, "VSS", "HOLD", "PHASE_A"),
    ("a_n3", "n", 1, 0.6, "VSS", "B_T", "PHASE_A"),
    ("a_p1", "p", 6, 0.5, "VDDA", "PH_B", "A_MID1"),
    ("a_p2", "p", 6, 0.5, "A_MID1", "HOLD", "A_MID2"),
    ("a_p3", "p", 6, 0.5, "A_MID2", "B_T", "PHASE_A"),
    ("b_n1", "n", 1, 0.6, "VSS", "PH_H", "PHASE_B"),
    ("b_n2", "n", 1, 0.6, "VSS", "HOLD", "PHASE_B"),
    ("b_n3", "n", 1, 0.6, "VSS", "A_T", "PHASE_B"),
    ("b_p1", "p", 6, 0.5, "VDDA", "PH_H", "B_MID1"),
    ("b_p2", "p", 6, 0.5, "B_MID1", "HOLD", "B_MID2"),
    ("b_p3", "p", 6, 0.5, "B_MID2", "A_T", "PHASE_B"),
    ("r_n1", "n", 1, 0.6, "VSS", "PHR_B", "RESET_ON"),
    ("r_n2", "n", 1, 0.6, "VSS", "A_T", "RESET_ON"),
    ("r_n3", "n", 1, 0.6, "VSS", "B_T", "RESET_ON"),
    ("r_p1", "p", 6, 0.5, "VDDA", "PHR_B", "R_MID1"),
    ("r_p2", "p", 6, 0.5, "R_MID1", "A_T", "R_MID2"),
    ("r_p3", "p", 6, 0.5, "R_MID2", "B_T", "RESET_ON"),
    ("a_drv1_n", "n", 1, 0.6, "VSS", "PHASE_A", "A_B"),
    ("a_drv1_p", "p", 2, 0.5, "VDDA", "PHASE_A", "A_B"),
    ("a_drv2_n", "n", 1, 0.6, "VSS", "A_B", "A_T"),
    ("a_drv2_p", "p", 2, 0.5, "VDDA", "A_B", "A_T"),
    ("a_drv3_n", "n", 1, 0.6, "VSS", "A_T", "A_D"),
    ("a_drv3_p", "p", 2, 0.5, "VDDA", "A_T", "A_D"),
    ("b_drv1_n", "n", 1, 0.6, "VSS", "PHASE_B", "B_B"),
    ("b_drv1_p", "p", 2, 0.5, "VDDA", "PHASE_B", "B_B"),
    ("b_drv2_n", "n", 1, 0.6, "VSS", "B_B", "B_T"),
    ("b_drv2_p", "p", 2, 0.5, "VDDA", "B_B", "B_T"),
    ("b_drv3_n", "n", 1, 0.6, "VSS", "B_T", "B_D"),
    ("b_drv3_p", "p", 2, 0.5, "VDDA", "B_T", "B_D"),
    ("ina_n1", "n", 1, 0.6, "VSS", "B_T", "INPUT_A"),
    ("ina_n2", "n", 1, 0.6, "VSS", "HOLD", "INPUT_A"),
    ("ina_n3", "n", 1, 0.6, "VSS", "WAIT_A", "INPUT_A"),
    ("ina_p1", "p", 6, 0.5, "VDDA", "B_T", "INA_MID1"),
    ("ina_p2", "p", 6, 0.5, "INA_MID1", "HOLD", "INA_MID2"),
    ("ina_p3", "p", 6, 0.5, "INA_MID2", "WAIT_A", "INPUT_A"),
    ("wa_n1", "n", 1, 0.6, "VSS", "INPUT_A", "WAIT_A"),
    ("wa_n2", "n", 2, 0.6, "WA_MID", "A_T", "WAIT_A"),
    ("wa_n3", "n", 2, 0.6, "VSS", "SB1_D", "WA_MID"),
    ("wa_p1", "p", 4, 0.5, "VDDA", "INPUT_A", "WA_PMID"),
    ("wa_p2", "p", 4, 0.5, "WA_PMID", "A_T", "WAIT_A"),
    ("wa_p3", "p", 4, 0.5, "WA_PMID", "SB1_D", "WAIT_A"),
    ("inb_n1", "n", 1, 0.6, "VSS", "A_T", "INPUT_B"),
    ("inb_n2", "n", 1, 0.6, "VSS", "HOLD", "INPUT_B"),
    ("inb_n3", "n", 1, 0.6, "VSS", "WAIT_B", "INPUT_B"),
    ("inb_p1", "p", 6, 0.5, "VDDA", "A_T", "INB_MID1"),
    ("inb_p2", "p", 6, 0.5, "INB_MID1", "HOLD", "INB_MID2"),
    ("inb_p3", "p", 6, 0.5, "INB_MID2", "WAIT_B", "INPUT_B"),
    ("wb_n1", "n", 1, 0.6, "VSS", "INPUT_B", "WAIT_B"),
    ("wb_n2", "n", 2, 0.6, "WB_MID", "B_T", "WAIT_B"),
    ("wb_n3", "n", 2, 0.6, "VSS", "SA1_D", "WB_MID"),
    ("wb_p1", "p", 4, 0.5, "VDDA", "INPUT_B", "WB_PMID"),
    ("wb_p2", "p", 4, 0.5, "WB_PMID", "B_T", "WAIT_B"),
    ("wb_p3", "p", 4, 0.5, "WB_PMID", "SA1_D", "WAIT_B"),
    ("sa1_drv1_n", "n", 1, 0.6, "VSS", "INPUT_A", "SA1_B"),
    ("sa1_drv1_p", "p", 2, 0.5, "VDDA", "INPUT_A", "SA1_B"),
    ("sa1_drv2_n", "n", 1, 0.6, "VSS", "SA1_B", "SA1_T"),
    ("sa1_drv2_p", "p", 2, 0.5, "VDDA", "SA1_B", "SA1_T"),
    ("sa1_drv3_n", "n", 1, 0.6, "VSS", "SA1_T", "SA1_D"),
    ("sa1_drv3_p", "p", 2, 0.5, "VDDA", "SA1_T", "SA1_D"),
    ("sb1_drv1_n", "n", 1, 0.6, "VSS", "INPUT_B", "SB1_B"),
    ("sb1_drv1_p", "p", 2, 0.5, "VDDA", "INPUT_B", "SB1_B"),
    ("sb1_drv2_n", "n", 1, 0.6, "VSS", "SB1_B", "SB1_T"),
    ("sb1_drv2_p", "p", 2, 0.5, "VDDA", "SB1_B", "SB1_T"),
    ("sb1_drv3_n", "n", 1, 0.6, "VSS", "SB1_T", "SB1_D"),
    ("sb1_drv3_p", "p", 2, 0.5, "VDDA", "SB1_T", "SB1_D"),
    ("r_drv1_n", "n", 1, 0.6, "VSS", "RESET_ON", "R_B"),
    ("r_drv1_p", "p", 2, 0.5, "VDDA", "RESET_ON", "R_B"),
    ("r_drv2_n", "n", 1, 0.6, "VSS", "R_B", "R_T"),
    ("r_drv2_p", "p", 2, 0.5, "VDDA", "R_B", "R_T"),
    ("r_drv3_n", "n", 1, 0.6, "VSS", "R_T", "R_D"),
    ("r_drv3_p", "p", 2, 0.5, "VDDA", "R_T", "R_D"),
    ("sa1_n", "n", 0.6, 0.6, "AP", "SA1_T", "INN"),
    ("sa1_p", "p", 1.2, 0.5, "AP", "SA1_B", "INN"),
    ("sa1_dn", "n", 0.3, 0.6, "AP", "SA1_D", "AP"),
    ("sa1_dp", "p", 0.6, 0.5, "AP", "SA1_T", "AP"),
    ("sb1_n", "n", 0.6, 0.6, "AP", "SB1_T", "INP"),
    ("sb1_p", "p", 1.2, 0.5, "AP", "SB1_B", "INP"),
    ("sb1_dn", "n", 0.3, 0.6, "AP", "SB1_D", "AP"),
    ("sb1_dp", "p", 0.6, 0.5, "AP", "SB1_T", "AP"),
    ("sa1_in_dn", "n", 0.3, 0.6, "INN", "SA1_D", "INN"),
    ("sa1_in_dp", "p", 0.6, 0.5, "INN", "SA1_T", "INN"),
    ("sb1_in_dn", "n", 0.3, 0.6, "INP", "SB1_D", "INP"),
    ("sb1_in_dp", "p", 0.6, 0.5, "INP", "SB1_T", "INP"),
    ("sa2_n", "n", 0.6, 0.6, "N2", "A_T", "AOUT"),
    ("sa2_p", "p", 1.8, 0.5, "N2", "A_B", "AOUT"),
    ("sb2_n", "n", 0.6, 0.6, "N1", "B_T", "AOUT"),
    ("sb2_p", "p", 1.8, 0.5, "N1", "B_B", "AOUT"),
    ("sa2_dn", "n", 0.5, 0.6, "N2", "A_D", "N2"),
    ("sa2_dp", "p", 2.1, 0.5, "N2", "A_T", "N2"),
    ("sra_n", "n", 2, 0.6, "N2", "R_T", "VNR"),
    ("sra_p", "p", 2, 0.5, "N2", "R_B", "VNR"),
    ("sra_dn", "n", 1, 0.6, "N2", "R_D", "N2"),
    ("sra_dp", "p", 1, 0.5, "N2", "R_T", "N2"),
    ("sb2_dn", "n", 0.5, 0.6, "N1", "B_D", "N1"),
    ("sb2_dp", "p", 2.1, 0.5, "N1", "B_T", "N1"),
    ("srb_n", "n", 2, 0.6, "N1", "R_T", "VNR"),
    ("srb_p", "p", 2, 0.5, "N1", "R_B", "VNR"),
    ("srb_dn", "n", 1, 0.6, "N1", "R_D", "N1"),
    ("srb_dp", "p", 1, 0.5, "N1", "R_T", "N1"),
]

# The reset drivers, whose lines are still in operation, stand left of the N2 group. The input
# switches go last in each row, the dummies on AP ahead of their switch and those on INP and INN
# right behind it, so that no other drop lands right of INP or INN and crosses their tracks. The
# group stands apart from the reset switches' drains on N1 and N2, and each drain on INP or INN
# from the next gate pad.
INPUT_SWITCHES = ("sa1_dn", "sb1_dn", "sa1_n", "sb1_n", "sa1_in_dn", "sb1_in_dn",
                  "sa1_dp", "sb1_dp", "sb1_p", "sa1_p", "sb1_in_dp", "sa1_in_dp")
ANALOG_INPUTS = ("INP", "INN")
INPUT_GAP = 1.2
# N1, N2 and AP each leave a row by one drop, left of the first device on them and shielded from its
# gate (parts.Row), so each group of devices on them stands apart from the one before.
BUSED = ("AP", "N1", "N2")
BUSED_GAP = 1.8
# SA2 and SB2 stand apart, above the channels and right under A2's output, so AOUT is a short bar
OUTPUT_SWITCHES = ("sa2_n", "sb2_n", "sa2_p", "sb2_p")
X_AOUT = 124.0
LINK_X0 = 151.0
# substrate and well ties of the output switches, which the core joins to its supply trunks
TAPS = {}


def switches():
    cell = gdstk.Cell("yerzo_switches")
    units = {}

    def unit(kind, w, l):
        key = (kind, w, l)
        if key not in units:
            units[key] = Mos(kind, w, l)
        return units[key]

    # CA AND CB, BOTTOM PLATES ON VSS
    # each in two halves, since one MIM device may not exceed 5625 um2
    cap = pcell("cmim", w="82u", l="41u")
    ca_x, cb_x, cap_y = 0.6, 86.0, 0.6
    for x in (ca_x, cb_x):
        for y in (cap_y, cap_y + 42.2):
            cell.add(gdstk.Reference(cap, (x, y)))
        rect(cell, TOPMETAL1, x + 10.0, cap_y + 40.0, x + 72.0, cap_y + 43.2)
    rect(cell, METAL5, ca_x + 82.0, 0.0, cb_x, 1.0)
    cap_top = cap_y + 42.2 + 41.6

    # CHANNELS, ONE ABOVE EACH ROW
    def nets_of(kind, supply):
        found = []
        for device in DEVICES:
            if device[1] == kind and device[0] not in OUTPUT_SWITCHES:
                for net in device[4:7]:
                    if net not in found and net != supply:
                        found.append(net)
        return found

    n_nets = nets_of("n", "VSS")
    p_nets = nets_of("p", "VDDA")
    h_n = max(d[2] for d in DEVICES if d[1] == "n")
    h_p = max(d[2] for d in DEVICES if d[1] == "p")

    def channel(found, y0):
        analog = [net for net in ANALOG if net in found]
        logic = [net for net in found if net not in ANALOG]
        tracks = {net: y0 + i * PITCH for i, net in enumerate(analog)}
        shield = y0 + len(analog) * PITCH
        tracks.update({net: shield + (i + 1) * PITCH for i, net in enumerate(logic)})
        return tracks, shield

    y_n = cap_top + 5.4
    ch_n, shield_n = channel(n_nets, y_n + h_n + 2.0)
    y_p = max(ch_n.values()) + 3.4
    ch_p, shield_p = channel(p_nets, y_p + h_p + 2.0)

    # ROWS
    spec = {d[0]: d for d in DEVICES}

    def items(kind):
        missing = [name for name in INPUT_SWITCHES if name not in spec]
        if missing:
            raise KeyError(f"no device {', '.join(missing)} in DEVICES")
        names = [d[0] for d in DEVICES if d[0] not in OUTPUT_SWITCHES and d[0] not in INPUT_SWITCHES]
        out, previous, previous_drain, previous_source = [], None, None, None
        for name in names + list(INPUT_SWITCHES):
            _, k, w, l, source, gate, drain = spec[name]
            if k != kind:
                continue
            apart = previous_drain in ANALOG_INPUTS or (name in INPUT_SWITCHES and previous not in INPUT_SWITCHES)
            group_start = source in BUSED and source != previous_source
            before = max(INPUT_GAP if apart else 0.0, BUSED_GAP if group_start else 0.0)
            out.append((unit(k, w, l), source, gate, drain, {"before": before} if before else {}))
            previous, previous_drain, previous_source = name, drain, source
        return out

    nrow = Row(cell, 1.0, y_n, items("n"), ch_n, gap=1.3, shared=("VSS",), bus_offset=0.9, bused=BUSED,
               shield_y=shield_n)
    prow = Row(cell, 1.0, y_p, items("p"), ch_p, gap=1.5, shared=("VDDA",), bus_offset=0.9, bused=BUSED,
               shield_y=shield_p)

    # LINKS: THE SHIELD, THEN THE ANALOG NETS, LOWEST TRACK FURTHEST RIGHT
    # they start at a fixed x, in the core's gap between A2 and A1
    right = LINK_X0
    links = [net for net in ANALOG[::-1] if net in n_nets and net in p_nets]
    link_x = {net: right + (i + 1) * PITCH for i, net in enumerate(links)}
    edge = right + (len(links) + 1) * PITCH + 0.5

    # the output switches' gates come down to their tracks right of the rows, clear of the links
    gates = [spec[name][5] for name in OUTPUT_SWITCHES]
    gate_x = {net: max(nrow.right, prow.right) + 1.5 + i * PITCH for i, net in enumerate(gates)}
    if max(gate_x.values()) + PITCH > right:
        raise ValueError("the rows and the output switches' gates run into the links")

    # LOGIC JOINS
    # Each logic net of both rows is joined on Metal5 near the left end of its tracks, at the first x
    # from there where the Metal4 pads at both tracks clear every drop. The core's Metal5 to the VDDA
    # port at the left is kept clear.
    def boxes(layer):
        return [polygon.bounding_box() for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) == layer]

    def clear(box, others, space=0.21):
        (x0, y0), (x1, y1) = box
        return all(x0 >= b[1][0] + space or x1 <= b[0][0] - space or y0 >= b[1][1] + space or y1 <= b[0][1] - space
                   for b in others)

    metal4 = boxes(METAL4)
    metal5 = [((-50.0, prow.bus_y - 0.5), (prow.devices[0].strip_x(0) + 0.5, prow.bus_y + 0.5))]
    analog_start = min(x for net in ANALOG for row in (nrow, prow) for x in row.landed.get(net, []))
    join_x = {}
    for net in [net for net in n_nets if net in p_nets and net not in ANALOG]:
        x = min(nrow.landed[net] + prow.landed[net])
        while True:
            pads = [((x - 0.2, y - 0.2), (x + 0.2, y + 0.2)) for y in (ch_n[net], ch_p[net])]
            bar = ((x - 0.2, ch_n[net] - 0.2), (x + 0.2, ch_p[net] + 0.2))
            own = [row.landed[net] for row in (nrow, prow)]
            if (all(clear(pad, metal4) or any(abs(x - landed) < 1e-6 for landed in xs) for pad, xs in zip(pads, own))
                    and clear(bar, metal5)):
                break
            x = round(x + 0.05, 3)
            if x > analog_start - 3.0:
                raise ValueError(f"no room to join {net} between the channels")
        join_x[net] = x
        metal5.append(bar)
        for y in (ch_n[net], ch_p[net]):
            via(cell, x, y, 3, 5)
        rect(cell, METAL5, x - 0.15, ch_n[net], x + 0.15, ch_p[net])

    # TRACKS AND SHIELDS
    for chan, row in ((ch_n, nrow), (ch_p, prow)):
        for net, y in chan.items():
            xs = list(row.landed.get(net, []))
            for ends in (link_x, join_x):
                if net in ends:
                    xs.append(ends[net])
            if net in gate_x and chan is ch_p:
                xs.append(gate_x[net])
            if net in link_x:
                via(cell, link_x[net], y, 3, 4)
            hbar(cell, METAL3, y, min(xs), max(xs))
    for net, x in link_x.items():
        rect(cell, METAL4, x - 0.15, ch_n[net] - 0.2, x + 0.15, ch_p[net] + 0.2)
    for y in (shield_n, shield_p):
        hbar(cell, METAL3, y, analog_start - 1.0, right)
        via(cell, right, y, 3, 4)
    # the shield link meets the NMOS row's VSS bus, which ends at the last device on VSS
    last_vss = [device for device in nrow.devices if device.nets[0] == "VSS"][-1]
    hbar(cell, METAL3, nrow.bus_y, last_vss.strip_x(0), right)
    via(cell, right, nrow.bus_y, 3, 4)

    # OUTPUT SWITCHES: NMOS LEFT AND PMOS RIGHT OF AOUT, AS IN A2 ABOVE THEM
    y_g = max(ch_p.values()) + 4.5
    level = {"N1": y_g - 2.6, "N2": y_g - 1.6, "A_T": y_g + 5.0, "B_T": y_g + 5.7, "A_B": y_g + 6.4,
             "B_B": y_g + 7.1}
    y_aout = y_g + 4.0
    top_edge = y_g + 7.6
    rect(cell, METAL4, right - 0.15, nrow.bus_y - 0.2, right + 0.15, top_edge)
    aout_xs = [X_AOUT]
    for name, x in (("sa2_n", X_AOUT - 7.0), ("sb2_n", X_AOUT - 4.4), ("sa2_p", X_AOUT + 3.0),
                    ("sb2_p", X_AOUT + 5.6)):
        _, kind, w, l, source, gate, drain = spec[name]
        device = Placed(cell, unit(kind, w, l), x - unit(kind, w, l).left, y_g)
        gx, gy = device.gate_pad(cell)
        drop(cell, gx, gy, level[gate], bottom=3, top=4)
        via(cell, gx, level[gate], 4, 5)
        hbar(cell, METAL5, level[gate], gx, gate_x[gate])
        via(cell, gate_x[gate], level[gate], 4, 5)
        via(cell, gate_x[gate], ch_p[gate], 3, 4)
        rect(cell, METAL4, gate_x[gate] - 0.15, ch_p[gate], gate_x[gate] + 0.15, level[gate] + 0.2)
        sx = device.strip_x(0)
        drop(cell, sx, device.source_y, level[source], bottom=3, top=4)
        via(cell, sx, level[source], 4, 5)
        hbar(cell, METAL5, level[source], sx, link_x[source])
        via(cell, link_x[source], level[source], 4, 5)
        drop(cell, device.strip_x(1), device.drain_y, y_aout)
        aout_xs.append(device.strip_x(1))
    hbar(cell, METAL3, y_aout, min(aout_xs), max(aout_xs))
    via(cell, X_AOUT, y_aout, 3, 4)
    rect(cell, METAL4, X_AOUT - 0.15, y_aout, X_AOUT + 0.15, top_edge)
    label(cell, METAL4, "AOUT", X_AOUT, top_edge - 0.2, size=0.3)
    rect(cell, THICKGATEOX, X_AOUT - 7.3, y_g - 0.62, X_AOUT - 1.8, y_g + 1.3)
    rect(cell, THICKGATEOX, X_AOUT + 2.4, y_g - 0.62, X_AOUT + 7.5, y_g + 2.42)
    rect(cell, NWELL, X_AOUT + 2.1, y_g - 1.0, X_AOUT + 9.7, y_g + 2.8)
    tap(cell, "p", X_AOUT - 8.4, y_g, X_AOUT - 7.62, y_g + 0.78, lift=1)
    tap(cell, "n", X_AOUT + 7.9, y_g, X_AOUT + 8.9, y_g + 1.0, lift=1)
    TAPS["VSS"] = (X_AOUT - 8.01, y_g + 0.39)
    TAPS["VDDA"] = (X_AOUT + 8.4, y_g + 0.5)
    for x, y in TAPS.values():
        via(cell, x, y, 1, 5)

    # N2 AND N1: TO THE CAPACITORS' TOP PLATES BELOW, AND UP THE RIGHT EDGE TO THE AMPLIFIERS
    for net, y_strap, cap_x, x_edge in (("N2", cap_top + 2.3, ca_x, edge + 0.5), ("N1", cap_top + 1.1, cb_x, edge + 1.7)):
        x = link_x[net]
        via(cell, x, ch_n[net], 4, 5)
        hbar(cell, METAL5, ch_n[net], x, x_edge, width=0.4)
        rect(cell, METAL5, x_edge - 0.2, y_strap - 0.35, x_edge + 0.2, ch_n[net])
        rect(cell, METAL4, x - 0.15, ch_p[net], x + 0.15, top_edge)
        x_via = cap_x + 70.0 if net == "N2" else cb_x + 60.0
        rect(cell, METAL5, min(x_edge, x_via) - 0.5, y_strap - 0.35, max(x_edge, x_via) + 0.5, y_strap + 0.35)
        rect(cell, TOPVIA1, x_via - 0.21, y_strap - 0.21, x_via + 0.21, y_strap + 0.21)
        rect(cell, TOPMETAL1, x_via - 0.82, cap_top - 1.5, x_via + 0.82, y_strap + 0.63)
        label(cell, METAL4, net, x, top_edge - 0.2, size=0.3)

    # VSS TO THE BOTTOM PLATES ALONG THE LEFT EDGE
    rect(cell, METAL5, -1.8, 0.0, ca_x, 2.0)
    rect(cell, METAL5, -1.8, 0.0, -1.2, nrow.bus_y + 0.2)
    hbar(cell, METAL3, nrow.bus_y, -1.5, nrow.devices[0].strip_x(0))
    via(cell, -1.5, nrow.bus_y, 3, 5)

    # TIES AND WELL
    tap(cell, "p", 0.5, y_n - 3.6, right, y_n - 2.8, lift=1)
    for device in [d for d in nrow.devices if d.nets[0] == "VSS"][::8]:
        x = device.strip_x(0)
        via(cell, x, y_n - 3.2, 1, 3)
        rect(cell, METAL3, x - 0.15, y_n - 3.2, x + 0.15, nrow.bus_y)
    rect(cell, NWELL, 0.2, y_p - 3.7, right + 0.2, y_p + h_p + 1.0)
    tap(cell, "n", 0.5, y_p - 3.4, right - 0.3, y_p - 2.6, lift=1)
    # Each tie's stack sits high in the tie, clear of the NMOS channel's top track, and a stack that
    # would meet a landing on that track moves to the next device.
    top_net = max(ch_n, key=ch_n.get)
    landings = nrow.landed.get(top_net, [])
    ties = [d.strip_x(0) for d in prow.devices if d.nets[0] == "VDDA"]
    for start in range(0, len(ties), 8):
        for x in ties[start:start + 8]:
            if all(abs(x - landing) > 0.8 for landing in landings):
                via(cell, x, y_p - 2.8, 1, 3)
                rect(cell, METAL3, x - 0.15, y_p - 2.8, x + 0.15, prow.bus_y)
                break
    rect(cell, THICKGATEOX, 0.3, y_n - 0.62, right, y_n + h_n + 0.62)
    rect(cell, THICKGATEOX, 0.3, y_p - 0.62, right, y_p + h_p + 0.62)

    # PORTS
    # VNR and the inputs leave upwards along their links, the phases at the left end of their tracks
    for net in ("VNR", "AP", "INN", "INP"):
        rect(cell, METAL4, link_x[net] - 0.15, ch_p[net], link_x[net] + 0.15, top_edge)
        label(cell, METAL4, net, link_x[net], top_edge - 0.2, size=0.3)
    for net, x in (("PH_H", -0.8), ("PHR_H", -0.1)):
        hbar(cell, METAL3, ch_n[net], x, min(nrow.landed[net]))
        label(cell, METAL3, net, x, ch_n[net], size=0.3)
    label(cell, METAL3, "VSS", nrow.devices[0].strip_x(0), nrow.bus_y, size=0.3)
    label(cell, METAL3, "VDDA", prow.devices[0].strip_x(0), prow.bus_y, size=0.3)
    return cell


if __name__ == "__main__":
    import sys
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top_cell = switches()
    library.add(top_cell, *top_cell.dependencies(True))
    library.write_gds(sys.argv[1])
