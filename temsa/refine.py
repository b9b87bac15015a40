# ----------------------------------------------------------------------------
# refine.py   two-step sizing refinement under scipy and optuna
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from temsa.devices import (CURRENT_PER_SQUARE, DeviceError, constant_current_threshold,
                           limits_path, load_corners)
from temsa import readport
from temsa.first_order import (BETA_FLOOR, FirstOrderError, M7_WIDTH_FACTOR, NOMINAL,
                               OVERDRIVE_CORNER, OVERDRIVE_FLOOR, first_order, greatest,
                               least)
from temsa.kits import KitError, get_kit
from temsa.netlist import _environment
from temsa.readport import ReadPortError
from temsa.record import ROOT, RecordError, load, load_kit
from temsa.snm import SnmError, butterfly_snm
from temsa.spice import FIGURE, SpiceError, model_header, prepare, run
from temsa.spicedata import WRDATA_SETUP, SpiceDataError, read_wrdata
from temsa.write_margin import WriteMarginError, least_write_margin, write_margin

# ---- Search settings -------------------------------------------------------

SEED            = 130
CORES           = 7         # five corners and the two halves of the mismatch samples
CORE_TRIALS     = 16        # optuna trials, step one
CORE_ITERATIONS = 12        # scipy evaluations, step one
PORT_TRIALS     = 60        # optuna trials, step two
PORT_ITERATIONS = 100       # scipy evaluations, step two
PORT_POLISH     = 40        # grid steps tried after the local search
RETRIES         = 1         # fresh ngspice per corner after a failed evaluation

# ---- Margins and grid ------------------------------------------------------
# Each binding row must clear its floor by the guard below.

SNM_GUARD       = 0.010     # V, hold_snm and hold_snm_vs_6t
WRITE_GUARD     = 0.020     # V, write_margin
OVERDRIVE_GUARD = 0.010     # V, M7 at ss_cold
STEP_GUARD      = 0.005     # V, both ends of the step band and the narrow M7
TRACKING_LIMIT  = 0.10      # steps, array against timing cells at the trip
TRACKING_GUARD  = 0.02      # steps
DIP_GUARD       = 0.010     # V, least Q over VDD_cim / 2 beyond half the hold SNM
MISMATCH_LIMIT  = 0.20      # steps, 3 sigma at k = 7
MISMATCH_GUARD  = 0.02      # steps, about the sampling error of 200 samples
LARGEST_SHARE   = 1 / 16    # largest step over the corner's vdd
SIZE_GRID       = 0.01      # um
RATIO_GRID      = 0.005
SPEC_ROWS       = ("hold_snm", "hold_snm_vs_6t", "write_margin", "rbl_step")

# The area proxy is the sum of W * L over M1 to M8 plus a fixed overhead for
# contacts, wells and spacing. The overhead moves no candidate against another.
CELL_OVERHEAD   = 1.5       # um2

# Candidates that miss a row score PENALTY plus their summed shortfalls, so
# that both searches are led back towards the feasible side. Among feasible
# port candidates the area term is kept under one ratio grid step.
PENALTY         = 10.0
BINDING         = ("hold_snm", "hold eye", "write_margin", "6T read SNM", "beta")
AREA_WEIGHT     = RATIO_GRID / 200.0

# ---- Bench settings, as in the short sign-off bench ------------------------

SWEEP_STEP      = 0.002     # share of the forced supply
RAMP_STOP       = 1e-6      # s
RAMP_STEP       = 1e-9      # s
RAMP_FLOOR      = -0.25     # share of vdd
BUTTERFLY_FILE  = "butterfly.txt"
RAMP_FILE       = "ramps.txt"
BUTTERFLY = ("v(xhq.q)", "v(xhq.qb)", "v(xhb.qb)", "v(xhb.q)",
             "v(xrq.q)", "v(xrq.qb)", "v(xrb.qb)", "v(xrb.q)",
             "i(vrbl)", "v(stail)", "i(vprobe)", "v(sgate)", "i(vnarrow)")
RAMPS = ("v(noise)", "v(xw0.q)", "v(xw1.qb)")

MISMATCH_CORNER = OVERDRIVE_CORNER
MISMATCH_PARTS  = 2         # ngspice processes that share the samples
DEFAULT_FOLDER  = ROOT / "build" / "refine"


class RefineError(RuntimeError):
    pass


class EvaluationError(RuntimeError):
    pass


class SearchLimit(Exception):
    pass


# ---- Candidates ------------------------------------------------------------

CORE = ("M1", "M2", "M3", "M4", "M5", "M6")
CELL = CORE + ("M7", "M8")
MIRROR = {"M3": "M1", "M4": "M2", "M6": "M5"}
SIZED = ("M1", "M2", "M5", "M7", "M8")


def snap(value, step=SIZE_GRID):
    return round(round(value / step) * step, 6)


@dataclass(frozen=True, order=True)
class Candidate:
    w1: float
    l1: float
    w2: float
    l2: float
    w5: float
    l5: float
    w7: float
    l7: float
    w8: float
    l8: float
    ratio: float

    def size(self, device):
        device = MIRROR.get(device, device)
        number = device[1:]
        return getattr(self, f"w{number}"), getattr(self, f"l{number}")

    def parameters(self):
        return dataclasses.asdict(self)

    def parameter_lines(self):
        return "\n".join(f".param {name} = {value:.6g}" for name, value in self.parameters().items())

    @property
    def beta(self):
        return (self.w1 / self.l1) / (self.w5 / self.l5)

    @property
    def core_area(self):
        return sum(math.prod(self.size(device)) for device in CORE)

    @property
    def area(self):
        return (self.core_area + math.prod(self.size("M7")) + math.prod(self.size("M8"))
                + CELL_OVERHEAD)

    def label(self):
        sizes = " ".join(f"{device} {self.size(device)[0]:g}/{self.size(device)[1]:g}"
                         for device in SIZED)
        return f"{sizes} ratio {self.ratio:g}"


def from_record(record):
    values = {}
    for device in SIZED:
        number = device[1:]
        values[f"w{number}"] = record.devices[device].w
        values[f"l{number}"] = record.devices[device].l
    return Candidate(ratio=record.vdd_cim_ratio, **values)


# ---- Specification floors --------------------------------------------------

def spec_floors(kit_name):
    """Sign-off floors of the bitcell rows, in volts."""
    path = limits_path(kit_name)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RefineError(f"{path}: {error}") from None
    floors = {}
    for row in rows:
        if row.get("name") in SPEC_ROWS:
            if row.get("unit") != "mV" or not isinstance(row.get("min"), (int, float)):
                raise RefineError(f"{path}: row {row.get('name')} has no floor in mV")
            floors[row["name"]] = row["min"] * 1e-3
    missing = [name for name in SPEC_ROWS if name not in floors]
    if missing:
        raise RefineError(f"{path}: no row {', '.join(missing)}")
    return floors


# ---- Corner deck -----------------------------------------------------------

def subcircuits(record, tied=False, narrow=False):
    """Array and replica subcircuits with every size taken from the deck parameters.

    With narrow, the array cell's M7 is drawn at the kit's minimum width and
    the replica keeps its own (the narrow read pull-down fault).
    """
    kit = record.kit
    sizes = {}
    for device in CELL:
        number = MIRROR.get(device, device)[1:]
        sizes[device] = {"model": record.model(device), "w": kit.size(f"{{w{number}}}"),
                         "l": kit.size(f"{{l{number}}}")}
    array = dict(sizes)
    if narrow:
        array["M7"] = dict(sizes["M7"], w=kit.size(f"{kit.min_width:g}"))
    environment = _environment()
    texts = [environment.get_template(f"{cell}.spice.j2").render(
        m=devices, record_name="the refine engine")
        for cell, devices in (("bitcell_8t", array), ("replica_8t", sizes))]
    if tied:
        texts.append(readport.tied_replica(texts[1]))
    return "\n".join(texts)


def corner_deck(record, corner, candidate, control="", tied=False, narrow=False):
    """Deck of one corner: the short bench copies, the read stack probes and
    the whole-cell read bench."""
    kit = record.kit
    vdd = f"{corner.vdd:.6g}"
    parameters = candidate.parameter_lines()
    lines = [f"refine engine of {kit.name} at {corner.name}",
             model_header(kit.name, corner.process, corner.temp).rstrip(),
             ".option noinit",
             parameters,
             f".param vdd = {vdd}",
             ".param vcim = {vdd*ratio}",
             subcircuits(record, tied, narrow),
             "",
             "* ---- Supplies ----",
             "vdd   vdd   0 {vdd}",
             "vcim  vcim  0 {vcim}",
             "vsw   sweep 0 dc 0",
             "",
             "* ---- Hold butterfly at VDD_cim ----",
             "xhq vdd vdd vdd 0 0 vcim 0 bitcell_8t",
             "xhb vdd vdd vdd 0 0 vcim 0 bitcell_8t",
             "ehq xhq.q  0 sweep 0 {vcim}",
             "ehb xhb.qb 0 sweep 0 {vcim}",
             "",
             "* ---- 6T read butterfly at vdd ----",
             "xrq vdd vdd vdd vdd 0 vdd 0 bitcell_8t",
             "xrb vdd vdd vdd vdd 0 vdd 0 bitcell_8t",
             "erq xrq.q  0 sweep 0 {vdd}",
             "erb xrb.qb 0 sweep 0 {vdd}",
             "",
             "* ---- Write ramps ----",
             f"vnoise noise 0 pwl(0 {{vdd}} {RAMP_STOP:g} {{{RAMP_FLOOR}*vdd}})",
             "xw0 noise vdd  vdd vdd 0 vdd 0 bitcell_8t",
             "xw1 vdd  noise vdd vdd 0 vdd 0 bitcell_8t"]
    states = "v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd}"
    lines += [f".ic {states}",
              f".nodeset {states}",
              "",
              "* ---- Read stack at VDD_cim and M7 threshold probe ----",
              "vrbl   srbl   0 {vdd}",
              "vrq    srq    0 {vcim}",
              f"xm7    srbl srq stail 0 {kit.nfet} {kit.geometry('{w7}', '{l7}')}",
              f"xm8    stail vdd 0 0 {kit.nfet} {kit.geometry('{w8}', '{l8}')}",
              "vprobe sprobe 0 {vdd}",
              "egate  sgate  0 sweep 0 {vdd}",
              f"xm7p   sprobe sgate 0 0 {kit.nfet} {kit.geometry('{w7}', '{l7}')}",
              "",
              "* ---- Read stack with M7 at the minimum width ----",
              "vnarrow snarrow 0 {vdd}",
              f"xm7n   snarrow srq ntail 0 {kit.nfet} {kit.geometry(f'{kit.min_width:g}', '{l7}')}",
              f"xm8n   ntail vdd 0 0 {kit.nfet} {kit.geometry('{w8}', '{l8}')}",
              "",
              *readport.bench_lines(kit, tied)]
    if control:
        lines += [".control", control.rstrip(), ".endc"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def analyses(tied=False):
    """Control lines of one evaluation, the same for both engines."""
    return [*WRDATA_SETUP,
            f"dc vsw 0 1 {SWEEP_STEP}",
            f"wrdata {BUTTERFLY_FILE} {' '.join(BUTTERFLY)}",
            f"tran {RAMP_STEP:g} {RAMP_STOP:g} 0 {RAMP_STEP:g}",
            f"wrdata {RAMP_FILE} {' '.join(RAMPS)}",
            *readport.bench_analysis(tied)]


def mismatch_deck(record, corner, candidate, samples=readport.MISMATCH_SAMPLES):
    """Read stacks of the mismatch samples at one corner, mismatch on."""
    parameters = candidate.parameter_lines()
    lines = [f"read-stack mismatch of {record.kit.name} at {corner.name}",
             model_header(record.kit.name, corner.process, corner.temp, mismatch=True).rstrip(),
             ".option noinit",
             parameters,
             f".param vdd = {corner.vdd:.6g}",
             ".param vcim = {vdd*ratio}",
             *readport.mismatch_lines(record.kit, samples),
             ".end"]
    return "\n".join(lines) + "\n"


# ---- Corner figures --------------------------------------------------------

@dataclass(frozen=True)
class CornerFigures:
    corner: str
    vdd_cim: float
    hold_snm: float
    read_snm_6t: float
    write_margin: object        # V, None when the write fails
    read_current: float
    tail: float
    m7_threshold: float
    narrow_current: float = 0.0
    lines: object = None        # readport.LineFigures
    notes: tuple = ()

    @property
    def snm_excess(self):
        return self.hold_snm - self.read_snm_6t

    @property
    def overdrive(self):
        return self.vdd_cim - self.tail - self.m7_threshold

    @property
    def narrow_share(self):
        """Read current with M7 at the minimum width over the drawn one."""
        return self.narrow_current / self.read_current

    @property
    def dip_margin(self):
        """Least Q of an array cell once RWL rises, less VDD_cim / 2."""
        return self.lines.q_least - 0.5 * self.vdd_cim


def _write(noise, first, second, vdd, notes):
    try:
        return least_write_margin(write_margin(noise, first, vdd), write_margin(noise, second, vdd))
    except WriteMarginError as error:
        notes.append(f"write fails: {error}")
        return None


def corner_figures(folder, corner, candidate, loop_delay, tied=False):
    """Figures of one corner from the three wrdata files of its run."""
    folder = Path(folder)
    vdd = corner.vdd
    vdd_cim = candidate.ratio * vdd
    waves = readport.WAVES + ((readport.TIED_WAVE,) if tied else ())
    try:
        data = read_wrdata(folder / BUTTERFLY_FILE, ["v-sweep", *BUTTERFLY])
        ramps = read_wrdata(folder / RAMP_FILE, list(RAMPS))
        bench = read_wrdata(folder / readport.BENCH_FILE, ["time", *waves])
        lines = readport.line_figures(*(bench[name] for name in ["time", *readport.WAVES]),
                                      vdd, loop_delay,
                                      tied=bench[readport.TIED_WAVE] if tied else None)
        hold = butterfly_snm(*(data[name] for name in BUTTERFLY[0:4])).snm
        read = butterfly_snm(*(data[name] for name in BUTTERFLY[4:8])).snm
        current = -data["i(vrbl)"]
        probe = -data["i(vprobe)"]
        threshold = constant_current_threshold(data["v(sgate)"], probe,
                                               CURRENT_PER_SQUARE * candidate.w7 / candidate.l7,
                                               "M7 probe")
        narrow = float(-data["i(vnarrow)"][0])
    except (SpiceDataError, SnmError, DeviceError, ReadPortError) as error:
        raise EvaluationError(f"{corner.name}: {error}") from None
    if not current[0] > 0 or not narrow > 0:
        raise EvaluationError(f"{corner.name}: a read stack carries no discharge current")
    notes = []
    margin = _write(ramps["v(noise)"], ramps["v(xw0.q)"], ramps["v(xw1.qb)"], vdd, notes)
    return CornerFigures(corner.name, vdd_cim, hold, read, margin, float(current[0]),
                         float(data["v(stail)"][0]), threshold, narrow, lines, tuple(notes))


# ---- Persistent ngspice per corner -----------------------------------------
# ngspice 45 in pipe mode (-p) loads the deck, then reads commands from stdin
# and answers on stdout. Every batch of commands ends with an echo of a
# numbered marker, so the answer is read up to that line. Output lines other
# than the chatter below, the echoed commands and figures fail the batch.
# The first point of a write ramp can need dynamic gmin stepping on SG13G2,
# which is accepted once it completes; a failed stepping stays unparsed.

CHATTER = re.compile(r"^(?:Note: No compatibility mode selected!|Circuit: .*|"
                     r"Doing analysis at TEMP = .*|Using (?:SPARSE 1\.3|KLU) as Direct Linear Solver|"
                     r"No\. of Data Rows : \d+|Reset re-loads circuit .*|"
                     r"Note: Simulation executed from \.control section|Reference value : +\S+|"
                     r"Checking parameters for BSIM 4\.\d model \S+|Warning: (?:Eta0|Nfactor|Pdibl1|Pdibl2) = \S+ is negative\.|"
                     r"Warning: A2 = \S+ is larger than 1\. A2 is set to 1 and A1 is set to 0\.|"
                     r"Note: Starting dynamic gmin stepping|Note: Dynamic gmin stepping completed)$")
PROMPT = re.compile(r"^ngspice \d+ -> ?(.*)$")
MARKER = "answer"


class CornerProcess:
    def __init__(self, record, corner, folder, executable):
        self.record = record
        self.corner = corner
        self.folder = Path(folder)
        self.executable = executable
        self.process = None
        self.log = None
        self.count = 0
        self.starts = 0

    @property
    def running(self):
        return self.process is not None and self.process.poll() is None

    def deck(self, candidate):
        return corner_deck(self.record, self.corner, candidate)

    def start(self):
        self.stop()
        base = prepare(self.folder, self.record.kit)
        (self.folder / "deck.sp").write_text(self.deck(from_record(self.record)))
        # ngspice echoes each command through its line editor. Without a
        # terminal width that editor scrolls a line longer than 80 columns
        # and echoes only its tail, so the width is set here, whatever the
        # caller's TERM and COLUMNS.
        environment = dict(base, TERM="dumb", COLUMNS="4096")
        self.log = open(self.folder / "session.log", "a")
        self.process = subprocess.Popen([self.executable, "-p", "deck.sp"], cwd=self.folder,
                                        env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.starts += 1
        self.ask([])        # returns once the deck is loaded

    def stop(self):
        if self.process is not None:
            if self.process.poll() is None:
                self.process.kill()
            self.process.wait()
            for stream in (self.process.stdin, self.process.stdout):
                try:
                    stream.close()
                except OSError:
                    pass
            self.process = None
        if self.log is not None:
            self.log.close()
            self.log = None

    def _exited(self):
        code = self.process.wait()
        return EvaluationError(f"ngspice of {self.corner.name} exited with {code}")

    def ask(self, commands):
        """Sends commands and returns the @ figures of the answer."""
        self.count += 1
        commands = list(commands) + [f'echo "@{MARKER} = {self.count}"']
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise self._exited() from None

        sent = {command.strip() for command in commands}
        figures = {}
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise self._exited()
            self.log.write(line)
            text = line.strip()
            prompt = PROMPT.match(text)
            if prompt and prompt.group(1).strip() in sent | {""}:
                continue
            if text.startswith("@"):
                match = FIGURE.match(text)
                if not match:
                    raise EvaluationError(f"{self.corner.name}: unparsed figure line '{text}'")
                name, value = match.groups()
                try:
                    number = float(value)
                except ValueError:
                    raise EvaluationError(f"{self.corner.name}: '{text}' holds no number") from None
                if name == MARKER:
                    if number != self.count:
                        raise EvaluationError(f"{self.corner.name}: answer {value} out of turn")
                    return figures
                figures[name] = number
                continue
            if not text or text in sent or CHATTER.match(text):
                continue
            raise EvaluationError(f"{self.corner.name}: unparsed line '{text}'")

    def evaluate(self, candidate):
        for name in (BUTTERFLY_FILE, RAMP_FILE, readport.BENCH_FILE):
            (self.folder / name).unlink(missing_ok=True)
        # ngspice keeps every plot of a session, about 25 MB an evaluation
        # here, so they are dropped once written
        self.ask(alterations(candidate) + ["reset"] + analyses() + ["destroy all"])
        return corner_figures(self.folder, self.corner, candidate, self.record.kit.loop_delay)


def alterations(candidate):
    return [f"alterparam {name} = {value:.6g}" for name, value in candidate.parameters().items()]


def mismatch_parts(seed, samples=readport.MISMATCH_SAMPLES, parts=MISMATCH_PARTS):
    """(seed, count) of each part of the mismatch samples."""
    if samples < parts or samples % parts:
        raise RefineError(f"{samples} mismatch samples do not split into {parts} parts")
    return [(seed + index, samples // parts) for index in range(parts)]


class MismatchProcess(CornerProcess):
    """Read stacks of one part of the mismatch samples, in one ngspice.

    ngspice draws new mismatch at every reset, so the seed is set again
    before each one and every candidate sees the same draw of samples.
    """

    def __init__(self, record, corner, folder, executable, seed, samples):
        super().__init__(record, corner, folder, executable)
        self.seed = seed
        self.samples = samples

    def deck(self, candidate):
        return mismatch_deck(self.record, self.corner, candidate, self.samples)

    def evaluate(self, candidate):
        figures = self.ask(alterations(candidate) + [f"setseed {self.seed}", "reset"]
                           + readport.mismatch_analysis(self.samples) + ["destroy all"])
        try:
            return readport.figures_from(figures, self.samples)
        except ReadPortError as error:
            raise EvaluationError(f"mismatch at {self.corner.name}: {error}") from None


class Engine:
    """One persistent ngspice per corner, at most cores of them busy at once."""

    def __init__(self, kit_name, folder=None, cores=CORES, record=None, seed=SEED):
        get_kit(kit_name)
        if not 1 <= cores <= CORES:
            raise RefineError(f"cores must lie from 1 to {CORES}, got {cores}")
        executable = shutil.which("ngspice")
        if executable is None:
            raise RefineError("ngspice is not on PATH")
        self.record = record if record is not None else load_kit(kit_name)
        self.corners = load_corners(kit_name)
        self.folder = Path(folder) if folder else DEFAULT_FOLDER / kit_name / "engine"
        self.cores = cores
        self.processes = {corner.name: CornerProcess(self.record, corner,
                                                     self.folder / corner.name, executable)
                          for corner in self.corners}
        slow = next((corner for corner in self.corners if corner.name == MISMATCH_CORNER), None)
        if slow is None:
            raise RefineError(f"{kit_name} has no corner {MISMATCH_CORNER} for the mismatch samples")
        self.mismatch = [MismatchProcess(self.record, slow, self.folder / f"mismatch{index}",
                                         executable, part_seed, count)
                         for index, (part_seed, count) in enumerate(mismatch_parts(seed))]
        self.pool = ThreadPoolExecutor(max_workers=cores)
        self.evaluations = 0
        self.restarts = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        self.pool.shutdown(wait=True)
        for process in self.processes.values():
            process.stop()
        for process in self.mismatch:
            process.stop()

    def _corner(self, process, candidate):
        failure = None
        for _ in range(RETRIES + 1):
            try:
                if not process.running:
                    if process.starts:
                        self.restarts += 1
                    process.start()
                return process.evaluate(candidate)
            except EvaluationError as error:
                failure = error
                process.stop()
        raise RefineError(f"evaluation of {candidate.label()} failed after {RETRIES} "
                          f"restart: {failure}")

    def evaluate(self, candidate, spread=True):
        """CornerFigures of candidate at every corner, by corner name, and the
        read-stack Spread of the mismatch samples, or None without spread."""
        futures = {name: self.pool.submit(self._corner, process, candidate)
                   for name, process in self.processes.items()}
        parts = ([self.pool.submit(self._corner, process, candidate) for process in self.mismatch]
                 if spread else [])
        result = {name: future.result() for name, future in futures.items()}
        currents = [current for part in parts for current in part.result()]
        try:
            spread = readport.stack_spread(currents) if spread else None
        except ReadPortError as error:
            raise RefineError(f"mismatch of {candidate.label()}: {error}") from None
        self.evaluations += 1
        return result, spread

    def figures(self, candidate):
        return self.evaluate(candidate, spread=False)[0]


# ---- Scores ----------------------------------------------------------------

@dataclass(frozen=True)
class Score:
    step: str
    candidate: Candidate
    figures: dict
    shortfalls: tuple           # (row, amount as a share of its scale)
    spread: object = None       # readport.Spread of the port step

    @property
    def feasible(self):
        return not self.shortfalls

    @property
    def binding(self):
        """True when a specification row or the beta floor is missed."""
        return any(row.startswith(BINDING) for row, _ in self.shortfalls)

    @property
    def shortfall(self):
        return sum(amount for _, amount in self.shortfalls)

    @property
    def primary(self):
        return self.candidate.ratio if self.step == "port" else 0.0

    @property
    def area(self):
        return self.candidate.core_area if self.step == "core" else self.candidate.area

    def key(self):
        return (self.binding, not self.feasible, round(self.shortfall, 9), self.primary,
                round(self.area, 6), self.candidate)

    def value(self):
        if not self.feasible:
            return PENALTY * (2 if self.binding else 1) + self.shortfall
        if self.step == "core":
            return self.area
        return self.primary + AREA_WEIGHT * self.area

    def worst(self, row):
        """Least value of a row over the corners, and its corner."""
        values = {name: getattr(figures, row) for name, figures in self.figures.items()}
        if any(value is None for value in values.values()):
            failed = [name for name, value in values.items() if value is None]
            return None, failed[0]
        name = min(values, key=values.get)
        return values[name], name


def choose(scores):
    """Best score whatever the order: feasible first, then VDD_cim, then area.

    When no candidate meets every row, the one that meets the specification
    rows and misses the read-port budgets by the least is taken, and its
    shortfalls are reported with it.
    """
    scores = list(scores)
    if not scores:
        raise RefineError("no candidates were scored")
    best = min(scores, key=Score.key)
    if best.binding:
        rows = ", ".join(row for row, _ in best.shortfalls[:3])
        raise RefineError(f"no feasible candidate in step {best.step} "
                          f"(closest misses {rows})")
    return best


def _short(shortfalls, row, value, floor, scale):
    if value is None:
        shortfalls.append((row, 1.0))
    elif value < floor:
        shortfalls.append((row, (floor - value) / scale))


def core_shortfalls(candidate, figures, floors):
    shortfalls = []
    if candidate.beta < BETA_FLOOR - 1e-9:
        shortfalls.append(("beta", (BETA_FLOOR - candidate.beta) / BETA_FLOOR))
    write = floors["write_margin"]
    for name, corner in figures.items():
        _short(shortfalls, f"write_margin at {name}", corner.write_margin,
               write + WRITE_GUARD, write)
        _short(shortfalls, f"6T read SNM at {name}", corner.read_snm_6t, 0.0, 0.1)
    return tuple(shortfalls)


@dataclass(frozen=True)
class ReadRows:
    """Read-port rows of one candidate at the swing chosen for it.

    swing is the least detector swing whose least step meets the kit's
    target at every corner. When none does, it is the swing that every
    corner reaches with the greatest least step. Each worst entry is
    (value, corner).
    """
    swing: float
    feasible_swing: bool
    least_step: tuple
    largest_step: tuple         # step less vdd / 16, greatest over the corners
    tracking: tuple             # greatest |tracking error| in steps, signed
    dip: tuple                  # least level of Q less the dip floor
    narrow_step: tuple          # least step with M7 at the minimum width
    mismatch: float             # steps at 3 sigma, k = 7


def read_rows(figures, spread, kit):
    lines = {name: corner.lines for name, corner in figures.items()}
    swing = readport.least_swing(lines, kit.step_target + STEP_GUARD)
    feasible = swing is not None
    if not feasible:
        reached = [swing for swing in readport.SWINGS
                   if all(entry.trip(swing) is not None for entry in lines.values())]
        if not reached:
            return ReadRows(readport.SWINGS[-1], False, (None, None), (None, None),
                            (None, None), (None, None), (None, None),
                            readport.mismatch_steps(spread.sigma) if spread else None)
        swing = max(reached, key=lambda value: readport.least_step(lines, value)[0])
    trips = {name: lines[name].trip(swing) for name in figures}
    over = {name: trips[name].step - LARGEST_SHARE * lines[name].vdd for name in figures}
    tracking = {name: trips[name].tracking for name in figures}
    dip = {name: corner.dip_margin - 0.5 * corner.hold_snm for name, corner in figures.items()}
    narrow = {name: trips[name].step * corner.narrow_share for name, corner in figures.items()}
    worst_tracking, _ = greatest({name: abs(value) for name, value in tracking.items()})
    return ReadRows(swing, feasible, readport.least_step(lines, swing),
                    greatest(over)[::-1], (tracking[worst_tracking], worst_tracking),
                    least(dip)[::-1], least(narrow)[::-1],
                    readport.mismatch_steps(spread.sigma) if spread else None)


def port_shortfalls(candidate, figures, spread, floors, kit):
    shortfalls = []
    width = M7_WIDTH_FACTOR * kit.min_width
    if candidate.w7 < width - 1e-9:
        shortfalls.append(("M7 width", (width - candidate.w7) / width))
    hold, write = floors["hold_snm"], floors["write_margin"]
    for name, corner in figures.items():
        if corner.hold_snm <= 0:
            shortfalls.append((f"hold eye at {name}", 1.0 - corner.hold_snm))
            continue
        _short(shortfalls, f"hold_snm at {name}", corner.hold_snm, hold + SNM_GUARD, hold)
        _short(shortfalls, f"hold_snm_vs_6t at {name}", corner.snm_excess,
               floors["hold_snm_vs_6t"] + SNM_GUARD, hold)
        _short(shortfalls, f"write_margin at {name}", corner.write_margin,
               write + WRITE_GUARD, write)
    _short(shortfalls, f"M7 overdrive at {OVERDRIVE_CORNER}",
           figures[OVERDRIVE_CORNER].overdrive, OVERDRIVE_FLOOR + OVERDRIVE_GUARD,
           OVERDRIVE_FLOOR)

    # read port on whole cells
    rows = read_rows(figures, spread, kit)
    target = kit.step_target
    step, corner = rows.least_step
    if step is None:
        shortfalls.append(("detector trip within the run", 1.0))
    else:
        _short(shortfalls, f"least step at {corner}", step, target + STEP_GUARD, target)
        over, corner = rows.largest_step
        _short(shortfalls, f"largest step at {corner}", -over, STEP_GUARD, target)
        error, corner = rows.tracking
        _short(shortfalls, f"tracking error at {corner}", -abs(error),
               -(TRACKING_LIMIT - TRACKING_GUARD), TRACKING_LIMIT)
        margin, corner = rows.dip
        _short(shortfalls, f"dip of Q at {corner}", margin, DIP_GUARD, hold)
        narrow, corner = rows.narrow_step
        _short(shortfalls, f"narrow M7 step at {corner}", -narrow,
               -(floors["rbl_step"] - STEP_GUARD), floors["rbl_step"])
    if spread is None:
        shortfalls.append(("read-port mismatch not sampled", 1.0))
    else:
        _short(shortfalls, f"read-port mismatch at {MISMATCH_CORNER}", -rows.mismatch,
               -(MISMATCH_LIMIT - MISMATCH_GUARD), MISMATCH_LIMIT)
    return tuple(shortfalls)


# ---- Searches --------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    name: str
    lower: float
    upper: float
    start: float


class Search:
    """Scores candidates of one step, each once, and keeps every score."""

    def __init__(self, engine, step, base, variables, floors):
        if step not in ("core", "port"):
            raise RefineError(f"unknown step '{step}'")
        self.engine = engine
        self.step = step
        self.base = base
        self.variables = tuple(variables)
        self.floors = floors
        self.scores = {}
        self.limit = None
        self.calls = 0

    def candidate(self, values):
        values = dict(zip((variable.name for variable in self.variables), values))
        base = self.base
        if self.step == "core":
            access = snap(values["w5"])
            # pull-down width rounded up, so that the grid keeps beta at its floor
            pull_down = math.ceil(round(values["beta"] * access * base.l1 / base.l5 / SIZE_GRID, 6))
            return dataclasses.replace(base, w1=snap(pull_down * SIZE_GRID), w5=access,
                                       w2=snap(values["w2"]))
        return dataclasses.replace(base, w7=snap(values["w7"]), l7=snap(values["l7"]),
                                   w8=snap(values["w8"]), l8=snap(values["l8"]),
                                   ratio=snap(values["ratio"], RATIO_GRID))

    def score(self, candidate):
        if candidate in self.scores:
            return self.scores[candidate]
        figures, spread = self.engine.evaluate(candidate, spread=self.step == "port")
        if self.step == "core":
            shortfalls = core_shortfalls(candidate, figures, self.floors)
        else:
            shortfalls = port_shortfalls(candidate, figures, spread, self.floors,
                                         self.engine.record.kit)
        result = Score(self.step, candidate, figures, shortfalls, spread)
        self.scores[candidate] = result
        return result

    def objective(self, values):
        if self.limit is not None:
            if self.calls >= self.limit:
                raise SearchLimit()
            self.calls += 1
        return self.score(self.candidate(values)).value()

    def global_search(self, trials, seed):
        import optuna
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=seed)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.enqueue_trial({variable.name: variable.start for variable in self.variables})

        def trial_value(trial):
            return self.objective([trial.suggest_float(variable.name, variable.lower,
                                                       variable.upper)
                                   for variable in self.variables])

        study.optimize(trial_value, n_trials=trials)

    def local_search(self, iterations):
        """Bounded Powell search from the best score so far, on unit-scaled values."""
        from scipy.optimize import minimize
        best = choose(self.scores.values()) if self.scores else None
        start = self.values_of(best.candidate) if best else [v.start for v in self.variables]
        spans = [variable.upper - variable.lower for variable in self.variables]

        def unscaled(unit):
            return [variable.lower + share * span
                    for variable, share, span in zip(self.variables, unit, spans)]

        unit_start = [(value - variable.lower) / span if span else 0.0
                      for value, variable, span in zip(start, self.variables, spans)]
        unit_start = numpy.clip(unit_start, 0.0, 1.0)
        self.limit, self.calls = iterations, 0
        try:
            minimize(lambda unit: self.objective(unscaled(unit)), unit_start, method="Powell",
                     bounds=[(0.0, 1.0)] * len(self.variables),
                     options={"maxfev": iterations, "xtol": 1e-3, "ftol": 1e-9})
        except SearchLimit:
            pass
        finally:
            self.limit = None

    def grid_descent(self, evaluations):
        """One grid step at a time on each variable while the best improves.

        Powell stalls on the size grid, so this ends the search by trying each
        neighbour of the best candidate, up to a count of new evaluations.
        """
        best = self.best()
        budget = evaluations
        improved = True
        while improved and budget > 0:
            improved = False
            for index, variable in enumerate(self.variables):
                step = RATIO_GRID if variable.name == "ratio" else SIZE_GRID
                for direction in (-1.0, 1.0):
                    values = self.values_of(best.candidate)
                    values[index] = min(max(values[index] + direction * step, variable.lower),
                                        variable.upper)
                    candidate = self.candidate(values)
                    if candidate == best.candidate:
                        continue
                    if candidate not in self.scores:
                        if budget <= 0:
                            return
                        budget -= 1
                    score = self.score(candidate)
                    if not score.binding and score.key() < best.key():
                        best, improved = score, True
                        break

    def values_of(self, candidate):
        if self.step == "core":
            return [candidate.beta, candidate.w5, candidate.w2][:len(self.variables)]
        return [getattr(candidate, variable.name) for variable in self.variables]

    def best(self):
        return choose(self.scores.values())


def core_variables(bounds, base):
    return (Variable("beta", BETA_FLOOR, bounds["M1.w"].upper / bounds["M5.w"].lower,
                     max(base.beta, BETA_FLOOR)),
            Variable("w5", bounds["M5.w"].lower, bounds["M5.w"].upper, base.w5),
            Variable("w2", bounds["M2.w"].lower, bounds["M2.w"].upper, base.w2))


def port_variables(bounds, base, kit):
    def variable(name, bound, start):
        entry = bounds[bound]
        return Variable(name, entry.lower, entry.upper, min(max(start, entry.lower), entry.upper))

    return (variable("w7", "M7.w", base.w7), variable("l7", "M7.l", base.l7),
            variable("w8", "M8.w", base.w8), variable("l8", "M8.l", base.l8),
            variable("ratio", "vdd_cim_ratio", base.ratio))


@dataclass(frozen=True)
class Settings:
    seed: int = SEED
    cores: int = CORES
    core_trials: int = CORE_TRIALS
    core_iterations: int = CORE_ITERATIONS
    port_trials: int = PORT_TRIALS
    port_iterations: int = PORT_ITERATIONS
    port_polish: int = PORT_POLISH


@dataclass(frozen=True)
class Result:
    kit: str
    settings: Settings
    start: Candidate
    core: Score
    port: Score
    core_count: int
    port_count: int
    evaluations: int
    restarts: int


def refine(engine, bounds, settings=Settings(), log=None):
    """Step one sizes the core as a 6T, step two the read port and VDD_cim."""
    floors = spec_floors(engine.record.kit.name)
    start = from_record(engine.record)

    # step one, core
    core = Search(engine, "core", start, core_variables(bounds, start), floors)
    core.global_search(settings.core_trials, settings.seed)
    core.local_search(settings.core_iterations)
    core_best = core.best()
    if log:
        log(f"core: {len(core.scores)} candidates, best {core_best.candidate.label()}")

    # step two, read port and VDD_cim on the frozen core
    base = dataclasses.replace(start, w1=core_best.candidate.w1, w2=core_best.candidate.w2,
                               w5=core_best.candidate.w5)
    port = Search(engine, "port", base, port_variables(bounds, base, engine.record.kit), floors)
    port.global_search(settings.port_trials, settings.seed)
    port.local_search(settings.port_iterations)
    port.grid_descent(settings.port_polish)
    port_best = port.best()
    if log:
        log(f"port: {len(port.scores)} candidates, best {port_best.candidate.label()}")
    return Result(engine.record.kit.name, settings, start, core_best, port_best,
                  len(core.scores), len(port.scores), engine.evaluations, engine.restarts)


# ---- Design runs ---------------------------------------------------------

def tracking_run(record, candidate, corners, folder, narrow=False):
    """CornerFigures at every corner with a third line of tied-gate replicas.

    One fresh ngspice -b run per corner, in its own folder. The lines
    figures then hold the tracking error of the tied replica beside that of
    the matched one (design review R11). With narrow, the array cells carry
    the narrow read pull-down fault.
    """
    results = {}
    for corner in corners:
        place = Path(folder) / corner.name
        for name in (BUTTERFLY_FILE, RAMP_FILE, readport.BENCH_FILE):
            (place / name).unlink(missing_ok=True)
        control = "\n".join(analyses(tied=True))
        run(corner_deck(record, corner, candidate, control, tied=True, narrow=narrow), place,
            record.kit)
        results[corner.name] = corner_figures(place, corner, candidate,
                                              record.kit.loop_delay, tied=True)
    return results


# ---- Record ----------------------------------------------------------------

TEN_T = "# ---- 10T read buffer"


def _device(name, kind, width, length):
    return [f"[device.{name}]", f'type = "{kind}"', f"w    = {width:.2f}", f"l    = {length:.2f}", ""]


def command_line(kit_name, settings):
    command = f"python -m temsa.refine --kit {kit_name} --seed {settings.seed}"
    if settings != Settings(seed=settings.seed):
        command += (f" --cores {settings.cores} --core-trials {settings.core_trials}"
                    f" --core-iterations {settings.core_iterations}"
                    f" --port-trials {settings.port_trials}"
                    f" --port-iterations {settings.port_iterations}"
                    f" --port-polish {settings.port_polish}")
    return command


def record_text(record, result):
    """Record text in the layout of the current record, 10T tables kept as they are."""
    candidate = result.port.candidate
    floors = spec_floors(record.kit.name)
    tt = result.port.figures[NOMINAL]
    slow = result.port.figures[OVERDRIVE_CORNER]
    rows = {row: result.port.worst(attribute) for row, attribute in
            (("hold_snm", "hold_snm"), ("hold_snm_vs_6t", "snm_excess"),
             ("write_margin", "write_margin"))}
    settings = result.settings
    name = f"{record.kit.name}.toml"
    header = (f"Written by {command_line(record.kit.name, settings)}. Widths and lengths in um. "
              "Every netlist, bench and layout of the kit reads this file.")
    search = (f"The core was searched first for the least area, with beta at least "
              f"{BETA_FLOOR:g} and the write margin {WRITE_GUARD * 1e3:g} mV over "
              f"{floors['write_margin'] * 1e3:g} mV at every corner, and then frozen. M7, M8 "
              f"and the VDD_cim ratio were then searched for the least VDD_cim with both "
              f"hold SNM rows {SNM_GUARD * 1e3:g} mV clear and every read-port row of the "
              f"whole-cell bench and the mismatch samples met at every corner, then for the "
              f"least area. Worst rows of the search over the five corners:")
    lines = ["# " + "-" * 76,
             f"# {name:<13} {record.kit.name.upper()} sizing record of the 8T bitcell",
             "# " + "-" * 76]
    lines += ["# " + line for line in textwrap.wrap(header, 76)]
    lines += ["#"] + ["# " + line for line in textwrap.wrap(search, 76)] + ["#"]
    for row, (value, corner) in rows.items():
        lines.append(f"#   {row:<15} {value * 1e3:7.1f} mV  {corner}")
    read = read_rows(result.port.figures, result.port.spread, record.kit)
    lines += read_lines(read, result.port.spread, prefix="#   ")
    if not result.port.feasible:
        lines += ["#", "# No candidate met every read-port budget. Missed by the chosen one, as a",
                  "# share of each row's scale:"]
        lines += [f"#   {row:<36} {amount:.3f}" for row, amount in result.port.shortfalls]
    lines += ["",
              f'kit            = "{record.kit.name}"',
              f"vdd            = {record.vdd:.2f}",
              f"vdd_cim_ratio  = {candidate.ratio:.3f}",
              f"detector_swing = {read.swing:.2f}",
              'origin         = "two-step search of the refine engine"',
              "",
              "# ---- Storage core " + "-" * 58,
              ""]
    for device in CORE:
        lines += _device(device, record.devices[device].type, *candidate.size(device))
    port = (f"M7 is at least {M7_WIDTH_FACTOR} minimum widths. At VDD_cim the read stack "
            f"carries {tt.read_current * 1e6:.1f} uA at tt, and M7 is "
            f"{slow.overdrive * 1e3:.0f} mV over threshold at {OVERDRIVE_CORNER}. The detector "
            f"swing is a share of vdd, the least that gives every corner a step of "
            f"{(record.kit.step_target + STEP_GUARD) * 1e3:g} mV with a loop of "
            f"{record.kit.loop_delay * 1e12:g} ps.")
    lines += ["# ---- Read port " + "-" * 61]
    lines += ["# " + line for line in textwrap.wrap(port, 76)] + [""]
    for device in ("M7", "M8"):
        lines += _device(device, record.devices[device].type, *candidate.size(device))

    old = record.path.read_text()
    if TEN_T in old:
        lines.append(old[old.index(TEN_T):].rstrip("\n"))
    else:
        for device in ("M9", "M10"):
            if device in record.devices:
                entry = record.devices[device]
                lines += _device(device, entry.type, entry.w, entry.l)
    return "\n".join(lines).rstrip("\n") + "\n"


def write_record(text, path):
    """Checks the text with the record reader, then puts it in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(path.name + ".new")
    staging.write_text(text)
    try:
        load(staging)
    except RecordError as error:
        staging.unlink()
        raise RefineError(f"refined record does not load: {error}") from None
    staging.replace(path)
    return path


# ---- Benchmark -------------------------------------------------------------

def benchmark_candidates(record, count, seed):
    """count candidates around the record's start, drawn with a fixed seed."""
    generator = numpy.random.default_rng(seed)
    start = from_record(record)
    candidates = []
    for _ in range(count):
        candidates.append(dataclasses.replace(
            start, w7=snap(generator.uniform(start.w7, 1.5 * start.w7)),
            l7=snap(generator.uniform(0.8 * start.l7, 1.2 * start.l7)),
            ratio=snap(generator.uniform(start.ratio - 0.06, start.ratio + 0.02), RATIO_GRID)))
    return candidates


def fresh_corner(record, corner, candidate, folder):
    """CornerFigures of one corner from one ngspice -b run in folder."""
    folder = Path(folder)
    for name in (BUTTERFLY_FILE, RAMP_FILE, readport.BENCH_FILE):
        (folder / name).unlink(missing_ok=True)
    control = "\n".join(analyses())
    run(corner_deck(record, corner, candidate, control), folder, record.kit)
    return corner_figures(folder, corner, candidate, record.kit.loop_delay)


def fresh_spread(record, corner, candidate, folder, seed=SEED,
                 samples=readport.MISMATCH_SAMPLES):
    """Spread of the mismatch samples from ngspice -b runs in folder, in the
    parts and with the seeds of the engine."""
    currents = []
    for index, (part_seed, count) in enumerate(mismatch_parts(seed, samples)):
        control = "\n".join([f"setseed {part_seed}", "reset",
                             *readport.mismatch_analysis(count)])
        deck = mismatch_deck(record, corner, candidate, count)
        deck = deck.replace("\n.end\n", f"\n.control\n{control}\n.endc\n.end\n")
        currents += readport.figures_from(run(deck, Path(folder) / f"part{index}", record.kit),
                                          count)
    return readport.stack_spread(currents)


def fresh_figures(record, corners, candidate, folder, pool, seed=SEED):
    """One ngspice -b run per corner and one for the mismatch samples, the
    models loaded by each."""
    slow = next(corner for corner in corners if corner.name == MISMATCH_CORNER)
    spread = pool.submit(fresh_spread, record, slow, candidate, Path(folder) / "mismatch", seed)
    figures = dict(pool.map(lambda corner: (corner.name, fresh_corner(
        record, corner, candidate, Path(folder) / corner.name)), corners))
    return figures, spread.result()


def benchmark(kit_name, count, folder, cores=CORES, seed=SEED):
    record = load_kit(kit_name)
    candidates = benchmark_candidates(record, count, seed)
    folder = Path(folder)

    begin = time.perf_counter()
    with Engine(kit_name, folder / "persistent", cores, record, seed) as engine:
        persistent = [engine.evaluate(candidates[0])]
        loaded = time.perf_counter()
        persistent += [engine.evaluate(candidate) for candidate in candidates[1:]]
    persistent_seconds = time.perf_counter() - begin
    # the first evaluation carries the model loads
    steady_seconds = time.perf_counter() - loaded

    begin = time.perf_counter()
    with ThreadPoolExecutor(max_workers=cores) as pool:
        fresh = [fresh_figures(record, engine.corners, candidate, folder / "fresh", pool, seed)
                 for candidate in candidates]
    fresh_seconds = time.perf_counter() - begin

    difference = 0.0
    sigma = 0.0
    for (one, one_spread), (two, two_spread) in zip(persistent, fresh):
        sigma = max(sigma, abs(one_spread.sigma - two_spread.sigma))
        for name in one:
            for row in ("hold_snm", "read_snm_6t", "write_margin", "read_current"):
                first, second = getattr(one[name], row), getattr(two[name], row)
                if (first is None) != (second is None):
                    raise RefineError(f"{row} at {name}: one engine failed the write")
                if first is not None and row != "read_current":
                    difference = max(difference, abs(first - second))
            lines = (one[name].lines, two[name].lines)
            if len(lines[0].trips) != len(lines[1].trips):
                raise RefineError(f"{name}: the engines reach different detector swings")
            difference = max([difference, abs(lines[0].q_least - lines[1].q_least)]
                             + [abs(first.step - second.step)
                                for first, second in zip(lines[0].trips, lines[1].trips)])
    return {"count": count, "cores": cores, "persistent_seconds": persistent_seconds,
            "fresh_seconds": fresh_seconds,
            "persistent_rate": 60 * count / persistent_seconds,
            "fresh_rate": 60 * count / fresh_seconds,
            "steady_rate": 60 * (count - 1) / steady_seconds if count > 1 else None,
            "ratio": fresh_seconds / persistent_seconds, "difference": difference,
            "sigma_difference": sigma}


# ---- Entry -----------------------------------------------------------------

def read_lines(read, spread, prefix=""):
    """Read-port rows of a candidate as text lines."""
    lines = [f"{prefix}{'detector swing':<22} {read.swing:7.2f} vdd"
             + ("" if read.feasible_swing else "  (no swing meets the step target)")]
    for label, (value, corner), scale, unit in (
            ("least step", read.least_step, 1e3, "mV"),
            ("largest step - vdd/16", read.largest_step, 1e3, "mV"),
            ("tracking error", read.tracking, 1, "step"),
            ("dip of Q over floor", read.dip, 1e3, "mV"),
            ("narrow M7 step", read.narrow_step, 1e3, "mV")):
        shown = "missing" if value is None else f"{value * scale:7.3g}"
        lines.append(f"{prefix}{label:<22} {shown:>7} {unit:<4} {corner}")
    if spread is not None:
        lines.append(f"{prefix}{'read-port mismatch':<22} {read.mismatch:7.3f} step "
                     f"{MISMATCH_CORNER}, sigma {spread.sigma * 100:.2f} % of "
                     f"{spread.samples} samples")
    return lines


def format_result(result):
    lines = [f"seed {result.settings.seed}, {result.settings.cores} cores, "
             f"{result.core_count} core and {result.port_count} port candidates, "
             f"{result.evaluations} evaluations, {result.restarts} restarts",
             "",
             f"{'value':<14}{'start':>9}{'refined':>9}"]
    for field in dataclasses.fields(Candidate):
        lines.append(f"{field.name:<14}{getattr(result.start, field.name):>9.3f}"
                     f"{getattr(result.port.candidate, field.name):>9.3f}")
    lines += ["", f"{'corner':<9}{'hold mV':>9}{'excess mV':>11}{'write mV':>10}"
                  f"{'read uA':>9}{'M7 od mV':>10}"]
    for name, corner in result.port.figures.items():
        write = "fails" if corner.write_margin is None else f"{corner.write_margin * 1e3:.1f}"
        lines.append(f"{name:<9}{corner.hold_snm * 1e3:>9.1f}{corner.snm_excess * 1e3:>11.1f}"
                     f"{write:>10}{corner.read_current * 1e6:>9.2f}{corner.overdrive * 1e3:>10.0f}")
    for row, attribute in (("hold_snm", "hold_snm"), ("hold_snm_vs_6t", "snm_excess"),
                           ("write_margin", "write_margin")):
        value, corner = result.port.worst(attribute)
        lines.append(f"worst {row} {value * 1e3:.1f} mV at {corner}")
    lines.append(f"area proxy {result.start.area:.3f} to {result.port.candidate.area:.3f} um2")
    read = read_rows(result.port.figures, result.port.spread, get_kit(result.kit))
    lines += read_lines(read, result.port.spread)
    if not result.port.feasible:
        lines.append("missed budgets: " + ", ".join(f"{row} ({amount:.3f})"
                                                   for row, amount in result.port.shortfalls))
    lines += ["", f"{'corner':<9}{'window ps':>10}{'step mV':>9}{'track':>8}{'Q least V':>11}"
                  f"{'narrow':>8}"]
    for name, corner in result.port.figures.items():
        trip = corner.lines.trip(read.swing)
        if trip is None:
            lines.append(f"{name:<9}{'no trip':>10}")
            continue
        lines.append(f"{name:<9}{trip.window * 1e12:>10.0f}{trip.step * 1e3:>9.1f}"
                     f"{trip.tracking:>8.3f}{corner.lines.q_least:>11.3f}"
                     f"{corner.narrow_share:>8.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None, prog="temsa size"):
    parser = argparse.ArgumentParser(prog=prog, description="two-step sizing refinement")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", help="refined record, default sizing/KIT.toml")
    parser.add_argument("--folder", help="run folder, default build/refine/KIT")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--core-trials", type=int, default=CORE_TRIALS)
    parser.add_argument("--core-iterations", type=int, default=CORE_ITERATIONS)
    parser.add_argument("--port-trials", type=int, default=PORT_TRIALS)
    parser.add_argument("--port-iterations", type=int, default=PORT_ITERATIONS)
    parser.add_argument("--port-polish", type=int, default=PORT_POLISH)
    parser.add_argument("--benchmark", type=int, metavar="N",
                        help="time N candidates on both engines instead of searching")
    arguments = parser.parse_args(argv)
    try:
        get_kit(arguments.kit)
        folder = Path(arguments.folder) if arguments.folder else DEFAULT_FOLDER / arguments.kit
        if arguments.benchmark is not None:
            if arguments.benchmark < 1:
                raise RefineError("--benchmark needs at least one candidate")
            figures = benchmark(arguments.kit, arguments.benchmark, folder / "benchmark",
                                arguments.cores, arguments.seed)
            lines = [f"{figures['count']} candidates at five corners, {figures['cores']} cores",
                     f"persistent  {figures['persistent_seconds']:8.1f} s  "
                     f"{figures['persistent_rate']:7.1f} evaluations per minute",
                     f"fresh       {figures['fresh_seconds']:8.1f} s  "
                     f"{figures['fresh_rate']:7.1f} evaluations per minute",
                     f"ratio       {figures['ratio']:8.2f}"]
            if figures["steady_rate"]:
                lines.append(f"persistent after its first evaluation "
                             f"{figures['steady_rate']:.1f} evaluations per minute")
            lines.append(f"largest figure difference {figures['difference'] * 1e3:.3f} mV")
            lines.append(f"largest read-stack sigma difference "
                         f"{figures['sigma_difference'] * 100:.4f} % of the mean")
            print("\n".join(lines))
            return 0

        settings = Settings(arguments.seed, arguments.cores, arguments.core_trials,
                            arguments.core_iterations, arguments.port_trials,
                            arguments.port_iterations, arguments.port_polish)
        out = Path(arguments.out) if arguments.out else ROOT / "sizing" / f"{arguments.kit}.toml"
        record = load_kit(arguments.kit)
        bounds = {entry.name: entry for entry in first_order(arguments.kit, folder / "first_order").bounds}
        with Engine(arguments.kit, folder / "engine", settings.cores, record,
                    settings.seed) as engine:
            result = refine(engine, bounds, settings,
                            log=lambda text: print(text, file=sys.stderr))
        text = record_text(record, result)
        write_record(text, out)
    except (KitError, RecordError, DeviceError, FirstOrderError, SpiceError, SpiceDataError,
            ReadPortError, RefineError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(format_result(result), end="")
    print(f"record written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(prog="python -m temsa.refine"))
