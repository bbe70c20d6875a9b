"""Raw file reader and writer tests."""

import shutil
import subprocess

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw, write_raw

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

TANK_DECK = """\
parallel tank driven by a unit current
I1 0 a dc 0 ac 1
R1 a 0 100
L1 a 0 1n
C1 a 0 4p
Vs s 0 sin(0 1 1g)
Rs s 0 1k
.control
tran 1p 2n
ac dec 5 1e9 10e9
set filetype=binary
write tran.raw tran1.all
write ac.raw ac1.all
write both.raw tran1.all ac1.all
set filetype=ascii
write tran_ascii.raw tran1.all
write ac_ascii.raw ac1.all
write both_ascii.raw tran1.all ac1.all
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "deck.sp").write_text(TANK_DECK)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def known_transient(path):
    time = np.linspace(0.0, 1e-9, 101)
    vectors = {
        "time": time,
        "v(outp)": np.sin(2 * np.pi * 2.44e9 * time),
        "v(xdut.xcore.tp)": 0.5 + time * 1e8,
        "i(vsup)": np.full(time.size, -5e-3),
    }
    write_raw(path, vectors)
    return vectors


def tank_impedance(frequency):
    omega = 2 * np.pi * frequency
    return 1 / (1 / 100 + 1 / (1j * omega * 1e-9) + 1j * omega * 4e-12)


# Writer and reader together


def test_round_trip_keeps_names_and_values(tmp_path):
    path = tmp_path / "known.raw"
    vectors = known_transient(path)
    plots = read_raw(path)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.names == list(vectors)
    assert plot.plotname == "Transient Analysis"
    assert not plot.is_complex
    assert plot.points == 101
    for name, values in vectors.items():
        np.testing.assert_array_equal(plot[name], values)


def test_lookup_ignores_case(tmp_path):
    path = tmp_path / "known.raw"
    vectors = known_transient(path)
    plot = read_raw(path)[0]
    assert "V(XDUT.XCORE.TP)" in plot
    np.testing.assert_array_equal(plot["I(Vsup)"], vectors["i(vsup)"])
    with pytest.raises(KeyError, match="v\\(outn\\)"):
        plot["v(outn)"]


def test_writer_rejects_ragged_vectors(tmp_path):
    with pytest.raises(ValueError, match="v\\(outp\\)"):
        write_raw(tmp_path / "bad.raw", {"time": [0.0, 1.0], "v(outp)": [0.0]})


@needs_ngspice
def test_ngspice_loads_written_file(tmp_path):
    known_transient(tmp_path / "known.raw")
    deck = ".control\nload known.raw\nprint vecmax(v(outp)) mean(i(vsup))\n.endc\n.end\n"
    (tmp_path / "load.sp").write_text("load a written raw file\n" + deck)
    result = subprocess.run(
        ["ngspice", "-b", "load.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    printed = dict(
        line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("vecmax", "mean"))
    )
    print(printed)
    assert float(printed["vecmax(v(outp))"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["mean(i(vsup))"]) == pytest.approx(-5e-3, rel=1e-5)


# Files written by ngspice


@needs_ngspice
def test_ngspice_binary_transient(ngspice_raws):
    plot = read_raw(ngspice_raws / "tran.raw")[0]
    assert plot.names[:1] == ["time"]
    assert {"v(a)", "v(s)", "i(vs)", "i(l1)"} <= {name.lower() for name in plot.names}
    assert plot.scale[-1] == pytest.approx(2e-9)
    expected = np.sin(2 * np.pi * 1e9 * plot["time"])
    np.testing.assert_allclose(plot["v(s)"], expected, atol=1e-9)


@needs_ngspice
def test_ngspice_binary_complex(ngspice_raws):
    plot = read_raw(ngspice_raws / "ac.raw")[0]
    assert plot.is_complex
    assert plot.plotname == "AC Analysis"
    frequency = plot["frequency"].real
    assert frequency[0] == pytest.approx(1e9)
    np.testing.assert_allclose(plot["v(a)"], tank_impedance(frequency), rtol=1e-6)


@needs_ngspice
@pytest.mark.parametrize("name", ["tran", "ac", "both"])
def test_ngspice_ascii_matches_binary(ngspice_raws, name):
    binary = read_raw(ngspice_raws / f"{name}.raw")
    ascii_plots = read_raw(ngspice_raws / f"{name}_ascii.raw")
    assert [plot.plotname for plot in ascii_plots] == [plot.plotname for plot in binary]
    for from_ascii, from_binary in zip(ascii_plots, binary):
        assert from_ascii.names == from_binary.names
        assert from_ascii.is_complex == from_binary.is_complex
        np.testing.assert_allclose(from_ascii.values, from_binary.values, rtol=1e-12, atol=1e-30)


@needs_ngspice
def test_ngspice_several_plots(ngspice_raws):
    plots = read_raw(ngspice_raws / "both.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.is_complex for plot in plots] == [False, True]
    assert plots[1].points == 6


# Faults


def expect_fault(path, fault):
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    message = str(caught.value)
    print(message)
    assert str(path) in message
    assert fault in message
    return message


def header(variables=2, points=3, listed=("time", "v(outp)"), keyword="Binary:"):
    lines = [
        "Title: fault case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {variables}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(listed)]
    lines.append(keyword)
    return ("\n".join(lines) + "\n").encode()


def test_missing_file(tmp_path):
    expect_fault(tmp_path / "osc.raw", "not found")


def test_empty_file(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(b"")
    expect_fault(path, "empty")


def test_garbled_file(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(np.random.default_rng(3).bytes(4000))
    expect_fault(path, "not a raw file")


def test_truncated_binary(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(header() + np.zeros(5).tobytes())
    message = expect_fault(path, "truncated")
    assert "48 bytes" in message and "40 bytes" in message


def test_truncated_ascii(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(header(keyword="Values:") + b" 0\t0.0\n\t1.0\n\n 1\t1e-12\n")
    expect_fault(path, "truncated")


def test_header_without_variables(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(header(listed=()).replace(b"Variables:\n", b"") + np.zeros(6).tobytes())
    expect_fault(path, "no Variables section")


def test_variable_count_disagrees(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(header(variables=3) + np.zeros(9).tobytes())
    expect_fault(path, "lists 2 variables but No. Variables says 3")


@pytest.mark.parametrize("line", [b"No. Points: many", b"No. Points: -4"])
def test_bad_point_count(tmp_path, line):
    path = tmp_path / "osc.raw"
    path.write_bytes(header().replace(b"No. Points: 3", line) + np.zeros(6).tobytes())
    expect_fault(path, "count")


def test_header_without_data_keyword(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(header().replace(b"Binary:\n", b""))
    expect_fault(path, "without a Binary: or Values: line")


def test_ascii_value_not_a_number(tmp_path):
    path = tmp_path / "osc.raw"
    body = b" 0\t0.0\n\t1.0\n 1\t1e-12\n\toops\n 2\t2e-12\n\t3.0\n"
    path.write_bytes(header(keyword="Values:") + body)
    expect_fault(path, "not a number")


def test_second_plot_truncated(tmp_path):
    path = tmp_path / "osc.raw"
    whole = header() + np.arange(6, dtype="<f8").tobytes()
    path.write_bytes(whole + whole[:-8])
    expect_fault(path, "plot 2 is truncated")


def test_more_points_than_counted(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(header(points=3) + np.arange(8, dtype="<f8").tobytes())
    expect_fault(path, "16 bytes after plot 1 do not start another plot")


def test_fault_names_are_kept(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    assert caught.value.path == str(path)
    assert caught.value.fault == "file is empty"
