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
     - The common-gate quad, with the detector input devices XMPFU and XMNDET beside
       it and XCHK to its left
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

All figures below come from the extracted layout unless marked as schematic, with
the layout and netlists of the commit that adds this note. ``signoff run
signoff/path_core.toml`` passed whole: zero DRC errors in the kit's KLayout deck and
in Magic's full rules, an LVS match, 672 fF of extracted wiring capacitance, and the
planted layout fault caught by LVS.

.. list-table:: ``trim_span`` on the extracted core, ``signoff run signoff/path_core.toml``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``step_max_mv`` (trim_step, at most 8 mV)
     - 7.15
     - 7.62
     - 6.58
   * - ``step_max_mv`` on the schematic (sign-off run of commit d4cffd5)
     - 7.13
     - 7.55
     - 6.59
   * - ``range_up_mv`` / ``range_down_mv``
     - 48.3 / 49.7
     - 51.1 / 52.7
     - 44.7 / 45.8
   * - ``hysteresis_min_mv``
     - 16.5
     - 23.1
     - 12.9
   * - ``untrimmed_off_mv``
     - 10.5
     - 2.7
     - 22.5

Three harvester benches ran once at tt on the extracted core with the other blocks as
schematics. ``signoff sim signoff/aldharvest.toml well_start --corner tt`` read
``well_fwd_mv`` = 1.2 mV through the probe on ``well``.
``signoff sim signoff/aldharvest.toml pce_m8 --corner tt`` gave ``pce_pct`` = 48.2%
(48.3% on the schematic) at code 0 with a trimmed threshold of 10.5 mV, no VSW edge
in either start, ``well_fwd_mv`` = 0.52 mV and 42.7 uA on the path.
``signoff sim signoff/aldharvest.toml path_core_delay --corner tt`` gave
``turnoff_delay_ns`` = 636 ns against the 400 ns budget (260 ns on the schematic) and
``supply_na`` = 244 nA.

Known limits
------------

- **Turn-off delay.** ``fall`` is charged by a few tens of nA, so its wiring sets the
  turn-off. Schematic runs of ``path_core_delay`` at tt with a capacitor added on
  ``fall`` gave 330 ns for 3 fF and 520 ns for 11 fF, against 260 ns without, about
  24 ns a femtofarad. The drawn ``fall`` carries 10.4 fF, ``gate_r`` 19.5 fF, and
  ``rise`` and ``gate_o`` about 20 fF each. With those loads added to the schematic
  the deck gives 640 ns, close to the extracted core's 636 ns. With the other nodes as
  drawn, 400 ns at tt would leave ``fall`` under 1 fF, and at ss_cold the schematic
  already takes 365 ns. No placement of five sinks and two split common-gate halves
  reaches that, so the comparator needs more current in its falling half or a
  budget for the wiring on ``fall``.
- **Threshold reading.** The ``trim_span`` reading interpolates VRECT2 - VOUT across
  the VSW edge, which lasts about 6 ns at ss_cold while the ramp's time step is
  50 ns, and VRECT2 steps there by 3 to 4 mV. When a time point falls inside the edge
  the reading moves by up to half that step. An earlier version of this layout read
  steps of 8.81 and 5.71 mV for neighbouring codes at ss_cold for that reason. A
  tighter truncation tolerance resolves the edge but then reads the fast VRECT2
  transient of the edge itself, and the schematic at ff_hot read a 9.24 mV step.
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
  carries 10.4 fF. The remaining miss is described above.
- **Probe of the switch well.** signoff renames ``xswitch/well`` to ``xswitch_well`` in
  the extracted netlist and rewrites probes only for cell instances written in the
  deck itself, so ``xdut.xcore.xswitch.well`` failed in every harvester bench. The
  switch's ``well`` is now a port of ``path_switch`` and a net of ``path_core``, and
  the benches probe ``xdut.xcore.well``.
- **DRC style and GDS.** A GDS written in the same Magic session after ``drc style
  drc(full)`` lacked the resistor implant layer (86/20), so the resistors extracted as
  generic poly and LVS failed. The script runs no DRC and writes its GDS directly.
