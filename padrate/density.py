"""Kit current density limits"""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from .kit import KIT, KitError, kit_root

TITLE = "SG13G2 Process Specification"
SECTION = "2.15 Maximum Current Densities"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Contact", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
LAYERS = METALS + CUTS

UNITS = {"mA": "mA", "mA/µm": "mA/um", "mA/um": "mA/um", "mA/Cnt": "mA/cut", "mA/Via": "mA/cut"}

PDFTOTEXT_SECONDS = 60

HEADING = re.compile(r"2\.15\s+Maximum\s+Current\s+Densities")
NEXT_HEADING = re.compile(r"2\.16\s+\S.*")
CONDITIONS = re.compile(r"\(\s*(\d+)\s*years\s*@\s*(-?\d+(?:\.\d+)?)\s*°\s*C\s*\)")
PAGE_HEADER = re.compile(r"SG13G2\s+Process\s+Specification\s+Rev\.\s*(\S+)")
PAGE_FOOTER = re.compile(r"Page\s+\d+\s+of\s+\d+")
COLUMN_HEADERS = ("Tar- Meas.", "Parameter Name Unit Min Max Comment", "get Cond.")

ROW = re.compile(
    r"(?P<layer>\S+)\s+(?P<name>(?P<kind>[IJ])MAX\w+)\s+(?P<unit>\S+)\s+(?P<value>\d+(?:\.\d+)?)\s+A\.v"
    r"(?:\s+(?P<condition>.*\S))?"
)
NARROW = re.compile(r"w\s*=\s*(\d+(?:\.\d+)?)\s*(?:\.\.\.|…)\s*(\d+(?:\.\d+)?)\s*(?:µm|um)")
WIDE = re.compile(r"w\s*>\s*(\d+(?:\.\d+)?)\s*(?:µm|um)")


class DensityError(KitError):
    """The process specification is missing, or its current density section does not read as expected."""


@dataclass(frozen=True)
class Density:
    layer: str
    name: str
    value: float
    unit: str
    width_min: float = None
    width_max: float = None
    citation: str = ""

    @property
    def narrow(self):
        return self.unit == "mA"

    @property
    def widths(self):
        if self.narrow:
            return f"{self.width_min:g} to {self.width_max:g}"
        if self.width_min is not None:
            return f"above {self.width_min:g}"
        return "any"


@dataclass(frozen=True)
class Limits:
    title: str
    revision: str
    years: int
    temperature_c: float
    rows: tuple

    @property
    def layers(self):
        return tuple(dict.fromkeys(row.layer for row in self.rows))

    def _layer_rows(self, layer):
        rows = [row for row in self.rows if row.layer == layer]
        if not rows:
            raise DensityError(f"{self.title} gives no current limit for layer {layer}; "
                               f"layers: {', '.join(self.layers)}")
        return rows

    def line_rule(self, layer, width_um):
        rows = self._layer_rows(layer)
        if layer in CUTS:
            raise DensityError(f"{layer} is a cut layer; its limit is per cut, not per line width")
        if not width_um > 0:
            raise DensityError(f"{layer} line width {width_um} um is not positive")

        narrow = next((row for row in rows if row.narrow), None)
        density = next(row for row in rows if not row.narrow)
        if narrow and width_um < narrow.width_min:
            raise DensityError(f"{layer} line width {width_um:g} um is below {narrow.width_min:g} um, "
                               f"where {narrow.citation} gives no limit")
        if narrow and width_um <= narrow.width_max:
            return narrow
        return density

    def line_limit_ma(self, layer, width_um):
        row = self.line_rule(layer, width_um)
        return row.value if row.narrow else row.value * width_um

    def cut_rule(self, layer):
        rows = self._layer_rows(layer)
        if layer not in CUTS:
            raise DensityError(f"{layer} is a metal layer; its limit depends on line width, not on cuts")
        return rows[0]

    def cut_limit_ma(self, layer):
        return self.cut_rule(layer).value


# Section text

def _strip(line):
    return line.replace("\f", " ").strip()


def _section(text):
    lines = text.splitlines()

    # Find the heading, passing over the contents entry with its dot leaders
    starts = [number for number, line in enumerate(lines) if HEADING.fullmatch(_strip(line))]
    if not starts:
        raise DensityError(f"{TITLE}: section {SECTION} is missing")
    if len(starts) > 1:
        raise DensityError(f"{TITLE}: section {SECTION} heading appears {len(starts)} times")

    section = []
    for line in lines[starts[0] + 1:]:
        if NEXT_HEADING.fullmatch(_strip(line)):
            break
        section.append(_strip(line))
    return section


def _revision(text):
    revisions = {match.group(1) for line in text.splitlines() if (match := PAGE_HEADER.fullmatch(_strip(line)))}
    if not revisions:
        raise DensityError(f"{TITLE}: no page header gives the revision ({TITLE} Rev. n)")
    if len(revisions) > 1:
        raise DensityError(f"{TITLE}: page headers give revisions {', '.join(sorted(revisions))}")
    return revisions.pop()


def _conditions(lines):
    number = next((number for number, line in enumerate(lines) if line), len(lines))
    match = CONDITIONS.fullmatch(lines[number]) if number < len(lines) else None
    if not match:
        first = lines[number] if number < len(lines) else ""
        raise DensityError(f"{TITLE}: section {SECTION} does not begin with its conditions line "
                           f"(years @ temperature); first line: {first!r}")
    return int(match.group(1)), float(match.group(2)), lines[number + 1:]


# Rows

def _row(line, citation):
    match = ROW.fullmatch(line)
    if not match or match.group("layer") not in LAYERS or match.group("unit") not in UNITS:
        raise DensityError(f"{TITLE}: section {SECTION} has a line that is not a current limit row: {line!r}")
    layer, name, kind = match.group("layer"), match.group("name"), match.group("kind")
    unit = UNITS[match.group("unit")]
    condition = match.group("condition") or ""

    # Read the width condition
    width_min = width_max = None
    if narrow := NARROW.fullmatch(condition):
        width_min, width_max = float(narrow.group(1)), float(narrow.group(2))
    elif wide := WIDE.fullmatch(condition):
        width_min = float(wide.group(1))
    elif condition:
        raise DensityError(f"{TITLE}: section {SECTION} row has an unknown width condition: {line!r}")

    # Check that kind, unit and width condition agree
    if layer in CUTS:
        expected = (kind, unit, bool(condition)) == ("J", "mA/cut", False)
    elif kind == "I":
        expected = unit == "mA" and narrow is not None and width_min <= width_max
    else:
        expected = unit == "mA/um" and narrow is None
    if not expected:
        raise DensityError(f"{TITLE}: section {SECTION} row does not fit its layer: {line!r}")

    return Density(layer, name, float(match.group("value")), unit, width_min, width_max, f"{citation}, {name}")


def _check_layers(rows):
    by_layer = {}
    for row in rows:
        kinds = by_layer.setdefault(row.layer, {})
        if row.narrow in kinds:
            raise DensityError(f"{TITLE}: section {SECTION} gives {row.layer} twice, "
                               f"as {kinds[row.narrow].name} and {row.name}")
        kinds[row.narrow] = row

    missing = [layer for layer in LAYERS if layer not in by_layer]
    if missing:
        raise DensityError(f"{TITLE}: section {SECTION} gives no limit for {', '.join(missing)}")

    # Check that the narrow-line and density rows meet
    for layer in METALS:
        narrow, density = by_layer[layer].get(True), by_layer[layer].get(False)
        if density is None:
            raise DensityError(f"{TITLE}: section {SECTION} gives {layer} no density row above "
                               f"{narrow.width_max:g} um")
        if narrow is None and density.width_min is not None:
            raise DensityError(f"{TITLE}: section {SECTION} gives {layer} no narrow-line row up to "
                               f"{density.width_min:g} um")
        if narrow is not None and density.width_min != narrow.width_max:
            raise DensityError(f"{TITLE}: section {SECTION} {layer} rows do not meet: {narrow.name} ends at "
                               f"{narrow.width_max:g} um, {density.name} starts at {density.width_min} um")


def parse(text):
    revision = _revision(text)
    lines = _section(text)
    years, temperature_c, lines = _conditions(lines)
    citation = f"{TITLE} Rev. {revision}, section {SECTION}"

    # Read rows, passing over headings and page breaks
    rows = []
    for line in lines:
        skipped = " ".join(line.split()) in COLUMN_HEADERS
        skipped |= any(pattern.fullmatch(line) for pattern in (PAGE_HEADER, PAGE_FOOTER))
        if line and not skipped:
            rows.append(_row(line, citation))

    _check_layers(rows)
    return Limits(TITLE, revision, years, temperature_c, tuple(rows))


# Kit document

def _pdftotext(path, *options):
    command = ["pdftotext", *options, "-layout", str(path), "-"]
    try:
        done = subprocess.run(command, capture_output=True, timeout=PDFTOTEXT_SECONDS)
    except subprocess.TimeoutExpired:
        raise DensityError(f"pdftotext took over {PDFTOTEXT_SECONDS} s on {path}") from None
    if done.returncode != 0:
        raise DensityError(f"pdftotext failed on {path} ({done.returncode}): {done.stderr.decode(errors='replace')}")
    return done.stdout.decode("utf-8", errors="replace")


def find_document(kit=KIT):
    if shutil.which("pdftotext") is None:
        raise DensityError(f"pdftotext is not on PATH; install poppler-utils to read the {TITLE}")
    folder = kit_root(kit) / "libs.doc"
    if not folder.is_dir():
        raise DensityError(f"kit document folder {folder} does not exist")

    # Pick the PDF whose first page carries the title
    title = re.compile(r"\s+".join(re.escape(word) for word in TITLE.split()))
    searched = sorted(folder.rglob("*.pdf"))
    found = [path for path in searched if title.search(_pdftotext(path, "-l", "1"))]
    if not found:
        names = ", ".join(str(path.relative_to(folder)) for path in searched) or "none"
        raise DensityError(f"no PDF under {folder} carries the title {TITLE} on its first page; searched: {names}")
    if len(found) > 1:
        names = ", ".join(str(path.relative_to(folder)) for path in found)
        raise DensityError(f"{len(found)} PDFs under {folder} carry the title {TITLE} on their first page: {names}")
    return found[0]


def read(kit=KIT):
    path = find_document(kit)
    text = _pdftotext(path)
    try:
        return parse(text)
    except DensityError as error:
        raise DensityError(f"{path}: {error}") from None


# Table

def table(limits):
    lines = [f"{limits.title} Rev. {limits.revision}, section {SECTION}: "
             f"{limits.years} years at {limits.temperature_c:g} C.",
             "",
             "| layer | name | value | unit | width (um) | citation |",
             "|---|---|---|---|---|---|"]
    for row in limits.rows:
        widths = "" if row.layer in CUTS else row.widths
        lines.append(f"| {row.layer} | {row.name} | {row.value:g} | {row.unit} | {widths} | {row.citation} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padrate.density", description=__doc__)
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)
    try:
        print(table(read(arguments.kit)))
    except KitError as error:
        print(f"current density limits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
