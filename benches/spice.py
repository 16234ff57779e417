"""ngspice runs for the command benches, under signoff or from make."""

import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quollsynth.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
LEAF_CELLS = ["qs_bias", "qs_ringbias", "qs_vco", "qs_buffer", "qs_prescaler", "qs_div23", "qs_resync",
              "qs_pfd", "qs_sampler", "qs_pump", "qs_filter"]

# Lines that void a run. ngspice keeps a failed .meas's old value and can exit 0 after an
# aborted ASAP7 transient, so the log is read rather than the exit code alone.
FATAL = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    # A stepping method that fails hands over to the next one; only the final failure counts,
    # and ngspice reports that as an error and an abort, which the other patterns catch.
    re.compile(r"^(?!.*\b(dynamic gmin|true gmin|gmin|source) stepping failed).*\bfailed\b",
               re.IGNORECASE | re.MULTILINE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unable to find definition", re.IGNORECASE),
]


# The stacked bias core has operating points at -40 C that plain Newton, gmin stepping and
# source stepping miss (NaN on every node). A 10 Gohm shunt on every node and a smaller gmin
# with more iterations find them; the shunt leaks 70 pA at most, far below any current here.
SOLVER = ".options rshunt=1e10 gmin=1e-13 itl1=300 itl2=300"
# The sampler's output drives one flop of the logic: the D pin of DFFHQNx1_ASAP7_75t_R is
# 0.56 fF (the flow's typical sequential library), which benches put on it.
LOGIC_INPUT = "Cflop early 0 0.56f"


class SimError(RuntimeError):
    pass


# progress of a transient

# ngspice in batch mode writes "Reference value : <time>" and a carriage return to stdout
# about every 0.75 s of wall time, flushed at once.
REPORT = re.compile(r"Reference value\s*:\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
PROGRESS_EVERY_S = 30.0


def progress_line(label, now, stop):
    share = 100.0 * now / stop
    return f"{label}: {now * 1e9:.1f} of {stop * 1e9:.1f} ns simulated ({share:.0f} %)"


class Progress:
    """Reads ngspice's progress reports from its stdout as it comes and writes a line on
    stderr once PROGRESS_EVERY_S of wall time has passed since the last one.

    A report that cannot be read is written out as it stands, so nothing is dropped unseen.
    """

    def __init__(self, label, stop, out=None, clock=time.monotonic):
        stop = float(stop)
        if not (np.isfinite(stop) and stop > 0):
            raise ValueError(f"stop time must be positive, got {stop}")
        self.label, self.stop, self.clock = label, stop, clock
        self.out = out if out is not None else sys.stderr
        self.pending = ""
        self.last = None
        self.printed = clock()
        self.garbled = 0

    def feed(self, text):
        pieces = re.split(r"[\r\n]", self.pending + text)
        self.pending = pieces.pop()
        for piece in pieces:
            self.piece(piece.strip())

    def piece(self, piece):
        if "Reference value" not in piece:
            return
        found = REPORT.fullmatch(piece)
        if not found:
            self.garbled += 1
            self.write(f"{self.label}: unreadable progress report {piece!r}")
            return
        self.last = float(found.group(1))
        if self.clock() - self.printed >= PROGRESS_EVERY_S:
            self.write(progress_line(self.label, self.last, self.stop))

    def write(self, line):
        print(line, file=self.out, flush=True)
        self.printed = self.clock()

    def finish(self):
        self.feed("\n")
        if self.last is not None:
            self.write(progress_line(self.label, self.last, self.stop) + ", ngspice ended")


def run_ngspice(path, folder, progress=None):
    """ngspice -b on a deck; its stdout and stderr, joined, and the exit code. With progress,
    a (label, stop time) pair, stdout is read as it comes for the progress lines."""
    command = ["ngspice", "-b", Path(path).name]
    if progress is None:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        return result.stdout + result.stderr, result.returncode
    reader = Progress(*progress)
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE) as process:
        errors = []
        drain = threading.Thread(target=lambda: errors.append(process.stderr.read()))
        drain.start()
        chunks = []
        while True:
            chunk = os.read(process.stdout.fileno(), 65536)
            if not chunk:
                break
            chunks.append(chunk)
            reader.feed(chunk.decode(errors="replace"))
        drain.join()
        code = process.wait()
    reader.finish()
    # newlines as subprocess.run's text mode gives them, so the log reads the same either way
    text = b"".join(chunks).decode() + errors[0].decode()
    return text.replace("\r\n", "\n").replace("\r", "\n"), code


def cpu_seconds():
    """CPU time of this process and the simulators it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner():
    """The corner of this run: signoff's environment, else QS_CORNER and the limits file."""
    if "SIGNOFF_CORNER" in os.environ:
        env = os.environ
        return {
            "name": env["SIGNOFF_CORNER"],
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
            "rscale": float(env["SIGNOFF_RSCALE"]),
            "cscale": float(env["SIGNOFF_CSCALE"]),
            "cwire": float(env["SIGNOFF_CWIRE"]),
            "seed": env.get("SIGNOFF_SEED", ""),
        }
    name = os.environ.get("QS_CORNER", "tt")
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == name:
            result = {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                      "temp": float(entry["temp"]), "seed": ""}
            result.update({key: float(value) for key, value in entry["params"].items()})
            for key in ("QS_TEMP", "QS_VDD", "QS_CWIRE", "QS_RSCALE", "QS_CSCALE"):
                if key in os.environ:
                    result[key[3:].lower()] = float(os.environ[key])
            return result
    raise SimError(f"no corner named {name} in {LIMITS}")


def header(entry):
    """Model include and corner parameters, as signoff's header gives them."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    card = MODELS / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    if not card.exists():
        raise SimError(f"missing model card {card}")
    return (f"* {entry['name']}\n.include {card}\n.temp {entry['temp']}\n"
            f".param vdd={entry['vdd']}\n.param rscale={entry['rscale']}\n"
            f".param cscale={entry['cscale']}\n.param cwire={entry['cwire']}\n")


def netlist(cells=LEAF_CELLS):
    """Leaf cells: signoff's netlist, else the circuits folder."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.exists():
            raise SimError(f"missing cell {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


DEVICE = re.compile(r"^(N\S+)(\s.*)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
MULTIPLIER = re.compile(r"(?<![\w.])m\s*=\s*(\S*)", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?", re.IGNORECASE)


def offset_volts(seed, cell, device, sigma=0.015):
    """Threshold offset of one device for one seed, fixed by the seed and the device's name."""
    key = zlib.crc32(f"{cell.lower()}.{device.lower()}".encode())
    return float(np.random.default_rng([int(seed), key]).normal(0.0, sigma))


def multiplier(parameters, line):
    """The m of one instance's parameters, 1 without one."""
    found = MULTIPLIER.findall(parameters)
    if not found:
        return 1.0
    if len(found) > 1 or not NUMBER.fullmatch(found[0]):
        raise SimError(f"unreadable multiplier: {line.strip()}")
    value = float(found[0])
    if not 0 < value < float("inf"):
        raise SimError(f"multiplier is not positive: {line.strip()}")
    return value


def mismatch(text, seed, sigma=0.015):
    """The netlist with delvtrand on every BSIM-CMG device, drawn for this seed.

    Each offset depends only on the seed, the subcircuit and the device name, so adding a
    device elsewhere leaves the others unchanged. A subcircuit placed twice gets the same
    offsets in both places. An instance with m=N stands for N devices in parallel, whose
    offsets average to sigma / sqrt(N) (Pelgrom).
    """
    lines, cell, count = [], "", 0
    for line in text.splitlines():
        found = SUBCKT.match(line.strip())
        if found:
            cell = found.group(1)
        if line.lstrip().startswith("+") and MULTIPLIER.search(line.split("$", 1)[0]):
            raise SimError(f"multiplier on a continuation line: {line.strip()}")
        device = DEVICE.match(line)
        if device and not line.lstrip().startswith("*"):
            if "delvtrand" in line.lower():
                raise SimError(f"device already carries an offset: {line.strip()}")
            name, rest = device.groups()
            comment = ""
            if "$" in rest:
                rest, comment = rest.split("$", 1)
                comment = " $" + comment
            offset = offset_volts(seed, cell, name, sigma / np.sqrt(multiplier(rest, line)))
            line = f"{name}{rest.rstrip()} delvtrand={offset:.6f}{comment}"
            count += 1
        lines.append(line)
    if count == 0:
        raise SimError("no device found for the mismatch")
    return "\n".join(lines) + "\n"


def workdir(default):
    """The run folder: signoff's, else the one given under build/."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / default))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spiceinit(folder):
    osdi = MODELS / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimError(f"missing {osdi}")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {osdi}\n"
        # pseudo-transient operating point when Newton, gmin and source stepping all fail
        "optran 0 1 1 50p 300n 0\n")


def run(body, folder, name, cells=LEAF_CELLS, title=None, include_cells=True, progress=None):
    """Write folder/name.sp (title, header, cells, body), run ngspice, check the log.
    progress is a label and the transient's stop time in seconds, for progress lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    entry = corner()
    deck = [title or f"quollsynth {name} at {entry['name']}", header(entry), SOLVER]
    if include_cells:
        deck.append(netlist(cells))
    deck.append(body)
    if not body.rstrip().lower().endswith(".end"):
        deck.append(".end")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    text, code = run_ngspice(path, folder, progress)
    log.write_text(text)
    check(text, log)
    if code != 0:
        raise SimError(f"ngspice exited {code}, see {log}")
    return text


def check(text, where="log"):
    for pattern in FATAL:
        found = pattern.search(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
            raise SimError(f"{where}: {line.strip()}")
    if "control" in text and not text.strip():
        raise SimError(f"{where}: empty log")


def read(path):
    """Columns of a wrdata file. Each vector comes as a pair (scale, value)."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimError(f"missing or empty {path}")
    data = np.loadtxt(path, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise SimError(f"non-finite values in {path}")
    return [data[:, column] for column in range(data.shape[1])]


def measures(text, names):
    """Values of `name = number` lines in a log; a missing one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise SimError(f"no value for {name}")
        values[name] = float(found[-1])
    return values
