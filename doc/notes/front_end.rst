Rectifiers and board network
============================

Design
------

Both rectifiers are single complementary cross-coupled stages. The MIM couplers put
their bottom plates on the RF pins, where the board network absorbs the plate
capacitance, and the top estimates about 70 fF on each pin for plates and routing.

.. list-table::
   :header-rows: 1

   * - Cell
     - nfet_01v8_lvt
     - pfet_01v8
     - Couplers
   * - lp_rectifier
     - 2 um, L 0.15, nf 2
     - 4 um, L 0.15, nf 2
     - 1 pF
   * - hp_rectifier
     - 4 um, L 0.15, nf 2
     - 8 um, L 0.15, nf 2
     - 2 pF

The sizes came from a sweep of one stage driven by an ideal differential source with
its output held. One stage of 4 and 8 um converts about 69% of the input power at a
1.2 V differential peak into 0.9 V, and 6 and 12 um in total is near the best width
at -8 dBm. The low-power rectifier takes a third of it, so that less capacitance and
reverse leakage load the input at -13 dBm.

``rect_fit`` drives both rectifiers at the -8 dBm operating point of ``pce_m8``
(1.43 V differential peak, VOUT 1.05 V, VRECT2 1.08 V) and fits the fundamental of
the input current to a parallel R and C. The board network was then tuned on that
load together with the pin estimates. Its values are in the README.

Design failures met
-------------------

- **Unbalanced balun.** The first tuning let the two lattice arms differ, so that
  they absorbed the load capacitance (191 nH and 41 nH, 291 fF and 11 fF). Into the
  fitted R and C alone that network reached 78%, but with the transistor rectifiers
  VOUT collapsed to about 0.1 V at -8 dBm. The short arm nearly grounded rfn, so the
  rectifiers saw a single-ended drive, which a cross-coupled stage does not rectify.
  We tied the arms together (equal inductors, equal capacitors), put the pin
  capacitance to ground into the fit, and tuned again.
- **Tuned on a stale fit.** The balanced network was first tuned on a fit taken at
  VOUT 1.1 V (7.5 kohm), while ``pce_m8`` settles at 1.05 V, where ``rect_fit`` gives
  5.98 kohm and 18.7 fF. The network then delivered 71.5% of the available power to
  the pins in ``pce_m8`` (46.3% PCE), short of the 75% budget. We tuned it again on
  the fit at the operating point.
