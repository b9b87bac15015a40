# ----------------------------------------------------------------------------
# first_order.py   first-order sizing of the 8T cell
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
from scipy.optimize import brentq

from temsa.devices import (DeviceError, Geometry, VDS_LINEAR, extract, find_corner,
                           load_corners)
from temsa.kits import KitError, get_kit
from temsa.record import ROOT, RecordError, load_kit
from temsa.snm import SnmError, butterfly_snm
from temsa.spice import SpiceError, model_header, run
from temsa.spicedata import WRDATA_SETUP, SpiceDataError, read_wrdata

# ---- Column plan -----------------------------------------------------------

NOMINAL            = "tt"
OVERDRIVE_CORNER   = "ss_cold"
BETA_FLOOR         = 2.0
CEILING_SHARE      = 0.5              # slope share that ends the useful beta range
M7_WIDTH_FACTOR    = 2                # least M7 width in minimum widths
M7_WIDTH_SPAN      = 4                # greatest M7 width in minimum widths
M7_LENGTH_SPAN     = 20               # longest M7 in minimum lengths
SWITCH_FACTOR      = 3                # M8 upper width in minimum widths
SWITCH_LENGTH_SPAN = 2                # longest M8 in minimum lengths
OVERDRIVE_FLOOR    = 0.100            # V, M7 at ss_cold
RBL_CAPACITANCE    = (30e-15, 50e-15)

# M7 is extracted at these lengths in minimum lengths and the read current
# is interpolated in between, never extrapolated.
M7_LENGTH_STEPS    = (1, 3, 7, 13, 20)

# ---- Model and comparison settings -----------------------------------------

SNM_POINTS         = 181              # forced-node points of a model curve
BETA_GRID          = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
SNM_BETA_STEP      = 1.0              # second simulated beta over the record's
SNM_SWEEP_STEP     = 0.002            # fraction of vdd
READ_TOLERANCE     = 0.10             # relative, model against simulation
SLOPE_RATIO        = (0.5, 2.0)       # model over simulated dSNM/dbeta
DEFAULT_FOLDER     = ROOT / "build" / "first_order"


class FirstOrderError(RuntimeError):
    pass


# ---- Results ---------------------------------------------------------------

@dataclass(frozen=True)
class ReadCurrent:
    corner: str
    vcim: float
    predicted: float
    tail: float
    overdrive: float
    simulated: float

    @property
    def error(self):
        return self.predicted / self.simulated - 1


@dataclass(frozen=True)
class Ratios:
    beta: float
    gamma: float
    beta_floor: float
    gamma_ceiling: float
    gamma_corner: str
    beta_strength: dict
    gamma_strength: dict
    gamma_limits: dict


@dataclass(frozen=True)
class Bound:
    name: str
    start: float
    lower: float
    upper: float
    record: float
    reason: str


@dataclass(frozen=True)
class SnmTrend:
    betas: tuple
    snm: tuple
    record_beta: float
    slope: float
    floor_slope: float

    @property
    def ceiling(self):
        """First beta from which the model gains less than CEILING_SHARE of the floor slope."""
        for index in range(len(self.betas) - 1):
            if self.betas[index] < BETA_FLOOR:
                continue
            gain = ((self.snm[index + 1] - self.snm[index])
                    / (self.betas[index + 1] - self.betas[index]))
            if gain < CEILING_SHARE * self.floor_slope:
                return self.betas[index]
        return self.betas[-1]


@dataclass(frozen=True)
class FirstOrder:
    kit: str
    corners: tuple
    parameters: dict
    ratios: Ratios
    trend: SnmTrend
    read: tuple
    bounds: tuple
    folder: Path

    def bound(self, name):
        for entry in self.bounds:
            if entry.name == name:
                return entry
        raise KeyError(name)

    @property
    def least_read(self):
        return least_read_current(self.read)


# ---- Square-law device model -----------------------------------------------
# The triode branch uses the linear fit and the saturation branch the
# square-law fit. The threshold moves from the linear to the saturation
# intercept with the drain voltage (a linear DIBL term), and the branches
# meet where they carry the same current. Subthreshold current is left out.
# A saturation fit stronger than the linear one (the minimum pfet) is cut to
# the linear k, so that the branches still meet.

def drain_current(parameters, width, vgs, vds, vdd):
    """Drain current magnitude of an extracted device scaled to width."""
    if vds <= 0:
        return 0.0
    dibl = (parameters.vt_linear - parameters.vt_saturation) / (vdd - VDS_LINEAR)
    threshold = parameters.vt_linear - dibl * (vds - VDS_LINEAR)
    overdrive = vgs - threshold
    if overdrive <= 0:
        return 0.0
    k_linear = parameters.k_linear
    share = min(parameters.k_saturation / k_linear, 1.0)
    saturation_voltage = overdrive * (1 - math.sqrt(1 - share))
    scale = width / parameters.geometry.w
    if vds >= saturation_voltage:
        return scale * 0.5 * share * k_linear * overdrive ** 2
    return scale * k_linear * (overdrive - vds / 2) * vds


# ---- 6T read SNM model -----------------------------------------------------

def read_transfer(pull_down, pull_up, access, widths, vdd, points=SNM_POINTS):
    """QB against Q of one read-disturbed half cell, bitline and wordline at vdd."""
    width_down, width_up, width_access = widths
    forced = numpy.linspace(0.0, vdd, points)
    output = numpy.empty_like(forced)
    for index, vin in enumerate(forced):
        def balance(vout):
            up = drain_current(pull_up, width_up, vdd - vin, vdd - vout, vdd)
            through = drain_current(access, width_access, vdd - vout, vdd - vout, vdd)
            down = drain_current(pull_down, width_down, vin, vout, vdd)
            return up + through - down
        if balance(vdd) >= 0:
            output[index] = vdd
        else:
            output[index] = brentq(balance, 0.0, vdd, xtol=1e-7)
    return forced, output


def model_read_snm(pull_down, pull_up, access, widths, vdd):
    forced, output = read_transfer(pull_down, pull_up, access, widths, vdd)
    return butterfly_snm(forced, output, forced, output).snm


def snm_trend(parameters, record, betas=BETA_GRID):
    """Model read SNM of the 6T core against beta at the nominal corner."""
    core = core_devices(record)
    pull_down, pull_up, access = (parameters[core[name]] for name in ("M1", "M2", "M5"))
    vdd = record.vdd
    width_access = record.devices["M5"].w
    width_up = record.devices["M2"].w
    record_beta = strength_ratio(record, "M1", "M5")

    def snm(beta):
        widths = (beta * width_access, width_up, width_access)
        return model_read_snm(pull_down, pull_up, access, widths, vdd)

    def slope(beta, step=0.25):
        return (snm(beta + step) - snm(beta - step)) / (2 * step)

    values = tuple(snm(beta) for beta in betas)
    return SnmTrend(tuple(betas), values, record_beta, slope(record_beta), slope(BETA_FLOOR))


# ---- Cell ratios -----------------------------------------------------------

def strength_ratio(record, first, second):
    one, two = record.devices[first], record.devices[second]
    return (one.w / one.l) / (two.w / two.l)


def core_devices(record):
    return {name: Geometry(record.devices[name].type, record.devices[name].w,
                           record.devices[name].l)
            for name in ("M1", "M2", "M5", "M8")}


def gamma_limit(pull_down, pull_up, access, vdd):
    """Largest pull-up over access W/L at which a write still pulls Q under M1's threshold.

    Q must fall to the linear threshold of M1, because QB is still low when
    the access device starts to win against the saturated pull-up.
    """
    target = pull_down.vth_linear
    access_current = drain_current(access, access.geometry.w, vdd, target, vdd)
    pull_up_current = drain_current(pull_up, pull_up.geometry.w, vdd, vdd - target, vdd)
    if pull_up_current <= 0:
        raise FirstOrderError("pull-up carries no current in the write model")
    per_access = access_current / (access.geometry.w / access.geometry.l)
    per_pull_up = pull_up_current / (pull_up.geometry.w / pull_up.geometry.l)
    return per_access / per_pull_up


def least(values):
    """Key and value of the least entry of a mapping."""
    key = min(values, key=values.get)
    return key, values[key]


def greatest(values):
    """Key and value of the greatest entry of a mapping."""
    key = max(values, key=values.get)
    return key, values[key]


def least_read_current(rows):
    return rows[least({index: row.predicted for index, row in enumerate(rows)})[0]]


def cell_ratios(record, parameters, corners):
    core = core_devices(record)
    beta_strength, gamma_strength, limits = {}, {}, {}
    for corner in corners:
        table = parameters[corner.name]
        down, up, access = (table[core[name]] for name in ("M1", "M2", "M5"))
        beta_strength[corner.name] = down.k_saturation / access.k_saturation
        gamma_strength[corner.name] = up.k_saturation / access.k_saturation
        limits[corner.name] = gamma_limit(down, up, access, corner.vdd)
    worst, ceiling = least(limits)
    return Ratios(strength_ratio(record, "M1", "M5"), strength_ratio(record, "M2", "M5"),
                  BETA_FLOOR, ceiling, worst, beta_strength, gamma_strength, limits)


# ---- Read stack ------------------------------------------------------------

def m7_lengths(kit):
    return tuple(round(steps * kit.min_length, 6) for steps in M7_LENGTH_STEPS)


def m7_geometries(record):
    width = record.devices["M7"].w
    lengths = sorted(set(m7_lengths(record.kit)) | {record.devices["M7"].l})
    return [Geometry("nfet", width, length) for length in lengths]


def m7_at(table, record, length):
    """M7 parameters at a length between the extracted ones.

    k times L and every threshold are interpolated linearly in L, because the
    long-channel bin of the models changes little across 8 to 20 um.
    """
    extracted = sorted(((geometry, table[geometry]) for geometry in m7_geometries(record)),
                       key=lambda pair: pair[0].l)
    lengths = [geometry.l for geometry, _ in extracted]
    if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise FirstOrderError(f"M7 length {length:g} um lies outside the extracted "
                              f"{lengths[0]:g} to {lengths[-1]:g} um")

    def along(getter):
        return float(numpy.interp(length, lengths, [getter(value) for _, value in extracted]))

    reference = extracted[0][1]
    return replace(
        reference,
        geometry=Geometry("nfet", reference.geometry.w, length),
        vth_linear=along(lambda value: value.vth_linear),
        vth_saturation=along(lambda value: value.vth_saturation),
        k_linear=along(lambda value: value.k_linear * value.geometry.l) / length,
        vt_linear=along(lambda value: value.vt_linear),
        k_saturation=along(lambda value: value.k_saturation * value.geometry.l) / length,
        vt_saturation=along(lambda value: value.vt_saturation),
        slope=along(lambda value: value.slope),
    )


def stack_current(table, record, vdd, vcim, width=None, length=None):
    """Read current and tail voltage of M7 and M8 with RBL and RWL at vdd."""
    seven = record.devices["M7"]
    width = seven.w if width is None else width
    length = seven.l if length is None else length
    m7 = m7_at(table, record, length)
    eight = record.devices["M8"]
    m8 = table[Geometry("nfet", eight.w, eight.l)]

    def balance(tail):
        return (drain_current(m7, width, vcim - tail, vdd - tail, vdd)
                - drain_current(m8, eight.w, vdd, tail, vdd))

    if balance(0.0) <= 0:
        return 0.0, 0.0
    tail = brentq(balance, 0.0, vcim, xtol=1e-9)
    return drain_current(m8, eight.w, vdd, tail, vdd), tail


def stack_probe(record, vcim, vdd):
    """Netlist and control lines of a direct DC simulation of the read stack."""
    kit = record.kit
    seven, eight = record.devices["M7"], record.devices["M8"]
    netlist = "\n".join([
        "* ---- Read stack ----",
        f"vrbl    srbl 0 {vdd:.6g}",
        f"vrwl    srwl 0 {vdd:.6g}",
        f"vrq     srq  0 {vcim:.6g}",
        f"xm7     srbl srq stail 0 {kit.nfet} {kit.geometry(f'{seven.w:g}', f'{seven.l:g}')}",
        f"xm8     stail srwl 0 0 {kit.nfet} {kit.geometry(f'{eight.w:g}', f'{eight.l:g}')}",
    ])
    commands = "\n".join([
        "op",
        "let read_current = -i(vrbl)",
        "let read_tail = v(stail)",
        "echo \"@read_current = $&read_current\"",
        "echo \"@read_tail = $&read_tail\"",
    ])
    return netlist, commands


def corner_run(kit_name, record, corner, folder):
    """Device parameters and the simulated read current of one corner, one ngspice run."""
    geometries = list(core_devices(record).values()) + m7_geometries(record)
    vcim = record.vdd_cim_ratio * corner.vdd
    netlist, commands = stack_probe(record, vcim, corner.vdd)
    table, figures = extract(kit_name, corner, geometries, Path(folder) / corner.name,
                             extra=netlist, commands=commands,
                             expected=("read_current", "read_tail"))
    return table, figures["read_current"]


def read_currents(record, parameters, simulated, corners):
    rows = []
    for corner in corners:
        table = parameters[corner.name]
        vcim = record.vdd_cim_ratio * corner.vdd
        current, tail = stack_current(table, record, corner.vdd, vcim)
        m7 = m7_at(table, record, record.devices["M7"].l)
        overdrive = vcim - tail - m7.vth_saturation
        rows.append(ReadCurrent(corner.name, vcim, current, tail, overdrive,
                                simulated[corner.name]))
    return tuple(rows)


# ---- Start point and bounds ------------------------------------------------

def _solve(function, low, high):
    """Root of an increasing or decreasing function, or None when it has none inside."""
    first, last = function(low), function(high)
    if first == 0:
        return low
    if first * last > 0:
        return None
    return brentq(function, low, high, xtol=1e-6)


def sizing_bounds(record, parameters, corners, ratios, trend):
    kit = record.kit
    devices = record.devices
    nominal = find_corner(corners, NOMINAL)
    slow = find_corner(corners, OVERDRIVE_CORNER)
    table = parameters[nominal.name]
    ratio = record.vdd_cim_ratio
    width_m7_min = M7_WIDTH_FACTOR * kit.min_width
    access_width = kit.min_width
    minimum_length = kit.min_length
    length_upper = m7_lengths(kit)[-1]
    length_start = min(max(devices["M7"].l, minimum_length), length_upper)

    # VDD_cim ratio floor from M7's overdrive at the slow corner
    m7_slow = m7_at(parameters[slow.name], record, length_start)

    def slow_overdrive(ratio_value):
        vcim = ratio_value * slow.vdd
        _, tail = stack_current(parameters[slow.name], record, slow.vdd, vcim,
                                width_m7_min, length_start)
        return vcim - tail - m7_slow.vth_saturation - OVERDRIVE_FLOOR

    ratio_lower = _solve(slow_overdrive, 0.2, 1.0)
    if ratio_lower is None:
        raise FirstOrderError(f"no VDD_cim ratio from 0.2 to 1.0 puts M7 "
                              f"{OVERDRIVE_FLOOR * 1e3:g} mV over threshold at {slow.name}")
    ratio_upper = 1.0

    # core widths
    pull_down_lower = BETA_FLOOR * access_width
    pull_down_upper = trend.ceiling * access_width
    pull_up_upper = max(kit.min_width, math.floor(ratios.gamma_ceiling * access_width * 100) / 100)
    access_upper = pull_down_upper / BETA_FLOOR
    access_lower = max(kit.min_width, kit.min_width / ratios.gamma_ceiling)

    tail = stack_current(table, record, nominal.vdd, ratio * nominal.vdd)[1]
    entries = [
        ("M1.w", pull_down_lower, pull_down_lower, pull_down_upper, devices["M1"].w,
         f"beta floor {BETA_FLOOR:g} over a minimum access device up to beta "
         f"{trend.ceiling:g}, where the model SNM gain per unit beta halves"),
        ("M1.l", minimum_length, minimum_length, minimum_length, devices["M1"].l,
         "minimum length, the ratios are set by width"),
        ("M2.w", kit.min_width, kit.min_width, pull_up_upper, devices["M2"].w,
         f"minimum up to gamma {ratios.gamma_ceiling:.2f} ({ratios.gamma_corner} write limit)"),
        ("M2.l", minimum_length, minimum_length, minimum_length, devices["M2"].l,
         "minimum length, a minimum pull-up already writes"),
        ("M5.w", access_width, access_lower, access_upper, devices["M5"].w,
         "minimum, up to half the widest pull-down for the beta floor"),
        ("M5.l", minimum_length, minimum_length, minimum_length, devices["M5"].l,
         "minimum length"),
        ("M7.w", min(max(devices["M7"].w, width_m7_min), M7_WIDTH_SPAN * kit.min_width),
         width_m7_min, M7_WIDTH_SPAN * kit.min_width, devices["M7"].w,
         f"{M7_WIDTH_FACTOR} to {M7_WIDTH_SPAN} minimum widths, so that the narrow read "
         f"pull-down fault cuts the step"),
        ("M7.l", length_start, minimum_length, length_upper, devices["M7"].l,
         f"minimum up to {M7_LENGTH_SPAN} minimum lengths, the tracking and dip rows of the "
         f"whole-cell bench set the ceiling"),
        ("M8.w", min(max(devices["M8"].w, kit.min_width), SWITCH_FACTOR * kit.min_width),
         kit.min_width, SWITCH_FACTOR * kit.min_width, devices["M8"].w,
         f"up to {SWITCH_FACTOR} minimum widths for the read-port mismatch, tail at tt "
         f"{tail * 1e3:.0f} mV"),
        ("M8.l", min(max(devices["M8"].l, minimum_length), SWITCH_LENGTH_SPAN * minimum_length),
         minimum_length, SWITCH_LENGTH_SPAN * minimum_length, devices["M8"].l,
         f"up to {SWITCH_LENGTH_SPAN} minimum lengths for the read-port mismatch"),
        ("vdd_cim_ratio", min(max(ratio, ratio_lower), ratio_upper), ratio_lower, ratio_upper,
         ratio,
         f"floor from M7 {OVERDRIVE_FLOOR * 1e3:g} mV over threshold at {slow.name}, start "
         f"kept from the record (hold SNM scan)"),
    ]
    mirrored = {"M1": "M3", "M2": "M4", "M5": "M6"}
    bounds = []
    for name, start, lower, upper, record_value, reason in entries:
        bounds.append(Bound(name, start, lower, upper, record_value, reason))
        device, _, field = name.partition(".")
        if device in mirrored:
            twin = mirrored[device]
            bounds.append(Bound(f"{twin}.{field}", start, lower, upper,
                                getattr(devices[twin], field), f"as {device}"))
    order = {f"M{index}": index for index in range(1, 9)}
    bounds.sort(key=lambda entry: (order.get(entry.name.partition(".")[0], 99),
                                   entry.name.endswith(".l")))
    return tuple(bounds)


# ---- Entry -----------------------------------------------------------------

def first_order(kit_name="sky130", folder=None):
    get_kit(kit_name)
    record = load_kit(kit_name)
    corners = load_corners(kit_name)
    find_corner(corners, NOMINAL)
    find_corner(corners, OVERDRIVE_CORNER)
    folder = Path(folder) if folder else DEFAULT_FOLDER / kit_name

    parameters, simulated = {}, {}
    for corner in corners:
        parameters[corner.name], simulated[corner.name] = corner_run(kit_name, record, corner,
                                                                     folder)

    core = core_devices(record)
    nominal = parameters[NOMINAL]
    ratios = cell_ratios(record, parameters, corners)
    trend = snm_trend({geometry: nominal[geometry] for geometry in core.values()}, record)
    read = read_currents(record, parameters, simulated, corners)
    bounds = sizing_bounds(record, parameters, corners, ratios, trend)
    return FirstOrder(kit_name, corners, parameters, ratios, trend, read, bounds, folder)


# ---- Simulated read SNM ----------------------------------------------------

def snm_deck(record, betas, corner):
    kit = record.kit
    devices = record.devices
    vdd = corner.vdd
    lines = [f"6T read SNM of the {kit.name} core against beta",
             model_header(kit.name, corner.process, corner.temp).rstrip(),
             "",
             f"vdd   vdd   0 {vdd:g}",
             "vsw   sweep 0 dc 0"]
    names = []

    def size(name, width=None):
        device = devices[name]
        return kit.geometry(f"{device.w:g}" if width is None else f"{width:.4g}", f"{device.l:g}")

    for index, beta in enumerate(betas):
        width = beta * devices["M5"].w * devices["M1"].l / devices["M5"].l
        lines += [
            "",
            f"* ---- Core at beta {beta:g} ----",
            f".subckt core{index} WBL WBLB WWL VDDC VSS",
            f"xm1 QB Q  VSS  VSS  {kit.nfet} {size('M1', width)}",
            f"xm2 QB Q  VDDC VDDC {kit.pfet} {size('M2')}",
            f"xm3 Q  QB VSS  VSS  {kit.nfet} {size('M3', width)}",
            f"xm4 Q  QB VDDC VDDC {kit.pfet} {size('M4')}",
            f"xm5 WBLB WWL QB VSS {kit.nfet} {size('M5')}",
            f"xm6 WBL  WWL Q  VSS {kit.nfet} {size('M6')}",
            f".ends core{index}",
            f"xq{index} vdd vdd vdd vdd 0 core{index}",
            f"xb{index} vdd vdd vdd vdd 0 core{index}",
            f"eq{index} xq{index}.q  0 sweep 0 {vdd:g}",
            f"eb{index} xb{index}.qb 0 sweep 0 {vdd:g}",
        ]
        names += [f"v(xq{index}.q)", f"v(xq{index}.qb)", f"v(xb{index}.qb)", f"v(xb{index}.q)"]
    lines += ["",
              ".control",
              *WRDATA_SETUP,
              f"dc vsw 0 1 {SNM_SWEEP_STEP}",
              f"wrdata snm.txt {' '.join(names)}",
              "echo \"@snm_done = 1\"",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n", names


def read_snm_curves(path, betas):
    values = []
    for index in range(len(betas)):
        names = [f"v(xq{index}.q)", f"v(xq{index}.qb)", f"v(xb{index}.qb)", f"v(xb{index}.q)"]
        data = read_wrdata(path, names)
        values.append(butterfly_snm(*(data[name] for name in names)).snm)
    return tuple(values)


def snm_betas(record):
    beta = strength_ratio(record, "M1", "M5")
    return (beta, beta + SNM_BETA_STEP)


def simulate_read_snm(kit_name, betas=None, folder=None):
    """Simulated 6T read SNM of the record's core at each beta, one ngspice run."""
    get_kit(kit_name)
    record = load_kit(kit_name)
    betas = snm_betas(record) if betas is None else betas
    corner = find_corner(load_corners(kit_name), NOMINAL)
    folder = Path(folder) if folder else DEFAULT_FOLDER / kit_name / "snm"
    deck, _ = snm_deck(record, betas, corner)
    run(deck, folder, record.kit, expected=("snm_done",))
    return read_snm_curves(folder / "snm.txt", betas)


def model_snm_at(kit_name, parameters, betas=None):
    record = load_kit(kit_name)
    betas = snm_betas(record) if betas is None else betas
    core = core_devices(record)
    return snm_trend({geometry: parameters[geometry] for geometry in core.values()},
                     record, betas).snm


def slope_agrees(model, simulated):
    """Model and simulated dSNM/dbeta share a sign and lie within SLOPE_RATIO."""
    model_slope = model[-1] - model[0]
    simulated_slope = simulated[-1] - simulated[0]
    if simulated_slope == 0:
        return False
    ratio = model_slope / simulated_slope
    return SLOPE_RATIO[0] <= ratio <= SLOPE_RATIO[1]


def current_agrees(predicted, simulated):
    return abs(predicted / simulated - 1) <= READ_TOLERANCE


# ---- Tables ----------------------------------------------------------------

def _table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    lines = []
    for number, row in enumerate(cells):
        lines.append("  ".join(cell.ljust(width) if index in (0, len(row) - 1) and
                               not cell.replace(".", "").replace("-", "").isdigit()
                               else cell.rjust(width)
                               for index, (cell, width) in enumerate(zip(row, widths))).rstrip())
        if number == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines)


def format_tables(result, snm_simulated=None):
    blocks = []
    nominal = result.parameters[NOMINAL]
    rows = [[geometry.label, f"{value.vth_linear:.3f}", f"{value.vth_saturation:.3f}",
             f"{value.k_linear * 1e6:.1f}", f"{value.vt_linear:.3f}",
             f"{value.k_saturation * 1e6:.1f}", f"{value.vt_saturation:.3f}",
             f"{value.slope * 1e3:.1f}"]
            for geometry, value in nominal.items()]
    blocks.append("Device parameters at tt (Vth at 0.1 uA * W/L, fits from Vth + 0.2 V to vdd)\n"
                  + _table(["device", "vth_lin V", "vth_sat V", "k_lin uA/V2", "vt_lin V",
                            "k_sat uA/V2", "vt_sat V", "S mV/dec"], rows))

    ratios = result.ratios
    rows = [[name, f"{ratios.beta_strength[name]:.2f}", f"{ratios.gamma_strength[name]:.2f}",
             f"{ratios.gamma_limits[name]:.2f}"] for name in ratios.beta_strength]
    blocks.append(f"Cell ratios: beta {ratios.beta:.2f} (floor {ratios.beta_floor:g}), gamma "
                  f"{ratios.gamma:.2f} (ceiling {ratios.gamma_ceiling:.2f} at "
                  f"{ratios.gamma_corner})\n"
                  + _table(["corner", "k_sat PD/AX", "k_sat PU/AX", "gamma limit"], rows))

    trend = result.trend
    rows = [[f"{beta:.2f}", f"{snm * 1e3:.1f}"] for beta, snm in zip(trend.betas, trend.snm)]
    blocks.append(f"Model read SNM at tt against beta (slope {trend.slope * 1e3:.1f} mV per "
                  f"unit beta at {trend.record_beta:.2f})\n"
                  + _table(["beta", "SNM mV"], rows))
    if snm_simulated is not None:
        betas = snm_betas(load_kit(result.kit))
        model = model_snm_at(result.kit, nominal, betas)
        rows = [[f"{beta:.2f}", f"{one * 1e3:.1f}", f"{two * 1e3:.1f}"]
                for beta, one, two in zip(betas, model, snm_simulated)]
        blocks.append("Read SNM at tt, model against simulation\n"
                      + _table(["beta", "model mV", "simulated mV"], rows))

    low_c, high_c = RBL_CAPACITANCE
    step = get_kit(result.kit).step_target
    rows = [[row.corner, f"{row.vcim:.3f}", f"{row.predicted * 1e6:.2f}",
             f"{row.simulated * 1e6:.2f}", f"{row.error * 100:+.1f}",
             f"{row.tail * 1e3:.1f}", f"{row.overdrive * 1e3:.0f}",
             f"{step * low_c / row.predicted * 1e9:.2f}",
             f"{step * high_c / row.predicted * 1e9:.2f}"] for row in result.read]
    blocks.append(f"Read current of M7 and M8 at VDD_cim (least at {result.least_read.corner}, "
                  f"time of one {step * 1e3:g} mV step on {low_c * 1e15:g} and "
                  f"{high_c * 1e15:g} fF)\n"
                  + _table(["corner", "VDD_cim V", "model uA", "simulated uA", "error %",
                            "tail mV", "M7 overdrive mV", f"t {low_c * 1e15:g} fF ns",
                            f"t {high_c * 1e15:g} fF ns"], rows))

    rows = [[entry.name, f"{entry.start:.3f}", f"{entry.lower:.3f}", f"{entry.upper:.3f}",
             f"{entry.record:.3f}", entry.reason] for entry in result.bounds]
    blocks.append("Start point and bounds (um, ratio of vdd)\n"
                  + _table(["value", "start", "lower", "upper", "record", "reason"], rows))
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="temsa first-order",
                                     description="first-order sizing of the 8T cell")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", help="run folder, default build/first_order/KIT")
    args = parser.parse_args(argv)
    try:
        result = first_order(args.kit, args.out)
        simulated = simulate_read_snm(args.kit, folder=result.folder / "snm")
    except (KitError, RecordError, DeviceError, FirstOrderError, SpiceError,
            SpiceDataError, SnmError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(format_tables(result, simulated), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
