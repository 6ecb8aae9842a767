# aldharvest

aldharvest is a dual-path 915 MHz RF energy-harvesting rectifier, a hard macro on SKY130
for the supply of a batteryless sensor tag. Two complementary cross-coupled rectifiers
share the differential RF input. The low-power rectifier drives VOUT directly. The wider
high-power rectifier charges its own node VRECT2, which reaches VOUT through a PMOS path
switch. A trimmed complementary common-gate comparator closes the switch while VRECT2 is
above VOUT and opens it as VRECT2 falls, before the current reverses. A diode-stack
voltage detector with a Schmitt output on VOUT powers the comparator only when VOUT is
high enough for the path to matter.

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
the Verilog-A model. Every figure below comes from one run of `.ci/run` on a clean
clone of commit 71943b1 (`signoff run signoff/aldharvest.toml`, 35 minutes on 8
cores). Every harvester bench simulates the extracted layout of path_core (Magic, with
wire capacitance) and the schematic netlists of the other blocks (xschem leaves with
the kit's models and junction areas). Figures of benches that use path_core are
therefore from the extracted core. Note that the sign-off report labels the figures of
the project's command benches "on the schematic" even when they ran on the extracted
core. The verdict was SIGNOFF OPEN with 31 of 37 spec items met: the failed items are
pce_m5 at ss_cold and the five rows that come from the same run, which gave no figure
because the start with the path held open does not settle there (below), all listed
in signoff/pending. The planted detector fault was caught. In the same CI run `signoff
run signoff/path_core.toml` gave SIGNOFF PASS (DRC, LVS, trim_span on the extracted
core, both planted faults caught).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pce_m8_typical (PCE at -8 dBm) | at least 30% | 48.3% | | |
| pce_m13 (PCE at -13 dBm) | at least 15% | 31.4% | 25.9% | 37.8% |
| pce_m8 | at least 15% | 48.3% | 52.0% | 42.2% |
| pce_m5 | at least 15% | 34.6% | no figure (pending) | 29.8% |
| vpair_m5 (largest terminal-pair voltage) | at most 1.95 V | 1.66 V | no figure | 1.58 V |
| reverse_charge (after -5 to -13 dBm) | at most 5% | 0.0% | 0.0% | 0.35% |
| vpair_step | at most 1.95 V | 1.70 V | 1.77 V | 1.58 V |
| threshold_trimmed, 30 samples | 5 to 15 mV | 6.86 to 13.32 mV | | |
| threshold_untrimmed, 30 samples | printed | -12.99 to 29.41 mV, sigma 9.12 mV | | |
| trim_step | at most 8 mV | 6.80 mV | 7.28 mV | 6.20 mV |
| trim_range_up | at least 40 mV | 45.7 mV | 48.7 mV | 42.0 mV |
| trim_range_down | at least 40 mV | 47.2 mV | 50.5 mV | 43.2 mV |
| quiescent (worst of codes -7, 0, +7) | at most 600 nA | 378 nA | | |
| cold_start (VOUT through 0.2 V) | at most 3 us | 1.17 us | 1.52 us | 0.81 us |
| model_pce_m8 (model against transistors at -8 dBm) | at most 3 points | 0.50 | 0.58 | 0.67 |
| pce_m16_typical (stretch) | at least 20% | 14.9% (missed) | | |
| pce_peak_typical (stretch) | at least 40% | 53.7% at -10 dBm | | |

The same run gave these block figures, which the project holds as its own rows.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| network_efficiency (into the fitted load) | at least 75% | 78.7% | 78.7% | 78.7% |
| rectifier_efficiency (at the -8 dBm point) | at least 48% | 64.0% | 67.3% | 54.7% |
| rectifier_input_capacitance | at most 300 fF | 18.7 fF | 17.4 fF | 20.4 fF |
| hp_reverse_current (VRECT2 at 1.25 V, -13 dBm) | printed | 26.9 uA | 10.6 uA | 64.4 uA |
| core_turnoff_delay (10 mV below the corner's own threshold) | at most 400 ns | 240 ns | 268 ns | 250 ns |
| core_supply (enabled, closed, code 0) | at most 400 nA | 267 nA | 259 nA | 276 nA |
| detector_trip_up (0.12 mV/us ramp) | 0.65 to 0.85 V | 0.809 V | 0.832 V | 0.795 V |
| detector_trip_down | at least 0.55 V | 0.665 V | 0.639 V | 0.678 V |
| detector_hysteresis | at least 100 mV | 144 mV | 193 mV | 117 mV |
| detector_current (VOUT 1.0 V) | at most 50 nA | 4.2 nA | 0.63 nA | 38.1 nA |
| detector_off_start_edges (-8 dBm from 0 V, DIS low) | exactly 1 | 1 | 1 | 1 |
| detector_off_start_vout (VOUT as EN rises) | at least 0.65 V | 0.930 V | 0.967 V | 0.868 V |
| well_forward_cold_start | at most 300 mV | 0.18 mV | 0.08 mV | 3.4 mV |
| well_forward_m5_start | at most 300 mV | 1.2 mV | 0.67 mV | 5.6 mV |
| well_forward_m5 (settled at -5 dBm) | at most 300 mV | 0.92 mV | no figure | 1.3 mV |
| reverse_long (step to 8 us after it) | at most 5% | 0.0% | 0.0% | 0.35% |
| disable_release (EN to VSW at VOUT/2) | at most 1 us | 21 ns | 82 ns | 12 ns |
| missing_iref_open (lowest VSW over VOUT) | at least 90% | 99.99% | 99.985% | 100% |
| vsw_edges at -8 dBm, both starts | zero | 0 | 0 | 0 |
| vsw_edges at -5 dBm, both starts | zero | 0 | no figure | 0 |

At ss_cold and -5 dBm the start with DIS holding the path open settles with VOUT near
1.35 V and about 30 mV across the closed switch. The comparator's turn-off threshold
rises with VOUT, by 60 to 70 mV per volt, because the fall detector trips at a fixed
gate voltage while the common-gate output it watches rises with VOUT, and at
1.35 V it reaches the 30 mV drop. The switch then opens and closes about every
0.7 us. The cause, and a redrawn detector that was tried, are in the notes on
path_core and on the corner crossings. The start with the path closed settles at
38.3% with no edge.

In the 8 us after the step to -13 dBm the comparator never opens the switch. At tt
and ff_hot VOUT falls through the detector's lower trip and EN falls 4.93 and 2.86 us
after the step, at 0.579 and 0.641 V, and the driver opens the switch
(`opened_by` 2). At ss_cold VOUT ends at 0.504 V, below the 0.639 V lower trip, but
EN has not fallen within the 8 us, so the closed switch carries the path current with
the comparator on 0.5 V (pending as disable_fast_fall).

At -8 dBm, tt, the network delivers 119 uW of the available 158 uW to the RF pins, the
path carries 43 uA with a mean drop of 34 mV across the switch, and VOUT settles at
1.07 V. The typical sweep (pce_sweep) gives 14.9%, 31.4%, 53.7%, 48.3% and 34.6% at
-16, -13, -10, -8 and -5 dBm. The Verilog-A model gives 48.8%, 52.5% and 42.8% at
-8 dBm against the transistors' 48.3%, 52.0% and 42.2% (model_pce).

The threshold and trim figures are read by the production tester procedure from the
VHP current, one sample before the switch opens. The reading at the VSW edge used
before commit 883ae43 took in about half of VRECT2's jump at the edge, so its steps
and ranges read about 0.35 mV a step longer.

Recorded runs stand outside CI, each described in its note under doc/notes or in the
datasheet, with its open items in signoff/pending: the corner crossings (`make
crossings`), the slow power ramp (`make power-ramp`), the model's sweep and trim
(`make model-sweep`, `make model-trim`) and the datasheet's plots (`make plots`). On
the power ramp of commit 4ba76cc the switch makes no chatter at any corner and EN
rises once at each, but EN falls on the way down only at ff_hot.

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
| comparator | xschem/comparator.sch | four lvt PMOS common-gate devices, a diode and a signal device on each input, with the two halves' currents compared through an lvt mirror; trim and hysteresis legs on 1.3 Mohm res_high_po chains in series with the diodes only; start-up hold |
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
