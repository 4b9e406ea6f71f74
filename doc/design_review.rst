Design review table
===================

Each finding of the design review of the filter plan has a row here, with the case that fails, its severity, the fix, and the test or run that covers it. Row 9 is a case from a second review of the plan. Rows 11 to 15 are the findings of the review of the transconductor, the filter benches and the capacitor arrays, numbered on from the project's own rows. Rows 18, 27 and 28 are the review's findings on the common-mode loop, and row 22 its repairs of quoted figures and test gaps. Rows 16 and 26 are its findings on the cell's input common mode and its saturation margin at every corner, and rows 17 and 23 on G_in and the gain cells. A row is marked as covered now only where the named test or run exists and passes; otherwise it names the part that will cover it.

The figures quoted for the ideal netlist come from ``python3 -m pytest -v tests/test_ideal_ac.py tests/test_replica_offset.py``, run on the ideal ladder in ngspice. The cell figures come from ``signoff run signoff/lpf5.toml`` on the extracted gm_ota and gm_bias, and from ``python3 -m rotaxa sweep designs/lpf5.toml doc/vtune_sweep.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 24 27 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A non-dominant pole of 100 MHz per cell gives 4.7 dB of ripple after retuning, 300 MHz gives 2.0 dB and 1 GHz gives 1.3 dB.
     - high
     - Net phase error of gm at most 0.1 degree at 2.5 MHz at every corner, counting the lead of finite output resistance, with phase-lead compensation.
     - ``test_one_pole_per_cell_after_retuning`` puts one pole in every ideal cell, retunes the -3 dB point in four fixed steps and reads 4.71, 2.02 and 1.29 dB. The ota bench prints the net phase error of gm at 2.5 MHz at every corner on the extracted cell (row gm_phase_error): 0.012, 0.117 and 0.104 degrees at tt, ss and ff for the telescopic cell, after 0.158, 0.893 and 0.432 for the folded one. On the schematic filter (schematic cells) the ac bench reads 1.067 dB of ripple at ss.
     - Covered now on the ideal netlist, at cell level and on the schematic filter. The cell row is not met and is pending; the filter's ripple row is met on the schematic.
   * - 2
     - Halving C4 is tuned away when the bench retunes the filter's own -3 dB point (39.6 dB on the ideal ladder).
     - high
     - The benches tune through a replica integrator that shares the filter's bias, and the edge sits 3% high.
     - ``test_halved_c4_retuned_on_its_own_cutoff`` reads 39.62 dB. ``test_halved_c4_tuned_through_the_replica`` reads 33.89 dB with the edge at 2.5 MHz and 31.23 dB with the edge at 2.575 MHz. On the filter, the fault halved_lowest_zero_capacitor halves 2 C4 in the netlist writer, and the ac bench, tuned through the replica, reads 30.48 to 31.64 dB over tt, ss and ff and fails the attenuation row (``signoff run signoff/lpf5.toml``).
     - Covered now on the ideal netlist and on the schematic filter. Not covered: the filter's layout, which is not built yet.
   * - 3
     - With gm tuned by current alone, the ss corner with high capacitance needs 1.7 times the tt current, which breaks the 1.0 mA row.
     - high
     - Bias current clamped, range carried by the triode device at constant current, 40 uA per cell with CMFB.
     - The tail current is clamped between a floor and a ceiling a quarter above it, and the range device carries the rest of the range. The ota bench's cell current row (gm_cell_current) reads 33.2, 32.0 and 37.1 uA at tt, ss and ff for vtune from 0 V to 1.8 V. The ac bench's idd_ma reads 0.342, 0.358 and 0.371 mA at tt, ss and ff on the schematic filter.
     - Covered now at cell level and on the schematic filter, and met.
   * - 4
     - The 320 mV linear range needs about 115 uA per cell, and the common-mode window at ss, 1.62 V, is closed by 62 mV.
     - high
     - Swing sized from the THD condition (100 mV differential, 200 mV at G_in), PMOS at 0.5 uA per square or less, vcm centred in the window at each corner.
     - The sizing computes the window at every corner and crossing, and vcm follows the pair's gate-source voltage over a replica of its tail margin. The ota bench prints the least saturation margin with 100 mV differential input and 50 mV output swing at the tuned point and at vtune 0 V and 1.8 V (row gm_saturation_margin, at every corner since row 26): 76.1, 95.5 and 64.4 mV at tt, ss and ff on the extracted cell (``signoff run signoff/lpf5.toml``, 2026-12-25).
     - Covered now at cell level and met.
   * - 5
     - The bisection window crosses dead and collapsed regions, so a search can fail or find a wrong root, and a start-up compared with a railed DC solution passes.
     - high
     - Tuning monotonic and in mode over -0.3 V to 2.1 V, every search step checks the operating mode, hold = 0 where a sample cannot tune, start-up judged against absolute levels.
     - The vtune sweep from -0.3 V to 2.1 V in 50 mV steps at tt, ss, ff, ss at -40 C and ff at 125 C with 1.62 V is monotonic and in mode everywhere. The ota bench checks the output common mode at every step of its 14-step bisection and prints no figure when the search leaves the mode or does not bracket its target; ``tests/test_ota_bench.py`` runs the bench on stand-in cells with a planted dip, an unreachable target and a common mode that leaves its window. On the filter, the ac and mc benches bisect vtune over -0.3 V to 2.1 V in 14 steps on the replica and check the common modes at every step and the replica's offset and the filter's DC gain where the replica reads within a factor of two of its target; the tune bench checks the filter at every step. The mc bench prints hold = 0 where a sample cannot tune. ``tests/test_filter_benches.py`` runs the three decks on a stand-in filter with an unreachable target, common modes just past their window, a DC gain just past 1 dB and a gm jump that sends the search wrong.
     - Covered now at cell level and on the schematic filter. Not covered: the start-up bench, which is not built yet (todo row startup).
   * - 6
     - The ripple sweep misses f_pass, so a lossy filter with a true ripple of 1.53 dB reads 1.2 to 1.3 dB and passes.
     - medium
     - f_pass itself is in every passband sweep, and the ripple measurement refuses a sweep without it.
     - ``test_ripple_needs_the_edge_in_the_sweep`` and ``test_ripple_counts_the_edge_point`` on the measurement code. ``test_lossy_ladder_fails_a_ripple_limit_of_one_and_a_half_db`` reads 1.530 dB on an ideal ladder with lossy cells and fails the 1.5 dB limit. The ac bench's passband sweep ends on f_pass (2,501 linear points from 1 Hz), and ``tests/test_filter_benches.py`` reads a lossy stand-in filter through it at the ripple the model gives for it.
     - Covered now on the ideal netlist and in the ac bench.
   * - 7
     - The common-mode loops are never checked on the extracted filter, and AC benches report figures even for a filter that oscillates or has latched.
     - medium
     - The CMFB is compensated in the cell and checked at node 1 with its three cells. Common-mode step, hold and start-up rows (cm_step, cm_hold, startup) run in the ac deck after its tuned point at every corner.
     - The ac bench's transients, read by benches/cm_transients.py (``tests/test_cm_transients.py``), in ``signoff run signoff/lpf5.toml``; figures in the filter description, Measured figures.
     - Covered now on the schematic filter and met; pending on the extracted filter until it is laid out.
   * - 8
     - The gain_high stretch row needs G_in at 2.7 times the other cells' gm, which one identical cell cannot give.
     - note
     - Repeated gm_ota instances in parallel with G_in, biased from vgain (rows 17 and 23): two, for +2.6 dB with each at gm_high_s. The binding rows run with vgain at 0 V.
     - The gain bench, stretch.
     - The gain cells are built; the gain bench is not built yet (filter benches).
   * - 9
     - The replica integrator has no DC feedback, so with a DC gain of 500 an input offset of 2 mV asks for 1 V of differential output. The outputs rail and the unity-gain frequency no longer measures gm/C, and only the mismatch row shows it.
     - high
     - The replica bench closes slow DC feedback from each replica output to the opposite input (1 GOhm) and AC-couples the test signal (1 nF). Every search step checks the replica's output offset and common mode.
     - ``tests/cases/replica_offset.sp`` on an ideal replica cell: 1.000 V of differential output open loop, 2.0 mV with the feedback, and the same unity-gain frequency within 0.01%. The ac and mc benches close the feedback about vcm (1 GOhm, 1 nF) around the transistor-level replica and check its offset (100 mV) and common mode (50 mV) at every step near its target; ``tests/test_filter_benches.py`` plants offsets of 95 mV and 105 mV in the stand-in replica and checks that its inputs sit at vcm.
     - Covered now in the ac and mc benches on the schematic filter.
   * - 10
     - The MOS-only reference (a beta multiplier whose resistor is a triode NMOS gated by vdd) delivers 2.3 times more current at ff than at ss, while gm per current is lower at ss. In the first sizing, which held the cell to 40 uA at every corner, the extracted cell reached only 49.9 uS at ss with vtune at 2.1 V, so the ota bench could not tune it to 50 uS there.
     - high
     - A reference whose triode resistor is gated by a diode on the reference current instead of vdd, with its mirrors in strong inversion for mismatch. The unit current is set so that the cell at the ceiling of its tail current draws 95% of the 40 uA row at the corner where the reference is highest, and the size step corrects the reference's scale by operating-point runs, because the device table's equations miss its current.
     - The sizing notes, the ota bench's rows gm_cell_current and gm_linearity, and ``python3 -m rotaxa reference-study designs/lpf5.toml doc/reference_study.md``.
     - Fixed: gm_bias's reference is now a weak-inversion multiplier whose resistor is gated by a diode of its own length on the reference current. It spreads 1.23 over the corners and crossings (1.17 over tt, ss and ff), and the cell current row is met (37.1 uA at ff). ``python3 -m rotaxa reference-study designs/lpf5.toml doc/reference_study.md`` reports the spread.
   * - 11
     - Loading the kit's models dominates a whole-filter run (review round two: one gm_ota with gm_bias loads in 15.6 s, twelve in 121.9 s), so about 45 whole-filter runs per sign-off would take over an hour on 2 cores.
     - high
     - Time one whole-filter run first; bisect on the replica inside the same run as the filter's sweeps; one run per corner and per mismatch sample; a short fixed-vtune deck for cell mismatch.
     - One ac run alone at tt took about 98 s, of which about 28 s loading the models. In ``signoff run signoff/lpf5.toml`` (8 cores) the filter benches took ac 3 runs, 257 s of run time in all, tune 6 runs 448 s, mc 30 runs 2,464 s; the whole run 12 min 53 s. On 2 cores (taskset on a clean clone, empty HOME) .ci/run took 34 min 2 s, of which the spec group 1,374 s and the faults 419 s.
     - Covered by the run times on 8 and on 2 cores.
   * - 12
     - A gm mismatch row that re-bisects vtune in every sample cannot fail: the ota bench on stand-in cells scaled by 0.95, 1.00 and 1.05 reads 50.0020, 50.0030 and 49.9974 uS.
     - high
     - Two gm_ota on one gm_bias at one fixed vtune, the tuned point at tt, in each sample; the row gm_mismatch holds the spread of their gm ratio (at most 0.0141, 1% per cell). Both cells' outputs are held at vcm by voltage sources, because floating outputs integrate each cell's offset current and measure the PMOS sources' mismatch instead of gm's.
     - ``tests/test_mismatch_bench.py`` runs the mismatch deck on stand-in cells: a planted 2% gm difference reads 1.02 (and 0.98 the other way), and a cell far off its gm prints no ratio. On the extracted cells the row reads 0.0133 and bias_mismatch 0.0208 over 30 samples at tt (``signoff run signoff/lpf5.toml``, with gm_bias's second converter).
     - Covered now and met.
   * - 13
     - Halving 2C4 in the synthesis output breaks the build (its own ideal run fails and exits 1) and retunes the replica target from 2.6521 to 2.5009 MHz, which hides the damage.
     - high
     - The fault patches the transistor-level netlist writer after the synthesis' checks, so the replica target stays the clean one.
     - The fault halved_lowest_zero_capacitor patches the capacitor list of rotaxa/filter_netlist.py and rebuilds only the filter's netlist and the capacitor block, which both take that list; the ac bench reads 30.48 to 31.64 dB and fails the attenuation row (``signoff run signoff/lpf5.toml``).
     - Covered now and caught.
   * - 14
     - The saturation reader left out the range device only because its gate net was named vtune. With the gate on a vc2 net from gm_bias, the triode device counts as a saturated one and the met row gm_saturation_margin would fail.
     - medium
     - The reader recognises the range device by its role: a device whose drain and source join the two halves of the input pair, found from the devices gated by the cell's first two ports, in either pin order. A pair whose halves share a net fails the reader.
     - ``tests/test_saturation.py`` puts the range device's gate on vc2 and other names, in both pin orders, and checks that netlists without an input pair or with halves on one net fail. Since row 16 the range device is two halves gated by a diode on their midpoint; ``tests/test_saturation.py`` also leaves out both halves and keeps the diode, and gm_saturation_margin reads 76.1, 95.5 and 64.4 mV at tt, ss and ff on the extracted cell.
     - Covered now and met.
   * - 15
     - A capacitor row "extracted within 2% of the synthesis" fails at ss and ff on a correct array: the unit grows by about 14% at cap high and shrinks by about 13% at cap low against the synthesis' single value.
     - medium
     - Compare each capacitor with its unit count times that corner's unit value from the kit's area and perimeter capacitance.
     - The cap bench (benches/caps.py, row cap_match) reads the area and perimeter capacitance from the capacitor-corner file of each run's header, 253.503 fF, 288.896 fF and 219.213 fF for the 11.07 um unit at tt, ss and ff (``tests/test_caps_bench.py`` holds these to the hand calculation). On the extracted lpf5_caps the largest error reads 0.996%, 0.874% and 1.151% at tt, ss and ff (``signoff sim signoff/lpf5.toml caps`` at each corner).
     - Covered now and met.
   * - 16
     - A cell's gm moved by -0.44, -0.19 and -0.79% per mV of its input common mode at tt, ss and ff (the schematic cell), because the range device's overdrive was vc2 less the pair's source voltage. Every cell input is another cell's output, whose common mode carries that cell's CMFB offset (5 to 20.5 mV in ten mismatch samples), so the filter's cells spread by more than the benches that hold every input at vcm show.
     - high
     - The range device is two halves in series whose gate is a diode one threshold above their midpoint, fed from half of the tuning converter's current by a copy of its PMOS mirror in each cell, so the gate follows the pair's source common mode. A gm_mismatch case drives one cell's inputs from another cell's outputs.
     - Row gm_cm_slope of the ota bench (both inputs 10 mV above and below vcm at the tuned point) at tt, ss and ff: +0.0028, +0.0017 and -0.0023% per mV on the extracted cell, at most 0.1; the probe deck benches/probes/cm_slope.sp read +0.00517% per mV at tt against the bench's +0.00517% on the first sizing of the split range device, as a second calculation (the transconductor description). Row gm_mismatch_cascade (the mismatch deck's cascade case, ``tests/test_mismatch_bench.py``): 0.87% over 30 samples, at most 1.41%. The mc bench on the schematic filter holds 30 of 30 at tt (``signoff run signoff/lpf5.toml``, 2026-12-25).
     - Covered now and met.
   * - 17
     - G_in took its range gate from its own converter of vgain, whose mismatch moved G_in against the other cells (vc2g 17.8, 35.8 and 29.0 mV off vc2 in three samples), and ten of 30 samples left the mode check's 1 dB window on the passband gain.
     - high
     - G_in is one gm_ota on vc1 and vc2 like every other cell; the gain control is separate gain cells in parallel with it (row 23). The benches of the binding rows hold vgain at 0 V.
     - ``tests/test_filter_netlist.py`` holds G_in on vc1 and vc2 and the gain cells alone on vc1g and vc2g. The mc bench on the schematic filter holds 30 of 30 at tt (row mismatch_yield/schematic, ``signoff run signoff/lpf5.toml``, 2026-12-25), and, run once outside CI, 28 of the 28 samples that ran at ss and 26 of 29 at ff (three runs ended by the machine's memory; the filter description gives the command and the mechanism of the three at ff). The failing samples of the runs on the way (29 and 25 of 30) all left the output's common-mode window at the search's step at vtune 0.3 V, where the cells sat at 1 uS; the range floor in gm_bias took the cells there to 4.6 to 11 uS (the filter description, mismatch samples). The mc bench on the extracted filter waits for its layout.
     - Covered now on the schematic filter and met; pending on the extracted filter.
   * - 18
     - The CMFB loop drives about 134 uS into some 14 fF per output net, with a second pole near 48 MHz at the CMFB amplifier's output, which puts its phase margin at 10 to 15 degrees by hand, and no bench can see an oscillation.
     - high
     - A MIM capacitor of 125 fF from each output to vcmp, and a sense pair in moderate to strong inversion whose gain to vcmp (about 0.7) matches the capacitors' divider (about 0.8), so the loop has no pole at vcmp and no slow doublet. Benches for loop gain, common-mode step and start-up (row 27).
     - The cmfb bench (benches/cmfb.sp, benches/loop_gain.py, ``tests/test_loop_gain.py``) and the ac deck's transients at tt, ss and ff in ``signoff run signoff/lpf5.toml``; the hand calculation of node 2 in the transconductor description.
     - Covered now and met.
   * - 22
     - Figures quoted without a committed run: the larger gain converter was 7,080 um^2 in the transconductor description and 8,600 um^2 in the sizing's comment, and the 16- and 24-sample cell runs and the probe of mismatch sample 17 had no committed deck. A mutation draw at review also left three test gaps: the rows' facing in the capacitor array, the order of the capacitor bench's import path, and the strap's length.
     - medium
     - The probe decks benches/probes/gain_spread.sp (removed when G_in moved to vc2, row 17; it remains in the history) and benches/probes/mc_nodes.sp, run through signoff/probes.toml, make each figure; each figure names its command, and both area figures read 7,079 um^2 (14,066 um^2 against 6,987 um^2 of gm_bias). A test draws the array from source and reads its GDS back; a test runs the capacitor bench with a decoy rotaxa first on PYTHONPATH; a test holds each unit's metal4 strap to at most 2% of its MIM layer.
     - Reruns of every quoted figure (the commands in the transconductor description, gm_bias, and the filter description's mismatch paragraph): 3.6% extracted, 5.4% and 3.1% on the schematic cells, 1.16% for two cells on one vc2; sample 17 at 0.698 V reads 1.73 dB of DC gain low and vc2g 35.8 mV below vc2, as before. Each of the three mutations, applied to a copy, fails its new test. The doubled strap (6,000 nm), built in a copy, stays clean in DRC and LVS and raises the cap bench's largest error from 0.996%, 0.874% and 1.151% to 1.195%, 1.049% and 1.382% at tt, ss and ff.
     - Covered now, in the repair commits of the figures and the test gaps.
   * - 23
     - Gain cells on a converter that only reaches a floor give 1.1 to 2.1 uS each at vgain 0 V, against about 1.5 uS from each filter cell at the tune bench's step at vtune 0.3 V; two of them lift the DC gain by about 9 dB there and void the search.
     - high
     - The gain cells' tail bias vc1g comes from the vgain converter alone, with no floor, and a sink of about 1.3% of the reference current holds it at vss while that converter carries less; their CMFB and load sources follow the tail, and their range gates' source is on vc2g. Two cells, counted from the stretch row gain_high with each at gm_high_s. Node 1's common-mode loop is measured with them off and on.
     - Row gain_cells_off of the ota bench (two gain cells against a filter cell at every 50 mV step of vtune from -0.3 V to 2.1 V): 0.0038%, 0.144% and 0.0023% at tt, ss and ff, at most 1% (``tests/test_ota_bench.py`` just past 1% and at the least gm in either place); the probe gain_off reads 0.27, 6.61 and 0.25 nS for the two at vgain 0 V. Row gain_cells_off_dc_gain of the tune bench at vtune 0.3 V and vgain 0 V on the schematic filter: -6.122, -6.193 and -6.095 dB, within 1 dB of -6.02 dB (``tests/test_filter_benches.py`` reads it on the stand-in with gain cells at a share of the cells' gm). tune_low and tune_high met at every corner; the cmfb bench's node 1 with the gain cells off (89.0 degrees or more) and on (81.0 or more), and the ac deck's step of node 1 with vgain at 1.8 V (at most 6.2% of overshoot) at tt, ss and ff (``tests/test_cm_transients.py``, ``tests/test_loop_gain.py``). ``tests/test_gain_cells.py`` holds the count.
     - Covered now and met on the cells and the schematic filter; the gain bench of the stretch rows is not built yet.
   * - 26
     - The saturation margin row was held at ss only, as the corner of least headroom, but the extracted cell kept 62.9 mV at ss and only 42.6 mV at tt and 33.2 mV at ff, against 50 mV.
     - medium
     - The row holds at every corner and crossing that signoff runs, and vcm is centred for the worst of them: a replica finger of half a pair finger's width lifts vcm by about n Ut ln 2, between the tails at ff with vtune 0 V and the range gate's PMOS source at ss with vtune 1.8 V.
     - gm_saturation_margin at tt, ss and ff: 76.1, 95.5 and 64.4 mV on the extracted cell (``signoff run signoff/lpf5.toml``, 2026-12-25); ``tests/test_saturation.py`` for the reader. The crossings study, which would measure the margin at ss cold and ff hot and with the capacitor corners, is not built yet (pending row todo:study:crossings).
     - Covered at tt, ss and ff and met; the crossings wait for their study.
   * - 27
     - A CMFB phase-margin bench cannot be built on the extracted filter: it is one flat netlist, a deck cannot cut a net, and breaking one cell's loop at a node of three cells reads T/(1+2T).
     - medium
     - gm_ota_cmfb, the cell from the same template with the current sources' gates on their own port vcmpx, laid out and extracted like gm_ota. The cmfb bench cuts every loop of a node at once by double injection at vcmp and prints the margin of one cell with its differential capacitor, of node 1 and of node 2. On the filter the binding rows are the common-mode step's overshoot and the hold.
     - The cmfb bench on the extracted gm_ota_cmfb at tt, ss and ff; the cm rows on the filter. The node's wiring from the extracted filter joins the cmfb bench when the filter is laid out.
     - Covered now on the cells and met; the node wiring waits for the filter's layout.
   * - 28
     - One schematic gm_ota with only a differential capacitor as load has about -18 degrees of CMFB phase margin, and the schematic filter sits in a common-mode limit cycle of 1 to 1.6 V at 53 to 58 MHz on every node, while the ac, tune and mc benches still print passing figures.
     - high
     - The CMFB compensation of row 18 inside the cell, with no capacitance from the outputs to ground. The cells' larger output capacitance (69.05 fF) is subtracted in the synthesis, which now rounds to 122 units of 11.69 um.
     - The cut cell without compensation read -16.4 degrees at tt in a deck outside the project, the same deck with the compensation reads the cmfb bench's figures; the cm_hold row (at most 5 mV) holds every node of the filter in a transient from its operating point at every corner.
     - Covered now and met on the schematic filter.
   * - 29
     - The documents listed thd only as unbuilt, gave vcm as about 0.9 V, and stated neither that vtune needs resetting over temperature and supply nor the output's load.
     - medium
     - Each statement corrected.
     - None, documents only.
     - Closed.
