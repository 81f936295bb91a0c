Trim code and CDS-off mode
==========================

The current of the CDS pair (MN2 and MP2) is set by a 3-bit trim code on the
pins TRIM2, TRIM1 and TRIM0. Each pin gates one leg of ``kardis_bias``, a
copy of the IBIAS reference that sinks its current from VBP2. The sum of the
legs flows through a one-finger replica of MP2, which sets VBP2 and feeds
the replica of MN2 1:1 to set VBN2, so the pair carries the code's current.
The code is static, with a pin at VDD for 1 and at VSS for 0. Code 4 is the
nominal setting, and every row of ``signoff/kardis.toml`` is judged there.

.. list-table::
   :header-rows: 1

   * - pin
     - weight
     - leg current at 100 uA into IBIAS
   * - TRIM2
     - 6
     - 75 uA
   * - TRIM1
     - 2
     - 25 uA
   * - TRIM0
     - 1
     - 12.5 uA

In the testbenches the code is the corner parameter ``trim``, and
``benches/supply.inc`` drives each pin from VDD or ground through 1 kohm. To
run a bench at another code, you define a corner of your own with
``params = {iref = 1.0e-4, trim = N}`` in a configuration outside
``signoff/``, as ``modes/kardis_modes.toml`` does. The locked corners cannot
be redefined.

Every figure on this page was made by ``make modes`` (``kardis/modes.py``),
which runs one ``signoff sim`` a corner and writes ``doc/modes.csv``,
``doc/trim.csv`` and ``doc/trim.png``. The runs take about 18 minutes on 3
cores.

Trim codes
----------

The code is not binary. TRIM2 weighs six TRIM0 steps, so code 3 sets less
current than code 4 by more than one step. The model figures are from the
``model`` bench at tt_codeN (``iip3_model_dbm``, and ``nf_model_db``, the
noise figure that the fit takes from the schematic with the drawn core's
wiring). The extracted core's figures are from the ``iip3`` and ``noise``
benches, at tt_code3 and tt_code5 and in the mode runs of the next section
at codes 0 and 4. The noise figure in this table is the one at 7.5 GHz. The
runs below are those of ``make modes`` at 7d60791, the circuit of the band
redesign with the model of tank-shaped pole pairs.

.. list-table:: Trim codes at tt, ``make modes``
   :header-rows: 1

   * - code
     - IIP3, model
     - NF, model
     - IIP3, extracted core
     - NF, extracted core
   * - 0
     -
     -
     - +3.66 dBm
     - 2.62 dB
   * - 1
     - +2.37 dBm
     - 3.05 dB
     -
     -
   * - 2
     - +3.54 dBm
     - 3.38 dB
     -
     -
   * - 3
     - +4.64 dBm
     - 3.67 dB
     - +4.62 dBm
     - 3.66 dB
   * - 4
     - +7.07 dBm
     - 4.22 dB
     - +7.02 dBm
     - 4.22 dB
   * - 5
     - +7.55 dBm
     - 4.38 dB
     - +7.50 dBm
     - 4.38 dB
   * - 6
     - +7.73 dBm
     - 4.52 dB
     -
     -
   * - 7
     - +6.60 dBm
     - 4.64 dB
     -
     -

.. figure:: trim.png

   IIP3 and noise figure at 7.5 GHz against the trim code at tt, from
   ``make modes``. The line is the model fitted at each code, and the
   squares are the extracted core.

IIP3 is not monotonic in the code. At code 1 (a leg of 43.75 uA at 7d60791) the pair's third-order
term adds to M1's instead of cancelling it (the fit prints the CDS branch's
product on the worse side 15 degrees from the main branch's), and the IIP3
falls 1.3 dB under code 0's. From code 2 it cancels, and the IIP3 climbs to
+7.73 dBm at code 6; at code 7 the cancellation overshoots on the product at
2 f1 - f2 and the IIP3 falls again. The noise figure climbs by 0.12 to
0.56 dB a code. Code 4 gives 0.5 to 0.7 dB less IIP3 than codes 5 and 6 and
0.16 to 0.30 dB less NF.

The model fits every code, and none is refused. Against the extracted core
that the ``model`` bench runs beside each fit (``iip3_transistor_dbm``:
+2.37, +3.50, +4.64, +7.05, +7.55, +7.75 and +7.41 dBm at codes 1 to 7) it
lies within 0.04 dB at codes 1 to 6 and 0.81 dB under at code 7, where the
worse product changes side. The model's noise figure is the schematic's,
within 0.01 dB of the extracted core's at codes 3 to 5.

CDS-off mode
------------

At code 0 no leg conducts. VBP2 is pulled to VDD through 204 kohm (XRUP1 to
XRUP4) and VBN2 to VSS through 204 kohm (XRDN1 to XRDN4), so the pair and both
of its replicas are off. Stage 1 of the CDS path keeps its bias from VG1, and M1, the cascode
and the follower are untouched. The table compares code 0 with code 4 at the
four locked corners. Every figure is from the extracted core. S21 is the
lowest and S11 and NF are the highest from 6 to 9 GHz.

.. list-table:: Code 0 against code 4 on the extracted core, ``make modes``
   :header-rows: 1

   * - corner
     - code
     - S21
     - S11
     - NF
     - IIP3
     - power
   * - tt
     - 0
     - 11.16 dB
     - -7.95 dB
     - 2.68 dB
     - +3.66 dBm
     - 23.81 mW
   * - tt
     - 4
     - 10.59 dB
     - -9.48 dB
     - 4.31 dB
     - +7.02 dBm
     - 24.58 mW
   * - ss_hot
     - 0
     - 10.62 dB
     - -8.32 dB
     - 3.21 dB
     - +2.83 dBm
     - 21.11 mW
   * - ss_hot
     - 4
     - 10.18 dB
     - -9.44 dB
     - 4.64 dB
     - +5.29 dBm
     - 21.76 mW
   * - ss_cold
     - 0
     - 11.58 dB
     - -8.03 dB
     - 2.19 dB
     - +2.57 dBm
     - 19.91 mW
   * - ss_cold
     - 4
     - 11.05 dB
     - -9.56 dB
     - 3.66 dB
     - +5.49 dBm
     - 20.50 mW
   * - ff_cold
     - 0
     - 11.42 dB
     - -7.51 dB
     - 2.17 dB
     - +5.05 dBm
     - 26.84 mW
   * - ff_cold
     - 4
     - 10.70 dB
     - -9.23 dB
     - 3.90 dB
     - +6.88 dBm
     - 27.73 mW

Turning the pair off lowers the noise figure by 1.43 to 1.73 dB and raises
S21 by 0.44 to 0.72 dB at every corner, and it costs 1.83 to 3.36 dB of IIP3,
which stays above the -5 dBm limit at every corner (+2.57 dBm at ss_cold).
S11 rises by 1.1 to 1.7 dB, to -7.51 dB at ff_cold and -7.95 dB at tt, so
code 0 misses the -8 dB of the s11 row at those two corners: the pair's
gate capacitance is part of the input match. The supply power falls by 0.60
to 0.90 mW, the current of the pair and its replicas. Stage 1, M1 and the
follower draw the rest, so code 0 is a low-noise mode and not a power-down.
