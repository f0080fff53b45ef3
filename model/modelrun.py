# ---------------------------------------------------------------------------
# modelrun.py    running the behavioural model decks and reading them back
# ---------------------------------------------------------------------------
"""Shared helpers of the model sweeps: parameter files, ngspice runs, logs.

model/sweeps.py and model/tlp.py write one deck a run into a folder of
their own, run ngspice there and read what it wrote. A run that fails or
cannot be measured raises MeasureError with the reason, which the caller
records against the run instead of dropping it.
"""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402,F401

MODEL_NETLIST = os.path.join(ROOT, "model", "nicrail_model.sp")
HBM_SOURCE    = os.path.join(ROOT, "benches", "hbm.inc")
DEFAULT_OSDI  = os.path.join(ROOT, "build", "model", "nicrail.osdi")

# At most two ngspice processes at once.
MAX_JOBS = 2

# The model's fixture: the loads of benches/zap_model.sp, 100 pF of core
# decoupling and the 2.0 pF pad loads.
FIXTURE = """\
.subckt nicrail_model_fixture PAD0 PAD1 VDD VSS
Xdut     PAD0 PAD1 VDD VSS nicrail_model
Cdecap   VDD  VSS  100p
Cload0   PAD0 VSS  2.0p
Cload1   PAD1 VSS  2.0p
.ends nicrail_model_fixture
"""

PINS = ("PAD0", "PAD1", "VDD", "VSS")


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def param_names(text):
    """Names set by the .param lines of a netlist text, continuations included."""
    names = set()
    in_param = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".param":
            in_param = True
            body = stripped[len(".param"):]
        elif stripped.startswith("+") and in_param:
            body = stripped[1:]
        else:
            in_param = False
            continue
        body = re.sub(r"\{[^}]*\}", "0", body)
        names.update(name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", body))
    return names


def model_param_uses(text):
    """Names that the model netlist takes in braces, {name}."""
    return {name.lower() for name in re.findall(r"\{\s*([A-Za-z_]\w*)\s*\}", text)}


def check_param_file(path, netlist=MODEL_NETLIST):
    """Fail unless `path` sets every parameter that the model netlist uses."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such parameter file")
    with open(path) as handle:
        given = param_names(handle.read())
    with open(netlist) as handle:
        needed = model_param_uses(handle.read())
    missing = sorted(needed - given)
    if missing:
        raise MeasureError(f"{path} does not set {', '.join(missing)}, which "
                           f"{os.path.relpath(netlist, ROOT)} uses")


def describe_file(path):
    """Path relative to the project where it lies inside it, and a short checksum."""
    with open(path, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()[:12]
    return shown_path(path), digest


def revision():
    """Short commit of the work tree, and whether it has changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    if status.strip():
        return f"revision {commit} (work tree with uncommitted changes)"
    return f"revision {commit}"


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

# Lines of an ngspice log that void a run. Warnings do not.
FAILURE_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"\berrors? occurred\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is out of bounds", re.IGNORECASE),
)


def log_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    starts = [match.start() for pattern in FAILURE_PATTERNS for match in [pattern.search(text)]
              if match]
    if not starts:
        return None
    first = min(starts)
    start = text.rfind("\n", 0, first) + 1
    end = text.find("\n", first)
    return text[start:end if end >= 0 else len(text)].strip()


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, names):
    """Values of `names` from the "name = number" lines of an ngspice log.

    Each name must be printed exactly once, as a finite number. Lines that
    meas writes, "name = number at= ..." or "from= ...", are not taken, so
    only echo lines count.
    """
    values = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not lines:
            raise MeasureError(f"{name} was not printed")
        if len(lines) > 1:
            raise MeasureError(f"{name} was printed {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise MeasureError(f"{name} is not a number: {lines[0]}")
        value = float(lines[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


def check_span(time, stop, tolerance=1e-3):
    """Fail unless a record starts at zero and reaches `stop`."""
    if time[0] > tolerance * stop:
        raise MeasureError(f"the record starts at {time[0]:g} s, not at 0")
    if time[-1] < stop * (1.0 - tolerance):
        raise MeasureError(f"the record ends at {time[-1]:g} s, short of {stop:g} s")
    if any(later <= earlier for earlier, later in zip(time[:-1], time[1:])):
        raise MeasureError("the record's time does not rise")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def model_parser(description, name):
    """Arguments that every model sweep takes, with its run folder and doc named by `name`."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("params", help="model parameter file, e.g. model/defaults.inc")
    parser.add_argument("--osdi", default=DEFAULT_OSDI, help="compiled model")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", name),
                        help="run folder of the model runs")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", f"{name}.rst"),
                        help="datasheet section to write")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                        help="ngspice processes at once")
    return parser


def check_inputs(params, osdi):
    check_param_file(params)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{osdi}: no compiled model, run make model")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_deck(folder, text):
    """Write deck.sp into `folder`, run ngspice there, and return its log.

    Fails on a non-zero exit or a log line that voids the run.
    """
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "deck.sp")
    log = os.path.join(folder, "run.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise MeasureError(f"ngspice could not start: {error}") from None
    with open(log) as handle:
        log_text = handle.read()
    failure = log_failure(log_text)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}"
                           + (f": {failure}" if failure else ""))
    if failure:
        raise MeasureError(f"ngspice: {failure}")
    return log_text


def run_all(jobs, work, count=1):
    """Call work(job) for every job, `count` at a time (at most MAX_JOBS).

    Returns the results in the order of the jobs. work must catch its own
    failures and return them as results.
    """
    count = max(1, min(int(count), MAX_JOBS))
    if count == 1:
        return [work(job) for job in jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(work, jobs))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck_header(title, params):
    """Title, options and includes of a model deck, all paths absolute."""
    return (f"* {title}\n"
            ".option reltol=1e-4 method=gear\n"
            f".include {MODEL_NETLIST}\n"
            f".include {os.path.abspath(params)}\n")


def pin_wiring(driven, grounded, source_node):
    """Meter from `source_node` into the driven pin, the grounded pin to node 0
    through 1 mohm, and every other pin floating through 1 Gohm."""
    if driven not in PINS or grounded not in PINS or driven == grounded:
        raise MeasureError(f"not a pin pair: {driven} to {grounded}")
    lines = [f"Vmeter   {source_node} {driven} 0",
             "Xfix     PAD0 PAD1 VDD VSS nicrail_model_fixture",
             f"Rground  {grounded} 0 1m"]
    for pin in PINS:
        if pin not in (driven, grounded):
            lines.append(f"Rfloat_{pin.lower():<4} {pin} 0 1g")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Text of the records
# ---------------------------------------------------------------------------

def simple_table(header, rows):
    """An RST simple table of strings, columns as wide as their widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def shown_path(path):
    """A path relative to the project where it lies inside it."""
    absolute = os.path.abspath(path)
    if absolute.startswith(ROOT + os.sep):
        return os.path.relpath(absolute, ROOT)
    return absolute


def provenance(params, script, argv, out):
    """What made a run: parameter file, model sources, revision, command."""
    params_shown, digest = describe_file(params)
    sources = [describe_file(os.path.join(ROOT, "model", name))
               for name in ("nicrail.va", "nicrail_model.sp")]
    python = shown_path(sys.executable)
    if os.path.isabs(python):
        python = "python3"
    return {"params": params_shown, "params_sha": digest, "sources": sources,
            "revision": revision(), "out": shown_path(out),
            "command": " ".join([python, script, *argv])}


class Document:
    """An RST document built paragraph by paragraph, lines wrapped at 74."""

    def __init__(self):
        self.parts = []

    def title(self, text):
        rule = "=" * len(text)
        self.parts.append(f"{rule}\n{text}\n{rule}\n")

    def heading(self, text, rule):
        self.parts.append(f"{text}\n{rule * len(text)}\n")

    def para(self, text):
        self.parts.append(textwrap.fill(text, width=74, break_on_hyphens=False) + "\n")

    def bullets(self, items):
        self.parts.append("".join(textwrap.fill(item, width=74, initial_indent="- ",
                                                subsequent_indent="  ",
                                                break_on_hyphens=False) + "\n"
                                  for item in items))

    def literal(self, text):
        self.parts.append("".join(f"    {line}\n" for line in text.splitlines()))

    def raw(self, text):
        self.parts.append(text if text.endswith("\n") else text + "\n")

    def provenance(self, made, target):
        sources = ", ".join(f"{name} (sha256 {digest})" for name, digest in made["sources"])
        self.para("Every figure in this section comes from the behavioural model, "
                  f"{sources}, with the parameter file ``{made['params']}`` (sha256 "
                  f"{made['params_sha']}), unless it is named as extracted. The "
                  "run that wrote this section was made at "
                  f"{made['revision']} by")
        self.literal(f"make {target} MODEL_PARAMS={made['params']}")
        self.para("which runs")
        self.literal(made["command"])

    def text(self):
        return "\n".join(self.parts)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())
