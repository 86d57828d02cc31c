"""Tests of the datasheet's results table."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_table as table  # noqa: E402

LIMITS = """
[[spec]]
name = "access_slow"
figure = "access.t_access_ns"
max = 4.0
unit = "ns"

[[spec]]
name = "differential"
figure = "diff.dv_mv"
min = 120
unit = "mV"
"""


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def test_table_known_answer(tmp_path):
    write(tmp_path / "limits.toml", LIMITS)
    # 85 C is listed first, so a table that keeps file order would swap the temperatures
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
          "access_slow,ss temp=85,1.761,ns,schematic\n"
          "access_slow,ss temp=-40,1.881,ns,schematic\n"
          "differential,tt,236.8,mV,schematic\n"
          "differential,sf,204.0,mV,schematic\n")
    rows = table.limit_rows(str(tmp_path / "limits.toml"))
    lines = table.table(rows, table.read_values(str(tmp_path / "values.csv")))
    assert lines[2] == ("| access_slow | at most 4 ns | - | 1.881 (-40 C) / 1.761 (85 C) | - | - | - "
                        "| transistors, extracted slice |")
    assert lines[3] == ("| differential | at least 120 mV | 236.8 | - | - | 204 | - "
                        "| transistors, extracted slice |")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(str(tmp_path / "values.csv"))


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\ndifferential,tt,lots,mV,x\n")
    with pytest.raises(table.TableError):
        table.read_values(str(tmp_path / "values.csv"))


def test_file_without_columns_fails(tmp_path):
    write(tmp_path / "values.csv", "name;value\n")
    with pytest.raises(table.TableError):
        table.read_values(str(tmp_path / "values.csv"))


def test_unknown_bench_fails(tmp_path):
    write(tmp_path / "limits.toml", '[[spec]]\nname = "x"\nfigure = "nobench.y"\nmax = 1\n')
    rows = table.limit_rows(str(tmp_path / "limits.toml"))
    with pytest.raises(table.TableError):
        table.table(rows, {})


def test_limits_without_rows_fail(tmp_path):
    write(tmp_path / "limits.toml", 'kind = "models"\n')
    with pytest.raises(table.TableError):
        table.limit_rows(str(tmp_path / "limits.toml"))
