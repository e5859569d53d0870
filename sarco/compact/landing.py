# ==============================================================================
# landing.py
# li1 landing of vias and minimum areas of li1 and met1
# ==============================================================================

import gdstk

from ..errors import SarcoError
from .common import Rect


class LandingStage:
    # --------------------------------------------------------------------------
    # Via landing, before the x stage
    # --------------------------------------------------------------------------
    def check_landing(self):
        """Each via's mcon must lie inside li1 of its net at its column (ct.4), other than the via's own pad,
        because a pad alone is an island of li1 that meets neither li.6 nor the net."""
        half = self.lic_half + self.r("enclosure", "li1_mcon")
        for net, x, y, line in self.via_pos:
            spans = sorted((s.y0, s.y1) for s in self.shapes if s.layer == "li1" and s.net == net
                           and s.what not in ("mcon pad", "pin pad") and s.span[0] <= x <= s.span[1])
            merged = []
            for y0, y1 in spans:
                if merged and y0 <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], y1)
                else:
                    merged.append([y0, y1])
            if not any(y0 <= y - half and y + half <= y1 for y0, y1 in merged):
                self.err(line, f"the via of {net} at column {self.cols[x]} ({y * 0.005:.3f} um) lands on no li1 of "
                               f"{net} (ct.4); run an li1 wire of {net} through its track there")

    # --------------------------------------------------------------------------
    # Minimum areas, after the x stage
    # --------------------------------------------------------------------------
    def check_areas(self, layout):
        """Every piece of li1 and of met1 in the cell must meet li.6 and m1.6. A piece too small names the
        stick lines of its shapes."""
        X = lambda e: self.X[e[0]] + e[1]
        rails = [(Rect(r.layer, r.x0, r.y0, r.x1, r.y1, r.net), 0) for r in layout.rects
                 if r.layer in ("li1", "met1") and r.x0 <= 0 and r.x1 >= layout.width]
        drawn = [(Rect(s.layer, X(s.xa), s.y0, X(s.xb), s.y1, s.net), s.line) for s in self.shapes
                 if s.layer in ("li1", "met1")]
        for layer, rule, name in (("li1", "li1_um2", "li.6"), ("met1", "met1_um2", "m1.6")):
            least = self.r.area(rule)
            for piece in self.pieces([p for p in rails + drawn if p[0].layer == layer]):
                polys = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r, _ in piece], [], "or")
                area = sum(p.area() for p in polys)
                if area < least - 1e-6:
                    lines = sorted({line for _, line in piece if line})
                    net = piece[0][0].net
                    where = self.st.where(lines[0]) if lines else str(self.st.path)
                    more = f" (lines {', '.join(map(str, lines))})" if len(lines) > 1 else ""
                    raise SarcoError(f"{where}: a piece of {net}'s {layer}{more} has an area of {area * 0.005 ** 2:.5f} "
                                     f"um2, under {name}'s {self.r.raw('area', rule)} um2")

    @staticmethod
    def pieces(items):
        """Group (rect, line) items of one layer into pieces of one net that touch or overlap."""
        parent = list(range(len(items)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for i, (a, _) in enumerate(items):
            for j in range(i + 1, len(items)):
                b = items[j][0]
                if a.net == b.net and a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                    parent[root(i)] = root(j)
        groups = {}
        for i, item in enumerate(items):
            groups.setdefault(root(i), []).append(item)
        return list(groups.values())
