Design review table
===================

Each finding of the design review of the filter plan has a row here, with the case that fails, its severity, the fix, and the test or run that covers it. Row 9 is a case from a second review of the plan. A row is marked as covered now only where the named test or run exists and passes; otherwise it names the part that will cover it.

The figures quoted for the ideal netlist come from ``python3 -m pytest -v tests/test_ideal_ac.py tests/test_replica_offset.py``, run on the ideal ladder in ngspice.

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
     - ``test_one_pole_per_cell_after_retuning`` puts one pole in every ideal cell, retunes the -3 dB point in four fixed steps and reads 4.71, 2.02 and 1.29 dB. The characterisation bench's phase at every corner and the extracted ac bench at ss come with the transconductor and the filter benches.
     - Covered now on the ideal netlist. The cell and filter parts are not built yet.
   * - 2
     - Halving C4 is tuned away when the bench retunes the filter's own -3 dB point (39.6 dB on the ideal ladder).
     - high
     - The benches tune through a replica integrator that shares the filter's bias, and the edge sits 3% high.
     - ``test_halved_c4_retuned_on_its_own_cutoff`` reads 39.62 dB. ``test_halved_c4_tuned_through_the_replica`` reads 33.89 dB with the edge at 2.5 MHz and 31.23 dB with the edge at 2.575 MHz. The fault entry on the extracted filter comes with the filter benches.
     - Covered now on the ideal netlist. The fault entry is pending.
   * - 3
     - With gm tuned by current alone, the ss corner with high capacitance needs 1.7 times the tt current, which breaks the 1.0 mA row.
     - high
     - Bias current clamped, range carried by the triode device at constant current, 40 uA per cell with CMFB.
     - The sizing report's current table and idd_ma of the ac bench at every corner.
     - Not built yet (transconductor and bias cell).
   * - 4
     - The 320 mV linear range needs about 115 uA per cell, and the common-mode window at ss, 1.62 V, is closed by 62 mV.
     - high
     - Swing sized from the THD condition (100 mV differential, 200 mV at G_in), PMOS at 0.5 uA per square or less, vcm centred in the window at each corner.
     - The operating-point bench at ss, 1.62 V, with the swing applied, at the tuned point and both tune ends.
     - Not built yet (transconductor and bias cell).
   * - 5
     - The bisection window crosses dead and collapsed regions, so a search can fail or find a wrong root, and a start-up compared with a railed DC solution passes.
     - high
     - Tuning monotonic and in mode over -0.3 V to 2.1 V, every search step checks the operating mode, hold = 0 where a sample cannot tune, start-up judged against absolute levels.
     - A vtune sweep from -0.3 V to 2.1 V at tt, ss, ff and the crossings, and a unit test of the search with a planted dip and a failed measure.
     - Not built yet (bias cell and benches).
   * - 6
     - The ripple sweep misses f_pass, so a lossy filter with a true ripple of 1.53 dB reads 1.2 to 1.3 dB and passes.
     - medium
     - f_pass itself is in every passband sweep, and the ripple measurement refuses a sweep without it.
     - ``test_ripple_needs_the_edge_in_the_sweep`` and ``test_ripple_counts_the_edge_point`` on the measurement code. ``test_lossy_ladder_fails_a_ripple_limit_of_one_and_a_half_db`` reads 1.530 dB on an ideal ladder with lossy cells and fails the 1.5 dB limit.
     - Covered now on the ideal netlist. The ac bench comes with the filter benches.
   * - 7
     - The common-mode loops are never checked on the extracted filter, and AC benches report figures even for a filter that oscillates or has latched.
     - medium
     - CMFB designed for node 1 with its three cells. Common-mode step and start-up benches are binding project rows on the extracted filter at every corner.
     - Those two rows at tt, ss and ff.
     - Not built yet (filter benches).
   * - 8
     - The gain_high stretch row needs G_in at 2.7 times the other cells' gm, which one identical cell cannot give.
     - note
     - G_in may be built from repeated instances of the cell for that row. The binding rows do not depend on G_in.
     - The gain bench, stretch.
     - Not built yet (filter benches).
   * - 9
     - The replica integrator has no DC feedback, so with a DC gain of 500 an input offset of 2 mV asks for 1 V of differential output. The outputs rail and the unity-gain frequency no longer measures gm/C, and only the mismatch row shows it.
     - high
     - The replica bench closes slow DC feedback from each replica output to the opposite input (1 GOhm) and AC-couples the test signal (1 nF). Every search step checks the replica's output offset and common mode.
     - ``tests/cases/replica_offset.sp`` on an ideal replica cell: 1.000 V of differential output open loop, 2.0 mV with the feedback, and the same unity-gain frequency within 0.01%. The transistor-level replica bench comes with the filter benches.
     - The case holds for the plan. The rule is written into the filter's description and the bench is pending.
