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

``trim_bias_start`` runs the trim bias cell at its floor, at 1.0 V and at 1.5 V at
each crossing. It is not yet part of the comparator, so it is reported in note Trim
bias rather than below.

Results
-------

Run: ``make crossings`` at commit 7b01344, on the extracted layout of path_core and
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
     - 288 ns
     - 240 ns
     - 270 ns
   * - core_supply at 1.0 V
     - at most 400 nA
     - 262 nA
     - 275 nA
     - 276 nA
   * - core_turnoff_delay and core_supply at the lower trip (0.678 V)
     - at most 400 ns and 400 nA
     -
     -
     - 540 ns (missed), 267 nA
   * - detector_trip_up
     - 0.65 to 0.85 V
     - 0.832 V
     - 0.795 V
     - 0.795 V
   * - detector_trip_down
     - at least 0.55 V
     - 0.639 V
     - 0.678 V
     - 0.678 V
   * - detector_hysteresis
     - at least 100 mV
     - 193 mV
     - 117 mV
     - 117 mV
   * - detector_current
     - at most 50 nA
     - 0.63 nA
     - 38.1 nA
     - 38.1 nA
   * - Untrimmed turn-off threshold at 1.0 V (``core_levels.untrimmed_mv``)
     - printed
     - 5.5 mV
     - 30.9 mV
     - 29.1 mV
   * - threshold_trimmed_1v0 (code found)
     - 5 to 15 mV
     - 10.9 mV (+1)
     - 13.3 mV (-2)
     - 9.3 mV (-3)
   * - trim_step_1v0 (smallest step)
     - at most 8 mV
     - 5.5 mV (5.5 mV)
     - 8.8 mV (8.8 mV, missed)
     - 6.6 mV (6.4 mV)
   * - threshold_trip, at the lower trip
     - printed
     - -25.2 mV
     - -2.0 mV
     - -4.9 mV
   * - trim_step_trip (smallest step)
     - at most 8 mV
     - 3.8 mV (2.0 mV)
     - 8.4 mV (8.3 mV, missed)
     - 6.3 mV (6.1 mV)
   * - core_works_1v45
     - 1
     - 0 (missed)
     - 0 (missed)
     - 0 (missed)
   * - threshold_1v45, trim_step_1v45
     - printed, at most 8 mV
     - not measured
     - not measured
     - not measured

ff_hot_low at 1.0 V is the sign-off corner ff_hot. Every ramp at 1.0 V and at the
lower trip made exactly one VSW edge. At 1.45 V the first turn-off ramp at every
crossing made three (open, close, open again within 0.1 to 0.23 us), so no
threshold or step was read there.

Findings
--------

- **Turn-off chatter at 1.45 V.** With VOUT held at 1.45 V, the top of the
  detector's range, the falling VRECT2 ramp opened the switch, closed it again and
  opened it once more within 0.1 to 0.23 us at all three crossings, ff_hot_low
  (the sign-off ff_hot) among them. The ramp is the tester's 1 mV/us through
  100 ohm. An earlier layout (commit 8061f89) made one clean edge at 1.45 V with
  thresholds of 19.8 to 25.0 mV. The cause has not been traced yet.
- **Comparator at the lower trip.** At ss, 0 C and low passives, with VOUT at the
  0.639 V lower trip, the trimmed turn-off threshold is -25.2 mV and the trim step
  only 2.0 to 3.8 mV, so the switch opens only after VRECT2 has fallen 25 mV below
  VOUT and reverse current flows. At ff and 70 C and 0.678 V the threshold is -2.0
  and -4.9 mV, and ``path_core_delay`` with VOUT held at 0.678 V turns off in
  540 ns against 400 ns. The comparator's lowest working supply therefore lies
  above the detector's lower trip at both ends of the temperature range.
- **Trim step at ff_hot_rchigh.** 8.8 mV at 1.0 V and 8.4 mV at the lower trip,
  against the specification's 8 mV. The step is a unit current copied from IREF
  times a res_high_po resistor, so it follows the resistor corner: at ff and 70 C
  it is 6.6 mV with low passives and 8.8 mV with high ones. The sign-off corners
  pair high resistance with ss and 0 C only, where the step is shorter, so they do
  not show this.
- The rectifiers and the detector meet their rows at every crossing, and so does
  the turn-off delay at 1.0 V. The resistor and capacitor corner moves the
  detector's trips by less than 1 mV at ff and 70 C.
- At commit 5029e7b, with the detector before its retune (lower trips 0.616 and
  0.597 V), the thresholds at the lower trip were -42.2, -8.4 and -10.8 mV, and the
  delay bench at 0.597 V made no turn-off within 1 us.

Threshold against VOUT
----------------------

The misses at the lower trip and at 1.45 V, and the unsettled -5 dBm start of
``pce_m5`` at ss_cold, have one cause. The falling half of the comparator holds
``fall`` one source-gate drop below ``vos`` at balance, so that level rises one for
one with VOUT, while the detector MNDET trips at a fixed gate voltage of about
0.43 V. The half's finite gain turns the difference into input offset, and the
trimmed turn-off threshold rises by 60 to 70 mV per volt of VOUT. In a probed copy
of the ``pce_m5`` open-path start at ss_cold (extracted core of commit e30f699,
code +1, 14 us) the path settles with VOUT at 1.347 V and 29.8 mV across the
closed switch, ``fall`` rests at 0.43 V with the detector output at mid-rail, and
from 9.09 us on VSW makes an edge about every 0.34 us.

One mend was tried and not kept. The detector became an lvt PMOS (W 0.5, L 2) with
its source on VOUT against three unit sinks, so that its trip follows the half's
own level, the clamp became an lvt PMOS diode (W 0.42, L 4) from VOUT to ``fall``,
and the fixed offset leg moved to ``vos`` as one unit to recentre the untrimmed
threshold. The layout was redrawn to match (DRC and LVS clean). These circuits and
their runs, ``signoff run`` and ``signoff sim`` on trial copies, are not part of
the project. On the extracted
core ``signoff run signoff/path_core.toml`` passed (trim step at most 7.59 mV,
untrimmed turn-off threshold 11.4, 10.7 and 13.8 mV at tt, ss_cold and ff_hot), and
``signoff sim`` of ``pce_m5`` at ss_cold settled both starts at 38.3% with no VSW
edge. On the schematic, before the offset leg moved, the turn-off threshold with
the code found at 1.0 V stayed between 3.1 and 8.6 mV from the lower trip to 1.45 V
at all six corners. But the turn-off delay of the extracted core rose to 628, 490
and 530 ns at the three crossings, against 400 ns. The PMOS detector's output is
discharged on a turn-off by its constant three-unit sink, and ``fall`` swings
about 60 mV from the clamp to the trip with 11.4 fF of wiring on it. A clamp at L 2
or L 1, closer to the trip, left the switch without any edge on the code 0 ramp at
VOUT 1.0 V, and two more sinks gained only 20 to 30 ns in a schematic with the extracted capacitance of
``fall`` and ``det`` added. With VOUT at 1.45 V the falling ramps still made three
edges at every crossing, so that chatter has a second cause, not yet traced. The
design therefore stays as drawn, and the rows stay listed.

Earlier runs
------------

- At commit 7ebf730, on the first-cut detector and the schematic of path_core, the
  run gave the same rectifier figures, a 0.424 V lower trip at ff with a turn-off
  threshold of -22.8 mV there, and the same 8.8 mV trim step at ff_hot_rchigh.
- At commit 8061f89, on the redrawn detector and an earlier layout, the turn-off
  delay missed at every crossing (650 to 733 ns), every ramp at 1.45 V made one
  edge (trim step 9.6 mV at ff_hot_rchigh), and the thresholds at the lower trip
  were -42.6, -9.6 and -5.5 mV.

Crossings on the comparator with mirror loads
---------------------------------------------

Run: ``make crossings`` at commit 133de1b (the circuits and layout of commit 4335e62), on
the extracted layout of path_core and the schematic netlists of the other blocks.
``comparator_supply`` now runs at the crossings too.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_rclow
     - ff_hot_rchigh
     - ff_hot_low
   * - Trimmed turn-off threshold at 1.0 V (``core_levels``)
     - 5 to 15 mV
     - 8.99 mV
     - 12.46 mV
     - 10.50 mV
   * - Largest step around the code at 1.0 V
     - at most 8 mV
     - 5.28 mV
     - 8.09 mV (missed)
     - 6.03 mV
   * - Threshold and step at the detector's lower trip
     - 5 to 15 mV, at most 8 mV
     - 9.06 mV, 5.06 mV
     - 13.11 mV, 7.70 mV
     - 11.17 mV, 5.82 mV
   * - Threshold and step at 1.45 V
     - 5 to 15 mV, at most 8 mV
     - 8.86 mV, 5.62 mV
     - 12.02 mV, 8.46 mV (missed)
     - 10.06 mV, 6.33 mV
   * - One VSW edge on every ramp at the lower trip and at 1.45 V
     - 1
     - 1
     - 1
     - 1
   * - Comparator floor (``comparator_supply``)
     - printed
     - 0.77 V
     - 0.67 V
     - 0.62 V
   * - Turn-off delay at the floor / 1.5 V
     - at most 400 ns
     - 382 / 270 ns
     - 283 / 240 ns
     - 304 / 230 ns
   * - Detector lower trip, VOUT at the EN edge on the 2 us fall
     - printed, at least 0.70 V
     - 0.720 V, 0.696 V
     - 0.664 V, 0.771 V
     - 0.665 V, 0.771 V

With VOUT held at ff_hot_low's lower trip (0.665 V), ``path_core_delay`` turns off
in 300 ns against 540 ns on the comparator it replaced.

- The threshold now holds at the lower trip and at 1.45 V at every crossing, and
  every ramp makes one VSW edge, so the comparator's failures at the ends of VOUT
  are gone.
- The trim step still follows the resistor corner: 8.09 mV at 1.0 V and 8.46 mV at
  1.45 V at ff, 70 C and high passives, and 5.06 to 5.62 mV at ss, 0 C and low
  passives. Only a unit current that cancels the resistor corner mends this (note
  *Trim bias*).
- At ss, 0 C and low passives the comparator's floor rises to 0.77 V, above the
  detector's lower trip there (0.720 V) and above VOUT at the EN edge on the 2 us fall
  (0.696 V). Which of the floor's tests sets it there was not traced.
