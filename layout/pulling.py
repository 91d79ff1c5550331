# HOOT ring pulling on the drawn pair

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice"
STAGES = 17

# Supply resistance, Ohm: the first argument, else 5. With "separate" as the second
# argument each ring gets its own bias bank, which leaves no path between the rings.
SUPPLY_OHMS = float(sys.argv[1]) if len(sys.argv) > 1 else 5.0
SEPARATE = len(sys.argv) > 2 and sys.argv[2] == "separate"
OUT = "build/pulling/%gohm%s" % (SUPPLY_OHMS, "_separate" if SEPARATE else "")

# Ring 2 starts about an eighth of a period apart, counted in stage delays (34 a period)
PHASES = [0, 4, 8, 13, 17, 21, 26, 30]

DECK = """* HOOT ring pulling, ring 2 started {phase}/34 of a period ahead of ring 1
.lib {pdk}/models/cornerMOSlv.lib mos_tt
.lib {pdk}/models/cornerRES.lib res_typ
.lib {pdk}/models/cornerCAP.lib cap_typ
.include {root}/build/extracted/hoot_rings.spice
.include {root}/build/netlist/hoot_bias.spice
.include {root}/build/netlist/hoot_drive.spice
* At reltol 1e-4 ring 1's frequency moved by up to 500 ppm with where ring 2's edges put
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


# Write and run one deck, return ring 1's frequency and ring 2's phase behind it
def run(phase):
    folder = os.path.join(OUT, "phase%02d" % phase)
    os.makedirs(folder, exist_ok=True)
    ic = initial_conditions(1, 0) + "\n" + initial_conditions(2, phase)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(DECK.format(phase=phase, pdk=PDK, root=os.getcwd(), ohms=SUPPLY_OHMS, ic=ic,
                               bias=SEPARATE_BIAS if SEPARATE else SHARED_BIAS))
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
    print("phase %2d/34: ring 2 %.3f of a period behind, f1 %.6f MHz, f2 %.6f MHz"
          % (phase, lag, f1 / 1e6, f2 / 1e6), flush=True)
    return lag, f1


# Run the phases two at a time and report the spread of ring 1's frequency
def main():
    if not os.path.exists("build/extracted/hoot_rings.spice"):
        sys.exit("pulling: build/extracted/hoot_rings.spice is missing (signoff extract)")
    print("pulling: %d runs at tt, %g Ohm in the supply, %s bias bank"
          % (len(PHASES), SUPPLY_OHMS, "separate" if SEPARATE else "shared"), flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, PHASES))
    frequencies = [f1 for _, f1 in results]
    mean = sum(frequencies) / len(frequencies)
    change = max(abs(f - mean) for f in frequencies) / mean * 1e6
    print("pull_ppm = %.1f" % change)


main()
