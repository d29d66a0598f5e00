# Dincap datasheet

Dincap is an active decoupling capacitor for the 1.2 V core supply of IHP SG13G2 digital tiles. It is placed across VDD and VSS as a hard macro and presents about 12 pF of effective capacitance from 5 to 100 MHz, while its load is a single 2 pF MIM capacitor. Its port is hybrid: about 5 pF of it is PMOS gate capacitance that holds up to 1 GHz, and the rest is the Miller-multiplied load. A 3-bit trim, set once in production from a test-mode reading, centres the gain, and a small synthesised block (dincap_ctrl) sequences enable, test mode and trim from a 100 MHz clock.

## How it works

The load CL sits between VDD and the node OUT. An amplifier senses VDD-VSS through MIM coupling capacitors and drives OUT against VDD, so when VDD droops by d, OUT rises by G·d and CL returns (1 + G)·CL·d of charge to the supply. Beside it, the port decap cell holds Cmos of PMOS gate capacitance directly across the supply. The port then sees

    Ceff = Cpar + Cmos + CL·(1 + G)

where Cpar is the rest of the passive part (coupling networks, junctions, wiring and the load's lower plate). At tt, Cpar is 0.63 pF, Cmos 4.95 pF and CL 2.00 pF, so 12.0 pF needs G of about 2.2, which the typical die reaches at trim code 3.

The two parts share the work by frequency. The active part, CL·(1 + G), carries the band from 5 to 100 MHz, and with it the port has a positive conductance Re(Y) of 0.59 mS or more from 1 MHz to 1 GHz, which damps the supply network's resonance. Above a few hundred MHz the amplifier's phase lag takes the active part away, and the passive part, most of it Cmos, holds Ceff above 5 pF at 1 GHz. With EN low, OUT floats and CL no longer reaches the port, so the disabled macro shows Cmos and Cpar only.

```
                                   input network             gain stage                     follower                 load
 VDD ──────────────────────────── C1 ──┬── INP ─┐                                             VDD ── Isrc ──┐
                                rhigh to VB     ├─ PMOS pair + cascodes ── O1 ──||── G ── PMOS follower ──┴── OUT ── CL ── VDD
 TOP ─┬─ MNTOP to VSS (TEST low) C2 ──┬── INN ─┘  rppd loads to VSS,       Cc2   rhigh to VBF  drain to VSS    │
 TIN ─┘  T-gate (TEST high)     rhigh to VB       bleed with CM servo                                 ATEST ◄─ T-gate (TEST)
 VDD ── port decap: PMOS gate on VSS, source, drain and well on VDD (Cmos, about 5 pF)
 reference: PMOS beta multiplier (Rs in rppd), start-up, EN power-down, 3-bit trimmed tail mirror, VB/VCAS/VBF replicas
```

A droop on VDD reaches INP through a 1.5 pF MIM capacitor C1, whose lower plate sits on VDD, and INN is coupled through C2 to TOP, which sits on VSS outside test mode. The pair therefore sees the supply difference and not either rail alone. Both inputs are biased to VB through rhigh resistors, which puts the input high-pass corner below 1 MHz. The PMOS pair and its cascodes are loaded by rppd resistors to VSS, so O1 moves against VDD. O1 drives the gate of a PMOS source follower through Cc2, and the follower's drain goes to VSS, so the signal current that moves OUT never flows back through VDD. The follower is fed from VDD by the current source Isrc.

In test mode TOP leaves VSS and follows TIN through a T-gate, so the test tone moves INN, and ATEST follows OUT. The tone moves the inputs' common mode against the tail's source as a droop does in use, so the tail's output conductance acts the same way in both modes and the reading follows the in-use gain: their ratio is 1.0065 to 1.0103 at the picked code at the three corners (trim bench, see Trim procedure). The test-mode gain is positive, since OUT follows TIN.

The bias comes from a PMOS beta multiplier whose gm is set by a resistor of the same kind as the loads, so the stage gain holds over process and temperature. Every current source has its own gate line, filtered to its own rail, so that its VGS does not follow the signal. The pair runs near weak inversion, where its gm follows the tail current, and the trim sets the tail current from 3 to 10 units, code 4 being 7 units, so the test-mode gain rises by 1.61 to 1.70 times from code 1 to code 6.

The port decap is one PMOS of 338 um at 1 um in 16 fingers, contacted on both sides, with a Metal2 to Metal4 comb of VDD and VSS lines over it that adds about 1 pF of wiring capacitance that does not move with the transistors' process. PMOS is used because the kit's NMOS leaks about ten times more through the gate. The kit's transistor model is quasi-static and does not show the channel's distributed resistance, so the cell's corner is a hand figure: a finger's channel is 740 ohm end to end at tt (1038 ohm at slow, 105 C, 1.08 V), fed from both sides it acts as a twelfth of that on 0.26 pF, and the gate's poly adds 3 ps, which puts the corner near 8 GHz at tt and 6 GHz at worst, well above 1 GHz.

The core (reference, gain stage, follower with Cc2, switches and port decap) is drawn and extracted. C1, C2 and CL are placed as kit cap_cmim devices and are not part of the drawn core.

![Core layout](img/core_layout.png)

*The five drawn core cells side by side (reference, gain stage, follower, switches, port decap), drawn from build/layout/CELL.gds by `python3 doc/plots/core_layout.py` (part of `make plots`) at commit f275738.*

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Decoupled core supply |
| EN | in | Amplifier and reference on |
| TEST | in | Test mode, input from TIN and output to ATEST |
| CHG | in | Fast charge of the coupling networks and bias filters |
| TRIM0, TRIM1, TRIM2 | in | Gain trim, code 4 at reset, gain rising with code |
| TIN | analog in | Test tone, 10 MHz through 50 ohm, idles at VSS |
| ATEST | analog out | Test output to a pad (2 pF, 1 Mohm probe) |

The SPICE port order is `VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST`. EN, TEST, CHG and TRIM are driven rail to rail from the VDD domain, normally by dincap_ctrl.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD-VSS | 1.08 to 1.32 V, 1.2 V nominal |
| Junction temperature | -20 to 105 C |
| Corners signed off | tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs), fast (ff, 1.32 V, 105 C, passives bcs), each also at 1.08 and 1.32 V with -20 and 105 C |
| Crossings signed off | ss transistors with bcs passives, ff transistors with wcs passives, at their corner points and range ends |
| Control clock (dincap_ctrl) | 100 MHz |
| Trim conditions | 27 C, 1.2 V, test mode |
| TIN | idles at VSS, 10 MHz tone through 50 ohm during trim |
| ATEST load | 2 pF and 1 Mohm to VSS |

## Operation

| Mode | EN | TEST | CHG | Behaviour |
|---|---|---|---|---|
| Standby | 0 | x | x | Every bias line at its off rail, no resistor path across the supply; the port decap stays across the supply |
| Enable | 1 | 0 | 1 for 160 ns | Coupling networks, bias filters and the O1 servo are charged |
| Normal | 1 | 0 | 0 | Active decoupling |
| Test | 1 | 1 | 1 for 160 ns after each TEST change or TRIM load | Input from TIN onto C2's lower plate, OUT on ATEST |

CHG must be high for 160 ns after every enable, TEST change and TRIM load, and must rise one 10 ns cycle before a TEST change, because the test mux must switch on charged networks. TIN must idle at VSS whenever TEST is low, which is the level of C2's lower plate outside test mode, so test-mode entry and exit do not step the plate. The enable transient under Curves shows how Ceff builds up after EN rises.

## Control logic

dincap_ctrl is a small synchronous block in SystemVerilog, placed in the tile beside the macro and clocked at 100 MHz. It synchronises the requests, drives the macro's logic pins and a READY flag.

| Port | Direction | Description |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | Reset, active low |
| en_req | in | Enable request, asynchronous |
| test_req | in | Test-mode request, asynchronous |
| trim_in[2:0] | in | Trim code to load |
| EN, TEST, CHG, TRIM[2:0] | out | To the macro's pins of the same names |
| READY | out | High 32 cycles after the last enable, TEST change or TRIM load. After an enable, Ceff has then passed 80% of its final value; at the slow corner it is still rising then, so READY does not mean full decoupling |

en_req and test_req pass through synchronisers before they act. An enable raises EN and starts a charge cycle. A TEST change or a TRIM load while enabled also starts one, and for a TEST change CHG rises one clock cycle before TEST moves. TRIM is loaded from trim_in only while the macro is disabled or in test mode, so the code cannot move under normal decoupling.

Edges below are rising edges of clk, counted from the edge after the input changes.

| Event | Outputs |
|---|---|
| rst_n low | EN, TEST, CHG and READY low and TRIM = 4 at once |
| rst_n high | the block acts from edge 3, so EN can rise at edge 5 at the earliest |
| en_req rises | EN and CHG rise at edge 3, CHG falls 16 cycles (160 ns) later and READY rises 32 cycles (320 ns) later |
| test_req changes, enabled | CHG rises and READY falls at edge 3, TEST changes one cycle later, CHG falls 16 cycles and READY rises 32 cycles after the TEST change |
| trim_in changes, in test mode | TRIM loads, CHG rises and READY falls at edge 3, CHG falls 16 cycles and READY rises 32 cycles later |
| trim_in changes, disabled | TRIM follows at edge 3, with no CHG |
| trim_in changes, enabled and not in test mode | ignored |
| en_req falls | EN, TEST, CHG and READY low at edge 3 |

| Register | Width | Reset | Loaded |
|---|---|---|---|
| EN | 1 | 0 | from the synchronised en_req |
| TEST | 1 | 0 | from the synchronised test_req, while enabled |
| TRIM | 3 | 4 | from trim_in, while disabled or in test mode |
| CHG | 1 | 0 | high for 16 cycles after each enable, TEST change and TRIM load |
| READY | 1 | 0 | high 32 cycles after the last such event, low when disabled |

The logic testbench drives the macro's Verilog-A model from dincap_ctrl in ngspice (d_cosim with Icarus) through enable, test-mode entry and exit, a TRIM load, disable and a reset in the middle of a sequence, and checks the edge times and levels of every output. In the CI run of commit 1dc3ca0 it found 0 failures, the reset test in Icarus found 0 unknown outputs from random and all-ones starting states, and the stock OpenROAD flow routed the 76 cells with 0 violations and 0.390 ns (slow) and 0.100 ns (fast) of worst slack with a 5% derate. The enable testbench takes EN and CHG from the synthesised netlist of dincap_ctrl as transistors.

## Trim procedure

The gain is trimmed once in production, at 27 C and 1.2 V. The test-mode gain follows G but cannot see CL, whose MIM capacitance spreads by ±10% over the process, so the tester also supplies the die's MIM reading and the trim aims at a gain that gives 12.0 pF with that CL. Cmos is a gate capacitance and does not follow the MIM reading.

1. Read the MIM test structure at 27 C: a cap_cmim drawn like CL, 36.5 × 36.5 um (1332 um²), which is 2.0042 pF at the typical corner. The MIM ratio m is its capacitance over 2.0042 pF.
2. Enable the macro and wait for READY.
3. Enter test mode (test_req high) and wait for READY.
4. Apply a 10 MHz tone of 2 mV amplitude around VSS on TIN, through 50 ohm.
5. For each code 0 to 7, load it through trim_in and read the gain from TIN to ATEST over ten tone periods, starting 300 ns after CHG falls (READY is then high).
6. Pick the code whose gain is nearest the target for the die's m in size. The production trim script in `trim/` does this, and it fails on a missing or garbled gain reading, on readings of both signs and on a MIM ratio that is not a number or lies outside 0.7 to 1.3.
7. Leave test mode with the picked code held. It stays in TRIM over supply and temperature.

The target comes from Ceff = Cpar + Cmos + m·CL·(1 + G). With Cpar = 0.6304 pF, Cmos = 4.9487 pF and CL = 2.0042 pF on the typical MIM, 12.0 pF needs G(1) = 2.2037, and a die with ratio m needs G(m) = (12.0 - 0.6304 - 4.9487)/(m · 2.0042) - 1. The target reading is 2.0007 · G(m)/G(1). A few values:

| MIM ratio m | Target reading |
|---|---|
| 0.90 | 2.3239 |
| 0.98 | 2.0601 |
| 1.00 | 2.0007 |
| 1.02 | 1.9437 |
| 1.10 | 1.7363 |

The constants are taken from the extracted core at tt: the line through Ceff at 50 MHz against the reading over the eight codes is 7.5834 pF + 2.2076 pF·|g| within 0.028 pF, so 12.0 pF lies at a reading of 2.0007, and Cmos is the model's fit at tt (trim and codes benches and the model bench at tt, commit 64cb305). The typical die reads 1.991 at code 3 and 2.1858 at code 4, picks code 3 and trims to 11.988 pF (trim bench at tt, 27 C and 1.2 V, commit f275738).

The trim is budgeted for an error of 2% in the MIM reading. A reading 2% high lowers the target by about 2.9% and a reading 2% low raises it by about 3.0%, which moved the pick by at most one code in the trim bench's runs at the three corners (fast: code 5, and code 6 with the reading 2% low). The project's own rows hold the trimmed Ceff within 10.2 to 13.8 pF with the reading 2% high and with it 2% low.

The trim testbench runs steps 2, 3 and 5 with dincap_ctrl's RTL in Icarus, through ngspice's d_cosim, in the macro's own transient at each corner. It runs step 1 in a deck of its own, with the MIM structure at the corner and mismatch sample of the run and at 27 C. The clock runs in bursts around each load and is held low while the gain is read, and the testbench checks CHG and the levels of EN, TEST, CHG and TRIM on the macro's pins at every code (design notes, "Logic through d_cosim in the trim bench"). The synthesised netlist of kit cells is simulated as transistors in the enable testbench. With the clock held, READY does not rise in the testbench; each gain window opens 300 ns after CHG falls, 140 ns after READY would have risen. The testbench then runs the same die in normal mode at the picked code, at 27 C and 1.2 V, and prints the in-use gain over the reading (reading_ratio).

| Figure, trim bench, readings at 27 C and 1.2 V | tt | slow | fast |
|---|---|---|---|
| MIM ratio m, target reading | 1.0000, 2.0007 | 1.0997, 1.737 | 0.9003, 2.3228 |
| Readings at codes 0 and 7 | 1.2579, 2.663 | 1.2469, 2.7249 | 1.2626, 2.5772 |
| Picked code | 3 | 2 | 5 |
| In-use gain over the reading at that code | 1.0096 | 1.0103 | 1.0065 |
| Trimmed Ceff at 50 MHz at the corner point (tt 1.2 V, 27 C; slow 1.08 V, -20 C; fast 1.32 V, 105 C) | 11.988 pF | 11.392 pF | 12.185 pF |

*Trim bench on the extracted core, `signoff sim -j 1 signoff/dincap.toml trim --corner C --samples 0`, commit f275738. The mismatch samples and the crossings are in the electrical characteristics.*

![Ceff against trim code](img/trim.png)

*Ceff at 50 MHz for each trim code, extracted core, from the codes testbench in `signoff sim doc/plots/plots.toml ac_curves codes --corner tt,slow,fast` (from `make plots`) at commit f275738.*

## Electrical characteristics

Every figure below is from the CI run of commit 0bfa2d0 on a clean clone (`make check`, which runs `signoff run` on each configuration in signoff/), at trim code 4 unless a row says trimmed. The Netlist column says what was simulated. In the extracted core the reference, gain stage, follower, switches and port decap come from their layouts, while the input network, CL and the testbenches' kit logic cells stay schematic. Ranges run over the three corners unless the condition says otherwise, and the crossings are slow transistors with fast (bcs) passives and fast transistors with slow (wcs) passives. signoff's own tables mark these rows "on the schematic" because their netlist holds schematic cells.

| Parameter | Condition | Value | Limit | Netlist |
|---|---|---|---|---|
| Ceff, least from 5 to 100 MHz | every corner | 11.35 pF (fast) to 11.74 pF (tt) | at least 8 pF | extracted core |
| Ceff, least from 5 to 100 MHz | every corner at 1.08 and 1.32 V, -20 and 105 C | 11.06 pF (fast, 105 C, 1.08 V) to 12.32 pF | at least 8 pF | extracted core |
| Ceff, least from 5 to 100 MHz | both crossings and their range points | 11.00 pF (slow transistors, fast passives, 105 C, 1.08 V) to 11.89 pF | at least 8 pF | extracted core |
| Ceff at 50 MHz, untrimmed | tt, slow, fast | 12.41 pF, 12.38 pF, 11.86 pF | reported | extracted core |
| Ceff at 50 MHz, untrimmed, spread | tt, ten mismatch samples | 1.1% (sigma/mean) | reported | extracted core |
| Passive part: Ceff at 50 MHz with EN low | tt, slow, fast | 5.71 pF, 5.63 pF, 5.77 pF | reported | extracted core |
| Active part: Ceff at 50 MHz with EN high minus with EN low | every corner | 6.08 pF (fast) to 6.75 pF (slow) | at least 5 pF | extracted core |
| Active part | every corner at 1.08 and 1.32 V, -20 and 105 C | 5.75 pF (fast, 105 C, 1.08 V) to 7.67 pF | at least 5 pF | extracted core |
| Active part | both crossings | 5.92 pF (slow transistors, fast passives) to 7.00 pF | at least 5 pF | extracted core |
| Port decap alone, Cmos at 50 MHz | every corner and both crossings | 4.93 pF (slow) to 5.05 pF (fast) | 4.8 to 5.2 pF | extracted cell with its well diode |
| Port decap alone, Cmos at 50 MHz | their range points | 4.85 pF (slow, 105 C, 1.08 V) to 5.15 pF (fast, -20 C, 1.08 V) | 4.8 to 5.2 pF | extracted cell with its well diode |
| Ceff at 50 MHz, trimmed | every corner | 11.39 pF (slow) to 12.19 pF (fast) | 10.2 to 13.8 pF | extracted core |
| Ceff at 50 MHz, trimmed | nominal typical die | 11.99 pF at code 3 | 11.64 to 12.36 pF | extracted core |
| Ceff at 50 MHz, trimmed | every corner, ten mismatch samples each | 11.09 to 12.34 pF | 10.2 to 13.8 pF | extracted core |
| Ceff at 50 MHz, trimmed | every corner at 1.08 and 1.32 V, -20 and 105 C | 11.39 pF (slow, -20 C, 1.08 V) to 12.25 pF | 10.2 to 13.8 pF | extracted core |
| Ceff at 50 MHz, trimmed | both crossings and their range points | 11.46 pF (slow transistors, fast passives, 105 C, 1.08 V) to 12.09 pF | 10.2 to 13.8 pF | extracted core |
| Ceff at 50 MHz, trimmed with the MIM reading 2% high or low | every corner and range point, and both crossings | 11.39 to 12.54 pF | 10.2 to 13.8 pF | extracted core |
| Trim code picked | tt, slow, fast; both crossings | 3, 2, 5; 4 (slow transistors, fast passives) and 2 | 1 to 6, and 3 or 4 at tt | extracted core |
| Trim code picked | every corner, ten mismatch samples each | 2 to 6 (6 at one fast sample) | 1 to 6 | extracted core |
| In-use gain over the test-mode reading at the picked code, 27 C, 1.2 V | every corner and both crossings | 1.0047 to 1.0116 | 0.97 to 1.03 | extracted core |
| In-use gain over the test-mode reading at the picked code | every corner, ten mismatch samples each | 0.987 to 1.024 | 0.97 to 1.03 | extracted core |
| Test-mode gain at code 6 over code 1 | every corner, both crossings and the mismatch samples at tt | 1.581 (slow transistors, fast passives) to 1.684 | at least 1.45 | extracted core |
| Ceff at 50 MHz, code 4, over the same die at 27 C and 1.2 V | every corner at 1.08 and 1.32 V, -20 and 105 C | 0.960 (slow, -20 C, 1.08 V) to 1.026 | 0.97 to 1.03 (not met) | extracted core |
| Ceff at 50 MHz, code 4, over the same die at 27 C and 1.2 V | both crossings and their range points | 0.962 (slow transistors, fast passives, 105 C, 1.08 V) to 1.015 | 0.97 to 1.03 (not met) | extracted core |
| Ceff at a 30 mV droop amplitude over its small-signal value, 20 and 50 MHz | every corner and range point | 0.9936 (fast, 105 C, 1.08 V, 20 MHz) to 0.9956 | at least 0.95 | extracted core |
| Ceff at 1 GHz | every corner | 5.15 pF (tt) to 5.26 pF (fast) | stretch goal, at least 4 pF | extracted core |
| Re(Y), least from 1 MHz to 1 GHz | every corner | 0.590 mS (fast) to 0.728 mS | at least -0.2 mS | extracted core |
| Bench network impedance peak, with over without the macro, both peaks on a fine sweep | every corner and range point, both crossings and their range points | 0.035 to 0.048 | at most 0.5 (own row at most 0.06) | extracted core |
| Supply noise under the LFSR load, with over without the macro | every corner; load: four chains of three sg13g2_inv_16 on LFSR bits 0, 4, 8 and 12, code 4 | 0.387 to 0.408 (fast) | at most 0.65 | extracted core |
| Input high-pass corner | every corner | 0.39 MHz (slow) to 0.96 MHz (fast) | at most 2 MHz | extracted core |
| Reference settling after the supply reaches 1.08 V | 1 us and 1 ms ramps, every corner | 0 us, with the final current at 1.000 of its operating point | at most 2 us | extracted core |
| Ceff at 80% of final after enable, EN and CHG from dincap_ctrl | every corner | 159.6 to 179.5 ns | at most 500 ns | extracted core, logic as transistors |
| Active part at 80% of its final value after enable, taking as final the Ceff 1.3 to 1.5 us after EN (at the slow corner Ceff is still rising then) | every corner; both crossings | 179.6 to 219.5 ns (slow); 179.7 and 359.5 ns (slow transistors, fast passives) | at most 500 ns | extracted core, logic as transistors |
| Supply current, enabled | tt | 1.32 mA | at most 4 mA | extracted core |
| Supply current, standby, worse of codes 4 and 7 | fast | 0.90 uA | at most 2 uA (budget 1.6 uA) | extracted core |
| Test mux on-resistance | every corner | 42.1 to 51.5 ohm (slow) | at most 100 ohm | extracted switches |
| Decode outputs at the wrong level | every mode, every corner | 0 | 0 | extracted switches |
| INP and INN during test-mode entry and exit | every corner | 0.201 to 0.338 V | 0 to 1.08 V | extracted core |
| VB error 320 ns after a TEST change | every corner | 0.030 mV at most | at most 1 mV | extracted core |
| Saturation margin, worst device | every corner and both crossings, codes 0, 4 and 7 | 22.2 mV (input pair, slow transistors, fast passives) | at least 0 mV | schematic |
| Saturation margin at 105 C and 1.08 V, worst device | the same | 12.8 mV (input pair, slow transistors, fast passives) | at least 0 mV | schematic |
| Model against transistors, Ceff at 50 MHz | every corner | 1.50% (fast) to 2.64% (slow) | at most 10% (own row at most 5%) | model and extracted core |
| Port impedance against the decoupling transfer, worst from 1 MHz to 1 GHz | model's own Y, macro's own Y, every corner | 7.0e-9 %, 6.2e-8 % | at most 0.01% | model, extracted core |

The standby row judges the worse of codes 4 and 7, because the fast dies trim to the upper codes. The idd testbench reads both, each 3 us after the last change of EN or TRIM. On the schematic at fast, the largest parts are Isrc's off-state leakage (0.21 uA), the tail (0.19 uA) and the port decap's gate leakage (0.17 uA) (design notes, "Standby at fast").

The margin rows are the least of six margins (tail source, pair, O1 ceiling, O1 floor, bleed and Isrc), which read device operating points that only the schematic has. The model's figures are those of the fitted Verilog-A model (`model/dincap.va`), whose parameters come from block simulations of the extracted core in the same run, with the port decap's capacitance and leakage and the gain stage's common-mode and supply terms each fitted on its own. It reads 1.5 to 2.6% above the transistors at 50 MHz, and low below 10 MHz.

## Curves

![Effective capacitance](img/ceff.png)

*Ceff = Im(Y)/omega at the port against frequency, trim code 4, extracted core at the three corners, from `signoff sim doc/plots/plots.toml ac_curves codes --corner tt,slow,fast` (from `make plots`) at commit f275738.*

Below about 5 MHz Ceff rises, since part of the supply ripple reaches the pair and the tail through their bias lines below the filter corners. That is real charge returned to the supply, but nothing is claimed for it. From about 150 MHz the amplifier's phase lag takes the active part away, and above 400 MHz Ceff settles on the port's passive part, about 5 pF, most of it Cmos.

![Passive and active parts](img/ceff_enable.png)

*Ceff at tt, trim code 4, with EN high and with EN low. With EN low OUT floats and only the passive part, Cpar and Cmos, reaches the port; the difference is the active part. From `make compare` (`signoff sim doc/plots/plots.toml compare --corner tt`) at commit f275738.*

![Port conductance](img/conductance.png)

*Re(Y) at the port, same run as the Ceff curve.*

![Bench network impedance](img/impedance.png)

*Impedance of the bench supply network (5 ohm and 680 nH in the VDD line, 10 pF to ground) with and without the macro at the three corners, same run as the Ceff curve, on the ac bench's grid of 50 points a decade.*

![Comparison with kit decap](img/compare.png)

*Impedance of the same bench network on a linear sweep in 5 kHz steps over the resonances, at tt: bare, with the macro at trim code 4, and with 338 sg13g2_decap_8 cells of the kit, which hold the same 12 pF. From `make compare` at commit f275738. The bare network peaks at 13,602 ohm at 61.03 MHz. The macro brings the peak to 597 ohm at 40.5 MHz (0.044 of it), while the kit cells leave 6,148 ohm at 41.2 MHz (0.452); the macro disabled leaves 0.547. The kit cells add capacitance and almost no loss, while the macro's active part is a capacitance in series with the amplifier's output resistance, which damps the resonance.*

![LFSR noise](img/lfsr.png)

*VDD-VSS of the bench network under four chains of three sg13g2_inv_16 driven from bits 0, 4, 8 and 12 of a 16-bit LFSR at 100 MHz, with and without the macro at code 4, tt, a 400 ns part of the 2 us window, from `signoff sim doc/plots/plots.toml lfsr_wave enable_wave --corner tt` (from `make plots`) at commit f275738.*

![Enable transient](img/enable.png)

*Ceff at 50 MHz after EN rises from 5 us of standby, read over each 20 ns tone cycle, tt, from `signoff sim doc/plots/plots.toml lfsr_wave enable_wave --corner tt` (from `make plots`) at commit f275738.*

## Area

The drawn core is five cells, shown side by side in the layout picture above. Their areas are the bounding boxes of build/layout/CELL.gds as signoff's LVS check reports them (`signoff run signoff/dincap_core.toml` in the CI run of commit 0bfa2d0). The layout picture above is drawn from the same GDS by doc/plots/core_layout.py.

| Cell | Width x height | Area |
|---|---|---|
| dincap_ref | 246.57 x 62.10 um | 15,312 um² |
| dincap_gain | 52.60 x 133.34 um | 7,014 um² |
| dincap_follower, with Cc2 | 110.64 x 27.00 um | 2,987 um² |
| dincap_switches | 23.60 x 18.80 um | 444 um² |
| dincap_decap | 24.02 x 25.63 um | 616 um² |
| Drawn core, sum of the cells | | 26,372 um² |

The MIM capacitors are square cap_cmim devices. Their sizes are those of the schematics (dincap_input and dincap_follower) and of the macro's netlist (CL), and the capacitance follows from the kit's area density of about 1.5 fF/um².

| Capacitor | Placed in | Size | Area | Capacitance |
|---|---|---|---|---|
| CL | dincap, not drawn | 36.5 x 36.5 um | 1,332 um² | 2.0 pF |
| C1 and C2 | dincap_input, not drawn | 31.6 x 31.6 um each | 999 um² each | 1.5 pF each |
| Cc2 | dincap_follower, drawn | 25.8 x 25.8 um | 666 um² | 1.0 pF |

The MIM capacitors take 3,995 um² in all, of which 3,329 um² (CL, C1 and C2) are not drawn yet and are not part of the core's area above. The port decap's 5 pF take 616 um², where the kit's MIM would take about 3,300 um² for the same capacitance; its gate oxide is the reason the port holds 5 pF at 1 GHz in a small area.

## Limits of this version

At a fixed code, Ceff at 50 MHz moves by more than the ±3% that the design aims at over the supply range in three places: at 1.08 V it reads 0.960 of its 27 C, 1.2 V value at slow and -20 C, and 0.969 and 0.962 for slow transistors with fast passives at -20 C and 105 C. The test-mode gain falls about 9% from 1.2 to 1.08 V and from 27 to -20 C at slow, from the reference current's supply and temperature slopes, and the port's passive part scales that by about 0.4 in Ceff. The design notes ("Where the drift and the hot crossing come from" and "Drift on the hybrid port") give the measurements and twenty-nine attempts. The trimmed Ceff still stays inside 10.2 to 13.8 pF at every corner, range end and crossing.

The slow die trims to 11.39 pF at its corner point, 5% below 12.0 pF, because that point (1.08 V, -20 C) is where the drift above is worst; at its range ends it reads 11.65 to 12.18 pF.

With EN low the port shows only its passive part, Cmos and Cpar, about 5.7 pF at tt: OUT floats in standby, so CL no longer reaches the port.

The drawn core takes 26,372 um², and the whole macro is not yet assembled into one layout with the MIMs over the core.
