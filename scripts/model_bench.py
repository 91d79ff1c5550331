#!/usr/bin/env python3
"""Model bench: ring frequencies and noise at the corner, then the model's SNDR"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hoot_deck
import hoot_spectrum
import model_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "hoot_model_tb")

SAMPLES = 20000
RATE = 2e6
BAND = 20e3
Q12 = 4096
HOLD_WINDOW = 256 * 500e-9
COUNT_TOLERANCE = 2
DELAY_RANGE = (0.0, 5e-9)

# Drive delays of both rings: force1 falls and ring 1 turns fast, force2 rises and ring 2 turns slow
RINGS_MEASURES = """
* driver delays, from the force input to the ring's fast line
.save v(force1) v(force2) v(xcore.fast1) v(xcore.fast2)
.meas tran drive1_in when v(force1)='vdd/2' fall=1
.meas tran drive1_out when v(xcore.fast1)='vdd/2' rise=1 from=560n
.meas tran drive2_in when v(force2)='vdd/2' rise=1
.meas tran drive2_out when v(xcore.fast2)='vdd/2' fall=1 from=560n
"""

RINGS_FIGURES = ["f_slow1_mhz", "f_fast1_mhz", "f_slow2_mhz", "f_fast2_mhz",
                 "drive1_in", "drive1_out", "drive2_in", "drive2_out"]
NOISE_FIGURES = ["rj_fast_pct", "rj_slow_pct", "bias_noise_fast_ppm", "bias_noise_slow_ppm"]


class BenchError(hoot_deck.DeckError):
    pass


def plain_deck(source, header, netlist):
    """A bench deck as signoff runs it: its title, the header and netlist, then its body."""
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{source}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{source} is empty")
    return hoot_deck.with_cells("\n".join(lines), header, netlist) + "\n"


def add_before_end(deck, extra):
    """Insert lines before the deck's final .end."""
    lines = deck.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the deck does not close with .end")
    return "\n".join(lines[:-1]) + "\n" + extra.strip() + "\n.end\n"


def run_step(name, command, folder):
    """Run one simulation in its own folder, returning its output and CPU time."""
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, "run.log")
    print(f"model: running {name} in {folder}", flush=True)
    returncode, output, used = hoot_deck.run_logged(name, command, log_path, folder, error_type=BenchError)
    if returncode != 0:
        raise BenchError(f"{name} exited with {returncode}, see {log_path}")
    print(f"model: {name} took {used:.1f} CPU s", flush=True)
    return output, used


def ring_figures(output):
    """Frequencies (Hz) and driver delays (s) from the rings deck's output."""
    values = hoot_deck.read_figures(output, RINGS_FIGURES)
    figures = {name: values[f"{name}_mhz"] * 1e6 for name in ("f_slow1", "f_fast1", "f_slow2", "f_fast2")}
    for ring in ("1", "2"):
        delay = values[f"drive{ring}_out"] - values[f"drive{ring}_in"]
        if not DELAY_RANGE[0] < delay < DELAY_RANGE[1]:
            raise BenchError(f"driver delay of ring {ring} is {delay:g} s, outside {DELAY_RANGE}")
        figures[f"drive_delay{ring}"] = delay
    return figures


def noise_figures(output, folder):
    """Cycle jitter and the fitted bias noise of each state from the ring_noise run."""
    values = hoot_deck.read_figures(output, NOISE_FIGURES)
    figures = {"rj_fast": values["rj_fast_pct"] / 100, "rj_slow": values["rj_slow_pct"] / 100}
    for state in ("fast", "slow"):
        path = os.path.join(folder, f"bias_noise_{state}.dat")
        try:
            frequency, density = model_fit.read_density(path)
            white, flicker = model_fit.fit_density(frequency, density)
            error = model_fit.check_total(white, flicker, values[f"bias_noise_{state}_ppm"])
        except model_fit.FitError as error:
            raise BenchError(f"bias noise fit, {state} state: {error}") from None
        figures[f"bias_white_{state}"] = white
        figures[f"bias_flicker_{state}"] = flicker
        figures[f"bias_noise_{state}_ppm"] = values[f"bias_noise_{state}_ppm"]
        figures[f"bias_fit_error_{state}_pct"] = 100 * error
        figures[f"bias_fit_worst_{state}_pct"] = 100 * model_fit.worst_deviation(frequency, density, white, flicker)
    return figures


def parameter_text(rings, noise, seed, pulling_ppm):
    lines = [f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"]
    for name in ("f_slow1", "f_fast1", "f_slow2", "f_fast2", "drive_delay1", "drive_delay2"):
        lines.append(f"{name} {rings[name]:.9g}")
    for name in ("rj_slow", "rj_fast", "bias_white_slow", "bias_flicker_slow", "bias_white_fast", "bias_flicker_fast"):
        lines.append(f"{name} {noise[name]:.9g}")
    lines += ["jitter 1", f"seed {seed}", f"pulling_ppm {pulling_ppm:g}"]
    return "\n".join(lines) + "\n"


def read_model_output(text, samples=SAMPLES):
    """Counts, coefficients and samples (code, valid, ovr) of a sine-mode run."""
    result = {"samples": []}
    whole = {"n_s1", "n_f1", "n_s2", "n_f2", "coef", "coef_reset", "late_launches"}
    real = {"k_true", "k_effective", "end"}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] in ("mode", "parameter"):
            continue
        try:
            if fields[0] == "sample" and len(fields) == 8:
                index, code, valid, ovr = (int(field) for field in fields[1:5])
                if index != len(result["samples"]):
                    raise BenchError(f"model output line {number}: sample {index} out of order")
                result["samples"].append((code, valid, ovr))
            elif fields[0] in whole and len(fields) == 2:
                result[fields[0]] = int(fields[1])
            elif fields[0] in real and len(fields) == 2:
                result[fields[0]] = float(fields[1])
            else:
                raise BenchError(f"model output line {number}: unparsed: {line.strip()}")
        except ValueError:
            raise BenchError(f"model output line {number}: unparsed: {line.strip()}") from None
    missing = sorted((whole | real) - set(result))
    if missing:
        raise BenchError(f"model output holds no {', '.join(missing)}")
    if len(result["samples"]) != samples:
        raise BenchError(f"model output holds {len(result['samples'])} samples, expected {samples}")
    return result


def check_counts(result, rings):
    """The tester's counts against each ring's frequency times the 256-period window."""
    for name, frequency in (("n_s1", "f_slow1"), ("n_f1", "f_fast1"), ("n_s2", "f_slow2"), ("n_f2", "f_fast2")):
        expected = rings[frequency] * HOLD_WINDOW
        if abs(result[name] - expected) > COUNT_TOLERANCE:
            raise BenchError(f"tester count {name} = {result[name]} against {expected:.1f} from the frequency")


def converter_figures(result):
    """Spectrum and gain mismatch of a sine-mode run; every sample must be valid."""
    invalid = [index for index, (_, valid, ovr) in enumerate(result["samples"]) if not valid or ovr]
    if invalid:
        raise BenchError(f"{len(invalid)} of {len(result['samples'])} samples invalid or over range, "
                         f"the first at sample {invalid[0]}")
    codes = [code / Q12 for code, _, _ in result["samples"]]
    try:
        spectrum = hoot_spectrum.analyse(codes, rate=RATE, band=BAND)
    except hoot_spectrum.SpectrumError as error:
        raise BenchError(f"spectrum: {error}") from None
    slope = spectrum["slope_db_per_decade"]
    k_true = result["k_true"]
    if not k_true > 0:
        raise BenchError(f"true K = {k_true} is not positive")
    return {
        "sndr_db": spectrum["sndr_db"],
        "sfdr_db": spectrum["sfdr_db"],
        "signal_khz": spectrum["signal_hz"] / 1e3,
        "noise_slope_db_per_decade": slope,
        "gain_mismatch_before_pct": 100 * abs(result["coef_reset"] / Q12 - k_true) / k_true,
        "gain_mismatch_after_pct": 100 * abs(result["coef"] / Q12 - k_true) / k_true,
        "coef": result["coef"],
        "coef_reset": result["coef_reset"],
        "k_true": k_true,
        "k_effective": result["k_effective"],
    }


def check_model_built():
    """The model must be built (make model keeps it up to date)."""
    if not os.path.isfile(MODEL):
        raise BenchError(f"{MODEL} is missing (make model)")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model SNDR from rings and ring_noise at the corner")
    parser.add_argument("--pulling-ppm", type=float, default=0.0,
                        help="pull of ring 1 by ring 2's phase (ppm of its frequency)")
    options = parser.parse_args(arguments)

    header = hoot_deck.environment("SIGNOFF_HEADER")
    netlist = hoot_deck.environment("SIGNOFF_NETLIST")
    folder = hoot_deck.environment("SIGNOFF_DIR")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    check_model_built()
    print("model: frequencies and driver delays from rings (extracted pair, schematic leaf cells), "
          "jitter and bias noise from ring_noise (extracted stage, schematic bias bank); "
          "every converter figure comes from the model", flush=True)
    print("model: the propagator's aperture is left out of this bench "
          "(about 0.2 ns on 0.4% of samples, near -99 dB in band)", flush=True)
    print("model: buffer and propagator delays are the model's defaults; supply and reference noise are off", flush=True)

    # Ring frequencies and driver delays
    rings_folder = os.path.join(folder, "rings")
    os.makedirs(rings_folder, exist_ok=True)
    deck = add_before_end(plain_deck(os.path.join(ROOT, "benches", "rings.sp"), header, netlist), RINGS_MEASURES)
    with open(os.path.join(rings_folder, "rings.sp"), "w") as handle:
        handle.write(deck)
    output, rings_cpu = run_step("rings", ["ngspice", "-b", "rings.sp"], rings_folder)
    rings = ring_figures(output)

    # Cycle jitter and bias noise spectra
    noise_folder = os.path.join(folder, "ring_noise")
    os.makedirs(noise_folder, exist_ok=True)
    deck = plain_deck(os.path.join(ROOT, "benches", "ring_noise.sp"), header, netlist)
    with open(os.path.join(noise_folder, "ring_noise.sp"), "w") as handle:
        handle.write(deck)
    output, noise_cpu = run_step("ring_noise", ["ngspice", "-b", "ring_noise.sp"], noise_folder)
    noise = noise_figures(output, noise_folder)

    # Model over the sine
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    with open(os.path.join(model_folder, "parameters.txt"), "w") as handle:
        handle.write(parameter_text(rings, noise, seed, options.pulling_ppm))
    _, model_cpu = run_step("the model", [MODEL, "+mode=sine", "+params=parameters.txt", "+out=sine.txt"],
                            model_folder)
    with open(os.path.join(model_folder, "sine.txt")) as handle:
        result = read_model_output(handle.read())
    check_counts(result, rings)
    figures = converter_figures(result)

    # Report the figures and the inputs they came from
    for name in ("f_slow1", "f_fast1", "f_slow2", "f_fast2"):
        figures[f"{name}_mhz"] = rings[name] / 1e6
    figures["drive_delay1_ps"] = rings["drive_delay1"] * 1e12
    figures["drive_delay2_ps"] = rings["drive_delay2"] * 1e12
    figures["rj_fast_pct"] = noise["rj_fast"] * 100
    figures["rj_slow_pct"] = noise["rj_slow"] * 100
    for name in ("bias_noise_fast_ppm", "bias_noise_slow_ppm", "bias_white_fast", "bias_flicker_fast",
                 "bias_white_slow", "bias_flicker_slow", "bias_fit_error_fast_pct", "bias_fit_error_slow_pct",
                 "bias_fit_worst_fast_pct", "bias_fit_worst_slow_pct"):
        figures[name] = noise[name]
    for name in ("n_s1", "n_f1", "n_s2", "n_f2"):
        figures[name] = result[name]
    figures["pulling_ppm"] = options.pulling_ppm
    figures["cpu_rings_s"] = rings_cpu
    figures["cpu_ring_noise_s"] = noise_cpu
    figures["cpu_model_s"] = model_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (hoot_deck.DeckError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
