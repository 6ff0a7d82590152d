import json
import os
import sys

import odb

SUPPLY = ("POWER", "GROUND")


def fail(message):
    print(f"wires: {message}", file=sys.stderr)
    sys.exit(1)


def read_block(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail(f"no database {path}")
    db = odb.read_db(odb.dbDatabase.create(), path)
    if db is None or db.getChip() is None or db.getChip().getBlock() is None:
        fail(f"database {path} holds no block")
    return db.getChip().getBlock()


def segments(net):
    """Centre lines of the net's routed wire, one [layer, x0, y0, x1, y1] a segment; vias give none."""
    result = []
    paths = odb.dbWirePathItr()
    paths.begin(net.getWire())
    path = odb.dbWirePath()
    while paths.getNextPath(path):
        here = (path.point.x(), path.point.y())
        shape = odb.dbWirePathShape()
        while paths.getNextShape(shape):
            there = (shape.point.x(), shape.point.y())
            if not shape.shape.isVia():
                result.append([shape.layer.getName(), *here, *there])
            here = there
    return result


def main(argv):
    if len(argv) != 3:
        fail("usage: openroad -python -exit wires.py ODB OUT.json")
    database, out = argv[1], argv[2]
    if os.path.exists(out):
        os.remove(out)

    block = read_block(database)
    core = block.getCoreArea()
    die = block.getDieArea()
    nets = {}
    for net in block.getNets():
        if net.getSigType() in SUPPLY or net.getWire() is None:
            continue
        nets[net.getName()] = segments(net)
    if not nets:
        fail(f"{database} has no routed signal net")

    record = {"generated_by": f"block/pgctl/wires.py from {database}", "dbu": block.getDbUnitsPerMicron(),
              "core": [core.xMin(), core.yMin(), core.xMax(), core.yMax()],
              "die": [die.xMin(), die.yMin(), die.xMax(), die.yMax()], "nets": nets}
    partial = out + ".partial"
    with open(partial, "w") as stream:
        json.dump(record, stream, indent=0)
    os.replace(partial, out)


if __name__ == "__main__":
    main(sys.argv)
