Voltage detector
================

Design
------

The detector enables the comparator and driver once VOUT is high enough for
them to work. It follows the voltage detector of "A dual-path wide-power-range
rectifier for RF energy harvesting" (chapter 3, voltage-aware block), but it
senses VOUT, which is also its own supply, so the path that it enables can only
push it further on.

A pfet_01v8 with its gate at VSS (MPS) pulls the node ``sense`` up from VOUT
against a sink of 32 nfet_01v8_lvt devices in series, each 0.5/20 with its gate
at VOUT. Below about 0.5 V both are in weak inversion and the lvt sink wins by
its lower threshold, so ``sense`` stays near VSS. Above that the sink moves into
strong inversion and grows slowly with VOUT, while MPS keeps growing by a decade
every 80 mV or so. Once MPS can supply more than the sink takes, ``sense`` goes
to VOUT. The trip is therefore set by the pfet_01v8 threshold.

``sense`` drives a six-transistor Schmitt trigger whose output ``trigger`` is
high while the detector is off. A NOR of ``trigger`` and ``dis`` gives ``en``,
and an inverter gives ``en_b``. The output stages use lvt devices so that the
edges stay in the tens of nanoseconds at 0.6 V.

Hysteresis comes from ``trigger`` itself:

- While off, MB shorts the lower 24 sink devices. The sink is then four times
  stronger, and MPS must reach a higher VOUT to win.
- While on, MPW adds a hold leg (MPH) of one eighth of MPS to the pull-up.

The long sink keeps the current at VOUT 1.0 V near 25 nA at tt. Two MIM
capacitors set the state at power-up: 50 fF holds ``sense`` at VSS and 20 fF
makes ``trigger`` follow VOUT. Without them the latch formed by MB and the hold
leg can start in the on state.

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

Starting in the off state
-------------------------

The state is held by the Schmitt feedback and by MB and the hold leg. A
testbench starts the off state with these lines, where ``X`` is the instance and
``VOUT`` the starting level::

    .ic v(en)=0 v(en_b)=VOUT v(X.trigger)=VOUT

``en`` and ``en_b`` are ports, so the nets carry the names of the level that
instantiates the detector. In ``detector_trip`` they are ``en`` and ``en_b``.

Results
-------

The ``detector_trip`` testbench ramps VOUT from 0 to 1.2 V and back at
0.12 mV/us through 100 ohm, with 5 fF on each output. It holds VOUT at 1.0 V
for 40 us for the supply current and raises DIS for 10 us inside the hold. A
trip is where ``en`` crosses half of VOUT, and the deck stops with an error
unless ``en`` makes exactly one rising edge on the way up and one falling edge
on the way down.

The figures below come from the schematic netlist, one ``signoff sim`` run of
``detector_trip`` at each corner.

=========  ===========  =============  ==============  ========  ======
Corner     Upper trip   Lower trip     Hysteresis      Current   DIS
=========  ===========  =============  ==============  ========  ======
tt         0.747 V      0.612 V        135 mV          24.3 nA   1
ss_cold    0.845 V      0.714 V        131 mV          21.3 nA   1
ff_hot     0.565 V      0.424 V        141 mV          48.3 nA   1
=========  ===========  =============  ==============  ========  ======

Two more checks ran on the same netlist outside the testbench:

- A copy of ``detector_trip`` with two extra measures shows the supply current
  peaking at 53 nA (tt), 86 nA (ss_cold) and 74 nA (ff_hot) while VOUT creeps
  through the upper trip. On the way down it stays under 48 nA.
- A 1.2 mV/us ramp with a 2 ns time step shows ``en`` rising in 31 ns (tt),
  28 ns (ss_cold) and 73 ns (ff_hot), 10 to 90%, at the upper trip. ``en_b``
  falls in under 10 ns.

Open items
----------

- The upper trip spreads by 0.28 V from ss_cold to ff_hot, against a window of
  0.20 V. At ff_hot both trips are too low (0.565 V against 0.65 V, and
  0.424 V against 0.55 V). MPS loses about 2.2 mV/K and the sink current does
  not make up for it. The trip needs a reference with a smaller temperature
  coefficient, for example a balance of a PTAT term against the threshold.
- The trips depend on how fast VOUT moves, because the sink chain settles over
  milliseconds at these currents. At 1.2 mV/us the lower trip moves by 10 to
  30 mV and the upper trip by about 10 mV against the figures above.
- Power-up into the off state has only been shown on the slow testbench ramp.
  The cold start at -13 dBm should be checked with the detector in place.
- No mismatch run has been made.
- At ff and 70 C the resistor and capacitor corner moves the trips by 3 mV at most
  (note *Corner crossings*), so both crossings at ff miss the trip rows as ff_hot
  does. At ss and 0 C with low passives the trips are 0.844 and 0.715 V.

Design problems met
-------------------

- A diode from VOUT into the sink, with the Schmitt trigger on the diode's
  lower end, made no usable hysteresis. The diode node follows VOUT with a slope
  close to half, which is also how the Schmitt thresholds move with their
  supply, so the trips came out inverted or not at all. We moved the gate of
  the threshold PMOS to VSS, so that ``sense`` swings from VSS to VOUT.
- A sink short enough to settle quickly drew several hundred nanoamps at
  1.0 V, because its gates sit at VOUT. We made the sink long for the on state
  and shorted most of it while off.
- An nfet of 0.42/20 stops the ss corner with a model parameter error (``Pclm``
  not positive). The long devices use W=0.5.
- The latch started in the on state when VOUT rose from 0. The two MIM
  capacitors fix the start.
- A ramp of 1.2 mV/us moved the lower trip by up to 30 mV, because of the slow
  sink chain. The testbench ramps at 0.12 mV/us.
