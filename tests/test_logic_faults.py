# ------------------------------------------------------------------------------
# test_logic_faults.py: planted logic bugs apply and the reset test sees one
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def copy_tree(folder):
    for name in ("rtl", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def apply(folder, patch):
    return subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder, capture_output=True, text=True)


def test_patches_say_what_they_are_and_apply(tmp_path):
    for patch in sorted(FAULTS.glob("logic_*.patch")):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name}: {result.stdout}{result.stderr}"


def reset_unknowns(folder):
    binary = folder / "reset.vvp"
    sources = [str(path) for path in sorted((folder / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-I", str(folder / "tests" / "rtl"), "-s", "tb_reset", "-o", str(binary),
                    str(folder / "tests" / "rtl" / "tb_reset.sv")] + sources, check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return int(found[0])


def test_reset_test_counts_a_missing_reset(tmp_path):
    clean = tmp_path / "clean"
    faulty = tmp_path / "faulty"
    copy_tree(clean)
    copy_tree(faulty)
    assert apply(faulty, "logic_reset_band.patch").returncode == 0
    assert reset_unknowns(clean) == 0
    assert reset_unknowns(faulty) > 0
