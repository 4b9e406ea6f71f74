# Channel-select filter lpf5

lpf5 is a fully differential 5th-order elliptic low-pass with 1 dB ripple up to 2.5 MHz and 40 dB of attenuation from 3.75 MHz. It simulates a doubly terminated LC ladder with eleven identical transconductors of 50 uS and floating MIM capacitors, and a twelfth transconductor forms the tuning replica. Its passband gain is -6.02 dB because of the double termination. The transistor-level filter is not built yet, and the figures below are those of the ideal ladder from `python3 -m rotaxa synth designs/lpf5.toml`.

## Ideal ladder

The ripple-band edge is placed 3% above 2.5 MHz, at 2.575 MHz, so a cutoff error of plus or minus 3% is absorbed. The synthesis rounds every capacitor to whole 253.1 fF units (11.10 um square) and tunes the transconductors to 50.616 uS to restore the -3 dB frequency of 2.6383 MHz.

| Capacitor | Form | Units | Value |
|---|---|---|---|
| C1 | floating, node 1 | 24 | 6.075 pF |
| CL1 | floating, node 2 | 12 | 3.038 pF |
| C3 | floating, node 3 | 30 | 7.594 pF |
| CL2 | floating, node 4 | 10 | 2.531 pF |
| C5 | floating, node 5 | 20 | 5.063 pF |
| 2 C2 | bridging, node 1 to node 3, on each half | 5 | 1.266 pF |
| 2 C4 | bridging, node 3 to node 5, on each half | 13 | 3.291 pF |
| C_rep | floating, replica output | 12 | 3.038 pF |

The array holds 144 units in about 24,700 um^2. The rounded ideal ladder gives 0.930 dB of ripple and 49.03 dB of attenuation at the nominal cutoff, and at most 1.078 dB and at least 43.15 dB for any cutoff error within plus or minus 3%.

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

## Tuning through the replica

The replica integrator G_rep drives C_rep and shares the filter's bias. vtune is set so that the replica's unity-gain frequency equals 2.6521 MHz, which puts the filter's -3 dB frequency at its synthesised value at every corner.

The replica has no DC feedback of its own, and its DC gain is 500 or more. An input offset of 2 mV would therefore ask for 1 V of differential output, which rails the outputs and takes the CMFB out of its range. Whatever drives rep_inp and rep_inn must close slow DC feedback from each replica output to the opposite input and AC-couple the test signal. The benches use 1 GOhm from rep_outp to rep_inn and from rep_outn to rep_inp, and 1 nF in series with each test source. The unity-gain frequency is measured from the replica's own input pins to its outputs, so the feedback does not change it. Every step of a tuning search checks that the replica's differential output offset stays within the cell's 100 mV swing and that its output common mode lies within 50 mV of vcm. A step that fails either check ends the search without a figure.
