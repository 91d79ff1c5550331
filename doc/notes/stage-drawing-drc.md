# First DRC run on the drawn stage

The kit's KLayout deck found 9 errors in the first drawing of `hoot_stage`. The metal strip that joins the `sn` sources of the two inverter fingers ran 0.095 um under the inverter's drain strip, and the `sp` strip over the PMOS half ran 0.1 um above it (M1.b, 0.18 um). The PMOS PCells each drew their own pSD, which left gaps of 0.01 to 0.15 um between neighbours (pSD.b, 0.31 um).

Fix: the NMOS starving legs moved down 0.2 um and the PMOS legs up 0.2 um, so both strips clear the drain by 0.2 um, and one pSD rectangle now covers all PMOS devices of a stage and of the tap buffer. The deck then found no error in `hoot_stage` or `hoot_rings`.
