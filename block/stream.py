# Stream the routed block's GDS from its DEF with our drawn cells in place of the LEF abstracts:
# klayout -zz -r block/stream.py -rd def=DEF -rd top=TOP -rd lefs="LEF ..." -rd cells="GDS ..." -rd map=MAP -rd out=GDS

import os
import sys

import pya


def fail(message):
    print(f"stream: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = globals().get(name, "")
    if not value:
        fail(f"-rd {name}=... is not given")
    return value


def require(what, path):
    if not os.path.isfile(path):
        fail(f"{what} {path}: no such file")
    return path


def read_drawn(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    name = os.path.splitext(os.path.basename(path))[0]
    if len(tops) != 1 or tops[0].name != name:
        fail(f"{path} must hold exactly one top cell, {name}")
    return layout, tops[0]


# Shapes and instances by layer number and datatype. LayoutDiff would also count a layer
# that only the other cells of the block use as a difference.
def contents(layout, cell):
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = sorted(str(shape) for shape in cell.shapes(index).each())
        if found:
            shapes[(info.layer, info.datatype)] = found
    instances = sorted(f"{layout.cell(instance.cell_index).name} {instance.trans}" for instance in cell.each_inst())
    return shapes, instances


def main():
    def_path = require("DEF", setting("def"))
    top_name = setting("top")
    # KLayout takes LEF paths relative to the DEF's folder
    lef_paths = [os.path.abspath(require("LEF", path)) for path in setting("lefs").split()]
    gds_paths = [require("cell GDS", path) for path in setting("cells").split()]
    map_path = require("layer map", setting("map"))
    out_path = setting("out")

    # DEF wires and vias through the kit's LEF/DEF layer map
    options = pya.LoadLayoutOptions()
    options.lefdef_config.map_file = map_path
    options.lefdef_config.lef_files = lef_paths
    options.lefdef_config.read_lef_with_def = False
    options.lefdef_config.dbu = 0.001
    options.create_other_layers = False
    layout = pya.Layout()
    layout.read(def_path, options)
    top = layout.cell(top_name)
    if top is None:
        fail(f"{def_path} holds no design {top_name}")

    # Drawn cells in place of the abstracts
    drawn = {}
    for path in gds_paths:
        drawn_layout, drawn_cell = read_drawn(path)
        drawn[drawn_cell.name] = (drawn_layout, drawn_cell)
    used = sorted({layout.cell(index).name for index in top.each_child_cell()})
    for name in used:
        if name in drawn:
            cell = layout.cell(name)
            cell.clear()
            cell.copy_tree(drawn[name][1])
        elif not name.startswith("VIA_"):
            fail(f"master {name} is placed in {top_name} but no GDS of it is given")

    # The top tree alone, so abstracts of unused masters are left out
    result = pya.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    save = pya.SaveLayoutOptions()
    save.format = "GDS2"
    # no timestamps, so a rebuild gives the same bytes
    save.gds2_write_timestamps = False
    result.write(out_path, save)

    # Read back, so the check sees the file and not the names of the DEF's layers
    written = pya.Layout()
    written.read(out_path)
    problems = []
    tops = [cell.name for cell in written.top_cells()]
    if tops != [top_name]:
        problems.append(f"top cells {' '.join(tops)}, not {top_name} alone")
    masters = [name for name in used if name in drawn]
    for name in masters:
        drawn_layout, drawn_cell = drawn[name]
        if contents(written, written.cell(name)) != contents(drawn_layout, drawn_cell):
            problems.append(f"{name} differs from its drawn GDS")
    if problems:
        os.remove(out_path)
        fail(f"{out_path}: {'; '.join(problems)}")
    print(f"stream: {out_path} holds {top_name} with the drawn {', '.join(masters)}")


main()
