# aga-quad-doubler

aga-quad-doubler is a SKY130 quadrature frequency doubler for the transmit and receive LO of a MedRadio implant transceiver. It takes the 200.5 to 203 MHz differential VCO signal and delivers 401 to 406 MHz I and Q, with a 5-bit phase trim. Running the VCO an octave below the LO keeps the power amplifier from pulling it.

A three-stage RC polyphase filter splits the input into V0 and V90. Four degenerated adders form 0, 45, 90 and 135 degree phases, and two Gilbert multipliers take I = A45 x A135 and Q = A0 x A90. Both multipliers therefore see ports exactly 90 degrees apart, so their compression tracks at every drive level. A cross-coupled phase shifter, steered by a binary current DAC, turns the I/Q angle by about 0.36 degrees per code around code 16. The trim logic (rtl/trim_control.sv) runs the production sweep, and a real-number model (model/quad_doubler.sv) gives phase and amplitude against code and drive. doc/datasheet.md is the datasheet, with the production trim procedure.

```
            +-----------+ V0  +----------------+ A0   +--------------+ MQ  +---------------+
 INP  ----->|           |---->| adder_axis  0  |----->| multiplier Q |---->|               |---> QOUTP/N
 INN  ----->| polyphase |     | adder_axis  90 |----->| A0 x A90     |     |               |
            | 3 stages  | V90 +----------------+ A90  +--------------+     | phase_shifter |
            |           |---->| adder_diag  45 | A45  +--------------+ MI  |               |
            +-----------+     | adder_diag 135 |----->| multiplier I |---->|               |---> IOUTP/N
                 ^ VCM        +----------------+ A135 | A45 x A135   |     +---------------+
                 |                 ^ VBN, VCM         +--------------+        ^ VBM VBCM VBS  ^ TIP TIN TQP TQN
                 |                 |                    ^ VBM    ^ 8 port returns              |
 IREF -->+-------+-----------------+--------------------+        |                    +--------------+
 PD ---->|  bias: VBN VBCN VBM VBCM VCM VB_LOWER VB_UPPER VBK VBS |                    |   trim_dac   |<--- CODE[4:0]
         +--------------------------------------------------------+                    +--------------+
                        | VB_LOWER, VB_UPPER, VBK         |                                 ^ VBN VBCN
                  +-------------------------------------------+
 ILO[4:0] ------->|  offset_dac x4: I lower, I upper,         |
 IUP[4:0] ------->|  Q lower, Q upper (R_S to the port line,  |
 QLO[4:0] ------->|  a signed current between the two returns)|
 QUP[4:0] ------->|                                           |
                  +-------------------------------------------+
```

## Results

Rows come from `signoff run signoff/doubler.toml` and `signoff run signoff/doubler_core.toml` in the clean-clone CI run of this tree. Every block is drawn, and every row runs on our own flat Magic extraction of each block with parallel fingers merged, which signoff checks against the schematics. The wiring between the blocks is estimated in the top level's netlist until the macro is assembled. The column with the core drawn alone is the CI run of the previous step, where the other blocks were schematics with estimated wire loads. The schematic column is `signoff sim signoff/doubler.toml doubler` and `trim` with `--schematic` on this tree, where no block carries any wire estimate, so its outputs are far higher than any drawn view will reach; the other rows were not run on the schematic. Corners: tt is 1.8 V and 27 C, ss_cold 1.62 V and -20 C with high R and C, ff_hot 1.98 V and 85 C with low R and C. The doubler figures are at 201.75 MHz unless a band edge is named. Every binding row is met, and misses of our own design targets are marked with an asterisk.

| Figure | Limit | Every block drawn, tt / ss_cold / ff_hot | 30 seeds at tt, every block drawn (3 for the knob trim) | Core drawn alone, tt / ss_cold / ff_hot | Schematic, tt / ss_cold / ff_hot | Run |
|---|---|---|---|---|---|---|
| Function at 200.5 and 203 MHz | pass | pass / pass / pass |  | pass / pass / pass | pass / pass / pass | doubler |
| Supply current (mA) | at most 6.5 at tt | 6.08 / 5.52 / 6.77 | 6.10, 3-sigma 5.70 to 6.49 | 6.08 / 5.52 / 6.76 | 6.08 / 5.53 / 6.75 | doubler, samples (supply_current, supply_current_3sigma) |
| Output, smaller of I and Q (mVp differential) | at least 200 at ss_cold | 230 / 309 / 157* | 230, 3-sigma 214 to 246 | 292 / 404 / 193* | 526 / 713 / 336 | doubler |
| Untrimmed phase error at code 16 (deg) |  | +0.51 / +0.56 / +0.42 | mean +0.44, sigma 0.29 | +0.45 / +0.50 / +0.37 | -0.02 / +0.00 / -0.07 | doubler, samples |
| Untrimmed I/Q imbalance at 200 mVp (dB) |  | +0.007 / +0.005 / +0.006 | sigma 0.037 | -0.001 / -0.003 / +0.002 | +0.031 / +0.022 / +0.032 | doubler, samples |
| Input feedthrough, untrimmed (dBc) | stretch below -35 | -65.7 / -62.5 / -72.2 | mean -25.4, worst -18.1* | -68.4 / -65.0 / -71.9 | -67.7 / -68.6 / -67.9 | doubler, samples |
| Trim reach below code 16 (deg) | at least 4 | 5.62 / 6.68 / 4.78 |  | 5.76 / 7.03 / 4.83 | 5.71 / 6.97 / 4.77 | trim |
| Trim reach above code 16 (deg) | at least 4 | 5.27 / 6.25 / 4.47 |  | 5.40 / 6.58 / 4.52 | 5.35 / 6.52 / 4.48 | trim |
| Largest step at the major carries (deg) | at most 0.5 | 0.353 / 0.423 / 0.298 |  | 0.360 / 0.444 / 0.302 | 0.356 / 0.451 / 0.300 | trim |
| Smallest step (deg) | at least 0 | 0.351 / 0.416 / 0.297 |  | 0.359 / 0.438 / 0.301 | 0.356 / 0.433 / 0.297 | trim |
| Chosen code |  | 15 / 15 / 15 |  | 15 / 15 / 15 | 16 / 16 / 16 | trim |
| Phase error after trim (deg) | at most 0.5 | 0.155 / 0.142 / 0.124 |  | 0.087 / 0.055 / 0.065 | 0.024 / 0.001 / 0.071 | trim |
| Sideband rejection after trim (dB) | at least 38 | 56.9 / 58.0 / 58.6 |  | 62.3 / 66.2 / 64.4 | 54.9 / 58.1 / 54.3 | trim |
| I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.012 / 0.005 / 0.013 |  | 0.004 / 0.003 / 0.006 | 0.033 / 0.032 / 0.033 | trim |
| Core alone, I/Q imbalance (dB) | at most 0.15 | 0.005 / 0.005 / 0.005 |  | 0.005 / 0.005 / 0.005 |  | core (doubler_core.toml) |
| Model: trim reach below code 16, 32 codes (deg) | at least 4 | 5.71 / 6.76 / 4.87 |  | 5.82 / 7.00 / 4.93 |  | model |
| Model: trim reach above code 16, 32 codes (deg) | at least 4 | 5.36 / 6.35 / 4.57 |  | 5.47 / 6.57 / 4.63 |  | model |
| Model: largest step over 32 codes (deg) | at most 0.5 | 0.358 / 0.424 / 0.305 |  | 0.366 / 0.439 / 0.309 |  | model |
| Model: smallest step over 32 codes (deg) | at least 0 | 0.343 / 0.408 / 0.295 |  | 0.351 / 0.424 / 0.299 |  | model |
| Model: smallest knob step along its own axis, worst knob (mV) | at least 0, our own | 0.276 / 0.273 / 0.276 |  | 0.276 / 0.273 / 0.276 |  | model (knob_monotonic) |
| Model: f term left by trim_control's sweep, worse output (dBc) | at most -40, our own | -65.7 / -62.5 / -72.2 |  | -68.4 / -65.0 / -71.9 |  | model (knob_trimmed) |
| Model against transistors, largest phase difference over 32 codes (deg) | at most 0.3 at tt | 0.144 / - / - |  | 0.092 / - / - |  | model_match |
| Model against transistors, largest amplitude difference (dB) |  | 0.26 / - / - |  | 0.12 / - / - |  | model_match |
| Logic bench, failed checks | 0 | 0 |  | 0 |  | logic |
| Logic reset test, unknown outputs | 0 | 0 |  | 0 |  | logic |
| Routed logic, worst setup and hold slack at slow and fast (ns) | at least 0 | 8.22, 0.281 |  | 8.22, 0.281 |  | flow |
| Routed logic, detailed-routing violations | 0 | 0 |  | 0 |  | flow |
| Knob reach, shorter side of the worst knob (mV) | at least 3.7, our own | 4.15 / 4.10 / 4.14 |  | 4.15 / 4.10 / 4.14 |  | knob_dc |
| Knob steps, smallest to largest over 32 codes and four knobs (mV) | at least 0, our own | 0.2765 to 0.2765 / 0.2732 to 0.2733 / 0.2758 to 0.2759 |  | 0.2765 to 0.2765 / 0.2732 to 0.2733 / 0.2758 to 0.2759 |  | knob_dc (knob_dc_monotonic) |
| Knob offset at code 16 (mV) | at most 0.1, our own | below 0.00002 at every corner |  | below 0.00001 at every corner |  | knob_dc (knob_zero) |
| f term left by half the largest knob step (dBc) | at most -45, our own | -44.6* / -44.3* / -45.0* |  | -45.8 / -45.9 / -46.0 |  | offset (knob_halfstep) |
| Angle between each multiplier's knob axes, I / Q (deg) |  | 86.6, 86.6 / 87.5, 87.7 / 86.2, 86.2 |  | 86.9, 87.1 / 87.8, 88.0 / 86.5, 86.5 |  | offset |
| Imbalance moved by knob codes 0 and 31 against 16 (dB) | at most 0.01, our own | 0.0012 / 0.0013 / 0.0002 |  | 0.0005 / 0.0012 / 0.0004 |  | offset |
| Phase moved by knob codes 0 and 31 against 16 (deg) | at most 0.02, our own | 0.0034 / 0.0064 / 0.0018 |  | 0.0050 / 0.0096 / 0.0025 |  | offset |
| Output moved by knob codes 0 and 31 against 16 (%) | at most 1, our own | 0.045 / 0.132 / 0.019 |  | 0.057 / 0.174 / 0.021 |  | offset |
| Feedthrough after the knob trim, worse of I and Q (dBc) | at most -40, our own |  | three seeds: -54.3, -47.7, -49.0 (untrimmed -25.6, -29.2, -25.3) | three seeds at tt: -47.5, -50.2, -56.2 (untrimmed -25.8, -21.5, -23.2) |  | knob_trim (feedthrough_trimmed) |
| Phase shifter tail stack, smaller margin, worst of 1.62 and 1.98 V at -20 and 85 C (mV) | at least 100, our own | 125 / 122 / 112 |  | 125 / 123 / 112 |  | phase_shifter |
| Trim DAC stacks at codes 0, 16 and 31, the same (mV) | at least 100, our own | 134 / 121 / 132 |  | 134 / 121 / 131 |  | phase_shifter |
| Reference stack, the same (mV) | at least 100, our own | 142 / 143 / 138 |  | 142 / 143 / 138 |  | phase_shifter |
| Supply current with PD high, less IREF (uA) | at most 1, our own | 0.068 / 0.072 / 0.386 |  | 0.041 / 0.045 / 0.356 |  | power_down |
| Wake-up from PD falling (us) | at most 2 at ss_cold, our own | 1.19* / 1.19* / 1.12* |  | 1.02* / 1.13 / 1.00* |  | wake_up (tt and ff_hot from `make startup`) |
| Code settling, 16 to 0, 0 to 31 and 15 to 16 (ns) | at most 200, our own | 14.9 / 14.9 / 14.9 |  | 14.9 / 14.9 / 14.9 |  | code_step |
| Knob settling to a tenth of a step of the level at the end of the 1 us dwell, 16 to 0, 0 to 31, 31 to 15 and 15 to 16 (ns) | at most 1000, our own | 706 / 799 / 594 |  | 700 / 796 / 588 |  | knob_step (knob_settle) |

The model's parameters come from block benches run with every block extracted. The logic and flow rows have no corner of their own. The knob rows of our own run on the whole circuit at every corner, and the knob trim on three fixed mismatch seeds at tt.

The phase-sigma rows hold the specification's 1.2 deg, with the 0.6 deg stretch, and signoff runs them with every block extracted, where the 30 seeds give 0.29 deg and an imbalance sigma of 0.037 dB, against 0.32 deg and 0.025 dB with the core drawn alone. The extracted leaves bring their dummies and a new device order, so every seed draws anew, and the earlier device steps of `make contributors` found no device whose share explains moves of this size (see the mismatch part below). The imbalance sigma stays inside the 0.07 dB budget.

The core's wiring costs about 4 dB of output and the leaves' wiring about 2 dB more, 1.8 dB of it in the phase shifter's output and gate wiring (doc/failures.rst). The drawings add about +0.5 deg of phase error, which the trim removes at code 15 at every corner. The nominal input feedthrough of -65.7 dBc at tt is spread by the 30 seeds to -18.1 dBc at worst, and two of the 30 seeds (18.1 and 19.2 dB of 2f purity) fail the function's 20 dB before the knob trim, where the core drawn alone left 20.7 dB at worst. The leaves lower the 2f output by more than the f term that a port offset makes. The knob trim takes every recorded seed below -40 dBc (section Feedthrough knobs), and the production procedure trims every part.

One whole-circuit transient (28 input cycles, 8 of them fitted) takes 34.7 s of CPU on one thread at tt with every block extracted, timed with `/usr/bin/time` on ngspice in a copy of signoff's run folder of the doubler bench with signoff's .spiceinit and `set num_threads=1`, while six other simulations ran on the machine. With the core alone extracted it took 38 s the same way on a machine with one other run, so the extracted leaves cost little time. The finger-by-finger extraction of the core took about 6 minutes a transient, so we merge parallel fingers in every block. One run on one thread of the other benches: knob_dc 14 s (one DC sweep of 32 codes of the whole circuit), knob_step 16 s, offset about 420 s, knob_trim about 9 transients a seed, the phase shifter bench 17 to 18 s, offset_dac 1.7 s, bias 2.6 s and power_down 3 to 5 s, and wake_up about 1,750 s at tt on a loaded machine (one transient of 3.45 us at steps of at most 20 ps). `.ci/run` on a fresh clone in a temporary folder with an empty HOME took 1,933 s of wall time on 8 cores with nothing else loading the machine: about 90 s for the unit tests, the layout and the six block configurations (three at a time, under a minute each), 1,574 s for the 40 rows of `signoff run signoff/doubler.toml` and 286 s for its five planted faults. There no shared folder lies beside the clone, so the lock check is not applicable; the run before, beside it, passed the lock. The rows' time is set by the wake_up transient at ss_cold, which starts 9 minutes into the rows, once the locked rows' runs are handed out, and takes 17 minutes. That is 133 s over the 30-minute aim (signoff/pending). A second fresh clone of a tree with the same circuits, beside the shared folder where the lock check passed, took 2,268 s the same way, 1,862 s for the rows and 318 s for the faults, so the wall time moves by about a sixth from run to run. The run before, with the core alone drawn, took 3,796 s on a machine that the wake-up shared for 33 minutes.

### Drawn blocks

Every block is drawn by a short Magic script of its own in layout/, with the kit's device generators and the drawing procedures that every script shares (layout/draw.tcl). `make layout` writes each GDS into build/gds and its flat extraction with parallel fingers merged into build/pex, which is what every bench simulates. Each block is signed off alone by its own configuration of kind analog, signoff/CELL.toml: DRC in the kit's KLayout deck and Magic's rules, LVS against its schematic, the extraction, and one row on that block, at the three corners. The rows are our own design targets, taken from the budgets, and the core's is locked. All six gave SIGNOFF PASS in the CI run of this tree.

| Block | Size (um) | Matching | Row (limit) | Extracted, tt / ss_cold / ff_hot | Schematic, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| polyphase | 274 by 219 | each stage's four resistors and four capacitors in units common-centroid about the middle, stages in signal order, every node a full-width bus between VSS shields | quadrature error at the core's pins, filter bench (at most 0.5 deg) | 0.0001 / 0.157 / 0.0002 | 0.407 / 0.460 / 0.303 |
| phase_shifter | 161 by 138 | I and Q halves as mirror images, main pairs in five units each with dummies (D A B B A A D B B A B A D), cross pairs in ABBA quads beside their main pair, R_O interleaved (D IP QN IN QP D) | largest step across the major carries, phase shifter bench (at most 0.5 deg) | 0.358 / 0.424 / 0.305 | 0.364 / 0.438 / 0.308 |
| trim_dac | 256 by 122 | each half 12 columns of 8 units inside a ring of dummies (P N M P N B4 B4 N P M N P), the all-dummy rows with their gates on VSS, the 16-unit bit at the centre, the small bits point-symmetric in the two mixed columns, halves alike | the same step, with the phase shifter's schematic (at most 0.5 deg) | 0.364 / 0.438 / 0.308 | 0.364 / 0.438 / 0.308 |
| offset_dac | 118 by 100 | two rows of unit strips as point images, so every bit of two or more units shares the array's centroid, switches in ruler order, drivers apart | reach, shorter side of the worst of four knobs, offset_dac bench (at least 3.7 mV) | 4.147 / 4.098 / 4.137 | 4.147 / 4.098 / 4.137 |
| bias | 190 by 287 | each mirror and replica with dummies, the VBK diode and both top-up references as one array of 136 equal units, the delta-V_GS pair common-centroid, the PMOS distribution in one row | largest difference of any line from its schematic, bias_lines bench (at most 0.1 mV) | 0.00004 / 0.00002 / 0.0027 | 0 by construction |
| doubler_core | 401 by 189 | as before (doc/failures.rst, Layout) | I/Q imbalance of the core alone, core bench (at most 0.15 dB, locked) | 0.005 / 0.005 / 0.005 | not run |

The extracted DAC and knob figures equal the schematic's because their benches are DC or small-signal at the DAC's own currents, which the extraction's capacitance does not move. LVS compares no resistor bodies, so the bias row compares every line of the extracted bias with its schematic, and it fails a drawing whose feed resistor units are 1 % short. The filter's schematic error of about 0.4 deg comes from the adders' unequal port loads (doc/failures.rst, Adders). The drawn filter reads far less, and which of its capacitances offsets that load was not traced. With the extracted core as its load it reads 0.29 deg at tt in signoff/doubler.toml's filter bench. The planted fault of the filter leaves one unit of a C1 capacitor unconnected and fails its LVS.

The extraction gives each leaf's devices and inner nets their schematic names wherever the ports fix them (layout/merged_netlist.py, tests/test_merged_netlist.py), so the benches that read a margin or a node inside a leaf run on either view. In signoff/doubler.toml every block has its layout key, so every locked row and every row of our own runs with every block extracted at every corner. The wiring between the blocks (each filter output to its four adders, the multiplier outputs to the phase shifter, the bias lines, the knob returns and the outputs to the edge) stays as estimates in cells/quad_doubler.spice until the macro is assembled, and the filter's output wires are also estimated in the filter and adder benches. One run on one thread of each leaf's bench: filter 0.8 s, offset_dac 1.7 s, bias_lines 1.1 to 1.4 s (it runs both views), phase shifter 17 to 18 s with both the phase shifter and the DAC extracted.

### Model, logic and flow

The model (model/quad_doubler.sv) is real-number SystemVerilog. The filter scales the drive, the products go as the square of the core drive with a compression term, the phase shifter amplifies them with a compression of its own, and the phase error is the core's offset plus the five DAC bit weights, each measured alone. The model bench runs the filter, phase shifter and core benches at the corner through signoff's netlist, fits the parameters, writes them into its run folder and runs the model over the 32 codes and three drive levels in Icarus. It takes about 50 s a corner. The planted DAC fault (the CODE2 and CODE3 pins exchanged in the schematic and the drawing, so the four-unit bit carries the weight of the eight-unit one) takes the model's smallest step to -2.49 deg at tt (a run of the patched copy), and model_monotonic fails (CI).

model_match runs the whole circuit with every block extracted at all 32 codes at tt, eight at a time, against the model with tt's parameters. The largest phase difference is 0.144 deg (code 31) and the largest amplitude difference 0.26 dB (CI run). At the chosen code the model is within 0.082 deg and 0.48 dB of the trim search's transistors at 100, 200 and 400 mVp at every corner, both largest at 100 mVp at ss_cold, and the model reads high in output everywhere (`make datasheet` on the final circuit of this step, every block extracted). Over the codes the reaches agree within 0.1 deg at every corner, the model turning a little further (6.76 against 6.68 deg below code 16 at ss_cold, 6.35 against 6.25 deg above). The bit weights come from the phase shifter's small-signal AC bench, while the whole circuit feeds the phase shifter 71 mVp products at ss_cold against 51 mVp at tt. The model is compared with the transistors over all 32 codes at tt only, as the specification asks.

The model also carries the input feedthrough. Each output's f term is its untrimmed f vector plus, for each knob of its multiplier, the knob's axis times the offset it adds over code 16, and a knob's offset is its code-0 offset plus the weights of its set bits. The model bench takes these parameters from the offset bench's measurement at the corner (benches/offset.py: the knob DC sweep on the whole circuit for the bit weights, and five transients for the f vectors and axes), writes them into a second file (+knob_parameters) and runs every code of every knob, and trim_control's own sweep, in Icarus. Rows knob_monotonic (smallest knob step along its own axis, at least 0 mV) and knob_trimmed (f term left by trim_control's sweep on the model, at most -40 dBc) hold the result. The planted knob fault (bit 3 of every knob with four units instead of eight, in the schematic and the drawing) turns the 7 to 8 step to -0.83 mV at tt (a run of the patched copy), and knob_monotonic fails (CI). With the knob measurement the model bench takes about 4 minutes of wall time a corner on three ngspice runs at once.

trim_control (rtl/trim_control.sv) holds the phase code and four offset knob codes (ILO, IUP, QLO, QUP), resets them all to 16 and loads them together. Its sweep makes two passes over each multiplier's pair of knobs, lower and then upper, I before Q, and then sweeps the phase, 32 codes a register with one tester reading per request. A measure output tells the tester whether it wants the sideband rejection or the I or Q output's rejection of f against 2f. The logic bench (verif/) runs it against the model with seven untrimmed phase offsets from -3 to +3 deg, two phase parameter files of our own (tests/cases/model_nominal.txt and model_uneven.txt, whose bit weights do not add evenly), three knob files (tests/cases/knob_*.txt, untrimmed f terms from -50.5 to -20.1 dBc, knob axes 80 and 100 deg apart) and four tester behaviours. It checks every reading's codes and measure select, every kept code against the readings it served, the phase code against the best code it computes itself, and that the kept knobs leave at most -40 dBc on each output of the model. The f readings carry noise from fixed seeds. Over 174 sweeps the worst f term left was -43.2 dBc. The planted reset-to-15 fault gives 100,260 failures. The logic bench takes 25 s of CPU on one thread (`signoff sim signoff/doubler.toml logic`). The flow bench takes trim_control, now 52 flip-flops, through the stock OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate in about 5 minutes of wall time (385 s of CPU on two threads), and flow/corner_slacks.tcl writes each corner's worst slack into the flow's metrics, because the stock reports merge the corners.

### Power-down, wake-up and code settling

PD (1.8 V CMOS, high for off) reaches the bias cell alone. With PD high the bias steers IREF to VSS through a switch, lifts the two PMOS gate lines to VDD and pulls every tail, cascode and port line and VCM to VSS, so no block draws current and the outputs sit at VDD through R_O. The trim code stays on its pins. Each cascode gate line is a stacked replica of the stack it biases (a diode at the real cascode's density on a bottom device held in triode, with a poly drop from a current that rises with T/R), so both devices of every cascoded stack keep at least 100 mV over V_dsat over the corners. VCM and the two port lines run at three and two times their first replica current, because they recharge about 20 pF and 10 pF of couplings at wake-up. The phase shifter's pairs take the multiplier outputs through 1.8 pF couplings and sit on VBS, an lvt diode at the main pair's density on a poly drop and a triode tail replica (36 uA at tt), so the tail stacks no longer depend on the multiplier's output common mode. A PMOS bleed from VBM carries about a third of each phase shifter output's current (130 uA at tt), which buys back the gain the couplings and the raised pair sources cost.

These are design targets of our own, in rows of `signoff/doubler.toml`. Every figure comes from `signoff sim signoff/doubler.toml BENCH --corner C` or the CI run on this tree, with every block extracted.

| Figure | Target | tt | ss_cold | ff_hot | ff, 1.62 V, 85 C | Bench |
|---|---|---|---|---|---|---|
| Main tail device / its cascode, over V_dsat (mV) | at least 100 | 125 / 128 | 136 / 122 | 112 / 131 | 120 / 131 | phase_shifter |
| DAC unit / its cascode, worst of codes 0, 16, 31 (mV) | at least 100 | 142 / 134 | 148 / 121 | 132 / 139 | 155 / 141 | phase_shifter |
| Reference diode / its cascode (mV) | at least 100 | 142 / 161 | 143 / 174 | 138 / 152 | 149 / 186 | phase_shifter |
| Supply current with PD high, less IREF (uA) | at most 1 | 0.068 | 0.072 | 0.386 | | power_down |
| Wake-up, PD falling (us) | at most 2 | 1.19* | 1.19* | 1.12* | | wake_up |
| Code settling, worst of 16 to 0, 0 to 31, 15 to 16 (ns) | at most 200 | 14.9 | 14.9 | 14.9 | | code_step |
| Knob settling to a tenth of a step of the level at the end of the 1 us dwell, worst of 16 to 0, 0 to 31, 31 to 15, 15 to 16 (ns) | at most 1000 | 706 | 799 | 594 | | knob_step |
| Bias lines settled to 2 mV after power-up, with the knobs and VBS (us) | | 1.80 | | | | bias |

Each margin is the worst of the four runs of its row (1.62 and 1.98 V, -20 and 85 C), and the ff, 1.62 V, 85 C column is the ff_hot run at 1.62 V and 85 C. The margins, the power-down current, the code and knob settling and the wake-up at ss_cold come from the CI run of this tree, the wake-up at tt and ff_hot from `make startup`'s PD case on it, and the bias settling from the bias bench at tt on the extracted bias (1.79 us on its schematic). The drawings change no DC point of the stacks, so the margins moved by 1 mV at most. Power-down draws more than with the core drawn alone (0.068 against 0.041 uA at tt), still far inside 1 uA. Which junctions of the drawings add the leakage was not traced. The wake-up is slower than before every change that our own rule allows (asterisks): 1.19 us at ss_cold with every block drawn against 1.13 us with the core alone. The first drawn trim DAC had put about 5 pF of dummy gates on VBN and gave 1.41 us, and what is left after its fix was not traced. Halving the gate returns to 15 kOhm gave 0.99 and 1.00 us at tt and ff_hot on an earlier circuit for 0.2 dB of output, so it was not kept.

`make headroom-crossings` runs the phase shifter bench at the process and passives corners that the rows leave out, at both supplies and at -20, 27 and 85 C. The table below is that target's output on the final circuit of this step (every block extracted, 24 runs). Every device keeps at least 103 mV, the least at ss with low R and C, where VBCM leaves the tail device its smallest share. Against the run with the leaves on their schematics no margin moved by more than 2 mV, and the largest step fell by up to 0.013 deg.

| Process | R, C | VDD (V) | Temp (C) | Tail / cascode (mV) | DAC unit / cascode (mV) | Reference / cascode (mV) | Largest step (deg) |
|---|---|---|---|---|---|---|---|
| ff | high, high | 1.62 | -20 | 147 / 160 | 171 / 127 | 163 / 311 | 0.455 |
| ff | high, high | 1.62 | 27 | 155 / 155 | 183 / 128 | 170 / 240 | 0.429 |
| ff | high, high | 1.62 | 85 | 167 / 143 | 200 / 123 | 180 / 154 | 0.398 |
| ff | high, high | 1.98 | -20 | 165 / 185 | 197 / 150 | 191 / 283 | 0.444 |
| ff | high, high | 1.98 | 27 | 173 / 183 | 209 / 157 | 199 / 210 | 0.420 |
| ff | high, high | 1.98 | 85 | 187 / 183 | 227 / 168 | 214 / 119 | 0.393 |
| fs | nom, nom | 1.62 | -20 | 123 / 149 | 140 / 144 | 148 / 372 | 0.371 |
| fs | nom, nom | 1.62 | 27 | 129 / 139 | 151 / 137 | 151 / 303 | 0.352 |
| fs | nom, nom | 1.62 | 85 | 135 / 116 | 166 / 119 | 156 / 222 | 0.330 |
| fs | nom, nom | 1.98 | -20 | 139 / 175 | 163 / 178 | 174 / 344 | 0.360 |
| fs | nom, nom | 1.98 | 27 | 145 / 174 | 174 / 184 | 180 / 274 | 0.343 |
| fs | nom, nom | 1.98 | 85 | 155 / 174 | 191 / 194 | 191 / 186 | 0.322 |
| sf | nom, nom | 1.62 | -20 | 126 / 147 | 142 / 132 | 135 / 326 | 0.401 |
| sf | nom, nom | 1.62 | 27 | 133 / 143 | 153 / 135 | 140 / 256 | 0.377 |
| sf | nom, nom | 1.62 | 85 | 142 / 135 | 169 / 137 | 149 / 171 | 0.352 |
| sf | nom, nom | 1.98 | -20 | 143 / 169 | 169 / 151 | 164 / 296 | 0.387 |
| sf | nom, nom | 1.98 | 27 | 150 / 168 | 179 / 159 | 169 / 225 | 0.366 |
| sf | nom, nom | 1.98 | 85 | 159 / 169 | 195 / 172 | 181 / 137 | 0.344 |
| ss | low, low | 1.62 | -20 | 103 / 133 | 112 / 153 | 119 / 386 | 0.326 |
| ss | low, low | 1.62 | 27 | 105 / 127 | 122 / 151 | 121 / 319 | 0.309 |
| ss | low, low | 1.62 | 85 | 107 / 110 | 136 / 141 | 126 / 239 | 0.291 |
| ss | low, low | 1.98 | -20 | 118 / 156 | 136 / 179 | 146 / 359 | 0.314 |
| ss | low, low | 1.98 | 27 | 120 / 155 | 145 / 186 | 150 / 290 | 0.299 |
| ss | low, low | 1.98 | 85 | 123 / 157 | 160 / 198 | 158 / 205 | 0.282 |

When they went in, with only the core drawn, the couplings and the bleed were checked on the whole circuit at three crossings of the table in the next section (doubler bench, `--samples 0`). At 200.5 / 203 MHz the output is 173 / 169 mVp at ff, 1.62 V, 85 C (157 / 153 before), 197 / 192 mVp at tt, 1.62 V, 85 C (183 / 179) and 214 / 208 mVp at ss, high R and C, 1.62 V, 85 C (207 / 202). The supply current at tt moved from 6.061 to 6.062 mA with the couplings, VBS and the bleed, and to 6.077 mA with the knobs (doubler bench). The untrimmed phase error at tt rose from +0.43 to +0.45 deg, and the trim at tt now leaves 0.087 deg and 62.4 dB of rejection at code 15, against 0.070 deg and 63.8 dB, because the residual falls at another place on the step grid (reach 5.76 and 5.40 deg, steps 0.359 to 0.360 deg, as before).

The power_down bench raises PD with a 100 ps edge behind 1 kOhm on the running circuit and averages the supply current 1.5 to 2 us after the edge. The wake_up bench starts with PD high at its operating point, lets PD fall with the input running, and fits the outputs over sliding windows of 8 input cycles. Its figure is the end of the first window after which every later one stays within 0.1 deg and 0.1 dB of the settled values (measure/settle.py). The code_step bench steps the code pins 15 to 16, 16 to 0 and 0 to 31 with 100 ps edges behind 1 kOhm in one transient and fits windows of 2 input cycles. Every step settles inside the first whole window, so 14.9 ns is the resolution of the measure, not the settling itself. The steady-state spread of those windows is 0.0004 deg. The VBN line sets most of the wake-up, because IREF alone charges its 11.2 pF in about 0.5 us.

`make startup` records the wake-up at the corners that CI leaves out and two start-up cases, each timed from its last event. The runs below come from the target's first two `signoff sim` commands with every block extracted: the PD case on the final circuit of this step, two runs side by side, and the late-IREF case on the tree before the trim DAC's dummy rows left VBN (not rerun after it, and likely a little slow), four runs side by side. With the core drawn alone they gave 1.02 and 1.00 us (PD falling) and 0.74 and 0.89 us (late IREF). The supply-ramp case (13.45 us a run) was not rerun on this circuit and is left out.

| Case | tt (us) | ff_hot (us) |
|---|---|---|
| PD falling | 1.19* | 1.12* |
| IREF arriving 1 us after VDD | 1.09 | 1.14 |

CI runs pd_current and code_settle at every corner and wake_up at ss_cold, the slowest corner. One wake-up transient at tt takes about 1,750 s of CPU on a loaded machine.

The additive noise floor is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench takes the `.noise` density of each differential output at 2f with the circuit at its operating point, adds the noise at the multiplier ports near f times the multipliers' conversion gains (2f output against each port's amplitude from a 200 mVp transient), and splits the sum evenly into AM and PM. With every block extracted it gives -124.4, -125.8 and -122.5 dBc/Hz at tt, ss_cold and ff_hot, the worse of I and Q (`make noise` on the final circuit of this step), against -125.1, -126.3 and -123.2 dBc/Hz with the core drawn alone on the circuit before the knob feed's last change. The floor follows the carrier, which the drawn leaves lowered by about 2 dB, more than they lowered the noise. A one-off breakdown by device at tt, on an earlier circuit, put about 96 % of the output noise power in the quads at balance. The kit's res_high_po was checked against 4kTR at 100 MHz before any figure was taken, and `.noise` runs with the sparse solver, because KLU refuses it.

### Feedthrough knobs

Each multiplier port has a knob (cells/offset_dac.spice) that puts a DC offset between its P and N gates. The multiplier's 45 kOhm gate returns end on pins of the core (RILP to RQUN), and in each knob two resistors R_S of 1.64 kOhm join them to the port's line. A signed 5-bit NMOS current DAC on its own line, VBK, sinks each bit's units from RN when the bit is high and from RP when it is low, and one extra unit always sinks from RP. V(RP) - V(RN) is then (2 code - 32) u R_S, zero at code 16, and the knob draws 32 units at every code. The bit drivers run from VB_LOWER rather than VDD, so the switch gates, and with them the unit drains, sit at a level that does not follow the supply. The bias makes VBK with a diode of 64 units fed about 3.9 uA from its PMOS distribution and about 1.5 uA through 394 kOhm of poly from VB_LOWER. The PMOS share follows IREF and the devices, and the poly share falls as R_S rises, so the step u R_S holds within 3 % over the corners, where R_S alone moves 20 %. Each port line feeds two knobs, and the bias gives their units back through references on VBK and PMOS mirrors of twice their current (40 units for VB_LOWER, which also feeds the poly, and 32 for VB_UPPER), so the lines stay where they sit with the knobs off. PD pulls VBK and both port lines to VSS and stops the PMOS feed, which stops the units, the poly share and both top-ups.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Step (mV), smallest to largest of the 31 | 0.2765 to 0.2765 | 0.2732 to 0.2733 | 0.2758 to 0.2759 | offset_dac |
| Offset at code 0 / 31 (mV) | -4.42 / +4.15 | -4.37 / +4.10 | -4.41 / +4.14 | offset_dac |
| Largest port-line movement over codes 0 to 31, against the knobs off (mV) | 1.15 | 1.11 | 1.92 | offset_dac, bias |
| Lowest unit drain (V) | 0.50 | 0.43 | 0.59 | offset_dac |
| Supply current of the PMOS feed and top-ups (uA) | 22.3 | 19.9 | 24.9 | offset_dac |
| Current of every knob branch with PD high (nA) | 0.28 | 0.20 | 0.94 | offset_dac |

These come from `signoff sim signoff/doubler.toml offset_dac --corner tt,ss_cold,ff_hot` on the circuit of the previous step (bias, ports and knobs as schematics). With the bias and knobs extracted the bench gives the same tt figures to the last digit shown (a DC bench on the extractions' unchanged devices), and it was not rerun at the other corners. With `--at vdd=1.62,1.98` the same bench gives steps from 0.266 mV at ff, 1.62 V, 85 C to 0.286 mV at ss, 1.98 V, -20 C, 1.08 times apart, against 1.20 times with the drivers on VDD and the feed from the PMOS alone (doc/failures.rst). Fifteen steps then reach 3.98 mV on the whole circuit at ff, 1.62 V, 85 C (`signoff sim signoff/doubler.toml knob_dc --corner ff_hot --at vdd=1.62`), and half the largest step leaves -45.7 dBc at ss, 1.98 V, -20 C (`signoff sim signoff/doubler.toml offset --corner ss_cold --at vdd=1.98`). On the whole circuit at the three corners the knob_dc and offset benches give the rows in the results table. Each knob moves its output's f term along an axis, and the two axes of a multiplier lie 87.3 to 87.5 deg apart at ss, 1.98 V, -20 C.

The knob_trim bench trims the four knobs on the whole circuit with every block extracted. The f term is linear in each knob, so one run at code 16, one with both lower-port knobs at 24 and one with both upper-port knobs at 24 give both axes of both multipliers. The bench solves for the codes that null each output's f vector, runs them with their four neighbours, keeps the best of each output and runs the kept codes once more. That is 9 transients a seed. CI runs it on three fixed seeds at tt (row feedthrough_trimmed). `make feedthrough-mismatch` runs it on seeds 301 to 308, fixed before any was simulated, at tt, ss_cold and ff_hot, here with every block extracted:

| Seed | Untrimmed I / Q at tt (dBc) | Moves solved at tt, ILO, IUP, QLO, QUP (codes) | tt: codes, trimmed I / Q (dBc) | ss_cold: codes, trimmed I / Q (dBc) | ff_hot: codes, trimmed I / Q (dBc) |
|---|---|---|---|---|---|
| 301 | -24.0 / -21.2 | +5.9, -2.7, -2.9, +7.3 | 22, 13, 13, 23; -59.2 / -47.0 | 22, 13, 13, 24; -72.9 / -44.2 | 22, 13, 13, 23; -56.4 / -48.3 |
| 302 | -34.3 / -22.5 | +1.4, +0.9, +7.3, +1.0 | 17, 17, 23, 17; -47.7 / -50.4 | 17, 17, 23, 17; -47.4 / -48.7 | 17, 17, 23, 17; -47.9 / -49.9 |
| 303 | -31.8 / -20.5 | -0.1, +2.2, +9.5, -3.8 | 16, 18, 25, 12; -52.5 / -47.3 | 16, 18, 26, 12; -51.5 / -46.6 | 16, 18, 25, 12; -52.2 / -49.7 |
| 304 | -22.9 / -20.9 | -7.3, -1.1, -9.3, +1.1 | 9, 15, 7, 17; -48.5 / -52.0 | 9, 15, 7, 17; -46.4 / -55.0 | 9, 15, 7, 17; -48.8 / -52.1 |
| 305 | -21.5 / -23.3 | +8.1, +0.2, -3.3, +4.8 | 24, 16, 13, 21; -52.8 / -49.6 | 24, 16, 13, 21; -52.0 / -49.1 | 24, 16, 13, 21; -51.4 / -50.6 |
| 306 | -28.8 / -27.8 | -4.0, -0.3, -3.7, -1.8 | 12, 16, 12, 14; -49.1 / -44.4 | 12, 16, 12, 14; -48.5 / -46.1 | 12, 16, 13, 14; -49.3 / -43.9 |
| 307 | -30.0 / -22.3 | -0.8, +2.7, +0.7, -6.7 | 15, 19, 17, 9; -45.6 / -46.2 | 15, 19, 17, 9; -45.7 / -47.5 | 15, 19, 17, 9; -46.2 / -46.2 |
| 308 | -30.8 / -23.0 | -1.3, -2.1, +5.6, -3.9 | 15, 14, 21, 12; -49.4 / -48.4 | 15, 14, 21, 12; -48.9 / -46.5 | 15, 14, 21, 12; -49.9 / -48.7 |

Every seed at every corner is trimmed below -40 dBc, the worst to -43.9 dBc (seed 306 at ff_hot), from untrimmed figures down to -20.0 dBc. The run is `make feedthrough-mismatch` on the final circuit of this step. These seeds draw differently from the run with the core drawn alone, because the extracted leaves change the netlist's devices. The solved moves need 9.6 codes at most (seed 303, QLO, at ss_cold), so no seed reached either end of a knob. Over the eight seeds the solved moves have a sigma of 5.0, 1.9, 6.5 and 4.7 codes at ff_hot (ILO, IUP, QLO, QUP), and about the same at tt and ss_cold, against 4.1, 4.2, 2.4 and 2.6 codes in the run with the core drawn alone. At ff_hot's step of 0.276 mV the widest single axis (QLO, 1.8 mV a sigma) would need 7.1 mV for 4 sigma, and pooling each port's two axes gives 5.8 codes for the lower ports (6.4 mV for 4 sigma) and 3.6 codes for the upper (4.0 mV), against 4.14 mV of reach. Eight seeds fix a sigma only to about 25 %, and the plan's 50 seeds gave 0.9 mV a sigma, but this draw puts 4 sigma of the lower ports well past the reach (signoff/pending, knob_reach_spread). One knob trim is 9 transients.

### Corners, crossings and mismatch

Output over temperature follows from the multiplier without degeneration, whose gain follows its tail current, and from the tails of the multipliers and of the phase shifter on VBM, a current that rises about as T/R. `make crossings` runs the doubler bench at both band edges at the crossings below. An asterisk marks an output under our 200 mVp target.

| Crossing | Process, R and C | VDD (V) | Temp (C) | Output at 200.5 / 203 MHz (mVp) | Phase error at code 16 (deg) | Current (mA) |
|---|---|---|---|---|---|---|
| slow, hot | ss, high | 1.62 | 85 | 163* / 157* | +0.560 / +0.565 | 5.97 |
| fast, hot, low supply | ff, low | 1.62 | 85 | 141* / 138* | +0.402 / +0.407 | 6.52 |
| fast, cold | ff, low | 1.62 | -20 | 255 / 249 | +0.409 / +0.415 | 6.04 |
| fast, cold | ff, low | 1.98 | -20 | 277 / 270 | +0.414 / +0.420 | 6.29 |
| slow, high supply | ss, high | 1.98 | -20 | 358 / 347 | +0.562 / +0.567 | 5.71 |
| slow, high supply | ss, high | 1.98 | 85 | 199* / 193* | +0.572 / +0.576 | 6.16 |
| typical, low supply | tt, nom | 1.62 | 27 | 218 / 212 | +0.498 / +0.501 | 5.97 |
| typical, low supply | tt, nom | 1.62 | 85 | 156* / 151* | +0.497 / +0.501 | 6.22 |
| slow devices, low R and C | ss, low | 1.62 | -20 | 264 / 258 | +0.375 / +0.381 | 5.95 |
| slow devices, low R and C | ss, low | 1.62 | 85 | 143* / 139* | +0.356 / +0.361 | 6.44 |
| fast devices, high R and C | ff, high | 1.62 | 85 | 161* / 156* | +0.575 / +0.580 | 6.04 |
| fast devices, high R and C | ff, high | 1.98 | 85 | 193* / 187* | +0.582 / +0.586 | 6.23 |

Every crossing keeps the function, with the imbalance between -0.002 and +0.012 dB. The table is `make crossings` on the final circuit of this step, with every block drawn and extracted (24 runs). Against the run with only the core drawn, every output fell by 17 to 26 %, about 1.7 to 2.6 dB, and seven of the twelve crossings are now under our own 200 mVp target, the lowest 138 mVp at ff, 1.62 V and 85 C. The phase error at code 16 rose by 0.05 to 0.07 deg, which the trim takes out. The corners with passives against transistors are not corners of the locked configuration, so `make crossings` writes them into a configuration in build/ that includes signoff/doubler.toml and that CI never reads.

`make trim-mismatch` runs the trim search at tt on eight mismatch seeds (101 to 108, fixed before any was simulated), with every block drawn and extracted. Every seed is trimmed to within 0.5 deg with at least 38 dB of rejection. The table is the target's output on the final circuit of this step.

| Seed | Untrimmed at code 16 (deg) | Code | Trimmed (deg) | Sideband rejection (dB) | Imbalance, 100 to 400 mVp (dB) | Result |
|---|---|---|---|---|---|---|
| 101 | +0.285 | 15 | -0.057 | 53.2 | 0.037 | met |
| 102 | -0.073 | 16 | -0.073 | 55.8 | 0.026 | met |
| 103 | -0.097 | 16 | -0.097 | 53.7 | 0.053 | met |
| 104 | +0.638 | 14 | -0.031 | 57.6 | 0.026 | met |
| 105 | +1.019 | 13 | -0.063 | 54.6 | 0.050 | met |
| 106 | +0.861 | 14 | +0.150 | 53.7 | 0.028 | met |
| 107 | +0.843 | 14 | +0.109 | 57.4 | 0.017 | met |
| 108 | +0.290 | 15 | -0.040 | 63.6 | 0.013 | met |

The worst trimmed error is 0.150 deg with at least 53.2 dB of rejection, against 0.172 deg and 52.4 dB with only the core drawn. The extracted leaves add devices (the dummies of the drawings), so the seeds draw anew, and the table moves more from the draws than from the circuit.

`make contributors` steps each matched device by three sigma of its own mismatch, from the kit's mismatch terms, on the schematic at tt, and scales the shift back to one sigma. On this circuit its steps ran for the multipliers, the phase shifter, the bias and the four knobs (benches/contributors.py with `--only`, one group at a time, 182 devices in as many transients), and the adders, the filter and the trim DAC were left out for time. The bias power-down switches and the knobs' bit inverters sit at static levels and are never stepped, and the knob switches that are off at code 16 were left out of this run. Each row is the root-sum-square of its devices' shifts at one sigma.

| Devices | Stepped | Imbalance (dB) | Phase (deg) |
|---|---|---|---|
| Multiplier quads | 8 | 0.0089 | 0.318 |
| Multiplier R_M | 4 | 0.0150 | 0.053 |
| Rest of the multipliers | 24 | 0.0012 | 0.011 |
| Phase shifter tails and tail cascodes | 4 | 0.0212 | 0.040 |
| Phase shifter R_O | 4 | 0.0082 | 0.033 |
| Phase shifter cross pairs | 8 | 0.0018 | 0.025 |
| Phase shifter main pairs | 4 | 0.0053 | 0.012 |
| Phase shifter neutralization | 4 | 0.0036 | 0.005 |
| Bleed PMOS, 12 units an output | 4 | 0.0012 | 0.003 |
| Bleed reference | 2 | below 0.0001 | below 0.001 |
| Gate returns to VBS | 4 | 0.0015 | 0.009 |
| Input couplings | 4 | below 0.0001 | below 0.001 |
| VBS, VBK and the port line top-ups | 12 | below 0.0001 | below 0.001 |
| Rest of the bias | 40 | 0.0005 | 0.003 |
| Knobs (R_S, units, switches on at code 16) | 56 | 0.0002 | 0.001 |
| All stepped | 182 | 0.0295 | 0.328 |

The devices that came with the couplings, the bleed and the knobs give 0.0019 dB and 0.009 deg together, and the bleed's PMOS, the first suspect, 0.0012 dB and 0.003 deg. The rise of the 30 seeds from 0.031 to 0.041 dB and from 0.33 to 0.38 deg would need 0.027 dB and 0.19 deg in root-sum-square, so none of the added devices explains it, and the bleed needs no larger units. We take the rise to be a new draw rather than a new sensitivity. The added devices change each seed's draws on the devices that were there before, the core's included, and two independent sets of 30 seeds of one circuit differ in sigma by a ratio of 1.15 or more in 23 % of cases and of 1.32 or more in 7 % (200,000 pairs of 30 normal samples, drawn with numpy). The quads still lead the phase sigma, and the phase shifter's tails and the multipliers' R_M the imbalance. The target's own 30 seeds (its first line, schematic, tt) give 0.351 deg and 0.037 dB on this circuit, against 0.328 deg and 0.030 dB from the stepped groups, which leave out the adders, the filter and the DAC. The stacks' room thus costs no mismatch sigma that the steps can find, and the rise listed under its cost is a new draw of the seeds. These steps ran before the knob feed took its share through poly and the knobs' bit drivers moved to VB_LOWER. Those changes add one feed resistor, whose mismatch moves every knob's step alike, and nothing in the signal path.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | 200.5 to 203 MHz, 100 to 400 mVp differential from 100 ohm, DC-coupled to the filter |
| IOUTP, IOUTN, QOUTP, QOUTN | output | 401 to 406 MHz, 100 fF on each pin, I leads Q by 90 deg |
| IREF | input | 20 uA reference current into the pin |
| CODE0 to CODE4 | input | static 1.8 V CMOS trim code, 16 is zero offset, the phase error rises with the code |
| PD | input | 1.8 V CMOS, high turns every block off; low in every bench except power_down and wake_up |
| ILO0 to ILO4, IUP0 to IUP4, QLO0 to QLO4, QUP0 to QUP4 | input | static 1.8 V CMOS offset knob codes of the I and Q multipliers' lower and upper ports, 16 is zero offset, the offset between the port's P and N gates rises with the code |

## Status

Every block is drawn and signs off on its own (SIGNOFF PASS for the filter, the core, the phase shifter, the trim DAC, the knob array and the bias), and the whole circuit meets every row of the specification at every corner with every block extracted. The model agrees with the transistors over the 32 codes, and the trim logic passes its bench, its reset test and the OpenROAD flow. The phase-sigma stretch is met too. The knob trim takes the input feedthrough below -40 dBc on every recorded mismatch seed. Every cascoded stack keeps 100 mV over V_dsat on both devices at both supplies and both temperature ends at the three corners. The power-down mode draws 0.07 to 0.39 uA. These design targets are missed or not built, and stand in signoff/pending:

- Output at every corner and crossing, 200 mVp: 157 mVp at ff_hot and 138 mVp at ff, 1.62 V, 85 C (203 MHz), because the core's wiring costs about 4 dB and the leaves' about 2 dB more. The specification's limit at ss_cold holds with 309 mVp.
- Half the largest knob step leaves -44.3 to -45.0 dBc of f against our -45 dBc, because the drawn leaves lower 2f against f by about 1.3 dB. A smaller step would cost the reach row, and a sixth knob bit would hold both (row knob_halfstep, the one open row of signoff/doubler.toml).
- The knob's reach, 4.10 mV at the least in CI and 3.98 mV at ff, 1.62 V, 85 C, falls short of 4 sigma of the port offsets in the eight seeds of `make feedthrough-mismatch` with every block drawn: 6.4 mV for the lower ports pooled over I and Q, 7.1 mV for the widest single axis (QLO). Every seed still trims below -40 dBc with moves of at most 9.6 codes.
- Adder HD3 at 400 mVp with the multipliers as load: -50.6 dB worst against -60 dB.
- Bias settling after power-up: 1.70 to 1.79 us with the circuit's real load, the knobs and VBS (VB_UPPER last), against the 1 us the plan gave for unloaded lines.
- What the stacks' room, the knobs and the drawings cost: the wake-up (1.19, 1.19 and 1.12 us at tt, ss_cold and ff_hot with every block drawn, against 1.02, 1.13 and 1.00 us with the core alone and 0.87 and 0.97 us at tt and ff_hot before the phase shifter's couplings) and the trim's residual at tt (0.155 deg, a residual on the 0.35 deg step grid).
- The macro is not assembled, so the wiring between the blocks is still an estimate.
- CI time: 1,933 s for the clean-clone run of this tree, 133 s over the 30-minute aim.

The input feedthrough without trim is -25.4 dBc on average and -18.1 dBc at worst over the 30 seeds, and two seeds fall under the function's 20 dB of 2f purity, so the stretch row's -35 dBc, which CI judges at the nominal point, and the function itself hold in silicon only after the knob trim.

`make crossings`, `make trim-mismatch`, `make feedthrough-mismatch`, `make headroom-crossings`, `make noise` and `make datasheet` ran on the tree just before the trim DAC's all-dummy rows moved their gates from VBN to VSS. That change only shortens VBN's charging at wake-up: the CI runs before and after it agree at every corner to the digits shown in the results table, except the mismatch seeds, which draw anew with the changed device list (feedthrough worst -18.7 against -18.1 dBc, phase sigma 0.289 against 0.292 deg). The mismatch records were not rerun after it.

Not run with every block drawn, and listed in the sections above: `make startup`'s supply-ramp case, the schematic views of `make crossings` and `make trim-mismatch`, and `make contributors` whole. The offset_dac, bias and filter benches of signoff/doubler.toml carry no row and are not run by CI; their tables below name the view they come from.

Not targets, but recorded: the drawings' own phase error of about +0.5 deg, which the trim removes.

## Use

`signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. The project also needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD-flow-scripts (at $FLOW_HOME) with the sky130A PDK at $PDK_ROOT. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.

```
make sim     # the whole circuit at typical: phase error, imbalance, amplitude, current
make layout  # every drawn block's GDS and its device-merged extraction in build/
make check   # unit tests, the layout, then signoff run on every configuration
```

`make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner. `make flow` takes trim_control through the OpenROAD flow into build/flow, and `make datasheet` runs the model and trim benches at every corner and model_match at tt, then draws the datasheet's curves (it needs matplotlib, which nothing else uses). `make crossings`, `make headroom-crossings`, `make trim-mismatch`, `make contributors`, `make startup` and `make noise` are the longer runs recorded above, and `make layout-plot` draws the pictures of every drawn block in doc/plots from the GDS. `make layout-CELL` draws and extracts one block. `.ci/run` installs what is missing, runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL or SIGNOFF ERROR.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, their post scripts and the command benches (trim, model, model_match, trim_mismatch, filter_error, noise, contributors, crossings) |
| model/ | the real-number SystemVerilog model |
| rtl/ | trim_control, the trim logic |
| verif/ | the logic bench, the reset test, the model sweep, the model's trim run and the script that runs the logic bench |
| flow/ | the OpenROAD configuration, constraints and the flow bench's script |
| measure/ | least-squares sine fitter, I/Q figures, the trim code picker and the sliding-window settling measure |
| layout/ | one Magic script a drawn block, their shared drawing procedures (draw.tcl), the flat extraction and the finger merge, which also gives a leaf's devices and nets their schematic names |
| signoff/ | configurations of the whole circuit and of each drawn block, locked limits copies, pending list |
| tests/ | unit tests, tests/cases (made here), tests/faults (planted-bug patches) |
| doc/ | datasheet, design review table, failure notes, plots/ with the curves, the layout picture and their scripts |
