Production tester trim
======================

The comparator's offset is trimmed on a tester that reaches the macro through its
pins only. The procedure in ``tcl/tester.tcl`` forces VRECT2 on a slow ramp and
watches the path switch through the current that it passes into VHP, never through
an inner node. Every bench that needs a trimmed code runs this procedure, and
``bench::threshold_mv`` reads its thresholds the same way.

Procedure
---------

The tester holds VOUT with a supply and holds VHP at the same level through a
channel of its own that measures the current. In the macro VHP is joined to VOUT
outside, so on the tester the switch's current flows from the VRECT2 source through
the switch into that channel. VRECT2 is forced through the tester's source
resistance of 100 ohm, and the trim pins are driven as logic levels from VOUT.

.. list-table:: Pins on the tester
   :header-rows: 1

   * - Pin
     - Driven by
     - Level
   * - vout
     - supply
     - the corner's vdd (1.0 V)
   * - vhp
     - supply with current meter
     - VOUT
   * - vrect2
     - ramp source behind 100 ohm
     - VOUT + 100 mV to VOUT - 80 mV at 1 mV/us
   * - trimp[2:0], trimn[2:0]
     - logic from VOUT
     - code k (TRIMP = k above 0, TRIMN = -k below)
   * - iref
     - current source from VOUT
     - 100 nA
   * - dis
     - logic
     - low
   * - rfp, rfn
     - ground
     - 0 V
   * - vss
     - ground
     - 0 V

A falling ramp holds VRECT2 at VOUT + 100 mV, where the switch is closed, then
ramps down to VOUT - 80 mV and holds there for 1 us. A rising ramp holds at
VOUT - 80 mV, ramps up and holds 1 us at VOUT + 100 mV. The tester samples VRECT2 -
VOUT at the pins (Kelvin sense) and the VHP current every 50 ns.

Detection and reading:

- The closed switch's conductance G is the mean of current over VRECT2 - VOUT in
  the last microsecond at VOUT + 100 mV, which is the hold before a falling ramp and
  the hold after a rising one.
- A sample counts as closed when its current, signed with VRECT2 - VOUT, is above
  ``G abs(VRECT2 - VOUT) / 2``, and as open otherwise. A sample at exactly 0 V is skipped.
  The sign makes thresholds on either side of 0 V read alike, since a closed switch
  below 0 V carries reverse current.
- Edges are counted from the last microsecond of the hold before the ramp to the
  end. Exactly one edge is a measurement. A bench that judges the count by a row of
  its own (comparator_supply) asks for the reading at the first of several edges,
  and the count comes back with every reading.
- The threshold is VRECT2 - VOUT at the pins one sample (50 ns) before the last
  sample on the near side of the edge. This is the comparator's input as it trips,
  before the path current's step through the 100 ohm moves the VRECT2 pin.

The sample before the last one is used because the switch's gate swing couples
into both pins for a few nanoseconds around the current step, and a sample caught
there can still count as closed (or open on a rising ramp) with its pin already
moved. Going back one sample costs 0.05 mV of the 1 mV/us ramp, so a turn-off
threshold reads 0.05 to 0.1 mV high and a turn-on threshold as much low.

The search is ``trim::search``. It measures the turn-off threshold at codes 0 and
+2, estimates the code for the 10 mV target from the step between them, and walks
one code at a time until the target is bracketed, taking the nearer of the two
codes. It returns the code, the turn-off threshold at code 0 (``untrimmed_mv``) and
at the code found (``trimmed_mv``), the ramps it ran and whether the target was in
range. A turn-on threshold at the code found costs one more ramp and is taken only
when a bench asks for it (``turn_on 1``).

A part fails with a message when:

- the switch is not closed in the hold, that is G is below 10 uS (1 uA at 100 mV)
  or any sample's conductance in the hold lies more than 20% from G,
- a ramp makes no edge, or two or more,
- the edge comes so early in the ramp that no sample is left for the reading,
- the threshold does not rise or fall strictly with the code over the codes
  measured,
- the record is missing, garbled or short of the ramp.

A target outside the trim range is not a failure. The search stops at the end of
the range and reports ``in_range`` 0.

Fixtures
--------

The procedure calls an instrument, a command that runs one ramp at one code and
returns the samples. The tests replace it with a synthetic switch, and the benches
use one of two ngspice fixtures (``bench::ramp_deck``). Between ramps only the
values of the sources change, because separate runs of one mismatch sample draw
the same mismatch only when the device list is identical.

.. list-table::
   :header-rows: 1

   * - Fixture
     - Circuit
     - Hold before the ramp
     - Benches
   * - core
     - path_core through its own ports, EN and EN_B driven from the start
     - 5 us
     - threshold, trim_span, path_core_delay, core_levels, comparator_supply,
       below_floor
   * - macro
     - aldharvest through its pins, powered up from 0 V in 1 us
     - 15 us
     - pce_m13, pce_m8, pce_m5, pce_m16, pce_sweep, reverse_step, power_ramp

In the macro fixture the detector enables the comparator by itself, and the
comparator's start-up hold then keeps the switch open for up to 5.7 us. At tt, on
a falling ramp at code 0 (commit 883ae43, extracted core), EN rose 0.4 us after
VOUT reached 1.0 V and the switch closed at 6.5 us, so the conductance window from
14 to 15 us leaves about 8 us for the slower corners. The hold has not been checked
at ss_cold or ff_hot. A switch that is still open there fails the hold check
plainly.

The decks use Gear integration. With the trapezoidal rule the current of the
source that holds VHP carries an undamped alternating error of a few tenths of a
microamp after each edge, which exceeds half the closed current within about
0.4 mV of 0 V. The simulator's output is interpolated onto the tester's 50 ns grid,
because its own points crowd into each edge, where several samples would fall
inside the gate swing.

Run time
--------

One ramp of 186 us (core) or 196 us (macro) at tt took 2.3 to 3.6 s on the core
fixture and 3.3 to 4.8 s on the macro fixture, one ngspice process each with
num_threads=1, on a machine shared with other runs. The macro fixture costs 1.3 to
1.5 times the core fixture, so the harvester benches use it. A search of three to
five ramps adds 10 to 20 s to a harvester bench.

Results
-------

Every figure below is at tt on the extracted layout of path_core, from the code of
commit 883ae43. The earlier figures are from the CI run of commit e30f699, which
read the threshold where VSW crosses VOUT/2, interpolated across the edge.

.. list-table:: ``threshold``, 30 mismatch samples (``signoff sim signoff/aldharvest.toml threshold --corner tt``)
   :header-rows: 1

   * - Figure
     - Commit 883ae43
     - Commit e30f699
   * - ``trimmed_mv``
     - 6.86 to 13.32
     - 6.1 to 13.6
   * - ``untrimmed_mv``
     - -12.99 to 29.41, sigma 9.12
     - -13.8 to 30.9, sigma 9.6
   * - ``code``
     - -3 to +3
     -
   * - ``ramps``
     - 3 or 4
     -

.. list-table:: ``trim_span`` (``signoff sim signoff/path_core.toml trim_span --corner tt``)
   :header-rows: 1

   * - Figure
     - Commit 883ae43
     - Commit e30f699
   * - ``step_max_mv``
     - 6.80
     - 7.15
   * - ``range_up_mv`` / ``range_down_mv``
     - 45.7 / 47.2
     - 48.3 / 49.7
   * - ``hysteresis_min_mv``
     - 22.3
     -
   * - ``untrimmed_off_mv`` / ``untrimmed_on_mv``
     - 14.89 / 37.19
     -

The steps and ranges are shorter than before because the earlier reading took in
about half of the VRECT2 step at the edge. That step is about 11% of VRECT2 - VOUT,
so it grew with the code and lengthened each step by about 0.3 mV. The hysteresis
now reads 22.3 to 22.4 mV at every code, where the earlier reading gave values that
fell with the code. At code +7 the falling ramp read 60.56 mV at 37.55 us, VSW rose
between 37.60 and 37.65 us, and the pin then stood 6.7 mV higher.

The harvester bench ``pce_m8`` (``signoff sim signoff/aldharvest.toml pce_m8
--corner tt``, commit 883ae43, extracted path_core with the schematic netlists of
the other blocks) ran the search on the macro fixture. It read 14.89, 27.94 and
8.13 mV at codes 0, +2 and -1, within 0.003 mV of the core fixture's readings in
``trim_span``, chose code -1 after three ramps in about 12 s, and gave a PCE of
48.3% with no VSW edge in either start, as in the CI run of commit e30f699. The
whole bench took 11.7 minutes.
