# Template edges: every built cell keeps the template's fixed heights

import math
import os
import sys

import klayout.db as db

KINDS = ("static", "domino", "tap", "tie", "fill")
TOLERANCE = 0.001
SINGLE_KEYS = ("site_width", "height", "rail_width", "ndiff_top", "pdiff_bottom", "nwell_side")
PAIR_KEYS = ("nwell", "nsdm", "psdm", "tap_nsdm", "tap_psdm")
LAYERS = {
    "areaid": (81, 4),
    "nwell": (64, 20),
    "diff": (65, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "met1": (68, 20),
}
REQUIRED_LAYERS = ("areaid", "nwell", "nsdm", "psdm", "met1")


class CannotRun(Exception):
    pass


def read_dump(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"template dump {path}: cannot be read: {error}")

    words_by_key = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) < 2:
            raise CannotRun(f"template dump {path} line {number}: expected 'key value...', got '{line}'")
        if words[0] in words_by_key:
            raise CannotRun(f"template dump {path} line {number}: key {words[0]} given twice")
        words_by_key[words[0]] = words[1:]

    template = {}
    for key in SINGLE_KEYS + PAIR_KEYS:
        if key not in words_by_key:
            raise CannotRun(f"template dump {path}: missing key {key}")
        words = words_by_key[key]
        count = 2 if key in PAIR_KEYS else 1
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = []
        if len(numbers) != count or not all(math.isfinite(number) for number in numbers):
            wanted = "two numbers" if count == 2 else "one number"
            raise CannotRun(f"template dump {path}: {key} needs {wanted}, got '{' '.join(words)}'")
        if count == 2 and numbers[0] >= numbers[1]:
            raise CannotRun(f"template dump {path}: {key} bottom {numbers[0]} is not below top {numbers[1]}")
        template[key] = numbers if count == 2 else numbers[0]
    return template


def text(values):
    return " ".join(f"{value:.3f}" for value in values)


def close(first, second):
    return abs(first - second) <= TOLERANCE + 1e-9


def box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def describe(region, dbu):
    polygons = list(region.each())
    if len(polygons) == 1 and polygons[0].is_box():
        return text(box_um(polygons[0].bbox(), dbu))
    return f"{len(polygons)} shapes, not one rectangle, within {text(box_um(region.bbox(), dbu))}"


def same_rectangle(region, expected, dbu):
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return False
    found = box_um(polygons[0].bbox(), dbu)
    return all(close(a, b) for a, b in zip(found, expected))


# A rail is the full-width met1 band around its centre line. Each gap in met1 across
# the cell is one connected polygon, so its bbox gives the heights it interrupts.
def rail_band(met1, width_dbu, centre_dbu, reach_dbu):
    strip = db.Region(db.Box(0, centre_dbu - reach_dbu, width_dbu, centre_dbu + reach_dbu))
    gaps = [gap.bbox() for gap in (strip - met1).each()]
    if any(gap.bottom < centre_dbu < gap.top for gap in gaps):
        return None
    bottom = max([gap.top for gap in gaps if gap.top <= centre_dbu], default=centre_dbu - reach_dbu)
    top = min([gap.bottom for gap in gaps if gap.bottom >= centre_dbu], default=centre_dbu + reach_dbu)
    return bottom, top


def check_cell(path, kind, template):
    if not os.path.isfile(path):
        return [f"{path}: gds: no such file"]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"{path}: gds: cannot be read: {error}"]
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        return [f"{path}: gds: expected one top cell, found {len(tops)} ({names})"]
    top = tops[0]
    name = top.name
    dbu = layout.dbu
    failures = []

    # Merged layers
    regions = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[layer] = region
        if layer in REQUIRED_LAYERS and region.is_empty():
            failures.append(f"{name}: layer: missing {layer} {number}/{datatype}")
    if regions["areaid"].is_empty():
        failures.append(f"{name}: areaid: no cell box, so no other rule is checked")
        return failures

    # Cell box
    height = template["height"]
    site_width = template["site_width"]
    areaid = regions["areaid"]
    _, bottom, width, top_edge = box_um(areaid.bbox(), dbu)
    if not same_rectangle(areaid, (0.0, 0.0, width, top_edge), dbu):
        failures.append(f"{name}: areaid: expected one rectangle from the origin, got {describe(areaid, dbu)}")
    if not close(top_edge - bottom, height):
        failures.append(f"{name}: height: {top_edge - bottom:.3f} um, expected {height:.3f}")
    sites = round(width / site_width)
    if sites < 1 or not close(width, sites * site_width):
        failures.append(f"{name}: width: {width:.3f} um is not a whole number of {site_width:.3f} um sites")

    # N-well
    side = template["nwell_side"]
    expected = (-side, template["nwell"][0], width + side, template["nwell"][1])
    if not regions["nwell"].is_empty() and not same_rectangle(regions["nwell"], expected, dbu):
        failures.append(f"{name}: nwell: expected {text(expected)}, got {describe(regions['nwell'], dbu)}")

    # Implant bands
    bands = {"nsdm": "tap_nsdm", "psdm": "tap_psdm"} if kind == "tap" else {"nsdm": "nsdm", "psdm": "psdm"}
    for layer, key in bands.items():
        expected = (0.0, template[key][0], width, template[key][1])
        if not regions[layer].is_empty() and not same_rectangle(regions[layer], expected, dbu):
            failures.append(f"{name}: {layer}: expected {key} band {text(expected)}, got {describe(regions[layer], dbu)}")

    # Diffusion edges
    ndiff_top = template["ndiff_top"]
    for polygon in regions["diff"].overlapping(regions["nsdm"]).each():
        shape = box_um(polygon.bbox(), dbu)
        if shape[3] > ndiff_top + TOLERANCE + 1e-9:
            failures.append(f"{name}: ndiff_top: diffusion {text(shape)} in nsdm has its top at {shape[3]:.3f}, above {ndiff_top:.3f}")
    pdiff_bottom = template["pdiff_bottom"]
    for polygon in regions["diff"].overlapping(regions["psdm"]).each():
        shape = box_um(polygon.bbox(), dbu)
        if shape[1] < pdiff_bottom - TOLERANCE - 1e-9:
            failures.append(f"{name}: pdiff_bottom: diffusion {text(shape)} in psdm has its bottom at {shape[1]:.3f}, below {pdiff_bottom:.3f}")

    # Rails
    rail_width = template["rail_width"]
    if not regions["met1"].is_empty():
        for centre in (0.0, height):
            band = rail_band(regions["met1"], round(width / dbu), round(centre / dbu), round(height / 2 / dbu))
            if band is None:
                failures.append(f"{name}: rail: no met1 across the width at y {centre:.3f}")
                continue
            band_bottom, band_top = band[0] * dbu, band[1] * dbu
            if not close(band_top - band_bottom, rail_width) or not close((band_top + band_bottom) / 2, centre):
                failures.append(f"{name}: rail: met1 across the width at y {centre:.3f} spans {band_bottom:.3f} to {band_top:.3f}, "
                                f"expected {rail_width:.3f} um centred on {centre:.3f}")

    return failures


def main(arguments):
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        raise CannotRun("usage: template_edges.py TEMPLATE_DUMP CELL.gds KIND [CELL.gds KIND ...]")
    cells = list(zip(arguments[1::2], arguments[2::2]))
    for path, kind in cells:
        if kind not in KINDS:
            raise CannotRun(f"{path}: unknown kind '{kind}', expected one of {' '.join(KINDS)}")
    template = read_dump(arguments[0])

    count = 0
    for path, kind in cells:
        failures = check_cell(path, kind, template)
        for failure in failures:
            print(failure)
        count += len(failures)
    print(f"template edges: {len(cells)} cells, {count} failures")
    return 1 if count else 0


# Exit 2 when the check cannot run at all, 1 when a cell fails
if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CannotRun as error:
        print(f"template edges: cannot run: {error}", file=sys.stderr)
        sys.exit(2)
