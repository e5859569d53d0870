# ==============================================================================
# draw.py
# Drawing of the solved cell, the tap and the fill cells
# ==============================================================================

from ..errors import SarcoError
from .common import Layout, Rect


class DrawStage:
    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------
    def draw(self):
        t, r = self.t, self.r
        W, H = self.W, t.height
        L = Layout(self.st.cell, W, H)
        X = lambda e: self.X[e[0]] + e[1]
        add = lambda layer, x0, y0, x1, y1, net="": L.rects.append(Rect(layer, x0, y0, x1, y1, net))
        for s in self.shapes:
            if s.layer in ("diff", "fet"):
                continue
            pieces = getattr(self, "gate_pieces", {}).get(s.span[0]) if s.what == "gate" else None
            if pieces and len({p[0] for p in pieces}) > 1:
                # A line of two lengths, each gate at its own length and the rest at the longer
                x = self.X[("col", s.span[0])]
                for l, y0, y1 in pieces:
                    add("poly", x - l // 2, y0, x + l - l // 2, y1, s.net)
                cuts = sorted((y0, y1) for _, y0, y1 in pieces)
                lo = s.y0
                for y0, y1 in cuts + [(s.y1, s.y1)]:
                    if y0 > lo:
                        add("poly", X(s.xa), lo, X(s.xb), y0, s.net)
                    lo = max(lo, y1)
                continue
            layer = {"licon": "licon", "pcon": "licon"}.get(s.layer, s.layer)
            if s.layer == "licon":
                continue    # drawn one by one below
            add(layer, X(s.xa), s.y0, X(s.xb), s.y1, s.net)
        lic_h = self.lic_half
        for (row, x), centres in self.licons.items():
            cx = self.X[("col", x)]
            for c in centres:
                add("licon", cx - lic_h, c - lic_h, cx + lic_h, c + lic_h, self.xtok[row][x][1])
        for row, ea, oa, eb, ob, y0, y1 in self.diff_rects:
            add("diff", self.X[ea] + oa, y0, self.X[eb] + ob, y1)
        self.draw_row(L)
        if self.pcs:
            add("npc", 0, t.npc[0], W, t.npc[1])
            self.npc_fills(L)
        if self.st.mirror and self.axis2 is not None:
            L.mirror = self.mirror_frame()
            # Label the matched nodes, so that an extraction of a faulted copy keeps their names (R2).
            for net in self.st.mirror[:2]:
                li = [s for s in L.rects if s.layer == "li1" and s.net == net]
                if li:
                    s = max(li, key=lambda s: s.y1 - s.y0)
                    L.labels.append(("li1", (s.x0 + s.x1) // 2, (s.y0 + s.y1) // 2, net))
        for i, net, x, gy, line in self.pin_pads:
            g = self.X[("pin", i)]
            half = r("width", "li1") // 2
            pad = Rect("li1", g - half, gy - half, g + half, gy + half, net)
            L.pins.setdefault(net, []).append(pad)
            L.labels.append(("li1", g, gy, net))
        return L

    def npc_fills(self, L):
        """Fill the gap between two npc tabs on one side of the template's band where it is under npc.2, so that
        the merged npc has no notch."""
        t, space = self.t, self.r("space", "npc")
        tabs = sorted((r for r in L.rects if r.layer == "npc" and (r.y0, r.y1) != t.npc), key=lambda r: r.x0)
        for below in (True, False):
            side = [r for r in tabs if (r.y0 < t.npc[0] if below else r.y1 > t.npc[1])]
            for a, b in zip(side, side[1:]):
                if 0 < b.x0 - a.x1 < space:
                    y0, y1 = (max(a.y0, b.y0), t.npc[0]) if below else (t.npc[1], min(a.y1, b.y1))
                    L.rects.append(Rect("npc", a.x1, y0, b.x0, y1))

    def mirror_frame(self):
        """Axis and crossover window in half grid steps, where x mirrors to 2 * axis2 - x."""
        X = lambda x: self.X[("col", x)]
        frame = {"nets": list(self.st.mirror[:2]), "axis2": self.axis2, "window2": None}
        if self.st.crossover:
            c1, c2, _ = self.st.crossover
            f1 = self.first[c1]
            l2 = self.first[c2] + 2 * self.fingers.get(c2, 1) - 2
            lo = X(f1 - 1) + X(f1) if f1 > 0 else 0
            hi = X(l2) + X(l2 + 1) if l2 + 1 < self.n else 2 * self.W
            frame["window2"] = [lo, hi]
        return frame

    def draw_row(self, L):
        """Rails, nwell, implants and boundary, full width as the template gives them."""
        t, r = self.t, self.r
        W, H = L.width, L.height
        add = lambda layer, x0, y0, x1, y1, net="": L.rects.append(Rect(layer, x0, y0, x1, y1, net))
        hm, hl = t.rail_met1_width // 2, t.rail_li1_width // 2
        lic_h = r("width", "mcon") // 2
        for net, y in (("VGND", 0), ("VPWR", H)):
            add("met1", 0, y - hm, W, y + hm, net)
            add("li1", 0, y - hl, W, y + hl, net)
            x = t.rail_mcon_pitch // 2
            while x + lic_h <= W:
                add("mcon", x - lic_h, y - lic_h, x + lic_h, y + lic_h, net)
                x += t.rail_mcon_pitch
            L.pins.setdefault(net, []).append(Rect("met1", 0, y - hm, W, y + hm, net))
            L.labels.append(("met1", t.rail_mcon_pitch // 2, y, net))
        add("nwell", -t.nwell_side, t.nwell[0], W + t.nwell_side, t.nwell[1], "VPB")
        L.labels.append(("nwell", t.rail_mcon_pitch // 2, H, "VPB"))
        L.labels.append(("pwell", t.rail_mcon_pitch // 2, 0, "VNB"))
        L.pins.setdefault("VPB", []).append(Rect("nwell", -t.nwell_side, t.nwell[0], W + t.nwell_side, t.nwell[1], "VPB"))
        L.pins.setdefault("VNB", []).append(Rect("pwell", 0, 0, W, t.nwell[0], "VNB"))
        if not self.st.tapcell:
            add("nsdm", 0, t.nsdm[0], W, t.nsdm[1])
            add("psdm", 0, t.psdm[0], W, t.psdm[1])
        add("areaid_sc", 0, 0, W, H)
        add("boundary", 0, 0, W, H)

    # --------------------------------------------------------------------------
    # Tap cell
    # --------------------------------------------------------------------------
    def tapcell(self):
        """A p+ tap to VGND and an n+ tap in the nwell to VPWR, from the template's tapcell table."""
        t, r = self.t, self.r
        tc = t.tapcell
        if tc is None:
            raise SarcoError(f"{self.st.path}: template {t.name} has no tap cell of its own (it uses {t.tap})")
        t.check_tapcell(r)
        W, H = tc["width_sites"] * t.site_width, t.height
        self.W = W
        L = Layout(self.st.cell, W, H, lef_class="CORE WELLTAP")
        add = lambda layer, x0, y0, x1, y1, net="": L.rects.append(Rect(layer, x0, y0, x1, y1, net))
        x0, x1 = tc["tap_x"]
        lic = r("width", "licon")
        pitch = lic + r("space", "licon")
        end = r("enclosure", "tap_licon_end")
        ext = r("enclosure", "li1_licon_end")
        cx = (x0 + x1) // 2
        for net, (y0, y1) in (("VGND", tc["ptap_y"]), ("VPWR", tc["ntap_y"])):
            add("tap", x0, y0, x1, y1, net)
            count = (y1 - y0 - 2 * end - lic) // pitch + 1
            if count < 1:
                raise SarcoError(f"{t.path}: [{t.name}.tapcell] tap too short for a contact")
            used = (count - 1) * pitch + lic
            start = y0 + (y1 - y0 - used) // 2
            cs = [start + i * pitch for i in range(count)]
            for c in cs:
                add("licon", cx - lic // 2, c, cx + lic // 2, c + lic, net)
            li_h = r("width", "li1") // 2
            if net == "VGND":
                add("li1", cx - li_h, 0, cx + li_h, cs[-1] + lic + ext, net)
            else:
                add("li1", cx - li_h, cs[0] - ext, cx + li_h, H, net)
        self.draw_row(L)
        add("nsdm", 0, tc["nsdm_low"][0], W, tc["nsdm_low"][1])
        add("psdm", 0, tc["psdm_ptap"][0], W, tc["psdm_ptap"][1])
        add("nsdm", 0, tc["nsdm_ntap"][0], W, tc["nsdm_ntap"][1])
        add("psdm", 0, tc["psdm_high"][0], W, tc["psdm_high"][1])
        add("hvtp", 0, t.hvtp[0], W, t.hvtp[1])
        L.report = {"sites": tc["width_sites"], "width_um": W * 0.005, "wire_um": 0.0, "gap": 0.0, "conflicts": 0,
                    "time_s": 0.0, "pairs": 0, "wire_stage": "fixed"}
        return L

    # --------------------------------------------------------------------------
    # Fill cells
    # --------------------------------------------------------------------------
    def fillcell(self):
        """The template's rails, nwell, implants and hvtp across the stick's sites, with no device."""
        t = self.t
        name = f"{t.library}__{self.st.cell}"
        if name not in t.fill:
            raise SarcoError(f"{self.st.path}: {name} is not a fill cell of template {t.name} "
                             f"(its fill cells are {', '.join(t.fill) or 'none'})")
        W = self.st.fill * t.site_width
        self.W = W
        L = Layout(self.st.cell, W, t.height, lef_class="CORE SPACER")
        self.draw_row(L)
        # hvtp band, as the tap
        L.rects.append(Rect("hvtp", 0, t.hvtp[0], W, t.hvtp[1]))
        L.report = {"sites": self.st.fill, "width_um": W * 0.005, "wire_um": 0.0, "gap": 0.0, "conflicts": 0,
                    "time_s": 0.0, "pairs": 0, "wire_stage": "fixed"}
        return L
