# Transconductor and bias cells

gm_ota is the filter's transconductor, a folded cascode with an NMOS input pair, and gm_bias generates every bias the cells need. Both are sized by `python3 -m rotaxa size designs/lpf5.toml` from the targets in the design file's `[transconductor]` table and the device table in rotaxa/kits/sky130A_devices.toml, which `python3 -m rotaxa.kits.characterise` fits to ngspice sweeps of nfet_01v8 and pfet_01v8 at the five corners and crossings. `python3 -m rotaxa layout designs/lpf5.toml` draws both cells with Magic into build/layout/.

## gm_ota

The input pair sits on a split tail, one current sink under each source, and the range device, an NMOS in triode between the two sources, degenerates the pair. vtune drives its gate directly, so gm rises with vtune at constant current:

gm = 1 / (2 / gm1 + R(vtune))

where gm1 is one input device's transconductance and R the range device's resistance. PMOS folding sources, PMOS and NMOS cascodes and NMOS sinks form the output. A differential-difference CMFB (two NMOS pairs comparing outp and outn with vcm) drives the folding sources through a cascoded PMOS diode, so the output common mode follows vcm with no systematic offset. A PMOS capacitor from each source to vdd adds phase lead against the lag of the folding nodes. Every mirror is built from equal fingers, and each finger is its own instance in the netlist, as the layout extracts it.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode vcm |
| outp, outn | output | differential output current; i = gm (vinp - vinn) leaves outp and enters outn |
| vtune | input | gate of the range device, gm rises with voltage |
| vcm | input | common-mode reference of the CMFB |
| vbn | input | gate of the tail, sink and CMFB tail devices |
| vbnc | input | gate of the NMOS cascodes |
| vbpc | input | gate of the PMOS cascodes |
| vdd, vss | supply | vss also taps the substrate |

## gm_bias

A weak-inversion beta multiplier, whose resistor is a string of NMOS devices in triode with their gates at vdd, sets the unit current. A start-up branch pulls the multiplier out of its zero-current state and then turns off. PMOS mirrors feed the vbn diode, the vbnc generator (a cascode-replica diode over a triode device, which sets the sinks' drain voltage) and, through an NMOS mirror, the vbpc diode. vcm comes from three NMOS diodes in series between the rails, tapped above the second, because the common-mode window follows vdd while a current-fed stack follows the threshold and misses the window at ss, -40 C.

The bias current does not depend on vtune. The range device carries the whole tuning range, so the cell current is flat over tuning, and its floor and ceiling are both the reference current of the corner.

| Port | Direction | Description |
|---|---|---|
| vbn, vbnc, vbpc | output | biases of gm_ota |
| vcm | output | common-mode level, about 0.65 of vdd |
| vdd, vss | supply | vss also taps the substrate |

## Layout

Both cells are drawn by Magic's device generators in rows, n-channel rows first, with the p-channel rows in one n-well. A p+ guard ring tied to vss surrounds each cell and an n+ ring tied to vdd surrounds the n-well. The input pair of gm_ota is common-centroid (ABBA) with a shorted dummy at each end, and every port is labelled on metal. The layout-rule script checks the rings and the pair order on the drawn cells, and the fault deleted_guard_ring, which leaves gm_ota's p+ ring out, must make it fail.

## Sizing

The unit current is set so that twelve cells and the bias draw 0.90 mA at their worst corner (ff), 90% of the supply row. The reference current spreads by 2.3 between ss and ff, so the cell draws about 30 uA at ss and 70 uA at ff. The input pair is sized for an inversion coefficient of 0.3, the range device to leave a twentieth of the degeneration at vtune = 1.8 V, and the common-mode window is computed at every corner and crossing from the devices' saturation voltages plus a 50 mV margin, the 50 mV swing and, at the folding and sink nodes, the signal current over the cascode's gm. The cascode biases are sized at ss, where the saturation row applies. The sizing predicts every device's current, gm and saturation margin, and build/size/operating_point_CORNER.md compares them with an ngspice operating point of the netlists. A device in the wrong region at tt, ss or ff, or a gm more than 10% off at tt, fails the step.

## Figures

Measured by the ota bench on the extracted cells (`signoff run signoff/lpf5.toml`), at the vtune that gives 50 uS:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| vtune for 50 uS (V) | 1.168 | 1.328 | 1.213 | 0 to 1.8 at tt (ota_gm) |
| Net phase error of gm at 2.5 MHz (deg) | 0.158 | 0.893 | 0.432 | at most 0.1 |
| Differential output resistance (MOhm) | 37.1 | 45.8 | 26.4 | at least 10 |
| Cell current, vtune 0 to 1.8 V (uA) | 44.8 | 29.8 | 70.1 | at most 40 |
| Change of gm over 100 mV peak (%) | 11.6 | 33.5 | 3.03 | at most 2 |
| gm monotonic over -0.3 to 2.1 V, in mode | yes | yes | yes | yes |
| Least saturation margin with the swing (mV) | 71.6 | 78.6 | 74.0 | at least 50 at ss |

The rows that are not met are listed in signoff/pending with these figures. The vtune sweep at the corners and crossings is in doc/vtune_sweep.md.

## Attempts on the rows that are not met

Each attempt below was a full sizing, layout and sign-off run, in this order.

| Attempt | Phase error tt / ss / ff (deg) | gm change tt / ss / ff (%) | Saturation margin at ss (mV) |
|---|---|---|---|
| 1. Sink current of 3 units, source capacitors sized at tt | 0.415 / 1.517 / 0.383 | 31.3 / 98.7 / 2.97 | -50.2 |
| 2. Sink current of 6 units, so the output branch carries the signal current | 0.277 / 1.135 / 0.437 | 14.1 / 36.6 / 2.31 | 13.2 |
| 3. Folding sources at L = 0.5 um, for less folding-node capacitance | 0.177 / 0.880 / 0.412 | 14.3 / 36.7 / 2.35 | 8.9 |
| 4. Cascode biases sized at ss with the folding node's signal swing | 0.158 / 0.893 / 0.432 | 11.6 / 33.5 / 3.03 | 78.6 |

The phase error does not follow the source capacitors at ss. Their lead grows with the square of the range device's resistance at the tuned point, which is largest at ff (where the input pair has the most gm) and smallest at ss, while the folding-node lag is largest at ss, where the current is least. Without the source capacitors the schematic's lag is 0.37, 0.55 and 0.22 degrees at tt, ss and ff, so even a lead that is the same at every corner, as a feedforward capacitor from each input to the opposite folding node would give, leaves 0.17 degrees. The linearity row needs a tail current of several times the 5 uA of signal current at ss, which the supply row at ff does not leave while the reference spreads 2.3 times between those corners.
