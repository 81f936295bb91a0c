Design review
=============

The plan of KARDIS was reviewed before any design work by reading and hand
calculation. The table keeps each finding with its failing case, its severity,
the fix that went into the plan and the test or run in this repository that
covers it. Figures quoted as measured come from ``signoff sim
signoff/kardis.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold`` on the
extracted core (after ``make layout``) unless a row names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 40 GHz stage 1 lags 10 degrees while M1's gate-source voltage lags
       15 to 30 degrees, and IM3 at 2f1 - f2 carries that lag once, so the
       benefit stops near 4 to 6 dB.
     - serious
     - The CDS IM3 current must reach X within 8 degrees of the main path's,
       so stage 1 gets a matching pole near 17 to 22 GHz.
     - ``benches/paths.sp`` prints ``lag_main_deg``, ``lag_cds_deg`` and
       ``lag_diff_deg`` (``make paths`` at every corner), and the cds row.
       With the tank on the drawn core: 6.4, 11.7, 9.3 and 1.5 degrees at
       tt, ss_hot, ss_cold and ff_cold, so the rule is open at the slow
       corners (``cds-phase`` in ``signoff/pending``).
   * - R2
     - A 0.4 mA stage 1 loaded by ro and Rf has its pole near 1.3 GHz, and
       the path must then remove 28 to 41 % of a1.
     - serious
     - Stage 1 gets its own load and about 1.5 mA, for abs(A1) of 2 to 2.5.
     - ``benches/paths.sp`` (``abs_a1``, ``stage1_pole_ghz``) and the power
       row.
   * - R3
     - The share r of a1 that the path removes was in neither the S21 nor the
       NF budget, which gave 5.2 to 6.3 dB of NF.
     - serious
     - r is held at 0.15 or below and both budgets carry it.
     - The sparam and noise rows at ss_hot and ``r_share`` from
       ``benches/paths.sp``. Measured r is 0.12 to 0.15, and the nf row is
       met at every corner (4.94 dB at ss_hot).
   * - R4
     - A self-biased stage 1 loses its current at ss_cold and over-cancels
       at ff_cold.
     - serious
     - The stage-1 nMOS is mirrored from iref and the pMOS is held by the Rf
       loop, so abs(A1) stays within 10 % at code 4.
     - The iip3 row at ss_cold and ff_cold (-4.54 and -1.60 dBm), and the
       row stage1_gain (``abs_a1`` 4.13 to 5.05, 1 % over at ff_cold, open).
   * - R5
     - With the pair on the wrong side of its gm3 zero, IM3 doubles and the
       cds row reads about -4 dB.
     - serious
     - ``make size`` checks the sign of gm3 of N1, P1, MN2 and MP2 against M1
       at every corner and fails when one differs.
     - ``tests/test_sizing.py`` and the cds row.
   * - R6
     - A DC sweep at GATE cannot pass the coupling capacitors, so the
       mismatch row would judge the CDS-off circuit.
     - serious
     - The DC-transfer benches sweep stage 1 and the pair at their own
       inputs and compose them, and the model scales each branch to its
       in-band value.
     - ``benches/model.py`` and ``benches/mismatch.py`` (``kardis/fitbench.py``),
       and ``tests/test_model.py``: the model row is met at every corner on
       the drawn core (0.37 to 1.37 dB).
   * - R7
     - Near a deep null the per-sample IIP3 is skewed, and 1/8-size replicas
       move the CDS term 15 % per 5 mV.
     - serious
     - The spread of the cancelled term is budgeted under 0.4 times the
       nominal residual, and VBN2 and VBP2 come from full-size replicas.
     - Full-size replicas are in ``design/kardis_bias.sp``. The
       iip3_mismatch row gives -2.77 dBm (30 seeds at tt), with the
       cancelled ratio's sigma 0.02 times the residual (``doc/model.rst``).
   * - R8
     - The follower source sits near 0.25 V at ss_cold and the two-tone
       trough pushes the sink into triode.
     - serious
     - The follower gate is AC-coupled and held at VDD, and the trough must
       stay 100 mV above the sink's VDSAT at ss_cold.
     - ``benches/iip3.sp`` prints ``buffer_headroom_mv`` against a bench
       replica of the sink. Measured 117, 55, 36 and 182 mV at tt, ss_hot,
       ss_cold and ff_cold, open at the slow corners.
   * - R9
     - A 5 ns window holds 37.5 periods of 7.5 GHz and reads the tone 3.9 dB
       low.
     - serious
     - 4 ns for the single tone, 5 ns for the two-tone, 20 ns for the sweep.
     - ``tests/test_spectrum.py`` (off-bin tone refused, on-bin read exactly)
       and the function row.
   * - R10
     - A power-up in the function bench at a 1 ps step runs 35 to 70 minutes
       a corner.
     - serious
     - The function deck starts from the operating point with the tone on.
     - ``benches/function.sp`` and the run time that ``.ci/run`` prints.
   * - R11
     - At -35 dBm IM3 nears the numerical floor, and at -25 dBm fifth-order
       terms can push the slope over 3.3.
     - minor
     - Levels of -25 and -30 dBm, a floor 20 dB under the smallest IM3, and
       the slope within 2.7 to 3.3.
     - ``tests/test_iip3.py`` (slope refusal), ``tests/test_spectrum.py``
       (attenuator floor) and ``im3_slope`` from the iip3 bench (3.11 to
       3.16).
   * - R12
     - A load Q of 1.5 centred at 7.5 GHz leaves S21 at 9 GHz 2.7 dB under
       mid-band.
     - minor
     - The load peaks near 8.5 GHz and S21 is quoted as the band minimum.
     - The s21 row.
   * - R13
     - Decoupling every bias at its RF node would short the pair's gates.
     - minor
     - VBN2 and VBP2 are decoupled on the mirror side of 5.2 kohm.
     - ``pair_gate_ratio`` from ``benches/paths.sp`` (0.98 at every corner).
   * - R14
     - With a loop gain below 1 the loop bench finds no crossover.
     - minor
     - The loop bench prints the DC loop gain, and a loop that never
       crosses 1 fails the run.
     - ``benches/loop.sp`` (``dc_loop_gain`` 5.2 to 7.3), the bias_loop_pm
       row, and ``tests/test_loop.py``, which checks the probe on a loop of
       known gain and shows that a loop under 1 prints no margin.
   * - R15
     - The configuration of kind models runs no DRC or LVS, so the extracted
       rows could stay on the schematic.
     - minor
     - The drawn core gets its layout key and parasitics in
       ``signoff/kardis.toml`` and its own configuration of kind analog.
     - ``signoff/kardis_core.toml`` (``signoff run``: DRC, LVS and the
       core's idle current at four corners, with the layout fault
       ``vbn2_replica_via``), and the layout key with ``parasitics = "c"``
       in ``signoff/kardis.toml``, so ``signoff run signoff/kardis.toml``
       runs every row on the extracted core.
   * - R16
     - The model bench repeated the transistor two-tone at two levels.
     - minor
     - The model bench runs the transistor two-tone at -25 dBm alone.
     - ``kardis/fitbench.py`` (``transistor_two_tone``, one level) run by
       ``signoff sim signoff/kardis.toml model``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A resistor load of stage 1 keeps its value while gm falls with
       temperature at a fixed iref, so abs(A1) drifts past the 10 % rule.
       A DC sweep of stage 1 cannot see an AC-coupled load either, so a
       mismatch bench scaled once per corner would judge another circuit.
     - serious
     - Open. An AC-coupled triode nMOS load biased from VBN1 tracks gm but
       made stage 1 expansive and added to M1's IM3 (see
       ``doc/design_notes.rst``), so the rppd load stays for now. The
       mismatch bench must fail unless its DC abs(A1) agrees with the
       in-band value.
     - The row stage1_gain of ``signoff/kardis.toml`` (``abs_a1`` from
       ``benches/paths.sp`` within 10 % of 3.26): 2.89 at ss_hot, so the
       drift shows and the row is listed in ``signoff/pending``. The rule for
       the mismatch bench is written into its pending row.

Review after the first cut
--------------------------

The findings of the review of the first cut (S1 to S5) and those met while
closing the corners and drawing the core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Stage 1 had about 41 GHz of gain-bandwidth where NF at ss_hot and the
       lag rule asked for about 77 GHz, so a size search had no solution.
     - serious
     - A written budget at ss_hot, then a tank (3 pF to TANK, rppd and an
       off-core coil Lt) in place of the resistor load, so the stage's phase
       at 7.5 GHz is set by a resonance.
     - "Stage-1 budget at ss_hot" in ``doc/design_notes.rst``; ``paths``
       (abs(A1) 4.62 at tt, lag 6.4 degrees behind the main path's, r 0.13).
   * - S2
     - The DC transfer cannot see stage 1's in-band gain; the model has no
       follower nonlinearity; a scale taken once per corner cannot exist.
     - serious
     - The DC bench holds the load in place and the Rf loop at its
       operating point, the check compares with the AC gain, the scale is
       computed in each run, and the iip3 bench prints the IIP3 at DRAIN
       and the buffer's margin.
     - ``benches/model.py``, ``benches/mismatch.py`` and the iip3 bench
       (``iip3_drain_dbm``, ``buffer_im3_margin_db``: -12.2 to -18.0 dB
       against 15 dB, open as ``buffer-margin``).
   * - S3
     - Replicas and matched devices drawn as one instance each get one dL
       and dW draw whatever their area.
     - serious
     - Every transistor is an array of one-finger units written by
       ``make size`` (``design/units_*.inc``), with the lines that the
       extraction writes for a drawn finger. The short matched devices are
       one instance a unit, so each unit takes its own dL and dW draw; the
       long mirrors and the unmatched devices are one instance of m units,
       alike at nominal and in their area-scaled VT draw. The layout merges
       each array into one row of fingers and is unchanged.
     - ``signoff run signoff/kardis_core.toml`` (LVS match with the arrays),
       ``tests/test_sizing.py``, ``tests/test_layout.py`` and
       ``tests/test_model.py`` (arrays and the mismatch switch), and the
       30-seed mismatch run (``signoff sim signoff/kardis.toml mismatch
       --corner tt``): cancelled ratio 0.165 to 0.367, model IIP3 mean
       minus 3 sigma -1.15 dBm. ``make mismatch-groups`` was not rerun on
       the arrays.
   * - S4
     - A flat drawn core hid the FBO-FBI loop and ignored a circuit fault
       patched into a schematic.
     - serious
     - FBO and FBI are adjacent core pins joined in ``design/kardis.sp``;
       the layout script reads every size from the netlist, and the circuit
       fault has ``build = "make layout"``.
     - The loop bench on the extracted core (phase margin 68 to 73
       degrees) and the fault ``m1_replica_full_size`` in ``signoff run
       signoff/kardis.toml``.
   * - S5
     - Straps from M1 to the coil pins add inductance and resistance that a
       capacitance-only extraction never sees.
     - serious
     - M1 sits at the core's edge; ``make layout`` prints each strap's L and
       R and writes ``design/straps.inc``, which ``design/kardis.sp`` puts
       in series with Lg, Ls, Ld and Lt.
     - ``tests/test_layout.py`` (strap model) and ``.ci/run``, which fails
       when ``design/straps.inc`` differs from the one that ``make layout``
       writes.
   * - N1
     - The CDS path's stage 1 adds its noise at GATE (21 % of the output
       noise at 9 GHz in the first cut).
     - serious
     - Stage 1 at 0.5 mA and gate bias resistors of 26 kohm; r held to
       0.12 to 0.15.
     - The nf row: 4.49, 4.94, 3.88 and 3.98 dB at tt, ss_hot, ss_cold and
       ff_cold.
   * - N2
     - The CDS path lagged the main path by 19 degrees, which alone held
       the cancellation to 0.33.
     - serious
     - The stage-1 tank.
     - ``paths`` (``lag_diff_deg``), open at ss_hot and ss_cold as
       ``cds-phase``.
   * - N3
     - The follower's own IM3 is about the core's, so the port cannot show
       what the core cancels.
     - serious
     - Printed in every iip3 run beside the port's figure; the follower
       cannot reach the 15 dB margin at -25 dBm a tone (design notes).
     - The iip3 bench; ``buffer-margin`` and ``kardis:spec:cds_benefit`` in
       ``signoff/pending``.
   * - N4
     - S11 kept 0.5 dB of margin at ff_cold before any wiring.
     - minor
     - The match was searched again on the extracted core.
     - The s11 row: -10.6, -9.3, -9.8 and -9.7 dB.
   * - N5
     - ``make bench CORNER=ss TEMP=-40``, as the specification writes it,
       stopped with "there is no corner ss".
     - minor
     - ``kardis/corner.py`` takes a process name and picks the locked
       corner of that process; an unknown name stops with a message.
     - ``tests/test_corner.py`` (the name nokit among them).
   * - N6
     - A fresh machine needed a pip call and ``make tables size`` before
       ``make bench``.
     - minor
     - ``make bench`` and ``make check`` build what they need: packages,
       tables, sizes, the model and the layout.
     - ``.ci/run`` on a clean clone.
   * - N7
     - The drawn core's wiring (71 fF at S1 and TANK) moved the stage-1 tank
       from 7.2 to 4.0 GHz.
     - serious
     - The tank retuned on the extracted core (Lt 4.2 nH, XRL 6.5 kohm).
     - ``paths`` at every corner (``tank_peak_ghz``, ``abs_a1``).
   * - N8
     - The two-tone generator's node ``src`` joined M1's source once the
       core was instanced in the deck, and the IIP3 read -12.9 dBm.
     - serious
     - The generator's nodes are named apart from the core's.
     - ``benches/twotone_source.inc``, shared by every two-tone deck, and
       the iip3 row (-2.84 dBm at tt on the extracted core).
   * - N9
     - The main path feeds S1 in band (DRAIN reaches TANK through 1.4 fF
       where the straps cross, X reaches the pair's gates), so the whole
       circuit's S1 over the stage-1 inputs read 17 % above the DC gain and
       stopped the model and mismatch benches.
     - serious
     - The check is made as its definition reads, against the stage driven
       at N1G and FBI with GATE held, with the load's phase divided out;
       the whole circuit's ratio is printed beside it.
     - ``stage1_gain_error_pct`` (-0.4 to -1.2 %) and ``stage1_circuit_gain``
       from the model bench (-0.24 to -0.97 % on the unit arrays) and
       ``tests/test_model.py``. The DRAIN-TANK crossing stays in the layout.
   * - N10
     - The mismatch bench's whole circuit runs on the schematics, which read
       1.6 dB under the extracted core at nominal, so the model's error on
       each sample (2.0 to 2.7 dB) measured that gap.
     - serious
     - Closed by the unit arrays (S3): the schematic reads -2.835 dBm with
       mismatch off against -2.841 dBm for the extracted core. The model's
       error now measures the model, 2.54 to 3.13 dB on each sample and 2.58
       to 3.61 dB at the four corners, because it has no nonlinearity after
       its branches while the follower's IM3 lies above the core's.
     - ``signoff sim signoff/kardis.toml model`` and ``mismatch``; the rows
       model_agreement and model_agreement_mismatch in ``signoff/pending``
       with ``doc/attempts.rst``.
   * - N11
     - The model fault had no target: model_agreement is missed without any
       fault, and slips of the CDS path (a pair bias from the wrong replica,
       a trim leg at the wrong count) left the model's IIP3 between -3.0 and
       +4.5 dBm, above the -7 dBm of iip3_mismatch, because the model's main
       path alone reads about -1.7 dBm.
     - minor
     - The fault moves the main path instead: ``m1_replica_widened`` widens
       the VG1 replica to ten units at the same current, so M1 runs at a
       tenth of its current past its gm3 zero and the CDS path adds to its
       third-order term. The attempts are in ``doc/attempts.rst``.
     - ``signoff run signoff/kardis.toml`` (faults): the 30-seed mismatch
       bench reads -11.45 dBm (mean minus 3 sigma) with the fault,
       against -1.15 dBm without it, in
       ``signoff sim signoff/kardis.toml mismatch --corner tt`` on the patched
       copy.

After the drawn core
--------------------

The landed drawn core was measured again across the band (two-tones at band
points on the extracted core, the buffer alone with its sink replaced, bare
``.noise`` runs of a resistor), which gave B1 to B4. One reviewer then read
the plan for the whole band and found O1 to O5. After the budget of the whole
band was written (``doc/design_notes.rst``, "Budget of the whole band at
ss_hot"), a second reviewer read it with the plan, by hand calculation and
short runs of the schematic with the drawn wiring laid on, and found W1 to
W5. Figures named as extracted come from ``signoff sim signoff/kardis.toml``
on the drawn core; the band points come from ``make sweep-iip3``
(``doc/band_iip3.csv``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The port read -8.4 dBm at 6.3 GHz and -7.4 dBm at 6.7 GHz at tt
       (-10.2 dBm at 6.3 GHz, ss_cold) while the row at 7.5 GHz passed. The
       CDS path gained 1.5, 2.4 and 0.5 dB at DRAIN at 6.3, 7.5 and 8.9 GHz.
     - serious
     - A low-Q gate (M1 at 10 mA, 100 units, with the match searched again)
       and a coil-returned follower hold the band. The path stays a
       canceller at 7.5 GHz and must be no worse than code 0 anywhere.
     - ``make sweep-iip3``: the band points at the four corners, with code 0
       beside each (``doc/band_iip3.csv``).
   * - B2
     - S21 tilted from 18.6 dB at 6.3 GHz to 10.1 dB at 9 GHz at tt.
     - serious
     - The drain load peaks near 9 GHz and the gate's Q is low.
     - The row ``s21_ripple`` (at most 3 dB) of ``signoff/kardis.toml`` at
       every corner.
   * - B3
     - The buffer's IM3 was about the core's with the path off, so the
       port's benefit could not pass about 3 dB. The nMOS sink near triode
       made most of it.
     - serious
     - The follower's source returns to VSS through the off-core coil Lo on
       the pin FS, and its gate is biased from a one-unit replica.
     - ``buffer_im3_margin_db`` of the iip3 bench, read from the port's and
       DRAIN's phasors in the whole circuit.
   * - B4
     - The model's band sweep read about 0 dBm from 6 to 9 GHz while the
       transistors read -8.4 to -0.7 dBm.
     - serious
     - The model's filters are tank-shaped pole pairs fitted to the band's
       phasors; its gain is held to S21 at 6, 7.5 and 9 GHz (row
       ``model_gain``) and its IIP3 to the transistors' band points.
     - ``model_gain`` of the model bench at every corner (met, 0.81 dB at
       worst); ``make sweep-iip3`` (10 of 12 band points within 1.5 dB, the
       two at ff_cold open as ``model-band`` in ``signoff/pending``).
   * - O1
     - A buffer 15 dB under the core would cost 16 to 18 mA and 31 to 33 mW.
     - serious
     - No 15 dB rule bought with current. The follower takes 10 mA or less,
       and the path is judged on the port's sum.
     - ``follower_ma`` of the iip3 bench at every corner and crossing, and
       the cds row at the port.
   * - O2
     - Lo of 4 nH would leave the replica's feed no headroom at 1.14 V.
     - serious
     - Lo of 2 nH. The paths bench prints the feed's headroom.
     - ``feed_headroom_mv`` of the paths bench at ss_cold.
   * - O3
     - The noise bench's source sat at 317 K at every corner.
     - serious
     - A noiseless source and NF from the input-referred noise against
       290 K.
     - ``tests/test_noise.py``: a matched pad at -40 and 85 C against its
       known NF.
   * - O4
     - A 10 dB S21 floor on the schematic would fall under 9 dB at the
       crossing ss_hot_bcs on the drawn core.
     - serious
     - The floor is set on the extracted core.
     - The row s21 at the four corners and ``make crossings``.
   * - O5
     - A buffer 15 dB under the core leaves the port 0.71 dB under DRAIN, so
       a model fitted to DRAIN can miss its row against the port.
     - serious
     - The model's main branch takes its scale through the buffer, and the
       model bench prints the model minus the port and the port minus DRAIN.
     - ``model_agreement`` of the model bench at the four corners, against
       the port of the extracted core (met, 0.042 dB at worst).
   * - W1
     - With the gate's admittance fixed, the match cannot take 2 dB off the
       gate swing at 6.3 GHz without burning it as loss in the NF (about 5.4
       to 5.6 dB at ss_hot).
     - serious
     - The gate's own admittance was changed instead: M1 at 10 mA and 100
       units lowers the gate's Q, and the match was searched again for it.
     - The noise row at ss_hot and the band points at 6.3 GHz.
   * - W2
     - Stage 1 loads GATE with a negative conductance below its tank
       (-0.66 mS at 6.25 GHz, ss_hot), which code 0 does not remove, so code
       4 against code 0 cannot show its cost at the low edge.
     - serious
     - Taken as a finding and not fixed by a change of stage 1. The wider,
       lower-Q gate lowers its weight against M1's side (the gate's
       conductance grows with M1). A cascoded or neutralised stage 1 is the
       lever that removes it.
     - Open: ``stage1-input`` in ``signoff/pending`` (on the core as drawn
       -0.443 mS at 6 GHz and -0.070 mS at 6.25 GHz at ss_hot, ``signoff
       sim sweeps/kardis_sweeps.toml stage1_load --corner tt,ss_hot``), and
       the band points.
   * - W3
     - M1 sat only 149 mV over VDSAT at ss_cold at DC and touched triode at
       the two-tone peak at 6.3 GHz.
     - serious
     - M2 widened to carry 10 mA at gm/ID 9.5, which lifts X.
     - ``m1_dc_margin_mv`` of the paths bench less ``m1_swing_mv`` of the
       iip3 bench at ss_cold, and the same for the pair's nMOS.
   * - W4
     - The follower ran 25 % over its mirror ratio and reached 10.4 mA at the
       crossing ff_cold_wcs.
     - minor
     - 70 units and the replica's rppd of 0.66 kohm, which hold it under
       10 mA at every corner and crossing.
     - ``follower_ma`` of the iip3 bench: 8.8 mA at tt, and from 7.49 mA at
       ss_cold_bcs to 9.78 mA at ff_cold_wcs in the iip3 runs of
       ``make crossings``.
   * - W5
     - The budget's edge argument gave 0.12 for the path's cubic at both
       edges. At 9 GHz it is 0.154, and in the worst phase it could add
       0.6 dB of IM3.
     - minor
     - The argument is stated with those numbers.
     - The band points with code 0 beside them.


After the band redesign
-----------------------

The band redesign met every binding row but the CDS benefit, with its
linearity from M1's bias point and 24.6 mW of supply. A first plan for the
cancellation and the 15 mW budget moved M1 into moderate inversion at 6 mA
with a 4 mA follower. One reviewer read it by hand calculation and found C1
to C5, and the plan was replaced by a diagnosis per IM3 product and a budget
at ss_hot (``doc/design_notes.rst``, "The path's term bends between the two
IM3 products" and "Budget of the cancellation at ss_hot"). A second reviewer,
who had no part in either, read that budget and the first change to the bias
network and the follower, worked the corners and code 0 with short runs of
the schematic with the drawn wiring laid on, and found D1 to D6. Figures
named as extracted come from ``signoff sim signoff/kardis.toml BENCH
--corner tt,ss_hot,ss_cold,ff_cold`` on the core in ``design/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the pair at M1's gm/ID, a pair device needs about 23 uA at
       Ap = 4 and 6 mA, against 0.3 mA budgeted, and at 0.3 mA Ap is 1.7 and
       r about 0.17 (1.6 dB of S21). About 65 fF of drawn wiring at S1 caps
       gm/(2 pi C) near 31 GHz at 1.2 mA, where Ap = 4 at M1's lag asks 35 to
       57 GHz.
     - serious
     - Stage 1 budgeted at ss_hot from the measured 116 fF at S1 (7.3 GHz of
       gm/C at 0.5 mA). Stage 1 now runs at 1 mA on a tank of Q near 2, and
       the pair sits deep in strong inversion, where its abs(a3/a1) is
       largest, at about 0.3 and 0.47 mA.
     - The paths bench (``abs_a1``, ``stage1_delay_ps``, ``r_share``) at the
       four corners and the cds row at tt (6.21 dB, extracted).
   * - C2
     - The port's two-tone peak is 143 mV into about 22 mS, so the
       follower's current swings 3.2 mA and a 4 mA follower keeps 0.8 mA on
       the trough, with its IM3 near -53 dBc and its gain falling from 0.65
       to 0.44.
     - serious
     - The follower at about twice the peak: 60 units, 7.63 mA at tt and
       6.90 mA at ss_cold against a 3.4 to 3.7 mA peak.
     - ``follower_ma`` and the intercepts of the iip3 bench at the four
       corners, and the S21 rows.
   * - C3
     - An M1 expansive at every corner at 6 mA runs under 36 A/m, so it is
       wider and slower (about 250 um, fT 28.5 GHz), and the lowest S21 at
       ss_hot falls to 2 or 3 dB.
     - serious
     - M1 stays at 10 mA on 166 um (60.6 A/m), above its highest gm3 zero
       (56.4 A/m at ff_cold), and the budget states the width that the gm3
       tables allow at each current.
     - The gm3 rule of ``make size`` at every corner, and the sparam and
       noise rows at ss_hot.
   * - C4
     - 8 deg at the centre plus 60 ps between the products lets the worse
       product sit 14.5 deg off, a residual of 0.25 and 5.9 dB. The landed
       core met the centre rule within 0.13 deg and kept 0.41 on the upper
       product.
     - serious
     - The phase is budgeted on each product at the port. The iip3 and cds
       benches print each product on its own, and the split bench splits it
       into the code-0 term and the path's.
     - ``iip3_gain_lower_db`` and ``iip3_gain_upper_db`` of the cds bench
       (6.35 and 6.21 dB at tt) and ``signoff sim sweeps/kardis_sweeps.toml
       split``.
   * - C5
     - A fifth-order term of about 0.19 of the residual stood at -25 dBm on
       the landed core (slope 3.20), and at the depth that 7 dB needs it
       pushes the slope to 3.3 or more, where the iip3 and cds rows have no
       figure.
     - serious
     - A third level (-35 dBm) separates the fifth-order share in the split
       bench, and the slope is printed at every corner.
     - ``fifth_share_on_lower`` and ``_upper`` of the split bench and
       ``im3_slope`` of the iip3 bench: 3.20, 3.02, 2.96 and 2.88 at tt,
       ss_hot, ss_cold and ff_cold.
   * - D1
     - N1 biased from VG1 runs at M1's replica density, 60.2 A/m against its
       own replica's 62.1 A/m, so it loses 3 % of its current and abs(A1)
       falls by 1.5 % at every corner, under the stage1_gain row at tt and
       ss_cold, and the CDS benefit falls by 0.27 dB.
     - serious
     - Stage 1 was resized to 1 mA on a lower-Q tank for the cancellation,
       and the tank, the pair's current and the match were tuned on the
       extracted core with N1 biased from VG1. The stage1_gain row is centred
       on the new typical (3.89) with its width of 10 % kept.
     - The paths bench at the four corners (3.89, 3.55, 3.99 and 4.15) and
       the cds row at tt.
   * - D2
     - The follower cut from 70 to 60 units takes Cgs off DRAIN and moves the
       drain's peak up, so S21 at 6 GHz falls about 0.45 dB: 9.03 dB at the
       crossing ss_hot_bcs and 9.78 dB at ss_hot, and the port's IIP3 falls
       0.5 to 1.1 dB.
     - serious
     - Rd lengthened to 3.2 um (449 ohm) and the four coils searched again
       on the extracted core with S21, S11 and the NF at ss_hot in the
       objective.
     - The sparam rows (9.27 dB at ss_hot, extracted) and ``make
       crossings`` at ss_hot_bcs (``doc/crossings.rst``), which reads
       8.66 dB there and 8.91 dB at ff_hot_low: open, ``crossing-s21`` in
       ``signoff/pending``.
   * - D3
     - The phase budget was referred to M1's vgs (9 ps), but the code-0 term
       itself turns 9 to 11 deg between the products, the other way from the
       path's delay. With 39 ps of stage-1 delay the worse product sits 13
       deg off against the 10 deg budget, a residual of 0.233 against the
       0.234 that 6 dB asks.
     - serious
     - The budget's reference is the code-0 term's measured turn, which the
       split bench reads, and the tank was tuned for the products' balance
       on the extracted core rather than for a delay figure.
     - ``signoff sim sweeps/kardis_sweeps.toml split --corner tt,ss_hot`` on
       the core in place.
   * - D4
     - A fifth-order share of 0.3 does not fit the slope window: in phase,
       0.21 gives a slope of 3.27 and 0.3 gives 3.40, where the fit refuses
       the rows.
     - minor
     - The share is held near 0.2: 0.21 and 0.19 at tt on the core as
       drawn (split bench).
     - ``im3_slope`` of the iip3 bench at every corner (2.88 to 3.20); at
       the crossings sf and ff_hot_high the slope is 2.70 and 2.66 and the
       bench refuses its intercept, ``crossing-iip3-sf`` and
       ``crossing-iip3-ff-hot-high`` in ``signoff/pending``.
   * - D5
     - The S21 chain at 9 GHz, ss_hot, counted (1 - r) twice: 1.06 x 43.4 mS
       x 0.93 x 118 ohm x 0.59 gives 9.49 dB, not 10.18 dB.
     - minor
     - The 118 ohm per ampere of M1 already holds (1 - r), and the chain is
       written so.
     - The budget in ``doc/design_notes.rst``.
   * - D6
     - One complex scale leaves a residual of 0.342 on the landed core's two
       products, not 0.36, and the notes named attempts not yet written.
     - minor
     - Corrected.
     - The notes and ``doc/attempts.rst``.
   * - V1
     - NF reaches 5.07 dB at ss and ff at 1.26 V and 85 C, as MN2's triode
       feed raises its current with VDD.
     - serious
     - Open after four attempts (``doc/attempts.rst``).
     - ``make crossings``; ``crossing-nf-hot-high`` in ``signoff/pending``.
   * - V2
     - The trim page gave binary weights where the legs are 12.5, 25 and
       75 uA, and no document said that the figures assume ideal VDD and
       VSS at the pins.
     - minor
     - Weights corrected; the datasheet and README state the supply
       and ground.
     - ``doc/modes.rst``, the datasheet's Pins.

On the four-finger pair that the review read, code 0 still cut the pair off
at every corner with the 204 kohm pulls (12 nA or less), the pair's currents
with one-finger replicas stayed within 3 % of the earlier full-size replicas,
the narrow nMOS fingers kept the gm3 sign,
and the VBF feed and the trim legs keep 154 and 278 mV of headroom at
ss_cold. The review's run of stage 1 at twice its current on a lower tank
resistance kept the NF at ss_hot at 4.50 dB, which showed that the NF of
cds_benefit attempt 16 came from its tank and not from the current.
