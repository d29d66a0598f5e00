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

The tables are the ones that `signoff run` wrote for each configuration when `.ci/run` ran on a clean clone of commit 06fc567 (8 cores, 2026-12-24). The later commit changes only the priority at which `make check` starts the side configurations, and documents. The verdicts were SIGNOFF OPEN for signoff/dincap.toml (every failure is in `signoff/pending`, and the four planted faults were caught), SIGNOFF PASS for signoff/dincap_core.toml (DRC clean and LVS matched on all four drawn cells, the extracted ac row met, the layout fault caught), SIGNOFF PASS for signoff/dincap_margins.toml and SIGNOFF OPEN for signoff/dincap_crossings.toml (every failure in `signoff/pending`), and the 241 tests of `tests/` passed. Rows are held at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs), the trim rows over ten mismatch samples at each corner, and the project's own range rows at 1.08 and 1.32 V and -20 and 105 C at every corner. The crossings configuration holds ss transistors with bcs passives at 1.08 V and -20 C, and ff transistors with wcs passives at 1.32 V and 105 C, with the same range points.

In the macro's configuration the reference, gain stage, follower and switches are simulated from their extracted layouts, and the input network, the 2 pF load and the kit's logic cells stay schematic. signoff writes "on the schematic" for any row whose netlist holds a schematic cell, so the Netlist column says what was simulated. "model" rows are figures of the fitted Verilog-A model, whose parameters come from block simulations of the extracted core in the same run, and "logic" rows are the control logic's testbench, reset test and routed flow. The margin rows read device operating points, which only the schematic has.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz | at least 8 | 9.9884 | pF | fast | 9.9884 | 11.221 | extracted core | met |
| Port conductance Re(Y), least from 1 MHz to 1 GHz | at least -0.2 | 1.0564 | mS | fast | 1.0564 | 1.4848 | extracted core | met |
| Bench network impedance peak, enabled macro over no macro | at most 0.5 | 0.047595 |  | fast | 0.042894 | 0.047595 | extracted core | met |
| Effective capacitance at 1 GHz | at least 4 | -0.67759 | pF | fast | -0.67759 | -0.2809 | extracted core | missed (stretch) |
| High-pass corner of the input coupling network | at most 2 | 0.89692 | MHz | fast | 0.36734 | 0.89692 | extracted core | met |
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 10.998 | pF | fast | 10.998 | 12.094 | extracted core | met |
| Effective capacitance at 50 MHz after trim, every mismatch sample | at least 10.2, at most 13.8 | 10.773 | pF | fast sample 8 | 10.773 | 12.199 | extracted core | met |
| Effective capacitance at 50 MHz before trim, trim code 4 (reported) | no limit | 12.487 | pF | tt | 10.772 | 13.082 | extracted core | measured (stretch) |
| Relative spread of the untrimmed effective capacitance over mismatch (reported) | no limit | 0.021284 |  | tt, sigma/mean of 10 samples | 0.021284 | 0.021284 | extracted core | measured (stretch) |
| Peak-to-peak VDD-VSS noise under the LFSR load, macro over no macro | at most 0.65 | 0.53897 |  | fast | 0.49802 | 0.53897 | extracted core | met |
| Peak-to-peak VDD-VSS noise ratio at the typical corner | at most 0.65 | 0.50732 |  | tt | 0.50732 | 0.50732 | extracted core | met |
| Reference within 5% of final, after the supply reaches 1.08 V, for 1 us and 1 ms ramps | at most 2 | 0 | us | tt tramp=1e-06 | 0 | 0 | extracted core | met |
| Effective capacitance at 80% of its final value after enable | at most 500 | 179.72 | ns | fast | 179.49 | 179.72 | extracted core | met |
| Supply current, enabled | at most 4 | 2.2691 | mA | tt | 2.2691 | 2.2691 | extracted core | met |
| Supply current, disabled | at most 2 | 1.0954 | uA | fast | 1.0954 | 1.0954 | extracted core | met |
| Model against transistors, effective capacitance at 50 MHz | at most 10 | 5.294 | % | slow | 3.591 | 5.294 | model and extracted core | met |
| Self-checking bench failures of the control logic | at most 0 | 0 |  | tt | 0 | 0 | logic | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | logic | met |
| Worst setup and hold slack at the slow corner, routed | at least 0 | 0.3901 | ns | tt | 0.3901 | 0.3901 | logic | met |
| Worst setup and hold slack at the fast corner, routed | at least 0 | 0.1002 | ns | tt | 0.1002 | 0.1002 | logic | met |
| Routing, DRC and antenna violations of the routed control logic | at most 0 | 0 |  | tt | 0 | 0 | logic | met |
| Effective capacitance, least from 5 to 100 MHz, at the ends of the supply and temperature ranges | at least 8 | 8.8469 | pF | fast temp=105 vdd=1.08 | 8.8469 | 12.746 | extracted core | met |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 10.2 | 9.5625 | pF | fast temp=105 vdd=1.08 | 9.5625 | 13.471 | extracted core | missed |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at most 13.8 | 13.471 | pF | slow temp=105 vdd=1.32 | 9.5625 | 13.471 | extracted core | met |
| Test mux on-resistance from VDD to the coupling capacitor | at most 100 | 55.548 | ohm | slow | 33.233 | 55.548 | extracted core | met |
| Decode outputs at the wrong level, over every mode | at most 0 | 0 |  | tt | 0 | 0 | extracted core | met |
| Lowest INP over test-mode entry and exit | at least 0 | 0.15854 | V | slow | 0.15854 | 0.28278 | extracted core | met |
| Highest INP over test-mode entry and exit | at most 1.08 | 0.33031 | V | fast | 0.20623 | 0.33031 | extracted core | met |
| VB away from its final value 320 ns after a TEST change | at most 1 | 0.035691 | mV | fast | 0.01522 | 0.035691 | extracted core | met |
| Model in the bench network against the decoupling transfer with the model's own admittance, worst from 1 MHz to 1 GHz | at most 0.01 | 6.2e-09 | % | fast | 5.19e-09 | 6.2e-09 | model | met |
| Transistor macro in the bench network against the decoupling transfer with its own admittance, worst from 1 MHz to 1 GHz | at most 0.01 | 3.92e-08 | % | fast | 3.57e-08 | 3.92e-08 | extracted core | met |
| Trim steps over which the fitted model's Ceff at 50 MHz does not rise | at most 0 | 0 |  | tt | 0 | 0 | model | met |
| Ceff at 20 MHz for a 30 mV droop amplitude over its small-signal value, trim code 4 | at least 0.95 | 0.90101 |  | slow | 0.90101 | 0.94625 | extracted core | missed |
| Ceff at 50 MHz for a 30 mV droop amplitude over its small-signal value, trim code 4 | at least 0.95 | 0.88723 |  | slow | 0.88723 | 0.94017 | extracted core | missed |
| Ceff at 20 MHz for a 30 mV droop amplitude over its small-signal value, at the ends of the supply and temperature ranges | at least 0.95 | 0.90101 |  | slow temp=-20 vdd=1.08 | 0.90101 | 0.95089 | extracted core | missed |
| Ceff at 50 MHz for a 30 mV droop amplitude over its small-signal value, at the ends of the supply and temperature ranges | at least 0.95 | 0.88723 |  | slow temp=-20 vdd=1.08 | 0.88723 | 0.94116 | extracted core | missed |
| Ceff at 20 MHz for a 1 mV droop amplitude over its small-signal value: the bench reads the small-signal value | at least 0.99, at most 1.01 | 1.0003 |  | fast | 1.0001 | 1.0003 | extracted core | met |
| Ceff at 50 MHz for a 1 mV droop amplitude over its small-signal value: the bench reads the small-signal value | at least 0.99, at most 1.01 | 1.0003 |  | fast | 1.0001 | 1.0003 | extracted core | met |
| Reference current after the supply ramp over its operating-point value at the full supply, for 1 us and 1 ms ramps | at least 0.9, at most 1.1 | 1 |  | fast tramp=1e-06 | 1 | 1 | extracted core | met |
| Trimmed effective capacitance at 50 MHz of the nominal typical die, within 3% of 12.0 pF | at least 11.64, at most 12.36 | 11.991 | pF | tt | 11.991 | 11.991 | extracted core | met |

Crossings (signoff/dincap_crossings.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 10.171 | pF | slow_passives_bcs | 10.171 | 12.628 | extracted core | missed |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 10.2, at most 13.8 | 8.3909 | pF | slow_passives_bcs temp=105 vdd=1.08 | 8.3909 | 12.724 | extracted core | missed |
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz, trim code 4 | at least 8 | 9.6566 | pF | slow_passives_bcs | 9.6566 | 11.564 | extracted core | met |
| Effective capacitance, least from 5 to 100 MHz, at the ends of the supply and temperature ranges | at least 8 | 7.4691 | pF | slow_passives_bcs temp=105 vdd=1.08 | 7.4691 | 11.564 | extracted core | missed |

Drawn core (signoff/dincap_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz, drawn core extracted | at least 8 | 9.9884 | pF | fast | 9.9884 | 11.221 | extracted core | met |

Saturation margins (signoff/dincap_margins.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Tail source above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 5.4746 | mV | slow | 5.4746 | 115.22 | schematic | met |
| Tail cascode above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 30.89 | mV | fast | 30.89 | 63.368 | schematic | met |
| Input pair above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 11.923 | mV | slow | 11.923 | 44.082 | schematic | met |
| O1 below the cascode's saturation limit, worst of codes 0, 4 and 7 | at least 0 | 16.267 | mV | fast | 16.267 | 158.81 | schematic | met |
| Cascode source above the bleed's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 267.39 | mV | fast | 267.39 | 504.59 | schematic | met |
| VDD-OUT above Isrc's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 47.098 | mV | slow | 47.098 | 172.6 | schematic | met |

Rows that are not met or not built stand in `signoff/pending` with their reasons. The trimmed Ceff at fast process, 105 C and 1.08 V reads 9.56 pF against 10.2, with five recorded attempts in the design notes. Slow transistors with fast passives trim to 10.17 pF at their corner point and 8.39 pF at 105 C and 1.08 V, where their least Ceff untrimmed is 7.47 pF, because the trim reads the voltage gain and the MIM's spread passes into Ceff. Under a 30 mV droop Ceff falls to 0.887 to 0.951 of its small-signal value, against the 0.95 of the linear-range rows. The whole macro is not yet drawn as one layout. The stretch row at 1 GHz is printed and gates nothing.

## Production trim

The trim is set once per die at 27 C and 1.2 V. The trim script in `trim/` reads the test-mode gain from TIN to ATEST at each of the eight codes and picks the code nearest a target gain. The gain cannot see CL, so the tester also supplies the die's MIM reading: the capacitance at 27 C of a cap_cmim test structure drawn like CL (36.5 × 36.5 um, 2.0042 pF at the typical corner). The script scales its target with the ratio m of that reading to 2.0042 pF, so that the trimmed Ceff does not follow the MIM's ±10% spread, and it refuses a ratio outside 0.7 to 1.3. The trim is budgeted for a reading error of 2%. The datasheet's "Trim procedure" gives the sequence and the target equation.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, then runs the ac and lfsr benches at tt and prints their figures |
| `make check` | the test command: netlists, draws the core (`make layout`), `make rules`, `signoff run` on each configuration in `signoff/`, then the Python tests |
| `make layout` | runs the Magic script of each core cell and writes `build/layout/CELL.gds`, with the resistor markers that Magic leaves off added by `layout/gds_fixup.py` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn GDS of the core cells with `layout/rules.py`, apart from the kit's DRC deck |
| `make ctrl` | synthesises `rtl/dincap_ctrl.sv` to sg13g2 cells with Yosys and writes `build/ctrl/dincap_ctrl.spice` for the enable bench; the netlisting step of `make` and `make check` builds it too |
| `make flow` | runs the stock OpenROAD flow on the control logic in a copy under `build/flow` and prints its slack and violations |
| `make plots` | redraws the datasheet curves and the core layout picture in `doc/img/` |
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

The CI run of commit 0e835c7 on a clean clone with an empty HOME took 24.0 minutes of wall time on 8 cores (`make check` 1437 s), with 169 minutes of user CPU time in its own processes. The CI runs of commits cf7e324 and 06fc567 took 31.2 and 31.9 minutes, before the enable bench's standby was cut from 5 us to 0.6 us (doc/design_notes.md, "Standby part of the enable bench"). Every ngspice run uses one thread.

`make check` runs the configurations side by side, each into its own log under build/check. The macro's configuration runs one and a half times as many runs as there are cores, because signoff splits its cores among the four planted faults, and the others run two at a time at a lower priority. Signoff queues the enable runs behind the 33 trim runs, the LFSR runs and the start-up runs in the order of the specification's rows, so they start about 7 minutes in, and the one at the slow corner (about 14 minutes of CPU under load) still ends last among the macro's rows.

`.ci/run` ends by printing the CPU time of the whole run (bash's `times`) and the table below, which `python3 -m spicerun.cpu build/signoff` sums from the run folders. The command benches log ngspice's CPU time after each deck, and most decks print ngspice's analysis time, which grows when the machine is loaded (the enable run at slow took 483 s alone and 835 s in this CI run). The ac, idd, startup and compression decks print neither, so their figure is the wall time of the run's log ("wall"). The table is from the CI run of commit 0e835c7.

| Bench (run folder) | Runs | Total minutes | Mean s | Largest s | Source |
|---|---|---|---|---|---|
| dincap/faults | 4 | 7.0 | 104 | 261 | mixed |
| dincap/faults/injector_drain_on_vn/run/spec/startup | 6 | 1.9 | 19 | 51 | wall |
| dincap/faults/late_charge_release/run/spec/logic | 1 | 1.4 | 82 | 82 | cpu |
| dincap/faults/swapped_pair_gates/run/spec/ac | 3 | 0.2 | 4 | 5 | wall |
| dincap/faults/swapped_trim_weights/run/spec/model | 3 | 4.4 | 87 | 96 | cpu |
| dincap/spec/ac | 15 | 1.6 | 6 | 9 | wall |
| dincap/spec/compression | 15 | 22.4 | 89 | 104 | wall |
| dincap/spec/enable | 3 | 36.3 | 725 | 835 | cpu |
| dincap/spec/flow | 1 | 1.8 | 110 | 110 | wall |
| dincap/spec/idd | 2 | 0.5 | 16 | 16 | wall |
| dincap/spec/input | 3 | 0.1 | 2 | 2 | cpu |
| dincap/spec/lfsr | 3 | 41.0 | 820 | 830 | cpu |
| dincap/spec/logic | 1 | 1.7 | 101 | 101 | cpu |
| dincap/spec/model | 3 | 5.0 | 101 | 114 | cpu |
| dincap/spec/startup | 6 | 3.1 | 31 | 83 | wall |
| dincap/spec/switches | 3 | 0.2 | 4 | 4 | cpu |
| dincap/spec/testmode | 3 | 2.5 | 50 | 53 | cpu |
| dincap/spec/trim | 45 | 67.1 | 89 | 107 | cpu |
| dincap_core/faults | 1 | 1.7 | 101 | 101 | wall |
| dincap_core/spec/ac | 3 | 1.9 | 39 | 42 | wall |
| dincap_crossings/spec/ac | 10 | 0.4 | 3 | 3 | wall |
| dincap_crossings/spec/trim | 10 | 13.4 | 81 | 104 | cpu |
| dincap_margins/spec/margin | 3 | 0.0 | 0 | 0 | cpu |

Before the trim bench took the logic through d_cosim, each trim run first simulated dincap_ctrl's transistor netlist, and the CI run of commit bcf91bc took 60.7 minutes and 445 CPU minutes.
