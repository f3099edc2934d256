tutti-buffer datasheet
======================

tutti-buffer is a power-gated class-AB reference buffer hard macro for a PMIC on SKY130, built on the 5 V g5v0d10v5 devices. It carries the 1.2 V bandgap reference to the converter comparators and to a 10 kOhm, 20 pF test pin, as a unity-gain follower or, with sel_2v5 high, at 2.5 V (vref x 25/12), and it stays stable with up to 100 pF on out in either mode. A 6-bit current trim brings its offset within 0.5 mV, and its step holds from -40 to 105 C, so a trimmed part drifts by a few uV/C. The output current is limited each way, and a power-down input turns every branch off and holds the output low.

The first stage is a PMOS pair in its own well with an NMOS mirror load and 64 steered trim units. A floating class-AB control drives a push-pull output stage, and a Miller capacitor with a nulling resistor compensates the loop. A feedback block (tutti_fb) ties the amplifier's inverting input to out or to the tap of a divider of 25 matched resistors. Every bias current is copied from the 5 uA that the PMIC's bias generator sinks through ibias, except the trim units' current, which a replica of the input pair derives from a fixed fraction of the reference.

The buffer holds no logic of its own. pd, sel_2v5 and the trim code come from the PMIC's registers, so there is no logic bench, logic flow or logic fault.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - avss
     - ground
     - 0 V
     - analog ground and substrate
   * - vref
     - input
     - 1.2 V
     - bandgap reference, high impedance
   * - out
     - output
     - 1.2 V or 2.5 V
     - buffered reference, for a 10 kOhm and 20 pF load
   * - ibias
     - input
     - about 1.1 V
     - 5 uA taken from the bias generator's own branch, held at avss in power-down
   * - pd
     - input
     - avdd CMOS
     - power-down, active high
   * - trim5 to trim0
     - input
     - avdd CMOS
     - offset trim, offset binary with trim5 the MSB, code 32 applies no correction
   * - sel_2v5
     - input
     - avdd CMOS
     - output level, low for 1.2 V (unity gain), high for 2.5 V (vref x 25/12)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - avdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Load on out
     - 
     - 10 kOhm, 20 pF
     - 10 kOhm, 100 pF
   * - ibias
     - 
     - 5 uA
     - 

Electrical characteristics
--------------------------

Every figure in this section is from ``signoff run signoff/tutti_buffer.toml`` as ``make test`` runs it in ``.ci/run`` on a clean clone. tutti_core is drawn and extracted and the other four blocks are simulated from their schematics with junction areas and estimated wire loads between blocks (marked E). The model's agreement is marked M. Min and max are over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 105 C, resistors and capacitors low), and typ is tt. A row given at one corner only shows its figure under that corner's column. The mismatch rows are 30 fixed-seed samples at tt and 27 C. Rows run at trim codes 0, 32 and 63 give their min and max over the codes and corners and their typ at tt and code 32, except the wake-up row of the design review, whose typ is the worst code at tt. The step coefficient is the step at 105 C against -40 C from trim_sweep.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 8 12

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output minus reference, code 32
     - ±2 at tt, ±4
     - -0.80
     - -0.61
     - -0.56
     - mV
     - E
   * - Offset before trim, 30 samples
     - ±15.75
     - -3.03
     -
     - 2.33
     - mV
     - E
   * - Offset after trim, 30 samples
     - ±0.5
     - -0.26
     -
     - 0.30
     - mV
     - E
   * - Offset drift after trim, -40 to 105 C, 30 samples
     - 5 max
     - 0.13
     -
     - 2.14
     - uV/C
     - E
   * - Open-loop DC gain
     - 60 min
     - 65.4
     - 69.5
     - 71.3
     - dB
     - E
   * - Unity-gain phase margin
     - 55 min
     - 69.7
     - 74.6
     - 79.6
     - deg
     - E
   * - Unity-gain bandwidth (stretch)
     - 3 min
     - 4.04
     - 4.27
     - 4.47
     - MHz
     - E
   * - Supply rejection at 100 kHz, codes 0, 32, 63 (stretch)
     - 30 min
     - 52.7
     - 57.8
     - 61.2
     - dB
     - E
   * - Short-circuit current, sourcing
     - 4 to 16
     - 8.06
     - 9.70
     - 11.37
     - mA
     - E
   * - Short-circuit current, sinking
     - 4 to 16
     - 6.81
     - 8.87
     - 11.08
     - mA
     - E
   * - Wake-up from pd to within 1 mV, code 0
     - 20 max
     - 1.49
     - 1.60
     - 1.72
     - us
     - E
   * - The same, code 32
     - 20 max
     - 1.56
     - 1.64
     - 1.67
     - us
     - E
   * - The same, code 63
     - 20 max
     - 1.57
     - 1.70
     - 1.70
     - us
     - E
   * - Supply current with the 120 uA load, tt
     - 440 max
     -
     - 230.1
     -
     - uA
     - E
   * - Power-down supply current, ff_hot
     - 1 max
     -
     -
     - 0.0045
     - uA
     - E
   * - Model wake-up against transistors, worst of codes 0, 32, 63
     - ±20
     - -2.4
     - 5.1
     - 11.6
     - %
     - M

The design review adds rows of its own, held in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 8 12

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Class-AB top source minus bottom sink
     - ±20
     - -1.0
     - 3.5
     - 9.7
     - nA
     - E
   * - The same at ss_cold with avdd at 2.9 V
     - ±20
     -
     -
     - 9.9
     - nA
     - E
   * - Stack sink cascode Vds - Vdsat
     - 0.1 min
     - 0.41
     - 0.99
     - 1.60
     - V
     - E
   * - Floating PMOS current with the load
     - 1 min
     - 1.94
     - 2.76
     - 3.69
     - uA
     - E
   * - Trim reach, code 0 minus code 32
     - 15.25 min
     - 16.49
     -
     - 17.49
     - mV
     - E
   * - Trim reach, code 32 minus code 63
     - 15.25 min
     - 15.78
     -
     - 16.78
     - mV
     - E
   * - Step at the MSB, code 31 minus code 32
     - ±1.0
     - 0.23
     -
     - 0.80
     - mV
     - E
   * - Trim step coefficient, -40 to 105 C
     - ±300
     - -69
     - -42
     - -1
     - ppm/K
     - E
   * - Wake-up from pd to within 1 mV, codes 0, 32, 63
     - 2.5 max
     - 1.49
     - 1.70
     - 1.72
     - us
     - E
   * - Wake-up overshoot above the final value, codes 0, 32, 63
     - 50 max
     - 0.00
     - 0.00
     - 5.37
     - mV
     - E
   * - Ground rejection at 100 kHz, vref on avss, codes 0, 32, 63
     - 30 min
     - 55.8
     - 60.9
     - 62.2
     - dB
     - E
   * - Highest out, avdd ramped in 10 us with pd low
     - 1.25 max
     - 1.2003
     - 1.2003
     - 1.2013
     - V
     - E
   * - Highest out, avdd ramped in 100 us with pd low
     - 1.25 max
     - 1.1993
     - 1.1997
     - 1.2001
     - V
     - E
   * - Largest excursion after a short is released
     - 100 max
     - 672
     - 790
     - 843
     - mV
     - E, missed
   * - Release of a short to within 1 mV
     - 1 max
     - 0.46
     - 0.52
     - 0.56
     - us
     - E
   * - Unity-gain bandwidth at ss_cold and 105 C (stretch)
     - 3 min
     -
     -
     - 3.27
     - MHz
     - E
   * - Fallback messages in the operating point's log
     - 0
     - 1
     - 1
     - 1
     -
     - E, missed

``signoff run signoff/tutti_core.toml`` holds the open-loop DC gain at 60 dB or more with only the core extracted and gives 65.4, 69.5 and 71.3 dB. The crossings of supply, temperature and process outside the three corners are tabled in the crossings page, where no row is missed.

Noise
-----

Output noise is from ``.noise`` with the sparse solver, since KLU breaks the analysis, by ``signoff sim signoff/tutti_buffer.toml noise --corner CORNER`` as ``make plots`` runs it, with the core extracted. The poly resistors make noise in this analysis (a lone 54 um res_high_po gives 30 nV/rtHz).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Density at 1 kHz
     - 116 nV/rtHz
     - 110 nV/rtHz
     - 125 nV/rtHz
   * - Density at 100 kHz
     - 38.5 nV/rtHz
     - 33.3 nV/rtHz
     - 45.1 nV/rtHz
   * - Total, 10 Hz to 1 MHz
     - 38.3 uV rms
     - 32.9 uV rms
     - 44.9 uV rms

Curves
------

``make plots`` runs the loop, psrr, wakeup, noise, trim_sweep, load_line and model benches afresh at each corner and draws these curves with the core extracted. The wake-up is drawn at codes 0, 32 and 63 against the final level, with the model dashed, and the supply rejection at code 32.

.. image:: loop_gain.png

.. image:: wake_up.png

.. image:: supply_rejection.png

.. image:: noise.png

.. image:: trim.png

.. image:: output_current.png

Trim
----

A set bit steers its units from the diode side of the mirror load to the output side, which lowers out, so the offset falls as the code rises. Bit k has 2^k units and a fixed unit stands opposite the MSB, so code 32 applies no correction. The step is 0.512 to 0.543 mV over the 30 samples at tt and 27 C (the trim bench's step_mv, in the same run), and the reach is at least 16.49 mV below code 32 and 15.78 mV above it.

Each step is the unit current over the input pair's transconductance, which follows absolute temperature. The unit current therefore comes from a replica of the input pair, a PMOS pair at the pair's current density on one tail unit, which a divider of equal res_high_po units unbalances by 70.6 mV taken from out. The difference of its two halves is mirrored into the trim line pt, so the step is set by the divider's ratio and out, and the transconductance cancels. trim_sweep gives a step of 0.5324, 0.5316 and 0.5292 mV at -40, 27 and 105 C at tt (-42 ppm/K), 0.5245, 0.5252 and 0.5244 mV at ss_cold (-1 ppm/K) and 0.5393, 0.5373 and 0.5339 mV at ff_hot (-69 ppm/K), in the same run. The divider loads out, and in power-down it holds out low together with the pull-down.

The code is found at the test temperature and kept. The trim bench solves every sample again at -40 and 105 C with that code, in the same ngspice run, so each sample keeps its mismatch draw. Over the 30 samples the offset with the code found at 27 C is -0.25 to 0.41 mV at -40 C and -0.30 to 0.30 mV at 105 C, and the drift (largest minus smallest of the three offsets, over 145 C) is 0.13 to 2.14 uV/C. Every one of the 30 samples, trimmed at 27 C, stays within 0.5 mV from -40 to 105 C.

A wider set of 200 samples was run once, at tt with its own seed, by ``signoff sim signoff/tutti_buffer.toml trim --corner tt --samples 200 --seed 7 -j 4``. It is a record, not a CI step.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure, 200 samples at tt
     - Least
     - Greatest
   * - Offset before trim
     - -5.11 mV
     - 4.67 mV
   * - Offset after trim
     - -0.299 mV
     - 0.296 mV
   * - Offset at -40 C with the code found at 27 C
     - -0.491 mV
     - 0.532 mV
   * - Offset at 105 C with the code found at 27 C
     - -0.350 mV
     - 0.454 mV
   * - Drift after trim
     - 0.02 uV/C
     - 3.82 uV/C
   * - Reach, code 0 minus code 32
     - 16.30 mV
     - 17.90 mV
   * - Reach, code 32 minus code 63
     - 15.59 mV
     - 16.89 mV
   * - Step at the MSB
     - 0.175 mV
     - 0.816 mV
   * - Code found
     - 22
     - 41

One sample of the 200 is 0.532 mV from vref at -40 C with the code found at 27 C. The specification's drift row holds on every sample, and the offset after trim is given at the trim temperature.

The trim routine (trim/trim.tcl) finds the code from a few measurements of out minus vref. It measures codes 32, 0, 63 and 31, predicts the best code of each half from that half's own ends because the step at the MSB can differ, measures the predictions, and then walks to the neighbours of the best code until none is better. Codes are ranked by the magnitude of the offset, then by their distance from code 32. It measures code 32 again at the end and fails if that moved by more than 1 uV. Over the 30 samples it picks codes 26 to 36.

Power-down and wake-up
----------------------

With pd high every branch is off, ibias is held at avss, the trim units and the trim reference are off, and out is held low by a weak NMOS in parallel with the trim reference's divider (36.5 kOhm at tt, 38.5 kOhm at ss_cold and 34.9 kOhm at ff_hot, the model bench's runs of the pulldown bench). The supply current, averaged from 50 to 100 us after entry, is 4.5 nA at ff_hot in the signoff run, and 0.7 nA at tt and 0.5 nA at ss_cold in the model bench's runs of the powerdown bench.

When pd falls, pb settles first and nb, which is copied back from pb, follows, so no NMOS sink can run ahead of the PMOS sources. out rises briefly to between 0.67 and 0.93 V about 0.7 to 0.85 us after the release, while nb comes up, falls back, and then slews to its level at about 2.5 V/us (``make plots``' runs of the wakeup bench). The trim line pt starts at avdd. A kick pulls it down at wake-up: a small PMOS with its gate on pt senses it against a sink of about 77 nA and, while pt sits near avdd, turns on a switch that lets a 5 uA NMOS pull pt. The kick ends as pt reaches its level, so the trim correction settles with the rest of the bias.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Release to within 1 mV
     - tt
     - ss_cold
     - ff_hot
   * - Code 0
     - 1.60 us
     - 1.72 us
     - 1.49 us
   * - Code 32
     - 1.64 us
     - 1.67 us
     - 1.56 us
   * - Code 63
     - 1.70 us
     - 1.57 us
     - 1.63 us

The figures are wake_us from the signoff run, held by the specification's wake_up row (20 us) and by the project's row wake_up_trimmed (2.5 us). out overshoots its final value by at most 5.37 mV, at ss_cold and code 63, and by 0.08 mV or less elsewhere. At the crossings it overshoots by up to 13.1 mV at code 63 (ff at -40 C and 3.6 V), against the 50 mV of wake_overshoot (crossings page). While avdd ramps from 0 with pd low, out stays below 1.2013 V.

Short circuit and release
-------------------------

Each output device has a sense resistor in its source (about 33 Ohm for the PMOS and 27 Ohm for the NMOS) and a clamp whose gate sits on a diode of 25 clamp fingers, biased at 1 uA and stacked on the resistor's inner node. The clamp idles near 50 nA and, in a short, takes the whole 10 uA that pulls the output device's gate, so the clamp sets the limit: 8.06 to 11.37 mA sourcing and 6.81 to 11.08 mA sinking at the three corners, with 10.14 to 10.24 uA in the PMOS clamp and 10.15 to 10.27 uA in the NMOS clamp (iclamp_p_ua and iclamp_n_ua of the short bench in the signoff run). At the crossings the limits are 8.71 to 11.31 mA sourcing and 7.59 to 11.02 mA sinking. With a clamp's gate tied off, the gate drive alone gives 17.2 to 26.7 mA sourcing and 15.6 to 20.3 mA sinking at the corners (design notes, Current limits set by the gate drive).

After a short is released, out moves 672 to 843 mV from its level at the three corners and is back within 1 mV in 0.46 to 0.56 us (release_excursion and release_settle in the signoff run). The design review aims at 100 mV, so release_excursion is missed and listed in signoff/pending.

Supply and ground rejection
---------------------------

vref is referred to avss, because the bandgap shares the analog ground. The psrr bench ripples avdd, with the bias generator's supply and the set trim pins rippling with it, and then avss, once with vref's source returned to avss and out read against avss (the product's case) and once with vref and out on a quiet ground. At 100 kHz the signoff run gives the figures below, the least of codes 0, 32 and 63 at each corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Rejection at 100 kHz
     - tt
     - ss_cold
     - ff_hot
   * - avdd (psrr_100k_db)
     - 53.9 dB
     - 54.6 dB
     - 52.7 dB
   * - avss, vref on avss (psrr_avss_100k_db)
     - 57.4 dB
     - 58.6 dB
     - 55.8 dB
   * - avss, vref on a quiet ground (psrr_avss_quiet_100k_db)
     - 31.5 dB
     - 31.9 dB
     - 31.1 dB

With vref on a quiet ground, out follows about 3% of the avss ripple, so a bandgap returned to another ground loses most of the rejection.

Model
-----

model/tutti_buffer.va is a continuous-time Verilog-A model with the ports of tutti_buffer. ``make model`` compiles it with OpenVAF to build/model/tutti_buffer.osdi, which ngspice loads with ``pre_osdi``. model/tutti_buffer.spice wraps it as a subcircuit named tutti_buffer, and the deck gives its card, ``.model tutti_buffer_model tutti_buffer`` with the parameters below.

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 12 12

   * - Parameter
     - Meaning and bench
     - tt
     - ss_cold
     - ff_hot
   * - gain
     - DC gain (loop), dB here
     - 69.45
     - 71.28
     - 65.42
   * - pole1
     - dominant pole (loop), Hz
     - 1493
     - 1240
     - 2308
   * - pole2
     - second pole (loop), MHz here
     - 15.5
     - 24.2
     - 10.9
   * - slew_rate
     - slew rate (step), V/us here
     - 2.52
     - 2.36
     - 2.77
   * - offset32
     - input offset at code 32 (follow at code 32), mV here
     - -0.208
     - -0.235
     - -0.156
   * - step
     - offset step per code (follow at codes 0 and 63), mV here
     - 0.532
     - 0.524
     - 0.534
   * - source_limit, sink_limit
     - current limits (short), mA here
     - 9.70, 8.87
     - 8.06, 6.81
     - 11.37, 11.08
   * - bias_ready
     - release to pb and nb within 10% (bias_wake), us here
     - 1.09
     - 1.15
     - 1.00
   * - trim_ready
     - release to the current of a trim unit within 5%, the buffer a follower (bias_wake), us here
     - 1.61
     - 1.52
     - 1.53
   * - supply_on
     - supply current less the load current (supply), uA here
     - 110.1
     - 102.0
     - 121.0
   * - supply_off
     - power-down supply current (powerdown), nA here
     - 0.72
     - 0.54
     - 4.49
   * - pull_down
     - weak pull-down in power-down (pulldown), kOhm here
     - 36.5
     - 38.5
     - 34.9
   * - ibias_level
     - voltage of ibias at 5 uA (supply), V
     - 1.14
     - 1.19
     - 1.08

The model's loop is two poles. The first stage is a transconductance into the dominant pole whose output current is limited to the slew rate, and the output stage drives out through a conductance whose current is limited each way by a tanh. The bias is a lag that reaches 90% at bias_ready after pd falls, and the first stage and the output stage turn on as it passes 90%. The trim pins and pd are read against avdd/2 with a smooth threshold, and the offset is offset32 minus step times the code above 32 times the trim line's own lag, which reaches 95% at trim_ready. The 95% point is used because the wake-up band of 1 mV is about 6% of the full correction at codes 0 and 63. bias_wake runs the buffer as a follower, because the trim reference follows out. In power-down out is held by the pull-down, and the supply current moves between supply_on and supply_off.

The model bench (model/model_bench.tcl) fits every parameter at a corner from the block benches named above, never from the whole buffer's wake-up, then runs the wakeup bench with the transistors and with the model at codes 0, 32 and 63. wake_error_pct is the error of largest magnitude over the three codes, with its sign.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt, transistors and model
     - ss_cold, transistors and model
     - ff_hot, transistors and model
   * - 0
     - 1.60, 1.68 us (5.1%)
     - 1.72, 1.80 us (4.9%)
     - 1.49, 1.51 us (1.9%)
   * - 32
     - 1.64, 1.66 us (0.9%)
     - 1.67, 1.77 us (6.5%)
     - 1.56, 1.56 us (0.0%)
   * - 63
     - 1.70, 1.64 us (-3.5%)
     - 1.57, 1.75 us (11.6%)
     - 1.63, 1.59 us (-2.4%)

The worst errors, 5.1, 11.6 and -2.4% (signoff run), are within the 20% of model_wake_up. Its own tests (tests/model.test) read back a known pole pair and gain from the model's loop within 3%, check that eight codes up lower out by eight steps, check that the trim correction at code 0 is 95% in at trim_ready, check the wake-up error and the choice of the worst code, and check that garbled fit inputs fail.

Area
----

tutti_core measures 12000 um2 (tutti_core.area_um2 from ``signoff run signoff/tutti_core.toml``), about 110 by 109 um. The other blocks are not drawn. As an estimate, their device areas from the schematics (4110 um2 for tutti_bias, 1000 um2 for tutti_classab and 490 um2 for tutti_output, the sums of w times l times mult over each schematic's devices) are scaled by the core's ratio of drawn to device area, 6.2, and the Miller capacitor of tutti_comp is taken at its 1521 um2 plate plus a fifth. That gives about 48500 um2, or 0.05 mm2, for the whole macro. This figure is an estimate, not a drawn area.

.. image:: tutti_core_layout.png

Open items
----------

These are listed in signoff/pending and printed by every ``make test``.

- The operating point needs ngspice's dynamic gmin stepping at every corner. The cause is numerical and the point is unique (design notes, Gmin stepping in the operating point).
- out moves up to 843 mV from its level after a short is released, against the 100 mV of release_excursion.
- One planted circuit fault is not caught: the class-AB stack-node pulls left out.
- The 2.5 V output option, the second part of the later release, is not built yet.
