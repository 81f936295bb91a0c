Trim code and CDS-off mode
==========================

The current of the CDS pair (MN2 and MP2) is set by a 3-bit trim code on the
pins TRIM2, TRIM1 and TRIM0. Each pin gates one leg of ``kardis_bias``, a
copy of the IBIAS reference that sinks its current from VBP2. The sum of the
legs flows through the full-size replica of MP2, which sets VBP2 and feeds
the replica of MN2 1:1 to set VBN2, so the pair carries the code's current.
The code is static, with a pin at VDD for 1 and at VSS for 0. Code 4 is the
nominal setting, and every row of ``signoff/kardis.toml`` is judged there.

.. list-table::
   :header-rows: 1

   * - pin
     - weight
     - leg current at 100 uA into IBIAS
   * - TRIM2
     - 4
     - 175 uA
   * - TRIM1
     - 2
     - 87.5 uA
   * - TRIM0
     - 1
     - 43.75 uA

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

Each code step adds 43.75 uA to the pair. IIP3 rises with the pair's
current, because a larger third-order term of the pair cancels more of
M1's. The pair's noise rises with it, and the noise figure climbs by 0.15
to 0.3 dB a code. The model figures are from the ``model`` bench at tt_codeN
(``iip3_model_dbm``, and ``nf_model_db``, the noise figure that the fit
takes from the schematic with the drawn core's wiring). The extracted core's
figures are from the ``iip3`` and ``noise`` benches, at tt_code3 and
tt_code5 and in the mode runs of the next section at codes 0 and 4. The
noise figure in this table is the one at 7.5 GHz.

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
     - -4.92 dBm
     - 3.33 dB
   * - 1
     - -1.33 dBm
     - 3.53 dB
     -
     -
   * - 2
     - -0.91 dBm
     - 3.84 dB
     -
     -
   * - 3
     - -0.33 dBm
     - 4.12 dB
     - -3.29 dBm
     - 4.27 dB
   * - 4
     - 0.02 dBm
     - 4.34 dB
     - -2.84 dBm
     - 4.49 dB
   * - 5
     - 0.32 dBm
     - 4.55 dB
     - -2.45 dBm
     - 4.68 dB
   * - 6
     - 0.55 dBm
     - 4.72 dB
     -
     -
   * - 7
     - 0.73 dBm
     - 4.88 dB
     -
     -

.. figure:: trim.png

   IIP3 and noise figure at 7.5 GHz against the trim code at tt, from
   ``make modes``. The line is the model fitted at each code, and the
   squares are the extracted core.

The model fits every code, and none is refused. It follows the shape of the
IIP3 curve, 2.1 dB from code 1 to code 7, but it stands above the
transistors at every code: 2.96 dB above the extracted core at code 3, 2.86 dB
at code 4 and 2.77 dB at code 5. The extracted core that the ``model`` bench
runs beside each fit (``iip3_transistor_dbm``) reads -4.88, -4.06, -3.29,
-2.84, -2.46, -2.14 and -1.88 dBm at codes 1 to 7, so the model is 3.55 dB
high at code 1 and 2.61 dB high at code 7, beyond the 1.5 dB of the
``model_agreement`` row at every code. The model has no nonlinearity after its
two branches, while the follower's own third-order term sets the port's IIP3
(``kardis:spec:model_agreement`` in ``signoff/pending``). At code 4 the model
lies within 1.2 to 1.8 dB of the IIP3 at DRAIN at the four corners (``model``
bench), so read it as the core's and take the port's IIP3 at any code from
the ``iip3`` bench.

The model's noise figure is the schematic's, 0.13 to 0.15 dB under the
extracted core's at every code that both give.

CDS-off mode
------------

At code 0 no leg conducts. VBP2 is pulled to VDD through 51 kohm (XRUP) and
VBN2 to VSS through 51 kohm (XRDN), so the pair and both of its replicas are
off. Stage 1 of the CDS path keeps its bias from VBN1, and M1, the cascode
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
     - 10.49 dB
     - -9.28 dB
     - 3.34 dB
     - -4.92 dBm
     - 23.17 mW
   * - tt
     - 4
     - 10.06 dB
     - -10.62 dB
     - 4.49 dB
     - -2.84 dBm
     - 23.72 mW
   * - ss_hot
     - 0
     - 9.48 dB
     - -8.59 dB
     - 3.89 dB
     - -5.33 dBm
     - 19.72 mW
   * - ss_hot
     - 4
     - 9.15 dB
     - -9.33 dB
     - 4.94 dB
     - -3.26 dBm
     - 20.19 mW
   * - ss_cold
     - 0
     - 10.65 dB
     - -8.78 dB
     - 2.87 dB
     - -6.49 dBm
     - 18.55 mW
   * - ss_cold
     - 4
     - 10.26 dB
     - -9.83 dB
     - 3.88 dB
     - -4.54 dBm
     - 18.98 mW
   * - ff_cold
     - 0
     - 11.10 dB
     - -8.19 dB
     - 2.77 dB
     - -3.98 dBm
     - 27.22 mW
   * - ff_cold
     - 4
     - 10.53 dB
     - -9.70 dB
     - 3.98 dB
     - -1.60 dBm
     - 27.87 mW

Turning the pair off lowers the noise figure by 1.0 to 1.2 dB and raises
S21 by 0.3 to 0.6 dB at every corner, and it costs 1.9 to 2.4 dB of IIP3.
S11 rises by 0.7 to 1.5 dB and stays under -8 dB, with 0.19 dB to spare at
ff_cold. IIP3 falls under the -5 dBm limit at ss_hot (-5.33 dBm) and
ss_cold (-6.49 dBm), so code 0 meets the specification only at tt and
ff_cold. The supply power falls by 0.43 to 0.65 mW, the current of the pair
and its replicas. Stage 1, M1 and the follower draw the rest, so code 0 is a
low-noise mode and not a power-down.
