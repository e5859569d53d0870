# ==============================================================================
# ystage.py
# Y placement of bands, contacts, tracks and mirror pairs
# ==============================================================================

from ortools.sat.python import cp_model

from ..errors import SarcoError
from .common import RAILS, TRACK_CONFLICTS, PolyContact


class YStage:
    # --------------------------------------------------------------------------
    # Y placement of bands, contacts and tracks
    # --------------------------------------------------------------------------
    def band_y(self, row, w, flavour="svt"):
        """Diffusion y of a finger, at its band's rail side, or for lvt 0.18 (lvtn.4b) inside lvtn."""
        t = self.t
        if flavour == "lvt":
            enc = self.r("enclosure", "lvtn_gate")
            return (t.lvtn[0] + enc, t.lvtn[0] + enc + w) if row == "n" else (t.lvtn[1] - enc - w, t.lvtn[1] - enc)
        return (t.nband[0], t.nband[0] + w) if row == "n" else (t.pband[1] - w, t.pband[1])

    def band_height(self, row, flavour):
        lo, hi = self.band_y(row, 0, flavour)
        return (self.t.nband[1] - lo) if row == "n" else (hi - self.t.pband[0])

    def build_y(self):
        t, r = self.t, self.r
        H = t.height
        lic = r("width", "licon")
        self.lic_half = lic // 2            # 17 (0.085 um) for the 0.17 contact
        li_space = r("space", "li1")
        rail_li_half = t.rail_li1_width // 2
        clear = rail_li_half + li_space + r("enclosure", "li1_licon_end")   # a licon of another net this far from a rail
        enc_end = r("enclosure", "diff_licon_end")
        self.sd_y = {}          # (row, x) -> (diff y0, y1)
        self.licon_span = {}    # (row, x) -> (lo, hi), the room for the contact's licons
        self.licons = {}        # (row, x) -> [y centres]
        self.strap = {}         # (row, x) -> (y0, y1) li1
        for row in ("n", "p"):
            toks = self.xtok[row]
            for x, (kind, net) in enumerate(toks):
                if kind not in ("sd", "sd~"):
                    continue
                ws = [self.xwidth[row][j] for j in (x - 1, x + 1) if 0 <= j < self.n and toks[j][0] in ("dev", "bare")]
                if not ws:
                    self.err(self.st.row_lines[row], f"source/drain {net} at column {self.cols[x]} touches no device")
                # Contacts stay within the narrower neighbour, so that each half of the column's
                # diffusion follows its own device and no poly end cap meets a taller one (poly.4).
                y0, y1 = self.band_y(row, min(ws), self.xflav[row][x])
                self.sd_y[(row, x)] = (y0, y1)
                if kind == "sd~":
                    continue
                lo, hi = y0 + enc_end, y1 - enc_end
                if net != RAILS[row]:
                    lo, hi = max(lo, clear), min(hi, H - clear)
                if net == RAILS[row] and row == "n":
                    lo = max(lo, rail_li_half + 1)     # the strap joins its own rail, nothing to keep off
                self.licon_span[(row, x)] = (lo, hi)
                if not self.place_licons(row, x, lo, hi):
                    self.err(self.st.row_lines[row], f"no room for a contact on {net} at column {self.cols[x]}")
        self.poly_contacts()
        self.trim_rail_straps()
        # Horizontal wires
        off, tp = t.pin_grid_y
        ntr = (H - off) // tp + 1
        self.track_y = [off + tp * k for k in range(ntr) if off + tp * k < H]
        self.hwires = []        # dicts: net, layer, x0, x1 (expanded), y, line, ref
        for w in self.st.wires:
            if w.cols is None:
                continue
            for c in w.cols:
                if c not in self.first:
                    self.err(w.line, f"column {c} lies outside the stick's columns")
            x0, x1 = self.anchor[w.cols[0]], self.anchor[w.cols[1]]
            if w.layer == "poly":
                self.hwires.append({"net": w.net, "layer": "poly", "x0": x0, "x1": x1, "y": self.poly_wire_y(w, x0, x1),
                                    "line": w.line, "ref": None, "fixed": True})
                continue
            ref = ("free", w.line) if w.track is None else w.track
            self.hwires.append({"net": w.net, "layer": w.layer, "x0": x0, "x1": x1, "y": None, "line": w.line, "ref": ref})
        # Poly bars of folded gates
        for c, k in self.fingers.items():
            if k > 1:
                x = self.first[c]
                pc = self.pc_at(self.anchor[c])
                y = pc.y if pc else t.pc_rows[0]
                gate = {self.nl.devices[self.xtok[row][x][1]].g for row in ("n", "p") if self.xtok[row][x][0] == "dev"}
                self.hwires.append({"net": gate.pop(), "layer": "poly", "x0": x, "x1": x + 2 * (k - 1), "y": y,
                                    "line": 0, "ref": None, "bar": True, "fixed": True})
        self.check_poly_wires()
        self.combs()
        self.resolve_tracks()

    # --------------------------------------------------------------------------
    # Diffusion contacts and rail straps
    # --------------------------------------------------------------------------
    def place_licons(self, row, x, lo, hi):
        """Centre as many licons as fit between lo and hi, with their strap; False where none fits."""
        r, H = self.r, self.t.height
        lic = r("width", "licon")
        pitch = lic + r("space", "licon")
        count = (hi - lo - lic) // pitch + 1
        if count < 1:
            return False
        used = (count - 1) * pitch + lic
        start = lo + (hi - lo - used) // 2
        centres = [start + lic // 2 + i * pitch for i in range(count)]
        self.licons[(row, x)] = centres
        ext = r("enclosure", "li1_licon_end")
        s0, s1 = centres[0] - lic // 2 - ext, centres[-1] + lic // 2 + ext
        net = self.xtok[row][x][1]
        if net == "VGND" and row == "n":
            s0 = 0
        if net == "VPWR" and row == "p":
            s1 = H
        self.strap[(row, x)] = (s0, s1)
        return True

    def trim_rail_straps(self):
        """Shorten each rail strap beside a poly contact until its li1 stands li.3 clear of the contact's pad in y,
        so that the x stage can pack the gate at licon.11 from the rail contact. A strap keeps at least one
        licon, and one that can't keep it is left as it is for the x stage to space."""
        r = self.r
        sp, ext = r("space", "li1"), r("enclosure", "li1_licon_end")
        pad = self.pad_half()
        for (row, x), (lo, hi) in self.licon_span.items():
            if self.xtok[row][x][1] != RAILS[row]:
                continue
            s0, s1 = self.strap[(row, x)]
            for pc in self.pcs:
                if abs(pc.x - x) > 1:
                    continue
                p0, p1 = pc.y - pad, pc.y + pad
                if row == "n" and s1 + sp > p0:
                    hi = min(hi, p0 - sp - ext)
                elif row == "p" and p1 + sp > s0:
                    lo = max(lo, p1 + sp + ext)
            if (lo, hi) != self.licon_span[(row, x)]:
                keep = (self.licons[(row, x)], self.strap[(row, x)])
                if not self.place_licons(row, x, lo, hi):
                    self.licons[(row, x)], self.strap[(row, x)] = keep
        # A contact off the gates shares its column with that column's straps
        for pc in self.pcs:
            for row in ("n", "p"):
                if (row, pc.x) not in self.strap or self.xtok[row][pc.x][1] == pc.net:
                    continue
                s0, s1 = self.strap[(row, pc.x)]
                if pc.y - pad < s1 + sp and s0 < pc.y + pad + sp:
                    self.err(pc.line, f"poly contact {pc.net} at column {self.cols[pc.x]}: its pad stands closer than li.3 "
                                      f"to the strap of {self.xtok[row][pc.x][1]} in row {row}")

    # --------------------------------------------------------------------------
    # Horizontal poly
    # --------------------------------------------------------------------------
    def poly_wire_y(self, w, x0, x1):
        """A horizontal poly wire stands at the first poly contact of its net along it, or on its template row."""
        pc = min((pc for pc in self.pcs if pc.net == w.net and x0 <= pc.x <= x1), key=lambda pc: pc.x, default=None)
        if pc and w.row is None:
            return pc.y
        row = w.row or 0
        if row >= len(self.t.pc_rows):
            self.err(w.line, f"template {self.t.name} has {len(self.t.pc_rows)} poly contact rows; row {row} does not exist")
        return self.t.pc_rows[row]

    def check_poly_wires(self):
        """A horizontal poly wire crosses no other net's gate or contact, joins a gate or a contact of its net at
        each end, keeps poly.4 from the diffusion under it, and keeps a split gate's cut."""
        r = self.r
        head = self.lic_half + r("enclosure", "poly_licon_end")
        for h in self.hwires:
            if h["layer"] != "poly" or h.get("bar"):
                continue
            net, y, line = h["net"], h["y"], h["line"]
            for x in range(h["x0"], h["x1"] + 1):
                gates = {row: self.nl.devices[self.xtok[row][x][1]].g for row in ("n", "p") if self.xtok[row][x][0] == "dev"}
                others = sorted(g for g in gates.values() if g != net)
                if others and not (x in (h["x0"], h["x1"]) and net in gates.values()):
                    self.err(line, f"wire {net} on poly crosses the gate of {others[0]} at column {self.cols[x]}")
                if x in (h["x0"], h["x1"]) and net not in gates.values() and not self.pc_at(x, net):
                    self.err(line, f"wire {net} on poly ends at column {self.cols[x]}, which holds neither a gate of {net} "
                                   f"nor a poly contact of it")
                for pc in self.pcs:
                    if pc.x == x and pc.net != net and abs(pc.y - y) < 2 * head + r("space", "poly"):
                        self.err(line, f"wire {net} on poly passes the poly contact of {pc.net} at column {self.cols[x]} "
                                       f"closer than poly.2")
                if self.split(x) and net in gates.values():
                    part = next(row for row in ("n", "p") if gates[row] == net)
                    other = self.pc_at(x, gates["p" if part == "n" else "n"])
                    if abs(other.y - y) < self.pc_gap or (other.y > y) != (part == "n"):
                        self.err(line, f"wire {net} on poly meets the split gate of column {self.cols[x]} where its cut "
                                       f"can't keep poly.2")
            # The diffusion of each device under the wire and of those two columns beyond its ends
            for x in range(max(0, h["x0"] - 2), min(self.n, h["x1"] + 3)):
                for row in ("n", "p"):
                    if self.xtok[row][x][0] not in ("dev", "bare"):
                        continue
                    y0, y1 = self.band_y(row, self.xwidth[row][x], self.xflav[row][x])
                    gap = y - head - y1 if row == "n" else y0 - (y + head)
                    if gap < r("space", "poly_diff"):
                        self.err(line, f"wire {net} on poly stands {gap * 0.005:.3f} um from row {row}'s diffusion at "
                                       f"column {self.cols[x]}, under poly.4's {r.raw('space', 'poly_diff')} um")

    # --------------------------------------------------------------------------
    # Poly contacts
    # --------------------------------------------------------------------------
    def pad_half(self):
        """Half the height of a poly contact's li1 pad, 0.01 um more than li.5 asks so that it meets li.6."""
        return self.lic_half + self.r("enclosure", "li1_licon_end") + 2

    def pc_at(self, x, net=None):
        """The poly contact at expanded column x, of net where it is given, or None."""
        return next((pc for pc in self.pcs if pc.x == x and (net is None or pc.net == net)), None)

    def split(self, x):
        return self.cols[x] in self.st.splits

    def pc_range(self, x):
        """Lowest and highest centre of a poly contact at x that keeps licon.14 from the n diffusion and
        licon.9 + psdm.5a from the p diffusion of the column and of those two either side. Diffusion farther
        off in the same run stands more than licon.14 away in x."""
        r, lic_h = self.r, self.lic_half
        lo, hi = 0, self.t.height
        # A contact off the gates has gates either side, and their neighbours' diffusion one column farther
        reach = 2 if any(self.xtok[row][x][0] == "dev" for row in ("n", "p")) else 3
        for j in range(max(0, x - reach), min(self.n, x + reach + 1)):
            for row in ("n", "p"):
                if self.xtok[row][j][0] not in ("dev", "bare"):
                    continue
                y0, y1 = self.band_y(row, self.xwidth[row][j], self.xflav[row][j])
                if row == "n":
                    lo = max(lo, y1 + r("space", "pc_diff") + lic_h)
                else:
                    hi = min(hi, y0 - r("space", "pc_pdiff") - lic_h)
        return lo, hi

    def poly_contacts(self):
        """Read the stick's poly contacts and choose each one's height in the channel."""
        t = self.t
        self.pcs = []
        for net, col, prow, line in self.st.contacts:
            x = self.anchor.get(col)
            # A contact off the gates stands on a horizontal poly wire of its net
            wired = any(w.layer == "poly" and w.cols and w.net == net and w.cols[0] <= col <= w.cols[1] for w in self.st.wires)
            if x is None or not (wired or any(self.xtok[row][x][0] == "dev" for row in ("n", "p"))):
                self.err(line, f"column {col} holds no gate for a poly contact")
            gates = {row: self.nl.devices[self.xtok[row][x][1]].g for row in ("n", "p") if self.xtok[row][x][0] == "dev"}
            if gates and net not in gates.values():
                self.err(line, f"column {col} gates {'/'.join(sorted(set(gates.values())))}, not {net}")
            part = next(row for row in ("n", "p") if gates.get(row) == net) if self.split(x) else ""
            if self.pc_at(x, net):
                self.err(line, f"column {col} has a poly contact on {net} already")
            auto = prow == "auto" or (prow is None and part != "")
            prow = 0 if prow in (None, "auto") else prow
            if prow >= len(t.pc_rows):
                self.err(line, f"template {t.name} has {len(t.pc_rows)} poly contact rows; row {prow} does not exist")
            # A folded gate has one contact and a poly bar to its other fingers, so that no li1 pad
            # stands beside its inner source/drain columns. The bar stays on the template's row.
            if auto and self.fingers.get(col, 1) > 1:
                self.err(line, f"column {col} folds, and its poly contact stays on the template's row with the bar "
                               f"that joins the fingers; drop 'auto'")
            self.pcs.append(PolyContact(net, x, line, part, t.pc_rows[prow], not auto))
        for col, line in self.st.splits.items():
            x = self.anchor[col]
            for row in ("n", "p"):
                g = self.nl.devices[self.xtok[row][x][1]].g
                if not self.pc_at(x, g):
                    self.err(line, f"column {col} is split, and its part in row {row} (gate {g}) has no poly contact")
        self.choose_pc_heights()

    def choose_pc_heights(self):
        """Heights of the poly contacts by CP-SAT. Each stays within its range (see pc_range), and the two parts
        of a split gate stand far enough apart for poly.2 between their heads. Contacts at mirrored columns
        take one height. Then as many pairs of neighbouring heads as the channel allows stagger, clear of each
        other in y, so that the x stage need not space them; then each stays nearest its template row."""
        r = self.r
        lic_h, head = self.lic_half, self.lic_half + r("enclosure", "poly_licon_end")
        pad = self.pad_half()
        gap = max(2 * head + r("space", "poly"), 2 * pad + r("space", "li1"), 2 * lic_h + r("space", "licon"))
        self.pc_gap = gap
        ranges = {}
        for pc in self.pcs:
            lo, hi = self.pc_range(pc.x)
            if pc.part == "n":
                hi -= gap
            elif pc.part == "p":
                lo += gap
            if lo > hi or (pc.pinned and not lo <= pc.row_y <= hi):
                where = "on its template row" if pc.pinned else "in the channel"
                self.err(pc.line, f"poly contact {pc.net} at column {self.cols[pc.x]}: no height {where} keeps licon.14 "
                                  f"({r.raw('space', 'pc_diff')} um) from the n diffusion and licon.9 + psdm.5a "
                                  f"({r.raw('space', 'pc_pdiff')} um) from the p diffusion"
                                  + (", with poly.2 between the parts of the split gate" if pc.part else ""))
            ranges[id(pc)] = (lo, hi)
        if all(pc.pinned for pc in self.pcs):
            for pc in self.pcs:
                pc.y = pc.row_y
            return
        m = cp_model.CpModel()
        H = self.t.height
        ys = {}
        for pc in self.pcs:
            lo, hi = ranges[id(pc)]
            ys[id(pc)] = m.NewConstant(pc.row_y) if pc.pinned else m.NewIntVar(lo, hi, f"pc{pc.x}{pc.part}")
        for a in self.pcs:
            for b in self.pcs:
                if a.x == b.x and (a.part, b.part) == ("n", "p"):
                    m.Add(ys[id(b)] - ys[id(a)] >= gap)
        bound = {frozenset(p) for p in self.col_pairs}
        for i, a in enumerate(self.pcs):
            for b in self.pcs[i + 1:]:
                if a.part == b.part and frozenset((a.x, b.x)) in bound and not (a.pinned and b.pinned):
                    m.Add(ys[id(a)] == ys[id(b)])
        cost = []
        for i, a in enumerate(self.pcs):
            for b in self.pcs[i + 1:]:
                if a.x == b.x or abs(a.x - b.x) > 2:
                    continue
                up, down = m.NewBoolVar(""), m.NewBoolVar("")
                m.Add(ys[id(b)] - ys[id(a)] >= gap).OnlyEnforceIf(up)
                m.Add(ys[id(a)] - ys[id(b)] >= gap).OnlyEnforceIf(down)
                m.Add(up + down <= 1)
                cost.append(H * len(self.pcs) * (1 - up - down))
        # A pin at a contact lands on the pin grid inside the contact's pad
        half = r("width", "mcon") // 2
        for pc in self.pcs:
            if pc.pinned or not any(net == pc.net and self.anchor.get(c) == pc.x for net, _, c, _ in self.st.pins):
                continue
            lo, hi = ranges[id(pc)]
            ok = [y for g in self.t.pin_grid_ys() for y in range(g - (pad - half), g + (pad - half) + 1) if lo <= y <= hi]
            if not ok:
                self.err(pc.line, f"poly contact {pc.net} at column {self.cols[pc.x]}: no height in its range puts a "
                                  f"pin-grid point inside its pad")
            m.AddLinearExpressionInDomain(ys[id(pc)], cp_model.Domain.FromValues(sorted(set(ok))))
        for pc in self.pcs:
            d = m.NewIntVar(0, H, "")
            m.AddAbsEquality(d, ys[id(pc)] - pc.row_y)
            cost.append(d)
        m.Minimize(sum(cost))
        status, solver = self.solve(m, TRACK_CONFLICTS)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise SarcoError(f"{self.st.path}: no heights of the poly contacts on template {self.t.name} keep the "
                             f"split gates' parts and the mirrored contacts as they must (or none found within "
                             f"{TRACK_CONFLICTS} conflicts)")
        for pc in self.pcs:
            pc.y = solver.Value(ys[id(pc)])

    def comb_needs(self, c):
        """(net, members) of each signal net whose contacts in folded column c and at its side columns stand at
        more than one column, where the column's rows fold apart; a member is (row, expanded column)."""
        if c not in self.apart:
            return []
        k = self.fingers[c]
        x0 = self.first[c]
        inner = list(range(x0 + 1, x0 + 2 * k - 2, 2))
        sides = [x for x in (x0 - 1, x0 + 2 * k - 1) if 0 <= x < self.n]
        # The nets of the inner source/drains, and of the side columns of each row that holds a device,
        # where an even fold may have brought one net out at both ends
        rows = [row for row in ("n", "p") if (row, c) in self.row_fingers]
        nets = sorted({self.xtok[row][x][1] for row in ("n", "p") for x in inner + [x for x in sides if row in rows]
                       if self.xtok[row][x][0] == "sd" and self.xtok[row][x][1] != RAILS[row]})
        need = []
        for net in nets:
            members = [(row, x) for x in sides[:1] + inner + sides[1:] for row in ("n", "p")
                       if self.xtok[row][x] == ("sd", net) and net != RAILS[row]]
            if len({x for _, x in members}) > 1:
                need.append((net, members))
        if len(need) > 1:
            self.err(self.comb_line(c), f"column {c} folds unequally, and its inner source/drains on "
                                        f"{' and '.join(n for n, _ in need)} would each need an li1 comb across the column")
        return need

    def comb_line(self, c):
        """The stick line of the row that folds into more fingers in column c."""
        rows = [row for row in ("n", "p") if (row, c) in self.row_fingers]
        return self.st.row_lines[max(rows, key=lambda row: self.row_fingers[(row, c)])]

    def near_anchors(self):
        """A folded column that stands inward takes its contact, wires, vias and pins at its finger nearest the
        axis, so that the wires crossing the axis there run over no more of it than over an unfolded column.
        An li1 comb would cross that finger's wires, so its contacts on a signal net, but those at its side
        column nearer the axis, tap a met1 wire of their net across the column (doc/stick-format.md, section 7)."""
        self.taps = {}          # stick column -> [(net, [(row, expanded column)], line of the met1 wire)]
        for c, k in sorted(self.fingers.items()):
            if k == 1 or c not in self.inward:
                continue
            left = 2 * c < self.st.mirror[2]
            last = self.first[c] + 2 * k - 2
            near = last + 1 if left else self.first[c] - 1
            self.anchor[c] = last if left else self.first[c]
            self.taps[c] = [(net, [(row, x) for row, x in members if x != near], self.tap_wire(c, net))
                            for net, members in self.comb_needs(c)]

    def combs(self):
        """An li1 comb in each column whose rows fold apart, for a signal net whose contacts there stand at more
        than one column: a horizontal li1 wire through them, on a track that the y stage chooses, and an li1
        from each contact to it (doc/stick-format.md, section 6). A column that stands inward taps met1 wires
        instead (see near_anchors)."""
        for c in sorted(self.fingers):
            if c in self.taps:
                continue
            for net, members in self.comb_needs(c):
                xs = [x for _, x in members]
                self.hwires.append({"net": net, "layer": "li1", "x0": min(xs), "x1": max(xs), "y": None,
                                    "line": self.comb_line(c), "ref": ("free", "comb", c), "comb": members, "col": c})

    def fixed_li1_y(self):
        """(net, x0, x1, y0, y1) of li1 already fixed in y, for the track choice."""
        out = []
        for (row, x), (s0, s1) in self.strap.items():
            out.append((self.xtok[row][x][1], x, x, s0, s1))
        for pc in self.pcs:
            out.append((pc.net, pc.x, pc.x, pc.y - self.pad_half(), pc.y + self.pad_half()))
        return out

    def fixed_end_y(self, w, e, x):
        """The y of a vertical wire's end that no track choice moves, or None where it isn't known yet."""
        if e in ("n", "p"):
            if self.xtok[e][x] != ("sd", w.net):
                return None
            s0, s1 = self.strap[(e, x)]
            return (s0 + s1) // 2
        if e == "pc":
            pc = self.pc_at(x, w.net)
            return pc.y if pc else None
        return {"vgnd": 0, "vpwr": self.t.height}.get(e)

    def resolve_tracks(self):
        """Choose by CP-SAT a track for every track name and free wire of the stick."""
        t, r = self.t, self.r
        m = cp_model.CpModel()
        ntr = len(self.track_y)
        H = t.height
        syms, free = {}, {}

        def expr(ref, line):
            if isinstance(ref, int):
                if ref >= ntr:
                    self.err(line, f"track {ref} lies outside template {t.name}'s {ntr} tracks")
                return ref
            if ref[0] == "free":
                if ref not in free:
                    free[ref] = m.NewIntVar(0, ntr - 1, f"free{ref[1]}")
                return free[ref]
            name, step = ref
            if name not in syms:
                syms[name] = m.NewIntVar(0, ntr - 1, name)
            return syms[name] + step

        def allow(e, ok, line, what):
            ok = sorted(ok)
            if not ok:
                self.err(line, f"no track of template {t.name} is free for {what}")
            if isinstance(e, int):
                if e not in ok:
                    self.err(line, f"track {e} is not free for {what}")
            else:
                m.AddLinearExpressionInDomain(e, cp_model.Domain.FromValues(ok))

        li_h = r("width", "li1") // 2
        li_sp = r("space", "li1")
        m1_h = r("width", "met1") // 2
        m1_sp = r("space", "met1")
        pad_m1 = r("width", "mcon") // 2 + r("enclosure", "met1_mcon")
        pad_li = r("width", "mcon") // 2 + r("enclosure", "li1_mcon")
        rail_m1 = t.rail_met1_width // 2
        rail_li = t.rail_li1_width // 2
        fixed = self.fixed_li1_y()
        hw_e = []
        for h in self.hwires:
            if h.get("fixed"):
                hw_e.append(None)
                continue
            e = expr(h["ref"], h["line"])
            hw_e.append(e)
            if h["layer"] == "li1":
                ok = [k for k, y in enumerate(self.track_y)
                      if y - li_h >= rail_li + li_sp and y + li_h <= H - rail_li - li_sp
                      and not any(net != h["net"] and not (b < h["x0"] or a > h["x1"])
                                  and y - li_h < f1 + li_sp and f0 < y + li_h + li_sp for net, a, b, f0, f1 in fixed)]
            else:
                ok = [k for k, y in enumerate(self.track_y) if y - m1_h >= rail_m1 + m1_sp and y + m1_h <= H - rail_m1 - m1_sp]
            allow(e, ok, h["line"], f"{h['net']} on {h['layer']}")
        via_e = []
        for net, c, ref, line in self.st.vias:
            if c not in self.first:
                self.err(line, f"column {c} lies outside the stick's columns")
            x = self.anchor[c]
            e = expr(ref, line)
            via_e.append((net, x, e, line))
            ok = [k for k, y in enumerate(self.track_y)
                  if y - pad_m1 >= rail_m1 + m1_sp and y + pad_m1 <= H - rail_m1 - m1_sp
                  and not any(n2 != net and a <= x <= b and y - pad_li < f1 + li_sp and f0 < y + pad_li + li_sp
                              for n2, a, b, f0, f1 in fixed)]
            allow(e, ok, line, f"a via of {net}")
        # Vertical li1 to a track
        # The x stage can't move such a wire off another net's pad or strap in its own column, so its
        # track is chosen here with the whole span clear, as a split gate's two pads need.
        for w in self.st.wires:
            if w.cols is not None or w.layer != "li1" or w.col not in self.anchor:
                continue
            x = self.anchor[w.col]
            others = [(f0, f1) for n2, a, b, f0, f1 in fixed if n2 != w.net and a <= x <= b]
            tracks = [expr(e[1], w.line) for e in w.ends if isinstance(e, tuple) and e[0] == "t"]
            ends = [self.fixed_end_y(w, e, x) for e in w.ends if not (isinstance(e, tuple) and e[0] == "t")]
            if not others or not tracks or None in ends:
                continue

            def clear(ys):
                y0, y1 = min(ys) - li_h, max(ys) + li_h
                return not any(y0 < f1 + li_sp and f0 < y1 + li_sp for f0, f1 in others)
            what = f"{w.net}'s li1 at column {w.col}"
            if len(tracks) == 1:
                allow(tracks[0], [k for k in range(ntr) if clear(ends + [self.track_y[k]])], w.line, what)
                continue
            pairs = [(ka, kb) for ka in range(ntr) for kb in range(ntr) if clear([self.track_y[ka], self.track_y[kb]])]
            if not pairs:
                self.err(w.line, f"no track of template {t.name} is free for {what}")
            pv = []
            for e in tracks:
                v = m.NewIntVar(0, ntr - 1, "")
                m.Add(v == e)
                pv.append(v)
            m.AddAllowedAssignments(pv, pairs)
        # A tap's li1 runs from its contact to its wire's track, clear of other nets' li1 in its column.
        wire_e = {h["line"]: e for h, e in zip(self.hwires, hw_e) if e is not None}
        teeth = []
        for c, taps in sorted(self.taps.items()):
            for net, members, line in taps:
                e = wire_e[line]
                for row, x in members:
                    s0, s1 = self.strap[(row, x)]
                    mid = (s0 + s1) // 2
                    ok = [k for k, y in enumerate(self.track_y)
                          if not any(n2 != net and a <= x <= b and min(mid, y - pad_li) < f1 + li_sp
                                     and f0 < max(mid, y + pad_li) + li_sp for n2, a, b, f0, f1 in fixed)]
                    allow(e, ok, line, f"{net}'s tap from row {row} at column {c}")
                    teeth.append((net, row, x, len(via_e)))
                    via_e.append((net, x, e, line))

        def apart(ea, eb, need):
            if isinstance(ea, int) and isinstance(eb, int):
                return abs(ea - eb) >= need
            d = m.NewIntVar(-ntr, ntr, "")
            m.Add(d == ea - eb)
            ad = m.NewIntVar(0, ntr, "")
            m.AddAbsEquality(ad, d)
            m.Add(ad >= need)
            return True

        pitch = t.pin_grid_y[1]
        for i, a in enumerate(self.hwires):
            if a.get("fixed"):
                continue
            for j in range(i + 1, len(self.hwires)):
                b = self.hwires[j]
                if b.get("fixed") or a["layer"] != b["layer"] or a["net"] == b["net"] or a["x1"] < b["x0"] or b["x1"] < a["x0"]:
                    continue
                half = li_h if a["layer"] == "li1" else m1_h
                need = -(-(2 * half + (li_sp if a["layer"] == "li1" else m1_sp)) // pitch)
                if not apart(hw_e[i], hw_e[j], need):
                    self.err(b["line"], f"{b['net']} and {a['net']} share a track where their columns overlap")
        # Two vias in one column stand two tracks apart, for ct.2 between the mcons and m1.2
        # between the pads.
        for i, (na, xa, ea, la) in enumerate(via_e):
            for nb, xb, eb, lb in via_e[i + 1:]:
                if xa == xb and not apart(ea, eb, 2):
                    self.err(lb, f"the vias of {na} and {nb} at column {self.cols[xa]} stand closer than two tracks")
        for net, x, e, line in via_e:
            for h, he in zip(self.hwires, hw_e):
                if he is None or h["net"] == net or not h["x0"] <= x <= h["x1"] or h["layer"] not in ("li1", "met1"):
                    continue
                half, sp, pad = (li_h, li_sp, pad_li) if h["layer"] == "li1" else (m1_h, m1_sp, pad_m1)
                need = -(-(half + pad + sp) // pitch)
                if not apart(e, he, need):
                    self.err(line, f"the via of {net} lies on {h['net']}'s wire at column {self.cols[x]}")
        # Balanced tracks, symmetric about the middle
        for a, b, line in self.st.balance:
            span = H - 2 * t.pin_grid_y[0]
            if span % pitch:
                self.err(line, f"template {t.name} has no pair of tracks symmetric about its middle")
            if a not in syms or b not in syms:
                self.err(line, f"balance names a track that no wire uses")
            m.Add(syms[a] + syms[b] == span // pitch)
        by_line = {h["line"]: e for h, e in zip(self.hwires, hw_e) if e is not None}
        for la, lb in getattr(self, "track_pairs", []):
            if la in by_line and lb in by_line and not (isinstance(by_line[la], int) and isinstance(by_line[lb], int)):
                m.Add(by_line[la] == by_line[lb])
        # The combs of mirrored columns lie on one track
        combs = {h["col"]: e for h, e in zip(self.hwires, hw_e) if h.get("comb")}
        for c, e in combs.items():
            mc = self.st.mirror[2] - c if self.st.mirror else None
            if mc is not None and c < mc and mc in combs:
                m.Add(e == combs[mc])
        # Least vertical wire
        cost = []

        def dist(e, target):
            yv = m.NewIntVar(-H, 2 * H, "")
            m.Add(yv == t.pin_grid_y[0] + pitch * e)
            av = m.NewIntVar(0, 3 * H, "")
            m.AddAbsEquality(av, yv - target)
            cost.append(av)

        for w in self.st.wires:
            if w.cols is not None:
                continue
            tr = [e for e in w.ends if isinstance(e, tuple) and e[0] == "t"]
            other = [e for e in w.ends if not (isinstance(e, tuple) and e[0] == "t")]
            for e in tr:
                te = expr(e[1], w.line)
                if other and not isinstance(te, int) and other[0] in ("pc", "vgnd", "vpwr"):
                    x = self.anchor.get(w.col)
                    pc = self.pc_at(x, w.net)
                    target = {"vgnd": 0, "vpwr": H}.get(other[0], pc.y if pc else H // 2)
                    dist(te, target)
        for h, e in zip(self.hwires, hw_e):
            if e is None or isinstance(e, int) or h["ref"][0] != "free":
                continue
            if h.get("comb"):
                # A comb's least li1 is the least sum of its verticals
                for row, x in h["comb"]:
                    s0, s1 = self.strap[(row, x)]
                    dist(e, (s0 + s1) // 2)
                continue
            ys = [(f0 + f1) // 2 for net, a, b, f0, f1 in fixed if net == h["net"] and h["x0"] <= a <= h["x1"]]
            dist(e, (sum(ys) // len(ys)) if ys else H // 2)
        # Keep other nets' met1 two tracks from a pin's access point where possible, because the
        # router lands an mcon and a met1 pad there.
        for net, layer, c, line in self.st.pins:
            x = self.anchor.get(c)
            pc = self.pc_at(x, net)
            if pc is None:
                continue
            py = pc.y
            pk = min(range(ntr), key=lambda k: abs(self.track_y[k] - py))
            for h, e in zip(self.hwires, hw_e):
                if e is None or isinstance(e, int) or h["layer"] != "met1" or h["net"] == net or not h["x0"] <= x <= h["x1"]:
                    continue
                near = m.NewBoolVar("")
                d = m.NewIntVar(-ntr, ntr, "")
                m.Add(d == e - pk)
                ad = m.NewIntVar(0, ntr, "")
                m.AddAbsEquality(ad, d)
                m.Add(ad >= 2).OnlyEnforceIf(near.Not())
                cost.append(10 * H * near)
        if cost:
            m.Minimize(sum(cost))
        if syms or free:
            status, solver = self.solve(m, TRACK_CONFLICTS)
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                raise SarcoError(f"{self.st.path}: no choice of tracks on template {t.name} keeps the wires apart "
                                 f"(or none found within {TRACK_CONFLICTS} conflicts)")
            self.track_stage = "optimal" if status == cp_model.OPTIMAL else "limit hit"
        else:
            solver, self.track_stage = None, "fixed"
        val = lambda e: e if isinstance(e, int) else solver.Value(e)
        for h, e in zip(self.hwires, hw_e):
            if e is not None:
                h["track"] = val(e)
                h["y"] = self.track_y[h["track"]]
        self.via_pos = [(net, x, self.track_y[val(e)], line) for net, x, e, line in via_e]
        self.teeth = [(net, row, x, self.via_pos[i][2]) for net, row, x, i in teeth]
        self.track_value = lambda ref, line: val(expr(ref, line))
        self.track_names = {name: solver.Value(v) for name, v in syms.items()} if solver else {}

    # --------------------------------------------------------------------------
    # Mirror pairs
    # --------------------------------------------------------------------------
    def mirror_pairs(self):
        """Bind columns and elements whose stick positions mirror about the axis, and warn of the rest."""
        # Pair by position and kind, never by net name, so that a moved wire loses its partner and
        # is placed as written (review finding R2).
        self.col_pairs, self.track_pairs = [], []
        if not self.st.mirror:
            return
        _, _, axis2, line = self.st.mirror
        ncols = len(self.tokens["n"])
        win = self.st.crossover
        inside = lambda *cs: win is not None and all(win[0] <= c <= win[1] for c in cs)
        for c in range(ncols):
            m = axis2 - c
            if not c < m < ncols:
                continue
            kinds = lambda col: tuple(self.tokens[row][col][0] for row in ("n", "p"))
            rowk = lambda col: tuple(self.row_fingers.get((row, col), 1) for row in ("n", "p"))
            if kinds(c) != kinds(m) or self.fingers.get(c, 1) != self.fingers.get(m, 1) or rowk(c) != rowk(m):
                self.warnings.append(f"columns {c} and {m} mirror about the axis but hold different elements; not bound")
                continue
            sub_c = [x for x in range(self.n) if self.cols[x] == c]
            sub_m = [x for x in range(self.n) if self.cols[x] == m][::-1]
            self.col_pairs += list(zip(sub_c, sub_m))
        if axis2 % 2 == 0:              # a column on the axis is its own mirror, finger by finger
            sub = [x for x in range(self.n) if self.cols[x] == axis2 // 2]
            self.col_pairs += list(zip(sub, sub[::-1]))[:(len(sub) + 1) // 2]

        def mirrored(c):
            return 0 <= axis2 - c < ncols

        def key_of(w, flip):
            if w.cols is None:
                c = axis2 - w.col if flip else w.col
                return ("v", w.layer, c, frozenset(w.ends))
            c1, c2 = (axis2 - w.cols[1], axis2 - w.cols[0]) if flip else w.cols
            return ("h", w.layer, c1, c2, w.track)
        keys = [key_of(w, False) for w in self.st.wires]
        for w, k in zip(self.st.wires, keys):
            cs = [w.col] if w.cols is None else list(w.cols)
            if not all(mirrored(c) for c in cs) or inside(*cs):
                continue
            if (w.cols is None and axis2 == 2 * w.col) or (w.cols is not None and w.cols[0] + w.cols[1] == axis2):
                continue        # on the axis, its own mirror
            partner = key_of(w, True)
            if partner not in keys:
                self.warnings.append(f"{self.st.where(w.line)}: wire {w.net} on {w.layer} has no partner at the mirrored "
                                     f"position; placed as written")
            elif w.cols is not None and w.track is None:
                j = keys.index(partner)
                self.track_pairs.append((w.line, self.st.wires[j].line))
        spots = {(c, r) for _, c, r, _ in self.st.contacts}
        for net, c, r, ln in self.st.contacts:
            if mirrored(c) and not inside(c) and 2 * c != axis2 and (axis2 - c, r) not in spots:
                self.warnings.append(f"{self.st.where(ln)}: poly contact {net} has no partner at the mirrored position; "
                                     "placed as written")
        spots = {(c, k) for _, c, k, _ in self.st.vias}
        for net, c, k, ln in self.st.vias:
            if mirrored(c) and not inside(c) and 2 * c != axis2 and (axis2 - c, k) not in spots:
                self.warnings.append(f"{self.st.where(ln)}: via {net} has no partner at the mirrored position; "
                                     "placed as written")
