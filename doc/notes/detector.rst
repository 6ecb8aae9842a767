Voltage detector
================

Design
------

The detector enables the comparator and driver once VOUT is high enough for them
to work and for the high-power path to matter. It senses VOUT, which is also its
own supply, so the path that it enables can only push VOUT further up.

The trip compares two currents that both grow with VOUT, taken from two stacks of
different kinds:

- A single pfet_01v8_hvt (MPU, 8.6/2) with its gate at VSS pulls ``sense`` up. It
  is the one-device stack, and its current grows by a decade for every 80 mV or so
  of VOUT.
- A stack of three NMOS diodes (two nfet_01v8 of 3.2/0.5 and the nfet_01v8_lvt
  reference MND3 of 9.6/0.65) runs from VOUT to VSS. Its current grows a third as
  fast. Three copies of MND3 (MNS1 to MNS3) sink it from ``sense``.

Below the trip the three sink copies win and ``sense`` sits at VSS. Above it the
pull-up wins and ``sense`` goes to VOUT, so the node swings rail to rail and the
Schmitt trigger sees a clean logic level. The trip is where the two currents are
equal. Both thresholds fall with temperature and move the same way with process,
and with one device on one side and three on the other their shifts mostly cancel.
What is left is a slight fall of the upper trip with temperature, about 0.3 mV/K.

Each sink has a cascode that copies the middle stack device (MNC1 to MNC3, gate at
``stack``). The cascode holds the sink's drain at the reference's own VDS, so the
copy is exact, and it keeps the wide sink drains off ``sense``.

Hysteresis comes from a hold leg (MPH, pfet_01v8_hvt 6.85/0.5) that joins the
pull-up while the detector is on. It carries eleven to thirteen times the
pull-up's current over the corners, so VOUT must fall by roughly 110 to 160 mV
before the sinks win again. The ratio of two currents sets it, so the hysteresis
grows with absolute temperature.

The hold switch MPW is driven by ``release``, the output of a skewed inverter on
``sense`` (an lvt PMOS against a plain nfet_01v8). Its threshold sits high, so the
hold leg lets go as soon as ``sense`` starts to leave VOUT, and the comparison then
snaps. A second inverter restores the polarity into the Schmitt trigger, whose
output ``trigger`` is high while the detector is off. A NOR of ``trigger`` and
``dis`` gives ``en``, and an inverter gives ``en_b``.

The logic is lvt so that it still switches in microseconds at 0.6 V and ss_cold.
Every lvt PMOS has L of 1 to 4, because at ff_hot a 0.42/0.5 lvt PMOS leaks about
10 nA with its gate at its source, against 0.1 to 0.9 nA at these lengths. Two
18 fF MIM capacitors hold ``sense_buf`` and ``en`` at VSS while VOUT rises from 0.
Without them the gates of the lvt PMOS that these nodes drive pull them up with
VOUT.

The supply current is the stack current plus the three sink copies, set by the
stack's widths. It is 36 nA at ff_hot and 1.0 V, and only 0.6 nA at ss_cold,
because the threshold spread between the corners scales a subthreshold current
by nearly sixty. That current ratio is what limits the speed at ss_cold.

Ports
-----

=========  =========  ====================================================
Port       Direction  Use
=========  =========  ====================================================
vout       supply     sensed voltage and supply, 0 to 1.45 V
dis        input      high forces en low and en_b high
en         output     high above the upper trip, swings vss to vout
en_b       output     complement of en
vss        ground
=========  =========  ====================================================

Results
-------

The ``detector_trip`` testbench ramps VOUT from 0 to 1.2 V and back at
0.12 mV/us through 100 ohm, with 5 fF on each output. It holds VOUT at 1.0 V for
40 us for the supply current and raises DIS for 10 us inside the hold. A trip is
where ``en`` crosses half of VOUT, and the deck stops with an error unless ``en``
makes exactly one rising edge on the way up and one falling edge on the way down.
Nothing sets the detector's state at the start.

The figures below come from the schematic netlist, one
``signoff sim signoff/aldharvest.toml detector_trip --corner X`` run at each corner
at commit 44bf671.

=========  ===========  =============  ==============  ========  ======
Corner     Upper trip   Lower trip     Hysteresis      Current   DIS
=========  ===========  =============  ==============  ========  ======
tt         0.787 V      0.626 V        161 mV          4.2 nA    1
ss_cold    0.814 V      0.616 V        198 mV          0.63 nA   1
ff_hot     0.766 V      0.597 V        169 mV          36.4 nA   1
=========  ===========  =============  ==============  ========  ======

These are ramp trips. Near its trips at ss_cold the detector runs on tens of
picoamps and takes a few hundred microseconds to switch, so the ramp raises the
upper trip and lowers the lower one. DC sweeps of the comparison alone, with the
hold switch forced open or closed, were run on the same devices while designing
(they are not kept as a bench). They put the trips at 0.776/0.640 V (tt),
0.784/0.672 V (ss_cold) and 0.762/0.600 V (ff_hot), and at 0.784/0.660 V and
0.762/0.610 V at tt and 0 C or 70 C. The upper trip moves by 22 mV over all of
these, and the ramp adds 4 to 30 mV to it.

Ten mismatch samples of ``detector_trip`` at each corner (``--samples 10``, the
kit's fixed seeds) gave the spreads below.

=========  ===================  ===================  ===============  ==============
Corner     Upper trip           Lower trip           Hysteresis       Current
=========  ===================  ===================  ===============  ==============
tt         0.785 to 0.792 V     0.617 to 0.636 V     151 to 168 mV    4.0 to 4.5 nA
ss_cold    0.813 to 0.819 V     0.601 to 0.628 V     186 to 213 mV    0.60 to 0.68 nA
ff_hot     0.763 to 0.772 V     0.589 to 0.606 V     161 to 175 mV    34.7 to 38.6 nA
=========  ===================  ===================  ===============  ==============

With the detector in place, ``quiescent`` gave 368 nA at tt, and ``cold_start``
(-13 dBm from 0 V, DIS tied to VOUT) crossed 0.2 V at 1.19 us (tt), 1.52 us
(ss_cold) and 0.87 us (ff_hot), all from ``signoff sim`` runs at commit 44bf671.
``pce_m8`` at ss_cold, run the same way, gave 52.1% with no VSW edges from either
start, and EN at 1.11 V at the end of the start in which DIS holds the path open
for the first microsecond.

Starting in the off state
-------------------------

The ``off_start`` testbench starts the whole harvester from 0 V at -8 dBm with DIS
tied to VSS and trim code 0, and runs for 10 us. Nothing sets the detector's
state. ``en`` counts as high above half of VOUT and as low while VOUT is under
0.3 V, where the logic has no defined level. The rows require exactly one edge, a
rise, with VOUT at least 0.65 V at that moment.

==========  =========  ===========  =============  ==================  ==============
Corner      EN edges   EN rises     VOUT at rise   Switch first shut   VOUT at 10 us
==========  =========  ===========  =============  ==================  ==============
tt          1          2.65 us      0.914 V        6.8 us              1.072 V
ss_cold     1          3.63 us      0.957 V        9.2 us              1.089 V
ff_hot      1          1.95 us      0.846 V        5.6 us              1.001 V
==========  =========  ===========  =============  ==================  ==============

The figures come from ``signoff sim signoff/aldharvest.toml off_start --corner X``
runs at commit 44bf671. The switch column was read from the same waveforms (VSW
falling through half of VOUT). ``en`` rises 0.5 us (ff_hot) to 2.0 us (ss_cold)
after VOUT passes the DC upper trip, because VOUT rises faster than the detector
settles. Before the rise, ``en`` stays under 0.22 of VOUT wherever VOUT is above
0.3 V. The comparator's start-up hold keeps the switch open for about 5.5 us after
``en`` rises, and closing it lifts VOUT towards 1.0 to 1.1 V without another
``en`` edge.

Design problems met
-------------------

- The first cut tripped on one pfet_01v8 threshold against a long lvt sink, so its
  trips followed that threshold, about -2.2 mV/K, and spread 0.28 V over the
  corners. The ratio of a one-device stack to a three-device stack of the other
  kind cancels most of it.
- A diode from VOUT into a sink, with the Schmitt trigger on the diode's lower end,
  made no usable hysteresis in the first cut, because that node follows VOUT with
  about the slope of the Schmitt thresholds. Here ``sense`` is the meeting point
  of two current sources and swings rail to rail.
- Two mirrored stacks of two and four devices held the trips within 30 mV, but
  the two-device stack drew about 2000 times more at ff_hot and 1.0 V than at the
  ss_cold trip. Within 50 nA its current at that trip fell to about 15 pA, and at
  ss_cold the detector did not switch off on the 0.12 mV/us ramp until VOUT was
  below 0.3 V. A single pull-up with its gate at VSS needs no mirror, and while the
  detector is on it carries only the sink current, so the whole budget goes to the
  stack and sinks.
- Stack sweeps made with unit-width devices did not carry over to the final widths,
  because the kit's models are binned by width. Scaling the widths by eight moved
  the upper trip by 90 mV. The sizes were tuned on the final widths.
- With one sink copy, DC sweeps at ss_cold put ``sense`` near VOUT/2 below 0.6 V,
  where the device currents fall to the level of the simulator's minimum junction
  conductance (1e-12 S), so the state there was undefined. Three sink copies and a
  stack current near the budget fix it.
- The first cut's lvt logic leaked 21 nA at ff_hot through the inverter PMOS alone.
  Logic of regular devices did not leak, but could not pull ``trigger`` up at 0.5 V
  and ss_cold, and the detector stayed on down to 0.3 V. The logic is lvt again,
  with every lvt PMOS at L of 1 to 4.
- With the Schmitt trigger driving the hold switch, ``sense`` had to fall to the
  Schmitt's low threshold before the hold leg let go, and at ss_cold the lower trip
  lagged the 0.12 mV/us ramp by over 200 mV. The skewed inverter on ``sense`` now
  drives the switch.
- A hold leg of the pull-up's length (138/4) put about 90 fF on ``sense`` through
  the switch, and three bare sinks added about 17 fF to ``sense`` itself. The hold
  leg is now 6.85/0.5, and cascodes keep the sink drains off ``sense``, which
  brings it to about 25 fF.
- A hold leg of regular pfet_01v8 was tried to cancel the rise of the hysteresis
  with temperature. It overcorrected, to 170 mV at ss_cold and 66 mV at ff_hot. The
  hold leg is hvt like the pull-up.
- In the harvester start at ss_cold, ``en`` reached 0.43 of VOUT at 0.49 V before
  the trip, pulled up with VOUT through the gates of the lvt PMOS that ``en`` and
  ``sense_buf`` drive. The two 18 fF capacitors keep it under 0.22.

Open items
----------

- Near its trips at ss_cold the detector switches in a few hundred microseconds, so
  its trips depend on how fast VOUT moves. The slow power ramp from -13 to -5 dBm
  and back is not run yet.
- The crossings of the corners were run only as the DC sweeps made while
  designing, not on the testbenches. They put the trips at 0.762/0.620 V at ss and
  70 C and at 0.782/0.648 V at ff and 0 C.
