# ----------------------------------------------------------------------------
# gds_probe.py   labels and nets of a built GDS, for the layout tests
# ----------------------------------------------------------------------------
import klayout.db as db


def read(path):
    """(layout, top cell) of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def label(layout, top, layer, text):
    """The one label text on the GDS layer (layer, datatype), as a point in um."""
    index = layout.layer(*layer)
    points = [shape.dtext.position() for shape in top.shapes(index).each()
              if shape.is_text() and shape.text_string == text]
    assert len(points) == 1, f"{text} has {len(points)} labels on {layer}"
    return points[0]


def connectivity(layout, top, layers, wiring, texts=None):
    """Extracted LayoutToNetlist and its regions by layer name.

    wiring lists the layer names from the lowest conductor up, conductors and
    cuts alternating, and texts maps a conductor to its label layer's name.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*layers[name]), name) for name in wiring}
    for name in wiring:
        l2n.connect(regions[name])
    for low, cut, high in zip(wiring[::2], wiring[1::2], wiring[2::2]):
        l2n.connect(regions[low], regions[cut])
        l2n.connect(regions[cut], regions[high])
    for conductor, text in (texts or {}).items():
        l2n.connect(regions[conductor], l2n.make_text_layer(layout.layer(*layers[text]), text))
    l2n.extract_netlist()
    return l2n, regions


def nets(layout, top, layers, wiring, texts):
    """net(layer name, point in um): the net name there, or None."""
    l2n, regions = connectivity(layout, top, layers, wiring, texts)

    def net(name, point):
        found = l2n.probe_net(regions[name], point)
        return found.expanded_name() if found else None
    return net
