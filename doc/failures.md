# Design failures

Each entry is a failure met while building Modrin, with its cause and the fix. Figures name the
run that showed them. Block runs are `scripts/kitsim` on a block testbench at the process corner
named, with the supply and temperature set in the testbench. The bias and core runs left the
resistor and capacitor corners nominal, and the amplifier's corner runs set them as the corner
table of the plan does.

## Bias and core

### A standard-Vt P source does not fit at ss_cold
A pfet_01v8 source put VBP at 0.39 V at ss, -40 C and 1.62 V, but the cascoded NMOS leg that feeds
the VBP diode needs its own drain plus a saturation voltage, about 0.45 V. We moved the P sources
to pfet_01v8_lvt and gave them 360 um2, which keeps the mismatch sigma of 104 um2 of pfet_01v8.

### Mirror copies with another finger width
The control part first ran at 7 uA instead of 12.5 uA, about 7% of error on the fixed part,
because the model's threshold depends on the finger width. Every copy now uses the finger width of
the device it copies (1.2 um per 2.5 uA on the N side).

### Control part in triode
The control device's drain sat at 0.24 V over a 0.17 V resistor drop, and VCN sat 85 mV away from
VCP. A longer VBNC diode raised the N source drain to about 0.36 V, and the degeneration went from
13 to 10 kOhm, which also brought gm_c to 0.1 mS for main and replica together.

### Bias with no way to start
VBNC, VBP and the P legs held each other off, and IREF had no path while VBNC was low. A diode from
IREF to VBNC (XMSU) starts the bias and carries IREF while EN is low. In operation VBNC sits
0.42 V above IREF and the diode is off.

### Slow bias start
The large LVT gates on VBP, about 5 pF, made VBP settle in 0.35 us and PRE fall at 0.54 us. The
VBP leg was raised to 20 uA, the VBNC and VCP feeds lowered to 5 uA, and the preset resistor set to
117 kOhm.

### Preset gate almost off at ss_cold
A standard-Vt transmission gate at mid-rail measured 224 kOhm at 0.85 V at ss, -40 C and 1.62 V.
Both the REP-to-OUT gate and the amplifier's VCN preset gate use LVT devices.

### Supply rejection under 30 dB at every corner
The first whole-circuit psr runs (`signoff sim signoff/modrin.toml psr`) gave 29.0 dB at tt,
27.8 dB at ss_cold, 27.3 dB at ss_hot and 29.4 dB at ff_hot. IUP moved 2.0 to 2.7 uA per volt of
VDD. Two causes were found with AC probes on the same deck:

- The 30 fF of estimated wire on VBP against a 20 uA diode left VBP 1.0 mV per volt away from VDD,
  which the 1.1 mS P source turns into about 1 uA/V.
- At 1 kHz the P source's drain followed VDD only to 96%, because the 0.5 um cascode has little
  intrinsic gain. With OUT held, the whole supply step lands across the stack, and the source's
  output conductance gave another 1.2 uA/V.

The VBP diode now runs at 80 uA, the VBPC diode at 20 uA, and the P cascodes (pump, replica and
every bias copy) are 1 um long. A 2 um cascode was tried and was worse, because its larger
gate-drain capacitance to the held switch node made VBPC follow VDD less well. The replica loop
copies the replica P ripple onto the main N source, so IDN improved with IUP.

### Amplifier bias path at ss_cold
In the first whole-circuit psr run at ss_cold (`signoff sim signoff/modrin.toml psr --corner
ss_cold`) IDN moved 13.3 uA per volt of VDD, 13.3 dB. The amplifier's EN switch in series with its
IBA diode was a standard-Vt device with its source 0.7 V above VSS, and it dropped 0.38 V at ss,
-40 C and 1.62 V. That put the IBA pin at 1.39 V, the bias block's cascoded IBA source went into
triode, and the amplifier's currents followed VDD. The switch is now an LVT device, the IBA pin
sits at 1.03 V there, and the psr run gives 32.4 dB.

### Slow start from the EN-low state
The first whole-circuit startup runs settled in 1.66 us at tt and ss_hot, a thin margin against
2 us, all of it in Inet after the preset released. Transient probes on the startup deck showed
that VCP stayed near 0 V for the whole preset. The amplifier's output stage and the charging of Cc
pulled more current out of VCN than the 5 uA VCP diode could give, so the preset released VCN near
0 V instead of 0.88 V at tt. Three changes fixed it:

- VCP is a 20 uA diode (eight control fingers with 6.25 kOhm), stiff against the amplifier.
- The amplifier's output stage is cut by two switches while PRE is high, so VCP alone sets VCN.
- The preset follower on the lower plate of Cc sinks 30 uA instead of 10 uA, because that plate
  starts near 1 V after a disable and must come down to the cascode source voltage.

The startup row went to 1.03 us worst (ff_hot) in `signoff sim signoff/modrin.toml startup`.

## Amplifier

### Complex pole pair above the zero
With only Rz and Cc in series to the cascode source, the output node saw Rz and 0.5 pF above the
zero, a pole near 3 MHz inside the local loop. That gave a Q of about 10 and a second 0 dB
crossing near 29 MHz. A 50 fF capacitor from VCN straight to the cascode source fixed it.

### Supply rejection of the amplifier
VDD-to-VCN was -31.9 dB at ff_hot while the NMOS cascode bias came from a PMOS copy of VDD, so the
compensation node followed VDD. The cascodes are now biased from IBA through a resistor.

### Leaking pull-up on the amplifier's VBP
A PMOS pull-up on VBP gated by EN leaked 90 nA at 1.98 V with EN at 1.8 V, and VBP moved 1.6% more
than VDD. It was removed, and EN now opens the IBA path instead. VDD-to-VCN went to -42 dB.

### Preset release step
In the first preset, VBP slewed from VDD with 5 uA into 2.5 pF, the folding nodes collapsed, and
Cc charged only through Rz (0.6 us). VCN dropped 0.26 V at release and REP moved 120 mV. The
PMOS devices went to L = 2 um, the diode leg to 10 uA, and a follower that runs only while PRE is
high holds the lower plate of Cc at its working voltage.

### Tail headroom at ss_cold
At an input of 0.7 V at ss_cold the tail had 0.112 V. The pair was widened from 40 to 60 um for
0.122 V.

### Input offset
Twelve fixed-seed samples at tt gave 7.5 mV of offset sigma. Degenerating the folding PMOS
sources by 0.1 V and a 6/3 mirror brought it to 4.4 mV, still close to the 5 mV REP-to-OUT
budget.

## Switch drive

### Drive chains that stretched the pulses
The first internal drive had a weak input inverter (1.3/0.65 um) loaded by both paths and last
stages skewed hard (1 and 1.5 um against 3 and 0.5 um) for make-before-break. In the locked run at
tt, 1.62 V, mismatch sample 12 (`signoff sim signoff/modrin.toml locked --corner tt`), the OUT-side
P gate rose 280 ps after UP fell but fell 150 ps after UP rose, the N side likewise, and the slow
ramps turned small threshold offsets into width errors. That sample gave -10.3 fC in every cycle,
and 5 of the 30 samples missed 4 fC. The input inverter went to 4/2 um, the inner stages to 2/1 um
and the last stages to 2/2 um (P pair) and 4/1 um (N pair). Sample 12 then gave -0.12 fC and the
worst of the 30 samples 1.42 fC in the same run.

## Repairs after the first review

### Supply bypass that did nothing
Gate capacitors from VBP (1.8 pF) and VBPC (0.9 pF) to VDD moved the psr run at ss_hot from 31.31
to 31.34 dB, because VBP already follows VDD through the P sources' own gate capacitance. The
current moved with VDD because the P source had only 94 mV above its saturation voltage, with 42 uS
of output conductance, while the OUT-side P switch dropped 0.175 V. They were removed. A 2 um
cascode (29.6 and 30.7 dB in two widths) and a higher or lower VBPC (24.5 to 28.0 dB) made it
worse. Sources of 480/3 um with 16 um P switches, and the VBPC diode at 2.8 um, gave 32.0 dB on the
schematic at ss_hot.

### Control part headroom bought with supply rejection
A longer VBNC diode (L 3.5 to 4.5 um) raised the N source drain to 0.40 V and gave the control
part 191 mV above saturation at ss_cold, but VBNC also biases the cascodes of the bias legs, and the
psr run at ss_hot fell from 32.1 to 29.8 dB. It was reverted. The control resistor went from 10 to
6 kOhm and the control part to half the fixed part's density instead, for 155 mV at ss_cold over
0.7 to 1.05 V (S11, operating points of the dc bench). Cr went from 10 to 15 pF so that the higher
gm_c leaves the loop's crossover where it was.

### History of phase error: three attempts
The linearity bench prints the worst departure of charge per cycle from its best straight line.
On the schematic at tt the departure follows the error of the cycle before (1.7 fC per ns) and the
VCN excursion of the replica loop (-0.044 fC per mV, correlation 0.84), so most of it is the main
control part returning the dumped charge during the next pulses. These attempts were run on the
linearity bench at tt (the first two with the earlier, randomly signed sequence):

- Cr 10 to 15 pF together with the control resistor at 6 kOhm: 3.31 to 3.57 fC.
- Cr 20 pF: 3.45 fC.
- Rz 110 to 55 kOhm, halving the amplifier's flat gain: 1.92 to 0.97 fC with the alternating
  sequence, but start-up at ss_cold went from 1.41 to 1.81 us and the S11 phase margin at ff_hot
  from 67.8 to 60.8 degrees on the schematic, before any wiring. Not adopted.

The departure scales with gm_c over Cr and with the flat gain. The first cut gave 1.39 fC on the
same bench at tt, so the headroom repair of the control part cost 0.5 fC of it. The stretch row
stays missed at the figure of the sign-off run.

### Mismatch at typical
The 30 samples at tt gave 1.89% worst. With the sources' threshold coefficients and gm/Id near 11,
the pump-to-replica spread was about 0.9% from the P sources and 0.7% from the N sources. The P
sources went from 360 to 1440 um2 and the N sources from 63 to 252 um2, with every mirror copy in
the bias at the same unit finger (24/3 um P, 2.4/3 um N). The same 30 samples then gave 0.78% worst
(`signoff sim signoff/modrin.toml dc --corner tt`, schematic). Start-up at ss_cold went from 0.79 to
1.41 us, because VBP and VBN now carry four times the gate area.

## Layout

### Kit generators
- The MIM generator stops at 30 um a side unless it is given `wmax` and `lmax`. A 2 x 2 array is
  centred on the box, while a single device is placed at the box's lower-left corner.
- The kit has no generic high-resistance poly generator. The 0.69 um generator with `w`, `wmin` and
  `wmax` set extracts as the generic device at that width. A 0.35 um resistor extracts as the
  fixed-width res_high_po_0p35 model, about 11% higher than the generic one, which made the
  extracted preset release 11 to 24% slower. The preset resistor is now named res_high_po_0p35 in
  the schematic, at 105 um for 117 kOhm.
- Snake resistors extract longer than their straight parts add up to, because Magic counts the
  bends. The bias and core resistors are drawn straight. The amplifier's snakes have finger lengths
  chosen by trial extraction.
- A snake resistor's end contacts stop at local interconnect, so LVS left them open until mcon and
  metal1 were drawn on each end. The straight resistor cell has its own contacts, and extra ones
  gave offset cut arrays (ct.1, ct.2, mcon.2).

### Rules that the first drafts broke
- 1504 via errors: the 0.23 um metal1 strips under via1 were narrower than the 0.26 um via that
  Magic reads back from GDS. Every via1 now has a 0.26 x 0.32 um pad.
- LU.3: P diffusion more than 15 um from an N tap in the 24 um fingers and in rows two deep inside
  one ring. Each row got its own ring or a tap strip between rows.
- poly.9 and rpm.2: resistors 0.4 um from tap diffusion and 1.3 um apart. They are now 1.0 um from
  taps and 1.7 um apart.
- Magic's `load` reads back an existing .mag, so a rerun drew over the old layout. Each script now
  deletes its own .mag and .gds first.

### Coupling on the amplifier's folding nodes
The first amplifier layout was 1.4 to 1.6 dB worse than the schematic in VDD-to-VCN rejection,
because one folding node ran 0.75 um from the vbp column (7.0 fF against 1.7 fF on the other). The
tracks were ordered symmetrically and the fold columns kept clear. Also UP and DN first coupled by
12.2 fF through metal3 columns running side by side for 120 um in the core, and a VDD column now
runs between them (0.48 fF).

### Drive chain wiring moved the charge
On the first drawn top the charge row read 4.6 fC at tt and 9.75 fC at ss_hot
(`signoff run signoff/modrin_top.toml`), against 0.09 fC on the schematic. The inner nets of the
two drive chains carried 18 to 26 fF of wire each. The inverting side and the always-on gate slow
differently under the same load, so the wire widened one pair's pulse against the other's (on the
schematic, 25 fF on u2 and d2 alone gave 2.0 fC). The stages were made twice as strong, and each
chain was redrawn as one compact strip beside its switch pair, with the two chains identical copies.
u2, u3, d2 and d3 now carry about 5 fF each, within 0.3 fF of their partner, and the row reads
2.86 fC worst (ss_hot) in the same configuration.

### Supply rejection lost to wiring
The extracted leaves gave 22.4 dB at ss_hot against 32.0 dB on the schematic
(`signoff sim signoff/modrin.toml psr --corner ss_hot`), and the extracted devices with every
capacitor removed 31.0 dB. The bias runs from a 10 uA reference, so 1 fF from VDD into IREF or VBN
moves every pump current by about 0.06 uA/V at 1 MHz. Removing single capacitors ranked IREF to VDD
(12.9 fF), VBN to VBPC (12.3 and 6.1 fF) and VBP to VSS (20.1 fF) first, with no single one
dominating. These attempts were made:

- Bias and core rewired so that nets that follow VDD and nets that stay on VSS never run side by
  side, with VSS and VDD shield tracks, a metal1 VDD sheet under the P-side trunks and an n-well
  under the VBP tracks: 22.4 to 29.7 dB at ss_hot on the extracted leaves, 29.3 to 29.4 dB on the
  extracted top.
- An ideal 10 pF from VBN to VSS on the extracted leaves: +1.1 dB. A real one would charge from the
  10 uA diode and slow the bias start by about 0.7 us, so it was not drawn.
- Before the rewiring, on the extracted leaves: VBN made ten times stiffer by an ideal element gave
  28.2 dB, and so did the ten largest couplings removed together with an ideal 20 pF on VBN. The
  rest is spread over VBPC, VBP and the devices' own cells, so the remaining fix is in the circuit
  (a reference node that does not hang on a 10 uA diode).

## Supply rejection on the drawn circuit

The figures in this section come from `signoff sim signoff/modrin.toml psr --corner C` on the
extracted top of each variant, made by `make layout` in the work tree, with OUT held at 0.85 V.
The breakdowns hold one node at a time to its rail through an ideal 10 nF added to a copy of the
run's extracted netlist, which is a diagnosis outside CI and never part of the circuit. The ripple
figures are in S10 at 1 MHz, per volt of VDD.

### Where the supply reached the pump current
On the drawn top of 2d0661e, psr was 29.42 dB at ss_hot (IUP 2.09 uA/V, IDN 1.28 uA/V), 30.27 dB
at ff_hot, 30.69 dB at tt and 31.10 dB at ss_cold.

| Held at ss_hot | IUP (uA/V) | IDN (uA/V) | VBP - VDD (mV/V) | VBN (mV/V) | VBNC (mV/V) |
|---|---|---|---|---|---|
| nothing | 2.09 | 1.28 | 0.88 | 0.65 | 53 |
| VBP to VDD | 1.28 | 0.68 | 0 | | |
| VBN to VSS | 1.65 | 1.05 | 0.46 | 0 | 53 |
| VBNC to VSS | 1.85 | 1.10 | 0.64 | 0.41 | 0 |
| VBN and VBNC | 1.47 | 0.82 | 0.23 | 0 | 0 |
| VBPC to VDD | 2.09 | 1.26 | | | |
| VBP, VBPC, VBN, VBNC | 1.16 | 0.54 | 0 | 0 | 0 |

- VBNC moved 48 mV/V on the schematic as well, so its cause was in the circuit. Its 5 uA P copy
  had 0.11 V across the cascode at ss_hot and 1.62 V, and its current followed VDD by 13% per volt.
  Removing that cascode made it worse (64 mV/V).
- VBP's ripple came mostly from its feed leg. The feed's source sat on VBN and its cascode on
  VBNC, so their ripple reached VBP at the feed's gm. With both held, VBP kept 0.23 mV/V of its own.
- VBN's own ripple was half VBNC's coupling through the N sources' gate-drain capacitance (their
  drains follow VBNC) and half wiring from VDD-referenced nets.
- With all four bias nodes held, 1.16 uA/V remains at ss_hot (0.94 uA/V at ff_hot). This is the
  output stack itself. OUT is held, so the whole supply swing lands between the n-well and the
  P source node SP, and about 185 fF of junction, cascode overlap and wiring (an estimate from
  the current) carry it into OUT. It was not cut, and it alone limits the psr row to about 34.7 dB
  at ss_hot.

### Attempts on the bias
Each row gives psr at ff_hot, ss_cold, ss_hot and tt, in dB.

| Variant | ff_hot | ss_cold | ss_hot | tt | Outcome |
|---|---|---|---|---|---|
| 2d0661e as drawn | 30.27 | 31.10 | 29.42 | 30.69 | |
| VBNC from a cascode copy over 60 kOhm, VBP and VBPC feeds on a local 10 uA reference, core VBN from a 40 uA diode | 30.48 | 31.36 | 30.71 | 30.97 | VBNC 20 mV/V, but VBN rose to 1.22 mV/V |
| VBNC generator alone, VBN kept on the reference | 29.83 | 30.99 | 30.03 | 30.49 | the long VBN line loads the reference again |
| first variant with the VBP diode at 160 uA and a 4x denser P cascode in the VBN feed | 29.45 | 30.87 | 29.33 | 29.97 | the dense cascode pushed its source copy into triode, VBN 1.8 mV/V |
| VBNC generator at 40 uA | 29.66 | 30.74 | 29.21 | 30.02 | VBNC still 16.5 mV/V, so its feed and not its wiring |
| VBNC filtered by 234 kOhm and 8 pF with a PRE bypass, VBN feed cascode back at the pump's density | 30.22 | 31.32 | 30.79 | 30.90 | VBNC 4.2 mV/V, the 10 uA reference now the largest entry (0.33 mV/V) |
| VBP feed cascode at L = 1 | 29.19 | 30.14 | 29.76 | 29.78 | its larger overlap capacitance from VBP into VBNC |
| no P switch on IREF, the VDD sheet kept off the reference's trunks, the IREF pin's drop beside VSS | 31.09 | 32.16 | 31.60 | 31.77 | the wiring's injection into IREF, the reference and its cascode node fell from about 21 to about 10 nA per volt |
| VBN diode at 80 uA | 30.94 | 32.02 | 31.47 | 31.62 | no gain |
| the filter and the cleaned reference, start-up mended (below) | 30.76 | 31.72 | 30.80 | 31.50 | start-up back within 2 us |
| with the amplifier's balance branch (section "Amplifier supply gain") | 30.73 | 31.69 | 30.78 | 31.47 | IDN rose to 1.73 uA/V at ss_hot, under IUP |
| with the sources at twice the area (section "Mismatch at typical on the drawn arrays"), as built | 30.64 | 31.59 | 30.67 | 31.30 | `make test` on 9fd289e in the work tree |

The variant with the filter and the cleaned reference wiring started too slowly: 2.48 us at
ss_cold and 2.35 us at ss_hot (`signoff sim signoff/modrin.toml startup`). The start-up diode
from IREF charged the 8 pF filter capacitor with 10 uA, and the VBP feed waited on it. The start-up
diode and the VBP and VBPC feed cascodes now take the generator's own node, the filter capacitor
is 4 pF, and start-up was then 0.81 us at ss_cold and ss_hot, 1.08 us at tt and 1.69 us at ff_hot.
With the start kick (next entry) it is 0.62 to 1.03 us.

In the circuit as built, the reference node moves 0.18 mV/V at ss_hot against 0.33 mV/V before
the wiring change. Each fF from a VDD-referenced net into IREF or the reference node still moves
every P current by about 0.1 uA/V, because the reference is a 10 uA diode and its relative error
is the injected current over 10 uA whatever the diode's size. On the circuit as built, `make
crossings` on 800b9e7 (the crossings table) gives 30.64 dB worst, at fs, 85 C and 1.62 V, and
30.84 dB at ss, 85 C, 1.98 V. The 33 dB aim is not reached. What remains is the output stack's
own 1.16 uA/V and about 0.2 mV/V on VBP from the reference, and taking the next 2 dB needs either
a larger reference current than the pin's 10 uA or an output stack with less capacitance from
the n-well into SP.

### Start-up through the VBNC filter
With the filter on the start-up path the bias came up only after PRE had fallen, and the pump
current overshot: 1460 uA for about 0.3 us at ff_hot, with REP 1.0 V above OUT (a probe of the
startup deck, `signoff sim signoff/modrin.toml startup --corner ff_hot`). The start-up diode from
IREF charged the generator and the filter capacitor with 10 uA, the P half of the bypass does not
conduct below about 0.6 V, and while the reference's cascode was still off IREF rose to 1.38 V and
drove the VBP feed far past its current. The drawn top of 2d0661e did the same, with a 661 uA
peak. An N half was added to the bypass, and a 1 x 4 um LVT P device behind an EN switch feeds 7
to 17 uA into the generator while EN and PRE are both high. The bias is now up about 0.1 us
before PRE falls, the peak at ff_hot is 213 uA for about 40 ns, and start-up takes 0.60 to
0.82 us over the four corners. Taking the cascode off the reference diode instead, so that it
could not lag, left the bias with no way to start (the pump current stayed at zero).

### Disabled current after the drive change
The DN chain's larger pull-up on gno (10 um) raised the supply current with EN low to 1.08 uA at
ff_hot against the 1 uA row (`signoff sim signoff/modrin.toml disabled --corner ff_hot`). Nearly
all of it is the subthreshold leakage of the drive chains' off P devices, 44 nA per um of width
there, and the start kick's EN switch added 0.02 uA. The gno pull-up is back at 8 um, the
matching correction is taken on the gno pull-down (2 to 1.5 um), and the EN switch is 1 um long.
The row reads 0.98 uA, and the locked charge is 0.09 to 0.56 fC over the corners.

## Switch drive on the drawn top

### Charge from the drive chains' wiring
On the extracted top the net charge per cycle was 2.81 fC at ss_hot and 2.59 fC at ss_cold, against
0.95 and 0.93 fC on the schematic. The two pairs' gate crossings already matched within 1.3 ps at
ss_hot, but the P pair delivered 53.5 fC per cycle against the N pair's 50.7 fC. Removing the
extracted capacitors of u2, u3, d2 and d3 from a 12-cycle copy of the locked deck took ss_hot from
2.77 to 1.37 fC, and removing those of the four switch gates only to 2.58 fC, so the wire on the
chains' inner nodes sets the difference. The DN chain was retimed in its last stage, where the
single-width sensitivities move ss and ff the same way or apart:

| Width change (12-cycle deck) | ss_hot (fC) | ff_hot (fC) |
|---|---|---|
| XMD6P 8 to 12 um | +1.17 | -0.18 |
| XMD7P 8 to 12 um | -1.28 | -0.95 |
| XMD6N 2 to 3 um | -0.53 | -0.12 |
| XMD7N 2 to 3 um | +0.85 | +0.86 |

- XMD6P at 4.5 um with XMD7P at 10 um gave 0.65 fC worst over the corners in the full locked runs,
  1.68 fC of charge_mismatch and 0.90 fC of skew, but leaked too much with EN low (above).
- XMD6P at 5 um with XMD7P at 10 um was drawn and gave no better linearity (2.13 fC at ss_cold).
- XMD6P at 4.5 um with XMD7N at 1.5 um was kept. It gives 0.09 to 0.56 fC in the full locked runs
  at the four corners (`signoff sim signoff/modrin.toml locked --samples 0`) and 0.80 fC of skew
  worst at tt and ss_hot.

## Amplifier supply gain

### Common-mode current lost in the compensation branch
On the extracted amplifier the VDD-to-VCN gain at 1 MHz was -35.8 dB at ss_cold (`signoff sim
signoff/modrin_amp.toml amp_psr`). Most of it came from the folding stage. The fold sources'
common-mode current follows VDD, because vbp misses VDD by 36.5 mV/V with only 0.24 V across its
feed, and because the fold nodes' capacitance to VSS draws current. That current would cancel in
the mirror, but the Rz and Cc branch at comp takes about 12% of the mirror's output, and that part
reaches VCN. Holding vbp ideal still left -39.5 dB at ss_hot. A matching branch at base (a copy of
Rz and 2 pF) gives the mirror the same loss on both sides, and the gain is now -44.9 to -50.7 dB
at every corner and crossing on the extracted block.

- With the balance capacitor returned to VSS, start-up rose from 1.40 to 1.76 us at ss_cold on the
  extracted top. IBA rises after PRE has fallen in the top, so neither capacitor is precharged, and
  the new one charged from base after release. Returned to nbias, it pushes the other way to Cc's
  tail.
- The balance raised the flat gain at 10 MHz from 2.31 to 2.45 at ss_cold, and the linearity
  stretch row went from 2.096 to 2.161 fC. Rz and its copy are now 102 kOhm, and the row reads
  2.049 fC there.
- On the extracted top the amplifier's own supply term had been cancelling half of the loop's
  ripple on VCN in S11 (-5.5 - 4.9j mV/V against 12.1 + 10.3j mV/V at ss_hot). With it gone, IDN in
  the psr bench rose from 1.28 to 1.73 uA/V at ss_hot, still under IUP, so the psr row did not move.

## Mismatch at typical on the drawn arrays

The S11 mismatch of the dc bench is the P main-replica error minus the N one. With the P sources
at 1440 um2 (pfet_01v8_lvt, 10.89 mV um) and the N fixed parts at 252 um2 (3.36 mV um), both near
gm/Id 11, the estimate is 0.45% from P and 0.30% from N, 0.54% in all. Before this change the
extracted top gave 0.565% rms over the 30 samples of seed 2, 1.34% worst (`signoff sim
signoff/modrin.toml dc --corner tt --samples 30 --at vdd=1.62 --seed 2`), and the schematic 0.45%
and 0.40% rms over seeds 1 and 2. Halving the sigma needs about twice the source area at the same
W/L and current. Three attempts were made:

- Attempt 1: every pump and replica source at twice the area and the same density, together with
  the control parts and the bias copies that mirror them (XMCP, XMVS), P fingers 17 x 4.25 um. On
  the schematic the rms over seeds 1 and 2 was 0.313% and 0.280% (0.297% over the 60 samples, 0.67%
  worst). Drawn with seven N rows, the top failed LVS, so its extracted start-up (2.06 us at tt,
  2.57 us at ff_hot) is indicative only.
- Attempt 2: the control parts and XMCP kept, the N fixed parts (119/4.25 um) in five rows, XMVS at
  the fixed parts' density. DRC and LVS passed and the top grew to 445 x 444 um, but start-up took
  2.34 us at tt and 2.86 us at ff_hot: the larger VBP load settled after PRE had fallen.
- Attempt 3: the circuit of attempt 2 on the bias with the start kick (section "Start-up through the
  VBNC filter"). Start-up takes 0.62 to 1.03 us over the four corners (`signoff sim
  signoff/modrin.toml startup --samples 0`), and the extracted top gives 0.369% rms over seed 1
  and 0.300% over seed 2, 0.337% over the 60 samples, with 0.79% and 0.81% worst (`signoff sim
  signoff/modrin.toml dc --corner tt --samples 30 --at vdd=1.62`, with and without `--seed 2`).
  This is the circuit now built. In the same runs psr fell by 0.1 to 0.2 dB (30.67 dB at ss_hot),
  and the locked gain spread to 94.0 to 101.5 uA over the corners (97.6 to 100.0 uA before),
  inside its 90 to 110 uA row; the cause of the wider gain spread was not analysed.

With the fingers joined in the extracted netlist (section "One device for each finger") every
device draws its own samples anew. The fresh-clone CI run of 254b409 gave 0.331% rms over seed 1
with 1.02% worst in sample 15, and seed 2 (`--seed 2`, work tree, same commit) 0.286% rms with
0.66% worst, 0.309% over the 60. The sigma is that of attempt 3, and the stretch row at 1% now
misses by 0.02 pp with the draw. It stands in the pending list.

## Current range

The range units (modrin_boost) were first judged on the schematic top at 400 uA, in hand runs of
the sign-off decks at each corner (one thread each). Each entry names its corner.

### Every switch open while the gates settle
In the first cut a unit's four switches were open while its gate lines settled after RANGE rose.
Its sources fell into triode, and when the steering started they gave their channel charge to OUT
and REP: -125 fC in the cycle of the release and REP 0.37 V off OUT at tt, in a locked run with
RANGE moving from 00 to 11. The sources now run into the rails through two small dump switches
while the gates move, and that cycle fell to -4.2 fC.

### Feeds that closed at once
The N feeds of the units' P gate lines sit on VBN. Closed at once, they lifted VBN by 38 mV for
about 0.1 us as their devices left triode, and the cycle of the change took -18 fC at tt. Their
switches now follow a 0.2 us RC ramp. VBN moves 13 mV and the worst cycle is -9 fC.

### Release in the middle of a pulse
With the dumps on the rails, a unit's switch nodes sit at 0.09 V (P) and 1.57 V (N) until the
steering starts. When the release fell inside a matched pulse they came up into OUT: -37 fC in that
cycle in a hand run at tt, and -89 fC with a current peak of -620 uA in the schematic run of the
sign-off deck (`signoff sim signoff/modrin.toml range_change --schematic --corner tt`), so the
charge settled 1.05 us after the change instead of at once. STEER now follows the opening of the
REP switches by two slow inverters (3.95 ns at tt), so the nodes come up into REP, and no cycle
after the release is off by more than 6 fC.

### Idle units parked on REP
The plan parked an idle unit on REP, so that its OUT switches see no voltage. With the units
placed, the top's own configuration (`signoff run signoff/modrin_top.toml`) gave a supply
rejection at 100 uA of 21.2 to 22.9 dB on the extracted top, against 30.6 dB without them (IDN
4.4 uA/V at ff_hot), and 34.5 dB at tt on the schematic with the idle units' REP switches held
open in a copy of the netlist, against 26.6 dB parked. The idle units' source and cascode drains, whose junctions
to the n-well at VDD we estimate at 0.3 pF a unit from their areas, carried the supply ripple
into REP. An idle unit now opens all four switches and keeps its switch nodes on the
rails through the dumps, so the gate of each OUT switch stands at least 0.57 V beyond OUT in
the off direction over the output range. The schematic top reads 34.7 dB at tt and 33.8 dB at
ss_hot again.

### Leakage of the units with EN low
With standard-Vt P devices at 0.15 um in the units' drive chains, the supply current with EN low
rose from 0.98 to 4.67 uA at ff_hot (the disabled bench on the schematic top), 1.2 uA a unit
against the 1 uA row. The units' logic now uses HVT P devices (1.16 uA), and with EN low every
switch of a unit opens (1.13 uA). What remains is the LVT sources' own leakage, about 50 nA a
unit. Two attempts to cut that failed at ss_cold, and both were taken out:

- Standard-Vt unit sources put their gate line at 0.35 V at ss, -40 C and 1.62 V. The N feed fell
  into triode, and the supply rejection at 400 uA dropped to 20.8 dB.
- An HVT supply switch in series with each unit's sources dropped 19 mV, which moved with VDD
  (1.03 V/V on the switched node), and the supply rejection at 400 uA fell to 24.7 dB.

The room came from the core instead. Its gno pull-up XMD7P, off with EN low, leaked 0.36 uA at
ff_hot, most of the 0.98 uA. Drawn 0.18 um long and 9.8 um wide (the drive of 8 um at 0.15 um at
tt) it leaks 1.3 nA, and the disabled current with the units placed and idle on the rails reads
0.82 uA at ff_hot on the schematic. In the fresh-clone CI run of 254b409, with the units not
placed, the row reads 0.63 uA at ff_hot. In the same run, with this pull-up and the joined
netlist together, the worst locked charge went from 0.53 fC (tt) to 1.72 fC (ss_cold), the
charge_mismatch row from 1.72 to 2.34 fC and the skew row from 0.84 to 2.04 fC, inside their
4 fC rows and the 2 and 3 fC aims of the drawn landing's review.

### Gain at 400 uA
On the schematic top the phase-error-to-charge gain at 400 uA, with leads of 250 ps, read 368 uA
at tt, 389 at ss_cold, 369 at ss_hot and 360 at ff_hot, against the range's 360 to 440 uA, and a
1 ns lead gave the same 91% at tt. At 100 uA with 250 ps leads it is 97.7%. During a lone P
conduction the P currents into OUT fell by 3 to 4 uA each, as OUT ramps 40 mV/ns into C1 at
400 uA and each switch node follows it. With C1 raised to 40 pF in a hand run the gain at tt read
95.7%, so about four points are that ramp. Two attempts on the units at ff_hot:

- Cascodes of half width (P 80 um, N 20 um): 359.7 uA against 361.3 uA. Not taken.
- Dump switches of 1 and 2 um in place of 4 and 8 um, less capacitance on the switch nodes:
  362.2 uA. Taken.

### Units placed in the top
With the units placed below the core and the sign-off decks run on the joined extracted top
(`signoff sim signoff/modrin.toml psr locked --at range0=0,1 --at range1=0,1 --corner
ss_cold,ff_hot`), two rows failed, and the units are not placed in the top yet:

- Supply rejection at 100 uA, with the units idle, fell to 29.1 dB at ss_cold and 27.9 dB at
  ff_hot (30.6 dB without them). IUP and IDN moved 2.0 uA/V at ff_hot. Holding VBP to VDD with an
  ideal 10 nF in the same deck brought IUP to 1.42 uA/V and the row to 31.0 dB, while VBPC, VBN
  and VBNC held gave nothing. The suspect, not yet confirmed, is the capacitance of the units'
  VBP wiring to their P feeds against the 160 uA VBP diode. Isolating that line in the units
  behind a resistor is the next step.
- At 400 uA the net charge per cycle read 75 fC at ss_cold (16 fC row), steady from cycle to
  cycle, and the gain 492 uA, where the schematic gives 5.5 fC. The static S11 current of the
  same netlist is -5 uA and REP sat 4.6 mV from OUT, so the error is in the switching. The
  currents through the OUT switches of the same run, over the matched cycles, gave 62 and 61 fC
  a cycle for the core's P and N pairs, and 82 and 68, 75 and 60, 82 and 38 fC for the three
  units' pairs. The units' four switch gates carry 29 to 35 fF of wiring each, against 7 to
  8 fF in the core, because the drive chains sit in rows apart from the switches, and the last
  stages were sized for the core's load. Three runs of the same deck, each on a copy of the
  extracted netlist with one edit, did not remove it: standard-Vt P devices in place of HVT in the units' chains gave
  71 fC, their last stages and the NAND and NOR partners at three times the width gave 67 fC, and
  10 nF on each unit's own source gate lines gave 70 fC (to VSS on the N lines) and 75 fC (to VDD
  on the P lines). So the unit's P pulse comes out wider than its N pulse before the last stage,
  in the inner nodes of its chains or at their UP and DN inputs, and the chains must be drawn
  beside their switches and retimed on their extracted loads, as the core's were.

## Simulation

### Ringing of the trapezoidal method on the extracted top
The locked run of the extracted top at tt showed about 10.9 uA rms on the filter current between
pulses, with a period near 80 ps, against 0.45 uA on the schematic. The same deck with
`method=gear`, run by hand outside sign-off, has 0.001 uA rms there and gives 1.86 fC of net
charge against 1.75 fC with the trapezoidal method, with the same gain (97.9 uA). The ringing is
numerical and its mean is 5 nA. With `trtol=1` and the trapezoidal method (next entry) the
same run has 0.07 uA rms there and 1.69 fC of net charge.

### Start-up of the schematic held by integration ringing
The schematic run of the start-up bench (`signoff sim signoff/modrin.toml startup --schematic`,
on 800b9e7) gave 9.9 us at ff_hot, where the extracted top gave 1.03 us. The bias nodes were flat
within 80 uV after 6 us, and VBNC had settled from the filter by about 2 us, but the current into
the held OUT alternated from one 5 ns step to the next, 2.4 uA each way about its mean, so the 2
percent band never held. It is the trapezoidal method's ringing at the default truncation-error
factor, as in the locked bench. The bench now runs trtol 1: 0.79 us at ff_hot on the schematic
and 0.62 to 1.02 us on the extracted top.

### Time of a whole sign-off run
On the extracted top a locked run takes 3 to 4 minutes and the first dc bench, which swept 56
points in each state with gmin stepping at every point, 2 to 4 minutes per sample. The dc sweep now
takes the 15 points of 0.7 to 1.05 V in 25 mV steps, and the skew row runs delays of -100, 0 and
+100 ps. `.ci/run` in a fresh clone of befd374 still took 42 minutes on 8 cores, over the
30-minute aim, and a third of it is the 30 locked samples of charge_mismatch on the extracted top.

The stiffer bias and the doubled sources took the extracted top from 447 to 612 devices, because
every finger is a device of its own in the extracted netlist (the VBP feed XMN2S alone is 64). A
locked run at tt went from 146 to 248 s (`signoff sim signoff/modrin.toml locked --corner tt
--samples 0` on 2d0661e and on 9fd289e, side by side), and `make test` in the work tree of 9fd289e
took 54.5 minutes. The locked and skew benches now run a 100 ps step limit: on the extracted top the
locked charge moved from 0.53439 to 0.53375 fC at tt and from 0.08532 to 0.08470 fC at ss_cold, and
the skew figure at ff_hot (200 ps edges, 100 ps apart) from 0.84308 to 0.84376 fC, while a locked
run at tt took 134 s in place of 182 s (the run's deck in plain ngspice, one thread, three runs side
by side). The linearity bench keeps 50 ps, because 100 ps moved its
figure by 0.010 to 0.014 fC. The top's own configuration judged the charge row with a second
locked run at four corners (278 s of the run), which the main configuration already makes on the
same extracted top; its row is now supply rejection. `.ci/run` in a fresh clone of 7500bd5 took
43.4 minutes (2604 s) on 8 cores, still over the 30-minute bound: the spec check took 2165 s and
the two faults 302 s. What remains is the extracted device count. Drawing the bias's large devices
(XMN2S, XMDS, XMDC, XMN2C and the reference they copy) in wider fingers, each together with the
device it copies, would cut it without changing a ratio; it is not done.

Timed runs of 5d196d1 on the extracted top, one thread each, gave 160 to 165 s for a locked run,
76 to 88 s for a dc run, about 95 s for a skew run, 240 s for a linearity run and 228 s of wall
time (309 s of processor time) for the model bench at one corner, of which about 100 s was its
transistor sweep. With 64 dc runs, 34 locked runs and 24 skew runs in the spec check, the dc bench
alone was a third of the processor time. Two changes followed:

- The dc bench and the model bench's transistor sweep now sweep OUT as a slow transient (next
  entry but one). `signoff sim signoff/modrin.toml dc --corner tt` took 12.6 s in place of 88 s,
  and the model bench's transistor sweep 9 s in place of about 100 s.
- The locked and skew benches run a 200 ps step limit. In hand runs of the sign-off decks (one
  thread) the locked charge moved from 0.5338 to 0.5330 fC at tt and from 0.0847 to 0.0835 fC at
  ss_cold, the gain from 96.380 to 96.385 uA at tt, and the time points fell from 20128 to 14366
  at tt. The skew row at ff_hot (`signoff sim signoff/modrin.toml skew --corner ff_hot`, 100 and
  200 ps side by side) moved by at most 0.0011 fC over its six runs (0.84376 to 0.84363 fC
  worst) and took 329 s of processor time in place of 414 s. A 400 ps limit moved the locked
  charge at tt by 0.008 fC and was not taken. The linearity bench keeps 50 ps, because 200 ps
  moved its figure at tt from 1.6924 to 1.7115 fC.

### One device for each finger
Magic extracts every finger of a drawn device as a transistor of its own, so the extracted top of
ff64a71 held 578 transistors for the schematic's 125, and placing the range units took it to 941.
`make extracted` now joins the fingers that share gate, bulk, model, size and the pair of source
and drain nets into one instance with nf fingers, the total width and the summed junctions
(`python/modrin/fingers.py`), and `signoff/modrin.toml` names the joined netlists as the
extracted ones. Every capacitor of the extraction stays. The kit's mismatch term scales with the
instance's whole area, so a joined device draws one sample with the sigma of its fingers
together. On the locked deck of the fresh-clone CI run of ff64a71 at tt (one thread, outside sign-off,
side by side) the joined top took 18 s in place of 105 s, with 0.52442 fC in place of 0.53297 fC,
the same gain to 0.003 uA and the same power to five digits. The 30 dc samples at tt and 1.62 V
(`signoff sim` of the same configuration with the joined top) gave 0.289% rms and 0.659% worst,
against 0.369% and 0.794% with one transistor a finger: the samples are new draws, and the
schematic's 30 give 0.327%. A test runs four fingers and their joined instance in ngspice and
holds their currents equal within 1e-6. ngspice's KLU solver took a locked run of the joined top
from 14.8 to 12.8 s with the same figures, but with it the model bench's decks of the compiled
model stopped on "incomplete or empty netlist" in a fresh-clone CI run, so the default solver
stays. `.ci/run` in a fresh clone of 254b409 took 10.6 minutes on 8 cores, with 321 s for the
spec check and 148 s for the two faults (2165 s and 302 s on 7500bd5).

### Charge figures that moved with the step limit
The transient benches ran with a 20 ps step limit and the default truncation-error factor (trtol
7). In hand runs of the sign-off decks of the extracted top (the run folders of the last `make
test` before this change, rerun with other step limits), the locked run at ss_cold gave 2.55, 2.67,
2.65, 2.66 and 2.70 fC with limits of 10, 15, 30, 40 and 20 ps, and the linearity figure at tt moved by 0.06 to 0.14 fC between
20 and 50 ps, so the error of the integration was of the order of 0.1 fC. With trtol 1 the same
runs give 2.589 and 2.592 fC at 50 and 25 ps at ss_cold, and 1.756 and 1.762 fC of linearity at tt.
The locked, skew and linearity benches now run trtol 1 with a 50 ps limit, in about half the time
of the old setting. Their figures moved by up to 0.11 fC (locked at ss_cold, 2.70 to 2.59 fC).

### Every dc point from a cold start
ngspice in HSPICE compatibility mode (`ngbehavior=hsa`, which the kit's models need) solves each
point of a dc sweep from a cold start. Newton does not converge there on this circuit, and gmin
stepping is slow or fails before source stepping finds the point, about 70 s for the two sweeps of
the dc bench on the extracted top. The dc bench now goes to source stepping at once (`noopiter
gminsteps=0`) and takes about 25 s with the same figures. In hand runs of the dc deck at the four
corners and in `signoff sim signoff/modrin.toml dc --corner tt` with its 60 samples, mismatch moved
by less than 1e-5 pp and compliance by less than 1e-4 pp.

Source stepping still took 30 cold solves of about 1580 Newton iterations each, 76 to 88 s a run
on the extracted top, because ngspice in this mode repeats the operating point at every point of
a dc sweep. The dc bench now drives OUT with a staircase of 15 steps of 25 mV, one a millisecond,
and runs a transient with the backward-difference method and steps of 0.1 to 0.2 ms, so that each
point starts from the one before; the current is read at the end of each millisecond, a thousand
times the slowest time constant of the circuit (the VBNC filter, about 1 us). The second state
(S10) is a second transient after the switch parameter changes. The model bench's transistor
sweep does the same over 29 points of 12.5 mV. Side by side with the old bench
(`signoff sim signoff/modrin.toml dc --corner ss_cold,ss_hot,ff_hot,tt` on both), compliance agreed
within 1e-4 pp (0.048077 and 0.048077% at tt, 0.067852 and 0.067951% at ss_cold, 0.11482 and
0.11477% at ss_hot, 0.038319 and 0.038318% at ff_hot) and the bias voltages to the digits printed.
The 30 samples at tt and 1.62 V (`signoff sim signoff/modrin.toml dc --corner tt --samples 30 --at
vdd=1.62`) give 0.79446% worst in sample 2 and 0.369% rms, the figures of the old bench. The model
bench at tt (`signoff sim signoff/modrin.toml model --corner tt`, old and new side by side) gave
a model_match figure of 8.4e-6 pp in place of 9.0e-6 pp, and its S10 currents agreed within
0.1 nA.

### Top cell
- The locked run of the first extracted top stopped at 90 ns on a time step too small at the
  default tolerance. The top's configuration takes `reltol=1e-4`, as the main one does.
- The top script's spacing check rejected the bias's own VDD and IREF pins, which sit exactly
  0.3 um apart, by a rounding error. It now compares against 0.299 um.
- A new pin order on the bias pushed the amplifier 24 um left. The top pins now drop in the gap
  beside the core, and the amplifier's position is searched from the blocks' labels.
- The top GDS holds its child cells as they were when it was written, so one run used a core from
  before a change. `make layout` rebuilds every block before the top.

## Model

The figures below come from the model bench at tt on the extracted top (`signoff sim
signoff/modrin.toml model --corner tt`), with the compiled model rerun by hand on the same
transistor records while the model changed.

### Driver delay taken as injected charge
The first model had no delay. The transistor current of a lone pulse starts about 180 ps after its
input, so the fitted turn-on charges came out near -19 fC for both pairs. In lock these large
charges sit 19 ps apart, and the model's current had spikes of 500 uA. The spur record then moved
with the time step (2.0, 7.1 and 3.0 uV of ripple at 5, 20 and 100 ps) and stood 6.8 dB from the
budget. Each pair now has a delay chain of three lags, fitted to the time at which the transistor
current reaches half its value. The injected charges are -1.8 and -4.2 fC, the ripple reads 3.78
to 3.90 uV from 2 to 100 ps of step, and the budget agrees within 1 dB.

### Memory that could not be fitted
A memory of two lags that changed the DN current only gave a fitted strength of zero, because the
largest error is in the lead cycles themselves: 1 ns of lone DN conduction delivered 1.1 fC less
than the model. The replica loop moves VCN while one pair conducts alone, so the memory is now one
lag driven by the difference of the two conductions and acting on the DN current at once. The
residual of the fit pulses went from 0.49 to 0.15 fC rms with a time constant of 4.7 ns.

### Matched charge lost to the memory
With the extra conduction set from the lone pulses alone, the matched cycles of the model carried
0.16 fC less than the transistors once the memory was in. The edge fit now keeps the matched
charge, the net of a locked cycle, and shares what the lone pulses leave between the two pairs.
