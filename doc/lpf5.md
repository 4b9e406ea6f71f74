# Channel-select filter lpf5

lpf5 is a fully differential 5th-order elliptic low-pass with 1 dB ripple up to 2.5 MHz and 40 dB of attenuation from 3.75 MHz. It simulates a doubly terminated LC ladder with eleven identical transconductors (gm_ota) of about 50 uS on one bias block (gm_bias) and floating MIM capacitors, and a twelfth transconductor forms the tuning replica. Its passband gain is -6.02 dB because of the double termination. The filter's netlist is written by `python3 -m rotaxa netlist designs/lpf5.toml` and measured by the ac, tune and mc benches. Its capacitors are drawn as the block lpf5_caps, but the whole filter's layout is not built yet, so signoff judges the filter's rows on the schematic: lpf5 with the schematics of gm_ota, gm_bias and lpf5_caps, not their extracted netlists.

## Ideal ladder

The ripple-band edge is placed 3% above 2.5 MHz, at 2.575 MHz, so a cutoff error of plus or minus 3% is absorbed. The synthesis subtracts the cells' own capacitance at each node (the `[cells]` table of designs/lpf5.toml: 10.19 fF of differential input and 69.05 fF of differential output capacitance per cell, measured by the cell_capacitance bench of `python3 -m rotaxa size designs/lpf5.toml` at tt; the output figure holds the CMFB compensation capacitors, which the transconductor description explains), rounds every capacitor to whole 245.5 fF units (10.93 um square) and tunes the transconductors to 51.046 uS to restore the -3 dB frequency of 2.6383 MHz. Node 1 also carries the outputs of the two gain cells (the filter's netlist, below). Figures from `python3 -m rotaxa synth designs/lpf5.toml`:

| Capacitor | Form | Units | MIM value | Cells at the node |
|---|---|---|---|---|
| C1 | floating, node 1 | 24 | 5.893 pF | 365.6 fF |
| CL1 | floating, node 2 | 12 | 2.946 pF | 158.5 fF |
| C3 | floating, node 3 | 30 | 7.366 pF | 158.5 fF |
| CL2 | floating, node 4 | 10 | 2.455 pF | 158.5 fF |
| C5 | floating, node 5 | 20 | 4.911 pF | 158.5 fF |
| 2 C2 | bridging, node 1 to node 3, on each half | 5 | 1.228 pF | |
| 2 C4 | bridging, node 3 to node 5, on each half | 13 | 3.192 pF | |
| C_rep | floating, replica output | 12 | 2.946 pF | 69.1 fF |

The array holds 144 units, 24,075 um^2 of unit area. The rounded ideal ladder gives 0.998 dB of ripple and 47.94 dB of attenuation at the nominal cutoff, and at most 1.060 dB and at least 42.50 dB for any cutoff error within plus or minus 3%. The replica's unity-gain target is 2.6942 MHz: gm_tuned over 2 pi (C_rep plus the replica cell's output capacitance). Before the gain cells the synthesis rounded to 122 units of 11.69 um (280.4 fF) with 0.987 dB and 46.55 dB and gm at 48.641 uS. Before the compensation capacitors the cells gave 6.86 fF each at the output, and the synthesis rounded to 144 units of 11.07 um with 0.919 dB and 48.80 dB.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode equal to vcm |
| outp, outn | output | differential output (node 5) |
| vtune | input | cutoff control, 0 to 1.8 V, cutoff rises with voltage |
| vgain | input | control of the gain cells in parallel with G_in, 0 to 1.8 V; at 0 V they are off, and the passband gain is meant to rise with it (the gain bench is not built yet) |
| rep_inp, rep_inn | input | replica integrator input, common mode equal to vcm, DC feedback required (see below) |
| rep_outp, rep_outn | output | replica integrator output, loaded by C_rep |
| vcm | output | common-mode level for the driver |
| vdd, vss | supply | 1.62 V to 1.98 V, one ground that also taps the substrate |

The outputs are node 5 of the ladder and are not buffered. The filter's figures in this description are measured with nothing connected to outp and outn. A capacitance from each output to ground adds half its value to C5, and the tuning through the replica does not correct it. The outputs are meant for a light load, such as the inputs of the next stage's transconductor.

## The filter's netlist

build/netlist/lpf5.spice is written from the synthesis output (build/synth/lpf5/synth.json) through a Jinja2 template by `make`. It holds gm_bias, the eleven cells of the signal flow (G_in, G_s, G_1a to G_1d, G_2a to G_2d, G_l), the two gain cells G_in_g1 and G_in_g2 and G_rep as gm_ota instances, and one instance of the capacitor block lpf5_caps (below), whose schematic holds every capacitor as repeated instances of the synthesis' cap_mim_m3_1 unit, with no m=, written from the same capacitor list. A floating capacitor's units are split into two halves of opposite plate orientation, so that both nets of a node see the same bottom-plate capacitance; a bridging capacitor's odd unit goes to the half whose top plate is on the lower-numbered node. Until the filter's layout exists, signoff simulates the filter with the block's schematic, so the block's wiring is not yet in the filter's figures. Every cell of the signal flow, G_in among them, and the replica are on vc1 and vc2 from vtune, so G_in tracks the other cells within their own mismatch. The gain cells repeat G_in's pins, from the filter's input to node 1, and take vc1g and vc2g, which vgain sets through its own converter in gm_bias; at vgain 0 V their tails are off (the transconductor description, gm_bias). Their count comes from the stretch row gain_high: designs/lpf5.toml gives its gain, 2.6 dB, as gain_high_db, and with each gain cell at gm_high_s (70 uS) G_in's total gm must reach 10^((2.6 + 6.02) / 20) = 2.70 times 50 uS, so ceil(1.70 x 50 / 70) = 2 cells (rotaxa.spec.gain_cell_count; the synthesis output records the count). Their outputs load node 1 with two more cells' output capacitance, which the synthesis subtracts from C1 like the other cells'; with them the synthesis rounds to 144 units of 10.93 um, against 122 units of 11.69 um before. The benches of the binding rows hold vgain at 0 V.

## Tuning through the replica

The replica integrator G_rep drives C_rep and shares the filter's bias. vtune is set so that the replica's unity-gain frequency equals the synthesis target, which puts the filter's -3 dB frequency at its synthesised value at every corner. This release has no loop that holds vtune, so you must set it again through the replica whenever the temperature or the supply moves. A vtune found at one temperature or supply does not hold the ripple and attenuation rows at another.

The replica has no DC feedback of its own, and its DC gain is 500 or more. An input offset of 2 mV would therefore ask for 1 V of differential output, which rails the outputs and takes the CMFB out of its range. Whatever drives rep_inp and rep_inn must close slow DC feedback from each replica output to the opposite input and AC-couple the test signal. The benches take the feedback about vcm: a source of vcm plus half the output difference, through 1 GOhm, to each input, and 1 nF in series with each test source. Feedback taken from the outputs themselves would put the replica's inputs at its outputs' common mode, whose CMFB offset (10 to 20 mV under mismatch) moved the cell's gm by about 0.44% a millivolt at tt before the range gate moved into the cell; the cell now moves by about 0.005% a millivolt (the transconductor description), and the feedback about vcm is kept. The unity-gain frequency is measured from the replica's own input pins to its outputs, so the feedback does not change it.

## Benches

All three decks simulate the whole filter and its replica in one ngspice run, with vgain at 0 V; the model load (about 28 s) dominates, so each corner and each mismatch sample is one run. They use KLU, which took about 40% off the analysis time in a trial.

- **ac** (benches/ac.sp) reads the replica at -0.3 V and 2.1 V only to bracket its target, then bisects vtune in 14 steps on the replica's gain at the target frequency. At every step it checks that the replica's output common mode and the filter's output common mode lie within 50 mV of vcm (the replica's inputs are held at vcm by the feedback), and, where the replica's gain lies between 0.5 and 2 (the search's neighbourhood of its target), that the replica's differential output offset is within 100 mV and the filter's DC gain within 1 dB of -6.02 dB. Outside that band the cell's gm floor (about 1.5 uS below 0.35 V) leaves the filter out of its mode, which is not a fault of the search. At the tuned point it checks the same and that the replica reads unity within 1% at its target. It then sweeps the filter from 1 Hz to f_pass in 2,501 linear points (f_pass is the last point) and from f_stop to 100 MHz at 200 points per decade (f_stop is the first), and prints ripple_db (passband maximum less minimum), atten_db (passband maximum less the stopband maximum), idd_ma (the current of the one vdd source, which feeds every cell, the replica and gm_bias) and vtune_v. A search that does not bracket or leaves the mode prints none of them.
- **tune** (benches/tune.sp) bisects vtune in 14 steps until the filter's gain at fc_target is 3.01 dB below its own DC gain, with the filter's common-mode and DC-gain checks at every step, and prints vtune_v. Before the search it prints dc_gain_0v3_db, the filter's DC gain at vtune 0.3 V, the search's second step whenever its first lies past the target: the filter's cells sit near their floor there, so gain cells that were not off at vgain 0 V would move the gain most (project row gain_cells_off_dc_gain, within the mode check's 1 dB of -6.02 dB). Where fc_target is not bracketed by -0.3 V and 2.1 V it prints no vtune_v, and prints the -3 dB frequency at vtune 0 V and 1.8 V as fc_at_0v_mhz and fc_at_1v8_mhz for the pending reason.
- **cm and startup**, in the ac deck after its tuned point, so that they share its search. From the tuned operating point a transient of 1.1 us at most 0.25 ns a step steps 5 uA into each half of one node after another (nodes 1 to 4, the output and the replica's output, 150 ns apart, the first at 200 ns). benches/cm_transients.py reads the common modes that the deck writes and prints cm_hold_mv, the largest excursion of any node from its operating point before the first step (project row cm_hold, at most 5 mV), and cm_overshoot_pct for each node, the peak above the settled value as a share of the step (row cm_step, at most 20%). After the six steps the deck sets vgain to 1.8 V, so that the gain cells and their CMFB loops come on at node 1, and steps node 1 once more in a transient of 360 ns (step at 200 ns); its overshoot joins the cm_step figures and its excursion before the step the cm_hold figure. The settled value is the mean of a window's last 30 ns, which must hold within a tenth of the step, so a node that rings on or drifts gives no figure and the row fails. Then four transients of 30 us start the filter: a supply ramp over 10 us with every node at 0 V, and the supply already on with every node's two halves switched to vdd, to 0 V, and to opposite rails for 10 us and then released. For these the replica's bench feedback is made fast (1 kOhm and 1 pF in place of 1 GOhm and 1 nF), because with a 1 s time constant it holds the replica wherever a preset left it; the replica itself does not latch. startup_ok is 1 where, over the last microsecond of every case, every node's common mode lies within 50 mV of vcm and the supply current within 5% of the tuned operating point's (row startup). The supply current stands for the reference current, which an extracted netlist does not let a deck read.
- **mc** (benches/mc.sp) is the ac bench's search and sweeps for one mismatch sample, and prints hold = 1 where ripple and attenuation both hold their limits ({ripple_max}, {atten_min}) and hold = 0 where either misses or the search fails, and, where the search holds its mode, the sample's ripple_db, atten_db and vtune_v. A test holds its search identical to the ac bench's.

tests/test_filter_benches.py runs the three decks on a stand-in lpf5 of ideal cells (tests/cases/filter_standin.sp), whose gm is a known function of vtune: ripple and attenuation agree with the synthesis' ideal figures within 0.01 dB, vtune_v with the hand calculation of the stand-in's tuning law, and idd_ma with its known current, and there are cases just past each limit, an unbracketed target, a stand-in that leaves the mode, and a garbled netlist.

## Measured figures

From `signoff run signoff/lpf5.toml` on 2026-12-25 with G_in on vc2, the two gain cells off (vgain 0 V) and the range floor (8 cores), the schematic lpf5 with the schematics of gm_ota, gm_bias and lpf5_caps, the kit's MIM units at each corner's capacitor corner:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Ripple, DC to 2.5 MHz (dB) | 0.997 | 1.132 | 1.094 | at most 1.5 |
| Attenuation from 3.75 MHz (dB) | 47.80 | 47.95 | 47.84 | at least 40 |
| Supply current (mA) | 0.336 | 0.342 | 0.366 | at most 1.0 |
| vtune for a 2.0 MHz cutoff (V) | 0.666 | 0.733 | 0.639 | 0 to 1.8 (tune_low) |
| vtune for a 3.0 MHz cutoff (V) | 0.758 | 1.084 | 0.688 | 0 to 1.8 (tune_high) |
| DC gain at vtune 0.3 V, vgain 0 V (dB) | -6.122 | -6.193 | -6.095 | -7.02 to -5.02 (gain_cells_off_dc_gain) |
| Tuned vtune of the ac bench (V) | 0.721 | 0.896 | 0.670 | |
| Common-mode overshoot, node 1 (%) | 1.1 | 0.3 | 2.1 | at most 20 (cm_step) |
| Common-mode overshoot, node 2 (%) | 2.8 | 0.4 | 3.8 | at most 20 |
| Common-mode overshoot, node 3 (%) | 0.8 | 1.4 | 0.3 | at most 20 |
| Common-mode overshoot, node 4 (%) | 4.0 | 1.5 | 4.9 | at most 20 |
| Common-mode overshoot, output (%) | 0.5 | 0.9 | 0.2 | at most 20 |
| Common-mode overshoot, replica (%) | 0.4 | 0.0 | 0.8 | at most 20 |
| Common-mode overshoot, node 1 with the gain cells on (%) | 4.2 | 2.1 | 6.2 | at most 20 |
| Largest common-mode excursion from the operating point (mV) | 0.0001 | 0.0001 | 0.0001 | at most 5 (cm_hold) |
| Start-up, all four cases | 1 | 1 | 1 | 1 (startup) |
| Mismatch samples that hold, of 30 | 30 | 28 of 28 run | 26 of 29 run | at least 90% at tt |

Every binding filter row is met on the schematic at every corner. The 30 mismatch samples at tt read 0.915 to 1.120 dB of ripple and at least 45.94 dB of attenuation, each tuned through the replica at 0.710 to 0.733 V; the mc bench prints these beside hold, because signoff takes a count that is the same in every sample for a sign that mismatch does not act. The ss and ff counts come from `signoff sim signoff/lpf5.toml mc --corner CORNER --schematic --samples 30 --at f_pass=2.5e6 --at f_stop=3.75e6 --at ripple_max=1.5 --at atten_min=40`, run once outside CI on the same build, both corners at once on six cores. Three runs, samples 13 and 15 at ss and 14 at ff, were ended by the kernel's out-of-memory killer (about 2.4 GB a run, twelve at once with other work on a 23 GB machine) and were not run again, so ss held 28 of the 28 samples that ran and ff 26 of 29. At ss the samples read 1.068 to 1.211 dB of ripple and at least 46.73 dB of attenuation. At ff the 26 read 0.955 to 1.414 dB and at least 44.34 dB, and samples 10, 17 and 18 were voided by the mode check: the filter's DC gain read +1.96, -3.63 and -4.78 dB at the search's step at vtune 0.6 V (sample 10 also -4.21 and -4.98 dB at 0.6375 V and 0.656 V), where at -40 C the converter turns on and the cells' range devices leave weak inversion, the steepest part of the tuning law, so the cells' threshold mismatch spreads their gm most; read from each sample's search log, not probed further. The specification asks for the yield at tt only.

The DC gain at vtune 0.3 V stays within 0.2 dB of -6.02 dB at every corner, so the gain cells at vgain 0 V leave the search alone. Before the range floor the same bench read -6.72, -6.96 and -6.58 dB there: the filter's own cells sat at about 1 uS, where their output conductance costs gain; the gain cells' share was about 0.007 dB of it (the probe mc_nodes at vtune 0.3 V read -6.7153 dB with the gain cells off against -6.7227 dB on the filter before them, with G_in on vc2g and vgain at vtune, on the schematic at tt).

Earlier runs of this day: with the range gate in the cell and G_in still on vc2g, 30 of 30 held and the run read 0.987, 1.130 and 1.079 dB of ripple and 46.38, 46.52 and 46.34 dB of attenuation at tt, ss and ff. The day before, with the range device's gate on vc2 from gm_bias, 16 of 30 held, with common-mode overshoots up to 9.3% at tt and 11.7% at ff at node 4; before the CMFB compensation 19 held, about an operating point that a transient leaves within 20 ns.

In the start-up transients the supply ramp is the slowest case, because the reference starts slowly. At tt vcm is 0.60 V when the ramp ends at 10 us, the nodes fall to about 0.05 V at 15 us while the cells' bias comes up, and they follow vcm from 18 us on (0.84 V at 20 us, 0.89 V at 22 us) to 0.930 V, within 0.26 mV of it over the last microsecond before 30 us. The row's 20 us after the ramp is therefore held, but not by a wide margin in time. In the preset cases the nodes are within 5 mV of vcm 2 us after the release.

Before the compensation, the ac deck of that day's earlier run was also rerun outside CI at each corner with the extracted gm_ota, gm_bias and lpf5_caps (build/signoff/lpf5/netlists/) in place of their schematics. It read 0.946, 1.201 and 1.007 dB of ripple, 50.78, 49.85 and 51.82 dB of attenuation, 0.343, 0.362 and 0.372 mA, and a tuned vtune of 0.725, 0.942 and 0.672 V at tt, ss and ff: the extracted cells' phase error at ss (0.117 degrees, against 0.1) raises the ripple there by 0.13 dB, still inside the 1.5 dB row. This study was not repeated on the compensated cells, nor on today's. These figures are a study, not the sign-off's: the filter itself is not laid out, so the wiring between its blocks is missing. The rows stay pending until the filter's layout exists. 

**Mismatch samples, mechanisms.** G_in is on vc2, so it tracks the other cells within their own mismatch; the gain cells are off. Before the range floor, the first run with the gain cells (the range gate's diode 1.68 um wide on half the converter's current, the other sizes as in the transconductor description's attempts) held 29 of 30, and a run with the diode on three quarters of the current held 25 of 30. Every failing sample failed the same way: at the search's second step, vtune 0.3 V, where the converter was off and the cells sat at about 1 uS with the replica's gain at 0.02 to 0.06, the filter's output common mode left the bench's 50 mV window (52.8 to 276 mV), which the bench judges at every step. The probe mc_nodes at vtune 0.3 V on samples 1 to 14 (`signoff sim signoff/probes.toml mc_nodes --corner tt --schematic --samples 14 --at vtune=0.3`, the build of the first run) read output offsets of 7 to 720 mV and DC gains from -5.9 dB down to -46 dB: at 1 uS each cell's offset current moves the nodes by hundreds of millivolts, and where an output's cells leave their range the CMFB's sense no longer holds the common mode; sample 14 read a 720 mV offset and its output's common mode 260 mV high. None of the failing samples missed on its tuned response, and none on the passband gain. The range floor keeps the cells at 4 to 11 uS with the converter off (the transconductor description, gm_bias), and with it 30 of 30 hold. The sample 4 of the plan's independent simulation, whose replica put the cutoff 5.7% low, is not a sample of this bench: here each sample's seed is its number under signoff, and sample 4 holds.

Before the range gate moved into the cell, with the compensation, 14 samples did not hold: three tuned and read 1.59, 2.52 and 3.09 dB of ripple, and eleven were voided by the mode check, the filter's DC gain 1.3 to 3.6 dB away from -6.02 dB at a search step between 0.6 V and 0.75 V. Each cell's gm then moved by 0.44% a millivolt of its input common mode at tt, every input being another cell's output with its CMFB offset, and G_in took its range gate from vc2g: the probe mc_nodes on sample 17 at vtune 0.698 V (`signoff sim signoff/probes.toml mc_nodes --corner tt --schematic --samples 17 --at vtune=0.698`, its last sample, before the compensation) found every node's common mode within 11 mV of vcm with a DC gain 1.73 dB low, and vc2g 35.8 mV below vc2. The bench was kept as it is: a gain 1 dB or more off is outside the filter's intended operation. An earlier run whose replica feedback was taken from its own outputs held 10 of 30: there the replica's output common-mode offset moved its gm away from the filter's.

The faults on the filter: halving 2 C4 in the netlist writer (halved_lowest_zero_capacitor) reads 30.40 to 30.47 dB of attenuation over the corners in the run above and fails the attenuation row; the shrunken tail device leaves the tune bench with no vtune_v for a 3.0 MHz cutoff (shrunken_tail_device_tune_high) and the ota bench with no gm at vtune 1.8 V (shrunken_tail_device). All five faults were caught in the run above.

Where the mode ends: with the range floor the cells keep 4.6 to 11.0 uS at vtune -0.3 V (gm at vtune 0 V of the transconductor description's figures, which the floor holds down to -0.3 V), and the tune bench's step at 0.3 V is within 0.2 dB of -6.02 dB at every corner without mismatch. The ends of the window are not judged by the benches. Before the floor, at -0.3 V the replica's gain was 0.020 to 0.047 of unity (gm about 1 to 1.5 uS).

## Capacitor block

lpf5_caps holds every capacitor of the filter as MIM units: `python3 -m rotaxa caps designs/lpf5.toml` (part of `make`) writes its schematic, build/netlist/lpf5_caps.spice, from the capacitor list that the filter netlist uses, and draws its layout with Magic from a Tcl script that rotaxa/cap_array.py writes. signoff checks its DRC, LVS and extraction as the cell lpf5_caps.

![lpf5_caps floor plan](lpf5_caps.png)

The picture is rendered from build/layout/lpf5_caps.gds by KLayout with `python3 -m rotaxa caps-picture designs/lpf5.toml doc/lpf5_caps.png` (generated, not drawn by hand): metal3 in blue, the MIM layer in orange, metal4 in green.

- **The unit** is the synthesis' cap_mim_m3_1 square of 10.93 um, drawn here from layers, not by the kit's generator: a metal3 bottom plate 0.2 um beyond the MIM layer, and a metal4 strap 0.5 um wide and 3 um long on a MIM contact at the plate's edge towards its wiring channel. The strap covers only a small part of the plate, because Magic's extraction counts metal4 over the bottom plate as wiring capacitance between the plates: in a trial layout with metal4 over the whole plate (its DRC, LVS and extraction by signoff on 2026-12-24), C1 gained 399 fF of wiring between its nets, 16.6 fF a unit or 6.6%. The units stand on a pitch of 12.93 um across a row.
- **The array order.** The 144 units fill an inner grid of 12 columns by 12 rows in point-symmetric pairs, from the centre outwards, so that each capacitor's units lie in a band of rows mirrored through the centre. Every capacitor of an even unit count has its centroid on the array's centre, so a linear gradient in any direction leaves its ratio to the others where it was. The halves of 2 C2 (5 units) and 2 C4 (13 units) have odd counts; their odd units are paired with each other on the places nearest the centre, which leaves each half's centroid within a tenth of a pitch of the centre (0.10 and 0.04 of a pitch), while each pair of halves is centred. Along the pairs, a capacitor's two plate orientations alternate.
- **The dummies** are a ring of 52 units around the array, with both plates on vss, which LVS drops; the inner grid has no free place.
- **Wiring.** Rows face each other in pairs across a wiring channel. Each unit runs a metal3 stub from its bottom plate and another from a via3 on its strap (1.4 um clear of the MIM layer, the kit's 1.34 um spacing of other metal3 to the MIM layer) into the channel, to metal4 tracks on a 1.6 um pitch, one for each net of the two rows. The tracks hold the p nets, vss and the n nets in mirrored order, so that each p net's neighbours mirror its n net's, and a vss track runs between the two nets of one capacitor where they would lie side by side. The tracks end on metal3 spines left of the array, one per net, which carry the port labels (n1p, n1n, ... outn, rep_outp, rep_outn, vss).
- **Its size.** The writer tries inner widths from 6 to 24 units and keeps the least area among the blocks no more than twice as long as they are wide and whose capacitors' halves interleave: 14 by 14 units with the ring, 200.8 um by 289.6 um, 58,161 um^2 by the writer's own estimate. A width of 6 units would wrap a group past a row's end, so that a capacitor's two halves sat in opposite columns, and is skipped (it is also too long); the least area of any width, 58,000 um^2 at 8 units, is 0.3% below the chosen one and more than twice as long as it is wide. Before the gain cells the block held 122 units of 11.69 um on 15 by 12 units, 57,251 um^2 by signoff.

The layout-rule script (`python3 -m rotaxa layout-rules designs/lpf5.toml`) reads the units back from the GDS, with the nets of both plates from the pin labels, and checks that every unit has the synthesis' size, that each capacitor has the synthesis' count of units in each orientation, that a capacitor's two halves interleave (each half's units reach into the other half's span in both directions), and that every place on the array's edge holds a dummy with no hole in the grid. tests/test_cap_array.py breaks each part of the rule.

The cap bench (benches/caps.py, row cap_match) compares each capacitor of the extracted block with its unit count times the kit's unit at the corner's capacitor corner, from the area and perimeter capacitance of the corner file that the run's header includes (2.00 fF/um^2 and 0.19 fF/um typical, 2.231 and 0.35 at cap high, 1.778 and 0.03 at cap low, 247.237 fF, 281.828 fF and 213.720 fF for the unit). The extracted value counts the MIM units between the capacitor's two nets at the same figures and every wiring capacitance between those two nets. From `signoff run signoff/lpf5.toml` on the extracted block (2026-12-25):

| Capacitor | Units | tt | ss (cap high) | ff (cap low) |
|---|---|---|---|---|
| C1 | 24 | +0.697% | +0.612% | +0.807% |
| CL1 | 12 | +0.756% | +0.663% | +0.875% |
| C3 | 30 | +0.675% | +0.592% | +0.781% |
| CL2 | 10 | +0.921% | +0.808% | +1.066% |
| C5 | 20 | +0.771% | +0.676% | +0.892% |
| 2 C2, n1p to n3p | 5 | +0.915% | +0.802% | +1.058% |
| 2 C2, n1n to n3n | 5 | +1.017% | +0.893% | +1.177% |
| 2 C4, n3p to outp | 13 | +0.771% | +0.676% | +0.891% |
| 2 C4, n3n to outn | 13 | +0.676% | +0.593% | +0.782% |
| C_rep | 12 | +0.918% | +0.805% | +1.062% |
| Largest (cap_error_pct) | | 1.017% | 0.893% | 1.177% |

Every capacitor lies within the row's 2% at every corner. The error is the wiring between a capacitor's own nets, which Magic extracts at one corner, so it is the largest share at cap low. The wiring also couples nets of different capacitors, by up to 25 fF in the extraction of an earlier block of 144 units of 11.07 um (n3p to n4p 25.0 fF), which was not read again for this block and which the filter's benches do not see yet: signoff simulates the filter on its schematic until the filter is laid out.

The synthesis' own unit model gives 245.5 fF for the unit against the kit's 247.2 fF, 0.7% apart; the cap bench uses the kit's figures.

**Area.** signoff reports 58,242 um^2 for lpf5_caps, 2,758 um^2 for gm_ota and 8,031 um^2 for gm_bias (2026-12-25). The filter's fourteen transconductors (the eleven of the signal flow, the two gain cells and the replica), gm_bias and the block come to about 104,900 um^2 before the wiring between them and the guard space around them: within the binding 150,000 um^2, and above the stretch 60,000 um^2, which the capacitor block alone nearly fills. gm_ota grew from 1,694 um^2 with the range gate's source at eight fingers of 8 um / 8 um (the transconductor description's attempts on the cells' gm spread), and gm_bias from 6,400 um^2 with the gain cells' controls, the range floor and the converter's mirror at the same fingers.

## Cost

The run of the measured figures above took 1,078 s on 8 cores (the spec group 668 s, the faults 410 s), with other work on the machine. The benches' run time, from each run folder's first and last file, added up to:

| Bench | Runs | Run time (s) | Whole-filter runs |
|---|---|---|---|
| ac, with the cm and start-up transients | 3 | 514 | 3 |
| tune | 6 | 464 | 6 |
| mc | 30 | 3,241 | 30 |
| ota | 3 | 398 | |
| cmfb | 3 | 303 | |
| mismatch | 30 | 61 | |
| caps | 3 | 3 | |

The faults add three ac runs (halved_lowest_zero_capacitor) and three tune runs (shrunken_tail_device_tune_high) of the whole filter. Against the run of 2026-12-24 (ac 590 s, tune 554 s, mc 3,364 s, ota 284 s, cmfb 110 s, mismatch 36 s), the whole-filter benches did not grow with the two gain cells and the node-1 transient with the gain cells on, the ota bench grew by its gain cells' sweep, and the cmfb bench by its fourth case (node 1's five loops) and node 1's two off gain cells. The sum of the benches' run time is 4,984 s against 4,942 s. `.ci/run` on a clean clone of the commit that brought the gain cells, run on 2 cores (taskset), took 57 min 55 s (pytest 3 min 44 s, the spec group 2,331 s, the faults 806 s, the extractions 134 s), against 51.1 min at the commit before the transconductor's common-mode change: within the 60 minutes, 2 minutes from them and 8 minutes over the plan's 50-minute budget for the table of runs. Whole-filter runs take about 2.4 GB of memory each, so more than about nine at once exceed this machine's 23 GB.
