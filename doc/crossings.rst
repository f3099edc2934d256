Crossings
=========

The three sign-off corners pair slow devices with the low supply and -40 C, and fast devices with the high supply and 105 C, and move the resistors and capacitors with the devices (ss_cold has both high, ff_hot both low). The specification holds over 3.0 to 3.6 V and -40 to 105 C for any process, so the other combinations that these ranges allow are run as crossings. Each crossing runs the shortest bench of every block once, with tutti_core drawn and extracted and the other blocks on the schematic, and prints every figure of the bench against the rows of signoff/tutti_buffer.toml that judge it.

The crossings are run by ``make crossings`` and never by CI, which runs ``make test`` alone. Their configuration, crossings/tutti_buffer.toml, is kept outside signoff/ for the same reason. It includes signoff/tutti_buffer.toml whole, so the benches, limits and rows are those of sign-off, and adds two corners of its own for the passives.

Crossings run
-------------

Every crossing is one ``signoff sim`` run of a bench with ``--corner`` and both ``--at temp`` and ``--at vdd`` given. ``--at`` moves the temperature and supply of a corner and keeps its process, resistors and capacitors, so ss at 105 C has the high passives of ss_cold and ff at -40 C the low passives of ff_hot. Giving both keys also replaces a row's own temperature or supply, so each crossing is one run of each bench, except wakeup, which keeps its rows' trim codes and runs at codes 0, 32 and 63.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 12 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_105c_3v0, ss_105c_3v6
     - ss
     - 3.0 V, 3.6 V
     - 105 C
     - high
   * - ff_m40c_3v0, ff_m40c_3v6
     - ff
     - 3.0 V, 3.6 V
     - -40 C
     - low
   * - ff_105c_3v0
     - ff
     - 3.0 V
     - 105 C
     - low
   * - tt_m40c_3v0
     - tt
     - 3.0 V
     - -40 C
     - typical
   * - tt_105c_3v6
     - tt
     - 3.6 V
     - 105 C
     - typical
   * - ss_rc_low_m40c_3v0
     - ss
     - 3.0 V
     - -40 C
     - low (corner ss_cold_rc_low)
   * - ff_rc_high_105c_3v6
     - ff
     - 3.6 V
     - 105 C
     - high (corner ff_hot_rc_high)

The sky130 corners of signoff/tutti_buffer.toml move resistors and capacitors together, so the two crossings of passives against transistors need corners of their own. ss_cold_rc_low is ss_cold with both passives low, and ff_hot_rc_high is ff_hot with both high. Each keeps the supply and temperature of the corner it is derived from.

Benches
-------

Every bench is a whole-buffer bench, so each block is exercised by the shortest bench that holds its rows. Each time below is one ``signoff sim signoff/tutti_buffer.toml BENCH --corner tt`` run, including the run of a row's own ``at`` where the bench has one.

.. list-table::
   :header-rows: 1
   :widths: 16 12 40 10

   * - Block
     - Bench
     - Rows
     - Time
   * - tutti_bias
     - wakeup
     - wake_up, wake_overshoot, wake_up_trimmed
     - 10.0 s (three codes)
   * - tutti_core
     - loop
     - dc_gain, phase_margin, unity_gain_bandwidth, unity_gain_bandwidth_hot
     - 1.2 s
   * - tutti_classab
     - follow, classab
     - follow, follow_tt, class_ab_balance, class_ab_balance_low_supply (follow), stack_headroom, floating_pmos_current (classab)
     - 1.0 s, 1.2 s
   * - tutti_output
     - short
     - short_source, short_sink
     - 1.1 s
   * - tutti_comp
     - loop
     - as tutti_core
     - 1.2 s

The bias generator is also exercised by powerdown (4.3 s), whose one row is given at ff_hot only, so wakeup stands for it. The class-AB control has its rows in two operating-point benches of about a second each, and both are run. psrr, supply, ramp, release, powerdown and the trim search are not run at the crossings. The 30-sample trim search would take most of the run time and its rows are given at 27 C.

Use
---

``make crossings`` empties build/crossings/ and runs every bench at every crossing, one run at a time, in about 180 s with the core extracted. It prints each command and all that ``signoff sim`` prints, then the number of crossings and benches, every missed row with its command and every failed run. Each run leaves its log in build/crossings/CROSSING/BENCH.log and its deck and ngspice log under build/crossings/CROSSING/BENCH/.

A run that ends without a figure, prints a figure that is not a number, crashes, or exits with an error while no row is missed counts as failed, and ``make crossings`` then exits non-zero. ``signoff sim`` exits with status 1 for a missed row as well, so the script tells the two apart by the row lines it prints. A missed row is printed as ``row NAME, missed`` in the run's output and again in the summary, and the table marks the figure, but it is not a failed run. ``make crossings`` exits 0 when rows are missed and every run printed its figures.

The target also writes the tables of the next section to build/crossings/table.rst. doc/crossings_table.rst is a copy of that file and is generated. It is refreshed after a change to a cell by copying the file again once ``make crossings`` has run.

Results
-------

Every figure below is from ``make crossings``, with tutti_core extracted and the other four blocks on the schematic. No row is missed at any crossing and every run printed its figures. The nearest figures to their limits are these:

* class_ab_balance, top minus bottom is 19.83 nA at ss_rc_low_m40c_3v0 against 20 nA. At the same crossing with the supply at 2.9 V (``signoff sim crossings/tutti_buffer.toml follow --corner ss_cold_rc_low --at temp=-40 --at vdd=2.9``) it is 19.98 nA. At ss_cold itself it is 9.73 nA (``signoff sim crossings/tutti_buffer.toml follow --corner ss_cold --at temp=-40 --at vdd=3.0``), so the low resistors move it by about 10 nA at the slow corner.
* unity_gain_bandwidth (stretch), the bandwidth is 3.26 MHz at ff_rc_high_105c_3v6 and 3.27 MHz at ss_105c_3v0 and ss_105c_3v6 against 3 MHz. High capacitors at 105 C set it, whatever the process.
* phase_margin, the least is 70.7 deg at ff_105c_3v0 against 55 deg.
* wake_overshoot, out rises 13.1 mV above its final value at code 63 at ff_m40c_3v6 and 13.0 mV at ss_rc_low_m40c_3v0 against 50 mV. The other codes and crossings stay within 0.9 mV.
* short_sink, the least is 7.59 mA at tt_m40c_3v0 against 4 mA, and short_source 8.71 mA at ff_rc_high_105c_3v6.

The rows follow_tt, class_ab_balance_low_supply and unity_gain_bandwidth_hot name one corner in signoff/tutti_buffer.toml. ``signoff sim`` judges every row of a bench at whatever corner it runs, so they are shown at every crossing, and none is missed.

The design review's test of the turnaround's headroom at a low supply (R11) is the run ``signoff sim signoff/tutti_buffer.toml follow --corner ss_cold --at vdd=2.9``. It prints top_minus_bottom_na = 9.90 nA, within 20 nA, and error_mv = -0.572 mV, with tutti_core extracted.

Figures
-------

.. include:: crossings_table.rst
