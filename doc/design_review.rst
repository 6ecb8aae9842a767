Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, each
working concrete cases through it by hand. A second reading of the plan added three
more cases (R8 to R10), the review of the first cut on transistors added R11 to
R16, and the review of the plan's second revision added R17 to R21. R22 and R23 were
found while that revision was built. Each row gives the failing case, its severity, the fix that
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
   * - R11
     - ``reverse_step`` printed ``switch_opened = 0`` at every corner. After the step
       from -5 to -13 dBm the path current dipped to -4.9 uA for about 0.2 us at
       ff_hot and then stayed forward, so the row was met with the comparator never
       acting in its window.
     - medium
     - The locked row stands as defined. The same run goes on for 8 us after the
       step and prints whether, when and by which block the switch opens, the peak
       reverse current and the reverse charge from the step to the end.
     - ``reverse_step`` at every corner, row ``reverse_long`` (at most 5%).
   * - R12
     - In a step from -8 to -13 dBm at tt, VOUT fell through the lower trip at
       0.593 V and EN fell, but VSW stayed near 0 V for 6.6 us, so the closed switch
       carried 22.7 uA with the comparator off. The driver's regular-threshold
       inverters barely conduct at that supply.
     - high
     - The driver's last stage sits on an ``en``-gated foot, and an lvt PMOS
       (W 2, L 1) pulls VSW to VOUT whenever ``en`` is low.
     - ``disable`` at every corner, row ``disable_release`` (at most 1 us from EN to
       VSW at VOUT/2); ``reverse_step`` prints the same time where EN falls.
   * - R13
     - At low power the closed switch's drop could sink into the band between the
       turn-off threshold and the turn-on threshold, so the comparator would open,
       VRECT2 would rise unloaded, and the switch would close again.
     - medium
     - None needed in steady state. On the slow power ramp the drop is smallest at
       -5 dBm (28 to 29 mV) and grows as the power falls (44 to 137 mV at -12.8 dBm),
       because the on-resistance rises faster than the path current falls. With
       VOUT held at 1.45 V the turn-off ramp does chatter (pending).
     - ``make power-ramp`` (recorded in its note) counts VSW edges both ways at
       every corner; ``make crossings`` covers 1.45 V.
   * - R14
     - The rule of R5, (I_rev - Cstore x 0.6 V/us) x t_d at most 1.5 pC, does not
       hold by its own figures: (26.9 - 18) uA x 260 ns = 2.3 pC at tt and
       (64.4 - 18) uA x 176 ns = 8.2 pC at ff_hot. The static I_rev of
       ``hp_reverse`` (VRECT2 held at 1.25 V) never arises, because VRECT2 follows
       VOUT down through the closed switch.
     - medium
     - R5 is restated on the measured reverse charge of the 8 us step run. With
       30 pF it is 0.18 pC (0.38%) at ff_hot and zero at tt and ss_cold. Scratch
       runs of the ff_hot step on the schematic with Cstore at 14.8 and 7.4 pF gave
       1.02 pC (2.2%) and 1.65 pC (3.6%), with peak reverse currents of 16.4 and
       24.6 uA against 4.9 uA. Cstore stays at 30 pF, about thirteen times inside
       the 5% budget, because the charge grows steeply as it shrinks.
     - ``reverse_step`` rows ``reverse_charge`` and ``reverse_long`` at every corner.
   * - R15
     - Thin margins on the first cut, to be checked on the extracted core: the
       turn-off delay (365 ns at ss_cold against 400 ns), and the switch well
       (273 mV forward at -5 dBm, ss_cold, against 300 mV, with neither selector
       device conducting across the closed switch). The first extraction then gave
       636 ns at tt, because ``fall`` carries 10.4 fF of wiring.
     - high
     - A replica-biased lvt follower holds ``fall`` just below the detector's trip
       while the switch is closed, and a third lvt PMOS gated by VSW ties the well
       to VRECT2 while the switch is closed. The delay bench now steps 10 mV past
       the corner's own threshold, where it had carried the tt threshold to every
       corner (3 mV of overdrive at ss_cold, 20 mV at ff_hot).
     - Rows ``core_turnoff_delay`` and ``well_forward_m5`` at every corner on the
       extracted core.
   * - R16
     - The first-cut detector's trips followed one PMOS threshold (0.565/0.424 V at
       ff_hot against 0.845/0.714 V at ss_cold), and with the path closed at
       -13 dBm, ff_hot, VOUT settles at 0.610 V, so a lower trip near 0.6 V never
       disables the path there.
     - high
     - An hvt pull-up against a mirrored stack of three NMOS diodes, so the shifts
       of the two device types partly cancel, with a hold switch that limits the
       hysteresis at ff_hot. The lower trip is 0.665, 0.639 and 0.678 V at tt,
       ss_cold and ff_hot on the ``detector_trip`` ramp (schematic, commit 186e321).
       Near its trips at ss_cold the detector runs on tens of picoamps and responds
       in tens to hundreds of microseconds (pending).
     - ``detector_trip`` rows and ``off_start`` at every corner; the disable at a
       fast VOUT fall is pending.
   * - R17
     - A unit current set by a resistor of the same kind cancels the resistor corner but
       follows the voltage across the setting resistor, and every device drop spreads
       past the 1.40 to 1 that the step allows over the corners and crossings.
     - high
     - A subthreshold PTAT cell over res_high_po (``trim_bias``) with a start-up
       circuit. On the schematic it holds the step at 5.89 to 7.69 mV over the six
       corners and crossings (1.31 to 1), but its own floor is 0.70 V at ss_cold, it
       takes up to 44 us to start, and the step spreads by 9% over mismatch, so it is
       not wired into the comparator yet (pending).
     - ``trim_bias_start`` at every corner and crossing; ``trim_span`` and the
       crossings for the step that the comparator uses.
   * - R18
     - The comparator's floor left out the string and trim drops, and a lower trip just
       above it is crossed before a lagging EN falls.
     - medium
     - The floor is measured at every corner at codes -7, 0 and +7, and below it the
       switch stays open.
     - ``comparator_supply`` prints ``floor_v``; ``below_floor`` holds the reverse charge
       100 mV below it; ``detector_fall`` prints VOUT at the EN edge.
   * - R19
     - A detector test at 10 mV/us accepts a lag that leaves VOUT under the floor for
       microseconds after a power drop.
     - medium
     - The detector's hold leg became a switched sink, so the pull-up has nothing to
       fight on a fall, and the fall bench uses the 2 us time constant of the real
       decay.
     - ``detector_fall`` at every corner and crossing.
   * - R20
     - The DC-boosted gate can pass 1.95 V at -5 dBm and ss_cold.
     - medium
     - Belongs to the boosted low-power rectifier, which is not built yet.
     - ``vpair_m5`` and ``vpair_step`` once it is.
   * - R21
     - The slow power ramp takes about three core-hours a corner and cannot run in CI.
     - medium
     - The ramp stays a recorded make target; CI covers the same hazards with the
       detector's fall, the core's threshold at both ends of VOUT and the fixed-power
       edge counts.
     - ``make power-ramp``, recorded in records/power_ramp.toml; CI prints each bench's
       run time.
   * - R22
     - After a turn-off, the decision node of the first comparator took about 0.4 us to
       recover, so at -5 dBm and ss_cold a late turn-off and a slow turn-on formed a
       limit cycle of about 0.67 us.
     - high
     - The mirror comparator swings ``fall`` from the current balance, a clamp into
       ``mir`` limits its upper swing, and the detector stage has a four-unit source.
     - ``comparator_supply`` rows on the turn-on delay, VRECT2 returning 100 ns after a
       turn-off, at the floor and at 1.5 V.
   * - R23
     - With the signal devices behind the trim resistors, their current, which grows
       tenfold for 80 mV of overdrive, was stored on the 2 pF bypass across the
       resistor. The VRECT2 drop of a closing switch then read as VRECT2 below VOUT and
       reopened the switch, and the start at -5 dBm and ss_cold cycled every 0.4 us.
     - high
     - The trim resistors carry only the diodes' bias and the legs, and the signal
       devices sit on VRECT2 and VOUT. Feed-forward capacitors from each input to its
       diode's gate, which hold a charge that does not depend on the signal, keep the
       comparator fast, and a kick from ``close`` into ``gate_r`` applies the hysteresis.
       The floor rose by about 0.07 V.
     - ``pce_m5`` from both starts at every corner (``vsw_edges_m5_off``).

