# Rotaxa

Rotaxa turns a continuous-time filter specification into a sized, laid-out and extracted gm-C block on sky130A, built from nfet_01v8, pfet_01v8 and cap_mim_m3_1 devices, and spends the least area that the figures allow. Its first block is the channel-select filter of a direct-conversion receiver, a fully differential 5th-order elliptic low-pass with 1 dB ripple, a 2.5 MHz edge and 40 dB of attenuation at 3.75 MHz. The filter is a gyrator simulation of a doubly terminated LC ladder at 20 kOhm (gm = 50 uS).

## Setting up

On a fresh machine, run these two commands from the repository's root:

```
make
make test
```

`make` installs the Python packages that Rotaxa imports (numpy, scipy, jinja2 and pytest, listed in requirements.txt) and builds the default design, designs/lpf5.toml: the ladder synthesis, the sizing of the transconductor and bias cells with their netlists, the filter's transistor-level netlist, the cells' layout and the capacitor block lpf5_caps. `make test` runs the tests, the layout-rule script and then the sign-off.

Rotaxa also needs these tools on PATH, and the sky130A kit under $PDK_ROOT. They are not installed by `make`:

| Tool | Used for |
|---|---|
| ngspice | every simulation |
| magic | the cells' and the capacitor block's layout |
| netgen, klayout | used by signoff for LVS and DRC |
| signoff | the project's sign-off, configured in signoff/lpf5.toml |

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which holds every row of the specification that is not met or not built yet.

## Synthesising a filter

A filter is specified in a TOML file under designs/. The channel-select filter reads:

| Key | Value | Meaning |
|---|---|---|
| kit | sky130A | process kit whose MIM data the synthesis uses |
| filter.order | 5 | elliptic order; the synthesis builds the odd orders 3, 5, 7 and 9 and refuses every other order with its reason |
| filter.ripple_db | 1.0 | prototype ripple, and the ideal run's ripple limit (a figure within 1e-4 dB of it counts as on it) |
| filter.edge_hz | 2.5e6 | ripple-band edge |
| filter.stopband_ratio | 1.5 | stopband edge over ripple-band edge |
| filter.attenuation_db | 40 | minimum attenuation from the stopband edge |
| filter.resistance_ohm, filter.gm_s | 20e3, 50e-6 | ladder termination and transconductance |
| tolerance.cutoff_error | 0.03 | cutoff error that the design edge absorbs (delta) |
| tolerance.ripple_db, tolerance.attenuation_db | 1.08, 41.0 | figures that the rounded ideal ladder keeps within that error |
| cells.input_capacitance_f, cells.output_capacitance_f | 10.19e-15, 6.86e-15 | one transconductor's own differential capacitance, which the synthesis subtracts at each node; cells.measured_by names the run that measured it |

Run the synthesis with

```
python3 -m rotaxa synth designs/lpf5.toml
```

It computes the elliptic prototype with scipy.signal, synthesises the doubly terminated ladder from the transfer function by zero shifting, checks the ladder's response against the prototype's, places the design edge delta above the specified edge, and chooses the MIM unit. A ladder of order N has (N - 1) / 2 inductors and 2N + 1 transconductors. Its capacitor nodes carry C1, C3, ... CN, its inductor nodes CL1, CL2, ..., and the bridging capacitors C2, C4, ... lie across the inductors. The last node is the output.

An even order is refused, because an even-order elliptic response can be built as a doubly terminated ladder with equal terminations only in its modified (type b or c) form, which Rotaxa does not synthesise. Orders above 9 are refused because the extraction loses accuracy in double precision there. Every capacitor is rounded to whole units (floating capacitors to an even count, for two halves of opposite plate orientation), and the unit with the least total array area is taken among those whose rounded ladder keeps the ideal figures at the nominal cutoff and the tolerance figures for any cutoff error within plus or minus delta. Where the design file records the cells' own capacitance, each node's capacitor is the ideal value less what the transconductors at that node add (two inputs and three outputs at node 1, for example), and the replica's less its own cell's output capacitance; every figure of the rounded ladder counts the cells' share. The transconductors are then tuned so that the rounded ladder's -3 dB frequency is the unrounded one, which sets the replica's unity-gain target.

The step writes build/synth/lpf5/:

| File | Contents |
|---|---|
| synth.json | prototype, ladder, design edge, unit, capacitor set, replica target, model figures |
| lpf5_ideal.spice | the ladder with its transconductors (eleven for order 5) as ideal voltage-controlled current sources |
| element_table.md | comparison with the published element table |
| ac/ | the ideal AC run (deck, ngspice output and log) |
| ideal_ac.json | the four figures of that run |

The ideal AC run must meet four figures, measured by Rotaxa from the ngspice output: ripple of at most filter.ripple_db from DC to the edge (the edge itself is in the sweep), attenuation of at least filter.attenuation_db from the stopband edge to 100 MHz against the passband maximum, the -3 dB frequency within 0.2% of the synthesised value, and the -6.02 dB passband gain of the double termination. The command exits with 1 when a figure is missed and with 2, writing nothing, when the specification is wrong or cannot be met. A refusal names each check that failed, with its figure and its limit, and no other. Because the unrounded ladder's ripple equals the prototype's, ripple and attenuation within 1e-4 dB of a limit count as on it, and the figures are printed with enough digits to show on which side they lie.

The published K_S and the comparison with "The Design of A CMOS Gm-C Lowpass Filter with Variable Cutoff Frequency for Direct Conversion Receiver", Table 2, belong to the design that the paper describes (order 5, 1 dB ripple, stopband ratio 1.5). Its comparison is committed as doc/element_table.md and is rewritten by `make element-table`. It reads each disagreeing entry also in the unit prefix nearest the computed value, so that a misprinted unit is told apart from a value that disagrees. A relative difference below one part in 10^9 is rounding noise and is printed as zero. For any other design the synthesis prints its own minimum stopband attenuation and says that no published figure is known, and the element-table step says that it has no published table to compare with.

## Sizing and laying out the cells

```
python3 -m rotaxa size designs/lpf5.toml
python3 -m rotaxa layout designs/lpf5.toml
```

`size` sizes the transconductor gm_ota and the bias cell gm_bias from the `[transconductor]` targets of the design file and writes build/netlist/gm_ota.spice and gm_bias.spice (about a minute). It first corrects the bias reference's scale by operating-point runs of gm_bias at every corner, in four fixed steps, because the device table's equations miss that reference's current; the result is kept in build/size/reference.json and reused while the targets, the device table and the sizing code are unchanged. It then compares ngspice operating points at tt, ss and ff, at vtune 0 V and at the tuned vtune, with the equations' prediction in build/size/. It exits with 1 when a device is in the wrong region or a gm is more than 10% off at tt with vtune at 0 V, and with 2, writing nothing, when a target cannot be met. For a design with a specification table in signoff/, it also measures the cell's own input and output capacitance and prints the gm that the filter's tuning rows need at the ends of the control range (build/size/tuning.json). `layout` writes a Magic script for each cell and runs Magic in batch, which leaves build/layout/gm_ota.gds and gm_bias.gds. The cells, their ports and their measured figures are described in doc/gm_cells.md.

`python3 -m rotaxa layout-rules designs/lpf5.toml` checks the drawn cells for what the kit's DRC does not: a closed p+ guard ring around each cell with every diffusion and n-well inside it, a closed n+ ring inside each n-well around its p-channel diffusion, and every matched pair in common-centroid order (ABBA) with a shorted dummy at each end. On lpf5_caps it reads every MIM unit and the nets of both its plates back from the GDS and checks that all units have the synthesis' size, that each capacitor has the synthesis' count of units in each orientation, that a capacitor's two halves interleave, and that the array's edge is a complete ring of dummies. It exits with 1 and names the cell when a rule fails.

The device table that the sizing uses, rotaxa/kits/sky130A_devices.toml, is generated by `python3 -m rotaxa.kits.characterise`, which runs ngspice sweeps of nfet_01v8 and pfet_01v8 from 0.5 um to 16 um of length at every corner (about 30 s on 2 cores). `python3 -m rotaxa sweep designs/lpf5.toml doc/vtune_sweep.md` sweeps vtune at the corners and crossings, outside CI (about a minute), and `python3 -m rotaxa reference-study designs/lpf5.toml doc/reference_study.md` reports the bias reference's spread over the corners and crossings (about 30 s).

## The filter's netlist

```
python3 -m rotaxa netlist designs/lpf5.toml
```

writes build/netlist/lpf5.spice from build/synth/lpf5/synth.json and the template rotaxa/templates/filter.spice.j2: the eleven transconductors of the signal flow, the gain cells in parallel with G_in and the replica G_rep as gm_ota instances, one gm_bias, and one instance of the capacitor block lpf5_caps, which holds every capacitor as repeated instances of the chosen cap_mim_m3_1 unit, a floating capacitor's units split into two halves of opposite plate orientation. G_in is on vc1 and vc2 like every other cell; the gain cells, as many as designs/lpf5.toml's gain_high_db asks (two), take vc1g and vc2g, which gm_bias makes from vgain and which are off at vgain 0 V. The ports are those of the plan: inp, inn, outp, outn, vtune, vgain, rep_inp, rep_inn, rep_outp, rep_outn, vcm, vdd and vss. doc/lpf5.md describes the filter and its benches.

```
python3 -m rotaxa caps designs/lpf5.toml
python3 -m rotaxa caps-picture designs/lpf5.toml doc/lpf5_caps.png
```

`caps` writes the capacitor block: its schematic, build/netlist/lpf5_caps.spice, from the same capacitor list as the filter's netlist, and its layout, build/layout/lpf5_caps.gds, drawn by Magic from a script that rotaxa/cap_array.py writes. Every capacitor is the synthesis' whole number of units of the one unit, placed in point-symmetric pairs about the array's centre, with a floating capacitor's two halves of opposite orientation alternating and a ring of dummy units with both plates on vss. Its ports are the filter's node names and vss. `caps-picture` renders the block's floor plan from the GDS with KLayout for doc/lpf5.md.

## Sign-off

`signoff run signoff/lpf5.toml` checks DRC, LVS and extraction of both cells, of gm_ota_cmfb (the cell with its CMFB loop brought out for the cmfb bench) and of lpf5_caps, runs the cap bench (benches/caps.py) on the extracted lpf5_caps at every corner, runs the ota bench (benches/ota.sp) and the cmfb bench (benches/cmfb.sp, the CMFB loop gain of one cell, of node 1 and of node 2, read by benches/loop_gain.py) on the extracted cells at every corner and the mismatch bench (benches/mismatch.sp) over 30 samples at tt, runs the filter benches on the filter's schematic, with the schematics of its cells and capacitor block inside it until the filter is laid out (benches/ac.sp and benches/tune.sp at every corner, the ac deck also stepping each node's common mode and starting the filter up after its tuned point, read by benches/cm_transients.py, benches/mc.sp over 30 samples at tt), judges the specification's rows and the project's transconductor rows, and plants each fault of tests/faults/ in a copy of the project (the deleted guard ring must be reported by the layout-rule script, the shrunken tail must fail gm_tune_ceiling and tune_high, the halved bridging capacitor of the lowest transmission zero must fail attenuation, and a via3 moved into the MIM-to-via spacing must fail DRC). Each run of the ota bench bisects vtune in 14 steps until gm equals 50 uS, checking at every step that the output common mode stays within 50 mV of vcm, and prints no figure when it cannot. Only SIGNOFF PASS is signed off. Until the filter is laid out and every row is met, the run ends with SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending.

## Repository

| Folder | Contains |
|---|---|
| designs/ | filter specifications |
| rotaxa/ | the tool: specification reading, prototype and ladder synthesis, capacitor rounding, netlisting, measurement |
| rotaxa/templates/ | Jinja2 netlist and deck templates |
| rotaxa/kits/ | the process data that the synthesis and sizing use, and the device characterisation |
| benches/ | ngspice decks that sign-off runs, and their readers |
| signoff/ | lpf5.toml, the locked lpf5.limits.toml and the pending list |
| tests/ | pytest, with cases/ (inputs written for the tests) |
| doc/ | the filter and cell descriptions, the design review table, the element table and the studies |
