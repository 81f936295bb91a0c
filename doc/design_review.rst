Design review
=============

The plan of KARDIS was reviewed before any design work by reading and hand
calculation. The table keeps each finding with its failing case, its severity,
the fix that went into the plan and the test or run in this repository that
covers it. Figures quoted as measured come from ``signoff run
signoff/kardis.toml`` or ``make bench`` on the schematic.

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
       Measured 19 degrees at tt and 24 degrees at ss_hot, so the rule is
       still open in ``signoff/pending``.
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
       ``benches/paths.sp``. Measured r is 0.15 to 0.21, and the nf row is
       open.
   * - R4
     - A self-biased stage 1 loses its current at ss_cold and over-cancels
       at ff_cold.
     - serious
     - The stage-1 nMOS is mirrored from iref and the pMOS is held by the Rf
       loop, so abs(A1) stays within 10 % at code 4.
     - The iip3 row at ss_cold and ff_cold, and the row stage1_gain
       (``abs_a1`` 2.89 to 3.55 against 3.26 at tt, still open).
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
     - Not yet. It comes with the mismatch and model benches.
   * - R7
     - Near a deep null the per-sample IIP3 is skewed, and 1/8-size replicas
       move the CDS term 15 % per 5 mV.
     - serious
     - The spread of the cancelled term is budgeted under 0.4 times the
       nominal residual, and VBN2 and VBP2 come from full-size replicas.
     - Full-size replicas are in ``design/kardis_bias.sp``. The
       iip3_mismatch row comes with the mismatch bench.
   * - R8
     - The follower source sits near 0.25 V at ss_cold and the two-tone
       trough pushes the sink into triode.
     - serious
     - The follower gate is AC-coupled and held at VDD, and the trough must
       stay 100 mV above the sink's VDSAT at ss_cold.
     - ``benches/iip3.sp`` prints ``buffer_headroom_mv`` against a bench
       replica of the sink. Measured 80 mV at tt, 19 mV at ss_hot and
       0 mV at ss_cold, still open.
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
     - Not yet. It comes with the layout.
   * - R16
     - The model bench repeated the transistor two-tone at two levels.
     - minor
     - The model bench runs the transistor two-tone at -25 dBm alone.
     - Not yet. It comes with the model.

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
   * - C1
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
