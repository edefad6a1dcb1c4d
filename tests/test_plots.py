# ------------------------------------------------------------------------------
# test_plots.py: run provenance, bench files and the plots of a run
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench        # noqa: E402
import model_bench  # noqa: E402
import plots        # noqa: E402

OFFSETS = np.geomspace(1e4, 1e8, 41)
RING_DBC = -90 - 20 * np.log10(OFFSETS / 1e4)
BIAS_DBC = np.full(OFFSETS.size, -130.0)
TOTAL_DBC = 10 * np.log10(10 ** (RING_DBC / 10) + 10 ** (BIAS_DBC / 10))


def provenance(folder, bench_name, corner="tt", commit="742c302", signoff="no"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text(f"bench   = {bench_name}\ncorner  = {corner}\ncommit  = {commit}\n"
                                    f"signoff = {signoff}\n")
    return folder


def write_budget(folder, ring_ps=1.2, bias_ps=0.5):
    result = {"spectrum": {"frequencies": OFFSETS, "by_source": {"ring": RING_DBC, "bias": BIAS_DBC},
                           "total": TOTAL_DBC},
              "by_source": {"ring": ring_ps, "bias": bias_ps}, "total_ps": math.hypot(ring_ps, bias_ps)}
    model_bench.ModelBench(folder, {"name": "tt"}, None, None).write_budget(result)


def write_loop(folder):
    (folder / "settling_edges.csv").write_text("reference_s,difference_s\n0.000000e+00,-1.200000e-10\n"
                                               "4.000000e-09,-6.000000e-11\n8.000000e-09,3.000000e-12\n")
    (folder / "settling_code.csv").write_text("time_s,fine_code\n-1.000000e-09,300.0000\n0.000000e+00,300.0000\n"
                                              "5.000000e-09,297.5000\n")
    for name, peak in (("transistor", 2.1e-11), ("model", 1.9e-11)):
        rows = [f"{cycle},{(cycle - 40) * 4e-9:.6e},{value:.6e}"
                for cycle, value in zip(range(34, 44), [0, 0, 0, 0, 0, 0, peak, 0.6 * peak, 0.3 * peak, 0.1 * peak])]
        (folder / f"{name}_response.csv").write_text("cycle,time_s,deviation_s\n" + "\n".join(rows) + "\n")


def make_run(root, layout="make"):
    """A run of all three benches at tt in the layout of make (BENCH-CORNER) or of signoff (BENCH/CORNER)."""
    def folder(name):
        return root / (f"{name}-tt" if layout == "make" else f"{name}/tt")

    write_budget(provenance(folder("model"), "model"))
    write_loop(provenance(folder("loop"), "loop"))
    osc = provenance(folder("osc"), "osc")
    rows = [f"{band},{2.0e9 + 0.3e9 * band:.6e},{2.6e9 + 0.3e9 * band:.6e}" for band in range(16)]
    (osc / "tuning.csv").write_text("band,low_hz,high_hz\n" + "\n".join(rows) + "\n")
    return root


# ------------------------------------------------------------------------------
# provenance
# ------------------------------------------------------------------------------
def test_run_file_of_a_known_run(tmp_path):
    found = plots.read_run(provenance(tmp_path, "osc", "ss", "4f80cd0-dirty", "yes"))
    assert found == {"bench": "osc", "corner": "ss", "commit": "4f80cd0-dirty", "signoff": "yes"}


def test_bench_writes_a_run_file_that_reads_back(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "model" / "ss"))
    monkeypatch.setenv("QUADCLOCK_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    bench.write_run("model")
    found = plots.read_run(tmp_path / "model" / "ss")
    assert (found["bench"], found["corner"], found["signoff"]) == ("model", "ss", "yes")


def test_run_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_run(tmp_path)
    for text in ("bench = osc\ncorner = tt\ncommit = 742c302\n",
                 "bench = osc\ncorner tt\ncommit = 742c302\nsignoff = no\n",
                 "bench = osc\ncorner = tt\ncorner = ss\ncommit = 742c302\nsignoff = no\n",
                 "bench = osc\ncorner = tt\ncommit = unknown\nsignoff = no\n",
                 "bench = osc\ncorner = tt\ncommit = 742c302\nsignoff = maybe\n"):
        (tmp_path / "run.txt").write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_run(tmp_path)


def test_bench_folder_in_either_layout(tmp_path):
    for layout in ("make", "signoff"):
        run = make_run(tmp_path / layout, layout)
        folder, found = plots.bench_folder(run, "osc", "tt")
        assert folder == run / ("osc-tt" if layout == "make" else "osc/tt")
        assert found["bench"] == "osc"
    with pytest.raises(plots.PlotError, match="no folder"):
        plots.bench_folder(tmp_path / "make", "osc", "ss")


def test_bench_folder_of_another_bench_or_in_both_layouts_fails(tmp_path):
    run = make_run(tmp_path)
    provenance(run / "osc-tt", "loop")
    with pytest.raises(plots.PlotError, match="names the loop bench"):
        plots.bench_folder(run, "osc", "tt")
    provenance(run / "model" / "tt", "model")
    with pytest.raises(plots.PlotError, match="more than one"):
        plots.bench_folder(run, "model", "tt")


def test_file_older_than_the_run_fails(tmp_path):
    folder = make_run(tmp_path) / "osc-tt"
    stamp = (folder / "run.txt").stat().st_mtime
    os.utime(folder / "tuning.csv", (stamp - 60, stamp - 60))
    with pytest.raises(plots.PlotError, match="earlier run"):
        plots.read_tuning(folder)


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def test_table_of_known_values(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("time_s,fine_code\n-1e-09,300.5\n2e-09,297.25\n")
    table = plots.read_table(path, ["time_s", "fine_code"])
    assert table["time_s"].tolist() == [-1e-9, 2e-9]
    assert table["fine_code"].tolist() == [300.5, 297.25]


def test_table_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "table.csv"
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_table(path, ["time_s", "fine_code"])
    for text in ("time_s,code\n0,1\n1,2\n", "time_s,fine_code\n0,1\n1\n", "time_s,fine_code\n0,1\n1,two\n",
                 "time_s,fine_code\n0,1\n1,nan\n", "time_s,fine_code\n0,1\n\n1,2\n", "time_s,fine_code\n0,1\n"):
        path.write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_table(path, ["time_s", "fine_code"])


def test_budget_that_the_model_bench_writes(tmp_path):
    write_budget(provenance(tmp_path, "model"), ring_ps=1.53, bias_ps=1.11)
    found = plots.read_budget(tmp_path)
    assert found["jitter"] == {"ring": 1.53, "bias": 1.11}
    assert found["total_ps"] == pytest.approx(1.8902, abs=1e-4)
    assert found["noise"]["offset_hz"] == pytest.approx(OFFSETS, rel=1e-6)
    assert found["noise"]["ring"] == pytest.approx(RING_DBC, abs=0.005)
    assert found["noise"]["ring"][0] == pytest.approx(-90.0, abs=0.005)
    assert found["noise"]["total"] == pytest.approx(TOTAL_DBC, abs=0.005)


def test_budget_missing_or_garbled_fails(tmp_path):
    folder = provenance(tmp_path, "model")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_budget(folder)
    write_budget(folder)
    jitter = (folder / "jitter_budget.csv").read_text()
    noise = (folder / "phase_noise.csv").read_text()
    for wrong in (jitter.replace("total,1.3", "total,2.6"), jitter.replace("bias,0.5", "bias,-0.5"),
                  jitter.replace("bias,0.5", "bias 0.5"), jitter.replace("total,1.3\n", ""),
                  jitter + "ring,1.2\n"):
        (folder / "jitter_budget.csv").write_text(wrong)
        with pytest.raises(plots.PlotError):
            plots.read_budget(folder)
    (folder / "jitter_budget.csv").write_text(jitter)
    lines = noise.splitlines()
    for wrong in (lines[:1] + lines[2:] + lines[1:2], lines[:5] + [lines[5] + ",1.0"] + lines[6:],
                  [lines[0].replace("ring", "legs")] + lines[1:]):
        (folder / "phase_noise.csv").write_text("\n".join(wrong) + "\n")
        with pytest.raises(plots.PlotError):
            plots.read_budget(folder)


def test_tuning_of_known_bands_and_bands_out_of_order(tmp_path):
    folder = make_run(tmp_path) / "osc-tt"
    table = plots.read_tuning(folder)
    assert table["band"].size == 16
    assert table["low_hz"][3] == pytest.approx(2.9e9)
    assert table["high_hz"][15] == pytest.approx(7.1e9)
    text = (folder / "tuning.csv").read_text()
    for wrong in (text.replace("\n1,", "\n2,", 1), text.replace("2.600000e+09", "1.900000e+09", 1)):
        (folder / "tuning.csv").write_text(wrong)
        with pytest.raises(plots.PlotError):
            plots.read_tuning(folder)


def test_loop_files_of_known_values_and_garbled_ones(tmp_path):
    folder = make_run(tmp_path) / "loop-tt"
    edges, code = plots.read_settling(folder)
    assert edges["difference_s"].tolist() == [-1.2e-10, -6e-11, 3e-12]
    assert code["fine_code"][-1] == 297.5
    transistor = plots.read_response(folder, "transistor")
    model = plots.read_response(folder, "model")
    assert transistor["cycle"][0] == 34 and transistor["time_s"][6] == 0.0
    assert transistor["deviation_s"].max() == pytest.approx(2.1e-11)
    assert model["deviation_s"].max() == pytest.approx(1.9e-11)
    (folder / "model_response.csv").write_text((folder / "model_response.csv").read_text().replace("\n35,", "\n35.5,"))
    with pytest.raises(plots.PlotError, match="whole number"):
        plots.read_response(folder, "model")
    (folder / "settling_edges.csv").write_text("reference_s,difference_s\n4e-09,1e-12\n0,2e-12\n")
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_settling(folder)


# ------------------------------------------------------------------------------
# the plots of a run
# ------------------------------------------------------------------------------
def test_every_plot_of_a_run(tmp_path):
    run = make_run(tmp_path / "run", "signoff")
    assert plots.main([str(run), "--out", str(tmp_path / "out")]) == 0
    names = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert names == ["lock_tt.png", "phase_noise_tt.png", "step_tt.png", "tuning_tt.png"]
    for name in names:
        assert 5e3 < (tmp_path / "out" / name).stat().st_size < 60e3


def test_footer_names_the_run_and_the_source(tmp_path):
    run = make_run(tmp_path)
    found = plots.load_step(run, "tt")
    assert found["footer"].startswith("Transistors and model. loop bench at tt (bench.py loop), commit 742c302\n")
    stamp = (run / "osc-tt" / "tuning.csv").stat().st_mtime
    provenance(run / "osc-tt", "osc", commit="742c302-dirty", signoff="yes")
    os.utime(run / "osc-tt" / "run.txt", (stamp, stamp))
    assert "(signoff run), commit 742c302 with uncommitted changes" in plots.load_tuning(run, "tt")["footer"]


def test_a_missing_file_writes_no_plot(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    (run / "loop-tt" / "model_response.csv").unlink()
    assert plots.main([str(run), "--out", str(tmp_path / "out")]) == 1
    assert "model_response.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    with pytest.raises(SystemExit):
        plots.main([str(run), "noise"])
