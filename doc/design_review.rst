Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, each
working concrete cases through it by hand. A second reading of the plan added three
more cases (R8 to R10). Each row gives the failing case, its severity, the fix that
the design carries, and the bench or figure that covers it. Figures quoted in the
README name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -5 dBm the closed switch's drop (path current times on-resistance) sits at or
       below the trimmed turn-off threshold, so the switch opens with forward current
       flowing and VOUT saws by 20 to 30 mV at about the averaging period.
     - high
     - The switch is sized by its on-state drop, at least 20 mV at every row power
       where the comparator is enabled.
     - ``pce_m8`` and ``pce_m5`` print ``vsw_edges`` and ``vdrop_mv`` over the last
       two windows; the ``vsw_edges`` rows require zero edges from both starts.
   * - R2
     - A trim made of current legs into a weak-inversion pair is logarithmic in the
       code and grows with temperature, so either the range or the step fails.
     - high
     - Each step is a unit current copied from IREF through a res_high_po resistor in
       series with one common-gate source, linear in the code.
     - ``trim_span`` prints all 14 steps at every corner; ``threshold`` runs 30 samples.
   * - R3
     - Legs that move only the turn-off decision invert the hysteresis from code +2 on,
       and a falling ramp that reads only the first edge still passes.
     - high
     - The trim moves the shared input offset, so both thresholds move together;
       hysteresis comes from a leg switched by the comparator's output.
     - ``trim_span`` ramps both ways at all 15 codes and prints
       ``hysteresis_min_mv``; a ramp with more than one VSW edge fails.
   * - R4
     - A detector on VRECT2 is tripped by the open path, enables the comparator on a low
       supply, and the closing switch dumps Cstore below the lower trip, so it cycles.
     - high
     - The detector senses VOUT, which rises when the path closes. Its lower trip is
       0.665 V tt, 0.639 V ss_cold and 0.678 V ff_hot on the ``detector_trip`` ramp
       (``signoff sim`` of the schematic at commit 186e321). At ff_hot that is above
       the 0.610 V at which VOUT settles at -13 dBm with the path closed.
     - ``detector_trip`` rows hold both trips at every corner, and ``off_start``
       shows one EN edge in a start from 0 V. The slow power ramp is recorded in its
       note (pending where it misses).
   * - R5
     - A 100 ns turn-off does not fit the current budget, and Cstore had no size
       against the reverse current of hp_rectifier after a power drop.
     - high
     - Turn-off budget of 300 ns (400 ns at ss_cold); Cstore sized so that
       (I_rev - Cstore x 0.6 V/us) x t_d stays at or below 1.5 pC.
     - ``hp_reverse`` prints I_rev, ``path_core_delay`` prints delay and current,
       ``reverse_step`` prints peak reverse current and delay, and over 8 us after
       the step which block opened the switch and the reverse charge (row
       ``reverse_long``).
   * - R6
     - The loss of an L-match from 50 ohm into a few kilohm with Q 30 inductors leaves
       almost no margin on the 30% row.
     - medium
     - The network must deliver at least 75% into the rectifiers, which must convert
       at least 48%, with at most 300 fF of input capacitance.
     - Rows ``network_efficiency``, ``rectifier_efficiency`` and
       ``rectifier_input_capacitance``; the PCE benches print ``prf_uw``.
   * - R7
     - The CI arithmetic undercounted the harvester runs.
     - low
     - The estimate was restated.
     - CI prints each bench's run time.
   * - R8
     - A PCE bench that starts with the path closed misses a tag that arrives on the
       low-power path alone, settles between the detector's trips and never enables
       the path.
     - high
     - The detector's upper trip (0.809 V tt, 0.832 V ss_cold, 0.795 V ff_hot on the
       ``detector_trip`` ramp, ``signoff sim`` of the schematic at commit 186e321)
       lies below the settled VOUT of the low-power path alone. Scratch harvester
       runs on the schematic, 12 us with DIS held high and code 0, settle it at
       0.951, 0.976 and 0.902 V at -8 dBm and 1.175, 1.231 and 1.097 V at -5 dBm
       (tt, ss_cold, ff_hot): at least 107 mV of margin, at ff_hot and -8 dBm. Those
       runs held DIS high, so the detector's design barely enters them.
     - ``pce_m8`` and ``pce_m5`` also start with DIS holding the path open while VOUT
       rises from below that value, then release it; ``pce_pct`` is the lower of the
       two starts, and the rows ``path_enabled_m8_off`` and ``path_enabled_m5_off``
       require EN high at the end.
   * - R9
     - A quiescent figure that counts only the VOUT supply leaves out the comparator
       branch and trim legs that draw from VRECT2.
     - medium
     - ``iq_na`` is the sum of the currents from the VOUT and VRECT2 sources, IREF
       included, at codes -7, 0 and +7, and the worst is printed.
     - ``quiescent``
   * - R10
     - A switch n-well tied to VOUT forward-biases its source junction whenever VRECT2
       runs ahead of VOUT, which in silicon is a vertical PNP into the substrate that
       the MOS model does not show.
     - high
     - The n-well is tied to the higher of VRECT2 and VHP by a bulk selector; no
       option of a well on VOUT remains.
     - Rows ``well_forward_cold_start``, ``well_forward_m5_start`` (from 0 V at
       -5 dBm with DIS high) and ``well_forward_m5`` hold the junction's forward bias
       under 300 mV.
