Design review
=============

The plan was reviewed by hand calculation before any circuit was drawn, and a second reading of the plan added two cases. Cases 13 to 22 come from a review of the first circuit, its netlists and its runs, and from a review of the plan for the corners and the drawn core. Cases 23 to 32 come from a review of the drawn core with the model and logic, and from a review of the plan for the finished macro. Cases 33 and 34 come from a review of the replica bias and power-down, cases 35 to 39 from a review of the plan for the stacks' room and the feedthrough knobs, and case 40 from a reading of the datasheet. The table keeps each failing case, how bad it is, what we changed, and the test or run of this project that covers it. Runs are named as ``signoff sim signoff/doubler.toml BENCH`` benches or as rows of ``signoff/doubler.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With V90 lagging V0, Q carries the opposite sign, the measured error reads 180 deg and a sideband search picks the worst code.
     - breaks function and every trim row
     - The filter is wired so V90 leads V0 (the filter bench reads +90.5 deg). The error is wrapped into (-180, 180]. The P cross pair injects -Q, so the error rises with the code.
     - tests/test_sinefit.py (I leading, lagging, swapped); rows function_typical and function_corners; trim reach rows.
   * - 2
     - A picker that only looks at the eight coarse codes and their neighbours keeps code 14 at 0.78 deg for a +1.5 deg error, and code 17 at -0.64 deg for -1.0 deg.
     - breaks trimmed_phase
     - A line through the eight phases predicts the code. The predicted code and its neighbours are simulated, the walk steps on while the best sits at an edge, and 0 or 31 is reported as out of range.
     - tests/test_trimpick.py (+1.5 deg picks 12, -1.0 deg picks 19, out of range, a bowed table); trim bench, row trimmed_phase.
   * - 3
     - An undegenerated make-up pair loads R_L with its full output conductance and pulls the axis gain 0.1 to 0.3 dB low at every drive.
     - breaks amplitude_balance
     - Every adder is built from one degenerated unit (W 4.7 um, L 0.5 um, 44 kOhm R_E, split tails). The axis adder has 12-unit signal pairs and 5 make-up units per pair with their gates at VCM.
     - adder bench, a0_a45_ratio_db with both multipliers as load (+0.024 dB at tt, +0.018 to +0.023 dB at the other corners); row amplitude_balance.
   * - 4
     - The third harmonics of axis and diagonal adders lie in anti-phase and give an I/Q error of about four times the HD3.
     - eats the imbalance margin
     - HD3 target of -60 dB at 400 mVp with gm R_S above 2 per side. The unit reaches -63 dB on a linear load at tt, but the multiplier ports pull it to -50.6 dB at worst (ss_cold). Four attempts are in doc/failures.rst, and the target stands in signoff/pending.
     - adder bench, hd3_db at 400 mVp; row amplitude_balance (0.007 dB worst over 100 to 400 mVp on the extracted core).
   * - 5
     - With tail currents fixed by IREF, a gm R chain is weakest at ff_hot, not at the slow corner where the limit sits.
     - fails 200 mVp at the fast crossings
     - The multiplier and phase shifter tails sit on VBM, which rises about as T/R, and the multiplier has no degeneration (finding 13). The schematic gives 266 mVp at ff_hot and 239 mVp at the worst crossing (ff, 1.62 V, 85 C). The extracted core gives 172 and 153 mVp there, against our 200 mVp target, because the wiring costs about 4 dB. That target stands in signoff/pending.
     - doubler bench vout_mvp at every corner (row output_slow at ss_cold); ``make crossings``, recorded in the README.
   * - 6
     - One angle per DAC unit makes all 31 model steps equal, so no model row can fail.
     - empties the model rows
     - The phase shifter bench measures the angle of each bit alone (bit0_deg to bit4_deg), and the model (model/quad_doubler.sv) sums the five weights. It gives a smallest step of 0.343 deg at tt where the bench measures 0.360 deg across the 15 to 16 carry, so the bits do not add exactly and the model shows it.
     - model bench, rows model_reach_negative, model_reach_positive, model_step and model_monotonic at every corner. The planted DAC fault (bit 3 of four units) takes model_monotonic to -1.10 deg at tt. model_match bench (0.012 deg worst over the 32 codes).
   * - 7
     - A configuration of kind models runs no DRC or LVS, so a layout fault aimed at LVS cannot be caught.
     - planted fault uncaught
     - The drawn core has its own configuration of kind analog (``signoff/doubler_core.toml``) with its locked limits and the core bench.
     - the planted R_E fault fails that configuration's lvs.
   * - 8
     - 110 to 150 whole-circuit transients at 60 s each, with the model match run one at a time, miss the 30-minute aim.
     - misses the CI aim
     - The trim bench runs four simulations side by side and model_match eight. One whole-circuit transient takes 17.6 s of CPU at tt with the extracted core.
     - README (CPU time and CI wall time).
   * - 9
     - The phase sigma budget left out the multiplier and phase shifter output poles, about 0.66 deg at 2.2 % RC mismatch.
     - costs the 0.6 deg stretch
     - R_M and R_O are 5.73 um wide (finding 18), and the multiplier has no degeneration.
     - rows phase_sigma and phase_sigma_stretch: 0.377 deg on the schematic and 0.42 deg with the core extracted, over the 30 seeds at tt.
   * - 10
     - A lower-pair offset sigma of 4.3 mV gives about -22 dBc of input-frequency feedthrough at one sigma.
     - stretch row, and purity in silicon
     - Lower pair and quads are 25 um2 each (W 50 um, L 0.5 um, regular VT), about 0.67 mV sigma.
     - row feedthrough (nominal, -66 to -70 dBc on the extracted core). The 30-seed run gives -26.0 dBc mean and -20.7 dBc worst, recorded in the README (finding 16).
   * - 11
     - Second review: with hard-switched quads I follows abs(A45) and Q follows abs(A0), so a 2 % filter amplitude error gives -0.087 dB of imbalance and 0.58 deg of phase, to first order.
     - would break amplitude_balance
     - All four adders have the same R_L, and the quads are not driven hard (about 90 mVp on the upper ports at 200 mVp input), so the multipliers stay close to products. A 2 % amplitude error moves the imbalance by +0.004, +0.005 and +0.021 dB at 100, 200 and 400 mVp, a 2 % quadrature error by -0.003, -0.004 and -0.023 dB.
     - filter_error bench at tt (a command bench that replaces the filter with quadrature sources behind 1 kOhm). Not in CI.
   * - 12
     - Second review: the production sweep has no handshake with the tester. Logic that takes a reading on every clock while valid stays high reads one held value for all 32 codes and keeps code 0.
     - would break trimming in production
     - trim_control takes one reading per request. It raises request only while valid is low, takes the reading at the first edge that sees valid high, drops request there, and moves to the next code only once valid has fallen.
     - logic bench (row logic_bench): testers with latencies of 1 to 4 clocks that hold valid up to 6 clocks past request, and a stale valid held high when the sweep starts. Every sweep takes exactly 288 readings, 32 for each knob pass and 32 for the phase, in code order and with the measure select of its stage.
   * - 13
     - Review of the first circuit: with tails fixed by IREF and soft products, the output fell with temperature, 362 mVp at ss_cold, 235 at tt and 145 at ff_hot, and lower at the fast hot crossing.
     - mixer drive below 200 mVp at the hot corners
     - The multiplier tails and the phase shifter's main tails sit on their own line (VBM), made from IREF by a Delta-V_GS over R cell with no loop, so the current rises about as T/R. The multiplier has no degeneration, so its gain follows that current. The quads stay soft.
     - doubler bench vout_mvp at every corner (row output_slow at ss_cold), ``make crossings``. Three attempts in doc/failures.rst.
   * - 14
     - The 30-seed run gave an amplitude imbalance sigma of 0.16 dB, and phase trim cannot correct amplitude.
     - yield of the sideband rejection row
     - Every gain-setting resistor (R_L, R_M, R_O) is 5.73 um wide and the multiplier's R_E is gone. The 30 seeds at tt give 0.045 dB on the schematic and 0.040 dB with the core extracted.
     - the 30-seed run (rows phase_sigma and phase_sigma_stretch print it beside the phase), ``make contributors``, ``make trim-mismatch``.
   * - 15
     - At the nominal corners the untrimmed error is about -0.05 deg, so the trim search never corrects anything in CI.
     - a search that always keeps code 16 passes CI
     - ``make trim-mismatch`` runs the trim search on eight fixed mismatch seeds at tt and records each seed's error, code, trimmed error and rejection.
     - README table of that run.
   * - 16
     - The input feedthrough under mismatch was -29 dBc on average and -24 dBc at worst, while CI sees only the nominal figure.
     - stretch row, and 2f purity in silicon
     - Recorded after every multiplier change. Without degeneration the 30 seeds give -29.7 dBc mean and -23.4 dBc worst on the schematic, and -26.7 dBc mean and -20.6 dBc worst with the core extracted, whose own nominal feedthrough is -67 dBc. The worst seed keeps 20.6 dB of 2f purity against the function's 20 dB. Not met, listed in signoff/pending.
     - the 30-seed run's feedthrough, in the README.
   * - 17
     - No crossing had been run.
     - corners blind to the hot low-supply case
     - ``make crossings`` runs the doubler bench at both band edges at ss_cold with 85 C, ff_hot with 1.62 V and the other crossings listed in the README.
     - README table of that run.
   * - 18
     - The kit's res_high_po has a head term of 6.3 %/sqrt(W) beside the body term, so the narrow R_E and the 2.85 um loads set most of the imbalance sigma.
     - about one part in six below 38 dB of rejection
     - Gain resistors at 5.73 um, the multiplier's R_E removed.
     - ``make contributors`` table; the 30-seed imbalance sigma.
   * - 19
     - A tail rising as T/R gains only about 20 % through a degenerated multiplier, and the phase shifter loses another 1.7 dB at ff_hot.
     - an attempt spent on a lever that cannot close 200 mVp
     - The first attempt (rising tail alone) gave 144 mVp at ff_hot and confirmed it. The degeneration went, and the phase shifter's tails moved to the rising line. The phase shifter bench now takes its input common mode from a DC copy of the multiplier's output branch, so it follows the real one at every corner (0.36 to 0.42 V below the supply).
     - doubler bench vout_mvp at every corner; ``make crossings``; phase_shifter bench.
   * - 20
     - The trim bench wrote ``.include cells/doubler_core.spice`` into its decks, so once the core's children left the cell list ngspice would find no adder or multiplier, or the trim rows would stay on the schematic.
     - the drawn core cannot land
     - The trim and filter_error benches walk the cells that their decks instance and take every cell that ``$SIGNOFF_NETLIST`` defines from it, so no deck includes a listed cell from cells/. Their cell lists name doubler_core.
     - trim rows on the extracted core (``signoff run signoff/doubler.toml``).
   * - 21
     - The planted adder-sign fault patched only the schematic, so with the core extracted function_typical would still read 1.
     - a fault that no longer bites
     - The patch makes the same slip in cells/doubler_core.spice and in the layout script's A135 input list, and the fault entry rebuilds the layout and its extraction (``make layout``).
     - the fault entry of ``signoff/doubler.toml``.
   * - 22
     - LVS refuses ideal capacitors, so the wire estimates left the drawn cells and the adder and multiplier benches lost them.
     - schematics simulated without wire loads
     - The estimates (45 fF on each adder output, 25 fF on each multiplier port, 20 fF on each multiplier output) sit in the adder and multiplier benches. The filter bench now has the drawn core as its load, so its extracted view carries the real wiring and its schematic view carries none. The drawn core showed the estimates to be low, see doc/failures.rst.
     - adder and multiplier benches; filter bench with the core extracted.
   * - 23
     - Under mismatch the input feedthrough reaches -26.5 dBc on average and -20.1 dBc at worst over 50 seeds on the extracted core, a Rayleigh spread that leaves about 1 % of parts under the function's 20 dB of 2f purity.
     - function yield and the stretch row in silicon
     - An offset knob on each of the four multiplier ports (offset_dac), trimmed in production before the phase. The multiplier's gate returns end on pins of the core, and each knob puts a signed current through two R_S of 1.64 kOhm to the port's line.
     - row feedthrough_trimmed (knob_trim bench, three fixed seeds at tt, -47.5 to -56.2 dBc from -21.5 to -25.8 dBc); ``make feedthrough-mismatch`` (eight seeds at three corners, every seed below -40 dBc at tt, ss_cold and ff_hot, the worst -44.3 dBc).
   * - 24
     - The cascode line VBC was a diode plus 20 uA across poly and moved against the bottom devices' V_dsat, so the DAC cascodes kept 61 mV and the phase shifter tails 54 to 63 mV over V_dsat.
     - tail currents that move with supply and common mode
     - Three cascode lines from stacked replicas (finding 28). Every stack keeps at least 107 mV on both devices at tt, ss_cold, ff_hot and ff at 1.62 V and 85 C. At the hot low-supply crossings (ss, tt and ff with high R and C, each at 1.62 V and 85 C) the cascodes keep -4 to 66 mV, because the multiplier's output common mode falls there, see doc/failures.rst.
     - rows shifter_tail_headroom, dac_headroom and reference_headroom at every corner and at 1.62 and 1.98 V (phase_shifter bench, which prints both margins of each stack).
   * - 25
     - The macro had no off state, and no bench turned anything on or off.
     - an LO that cannot sleep, start-up untested
     - PD pin on the bias and the top level. PD high steers IREF to VSS, lifts both PMOS gate lines to VDD and pulls every line, VCM and both port lines to VSS. The power_down bench reads 0.07 to 0.40 uA with PD high, and the wake-up takes 1.26 us at ss_cold.
     - rows pd_current (every corner) and wake_up (ss_cold); ``make startup`` for the wake-up at tt and ff_hot, IREF arriving 1 us late and a 10 us supply ramp; the planted port-line fault fails pd_current.
   * - 26
     - The production procedure waited for the outputs to settle after each code, but no bench changed a code.
     - the tester's wait was a guess
     - code_step bench through the pins' own drivers behind 1 kOhm: 16 to 0, 0 to 31 and 15 to 16 settle within 0.05 deg inside the first two-cycle fit window (14.9 ns) at every corner. The procedure waits 200 ns.
     - row code_settle at every corner.
   * - 27
     - Only the core is drawn, and its own wiring already costs 4 dB at the hot low-supply crossing.
     - no macro to place, the real output at the crossings unknown
     - Every block is drawn by a script of its own and signed off alone. With every block extracted the output is 230 mVp at tt and 138 mVp at ff, 1.62 V, 85 C, about 2 dB under the core-only figures, 1.8 dB of it in the phase shifter's wiring. The macro, which holds the wiring between the blocks, is not assembled yet.
     - signoff/polyphase.toml, phase_shifter.toml, trim_dac.toml, offset_dac.toml and bias.toml (DRC, LVS, one row each); every row of signoff/doubler.toml on the extractions; ``make crossings`` and ``make trim-mismatch`` with every block drawn. The wiring between blocks is still estimated. Listed in signoff/pending (output_hot, macro).
   * - 28
     - A replica of the bottom device alone leaves it in triode, because the bottom device keeps the cascode line less the cascode's own V_GS with its overdrive and body effect.
     - the headroom fix misses everywhere
     - Each line stacks a diode at the real cascode's density on a bottom replica at its density, one line for each kind of stack and current (VBCM on VBM, VBCN on VBN, VBCR for the reference). The bottom replica is held in triode and a poly drop from a T/R current adds the rest.
     - the three headroom rows; bias bench for the line voltages and settling.
   * - 29
     - The two knob axes of each multiplier can be 5 to 10 deg from orthogonal, so one pass of two sweeps leaves up to -35 dBc on the worst parts.
     - feedthrough after trim misses -40 dBc
     - trim_control sweeps each multiplier's lower and then upper knob twice, I before Q, ahead of the phase sweep. The transistors put the axes 86.5 to 88.0 deg apart at the three corners (offset bench).
     - logic bench (row logic_bench): the model as plant with axes 80 and 100 deg apart and noisy readings, every kept code leaving at most -40 dBc (-43.2 dBc at worst over 174 sweeps); model row knob_trimmed; the offset bench's axis angles.
   * - 30
     - With code 16 at zero a 5-bit knob of fixed step cannot hold both its reach at ff_hot and its step at ss_cold.
     - the knob trim misses at one end of the corners
     - Units on VBK, fed partly from IREF through the PMOS distribution and partly through poly from VB_LOWER, so the step u R_S holds within 3 % over the corners and, with the bit drivers on VB_LOWER, within 8 % over both supplies too (0.266 to 0.286 mV, offset_dac bench). Five bits reach 3.98 mV at ff, 1.62 V, 85 C, and half the largest step leaves -45.7 dBc at ss, 1.98 V, -20 C.
     - rows knob_reach, knob_dc_monotonic and knob_zero (knob_dc bench) and knob_halfstep (offset bench) at every corner; the same benches with ``--at vdd=1.62`` at ff_hot and ``--at vdd=1.98`` at ss_cold; model row knob_monotonic.
   * - 31
     - The new benches would take CI to 35 to 55 minutes if every case ran there.
     - CI over its time limit
     - CI runs pd_current at every corner, the wake-up at ss_cold only and code_settle at every corner. The wake-up at tt and ff_hot, late IREF and the supply ramp are ``make startup``. The wake-up and code-step rows come first among our own rows, so their runs start early. knob_dc is one DC sweep (14 s).
     - README (CPU times and CI wall time, 3,796 s for the clean-clone run of this tree).
   * - 32
     - The bias bench put no load on VB_LOWER, VB_UPPER or VCM, so a knob DAC's current through its return resistors could move a line unseen.
     - multiplier headroom lost at ss_cold
     - The bias bench carries the port networks with their knob DACs and the filter's four output returns on VCM. Each line's knob total is given back by a PMOS top-up mirrored from units on VBK (40 for VB_LOWER, which also feeds VBK through poly, and 32 for VB_UPPER), so the lines move by at most 1.92 mV over codes 0 to 31 against the knobs off.
     - bias bench line_move_mv and settle_us at three corners; offset_dac bench.
   * - 33
     - The stack margins held only at the corners where the replica lines were tuned. At 1.62 V and 85 C the tail stack kept 18.8 to 58 mV and the DAC stack 44 to 66 mV, because the stacks' room was the multiplier's output common mode less the pairs' V_GS, which falls with heat.
     - tail and DAC currents that follow the supply and common mode
     - The phase shifter's pairs take the multiplier outputs through 1.8 pF couplings and sit on a line of their own, VBS (an lvt diode at the pair's density on a poly drop and a triode tail replica, 36 uA, pulled down with PD). The tail cascodes are 1,200 um wide and the DAC cascodes 8 um.
     - rows shifter_tail_headroom, dac_headroom and reference_headroom at 1.62 and 1.98 V and at -20 and 85 C at every corner; ``make headroom-crossings`` (24 runs, every device at least 102 mV).
   * - 34
     - The README's diagram lacked every new line and pin, and several tables came from the circuit before the bias revision.
     - records that a reader cannot trust
     - The diagram shows every bias line, PD and the knob pins. Tables rerun on this circuit or their stale columns dropped, each with its run.
     - README and datasheet.
   * - 35
     - A nominal supply cap of 6.2 mA would leave the 3-sigma end of the 30 seeds over the specification's 6.5 mA.
     - about 0.7 % of parts over 6.5 mA
     - The 30 seeds' 3-sigma upper end is held to 6.5 mA. With the knobs, VBS and the bleed the nominal current at tt is 6.08 mA, against 6.06 mA before.
     - row supply_current_3sigma (doubler bench, 30 seeds at tt, 6.05 mA mean, 3-sigma upper end 6.42 mA).
   * - 36
     - Coupling the phase shifter's inputs loses output at ff, 1.62 V and 85 C, the weakest crossing.
     - a crossing output worse than before
     - A PMOS bleed from VBM carries about a third of each output's current, so R_O is 44 % longer and the gain comes back.
     - ``make crossings`` (173 and 169 mVp at ff, 1.62 V, 85 C against 157 and 153 mVp before).
   * - 37
     - Knob units of 10 nA on VBN would add about 25 pF to VBN and slow the wake-up, and their total would move the port lines.
     - wake-up and multiplier headroom
     - Units of about 84 nA on VBK, a line of their own fed about 3.9 uA from IREF and about 1.5 uA through poly from VB_LOWER, pulled to VSS with PD. R_S is 1.64 kOhm, and each line's knob total is given back by a matched top-up.
     - rows wake_up (1.13 at ss_cold) and pd_current; bias bench line_move_mv.
   * - 38
     - A one-device phase shifter tail held to 1 % would need L of 4 to 5 um and 20 to 30 pF on VBM.
     - wake-up near 2 us
     - Both tail devices kept, the room taken from the input through the couplings.
     - rows shifter_tail_headroom and wake_up.
   * - 39
     - A recorded run at 85 C alone would miss fs at 27 C and the slow-PMOS cold cases, and the reference stack's miss came from how VBCR splits the room.
     - a repair that cannot be seen to hold
     - ``make headroom-crossings`` runs sf, fs and both opposite-passive corners at both supplies and at -20, 27 and 85 C. XRRO is 22 um (was 18.8), sized at ss with low R and C.
     - ``make headroom-crossings`` table in the README; row reference_headroom.
   * - 40
     - Datasheet: knob settling measured against the final value (in fact the dwell's end level); 5 + L + H clocks a code.
     - misleads a tester
     - Measure named; 4 + L + H clocks.
     - row knob_settle; no bench counts clocks.
