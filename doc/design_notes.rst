Design notes
============

Each entry is a failure met while designing the first cut, with its cause and fix. Figures are from the schematic, run by ``signoff sim`` on the named bench and corner, or by a designer deck on the same cells where an entry says so. No row of the specification is missed at tt, ss_cold or ff_hot, so no attempt at a missed row is recorded yet.

Bandwidth short of 3 MHz
------------------------

The first loop run (loop, tt) gave 2.45 MHz with a 5 pF Miller capacitor. The input pair was 80 by 2 um, which at 5 uA a side is in moderate inversion and gave only 80 uA/V against the 120 uA/V of the plan. The pair was widened to 160 by 2 um (89 uA/V) and the capacitor reduced to 4 pF, which gives 3.25 MHz at tt and 3.09 MHz at ff_hot with the phase margin still above 74 deg.

Trim step too large
-------------------

With 32 units in the trim reference the step was 0.69 mV (trim on two samples, and a designer deck at tt), because the step is 2 I_u / gm1 and gm1 was lower than planned. The reference diode now has 42 units, so each unit carries about 23 nA. On the 30 samples the mean step is 0.51 to 0.56 mV, the reach is 15.9 mV or more each way, and the step across the MSB is 0.29 to 0.65 mV (trim, tt).

Top source and bottom sink apart by 34 nA
-----------------------------------------

The first self-cascoded mirrors had a 16 by 6 um lower device under a 16 by 1 um upper device. follow at tt printed 34 nA between the class-AB top source and bottom sink (0.3%), which is 0.4 mV at the input, and 48 nA at ff_hot. The lower device sat at 0.12 V, deep in triode, so its conductance was about a third of the upper device's gm and the pair was barely better than one long device. Lengthening only the upper device moved the error from 34 nA to -19 nA and 11 nA (designer decks at tt) without a trend, since each change also moved the lower device's drain voltage.

The fix has three parts. The lower device is now 8 by 8 um under a 32 by 2 um upper device (NMOS) and 12 by 6 um under 96 by 1 um (PMOS), which puts it just in saturation. The turnaround that makes pb has a diode-connected shift device, which brings its drain within about 0.1 V of the reference's. The PMOS reference has a 70 kOhm resistor between its drain and its gate, which brings its source-drain voltage near that of the copies at gp. follow now prints -1.5 nA at tt, 4.7 nA at ff_hot and -22 nA at ss_cold.

Floating PMOS below 1 uA at ss_cold
-----------------------------------

With the floating PMOS the same size as its stack diode (20 by 1 um), the classab bench printed 0.85 uA and 20 uA/V at ss_cold with the 120 uA load. The loaded output PMOS (145 uA) takes most of the translinear loop, and the floating PMOS is left with its share of the product of the two currents. Doubling the floating PMOS to 40 by 1 um raises that product, and it now carries 1.64 uA (39 uA/V) at ss_cold and 2.54 uA (48 uA/V) at tt. The cost is a higher quiescent current without load, about 68 uA in each output device against the 40 uA of the plan, and 4 uA more supply current with the load (190.7 uA at tt).

Stack-node pulls not caught
---------------------------

The planted fault stack_pulls_missing leaves out the power-down pulls of both diode-stack nodes. It is not caught by powerdown_current at ff_hot. A designer deck on the patched cells printed an avdd current of 22 uA 0.5 us after entry, 0.95 uA after 5 us and 90 nA after 15 us, so the mean from 50 to 100 us is about 10 nA. The diode-connected stack devices discharge sp and sn within about 10 us, much faster than the milliseconds of the review's estimate. The pulls stay in the design because they cut the entry current, and the fault stays planted and listed in signoff/pending.

Gmin stepping in the operating point
------------------------------------

Every operating point of tutti_buffer logs ngspice's dynamic gmin stepping. Plain Newton iteration from the zero state does not converge within 500 iterations at tt, and raising the limit to 2000 removes the message at tt but not at ss_cold or ff_hot. The open-loop amplifier with inm held by a source shows the same message. No singular-matrix message appears, and the converged point matches the transient. The simulator options were left at their defaults, and the miss is listed in signoff/pending.

Simulator settings in designer decks
------------------------------------

A designer deck without ``set ngbehavior=hsa`` gave 1.53 uA in the floating PMOS where the classab bench gave 1.34 uA on the same cells. signoff starts ngspice with that setting, so every designer deck since then uses the same .spiceinit as signoff.
