"""Parsing of the block decks' output"""

import pytest

from mouflon import characterise

GOOD_LOG = """Circuit: CIC array events
figure: bit_cell_mv_0 = 10.2
figure: dac_cap_ff = 1001.5
Note: Simulation executed from .control section
"""


def test_figures_are_read():
    figures = characterise.parse_figures(GOOD_LOG, "array")
    assert figures == {"bit_cell_mv_0": 10.2, "dac_cap_ff": 1001.5}


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector dac_p",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "simulation(s) aborted",
    ],
)
def test_failed_simulation_raises(line):
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_figures(GOOD_LOG + line + "\n", "array")


@pytest.mark.parametrize("value", ["10.2.3", "nan", "inf", "$&step"])
def test_garbled_figure_raises(value):
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_figures(f"figure: step_mv = {value}\n", "array")


def test_missing_figure_raises():
    figures = characterise.parse_figures(GOOD_LOG, "array")
    with pytest.raises(characterise.CharacterisationError, match="msb_cell_mv_0"):
        characterise.require(figures, ["bit_cell_mv_0", "msb_cell_mv_0"], "array")


def test_missing_waveforms_raise(tmp_path):
    with pytest.raises(ValueError):
        characterise.comparator_figures(tmp_path)
    with pytest.raises(ValueError):
        characterise.sampler_polynomial(tmp_path, 0.27)


def test_garbled_noise_table_raises(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e6 2e-9\n1e7 garbled\n")
    with pytest.raises(ValueError):
        characterise.noise_figures(tmp_path, 250e-12)


def test_negative_noise_density_raises(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e6 2e-9\n1e7 0\n1e8 2e-9\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.noise_figures(tmp_path, 250e-12)


def test_white_noise_over_the_integration_window(tmp_path):
    frequencies = [10 ** (6 + step / 20) for step in range(121)]
    rows = "".join(f"{frequency} 3e-9\n" for frequency in frequencies)
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n" + rows)
    rms = characterise.noise_figures(tmp_path, 250e-12)
    assert rms == pytest.approx(3e-9 / (2 * 250e-12) ** 0.5, rel=0.03)


def test_preamp_without_input_pair_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator inp inn clk outp outn vdd vss\nXMtail tail clk vss vss nmos\n.ends\n")
    with pytest.raises(characterise.CharacterisationError, match="XMinp"):
        characterise.preamp_netlist(netlist)


def test_missing_header_raises(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="missing input file"):
        characterise.characterise(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.2, 27)


def test_group_sigma_is_slope_times_width_spread():
    # widths 190, 200, 210 ps: sigma 10 ps over 200, 5 %; 20 % wider gives 10 % more: slope 0.5
    group, slope = characterise.group_sigma([190, 200, 210], 10.0, 11.0, 200.0, 240.0)
    assert slope == pytest.approx(0.5)
    assert group == pytest.approx(0.025)


@pytest.mark.parametrize(
    "widths, steps",
    [([200], (10.0, 11.0, 200.0, 240.0)), ([200, -5], (10.0, 11.0, 200.0, 240.0)),
     ([190, 210], (0.0, 11.0, 200.0, 240.0)), ([190, 210], (10.0, 11.0, 240.0, 200.0))],
)
def test_garbled_pulse_spread_raises(widths, steps):
    with pytest.raises(characterise.CharacterisationError):
        characterise.group_sigma(widths, *steps)


# command bench helpers


def test_missing_environment_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(characterise.CharacterisationError):
        characterise.environment("SIGNOFF_CORNER")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert characterise.environment("SIGNOFF_CORNER") == "tt"


def test_run_bench_prints_figures(capsys):
    characterise.run_bench(lambda: {"sndr_db": 36.123456, "undecided_bits": 0}, "bench")
    assert capsys.readouterr().out == "sndr_db = 36.1235\nundecided_bits = 0\n"


def test_run_bench_exits_on_a_failed_simulation(capsys):
    def failing():
        raise characterise.CharacterisationError("ngspice exited with 1")

    with pytest.raises(SystemExit) as stop:
        characterise.run_bench(failing, "bench")
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench: ngspice exited with 1" in captured.err
