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


def test_bitcell_gds(tmp_path):
    (path,) = build_kit("sky130", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert path.name == "bitcell_8t.gds"
    assert top.name == "bitcell_8t"

    labelled = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in METAL_LABELS:
            labelled |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert set(NETS) <= labelled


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
