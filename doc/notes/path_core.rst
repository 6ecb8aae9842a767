path_core
=========

Design
------

``path_core`` holds the voltage-aware part of the high-power path: the comparator
that watches VRECT2 against VOUT, the driver that turns its decision into the switch
gate voltage VSW, and the PMOS path switch itself. VOUT is the only supply. The
comparator follows the complementary common-gate adjustable-offset comparator of
*A dual-path wide-power-range rectifier for RF energy harvesting*, chapter 3, with
the trim rebuilt around a poly resistor so that its step is linear and nearly
independent of temperature.

Comparator
~~~~~~~~~~

Both inputs sit at the top rail, so the comparator is built from four lvt PMOS
common-gate devices (W 5, L 1), two on each input, with NMOS unit sinks copied from
IREF (W 1, L 4, 10 nA each). Each input carries one diode and one signal device:

- MPA is the diode on the VRECT2 side and sets ``gate_r``. MPF, with its source on
  VOUT, shares that gate.
- MPB is the diode on the VOUT side and sets ``gate_o``. MPR, with its source on
  VRECT2, shares that gate.

MPA runs on three units and MPB on two, and MPR is half again as wide as MPB, so both
signal devices carry 30 nA at balance. The VOUT diode also carries the legs of the
negative codes, and two units leave it headroom at the floor. When VRECT2 rises above
VOUT, MPR carries more than at balance and MPF less. MPR's current goes into the lvt mirror diode MNM1 (``mir``) and
MNM2 copies it onto ``fall``, against MPF. The decision is a comparison of the two
halves' currents at one node, so the level of ``fall`` at balance does not follow
VOUT, and the threshold holds from the floor to 1.5 V. The mirror is an lvt pair at
W 0.5, L 4, so that ``mir`` sits above the common-gate source-gate drop at every
corner. At low VOUT MPR then runs out of headroom before the diode sinks do, and the
threshold moves up, which opens the switch early rather than late.

The trim resistors sit in series with the diodes only: eight 165 um res_high_po strips
(W 0.35, about 1.3 Mohm) from VRECT2 to ``vrs``, the source of MPA, and eight from
VOUT to ``vos``, the source of MPB. Their current is the diode bias and the legs, all
set by sinks, so the drops carry no signal current and need no bypass capacitor. A
10 x 10 um MIM (about 0.2 pF) from each input to the gate that its diode sets lets
``gate_r`` and ``gate_o`` follow a step of VRECT2 or VOUT at once, instead of through
the resistor and a diode at nanoamps. The diode currents are fixed, so the charge on
these capacitors does not depend on the signal. Current
sunk from ``vrs`` lowers ``gate_r`` and raises both thresholds, and current sunk from
``vos`` lowers them. Because only one device of each pair is shifted, a unit moves the
threshold by half of its drop, near 6.6 mV at tt.

- TRIMP[2:0] switches 1, 2 and 4 unit sinks onto ``vrs``, TRIMN[2:0] the same onto
  ``vos``. Every unit is its own instance, and the switches are lvt at L 0.5, so a leg
  still passes its unit at the floor.
- A fixed leg of one unit and a third (W 1 L 4 and W 1 L 16) on ``vrs`` puts the
  untrimmed turn-off threshold near 10 mV.
- A hysteresis leg of three units on ``vrs`` is switched on by ``close_b`` while the
  switch is open, for about 20 mV of hysteresis. Because ``gate_r`` is held by the
  feed-forward capacitor, the leg reaches it slowly, so a 2 x 2 um MIM from ``close``
  into ``gate_r`` applies the hysteresis with the decision. It moves ``gate_r`` by about
  4% of VOUT, near the leg's effect at 1.0 V.

``fall`` drives an lvt detector (MNDET, W 0.42, L 0.5) against a four-unit PMOS source,
and a three-input NOR of the inverted detector output, ``en_b`` and ``hold`` gives
``close``. An lvt diode (MNCM) with an ``en`` switch feeds ``fall`` into ``mir`` once
it rises one drop above it, so an open comparator holds ``fall`` below VOUT, and a
turn-on swings it less. The logic is lvt, PMOS at L 1 and NMOS at
L 0.5, so that it switches in tens of nanoseconds at 0.6 V and ss_cold.

Bias, enable and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~

IREF is sunk by ten unit diodes at the ``iref`` pin and keeps flowing while the
block is disabled. An lvt transmission gate joins the bias line ``vbn`` to ``iref``
when ``en`` is high, and an NMOS grounds ``vbn`` otherwise, so every branch is off
when disabled. ``fall`` is pulled to VOUT while disabled, so the leaky lvt signal
device MPF sees no drain bias, and the switch in series with MNCM keeps that pull-up
from running into the mirror.

The ``hold`` node is precharged to VOUT while disabled and is discharged by one unit
sink into 20 fF once the bias is up. ``close`` stays low until ``hold`` falls, which
takes about 4 us after ``en`` rises at tt, while the halves settle in about 2 us.
Without IREF the sink never conducts and an lvt leakage keeper holds ``hold`` high,
so the switch stays open.

Driver and switch
~~~~~~~~~~~~~~~~~

The driver is three tapered inverters, so VSW is the complement of ``close``. The first
two stages are lvt (PMOS 1.5/1 and 4/1, NMOS 1/0.5 and 2/0.5), so the chain still
switches in tens of nanoseconds at the floor, where pfet_01v8 barely conducts. The
last stage pairs a pfet_01v8 of 24/0.35 with an lvt PMOS of 8/1 (MP3B), which carries
the turn-off at the floor for about 20 nA of leakage at ff_hot and 1.5 V while the
switch is closed, and pulls down through an lvt NMOS of 10/0.5 on a foot of 20/0.5
gated by ``en``. An lvt PMOS of W 2, L 1 pulls VSW to VOUT whenever ``en`` is low. Its
L of 1 keeps its leakage near 2.5 nA at ff_hot, where an lvt PMOS at L 0.35 leaks
160 nA per um.

The switch is a pfet_01v8_lvt of W 16, L 0.5 between VRECT2 (source) and VHP. Its
n-well is held by two cross-coupled lvt PMOS at the higher of VRECT2 and VHP, and a
third lvt PMOS, gated by VSW, ties it to VRECT2 while the switch is closed. With only
tens of millivolts across the closed switch neither selector device conducts, and the
well would float where the junction leakages balance.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
   * - comparator
     - vrect2 vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 close vss
   * - driver
     - close vsw vout en vss
   * - path_switch
     - vrect2 vhp vsw well
   * - path_core
     - vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 vss

``path_core`` is hand-written in ``spice/path_core.spice``. The switch's ``well`` is a
port of ``path_switch`` so that benches probe it as ``xcore.well`` on the schematic and
on the extracted layout alike. The estimated wire loads that the first cut carried on
``close`` and ``vsw`` went away with the extraction.

Results
-------

The figures of the drawn and extracted core are in the README and the datasheet,
from the sign-off run named there. The table below comes from the schematic netlist of
commit 34ae662 with the kit's models (``signoff sim`` of ``comparator_supply``,
``trim_span`` and ``path_core_delay`` on a copy of the configuration without
path_core's layout). The code is the one that the production trim search finds at
VOUT 1.0 V (0 at every corner here), and the floor is the lowest VOUT on a 10 mV grid
at which codes -7, 0 and +7 each keep one VSW edge, a threshold within 5 mV of their
own at 1.0 V, and a turn-off delay of at most 400 ns from 30 mV above the threshold.

.. list-table:: Schematic, commit 34ae662
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Floor (``comparator_supply``)
     - 0.63 V
     - 0.67 V
     - 0.58 V
   * - Turn-off threshold at the floor, 0.8, 1.0, 1.2 and 1.5 V, least / greatest
     - 11.88 / 13.12 mV
     - 11.01 / 12.88 mV
     - 12.73 / 13.53 mV
   * - VSW edges on each of those ramps
     - 1
     - 1
     - 1
   * - Turn-off delay at the floor / 1.5 V
     - 214 / 130 ns
     - 246 / 130 ns
     - 191 / 120 ns
   * - Turn-on delay at the floor / 1.5 V, 100 ns after a turn-off
     - 161 / 178 ns
     - 224 / 167 ns
     - 140 / 178 ns
   * - Largest trim step, range up / down (``trim_span``)
     - 6.61 mV, 46.2 / 45.2 mV
     - 7.18 mV, 49.8 / 48.2 mV
     - 6.06 mV, 42.2 / 41.6 mV
   * - Smallest hysteresis over the 15 codes
     - 20.3 mV
     - 21.8 mV
     - 18.6 mV
   * - Untrimmed turn-off threshold at 1.0 V
     - 12.4 mV
     - 12.0 mV
     - 13.0 mV
   * - Turn-off delay and supply current at 1.0 V (``path_core_delay``)
     - 160 ns, 311 nA
     - 160 ns, 294 nA
     - 140 ns, 333 nA

The threshold moves by at most 1.9 mV from the floor to 1.5 V at every corner, against
60 to 70 mV per volt on the comparator it replaced.

Release at low VOUT and missing IREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``disable`` testbench joins the detector to path_core at code 0 with no RF. A
tester source holds VRECT2 80 mV above VOUT behind 1.5 kohm, so the closed switch
carries forward current with a drop near 30 mV, above the untrimmed turn-off
threshold at every corner. VOUT is held at 1.0 V for 15 us, falls at 10 mV/us to
0.75 V and then at 0.12 mV/us, the rate of ``detector_trip``, to 0.45 V. The figure
is the time from ``en`` falling through VOUT/2 to VSW rising through VOUT/2, and the
bench fails if either edge is missing or if the comparator opens the switch first.

.. list-table:: ``disable``, extracted path_core, ``signoff sim`` at commit 7b01344
   :header-rows: 1

   * - Corner
     - VOUT where ``en`` falls
     - Path current before
     - ``en`` to VSW at VOUT/2
   * - tt
     - 0.665 V
     - 20.2 uA
     - 21 ns
   * - ss_cold
     - 0.639 V
     - 11.0 uA
     - 82 ns
   * - ff_hot
     - 0.678 V
     - 25.3 uA
     - 12 ns

The first runs of the bench let VOUT fall at 10 mV/us all the way. On the first-cut
driver (commit 268d187) it failed at tt and ff_hot because VSW was still at 0 V 1 us
after ``en`` fell at 0.568 and 0.452 V. With the driver's ``en`` input and the
first-cut detector (commit eb56574) it gave 52, 138 and 38 ns, and on the redrawn
detector before its retune (commit d9e2ec0) 29, 108 and 14 ns. With the redrawn
detector ``en`` no longer fell at 10 mV/us at tt and ss_cold, nor at 1 mV/us at
ss_cold, down to 0.3 V, because near its trips the detector switches in hundreds of
microseconds there. A scratch copy at ss_cold that fell at 10 mV/us to 0.45 V and
held there saw ``en`` fall 136 us into the hold and VSW reach VOUT/2 1.85 us later,
with 1.5 uA flowing forward. The driver's pull-up is that slow at 0.45 V and 0 C.

The ``missing_iref`` testbench leaves the ``iref`` pin on path_core alone, holds
VOUT at 1.0 V with DIS low, and ramps VRECT2 at 1 mV/us from VOUT - 80 mV to
VOUT + 100 mV and back through 100 ohm. On the extracted core at commit 7b01344
``en`` stayed high over both ramps and VSW stayed within 0.02% of VOUT at every
corner (``vsw_min_pct`` 99.99 at tt, 99.985 at ss_cold, 100 at ff_hot). The largest path
current was 5.0 nA at tt, 0.13 nA at ss_cold and 0.33 uA at ff_hot, the
subthreshold current of the open lvt switch with VRECT2 100 mV above VOUT.

Known limits
------------

- The floor is set at every corner by code -7, whose legs add their drop to the VOUT
  diode's resistor, so its sink runs short of headroom first. The threshold then
  moves up, which opens the switch early.
- The trim step is still a unit current copied from IREF times a res_high_po resistor,
  so it follows the resistor corner (note *Corner crossings*, and the note *Trim bias*
  for the PTAT cell that is meant to replace the unit).
- The resistors are now 2640 um of W 0.35 poly in all, but the two 2 pF capacitors
  are gone.

Design failures met
-------------------

- **Resistor degeneration.** The first cut had no bypass capacitors. The CG signal
  currents flow through the trim resistors, so after a 10 mV step the differential
  between ``vrs`` and ``vos`` fell to a few mV and the turn-off took 773 ns at tt.
  We placed a 2 pF MIM capacitor across each resistor.
- **Slow logic trip.** ``fall`` first drove the NOR4 directly, whose trip point sat
  near VOUT/2, and the turn-off still took over 500 ns. We added the lvt detector
  with a one-unit PMOS source, which brought it to 250 ns with the changes below.
- **Offset between the halves.** With the CG devices at L 0.5 the halves tripped
  30 mV apart through DIBL, and with the diode narrower than its signal device they
  tripped 70 mV apart. We used L 1 and identical diode and signal devices within
  each half, which left about 5 mV between the halves.
- **Short trim step.** A single W 10 reference diode against W 1 unit sinks gave a
  5.1 mV step through the narrow-width effect. The reference and branch sinks are
  now built from the same unit instances, and the step is 7 mV.
- **Disabled leakage.** Holding ``rise`` and ``fall`` low while disabled left the lvt
  CG devices with 1 V of drain bias and 7 nA of leakage at ff_hot. Pulling both
  nodes to VOUT instead brought it to 0.5 nA.
- **Turn-on chatter.** On the rising ramp at code +1, tt, VSW made three edges
  near 25 mV. Closing the switch drew about 27 uA from the tester's 100 ohm and
  dropped VRECT2 by 2.6 mV at once. The one-unit hysteresis leg acted on ``vrs``
  only through the 700 kohm and 2 pF time constant of 1.4 us, so for about 0.3 us
  the falling half saw VRECT2 below the threshold that had just been crossed and
  reopened the switch. At code +7 both ramps chattered, because there the load
  step of about 7 mV matched the whole settled hysteresis. We placed the 43 fF
  capacitor from ``kick`` into ``vrs``, so the hysteresis arrives with the
  decision, and widened the leg to three units, so it exceeds the load step at
  every code. Hanging the capacitor on ``close`` itself slowed the turn-off by
  7 ns, hence the separate inverter. The turn-off delay at tt went from 250 to
  260 ns.
- **Step read through the tester.** With the wider hysteresis and the original
  700 kohm resistors, the ``trim_span`` ramps read steps up to 8.9 mV at ss_cold,
  because the load step at each VSW edge adds up to 1.2 mV to a step. We shortened
  the resistors from 4 x 175 to 4 x 165 um, which leaves the largest step at
  7.55 mV (ss_cold) and the smallest at 6.28 mV (ff_hot).
- **Switch left closed by a disabled comparator.** A step from -8 to -13 dBm at tt
  took VOUT through the detector's lower trip at 0.593 V, but VSW stayed near 0 V for
  6.6 us after ``en`` fell, so the switch carried 22.7 uA with the comparator off. The
  regular-threshold inverters of the driver barely conduct at that supply. We gave the
  last stage an ``en``-gated foot and an lvt pull-up on VSW (W 2, L 1). In a
  path_core transient with VOUT ramped from 0.9 V down to 0.5, 0.55 and 0.6 V and
  ``en`` then dropped, VSW now reaches VOUT/2 in 17 to 18 ns at tt, 22 to 30 ns at
  ss_cold and 12 ns at ff_hot. Before the change it never rose at tt and 0.55 V or at
  ss_cold and 0.6 V, and took 1.0 us at ff_hot and 0.55 V.
- **Floating switch well.** With only about 30 mV across the closed switch neither
  selector device conducts, and in the sign-off run of commit d4cffd5, settled at
  -5 dBm, ss_cold, the source junctions stood 273 mV forward against the 300 mV row
  ``well_forward_m5``. A third lvt PMOS gated by VSW now ties the well to VRECT2 while
  the switch is closed. ``signoff sim`` of ``pce_m5`` at ss_cold on the schematic of
  commit 8cfbd11 gives 0.66 mV.
- **Slow turn-off on the drawn core.** The first extraction gave a turn-off delay of
  636 ns at tt against the 400 ns row (260 ns on the schematic). ``fall`` carried
  10.4 fF of wiring, and schematic runs with one node's extracted capacitance added
  at a time put 250 ns of the increase on ``fall`` alone, about 24 ns per fF. Twice
  the current in the falling half brought it only to 432 ns. We added the clamp on
  ``fall`` described above. With the layout of commit 556474a the extracted delay is
  250, 268 and 270 ns at tt, ss_cold and ff_hot (110, 125 and 110 ns on the
  schematic), with 8.6 fF left on ``fall``.
- **Threshold that followed VOUT.** The falling half of the first comparator drove a
  fixed-threshold detector from a node whose level at balance rose with VOUT, so the
  trimmed turn-off threshold followed VOUT by 60 to 70 mV per volt, and at -5 dBm and
  ss_cold (VOUT near 1.35 V) it reached the 30 mV drop of the closed switch. We
  replaced both halves' sinks on the outputs with a current mirror, so the decision
  compares the two halves' currents.
- **Stored resistor drop.** With the signal devices behind the trim resistors as well,
  a wide-open comparator ran MPR at microamps, and the 2 pF bypass across the VRECT2
  resistor stored about 160 mV of that drop. When the closing switch pulled VRECT2
  down by 190 mV in 60 ns, the comparator read VRECT2 as 89 mV below VOUT and reopened
  the switch, and the start at -5 dBm and ss_cold locked into a cycle of about
  0.4 us (probed copies of the start on the schematic). Limiting MPR's current with a
  series lvt PMOS behaved as a 1 Mohm resistor at ff_hot and slowed the turn-off to
  930 ns, and limiting it under the mirror stored the excess on ``mir`` instead
  (670 ns). We moved the resistors to the diodes only. The trim then moves the
  threshold by half the drop, so each chain doubled to 1.3 Mohm, and the floor rose by
  about 0.1 V against the bypassed design.
- **Wiring on nanoampere nodes.** The first drawing of the diode-branch comparator
  turned off in 450 ns at tt against 260 ns on its schematic, and the floor search
  found no floor at any corner. Copies of the extracted decks put 90 ns on ``fall``,
  50 ns on ``gate_r``, 40 ns on ``vrs`` and 20 ns each on ``vos`` and ``det``. A feed-forward
  capacitor alone made the rising ramps chatter, because the hysteresis leg then
  reached ``gate_r`` only slowly (three edges at code -7 at every corner); the kick from
  ``close`` mends that. A third unit on the VRECT2 diode and a wider MPR brought the
  turn-off at ss_cold and 1.0 V from 410 to about 250 ns on the schematic with the
  extracted wiring added, while two units on the VOUT diode kept the floor near
  0.67 V at ss_cold.
- **Trim and hysteresis switches at the floor.** Regular nfet_01v8 switches at L 0.15
  barely conducted at 0.6 V and ss_cold, so the legs lost most of their unit and the
  code +7 threshold shrank by 35 mV. They are lvt at L 0.5 now.
- **Driver at the floor.** The regular-threshold driver took 700 ns to move VSW at
  0.7 V and tt. The first two stages are lvt, MP3B carries the turn-off, MP2 is 4/1
  (at 2/1 it set half of a 470 ns turn-on at 0.59 V and ss_cold), and MP3 is 24/0.35,
  which lightens ``d2``.
- **Kick overshoot.** The 43 fF kick of the bypassed design stepped ``vrs`` by VOUT
  times its share, 31 mV at 1.5 V against the leg's 20 mV, so a turn-on 100 ns after a
  turn-off needed 10 mV more overdrive and took 558 ns at tt. Without the bypass the
  leg acts within about 100 ns and the kick went.
