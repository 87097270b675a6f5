"""Usage: python rules_gds.py CASE.txt OUT.gds (a layer is a name below or LAYER/DATATYPE)."""
import struct
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsdblock": (7, 21), "nwell": (31, 0),
    "pwellblock": (46, 21), "ind": (27, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal2": (134, 0),
}
RECORDS = {"BOUNDARY": 0x08, "PATH": 0x09, "SREF": 0x0A, "AREF": 0x0B, "STRNAME": 0x06, "SNAME": 0x12}


def records(data):
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        yield position, length, kind
        if length < 4 or kind == 0x04:
            return
        position += length


def corrupt(data, words):
    data = bytearray(data)
    if words[0] == "cut":
        return data[:len(data) - int(words[1])]
    if words[0] == "type":
        target = RECORDS[words[1]]
        for position, _, kind in records(data):
            if kind == target:
                data[position + 2] = int(words[2], 0)
                return data
        raise SystemExit(f"no {words[1]} record to change")
    if words[0] == "sname":
        # in structure words[1], point the reference to words[2] at words[3]
        structure, old, new = words[1:4]
        inside = False
        for position, length, kind in records(data):
            body = bytes(data[position + 4:position + length]).rstrip(b"\0").decode("latin-1")
            if kind == RECORDS["STRNAME"]:
                inside = body == structure
            elif kind == RECORDS["SNAME"] and inside and body == old:
                assert len(new) == len(old)
                data[position + 4:position + 4 + len(new)] = new.encode()
                return data
        raise SystemExit(f"no reference to {old} in {structure}")
    raise SystemExit(f"unknown corruption {words}")


def main(case, out):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    corruptions = []
    pending = []

    def um(value):
        return int(round(float(value) / layout.dbu))

    def cell_named(name):
        found = layout.cell(name)
        return found if found is not None else layout.create_cell(name)

    for number, line in enumerate(open(case), 1):
        words = line.split("#")[0].split()
        if not words or words[0] in ("expect", "args", "nofile", "itself"):
            continue
        kind = words[0]
        if kind == "cell":
            cell = cell_named(words[1])
        elif kind == "corrupt":
            corruptions.append(words[1:])
        elif kind in ("box", "polygon", "path"):
            if words[1] in LAYERS:
                layer = layout.layer(*LAYERS[words[1]])
            else:
                layer = layout.layer(*map(int, words[1].split("/")))
            values = [um(v) for v in words[2:]]
            if kind == "box":
                cell.shapes(layer).insert(db.Box(*values))
            elif kind == "polygon":
                points = [db.Point(values[i], values[i + 1]) for i in range(0, len(values), 2)]
                cell.shapes(layer).insert(db.Polygon(points))
            else:
                width, begin, end = values[:3]
                points = [db.Point(values[i], values[i + 1]) for i in range(3, len(values), 2)]
                cell.shapes(layer).insert(db.Path(points, width, begin, end))
        elif kind in ("sref", "aref"):
            pending.append((cell, words, number))
        else:
            raise SystemExit(f"{case}:{number}: unknown line {line.strip()}")

    # references last, so that a cell may be placed before it is drawn
    for parent, words, number in pending:
        child = cell_named(words[1])
        x, y = um(words[2]), um(words[3])
        transform = db.Trans(int(words[4]) // 90, words[5] == "1", db.Vector(x, y))
        if words[0] == "sref":
            parent.insert(db.CellInstArray(child.cell_index(), transform))
        else:
            columns, rows = int(words[6]), int(words[7])
            column_step = db.Vector(um(words[8]), um(words[9]))
            row_step = db.Vector(um(words[10]), um(words[11]))
            parent.insert(db.CellInstArray(child.cell_index(), transform, column_step, row_step, columns, rows))

    layout.write(out)
    if corruptions:
        data = open(out, "rb").read()
        for words in corruptions:
            data = corrupt(data, words)
        open(out, "wb").write(data)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
