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
    mismatch_section: str       # library section of a process with mismatch on
    step_target: float          # V, least read-bitline step with overshoot
    loop_delay: float           # s, detector trip to the opening of the switches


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
        mismatch_section="{process}_mm",
        step_target=0.060,
        # Estimate of three gate delays at tt until the column's own loop
        # is simulated. One value at every corner errs on the safe side at
        # both ends of the step band.
        loop_delay=100e-12,
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known: {known})") from None
