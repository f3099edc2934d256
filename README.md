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

Every current is copied from the 5 uA reference through self-cascoded mirrors. The reference sets pb through a turnaround, and nb is copied back from pb, so every NMOS sink carries a fixed fraction of what the PMOS sources and the tail carry. No sink can run ahead of the sources during wake-up or while the supply ramps, and out never rises above its level on the way up. The trim units' current comes from a replica of the input pair that a res_high_po divider unbalances by a fixed fraction of the reference (70.6 mV from out in the 1.2 V mode, one feedback unit of 100 mV in the 2.5 V mode), so the trim step tracks the pair's transconductance and holds over temperature. A kick pulls the trim line to its level at wake-up.

## Results

tutti_core is drawn and extracted, and the other five blocks are simulated from their schematics with junction areas and estimated wire loads between blocks. Every figure below is from `signoff run signoff/tutti_buffer.toml` as `.ci/run` runs it on a clean clone (commit 333c8b7), with the core extracted, except the model's row, which compares the Verilog-A model with the same transistors. The offset and trim rows are 30 fixed-seed mismatch samples at tt and 27 C, with each of the 64 trim units drawn, extracted and simulated as a device of its own. Rows that a trimmed part can change run at codes 0, 32 and 63, and the drift row solves each trimmed sample again at -40 and 105 C with the code found at 27 C.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output minus reference, code 32 | ±2 mV at tt, ±4 mV | -0.62 mV | -0.57 mV | -0.81 mV |
| Open-loop DC gain | 60 dB min | 69.5 dB | 71.3 dB | 65.5 dB |
| Unity-gain phase margin | 55 deg min | 81.4 deg | 88.4 deg | 74.7 deg |
| Unity-gain bandwidth (stretch) | 3 MHz min | 4.38 MHz | 4.64 MHz | 4.10 MHz |
| Supply rejection at 100 kHz, codes 0, 32, 63 (stretch) | 30 dB min | 54.0, 57.8, 61.3 dB | 54.7, 59.1, 61.1 dB | 52.8, 56.1, 60.2 dB |
| Short-circuit current, sourcing | 4 to 16 mA | 9.70 mA | 8.06 mA | 11.37 mA |
| Short-circuit current, sinking | 4 to 16 mA | 8.89 mA | 6.82 mA | 11.09 mA |
| Wake-up to 1 mV, codes 0, 32, 63 | 20 us max | 1.62, 1.65, 1.70 us | 1.73, 1.68, 1.62 us | 1.50, 1.57, 1.63 us |
| Supply current with the 120 uA load | 440 uA max at tt | 234.4 uA | | |
| Power-down supply current | 1 uA max at ff_hot | | | 5.1 nA |
| Offset before trim, 30 samples | ±15.75 mV | -4.01 to 2.48 mV | | |
| Offset after trim, 30 samples | ±0.5 mV | -0.22 to 0.25 mV | | |
| Offset drift after trim, 30 samples | 5 uV/C max | 0.17 to 2.15 uV/C | | |
| 2.5 V output, out minus 2.5 V at code 32 | ±5 mV | -1.76 mV | -1.57 mV | -2.39 mV |
| Model wake-up against transistors, worst of both modes and codes 0, 32, 63 (model) | ±20% | 7.8% | 12.1% | -6.9% |

The project adds rows of its own, from the design review and for the 2.5 V mode.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Class-AB top source minus bottom sink | ±20 nA | 3.6 nA | 9.8 nA | -0.8 nA |
| The same at 2.9 V | ±20 nA | | 10.0 nA | |
| Stack sink cascode Vds - Vdsat | 0.1 V min | 0.99 V | 0.41 V | 1.60 V |
| Floating PMOS current with the load | 1 uA min | 2.66 uA | 1.87 uA | 3.57 uA |
| Trim reach, code 0 minus code 32 | 15.25 mV min | 16.45 to 17.66 mV | | |
| Trim reach, code 32 minus code 63 | 15.25 mV min | 15.66 to 16.74 mV | | |
| Trim step, code 31 minus code 32 | ±1.0 mV | 0.30 to 0.76 mV | | |
| Trim step coefficient, -40 to 105 C, 1.2 V and 2.5 V modes | ±300 ppm/K | -47, -44 ppm/K | -7, -4 ppm/K | -74, -72 ppm/K |
| Wake-up to 1 mV, codes 0, 32, 63 | 2.5 us max | 1.70 us worst | 1.73 us worst | 1.63 us worst |
| Wake-up overshoot above the final value, codes 0, 32, 63 | 50 mV max | 0.00 mV | 4.27 mV | 0.00 mV |
| Ground rejection at 100 kHz, vref on avss, codes 0, 32, 63 | 30 dB min | 57.5, 61.0, 61.2 dB | 58.7, 62.3, 61.0 dB | 55.9, 59.1, 60.0 dB |
| Highest out, avdd ramped from 0 in 10 us, pd low | 1.25 V max | 1.2003 V | 1.2012 V | 1.2003 V |
| Highest out, avdd ramped from 0 in 100 us, pd low | 1.25 V max | 1.1995 V | 1.1999 V | 1.1993 V |
| Largest excursion after a short is released | 100 mV max | 782 mV | 834 mV | 665 mV |
| Release of a short to within 1 mV | 1 us max | 0.54 us | 0.58 us | 0.49 us |
| Unity-gain bandwidth at 105 C (stretch) | 3 MHz min | | 3.35 MHz | |
| Fallback messages in the operating point's log | 0 | 1 | 1 | 1 |
| Phase margin with 100 pF, 1.2 V and 2.5 V modes | 45 deg min | 58.7, 84.5 deg | 69.1, 89.6 deg | 49.9, 79.1 deg |

| 2.5 V mode row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Out minus 2.5 V after a trim search, 30 samples | ±1.25 mV | -0.56 to 0.52 mV | | |
| Loop phase margin | 55 deg min | 88.9 deg | 93.0 deg | 85.0 deg |
| Short-circuit current, sourcing | 4 to 16 mA | 9.70 mA | 8.06 mA | 11.37 mA |
| Short-circuit current, sinking | 4 to 16 mA | 8.83 mA | 6.76 mA | 10.95 mA |
| Wake-up to 1 mV, codes 0, 32, 63 | 20 us max | 2.39, 2.31, 2.25 us | 2.45, 2.42, 2.40 us | 2.31, 2.16, 2.22 us |
| Wake-up overshoot, codes 0, 32, 63 | 50 mV max | 0.26 mV | 0.01 mV | 1.01 mV |
| Power-down supply current | 1 uA max at ff_hot | | | 4.5 nA |
| Supply rejection at 100 kHz, codes 0, 32, 63 | 30 dB min | 52.9, 62.8, 55.3 dB | 52.8, 60.4, 53.2 dB | 51.4, 60.7, 59.2 dB |
| Supply current with the 250 uA load | 440 uA max at tt | 367.5 uA | | |
| Output PMOS Vsd - Vdsat with the load | 0.1 V min at ss_cold | | 0.380 V | |
| sel_2v5 toggled while running, time to 1 mV of the new level | 20 us max | 0.85 us | 0.94 us | 0.78 us |
| sel_2v5 toggled while running, overshoot beyond the new level | 50 mV max | 0.00 mV | 0.00 mV | 1.54 mV |

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 105 C, resistors and capacitors low). The row at 2.9 V runs the ss_cold corner with avdd at 2.9 V, and the bandwidth row at 105 C runs it at 105 C. The step coefficient is the step at 105 C against -40 C from trim_sweep. `signoff run signoff/tutti_core.toml` holds the open-loop DC gain at 60 dB or more with only the core extracted. The crossings outside the three corners are in doc/crossings.rst, and no row is missed there. A wider record of 200 mismatch samples is in the datasheet (Trim); it is not a CI step.

Every operating point needs ngspice's dynamic gmin stepping, so the fallback row is missed at every corner and listed in signoff/pending. The cause is numerical and the point is unique (design notes, Gmin stepping in the operating point).

The release bench shorts out through 0.5 Ohm to avss and then to avdd for 20 us each. After either short is released out moves up to 782, 834 and 665 mV from its level (tt, ss_cold, ff_hot) and is back within 1 mV in 0.49 to 0.58 us. The row release_excursion holds the design review's aim of 100 mV, so it is missed at every corner and listed in signoff/pending with the remedies tried (design notes, Excursion after a short is released). The same list holds the one planted fault that is not caught, and `make test` prints it. Every other row of the specification, of the later release and of the project is met at every corner.

## Model

model/tutti_buffer.va is a continuous-time Verilog-A model of the whole buffer for OpenVAF, with the ports of tutti_buffer. It holds the DC gain, a dominant pole, a second pole and a zero, the slew rate, the input offset against trim code, the current limit each way, the wake-up from pd with the trim line's own lag, the power-down response with the weak pull-down, the supply current in both states, and the feedback factor that sel_2v5 selects (1 or 12/25). The model bench (model/model_bench.tcl) fits its parameters at each corner and in each mode from the loop, follow, follow_2v5, short, step, bias_wake, supply, powerdown and pulldown benches, then runs the wakeup bench with the transistors and with the model at codes 0, 32 and 63 in both modes. The fitted parameters at each corner are in the datasheet.

## Layout

The core is drawn by layout/tutti_core.tcl, a Magic script that places the kit's g5v0d10v5 device generators and draws its own wires. `make layout` writes build/layout/tutti_core.gds, which signoff checks in Magic and KLayout DRC and matches against cells/tutti_core.spice before it extracts the netlist that the benches simulate. The core measures about 110 by 109 um, 12000 um2 (tutti_core.area_um2 from `signoff run signoff/tutti_core.toml`).

![tutti_core layout](doc/tutti_core_layout.png)

The avdd well on the left holds the 64 trim units in two columns, the trim switches and bit inverters below them, and the tail at the bottom. The input pair sits in a well of its own on the common source, at the bottom right, with the NMOS mirror load and the inverters' NMOS halves in one substrate ring above it.

| Group | Arrangement |
|---|---|
| input pair | one row of 16 fingers, aabbbbaaaabbbbaa, with a shorted dummy finger at each end |
| mirror load | abba fingers with shorted dummies at the ends |
| tail | the two pb units side by side on a shared source, their cascodes in abba fingers |
| trim units | 64 units in two columns of 32 with a dummy at each column end; every bit's units are placed in pairs that are point-symmetric about the array's centre, and bit 0 and the fixed unit share the middle pair |
| wells | an n-tap ring round each well, a tap strip through the middle of the trim array, and a p-tap ring round the NMOS |

## Use

```
make sim
make test
make layout
make model
make plots
make crossings
```

`make layout` draws the core and `make model` compiles the model to build/model/tutti_buffer.osdi, which every simulation loads. `make plots` runs the datasheet's benches afresh at each corner and draws its curves and the layout plot into doc/, with matplotlib from a venv in build/venv that it installs from plots/requirements.txt. `make sim` runs every bench at tt (`corner=ss_cold` or `corner=ff_hot` for the others) and prints its figures. `make test` runs the Tcl tests of the trim routine, then `signoff run` on each configuration in signoff/, then prints signoff/pending. CI runs `.ci/run`, which installs the Debian packages that it needs, fails if a tool of the machine image is missing, and then runs `make test`, which draws the core before sign-off. `make crossings` runs the shortest bench of each block at the process, supply and temperature crossings outside the three corners (doc/crossings.rst), and CI does not run it.

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. It runs the benches at each corner and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice | every bench and the trim search |
| tclsh 8.6 with tcltest | the trim routine and its tests |
| Magic | draws the core from the kit's device generators, DRC and extraction |
| Netgen | LVS of the core, run by signoff |
| KLayout | the kit's DRC deck, run by signoff, and the layout plot through $PYTHON_EXE's klayout module |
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

The trim step is about 0.53 mV at 27 C (0.512 to 0.543 mV over the 30 samples, core extracted, in the same run) and moves by less than 70 ppm/K from -40 to 105 C. A set bit steers its units to the output side of the mirror load, which lowers the output, so the offset falls as the code rises.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written ngspice subcircuit for each block (tutti_bias, tutti_core, tutti_classab, tutti_output, tutti_comp, tutti_fb), and the levels above (tutti_amp, tutti_buffer) |
| benches/ | plain ngspice decks, one for each bench, fixture.sp with the common surroundings, the command bench that counts the fallbacks of the operating point (operating_point.tcl), and what the command benches share (results.tcl): the follower deck, the ngspice run and the reading of its results |
| trim/ | the trim routine (trim.tcl) and the command bench that runs it on each mismatch sample (trim_bench.tcl) |
| model/ | the Verilog-A model, its subcircuit wrapper, the fit (fit.tcl) and the model bench (model_bench.tcl) |
| plots/ | the script that draws the datasheet's curves and its one requirement |
| tests/ | tcltest cases of the trim routine and the model, their inputs in tests/cases/, and planted faults in tests/faults/ (circuit faults for tutti_buffer, a layout fault for tutti_core) |
| layout/ | the Magic script that draws the core (tutti_core.tcl) and the script that plots a GDS (plot.py) |
| signoff/ | the configuration of the buffer (tutti_buffer, kind models), that of the drawn core (tutti_core, kind analog), their locked limits and the pending list |
| crossings/ | the configuration of the crossings (outside signoff/, so that CI does not run it) and the script that runs them and writes their tables |
| doc/ | the datasheet with its curves and the layout plot, the design review, the design notes and the crossings |
