# tutti-buffer

tutti-buffer is a power-gated class-AB reference buffer for a PMIC on SKY130, built on the 5 V g5v0d10v5 devices. It carries the 1.2 V bandgap reference to the converter comparators and to a 10 kOhm, 20 pF test pin, as a unity-gain follower or, with sel_2v5 high, at 2.5 V (vref x 25/12). A 6-bit offset-binary current trim brings its offset within 0.5 mV, its output current is limited in a short, and a power-down input turns every branch off and holds the output low. It runs from 3.0 to 3.6 V and from -40 to 105 C. Every row of the specification, the later release's drift row and 2.5 V option included, is built.

```
                 avdd
  ibias ──► bias ──── pb, nb, pt ──────────┬────────────────┐
  pd ─────►  │  pdb                        │                │
             │ ◄── rhi, rlo ──┐            │                │
             ▼                │            ▼                ▼
  vref ──► core ────── gn ────┼────► classab ── gp, gn ──► output ──┬──► out
  trim[5:0]─┘ ▲ inm           │            ▲ gn                     │
              │               │            └──── comp (Rz, Cc) ◄────┤
              └──────────── fb (divider, selector) ◄────────────────┘
                                ▲ sel_2v5
```

The full characteristics, the trim routine, the power-down behaviour and the model are in the datasheet (doc/datasheet.rst). The buffer holds no logic of its own, since pd and the trim code come from the PMIC's registers, so there is no logic bench, logic flow or logic fault.

The first stage is a PMOS source-coupled pair with its wells on the common source, an NMOS mirror load and 63 steered trim units plus one fixed unit. The second stage is a push-pull common-source pair driven through a floating class-AB control (Monticelli) whose two diode stacks set the quiescent current. Each output device has a sense resistor in its source and a clamp whose gate sits on a diode biased at 1 uA and stacked on the resistor, so in a short the clamp takes the whole gate pull and sets the current limit. A Miller capacitor with a res_high_po nulling resistor compensates the loop.

The feedback block (tutti_fb) holds a divider of 25 matched res_high_po units, 13 above its tap and 12 below, that stays on out in both modes, and NMOS switches that tie inm to out (sel_2v5 low) or to the tap (high). The switches carry only gate current, so none of them enters the ratio. A 0.5 pF capacitor across the upper 13 units cancels the pole of the tap's 62 kOhm with the input gate.

Every current is copied from the 5 uA reference through self-cascoded mirrors. The reference sets pb through a turnaround, and nb is copied back from pb, so every NMOS sink carries a fixed fraction of what the PMOS sources and the tail carry. No sink can run ahead of the sources during wake-up or while the supply ramps. The trim units' current comes from a replica of the input pair that a res_high_po divider unbalances by a fixed fraction of the reference (70.6 mV from out in the 1.2 V mode, one feedback unit of 100 mV in the 2.5 V mode), so the trim step tracks the pair's transconductance and holds over temperature. A kick pulls the trim line to its level at wake-up.

## Results

Every block is drawn and extracted. Every figure below is from `signoff run signoff/tutti_buffer.toml` as `.ci/run` runs it on a clean clone (commit bb778be), which simulates each block from its own extracted layout and loads the wires between blocks from the whole macro's extraction, except the model's row, which compares the Verilog-A model with the same transistors. The offset and trim rows are 30 fixed-seed mismatch samples at tt and 27 C, with each of the 64 trim units drawn, extracted and simulated as a device of its own. Rows that a trimmed part can change run at codes 0, 32 and 63, and the drift row solves each trimmed sample again at -40 and 105 C with the code found at 27 C.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output minus reference, code 32 | ±2 mV at tt, ±4 mV | -0.57 mV | -0.52 mV | -0.75 mV |
| Open-loop DC gain | 60 dB min | 68.8 dB | 70.0 dB | 65.1 dB |
| Unity-gain phase margin | 55 deg min | 80.8 deg | 87.5 deg | 74.6 deg |
| Unity-gain bandwidth (stretch) | 3 MHz min | 4.16 MHz | 4.44 MHz | 3.88 MHz |
| Supply rejection at 100 kHz, codes 0, 32, 63 (stretch) | 30 dB min | 54.0, 57.5, 60.3 dB | 54.6, 58.8, 60.2 dB | 52.8, 55.9, 59.2 dB |
| Short-circuit current, sourcing | 4 to 16 mA | 9.70 mA | 7.95 mA | 11.49 mA |
| Short-circuit current, sinking | 4 to 16 mA | 8.89 mA | 6.69 mA | 11.24 mA |
| Wake-up to 1 mV, codes 0, 32, 63 | 20 us max | 1.99, 1.81, 2.00 us | 1.82, 1.82, 1.86 us | 2.01, 1.75, 2.00 us |
| Supply current with the 120 uA load | 440 uA max at tt | 236.6 uA |  |  |
| Power-down supply current | 1 uA max at ff_hot |  |  | 5.3 nA |
| Offset before trim, 30 samples | ±15.75 mV | -7.77 to 1.96 mV |  |  |
| Offset after trim, 30 samples | ±0.5 mV | -0.27 to 0.28 mV |  |  |
| Offset drift after trim, 30 samples | 5 uV/C max | 0.11 to 3.62 uV/C |  |  |
| 2.5 V output, out minus 2.5 V at code 32 | ±5 mV | -1.70 mV | -1.54 mV | -2.29 mV |
| Model wake-up against transistors, worst of both modes and codes 0, 32, 63 (model) | ±20% | -11.1% | 9.2% | -8.3% |

The project adds rows of its own, from the design review and for the 2.5 V mode.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Class-AB top source minus bottom sink | ±20 nA | 1.5 nA | 7.5 nA | -2.7 nA |
| The same at 2.9 V | ±20 nA |  | 7.6 nA |  |
| Stack sink cascode Vds - Vdsat | 0.1 V min | 0.98 V | 0.40 V | 1.60 V |
| Floating PMOS current with the load | 1 uA min | 3.14 uA | 2.39 uA | 3.93 uA |
| Trim reach, code 0 minus code 32 | 15.25 mV min | 16.70 to 17.78 mV |  |  |
| Trim reach, code 32 minus code 63 | 15.25 mV min | 15.93 to 16.74 mV |  |  |
| Trim step, code 31 minus code 32 | ±1.0 mV | 0.21 to 0.79 mV |  |  |
| Trim step coefficient, -40 to 105 C, 1.2 V and 2.5 V modes | ±300 ppm/K | -47, -44 ppm/K | -7, -4 ppm/K | -74, -72 ppm/K |
| Wake-up to 1 mV, codes 0, 32, 63 | 2.5 us max | 2.00 us worst | 1.86 us worst | 2.01 us worst |
| Wake-up overshoot above the final value, codes 0, 32, 63 | 50 mV max | 12.66 mV | 11.74 mV | 6.82 mV |
| Ground rejection at 100 kHz, vref on avss, codes 0, 32, 63 | 30 dB min | 57.4, 60.5, 60.1 dB | 58.6, 61.7, 60.1 dB | 55.9, 58.6, 58.9 dB |
| Highest out, avdd ramped from 0 in 10 us, pd low | 1.25 V max | 1.2002 V | 1.2012 V | 1.2003 V |
| Highest out, avdd ramped from 0 in 100 us, pd low | 1.25 V max | 1.1995 V | 1.2000 V | 1.1993 V |
| Largest excursion after a short is released | 100 mV max | 751 mV | 813 mV | 627 mV |
| Release of a short to within 1 mV | 1 us max | 0.56 us | 0.60 us | 0.51 us |
| Unity-gain bandwidth at 105 C (stretch) | 3 MHz min |  | 3.21 MHz |  |
| Fallback messages in the operating point's log | 0 | 1 | 1 | 1 |
| Phase margin with 100 pF, 1.2 V and 2.5 V modes | 45 deg min | 57.2, 83.8 deg | 66.4, 88.8 deg | 49.5, 78.6 deg |

| 2.5 V mode row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Out minus 2.5 V after a trim search, 30 samples | ±1.25 mV | -0.50 to 0.57 mV |  |  |
| Loop phase margin | 55 deg min | 88.6 deg | 92.6 deg | 84.8 deg |
| Short-circuit current, sourcing | 4 to 16 mA | 9.70 mA | 7.95 mA | 11.49 mA |
| Short-circuit current, sinking | 4 to 16 mA | 8.83 mA | 6.62 mA | 11.08 mA |
| Wake-up to 1 mV, codes 0, 32, 63 | 20 us max | 2.55, 2.43, 2.35 us | 2.63, 2.54, 2.48 us | 2.50, 2.31, 2.48 us |
| Wake-up overshoot, codes 0, 32, 63 | 50 mV max | 0.59 mV | 0.11 mV | 1.39 mV |
| Power-down supply current | 1 uA max at ff_hot |  |  | 4.7 nA |
| Supply rejection at 100 kHz, codes 0, 32, 63 | 30 dB min | 53.0, 62.4, 55.0 dB | 52.8, 59.5, 52.9 dB | 51.7, 61.3, 59.1 dB |
| Supply current with the 250 uA load | 440 uA max at tt | 368.2 uA |  |  |
| Output PMOS Vsd - Vdsat with the load | 0.1 V min at ss_cold |  | 0.380 V |  |
| sel_2v5 toggled while running at code 32, time to 1 mV of the new level | 20 us max | 0.89 us | 0.98 us | 0.83 us |
| sel_2v5 toggled while running at code 32, overshoot beyond the new level | 50 mV max | 0.00 mV | 0.00 mV | 1.44 mV |

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 105 C, resistors and capacitors low). The row at 2.9 V runs the ss_cold corner with avdd at 2.9 V, and the bandwidth row at 105 C runs it at 105 C. The step coefficient is the step at 105 C against -40 C from trim_sweep. At code 63 the overshoot after sel_2v5 is toggled is larger. The configurations of the drawn blocks and of the whole macro hold rows of their own (Layout). The crossings outside the three corners are in doc/crossings.rst. A wider record of 200 mismatch samples is in the datasheet (Trim); it is not a CI step.

Every operating point needs ngspice's dynamic gmin stepping, so the fallback row is missed at every corner and listed in signoff/pending. The cause is numerical and the point is unique (design notes, Gmin stepping in the operating point).

The release bench shorts out through 0.5 Ohm to avss and then to avdd for 20 us each, in the 1.2 V mode. After either short is released out moves up to 751, 813 and 627 mV from its level (tt, ss_cold, ff_hot) and is back within 1 mV in 0.51 to 0.60 us. The 2.5 V mode recovers more slowly, since out slews the whole 2.5 V, and after a short to avdd out passes below its level on the way back. The row release_excursion holds the design review's aim of 100 mV, so it is missed at every corner and listed in signoff/pending with the remedies tried (design notes, Excursion after a short is released). The same list holds the one planted fault that is not caught, and `make test` prints it. Every other row of the specification, of the later release and of the project is met at every corner.

## Model

model/tutti_buffer.va is a continuous-time Verilog-A model of the whole buffer for OpenVAF, with the ports of tutti_buffer. It holds the DC gain, a dominant pole, a second pole and a zero, the slew rate, the input offset against trim code, the current limit each way, the wake-up from pd with the trim line's own lag, the power-down response with the weak pull-down, the supply current in both states, and the feedback factor that sel_2v5 selects (1 or 12/25). The model bench (model/model_bench.tcl) fits its parameters at each corner and in each mode from the loop, follow, follow_2v5, short, step, bias_wake, supply, powerdown and pulldown benches, then runs the wakeup bench with the transistors and with the model at codes 0, 32 and 63 in both modes. The fitted parameters at each corner are in the datasheet.

## Layout

Every block is drawn by a short Magic script in layout/ that places the kit's device generators and draws its own straight wires, on the helpers that layout/lib.tcl holds for all of them (rectangles, wires, cuts, device placement, rings, taps, pins). layout/tutti_buffer.tcl places the six blocks and draws the wires between them. `make layout` writes build/layout/CELL.gds for each block and for the top, and fails on a script error or on a cut that Magic refused to draw.

Each block has a configuration of its own in signoff/ (kind analog) that checks it in Magic and KLayout DRC, matches it against cells/CELL.spice, extracts it, and runs one row with that block alone extracted and the others on their schematics. signoff/tutti_macro.toml extracts the whole macro from the top's GDS as one block, checks its DRC and LVS, and runs the unity-gain phase margin on it. signoff/tutti_buffer.toml simulates every block from its own extracted layout. The wires between blocks, which that configuration does not extract, are loaded from the macro's extraction by benches/wires.sp, which benches/wire_loads.py writes as the macro's capacitance on each net less what the blocks' own extractions put on their ports.

![tutti_buffer layout](doc/tutti_buffer_layout.png)

The lower row holds tutti_bias and tutti_core, whose pb and pt pins face each other at one height. Above an 8 um channel the upper row holds tutti_fb (flipped, so that its divider's output pin faces the channel), then tutti_classab against tutti_output, with tutti_comp above tutti_classab. Signals run across on metal2 and along the channels on metal3. avss is on metal4, with the output stage's wide pin taken straight to the macro's right edge and a trunk along the channel for the other blocks, and avdd is on metal5, from the output stage's pin at the top edge to every block. out leaves the output stage on its own 2 um metal3 to the pin and turns back along the channel to tutti_fb and tutti_comp, so the feedback senses out at the pin. The reference, feedback and trim nets keep to the channels left of the output stage. Every port is labelled at the macro's edge: ibias and pd on the left, vref, trim0 to trim5, out and avss on the right, and avdd and sel_2v5 at the top.

| Block | Size | Area | Matching | Own row (signoff/CELL.toml) |
|---|---|---|---|---|
| tutti_bias | 98 by 117 um | 11,526 um2 | the NMOS self-cascoded copies of the chain (xnref, xnturn, xnb) side by side in one row and the PMOS copies (xpref, xpfeed, xprep_tail) in another, all cascodes in the same fingers; the replica pair in abba fingers about its centre with a shorted dummy at each end, on its own well; the replica's diodes and copies side by side; the 125 trim-line units in two columns with a dummy at each column end, like the core's units that they mirror | bias_supply_current, 440 uA max: 227.9 to 247.6 uA |
| tutti_core | 114 by 105 um | 12,000 um2 | the input pair in one row of 16 fingers, aabbbbaaaabbbbaa, with a shorted dummy at each end; the mirror load in abba fingers; the tail's two pb units side by side with their cascodes in abba fingers; the 64 trim units in two columns, each bit's units in pairs point-symmetric about the array's centre | core_dc_gain, 60 dB min: 65.0 to 70.3 dB |
| tutti_classab | 50 by 70 um | 3,459 um2 | the pb units of the two top sources and the stack sink in one row (dummy, top1, psn, top2, dummy), and the nb units of the two bottom sinks and the stack sink likewise (dummy, bot1, nsp, bot2, dummy), each under its cascode; each stack's devices beside the device they match (xpstack_low beside xpfloat, xnstack_high beside xnfloat); the stack diodes xpstack_high and xnstack_low one finger each of the output devices (37.5 and 10 um at 0.5 um, width vertical); the NMOS cascodes in the bias generator's 16 um fingers | classab_follow_error, ±4 mV: -0.76 to -0.57 mV |
| tutti_output | 34 by 91 um | 3,107 um2 | each sense resistor with a Kelvin tap of its own to its clamp diode and clamp, on a poly tab beside the resistor's body; each clamp beside its diode in equal 2 um fingers; the output PMOS in eight 37.5 um fingers and the NMOS in eight single 10 um fingers, each as its stack diode is drawn; the source and drain metal, cuts and pins sized for 16 mA at 105 C; a substrate ring round the block | output_short_source, 4 to 16 mA, extracted with wire resistance: 7.54 to 10.75 mA |
| tutti_comp | 52 by 39 um | 2,032 um2 | the 39 by 39 um MIM capacitor with its bottom plate on out, the nulling resistor in its own substrate ring | comp_phase_margin, 55 deg min: 76.9 to 89.5 deg |
| tutti_fb | 136 by 83 um | 11,233 um2 | the 25 divider units in one row with a dummy at each end, the 13 above the tap on the centre place and every other place out from it and the 12 below on the rest, so both legs centre on the middle unit; each trim divider in a row of equal units with a dummy at each end; the feed-forward capacitor over the divider; one substrate ring round the block, with a tap strip along the switch row | fb_output_2v5, ±5 mV: -2.38 to -1.55 mV |

The macro measures 246 by 242 um, 59,582 um2 (tutti_buffer.area_um2 from `signoff run signoff/tutti_macro.toml` in the same CI run), against the aim of 35,000 um2, which it misses. The blocks take 43,357 um2 of it, and tutti_bias and tutti_fb are each about 11,000 um2. The bias generator's 125 trim-line units (45 by 86 um) and its replica pair, and the feedback block's 25 units of 2 by 60 um with its two trim dividers, set their size. The channels and the row above tutti_classab take the rest.

The whole macro's phase margin is 80.88, 87.65 and 74.61 deg at tt, ss_cold and ff_hot (macro_phase_margin in signoff/tutti_macro.toml), against 80.82, 87.54 and 74.58 deg with the blocks extracted one by one and the wires between them from benches/wires.sp (phase_margin in signoff/tutti_buffer.toml), both from the same CI run. The two differ by 0.11 deg or less, so for the phase margin the leaves' configuration with its wire loads stands for the drawn macro. The figures of the blocks' own rows above are from the same run.

The output stage's source and drain metal, cuts and pins carry 16 mA at 105 C by the kit's current-density figures, from the technology LEF of the kit's sky130_fd_sc_hd library (LAYER sections, DCCURRENTDENSITY AVERAGE: 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, and 0.29 to 0.48 mA a cut). These are given at a junction temperature of 90 C, and the layout takes 0.6 of them for 105 C (Black's law with Ea 0.8 eV and n 2). The kit gives none for licon or li1.

## Use

```
make sim
make test
make layout
make model
make plots
make crossings
```

`make layout` draws every block and the top, and `make model` compiles the model to build/model/tutti_buffer.osdi, which every simulation loads. `make plots` runs the datasheet's benches afresh at each corner and draws its curves and the layout plots into doc/, with matplotlib from a venv in build/venv that it installs from plots/requirements.txt. `make sim` runs every bench at tt (`corner=ss_cold` or `corner=ff_hot` for the others) and prints its figures. `make test` runs the Tcl tests of the trim routine, then `signoff run` on each configuration in signoff/, then prints signoff/pending. CI runs `.ci/run`, which installs the Debian packages that it needs, fails if a tool of the machine image is missing, and then runs `make test`, which draws every block and the top before sign-off. `make crossings` runs the shortest bench of each block at the process, supply and temperature crossings outside the three corners (doc/crossings.rst), and CI does not run it.

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. It runs the benches at each corner and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice | every bench and the trim search |
| tclsh 8.6 with tcltest | the trim routine and its tests |
| Magic | draws every block and the top from the kit's device generators, DRC and extraction |
| Netgen | LVS of each block and of the whole macro, run by signoff |
| KLayout | the kit's DRC deck, run by signoff, and the layout plots through $PYTHON_EXE's klayout module |
| OpenVAF | compiles the Verilog-A model |
| sky130A under PDK_ROOT | device models (libs.tech/combined) and the Magic technology (libs.tech/magic) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| avss | ground | 0 V | analog ground and substrate |
| vref | input | 1.2 V | bandgap reference |
| out | output | 1.2 V or 2.5 V | buffered reference, 10 kOhm and 20 pF load, stable up to 100 pF |
| ibias | input | about 1.1 V | 5 uA sunk from the bias generator's own branch |
| pd | input | avdd CMOS | power-down, active high |
| trim0 to trim5 | input | avdd CMOS | offset trim, offset binary, trim5 is the MSB, code 32 applies no correction |
| sel_2v5 | input | avdd CMOS | output level, low 1.2 V (unity gain), high 2.5 V (vref x 25/12) |

The trim step is about 0.53 mV at 27 C (0.518 to 0.545 mV over the 30 samples in the same run) and moves by less than 80 ppm/K from -40 to 105 C. A set bit steers its units to the output side of the mirror load, which lowers the output, so the offset falls as the code rises.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written ngspice subcircuit for each block (tutti_bias, tutti_core, tutti_classab, tutti_output, tutti_comp, tutti_fb), and the levels above (tutti_amp, tutti_buffer) |
| benches/ | plain ngspice decks, one for each bench, fixture.sp with the common surroundings, wires.sp with the wire loads between blocks and the script that writes it from the extractions (wire_loads.py), replicas.sp with copies of the drawn devices whose currents the benches read, the command benches that count the fallbacks of the operating point (operating_point.tcl) and take the whole macro's loop gain (loop_macro.tcl), and what the command benches share (results.tcl): the follower deck, the ngspice run and the reading of its results |
| trim/ | the trim routine (trim.tcl) and the command bench that runs it on each mismatch sample (trim_bench.tcl) |
| model/ | the Verilog-A model, its subcircuit wrapper, the fit (fit.tcl) and the model bench (model_bench.tcl) |
| plots/ | the script that draws the datasheet's curves and its one requirement |
| tests/ | tcltest cases of the trim routine and the model, their inputs in tests/cases/, and planted faults in tests/faults/ (faults of the circuit for tutti_buffer, each drawn in the layout as well, and layout faults for tutti_core and tutti_output) |
| layout/ | one Magic script for each block and one for the top (tutti_buffer.tcl), the helpers that they share (lib.tcl), and the script that plots a GDS (plot.py) |
| signoff/ | the configuration of the buffer (tutti_buffer, kind models), one for each drawn block (kind analog), one for the whole macro (tutti_macro), the locked limits and the pending list |
| crossings/ | the configuration of the crossings (outside signoff/, so that CI does not run it) and the script that runs them and writes their tables |
| doc/ | the datasheet with its curves and the layout plots, the design review, the design notes and the crossings |
