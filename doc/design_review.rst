Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it, and a second review of the plan added two more cases (S1 and S2). Each row gives the failing case, its severity, what the design does about it, and the test or run that covers it. Figures are from the schematic, taken from ``signoff run signoff/dincap.toml`` in the CI run on a clean clone of commit e849b43 (all three corners, ten mismatch samples for the trim) unless a row says otherwise. "Not yet run" marks a check that belongs to the corner and layout work.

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
     - margin bench and its own rows at every corner, codes 0, 4 and 7 (worst 31 mV). The 40 mV, 20 MHz compression run is not yet run. supply_noise at fast is 0.52.
   * - R8
     - The start-up injector fights the EN clamp in standby.
     - serious
     - The injector has a series device gated by EN (MSU2), and no replica chain conducts in standby (MENB).
     - idd bench prints startup_off_ua (0.003 uA at fast). idd_disabled is 1.59 uA at fast.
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
     - reference_startup at 1 us and 1 ms ramps at every corner (at most 0.19 us).
   * - S1
     - At fast process, 105 C and 1.08 V the tail, pair and cascode leave O1 no valid level, and no row runs there.
     - serious
     - Tail, cascodes and bleed were widened and the shift current removed. Three attempts left it at 7.5 to 7.8 pF, so a new bias law or a shorter stack is needed.
     - Own row ceff_min_fast_low_supply (7.48 pF against 8 pF), listed as pending. ``make crossings`` runs every short bench there.
   * - S2
     - Every row can pass on the schematic, though the specification asks for the extracted core. Wiring at O1 or swapped trim bits in the layout would go unseen.
     - serious
     - None yet, because the core is not drawn. When it is, a kind analog configuration for dincap_core with DRC, LVS and a planted layout fault is added, and the benches take the extracted core.
     - Pending entries core_layout and fault_layout. Every figure is labelled schematic.
