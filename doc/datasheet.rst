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

Every figure in this section is from ``signoff run signoff/tutti_buffer.toml`` as ``make test`` runs it in ``.ci/run`` on a clean clone of commit bb778be. Every block is drawn and simulated from its own extracted layout, with the wires between blocks loaded from the whole macro's extraction (marked E). The model's agreement is marked M. Min and max are over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 105 C, resistors and capacitors low), and typ is tt. A row given at one corner only shows its figure under that corner's column. The mismatch rows are 30 fixed-seed samples at tt and 27 C. Rows run at trim codes 0, 32 and 63 give their min and max over the codes and corners and their typ at tt and code 32, except the wake-up row of the design review, whose typ is the worst code at tt. The step coefficient is the step at 105 C against -40 C from trim_sweep.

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
     - -0.75
     - -0.57
     - -0.52
     - mV
     - E
   * - Offset before trim, 30 samples
     - ±15.75
     - -7.77
     -
     - 1.96
     - mV
     - E
   * - Offset after trim, 30 samples
     - ±0.5
     - -0.27
     -
     - 0.28
     - mV
     - E
   * - Offset drift after trim, -40 to 105 C, 30 samples
     - 5 max
     - 0.11
     -
     - 3.62
     - uV/C
     - E
   * - Open-loop DC gain
     - 60 min
     - 65.1
     - 68.8
     - 70.0
     - dB
     - E
   * - Unity-gain phase margin
     - 55 min
     - 74.6
     - 80.8
     - 87.5
     - deg
     - E
   * - Unity-gain bandwidth (stretch)
     - 3 min
     - 3.88
     - 4.16
     - 4.44
     - MHz
     - E
   * - Supply rejection at 100 kHz, codes 0, 32, 63 (stretch)
     - 30 min
     - 52.8
     - 57.5
     - 60.3
     - dB
     - E
   * - Short-circuit current, sourcing
     - 4 to 16
     - 7.95
     - 9.70
     - 11.49
     - mA
     - E
   * - Short-circuit current, sinking
     - 4 to 16
     - 6.69
     - 8.89
     - 11.24
     - mA
     - E
   * - Wake-up from pd to within 1 mV, code 0
     - 20 max
     - 1.82
     - 1.99
     - 2.01
     - us
     - E
   * - The same, code 32
     - 20 max
     - 1.75
     - 1.81
     - 1.82
     - us
     - E
   * - The same, code 63
     - 20 max
     - 1.86
     - 2.00
     - 2.00
     - us
     - E
   * - Supply current with the 120 uA load, tt
     - 440 max
     -
     - 236.6
     -
     - uA
     - E
   * - Power-down supply current, ff_hot
     - 1 max
     -
     -
     - 0.0053
     - uA
     - E
   * - 2.5 V output, out minus 2.5 V at code 32
     - ±5
     - -2.29
     - -1.70
     - -1.54
     - mV
     - E
   * - Model wake-up against transistors, worst of both modes and codes 0, 32, 63
     - ±20
     - -11.1
     - -11.1
     - 9.2
     - %
     - M

The design review adds rows of its own, held in the same run. The 2.5 V mode has a table of its own (2.5 V output).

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
     - -2.7
     - 1.5
     - 7.5
     - nA
     - E
   * - The same at ss_cold with avdd at 2.9 V
     - ±20
     -
     -
     - 7.6
     - nA
     - E
   * - Stack sink cascode Vds - Vdsat
     - 0.1 min
     - 0.40
     - 0.98
     - 1.60
     - V
     - E
   * - Floating PMOS current with the load
     - 1 min
     - 2.39
     - 3.14
     - 3.93
     - uA
     - E
   * - Trim reach, code 0 minus code 32
     - 15.25 min
     - 16.70
     -
     - 17.78
     - mV
     - E
   * - Trim reach, code 32 minus code 63
     - 15.25 min
     - 15.93
     -
     - 16.74
     - mV
     - E
   * - Step at the MSB, code 31 minus code 32
     - ±1.0
     - 0.21
     -
     - 0.79
     - mV
     - E
   * - Trim step coefficient, -40 to 105 C, both modes
     - ±300
     - -74
     - -47
     - -4
     - ppm/K
     - E
   * - Wake-up from pd to within 1 mV, codes 0, 32, 63
     - 2.5 max
     - 1.75
     - 2.00
     - 2.01
     - us
     - E
   * - Wake-up overshoot above the final value, codes 0, 32, 63
     - 50 max
     - 0.00
     - 0.01
     - 12.66
     - mV
     - E
   * - Ground rejection at 100 kHz, vref on avss, codes 0, 32, 63
     - 30 min
     - 55.9
     - 60.5
     - 61.7
     - dB
     - E
   * - Highest out, avdd ramped in 10 us with pd low
     - 1.25 max
     - 1.2002
     - 1.2002
     - 1.2012
     - V
     - E
   * - Highest out, avdd ramped in 100 us with pd low
     - 1.25 max
     - 1.1993
     - 1.1995
     - 1.2000
     - V
     - E
   * - Largest excursion after a short is released
     - 100 max
     - 627
     - 751
     - 813
     - mV
     - E, missed
   * - Release of a short to within 1 mV
     - 1 max
     - 0.51
     - 0.56
     - 0.60
     - us
     - E
   * - Unity-gain bandwidth at ss_cold and 105 C (stretch)
     - 3 min
     -
     -
     - 3.21
     - MHz
     - E
   * - Fallback messages in the operating point's log
     - 0
     - 1
     - 1
     - 1
     -
     - E, missed
   * - Phase margin with 100 pF, 1.2 V mode
     - 45 min
     - 49.5
     - 57.2
     - 66.4
     - deg
     - E
   * - Phase margin with 100 pF, 2.5 V mode
     - 45 min
     - 78.6
     - 83.8
     - 88.8
     - deg
     - E

Each drawn block's own configuration holds one row with that block alone extracted (Area), and ``signoff run signoff/tutti_macro.toml`` holds the unity-gain phase margin with the whole macro extracted as one block. The crossings of supply, temperature and process outside the three corners are tabled in the crossings page, where no row is missed.

Noise
-----

Output noise is from ``.noise`` with the sparse solver, since KLU breaks the analysis, by ``signoff sim signoff/tutti_buffer.toml noise --corner CORNER`` as ``make plots`` runs it, and with ``--at sel_2v5=1`` for the 2.5 V mode, with every block extracted, on commit 03f1bfa (the cells and layout of bb778be). The poly resistors make noise in this analysis (a lone 54 um res_high_po gives 30 nV/rtHz).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Density at 1 kHz
     - 116 nV/rtHz
     - 111 nV/rtHz
     - 125 nV/rtHz
   * - Density at 100 kHz
     - 38.5 nV/rtHz
     - 33.3 nV/rtHz
     - 45.1 nV/rtHz
   * - Total, 10 Hz to 1 MHz
     - 38.2 uV rms
     - 32.9 uV rms
     - 44.9 uV rms
   * - Density at 1 kHz, sel_2v5 high
     - 251 nV/rtHz
     - 239 nV/rtHz
     - 269 nV/rtHz
   * - Total, 10 Hz to 1 MHz, sel_2v5 high
     - 99.9 uV rms
     - 87.8 uV rms
     - 114 uV rms

In the 2.5 V mode the amplifier's noise reaches out multiplied by 25/12 (242 nV/rtHz at 1 kHz at tt), and the divider's 62 kOhm at the tap adds about 67 nV/rtHz in quadrature.

Curves
------

``make plots`` runs the loop, psrr, wakeup, noise, trim_sweep, load_line, model and mode benches afresh at each corner, and the loop bench once more at ten loads from 10 pF to 2 nF in both modes, and draws these curves with every block extracted. The curves below are from ``make plots`` on commit 03f1bfa, whose cells, layout and plotted benches are those of bb778be. The wake-up is drawn at codes 0, 32 and 63 against the final level, with the model dashed, and the supply rejection at code 32. The phase margin against load is drawn for both modes, with the load at which each curve crosses 45 deg in its legend, and the mode change shows out as sel_2v5 is toggled up and down with the part running.

.. image:: loop_gain.png

.. image:: wake_up.png

.. image:: supply_rejection.png

.. image:: noise.png

.. image:: trim.png

.. image:: output_current.png

.. image:: phase_margin_load.png

.. image:: mode_change.png

Trim
----

A set bit steers its units from the diode side of the mirror load to the output side, which lowers out, so the offset falls as the code rises. Bit k has 2^k units and a fixed unit stands opposite the MSB, so code 32 applies no correction. The step is 0.518 to 0.545 mV over the 30 samples at tt and 27 C (the trim bench's step_mv, in the same run), and the reach is at least 16.70 mV below code 32 and 15.93 mV above it.

Each step is the unit current over the input pair's transconductance, which follows absolute temperature. The unit current therefore comes from a replica of the input pair, a PMOS pair at the pair's current density on one tail unit, which a divider of equal res_high_po units in tutti_fb unbalances by 70.6 mV taken from out (vref/17). The difference of its two halves is mirrored into the trim line pt, so the step is set by the divider's ratio and the reference, and the transconductance cancels. trim_sweep gives a step of 0.5318, 0.5308 and 0.5282 mV at -40, 27 and 105 C at tt (-47 ppm/K), 0.5239, 0.5245 and 0.5234 mV at ss_cold (-7 ppm/K) and 0.5387, 0.5365 and 0.5329 mV at ff_hot (-74 ppm/K), in the same run. The 2.5 V mode has a divider of its own with the same drive (2.5 V output). Both dividers load out, and in power-down they hold out low together with the feedback divider and the pull-down.

The code is found at the test temperature and kept. The trim bench solves every sample again at -40 and 105 C with that code, in the same ngspice run, so each sample keeps its mismatch draw. Over the 30 samples the offset with the code found at 27 C is -0.42 to 0.32 mV at -40 C and -0.27 to 0.37 mV at 105 C, and the drift (largest minus smallest of the three offsets, over 145 C) is 0.11 to 3.62 uV/C. Every one of the 30 samples, trimmed at 27 C, stays within 0.5 mV from -40 to 105 C.

A wider set of 200 samples was run once on the present cells, with every block extracted, at tt with its own seed, by ``signoff sim signoff/tutti_buffer.toml trim --corner tt --samples 200 --seed 7 -j 4`` on commit 03f1bfa (25 minutes beside other runs). The trim bench is the same on commit bb778be. It is a record, not a CI step.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure, 200 samples at tt
     - Least
     - Greatest
   * - Offset before trim
     - -3.96 mV
     - 3.85 mV
   * - Offset after trim
     - -0.263 mV
     - 0.345 mV
   * - Offset at -40 C with the code found at 27 C
     - -0.488 mV
     - 0.383 mV
   * - Offset at 105 C with the code found at 27 C
     - -0.369 mV
     - 0.400 mV
   * - Drift after trim
     - 0.03 uV/C
     - 3.81 uV/C
   * - Reach, code 0 minus code 32
     - 16.31 mV
     - 17.78 mV
   * - Reach, code 32 minus code 63
     - 15.52 mV
     - 16.93 mV
   * - Step at the MSB
     - 0.100 mV
     - 0.818 mV
   * - Code found
     - 24
     - 39

Every one of the 200 samples, trimmed at 27 C, stays within 0.5 mV of vref at -40 and 105 C, and every row of the trim bench holds on all of them.

The trim routine (trim/trim.tcl) finds the code from a few measurements of out minus vref. It measures codes 32, 0, 63 and 31, predicts the best code of each half from that half's own ends because the step at the MSB can differ, measures the predictions, and then walks to the neighbours of the best code until none is better. Codes are ranked by the magnitude of the offset, then by their distance from code 32. It measures code 32 again at the end and fails if that moved by more than 1 uV. Over the 30 samples it picks codes 24 to 37.

Power-down and wake-up
----------------------

With pd high every branch is off, ibias is held at avss, the trim units and the trim reference are off, and out is held low by a weak NMOS in parallel with the dividers of tutti_fb (31.9 kOhm at tt, 33.8 kOhm at ss_cold and 30.2 kOhm at ff_hot with sel_2v5 low, and 61.0, 62.8 and 60.7 kOhm with it high, the model bench's runs of the pulldown bench in the signoff run). The supply current, averaged from 50 to 100 us after entry, is 5.3 nA at ff_hot with sel_2v5 low and 4.7 nA with it high in the signoff run, and 0.8 nA at tt and 0.6 nA at ss_cold in the model bench's runs of the powerdown bench.

When pd falls, pb settles first and nb, which is copied back from pb, follows, so no NMOS sink can run ahead of the PMOS sources. out rises briefly to between 0.58 and 0.86 V about 0.77 to 0.93 us after the release, while nb comes up, falls back, and then slews to its level at 2.1 to 2.7 V/us (``make plots``' runs of the wakeup bench on commit 03f1bfa). The trim line pt starts at avdd. A kick pulls it down at wake-up: a small PMOS with its gate on pt senses it against a sink of about 77 nA and, while pt sits near avdd, turns on a switch that lets a 5 uA NMOS pull pt. The kick ends as pt reaches its level, so the trim correction settles with the rest of the bias.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Release to within 1 mV
     - tt
     - ss_cold
     - ff_hot
   * - Code 0
     - 1.99 us
     - 1.82 us
     - 2.01 us
   * - Code 32
     - 1.81 us
     - 1.82 us
     - 1.75 us
   * - Code 63
     - 2.00 us
     - 1.86 us
     - 2.00 us

The figures are wake_us from the signoff run, held by the specification's wake_up row (20 us) and by the project's row wake_up_trimmed (2.5 us). out overshoots its final value by at most 12.7 mV, at tt and code 63, and by up to 11.7 mV at code 63 and 6.5 mV at code 0 at the other corners. At the crossings it overshoots by up to 16.1 mV at code 63 (ff at -40 C and 3.6 V), against the 50 mV of wake_overshoot (crossings page). While avdd ramps from 0 in 10 us or more with pd low, out stays below 1.2012 V; a faster ramp lifts out above its level for about a microsecond. The 2.5 V mode wakes in 2.31 to 2.63 us (2.5 V output).

Short circuit and release
-------------------------

Each output device has a sense resistor in its source (about 33 Ohm for the PMOS and 27 Ohm for the NMOS) and a clamp whose gate sits on a diode of 25 clamp fingers, biased at 1 uA and stacked on the resistor's inner node. The clamp idles near 50 nA and, in a short, takes the whole 10 uA that pulls the output device's gate, so the clamp sets the limit: 7.95 to 11.49 mA sourcing and 6.69 to 11.24 mA sinking at the three corners, with 10.14 to 10.24 uA in the PMOS clamp and 10.15 to 10.26 uA in the NMOS clamp (iclamp_p_ua and iclamp_n_ua of the short bench in the signoff run, read from copies of the clamps driven with their terminal voltages). With sel_2v5 high the limits are 7.95 to 11.49 mA sourcing and 6.62 to 11.08 mA sinking, with 9.94 to 10.24 uA in the clamps. With the output stage's wire resistance extracted as well (signoff/tutti_output.toml) the source limit is 7.54 to 10.75 mA. At the crossings the limits are 8.81 to 11.44 mA sourcing and 7.54 to 11.18 mA sinking in either mode. With a clamp's gate tied off, the gate drive alone gives 17.2 to 26.7 mA sourcing and 15.6 to 20.3 mA sinking at the corners (design notes, Current limits set by the gate drive).

After a short is released in the 1.2 V mode, out moves 627 to 813 mV from its level at the three corners and is back within 1 mV in 0.51 to 0.60 us (release_excursion and release_settle in the signoff run). The 2.5 V mode recovers more slowly, since out slews the whole 2.5 V, and after a short to avdd out passes below its level on the way back. The design review aims at 100 mV, so release_excursion is missed and listed in signoff/pending.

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
     - 54.0 dB
     - 54.6 dB
     - 52.8 dB
   * - avss, vref on avss (psrr_avss_100k_db)
     - 57.4 dB
     - 58.6 dB
     - 55.9 dB
   * - avss, vref on a quiet ground (psrr_avss_quiet_100k_db)
     - 31.0 dB
     - 31.4 dB
     - 30.5 dB
   * - avdd, sel_2v5 high
     - 53.0 dB
     - 52.8 dB
     - 51.7 dB
   * - avss, vref on avss, sel_2v5 high
     - 55.2 dB
     - 53.0 dB
     - 57.3 dB

With vref on a quiet ground, out follows about 3% of the avss ripple, so a bandgap returned to another ground loses most of the rejection. With sel_2v5 high out moves by about 13/12 of the avss ripple (-0.9 to -0.5 dB), because the divider's foot is on avss and out = vref x 25/12 - avss x 13/12.

2.5 V output
------------

With sel_2v5 high, tutti_fb ties the amplifier's inverting input to the tap of a divider of 25 matched res_high_po units of 9.9 kOhm, 13 from out to the tap and 12 from the tap to avss, so out = vref x 25/12 = 2.5 V. The divider stays on out in both modes and draws 4.8 uA at 1.2 V and 10 uA at 2.5 V. The selector is two NMOS switches, one from inm to out and one from inm to the tap. They carry only the input gate's current, so neither enters the ratio, and an open switch has its gate on avss, half a volt or more below both its ends. A 0.5 pF MIM capacitor across the upper 13 units cancels the pole of the tap's 62 kOhm with the input gate, so the loop crosses over near 2 MHz with a feedback factor of 12/25. The trim reference of this mode is a divider of its own, a half unit over 35 units, whose unit near 1.2 V gives the replica 70.4 mV, 0.24% under the 1.2 V mode's drive, so the step and its temperature coefficient match the 1.2 V mode's and one step is about 1.1 mV at out. The divider that is not in use is opened at its foot. In power-down out is held low, so no divider carries current.

The table gives the 2.5 V mode's rows from the same signoff run (commit bb778be), min and max over tt, ss_cold and ff_hot and typ at tt and code 32. The trim rows are the 30 samples of the trim_2v5 bench at tt and 27 C, which searches the code in this mode on out minus vref x 25/12. The floating PMOS current and the loop figures other than the phase margin are printed by their benches in that run and judged by no row.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 8

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - Out minus 2.5 V, code 32 (output_2v5)
     - ±5
     - -2.29
     - -1.70
     - -1.54
     - mV
   * - Out minus 2.5 V before trim, 30 samples
     -
     - -16.37
     -
     - 3.51
     - mV
   * - Out minus 2.5 V after trim, 30 samples (trim_2v5)
     - ±1.25
     - -0.50
     -
     - 0.57
     - mV
   * - Trim step at out, 30 samples
     -
     - 1.08
     -
     - 1.14
     - mV
   * - Trim step coefficient, -40 to 105 C
     - ±300
     - -72
     - -44
     - -4
     - ppm/K
   * - Loop phase margin, 20 pF
     - 55 min
     - 84.8
     - 88.6
     - 92.6
     - deg
   * - Loop phase margin, 100 pF
     - 45 min
     - 78.6
     - 83.8
     - 88.8
     - deg
   * - Loop crossover, 20 pF
     -
     - 1.93
     - 2.04
     - 2.16
     - MHz
   * - Loop gain at DC
     -
     - 66.3
     - 68.8
     - 69.3
     - dB
   * - Short-circuit current, sourcing
     - 4 to 16
     - 7.95
     - 9.70
     - 11.49
     - mA
   * - Short-circuit current, sinking
     - 4 to 16
     - 6.62
     - 8.83
     - 11.08
     - mA
   * - Wake-up from pd to within 1 mV, codes 0, 32, 63
     - 20 max
     - 2.31
     - 2.43
     - 2.63
     - us
   * - Wake-up overshoot, codes 0, 32, 63
     - 50 max
     - 0.00
     - 0.00
     - 1.39
     - mV
   * - Supply rejection at 100 kHz, codes 0, 32, 63
     - 30 min
     - 51.7
     - 62.4
     - 62.4
     - dB
   * - Supply current with the 250 uA load, tt
     - 440 max
     -
     - 368.2
     -
     - uA
   * - Power-down supply current, ff_hot
     - 1 max
     -
     -
     - 0.0047
     - uA
   * - Output PMOS Vsd - Vdsat with the load, ss_cold
     - 0.1 min
     - 0.380
     -
     -
     - V
   * - Floating PMOS current with the load, ss_cold
     -
     - 0.38
     -
     -
     - uA
   * - Level change to within 1 mV, sel_2v5 toggled while running at code 32
     - 20 max
     - 0.83
     - 0.89
     - 0.98
     - us
   * - Overshoot beyond the new level at code 32
     - 50 max
     - 0.00
     - 0.00
     - 1.44
     - mV
   * - Model wake-up against transistors, codes 0, 32, 63
     - ±20
     - -8.3
     - 2.9
     - 4.6
     - %

The error at code 32 is the input offset at code 32 times 25/12 plus 2.5 V over the loop gain (0.91 mV at tt), and the trim takes out both. The output PMOS keeps 0.38 V over its saturation voltage at ss_cold and 3.0 V with the 250 uA load, and 0.33 V at the crossing of ss, 3.0 V and 105 C (crossings page). With that load the floating PMOS of the class-AB control carries only 0.38 uA at ss_cold, against 2.39 uA in the 1.2 V mode, because the output PMOS's gate sits lower. The floating NMOS still carries 9.9 uA and couples gp to gn, and the loop keeps 92.6 deg there.

The mode bench toggles sel_2v5 up at 5 us and down at 35 us with the part running. out slews the 1.3 V at 2.4 to 2.8 V/us (slew_rate_2v5 of the model bench), the first stage's current over the Miller capacitor, and reaches 1 mV of the new level in 0.83 to 0.98 us the slower way. Going down at ff_hot and code 32 it passes the new level by 1.44 mV. At code 63 the overshoot is larger.

Load capacitance
----------------

The comparators' inputs and the wiring can add tens of pF to the 20 pF of the test pin. The phase margin below is from ``make plots``, which runs ``signoff sim signoff/tutti_buffer.toml loop --corner CORNER --at sel_2v5=0,1 --at cl=10p,20p,50p,100p,150p,200p,300p,500p,1n,2n`` at each corner with 10 kOhm on out. The largest load that keeps 45 deg is interpolated on a log scale between the swept loads. The 1.2 V mode at ff_hot sets the limit of the macro, 126 pF (``make plots`` on commit 03f1bfa, with every block extracted), and the project's row phase_margin_100p holds 45 deg at 100 pF in both modes at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Corner and mode
     - 20 pF
     - 50 pF
     - 100 pF
     - Largest load with 45 deg
   * - tt, 1.2 V
     - 80.8 deg
     - 70.6 deg
     - 57.2 deg
     - 177 pF
   * - ss_cold, 1.2 V
     - 87.5 deg
     - 79.1 deg
     - 66.4 deg
     - 259 pF
   * - ff_hot, 1.2 V
     - 74.6 deg
     - 63.0 deg
     - 49.5 deg
     - 126 pF
   * - tt, 2.5 V
     - 88.6 deg
     - 86.8 deg
     - 83.8 deg
     - 1056 pF
   * - ss_cold, 2.5 V
     - 92.6 deg
     - 91.2 deg
     - 88.8 deg
     - 1508 pF
   * - ff_hot, 2.5 V
     - 84.8 deg
     - 82.5 deg
     - 78.6 deg
     - 759 pF

Model
-----

model/tutti_buffer.va is a continuous-time Verilog-A model with the ports of tutti_buffer. ``make model`` compiles it with OpenVAF to build/model/tutti_buffer.osdi, which ngspice loads with ``pre_osdi``. model/tutti_buffer.spice wraps it as a subcircuit named tutti_buffer, and the deck gives its card, ``.model tutti_buffer_model tutti_buffer`` with the parameters below. Each parameter with a _2v5 twin takes the twin's value with sel_2v5 high. The figures are the model bench's in the signoff run (commit bb778be).

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 12 12

   * - Parameter
     - Meaning and bench
     - tt
     - ss_cold
     - ff_hot
   * - gain, gain_2v5
     - amplifier DC gain (loop, the loop gain over the feedback factor), dB here
     - 68.75, 75.19
     - 70.00, 75.64
     - 65.15, 72.65
   * - pole1, pole1_2v5
     - dominant pole (loop), Hz
     - 1542, 739
     - 1405, 735
     - 2226, 944
   * - pole2, pole2_2v5
     - second pole (loop curve), MHz here
     - 24.3, 76.5
     - 86.8, 10.6
     - 14, 15.6
   * - zero, zero_2v5
     - zero (loop curve), MHz here
     - 367, 759
     - 1000, 8.6
     - 865, 53.5
   * - slew_rate, slew_rate_2v5
     - slew rate (step), V/us here
     - 2.35, 2.57
     - 2.10, 2.39
     - 2.60, 2.80
   * - offset32, offset32_2v5
     - input offset at code 32 (follow, follow_2v5 at code 32), mV here
     - -0.136, -0.379
     - -0.145, -0.324
     - -0.091, -0.518
   * - step, step_2v5
     - input offset step per code (follow, follow_2v5 at codes 0 and 63), mV here
     - 0.531, 0.530
     - 0.524, 0.523
     - 0.533, 0.533
   * - source_limit, sink_limit
     - current limits (short), mA here
     - 9.70, 8.89
     - 7.95, 6.69
     - 11.49, 11.24
   * - bias_ready
     - release to pb and nb within 10% (bias_wake), us here
     - 1.17
     - 1.24
     - 1.09
   * - trim_ready, trim_ready_2v5
     - release to the trim correction's 95% point (bias_wake), us here
     - 1.98, 1.95
     - 1.80, 1.92
     - 2.02, 1.95
   * - supply_on
     - supply current less the load current (supply), uA here
     - 116.6
     - 107.2
     - 128.4
   * - supply_off
     - power-down supply current (powerdown), nA here
     - 0.84
     - 0.62
     - 5.27
   * - pull_down, pull_down_2v5
     - pull-down of out in power-down (pulldown), kOhm here
     - 31.9, 61.0
     - 33.8, 62.8
     - 30.2, 60.7
   * - ibias_level
     - voltage of ibias at 5 uA (supply), V
     - 1.14
     - 1.19
     - 1.08

The first stage compares vref plus the offset with out times the feedback factor, 1 with sel_2v5 low and 12/25 with it high, so out settles at vref x 25/12 in the 2.5 V mode, the crossover falls with the loop gain and the trim step at out is the input step over the feedback factor. The first stage is a transconductance into the dominant pole whose output current is limited to the slew rate. A second pole and a zero follow, and the output stage drives out through a conductance whose current is limited each way by a tanh. The bias is a lag that reaches 90% at bias_ready after pd falls, and the first stage and the output stage turn on as it passes 90%. The trim pins, sel_2v5 and pd are read against avdd/2 with a smooth threshold, and the offset is offset32 minus step times the code above 32 times the trim line's own lag, which reaches 95% at trim_ready. The 95% point is used because the wake-up band of 1 mV is about 6% of the full correction at codes 0 and 63 in the 1.2 V mode. In the 2.5 V mode the band is about 3% of the correction at out, so trim_ready_2v5 is taken from the unit current's 2% point and moved to the lag's 95% point. bias_wake runs the buffer as a follower, because the trim reference follows out. In power-down out is held by the pull-down, and the supply current moves between supply_on and supply_off. Where the loop curve shows no second pole or zero below 1 GHz, the fit leaves it at the 1 GHz bound.

The model bench (model/model_bench.tcl) fits every parameter at a corner from the block benches named above, in each mode, never from the whole buffer's wake-up. It takes the DC gain and the crossover from the loop bench, sets pole1 so that the loop gain is 1 at the crossover, and fits the second pole and the zero to the loop curve from a quarter to twice the crossover, and it fails if the fitted phase margin is more than 2 deg from the bench's. It then runs the wakeup bench with the transistors and with the model at codes 0, 32 and 63 in both modes. wake_error_pct is the error of largest magnitude over the six, with its sign.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Mode and code
     - tt, transistors and model
     - ss_cold, transistors and model
     - ff_hot, transistors and model
   * - 1.2 V, 0
     - 1.99, 1.93 us (-3.2%)
     - 1.82, 1.99 us (9.2%)
     - 2.01, 1.95 us (-3.3%)
   * - 1.2 V, 32
     - 1.81, 1.81 us (-0.0%)
     - 1.82, 1.94 us (6.7%)
     - 1.75, 1.66 us (-5.2%)
   * - 1.2 V, 63
     - 2.00, 1.78 us (-11.1%)
     - 1.86, 1.92 us (3.3%)
     - 2.00, 1.93 us (-3.8%)
   * - 2.5 V, 0
     - 2.55, 2.61 us (2.3%)
     - 2.63, 2.73 us (3.9%)
     - 2.50, 2.51 us (0.4%)
   * - 2.5 V, 32
     - 2.43, 2.50 us (2.9%)
     - 2.54, 2.65 us (4.1%)
     - 2.31, 2.35 us (1.5%)
   * - 2.5 V, 63
     - 2.35, 2.44 us (3.9%)
     - 2.48, 2.59 us (4.6%)
     - 2.48, 2.28 us (-8.3%)

The worst errors, -11.1, 9.2 and -8.3% (signoff run), are within the 20% of model_wake_up, and the worst of the 2.5 V mode is -8.3%. Its own tests (tests/model.test) read back a known gain, poles and zero from the model's loop curve in each mode, check that eight codes up lower out by eight steps over the feedback factor, that the model settles at vref x 25/12 with sel_2v5 high, that the trim correction is 95% in at trim_ready, the slew and pull-down in each mode, the wake-up error and the choice of the worst code, and that garbled fit inputs, a phase margin that the curve does not bear out and a missing 2.5 V bench fail.

Area
----

Every block is drawn, and the macro measures 246 by 242 um, 59582 um2 (tutti_buffer.area_um2 from ``signoff run signoff/tutti_macro.toml`` in the same CI run), against an aim of 35000 um2. The blocks take 43357 um2 of it, and the routing channels and the row above the class-AB control the rest.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Block
     - Size
     - Area
   * - tutti_core
     - 114 by 105 um
     - 12000 um2
   * - tutti_bias
     - 98 by 117 um
     - 11526 um2
   * - tutti_fb
     - 136 by 83 um
     - 11233 um2
   * - tutti_classab
     - 50 by 70 um
     - 3459 um2
   * - tutti_output
     - 34 by 91 um
     - 3107 um2
   * - tutti_comp
     - 52 by 39 um
     - 2032 um2

Each area is CELL.area_um2 from the block's own configuration. The floorplan, the matching of each block and the wiring between them are given in the readme, under Layout.

The figures of this datasheet come from signoff/tutti_buffer.toml, which simulates every block from its own extraction and loads the nets between blocks with the wire capacitance of the whole macro's extraction (benches/wires.sp). signoff/tutti_macro.toml extracts the whole macro from the top's GDS as one block, with every wire between blocks and every coupling, and holds the unity-gain phase margin on it. The two agree within 0.11 deg, and the DC gain is the same to five digits, since the devices are the same. Each block's own configuration holds one row with that block alone extracted and the others on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 44 18 10 10 10

   * - Row (configuration)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Unity-gain phase margin, whole macro extracted (tutti_macro)
     - 55 deg min
     - 80.88
     - 87.65
     - 74.61
   * - Unity-gain phase margin, every block extracted (tutti_buffer)
     - 55 deg min
     - 80.82
     - 87.54
     - 74.58
   * - Unity-gain phase margin, tutti_comp alone extracted (tutti_comp)
     - 55 deg min
     - 83.02
     - 89.54
     - 76.94
   * - Open-loop DC gain, tutti_core alone extracted (tutti_core)
     - 60 dB min
     - 68.76
     - 70.27
     - 65.01
   * - Supply current, tutti_bias alone extracted (tutti_bias)
     - 440 uA max
     - 236.6
     - 227.9
     - 247.6
   * - Output minus reference, tutti_classab alone extracted (tutti_classab)
     - ±4 mV
     - -0.60
     - -0.57
     - -0.76
   * - Short-circuit current sourcing, tutti_output alone extracted with wire resistance (tutti_output)
     - 4 to 16 mA
     - 9.10
     - 7.54
     - 10.75
   * - 2.5 V output error, tutti_fb alone extracted (tutti_fb)
     - ±5 mV
     - -1.74
     - -1.55
     - -2.38

All are from the same CI run (commit bb778be). With the output stage's wire resistance extracted, the source current into a short is 0.4 to 0.7 mA under the figure without it (9.70, 7.95 and 11.49 mA in tutti_buffer at tt, ss_cold and ff_hot).

.. image:: tutti_buffer_layout.png

.. image:: tutti_core_layout.png

Open items
----------

These are listed in signoff/pending and printed by every ``make test``.

- The operating point needs ngspice's dynamic gmin stepping at every corner. The cause is numerical and the point is unique (design notes, Gmin stepping in the operating point).
- out moves up to 813 mV from its level after a short is released, against the 100 mV of release_excursion.
- One planted circuit fault is not caught: the class-AB stack-node pulls left out.

Every other row of the specification, the later release's drift row and 2.5 V option included, is built and met at every corner.
