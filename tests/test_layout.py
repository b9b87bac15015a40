# ----------------------------------------------------------------------------
# test_layout.py   layout generator of the 8T bitcell
# ----------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from temsa.kits import KitError
from temsa.layout import bitcell_8t, build_kit
from temsa.layout.sky130 import LAYERS
from temsa.record import RecordError, record_path

NETS = ("WBL", "WBLB", "RBL", "WWL", "RWL", "VDDC", "VSS", "Q", "QB")
METAL_LABELS = {LAYERS[name] for name in ("met1.label", "met2.label")}


def _labels(layout, top):
    labelled = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in METAL_LABELS:
            labelled |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return labelled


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


def test_bitcell_gds(tmp_path):
    (path,) = build_kit("sky130", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert path.name == "bitcell_8t.gds"
    assert top.name == "bitcell_8t"
    assert set(NETS) <= _labels(layout, top)


def test_read_port_range(tmp_path):
    # M7 from long to short, then the shortest M7 under a wider M8
    ports = [((0.84, 3.0), (0.84, 0.3)), ((0.84, 1.0), (0.84, 0.3)), ((0.84, 0.5), (0.84, 0.3)),
             ((0.84, 0.15), (1.26, 0.15))]
    boxes = []
    for m7, m8 in ports:
        record = bitcell_8t.load(_read_port(tmp_path, m7, m8))
        assert [(record.devices[name].w, record.devices[name].l) for name in ("M7", "M8")] == [m7, m8]
        path = bitcell_8t.build(tmp_path / f"gds_{m7[1]}_{m8[0]}", record=record)
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        assert set(NETS) <= _labels(layout, top)

        # no track widens the cell past its diffusion
        diffusion = top.bbox_per_layer(layout.layer(*LAYERS["diff"]))
        assert top.bbox().width() == diffusion.width() + 2 * bitcell_8t.EDGE_DIFF
        boxes.append(top.bbox())

    # a shorter M7 gives a narrower cell of the same height
    long, medium, short = boxes[:3]
    assert long.height() == medium.height() == short.height()
    assert long.width() > medium.width() > short.width()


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
    assert not (tmp_path / "gds").exists()
