"""python -m motif_bank.checks BUILD: the own layout checks on every cell that declares guard rings or tap straps.

`python -m motif_bank build` writes BUILD/checks/CELL.json for each such cell; this runs
motif_bank.checks.rings on its rings and motif_bank.checks.straps on its straps, against BUILD/gds/CELL.gds.
Exit 0 when every check passes, 1 when any finds a problem, 2 when any can't run (a missing declaration
folder, an unreadable declaration, a check that crashes): a check that can't run is never a pass.
"""
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

CHECKS = {"rings": "motif_bank.checks.rings", "straps": "motif_bank.checks.straps"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m motif_bank.checks BUILD", file=sys.stderr)
        return 2
    build = Path(argv[0])
    declared = sorted((build / "checks").glob("*.json"))
    if not declared:
        print(f"checks: cannot check: no declaration in {build / 'checks'} (run `python -m motif_bank build` first)")
        return 2
    worst = 0
    for path in declared:
        try:
            entries = json.loads(path.read_text())
            cell = entries["cell"]
        except (ValueError, KeyError) as error:
            print(f"checks: cannot check: {path}: {error}")
            worst = 2
            continue
        gds = build / "gds" / f"{cell}.gds"
        kinds = [kind for kind in CHECKS if entries.get(kind)]
        if not kinds:
            print(f"checks: cannot check: {path} declares neither rings nor straps")
            worst = 2
            continue
        for kind in kinds:
            if importlib.util.find_spec(CHECKS[kind]) is None:
                print(f"checks: cannot check: {cell} {kind}: no module {CHECKS[kind]}")
                worst = 2
                continue
            # one thread: numpy (loaded by gdstk) would start one a core
            done = subprocess.run([sys.executable, "-m", CHECKS[kind], str(gds), str(path)],
                                  capture_output=True, text=True, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
            sys.stdout.write(done.stdout)
            sys.stderr.write(done.stderr)
            code = done.returncode if done.returncode in (0, 1) else 2
            print(f"checks: {cell} {kind}: {('pass', 'FAIL', 'CANNOT CHECK')[code]}")
            worst = max(worst, code)
    return worst


if __name__ == "__main__":
    sys.exit(main())
