import pytest

from conftest import CASES
from fixedleak.rawfile import RawFileError, read_raw

RAW = CASES / "fl_nand2_atop.states.raw"


def test_reads_every_plot_of_the_project_deck():
    plots = read_raw(RAW)
    assert len(plots) == 16
    assert all(plot.name == "Operating Point" for plot in plots)
    states = [(plot.scalar("gmin_value"), plot.scalar("state_index"), plot.scalar("reference_level")) for plot in plots]
    assert states == [(gmin, float(state), reference) for gmin in (1e-18, 1e-20) for state in range(4)
                      for reference in (0.0, 1.8)]
    first = plots[0]
    assert first.scalar("v(y)") == pytest.approx(1.8, abs=1e-6)
    assert first.scalar("i(vprobe_xmnb_s)") == pytest.approx(-2.146162e-15, rel=1e-6, abs=0)
    assert plots[1].scalar("v(y)") == pytest.approx(0.0, abs=1e-6)
    assert plots[6].scalar("v(y)") < 0.01


def test_truncated_copy(tmp_path):
    data = RAW.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match=r"cut.raw: plot 16 \('Operating Point'\) is truncated"):
        read_raw(cut)


def test_truncated_header(tmp_path):
    data = RAW.read_bytes()
    second = data.index(b"Title:", 10)
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: second + 40])
    with pytest.raises(RawFileError, match="header.raw: truncated header in plot 2"):
        read_raw(cut)


def test_missing_vector():
    plot = read_raw(RAW)[0]
    with pytest.raises(RawFileError, match=r"fl_nand2_atop.states.raw: plot 'Operating Point' has no vector i\(vprobe_xmnc_g\)"):
        plot.scalar("i(vprobe_xmnc_g)")


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
