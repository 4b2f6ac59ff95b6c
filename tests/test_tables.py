"""Tests of the generated row and area tables on a small run with a known output."""

import shutil
from pathlib import Path

import pytest

from doc import tables

CASES = Path(__file__).resolve().parent / "cases" / "tables"
ROOT = Path(__file__).resolve().parent.parent
NAME = "test run"


def render(run=CASES / "run", rows=CASES / "rows.toml"):
    return tables.render(run, NAME, CASES / "limits.toml", CASES / "config.toml", rows)


def table_part(text):
    """The table without the line above it."""
    return text.split("\n\n", 1)[1].strip()


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


# Known output

def test_rows_known_output():
    texts = render()
    assert table_part(texts[("md", "rows")]) == (CASES / "expected_rows.md").read_text().strip()
    assert NAME in texts[("md", "rows")].split("\n")[0]


def test_area_known_output():
    texts = render()
    assert table_part(texts[("md", "area")]) == (CASES / "expected_area.md").read_text().strip()


def test_row_missing_from_run_reads_not_run(run):
    lines = (run / "spec/values.csv").read_text().splitlines()
    (run / "spec/values.csv").write_text("\n".join(line for line in lines if not line.startswith("range_high,tt")))
    text = render(run)[("md", "rows")]
    row = next(line for line in text.splitlines() if line.startswith("| Highest frequency"))
    assert row.split(" | ")[1:3] == ["not run", "5.95 GHz"]


def test_area_and_flow_together_give_the_total(run):
    (run / "spec/flow/tt").mkdir(parents=True)
    (run / "spec/flow/tt/command.log").write_text("setup_slack_ns = 0.05\narea_um2 = 262.2\n")
    text = render(run)[("md", "area")]
    assert "| Logic, placed and routed | 262 um² | flow | ORFS |" in text
    assert "| Total | 3,000 um² |" in text


def test_area_bench_not_run_reads_not_run(run):
    shutil.rmtree(run / "spec/area")
    text = render(run)[("md", "area")]
    assert "| Ring | not run |" in text and "| Analog blocks | not run |" in text


def test_rst_list_table():
    text = render()[("rst", "rows")]
    assert ".. list-table::" in text
    assert "   * - Static phase error\n     - +0.49 ps\n     - -1.25 ps\n     - ±20 ps" in text


def test_rewrite_between_markers(tmp_path):
    readme, datasheet = tmp_path / "README.md", tmp_path / "datasheet.rst"
    shutil.copy(CASES / "documents.md", readme)
    shutil.copy(CASES / "documents.rst", datasheet)
    tables.rewrite(render(), readme, datasheet)
    text = readme.read_text()
    assert "old rows" not in text and "between" in text and "| Locked | yes | no |" in text
    assert "old rows" not in datasheet.read_text()
    once = (readme.read_text(), datasheet.read_text())
    tables.rewrite(render(), readme, datasheet)
    assert (readme.read_text(), datasheet.read_text()) == once


# Inputs that must fail

@pytest.mark.parametrize("line", [
    "range_high,tt,7.5696,GHz",                 # a field short
    "range_high,tt,fast,GHz,schematic",         # not a number
    "range_high,tt,nan,GHz,schematic",
    "range_high,ss_hot,6.0,GHz,schematic",      # given twice
    "power_logic,ss_hot,1.0,mW,schematic",      # at a corner the row is not judged at
    "range_low,tt,1.81,GHz,schematic",          # a row the specification lacks
])
def test_garbled_values_fail(run, line):
    with open(run / "spec/values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(tables.TableError):
        render(run)


def test_missing_run_files_fail(run):
    (run / "report.json").unlink()
    with pytest.raises(tables.TableError, match="report.json"):
        render(run)
    with pytest.raises(tables.TableError, match="values.csv"):
        render(CASES / "absent")


def test_garbled_area_log_fails(run):
    with open(run / "spec/area/tt/command.log", "a") as handle:
        handle.write("area_pfd_um2 = lots\n")
    with pytest.raises(tables.TableError, match="area_pfd_um2"):
        render(run)


def test_area_block_without_words_fails(run):
    with open(run / "spec/area/tt/command.log", "a") as handle:
        handle.write("area_pfd_um2 = 2.5\n")
    with pytest.raises(tables.TableError, match="area_pfd_um2"):
        render(run)


def test_rows_must_match_the_specification(tmp_path):
    text = (CASES / "rows.toml").read_text()
    short = tmp_path / "short.toml"
    short.write_text(text.replace('name = "locked"', 'name = "unlocked"'))
    with pytest.raises(tables.TableError, match="locked"):
        render(rows=short)


def test_run_must_be_named():
    with pytest.raises(tables.TableError, match="name the run"):
        tables.render(CASES / "run", " ", CASES / "limits.toml", CASES / "config.toml", CASES / "rows.toml")


def test_missing_markers_fail(tmp_path):
    readme, datasheet = tmp_path / "README.md", tmp_path / "datasheet.rst"
    readme.write_text("# no markers\n")
    shutil.copy(CASES / "documents.rst", datasheet)
    with pytest.raises(tables.TableError, match="markers"):
        tables.rewrite(render(), readme, datasheet)


# The project's own rows

def test_every_project_row_has_words():
    corners, rows = tables.specification(tables.LIMITS, tables.CONFIG)
    entries, blocks = tables.read_rows(tables.ROWS, rows)
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert {block["name"] for block in blocks} >= {"ring", "iref", "fine_bank", "band_bank"}
