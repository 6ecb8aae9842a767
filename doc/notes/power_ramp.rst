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
