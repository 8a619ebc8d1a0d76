import subprocess
import sys

from punvo import characterise


def test_cpu_seconds_counts_children():
    before = characterise.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert characterise.cpu_seconds() > before


def test_unknown_bench_is_refused():
    result = subprocess.run([sys.executable, "-m", "punvo.characterise", "nobench"], capture_output=True, text=True)
    assert result.returncode != 0


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, "-m", "punvo.characterise", "vco"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(characterise.spice.ROOT)})
    assert result.returncode != 0
