# ==============================================================================
# spice.py
# Netlists, decks, ngspice runs and their logs
# ==============================================================================
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"a": "sarco_a", "b": "sarco_b"}
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


class SimError(Exception):
    """A netlist, deck, run or log that gives no figures; the caller names the cell or bench."""


# ------------------------------------------------------------------------------
# Kit and corners
# ------------------------------------------------------------------------------

def corners(tname, root=ROOT):
    """[(name, process, vdd_v, temp_c)] from the library's locked specification."""
    path = root / "signoff" / f"{LIBS[tname]}.limits.toml"
    try:
        spec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SimError(f"{path}: {e}") from None
    found = []
    for entry in spec.get("corner", []):
        try:
            found.append((entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SimError(f"{path}: a [[corner]] without name, process, vdd and temp") from None
    if not found:
        raise SimError(f"{path}: no [[corner]]")
    return found


def models(process, pdk_root=None):
    """The .lib line that loads the kit's combined models for a process; a missing one fails."""
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SimError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(pdk_root) / MODELS
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise SimError(f"no model library {path}") from None
    if not re.search(rf"^\.lib\s+{re.escape(process)}\s*$", text, re.M | re.I):
        raise SimError(f"{path} has no section {process!r}: no models for this corner")
    return f".lib {path} {process}"


# ------------------------------------------------------------------------------
# Signoff's bench inputs
# ------------------------------------------------------------------------------

def environment():
    """The SIGNOFF_* inputs of a bench; a missing or unreadable one fails."""
    env = {}
    for key in ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        value = os.environ.get("SIGNOFF_" + key, "")
        if not value:
            raise SimError(f"SIGNOFF_{key} is not set")
        env[key] = value
    for key in ("VDD", "TEMP"):
        try:
            env[key] = float(env[key])
        except ValueError:
            raise SimError(f"SIGNOFF_{key} = {env[key]!r} is not a number") from None
    for key in ("HEADER", "NETLIST"):
        if not Path(env[key]).is_file():
            raise SimError(f"SIGNOFF_{key}: no file {env[key]}")
    if not Path(env["DIR"]).is_dir():
        raise SimError(f"SIGNOFF_DIR: no folder {env['DIR']}")
    return env


def header_temp(path, temp):
    """The header's .temp must be the corner's, since the figures are stated at it."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(path).read_text(), re.M | re.I)
    if len(found) != 1 or abs(spice_number(found[0]) - temp) > 1e-9:
        raise SimError(f"{path}: .temp {found or 'missing'}, the corner's is {temp:g}")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f?)", re.I)


def spice_number(text):
    """A SPICE number ('2.5e-17', '0.054f', '54fF'), or SimError."""
    m = NUMBER.fullmatch(text.strip("'\""))
    if not m or (m.group(3) and not m.group(2)):
        raise SimError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def read_subckt(path, cell=None):
    """The cell's .subckt in a SPICE file: (name, ports, elements); an element is (line, words)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SimError(f"can't read the netlist {path}: {e.strerror}") from None
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith(("*", "$")):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimError(f"{path}:{n}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((n, line))
    subckts, current = {}, None
    for n, line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise SimError(f"{path}:{n}: a .subckt inside another or without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
            subckts[words[1].lower()] = current
        elif key == ".ends":
            if current is None:
                raise SimError(f"{path}:{n}: .ends without .subckt")
            current = None
        elif current is not None:
            current[2].append((n, words))
    if current is not None:
        raise SimError(f"{path}: .subckt {current[0]} has no .ends")
    if cell is None:
        if len(subckts) != 1:
            raise SimError(f"{path}: {len(subckts)} subcircuits; name the cell with --cell")
        return next(iter(subckts.values()))
    if cell.lower() not in subckts:
        raise SimError(f"{path}: no .subckt {cell}")
    return subckts[cell.lower()]


def nets(words):
    """An element's nets: the words after its name up to the first parameter, less the model."""
    found = [w for w in words[1:] if "=" not in w]
    kind = words[0][0].lower()
    if kind in "xm":
        return found[:-1]
    return found[:2] if kind in "crl" else found


def all_nets(sub):
    """Every net of the subckt, in lower case, mapped to its spelling."""
    found = {p.lower(): p for p in sub[1]}
    for _, words in sub[2]:
        for net in nets(words):
            found.setdefault(net.lower(), net)
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, values, where):
    """Replace each @key@ of a deck template; a placeholder left over is an error."""
    def put(m):
        key = m.group(1)
        if key not in values:
            raise SimError(f"{where}: no value for @{key}@")
        value = values[key]
        return value if isinstance(value, str) else f"{value:.12g}"
    return re.sub(r"@(\w+)@", put, template)


def block(template, begin="* point begin", end="* point end"):
    """(head, the per-point block, tail) of a deck whose points repeat one marked block."""
    try:
        head, rest = template.split(begin + "\n", 1)
        body, tail = rest.split(end + "\n", 1)
    except ValueError:
        raise SimError(f"a deck template without '{begin}' ... '{end}'") from None
    return head, body, tail


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
# An error or a skipped command can stand anywhere in a line, after a run's progress output
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|singular matrix|"
                   r"no such command|unable to open|could not find|can't find|cannot open|fatal|"
                   r"error:|error on line|\bskipped\b|undefined parameter|too (few|many) parameters|not converge|"
                   r"gmin stepping failed|source stepping failed|unknown subckt|unknown model", re.I)
# A bench's log also fails on any line that holds one of these words, a wider net than FATAL's
FAILURE_WORD = re.compile(r"error|failed|abort|too small|interrupted|singular|not converge|"
                          r"no such|cannot|can't|unknown|fatal|\bskipped\b", re.I)
MEASURE_ERROR = re.compile(r"error: measure\s+(?:x_)?(\w+)", re.I)   # the decks name a measure x_ + its figure
# Point protocol: "point: ID" before each point, "raw: ID NAME = VALUE" for each figure
RAW_POINT = re.compile(r"^raw: (\S+) (\w+) = (\S*)\s*$")
POINT = re.compile(r"^point: (\S+)\s*$")
# Bench protocol: "raw: NAME = VALUE", each name once
RAW = re.compile(r"^raw: (\w+) = (\S*)\s*$", re.M)


def parse(text, wanted, where, points):
    """{(point, name): float} from a log; wanted lists the (point, name) pairs that must be there.

    where names the cell and corner; points maps a point id to its description."""
    current, found = None, {}
    for line in text.splitlines():
        m = POINT.match(line)
        if m:
            current = m.group(1)
            continue
        m = MEASURE_ERROR.search(line)
        if m:
            # a failed measure leaves the last value in place, which a deck's loop would go on with
            at = points.get(current, "before the first point") if current else "before the first point"
            raise SimError(f"{where}, {at}: measure {m.group(1)} failed: {line.strip()}")
        if FATAL.search(line):
            at = points.get(current, "before the first point") if current else "before the first point"
            raise SimError(f"{where}, {at}: ngspice: {line.strip()}")
        m = RAW_POINT.match(line)
        if m:
            point, name, value = m.groups()
            try:
                found[(point, name)] = float(value)
            except ValueError:
                pass        # an empty or garbled value counts as missing below
    for point, name in wanted:
        if (point, name) not in found:
            raise SimError(f"{where}, {points.get(point, point)}: no value for {name} in the ngspice log")
    return found


def raw_values(text, names):
    """The 'raw: name = number' lines of a bench's log; a failure line or a missing name fails.

    Names printed only in some runs are returned when present, for the bench to ask.
    """
    for line in text.splitlines():
        if FATAL.search(line) or FAILURE_WORD.search(line):
            raise SimError(f"ngspice: {line.strip()}")
    found = {}
    for m in RAW.finditer(text):
        name, value = m.groups()
        if name in found:
            raise SimError(f"ngspice log: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SimError(f"ngspice log: {name} = {value!r} is not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"ngspice log: no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------
# ngspice's own start-up for a worker's runs: one thread, the kit's models read as HSPICE writes them
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


def batch(deck, log, init_dir=None):
    """Run one deck with ngspice -b in the deck's folder; the log's text. A non-zero exit or a
    missing ngspice fails. init_dir holds the .spiceinit to read, if any.

    No clock limit: each deck's work is bounded by its counts (points, bisection steps)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    deck, log = Path(deck), Path(log)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if init_dir is not None:
        env["SPICE_USERINIT_DIR"] = str(init_dir)
    with open(log, "w") as f:
        rc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, stdout=f, stderr=subprocess.STDOUT,
                            env=env).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise SimError(f"{deck.stem}: ngspice exited with {rc}; see {log}")
    return text


class Worker:
    """One run folder and the ngspice sessions of one worker, one thread each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, stem, deck_text):
        """Run one deck in the folder; its log's text."""
        deck = self.folder / f"{stem}.sp"
        deck.write_text(deck_text)
        return batch(deck, self.folder / f"{stem}.log", self.folder)


# ------------------------------------------------------------------------------
# Interactive session
# ------------------------------------------------------------------------------
# ngspice's pipe mode echoes each command after its prompt, so only a bare line is a reply
SYNC = "sync: {}"
VALUE = re.compile(r"^(\S+) = (\S+)\s*$")
MEASURE_FAILED = re.compile(r"error:? .*measure|measure .* failed|out of interval|no such vector", re.I)
COMMAND_FAILED = re.compile(r"^error|is not a|not available|invalid|unknown|no data saved|doAnalyses", re.I)


class Session:
    """ngspice -p in its own run folder, one thread; every command's output is logged."""

    def __init__(self, folder, name, seed):
        exe = shutil.which("ngspice")
        if exe is None:
            raise SimError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.folder / f"{name}.log", "w")
        env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.folder))
        self.proc = subprocess.Popen([exe, "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        self.count = 0
        self.transients = 0
        self.send([f"setseed {int(seed)}"])

    def send(self, commands):
        """Run commands; their output. Any error line that ngspice prints fails."""
        self.count += 1
        marker = SYNC.format(self.count)
        try:
            self.proc.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"ngspice has exited; see {self.log.name}") from None
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            line = line.rstrip("\n")
            if line == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimError(f"ngspice ended before '{marker}'; see {self.log.name}")
        self.log.flush()
        for line in lines:
            text = line.split("-> ", 1)[-1] if line.startswith("ngspice") else line
            if FATAL.search(text) or MEASURE_FAILED.search(text) or COMMAND_FAILED.search(text.strip()):
                raise SimError(f"ngspice: {text.strip()} (see {self.log.name})")
        return lines

    def values(self, commands):
        """{name: float} from the 'name = value' lines that commands print."""
        found = {}
        for line in self.send(commands):
            m = VALUE.match(line.strip())
            if m:
                try:
                    found[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise SimError(f"ngspice printed {line.strip()!r}, not a number") from None
        return found

    def tran(self, step_s, stop_s, tmax_s):
        """One transient; counted."""
        self.transients += 1
        self.send([f"tran {step_s:.6g} {stop_s:.9g} 0 {tmax_s:.6g}"])

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
