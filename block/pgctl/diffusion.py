from pathlib import Path

import klayout.db as kdb

from ughvsync.draw import LAYERS

from .checks import DIFFUSION_CLASSES, FILL


class DiffusionError(Exception):
    pass


def polygons(region, convex=False):
    region = region.merged()
    if convex:
        region = region.decompose_convex_to_region()
    return [[[point.x, point.y] for point in polygon.each_point_hull()] for polygon in region.each()]


def cell_diffusion(gds, name, fill=False):
    """Diffusion classes of one cell in its own coordinates; ties come as convex pieces, and a fill may have none."""
    gds = Path(gds)
    if not gds.is_file():
        raise DiffusionError(f"{name}: no GDS {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DiffusionError(f"{name}: cannot read {gds}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise DiffusionError(f"{name}: {gds} holds no cell {name}")

    units = 1/layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise DiffusionError(f"{name}: GDS unit {layout.dbu} um is not a whole fraction of a micron")

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))

    active, nwell, implant = region("Activ"), region("NWell"), region("pSD")
    if active.is_empty() and not fill:
        raise DiffusionError(f"{name}: no Activ {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]} in {gds}")
    inside = active & nwell
    outside = active - nwell
    shapes = {
        "p_diffusion": inside & implant,
        "nwell_tie": inside - implant,
        "n_diffusion": outside - implant,
        "substrate_tie": outside & implant,
    }
    result = {"dbu": round(units)}
    for kind in DIFFUSION_CLASSES:
        result[kind] = polygons(shapes[kind], convex=kind.endswith("_tie"))
    return result


def load(gds_dir, masters):
    """Diffusion of every master from gds_dir/<master>.gds, and one failure line per master that fails."""
    result = {}
    failures = []
    for master in sorted(masters):
        entry = masters[master] if isinstance(masters, dict) else None
        fill = isinstance(entry, dict) and entry.get("type") == FILL
        try:
            result[master] = cell_diffusion(Path(gds_dir) / f"{master}.gds", master, fill)
        except DiffusionError as error:
            failures.append(f"gds: {error}")
    return result, failures
