Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner, with real loads. Each finding below was fixed in the plan or in the first cut of the circuit. The last column gives what the named test or run shows on the schematic today.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - follow at code 32 at tt and ff_hot, where the difference between the class-AB top source and bottom sink lands at the input (0.8 mV for each 1% of 10 uA)
     - serious
     - Every copy is a self-cascoded pair whose lower device sits just in saturation, the turnaround has a diode shift and the PMOS reference a drain resistor, so that each copy sits near its reference's drain voltage. Lower devices are 64 to 72 um2.
     - follow at tt and ff_hot prints error_mv and top_minus_bottom_na (within 20 nA). follow at tt with ``--at vdd=3.0,3.3,3.6``. The sigma of offset_before_mv over the trim samples against the pair and load estimate.
     - top minus bottom is -1.5 nA at tt, 4.7 nA at ff_hot and -22 nA at ss_cold. error_mv moves from -0.32 mV at 3.0 V to -0.44 mV at 3.6 V. Offset sigma is 1.27 mV against 1.28 mV for the pair and load alone (12 mV um over 320 um2 for the pair, 8.2 mV um over 160 um2 for the load, weighted by its gm of 83 uA/V against 89 uA/V).
   * - R2
     - trim at tt and 27 C, at code 32 and on a sample near 15 mV
     - moderate
     - One fixed unit opposite the MSB, so the correction is (code - 32) steps. The unit reference is 42 units at 1 uA, for a step near 0.52 mV.
     - The trim bench prints the offsets at codes 0, 31, 32 and 63 on every sample and measures code 32 again at the end. A tcltest curve has its best code at 32.
     - On 30 samples the reach is 15.9 mV or more each way, the mean step is 0.51 to 0.56 mV and the 31 to 32 step is 0.29 to 0.65 mV.
   * - R3
     - operating point of tutti_buffer, where the body terminal of res_high_po has no DC path
     - moderate
     - tutti_comp has the ports avss out gn and ties the body of its res_high_po to avss. So do the two res_high_po of tutti_bias.
     - The operating point of tutti_buffer at tt logs no singular-matrix or gmin-stepping message.
     - No singular-matrix message. Dynamic gmin stepping is logged at every corner, and also for the open-loop amplifier with inm held by a source. It is ngspice's second attempt after plain Newton iteration from the zero state has failed, and it converges. This part of the test is a listed miss in signoff/pending.
   * - R4
     - pd rises from normal operation at tt and ff_hot, where the diode-stack nodes keep the floating pair conducting between the gp and gn switches
     - serious
     - In power-down the NMOS stack node is pulled to avss and the PMOS stack node to avdd.
     - powerdown is a transient from normal operation and prints ipd_ua (mean avdd current 50 to 100 us after entry) and out_entry_max_v. The planted fault stack_pulls_missing leaves both pulls out.
     - ipd_ua is 3.9 nA at ff_hot and 0.5 nA at tt, and out never rises above its level before entry. The planted fault is not caught by powerdown_current, because the stacks discharge their nodes within about 10 us (see signoff/pending).
   * - R5
     - tutti_classab at ss_cold, 3.0 V and -40 C, where the lower PMOS stack diode with its well on avdd leaves the stack sink in triode
     - moderate
     - The lower PMOS stack diode and the floating PMOS each have a well on their own source.
     - The classab bench prints the Vds - Vdsat of the stack sink's cascode and both output currents at each corner.
     - The stack sink margin is 0.41 V at ss_cold and 0.99 V at tt. The output devices carry 147 and 27 uA at ss_cold and 153 and 33 uA at tt.
   * - R6
     - every corner with the 120 uA load, where the floating PMOS current and the PMOS gate pole fall
     - moderate
     - Budget gm2 and both poles at the loaded point. The floating PMOS is twice as wide as its stack diode, which holds it at 1 uA or more with the load.
     - loop at ss_cold and ff_hot prints phase_margin_deg and gain_margin_db. The classab bench prints the gm of the floating PMOS and of both output devices.
     - Phase margin is 83.7 deg at ss_cold and 74.8 deg at ff_hot, gain margin 16.4 and 17.9 dB. The floating PMOS carries 1.64 uA (39 uA/V) at ss_cold, 2.54 uA (48 uA/V) at tt and 3.62 uA (54 uA/V) at ff_hot.

The rows class_ab_balance (R1, within 20 nA at tt and ff_hot), stack_headroom (R5, 0.1 V or more) and floating_pmos_current (R6, 1 uA or more) are the project's own rows in signoff/tutti_buffer.toml and are held in every ``signoff run``. Every result above is from ``make sim`` at the named corner, except the supply sweep (``signoff sim signoff/tutti_buffer.toml follow --corner tt --at vdd=3.0,3.3,3.6``) and the gmin-stepping runs, which were designer decks on the same cells and fixture.
