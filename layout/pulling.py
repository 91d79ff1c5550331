# HOOT ring pulling on the drawn pair

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice"
STAGES = 17

OUT = "build/pulling"

# The pair as on chip: 5 Ohm in the supply and one bias bank. The control has an ideal
# supply and a bank for each ring, which leaves no path between the rings, so its spread
# is the floor of the measurement.
SETUPS = {"pulled": (5.0, "shared"), "control": (0.0, "separate")}

# Ring 2 starts about an eighth of a period apart, counted in stage delays (34 a period)
PHASES = [0, 4, 8, 13, 17, 21, 26, 30]

DECK = """* HOOT ring pulling, ring 2 started {phase}/34 of a period ahead of ring 1
.lib {pdk}/models/cornerMOSlv.lib mos_tt
.lib {pdk}/models/cornerRES.lib res_typ
.lib {pdk}/models/cornerCAP.lib cap_typ
.include {root}/build/extracted/hoot_rings.spice
.include {root}/build/netlist/hoot_bias.spice
.include {root}/build/netlist/hoot_drive.spice
* At reltol 1e-4 ring 1's frequency moved by about 500 ppm with where ring 2's edges put
* the time steps, even with nothing shared between the rings.
.option method=gear reltol=1e-5
.temp 27
.param vdd=1.2

* supply through the on-chip resistance, shared by the pair, the bias bank and the drivers
vsup supply 0 {{vdd}}
rsup supply vdd {ohms}
iref_src vdd iref 10u
rref vdd iref 1meg
{bias}
xdrive1 0 vdd vdd vdd fast1 fast1_b hold1 hold1_b vdd 0 hoot_drive
xdrive2 0 vdd vdd vdd fast2 fast2_b hold2 hold2_b vdd 0 hoot_drive

* both rings slow
xdut vbn1 vbp1 fast1 fast1_b hold1 hold1_b r1 vbn2 vbp2 fast2 fast2_b hold2 hold2_b r2 vdd 0 hoot_rings
cr1 r1 0 5f
cr2 r2 0 5f

{ic}

.tran 1n 660n
.meas tran a1 when v(r1)='vdd/2' rise=1 from=60n
.meas tran b1 when v(r1)='vdd/2' rise=2 from=60n
.meas tran z1 when v(r1)='vdd/2' rise=last from=60n to=660n
.meas tran a2 when v(r2)='vdd/2' rise=1 from=60n
.meas tran b2 when v(r2)='vdd/2' rise=2 from=60n
.meas tran z2 when v(r2)='vdd/2' rise=last from=60n to=660n
.meas tran f1_hz param='floor((z1-a1)/(b1-a1)+0.5)/(z1-a1)'
.meas tran f2_hz param='floor((z2-a2)/(b2-a2)+0.5)/(z2-a2)'
.save v(r1) v(r2)
.end
"""

SHARED_BIAS = "xbias iref vdd vbn1 vbp1 vbn2 vbp2 vdd 0 hoot_bias"
SEPARATE_BIAS = """xbias iref vdd vbn1 vbp1 spare_n1 spare_p1 vdd 0 hoot_bias
iref2_src vdd iref2 10u
rref2 vdd iref2 1meg
xbias2 iref2 vdd spare_n2 spare_p2 vbn2 vbp2 vdd 0 hoot_bias"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/osdi/psp103.osdi
osdi {pdk}/osdi/psp103_nqs.osdi
osdi {pdk}/osdi/r3_cmc.osdi
"""


# Node voltages of a ring that started at stage 0 a number of stage delays ago.
# The edge has moved one stage on in each delay, and every node has flipped once a stage.
def initial_conditions(ring, phase):
    stage, inverted = phase % STAGES, phase % 2 == 1
    values = []
    for node in range(STAGES):
        high = ((node - stage) % STAGES) % 2 == 1
        if inverted:
            high = not high
        values.append("v(xdut.xring%d_n%d)=%s" % (ring, node, "{vdd}" if high else "0"))
    return ".ic " + " ".join(values)


# Write and run one deck, return ring 1's frequency
def run(case):
    setup, phase = case
    ohms, bank = SETUPS[setup]
    folder = os.path.join(OUT, setup, "phase%02d" % phase)
    os.makedirs(folder, exist_ok=True)
    ic = initial_conditions(1, 0) + "\n" + initial_conditions(2, phase)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(DECK.format(phase=phase, pdk=PDK, root=os.getcwd(), ohms=ohms, ic=ic,
                               bias=SEPARATE_BIAS if bank == "separate" else SHARED_BIAS))
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT.format(pdk=PDK))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or not {"f1_hz", "f2_hz", "a1", "a2"} <= values.keys():
        sys.exit("pulling: phase %d failed, see %s/run.log" % (phase, folder))
    f1, f2 = float(values["f1_hz"]), float(values["f2_hz"])
    lag = ((float(values["a2"]) - float(values["a1"])) * f1) % 1.0
    print("%s, phase %2d/34: ring 2 %.3f of a period behind, f1 %.6f MHz, f2 %.6f MHz"
          % (setup, phase, lag, f1 / 1e6, f2 / 1e6), flush=True)
    return f1


# Largest change of a frequency from the mean of the phases, ppm
def spread(frequencies):
    mean = sum(frequencies) / len(frequencies)
    return max(abs(f - mean) for f in frequencies) / mean * 1e6


# Run both setups over the phases, two runs at a time
def main():
    if not os.path.exists("build/extracted/hoot_rings.spice"):
        sys.exit("pulling: build/extracted/hoot_rings.spice is missing (signoff extract)")
    print("pulling: %d runs at tt, both rings slow" % (len(SETUPS) * len(PHASES)), flush=True)
    cases = [(setup, phase) for setup in SETUPS for phase in PHASES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(cases, pool.map(run, cases)))
    for setup, name in (("pulled", "pull_ppm"), ("control", "floor_ppm")):
        print("%s = %.1f" % (name, spread([results[setup, phase] for phase in PHASES])))


main()
