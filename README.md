# aldharvest

aldharvest is a dual-path 915 MHz RF energy-harvesting rectifier, a hard macro on SKY130
for the supply of a batteryless sensor tag. Two complementary cross-coupled rectifiers
share the differential RF input. The low-power rectifier drives VOUT directly. The wider
high-power rectifier charges its own node VRECT2, which reaches VOUT through a PMOS path
switch. A trimmed complementary common-gate comparator closes the switch while VRECT2 is
above VOUT and opens it as VRECT2 falls, before the current reverses. A diode-stack
detector with a Schmitt output on VOUT powers the comparator only when VOUT is high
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

@RESULTS@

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
| detector | xschem/detector.sch | diode stack on VOUT into a small sink, Schmitt trigger, DIS gating |
| comparator | xschem/comparator.sch | two PMOS common-gate halves with one trimmed input offset, hysteresis leg, start-up hold |
| driver | xschem/driver.sch | three tapered inverters on VOUT |
| path_switch | xschem/path_switch.sch | pfet_01v8_lvt 16/0.5 with a bulk selector |
| path_core | spice/path_core.spice | comparator, driver and switch |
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
| reverse_step | trim search, a settled start at -5 dBm, then a step to -13 dBm with a 5 ns envelope edge; reverse over forward path charge in the 1 us windows either side |
| threshold | trim search on path_core alone, VOUT at 1.0 V and VRECT2 ramped at 1 mV/us; 30 mismatch samples at tt |
| trim_span | both thresholds at all 15 codes, falling and rising ramps |
| quiescent | detector and path_core at VOUT 1.0 V, VRECT2 held at 0.95 V, no RF, codes -7, 0 and +7; the current from both held supplies, IREF included |
| cold_start | the harvester from 0 V at -13 dBm with DIS tied to VOUT |
| well_start | the harvester from 0 V at -5 dBm with DIS tied to VOUT, for the switch's well |
| rect_fit | both rectifiers at the -8 dBm operating point, fitted to a parallel R and C |
| network_only | the board network into that fitted load |
| hp_reverse | hp_rectifier's reverse current with VRECT2 held at 1.25 V under -13 dBm drive |
| path_core_delay | path_core's turn-off delay at 10 mV of overdrive and its supply current, one run |
| detector_trip | the detector's trips on a slow VOUT ramp, its current and DIS |

The trim search (tcl/trim.tcl) measures codes 0 and +2, estimates the code from the step
between them and walks until the 10 mV target is bracketed. It keeps one deck and changes
only the sources on the trim pins, so every ramp of a sample sees the same mismatch, and
it fails on any ramp with more than one VSW edge or a non-monotonic step.

## Building and checking

The project needs make, tclsh with tcllib, ngspice, xschem, the SKY130 kit under
PDK_ROOT, and the sign-off command `signoff`, which judges every row of the
specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

| command | what it does |
|---|---|
| `make` | netlists every xschem leaf and builds the cell netlists in build/netlist |
| `make test` | runs the project's own tests, then `signoff run signoff/aldharvest.toml` |
| `make sweep` | prints the typical PCE against input power |
| `make bench BENCH=pce_m8 CORNER=tt` | one bench at one corner while designing |

`.ci/run` installs what is missing, runs `make test` and prints its wall time.
Open items are listed in signoff/pending, which the sign-off run prints.
