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
    section: str = "{process}"  # library section of a process corner
    size_unit: str = ""         # suffix of a size in um where the models take metres
    spiceinit: str = ""         # the kit's ngspice start-up file, copied into each run folder
    environment: tuple = ()     # (name, value) pairs that the start-up file reads
    sweep_start: float = 0.0    # V, first gate voltage of the device sweeps
    vth_mismatch: tuple = None  # V um and a factor of (W, L) in um, core nfet
    size_mismatch: tuple = (0.0, 0.0, 0.0)  # mobility (um, relative), W and L sigma (um)

    def size(self, text):
        """A width or length in um, a number or a {parameter}, as the models take it."""
        if not self.size_unit:
            return text
        if text.startswith("{") and text.endswith("}"):
            return f"{{({text[1:-1]})*1e-6}}"
        return f"{text}{self.size_unit}"

    def geometry(self, width, length):
        """'W=... L=...' of a device instance, each a formatted number or a {parameter}."""
        return f"W={self.size(width)} L={self.size(length)}"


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
        # Continuous models, sky130_fd_pr__nfet_01v8: the threshold's standard
        # deviation is sw_mm_vth0 / sqrt(W L) times this geometry factor. Its
        # other mismatch terms are left out of the hand sigma.
        vth_mismatch=(3.356e-3, lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                      * (0.001 * 56 / (w * l) + 0.999)),
    ),
    "sg13g2": Kit(
        name="sg13g2",
        nfet="sg13_lv_nmos",
        pfet="sg13_lv_pmos",
        min_width=0.15,
        min_length=0.13,
        vdd=1.20,
        model_library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        corners=("tt", "ss", "ff", "sf", "fs"),
        section="mos_{process}",
        mismatch_section="mos_{process}_mismatch",
        step_target=0.050,
        # The same estimate as on SKY130 until the column's loop is simulated.
        loop_delay=100e-12,
        size_unit="u",
        # The kit's start-up file loads the PSP models as OSDI, by paths
        # under $PDK_ROOT/$PDK.
        spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        environment=(("PDK", "ihp-sg13g2"),),
        # A long lv nfet carries a hundredth of its threshold current at
        # Vgs = 0 at ff_hot, so the sweeps start below 0 to keep the
        # subthreshold window on the curve.
        sweep_start=-0.3,
        # Mismatch sections, sg13_lv_nmos: delvto has a standard deviation of
        # sg13g2_lv_nmos_delvto_mm / sqrt(W L), factuo a relative one of
        # sg13g2_lv_nmos_factuo_mm / sqrt(W L), and W and L are drawn with
        # sg13g2_lv_nmos_dw_mm and _dl_mm.
        vth_mismatch=(3.9e-3, lambda w, l: 1.0),
        size_mismatch=(0.005, 0.004, 0.002),
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}' (known: {known})") from None
