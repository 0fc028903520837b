# aga-quad-doubler

aga-quad-doubler is a quadrature frequency doubler on SKY130 for the transmit and receive LO of a MedRadio implant transceiver. It takes a 200.5 to 203 MHz differential VCO signal and delivers I and Q at 401 to 406 MHz, with a 5-bit phase trim. The VCO runs an octave below the LO, so the power amplifier cannot pull it.

A three-stage RC polyphase filter splits the input into V0 and V90. Four degenerated adders form the 0, 45, 90 and 135 degree phases, and two Gilbert multipliers take I = A45 x A135 and Q = A0 x A90. Each multiplier sees ports exactly 90 degrees apart, so the compression of I and Q tracks at every drive level and the I/Q balance holds from 100 to 400 mVp. A cross-coupled phase shifter, steered by a binary current DAC, turns the I/Q angle by about 0.36 degrees per code around code 16. The trim logic (trim_control) runs the production sweep and holds the code.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | 200.5 to 203 MHz, 100 to 400 mVp differential from 100 ohm, DC-coupled to the filter |
| IOUTP, IOUTN | output | I at 401 to 406 MHz, leads Q by 90 deg |
| QOUTP, QOUTN | output | Q at 401 to 406 MHz |
| IREF | input | 20 uA reference current into the pin |
| CODE0 to CODE4 | input | static 1.8 V CMOS trim code from trim_control, 16 is zero offset, the phase error rises with the code |

trim_control is a separate synthesised block on the same supply. Its inputs are synchronous to its clock, which the tester supplies.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 50 MHz |
| rst_n | input | 1 | active low, asynchronous assert, released on a clock edge; the code resets to 16 |
| load | input | 1 | takes code_in onto the code pins at a clock edge while no sweep runs |
| code_in | input | 5 | code to load, for example the stored result of a production sweep |
| sweep | input | 1 | starts the production sweep; a sweep wins over a load in the same clock |
| busy | output | 1 | high while the sweep runs; load and sweep are ignored then |
| request | output | 1 | asks for one sideband-rejection reading at the code on the pins |
| valid | input | 1 | the reading is on `reading`; held until request falls, then dropped |
| reading | input | 16 | sideband rejection, unsigned, 1/256 dB per LSB |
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

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Every figure comes from `signoff run signoff/doubler.toml` unless another run is named. The extracted view is the drawn core (four adders and two multipliers) from our own Magic extraction with the filter, phase shifter, DAC and bias as schematics with junction areas and estimated wire loads. The model view is model/quad_doubler.sv with its parameters from the block benches at the same corner. Inputs are 200 mVp at 201.75 MHz unless noted.

| Figure | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Function at 200.5 and 203 MHz | pass | pass | pass | pass | extracted |
| Supply current (mA) | at most 6.5 at tt | 5.93 | 5.37 | 6.62 | extracted |
| Output, smaller of I and Q (mVp) | at least 200 at ss_cold | 261 | 369 | 172 | extracted |
| Untrimmed phase error at code 16 (deg) | | +0.43 | +0.48 | +0.36 | extracted |
| Input feedthrough (dBc) | stretch below -35 | -67.4 | -66.1 | -69.6 | extracted |
| Trim reach below code 16 (deg) | at least 4 | 5.78 | 6.93 | 5.03 | extracted |
| Trim reach above code 16 (deg) | at least 4 | 5.41 | 6.49 | 4.71 | extracted |
| Largest step at the major carries (deg) | at most 0.5 | 0.360 | 0.431 | 0.314 | extracted |
| Smallest step (deg) | at least 0 | 0.360 | 0.430 | 0.313 | extracted |
| Chosen code | | 15 | 15 | 15 | extracted |
| Phase error after trim (deg) | at most 0.5 | 0.070 | 0.050 | 0.047 | extracted |
| Sideband rejection after trim (dB) | at least 38 | 63.9 | 65.7 | 67.5 | extracted |
| I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.003 | 0.007 | 0.004 | extracted |
| Core alone, I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.005 | 0.005 | 0.005 | extracted (core bench) |
| Trim reach below code 16, all 32 codes (deg) | at least 4 | 5.78 | 6.70 | 5.10 | model |
| Trim reach above code 16, all 32 codes (deg) | at least 4 | 5.44 | 6.30 | 4.79 | model |
| Largest step, all 32 codes (deg) | at most 0.5 | 0.363 | 0.421 | 0.320 | model |
| Smallest step, all 32 codes (deg) | at least 0 | 0.343 | 0.400 | 0.304 | model |
| Largest phase difference, model against transistors, 32 codes (deg) | at most 0.3 at tt | 0.012 | | | model and extracted |
| Largest amplitude difference, model against transistors, 32 codes (dB) | | 0.15 | | | model and extracted |

At ss_cold the transistors turn about 3 % further than the model (6.93 against 6.70 deg below code 16). The model's smallest step sits at the 15 to 16 carry. There the five bit weights, each measured alone, add to 0.017 deg less than the phase shifter bench measures when all five bits switch, so the bits do not add exactly and the model shows it.

Mismatch, from the rows' 30-seed run at tt on the extracted core:

| Figure | Mean | Sigma | Worst | Limit |
|---|---|---|---|---|
| Untrimmed phase error at code 16 (deg) | +0.37 | 0.42 (schematic 0.38) | | sigma at most 1.2, stretch 0.6 |
| I/Q imbalance at 200 mVp (dB) | | 0.040 (schematic 0.045) | | |
| Input feedthrough (dBc) | -26.7 | | -20.6 | stretch below -35 (missed under mismatch) |
| Supply current (mA) | 5.92 | 3-sigma 5.60 to 6.24 | | |
| Output (mVp) | 260 | 3-sigma 249 to 271 | | |

`make trim-mismatch` runs the trim search at tt on eight fixed mismatch seeds. On the extracted core every seed is trimmed to within 0.173 deg with at least 50.7 dB of sideband rejection.

`make crossings` runs the doubler bench at the crossings of process, supply, temperature and passives that the ranges allow, at both band edges. The function holds at every one. The lowest output on the extracted core is 153 mVp at ff, 1.62 V and 85 C (203 MHz), under our own 200 mVp target for every corner but within the function's 100 mVp. The specification's output limit sits at ss_cold, where the extracted core gives 369 mVp.

## Trim logic

trim_control is 28 flip-flops. `signoff run` takes it through the stock OpenROAD flow on sky130hd (flow bench) at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% timing derate. The tester ports carry 6 ns of input and output delay and may switch right at the clock edge.

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow and fast corners (ns) | at least 0 | 8.72 |
| Worst hold slack, slow and fast corners (ns) | at least 0 | 0.208 |
| Detailed-routing violations | 0 | 0 |
| Failed checks of the self-checking bench | 0 | 0 |
| Outputs unknown after reset in Icarus | 0 | 0 |

## Curves

![Phase error against trim code](plots/trim_phase.png)

The model's line at each corner against the transistors: the trim search's codes at every corner, and all 32 codes at tt from the model_match bench.

![Output against input drive](plots/output_drive.png)

The smaller of the I and Q outputs at the chosen code. The output goes as the square of the drive up to 200 mVp, and at 400 mVp it lies 2.2 dB under that square law on transistors (812 mVp at tt).

![Sideband rejection against trim code](plots/sideband_rejection.png)

Sideband rejection from the specification's formula at every code, from the model at each corner and from the transistors at tt.

![Drawn core](plots/doubler_core.png)

The drawn core is 401 by 190 um. The filter, phase shifter, DAC and bias are not drawn yet.

The plots come from `make datasheet`, which runs the model and trim benches at every corner and the model_match bench at tt, then draws them with doc/plots/datasheet_plots.py. The layout picture comes from `make layout-plot`.

## Production trim procedure

The sweep measures each code and keeps the one with the best sideband rejection. Amplitude imbalance is not trimmed, so the rejection, not the phase alone, ranks the codes.

1. Power the part, apply 20 uA to IREF and drive INP and INN with 200 mVp at the channel's VCO frequency. Release rst_n on a clock edge, which leaves the code at 16.
2. Raise sweep for one clock. trim_control puts code 0 on the pins and raises request.
3. At each request, wait for the outputs to settle, then measure the I and Q outputs at twice the input frequency, fitting amplitude and phase over whole cycles. Take g as A_I/A_Q and the phase error t as phi_I - phi_Q - 90 deg, wrapped into (-180, 180]. Compute the sideband rejection as 10 log10((1 + 2g cos t + g^2) / (1 - 2g cos t + g^2)), put it on `reading` in 1/256 dB (all ones for 256 dB and above) and raise valid.
4. Hold valid until request falls, then drop it. trim_control takes one reading per request. It raises request for the next code only once valid is low, so a reading held for several clocks is never counted twice.
5. After code 31, busy falls and the code pins hold the kept code, the lowest code among those with the highest reading. Read it from the code pins and store it.
6. Reject the part if the kept code is 0 or 31 (the error lies past the trim range) or its reading is below 38 dB. At later power-ups, load the stored code through load and code_in.

Handshake timing, in 20 ns clocks:

| Event | Clock edge |
|---|---|
| request rises | one edge after the code, or later while valid is still high |
| reading taken, request falls | the first edge that sees valid high |
| next code on the pins | the first edge that sees valid low |

With a tester whose valid rises L + 1 clocks after request and stays H clocks past request falling, each code takes 5 + L + H clocks. The analog settling after a code change is the tester's wait in step 3. The code pins are static in every bench, so the settling time of a code change has not been simulated.

## Not done

- The filter, phase shifter, DAC and bias are schematics, and only the core is drawn.
- The output reaches our own 200 mVp target at every corner and crossing on the schematic but not with the core extracted (153 mVp at ff, 1.62 V, 85 C).
- Under mismatch the input feedthrough misses the -35 dBc stretch (-20.6 dBc at worst over 30 seeds).
- The DAC keeps 61 mV over V_dsat at ss_cold and the phase shifter's tails 54 to 63 mV at ss_cold and ff_hot, against our 100 mV target. The adders' HD3 at 400 mVp is -50.6 dB against our -60 dB target.
