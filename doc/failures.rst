Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix that was kept. Figures are from the schematic at tt unless a corner is named.

Multiplier
----------

Phase sigma of 3.0 deg
   The first multiplier had lvt quads of 10.5 um2 and a strongly inverted lower pair (W 25 um, L 1 um) with about 0.6 kOhm of degeneration. The 30-seed run gave a phase sigma of 3.0 deg. A quad offset shifts the switching instants, so the quad mixes the DC tail current with its own 2f switching and adds a 2f vector at twice the upper-port phase. With 250 uA of tail against about 80 uA of signal current, a 2 % width step on one quad (about 0.7 mV) moved the output by 1.3 deg. We changed the quads to regular-VT devices of 25 um2 (the kit's VT matching is 3.4 mV um against 5.5 mV um for lvt) and the lower pair to W 50 um, L 0.5 um in weak inversion with about 0.4 kOhm of degeneration, so more of the tail is signal current. The same 2 % step now moves the output by 0.6 deg, and the sigma fell to 0.76 deg. The quad term still dominates what is left, which misses the 0.6 deg stretch.

Output of 17 to 22 mVp
   With 110 mVp on both ports, 1 pF couplings, heavy degeneration and a 300 fF load, the 2f output was 17 mVp. The quads were far from switching and the coupling lost a third of the port signal. Couplings of 2 pF and a 0.5 mA tail, with the weak-inversion lower pair and light degeneration described above, brought the whole chain to 235 mVp at the outputs.

Output of 144 mVp at ff_hot with a rising tail
   The multiplier tails were moved to a bias line of their own (VBM), made from IREF by a Delta-V_GS over R cell, so that the tail current rises about as T/R (308, 368 and 444 uA at ss_cold, tt and ff_hot on the tail replica). The output stayed at 144 mVp at ff_hot and rose at ss_cold to 396 mVp. With 0.39 kOhm of degeneration between the split tails the lower pair's transconductance was set by R_E, not by the tail current, and the quads run in moderate inversion, where their steering slope falls as the current rises. We removed the degeneration (both tails on one node), so the product gain follows the tail current, and put the phase shifter's main tails on the same line. The output is now 266 mVp at ff_hot, 414 at tt and 576 at ss_cold (doubler bench, schematic).

Output of 184 mVp at ff, 1.62 V and 85 C
   With the tails on the rising line, the drop across the VB_UPPER replica's resistor rose with temperature, and at 1.62 V the PMOS feeding the replica ran out of room. The quad sources fell and both the multiplier and the phase shifter lost about 0.4 dB against 1.98 V. We scaled both replica resistors to the line's 24 uA and doubled the phase shifter's tail cascodes. The crossing then gave 195 mVp with the 0.11 kOhm degeneration of the second attempt, and 241 mVp once the degeneration was removed.

Adders
------

Upper-port amplitude and HD3
   With 25 um2 lvt quads, the upper-port adders (A90, A135) gave 175 mVp against 203 mVp on the lower ports at 400 mVp input, and their HD3 was -46 dB against -63 dB on a linear load. The quads' gate capacitance, which is nonlinear, draws distortion current through R_L. Smaller quads equalised the ports but raised the phase sigma (see above), so we kept 25 um2 regular-VT quads and accept -50 dB at tt for now. The fix we expect to need is a lower adder output impedance at the upper ports.

Filter phase error that did not follow the poles
   The filter read 90.5 to 90.6 deg whatever the pole placement. The heavier upper-port load reaches P90 and P270 through the adders' gate-drain capacitance but not P0 and P180. Swapping the multiplier ports flipped the sign of the error. Only equal port loads remove it, and its effect on I/Q is second order (see the filter_error bench).

Phase shifter and DAC
---------------------

Tail cascode starved at ss_cold
   With regular-VT main pairs, the pair sources sat at 0.39 to 0.43 V at ss_cold (1.32 V input common mode and a body-raised threshold near 0.8 V), leaving no room for the tail cascode. The main and cross pairs are lvt.

Gain of 4.1
   L 0.15 um pairs had about 0.49 mS of output conductance each, which cut the 1 kOhm R_O to about 0.67 kOhm. The main pairs went to L 0.18 um and the cross pairs to L 0.25 um, with R_O raised to 1.3 kOhm. The gain is now 14.6 dB at tt.

Input capacitance of 93 fF
   Miller multiplication of the main pair's gate-drain overlap loaded the multiplier outputs. Cross-coupled 22 fF MIM capacitors from each input to the opposite output neutralize it, leaving 9 to 63 fF over the corners.

DAC headroom of 61 mV at ss_cold
   The bit-4 switch of 1 um dropped 62 mV at 19 uA and squeezed that bit's cascode. The switches now scale with the bit weight, and the DAC cascodes run at a sixth of the unit's density.

Tail stacks short of room at 1.62 V and 85 C
   The main and cross pairs took their gates straight from the multiplier outputs, whose common mode falls with heat as the multiplier tails rise, and at ss, 1.62 V, 85 C the tail stack had only 123 mV over its two V_dsat. The pairs now take their input through 1.8 pF MIM couplings with the bottom plates on the multiplier side, and their gates return through 30 kOhm to a line of their own, VBS. VBS is an lvt diode at the main pair's density on a poly drop and a triode tail replica, fed from the T/R current, so the pairs' common source sits a set drop above what the tail needs. The couplings and the raised source cost about 1 dB of output at the hot low-supply crossings, most of it because the pairs then compress. A PMOS bleed from VBM now carries about a third of each output's current (130 uA at tt), so R_O went from 22.16 to 32 um with less drop across it. The higher gain turned each trim code about 7 % further, so the DAC units went from L 6 to 6.7 um. Attempts are listed at the end.

Reference diode at 92 mV with low R and C
   VBCR's poly drop comes from the T/R current, which runs about 10 % short of the reference diode's fixed current where R is low. XRRO went from 18.8 to 22 um.

DAC units at 88 mV with low R and C, 1.62 V and -20 C
   The DAC cascodes went from W 4 um to W 8 um at L 0.5 um, so they sit about 25 mV lower on VBCN than its replica's cascodes, and the units keep 110 mV there.

Bias
----

Gate load of the bias bench too low
   The bench put 8 pF of tail gates on VBN, and moving the multiplier and phase-shifter tails to VBM first cut it to 4 pF. Counted from the areas at two thirds of C_ox, VBN carries about 10 pF (1,715 um2 of adder tails and DAC units) and VBM about 3 pF (436 um2). With those loads every bias node settles in 0.86 to 0.93 us over the corners, against 0.51 to 0.58 us with the low estimate, inside the 1 us the plan allows.

Start-up of 0.87 us
   A 20 kOhm filter between the reference diode and the VBN line, with 8 pF of tail gates behind it, set a 180 ns time constant. The resistor is 2 kOhm and the MIM on VBN is gone, because the tail gates already filter the line. IREF must still slew their charge, so every node settles in 0.75 to 0.82 us over the corners.

Cascode lines that moved against V_dsat
   VBC was a diode plus 20 uA across poly, so it sat highest where R is high and lowest where R is low, while the bottom devices' V_dsat rose from ss_cold to ff_hot. Each cascode line is now a stacked replica: a diode at the real cascode's density on a bottom device 1.6 to 2.3 times wider than its current needs, which holds it in triode, with a poly drop above. The triode V_DS rises only about a third as fast as V_dsat from ss_cold to ff_hot, so most of the offset is a poly drop from a current that rises with T/R. There are three lines, VBCM for the phase shifter tails, VBCN for the DAC cascodes and VBCR for the reference cascode alone, because the reference cascode runs at about forty times the DAC cascodes' current per square. The phase shifter's tail cascodes went to W 960 um, L 0.15 um and the DAC cascodes to W 4 um, L 0.5 um for less V_dsat. Attempts are listed at the end.

Supply current of 2.2 to 2.8 uA with PD high
   The first power-down pulled the tail and cascode lines down and let VCM and the port lines float down through their replicas. The port lines then drained the multipliers' 2 pF port couplings through the adders' R_L from the supply, and the MB device of the VBM cell, 400 um wide with its drain pulled to VDD, conducted while its gate floated down through MA. The power_down bench read 2.2 to 2.8 uA over 1.5 to 2 us after the edge, falling to about 0.4 uA only after 8 us. VCM, VB_LOWER, VB_UPPER, the VBM cell's gate and the offset sink's gate now have their own pull-downs, and the bench reads 0.07 to 0.40 uA.

VBM pull-down fault hidden by the port-line pull-downs
   The first planted power-down fault left out the VBM pull-down. Once the port lines and VBCM are pulled down, the multiplier's lower pairs and the phase shifter's cascodes are off, so VBM floating costs 0.4 uA at ff_hot and the fault no longer fails pd_current. The planted fault now leaves out the pull-downs of both port lines, which gives 1.30 to 1.60 uA.

Lines settling in 2.6 to 3.4 us under their real load
   The bias bench carried no load on VCM, VB_LOWER and VB_UPPER. With the filter's four 4 pF output couplings on VCM (about 20 pF through 13.3 kOhm returns) and four 2 pF port couplings through 45 kOhm on each port line, VCM settled to 2 mV in 3.4 us after power-up and the port lines in 2.1 to 2.2 us at ss_cold (bias bench), and the wake-up took 2.23 us. VCM now has three times its replica current (60 uA) and the port lines twice theirs (48 uA), which costs 89 uA at tt. The lines settle in 1.64 to 1.71 us after power-up and the wake-up takes 1.26 us at ss_cold. The remaining time is the VBN line, whose 10.4 pF IREF charges alone in about 0.45 us, and the port networks' own 0.1 us time constants.

Feedthrough knobs
-----------------

Knob steps 9 % apart at ss_cold
   The first knob had R_S of 1.75 kOhm, units of about 100 nA and one pair of minimum switches (W 0.42 um, L 0.5 um) for every bit, whatever its current. Its steps ran from 0.334 to 0.364 mV at ss_cold (offset_dac bench, schematic). Each bit's switch sat at a different density, so the units of the 16-unit bit saw a drain voltage about 0.1 V lower than the single unit's, and the bit weights were not binary. The switches now come one to a unit, and the steps at every corner lie within 0.6 % of each other (0.2811 mV at ss_cold).

Reach of 3.63 mV at ff, 1.62 V and 85 C
   With R_S at 2.08 kOhm the knob reached 3.80 mV over 15 steps at ff_hot, but the unit current falls with the supply, and at ff, 1.62 V and 85 C the reach was 3.63 mV against the 3.7 mV the plan asks at the corner with the smallest step. R_S is now 2.15 kOhm (W 0.69 um, L 3.45 um). The reach is 3.76 mV there and 3.93 mV at ff_hot, and the largest step is 0.281 mV at ss_cold and 0.301 mV at ss, 1.98 V, -20 C.

Knob reach short of 4 sigma over supply and corners
   The knob step is u R_S, with u a fixed share of IREF. R_S follows the poly over the corners, 20 % from ss_cold to ff_hot, and u followed the supply, by 3.4 % through the feed's L 1 mirror and by 2.4 % more through the unit drains, which hung below switch gates at VDD. The steps ran from 0.249 mV at ff, 1.62 V, 85 C to 0.299 mV at ss, 1.98 V, -20 C, 1.20 times apart (offset_dac bench). Fifteen steps must cover 4 sigma of the widest axis's offset spread (3.93 mV from eight seeds at ff_hot), and half the largest step must leave the f term under -45 dBc, which leaves room for about 1.11, so no R_S meets both. The whole-circuit reach at ff_hot was 3.90 mV. Attempts:

   - The feed as a copy of the reference stack on VBCR at a fifth of its width, turned round through L 4 PMOS. The feed then no longer moved with the corners, so the step took R_S's whole 20 %. At W 0.8 um the copy's narrow-width shift happened to reverse it (0.216 mV at ss_cold, 0.248 mV at ff_hot, at 1.62 V) with 2.7 % still from the supply, and at W 4 um, L 5 um it gave 5.7 uA in place of 4 uA and 5.6 % from the supply at ss. Not kept.
   - The bit drivers on VB_LOWER in place of VDD. The switch gates then sit at a fixed level, the unit drains stay at 0.43 to 0.61 V whatever the supply, and the supply's share of the step fell from 5.9 to 3.7 % at tt. Kept.
   - A share of the feed through 394 kOhm of the same poly from VB_LOWER. That share falls at high R as R_S rises, while the PMOS share rises slightly at ss, so the step moves under 3 % over the three corners at one supply. The VB_LOWER top-up reference went from 32 to 40 units to give that current back, and the lines move at most 1.9 mV (bias bench). With R_S at 1.64 kOhm (W 0.69 um, L 2.36 um) the steps lie between 0.266 and 0.286 mV at both supplies and the three corners (offset_dac bench). On the whole circuit the reach is 3.98 mV at ff, 1.62 V, 85 C (knob_dc) and the half-step residual -45.7 dBc at ss, 1.98 V, -20 C, the largest step (offset bench). Kept.

   The rerun of `make feedthrough-mismatch` on this circuit drew its eight seeds anew and gave the widest axis 1.15 mV a sigma (4.6 mV for 4 sigma), so the reach still misses on one axis's eight seeds. Pooled over the I and Q multipliers, each port's sixteen seeds need 3.83 mV, which it covers. With every block drawn the same target draws its seeds anew once more, and the lower ports pooled need 6.4 mV and QLO alone 7.1 mV, while every seed still trims below -40 dBc. A wider reach at the same step needs a sixth bit.

Knob wait of 500 ns in the test procedure
   The procedure's 500 ns wait after a knob code change was an estimate from the port networks' 90 ns time constant. The knob_step bench (bias, knobs and port networks, with the adder outputs ideal, transient) put the last instant more than a tenth of a step from the offset's level at the end of the 1 us dwell at 700 ns at tt and 796 ns at ss_cold for the full-scale step from code 0 to 31, and at 528 to 736 ns for the first step of a sweep (16 to 0), with the bias and knobs from their schematics. The procedure now waits 1 us in the knob stages, and row knob_settle holds the bench to it.

Knob bench at 35 s a run
   The first offset_dac bench changed the code with alterparam and reset, and took 35 s for the 32 operating points. It now sweeps one code source whose level sets the five pin drivers, and takes 13.5 s of CPU at tt. Every point of the sweep still needs gmin stepping once two knobs share a port line with its top-up. Top-up mirrors of W 8 um and 4 um instead of 16 um cured it on one line and not on the other, so we kept 16 um.

Whole-circuit knob sweep at 35 s a corner
   The knob_dc bench took 32 operating points of the whole circuit, each from scratch with gmin stepping, 35 to 38 s of CPU at tt when timed again (the 136 s of an earlier note could not be reproduced). One `.dc` sweep of a code source with behavioural pin drivers, started from the previous point, took 33 to 35 s, because under the compatibility mode that signoff sets every point of a sweep starts cold. The direct solve never converges on this circuit, so the deck now skips it (noopiter) and takes gmin steps by a factor of 2, which brings each point from about 340 iterations to about 120 and the bench to 14 s, with every figure within 3e-9 mV.

Whole-circuit transient at 101 s of CPU
   With the first knobs in quad_doubler one doubler transient took 101 s of CPU at tt, against 33 s for the landed circuit on the same machine. Each knob held 32 unit devices and a buffer and an inverter for every bit, about 120 devices a knob, and the iteration count did not change, so the cost was the devices themselves. A bit's units always switch together, so each bit is now one device of its unit count (the kit scales its mismatch by the square root of the count), and each pin drives its RN switches directly with one inverter for the RP switches. The transient now takes 65 s, of which about 12 s come from the phase shifter's couplings and bleed and about 20 s from the knobs. Timed again alone on one thread, with OMP_NUM_THREADS=1 as signoff runs it, the same transient took 30 s of CPU at tt, and the 65 s and 33 s above could not be reproduced. Without the one-thread setting ngspice spreads the run over several threads and reports 48 s of user time for it.

Supply current of 1.40 uA with PD high at ff_hot
   With the knobs wired into quad_doubler, the power_down bench read 1.40 uA at ff_hot against 0.36 uA before, although every knob branch carries under 1 nA with PD high. The four knobs' forty bit drivers were inverters of minimum length, as the trim DAC's are, and at ff and 85 C their off devices leak about 26 nA each. The code pins are static, so the drivers now have L 0.5 um (and are twenty inverters since the transient above), and the bench reads 0.356 uA at ff_hot.

Benches
-------

Contributors script on the knob circuit
   benches/contributors.py dropped every line of the doubler deck starting with .end except .endc, so the knob pin subcircuit lost its .ends and ngspice refused the deck, the same fault that benches/decks.py once had. It also named each step's run folder after the device alone, so the four knobs' devices of one name (XKIL.XRSN and XKIU.XRSN) shared a folder. It now drops only the deck's own .end line and names each folder after the device's whole path. The steps already run were two workers and 14 jobs apart, so only their folders were overwritten and no figure was affected.

Knob pin drivers dropped from the command benches' decks
   The doubler bench drives the twenty knob pins from a small subcircuit of its own. benches/decks.py dropped every line starting with .end when it rebuilt a deck for the trim and knob benches, so the subcircuit lost its .ends and ngspice refused the deck, and it also refused the subcircuit as a cell missing from signoff's netlist. It now drops only the deck's own .end line and passes over subcircuits that the deck defines itself.

Feedthrough of -38 dBc on a nominal circuit
   The doubler bench started its sine at full amplitude. Each AC coupling then carried a decaying offset through the fit window, and the multipliers mixed it with the upper-port signal into an input-frequency term. The bench now raises the amplitude over five input cycles, and the nominal feedthrough reads -74 dBc.

Layout
------

Child cells not found by LVS
   With only cells/doubler_core.spice as its schematic, signoff stopped with "no .subckt adder_axis". The configuration now lists the core's netlist with its three children.

Sixteen MIM units where the schematic has eight
   The MIM generator joins the units of an array only within a column. Metal4 straps now join the top-plate stubs above the array and the bottom-plate stubs below it.

560 transistors against 64
   Each adder unit had its own tail node, while the schematic's units share one tail node a side. One tail bus per pair and side now runs along the array, with its halves joined by metal4 at the ends.

Every cell drawn twice
   ``load -force`` picked up the .mag files of the previous run, so the script placed each cell on a copy of itself and the GDS write failed. The script empties build/mag first.

Core balance of 0.39 to 0.57 dB on the first extraction
   The tail buses' capacitance across R_E raises an adder's gain at 2f, and the axis adder's 12-unit pairs carried more bus per unit than the diagonal adder's 17-unit pairs. A share of the make-up units' bus was joined to the signal pairs' wiring (0.6, found from extracted runs), which brought the balance to 0.007 to 0.024 dB over the corners.

Gate buses too close to a capacitor
   Moving the multipliers beside the adders brought the gate buses within 0.89 um of a capacitor's bottom plate, where the MIM rules (capm.2b_a, capm.11) ask for 1.34 um. The gate lines moved 0.6 um.

Ten decibels lost to wiring
   The first drawn core placed each adder as a row of 34 unit columns, 360 um wide. The extraction put about 250 fF on each adder output (the schematic estimate was 45 fF) and about 400 fF on each input phase, and the core bench gave 4.4 mVp of 2f at the multiplier outputs at 100 mVp against 14.5 mVp on the schematic. The whole circuit read 136 mVp at tt with a phase error of 2.1 deg. The same capacitors added to the schematic reproduced the loss, so the cause is the wiring and not the connections.

   The adders were redrawn as compact rows of fingers beside one bank of R_E units at the generator's pitch, with the upper adder flipped so that both face the input channel. The P nets fell to 141 to 149 fF and the core bench to a 5.4 dB loss. The multipliers then moved beside their own adders, with their coupling capacitors in one column next to the adder outputs and gate buses of 40 to 54 um in place of 168 um. The real load on each adder output is now about 96 fF (a further 96 fF of metal lies over the coupling capacitor's own plate and is in parallel with it), the core is 401 by 190 um, and the core bench loses 4.1 dB (9.0 against 14.5 mVp at tt). Most of what is left sits inside the adders' own rows.

Phase error of +1.8 deg and feedthrough of -54 dBc from the layout
   The third drawing gave +1.76 deg of untrimmed phase error and -54.4 dBc of input feedthrough at tt, against -0.05 deg and -74.7 dBc on the schematic. The I and Q halves are exact copies (every capacitor pair within 0.01 fF), so neither comes from the mirror. Removing classes of wiring capacitors from the extraction, and a small-signal leave-one-out over every capacitor pair, found two causes:

   - The diagonal adders' tail nodes carry more wiring per unit than the axis adders'. Their five make-up positions belong to the main pair, so the make-up buses and jumpers hang on sa and sb (227 fF to VSS, VBN and VCM against about 14 fF a node on the axis adders), and jumper scb1 (sb1) runs beside sa2 with 6.3 fF between them. The extra capacitance across R_E gives the I path's adders more phase lead. Removing the opposite-side coupling and a fifth of the diagonal tails' ground capacitance in the netlist took the error to +0.04 deg.
   - In each multiplier's quad row, OUTP has ugp as its next bus and OUTN has dq1, so the outputs couple unequally to the gate and source nets of the quads (ugp 4.03 against 2.76 fF, dq1 6.05 against 7.35 fF). Averaging those couplings took the feedthrough to -65 dBc, and to -69 dBc with the tail fix.

   The diagonal adders' extra tail fingers now join the main bus inside the tail row, their make-up buses and jumpers are gone, and a VSS line in metal4 separates the two sides' jumpers. In the quad rows OUTP and OUTN swap heights at the middle, the gate buses run the whole row like the source buses, and every second unit is wired as its mirror image, so each output couples to both halves within 0.1 fF. The extracted core now gives +0.43 deg and -67.4 dBc at tt, and the trim picks code 15. The phase error stopped short of the netlist trial's +0.04 deg because dropping the buses also cut couplings that the trial had held, among them those from the tails to the adder outputs.

Six minutes a transient on the extraction
   Magic extracts every finger as its own device, so the core came out with 1,044 transistors against 64 schematic instances, and one whole-circuit transient took about 6 minutes of CPU. Our own extraction (layout/extract.tcl) keeps the same capacitance, and layout/merged_netlist.py merges fingers that share all their nets into one device with m and mult set to their count, with the junction areas summed and split evenly so that each net keeps its total. On the first drawn core the merged netlist gave 4.42 and 4.40 mVp in the core bench against 4.39 and 4.38 mVp finger by finger, in 11 s of analysis against 155 s. The balance read 0.053 dB merged, 0.034 dB from our finger-by-finger extraction and 0.007 dB from signoff's flat one, so figures below about 0.05 dB are not resolved by the extraction.

Drawn leaves
------------

Device probes that missed the extraction
   The first extractions of the leaves named their devices XM0, XM1 and so on, and their inner nets after Magic's node names. The phase shifter bench reads the margins through probes such as @m.xps.xmi1 and the knob benches read v(xk1.s0) and the bias's feed resistor, so ngspice stopped on the first probe, and in the bias XM0 was a PMOS of another line. Every leaf labels the inner nets that the benches read, and layout/merged_netlist.py now walks out from the ports and gives a device the schematic's name, and every net on it the schematic's net, wherever exactly one extracted device fits the schematic device's size and known nets. A MOS named across its drain and source is turned round so that its vds reads as the schematic's. The knob benches no longer alter the feed resistor (its extracted model has no such element) and hold its first inner node at VB_LOWER instead, and the knobs' power-down current is read through a 0 V source in each knob's return.

A diode named across its own nets
   The first naming pass named the bias's diode XMRC with its drain on yr and its source on gr, because a pairing was only checked against the nets named before it, and a diode's gate and drain share a net. Every pairing is now checked as a whole, which named 97 of the bias's 98 devices (the last is a shorted dummy). tests/test_merged_netlist.py holds the case.

Bias lines 50 mV off with the devices split into fingers
   Splitting the W 8 PMOS, the W 16 top-ups and the widest bottom devices into fingers moved the lines by up to 50 mV, because the kit's models are binned by finger width. They are drawn as single fingers. The devices that are drawn as fingers (XMMC, XMUR, XMA and XMB) are written finger by finger in the schematic, because at ss and ff the kit gives nf fingers and m copies currents up to 12 % apart.

Feed resistor lengths that LVS does not see
   LVS compares no resistor bodies, so XRKF's nine units drawn 1 % short (42.6 against 43.03 um) still matched. The bias_lines row compares every line of the extracted bias with its schematic and failed that drawing at 0.129 mV against its 0.1 mV limit.

Phase shifter phase of -1.15 deg at code 16
   With one bus order for both halves, the I and Q gate buses ran side by side and coupled about 16 fF, which turned the phase at code 16 to -1.15 deg. Each half now has its own pair of gate buses beside its main row, in mirrored order, with the other half's pair beyond a VSS line, and the phase at code 16 reads +0.03 to +0.04 deg.

I/Q imbalance of 0.04 dB from the phase shifter's wiring
   With every leaf drawn the doubler bench gave +0.042 dB of imbalance at tt against -0.003 dB with the phase shifter's schematic. Symmetric coupling between the I and Q gates does not cancel, because the two channels are in quadrature: the differential part, C(gip,gqp) + C(gin,gqn) - C(gip,gqn) - C(gin,gqp), injects each channel into the other and raises one amplitude by what it takes from the other. It was 0.66 fF at the gates and 0.68 fF at the outputs. The I gate steps now cross under the Q buses in metal2, the N outputs rise symmetrically with a screened crossing, and the gate and output lines are at minimum width. The differential parts are 0.05 and 0.08 fF and the imbalance +0.0065 dB at tt. Removing the VSS screen under the gate buses gained 0.2 dB of output but left VBS coupling unevenly into the two halves (+0.025 dB), so the screen stays.

Filter shields
   Every filter node runs as a full-width bus with a VSS shield on each side, so every phase has the same length and crossings. Removing the shields gained 0.2 mVp at the core's pins and raised the quadrature error from 0.003 to 0.25 deg at tt, so they stay. A first drawing in single rows gave 72.9 mVp against 75.0 mVp now.

Wake-up of 1.41 us from the trim DAC's dummies
   The first drawn trim DAC gave each half a ring of 88 dummy sources whose gates sat on the rows' VBN lines. Their 590 um2 of gate, about 5 pF, joined the 11 pF of tail and unit gates that IREF alone charges at wake-up, and the wake-up at ss_cold went from 1.13 to 1.41 us (CI). The two all-dummy rows of each half now tie their gate line to VSS, which takes 56 of the 88 gates off VBN, and the wake-up is 1.19 us at ss_cold (CI), 1.19 us at tt and 1.12 us at ff_hot (`make startup`'s PD case), against 1.29 and 1.22 us before. The end columns' 32 dummies still share their rows' VBN lines.

Planted faults that stopped biting
   The bit-3 faults of the trim DAC and the knobs and the missing port-line pull-downs patched only the schematics, which the rows no longer simulate once the leaves have layout keys. The knob and bias faults now patch the drawing too (two bit-3 strips with drains and gates on VSS, the two pull-downs left out), so LVS still matches and the rows fail. The trim DAC's unit rows share their gate lines across the array, so a unit cannot be dropped from the drawing without leaving a cascode hanging. Its fault is now the CODE2 and CODE3 pins exchanged in both views, which gives the eight-unit bit half the weight of the four-unit one and fails the same monotonic row.

Model
-----

Command benches ran ngspice without signoff's settings
   The command benches wrote a .spiceinit of their own into each run folder, which hid the one signoff gives its decks (ngbehavior=hsa among others). The phase shifter bench run through the model bench then read 5.816 deg for bit 4 against 5.781 deg from the same deck run by signoff, and the trim reach read 5.83 deg where it is 5.78 deg. The run folders now get signoff's .spiceinit with the thread setting added (benches/decks.py), so every deck of a command bench runs as signoff runs a deck.

Core gain taken against the source
   The core bench drives the core from 1 kOhm sources, and the extracted core's input capacitance takes about a fifth of the source amplitude. The first model took the core's gain against the source and predicted 195 mVp at tt where the whole circuit gives 261 mVp. The model now fits the core against the amplitude at its own pins, and the filter bench loads the filter with the drawn core, which gives 71.3 mVp at the core's pins for 200 mVp in (77.8 mVp with the schematic adders as load).

Output at 400 mVp 2 dB high in the model
   The model took the phase shifter's small-signal gain from its AC bench, so it missed the compression of the phase shifter at large drive and gave about 1,050 mVp at 400 mVp against 811 mVp on transistors. The phase shifter's gain and compression are now fitted from its outputs in the core bench runs, against the product that feeds it, and the core runs are driven 1.3 times harder so that the fit covers the levels that 400 mVp gives instead of extrapolating past them. The model gives 68, 264 and 820 mVp at 100, 200 and 400 mVp at tt, against 66, 261 and 812 mVp on transistors.

Logic and flow
--------------

Hold slack of 0.093 ns under a 0.1 ns margin
   The input delays have a minimum of 0 ns because the tester may switch right at the clock edge, and the routed block missed its hold margin on the reset removal path at the fast corner. HOLD_SLACK_MARGIN is 0.2 ns, and the routed block keeps 0.208 ns of hold slack.

Attempts on figures still missed
--------------------------------

Untrimmed phase sigma, stretch limit 0.6 deg (doubler bench, 30 seeds at tt):

- lvt quads of 10.5 um2, lower pair W 25 um, L 1 um with 0.6 kOhm of degeneration: 2.99 deg.
- regular-VT quads of 25 um2, lower pair W 50 um, L 0.5 um with 0.4 kOhm: 0.76 deg.

Adder HD3 at 400 mVp with the multipliers as load, design target -60 dB (adder bench at tt, worst of the four outputs):

- lvt quads W 50 um, L 0.5 um: -46.4 dB.
- lvt quads W 30 um, L 0.35 um: -47.0 dB.
- lvt quads W 20 um, L 0.25 um: -49.8 dB, with the lower ports now the worst.
- regular-VT quads W 50 um, L 0.5 um and the weak-inversion lower pair: -49.7 dB.

Output at every corner and crossing, design target 200 mVp (doubler bench at 201.75 MHz, schematic):

- multiplier tails on the rising VBM line, 0.39 kOhm of degeneration: 144 mVp at ff_hot, 247 at tt, 396 at ss_cold.
- degeneration cut to 0.11 kOhm, phase shifter main tails on VBM: 208 mVp at ff_hot and 184 at ff, 1.62 V, 85 C; with the replica resistors scaled and wider tail cascodes, 212 and 195.
- no degeneration: 266 mVp at ff_hot, 241 at ff, 1.62 V, 85 C, 414 at tt and 576 at ss_cold. Met.

On the extracted core the same target is missed, because the wiring costs about 4 dB (doubler bench at ff_hot, 201.75 MHz):

- first drawn core, adders as 34 unit columns: about 10 dB lost, 136 mVp at tt.
- compact adders: 151 mVp at ff_hot, 228 at tt, 322 at ss_cold. A phase-shifter load 15 % higher on top of this gave 163 mVp at ff_hot, 0.7 dB for 15 % less headroom at ss_cold, and was not kept.
- multipliers beside their adders: 172 mVp at ff_hot, 261 at tt, 370 at ss_cold and 154 at ff, 1.62 V, 85 C (203 MHz); with the tail wiring and quad buses balanced, 172, 261, 369 and 153. Missed, and listed in signoff/pending.
- adders at 25 % less R_L and R_E (same gain ratio, a higher output pole), tried on the schematic with the extracted loads added (96 fF on each adder output, 145 fF on each input phase): 302 mVp at tt against 290, and 183 at ff_hot against 189. Not kept.

With every block drawn the same target is missed by more, because the leaves' wiring costs about 2 dB on top of the core's (doubler bench at 201.75 MHz unless a crossing is named):

- filter, knobs and bias drawn: 267 mVp at tt, 176 at ff_hot and 156 at ff, 1.62 V, 85 C, against 292, 193 and 169 with the core alone. The filter's node buses and shields give 75.0 mVp at its output for 200 mVp in, against 77.6 with the old estimates.
- phase shifter and trim DAC drawn too: 225 mVp at tt, 154 at ff_hot and 137 at ff, 1.62 V, 85 C, with +0.042 dB of imbalance. The same circuit with the phase shifter's schematic gives 283 mVp at tt, so its drawing costs 2.0 dB, mostly the load on its outputs (about 50 fF each against the 17 fF estimate) and on its gates (the multiplier sees 112 fF against 63).
- the phase shifter's gate and output lines at minimum width, the I/Q crossings screened and made symmetric, the outputs pulled apart (ten trials, each kept only if it helped): 230 mVp at tt, 157 at ff_hot and 308 at ss_cold, with +0.0065 dB of imbalance. About 26 fF of each output's load sits in the main row's own strips, which the wiring cannot reach. Kept.
- ``make crossings`` on that circuit: 138 mVp at ff, 1.62 V, 85 C (203 MHz), and seven of twelve crossings under 200 mVp. Missed, and listed in signoff/pending.

Knob half-step, design target -45 dBc (offset bench, every block drawn):

With every block drawn, half the largest knob step leaves -44.5 dBc at tt, -44.1 at ss_cold and -44.9 at ff_hot (offset bench before the phase shifter's last wiring trials), against -45.8 to -46.0 dBc with the core alone. The step is unchanged (0.2765 mV at tt), but the upper port's axis rose from about 3.7 to 4.3 % of the output a mV, because the leaves lower the 2f output by more than the f term they pass. In CI the half step gives -44.6, -44.3 and -45.0 dBc at tt, ss_cold and ff_hot. Attempts, each against both rows:

- the phase shifter's ten wiring trials (above), which lower its 2f loss: -44.46 to -44.57 dBc at tt. Missed.
- R_S at 1.51 kOhm (0.69 by 2.08 um, 8 % less step), simulated with the knob's schematic: -44.99 dBc at ss_cold, still over -45, with the reach down to 3.77 mV at ss_cold and 3.66 mV at ff, 1.62 V, 85 C, under the 3.7 mV row (knob_dc and offset benches). Not kept.
- a smaller R_S on the upper-port knobs alone, whose axis is the steeper (4.48 against 3.66 % a mV at ss_cold): worked out from the CI figures and not simulated. The upper knobs would need the same 8 % and their reach falls to the same 3.77 and 3.66 mV, so the reach row, which takes the worst knob, fails the same way. Not built.

The three attempts at the step's spread over supply and corners are recorded above, and a sixth bit would hold both rows. Listed in signoff/pending.

Untrimmed phase sigma, third attempt: the gain resistors at 5.73 um and the multiplier without degeneration, so that the whole tail is signal current: 0.377 deg over the 30 seeds at tt. Met.

Amplitude imbalance sigma, design target 0.07 dB (the same 30 seeds at tt):

- first cut: 0.158 dB.
- every gain resistor at 5.73 um and no degeneration in the multiplier: 0.045 dB. Met.

Trim DAC headroom, design target 100 mV over V_dsat (phase_shifter bench, worst DAC device at codes 0 and 31, ss_cold):

- switches scaled with the bit weight and cascodes at a sixth of the unit's density: 61 mV, with the cascodes the worst devices. The units keep 160 mV.
- cascodes at L 2 um and 3 um (W 1 um): 54 and 46 mV.
- cascodes at W 2 um, L 1 um and W 3 um, L 0.5 um: 43 and 53 mV.

The cross-pair tails sit at 0.52 to 0.54 V at ss_cold (the multiplier's output common mode, less an lvt V_GS), so the stack has about 0.22 V to share over the two V_dsat. The old VBC moved the wrong way over the corners, so the stacked-replica lines were built (phase_shifter bench, now at the multiplier's real output common mode from a DC copy of its output branch, worst over codes 0, 16 and 31):

- a poly drop from each stack's own current above the replica, with an offset from the other current kind sunk on VBN or VBM: 95 mV on the phase shifter tail at ff, 1.62 V, 85 C and 43 mV on the DAC cascode at ss_cold, because a drop from a fixed current falls 14 % from ss_cold to ff_hot.
- drops from T/R currents on every line, sunk on VBM: every margin at least 108 mV, but the lines overshot to 1.35 and 1.48 V at start-up because VBM settles late under its 3 pF.
- the offset current sunk by a small diode of its own, VBCM's offset branch dropped, and the DAC replica's current restored: every margin at least 107 mV at tt, ss_cold, ff_hot and ff, 1.62 V, 85 C (tail 107, tail cascode 111, DAC unit 122, DAC cascode 131, reference 116 mV there). Met.

At the hot low-supply crossings the margins fall short again, because the multiplier's output common mode drops with its rising tail current (phase_shifter bench, once, outside CI). At ss, 1.62 V, 85 C the main tail stack has only 123 mV over its two V_dsat, so two margins of 100 mV cannot both hold, and the cascodes keep -4 mV (tail) and 10 mV (DAC), against -69 and -59 mV with the old VBC. At tt, 1.62 V, 85 C they keep 50 and 66 mV, at ff with high R and C, 1.62 V, 85 C 58 and 44 mV, and at ss with low R and C, 1.62 V, 85 C 48 and 93 mV. The trim stays monotonic at every one of them (smallest step 0.30 to 0.38 deg).

The stacks were then given room by structure, with the pairs' input coupled and their gates on VBS (phase_shifter bench at 1.62 V, 85 C unless named):

- VBS from an lvt diode at the main pair's density on 10.8 um of 0.35 um poly and a triode tail replica on VBM: tail cascode 113 to 159 mV, but the tail device kept 92 to 100 mV at ss with low R and C, where VBCM leaves it its smallest share.
- the tail cascodes widened from 960 to 1,200 um, so they sit about 10 mV lower on VBCM: tail device 107 mV there.
- VBS's drop taken above the VBCM replica's source, with its current sunk there: the PMOS feeding VBS leaves saturation at 1.62 V and 85 C, the sink took more than the line was fed, and VBCM fell, which left the tail device 84 mV at ss with low R and C.
- the drop on poly as wide as the VBM cell's R_P (1.41 um), so it follows the T/R current over the resistor corners: the tail cascodes' spread over five hot low-supply corners fell from 46 to 26 mV for the same drop at ss with low R and C, and 47.6 um of it leaves every device at least 102 mV over the 24 runs of `make headroom-crossings` and 112 mV at tt, ss_cold and ff_hot at both supplies and both temperature ends. Met.

Output with the coupled inputs, design target no crossing below its figure before the change (doubler bench at 201.75 MHz, extracted core, ss with high R and C, 1.62 V, 85 C, where the band edges gave 207 / 202 mVp before):

- couplings and VBS alone: 175 mVp, and 140 mVp at ff, 1.62 V, 85 C against 157 / 153 mVp. Ideal couplings gave 188 mVp and a 20 % shorter VBS drop 182 mVp, so most of the loss is the pairs compressing in the room their sources gave up.
- R_O 8 % longer and 7.5 % shorter: 176 and 170 mVp.
- main pairs 60 um wide with the replica to match: 171 mVp, the added gate load costing more than the gain.
- a PMOS bleed from VBM into each output (units of 3.4 um by 0.5 um mirroring an 11.5 uA reference at tt), with 8, 10 and 12 units and R_O at 27.5, 30 and 32 um: 197, 203 and 209 mVp, and 158, 165 and 170 mVp at ff, 1.62 V, 85 C. The last is kept. It turned each trim code about 7 % further (0.398 against 0.371 deg at tt, 1.62 V), and DAC units of L 6.7 um in place of 6 um bring the step back to 0.371 deg. At the band edges the output is then 214 / 208, 173 / 169 and 197 / 192 mVp at ss, high R and C, 1.62 V, 85 C, at ff, 1.62 V, 85 C and at tt, 1.62 V, 85 C. Met.

Wake-up, design target 2 us at ss_cold (wake_up bench):

- replica lines at their first currents (VCM 20 uA, port lines 24 uA): 2.23 us, the amplitude settling last with VCM and the port lines.
- VCM at 60 uA and the port lines at 48 uA: 1.26 us at ss_cold, 0.87 us at tt, 0.97 us at ff_hot. Met.
- with VBS (36 uA) recharging four 1.8 pF input couplings: 1.12 us at ss_cold, but 1.05 us at tt and 1.00 us at ff_hot against 0.87 and 0.97 us before, with the amplitude settling last. Met against 2 us, missed against the rule that no wake-up figure gets worse.
- the phase shifter's gate returns at 15 kOhm in place of 30 kOhm: 0.99 us at tt and 1.00 us at ff_hot, with 0.2 dB less output at tt. Not kept.
- with the knobs, VBK and the top-ups on the lines as well: 1.16 us at ss_cold (wake_up row in CI), 0.93 us at tt and 0.99 us at ff_hot (`signoff sim` of the wake_up bench). Still missed against the rule at tt and ff_hot.

On this circuit nothing reaches the outputs for the first 0.4 us, while IREF charges VBN. At tt the phase settles last. It is inside 0.1 deg from 0.93 us and the amplitude from about 0.87 us, and the same phase tail (time constant about 60 ns) is already in the I/Q phase of the multiplier outputs, so it comes from the core's bias and not from the phase shifter. At ff_hot the amplitude settles last, from 1.7 dB high at 0.72 us. Records of 1.5 us of the same deck with the bias lines and the phase shifter's nodes saved split its last 0.1 dB about evenly (figures against the value at 1.5 us). At 0.98 us the multiplier output is 0.055 dB high and follows the multiplier's output common mode (about 70 ns), which waits for the port lines. The phase shifter's gain is 0.051 dB high. It follows VBM, about 0.04 dB a mV, which is still 1.5 mV high at 0.95 us at ff_hot and 2.9 mV at tt, and to a smaller part its gates' common mode on VBS. At tt the two tails have opposite signs (+0.17 dB in the phase shifter and -0.12 dB in the multiplier at 0.93 us) and mostly cancel. At 0.95 us at tt VB_UPPER is still 207 mV below its value at 1.5 us, VBS 144 mV, VB_LOWER 85 mV and VCM 18 mV, while VBK has settled.

- the port lines and VBS parked at VDD in power-down instead of VSS, so that their couplings hold about 0 V rather than the whole supply, with each port-line replica opened by a switch on VBM (W 50 um, L 0.5 um): 1.13 us at tt and 1.05 us at ff_hot. The phase is inside 0.1 deg by 0.85 us at tt, but the adders pull the couplings down as they wake, the lines fall below their values (VB_UPPER by 146 mV at 0.75 us at tt) and the multiplier output settles from above, 0.53 dB high at 0.94 us at tt. With VBS parked the phase shifter's pairs and cross pairs leak into their tails' drain junctions, which raised pd_current from 0.36 to 0.45 uA at ff_hot. The switches lift VB_LOWER by 13 mV and VB_UPPER by 5 mV (bias bench at tt). Not kept.
- VBS alone parked at VDD (1.5 us records only): the gates' error at 0.95 us halves at ff_hot, but the phase shifter's gain tail falls only by a fifth (+0.059 against +0.076 dB at 0.93 us at ff_hot) and the amplitude at 0.98 us is no closer to its value. It also brings the leak above. Not kept.
- the knob feed's poly share from VB_LOWER and the knobs' bit drivers on VB_LOWER, for the knob's reach: 1.02 us at tt and 1.00 us at ff_hot, against 0.93 and 0.99 us with the knobs before (`make startup`'s PD case). The top-up references below switches on VB_LOWER, so that they wake with the knob units, left both figures unchanged to the nanosecond, so that was not the cause, and they were taken out again. The cause was not traced, and the knob change was kept for its reach over the supply.
- every block drawn and extracted: 1.41 us at ss_cold (wake_up row in CI), 1.29 us at tt and 1.22 us at ff_hot (`make startup`'s PD case), against 1.13, 1.02 and 1.00 us with the core drawn alone. The trim DAC's dummy rows then left VBN (Drawn leaves, above): 1.19, 1.19 and 1.12 us. Met against 2 us, missed against the rule. What is left was not traced.
