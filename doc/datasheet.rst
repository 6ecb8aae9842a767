aldharvest datasheet
====================

aldharvest is a dual-path 915 MHz RF energy-harvesting rectifier, a hard macro on
SKY130 that turns the RF from a tag's 50 ohm antenna into the DC supply VOUT of a
batteryless sensor tag. It holds at least 15% power conversion efficiency (PCE) from
-13 to -5 dBm of available input power at every corner, with no supply of its own.

Two complementary cross-coupled rectifiers share the differential RF input. The
low-power rectifier drives VOUT directly and does all the work at low input power.
The wider high-power rectifier charges its own node VRECT2, which reaches VOUT
through a PMOS path switch. A trimmed complementary common-gate comparator closes the
switch while VRECT2 is above VOUT and opens it as VRECT2 falls, before the current
reverses, so the high-power path never discharges VOUT. A diode-stack voltage
detector on VOUT powers the comparator up only when VOUT is high enough for it to
work and for the path to matter.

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

Each step is a unit current copied from IREF through a res_high_po resistor, about
7 mV (the measured steps are in the table of electrical characteristics). The
turn-on threshold sits about 20 mV above the turn-off threshold at every code. The
production target is a turn-off threshold of 10 mV.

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
opens the switch. The driver holds the switch open for a few microseconds after an
enable, and whenever IREF is missing.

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
