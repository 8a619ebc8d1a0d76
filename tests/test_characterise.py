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


def test_tuning_plot_needs_every_period(tmp_path):
    import pytest
    from punvo import plots

    (tmp_path / "vco_bands.sp").write_text(".csparam v_high=1.66\n.csparam v_mid=1.6\n.csparam v_low=1.54\n")
    (tmp_path / "vco_bands.log").write_text("per_0 = 1e-9\n")
    with pytest.raises(ValueError):
        plots.tuning(tmp_path, tmp_path / "tuning.png")


def test_tuning_plot_reads_the_window_levels(tmp_path):
    from punvo import plots

    (tmp_path / "vco_bands.sp").write_text(".csparam v_high=1.66\n.csparam v_mid=1.6\n.csparam v_low=1.54\n")
    assert plots.window_levels(tmp_path / "vco_bands.sp") == [1.66, 1.6, 1.54]
