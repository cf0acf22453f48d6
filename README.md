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
| EN | 1.8 V level | high runs the pump, low cuts every current |
| UP | 1.8 V level | PFD up pulse |
| DN | 1.8 V level | PFD down pulse |
| OUT | analog | to the loop filter, 0.7 to 1.05 V |

## Results

Every row of the specification is judged on the extracted layout. The figures below come from
`make test` on commit 662bc99 in the work tree (signoff run signoff/modrin.toml, which simulates
the extracted top for every bench that instantiates `modrin` and the extracted leaves for the loop
bench). The worst corner or sample is named. The two model rows come from the Verilog-A model
fitted to the extracted top at each corner. The schematic column comes from an earlier run of the
same circuit on the schematic netlists (the cells of commit 4725deb), with no wire loads, the old
20 ps step limit and the default truncation error of the transient benches, so its charge figures
carry up to about 0.1 fC of integration error (design failures, "Charge figures that moved with the
step limit"). [The datasheet](doc/datasheet.md) holds the full table of one recorded run with its
plots, and `make datasheet` regenerates it.

| Row | Limit | Extracted | Where | Schematic | Where |
|---|---|---|---|---|---|
| Net charge per cycle | at most 4 fC | 2.81 fC | ss_hot | 1.89 fC | ff_hot |
| Net charge per cycle, 30 samples at tt and 1.62 V | at most 4 fC | 3.71 fC | sample 28 | 1.29 fC | sample 6 |
| Phase-error-to-charge gain at tt | 95 to 105 uA | 97.9 uA | tt | 100.6 uA | tt |
| Phase-error-to-charge gain | 90 to 110 uA | 97.6 uA | ss_hot | 102.0 uA | ss_cold |
| UP/DN mismatch, 30 samples at tt and 1.62 V | at most 5% | 1.26% | sample 21 | 0.76% | sample 27 |
| Current compliance over 0.7 to 1.05 V | within 5% | 0.14% | ss_hot | 0.13% | ss_hot |
| Phase margin, lower of S00 and S11 | at least 55 deg | 66.9 deg | ff_hot | 67.8 deg | ff_hot |
| Supply rejection at 1 MHz | at least 30 dB | **29.4 dB** | ss_hot | 33.4 dB | ss_hot |
| Start-up from enable | at most 2 us | 1.46 us | ss_hot | 1.40 us | ss_hot |
| Supply power at tt | at most 1.2 mW | 0.71 mW | tt | 0.70 mW | tt |
| Mismatch at typical, 30 samples (stretch) | at most 1% | 1.26% | sample 21 | 0.76% | sample 27 |
| Model against transistors | at most 0.5 pp | 6.8e-5 pp | ss_cold | | |
| Reference spur (stretch, model estimate) | at most -70 dBc | -96.8 dBc | ss_cold | | |
| Start-up after an EN-low pulse of 0.1 to 1 us (own row) | at most 2 us | 1.25 us | ss_cold, 1 us | 1.18 us | ss_cold, 0.3 us |
| Net charge with UP and DN up to 100 ps apart (own row) | at most 4 fC | 3.06 fC | ss_hot, -100 ps, 200 ps edges | 2.21 fC | ff_hot, +100 ps, 200 ps edges |
| Departure from a straight line, phase error new every cycle (own stretch row) | at most 1 fC | 2.10 fC | ss_cold | 2.03 fC | ss_cold |
| Supply current with EN low, beyond IREF (own row) | at most 1 uA | 0.94 uA | ff_hot | 0.94 uA | ff_hot |

Supply rejection misses 30 dB at ss_hot on the extracted top, although the schematic has 3.4 dB of
margin. The bias hangs on the 10 uA reference, so a few tens of fF of wiring between nets that
follow VDD and nets that must stay on VSS are enough to move every pump current. Rewiring the bias
and core into shielded families of nets took it from 22.4 to 29.4 dB. The row stands in
`signoff/pending` with this figure, and the design failures record the attempts.

The blocks are signed off on their own too (kind analog, DRC in Magic's full rules and the kit's
KLayout deck, LVS, and one row each), in the same run:

| Configuration | Row | Limit | Extracted worst |
|---|---|---|---|
| modrin_bias | preset release after EN | 0.25 to 0.8 us | 0.69 us at ss_cold |
| modrin_core | P source current into OUT | 90 to 110 uA | 99.9 to 100.6 uA |
| modrin_amp | amplifier VDD-to-VCN gain at 1 MHz | at most -33 dB | -35.8 dB at ss_cold |
| modrin_top | net charge per cycle of the drawn top | at most 4 fC | 2.81 fC at ss_hot |

The crossings of the ranges (ss and -40 C and 85 C at 1.98 V, ff at both temperatures at 1.62 V,
tt with high and low passives, sf and fs at 85 C and 1.62 V) are in `doc/crossings.md`. Every
block bench holds there. Supply rejection misses 30 dB at two of them (29.9 dB at ss, 85 C,
1.98 V and 29.5 dB at fs, 85 C, 1.62 V), for the same reason as above, and start-up is slowest
at ss, -40 C, 1.98 V (1.78 us).

![The drawn top: bias at the upper left, amplifier at the lower left, core with Cr at the right](doc/layout_top.png)

The top is 298 x 390 um. The picture is generated by `make plots` (`python/modrin/plot_layout.py`
on build/layout/modrin.gds).

![Charge per cycle and one matched pulse in the locked run at tt](doc/locked_tt.png)

The locked plot is generated by `make plots` (`python/modrin/plot_locked.py` on the locked run at
tt of the extracted top). It shows the net charge of each reference cycle and the filter current
around one matched pulse. Between pulses the filter current is flat within 0.07 uA rms. With the
default truncation-error factor of ngspice it rang at about 10 uA there (design failures,
"Ringing of the trapezoidal method on the extracted top").

What is not met or not built stands in `signoff/pending`. The design faults found in review are in
`doc/design_review.rst`, and the failures met while building are in `doc/failures.md`.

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
corner on the extracted top. It simulates the transistors in a dc sweep of S11, S10 and S00 and in
one pulse train (matched pulses, a lone UP and a lone DN pulse, 1 ns leads each way and 16 cycles
of fixed-seed phase error, with OUT held at 0.85 V), fits the model with `python/modrin/fit.py`,
and reruns the compiled model on the same sweep. `curve_err_pp` is the largest difference of
(IUP - IDN)/100 uA between model and transistors over 0.7 to 1.05 V. The bench then locks the model
in the loop filter of the synthesizer (N = 60, Kvco = 80 MHz/V, C1 = 10 pF, R2 = 14 kOhm,
C2 = 150 pF) for 400 reference cycles and takes the spur from the ripple of the last 256. A second
record of 1024 cycles applies the phase error of a third-order MASH modulator (fixed seed,
fraction 0.1234) and gives the in-band noise rise and the largest in-band fractional spur.
`python/modrin/budget.py` splits the reference spur into mismatch, injection and leakage from the
fitted parameters. Every spur figure is an estimate by the model.

In the fresh-clone CI run of 00d2fed the model follows the transistors' mismatch curve within
6.8e-5 pp at every corner, because the replica loop holds INET within a few nA over the range and a
cubic follows that. The reference spur estimate is -96.8 dBc at ss_cold and -109.5 dBc at tt. Almost all of it
is the edge part of the budget (the pairs' different delays and extra conduction times, which the
loop cancels with a phase offset of up to 27 ps), and the budget's sum agrees with the record
within 0.9 dB at every corner. The fractional-N record raises the in-band phase noise by 21.4 to
28.9 dB over an ideal pump, with a largest in-band spur of -55.0 dBc at ss_cold.

The planted fault `tests/faults/p_switch_width.patch` (P steering switches 1.6 um instead of
16 um) is caught by the model row alone. It gives 0.548 pp at ss_hot, where the replica loop runs
out of range above about 0.9 V, and stays under the limit at the other corners, so its margin is
thin. Bias slips that move a cascode gate were tried for a firmer catch and gave at most 0.15 pp,
because the bias copies follow the change.

## Use

```
make          # the locked testbench at tt, with its figures
make test     # the Python tests, the layouts, then signoff on every configuration, then the pending list
```

`make bench BENCH=dc CORNER=ss_cold` runs one sign-off testbench at one corner, `make model
CORNER=tt` runs the model bench at one corner, `make datasheet` writes `doc/datasheet.md` and its
plots from the last `signoff run signoff/modrin.toml` in `build/signoff/modrin`, `make layout` draws
every block and the top into `build/layout/` (GDS and .mag, never committed), `make blocks` runs the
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
| benches/ | the sign-off testbenches (locked, dc, loop, psr, startup, skew, linearity, disabled) |
| benches/model/ | the bodies of the model bench's decks, transistors and model |
| model/ | the Verilog-A model |
| benches/blocks/ | block testbenches, three of them rows of the block configurations |
| python/modrin/ | the charge measurements (locked, skew, linearity), the linearity drive, the model bench with its fit, records and spur budget, the datasheet, the crossings table and the plots |
| tests/ | pytest tests of the measurements and of the netlists, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits (an exact copy) and the pending list |
| crossings/ | the configuration of the outside-CI crossing runs |
| doc/ | the review table, the design failures, the crossings table and the pictures |

`benches/linearity_drive.inc` is generated by `python/modrin/phase_drive.py` (its first line says
so). The first cut of the bias, pump and replica netlists was typed out by a short script that also
computed the junction areas. The script is not kept, and the netlists have been edited by hand
since.
