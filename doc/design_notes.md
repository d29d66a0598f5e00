# Design notes

Each entry is a failure that we met while bringing the first-cut circuit up, with what caused it and what we changed. Figures are from the schematic (ngspice 45, IHP SG13G2 kit models). "Exploration" means a scratch deck with ideal bias sources, which never entered the project.

## Tail source in triode

In the first exploration the input bias VB sat at 0.50 V, which left the tail with 0.16 V across it against a saturation voltage of 0.23 V at tt. The tail then passed the VDD ripple straight into the pair's source, and O1 moved by 3.6 per volt of VDD instead of the 5.5 that gm and the load predicted. VB now comes from a replica chain (RM, MPR) that places the pair's source a fixed drop below VDD, so the tail keeps its margin. The margin bench reports it at every corner (81 mV at tt in the current circuit).

## No gain without the cascodes

Dropping the cascodes was tried first, to win headroom. A 0.13 um PMOS pair at 0.5 mA has a gds near 1 mS, so its output resistance was below the load and the gain from INP to O1 fell to 2.6. We kept the cascodes (MC1, MC2) and widened them later for headroom (see below).

## Standby current of 205 uA

At the fast corner the macro drew 205 uA with EN low. The standby clamps pulled VB and VBF to VSS, and each replica chain then conducted from VDD through its rppd and the diode-connected replica into the clamp. MENB now opens both chains in standby. The idd bench reads 0.04 uA at tt and the standby row holds at the fast corner.

## Isrc drawing signal current from VDD

The follower's current source had a 0.7 pF filter on its gate line. Its Cgd coupled the output swing (about six times the droop) onto that line, and at 50 MHz the source drew 2.35 mS from VDD against 4.18 mS in the CL branch. That current never shows in test mode, where VDD is quiet. We raised the filter to 3 pF (MCF) and lengthened Isrc to 0.5 um, which brought it to 1.5 mS. Most of what is left is Isrc's output conductance times the output swing, which is in phase with the droop, so it adds damping (Re(Y) stays positive) rather than capacitance. The ac bench prints both currents (y_cl_ms, y_isrc_ms).

## Reference moved 7.4% over the supply range

With 0.5 um PMOS and 2 um NMOS in the beta multiplier, the reference current at the fast corner rose 7.4% from 1.08 V to 1.32 V. On a 1 ms supply ramp it then needed 45 us after the supply passed 1.08 V to come within 5% of its final value. We lengthened the multiplier to 1.5 um (PMOS) and 8 um (NMOS) and gave every mirror sink the same 8 um length so the ratios hold. The change over the range is now 4.7%, which passes but is close, so the next pass should cascode the multiplier.

## Trim span too narrow

The first trim (base of 16 units, binary steps of 1, 2 and 4) moved Ceff only from 11.0 to 12.1 pF at tt. The steps are now 2, 4 and 8 on a base of 12, so code 0 runs the tail at 0.6 and code 7 at 1.3 of code 4. The steps are uneven, because gm grows more slowly than the current and the high codes start to eat headroom (see the trim plot).

## Off-centre trim and a fast-corner sample out of the window

With the trim target set from tt, the fast corner picked codes 6 and 7 and then ran at 105 C, where the constant-gm current is 1.6 times the typical value. One mismatch sample left saturation and read 9.6 pF after trim. Three changes fixed it. The tail (640 um), cascodes (320 um) and bleed (240 um) were widened for lower saturation voltages, which also moved code 4 to 12.0 pF at tt. The 2 uA shift current that lifted the bleed gates was removed, because it held O1 too high at the fast corner. RC was shortened to 25 um, which raises VCAS and gives the cascode more room. The fast corner's ten samples now read 11.6 to 12.3 pF after trim.

## Enable took 510 ns at the slow corner

After CHG fell, O1 still moved by 0.4 V for several hundred ns, and the follower gate, coupled to it through Cc2, took another microsecond to recover. The common-mode servo on the bleed gates has a time constant of about 0.4 us (two 88 kohm sense resistors against the bleed gates), and CHG did not touch it. CHG now shorts both sense resistors (MCS1, MCS2), so O1 is at its final level when CHG falls. The enable time at the slow corner went from 510 ns to 370 ns.

## Input coupling below its budget

h_in at 50 MHz is 0.80 at tt and 0.77 at the fast corner with the supply at 1.08 V, against 0.85 in the budget. The pair is 192 um wide to stay in moderate inversion, and its Cgs is the largest load on INP. We carried the loss into the gain stage for now. Raising Cc, or a narrower pair at a longer length behind its cascode, are the options for the next pass.

## O1 pole below its budget

The bleed and cascode drains put about 0.3 pF on O1, so its pole lies near 200 MHz rather than above 600 MHz. Ceff falls from 12.0 pF at 50 MHz to about 9.2 pF at 100 MHz at tt, and the effective capacitance changes sign near 400 MHz. Every corner still meets 8 pF up to 100 MHz, but the 4 pF stretch row at 1 GHz is far off.

## Headroom at fast process, 105 C and 1.08 V

This crossing is not one of the three corners. At 1.08 V the tail, pair and cascode each need 0.2 to 0.25 V because the constant-gm bias runs 1.6 times the typical current when hot, and the cascode's margin on O1 goes negative. The project row ceff_min_fast_low_supply (at least 8 pF) stays unmet after three recorded attempts:

| Attempt | Circuit | ceff_min at the crossing | Worst margin |
|---|---|---|---|
| 1 | 400 um tail, 192 um cascodes, 160 um bleed, 2 uA shift current (commit e6dca2f) | 7.78 pF | O1 ceiling -69 mV |
| 2 | as 1 with an 80 um, 1.5 um bleed | 7.81 pF | O1 ceiling -80 mV |
| 3 | 640 um tail, 320 um cascodes, 240 um bleed (commit 899a8e2) | 7.75 pF | O1 ceiling -25 mV |

The current circuit reads 7.5 pF there with an O1 ceiling margin of -39 mV. The gain at 100 MHz, not the margins alone, sets the figure, because the O1 pole and the input coupling both lose at this crossing. A fix needs a different bias law for the gain stage (current that does not rise 1.6 times when hot) or a stack with one device less.

## Tooling

xschem 3.4.7 reads `top_is_subckt`, not `top_subckt`, to write a real `.subckt` line. In ngspice's control language `>` redirects output, so comparisons use `gt` and `le`. A figure computed as 0 times a negative number prints as -0, so the startup bench takes the absolute value of a product that can only be zero or positive.
