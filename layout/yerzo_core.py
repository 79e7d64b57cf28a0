"""yerzo_core: the switch block with CA and CB at the bottom, A2 above it on the left with its output
straight over the output switches, A1 above it on the right, and the four level shifters on the
left. Top-level wires run vertically on Metal4 and horizontally on Metal5, so they cross freely."""
import argparse

import gdstk

from level_shifter import level_shifter
from main_amp import main_amp
from null_amp import null_amp
from parts import METAL3, METAL4, METAL5, label, rect, via
from switches import TAPS, switches

# PLACEMENT
SWITCHES = (0.0, 0.0)
NULL_AMP = (23.62, 179.0)       # A2's AOUT exit right over the switch block's AOUT port
MAIN_AMP = (162.0, 179.0)
SHIFTER_X = -20.0
SHIFTER_Y = {"PH": 95.0, "PHR": 113.0, "PD": 131.0, "RANGE": 149.0}
TOP = 289.0                     # core ports from the bias block come in along the top edge

# LEFT-EDGE VERTICALS
X_VDDA, X_VSS, X_VDDD = -28.0, -29.0, -30.0
X_PD_H, X_PD_HB = -25.0, -22.5    # 2.5 um apart: at 1 um they coupled 7 fF, and each edge kicked the held line past its rail
# GAP BETWEEN A2 AND A1: bias lines from the top edge, PD_HB across to A1
X_VBP, X_VBN, X_PD_HB_GAP = 157.4, 158.1, 156.7


def ports(cell):
    found = {}
    for text in cell.labels:
        if text.texttype == 25:
            found[text.text] = (text.layer, text.origin[0], text.origin[1])
    return found


def metal_index(layer):
    return {8: 1, 10: 2, 30: 3, 50: 4, 67: 5}[layer]


def vline(cell, x, y0, y1, width=0.3):
    rect(cell, METAL4, x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def hline(cell, y, x0, x1, width=0.3):
    rect(cell, METAL5, min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


def land(cell, point, layer, top=5):
    """A via stack from a block's port metal up to Metal(top) at the port."""
    x, y = point
    low = metal_index(layer)
    if low < top:
        via(cell, x, y, low, top)


def yerzo_core():
    cell = gdstk.Cell("yerzo_core")
    blocks = {"switches": switches(), "null": null_amp(), "main": main_amp(), "shift": level_shifter()}
    at = {"switches": SWITCHES, "null": NULL_AMP, "main": MAIN_AMP}
    for name in ("switches", "null", "main"):
        cell.add(gdstk.Reference(blocks[name], at[name]))
    shifters = {}
    for net, y in SHIFTER_Y.items():
        cell.add(gdstk.Reference(blocks["shift"], (SHIFTER_X, y)))
        shifters[net] = (SHIFTER_X, y)

    def port(block, name, origin=None):
        layer, x, y = ports(blocks[block])[name]
        ox, oy = origin if origin is not None else at[block]
        return layer, (x + ox, y + oy)

    def to_port(block, name, x_vertical, origin=None, side_metal=5):
        """From a Metal4 vertical at x_vertical, across on Metal5 at the port's height, down into it."""
        layer, (x, y) = port(block, name, origin)
        land(cell, (x, y), layer)
        hline(cell, y, x_vertical, x)
        via(cell, x_vertical, y, 4, 5)
        return y

    # AOUT: A2's exit straight down into the output switches, a few micrometres of Metal4
    _, (x_sw, y_sw) = port("switches", "AOUT")
    _, (x_a2, y_a2) = port("null", "AOUT")
    assert abs(x_sw - x_a2) < 1e-6, "A2's AOUT must sit right over the switch block's"
    vline(cell, x_sw, y_sw, y_a2)

    # NETS UP THE GAP FROM THE SWITCH BLOCK
    gap_targets = {
        "N2": [("null", "N2")],
        "N1": [("main", "N1")],
        "VNR": [("null", "VNR"), ("main", "VNR")],
        "AP": [("null", "AP")],
        "INN": [("null", "AN"), ("main", "INN")],
        "INP": [("main", "INP")],
    }
    for net, targets in gap_targets.items():
        layer, (x, y0) = port("switches", net)
        ys = [to_port(block, name, x) for block, name in targets]
        y_end = TOP if net in ("VNR", "INN", "INP") else max(ys)
        vline(cell, x, y0, y_end)
        if y_end == TOP:
            label(cell, METAL4, net, x, TOP, size=0.3)

    # BIAS LINES DOWN THE GAP FROM THE TOP EDGE
    for net, x, targets in (("VBP", X_VBP, [("main", "VBP"), ("null", "VBP")]),
                            ("VBN", X_VBN, [("null", "VBN")])):
        ys = [to_port(block, name, x) for block, name in targets]
        vline(cell, x, min(ys), TOP)
        label(cell, METAL4, net, x, TOP, size=0.3)

    # LEVEL SHIFTERS: INPUTS ON METAL5 PADS AT THE LEFT, SUPPLIES TO THE LEFT-EDGE TRUNKS
    trunk = {"VDDA": [], "VSS": [], "VDDD": []}
    for net, (sx, sy) in shifters.items():
        _, (x, y) = port("shift", "IN", (sx, sy))
        rect(cell, METAL3, sx - 1.2, y - 0.15, x, y + 0.15)
        via(cell, sx - 1.0, y, 3, 5)
        label(cell, METAL5, net, sx - 1.0, y, size=0.3)
        for supply, x_trunk, point in (("VSS", X_VSS, (3.0, -0.95)), ("VDDD", X_VDDD, (0.5, 10.95)),
                                       ("VDDA", X_VDDA, (13.3, 12.05))):
            px, py = sx + point[0], sy + point[1]
            via(cell, px, py, 1 if supply == "VDDA" else 3, 5)
            hline(cell, py, x_trunk, px, width=0.6)
            via(cell, x_trunk, py, 4, 5)
            trunk[supply].append(py)

    # PHASES INTO THE SWITCH BLOCK
    for net in ("PH", "PHR"):
        _, (x_out, y_out) = port("shift", "OUT", shifters[net])
        layer, (x_in, y_in) = port("switches", net + "_H")
        via(cell, x_out, y_out, 4, 5)
        hline(cell, y_out, x_out, x_in)
        via(cell, x_in, y_out, 4, 5)
        via(cell, x_in, y_in, 3, 4)
        vline(cell, x_in, y_in, y_out)

    # POWER-DOWN LINES TO BOTH AMPLIFIERS
    _, (x_out, y_out) = port("shift", "OUT", shifters["PD"])
    y_out += 1.5                # clear of the shifter's input pad
    via(cell, x_out, y_out, 4, 5)
    hline(cell, y_out, X_PD_H, x_out)
    via(cell, X_PD_H, y_out, 4, 5)
    ys = [to_port("null", "PD_H", X_PD_H), to_port("main", "PD_H", X_PD_H)]
    vline(cell, X_PD_H, y_out, max(ys))
    label(cell, METAL5, "PD_H", x_out, y_out, size=0.3)
    _, (x_outb, y_outb) = port("shift", "OUT_B", shifters["PD"])
    y_a2 = to_port("null", "PD_HB", X_PD_HB)
    hline(cell, y_a2, X_PD_HB, X_PD_HB_GAP)
    via(cell, X_PD_HB_GAP, y_a2, 4, 5)
    y_a1 = to_port("main", "PD_HB", X_PD_HB_GAP)
    vline(cell, X_PD_HB_GAP, y_a1, y_a2)
    via(cell, x_outb, y_outb - 1.0, 4, 5)
    hline(cell, y_outb - 1.0, X_PD_HB, x_outb)
    via(cell, X_PD_HB, y_outb - 1.0, 4, 5)
    vline(cell, X_PD_HB, y_outb - 1.0, y_a2)
    label(cell, METAL5, "PD_HB", x_outb, y_outb - 1.0, size=0.3)
    for name, net in (("OUT", "RANGE_H"), ("OUT_B", "RANGE_HB")):
        layer, (x, y) = port("shift", name, shifters["RANGE"])
        label(cell, METAL4, net, x, y, size=0.3)

    # SUPPLIES OF THE BLOCKS TO THE TRUNKS
    for block, net, x_trunk in (("switches", "VDDA", X_VDDA), ("switches", "VSS", X_VSS),
                                ("null", "VDDA", X_VDDA), ("null", "VSS", X_VSS),
                                ("main", "VDDA", X_VDDA), ("main", "VSS", X_VSS)):
        layer, (x, y) = port(block, net)
        land(cell, (x, y), layer)
        hline(cell, y, x_trunk, x, width=0.6)
        via(cell, x_trunk, y, 4, 5)
        trunk[net].append(y)
    # ties of the output switches: VSS straight across, VDDA first down below the N1 and N2 lines
    x, y = TAPS["VSS"]
    hline(cell, y, X_VSS, x, width=0.6)
    via(cell, X_VSS, y, 4, 5)
    trunk["VSS"].append(y)
    x, y = TAPS["VDDA"]
    vline(cell, x, y - 4.0, y)
    via(cell, x, y - 4.0, 4, 5)
    hline(cell, y - 4.0, X_VDDA, x, width=0.6)
    via(cell, X_VDDA, y - 4.0, 4, 5)
    trunk["VDDA"].append(y - 4.0)
    for net, x in (("VDDA", X_VDDA), ("VSS", X_VSS), ("VDDD", X_VDDD)):
        vline(cell, x, min(trunk[net]), max(trunk[net]), width=0.6)
        label(cell, METAL4, net, x, min(trunk[net]), size=0.3)

    # OUTPUT
    layer, (x, y) = port("main", "OUT")
    label(cell, METAL3, "OUT", x, y, size=0.3)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Write the drawn core as GDS.")
    parser.add_argument("gds")
    args = parser.parse_args()
    library = gdstk.Library("yerzo", unit=1e-6, precision=1e-9)
    top = yerzo_core()
    library.add(top, *top.dependencies(True))
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
