tutti-buffer datasheet
======================

tutti-buffer is a power-gated class-AB reference buffer hard macro for a PMIC on SKY130, built on the 5 V g5v0d10v5 devices. It is a unity-gain follower that carries the 1.2 V bandgap reference to the converter comparators and to a 10 kOhm, 20 pF test pin. A 6-bit current trim brings its offset within 0.5 mV. The output current is limited each way, and a power-down input turns every branch off and holds the output low.

The first stage is a PMOS pair in its own well with an NMOS mirror load and 64 steered trim units. A floating class-AB control drives a push-pull output stage, and a Miller capacitor with a nulling resistor compensates the loop. Every bias current is copied from the 5 uA that the PMIC's bias generator sinks through ibias.

The buffer holds no logic of its own. pd and the trim code come from the PMIC's registers, so there is no logic bench, logic flow or logic fault.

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
     - 1.2 V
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
     - 
   * - ibias
     - 
     - 5 uA
     - 

Electrical characteristics
--------------------------

Every figure in this section is from ``signoff run signoff/tutti_buffer.toml`` as ``make test`` runs it in ``.ci/run`` on a clean clone. tutti_core is drawn and extracted and the other four blocks are simulated from their schematics with junction areas and estimated wire loads between blocks (marked E). The model's agreement is marked M. Min and max are over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 105 C, resistors and capacitors low), and typ is tt. A row given at one corner only shows its figure under that corner's column. The mismatch rows are 30 fixed-seed samples at tt and 27 C.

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
     - -0.51
     - -0.40
     - -0.35
     - mV
     - E
   * - Offset before trim, 30 samples
     - ±15.75
     - -4.88
     - 
     - 2.63
     - mV
     - E
   * - Offset after trim, 30 samples
     - ±0.5
     - -0.18
     - 
     - 0.21
     - mV
     - E
   * - Open-loop DC gain
     - 60 min
     - 68.2
     - 73.2
     - 75.7
     - dB
     - E
   * - Unity-gain phase margin
     - 55 min
     - 67.3
     - 72.9
     - 78.3
     - deg
     - E
   * - Unity-gain bandwidth (stretch)
     - 3 min
     - 4.03
     - 4.28
     - 4.48
     - MHz
     - E
   * - Supply rejection at 100 kHz (stretch)
     - 30 min
     - 56.0
     - 57.7
     - 59.0
     - dB
     - E
   * - Short-circuit current, sourcing
     - 4 to 16
     - 7.89
     - 9.40
     - 9.40
     - mA
     - E
   * - Short-circuit current, sinking
     - 4 to 16
     - 6.43
     - 7.66
     - 8.28
     - mA
     - E
   * - Wake-up from pd to within 1 mV
     - 20 max
     - 1.38
     - 1.49
     - 1.52
     - us
     - E
   * - Supply current with the 120 uA load, tt
     - 440 max
     - 
     - 195.9
     - 
     - uA
     - E
   * - Power-down supply current, ff_hot
     - 1 max
     - 
     - 
     - 0.0039
     - uA
     - E
   * - Model wake-up against transistors
     - ±20
     - 7.2
     - 7.2
     - 12.5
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
     - -3.1
     - 2.9
     - 9.6
     - nA
     - E
   * - The same at ss_cold with avdd at 2.9 V
     - ±20
     - 
     - 
     - 9.7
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
     - 1.64
     - 2.54
     - 3.62
     - uA
     - E
   * - Trim reach, code 0 minus code 32
     - 15.25 min
     - 16.41
     - 
     - 17.41
     - mV
     - E
   * - Trim reach, code 32 minus code 63
     - 15.25 min
     - 15.96
     - 
     - 16.94
     - mV
     - E
   * - Step at the MSB, code 31 minus code 32
     - ±1.0
     - 0.24
     - 
     - 0.83
     - mV
     - E
   * - Wake-up overshoot above the final value
     - 50 max
     - 0.03
     - 0.03
     - 0.06
     - mV
     - E
   * - Highest out, avdd ramped in 10 us with pd low
     - 1.25 max
     - 1.2005
     - 1.2005
     - 1.2026
     - V
     - E
   * - Highest out, avdd ramped in 100 us with pd low
     - 1.25 max
     - 1.1996
     - 1.2011
     - 1.2019
     - V
     - E
   * - Largest excursion after a short is released
     - 100 max
     - 746
     - 962
     - 962
     - mV
     - E, missed
   * - Release of a short to within 1 mV
     - 1 max
     - 0.33
     - 0.39
     - 0.40
     - us
     - E
   * - Unity-gain bandwidth at ss_cold and 105 C (stretch)
     - 3 min
     - 
     - 
     - 3.28
     - MHz
     - E
   * - Fallback messages in the operating point's log
     - 0
     - 1
     - 1
     - 1
     - 
     - E, missed

``signoff run signoff/tutti_core.toml`` holds the open-loop DC gain at 60 dB or more with only the core extracted and gives 68.2, 73.2 and 75.7 dB. The crossings of supply, temperature and process outside the three corners are tabled in the crossings page, where no row is missed.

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
     - 115 nV/rtHz
     - 109 nV/rtHz
     - 125 nV/rtHz
   * - Density at 100 kHz
     - 38.5 nV/rtHz
     - 33.1 nV/rtHz
     - 45.3 nV/rtHz
   * - Total, 10 Hz to 1 MHz
     - 38.4 uV rms
     - 33.0 uV rms
     - 45.3 uV rms

Curves
------

``make plots`` runs the loop, psrr, wakeup, noise, trim_sweep, load_line and model benches afresh at each corner and draws these curves with the core extracted.

.. image:: loop_gain.png

.. image:: wake_up.png

.. image:: supply_rejection.png

.. image:: noise.png

.. image:: trim.png

.. image:: output_current.png

Trim
----

A set bit steers its units from the diode side of the mirror load to the output side, which lowers out, so the offset falls as the code rises. Bit k has 2^k units and a fixed unit stands opposite the MSB, so code 32 applies no correction. The step is 0.515 to 0.545 mV over the 30 samples at tt and 27 C (the trim bench's step_mv, in the same run), and the reach is at least 16.41 mV below code 32 and 15.96 mV above it. At ss_cold the step is 0.45 mV and at ff_hot 0.63 mV (the model bench's step_mv, below), so the code is found at the test temperature and kept.

The trim routine (trim/trim.tcl) finds the code from a few measurements of out minus vref. It measures codes 32, 0, 63 and 31, predicts the best code of each half from that half's own ends because the step at the MSB can differ, measures the predictions, and then walks to the neighbours of the best code until none is better. Codes are ranked by the magnitude of the offset, then by their distance from code 32. It measures code 32 again at the end and fails if that moved by more than 1 uV. Over the 30 samples it picks codes 22 to 37.

Power-down and wake-up
----------------------

With pd high every branch is off, ibias is held at avss, the trim units are off and out is held low by a weak NMOS of about 100 kOhm (97 kOhm at tt, the pulldown bench). The supply current, averaged from 50 to 100 us after entry, is 3.9 nA at ff_hot in the signoff run, and 0.6 nA at tt and 0.5 nA at ss_cold in the model bench's runs of the powerdown bench.

When pd falls, pb settles first and nb, which is copied back from pb, follows, so no NMOS sink can run ahead of the PMOS sources. out rises briefly to between 0.75 and 1.06 V about 0.7 us after the release, while nb comes up, falls back, and then slews to its level at about 2.5 V/us. At code 32 it is within 1 mV of its final value 1.38 to 1.52 us after the release, with no overshoot above it beyond 0.06 mV. A MOS capacitor on the trim line slows the units' turn-on so that their common current does not pull out down by more than 1 mV once it has settled. The trim correction arrives only as the trim line settles, about 7 us after the release, so at codes 0 and 63 out is within 1 mV after 7.28 and 7.25 us at tt, 7.49 and 7.46 us at ss_cold and 7.11 and 7.07 us at ff_hot (the model bench's transistor_wake_code0_us and transistor_wake_code63_us). At code 63 out first settles near the code-32 level and then falls 16.5 mV to its final value. While avdd ramps from 0 with pd low, out stays below 1.203 V.

Short circuit and release
-------------------------

A sense resistor in each output device's source turns on a clamp that pulls the gate back, which limits the current to 7.9 to 9.4 mA sourcing and 6.4 to 8.3 mA sinking. After a short is released, out moves 746 to 962 mV from its level at the three corners and is back within 1 mV in 0.33 to 0.40 us (release_excursion and release_settle in the signoff run). The design review aims at 100 mV, so release_excursion is missed and listed in signoff/pending.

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
     - 73.19
     - 75.71
     - 68.20
   * - pole1
     - dominant pole (loop), Hz
     - 981
     - 750
     - 1699
   * - pole2
     - second pole (loop), MHz here
     - 13.9
     - 21.7
     - 9.64
   * - slew_rate
     - slew rate (step), V/us here
     - 2.54
     - 2.35
     - 2.80
   * - offset32
     - input offset at code 32 (follow at code 32), mV here
     - -0.140
     - -0.154
     - -0.044
   * - step
     - offset step per code (follow at codes 0 and 63), mV here
     - 0.531
     - 0.451
     - 0.628
   * - source_limit, sink_limit
     - current limits (short), mA here
     - 9.40, 7.66
     - 7.89, 6.43
     - 8.47, 8.28
   * - bias_ready
     - release to pb and nb within 10% (bias_wake), us here
     - 1.04
     - 1.09
     - 0.96
   * - trim_ready
     - release to the current of a trim unit within 5% (bias_wake), us here
     - 7.34
     - 7.65
     - 7.04
   * - supply_on
     - supply current less the load current (supply), uA here
     - 76.0
     - 69.6
     - 83.6
   * - supply_off
     - power-down supply current (powerdown), nA here
     - 0.58
     - 0.49
     - 3.93
   * - pull_down
     - weak pull-down in power-down (pulldown), kOhm here
     - 97.4
     - 96.7
     - 103.5
   * - ibias_level
     - voltage of ibias at 5 uA (supply), V
     - 1.14
     - 1.19
     - 1.08

The model's loop is two poles. The first stage is a transconductance into the dominant pole whose output current is limited to the slew rate, and the output stage drives out through a conductance whose current is limited each way by a tanh. The bias is a lag that reaches 90% at bias_ready after pd falls, and the first stage and the output stage turn on as it passes 90%. The trim pins and pd are read against avdd/2 with a smooth threshold, and the offset is offset32 minus step times the code above 32 times the trim line's own lag, which reaches 95% at trim_ready. The 95% point is used because the wake-up band of 1 mV is about 6% of the full correction at codes 0 and 63. In power-down out is held by the pull-down, and the supply current moves between supply_on and supply_off.

The model bench (model/model_bench.tcl) fits every parameter at a corner from the block benches named above, never from the whole buffer's wake-up, then runs the wakeup bench with the transistors and with the model at codes 0, 32 and 63. wake_error_pct is the error of largest magnitude over the three codes, with its sign.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt, transistors and model
     - ss_cold, transistors and model
     - ff_hot, transistors and model
   * - 0
     - 7.28, 6.98 us (-4.1%)
     - 7.49, 6.85 us (-8.5%)
     - 7.11, 7.09 us (-0.3%)
   * - 32
     - 1.49, 1.60 us (7.2%)
     - 1.52, 1.71 us (12.5%)
     - 1.38, 1.53 us (10.8%)
   * - 63
     - 7.25, 6.90 us (-4.8%)
     - 7.46, 6.77 us (-9.2%)
     - 7.07, 7.01 us (-0.9%)

The worst errors, 7.2, 12.5 and 10.8%, are within the 20% of model_wake_up. Its own tests (tests/model.test) read back a known pole pair and gain from the model's loop within 3%, check that eight codes up lower out by eight steps, check that the trim correction at code 0 is 95% in at trim_ready, check the wake-up error and the choice of the worst code, and check that garbled fit inputs fail.

Area
----

tutti_core measures 12000 um2 (tutti_core.area_um2 from ``signoff run signoff/tutti_core.toml``), about 110 by 109 um. The other blocks are not drawn. As an estimate, their device areas from the schematics (3430 um2 for tutti_bias, 990 um2 for tutti_classab and 780 um2 for tutti_output) are scaled by the core's ratio of drawn to device area, 6.2, and the Miller capacitor of tutti_comp is taken at its 1521 um2 plate plus a fifth. That gives about 46000 um2, or 0.05 mm2, for the whole macro. This figure is an estimate, not a drawn area.

.. image:: tutti_core_layout.png

Open items
----------

These are listed in signoff/pending and printed by every ``make test``.

- The operating point needs ngspice's dynamic gmin stepping at every corner. The cause is numerical and the point is unique (design notes, Gmin stepping in the operating point).
- out moves up to 962 mV from its level after a short is released, against the 100 mV of release_excursion.
- Two planted circuit faults are not caught: the class-AB stack-node pulls left out, and the output PMOS clamp's gate taken from avdd.
- The trimmed temperature-drift row and the 2.5 V output option belong to a later release.
