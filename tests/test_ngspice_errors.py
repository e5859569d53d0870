# ==============================================================================
# test_ngspice_errors.py
# Every deck's log reader fails on a lost command
# ==============================================================================
import os
import re
import stat
from pathlib import Path

import pytest

from benches import dfrtp
from char import checks
from char.plan import CharError
from sim import spice
from sim.spice import Session, SimError

ROOT = Path(__file__).resolve().parents[1]
LOGS = Path(__file__).resolve().parent / "cases" / "ngspice"
BAD = ["error_after_progress.out", "skipped_command.out"]


# Readers

def batch(deck, text):
    spice.parse(text, [], f"{deck} log", {})


class StubWorker:
    def __init__(self, text):
        self.text = text

    def run(self, stem, deck_text):
        return self.text


def checked(deck, text):
    template = (ROOT / "char" / "decks" / deck).read_text()
    values = {key: "1" for key in re.findall(r"@(\w+)@", template)}
    checks.clean_run(StubWorker(text), "stem", deck, values, f"{deck} run")


def interactive(tmp_path, monkeypatch, text):
    """A stand-in ngspice -p that answers the second command onward with text."""
    (tmp_path / "reply.log").write_text(text)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    "while IFS= read -r line; do\n"
                    "  case \"$line\" in\n"
                    "    'echo sync: 1') echo 'sync: 1' ;;\n"
                    "    'echo sync: '*) cat \"" + str(tmp_path / "reply.log") + "\"; echo \"${line#echo }\" ;;\n"
                    "    quit) exit 0 ;;\n"
                    "  esac\n"
                    "done\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with Session(tmp_path / "run", "deck", 1) as s:
        s.send(["tran 1p 1n"])


def bench(deck, text):
    spice.raw_values(text, ())


def bench_flop(deck, text):
    dfrtp.parse_log(text, (), ())


READERS = {
    "char/decks/latch.sp": (batch, SimError),
    "char/decks/logic.sp": (batch, SimError),
    "char/decks/check.sp": (checked, CharError),
    "char/decks/latch_check.sp": (checked, CharError),
    "char/decks/latch_leak.sp": (checked, CharError),
    "char/decks/flop_check.sp": (checked, CharError),
    "char/decks/flop_leak.sp": (checked, CharError),
    "char/decks/tie.sp": (batch, SimError),
    "char/decks/tie_check.sp": (checked, CharError),
    "char/decks/flop.sp": ("session", SimError),
    "char/decks/flop_force.sp": ("session", SimError),
    "study/sweep.py": ("session", SimError),
    "benches/eqlatch/eqlatch.sp": (bench, SimError),
    "benches/dfrtp/dfrtp.sp": (bench_flop, SimError),
    "benches/dfrtp/meta.sp": (bench_flop, SimError),
}


def read(deck, text, tmp_path, monkeypatch):
    reader, _ = READERS[deck]
    if reader == "session":
        interactive(tmp_path, monkeypatch, text)
    else:
        reader(Path(deck).name, text)


# Cases

def test_every_deck_has_a_reader():
    decks = {str(p.relative_to(ROOT)) for p in [*ROOT.glob("char/decks/*.sp"), *ROOT.glob("benches/*/*.sp")]}
    # regeneration.sp and timing.sp are parts of dfrtp.sp and meta.sp, read with them
    decks -= {"benches/dfrtp/regeneration.sp", "benches/dfrtp/timing.sp"}
    assert decks <= set(READERS)


@pytest.mark.parametrize("log", BAD)
@pytest.mark.parametrize("deck", sorted(READERS))
def test_lost_command_fails_the_run(deck, log, tmp_path, monkeypatch):
    with pytest.raises(READERS[deck][1], match=r"(?i)error:|skipped"):
        read(deck, (LOGS / "clean.out").read_text() + (LOGS / log).read_text(), tmp_path, monkeypatch)


@pytest.mark.parametrize("deck", sorted(READERS))
def test_clean_log_passes(deck, tmp_path, monkeypatch):
    read(deck, (LOGS / "clean.out").read_text(), tmp_path, monkeypatch)
