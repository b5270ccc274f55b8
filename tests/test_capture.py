"""Capture reader tests"""

from pathlib import Path

import numpy as np
import pytest

from mouflon import capture

CASES = Path(__file__).parent / "cases"
EIGHT_CODES = CASES / "capture_eight_codes.txt"
VDD = 1.2


def row(time, bits, flags, high=VDD, low=0.0):
    levels = [high if value else low for value in (*bits, *flags)]
    return " ".join(f"{value:.6e}" for value in (time, *levels))


def write(tmp_path, *lines):
    path = tmp_path / "capture.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_codes_msb_first():
    result = capture.read_bits(EIGHT_CODES, VDD)
    assert result.codes.tolist() == [0, 63, 32, 31, 1, 62, 21, 42]
    assert result.time[0] == pytest.approx(8.5e-9)


def test_reads_decided_flags_in_file_order():
    result = capture.read_bits(EIGHT_CODES, VDD)
    assert result.decided.shape == (8, 6)
    assert result.decided[3].tolist() == [True, True, True, True, True, False]
    assert result.decided[5].tolist() == [False, True, True, True, True, True]
    assert result.decided[[0, 1, 2, 4, 6, 7]].all()


def test_one_hot_rows(tmp_path):
    lines = ["# one hot"]
    for column in range(6):
        bits = [index == column for index in range(6)]
        lines.append(row(column * 1e-8, bits, [1] * 6))
    codes = capture.read_bits(write(tmp_path, *lines), VDD).codes
    assert codes.tolist() == [32, 16, 8, 4, 2, 1]


def test_thresholds_scale_with_vdd(tmp_path):
    path = write(tmp_path, row(0.0, [1, 0, 0, 0, 0, 0], [1] * 6, high=0.80, low=0.30))
    assert capture.read_bits(path, 1.08).codes.tolist() == [32]
    with pytest.raises(ValueError):
        capture.read_bits(path, 1.32)


@pytest.mark.parametrize("level", [0.37, 0.6, 0.83])
def test_garbled_level_fails(tmp_path, level):
    lines = [row(0.0, [1, 0, 1, 0, 1, 0], [1] * 6), row(1e-8, [1, 0, 1, 0, 1, 0], [1] * 6)]
    fields = lines[1].split()
    fields[3] = f"{level:.6e}"
    lines[1] = " ".join(fields)
    with pytest.raises(ValueError, match="row 2"):
        capture.read_bits(write(tmp_path, *lines), VDD)


def test_garbled_flag_fails(tmp_path):
    fields = row(0.0, [0] * 6, [1] * 6).split()
    fields[-1] = "0.6"
    with pytest.raises(ValueError):
        capture.read_bits(write(tmp_path, " ".join(fields)), VDD)


def test_missing_column_fails(tmp_path):
    fields = row(0.0, [0] * 6, [1] * 6).split()
    with pytest.raises(ValueError, match="columns"):
        capture.read_bits(write(tmp_path, " ".join(fields[:-1])), VDD)


def test_extra_column_fails(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        capture.read_bits(write(tmp_path, row(0.0, [0] * 6, [1] * 6) + " 0.0"), VDD)


@pytest.mark.parametrize("field", ["high", "1.2V", "nan", "inf"])
def test_non_numeric_field_fails(tmp_path, field):
    fields = row(0.0, [0] * 6, [1] * 6).split()
    fields[2] = field
    with pytest.raises(ValueError):
        capture.read_bits(write(tmp_path, " ".join(fields)), VDD)


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no samples"):
        capture.read_bits(write(tmp_path, "# header only", ""), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        capture.read_bits(tmp_path / "absent.txt", VDD)


def test_codes_are_integers():
    assert np.issubdtype(capture.read_bits(EIGHT_CODES, VDD).codes.dtype, np.integer)


def test_mid_level_reads_as_undecided_when_asked(tmp_path):
    lines = [row(0.0, [1, 0, 1, 0, 1, 0], [1] * 6), row(1e-8, [1, 0, 1, 0, 1, 0], [1] * 6)]
    fields = lines[1].split()
    fields[3] = f"{0.45 * VDD:.6e}"
    lines[1] = " ".join(fields)
    result = capture.read_bits(write(tmp_path, *lines), VDD, mid_level_undecided=True)
    assert result.mid_levels == 1
    assert result.decided[0].all()
    assert result.decided[1].tolist() == [True, True, False, True, True, True]
    assert result.codes.tolist() == [42, 34]


def test_mid_level_flag_reads_as_undecided(tmp_path):
    fields = row(0.0, [1] * 6, [1] * 6).split()
    fields[-1] = f"{0.6 * VDD:.6e}"
    result = capture.read_bits(write(tmp_path, " ".join(fields)), VDD, mid_level_undecided=True)
    assert result.mid_levels == 1
    assert result.decided[0].tolist() == [True] * 5 + [False]
    assert result.codes.tolist() == [63]


def test_clean_record_has_no_mid_levels():
    result = capture.read_bits(EIGHT_CODES, VDD, mid_level_undecided=True)
    assert result.mid_levels == 0
    assert result.codes.tolist() == [0, 63, 32, 31, 1, 62, 21, 42]


def register_levels(code, valid, meta, high=VDD):
    bits = [(code >> (5 - index)) & 1 for index in range(6)]
    return [high if value else 0.0 for value in (*bits, valid, meta)]


def test_register_codes_msb_first():
    levels = [register_levels(1, 1, 0), register_levels(32, 1, 1), register_levels(44, 0, 0)]
    result = capture.register_from_levels(levels, VDD)
    assert result.codes.tolist() == [1, 32, 44]
    assert result.valid.tolist() == [True, True, False]
    assert result.meta.tolist() == [False, True, False]


def test_register_refuses_a_mid_level_and_a_short_row():
    levels = register_levels(5, 1, 0)
    levels[levels.index(VDD)] = VDD / 2
    with pytest.raises(ValueError, match="neither 0 nor 1"):
        capture.register_from_levels([levels], VDD)
    with pytest.raises(ValueError, match="rows of 8 levels"):
        capture.register_from_levels([[VDD, 0, 0, 0, 0, 0, VDD]], VDD)


def test_printed_figure_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: sndr\nfull_scale_vpp = 0.613735\npower_mw = 2.5\nfull_scale_vpp = 9\n")
    assert capture.printed_figure(log, "full_scale_vpp") == pytest.approx(0.613735)
    assert capture.printed_figure(log, "power_mw") == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["power_mw = 2.5\n", "full_scale_vpp = nan-ish\n", "xfull_scale_vpp = 1\n"])
def test_missing_or_garbled_printed_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        capture.printed_figure(log, "full_scale_vpp")


# register rule and levels read from waveforms


def test_register_codes_replace_from_the_highest_undecided_bit():
    codes = np.array([0b101010, 0b101010, 0b101010, 0b000000])
    decided = np.ones((4, 6), dtype=bool)
    decided[1, 5] = False      # dec0 low: the LSB reads 1
    decided[2, 2] = False      # dec3 low with dec0 also low: bit 3 reads 1, bits 2 to 0 read 0
    decided[2, 5] = False
    decided[3, 0] = False      # the MSB undecided: 100000
    result = capture.register_codes(codes, decided)
    assert result.tolist() == [0b101010, 0b101011, 0b101000, 0b100000]


def test_register_codes_reject_wrong_shape():
    with pytest.raises(ValueError):
        capture.register_codes(np.array([1, 2]), np.ones((2, 5), dtype=bool))


def test_bits_from_levels_match_the_file_reader():
    from_file = capture.read_bits(EIGHT_CODES, VDD)
    table = capture.read_rows(EIGHT_CODES)
    direct = capture.bits_from_levels(table[:, 0], table[:, 1:], VDD)
    assert direct.codes.tolist() == from_file.codes.tolist()
    assert (direct.decided == from_file.decided).all()


def test_bits_from_levels_reject_garbled_input():
    with pytest.raises(ValueError):
        capture.bits_from_levels([0.0], np.zeros((1, 11)), VDD)
    with pytest.raises(ValueError):
        capture.bits_from_levels([0.0], np.full((1, 12), np.nan), VDD)
    with pytest.raises(ValueError):
        capture.bits_from_levels([0.0], np.full((1, 12), 0.6), VDD)
