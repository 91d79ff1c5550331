#!/usr/bin/env python3
"""Agreement of the model with the transistors over the ramp"""

import argparse
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import agree_measure
import hoot_deck
import make_ramp
from agree_measure import AgreeError
from convert_check import check as convert_check
from hoot_measure import MeasureError, read_vcd, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHORT_DECK = "benches/agree_short.sp"
RAMP_DECK = "benches/ramp.sp"
RAMP_TABLE = "tests/cases/ramp100.txt"
MODEL = "build/model/hoot_model_tb"
COSIM = "build/cosim/hoot_cosim.so"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
SHORT_STOP = 2.05e-6
RAMP_STOP = 52.05e-6
RAMP_PARTS = 2
RAMP_TAIL = 50e-9
FAILURES = ("timestep too small", "simulation(s) aborted", "error:", "fatal", "segmentation fault",
            "cannot open", "could not find", "unknown subckt", "no such vector")


def compose(deck, folder, header, netlist, replacements=()):
    """Write a deck with the corner's header and cells after its title line.

    Each run loads its own copy of the logic library, because a rebuild during the
    hour-long ramp would otherwise change the library under the simulator. Each
    replacement is (text, new text, times it must occur).
    """
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().split("\n")
    library = os.path.join(folder, "hoot_cosim.so")
    shutil.copyfile(os.path.join(ROOT, COSIM), library)
    body = "\n".join(lines[1:])
    for text, replacement, times in replacements:
        if body.count(text) != times:
            raise AgreeError(f"{deck} holds {text} {body.count(text)} times, expected {times}")
    substitutions = [(text, replacement) for text, replacement, _ in replacements]
    substitutions.append((f"$ROOT/{COSIM}", library))
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(hoot_deck.with_cells("\n".join(lines), header, netlist, substitutions))

    # load the kit's compact models
    osdi = os.path.join(hoot_deck.environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        handle.writelines(f"osdi {os.path.join(osdi, model)}.osdi\n" for model in OSDI)
    return path


def start_run(deck, folder, header, netlist, replacements=()):
    """Start one deck in its own folder, and return the running simulation."""
    os.makedirs(folder, exist_ok=True)
    path = compose(deck, folder, header, netlist, replacements)
    log = os.path.splitext(path)[0] + ".log"
    print(f"agree: running {deck} in {folder}", flush=True)
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    return {"deck": deck, "folder": folder, "log": log, "handle": handle, "process": process}


def finish_run(run, data, stop):
    """Wait for a run, and fail on any sign of a broken run."""
    deck, folder, log, process = run["deck"], run["folder"], run["log"], run["process"]
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    run["handle"].close()
    used = usage.ru_utime + usage.ru_stime
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise AgreeError(f"{deck}: ngspice exited with {process.returncode} (see {log})")
    for line in text.lower().splitlines():
        if any(failure in line for failure in FAILURES):
            raise AgreeError(f"{deck}: {line.strip()} (see {log})")
    waves = read_wrdata(os.path.join(folder, data))
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise AgreeError(f"{deck}: the run ended at {waves['time'][-1]:g} s, before {stop:g} s")
    with open(os.path.join(folder, "cpu_s"), "w") as handle:
        handle.write(f"{used:.1f}\n")
    print(f"agree: {deck} done in {used:.0f} CPU s", flush=True)
    return waves, text, used


def stop_runs(runs):
    """End the simulations that are still running."""
    for run in runs:
        if run["process"].returncode is None:
            run["process"].kill()
            run["process"].wait()
        run["handle"].close()


def simulate(deck, folder, header, netlist, data, stop, replacements=()):
    """Run one deck in its own folder, and fail on any sign of a broken run."""
    run = start_run(deck, folder, header, netlist, replacements)
    try:
        return finish_run(run, data, stop)
    finally:
        stop_runs([run])


def ramp_parts(folder):
    """Write each part of the ramp as a table of its own, with its stop time."""
    with open(os.path.join(ROOT, RAMP_TABLE)) as handle:
        text = handle.read()
    parts = agree_measure.split_ramp(text, RAMP_PARTS, make_ramp.START, make_ramp.PERIOD,
                                     len(make_ramp.WARMUP), RAMP_TAIL)
    found = []
    for index, (table, stop) in enumerate(parts, start=1):
        path = os.path.join(folder, f"ramp_part{index}.txt")
        with open(path, "w") as handle:
            handle.write(table)
        found.append((path, stop))
    return found


def ramp_replacements(table, stop):
    """Point the ramp deck at one part's table and stop time."""
    return ((f"$ROOT/{RAMP_TABLE}", table, 1), (f"{RAMP_STOP * 1e6:.2f}u", f"{stop * 1e6:.2f}u", 2))


def reuse(folder, data):
    """Waveforms and log of an earlier finished run in folder."""
    name = {"agree_short.dat": "agree_short", "convert.dat": "ramp"}[data]
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    with open(os.path.join(folder, "cpu_s")) as handle:
        used = float(handle.read())
    print(f"agree: reusing {folder}", flush=True)
    return read_wrdata(os.path.join(folder, data)), text, used


def run_model(folder, parameters, phases, seed, table, binary=os.path.join(ROOT, MODEL)):
    """Run the model in ramp mode and read its phases and samples."""
    if not os.access(binary, os.X_OK):
        raise AgreeError(f"{binary} is missing (make model)")
    os.makedirs(folder, exist_ok=True)
    parameter_file = os.path.join(folder, "params.txt")
    phase_file = os.path.join(folder, "phases.txt")
    out_file = os.path.join(folder, "model.out")
    agree_measure.write_parameters(parameter_file, parameters, seed)
    agree_measure.write_phases(phase_file, phases)
    if os.path.exists(out_file):
        os.remove(out_file)
    print(f"agree: running the model in {folder}", flush=True)
    returncode, _, used = hoot_deck.run_logged(
        "model", [binary, f"+params={parameter_file}", "+mode=ramp", f"+tin={table}",
                  f"+phases={phase_file}", f"+out={out_file}"],
        os.path.join(folder, "model.log"), folder, error_type=AgreeError)
    if returncode != 0:
        raise AgreeError(f"the model exited with {returncode} (see {folder}/model.log)")
    return agree_measure.read_model(out_file), used


def merge(parts):
    """One set of figures from the ramp's parts: the worst of each, and sums of counts."""
    merged = {}
    for name in parts[0]:
        values = [part[name] for part in parts]
        if name in ("bad_samples", "checked_samples", "compared_samples", "late_launches",
                    "model_late_launches", "ramp_cpu_s"):
            merged[name] = sum(values)
        elif name in ("write_margin_ns", "on_time_gap_min_ns"):
            merged[name] = min(values)
        elif name == "analog_power_uw":
            merged[name] = sum(values) / len(values)
        else:
            merged[name] = max(values)
    return merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="take the transistor runs already in the run folder")
    arguments = parser.parse_args()
    folder = hoot_deck.environment("SIGNOFF_DIR")
    vdd = float(hoot_deck.environment("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    short_folder = os.path.join(folder, "short")
    tables = ramp_parts(folder)
    ramp_folders = [os.path.join(folder, f"ramp{index}") for index in range(1, len(tables) + 1)]

    # Run the short run and the ramp's parts side by side. Each part starts from the
    # operating point with the ramp's preamble and warm-up periods, so the parts of the
    # 100 periods take the wall time of one.
    if arguments.reuse:
        short, _, short_cpu = reuse(short_folder, "agree_short.dat")
        ramps = [reuse(ramp_folder, "convert.dat") for ramp_folder in ramp_folders]
    else:
        header, netlist = hoot_deck.environment("SIGNOFF_HEADER"), hoot_deck.environment("SIGNOFF_NETLIST")
        runs = [start_run(SHORT_DECK, short_folder, header, netlist)]
        try:
            for (table, stop), ramp_folder in zip(tables, ramp_folders):
                runs.append(start_run(RAMP_DECK, ramp_folder, header, netlist,
                                      ramp_replacements(table, stop)))
            short, _, short_cpu = finish_run(runs[0], "agree_short.dat", SHORT_STOP)
            ramps = [finish_run(run, "convert.dat", stop) for run, (_, stop) in zip(runs[1:], tables)]
        finally:
            stop_runs(runs)

    # measure the short run
    parameters = agree_measure.short_parameters(short, vdd)
    figures = agree_measure.parameter_figures(parameters)

    # measure each part of the ramp, and take the aperture from all of them
    measured = []
    for (waves, log, ramp_cpu), ramp_folder in zip(ramps, ramp_folders):
        logic = read_vcd(os.path.join(ramp_folder, "convert.vcd"))
        # The check's tin2 width error takes every pulse, the warm-ups' too, so it is left out
        part = convert_check(waves, logic, vdd)
        del part["tin2_width_error_ns"]
        part["analog_power_uw"] = hoot_deck.read_figures(log, ["analog_power_uw"])["analog_power_uw"]
        part["ramp_cpu_s"] = ramp_cpu
        measured.append((part, agree_measure.ring_phases(waves, vdd),
                         agree_measure.transistor_samples(waves, logic, vdd),
                         agree_measure.launches(waves, vdd)))
    aperture = agree_measure.aperture([found for *_, launches in measured for found in launches])
    parameters["aperture"] = aperture["aperture"]
    figures["aperture_ns"] = aperture["aperture"] * 1e9
    figures["late_launches"] = aperture["late_launches"]
    figures["on_time_gap_min_ns"] = aperture["on_time_gap_min"] * 1e9

    # run the model on each part and compare
    parts, model_cpu = [], 0.0
    for index, ((part, phases, samples, _), (table, _)) in enumerate(zip(measured, tables), start=1):
        model, used = run_model(os.path.join(folder, f"model{index}"), parameters, phases, seed, table)
        part.update(agree_measure.compare(samples, phases, model))
        if model["late_launches"] is not None:
            part["model_late_launches"] = model["late_launches"]
        parts.append(part)
        model_cpu += used
    figures.update(merge(parts))
    figures["ramp_cpu_max_s"] = max(part["ramp_cpu_s"] for part in parts)
    figures["short_cpu_s"] = short_cpu
    figures["model_cpu_s"] = model_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, MeasureError, hoot_deck.DeckError, OSError, KeyError, ValueError) as error:
        print(f"agree_bench: {error}", file=sys.stderr)
        sys.exit(1)
