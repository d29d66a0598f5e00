# Dincap

Dincap is an active decoupling capacitor for the 1.2 V core supply of IHP SG13G2 digital tiles. It sits across VDD and VSS as a hard macro and looks like about 12 pF from 5 to 100 MHz while it holds only 2 pF of MIM load and 5 pF of MOS gate capacitance. An amplifier senses VDD-VSS through MIM coupling capacitors and drives the lower plate of the load, whose upper plate is on VDD, so a droop of d puts (1 + G)·d across the load, and a PMOS decap cell sits across the port beside it. The port sees Ceff = Cpar + Cmos + CL·(1 + G): the active part carries the band and damps the supply network, and Cmos holds the port above 4 pF at 1 GHz, where the amplifier's phase lag takes the active part away. A 3-bit trim, set once in production from a test-mode reading, keeps G near 2.2.

```
                                   input network             gain stage                     follower                 load
 VDD ──────────────────────────── C1 ──┬── INP ─┐                                             VDD ── Isrc ──┐
                                rhigh to VB     ├─ PMOS pair + cascodes ── O1 ──||── G ── PMOS follower ──┴── OUT ── CL ── VDD
 TOP ─┬─ MNTOP to VSS (TEST low) C2 ──┬── INN ─┘  rppd loads to VSS,       Cc2   rhigh to VBF  drain to VSS    │
 TIN ─┘  T-gate (TEST high)     rhigh to VB       bleed with CM servo                                 ATEST ◄─ T-gate (TEST)
 VDD ── port decap: PMOS gate on VSS, source, drain and well on VDD (Cmos, about 5 pF)
 reference: PMOS beta multiplier (Rs in rppd), start-up, EN power-down, 3-bit trimmed tail mirror, VB/VCAS/VBF replicas
```

The leaf cells are xschem schematics in `xschem/`, one block a file. `spice/dincap_core.spice` holds the reference, gain stage, follower, switches and port decap, and `spice/dincap.spice` adds the input network and the 2 pF load. Those five core cells are drawn by one Magic script each in `layout/`, and every bench simulates their extracted layout, while the input network and the load stay schematic. The datasheet is `doc/datasheet.md`, the review table `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Results

The tables are the ones that `signoff run` wrote for each configuration when `.ci/run` ran on a clean clone of commit 5b1a9c5 (8 cores, 2026-12-26, exit 0), on the hybrid port: the port decap cell, the gain stage with G near 2.2, the test tone on C2's lower plate and the trim target with Cmos. Every value in them is the same as in the CI runs of commits c2163ce, 0bfa2d0 and 2094d0e; since then only the wording of the enable_active row changed. The verdicts were SIGNOFF OPEN for signoff/dincap.toml and signoff/dincap_crossings.toml (every failure is in `signoff/pending`), SIGNOFF PASS for signoff/dincap_core.toml (DRC clean and LVS matched on all five drawn cells, the extracted ac rows met, both layout faults caught) and for signoff/dincap_margins.toml. The four planted faults of the macro's configuration were caught and the 363 tests of `tests/` passed. Rows are held at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs), the trim rows over ten mismatch samples at each corner, and the project's own range rows at 1.08 and 1.32 V and -20 and 105 C at every corner. The crossings configuration holds ss transistors with bcs passives at 1.08 V and -20 C, and ff transistors with wcs passives at 1.32 V and 105 C, with the same range points.

In the macro's configuration the reference, gain stage, follower, switches and port decap are simulated from their extracted layouts, and the input network, the 2 pF load and the kit's logic cells stay schematic, which is why signoff writes "on the schematic" in the status of every row. Model rows are figures of the fitted Verilog-A model, logic rows are the control logic's testbench, reset test and routed flow, and the margin rows read device operating points of the schematic.

Macro (signoff/dincap.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz | at least 8 | 11.353 | pF | fast | 11.353 | 11.743 | met on the schematic |
| Port conductance Re(Y), least from 1 MHz to 1 GHz | at least -0.2 | 0.58975 | mS | fast | 0.58975 | 0.72842 | met on the schematic |
| Bench network impedance peak, enabled macro over no macro | at most 0.5 | 0.047222 |  | slow | 0.041759 | 0.047222 | met on the schematic |
| Effective capacitance at 1 GHz | at least 4 | 5.1486 | pF | tt | 5.1486 | 5.2593 | met on the schematic (stretch) |
| High-pass corner of the input coupling network | at most 2 | 0.9609 | MHz | fast | 0.38667 | 0.9609 | met on the schematic |
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 11.392 | pF | slow | 11.392 | 12.185 | met on the schematic |
| Effective capacitance at 50 MHz after trim, every mismatch sample | at least 10.2, at most 13.8 | 11.092 | pF | slow sample 3 | 11.092 | 12.341 | met on the schematic |
| Effective capacitance at 50 MHz before trim, trim code 4 (reported) | no limit | 12.413 | pF | tt | 11.857 | 12.413 | measured on the schematic (stretch) |
| Relative spread of the untrimmed effective capacitance over mismatch (reported) | no limit | 0.011113 |  | tt, sigma/mean of 10 samples | 0.011113 | 0.011113 | measured on the schematic (stretch) |
| Peak-to-peak VDD-VSS noise under the LFSR load, macro over no macro | at most 0.65 | 0.40779 |  | fast | 0.3867 | 0.40779 | met on the schematic |
| Peak-to-peak VDD-VSS noise ratio at the typical corner | at most 0.65 | 0.38871 |  | tt | 0.38871 | 0.38871 | met on the schematic |
| Reference within 5% of final, after the supply reaches 1.08 V, for 1 us and 1 ms ramps | at most 2 | 0 | us | tt tramp=1e-06 | 0 | 0 | met on the schematic |
| Effective capacitance at 80% of its final value after enable | at most 500 | 179.49 | ns | slow | 159.64 | 179.49 | met on the schematic |
| Supply current, enabled | at most 4 | 1.3162 | mA | tt | 1.3162 | 1.3162 | met on the schematic |
| Supply current, disabled | at most 2 | 0.89987 | uA | fast | 0.89987 | 0.89987 | met on the schematic |
| Model against transistors, effective capacitance at 50 MHz | at most 10 | 2.644 | % | slow | 1.498 | 2.644 | met on the schematic |
| Self-checking bench failures of the control logic | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst setup and hold slack at the slow corner, routed | at least 0 | 0.3901 | ns | tt | 0.3901 | 0.3901 | met |
| Worst setup and hold slack at the fast corner, routed | at least 0 | 0.1002 | ns | tt | 0.1002 | 0.1002 | met |
| Routing, DRC and antenna violations of the routed control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Effective capacitance, least from 5 to 100 MHz, at the ends of the supply and temperature ranges | at least 8 | 11.055 | pF | fast temp=105 vdd=1.08 | 11.055 | 12.321 | met on the schematic |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 10.2 | 11.392 | pF | slow temp=-20 vdd=1.08 | 11.392 | 12.245 | met on the schematic |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at most 13.8 | 12.245 | pF | fast temp=-20 vdd=1.32 | 11.392 | 12.245 | met on the schematic |
| Test mux on-resistance from VDD to the coupling capacitor | at most 100 | 51.522 | ohm | slow | 42.131 | 51.522 | met |
| Decode outputs at the wrong level, over every mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lowest INP over test-mode entry and exit | at least 0 | 0.21227 | V | slow | 0.21227 | 0.32373 | met on the schematic |
| Highest INP over test-mode entry and exit | at most 1.08 | 0.32736 | V | fast | 0.21523 | 0.32736 | met on the schematic |
| Lowest INN over test-mode entry and exit | at least 0 | 0.20094 | V | slow | 0.20094 | 0.31763 | met on the schematic |
| Highest INN over test-mode entry and exit | at most 1.08 | 0.33795 | V | fast | 0.22282 | 0.33795 | met on the schematic |
| VB away from its final value 320 ns after a TEST change | at most 1 | 0.029525 | mV | fast | 0.0050505 | 0.029525 | met on the schematic |
| Model in the bench network against the decoupling transfer with the model's own admittance, worst from 1 MHz to 1 GHz | at most 0.01 | 7e-09 | % | fast | 4.79e-09 | 7e-09 | met on the schematic |
| Transistor macro in the bench network against the decoupling transfer with its own admittance, worst from 1 MHz to 1 GHz | at most 0.01 | 6.2e-08 | % | slow | 5.83e-08 | 6.2e-08 | met on the schematic |
| Model against transistors, effective capacitance at 50 MHz, with the decap cell and the gain stage's common-mode terms fitted | at most 5 | 2.644 | % | slow | 1.498 | 2.644 | met on the schematic |
| Trim steps over which the fitted model's Ceff at 50 MHz does not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V | at least 0.97, at most 1.03 | 0.95984 |  | slow | 0.95984 | 1 | missed on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 0.97, at most 1.03 | 0.95984 |  | slow temp=-20 vdd=1.08 | 0.95984 | 1.0257 | missed on the schematic |
| Temperature of the drift bench's reference run, read from a resistor with a known coefficient | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the drift bench's reference run | at least 1.199, at most 1.201 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| In-use gain at 10 MHz over the test-mode gain at the same code, least over the eight codes | at least 0.97 | 0.97705 |  | slow temp=27 vdd=1.2 | 0.97705 | 0.98084 | met on the schematic |
| In-use gain at 10 MHz over the test-mode gain at the same code, largest over the eight codes | at most 1.03 | 1.0061 |  | slow temp=27 vdd=1.2 | 0.99813 | 1.0061 | met on the schematic |
| Test-mode gain at code 6 over that at code 1 | at least 1.45 | 1.5958 |  | fast temp=27 vdd=1.2 | 1.5958 | 1.6809 | met on the schematic |
| In-use gain over the test-mode gain, least over the eight codes, every mismatch sample | at least 0.97 | 0.97557 |  | tt temp=27 vdd=1.2 sample 3 | 0.97557 | 0.98135 | met on the schematic |
| In-use gain over the test-mode gain, largest over the eight codes, every mismatch sample | at most 1.03 | 1.0036 |  | tt temp=27 vdd=1.2 sample 5 | 1.0009 | 1.0036 | met on the schematic |
| Test-mode gain at code 6 over that at code 1, every mismatch sample | at least 1.45 | 1.6246 |  | tt temp=27 vdd=1.2 sample 5 | 1.6246 | 1.6601 | met on the schematic |
| Ceff at 20 MHz for a 30 mV droop amplitude over its small-signal value, trim code 4 | at least 0.95 | 0.99366 |  | fast | 0.99366 | 0.9955 | met on the schematic |
| Ceff at 50 MHz for a 30 mV droop amplitude over its small-signal value, trim code 4 | at least 0.95 | 0.99373 |  | slow | 0.99373 | 0.99541 | met on the schematic |
| Ceff at 20 MHz for a 30 mV droop amplitude over its small-signal value, at the ends of the supply and temperature ranges | at least 0.95 | 0.99363 |  | fast temp=105 vdd=1.08 | 0.99363 | 0.99554 | met on the schematic |
| Ceff at 50 MHz for a 30 mV droop amplitude over its small-signal value, at the ends of the supply and temperature ranges | at least 0.95 | 0.99373 |  | slow temp=-20 vdd=1.08 | 0.99373 | 0.99556 | met on the schematic |
| Ceff at 20 MHz for a 1 mV droop amplitude over its small-signal value: the bench reads the small-signal value | at least 0.99, at most 1.01 | 1.0003 |  | tt | 1.0003 | 1.0003 | met on the schematic |
| Ceff at 50 MHz for a 1 mV droop amplitude over its small-signal value: the bench reads the small-signal value | at least 0.99, at most 1.01 | 1.0003 |  | tt | 1.0003 | 1.0003 | met on the schematic |
| Reference current after the supply ramp over its operating-point value at the full supply, for 1 us and 1 ms ramps | at least 0.9, at most 1.1 | 1 |  | fast tramp=1e-06 | 1 | 1 | met on the schematic |
| Trimmed effective capacitance at 50 MHz of the nominal typical die, within 3% of 12.0 pF | at least 11.64, at most 12.36 | 11.988 | pF | tt | 11.988 | 11.988 | met on the schematic |
| In-use gain at 10 MHz, 27 C and 1.2 V over the test-mode reading, same die and picked code, in size | at least 0.97, at most 1.03 | 1.0103 |  | slow | 1.0065 | 1.0103 | met on the schematic |
| In-use gain at 10 MHz, 27 C and 1.2 V over the test-mode reading, same die and picked code, every mismatch sample | at least 0.97, at most 1.03 | 1.0237 |  | tt sample 9 | 0.98746 | 1.0237 | met on the schematic |
| Trim code picked at 27 C and 1.2 V, with a code to spare at each end | at least 1, at most 6 | 2 |  | slow | 2 | 5 | met on the schematic |
| Trim code picked at 27 C and 1.2 V, with a code to spare at each end, every mismatch sample | at least 1, at most 6 | 6 |  | fast sample 3 | 2 | 6 | met on the schematic |
| Trim code of the nominal typical die | at least 3, at most 4 | 3 |  | tt | 3 | 3 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two | at least 10.2 | 11.392 | pF | slow | 11.392 | 12.185 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two | at most 13.8 | 12.484 | pF | fast | 11.392 | 12.484 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two, at the ends of the supply and temperature ranges | at least 10.2 | 11.392 | pF | slow temp=-20 vdd=1.08 | 11.392 | 12.245 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two, at the ends of the supply and temperature ranges | at most 13.8 | 12.543 | pF | fast temp=-20 vdd=1.32 | 11.392 | 12.543 | met on the schematic |
| Ceff at 50 MHz with EN high minus with EN low, trim code 4 | at least 5 | 6.0822 | pF | fast | 6.0822 | 6.7457 | met on the schematic |
| Ceff at 50 MHz with EN high minus with EN low, at the ends of the supply and temperature ranges | at least 5 | 5.7515 | pF | fast temp=105 vdd=1.08 | 5.7515 | 7.6705 | met on the schematic |
| Bench network impedance peak, enabled macro over no macro, both peaks from a fine sweep | at most 0.06 | 0.047222 |  | slow | 0.041759 | 0.047222 | met on the schematic |
| Bench network impedance peak ratio on a fine sweep, at the ends of the supply and temperature ranges | at most 0.06 | 0.047222 |  | slow temp=-20 vdd=1.08 | 0.039517 | 0.047222 | met on the schematic |
| Active part of Ceff (Ceff minus Ceff under CHG) at 80% of its value 1.3 to 1.5 us after enable, when Ceff at the slow corner is still rising | at most 500 | 219.49 | ns | slow | 179.64 | 219.49 | met on the schematic |
| Supply current, disabled, worse of codes 4 and 7, against the standby budget | at most 1.6 | 0.89987 | uA | fast | 0.89987 | 0.89987 | met on the schematic |
| Port decap capacitance Im(Y)/omega at 50 MHz, the cell alone across the port | at least 4.8 | 4.933 | pF | slow | 4.933 | 5.0496 | met |
| Port decap capacitance Im(Y)/omega at 50 MHz, the cell alone across the port | at most 5.2 | 5.0496 | pF | fast | 4.933 | 5.0496 | met |
| Port decap capacitance at 50 MHz at the ends of the supply and temperature ranges | at least 4.8 | 4.8473 | pF | slow temp=105 vdd=1.08 | 4.8473 | 5.1514 | met |
| Port decap capacitance at 50 MHz at the ends of the supply and temperature ranges | at most 5.2 | 5.1514 | pF | fast temp=-20 vdd=1.08 | 4.8473 | 5.1514 | met |

Crossings (signoff/dincap_crossings.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Active part of Ceff (Ceff minus Ceff under CHG) at 80% of its value 1.3 to 1.5 us after enable, when Ceff at the slow corner is still rising | at most 500 | 359.49 | ns | slow_passives_bcs | 179.72 | 359.49 | met on the schematic |
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 11.547 | pF | slow_passives_bcs | 11.547 | 11.802 | met on the schematic |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 10.2, at most 13.8 | 11.464 | pF | slow_passives_bcs temp=105 vdd=1.08 | 11.464 | 12.091 | met on the schematic |
| In-use gain at 10 MHz, 27 C and 1.2 V over the test-mode reading, same die and picked code, in size | at least 0.97, at most 1.03 | 1.0116 |  | fast_passives_wcs | 1.0047 | 1.0116 | met on the schematic |
| Trim code picked at 27 C and 1.2 V, with a code to spare at each end | at least 1, at most 6 | 2 |  | fast_passives_wcs | 2 | 4 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two | at least 10.2 | 11.547 | pF | slow_passives_bcs | 11.547 | 11.802 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two | at most 13.8 | 12.315 | pF | fast_passives_wcs | 11.868 | 12.315 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two, at the ends of the supply and temperature ranges | at least 10.2 | 11.464 | pF | slow_passives_bcs temp=105 vdd=1.08 | 11.464 | 12.091 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two, at the ends of the supply and temperature ranges | at most 13.8 | 12.432 | pF | slow_passives_bcs temp=105 vdd=1.32 | 11.758 | 12.432 | met on the schematic |
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz, trim code 4 | at least 8 | 11.05 | pF | slow_passives_bcs | 11.05 | 11.89 | met on the schematic |
| Effective capacitance, least from 5 to 100 MHz, at the ends of the supply and temperature ranges | at least 8 | 10.998 | pF | slow_passives_bcs temp=105 vdd=1.08 | 10.998 | 11.89 | met on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V | at least 0.97, at most 1.03 | 0.96919 |  | slow_passives_bcs | 0.96919 | 0.99849 | missed on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 0.97, at most 1.03 | 0.96216 |  | slow_passives_bcs temp=105 vdd=1.08 | 0.96216 | 1.0148 | missed on the schematic |
| Temperature of the drift bench's reference run, read from a resistor with a known coefficient | at least 26.9, at most 27.1 | 27 | C | slow_passives_bcs | 27 | 27 | met on the schematic |
| Supply of the drift bench's reference run | at least 1.199, at most 1.201 | 1.2 | V | slow_passives_bcs | 1.2 | 1.2 | met on the schematic |
| Ceff at 50 MHz with EN high minus with EN low, trim code 4 | at least 5 | 5.9155 | pF | slow_passives_bcs | 5.9155 | 7.0008 | met on the schematic |
| Bench network impedance peak, enabled macro over no macro, both peaks from a fine sweep | at most 0.06 | 0.04661 |  | fast_passives_wcs | 0.040863 | 0.04661 | met on the schematic |
| Bench network impedance peak ratio on a fine sweep, at the ends of the supply and temperature ranges | at most 0.06 | 0.047809 |  | fast_passives_wcs temp=-20 vdd=1.08 | 0.034967 | 0.047809 | met on the schematic |
| Port decap capacitance Im(Y)/omega at 50 MHz, the cell alone across the port | at least 4.8 | 4.933 | pF | slow_passives_bcs | 4.933 | 5.0496 | met |
| Port decap capacitance Im(Y)/omega at 50 MHz, the cell alone across the port | at most 5.2 | 5.0496 | pF | fast_passives_wcs | 4.933 | 5.0496 | met |
| Port decap capacitance at 50 MHz at the ends of the supply and temperature ranges | at least 4.8 | 4.8473 | pF | slow_passives_bcs temp=105 vdd=1.08 | 4.8473 | 5.1514 | met |
| Port decap capacitance at 50 MHz at the ends of the supply and temperature ranges | at most 5.2 | 5.1514 | pF | fast_passives_wcs temp=-20 vdd=1.08 | 4.8473 | 5.1514 | met |
| In-use gain at 10 MHz over the test-mode gain at the same code, least over the eight codes | at least 0.97 | 0.97245 |  | slow_passives_bcs temp=27 vdd=1.2 | 0.97245 | 0.98287 | met on the schematic |
| In-use gain at 10 MHz over the test-mode gain at the same code, largest over the eight codes | at most 1.03 | 1.0045 |  | fast_passives_wcs temp=27 vdd=1.2 | 0.99688 | 1.0045 | met on the schematic |
| Test-mode gain at code 6 over that at code 1 | at least 1.45 | 1.5814 |  | slow_passives_bcs temp=27 vdd=1.2 | 1.5814 | 1.6838 | met on the schematic |

Drawn core (signoff/dincap_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz, drawn core extracted | at least 8 | 11.353 | pF | fast | 11.353 | 11.743 | met |

Saturation margins (signoff/dincap_margins.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail source above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 136.62 | mV | slow_passives_bcs | 136.62 | 430.25 | met on the schematic |
| Input pair above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 22.209 | mV | slow_passives_bcs | 22.209 | 79.843 | met on the schematic |
| O1 below the cascode's saturation limit, worst of codes 0, 4 and 7 | at least 0 | 63.728 | mV | fast_passives_wcs | 63.728 | 220.58 | met on the schematic |
| O1 above VSS, where the cascode current O1/RL runs out, worst of codes 0, 4 and 7 | at least 0 | 88.068 | mV | fast_passives_wcs | 88.068 | 145.43 | met on the schematic |
| Cascode source above the bleed's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 216.62 | mV | fast_passives_wcs | 216.62 | 503.37 | met on the schematic |
| VDD-OUT above Isrc's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 209.26 | mV | slow_passives_bcs | 209.26 | 447.78 | met on the schematic |
| Tail source above its saturation voltage at 105 C and 1.08 V, worst of codes 0, 4 and 7 | at least 0 | 50.044 | mV | slow_passives_bcs temp=105 vdd=1.08 | 50.044 | 215.23 | met on the schematic |
| Input pair above its saturation voltage at 105 C and 1.08 V, worst of codes 0, 4 and 7 | at least 0 | 12.8 | mV | slow_passives_bcs temp=105 vdd=1.08 | 12.8 | 64.548 | met on the schematic |
| O1 below the cascode's saturation limit at 105 C and 1.08 V, worst of codes 0, 4 and 7 | at least 0 | 59.624 | mV | fast_passives_wcs temp=105 vdd=1.08 | 59.624 | 158.16 | met on the schematic |
| O1 above VSS at 105 C and 1.08 V, worst of codes 0, 4 and 7 | at least 0 | 86.142 | mV | fast_passives_wcs temp=105 vdd=1.08 | 86.142 | 156.84 | met on the schematic |
| Cascode source above the bleed's saturation voltage at 105 C and 1.08 V, worst of codes 0, 4 and 7 | at least 0 | 209.68 | mV | fast_passives_wcs temp=105 vdd=1.08 | 209.68 | 406.61 | met on the schematic |
| VDD-OUT above Isrc's saturation voltage at 105 C and 1.08 V, worst of codes 0, 4 and 7 | at least 0 | 152.13 | mV | slow_passives_bcs temp=105 vdd=1.08 | 152.13 | 294.76 | met on the schematic |

Rows that are not met or not built stand in `signoff/pending` with their reasons. Ceff at a fixed code moves more than 3% from its 27 C, 1.2 V value at 1.08 V in three places: 0.960 at slow, -20 C, and 0.969 and 0.962 for slow transistors with fast passives at -20 C and 105 C. The whole macro is not yet drawn as one layout. Every other row is met, among them the stretch row at 1 GHz (5.15 pF least), the trimmed rows at every range end (11.39 pF at worst, slow at -20 C and 1.08 V), the reading-ratio, trim-code, active-part and active-enable rows at every corner, sample and crossing, and the compression rows.

## Production trim

The trim is set once per die at 27 C and 1.2 V. The trim script in `trim/` reads the test-mode gain from TIN to ATEST at each of the eight codes and picks the code nearest a target gain. The gain cannot see CL, so the tester also supplies the die's MIM reading: the capacitance at 27 C of a cap_cmim test structure drawn like CL (36.5 × 36.5 um, 2.0042 pF at the typical corner). The script scales the load's part of its target with the ratio m of that reading to 2.0042 pF, so that the trimmed Ceff does not follow the MIM's ±10% spread (Cmos, a gate capacitance, is held apart from that scaling), and it refuses a ratio outside 0.7 to 1.3. The trim is budgeted for a reading error of 2%. The datasheet's "Trim procedure" gives the sequence and the target equation.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the core, then runs the ac and lfsr benches at tt and prints their figures |
| `make check` | the test command: netlists, draws the core (`make layout`), `make rules`, `signoff run` on each configuration in `signoff/`, then the Python tests |
| `make layout` | runs the Magic script of each core cell and writes `build/layout/CELL.gds`, with the resistor markers that Magic leaves off added by `layout/gds_fixup.py` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn GDS of the core cells with `layout/rules.py`, apart from the kit's DRC deck |
| `make ctrl` | synthesises `rtl/dincap_ctrl.sv` to sg13g2 cells with Yosys and writes `build/ctrl/dincap_ctrl.spice` for the enable bench; the netlisting step of `make` and `make check` builds it too |
| `make flow` | runs the stock OpenROAD flow on the control logic in a copy under `build/flow` and prints its slack and violations |
| `make plots` | redraws the datasheet curves and the core layout picture in `doc/img/` |
| `make compare` | sweeps the bench supply network at tt in 5 kHz steps over its resonances, bare, with the macro, with the macro disabled and with 338 kit decap cells of 12 pF, prints each impedance peak and draws `doc/img/compare.png` and `doc/img/ceff_enable.png` |
| `make crossings` | runs the short benches that have no range or crossing rows at fast process with 1.08 V, slow process with 1.32 V, and slow and fast transistors against fast and slow passives (`benches/crossings.toml`), outside CI |
| `make model-sweep` | fits the Verilog-A model at every corner, supply and temperature end and prints the model's Ceff at 50 MHz for each trim code, outside CI |
| `make model-lfsr` | runs the lfsr bench over the whole 65535-cycle pattern with the fitted model in place of the macro (`benches/records.toml`), outside CI |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make check`.

## Tools

The project needs `signoff`, the sign-off command of this machine, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in `signoff/pending`. The other tools are ngspice 45, OpenVAF (which compiles `model/dincap.va` for ngspice), xschem 3.4.7, Magic 8.3 and netgen (which signoff uses for LVS), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and Python 3.11 with numpy, pytest, matplotlib and klayout.

## Ports

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | decoupled core supply, 1.08 to 1.32 V |
| EN | in | amplifier and reference on |
| TEST | in | test mode: input from TIN, output to ATEST |
| CHG | in | fast charge of the coupling networks and bias filters, 160 ns after each enable, TEST change and TRIM load |
| TRIM0, TRIM1, TRIM2 | in | gain trim, code 4 nominal, gain rising with code |
| TIN | analog in | 10 MHz test tone through 50 ohm, idles at VSS |
| ATEST | analog out | test output to a pad (2 pF, 1 Mohm) |

The SPICE port order is `VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST`.

## Run time

The CI run of commit 5b1a9c5 on a clean clone with an empty HOME took 28.0 minutes of wall time on 8 cores (`make check` 1670 s), with 202 minutes of user and system CPU time in its own processes; the run of commit 2094d0e, with the same benches, took 24.8 minutes and 181 CPU minutes. Every ngspice run uses one thread.

`make check` runs the configurations side by side, each into its own log under build/check, all at the same priority: the macro's configuration as many runs at a time as there are cores, the crossings and core configurations a quarter as many (at least one), and the margins configuration one. signoff gives each ngspice run 30 minutes of wall time, so no configuration runs at a lower priority: the CI run of commit 0bfa2d0 (25.1 minutes) ran the crossings configuration at nice 10, and its two enable runs, about 6 minutes of analysis each unloaded, read 1434 s; in the next CI run, of commit 52c7cc4, they passed 30 minutes and gave no value, and the run failed (design notes, "Time-out of the crossings' enable runs"). In the run of commit 5b1a9c5 they read 452 s, and the longest run, the LFSR run at slow, 776 s.

`.ci/run` ends by printing the CPU time of the whole run (bash's `times`) and the table below, which `python3 -m spicerun.cpu build/signoff` sums from the run folders. The command benches log ngspice's CPU time after each deck, and most decks print ngspice's analysis time, which grows when the machine is loaded. The ac, idd, startup and compression decks print neither, so their figure is the wall time of the run's log ("wall"). The table is from the CI run of commit 5b1a9c5.

| Bench (run folder) | Runs | Total minutes | Mean s | Largest s | Source |
|---|---|---|---|---|---|
| dincap/faults | 4 | 8.4 | 126 | 292 | mixed |
| dincap/faults/injector_drain_on_vn/run/spec/startup | 6 | 2.3 | 23 | 62 | wall |
| dincap/faults/late_charge_release/run/spec/logic | 1 | 1.7 | 102 | 102 | cpu |
| dincap/faults/swapped_pair_gates/run/spec/ac | 3 | 0.4 | 8 | 11 | wall |
| dincap/faults/swapped_trim_weights/run/spec/model | 3 | 4.9 | 97 | 105 | cpu |
| dincap/spec/ac | 15 | 2.9 | 11 | 17 | wall |
| dincap/spec/compression | 15 | 15.7 | 63 | 67 | wall |
| dincap/spec/decap | 15 | 0.2 | 1 | 1 | wall |
| dincap/spec/drift | 15 | 0.2 | 1 | 2 | cpu |
| dincap/spec/enable | 3 | 24.7 | 494 | 520 | cpu |
| dincap/spec/flow | 1 | 1.9 | 113 | 113 | wall |
| dincap/spec/idd | 2 | 0.5 | 15 | 15 | wall |
| dincap/spec/input | 3 | 0.1 | 1 | 1 | cpu |
| dincap/spec/lfsr | 3 | 38.3 | 766 | 776 | cpu |
| dincap/spec/logic | 1 | 1.8 | 108 | 108 | cpu |
| dincap/spec/model | 3 | 5.4 | 108 | 121 | cpu |
| dincap/spec/reading | 13 | 0.1 | 1 | 1 | cpu |
| dincap/spec/startup | 6 | 3.0 | 30 | 93 | wall |
| dincap/spec/switches | 3 | 0.2 | 3 | 3 | cpu |
| dincap/spec/testmode | 3 | 1.8 | 37 | 39 | cpu |
| dincap/spec/trim | 45 | 68.1 | 91 | 107 | cpu |
| dincap_core/faults | 2 | 0.7 | 21 | 35 | wall |
| dincap_core/spec/ac | 3 | 0.7 | 13 | 17 | wall |
| dincap_crossings/spec/ac | 10 | 1.7 | 10 | 15 | wall |
| dincap_crossings/spec/decap | 10 | 0.2 | 1 | 2 | wall |
| dincap_crossings/spec/drift | 10 | 0.4 | 3 | 4 | cpu |
| dincap_crossings/spec/enable | 2 | 15.1 | 452 | 452 | cpu |
| dincap_crossings/spec/reading | 2 | 0.0 | 1 | 1 | cpu |
| dincap_crossings/spec/trim | 10 | 15.9 | 95 | 104 | cpu |
| dincap_margins/spec/margin | 10 | 0.0 | 0 | 0 | cpu |

Before the trim bench took the logic through d_cosim, each trim run first simulated dincap_ctrl's transistor netlist, and the CI run of commit bcf91bc took 60.7 minutes and 445 CPU minutes.
