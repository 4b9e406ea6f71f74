# Channel-select filter lpf5

lpf5 is a fully differential 5th-order elliptic low-pass with 1 dB ripple up to 2.5 MHz and 40 dB of attenuation from 3.75 MHz. It simulates a doubly terminated LC ladder with eleven identical transconductors (gm_ota) of 50 uS on one bias block (gm_bias) and floating MIM capacitors, and a twelfth transconductor forms the tuning replica. Its passband gain is -6.02 dB because of the double termination. The filter's netlist is written by `python3 -m rotaxa netlist designs/lpf5.toml` and measured on the schematic, with the extracted gm_ota and gm_bias, by the ac, tune and mc benches; its layout is not built yet, so the filter's rows are judged on the schematic.

## Ideal ladder

The ripple-band edge is placed 3% above 2.5 MHz, at 2.575 MHz, so a cutoff error of plus or minus 3% is absorbed. The synthesis subtracts the cells' own capacitance at each node (the `[cells]` table of designs/lpf5.toml: 10.19 fF of differential input and 6.86 fF of differential output capacitance per cell, measured by the cell_capacitance bench of `python3 -m rotaxa size designs/lpf5.toml` at tt), rounds every capacitor to whole 251.8 fF units (11.07 um square) and tunes the transconductors to 50.753 uS to restore the -3 dB frequency of 2.6383 MHz. Figures from `python3 -m rotaxa synth designs/lpf5.toml`:

| Capacitor | Form | Units | MIM value | Cells at the node |
|---|---|---|---|---|
| C1 | floating, node 1 | 24 | 6.043 pF | 41.0 fF |
| CL1 | floating, node 2 | 12 | 3.021 pF | 34.1 fF |
| C3 | floating, node 3 | 30 | 7.553 pF | 34.1 fF |
| CL2 | floating, node 4 | 10 | 2.518 pF | 34.1 fF |
| C5 | floating, node 5 | 20 | 5.036 pF | 34.1 fF |
| 2 C2 | bridging, node 1 to node 3, on each half | 5 | 1.259 pF | |
| 2 C4 | bridging, node 3 to node 5, on each half | 13 | 3.273 pF | |
| C_rep | floating, replica output | 12 | 3.021 pF | 6.9 fF |

The array holds 144 units, 24,599 um^2 of unit area. The rounded ideal ladder gives 0.919 dB of ripple and 48.80 dB of attenuation at the nominal cutoff, and at most 1.080 dB and at least 43.00 dB for any cutoff error within plus or minus 3%. The replica's unity-gain target is 2.6675 MHz: gm_tuned over 2 pi (C_rep plus the replica cell's output capacitance).

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode equal to vcm |
| outp, outn | output | differential output (node 5) |
| vtune | input | cutoff control, 0 to 1.8 V, cutoff rises with voltage |
| vgain | input | control of G_in, 0 to 1.8 V, gain rises with voltage |
| rep_inp, rep_inn | input | replica integrator input, common mode equal to vcm, DC feedback required (see below) |
| rep_outp, rep_outn | output | replica integrator output, loaded by C_rep |
| vcm | output | common-mode level for the driver |
| vdd, vss | supply | 1.62 V to 1.98 V, one ground that also taps the substrate |

## The filter's netlist

build/netlist/lpf5.spice is written from the synthesis output (build/synth/lpf5/synth.json) through a Jinja2 template by `make`. It holds gm_bias, the eleven cells of the signal flow (G_in, G_s, G_1a to G_1d, G_2a to G_2d, G_l) and G_rep as gm_ota instances, and every capacitor as repeated instances of the synthesis' cap_mim_m3_1 unit, with no m=. A floating capacitor's units are split into two halves of opposite plate orientation, so that both nets of a node see the same bottom-plate capacitance; a bridging capacitor's odd unit goes to the half whose top plate is on the lower-numbered node. G_in's range device is on vc2g, which vgain sets through its own converter in gm_bias; every other cell is on vc2 from vtune.

## Tuning through the replica

The replica integrator G_rep drives C_rep and shares the filter's bias. vtune is set so that the replica's unity-gain frequency equals the synthesis target, which puts the filter's -3 dB frequency at its synthesised value at every corner.

The replica has no DC feedback of its own, and its DC gain is 500 or more. An input offset of 2 mV would therefore ask for 1 V of differential output, which rails the outputs and takes the CMFB out of its range. Whatever drives rep_inp and rep_inn must close slow DC feedback from each replica output to the opposite input and AC-couple the test signal. The benches take the feedback about vcm: a source of vcm plus half the output difference, through 1 GOhm, to each input, and 1 nF in series with each test source. Feedback taken from the outputs themselves would put the replica's inputs at its outputs' common mode, whose CMFB offset (10 to 20 mV under mismatch) moves its gm by about 0.5% a millivolt at tt, because the steep tuning law makes the cell's gm depend on its input common mode. The unity-gain frequency is measured from the replica's own input pins to its outputs, so the feedback does not change it.

## Benches

All three decks simulate the whole filter and its replica in one ngspice run; the model load (about 28 s) dominates, so each corner and each mismatch sample is one run. They use KLU, which took about 40% off the analysis time in a trial.

- **ac** (benches/ac.sp) reads the replica at -0.3 V and 2.1 V only to bracket its target, then bisects vtune in 14 steps on the replica's gain at the target frequency. At every step it checks that the replica's output common mode and the filter's output common mode lie within 50 mV of vcm (the replica's inputs are held at vcm by the feedback), and, where the replica's gain lies between 0.5 and 2 (the search's neighbourhood of its target), that the replica's differential output offset is within 100 mV and the filter's DC gain within 1 dB of -6.02 dB. Outside that band the cell's gm floor (about 1.5 uS below 0.35 V) leaves the filter out of its mode, which is not a fault of the search. At the tuned point it checks the same and that the replica reads unity within 1% at its target. It then sweeps the filter from 1 Hz to f_pass in 2,501 linear points (f_pass is the last point) and from f_stop to 100 MHz at 200 points per decade (f_stop is the first), and prints ripple_db (passband maximum less minimum), atten_db (passband maximum less the stopband maximum), idd_ma (the current of the one vdd source, which feeds every cell, the replica and gm_bias) and vtune_v. A search that does not bracket or leaves the mode prints none of them.
- **tune** (benches/tune.sp) bisects vtune in 14 steps until the filter's gain at fc_target is 3.01 dB below its own DC gain, with the filter's common-mode and DC-gain checks at every step, and prints vtune_v. Where fc_target is not bracketed by -0.3 V and 2.1 V it prints no vtune_v, and prints the -3 dB frequency at vtune 0 V and 1.8 V as fc_at_0v_mhz and fc_at_1v8_mhz for the pending reason.
- **mc** (benches/mc.sp) is the ac bench's search and sweeps for one mismatch sample, and prints hold = 1 where ripple and attenuation both hold their limits ({ripple_max}, {atten_min}) and hold = 0 where either misses or the search fails. A test holds its search identical to the ac bench's.

tests/test_filter_benches.py runs the three decks on a stand-in lpf5 of ideal cells (tests/cases/filter_standin.sp), whose gm is a known function of vtune: ripple and attenuation agree with the synthesis' ideal figures within 0.01 dB, vtune_v with the hand calculation of the stand-in's tuning law, and idd_ma with its known current, and there are cases just past each limit, an unbracketed target, a stand-in that leaves the mode, and a garbled netlist.

## Measured figures

From `signoff run signoff/lpf5.toml` on 2026-12-24 (8 cores, 14 min 26 s), the schematic lpf5 with the extracted gm_ota and gm_bias and the kit's MIM units at each corner's capacitor corner:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Ripple, DC to 2.5 MHz (dB) | 0.917 | 1.067 | 1.001 | at most 1.5 |
| Attenuation from 3.75 MHz (dB) | 50.10 | 49.14 | 52.12 | at least 40 |
| Supply current (mA) | 0.342 | 0.358 | 0.371 | at most 1.0 |
| vtune for a 2.0 MHz cutoff (V) | 0.658 | 0.731 | 0.640 | 0 to 1.8 (tune_low) |
| vtune for a 3.0 MHz cutoff (V) | 0.764 | 1.088 | 0.689 | 0 to 1.8 (tune_high) |
| Tuned vtune of the ac bench (V) | 0.718 | 0.919 | 0.668 | |
| Mismatch samples that hold, of 30 | 19 | not run | not run | at least 90% at tt |

Every binding filter row is met on the schematic at every corner except the mismatch yield. The rows stay pending until the filter's layout exists. The specification asks for the mismatch yield at the typical corner only, so the mc bench was not run at ss and ff.

Of the 11 samples that do not hold, one tunes and reads 3.57 dB of ripple and ten are voided by the search's mode check: the filter's DC gain lies 1.0 to 3.8 dB away from -6.02 dB at a search step between 0.6 V and 0.71 V. The likely cause, from reasoning and not yet confirmed by a probe, is G_in's own range converter: its mismatch against vc2 moves G_in's gm against G_s and G_l, and so the DC gain, by several percent where the tuning law is steep. Whether those ten samples would hold on ripple and attenuation alone was not measured. An earlier run whose replica feedback was taken from its own outputs held 10 of 30: there the replica's output common-mode offset moved its gm away from the filter's.

The faults on the filter: halving 2 C4 in the netlist writer (halved_lowest_zero_capacitor) reads 30.48 to 31.64 dB of attenuation over the corners and fails the attenuation row; the shrunken tail device leaves the tune bench with no vtune_v for a 3.0 MHz cutoff (shrunken_tail_device_tune_high).

Where the mode ends: in the nominal runs every search step at every corner was in mode. At tt the step at 0.3 V reads a DC gain 0.45 dB low and at ff 0.35 dB low; the search at ss did not go below 0.9 V. At -0.3 V the replica's gain is 0.020 to 0.047 of unity (gm about 1.5 uS), so the mode ends between -0.3 V and 0.3 V at every corner; the bench does not judge the window's ends.

## Cost

In that run each whole-filter run took 100 to 123 s under eight at a time: ac 3 runs (370 s of run time in all), tune 6 (600 s), mc 30 (3,348 s), ota 3 (192 s); the spec group took 606 s and the faults 259 s. One mc run alone took 63 to 68 s with three at a time.
