# Design notes

Each entry is a failure that we met while bringing the circuit up and closing its corners, with what caused it and what we changed. Figures are from ngspice 45 with the IHP SG13G2 kit models, on the schematic unless an entry says the core was extracted. Figures without a named commit were taken with `signoff sim` on the working tree of the entry's fix, before it was committed. "Exploration" means a scratch deck with ideal bias sources, which never entered the project.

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

The bleed and cascode drains put about 0.3 pF on O1, so its pole lay near 200 MHz rather than above 600 MHz, and Ceff fell from 12.0 pF at 50 MHz to about 9.2 pF at 100 MHz at tt. We moved the bleed from O1 to the cascode sources (d1, d2), where 1/gm of the cascode swamps its drain capacitance, and narrowed the cascodes from 320 um to 80 um with each in its own well on its source. The bleed's gate still follows the mean of O1 and O2 through RS1 and RS2, so the servo now steers the cascode current. O1 then carries 167 fF with the follower drawn and extracted (AC current into O1, VDD quiet, tt), and its pole sits near 380 MHz with RL at 2.5 kohm. The loop gain G lags 14.9 degrees at 50 MHz at tt on the extracted core (ac bench, g_lag50_deg). The 600 MHz and 10 degree targets are not met, because raising the pole further needs more gm per femtofarad than the pair gives at this current. The remaining lag is split between O1 (about 9 degrees), d1 and the follower output.

## Tail current followed the supply

A review measured the tail current 23% up from 1.08 to 1.32 V at tt. Probing the operating point showed two causes. The start-up sense inverter (a 0.5/2 um PMOS pull-up against a 2/0.13 um NMOS on vn) never switched off cleanly, and at 1.32 V the injector MSU1 leaked 3.1 uA into vp, against a reference of 41 uA. The tail mirror diode also sat at VDS = VSG while the tail sat at 0.25 to 0.32 V. We now sense the bias string (vnc) with a weak 0.5/8 um pull-up and a 1/4 um NMOS, so the injector carries pA once the string is up, and the tail is cascoded (MTC) with its mirror built as a wide-swing pair (MPTD, MPTDC) on the same VPTC. The mirror then copies within 1% over the supply. The beta multiplier itself still moved 5.6% over the range and the trim sinks added about 6%, so the tail moved 12.8% at tt on the schematic (probe of the operating point at 1.08 and 1.32 V). With the multiplier cascoded and the sinks held from their own bias (see the two entries on the reference below), the tail current moves 4.7% from 1.08 to 1.32 V at tt, 5.5% at slow and 6.6% at fast, which is within 5% of its 1.2 V value at each process (operating-point probe, schematic of commit b1f6a28).

## Mirror ratio set by finger width

With the tail drawn as 64 fingers of 20 um and its diode as 8 fingers of 10 um, a 16:1 mirror gave 11.7:1. The kit's PSP model depends on the finger width, not only on the total width. Every mirror now uses one finger width on both sides (10 um for the tail line, 6 um for the pair, 1 um for the vn sinks).

## Replica pair in triode

Our first fix for the tail's VDS was a replica of the pair in the diode leg, so that MPTD saw the level of ts. At 1.32 V the replica had only VSG of the tail minus VSD of the tail across it, about 50 mV, and the mirror error came back. The cascoded tail replaced it.

## VDD ripple on the tail lowered the gain

With an uncascoded 640 um tail, O1 moved 5.6 per volt of differential input while O2 moved 6.3. The tail's output conductance turned the common-mode ripple of ts into a common-mode current, which subtracts on the O1 side. An ideal current source in its place (exploration deck) gave 6.45 on both sides. The tail cascode recovers most of it.

## Bias string held from VSS

VB and VCAS used to come from rppd and diode drops off VDD, so the whole supply change fell across the pair and cascodes and the gain moved with it. They now come from one string fed by MPS (a twin of MPA), with VB and VCAS held from VSS. The extra supply falls across the tail cascode. The pair's drop (RB) is rhigh, so it holds over temperature while VB falls with the pair's VSG when hot.

## Gain fell 12% from -20 to 105 C

At a fixed code, A fell from 8.0 to 7.0 between -20 and 105 C at tt and 1.32 V (probe of the stage gains), although gm stayed within 4%. The cascode current is O1/RL and O1 is the bleed's VGS, so gm of the cascode falls when hot while the pair's gds rises, and more of the signal current is lost at d1. We put 1 kohm of Rs in rhigh (RST, TC -2300 ppm/K), so the reference current rises more when hot. A then reads 7.36 at both ends.

## Standby current of 2.9 uA

After the tail cascode went in, the idd bench read 2.9 uA in standby at tt. MPPC had its well on its own source (spc), and the standby clamp held its drain at VDD, so the drain junction was forward biased into a path through RPC, RFB and MPF to the VBF clamp. Its well is now on VDD, like MTC's, and standby reads 0.06 uA at tt.

## Trim steps uneven

G rises only as about I^0.3 with the tail current here, because the extra current goes to the pair's gds and the headroom. Binary weights can't give even steps in G then. The weights are 12 + 2, 4, 9 units, and the steps run from 4.7% at the low codes to 1.6% at the top (codes bench, tt). The typical die trims at code 3, and the target reading is set from the extracted core.

## Enable time of 710 ns once extracted

With the reference drawn, enable took 710 ns at tt. The vn line carried about 6 pF of 8 um sink gates, so the reference was still at 74% of its current when CHG fell, and the 120 kohm filters on VPT and VPF then settled with 400 to 500 ns time constants. The vn sinks are now 4 um long and the two filters 30 kohm, and enable reads 170 ns at tt.

## Extracted transients took 40 times longer

The enable bench ran 3 minutes for 1 us with the core extracted, against 5 s on the schematic, and standby was the slow part. In standby many extracted nets float between off devices and resistor bodies. A 1e12 ohm shunt from every node (ngspice rshunt) brought it to 26 s. It adds 1.2 pA a node at 1.2 V, far below the standby row.

## Margin bench and extraction

The margin bench reads VDSAT from the devices, and extracted devices are renumbered. It now runs on the schematic in a configuration of its own (signoff/dincap_margins.toml), and the ac and idd benches lost their device probes.

## Headroom at 105 C and 1.08 V

This crossing is not one of the three corners. At 1.08 V the tail, tail cascode, pair and cascode each need 0.15 to 0.2 V when hot, and O1 sits at the bleed's VGS. The own rows at the ends of the ranges (ceff_min_ranges and ceff_trimmed_ranges_low) do not hold at 105 C and 1.08 V, and both stand in the pending list. The least Ceff from 5 to 100 MHz there was first an own row of its own (ceff_min_fast_low_supply), with these attempts on the uncascoded stage:

| Attempt | Circuit | ceff_min at fast, 105 C, 1.08 V | Worst margin |
|---|---|---|---|
| 1 | 400 um tail, 192 um cascodes, 160 um bleed, 2 uA shift current (commit e6dca2f) | 7.78 pF | O1 ceiling -69 mV |
| 2 | as 1 with an 80 um, 1.5 um bleed | 7.81 pF | O1 ceiling -80 mV |
| 3 | 640 um tail, 320 um cascodes, 240 um bleed (commit 899a8e2) | 7.75 pF | O1 ceiling -25 mV |

The trimmed row at the same crossing was tried with the cascoded stage:

| Attempt | Circuit | Trimmed Ceff at 50 MHz, 105 C, 1.08 V | Least Ceff, 5 to 100 MHz, same point |
|---|---|---|---|
| 4 | Cascoded tail, bias string from VSS, bleed on the cascode sources, schematic (commit 5fbb7cd, `signoff sim signoff/dincap.toml trim --corner fast --at vdd=1.08,1.32 --at temp=-20,105`) | 9.24 pF at fast | not run on this circuit |
| 5 | As 4 with the pair drop in rhigh and the whole core extracted (commit c964c22, same command) | 8.93 pF at fast | 8.05 pF at fast, code 4 |
| 6 | As 5 with a third of Rs in rhigh against the gain's fall when hot, 4 um vn sinks (commit bbf3457, same command) | 8.49 pF at fast, 9.87 pF at tt | 5.3 pF at fast, code 4 |
| 7 | Cascoded reference on 1u/2u vn units, sinks held from the cascode bias vcg (commit b1f6a28, CI run of that commit) | 9.42 pF at fast, 10.48 pF at tt | 8.85 pF at fast, code 4 |
| 8 | As 7 with the trim target taken again for 12.0 pF at tt (-5.057), which moves the dies up by about half a step (commit 1dc3ca0, CI run of that commit) | 9.56 pF at fast | 8.85 pF at fast, code 4 |

Attempt 6 keeps the gain within 2% from -20 to 105 C at 1.32 V, which the corners need, but the current it adds when hot takes the last of the headroom at 1.08 V. There the tail and its cascode leave saturation, and the tail line then passes VDD ripple below 10 MHz, so the least Ceff falls to 5.3 pF near 5 MHz. A stack with one device less, or a bias that does not rise when hot, is what is left to try. Attempt 7 brought the least Ceff there back above 8 pF, so ceff_min_ranges holds at every corner, but the fast die, trimmed at 27 C and 1.2 V, still reads 9.42 pF at 50 MHz at 105 C and 1.08 V, 12% below its 1.2 V, 27 C value. With the target re-centred (attempt 8) it reads 9.56 pF, the best figure of the trimmed row at this point.

## Extra load at O1 and the follower gate

As a stand-in for a worse layout we added 150 fF at O1 and 150 fF at the follower gate to the extracted core (ac bench with two more capacitors, commit 414d898). Ceff at 100 MHz then came to 0.71 of Ceff at 50 MHz at tt, 0.64 at slow and 0.78 at fast, against 0.85 asked, and G lagged 28, 33 and 24 degrees at 50 MHz. Without the extra load the ratios are 0.90, 0.85 and 0.93. The follower gate's 150 fF also costs h_f about 13%, because Cc2 is only 1 pF. The drawn O1 carries 9.6 fF of wiring, so the case is pessimistic, but it shows how little margin the O1 pole has.

## Trim reading against a settled one

The trim reads each code 300 ns after its CHG pulse. With the slot stretched to 5.6 us and the window opened 4.5 us into it (a copy of the project at commit c11301d, trim bench at tt), the settled readings were 0.5% (code 0) to 1.1% (code 4) larger in magnitude. The target is taken from the 300 ns reading, so this offset is part of its calibration and does not move the trimmed Ceff.

## Ceff rises below 10 MHz

With the tail filter at 120 kohm, the extracted core reads 21.6 pF at 5 MHz and 45 pF at 2 MHz at tt, -20 C and 1.08 V, falling to 11.4 pF at 50 MHz (ac bench with more frequencies, commit 414d898). At 2 MHz VB moves 0.14 V and VPTC 0.09 V per volt of VDD, so part of the ripple reaches the pair and the tail cascode below their filter corners. Re(Y) stays positive (at least 1.2 mS from 1 MHz up at every corner), so the rise is extra decoupling rather than a stability problem. With the filter cut to 30 kohm the same effect changed sign at 105 C and 1.08 V, where the tail leaves saturation, and Ceff fell to -2.4 pF at 2 MHz, so the 120 kohm filter stays. We have not traced the rise further.

## Reference cell 411 um wide

The first drawn reference put all ten vn sinks (8 um long) in one row for matching and came out 411 x 61 um, far over the 60 x 50 um that the plan gave the whole core. With the sinks at 4 um (for the enable time) it is 265 x 60 um. The gain stage is 53 x 102 um, the follower 68 x 27 um and the switches 24 x 19 um.

## Reference start-up against enable time

The reference must settle within 5% in 2 us after the supply passes 1.08 V. On the 1 ms ramp at the fast corner the supply keeps rising to 1.32 V, so the reference current may move by less than 5% over that range. With the circuit of commit 414d898 it moves 10.5% at fast process and 105 C, and the startup bench reads 54.5 us there (CI run of that commit, extracted core), against 2 us. The row stays pending. Every attempt that brought the current's supply dependence under 5% made the vp or vn lines heavier, and enable then took longer than 500 ns. These attempts were run with the operating-point probe at 1.08 and 1.32 V on the schematic, fast corner, unless they say otherwise:

| Attempt | Change from commit 414d898 | Reference current, 1.08 to 1.32 V, fast | Enable time |
|---|---|---|---|
| 1 | none | +10.5% | 170, 190 and 170 ns (tt, slow, fast, extracted) |
| 2 | MNA and MNB 8/8 um or 16/16 um | +9.7% or +8.6% | not run |
| 3 | Rs all rppd (no rhigh part) | +6.6% | not run |
| 4 | rhigh part 1 x 0.67 um with RS 10.2 um, MNA and MNB 8/8 um | +4.8%, but the current fell from 32 to 24 uA at tt | not run |
| 5 | Rs all rppd, MNA and MNB 16/16 um | +5.2% | 630 ns at tt, 1110 ns at slow (schematic) |
| 6 | as 5 with MPA, MPB and MPS at 3 um | +4.5%, startup 0 us at fast (extracted) | 1010, 1510 and 710 ns (extracted) |
| 7 | a cascode on MNA biased from the string | the reference stayed at 17 to 22 uA with the injector on, at every corner | not run |

Attempt 7 could not start, and we first kept attempt 1. The operating points at 1.08 and 1.32 V then showed where the current went. MPB had only 0.16 V across it at fast, 105 C and 1.08 V, because the 1u/4u vn units put vn at 0.79 V when hot, so MPB was nearly in triode and its current followed VDD. MNA's drain sits on vp, which follows VDD, while MNB's sits at vn, and the NMOS mirror ratio moved 2.8% over the range. Attempt 7 failed for a plain reason as well: vnc is only 0.49 V at slow and -20 C, below the cascode's VGS.

| Attempt | Change from commit 414d898 | Reference current, 1.08 to 1.32 V, fast, 105 C | Enable time |
|---|---|---|---|
| 8 | every vn unit 1u/2u (vn 0.62 V when hot), MPA, MPB and MPS at 1 um | +5.4% | not run |
| 9 | as 8, MNA cascoded by MNAC, whose gate vcg comes from a bias of its own (MPX, an Iref/6 copy, into the diode MNCD over the rhigh RX), Rs trimmed back to the same current | +3.9% (2.9 to 3.9% at every corner and both temperature ends) | 170 ns at each corner, extracted |

The bias of attempt 9 starts with the rest, because MPX conducts as soon as the injector pulls vp down. RX sets vcg about 0.2 V above a unit VGS when cold and, as rhigh falls when hot, somewhat less, which keeps MNA near 0.3 V and MNAC saturated at both ends. With the core drawn and extracted, the startup bench reads 0 us after the supply passes 1.08 V on both ramps at tt and fast (commit b1f6a28, `signoff sim signoff/dincap.toml startup --corner fast,tt --at tramp=1e-6,1e-3`), and reference_startup holds again.

## Sinks in triode when cold

With attempt 9 in place, a mismatch sample at slow, -20 C and 1.08 V read 8.83 pF after trim (extracted core, trim bench at slow with the range points). The tail current at code 4 was 29 times Iref at -20 C and 38 times at 105 C, although the mirror is the same. The sink cascode MNTC had its gate on vnc, the top of the bias string, and vnc is only 0.49 V when cold. The sinks then sat at 0.10 V, in triode, so the gain fell 10% from 27 to -20 C and the trim, set at 27 C, could not see it. The previous reference had the same fault in a milder form (29.5 against 34.5). MNTC now takes its gate from vcg, and the ratio stays between 38.3 and 40.2 at every corner from -20 to 105 C (operating-point probe, schematic). The slow corner's ten mismatch samples then read 11.0 to 11.7 pF after trim on the schematic. The extra tail current when cold took the tail and pair margins at slow to -18 and 5 mV at code 7, so RPC went from 18 to 23 um and RB from 2.65 to 2.85 um (R0 shortened to keep the string's top), which gives 5.5 and 11.9 mV there (margin bench, slow, schematic).

## Crossings of the ranges

`make crossings` was run once outside CI on commit bd38a86 (30 minutes, while the CI run of that commit was going). The extracted core was simulated at slow process and -20 C at 1.32 V, fast process and 105 C at 1.08 V, slow transistors with fast passives (bcs) and fast transistors with slow passives (wcs), both at their corner's supply and temperature. Figures are at trim code 4, untrimmed.

| Bench | slow, 1.32 V | fast, 1.08 V | slow, passives bcs | fast, passives wcs |
|---|---|---|---|---|
| ac: least Ceff 5 to 100 MHz | 11.98 pF | 8.85 pF | 9.66 pF | 11.56 pF |
| ac: Ceff at 50 MHz | 13.81 pF | 9.42 pF | 10.51 pF | 13.22 pF |
| ac: least Re(Y) from 1 MHz | 1.38 mS | 2.24 mS | 1.54 mS | 1.04 mS |
| ac: impedance peak ratio | 0.044 | 0.036 | 0.040 | 0.051 |
| codes: Ceff at 50 MHz, code 0 to 7 | 11.57 to 14.74 pF | 8.25 to 9.75 pF | 9.18 to 10.98 pF | 11.05 to 14.12 pF |
| input: corner | 0.37 MHz | 0.90 MHz | 0.71 MHz | 0.46 MHz |
| idd: enabled, standby | 1.44 mA, 0.06 uA | 3.63 mA, 1.00 uA | 2.07 mA, 0.01 uA | 2.66 mA, 1.08 uA |
| switches: mux on-resistance | 41.5 ohm | 41.0 ohm | 55.5 ohm | 33.2 ohm |
| testmode: VB error after a TEST change | 0.04 mV | 0.02 mV | 0.01 mV | 0.05 mV |
| startup: settling after 1.08 V, 1 us and 1 ms ramps | 0 and 0 us | 0 and 0 us | 0 and 0 us | 0 and 0 us |
| margin (schematic): worst | 19.1 mV (pair) | -113 mV (tail cascode) | not run | not run |

The cascoded reference settles on the 1 ms ramp at slow and 1.32 V now (24.2 us on commit ca12c15). Fast process at 105 C and 1.08 V is the headroom limit above, with its trimmed row pending. The ac bench also runs the own range rows' points at each crossing corner, and slow transistors with fast passives read 7.47 pF there at 105 C and 1.08 V (least Ceff, 5 to 100 MHz), below 8 pF, for the same headroom reason. Slow transistors with fast passives reach 10.98 pF at code 7 at their own corner point, so after trim that die sits low in the 10.2 to 13.8 pF window. Neither case has a row, because the trim bench was not run at the crossings, and both stay listed. The margin bench has no crossing corners of its own, since the passives-against-transistors corners live in benches/crossings.toml, which includes only the macro's configuration.

With the logic in the trim bench, the trim bench was run at both passives-against-transistors corners and their range points (`signoff sim -j 2 benches/crossings.toml trim --corner slow_passives_bcs,fast_passives_wcs --samples 0`, the line that `make crossings` now ends with, on commit 02deee2). Both dies trim to code 3.

| Point | slow, passives bcs: untrimmed | trimmed | fast, passives wcs: untrimmed | trimmed |
|---|---|---|---|---|
| corner point | 10.51 pF | 10.17 pF | 13.22 pF | 12.63 pF |
| -20 C, 1.08 V | 10.51 pF | 10.17 pF | 12.76 pF | 12.20 pF |
| -20 C, 1.32 V | 11.26 pF | 10.86 pF | 13.32 pF | 12.72 pF |
| 105 C, 1.08 V | 8.46 pF | 8.39 pF | 12.52 pF | 11.99 pF |
| 105 C, 1.32 V | 11.16 pF | 10.80 pF | 13.22 pF | 12.63 pF |

Slow transistors with fast passives miss the 10.2 pF floor after trim, at their own corner point by 0.3% and at 105 C and 1.08 V by 18%. The trim reads the voltage gain from TIN to ATEST at 27 C and 1.2 V (code 3 read -5.024 against the target -5.057), and the gain does not see CL: the fast passives make the MIM 10% small (cap_bcs scales its area capacitance by 0.9), so Ceff = Cpar + CL(1 + G) comes out about 10% low at the right gain. The hot, low-supply point adds the headroom loss of "Headroom at 105 C and 1.08 V". Fast transistors with slow passives sit inside the window everywhere. The fast corner holds the same small MIM and trims to 11.00 pF at 105 C and 1.32 V (CI run of 1dc3ca0), and the slow die with the same MIM reads 10.80 pF there; what takes the slow crossing below the floor is the low supply, which costs it 6% at -20 C (10.86 to 10.17 pF) and 22% at 105 C. A gain target cannot mend this: the trimmed spread over the corners and ranges (9.56 to 13.47 pF) is already wider than the window's ratio. A trim that reads Ceff itself would take the MIM spread out; that is a change to the test mode and the trim procedure, not made here, and the case stays listed.

## Verilog-A model

The model (`model/dincap.va`, module dincap_va, compiled by OpenVAF and loaded in ngspice as OSDI) writes the port admittance as Y = jw·Cpar + (jw·(CL + Csrc) + gsrc)·(1 + G) + gbias. G is the product of the input coupling (h_in with its high-pass corner), the gain stage (the gain of the selected trim code with the O1 pole), and the follower with its Cc2 corner and output pole (k_f·h_f). `model/fit.py` takes every parameter from one AC run of the macro wired from its leaf cells at the run's corner. Each block is driven at its own input through a zero-volt link, with the supply quiet and its next stage as the load, and the port terms are read with the supply driven. A short enable transient sets the time constant of the enable state. The model bench (`benches/model.py`) then puts the transistor macro and the model into the ac bench's network.

The table gives the model bench's figures on commit 2d4b8ed (`signoff sim -j 1 signoff/dincap.toml model --corner C`). The model's figures are those of the fitted Verilog-A model, and the transistor figures are the macro with the core extracted, both in the ac bench's network at trim code 4.

| Figure | tt | slow | fast |
|---|---|---|---|
| Ceff at 5 MHz, model | 18.67 pF | 18.20 pF | 19.11 pF |
| Ceff at 5 MHz, transistors | 24.05 pF | 22.79 pF | 24.28 pF |
| Ceff at 50 MHz, model | 13.00 pF | 13.77 pF | 11.16 pF |
| Ceff at 50 MHz, transistors | 12.49 pF | 13.08 pF | 10.77 pF |
| Ceff at 100 MHz, model | 11.65 pF | 11.89 pF | 10.28 pF |
| Ceff at 100 MHz, transistors | 11.21 pF | 11.22 pF | 9.99 pF |
| Model against transistors at 50 MHz (model_agreement, at most 10%) | 4.11% | 5.29% | 3.59% |
| Port impedance against the decoupling transfer, model's own Y (model_transfer) | 7.0e-9 % | 6.5e-9 % | 5.3e-9 % |
| Port impedance against the decoupling transfer, macro's own Y (macro_transfer) | 3.9e-8 % | 3.7e-8 % | 3.9e-8 % |
| Test-mode gain ATEST/TIN at 10 MHz, model and transistors | 5.39 and 5.35 | 5.37 and 5.34 | 4.87 and 4.82 |
| Enable time constant of the model | 129 ns | 129 ns | 132 ns |

The two transfer rows hold the port impedance from 1 MHz to 1 GHz to the formula (1 + R·C0·jw - L·C0·w²) / (1 + R·(C0 + Cd)·jw - L·(C0 + Cd)·w²) times the bare network's impedance, with Cd = Y/jw. Both sides describe the same linear network, so what is left is the solver's rounding (about 1e-8 %). Their limit of 0.01% is far below what a real slip gives. For a 12 pF macro with 2 mS of loss, 1% too much Cd reads 1.7% and 1% too much L reads 2.7% (`tests/test_network.py` holds the factor-of-2 and sign cases).

## Model reads 3 to 5% high

At 50 MHz the model's Ceff lies 4.1% (tt), 5.3% (slow) and 3.6% (fast) above the transistor macro's, always on the high side (`signoff sim signoff/dincap.toml model --corner C`, commit 676dcae). We probed at tt with the fit deck of that commit, extended and run by hand: the port copy's INP, INN and O1 written out, and one more copy with the supply driven and the gain stage's inputs held to VSS by 1 uF. This showed that the input coupling and the follower agree within 0.5% with their quiet-supply fits, while the gain stage gives 7.67 in place against 7.87 with a quiet supply. With the inputs held, the supply reaches O1 at 0.37 per volt at 50 MHz through the stage's bias, and the pair's common-mode response (about -0.43 of the 0.475 common-mode coupling) cancels a little more than half of that. We kept both out of the model. Reading them from the in-place copy would make the model agree by construction, and a common-mode copy of its own is left for the next pass.

## Model fit lost the follower's corners

The first fit stopped with "band-pass fit has no two real corners" on the follower at tt. The linearised fit had columns from 1 to about 1e19 (s squared at 1 GHz), and the least-squares solve lost the small terms. Frequencies are now scaled to the centre of the band and each column to unit length, and the fitted coefficients are scaled back.

## Model below 10 MHz

The model reads 18.7 pF at 5 MHz at tt where the transistors read 24.0 pF (model bench, commit 676dcae). This is the rise described under "Ceff rises below 10 MHz", which reaches O1 through the bias lines with the supply moving, so the quiet-supply fits do not see it. The model's figures at 5 MHz are printed and gate nothing.

## Model enable state

The first model held its enable state at zero while CHG was high, and the supply current went with that state. The transistor macro's Ceff passes 80% of its final value in the first 20 ns tone cycle after CHG falls (170 ns after EN at every corner, CHG 160 ns), so the fit had to take half a tone cycle for the settling after CHG, and the state's time constant came to 7.6 ns. The first LFSR record then read a noise ratio of 3.92 over 6000 cycles at tt (`signoff sim -j 1 benches/records.toml model_lfsr --corner tt --at cycles=6000`, commit 676dcae with the working tree's record bench). The lfsr bench pulses CHG every 10 us, and each pulse switched the model's 2.3 mA off and on again into the 680 nH. Now the state follows EN alone and sets the bias current, CHG only shorts the two couplings (so G is blocked while it is high), and the time constant is fitted from EN to the 80% point. The record deck also gives CHG one pulse after power-up, as the 3 us bench has, since more pulses only appear because the window is longer.

## Model records

`make model-sweep` fits the model at each corner's process and passives, at every combination of 1.08, 1.2 and 1.32 V with -20, 27 and 105 C, and prints the model's Ceff at 50 MHz for each trim code. The tables give these model figures, with the transistor macro's Ceff at code 4 and the agreement at 50 MHz beside them (extracted core, ac bench network). They were run on commit 4324408, the four-high gain stage with the wider follower source, with `signoff sim -j 8 signoff/dincap.toml model --corner tt,slow,fast --at vdd=1.08,1.2,1.32 --at temp=-20,27,105`, which runs the same decks as the make target at once (6 minutes of wall time on 8 cores).

At typical process, model figures in pF:

| Point | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | transistors, code 4 | agreement |
|---|---|---|---|---|---|---|---|---|---|---|
| -20 C, 1.08 V | 11.69 | 12.23 | 12.70 | 13.11 | 13.65 | 13.96 | 14.25 | 14.51 | 12.73 | 7.21% |
| -20 C, 1.2 V | 11.95 | 12.50 | 12.98 | 13.40 | 13.94 | 14.26 | 14.56 | 14.82 | 13.11 | 6.33% |
| -20 C, 1.32 V | 12.16 | 12.72 | 13.21 | 13.63 | 14.19 | 14.51 | 14.81 | 15.08 | 13.41 | 5.76% |
| 27 C, 1.08 V | 11.90 | 12.44 | 12.91 | 13.33 | 13.87 | 14.19 | 14.47 | 14.74 | 12.93 | 7.28% |
| 27 C, 1.2 V | 12.16 | 12.71 | 13.19 | 13.62 | 14.17 | 14.50 | 14.80 | 15.07 | 13.33 | 6.33% |
| 27 C, 1.32 V | 12.38 | 12.94 | 13.43 | 13.86 | 14.42 | 14.75 | 15.06 | 15.33 | 13.65 | 5.63% |
| 105 C, 1.08 V | 11.62 | 12.14 | 12.59 | 12.99 | 13.51 | 13.82 | 14.09 | 14.34 | 12.55 | 7.68% |
| 105 C, 1.2 V | 12.00 | 12.54 | 13.02 | 13.44 | 13.98 | 14.30 | 14.60 | 14.86 | 13.12 | 6.57% |
| 105 C, 1.32 V | 12.24 | 12.80 | 13.29 | 13.72 | 14.28 | 14.61 | 14.91 | 15.19 | 13.50 | 5.82% |

At slow process with wcs passives, model figures in pF:

| Point | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | transistors, code 4 | agreement |
|---|---|---|---|---|---|---|---|---|---|---|
| -20 C, 1.08 V | 12.83 | 13.47 | 14.03 | 14.52 | 15.16 | 15.54 | 15.88 | 16.19 | 14.07 | 7.72% |
| -20 C, 1.2 V | 13.11 | 13.76 | 14.33 | 14.84 | 15.49 | 15.88 | 16.23 | 16.55 | 14.48 | 6.99% |
| -20 C, 1.32 V | 13.36 | 14.02 | 14.60 | 15.11 | 15.77 | 16.16 | 16.52 | 16.84 | 14.84 | 6.31% |
| 27 C, 1.08 V | 13.26 | 13.91 | 14.47 | 14.97 | 15.62 | 16.00 | 16.35 | 16.66 | 14.48 | 7.81% |
| 27 C, 1.2 V | 13.55 | 14.21 | 14.79 | 15.30 | 15.97 | 16.36 | 16.72 | 17.05 | 14.94 | 6.87% |
| 27 C, 1.32 V | 13.80 | 14.47 | 15.06 | 15.58 | 16.25 | 16.65 | 17.02 | 17.35 | 15.32 | 6.10% |
| 105 C, 1.08 V | 13.21 | 13.83 | 14.38 | 14.87 | 15.51 | 15.88 | 16.22 | 16.52 | 14.19 | 9.28% |
| 105 C, 1.2 V | 13.61 | 14.27 | 14.84 | 15.35 | 16.02 | 16.41 | 16.76 | 17.09 | 14.94 | 7.19% |
| 105 C, 1.32 V | 13.88 | 14.54 | 15.13 | 15.65 | 16.34 | 16.74 | 17.10 | 17.44 | 15.37 | 6.27% |

At fast process with bcs passives, model figures in pF:

| Point | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | transistors, code 4 | agreement |
|---|---|---|---|---|---|---|---|---|---|---|
| -20 C, 1.08 V | 10.49 | 10.93 | 11.31 | 11.64 | 12.08 | 12.34 | 12.57 | 12.79 | 11.33 | 6.65% |
| -20 C, 1.2 V | 10.72 | 11.17 | 11.56 | 11.90 | 12.35 | 12.61 | 12.85 | 13.06 | 11.67 | 5.77% |
| -20 C, 1.32 V | 10.90 | 11.36 | 11.76 | 12.11 | 12.56 | 12.82 | 13.06 | 13.29 | 11.93 | 5.28% |
| 27 C, 1.08 V | 10.53 | 10.96 | 11.35 | 11.69 | 12.12 | 12.38 | 12.62 | 12.83 | 11.36 | 6.77% |
| 27 C, 1.2 V | 10.77 | 11.21 | 11.61 | 11.95 | 12.40 | 12.67 | 12.91 | 13.13 | 11.72 | 5.81% |
| 27 C, 1.32 V | 10.95 | 11.41 | 11.81 | 12.16 | 12.62 | 12.89 | 13.14 | 13.36 | 11.99 | 5.24% |
| 105 C, 1.08 V | 10.04 | 10.46 | 10.82 | 11.14 | 11.54 | 11.78 | 11.98 | 12.17 | 10.83 | 6.53% |
| 105 C, 1.2 V | 10.42 | 10.86 | 11.25 | 11.59 | 12.02 | 12.28 | 12.51 | 12.71 | 11.36 | 5.82% |
| 105 C, 1.32 V | 10.65 | 11.11 | 11.51 | 11.87 | 12.32 | 12.59 | 12.83 | 13.05 | 11.69 | 5.40% |

The steps rise with the code at every point. The agreement is worst at 105 C and 1.08 V at slow process (9.28%), which no row holds since it is not one of the three corners, and it is 5.2 to 7.8% everywhere else. On the five-high stage (commits 676dcae and a0838c9) the same point read 10.22% and the rest 3.6 to 8.0%. The model misses the common-mode current that the tail's output conductance passes to both sides (see "Where the drift and the hot crossing come from"), so it reads high, and more so at the low supply, where that conductance is larger. It also understates the supply drift: at typical process and 27 C its code 4 rises 4.0% from 1.08 to 1.32 V, while the transistors rise 5.6%.

The whole 65535-cycle LFSR pattern was run with the model at the three corners on commit 3e98a9d, on the five-high gain stage (`signoff sim -j 1 benches/records.toml model_lfsr --corner C`, the three corners side by side, each fitted from the extracted core at its corner; 2.8 to 3.0 hours of wall time each, sharing the machine with other runs). The window runs from 1 us to 656.35 us. The table below belongs to the five-high stage; the tt record on the hybrid port is in "Model records on the hybrid-port stage".

| Corner | without the macro | with the model | noise ratio (model) |
|---|---|---|---|
| tt | 131.48 mV | 53.63 mV | 0.408 |
| slow | 116.22 mV | 45.49 mV | 0.391 |
| fast | 145.27 mV | 65.31 mV | 0.450 |

All three stay below the 0.65 of the specification. The whole pattern raises the no-macro noise by 14% at tt over its first 6000 cycles (115.2 mV, commit 2d4b8ed), and the model's ratio there falls from 0.450 to 0.408, so the largest swings of the no-macro network lie past the first 60 us. The CI rows of the lfsr bench use the transistor macro over 2 us of the pattern (0.539 worst, at fast, CI run of commit 1dc3ca0); the model reads about 5% high in Ceff at 50 MHz ("Model reads 3 to 5% high"), so these model ratios lean low.

## Model fault

The planted fault swapped_trim_weights exchanges the mirror legs of TRIM1 and TRIM2 (9 and 4 units) in the reference's schematic and layout script. In a patched copy of the tree of commit 676dcae, rebuilt with `make views layout`, the model bench at tt read code_steps_falling = 1, with the model's Ceff at 50 MHz falling from 13.25 pF at code 3 to 12.08 pF at code 4, so the model_trim_monotonic row failed. The agreement row still held at 3.96%, since the model follows the transistors. The faults check of `signoff run` was not run here.

## Enable testbench past its time-out

In the CI run of commit b1f6a28 the enable testbench at tt was stopped by signoff's 30 minute time-out, so the enable_time row had no value there, while slow and fast took 14 and 7 minutes (169.8 ns each). At commit ca12c15 the same testbench took about 3 minutes a corner. The standby part alone (the first 4.9 us) ran more than 10 minutes at tt. The cascode bias vcg of the new reference had no standby clamp, so it floated between off devices. MOFG now pulls vcg to VSS while EN is low, like the other bias lines, and the standby part takes 1.7 minutes and the whole testbench 2.4 minutes at tt with the machine nearly idle (169.8 ns, `signoff sim signoff/dincap.toml enable --corner tt` on commit 944f396).

## Double clock edges in the logic bench

The first run of the logic bench showed CHG released after 15 cycles instead of 16, and READY and TRIM loads one to four cycles early, while the same RTL in a plain Icarus testbench counted 16. The clock reached d_cosim through an adc_bridge with in_low at 0.4 and in_high at 0.6 of VDD. A 100 ps edge that left a sample inside that band gave the logic an x for a moment, and Icarus counts both 0 to x and x to 1 as rising edges. The bridges now switch at one threshold (VDD/2), and the edges stay 100 ps long on the analog side. The bench then read 0 failures with a stand-in model.

## Logic outputs stuck low under d_cosim

In the first trial deck every output of dincap_ctrl stayed at 0. d_cosim maps the bits of a vector port most significant bit first, so the clock had landed on trim_in[2]. The bench lists both vectors from the top bit down (INPUT_BITS and OUTPUT_BITS in benches/logic.py).

## No slack per corner from the flow

The flow's metrics give one worst setup and one worst hold slack over both Liberty corners, and `report_worst_slack -corner` stops with STA-0562 in this OpenROAD. flow/corner_slack.tcl runs after the flow's final report, in the same timing session with the extracted parasitics, and writes `report_checks -corner` for each corner and each of setup and hold into reports/.../6_corner_slack.rpt. flow/figures.py reads that file and the route and finish metrics.

## A clocked transistor netlist in the long benches

Synthesised to sg13g2 cells, dincap_ctrl is 76 cells (25 flip-flops). Alone at tt it took 95 s of CPU for 600 ns of a 100 MHz clock, so about 1.5 s a cycle. A clock running through the 14.4 us trim transient would add about half an hour to each of the 45 trim runs. In the first trim bench with the logic the clock therefore ran in bursts, over an opening slot and over the first 250 ns of each code slot, and was held low while the gain was read. The logic loaded each code on the third edge after trim_in moves, 40 ns into the slot, and released CHG 160 ns later, as the pulse sources do. The opening slot was needed, because reset gives EN low, and the macro must be enabled and in test mode before code 0 is read. In the enable bench the clock runs for 65 cycles (pulse with a count), which covers reset release, the enable and READY.

With the logic in place the trim bench at tt took 30.4 CPU minutes against 2.7 before, and the enable bench 21.9 CPU minutes (it took about 20 before, when the standby part was still slow, see "Enable testbench past its time-out"). The results did not move in meaning. The trim bench (`signoff sim` of the trim bench alone at tt, samples 0) picked code 2 before and after, with 12.485 pF untrimmed and 11.601 pF trimmed both times, and the gains of the eight codes agreed within 0.02%. The enable bench read t_on = 169.8 ns before and 179.6 ns after, with a final Ceff of 12.709 and 12.707 pF. The bench reads Ceff in 20 ns windows on a fixed grid from t = 0, and EN now rises at 4.9903 us instead of 5.0001 us, at the end of a window instead of its start. Ceff passed 80% in the same window (centred at 5.17 us) both times, so the 10 ns is the grid and not the circuit.

The AC runs of the trim bench are small-signal runs around normal mode, and a fresh operating point of the logic's flip-flops has no defined state. In that version each macro pin therefore had two resistors, 1 ohm from the logic and 1e12 ohm from a DC source. Between the transient and the AC runs the bench swapped them, so the AC runs see EN high, TEST and CHG low and the code on TRIM, as before. We kept one circuit instead of loading a second one for the AC runs, because the kit's mismatch is drawn when a circuit is parsed, and nothing makes a second circuit carry the same draw as the transient. The trim would then be set on one die and read on another.

Over the 45 trim runs of a CI run the logic would cost about 22 CPU hours, far past the CI budget, so the trim bench went back to kit buffers on pulse sources with the same timing (commit bd38a86), and the enable bench keeps the logic. With the standby clamp of vcg the enable bench with the logic took 11.6 minutes at tt with three other runs beside it (`signoff sim signoff/dincap.toml enable --corner tt`, 179.6 ns). The trim bench's use of the logic stood in signoff/pending until the two-step bench below.

## Logic replayed in the trim bench

Simulated together, the logic's clock edges set the time step of the whole macro and the macro's steps set those of the logic, so each paid for the other. ngspice spent 21 of its 24 s in device evaluation for 20 cycles of the logic alone (`rusage all`), about 5 ms an iteration for its 900 PSP transistors, so the logic's own cost is about a second a cycle whatever the step. The trim bench now runs in two steps (benches/trim_logic.py). First dincap_ctrl's netlist of kit cells runs alone at the run's corner, at 1.2 V and 27 C like the test-mode transient, each output loaded with 20 fF: reset, en_req and test_req together, then trim_in moved 25 ns before each slot's loading edge. The clock runs in bursts, 22 edges over the opening slot and 19 edges a code slot (two synchroniser edges, the load, 16 cycles of CHG), 174 in all, and is held low in between. The bench checks that CHG rose within 2 ns of each load and stayed high for 160 ns, and that EN and TEST were high, CHG low and TRIM on the slot's code at both ends of each gain window; any miss fails the run. Each output is then cut to the points that keep it within 2 mV (about 900 points for the six) and replayed as a pwl source through 1 kohm on the macro's pin. The macro's transient starts from the logic's reset state, with a 600 ns opening slot in which EN, TEST and CHG come up, and the AC runs set the normal-mode levels on the same sources by their DC values. The logic's run draws its own mismatch; the macro's circuit is the same as before, so its draw is unchanged.

At the header's relative tolerance of 1e-4 the logic alone took 405 s at tt (three other runs beside it). At 1e-3 its edges landed within 7 ps of those at 1e-4, in 201 s, but with 100 ps clock edges the run at tt stopped once on a time step too small at the clock node, on code 7's loading edge. With 200 ps clock edges all 33 distinct logic runs of a CI run (three corners, ten samples each, and the nominal die, whose range points share it) passed the check at 1e-3, in 170 to 330 s of CPU each with four to seven runs on the machine (the logic decks of commit 02deee2, run by hand with the headers of the CI run of commit 3e98a9d). Where the run at 1e-3 still stops on a time step too small, the bench runs it again at the header's tolerance and says so on stderr.

The trim bench at tt (`signoff sim signoff/dincap.toml trim --corner tt`, all 15 runs at once, tree of commit 02deee2 before the clock edges were slowed) picked the same code as the CI run of 3e98a9d in all ten mismatch samples, with the same trimmed and untrimmed Ceff to the printed 5 digits, and the eight gains within 0.02%. The nominal and range runs of that try stopped in the logic's run (the time step above).

## Tooling

xschem 3.4.7 reads `top_is_subckt`, not `top_subckt`, to write a real `.subckt` line. In ngspice's control language `>` redirects output, so comparisons use `gt` and `le`. A figure computed as 0 times a negative number prints as -0, so the startup bench takes the absolute value of a product that can only be zero or positive. `signoff sim` with `--at` runs every combination at once unless `-j` is given, so the record targets pass `-j`.

## Compression under a 30 mV droop

The ac bench reads Ceff for an infinitesimal droop, but the amplifier moves O1 about 6 mV per mV of droop, so a droop of tens of mV can take a device of the stack out of saturation. The compression bench (benches/compression.sp, trim code 4) drives the macro's port through 1 ohm from a source whose DC part holds the port at the corner's supply, as in the ac bench. A tone on top rises over four periods on a raised cosine and is left two more periods to settle. The post script (benches/compression.py) then takes the fundamentals of the port's own voltage and current over the next four whole periods with `tone` of trim/tone.py and forms Ceff = Im(I/V)/omega. An AC run in the same deck at the same operating point gives the small-signal Ceff. The deck runs four transients, a 30 mV and a 1 mV amplitude at 20 and at 50 MHz, and the bench prints each Ceff over its small-signal value.

| Figure | Meaning | Row |
|---|---|---|
| ceff20_ratio, ceff50_ratio | 30 mV droop, large-signal over small-signal Ceff | at least 0.95 at every corner and range point |
| small20_ratio, small50_ratio | the same at 1 mV, which shows that the bench reads the small-signal value | 0.99 to 1.01 at every corner |
| ceff20_pf, ceff50_pf, ceff20_small_pf, ceff50_small_pf, droop20_mv, droop50_mv | the 30 mV readings and the port amplitude | none |

A sine switched on at full amplitude carries a DC part that charges the input and follower coupling networks (corners near 0.6 and 0.15 MHz), and the offset would take microseconds to leave, hence the ramp. The post script fails when the port amplitude lies more than 5% from the drive, a waveform is missing or short, or a value is not a number.

The time step is held to 200 steps a period (0.25 ns at 20 MHz, 0.1 ns at 50 MHz). With 400 steps a period (the tt deck of the run below, by hand in ngspice) ceff20_ratio moved from 0.94243 to 0.94227 and ceff50_ratio from 0.93117 to 0.93095, and the 1 mV ratios from 1.0002 to 1.0000. Reading the window four or seven periods later (a longer run of the same deck) moved the 30 mV ratios by at most 0.0003, so the tone has settled. The bench first read eight periods after four of settling, and a run took 72 s of CPU at tt alone and 79 to 91 s with one to four others beside it (`/usr/bin/time` on `signoff sim`). For CI time it now reads four periods after two of settling, ten periods a transient instead of sixteen. At tt the 30 mV ratios moved from 0.94243 to 0.94262 (20 MHz) and from 0.93116 to 0.93130 (50 MHz), and the 1 mV ratios stayed at 1.0002 (`signoff sim -j 1 signoff/dincap.toml compression --corner tt` on the tree of commit 06fc567, against the CI run of commit 84477e1). The table below is from the eight-period reading.

A macro whose amplifier never starts is a passive port and reads a ratio of 1, so the compression rows pass it. With EN held low (the tt deck by hand) both ratios read 1.0003 at 0.78 pF. The row that catches a dead amplifier is ceff_min (at least 8 pF from 5 to 100 MHz).

The present circuit misses the 30 mV rows at every corner (`signoff sim signoff/dincap.toml compression --corner tt`, the same with `--corner slow` and `--corner fast`, which also run the range points, and `signoff sim -j 2 signoff/dincap.toml compression --corner tt --at vdd=1.08,1.32 --at temp=-20,105`, circuit of commit bcf91bc):

| Point | tt 20 MHz | tt 50 MHz | slow 20 MHz | slow 50 MHz | fast 20 MHz | fast 50 MHz |
|---|---|---|---|---|---|---|
| corner point | 0.942 | 0.931 | 0.900 | 0.887 | 0.946 | 0.940 |
| -20 C, 1.08 V | 0.926 | 0.910 | 0.900 | 0.887 | 0.945 | 0.929 |
| -20 C, 1.32 V | 0.937 | 0.923 | 0.916 | 0.903 | 0.951 | 0.937 |
| 105 C, 1.08 V | 0.936 | 0.925 | 0.925 | 0.916 | 0.940 | 0.930 |
| 105 C, 1.32 V | 0.947 | 0.941 | 0.946 | 0.939 | 0.946 | 0.940 |

The 1 mV ratios read 1.0002 to 1.0003 at every point. Only fast at -20 C and 1.32 V holds 0.95 at 20 MHz. The slow, cold die at the low supply compresses most (11% at 50 MHz), where the margin bench finds the thinnest margins (5.5 mV on the tail and 12 mV on the pair in the CI run of d6fded0), but which device leaves saturation first was not probed. The architecture's linear range asks about 180 mV from O1's rest level to its ceiling and to its floor. The four 30 mV rows stand in the pending list.

## Crossings configuration

The passives-against-transistors corners now have rows of their own in signoff/dincap_crossings.toml, which CI runs: slow_passives_bcs (ss transistors, bcs passives, 1.08 V, -20 C) and fast_passives_wcs (ff transistors, wcs passives, 1.32 V, 105 C), on the extracted core like the macro's configuration. It does not include the locked limits, so only its own rows run there: the trimmed Ceff on the nominal die (10.2 to 13.8 pF) and the least Ceff from 5 to 100 MHz at code 4 (at least 8 pF), each at the corner point and at the ends of the supply and temperature ranges. `make crossings` keeps the runs that CI does not make, the benches without range rows at slow with 1.32 V, at fast with 1.08 V and at both crossing corners, and the margin bench at the first two.

The ac bench on this configuration (`signoff sim -j 2 signoff/dincap_crossings.toml ac`, circuit of commit bcf91bc, 32 s of CPU for all ten runs) gave the figures of "Crossings of the ranges" again to the printed digits: least Ceff 9.66 pF at slow_passives_bcs and 11.56 pF at fast_passives_wcs, and at their range points 7.47 to 10.41 pF and 10.88 to 11.56 pF. The 7.47 pF at slow_passives_bcs, 105 C and 1.08 V misses ceff_min_ranges. The trim bench was not run on this configuration, since it takes about 30 CPU minutes a run while it simulates the logic's netlist. Its rows stand in the pending list with the figures of commit 02deee2 from "Crossings of the ranges" (10.17 pF at slow_passives_bcs, 8.39 pF there at 105 C and 1.08 V).

## Start-up row blind to a dead reference

startup.settle_us compares the current across Rs with the run's own final value, so a reference that never starts is settled from the first point and reads 0 us. The startup bench now also prints current_ratio, the final voltage across Rs over the one that an operating point of the same deck gives at the corner's full supply, and the row reference_current holds it between 0.9 and 1.1 on both ramps. The supply source carries a dc value beside its ramp, since ngspice's op takes a source's dc value while the transient starts from the ramp's 0 V (a note in the log says so).

The beta multiplier also has a zero-current state, and the operating point can land there too. ngspice's first Newton solve of the macro does not converge from its all-zero start, and the gmin stepping that follows drops any nodeset. With the planted fault injector_drain_on_vn (the injector's drain on vn instead of vp, so it holds the NMOS gates down) the operating point at slow came out at 0.00065 mV across Rs with a nodeset on vp and vn only, and the ratio read 5.6: a fail, but by chance. A nodeset on seven nets of the reference (vp, vn, su, sb, tcr, vptr, vpfr, within about 0.1 V of the working state at every corner) lets the first solve converge directly on the working state. We checked this by running ngspice on the decks that signoff generates, with the extracted netlist edited by hand, at every corner for three circuits: the good reference, the fault above, and an injector whose enable device MSU2 has its gate on ENB. The voltage across Rs was 63.72, 87.16 and 122.70 mV (slow, tt, fast) in every case.

With the fault applied to a copy of the tree and its reference rebuilt (`signoff sim -j 1 signoff/dincap.toml startup --corner C --at tramp=1e-6,1e-3` for each corner, on the tree of commit d509ccf):

| Corner | Operating point | 1 us ramp: final, ratio, settle_us | 1 ms ramp: final, ratio, settle_us |
|---|---|---|---|
| tt | 87.163 mV | 0.027 mV, 0.00031, 5.51 us | 0.0069 mV, 0.000079, 0 us |
| slow | 63.723 mV | 0.0037 mV, 0.000059, 3.11 us | 0.0015 mV, 0.000023, 0 us |
| fast | 122.68 mV | 0.30 mV, 0.0025, 1.77 us | 122.68 mV, 1.00, 0 us |

The new row catches the fault on five of the six runs, where settle_us alone catches it on two. At fast process and 105 C on the 1 ms ramp the reference starts without the injector. Its loop already conducts in weak inversion at a few tens of mV of supply (0.12 mV across Rs at 66 mV, 10 mV at 0.32 V), and su, pulled up only by the weak MSIP, never passes 0.25 V, so the misplaced injector hardly conducts. The reference also starts by itself with MSU2's gate on ENB (injector off) in five of six runs, 0.72 us after the supply passes 1.08 V on the 1 us ramp at tt; only slow on the 1 us ramp stays dead (0.015 mV, ratio 0.00023). We left the circuit as it is.

The 1 ms ramp ran at a maximum step of 20 ns throughout, about 50,000 time points and about 240 s of CPU at fast. The step now follows the ramp (tramp/1000, so 1 us) until the supply reaches 1.08 V. From there a 0 V source repeating every 100 ns sets a breakpoint, and ngspice cuts the step after each breakpoint to a tenth of the interval, so the step stays between about 10 and 100 ns. The 1 ms ramp now takes 30 s of CPU at tt, 10 s at slow (where the supply reaches 1.08 V only at the end of the ramp) and 49 s at fast, and the 1 us ramp takes 5 to 7 s. settle_us read 0 us at every corner and ramp before and after, as in the CI run of commit bcf91bc.

## Logic through d_cosim in the trim bench

The two-step trim bench above still cost 5.7 CPU minutes a run at tt (341 s on average over the five tt runs, 1702 s of user time for `signoff sim -j 1 signoff/dincap.toml trim --corner tt --samples 0` on commit bcf91bc), and most of it went into dincap_ctrl's 900 transistors. A CI run makes 45 trim runs. The enable bench keeps the transistor netlist at every corner, so the trim bench now takes EN, TEST, CHG and TRIM from the same RTL (rtl/dincap_ctrl.sv) in Icarus, through ngspice's d_cosim, in the macro's own transient. This is the logic bench's arrangement: one input vector and one output vector through benches/ctrl_cosim.sv, adc bridges at one threshold (VDD/2), dac bridges with 200 ps edges, and each output through 1 kohm, about a drive-1 kit cell, onto the macro's pin. The clock keeps its bursts (22 edges over the opening slot and 19 a code slot), so the logic's events do not set the time step through the gain windows.

The bench reads the logic from the same transient. It writes the six pins beside TIN and ATEST and fails the run unless CHG rose within 2 ns of each load and stayed high for 160 ns, and EN and TEST were high, CHG low and TRIM on the slot's code at both ends of each gain window (benches/trim_logic.py). At tt CHG crosses VDD/2 0.26 ns after each loading edge. With CHARGE_CYCLES set to 15 in a copy of the RTL (tree of commit 5626133, tt nominal run by hand with signoff's header and netlist), the bench stopped with "code 0: CHG was high for 150.0 ns, not 160 ns" and exit 1.

The AC runs at the corner need normal mode on the pins. They run in a second ngspice deck (trim_ac.sp) with the same elements in the same order, the pins held by DC sources through the same 1 kohm and no logic, and the bench picks the code in Python between the two decks. The header's seed then gives the macro the same mismatch draw in both decks (see "Trim run hung in d_cosim" below for why the logic cannot share a deck with the AC runs). Both AC runs print the DC levels of the pins and the supply, and the bench checks them against normal mode and the code.

We compared it with the two-step bench at tt and its four range points (`signoff sim -j 1 signoff/dincap.toml trim --corner tt --samples 0`, commit bcf91bc against the working tree of this change). Every run picked code 3, and every trimmed and untrimmed Ceff agreed to the printed five digits (values.csv identical):

| Point | untrimmed | trimmed |
|---|---|---|
| tt, 27 C, 1.2 V | 12.487 pF | 11.991 pF |
| -20 C, 1.08 V | 11.844 pF | 11.377 pF |
| -20 C, 1.32 V | 12.416 pF | 11.914 pF |
| 105 C, 1.08 V | 11.167 pF | 10.792 pF |
| 105 C, 1.32 V | 12.658 pF | 12.151 pF |

At tt nominal the AC figures agree to 1e-7 (12.486589 against 12.486588 pF untrimmed), since the AC runs see the same DC levels through the same 1 kohm. The eight gains moved by at most 0.004% with the 0.5 ns step limit of both benches (code 0 read -4.34181 before and -4.34163 after, code 3 -5.05162 and -5.05142). The run took 184 s of CPU instead of 341 s, now with no separate logic run.

## Trim transient step limit

With the logic out of the way, the macro's transient is the whole cost of a trim run, and its 0.5 ns step limit gave 200 points a tone period where the gain reading needs 16. We ran the same tt nominal deck of the d_cosim bench by hand at three limits (ngspice alone, one thread, machine otherwise quiet):

| Step limit | CPU | code 0 gain | code 3 gain | code 7 gain | code |
|---|---|---|---|---|---|
| 0.5 ns | 184 s | -4.34163 | -5.05142 | -5.73718 | 3 |
| 1 ns | 109 s | -4.34166 | -5.05146 | -5.73725 | 3 |
| 2 ns | 81 s | -4.34153 | -5.05135 | -5.73719 | 3 |
| 4 ns | 70 s | -4.3416 | -5.05149 | -5.73718 | 3 |

Between 0.5 and 2 ns every gain moved by less than 0.003%, against trim steps of 1.6 to 4.7% and a typical die 0.1% from the target, and the logic check passed on each. The Ceff figures come from the AC runs and do not depend on the step. The bench first limited the step to 2 ns, since a 4 ns limit saves only another 14% and leaves 25 steps a tone period, nearer the reader's floor of 16. The first CI run with the new benches (commit 84477e1) still took more than 30 minutes, so the bench now limits the step to 4 ns, where the gains stay within 0.003% of the 0.5 ns run. Through signoff at 2 ns the five tt runs took 82 s on average (`signoff sim -j 1 signoff/dincap.toml trim --corner tt --samples 0`, same figures as in the table above), and the gains moved by at most 0.007% from the two-step bench.

## One runner for the command benches

The trim, model (with the fit) and logic benches each ran ngspice with a failure pattern of their own, and only the fit's pattern caught "gmin stepping failed", "source stepping failed" and "singular matrix". They now share spicerun/, with the union of the three patterns and one value reader. Taken plainly, the union would void good runs, because ngspice prints a singular matrix or a failed gmin stepping on its way to an operating point that source stepping then finds. Those two count only when no later line says that a stepping completed. A failed source stepping always voids the run, because ngspice then falls back to a transient operating point, which leaves latches metastable. None of the trim bench's ten logs at tt (old and new bench) or the model and logic logs holds a failure by the new pattern, and the model bench (`signoff sim -j 1 signoff/dincap.toml model --corner tt`) and the logic bench (`signoff sim -j 1 signoff/dincap.toml logic`) wrote the same values.csv on commit bcf91bc and on this change (model_agreement 4.114%, model_transfer 5.71e-9 %, macro_transfer 3.73e-8 %, code_steps_falling 0; logic failures 0, unknown_outputs 0).

The runner also appends ngspice's CPU time to each log, and `python3 -m spicerun.cpu build/signoff` sums it for each bench. Decks that print `rusage time` give their analysis time instead. The ac, idd and startup decks print neither, so for them the script takes the time from the creation of the run's log to its last write. The first version used the span of all files in the run folder, which was wrong, because signoff writes the netlists and header of a run when it queues it, long before the run starts.

## CI past 30 minutes

The CI run of commit bcf91bc took 60.7 minutes of wall time and 445 CPU minutes on 8 cores, against 31 minutes before the logic went into the trim bench. With the trim bench on d_cosim at a 2 ns step, the benches of a CI run add up to about 144 CPU minutes (README, "Run time", with each bench's time a run at tt). The trim bench is still the largest part (45 runs of about 85 s), then the enable bench (3 runs of about 10 minutes, dincap_ctrl's transistor netlist included) and the LFSR bench (3 runs of 7 minutes).

The wall time then depends on when the long runs start. signoff queues a configuration's runs in the order of its rows, so the enable and LFSR runs wait behind the 33 trim runs of ceff_trimmed and ceff_trimmed_mismatch. `make check` used to run the configurations one after the other, so the core, margin and crossings configurations added their own time at the end. They now run side by side: the macro's configuration with every core (`-j $(nproc)`), each other one with two. We kept the others to two cores so the long runs of the macro's configuration do not share a core with many others for long, since each run gets its share of a core for as long as more runs than cores are active. Each signoff run writes only its own build/signoff/NAME, and the views and layouts are built by make before any of them starts.

We also tried a 200 ps step limit in the LFSR bench (run.sp of `signoff sim -j 1 signoff/dincap.toml lfsr --corner tt`, run by hand). It saved 16% of the 427 s but moved the no-macro peak-to-peak from 98.66 to 99.57 mV and the noise ratio from 0.5073 to 0.5030, which eases the row, so the bench keeps its 100 ps.

## Trim run hung in d_cosim

In the first CI run with the logic in d_cosim (clean clone of commit 84477e1), the trim run at fast, mismatch sample 8, stopped using CPU after its second AC analysis and sat there until signoff's time-out. That bench ran the transient and both AC runs in one deck. ngspice restarts every code model at each analysis, and for d_cosim the Icarus side answers "This VVP simulation has already run and can not be reused"; most runs went on past it, this one waited for ever. The logic must therefore see exactly one analysis in a process. The transient with the logic is now one deck, and the two AC runs are a second deck without the logic, with the pins on DC sources through the logic's 1 kohm. Both decks place the macro's elements in the same order, so the header's seed gives the same mismatch draw. We checked this on two samples of that CI run by running the new AC deck with the run's own header and netlist and the code it had picked: tt sample 3 read 11.762721 and 12.030577 pF (untrimmed, trimmed) against 11.762721 and 12.030577 pF from the single deck, and slow sample 5 read 12.769838 and 11.823848 pF against 12.769839 and 11.823847 pF.

## CI time with the new rows

The first CI run with the crossings, compression, start-up and standby rows (clean clone of commit 84477e1) took 42.4 minutes of wall time and 220 CPU minutes. One trim run hung for signoff's 30 minutes there (see above). The other runs of the rows ended 30 minutes in, with one of the eight slots held by the hung run from minute 9, and the planted faults took another 5 minutes after them. The second run (commit 06fc567, trim step 4 ns, compression read over 4 periods after 2 of settling, the macro's configuration at one and a half runs a core) took 31.9 minutes of wall time and 197 CPU minutes, with the faults down to 106 s, because signoff splits a configuration's cores among its four faults and the model fault's three runs now go side by side.

The wall time is set by the enable run at the slow corner. It needs about 18.5 minutes of CPU (1112 s of analysis time in the first run, alone on a core for most of it), and signoff queues it behind the 33 trim runs of ceff_trimmed and ceff_trimmed_mismatch, the three LFSR runs and the six start-up runs, in the order of the specification's rows. It started about 9 minutes into both runs and ended last. The side configurations now start at a lower priority, so that they use the cores that the macro's last long runs leave idle instead of slowing those runs. With that the CI run of commit cf7e324 took 31.2 minutes and 194 CPU minutes, the enable run at slow starting about 7 minutes in and ending last, so the 30-minute aim is still missed by about a minute. Making the slow enable run cheaper, or the trim transient shorter, are the next steps.

We also tried a shorter standby in the enable bench (2 us instead of 5 us before EN, the run starting from the standby operating point either way). At tt it was still running after 10.5 minutes against 573 s before, so it was stopped and the bench kept as it was. What makes the enabled part of the slow run cost twice the typical one was not found.

## Standby part of the enable bench

The enable run at slow spends most of its time in standby. We ran the deck of that run from the CI run of commit cf7e324 by hand with ngspice's `rusage all`, alone on an otherwise quiet machine. The whole 6.5 us took 810 s of analysis time (10,479 accepted and 1,049 rejected time points, 39,476 iterations), and the first 4.95 us, which end just before EN, took 433 s on their own. Standby is not cheap, because the 50 MHz tone runs through it and every step loads both extracted macros and the logic's transistors.

The run starts from the standby operating point, so the 5 us of standby only repeated that state. Every time of the deck was moved 4.4 us earlier (220 windows of 20 ns and 220 tone periods, so EN keeps its place in the window grid and the tone its phase), which leaves 0.59 us of standby for the logic's reset and enable. The same deck then took 483 s, and read t_on = 179.488 ns and a final Ceff of 12.56429 pF against 179.490 ns and 12.56445 pF. The earlier try with 2 us of standby, stopped at tt after 10.5 minutes, had been run while a CI run was using every core, so its time cannot be set against a run alone.

With this change the CI run of commit 0e835c7 on a clean clone took 24.0 minutes of wall time and 169 CPU minutes, against 31.2 minutes at commit cf7e324. The enable run at slow took 835 s there, still the last of the macro's rows, and every other value in the run's table of values was unchanged from the CI run of commit cf7e324.

## MIM spread in the trim

The trim read the test-mode gain and picked the code nearest -5.057, and the gain cannot see CL. The MIM layer's ±10% then went straight into Ceff: slow transistors with fast (bcs) passives trimmed to 10.17 pF at their corner point, against the floor of 10.2 pF (see "Crossings of the ranges"). The tester now supplies the capacitance of a MIM test structure at 27 C, a cap_cmim drawn like CL (36.5 × 36.5 um), and the trim scales its target with the ratio m of that reading to the structure's typical value. The structure reads 2.004215 pF at tt (trim bench at tt, commit d7e4fdc), which is the kit's 1.5 fF/um² over 1332.25 um² plus 40 aF/um over the 146 um edge. Only the area term moves with the corner, so the bcs and wcs corners read m = 0.9003 and 1.0997.

We write Ceff = Cpar + m·CL·(1 + G) with G proportional to the test-mode gain g. The old target gives 12.0 pF at m = 1, so a die with ratio m needs 1 + G = (12.0 - Cpar)/(m·CL), and its target is -5.057 · G(m)/G(1) (trim/pick.py). CL is 2.0042 pF. For Cpar we ran the codes bench (`signoff sim -j 2 signoff/dincap.toml codes --corner tt`) and the trim bench (`signoff sim -j 2 signoff/dincap.toml trim --corner tt --samples 0`) on the extracted core at commit 0e835c7. A straight line through the eight codes' Ceff at 50 MHz (10.638 to 13.257 pF) against their |g| (4.342 to 5.737) is Ceff = 2.4967 pF + 1.8777 pF·|g|, within 0.013 pF at every code, and it reaches 12.0 pF at |g| = 5.061, 0.08% from the old target. Its intercept is Cpar + CL, so Cpar = 0.49 pF. The target is not sensitive to it, since 0.1 pF more Cpar moves the target at m = 0.9 by 0.05%. At m = 0.9 the target is -5.737 and at m = 1.1 it is -4.500.

The trim bench reads the structure in a deck of its own (mim.sp) that includes the run's header, so it sees the run's corner files and seed, with an AC run at 1 MHz and 27 C. It costs 0.15 s of CPU. The macro's two decks hold no new element, so the seed still gives the macro the same mismatch draw in both. The bench then picks a code with the reading as taken, and again with it 2% high and 2% low, and runs the AC deck at code 4 and at each other picked code once. The AC deck took 2.7 s on average over the 15 runs below against 2.0 s before. A missing, garbled or implausible reading (not a finite number above zero, or m outside 0.7 to 1.3) fails the run.

The trim bench at the crossings and at tt, before on commit 0e835c7 and after on commit d7e4fdc, with `signoff sim -j 2 signoff/dincap_crossings.toml trim --corner slow_passives_bcs --samples 0`, the same with `--corner fast_passives_wcs`, and `signoff sim -j 2 signoff/dincap.toml trim --corner tt --samples 0`, trimmed Ceff at 50 MHz (code in brackets):

| Point | slow, passives bcs: before | after | fast, passives wcs: before | after | tt: before | after |
|---|---|---|---|---|---|---|
| corner point | 10.171 pF (3) | 10.978 pF (7) | 12.628 pF (3) | 11.644 pF (1) | 11.991 pF (3) | 11.991 pF (3) |
| -20 C, 1.08 V | 10.171 pF | 10.978 pF | 12.201 pF | 11.260 pF | 11.377 pF | 11.377 pF |
| -20 C, 1.32 V | 10.858 pF | 11.872 pF | 12.724 pF | 11.733 pF | 11.914 pF | 11.914 pF |
| 105 C, 1.08 V | 8.391 pF | 8.246 pF | 11.988 pF | 11.085 pF | 10.792 pF | 10.792 pF |
| 105 C, 1.32 V | 10.799 pF | 11.669 pF | 12.628 pF | 11.644 pF | 12.151 pF | 12.151 pF |

With the reading 2% high or low the picked code moves by at most one. At tt a high reading picks code 2, which reads 11.603 pF at the corner point and 10.478 pF at 105 C and 1.08 V, and a low one keeps code 3. At fast transistors with slow passives a low reading picks code 2 (12.168 pF, and 12.261 pF at -20 C and 1.32 V at most). Slow transistors with fast passives pick code 7 with either reading.

Both crossings now meet the floor at their corner point. Their corner points are cold or hot, so we also ran them at the trim conditions (the same commands with `--at vdd=1.2 --at temp=27`). There the slow die with fast passives reads 11.73 pF at code 7 and the fast die with slow passives 11.73 pF at code 1 (12.25 pF at code 2). The equation, with the die's own gains, gives 11.84 and 11.96 pF for those codes, so it holds to 1% and 2% on dies whose transistors are far from tt. The slow die with fast passives runs out of trim: code 7 reads -5.641 against a target of -5.735. Its hot, low-supply point falls from 8.39 to 8.25 pF, because code 7 draws more tail current than code 3 and loses more headroom there. That point stays listed in signoff/pending for the gain stage's headroom, as in "Headroom at 105 C and 1.08 V".

The macro's own corners hold the opposite passives, so they move too (`signoff sim -j 2 signoff/dincap.toml trim --corner fast` and `--corner slow`, commit d7e4fdc, with their ten mismatch samples, against the CI run of commit cf7e324):

| Point | slow (passives wcs): before | after | fast (passives bcs): before | after |
|---|---|---|---|---|
| corner point | 12.094 pF (2) | 11.003 pF (0) | 10.998 pF (5) | 11.362 pF (7) |
| -20 C, 1.08 V | 12.094 pF | 11.003 pF | 10.705 pF | 11.076 pF |
| -20 C, 1.32 V | 12.737 pF | 11.570 pF | 11.188 pF | 11.590 pF |
| 105 C, 1.08 V | 11.852 pF | 10.899 pF | 9.563 pF | 9.750 pF |
| 105 C, 1.32 V | 13.471 pF | 12.278 pF | 10.998 pF | 11.362 pF |
| ten mismatch samples | 11.509 to 12.050 pF | 10.442 to 11.442 pF | 10.773 to 11.130 pF | 10.937 to 11.529 pF |

The slow die (m = 1.0997) now picks code 0, the bottom of the trim (-4.566 against a target of -4.502), and the fast die (m = 0.9003) picks code 7 at the corner point and at every sample, so the trim span is short at both ends once the MIM no longer hides in the gain. The slow die needs less gain than code 0 gives and the fast die more than code 7 gives, and the gain stage's redesign should widen the span for them. The fast die's hot, low-supply point rises from 9.56 to 9.75 pF but still misses 10.2 pF, and stays listed. signoff sim also printed the row ceff_trimmed_centre as missed at slow and fast (11.003 and 11.362 pF), because it was asked for those corners. That row is held at tt alone, where it reads 11.991 pF as before.

To check that the macro keeps its mismatch draw, we ran the new MIM and AC decks by hand on the header and netlist of tt sample 3 from the CI run of commit cf7e324, with that run's gains. The structure read m = 0.99957, the pick stayed at code 5 (code 4 with the reading 2% high, code 6 with it 2% low), and Ceff read 11.762721369 pF at code 4 and 12.030576979 pF at code 5, against 11.762721341 and 12.030576979 pF in that run. The tt corner with its ten mismatch samples (`signoff sim -j 2 signoff/dincap.toml trim --corner tt`, commit bd20fcc) then picked the same code and read the same trimmed Ceff to the printed five digits as that CI run at every sample (11.753 to 12.199 pF). With the reading 2% high the samples read 11.605 to 11.887 pF, and with it 2% low 12.097 to 12.392 pF.

## Four-high gain stage

The five-high stack (tail, tail cascode, pair, cascode, load) did not fit between the rails at 1.08 V and 105 C, where the tail cascode sat 113 mV below its saturation voltage at the fast corner. We dropped the tail cascode MTC, so the tail MT drives ts directly and the stack is four high. The tail's mirror keeps its accuracy over the supply in a different way. MPTDC, the cascode of the mirror diode MPTD, is now a quarter-width copy of M1 (48 um, 0.13 um, well on its source) with its gate on VB, so its source tcr sits at the level of ts and MPTD works at the tail's own VSD. The tail cascode bias (RPC, MPPC, MNPC, MCPC, MOFPC) and the VPTC line went with MTC, which removes VPTC from the pin lists of dincap_ref and dincap_gain.

The freed headroom went to d1 and O1's ceiling. RC grew from 12.6 to 18.3 um, which lifts VB and VCAS by about 60 mV at the fast corner and 30 mV at the slow one, since I·R scales with the constant-gm current. R0 shrank from 58.4 to 52.7 um so that vnc, which the start-up senses, stays where it was. Without the cascode the tail's output conductance passes the common-mode ripple of ts into both sides again (see "VDD ripple on the tail lowered the gain"). With the tail at 960 um and 0.5 um this cost about 5% of gain, and the model, whose blocks are fitted with a quiet supply, read up to 9.8% above the transistors (see "Other rows on the four-high stage"). The tail is therefore 1920 um at 1 um, with MPTD at 240 um and 1 um so the mirror keeps its 10 um fingers and its 1/8 ratio, and RL is 12.6 um (from 12.1 um), which puts the typical die near 12 pF at code 3. The longer tail's gate holds four times the charge, and with the 2 um switch MCHT that shorts its filter under CHG, enable took 539 ns at slow (final Ceff 9.98 pF against 13.47 pF settled, commit 117bf81). MCHT is now 16 um, which gives 179.5 ns there (8 um gave the same time with 12.52 pF at the end of the window, 16 um gives 12.97 pF).

The margin bench lost its tail cascode probe and gained O1's floor (the O1 level itself, since the cascode current O1/RL runs out at VSS). Figures on the schematic, commit 117bf81, `signoff sim -j 2 signoff/dincap_margins.toml margin --corner tt,slow,fast`, worst of codes 0, 4 and 7:

| Margin | tt | slow | fast | worst range point |
|---|---|---|---|---|
| Tail | 226 mV | 146 mV | 280 mV | 3.6 mV (slow, 105 C, 1.08 V) |
| Pair | 36 mV | 15 mV | 50 mV | 15 mV (slow, -20 C, 1.08 V) |
| O1 ceiling | 143 mV | 186 mV | 82 mV | 60 mV (fast, 105 C, 1.08 V) |
| O1 floor | 255 mV | 296 mV | 212 mV | 207 mV (fast, 105 C, 1.08 V) |
| Bleed | 445 mV | 531 mV | 331 mV | 306 mV (fast, 105 C, 1.08 V) |
| Isrc | 261 mV | 169 mV | 328 mV | 120 mV (slow, 105 C, 1.08 V) |

The range points come from the same command with `--at vdd=1.08,1.32 --at temp=-20,105`, and every device is saturated at each of them. The old stack read -113 mV on the tail cascode at fast, 105 C and 1.08 V, and commit a85366c (tail 960 um at 0.5 um) read -0.03 mV on the tail at slow, 105 C, 1.08 V and code 7.

## Compression set by Isrc's headroom

With the four-high stage in place, the compression bench still read 0.886 and 0.880 (20 and 50 MHz) at slow (schematic, the tree of commit a85366c with RFB at 38 um). Raising the pair's VSD (RB from 2.85 to 3.6 um) made it worse, 0.874 and 0.868. The cause was in the follower. A 30 mV droop moves OUT by about 0.2 V against VDD, and the VBF replica held VDD-OUT only 36 mV above Isrc's saturation voltage at slow, so Isrc spent part of each cycle in triode. RFB went from 38 to 72 um. The compression rows then held at every corner and at every range point but one (0.949 at slow, 105 C, 1.08 V, 50 MHz, commit a85366c), and with the longer tail of commit 117bf81 they hold at all of them (`signoff sim -j 2 signoff/dincap.toml compression --corner tt,slow,fast --schematic`, commit 117bf81):

| Point | tt 20 MHz | tt 50 MHz | slow 20 MHz | slow 50 MHz | fast 20 MHz | fast 50 MHz |
|---|---|---|---|---|---|---|
| corner point | 0.969 | 0.967 | 0.970 | 0.968 | 0.963 | 0.961 |
| -20 C, 1.08 V | 0.970 | 0.969 | 0.970 | 0.968 | 0.969 | 0.968 |
| -20 C, 1.32 V | 0.972 | 0.970 | 0.973 | 0.971 | 0.970 | 0.968 |
| 105 C, 1.08 V | 0.958 | 0.955 | 0.953 | 0.951 | 0.959 | 0.956 |
| 105 C, 1.32 V | 0.964 | 0.963 | 0.966 | 0.965 | 0.963 | 0.961 |

The one point that misses was read on each attempt (`signoff sim -j 2 signoff/dincap.toml compression --corner slow --schematic`, which also runs the range points, on the tree of commit a85366c with the reference netlist edited by hand for every attempt but 4 and 6):

| Attempt | Change | slow 50 MHz | slow, 105 C, 1.08 V, 50 MHz |
|---|---|---|---|
| 1 | four-high stage, RFB 38 um | 0.880 | 0.912 |
| 2 | as 1, RB 3.6 um | 0.868 | 0.911 |
| 3 | RFB 60 um | 0.957 | 0.943 |
| 4 | RFB 72 um (commit a85366c) | 0.965 | 0.949 |
| 5 | as 4, RC 17 um and R0 54 um | 0.965 | 0.948 |
| 6 | tail 1920 um at 1 um, RL 12.6 um (commit 117bf81) | 0.968 | 0.951 |

At 1.08 V the longer RFB takes VBF down to about 0.15 V, where its sink MNF leaves saturation, so a longer RFB buys nothing more at the low supply. The miss of attempt 4 at slow, 105 C and 1.08 V (0.949 at 50 MHz) did not move when RC went back to 17 um (0.948), which gave the tail 12.5 mV there. The longer tail of attempt 6 brought that point to 0.951, with 3.6 mV of tail margin there, so it holds by a small amount.

## Gain drift over the supply

The drift bench reads Ceff at 50 MHz, code 4, at the run's point over the same die at 27 C and 1.2 V, in one deck. The reference run sets the supply with `alterparam` and the temperature with `option temp` after `reset`, because `reset` restores the header's `.temp`. A 1 kohm resistor with a coefficient of 0.01/K reads the temperature of each run, and the rows drift_reference_temp and drift_reference_vdd fail a reference run at the wrong point. Setting the temperature before `reset` left it at the run's own, which those rows caught on the first try. A passive port reads a ratio near 1, so a dead amplifier passes the drift rows, and ceff_min is the row that catches it.

At 1.32 V the gain holds within 3% at every process and temperature but slow and 105 C (1.032), and the other misses are all at 1.08 V. At tt, -20 C, the stage gain rose 5.4% from 1.08 to 1.32 V (AC and operating-point probes of attempt 9 below): the tail current rose 4.6%, 2.8% of it from the reference and 1.8% from the mirror, whose replica diode cannot follow a tail VSD above about 0.41 V (with MPB at 1 um the reference rose 5.1% at fast and 105 C, attempt 1); the tail's common-mode error fell with its output conductance (0.35 to 0.20 mS); and k_f rose 0.8%. The cascodes carry only O1/RL, about 85 uA of some 600 uA a side, so gm_c (1.4 to 2 mS) is hardly above the pair's gds (0.7 to 1.1 mS at 0.13 um), and everything that moves either moves the gain.

Attempts, all with `signoff sim -j 2 signoff/dincap.toml drift --corner fast,slow,tt --schematic --at vdd=1.08,1.32 --at temp=-20,105`, giving the least and largest drift ratio over the twelve range points. Attempts 1 to 7 ran on the netlists of commit 0e835c7, edited by hand in build/xschem. Attempts 8 to 12 edited the netlists of the working tree of commit a85366c with RFB still at 38 um, and attempts 13 to 15 are the committed schematics.

| Attempt | Change | Least | Largest |
|---|---|---|---|
| 0 | circuit of commit 0e835c7 | 0.870 (fast, 105 C, 1.08 V) | 1.040 (slow, 105 C, 1.32 V) |
| 1 | MTC dropped, MPTDC on VB as a pair replica | 0.905 (fast, 105 C, 1.08 V) | 1.045 |
| 2 | as 1, RC 25.7 um and R0 45.3 um | 0.838 (slow, 105 C, 1.08 V, tail in triode) | 1.045 |
| 3 | as 1, RC 18.3 um and R0 52.7 um | 0.913 (fast, 105 C, 1.08 V) | 1.047 |
| 4 | as 3, VB from VDD through a pair-replica diode (MPPC) and 5.8 um of rhigh into an Iref sink, so the tail VSD holds over the supply | 0.855 (fast, 105 C, 1.08 V) | 1.044 |
| 5 | as 4, with an ideal 20 pF from VCAS to VSS | 0.871 | 1.045 |
| 6 | as 4, tail 1920 um at 1 um | 0.868 | 1.048 |
| 7 | as 3, RL 13 um | 0.908 | 1.043 |
| 8 | circuit of commit a85366c with RFB at 38 um | 0.898 (fast, 105 C, 1.08 V) | 1.043 |
| 9 | as 8, MPB 192 um at 2 um | 0.872 (slow, 105 C, 1.08 V) | 1.032 |
| 10 | as 9, RS 7.35 um to bring Iref back | 0.896 | 1.030 |
| 11 | as 8, tail 1280 um and MPTD 160 um | 0.899 | 1.045 |
| 12 | as 8, pair at 0.2 um | 0.881 (slow, -20 C, 1.08 V) | 1.083 |
| 13 | commit a85366c (RFB 72 um) | 0.908 (fast, 105 C, 1.08 V) | 1.028 |
| 14 | as 13, tail 1920 um and MPTD 240 um at 1 um (commit 9cc6883, RL 13 um) | 0.918 (fast, 105 C, 1.08 V) | 1.031 |
| 15 | as 14, RL 12.6 um (commit 117bf81) | 0.919 (fast, 105 C, 1.08 V) | 1.032 (slow, 105 C, 1.32 V) |

Attempt 4 holds the tail's VSD, but it puts the supply change across the cascode, whose output resistance is only about three times its ro with this weak gm_c, and the drift got worse. A longer MPB (attempts 9 and 10) takes about 2% off the cold end and nothing off the hot one. A pair at 0.2 um lowers its gds by only 30% and leaves it near triode at slow and -20 C. What is left to try is a stronger cascode (more of the side current through it, or a boosted gate) and a reference whose current does not rise with the supply. The longer tail of attempts 14 and 15 takes 1% off the worst point and mainly helps the model (see "Other rows on the four-high stage"). The drift rows stand in the pending list with the figures of attempt 15:

| Point | tt | slow | fast |
|---|---|---|---|
| corner point | 1.000 | 0.938 | 1.002 |
| -20 C, 1.08 V | 0.952 | 0.938 | 0.964 |
| -20 C, 1.32 V | 1.006 | 0.992 | 1.018 |
| 105 C, 1.08 V | 0.933 | 0.931 | 0.919 |
| 105 C, 1.32 V | 1.016 | 1.032 | 1.002 |

## Slow transistors with fast passives, hot and at 1.08 V

The bcs passives lower Rs, so the reference current rises as 1/Rs² while the VB string's I·R rises as 1/Rs. With slow transistors at 105 C and 1.08 V the 960 um tail sat 7 mV below its saturation voltage (operating-point probe, schematic, working tree of commit a85366c before RFB changed), and the least Ceff from 5 to 100 MHz read 7.21 pF there at code 4 (`signoff sim -j 2 signoff/dincap_crossings.toml ac drift --corner slow_passives_bcs,fast_passives_wcs --schematic`, commit a85366c), against 7.47 pF on the extracted core of commit 84477e1. A 33% wider tail lowered its saturation voltage by only 15 mV (attempt 11 above), and moving VB down gives the fast corner's O1 ceiling away. The 1920 um tail at 1 um of commit 117bf81 reads 8.31 pF there (same command), so ceff_min_ranges holds at both crossings (8.31 to 12.29 pF). The drift at that point is still 0.806.

## Where the drift and the hot crossing come from

To find what moves the gain, we took the schematic drift decks of commit b50728b at the twelve range points of the macro's corners and the eight of the two crossings (`signoff sim -j 8 signoff/dincap.toml drift --corner tt,slow,fast --schematic --samples 0 --at vdd=1.08,1.32 --at temp=-20,105`, and the same on signoff/dincap_crossings.toml with `--corner slow_passives_bcs,fast_passives_wcs`), and ran them again by hand with the cells edited, together with operating-point and saturation probes. Two of the edits are diagnostic only and use ideal elements that no product netlist holds:

- ideal reference: the beta multiplier, its start-up and the VB string's source MPS fed from a separate, fixed 1.2 V source, so Iref and VB no longer see the supply;
- quiet tail: the tail's source and gate fed from copies of VDD and VPT through a 1 s low-pass, so its DC point is unchanged but no ripple reaches it.

| Edit | Least drift ratio (point) | fast, 105 C, 1.08 V | slow transistors, bcs passives, 105 C, 1.08 V |
|---|---|---|---|
| none | 0.806 | 0.919 | 0.806 |
| ideal reference | 0.715 | 0.934 | 0.715 |
| quiet tail | 0.936 | 0.936 | 0.946 |
| ideal reference and quiet tail | 0.959 | 0.962 | 1.062 |

From 1.08 to 1.32 V the reference current rose 3 to 8% and the VB string's current 5 to 16%, because MPS runs near triode when hot at 1.08 V. With the supply taken off the reference, VB no longer drops at 1.08 V, and the tail at slow transistors with bcs passives goes deeper into triode. With the ripple taken off the tail, Ceff rose 6% at fast (10.94 to 11.61 pF at 27 C, 1.2 V), and the hot low-supply crossing came from 0.806 to 0.946. The tail's output conductance turns the half of the droop that the pair's sources follow into a common-mode current on both sides, and O1 is taken from one side only while the common-mode servo is far too slow to act at 50 MHz. With Cpar taken as 0.5 pF, that current takes 7 to 10% off G at the corners and 27% at the crossing, where the tail sits 3 mV below its saturation voltage (1.92 mA, VSD 0.20 V) and its conductance is large. So the crossing's miss is the tail's headroom, and most of the drift at the other points is the reference and the tail's conductance moving with the supply.

The attempts on the product circuit, on the same decks (attempt numbers go on from "Gain drift over the supply"; compression from `signoff sim -j 8 signoff/dincap.toml compression --corner tt,slow,fast --schematic --samples 0 --at vdd=1.08 --at temp=105` on the same commit, read by hand likewise, tt, slow and fast at 50 MHz):

| Attempt | Change | Least drift (crossing, 105 C, 1.08 V) | fast, 105 C, 1.08 V | Compression at 105 C, 1.08 V |
|---|---|---|---|---|
| 16 | none (commit b50728b) | 0.806 | 0.919 | 0.955, 0.951, 0.956 |
| 17 | tail 3840 um at 2 um, MPTD 480 um at 2 um | 0.822 | 0.926 | |
| 18 | 50, 100 or 200 fF from VDD to ISH, so the bleeds sink a copy of the common-mode current | 0.807, 0.808, 0.809 | 0.918 to 0.915 | |
| 19 | RC and RB 10% shorter | 0.841 | 0.922 | |
| 20 | RC 15% and 25% shorter | 0.840, 0.854 | 0.920, 0.918 | |
| 21 | O1 lowered 61 mV by 0.75 uA into ISH, RC 20% and 30% shorter | 0.847, 0.858 | 0.921 | |
| 22 | Isrc (MS) and its diode MPSD twice as wide | 0.829 | 0.927 | 0.961, 0.961, 0.960 |
| 23 | as 22, three times as wide | 0.835 | 0.930 | 0.963, 0.964, 0.961 |
| 24 | as 22, RC 15.6 um | 0.866 | 0.925 | 0.959, 0.959, 0.957 |
| 25 | as 23, RC 16.2 um and R0 54.8 um (commit 503ec6b) | 0.866 | 0.928 | 0.961, 0.963, 0.959 |
| 26 | as 25, cascodes MC 120 and 160 um | 0.867, 0.870 | | 0.952, 0.953, 0.948 and 0.946, 0.948, 0.940 |

The longer tail halves its conductance deep in saturation but not near the edge, where the crossing sits. The capacitor into ISH cancels a fixed part of the common-mode current, so it raised Ceff by up to 14% at every point alike and left every ratio where it was, because the tail's conductance is what varies. A shorter RC lowers VB and VCAS together, which gives the tail headroom at every corner and takes it from the O1 ceiling, which is tightest at fast (78 mV before and 53 mV at RC 15.6 um, fast, 105 C, 1.08 V). Lowering O1 as well costs gain through the cascode's smaller current. The follower's Isrc turned out to matter for both rows. A 30 mV droop moves OUT by about 0.2 V toward VDD, and Isrc sat 66 mV above its saturation voltage at the crossing and 120 mV at slow, 105 C and 1.08 V, so it spent part of each cycle in triode and its conductance loaded OUT. Three times the width lowers its saturation voltage and lifts the margin at the crossing to 152 mV (attempt 23) and at slow, 105 C and 1.08 V to 195 mV (attempt 25, worst of codes 0, 4 and 7 in the margin bench). Wider cascodes raise the gain, so O1 swings further for the same droop and compression gets worse.

We took attempt 25. MS is 360 um at 0.5 um (72 fingers of 5 um) and MPSD 18 um (three fingers of 6 um) to keep the ratio of 20, RC is 16.2 um and R0 54.8 um, so the string's total, and vnc, stay as before. The follower cell grew from 1,847 to 2,987 um² (core signoff, `signoff run signoff/dincap_core.toml`, commit 503ec6b, DRC, LVS and the project's rules clean). The schematic at the range points (commit 503ec6b, `signoff sim -j 6 signoff/dincap.toml compression drift --corner tt,slow,fast --schematic --samples 0 --at vdd=1.08,1.32 --at temp=-20,105`, and `signoff sim -j 6 signoff/dincap_crossings.toml drift ac` with the crossings' corners) reads compression 0.9582 and 0.9588 at worst (fast, 105 C, 1.08 V), drift 0.928 to 1.034 at the macro's corners and 0.866 to 1.027 at the crossings, and a least Ceff from 5 to 100 MHz of 9.14 pF at the hot low-supply crossing. The saturation margins at the range points (`signoff sim -j 4 signoff/dincap_margins.toml margin --corner tt,slow,fast --schematic --samples 0 --at vdd=1.08,1.32 --at temp=-20,105`) are at least 23.7 mV on the tail (slow, 105 C, 1.08 V), 14.4 mV on the pair (slow, -20 C, 1.08 V), 38.1 mV on the O1 ceiling (fast, 105 C, 1.08 V) and 195 mV on Isrc. On the schematic's ac bench at the three corners (`signoff sim -j 3 signoff/dincap.toml ac --corner tt,slow,fast --schematic --samples 0`, commits b50728b and 503ec6b) the least Ceff from 5 to 100 MHz went from 10.30 to 10.14 pF and from 9.37 to 9.33 pF over the range points, the least Re(Y) from 1.23 to 1.28 mS and the impedance peak from 0.056 to 0.041. The stretch row ceff_1ghz went from -1.05 to -1.09 pF at fast, since the wider Isrc adds drain capacitance at OUT.

Extracted, with the trim target taken again (see "Trim target on the four-high stage"), the compression bench at 105 C and 1.08 V reads 0.9577 and 0.9571 at tt, 0.9606 and 0.9589 at slow and 0.9532 and 0.9541 at fast, at 20 and 50 MHz (`signoff sim -j 3 signoff/dincap.toml compression --corner tt,slow,fast --samples 0 --at vdd=1.08 --at temp=105`, commit 503ec6b). The crossings' trim bench (`signoff sim -j 8 signoff/dincap_crossings.toml trim --corner slow_passives_bcs,fast_passives_wcs --samples 0`, commit ecf1d17) trims the slow die with fast passives to code 4 and reads 11.464 pF at its corner point and 10.526 pF at 105 C and 1.08 V, with either MIM reading error, against 9.74 pF before. The fast die with slow passives trims to code 0 and reads 11.109 to 11.900 pF. The drift rows stay unmet at 1.08 V, as the table above shows. The CI run of commit 6160772 reads 0.942 to 1.000 at the corners, 0.924 (fast, 105 C, 1.08 V) to 1.029 at the range points and 0.867 at the hot low-supply crossing, extracted. A reference that holds over the supply does not close the gap either. With the diagnostic ideal reference on the schematic of commit 4b1db45 (the same hand-run decks, taken again at that commit) the macro's range points read 0.948 to 1.026, but the crossing falls to 0.826, because VB no longer drops at 1.08 V and the tail there goes 21 mV into triode.

## Other rows on the four-high stage

The rest of the macro's rows were run once on the schematic of commit 117bf81, each with `signoff sim -j 2 signoff/dincap.toml BENCH --corner tt,slow,fast --schematic`. The enable, idd and lfsr rows were run on commit a3b430f, which differs only in MCHT. The layouts still hold the five-high stage, so none of this is extracted.

| Row | tt | slow | fast | Before (extracted core, run as noted) |
|---|---|---|---|---|
| ceff_min, least Ceff 5 to 100 MHz | 11.57 pF | 11.82 pF | 10.30 pF | |
| ceff_min_ranges, least over the range points | 10.75 pF | 11.82 pF | 9.37 pF (105 C, 1.08 V) | 8.85 pF at fast, 105 C, 1.08 V (commit bd38a86) |
| port_conductance, least Re(Y) | 1.26 mS | 1.23 mS | 1.31 mS | |
| impedance_peak | 0.056 | 0.054 | 0.055 | |
| input_corner | 0.51 MHz | 0.36 MHz | 0.85 MHz | |
| idd_enabled, idd_disabled | 2.25 mA, 0.027 uA | 1.28 mA, 0.011 uA | 3.88 mA, 1.16 uA | |
| reference_startup, reference_current | 0 us, 1.000 | 0 us, 1.000 | 0 us, 1.000 | |
| enable_time | 179.6 ns | 179.5 ns | 179.7 ns | 179.5 ns at tt (commit cf7e324) |
| supply_noise | 0.517 | 0.506 | 0.549 | 0.54 at fast (CI run of commit 84477e1) |
| model_agreement | 5.37% | 6.76% | 4.22% | 4.11%, 5.29%, 3.59% (commit 2d4b8ed) |

With the 960 um tail at 0.5 um (commit a85366c) the model read 8.58%, 9.77% and 7.66% above the transistors at 50 MHz, which left the slow corner 0.23% inside its 10% row. Without the tail cascode the tail's output conductance turns the supply's common-mode ripple at ts into a current on both sides, and the model's blocks are fitted with a quiet supply, so it misses this term (see "Model reads 3 to 5% high"). The 1 um tail of commit 117bf81 halves that conductance, and the model is back within 6.8%. A common-mode fit of the gain stage in place is what would close the rest.

Ceff at 50 MHz for each code (codes bench, commit 117bf81, the same command with `--at vdd=1.2 --at temp=27`, which is where the trim reads):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 10.82 | 11.32 | 11.76 | 12.15 | 12.64 | 12.93 | 13.19 | 13.42 |
| slow process | 12.12 | 12.74 | 13.28 | 13.75 | 14.35 | 14.71 | 15.03 | 15.32 |
| fast process | 9.47 | 9.88 | 10.23 | 10.54 | 10.94 | 11.17 | 11.38 | 11.57 |

Every code rises, and the typical die reads 12.15 pF at code 3. The trim bench at fast (`signoff sim -j 2 signoff/dincap.toml trim --corner fast --schematic --samples 0`, commit a3b430f, with the trim target of the five-high stage) reads test gains of -4.215 at code 0 to -5.479 at code 7, picks code 4 (-5.093 against the target -5.057) and gives 10.96 pF trimmed, and 10.06 to 11.13 pF at the range points, against 9.56 pF at 105 C and 1.08 V before. The steps still fall from 4.7% to 1.8% in Ceff at tt, as in "Trim steps uneven". At the fast process code 7 reads 5.7% more Ceff than code 4, about 7% more G with 2 pF of CL, so the trim still has less than 10% of gain above the fast die's code 4 reading.

## Standby transients stopped on the extracted four-high stage

With the redrawn gain stage extracted, every transient that starts in standby stopped within the first 50 ns with "Timestep too small" (the trim bench's test-mode transient at tt on `vtin#branch`, the idd bench on `vdd#branch`), while the same decks ran on the schematic. Nothing moved in those runs: every node of the gain stage stayed within a few pV of its operating point. We swapped cells between the extracted and the schematic netlist in the trim deck (by hand, tt, 100 ns), and the extracted gain stage alone made the run stop. Taking its parasitic capacitors out, its floating-net resistors out, or the tail's junction areas out did not help, nor did a 1 ns step limit, the trapezoidal method or a larger gmin. The extracted stage holds the 1920 um tail as 192 separate devices on VDD, and in standby each leaks a little at VSG = 0 and about 1.2 V across it. The Newton iterations then failed to bring the supply's and TIN's branch currents within ngspice's default absolute current tolerance of 1 pA.

The macro's configurations first set abstol = 1e-11 (10 pA). With it the trim deck (tt, 100 ns) and the idd deck ran through, and idd read 2.255 mA enabled and 0.032 uA in standby at tt. The smallest current that a row judges is the standby current, about 30 nA at tt and 1 uA at fast, so 10 pA stays well below its resolution. A 1e9 ohm shunt on every node also let the trim deck run, but it would add about 1 nA a node to the standby current, so it was not used.

With 10 pA the enable testbench still did not finish within signoff's 30-minute time-out at tt and slow in the CI run of commit 1656f81 (two extracted macros and the logic's transistors in one deck), while fast read 179.7 ns. Run by hand from that CI run's decks with abstol = 1e-10 (100 pA), the tt deck finished in 387 s of analysis time (179.64 ns) and the slow deck in 363 s (179.488 ns, as on the five-high stage), so the configurations now set 1e-10. That is still 0.3% of the least standby current that a row judges (about 30 nA at tt).

## Trim target on the four-high stage

The extracted core of the four-high stage reads about 6% more Ceff than its schematic at every code at tt (codes bench, 11.40 to 14.25 pF against 10.82 to 13.42 pF), mostly from the larger tail's well and junction capacitance between the rails, which adds to Cpar. We took the target again from the extracted core at tt with `signoff sim -j 2 signoff/dincap.toml trim codes --corner tt --samples 0 --at vdd=1.2 --at temp=27` (working tree of the merge of the layout, with abstol = 1e-11). The trim bench read -5.049 at code 1 and -5.305 at code 2, the codes bench 11.949 and 12.427 pF, and 12.0 pF interpolates to -5.076. A straight line through Ceff against the test-mode gain of the eight codes is 2.568 pF + 1.8577 pF·|g| within 0.008 pF, so Cpar = 2.568 - 2.0042 = 0.56 pF. The typical die now trims to code 1, not code 3 as the budget asks. We left RL as it is, because the slow corner with slow passives already trims to code 0 and the fast corner with fast passives to the top codes, and moving the typical die to code 3 would take the slow dies further below their code range.

After the follower and cascode line change of "Where the drift and the hot crossing come from" we took it again with the same command (`signoff sim -j 4`, commit 503ec6b). The trim bench read -4.924 at code 1 and -5.171 at code 2, the codes bench 11.879 and 12.363 pF, and 12.0 pF interpolates to -4.985. The straight line through the eight codes is 2.278 pF + 1.9498 pF·|g| within 0.006 pF, so Cpar = 0.27 pF. The line's intercept moved by 0.29 pF while every code's Ceff moved by less than 0.08 pF, so the intercept is a fit constant more than a measured capacitance, and the target at m = 0.9 or 1.1 moves by only 0.06% between the two values. The typical die still trims to code 1.

## CI time on the four-high stage

The first CI run with the four-high stage extracted (commit 1656f81) took 43.2 minutes of wall time and 269 CPU minutes, against 24.0 minutes and 169 CPU minutes on the five-high stage (commit 0e835c7). The trim runs took 117 CPU minutes in all instead of 67 (156 s a run on average, the largest 606 s), and the logic and model benches about three times as long. Which part of the extracted stage costs the time was not measured. Its tail is 192 separate devices against 96 before, and the standby transients needed the looser current tolerance of the entry above, so both are candidates. With abstol = 1e-10 (see "Standby transients stopped on the extracted four-high stage") the CI run of commit ee87867 took 22.5 minutes of wall time and 156 CPU minutes, and the figures compared with the run of commit 1656f81 (trimmed Ceff at the corners, the compression range rows, drift, idd and model agreement) moved by less than 0.1%. Part of the earlier time was the two enable runs held until signoff's time-out, and the looser tolerance also shortened the other transients.

## Enable testbench slowed by the sparse solver

The CI run of commit 0f8437c took 32.3 minutes of wall time against 22.5 minutes at commit ee87867, and the enable run at slow, which ends last, took 1347 s of analysis time against 612 s. Alone on the machine, the slow enable deck of the CI run of commit ee87867 ran in 368 s and that of commit 0f8437c in 818 s, with the same readings. Both took the same steps (24,630 and 24,680 Newton iterations, 7,067 and 7,082 time points, printed by `rusage all`), so each iteration cost 2.2 times as much. We swapped cells between the two decks and ran them by hand. The ee87867 reference in the new deck ran in 343 s, the new reference in the old deck in 858 s, the old reference with only RC and R0 at their new lengths in 768 s, and the old reference with MPSD three times as wide in 353 s. The old reference's netlist with the new resistor values is just as slow as the new extraction, so the cost is not in any one device. The default sparse solver picks its pivots from the matrix values, and with two macros and the logic in one matrix its fill-in changes a lot for small changes of the circuit.

With `.options klu` the new slow deck ran in 304 s and the old one in 289 s, with the same iterations and time points, and t_on read 179.488 ns in all four runs, and the final Ceff 13.725564 pF against 13.725566 pF. The enable testbench now selects KLU (`signoff sim -j 1 signoff/dincap.toml enable --corner slow --samples 0`, 316 s, 179.488 ns, 13.726 pF). On the compression deck at slow, 105 C and 1.08 V KLU took 49.6 s, as the default solver did, and on the LFSR deck at slow 480 s against 505 s with the same peak-to-peak readings, so the other testbenches keep the default solver.

## Port decap: the gate capacitance alone fills its window

The port decap must read 4.8 to 5.2 pF at every corner and range end, which is 5.0 pF within 4%. The PMOS gate alone moves almost that much. With the gate and the well junction but without any wiring (`signoff sim signoff/dincap.toml decap --corner tt,slow,fast --schematic -j 2`, commit 31164e5), the cell read 4.221 pF at tt, 4.051 pF at slow, 105 C and 1.08 V (-4.0%) and 4.374 pF at fast, -20 C and 1.08 V (+3.6%). The slow and fast corners scale the oxide thickness by 1.04 and 0.96, and the inversion capacitance falls by about 2% from -20 to 105 C. Centred at 5.0 pF, the gate alone would have met both ends with no margin at all.

The well junction was suspected first, because it also sits across the port and is voltage dependent. It is not what moves. The kit's isolation-well diode, sized to the drawn well, gives 54 to 58 fF, which moves by 3 fF over the supply range, or 0.06% of the cell.

The fix is a capacitance that follows neither process nor temperature. Metal1 lines over every gate carry VSS between the VDD diffusion stripes, and Metal2 to Metal4 form an alternating VDD and VSS comb of 0.21 um lines at 0.21 um spacing over the whole device. Metal5 is left free for the MIM plates above. The extraction gives this comb 0.95 pF, a fifth of the cell, and the extracted cell now reads 5.007 pF at tt, 4.847 pF at slow, 105 C and 1.08 V (-3.2%) and 5.151 pF at fast, -20 C and 1.08 V (+2.9%) (`signoff sim signoff/dincap.toml decap --corner tt,slow,fast -j 2`, commit 31164e5). Note that the comb's value rests on Magic's sidewall coefficients, and the kit's extraction does not move them with the metal stack's process spread.

## Port decap: no well junction in the extracted netlist

Magic's extraction for this kit writes no capacitance or diode for the well (its extraction rules leave the well capacitances to be done), so the extracted port decap holds only its 16 fingers and one 0.95 pF wiring capacitor. With 21.4 um fingers the extracted cell was centred at 5.002 pF and read 5.149 pF at fast, -20 C and 1.08 V (`signoff sim signoff/dincap.toml decap --corner tt,slow,fast --at vdd=1.08,1.32 --at temp=-20,105 -j 2`, commit 1724177). The junction's 57 fF at that point would have taken the real cell to about 5.21 pF, over the 5.2 pF limit.

The decap testbench now adds the kit's isolation-well diode (ddnwpsub) with the size of the drawn well, 24.02 x 23.23 um, beside the extracted cell, and the fingers were shortened to 21.13 um to centre the sum at 5.0 pF. The other testbenches still see the extracted cell without the junction, which is 0.5% of 12 pF. The testbench's well size must be changed with the layout.

## Port decap: a floating well reads as a good cell

With the bulk moved to a net of its own in the schematic, the decap testbench read 4.204 pF at tt and 4.257 pF at fast against about 4.21 pF with the well tied (working tree before commit 1724177, 342.4 um of gate, no comb). The inverted channel is fed from the source and drain, so the capacitance does not depend on the well. A gate on VDD read 0 pF and a source and drain left open 0.65 pF, which both fail cmos_min with the comb's 0.95 pF added. The floating well is therefore caught by LVS instead. The core configuration plants it as the layout fault floating_decap_well (the guard ring left off), and `signoff run -j 2 signoff/dincap_core.toml` at commit e391621 passes both of its faults.

## Port decap: first drawing

Magic's own DRC on the first drawing found the Metal2 pads of the tie vias below the minimum area (M2.d, 0.3 x 0.3 um) and the Metal1 lines over the gates running 0.07 um past the gate straps, 0.18 um from each other (M1.b). The pads are now 0.3 x 0.5 um and the lines end at the straps' outer edge. The cell then passed the kit's DRC, LVS, LU.b and the wide-metal rules (`signoff run -j 2 signoff/dincap_core.toml` and `make rules`, commit e391621, 615.63 um²).

## Comparison sweeps

The first fine sweeps of the comparison deck took floor((stop - start) / 5 kHz) + 1 points, which made steps of 5.013 kHz, and doc/plots/compare.py refused them. The deck now rounds the count up, so each step is 5 kHz or less.

## Gain stage for the hybrid port

With Cmos of about 5 pF at the port, G must come down to about 2.35, so that 12.0 pF = Cpar + Cmos + CL·(1 + G). We took it down with the tail current, which also lowers the enabled current, and left the input coupling alone. The tail is 960 um at 2 um (96 fingers of 10 um) and carries 0.44 mA at code 4 and tt, against 1.29 mA before. The trim mirror is 3 units of 1 um by 2 um with legs of 1, 2 and 4 units, so the tail current runs from 3 to 10 units and codes 1 to 6 span 2.25 in current. MPTD stays at 1/8 of the tail (120 um at 2 um). RL is 6.8 um, which puts the extracted typical die at 12.0 pF between codes 3 and 4.

The pair stays at 192 um. At the lower current it sits near weak inversion already (gm/Id about 19 at tt), and in hand-run decks on signoff's tt header with the netlists of commit f1ec39e edited by hand, a 288 um pair raised gm by 9% and lowered h_in by the same 9% (0.795 to 0.722), so G and the trim span did not move (1.574 and 1.585). G now follows the tail current as about the 0.6th power, and codes 1 to 6 span 1.58 to 1.68 in the test-mode gain at 27 C and 1.2 V (reading bench, below).

The lower current left the pair with less VSD, because its VSG fell by about 40 mV. RC went from 16.2 to 9.0 um and RB from 2.85 to 4.15 um, which lowers VCAS by about 60 mV and keeps VB where it was. The tail's halved current density left it far more room at the hot low-supply crossing (85 mV at code 7 with the 1 um tail, against -13.6 mV on the old stage in the same decks), and the 2 um tail of the next section takes some of it back.

Figures on the schematic and the extracted core, commit a35c041:

| Figure | Command | Result |
|---|---|---|
| Ceff at 50 MHz, codes 0 to 7, tt, extracted | `signoff sim -j 2 signoff/dincap.toml codes reading --corner tt,slow,fast --samples 0` | 10.30, 10.94, 11.48, 11.96, 12.38, 12.76, 13.11, 13.42 pF |
| the same, schematic | `signoff sim signoff/dincap.toml codes --corner tt --schematic --samples 0` | 9.93, 10.52, 11.02, 11.46, 11.85, 12.19, 12.51, 12.80 pF |
| test-mode gain, codes 1 and 6, extracted (tt, slow, fast) | as the first line | 1.551 and 2.542, 1.544 and 2.595, 1.543 and 2.463 |
| h_in at 50 MHz, extracted (tt, slow, fast) | `signoff sim -j 2 signoff/dincap.toml input --corner tt,slow,fast --samples 0`, commit 0dbaa9a (the circuit of a35c041) | 0.822, 0.851, 0.779 |
| enabled current (tt, slow, fast), extracted | `signoff sim -j 2 signoff/dincap.toml ac drift compression idd testmode switches startup --corner tt,slow,fast --samples 0` | 1.32, 0.73, 2.28 mA |
| standby at fast, worse of codes 4 and 7, extracted | as above | 0.93 uA |

The extracted core reads about 0.4 pF more than the schematic at every code, and G about 4% higher at code 4 (h_in 0.817 against 0.793 at tt with 8 um loads, commit 08c589c), so the schematic's typical die reaches 12.0 pF between codes 4 and 5. We set RL from the extracted core, as the trim target is.

## Test tone on C2's lower plate

The reading bench (benches/reading.sp) reads, at 27 C and 1.2 V and each code, the in-use G = -v(OUT)/v(VDD) at 10 MHz and the test-mode gain v(ATEST)/v(TIN) at 10 MHz. On the stage of commit f1ec39e (schematic, `signoff sim -j 2 signoff/dincap.toml reading --corner tt,slow,fast --schematic --samples 0`) their ratio was 0.903 to 0.913 at every corner. A hand-run deck at tt, code 4, showed why. The difference O1 - O2 was the same in use and in test mode (12.02 and 12.00 per volt), while the mean of O1 and O2 was +0.28 per volt in use and -0.30 in test mode. In use, the droop moves the tail's source against ts, and in test mode TIN moved INP and so ts, while VDD stayed quiet. The two common-mode terms had opposite signs and added up to the 9% error.

C1 now sits directly on VDD, and C2's lower plate (TOP) goes to VSS through MNTOP (16 um NMOS, gate on testb) except in test mode, when the TIN T-gate connects it to TIN. TIN idles at VSS. The tone then moves INN, and the inputs' common mode moves against the tail as the droop does, so the common-mode term has the same sign in both modes. With the resized stage of the previous section the ratio became 0.979 to 0.998 at tt and 0.978 to 1.002 at slow and fast (reading bench, schematic, commit 3b7a339), and 0.972 to 1.000 at both crossings (hand-run decks at 27 C and 1.2 V on the same netlists). The test-mode gain is now positive, since OUT follows TIN. Test-mode entry and exit no longer step the plate at all, because TIN and VSS sit at the same level.

| Figure | Command | Result |
|---|---|---|
| mux resistance, slow, extracted | `signoff sim -j 2 signoff/dincap.toml ac drift compression idd testmode switches startup --corner tt,slow,fast --samples 0`, commit a35c041 | 51.5 ohm (42.1 at tt) |
| INP and INN over test entry and exit, extracted | as above | 0.201 to 0.338 V |
| VB error 320 ns after a TEST change, extracted | as above | 0.030 mV at worst |
| reading ratio, codes 0 to 7, extracted (tt, slow, fast) | `signoff sim -j 2 signoff/dincap.toml codes reading --corner tt,slow,fast --samples 0`, commit a35c041 | 0.980 to 1.003, 0.977 to 1.006, 0.981 to 0.998 |
| reading ratio over ten mismatch samples a corner, schematic | `signoff sim -j 2 signoff/dincap.toml reading --corner tt,slow,fast --schematic`, commit a89ac1e | 0.977 to 1.006, span at least 1.560 |

We also made the tail 2 um long (MPTD with it). That halves its gds, and with it both the common-mode term and the test-mode reading's error at the slow die with fast passives, which read 0.969 at code 0 with the 1 um tail and 0.977 with the 2 um tail (schematic, `signoff sim -j 2 signoff/dincap_crossings.toml reading --corner slow_passives_bcs,fast_passives_wcs --schematic --samples 0`, commits b0cd8b6 and 6f21a31).

## No common-mode loop at O1

We did not build a fast common-mode loop onto the bleeds. A loop that senses the mean of O1 and O2 and corrects it with sinks at O1 and O2 has a loop gain of about α·gm_x·RL, where α is the sense divider (about 0.6 with sense capacitors small enough for the O1 pole). With the sinks near weak inversion, gm_x·RL is about I_x·RL/(n·UT), so a loop gain of 4 needs I_x·RL near 0.2 V on each side, beside the 0.2 V that O1's own level takes from I·RL. The pair's gain is gm·RL/2 at about the same inversion level, so G = 2.35 allows I·RL of only about 0.5 V on each side at code 4 and 0.22 V at code 0. So there is not enough current for the sinks at the low codes. Putting the correction sinks at d1 instead adds the cascode's pole at its source (gm_c over about 0.6 pF, near 450 MHz) to the loop, and a loop gain of 4 at 50 MHz would then cross unity near 1 GHz with two poles below it.

With the tone on C2 the common-mode term matters far less to the drift. At code 4, in hand-run decks at the drift bench's points (schematic of commit 6f21a31), the in-use G over the test-mode gain changes by -0.5% of G at slow, -20 C, 1.08 V, +0.8% at fast, 105 C, 1.08 V, and +0.65% at slow transistors with fast passives, 105 C, 1.08 V, each against its own corner at 27 C and 1.2 V. That is at most 0.3% of Ceff. The drift that remains comes from the test-mode gain itself (next section).

## Drift on the hybrid port

Attempt numbers go on from "Where the drift and the hot crossing come from". Each attempt was read with `signoff sim -j 2 signoff/dincap.toml drift --corner tt,slow,fast --samples 0 --at vdd=1.08,1.32 --at temp=-20,105` and the same on signoff/dincap_crossings.toml with its two corners, on the schematic (with --schematic) unless said otherwise.

| Attempt | Change | Least drift, macro corners | Least drift, crossings |
|---|---|---|---|
| 27 | G near 2.35 from half the tail current (1 um tail), trim of 3 to 10 units, tone on C2 (commit 3b7a339) | 0.957 (slow, -20 C, 1.08 V) | 0.957 (slow transistors, fast passives, 105 C, 1.08 V) |
| 28 | as 27, tail and MPTD at 2 um, RL 8.0 um (commit 6f21a31) | 0.960 (slow, -20 C, 1.08 V) | |
| 29 | as 28, RL 6.8 um, extracted (commit a35c041) | 0.960 (slow, -20 C, 1.08 V), 0.969 (fast, 105 C, 1.08 V) | 0.961 (slow transistors, fast passives, 105 C, 1.08 V), 0.970 (same, -20 C, 1.08 V) |

The hot crossing went from 0.867 to 0.961, because the tail's common-mode current no longer differs between the reading and use, and the tail has 50 mV of margin there at code 7. Every 1.32 V point and every 1.08 V point but these three now holds. Since the port is hybrid, an error of G reaches Ceff scaled by about 0.4, and the misses are 9% to 10% drops of G at 1.08 V. Hand-run decks on the schematic of commit 3b7a339 show where they come from. At tt, -20 C, the test-mode gain rises 5.9% from 1.08 to 1.32 V while the tail current rises 4.9%: 3.0% from the beta multiplier (MPB's VSD follows the supply), 1.0% from the NMOS trim mirror and 0.8% from MPTD against the tail. MPTDC cannot hold tcr at ts above about 1.1 V, because the tail's VSD then exceeds its VSG and MPTDC goes into triode (tcr 0.85 V against ts 0.71 V at 1.32 V). The other part is temperature. The pair's gm/Id rises as 1/T near weak inversion while the reference current falls as about T^1.3, so G at 1.2 V is about 4% lower at -20 C than at 27 C at tt. In the same decks a 96 um pair left the drop at tt, -20 C, 1.08 V at 0.924 (0.930 with 192 um), MPA and MPB at 2 um cut the supply slope from 5.5% to 5.0% but moved 1.3% of the drop from the hot end to the cold one, and the 2 um tail cut the slope to 4.8%. The drift rows stay in the pending list with the figures of attempt 29.

## Other rows on the hybrid-port stage

Extracted core, commit a35c041, each row at the three corners with `signoff sim -j 2 signoff/dincap.toml BENCH --corner tt,slow,fast --samples 0`, and at the twelve range points with `--at vdd=1.08,1.32 --at temp=-20,105` added. The impedance peak on a 5 kHz linear sweep from 20 to 100 MHz comes from hand-run decks on the schematic of commit 6f21a31, since the ac bench's grid reads the bare network's peak 1.67 times low.

| Row | Result |
|---|---|
| ceff_min, least Ceff 5 to 100 MHz | 11.34 pF (fast), 11.04 pF over the range points (fast, 105 C, 1.08 V), 10.93 pF at the crossings' range points |
| port_conductance | 0.590 mS at least (fast, 105 C, 1.32 V) |
| ceff_1ghz | 5.12 pF at least at the corners, 4.98 pF over the range points |
| impedance_peak, ac bench grid and fine sweep | 0.066 to 0.078, and 0.043 to 0.048 on the fine sweep |
| compression at 20 and 50 MHz | 0.9936 at least over corners and range points |
| input_corner | 0.96 MHz (fast) |
| enable_time, supply_noise (tt only, enable and lfsr benches) | 159.6 ns, 0.390 |
| margins, schematic, worst of codes 0, 4 and 7 over the corners, crossings and their range points (`signoff sim -j 2 signoff/dincap_margins.toml margin --corner tt,slow,fast,slow_passives_bcs,fast_passives_wcs --schematic --samples 0 --at vdd=1.08,1.32 --at temp=-20,105`) | tail 50.0 mV and pair 12.8 mV (slow transistors, fast passives, 105 C, 1.08 V), O1 ceiling 59.6 mV and O1 floor 86.1 mV (fast transistors, slow passives, 105 C, 1.08 V), bleed 210 mV, Isrc 152 mV |

The planted faults were applied to copies of the tree of commit b0b00d8 and rebuilt with `make views layout`. With swapped_pair_gates the ac bench reads ceff_min -0.37 pF at tt and -3.45 pF at fast. With injector_drain_on_vn the startup bench misses reference_current (7.9e-5 of the expected current on the 1 ms ramp). swapped_trim_weights was remade for the new weights (4 units on TRIM1, 2 on TRIM2), and the codes bench then reads 12.74 pF at code 3 and 11.49 pF at code 4 at tt. Its row, model_trim_monotonic, could not be read, because the model bench's block fit drives the TOP node as the input network's input and now fits a negative h_in (-0.82 at tt on the unpatched tree as well).

## Model without the decap cell

The decap cell joined the core at commit da6afb1, but the model's fit builds the macro from its leaf cells, and that copy held no dincap_decap. The model read 14.17 pF at 50 MHz at tt against 18.25 pF for the transistors, so model_agreement read 22.3% (`signoff sim -j 1 signoff/dincap.toml model --corner tt`, commit da6afb1). The fit deck now holds the decap cell alone with its supply driven. Its capacitance is fitted over 5 to 100 MHz, its leakage conductance over 10 to 100 kHz, and its current is read at the operating point. The model puts the three across the port, apart from the amplifier, so they do not wait for the enable state. The fitted values are in the table of the next section.

## Model without the gain stage's common mode

With Cmos in place the model would still read about 5% high, as the model records on the port without Cmos did (5.2 to 7.8%), because the fit drove the gain stage with a pure difference. In use the stage also sees the common mode of its gates and the supply at its tail's source (review Y6). The fit deck now has two more copies. One drives both gate links by 1 V in the same direction with the supply quiet. The other drives the supply with both gates held to VSS by 1 uF bench capacitors, so the supply reaches O1 only through the stage's own source and bias lines. Each response, less the differential part that the gates still see, is taken over the stage's differential gain at code 4 (r_common and r_supply). Both fall away below a few MHz, so each is fitted as a high-pass with its own corner. The input copy also gives the gates' common mode per volt on the coupling (h_cm beside h_in), and the test copy gives the difference and common mode per volt of TIN (h_test and h_test_cm), so the model follows the test tone onto either coupling. The model's gain is now

    G(s) = A(s) · k(s) · [hp_in(s) · (h_in - r_common · h_cm · hp_common(s)) - r_supply · hp_supply(s)]

where A(s) is the stage's gain with the O1 pole and k(s) the follower with its coupling. In test mode h_test and h_test_cm stand in for h_in and h_cm, and the supply term drops out because the supply is quiet.

We checked the form first on the fit deck of commit f74dcea, run by hand on the header and netlist of the tt model run at that commit. At 50 MHz the port copy's G (OUT against VDD, code 4) is 4.924 - 1.408j, the old model's 5.235 - 1.282j and the new model's 4.922 - 1.315j. The figures below are from `signoff sim -j 2 signoff/dincap.toml model --corner tt,slow,fast` at commit d941246 (the decap cell as a schematic, the rest of the core extracted).

| Figure | tt | slow | fast |
|---|---|---|---|
| Ceff at 50 MHz, model | 18.502 pF | 19.239 pF | 16.862 pF |
| Ceff at 50 MHz, transistors | 18.247 pF | 18.899 pF | 16.671 pF |
| Model against transistors at 50 MHz (model_agreement_5, at most 5%) | 1.40% | 1.80% | 1.15% |
| In-use gain at 10 MHz, code 4, model and transistors | 5.251 and 5.163 | 5.225 and 5.137 | 4.825 and 4.759 |
| Test-mode gain ATEST/TIN at 10 MHz, model and transistors | 5.713 and 5.689 | 5.764 and 5.750 | 5.183 and 5.155 |
| Cmos | 4.918 pF | 4.827 pF | 4.978 pF |
| Decap leakage conductance and current | 108 nS, 33 nA | 21 nS, 5.8 nA | 579 nS, 197 nA |
| Gates' difference and common mode per volt, h_in and h_cm | 0.770 and 0.462 | 0.807 and 0.465 | 0.726 and 0.458 |
| r_common and its corner | -0.102, 6.0 MHz | -0.116, 4.9 MHz | -0.093, 7.6 MHz |
| r_supply and its corner | 0.090, 4.9 MHz | 0.107, 4.0 MHz | 0.078, 6.2 MHz |

The common mode at the gates is about 0.6 of the difference, not 0.5, since the pair's source pulls INN after INP by about a tenth. The model still reads low at 5 MHz (24.6 pF against 29.9 pF at tt), as in "Model below 10 MHz". The block deck now holds 15 copies and took 74 s of CPU at tt against 64 s. One point of the model sweep was run to show that the record still works. At tt, 105 C and 1.08 V the agreement is 1.76% (`make model-sweep RECORD_CORNERS=tt SWEEP_VDD=1.08 SWEEP_TEMP=105`, commit 2a3c886), where the sweep on the port without Cmos read 7.68%. The rest of the sweep and the LFSR record wait for the gain stage of the hybrid port.

## Trim target with the decap cell

With the decap cell the typical die read 18.25 pF at code 4, and the trim, still aiming for 12.0 pF with Cpar and CL alone, picked code 1 and 16.80 pF (`signoff sim -j 1 signoff/dincap.toml trim --corner tt --samples 0`, commit da6afb1). The target now holds Cmos apart from the MIM scaling, as Ceff = Cpar + Cmos + m·CL·(1 + G), because only CL follows the MIM reading. We took the constants again with `signoff sim -j 2 signoff/dincap.toml trim codes --corner tt --samples 0 --at vdd=1.2 --at temp=27` at commit a22cc5a. The line through the eight codes is 7.195 pF + 1.9498 pF·|g| within 0.005 pF. Its slope is the same as before the decap cell (1.9498 pF at commit 503ec6b) and its intercept is 4.917 pF higher, which is the model's Cmos at tt (4.918 pF). So Cpar stays 0.27 pF, Cmos is 4.918 pF, and 12.0 pF needs a reading of 2.464, well below code 0 (4.642). The present stage has about twice the gain that the hybrid port needs, so the typical die picks code 0 and trims to 16.24 pF (trim bench at tt, commit d941246). The trimmed rows wait for the gain stage of the hybrid port, and the constants must be taken again on it.

Once the test tone moves to INN's coupling the readings are no longer inverted. The target is therefore a size, and the pick requires every code's reading to have the same sign and compares sizes. A code whose reading has the other sign still fails the run.

## Reading ratio on the present gain stage

The trim bench now runs the same die in normal mode at 27 C and 1.2 V at the picked code, and prints the in-use gain at 10 MHz over the test-mode reading (reading_ratio). At tt it reads 0.907: an in-use gain of 4.209 + 0.011j at code 0 against a reading of -4.642 (commit d941246). With `signoff sim -j 2 signoff/dincap.toml trim --corner slow,fast --samples 0` the slow and fast corners read 0.905 and 0.909 (commit 2a3c886), and with `signoff sim -j 2 signoff/dincap_crossings.toml trim --corner slow_passives_bcs,fast_passives_wcs` the crossings read 0.911 with slow transistors and fast passives and 0.903 with the reverse (commit 5074a68), every one at code 0. Over the ten mismatch samples at tt it reads 0.901 to 0.917, all at code 0 (`signoff sim -j 2 signoff/dincap.toml trim --corner tt --samples 10`, commit 5074a68). In each sample the in-use run read the same Ceff at 50 MHz at the picked code as the bench's run at the corner, to all ten printed digits, so the two decks draw the same mismatch from the sample's seed. The model bench's block copies give 0.908 at tt, 0.893 at slow and 0.923 at fast for code 4 (in-use gain over ATEST/TIN, table above). The plan's figure of about 0.97 at tt is the slope of Ceff against the reading over CL (1.9498 / 2.0042 = 0.973), which tells how Ceff moves from code to code but not the size of G against the reading. The fitted terms show where the difference lies. In use the stage sees 0.770 + 0.102·0.462 - 0.090 = 0.727 per volt of droop, and in test mode 0.763 + 0.102·0.457 = 0.809 per volt of TIN, a ratio of 0.898 at tt (0.886 at slow, 0.906 at fast). With TIN on INN's coupling the difference changes sign and the common mode does not, so the test mode would see 0.763 - 0.047 = 0.716 and the ratio would be 1.015 at tt (1.013 at slow, 1.019 at fast). These are hand figures from the fitted terms of the present stage, not simulations of a moved test mux. The rows on reading_ratio and trim_code stay listed in signoff/pending until the hybrid gain stage lands.

## Trim bench tests run alone

tests/test_trim_mim.py loads the trim bench, which imports its logic part from benches/. Only the logic tests put benches/ on the path, so the file failed on its own (`python3 -m pytest -q tests/test_trim_mim.py`) and passed only in the whole suite. The trim tests now append benches/ to the path themselves. They append rather than insert it, because benches/trim.py would otherwise hide the trim package.

## Model fit on the moved test tone

When the test tone moved onto C2's lower plate (TOP), the model's block fit still drove TOP as the input network's input, as it did when TOP carried C1's lower plate. C1 now sits on VDD, so the fit read the tone through C2 alone and fitted h_in = -0.82 at tt, and the model bench could not be read (the row model_trim_monotonic with it, "Other rows on the hybrid-port stage"). The input copy of the fit now drives the input network's own supply pin, where C1's lower plate sits, with the rest of the copy quiet (commit 64cb305). On the extracted core at tt (`signoff sim -j 1 signoff/dincap.toml model --corner tt --samples 0`, commit 64cb305) it fits h_in = 0.822 and h_test = -0.819, r_common -0.036 and r_supply 0.030, Cmos 4.9487 pF with 90.6 nS and 27.5 nA, and the model reads 12.654 pF at 50 MHz against 12.413 pF for the transistors, an agreement of 1.94%.

## TIN idle level in the benches

TIN idled at VDD in the benches and plot decks, the idle level of the test mux when the tone went onto C1's lower plate. With the tone on C2's lower plate, which sits at VSS through MNTOP outside test mode, that idle level made test-mode entry step TOP from VSS to VDD, the step that the move was meant to remove. TIN now idles at VSS in every bench and plot deck, in the trim bench's transient and AC decks and in the model's fit (commit 64cb305). No run measured the step at the old idle level. The testmode bench already held TIN at VSS and was not changed; its figures are in the table of "Other rows on the hybrid-port stage, second pass".

## Trim constants on the hybrid-port stage

The trim bench at tt on the extracted core of commit 64cb305 (`signoff sim -j 1 signoff/dincap.toml trim codes --corner tt --samples 0`) read 1.2579 at code 0 to 2.663 at code 7, and Ceff at 50 MHz of 10.332, 10.966, 11.512, 11.988, 12.413, 12.792, 13.137 and 13.452 pF over the eight codes. With the target of the stage before it (2.464) the typical die picked code 6 (reading ratio 1.0114). The line through the eight codes is 7.5834 pF + 2.2076 pF·|g| within 0.028 pF, so 12.0 pF lies at a reading of 2.0007, between codes 3 (1.991) and 4 (2.1858). Cmos is the model's fit at tt at the same commit, 4.9487 pF, which leaves Cpar = 7.5834 - 2.0042 - 4.9487 = 0.6304 pF (commit 3efaa0b). The line's slope over CL is 1.10, the in-use gain at 50 MHz over the reading at 10 MHz; at 10 MHz the two agree within about 1% (reading bench).

## Standby at fast

Standby at fast rose from 1.07 uA to 1.29 uA on the extracted core when the follower's current source Isrc was made three times wider (design review Y7). We split it device by device: a probe deck at fast (ff, 105 C, 1.32 V), EN low, code 7, operating point, on the schematic, with every device's VDD pin split off through a 0 V source. At commit ee87867, before the change, the idd bench read 1.156 uA on the schematic, with the tail XMT at 0.635 uA, the reference's XMOFTR at 0.183 uA and Isrc XMS at 0.070 uA. At commit 0f8437c, after it, the bench read 1.296 uA, with XMS at 0.208 uA and every other device as before. So the whole rise, 0.139 uA on the schematic, is Isrc's own off-state leakage, three times wider. On the extracted core the rise was 0.19 to 0.22 uA; the extracted netlists were not probed.

The hybrid-port stage's lower tail current let the tail shrink, and on the present circuit (commit 3efaa0b, `signoff sim -j 1 signoff/dincap.toml idd --corner fast --schematic --samples 0`) the bench reads 0.896 uA at code 4 and 0.913 uA at code 7 on the schematic, with the decap cell in. The probe splits it as Isrc XMS 0.208 uA, the tail XMT 0.191 uA, the decap cell's XMD 0.168 uA, the reference's XMOFTR 0.081 uA, XMOFFR 0.058 uA, XMOFP 0.034 uA and XRS 0.030 uA, and the switches' XMP4 0.027 uA and XMENB 0.026 uA. The fast corner is ff at 105 C and 1.32 V, where the decap cell's gate leakage of 0.168 uA stays below the review's hand figure of about 0.22 uA. The plan's budget is 1.6 uA.

## Trim on the hybrid-port stage

With the constants of "Trim constants on the hybrid-port stage", the trim bench on the extracted core (`signoff sim -j 1 signoff/dincap.toml trim --corner C --samples 0` for C = tt, slow and fast, commit f275738, the circuit of commit 3efaa0b) reads:

| Figure | tt | slow | fast |
|---|---|---|---|
| MIM ratio m | 1.0000 | 1.0997 | 0.9003 |
| Target reading | 2.0007 | 1.737 | 2.3228 |
| Readings, codes 0 to 7 | 1.2579 to 2.663 | 1.2469 to 2.7249 | 1.2626 to 2.5772 |
| Codes 1 to 6, ratio of the readings | 1.652 | 1.699 | 1.605 |
| Picked code (MIM reading 2% high, 2% low) | 3 (3, 3) | 2 (2, 2) | 5 (5, 6) |
| In-use gain at the picked code, 27 C and 1.2 V | 2.0102 | 1.7933 | 2.3144 |
| reading_ratio | 1.0096 | 1.0103 | 1.0065 |
| Trimmed Ceff at 50 MHz, corner point | 11.988 pF | 11.392 pF | 12.185 pF |
| Trimmed Ceff at 50 MHz, the four range ends | 11.641 to 12.118 pF | 11.392 to 12.175 pF | 11.845 to 12.245 pF |

The typical die picks code 3 and reads 11.988 pF, inside the 11.64 to 12.36 pF of ceff_trimmed_centre. The slow die trims 5% low at its corner point, which is 1.08 V and -20 C, the point where the drift bench reads 0.960 at code 4 ("Drift on the hybrid port"; drift rows in signoff/pending). Taken by that ratio, the same die at the trim's own 27 C and 1.2 V would read about 11.87 pF (11.392 / 0.960, an estimate from code 4's drift, not a run), and its range ends read 11.645 to 12.175 pF. The trimmed window of 10.2 to 13.8 pF holds it with 1.2 pF to spare. The codes 1 to 6 span 1.61 to 1.70 in the reading, against the 1.45 that the MIM spread, mismatch and the process need together (design review Y2).

At the crossings (`signoff sim -j 1 signoff/dincap_crossings.toml trim --corner C --samples 0`, commit f275738), slow transistors with fast passives pick code 4 with a reading ratio of 1.0047 and trim to 11.547 pF (11.464 to 12.091 pF at the range ends), and fast transistors with slow passives pick code 2 with 1.0116 and trim to 11.802 pF (11.536 to 11.802 pF). The enable bench at the same crossings (`signoff sim -j 1 signoff/dincap_crossings.toml enable --corner C`, commit f275738) times the active part at 359.5 ns with slow transistors and fast passives and 179.7 ns with the reverse, against 500 ns; the slow one's first 20 ns window after CHG reads 7.72 pF, and its final Ceff is 11.17 pF.

## Model records on the hybrid-port stage

`make model-sweep` (commit f275738, extracted core, about 25 minutes of wall time for the three corners, two runs at a time) fits the model at each corner's process and passives at every combination of 1.08, 1.2 and 1.32 V with -20, 27 and 105 C. The model's Ceff at 50 MHz against the transistor macro's, at code 4, and the model's Ceff over the eight codes:

| Corner | Temperature | Supply | Model, code 4 | Transistors, code 4 | Agreement | Model, codes 0 to 7 |
|---|---|---|---|---|---|---|
| tt | -20 C | 1.08 V | 12.329 pF | 12.056 pF | 2.267% | 10.554 to 13.262 pF |
| tt | -20 C | 1.2 V | 12.472 pF | 12.217 pF | 2.088% | 10.648 to 13.427 pF |
| tt | -20 C | 1.32 V | 12.575 pF | 12.33 pF | 1.988% | 10.709 to 13.548 pF |
| tt | 27 C | 1.08 V | 12.512 pF | 12.248 pF | 2.15% | 10.688 to 13.466 pF |
| tt | 27 C | 1.2 V | 12.654 pF | 12.413 pF | 1.943% | 10.779 to 13.634 pF |
| tt | 27 C | 1.32 V | 12.764 pF | 12.539 pF | 1.796% | 10.848 to 13.762 pF |
| tt | 105 C | 1.08 V | 12.462 pF | 12.197 pF | 2.169% | 10.682 to 13.392 pF |
| tt | 105 C | 1.2 V | 12.646 pF | 12.412 pF | 1.887% | 10.793 to 13.617 pF |
| tt | 105 C | 1.32 V | 12.763 pF | 12.549 pF | 1.706% | 10.863 to 13.758 pF |
| slow | -20 C | 1.08 V | 12.708 pF | 12.381 pF | 2.644% | 10.738 to 13.759 pF |
| slow | -20 C | 1.2 V | 12.86 pF | 12.548 pF | 2.486% | 10.83 to 13.941 pF |
| slow | -20 C | 1.32 V | 12.984 pF | 12.683 pF | 2.372% | 10.907 to 14.085 pF |
| slow | 27 C | 1.08 V | 13.03 pF | 12.717 pF | 2.458% | 10.957 to 14.126 pF |
| slow | 27 C | 1.2 V | 13.189 pF | 12.899 pF | 2.252% | 11.053 to 14.319 pF |
| slow | 27 C | 1.32 V | 13.321 pF | 13.048 pF | 2.087% | 11.139 to 14.471 pF |
| slow | 105 C | 1.08 V | 13.138 pF | 12.822 pF | 2.462% | 11.068 to 14.228 pF |
| slow | 105 C | 1.2 V | 13.349 pF | 13.067 pF | 2.154% | 11.192 to 14.49 pF |
| slow | 105 C | 1.32 V | 13.488 pF | 13.23 pF | 1.951% | 11.278 to 14.655 pF |
| fast | -20 C | 1.08 V | 11.904 pF | 11.678 pF | 1.931% | 10.354 to 12.705 pF |
| fast | -20 C | 1.2 V | 12.027 pF | 11.82 pF | 1.754% | 10.433 to 12.847 pF |
| fast | -20 C | 1.32 V | 12.113 pF | 11.916 pF | 1.656% | 10.483 to 12.95 pF |
| fast | 27 C | 1.08 V | 11.967 pF | 11.748 pF | 1.864% | 10.405 to 12.774 pF |
| fast | 27 C | 1.2 V | 12.092 pF | 11.893 pF | 1.666% | 10.483 to 12.92 pF |
| fast | 27 C | 1.32 V | 12.178 pF | 11.993 pF | 1.541% | 10.532 to 13.023 pF |
| fast | 105 C | 1.08 V | 11.761 pF | 11.54 pF | 1.917% | 10.276 to 12.526 pF |
| fast | 105 C | 1.2 V | 11.936 pF | 11.74 pF | 1.67% | 10.38 to 12.742 pF |
| fast | 105 C | 1.32 V | 12.035 pF | 11.857 pF | 1.498% | 10.433 to 12.864 pF |

The agreement is 1.50% to 2.64% over the 27 points, worst at slow, -20 C and 1.08 V, against the 7.7% of the model without Cmos and the stage's common-mode term (design review Y6). The model reads high at every point, by 0.18 to 0.33 pF, and its codes rise at every step (code_steps_falling 0 at every point).

`make model-lfsr RECORD_CORNERS=tt` ran the whole 65535-cycle LFSR pattern at tt with the model fitted from the extracted core of commit f275738 (`signoff sim -j 1 benches/records.toml model_lfsr --corner tt`, 10,008 s of ngspice CPU time, 3 h 15 min of wall time with a 29-minute pause while CI ran). The window runs from 1 us to 656.35 us.

| Corner | without the macro | with the model | noise ratio (model) |
|---|---|---|---|
| tt | 131.58 mV | 44.05 mV | 0.335 |

The five-high stage's record read 0.408 at tt on the same window (table of "Model records"). The CI row of the lfsr bench, with the transistor macro over 2 us of the pattern, reads 0.389 at tt (CI run of commit 0bfa2d0). The model reads about 2% high in Ceff at 50 MHz at tt, so its ratio leans low by a little. The slow and fast corners of this record were not run on the hybrid port, for lack of time (about 3 hours a corner on one core); their last record is the five-high stage's.

## Other rows on the hybrid-port stage, second pass

The CI run of commit c2163ce on a clean clone (`.ci/run`, the circuit of commit 3efaa0b with TIN idling at VSS everywhere) met every row of the macro's, crossings', core and margins configurations but the four drift rows of signoff/pending. The figures that moved since "Other rows on the hybrid-port stage":

| Row | Result |
|---|---|
| ceff_min, least Ceff 5 to 100 MHz | 11.35 pF (fast), 11.06 pF over the range points, 11.00 pF at the crossings' range points |
| ceff_1ghz | 5.15 to 5.26 pF |
| active_part, Ceff at 50 MHz with EN high minus EN low | 6.08 to 6.75 pF at the corners, 5.75 pF least at the range points, 5.92 pF least at the crossings |
| passive part, Ceff at 50 MHz with EN low (ac bench) | 5.71 pF tt, 5.63 pF slow, 5.77 pF fast |
| damping on the fine sweep | 0.035 to 0.048 everywhere |
| enable_time and enable_active | 159.6 to 179.5 ns, and 179.6 to 219.5 ns at the corners, 179.7 and 359.5 ns at the crossings |
| test-mode entry and exit, INP and INN | 0.201 to 0.338 V |
| VB error 320 ns after a TEST change | 0.030 mV at worst |
| mux resistance | 42.1 to 51.5 ohm |
| idd enabled at tt, standby at fast | 1.32 mA, 0.90 uA |
| supply noise under the LFSR load | 0.387 to 0.408 |
| untrimmed spread over ten samples at tt | 1.1% (sigma/mean) |
| planted faults | the four of the macro's configuration and the two of the core's caught |

The testmode bench has held TIN at VSS since the tone moved to C2's lower plate (commit 3b7a339), and commit 64cb305 did not change it, so its range of INP and INN over test-mode entry and exit is the same as in the run of commit a35c041 (0.201 to 0.338 V). No bench reads TOP itself.

## CI time on the hybrid port

The CI run of commit c2163ce took 38.0 minutes of wall time (`make check` 2278 s) and 205 CPU minutes, with one core taken by the LFSR record of the model outside CI all along. The macro's configuration ended after 26.1 minutes. The crossings configuration, which now holds two enable runs of about 6 minutes each, ran at the lower priority on two cores and got almost no time while the macro's twelve runs filled the machine: its trim runs took 30 minutes and its enable runs only started when they were done, 12 minutes after the macro's configuration had ended. The crossings configuration now takes as many cores as there are, still at the lower priority, and its enable row comes first so that signoff starts those runs first. With that change the CI run of commit 0bfa2d0 on a clean clone took 25.1 minutes (`make check` 1506 s) and 182 CPU minutes, with the model record stopped for its length, and every figure the same.

## Time-out of the crossings' enable runs

The CI run of commit 52c7cc4 (the circuit and benches of commit 0bfa2d0) failed after 30.4 minutes (`make check` 1823 s): both enable runs of the crossings configuration gave no value, because ngspice had not finished after the 30 minutes of wall time that signoff gives a run. The part of its log on record shows the crossings' drift rows with the figures of the run of commit 0bfa2d0; the rest of that log is not on record.

Cause: the lower priority. Unloaded, an enable run at slow_passives_bcs takes 340 s of analysis and one at fast_passives_wcs 344 s. At nice 10 beside the macro's twelve runs at nice 0, such a run gets a small part of a core, so it read 1434 s in the run of commit 0bfa2d0 and over 1800 s in the run of commit 52c7cc4. Starting the enable runs first, the change of commit 0bfa2d0, made it worse, since they then ran through the macro's busiest part, its 45 trim runs.

Fix: every configuration now runs at the same priority, and the runs side by side number about one and a half a core at the start and fewer as the smaller configurations end: the macro's configuration as many as there are cores, the crossings and core configurations a quarter as many (at least one), the margins configuration one. No run then waits long for CPU. The LFSR runs, the macro's longest at 525 s of analysis unloaded at tt, read 1078 s in the failing run.

Tried and not kept: KLU in the LFSR deck read the same noise ratio to all printed digits (0.38871 at tt) in 500 s of analysis against 525 s, too little to matter.

With that change the CI run of commit 2094d0e on a clean clone passed in 24.8 minutes (`make check` 1485 s) and 181 CPU minutes, with every table value as in the run of commit 0bfa2d0. The crossings' enable runs read 463 s each, and the longest run, the LFSR run at fast, 665 s.
