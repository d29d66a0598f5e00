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

The leaf cells are xschem schematics in `xschem/`, one block a file. `spice/dincap_core.spice` holds the reference, gain stage, follower and switches (the part that will be drawn), and `spice/dincap.spice` adds the input network and the 2 pF load. The datasheet is `doc/datasheet.md`, the review table `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.md`.

## Results

Every figure below is from the schematic (no layout exists yet). The table is the one that `signoff run signoff/dincap.toml` wrote in the CI run described under Run time. Rows are held at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs), and the trim rows over ten mismatch samples at each corner.

RESULTS_TABLE

Rows that are not met or not built yet stand in `signoff/pending` with their reasons. They are the Verilog-A model and its agreement row, the control logic with its bench and flow rows, the drawn core, the four planted faults, and the project's own row at fast process, 105 C and 1.08 V. The stretch row at 1 GHz is printed and gates nothing.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, then runs the ac and lfsr benches at tt and prints their figures |
| `make check` | the test command: netlists, `signoff run signoff/dincap.toml`, then the Python tests |
| `make plots` | redraws the datasheet curves in `doc/img/` |
| `make crossings` | runs the short benches at fast process with 1.08 V and slow process with 1.32 V |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make check`.

## Tools

The project needs `signoff`, the sign-off command of this machine, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in `signoff/pending`. The other tools are ngspice 45, xschem 3.4.7, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and Python 3.11 with numpy, pytest and matplotlib.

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

RUN_TIME
