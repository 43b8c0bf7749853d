"""Electromigration current limits of each pad path"""

import argparse
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import density, layout, spec
from .kit import KIT, LIBRARY, KitError, kit_root
from .layout import Cut, LayoutError
from .vectors import CELL_PATHS

BOLTZMANN_EV = 8.617333262e-5

# Cell whose pad net holds the check of one via layer against a plain region query
CHECK_CELL, CHECK_LAYER = "sg13g2_IOPadOut30mA", "Via3"

# Conductors that each path crosses, from its supply pin to its other pin
PATH_CONDUCTORS = {
    "charge": ("iovdd clamp rail", "pad, PMOS side"),
    "discharge": ("pad, NMOS side", "iovss clamp rail"),
    "short_circuit_rise": ("iovdd clamp rail", "pad between the clamps", "iovss clamp rail"),
    "short_circuit_fall": ("iovdd clamp rail", "pad between the clamps", "iovss clamp rail"),
    "gate_drive": ("iovdd level-shifter rail", "vss"),
    "core_supply": ("vdd",),
    "p2c_stage": ("vdd", "vss", "p2c"),
}


class LimitError(KitError):
    """A limit cannot be evaluated, or it does not fall with temperature."""


@dataclass(frozen=True)
class Limit:
    cell: str
    path: str
    cut: Cut
    limit_ma: float
    rule: str


def black_factor(temperature_c, em=None):
    """Factor on the reference temperature's current limit for the same lifetime, by Black's equation."""
    inputs = (em or spec.em())["temperature"]
    energy, exponent = inputs["activation_energy_ev"], inputs["current_exponent"]
    if exponent <= 0:
        raise LimitError(f"current exponent {exponent} of spec/em.toml must be positive")
    reference = inputs["reference_c"] + 273.15
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise LimitError(f"temperature {temperature_c} C lies below absolute zero")
    return math.exp(energy / (exponent * BOLTZMANN_EV) * (1 / kelvin - 1 / reference))


def scaled(limit_ma, temperatures, em=None):
    """The limit at each temperature; a limit that does not fall as temperature rises stops the run."""
    values = [limit_ma * black_factor(temperature, em) for temperature in temperatures]
    order = sorted(range(len(temperatures)), key=lambda index: temperatures[index])
    for lower, upper in zip(order, order[1:]):
        if temperatures[lower] == temperatures[upper] or not values[upper] < values[lower]:
            raise LimitError(f"limit {values[upper]:.4g} mA at {temperatures[upper]} C does not fall below "
                             f"{values[lower]:.4g} mA at {temperatures[lower]} C")
    return values


def cut_limit(cut, densities):
    """The current a cut may carry at the document's conditions, and the rows that set it."""
    if cut.count:
        row = densities.cut_rule(cut.layer)
        return cut.count * row.value, row.name
    if not cut.widths:
        raise LimitError(f"cut {cut.where} on {cut.conductor} crosses no metal")
    total, names = 0.0, []
    for layer_name, width in cut.widths:
        row = densities.line_rule(layer_name, width)
        total += densities.line_limit_ma(layer_name, width)
        if row.name not in names:
            names.append(row.name)
    return total, ", ".join(names)


class CellCuts:
    """The cuts of every conductor of one pad cell's paths."""

    def __init__(self, pad, densities):
        self.pad = pad
        self.densities = densities
        self.conductors = {}

    def weigh(self, widths):
        return cut_limit(Cut("", "", "", widths=tuple(widths)), self.densities)[0]

    def of(self, conductor):
        if conductor not in self.conductors:
            self.conductors[conductor] = self._evaluate(conductor)
        return self.conductors[conductor]

    def _evaluate(self, conductor):
        pad = self.pad
        if conductor.startswith("pad, "):
            kind = "p" if "PMOS" in conductor else "n"
            return self._edge_pin(conductor, pad.pad_net(), kind, "pad")
        if conductor == "pad between the clamps":
            return self._between(conductor)
        if conductor.endswith("clamp rail"):
            kind = "p" if conductor.startswith("iovdd") else "n"
            nets = pad.driver_nets("PMOS" if kind == "p" else "NMOS")
            if len(nets) != 1:
                raise LayoutError(f"{pad.name}: the {conductor} lies on {len(nets)} nets")
            return self._rail(conductor, nets[0], kind)
        if conductor == "iovdd level-shifter rail":
            clamp = pad.driver_nets("PMOS")
            nets = [net for net in pad.nets_named("iovdd") if net not in clamp
                    and pad.device_contacts(net, "np").count()]
            if len(nets) != 1:
                raise LayoutError(f"{pad.name}: {len(nets)} iovdd nets other than the clamp rail hold transistors")
            return self._rail(conductor, nets[0], "np")
        if conductor in ("vdd", "vss"):
            return self._rail(conductor, pad.net_named(conductor), "np")
        if conductor == "p2c":
            return self._edge_pin(conductor, pad.net_named("p2c"), "np", "p2c")
        raise LimitError(f"no conductor {conductor}")

    def _contacts(self, conductor, net, kinds):
        contacts = self.pad.device_contacts(net, kinds)
        if contacts.is_empty():
            raise LayoutError(f"{self.pad.name}: the {conductor} reaches no transistor")
        return contacts

    def _route_cuts(self, conductor, counts, where):
        return [Cut(conductor, layer_name, where, count=count) for layer_name, count in counts.items()]

    def _edge_pin(self, conductor, net, kinds, pin_name):
        """A pin at the pad edge or the core edge, fed from its top layer."""
        pad = self.pad
        contacts = self._contacts(conductor, net, kinds)
        pins = [pin for pin in pad.pins_named(pin_name) if pin.net == net]
        top = max(pins, key=lambda pin: layout.STACK.index(pin.layer))
        counts, pieces, _ = pad.route(net, contacts, top.layer, top)
        cuts = self._route_cuts(conductor, counts, "between the pin and the transistors")

        # lines across the straps between the pin and the nearest transistor row
        low, high = pad.extent(contacts)
        if top.box[1] <= 0:
            span = (max(pin.box[3] for pin in pins), low)
        else:
            span = (high, min(pin.box[1] for pin in pins))
        y, widths = pad.narrowest_line(pieces, *span, weigh=self.weigh)
        cuts.append(Cut(conductor, _layers(widths), f"line at y = {y:.3f} um across {_plural(len(widths), 'strap')}",
                        widths=tuple(widths), at=y))

        # the pin's own line, across its shapes on every layer
        middle = (top.box[1] + top.box[3]) / 2
        every = {layer_name: pad.shapes(net, layer_name).merged() for layer_name in {pin.layer for pin in pins}}
        widths = pad.crossings(every, middle)
        cuts.append(Cut(conductor, _layers(widths), f"pin line at y = {middle:.3f} um", widths=tuple(widths),
                        at=middle))
        return cuts

    def _rail(self, conductor, net, kinds):
        """A supply rail that abuts its neighbours on every rail layer, so it is fed on its lowest."""
        pad = self.pad
        contacts = self._contacts(conductor, net, kinds)
        rails = [pin for pin in pad.pins if pin.net == net and pad.rail(pin)]
        if not rails:
            raise LayoutError(f"{pad.name}: the {conductor} has no pin across the cell")
        lowest = min(layout.STACK.index(pin.layer) for pin in rails)
        counts, pieces, joins = pad.route(net, contacts, layout.STACK[lowest])
        top = pieces.get(layout.STACK[lowest], db.Region())
        if not any(top.interacting(db.Region(pad.box(pin.box))).count() for pin in rails):
            raise LayoutError(f"{pad.name}: the {conductor}'s transistors reach no rail on {layout.STACK[lowest]}")
        cuts = self._route_cuts(conductor, counts, "between the rail and the transistors")

        # straps between Metal1 and the rail, where each carries its current along between its cuts
        for index in range(1, lowest):
            layer_name = layout.STACK[index]
            lines = [pad.strap(polygon, layer_name, joins[layout.CUTS[index]], joins[layout.CUTS[index + 1]],
                               self.weigh) for polygon in pieces[layer_name].each()]
            if lines and all(lines):
                widths = tuple(width for _, crossed in lines for width in crossed)
                cuts.append(Cut(conductor, layer_name, f"{_plural(len(lines), 'strap')} below the rail, each "
                                "between its cuts", widths=widths))
        widths = rail_edge(pad, net, {pin.layer for pin in rails})
        cuts.append(Cut(conductor, _layers(widths), "rail at the cell edge, fed from one side",
                        widths=tuple(widths)))
        return cuts

    def _between(self, conductor):
        """The pad net between the PMOS and NMOS drains, which the short-circuit current crosses."""
        pad = self.pad
        net = pad.pad_net()
        cuts, pieces = [], {}
        for kind, side in (("p", "PMOS"), ("n", "NMOS")):
            contacts = self._contacts(conductor, net, kind)
            counts, reached, _ = pad.route(net, contacts, "Metal2")
            cuts += self._route_cuts(conductor, counts, f"{side} drains to Metal2")
            for layer_name, region in reached.items():
                pieces[layer_name] = pieces.get(layer_name, db.Region()) + region
        _, top_of_n = pad.extent(pad.device_contacts(net, "n"))
        bottom_of_p, _ = pad.extent(pad.device_contacts(net, "p"))
        if not top_of_n < bottom_of_p:
            raise LayoutError(f"{pad.name}: the NMOS drains do not lie below the PMOS drains")
        y, widths = pad.narrowest_line({name: region.merged() for name, region in pieces.items()},
                                       top_of_n, bottom_of_p, weigh=self.weigh)
        cuts.append(Cut(conductor, _layers(widths), f"line at y = {y:.3f} um across {_plural(len(widths), 'strap')}",
                        widths=tuple(widths), at=y))
        return cuts


def rail_edge(pad, net, layers, x=0.5):
    """Metal of a net crossed by a vertical line just inside the cell's left edge, on the rail's layers."""
    found = []
    for layer_name in sorted(layers, key=layout.STACK.index):
        region = pad.shapes(net, layer_name).merged()
        box = region.bbox()
        line = db.Box(round(x / pad.dbu), box.bottom - 1, round(x / pad.dbu) + 1, box.top + 1)
        for polygon in (region & db.Region(line)).merged().each():
            found.append((layer_name, polygon.bbox().height() * pad.dbu))
    return found


def _layers(widths):
    return "+".join(sorted({layer_name for layer_name, _ in widths}, key=layout.STACK.index))


def _plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def binding(evaluated):
    """The limit with the least current of a path's cuts."""
    if not evaluated:
        raise LimitError("a path with no cut has no limit")
    return min(evaluated, key=lambda item: item.limit_ma)


def path_limits(pad, densities, cell_cuts=None):
    """Every path of a cell with its binding cut, the least limit over the cuts of the conductors it crosses."""
    cell_cuts = cell_cuts or CellCuts(pad, densities)
    found = {}
    for path in CELL_PATHS[pad.name]:
        evaluated = []
        for conductor in PATH_CONDUCTORS[path]:
            for cut in cell_cuts.of(conductor):
                limit, rule = cut_limit(cut, densities)
                evaluated.append(Limit(pad.name, path, cut, limit, rule))
        found[path] = binding(evaluated)
    return found, cell_cuts


def region_count(gds_layout, cell_name, layer_name, box):
    """Cuts of one layer inside a box, by a plain query over the flattened cell with no connectivity."""
    cell = gds_layout.cell(cell_name)
    number = layout.VIAS.get(layer_name) or layout.DRAWN[layer_name]
    region = db.Region(cell.begin_shapes_rec(gds_layout.layer(*number)))
    window = db.Region(db.Box(*(round(value / gds_layout.dbu) for value in box)))
    return region.inside(window).count()


def lef_pins(macro, kit=KIT):
    """Pin rectangles of one macro of the kit's sg13g2_io LEF, in um, by pin and layer."""
    path = kit_root(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise LayoutError(f"pad LEF {path} is missing")
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not match:
        raise LayoutError(f"{path} has no macro {macro}")
    pins, pin, layer_name = {}, None, None
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and pin and words[1:2] == [pin]:
            pin = None
        elif words[:1] == ["LAYER"] and pin:
            layer_name = words[1]
        elif words[:1] == ["RECT"] and pin:
            try:
                box = tuple(float(value) for value in words[1:5])
            except ValueError as error:
                raise LayoutError(f"{path}: {macro} pin {pin}: unreadable line {line.strip()}") from error
            pins.setdefault(pin, {}).setdefault(layer_name, []).append(box)
    return pins


def checks(gds_layout, pads, cell_cuts, kit=KIT):
    """The two counts of one via layer of the check cell's pad net, and its strip widths against the LEF."""
    pad = pads[CHECK_CELL]
    net = pad.pad_net()
    strip = [pin for pin in pad.pins_named("pad") if pin.layer == "Metal3"]
    if len(strip) != 1:
        raise LayoutError(f"{CHECK_CELL}: {len(strip)} pad pins on Metal3")
    extracted = pad.shapes(net, CHECK_LAYER).count()
    routed = {cut.layer: cut.count for cut in cell_cuts[CHECK_CELL].of("pad, PMOS side") if cut.count}[CHECK_LAYER]
    queried = region_count(gds_layout, CHECK_CELL, CHECK_LAYER, strip[0].box)
    if not extracted == routed == queried:
        raise LayoutError(f"{CHECK_CELL}: {CHECK_LAYER} of the pad net counts {extracted} by extraction, {routed} "
                          f"on the route and {queried} by a region query over the strip")

    pin_line = [cut for cut in cell_cuts[CHECK_CELL].of("pad, PMOS side") if cut.where.startswith("pin line")][0]
    lef = lef_pins(CHECK_CELL, kit)["pad"]
    drawn = {layer_name: sum(box[2] - box[0] for box in boxes) for layer_name, boxes in lef.items()}
    measured = {}
    for layer_name, width in pin_line.widths:
        measured[layer_name] = measured.get(layer_name, 0) + width
    if set(drawn) != set(measured) or any(abs(drawn[name] - measured[name]) > 1e-6 for name in drawn):
        raise LayoutError(f"{CHECK_CELL}: the pad strip crosses {measured} um in the GDS and {drawn} um in the LEF")
    return {"layer": CHECK_LAYER, "extracted": extracted, "routed": routed, "queried": queried,
            "strip_box": strip[0].box, "gds_widths": measured, "lef_widths": drawn}


def evaluate(cells, kit=KIT, path=None):
    """Densities, pad layouts, every path's binding cut and the checks."""
    densities = density.read(kit)
    gds_layout = layout.read(path, kit)
    pads, cell_cuts, found = {}, {}, {}
    for cell in cells:
        pads[cell] = layout.PadLayout(gds_layout, cell)
        found[cell], cell_cuts[cell] = path_limits(pads[cell], densities)
    check = checks(gds_layout, pads, cell_cuts, kit) if CHECK_CELL in cells else None
    return densities, found, cell_cuts, check


@functools.lru_cache(maxsize=4)
def evaluated(cells, kit=KIT):
    """evaluate() of a tuple of cells, kept for the process, since one write reads it for both the limit report and
    the frequency limits."""
    return evaluate(list(cells), kit)


def report(densities, found, cell_cuts, check, em=None):
    """reports/em_limits.md"""
    em = em or spec.em()
    temperatures = em["axes"]["temperature_c"]
    reference = em["temperature"]["reference_c"]
    if reference != densities.temperature_c:
        raise LimitError(f"spec/em.toml's reference temperature {reference} C is not the document's "
                         f"{densities.temperature_c:g} C")
    lines = [
        "# Electromigration current limits",
        "",
        "Written by `padrate write` (and printed by `python3 -m padrate.limits`) from the kit's "
        f"{densities.title} Rev. {densities.revision}, section {density.SECTION} ({densities.years} years at "
        f"{densities.temperature_c:g} C), read with pdftotext, and "
        f"from the pad cells of libs.ref/{LIBRARY}/gds, extracted with the KLayout Python module. The method and the "
        "choice of cuts are described in doc/method.md, Electromigration limits. A path's limit is the least over "
        "the cuts of the conductors it crosses. A cut of vias or contacts counts the cuts of the net that join the "
        "transistors to the pin, a line cut adds the width rule of each strap it crosses. Limits are in mA of "
        "average current (absolute average on the pad pin). Every path's nets reach its transistors in the layout, "
        "so no path takes its limit from a stated input of spec/em.toml.",
        "",
        "## Density limits",
        "",
        density.table(densities),
        "",
        "## Binding cut of each path",
        "",
        "| cell | path | conductor | binding cut | layer | count or width "
        f"| limit at {densities.temperature_c:g} C (mA) | citation |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, paths in found.items():
        for path, limit in paths.items():
            lines.append(f"| {cell} | {path} | {limit.cut.conductor} | {limit.cut.where} | {limit.cut.layer} | "
                         f"{_amount(limit.cut)} | {limit.limit_ma:.4g} | {_citation(densities, limit.rule)} |")

    factors = scaled(1.0, temperatures, em)
    low, high = em["temperature"]["model_range_c"]
    lines += [
        "",
        "## Temperature",
        "",
        f"The limits move with temperature by Black's equation, with an activation energy of "
        f"{em['temperature']['activation_energy_ev']:g} eV and a current exponent of "
        f"{em['temperature']['current_exponent']:g} (spec/em.toml, stated because the kit gives none), about "
        f"{reference:g} C. Temperatures outside {low} to {high} C lie outside the device models' stated range and "
        "are marked extrapolated.",
        "",
        "| temperature (C) | factor on the limit |",
        "|---|---|",
    ]
    for temperature, factor in zip(temperatures, factors):
        mark = "" if low <= temperature <= high else " (extrapolated)"
        lines.append(f"| {temperature:g}{mark} | {factor:.4g} |")

    lines += ["", "## Every cut", ""]
    for cell, cuts in cell_cuts.items():
        lines += [f"### {cell}", "", "| conductor | cut | layer | count or width | limit (mA) |",
                  "|---|---|---|---|---|"]
        for conductor, conductor_cuts in cuts.conductors.items():
            for cut in conductor_cuts:
                limit, _ = cut_limit(cut, densities)
                lines.append(f"| {conductor} | {cut.where} | {cut.layer} | {_amount(cut)} | {limit:.4g} |")
        lines.append("")

    if check:
        lines += [
            "## Checks",
            "",
            f"{check['layer']} of the {CHECK_CELL} pad net: {check['extracted']} cuts by the extraction, "
            f"{check['routed']} on the route from the PMOS drains to the pin, and {check['queried']} by a plain region "
            f"query over the pad strip ({_box(check['strip_box'])} um) with no connectivity.",
            "",
            "The pad strip's own line crosses, by layer, "
            + ", ".join(f"{name} {width:g} um" for name, width in check["gds_widths"].items())
            + " in the GDS, and the pad pin of the kit's LEF draws "
            + ", ".join(f"{name} {width:g} um" for name, width in check["lef_widths"].items())
            + ". The binding Metal2 straps lie inside the cell, where the LEF draws no pin, so the LEF can check "
            "only the strip.",
            "",
        ]
    return "\n".join(lines)


def write(root, kit=KIT):
    """Write ROOT/reports/em_limits.md for every cell with electromigration paths."""
    path = Path(root) / "reports" / "em_limits.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(*evaluated(tuple(CELL_PATHS), kit)) + "\n")
    return path


def _amount(cut):
    if cut.count:
        return _plural(cut.count, "cut")
    widths = [width for _, width in sorted(cut.widths, key=lambda item: layout.STACK.index(item[0]))]
    if len(set(round(width, 4) for width in widths)) == 1 and len(widths) > 1:
        return f"{len(widths)} x {widths[0]:g} um = {sum(widths):g} um"
    return " + ".join(f"{width:g}" for width in widths) + " um"


def _citation(densities, names):
    return f"{densities.title} Rev. {densities.revision}, section {density.SECTION}, {names}"


def _box(box):
    return f"({box[0]:g}, {box[1]:g}) to ({box[2]:g}, {box[3]:g})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padrate.limits",
                                     description="Print the electromigration limit report of the pad cells.")
    parser.add_argument("--cells", nargs="+", default=list(CELL_PATHS))
    arguments = parser.parse_args(argv)
    try:
        print(report(*evaluate(arguments.cells)))
    except (KitError, spec.SpecError) as error:
        print(f"padrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spec.run(main, "padrate"))
