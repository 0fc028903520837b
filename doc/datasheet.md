# aga-quad-doubler

aga-quad-doubler is a quadrature frequency doubler on SKY130 for the transmit and receive LO of a MedRadio implant transceiver. It takes a 200.5 to 203 MHz differential VCO signal and delivers I and Q at 401 to 406 MHz, with a 5-bit phase trim. The VCO runs an octave below the LO, so the power amplifier cannot pull it.

A three-stage RC polyphase filter splits the input into V0 and V90. Four degenerated adders form the 0, 45, 90 and 135 degree phases, and two Gilbert multipliers take I = A45 x A135 and Q = A0 x A90. Each multiplier sees ports exactly 90 degrees apart, so the compression of I and Q tracks at every drive level and the I/Q balance holds from 100 to 400 mVp. A cross-coupled phase shifter, steered by a binary current DAC, turns the I/Q angle by about 0.36 degrees per code around code 16. The trim logic (trim_control) runs the production sweep and holds the phase code and the four offset knob codes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | 200.5 to 203 MHz, 100 to 400 mVp differential from 100 ohm, DC-coupled to the filter |
| IOUTP, IOUTN | output | I at 401 to 406 MHz, leads Q by 90 deg |
| QOUTP, QOUTN | output | Q at 401 to 406 MHz |
| IREF | input | 20 uA reference current into the pin |
| CODE0 to CODE4 | input | static 1.8 V CMOS trim code from trim_control, 16 is zero offset, the phase error rises with the code |
| PD | input | 1.8 V CMOS, high turns every block off; the outputs then sit at VDD |
| ILO0 to ILO4, IUP0 to IUP4, QLO0 to QLO4, QUP0 to QUP4 | input | static 1.8 V CMOS offset knob codes of the I and Q multipliers' lower and upper ports, 16 is zero offset, the offset between the port's P and N gates rises with the code |

trim_control is a separate synthesised block on the same supply. Its inputs are synchronous to its clock, which the tester supplies. Besides the phase code it holds the four offset knob codes that drive ILO, IUP, QLO and QUP, one for each multiplier port (ILO and IUP on the I multiplier's lower and upper port, QLO and QUP on the Q multiplier's).

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 50 MHz |
| rst_n | input | 1 | active low, asynchronous assert, released on a clock edge; the phase code and every knob code reset to 16 |
| load | input | 1 | takes code_in and the four knob inputs onto the code and knob outputs at a clock edge while no sweep runs |
| code_in | input | 5 | phase code to load, for example the stored result of a production sweep |
| ilo_in, iup_in, qlo_in, qup_in | input | 5 each | knob codes to load with code_in |
| sweep | input | 1 | starts the production sweep; a sweep wins over a load in the same clock |
| busy | output | 1 | high while the sweep runs; load and sweep are ignored then |
| request | output | 1 | asks for one reading, of the figure that measure selects, at the codes on the outputs |
| measure | output | 2 | the figure wanted with each request (table below); 0 while no sweep runs |
| valid | input | 1 | the reading is on `reading`; held until request falls, then dropped |
| reading | input | 16 | the selected figure, unsigned, 1/256 dB per LSB |
| ilo, iup, qlo, qup | output | 5 each | knob codes, 16 for zero offset; after a sweep they hold the kept codes |
| code | output | 5 | drives CODE0 to CODE4; after a sweep it holds the kept code |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input frequency | 200.5 to 203 MHz |
| Input level | 100 to 400 mVp differential from 100 ohm, 200 mVp nominal |
| Reference current | 20 uA |
| Output load | 100 fF on each output pin |
| Trim logic clock | 50 MHz |

## Performance

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Every figure comes from `signoff run signoff/doubler.toml` in the clean-clone CI run of this tree unless another run is named. The extracted view is every drawn block (filter, core, phase shifter, trim DAC, knobs and bias) from our own flat Magic extraction of each, with parallel fingers merged, and the wiring between the blocks as estimates in the top level's netlist. The model view is model/quad_doubler.sv with its parameters from the block benches at the same corner. Inputs are 200 mVp at 201.75 MHz unless noted.

| Figure | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Function at 200.5 and 203 MHz | pass | pass | pass | pass | extracted |
| Supply current (mA) | at most 6.5 at tt | 6.08 | 5.52 | 6.77 | extracted |
| Output, smaller of I and Q (mVp) | at least 200 at ss_cold | 230 | 309 | 157 | extracted |
| Untrimmed phase error at code 16 (deg) |  | +0.51 | +0.56 | +0.42 | extracted |
| Input feedthrough, knobs at 16 (dBc) | stretch below -35 | -65.7 | -62.5 | -72.2 | extracted |
| Trim reach below code 16 (deg) | at least 4 | 5.62 | 6.68 | 4.78 | extracted |
| Trim reach above code 16 (deg) | at least 4 | 5.27 | 6.25 | 4.47 | extracted |
| Largest step at the major carries (deg) | at most 0.5 | 0.353 | 0.423 | 0.298 | extracted |
| Smallest step (deg) | at least 0 | 0.351 | 0.416 | 0.297 | extracted |
| Chosen code |  | 15 | 15 | 15 | extracted |
| Phase error after trim (deg) | at most 0.5 | 0.155 | 0.142 | 0.124 | extracted |
| Sideband rejection after trim (dB) | at least 38 | 56.9 | 58.0 | 58.6 | extracted |
| I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.012 | 0.005 | 0.013 | extracted |
| Core alone, I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.005 | 0.005 | 0.005 | extracted (core bench) |
| Trim reach below code 16, all 32 codes (deg) | at least 4 | 5.71 | 6.76 | 4.87 | model |
| Trim reach above code 16, all 32 codes (deg) | at least 4 | 5.36 | 6.35 | 4.57 | model |
| Largest step, all 32 codes (deg) | at most 0.5 | 0.358 | 0.424 | 0.305 | model |
| Smallest step, all 32 codes (deg) | at least 0 | 0.343 | 0.408 | 0.295 | model |
| Largest phase difference, model against transistors, 32 codes (deg) | at most 0.3 at tt | 0.144 | | | model and extracted |
| Largest amplitude difference, model against transistors, 32 codes (dB) | | 0.26 | | | model and extracted |

At ss_cold the model turns slightly further than the transistors (6.76 against 6.68 deg below code 16). The model's smallest step sits at the 15 to 16 carry, where the five bit weights, each measured alone, add to a little less than the phase shifter bench measures when all five bits switch.

Mismatch, from the rows' 30-seed run at tt with every block extracted:

| Figure | Mean | Sigma | Worst | Limit |
|---|---|---|---|---|
| Untrimmed phase error at code 16 (deg) | +0.44 | 0.29 | | sigma at most 1.2, stretch 0.6 |
| I/Q imbalance at 200 mVp (dB) | | 0.037 | | |
| Input feedthrough, knobs at 16 (dBc) | -25.4 | | -18.1 | stretch below -35 (missed under mismatch without trim, and two seeds under the function's 20 dB of purity) |
| Supply current (mA) | 6.10 | 3-sigma 5.70 to 6.49 | | 3-sigma upper end at most 6.5, our own |
| Output (mVp) | 230 | 3-sigma 214 to 246 | | |

`make trim-mismatch` runs the trim search at tt on eight fixed mismatch seeds. With every block extracted every seed is trimmed to within 0.150 deg with at least 53.2 dB of sideband rejection.

`make crossings` runs the doubler bench at the crossings of process, supply, temperature and passives that the ranges allow, at both band edges. The function holds at every one. The lowest output with every block extracted is 138 mVp at ff, 1.62 V and 85 C (203 MHz), under our own 200 mVp target for every corner but within the function's 100 mVp. The specification's output limit sits at ss_cold, where the drawn circuit gives 309 mVp.

## Power-down, wake-up and noise

PD high turns the macro off between bursts. The bias steers IREF to VSS, lifts its PMOS gate lines to VDD and pulls every tail, cascode and port line and VCM to VSS, so no block draws current. IREF still flows into the pin and on to VSS. The trim code stays on the pins, held by trim_control. The figures are our own design targets, with every block extracted.

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Supply current with PD high, less the 20 uA of IREF (uA) | at most 1 | 0.068 | 0.072 | 0.386 | power_down |
| Wake-up, PD falling to phase within 0.1 deg and amplitude within 0.1 dB (us) | at most 2 | 1.19 | 1.19 | 1.12 | wake_up |
| Wake-up with IREF arriving 1 us after VDD (us) | | 1.09 | | 1.14 | wake_up (`make startup`, before the trim DAC's dummy rows left VBN) |
| Knob code change to the port offset within a tenth of a step of its level at the end of the 1 us dwell (ns) | at most 1000 | 706 | 799 | 594 | knob_step |
| Code change to phase within 0.05 deg of its final value (ns) | at most 200 | 14.9 | 14.9 | 14.9 | code_step |
| Additive noise floor near 2f, an estimate (dBc/Hz) | | -124.4 | -125.8 | -122.5 | noise (`make noise`) |

CI runs the wake-up at ss_cold alone. The tt and ff_hot figures come from `make startup`'s PD case on the final circuit of this step, the late-IREF case from the same target on the tree just before the trim DAC's dummy rows left VBN, and its supply-ramp case was not rerun. Each start-up case is timed from its last event. The code settles inside the first whole two-cycle fit window after the edge, so 14.9 ns is the resolution of the measure, not the settling itself.

The noise floor is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so `.noise` gives the output density at 2f with the circuit at its operating point, the noise at the multiplier ports near f is carried to the output through each port's conversion gain (the 2f output against that port's amplitude at 200 mVp input), and the sum is split evenly into AM and PM. The floor is the PM half against the carrier, the worse of I and Q. Mixing of noise near 3f and of the quads' own switching noise is not included.

Both devices of every cascoded stack (the phase shifter's main tails, every trim DAC unit at codes 0, 16 and 31, and the bias reference) keep at least 112 mV over V_dsat at tt, ss_cold and ff_hot, each at 1.62 and 1.98 V and at -20 and 85 C (phase_shifter bench, every block extracted, in CI), and at least 103 mV at sf, fs, ss with low R and C and ff with high R and C at both supplies and at -20, 27 and 85 C (`make headroom-crossings` with every block extracted, 24 runs, least at ss with low R and C, 1.62 V, -20 C). The phase shifter's pairs take the multiplier outputs through 1.8 pF couplings onto a gate line of their own, VBS, so the stacks' room no longer follows the multiplier's output common mode.

## Feedthrough knobs

Each multiplier port has a signed 5-bit offset knob (pins ILO, IUP, QLO, QUP) that puts a DC offset between the port's P and N gates, code 16 for zero, rising with the code. The knobs trim the input feedthrough that the lower pairs' and quads' offsets leave at the outputs. Figures are from the CI run of this tree on the whole circuit with every block extracted.

| Figure | Target, our own | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Offset step (mV) | at least 0 | 0.2765 to 0.2765 | 0.2732 to 0.2733 | 0.2758 to 0.2759 | knob_dc |
| Reach from code 16, shorter side of the worst knob (mV) | at least 3.7 | 4.15 | 4.10 | 4.14 | knob_dc |
| f term per mV of offset, lower / upper port (% of 2f) | | 3.55 / 4.27 | 3.68 / 4.48 | 3.44 / 4.08 | offset |
| Angle between a multiplier's two knob axes, I / Q (deg) | | 86.6 / 86.6 | 87.5 / 87.7 | 86.2 / 86.2 | offset |
| f term left by half the largest step (dBc) | at most -45 | -44.6 (missed) | -44.3 (missed) | -45.0 (missed) | offset |
| Imbalance / phase / output moved by codes 0 and 31 against 16 (dB / deg / %) | 0.01 / 0.02 / 1 | 0.0012 / 0.003 / 0.04 | 0.0013 / 0.006 / 0.13 | 0.0002 / 0.002 / 0.02 | offset |

On three fixed mismatch seeds at tt (CI, knob_trim bench) the trim takes the feedthrough from -25.6, -29.2, -25.3 dBc to -54.3, -47.7, -49.0 dBc. The drawn leaves raise the f term a port offset makes against 2f by about 1.3 dB, so half a step leaves just over -45 dBc (row knob_halfstep, missed). On eight other fixed seeds the trim takes every seed below -40 dBc at tt, ss_cold and ff_hot, the worst to -43.9 dBc from untrimmed figures down to -20.0 dBc, with moves of at most 9.6 codes (`make feedthrough-mismatch` with every block drawn, README). In simulation the bench does not sweep: three runs give both axes of both multipliers, and it solves for the codes and confirms them with their neighbours.

## Trim logic

trim_control is 52 flip-flops and 737 cells on a 13,400 um2 die. The flow bench takes it through the stock OpenROAD flow on sky130hd at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% timing derate. The tester ports carry 6 ns of input and output delay and may switch right at the clock edge. The figures below come from `signoff sim signoff/doubler.toml flow` and `signoff sim signoff/doubler.toml logic` on the design with its knob registers.

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow and fast corners (ns) | at least 0 | 8.22 (slow) |
| Worst hold slack, slow and fast corners (ns) | at least 0 | 0.281 (fast) |
| Detailed-routing violations | 0 | 0 |
| Failed checks of the self-checking bench | 0 | 0 |
| Outputs unknown after reset in Icarus | 0 | 0 |

The self-checking bench runs the whole sweep against the model with 10 deg of skew between each multiplier's two knob axes and noise on every f reading (a complex floor of 0.0005 of the 2f term on each component and 0.05 dB of gain noise, from fixed seeds). Three parameter files of our own give untrimmed f terms from -50.5 to -20.1 dBc at different angles. Over 174 sweeps the kept knob codes left at most -43.2 dBc on either output in the model, against the bench's -40 dBc check.

## Curves

![Phase error against trim code](plots/trim_phase.png)

The model's line at each corner against the transistors: the trim search's codes at every corner, and all 32 codes at tt from the model_match bench.

![Output against input drive](plots/output_drive.png)

The smaller of the I and Q outputs at the chosen code. The output goes as the square of the drive up to 200 mVp, and at 400 mVp it lies 1.6 dB under that square law on transistors (769 mVp at tt).

![Sideband rejection against trim code](plots/sideband_rejection.png)

Sideband rejection from the specification's formula at every code, from the model at each corner and from the transistors at tt.

![Drawn core](plots/doubler_core.png)

| Block | Size (um) | Picture |
|---|---|---|
| doubler_core (four adders, two multipliers) | 401 by 190 | plots/doubler_core.png |
| polyphase | 274 by 219 | plots/polyphase.png |
| phase_shifter | 161 by 138 | plots/phase_shifter.png |
| trim_dac | 256 by 122 | plots/trim_dac.png |
| offset_dac (one of four) | 118 by 100 | plots/offset_dac.png |
| bias | 190 by 287 | plots/bias.png |

Every block is drawn and signed off on its own. The macro that places and wires them is not assembled yet, so the wiring between the blocks is an estimate.

The plots come from `make datasheet`, which runs the model and trim benches at every corner and the model_match bench at tt, then draws them with doc/plots/datasheet_plots.py. The layout pictures come from `make layout-plot`.

## Production trim procedure

One sweep trims the input feedthrough first and the phase last. Each knob moves its output's f term along an axis of its own, and the two axes of a multiplier can be 5 to 10 deg from orthogonal. The sweep therefore makes two passes over each multiplier's pair of knobs, the lower knob and then the upper one, which leaves about sin^2 of that angle of the untrimmed f term. Every knob and the phase code are swept over codes 0 to 31, one reading per code, and each keeps the code with the best reading. Amplitude imbalance is not trimmed, so the sideband rejection, not the phase alone, ranks the phase codes.

| Stage | Register swept | Other registers | measure | Reading |
|---|---|---|---|---|
| 1 to 4 | ILO, IUP, ILO, IUP | the other knobs at 16 or at their kept codes, phase code 16 | 1 | I output's rejection of f against 2f |
| 5 to 8 | QLO, QUP, QLO, QUP | the same | 2 | Q output's rejection of f against 2f |
| 9 | phase code | every knob at its kept code | 0 | sideband rejection |

1. Power the part, apply 20 uA to IREF and drive INP and INN with 200 mVp at the channel's VCO frequency. Release rst_n on a clock edge, which leaves the phase code and the knobs at 16.
2. Raise sweep for one clock. trim_control sets every knob to 16 and the phase code to 16, puts code 0 on ILO and raises request with measure at 1.
3. At each request, wait from the code change for the outputs to settle, 1 us in the knob stages and 200 ns in the phase stage, then fit the I and Q outputs over whole input cycles with terms at f and 2f. Put the figure that measure selects on `reading` in 1/256 dB, all ones for 256 dB and above, and raise valid.
   - measure 1 or 2: the rejection of f against 2f on the I or Q output, 20 log10(A_2f / A_f).
   - measure 0: take g as A_I/A_Q and the phase error t as phi_I - phi_Q - 90 deg, wrapped into (-180, 180]. The sideband rejection is 10 log10((1 + 2g cos t + g^2) / (1 - 2g cos t + g^2)).
4. Hold valid until request falls, then drop it. trim_control takes one reading per request. It raises request for the next code only once valid is low, so a reading held for several clocks is never counted twice. measure and every code stay fixed from request rising until valid falls.
5. After code 31 of a stage, the swept register takes the lowest code among those with the highest reading, and the next stage starts at its code 0. After the phase stage busy falls, and the outputs hold the kept codes. Read the phase code and the four knob codes and store them.
6. Reject the part if the kept phase code is 0 or 31 (the error lies past the trim range) or its reading is below 38 dB. At later power-ups, load the stored codes through load, code_in and the four knob inputs.

Handshake timing, in 20 ns clocks:

| Event | Clock edge |
|---|---|
| request rises | one edge after the code, or later while valid is still high |
| reading taken, request falls | the first edge that sees valid high |
| next code on the pins | the first edge that sees valid low |

With a tester whose valid rises L + 1 clocks after request and stays H clocks past request falling, each code takes 4 + L + H clocks, and the whole sweep 288 codes. The 200 ns wait in step 3 is the code_settle target for the phase code. The code_step bench measures every step of the code pins settled within 15 ns at every corner, so the wait leaves a wide margin. A knob code reaches the port's gates through the 45 kOhm return and its 2 pF coupling. The knob_step bench (bias, knobs and port networks, with the adder outputs ideal) puts the offset within a tenth of a step of its level at the end of each 1 us dwell 799 ns after the full-scale step at ss_cold and 706 ns at tt, so the knob stages wait 1 us (row knob_settle).

## Not done

- The blocks are drawn one by one, and the macro that wires them is not assembled.
- The output misses our own 200 mVp target at seven of twelve crossings with every block extracted, the lowest 138 mVp at ff, 1.62 V, 85 C (203 MHz).
- Half the largest knob step leaves -44.3 to -45.0 dBc of f against our own -45 dBc.
- The untrimmed input feedthrough misses the -35 dBc stretch under mismatch. The knob trim takes every recorded seed below -40 dBc at the three corners.
- The knob's reach (3.98 mV at the least, at ff, 1.62 V, 85 C) falls short of 4 sigma of the port offsets in the eight seeds of `make feedthrough-mismatch` (6.4 mV for the lower ports pooled over I and Q), though every seed trims below -40 dBc.
- The adders' HD3 at 400 mVp is -50.6 dB against our -60 dB target.
- The bias lines settle in 1.70 to 1.79 us after power-up with their real load, against 1 us in the plan.
- The wake-up (1.19, 1.19 and 1.12 us at tt, ss_cold and ff_hot with every block drawn) is slower than before the phase shifter's couplings (0.87 and 0.97 us at tt and ff_hot) and than with the core drawn alone (1.02, 1.13 and 1.00 us), though inside 2 us.
