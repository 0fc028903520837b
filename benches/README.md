# Benches

Every bench is a plain ngspice deck or a command that writes its own decks. Each runs through `signoff sim signoff/doubler.toml BENCH --corner C`, which supplies the models, the corner and the cells. The decks also run by hand from the repository root with `ngspice -b benches/NAME.sp`, at typical.

| Bench | Drives | Loads | Prints |
|---|---|---|---|
| doubler | whole circuit, 200 mVp from 50 ohm a leg, amplitude raised over five cycles | 100 fF on each output | function, phase_error_deg, vout_mvp, idd_ma, feedthrough_dbc, imbalance_db |
| trim | doubler deck at the codes of the search, four runs side by side | as doubler | reach, steps, chosen code, its phase error, sideband rejection, imbalance over 100 to 400 mVp |
| bias | supply and IREF rising together over 100 ns | 8 pF on VBN, 2 pF on VBC (tail gates) | bias voltages, settle_us (2 mV band), current |
| filter | 200 mVp from 50 ohm a leg, AC | four adders and both multipliers | V0 and V90 amplitude, quadrature phase and ratio |
| adder | filter at 400 mVp, transient | both multipliers | adder amplitudes, A0/A45 and A90/A135 ratios, HD3 |
| multiplier | 100 mVp ports 90 deg apart behind the adders' 2 kOhm | phase shifter and DAC | stack voltages, 2f output, HD4, feedthrough |
| phase_shifter | 60 mVp I and Q behind the multipliers' 1.2 kOhm, AC over 32 codes | 100 fF on each output | trim reach and steps, bit angles, gain, input capacitance, headroom |
| filter_error | doubler core behind ideal quadrature sources with 2 % amplitude or phase error | as doubler | shift of imbalance and phase error at 100, 200 and 400 mVp |

The post scripts (`*_post.py`) read the waveform each deck writes and fit it with `measure/sinefit.py` over whole input cycles.

## Block results

Schematic, from `signoff sim` at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias: VBN, VCM (V) | 0.788, 1.023 | 0.819, 1.069 | 0.756, 0.966 |
| bias: settling after power-up (us) | 0.78 | 0.82 | 0.75 |
| filter: V0, V90 (mVp) | 77.7, 77.7 | 78.4, 78.5 | 77.1, 77.0 |
| filter: V90 against V0 (deg, dB) | 90.54, -0.0004 | 90.60, +0.010 | 90.40, -0.009 |
| adder at 400 mVp: A0, A90 (mVp) | 203, 174 | 207, 171 | 199, 176 |
| adder: A0/A45, A90/A135 (dB) | +0.024, -0.055 | +0.023, -0.054 | +0.018, -0.049 |
| adder: worst HD3 (dB) | -49.7 | -48.1 | -51.9 |
| adder: current of the four (mA) | 2.70 | 2.62 | 2.75 |
| multiplier: tail, lower pair, quad V_DS (V) | 0.33, 0.39, 0.76 | 0.33, 0.29, 0.64 | 0.31, 0.41, 0.98 |
| multiplier: 2f output at 100 mVp ports (mVp) | 37.1 | 49.4 | 28.1 |
| phase shifter: reach below and above code 16 (deg) | 5.81, 5.45 | 6.00, 5.62 | 5.87, 5.50 |
| phase shifter: step range (deg) | 0.362 to 0.365 | 0.374 to 0.377 | 0.366 to 0.369 |
| phase shifter: gain (dB), input capacitance (fF) | 14.6, 39 | 15.9, 9 | 12.9, 63 |
| phase shifter: margin over V_dsat, signal, tail, DAC (mV) | 201, 100, 149 | 143, 109, 106 | 242, 68, 125 |
| phase shifter and DAC current (mA) | 1.72 | 1.74 | 1.70 |

The filter_error bench at tt moved the imbalance by +0.004, +0.005 and +0.021 dB at 100, 200 and 400 mVp for a 2 % amplitude error between V90 and V0, and by -0.003, -0.004 and -0.023 dB for a 2 % quadrature error.
