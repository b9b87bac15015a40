# ----------------------------------------------------------------------------
# record.py   sizing record reader
# ----------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from temsa.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent

# Device types, names as in Fig. 3 of the reference paper. M9 and M10 belong
# to the 10T read buffer only.
DEVICE_TYPES = {
    "M1": "nfet", "M2": "pfet", "M3": "nfet", "M4": "pfet",
    "M5": "nfet", "M6": "nfet", "M7": "nfet", "M8": "nfet",
    "M9": "nfet", "M10": "pfet",
}
OPTIONAL = ("M9", "M10")
SWING_RANGE = (0.25, 0.40)      # detector swing, share of vdd


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float


@dataclass(frozen=True)
class SizingRecord:
    kit: object
    vdd: float
    vdd_cim_ratio: float
    origin: str
    devices: dict
    path: Path
    detector_swing: object = None   # share of vdd, None before the read port is sized

    @property
    def vdd_cim(self):
        return self.vdd * self.vdd_cim_ratio

    def model(self, device):
        return self.kit.nfet if self.devices[device].type == "nfet" else self.kit.pfet


def record_path(kit_name):
    get_kit(kit_name)
    return ROOT / "sizing" / f"{kit_name}.toml"


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: '{key}' must be a number, got {value!r}")
    return float(value)


def read_toml(path, what):
    """The tables of a record file and its kit."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: {what} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not valid TOML ({error})") from None
    return data, get_kit(data.get("kit"))


def read_devices(path, data, kit, types, optional=()):
    """{name: Device} of the [device.*] tables, each of its type and at
    least the kit's minimum size."""
    table = data.get("device")
    if not isinstance(table, dict):
        raise RecordError(f"{path}: no [device.*] tables")
    extra = sorted(set(table) - set(types))
    if extra:
        raise RecordError(f"{path}: unknown devices {', '.join(extra)}")
    devices = {}
    for name, kind in types.items():
        entry = table.get(name)
        where = f"{path} [device.{name}]"
        if entry is None and name in optional:
            continue
        if not isinstance(entry, dict):
            raise RecordError(f"{where}: missing")
        if entry.get("type") != kind:
            raise RecordError(f"{where}: type must be '{kind}', got {entry.get('type')!r}")
        width = number(entry, "w", where)
        length = number(entry, "l", where)
        if width < kit.min_width - 1e-9 or length < kit.min_length - 1e-9:
            raise RecordError(
                f"{where}: {width}/{length} is under the minimum "
                f"{kit.min_width}/{kit.min_length} of {kit.name}")
        devices[name] = Device(name, kind, width, length)
    return devices


def load(path):
    path = Path(path)
    data, kit = read_toml(path, "sizing record")
    vdd = number(data, "vdd", path)
    if abs(vdd - kit.vdd) > 1e-9:
        raise RecordError(f"{path}: vdd {vdd} is not the nominal {kit.vdd} V of {kit.name}")
    ratio = number(data, "vdd_cim_ratio", path)
    if not 0.2 <= ratio <= 1.0:
        raise RecordError(f"{path}: vdd_cim_ratio {ratio} lies outside 0.2 to 1.0")

    devices = read_devices(path, data, kit, DEVICE_TYPES, OPTIONAL)

    swing = None
    if "detector_swing" in data:
        swing = number(data, "detector_swing", path)
        if not SWING_RANGE[0] - 1e-9 <= swing <= SWING_RANGE[1] + 1e-9:
            raise RecordError(f"{path}: detector_swing {swing} lies outside "
                              f"{SWING_RANGE[0]} to {SWING_RANGE[1]}")

    return SizingRecord(kit, vdd, ratio, str(data.get("origin", "")), devices, path, swing)


def load_kit(kit_name):
    return load(record_path(kit_name))
