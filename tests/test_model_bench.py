"""Tests of the model bench's parsing and figures"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench
from model_bench import BenchError

RINGS = {"f_slow1": 19.19e6, "f_fast1": 31.20e6, "f_slow2": 19.15e6, "f_fast2": 31.25e6}


def test_plain_deck(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("HOOT bench\n.include \"$ROOT/spice/hoot_core.spice\"\n.end\n")
    deck = model_bench.plain_deck(str(source), "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "HOOT bench"
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert lines[3] == f'.include "{model_bench.ROOT}/spice/hoot_core.spice"'
    assert lines[-1] == ".end"


def test_plain_deck_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.plain_deck(str(tmp_path / "none.sp"), "h", "n")


def test_add_before_end():
    deck = model_bench.add_before_end("title\nv1 a 0 1\n.end\n", ".meas tran x find v(a) at=1n")
    assert deck.splitlines() == ["title", "v1 a 0 1", ".meas tran x find v(a) at=1n", ".end"]
    with pytest.raises(BenchError):
        model_bench.add_before_end("title\nv1 a 0 1\n", ".save v(a)")


def rings_output(delay1=300e-12, delay2=250e-12):
    lines = [f"{name}_mhz = {value / 1e6:.6e}" for name, value in RINGS.items()]
    lines += [f"drive1_in = 5.801e-07", f"drive1_out = {5.801e-07 + delay1:.6e}",
              f"drive2_in = 5.801e-07", f"drive2_out = {5.801e-07 + delay2:.6e}"]
    return "\n".join(lines) + "\n"


def test_ring_figures():
    figures = model_bench.ring_figures(rings_output())
    assert figures["f_fast2"] == pytest.approx(31.25e6)
    assert figures["drive_delay1"] == pytest.approx(300e-12, rel=1e-3)
    assert figures["drive_delay2"] == pytest.approx(250e-12, rel=1e-3)


@pytest.mark.parametrize("delays", [(-100e-12, 250e-12), (300e-12, 6e-9)])
def test_ring_figures_reject_delays(delays):
    with pytest.raises(BenchError):
        model_bench.ring_figures(rings_output(*delays))


def model_output(samples, codes=None, valid=None):
    lines = ["mode sine", "parameter f_slow1 19190000",
             "n_s1 2456", "n_f1 3994", "n_s2 2451", "n_f2 4000", "coef 1589", "coef_reset 1589"]
    for index in range(samples):
        code = codes[index] if codes else 22246
        flag = valid[index] if valid else 1
        lines.append(f"sample {index} {code} {flag} {1 - flag} 14 12 10")
    lines += ["k_true 0.387820513", "k_effective 0.38783", "late_launches 0", "end 1.0e-02"]
    return "\n".join(lines) + "\n"


def test_read_model_output():
    result = model_bench.read_model_output(model_output(5), samples=5)
    assert result["n_f2"] == 4000
    assert result["k_true"] == pytest.approx(0.387820513)
    assert result["samples"][4] == (22246, 1, 0)


@pytest.mark.parametrize("text", [
    model_output(4),
    model_output(5).replace("sample 3 ", "sample 7 "),
    model_output(5).replace("n_s2 2451\n", ""),
    model_output(5).replace("coef 1589", "coef 1589.5"),
    model_output(5) + "stray line\n",
])
def test_read_model_output_fails(text):
    with pytest.raises(BenchError):
        model_bench.read_model_output(text, samples=5)


def test_check_counts():
    result = {"n_s1": 2456, "n_f1": 3994, "n_s2": 2451, "n_f2": 4000}
    model_bench.check_counts(result, RINGS)
    for name, shift in (("n_s1", 3), ("n_f2", -3)):
        with pytest.raises(BenchError):
            model_bench.check_counts(dict(result, **{name: result[name] + shift}), RINGS)


def sine_result(samples=4000, coef=1600, coef_reset=1589, k_true=0.4):
    """Codes of a 10 kHz sine with noise shaped by (1 - 1/z)^2, as a second-order converter gives."""
    error = np.random.default_rng(5).uniform(-0.5, 0.5, samples + 2)
    shaped = 0.02 * (error[2:] - 2 * error[1:-1] + error[:-2])
    codes = [round((5.5 + 0.5 * math.sin(2 * math.pi * 10e3 * n / 2e6) + shaped[n]) * 4096) for n in range(samples)]
    return {"samples": [(code, 1, 0) for code in codes], "coef": coef, "coef_reset": coef_reset,
            "k_true": k_true, "k_effective": k_true}


def test_converter_figures():
    figures = model_bench.converter_figures(sine_result())
    assert figures["signal_khz"] == pytest.approx(10.0, rel=1e-3)
    assert figures["sndr_db"] > 80
    assert figures["gain_mismatch_after_pct"] == pytest.approx(100 * abs(1600 / 4096 - 0.4) / 0.4)
    assert figures["gain_mismatch_before_pct"] == pytest.approx(100 * abs(1589 / 4096 - 0.4) / 0.4)


def test_gain_mismatch_either_side():
    below = model_bench.converter_figures(sine_result(coef=1600, k_true=0.4))
    above = model_bench.converter_figures(sine_result(coef=1677, k_true=0.4))
    assert below["gain_mismatch_after_pct"] == pytest.approx(2.34375)
    assert above["gain_mismatch_after_pct"] == pytest.approx(100 * (1677 / 4096 - 0.4) / 0.4)


def test_invalid_sample_fails():
    result = sine_result()
    result["samples"][100] = (result["samples"][100][0], 0, 0)
    with pytest.raises(BenchError):
        model_bench.converter_figures(result)
    result = sine_result()
    result["samples"][7] = (result["samples"][7][0], 1, 1)
    with pytest.raises(BenchError):
        model_bench.converter_figures(result)


def test_noise_slope():
    assert model_bench.converter_figures(sine_result())["noise_slope_db_per_decade"] == pytest.approx(37.5, abs=1.5)


def test_unshaped_noise_gives_a_flat_slope():
    # White noise in place of the shaped noise gives a flat spectrum, which row noise_shaping judges
    result = sine_result()
    white = np.random.default_rng(6).uniform(-0.01, 0.01, len(result["samples"]))
    result["samples"] = [(round(5.5 * 4096 + 0.5 * 4096 * math.sin(2 * math.pi * n / 200) + 4096 * white[n]), 1, 0)
                         for n in range(len(white))]
    slope = model_bench.converter_figures(result)["noise_slope_db_per_decade"]
    assert abs(slope) < 5
