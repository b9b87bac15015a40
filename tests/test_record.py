# ----------------------------------------------------------------------------
# test_record.py   sizing record reader and cell netlists
# ----------------------------------------------------------------------------
import re

import pytest

import temsa.netlist
from temsa.kits import KitError, get_kit
from temsa.netlist import render, write_cells
from temsa.record import RecordError, load, load_kit, record_path

PORTS = ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDDC", "VSS"]


def edited(tmp_path, old, new):
    text = record_path("sky130").read_text()
    assert old in text, f"record no longer contains {old!r}"
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ---- Garbled records -------------------------------------------------------

GARBLES = {
    "bad-toml":       ('kit            = "sky130"', 'kit = "sky130'),
    "missing-device": ('[device.M8]\ntype = "nfet"\n', '[spare.M8]\ntype = "nfet"\n'),
    "wrong-type":     ('[device.M2]\ntype = "pfet"', '[device.M2]\ntype = "nfet"'),
    "narrow":         ('[device.M5]\ntype = "nfet"\nw    = 0.42',
                       '[device.M5]\ntype = "nfet"\nw    = 0.30'),
    "text-width":     ('[device.M6]\ntype = "nfet"\nw    = 0.42',
                       '[device.M6]\ntype = "nfet"\nw    = "0.42"'),
    "wrong-vdd":      ("vdd            = 1.80", "vdd            = 1.62"),
    "wide-swing":     ("detector_swing = 0.", "detector_swing = 0.5 # "),
    "text-swing":     ("detector_swing = 0.25", 'detector_swing = "0.25"'),
}


def test_real_record_loads():
    record = load_kit("sky130")
    assert record.vdd == get_kit("sky130").vdd
    assert set(record.devices) == {f"M{index}" for index in range(1, 11)}
    assert 0.25 <= record.detector_swing <= 0.40


@pytest.mark.parametrize("old, new", GARBLES.values(), ids=GARBLES.keys())
def test_garbled_record_raises(tmp_path, old, new):
    with pytest.raises(RecordError):
        load(edited(tmp_path, old, new))


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(KitError):
        get_kit("nokit")
    with pytest.raises(KitError):
        load_kit("nokit")
    with pytest.raises(KitError):
        load(edited(tmp_path, 'kit            = "sky130"', 'kit            = "nokit"'))


# ---- Netlist writer --------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    GARBLES["narrow"],
    ('kit            = "sky130"', 'kit            = "nokit"'),
], ids=["narrow", "nokit"])
def test_garbled_record_writes_nothing(tmp_path, monkeypatch, old, new):
    path = edited(tmp_path, old, new)
    monkeypatch.setattr(temsa.netlist, "load_kit", lambda kit_name: load(path))
    folder = tmp_path / "out"
    with pytest.raises(ValueError):
        write_cells("sky130", folder)
    assert not folder.exists() or not any(folder.iterdir())


def test_good_record_writes_cell(tmp_path):
    folder = tmp_path / "out"
    written = write_cells("sky130", folder)
    assert [path.name for path in written] == ["bitcell_6t.spice", "bitcell_8t.spice",
                                               "bitcell_10t.spice", "replica_8t.spice", "bitcell_stack.spice",
                                               "strongarm.spice"]
    assert (folder / "bitcell_8t.spice").is_file()


def test_bitcell_netlist():
    record = load_kit("sky130")
    text = render(record, "bitcell_8t")

    header = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [[".subckt", "bitcell_8t"] + PORTS]

    devices = {}
    for line in text.splitlines():
        match = re.match(r"(XM\d+)\s.*\s(\S+)\s+W=(\S+)\s+L=(\S+)\s*$", line)
        if match:
            devices[match.group(1)] = match.groups()[1:]
    assert sorted(devices) == [f"XM{index}" for index in range(1, 9)]
    for name, (model, width, length) in devices.items():
        device = record.devices[name[1:]]
        assert model == record.model(device.name)
        assert float(width) == pytest.approx(device.w, rel=1e-9)
        assert float(length) == pytest.approx(device.l, rel=1e-9)


def test_ten_transistor_cell_needs_its_buffer(tmp_path):
    text = record_path("sky130").read_text()
    cut = text.index("[device.M9]")
    path = tmp_path / "sky130.toml"
    path.write_text(text[:cut])
    record = load(path)
    assert "M9" not in record.devices
    render(record, "bitcell_8t")
    with pytest.raises(RecordError, match="M9"):
        render(record, "bitcell_10t")
