# ==============================================================================
# __init__.py
# Stick compaction onto a row template by CP-SAT
# ==============================================================================

from ..errors import SarcoError
# The shared names are imported here too, because cli.py and the tests reach them as
# compact.CONFLICTS, compact.Rect and the like.
from .common import (CONFLICTS, RAILS, SEED, TRACK_CONFLICTS, WIRE_CONFLICTS, Layout, Rect,
                     Shape, half_up)
from .draw import DrawStage
from .fold import FoldStage
from .landing import LandingStage
from .xstage import XStage
from .ystage import YStage


class Compactor(FoldStage, YStage, XStage, LandingStage, DrawStage):
    def __init__(self, stick, netlist, template, rules, conflicts=CONFLICTS, wire_conflicts=WIRE_CONFLICTS):
        self.st, self.nl, self.t, self.r = stick, netlist, template, rules
        self.conflicts, self.wire_conflicts = conflicts, wire_conflicts
        self.warnings = []

    def err(self, line, msg):
        raise SarcoError(f"{self.st.where(line)}: {msg}")

    def run(self):
        self.t.check(self.r)
        if self.st.tapcell:
            L = self.tapcell()
        elif self.st.fill:
            L = self.fillcell()
        else:
            self.check()
            self.fold()
            self.mirror_pairs()
            self.build_y()
            self.build_shapes()
            self.check_landing()
            self.build_x()
            L = self.draw()
            self.check_areas(L)
            L.report = self.report
        L.warnings = self.warnings
        return L


def compact(stick, netlist, template, rules, conflicts=CONFLICTS, wire_conflicts=WIRE_CONFLICTS):
    """Return the cell's Layout or raise SarcoError."""
    return Compactor(stick, netlist, template, rules, conflicts, wire_conflicts).run()
