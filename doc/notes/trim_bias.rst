Trim bias
=========

Each trim step of the comparator is one unit current through the 660 kohm
res_high_po string in series with a common-gate source. With the unit copied from
the fixed 100 nA IREF the step follows the resistor corner, from 5.5 mV at ss, 0 C
and low passives to 8.8 mV at ff, 70 C and high passives (note Corner crossings).
``trim_bias`` makes the unit current from a difference of two gate-source drops
across a res_high_po resistor of the same kind and width, so the resistor corner
cancels and the step keeps the spread of absolute temperature, 343 / 273 = 1.26
from 0 C to 70 C. Seven steps must reach 40 mV and none may exceed 8 mV, so every
step must lie between 5.72 and 8.0 mV. The cell is not yet wired into the
comparator.

Circuit
-------

The core is a self-biased beta multiplier in weak inversion. The reference branch
is one trim unit (nfet_01v8, W 1, L 4) connected as a diode, and its gate is the
output ``vbt``. The other branch holds eight such units in parallel with their
sources on the setting resistor, 44 segments of 165 um at W 0.35. A pfet_01v8_lvt
mirror forces equal currents in both branches. With the bulks on vss the drop
across the setting resistor is UT ln 8 in deep weak inversion, and the step is that
drop times 4 / 44, the ratio of the trim string to the setting resistor.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vout
     - supply
     - VOUT, the only supply
   * - en, en_b
     - input
     - enable and its complement, in the VOUT domain
   * - vbt
     - output
     - gate line of the trim units (nfet_01v8, W 1, L 4, sources on vss); each
       unit on it sinks one unit current. Held at vss while disabled
   * - vss
     - supply
     - ground

Three details keep the unit current independent of VOUT:

- The eight units sit under an lvt cascode (MNC2, W 4, L 1) whose gate is ``vbt``,
  so their drains stay near 0.15 V.
- Each side of the mirror is self-cascoded: a W 4 L 8 top device runs at a few tens
  of mV, and a W 20 L 0.5 device below it with the same gate takes the VOUT swing. A plain lvt mirror at L 8 moved the unit current
  by 3.6% per 0.5 V of VOUT, and L 16 was no better in the kit's model.
- The reference unit's drain is held one gate drop below VOUT by MNC1 (nfet_01v8,
  W 1, L 1, gate on VOUT), up to the level of ``vbt``. The trim units sit with their
  drains near VOUT and gain about 12% per volt of drain voltage at L 4. At the floor
  the reference then runs near 0.1 V of drain voltage and the sinks near 0.5 V,
  which raises the step there and cancels part of the sinks' own gain over VOUT.

While disabled, MNOFF holds ``vbt`` at vss, MPOFF holds the mirror gates at VOUT,
and an lvt header (W 2, L 2, gate on en_b) opens the mirror's supply. The disabled
cell draws at most 0.16 nA in the runs below.

The core has a stable state at zero current, so every enable starts it with a kick.
While disabled, ``kick`` is precharged to VOUT. When EN rises, MNS (lvt, W 0.42,
L 2) pulls the mirror gates down, and its current returns through MNSE and the
setting resistor, which limits it to tens of nA. Once the core runs, one unit copy
(MNK) discharges ``kick`` and then holds it at vss. After the start MNS carries
0.2 pA at ff and 70 C against a unit current of 12 nA, and the final step agrees
within 0.1% with that of the earlier kick returned to vss, so the start-up leaves no
current in the core.

Sizing
------

- K = 8 gives 49 mV of UT ln K at 0 C, large against the offsets of the units.
- The drop across the setting resistor, eleven times the step, is 65 mV at ss and
  0 C and 80 mV at ff and 70 C, against 49 and 61 mV for UT ln 8, because the reference unit at
  8 to 13 nA is not deep in weak inversion. The excess is nearly the same fraction
  at both ends, so the step keeps its temperature ratio, and the 44 segments were
  set by simulation to centre the step in the 5.72 to 8.0 mV window.
- The step stays within 5% of its value at 1.0 V down to 0.65 V at ss and 0 C,
  0.60 V at tt and 0.55 V at ff and 70 C (probed local runs of the cell before the
  start-up change, which does not move the final step). The testbench takes
  0.70 V at ss as the cell's floor. Below it the mirror output has less than about
  0.1 V above ``vbt``, which is the gate drop of a trim unit at its own current
  (0.52 V at ss and 0 C, 0.48 V at tt, 0.43 V at ff and 70 C).
- The cell draws two unit currents, 15 to 23 nA enabled.

Testbench
---------

``trim_bias_start`` (benches/trim_bias_start.sp) runs four copies of the cell side
by side, each on its own VOUT level and each loaded by 15 trim units (the legs at
full code and the hold unit). Each unit draws from VOUT - 50 mV through its own
string of four 165 um res_high_po segments at W 0.35, the comparator's string, so
the drop across it is the step with the passive corner acting on both. EN starts
low with the cell at zero current, rises with a 20 ns edge at 20 us, falls at 80 us
and rises again at 100 us, and the run ends at 160 us.

.. list-table:: VOUT levels
   :header-rows: 1

   * - Level
     - 0 C (ss)
     - 27 C (tt)
     - 70 C (ff)
     - Use
   * - cmp
     - 0.60 V
     - 0.50 V
     - 0.42 V
     - the comparator's floor as first estimated; printed only
   * - lo
     - 0.70 V
     - 0.60 V
     - 0.55 V
     - the cell's own floor
   * - mid
     - vdd (1.0 V)
     - vdd
     - vdd
     -
   * - hi
     - 1.5 V
     - 1.5 V
     - 1.5 V
     - top of the range

The floors are chosen by the corner's temperature, which separates ss, tt and ff
in every configuration that runs the deck. The step of each enable is the mean drop
of the 15 strings over the last 2 us of its window, and the start time is the last
moment the mean drop was outside 5% of that value. A mean step under 1 mV counts as
no start, and the deck quits with an error unless both enables at lo, mid and hi
start, or when one of its measures fails. The supply current is averaged over the
last 2 us of the first window, and the disabled current over the 2 us before each
enable.

.. list-table:: Rows (signoff/aldharvest.toml and records/crossings.toml)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - trim_bias_step_min
     - ``step_min_mv``, smallest mean step over lo, mid, hi and both enables
     - at least 5.72 mV
   * - trim_bias_step_max
     - ``step_max_mv``, largest of the same
     - at most 8.0 mV
   * - trim_bias_starts
     - ``starts``
     - exactly 6
   * - trim_bias_start_time
     - ``start_us``, longest time from EN rising to within 5%
     - at most 50 us
   * - trim_bias_supply
     - ``idd_max_na``
     - at most 30 nA
   * - trim_bias_disabled_supply
     - ``idd_off_max_na``
     - at most 1 nA

The supply rows are in the sign-off configuration only. ``sink_min_mv``,
``sink_max_mv`` and ``step_mv_cmp`` are printed as stretch rows.

Results
-------

Run: ``signoff sim signoff/aldharvest.toml trim_bias_start`` at tt, ss_cold and
ff_hot and ``signoff sim records/crossings.toml trim_bias_start`` at
ss_cold_rclow, ff_hot_rchigh and ff_hot_low, at commit d5bbfcb, on the schematic.
Every row is met at all six corners. Over the six corners and the three gated
levels the step runs from 5.89 mV (ss_cold, 1.0 V) to 7.69 mV (ff_hot and
ff_hot_low, 1.5 V), a spread of 1.31 to 1 against the 1.40 allowed. Both enables
gave the same final step to within 0.1%.

.. list-table:: Per corner and level (t95 is the time from EN rising to within 5%, first and second enable)
   :header-rows: 1

   * - Corner
     - VOUT
     - Unit current
     - Step
     - t95
     - Supply
     - Disabled
   * - tt
     - 0.60 V
     - 9.47 nA
     - 6.25 mV
     - 43.9, 39.3 us
     - 18.0 nA
     - 0.084 nA
   * - tt
     - 1.00 V
     - 9.67 nA
     - 6.38 mV
     - 19.6, 18.8 us
     - 18.2 nA
     - 0.057 nA
   * - tt
     - 1.50 V
     - 10.19 nA
     - 6.73 mV
     - 16.2, 15.6 us
     - 18.3 nA
     - 0.058 nA
   * - ss_cold
     - 0.70 V
     - 8.24 nA
     - 5.92 mV
     - 43.0, 36.2 us
     - 15.5 nA
     - 0.082 nA
   * - ss_cold
     - 1.00 V
     - 8.20 nA
     - 5.89 mV
     - 23.6, 22.5 us
     - 15.3 nA
     - 0.037 nA
   * - ss_cold
     - 1.50 V
     - 8.56 nA
     - 6.15 mV
     - 20.1, 19.4 us
     - 15.3 nA
     - 0.039 nA
   * - ff_hot
     - 0.55 V
     - 11.76 nA
     - 7.01 mV
     - 34.5, 34.0 us
     - 22.7 nA
     - 0.145 nA
   * - ff_hot
     - 1.00 V
     - 12.25 nA
     - 7.31 mV
     - 16.0, 15.0 us
     - 23.1 nA
     - 0.157 nA
   * - ff_hot
     - 1.50 V
     - 12.90 nA
     - 7.69 mV
     - 11.7, 11.1 us
     - 23.2 nA
     - 0.163 nA
   * - ss_cold_rclow
     - 0.70 V
     - 11.08 nA
     - 5.96 mV
     - 36.5, 30.1 us
     - 20.8 nA
     - 0.086 nA
   * - ss_cold_rclow
     - 1.00 V
     - 11.07 nA
     - 5.95 mV
     - 18.0, 17.0 us
     - 20.7 nA
     - 0.037 nA
   * - ss_cold_rclow
     - 1.50 V
     - 11.51 nA
     - 6.19 mV
     - 13.6, 12.6 us
     - 20.7 nA
     - 0.039 nA
   * - ff_hot_rchigh
     - 0.55 V
     - 8.85 nA
     - 7.06 mV
     - 40.9, 40.3 us
     - 17.0 nA
     - 0.147 nA
   * - ff_hot_rchigh
     - 1.00 V
     - 9.13 nA
     - 7.28 mV
     - 21.1, 20.2 us
     - 17.2 nA
     - 0.157 nA
   * - ff_hot_rchigh
     - 1.50 V
     - 9.63 nA
     - 7.67 mV
     - 18.4, 18.0 us
     - 17.3 nA
     - 0.163 nA

ff_hot_low is the sign-off ff_hot and gave the same figures. The unit current
follows the resistor corner (8.2 nA at ss_cold against 11.1 nA at ss_cold_rclow)
while the step does not (5.89 and 5.95 mV at 1.0 V).

At the comparator's floor as first estimated, the cell is below its own floor:

.. list-table:: The cmp level
   :header-rows: 1

   * - Corner
     - VOUT
     - Step, second enable
     - Step, first enable
   * - tt
     - 0.50 V
     - 3.92 mV
     - 0.95 mV, not settled within 60 us
   * - ss_cold
     - 0.60 V
     - 4.86 mV
     - 2.46 mV, not settled
   * - ff_hot
     - 0.42 V
     - 3.18 mV
     - 2.83 mV
   * - ss_cold_rclow
     - 0.60 V
     - 4.38 mV
     - 3.64 mV
   * - ff_hot_rchigh
     - 0.42 V
     - 3.42 mV
     - 2.12 mV, not settled

Start-up
--------

The waveforms below come from a copy of the tt run of d5bbfcb with probes added.
EN rises at 20 us. At 1.0 and 0.6 V the step rises from below and never passes its
final value. At 1.5 V it peaks at 13.0 mV, twice its final value, about 2 us after
EN, falls below its final value within 4 us and then rises to it. The second enable
follows the first, and at 0.6 V it settles 4.6 us sooner (39.3 against 43.9 us).
When EN falls at 80 us the step is gone within 1 us at 1.0 and 1.5 V and within
5 us at 0.6 V.

.. list-table:: Mean step after the first enable at tt
   :header-rows: 1

   * - Time after EN
     - 0.60 V
     - 1.00 V
     - 1.50 V
     - ``kick`` (1.00 V)
   * - 1 us
     - 0.00 mV
     - 0.00 mV
     - -0.28 mV
     - 0.77 V
   * - 2 us
     - 0.00 mV
     - -0.04 mV
     - 11.0 mV
     - 0.77 V
   * - 4 us
     - 0.00 mV
     - 0.03 mV
     - 5.91 mV
     - 0.92 V
   * - 5 us
     - 0.00 mV
     - 4.09 mV
     - 4.40 mV
     - 0.03 V
   * - 10 us
     - -0.01 mV
     - 3.68 mV
     - 5.14 mV
     - 0.00 V
   * - 15 us
     - -0.03 mV
     - 5.32 mV
     - 6.26 mV
     - 0.00 V
   * - 20 us
     - 0.52 mV
     - 6.10 mV
     - 6.62 mV
     - 0.00 V
   * - 30 us
     - 2.11 mV
     - 6.37 mV
     - 6.72 mV
     - 0.00 V
   * - 40 us
     - 5.40 mV
     - 6.38 mV
     - 6.73 mV
     - 0.00 V
   * - 60 us
     - 6.25 mV
     - 6.38 mV
     - 6.73 mV
     - 0.00 V

At the floor the kick acts slowly, because the kick device's gate sits at only
0.6 V, and the step stays near zero for 18 us before it rises.

Mismatch
--------

``signoff sim signoff/aldharvest.toml trim_bias_start --corner tt --samples 10`` at
d5bbfcb (schematic) gave a mean step at 1.0 V of 5.74 to 7.73 mV (standard deviation
0.59 mV, 9%), at 0.6 V of 5.06 to 8.18 mV (0.79 mV) and at 1.5 V of 5.81 to
7.72 mV (0.48 mV). Single sinks ranged from 4.61 to 9.02 mV. The reference is one
trim unit, so its own offset moves every sink, where the comparator's reference is
ten units. Ten samples are too few for a yield, but the window of 5.72 to 8.0 mV
is only about four such deviations wide before the corners take their share, so
the cell as drawn would fail on many parts. In one sample the supply at 0.6 V was still 1.44 nA 18 us after EN fell, and
it was 5 pA before the first enable of the same sample.

Design failures
---------------

- **Resistor on the diode side.** The first core had the eight units diode
  connected above the setting resistor and the single unit as the copy. Its
  operating point is unstable, and it latched with ``vbt`` at VOUT and several uA
  drawn. The resistor belongs on the copying side.
- **VOUT moved the unit current.** With a plain lvt mirror at L 4 and the eight
  units' drains on the mirror, the step rose 13 to 18% from 1.0 to 1.5 V. The lvt
  cascode on the eight units and the self-cascoded mirror took the core's share
  to 0.3%.
- **The sinks' own drain gain.** The trim units gain about 12% per volt of drain
  voltage, and their drains follow VOUT while the reference's drain sat at its
  gate drop. This alone spread the step 10% over VOUT. MNC1 now lowers the
  reference's drain at the floor, and the spread over VOUT at one corner fell from
  1.13 to 1.17 to 1.05 to 1.10.
- **Header and kick switch.** A pfet_01v8 header did not let the cell start at the
  floors first tried (0.60, 0.50 and 0.42 V), and an lvt header of W 4, L 0.35 drew 1.8 nA while disabled at ff and
  70 C. The kick's enable switch as a standard nfet_01v8 did not start the cell at
  0.6 V at ss and 0 C. Both are now lvt, the header at L 2.
- **Start-up overshoot.** With the kick current returned to vss, the step peaked
  at 17 to 33 times its final value at 1.0 V and reached 1.04 V across the string
  at 1.5 V and ff, 70 C (probed local runs), and the approach from above took 10 to
  18 us. A hold discharged by one unit copy would have ended inside that peak.
  Returned through the setting resistor the kick current is limited to tens of nA;
  the start is now from below at 0.6 and 1.0 V, and the start time rose to at
  most 44 us.
- **Reference as nine units.** Three in series and three in parallel would cut the
  reference's offset to a third, but the stack is not a copy of one L 4 unit: with
  the mirror's top devices at W 8, L 16 as well, the step at tt fell 15% at 1.5 V
  and 29% at the floor (probed local run). It was not kept.

Open items
----------

- The reference's mismatch (above) needs a reference of several units at the
  unit's current density, within the 30 nA budget.
- The cell's floor is 0.70 V at ss and 0 C, above the detector's lower trip of
  0.639 V measured at ss_cold (note Corner crossings), and above the comparator's
  floor as first estimated at every corner.
- The comparator's hold is discharged by one unit copy about 2 us after the bias is
  up, while the step reaches 95% only 11 to 44 us after EN. The hold must last
  until then.
- The unit current is 8.2 to 12.9 nA instead of 10 nA, so only the trim legs and
  the hold unit may take ``vbt``.
- Not run: the comparator with the cell, trim_span and the crossings' trim at the
  code found, any layout or extraction, and ``make signoff``.
