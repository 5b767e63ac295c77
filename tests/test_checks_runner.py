"""python -m motif_bank.checks BUILD: the runner of the own layout checks never passes what it can't check."""
import json
import subprocess
import sys

RUNNER = [sys.executable, "-m", "motif_bank.checks"]


def run(build):
    return subprocess.run(RUNNER + [str(build)], capture_output=True, text=True)


def test_no_declaration_folder_cannot_pass(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 2 and "cannot check" in done.stdout


def test_garbled_declaration_cannot_pass(tmp_path):
    (tmp_path / "checks").mkdir()
    (tmp_path / "checks" / "mb_x.json").write_text('{"cell": "mb_x", "rings": [')
    done = run(tmp_path)
    assert done.returncode == 2 and "cannot check" in done.stdout


def test_declaration_without_cell_or_entries_cannot_pass(tmp_path):
    (tmp_path / "checks").mkdir()
    (tmp_path / "checks" / "a.json").write_text(json.dumps({"rings": []}))
    assert run(tmp_path).returncode == 2
    (tmp_path / "checks" / "a.json").write_text(json.dumps({"cell": "mb_x", "rings": [], "straps": []}))
    done = run(tmp_path)
    assert done.returncode == 2 and "declares neither" in done.stdout


def test_declared_cell_without_gds_cannot_pass(tmp_path):
    (tmp_path / "checks").mkdir()
    ring = {"name": "r", "kind": "p", "net": "VSS", "around": [0, 0, 1, 1]}
    (tmp_path / "checks" / "mb_x.json").write_text(json.dumps({"cell": "mb_x", "rings": [ring], "straps": []}))
    done = run(tmp_path)
    assert done.returncode == 2, done.stdout
