# ==============================================================================
# mag.py
# Magic view of a cell, read from its GDS
# ==============================================================================

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .errors import SarcoError

SCRIPT = Path(__file__).with_name("gds2mag.tcl")


def write(gds, cell, out):
    """Have Magic read the GDS and save CELL.mag as out; a failed run raises, never skips."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.exists():
        raise SarcoError(f"{rc}: Magic's start-up file for sky130A missing")
    if shutil.which("magic") is None:
        raise SarcoError("magic: not on PATH")
    out = Path(out)
    with tempfile.TemporaryDirectory() as tmp:
        env = dict(os.environ, SARCO_GDS=str(Path(gds).resolve()), SARCO_CELL=cell, SARCO_DIR=tmp)
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], env=env,
                           capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL, cwd=tmp)
        made = Path(tmp) / f"{cell}.mag"
        if p.returncode != 0 or not made.exists():
            raise SarcoError(f"{gds}: Magic wrote no {cell}.mag (exit {p.returncode}): {p.stderr.strip()[-400:]}")
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp_out = out.with_name(out.name + ".tmp")
        shutil.copyfile(made, tmp_out)
        os.replace(tmp_out, out)


if __name__ == "__main__":
    try:
        write(sys.argv[1], sys.argv[2], sys.argv[3])
    except SarcoError as e:
        print(f"sarco: {e}", file=sys.stderr)
        sys.exit(1)
