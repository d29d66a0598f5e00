# Dincap

Dincap is an active decoupling capacitor for the 1.2 V core supply of IHP SG13G2 digital tiles. It sits across VDD and VSS as a hard macro and looks like about 12 pF from 5 to 100 MHz while it holds only 2 pF of MIM load. An amplifier senses VDD-VSS through MIM coupling capacitors and drives the lower plate of the load, whose upper plate is on VDD, so a droop of d puts (1 + G)·d across the load and the port sees Ceff = Cpar + CL·(1 + G). A 3-bit trim, set once in production from a test-mode reading, keeps G near 4.7.

```
          test mux      input network        gain stage                 follower                  load
 VDD ───┬─[mux]── Cc ──┬── INP ─┐                                           VDD ── Isrc ──┐
 TIN ───┘          rhigh to VB  ├─ PMOS pair + cascodes ── O1 ──||── G ── PMOS follower ──┴── OUT ── CL ── VDD
 VSS ──────────── Cc ──┬── INN ─┘  rppd loads to VSS,       Cc2   rhigh to VBF   drain to VSS    │
                   rhigh to VB     bleed with CM servo                                ATEST ◄─ T-gate (TEST)
 reference: PMOS beta multiplier (Rs in rppd), start-up, EN power-down, 3-bit trimmed tail mirror, VB/VCAS/VBF replicas
```

The leaf cells are xschem schematics in `xschem/`, one block a file. `spice/dincap_core.spice` holds the reference, gain stage, follower and switches, and `spice/dincap.spice` adds the input network and the 2 pF load. Those four core cells are drawn by one Magic script each in `layout/`, and every bench simulates their extracted layout, while the input network and the load stay schematic. The datasheet is `doc/datasheet.md`, the review table `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Results

Every figure below is from the schematic (no layout exists yet). The table is the one that `signoff run signoff/dincap.toml` wrote when `.ci/run` ran on a clean clone of commit e849b43 (8 cores, 2026-12-23), whose verdict was SIGNOFF OPEN. Rows are held at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs), and the trim rows over ten mismatch samples at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz | at least 8 | 9.1332 | pF | fast | 9.1332 | 9.387 | met on the schematic |
| Port conductance Re(Y), least from 1 MHz to 1 GHz | at least -0.2 | 1.4076 | mS | fast | 1.4076 | 3.213 | met on the schematic |
| Bench network impedance peak, enabled macro over no macro | at most 0.5 | 0.037216 |  | fast | 0.02891 | 0.037216 | met on the schematic |
| Effective capacitance at 1 GHz | at least 4 | -0.011991 | pF | fast | -0.011991 | 0.0090292 | missed on the schematic (stretch) |
| High-pass corner of the input coupling network | at most 2 | 0.96254 | MHz | fast | 0.37174 | 0.96254 | met on the schematic |
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 10.913 | pF | slow | 10.913 | 11.978 | met on the schematic |
| Effective capacitance at 50 MHz after trim, every mismatch sample | at least 10.2, at most 13.8 | 10.401 | pF | slow sample 6 | 10.401 | 12.196 | met on the schematic |
| Effective capacitance at 50 MHz before trim, trim code 4 (reported) | no limit | 11.978 | pF | tt | 11.28 | 11.978 | measured on the schematic (stretch) |
| Relative spread of the untrimmed effective capacitance over mismatch (reported) | no limit | 0.005767 |  | tt, sigma/mean of 10 samples | 0.005767 | 0.005767 | measured on the schematic (stretch) |
| Peak-to-peak VDD-VSS noise under the LFSR load, macro over no macro | at most 0.65 | 0.51921 |  | fast | 0.48186 | 0.51921 | met on the schematic |
| Peak-to-peak VDD-VSS noise ratio at the typical corner | at most 0.65 | 0.49822 |  | tt | 0.49822 | 0.49822 | met on the schematic |
| Reference within 5% of final, after the supply reaches 1.08 V, for 1 us and 1 ms ramps | at most 2 | 0.19048 | us | fast tramp=1e-06 | 0 | 0.19048 | met on the schematic |
| Effective capacitance at 80% of its final value after enable | at most 500 | 369.77 | ns | slow | 169.81 | 369.77 | met on the schematic |
| Supply current, enabled | at most 4 | 2.377 | mA | tt | 2.377 | 2.377 | met on the schematic |
| Supply current, disabled | at most 2 | 1.5871 | uA | fast | 1.5871 | 1.5871 | met on the schematic |
| Model against transistors, effective capacitance at 50 MHz | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench failures of the control logic | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack at the slow corner, routed | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the fast corner, routed | at least 0 |  | ns |  |  |  | not measured |
| Routing, DRC and antenna violations of the routed control logic | at most 0 |  |  |  |  |  | not measured |
| Effective capacitance, least from 5 to 100 MHz, fast process at 1.08 V | at least 8 | 7.4828 | pF | fast vdd=1.08 | 7.4828 | 7.4828 | missed on the schematic |
| Tail source above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 31.519 | mV | slow | 31.519 | 114.33 | met on the schematic |
| Input pair above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 38.096 | mV | slow | 38.096 | 65.064 | met on the schematic |
| O1 below the cascode's saturation limit, worst of codes 0, 4 and 7 | at least 0 | 38.452 | mV | fast | 38.452 | 128.97 | met on the schematic |
| O1 above the bleed's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 89.155 | mV | fast | 89.155 | 234.68 | met on the schematic |
| VDD-OUT above Isrc's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 119.24 | mV | slow | 119.24 | 170.76 | met on the schematic |
| Test mux on-resistance from VDD to the coupling capacitor | at most 100 | 55.548 | ohm | slow | 33.233 | 55.548 | met on the schematic |
| Decode outputs at the wrong level, over every mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lowest INP over test-mode entry and exit | at least 0 | 0.23173 | V | slow | 0.23173 | 0.50398 | met on the schematic |
| Highest INP over test-mode entry and exit | at most 1.08 | 0.56685 | V | fast | 0.29299 | 0.56685 | met on the schematic |
| VB away from its final value 320 ns after a TEST change | at most 1 | 0.0053594 | mV | tt | 0.002355 | 0.0053594 | met on the schematic |

Rows that are not met or not built yet stand in `signoff/pending` with their reasons. They are the Verilog-A model and its agreement row, the control logic with its bench and flow rows, the drawn core, the four planted faults, and the project's own row at fast process, 105 C and 1.08 V. The stretch row at 1 GHz is printed and gates nothing.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, then runs the ac and lfsr benches at tt and prints their figures |
| `make check` | the test command: netlists, draws the core (`make layout`), `make rules`, `signoff run` on each configuration in `signoff/`, then the Python tests |
| `make layout` | runs the Magic script of each core cell and writes `build/layout/CELL.gds`, with the resistor markers that Magic leaves off added by `layout/gds_fixup.py` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn GDS of the core cells with `layout/rules.py`, apart from the kit's DRC deck |
| `make plots` | redraws the datasheet curves and the core layout picture in `doc/img/` |
| `make crossings` | runs the short benches at fast process with 1.08 V, slow process with 1.32 V, and slow and fast transistors against fast and slow passives (`benches/crossings.toml`), outside CI |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make check`.

## Tools

The project needs `signoff`, the sign-off command of this machine, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in `signoff/pending`. The other tools are ngspice 45, xschem 3.4.7, Magic 8.3 and netgen (which signoff uses for LVS), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and Python 3.11 with numpy, pytest, matplotlib and klayout.

## Ports

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | decoupled core supply, 1.08 to 1.32 V |
| EN | in | amplifier and reference on |
| TEST | in | test mode: input from TIN, output to ATEST |
| CHG | in | fast charge of the coupling networks and bias filters, 160 ns after each enable, TEST change and TRIM load |
| TRIM0, TRIM1, TRIM2 | in | gain trim, code 4 nominal, gain rising with code |
| TIN | analog in | 10 MHz test tone through 50 ohm, idles at VDD |
| ATEST | analog out | test output to a pad (2 pF, 1 Mohm) |

The SPICE port order is `VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST`.

## Run time

That CI run took 4 min 47 s of wall time on 8 cores, of which `make check` took 285 s and the signoff spec check 281 s, with 32 min of CPU time in all. The CPU time of each bench over its three corners, measured with `signoff sim` and `/usr/bin/time` on commit e743325 (the same circuit), is below. Every ngspice run uses one thread.

| Bench | Runs | CPU time |
|---|---|---|
| trim | 3 corners and 30 mismatch samples | 918 s |
| lfsr | 3 | 334 s |
| enable | 3 | 184 s |
| startup | 6 (two ramps) | 126 s |
| testmode | 3 | 15 s |
| switches | 3 | 10 s |
| codes | 3 | 7 s |
| margin | 3 | 4 s |
| idd | 3 | 4 s |
| ac | 3 | 3 s |
| input | 3 | 2 s |

The planted fault (swapped pair gates) reruns the ceff_min row at every corner on a patched copy. It was caught, and took 2 s in that run.
