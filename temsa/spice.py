# ----------------------------------------------------------------------------
# spice.py   batch ngspice runs in their own folders
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

from temsa.kits import get_kit

# Decks print figures as "@name = value"; every other line is ngspice's own.
FIGURE = re.compile(r"^@([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b|failed|could not find|unknown (?:subckt|model|device)|singular matrix|"
                   r"timestep too small|no such vector", re.IGNORECASE)

SPICEINIT = "set num_threads=1\n"

# ---- Sign-off start-up -----------------------------------------------------
# The start-up lines that signoff gives ngspice, for runs set beside its
# samples. Under ngbehavior=hsa one seed draws other mismatch values than on a
# plain start. On SG13G2 signoff loads the kit's osdi models itself, so there
# the kit's own start-up file is kept and only the generic lines are added.

SIGNOFF_SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
SIGNOFF_KIT_LINES = {
    "sky130": ("set ngbehavior=hsa",),
    "sg13g2": (),
}


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return root


def model_header(kit_name, process, temp, mismatch=False):
    """The model load and temperature of one corner, for the top of a deck."""
    kit = get_kit(kit_name)
    if process not in kit.corners:
        raise SpiceError(f"{kit.name} has no process corner '{process}'")
    library = kit.model_library.replace("$PDK_ROOT", pdk_root())
    if not Path(library).is_file():
        raise SpiceError(f"model library {library} not found")
    section = (kit.mismatch_section if mismatch else kit.section).format(process=process)
    return f".lib {library} {section}\n.temp {float(temp):g}\n"


def start_lines(kit, signoff_start=False):
    """The project's own start-up lines, or signoff's for kit."""
    if not signoff_start:
        return SPICEINIT
    if kit.name not in SIGNOFF_KIT_LINES:
        raise SpiceError(f"signoff's start-up lines of {kit.name} are not known")
    return "\n".join(SIGNOFF_SPICEINIT + SIGNOFF_KIT_LINES[kit.name]) + "\n"


def prepare(folder, kit, signoff_start=False):
    """Start-up file of kit in folder, and the environment of an ngspice run
    there; signoff_start writes signoff's start-up lines in place of the
    project's own."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = start_lines(kit, signoff_start)
    if kit.spiceinit:
        path = Path(kit.spiceinit.replace("$PDK_ROOT", pdk_root()))
        if not path.is_file():
            raise SpiceError(f"ngspice start-up file {path} of {kit.name} not found")
        text = path.read_text() + "\n" + text
    (folder / ".spiceinit").write_text(text)
    return dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=pdk_root(), **dict(kit.environment))


def run(deck, folder, kit, expected=(), may_miss=(), signoff_start=False):
    """Runs one deck of kit with ngspice in folder and returns its @figures.

    Every name in expected must be printed unless it is in may_miss. Any
    error line, a failed measurement, an unparsed @ line or a non-zero exit
    fails the run. signoff_start starts ngspice as signoff does, see prepare.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    environment = prepare(folder, kit, signoff_start)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)

    figures = {}
    problems = []
    for number, line in enumerate(output.splitlines(), 1):
        text = line.strip()
        if text.startswith("@"):
            match = FIGURE.match(text)
            if not match:
                problems.append(f"line {number}: unparsed figure line '{text}'")
                continue
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                problems.append(f"line {number}: '{value}' is not a number")
            continue
        if ERROR.search(text) and not any(name in text for name in may_miss):
            problems.append(f"line {number}: {text}")

    if result.returncode != 0:
        problems.append(f"ngspice exited with {result.returncode}")
    missing = [name for name in expected if name not in figures and name not in may_miss]
    if missing:
        problems.append("not printed: " + ", ".join(missing))
    if problems:
        shown = "; ".join(problems[:5])
        raise SpiceError(f"ngspice run in {folder} failed: {shown}")
    return figures
