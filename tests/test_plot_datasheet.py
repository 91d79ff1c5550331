"""Tests of the datasheet sweeps' requirements and tables"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import plot_datasheet

SENSITIVITY_OUTPUT = """
f_slow1_mhz = 1.919490e+01
f_fast1_mhz = 3.122150e+01
f_slow2_mhz = 1.916270e+01
f_fast2_mhz = 3.126450e+01
supply_ppm_per_mv_r1_slow = -1.083100e+03
supply_ppm_per_mv_r1_fast = -9.045049e+02
supply_ppm_per_mv_r2_slow = -1.084920e+03
supply_ppm_per_mv_r2_fast = -8.997425e+02
iref_ppm_per_pct_r1_slow = 1.060177e+04
iref_ppm_per_pct_r1_fast = 1.009561e+04
iref_ppm_per_pct_r2_slow = 1.072918e+04
iref_ppm_per_pct_r2_fast = 1.004334e+04
gain_counts_per_ns = 1.202660e-02
"""


def added_noise(floor_db, coefficient, values):
    """SNDR of a floor with a noise of power coefficient times the square of the value."""
    return [-10 * math.log10(10 ** (-floor_db / 10) + coefficient * value ** 2) for value in values]


def test_requirement_known_answer():
    # 65 dB floor and a noise power of 1e-8 per unit squared
    coefficient = 1e-8
    values = [0, 5, 10, 20, 40]
    sndr = added_noise(65.0, coefficient, values)
    found = plot_datasheet.requirement(values, sndr)
    assert found["sndr_58db"] == pytest.approx(math.sqrt((10 ** -5.8 - 10 ** -6.5) / coefficient), rel=1e-6)
    assert found["loss_1db"] == pytest.approx(math.sqrt(10 ** -6.5 * (10 ** 0.1 - 1) / coefficient), rel=1e-6)
    assert found["floor_db"] == pytest.approx(65.0)
    assert found["misfit_db"] < 1e-6


def test_requirement_through_scatter():
    # Scatter of 0.3 dB either way moves the answer by much less than a factor of 2
    coefficient = 1e-8
    values = [0, 2, 4, 6, 8, 10, 15, 20, 30, 40]
    sndr = [level + (0.3 if index % 2 else -0.3) for index, level in enumerate(added_noise(65.0, coefficient, values))]
    found = plot_datasheet.requirement(values, sndr)
    assert found["sndr_58db"] == pytest.approx(math.sqrt((10 ** -5.8 - 10 ** -6.5) / coefficient), rel=0.1)
    assert found["loss_1db"] == pytest.approx(math.sqrt(10 ** -6.5 * (10 ** 0.1 - 1) / coefficient), rel=0.15)


def test_requirement_edges():
    # Floor below the row, answer past the sweep, and a failed point
    assert plot_datasheet.requirement([0, 1, 2, 4], added_noise(57.0, 1e-7, [0, 1, 2, 4]))["sndr_58db"] is None
    assert plot_datasheet.requirement([0, 1, 2, 4], added_noise(65.0, 1e-10, [0, 1, 2, 4]))["sndr_58db"] == math.inf
    values = [0, 5, 10, 20, 40]
    sndr = added_noise(65.0, 1e-10, values)[:4] + [None]
    assert plot_datasheet.requirement(values, sndr)["sndr_58db"] == 20
    sndr = added_noise(65.0, 1e-8, values)[:4] + [None]
    assert plot_datasheet.requirement(values, sndr)["sndr_58db"] == pytest.approx(11.2635, rel=1e-4)


@pytest.mark.parametrize("values, sndr", [
    ([0, 2, 1], [65.0, 64.0, 63.0]),
    ([0, 1, 2], [65.0, 64.0]),
    ([0, 1], [65.0, 64.0]),
    ([0, 1, 2], [65.0, None, None]),
    ([0, 1, 2], [63.0, 64.0, 65.0]),
])
def test_requirement_rejects_bad_sweeps(values, sndr):
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.requirement(values, sndr)


def test_worst_either_order():
    assert plot_datasheet.worst([20.0, 35.0]) == 20.0
    assert plot_datasheet.worst([35.0, 20.0]) == 20.0
    assert plot_datasheet.worst([math.inf, 20.0]) == 20.0
    assert plot_datasheet.worst([20.0, None]) is None
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.worst([])


def test_sensitivity_parameters():
    figures = plot_datasheet.sensitivity_figures(SENSITIVITY_OUTPUT)
    parameters = plot_datasheet.sensitivity_parameters(figures)
    assert parameters["supply_ppm_per_mv_slow"] == pytest.approx(-1083.1)
    assert parameters["supply_ppm_per_mv_fast"] == pytest.approx(-904.5049)
    assert parameters["ref_ppm_per_ppm"] == pytest.approx(1.060177)

    # The larger reference sensitivity, in either state
    swapped = dict(figures, iref_ppm_per_pct_r1_slow=9000.0, iref_ppm_per_pct_r1_fast=11000.0)
    assert plot_datasheet.sensitivity_parameters(swapped)["ref_ppm_per_ppm"] == pytest.approx(1.1)


@pytest.mark.parametrize("text", [
    SENSITIVITY_OUTPUT.replace("gain_counts_per_ns = 1.202660e-02\n", ""),
    SENSITIVITY_OUTPUT.replace("1.202660e-02", "nan"),
    SENSITIVITY_OUTPUT.replace("1.202660e-02", "twelve"),
    "",
])
def test_sensitivity_figures_missing_or_garbled(text):
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.sensitivity_figures(text)


def test_parameter_file_adds_and_refuses_twice():
    base = "# model parameters at tt\nf_slow1 1.9e7\nseed 1\n"
    text = plot_datasheet.parameter_file(base, {"supply_noise_uv": 20})
    assert text.splitlines()[-1] == "supply_noise_uv 20"
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.parameter_file(base, {"seed": 2})


def test_table_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    plot_datasheet.write_table(path, "title", ["a note"], ["x_ns", "sndr_db"], [["0", "65.1"], ["2", "failed"]])
    columns = plot_datasheet.read_table(path)
    assert columns == {"x_ns": [0.0, 2.0], "sndr_db": [65.1, None]}


def test_table_labels(tmp_path):
    path = tmp_path / "corners.txt"
    plot_datasheet.write_table(path, "title", [], ["corner", "gain"], [["tt", "0.012"], ["ss_cold", "0.0107"]])
    assert plot_datasheet.read_table(path, labels=("corner",)) == {"corner": ["tt", "ss_cold"], "gain": [0.012, 0.0107]}
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.read_table(path)


@pytest.mark.parametrize("text", ["# only a title\n", "x_ns sndr_db\n0 sixty\n", "x_ns sndr_db\n0\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.read_table(tmp_path / "none.txt")
