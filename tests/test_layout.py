# ----------------------------------------------------------------------------
# test_layout.py   layout generators of the 8T bitcell, replica and stack
# ----------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

import gds_probe

from temsa.kits import KitError
from temsa.layout import bitcell_8t, build_kit
from temsa.layout.sky130 import ENDCAP, LAYERS
from temsa.record import RecordError, record_path

PORTS = ("WBL", "WBLB", "RBL", "WWL", "RWL", "VDDC", "VSS")
NETS = PORTS + ("Q", "QB")
STACK_PORTS = ("WBL", "WBLB", "RBL", "VDDC", "VSS") + tuple(f"{name}{row}" for name in ("WWL", "RWL") for row in range(4))
METAL_LABELS = {LAYERS[name] for name in ("met1.label", "met2.label", "met3.label")}
WIRING = ("li", "mcon", "met1", "via", "met2", "via2", "met3")


def _labels(layout, top):
    labelled = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in METAL_LABELS:
            labelled |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return labelled


def _label(layout, top, metal, text):
    """The one label of a net on a metal, as a point in um."""
    return gds_probe.label(layout, top, LAYERS[f"{metal}.label"], text)


def _nets(layout, top):
    """Connectivity of the wiring from li to met3, named by the metal labels."""
    return gds_probe.nets(layout, top, LAYERS, WIRING,
                          {metal: f"{metal}.label" for metal in ("met1", "met2", "met3")})


def _met3_edge_to_edge(layout, top, x):
    """Whether met3 covers the vertical line at x (um) from the bottom edge to the top."""
    centre = round(x * 1000)
    line = db.Region(db.Box(centre - 1, 0, centre + 1, top.bbox().top))
    return (line - db.Region(top.shapes(layout.layer(*LAYERS["met3"])))).is_empty()


def _read_port(folder, m7, m8):
    """The kit's record with only M7 and M8 changed, as (w, l) in um."""
    text = record_path("sky130").read_text()
    for name, (w, l) in (("M7", m7), ("M8", m8)):
        table = re.compile(rf"(\[device\.{name}\][^\[]*?\bw\s*=\s*)[0-9.]+(\s+l\s*=\s*)[0-9.]+")
        text, count = table.subn(rf"\g<1>{w}\g<2>{l}", text)
        assert count == 1
    path = folder / f"m7_{m7[0]}_{m7[1]}_m8_{m8[0]}_{m8[1]}.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    paths = build_kit("sky130", tmp_path_factory.mktemp("gds"))
    return {path.stem: gds_probe.read(path) for path in paths}


def test_kit_writes_every_cell(kit_cells):
    assert sorted(kit_cells) == ["bitcell_8t", "bitcell_stack", "replica_8t", "strongarm"]
    for name, (layout, top) in kit_cells.items():
        assert top.name == name


def test_bitcell_labels(kit_cells):
    layout, top = kit_cells["bitcell_8t"]
    assert set(NETS) <= _labels(layout, top)


def test_replica_labels(kit_cells):
    # QB is VSS in the replica, so it carries no label of its own
    layout, top = kit_cells["replica_8t"]
    labels = _labels(layout, top)
    assert set(PORTS) | {"Q"} <= labels
    assert "QB" not in labels


def test_replica_outline(kit_cells):
    assert kit_cells["replica_8t"][1].bbox() == kit_cells["bitcell_8t"][1].bbox()


def test_stack_is_four_pitches(kit_cells):
    cell = kit_cells["bitcell_8t"][1].bbox()
    layout, top = kit_cells["bitcell_stack"]
    assert top.bbox() == db.Box(0, 0, cell.width(), 4 * cell.height())
    assert set(STACK_PORTS) <= _labels(layout, top)


@pytest.mark.parametrize("name", ["bitcell_8t", "replica_8t"])
def test_read_bitline_shield(kit_cells, name):
    # RBL on met3 from edge to edge; under it, where it passes the RWL rail,
    # met2 tied to VSS
    layout, top = kit_cells[name]
    rbl = _label(layout, top, "met3", "RBL")
    rwl = _label(layout, top, "met1", "RWL")
    net = _nets(layout, top)
    crossing = db.DPoint(rbl.x, rwl.y)
    assert net("met3", crossing) == "RBL"
    assert net("met2", crossing) == "VSS"
    assert net("met1", crossing) == "RWL"
    assert _met3_edge_to_edge(layout, top, rbl.x)


def test_stack_read_bitline(kit_cells):
    # one RBL on met3 through the four rows, shielded at every RWL rail
    layout, top = kit_cells["bitcell_stack"]
    rbl = _label(layout, top, "met3", "RBL")
    net = _nets(layout, top)
    for row in range(4):
        rwl = _label(layout, top, "met1", f"RWL{row}")
        crossing = db.DPoint(rbl.x, rwl.y)
        assert net("met3", crossing) == "RBL"
        assert net("met2", crossing) == "VSS"
    assert _met3_edge_to_edge(layout, top, rbl.x)


def test_read_port_range(tmp_path):
    # M7 from long to short, then the shortest M7 under a wider M8
    ports = [((0.84, 3.0), (0.84, 0.3)), ((0.84, 1.0), (0.84, 0.3)), ((0.84, 0.5), (0.84, 0.3)),
             ((0.84, 0.15), (1.26, 0.15))]
    boxes = []
    for m7, m8 in ports:
        record = bitcell_8t.load(_read_port(tmp_path, m7, m8))
        assert [(record.devices[name].w, record.devices[name].l) for name in ("M7", "M8")] == [m7, m8]
        path = bitcell_8t.build(tmp_path / f"gds_{m7[1]}_{m8[0]}", record=record)
        layout, top = gds_probe.read(path)
        assert set(NETS) <= _labels(layout, top)

        # no track widens the cell past its diffusion and the read gates' ends
        diffusion = top.bbox_per_layer(layout.layer(*LAYERS["diff"]))
        margins = bitcell_8t.EDGE_DIFF + ENDCAP + bitcell_8t.EDGE_POLY
        assert top.bbox().width() == diffusion.width() + margins
        boxes.append(top.bbox())

    # M7 runs up the read column: a shorter M7 gives a lower cell of the same
    # width until the storage core sets the height
    long, medium, short, wide = boxes
    assert long.width() == medium.width() == short.width()
    assert long.height() > medium.height() == short.height()
    assert wide.width() > short.width() and wide.height() == short.height()


def test_unknown_kit(tmp_path):
    with pytest.raises(KitError):
        build_kit("nokit", tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


def test_garbled_record(tmp_path):
    text = re.sub(r"^w\s*=.*$", "w    = wide", record_path("sky130").read_text(), count=1, flags=re.M)
    garbled = tmp_path / "sky130.toml"
    garbled.write_text(text)
    with pytest.raises(RecordError):
        bitcell_8t.build(tmp_path / "gds", record=garbled)
    with pytest.raises(RecordError):
        build_kit("sky130", tmp_path / "gds", record=garbled)
    assert not (tmp_path / "gds").exists()
