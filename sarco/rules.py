# ==============================================================================
# rules.py
# Layout rules in whole 5 nm grid steps
# ==============================================================================

import tomllib
from pathlib import Path

from .errors import SarcoError

GRID_UM = 0.005


def to_grid(value_um, where):
    """um to whole 5 nm steps; a value off the grid is an error, never rounded."""
    steps = round(value_um / GRID_UM)
    if abs(steps * GRID_UM - value_um) > 1e-9:
        raise SarcoError(f"{where}: {value_um} um is not on the 5 nm grid")
    return steps


class Rules:
    """Rule values by section and name in grid units; a missing rule raises with its key."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.exists():
            raise SarcoError(f"{self.path}: rules file missing")
        try:
            self.data = tomllib.loads(self.path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise SarcoError(f"{self.path}: {e}") from None
        grid = self.data.get("grid_um")
        if grid != GRID_UM:
            raise SarcoError(f"{self.path}: grid_um must be {GRID_UM}, found {grid}")

    def raw(self, section, name):
        table = self.data
        for part in section.split("."):
            table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict) or name not in table:
            raise SarcoError(f"{self.path}: rule {section}.{name} missing")
        return table[name]

    def __call__(self, section, name):
        return to_grid(self.raw(section, name), f"{self.path}: {section}.{name}")

    def area(self, name):
        """An area rule in grid units squared."""
        value = self.raw("area", name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SarcoError(f"{self.path}: rule area.{name} must be a number of um2, found {value!r}")
        return value / (GRID_UM * GRID_UM)

    def device(self, model):
        """(w_min, l_min) of a device model in grid units."""
        short = model.removeprefix("sky130_fd_pr__")
        return self(f"device.{short}", "w_min"), self(f"device.{short}", "l_min")
