Design notes
============

Each entry is a failure met while designing, with its cause and fix. Figures are from the schematic unless an entry says that the core was extracted, run by ``signoff sim`` on the named bench and corner, or by a designer deck on the same cells where an entry says so. No row of the specification is missed at tt, ss_cold or ff_hot, so no attempt at a missed row is recorded yet.

Bandwidth short of 3 MHz
------------------------

The first loop run (loop, tt) gave 2.45 MHz with a 5 pF Miller capacitor. The input pair was 80 by 2 um, which at 5 uA a side is in moderate inversion and gave only 80 uA/V against the 120 uA/V of the plan. The pair was widened to 160 by 2 um (89 uA/V) and the capacitor reduced to 4 pF, which gives 3.25 MHz at tt and 3.09 MHz at ff_hot with the phase margin still above 74 deg.

Trim step too large
-------------------

With 32 units in the trim reference the step was 0.69 mV (trim on two samples, and a designer deck at tt), because the step is 2 I_u / gm1 and gm1 was lower than planned. The reference diode was given 42 units, so each unit carried about 23 nA. On the 30 samples the step was then 0.48 to 0.53 mV and the step across the MSB 0.18 to 0.65 mV (trim, tt), which left the reach above code 32 short, as the next entry describes.

Trim reach short above code 32
------------------------------

With 42 units and a 1.6 by 8 um NMOS copy in the trim reference, the trim bench at tt printed a reach above code 32 (reach_up_mv, offset at code 32 minus offset at code 63) of 14.94 to 16.29 mV over the 30 samples. It was under 15.25 mV on 12 of them, and a part at 15.75 mV before trim needs 15.25 mV to end within 0.5 mV. The step (step_mv, code 0 minus code 63 over 63) was 0.484 to 0.527 mV with a sigma of 1.86%, so both its mean and its spread were at fault. The first cut also claimed a reach of 15.9 mV or more each way, which no bench had printed. The bench now prints reach_down_mv, reach_up_mv, msb_step_mv and step_mv on every sample, and the rows trim_reach_down, trim_reach_up (15.25 mV or more) and trim_msb_step (within 1.0 mV) hold them.

Most of the spread came from the NMOS copy, whose two devices were 12.8 um2 each. That is a threshold sigma of 2.3 mV apiece, and the lower device alone moves the current by about 1.1% at a gm/I of 4.7 /V. Designer decks on the same 30 seeds, with the copy's mismatch scaled away through its mult parameter (mult enters only the mismatch term of the kit's model), gave a step sigma of 1.08% against 1.86%, so the copy accounted for about 1.5%. With the mismatch of the PMOS diode removed as well, the sigma was 0.98%. That rest comes from the tail chain, the pair and the unit array of tutti_core, outside the trim reference.

The copy was enlarged at the w/l of 0.2 that makes it one fifth of the 8 by 8 um reference, and its cascode at the w/l of 3.2. A wider copy loses its narrow-width shift, so it carries more current (0.179 of the reference at 1.6 by 8 um, 0.188 at 3.2 by 16 um and 0.192 at 4 by 20 um in nominal decks), and the number of units was raised again to bring the step back. A 4.8 by 24 um copy cannot be simulated, because the kit's NMOS models end at a length of 20 um. Each run below is ``signoff sim signoff/tutti_buffer.toml trim --corner tt`` over the 30 samples, and the sigma is that of step_mv over its mean.

.. list-table::
   :header-rows: 1
   :widths: 30 16 10 16 16 12

   * - Trim reference
     - step_mv
     - Sigma
     - reach_down_mv, least
     - reach_up_mv, least
     - msb_step_mv
   * - 42 units, copy 1.6 by 8, cascode 6.4 by 2
     - 0.484 to 0.527
     - 1.86%
     - 15.53
     - 14.94
     - 0.18 to 0.65
   * - 40 units, copy 1.6 by 8, cascode 6.4 by 2
     - 0.508 to 0.553
     - 1.86%
     - 16.29
     - 15.68
     - 0.20 to 0.68
   * - 40 units, copy 3.2 by 16, cascode 6.4 by 2
     - 0.543 to 0.575
     - 1.41%
     - 17.39
     - 16.78
     - 0.22 to 0.70
   * - 40 units, copy 3.2 by 16, cascode 12.8 by 4
     - 0.542 to 0.574
     - 1.37%
     - 17.38
     - 16.76
     - 0.22 to 0.70
   * - 42 units, copy 3.2 by 16, cascode 12.8 by 4
     - 0.517 to 0.546
     - 1.37%
     - 16.56
     - 15.97
     - 0.20 to 0.67
   * - 42 units, copy 4 by 20, cascode 12.8 by 4
     - 0.529 to 0.556
     - 1.29%
     - 16.89
     - 16.34
     - 0.21 to 0.68
   * - 43 units, copy 4 by 20, cascode 12.8 by 4
     - 0.517 to 0.543
     - 1.29%
     - 16.50
     - 15.96
     - 0.20 to 0.67

Fewer units moved the mean step and left its spread alone. The larger copy cut the spread from 1.86% to 1.41%, and the larger cascode and the 4 by 20 um copy took it to 1.29%, of which the copy's share is now about 0.7% (designer decks as above). A still larger copy could at best reach the 0.98% set by the rest of the circuit. The design keeps 43 units with the 4 by 20 um copy under a 12.8 by 4 um cascode, which puts the step near the middle of 0.50 to 0.55 mV and leaves the reach at 15.96 mV or more. The step across the MSB is set by the units of tutti_core alone and did not change. The offset before trim stays at -2.09 to 2.50 mV and the offset after trim is -0.25 to 0.32 mV. The copy adds about 105 um2 of gate to nb, which lengthens the wake-up from 1.34, 1.37 and 1.62 us to 1.41, 1.44 and 1.74 us at tt, ss_cold and ff_hot. The figures in this entry are from the first cut's bias chain. With nb copied back from pb (see the entry on the output overshoot on wake-up) the 30 samples give a step of 0.519 to 0.540 mV, a reach of 16.56 mV or more down and 16.05 mV or more up, and an MSB step of 0.27 to 0.80 mV (trim, tt).

Top source and bottom sink apart by 34 nA
-----------------------------------------

The first self-cascoded mirrors had a 16 by 6 um lower device under a 16 by 1 um upper device. follow at tt printed 34 nA between the class-AB top source and bottom sink (0.3%), which is 0.4 mV at the input, and 48 nA at ff_hot. The lower device sat at 0.12 V, deep in triode, so its conductance was about a third of the upper device's gm and the pair was barely better than one long device. Lengthening only the upper device moved the error from 34 nA to -19 nA and 11 nA (designer decks at tt) without a trend, since each change also moved the lower device's drain voltage.

The fix had three parts. The lower device became 8 by 8 um under a 32 by 2 um upper device (NMOS) and 12 by 6 um under 96 by 1 um (PMOS), which brings it to the edge of saturation. The operating point puts it 0.05 to 0.08 V (NMOS) and 0.04 V (PMOS) under Vdsat, as the lower device of a self-cascode sits, although the first cut's comments said it was in saturation. The turnaround that makes pb had a diode-connected shift device, which brought its drain within about 0.1 V of the reference's. The PMOS reference has a 70 kOhm resistor between its drain and its gate, which brings its source-drain voltage near that of the copies at gp. follow then printed -1.5 nA at tt, 4.7 nA at ff_hot and -22 nA at ss_cold. The shift device was later removed, as the entry on the output overshoot on wake-up describes.

Floating PMOS below 1 uA at ss_cold
-----------------------------------

With the floating PMOS the same size as its stack diode (20 by 1 um), the classab bench printed 0.85 uA and 20 uA/V at ss_cold with the 120 uA load. The loaded output PMOS (145 uA) takes most of the translinear loop, and the floating PMOS is left with its share of the product of the two currents. Doubling the floating PMOS to 40 by 1 um raises that product, and it now carries 1.64 uA (39 uA/V) at ss_cold and 2.54 uA (48 uA/V) at tt. The cost is a higher quiescent current without load, about 68 uA in each output device against the 40 uA of the plan, and 4 uA more supply current with the load (190.7 uA at tt).

Output overshoot on wake-up and on a supply ramp
------------------------------------------------

The first cut took nb, which drives the class-AB bottom sinks, the PMOS stack's sink and the trim reference, straight from the ibias diode, and pb from a turnaround below it. On wake-up nb was valid about 0.4 us before pb, whose large gate load is charged by 5 uA. The bottom sinks pulled gn and gp low while the tail and the top sources were still off, so the output PMOS drove out with the loop open. wakeup printed a peak of 1.64, 1.84 and 1.55 V at tt, ss_cold and ff_hot (overshoot_mv 445, 638 and 355). A supply ramp with pd low was worse, because nb was valid once avdd reached about 1.3 V while pb needed about 2.75 V. The new ramp bench printed a highest out of 2.44 V at tt and 2.61 V at ss_cold for a 10 us ramp, and 2.31 and 2.49 V for a 100 us ramp.

Sequencing the release of pd could not cover the ramp, so nb is now copied back from pb. A PMOS copy of pb (the feeder) drives a self-cascoded NMOS diode that makes nb, so every NMOS sink, the trim reference among them, carries a fixed fraction of what the PMOS sources and the tail carry, at any supply and at any point of the wake-up. The first turnaround then sets only the level of every current and no longer the class-AB balance, so its shift device was removed. On the same cells the wakeup bench prints an overshoot of 0.03, 0.02 and 0.05 mV and the ramp bench a highest out of 1.2004 V (tt), 1.2034 V (ss_cold) and 1.2004 V (ff_hot) for the 10 us ramp. The rows wake_overshoot (50 mV or less) and supply_ramp_fast and supply_ramp_slow (1.25 V or less) hold them at every corner.

The feeder's source-drain voltage decides the balance, because the top sources at gp and the feeder are both copies of pb, and a self-cascoded PMOS copy here moves by about 16 nA for each volt of drain voltage (a designer deck that swept a copy's drain at tt). With its drain on the nb diode the feeder would sit at 2.2 V against about 1.0 V at gp, and that difference would follow avdd. A PMOS cascode now holds the feeder's drain, with its gate at pcas, a node 0.7 V under pb in the reference branch, so the feeder's voltage is referred to avdd as the top sources' is. Three cascodes were tried on designer decks at the three corners. An 8 by 1 um cascode with its well on avdd left the feeder at 0.76 V and printed a top minus bottom of 18.6, 25.6 and 13.0 nA at tt, ss_cold and ff_hot. A 2 by 2 um cascode moved it the wrong way (0.48 V, 43 nA at tt), because its larger Vsg lifts the feeder's drain. A 32 by 1 um cascode in a well on its own source gives 1.06 V at tt and -3.1 to 9.6 nA at the three corners, and is kept.

Turnaround headroom at ss_cold
------------------------------

The first cut's turnaround sat under a diode-connected shift device and had 0.16 V of margin at ss_cold and 3.0 V, so the class-AB balance fell to -22 nA there and to -158 nA at 2.8 V. With the shift device removed (see the entry above) its cascode has 0.48 V of margin at ss_cold, and follow prints a top minus bottom of 9.9 nA at ss_cold with avdd at 2.8 V (``signoff sim signoff/tutti_buffer.toml follow --corner ss_cold --at vdd=2.8,2.9,3.0``). class_ab_balance now holds at every corner, and class_ab_balance_low_supply holds it at ss_cold with avdd at 2.9 V.

Bandwidth short of 3 MHz when hot
---------------------------------

The loop bench at ss, 3.0 V, 105 C with capacitors high (``--corner ss_cold --at temp=105``) gave 2.51 MHz, and at tt, 3.6 V and 105 C 2.79 MHz. The pair runs near weak inversion from a fixed tail current, so gm1 falls with absolute temperature. The Miller capacitor was cut from 45 by 45 um to 39 by 39 um (about 4.0 to 3.1 pF), which gives 3.29 MHz at that crossing. The lowest phase margin at the three corners and the crossings tried (ss at 105 C and 3.6 V, ff at -40 C, ff at 3.0 V) is 68.8 deg, at ff_hot. The stretch row unity_gain_bandwidth_hot prints the crossing in every run.

Excursion after a short is released
-----------------------------------

The release bench shorts out through 0.5 Ohm to avss from 10 to 30 us and to avdd from 50 to 70 us. On the first cut, with the 4 pF Miller capacitor, out rose 865 mV above its level after the short to avss at tt (655 mV at ss_cold, 693 mV at ff_hot) and fell 647 mV below it after the short to avdd. Waveforms at tt show the cause. During the short to avss the clamp holds gp at 0.28 V (0.06 V at ss_cold, where gp reaches the rail before the clamp acts) with 9.40 mA in the output PMOS, and gn sits at 0.26 V. After release out rises at about 0.47 V/ns. gp is charged from gn through the floating NMOS to 0.94 V within 4 ns, and from there it climbs on the 10 uA top source alone, reaching its level after about 80 ns. The Miller capacitor also holds -0.26 V during the short against 0.39 V in normal operation, and the first stage can recharge it only at its slew rate. After the short to avdd gn must fall 2.4 V, and the capacitor's error adds to the dip.

These remedies were tried on the first cut, by the release bench and designer decks at tt unless stated, and none was kept.

- A 0.5 or 1 pF capacitor from gp to out cut the excursion to 555 and 465 mV, but the bandwidth fell to 2.88 and 2.60 MHz.
- The output PMOS in a well on its own source gave 689 mV.
- A PMOS diode from gn to gp gave 851 mV, and its drain-to-well junction is forward-biased in normal operation.
- A catch, in which a 1 by 0.5 um sense device on gn and about 110 kOhm trip near 0.24 mA of output NMOS current and lift gp through an NMOS follower, cut the rise to 122 mV at tt, 319 mV at ss_cold and 0.3 mV at ff_hot. Out then fell below its level by 400 mV at tt and 814 mV at ff_hot instead of 276 and 623 mV, because the capacitor's error is left to the first stage, so the largest excursion fell only from 865 to 814 mV. With the switch driving gp directly, without the follower, the operating point latched with out at 0 V.
- Pulling gn down while the catch is on cut the fall at ff_hot from 819 to 153 mV with a 55 kOhm gate resistor, but the result moved from 437 mV under to 671 mV over the level between 33 and 109 kOhm.
- An 80 um output NMOS cut the dip after the short to avdd to 350, 460 and 13 mV, at 25 uA more supply current and with the floating PMOS at 1.25 uA at ss_cold. At 120 um with its stack diode scaled, the error at code 32 reached -1.16 mV at ff_hot and out rose 520 mV over its level after the short to avdd.

With the smaller Miller capacitor and nb copied back from pb, out rises 0.92, 0.71 and 0.73 V above its level after the short to avss (tt, ss_cold, ff_hot), falls 0.24, 0.00 and 0.57 V below it, and falls 0.71, 0.49 and 0.80 V below its level after the short to avdd. It is back within 1 mV 0.24 to 0.42 us after either release. A remedy probably has to act on the compensation or on the first stage's slew current, and the finding stays open in signoff/pending.

On the present cells ``signoff sim signoff/tutti_buffer.toml release --corner tt`` (and ``--corner ss_cold``, ``--corner ff_hot``) prints a rise of 916, 713 and 731 mV after the short to avss and a fall of 709, 493 and 801 mV after the short to avdd. A designer deck at tt that saves the inner nodes adds to the cause given above. Seventeen nanoseconds after the release from avss the output PMOS and NMOS carry 3.8 and 3.5 mA at once, because gn follows out through the Miller capacitor while gp is still climbing on the top source. After the release from avdd the capacitor's voltage moves from -0.11 V to +0.44 V within 20 ns, against -0.39 V in normal operation, while gp is still above gn and the floating PMOS conducts between them, which points to gp's gate charge reaching gn.

Four more remedies were tried, each on a copy of the project holding the change and run by the release bench as above, and none was kept.

- Edge catches in tutti_output. A 0.2 pF capacitor from out to a node held at avss by 100 kOhm drives an NMOS that turns on a 20 um PMOS from avdd to gp when out rises by about a threshold within 20 ns, and a mirror image pulls gn to avss when out falls. At tt out rose only 152 mV after the short to avss but then fell 531 mV below its level, and after the short to avdd it rose 801 mV above it, because the gn catch pulled the capacitor's voltage to -0.80 V. After the short to avss gp is up within 10 ns, and out then sits where gn is back at its normal 0.81 V, 0.53 V low by the capacitor's error, which the first stage removes at its slew rate of about 3 V/us.
- Series switches between the Miller capacitor and out, opened while out is below an NMOS threshold or within a PMOS threshold of avdd, so that the capacitor keeps its charge during a short. Alone they let out rise 1559 mV after the short to avss at tt, because gn no longer follows out and nothing turns the output PMOS off.
- The switches with the rising catch on gp. out rose 246, 334 and 84 mV and then fell 367, 218 and 553 mV after the short to avss, and fell 407, 273 and 501 mV after the short to avdd (tt, ss_cold, ff_hot). The detectors open the switches about 7 ns after out reaches avss, by which time the floating NMOS has moved gp's charge into gn and the capacitor's voltage has gone from -0.39 V to +0.02 V. After the short to avdd the switches close on a capacitor that has kept its -0.39 V, but gp's gate capacitance then shares charge with gn through the floating PMOS and the voltage reaches +0.10 V within 4 ns. On the same copy, signoff sim of loop, follow, classab, short, psrr and wakeup showed every row still held at the three corners and the bandwidth was 3.31 MHz at ss_cold and 105 C, but the supply current rose by 8 uA at tt, the power-down current was 6.43 uA at ff_hot, and the ramp bench printed a highest out of 1.69 V (10 us ramp) and 2.25 V (100 us ramp) at ss_cold, because the switches leave the loop without compensation while avdd is low.
- The same switches opened also by a capacitor from out on each edge. They opened about 2 ns after out reached avss and the capacitor still kept only -0.13 V, and at tt out rose 328 mV after the short to avss and fell 775 mV after the short to avdd, because the switches opened again on the edge after each release and shared the capacitor's charge with gn when they closed.

The best of them, the switches with the rising catch, still left 553 mV at ff_hot against the 100 mV aimed for. What is left needs the capacitor's charge held from the first nanosecond of a short, or more slew current on the error between out and vref while the two are far apart, which only the input pair in tutti_core senses.

With the core extracted, ``signoff sim signoff/tutti_buffer.toml release --corner tt`` (and ``--corner ss_cold``, ``--corner ff_hot``) printed the four excursions in the first row of the table below on the cells before the release catch. The dip after the short to avss is 512 mV at ff_hot because gn sits at 0.59 V there during the short, which leaves the Miller capacitor 1.1 V from its working voltage.

Release catch
~~~~~~~~~~~~~

A release catch for each output device was tried in tutti_classab, with out as a port of the block, and was not kept (see the crossings below). In normal operation it draws only its bias currents, and it acts only when an output device carries far more than its quiescent current while out moves fast.

On the source side a 1/120 replica of the output PMOS raises a flag when gp is far below its working level. A 0.2 pF capacitor from out into a biased NMOS diode senses a rising edge, and its current, mirrored 3 to 1 through the flag's switch and 2.5 to 1 into gp, lifts gp in proportion to the rise of out. Once gp passes gp_ref, a PMOS diode at the loaded density of the output PMOS, an NMOS pair steers the same current into a pull-down on gp, so gp settles at gp_ref while the edge lasts. A second edge detector, which trips when out rises faster than about 0.1 V/ns, closes a switch to a gn ceiling, a 200 um NMOS diode. gn then stays near its working level while out rises, and the Miller capacitor takes its working voltage.

On the sink side a 1/20 replica of the output NMOS flags a sink current far above quiescent. A 0.29 pF capacitor from out into a biased PMOS diode senses a falling edge, and its current, mirrored 30 to 1 past a 70 uA dead zone, pulls gn down through an NMOS diode twice the width of the output NMOS. gn so falls further than out, which brings the capacitor from its short-circuit voltage towards its working one, and the diode ends the pull near the working level of gn.

The lift and the pull have dead zones above their idle currents and the ceiling's switch is open at idle, so neither catch moves a gate during a short, and short prints the same limits as before. The flags, edge diodes, detector and reference draw about 21 uA, so supply prints 218.0 uA at tt against 196.0 uA before.

With the catch, ``signoff run signoff/tutti_buffer.toml`` met every row of the three corners but operating_point_newton, and gave a largest excursion of 170.8, 117.9 and 206.9 mV.

Candidates
~~~~~~~~~~

Eight candidate circuits were tried, all in tutti_classab. Candidates 4 and 8 were run by ``signoff sim signoff/tutti_buffer.toml release --corner CORNER``. The others were run by a designer deck with the extracted core and the release bench's shorts cut to 0.5 us (to avss) and 3 us (to avdd), which gives 966, 189, 785 and 0 mV at tt on the cells before the catch. Each cell of the table gives the rise and the dip after the short to avss, then the dip and the rise after the short to avdd, in mV.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Cells
     - tt
     - ss_cold
     - ff_hot
   * - Before the catch, signoff sim
     - 962, 191, 792, 0
     - 746, 1, 548, 0
     - 780, 512, 900, 0
   * - 1, ceiling-driven lift
     - 94, 165, 876, 0
     - 366, 4, 629, 0
     - 0, 938, 993, 0
   * - 2, lift steered at a reference
     - 385, 7, 872, 0
     - 678, 0, 630, 0
     - 0, 406, 981, 1
   * - 3, edge-driven lift
     - 0, 167, 838, 0
     - 37, 14, 599, 0
     - 4, 231, 945, 1
   * - 4, with the falling-edge pull, signoff sim
     - 0, 152, 209, 9
     - 72, 4, 159, 41
     - 18, 217, 177, 93
   * - 5, dead zone on the ceiling
     - 112, 196, 211, 2
     - 0, 64, 160, 2
     - 113, 425, 181, 68
   * - 6, 600 um ceiling on its own edge
     - 19, 194, 206, 1
     - 123, 46, 161, 9
     - 0, 558, 177, 78
   * - 7, ceiling switched as logic, 400 um
     - 159, 5, 167, 44
     - 226, 3, 129, 53
     - 125, 10, 146, 154
   * - 8, 200 um ceiling, signoff sim
     - 0, 57, 171, 53
     - 75, 2, 118, 72
     - 0, 110, 140, 207

1. The flag's switch enabled a 200 um NMOS diode on gn, whose current was mirrored 1 to 2 into gp. At ff_hot gn sits at 0.59 V during the short, within reach of the diode, so the mirrored current lifted gp during the short and the source current fell to 0.22 mA. At tt gp overshot to 3.28 V and the output PMOS was off for 30 ns while the load discharged out.
2. The lift of candidate 1 was steered off at a gp reference, first the PMOS stack's midpoint and then a diode of its own, with a 20 uA dead zone. gn reaches the ceiling only after out has risen 0.6 to 1.3 V, so the lift starts late. gp overshot its reference because its rise kicks sp, a node fed by 5 uA, through the floating PMOS's well, and the floating PMOS then stops pulling gp down.
3. The lift was driven by a rising edge on out, and the ceiling was switched by the same edge current through a 40 um NMOS. A 1 pF capacitor on sp held the kick to 0.12 V. It had no sink side, so the dips after the short to avdd stayed.
4. The falling-edge pull was added, mirrored 20 to 1 past a dead zone. The release figures fell to 209, 159 and 217 mV, but the buffer latched. follow printed an error of 2051, 1750 and 2350 mV, loop found no unity-gain crossing, wakeup an overshoot of 80, 67 and 102 mV, and ramp a highest out of 3.55 V at ff_hot for the 10 us ramp (each ``signoff sim`` of that bench at the three corners). The ceiling's idle current, 20 times the edge diode's bias and about 25 uA by design, exceeds the first stage's 10 uA. With out high and gp low the flag stays up, the ceiling holds gn down and the output PMOS stays on.
5. A 50 uA source on the ceiling's node was added as a dead zone. An operating point started from the latched state by a nodeset returned to out at 1.1996 V at tt and ff_hot. The dead zone raised the ceiling, which held gn about 0.35 V above its working level at ff_hot and left the Miller capacitor short by 0.36 V.
6. The ceiling got its own edge detector, 600 um and a 100 uA dead zone, gp_ref was moved to the loaded density, the steering pair was made to pull gp down to gp_ref, and the fall mirror was raised to 30 to 1. gp then lands within 20 mV of its level. At tt gn was kicked up by 70 mV when the ceiling opened, because the dead-zone source lifts the ceiling's node and the 600 um device couples it into gn. At ff_hot the lift ended with out at 1.08 V and gn 0.27 V above its working level, and out fell 558 mV.
7. The second edge current drives an NMOS against a 10 uA source, and a CMOS inverter closes the ceiling's 80 um switch, so the ceiling has no idle current and no dead zone. With a 400 um ceiling, which sits below the working level of gn at low current, the ceiling held gn low after the lift, the output PMOS stayed on and out crept up for 10 ns while the detector stayed tripped. With a detector of twice that gain the ceiling never opened and out ran to 3.1 V, and with a stronger load it never closed.
8. Candidate 7 with a 200 um ceiling, which stays above the working level of gn as the edge ends. It was the best of the eight. Its first version loaded pb and nb with about 1500 um2 of long-channel gate in its bias devices, which delayed the bias line's wake-up, and wakeup printed 2.41 to 2.44 us. The larger bias devices are now 1 um long, and the capacitor on sp was dropped because the steering pair already holds gp. The table gives this version.

Three idealized experiments in designer decks, with elements that are not circuits, bound the problem. An ideal diode that held gp within 1.0 V of avdd during the short to avdd pulled gn down with it through the floating PMOS, cut the sink current to about 4.9 mA and left out 495 mV high after release. The same clamp 0.5, 0.65 and 0.8 V under avdd gave 346, 150 and 251 mV at tt and 426, 228 and 105 mV at ss_cold, so a fixed gate level during the short cannot serve every corner. A current into gn of 100 uA, a smooth function of out minus vref past 70 mV, as a first stage with more slew current would give, raised the largest excursion at tt to 1274 mV on the cells before the catch and to 551 mV with the first version of candidate 8, because it drives the Miller capacitor further from its working voltage during the short and only acts on the way back once out has crossed vref.

With candidate 8, the release bench on the extracted core prints 171, 118 and 207 mV for the largest of the four excursions at tt, ss_cold and ff_hot, against 962, 746 and 900 mV before, and out is back within 1 mV after 0.27 to 0.37 us. follow, loop, short, wakeup, ramp, powerdown, supply, classab and psrr still meet every row at the three corners (``signoff sim signoff/tutti_buffer.toml BENCH --corner CORNER``), and loop at ss_cold and 105 C gives 3.28 MHz. The aim of 100 mV is not reached. After the short to avss at ss_cold gp must climb from the rail, so the lift ends 75 mV late, and at ff_hot the ceiling holds gn above its working level and out dips 110 mV. After the short to avdd the pull hands over with out 0.1 to 0.2 V above its level and gn above its working level, because the pull follows the edge and weakens as the fall slows. At ff_hot out is still 207 mV high 20 ns after the release, where the bench starts to look for a rise. The first stage then recharges the Miller capacitor at 10 uA, about 3.2 V/us, and out falls through its level to 118 to 171 mV below it. What is left is set by how precisely a catch lands, since the first stage removes any error in the capacitor's voltage only at its slew rate. The idealized slew current did not help, so more slew on the error between out and vref alone is not a remedy on these cells.

Candidate 8 did not hold at the crossings. ``make crossings``, with release added to its benches, on the cells with the catch, gave these largest excursions.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Crossing
     - Largest excursion
   * - ss_105c_3v0, ss_105c_3v6
     - 275.9, 277.3 mV
   * - ff_m40c_3v0, ff_m40c_3v6
     - 205.1, 146.0 mV
   * - ff_105c_3v0
     - 343.4 mV
   * - tt_m40c_3v0, tt_105c_3v6
     - 155.3, 237.2 mV
   * - ss_rc_low_m40c_3v0
     - 220.3 mV
   * - ff_rc_high_105c_3v6
     - 528.8 mV

In the same run loop at tt_105c_3v6 gave a unity-gain bandwidth of 2.06 MHz against 3.63 MHz without the catch, and both the bandwidth rows were missed there. The loop gain from 0.2 to 5 MHz was ragged, rising from -0.8 dB at 2.37 MHz to +1.3 dB at 3.76 MHz with the phase jumping by 20 to 40 deg between points, and the sparse solver gave the same curve. At that crossing the operating point left the nodes behind the flags' switches (source_enable at 0.45 V, sink_enable at 2.97 V, catch_tail at 2.22 V) held only by the leakage of devices that are off. The catch was therefore removed and tutti_classab is as it was before it. A catch that can be kept must give every such node a defined level while it is idle, and must land gp and gn at levels that track the process and temperature of the output devices.

Level catch
~~~~~~~~~~~

Five more candidates were tried on the same cells, each run by ``signoff sim signoff/tutti_buffer.toml BENCH --corner CORNER`` and ``signoff sim crossings/tutti_buffer.toml BENCH --corner CORNER --at temp=T --at vdd=V`` at the nine crossings, or by designer decks at four crossings where stated.

1. Keepers on the edge catch (pull-ups on source_enable and catch_tail, a pull-down on sink_enable, switches that tie the ceiling and the pull's stop node to gn while idle). The loop gain was smooth at every corner and crossing and gave 3.62 MHz at tt_105c_3v6, but the largest excursion was 168.5, 135.0 and 195.1 mV at the corners and 525.6 mV at ff_rc_high_105c_3v6, because an edge-proportional lift lands gp by charge, not by level.
2. A servo that drives gp towards gp_ref + 1.5 (out - vref) and gn towards gn_ref, an NMOS diode at the output NMOS's working density, + 1.5 (out - vref), with plain differential pairs (designer decks). The operating point latched with out at 0 V, because the lift's diode node left the pair's tail no headroom.
3. The same with fixed offsets as dead zones (designer decks). The offsets did not track the tails, and the largest excursion was 476 to 1775 mV.
4. The other side of each pair mirrored back, with no degeneration (designer decks). The pairs saturate within a few hundred millivolts, so the lift starts late and the excursion was 344 to 396 mV.
5. Degenerated pairs whose gain of 1.5 is set by a ratio of res_high_po resistors, armed by the flags of the edge catch and held armed for about 50 ns, with a trickle of about 0.15 uA through every branch while idle. The largest excursion was 179.5, 143.6 and 72.2 mV at tt, ss_cold and ff_hot and 81.3 to 218.6 mV at the crossings (218.6 mV at ff_m40c_3v6), the loop gain was smooth everywhere, and every other row of follow, loop, short, wakeup, ramp, powerdown, supply, classab and psrr held at the corners and crossings.

Candidate 5 was not kept. ``signoff run signoff/tutti_buffer.toml`` on it missed model_wake_up at every corner (20.6, 25.7 and 22.0 %), because the catch also arms during the wake-up and speeds it from 1.49, 1.54 and 1.41 us to 1.33, 1.38 and 1.26 us, while the model's wake-up is fitted from the bias generator's and the core's block benches and has no term for the catch. The catch also holds the gates during a short, which lowered the short-circuit current to 5.99 to 6.88 mA sourcing and 6.03 to 7.14 mA sinking at the corners (4.75 mA sinking at ss_105c_3v0), and it raised the supply current to 222.4 uA at tt. Keeping it needs a model term for the catch's slew, fitted from a block bench of tutti_classab, and a catch that stays disarmed during the wake-up.

Stack-node pulls not caught
---------------------------

The planted fault stack_pulls_missing leaves out the power-down pulls of both diode-stack nodes. It is not caught by powerdown_current at ff_hot. A designer deck on the patched cells printed an avdd current of 22 uA 0.5 us after entry, 0.97 uA after 5 us and 0.12 uA after 15 us, so the mean from 50 to 100 us is 9.5 nA against 3.9 nA without the fault (ff_hot, with nb copied back from pb). The diode-connected stack devices discharge sp and sn within about 10 us, much faster than the milliseconds of the review's estimate. The pulls stay in the design because they cut the entry current, and the fault stays planted and listed in signoff/pending.

Current clamps not caught by the short-circuit rows
---------------------------------------------------

A clamp whose gate is taken from the supply side of its sense resistor was first chosen as the planted fault for the short-circuit rows, and neither side is caught. With the output PMOS clamp's gate on avdd, ``signoff run signoff/tutti_buffer.toml --only faults`` printed a source current of 10.47, 7.89 and 13.12 mA (tt, ss_cold, ff_hot), inside the 4 to 16 mA of short_source. With the output NMOS clamp's gate on avss, the short bench on a copy of the project printed a sink current of 7.69, 6.43 and 8.66 mA. The sense resistors' own degeneration and the gate swing hold most of the limit, and at ss_cold gp reaches avss before the PMOS clamp acts. The PMOS case stays planted as clamp_gate_on_supply and is listed in signoff/pending as a miss. The planted fault source_sense_bypassed wires the output PMOS's source to avdd past its sense resistor, which gives 46.2, 38.5 and 53.7 mA and fails short_source at every corner.

Gmin stepping in the operating point
------------------------------------

Every operating point of tutti_buffer needs ngspice's dynamic gmin stepping, because plain Newton iteration from the zero state does not converge within its 100 iterations. The operating_point bench runs the operating point at code 32 and counts the messages in its log that report gmin stepping, source stepping, the transient operating point or a singular matrix. The project's row operating_point_newton holds that count at 0. ``signoff sim signoff/tutti_buffer.toml operating_point --corner CORNER`` prints 1 at tt, ss_cold and ff_hot, which is the dynamic gmin stepping, and no singular-matrix message. The row is missed and listed in signoff/pending.

The cause is numerical. The figures below are from designer decks on the same cells, with the header of a signoff run and ``optran 1 0 0 0 0 0`` ahead of ``op``, which leaves plain Newton iteration as the only method and makes ngspice print the last two iterates of every node when it fails.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Circuit, plain Newton iteration
     - tt
     - ss_cold
     - ff_hot
   * - tutti_buffer with the fixture
     - 2815
     - none in 10000
     - 995
   * - tutti_bias alone
     - 84
     - none in 100
     - 60
   * - PMOS reference and turnaround alone
     - 15
     - none in 100
     - 10
   * - The same with the 70 kOhm drain resistor shorted
     - none in 100
     - 11
     - none in 100
   * - The same with a single turnaround device
     - 12
     - 10
     - 15
   * - The same with a single PMOS reference device
     - 11
     - 29
     - 10

Where plain Newton iteration converges, it reaches the point that gmin stepping gives, with v(out) equal to 10 digits. At ss_cold the iterates of the whole buffer and of the PMOS reference repeat in a cycle. The nodes left unconverged at the limit are the midpoints of the self-cascoded copies (nturn, ntrim, tail1, tail2, spl, snh, top1, bot1) and the trim unit nodes, with iterates as far out as -1099 V (ntrim, ss_cold) and +144 V (the unit nodes, ss_cold). Each such node lies between a saturated lower device and an upper device that an iterate has turned off, so within that iterate it is held only by an output conductance and reverse junctions. Convergence of the small reference circuit flips with small changes to it (shorting the drain resistor mends ss_cold and breaks tt and ff_hot), which is the mark of a Newton path rather than of a missing DC path.

The point is unique. From nodesets that put out, gn and gp at 0 V, or at avdd, or pb at 0 V and nb at avdd, plain Newton iteration with itl1 at 20000 reached the same v(out) within 0.1 uV at tt (all three) and ff_hot (one of three), and none converged within 20000 iterations at ss_cold. A transient from every node at 0 V, with avdd, the bias supply and the trim pins ramped in 10 us (``tran 0.1u 300u uic``), ends within 1 nV of the operating point at every corner. No node lacks a DC path, since no iterate reported a singular matrix, and the start-up does not depend on the starting guess.

The self-cascoded copies carry the matching that the class-AB balance needs (design review, R1), so they were kept. Bench options that would hide the miss (gmin stepping turned off, a larger itl1, a looser reltol or a nodeset) are not used.

The runaway midpoints and unit nodes follow the class-AB drive rather than lead it. A Verilog-A probe compiled with OpenVAF, whose analog block prints its node voltages at every load, gives the iterates one by one. In tutti_bias alone at tt, pb settles within 6 iterations while nb and pt cycle with the feeder's stack (feed and feed_drain reach 129 V and 350 V) until iteration 77. In the buffer at tt the loop soon sits at out near 3.26 V with gn and gp near 0 V. From there gn climbs for a few iterates and then jumps with gp (to 397 V at iteration 31), and the midpoints and unit nodes run away in the iterates that follow. Plain Newton iteration converged at iteration 1793 only after gn came down from 3.4 V with gp between 2.2 and 2.4 V.

Below its operating level, gn lets the floating NMOS pull gp onto gn in triode, so the output PMOS is fully on, out goes to avdd and the input pair switches. The tail's 10 uA then flows into gn and gp together, and nothing but output conductances holds that pair of nodes, so the next iterate lands hundreds of volts away. The drive is steep near the operating point. With gn held by a source and the core left out (tt, bias held at its operating voltages), out is 3.25 V at gn = 0.78 V, 2.23 V at 0.80 V, 1.31 V at 0.81 V and 0.52 V at 0.85 V. The designer decks below isolate the parts with ideal elements, with the extracted core unless noted and itl1 at 10000.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Circuit, plain Newton iteration
     - tt
     - ss_cold
     - ff_hot
   * - tutti_buffer with the fixture, core extracted
     - 1793
     - none
     - 2717
   * - pb, nb and pt held by sources at their operating voltages
     - 2225
     - 213
     - 677
   * - The same with the schematic core, trim units and steering removed
     - 155
     - 3467
     - 1517
   * - The same with every self-cascode as one device (tutti_classab, tail)
     - none
     - none
     - 146
   * - Bias held, core replaced by an ideal 10 uA tanh stage with 1 V of linear range and 50 MOhm at gn
     - 4899
     - none
     - 779
   * - Bias held, gn held at its operating voltage
     - 32
     - 26
     - 33
   * - Bias held, out held at its operating voltage
     - 44
     - 54
     - 76
   * - Bias held, gp held at its operating voltage
     - 26
     - 18
     - 28
   * - tutti_classab and tutti_output alone, gn held by a source
     - 23
     - 11
     - 21

Neither the midpoints, the trim units nor the input pair's range set the miss, and holding gp (class-A drive) mends it. The bias generator adds a miss of its own at ss_cold, which is in the PMOS reference and turnaround.

Two changes were tried. The first makes the reference diode (nref) and the turnaround (nturn) in tutti_bias single 8 by 8 um devices, because only the PMOS reference takes the turnaround's current and the nb line is copied back from pb. tutti_bias alone then converges in 10, 42 and 22 iterations (tt, ss_cold, ff_hot), with pb, nb and pt within 0.7 mV of their earlier values. The second adds to it a floating PMOS of twice the width (w 80 um), to lower the impedance at gp. The table gives ``signoff sim signoff/tutti_buffer.toml operating_point --corner CORNER`` and the iterations of plain Newton iteration in a designer deck.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change, fallback messages (iterations)
     - tt
     - ss_cold
     - ff_hot
   * - Single reference diode and turnaround
     - 1 (251)
     - 1 (none)
     - 1 (1268)
   * - The same and a floating PMOS of w 80 um
     - 1 (none)
     - 1 (none)
     - 1 (573)

Neither change was kept. With the single reference diode and turnaround, a 10 kOhm resistor from gp to a source at its operating voltage gives 67, 57 and 60 iterations, and 1 kOhm gives 33, 51 and 27. With the original bias generator, 1 kOhm gives 113 iterations at tt, none at ss_cold and 64 at ff_hot. Plain Newton iteration therefore needs both the bias change and gp held through 10 kOhm or less, which is class-A drive. Class-AB drive needs gp free to fall toward gn when out sources heavily, and no node of the design sits at the operating voltage of gp. The nearest, stack_mid, is 82 mV above gp at tt, so 10 kOhm between them would carry 8 uA. Nothing softer helped in the designer decks. An ideal diode from gn to a source at 1.2, 1.5 or 2.0 V, from a source at 1.0, 1.5 or 2.0 V to gp, or from out to a source at 1.5, 2.0 or 2.5 V (each with the single reference diode and turnaround), and a resistor of 30 kOhm to 1 MOhm across gp and gn (bias held) each took more than 100 iterations or failed at every corner.

Dip on wake-up when the trim units turn on
------------------------------------------

With the core extracted, the wakeup bench gave 2.45 us at ff_hot against 1.49 us at tt, and the first model missed its row there (-37%). A designer deck at ff_hot showed out within 0.1 mV of its final value 1.8 us after release, then a dip of 1.21 mV at 2.4 us. The trim line pt falls from avdd on the 0.98 uA of the trim reference only after nb has settled, and the units turn on together when it passes about 2.68 V. Their common current enters gn directly and dl through the mirror load, whose pole delays the diode side, so gn takes the difference for some tens of nanoseconds and out dips. A PMOS capacitor on pt, gate on pt and the rest on avdd, is off while pt is near avdd and inverts as the units turn on, so it slows pt only where the units take their current. The designer deck at ff_hot gave a dip of 0.84, 0.60 and 0.33 mV with 500, 1000 and 2000 um2 (w 25, 50 and 100 um, l 20 um). The 2000 um2 device is kept in tutti_bias. ``signoff sim signoff/tutti_buffer.toml wakeup`` then gives 1.49, 1.52 and 1.38 us at tt, ss_cold and ff_hot, and the bias generator's and the core's figures alone set the wake-up at every corner.

Model wake-up at codes 0 and 63
-------------------------------

The first model took its wake-up from bias_ready alone, the later of pb and nb, and applied the whole trim correction at once. The trim line settles about 5 us later, so the model held only at code 32. At codes 0 and 63 the wakeup bench gives 7.28 and 7.25 us at tt (``signoff sim signoff/tutti_buffer.toml wakeup --corner tt --at code=0,63``), against 1.60 us for the model.

The model now carries the trim correction through a lag of its own that reaches 95% at trim_ready. bias_wake fits it from a copy of one trim unit whose gate follows pt through a buffer. In weak inversion the unit's current settles well after pt's voltage: at tt pt is within a tenth of its swing 5.06 us after the release (pt_ready_us), while the current is within 10% only after 6.83 us and within 5% after 7.34 us (trim_ready_us). The wake-up band of 1 mV is about 6% of the correction at codes 0 and 63, so the 5% point is the one fitted. Fitted from pt_ready_us as a 90% point instead, the lag makes the model 14% fast at code 0 at tt (6.26 us).

With the lag, the model bench gives -4.1, 7.2 and -4.8% at codes 0, 32 and 63 at tt, -8.5, 12.5 and -9.2% at ss_cold and -0.3, 10.8 and -0.9% at ff_hot. On a copy of the cells without the MOS capacitor on pt the trim line settles sooner (trim_ready_us 3.36 at tt) and the errors are -4.9, 7.1 and -5.4%, so the lag follows a faster trim line too. The fit assumes a full correction near 16.5 mV. On a copy with a step of 2.4 mV the 1 mV band is 1.3% of the correction, the first-order lag's tail is then too slow, and the model was 29% slow at code 63.

Drawing the core
----------------

layout/tutti_core.tcl places the kit's g5v0d10v5 generators and draws its own wires, metal2 across and metal3 along. Each failure below was found by ``signoff run signoff/tutti_core.toml --only drc,lvs`` on the GDS that ``make layout`` writes.

- The avdd bar between the two trim columns first covered the whole gap. It came within 0.05 um of the units' gate contacts, and at 3.7 um it was wide metal, which needs 0.28 um of spacing. The columns were moved to 22 um apart, so the bar is 1.7 um wide and keeps 0.16 um from the gate contacts.
- The middle of the trim array and the top of the tail cascode were more than 15 um from a well tap (LU.3). A tap strip runs under the avdd bar between the columns, and a second one, tied through li to the ring, runs above the tail.
- With vias along the whole of each side, the guard rings' contacts collided at the corners (mcon spacing and metal1 width). The via runs now cover 90% of each side.
- When the array was widened, the ring of the pair's well overlapped the avdd ring, and LVS found cs merged into avdd. The right-hand column is now placed from the avdd ring's edge.
- The planted fault gn_via_missing passed LVS at first. Magic loaded the tutti_core.mag of the previous build from build/layout and drew over it, so the left-out via was still there. ``make layout`` now empties build/layout before it runs Magic.

With the trim units drawn as 64 separate devices, each unit has its own mismatch draw. The trim bench with the core extracted (``signoff sim signoff/tutti_buffer.toml trim --corner tt -j 3``) gives an offset after trim of -0.246 to 0.273 mV, a least reach of 16.48 mV down and 16.02 mV up, and an MSB step of 0.16 to 0.67 mV over the 30 samples.

Simulator settings in designer decks
------------------------------------

A designer deck without ``set ngbehavior=hsa`` gave 1.53 uA in the floating PMOS where the classab bench gave 1.34 uA on the same cells. signoff starts ngspice with that setting, so every designer deck since then uses the same .spiceinit as signoff.
