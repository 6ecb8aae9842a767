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
| L-match series inductor | 19.8 nH |
| L-match shunt capacitor | 1.03 pF |
| balun inductors (source to rfp, ground to rfn) | 191 nH |
| balun capacitors (source to rfn, ground to rfp) | 38.7 fF |

## Benches

@BENCHES@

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
