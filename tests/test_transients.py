"""Tally of the transients in the benches' logs."""

from ringclock import transients


def write(folder, bench, point, text):
    path = folder / bench / point / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_counts_trim_and_own_runs(tmp_path):
    write(tmp_path, "freq", "tt_temp_27", "01_trim_code14: ngspice took 24.0 s of CPU and ended at 13.728 us\n"
          "trim search at tt: code 14 gives 1.95 MHz\n"
          "02_trim_code15: ngspice took 26.0 s of CPU and ended at 13.607 us\n"
          "03_point: ngspice took 70.0 s of CPU and ended at 16.6 us\nfreq_error_pct = 1\n")
    write(tmp_path, "pd_current", "fast", "01_pd_code0: ngspice took 3.0 s of CPU and ended at 4.000 us\n")
    table = transients.tally(tmp_path)
    assert table["freq"] == {"points": 1, "trim": 2, "runs": 1, "seconds": 120.0}
    assert table["pd_current"] == {"points": 1, "trim": 0, "runs": 1, "seconds": 3.0}


def test_missing_folder_fails(tmp_path, capsys):
    assert transients.main([str(tmp_path / "missing")]) == 1
    assert "no command bench logs" in capsys.readouterr().err
