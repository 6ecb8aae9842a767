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

The VRECT2-side sources of both halves share the node ``vrs`` behind a 700 kohm
res_high_po resistor, and the VOUT-side sources share ``vos`` behind a matching one.
Current sunk from ``vrs`` raises both thresholds together and current sunk from
``vos`` lowers them, so the halves keep one shared input offset.

- TRIMP[2:0] switches 1, 2 and 4 unit sinks (10 nA each) onto ``vrs``, TRIMN[2:0]
  the same onto ``vos``. Every unit is its own instance. A positive signed code
  (TRIMP set) raises the threshold by about 7 mV a step.
- A fixed leg (W 1, L 16, about a third of a unit) on ``vrs`` puts the untrimmed
  turn-off threshold near 10 mV at tt.
- A one-unit hysteresis leg on ``vrs`` is switched on by ``close_b`` while the
  switch is open. It lifts the turn-on threshold about 8 mV above the turn-off
  threshold at every code.
- A 2 pF MIM capacitor across each resistor holds the resistor drops through a
  turn-off. Without it the changing CG currents move ``vrs`` and ``vos`` and eat
  most of a 10 mV overdrive.

The output logic closes the switch only when both halves agree. ``fall`` drives an
lvt detector against a one-unit PMOS source, which trips well below VOUT/2, and a
NOR4 takes the detector output, ``rise_b``, ``en_b`` and ``hold``. ``close`` drops
as soon as either half sees VRECT2 below the threshold.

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
the complement of ``close``. The switch is a pfet_01v8_lvt of W 16, L 0.5 between
VRECT2 (source) and VHP. Its n-well is held by two cross-coupled lvt PMOS at the
higher of VRECT2 and VHP. In the closed state of the delay bench the well sits
8 mV below VRECT2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
   * - comparator
     - vrect2 vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 close vss
   * - driver
     - close vsw vout vss
   * - path_switch
     - vrect2 vhp vsw
   * - path_core
     - vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 vss

``path_core`` is hand-written in ``spice/path_core.spice``. It adds estimated wire
loads of 2 fF on ``close`` and 5 fF on ``vsw`` until the layout is extracted.

Results
-------

All figures come from the schematic netlist with the kit's models in ngspice, VOUT
1.0 V and IREF 100 nA. Thresholds are VRECT2 - VOUT at the moment VSW crosses VOUT/2
on a VRECT2 ramp of 1 mV/us from VOUT + 50 mV down to VOUT - 30 mV and back (ends
widened by 7 mV a code at the end codes). Every ramp made exactly one VSW edge each
way.

.. list-table:: Thresholds at tt
   :header-rows: 1

   * - Code
     - Turn-off (mV)
     - Turn-on (mV)
     - Hysteresis (mV)
   * - -7
     - -40.5
     - -31.7
     - 8.8
   * - -1
     - 2.5
     - 10.7
     - 8.2
   * - 0
     - 9.7
     - 17.8
     - 8.1
   * - +1
     - 16.7
     - 24.8
     - 8.1
   * - +7
     - 58.4
     - 66.0
     - 7.6

.. list-table:: Corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Turn-off threshold at codes -7 / 0 / +7 (mV)
     - -40.5 / 9.7 / 58.4
     - -50.5 / 3.2 / 55.1
     - -26.5 / 19.5 / 64.4
   * - Mean step down / up (mV)
     - 7.17 / 6.95
     - 7.67 / 7.42
     - 6.58 / 6.41
   * - Smallest hysteresis at codes -7, 0, +7 (mV)
     - 7.6
     - 9.6
     - 6.8
   * - ``path_core_delay.turnoff_delay_ns`` (tt threshold in the deck)
     - 250
     - 327
     - 170
   * - Turn-off delay, 10 mV below that corner's own threshold (ns)
     - 250
     - 247
     - 260
   * - ``path_core_delay.supply_na``, switch closed, code 0
     - 244
     - 240
     - 252
   * - Supply with VRECT2 at 0.95 V, codes -7 / 0 / +7 (nA, IREF included)
     - 346 / 269 / 332
     - 341 / 265 / 327
     - 364 / 276 / 340
   * - Disabled, beyond the IREF that keeps flowing (nA)
     - 0.04
     - 0.04
     - 0.52
   * - Switch closes after ``en`` rises (us)
     - 4.1
     - 5.5
     - 3.6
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

With the ``iref`` pin open and VRECT2 at VOUT + 40 mV, the switch stayed open for
30 us after ``en`` rose at all three corners, drawing under 1 nA.

The ``path_core_delay`` deck carries the tt turn-off threshold at code 0 as
``th_off_mv``, so at the other corners its overdrive is not 10 mV. That row and the
one below it bracket the delay. The deck must be given a new ``th_off_mv`` whenever
the comparator changes.

Known limits
------------

- The untrimmed threshold moves with VOUT, from -2.0 mV at 0.7 V to 19.8 mV at
  1.35 V (tt, code 0), because the signal devices see a larger drain bias than the
  diodes as VOUT rises. The trim is found at VOUT 1.0 V.
- At ss_cold with VOUT 0.9 V the driver's edges reach 32 ns, because pfet_01v8 is
  near its threshold there.
- The two 700 kohm resistors (1400 um of W 0.35 poly in all) and the two 2 pF
  capacitors dominate the layout area.
- No mismatch run has been made yet.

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
