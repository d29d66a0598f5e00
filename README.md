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

The tables are the ones that `signoff run` wrote for each configuration when `.ci/run` ran on a clean clone of commit 6160772 (8 cores, 2026-12-25), on the four-high gain stage with the wider follower source. Every value in them is the same as in the CI run of commit 0f8437c before the enable testbench took the KLU solver. The verdicts were SIGNOFF OPEN for signoff/dincap.toml and signoff/dincap_crossings.toml (every failure is in `signoff/pending`), SIGNOFF PASS for signoff/dincap_core.toml (DRC clean and LVS matched on all four drawn cells, the extracted ac rows met, the layout fault caught) and for signoff/dincap_margins.toml. The four planted faults of the macro's configuration were caught and the 287 tests of `tests/` passed. Rows are held at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs), the trim rows over ten mismatch samples at each corner, and the project's own range rows at 1.08 and 1.32 V and -20 and 105 C at every corner. The crossings configuration holds ss transistors with bcs passives at 1.08 V and -20 C, and ff transistors with wcs passives at 1.32 V and 105 C, with the same range points.

In the macro's configuration the reference, gain stage, follower and switches are simulated from their extracted layouts, and the input network, the 2 pF load and the kit's logic cells stay schematic, which is why signoff writes "on the schematic" in the status of every row. Model rows are figures of the fitted Verilog-A model, logic rows are the control logic's testbench, reset test and routed flow, and the margin rows read device operating points of the schematic.

Macro (signoff/dincap.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz | at least 8 | 10.614 | pF | fast | 10.614 | 11.778 | met on the schematic |
| Port conductance Re(Y), least from 1 MHz to 1 GHz | at least -0.2 | 1.3657 | mS | fast | 1.3657 | 1.701 | met on the schematic |
| Bench network impedance peak, enabled macro over no macro | at most 0.5 | 0.038216 |  | slow | 0.035585 | 0.038216 | met on the schematic |
| Effective capacitance at 1 GHz | at least 4 | -0.52251 | pF | fast | -0.52251 | -0.062476 | missed on the schematic (stretch) |
| High-pass corner of the input coupling network | at most 2 | 0.89421 | MHz | fast | 0.36651 | 0.89421 | met on the schematic |
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 12.428 | pF | fast | 11.728 | 12.428 | met on the schematic |
| Effective capacitance at 50 MHz after trim, every mismatch sample | at least 10.2, at most 13.8 | 11.029 | pF | slow sample 6 | 11.029 | 12.571 | met on the schematic |
| Effective capacitance at 50 MHz before trim, trim code 4 (reported) | no limit | 13.329 | pF | tt | 11.693 | 14.073 | measured on the schematic (stretch) |
| Relative spread of the untrimmed effective capacitance over mismatch (reported) | no limit | 0.02063 |  | tt, sigma/mean of 10 samples | 0.02063 | 0.02063 | measured on the schematic (stretch) |
| Peak-to-peak VDD-VSS noise under the LFSR load, macro over no macro | at most 0.65 | 0.51618 |  | fast | 0.48808 | 0.51618 | met on the schematic |
| Peak-to-peak VDD-VSS noise ratio at the typical corner | at most 0.65 | 0.49434 |  | tt | 0.49434 | 0.49434 | met on the schematic |
| Reference within 5% of final, after the supply reaches 1.08 V, for 1 us and 1 ms ramps | at most 2 | 0 | us | tt tramp=1e-06 | 0 | 0 | met on the schematic |
| Effective capacitance at 80% of its final value after enable | at most 500 | 179.72 | ns | fast | 179.49 | 179.72 | met on the schematic |
| Supply current, enabled | at most 4 | 2.279 | mA | tt | 2.279 | 2.279 | met on the schematic |
| Supply current, disabled | at most 2 | 1.2855 | uA | fast | 1.2855 | 1.2855 | met on the schematic |
| Model against transistors, effective capacitance at 50 MHz | at most 10 | 7.724 | % | slow | 5.403 | 7.724 | met on the schematic |
| Self-checking bench failures of the control logic | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst setup and hold slack at the slow corner, routed | at least 0 | 0.3901 | ns | tt | 0.3901 | 0.3901 | met |
| Worst setup and hold slack at the fast corner, routed | at least 0 | 0.1002 | ns | tt | 0.1002 | 0.1002 | met |
| Routing, DRC and antenna violations of the routed control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Effective capacitance, least from 5 to 100 MHz, at the ends of the supply and temperature ranges | at least 8 | 9.7792 | pF | fast temp=105 vdd=1.08 | 9.7792 | 13.149 | met on the schematic |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 10.2 | 11.219 | pF | tt temp=105 vdd=1.08 | 11.219 | 12.9 | met on the schematic |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at most 13.8 | 12.9 | pF | slow temp=105 vdd=1.32 | 11.219 | 12.9 | met on the schematic |
| Test mux on-resistance from VDD to the coupling capacitor | at most 100 | 55.548 | ohm | slow | 33.233 | 55.548 | met |
| Decode outputs at the wrong level, over every mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lowest INP over test-mode entry and exit | at least 0 | 0.1793 | V | slow | 0.1793 | 0.32899 | met on the schematic |
| Highest INP over test-mode entry and exit | at most 1.08 | 0.37383 | V | fast | 0.22513 | 0.37383 | met on the schematic |
| VB away from its final value 320 ns after a TEST change | at most 1 | 0.029366 | mV | fast | 0.0098451 | 0.029366 | met on the schematic |
| Model in the bench network against the decoupling transfer with the model's own admittance, worst from 1 MHz to 1 GHz | at most 0.01 | 6.78e-09 | % | fast | 5.42e-09 | 6.78e-09 | met on the schematic |
| Transistor macro in the bench network against the decoupling transfer with its own admittance, worst from 1 MHz to 1 GHz | at most 0.01 | 3.3e-08 | % | slow | 2.83e-08 | 3.3e-08 | met on the schematic |
| Trim steps over which the fitted model's Ceff at 50 MHz does not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V | at least 0.97, at most 1.03 | 0.94176 |  | slow | 0.94176 | 1 | missed on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 0.97, at most 1.03 | 0.92418 |  | fast temp=105 vdd=1.08 | 0.92418 | 1.0286 | missed on the schematic |
| Temperature of the drift bench's reference run, read from a resistor with a known coefficient | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the drift bench's reference run | at least 1.199, at most 1.201 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Ceff at 20 MHz for a 30 mV droop amplitude over its small-signal value, trim code 4 | at least 0.95 | 0.95545 |  | fast | 0.95545 | 0.97026 | met on the schematic |
| Ceff at 50 MHz for a 30 mV droop amplitude over its small-signal value, trim code 4 | at least 0.95 | 0.95556 |  | fast | 0.95556 | 0.96788 | met on the schematic |
| Ceff at 20 MHz for a 30 mV droop amplitude over its small-signal value, at the ends of the supply and temperature ranges | at least 0.95 | 0.95321 |  | fast temp=105 vdd=1.08 | 0.95321 | 0.97118 | met on the schematic |
| Ceff at 50 MHz for a 30 mV droop amplitude over its small-signal value, at the ends of the supply and temperature ranges | at least 0.95 | 0.95409 |  | fast temp=105 vdd=1.08 | 0.95409 | 0.96914 | met on the schematic |
| Ceff at 20 MHz for a 1 mV droop amplitude over its small-signal value: the bench reads the small-signal value | at least 0.99, at most 1.01 | 1.0002 |  | tt | 1.0002 | 1.0002 | met on the schematic |
| Ceff at 50 MHz for a 1 mV droop amplitude over its small-signal value: the bench reads the small-signal value | at least 0.99, at most 1.01 | 1.0002 |  | tt | 1.0002 | 1.0002 | met on the schematic |
| Reference current after the supply ramp over its operating-point value at the full supply, for 1 us and 1 ms ramps | at least 0.9, at most 1.1 | 1 |  | fast tramp=1e-06 | 1 | 1 | met on the schematic |
| Trimmed effective capacitance at 50 MHz of the nominal typical die, within 3% of 12.0 pF | at least 11.64, at most 12.36 | 11.879 | pF | tt | 11.879 | 11.879 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two | at least 10.2 | 11.728 | pF | slow | 11.728 | 12.211 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two | at most 13.8 | 12.428 | pF | fast | 11.728 | 12.428 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two, at the ends of the supply and temperature ranges | at least 10.2 | 11.219 | pF | tt temp=105 vdd=1.08 | 11.219 | 12.9 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two, at the ends of the supply and temperature ranges | at most 13.8 | 12.9 | pF | slow temp=105 vdd=1.32 | 11.409 | 12.9 | met on the schematic |

Crossings (signoff/dincap_crossings.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Effective capacitance at 50 MHz after trim, 12 pF +-15% | at least 10.2, at most 13.8 | 11.464 | pF | slow_passives_bcs | 11.464 | 11.628 | met on the schematic |
| Trimmed effective capacitance at 50 MHz, code picked at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 10.2, at most 13.8 | 10.526 | pF | slow_passives_bcs temp=105 vdd=1.08 | 10.526 | 12.396 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two | at least 10.2 | 11.464 | pF | slow_passives_bcs | 11.464 | 11.628 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two | at most 13.8 | 11.698 | pF | slow_passives_bcs | 11.628 | 11.698 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the lower of the two, at the ends of the supply and temperature ranges | at least 10.2 | 10.526 | pF | slow_passives_bcs temp=105 vdd=1.08 | 10.526 | 12.396 | met on the schematic |
| Trimmed effective capacitance at 50 MHz with the MIM reading 2% high or low, the higher of the two, at the ends of the supply and temperature ranges | at most 13.8 | 12.652 | pF | slow_passives_bcs temp=105 vdd=1.32 | 10.527 | 12.652 | met on the schematic |
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz, trim code 4 | at least 8 | 10.32 | pF | slow_passives_bcs | 10.32 | 12.034 | met on the schematic |
| Effective capacitance, least from 5 to 100 MHz, at the ends of the supply and temperature ranges | at least 8 | 9.5881 | pF | slow_passives_bcs temp=105 vdd=1.08 | 9.5881 | 12.163 | met on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V | at least 0.97, at most 1.03 | 0.94453 |  | slow_passives_bcs | 0.94453 | 0.99012 | missed on the schematic |
| Ceff at 50 MHz, trim code 4, over its value for the same die at 27 C and 1.2 V, at the ends of the supply and temperature ranges | at least 0.97, at most 1.03 | 0.86734 |  | slow_passives_bcs temp=105 vdd=1.08 | 0.86734 | 1.0214 | missed on the schematic |
| Temperature of the drift bench's reference run, read from a resistor with a known coefficient | at least 26.9, at most 27.1 | 27 | C | slow_passives_bcs | 27 | 27 | met on the schematic |
| Supply of the drift bench's reference run | at least 1.199, at most 1.201 | 1.2 | V | slow_passives_bcs | 1.2 | 1.2 | met on the schematic |

Drawn core (signoff/dincap_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Effective capacitance Im(Y)/omega, least from 5 to 100 MHz, drawn core extracted | at least 8 | 10.614 | pF | fast | 10.614 | 11.778 | met |

Saturation margins (signoff/dincap_margins.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail source above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 157.39 | mV | slow | 157.39 | 306.18 | met on the schematic |
| Input pair above its saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 14.351 | mV | slow | 14.351 | 48.899 | met on the schematic |
| O1 below the cascode's saturation limit, worst of codes 0, 4 and 7 | at least 0 | 56.652 | mV | fast | 56.652 | 175.25 | met on the schematic |
| O1 above VSS, where the cascode current O1/RL runs out, worst of codes 0, 4 and 7 | at least 0 | 212.45 | mV | fast | 212.45 | 296.35 | met on the schematic |
| Cascode source above the bleed's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 306.62 | mV | fast | 306.62 | 520.79 | met on the schematic |
| VDD-OUT above Isrc's saturation voltage, worst of codes 0, 4 and 7 | at least 0 | 216.45 | mV | slow | 216.45 | 424.51 | met on the schematic |

Rows that are not met or not built stand in `signoff/pending` with their reasons. Ceff at a fixed code moves more than 3% from its 27 C, 1.2 V value at 1.08 V (0.924 at fast, 105 C, and 0.867 for slow transistors with fast passives at 105 C). The whole macro is not yet drawn as one layout. Every other row is met, among them the trimmed rows at every range end (10.53 pF at worst, slow transistors with fast passives at 105 C and 1.08 V) and the compression rows. The stretch row at 1 GHz is printed and gates nothing.

## Production trim

The trim is set once per die at 27 C and 1.2 V. The trim script in `trim/` reads the test-mode gain from TIN to ATEST at each of the eight codes and picks the code nearest a target gain. The gain cannot see CL, so the tester also supplies the die's MIM reading: the capacitance at 27 C of a cap_cmim test structure drawn like CL (36.5 × 36.5 um, 2.0042 pF at the typical corner). The script scales its target with the ratio m of that reading to 2.0042 pF, so that the trimmed Ceff does not follow the MIM's ±10% spread, and it refuses a ratio outside 0.7 to 1.3. The trim is budgeted for a reading error of 2%. The datasheet's "Trim procedure" gives the sequence and the target equation.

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
