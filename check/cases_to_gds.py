# Turn a test case of shapes into a GDS

import sys

import klayout.db as db

DBU = 0.001


def units(word, path, number):
    value = float(word) / DBU
    if abs(value - round(value)) > 1e-6:
        raise SystemExit(f"{path} line {number}: {word} um is off the 1 nm grid")
    return round(value)


def main(case_path, gds_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = None
    with open(case_path) as handle:
        lines = handle.read().splitlines()

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "cell" and len(words) == 3:
            cell = layout.create_cell(words[1])
            continue
        if len(words) != 6 or cell is None:
            raise SystemExit(f"{case_path} line {number}: expected 'LAYER DATATYPE x1 y1 x2 y2' after a cell line")
        layer = layout.layer(int(words[0]), int(words[1]))
        x1, y1, x2, y2 = (units(word, case_path, number) for word in words[2:])
        cell.shapes(layer).insert(db.Box(x1, y1, x2, y2))

    layout.write(gds_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: cases_to_gds.py CASE.txt OUT.gds")
    main(sys.argv[1], sys.argv[2])
