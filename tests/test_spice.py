"""Tests of the ngspice runner and wrdata reader on canned logs and files."""

import os
from pathlib import Path

import numpy as np
import pytest

from moltick import spice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a canned log and exits with a chosen code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$CANNED_LOG"\nexit "$CANNED_EXIT"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def use(log, exit_code=0):
        monkeypatch.setenv("CANNED_LOG", str(CASES / log))
        monkeypatch.setenv("CANNED_EXIT", str(exit_code))
    return use


# Runner

def test_clean_log_passes(fake_ngspice, tmp_path):
    fake_ngspice("ngspice_clean.log")
    log = spice.run("title\n.end\n", tmp_path / "run", "deck")
    assert "No. of Data Rows : 2584" in log
    assert spice.cpu_seconds(log) == pytest.approx(39.5894)


def test_aborted_log_with_exit_zero_fails(fake_ngspice, tmp_path):
    fake_ngspice("ngspice_aborted.log")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run("title\n.end\n", tmp_path / "run", "deck")


def test_nonzero_exit_fails(fake_ngspice, tmp_path):
    fake_ngspice("ngspice_clean.log", exit_code=1)
    with pytest.raises(spice.SimulationError, match="exited with 1"):
        spice.run("title\n.end\n", tmp_path / "run", "deck")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xtop moltick", "tran simulation(s) aborted",
                                  "ERROR: no such vector v(fb)", "Could not find include file dco.sp"])
def test_fatal_lines_fail_in_any_case(fake_ngspice, tmp_path, line):
    log = tmp_path / "bad.log"
    log.write_text((CASES / "ngspice_clean.log").read_text() + line + "\n")
    fake_ngspice(log)
    with pytest.raises(spice.SimulationError):
        spice.run("title\n.end\n", tmp_path / "run", "deck")


def test_cpu_seconds_missing_fails():
    with pytest.raises(spice.SimulationError, match="rusage"):
        spice.cpu_seconds((CASES / "ngspice_clean.log").read_text().replace("Total analysis time", "x"))


# .spiceinit

def test_spiceinit_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits/here")
    spice.spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text == "set num_threads=1\nosdi /kits/here/asap7/models/osdi/bsimcmg.osdi\n"


@pytest.mark.parametrize("value", [None, ""])
def test_spiceinit_without_pdk_root_fails(tmp_path, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


# wrdata

def write(path, rows, header="time v(a) v(b)"):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def good_rows(stop=1e-9, count=11):
    time = np.linspace(0, stop, count)
    return np.column_stack([time, 0.7 * time / stop, 0.35 + 0 * time])


def test_reads_columns_and_reaches_stop(tmp_path):
    header, data = spice.read_wrdata(write(tmp_path / "a.txt", good_rows()), 2, stop=1e-9)
    assert header == ["time", "v(a)", "v(b)"]
    assert data.shape == (11, 3)
    assert data[-1, 1] == pytest.approx(0.7)


def test_canned_ngspice_file(tmp_path):
    _, data = spice.read_wrdata(CASES / "wrdata_single.txt", 2, stop=180e-9)
    assert data[-1, 0] == pytest.approx(180e-9)


def test_record_short_of_stop_fails(tmp_path):
    path = write(tmp_path / "a.txt", good_rows(stop=0.6e-9))
    with pytest.raises(spice.SimulationError, match="before the run's end"):
        spice.read_wrdata(path, 2, stop=1e-9)


def test_cut_last_row_fails(tmp_path):
    path = write(tmp_path / "a.txt", good_rows())
    text = path.read_text()
    path.write_text(text[:text.rstrip().rfind(" ")] + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, 2)


@pytest.mark.parametrize("garble", ["1.0e-1x", "nan", "-", "inf"])
def test_garbled_number_fails(tmp_path, garble):
    path = write(tmp_path / "a.txt", good_rows())
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[1] = garble
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, 2)


@pytest.mark.parametrize("rows", [0, 1])
def test_too_few_rows_fail(tmp_path, rows):
    path = write(tmp_path / "a.txt", good_rows()[:rows])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, 2)


def test_wrong_column_count_fails(tmp_path):
    path = write(tmp_path / "a.txt", good_rows())
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_wrdata(path, 3)


def test_time_going_back_fails(tmp_path):
    rows = good_rows()
    rows[[4, 5]] = rows[[5, 4]]
    with pytest.raises(spice.SimulationError, match="back"):
        spice.read_wrdata(write(tmp_path / "a.txt", rows), 2)


@pytest.mark.parametrize("content", [None, ""])
def test_missing_or_empty_file_fails(tmp_path, content):
    path = tmp_path / "a.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(spice.SimulationError, match="missing or empty"):
        spice.read_wrdata(path, 2)
