"""Kit PCells from KLayout's IHP library, and the wired device units that the blocks are drawn from."""
import os
import sys

import gdstk

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2),
       TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25)}

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
VIA_SIZE = 0.19
VIA_SPACE = 0.22

_library = None
_cache = {}


def _kit_library():
    global _library
    if _library is None:
        sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"),
                        os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        _library = db
    return _library


def pcell(name, **params):
    """One kit PCell as a gdstk cell, made by KLayout's IHP library, cached by its parameters."""
    key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p").replace("-", "m")
    if key in _cache:
        return _cache[key]
    db = _kit_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    made = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = gdstk.Cell(key)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = made.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            trans = shapes.dtrans()
            if shape.is_text():
                # the kit's own labels would name nets in LVS, so they stay out
                pass
            elif (info.layer, info.datatype) == NBULAY:
                # a well tie needs no buried layer, and its 1 um minimum width breaks small taps
                pass
            elif shape.dpolygon is not None:
                polygon = shape.dpolygon.transformed(trans)
                points = [(p.x, p.y) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            shapes.next()
    _cache[key] = cell
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y, bottom, top, nx=1, ny=1):
    """A via stack from metal index bottom to top (1 = Metal1), centred on (x, y), nx by ny cuts."""
    pitch = VIA_SIZE + VIA_SPACE
    width = nx * VIA_SIZE + (nx - 1) * VIA_SPACE
    height = ny * VIA_SIZE + (ny - 1) * VIA_SPACE
    for level in range(bottom, top):
        for i in range(nx):
            for j in range(ny):
                cx = x - width / 2 + VIA_SIZE / 2 + i * pitch
                cy = y - height / 2 + VIA_SIZE / 2 + j * pitch
                rect(cell, VIAS[level - 1], cx - VIA_SIZE / 2, cy - VIA_SIZE / 2,
                     cx + VIA_SIZE / 2, cy + VIA_SIZE / 2)
    # pads of 0.4 um meet the minimum areas of Metal1 (0.09 um2) and Metal2 to 5 (0.144 um2)
    half_x = max(width / 2 + 0.05, 0.2)
    half_y = max(height / 2 + 0.05, 0.2)
    for level in range(bottom, top + 1):
        rect(cell, METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y)


def wire(cell, layer, points, width):
    """A Manhattan path on one metal; ends are extended by half the width so joints overlap."""
    path = gdstk.FlexPath(points, width, ends="extended", layer=layer[0], datatype=layer[1])
    for polygon in path.to_polygons():
        cell.add(polygon)


def label(cell, layer, text, x, y, size=0.5):
    """A port: a small pin rectangle and its text on the metal's pin and text layers."""
    rect(cell, PIN[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    pin = PIN[layer]
    cell.add(gdstk.Label(text, (x, y), layer=pin[0], texttype=pin[1]))
    txt = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=txt[0], texttype=txt[1]))


class Mos:
    """A kit HV MOS with its gate fingers strapped by a poly bar on top and its source and drain
    strips lifted to Metal2. Source strips (even) run down to a Metal3 bus below the device and
    drain strips (odd) up to a Metal3 bus above it. Origin at the lower left corner of Activ."""

    STRIP = 0.21     # Metal1 and Metal2 over each contact column, wide enough for a Via1
    BUS = 0.3        # Metal3 source and drain buses
    GATE_BAR = 0.3   # poly strap over the fingers' top ends

    def __init__(self, kind, w, l, ng=1, name=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        finger = w / ng
        self.device = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        strips, gates = [], []
        for polygon in self.device.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if (polygon.layer, polygon.datatype) == METAL1:
                strips.append((x0 + x1) / 2)
            elif (polygon.layer, polygon.datatype) == GATPOLY:
                gates.append((x0, x1))
        self.strips = sorted(set(round(x, 4) for x in strips))
        self.gates = sorted(set((round(a, 4), round(b, 4)) for a, b in gates))
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, (kind, w, l, ng)
        self.finger = finger
        cell_name = name or f"{kind}mos_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
        self.cell = gdstk.Cell(cell_name)
        self.cell.add(gdstk.Reference(self.device))
        self._draw(finger)

    def _draw(self, h):
        c = self.cell
        half = self.STRIP / 2
        left = self.strips[0] - half
        right = self.strips[-1] + half

        # GATE STRAP
        bar0 = h + 0.30
        bar1 = bar0 + self.GATE_BAR
        for x0, x1 in self.gates:
            rect(c, GATPOLY, x0, h + 0.1, x1, bar0 + 0.01)
        gate_left = self.gates[0][0]
        gate_right = self.gates[-1][1]
        rect(c, GATPOLY, gate_left, bar0, gate_right, bar1)
        y_cont = (bar0 + bar1) / 2
        xs = []
        x = gate_left + 0.07 + 0.08
        while x + 0.08 + 0.07 <= gate_right + 1e-9:
            xs.append(x)
            x += 0.36
        for x in xs:
            rect(c, CONT, x - 0.08, y_cont - 0.08, x + 0.08, y_cont + 0.08)
        rect(c, METAL1, gate_left + 0.02, y_cont - 0.13, max(gate_right - 0.02, gate_left + 0.40), y_cont + 0.13)
        self.gate_y = y_cont
        self.gate_x = (gate_left + 0.02, max(gate_right - 0.02, gate_left + 0.40))

        # SOURCE AND DRAIN STRIPS
        self.source_y = -0.95
        self.drain_y = bar1 + 0.75
        for index, x in enumerate(self.strips):
            # a strip on a narrow finger is lengthened to meet the 0.09 um2 minimum Metal1 area
            m1_half = max(h / 2, 0.225)
            rect(c, METAL1, x - half, h / 2 - m1_half, x + half, h / 2 + m1_half)
            n_via = max(1, int((h - 0.1) // 0.41))
            if h < 0.4:
                n_via = 1
            for k in range(n_via):
                y = 0.05 + 0.095 + k * 0.41 if n_via > 1 else h / 2
                rect(c, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            top_y = self.drain_y if index % 2 else h
            bottom_y = 0 if index % 2 else self.source_y
            rect(c, METAL2, x - half, bottom_y - (0 if index % 2 else self.BUS / 2),
                 x + half, top_y + (self.BUS / 2 if index % 2 else 0))
            bus_y = self.drain_y if index % 2 else self.source_y
            rect(c, VIA2, x - 0.095, bus_y - 0.095, x + 0.095, bus_y + 0.095)
        sources = self.strips[0::2]
        drains = self.strips[1::2]
        rect(c, METAL3, sources[0] - half - 0.05, self.source_y - self.BUS / 2,
             sources[-1] + half + 0.05, self.source_y + self.BUS / 2)
        rect(c, METAL3, drains[0] - half - 0.05, self.drain_y - self.BUS / 2,
             drains[-1] + half + 0.05, self.drain_y + self.BUS / 2)
        self.source_x = (sources[0], sources[-1])
        self.drain_x = (drains[0], drains[-1])
        self.width = right - left
        self.left, self.right = left, right

    # TERMINALS
    def source(self, x0, y0):
        """Metal3 source bus in the parent: its y and x span, for a device placed at (x0, y0)."""
        return y0 + self.source_y, x0 + self.source_x[0], x0 + self.source_x[1]

    def drain(self, x0, y0):
        return y0 + self.drain_y, x0 + self.drain_x[0], x0 + self.drain_x[1]

    def gate_stack(self, parent, x0, y0, top=3):
        """Lift the gate bar to a Metal(top) pad above the first source strip; returns its centre."""
        x = x0 + self.strips[0]
        y = y0 + self.gate_y
        rect(parent, METAL1, x - 0.145, y - 0.13, x0 + self.gate_x[0] + 0.3, y + 0.13)
        via(parent, x, y, 1, top)
        return x, y


class Placed:
    """A device unit placed in a block at (x, y), upright or mirrored about its own x axis."""

    def __init__(self, parent, unit, x, y, flip=False):
        self.unit, self.x, self.y, self.flip = unit, x, y, flip
        parent.add(gdstk.Reference(unit.cell, (x, y), x_reflection=flip))

    def _y(self, y):
        return self.y - y if self.flip else self.y + y

    def strip_x(self, index):
        return self.x + self.unit.strips[index]

    @property
    def source_y(self):
        return self._y(self.unit.source_y)

    @property
    def drain_y(self):
        return self._y(self.unit.drain_y)

    @property
    def gate_y(self):
        return self._y(self.unit.gate_y)

    def gate_pad(self, parent, top=3, x=None):
        """Lift the gate bar to a pad on Metal(top), above the first source strip unless x is given
        (the bar's Metal1 is then run out to x)."""
        x = self.strip_x(0) if x is None else x
        y = self.gate_y
        x_bar = self.x + self.unit.gate_x[0] + 0.3
        rect(parent, METAL1, min(x, x_bar) - 0.2, y - 0.13, max(x, x_bar), y + 0.13)
        via(parent, x, y, 1, top)
        return x, y


def drop(cell, x, y0, y1, bottom=3, top=4, width=0.3):
    """A vertical Metal(top) line from a Metal(bottom) shape at y0 to one at y1, with via stacks
    (top may also lie below bottom)."""
    low, high = min(bottom, top), max(bottom, top)
    via(cell, x, y0, low, high)
    via(cell, x, y1, low, high)
    rect(cell, METALS[top - 1], x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def hbar(cell, layer, y, x0, x1, width=0.3):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def tap(cell, kind, x0, y0, x1, y1, lift=3, step=4.0):
    """A substrate tie (kind 'p') or well tie ('n') filling the box, lifted to Metal(lift) by via
    stacks every step um along its length; returns the stack centres."""
    w, h = x1 - x0, y1 - y0
    made = pcell("ptap1" if kind == "p" else "ntap1", w=f"{w:g}u", l=f"{h:g}u")
    cell.add(gdstk.Reference(made, (x0, y0)))
    stacks = []
    if lift > 1:
        along_x = w >= h
        length = w if along_x else h
        count = max(1, int(length // step) + 1)
        for i in range(count):
            t = (i + 0.5) * length / count
            x, y = (x0 + t, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, y0 + t)
            via(cell, x, y, 1, lift)
            stacks.append((x, y))
    return stacks


def ring(cell, kind, x0, y0, x1, y1, width=0.78, lift=1):
    """A closed tie ring whose outer edge is the box; Metal1 all round, with the tie's own contacts."""
    tap(cell, kind, x0, y0, x1, y0 + width, lift=lift)
    tap(cell, kind, x0, y1 - width, x1, y1, lift=lift)
    tap(cell, kind, x0, y0 + width, x0 + width, y1 - width, lift=lift)
    tap(cell, kind, x1 - width, y0 + width, x1, y1 - width, lift=lift)
    # Metal1 over the whole ring, so the corners where the ties meet leave no notch
    for box in [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1),
                (x1 - width, y0, x1, y1)]:
        rect(cell, METAL1, *box)


class Row:
    """Devices side by side on one baseline, each given as (unit, source, gate, drain) nets.
    Drains and gates reach Metal3 tracks in the channel on the drain side through Metal4 drops;
    sources on a net of `shared` are joined by their own bus, any other source drops to the
    channel too. Track heights are chosen by the block; the row only records where each net
    landed, so the block can draw each track from its first drop to its last."""

    def __init__(self, cell, x, y, items, tracks, flip=False, gap=1.0, shared=(), drop_metal=4,
                 source_metal=4, bus_offset=0.0, bused=(), shield_y=None):
        self.cell, self.tracks, self.flip = cell, tracks, flip
        self.drop_metal, self.source_metal = drop_metal, source_metal
        self.bus_offset = bus_offset
        self.devices = []
        self.landed = {}
        for item in items:
            unit, source, gate, drain = item[:4]
            options = item[4] if len(item) > 4 else {}
            x += options.get("before", 0.0)
            if "at" in options:
                if options["at"] < x:
                    raise ValueError(f"device placed at {options['at']} overlaps the one before, which ends at {x}")
                x = options["at"]
            placed = Placed(cell, unit, x - unit.left, y, flip=flip)
            placed.nets = (source, gate, drain)
            self.devices.append(placed)
            x += unit.width + gap
        self.right = x - gap
        shared_spans = {}
        bus_points = {}
        for placed in self.devices:
            source, gate, drain = placed.nets
            unit = placed.unit
            last = len(unit.strips) - 1
            ng = unit.ng
            if source in shared and gate == source and drain == source:
                # a dummy: gate and drain straight down to its own source bus
                gx, gy = placed.gate_pad(cell)
                drop(cell, gx, gy, placed.source_y, top=self.source_metal)
                drop(cell, placed.strip_x(1), placed.drain_y, placed.source_y, top=self.source_metal)
                shared_spans.setdefault(source, []).extend([placed.strip_x(0), placed.strip_x(1)])
                continue
            if ng == 1 and source not in shared:
                # the gate pad moves off the device to the left, to leave strip 0 to the source
                gx, gy = placed.gate_pad(cell, x=placed.strip_x(0) - 0.75)
            else:
                gx, gy = placed.gate_pad(cell)
            self._land(gate, gx, gy)
            if source in shared:
                self._land(drain, placed.strip_x(1), placed.drain_y)
                shared_spans.setdefault(source, []).extend([placed.strip_x(0), placed.strip_x(last if ng % 2 == 0 else last - 1)])
            elif source == drain and ng == 1:
                # a dummy on a signal net: its source joins the drain strip under the device, so no
                # second drop of that net runs up beside the gate's drop
                x0, x1 = placed.strip_x(0), placed.strip_x(1)
                y_bus, y_strip = placed.source_y, placed._y(0)
                rect(cell, METAL2, x1 - unit.STRIP / 2, min(y_bus, y_strip) - unit.BUS / 2,
                     x1 + unit.STRIP / 2, max(y_bus, y_strip) + unit.BUS / 2)
                rect(cell, VIA2, x1 - 0.095, y_bus - 0.095, x1 + 0.095, y_bus + 0.095)
                rect(cell, METAL3, x0, y_bus - unit.BUS / 2, x1 + unit.STRIP / 2 + 0.05, y_bus + unit.BUS / 2)
                if source in bused:
                    bus_points.setdefault(source, []).extend([x0, x1 + unit.STRIP / 2 + 0.05])
                    # with no drop on it, the drain's own Metal3 bus is under the minimum area
                    y_drain = placed.drain_y
                    rect(cell, METAL3, x1 - 0.45, y_drain - unit.BUS / 2, x1 + unit.STRIP / 2 + 0.05,
                         y_drain + unit.BUS / 2)
                else:
                    self._land(drain, x1, placed.drain_y)
            elif source in bused and ng == 1:
                self._land(drain, placed.strip_x(1), placed.drain_y)
                bus_points.setdefault(source, []).append(placed.strip_x(0))
            else:
                self._land(drain, placed.strip_x(1), placed.drain_y)
                sx = placed.strip_x(2) if ng >= 2 else placed.strip_x(0)
                self._land(source, sx, placed.source_y, self.source_metal)
        self.source_y = self.devices[0].source_y
        # A bused net's sources are joined under the devices on Metal3 and reach their track by one
        # drop left of the first of them, so no drop of that net runs up beside a gate's drop.
        # Metal4 lines tied to the channel's shield track at shield_y stand on both sides of that
        # drop, between it and the drops of the devices beside it.
        for net, xs in bus_points.items():
            x_drop = min(xs) - 2.0
            hbar(cell, METAL3, self.source_y, x_drop, max(xs) - 0.15)
            self._land(net, x_drop, self.source_y, self.source_metal)
            if shield_y is not None:
                y_low = self.source_y + (-0.4 if flip else 0.4)
                for x_shield in (x_drop - 0.625, x_drop + 0.625):
                    rect(cell, METAL4, x_shield - 0.15, min(y_low, shield_y) - 0.2, x_shield + 0.15,
                         max(y_low, shield_y) + 0.2)
                    via(cell, x_shield, shield_y, 3, 4)
        # with an offset, the shared bus runs clear of the other devices' own source buses, and
        # each shared source reaches it by a short Metal3 stub
        self.bus_y = self.source_y + (self.bus_offset if flip else -self.bus_offset)
        for net, xs in shared_spans.items():
            hbar(cell, METAL3, self.bus_y, min(xs), max(xs))
        if self.bus_offset:
            for placed in self.devices:
                if placed.nets[0] in shared:
                    x = placed.strip_x(0)
                    rect(cell, METAL3, x - 0.15, min(self.source_y, self.bus_y), x + 0.15,
                         max(self.source_y, self.bus_y))

    def _land(self, net, x, y, metal=None):
        if net not in self.tracks:
            raise KeyError(f"no track for net {net}")
        drop(self.cell, x, y, self.tracks[net], top=metal or self.drop_metal)
        self.landed.setdefault(net, []).append(x)

    def span(self, net):
        return min(self.landed[net]), max(self.landed[net])
