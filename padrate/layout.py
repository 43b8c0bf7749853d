"""Pad layouts: nets, cut counts and strap widths from the kit's GDS"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import KIT, LIBRARY, KitError, kit_root


class LayoutError(KitError):
    """The pad GDS is missing, or a pad's pins or nets are not as padrate reads them."""


# GDS layer and datatype of the drawn layers, as the kit's KLayout LVS deck reads them
DRAWN = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Contact": (6, 0), "pSD": (14, 0), "PolyRes": (128, 0), "RES": (24, 0),
}
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}
PIN_DATATYPE, LABEL_DATATYPE = 2, 25

# Metal stack from the contacts up: STACK[i] is a metal, CUTS[i] the cut layer below it
STACK = list(METALS)
CUTS = ["Contact"] + list(VIAS)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: tuple
    net: int


@dataclass(frozen=True)
class Cut:
    """A cut across a path: the cuts of one contact or via layer, or the straps that one line crosses at height at."""
    conductor: str
    layer: str
    where: str
    count: int = 0
    widths: tuple = ()
    at: float = None

    @property
    def width(self):
        return sum(width for _, width in self.widths)


def gds_path(kit=KIT):
    path = kit_root(kit) / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"
    if not path.is_file():
        raise LayoutError(f"pad layout {path} is missing")
    return path


def read(path=None, kit=KIT):
    """The kit's pad GDS as one KLayout layout."""
    path = Path(path) if path else gds_path(kit)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    return layout


class PadLayout:
    """One pad cell, flattened and extracted with the kit's split of Activ into source, drain and gate."""

    def __init__(self, layout, cell_name):
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in the pad layout")
        self.name = cell_name
        self.dbu = layout.dbu
        pin_shapes = self._pin_shapes(layout, cell)

        # flatten a copy so that every shape and device lies in the one circuit
        flat = db.Layout()
        flat.dbu = layout.dbu
        target = flat.create_cell(cell_name)
        target.copy_tree(cell)
        target.flatten(True)
        self._extract(flat, target)

        self.pins = []
        for layer, box, name in pin_shapes:
            centre = db.DPoint((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            net = self.l2n.probe_net(self.metals[layer], centre)
            if net is None:
                raise LayoutError(f"{cell_name}: pin {name} on {layer} at {box} touches no {layer} shape")
            self.pins.append(Pin(name, layer, box, net.cluster_id))
        self.span = (min(pin.box[0] for pin in self.pins), max(pin.box[2] for pin in self.pins))

    def _pin_shapes(self, layout, cell):
        """Top-level pin shapes of every metal, each named by the label that it holds."""
        pins = []
        for layer, (number, _) in METALS.items():
            labels = cell.shapes(layout.layer(number, LABEL_DATATYPE)).each()
            texts = [(shape.text_string, shape.text_dpos) for shape in labels if shape.is_text()]
            for shape in cell.shapes(layout.layer(number, PIN_DATATYPE)).each():
                box = shape.dbbox()
                names = {text for text, position in texts if box.contains(position)}
                if len(names) != 1:
                    raise LayoutError(f"{cell.name}: pin shape on {layer} at {box} holds labels "
                                      f"{sorted(names) or 'none'}")
                pins.append((layer, (box.left, box.bottom, box.right, box.top), names.pop()))
        if not pins:
            raise LayoutError(f"{cell.name}: no pin shapes on any metal")
        return pins

    def _extract(self, layout, cell):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def drawn(name, number):
            return l2n.make_layer(layout.layer(*number), name)

        activ = drawn("Activ", DRAWN["Activ"])
        gatpoly = drawn("GatPoly", DRAWN["GatPoly"])
        psd = drawn("pSD", DRAWN["pSD"])
        resistor = drawn("PolyRes", DRAWN["PolyRes"]) + drawn("RES", DRAWN["RES"])
        contact = drawn("Contact", DRAWN["Contact"])
        metals = {name: drawn(name, number) for name, number in METALS.items()}
        vias = {name: drawn(name, number) for name, number in VIAS.items()}

        # split Activ at the gates and by implant, as the kit's LVS deck does, so pad and rails stay apart
        poly = gatpoly - resistor
        nactiv, pactiv = activ - psd, activ & psd
        ngate, pgate = nactiv & poly, pactiv & poly
        ndiff, pdiff = nactiv - gatpoly, pactiv - gatpoly
        for name, region in (("poly", poly), ("ngate", ngate), ("pgate", pgate), ("ndiff", ndiff), ("pdiff", pdiff)):
            l2n.register(region, name)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly})

        # connect the stack from diffusion to TopMetal2
        for region in (ndiff, pdiff, poly, contact):
            l2n.connect(region)
            if region is not contact:
                l2n.connect(region, contact)
        layers = [contact, metals[STACK[0]]]
        for index in range(1, len(STACK)):
            layers += [vias[CUTS[index]], metals[STACK[index]]]
        for lower, upper in zip(layers, layers[1:]):
            l2n.connect(upper)
            l2n.connect(lower, upper)
        l2n.extract_netlist()

        self.l2n, self.metals = l2n, metals
        self.cuts = {"Contact": contact, **vias}
        circuit = l2n.netlist().circuit_by_name(cell.name)
        if circuit is None:
            raise LayoutError(f"{cell.name}: extraction gave no circuit")
        self.circuit = circuit

        # transistor sources and drains: diffusion beside a gate
        self.diffusion = {"n": ndiff.interacting(ngate), "p": pdiff.interacting(pgate)}
        self.devices = []
        for device in circuit.each_device():
            source, drain = device.net_for_terminal(0), device.net_for_terminal(2)
            self.devices.append((device.device_class().name, source.cluster_id if source else None,
                                 drain.cluster_id if drain else None))

    def net(self, cluster_id):
        net = self.circuit.net_by_cluster_id(cluster_id)
        if net is None:
            raise LayoutError(f"{self.name}: no net {cluster_id}")
        return net

    def shapes(self, cluster_id, layer):
        region = self.metals.get(layer) or self.cuts[layer]
        return self.l2n.shapes_of_net(self.net(cluster_id), region, True)

    def rail(self, pin):
        """A supply rail spans the cell from edge to edge and abuts its neighbours on every layer."""
        return pin.box[0] <= self.span[0] and pin.box[2] >= self.span[1]

    def pins_named(self, name):
        return [pin for pin in self.pins if pin.name == name]

    def nets_named(self, name):
        return sorted({pin.net for pin in self.pins_named(name)})

    def net_named(self, name):
        """The one net that the pins of a name lie on."""
        nets = self.nets_named(name)
        if len(nets) != 1:
            raise LayoutError(f"{self.name}: {name} pins lie on {len(nets)} nets")
        return nets[0]

    def pad_net(self):
        return self.net_named("pad")

    def driver_nets(self, kind):
        """The nets on the far side of the transistors of one type whose drain or source is the pad."""
        pad = self.pad_net()
        nets = set()
        for device_class, source, drain in self.devices:
            if device_class == kind and pad in (source, drain):
                nets.add(drain if source == pad else source)
        return sorted(nets)

    def device_contacts(self, cluster_id, kinds):
        """Contacts of a net on transistor sources and drains of the given types."""
        contacts = self.shapes(cluster_id, "Contact")
        found = db.Region()
        for kind in kinds:
            found += contacts.interacting(self.diffusion[kind])
        return found

    def route(self, cluster_id, contacts, top, pin=None):
        """Cut counts, metal pieces and cuts between a net's device contacts and its layer top.

        Pieces are followed up from the contacts and down from the top layer (from the pin's piece where one is
        given), and a cut counts only where it joins pieces reached both ways, so branches that end elsewhere are
        left out.
        """
        last = STACK.index(top)
        up, below = {}, contacts
        for index, metal in enumerate(STACK[:last + 1]):
            up[metal] = self.shapes(cluster_id, metal).merged().interacting(below)
            if index < last:
                below = self.shapes(cluster_id, CUTS[index + 1]).interacting(up[metal])

        down = {top: up[top] if pin is None else up[top].interacting(db.Region(self.box(pin.box)))}
        for index in range(last, 0, -1):
            joining = self.shapes(cluster_id, CUTS[index]).interacting(down[STACK[index]])
            down[STACK[index - 1]] = up[STACK[index - 1]].interacting(joining)

        joins = {"Contact": contacts.interacting(down[STACK[0]])}
        for index in range(1, last + 1):
            cuts = self.shapes(cluster_id, CUTS[index])
            joins[CUTS[index]] = cuts.interacting(down[STACK[index - 1]]).interacting(down[STACK[index]])
        pieces = {metal: region for metal, region in down.items() if not region.is_empty()}
        return {layer: region.count() for layer, region in joins.items()}, pieces, joins

    def box(self, box):
        return db.Box(*(round(value / self.dbu) for value in box))

    def crossings(self, pieces, at, axis="y"):
        """Widths of the metal crossed by a line, horizontal at y = at or vertical at x = at, by layer."""
        found = []
        for layer in sorted(pieces, key=STACK.index):
            region = pieces[layer]
            box = region.bbox()
            position = round(at / self.dbu)
            if axis == "y":
                line = db.Box(box.left - 1, position, box.right + 1, position + 1)
            else:
                line = db.Box(position, box.bottom - 1, position + 1, box.top + 1)
            for polygon in (region & db.Region(line)).merged().each():
                size = polygon.bbox().width() if axis == "y" else polygon.bbox().height()
                found.append((layer, size * self.dbu))
        return found

    def narrowest_line(self, pieces, low, high, axis="y", weigh=None):
        """The line between low and high (um) that crosses the least metal of the pieces, or the least by weigh."""
        weigh = weigh or (lambda widths: sum(width for _, width in widths))
        coordinate = (lambda point: point.y) if axis == "y" else (lambda point: point.x)
        edges = sorted({coordinate(point) * self.dbu for region in pieces.values() for polygon in region.each()
                        for point in polygon.each_point_hull() if low < coordinate(point) * self.dbu < high}
                       | {low, high})
        best = None
        for lower, upper in zip(edges, edges[1:]):
            at = (lower + upper) / 2
            widths = self.crossings(pieces, at, axis)
            if widths and (best is None or weigh(widths) < weigh(best[1])):
                best = (at, widths)
        if best is None:
            raise LayoutError(f"{self.name}: no metal crosses the lines between {axis} = {low} and {high} um")
        return best

    def strap(self, polygon, layer, below, above, weigh=None):
        """The narrowest line across one metal piece between the cuts that join it below and those above.

        The line runs at right angles to the piece's longer side. Where the two groups of cuts overlap along that
        side, the current crosses the piece's thickness and no line carries all of it, so None is returned.
        """
        piece = db.Region(polygon)
        box = polygon.bbox()
        axis = "x" if box.width() > box.height() else "y"
        lower, upper = below.interacting(piece).bbox(), above.interacting(piece).bbox()
        if lower.empty() or upper.empty():
            raise LayoutError(f"{self.name}: a {layer} piece at {box} lacks cuts below or above")
        start = (lambda found: found.left) if axis == "x" else (lambda found: found.bottom)
        end = (lambda found: found.right) if axis == "x" else (lambda found: found.top)
        if end(lower) < start(upper):
            gap = (end(lower), start(upper))
        elif end(upper) < start(lower):
            gap = (end(upper), start(lower))
        else:
            return None
        return self.narrowest_line({layer: piece}, gap[0] * self.dbu, gap[1] * self.dbu, axis, weigh)

    def extent(self, region):
        box = region.bbox()
        return box.bottom * self.dbu, box.top * self.dbu
