import pathlib

import pytest

from nosphase import bench


def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("least margin in xdut.xm1 at 3.00 us\nheadroom_mv = 200.6\nswing_mv = -4.5e1\n")
    assert bench.read_figures(log) == {"headroom_mv": pytest.approx(200.6), "swing_mv": pytest.approx(-45.0)}


def test_read_figures_refuses_garbled_values(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_uw = lots\n")
    with pytest.raises(ValueError, match="not a number"):
        bench.read_figures(log)
    with pytest.raises(OSError):
        bench.read_figures(tmp_path / "missing.log")


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1.62" if name == "SIGNOFF_VDD" else "/tmp")
    header, netlist, directory, vdd = bench.environment()
    assert directory == pathlib.Path("/tmp") and vdd == pytest.approx(1.62)
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.environment()
