path_core layout
================

Floorplan
---------

The layout of ``path_core`` is drawn by one Magic Tcl script through the kit's device
generators, and ``make layout`` writes its GDS. The outline is 149.4 um by 176.8 um
(26,422 um², the ``path_core.area_um2`` figure). Its height is set by the resistor
column, so the space above the capacitors and left of the logic stays empty. The
picture ``path_core_layout.png`` in doc/ is generated from the GDS by ``make
picture`` and is never edited by hand.

.. list-table::
   :header-rows: 1

   * - Region
     - Content
   * - Left edge
     - The eight 165 um res_high_po resistors, vertical at a 1.2 um pitch, with their
       series joints alternating between the top and bottom ends
   * - Top centre
     - XCP and XCN (32 by 32 um) side by side, mirrored about one axis
   * - Below the capacitors
     - The common-gate quad, with XCHK to its left
   * - Below the quad's right half
     - The fall trunk with the detector XMNDET, its replica XMNCR2, the clamp XMNCL,
       its replica XMNCR1 and the pull-up XMPFU on it, and beside them the vbp
       sources XMPDET, XMPBIAS and XMPCL and the det inverter XMPI3 and XMNI3
   * - Middle
     - The unit array of 47 nfet_01v8 W 1 L 4 devices in two rows, then the trim
       switches, the offset leg and the bias switches in one row
   * - Lower right
     - The logic, the driver, and the path switch in its guard ring

The metals have fixed roles. Metal1 carries device terminals, rails and the tracks
inside each block, metal2 the stubs between terminals and tracks, metal3 the long
vertical runs between blocks, and metal4 vrect2, vout and kick, which cross
everything. vrect2 and vout run over the top of the block and down its right edge.
One metal3 column at the right joins every substrate rail and the guard ring to
vss. Metal3 stays at least 1.34 um clear of every capacitor's capm.

The wiring of fall sets most of the turn-off delay, so fall is kept as short as the
quad allows:

- The two XMPF halves are joined on metal4 over the bottom row of the quad, away
  from the channel tracks, which leave the quad at its left edge.
- A metal2 trunk runs from the drain of XMPF_1 straight down to a strap across the
  drains of the five fall sinks in row A. Trunk and strap are at the minimum
  metal2 width.
- XMNDET, XMNCL and XMPFU stand on the trunk, so each joins it through one via.
- The det inverter sits beside XMNDET and XMPDET, so det stays within a few um
  and fall_x, which the inverter drives, carries the signal down to the logic.

Matching
--------

- **Common-gate pairs.** Each common-gate device has its body on its source, so the
  quad uses four n-wells, two on vrs and two on vos, on the diagonals of a 2 by 2
  arrangement. Each of XMPA, XMPF, XMPB and XMPR is split into two halves that sit
  point-symmetric in the two wells of its net, so all four devices share one
  centroid. Each well ends in a dummy at either side, with gate, source and drain on
  the well's net.
- **vrs and vos.** Both leave their capacitor's bottom-plate strap on metal4, drop on
  metal3 columns placed symmetrically 1.76 um either side of the block's axis, and
  reach their two wells by mirrored metal2 jogs. Below the array both run on metal2
  under the switch row to their trim switches.
- **Unit array.** The 43 units of the schematic each stay an instance of their own.
  Row A holds the sinks of the common-gate branches, the hysteresis units, XMNH and
  XMNBIAS, and row B the reference diodes in the middle with the TRIMP legs on one
  side and the TRIMN legs mirrored on the other. Every row ends in a dummy on vss at
  each side.
- **Resistor chains.** XRP1 to XRP4 and XRN1 to XRN4 are interleaved P, N, P, N and
  all run in the same direction.
- **Capacitors.** XCP and XCN stand side by side, their bottom-plate straps facing
  each other across the axis.
- **Detector and clamp.** XMNCR2 stands beside XMNDET in the same orientation.
  XMPDET, XMPBIAS and XMPCL stand side by side on one vbp gate line, and XMNBIAS
  feeds that line from the end of row A.

The path switch sits in its own n-well on the selector's ``well`` net, apart from the
vout n-wells of the logic and driver, inside a p+ substrate ring on vss.

Ports
-----

Every port is labelled on metal in the top cell, in the schematic's order, and so
are the two inner nets that the benches probe.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Where
   * - vrect2, vout
     - metal4
     - over the top of the block
   * - vhp
     - metal2
     - the switch's drain bar
   * - iref
     - metal2
     - beside the bias switches
   * - en, en_b, trimp0 to trimp2, trimn0 to trimn2
     - metal3
     - stubs under the switch row
   * - vss
     - metal1
     - the array's substrate rail
   * - vsw, well
     - metal2, metal1
     - between driver and switch, and at the switch's well tie

Checks and results
------------------

``signoff run signoff/path_core.toml`` on commit 5062b58 passed whole: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, 109 devices and 13 ports
matched by LVS, 678.9 fF of extracted wiring capacitance, and both planted faults
caught. The layout fault was caught by LVS and the circuit fault by ``trim_step``,
which read 12.7 to 14.4 mV at the three corners.

.. list-table:: ``trim_span`` on the extracted core, from that run
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``step_max_mv`` (trim_step, at most 8 mV)
     - 7.15
     - 7.71
     - 6.62
   * - ``step_max_mv`` on the schematic (``signoff sim ... --schematic``, same commit)
     - 7.13
     - 7.58
     - 6.63
   * - ``range_up_mv`` / ``range_down_mv``
     - 48.3 / 49.7
     - 50.9 / 52.8
     - 44.7 / 45.8
   * - ``hysteresis_min_mv``
     - 14.7
     - 20.9
     - 10.7
   * - ``untrimmed_off_mv`` / ``untrimmed_on_mv``
     - 15.6 / 36.4
     - 6.2 / 31.7
     - 29.1 / 44.9
   * - ``untrimmed_off_mv`` / ``untrimmed_on_mv`` on the schematic
     - 14.8 / 32.9
     - 6.4 / 27.7
     - 26.6 / 41.5

The turn-off delay comes from ``signoff sim signoff/aldharvest.toml path_core_delay
--corner X`` with the layout and benches of commit 556474a, on the extracted core and
with ``--schematic``. The deck reads the corner's own thresholds at code 0 on the
``trim_span`` ramp, starts VRECT2 10 mV above the turn-on threshold and steps it to
10 mV below the turn-off threshold.

.. list-table:: ``path_core_delay``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``turnoff_delay_ns``, extracted (at most 400 ns)
     - 250
     - 268
     - 270
   * - ``turnoff_delay_ns``, schematic
     - 110
     - 125
     - 110
   * - ``threshold_mv`` / ``turn_on_mv``, extracted
     - 15.6 / 36.4
     - 6.2 / 31.7
     - 29.1 / 44.9
   * - ``supply_na``, extracted
     - 267
     - 259
     - 276

The node capacitances below are the sums of the C cards on each net in
build/extracted/path_core.spice, written by ``signoff extract signoff/path_core.toml
path_core``. The earlier figures are from the layout and schematic of commit 84b8bb1,
before the clamp.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Commit 84b8bb1
     - Commit 5062b58
   * - fall
     - 10.4
     - 8.6
   * - gate_r
     - 19.5
     - 19.8
   * - det
     - 6.8
     - 1.9
   * - vcl
     - (no clamp)
     - 5.1

At tt the extracted core takes 141 ns longer than the schematic. Copies of the tt
deck of ``path_core_delay`` (commit 556474a) were run in ngspice with the deck's own
``.spiceinit`` and the C cards of one group of nets removed from the extracted
netlist. The turn-off shortened by 80 ns without the wiring of fall, 40 ns without
det, 39 ns without gate_r and 30 ns without vrs and vos, and came to 109 ns with no
wiring at all.

The harvester benches ``pce_m8`` and ``well_start`` were last run on the layout of
commit 84b8bb1, before the clamp, and have not been run on this layout.

Known limits
------------

- **Wiring on fall.** fall still carries 8.6 fF, the largest single load of the
  turn-off. Magic extractions of copies of the layout with parts of fall removed put
  3.7 fF in the five sink drains and their 20 um strap, 2.8 fF in the XMPF halves
  with their join and the trunk inside the quad, and 2.2 fF in the rest of the trunk
  with the three devices on it. The quad stands about 12 um above the sinks because
  the channel tracks and the detector group lie between them. Much less than 8 fF
  would need the quad directly over the fall sinks, with the channel tracks taken
  around it.
- **Extracted thresholds.** At code 0 the extracted core's turn-on thresholds read
  3.4 to 4.0 mV above the schematic's, and its turn-off thresholds 0.8 mV above at
  tt, 0.2 mV below at ss_cold and 2.5 mV above at ff_hot. The cause has not been
  looked into.
- **Threshold reading.** The ``trim_span`` reading interpolates VRECT2 - VOUT across
  the VSW edge, which lasts about 6 ns at ss_cold while the ramp's time step is
  50 ns, and VRECT2 steps there by 3 to 4 mV. When a time point falls inside the edge
  the reading moves by up to half that step. An earlier version of this layout read
  steps of 8.81 and 5.71 mV for neighbouring codes at ss_cold for that reason. A
  tighter truncation tolerance resolves the edge but then reads the fast VRECT2
  transient of the edge itself, and the schematic at ff_hot read a 9.24 mV step.
  The thresholds are now read by the tester procedure from the VHP current, on a
  50 ns grid and one sample before the edge, so neither effect enters (note
  Production tester trim).
- **Area.** The resistor column sets the height, and about a third of the outline is
  empty.

Design failures met
-------------------

- **Cell read back.** ``load`` read the last run's ``path_core.mag`` from the build
  folder, so each run painted over the previous one, and an old route of kick shorted
  it to the vout strap. The script now empties its build folder first.
- **MIM size clipped.** The capacitor generator clips w and l at 30 um. The script
  clears its wmax and lmax for the 32 um capacitors.
- **Mirrored capacitor misplaced.** XCN was placed as if its bottom plate were
  asymmetric about the cell origin, so its strap missed the vos column and vos landed
  on the top plate, shorting vos to vout. The plate is symmetric, and both capacitors
  are now placed by it.
- **close over the drains.** close first crossed the driver on metal2 at the height of
  the output PMOS drain vias and shorted to vsw. It now runs above them.
- **kick across vout.** The metal4 kick route crossed the vout strap. It now passes
  under the strap's end.
- **vbn split.** The T2 track stopped short of the tab of the TRIMN leg units, so their
  gates floated. T2 now reaches both tabs.
- **Latch-up distance.** The 20 um enable foot moved the driver's substrate rail
  down, and the other driver NMOS stood more than 15 um from a tie (LU.2). Two tie
  columns now stand beside them.
- **Slow fall.** The first floorplan interleaved the fall and gate_r sinks along row A
  and put XMNDET and XMPFU in the logic, so ``fall`` ran about 150 um, carried 28 fF
  and the turn-off took over 1 us. The fall sinks now stand together under the quad
  with XMNDET and XMPFU beside them, ``fall`` runs on metal2 away from gate_r, and it
  carried 10.4 fF.
- **Probe of the switch well.** signoff renames ``xswitch/well`` to ``xswitch_well`` in
  the extracted netlist and rewrites probes only for cell instances written in the
  deck itself, so ``xdut.xcore.xswitch.well`` failed in every harvester bench. The
  switch's ``well`` is now a port of ``path_switch`` and a net of ``path_core``, and
  the benches probe ``xdut.xcore.well``.
- **DRC style and GDS.** A GDS written in the same Magic session after ``drc style
  drc(full)`` lacked the resistor implant layer (86/20), so the resistors extracted as
  generic poly and LVS failed. The script runs no DRC and writes its GDS directly.
- **Detector far from its source.** The first placement of the clamp kept XMPDET,
  XMPBIAS and the new XMPCL in the logic, so det ran from the fall trunk down to the
  logic and vcl came back up. det carried 7.4 fF, vcl 8.3 fF and fall 8.9 fF, and
  ``path_core_delay`` of commit c0a7619 gave 300 ns at tt on the extracted core.
  Deck copies with one net's wiring removed showed that det slows the turn-off about
  as much per femtofarad as fall. The three vbp sources and the det inverter now
  stand beside XMNDET.
- **Well slots.** The pfet generators draw their own n-well, which reached 0.06 um
  below the drawn vout well of the vbp sources and left slots between neighbouring
  devices (nwell.2a). The drawn well now covers the generated ones.
- **Slots beside via pads.** Metal1 joins of 0.23 um under 0.32 um via pads left gaps
  under 0.14 um beside the pads (met1.2). Such joins are now at least as wide as the
  pad.
- **Delay deck left open.** ``path_core_delay`` started VRECT2 at VOUT + 40 mV, below
  the extracted core's turn-on threshold at ff_hot (44.9 mV), so the switch never
  closed and the delay measure failed. The deck now starts 10 mV above the corner's
  own turn-on threshold.
