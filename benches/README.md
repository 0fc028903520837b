# Benches

Every bench is a plain ngspice deck or a command that writes its own decks. Each runs through `signoff sim signoff/doubler.toml BENCH --corner C`, which supplies the models, the corner and the cells. The decks also run by hand from the repository root with `ngspice -b benches/NAME.sp`, at typical.

| Bench | Drives | Loads | Prints |
|---|---|---|---|
| doubler | whole circuit, 200 mVp from 50 ohm a leg, amplitude raised over five cycles | 100 fF on each output | function, phase_error_deg, vout_mvp, idd_ma, feedthrough_dbc, imbalance_db |
| trim | doubler deck at the codes of the search, four runs side by side | as doubler | reach, steps, chosen code, its phase error, sideband rejection, imbalance over 100 to 400 mVp |
| bias | supply and IREF rising together over 100 ns | tail and cascode gates counted from the areas (11.2 pF on VBN, 2.7 pF on VBM, 3.33 pF on VBCN, 1.59 pF on VBCM), the eight multiplier port returns (45 kOhm and a 2 pF coupling each) on VB_LOWER and VB_UPPER, the filter's four output returns and the make-up gates on VCM, the phase shifter's four input returns (30 kOhm and a 1.8 pF coupling each) on VBS | line voltages, settle_us (2 mV band, slowest line), current |
| bias_lines (signoff/bias.toml) | command: the bias deck's circuit and load with the knobs at code 16, a 6 us transient from the supply ramp, once on the extracted bias and once on its schematic | as bias | each line's voltage and its difference between the two views, line_error_mv |
| filter | 200 mVp from 50 ohm a leg, AC | the drawn core (its extraction in signoff runs), 120 fF on each core output | V0 and V90 amplitude, quadrature phase and ratio, quad_error_deg (distance of the phase from 90 deg) |
| adder | filter at 400 mVp, transient | both multipliers | adder amplitudes, A0/A45 and A90/A135 ratios, HD3 |
| multiplier | 100 mVp ports 90 deg apart behind the adders' 2 kOhm | phase shifter and DAC | stack voltages, 2f output, HD4, feedthrough |
| phase_shifter | 60 mVp I and Q behind the multipliers' 1.2 kOhm, AC over 32 codes, input common mode from a DC copy of a multiplier output branch | 100 fF on each output | trim reach and steps, bit angles, gain, input capacitance, both margins over V_dsat of every cascoded stack (main tails, DAC units at codes 0, 16 and 31, the bias reference) |
| filter_error | doubler core behind ideal quadrature sources with 2 % amplitude or phase error | as doubler | shift of imbalance and phase error at 100, 200 and 400 mVp |
| core (signoff/doubler_core.toml) | the core alone, exact quadrature behind 1 kOhm a leg at the levels that 100, 200 and 400 mVp give at the filter | phase shifter and DAC at code 16 | 2f amplitudes, phase error and imbalance at each level, imbalance_db |
| model | command: the filter, phase shifter and core benches at the corner, four runs side by side, then the model in Icarus | as those benches | model reach and steps over the 32 codes at 200 mVp, its phase error and output at code 16 |
| model_match | command: the doubler deck at all 32 codes, eight runs side by side, and the model with the same corner's parameters | as doubler | largest phase and amplitude difference, and the code where the phase differs most |
| logic (verif/logic.py) | Icarus: trim_control against the model and its own tester, then the reset test | | failures, unknown_outputs |
| flow (flow/flow.py) | the stock OpenROAD flow on sky130hd, slow and fast corners | | setup_slack_ns, hold_slack_ns, route_violations |
| trim_mismatch | the trim search at tt on mismatch seeds 101 to 108 | as doubler | each seed's untrimmed error, code, trimmed error, rejection and imbalance |
| contributors.py | the doubler deck with one matched device stepped by its one-sigma mismatch at a time | as doubler | imbalance and phase shift per device and per block |
| crossings.py | collects the doubler runs of `make crossings` | | one table of output, phase, imbalance, current and function |
| headroom_crossings.py | collects the phase shifter runs of `make headroom-crossings` | | one table of both margins of every cascoded stack and the largest step, misses starred |
| knob_dc | whole circuit at rest, input at its common mode, all four knobs on one code, a `.dc` sweep over 32 codes through behavioural bit drivers behind 1 kOhm | as doubler | each knob's offset at codes 0, 16 and 31, its bit weights, the smallest and largest step, the reach and the zero error |
| offset_dac | bias, four knobs and the port networks alone, one code on all four, operating points | port networks (45 kOhm and 2 pF on each return) | offsets, the reach as knob_dc defines it, steps, bit weights, line movement against the knobs off, unit drains, knob current, currents with PD high (the arrays' share through each knob's return source) |
| offset | command: knob_dc, then the doubler deck with every knob at 16 and with the lower-port and upper-port knobs at 0 and at 31, three runs side by side | as doubler | axis of each knob (f term per mV), angle between each multiplier's axes, half-step residual, imbalance, phase and output moved by the knobs |
| knob_trim | command: the doubler deck at knob codes 16, lower knobs at 24, upper knobs at 24, then the solved codes and their neighbours and the kept codes, three runs side by side | as doubler | feedthrough before and after trim, the worse of I and Q, kept codes, axis angles |
| knob_mismatch | knob_trim on mismatch seeds 301 to 308 at the corner, four runs side by side | as doubler | a table of each seed's untrimmed and trimmed feedthrough, solved moves and codes, and the spread of the moves |
| power_down | whole circuit running, PD rising with a 100 ps edge behind 1 kOhm, input held at its common mode | as doubler | pd_current_ua (supply current 1.5 to 2 us after the edge, less IREF), output common mode |
| wake_up | whole circuit off at its operating point, then PD falling (start=0), IREF arriving 1 us after VDD (start=1) or VDD ramped over 10 us (start=2), 200 mVp input | as doubler | wake_us from sliding 8-cycle fits (measure/settle.py), settled phase and amplitudes |
| knob_step | bias, four knobs and the port networks as in offset_dac, the couplings driven from an ideal DC source in place of the adder outputs, one code on all four, stepped 16, 0, 31, 15, 16 a microsecond apart, transient | port networks (45 kOhm and 2 pF on each return) | knob_settle_ns, the worst of each step's last instant more than a tenth of a step from the offset's level at the end of the 1 us dwell (the mean of its last 50 ns), and the step |
| code_step | code pins stepped 15 to 16, 16 to 0 and 0 to 31 with 100 ps edges behind 1 kOhm, one transient | as doubler | settle_ns, the worst of the three steps from sliding 2-cycle fits, and each step's figure |
| noise | command: the doubler deck's 200 mVp transient for the conversion gains, then `.noise` at 2f on both outputs and at f on the four multiplier ports | as doubler | densities, gains and noise_floor_dbc_hz, an estimate |

The post scripts (`*_post.py`) read the waveform each deck writes and fit it with `measure/sinefit.py` over whole input cycles. The command benches build their decks from the same files with benches/decks.py, which puts signoff's header and netlist in place of a deck's own `.lib` and cell includes and runs each deck with signoff's own ngspice settings.

## Model parameters

The model bench fits the core's gain and compression against the amplitude at the core's own pins, because its 1 kOhm sources lose about a fifth to the extracted core's input capacitance, and raises the sources 1.3 times so that the three levels cover what 100 to 400 mVp give. Figures from `make datasheet` on the final circuit of this step, with every block extracted (model_parameters.txt of each corner's model run, I side; the Q side agrees within 0.1 %).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| filter gain (V0 against the input) | 0.341 | 0.345 | 0.337 |
| core gain, 2f product in mV per mV squared of core drive, before compression | 0.00901 | 0.01204 | 0.00655 |
| core phase error, extrapolated to zero drive (deg) | +0.509 | +0.563 | +0.450 |
| phase shifter phase at code 16 (deg) | +0.067 | +0.075 | +0.060 |
| phase shifter gain, small signal | 5.81 | 5.97 | 5.42 |
| bit 0 to bit 4 (deg) | 0.358, 0.716, 1.431, 2.859, 5.708 | 0.424, 0.848, 1.694, 3.384, 6.757 | 0.305, 0.611, 1.220, 2.438, 4.869 |

With only the core drawn the same run gave a filter gain of 0.357, a core gain of 0.00959 and a phase shifter gain of 6.30 at tt: the drawn filter loses 4.5 % of its output and the drawn phase shifter 8 % of its gain.

## Block results

Schematic, from `signoff sim signoff/doubler.toml BENCH --corner C`, on the circuit before the phase shifter's couplings and the knobs and before the leaves were drawn (not rerun, except where the README gives newer figures; its Drawn blocks section has each leaf's own row on both views), with every gain resistor at 5.73 um, the multiplier without degeneration and the multiplier and phase-shifter tails on the VBM line. The filter now has the drawn core as its load, so its schematic rows come with `--schematic` and carry no wire estimates, and the rows marked core extracted come without it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias: VBN, VBM, VCM (V) | 0.787, 0.808, 1.019 | 0.819, 0.818, 1.070 | 0.752, 0.805, 0.955 |
| bias: VBCN, VBCM (V) | 1.020, 1.021 | 1.024, 1.038 | 1.008, 1.012 |
| bias: VB_LOWER, VB_UPPER (V) | 1.179, 1.566 | 1.159, 1.454 | 1.206, 1.665 |
| bias: settling after power-up with the circuit's load (us) | 1.71 | 1.70 | 1.64 |
| filter: V0, V90 (mVp) | 77.6, 77.6 | 78.4, 78.4 | 77.0, 76.9 |
| filter, core extracted: V0, V90 (mVp) | 71.3, 71.4 | 72.1, 72.3 | 70.7, 70.8 |
| filter: V90 against V0 (deg, dB) | 90.40, -0.002 | 90.43, +0.006 | 90.29, -0.009 |
| filter, core extracted: V90 against V0 (deg, dB) | 90.08, +0.016 | 90.08, +0.023 | 90.00, +0.008 |
| adder at 400 mVp: A0, A90 (mVp) | 193, 172 | 193, 169 | 191, 174 |
| adder: A0/A45, A90/A135 (dB) | +0.008, -0.038 | +0.006, -0.036 | +0.004, -0.035 |
| adder: worst HD3 (dB) | -51.2 | -50.6 | -51.9 |
| adder: current of the four (mA) | 2.70 | 2.62 | 2.75 |
| multiplier: tail, lower pair, quad V_DS (V) | 0.34, 0.38, 0.69 | 0.30, 0.29, 0.66 | 0.38, 0.45, 0.73 |
| multiplier: 2f output at 100 mVp ports (mVp) | 60.9 | 85.4 | 42.4 |
| phase shifter: reach below and above code 16 (deg) | 5.78, 5.42 | 6.70, 6.28 | 5.10, 4.78 |
| phase shifter: step range (deg) | 0.360 to 0.363 | 0.418 to 0.421 | 0.318 to 0.320 |
| phase shifter: gain (dB), input capacitance (fF) | 14.7, 39 | 15.3, 18 | 13.9, 59 |
| phase shifter: margin over V_dsat, signal devices, then the smaller of each stack's two (tail, DAC, reference) (mV) | 281, 156, 151, 139 | 307, 127, 124, 113 | 229, 150, 150, 144 |
| phase shifter and DAC current (mA) | 1.74 | 1.49 | 2.06 |

The phase shifter bench takes its input common mode from a DC copy of one multiplier output branch (R_M, two quads, one lower-pair device and one tail on the bias lines), which matches a real multiplier to seven digits. The R_M drop is 0.390 V at tt, 0.360 V at ss_cold and 0.420 V at ff_hot. The margins in the table are at each corner's own supply; at ff, 1.62 V, 85 C the tail stack keeps 107 mV, the DAC 122 mV and the reference 116 mV. The bias rows come from the bias bench with the circuit's load after the stacked-replica lines and the faster VCM and port lines went in. The other block rows predate that revision.

The filter_error bench (first cut, tt) moved the imbalance by +0.004, +0.005 and +0.021 dB at 100, 200 and 400 mVp for a 2 % amplitude error between V90 and V0, and by -0.003, -0.004 and -0.023 dB for a 2 % quadrature error. It has not been rerun on the present circuit.
