# Transconductor and bias cells

gm_ota is the filter's transconductor and gm_bias turns the one tuning control, vtune, into every bias the cells need. Both are sized by `python3 -m rotaxa size designs/lpf5.toml` from the targets in the design file's `[transconductor]` table and the device table in rotaxa/kits/sky130A_devices.toml, which `python3 -m rotaxa.kits.characterise` fits to ngspice sweeps of nfet_01v8 and pfet_01v8 from 0.5 um to 16 um of length at the five corners and crossings. `python3 -m rotaxa layout designs/lpf5.toml` draws both cells with Magic into build/layout/.

## gm_ota

gm_ota is a telescopic cascode. The NMOS input pair sits on a split tail, one current sink under each source, and the range device, NMOS in triode between the two sources, degenerates the pair:

gm = 1 / (2 / gm1 + n R)

where gm1 is one input device's transconductance, R the range device's resistance and n the pair's slope factor, which counts the body effect of the moving sources. NMOS cascodes over the pair and PMOS cascodes over PMOS current sources form the output. A differential-difference CMFB (two NMOS pairs comparing outp and outn with vcm) drives the PMOS sources through a cascoded PMOS diode, so the output common mode follows vcm. A PMOS capacitor from each source of the pair to vdd adds phase lead against the lag of the cascode nodes.

The range device is two equal halves in series, mra from sp to smid and mrb from smid to sn, three fingers of 4.58 um / 1 um each. Their gate, rgate, is a diode (mrd, 3.36 um / 16 um) whose source is the midpoint smid, fed by mrp, a copy of the tuning converter's PMOS mirror with all its fingers (eight of 8 um / 8 um), so the diode carries the converter's current and vc2, the mirror's gate, is the cell's range control. The midpoint sits at the pair's source common mode, so the range device's overdrive is the diode's and follows the converter's current, not the input common mode (the input common mode below). The diode's current enters the sources and leaves through the two tails, so each side of the pair carries its tail less half of the converter's current, and the cell's current is unchanged. The diode's current density, its size and mrp's were chosen for the cells' gm spread against the range gate's headroom at ss (the attempts below).

The pair's current is also the output current, so a cell of 33 uA carries 14 to 16 uA in each side of the pair. The folded cascode of the first design needed the same current twice, once in the pair and once in the output branch, and reached only 10 uA a side within the 40 uA row, which left its linearity at 11.6% at tt and its folding nodes lagging by up to 0.9 degrees. Because every input sits at the output common mode of another cell, the telescopic stack fits between the rails as long as the input device's gate-source voltage exceeds its own and the cascode's saturation voltages and the swing, which holds at every corner.

### Common-mode loop

The CMFB amplifier's output, vcmp, is the diode that the two sense pairs feed, and it drives the gates of all sixteen PMOS source fingers. Without compensation that node's pole (near 48 MHz) sat far below the loop's crossover, because an output net carries only some tens of femtofarads of common-mode load: one cell with only a differential capacitor had about -16 degrees of phase margin at tt, and the whole filter sat in a common-mode limit cycle on every node.

A MIM capacitor of 125 fF (7.76 um square) from each output to vcmp compensates the loop. The output's common mode then reaches vcmp by two paths, through the sense pairs (gm8 over gm11, about 0.6 to 0.7) and through the capacitors' divider with the current sources' gates (2 Cc over 2 Cc plus Cp, about 0.8). Where the two agree, the divider is flat, vcmp has no pole of its own, and a common-mode step settles without the slow tail of a pole-zero doublet. The sense pairs therefore sit in moderate to strong inversion at 1.05/2 um. A weaker pair (2.45/1 um, a gain near 0.96) left a tail that read as 40% overshoot on one cell, and a stronger one (0.82/2 um) took the saturation margin of the CMFB tail at ss below 50 mV. The capacitors sit above the transistor rows on metal3 and metal4, so the cell does not grow. They add 62 fF to each output's differential capacitance, which the synthesis subtracts from the node capacitors like the rest of the cell's capacitance. A differential signal sends equal and opposite currents into vcmp, so the capacitors do not touch gm or its phase.

The loop is measured on gm_ota_cmfb, the same cell written and drawn from the same devices with the PMOS sources' gates on a port of their own, vcmpx. The cmfb bench (benches/cmfb.sp) closes each cut in DC with a voltage source and injects a voltage and then a current there (Middlebrook's double injection), so the loading on both sides of the cut is counted. At a node of several cells it cuts every cell's loop at once. benches/loop_gain.py reads the least phase margin over the unity-gain crossings and prints no figure for a loop that is not negative feedback at low frequency, never reaches unity, or is still above it at 10 GHz.

As a second calculation, the phase margin of node 2 at tt and vtune 0.9 V follows from the schematic cell's operating point (benches/probes/cmfb_op.sp, `signoff sim signoff/probes.toml cmfb_op --corner tt --schematic`): gm8 = 11.57 uS, gm11 = 19.06 uS, gm4 = 152.4 uS for the eight fingers of a side, Cp = 65.2 fF at vcmp, Cc = 125.1 fF, an output capacitance of 4.8 fF besides Cc, and three poles beyond the divider, the sense pairs' tail (2 gm8 / 20.2 fF, 183 MHz), the PMOS cascodes' sources (gm5 / 28.4 fF, 895 MHz) and the diode's cascode node (900 MHz). The return ratio of the PMOS sources, gm4 (gm8 + 2 s Cc) / (D (Yo + s Cc) - (gm8 + 2 s Cc) s Cc) with D = gm11 + s (Cp + 2 Cc) and each pole applied to its own term, crosses unity at 544 MHz with 61.6 degrees. Node 2's two cells each see the same ratio. The cmfb bench on the same schematic cells reads 60.8 degrees for node 2 at that point (`signoff sim signoff/lpf5.toml cmfb --corner tt --schematic`), crossing at 351 MHz: its cut sits at vcmp, where the return ratio's sits at the sources' gates, so the crossings differ while the margins agree within 1 degree. Through the two-pole relation (damping 0.625) 60.8 degrees gives 8.1% of overshoot, and the filter's cm bench reads 8.1% at node 2 at tt. A two-pole loop needs about 48 degrees for the cm_step row's 20%; at 45 degrees it overshoots by 23%.

On the extracted gm_ota_cmfb (`signoff run signoff/lpf5.toml`, 2026-12-24) the least margins over vtune 0 V, 0.9 V and 1.8 V are:

| Case | tt | ss | ff |
|---|---|---|---|
| One cell with its differential capacitor (deg) | 66.2 | 66.0 | 66.5 |
| Node 1, three cells (deg) | 80.5 | 79.9 | 81.4 |
| Node 2, two cells (deg) | 68.2 | 67.8 | 68.7 |

The unity-gain crossings lie between 145 MHz (node 1 at ss) and 302 MHz (one cell at ff). On the schematic cells one cell reads 57.9 degrees at tt.

### Input common mode

Every cell's input is another cell's output, and an output's common mode carries its cell's CMFB offset, 5 to 20.5 mV in ten mismatch samples of the schematic filter at tt. Before the range gate moved into the cell, vc2 from gm_bias gated a single range device directly; the pair's sources follow the input common mode at about 0.81 V/V, and with only about 0.13 V of overdrive the range device's resistance, and so gm, moved by -0.436, -0.186 and -0.790% per mV of input common mode at tt, ss and ff (the schematic cells of commit 5559faf at their tuned point: `signoff sim signoff/lpf5.toml ota --corner CORNER --schematic` in a checkout of that commit with today's ota bench, which prints the slope). With the gate one diode above the sensed source common mode, the ota bench reads +0.0028, +0.0017 and -0.0023% per mV at tt, ss and ff on the extracted cell (row gm_cm_slope, at most 0.1% per mV, `signoff run signoff/lpf5.toml`, 2026-12-25; +0.0052, +0.0019 and +0.0033% per mV with the first sizing of the split range device).

The ota bench moves both inputs 10 mV above and then below vcm at the tuned vtune, in one run, and divides the change of gm by gm and by 20 mV. As a second calculation, the probe deck benches/probes/cm_slope.sp holds the outputs at vcm with sources, applies the input common mode as its own operating point, and runs op and AC once for each: `signoff sim signoff/probes.toml cm_slope --corner tt --at vt=0.745093 --at dcm=-0.01,0,0.01` on the extracted cells of the first sizing of the split range device reads gm 657.3 ppm below 50 uS at vcm - 10 mV, 144.37 ppm below at vcm and 375.86 ppm above at vcm + 10 mV, so the slope is (375.86 + 657.3) ppm / 0.99986 / 20 mV = +0.00517% per mV, against the bench's +0.00517% per mV at tt.

The mismatch deck's cascade case drives one cell's inputs from another cell's outputs, loaded differentially by 1/gm_target, so that the first cell's CMFB offset reaches the second cell's gm (row gm_mismatch_cascade, at the same limit as gm_mismatch).

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode vcm |
| outp, outn | output | differential output current; i = gm (vinp - vinn) leaves outp and enters outn |
| vc1 | input | gate of the tail, CMFB tail and bias mirror devices |
| vc2 | input | gate of the range gate's PMOS source, mrp: the tuning converter's mirror diode in gm_bias |
| vcm | input | common-mode reference of the CMFB |
| vbnc | input | gate of the NMOS cascodes |
| vbpc | input | gate of the PMOS cascodes |
| vdd, vss | supply | vss also taps the substrate |

## gm_bias

A weak-inversion beta multiplier sets the reference current. Its resistor is an NMOS in triode whose gate sits on a diode of the same length carrying the reference current, so that the resistor's overdrive follows the reference instead of vdd. The reference spreads by 1.23 over the corners and crossings (1.17 over tt, ss and ff) instead of the 2.36 of the first design's vdd-gated resistor, and its mirror devices run in strong inversion over large areas, which holds its mismatch to 2.7% (row bias_mismatch). A start-up branch pulls the multiplier out of its zero-current state and then turns off.

vtune drives the tuning converter, a long NMOS whose current rises with vtune and is limited by a copy of three reference currents. The converter current sets both controls of the cell:

- vc1, the tail bias, is a diode fed by a floor of one reference current plus a twelfth of the converter current, so the tail current is clamped between a floor and a ceiling a quarter above it.
- vc2 is the gate of the converter's own PMOS mirror diode (pc, eight fingers of 8 um / 8 um), which each cell copies finger for finger into its range gate's diode (gm_ota above). A sink on vc2, nfl (0.42 um / 16 um on the reference's NMOS gate, about 1.3% of the reference current), is the range floor: with the converter off, below vtune of about 0.4 V, the cells' range gates stay slightly open and gm sits at 4 to 11 uS instead of about 1 uS (gm at vtune 0 V in the figures below). At 1 uS the cells' offset currents moved the filter's nodes by hundreds of millivolts under mismatch, and in 5 of 30 mismatch samples the filter's output common mode left its 50 mV window at the search's step at vtune 0.3 V. Before the range gate moved into the cell, vc2 was the gate of a diode-connected replica of the range device on a replica of the pair's source in gm_bias, and one vc2 served every cell; that replica stage (md, m1r, n3r, pcs, ncs, ncs2 and their copies for vc2g) is gone, and gm_bias shrank with it.
- vc2g and vc1g are the gain cells' range control and tail bias. The filter's gain control is a set of gain cells, repeated gm_ota instances in parallel with G_in, which itself is on vc1 and vc2 like every other cell (the filter description). A second converter, driven by vgain and built like the first (mvg, nlimg, pcg), makes vc2g at its mirror diode, and a copy of that mirror at 5/12 of its fingers' width (pcv, three fingers of 8.89 um / 8 um) feeds vc1g, a diode like vc1's (nc1g). vc1g has no floor, and a sink of about 1.3% of the reference current (ncg, 0.42 um / 16 um on the reference's NMOS gate) holds it at vss while the converter carries less, so that the leakage of the off converter cannot bias the tails: at vgain 0 V the converter is off, so the gain cells' tails are off, their CMFB tails with them, and so their PMOS load sources, which copy the CMFB amplifier's diode current, and their range gates' sources on vc2g. They then neither add gm nor push current into node 1 against the other cells' CMFB. At vgain 1.8 V the converter sits at its ceiling of three reference currents, and 5/12 of that is the filter cells' own tail ceiling, one reference current plus a twelfth of the tuning converter's ceiling, so a gain cell is then a filter cell at vtune 1.8 V. Between the two, the tail and the range gate's diode rise together from the one converter current, so the pair's side current stays above the quarter of the converter current that the range gate takes from it. The ota bench measures the two gain cells at vgain 0 V against its cell at every vtune step from -0.3 V to 2.1 V (row gain_cells_off, the figures below).

Before the gain cells, vc2g was G_in's own range control and vc1 its tail, so the two converters' mismatch set G_in's gm against the other cells' and with it the passband gain. The probe bench gain_spread (two gm_ota on one gm_bias, one on vc2g and one on vc2, vgain = vtune) read the gm ratio of the two; it was removed with G_in's move to vc2, since vgain no longer mirrors vtune, and it remains in the history up to the commit of the transconductor's common-mode change. The first three rows were measured on the cells of commit 5559faf, where vc2g came from its own replica stage, and the four-times stage was that stage with every device in four parallel fingers:

| Cells | Gain stage | Samples | gm ratio, one sigma | vc2g - vc2, one sigma | Command |
|---|---|---|---|---|---|
| extracted, replica stage | single | 16 | 3.6% (0.889 to 1.053) | 9.7 mV | `signoff sim signoff/probes.toml gain_spread --corner tt --samples 16 --at vtune=0.72` |
| schematic, replica stage | single | 24 | 5.4% (0.868 to 1.082) | 12.4 mV | the same with `--schematic --samples 24` |
| schematic, replica stage | four times | 24 | 3.1% (0.931 to 1.062) | 7.3 mV | the same, with the stage's scale at 4 in the sizing of a copy, after `make` |
| extracted, range gate in the cell | single | 16 | 1.5% (0.973 to 1.034) | 1.5 mV | `signoff sim signoff/probes.toml gain_spread --corner tt --samples 16 --at vtune=0.745` (2026-12-25) |

Of the spread on the replica stage, about 1.2% was the two cells' own mismatch: two cells on the same vc2 spread by 1.16% (`signoff sim signoff/probes.toml mismatch --corner tt --samples 16 --at vtune=0.72 --at gm_target=50e-6`, the extracted cells of commit 5559faf). The stage four times as large cost 7,079 um^2 more of gm_bias: 14,066 um^2 against 6,987 um^2, the figure gm_bias.area_um2 of `signoff run signoff/lpf5.toml --only lvs` in each checkout, and the single stage was kept because the passband gain is a stretch row. Each sample's seed is its number, so the runs repeat.

vcm comes from a replica input finger over a triode device gated like the reference's resistor, both on the floor current, so vcm does not move with vtune and follows the pair's gate-source voltage. The replica finger is half a pair finger wide, which lifts vcm by about n Ut ln 2 over a full finger; that centres vcm between the two least margins, the tails at ff with vtune at 0 V, where the range device is off and the sources follow the input's swing, and the range gate's PMOS source at ss with vtune at 1.8 V (the saturation margins in the figures below). vbnc is a cascode replica over a wide diode over a replica of the pair's source, and vbpc a PMOS cascode diode over a narrow triode source in the wide-swing arrangement.

| Port | Direction | Description |
|---|---|---|
| vtune | input | cutoff control; gm rises monotonically with it from -0.3 V to 2.1 V |
| vgain | input | control of the gain cells through vc2g and vc1g; at 0 V both are off |
| vc1, vc2, vbnc, vbpc | output | biases of gm_ota |
| vc2g, vc1g | output | range control and tail bias of the gain cells, in place of vc2 and vc1 |
| vcm | output | common-mode level, 0.978 V at tt, 1.024 V at ss and 0.957 V at ff (the operating points of `python3 -m rotaxa size designs/lpf5.toml`) |
| vdd, vss | supply | vss also taps the substrate |

## Sizing

The unit current is set so that the cell, at the ceiling of its tail current, draws 95% of the 40 uA row at the corner or crossing where the reference is highest. The device table's equations miss the reference current by tens of percent, because its gate diode works in strong inversion where the fit is weakest, so the size step corrects the reference's scale by operating-point runs of gm_bias at every corner in four fixed steps and sizes the rest from the measured currents. The input pair is sized for an inversion coefficient of 0.7 and the range device so that the equations give 70 uS at ss with vtune at 1.8 V.

The size step then compares an ngspice operating point with the equations' prediction at tt, ss and ff, at vtune 0 V and at the tuned vtune (build/size/operating_point_CORNER_POINT.md). At 0 V the converter is off and every current follows from the reference, so gm is held to the equations within 10% at tt. At the tuned vtune only the regions are checked, because the converter's current there rests on the ramp device's model.

The size step also computes the limits of the rows gm_tune_floor and gm_tune_ceiling. It measures the cell's own differential input and output capacitance at tt (10.2 fF and 69.1 fF, of which the CMFB compensation capacitors give about 62.5 fF), adds them to each ladder node of the synthesis, takes the MIM unit's value at each capacitor corner from the kit's area and perimeter capacitance, and finds the gm that puts the filter's -3 dB point at 2.0 MHz at ff with the capacitors at cap low and at 3.0 MHz at ss with the capacitors at cap high. Since the synthesis subtracts the cells' capacitance from each node's MIM capacitors (the filter description), these are 32.33 uS and 63.06 uS with the compensation capacitors; they were 33.72 uS and 66.50 uS before the subtraction and 33.54 uS and 66.15 uS before the compensation. gm_tune_floor holds the new 32.33 uS, and gm_tune_ceiling keeps 66.50 uS, which is the stricter of the two. A test holds the numbers in signoff/lpf5.toml to these or stricter.

## Layout

Both cells are drawn by Magic's device generators in rows, n-channel rows first, with the p-channel rows in one n-well. A p+ guard ring tied to vss surrounds each cell and an n+ ring tied to vdd surrounds the n-well. The input pair of gm_ota is common-centroid (ABBA) with a shorted dummy at each end, and every port is labelled on metal. The layout-rule script checks the rings and the pair order on the drawn cells. gm_ota takes 2,758 um^2 and gm_bias 8,031 um^2 (`signoff run signoff/lpf5.toml`, 2026-12-25), most of gm_ota's growth the range gate's source of eight 8 um / 8 um fingers in its own row and most of gm_bias the reference's long devices and the converters' mirrors; with the source at four 4 um / 4 um fingers they took 1,694 um^2 and 6,400 um^2, and before the range gate moved into the cell 1,809 um^2 and 6,987 um^2. The two compensation capacitors of gm_ota lie over its transistor rows on metal3 and metal4, mirrored about the cell's middle, with the vcmp join between them, so the cell keeps its size; gm_ota_cmfb is drawn from the same description with its own vcmpx net; gm_bias took 5,446 um^2 before its second converter for vgain.

## Figures

Measured by the ota, mismatch and cmfb benches on the extracted cells in `signoff run signoff/lpf5.toml` on 2026-12-25:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| vtune for 50 uS (V) | 0.716 | 0.789 | 0.686 | 0 to 1.8 at tt (ota_gm) |
| gm at vtune 0 V, on the range floor (uS) | 7.14 | 4.60 | 10.98 | at most 32.33 (gm_tune_floor) |
| gm at vtune 1.8 V (uS) | 90.0 | 71.8 | 114.2 | at least 66.50 (gm_tune_ceiling) |
| Net phase error of gm at 2.5 MHz (deg) | 0.031 | 0.144 | 0.093 | at most 0.1 |
| Differential output resistance (MOhm) | 46.3 | 37.9 | 43.8 | at least 10 |
| Cell current, vtune 0 to 1.8 V (uA) | 32.6 | 31.5 | 36.3 | at most 40 |
| Change of gm over 100 mV peak (%) | 9.91 | 9.51 | 21.05 | at most 2 |
| gm monotonic over -0.3 to 2.1 V, in mode | yes | yes | yes | yes |
| Change of gm with the input common mode (% per mV) | +0.0028 | +0.0017 | -0.0023 | at most 0.1 (gm_cm_slope) |
| Least saturation margin with the swing (mV) | 76.1 | 95.5 | 64.4 | at least 50 at every corner (gm_saturation_margin) |
| Two gain cells at vgain 0 V, largest share of the cell's gm over vtune -0.3 to 2.1 V (%) | 0.0038 | 0.144 | 0.0023 | at most 1 (gain_cells_off) |
| Least CMFB phase margin, the four cases of the cmfb bench (deg) | 69.3 | 69.5 | 69.5 | at least 45 (cmfb_phase_margin) |
| Spread of the gm ratio of two cells, 30 samples | 0.95% | | | at most 1.41% at tt (gm_mismatch) |
| The same, one cell's inputs driven by the other's outputs | 0.87% | | | at most 1.41% at tt (gm_mismatch_cascade) |
| Spread of the bias unit current, 30 samples | 2.44% | | | at most 3.3% at tt (bias_mismatch) |

The CMFB margins are the least over vtune 0 V, 0.9 V and 1.8 V: one cell 69.3, 69.5 and 69.5 degrees at tt, ss and ff, node 1 with the gain cells off 89.0, 90.5 and 89.7, node 2 71.0, 71.0 and 71.4, and node 1 with the gain cells on (all five loops cut) 81.4, 81.0 and 82.5. Node 1's five loops are not equal, the gain cells' tails running at their ceiling while the others follow vtune, so the bench's sum over the cuts reads a blend of them, not each loop's own margin.

The gain cells, measured apart by the probe deck benches/probes/gain_off.sp (two gain cells on their own supply beside a filter cell, `signoff sim signoff/probes.toml gain_off --corner CORNER --at vt=-0.3,0.3,1.8 --at vg=0,1.8` on the extracted cells): at vgain 0 V the two together give 0.27, 6.61 and 0.25 nS of gm and draw 0.23, 2.44 and 0.20 nA at tt, ss and ff, with vc1g within 0.33 mV of vss and vc2g within 6 mV of vdd; the gm at ss, 125 C, is by inference the off tails' leakage, which no bias reaches. The probe's share at vtune -0.3 V, 0.0038%, 0.144% and 0.0023%, is the ota bench's figure. At vgain 1.8 V they give 173.5, 139.1 and 219.0 uS together (69.5 uS each at ss, against the 70 uS that the count assumed) and draw 70.7, 68.6 and 78.5 uA.

The mismatch deck measures two gm_ota on one gm_bias at vtune 0.71 V, near the tuned point at tt (0.716 V), with both cells' outputs held at vcm by voltage sources. A cell whose outputs float at DC integrates its own offset current and rails, so floating outputs would measure the PMOS sources' mismatch instead of gm's.

The rows that are not met are listed in signoff/pending with these figures. The vtune sweep at the corners and crossings is in doc/vtune_sweep.md.

## Attempts on the rows that are not met

Phase error, signed (positive is a lead), on the extracted cell at the vtune that gives 50 uS. Each attempt was a full sizing, layout and ota bench run.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1. Lead capacitors 1.8 um, pair at an inversion coefficient of 0.35 | -0.062 | -0.181 | +0.059 |
| 2. NMOS cascodes at an inversion coefficient of 4, for less capacitance on the cascode nodes | -0.086 | -0.228 | +0.052 |
| 3. Lead capacitors 0.42 um | -0.121 | -0.221 | -0.019 |
| 4. Pair at an inversion coefficient of 0.7, for less gm1 and a smaller range resistance | -0.007 | -0.114 | +0.112 |
| 5. Pair at an inversion coefficient of 1.0, lead capacitors 1.4 um | -0.010 | -0.111 | +0.109 |
| 6. Range device in two halves with its gate one diode above their midpoint, the diode 1.68 um / 16 um on half the converter's current (kept; magnitude, the bench prints no sign) | 0.027 | 0.123 | 0.084 |
| 7. The same with the halves at L 2 um (4.84 um / 2 um) | 0.124 | 0.025 | 0.295 |
| 8. The range diode 3.36 um / 16 um on the converter's whole current through eight 8 um / 8 um fingers, and the range floor (kept; magnitude) | 0.031 | 0.144 | 0.093 |
| 9. The same with the unit NMOS, and so the tails, at L 4 um | 0.034 | 0.117 | 0.211 |

The design keeps an inversion coefficient of 0.7 with lead capacitors of 1.7 um, and the range gate of attempt 8, which the common-mode and mismatch rows need (attempt 7 took the phase error at ff to 0.295 degrees and attempt 9 to 0.211, each by more capacitance on the pair's sources). The figures below the table are from attempt 5. Splitting the output current at the pair's drains in the extracted netlist shows where the spread of 0.22 degrees between ss and ff comes from. The cascode nodes lag by 0.20, 0.18 and 0.16 degrees at ss, tt and ff, nearly the same everywhere. The pair's own part, the lead of the capacitance on its sources, is 0.19 degrees larger at ff than at ss. That lead grows with the square of the range device's resistance at the tuned point, 8.1 kOhm at ss and 11.3 kOhm at ff, and the resistance follows gm1, which in weak inversion is the tail current over the thermal voltage and so halves between cold ff and hot ss. A reference whose current rises with temperature would hold gm1, and the weak-inversion candidates that do so measured 9% of current mismatch, three times the bias_mismatch row.

Change of gm over 100 mV peak, on the extracted cell:

| Attempt | tt | ss | ff |
|---|---|---|---|
| Folded cascode, four sizings of the first design (best) | 11.6 | 33.5 | 3.03 |
| Telescopic cascode, pair at an inversion coefficient of 0.35 | 7.49 | 9.25 | 4.42 |
| Pair at an inversion coefficient of 0.7 (kept) | 8.35 | 9.95 | 5.63 |
| Pair at an inversion coefficient of 1.0 | 9.19 | 10.58 | 6.76 |
| Range device in two halves, gate one diode above the midpoint (kept) | 8.54 | 8.67 | 16.18 |
| The same with the range diode 0.42 um / 8 um (schematic cell) | | | 13.7 |
| The range diode 3.36 um / 16 um on the converter's whole current (kept) | 9.91 | 9.51 | 21.05 |

At 100 mV and 50 uS the signal current is 5 uA, a third of each side's tail current, and the pair's compression is cancelled by the range device's expansion only near one resistance. A schematic run with ideal biases and 37 uA in the cell at every corner reached 1.2 to 3%. With the reference's spread of 1.12 from tt to ff, 37 uA at tt would put the cell above the 40 uA row at ff.

The split range device costs linearity at ff. A triode device whose gate sits on a fixed vc2 expands its conductance as the differential signal moves its source and drain apart, which cancels part of the pair's compression; with the gate one diode above the midpoint, the midpoint itself moves by about -v^2 / (8 Vov) with the signal v, and each half compresses by about v^2 / (8 Vov^2), so the range device adds to the pair's compression instead. Where the range device carries most of the degeneration, at ff with its small overdrive, the change of gm rose from 5.63% to 16.18%. A narrower diode (0.42 um / 8 um, more overdrive on the halves) read 13.7% at ff on the schematic cell but left the range gate's PMOS source 65 mV out of saturation at ss, and was not kept.

The range gate's mismatch: with the diode at 0.42 um / 4 um the spread of the gm ratio of two cells was 3.62% (the cascade case 3.42%); at 1.68 um / 16 um with its PMOS source at L 2 um 1.99% (1.33%); with the source at L 4 um 1.38% (1.21%); at L 8 um 1.25% (1.51%), but the saturation margin at ss fell to 35.8 mV. Each is the mismatch bench's 30 samples at tt on the extracted cells of that sizing. The gain cells' devices in gm_bias then changed every sample's draw, and the same cell read 1.45% (1.31%), so 30 samples could not tell the sizes apart. The attempts of 2026-12-25 were therefore each run over 200 samples as well (`signoff sim signoff/probes.toml mismatch --corner tt --samples 200 --at vtune=0.71 --at gm_target=50e-6`, whose first 30 are the row's), with the ota bench at ss for the saturation margin:

| Range gate | 200 samples, ratio (cascade) | First 30 | Saturation margin at ss (mV) |
|---|---|---|---|
| Diode 1.68 um / 16 um on half the converter's current, source four 8 um / 8 um fingers against a mirror of 4 um / 4 um | 1.31% (1.37%) | 0.98% (1.47%) | 92.0 |
| The same with the unit NMOS at L 4 um | 1.34% (1.31%) | 1.12% (1.26%) | |
| The same diode on the whole current, eight source fingers | 0.87% (0.88%) | 0.71% (0.93%) | -15.1 |
| Three quarters of the current, six source fingers | 1.14% (1.20%) | 1.06% (1.16%) | 55.4 |
| Three quarters, the mirror at 8 um / 8 um too, and the range floor | 0.90% (0.93%) | 0.94% (0.96%) | -18.5 |
| Half the current, mirror at 8 um / 8 um, range floor | 1.11% (1.21%) | 1.17% (1.41%) | 84.8 |
| Five eighths of the current, the same | 1.00% (0.97%) | 1.16% (0.87%) | 22.4 |
| Diode 3.36 um / 16 um on the whole current, the same (kept) | 0.90% (0.88%) | 0.95% (0.87%) | 95.5 |
| The same with the unit NMOS at L 4 um | 0.82% (0.85%) | 0.78% (0.88%) | 93.4 |

A mirror at L 4 um copied into a source at L 8 um carried less than its share, about 30% less at the range floor's tens of nanoamperes, which the sizing's equations missed by 30% at vtune 0 V, so the mirror takes the source's geometry. The spread falls as the diode's current density rises, because the halves' overdrive follows it, and the density is bounded by the range gate's source, whose headroom to vdd at ss and vtune 1.8 V it takes; a wider diode on more current keeps the density and halves the diode's own threshold spread. A threshold step of 1 mV in each device group of the schematic cell at the tuned point, outside the project (a script that put a source in series with each group's gates, ngspice at tt), moved gm by 0.51% for the diode, 0.26% for each half, 0.25% for each tail and 0.71% for the source four fingers of 8 um / 8 um at half the current, and by 0.003% or less for every other device; with a threshold spread of 5 mV um over the square root of each group's area this gave 0.87% for one cell and 1.23% for the ratio of two, against the 1.31% that the 200 samples read.
