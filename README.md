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
                              +----------------+ A135 | A45 x A135   |     +---------------+
                                                      +--------------+             ^
 IREF ---> bias ---> VBN VBC VCM VB_LOWER VB_UPPER              CODE[4:0] ---> trim_dac
```

## Results

Rows come from `signoff run signoff/doubler.toml` and `signoff run signoff/doubler_core.toml` on this tree. The extracted view is the drawn core (four adders and two multipliers) from our own flat Magic extraction with parallel fingers merged, which signoff checks against the schematic. The filter, phase shifter, DAC and bias stay schematics with junction areas and estimated wire loads in both views, and the schematic view runs the core's schematic (`--schematic`), which carries no wire estimates since the drawn cells lost them to LVS. Corners: tt is 1.8 V and 27 C, ss_cold 1.62 V and -20 C with high R and C, ff_hot 1.98 V and 85 C with low R and C. The doubler figures are at 201.75 MHz unless a band edge is named. Every binding row is met, and misses of our own design targets are marked with an asterisk.

| Figure | Limit | Schematic tt / ss_cold / ff_hot | Extracted tt / ss_cold / ff_hot | Extracted, 30 seeds at tt | Run |
|---|---|---|---|---|---|
| Function at 200.5 and 203 MHz | pass | pass / pass / pass | pass / pass / pass | | doubler |
| Supply current (mA) | at most 6.5 at tt | 5.93 / 5.37 / 6.61 | 5.93 / 5.37 / 6.62 | 5.92, 3-sigma 5.60 to 6.24 | doubler |
| Output, smaller of I and Q (mVp differential) | at least 200 at ss_cold | 414 / 576 / 266 | 261 / 369 / 172* | 260, 3-sigma 249 to 271 | doubler |
| Untrimmed phase error at code 16 (deg) | | -0.05 / -0.05 / -0.06 | +0.43 / +0.48 / +0.36 | mean +0.37, sigma 0.42 (schematic 0.38) | doubler, samples |
| Untrimmed I/Q imbalance at 200 mVp (dB) | | +0.027 / +0.019 / +0.029 | -0.002 / -0.003 / -0.002 | sigma 0.040 (schematic 0.045) | doubler, samples |
| Input feedthrough (dBc) | stretch below -35 | -74.7 / -73.1 / -78.2 | -67.4 / -66.1 / -69.6 | mean -26.7, worst -20.6* (schematic -29.7, -23.4) | doubler, samples |
| Trim reach below code 16 (deg) | at least 4 | 5.69 / 6.81 / 4.98 | 5.78 / 6.93 / 5.03 | | trim |
| Trim reach above code 16 (deg) | at least 4 | 5.33 / 6.39 / 4.67 | 5.41 / 6.49 / 4.71 | | trim |
| Largest step at the major carries (deg) | at most 0.5 | 0.354 / 0.421 / 0.311 | 0.360 / 0.431 / 0.314 | | trim |
| Smallest step (deg) | at least 0 | 0.354 / 0.421 / 0.310 | 0.360 / 0.430 / 0.313 | | trim |
| Chosen code | | 16 / 16 / 16 | 15 / 15 / 15 | | trim |
| Phase error after trim (deg) | at most 0.5 | 0.049 / 0.052 / 0.064 | 0.070 / 0.050 / 0.047 | | trim |
| Sideband rejection after trim (dB) | at least 38 | 55.8 / 58.7 / 55.0 | 63.9 / 65.7 / 67.5 | | trim |
| I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.033 / 0.030 / 0.030 | 0.003 / 0.007 / 0.004 | | trim |
| Core alone, I/Q imbalance (dB) | at most 0.15 | 0.031 / - / - | 0.005 / 0.005 / 0.005 | | core |
| Model: trim reach below code 16, 32 codes (deg) | at least 4 | | 5.78 / 6.70 / 5.10 | | model |
| Model: trim reach above code 16, 32 codes (deg) | at least 4 | | 5.44 / 6.30 / 4.79 | | model |
| Model: largest step over 32 codes (deg) | at most 0.5 | | 0.363 / 0.421 / 0.320 | | model |
| Model: smallest step over 32 codes (deg) | at least 0 | | 0.343 / 0.400 / 0.304 | | model |
| Model against transistors, largest phase difference over 32 codes (deg) | at most 0.3 at tt | | 0.012 / - / - | | model_match |
| Model against transistors, largest amplitude difference (dB) | | | 0.15 / - / - | | model_match |
| Logic bench, failed checks | 0 | | 0 | | logic |
| Logic reset test, unknown outputs | 0 | | 0 | | logic |
| Routed logic, worst setup and hold slack at slow and fast (ns) | at least 0 | | 8.72, 0.208 | | flow |
| Routed logic, detailed-routing violations | 0 | | 0 | | flow |

The model rows sit in the extracted column because the model's parameters come from block benches run with the core extracted. The logic and flow rows have no corner of their own. The trim rows were rerun for this table on both views after the command benches took signoff's ngspice settings (doc/failures.rst), which moved the reach by up to 0.07 deg.

The phase-sigma rows hold the schematic to 1.2 deg, with the 0.6 deg stretch, and signoff runs them on the extracted core, where the 30 seeds give 0.42 deg. The drawn core is DRC clean and matches its schematic, and the planted R_E fault fails its LVS. It is 401 by 190 um.

The layout costs about 4 dB of output against the schematic, from the wiring capacitance of the adders' outputs and input phases (doc/failures.rst). It also adds +0.36 to +0.48 deg of phase error, which the trim removes at code 15 at every corner. The nominal input feedthrough of -67 dBc is spread by the 30 seeds to -20.6 dBc at worst, which leaves 20.6 dB of 2f purity against the function's 20 dB.

One whole-circuit transient (28 input cycles, 8 of them fitted) takes 17.6 s of CPU on one thread at tt with the extracted core and 17.2 s on the schematic, measured with `time ngspice -b` on the doubler bench's deck. The finger-by-finger extraction took about 6 minutes a transient, so we merge parallel fingers (doc/failures.rst). In `signoff run signoff/doubler.toml` on 8 cores the rows took 681 s, among them the 32-code model_match and the OpenROAD flow, and the three planted faults 68 s. `signoff run signoff/doubler_core.toml` took under 3 minutes. `.ci/run` on a clean clone with an empty HOME took 859 s of wall time on 8 cores.

### Model, logic and flow

The model (model/quad_doubler.sv) is real-number SystemVerilog. The filter scales the drive, the products go as the square of the core drive with a compression term, the phase shifter amplifies them with a compression of its own, and the phase error is the core's offset plus the five DAC bit weights, each measured alone. The model bench runs the filter, phase shifter and core benches at the corner through signoff's netlist, fits the parameters, writes them into its run folder and runs the model over the 32 codes and three drive levels in Icarus. It takes about 50 s a corner. The planted DAC fault (bit 3 of four units) takes the model's smallest step to -1.10 deg at tt, and model_monotonic fails.

model_match runs the whole circuit with the core extracted at all 32 codes at tt, eight at a time, against the model with tt's parameters. The largest phase difference is 0.012 deg (code 0) and the largest amplitude difference 0.15 dB. At the chosen code the model is within 0.07 deg and 0.33 dB of the trim search's transistors at 100, 200 and 400 mVp at every corner (`make datasheet`). Over the codes the agreement is worst at ss_cold, where the trim search's transistors turn about 3 % further than the model (6.93 against 6.70 deg below code 16, 6.49 against 6.30 deg above). The bit weights come from the phase shifter's small-signal AC bench, while the whole circuit feeds the phase shifter 71 mVp products at ss_cold against 51 mVp at tt. The model is compared with the transistors over all 32 codes at tt only, as the specification asks.

trim_control (rtl/trim_control.sv) resets to code 16, loads a code and runs the production sweep with one tester reading per request. The logic bench (verif/) runs it against the model with seven untrimmed offsets from -3 to +3 deg, two parameter files of our own (tests/cases/model_nominal.txt and model_uneven.txt, whose bit weights do not add evenly) and four tester behaviours, and checks every sweep against the best code it computes itself. The planted reset-to-15 fault gives 8 failures. The flow bench takes trim_control through the stock OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate in about 3 minutes, and flow/corner_slacks.tcl writes each corner's worst slack into the flow's metrics, because the stock reports merge the corners.

### Corners, crossings and mismatch

Output over temperature follows from the multiplier without degeneration, whose gain follows its tail current, and from the tails of the multipliers and of the phase shifter on VBM, a current that rises about as T/R. `make crossings` runs the doubler bench at both band edges at the crossings below. An asterisk marks an output under our 200 mVp target.

| Crossing | Process, R and C | VDD (V) | Temp (C) | Schematic output at 200.5 / 203 MHz (mVp) | Extracted output (mVp) | Extracted phase error at code 16 (deg) | Extracted current (mA) |
|---|---|---|---|---|---|---|---|
| slow, hot | ss, high | 1.62 | 85 | 354 / 348 | 207 / 202 | +0.49 / +0.50 | 5.83 |
| fast, hot, low supply | ff, low | 1.62 | 85 | 243 / 239 | 157* / 153* | +0.35 / +0.35 | 6.41 |
| fast, cold | ff, low | 1.62 | -20 | 408 / 402 | 277 / 272 | +0.35 / +0.35 | 5.91 |
| fast, cold | ff, low | 1.98 | -20 | 438 / 431 | 297 / 291 | +0.35 / +0.35 | 6.13 |
| slow, cold, high supply | ss, high | 1.98 | -20 | 638 / 630 | 412 / 404 | +0.47 / +0.48 | 5.54 |
| slow, hot, high supply | ss, high | 1.98 | 85 | 410 / 403 | 241 / 235 | +0.49 / +0.50 | 6.00 |
| typical, low supply | tt, nominal | 1.62 | 27 | 395 / 389 | 250 / 244 | +0.43 / +0.43 | 5.83 |
| typical, hot, low supply | tt, nominal | 1.62 | 85 | 299 / 293 | 183* / 179* | +0.43 / +0.43 | 6.09 |
| slow devices, low R and C | ss, low | 1.62 | -20 | 429 / 422 | 290 / 284 | +0.31 / +0.32 | 5.84 |
| slow devices, low R and C, hot | ss, low | 1.62 | 85 | 250 / 246 | 161* / 157* | +0.31 / +0.31 | 6.36 |
| fast devices, high R and C | ff, high | 1.62 | 85 | 332 / 326 | 196* / 192* | +0.50 / +0.51 | 5.88 |
| fast devices, high R and C | ff, high | 1.98 | 85 | 374 / 380 | 226 / 220 | +0.50 / +0.50 | 6.05 |

Every crossing keeps the function on both views, with the imbalance between -0.010 and +0.005 dB on the extracted core. The corners with passives against transistors are not corners of the locked configuration, so `make crossings` writes them into a configuration in build/ that includes signoff/doubler.toml and that CI never reads.

`make trim-mismatch` runs the trim search at tt on eight mismatch seeds (101 to 108, fixed before any was simulated). Every seed is trimmed to within 0.5 deg with at least 38 dB of rejection on both views.

| Seed | Schematic: untrimmed (deg), code, trimmed (deg), rejection (dB) | Extracted: untrimmed (deg), code, trimmed (deg), rejection (dB) | Extracted imbalance, 100 to 400 mVp (dB) |
|---|---|---|---|
| 101 | +0.185, 16, +0.185, 47.2 | +0.526, 15, +0.173, 55.5 | 0.012 |
| 102 | -0.032, 16, -0.032, 50.4 | +0.248, 15, -0.116, 59.7 | 0.003 |
| 103 | +0.179, 16, +0.179, 47.1 | +0.260, 15, -0.083, 55.7 | 0.038 |
| 104 | +0.254, 15, -0.089, 45.4 | -0.364, 17, -0.010, 81.0 | 0.005 |
| 105 | +0.179, 16, +0.179, 49.8 | +0.335, 15, -0.046, 57.8 | 0.021 |
| 106 | +0.027, 16, +0.027, 50.4 | +0.057, 16, +0.057, 56.4 | 0.029 |
| 107 | -0.427, 17, -0.054, 56.7 | +0.468, 15, +0.097, 61.4 | 0.044 |
| 108 | -0.326, 17, +0.029, 57.8 | +0.133, 16, +0.133, 50.7 | 0.047 |

On the schematic five of the eight seeds keep code 16 and the search corrects only three. On the extracted core the layout's +0.43 deg moves six seeds to codes 15 and 17, and the worst trimmed error is 0.173 deg with at least 50.7 dB of rejection.

`make contributors` steps each matched device by its one-sigma mismatch, from the kit's own mismatch terms, on the schematic at tt. The largest contributors to the I/Q imbalance sigma are the phase shifter (0.026 dB, its tails, main pairs and R_O), each multiplier (0.021 to 0.023 dB, its quads and R_M) and each adder (0.011 to 0.013 dB, R_L, R_E and tails). Their root sum is 0.047 dB against 0.045 dB from the 30 seeds. The quads lead the phase sigma at about 0.24 deg per multiplier. Larger quads made the imbalance worse (0.078 dB), and R_M and R_O as two parallel strips with the adder R_E at 0.69 um took it from 0.045 to 0.041 dB for 2 % of output, which we did not take.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | 200.5 to 203 MHz, 100 to 400 mVp differential from 100 ohm, DC-coupled to the filter |
| IOUTP, IOUTN, QOUTP, QOUTN | output | 401 to 406 MHz, 100 fF on each pin, I leads Q by 90 deg |
| IREF | input | 20 uA reference current into the pin |
| CODE0 to CODE4 | input | static 1.8 V CMOS trim code, 16 is zero offset, the phase error rises with the code |

## Status

The whole circuit meets every row of the specification at every corner with its core drawn and extracted, the model agrees with the transistors to 0.012 deg, and the trim logic passes its bench, its reset test and the OpenROAD flow. The drawn core signs off on its own (SIGNOFF PASS). The phase-sigma stretch is met too. These design targets are missed and stand in signoff/pending:

- Output at every corner and crossing, 200 mVp: the schematic reaches 266 mVp at ff_hot, the extracted core 172 mVp, because the layout's wiring costs about 4 dB. The specification's limit at ss_cold holds with 369 mVp.
- Input feedthrough under mismatch: -26.7 dBc on average and -20.6 dBc at worst over the 30 seeds on the extracted core, so the -35 dBc stretch is met only at the nominal point.
- Trim DAC headroom at ss_cold: 61 mV over V_dsat against 100 mV, because the multiplier's output common mode sits 0.365 V below the supply there. Four cascode sizings did no better.
- Phase shifter tail headroom: 54 mV over V_dsat at ss_cold and 63 mV at ff_hot against 100 mV. VBC, the cascode gate line of both, moves the wrong way over the corners (doc/failures.rst).
- Adder HD3 at 400 mVp with the multipliers as load: -50.6 dB worst against -60 dB. The imbalance rows hold at 0.03 dB.
- The drawn core's own phase error: +0.36 to +0.48 deg, after the diagonal adders' tail wiring and the quad rows' buses were balanced (doc/failures.rst). The trim removes it.

Only the core is drawn. The filter, phase shifter, DAC, bias and trim_control's analog-side wiring stay schematics, and the settling of the outputs after a code change has not been simulated, since the code pins are static in every bench.

## Use

`signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. The project also needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD-flow-scripts (at $FLOW_HOME) with the sky130A PDK at $PDK_ROOT. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.

```
make sim     # the whole circuit at typical: phase error, imbalance, amplitude, current
make layout  # the drawn core's GDS and its device-merged extraction in build/
make check   # unit tests, the layout, then signoff run on both configurations
```

`make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner. `make flow` takes trim_control through the OpenROAD flow into build/flow, and `make datasheet` runs the model and trim benches at every corner and model_match at tt, then draws the datasheet's curves (it needs matplotlib, which nothing else uses). `make crossings`, `make trim-mismatch` and `make contributors` are the longer runs recorded above, and `make layout-plot` draws doc/plots/doubler_core.png from the GDS. `.ci/run` installs what is missing, runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL or SIGNOFF ERROR.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, their post scripts and the command benches (trim, model, model_match, trim_mismatch, filter_error, contributors, crossings) |
| model/ | the real-number SystemVerilog model |
| rtl/ | trim_control, the trim logic |
| verif/ | the logic bench, the reset test, the model sweep and the script that runs them |
| flow/ | the OpenROAD configuration, constraints and the flow bench's script |
| measure/ | least-squares sine fitter, I/Q figures and the trim code picker |
| layout/ | Magic script of the drawn core, its extraction and the finger merge |
| signoff/ | configurations of the whole circuit and of the drawn core, locked limits copies, pending list |
| tests/ | unit tests, tests/cases (made here), tests/faults (planted-bug patches) |
| doc/ | datasheet, design review table, failure notes, plots/ with the curves, the layout picture and their scripts |
