Corner crossings
================

The sign-off corners pair slow process with high resistance and capacitance at 0 C,
and fast process with low resistance and capacitance at 70 C, all at a held VOUT of
1.0 V. The specification's ranges also allow the other pairings of passives against
transistors and a fast hot part running at the bottom of its supply. We run each
block's shortest bench once at these crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Resistors and capacitors
     - Held VOUT
   * - ss_cold_rclow
     - ss
     - 0 C
     - low
     - 1.0 V
   * - ff_hot_rchigh
     - ff
     - 70 C
     - high
     - 1.0 V
   * - ff_hot_low
     - ff
     - 70 C
     - low
     - 1.0 V, then the detector's lower trip

The lowest VOUT on which the comparator has to work is the detector's lower trip,
since below it the path is disabled. ``make crossings`` runs ``detector_trip`` at
ff_hot_low first, reads the lower trip from that run, and runs ``path_core_delay``
once more with vdd, its held VOUT, set to that level. ``rect_fit`` and
``hp_reverse`` hold their own operating points and ``detector_trip`` defines the
trip, so none of them is repeated at the low supply.

``core_levels`` finds the trim code at VOUT 1.0 V with the trim search of the
sign-off benches, then measures the turn-off threshold at that code and its two
neighbours at 1.0 V, at VOUT equal to the lower trip (taken from its own run of the
``detector_trip`` deck at the same corner) and at 1.45 V, the top of the detector's
range. The trim step at each level is the larger of the two steps around the code.

Results
-------

Run: ``make crossings`` at commit 7ebf730, on the schematic netlists (no layout is
drawn yet). The configuration is records/crossings.toml, and its rows repeat the
project's block rows of the sign-off configuration. Rows marked missed are listed
below.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss_cold_rclow
     - ff_hot_rchigh
     - ff_hot_low
   * - rectifier_efficiency (``rect_fit.rect_eff_pct``)
     - at least 48%
     - 67.3%
     - 55.2%
     - 54.7%
   * - rectifier_input_capacitance (``rect_fit.cp_ff``)
     - at most 300 fF
     - 17.6 fF
     - 20.0 fF
     - 20.4 fF
   * - hp_reverse_current (``hp_reverse.i_rev_ua``)
     - printed
     - 10.8 uA
     - 64.2 uA
     - 64.4 uA
   * - core_turnoff_delay at 1.0 V (``path_core_delay``)
     - at most 400 ns
     - 445 ns (missed)
     - 160 ns
     - 180 ns
   * - core_supply at 1.0 V
     - at most 400 nA
     - 238 nA
     - 255 nA
     - 254 nA
   * - core_turnoff_delay and core_supply at the lower trip (0.424 V)
     - at most 400 ns and 400 nA
     -
     -
     - not measured: the switch never opened
   * - detector_trip_up
     - 0.65 to 0.85 V
     - 0.844 V
     - 0.566 V (missed)
     - 0.565 V (missed)
   * - detector_trip_down
     - at least 0.55 V
     - 0.715 V
     - 0.421 V (missed)
     - 0.424 V (missed)
   * - detector_hysteresis
     - at least 100 mV
     - 129 mV
     - 145 mV
     - 141 mV
   * - detector_current
     - at most 50 nA
     - 21.3 nA
     - 48.3 nA
     - 48.3 nA
   * - Untrimmed turn-off threshold at 1.0 V (``core_levels.untrimmed_mv``)
     - printed
     - 2.7 mV
     - 21.4 mV
     - 20.4 mV
   * - threshold_trimmed_1v0 (code found)
     - 5 to 15 mV
     - 8.2 mV (+1)
     - 12.6 mV (-1)
     - 7.3 mV (-2)
   * - trim_step_1v0 (smallest step)
     - at most 8 mV
     - 5.5 mV (5.5 mV)
     - 8.8 mV (8.7 mV, missed)
     - 6.5 mV (6.5 mV)
   * - threshold_trip, at the lower trip
     - printed
     - -0.9 mV
     - -21.4 mV
     - -22.8 mV
   * - trim_step_trip (smallest step)
     - at most 8 mV
     - 5.0 mV (4.8 mV)
     - 4.7 mV (1.8 mV)
     - 3.6 mV (1.5 mV)
   * - threshold_1v45
     - printed
     - 23.4 mV
     - 26.1 mV
     - 19.6 mV
   * - trim_step_1v45 (smallest step)
     - at most 8 mV
     - 6.0 mV (6.0 mV)
     - 9.9 mV (9.6 mV, missed)
     - 7.6 mV (7.2 mV)

Every ramp of ``core_levels`` made exactly one VSW edge, at both levels and every
corner. ff_hot_low at 1.0 V is the sign-off corner ff_hot, and its figures agree
with the sign-off run.

Findings
--------

- **Turn-off delay at ss_cold_rclow.** 445 ns against 400 ns. The deck steps VRECT2
  to 10 mV below the tt threshold (9.97 mV), while the untrimmed threshold at this
  corner is 2.7 mV, so the overdrive is only about 2.7 mV. The figure is slow for
  that reason and does not yet say how the comparator does at 10 mV of overdrive.
- **Comparator at the lower trip, fast and hot.** With VOUT at 0.424 V the
  trimmed turn-off threshold is -21 to -23 mV, so the switch opens only after
  VRECT2 has fallen that far below VOUT and reverse current flows. The delay deck,
  which asks for a turn-off at 0.03 mV below VOUT, saw none. The trim step there is
  1.5 to 4.7 mV, short of the 5.8 mV that seven steps need to reach 40 mV. At ss_cold_rclow and
  0.715 V the threshold is -0.9 mV. The cause is the first-cut detector's low trips
  at ff (see the voltage detector note) together with the drift of the threshold
  with VOUT (see the path_core note). A lower trip of 0.55 V or more would take the
  comparator out of this region, and the detector is being redrawn for it.
- **Trim step at ff_hot_rchigh.** 8.8 mV at 1.0 V and 9.9 mV at 1.45 V, against
  the specification's 8 mV. The step is a unit current copied from IREF times a
  res_high_po resistor, so it follows the resistor corner: at ff and 70 C it is
  6.5 mV with low passives and 8.8 mV with high ones. The sign-off corners pair
  high resistance with ss and 0 C only, where the step is 7.55 mV, so they do not
  show this. It also grows with VOUT.
- **Detector trips at ff.** Both ff crossings miss both trip rows, as the sign-off
  corner ff_hot does. The resistor and capacitor corner moves them by 3 mV at most.
