Verilog-A model
===============

Design
------

The model stands in for the macro on the envelope of the 915 MHz carrier. Every
block is one Verilog-A module in model/, compiled by OpenVAF (``make osdi``) into
build/osdi, and every parameter is a plain real that the ``model_pce`` testbench
fits from the block benches at the same corner. A settled run of 20 us takes about
0.05 s of CPU time against 155 to 191 s for 3 us of the transistor
harvester.

OpenVAF is continuous-time only, so every state is a node that relaxes with a time
constant, and every decision is a smooth step of the form
``level(x, w) = (1 + tanh(x / w)) / 2``.

Board network
~~~~~~~~~~~~~

Every node of the board has a real and an imaginary node in volts of peak. Each
inductor or capacitor becomes a ``phasor_branch`` of impedance r + jx between two
phasor nodes, which contributes I = V / (r + jx) split into its real and imaginary
parts. A capacitor has r = 0 and x = -1 / (omega C), and a board inductor has
x = omega L and the series loss r = omega L / 30 of its subcircuit.
``model::network`` writes this form from benches/board.spice itself, evaluating the
loss expression of ``board_inductor`` at each inductor's value, so the board values
live in one file. It fails on any card it cannot read. The estimated wire loads
``cw_rfp`` and ``cw_rfn`` (70 fF each) are read from spice/aldharvest.spice and
placed from each phasor pin to ground.

The source is the open-circuit peak sqrt(8 x 50 ohm x P) behind 50 ohm, as in the
transistor benches. The network's own time constants are nanoseconds and those of
VOUT are microseconds, so the phasors are solved quasi-statically at every time
step.

Rectifiers
~~~~~~~~~~

Both rectifiers use the module ``rectifier`` with their own parameter sets, fitted
by ``rectifier::fit`` on a grid of pin amplitude and output voltage
(``rectifier_fit``). From the differential pin amplitude A it forms the swing
k_drive A across the switches, a conduction half-angle that opens once the swing
passes v_window, and a gate overdrive that grows with the swing and with k_vout
VOUT. The DC output current and the in-phase fundamental of the input current are
the averages of overdrive x (swing cos(phi) - VOUT - v_drop) over the conduction
window, with a reverse conduction term above v_reverse. The pins see
G + j omega C, where C grows with the switch conductance.

Comparator
~~~~~~~~~~

The signed trim code is read from the six pins against VOUT/2::

    k = sum over i of 2^i (level(trimp_i - VOUT/2, 20 mV) - level(trimn_i - VOUT/2, 20 mV))
    th_off = th0 + step k
    closed = level(s - 0.5, 0.01)
    target = level(EN - VOUT/2, 20 mV) level(VRECT2 - VOUT - th_off - hysteresis (1 - closed), 1 mV)
    tau ds/dt = target - s,  tau = delay / ln 2

State s = 1 closes the switch. An open switch needs the turn-on threshold
th_off + hysteresis, a closed one only th_off. The threshold moves only as s passes
one half, so the hysteresis does not pull the trip ahead of the threshold. With
EN low the target is zero and the switch opens. The enabled core draws i_supply from
VOUT.

Path switch
~~~~~~~~~~~

::

    g = level(s - 0.5, 0.01) g_slope softplus(VOUT - v_gate, 20 mV) + g_off

The on-conductance follows the gate drive, which is VOUT because the driver pulls
VSW to VSS. The switch moves only once s passes one half, as the driver's edge
follows the comparator's delay.

Detector
~~~~~~~~

::

    trip = trip_down + (trip_up - trip_down) (1 - level(on - 0.5, 0.01))
    tau d(on)/dt = level(VOUT - trip, 2 mV) - on,  tau = delay / ln 2
    EN = VOUT level(on - 0.5, 0.01) (1 - level(DIS - VOUT/2, 20 mV))

The detector draws g_supply VOUT. DIS forces EN low without touching the detector's
state, as the NOR on its output does in the circuit.

Model harvester
~~~~~~~~~~~~~~~

The phasor board drives both rectifiers on the phasor pins. hp_rectifier charges
Cstore of 30 pF on VRECT2 (the top's 122 x 122 um MIM), and lp_rectifier drives
VOUT with 15 kohm and 100 pF. VHP is joined to VOUT through a 0 V source that reads
the path current. DIS is low, the trim pins carry the code found on the transistors,
and the 100 nA IREF is the bench's current source from VOUT. PCE is
``bench::pce_pct`` of the mean VOUT^2 over the last 200 carrier cycles, and a run
counts as settled when the last two 200-cycle windows agree within 0.2%, with
restarts from the end state as in ``bench::settled``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Block
     - Parameters
     - Source
   * - Board network
     - r, x of each part
     - benches/board.spice and the pin loads of spice/aldharvest.spice, by ``model::network``
   * - lp_rectifier, hp_rectifier
     - k_drive to tau_vout (16 each)
     - ``rectifier::fit`` on the grid bench of each rectifier
   * - Comparator
     - th0, step
     - least-squares line through the turn-off thresholds at every code that the trim search measured (codes 0, +2 and the walk)
   * - Comparator
     - hysteresis
     - turn-on threshold at the code found, less the turn-off threshold there (``bench::threshold_mv``)
   * - Comparator
     - delay
     - path_core with VRECT2 stepped from 10 mV above the turn-on threshold to 10 mV below the turn-off threshold at the code found, as in ``path_core_delay``
   * - Comparator
     - i_supply
     - path_core enabled and closed at VOUT 1.0 V, from VOUT and VRECT2, IREF fed from its own source
   * - Path switch
     - g_slope, v_gate
     - line through the closed switch's conductance at VOUT 0.9, 1.0 and 1.15 V with 35 mV across it (same path_core run)
   * - Path switch
     - g_off
     - fixed, 1 nS
   * - Detector
     - trip_up, trip_down, g_supply
     - ``detector_trip`` as ``core_levels`` reads it, the current at VOUT = vdd
   * - Detector
     - delay
     - fixed, 1 us

Testbench
---------

``model_pce`` runs at every corner. It first runs the trim search on the
transistors beside the grid bench of lp_rectifier and ``detector_trip``. It then runs
the transistor harvester at -8 dBm with the code found (``bench::settled`` from the
``pce_m8`` start with the path closed) beside the rest of the block benches, the fit
and two model runs at -8 dBm. The first model run starts where the transistor run
starts. The second starts below the settled point with the switch open and the
detector off (VOUT 0.836 V, VRECT2 1.15 V, the open start of ``pce_m8``), so the
model's own blocks must close the switch. The bench prints ``pce_model_pct``,
``pce_transistor_pct``, ``error_pts``, both runs' operating points, every fitted
parameter and the CPU time of both harvesters. The locked row ``model_pce_m8``
reads ``error_pts``.

For the recorded sweeps, ``model::pce_sweep`` runs the model harvester at a list of
powers with fitted parameters, and ``model::threshold_mv`` runs the model comparator
and switch on one ramp of the tester procedure at one code. The model's ramp deck
holds VOUT, holds VHP at the VOUT level through the tester's current meter and forces
VRECT2 through 100 ohm, and ``tester::measure`` reads the threshold from the VHP
current exactly as on the transistors. Both recorded runs are described in the
datasheet, which holds their tables.

Results
-------

Run: ``signoff sim signoff/aldharvest.toml model_pce --corner C`` at commit 49d9ec5,
one corner at a time. The transistor side is the extracted layout of path_core with
the schematic netlists of the other blocks. Model figures are from the model, the
others from the transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code found
     - -1
     - +1
     - -3
   * - PCE at -8 dBm, model
     - 48.77%
     - 52.55%
     - 42.84%
   * - PCE at -8 dBm, transistors
     - 48.28%
     - 51.97%
     - 42.17%
   * - ``error_pts`` (at most 3)
     - 0.50
     - 0.58
     - 0.67
   * - VOUT, model / transistors
     - 1.077 / 1.071 V
     - 1.118 / 1.112 V
     - 1.009 / 1.001 V
   * - VRECT2 - VOUT, model / transistors
     - 33.2 / 33.5 mV
     - 36.8 / 37.0 mV
     - 31.4 / 32.1 mV
   * - Path current, model / transistors
     - 42.8 / 42.6 uA
     - 45.0 / 44.8 uA
     - 38.8 / 38.9 uA
   * - Power into the pins, model / transistors
     - 127.7 / 119.0 uW
     - 127.5 / 121.1 uW
     - 127.3 / 116.3 uW
   * - Model run from the open start
     - 48.77%, closed
     - 52.55%, closed
     - 42.84%, closed
   * - CPU time of the harvester, model / transistors
     - 0.05 / 157 s
     - 0.06 / 155 s
     - 0.06 / 191 s
   * - Wall time of the whole bench
     - 218 s
     - 209 s
     - 266 s

The fitted parameters of the path blocks were:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - th0, step
     - 15.5, 6.96 mV
     - 6.3, 7.26 mV
     - 28.9, 6.50 mV
   * - hysteresis, delay
     - 20.5 mV, 250 ns
     - 24.2 mV, 274 ns
     - 18.0 mV, 260 ns
   * - i_supply
     - 177 nA
     - 174 nA
     - 206 nA
   * - g_slope, v_gate
     - 2.38 mS/V, 0.535 V
     - 2.53 mS/V, 0.635 V
     - 2.12 mS/V, 0.426 V
   * - trip_up, trip_down, g_supply
     - 0.809, 0.665 V, 4.2 nS
     - 0.832, 0.639 V, 0.63 nS
     - 0.795, 0.678 V, 38 nS

At every corner the switch is closed in both harvesters (state 1 in the model, no
VSW edge and about 40 uA of path current in the transistors), and the model started
with the path open closes it on its own and reaches the same point. The path
current, which is hp_rectifier's output, agrees within 0.5% at every corner, and
lp_rectifier's output, taken on the transistor side as the load current less the
path current, within 2%.

What the model leaves out
-------------------------

- **Harmonics at the pins.** The board is solved at the carrier alone. In a probed
  copy of the transistor harvester of the tt run above (extracted core, current
  sensors added at both rectifier outputs, outside the project), the differential
  pin voltage carries a third harmonic of 0.146 V against a fundamental of 1.445 V,
  and the pins take 116 uW at the fundamental. The rectifiers were fitted under
  ideal sine drive. The model's pins settle at 1.41 V and take 128 uW, so the model
  loads the board more and converts less. At the ``rect_fit`` operating point the
  fitted output current is 5% high at tt (from -7% to +9% over the corners and both
  rectifiers, read from each run's grid). The two rectifier output currents still agree
  within 1% at tt (lp 29.3 against 29.0 uA, hp 42.8 against 42.7 uA), which is why
  PCE agrees. The agreement at -8 dBm therefore rests on two errors of a few
  percent that offset each other, and may not hold as well at other powers. The
  power into the pins is 5 to 10% high at every corner.
- The comparator's start-up hold (about 4 us after EN rises) and the rise of the
  turn-off threshold with VOUT (60 to 70 mV per volt) are left out. The threshold is
  fitted at VOUT 1.0 V.
- The open switch conducts only g_off. The transistor switch passes up to a few
  microamps while VRECT2 stands hundreds of millivolts above VOUT with its gate at
  VOUT.
- The detector switches after a fixed delay of 1 us, while the circuit takes tens
  to hundreds of microseconds near its trips at ss_cold.
- The core's supply is drawn from VOUT only, and the wire loads on VOUT, VRECT2 and
  VHP (100 fF in all) are left out.
- Mismatch is not modelled. The parameters are those of the nominal part at each
  corner.

Planted fault
-------------

The circuit fault tests/faults/detector_stack_source.patch labels the source of the
detector's middle stack diode MND2 vss instead of mirror. signoff/aldharvest.toml
runs it against the row detector_trip_down. Applied to a copy of commit 92b5b2e and
run through ``model_pce`` at tt (``signoff sim``, outside CI), it moved the model's
detector parameters, against the unpatched tt run of the results above, from 0.809 to 0.714 V (trip_up), from 0.665 to 0.510 V
(trip_down) and from 4.2 to 31.4 nS (g_supply). The model's PCE at -8 dBm stayed at
48.76% against 48.25% on the transistors, because the detector is on at that power
either way.

Failures on the way
-------------------

- The rectifier fit from a single start stopped in a local minimum at ff_hot, 23%
  off in output current at the operating point. The fit now starts from four fixed
  points and keeps the best.
- ``make model-trim`` first ran the switch bench at code 0, where it holds VRECT2
  35 mV above VOUT. At ff_hot the turn-on threshold at code 0 is about 47 mV, so the
  switch never closed and the bench stopped. It now runs the switch bench and the
  delay at the code nearest the 10 mV target, as ``model_pce`` does.
