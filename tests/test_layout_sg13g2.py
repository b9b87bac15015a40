# ----------------------------------------------------------------------------
# test_layout_sg13g2.py   SG13G2 bitcell, replica and stack layouts
# ----------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

import gds_probe

from temsa.kits import KitError
from temsa.layout import bitcell_sg13g2, build_kit
from temsa.layout.sg13g2 import LAYERS
from temsa.record import RecordError, record_path

PORTS = ("WBL", "WBLB", "RBL", "WWL", "RWL", "VDDC", "VSS")
NETS = PORTS + ("Q", "QB")
STACK_PORTS = ("WBL", "WBLB", "RBL", "VDDC", "VSS") + tuple(f"{name}{row}" for name in ("WWL", "RWL") for row in range(4))
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
WIRING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def _labels(layout, top):
    """{text: metal} of the top cell's labels that lie on drawn metal."""
    found = {}
    for metal in METALS:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}.text"])).each():
            point = shape.text.position()
            if drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                found[shape.text_string] = metal
    return found


def _label(layout, top, metal, text):
    return gds_probe.label(layout, top, LAYERS[f"{metal}.text"], text)


def _nets(layout, top):
    """Connectivity from Metal1 to Metal4, named by the top cell's labels."""
    return gds_probe.nets(layout, top, LAYERS, WIRING, {metal: f"{metal}.text" for metal in METALS})


def _record(folder, changes, name="changed.toml"):
    """The kit's record with devices changed, as {name: (w, l)} in um."""
    text = record_path("sg13g2").read_text()
    for device, (w, l) in changes.items():
        table = re.compile(rf"(\[device\.{device}\][^\[]*?\bw\s*=\s*)[0-9.]+(\s+l\s*=\s*)[0-9.]+")
        text, count = table.subn(rf"\g<1>{w}\g<2>{l}", text)
        assert count == 1
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    paths = build_kit("sg13g2", tmp_path_factory.mktemp("gds"))
    return {path.stem: gds_probe.read(path) for path in paths}


def test_kit_writes_every_cell(kit_cells):
    assert sorted(kit_cells) == ["bitcell_8t", "bitcell_stack", "replica_8t"]
    for name, (layout, top) in kit_cells.items():
        assert top.name == name


def test_bitcell_labels_on_metal(kit_cells):
    labels = _labels(*kit_cells["bitcell_8t"])
    assert set(NETS) <= set(labels)
    assert labels["Q"] == labels["QB"] == "Metal1"
    assert labels["RBL"] == "Metal4"


def test_replica_labels_on_metal(kit_cells):
    # QB is VSS in the replica, so it carries no label of its own
    labels = _labels(*kit_cells["replica_8t"])
    assert set(PORTS) | {"Q"} <= set(labels)
    assert "QB" not in labels
    assert labels["Q"] == "Metal1"


def test_replica_outline(kit_cells):
    assert kit_cells["replica_8t"][1].bbox() == kit_cells["bitcell_8t"][1].bbox()


def test_stack_is_four_pitches(kit_cells):
    cell = kit_cells["bitcell_8t"][1].bbox()
    layout, top = kit_cells["bitcell_stack"]
    assert top.bbox() == db.Box(0, 0, cell.width(), 4 * cell.height())
    assert set(STACK_PORTS) <= set(_labels(layout, top))


def test_stack_read_bitline_shield(kit_cells):
    # one RBL on Metal4 through the four rows, over VSS Metal3 at every RWL
    layout, top = kit_cells["bitcell_stack"]
    rbl = _label(layout, top, "Metal4", "RBL")
    net = _nets(layout, top)
    for row in range(4):
        rwl = _label(layout, top, "Metal2", f"RWL{row}")
        crossing = db.DPoint(rbl.x, rwl.y)
        assert net("Metal4", crossing) == "RBL"
        assert net("Metal3", crossing) == "VSS"
        assert net("Metal2", crossing) == f"RWL{row}"


@pytest.mark.parametrize("changes", [
    {"M7": (0.60, 3.00)},
    {"M7": (0.15, 0.13), "M8": (0.45, 0.13)},
    {"M7": (1.20, 0.50), "M8": (0.60, 0.13)},
    {"M1": (0.90, 0.13), "M3": (0.90, 0.13), "M2": (0.15, 0.13), "M4": (0.15, 0.13)},
    {"M5": (0.15, 0.13), "M6": (0.15, 0.13)},
])
def test_sizes_within_range(tmp_path, changes):
    record = bitcell_sg13g2.load(_record(tmp_path, changes))
    cells = {replica: bitcell_sg13g2.draw(record, replica=replica) for replica in (False, True)}
    assert cells[False].pitch == cells[True].pitch
    assert cells[False].cell.bbox() == db.Box(0, 0, *cells[False].pitch)
    for canvas in cells.values():
        path = tmp_path / f"{canvas.cell.name}.gds"
        canvas.write(path)
        assert {"Q", *PORTS} <= set(_labels(*gds_probe.read(path)))


def test_longer_m7_raises_the_cell(tmp_path):
    heights = []
    for length in (1.0, 3.0):
        record = bitcell_sg13g2.load(_record(tmp_path, {"M7": (0.60, length)}, f"m7_{length}.toml"))
        heights.append(bitcell_sg13g2.draw(record).pitch[1])
    assert heights[1] - heights[0] == 2000


def test_unequal_pair_fails(tmp_path):
    record = bitcell_sg13g2.load(_record(tmp_path, {"M1": (0.90, 0.13)}))
    with pytest.raises(ValueError, match="M1 and M3"):
        bitcell_sg13g2.draw(record)


def test_narrow_finger_grid(tmp_path):
    # the PCells draw no contacts on a finger under 0.3 um off the 10 nm grid
    on_grid = bitcell_sg13g2.load(_record(tmp_path, {"M5": (0.16, 0.13), "M6": (0.16, 0.13)}, "on.toml"))
    assert bitcell_sg13g2.draw(on_grid).pitch
    off_grid = bitcell_sg13g2.load(_record(tmp_path, {"M5": (0.155, 0.13), "M6": (0.155, 0.13)}, "off.toml"))
    with pytest.raises(ValueError, match="10 nm grid"):
        bitcell_sg13g2.draw(off_grid)


def test_unknown_kit(tmp_path):
    with pytest.raises(KitError):
        build_kit("nokit", tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


def test_other_kit_record(tmp_path):
    with pytest.raises(RecordError):
        build_kit("sg13g2", tmp_path / "gds", record=record_path("sky130"))
    assert not (tmp_path / "gds").exists()


def test_garbled_record(tmp_path):
    text = re.sub(r"^w\s*=.*$", "w    = wide", record_path("sg13g2").read_text(), count=1, flags=re.M)
    garbled = tmp_path / "sg13g2.toml"
    garbled.write_text(text)
    with pytest.raises(RecordError):
        build_kit("sg13g2", tmp_path / "gds", record=garbled)
    assert not (tmp_path / "gds").exists()
