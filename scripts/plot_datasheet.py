#!/usr/bin/env python3
"""Datasheet sweeps of the model, their requirements and plots"""

import argparse
import glob
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hoot_deck
import hoot_spectrum
import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SWEEP_CORNERS = ("tt", "ss_cold")
TARGET_SNDR_DB = 58.0
LOSS_DB = 1.0
RATE = 2e6
BAND = (100.0, 20e3)
SPECTRUM_LINEAR_TO = 30e3
SPECTRUM_LOG_POINTS = 120

RINGS = [("r1", "1"), ("r2", "2")]
STATES = ("slow", "fast")
SENSITIVITY_FIGURES = ([f"f_{state}{number}_mhz" for _, number in RINGS for state in STATES]
                       + [f"supply_ppm_per_mv_{ring}_{state}" for ring, _ in RINGS for state in STATES]
                       + [f"iref_ppm_per_pct_{ring}_{state}" for ring, _ in RINGS for state in STATES]
                       + ["gain_counts_per_ns"])

# Swept inputs: a testbench plusarg or a model parameter, its unit, its points and corners
SWEEPS = {
    "amplitude": {"plusarg": "amplitude", "unit": "ns", "corners": ("tt",),
                  "label": "sine amplitude",
                  "values": [0.5, 1, 2, 5, 10, 20, 40, 60, 80, 100, 110, 120]},
    "tin_jitter": {"plusarg": "tin_jitter", "unit": "ns", "corners": SWEEP_CORNERS,
                   "label": "rms period jitter of tin",
                   "values": [0, 0.5, 1, 2, 3, 4, 6, 8, 10, 12, 14, 16]},
    "tin_wander": {"plusarg": "tin_wander", "unit": "ns", "corners": SWEEP_CORNERS,
                   "label": "rms wander of the rising edge of tin, 100 Hz to 20 kHz",
                   "values": [0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0]},
    "supply_noise": {"parameter": "supply_noise_uv", "unit": "uV", "corners": SWEEP_CORNERS,
                     "label": "rms supply noise, 100 Hz to 20 kHz",
                     "values": [0, 5, 10, 15, 20, 30, 40, 60, 80, 100, 150, 200, 300]},
    "reference_noise": {"parameter": "ref_noise_ppm", "unit": "ppm", "corners": SWEEP_CORNERS,
                        "label": "rms reference current noise, 100 Hz to 20 kHz",
                        "values": [0, 5, 10, 15, 20, 30, 40, 60, 80, 100, 150, 200, 300]},
}
REQUIREMENT_SWEEPS = ("supply_noise", "reference_noise", "tin_jitter", "tin_wander")


class DatasheetError(Exception):
    pass


def one_file(pattern, what):
    found = sorted(glob.glob(pattern, recursive=True))
    if len(found) != 1:
        raise DatasheetError(f"{what}: {len(found)} files match {pattern}, expected one")
    return found[0]


def sensitivity_figures(text):
    """Frequencies, sensitivities and gain printed by the sensitivity bench."""
    try:
        return hoot_deck.read_figures(text, SENSITIVITY_FIGURES)
    except hoot_deck.DeckError as error:
        raise DatasheetError(f"sensitivity: {error}") from None


def sensitivity_parameters(figures):
    """Model parameters of supply and reference noise from ring 1's sensitivities.

    The model applies one supply sensitivity a state and one reference sensitivity to both
    rings. Ring 1's count is not shaped, so its figures are taken, and the larger reference
    sensitivity of its two states.
    """
    reference = max(abs(figures["iref_ppm_per_pct_r1_slow"]), abs(figures["iref_ppm_per_pct_r1_fast"]))
    return {
        "supply_ppm_per_mv_slow": figures["supply_ppm_per_mv_r1_slow"],
        "supply_ppm_per_mv_fast": figures["supply_ppm_per_mv_r1_fast"],
        "ref_ppm_per_ppm": reference / 1e4,
    }


def parameter_file(base, extra):
    """The model bench's parameters with more lines; a name given twice fails."""
    names = {line.split()[0] for line in base.splitlines() if line.split() and not line.startswith("#")}
    given = sorted(names & set(extra))
    if given:
        raise DatasheetError(f"parameter {', '.join(given)} is already in the model bench's parameters")
    return base.rstrip("\n") + "\n" + "".join(f"{name} {value:.9g}\n" for name, value in extra.items())


def run_model(folder, parameters, plusargs):
    """One sine run of the model: its figures, or the reason it failed, and its output."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        handle.write(parameters)
    command = [model_bench.MODEL, "+mode=sine", "+params=parameters.txt", "+out=sine.txt"]
    command += [f"+{name}={value:g}" for name, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        return None, f"model exited with {result.returncode}", None
    with open(os.path.join(folder, "sine.txt")) as handle:
        try:
            output = model_bench.read_model_output(handle.read())
            return model_bench.converter_figures(output), "", output
        except model_bench.BenchError as error:
            return None, str(error), None


def noise_fit(values, sndr):
    """Noise power of the floor and added noise power per unit squared, fitted to the points.

    An added noise is linear in the swept value, so its power goes as the square. Each point
    is weighted by its own noise power, because the SNDR of one record scatters by a few
    tenths of a dB at any level. Points that failed (None) are left out of the fit.
    Returns the floor, the coefficient and the rms misfit in dB.
    """
    if len(values) != len(sndr):
        raise DatasheetError("each swept value needs its SNDR")
    if any(b <= a for a, b in zip(values, values[1:])) or (values and values[0] < 0):
        raise DatasheetError("a sweep must rise from 0 or more")
    points = [(value, 10 ** (-level / 10)) for value, level in zip(values, sndr) if level is not None]
    if len(points) < 3:
        raise DatasheetError(f"{len(points)} points ran, at least 3 needed for the fit")
    matrix = np.array([[1 / power, value ** 2 / power] for value, power in points])
    (floor, coefficient), *_ = np.linalg.lstsq(matrix, np.ones(len(points)), rcond=None)
    if not (floor > 0 and coefficient > 0):
        raise DatasheetError("the sweep shows no noise that grows with the swept value")
    misfit = math.sqrt(np.mean([(10 * math.log10((floor + coefficient * value ** 2) / power)) ** 2
                                for value, power in points]))
    return float(floor), float(coefficient), misfit


def requirement(values, sndr):
    """Largest value for 1 dB of SNDR loss and for the 58 dB row, from the fit.

    A value past the largest point that ran is infinity, and one past the first point that
    failed is that point's predecessor. The 58 dB point is None when the floor misses it.
    """
    floor, coefficient, misfit = noise_fit(values, sndr)
    failed = [value for value, level in zip(values, sndr) if level is None]
    ran = [value for value, level in zip(values, sndr) if level is not None]

    def bounded(value):
        if failed and value >= failed[0]:
            return max([point for point in ran if point < failed[0]], default=0.0)
        return math.inf if value > ran[-1] else value

    target = 10 ** (-TARGET_SNDR_DB / 10)
    loss = math.sqrt(floor * (10 ** (LOSS_DB / 10) - 1) / coefficient)
    at_target = math.sqrt((target - floor) / coefficient) if floor < target else None
    return {"loss_1db": bounded(loss), "sndr_58db": None if at_target is None else bounded(at_target),
            "floor_db": -10 * math.log10(floor), "misfit_db": misfit}


def worst(figures):
    """The smallest of several corners' requirements; one unmet (None) makes it unmet."""
    if not figures:
        raise DatasheetError("no corner to take the worst of")
    if any(value is None for value in figures):
        return None
    return min(figures)


def write_table(path, title, notes, columns, rows):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for note in notes:
            handle.write(f"# {note}\n")
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(str(field) for field in row) + "\n")


def read_table(path, labels=()):
    """Columns of a table written by write_table, by name; 'failed' reads as None.

    Columns named in labels are kept as text.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no header and rows")
    header, rows = lines[0], lines[1:]
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) < len(header):
            raise DatasheetError(f"{path}: row {number} has {len(row)} fields, expected {len(header)}")
        for name, field in zip(header, row):
            if name in labels:
                columns[name].append(field)
                continue
            if field == "failed":
                columns[name].append(None)
                continue
            try:
                columns[name].append(float(field))
            except ValueError:
                raise DatasheetError(f"{path}: row {number}: {field} is not a number") from None
    return columns


def spectrum_table(codes):
    """Output density (1/Hz in units of y) at every bin to 30 kHz, then averaged on a log grid."""
    values = np.asarray(codes, dtype=float)
    frequency, _, density = hoot_spectrum.windowed_density(values, RATE)
    rows = [(f, d) for f, d in zip(frequency, density) if 0 < f <= SPECTRUM_LINEAR_TO]
    edges = np.geomspace(SPECTRUM_LINEAR_TO, RATE / 2, SPECTRUM_LOG_POINTS + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency > low) & (frequency <= high)
        if inside.any():
            rows.append((float(np.mean(frequency[inside])), float(np.mean(density[inside]))))
    return rows


def made_by(command):
    return (f"made by: make sweeps (python3 scripts/plot_datasheet.py {command}), from signoff sim runs "
            "of the model bench at tt and ss_cold and of the sensitivity bench at every corner")


def format_value(value):
    if value is None:
        return "unmet"
    if math.isinf(value):
        return "beyond"
    return f"{value:.3g}"


def write_requirements(folder, command_note):
    """Requirements from the sweep tables in folder."""
    rows = []
    fits = []
    for name in REQUIREMENT_SWEEPS:
        setting = SWEEPS[name]
        found = {}
        for corner in setting["corners"]:
            table = read_table(os.path.join(folder, f"sweep_{name}_{corner}.txt"))
            found[corner] = requirement(table[f"{name}_{setting['unit']}"], table["sndr_db"])
            fits.append(f"{name} at {corner}: fitted floor {found[corner]['floor_db']:.2f} dB, "
                        f"rms misfit {found[corner]['misfit_db']:.2f} dB")
        for point in ("loss_1db", "sndr_58db"):
            each = [found[corner][point] for corner in setting["corners"]]
            rows.append([name, setting["unit"], point] + [format_value(value) for value in each]
                        + [format_value(worst(each))])
    write_table(os.path.join(folder, "requirements.txt"),
                "Largest input noise and timing error for 1 dB of SNDR loss and for 58 dB SNDR",
                [command_note, "figures from the model sweeps in this folder: a floor plus a noise power "
                 "growing as the square of the swept value, fitted to each sweep",
                 "1 dB of loss is taken from the fitted floor; unmet: missed with none of the input; "
                 "beyond: past the sweep's largest value"] + fits,
                ["input", "unit", "point"] + list(SWEEP_CORNERS) + ["worst"], rows)
    print(f"plot_datasheet: wrote {os.path.join(folder, 'requirements.txt')}", flush=True)


def sweep(options):
    if not os.path.isfile(model_bench.MODEL):
        raise DatasheetError(f"{model_bench.MODEL} is missing (make model)")
    os.makedirs(options.out, exist_ok=True)
    work = os.path.join(options.runs, "sweeps")
    command_note = made_by("sweep")

    # Corner figures from the sensitivity bench
    corner_figures = {}
    for corner in CORNERS:
        log = one_file(os.path.join(options.runs, f"sensitivity_{corner}", "**", "run.log"), f"sensitivity at {corner}")
        with open(log) as handle:
            corner_figures[corner] = sensitivity_figures(handle.read())
        print(f"plot_datasheet: sensitivity at {corner} from {log}", flush=True)
    write_table(os.path.join(options.out, "corners.txt"),
                "Ring frequencies, sensitivities and conversion gain at each corner",
                [command_note, "figures from the sensitivity bench (transistors, extracted ring pair), "
                 "each the change of one run against the corner's own supply and 10 uA reference",
                 "supply at the corner's supply plus 10 mV with the reference source held, iref 1% high"],
                ["corner"] + SENSITIVITY_FIGURES,
                [[corner] + [f"{corner_figures[corner][name]:.6g}" for name in SENSITIVITY_FIGURES]
                 for corner in CORNERS])

    # Model parameters at the sweep corners
    parameters = {}
    for corner in SWEEP_CORNERS:
        path = one_file(os.path.join(options.runs, f"model_{corner}", "**", "parameters.txt"), f"model at {corner}")
        with open(path) as handle:
            parameters[corner] = parameter_file(handle.read(), sensitivity_parameters(corner_figures[corner]))
        print(f"plot_datasheet: model parameters at {corner} from {path}", flush=True)

    # Sweeps
    for name, setting in SWEEPS.items():
        for corner in setting["corners"]:
            rows = []
            for value in setting["values"]:
                base = {"amplitude": 120.0}
                extra = {}
                if "plusarg" in setting:
                    base[setting["plusarg"]] = value
                else:
                    extra[setting["parameter"]] = value
                text = parameter_file(parameters[corner], extra) if extra else parameters[corner]
                folder = os.path.join(work, f"{name}_{corner}", f"{value:g}")
                figures, reason, output = run_model(folder, text, base)
                if figures is None:
                    print(f"plot_datasheet: {name} {value:g} {setting['unit']} at {corner}: failed: {reason}", flush=True)
                    rows.append([f"{value:g}", "failed", "failed"])
                else:
                    print(f"plot_datasheet: {name} {value:g} {setting['unit']} at {corner}: "
                          f"SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.2f} dB", flush=True)
                    rows.append([f"{value:g}", f"{figures['sndr_db']:.2f}", f"{figures['sfdr_db']:.2f}"])
                if name == "amplitude" and value == 120 and output is not None:
                    codes = [code / model_bench.Q12 for code, _, _ in output["samples"]]
                    write_table(os.path.join(options.out, "spectrum_tt.txt"),
                                "Output spectrum at tt, the specification's sine",
                                [command_note, "figures from the model with the tt parameters of the model bench, "
                                 "20,000 samples, four-term Blackman-Harris window",
                                 "every bin to 30 kHz, then bins averaged on a log grid to 1 MHz",
                                 f"SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.2f} dB, "
                                 f"noise slope {figures['noise_slope_db_per_decade']:.1f} dB/decade"],
                                ["frequency_hz", "density_per_hz"],
                                [[f"{f:.6g}", f"{d:.4g}"] for f, d in spectrum_table(codes)])
            write_table(os.path.join(options.out, f"sweep_{name}_{corner}.txt"),
                        f"Model SNDR against {setting['label']} at {corner}",
                        [command_note, f"figures from the model with the {corner} parameters of the model bench "
                         "and ring 1's sensitivities from the sensitivity bench, seed 1, 20,000 samples",
                         "the specification's 10 kHz sine of 120 ns amplitude unless swept"],
                        [f"{name}_{setting['unit']}", "sndr_db", "sfdr_db"], rows)

    write_requirements(options.out, command_note)
    print(f"plot_datasheet: wrote the tables in {options.out}", flush=True)


def plot(options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    size = (6.0, 3.6)
    dots = 90

    def save(figure, name):
        path = os.path.join(options.out, name)
        figure.tight_layout()
        figure.savefig(path, dpi=dots)
        plt.close(figure)
        print(f"plot_datasheet: wrote {path} ({os.path.getsize(path) // 1024} kB)", flush=True)

    # Output spectrum with the 40 dB/decade line
    table = read_table(os.path.join(options.tables, "spectrum_tt.txt"))
    frequency, density = np.array(table["frequency_hz"]), np.array(table["density_per_hz"])
    figure, axes = plt.subplots(figsize=size)
    axes.loglog(frequency, density, linewidth=0.8, label="model output, tt")
    anchor = (frequency > 150e3) & (frequency < 250e3)
    level = np.mean(density[anchor]) if anchor.any() else density[-1]
    line = np.geomspace(20e3, 1e6, 20)
    axes.loglog(line, level * (line / 200e3) ** 4, "--", linewidth=1.0, label="40 dB/decade")
    axes.axvline(20e3, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density of y (1/Hz)")
    axes.set_title("Output spectrum, 10 kHz sine of 120 ns amplitude")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    save(figure, "spectrum_tt.png")

    # SNDR against each swept input
    for name, setting in SWEEPS.items():
        figure, axes = plt.subplots(figsize=size)
        for corner in setting["corners"]:
            table = read_table(os.path.join(options.tables, f"sweep_{name}_{corner}.txt"))
            values = table[f"{name}_{setting['unit']}"]
            points = [(v, s) for v, s in zip(values, table["sndr_db"]) if s is not None]
            axes.plot([v for v, _ in points], [s for _, s in points], "o-", markersize=3, label=corner)
        if name == "amplitude":
            axes.set_xscale("log")
        else:
            axes.axhline(TARGET_SNDR_DB, color="grey", linewidth=0.6, linestyle="--")
        axes.set_xlabel(f"{setting['label']} ({setting['unit']})")
        axes.set_ylabel("SNDR (dB)")
        axes.set_title(f"Model SNDR against {setting['label'].split(',')[0]}", fontsize=10)
        axes.legend(fontsize=8)
        axes.grid(True, linewidth=0.3)
        save(figure, f"sndr_{name}.png")

    # Ring frequencies over the corners
    table = read_table(os.path.join(options.tables, "corners.txt"), labels=("corner",))
    if table["corner"] != list(CORNERS):
        raise DatasheetError(f"corners.txt holds {table['corner']}, expected {list(CORNERS)}")
    figure, axes = plt.subplots(figsize=size)
    positions = np.arange(len(CORNERS))
    # Draw ring 2 dashed, because the matched rings lie on top of each other
    for ring, style in (("1", "o-"), ("2", "s--")):
        for state in STATES:
            axes.plot(positions, table[f"f_{state}{ring}_mhz"], style, markersize=4, label=f"ring {ring} {state}")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring frequencies at each corner (transistors)", fontsize=10)
    axes.legend(fontsize=8, ncol=2)
    axes.grid(True, linewidth=0.3)
    save(figure, "ring_frequencies.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model sweeps for the datasheet, and their plots")
    commands = parser.add_subparsers(dest="command", required=True)
    sweeping = commands.add_parser("sweep", help="run the sweeps and write the tables")
    sweeping.add_argument("--runs", required=True,
                          help="folder with signoff runs model_CORNER and sensitivity_CORNER")
    sweeping.add_argument("--out", required=True, help="folder for the tables")
    requiring = commands.add_parser("requirements", help="compute the requirements from the sweep tables")
    requiring.add_argument("--tables", required=True, help="folder of the tables")
    plotting = commands.add_parser("plot", help="plot the tables")
    plotting.add_argument("--tables", required=True, help="folder of the tables")
    plotting.add_argument("--out", required=True, help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if options.command == "sweep":
        sweep(options)
    elif options.command == "requirements":
        write_requirements(options.tables, made_by("requirements"))
    else:
        plot(options)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
