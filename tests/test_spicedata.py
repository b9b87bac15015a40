# ----------------------------------------------------------------------------
# test_spicedata.py   wrdata reader on real and garbled files
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from temsa.spicedata import SpiceDataError, read_wrdata

REAL = Path(__file__).parent / "cases" / "wrdata_dc.txt"


def test_real_file():
    data = read_wrdata(REAL)
    assert list(data) == ["v-sweep", "v(qb)", "i(vdd)"]
    assert all(column.size == 37 for column in data.values())
    assert data["v-sweep"][0] == 0.0
    assert data["v-sweep"][-1] == pytest.approx(1.8)
    assert data["v(qb)"][0] > 1.7
    assert data["v(qb)"][-1] < 0.1


def test_selected_names():
    data = read_wrdata(REAL, ["V(QB)"])
    assert list(data) == ["V(QB)"]
    assert data["V(QB)"].size == 37


# ---- Garbled copies --------------------------------------------------------

def garbled(tmp_path, edit):
    lines = REAL.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_token(lines):
    fields = lines[5].split()
    fields[1] = "1.2.3"
    lines[5] = " ".join(fields)
    return lines


def drop_field(lines):
    lines[7] = " ".join(lines[7].split()[:-1])
    return lines


def with_nan(lines):
    fields = lines[4].split()
    fields[2] = "nan"
    lines[4] = " ".join(fields)
    return lines


def repeated_scale(lines):
    # wrdata without wr_singlescale repeats the scale before every vector
    rows = [line.split() for line in lines]
    return [" ".join(row[:2] + row[:1] + row[2:3]) for row in rows]


@pytest.mark.parametrize("edit, line", [
    (replace_token, 6),
    (drop_field, 8),
    (with_nan, 5),
    (lambda lines: lines[:3], 3),
    (lambda lines: [""] + lines[1:], 1),
    (repeated_scale, 1),
    (lambda lines: lines[:10] + [""] + lines[10:], 11),
    (lambda lines: lines + lines[1:4], 39),
], ids=["token", "short-row", "nan", "few-rows", "no-names", "repeated-scale",
        "blank-line", "nested-sweep"])
def test_garbled_file_raises(tmp_path, edit, line):
    path = garbled(tmp_path, edit)
    with pytest.raises(SpiceDataError, match=rf"garbled\.txt:{line}:"):
        read_wrdata(path)


def test_missing_name_raises():
    with pytest.raises(SpiceDataError, match="v\\(nowhere\\)"):
        read_wrdata(REAL, ["v-sweep", "v(nowhere)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SpiceDataError, match="empty"):
        read_wrdata(path)
