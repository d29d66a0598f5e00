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
| TIN | analog in | 10 MHz test tone through 50 ohm, idles at VDD |
| ATEST | analog out | test output to a pad (2 pF, 1 Mohm) |

The SPICE port order is `VDD VSS EN TEST CHG TRIM0 TRIM1 TRIM2 TIN ATEST`.

## Run time

The CI run of commit 6160772 on a clean clone with an empty HOME took 24.4 minutes of wall time on 8 cores (`make check` 1460 s), with 168 minutes of user CPU time in its own processes. The CI run of commit 3f857c8, which changes only a test file's blank lines and a schematic label after it, took 25.6 minutes (`make check` 1532 s) and 176 CPU minutes, with every value the same. The CI run of commit 0f8437c before it took 32.3 minutes and 201 CPU minutes, because the enable run at slow took 1347 s with the default sparse solver (design notes, "Enable testbench slowed by the sparse solver"), and the CI run of commit ee87867, before the follower change, 22.5 minutes. Signoff queues the enable runs behind the 33 trim runs, the LFSR runs and the start-up runs in the order of the specification's rows. Every ngspice run uses one thread.

`make check` runs the configurations side by side, each into its own log under build/check. The macro's configuration runs one and a half times as many runs as there are cores, because signoff splits its cores among the four planted faults, and the others run two at a time at a lower priority.

`.ci/run` ends by printing the CPU time of the whole run (bash's `times`) and the table below, which `python3 -m spicerun.cpu build/signoff` sums from the run folders. The command benches log ngspice's CPU time after each deck, and most decks print ngspice's analysis time, which grows when the machine is loaded. The ac, idd, startup and compression decks print neither, so their figure is the wall time of the run's log ("wall"). The table is from the CI run of commit 6160772.

| Bench (run folder) | Runs | Total minutes | Mean s | Largest s | Source |
|---|---|---|---|---|---|
| dincap/faults | 4 | 6.5 | 97 | 236 | mixed |
| dincap/faults/injector_drain_on_vn/run/spec/startup | 6 | 1.9 | 19 | 55 | wall |
| dincap/faults/late_charge_release/run/spec/logic | 1 | 1.3 | 76 | 76 | cpu |
| dincap/faults/swapped_pair_gates/run/spec/ac | 3 | 0.2 | 4 | 5 | wall |
| dincap/faults/swapped_trim_weights/run/spec/model | 3 | 3.9 | 79 | 80 | cpu |
| dincap/spec/ac | 15 | 1.5 | 6 | 9 | wall |
| dincap/spec/compression | 15 | 25.0 | 100 | 113 | wall |
| dincap/spec/drift | 15 | 0.6 | 2 | 4 | cpu |
| dincap/spec/enable | 3 | 28.0 | 561 | 597 | cpu |
| dincap/spec/flow | 1 | 1.8 | 108 | 108 | wall |
| dincap/spec/idd | 2 | 0.4 | 12 | 15 | wall |
| dincap/spec/input | 3 | 0.1 | 1 | 1 | cpu |
| dincap/spec/lfsr | 3 | 43.7 | 874 | 886 | cpu |
| dincap/spec/logic | 1 | 1.6 | 97 | 97 | cpu |
| dincap/spec/model | 3 | 4.7 | 95 | 95 | cpu |
| dincap/spec/startup | 6 | 3.6 | 36 | 107 | wall |
| dincap/spec/switches | 3 | 0.3 | 6 | 6 | cpu |
| dincap/spec/testmode | 3 | 3.5 | 69 | 74 | cpu |
| dincap/spec/trim | 45 | 66.3 | 88 | 99 | cpu |
| dincap_core/faults | 1 | 2.0 | 118 | 118 | wall |
| dincap_core/spec/ac | 3 | 2.0 | 40 | 47 | wall |
| dincap_crossings/spec/ac | 10 | 0.7 | 4 | 5 | wall |
| dincap_crossings/spec/drift | 10 | 0.2 | 1 | 2 | cpu |
| dincap_crossings/spec/trim | 10 | 13.4 | 81 | 99 | cpu |
| dincap_margins/spec/margin | 3 | 0.0 | 0 | 0 | cpu |

Before the trim bench took the logic through d_cosim, each trim run first simulated dincap_ctrl's transistor netlist, and the CI run of commit bcf91bc took 60.7 minutes and 445 CPU minutes.
