Voltage detector
================

Design
------

The detector enables the comparator and driver once VOUT is high enough for them
to work and for the high-power path to matter, and it must disable them again
before VOUT falls below the comparator's floor. It senses VOUT, which is also its
own supply, so the path that it enables can only push VOUT further up.

The trip compares two currents that both grow with VOUT, taken from two stacks of
different kinds:

- A single pfet_01v8_hvt (MPU, 8.6/0.8) with its gate at VSS pulls ``sense`` up. It
  is the one-device stack, and its current grows by a decade for every 70 to 90 mV
  of VOUT.
- A stack of three NMOS diodes (two nfet_01v8 of 3.2/0.5 and the nfet_01v8_lvt
  reference MND3 of 9.6/0.65) runs from VOUT to VSS. Its current grows a third as
  fast. Three copies of MND3 (MNS1 to MNS3) sink it from ``sense``.

Below the trip the sinks win and ``sense`` sits at VSS. Above it the pull-up wins
and ``sense`` goes to VOUT, so the node swings rail to rail and the Schmitt trigger
sees a clean logic level. The trip is where the two currents are equal. With one
device on one side and three on the other, the threshold shifts of process and
temperature mostly cancel. With the pull-up at L 0.8 rather than 3 the trips fall
with temperature, and the lower trip sits about 55 mV higher at ss_cold than at
ff_hot. That is the direction that the comparator's floor moves (0.70 V at ss_cold,
0.66 V at tt and 0.62 V at ff_hot on the extracted core), and it gives the slow
corner a little more current at its trip.

Each sink has a cascode that copies the middle stack device (MNC1 to MNC3, gate at
``stack``). The cascode holds the sink's drain at the reference's own VDS, so the
copy is exact, and it keeps the wide sink drains off ``sense``.

Hysteresis comes from a sink of twenty units that joins the three sinks while the
detector is off. MNSH (nfet_01v8_lvt 192/0.65, eight fingers) is twenty MND3 units
and MNCH (nfet_01v8 64/0.5, four fingers) its cascode, and the minimum lvt switch
MNW puts them on ``sense`` while ``release`` is high. The upper trip is therefore
where the pull-up beats 23 units, and the lower trip where it falls under three.
On the way down nothing holds ``sense`` up, so it falls as soon as the pull-up
drops below the three sinks, and the hysteresis sink then joins and snaps it to
VSS. An earlier hold leg on the pull-up side (below, under design problems) had to
be released before ``sense`` could fall, which cost microseconds at ss_cold.

The gates of MNSH put about twenty times the gate area of one sink on ``mirror``,
and MND3 alone discharges that node once the upper diodes cut off. After a fast
fall of VOUT the sinks therefore keep the current of the earlier, higher VOUT for
some microseconds at tt and ff_hot and for hundreds of microseconds at ss_cold.
This memory is what makes the detector fast enough on the 2 us fall (below). The
same memory makes it trip early on a fast fall that ends between the trips, and
it makes the first lower trip after a fast power-up low at ss_cold, while
``mirror`` is still charging. Both are given with figures under open items.

``release`` is the output of a skewed inverter on ``sense`` (an lvt PMOS of 0.84/0.7
against a plain nfet_01v8 of 0.42/1). Its threshold sits high, so the hysteresis
sink joins as soon as ``sense`` starts to leave VOUT. A second inverter restores the
polarity into the Schmitt trigger, whose output ``trigger`` is high while the
detector is off. A NOR of ``trigger`` and ``dis`` gives ``en``, and an inverter gives
``en_b``.

The logic is lvt so that it still switches in microseconds at 0.6 V and ss_cold.
Every other lvt PMOS has L of 1 to 4, because at ff_hot a 0.42/0.5 lvt PMOS leaks
about 10 nA with its gate at its source, against 0.1 to 0.9 nA at these lengths.
The release PMOS is wider and shorter so that the inverter switches early and
fast at ss_cold, and it adds about 5 nA at ff_hot against 0.42/1. Two 18 fF MIM
capacitors hold ``sense_buf`` and ``en`` at VSS while VOUT rises from 0. Without
them the gates of the lvt PMOS that these nodes drive pull them up with VOUT.

The supply current while the detector is on is the stack current plus the three
sink copies, set by the stack's widths, and the logic's leakage. It is 41 nA at
ff_hot and 1.0 V, and only 0.65 nA at ss_cold, because the threshold spread
between the corners scales a subthreshold current by nearly sixty at a fixed
VOUT. The stack's current also grows by a decade for about 230 mV of VOUT, so at
1.5 V the detector draws 0.86 uA at ff_hot.

Ports
-----

=========  =========  ====================================================
Port       Direction  Use
=========  =========  ====================================================
vout       supply     sensed voltage and supply, 0 to 1.5 V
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
Nothing sets the detector's state at the start. The sense current at a trip is the
pull-up's drain current where ``sense`` crosses half of VOUT, which is then also the
current of the sinks that are on.

The ``detector_fall`` testbench first finds the lower trip on the same 0.12 mV/us
ramp. It then returns VOUT to 1.35 V, lets the detector settle on, and steps the
source to 0.50 V behind 15 kohm into 133 pF, a fall with a 2 us time constant like
the one after the input step from -5 to -13 dBm. It prints VOUT where ``en`` falls
through half of VOUT and the lag from VOUT crossing the ramp's lower trip, in time
and in VOUT, and it stops with an error unless ``en`` falls exactly once on each of
the two falls. The row ``detector_fall_vout`` holds that VOUT at 0.70 V or more at
every corner, the highest of the comparator's floors on the extracted core (ss_cold).
Last, the source goes to 1.5 V for the supply current there.

The figures below come from ``signoff sim`` runs of the schematic netlist of commit
a613254 with no mismatch, one run of each bench at each corner.

=======  ==========  ==========  ==========  =========  ===========  =============  =============
Corner   Upper trip  Lower trip  Hysteresis  Sense, up  Sense, down  Supply, 1.0 V  Supply, 1.5 V
=======  ==========  ==========  ==========  =========  ===========  =============  =============
tt       0.819 V     0.697 V     121 mV      7.5 nA     0.28 nA      4.2 nA         197 nA
ss_cold  0.834 V     0.720 V     114 mV      1.23 nA    0.036 nA     0.65 nA        47 nA
ff_hot   0.797 V     0.665 V     132 mV      49 nA      2.8 nA       41.1 nA        859 nA
=======  ==========  ==========  ==========  =========  ===========  =============  =============

DIS held ``en`` low and ``en_b`` high at every corner. The supply at 1.5 V comes from
``detector_fall``, with VOUT at 1.497, 1.499 and 1.487 V behind the 15 kohm source.

=======  ===============  ===========  ===========
Corner   VOUT at en edge  Lag in time  Lag in VOUT
=======  ===============  ===========  ===========
tt       0.835 V          -1.06 us     -138 mV
ss_cold  0.694 V          0.24 us      26 mV
ff_hot   0.771 V          -1.00 us     -107 mV
=======  ===============  ===========  ===========

A negative lag means that ``en`` fell before VOUT reached the ramp's lower trip,
which the sinks' memory does at tt and ff_hot. At ss_cold VOUT falls at about
110 mV/us through the lower trip, and ``en`` falls 0.24 us later, 74 mV above the
0.62 V that the comparator's floor was first expected at. Against the floor measured
later on the extracted core (0.70 V at ss_cold) ``en`` falls 6 mV late there, and the
lower trip sits 20 mV above the floor, short of the lag plus 20 mV (0.746 V); tt and
ff_hot meet both (sign-off run of commit 4335e62). The deck counts the ``en`` edges over the whole of each fall. We read
the waveforms of the tt and ss_cold falls in a scratch copy of the deck on the same
netlist. ``en`` is high and settled at 1.35 V before the step, falls once, and stays
low down to 0.50 V, while ``mirror`` at ss_cold is still within 45 mV of its value at
1.35 V 30 us after the step. At ss_cold, on a steady fall of tens of millivolts per
microsecond ``en`` fails to fall at all, so the comparator stays enabled below its floor
with the switch closed. No bench of the project runs such a fall: ``detector_trip``
ramps at 0.12 mV/us, ``disable`` falls at 10 mV/us only to 0.75 V, and
``detector_fall`` falls with a 2 us time constant.

The design rests on DC sweeps of the comparison alone, with the switch's gate forced
to VOUT or VSS and the logic left out. A trip is where ``sense`` crosses half of
VOUT, and the current is what the comparison draws from VOUT there (stack and sinks,
or stack and pull-up). These sweeps were run as scratch decks on the schematic
devices and are not kept as a testbench.

=========  ==========  ==========  ==========  =============  =============
Corner     Upper trip  Lower trip  Hysteresis  At upper trip  At lower trip
=========  ==========  ==========  ==========  =============  =============
tt         0.805 V     0.701 V     104 mV      5.6 nA         0.42 nA
ss_cold    0.817 V     0.728 V     89 mV       0.79 nA        0.063 nA
ff_hot     0.793 V     0.664 V     130 mV      52 nA          3.7 nA
=========  ==========  ==========  ==========  =============  =============

The ramp lowers the lower trip at ss_cold by 8 mV and raises the upper trip by
17 mV, against 47 and 30 mV before. The hysteresis rows are met on the ramp, where
the 0.12 mV/us ramp adds 25 mV at ss_cold.

Ten mismatch samples of each bench at each corner (``--samples 10``, the kit's fixed
seeds, same commit) gave the spreads below. The highest upper trip is 0.846 V at
ss_cold, with a sigma of 5.4 mV there, so the 0.85 V row has less than one sigma of
margin in the worst sample. The lowest VOUT at the ``en`` edge is 0.673 V, at
ss_cold.

=======  ================  ================  =============  ===============  ================
Corner   Upper trip        Lower trip        Hysteresis     Supply 1.0 V     VOUT at en edge
=======  ================  ================  =============  ===============  ================
tt       0.815 to 0.828 V  0.695 to 0.705 V  118 to 124 mV  4.20 to 4.54 nA  0.820 to 0.835 V
ss_cold  0.830 to 0.846 V  0.719 to 0.730 V  105 to 120 mV  0.64 to 0.70 nA  0.673 to 0.727 V
ff_hot   0.793 to 0.808 V  0.663 to 0.672 V  128 to 137 mV  40.6 to 46.6 nA  0.771 to 0.800 V
=======  ================  ================  =============  ===============  ================

With the detector in place, ``disable`` (``signoff sim`` of the schematic detector and
the extracted path_core at commit a613254) gave the release and VOUT at the ``en``
edge below. ``disable`` holds VOUT at 1.0 V for only 13 us after a 2 us rise, and
at ss_cold ``mirror`` is still charging then, so ``en`` falls 48 mV below the
``detector_trip`` lower trip.

=========  ===============  ================  ===============
Corner     Release          VOUT at en edge   Path current
=========  ===============  ================  ===============
tt         20 ns            0.697 V           21.8 uA
ss_cold    54 ns            0.672 V           13.4 uA
ff_hot     11 ns            0.664 V           24.8 uA
=========  ===============  ================  ===============

The crossings of ``records/crossings.toml`` were run once for ``detector_trip`` and
``detector_fall`` (``signoff sim records/crossings.toml BENCH --corner X``, schematic
of commit a613254). The detector has no resistor, and its capacitors do not enter
its trips, so the crossings repeat their sign-off corners within 2 mV.

=============  ==========  ==========  ==========  =========  ===============
Crossing       Upper trip  Lower trip  Hysteresis  Supply     VOUT at en edge
=============  ==========  ==========  ==========  =========  ===============
ss_cold_rclow  0.834 V     0.720 V     114 mV      0.65 nA    0.696 V
ff_hot_rchigh  0.797 V     0.664 V     133 mV      41.1 nA    0.771 V
ff_hot_low     0.797 V     0.665 V     132 mV      41.1 nA    0.771 V
=============  ==========  ==========  ==========  =========  ===============

With this detector, ``quiescent`` gave 378 nA at tt (code -7, the worst of the three
codes) and ``cold_start`` crossed 0.2 V at 1.52 us at ss_cold, both from ``signoff
sim`` runs at commit a613254 and both as before. They were not run at the other
corners.

Starting in the off state
-------------------------

The ``off_start`` testbench starts the whole harvester from 0 V at -8 dBm with DIS
tied to VSS and trim code 0, and runs for 10 us. Nothing sets the detector's
state. ``en`` counts as high above half of VOUT and as low while VOUT is under
0.3 V, where the logic has no defined level. The rows require exactly one edge, a
rise, with VOUT at least 0.65 V at that moment.

==========  =========  ===========  =============  ==============
Corner      EN edges   EN rises     VOUT at rise   VOUT at 10 us
==========  =========  ===========  =============  ==============
tt          1          2.67 us      0.911 V        1.070 V
ss_cold     1          3.82 us      0.958 V        0.975 V
ff_hot      1          1.88 us      0.839 V        1.001 V
==========  =========  ===========  =============  ==============

The figures come from ``signoff sim signoff/aldharvest.toml off_start --corner X``
runs (schematic detector, extracted path_core) at commit a613254. We read the
waveforms of the tt run. ``en`` stays under 0.27 of VOUT wherever VOUT is above
0.3 V before the rise, rises once at 2.67 us, and the comparator closes the switch at
7.99 us without another ``en`` edge. The ss_cold and ff_hot waveforms were not kept
and were not read, so those rows rest on the bench's own edge count over the whole
run. At ff_hot ``en`` now rises at 1.88 us against 2.23 us with the detector of
commit 89d94e8, at 0.839 V against the 0.65 V row.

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
  lagged the 0.12 mV/us ramp by over 200 mV. The skewed inverter on ``sense`` took
  over the switch.
- A hold leg of the pull-up's length (138/4) put about 90 fF on ``sense`` through
  the switch, and three bare sinks added about 17 fF to ``sense`` itself. The hold
  leg became 6.85/0.5, and cascodes keep the sink drains off ``sense``, which
  brought it to about 25 fF.
- A hold leg of regular pfet_01v8 was tried to cancel the rise of the hysteresis
  with temperature. It overcorrected, to 170 mV at ss_cold and 66 mV at ff_hot. The
  hold leg stayed hvt like the pull-up.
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
  0.85 V row. The pull-up at L 3 raised the upper trip by 30 mV at ff_hot and by
  18 mV at ss_cold, and a longer switch limited the hold current at ff_hot only.
- Narrowing MPH, or adding a narrow regular device (0.42 wide, L of 4 to 16) beside
  it, did not help. The current of the short hvt device fell by only a quarter from
  6.85 to 3.4 um of width, and the regular device added hysteresis at ss_cold, where
  it is strongest, instead of taking it away at ff_hot.
- A 0.42/2 switch gave the same trips, but ten samples at ff_hot spread the lower
  trip with a sigma of 9.4 mV (lowest 0.660 V), because the switch then sets the
  current there on 0.84 um2 of gate. At 1.26/1.7 the sigma was 6.6 mV. A 0.42 um
  device carries more current for its width than a wider one, so the wider switch
  needs less than three times the length.
- The 1.26/1.7 switch puts about ten times the gate area of the minimum switch on
  ``release``. With the release PMOS at 0.42/1, ``en`` at ss_cold fell 116 us after
  VOUT had fallen at 10 mV/us to 0.45 V, against 102 us before, and 311 us after a
  fall at 1 mV/us to 0.3 V, against 282 us. The release PMOS at L 0.7 charges that
  gate faster and raises the inverter's threshold, for 1.7 nA more leakage at
  ff_hot. A width of 0.84 at L 1 did even more for the falls, but its gate on
  ``sense`` slowed the step up across the upper trip from 225 to 245 us.
- The hold leg on the pull-up side had to be released before ``sense`` could fall,
  and at 0.5 to 0.6 V and ss_cold the release inverter switched only once ``sense``
  was down near 0.15 V. On the 2 us fall the old detector of commit 89d94e8 let
  ``en`` fall 16.3 us after VOUT crossed its lower trip at ss_cold, at 0.500 V, and
  4.0 us after it at tt, at 0.522 V (both ``detector_fall``). Even at ff_hot it fell
  at 0.597 V. The hold leg was replaced by a sink of twenty units that joins while the
  detector is off, so nothing fights ``sense`` on the way down.
- A MIM capacitor on ``mirror`` alone (the old hold leg kept) gave ``en`` at 0.68 V
  at tt and 0.70 V at ff_hot on the 2 us fall, but at ss_cold it still fell at
  0.52 V, because the release inverter and the logic ran at 0.5 V there.
- A capacitor from ``mirror`` to VOUT, sized to make ``mirror`` follow a fast fall,
  removed the early trip on falls that end between the trips, but at ss_cold ``en``
  then made no falling edge within 30 us of the step. The speed at ss_cold comes
  from the sinks' memory, so that capacitor is left out.
- A plain nfet_01v8 as the hysteresis switch MNW left ``trigger`` ringing between
  -0.33 and 0.41 V at VOUT near 0.37 V on the ``detector_trip`` ramp at tt, which
  counted as extra ``en`` edges. The same ringing appeared with the lvt switch once
  the release PMOS was 0.84 wide. It is trapezoidal-rule ringing, not a circuit
  oscillation: with Gear integration, or with a 1 us step limit, both trips move by
  under 0.5 mV and the edges are clean. ``detector_trip`` and ``detector_fall`` now
  integrate with Gear.
- A hysteresis sink of shorter lvt devices (L 0.15 to 0.35) was tried to cut the
  gate area on ``mirror``. Short lvt NMOS carry less current per square here, so the
  area hardly fell.
- With the release PMOS at 0.42/1, ``en`` at ss_cold fell at 0.602 V on the 2 us
  fall. At 0.42/0.7 it fell at 0.648 V and at 0.84/0.7 at 0.694 V (scratch runs of
  ``detector_fall``). 0.42/0.5 was as fast as 0.84/0.7 but leaked 4 nA more at
  ff_hot.
- The first ``detector_fall`` held VOUT at 1.5 V before the slow ramp. The knee from
  1.5 to 0.85 V at 19 mV/us then turned ``en`` off early at ss_cold, through the
  sinks' memory, and it stayed off through the slow ramp. The deck now takes the
  1.5 V current at its end.

Open items
----------

- Sense currents of at least 1 nA at both trips are not met at tt and ss_cold. At
  the lower trip they are 0.28 nA at tt and 0.036 nA at ss_cold. At a fixed VOUT
  the stack's current spreads by about 57 between ss_cold and ff_hot (0.62 and
  34.6 nA for the comparison at 1.0 V), and from the lower trip to 1.0 V it grows
  by about ten at ss_cold. With 50 nA at ff_hot and 1.0 V, no sizing of a
  subthreshold stack brings ss_cold to 1 nA at its lower trip. It would take a
  current that does not follow the thresholds, or a stack current that stops
  growing above the trips, and we have neither at these levels.
- At these currents the junction and gate leakage that the models leave out can
  move the trips at ss_cold, where the comparison runs on tens of picoamps at the
  lower trip.
- The sinks' memory trips the detector early on a fast fall that ends between the
  trips. At ss_cold a step of the source from 1.35 to 0.85 V behind 15 kohm into
  133 pF turns ``en`` off 5.6 us after the step, and ``en`` rises again 715 us later.
  At tt and ss_cold a fall to 0.80 V also turns it off. At ff_hot falls to 0.80 V and at every
  corner falls to 0.90 V leave it on. These are scratch runs of ``detector_fall``
  with the end level changed.
- After a power-up within about a millisecond, ``mirror`` at ss_cold is still
  charging, so the sinks are weak. ``disable`` then sees ``en`` fall at 0.672 V
  against the 0.720 V of ``detector_trip``.
- At ss_cold ``en`` falls at 0.694 V on the 2 us fall, under the comparator's floor
  of 0.70 V (pending). In ``reverse_step`` at ss_cold it falls at 0.618 V, 2.85 us
  after the step, with no reverse charge, because below its floor the comparator's
  threshold rises.
- The slow power ramp from -13 to -5 dBm and back has not been recorded with this
  detector.
