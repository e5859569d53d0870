# ==============================================================================
# driver.py
# Worker pool and Liberty files of both templates
# ==============================================================================
import argparse
import hashlib
import json
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import cells, flop, latch, liberty, logic, plan, tie
from char.plan import CharError
from sim import spice
from sim.spice import ROOT, SimError, Worker
from study import sweep

# Code and decks that make the stored results. The second calculations and the Liberty writer
# only read those results, so they are left out.
CODE = ("char/*.py", "char/decks/*.sp", "sim/*.py")
NOT_CODE = ("char/checks.py", "char/liberty.py", "char/decks/check.sp")
_worker = None


def fingerprint():
    """A hash of the characterisation's own code and decks: a stored result from other code is stale."""
    h = hashlib.sha256()
    for path in sorted(p for pattern in CODE for p in ROOT.glob(pattern)):
        name = path.relative_to(ROOT).as_posix()
        if name not in NOT_CODE:
            h.update(name.encode() + path.read_bytes())
    return h.hexdigest()[:16]


def _start(slots, root):
    global _worker
    _worker = Worker(Path(root) / "build" / "char" / f"worker{slots.get()}")


def job(tname, full, corner, root):
    """One cell at one corner in this worker's folder: (results, None) or (None, error text)."""
    start = time.monotonic()
    try:
        cell = cells.load(full, tname, Path(root))
        run = {"latch": latch.run, "flop": flop.run, "tie": tie.run}.get(cell.kind, logic.run)
        res, sims = run(cell, corner, _worker)
    except (CharError, SimError) as e:
        return None, str(e)
    res.update(generated_by="python -m pool (pool/driver.py)", cell=full, kind=cell.kind, corner=corner[0], netlist_sha256=cell.netlist_sha256,
               fingerprint=fingerprint(), sims=sims, wall_s=round(time.monotonic() - start, 2))
    return res, None


def stored(path, cell):
    """A stored result that still describes this netlist and this code, or a clear error."""
    try:
        res = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        raise CharError(f"{cell.name}: no characterisation result {path}; run python -m pool for it") from None
    if res.get("netlist_sha256") != cell.netlist_sha256 or res.get("fingerprint") != fingerprint():
        raise CharError(f"{cell.name}: {path} was made from another netlist or other code; characterise it again")
    return res


def choose(tname, names, root):
    """The library's cells (Cell) and the full names of those to characterise now."""
    lib = plan.LIBS[tname]
    library = [cells.load(n, tname, root, need_netlist=False) for n in plan.cells(tname, root)]
    if not names:
        return library, [c.name for c in library if c.kind != "physical"]
    wanted = []
    for n in names:
        full = n if n.startswith(lib + "__") else f"{lib}__{n}"
        if full not in [c.name for c in library]:
            raise CharError(f"{full} is not a cell of {lib} (signoff/{lib}.toml)")
        wanted.append(full)
    return library, [n for n in wanted if next(c for c in library if c.name == n).kind != "physical"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m pool")
    ap.add_argument("-T", "--template", action="append", required=True, choices=sorted(plan.LIBS))
    ap.add_argument("--jobs", type=int, default=2, help="worker processes (default 2)")
    ap.add_argument("--root", default=str(ROOT))
    ap.add_argument("--study", choices=["reduced"], help="run the latch study's reduced sweep in the same pool")
    ap.add_argument("cells", nargs="*", help="cells to characterise (default: all of the library)")
    a = ap.parse_args(argv)
    root = Path(a.root).resolve()
    templates = list(dict.fromkeys(a.template))
    if a.jobs < 1:
        print("pool: --jobs must be 1 or more", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        plans, jobs = {}, []
        for tname in templates:
            library, chosen = choose(tname, a.cells, root)
            corners = spice.corners(tname, root)
            for corner in corners:
                spice.models(corner[1])
            for full in chosen:
                cells.load(full, tname, root)            # a missing netlist fails before any run
            plans[tname] = (library, corners)
            jobs += [(tname, full, corner) for full in chosen for corner in corners]
    except (CharError, SimError) as e:
        print(f"pool: {e}", file=sys.stderr)
        removed = remove_liberty(root, templates)
        print("pool: no Liberty written" + (f", and the old {', '.join(removed)} removed" if removed else ""),
              file=sys.stderr)
        return 1
    # the latch's sessions are the longest: start them first; then ss before tt
    jobs.sort(key=lambda j: ("rng_" not in j[1], j[2][1] != "ss"))
    slots = multiprocessing.Manager().Queue()
    for k in range(a.jobs):
        slots.put(k)
    study_work = []
    if a.study:
        try:
            study_work = sweep.jobs("b", a.study, root)
        except (sweep.StudyError, SimError) as e:
            print(f"pool: {e}", file=sys.stderr)
            return 1
    done, errors, studied, study_errors = {}, [], [], []
    with ProcessPoolExecutor(max_workers=a.jobs, initializer=_start, initargs=(slots, str(root))) as pool:
        # the study's sessions are the longest of all, so they go first
        study_futures = [pool.submit(sweep.study_job, w) for w in study_work]
        futures = {pool.submit(job, t, c, corner, str(root)): (t, c, corner[0]) for t, c, corner in jobs}
        for future, key in futures.items():
            res, error = future.result()
            if error:
                errors.append(error)
            else:
                done[key] = res
        for future in study_futures:
            res, error = future.result()
            (study_errors.append(error) if error else studied.append(res))
    wall = time.monotonic() - start
    report(templates, jobs, done, wall, a.jobs)
    if study_work:
        print("| study | corner | variants | transients | wall_s |")
        print("|---|---|---|---|---|")
        for res in studied:
            print(f"| {a.study} | {res['corner']} | {res['variants']} | {res['transients']} | {res['wall_s']:.1f} |")
    char_min = sum(res["wall_s"] for res in done.values()) / 60
    study_min = sum(res["wall_s"] for res in studied) / 60
    kinds = {}
    for res in done.values():
        kinds[res["kind"]] = kinds.get(res["kind"], 0.0) + res["wall_s"] / 60
    shares = ", ".join(f"{kind} {minutes:.1f}" for kind, minutes in sorted(kinds.items()))
    print(f"core-minutes: characterisation {char_min:.1f} ({shares}), study {study_min:.1f}, "
          f"pool {char_min + study_min:.1f} of {a.jobs * wall / 60:.1f} ({a.jobs} workers x {wall / 60:.1f} min wall)")
    if errors:
        for error in errors:
            print(f"pool: {error}", file=sys.stderr)
        removed = remove_liberty(root, templates)
        print(f"pool: {len(errors)} of {len(jobs)} jobs failed; no Liberty written"
              + (f", and the old {', '.join(removed)} removed" if removed else ""), file=sys.stderr)
        return 1
    for (tname, full, corner_name), res in done.items():
        path = root / "build" / tname / "char" / f"{full}.{corner_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(res, indent=1) + "\n")
    try:
        texts = {}
        for tname in templates:
            library, corners = plans[tname]
            for corner in corners:
                entries = []
                for cell in library:
                    if cell.kind == "physical":
                        entries.append((cell, None))
                        continue
                    cell = cells.load(cell.name, tname, root)
                    entries.append((cell, stored(root / "build" / tname / "char" / f"{cell.name}.{corner[0]}.json", cell)))
                sources = "build/extracted/{" + ",".join(c.name for c, _ in entries if c.kind != "physical") + "}.spice"
                texts[root / "build" / tname / "lib" / f"{plan.LIBS[tname]}__{corner[0]}.lib"] = liberty.text(
                    tname, corner, entries, sources)
    except (CharError, SimError) as e:
        print(f"pool: {e}", file=sys.stderr)
        removed = remove_liberty(root, templates)
        print("pool: no Liberty written" + (f", and the old {', '.join(removed)} removed" if removed else ""), file=sys.stderr)
        return 1
    for path, body in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_text(body)
        os.replace(tmp, path)
        print(f"pool: wrote {path.relative_to(root)}")
    for error in study_errors:
        print(f"pool: {error}", file=sys.stderr)
    return 1 if study_errors else 0


def remove_liberty(root, templates):
    """A failed run leaves no Liberty of its templates behind, so nothing stale is signed off."""
    removed = []
    for tname in templates:
        for path in sorted((root / "build" / tname / "lib").glob(f"{plan.LIBS[tname]}__*.lib*")):
            path.unlink()
            removed.append(str(path.relative_to(root)))
    return removed


def report(templates, jobs, done, wall, workers):
    """Simulations and wall time per template, cell and corner, and the totals."""
    print(f"| template | cell | corner | simulations | wall_s |")
    print("|---|---|---|---|---|")
    total = 0
    for tname in templates:
        sims = 0
        for t, full, corner in jobs:
            if t != tname:
                continue
            res = done.get((t, full, corner[0]))
            if res is None:
                print(f"| {tname} | {full} | {corner[0]} | failed | |")
                continue
            print(f"| {tname} | {full} | {corner[0]} | {res['sims']} | {res['wall_s']:.1f} |")
            sims += res["sims"]
        per = {}
        for (t, full, corner), res in done.items():
            if t == tname:
                per.setdefault(corner, [0, 0.0])
                per[corner][0] += res["sims"]
                per[corner][1] += res["wall_s"]
        for corner, (n, s) in per.items():
            print(f"| {tname} | all | {corner} | {n} | {s:.1f} (summed over jobs) |")
        total += sims
    print(f"| all | all | all | {total} | {wall:.1f} (whole run, {workers} workers) |")
