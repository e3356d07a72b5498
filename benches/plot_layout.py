import glob
import os
import sys

try:
    import pya
    db = lay = pya
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

# Errors are raised, because klayout -zz ends with status 0 after sys.exit.
LONG_SIDE = 800              # px
MARGIN = 0.06                # of the cell's long side, around the cell


def arguments():
    """GDS and PNG paths, from klayout's -rd gds=... png=... or from the command line."""
    values = globals()
    if "gds" in values and "png" in values:
        return values["gds"], values["png"]
    if len(sys.argv) != 3:
        raise RuntimeError("usage: plot_layout.py LAYOUT.gds IMAGE.png, or klayout -zz -rd gds=... -rd png=...")
    return sys.argv[1], sys.argv[2]


def layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    found = sorted(glob.glob(os.path.join(root, "sky130A", "libs.tech", "klayout", "**", "*.lyp"), recursive=True))
    return found[0] if root and found else None


def scale_length(width):
    """A round length (um) near a fifth of WIDTH."""
    target = width / 5
    step = 10 ** int(f"{target:e}".split("e")[1])
    for factor in (5, 2, 1):
        if factor * step <= target:
            return factor * step
    return step


def main():
    source, image = arguments()
    if not os.path.isfile(source):
        raise RuntimeError(f"no layout at {source}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties, True)
    else:
        view.add_missing_layers()
    view.max_hier()

    # TOP CELL
    # The one named after the file, where the GDS holds several top cells.
    cellview = view.cellview(index)
    named = cellview.layout().cell(os.path.splitext(os.path.basename(source))[0])
    if named is not None:
        cellview.cell = named
    cell = cellview.cell
    if cell is None:
        raise RuntimeError(f"no top cell in {source}")
    box = cell.dbbox()
    if box.empty():
        raise RuntimeError(f"cell {cell.name} in {source} is empty")
    width, height = box.width(), box.height()

    # CELL SIZE AND SCALE BAR
    # Rulers are the cheapest text the view draws: one across the top carries
    # the cell's name and size, one under the cell is the scale bar.
    margin = MARGIN * max(width, height)
    title = lay.Annotation()
    title.p1 = db.DPoint(box.left, box.top + margin / 2)
    title.p2 = db.DPoint(box.right, box.top + margin / 2)
    title.fmt = f"{cell.name}  {width:.2f} x {height:.2f} um"
    title.style = lay.Annotation.StyleArrowBoth
    view.insert_annotation(title)
    length = scale_length(width)
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, box.bottom - 1.5 * margin)
    bar.p2 = db.DPoint(box.left + length, box.bottom - 1.5 * margin)
    bar.fmt = f"{length:g} um"
    bar.style = lay.Annotation.StyleRuler
    view.insert_annotation(bar)

    # IMAGE
    framed = db.DBox(box.left - margin, box.bottom - 2 * margin, box.right + margin, box.top + 2 * margin)
    view.zoom_box(framed)
    if framed.width() >= framed.height():
        size = (LONG_SIDE, max(1, round(LONG_SIDE * framed.height() / framed.width())))
    else:
        size = (max(1, round(LONG_SIDE * framed.width() / framed.height())), LONG_SIDE)
    os.makedirs(os.path.dirname(os.path.abspath(image)), exist_ok=True)
    view.save_image_with_options(image, size[0], size[1], 0, 0, 0, framed, False)
    print(f"{image}: {cell.name}, {width:.2f} x {height:.2f} um, {size[0]} x {size[1]} px")


main()
