# ==============================================================================
# xstage.py
# Shapes and the CP-SAT x stage
# ==============================================================================

import time

from ortools.sat.python import cp_model

from ..errors import SarcoError
from .common import SEED, Shape, half_up


class XStage:
    # --------------------------------------------------------------------------
    # Shapes and the x stage
    # --------------------------------------------------------------------------
    def build_shapes(self):
        t, r = self.t, self.r
        S = []
        col = lambda x: ("col", x)
        lic_h = self.lic_half
        li_h = r("width", "li1") // 2
        enc = r("enclosure", "diff_licon")
        # Diffusion is one shape a run for the constraints, but drawn a finger and a contact at a time.
        self.diff_rects = []
        self.runs = []
        for row in ("n", "p"):
            toks = self.xtok[row]
            for run_i, (a, b) in enumerate(self.runs_of(toks)):
                ys = []
                for x in range(a, b + 1):
                    if toks[x][0] in ("dev", "bare"):
                        # A bare stretch is drawn as a finger is, with no gate over it.
                        y0, y1 = self.band_y(row, self.xwidth[row][x], self.xflav[row][x])
                        ys += [y0, y1]
                        self.diff_rects.append((row, ("col", x - 1), 0, ("col", x + 1), 0, y0, y1))
                    elif toks[x][0] in ("sd", "sd~"):
                        wl = self.xwidth[row][x - 1] if x > 0 and toks[x - 1][0] in ("dev", "bare") else None
                        wr = self.xwidth[row][x + 1] if x + 1 < self.n and toks[x + 1][0] in ("dev", "bare") else None
                        if toks[x][0] == "sd":
                            for side, w in ((-1, wl or wr), (1, wr or wl)):
                                y0, y1 = self.band_y(row, w, self.xflav[row][x])
                                ys += [y0, y1]
                                lo, hi = ((-(lic_h + enc), 0) if side < 0 else (0, lic_h + enc))
                                self.diff_rects.append((row, ("col", x), lo, ("col", x), hi, y0, y1))
                        # A source/drain without a contact between two widths steps as a contacted one does.
                        if wl and wr and wl != wr:
                            # The wider device's diffusion reaches poly.7 past its gate over its
                            # whole width, and the narrower gate's end cap keeps poly.4 from it.
                            tall = x - 1 if wl > wr else x + 1
                            y0, y1 = self.band_y(row, max(wl, wr), self.xflav[row][x])
                            if toks[tall][0] == "bare":
                                # A bare stretch is drawn to the contact's column at its own width.
                                xa, xb = ((("col", x), 0), (("col", tall), 0)) if tall > x else ((("col", tall), 0), (("col", x), 0))
                                S.append(Shape("diff", f"~run{row}{run_i}", xa, xb, y0, y1, (x, x), "diffusion step " + self.xflav[row][x], row))
                                continue
                            L = self.nl.devices[toks[tall][1]].l
                            ext = r("extension", "diff_gate") + L // 2
                            if tall > x:
                                xa, xb = (("col", tall), -ext), (("col", x), 0)
                            else:
                                xa, xb = (("col", x), 0), (("col", tall), ext)
                            S.append(Shape("diff", f"~run{row}{run_i}", xa, xb, y0, y1, (x, x), "diffusion step " + self.xflav[row][x], row))
                            self.diff_rects.append((row, xa[0], xa[1], xb[0], xb[1], y0, y1))
                S.append(Shape("diff", f"~run{row}{run_i}", (col(a), -(lic_h + enc)), (col(b), lic_h + enc),
                               min(ys), max(ys), (a, b), "diffusion " + self.xflav[row][a], row))
                self.runs.append((row, a, b, self.xflav[row][a], (col(a), -(lic_h + enc)), (col(b), lic_h + enc)))
        # Diffusion contacts and straps
        for (row, x), centres in self.licons.items():
            net = self.xtok[row][x][1]
            S.append(Shape("licon", net, (col(x), -lic_h), (col(x), lic_h), centres[0] - lic_h, centres[-1] + lic_h,
                           (x, x), "diffusion contact", row))
            s0, s1 = self.strap[(row, x)]
            S.append(Shape("li1", net, (col(x), -li_h), (col(x), li_h), s0, s1, (x, x), "strap", row, self.st.row_lines[row]))
        # Gate poly
        endcap = r("extension", "poly_endcap")
        pe, pe_end = r("enclosure", "poly_licon"), r("enclosure", "poly_licon_end")
        head = lambda pc: [pc.y - lic_h - pe_end, pc.y + lic_h + pe_end]
        # A gate reaches the horizontal poly wires of its net that meet its column
        reach = lambda x, net: [y for h in self.hwires if h["layer"] == "poly" and not h.get("bar") and h["net"] == net
                                and h["x0"] <= x <= h["x1"] for y in (h["y"] - lic_h - pe_end, h["y"] + lic_h + pe_end)]
        self.gate_l = {}
        self.gate_pieces = {}
        for x in range(self.n):
            devs = [(row, self.nl.devices[self.xtok[row][x][1]]) for row in ("n", "p") if self.xtok[row][x][0] == "dev"]
            if not devs:
                continue
            for row, d in devs:
                # Channel, for the vt layers' FET rules
                y0, y1 = self.band_y(row, self.xwidth[row][x], d.flavour)
                S.append(Shape("fet", d.flavour + ("_p" if row == "p" else "_n"), (col(x), -(d.l // 2)),
                               (col(x), d.l - d.l // 2), y0, y1, (x, x), "fet", row))
            if self.split(x):
                # Each part runs from its end cap to its own contact's head, poly.2 short of the other part
                for row, d in devs:
                    y0, y1 = self.band_y(row, self.xwidth[row][x], d.flavour)
                    pc = self.pc_at(x, d.g)
                    ys = [y0 - endcap, y1 + endcap] + head(pc) + reach(x, d.g)
                    S.append(Shape("poly", d.g, (col(x), -(d.l // 2)), (col(x), d.l - d.l // 2), min(ys), max(ys), (x, x),
                                   "gate", row, pc.line))
                continue
            # A line that gates two lengths is spaced at the longer, and drawn at each device's own
            # length over that device (see draw).
            L = max(d.l for _, d in devs)
            self.gate_l[x] = L
            ys = []
            for row, d in devs:
                y0, y1 = self.band_y(row, self.xwidth[row][x], d.flavour)
                ys += [y0 - endcap, y1 + endcap]
                self.gate_pieces.setdefault(x, []).append((d.l, y0 - endcap, y1 + endcap))
            pc = self.pc_at(x)
            if pc:
                ys += head(pc)
            ys += reach(x, devs[0][1].g)
            if len(devs) == 1 and self.fingers.get(self.cols[x], 1) > 1:
                # A finger that gates one row reaches the poly bar that joins the column's fingers, and
                # ends short of the other row's diffusion by poly.4 where a bare stretch lies under it.
                bar = next(h for h in self.hwires if h.get("bar") and h["x0"] <= x <= h["x1"])
                ys += [bar["y"] - lic_h - pe_end, bar["y"] + lic_h + pe_end]
                other = "n" if devs[0][0] == "p" else "p"
                if self.xtok[other][x][0] == "bare":
                    b0, b1 = self.band_y(other, self.xwidth[other][x], self.xflav[other][x])
                    gap = min(ys) - b1 if other == "n" else b0 - max(ys)
                    if gap < r("space", "poly_diff"):
                        d = devs[0][1]
                        self.err(self.st.row_lines[d.kind],
                                 f"a finger of {d.name} at column {self.cols[x]} ends {gap * 0.005:.3f} um from row "
                                 f"{other}'s diffusion under it, under poly.4's {r('space', 'poly_diff') * 0.005:.3f} um")
            S.append(Shape("poly", devs[0][1].g, (col(x), -(L // 2)), (col(x), L - L // 2), min(ys), max(ys), (x, x), "gate"))
        # Poly contacts, and npc over each that the template's band does not enclose
        npc_enc = lic_h + r("enclosure", "npc_pc")
        pad = self.pad_half()
        for pc in self.pcs:
            x, y, net = pc.x, pc.y, pc.net
            S.append(Shape("poly", net, (col(x), -(lic_h + pe)), (col(x), lic_h + pe), y - lic_h - pe_end,
                           y + lic_h + pe_end, (x, x), "poly contact head", line=pc.line))
            S.append(Shape("pcon", net, (col(x), -lic_h), (col(x), lic_h), y - lic_h, y + lic_h, (x, x), "poly contact",
                           line=pc.line))
            S.append(Shape("li1", net, (col(x), -li_h), (col(x), li_h), y - pad, y + pad, (x, x), "poly contact pad",
                           line=pc.line))
            if y - npc_enc < t.npc[0] or y + npc_enc > t.npc[1]:
                S.append(Shape("npc", "~npc", (col(x), -npc_enc), (col(x), npc_enc), min(y - npc_enc, t.npc[0]),
                               max(y + npc_enc, t.npc[1]), (x, x), "npc", line=pc.line))
        # Horizontal wires
        for h in self.hwires:
            if h["layer"] == "poly":
                hw = lic_h + pe
                S.append(Shape("poly", h["net"], (col(h["x0"]), -hw), (col(h["x1"]), hw), h["y"] - lic_h - pe_end,
                               h["y"] + lic_h + pe_end, (h["x0"], h["x1"]), "poly wire", line=h["line"]))
            else:
                w = r("width", h["layer"]) if h["layer"] == "met1" else 2 * li_h
                S.append(Shape(h["layer"], h["net"], (col(h["x0"]), -li_h), (col(h["x1"]), li_h), h["y"] - w // 2,
                               h["y"] + w - w // 2, (h["x0"], h["x1"]), "wire", line=h["line"]))
            # A comb's teeth, from each of its contacts to the comb
            for row, x in h.get("comb", ()):
                s0, s1 = self.strap[(row, x)]
                y0, y1 = sorted(((s0 + s1) // 2, h["y"]))
                S.append(Shape("li1", h["net"], (col(x), -li_h), (col(x), li_h), y0 - li_h, y1 + li_h, (x, x), "wire",
                               line=h["line"]))
        for net, row, x, y in self.teeth:
            s0, s1 = self.strap[(row, x)]
            y0, y1 = sorted(((s0 + s1) // 2, y))
            S.append(Shape("li1", net, (col(x), -li_h), (col(x), li_h), y0 - li_h, y1 + li_h, (x, x), "wire",
                           line=self.st.row_lines[row]))
        # Vertical wires, repeated at the inner source/drains of their net in a folded neighbour
        self.vwire_cols = {}
        for w in self.st.wires:
            if w.cols is not None:
                continue
            if w.col not in self.first:
                self.err(w.line, f"column {w.col} lies outside the stick's columns")
            xs = [x for x in [self.anchor[w.col]] + self.copies(w) if self.lands(w, x)]
            if not xs:
                e = next(e for e in w.ends if e in ("n", "p"))
                self.err(w.line, f"wire {w.net} ends in row {e} at column {w.col}, where there is no contact of {w.net}")
            self.vwire_cols[w.line] = xs
            for x in xs:
                ys = [self.end_y(w, e, x) for e in w.ends]
                y0, y1 = min(ys) - li_h, max(ys) + li_h
                if w.layer == "poly":
                    # Poly on a gate column lengthens that gate's line, at the gate's length.
                    if self.split(x):
                        self.err(w.line, f"column {w.col} is split, and a vertical poly wire would cross its cut")
                    if x not in self.gate_l:
                        self.err(w.line, f"a vertical poly wire stands on a gate column; column {w.col} has no gate")
                    L = self.gate_l[x]
                    if w.centred:
                        gate = next(s for s in S if s.what == "gate" and s.span == (x, x))
                        y0, y1 = self.centre(min(y0, gate.y0), max(y1, gate.y1), w)
                    S.append(Shape("poly", w.net, (col(x), -(L // 2)), (col(x), L - L // 2), y0, y1, (x, x), "gate",
                                   line=w.line))
                    continue
                if w.centred:
                    y0, y1 = self.centre(y0, y1, w)
                S.append(Shape(w.layer, w.net, (col(x), -li_h), (col(x), li_h), y0, y1, (x, x), "wire", line=w.line))
        # Vias
        m1_enc = r("enclosure", "met1_mcon_end")
        m1_side = r("enclosure", "met1_mcon")
        for net, x, y, line in self.via_pos:
            S.append(Shape("mcon", net, (col(x), -lic_h), (col(x), lic_h), y - lic_h, y + lic_h, (x, x), "mcon", line=line))
            # The li1 pad only covers the mcon (ct.4). A via lands on an li1 wire of its net, whose
            # area meets li.6, and a pad no larger than the mcon never sticks out of it unevenly.
            li_enc = r("enclosure", "li1_mcon")
            S.append(Shape("li1", net, (col(x), -li_h), (col(x), li_h), y - lic_h - li_enc, y + lic_h + li_enc, (x, x), "mcon pad",
                           line=line))
            # m1.5 (0.06) along x and m1.4 (0.03) along y, so that the pad fits a track pitch above
            # a wire
            S.append(Shape("met1", net, (col(x), -(lic_h + m1_enc)), (col(x), lic_h + m1_enc), y - lic_h - m1_side,
                           y + lic_h + m1_side, (x, x), "mcon pad", line=line))
        self.vt_shapes(S)
        # Pin pads on the pin grid
        self.pin_pads = []
        for i, (net, layer, c, line) in enumerate(self.st.pins):
            if c not in self.first:
                self.err(line, f"column {c} lies outside the stick's columns")
            here = []
            for x in [self.anchor[c]] + [x for w in self.st.wires if w.cols is None and w.col == c and w.net == net
                                        for x in self.vwire_cols[w.line]]:
                here = [s for s in S if s.layer == "li1" and s.net == net and s.span[0] <= x <= s.span[1]]
                if here:
                    break
            if not here:
                self.err(line, f"pin {net} at column {c}: {net} has no li1 there")
            near = [s for s in S if s.layer == "li1" and s.net != net and s.span[0] <= x + 1 and s.span[1] >= x - 1]
            gy = self.pin_y(here, line, net, x, near)
            S.append(Shape("li1", net, (("pin", i), -li_h), (("pin", i), li_h), gy - li_h, gy + li_h, (x, x), "pin pad",
                           line=line))
            self.pin_pads.append((i, net, x, gy, line))
        self.shapes = S

    def vt_shapes(self, S):
        """lvtn over each lvt run, and hvtp over each group of hvt pfet runs that no lvt run divides. A cell
        with lvt runs also gets an hvtp bar along its VPWR edge and an hvtp column at each side."""
        t, r = self.t, self.r
        lvt = [run for run in self.runs if run[3] == "lvt"]
        for row, a, b, fl, xa, xb in lvt:
            S.append(Shape("lvtn", "~lvtn", xa, xb, t.lvtn[0], t.lvtn[1], (a, b), "lvtn"))
        hv = sorted((run for run in self.runs if run[0] == "p" and run[3] == "hvt"), key=lambda run: run[1])
        groups = []
        for run in hv:
            if groups and not any(groups[-1][-1][2] < lr[2] and lr[1] < run[1] for lr in lvt):
                groups[-1].append(run)
            else:
                groups.append([run])
        # The vt layers follow the device, not the row (review finding R5). Without lvt runs hvtp is
        # the kit's band, full width and up to the row edge.
        # With lvt runs, hvtp reaches hvtp.1 / 2 past the row edge at every x, as a bar hvtp.1 wide
        # centred on the VPWR edge, and at each side it spans the kit's band over hvtp.1 at least. A
        # facing row's bar then falls on this one, and a side meets a kit cell's band over its whole
        # height, so no offset of a kit cell or a facing row leaves a neck or notch under hvtp.1
        # (design review L17). lvtn keeps lvtn.9 below the bar, which the template check holds.
        width = r("width", "hvtp")
        top = t.height + half_up(width) if lvt else t.hvtp[1]
        reached = set()
        for g in groups:
            first, last = g[0], g[-1]
            left = not any(lr[1] < first[1] for lr in lvt)
            right = not any(lr[2] > last[2] for lr in lvt)
            if left:
                reached.add("left")
            if right:
                reached.add("right")
            xa = (("zero", 0), 0) if left else first[4]
            xb = (("W", 0), 0) if right else last[5]
            S.append(Shape("hvtp", "~hvtp", xa, xb, t.hvtp[0], top, (first[1], last[2]),
                           "hvtp" + (" left" if left else "") + (" right" if right else "")))
        if not lvt:
            return

        # Bar and side columns
        # The columns take spans outside the cell's columns, so that every shape is ordered after the
        # left one and before the right one.
        S.append(Shape("hvtp", "~hvtp", (("zero", 0), 0), (("W", 0), 0), t.height - half_up(width), top,
                       (-1, self.n), "hvtp bar left right"))
        if "left" not in reached:
            S.append(Shape("hvtp", "~hvtp", (("zero", 0), 0), (("zero", 0), width), t.hvtp[0], top, (-1, -1),
                           "hvtp column left"))
        if "right" not in reached:
            S.append(Shape("hvtp", "~hvtp", (("W", 0), -width), (("W", 0), 0), t.hvtp[0], top, (self.n, self.n),
                           "hvtp column right"))

    def centre(self, y0, y1, w):
        """Widen (y0, y1) to be symmetric about the row's middle; a span that leaves the row raises."""
        H = self.t.height
        lo, hi = min(y0, H - y1), max(y1, H - y0)
        if lo < 0 or hi > H:
            self.err(w.line, f"wire {w.net}, centred, would leave the row ({lo * 0.005:.3f} to {hi * 0.005:.3f} um)")
        return lo, hi

    def copies(self, w):
        """Inner source/drain columns on the wire's net of folded devices beside the wire's column, but
        not beside a bare stretch, whose other row's contacts a comb joins."""
        out = []
        bare = lambda x: any(self.xtok[row][j][0] == "bare" for row in ("n", "p") for j in (x - 1, x + 1))
        for c, k in self.fingers.items():
            if k > 1 and w.col in (c - 1, c + 1):
                for x in range(self.first[c] + 1, self.first[c] + 2 * k - 2, 2):
                    if any(self.xtok[row][x] == ("sd", w.net) for row in ("n", "p")) and not bare(x):
                        out.append(x)
        return out

    def lands(self, w, x):
        """Whether vertical wire w can stand at expanded column x: each of its row ends at a contact of its
        net, or short of another net's contact where a comb of its net joins the rows (see end_y)."""
        rows = [e for e in w.ends if e in ("n", "p")]
        held = [e for e in rows if self.xtok[e][x] == ("sd", w.net)]
        return len(held) == len(rows) or (bool(held) and all(self.stops_short(e, x, w.net) for e in rows if e not in held))

    def stops_short(self, e, x, net):
        """Whether a wire of net ends short of row e's contact at x, which an unequal fold gave another
        net, because a comb of net passes x, or taps in x's column, join that row's contacts of net elsewhere."""
        tapped = any(n == net and self.first[c] - 1 <= x <= self.first[c] + 2 * self.fingers[c] - 1
                     for c, taps in self.taps.items() for n, _, _ in taps)
        return self.xtok[e][x][0] == "sd" and (e, x) in self.strap and (tapped or any(
            h.get("comb") and h["net"] == net and h["x0"] <= x <= h["x1"] for h in self.hwires))

    def end_y(self, w, e, x):
        t = self.t
        if e in ("n", "p"):
            if self.xtok[e][x] != ("sd", w.net):
                if not self.stops_short(e, x, w.net):
                    self.err(w.line, f"wire {w.net} ends in row {e} at column {w.col}, where there is no contact of {w.net}")
                # li.3 short of the other net's strap, so that the wire reaches as far toward row e as it may
                s0, s1 = self.strap[(e, x)]
                gap = self.r("space", "li1") + self.r("width", "li1") // 2
                return s0 - gap if e == "p" else s1 + gap
            s0, s1 = self.strap[(e, x)]
            return (s0 + s1) // 2
        if e == "pc":
            pc = self.pc_at(x, w.net)
            if pc is None:
                self.err(w.line, f"wire {w.net} ends at a poly contact at column {w.col}, where there is none of {w.net}")
            return pc.y
        if e == "vgnd":
            return 0
        if e == "vpwr":
            return t.height
        if e == "h":
            hs = [h for h in self.hwires if h["net"] == w.net and h["layer"] == w.layer and h["x0"] <= x <= h["x1"]]
            if len(hs) != 1:
                self.err(w.line, f"wire {w.net} ends at 'h' at column {w.col}, where {len(hs)} horizontal wires of {w.net} cross")
            return hs[0]["y"]
        return self.track_y[self.track_value(e[1], w.line)]

    def pin_y(self, here, line, net, x, near=()):
        """The pin-grid y inside the net's li1 at the pin's column."""
        half = self.r("width", "mcon") // 2
        mid = (self.t.nband[1] + self.t.pband[0]) // 2
        m1 = [h["y"] for h in self.hwires if h["layer"] == "met1" and h["net"] != net and h["x0"] <= x <= h["x1"]]
        clear = lambda y: min([abs(y - v) for v in m1] + [self.t.height])
        sp = self.r("space", "li1")
        beside = lambda y: sum(1 for s in near if y - half < s.y1 + sp and s.y0 < y + half + sp)
        # Prefer no other net's li1 beside the pad (it then costs no width), then the most room from
        # other nets' met1 (the router lands its mcon and pad there), then the channel's middle.
        key = lambda y: (beside(y), -clear(y), abs(y - mid))
        best = None
        for y in self.t.pin_grid_ys():
            if any(s.y0 <= y - half and y + half <= s.y1 for s in here):
                if best is None or key(y) < key(best):
                    best = y
        if best is None:
            self.err(line, f"pin {net}: no pin-grid point (met1 track crossing) lies on {net}'s li1 at its column")
        return best

    def spacing(self, a, b):
        """The spacing rule between two shapes, or None where none applies."""
        r = self.r
        same = {"diff": r("space", "difftap"), "poly": r("space", "poly"), "licon": r("space", "licon"),
                "pcon": r("space", "licon"), "li1": r("space", "li1"), "mcon": r("space", "mcon"),
                "met1": r("space", "met1"), "lvtn": r("space", "lvtn"), "hvtp": r("space", "hvtp")}
        layers = {a.layer, b.layer}
        if layers == {"fet"}:
            fa, fb = a.net.split("_")[0], b.net.split("_")[0]
            if (fa == "lvt") == (fb == "lvt"):
                return None
            other, kind = (b, b.net) if fa == "lvt" else (a, a.net)
            return r("space", "lvt_hvt_fet") if kind == "hvt_p" else r("space", "lvt_fet")
        if layers == {"lvtn", "hvtp"}:
            return r("space", "lvtn_hvtp")
        if layers == {"lvtn", "fet"}:
            f = a if a.layer == "fet" else b
            return None if f.net.startswith("lvt") else r("space", "lvtn_gate")
        if layers == {"lvtn", "diff"}:
            d = a if a.layer == "diff" else b
            return None if d.what.endswith("lvt") else r("space", "lvtn_pdiff")
        if layers == {"hvtp", "fet"}:
            f = a if a.layer == "fet" else b
            return r("space", "hvtp_pgate") if f.net == "lvt_p" else None
        if layers == {"pcon", "diff"}:
            d = a if a.layer == "diff" else b
            return r("space", "pc_pdiff") if d.row == "p" else r("space", "pc_diff")
        pair = {frozenset(("licon", "pcon")): r("space", "licon"),
                frozenset(("licon", "poly")): r("space", "licon_gate"),
                frozenset(("poly", "diff")): r("space", "poly_diff"),
                frozenset(("npc", "licon")): r("space", "licon_npc")}
        if a.layer == b.layer:
            return same.get(a.layer)
        return pair.get(frozenset((a.layer, b.layer)))

    def may_overlap(self, a, b):
        if a.layer == b.layer and a.net == b.net and not (a.span[1] < b.span[0] or b.span[1] < a.span[0]):
            return True
        if a.layer == b.layer == "poly" and a.net == b.net and any(
                h["layer"] == "poly" and not h.get("bar") and h["net"] == a.net and h["x0"] <= min(a.span[0], b.span[0])
                and max(a.span[1], b.span[1]) <= h["x1"] for h in self.hwires):
            return True             # joined by a poly wire of their net
        layers = {a.layer, b.layer}
        if layers == {"poly", "diff"}:
            p, d = (a, b) if a.layer == "poly" else (b, a)
            if p.what == "gate" and d.span[0] <= p.span[0] <= d.span[1]:
                return self.xtok[d.row][p.span[0]][0] == "dev"
        if layers in ({"pcon", "diff"}, {"poly", "diff"}):
            # A poly contact or wire inside a run keeps its rules to the run's diffusion by its height (see
            # pc_range and check_poly_wires).
            p, d = (a, b) if a.layer != "diff" else (b, a)
            inner = d.span[0] < p.span[0] and p.span[1] < d.span[1]
            if inner and p.what in ("poly contact", "poly contact head", "poly wire") and not d.what.startswith("diffusion step"):
                return True
        return False

    def margin(self, shape):
        """Least distance from the cell's side, half the spacing rule so that any two cells abut."""
        r, layer = self.r, shape.layer
        # lvt devices and lvtn keep the whole rule, since a kit cell beside may have hvtp and hvt
        # pfets at its own side.
        if layer == "fet":
            return r("space", "lvt_hvt_fet") if shape.net.startswith("lvt") else 0
        if layer == "lvtn":
            return r("space", "lvtn_hvtp")
        if layer == "hvtp":
            return half_up(r("space", "hvtp"))       # a side that the group reaches is handled in build_x
        return {"diff": half_up(r("space", "difftap")), "poly": half_up(r("space", "poly")),
                "licon": half_up(r("space", "licon")), "pcon": half_up(r("space", "licon")),
                "li1": half_up(r("space", "li1")), "mcon": half_up(r("space", "mcon")),
                "met1": half_up(r("space", "met1")), "npc": half_up(r("space", "npc"))}[layer]

    def solve(self, model, limit=None):
        # One worker and a fixed seed, so that a run is repeatable
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = self.conflicts if limit is None else limit
        status = solver.Solve(model)
        return status, solver

    def build_x(self):
        """Solve the x edges in two CP-SAT stages, the fewest sites and then the least wire."""
        t = self.t
        site = t.site_width
        maxw = site * (4 * self.n + 8)
        m = cp_model.CpModel()
        V = {}
        for x in range(self.n):
            V[("col", x)] = m.NewIntVar(0, maxw, f"x{x}")
        for x in range(1, self.n):
            m.Add(V[("col", x)] >= V[("col", x - 1)])
        off, pitch = t.pin_grid_x
        pink = {}
        for i, net, x, gy, line in self.pin_pads:
            k = m.NewIntVar(0, maxw // pitch + 1, f"pin{i}")
            g = m.NewIntVar(0, maxw, f"g{i}")
            m.Add(g == off + pitch * k)
            m.Add(g - V[("col", x)] <= self.r("width", "li1"))
            m.Add(V[("col", x)] - g <= self.r("width", "li1"))
            V[("pin", i)] = g
            pink[i] = g
        if self.col_pairs:
            ax2 = m.NewIntVar(0, 2 * maxw, "axis2")
            for a, b in self.col_pairs:
                m.Add(V[("col", a)] + V[("col", b)] == ax2)
            # Pin pads at mirrored columns mirror too. A pin on the axis sits on it, so that its net
            # couples to both matched nodes alike.
            at = {x: i for i, net, x, gy, line in self.pin_pads}
            for a, b in self.col_pairs:
                if a < b and a in at and b in at:
                    m.Add(V[("pin", at[a])] + V[("pin", at[b])] == ax2)
                elif a == b and a in at:
                    m.Add(2 * V[("pin", at[a])] == ax2)
            V[("axis", 0)] = ax2
        sites = m.NewIntVar(1, 4 * self.n + 8, "sites")
        W = m.NewIntVar(0, maxw, "W")
        m.Add(W == site * sites)
        V[("W", 0)] = W
        V[("zero", 0)] = m.NewIntVar(0, 0, "zero")
        ex = lambda e: V[e[0]] + e[1]
        S = self.shapes
        npairs = 0
        for i, a in enumerate(S):
            ml = mr = self.margin(a)
            if a.layer == "hvtp":       # a group that reaches the cell's side meets its neighbour's hvtp
                ml = 0 if "left" in a.what else ml
                mr = 0 if "right" in a.what else mr
            m.Add(ex(a.xa) >= ml)
            m.Add(ex(a.xb) <= W - mr)
            for b in S[i + 1:]:
                s = self.spacing(a, b)
                if s is None or self.may_overlap(a, b):
                    continue
                if a.y1 + s <= b.y0 or b.y1 + s <= a.y0:
                    continue            # apart in y by the rule
                if a.span[1] < b.span[0] or (a.span[1] == b.span[0] and a.span != b.span and a.span[0] < b.span[0]):
                    m.Add(ex(a.xb) + s <= ex(b.xa))
                elif b.span[1] < a.span[0] or (b.span[1] == a.span[0] and a.span != b.span and b.span[0] < a.span[0]):
                    m.Add(ex(b.xb) + s <= ex(a.xa))
                elif a.span == b.span and a.span[0] == a.span[1] and "pin pad" in (a.what, b.what):
                    # A pin pad may take either side of another net's shape in its column.
                    side = m.NewBoolVar("")
                    m.Add(ex(a.xb) + s <= ex(b.xa)).OnlyEnforceIf(side)
                    m.Add(ex(b.xb) + s <= ex(a.xa)).OnlyEnforceIf(side.Not())
                else:
                    self.conflict(a, b)
                npairs += 1
        # Fewest sites
        m.Minimize(sites)
        t0 = time.perf_counter()
        status, solver = self.solve(m)
        conflicts = solver.NumConflicts()
        if status == cp_model.INFEASIBLE:
            raise SarcoError(f"{self.st.path}: no layout fits template {t.name} (the rules, pins and columns conflict)")
        if status != cp_model.OPTIMAL:
            raise SarcoError(f"{self.st.path}: the sites stage hit its limit of {self.conflicts} conflicts "
                             f"before proving the fewest sites")
        nsites = solver.Value(sites)
        first = {k: solver.Value(v) for k, v in V.items()}
        # Least wire at that width
        m.Add(sites == nsites)
        wire = []
        for h in self.hwires:
            wire.append(V[("col", h["x1"])] - V[("col", h["x0"])])
        for i, g in pink.items():
            x = self.pin_pads[i][2]
            d = m.NewIntVar(0, maxw, "")
            m.AddAbsEquality(d, g - V[("col", x)])
            wire.append(d)
        if self.n:
            wire.append(V[("col", self.n - 1)] - V[("col", 0)])
        m.ClearObjective()
        m.Minimize(sum(wire))
        for k, v in V.items():
            m.AddHint(v, first[k])
        status2, solver2 = self.solve(m, self.wire_conflicts)
        conflicts += solver2.NumConflicts()
        elapsed = time.perf_counter() - t0
        if status2 == cp_model.OPTIMAL:
            gap = 0.0
            values = {k: solver2.Value(v) for k, v in V.items()}
            wl = solver2.ObjectiveValue()
        elif status2 == cp_model.FEASIBLE:
            values = {k: solver2.Value(v) for k, v in V.items()}
            wl = solver2.ObjectiveValue()
            bound = solver2.BestObjectiveBound()
            gap = (wl - bound) / wl if wl else 0.0
        else:
            # Keep the sites stage's layout when the limit leaves none better, and report its gap
            # to the bound.
            values = first
            wl = sum(first[("col", h["x1"])] - first[("col", h["x0"])] for h in self.hwires)
            bound = solver2.BestObjectiveBound()
            gap = (wl - bound) / wl if wl else 0.0
        self.X = values
        self.W = nsites * site
        self.axis2 = values.get(("axis", 0))
        self.report = {"sites": nsites, "width_um": round(self.W * 0.005, 3), "wire_um": round(wl * 0.005, 3),
                       "gap": round(gap, 4), "conflicts": conflicts, "time_s": round(elapsed, 3), "pairs": npairs,
                       "tracks": self.track_names, "track_stage": self.track_stage,
                       "axis_um": None if self.axis2 is None else self.axis2 * 0.0025,
                       "wire_stage": {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "limit hit"}.get(status2, "limit hit, sites layout kept")}

    def conflict(self, a, b):
        cols = lambda s: f"{self.cols[s.span[0]]}" if s.span[0] == s.span[1] else f"{self.cols[s.span[0]]}..{self.cols[s.span[1]]}"
        raise SarcoError(f"{self.st.path}: {a.net} ({a.what}, {a.layer}, column {cols(a)}) and {b.net} ({b.what}, "
                         f"{b.layer}, column {cols(b)}) overlap in y and share columns: give one another track or column")
