Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it, and a second review of the plan added two more cases (S1 and S2). Each row gives the failing case, its severity, what the design does about it, and the test or run that covers it. Rows R1 to S2 came from the first review. Their figures are from the schematic in the CI run on a clean clone of commit e849b43 and describe that circuit, unless a row says otherwise. Rows V1 to V6 came from a review of commit 9dab91b, and their figures are from the extracted core. Rows W1 to W6 are faults that later work on the reference, the model and the control logic found and fixed or listed. Rows X1 to X6 came from a review of commit bcf91bc, and their figures are from the CI run on a clean clone of commit 84477e1 (extracted core) unless a row says otherwise. Rows Y1 to Y8 came from a review of commit 86e588c, and their figures are from the CI run on a clean clone of commit 0bfa2d0 (extracted core) unless a row says otherwise. The README holds the figures of the final CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The input pair's Cgd is multiplied by the stage gain, so the coupling onto INP falls to about 0.62 and Ceff misses 8 pF at 5 MHz at the fast corner.
     - blocker
     - PMOS cascodes on the pair (MC1, MC2), Cc of 1.5 pF. h_in is 0.80 at tt and 0.78 at the fast corner, still below the 0.85 budget because of the wide pair's Cgs (design notes).
     - input bench prints h_in (0.78 to 0.82). ceff_min is 9.13 pF or more at every corner.
   * - R2
     - Isrc's Cgd lifts its own gate line, so Isrc draws a signal current from VDD that test mode never sees.
     - blocker
     - Each current source has its own gate line filtered to its rail. The Isrc line has 3 pF (MCF), and CHG shorts every filter resistor. The residue is mostly Isrc's output conductance, which damps rather than adds capacitance.
     - ac bench prints y_cl_ms and y_isrc_ms at 50 MHz (tt 4.08 and 1.43 mS). ceff_trimmed holds at every corner. The model comparison is not yet run.
   * - R3
     - Output conductance on O1 eats the trim and drifts with temperature.
     - serious
     - Cascoded pair, 3 um bleed, current trim on the tail mirror. The trim is monotonic at tt, but its steps shrink at high codes (design notes).
     - trim bench prints the gain of every code at every corner. codes bench prints Ceff of every code. A fixed-code sweep over temperature is not yet run.
   * - R4
     - Test mux resistance and stage interaction push the phase past -180 degrees below 1 GHz.
     - serious
     - Mux PMOS of 48 um, 56 ohm at the slow corner.
     - port_conductance: Re(Y) is 1.41 mS or more from 1 MHz to 1 GHz, with its minimum at 1 MHz (f_gmin_mhz). Own row mux_resistance at every corner.
   * - R5
     - The follower's coupling node has no fast charge, so enable takes over 1 us.
     - blocker
     - CHG ties the follower gate to VBF, shorts the input resistors and, since a failure in this design, shorts the bleed servo's sense resistors too.
     - enable_time: 170 to 370 ns after 5 us of standby. The trim bench reads each code 300 ns after its CHG pulse. A comparison of that reading with the fully settled gain is not yet run.
   * - R6
     - Two high-pass corners make Re(Y) negative up to about 30 MHz.
     - serious
     - Input corner 0.55 MHz at tt (0.96 MHz at fast), follower corner near 0.18 MHz. Isrc's output conductance adds a positive term.
     - port_conductance at the fast corner (1.41 mS), input_corner.
   * - R7
     - The fast corner runs out of headroom because constant-gm bias makes saturation voltages and I·R levels about twice as large.
     - serious
     - O1 held by the bleed servo, VBF replica for the follower, wide tail, cascodes and bleed. Still short at fast process, 105 C and 1.08 V (S1).
     - margin bench and its own rows at every corner, codes 0, 4 and 7 (worst 31 mV). The compression bench of X3 runs 30 mV at 20 and 50 MHz; the 40 mV case with its 3% bar is not run. supply_noise at fast is 0.54 (CI run of commit 84477e1).
   * - R8
     - The start-up injector fights the EN clamp in standby.
     - serious
     - The injector has a series device gated by EN (MSU2), and no replica chain conducts in standby (MENB).
     - idd_disabled at the fast corner, the worse of codes 4 and 7: 0.90 uA (CI run of commit 0bfa2d0; 1.10 uA in the CI run of commit 84477e1, before the hybrid port). No bench reads the start-up branch's own current; the figure of 0.003 uA once quoted here came from a probe that no bench keeps. reference_current (X2) shows the injector still starts the reference.
   * - R9
     - The Ceff formula put k_f on the 1, and the trim target sat at the window's edge.
     - serious
     - Ceff = Cpar + CL(1 + G). The target is the test-mode gain that gives 11.9 pF at tt, taken from a run and named in the trim code.
     - ceff_trimmed_mismatch: 10.40 to 12.20 pF over ten samples at each corner.
   * - R10
     - One CI run costs more CPU time than planned.
     - serious
     - LFSR pattern from XSPICE flops, one transient for the trim sweep, no planted faults on long benches.
     - Whole CI run 4.8 minutes on 8 cores, 32 CPU minutes. Times of each bench are recorded in the README.
   * - R11
     - Test-mode entry and exit step INP past the rails.
     - minor
     - TIN idles at VDD and CHG is raised one cycle before each TEST change.
     - testmode bench: INP stays between 0.23 and 0.57 V, VB is within 0.006 mV 320 ns after each change.
   * - R12
     - A start-up figure read on VB would track the supply ramp.
     - minor
     - The startup bench reads the reference through the voltage across Rs.
     - reference_startup at 1 us and 1 ms ramps at every corner. After the cascoded tail it missed at fast on the 1 ms ramp (54.5 us, CI run of commit ca12c15), and the cascoded reference (W1) brought it back to 0 us.
   * - S1
     - At fast process, 105 C and 1.08 V the tail, pair and cascode leave O1 no valid level, and no row runs there.
     - serious
     - Seven recorded attempts (design notes). The cascoded reference with its sinks held from their own bias (W1, W2) brought the least Ceff back to 8.85 pF at fast (CI run of commit b1f6a28), but the trimmed fast die still reads 9.56 pF there (CI run of commit 1dc3ca0).
     - Own rows ceff_min_ranges (met) and ceff_trimmed_ranges_low (pending with its attempts) at 105 C and 1.08 V. ``make crossings`` runs every short bench there.
   * - S2
     - Every row can pass on the schematic, though the specification asks for the extracted core. Wiring at O1 or swapped trim bits in the layout would go unseen.
     - serious
     - The reference, gain stage, follower and switches are drawn in Magic and extracted into every bench. signoff/dincap_core.toml holds DRC, LVS and the extracted ac row, with a planted layout fault (a removed substrate tie).
     - signoff/dincap_core.toml (DRC clean, LVS match, fault caught). layout/rules.py measures LU.b and the wide-metal spacing on each GDS in ``make check``.
   * - V1
     - Trimmed Ceff reached 14.04 pF at slow, -20 C and 1.32 V and 9.15 pF at fast, 105 C and 1.08 V, because the tail current followed the supply (+23% at tt) and the stage gain with it.
     - blocker
     - A leaking start-up injector was fixed, the tail got a cascode and a wide-swing mirror, VB and VCAS come from a string held from VSS, and a third of Rs is rhigh so the gain holds when hot. With the beta multiplier cascoded (W1) the tail current moves 4.7% from 1.08 to 1.32 V at tt, 5.5% at slow and 6.6% at fast, within 5% of its 1.2 V value at each process (operating-point probe, schematic of commit b1f6a28).
     - Own rows ceff_trimmed_ranges_low and ceff_trimmed_ranges_high at the ends of the supply and temperature ranges at every corner. The low row misses at 105 C and 1.08 V (pending, see S1).
   * - V2
     - O1 carried about 0.3 pF, so G lagged 18 to 24 degrees at 50 MHz and every femtofarad at O1 lowered Ceff unseen by the 10 MHz trim reading.
     - serious
     - The bleed moved to the cascode sources and the cascodes narrowed to 80 um. G lags 14.9 degrees at 50 MHz at tt, 18.9 at slow and 11.8 at fast (extracted, ac bench at commit 414d898), short of the 10 degree target. With 150 fF more at O1 and at the follower gate, Ceff at 100 MHz is 0.71 (tt), 0.64 (slow) and 0.78 (fast) of Ceff at 50 MHz, short of 0.85.
     - ac bench prints g_lag50_deg at every corner. The 150 fF case was run once outside CI (design notes).
   * - V3
     - The least Ceff from 5 to 100 MHz at 105 C and 1.08 V was 7.5 to 8.1 pF at every process.
     - serious
     - V1, V2 and the reference of W1 and W2 hold it at every process: 8.85 pF at fast, 10.10 pF at tt and 11.01 pF at slow (extracted, CI run of commit b1f6a28).
     - Own row ceff_min_ranges at every corner. The margin rows run at the three corners in signoff/dincap_margins.toml, on the schematic.
   * - V4
     - The fast die pinned the trim at code 7, the steps shrank at high codes, and the target gave 11.9 pF.
     - serious
     - The gain is raised so the typical die trims at code 3, the target is the reading that gives 12.0 pF on the extracted core, and the weights (12 + 2, 4, 9 units) spread the steps from 4.7% to 1.6%. Binary weights cannot make them even, because G rises only as about I^0.3. The fast die trims at code 4, and code 7 reads 7% above the target there (trim bench at fast, commit bbf3457), short of 10%. The cascoded reference raised the gain, so the target was taken again from the extracted core (-5.057 for 12.0 pF at tt), which puts the typical die back at code 3. The reading taken 300 ns after CHG is 0.5 to 1.1% below a fully settled one (tt, commit c11301d).
     - trim bench at every corner with ten mismatch samples. codes bench prints Ceff of every code.
   * - V5
     - The ac and lfsr benches set the supply at the source, so the port sat 12 mV low.
     - minor
     - Both benches take an operating point, then move the source so the port sits at the corner supply. The mean current of the switching load in the lfsr bench is not included.
     - ac bench prints vport. lfsr holds both networks the same way.
   * - V6
     - Standby was 1.74 uA at fast, 105 C, code 7.
     - minor
     - The wide tail is cascoded and the bleed is shorter. A forward-biased well found on the way (design notes) was fixed.
     - idd_disabled at the fast corner, worse of codes 4 and 7: 0.90 uA (extracted, CI run of commit 0bfa2d0); 1.07 uA at code 4 and 1.10 uA at code 7 in the CI run of commit 84477e1, before the wider Isrc and the hybrid port.
   * - W1
     - The reference current rose 10.5% from 1.08 to 1.32 V at fast and 105 C, so the reference missed its 5% band for 54.5 us on the 1 ms ramp. MPB had 0.16 V across it there, and MNA's drain followed VDD.
     - serious
     - vn units of 1u/2u (lower VGS), 1 um PMOS in the multiplier, and a cascode on MNA whose gate vcg comes from a bias branch of its own (MPX, MNCD, RX), so it starts with the rest. The current now moves 2.9 to 3.9% at every corner and temperature end (schematic).
     - reference_startup: 0 us on both ramps at every corner (extracted). Design notes, "Reference start-up against enable time", with nine attempts.
   * - W2
     - With the new reference a slow mismatch sample read 8.83 pF after trim at -20 C and 1.08 V. The sink cascode took its gate from vnc, which is only 0.49 V when cold, so the sinks sat in triode and the gain fell 10% from 27 to -20 C, unseen by the trim.
     - serious
     - MNTC takes its gate from vcg. The tail current over Iref stays within 38.3 to 40.2 at every corner from -20 to 105 C. RPC and RB were lengthened to give the tail and pair their margin back.
     - ceff_trimmed_mismatch at every corner with ten samples, margin rows of signoff/dincap_margins.toml.
   * - W3
     - The enable testbench at tt ran past signoff's 30 minute time-out (CI run of commit b1f6a28). The new cascode bias vcg had no standby clamp and floated between off devices.
     - minor
     - MOFG pulls vcg to VSS in standby like every other bias line. The testbench takes 2.4 minutes at tt without the logic.
     - enable_time at every corner.
   * - W4
     - Driven by dincap_ctrl's transistor netlist, each trim run took 30.4 CPU minutes against 2.7, about 22 CPU hours for a CI run.
     - minor
     - The trim bench runs dincap_ctrl's netlist alone at the corner, with the clock in bursts, checks its outputs' timing and levels at every code slot, and replays them on the macro's pins. Ten mismatch samples at tt and the five fast runs picked the same codes as with the pulse sources, with the same Ceff.
     - ceff_trimmed, ceff_trimmed_mismatch and the trimmed range rows at every corner, through the trim bench; tests/test_trim_logic.py for the bursts, the check and the replay.
   * - W5
     - The model reads 3.6 to 5.3% above the transistors at 50 MHz, always high, and 10.2% at slow, 105 C and 1.08 V, which is not one of the corners.
     - minor
     - The blocks are fitted with a quiet supply, so the supply's path into O1 through the bias, partly cancelled by the pair's common mode, is left out. Reading it from the macro in place would make the model agree by construction.
     - model_agreement at every corner. ``make model-sweep`` records the 27 points (design notes).
   * - W6
     - The trim bench at the crossings (commit 02deee2) trims slow transistors with fast passives to 10.17 pF at their corner point (-20 C, 1.08 V), below 10.2, and to 8.39 pF at 105 C and 1.08 V. The trim reads the voltage gain from TIN to ATEST, so the MIM's 10% spread in CL passes into Ceff untrimmed, and with fast passives CL is 10% small.
     - serious
     - Not mended. A trim that reads Ceff itself (the test tone's current into the port, or a reading of CL against a reference) would take out the MIM spread; the gain target alone cannot, since the trimmed spread over the corners and ranges is already wider than the 10.2 to 13.8 pF window. Listed in signoff/pending (the rows of dincap_crossings).
     - Rows ceff_trimmed and ceff_trimmed_ranges of signoff/dincap_crossings.toml (trim bench at both passives-against-transistors corners and their range points, design notes).
   * - X1
     - Trimmed Ceff holds only where process, supply and temperature are correlated as in the three corners. The gain stage is five high between the rails, so at 1.08 V and 105 C the tail and its cascode leave saturation, and the trim reads the voltage gain, so the MIM's 10% spread passes into Ceff.
     - blocker
     - Mended for the trimmed window, not for the drift target. On the extracted core with the trim target scaled by the die's MIM reading and the wider follower source (CI run of commit 0f8437c), the trimmed Ceff holds 11.22 to 12.90 pF at every corner and range end and 10.53 to 12.40 pF at both crossings and their range ends, also with the MIM reading 2% off. The drift rows stay in signoff/pending (0.924 at the macro's range ends and 0.867 at the crossings, at worst), with the measurements of the design notes' "Where the drift and the hot crossing come from": the reference current and the tail's output conductance follow the supply. The CI run of commit ee87867 before the follower change read 9.74 pF for slow transistors with bcs passives at 105 C and 1.08 V. On the schematic (commit 117bf81): The gain stage is four high: the tail cascode is gone, its mirror diode works at the tail's own VSD through a pair replica on VB, and the freed headroom lifts d1 and O1's ceiling. Every stack device is saturated at every corner and range end (least 3.6 mV, the tail at slow, 105 C, 1.08 V), and the least Ceff from 5 to 100 MHz holds 8 pF at both crossings and their range ends (8.31 pF least). The drift bench reads Ceff at 50 MHz, code 4, over the same die at 27 C and 1.2 V: 0.919 to 1.032 over the range points, every 1.08 V point below 0.97, so the drift rows stand in signoff/pending with fifteen attempts in the design notes. Before this change the rows stood in CI with these misses: 9.56 pF at fast, 105 C and 1.08 V; 10.17 pF for ss transistors with bcs passives at their corner point and 8.39 pF at 105 C and 1.08 V, where their least Ceff untrimmed is 7.47 pF. Fast transistors with wcs passives read 11.99 to 12.72 pF. A gain stage with more headroom and a trim target scaled by a reading of the MIM are the planned fix.
     - ceff_trimmed_ranges_low and _high at every corner; signoff/dincap_crossings.toml with ceff_trimmed, ceff_trimmed_ranges, ceff_min and ceff_min_ranges at both crossings, extracted core; drift and drift_ranges (0.97 to 1.03) in both configurations; the margin bench at the range ends.
   * - X2
     - The start-up row cannot fail on a reference that never starts, because settle_us compares the current across Rs with the run's own final value.
     - serious
     - The startup bench also reads the final current across Rs over the value of an operating point of the same deck at the full supply. A node set on seven reference nets makes that operating point land on the working state even with a dead injector. The planted fault injector_drain_on_vn puts the injector's drain on vn in the schematic and the layout script.
     - reference_current (0.9 to 1.1) at every corner and both ramps: 1.000 everywhere. Under the fault it reads 2.3e-5 to 3.1e-4 at tt and slow on both ramps and 2.5e-3 at fast on the 1 us ramp, so every corner fails. At fast on the 1 ms ramp the reference starts by its own weak-inversion current and reads 1.000.
   * - X3
     - The linear range was neither measured nor met.
     - serious
     - Mended. On the extracted core (CI run of commit 0f8437c) the 30 mV ratios read 0.955 to 0.970 at the corners and 0.953 to 0.971 at the range ends, worst at fast, 105 C, 1.08 V. Before Isrc was made three times wider (CI run of commit ee87867), two range points missed, 0.948 at 20 MHz and 0.945 at 50 MHz at slow, 105 C, 1.08 V. Most of the compression came from the follower's current source, which spent part of each cycle in triode, and RFB from 38 to 72 um gives VDD-OUT the 0.2 V that OUT swings. With the longer tail of commit 117bf81 the 30 mV ratios read 0.951 to 0.973 at every corner and range end. The compression bench drives the port through 1 ohm with a 30 mV and a 1 mV tone at 20 and 50 MHz and takes Ceff from the fundamentals of the port's own voltage and current against an AC run at the same operating point. Before the change it read 0.887 to 0.951 on the extracted core (worst at slow, -20 C, 1.08 V, 50 MHz). The 1 mV reading is 1.0002 to 1.0003.
     - compression_20mhz and _50mhz with their _ranges rows (at least 0.95) at every corner and range end; compression_reading_20mhz and _50mhz (0.99 to 1.01) at every corner. A dead amplifier reads about 1 on these rows, and ceff_min catches it.
   * - X4
     - Standby current was judged at code 4 only, though the fast dies trim to codes 5 and 6.
     - serious
     - The idd bench moves TRIM from 4 to 7 while disabled and prints the worse of the two standby readings as idd_off_ua.
     - idd_disabled at the fast corner, worse of codes 4 and 7: 0.90 uA (CI run of commit 0bfa2d0); 1.07 uA at code 4 and 1.10 uA at code 7 in the CI run of commit 84477e1.
   * - X5
     - The macro costs far more area than the kit decap it replaces, and the core cells are not assembled into one layout.
     - serious
     - Not mended here. The whole macro in one GDS with its LEF, the MIMs over the core and MOS decap under them, is not drawn; it stands in signoff/pending.
     - None yet.
   * - X6
     - A CI run took 60.7 minutes of wall time and 445 CPU minutes on 8 cores (CI run of commit bcf91bc), twice the 30-minute aim, because each of the 45 trim runs first simulated dincap_ctrl's transistor netlist (341 s a run at tt with the macro).
     - minor
     - The trim bench takes the logic from the same RTL through ngspice's d_cosim in its test-mode transient, at a 4 ns step limit, and checks the logic's outputs on the pins at every code; the AC runs are a second deck without the logic. The codes and Ceff are the same as before. The enable bench keeps the transistor netlist at every corner. The configurations of ``make check`` run side by side. The enable bench starts from its standby operating point with 0.6 us of standby instead of 5 us, which took the enable run at slow from 810 s to 483 s alone with the same readings. CI took 31.2 minutes at commit cf7e324 and 24.0 minutes at commit 0e835c7 (169 CPU minutes). With the four-high gain stage extracted, CI took 43.2 minutes at commit 1656f81 (269 CPU minutes), and 22.5 minutes at commit ee87867 (156 CPU minutes) once the current tolerance let the enable runs finish; see the design notes, "CI time on the four-high stage". After the follower change the enable run at slow cost 2.2 times as much per iteration with the default sparse solver and CI took 32.3 minutes (commit 0f8437c, 201 CPU minutes). The enable testbench now selects KLU, and CI took 24.4 minutes (commit 6160772, 168 CPU minutes) with every value the same.
     - Wall time of ``.ci/run`` on a clean clone, with each bench's CPU time from ``python3 -m spicerun.cpu`` (README, "Run time"); the trim figures before and after in the design notes.
   * - Y1
     - The test-mode reading is not the in-use gain. The PMOS tail's output conductance turns the droop's common mode into current on both loads in use, while test mode has a quiet VDD, so the in-use G over the reading at the picked code was about 0.93 at slow, 0.97 at tt and 1.02 at fast (four-high stage, commit 86e588c).
     - serious
     - The test tone moved from INP's coupling to C2's lower plate (TOP), with C1 on VDD, so the tone moves the inputs' common mode against the tail as the droop does; the tail is 2 um long, which halves its gds. A common-mode loop onto the bleeds was not built: at G = 2.35 there is not enough current for its sinks at the low codes (design notes, "No common-mode loop at O1"). The trim bench runs the same die in use at the picked code at 27 C and 1.2 V. The drift rows are not mended; they stay in signoff/pending with attempts 27 to 29 of the design notes ("Drift on the hybrid port"), whose cause at 1.08 V is the reference current's supply and temperature slopes, not the common mode.
     - reading_ratio (0.97 to 1.03): 1.0065 to 1.0103 at the corners (1.0096 at tt), 0.987 to 1.024 over the ten mismatch samples of each corner, 1.0047 and 1.0116 at the crossings. The reading bench's ratio at every code: 0.972 to 1.006 at the corners and crossings. drift and drift_ranges stay in signoff/pending (0.960 at slow, -20 C, 1.08 V; 0.962 at the slow crossing, 105 C, 1.08 V).
   * - Y2
     - The current trim spanned too little of G, since G rose only as the 0.34th power of the tail current, and G had to come down for the hybrid port.
     - serious
     - The tail current runs from 3 to 10 units (code 4 is 7), and the pair runs near weak inversion at the lower current (gm/Id about 19 at tt), so G follows the current as about its 0.6th power. Codes 1 to 6 span 1.652 at tt, 1.699 at slow and 1.605 at fast in the reading (trim bench, commit f275738), against 1.45 needed. The target holds Cmos apart from the MIM scaling and was taken again from the extracted core at tt (2.0007 at m = 1). The tail keeps 50 mV of margin at code 7 at the hot low-supply crossing (design notes, "Drift on the hybrid port").
     - trim_code (1 to 6): 3 at tt, 2 at slow, 5 at fast, 2 to 6 over the mismatch samples (6 at one fast sample), 4 and 2 at the crossings; trim_code_typical 3; trim_span (codes 6 over 1, at least 1.45) 1.581 to 1.684 at the corners, crossings and the samples at tt.
   * - Y3
     - Ceff at 1 GHz was negative (-0.52 pF at fast), since the active path is past -180 degrees there and the port held only 0.27 pF of its own.
     - serious
     - A port decap cell, dincap_decap: one PMOS of 338 um at 1 um in 16 fingers, gate on VSS, with a wiring comb over it, drawn, DRC and LVS clean and extracted with the core. G was lowered to about 2.2 to keep 12 pF.
     - ceff_1ghz (at least 4 pF): 5.15 to 5.26 pF at the corners. cmos_min and cmos_max (4.8 to 5.2 pF): 4.93 to 5.05 pF at the corners and crossings, 4.85 to 5.15 pF at their range ends. active_part (at least 5 pF): 6.08 to 6.75 pF at the corners, 5.75 pF least at the range ends, 5.92 pF least at the crossings.
   * - Y4
     - With a passive part of about 7 pF, 80% of the final Ceff is reached when the active part is at half its final value, so the enable row would pass a slow amplifier.
     - serious
     - The enable bench also times the active part alone: 80% of (final Ceff minus Ceff under CHG).
     - enable_active (at most 500 ns): 179.6 to 219.5 ns at the corners, 179.7 and 359.5 ns at the crossings. enable_time (the whole Ceff) reads 159.6 to 179.5 ns.
   * - Y5
     - The ac bench under-sampled the bare network's peak on its 50-point-per-decade grid, so impedance_peak read 1.67 times high.
     - minor
     - The ac bench finds both peaks on a fine linear sweep over the resonances. The comparison deck (``make compare``) sweeps the bare network, the macro and 338 kit decap cells of 12 pF at 5 kHz steps.
     - damping (at most 0.06): 0.035 to 0.048 at every corner, range end, crossing and crossing range end. ``make compare`` at tt, commit f275738: bare network 13,602 ohm at 61.03 MHz, the macro at code 4 0.0439 of it, the macro disabled 0.547, 338 kit decap cells 0.452.
   * - Y6
     - The model had no common-mode term of the tail, and read 7.7% high at slow.
     - minor
     - The model's fit has a Cmos term with its leakage conductance and the stage's common-mode and supply terms, each fitted from a block simulation at the run's corner (design notes, "Model without the gain stage's common mode").
     - model_agreement_5 (at most 5%): 1.50% to 2.64% at the corners. ``make model-sweep`` at commit f275738: 1.50% to 2.64% over the 27 supply and temperature points (design notes, "Model records on the hybrid-port stage").
   * - Y7
     - Standby rose from 1.07 to 1.29 uA at fast with the wider Isrc, and the cause was not found.
     - minor
     - Found by splitting every device's VDD pin on the schematic at fast, code 7: the whole rise was Isrc's own off-state leakage, three times wider (design notes, "Standby at fast"). On the hybrid-port stage the smaller tail leaks less and the decap cell adds 0.168 uA; the schematic reads 0.913 uA at code 7.
     - idd_disabled_budget (at most 1.6 uA) at fast: 0.90 uA, worse of codes 4 and 7.
   * - Y8
     - The trim package held the trim bench's logic replay, and ctrl/model.py read like the macro's model.
     - minor
     - The replay is benches/trim_logic.py beside the trim bench; the controller's cycle reference is ctrl/cycle_reference.py.
     - None; the tests import both from their new places.
   * - Y9
     - The documents gave TIN's idle level as VDD, and READY, the active part's final value and the LFSR ratio more broadly than measured.
     - minor
     - Reworded as measured.
     - CI run of commit 5b1a9c5 prints the new enable_active wording.
