# ------------------------------------------------------------------------------
# test_logic_host.py: the bus host's script, reads and status lines
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "rtl" / "tb_host.sv", ROOT / "model" / "blocks" / "host.v",
           ROOT / "rtl" / "registers.sv", ROOT / "rtl" / "reset_synchroniser.sv"]
BUILD = ROOT / "build" / "tests" / "host"
REF_FS = 4000000
HOLD_FS = 100000

GOOD = """# writes, then reads of what was written
0 W 06 b
1 w 7 C0DE   # lower case and short fields
2 W 0c 21
5 R 06
6 r 07
7 R 0c
40 R 10
"""

BAD = {
    "unknown_command": "0 W 06 5\n1 X 06\n",
    "missing_data": "0 W 06\n",
    "read_with_data": "0 R 06 5\n",
    "cycle_not_rising": "5 W 06 5\n5 W 07 1\n",
    "address_too_large": "0 R 20\n",
    "data_too_large": "0 W 06 10000\n",
    "not_hex": "0 W 06 5g\n",
    "cycle_not_decimal": "a W 06 5\n",
}


def icarus(folder):
    binary = folder / "host.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return ["vvp", "-n", str(binary)]


def verilator(folder):
    objects = folder / "obj_dir"
    result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "tb_host",
                             "--Mdir", str(objects), "-o", "host_tb"] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [str(objects / "host_tb")]


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def simulator(request):
    folder = BUILD / request.param
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return icarus(folder) if request.param == "icarus" else verilator(folder)


def run(simulator, folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    if script is not None:
        (folder / "host_script.txt").write_text(script)
    result = subprocess.run(simulator, cwd=folder, capture_output=True, text=True)
    return result, result.stdout + result.stderr


def test_reads_see_writes_and_status(simulator, tmp_path):
    result, text = run(simulator, tmp_path, GOOD)
    assert "tb_host done" in text, text
    reads = re.findall(r"^host (\d+) read ([0-9a-f]{2}) ([0-9a-f]{4})$", text, re.MULTILINE)
    assert [(address, data) for _, address, data in reads] == [
        ("06", "000b"), ("07", "c0de"), ("0c", "0021"), ("10", "012d")]
    # a read at cycle c prints two edges later; cycle 0 is the third edge after reset
    first_edge = 2 * 2000000 + 2000000
    times = [int(at) for at, _, _ in reads]
    assert times[1] - times[0] == REF_FS
    assert (times[0] - first_edge) % REF_FS == 0
    status = re.findall(r"^host (\d+) status ([0-9a-f]{4})$", text, re.MULTILINE)
    assert [value for _, value in status] == ["0021", "012d"]


def test_bad_lines_stop_the_run(simulator, tmp_path):
    for name, script in BAD.items():
        result, text = run(simulator, tmp_path / name, script)
        assert "host: bad script line" in text, f"{name}: {text}"
        assert "tb_host done" not in text, name
        assert not re.search(r"^host \d+ read", text, re.MULTILINE), name


def test_missing_script_stops_the_run(simulator, tmp_path):
    result, text = run(simulator, tmp_path, None)
    assert "host: bad script line 0" in text, text
    assert "tb_host done" not in text
