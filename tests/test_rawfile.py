import shutil

import numpy as np
import pytest

from anthem_reuse import sparam
from anthem_reuse.rawfile import RawFileError, read_raw

ASCII = ("\n.end", "\n.options filetype=ascii\n.end")


@pytest.fixture(scope="module")
def plots_raw(tmp_path_factory, ngspice):
    binary = ngspice("raw_plots.sp", tmp_path_factory.mktemp("raw_binary"), ["plots.raw"], raw="plots.raw")
    ascii = ngspice("raw_plots.sp", tmp_path_factory.mktemp("raw_ascii"), ["plots.raw"],
                        replacements=[ASCII], raw="plots.raw")
    return {"binary": binary / "plots.raw", "ascii": ascii / "plots.raw"}


@pytest.fixture
def port_raw(sparam_run, tmp_path):
    """A private copy of a complex binary AC raw file, to damage."""
    path = tmp_path / "sp_port1.raw"
    shutil.copy(sparam_run("dut_series_50.cir") / "sp_port1.raw", path)
    return path


@pytest.fixture
def port_raw_ascii(sparam_run, tmp_path):
    path = tmp_path / "sp_port1.raw"
    shutil.copy(sparam_run("dut_series_50.cir", ascii=True) / "sp_port1.raw", path)
    return path


# reading

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_several_plots_real_and_complex(plots_raw, kind):
    raw = read_raw(plots_raw[kind])
    assert (plots_raw[kind].read_bytes().count(b"Values:") == 3) == (kind == "ascii")
    assert sorted(plot.plotname for plot in raw.plots) == ["AC Analysis", "DC transfer characteristic",
                                                           "Operating Point"]

    operating = raw.plot("v(b)", plotname="operating point")
    assert not operating.is_complex
    assert operating.real_vector("V(B)") == pytest.approx([1 / 3])

    sweep = raw.plot("v(v-sweep)")
    source = sweep.real_vector("v(v-sweep)")
    assert source == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert sweep.real_vector("v(b)") == pytest.approx(source / 3)
    assert sweep.real_vector("I(VSENSE)") == pytest.approx(source / 3000)

    ac = raw.plot("frequency")
    assert ac.is_complex
    frequency = ac.real_vector("frequency")
    assert frequency.size == 31 and frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e9)
    expected = (1 / 3) / (1 + 2j * np.pi * frequency * (1e3 / 3) * 1e-12)
    assert np.allclose(ac.vector("v(b)"), expected, rtol=1e-9, atol=0)
    assert np.allclose(ac.vector("vsense#branch"), expected / 1e3, rtol=1e-9, atol=0)
    assert np.allclose(ac.vector("b"), expected, rtol=1e-9, atol=0)


def test_binary_and_ascii_agree(plots_raw):
    binary = read_raw(plots_raw["binary"])
    ascii = read_raw(plots_raw["ascii"])
    for plot in binary.plots:
        other = ascii.plot(*plot.names, plotname=plot.plotname)
        for name in plot.names:
            assert np.allclose(plot.vector(name), other.vector(name), rtol=1e-12, atol=1e-300)


def test_ambiguous_plot_choice_fails(plots_raw):
    with pytest.raises(RawFileError, match="ambiguous"):
        read_raw(plots_raw["binary"]).plot("v(b)")


# failures

def test_missing_file_fails(tmp_path):
    path = tmp_path / "sp_port1.raw"
    with pytest.raises(RawFileError, match="not found") as error:
        read_raw(path)
    assert str(path) in str(error.value)


def test_missing_vector_fails(port_raw):
    plot = read_raw(port_raw).plots[0]
    with pytest.raises(RawFileError, match=r"no vector 'v\(p3\)'") as error:
        plot.vector("v(p3)")
    assert str(port_raw) in str(error.value)
    with pytest.raises(RawFileError, match="no plot holds"):
        read_raw(port_raw).plot("frequency", "v(p3)")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("keep", [0.9, 0.5, 0.2])
def test_truncated_binary_file_fails(port_raw, keep):
    content = port_raw.read_bytes()
    port_raw.write_bytes(content[:int(len(content) * keep)])
    with pytest.raises(RawFileError, match="truncated") as error:
        read_raw(port_raw)
    assert str(port_raw) in str(error.value)


def test_truncated_ascii_file_fails(port_raw_ascii):
    content = port_raw_ascii.read_bytes()
    port_raw_ascii.write_bytes(content[:int(len(content) * 0.7)])
    with pytest.raises(RawFileError, match="truncated") as error:
        read_raw(port_raw_ascii)
    assert str(port_raw_ascii) in str(error.value)


def test_truncated_file_fails_the_post(sparam_run, tmp_path, cli):
    for name in ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw"):
        shutil.copy(sparam_run("dut_series_50.cir") / name, tmp_path)
    path = tmp_path / "sp_port2.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result = cli("anthem_reuse.sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_port2.raw" in result.stderr and "truncated" in result.stderr


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 3", b"No. Variables: three"),
    (b"No. Points: 100", b"No. Points: 1O0"),
    (b"Flags: complex", b"Flags: \xff\xfe\x00ex"),
    (b"Plotname: AC Analysis\n", b""),
    (b"Binary:\n", b"Bin\x01ry\n"),
    (b"\t1\tv(p1)\tvoltage\n", b"\t7\tv(p1)\n"),
])
def test_garbled_header_fails(port_raw, old, new):
    content = port_raw.read_bytes()
    assert content.count(old) == 1
    port_raw.write_bytes(content.replace(old, new))
    with pytest.raises(RawFileError) as error:
        read_raw(port_raw)
    assert str(port_raw) in str(error.value)


@pytest.mark.parametrize("points, message", [(99, "more data"), (50, "more data"), (101, "truncated")])
def test_point_count_disagreeing_with_data_fails(port_raw, points, message):
    content = port_raw.read_bytes()
    port_raw.write_bytes(content.replace(b"No. Points: 100", f"No. Points: {points}".encode()))
    with pytest.raises(RawFileError, match=message) as error:
        read_raw(port_raw)
    assert str(port_raw) in str(error.value)


@pytest.mark.parametrize("points", [99, 101])
def test_point_count_disagreeing_with_ascii_data_fails(port_raw_ascii, points):
    content = port_raw_ascii.read_bytes()
    port_raw_ascii.write_bytes(content.replace(b"No. Points: 100", f"No. Points: {points}".encode()))
    with pytest.raises(RawFileError, match="header says") as error:
        read_raw(port_raw_ascii)
    assert str(port_raw_ascii) in str(error.value)


def test_garbled_ascii_value_fails(port_raw_ascii):
    content = port_raw_ascii.read_bytes()
    head, values, tail = content.partition(b"Values:\n")
    port_raw_ascii.write_bytes(head + values + tail.replace(b"e-01,", b"e-0x,", 1))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(port_raw_ascii)


def test_missing_vector_fails_the_post(sparam_run, tmp_path):
    for name in ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw"):
        shutil.copy(sparam_run("dut_series_50.cir") / name, tmp_path)
    path = tmp_path / "sp_noise.raw"
    path.write_bytes(path.read_bytes().replace(b"inoise_spectrum", b"onoise_spectrum"))
    with pytest.raises(RawFileError, match="inoise_spectrum") as error:
        sparam.analyse(tmp_path)
    assert "sp_noise.raw" in str(error.value)
