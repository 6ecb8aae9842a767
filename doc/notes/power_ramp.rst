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
and short enough that the three corners run in parallel in 40 to 50 minutes.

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

Results
-------

Run: ``make power-ramp`` at commit 4ba76cc, on the extracted layout of path_core
(with the clamp on ``fall``) and the schematic netlists of the other blocks, with the
retuned detector (lower trip 0.665, 0.639 and 0.678 V on the ``detector_trip``
ramp). The three corners ran together in about 57 minutes, beside other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code found
     - -1
     - +1
     - -3
   * - EN rises (dBm, VOUT)
     - 1 (-8.43, 0.893 V)
     - 1 (-7.80, 0.969 V)
     - 1 (-8.59, 0.849 V)
   * - Comparator closes the switch (dBm, VOUT)
     - -6.82, 1.029 V
     - -5.79, 1.154 V
     - -7.10, 0.951 V
   * - EN falls (dBm, VOUT)
     - 0 (missed)
     - 0 (missed)
     - 1 (-13.0, 0.622 V)
   * - Switch opens on the way down
     - 0 (missed)
     - 0 (missed)
     - 1 (-13.0, 0.621 V)
   * - ``vsw_chatter_edges``
     - 0
     - 0
     - 0
   * - Reverse pulses, peak, charge
     - 1, 1.05 uA, 0.5 fC
     - 1, 2.78 uA, 1.1 fC
     - none
   * - End of the run: VOUT, VRECT2, path current
     - 0.562 V, 0.647 V, 22.6 uA
     - 0.502 V, 0.691 V, 18.5 uA
     - 0.536 V, 0.812 V, 6.4 uA

There is still no chatter at any power or corner, and each reverse pulse comes with
the comparator's closing edge. At ff_hot the raised lower trip now lies above the
0.61 V at which VOUT settled with the path closed, so EN falls at -13 dBm and the
detector opens the switch. At tt and ss_cold VOUT ends 103 and 137 mV below the
lower trip, but EN is still high at the end of the 6 us hold: near its trips the
detector runs on tens of picoamps at ss_cold and takes tens to hundreds of
microseconds to switch, so the switch stays closed with the comparator running on
about 0.5 V. Both stay listed in signoff/pending. At ss_cold EN also made three
edges during the -13 dBm start before the ramp (``en_edges_start``), with no VSW
edge.

Results at commit 8061f89
-------------------------

Run: ``make power-ramp`` at commit 8061f89, on the extracted layout of path_core and
the schematic netlists of the other blocks, with the redrawn detector. Wall time
47.5 minutes for the three corners together. The layout of path_core has changed
since (commit 5029e7b), and this run has not been repeated on it.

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
     - 1 (-8.71, 0.867 V)
     - 1 (-8.04, 0.943 V)
     - 1 (-9.03, 0.817 V)
   * - Comparator closes the switch (dBm, after EN)
     - -7.08, 5.1 us
     - -5.98, 6.4 us
     - -7.52, 4.7 us
   * - EN falls
     - 0 (missed)
     - 0 (missed)
     - 0 (missed)
   * - Switch opens on the way down
     - 0 (missed)
     - 0 (missed)
     - 0 (missed)
   * - ``vsw_chatter_edges``
     - 0
     - 0
     - 0
   * - Reverse pulses, peak, charge
     - 1, 0.68 uA, 0.4 fC
     - 1, 2.57 uA, 1.1 fC
     - none
   * - VOUT at the end, against the lower trip of ``detector_trip``
     - 0.562 V, 0.626 V
     - 0.502 V, 0.616 V
     - 0.610 V, 0.597 V

There is no chatter at any power or corner. The table below gives 1 us means from
the same run as VOUT in V / VRECT2 - VOUT in mV / path current in uA.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - tt
     - ss_cold
     - ff_hot
   * - -13.0, start
     - 0.479 / 419 / 4.6, open, EN low
     - 0.428 / 545 / 3.3, open, EN low
     - 0.531 / 278 / 6.6, open, EN low
   * - -10.9, up
     - 0.650 / 366 / 1.9, open, EN low
     - 0.613 / 469 / 0.9, open, EN low
     - 0.675 / 253 / 4.7, open, EN low
   * - -9.0, up
     - 0.841 / 289 / 0.5, open, EN low
     - 0.837 / 355 / 0.1, open, EN low
     - 0.820 / 221 / 2.9, open, EN high
   * - -7.1, up
     - 1.044 / 140 / 29.1, closing, EN high
     - 1.040 / 274 / 0.0, open, EN high
     - 1.049 / 32 / 42.1, closed, EN high
   * - -5.0
     - 1.281 / 28 / 50.3, closed, EN high
     - 1.348 / 30 / 53.5, closed, EN high
     - 1.189 / 29 / 45.8, closed, EN high
   * - -7.1, down
     - 1.149 / 30 / 44.3, closed, EN high
     - 1.204 / 33 / 46.9, closed, EN high
     - 1.067 / 30 / 40.3, closed, EN high
   * - -9.0, down
     - 1.008 / 35 / 39.0, closed, EN high
     - 1.041 / 39 / 40.6, closed, EN high
     - 0.946 / 33 / 35.9, closed, EN high
   * - -10.9, down
     - 0.839 / 44 / 32.5, closed, EN high
     - 0.834 / 59 / 32.2, closed, EN high
     - 0.812 / 37 / 31.0, closed, EN high
   * - -12.8, down
     - 0.634 / 65 / 24.0, closed, EN high
     - 0.586 / 132 / 20.7, closed, EN high
     - 0.657 / 44 / 25.1, closed, EN high
   * - -13.0, end
     - 0.562 / 85 / 22.6, closed, EN high
     - 0.502 / 189 / 18.5, closed, EN high
     - 0.610 / 49 / 24.7, closed, EN high

What the waveforms show:

- With the switch closed the drop is smallest at -5 dBm, 28 to 30 mV, and grows as
  the power falls, to 49 to 189 mV at -13 dBm. The path current falls from about
  50 uA to 18 to 25 uA over the same range, but the on-resistance rises faster as
  VOUT falls. The drop therefore stays above the turn-off threshold, the comparator
  never opens the switch, and the loop never reaches the state in which it could
  chatter. The closest approach is at the top of the range, where the threshold
  itself has risen with VOUT (21.2 mV at 1.35 V, tt, code 0, in the path_core note),
  so the margin there is roughly 10 mV.
- While EN is low VSW follows VOUT. The switch then still passes up to 6.6 uA
  forward, because VRECT2 stands 0.22 to 0.55 V above VOUT.
- EN never falls on the way down. At tt and ss_cold VOUT ends 64 and 114 mV below
  the detector's lower trip, but the redrawn detector is slow near its trips. At
  ss_cold it takes a few hundred microseconds (voltage detector note), and at tt it
  did not switch at all on a 10 mV/us fall to 0.3 V in a run of the ``disable``
  testbench. The 6 us hold at -13 dBm is far shorter. The switch therefore stays closed, with 22.6 and 18.5 uA
  forward and the comparator running on 0.56 and 0.50 V. At ff_hot VOUT settles at
  0.610 V, 13 mV above the lower trip, where EN rightly stays high. The rows
  enable_down and switch_opens_down miss at every corner.
- Each reverse pulse comes with the comparator's closing edge as VSW falls.

The EN trips on the way up lie above the ``detector_trip`` figures (0.867 against
0.787 V at tt, 0.943 against 0.814 V at ss_cold) because VOUT rises at tens of
millivolts per microsecond here against 0.12 mV/us there.

Earlier runs
------------

The target was first run on the first cut (commit 268d187, schematic, 39.5 minutes)
and then with the driver's ``en`` input and the switch's well tie but the first-cut
detector (commit 51e6b0d, schematic, 46 minutes).

- On the first cut the comparator never opened the switch either, and the drop
  behaved as above. Every edge counted as chatter (3 at tt, 6 at ss_cold) came
  before EN rose: with the comparator disabled and VOUT between 0.51 and 0.66 V the
  first-cut driver did not hold VSW at VOUT, and VSW drifted slowly through VOUT/2
  while the switch passed 15 to 24 uA forward. After EN fell at -13 dBm at tt and
  ss_cold, VSW stayed at 0 V and the switch stayed closed.
- With the driver's ``en`` input there was no chatter at any corner. At tt and
  ss_cold EN fell once at -13 dBm (VOUT 0.574 and 0.525 V) and the switch opened 42
  and 416 ns later. At ff_hot VOUT stayed at 0.61 V, above the first-cut detector's
  0.424 V lower trip, so EN never fell.
