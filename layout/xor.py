import sys

import klayout.db as db


def flat(path, name):
    """Shapes and labels of each layer; the regions read from the layout, so it must stay alive."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"xor: no cell {name} in {path}")
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        layers[(info.layer, info.datatype)] = (region, texts)
    return layers, layout


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: xor.py REFERENCE.gds DRAWN.gds CELL")
    reference, reference_layout = flat(sys.argv[1], sys.argv[3])
    drawn, drawn_layout = flat(sys.argv[2], sys.argv[3])
    if reference_layout.dbu != drawn_layout.dbu:
        raise SystemExit(f"xor: database units differ, {reference_layout.dbu} and {drawn_layout.dbu}")
    empty = (db.Region(), [])
    differences = 0
    for layer in sorted(set(reference) | set(drawn)):
        old, new = reference.get(layer, empty), drawn.get(layer, empty)
        shapes = (old[0] ^ new[0]).merged().count()
        texts = len(set(old[1]) ^ set(new[1]))
        if shapes or texts:
            print(f"xor: layer {layer[0]}/{layer[1]}: {shapes} polygons and {texts} labels differ")
        differences += shapes + texts
    compared = len(set(reference) | set(drawn))
    if differences:
        raise SystemExit(f"xor: {sys.argv[3]} differs on {differences} shapes")
    print(f"xor: {sys.argv[3]} identical on all {compared} layers")


if __name__ == "__main__":
    main()
