Voltage detector
================

Design
------

The detector enables the comparator and driver once VOUT is high enough for them
to work and for the high-power path to matter. It senses VOUT, which is also its
own supply, so the path that it enables can only push VOUT further up.

The trip compares two currents that both grow with VOUT, taken from two stacks of
different kinds:

- A single pfet_01v8_hvt (MPU, 8.6/3) with its gate at VSS pulls ``sense`` up. It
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
What is left is a fall of the upper trip with temperature of about 0.2 mV/K. A
pull-up length of 3 rather than 2 raises the upper trip by 18 mV at ss_cold and by
30 mV at ff_hot, which brings that fall down from about 0.3 mV/K.

Each sink has a cascode that copies the middle stack device (MNC1 to MNC3, gate at
``stack``). The cascode holds the sink's drain at the reference's own VDS, so the
copy is exact, and it keeps the wide sink drains off ``sense``.

Hysteresis comes from a hold leg that joins the pull-up while the detector is on.
It is an hvt device (MPH, pfet_01v8_hvt 6.85/0.5) in series with the hold switch
(MPW, pfet_01v8 1.26/1.7), and each of the two limits the leg at one end of the
corners. A ratio of two hvt currents barely moves with temperature, so a leg set by
MPH alone makes a hysteresis that grows with absolute temperature and with the fast
process, as it did with a minimum switch (DC 113 mV at ss_cold, 163 mV at ff_hot).
A regular-threshold switch loses current against MPH from ss_cold to ff_hot. At the
same bias near the lower trip it carries 1.9 times the current of MPH at ss_cold,
0.75 times at tt and 0.31 times at ff_hot. The leg therefore carries 10 times the
pull-up's current at ss_cold, 9 times at tt and only 5 times at ff_hot, where
MPH is left with 9 mV across it.

The result is a DC hysteresis of 115 to 128 mV at every corner and crossing, and a
lower trip that stays between 0.657 and 0.689 V instead of falling to 0.598 V at
ff_hot.

MPW is driven by ``release``, the output of a skewed inverter on ``sense`` (an lvt
PMOS of 0.42/0.7 against a plain nfet_01v8 of 0.42/1). Its threshold sits high, so
the hold leg lets go as soon as ``sense`` starts to leave VOUT, and the comparison
then snaps. A second inverter restores the polarity into the Schmitt trigger, whose
output ``trigger`` is high while the detector is off. A NOR of ``trigger`` and
``dis`` gives ``en``, and an inverter gives ``en_b``.

The logic is lvt so that it still switches in microseconds at 0.6 V and ss_cold.
Every other lvt PMOS has L of 1 to 4, because at ff_hot a 0.42/0.5 lvt PMOS leaks
about 10 nA with its gate at its source, against 0.1 to 0.9 nA at these lengths.
The release PMOS is shorter so that it charges the gate of MPW quickly, and it adds
1.7 nA at ff_hot against L 1. Two
18 fF MIM capacitors hold ``sense_buf`` and ``en`` at VSS while VOUT rises from 0.
Without them the gates of the lvt PMOS that these nodes drive pull them up with
VOUT.

The supply current is the stack current plus the three sink copies, set by the
stack's widths. It is 38 nA at ff_hot and 1.0 V, and only 0.6 nA at ss_cold,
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
``signoff sim signoff/aldharvest.toml detector_trip --corner X --schematic`` run at
each corner at commit 186e321.

=========  ===========  =============  ==============  ========  ======
Corner     Upper trip   Lower trip     Hysteresis      Current   DIS
=========  ===========  =============  ==============  ========  ======
tt         0.809 V      0.665 V        144 mV          4.2 nA    1
ss_cold    0.832 V      0.639 V        193 mV          0.63 nA   1
ff_hot     0.795 V      0.678 V        117 mV          38.1 nA   1
=========  ===========  =============  ==============  ========  ======

These are ramp trips. Near its trips at ss_cold the detector runs on tens of
picoamps and takes a few hundred microseconds to switch, so the ramp raises the
upper trip and lowers the lower one. We design on DC sweeps of the comparison
alone, with the hold switch's gate forced to VOUT or VSS and the logic left out.
A trip is where ``sense`` crosses half of VOUT, and the current is what the
comparison draws there. These sweeps were run on the schematic devices of commit
186e321 as scratch decks and are not kept as a testbench.

==================  ==========  ==========  ==========  =============  =============
Process and temp    Upper trip  Lower trip  Hysteresis  At upper trip  At lower trip
==================  ==========  ==========  ==========  =============  =============
tt, 27 C            0.797 V     0.676 V     121 mV      865 pA         344 pA
ss, 0 C             0.802 V     0.686 V     116 mV      115 pA         44 pA
ff, 70 C            0.791 V     0.675 V     116 mV      8.5 nA         3.9 nA
ss, 70 C            0.785 V     0.657 V     128 mV      3.0 nA         1.3 nA
ff, 0 C             0.804 V     0.689 V     115 mV      412 pA         157 pA
tt, 0 C             0.803 V     0.685 V     118 mV      217 pA         82 pA
tt, 70 C            0.788 V     0.664 V     123 mV      5.0 nA         2.2 nA
==================  ==========  ==========  ==========  =============  =============

The detector has no resistor, and its two capacitors do not enter a DC sweep. The
sweeps at ss, 0 C with low passives and at ff, 70 C with high ones therefore give
exactly the ss_cold and ff_hot rows. The upper trip moves by 19 mV over all of
these, and the lower trip by 32 mV. The ramp adds 4 to 30 mV to the upper trip and
takes up to 47 mV (ss_cold) off the lower one.

The speed at ss_cold is no worse than before by any of the measures below. The
earlier figures are for the detector of commit 44bf671 (8.6/2 pull-up, 0.42/0.5
switch, release PMOS at L 1), run the same way. Its ss_cold ramp trips, 0.814 and
0.616 V, were rerun with ``detector_trip``. The transients are scratch decks of
the detector alone on the schematic devices, with VOUT driven through 100 ohm and
5 fF on each output.

==================================================  ===========  ==========
Measure at ss_cold                                  Now          Before
==================================================  ===========  ==========
Current of the comparison at the DC upper trip      115 pA       99 pA
Current of the comparison at the DC lower trip      44 pA        39 pA
``detector_trip`` ramp trip above DC, upper         30 mV        30 mV
``detector_trip`` ramp trip below DC, lower         47 mV        55 mV
``en`` after a 40 mV step up across the trip        227 us       228 us
``en`` after a 40 mV step down across the trip      417 us       533 us
``en`` after VOUT falls at 1 mV/us to 0.3 V         176 us       282 us
``en`` after VOUT falls at 10 mV/us to 0.45 V       101 us       102 us
``en`` after VOUT falls at 10 mV/us to 0.6 V        76 us        83 us
==================================================  ===========  ==========

The steps start from VOUT settled 20 mV short of the design's own DC trip, reached
on a 0.12 mV/us ramp, and end 20 mV past it. The falls start from 1.0 V, and the
time is counted from the end of the fall.

Ten mismatch samples of ``detector_trip`` at each corner (``--samples 10``, the
kit's fixed seeds, same commit) gave the spreads below. At ff_hot the lowest lower
trip is 0.668 V (sample 4), and the lower trip's sigma is 6.6 mV. At ss_cold the
highest upper trip is 0.837 V.

=========  ===================  ===================  ===============  ==============
Corner     Upper trip           Lower trip           Hysteresis       Current
=========  ===================  ===================  ===============  ==============
tt         0.806 to 0.815 V     0.656 to 0.672 V     139 to 151 mV    4.0 to 4.5 nA
ss_cold    0.830 to 0.837 V     0.625 to 0.648 V     184 to 205 mV    0.60 to 0.68 nA
ff_hot     0.792 to 0.801 V     0.668 to 0.686 V     111 to 124 mV    36.0 to 41.3 nA
=========  ===================  ===================  ===============  ==============

With the detector in place, ``quiescent`` gave 378 nA at tt (code -7, the worst of
the three codes), and ``cold_start`` (-13 dBm from 0 V, DIS tied to VOUT) crossed
0.2 V at 1.18 us (tt), 1.53 us (ss_cold) and 0.82 us (ff_hot), all from
``signoff sim`` runs with ``--schematic`` at commit 186e321. The same ``quiescent``
run with the detector of commit 44bf671 also gave 378 nA, so the rise from the
368 nA quoted at that commit comes from the path core, not from the detector.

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
tt          1          3.09 us      0.929 V        7.2 us              1.071 V
ss_cold     1          4.35 us      0.967 V        9.8 us              1.052 V
ff_hot      1          2.23 us      0.867 V        5.9 us              1.001 V
==========  =========  ===========  =============  ==================  ==============

The figures come from ``signoff sim signoff/aldharvest.toml off_start --corner X
--schematic`` runs at commit 186e321. The switch column was read from the same
waveforms (VSW falling through half of VOUT). ``en`` rises 0.66 us (ff_hot) to
2.4 us (ss_cold) after VOUT passes the DC upper trip, because VOUT rises faster
than the detector settles. Before the rise, ``en`` stays under 0.23 of VOUT
wherever VOUT is above 0.3 V. The comparator's start-up hold keeps the switch open
for another 3.6 us (ff_hot) to 5.5 us (ss_cold), and closing it lifts VOUT towards
1.0 to 1.1 V without another ``en`` edge.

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
  ``sense_buf`` drive. The two 18 fF capacitors keep it under 0.2 there.
- With an 8.6/2 pull-up and a minimum switch (0.42/0.5), the lower trip at ff_hot
  was 0.597 V on the ramp (0.598 V DC). In the slow power ramp of the harvester
  (the note *Slow power ramp*, results with the driver's enable) VOUT settles at
  0.610 V at -13 dBm and ff_hot with the path closed, so ``en`` never fell there.
  The hold leg, set by MPH at every corner, gave a hysteresis that grew with
  absolute temperature and with the fast process. The upper trip could not simply
  be raised, because at ss_cold it was already 0.814 V on the ramp against the
  0.85 V row. The pull-up at L 3 raises the upper trip by 30 mV at ff_hot and by
  18 mV at ss_cold, and the longer switch limits the hold current at ff_hot only.
- Narrowing MPH, or adding a narrow regular device (0.42 wide, L of 4 to 16) beside
  it, did not help. The current of the short hvt device fell by only a quarter from
  6.85 to 3.4 um of width, and the regular device added hysteresis at ss_cold, where
  it is strongest, instead of taking it away at ff_hot.
- A 0.42/2 switch gave the same trips, but ten samples at ff_hot spread the lower
  trip with a sigma of 9.4 mV (lowest 0.660 V), because the switch then sets the
  current there on 0.84 um2 of gate. At 1.26/1.7 the sigma is 6.6 mV. A 0.42 um
  device carries more current for its width than a wider one, so the wider switch
  needs less than three times the length.
- The 1.26/1.7 switch puts about ten times the gate area of the minimum switch on
  ``release``. With the release PMOS at 0.42/1, ``en`` at ss_cold fell 116 us after
  VOUT had fallen at 10 mV/us to 0.45 V, against 102 us before, and 311 us after a
  fall at 1 mV/us to 0.3 V, against 282 us. The release PMOS at L 0.7 charges that
  gate faster and raises the inverter's threshold, for 1.7 nA more leakage at
  ff_hot. A width of 0.84 at L 1 did even more for the falls, but its gate on
  ``sense`` slowed the step up across the upper trip from 225 to 245 us.

Open items
----------

- The slow power ramp from -13 to -5 dBm and back has not been rerun with these
  trips. The lower trip at ff_hot now lies 68 mV above the 0.610 V at which VOUT
  settled there, and 58 mV above it in the lowest of ten mismatch samples.
- The higher lower trip does not by itself keep the comparator's turn-off
  threshold above zero there. Fall ramps of the path_core schematic at 1 mV/us,
  copied from the ``threshold`` testbench and run without mismatch at commit
  186e321, give the thresholds below at a fixed trim code, the code that the note
  *Corner crossings* found at 1.0 V on the extracted core. At ff_hot the threshold
  falls by about 70 mV for each volt of VOUT and crosses zero near 0.68 V.

  ============================================  ===============  ================
  VOUT                                          ff_hot, code -2  ss_cold, code +1
  ============================================  ===============  ================
  1.0 V                                         13.5 mV          13.8 mV
  0.686 V, DC lower trip at ss_cold                              0.4 mV
  0.678 V, ramp lower trip at ff_hot            -0.2 mV
  0.675 V, DC lower trip at ff_hot              -0.4 mV
  0.639 V, ramp lower trip at ss_cold                            -11.1 mV
  0.616 V, earlier ramp lower trip at ss_cold                    -24.1 mV
  0.597 V, earlier ramp lower trip at ff_hot    -5.8 mV
  ============================================  ===============  ================

  For a margin of 5 mV at ff_hot the lower trip would have to reach about 0.75 V,
  and with 100 mV of hysteresis the upper trip would then pass the 0.85 V row, so
  that margin has to come from the comparator.
- At ss_cold the ramp still takes 47 mV off the lower trip, so on the
  ``detector_trip`` ramp it is 0.639 V against 0.686 V DC. More stack current
  would speed it up, but the current at ff_hot is already 38 nA of the 50 nA row.
- The upper trip at ss_cold is 0.832 V on the ramp, and 0.837 V in the highest of
  ten samples, against the 0.85 V row.
- The crossings of the corners were run only as the DC sweeps above, not on the
  testbenches.
