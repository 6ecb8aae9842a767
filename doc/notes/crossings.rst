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

Run: ``make crossings`` at commit 8061f89, on the extracted layout of path_core and
the schematic netlists of the other blocks. The configuration is
records/crossings.toml, and its rows repeat the project's block rows of the
sign-off configuration. ``path_core_delay`` steps VRECT2 to 10 mV below the turn-off
threshold that it first measures at code 0 at the same corner and VOUT.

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
     - 733 ns (missed)
     - 650 ns (missed)
     - 700 ns (missed)
   * - core_supply at 1.0 V
     - at most 400 nA
     - 237 nA
     - 256 nA
     - 256 nA
   * - core_turnoff_delay and core_supply at the lower trip (0.597 V)
     - at most 400 ns and 400 nA
     -
     -
     - not measured: no turn-off within 1 us
   * - detector_trip_up
     - 0.65 to 0.85 V
     - 0.814 V
     - 0.766 V
     - 0.766 V
   * - detector_trip_down
     - at least 0.55 V
     - 0.616 V
     - 0.597 V
     - 0.597 V
   * - detector_hysteresis
     - at least 100 mV
     - 198 mV
     - 169 mV
     - 169 mV
   * - detector_current
     - at most 50 nA
     - 0.63 nA
     - 36.4 nA
     - 36.4 nA
   * - Untrimmed turn-off threshold at 1.0 V (``core_levels.untrimmed_mv``)
     - printed
     - 2.4 mV
     - 23.5 mV
     - 22.5 mV
   * - threshold_trimmed_1v0 (code found)
     - 5 to 15 mV
     - 7.9 mV (+1)
     - 5.9 mV (-2)
     - 9.4 mV (-2)
   * - trim_step_1v0 (smallest step)
     - at most 8 mV
     - 5.5 mV (5.4 mV)
     - 8.8 mV (8.8 mV, missed)
     - 6.6 mV (6.5 mV)
   * - threshold_trip, at the lower trip
     - printed
     - -42.6 mV
     - -9.6 mV
     - -5.5 mV
   * - trim_step_trip (smallest step)
     - at most 8 mV
     - 2.8 mV (1.0 mV)
     - 8.4 mV (8.3 mV, missed)
     - 6.2 mV (6.2 mV)
   * - threshold_1v45
     - printed
     - 25.0 mV
     - 19.8 mV
     - 23.0 mV
   * - trim_step_1v45 (smallest step)
     - at most 8 mV
     - 6.1 mV (6.0 mV)
     - 9.6 mV (9.6 mV, missed)
     - 7.1 mV (7.1 mV)

Every ramp of ``core_levels`` made exactly one VSW edge, at every level and corner.
ff_hot_low at 1.0 V is the sign-off corner ff_hot.

Findings
--------

- **Turn-off delay on the extracted core.** 650 to 733 ns at 1.0 V against 400 ns
  at all three crossings. The sign-off corners miss the same row on the extracted
  core, and the note *path_core layout* gives the cause (the wiring on ``fall``).
- **Comparator at the lower trip.** At ss, 0 C and low passives, with VOUT at the
  0.616 V lower trip, the trimmed turn-off threshold is -42.6 mV and the trim step
  only 1.0 to 2.8 mV, so the switch opens only after VRECT2 has fallen 43 mV below
  VOUT and reverse current flows. At ff and 70 C and 0.597 V the threshold is -5.5
  and -9.6 mV. With VOUT held at 0.597 V at ff_hot_low the code-0 ramp still trips
  at 6.9 mV, but a step to 10 mV below that does not turn the switch off within
  1 us. The comparator's lowest working supply therefore lies above the detector's
  lower trip at both ends of the temperature range.
- **Trim step at ff_hot_rchigh.** 8.8 mV at 1.0 V, 8.4 mV at the lower trip and
  9.6 mV at 1.45 V, against the specification's 8 mV. The step is a unit current
  copied from IREF times a res_high_po resistor, so it follows the resistor corner:
  at ff and 70 C it is 6.6 mV with low passives and 8.8 mV with high ones. The
  sign-off corners pair high resistance with ss and 0 C only, where the step is
  shorter, so they do not show this.
- The rectifiers and the detector meet their rows at every crossing. The resistor
  and capacitor corner moves the detector's trips by less than 1 mV at ff and 70 C.

The first run of the target, at commit 7ebf730 on the first-cut detector and the
schematic of path_core, gave the same rectifier figures, a 0.424 V lower trip at ff
with a turn-off threshold of -22.8 mV there, and the same 8.8 mV trim step at
ff_hot_rchigh.
