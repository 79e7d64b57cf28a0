"""yerzo_switches: CA and CB side by side at the bottom, the NMOS row above them and the PMOS row
turned over on top, both wired into one channel of Metal3 tracks between them (NMOS drops on
Metal4, PMOS drops on Metal2, PMOS sources off VDDA on Metal5). The analog switches sit at the
right end, with N2 and N1 on the lowest tracks between VSS shields."""
import gdstk

from parts import (METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPVIA1, Mos, Row, drop,
                   hbar, label, pcell, rect, tap, via)

PITCH = 0.7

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
    ("r_drv1_n", "n", 1, 0.6, "VSS", "RESET_ON", "R_B"),
    ("r_drv1_p", "p", 2, 0.5, "VDDA", "RESET_ON", "R_B"),
    ("r_drv2_n", "n", 1, 0.6, "VSS", "R_B", "R_T"),
    ("r_drv2_p", "p", 2, 0.5, "VDDA", "R_B", "R_T"),
    ("r_drv3_n", "n", 1, 0.6, "VSS", "R_T", "R_D"),
    ("r_drv3_p", "p", 2, 0.5, "VDDA", "R_T", "R_D"),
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
    ("sa1_n", "n", 1, 0.6, "AP", "SA1_T", "INN"),
    ("sa1_p", "p", 2, 0.5, "AP", "SA1_B", "INN"),
    ("sa1_dn", "n", 0.5, 0.6, "AP", "SA1_D", "AP"),
    ("sa1_dp", "p", 1, 0.5, "AP", "SA1_T", "AP"),
    ("sb1_n", "n", 1, 0.6, "AP", "SB1_T", "INP"),
    ("sb1_p", "p", 2, 0.5, "AP", "SB1_B", "INP"),
    ("sb1_dn", "n", 0.5, 0.6, "AP", "SB1_D", "AP"),
    ("sb1_dp", "p", 1, 0.5, "AP", "SB1_T", "AP"),
    ("sa2_n", "n", 0.6, 0.6, "N2", "A_T", "AOUT"),
    ("sa2_p", "p", 1.8, 0.5, "N2", "A_B", "AOUT"),
    ("sa2_dn", "n", 0.3, 0.6, "N2", "A_D", "N2"),
    ("sa2_dp", "p", 0.9, 0.5, "N2", "A_T", "N2"),
    ("sb2_n", "n", 0.6, 0.6, "N1", "B_T", "AOUT"),
    ("sb2_p", "p", 1.8, 0.5, "N1", "B_B", "AOUT"),
    ("sb2_dn", "n", 0.3, 0.6, "N1", "B_D", "N1"),
    ("sb2_dp", "p", 0.9, 0.5, "N1", "B_T", "N1"),
    ("sra_n", "n", 2, 0.6, "N2", "R_T", "VNR"),
    ("sra_p", "p", 2, 0.5, "N2", "R_B", "VNR"),
    ("sra_dn", "n", 1, 0.6, "N2", "R_D", "N2"),
    ("sra_dp", "p", 1, 0.5, "N2", "R_T", "N2"),
    ("srb_n", "n", 2, 0.6, "N1", "R_T", "VNR"),
    ("srb_p", "p", 2, 0.5, "N1", "R_B", "VNR"),
    ("srb_dn", "n", 1, 0.6, "N1", "R_D", "N1"),
    ("srb_dp", "p", 1, 0.5, "N1", "R_T", "N1"),
]

# extra room in the NMOS row where AOUT comes down from the null amplifier
AOUT_GAP_BEFORE = "sa2_n"
SHIELDED = ["VSS_LOW", "N2", "VSS_MID", "N1", "VSS_HIGH"]
ANALOG = ["AOUT", "VNR", "AP", "INN", "INP"]


def switches():
    cell = gdstk.Cell("yerzo_switches")
    units = {}

    def unit(kind, w, l):
        key = (kind, w, l)
        if key not in units:
            units[key] = Mos(kind, w, l)
        return units[key]

    # CA AND CB, BOTTOM PLATES ON VSS
    cap = pcell("cmim", w="82u", l="82u")
    ca_x, cb_x, cap_y = 0.6, 86.0, 0.6
    cell.add(gdstk.Reference(cap, (ca_x, cap_y)))
    cell.add(gdstk.Reference(cap, (cb_x, cap_y)))
    rect(cell, METAL5, ca_x + 82.0, 0.0, cb_x, 1.0)
    cap_top = cap_y + 82.6

    # CHANNEL
    nets = []
    for device in DEVICES:
        for net in device[4:7]:
            if net not in nets and net not in ("VSS", "VDDA") + tuple(SHIELDED) + tuple(ANALOG):
                nets.append(net)
    y_n = cap_top + 5.4
    h_n = max(d[2] for d in DEVICES if d[1] == "n")
    h_p = max(d[2] for d in DEVICES if d[1] == "p")
    order = SHIELDED + ANALOG + nets
    y_channel = y_n + h_n + 2.0
    tracks = {net: y_channel + i * PITCH for i, net in enumerate(order)}
    y_top = max(tracks.values()) + 0.55 + h_p + 1.35 + 0.2

    # ROWS
    def items(kind):
        out = []
        for name, k, w, l, source, gate, drain in DEVICES:
            if k != kind:
                continue
            options = {"before": 2.5} if name == AOUT_GAP_BEFORE else {}
            out.append((unit(k, w, l), source, gate, drain, options))
        return out

    nrow = Row(cell, 1.0, y_n, items("n"), tracks, gap=1.5, shared=("VSS",))
    prow = Row(cell, 1.0, y_top, items("p"), tracks, flip=True, gap=1.5, shared=("VDDA",),
               drop_metal=2, source_metal=5)
    right = max(nrow.right, prow.right) + 1.0
    for net, y in tracks.items():
        xs = nrow.landed.get(net, []) + prow.landed.get(net, [])
        if xs:
            hbar(cell, METAL3, y, min(xs), max(xs))

    # AOUT FROM ABOVE, BETWEEN TWO NMOS DEVICES
    index = [d[0] for d in DEVICES if d[1] == "n"].index(AOUT_GAP_BEFORE)
    after = nrow.devices[index]
    x_aout = after.x + after.unit.left - 1.25 - 0.75
    top_edge = y_top + 3.2
    drop(cell, x_aout, tracks["AOUT"], top_edge)
    hbar(cell, METAL3, tracks["AOUT"], x_aout, max(nrow.landed["AOUT"] + prow.landed["AOUT"]))
    label(cell, METAL4, "AOUT", x_aout, top_edge - 0.2, size=0.3)

    # SHIELDS, N2 AND N1 TO THE CAPACITORS' TOP PLATES
    x_n2, x_n1 = right + 1.0, right + 2.2
    x_low = min(nrow.landed["N2"] + nrow.landed["N1"] + prow.landed["N2"] + prow.landed["N1"])
    for name in ("VSS_LOW", "VSS_MID", "VSS_HIGH"):
        hbar(cell, METAL3, tracks[name], x_low - 1.0, right + 3.4)
    drop(cell, right + 3.4, tracks["VSS_LOW"], tracks["VSS_HIGH"], top=4)
    drop(cell, right + 3.4, nrow.source_y, tracks["VSS_LOW"], top=4)
    hbar(cell, METAL3, nrow.source_y, nrow.devices[-1].strip_x(0), right + 3.4)
    for net, x, y_strap, cap_x in (("N2", x_n2, cap_top + 1.9, ca_x), ("N1", x_n1, cap_top + 0.9, cb_x)):
        hbar(cell, METAL3, tracks[net], max(nrow.landed[net] + prow.landed[net]), x)
        via(cell, x, tracks[net], 3, 5)
        rect(cell, METAL5, x - 0.2, y_strap - 0.3, x + 0.2, top_edge)
        x_via = cap_x + 70.0 if net == "N2" else cb_x + 60.0
        rect(cell, METAL5, min(x, x_via) - 0.5, y_strap - 0.3, max(x, x_via) + 0.5, y_strap + 0.3)
        rect(cell, TOPVIA1, x_via - 0.21, y_strap - 0.21, x_via + 0.21, y_strap + 0.21)
        rect(cell, TOPMETAL1, x_via - 0.82, cap_top - 1.5, x_via + 0.82, y_strap + 0.63)
        label(cell, METAL5, net, x, top_edge - 0.2, size=0.3)

    # VSS TO THE BOTTOM PLATES ALONG THE LEFT EDGE
    rect(cell, METAL5, -1.8, 0.0, ca_x, 2.0)
    rect(cell, METAL5, -1.8, 0.0, -1.2, nrow.source_y + 0.2)
    hbar(cell, METAL3, nrow.source_y, -1.5, nrow.devices[0].strip_x(0))
    via(cell, -1.5, nrow.source_y, 3, 5)

    # TIES AND WELL
    tap(cell, "p", 0.5, y_n - 3.0, right, y_n - 2.2, lift=1)
    for x in range(4, int(right), 20):
        via(cell, x, y_n - 2.6, 1, 3)
        drop(cell, x, y_n - 2.6, nrow.source_y, bottom=3, top=3)
    rect(cell, NWELL, 0.2, y_top - h_p - 1.0, right + 0.2, y_top + 2.9)
    tap(cell, "n", 0.5, y_top + 1.6, right - 0.3, y_top + 2.4, lift=1)
    hbar(cell, METAL3, prow.source_y, prow.devices[0].strip_x(0), right - 0.5)
    for x in range(4, int(right), 20):
        via(cell, x, y_top + 2.0, 1, 3)
        drop(cell, x, y_top + 2.0, prow.source_y, bottom=3, top=3)
    rect(cell, THICKGATEOX, 0.3, y_n - 0.62, right, y_n + h_n + 0.62)
    rect(cell, THICKGATEOX, 0.3, y_top - h_p - 0.62, right, y_top + 0.62)

    # PORTS
    for net in ("VNR", "AP", "INN", "INP"):
        xs = nrow.landed[net] + prow.landed[net]
        label(cell, METAL3, net, max(xs), tracks[net], size=0.3)
    for net in ("PH_H", "PHR_H"):
        xs = nrow.landed[net] + prow.landed[net]
        label(cell, METAL3, net, min(xs), tracks[net], size=0.3)
    label(cell, METAL3, "VSS", nrow.devices[0].strip_x(0), nrow.source_y, size=0.3)
    label(cell, METAL3, "VDDA", prow.devices[0].strip_x(0), prow.source_y, size=0.3)
    return cell


if __name__ == "__main__":
    import sys
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top_cell = switches()
    library.add(top_cell, *top_cell.dependencies(True))
    library.write_gds(sys.argv[1])
