# ==============================================================================
# template.py
# Row template reader and its rule checks
# ==============================================================================

import tomllib
from pathlib import Path

from .errors import SarcoError
from .rules import to_grid

KEYS_UM = ["height_um", "track_pitch_um", "site_width_um", "rail_met1_width_um", "rail_li1_width_um",
           "rail_mcon_pitch_um", "nwell_side_um", "tap_distance_um"]
PAIRS_UM = ["pin_grid_x_um", "pin_grid_y_um", "nband_um", "pband_um", "npc_um", "nwell_um", "nsdm_um",
            "psdm_um", "hvtp_um", "lvtn_um"]
OTHER = ["library", "tracks", "site", "site_lef", "pin_layer", "pc_rows_um", "tap", "flip_abut"]
TAPCELL_PAIRS = ["tap_x_um", "ptap_y_um", "ntap_y_um", "nsdm_low_um", "psdm_ptap_um", "nsdm_ntap_um",
                 "psdm_high_um"]


class Template:
    """Heights, bands and layer edges in 5 nm steps, as attributes named without the _um suffix."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.exists():
            raise SarcoError(f"{path}: templates file missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise SarcoError(f"{path}: {e}") from None
        if name not in data:
            raise SarcoError(f"{path}: template {name} missing")
        t = data[name]
        self.name, self.path = name, path

        def need(key):
            if key not in t:
                raise SarcoError(f"{path}: [{name}] key {key} missing")
            return t[key]

        for key in KEYS_UM:
            setattr(self, key.removesuffix("_um"), to_grid(need(key), f"{path}: [{name}] {key}"))
        for key in PAIRS_UM:
            value = need(key)
            if not (isinstance(value, list) and len(value) == 2):
                raise SarcoError(f"{path}: [{name}] {key} must be [low, high]")
            setattr(self, key.removesuffix("_um"), tuple(to_grid(v, f"{path}: [{name}] {key}") for v in value))
        for key in OTHER:
            setattr(self, key.removesuffix("_um"), need(key))
        self.pc_rows = [to_grid(v, f"{path}: [{name}] pc_rows_um") for v in self.pc_rows]
        self.fill = t.get("fill", [])
        self.tapcell = None
        if "tapcell" in t:
            tc = t["tapcell"]
            self.tapcell = {}
            for key in TAPCELL_PAIRS:
                if key not in tc:
                    raise SarcoError(f"{path}: [{name}.tapcell] key {key} missing")
                self.tapcell[key.removesuffix("_um")] = tuple(to_grid(v, f"{path}: [{name}.tapcell] {key}") for v in tc[key])
            self.tapcell["width_sites"] = tc.get("width_sites", 1)

    def check(self, rules):
        """Hold the template's fixed y edges to the rules; every failure is listed in one error."""
        r, name = rules, f"{self.path}: [{self.name}]"
        half = lambda v: (v + 1) // 2
        lic_h = r("width", "licon") // 2
        errors = []

        def need(ok, key, text):
            if not ok:
                errors.append(f"{name} {key}: {text}")

        for y in self.pc_rows:
            um = y * 0.005
            need(y - lic_h - self.nband[1] >= r("space", "pc_diff"), "pc_rows_um",
                 f"poly contact row {um:.3f} lies closer than licon.14 ({r.raw('space', 'pc_diff')} um) to the N band")
            need(self.pband[0] - (y + lic_h) >= r("space", "pc_pdiff"), "pc_rows_um",
                 f"poly contact row {um:.3f} lies closer than licon.9 + psdm.5a ({r.raw('space', 'pc_pdiff')} um) to the P band")
            need(y - lic_h - self.npc[0] >= r("enclosure", "npc_pc") and self.npc[1] - (y + lic_h) >= r("enclosure", "npc_pc"),
                 "npc_um", f"npc does not enclose the poly contact row {um:.3f} by {r.raw('enclosure', 'npc_pc')} um")
        need(self.nwell[0] - self.nband[1] >= r("space", "ndiff_nwell"), "nwell_um",
             f"nwell lies closer than difftap.9 ({r.raw('space', 'ndiff_nwell')} um) to the N band")
        need(self.pband[0] - self.nwell[0] >= r("enclosure", "nwell_pdiff"), "nwell_um",
             f"nwell encloses the P band by less than difftap.8 ({r.raw('enclosure', 'nwell_pdiff')} um)")
        imp = r("enclosure", "implant_diff")
        need(self.nband[0] - self.nsdm[0] >= imp and self.nsdm[1] - self.nband[1] >= imp, "nsdm_um",
             f"nsdm encloses the N band by less than n/psdm.5a ({r.raw('enclosure', 'implant_diff')} um)")
        need(self.pband[0] - self.psdm[0] >= imp and self.psdm[1] - self.pband[1] >= imp, "psdm_um",
             f"psdm encloses the P band by less than n/psdm.5a ({r.raw('enclosure', 'implant_diff')} um)")
        end = r("enclosure", "diff_licon_end")
        need(self.npc[0] - (self.nband[1] - end) >= r("space", "licon_npc") and
             (self.pband[0] + end) - self.npc[1] >= r("space", "licon_npc"), "npc_um",
             f"npc lies closer than licon.4 ({r.raw('space', 'licon_npc')} um) to a diffusion contact")
        need(self.pband[0] - self.hvtp[0] >= r("enclosure", "hvtp_pgate") and
             self.hvtp[1] - self.pband[1] >= r("enclosure", "hvtp_pgate"), "hvtp_um",
             f"hvtp encloses the P band by less than hvtp.3 ({r.raw('enclosure', 'hvtp_pgate')} um)")
        # lvt devices sit 0.18 (lvtn.4b) inside the lvtn band, which keeps clear of facing rows.
        need(self.lvtn[0] >= half(r("space", "lvtn")), "lvtn_um",
             f"lvtn starts closer to VGND than half of lvtn.2 ({r.raw('space', 'lvtn')} um), so facing rows' lvtn would clash")
        # An lvt cell's hvtp bar is hvtp.1 wide and centred on the VPWR edge (see vt_shapes), so the
        # same limit holds lvtn clear of a facing row's bar.
        need(self.lvtn[1] + r("space", "lvtn_hvtp") + r("width", "hvtp") <= self.height + half(r("width", "hvtp")), "lvtn_um",
             f"lvtn ends closer than lvtn.9 ({r.raw('space', 'lvtn_hvtp')} um) to the hvtp bar of lvt cells, "
             f"hvtp.1 ({r.raw('width', 'hvtp')} um) wide and centred on VPWR")
        w_min = r("device.nfet_01v8_lvt", "w_min")
        enc = r("enclosure", "lvtn_gate")
        need(self.lvtn[0] + enc >= self.nband[0] and self.lvtn[0] + enc + w_min <= self.nband[1], "lvtn_um",
             "an lvt nfet of w_min, 0.18 (lvtn.4b) above the lvtn edge, does not fit the N band")
        need(self.lvtn[1] - enc <= self.pband[1] and self.lvtn[1] - enc - w_min >= self.pband[0], "lvtn_um",
             "an lvt pfet of w_min, 0.18 (lvtn.4b) below the lvtn edge, does not fit the P band")
        if errors:
            raise SarcoError("; ".join(errors))

    def check_tapcell(self, rules):
        """Hold the tap's implant pieces, each alone beside a gap, and its taps inside them to the rules."""
        r, tc = rules, self.tapcell
        errors = []

        def need(ok, key, text):
            if not ok:
                errors.append(f"{self.path}: [{self.name}.tapcell] {key}: {text}")

        width = tc["width_sites"] * self.site_width
        imp = r("enclosure", "implant_diff")
        rule = {"nsdm": "n/psdm.10a", "psdm": "n/psdm.10b"}
        pieces = [("nsdm_low", "nsdm"), ("psdm_ptap", "psdm"), ("nsdm_ntap", "nsdm"), ("psdm_high", "psdm")]
        for key, layer in pieces:
            area = width * (tc[key][1] - tc[key][0])
            need(area >= r.area(f"{layer}_um2"), f"{key}_um", f"{layer} piece of {area * 25e-6:.4f} um2, under "
                 f"{rule[layer]} ({r.raw('area', f'{layer}_um2')} um2) where the tap stands alone")
        for (key, _), (above, _) in zip(pieces, pieces[1:]):
            need(tc[key][1] <= tc[above][0], f"{key}_um", f"overlaps {above}_um")
        for tap, key in (("ptap", "psdm_ptap"), ("ntap", "nsdm_ntap")):
            need(tc[f"{tap}_y"][0] - tc[key][0] >= imp and tc[key][1] - tc[f"{tap}_y"][1] >= imp, f"{tap}_y_um",
                 f"{key} encloses the tap by less than n/psdm.5b ({r.raw('enclosure', 'implant_diff')} um)")
        need(self.nwell[0] - tc["ptap_y"][1] >= r("space", "ptap_nwell"), "ptap_y_um",
             f"the p+ tap lies closer than difftap.11 ({r.raw('space', 'ptap_nwell')} um) to nwell")
        need(tc["ntap_y"][0] - self.nwell[0] >= r("enclosure", "nwell_ntap"), "ntap_y_um",
             f"nwell encloses the n+ tap by less than difftap.10 ({r.raw('enclosure', 'nwell_ntap')} um)")
        if errors:
            raise SarcoError("; ".join(errors))

    def pin_grid_ys(self):
        """Centres of the met1 y tracks inside the cell, where a pin's mcon can land."""
        off, pitch = self.pin_grid_y
        ys, y = [], off
        while y < self.height:
            ys.append(y)
            y += pitch
        return ys
