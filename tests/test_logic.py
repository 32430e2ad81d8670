import re
import subprocess

from missca import spice

BENCH = spice.ROOT / "build/logic/capture_tb.vvp"


def test_capture_logic_bench_passes():
    done = subprocess.run(["vvp", "-n", str(BENCH)], capture_output=True, text=True, timeout=120)
    result = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert result, done.stdout + done.stderr
    assert int(result[1]) > 0 and int(result[2]) == 0, done.stdout
    assert done.returncode == 0
