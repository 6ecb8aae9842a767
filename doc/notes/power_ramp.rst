Slow power ramp
===============

The comparator and the switch form a loop through Cstore. In steady state the path
current follows the input power, and the closed switch's drop is that current times
the on-resistance. If the drop sank into the comparator's band, between its turn-off
threshold near 10 mV and its turn-on threshold about 20 mV higher, the comparator
would open the switch, VRECT2 would rise with the path unloaded, and the switch
would close again. The ``power_ramp`` testbench shows whether that happens anywhere
between -13 and -5 dBm, and that the detector makes exactly one EN edge each way.

Testbench
---------

The whole harvester runs behind the board network, with the load of 15 kohm and
100 pF and Cstore of 30 pF on VRECT2, after the trim search at the same corner. It
starts from 0 V at -13 dBm and holds that power for 6 us, ramps to -5 dBm in 25 us,
holds 4 us, ramps back in 25 us and holds 6 us at -13 dBm, 66 us in all. The
envelope is straight in dBm.

With the path closed VOUT settles with a time constant near 2 us (15 kohm against
100 pF and Cstore). At 0.32 dB/us VOUT therefore trails its steady state by about
0.6 dB of input power, about 7% of VOUT. The comparator's band spans several dB of
input, so the circuit dwells in it for several microseconds, while one cycle of
chatter (turn-off delay near 0.3 us, then VRECT2 recovering at microamps into
30 pF) takes under 1 us. A ramp of 25 us each way is slow enough to show chatter
and short enough that the three corners run in parallel in about 40 minutes.

The output is interpolated to 0.5 ns. The way up runs from the start of the rise to
the middle of the -5 dBm hold, and the way down from there to the end. EN and VSW
edges are crossings of VOUT/2, and VSW falling closes the switch. Chatter is any VSW
edge beyond one closing on the way up and one opening on the way down. A reverse
pulse is a stretch of negative path current whose peak reaches 0.1 uA. The bench
also writes a table of 1 us means of EN, VSW, VOUT, VRECT2 and the path current
against input power beside its run.

.. list-table:: Rows of records/power_ramp.toml
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - enable_up, enable_down
     - ``en_rise_up``, ``en_fall_down``
     - exactly 1
   * - enable_up_falls, enable_down_rises
     - ``en_fall_up``, ``en_rise_down``
     - 0
   * - switch_closes_up, switch_opens_down
     - ``vsw_close_up``, ``vsw_open_down``
     - at least 1
   * - switch_chatter
     - ``vsw_chatter_edges``
     - 0
   * - ramp_reverse_peak, ramp_reverse_charge
     - ``reverse_peak_ua``, ``reverse_total_pc``
     - printed

Results on the first cut
------------------------

Run: ``make power-ramp`` at commit 268d187, schematic netlists, before the driver's
``en`` input and the switch's well tie. Wall time 39.5 minutes for the three corners
together.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code found
     - 0
     - +1
     - -2
   * - EN rises (dBm, VOUT)
     - 1 (-9.55, 0.785 V)
     - 1 (-8.47, 0.895 V)
     - 1 (-12.49, 0.550 V)
   * - EN falls (dBm, VOUT)
     - 1 (-13.0, 0.574 V)
     - 1 (-13.0, 0.527 V)
     - 0 (missed)
   * - Comparator closes the switch (dBm)
     - -8.27
     - -6.82
     - -11.20
   * - Switch opens on the way down
     - 0 (missed)
     - 0 (missed)
     - 0 (missed)
   * - ``vsw_chatter_edges``
     - 3 (missed)
     - 6 (missed)
     - 0
   * - Reverse pulses, peak, charge
     - none
     - 1, 1.31 uA, 1.3 fC
     - none
   * - Smallest drop across the closed switch (1 us mean)
     - 28 mV at -5.8 dBm
     - 29 mV at -5.0 dBm
     - 28 mV at -5.0 dBm

The waveforms show three things:

- The comparator never opened the switch at any power or corner. Once closed, the
  drop across the switch was smallest at -5 dBm (28 to 29 mV) and grew as the power
  fell, because the on-resistance rises faster with falling VOUT than the path
  current drops (VRECT2 - VOUT was 83 mV at tt and -13 dBm with 22.7 uA through the
  switch). The loop therefore never reached the comparator's band.
- Every edge counted as chatter came before EN rose. With the comparator disabled
  and VOUT between 0.51 and 0.66 V the first-cut driver did not hold VSW at VOUT.
  VSW was left to leakage (0.25 V against a VOUT of 0.52 V at tt, 5.5 us) and
  drifted slowly through VOUT/2, crossing it a few times within 3 ns, while VRECT2
  ran 0.27 to 0.56 V above VOUT and the switch passed 15 to 24 uA forward. This is
  the same weakness as in the ``disable`` testbench.
- The one reverse pulse, at ss_cold, came with the comparator's closing edge at
  -6.8 dBm (1.31 uA peak, 1.3 fC) as VSW fell.
- On the way down EN fell at tt and ss_cold at -13 dBm, but VSW stayed at 0 V and
  the switch stayed closed with 22.7 and 19.2 uA forward. At ff_hot VOUT stayed at
  0.61 V, above the detector's 0.424 V lower trip, so EN never fell.

Results with the driver's enable
--------------------------------

Run: ``make power-ramp`` at commit 51e6b0d, schematic netlists, with the driver's
``en`` input and the switch's well tie from the path_core note. Wall time 46 minutes
for the three corners together.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code found
     - 0
     - +1
     - -2
   * - EN rises (dBm, VOUT)
     - 1 (-9.65, 0.775 V)
     - 1 (-8.52, 0.889 V)
     - 1 (-12.41, 0.555 V)
   * - Comparator closes the switch (dBm, after EN)
     - -8.36, 4.0 us
     - -6.87, 5.2 us
     - -11.14, 4.0 us
   * - EN falls (dBm, VOUT)
     - 1 (-13.0, 0.574 V)
     - 1 (-13.0, 0.525 V)
     - 0 (missed)
   * - Switch opens on the way down (after EN)
     - 1 (42 ns)
     - 1 (416 ns)
     - 0 (missed)
   * - ``vsw_chatter_edges``
     - 0
     - 0
     - 0
   * - Reverse pulses, peak, charge
     - none
     - 1, 1.17 uA, 1.2 fC
     - none

There is no chatter at any power or corner. The table below gives 1 us means from
the same run as VOUT in V / VRECT2 - VOUT in mV / path current in uA.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - tt
     - ss_cold
     - ff_hot
   * - -13.0, start
     - 0.476 / 427 / 4.0, open, EN low
     - 0.427 / 548 / 3.0, open, EN low
     - 0.527 / 287 / 5.7, open, EN low
   * - -10.9, up
     - 0.648 / 369 / 1.5, open, EN low
     - 0.612 / 471 / 0.7, open, EN low
     - 0.744 / 45 / 32.8, closed, EN high
   * - -9.0, up
     - 0.840 / 290 / 0.3, open, EN high
     - 0.835 / 357 / 0.1, open, EN low
     - 0.922 / 36 / 37.3, closed, EN high
   * - -7.1, up
     - 1.128 / 33 / 46.0, closed, EN high
     - 1.040 / 273 / 0.0, open, EN high
     - 1.052 / 32 / 41.8, closed, EN high
   * - -5.0
     - 1.281 / 28 / 50.4, closed, EN high
     - 1.348 / 29 / 53.5, closed, EN high
     - 1.189 / 29 / 45.8, closed, EN high
   * - -7.1, down
     - 1.149 / 30 / 44.4, closed, EN high
     - 1.204 / 32 / 47.1, closed, EN high
     - 1.067 / 30 / 40.3, closed, EN high
   * - -9.0, down
     - 1.008 / 35 / 39.1, closed, EN high
     - 1.041 / 38 / 40.8, closed, EN high
     - 0.946 / 33 / 35.9, closed, EN high
   * - -10.9, down
     - 0.839 / 43 / 32.5, closed, EN high
     - 0.835 / 57 / 32.3, closed, EN high
     - 0.812 / 37 / 31.0, closed, EN high
   * - -12.8, down
     - 0.635 / 65 / 24.0, closed, EN high
     - 0.585 / 137 / 20.5, closed, EN high
     - 0.657 / 44 / 25.1, closed, EN high
   * - -13.0, end
     - 0.485 / 423 / 3.7, open, EN low
     - 0.438 / 542 / 2.7, open, EN low
     - 0.610 / 50 / 24.7, closed, EN high

What the waveforms show:

- With the switch closed the drop is smallest at -5 dBm, 28 to 29 mV, and grows as
  the power falls, to 44 to 137 mV at -12.8 dBm. The path current falls from about
  50 uA to 20 to 25 uA over the same range, but the on-resistance rises faster as
  VOUT falls. The drop therefore stays above the turn-off threshold, the comparator
  never opens the switch, and the loop never reaches the state in which it could
  chatter. The closest approach is at the top of the range, where the threshold
  itself has risen with VOUT (21.2 mV at 1.35 V, tt, code 0, in the path_core note),
  so the margin there is roughly 10 mV.
- While EN is low VSW follows VOUT. The switch then still passes up to 5.7 uA
  forward, because VRECT2 stands 0.29 to 0.55 V above VOUT.
- At tt and ss_cold the detector opens the switch when EN falls in the -13 dBm hold,
  42 and 416 ns after EN, with 23.9 and 20.5 uA flowing forward just before. Here
  VOUT falls at tens of millivolts per microsecond and EN falls late, at 0.574 and
  0.525 V, so at ss_cold the release takes three times as long as in the
  ``disable`` testbench (138 ns at 0.618 V).
- At ff_hot VOUT settles at 0.61 V at -13 dBm, above the first-cut detector's lower
  trip of 0.424 V, so EN never falls and the switch stays closed with 24.7 uA. The
  rows enable_down and switch_opens_down miss there for the detector's trips.
- The one reverse pulse, at ss_cold, comes with the comparator's closing edge at
  -6.9 dBm as VSW falls.
- At ff_hot EN rose above VOUT/2 for 1.2 us early in the cold start, while VOUT was
  below 0.33 V, and fell again without a VSW edge. These edges lie before the ramp
  and are printed only as ``en_edges_start``.

The EN trips on the ramp lie above the ``detector_trip`` figures (0.775 against
0.747 V at tt, 0.889 against 0.845 V at ss_cold) because VOUT rises at tens of
millivolts per microsecond here against 0.12 mV/us there.
