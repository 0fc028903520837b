# aga-quad-doubler

aga-quad-doubler is a SKY130 quadrature frequency doubler for the transmit and receive LO of a MedRadio implant transceiver. It takes the 200.5 to 203 MHz differential VCO signal and delivers 401 to 406 MHz I and Q, with a 5-bit phase trim. Running the VCO an octave below the LO keeps the power amplifier from pulling it.

A three-stage RC polyphase filter splits the input into V0 and V90. Four degenerated adders form 0, 45, 90 and 135 degree phases, and two Gilbert multipliers take I = A45 x A135 and Q = A0 x A90. Both multipliers therefore see ports exactly 90 degrees apart, so their compression tracks at every drive level. A cross-coupled phase shifter, steered by a binary current DAC, turns the I/Q angle by about 0.36 degrees per code around code 16.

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

Every figure below was simulated on the schematic (transistor level with junction areas and estimated wire loads, no layout yet). Rows come from `signoff run signoff/doubler.toml` on this tree, block figures from `signoff sim signoff/doubler.toml BENCH --corner C`. Corners: tt is 1.8 V and 27 C, ss_cold is 1.62 V and -20 C with high R and C, ff_hot is 1.98 V and 85 C with low R and C.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Function (2f purity, amplitude, phase), both band edges | pass | pass | pass | pass | doubler |
| Supply current (mA) | at most 6.5 at tt | 5.61 | 5.57 | 5.64 | doubler |
| Output, smaller of I and Q (mVp differential) | at least 200 at ss_cold | 235 | 362 | 145 | doubler |
| Untrimmed phase error at code 16 (deg) | | -0.05 | -0.06 | -0.06 | doubler |
| Untrimmed phase error sigma, 30 seeds (deg) | at most 1.2, stretch 0.6 | 0.76 | | | doubler, samples |
| Feedthrough of the input frequency, nominal (dBc) | stretch below -35 | -74 | -72 | -78 | doubler |
| Trim reach below code 16 (deg) | at least 4 | 5.81 | 6.19 | 5.77 | trim |
| Trim reach above code 16 (deg) | at least 4 | 5.44 | 5.81 | 5.40 | trim |
| Largest step at the major carries (deg) | at most 0.5 | 0.362 | 0.385 | 0.360 | trim |
| Smallest step (deg) | at least 0 | 0.362 | 0.384 | 0.360 | trim |
| Phase error after trim (deg) | at most 0.5 | 0.048 | 0.055 | 0.059 | trim |
| Sideband rejection after trim (dB) | at least 38 | 55.0 | 55.8 | 54.8 | trim |
| I/Q imbalance over 100 to 400 mVp (dB) | at most 0.15 | 0.031 | 0.030 | 0.030 | trim |

One whole-circuit transient (28 input cycles, 8 of them fitted) takes 12 s of CPU on one thread at tt, measured with `time ngspice -b` on the deck of the doubler bench. A whole `signoff run` took 2 min 22 s of wall time on 8 cores, and `.ci/run` on a clean clone with an empty HOME took 156 s.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | 200.5 to 203 MHz, 100 to 400 mVp differential from 100 ohm, DC-coupled to the filter |
| IOUTP, IOUTN, QOUTP, QOUTN | output | 401 to 406 MHz, 100 fF on each pin, I leads Q by 90 deg |
| IREF | input | 20 uA reference current into the pin |
| CODE0 to CODE4 | input | static 1.8 V CMOS trim code, 16 is zero offset, the phase error rises with the code |

## Status

The whole circuit works at every corner as a first cut, and every transistor row of the specification is met on the schematic except the stretch phase sigma.

- The untrimmed phase sigma is 0.76 deg against the 0.6 deg stretch. Quad offsets dominate it (see doc/failures.rst).
- The output is 145 mVp at ff_hot against our 240 mVp design target. The specification's limit sits at ss_cold, where the output is 362 mVp.
- Under mismatch the input-frequency feedthrough is -29 dBc on average and -24 dBc at worst over the 30 seeds of the phase-sigma run, so the -35 dBc stretch is met only at the nominal point. The I/Q imbalance in the same run has a sigma of 0.16 dB before trim.
- Adder HD3 at 400 mVp with the multipliers as load is -50 dB at tt and -48 dB at ss_cold, short of the -60 dB design target. The imbalance row still holds at 0.03 dB.
- Not built yet: the real-number model and its agreement bench, the trim logic and its flow, the drawn core with its own analog configuration, the datasheet, and the planted faults that guard them. Each stands in signoff/pending.

## Use

`signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.

```
make sim      # the whole circuit at typical: phase error, imbalance, amplitude, current
make check    # unit tests, then signoff run on signoff/doubler.toml
```

`make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs what is missing, runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL or SIGNOFF ERROR.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, their post scripts and the command benches (trim, filter_error) |
| measure/ | least-squares sine fitter, I/Q figures and the trim code picker |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | unit tests, tests/cases (made here), tests/faults (planted-bug patches) |
| doc/ | design review table and failure notes |
