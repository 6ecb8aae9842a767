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

Both inputs sit at the top rail, so both halves use lvt PMOS common-gate devices
with their sources on the inputs and their currents set by NMOS unit sinks copied
from IREF. The halves differ in which input carries the diode:

- The falling half has its diode on the VRECT2 side and its signal device on the
  VOUT side. Its output ``fall`` rises quickly when VRECT2 drops, so it sets the
  turn-off. It runs at five units (about 60 nA a branch).
- The rising half has its diode on the VOUT side and its signal device on the
  VRECT2 side. Its output ``rise`` rises quickly when VRECT2 climbs. It runs at two
  units, because only the turn-off is timed.

The VRECT2-side sources of both halves share the node ``vrs`` behind a 660 kohm
res_high_po resistor, and the VOUT-side sources share ``vos`` behind a matching one.
Current sunk from ``vrs`` raises both thresholds together and current sunk from
``vos`` lowers them, so the halves keep one shared input offset.

- TRIMP[2:0] switches 1, 2 and 4 unit sinks (10 nA each) onto ``vrs``, TRIMN[2:0]
  the same onto ``vos``. Every unit is its own instance. A positive signed code
  (TRIMP set) raises the threshold by about 7 mV a step.
- A fixed leg (W 1, L 16, about a third of a unit) on ``vrs`` puts the untrimmed
  turn-off threshold near 10 mV at tt.
- A hysteresis leg of three units on ``vrs`` is switched on by ``close_b`` while
  the switch is open. It lifts the turn-on threshold about 20 mV above the
  turn-off threshold.
- A 2 pF MIM capacitor across each resistor holds the resistor drops through a
  turn-off. Without it the changing CG currents move ``vrs`` and ``vos`` and eat
  most of a 10 mV overdrive.
- A 43 fF MIM capacitor from ``kick`` into ``vrs`` applies the hysteresis at once.
  ``kick`` follows ``close`` through ``close_b`` and one more minimum inverter. At
  VOUT 1.0 V its charge matches the charge that the leg moves through the 2 pF,
  so ``vrs`` steps by the full hysteresis as the decision is made and the leg then
  holds it. The step scales with VOUT (about 14 mV at 0.7 V and 28 mV at 1.35 V),
  while the settled hysteresis does not.

The output logic closes the switch only when both halves agree. ``fall`` drives an
lvt detector (MNDET) against a one-unit PMOS source, which trips well below VOUT/2,
and a NOR4 takes the detector output, ``rise_b``, ``en_b`` and ``hold``. ``close``
drops as soon as either half sees VRECT2 below the threshold.

While the switch is closed the falling half's sink takes more than its common-gate
device delivers, and ``fall`` would sit near VSS. A turn-off then has to charge it by
about 0.3 V with the 12 nA or so that 10 mV of overdrive frees, which on the drawn
core took 640 ns. An lvt follower (MNCL, W 0.42, L 4) from VOUT holds ``fall`` just
below the detector's trip instead. Its gate ``vcl`` comes from a one-unit PMOS
source into two diodes in series, a copy of the follower at L 1 (MNCR1) over a copy
of MNDET (MNCR2), so ``vcl`` sits one follower drop above the level at which MNDET
trips, at every corner. At that level the follower, four times longer than its
replica, carries about a quarter of a unit, which raises the untrimmed threshold by
a few millivolts, and a turn-off now moves ``fall`` by tens of millivolts.

Bias, enable and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~

IREF is sunk by ten unit diodes at the ``iref`` pin and keeps flowing while the
block is disabled. An lvt transmission gate joins the bias line ``vbn`` to ``iref``
when ``en`` is high, and an NMOS grounds ``vbn`` otherwise, so every branch is off
when disabled. ``rise`` and ``fall`` are pulled to VOUT while disabled, so the leaky
lvt CG devices see no drain bias.

The ``hold`` node is precharged to VOUT while disabled and is discharged by one unit
sink into 20 fF once the bias is up. ``close`` stays low until ``hold`` falls, which
takes about 4 us after ``en`` rises at tt, while the halves settle in about 2 us.
Without IREF the sink never conducts and an lvt leakage keeper holds ``hold`` high,
so the switch stays open.

Driver and switch
~~~~~~~~~~~~~~~~~

The driver is three tapered inverters (PMOS 1.5, 8 and 40 um at L 0.35), so VSW is
the complement of ``close``. The last stage's NMOS sits on a foot of W 20 gated by
``en``, and an lvt PMOS of W 2, L 1 pulls VSW to VOUT whenever ``en`` is low. The
regular-threshold inverters barely conduct near the detector's lower trip, so this
pair, and not the chain, opens the switch when the detector disables the path. Its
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

The figures of the drawn and extracted core are in the README and in the layout
note. The tables below are the first cut's. All of them come from the schematic netlist with the kit's models in ngspice, VOUT
1.0 V and IREF 100 nA. Thresholds come from the ``trim_span`` bench. A tester
source behind 100 ohm holds VRECT2 for 5 us and then ramps it at 1 mV/us between
VOUT - 80 mV and VOUT + 100 mV, both ways at all 15 codes. The threshold is
VRECT2 - VOUT where VSW crosses VOUT/2. Each of the 90 ramps at the three corners
made exactly one VSW edge.

The closed switch loads the tester's 100 ohm, so VRECT2 steps by about 11% of
VRECT2 - VOUT when VSW moves. The bench reads VRECT2 between the samples on either
side of the edge, so its figures include part of that step. At positive codes the
hysteresis it reports is smaller than the comparator's own, and at negative codes
larger.

.. list-table:: Thresholds at tt, ``trim_span``
   :header-rows: 1

   * - Code
     - Turn-off (mV)
     - Turn-on (mV)
     - Hysteresis (mV)
   * - -7
     - -39.6
     - -15.7
     - 23.9
   * - -1
     - 2.8
     - 22.5
     - 19.7
   * - 0
     - 10.0
     - 28.9
     - 18.9
   * - +1
     - 16.9
     - 35.1
     - 18.2
   * - +7
     - 58.3
     - 71.9
     - 13.7

.. list-table:: Corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Turn-off threshold at codes -7 / 0 / +7 (mV), ``trim_span``
     - -39.6 / 10.0 / 58.3
     - -49.4 / 3.1 / 54.3
     - -25.3 / 20.4 / 65.1
   * - Smallest / largest step (mV), ``trim_span``
     - 6.83 / 7.13
     - 7.22 / 7.55
     - 6.28 / 6.59
   * - ``range_up_mv`` / ``range_down_mv``
     - 48.3 / 49.6
     - 51.1 / 52.6
     - 44.7 / 45.7
   * - ``hysteresis_min_mv`` (at code +7)
     - 13.7
     - 17.3
     - 11.0
   * - ``threshold.trimmed_mv`` (code found)
     - 9.97 (0)
     - 10.42 (+1)
     - 7.30 (-2)
   * - ``path_core_delay.turnoff_delay_ns`` (tt threshold in the deck)
     - 260
     - 365
     - 176
   * - Turn-off delay, 10 mV below that corner's own threshold (ns)
     - 260
     - 265
     - 286
   * - ``path_core_delay.supply_na``, switch closed, code 0
     - 244
     - 239
     - 252
   * - Supply with VRECT2 at 0.95 V, codes -7 / 0 / +7 (nA, IREF included)
     - 364 / 287 / 351
     - 358 / 283 / 345
     - 373 / 294 / 359
   * - Disabled, beyond the IREF that keeps flowing (nA)
     - 0.04
     - 0.04
     - 0.53
   * - Switch closes after ``en`` rises (us)
     - 4.2
     - 5.7
     - 3.7
   * - VSW fall / rise at VOUT 1.0 V (ns, 10 to 90%)
     - 1.9 / 2.1
     - 5.2 / 6.2
     - 0.7 / 0.8
   * - VSW fall / rise at VOUT 0.9 V (ns)
     - 8.0 / 8.7
     - 28 / 32
     - 2.0 / 2.0
   * - Driver static current (nA)
     - 0.05
     - 0.01
     - 0.22
   * - Switch drop at 25 / 60 uA, VOUT 0.9 V (mV)
     - 28.4 / 64.5
     - 35.6 / 77.9
     - 25.0 / 57.8
   * - Switch drop at 25 / 60 uA, VOUT 1.0 V (mV)
     - 22.6 / 52.2
     - 26.5 / 60.0
     - 20.9 / 48.7

The delay, supply, disabled and start-up rows come from the ``path_core_delay``
deck and from transients with VRECT2 held by a source behind 10 ohm. The driver and
switch rows come from the first cut's runs, since neither cell has changed.

With the ``iref`` pin open and VRECT2 at VOUT + 40 mV, the switch stayed open for
30 us after ``en`` rose at all three corners, drawing under 1 nA.

These tables come from the first cut, before the clamp on ``fall`` and before the
layout. The first cut's ``path_core_delay`` deck carried the tt turn-off threshold,
so at ss_cold it stepped only 3 mV past the threshold and at ff_hot 20 mV. The bench
now reads the corner's own turn-off and turn-on thresholds at code 0 on the
``trim_span`` ramp, starts VRECT2 10 mV above the turn-on threshold so that the
switch is closed, and steps it to 10 mV below the turn-off threshold.

.. list-table:: Turn-off threshold over 30 mismatch samples at tt, ``threshold``
   :header-rows: 1

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - Untrimmed, code 0
     - 15.0
     - 9.7
     - -1.2
     - 36.7
   * - Trimmed
     - 9.8
     - 2.3
     - 6.7
     - 13.7

The search chose codes from -4 to +2, well inside the range of -7 to +7.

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

- The untrimmed threshold moves with VOUT, from -2.0 mV at 0.7 V to 21.2 mV at
  1.35 V (tt, code 0, ``trim_span`` ramps at those levels), because the falling
  half's output rises with VOUT at balance while MNDET trips at a fixed gate
  voltage, and the half's finite gain turns the difference into offset. The trim is
  found at VOUT 1.0 V. At ss_cold and -5 dBm, with VOUT near 1.35 V, the threshold
  reaches the drop of the closed switch and the path chatters. The note *Corner
  crossings* describes the trace and a PMOS detector on VOUT that was tried and
  not kept, because it missed the turn-off delay on the drawn core. The same ramps
  at 0.7 and 1.35 V (tt at codes -7, 0 and +7, ff_hot at 0 and +7) each made one
  VSW edge.
- The untrimmed turn-off threshold has a sigma of 9.7 mV over 30 samples, and its
  mean sits 5 mV above the nominal value.
- At ss_cold with VOUT 0.9 V the driver's edges reach 28.5 ns against the 10 ns
  budget (5.3 ns at 1.0 V), in a driver-only transient with the switch as its load.
  pfet_01v8 is near its threshold there. An lvt chain would be fast enough but leaks
  160 nA per um at ff_hot at L 0.35, which the 20 nA driver budget cannot carry.
- At ff_hot, code -7, the enabled comparator draws 373 nA, which leaves 27 nA of
  the 400 nA budget.
- At VOUT equal to the detector's lower trip the comparator no longer holds its
  threshold. At ss, 0 C and low passives (0.639 V) the trimmed turn-off threshold is
  -25.2 mV and the trim step 2.0 to 3.8 mV, so the switch opens only after the
  current has reversed. At ff and 70 C (0.678 V) the threshold is -2.0 to -4.9 mV,
  and the turn-off delay 540 ns. These come from the crossings run on the extracted
  core at commit 7b01344, in the note *Corner crossings*.
- In the same run, with VOUT held at 1.45 V, the falling ramp opened, closed and
  opened the switch again within 0.1 to 0.23 us at every crossing, ff_hot among
  them. The layout of commit 8061f89 made one edge there.
- At ff, 70 C and high passives the trim step is 8.8 mV at VOUT 1.0 V against the
  specification's 8 mV, because the step scales with the res_high_po corner (same
  run).
- The two 660 kohm resistors (1320 um of W 0.35 poly in all) and the two 2 pF
  capacitors dominate the layout area.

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
