# aldharvest

aldharvest is a dual-path 915 MHz RF energy-harvesting rectifier, a hard macro on SKY130
for the supply of a batteryless sensor tag. Two complementary cross-coupled rectifiers
share the differential RF input. The low-power rectifier drives VOUT directly. The wider
high-power rectifier charges its own node VRECT2, which reaches VOUT through a PMOS path
switch. A trimmed complementary common-gate comparator closes the switch while VRECT2 is
above VOUT and opens it as VRECT2 falls, before the current reverses. A diode-stack
voltage detector with a Schmitt output on VOUT enables the comparator once VOUT is high
enough for the path to matter.

```
 source 50 ohm -> L-match -> lattice balun ==rfp/rfn==+==> lp_rectifier -------------------+--> vout -> 15 kohm || 100 pF
 (board, inductors of Q 30)                           |                                    |
                                                      +==> hp_rectifier --vrect2--+-- path_switch --> vhp (joined to vout)
                                                                       | Cstore   |      ^ vsw
                                                                                  |   driver <-- comparator <-- iref, trimp[2:0], trimn[2:0]
                                                                  vout --> detector ------------+ en
                                                                              ^ dis
```

## Results

The macro's datasheet is doc/datasheet.rst, with its plots, the tester procedure and
the Verilog-A model. Every figure below comes from one sign-off run of commit 4335e62
(`make signoff`, that is `signoff run` on signoff/aldharvest.toml and
signoff/path_core.toml, 18 minutes for the first on a shared 8-core machine). Every
harvester and core bench simulates the extracted layout of path_core (Magic, with wire
capacitance) and the schematic netlists of the other blocks (xschem leaves with the
kit's models and junction areas). Note that the sign-off report labels the figures of
the project's command benches "on the schematic" even when they ran on the extracted
core; tcl/netlist_source.tcl prints what each of them ran, and CI runs it. Every row
of the specification is met at every corner. The run's verdict on
signoff/aldharvest.toml was FAIL only because twelve rows that signoff/pending still
listed were met; that list was then brought up to date. signoff/path_core.toml passed
DRC, LVS, trim_span and both planted faults, and the planted detector fault was caught.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pce_m8_typical (PCE at -8 dBm) | at least 30% | 48.1% | | |
| pce_m13 (PCE at -13 dBm) | at least 15% | 31.0% | 23.5% | 37.0% |
| pce_m8 | at least 15% | 48.1% | 51.7% | 42.0% |
| pce_m5 (lower of the two starts) | at least 15% | 34.5% | 38.2% | 29.7% |
| vpair_m5 (largest terminal-pair voltage) | at most 1.95 V | 1.67 V | 1.74 V | 1.58 V |
| reverse_charge (after -5 to -13 dBm) | at most 5% | 0.0% | 0.0% | 0.4% |
| vpair_step | at most 1.95 V | 1.66 V | 1.74 V | 1.58 V |
| threshold_trimmed, 30 samples | 5 to 15 mV | 6.36 to 12.31 mV | | |
| threshold_untrimmed, 30 samples | printed | -5.21 to 28.16 mV, sigma 9.16 mV | | |
| trim_step | at most 8 mV | 6.59 mV | 7.09 mV | 6.09 mV |
| trim_range_up | at least 40 mV | 45.5 mV | 48.9 mV | 41.5 mV |
| trim_range_down | at least 40 mV | 45.8 mV | 49.0 mV | 42.2 mV |
| quiescent (worst of codes -7, 0, +7) | at most 600 nA | 529 nA | | |
| cold_start (VOUT through 0.2 V) | at most 3 us | 1.17 us | 1.53 us | 0.80 us |
| model_pce_m8 (model against transistors at -8 dBm) | at most 3 points | 0.67 | 0.79 | 0.81 |
| pce_m16_typical (stretch) | at least 20% | 14.4% (missed) | | |
| pce_peak_typical (stretch) | at least 40% | 48.1% at -8 dBm, over pce_sweep's starts | | |

The same run gave these figures of the project's own rows.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| network_efficiency (into the fitted load) | at least 75% | 78.7% | 78.7% | 78.7% |
| rectifier_efficiency (at the -8 dBm point) | at least 48% | 64.0% | 67.3% | 54.7% |
| rectifier_input_capacitance | at most 300 fF | 18.7 fF | 17.4 fF | 20.4 fF |
| hp_reverse_current (VRECT2 at 1.25 V, -13 dBm) | printed | 26.9 uA | 10.6 uA | 64.4 uA |
| core_turnoff_delay (10 mV below the corner's own threshold) | at most 400 ns | 290 ns | 309 ns | 260 ns |
| core_supply (enabled, closed, code 0) | at most 400 nA | 311 nA | 303 nA | 340 nA |
| comparator_floor | printed | 0.66 V | 0.70 V | 0.62 V |
| supply_threshold_low / high (floor, 0.8, 1.0, 1.2, 1.5 V) | 5 to 15 mV | 10.75 / 11.57 mV | 10.63 / 10.80 mV | 10.01 / 11.44 mV |
| supply_edges (every ramp) | exactly 1 | 1 | 1 | 1 |
| supply_turnoff_floor / 1v5 | at most 400 ns | 349 / 250 ns | 392 / 260 ns | 304 / 230 ns |
| supply_turnon_floor / 1v5 (100 ns after a turn-off) | at most 400 ns | 201 / 210 ns | 272 / 210 ns | 178 / 210 ns |
| below_floor_reverse (VOUT 100 mV under the floor) | at most 1 pC | 0.0035 pC | 0.0002 pC | 0.35 pC |
| detector_trip_up | 0.65 to 0.85 V | 0.819 V | 0.834 V | 0.797 V |
| detector_trip_down | at least 0.55 V | 0.697 V | 0.720 V | 0.665 V |
| detector_hysteresis | at least 100 mV | 121 mV | 114 mV | 132 mV |
| detector_current (VOUT 1.0 V) | at most 50 nA | 4.2 nA | 0.65 nA | 41.1 nA |
| detector_fall_vout (VOUT at the EN edge, 2 us fall) | at least 0.70 V | 0.835 V | 0.694 V (pending) | 0.771 V |
| detector_off_start_edges / vout | 1, at least 0.65 V | 1, 0.908 V | 1, 0.956 V | 1, 0.836 V |
| well_forward_cold_start / m5_start / m5 | at most 300 mV | 0.26 / 1.7 / 0.90 mV | 0.09 / 6.5 / 0.76 mV | 3.4 / 5.6 / 1.3 mV |
| reverse_long (step to 8 us after it) | at most 5% | 0.0004% | 0.0% | 0.4% |
| disable_release | at most 1 us | 21 ns | 66 ns | 14 ns |
| missing_iref_open | at least 90% | 100% | 100% | 100% |
| vsw_edges at -8 and -5 dBm, both starts | zero | 0 | 0 | 0 |
| trim_bias_step_min / max (the cell alone, not wired) | 5.72 to 8 mV | 6.25 / 6.73 mV | 5.89 / 6.15 mV | 7.01 / 7.69 mV |

At -5 dBm and ss_cold both starts now settle at 38.2% with no VSW edge, with VOUT at
1.35 V and 30 mV across the closed switch. The comparator compares the currents of its
two halves through a mirror, and only its diodes sit behind the trim resistors, so
its trimmed threshold stays within 10.0 to 11.6 mV from each corner's floor to 1.5 V
(note path_core). The floor is the lowest VOUT at which the threshold, the edge count
and the turn-off delay hold at codes -7, 0 and +7.

After the step to -13 dBm the detector opens the switch at every corner
(`opened_by` 2). EN falls 1.44, 2.85 and 1.11 us after the step, at VOUT 0.764, 0.618
and 0.760 V at tt, ss_cold and ff_hot. At ss_cold that is under the comparator's floor,
where the comparator opens the switch early rather than late (below_floor), and the
reverse charge stays zero.

At -8 dBm, tt, the network delivers 119 uW of the available 158 uW to the RF pins, the
path carries 42.5 uA with a mean drop of 34 mV across the switch, and VOUT settles at
1.07 V. The typical sweep (pce_sweep) gives 14.4%, 31.0%, 39.6%, 48.1% and 34.5% at
-16, -13, -10, -8 and -5 dBm. At -10 dBm and tt the transistors have two settled
states. From a cold start, or from any start below the detector's upper trip, VOUT
does not reach that trip on the low-power path alone and the path stays open: 39.6%,
from pce_sweep's start at VOUT 0.80 V. Once VOUT has been above the trip the path
closes: 53.7% on the extracted core in the datasheet's model table
(`make model-sweep`, commit 85aa27c, with an earlier comparator and detector).
The Verilog-A model gives 48.8%, 52.5% and 42.8% at -8 dBm against the transistors'
48.1%, 51.7% and 42.0% (model_pce).

Recorded runs stand outside CI, each described in its note under doc/notes or in the
datasheet, with its open items in signoff/pending: the corner crossings (`make
crossings`), the slow power ramp (`make power-ramp`), the model's sweep and trim
(`make model-sweep`, `make model-trim`) and the datasheet's plots (`make plots`). The
crossings of commit 133de1b hold the threshold at every crossing from the detector's
lower trip to 1.45 V with one VSW edge on every ramp, but the trim step reaches
8.46 mV at ff, 70 C and high passives. At ss, 0 C and low passives the step shrinks to
5.06 to 5.62 mV, so the trim range falls short of 40 mV each way (the crossings run
reads only the steps around the code and gives no figure for the range), and the
comparator's floor rises to 0.77 V (note Corner crossings). The power ramp and the
model's sweep and trim recorded in the project are of earlier commits, before this
comparator.

## Pins

| pin | direction | use |
|---|---|---|
| rfp, rfn | input | differential RF from the balun |
| vout | output | harvested supply, also the supply of detector, comparator and driver |
| vhp | output | drain of the path switch, joined to vout outside the macro |
| vrect2 | test | output of the high-power rectifier, forced by the tester during the trim ramp |
| iref | input | 100 nA reference current, sunk to vss |
| trimp[2:0], trimn[2:0] | input | static trim code in the vout domain |
| dis | input | high holds comparator and driver off and the switch gate at vout |
| vss | ground | |

The trim code k runs from -7 (TRIMN = 7) to +7 (TRIMP = 7). A positive code raises the
comparator's thresholds by about 7 mV a step.

## Blocks

| cell | source | content |
|---|---|---|
| lp_rectifier | xschem/lp_rectifier.sch | cross-coupled rectifier, nfet_01v8_lvt 2 um and pfet_01v8 4 um, 1 pF MIM couplers |
| hp_rectifier | xschem/hp_rectifier.sch | the same at twice the width, 2 pF couplers |
| detector | xschem/detector.sch | pfet_01v8_hvt pull-up against three cascoded sink copies of a three-diode NMOS stack, a switched sink of twenty units for the hysteresis while off, Schmitt trigger, DIS gating |
| comparator | xschem/comparator.sch | four lvt PMOS common-gate devices, a diode and a signal device on each input, with the two halves' currents compared through an lvt mirror; trim and hysteresis legs on 1.3 Mohm res_high_po chains in series with the diodes only; feed-forward MIMs from each input to its diode's gate; start-up hold with start-up sinks |
| driver | xschem/driver.sch | three tapered inverters on VOUT, lvt in the first two stages and beside the last PMOS, the last on an EN-gated foot, and an lvt pull-up that holds VSW at VOUT while EN is low |
| path_switch | xschem/path_switch.sch | pfet_01v8_lvt 16/0.5 with a bulk selector and a well tie to VRECT2 while closed |
| trim_bias | xschem/trim_bias.sch | PTAT unit current for the comparator's trim legs: a subthreshold beta multiplier over a res_high_po resistor with a self-cascoded lvt mirror and a start-up kick; not yet wired into the comparator |
| path_core | spice/path_core.spice | comparator, driver and switch; drawn by layout/path_core.tcl |
| aldharvest | spice/aldharvest.spice | the macro, with Cstore and estimated wire loads |

Block notes are in doc/notes/, and the design review table is doc/design_review.rst.

## Board network

The benches drive an ideal sine through 50 ohm into a lumped L-match and a lattice LC
balun (benches/board.spice). Each inductor carries a series resistance of omega L / 30 at
915 MHz, and capacitors are ideal board parts. The network was tuned once at -8 dBm, tt,
for the rectifiers' fitted input (rect_fit) and the estimated pin loads, maximising the
worst efficiency over the fitted resistance at 0.8, 1 and 2 times and the capacitances at
0.85, 1 and 1.15 times. It is kept for every power and corner.

| part | value |
|---|---|
| L-match series inductor | 14.4 nH |
| L-match shunt capacitor | 1.04 pF |
| balun inductors (source to rfp, ground to rfn) | 143 nH |
| balun capacitors (source to rfn, ground to rfp) | 83.9 fF |

## Benches

Every bench runs under `signoff`, at tt, ss_cold (ss, 0 C) and ff_hot (ff, 70 C) unless
its row names fewer corners. The harvester benches are Tcl command benches over the
library in tcl/, and the rest are plain ngspice decks in benches/.

| bench | what it runs |
|---|---|
| pce_m13, pce_m8, pce_m5, pce_m16 | trim search, then the harvester at one power from a settled start with the path closed; at -8 and -5 dBm a second start with DIS holding the path open while VOUT rises from below its low-power-path value. Prints PCE (the lower of the two starts), the power at the RF pins, VSW edges and the mean VRECT2 - VOUT over the last two 200-cycle windows, and the largest device terminal-pair voltage. A run whose two windows' VOUT^2 means differ by more than 0.2% fails |
| pce_sweep | the same at -16, -13, -10, -8 and -5 dBm, tt, and the peak |
| reverse_step | trim search, a settled start at -5 dBm, then a step to -13 dBm with a 5 ns envelope edge; reverse over forward path charge in the 1 us windows either side. The run goes on for 8 us after the step and also prints whether the switch opens, which block opened it (`opened_by`: 1 the comparator, 2 the detector, 0 none), the reverse charge over the whole 8 us and, where EN falls, the time from EN to VSW |
| disable | detector and path_core, no RF, code 0: VRECT2 80 mV above VOUT behind 1.5 kohm holds the switch closed while VOUT falls from 1.0 V at 10 mV/us to 0.75 V and then at 0.12 mV/us, the rate of detector_trip, to 0.45 V; the time from EN falling to VSW rising, both through VOUT/2, and VOUT where EN falls. It fails if EN never falls or the switch never opens |
| missing_iref | detector and path_core with the iref pin open, DIS low, VOUT at 1.0 V: VRECT2 ramped at 1 mV/us from VOUT - 80 mV to VOUT + 100 mV and back through 100 ohm; the lowest VSW as a share of VOUT. It stops unless EN stays high over both ramps |
| threshold | trim search on path_core alone, VOUT at 1.0 V and VRECT2 ramped at 1 mV/us; 30 mismatch samples at tt |
| trim_span | both thresholds at all 15 codes, falling and rising ramps |
| quiescent | detector and path_core at VOUT 1.0 V, VRECT2 held at 0.95 V, no RF, codes -7, 0 and +7; the current from both held supplies, IREF included |
| cold_start | the harvester from 0 V at -13 dBm with DIS tied to VOUT |
| well_start | the harvester from 0 V at -5 dBm with DIS tied to VOUT, for the switch's well |
| rect_fit | both rectifiers at the -8 dBm operating point, fitted to a parallel R and C |
| rectifier_fit | each rectifier alone on a grid of pin amplitude and VOUT, fitted to the envelope model in model/rectifier.va; prints the parameters, the fit errors over the grid and the compiled module's errors at off-grid points, the first being the rect_fit operating point |
| network_only | the board network into that fitted load |
| hp_reverse | hp_rectifier's reverse current with VRECT2 held at 1.25 V under -13 dBm drive |
| path_core_delay | path_core's turn-off and turn-on thresholds at code 0 on the trim_span ramp, then VRECT2 from 10 mV above the turn-on threshold stepped to 10 mV below the turn-off threshold; the turn-off delay and the supply current |
| comparator_supply | path_core alone: trim search at VOUT 1.0 V, the comparator's floor (bisection on a 10 mV grid from 0.3 to 1.0 V, codes -7, 0 and +7: one VSW edge on a turn-off ramp, threshold within 5 mV of the code's own at 1.0 V, turn-off delay at most 400 ns), then with the code found the turn-off threshold and VSW edges at the floor, 0.8, 1.0, 1.2 and 1.5 V, and at the floor and 1.5 V the turn-off delay and the turn-on delay after VRECT2 returns 100 ns later to 20 mV above the turn-on threshold |
| below_floor | path_core alone, the same trim search and floor search, then VOUT 100 mV below the floor with EN high and VRECT2 ramped through 100 ohm at 10 mV/us from 80 mV above to 80 mV below VOUT; reverse and forward charge over the ramp and VSW's range |
| detector_trip | the detector's trips on a slow VOUT ramp, the sense currents there, its current and DIS |
| detector_fall | the detector's lower trip on the slow ramp, then VOUT behind 15 kohm falling from 1.35 V towards 0.50 V with a 2 us time constant; VOUT at the EN edge and the lag, and the supply at 1.5 V |
| trim_bias_start | trim_bias with 15 unit sinks, each through a 4 x 165 um string, enabled twice from zero current at the cell's floor, at vdd and at 1.5 V; the step, the unit current, the time to within 5%, and the supply current enabled and disabled (doc/notes/trim_bias.rst) |
| off_start | the harvester from 0 V at -8 dBm with DIS low for 10 us; EN edges, and the time and VOUT of the EN rise |
| model_pce | trim search, the block benches and the fit of the Verilog-A model, then the model harvester and the transistor harvester at -8 dBm with the code found; PCE of both and `error_pts`, their difference (doc/notes/model.rst) |

The trim search is the production tester's procedure (tcl/tester.tcl, note Production
tester trim). It holds VOUT and VHP, ramps VRECT2 through 100 ohm and reads the switch
from the VHP current alone, on path_core for the core benches and on the whole macro
through its pins for the harvester benches. It measures codes 0 and +2, estimates the
code from the step between them and walks until the 10 mV target is bracketed. Only the
sources' values change between ramps, so every ramp of a sample sees the same mismatch,
and it fails on any ramp with no edge or more than one, or on a non-monotonic step.

## Building and checking

The project needs make, tclsh with tcllib, ngspice, OpenVAF, xschem, Magic, Netgen,
KLayout with its Python module (for the layout picture), the SKY130 kit under PDK_ROOT,
and the sign-off command `signoff`, which judges every row of the specification. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. `make plots` also needs
python3 with venv, and installs matplotlib from PyPI into build/plotenv; CI does not
draw plots.

| command | what it does |
|---|---|
| `make` | netlists every xschem leaf and builds the cell netlists in build/netlist |
| `make layout` | draws path_core in Magic and writes build/layout/path_core.gds |
| `make osdi` | compiles every model/*.va with OpenVAF into build/osdi |
| `make picture` | redraws the layout picture in doc/ from that GDS |
| `make test` | runs the project's own tests, then `signoff run` on signoff/aldharvest.toml and signoff/path_core.toml |
| `make sweep` | prints the typical PCE against input power |
| `make bench BENCH=pce_m8 CORNER=tt` | one bench at one corner while designing |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (records/crossings.toml), outside CI; see the crossings note |
| `make model-sweep` | the Verilog-A model's PCE from -20 to -5 dBm in 1 dB steps at every corner, with its parameters fitted at that corner, and at tt the transistor harvester at the powers of pce_sweep for the run-time ratio (records/model.toml); writes doc/tables/model_sweep.csv, outside CI |
| `make model-trim` | the transistor and model turn-off thresholds at all 15 codes at every corner; writes doc/tables/model_trim.csv, outside CI |
| `make pce-table RUN=folder RUN_COMMIT=id` | the transistor PCE of a sign-off run folder into doc/tables/pce_transistor.csv |
| `make plots` | the datasheet's plots in doc/ from those tables and from a cold start and a power step simulated at tt |
| `make power-ramp` | the harvester on a slow input ramp from -13 to -5 dBm and back at tt, ss_cold and ff_hot (records/power_ramp.toml), about an hour on three cores, outside CI; see the power ramp note |

`.ci/run` installs what is missing, runs `make test` and prints its wall time.
Open items are listed in signoff/pending, which the sign-off run prints.
