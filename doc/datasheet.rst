aldharvest datasheet
====================

aldharvest is a dual-path 915 MHz RF energy-harvesting rectifier, a hard macro on
SKY130 that turns the RF from a tag's 50 ohm antenna into the DC supply VOUT of a
batteryless sensor tag, with no supply of its own. Its specification asks for at
least 15% power conversion efficiency (PCE) from -13 to -5 dBm of available input
power at every corner. The figures below meet it at every corner and power.

Two complementary cross-coupled rectifiers share the differential RF input. The
low-power rectifier drives VOUT directly and does all the work at low input power.
The wider high-power rectifier charges its own node VRECT2, which reaches VOUT
through a PMOS path switch. A trimmed complementary common-gate comparator closes the
switch while VRECT2 is above VOUT and opens it as VRECT2 falls, before the current
reverses, so that the high-power path does not discharge VOUT. A diode-stack voltage
detector on VOUT powers the comparator up once VOUT is high enough for it to work
and for the path to matter.

Block diagram
-------------

::

   source 50 ohm -> L-match -> lattice balun ==rfp/rfn==+==> lp_rectifier -------------------+--> vout -> 15 kohm || 100 pF
   (board, inductors of Q 30)                           |                                    |
                                                        +==> hp_rectifier --vrect2--+-- path_switch --> vhp (joined to vout)
                                                                         | Cstore   |      ^ vsw
                                                                                    |   driver <-- comparator <-- iref, trimp[2:0], trimn[2:0]
                                                                    vout --> detector ------------+ en
                                                                                ^ dis

The drawn core (``path_core``: comparator, driver and switch) is shown in the layout
picture at the end. The rectifiers and the detector are schematic blocks with the
kit's device models, junction areas and estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - rfp, rfn
     - input
     - differential RF from the board's balun
   * - vout
     - output
     - harvested supply, also the supply of detector, comparator and driver
   * - vhp
     - output
     - drain of the path switch, to be joined to vout at the tag's top level; kept
       apart so that a tester sees the path current
   * - vrect2
     - test
     - output of the high-power rectifier, forced by the tester during the trim ramp;
       left open in the tag
   * - iref
     - input
     - 100 nA reference current, sunk into the pin to vss
   * - trimp[2:0], trimn[2:0]
     - input
     - static trim code, logic levels in the vout domain
   * - dis
     - input
     - high holds comparator and driver off and the switch gate at vout
   * - vss
     - ground
     -

Trim
----

The comparator's input offset is trimmed by a signed code k from -7 to +7. TRIMP
raises both thresholds and TRIMN lowers them, each as a binary word, and the code
drives one word at a time:

.. list-table::
   :header-rows: 1

   * - Code k
     - trimp[2:0]
     - trimn[2:0]
     - Effect
   * - +1 to +7
     - k
     - 000
     - raises the turn-off and turn-on thresholds by k steps
   * - 0
     - 000
     - 000
     - untrimmed
   * - -1 to -7
     - 000
     - -k
     - lowers both thresholds by -k steps

Each step is a unit current copied from IREF through a 1.3 Mohm res_high_po chain in
series with one of the comparator's diodes, and moves the threshold by half of that
drop, about 6.6 mV at tt (the measured steps are in the table of electrical
characteristics). The turn-on threshold sits 18 to 22 mV above the turn-off threshold
at every code. The production target is a turn-off threshold of 10 mV, and the
threshold found at VOUT 1.0 V holds within about 2 mV from the comparator's floor to
1.5 V.

The code is found by the tester procedure (tcl/tester.tcl), which uses only the
macro's pins. It holds VOUT at 1.0 V, holds VHP at the VOUT level through a current
meter, drives the trim pins and forces VRECT2 through a 100 ohm source on a 1 mV/us
ramp from VOUT + 100 mV down to VOUT - 80 mV. The switch opening shows as the VHP
current collapsing, and the threshold is VRECT2 - VOUT at the pins just before it.
The procedure measures codes 0 and +2, estimates the code from the step between them
and walks until the 10 mV target is bracketed, and it fails the part on a ramp with
no edge or more than one, or on a step that is not monotonic. Every bench of this
datasheet that needs a trimmed code runs this same procedure on its own corner and
mismatch sample.

Operation
---------

Below the detector's upper trip the comparator and driver draw no current and the
switch gate sits at VOUT, so only the low-power rectifier drives VOUT. The switch
still conducts forward when VRECT2 exceeds VOUT by a PMOS threshold, which helps a
cold start at high power. Above the upper trip the comparator closes the switch when
VRECT2 - VOUT exceeds the turn-on threshold and opens it below the turn-off
threshold. Below the lower trip the detector turns the comparator off and the driver
opens the switch. At ss_cold this can fail when VOUT falls at tens of millivolts per
microsecond, as when the input falls from -8 to -16 dBm over 40 us. EN then stays high
far below the comparator's floor, and the switch stays closed. The driver holds the
switch open for a few microseconds after an enable, and whenever IREF is missing.

DIS high holds the comparator and driver off. Tie it to VOUT for a start with the
low-power path alone, or to VSS for normal operation.

Conditions of the PCE figures
-----------------------------

Every PCE figure comes from the macro behind the same board network, driven by an
ideal 915 MHz sine through 50 ohm. The network was tuned once at -8 dBm, tt, for the
rectifiers' fitted input and the estimated pin loads, and is kept for every power and
corner. Each inductor carries a series resistance of omega L / 30 at 915 MHz, and the
capacitors are ideal board parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - source resistance
     - 50 ohm
   * - L-match series inductor (source side)
     - 14.4 nH
   * - L-match shunt capacitor
     - 1.04 pF
   * - balun inductors (L-match to rfp, ground to rfn)
     - 143 nH
   * - balun capacitors (L-match to rfn, ground to rfp)
     - 83.9 fF
   * - load on vout
     - 15 kohm in parallel with 100 pF
   * - reference current into iref
     - 100 nA, drawn from vout
   * - vhp
     - joined to vout
   * - dis
     - vss

The available power is Vpeak^2 / (8 x 50 ohm) for the source's open-circuit peak
Vpeak. PCE is the mean of VOUT^2 over the last 200 RF cycles, divided by 15 kohm and
by the available power. A run starts VOUT near its settled value and counts only when
the means of its last two 200-cycle windows agree within 0.2%. At -8 and -5 dBm the
PCE is the lower of two starts, one with the path closed and one with DIS holding the
path open until VOUT has risen on the low-power path. The corners are tt (27 C),
ss_cold (ss, 0 C, high resistors and capacitors) and ff_hot (ff, 70 C, low resistors
and capacitors).

Electrical characteristics
--------------------------

Every figure in this section comes from one sign-off run of commit 4335e62
(``make signoff``), unless a row names another run. The benches that run the harvester or path_core simulate the extracted
layout of path_core (Magic, with wire capacitance) and the schematic netlists of the
rectifiers and the detector (xschem, with the kit's models, junction areas and
estimated wire loads). Such figures are marked *extracted*. Figures of benches that
run only the rectifiers or the detector are marked *schematic*, and figures of the
Verilog-A model are marked *model*. Note that the sign-off report itself labels the
figures of the project's command benches "on the schematic" even where they ran on
the extracted core.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - PCE at -8 dBm, 27 C (pce_m8_typical)
     - at least 30%
     - 48.1%
     -
     -
     - extracted
   * - PCE at -13 dBm (pce_m13)
     - at least 15%
     - 31.0%
     - 23.5%
     - 37.0%
     - extracted
   * - PCE at -8 dBm (pce_m8)
     - at least 15%
     - 48.1%
     - 51.7%
     - 42.0%
     - extracted
   * - PCE at -5 dBm (pce_m5)
     - at least 15%
     - 34.5%
     - 38.2%
     - 29.7%
     - extracted
   * - Largest terminal-pair voltage at -5 dBm (vpair_m5)
     - at most 1.95 V
     - 1.67 V
     - 1.74 V
     - 1.58 V
     - extracted
   * - Reverse over forward path charge, 1 us after the -5 to -13 dBm step (reverse_charge)
     - at most 5%
     - 0.0%
     - 0.0%
     - 0.4%
     - extracted
   * - Largest terminal-pair voltage in that step (vpair_step)
     - at most 1.95 V
     - 1.66 V
     - 1.74 V
     - 1.58 V
     - extracted
   * - Turn-off threshold after trim, 30 mismatch samples (threshold_trimmed)
     - 5 to 15 mV
     - 6.36 to 12.31 mV
     -
     -
     - extracted
   * - Largest trim step (trim_step)
     - at most 8 mV
     - 6.59 mV
     - 7.09 mV
     - 6.09 mV
     - extracted
   * - Trim range upwards from code 0 (trim_range_up)
     - at least 40 mV
     - 45.5 mV
     - 48.9 mV
     - 41.5 mV
     - extracted
   * - Trim range downwards from code 0 (trim_range_down)
     - at least 40 mV
     - 45.8 mV
     - 49.0 mV
     - 42.2 mV
     - extracted
   * - Quiescent current of detector, enabled comparator and driver with IREF, VOUT 1.0 V, no RF, worst of codes -7, 0 and +7 (quiescent)
     - at most 600 nA
     - 529 nA
     -
     -
     - extracted
   * - Cold start, VOUT from 0 V through 0.2 V at -13 dBm, comparator disabled (cold_start)
     - at most 3 us
     - 1.17 us
     - 1.53 us
     - 0.80 us
     - extracted
   * - Model against transistors, PCE at -8 dBm (model_pce_m8)
     - at most 3 points
     - 0.67
     - 0.79
     - 0.81
     - model against extracted

At -5 dBm and ss_cold both starts settle at 38.2% with no VSW edge.

.. list-table:: Stretch rows of the specification, at typical
   :header-rows: 1

   * - Row
     - Goal
     - tt
     - Figure
   * - PCE at -16 dBm (pce_m16_typical)
     - at least 20%
     - 14.4% (missed)
     - extracted
   * - Peak PCE of pce_sweep (-16, -13, -10, -8, -5 dBm) (pce_peak_typical)
     - at least 40%
     - 48.1% at -8 dBm, over pce_sweep's starts
     - extracted

The project holds the plan's block budgets as rows of its own, at every corner, in
the same run. Their figures are in the README. All are met.

Offsets before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The turn-off threshold is VRECT2 - VOUT at the pins when the switch opens on a
falling VRECT2 ramp, as the tester procedure reads it. Its target is 10 mV and the
specification allows 5 to 15 mV after trim.

.. list-table:: Turn-off threshold before and after trim
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - Before trim (code 0), nominal part
     - 11.15 mV
     - 10.69 mV
     - 10.50 mV
     - extracted
   * - Code found by the tester procedure on the macro
     - 0
     - 0
     - 0
     - extracted
   * - After trim, nominal part
     - 11.15 mV
     - 10.69 mV
     - 10.50 mV
     - extracted
   * - Before trim, 30 mismatch samples
     - -5.21 to 28.16 mV, sigma 9.16 mV
     -
     -
     - extracted
   * - After trim, the same 30 samples
     - 6.36 to 12.31 mV
     -
     -
     - extracted
   * - Turn-on threshold at code 0, nominal part
     - 31.83 mV
     - 32.93 mV
     - 29.48 mV
     - extracted
   * - Smallest hysteresis over the 15 codes
     - 20.5 mV
     - 22.0 mV
     - 18.8 mV
     - extracted
   * - Lowest VOUT at which the comparator holds its threshold (floor)
     - 0.66 V
     - 0.70 V
     - 0.62 V
     - extracted

The nominal figures come from the trim search of pce_m8, which runs the tester
procedure on the whole macro through its pins. The mismatch figures come from the
threshold bench at tt, which runs the same procedure on path_core alone with 30
fixed-seed samples, each with its own search. Codes of -3 to +2 covered every sample.
The turn-on thresholds and the hysteresis come from trim_span, which ramps both ways
at all 15 codes.

Quiescent current and cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Supply current and start-up
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - Quiescent current at VOUT 1.0 V, no RF, codes -7 / 0 / +7, IREF included
     - 529 / 304 / 374 nA
     -
     -
     - extracted
   * - path_core supply with IREF, enabled, switch closed, code 0
     - 311 nA
     - 303 nA
     - 340 nA
     - extracted
   * - Detector supply at VOUT 1.0 V
     - 4.2 nA
     - 0.65 nA
     - 41.1 nA
     - schematic
   * - Detector upper / lower trip (0.12 mV/us ramp of VOUT)
     - 0.819 / 0.697 V
     - 0.834 / 0.720 V
     - 0.797 / 0.665 V
     - schematic
   * - Cold start, VOUT through 0.2 V at -13 dBm
     - 1.17 us
     - 1.53 us
     - 0.80 us
     - extracted

The quiescent current is largest at code -7, where VRECT2 held 50 mV below VOUT sits
close to the lowered threshold and the comparator's output stages carry current.

Verilog-A model
---------------

The macro has an envelope model in Verilog-A (model/, compiled with OpenVAF by
``make osdi``) for system simulation of the tag. It solves the board network as
phasors at 915 MHz, so it runs on microsecond time steps instead of following the
carrier. Each rectifier is a differential input admittance and a DC output current,
both functions of the pin amplitude and the output voltage. The comparator is a
turn-off threshold that moves linearly with the signed trim code, with hysteresis
and a delay, the path switch is an on-conductance that follows VOUT, and the
detector has two trips. Every parameter is fitted at each corner from block benches
of the same corner, on the extracted path_core where the core is involved. The
equations, the source of each parameter and what the model leaves out are in the
model note (doc/notes/model.rst).

.. list-table:: Model against transistors at -8 dBm, ``model_pce``, same run as above
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - PCE, model
     -
     - 48.77%
     - 52.55%
     - 42.83%
   * - PCE, transistors (extracted)
     -
     - 48.27%
     - 51.97%
     - 42.17%
   * - error_pts (model_pce_m8)
     - at most 3
     - 0.50
     - 0.58
     - 0.67
   * - VOUT, model / transistors
     -
     - 1.077 / 1.071 V
     - 1.118 / 1.112 V
     - 1.009 / 1.001 V
   * - Power into the RF pins, model / transistors
     -
     - 127.7 / 119.0 uW
     - 127.5 / 121.1 uW
     - 127.3 / 116.3 uW
   * - CPU time of one settled run, model / transistors
     -
     - 0.05 / 137 s
     - 0.04 / 134 s
     - 0.03 / 136 s

Both harvesters run with the code that the tester procedure found on the
transistors at that corner, from the settled start of pce_m8 with the path closed.
The model also closes the switch by itself from a start with the path open.

The recorded model runs are ``make model-sweep`` and ``make model-trim``, outside CI.
Their tables are doc/tables/model_sweep.csv (run of commit 85aa27c) and
doc/tables/model_trim.csv (run of commit 92b5b2e). Every point of the sweep settled.

.. list-table:: Model PCE (model) against the transistors (extracted), ``make model-sweep``
   :header-rows: 1

   * - Input power
     - tt model
     - tt transistors
     - ss_cold model
     - ff_hot model
   * - -20 dBm
     - 0.7%
     -
     - 0.0%
     - 4.8%
   * - -16 dBm
     - 13.2%
     - 14.9%
     - 8.6%
     - 20.3%
   * - -13 dBm
     - 29.0%
     - 31.4%
     - 24.5%
     - 33.1%
   * - -12 dBm
     - 52.2%
     -
     - 29.7%
     - 54.3%
   * - -10 dBm
     - 56.0%
     - 53.7%
     - 57.0%
     - 50.7%
   * - -8 dBm
     - 48.8%
     - 48.3%
     - 52.5%
     - 42.8%
   * - -5 dBm
     - 36.2%
     - 34.6%
     - 39.8%
     - 31.7%

The transistor figures at tt are from the same run, at the powers of pce_sweep. The
step between -13 and -12 dBm (-12 and -11 dBm at ss_cold) is the detector: below it
VOUT stays under the upper trip and only the low-power rectifier drives VOUT, and
above it the path closes in these runs. At -10 dBm and tt the transistors have two
settled states. From a cold start, or from any start below the detector's upper
trip, VOUT does not reach that trip on the low-power path alone and the path stays
open: 39.6% from pce_sweep's start at VOUT 0.80 V (sign-off run of commit 4335e62).
Once VOUT has been above the trip the path closes: the table's 53.7% is of that state
(run of commit 85aa27c, with an earlier comparator and detector). The model agrees
with the transistors within 2.4 points at every transistor point of the sweep at tt.
At -13 dBm, where the detector's trip decides, the transistor figures of the CI
sign-off run of commit 71943b1 (extracted core, an earlier comparator and detector)
are 31.4, 25.9 and 37.8% (tt, ss_cold, ff_hot), so the model is furthest off at
ff_hot. Below -16 dBm no transistor figure exists to compare with. The same run
timed the ngspice runs of both harvesters at the five powers of pce_sweep at tt: the
transistors took 987 s of CPU time and the model 0.59 s, a ratio of about 1700.

``make model-trim`` measures the transistor turn-off threshold at all 15 codes with
the tester procedure on the extracted core, fits the model comparator from codes 0
and +2 (the first two ramps of the trim search) and reads the model's threshold with
the same procedure. The model stays within 1.3, 1.5 and 0.9 mV of the transistors at
tt, ss_cold and ff_hot. The largest differences sit at the negative end, because
the transistor step on the TRIMN side is about 0.2 mV longer than on the TRIMP side
and the model has a single step.

Plots
-----

Every plot is drawn by ``make plots`` (doc/plots.py) from the tables in doc/tables
and from waveforms that the target simulates at tt, with the layout picture from
``make picture``. The transistor points of the PCE plot are the sign-off run's
(doc/tables/pce_transistor.csv).

.. image:: pce.png
   :alt: PCE against available input power, model curves and transistor points at every corner

.. image:: threshold.png
   :alt: turn-off threshold against trim code, model and extracted core at every corner

.. image:: cold_start.png
   :alt: cold start at -13 dBm, VOUT, VRECT2, VSW and path current

.. image:: power_step.png
   :alt: input step from -5 to -13 dBm, VOUT, VRECT2, VSW and path current

Both waveform plots come from one ``make plots`` run of commit 85aa27c at tt
(extracted). In the cold start DIS holds the comparator and driver off, and VOUT
crosses 0.2 V at 1.17 us. VSW follows the switch's gate coupling between VOUT and
VRECT2, and the switch still passes up to 9 uA forward, because VRECT2 stands more
than a PMOS threshold above VOUT. In the step the input drops from -5 to -13 dBm at
0 us. The path current falls from 50 uA to a few microamps within 0.1 us and
recovers to about 23 uA, because Cstore and hp_rectifier keep VRECT2 above VOUT,
so the comparator keeps the switch closed and no reverse current flows. At 4.9 us
VOUT passes the detector's lower trip, EN falls and the driver opens the switch.
The open switch then passes about 4 uA forward with VRECT2 0.4 V above VOUT.

Layout
------

.. image:: path_core_layout.png
   :alt: layout of path_core

path_core is drawn by layout/path_core.tcl in Magic (``make layout``), DRC and LVS
clean in the same CI run (``signoff run signoff/path_core.toml``). The rectifiers,
the detector, Cstore and the top level are not drawn.

What is not covered
-------------------

The items below are open in signoff/pending, which CI prints, each with its best
figure and what has been tried.

- **Crossings of the specification's ranges** outside the sign-off corners (make
  crossings at commit 133de1b): the trim step still follows the resistor corner and
  reaches 8.46 mV at ff, 70 C with high passives. At ss, 0 C with low passives the
  step shrinks to 5.06 to 5.62 mV, so the trim range falls short of 40 mV each way
  (the crossings run reads only the steps around the code and gives no figure for
  the range), and the comparator's floor rises to 0.77 V, above the detector's lower
  trip. The PTAT cell that is meant to cancel the resistor corner is measured but not
  wired in.
- **Slow power ramp** (make power-ramp): not yet recorded on this comparator and
  detector; the record in the project is of commit 4ba76cc.
- **Detector at ss_cold**: on the 2 us fall EN falls at VOUT 0.694 V, 6 mV under the
  comparator's floor there, and the sense current at the lower trip is 36 pA. Below
  the floor the comparator opens the switch early, so no reverse charge follows
  (below_floor, reverse_step). On a steady fall of tens of millivolts per
  microsecond EN fails to fall at all, so the comparator stays enabled below its
  floor with the switch closed; no bench of the project runs such a fall.
- **Driver edges** reach 10.3 ns at 0.69 V and ss_cold against the plan's 10 ns budget
  (schematic).
- **Stretch row** pce_m16_typical: 14.4% at -16 dBm against 20%.

Estimates and limits of the figures:

- The rectifiers, the detector, Cstore and the top level are schematic, with
  estimated wire loads. Only path_core is drawn and extracted, with capacitance
  only.
- Mismatch is simulated only in the 30-sample threshold bench at tt. Every other
  figure is of the nominal part at its corner.
- Noise is not simulated. ngspice's devices are silent in transient.
- The board network is ideal apart from the inductors' loss at Q 30, and it is tuned
  once at -8 dBm, tt.
- The model solves the board at the carrier alone and its rectifiers were fitted
  under pure sine drive. At -8 dBm it takes 5 to 10% more power into the pins than the
  transistors, and its rectifier output currents stay within a few percent, so its
  PCE agrees within a point there. It leaves out the comparator's start-up hold, the
  open switch's conduction, the detector's slow response near its trips and
  mismatch.
