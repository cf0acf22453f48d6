# Modrin

Modrin is the charge pump of a 2.4 GHz fractional-N synthesizer in SKY130 with 1.8 V devices. It
runs from 1.62 to 1.98 V and from -40 to 85 C, pumps 100 uA and works at a 40 MHz reference. Its
main figure is the net charge per reference cycle in locked operation, which sets the reference
spur.

Both current sources run all the time. Four switches steer each source either to OUT or to REP,
the middle node of a replica branch with the same sources. A two-stage amplifier compares REP with
OUT and moves VCN, the gate of a small control part in every N source. In locked idle both main
sources dump into REP, so the loop balances IUP against IDN at the voltage of OUT itself, and the
source nodes sit at the same voltage whichever way they are steered.

Modrin has no logic, so it has no RTL, no OpenROAD flow and no logic fault.

UP and DN are the only switch inputs. Inside the pump each of them drives one short chain that
makes both gates of its switch pair from the same edge, through two paths of equal depth, so the
charge does not depend on the timing of complementary inputs. The P pair crosses low and the N pair
high, so each pair makes before it breaks.

```
 IREF 10 uA -->+-------------+  VBP VBPC VBN VBNC  +------------- modrin_core --------------+
 EN ---------->| modrin_bias |-------------------->| modrin_pump                            |
               |  cascode    |  VCP  PRE PREB      |   UP --> drive --+-- gpo: SP --> OUT   |---> OUT
               |  mirror,    |-------+             |                  +-- gpr: SP --> REP   |
               |  preset RC  |       |             |   DN --> drive --+-- gno: SN <-- OUT   |
               +------+------+       |             |                  +-- gnr: SN <-- REP   |
                      | IBA          |             |   (N source: VBN part, VCN control)    |
               +------v------+       |     VCN     | modrin_replica                         |
  REP ---- INP>| modrin_amp  |<------+------------>|   P source -- REP -- N source          |
  OUT ---- INM>| two stages  |-------------------->|   Cr 15 pF on REP, PRE gate to OUT     |
               +-------------+                     +----------------------------------------+
```

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate, the only ground |
| IREF | current input | 10 uA, sunk by an NMOS diode |
| EN | 1.8 V level | high runs the pump, low turns both sources off; the disabled row holds with UP and DN low, and with UP and DN high the supply current beyond IREF exceeds 1 uA at ff_hot |
| UP | 1.8 V level | PFD up pulse |
| DN | 1.8 V level | PFD down pulse |
| OUT | analog | to the loop filter, 0.7 to 1.05 V |

## Results

Every row of the specification is judged on the extracted layout. The figures below come from
`.ci/run` in a fresh clone of commit 254b409 with an empty HOME (10.6 minutes on 8 cores), whose
`make test` runs `signoff run signoff/modrin.toml`: it simulates the extracted top for every bench
that instantiates `modrin` and the extracted leaves for the loop bench, each as Magic extracts it
with the fingers of every device joined into one instance (`make extracted`). The worst corner or
sample is named. The two model rows come from the Verilog-A model fitted at each corner to the
extracted layout of the top, the same joined netlist that the other rows simulate. The schematic
column comes from `signoff sim signoff/modrin.toml locked dc loop psr startup skew linearity
disabled --schematic`, run in the work tree on the netlists and benches of the same commit. The
schematic netlists carry junction areas but no wire loads, since every block is drawn. Every bench
drives UP and DN each from an ideal source of its own through 500 Ohm, with 50 ps edges where they
switch (the skew row adds 200 ps edges), and feeds IREF from an ideal 10 uA source with nothing else
on the pin. The datasheet's operating conditions give both, and its charge and start-up sections say
what a driver with unequal edges or capacitance on IREF does to the rows. [The
datasheet](doc/datasheet.md) holds the full table with its plots, from `.ci/run` in a fresh clone of
commit 48c29b9 (11.5 minutes), whose figures are the same as those of 254b409, and `make datasheet`
regenerates it.

| Row | Limit | Extracted | Where | Schematic | Where |
|---|---|---|---|---|---|
| Net charge per cycle | at most 4 fC | 1.72 fC | ss_cold | 1.31 fC | ss_hot |
| Net charge per cycle, 30 samples at tt and 1.62 V | at most 4 fC | 2.34 fC | sample 21 | 1.73 fC | sample 2 |
| Phase-error-to-charge gain at tt | 95 to 105 uA | 96.4 uA | tt | 99.2 uA | tt |
| Phase-error-to-charge gain | 90 to 110 uA | 93.5 uA | ff_hot | 103.7 uA | ss_cold |
| UP/DN mismatch, 30 samples at tt and 1.62 V | at most 5% | 1.02% | sample 15 | 0.70% | sample 20 |
| Current compliance over 0.7 to 1.05 V | within 5% | 0.12% | ss_hot | 0.12% | ss_hot |
| Phase margin, lower of S00 and S11 | at least 55 deg | 67.6 deg | ff_hot | 68.5 deg | ff_hot |
| Supply rejection at 1 MHz | at least 30 dB | 30.6 dB | ff_hot | 34.7 dB | ss_hot |
| Start-up from enable | at most 2 us | 1.04 us | ff_hot | 0.79 us | ff_hot |
| Supply power at tt | at most 1.2 mW | 0.98 mW | tt | 0.97 mW | tt |
| Mismatch at typical, 30 samples (stretch) | at most 1% | **1.02%** | sample 15 | 0.70% | sample 20 |
| Model against transistors, off the fit points | at most 0.5 pp | 1.3e-4 pp | ss_cold | | |
| Reference spur (stretch, model estimate) | at most -70 dBc | -92.3 dBc | ss_cold | | |
| Start-up after an EN-low pulse of 0.1 to 1 us (own row) | at most 2 us | 0.83 us | ss_cold, 1 us | 0.66 us | ss_cold, 1 us |
| Net charge with UP and DN up to 100 ps apart (own row) | at most 4 fC | 2.04 fC | ss_cold, +100 ps, 50 ps edges | 1.39 fC | ss_hot, +100 ps, 50 ps edges |
| Departure from a straight line, phase error new every cycle (own stretch row) | at most 1 fC | **2.19 fC** | ss_cold | **2.10 fC** | ss_cold |
| Supply current with EN low and UP and DN low, beyond IREF (own row) | at most 1 uA | 0.63 uA | ff_hot | 0.63 uA | ff_hot |

Every binding row is met on the extracted top, and every configuration ends in SIGNOFF PASS. The
linearity stretch row, which gates nothing, is missed on both netlists and is printed from
`signoff/pending` (design failures, "History of phase error: three attempts"), as is the current
range, which is built only in part. The mismatch stretch row at typical is missed by 0.02 pp in
one of the CI run's 30 samples, and is printed from there too.

Supply rejection on the extracted top is 31.30 dB at tt, 31.57 dB at ss_cold, 30.66 dB at ss_hot
and 30.64 dB at ff_hot. The bias has a local 10 uA reference beside the IREF pin that feeds only
the VBP and VBPC legs, a 40 uA diode for the core's VBN, a VBNC generator with headroom at 1.62 V
behind a 234 kOhm and 4 pF filter that PRE bypasses, and a 1 x 4 um start kick that brings the bias
up before PRE falls. The amplifier's supply gain is cut by a balance branch at its mirror. The
33 dB aim is not reached: with every bias node held ideal, the output stack alone keeps 1.16 uA/V
at ss_hot, from the n-well and cascode capacitance into SP, and the 10 uA reference still carries
about 0.2 mV/V onto VBP (design failures, "Supply rejection on the drawn circuit"). Over 60
fixed-seed samples at tt and 1.62 V (the CI run's 30, and 30 of a second seed run in the work tree
on the same circuit with `--seed 2`), the mismatch rms on the extracted top is 0.309% (0.331% and
0.286%), against 0.53% in the design review's 60 samples of the drawn circuit before the sources
went to twice their area. At that sigma the worst of 30 lands near 1%: 1.02% in the CI run's
sample 15, 0.66% with the second seed.

The blocks are signed off on their own too (kind analog, DRC in Magic's full rules and the kit's
KLayout deck, LVS, and one row each), in the same run:

| Configuration | Row | Limit | Extracted worst |
|---|---|---|---|
| modrin_bias | preset release after EN | 0.25 to 0.8 us | 0.73 us at ss_cold |
| modrin_core | P source current into OUT | 90 to 110 uA | 97.4 to 101.4 uA |
| modrin_amp | amplifier VDD-to-VCN gain at 1 MHz | at most -40 dB | -47.25 dB at ss_cold |
| modrin_boost | one range unit's P current into OUT, bias from modrin_bias | 90 to 110 uA | 99.95 to 101.1 uA |
| modrin_top | supply rejection of the drawn top, and its LEF | at least 30 dB | 30.64 dB at ff_hot; LEF read |

The crossings of the ranges (ss and -40 C and 85 C at 1.98 V, ff at both temperatures at 1.62 V,
tt with high and low passives, sf and fs at 85 C and 1.62 V) are in `doc/crossings.md`, from `make
crossings` on the same circuit and benches. Every row holds there. Supply rejection is lowest at
fs, 85 C, 1.62 V (30.64 dB), and start-up is slowest at sf, 85 C, 1.62 V (0.94 us).

![The drawn top: bias at the upper left, amplifier at the lower left, core with Cr at the right](doc/layout_top.png)

The top is 445 x 426 um. The picture is generated by `make plots` (`python/modrin/plot_layout.py`
on build/layout/modrin.gds) on 254b409, and `make lef` writes the top's abstract of the same size.

![Charge per cycle and one matched pulse in the locked run at tt](doc/locked_tt.png)

The locked plot is generated by `make plots` (`python/modrin/plot_locked.py` on the locked run at
tt of the extracted top, in the fresh-clone CI run of 254b409). It shows the net charge of each
reference cycle and the filter current around one matched pulse. From 5 to 20 ns after each
matched pulse of cycles 16 to 32 the filter current alternates from one 200 ps step to the next,
0.42 uA rms and 0.85 uA peak to peak about a mean of 5.5 nA. With the default truncation-error
factor of ngspice it rang at about 10 uA there (design failures, "Ringing of the trapezoidal
method on the extracted top").

What is not met or not built stands in `signoff/pending`. The design faults found in review are in
`doc/design_review.rst`, and the failures met while building are in `doc/failures.md`.

## Current range, in progress

The specification names a programmable current range as later work. Two static pins, RANGE0 and
RANGE1, are to set the pump current to 100 uA x (1 + RANGE0 + 2 RANGE1), with three more main
units in a new leaf, `modrin_boost` (`cells/modrin_boost.spice`, `layout/modrin_boost.tcl`). The
leaf is drawn and signed off on its own in `signoff/modrin_boost.toml`, with one unit's current
into OUT as its row. It is not placed in the top yet, so the top has no RANGE pins, and the
range's rows, its fault and `doc/range.md` are not built (`signoff/pending`).

Each unit copies the pump's main unit at 100 uA, with an N source of the full 100 uA and no
control part. Its source gates are diodes of its own, fed by copies on VBN and VBP through
switches that ramp over 0.2 us, so that a unit turning on or off moves VBP and VBN only by its
feeds' channel charge. A unit that turns on runs its sources into the rails through two small
dump switches until its gate lines have settled, about 1 us at tt, and steers a few ns after its
switch nodes reach REP. An idle unit, and every unit with EN low, keeps all four switches open
and its switch nodes on the rails. Placed below the core on a trial top, the units cost the
supply rejection at 100 uA 2.5 to 2.7 dB and gave 75 fC per cycle at 400 uA and ss_cold, from their
VBP wiring and from the long wires on their switch gates (design failures, "Units placed in the
top"). Those are the next steps.

## Model

`model/modrin.va` is an event-free Verilog-A model of the top cell with the same pins, compiled
with OpenVAF and loaded into ngspice as an OSDI device. It has no events, timers or delays of the
simulator, only continuous equations:

- IUP(V) and INET(V) = IUP - IDN are cubics in the output voltage over 0.6 to 1.15 V, held
  constant beyond, and each source rolls off within 0.05 V of its rail. The leakage with both
  pairs off is a straight line.
- UP and DN pass through smooth switching functions and a chain of three lags for each pair, which
  stands in for the driver delay. A conduction threshold on the delayed state sets the extra
  conduction time of each pair (its net edge charge), and an injected charge follows the delayed
  state in and out.
- The replica loop's memory is one state with its own time constant, driven by the difference of
  the two conductions and scaling the DN current. It carries the charge that one cycle's phase
  error leaves in the next cycles.

The model bench (`model` in `signoff/modrin.toml`, `python/modrin/model_bench.py`) runs at each
corner on the extracted layout of the top (the joined netlist of `make extracted`). It simulates the transistors in a dc sweep of S11, S10 and S00 and in
one pulse train (matched pulses, a lone UP and a lone DN pulse, 1 ns leads each way and 16 cycles
of fixed-seed phase error, with OUT held at 0.85 V), fits the model with `python/modrin/fit.py`,
and reruns the compiled model on the same sweep. The fit takes the 14 midpoints of the 25 mV grid
(0.7125 to 1.0375 V), and the model is judged at the 15 grid points that the fit did not use,
0.7 to 1.05 V with both ends. `curve_err_pp` is the largest difference of (IUP - IDN)/100 uA
between model and transistors there. The bench then locks the model in the loop filter of the
synthesizer (N = 60, Kvco = 80 MHz/V, C1 = 10 pF, R2 = 14 kOhm, C2 = 150 pF) for 400 reference
cycles and takes the spur from the ripple of the last 256. A second record of 1024 cycles applies
the phase error of a third-order MASH modulator (fixed seed, fraction 0.1234) and gives the
in-band noise rise and the largest in-band fractional spur. `python/modrin/budget.py` splits the
reference spur into mismatch, injection and leakage from the fitted parameters. Every spur figure
is an estimate by the model.

In the fresh-clone CI run of 254b409 the model follows the transistors' mismatch curve within
1.4e-4 pp at every corner off its fit points (8.4e-6 pp at tt, 1.35e-4 pp at ss_cold), because the
replica loop holds INET within a few nA over the range and a cubic follows that. The reference spur
estimate is -92.3 dBc at ss_cold and -116.2 dBc at tt. Almost all of it is the edge part of the
budget (the pairs' different delays and extra conduction times, which the loop cancels with a phase
offset of up to 16.2 ps), and the budget's sum agrees with the record within 0.5 dB at every
corner. The fractional-N record raises the in-band phase noise by 19.8 to 26.6 dB over an ideal
pump, with a largest in-band spur of -57.9 dBc at ss_cold.

The planted fault `tests/faults/p_switch_width.patch` (P steering switches 1.6 um instead of
16 um) is caught by the model row alone. In the same run it gives 0.587 pp at ss_hot against the 0.5 pp limit. The replica loop runs out of range above
about 0.9 V there, and the cubic cannot follow the bend, while at the other corners the loop still
holds INET flat and the fault stays under the limit, so its margin is thin. Firmer slips were
tried on the model bench (P switches of 1.0 to 1.5 um, narrower N switches, standard-Vt amplifier
input pairs, moved cascode gates), and none was caught with more margin, because the replica loop
and the bias copies follow each of them.

## Use

```
make          # the locked testbench at tt, with its figures
make test     # the Python tests, the layouts, the antenna check, the LEF, then signoff on every configuration, then the pending list
```

`make bench BENCH=dc CORNER=ss_cold` runs one sign-off testbench at one corner, `make model
CORNER=tt` runs the model bench at one corner, `make datasheet` writes `doc/datasheet.md` and its
plots from the last `signoff run signoff/modrin.toml` in `build/signoff/modrin`, `make layout` draws
every block and the top into `build/layout/` (GDS and .mag, never committed), `make extracted` has
Magic extract the top and the leaves that the main configuration simulates and joins the fingers
of each device into one instance (`python/modrin/fingers.py`, into `build/joined/`), `make lef` writes the
top's LEF abstract with Magic to `build/lef/modrin.lef` for the level above (signoff's lef check
reads it in `modrin_top`), `make antenna` runs Magic's antenna check on the drawn top and fails on
any violation or on a check that cannot run (part of `make test`), `make blocks` runs the
block testbenches in `benches/blocks/` at tt outside sign-off, `make crossings` runs the quick
benches at the crossings of the ranges and writes `doc/crossings.md`, and `make plots` remakes the
two pictures in `doc/`.

The project needs ngspice, OpenVAF, Magic, Netgen, KLayout, the sky130A PDK under `PDK_ROOT`,
Python 3 with numpy, scipy, pytest and matplotlib, and the `signoff` command installed on the
machine. `signoff` is the
project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

To simulate the netlists in your own deck with plain ngspice, put these lines in a `.spiceinit`
beside the deck. Without `ngbehavior=hsa` some N finger sizes of the kit stop ngspice on a fatal
BSIM4 parameter check (Pclm negative). The first cut's 1.2 um fingers did, and the present netlists
(2.4 um fingers) ran without it in a plain operating point at tt.

```
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
```

and load the kit with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (or ss, ff).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top `modrin` |
| layout/ | one Magic Tcl script per block and one for the top |
| benches/ | the sign-off testbenches (locked, dc, loop, psr, startup, skew, linearity, disabled), and the range change bench that waits for the range in the top |
| benches/model/ | the bodies of the model bench's decks, transistors and model |
| model/ | the Verilog-A model |
| benches/blocks/ | block testbenches, four of them rows of the block configurations |
| python/modrin/ | the charge measurements (locked, skew, linearity, range change), the linearity drive, the model bench with its fit, records and spur budget, the joining of extracted fingers, the datasheet, the crossings table and the plots |
| tests/ | pytest tests of the measurements and of the netlists, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits (an exact copy) and the pending list |
| crossings/ | the configuration of the outside-CI crossing runs |
| doc/ | the review table, the design failures, the crossings table and the pictures |

`benches/linearity_drive.inc` is generated by `python/modrin/phase_drive.py` (its first line says
so). The first cut of the bias, pump and replica netlists was typed out by a short script that also
computed the junction areas. The script is not kept, and the netlists have been edited by hand
since.
