# ==============================================================================
# session.py
# One ngspice batch session and its log
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

from .plan import CharError

DECKS = Path(__file__).resolve().parent / "decks"
# ngspice's own start-up for this session: one thread, the kit's models read as HSPICE writes them
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
# An error or a skipped command can stand anywhere in a line, after a run's progress output
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|singular matrix|"
                   r"no such command|unable to open|could not find|can't find|cannot open|fatal|"
                   r"error:|error on line|\bskipped\b|undefined parameter|too (few|many) parameters|not converge|"
                   r"gmin stepping failed|source stepping failed|unknown subckt|unknown model", re.I)
MEASURE_FAILED = re.compile(r"error: measure\s+(?:x_)?(\w+)", re.I)   # the decks name a measure x_ + its figure
# deck protocol: "point: ID" before each point, "raw: ID NAME = VALUE" for each figure
RAW = re.compile(r"^raw: (\S+) (\w+) = (\S*)\s*$")
POINT = re.compile(r"^point: (\S+)\s*$")


def fill(template, values, name):
    """Replace each @key@ of a template, as the latch bench fills its deck; a placeholder left
    over is an error."""
    from .cells import bench
    try:
        return bench.fill(template, values)
    except bench.BenchError as e:
        raise CharError(f"{name}: {str(e).split(': ', 1)[-1]}") from None


def block(template, begin="* point begin", end="* point end"):
    """(head, the per-point block, tail) of a deck whose points repeat one marked block."""
    try:
        head, rest = template.split(begin + "\n", 1)
        body, tail = rest.split(end + "\n", 1)
    except ValueError:
        raise CharError(f"a deck template without '{begin}' ... '{end}'") from None
    return head, body, tail


def parse(text, wanted, where, points):
    """{(point, name): float} from a log; wanted lists the (point, name) pairs that must be there.

    where names the cell and corner; points maps a point id to its description."""
    current, found = None, {}
    for line in text.splitlines():
        m = POINT.match(line)
        if m:
            current = m.group(1)
            continue
        m = MEASURE_FAILED.search(line)
        if m:
            # a failed measure leaves the last value in place, which a deck's loop would go on with
            at = points.get(current, "before the first point") if current else "before the first point"
            raise CharError(f"{where}, {at}: measure {m.group(1)} failed: {line.strip()}")
        if FATAL.search(line):
            at = points.get(current, "before the first point") if current else "before the first point"
            raise CharError(f"{where}, {at}: ngspice: {line.strip()}")
        m = RAW.match(line)
        if m:
            point, name, value = m.groups()
            try:
                found[(point, name)] = float(value)
            except ValueError:
                pass        # an empty or garbled value counts as missing below
    for point, name in wanted:
        if (point, name) not in found:
            raise CharError(f"{where}, {points.get(point, point)}: no value for {name} in the ngspice log")
    return found


class Worker:
    """One run folder and the ngspice sessions of one worker, one thread each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, stem, deck_text):
        """Run one deck; its log's text. A non-zero exit or a missing ngspice fails.

        No clock limit: each deck's work is bounded by its counts (points, bisection steps)."""
        exe = shutil.which("ngspice")
        if exe is None:
            raise CharError("ngspice is not on PATH")
        deck, log = self.folder / f"{stem}.sp", self.folder / f"{stem}.log"
        deck.write_text(deck_text)
        env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.folder))
        with open(log, "w") as f:
            rc = subprocess.run([exe, "-b", deck.name], cwd=self.folder, stdout=f, stderr=subprocess.STDOUT,
                                env=env).returncode
        text = log.read_text(errors="replace")
        if rc != 0:
            raise CharError(f"{stem}: ngspice exited with {rc}; see {log}")
        return text
