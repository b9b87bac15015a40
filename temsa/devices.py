# ----------------------------------------------------------------------------
# devices.py   device parameters from a DC sweep of the models
# ----------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from temsa.kits import get_kit
from temsa.record import ROOT
from temsa.spice import SpiceError, model_header, run
from temsa.spicedata import WRDATA_SETUP, SpiceDataError, read_wrdata

# ---- Extraction settings ---------------------------------------------------
# Threshold by the constant-current method at CURRENT_PER_SQUARE * W/L. The
# square-law fits run from FIT_START above that threshold up to the corner
# supply, and the subthreshold slope is fitted between one thousandth and
# one tenth of the threshold current.

CURRENT_PER_SQUARE = 0.1e-6    # A
VDS_LINEAR         = 0.05      # V
SWEEP_STEP         = 0.005     # V
FIT_START          = 0.2       # V over the threshold
FIT_POINTS         = 10
SLOPE_WINDOW       = (1e-3, 1e-1)
SLOPE_POINTS       = 3
SWEEP_FILE         = "sweep.txt"


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Geometry:
    type: str
    w: float
    l: float

    @property
    def label(self):
        return f"{self.type} {self.w:g}/{self.l:g}"


@dataclass(frozen=True)
class DeviceParameters:
    geometry: Geometry
    vth_linear: float        # V, constant current at |Vds| = VDS_LINEAR
    vth_saturation: float    # V, constant current at |Vds| = vdd
    k_linear: float          # A/V^2, Id = k (Vov - Vds/2) Vds
    vt_linear: float         # V, intercept of the linear fit
    k_saturation: float      # A/V^2, Id = k/2 (Vgs - vt)^2
    vt_saturation: float     # V, intercept of the square-law fit
    slope: float             # V per decade below threshold

    @property
    def dibl(self):
        return self.vth_linear - self.vth_saturation


# ---- Corners ---------------------------------------------------------------

def limits_path(kit_name):
    get_kit(kit_name)
    return ROOT / "signoff" / f"cim_column_{kit_name}.limits.toml"


def load_corners(kit_name):
    path = limits_path(kit_name)
    if not path.is_file():
        raise DeviceError(f"{path}: specification limits not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path}: not valid TOML ({error})") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise DeviceError(f"{path}: no [[corner]] tables")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]),
                                  float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise DeviceError(f"{path}: corner {entry!r} lacks name, process, vdd or temp") from None
    return tuple(corners)


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise DeviceError(f"no corner '{name}' (known: {', '.join(c.name for c in corners)})")


# ---- Curve fits ------------------------------------------------------------

def _curve(vgs, current, label):
    vgs = numpy.asarray(vgs, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise DeviceError(f"{label}: gate and current arrays differ in shape")
    if vgs.size < FIT_POINTS or not numpy.all(numpy.isfinite(current)):
        raise DeviceError(f"{label}: fewer than {FIT_POINTS} points or a non-finite current")
    if numpy.any(numpy.diff(vgs) <= 0):
        raise DeviceError(f"{label}: gate voltage does not rise monotonically")
    return vgs, current


def constant_current_threshold(vgs, current, target, label="curve"):
    """Gate voltage where the current first reaches target, log-interpolated."""
    vgs, current = _curve(vgs, current, label)
    above = numpy.nonzero(current >= target)[0]
    if above.size == 0:
        raise DeviceError(f"{label}: current never reaches {target:.3g} A")
    index = int(above[0])
    if index == 0:
        raise DeviceError(f"{label}: current already exceeds {target:.3g} A at the first point")
    low, high = max(current[index - 1], 1e-30), current[index]
    fraction = (numpy.log(target) - numpy.log(low)) / (numpy.log(high) - numpy.log(low))
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def _window(vgs, start, stop, label):
    inside = (vgs >= start - 1e-9) & (vgs <= stop + 1e-9)
    if numpy.count_nonzero(inside) < FIT_POINTS:
        raise DeviceError(f"{label}: fewer than {FIT_POINTS} points between "
                          f"{start:.3f} and {stop:.3f} V")
    return inside


def square_law_fit(vgs, current, start, stop, label="curve"):
    """k and vt of Id = k/2 (Vgs - vt)^2 from a line through sqrt(Id)."""
    vgs, current = _curve(vgs, current, label)
    inside = _window(vgs, start, stop, label)
    if numpy.any(current[inside] <= 0):
        raise DeviceError(f"{label}: current is not positive in the fit range")
    slope, intercept = numpy.polyfit(vgs[inside], numpy.sqrt(current[inside]), 1)
    if slope <= 0:
        raise DeviceError(f"{label}: sqrt(Id) does not rise with the gate voltage")
    return 2 * slope ** 2, -intercept / slope


def linear_fit(vgs, current, vds, start, stop, label="curve"):
    """k and vt of Id = k (Vgs - vt - Vds/2) Vds from a line through Id."""
    vgs, current = _curve(vgs, current, label)
    inside = _window(vgs, start, stop, label)
    slope, intercept = numpy.polyfit(vgs[inside], current[inside], 1)
    if slope <= 0:
        raise DeviceError(f"{label}: current does not rise with the gate voltage")
    return slope / vds, -intercept / slope - vds / 2


def subthreshold_slope(vgs, current, reference, label="curve"):
    """Gate volts per decade of current between the SLOPE_WINDOW fractions of reference."""
    vgs, current = _curve(vgs, current, label)
    low, high = (fraction * reference for fraction in SLOPE_WINDOW)
    inside = (current >= low) & (current <= high)
    if numpy.count_nonzero(inside) < SLOPE_POINTS:
        raise DeviceError(f"{label}: fewer than {SLOPE_POINTS} points between "
                          f"{low:.3g} and {high:.3g} A")
    slope, _ = numpy.polyfit(vgs[inside], numpy.log10(current[inside]), 1)
    if slope <= 0:
        raise DeviceError(f"{label}: subthreshold current does not rise with the gate voltage")
    return 1 / slope


def parameters(geometry, vgs, linear_current, saturation_current, vdd):
    """Parameters of one device from its linear and saturated Id(Vgs) curves."""
    label = geometry.label
    target = CURRENT_PER_SQUARE * geometry.w / geometry.l
    vth_linear = constant_current_threshold(vgs, linear_current, target, f"{label} linear")
    vth_saturation = constant_current_threshold(vgs, saturation_current, target,
                                                f"{label} saturation")
    k_linear, vt_linear = linear_fit(vgs, linear_current, VDS_LINEAR,
                                     vth_linear + FIT_START, vdd, f"{label} linear")
    k_saturation, vt_saturation = square_law_fit(vgs, saturation_current,
                                                 vth_saturation + FIT_START, vdd,
                                                 f"{label} saturation")
    slope = subthreshold_slope(vgs, linear_current, target, f"{label} linear")
    return DeviceParameters(geometry, vth_linear, vth_saturation, k_linear, vt_linear,
                            k_saturation, vt_saturation, slope)


# ---- Sweep deck ------------------------------------------------------------

def sweep_deck(kit_name, corner, geometries, extra="", commands=""):
    """One DC sweep of every geometry at the linear and the saturated drain bias.

    Gates share the sweep node. The pfets sit with source and bulk on ground
    and see the negated gate and drain voltages, so their currents come out
    positive like those of the nfets.
    """
    kit = get_kit(kit_name)
    lines = [f"device sweep of {kit.name} at {corner.name}",
             model_header(kit.name, corner.process, corner.temp).rstrip(),
             "",
             "* ---- Sweep and drain biases ----",
             "vgate   gn 0 0",
             "egate   gp 0 gn 0 -1",
             f"vdl     dln 0 {VDS_LINEAR}",
             f"vds     dsn 0 {corner.vdd}",
             f"vdlp    dlp 0 {-VDS_LINEAR}",
             f"vdsp    dsp 0 {-corner.vdd}",
             "",
             "* ---- Devices ----"]
    vectors = []
    for index, geometry in enumerate(geometries):
        if geometry.type not in ("nfet", "pfet"):
            raise DeviceError(f"unknown device type '{geometry.type}'")
        model = kit.nfet if geometry.type == "nfet" else kit.pfet
        side = "n" if geometry.type == "nfet" else "p"
        for bias in ("l", "s"):
            source = f"v{bias}{index}"
            lines.append(f"{source:7} d{bias}{index} d{bias}{side} 0")
            lines.append(f"x{bias}{index:<6} d{bias}{index} g{side} 0 0 {model} "
                         f"{kit.geometry(f'{geometry.w:g}', f'{geometry.l:g}')}")
            vectors.append(f"i({source})")
    if extra:
        lines += ["", extra.rstrip()]
    top = corner.vdd + SWEEP_STEP / 2
    lines += ["",
              ".control",
              *WRDATA_SETUP,
              f"dc vgate {kit.sweep_start:g} {top:.4f} {SWEEP_STEP}",
              f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
              "echo \"@sweep_done = 1\""]
    if commands:
        lines.append(commands.rstrip())
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, geometries, vdd):
    """Parameters of every geometry from a sweep file written by sweep_deck."""
    names = []
    for index in range(len(geometries)):
        names += [f"i(vl{index})", f"i(vs{index})"]
    try:
        columns = read_wrdata(path, ["v-sweep"] + names)
    except SpiceDataError as error:
        raise DeviceError(str(error)) from None
    vgs = columns["v-sweep"]
    result = {}
    for index, geometry in enumerate(geometries):
        # nfet drain current leaves the source's plus node, pfet current enters it
        sign = -1.0 if geometry.type == "nfet" else 1.0
        linear = sign * columns[f"i(vl{index})"]
        saturation = sign * columns[f"i(vs{index})"]
        result[geometry] = parameters(geometry, vgs, linear, saturation, vdd)
    return result


def extract(kit_name, corner, geometries, folder, extra="", commands="", expected=()):
    """Runs one sweep at one corner and returns (parameters, figures).

    extra adds netlist lines and commands adds control lines after the sweep,
    so that other probes share the one model load of the corner.
    """
    geometries = tuple(dict.fromkeys(geometries))
    deck = sweep_deck(kit_name, corner, geometries, extra, commands)
    folder = Path(folder)
    figures = run(deck, folder, kit_name, expected=("sweep_done",) + tuple(expected))
    if not (folder / SWEEP_FILE).is_file():
        raise SpiceError(f"ngspice run in {folder} wrote no {SWEEP_FILE}")
    return read_sweep(folder / SWEEP_FILE, geometries, corner.vdd), figures
