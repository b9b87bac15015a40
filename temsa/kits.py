# ----------------------------------------------------------------------------
# kits.py   process kits known to the engine
# ----------------------------------------------------------------------------
from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    nfet: str
    pfet: str
    min_width: float
    min_length: float
    vdd: float
    model_library: str
    corners: tuple


KITS = {
    "sky130": Kit(
        name="sky130",
        nfet="sky130_fd_pr__nfet_01v8",
        pfet="sky130_fd_pr__pfet_01v8",
        min_width=0.42,
        min_length=0.15,
        vdd=1.80,
        model_library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        corners=("tt", "ss", "ff", "sf", "fs"),
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known: {known})") from None
