"""Layout of the core's leaf cells with gdstk.

Each cell is one row of devices, NMOS and PMOS in their own guard rings, under
a routing channel. Every source, drain and gate rises on metal 1 at its own x
to a metal 2 track of its net, so no two wires cross on one layer.
"""

import dataclasses
import math
import os
import random
import re
import sys

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "met2_label": (69, 5),
}

CUT = 0.17           # licon and mcon
CUT_PITCH = 0.36     # mcon spacing 0.19
STUB = 0.26          # metal 1 riser, wide enough to enclose via 1
STUB_PITCH = 0.40
TRACK = 0.26         # metal 2 track
TRACK_PITCH = 1.00
WEIGHT = 10          # span weight of a net that reaches no source
TRACK_GAP = 1.20     # span ends of two nets on one track, metal 2 pads included
DEVICE_GAP = 0.40
RING = 0.34          # guard ring tap width
RING_CLEAR = 0.45    # diffusion to ring
PAD_LIFT = 0.26      # diffusion edge to the gate contact


def snap(value):
    return round(value / GRID) * GRID


@dataclasses.dataclass
class Mos:
    name: str
    kind: str        # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    model: str


@dataclasses.dataclass
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float


def read_subckts(*paths):
    """Subcircuit bodies by name: ports and element lines."""
    subckts = {}
    open_bodies = []
    for path in paths:
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].strip()
                if not line or line.startswith("*"):
                    continue
                words = line.split()
                if words[0].lower() == ".subckt":
                    subckts[words[1]] = (words[2:], [])
                    open_bodies.append(subckts[words[1]])
                elif words[0].lower() == ".ends":
                    open_bodies.pop()
                elif open_bodies:
                    open_bodies[-1][1].append(words)
    return subckts


def flatten(subckts, name, nets=None, prefix=""):
    """Devices of one cell with its internal nets named by instance path."""
    ports, body = subckts[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, f"{prefix}{local}")

    devices = []
    for words in body:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x"):
            raise ValueError(f"{name}: element {words[0]} is not a kit device or subcircuit")
        model = terminals[-1]
        if model.startswith("sky130_fd_pr__cap_mim"):
            devices.append(Mim(prefix + words[0], net(terminals[0]), net(terminals[1]),
                               float(params["w"]), float(params["l"])))
        elif model.startswith("sky130_fd_pr__"):
            kind = "p" if "pfet" in model else "n"
            drain, gate, source, bulk = (net(node) for node in terminals[:4])
            devices.append(Mos(prefix + words[0], kind, drain, gate, source, bulk,
                               float(params["w"]), float(params["l"]), model))
        else:
            inner_ports = subckts[model][0]
            mapping = {port: net(node) for port, node in zip(inner_ports, terminals[:-1])}
            devices += flatten(subckts, model, mapping, f"{prefix}{words[0]}/")
    return devices


def role(device):
    """Matched units share a role: the local name without its unit number, then the instance path."""
    path, _, local = device.name.rpartition("/")
    return re.sub(r"\d+$", "", local), path


def clusters(devices):
    """Clusters of equal devices, each in a common-centroid order with a dummy at either end.

    A device whose gate is driven from inside its own instance is clustered
    with that instance only, so followers and mirrors stay next to each other.
    Units of a role are paired, one left and one right of the cluster's centre.
    Roles nest outward in netlist order, so the first role listed gets the
    innermost places and the shortest wiring; odd units sit at the centre.
    """
    groups = {}
    for device in devices:
        groups.setdefault((device.model, device.w, device.l, owner(device)), []).append(device)
    result = []
    for members in groups.values():
        roles = {}
        for device in members:
            roles.setdefault(role(device), []).append(device)
        inner, outer = [], []
        for units in roles.values():
            while len(units) >= 2:
                inner.append(units.pop(0))
                outer.append(units.pop(0))
        centre = snake(sorted((units.pop() for units in roles.values() if units), key=role))
        ordered = inner[::-1] + centre + outer
        if len(ordered) > 1:
            first = ordered[0]
            dummy = dataclasses.replace(first, drain=first.bulk, gate=first.bulk, source=first.bulk)
            ordered = [dataclasses.replace(dummy, name=f"{first.name}_dummy_left")] + ordered + \
                      [dataclasses.replace(dummy, name=f"{first.name}_dummy_right")]
        result.append(ordered)
    return result


def owner(device):
    """The instance whose internal net drives the device's gate, if any."""
    path = device.name.rpartition("/")[0]
    return path if path and device.gate.startswith(path + "/") else ""


def snake(units):
    """Single units of equal local name, such as one device of each instance, in runs of
    alternate direction, which gives every instance the same centroid when each has an
    even number of such runs."""
    runs = []
    for device in units:
        if runs and role(runs[-1][0])[0] == role(device)[0]:
            runs[-1].append(device)
        else:
            runs.append([device])
    return [device for index, run in enumerate(runs) for device in (run[::-1] if index % 2 else run)]


def arrange(devices):
    return [device for cluster in clusters(devices) for device in cluster]


def source_drain_width(length):
    """Diffusion beside the gate: a contact column, and room for the risers at their pitch."""
    return snap(max(0.29, 0.545 - length / 2))


def footprint(device):
    return 2 * source_drain_width(device.l) + device.l


def rings(sequence):
    """Runs of clusters of one kind, each run drawn in its own guard ring."""
    runs = []
    for cluster in sequence:
        if runs and runs[-1][0][0].kind == cluster[0].kind:
            runs[-1].append(cluster)
        else:
            runs.append([cluster])
    return runs


def spread(sequence, ports):
    """Weighted sum of the spans of the internal nets for clusters placed left to right.

    A net that reaches no source is a high-impedance node, whose capacitance
    sets the loops' inner poles, so its span counts WEIGHT times.
    """
    positions = {}
    sources = set()
    x = 0.0
    for run in rings(sequence):
        x += RING + RING_CLEAR
        for cluster in run:
            for device in cluster:
                centre = x + footprint(device) / 2
                for net in (device.drain, device.gate, device.source):
                    low, high = positions.get(net, (centre, centre))
                    positions[net] = (min(low, centre), max(high, centre))
                sources.add(device.source)
                x += footprint(device) + DEVICE_GAP
        x += RING_CLEAR + RING + 1.0
    return sum((high - low) * (1 if net in sources else WEIGHT)
               for net, (low, high) in positions.items() if net not in ports)


def improve(sequence, ports):
    """Moves one cluster at a time while that shortens the nets."""
    best = spread(sequence, ports)
    improved = True
    while improved:
        improved = False
        for source in range(len(sequence)):
            for target in range(len(sequence)):
                if source == target:
                    continue
                candidate = sequence[:source] + sequence[source + 1:]
                candidate.insert(target, sequence[source])
                cost = spread(candidate, ports)
                if cost < best - 1e-6:
                    sequence, best, improved = candidate, cost, True
    return best, sequence


def place(mos, ports, starts=40):
    """Clusters of both kinds in one row, ordered so that the internal nets run short.

    The order is improved from the NMOS clusters followed by the PMOS ones and
    from shuffles of a fixed seed, and the shortest result is kept. Neighbouring
    clusters of one kind share a guard ring.
    """
    sequence = clusters([device for device in mos if device.kind == "n"]) + \
        clusters([device for device in mos if device.kind == "p"])
    shuffler = random.Random(1)
    best = improve(sequence, ports)
    for _ in range(starts):
        shuffled = list(sequence)
        shuffler.shuffle(shuffled)
        best = min(best, improve(shuffled, ports), key=lambda result: result[0])
    return rings(best[1])


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.risers = []     # (x, y_from, net, layer): metal 1 or metal 3 wires up to a track

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    def label(self, text, x, y):
        layer_number, texttype = LAYER["met2_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def cuts(self, layers, x0, y0, y1):
        """A column of 0.17 um cuts centred between y0 and y1."""
        count = max(1, int((y1 - y0 - CUT) / CUT_PITCH + 1e-9) + 1)
        start = (y0 + y1) / 2 - ((count - 1) * CUT_PITCH + CUT) / 2
        for index in range(count):
            y = start + index * CUT_PITCH
            for layer in layers:
                self.box(layer, x0, y, x0 + CUT, y + CUT)
        return start, start + (count - 1) * CUT_PITCH + CUT

    def mos(self, device, x):
        """One device with its diffusion from y = 0 to w, gate contact above; returns its right edge."""
        w, l = device.w, device.l
        edge = source_drain_width(l)
        right = 2 * edge + l
        self.box("diff", x, 0, x + right, w)
        if device.model.endswith("_lvt"):
            self.box("lvtn", x - DEVICE_GAP / 2, -0.31, x + right + DEVICE_GAP / 2, w + 0.18)

        # gate and its contact
        gate_x = x + edge + l / 2
        contact_y = w + PAD_LIFT
        pad = max(l, 0.27)
        self.box("poly", x + edge, -0.13, x + edge + l, contact_y - 0.08)
        self.box("poly", gate_x - pad / 2, contact_y - 0.08, gate_x + pad / 2, contact_y + CUT + 0.08)
        self.box("npc", gate_x - 0.185, contact_y - 0.1, gate_x + 0.185, contact_y + CUT + 0.1)
        for layer in ("licon", "mcon"):
            self.box(layer, gate_x - CUT / 2, contact_y, gate_x + CUT / 2, contact_y + CUT)
        self.box("li", gate_x - CUT / 2, contact_y - 0.095, gate_x + CUT / 2, contact_y + CUT + 0.095)
        self.risers.append((gate_x, contact_y - 0.06, device.gate))

        # source and drain
        for left, net in ((x + 0.06, device.source), (x + right - 0.06 - CUT, device.drain)):
            low, high = self.cuts(("licon", "mcon"), left, 0.04, w - 0.04)
            self.box("li", left, low - 0.08, left + CUT, high + 0.08)
            self.risers.append((left + CUT / 2, low - 0.06, net))
        return x + right

    def ring(self, x0, y0, x1, y1, kind):
        """Guard ring of tap diffusion and local interconnect around a box; its net rises at the left."""
        implant = "psdm" if kind == "n" else "nsdm"
        for a, b, c, d in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                           (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
            self.box("tap", a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            self.box("li", a + 0.085, b + 0.085, c - 0.085, d - 0.085)
            horizontal = c - a > d - b
            length = (c - a) if horizontal else (d - b)
            count = max(1, int((length - 0.4) / 0.5))
            for index in range(count):
                position = 0.2 + index * 0.5 + (length - 0.4 - (count - 1) * 0.5 - CUT) / 2
                if horizontal:
                    self.box("licon", a + position, b + 0.085, a + position + CUT, b + 0.085 + CUT)
                else:
                    self.box("licon", a + 0.085, b + position, a + 0.085 + CUT, b + position + CUT)
        riser_x = x0 - RING / 2
        self.box("mcon", riser_x - CUT / 2, y1 + 0.085, riser_x + CUT / 2, y1 + 0.085 + CUT)
        return riser_x, y1 + 0.085 - 0.06

    def group(self, devices, x, kind):
        """Devices of one kind in a row inside their guard ring; returns the right edge of the ring."""
        if not devices:
            return x
        start = x + RING + RING_CLEAR
        position = start
        for device in devices:
            position = self.mos(device, position) + DEVICE_GAP
        end = position - DEVICE_GAP
        top = max(device.w for device in devices) + PAD_LIFT + CUT + 0.08
        ring_box = (start - RING_CLEAR, -0.13 - RING_CLEAR, end + RING_CLEAR, top + RING_CLEAR)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, start - 0.125, -0.125, end + 0.125, max(device.w for device in devices) + 0.125)
        riser = self.ring(*ring_box, kind)
        bulks = {device.bulk for device in devices}
        if len(bulks) != 1:
            raise ValueError(f"{kind}-devices of one row have bulks {sorted(bulks)}")
        self.risers.append((riser[0], riser[1], bulks.pop()))
        if kind == "p":
            self.box("nwell", ring_box[0] - RING - 0.18, ring_box[1] - RING - 0.18,
                     ring_box[2] + RING + 0.18, ring_box[3] + RING + 0.18)
        return ring_box[2] + RING

    def mim(self, capacitor, x, y_top):
        """MIM below the channel with its top edge at y_top; both plates rise on metal 3."""
        w, l = capacitor.w, capacitor.l
        x0, y1 = x + 0.14, y_top - 0.14
        self.box("met3", x, y_top - l - 0.28, x + w + 0.28, y_top)
        self.box("capm", x0, y1 - l, x0 + w, y1)
        count_x = max(1, int((w - 0.4) / 0.8))
        count_y = max(1, int((l - 0.4) / 0.8))
        for i in range(count_x):
            for j in range(count_y):
                cx = snap(x0 + 0.2 + i * (w - 0.6) / max(1, count_x - 1) if count_x > 1 else x0 + w / 2 - 0.1)
                cy = snap(y1 - l + 0.2 + j * (l - 0.6) / max(1, count_y - 1) if count_y > 1 else y1 - l / 2 - 0.1)
                self.box("via3", cx, cy, cx + 0.2, cy + 0.2)
        self.box("met4", x0, y1 - l, x0 + w, y1)
        # top plate leaves on metal 4 to a metal 3 island right of the bottom plate
        island = snap(x + w + 0.28 + 1.6)
        self.box("met4", x0 + w - 0.6, y1 - 1.0, island + 0.6, y1 - 0.4)
        self.box("via3", island + 0.2, y1 - 0.8, island + 0.4, y1 - 0.6)
        self.box("met3", island, y1 - 0.9, island + 0.6, y1 - 0.3)
        self.risers.append((island + 0.3, y1 - 0.9, capacitor.top, "met3"))
        self.risers.append((x + 0.3, y_top - 0.3, capacitor.bottom, "met3"))
        return island + 0.6

    def channel(self, y_base, ports):
        """Tracks on metal 2 above y_base, reached by the risers.

        Internal nets take the lowest tracks, so their risers stay short, and nets
        whose spans do not overlap share a track.
        """
        spans = {}
        for riser in self.risers:
            low, high = spans.get(riser[2], (riser[0], riser[0]))
            spans[riser[2]] = (min(low, riser[0]), max(high, riser[0]))
        nets = sorted(spans, key=lambda net: (net in ports, spans[net][1] - spans[net][0], net))
        track_ends = []
        track_y = {}
        for net in nets:
            low, high = spans[net]
            index = next((index for index, end in enumerate(track_ends) if end < low - TRACK_GAP),
                         len(track_ends))
            if index == len(track_ends):
                track_ends.append(high)
            track_ends[index] = max(track_ends[index], high)
            track_y[net] = y_base + index * TRACK_PITCH
        for net in nets:
            low, high = spans[net]
            y = track_y[net]
            self.box("met2", low - 0.3, y, high + 0.3, y + TRACK)
            if net in ports:
                self.label(net, low, y + TRACK / 2)
        for riser in self.risers:
            x, y_from, net = riser[:3]
            layer = riser[3] if len(riser) > 3 else "met1"
            y = track_y[net]
            if layer == "met1":
                self.box("met1", x - STUB / 2, y_from, x + STUB / 2, y + TRACK + 0.03)
                self.box("via1", x - 0.075, y + 0.055, x + 0.075, y + 0.205)
            else:
                self.box("met3", x - 0.3, y_from, x + 0.3, y + TRACK + 0.1)
                self.box("met2", x - 0.3, y - 0.02, x + 0.3, y + TRACK + 0.02)
                self.box("via2", x - 0.1, y + 0.03, x + 0.1, y + 0.23)
        return y_base + len(track_ends) * TRACK_PITCH


def draw(name, schematic, output):
    subckts = read_subckts(schematic)
    devices = flatten(subckts, name)
    ports = subckts[name][0]
    drawing = Drawing(name)
    mos = [device for device in devices if isinstance(device, Mos)]
    x = 0.0
    for row in place(mos, ports):
        x = drawing.group([device for cluster in row for device in cluster], x, row[0][0].kind) + 1.0
    top = max((device.w for device in mos), default=0) + PAD_LIFT + CUT + 0.08 + RING_CLEAR + RING
    y_base = top + 0.6
    for capacitor in (device for device in devices if isinstance(device, Mim)):
        x = drawing.mim(capacitor, x, -1.0) + 1.0
    drawing.channel(y_base, ports)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.library.write_gds(output)
    return len(devices)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.stderr.write("usage: python3 -m cierzo.layout OUTPUT_FOLDER CELL ...\n")
        return 2
    for cell in argv[1:]:
        count = draw(cell, f"ip/{cell}.spice", os.path.join(argv[0], f"{cell}.gds"))
        print(f"{cell}: {count} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
