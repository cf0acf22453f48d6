Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show with numbers. The
table keeps each fault, its fix and what covers it now. Rows R1 to R8 come from that review. Rows
C1 and C2 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard P cascode needs about 1.39 V of Vsg at ss_cold and 1.62 V, which leaves VBPC
       near 0 V, so the NMOS leg feeding its diode cannot sink current and the P source loses
       its headroom.
     - serious
     - The P cascodes, the VBPC diode and every PMOS cascode in the amplifier are
       pfet_01v8_lvt. The leg into the VBP diode is a low-voltage cascode.
     - The compliance row at ss_cold and ss_hot (IUP at 1.05 V). The dc bench prints VBP,
       VBPC, VBN and VBNC.
   * - R2
     - From all-off, VCN must slew about 0.9 V while REP winds up against the 12.5 uA
       imbalance. The double-integrator recovery takes 2.1 to 2.5 us against 2 us.
     - serious
     - PRE, high while EN is low and for about 0.4 us after it rises, ties REP to OUT and VCN
       to VCP, a diode copy of the control part.
     - The startup row at every corner, from the EN-low operating point with no initial
       condition on REP or VCN, and the same bench with OUT at 0.7 and 1.05 V outside CI.
   * - R3
     - With the zero at 0.5 MHz the S11 margin falls to 52 degrees at ff_hot, where the kit's
       resistors and MIM are low and gm1 drops.
     - serious
     - Zero at 0.3 MHz with a flat gain of 2, second pole at 15 MHz or more, a degenerated
       input pair so that gm1 Rz is a resistor ratio. S11 at ff_hot is the design case.
     - The phase_margin row in S00 and S11 at every corner, the lower of the two.
   * - R4
     - The plan took loop gain at 1 MHz for supply rejection, but 1 MHz lies at the S11
       crossover. An amplifier built to the old split gives about 23 dB.
     - moderate
     - No loop credit. The amplifier's second stage and compensation node are referred to
       VSS, and VBP has at most 30 fF to VSS.
     - The psr row at every corner, with IDN from S10 and S11 as phasors.
   * - R5
     - With 50 and 30 um2 per source device the S11 mismatch sigma is 1.68%, so one of 30
       samples fails with about 8% probability.
     - moderate
     - Each P source at least 104 um2 and each N source at least 62 um2 of gate area
       (sigma 1.2%).
     - The mismatch row, 30 fixed-seed samples at tt and 1.62 V.
   * - R6
     - An undegenerated LVT pair in strong inversion leaves the tail 0 to 0.03 V at an input
       of 0.7 V at ss_cold and loses a third of its current.
     - moderate
     - The pair runs near gm/Id 20 with about 0.08 V of resistor degeneration.
     - The dc bench at 0.7 V at ss_cold, and the phase_margin row at ss_cold.
   * - R7
     - With the loop filter on OUT in S11 the main control part also drives INM, and the
       margin falls to about 20 degrees. S11 lasts only one pulse in locked operation.
     - moderate
     - The loop bench runs S00 with the loop filter and S11 with OUT held by the bench.
     - The loop bench's two states.
   * - R8
     - The leakage budget read 20 pA where 0.5 fC over 25 ns is 20 nA.
     - minor
     - Corrected in the plan.
     - The charge row at ff_hot.
   * - C1
     - Only the charge row was to be judged on the extracted top. A layout with the 30 fF
       that the plan allows on VBP, against 15 fF in the schematic, costs 1.4 dB of supply
       rejection that no run would see.
     - moderate
     - Every row is to run on the extracted top once it is drawn. Until then the schematic
       carries the full 30 fF on VBP, and the VBP diode runs at 80 uA so that the psr row holds
       with it.
     - The psr row, now on the extracted top, where the wire loads are the drawn ones (row E1).
   * - C2
     - PRE came from ENB through one RC, so it rose late when EN fell. With the pull-up
       removed, PRE stayed at 0 V through EN-low pulses of 0.1 and 0.2 us at tt, so those
       pulses skipped the preset. The review expected the restart to begin from a rail and
       miss 2 us. That part did not show in this circuit: the startup bench after EN-low pulses
       of 0.1 to 1 us settled within 0.67 us at every corner without the pull-up, because Cr
       and Cc hold their charge through a short disable.
     - minor
     - A PMOS gated by EN pulls the RC node to VDD at once when EN falls, so every disable
       ends in a full preset.
     - The restart row: the startup bench after EN-low times of 0.1, 0.3 and 1 us at every
       corner.

Review of the first landing
---------------------------

The first cut was read at a design review with its netlists, benches, waveforms, the crossings of
the ranges and the pump driven by a PFD of kit standard cells. Rows L1 to L7 are the faults it
found. The figures after each fix name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The net charge followed the skew between each switch pair's two inputs, 6.6 fC for 50 ps
       at tt, and -8.7 to -19.1 fC with a PFD of kit cells that drives UPB and DNB through
       inverters.
     - serious
     - UP and DN are the pump's only switch inputs. Each pair is driven from one edge inside the
       pump through two paths of equal depth (an inverter on one side, an always-on gate on the
       other) with a weak cross-coupled pair between them. The P pair crosses low and the N pair
       high, so each makes before it breaks.
     - The skew row of the project's configuration: matched 500 ps pulses with UP and DN up to
       100 ps apart and input edges of 50 and 200 ps, at every corner, at most 4 fC. The locked
       bench drives UP and DN only.
   * - L2
     - The charge of a cycle followed the phase error of the cycles before it (2.9% between the
       settled UP-leading and DN-leading charges, up to 3.7 fC off a straight line).
     - serious
     - Three recorded attempts on Cr and the amplifier's flat gain (see the design failures).
       The departure scales with gm_c over Cr and with the flat gain, and halving the flat gain,
       the best of them, cost start-up margin that the binding row needs.
     - The linearity bench and its stretch row (at most 1 fC), printed at every corner.
   * - L3
     - Supply rejection had 1.3 dB of margin at ss_hot on the schematic.
     - moderate
     - The P sources are 480/3 um and the P switches 16 um wide, so the source keeps more than its
       saturation voltage. Gate capacitors from VBP and VBPC to VDD changed nothing and were
       removed. The schematic has 33.4 dB at ss_hot, but the extracted circuit misses 30 dB
       (row E1).
     - The psr row on the extracted circuit.
   * - L4
     - IBA floated with EN low and 3.1 uA went into the compensation network.
     - moderate
     - An NMOS gated by ENB clamps IBA to VSS (XMKI in the bias).
     - The disabled_current row of the project's configuration, from a 2 us transient with EN
       low, at most 1 uA beyond IREF.
   * - L5
     - The control part had 60 mV above saturation at ss_cold while VCN moves 85 mV in
       phase-error runs.
     - moderate
     - Control resistor 6 kOhm and the control part at half the fixed part's density, with Cr at
       15 pF to keep the loop's crossover. A higher VBNC would also have done it but cost 2.2 dB
       of supply rejection.
     - The dc bench's operating points at ss_cold (155 mV over 0.7 to 1.05 V in S11, schematic),
       and the locked and linearity benches at ss_cold.
   * - L6
     - Plain ngspice stops on the pump's 1.2 um control fingers without ``set ngbehavior=hsa``.
     - minor
     - The README gives the .spiceinit lines that a user's deck needs. The present netlists, with
       2.4 um N fingers, also ran without them in a plain operating point at tt.
     - The README's use section.
   * - L7
     - The stretch mismatch row read the nominal circuit (3e-6%). Its 30 samples give 1.89%.
     - minor
     - The row runs its samples. The P and N sources went to four times their area, and every
       mirror copy in the bias to the same unit finger.
     - The mismatch_typical stretch row, 30 fixed-seed samples at tt.

Review of the drawn circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - On the extracted leaves, supply rejection at ss_hot fell from 32.0 to 22.4 dB, although
       the extracted devices alone give 31.0 dB. The bias runs from a 10 uA reference, so 1 fF
       from VDD into IREF or VBN moves every pump current by about 0.06 uA/V at 1 MHz, and the
       wiring holds tens of fF between nets that follow VDD and nets that must stay on VSS. No
       single capacitor dominates. Taking out the ten largest and adding an ideal 20 pF on VBN
       gave only 28.2 dB, and a 20 pF VBN bypass would slow the bias start past 1 us.
     - serious
     - Layout separation of the two families of nets in the bias and the core, with VSS and VDD
       shields, took ss_hot to 29.4 dB on the extracted top (30.3 to 31.1 dB at the other
       corners). The remaining fix is in the circuit, a reference node that does not hang on the
       10 uA diode, and is open.
     - The psr row on the extracted circuit, listed in the pending list with its best figure.

Review of the drawn landing
---------------------------

The drawn and modelled circuit was read again as a whole: a fresh clone's CI run, the extracted
top's netlist, the locked waveform at ss_hot, 30-sample dc runs of two seeds on both netlists,
the model bench's sweep, and Magic's antenna check on the drawn top. Rows D1 to D6 are its
findings. The figures under "Covered by" come from the fresh-clone CI run of 254b409, except the
crossings (``make crossings`` on the same circuit) and the second mismatch seed (a work-tree run of
the same circuit).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Supply rejection 29.42 dB at ss_hot on the extracted top (IUP 2.09 uA/V in S10), and 29.9
       and 29.5 dB at two crossings. Holding the bias nodes to their rails in AC showed VBP's
       ripple against VDD as the largest entry, then VBN and VBNC (53 mV/V at ss_hot, its 5 uA P
       copy out of headroom), and a floor of 1.16 uA/V in the output stack itself.
     - serious
     - A local 10 uA reference beside the IREF pin feeds only the VBP and VBPC feeds; the core's
       VBN comes from a 40 uA diode; VBNC from a 40 uA generator with headroom, filtered by
       234 kOhm and 4 pF with a PRE bypass; the IREF P switch removed and the reference wiring
       kept off VDD; the amplifier's supply gain cut to -44.9 to -50.7 dB by a balance branch
       (row tightened to -40 dB). The output stack's floor was not cut, so the 33 dB aim is not
       reached (design failures, "Supply rejection on the drawn circuit").
     - The psr row at every corner on the extracted top (30.64 dB worst, at ff_hot); the
       crossings table (30.64 dB worst, at fs, 85 C, 1.62 V); the startup row; the amplifier's
       block row at -40 dB.
   * - D2
     - Net charge 2.81 fC at ss_hot, charge_mismatch 3.71 fC and skew 3.06 fC on the extracted
       top, against 4 fC, because the wiring on the drive chains' inner nodes widened the P
       pair's conduction against the N pair's.
     - moderate
     - The DN chain's last stage retimed on the extracted loads: gnr's pull-up (XMD6P) 8 to 4.5 um
       and gno's pull-down (XMD7N) 2 to 1.5 um (design failures, "Switch drive on the drawn top").
     - The charge (1.72 fC worst), charge_mismatch (2.34 fC) and skew (2.04 fC) rows on the
       extracted top.
   * - D3
     - The stretch mismatch row at 1% passed or failed with the draw: worst of 30 from 1.0 to
       1.4% with the seed, rms about 0.5% on both netlists.
     - moderate
     - P sources 680/4.25 um (2890 um2) and N fixed parts 119/4.25 um (506 um2) in the pump and
       the replica, at the old W/L; start-up kept within 2 us by the bias's start kick. The
       extracted rms over 60 samples of two seeds is 0.309% (design failures, "Mismatch at
       typical on the drawn arrays").
     - The mismatch_typical stretch row and the mismatch row (1.02% worst of 30, missed by the
       draw and listed in the pending list; 0.309% rms over 60 samples of two seeds).
   * - D4
     - The model row compared model and transistors at the fit's own 15 output voltages, so it
       reported the fit's residual, and the model fault was caught at ss_hot alone (0.548 pp).
     - moderate
     - The fit takes the 25 mV midpoints and the row judges the whole grid including its ends.
       The fault (P switches at 1.6 um) still gives its largest figure at ss_hot; no slip that
       moves the model's figure by more was found among those tried (the README's section
       "Model").
     - The model_match row (1.3e-4 pp worst; the fault 0.587 pp at ss_hot) and its fault.
   * - D5
     - No LEF abstract for the level above.
     - minor
     - ``make lef`` writes the top's LEF with Magic under build/lef, and the top's analog
       configuration lists it.
     - signoff's lef check in modrin_top.
   * - D6
     - signoff checks no antennas, and the switch gates hang on drive wiring.
     - minor
     - ``make antenna`` runs Magic's antenna check on the drawn top in ``make test`` and fails on
       a violation or on a check that cannot run.
     - make test (0 violations on the drawn top).

Review of the supply-rejection and current-range plan
-----------------------------------------------------

The plan's sections "Supply rejection on the drawn circuit" and "Current range" (Modrin
architecture) were read by one reviewer with the specification, the circuit and four of its
testbenches, by hand arithmetic on the kit's model files. M5 and M6 concern the supply rejection
built here. M1 to M4 and M7 concern the current range. Its leaf, modrin_boost, is drawn and
signed off alone, but it is not placed in the top yet, so no row of the range covers these
findings and the range stands in the pending list (design failures, "Current range").

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Range units with N parts copied from the 87.5 uA fixed part leave the control parts at
       31 uA each at 400 uA, 9.4% of S11 mismatch (estimate).
     - serious
     - Each unit's N source is a fixed part of the full 100 uA (136/4.25 um) with no control
       part, fed from a diode of its own at a tenth.
     - Built in the leaf; the range mismatch row waits for the units in the top (pending row
       current_range).
   * - M2
     - At 400 uA the bias settles after PRE falls, so start-up at ss_cold begins from the rails
       (2.3 to 3 us, estimate).
     - serious
     - The units carry their own gate lines, so the core's bias and preset keep their load. Each
       range pin has a turn-on timer (about 1 us at tt) before its units steer.
     - Open: no start-up row at 400 uA runs yet (pending row current_range).
   * - M3
     - Gain cycles with a 1 ns lead at 400 uA rail VCN and cut the gain to about 88% (estimate).
     - serious
     - The locked measurement takes its lead from the bench's parameter. On the schematic top the
       gain with 250 ps leads is 90 to 97% of 400 uA. About four points are lost to OUT ramping
       into C1 at 400 uA (design failures, "Gain at 400 uA").
     - Open: the gain row at 400 uA waits for the units in the top (pending row current_range).
   * - M4
     - A range change in lock shares the units' gate charge with VBP and nearly cuts every P
       source off for about 0.1 us (estimate).
     - serious
     - Another mechanism, to keep the change within 2 us: each unit's source gates are diodes of
       its own, fed by copies on VBN and VBP through switches that ramp over 0.2 us, so a change
       moves VBN by 13 mV (tt). The sources run into the rails while the gates settle, and the
       steering starts a few ns after the switch nodes reach REP. benches/range_change.sp and its
       measurement are written.
     - Open: the range change rows wait for the units in the top (pending row current_range).
   * - M5
     - An amplifier supply gain of -33 dB costs 1.79 uA/V on IDN, which alone misses 30 dB at
       1.98 V.
     - moderate
     - The balance branch at the amplifier's mirror (a copy of Rz and 2 pF): -44.9 to -50.7 dB
       on the extracted block at every corner and crossing.
     - The amp_psr row of modrin_amp at -40 dB (-47.25 dB worst, at ss_cold), and its crossings.
   * - M6
     - A 40 uA second diode alone leaves about 0.5 uA/V of layout term (estimate), and IDN did not
       show the VBN ripple that would explain IUP.
     - moderate
     - v(VBN), v(VBP), v(VBPC) and v(VBNC) measured against VDD first (the breakdown table in the
       design failures); the long lines now sit on the 40 uA VBN diode and the 160 uA VBP diode,
       and the reference is local to IREF.
     - The psr row at every corner and the crossings.
   * - M7
     - Range units that are off float SP near VDD and leak 10 to 30 nA into OUT at ff_hot
       (estimate).
     - minor
     - Parked on REP, the idle units carried supply ripple into REP (21 to 23 dB on the extracted
       top). An idle unit opens all four switches and holds its switch nodes on the rails, so
       each OUT switch is driven off by at least 0.57 V.
     - Open: the charge row at ff_hot with the units placed waits for them in the top (pending
       row current_range).
