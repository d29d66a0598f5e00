# Dincap datasheet

Dincap is an active decoupling capacitor for a 1.2 V core supply on IHP SG13G2. Placed across VDD and VSS, it presents about 12 pF of effective capacitance from 5 to 100 MHz, which is what a passive MIM decap of six times its load would give. All figures here are from the schematic, simulated in ngspice 45 with the kit's models and estimated wire loads. No layout exists yet.

## How it works

A droop on VDD reaches the amplifier input through a 1.5 pF MIM capacitor (INP), while the other input (INN) is coupled to VSS the same way. Both inputs are biased through rhigh resistors, which puts the high-pass corner near 0.55 MHz. A PMOS pair with cascodes, loaded by rppd resistors to VSS, turns the droop into a rise of O1. O1 drives the gate of a PMOS source follower through a 1 pF MIM capacitor, and the follower drives the lower plate of the 2 pF load CL, whose upper plate is on VDD. When VDD droops by d, OUT rises by G·d, so CL takes (1 + G)·d and gives that charge back to VDD.

The bias comes from a PMOS beta multiplier whose gm is set by an rppd resistor, like the load resistors, so the stage gain holds over process and temperature. Every current source gets its own gate line, filtered to its own rail, so that its VGS does not follow the signal. Replica chains set the input bias (VB), the cascode gate (VCAS) and the follower gate (VBF). A common-mode servo made of the bleed transistors and two sense resistors holds O1 and O2 at the bleed's VGS.

![Effective capacitance](img/ceff.png)

Below 5 MHz at tt and fast, the Isrc output conductance times the phase-led output swing shows up as a large Ceff. It is real charge delivered to the supply, but nothing is claimed for it. Above about 400 MHz the amplifier's phase lag turns Ceff negative, while Re(Y) stays positive and damps the supply network.

![Port conductance](img/conductance.png)

![Bench network impedance](img/impedance.png)

## Operation

| Mode | EN | TEST | CHG | Behaviour |
|---|---|---|---|---|
| Standby | 0 | x | x | every bias line at its off rail, no resistor path across the supply |
| Enable | 1 | 0 | 1 for 160 ns | coupling networks, bias filters and the O1 servo are charged |
| Normal | 1 | 0 | 0 | active decoupling |
| Test | 1 | 1 | 1 for 160 ns after each TEST or TRIM change | input from TIN, OUT on ATEST |

CHG must be high for 160 ns after every enable, TEST change and TRIM load, and should rise one 10 ns cycle before a TEST change. TIN must idle at the VDD level.

## Trim

The gain is trimmed once in production. With the macro in test mode at 27 C and 1.2 V, a 10 MHz tone is applied to TIN through 50 ohm and the gain is read at ATEST for each of the eight codes, in one sweep with a CHG pulse after each load. The script in `trim/` picks the code whose gain is nearest -6.89 (the output is inverted), which is the test-mode gain that gives 11.9 pF at tt. The code is then held over supply and temperature. The trim scales the tail current from 0.6 to 1.3 times its code 4 value.

![Trim](img/trim.png)

## Characteristics

Figures from the signoff run named in the README, trim code 4 unless a row says trimmed.

| Parameter | Condition | Value | Limit |
|---|---|---|---|
| Ceff, least from 5 to 100 MHz | every corner | 9.13 pF | at least 8 pF |
| Ceff at 50 MHz after trim | every corner and ten mismatch samples | 10.40 to 12.20 pF | 10.2 to 13.8 pF |
| Ceff at 50 MHz, untrimmed | tt | 11.98 pF | reported |
| Re(Y), least from 1 MHz to 1 GHz | every corner | 1.41 mS | at least -0.2 mS |
| Network impedance peak, with over without | every corner | 0.037 | at most 0.5 |
| Supply noise under the LFSR load, with over without | every corner | 0.48 to 0.52 | at most 0.65 |
| Input high-pass corner | every corner | 0.37 to 0.96 MHz | at most 2 MHz |
| Reference settling after the supply reaches 1.08 V | 1 us and 1 ms ramps | 0.19 us | at most 2 us |
| Ceff at 80% after enable | every corner | 170 to 370 ns | at most 500 ns |
| Supply current, enabled | tt | 2.38 mA | at most 4 mA |
| Supply current, standby | fast, 105 C | 1.59 uA | at most 2 uA |
| Ceff at 1 GHz | every corner | about 0 pF | stretch goal 4 pF |

## Limits of this version

At fast process and 105 C with the supply at 1.08 V, which is not one of the signed-off corners, the least Ceff from 5 to 100 MHz is 7.5 pF, below 8 pF. The tail, pair and cascode then take too much of the supply for O1 to sit inside its window (see the design notes). The control logic that sequences EN, CHG, TEST and TRIM is not part of this version, so every sequence above is driven by the testbenches.

## Area

The MIM capacitors take about 3,700 um2 (CL 1,330, the two Cc 1,000 each, Cc2 670). The core is not drawn yet.
