import json
import os
import sys

import odb

POWER_NETS = ("VDD", "VDDV", "VSS")
PILLAR_PINS = ("VDD", "VNW")


def fail(message):
    print(f"facts: {message}", file=sys.stderr)
    sys.exit(1)


def rect(box):
    return [box.xMin(), box.yMin(), box.xMax(), box.yMax()]


def point(xy):
    return [xy[0], xy[1]] if isinstance(xy, (list, tuple)) else [xy.x(), xy.y()]


def name_of(item):
    return None if item is None else item.getName()


def read_block(path):
    if not os.path.isfile(path):
        fail(f"no database {path}")
    if os.path.getsize(path) == 0:
        fail(f"database {path} is empty")

    # odb aborts the process on a file that is not a database, which still exits non-zero
    db = odb.read_db(odb.dbDatabase.create(), path)
    if db is None or db.getChip() is None or db.getChip().getBlock() is None:
        fail(f"database {path} holds no block")
    return db.getChip().getBlock()


def masters(block):
    result = {}
    for inst in block.getInsts():
        master = inst.getMaster()
        if master.getName() in result:
            continue
        result[master.getName()] = {
            "type": master.getType(),
            "width": master.getWidth(),
            "height": master.getHeight(),
            "pins": {mterm.getName(): {"direction": mterm.getIoType(), "use": mterm.getSigType()}
                     for mterm in master.getMTerms()},
        }
    return result


def instances(block):
    result = []
    for inst in block.getInsts():
        transform = inst.getTransform()
        result.append({
            "name": inst.getName(),
            "master": inst.getMaster().getName(),
            "origin": point(transform.getOffset()),
            "orient": transform.getOrient(),
            "status": inst.getPlacementStatus(),
            "box": rect(inst.getBBox()),
            "pins": {iterm.getMTerm().getName(): name_of(iterm.getNet()) for iterm in inst.getITerms()},
        })
    return result


def pin_shapes(block):
    result = []
    for inst in block.getInsts():
        for iterm in inst.getITerms():
            if iterm.getMTerm().getName() not in PILLAR_PINS:
                continue
            for layer, box in iterm.getGeometries():
                result.append({"instance": inst.getName(), "pin": iterm.getMTerm().getName(),
                               "layer": layer.getName(), "box": rect(box)})
    return result


def via_boxes(sbox):
    via = sbox.getTechVia() or sbox.getBlockVia()
    x, y = point(sbox.getViaXY())
    if sbox.getBlockVia() is not None and sbox.getBlockVia().isViaRotated():
        fail(f"rotated via {via.getName()} at ({x}, {y}) is not handled")
    boxes = []
    for box in via.getBoxes():
        layer = box.getTechLayer()
        boxes.append({"layer": layer.getName(),
                      "box": [box.xMin() + x, box.yMin() + y, box.xMax() + x, box.yMax() + y]})
    return via, boxes


def special_shapes(net):
    wires = []
    vias = []
    for swire in net.getSWires():
        for sbox in swire.getWires():
            if sbox.isVia():
                via, boxes = via_boxes(sbox)
                vias.append({"name": via.getName(), "shape": sbox.getWireShapeType(),
                             "bottom": via.getBottomLayer().getName(),
                             "top": via.getTopLayer().getName(), "boxes": boxes})
            else:
                wires.append({"layer": sbox.getTechLayer().getName(), "box": rect(sbox),
                              "shape": sbox.getWireShapeType()})
    return {"use": net.getSigType(), "special": bool(net.isSpecial()), "wires": wires, "vias": vias}


def facts(block, path):
    return {
        "database": path,
        "block": block.getName(),
        "dbu": block.getDbUnitsPerMicron(),
        "core": rect(block.getCoreArea()),
        "rows": [{"name": row.getName(), "site": row.getSite().getName(), "orient": row.getOrient(),
                  "origin": point(row.getOrigin()), "box": rect(row.getBBox())}
                 for row in block.getRows()],
        "regions": [{"name": region.getName(), "type": region.getRegionType(),
                     "boxes": [rect(box) for box in region.getBoundaries()]}
                    for region in block.getRegions()],
        "groups": [{"name": group.getName(), "type": group.getType(), "region": name_of(group.getRegion()),
                    "instances": [inst.getName() for inst in group.getInsts()]}
                   for group in block.getGroups()],
        "masters": masters(block),
        "instances": instances(block),
        "ports": [{"name": bterm.getName(), "direction": bterm.getIoType(), "net": name_of(bterm.getNet())}
                  for bterm in block.getBTerms()],
        "nets": {name: special_shapes(block.findNet(name))
                 for name in POWER_NETS if block.findNet(name) is not None},
        "pin_shapes": pin_shapes(block),
    }


def dump(result, source):
    # one record a line, so the file can be read and compared by eye
    lines = [json.dumps({"generated_by": f"block/pgctl/facts.py from {source}"})[:-1] + ","]
    for key, value in result.items():
        if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            body = "[\n  " + ",\n  ".join(json.dumps(item) for item in value) + "\n ]"
        elif isinstance(value, dict) and value:
            body = "{\n  " + ",\n  ".join(f"{json.dumps(name)}: {json.dumps(item)}"
                                          for name, item in value.items()) + "\n }"
        else:
            body = json.dumps(value)
        lines.append(f" {json.dumps(key)}: {body},")
    lines[-1] = lines[-1][:-1] + "\n}"
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        fail("usage: openroad -python -exit facts.py ODB OUT.json")
    database, out = argv[1], argv[2]

    # a stale file from an earlier run must not survive a failed read
    if os.path.exists(out):
        os.remove(out)

    text = dump(facts(read_block(database), database), database)
    partial = out + ".partial"
    with open(partial, "w") as stream:
        stream.write(text)
    os.replace(partial, out)


if __name__ == "__main__":
    main(sys.argv)
