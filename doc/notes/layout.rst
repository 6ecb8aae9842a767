path_core layout
================

Floorplan
---------

The layout of ``path_core`` is drawn by one Magic Tcl script through the kit's device
generators, and ``make layout`` writes its GDS. The outline is 177.0 um by 107.3 um
(18,990 um², the ``path_core.area_um2`` figure), against 26,422 um² for the layout of
the earlier comparator. Its width is set by the resistor band. A 165 um strip cannot
fold, so the band reaches 42 um past the left end of the unit array, and the area
under it left of the array and below the array left of the logic stays empty. The
picture ``path_core_layout.png`` in doc/ is generated from the GDS by ``make
picture`` and is never edited by hand.

.. list-table::
   :header-rows: 1

   * - Region
     - Content
   * - Top
     - The sixteen 165 um res_high_po resistors, horizontal at a 1.2 um pitch,
       XRP1 XRN1 XRP2 XRN2 and so on down to XRN8, with their series joints
       alternating between the left and right ends
   * - Under the band, middle
     - The two common-gate rows: XMPB and XMPR above, XMPA and XMPF below
   * - Below the rows
     - The mirror pair XMNM1 and XMNM2 between two dummies, then one NMOS row
       (XMNDET, XMNCM, XMNCMS, XMNI3) and one PMOS row in a vout well (XMPFU,
       XMPDET, XMPI3, XMPBIAS), with the hysteresis switch XMNHS to their left and
       the hold capacitor XCH to their right
   * - Left of the rows
     - The feed-forward capacitor XCFR (10 x 10 um MIM), over the gate_r and gate_o
       sinks of row A
   * - Right of the upper row
     - The feed-forward capacitor XCFO (10 x 10 um MIM), beside the vos column
   * - Middle
     - The unit array of 38 nfet_01v8 W 1 L 4 devices in two rows, then the trim
       switches, the start-up sinks XMNSR and XMNSO with their switches XMNSRS and
       XMNSOS, and the bias switches in one row
   * - Lower right
     - The logic, the driver with the kick capacitor XCKR (2 x 2 um MIM) over its
       PMOS, and the path switch in its guard ring

Both resistor chains have eight strips, so each starts and ends at the right end of
the band. vrect2 and vout leave the top two strips and run down the right edge on
metal4. vrs and vos leave the bottom two strips and run left on metal2 under the
band, 1.4 um apart, to their metal3 columns. The vrs column stands at the left end
of the lower common-gate row, over the left XMPA well. The vos column stands right of
the upper row, on the side of the TRIMN switches.

The metals have fixed roles. Metal1 carries device terminals, rails and the tracks
inside each block, metal2 the stubs between terminals and tracks and the vrs and vos
runs, metal3 the long vertical runs between blocks, and metal4 vrect2, vout and the
joins between the wells of one net. A metal4 branch of vrect2 crosses over the rows
at y = 101.35 um to the XMPR well and on to the top plate of XCFR, and a metal4
column of vout rises in the middle of the block from the logic rail to the XMPF well.
The MIM capacitors use metal3 and metal4 as their bottom and top plates, so no other
metal3 comes within 1.34 um of them.

The wiring on ``fall``, ``det``, ``gate_r`` and ``vrs`` sets most of the extracted
turn-off delay (see below), so these nets stand on short paths:

- XMPF is two fingers around one drain in the middle of the lower row, so ``fall``
  leaves it on a single column. A metal2 trunk runs 5.2 um from that column straight
  down through the well tap to the drain of XMNM2 and ends on the gate bar of XMNDET.
- The gate bar of XMNDET carries on metal1 to the gate and drain of the clamp XMNCM.
  The pull-up XMPFU stands right under the trunk and joins it through one via. The
  NMOS and PMOS rows stand 0.5 um higher than in the earlier layout, and the mirror
  0.92 um, to make room for XMPDET at W 2 a finger and XMNCM, which was W 0.84
  then. XMNCM is now W 0.42 on the same gate line and source column.
- ``det`` leaves XMNDET on metal2 to the drain of XMPDET and the facing gate bars of
  the det inverter, about 10 um in all.
- XMPR is also two fingers around one drain. The upper row stands 5 um right of the
  lower one, so ``mir`` drops from that drain through the gap between two lower wells
  straight onto the drain of the mirror diode XMNM1.
- ``gate_r`` and ``gate_o`` run along their own row on metal1 and leave at its left
  end for the sinks in row A, 1.5 um or more apart along their whole run. They cross
  once, where the gate_r track reaches XCFR over the gate_o exit.

Feed-forward capacitors
-----------------------

The kit's MIM device puts its first terminal on the top plate (capm, contacted from
metal4) and its second on the metal3 bottom plate. The schematic lists the input
first, so vrect2, vout and close are top plates and gate_r and gate_o bottom plates.

- **XCFR** stands left of the lower row above row A, with its bottom-plate tab on
  the right. The gate_r track of the lower row carries on 4.4 um past the exit to
  row A and drops into the tab. The vrect2 branch at y = 101.35 um reaches left to
  x = 60 um and comes down onto the top plate.
- **XCFO** stands right of the upper row, mirrored so that its tab faces the row.
  The gate_o track carries on 3.2 um past the last diode half, drops on metal2 and
  crosses under the vos column into the bottom plate. vout comes in on metal4 at
  y = 93.6 um from the right-edge column, with a metal3 hop under the vrect2 column.
- **XCKR** stands over the driver PMOS, 1.55 um from the close column on metal3, so
  close gains only a 2.7 um metal4 stub onto its top plate. gate_r reaches it on a
  0.3 um metal4 line from the XCFR tab, down past the array at x = 67.4 um, across
  at y = 59 um with a metal3 hop under the vout column, and down at x = 109.9 um,
  about 77 um in all. The 0.2 pF of XCFR makes this length cheap on gate_r, while
  close is a logic node whose wiring we keep as drawn.

Matching
--------

- **Common-gate devices.** Every common-gate device has its body on its own source,
  so each stands in a well of that net: XMPA on vrs, XMPF on vout, XMPB on vos and
  XMPR on vrect2. Each matched pair shares a row and a centroid. The lower row holds
  the XMPA halves (W 2.5, L 1) in two vrs wells either side of XMPF (two W 2.5
  fingers) in a vout well. The upper row holds the XMPB halves in two vos wells
  either side of XMPR (two W 3.75 fingers) in a vrect2 well. The devices of that
  middle well, XMPR and its dummies, share the row's bottom edge and reach 1.25 um
  higher, so the gate_o track stands at y = 100.45 um, above their gate bars. The order in each row is D H D, D C C D,
  D H D at a 2 um pitch, where H is a diode half and C a finger of the signal device.
  The diode halves are mirrored, with their drains towards the row's centre, so each
  row is mirror-symmetric about its centre, as are the two fingers around their
  shared drain. Every well ends in a dummy at either side with gate, source and
  drain on the well's net.
- **Between the rows.** The pair that compares, XMPF against the mirror of XMPR, sits
  in two rows 6.2 um apart. Their mismatch adds to the offset that the trim removes.
- **Mirror pair.** XMNM1 and XMNM2 (lvt W 0.5, L 4) stand side by side in the same
  orientation, drain on the left column, between two dummies of the same size on
  vss, on one gate line. Each is a single device, too narrow to split.
- **Unit array.** The 35 units of the schematic each stay an instance of their own.
  Row A holds the gate_r and gate_o sinks alternating (XMNA0 XMNB0 XMNA1 XMNB1
  XMNA2), so both groups are centred on XMNA1, then the second hold sink XMNH2 in the
  slot where the fixed offset leg stood, the hysteresis units,
  XMNBIAS and XMNH. XMNH2's drain joins XMNH's on the hold track. Row B holds the reference diodes in
  the middle with the TRIMP legs on one side and the TRIMN legs mirrored on the
  other. Every row ends in a dummy on vss at each side.
- **Resistor chains.** XRP1 to XRP8 and XRN1 to XRN8 are interleaved P, N, P, N in
  one band and all drawn the same way.

- **Start-up sinks.** XMNSR and XMNSO (W 4, L 4, drawn as two W 2 fingers) stand
  in the switch row, where the L 16 offset unit stood, and do not need to match.
  Their switches stand right under the exits of gate_r (x = 71.8 um) and gate_o
  (x = 69.8 um), and each drain rises on metal3 to its own track in row A, so the
  added length stays off fall, mir, det and close. hold reaches both switch gates
  on metal2 at y = 75.65 um between the unit rows, from the hold column.

The path switch sits in its own n-well on the selector's ``well`` net, apart from the
vout n-wells of the logic and driver, inside a p+ substrate ring on vss.

Ports
-----

Every port is labelled on metal in the top cell, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Where
   * - vrect2
     - metal4
     - the branch over the common-gate rows
   * - vout
     - metal4
     - the column down the right edge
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

``signoff run signoff/path_core.toml`` on the layout of commit ddaf3db, with the
planted faults as regenerated for it, passed every check: zero DRC errors, 105
devices and 13 ports matched by LVS, 422.7 fF of extracted wiring capacitance,
``trim_step`` met at all three corners (6.08 to 7.09 mV, the highest at ss_cold)
and the lock check. Both planted faults were caught, the layout fault by LVS
(XMNUP1B's drain left floating) and the circuit fault by ``trim_step``, which read
11.77 to 13.89 mV.

The figures below come from ``signoff sim signoff/aldharvest.toml comparator_supply
path_core_delay --corner C -j 1`` for each corner on the extracted core of commit
ddaf3db. Every delay row allows 400 ns.

.. list-table:: Extracted core, commit ddaf3db
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``path_core_delay.turnoff_delay_ns``
     - 300
     - 329
     - 270
   * - ``path_core_delay.supply_na`` (at most 400 nA)
     - 316
     - 324
     - 351
   * - ``comparator_supply.floor_v``
     - 0.66
     - 0.70
     - 0.62
   * - ``turnoff_floor_ns``
     - 351
     - 406 (missed)
     - 304
   * - ``turnon_floor_ns``
     - 201
     - 271
     - 177
   * - ``turnoff_1p5_ns``
     - 310
     - 320
     - 430 (missed)
   * - ``turnon_1p5_ns``
     - 200
     - 190
     - 180
   * - ``threshold_min_mv`` / ``threshold_max_mv``
     - 10.80 / 11.58
     - 10.59 / 10.80
     - 10.01 / 11.44
   * - Trim code found at VOUT 1.0 V
     - 0
     - 0
     - 0

The start-up sinks give a floor at ss_cold now. Two delay rows miss their 400 ns
limit on the extracted core, the turn-off at the floor at ss_cold and the turn-off
at 1.5 V at ff_hot. These misses have not been traced yet.

The node capacitances below are the sums of the C cards on each net in
build/extracted/path_core.spice, written by ``signoff extract signoff/path_core.toml
path_core``. On gate_r and gate_o they include the parasitic of the MIM bottom plates
and of the plate tabs, but not the MIM devices themselves.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Commit 4423ae5
     - Commit 86c408c
     - Commit ddaf3db
   * - fall
     - 2.91
     - 2.79
     - 2.79
   * - mir
     - 6.05
     - 6.39
     - 6.39
   * - det
     - 2.80
     - 2.80
     - 2.79
   * - close
     - 8.35
     - 9.41
     - 9.41
   * - gate_r
     - 10.0
     - 33.6
     - 35.0
   * - gate_o
     - 10.9
     - 26.6
     - 28.5
   * - vrs / vos
     - 29.4 / 25.3
     - 29.9 / 25.7
     - 30.1 / 25.7

Of gate_r's 33.6 fF, 9.9 fF is to vrect2 and 13.3 fF to vss, mostly the bottom plate
of XCFR and the metal4 line to XCKR. Of gate_o's 26.6 fF, 9.6 fF is to vout and 9.2 fF
to vss. gate_r and gate_o couple by 1.28 fF, and close gains 0.79 fF to gate_r on top
of XCKR. fall lost 0.12 fF with the narrower clamp, and mir gained 0.34 fF with the
wider XMPR drain.

On commit ddaf3db the sink switches and their metal3 columns add 1.4 fF to gate_r
and 1.9 fF to gate_o. hold carries 22.4 fF, sr 1.75 fF and so 2.29 fF.

The harvester benches (``pce_m8``, ``well_start`` and the rest of the models
configuration) have not been run on this layout.

Known limits
------------

- **Start-up at ss_cold.** Commit 86c408c found no floor at ss_cold, because the
  0.2 pF capacitors on gate_r and gate_o settled too slowly after ``en`` rose. The
  start-up sinks of commit ddaf3db pull them down while hold is high, and the floor
  at ss_cold is now 0.70 V. The other benches that start the open path in 10 us
  (``pce_m8`` and ``pce_m5``) have not been checked on this layout.
- **Long gate_r route to XCKR.** gate_r runs about 77 um on metal4 to reach XCKR at
  the close column, because close stays as drawn. On its way it crosses the fall_x
  and en columns and the logic's tracks.
- **Where fall's charge sits.** On commit 4423ae5, Magic extractions of a copy of the
  layout with the trunk cut put 0.74 fF in the XMPF drain column and its via, 0.26 fF
  in the upper part of the trunk and 1.91 fF in the mirror, clamp, detector and
  pull-up below, of which 0.85 fF is to vss and 0.25 fF to det.
- **Extracted thresholds.** On commit 4423ae5 the extracted core's turn-off
  thresholds at code 0 read 0.5 to 0.6 mV below the schematic's at all three corners.
  This has not been rechecked on the present layout.
- **Area.** The band is 42 um longer than the array is wide, and about a third of the
  outline is empty.

Design failures met
-------------------

- **Cell read back.** ``load`` read the last run's ``path_core.mag`` from the build
  folder, so each run painted over the previous one. The script now empties its
  build folder first.
- **close over the drains.** close first crossed the driver on metal2 at the height of
  the output PMOS drain vias and shorted to vsw. It now runs above them.
- **vbn split.** The T2 track stopped short of the tab of the TRIMN leg units, so their
  gates floated. T2 now reaches both tabs.
- **Latch-up distance.** The 20 um enable foot moved the driver's substrate rail
  down, and the other driver NMOS stood more than 15 um from a tie (LU.2). Two tie
  columns now stand beside them.
- **Probe of the switch well.** signoff renames ``xswitch/well`` to ``xswitch_well`` in
  the extracted netlist and rewrites probes only for cell instances written in the
  deck itself, so ``xdut.xcore.xswitch.well`` failed in every harvester bench. The
  switch's ``well`` is now a port of ``path_switch`` and a net of ``path_core``, and
  the benches probe ``xdut.xcore.well``.
- **DRC style and GDS.** A GDS written in the same Magic session after ``drc style
  drc(full)`` lacked the resistor implant layer (86/20), so the resistors extracted as
  generic poly and LVS failed. The script runs no DRC and writes its GDS directly.
- **Slow fall.** The first floorplan for an earlier comparator interleaved the fall
  and gate_r sinks along row A and put XMNDET and XMPFU in the logic, so ``fall`` ran
  about 150 um, carried 28 fF and the turn-off took over 1 us. Every device on
  ``fall`` has stood next to the common-gate devices since.
- **Detector far from its source.** A placement for an earlier comparator kept the
  vbp sources in the logic, so det ran from the fall trunk down to the logic and
  carried 7.4 fF. XMPDET and the det inverter have stood beside XMNDET since.
- **Well slots.** The pfet generators draw their own n-well, which reached 0.06 um
  below a drawn vout well and left slots between neighbouring devices (nwell.2a).
  Drawn wells now cover the generated ones.
- **Slots beside via pads.** Metal1 joins of 0.23 um under 0.32 um via pads left gaps
  under 0.14 um beside the pads (met1.2). Such joins are now at least as wide as the
  pad.
- **Delay deck left open.** ``path_core_delay`` started VRECT2 at VOUT + 40 mV, below
  the extracted core's turn-on threshold at ff_hot, so the switch never closed and
  the delay measure failed. The deck now starts 10 mV above the corner's own turn-on
  threshold.
- **Notch at a minimum-width bend.** ``det`` was drawn as two 0.14 um metal2 lines
  meeting end to end, which leaves the outer corner of the bend empty and reads as a
  width error (met2.1). The horizontal run now reaches half a width past each end.
- **Notches between via pads.** Via pads stick out 0.04 um beside a 0.3 um metal3
  line, so two pads on one net 0.1 to 0.26 um apart left notches (met3.2). Each is
  now filled with one rectangle.
- **gate_r and gate_o side by side.** The two gate nets once ran as neighbouring
  tracks 0.6 um apart and coupled 4.9 fF to each other, which cost 41 ns of turn-off.
  They have stayed at least 1.2 um apart since.
- **mir via beside a vss column.** The first mir drop came down 4.445 um right of the
  fall trunk and landed between the source column of XMNM2 and the drain of XMNM1, so
  its via pad stood 0.1 um from the vss column (met1.2). The upper row now stands
  5 um right of the lower one, and the drop lands on the drain column of XMNM1, which
  is mir itself.
- **Bend in the vout join.** The metal3 vout join to the XMPF well bent from a 0.3 um
  vertical into a 0.3 um horizontal that started at the vertical's centre, so the
  outer corner was missing (met3.1). The horizontal now starts half a width further
  out.
- **vrs and vos long and coupled.** The first layout brought both nets down on
  columns 4.4 um apart in the middle of the rows, with their runs under the band
  0.8 um apart. vos carried 30.8 fF and vrs 31.0 fF, 5.5 fF of it to each other. The
  vos column now stands right of the upper row, next to the TRIMN switches, and the
  runs are 1.4 um apart: vos carries 25.3 fF, vrs 29.4 fF and the coupling 2.8 fF.
  The tt turn-off at 1.5 V moved from 419 ns to 410 ns.
- **Planted circuit fault out of date.** The schematic hunk of the planted
  ``trimp2_extra_unit`` fault no longer applied to the new comparator schematic.
  Both planted faults were regenerated against the new files, and both are caught.
- **Slow turn-off without feed-forward.** The layout of commit 4423ae5 took 450 ns
  (tt) and 480 ns (ss_cold) in ``path_core_delay`` and gave no floor, because its
  wiring added 150 to 200 ns on nets driven by nanoamperes (fall, gate_r, det, vrs).
  Copies of the tt decks of commit a551446, an earlier state of that layout, with
  the C cards of one net group removed put about 90 ns on fall and 50 ns on gate_r. The schematic of commit 93beec8 answers this with the
  feed-forward capacitors, the kick into gate_r, a third gate_r sink and a wider
  XMPR, and the layout follows it.
- **Metal4 bends at minimum width.** The 0.3 um gate_r line to XCKR first met its
  bends end to end at the line's centre, which left the outer corners empty (met4.1
  in Magic, m4.1 in KLayout). Each segment now runs half a width past the bend.
- **Planted faults out of date.** Row A gained XMNA2, so the context of the
  ``trimp2_extra_unit`` layout hunk no longer matched and both layout hunks moved.
  Both planted faults were regenerated against the new files, and both are caught.
- **Dummy on the vbn line.** XMNOFS was first turned into a dummy tied like the row
  ends, but row A's gate line is vbn, so the dummy's gate tie shorted vbn to vss.
  With its gate left on vbn, LVS counted the device. The slot was left empty and
  now holds XMNH2.
- **Gate via over the drain.** The gate vias of the two-finger sinks first stood at
  the device centre, over the drain column, and their pads came within 0.14 um of it
  (met1.2). They now stand over the first finger.
