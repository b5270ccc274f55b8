"""Waveform reading and crossings"""

import numpy as np
import pytest

from mouflon import waveform
from mouflon.waveform import Waveforms, read_names


def write_traces(path, time, traces):
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def test_crossings_are_interpolated(tmp_path):
    time = np.linspace(0, 4e-9, 401)
    ramp = np.where(time < 2e-9, time / 2e-9, (4e-9 - time) / 2e-9)
    write_traces(tmp_path / "w.txt", time, [ramp, 1 - ramp])
    waves = Waveforms(tmp_path / "w.txt", ["up", "down"])

    assert waves.first("up", 0.5, "rise") == pytest.approx(1e-9, abs=1e-13)
    assert waves.first("up", 0.5, "fall") == pytest.approx(3e-9, abs=1e-13)
    assert waves.first("down", 0.5, "rise", start=2e-9) == pytest.approx(3e-9, abs=1e-13)
    assert waves.first("up", 0.5, "rise", start=1.5e-9) is None


def test_wrong_column_count_is_an_error(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_traces(tmp_path / "w.txt", time, [time])
    with pytest.raises(ValueError, match="columns"):
        Waveforms(tmp_path / "w.txt", ["one", "two"])


def test_missing_files_are_errors(tmp_path):
    with pytest.raises(ValueError):
        Waveforms(tmp_path / "none.txt", ["one"])
    with pytest.raises(ValueError):
        read_names(tmp_path / "none.txt")


def test_named_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    traces = waveform.read_named_table(path)
    assert traces["v(b)"].tolist() == [2.0, 4.0]
    assert traces["time"][1] == pytest.approx(1e-9)


def test_named_table_missing_column_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(a) v(b)\n0 1\n1e-9 3\n")
    with pytest.raises(ValueError):
        waveform.read_named_table(path)


def test_named_table_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        waveform.read_named_table(tmp_path / "absent.txt")


def test_values_at_times_are_interpolated(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_traces(tmp_path / "w.txt", time, [time * 1e9])
    waves = Waveforms(tmp_path / "w.txt", ["ramp"])
    assert waves.at("ramp", [0.25e-9, 0.8e-9]).tolist() == pytest.approx([0.25, 0.8])
    with pytest.raises(ValueError):
        waves.at("ramp", [1.5e-9])
