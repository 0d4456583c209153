import pytest

from model import plots


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.read_table(tmp_path / "loop_errors.csv")
    (tmp_path / "loop_errors.csv").write_text("cycle,phase_error_ps\n0,nan\n")
    with pytest.raises(ValueError):
        plots.read_table(tmp_path / "loop_errors.csv")


def test_plots_need_the_run_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert plots.main(["--folder", str(tmp_path), "--run", " "]) == 1
    assert plots.main(["--folder", str(tmp_path), "--run", "clean-clone run on commit 0000000"]) == 1


def test_plots_of_a_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    loop, vco = tmp_path / "spec" / "loop" / "tt", tmp_path / "spec" / "vco" / "tt"
    loop.mkdir(parents=True)
    vco.mkdir(parents=True)
    (loop / "loop_closed").mkdir()
    (loop / "loop_errors.csv").write_text("cycle,phase_error_ps\n0,200\n1,120\n2,40\n")
    (loop / "model_errors.csv").write_text("cycle,model_ps,transistor_ps\n0,200,200\n1,125,120\n2,45,40\n")
    rows = [f"{band}," + ",".join(f"{2 + band * 0.3 - point * 0.1:.3f}" for point in range(3)) for band in range(16)]
    (vco / "tuning.csv").write_text("band,f_0.150v_ghz,f_0.350v_ghz,f_0.550v_ghz\n" + "\n".join(rows) + "\n")
    assert plots.main(["--folder", str(tmp_path / "spec"), "--run", "a made-up run", "--corners", "tt"]) == 0
    assert (tmp_path / "doc" / "lock_transient_tt.png").stat().st_size > 0
    assert (tmp_path / "doc" / "tuning_tt.png").stat().st_size > 0


def test_lock_transient_needs_a_loop_run_folder(tmp_path, monkeypatch):
    # A folder with an errors table but neither a closed nor a settling run is not a loop run.
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    loop = tmp_path / "spec" / "loop" / "tt"
    loop.mkdir(parents=True)
    (loop / "loop_errors.csv").write_text("cycle,phase_error_ps\n0,200\n1,120\n2,40\n")
    assert plots.main(["--folder", str(tmp_path / "spec"), "--run", "a made-up run", "--corners", "tt",
                       "--transients-only"]) == 1
    (loop / "loop_settling").mkdir()
    assert plots.main(["--folder", str(tmp_path / "spec"), "--run", "a made-up run", "--corners", "tt",
                       "--transients-only"]) == 0
