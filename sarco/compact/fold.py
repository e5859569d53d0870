# ==============================================================================
# fold.py
# Stick checks and folding of wide devices into fingers
# ==============================================================================

import math

from ..errors import SarcoError
from .common import RAILS


class FoldStage:
    # --------------------------------------------------------------------------
    # Checks and folding
    # --------------------------------------------------------------------------
    def check(self):
        st, nl = self.st, self.nl
        if st.cell != nl.name.split("__", 1)[-1]:
            raise SarcoError(f"{st.path}: cell {st.cell} but the netlist is {nl.name}")
        nets = nl.nets
        placed = {}
        self.tokens = {}
        for row, toks in st.rows.items():
            line = st.row_lines[row]
            out = []
            for tok in toks:
                kind, name = tok.kind, tok.name
                if kind == "name":
                    if name in nl.devices:
                        kind = "dev"
                    elif name in nets:
                        kind = "sd"
                    else:
                        self.err(line, f"{name} is neither a device nor a net of {nl.name}")
                elif kind == "sd~" and name not in nets:
                    self.err(line, f"{name} is not a net of {nl.name}")
                out.append((kind, name))
            for c, (kind, name) in enumerate(out):
                if kind != "dev":
                    continue
                dev = nl.devices[name]
                if name in placed:
                    self.err(line, f"device {name} placed twice")
                placed[name] = (row, c)
                if dev.kind != row:
                    self.err(line, f"device {name} ({dev.model}) stands in row {row}")
                left = out[c - 1] if c > 0 else ("empty", "")
                right = out[c + 1] if c + 1 < len(out) else ("empty", "")
                if left[0] not in ("sd", "sd~") or right[0] not in ("sd", "sd~"):
                    self.err(line, f"device {name} needs a source/drain on each side")
                if {left[1], right[1]} != {dev.s, dev.d}:
                    self.err(line, f"device {name} joins {dev.s} and {dev.d}, the stick gives {left[1]} and {right[1]}")
            # Runs end in contacts
            runs = self.runs_of(out)
            for a, b in runs:
                for end in (a, b):
                    if out[end][0] != "sd":
                        self.err(line, f"the diffusion run of columns {a}..{b} must end in a contacted source/drain")
            self.tokens[row] = out
        for name in nl.devices:
            if name not in placed:
                raise SarcoError(f"{st.path}: device {name} of {nl.name} is missing from the stick")
        self.placed = placed
        for net, col, _, line in st.contacts:
            if net not in nets:
                self.err(line, f"unknown net {net}")
        for w in st.wires:
            if w.net not in nets:
                self.err(w.line, f"unknown net {w.net}")
        for net, _, _, line in st.vias:
            if net not in nets:
                self.err(line, f"unknown net {net}")
        for net, _, _, line in st.pins:
            if net not in nets:
                self.err(line, f"unknown net {net}")
            if net not in nl.ports:
                self.err(line, f"{net} is not a port of {nl.name}")
        pinned = {p[0] for p in st.pins}
        for port in nl.ports:
            if port not in ("VPWR", "VGND", "VPB", "VNB") and port not in pinned:
                raise SarcoError(f"{st.path}: port {port} has no pin")
        if st.mirror:
            a, b, _, line = st.mirror
            for net in (a, b):
                if net not in nets:
                    self.err(line, f"mirror names {net}, which is not a net of {nl.name}")
        if st.crossover:
            c1, c2, line = st.crossover
            if c2 >= st.ncols:
                self.err(line, f"crossover window {c1}..{c2} lies outside the cell's columns 0..{st.ncols - 1}")
        for c, line in st.splits.items():
            if c >= st.ncols:
                self.err(line, f"column {c} lies outside the stick's columns")
            kinds = [toks[c][0] if c < len(toks) else "empty" for toks in (self.tokens.get(row, []) for row in ("n", "p"))]
            if kinds != ["dev", "dev"]:
                self.err(line, f"column {c} is split, but it does not hold a device in each row")
        # A run holds one vt flavour, since lvtn and hvtp are drawn per run.
        for row, out in self.tokens.items():
            for a, b in self.runs_of(out):
                flav = {nl.devices[n].flavour == "lvt" for k, n in out[a:b + 1] if k == "dev"}
                if len(flav) > 1:
                    self.err(st.row_lines[row], f"the diffusion run of columns {a}..{b} mixes lvt and other devices; "
                                                f"put a break ('.') between them")

    @staticmethod
    def runs_of(tokens):
        runs, start = [], None
        for c, (kind, _) in enumerate(tokens + [("empty", "")]):
            if kind != "empty" and start is None:
                start = c
            elif kind == "empty" and start is not None:
                runs.append((start, c - 1))
                start = None
        return runs

    def fold(self):
        """Split each gate column into fingers: each row's device takes the fewest fingers that fit its
        band, none under w_min, and the column spans the larger count (doc/stick-format.md, section 6)."""
        t, r = self.t, self.r
        band = lambda d: self.band_height(d.kind, d.flavour)
        ncols = max(len(v) for v in self.tokens.values())
        for row in ("n", "p"):
            self.tokens.setdefault(row, [])
            self.tokens[row] += [("empty", "")] * (ncols - len(self.tokens[row]))
        self.fingers = {}               # stick column -> k, the fingers that the column spans
        self.row_fingers = {}           # (row, stick column) -> fingers of the row's device
        self.group = {}                 # (row, stick column) -> first finger of a row that folds into fewer
        self.apart = set()              # stick columns whose rows fold into different counts
        self.inward = {c for c in range(ncols) if self.stands_inward(c)}

        def shares(row, c):
            # An even count brings one net out at both ends (see even_left). The other end's device must not
            # share it.
            nb = c + 2 if self.even_left(c) else c - 2
            return 0 <= nb < ncols and self.tokens[row][nb][0] == "dev"

        for c in range(ncols):
            devs = [self.nl.devices[self.tokens[row][c][1]] for row in ("n", "p") if self.tokens[row][c][0] == "dev"]
            if not devs:
                continue
            raw = {d.kind: math.ceil(d.w / band(d)) for d in devs}
            if len(set(raw.values())) == 1:
                # Rows that fold alike. Take one finger more where an even count would bring the left net
                # out on a terminal that the next device shares, so that each side keeps its net.
                k = max(raw.values())
                if k % 2 == 0 and any(self.tokens[row][c][0] == "dev" and shares(row, c) for row in ("n", "p")):
                    k += 1
                ks = {d.kind: k for d in devs}
            else:
                # Rows that fold apart, each into its own fewest. An even count takes one finger more, so
                # that both sides keep the stick's nets and its wires there stand as written, where that
                # finger stays at w_min; it must where the next device shares the side.
                self.apart.add(c)
                ks = {}
                for d in devs:
                    kd = raw[d.kind]
                    if kd % 2 == 0 and (shares(d.kind, c) or d.w // (kd + 1) >= r.device(d.model)[0]):
                        kd += 1
                    ks[d.kind] = kd
                k = max(ks.values())
            for d in devs:
                kd = ks[d.kind]
                w_min, l_min = r.device(d.model)
                line = self.st.row_lines[d.kind]
                if d.l < l_min:
                    self.err(line, f"device {d.name} has l = {d.l * 0.005:.3f} um, under {d.model}'s l_min "
                                   f"{l_min * 0.005:.3f} um")
                if d.w // kd < w_min:
                    more = "" if kd == raw[d.kind] else (f" (one more than the fewest {raw[d.kind]}, so that the "
                                                          f"source/drain that it shares with the next device keeps its net)")
                    self.err(line, f"device {d.name} (w = {d.w * 0.005:.3f} um) cannot fold into the "
                                   f"{band(d) * 0.005:.3f} um band of template {t.name}: {kd} fingers{more} of "
                                   f"{d.w // kd * 0.005:.3f} um are under {d.model}'s w_min {w_min * 0.005:.3f} um")
            gates = {d.g for d in devs}
            if c in self.st.splits:
                if len(devs) < 2 or len(gates) < 2:
                    self.err(self.st.splits[c], f"column {c} is split, but it does not hold two devices on "
                                                f"different gate nets")
                if k > 1:
                    self.err(self.st.splits[c], f"column {c} is split and folds into {k} fingers; a split column "
                                                f"must not fold")
            elif len(gates) > 1:
                self.err(self.st.row_lines["n"], f"column {c} gates {' and '.join(sorted(gates))} with one poly line; "
                                                 f"a split statement cuts it")
            if k > 1:
                for row in ("n", "p"):
                    kind = self.tokens[row][c][0]
                    if kind not in ("dev", "empty"):
                        self.err(self.st.row_lines[row], f"column {c} folds into {k} fingers, so row {row} must hold a device or '.' there")
            self.fingers[c] = k
            for d in devs:
                self.row_fingers[(d.kind, c)] = ks[d.kind]
                if ks[d.kind] < k:
                    self.group[(d.kind, c)] = self.place_group(c, d, ks[d.kind], k)
        # Expanded columns and their tokens
        self.cols = []                  # expanded column -> stick column
        self.xtok = {"n": [], "p": []}
        self.xwidth = {"n": [], "p": []}   # finger width per expanded gate column (and over a bare stretch)
        self.xflav = {"n": [], "p": []}    # vt flavour per expanded column of a run
        self.first = {}                 # stick column -> first expanded column
        for c in range(ncols):
            k = self.fingers.get(c, 1)
            self.first[c] = len(self.cols)
            for i in range(2 * k - 1):
                self.cols.append(c)
                for row in ("n", "p"):
                    kind, name = self.tokens[row][c]
                    if kind == "dev" and self.row_fingers[(row, c)] < k:
                        d = self.nl.devices[name]
                        self.xflav[row].append(d.flavour)
                        tok, width = self.short_token(row, c, i, d)
                        self.xtok[row].append(tok)
                        self.xwidth[row].append(width)
                    elif kind == "dev":
                        d = self.nl.devices[name]
                        self.xflav[row].append(d.flavour)
                        if i % 2 == 0:
                            parts = self.finger_widths(d, k, c)
                            self.xtok[row].append(("dev", name))
                            self.xwidth[row].append(parts[i // 2])
                        else:
                            self.xtok[row].append(("sd", self.fold_net(row, c, k, (i + 1) // 2)))
                            self.xwidth[row].append(None)
                    elif i == 0:
                        self.xtok[row].append((kind, name))
                        self.xwidth[row].append(None)
                        self.xflav[row].append(None)
                    else:
                        self.xtok[row].append(("empty", ""))
                        self.xwidth[row].append(None)
                        self.xflav[row].append(None)
            # An even fold brings one of its nets out at both ends
            for row in ("n", "p"):
                kr = self.row_fingers.get((row, c), 1)
                if self.tokens[row][c][0] == "dev" and kr > 1 and kr % 2 == 0:
                    left, right = self.tokens[row][c - 1][1], self.tokens[row][c + 1][1]
                    if self.even_left(c):
                        self.tokens[row][c + 1] = ("sd", left)
                    else:
                        self.tokens[row][c - 1] = ("sd", right)
        # Side columns that an even fold gave another net
        for row in ("n", "p"):
            for x, c in enumerate(self.cols):
                if self.xtok[row][x][0] == "sd" and x == self.first[c] and self.tokens[row][c][0] == "sd":
                    self.xtok[row][x] = ("sd", self.tokens[row][c][1])
        self.n = len(self.cols)
        # The expanded column that stands for a stick column in contacts, wires, vias and pins: its first,
        # or for a folded column right of the mirror axis its last, so that these mirror too.
        self.anchor = dict(self.first)
        if self.st.mirror:
            for c, k in self.fingers.items():
                if 2 * c > self.st.mirror[2]:
                    self.anchor[c] = self.first[c] + 2 * k - 2
        self.near_anchors()
        for row in ("n", "p"):
            for a, b in self.runs_of(self.xtok[row]):
                fl = [self.xflav[row][x] for x in range(a, b + 1) if self.xtok[row][x][0] == "dev"]
                for x in range(a, b + 1):
                    self.xflav[row][x] = fl[0] if fl else "svt"

    def flipped(self, c):
        """Whether column c lies right of the mirror axis, where an even fold mirrors the left ones'."""
        return bool(self.st.mirror) and 2 * c > self.st.mirror[2]

    def in_window(self, c):
        """Whether column c lies inside the crossover window and off the mirror axis."""
        if not (self.st.mirror and self.st.crossover):
            return False
        return self.st.crossover[0] <= c <= self.st.crossover[1] and 2 * c != self.st.mirror[2]

    def stands_inward(self, c):
        """Whether column c lies inside the crossover window, off the axis, and each signal net of its devices
        has a met1 wire of its own across it, so that the column can stand at its finger nearest the axis
        (see near_anchors)."""
        if not self.in_window(c):
            return False
        devices = [self.nl.devices[name] for kind, name in (self.tokens[row][c] for row in ("n", "p")) if kind == "dev"]
        nets = {net for d in devices for net in (d.s, d.d)} - set(RAILS.values())
        return bool(devices) and all(self.tap_wire(c, net) for net in nets)

    def tap_wire(self, c, net):
        """The stick line of the first met1 wire of net that crosses column c, or None."""
        return next((w.line for w in self.st.wires if w.cols is not None and w.layer == "met1" and w.net == net
                     and w.cols[0] < c < w.cols[1]), None)

    def even_left(self, c):
        """Whether an even fold of column c brings its left-hand net out at both ends. Right of a mirror axis it
        brings the right-hand one, so that mirrored columns fold mirrored. A column that stands inward and
        whose rows fold apart brings out the net on the axis side instead, so that the side column that
        changes net is the outer one, which no wire crossing the axis reaches."""
        return self.flipped(c) == (c in self.apart and c in self.inward)

    def finger_widths(self, d, k, c):
        """Widths of d's k fingers from the left, as even as the grid allows, the wider ones first, or
        right of a mirror axis last, so that mirrored columns fold mirrored."""
        parts = [d.w // k + (1 if j < d.w % k else 0) for j in range(k)]
        return parts[::-1] if self.flipped(c) else parts

    def fold_net(self, row, c, k, j):
        """Net of source/drain j (0 at the left end) of row's device in column c folded into k fingers: the
        two nets alternate, and an even count brings one net out at both ends (see even_left)."""
        left, right = self.tokens[row][c - 1][1], self.tokens[row][c + 1][1]
        if k % 2 == 0 and not self.even_left(c):
            left, right = right, left
        return right if j % 2 else left

    def place_group(self, c, d, ks, k):
        """First finger of the shorter row's ks fingers among the column's k. The rest of that row's
        diffusion is a bare stretch, which carries the row's rail where the stick allows."""
        row, rail = d.kind, RAILS[d.kind]
        start, end = self.fold_net(row, c, ks, 0), self.fold_net(row, c, ks, ks)   # the fingers' end nets
        axis2 = self.st.mirror[2] if self.st.mirror else None
        m = None if axis2 is None else axis2 - c
        if m == c:
            # A column on the axis mirrors itself, so its fingers stand in the middle.
            if (k - ks) % 2:
                self.err(self.st.row_lines[row], f"column {c} lies on the mirror axis, and {d.name}'s {ks} "
                                                 f"fingers cannot stand in the middle of the column's {k}")
            g0 = (k - ks) // 2
        elif m is not None and 0 <= m < c and (row, m) in self.group and self.fingers.get(m) == k \
                and self.row_fingers.get((row, m)) == ks:
            g0 = k - ks - self.group[(row, m)]  # mirrored columns fold mirrored
        elif start == rail and end != rail:
            g0 = k - ks                         # fingers at the right end, the rail's stretch on the left
        else:
            g0 = 0                              # fingers at the left end, the stretch on the right
        for net in ([start] if g0 > 0 else []) + ([end] if g0 + ks < k else []):
            if net != rail:
                self.warnings.append(f"{self.st.where(self.st.row_lines[row])}: column {c}: row {row}'s diffusion "
                                     f"under the other row's extra fingers carries {net}, not {rail}")
        return g0

    def short_token(self, row, c, i, d):
        """Token and width at position i of a column in the row that folds into fewer fingers."""
        ks, g0 = self.row_fingers[(row, c)], self.group[(row, c)]
        net_at = lambda j: self.fold_net(row, c, ks, j)    # the fingers' source/drain j, 0 at their left
        parts = self.finger_widths(d, ks, c)
        # A stretch is as wide as the finger beside it, so that the diffusion steps only where the stick
        # changes device.
        stretch = lambda before: (("bare", net_at(0)), parts[0]) if before else (("bare", net_at(ks)), parts[-1])
        if i % 2 == 0:
            p = i // 2
            if g0 <= p < g0 + ks:
                return ("dev", d.name), parts[p - g0]
            return stretch(p < g0)
        j = (i + 1) // 2 - g0
        if 1 <= j < ks:
            return ("sd", net_at(j)), None
        if j in (0, ks):
            # The fingers' end beside a stretch: contacted where it is the rail, so that the stretch
            # adds no resistance in series with the device.
            net = net_at(j)
            return (("sd", net) if net == RAILS[row] else ("sd~", net)), None
        return stretch(j < 0)
