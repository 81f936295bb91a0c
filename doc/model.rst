Behavioural model
=================

The behavioural model of KARDIS is ``model/kardis.va``, a Verilog-A module
that OpenVAF compiles into ``build/model/kardis.osdi`` (``make model``). It
is continuous-time only, so that ngspice runs it as written, and
signoff/kardis.toml loads it through the ``osdi`` key of ``[spice]``. The
``model`` and ``mismatch`` benches fit its parameters from block runs of the
same corner or sample and run it beside the transistors.

Equations
---------

The model has an input port ``in`` and an output port ``out``, both matched
to 50 ohm. A main branch and a CDS branch each take a voltage through their
own pole pair and make a current through their own cubic, and the currents
are summed at X. An output pole pair and a transimpedance carry the sum to
the port. Every pole pair has the form of a tank, as the circuit's filters
are tanks: the input match at GATE, stage 1's tank at the pair's gates and
the drain's tank at the output.

.. list-table::
   :header-rows: 1

   * - quantity
     - equation
   * - gate voltage
     - v_g = gin (v_in + v_n), with v_n^2 = k T rin (10^(nf/10) - 1) per Hz
   * - pole pair P(f0, q) from u to w
     - x + (tau / q) dx/dt + tau^2 d2x/dt2 = u, w = (tau / q) dx/dt, tau = 1 / (2 pi f0)
   * - main branch
     - x_m = P(fpm, qm) v_g, i_m = a1m x_m + a2m x_m^2 + a3m x_m^3
   * - CDS branch
     - x_c = P(fpc, qc) x_m, i_c = a1c x_c + a2c x_c^2 + a3c x_c^3
   * - output
     - y = P(fpo, qo) rt (i_m + i_c)
   * - output port
     - v_out = y into rout

In the frequency domain a pole pair is H(s) = (s tau / q) / (1 + s tau / q +
(s tau)^2): one at f0, none at DC, turning from +90 to -90 degrees through
f0. The CDS branch sits behind the main branch's pole pair because stage 1
is driven from GATE, behind the input match. A pole pair left at its
defaults (a q of 1e-4) passes the band flat.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - rin, rout
     - ohm
     - port resistances, 50 ohm
   * - gin
     - V/V
     - gain from the available wave of the source to GATE at 7.5 GHz
   * - a1m, a2m, a3m
     - A/V, A/V^2, A/V^3
     - terms of the main branch at X, per volt behind its pole pair
   * - fpm, qm
     - Hz, 1
     - the main branch's pole pair, GATE's shape across the band
   * - a1c, a2c, a3c
     - A/V, A/V^2, A/V^3
     - terms of the CDS branch at X, per volt behind its pole pair
   * - fpc, qc
     - Hz, 1
     - the CDS branch's pole pair, stage 1's tank at the pair's gates
   * - rt
     - ohm
     - transimpedance from X to the port at 7.5 GHz, over the output pole
       pair's gain there
   * - fpo, qo
     - Hz, 1
     - the output pole pair, the shape that S21 takes beyond the branches
   * - nf
     - dB
     - noise figure against a 50 ohm source at 290 K, set by the input-referred noise

Fit
---

The fit (``kardis/fitbench.py`` and ``kardis/model.py``) runs these decks
in the run folder of the corner or sample. Every deck instantiates the whole
top ``kardis`` in the same order, so a mismatch sample draws the same
devices in every deck, and the fit fails if the VT offsets of M1, N1, P1, MN2
and MP2 differ between decks.

.. list-table::
   :header-rows: 1

   * - deck
     - what it drives and holds
     - what it gives
   * - ``paths``
     - operating point, AC from 6 to 9 GHz in 0.1 GHz steps from the source
       and from a current sunk at X
     - operating point of every driven net; GATE, vgs, N1G and FBI, S1, N2G
       and P2G and the output across the band; the transfer from X to the
       port
   * - ``main_dc``
     - GATE swept, SRC and DRAIN held
     - drain current of M1 with its cascode against vgs
   * - ``stage1_dc``
     - N1G and FBI swept together, S1 held, so the Rf loop stays at its
       operating point
     - current that stage 1 sinks from S1
   * - ``stage1_load``
     - N1G and FBI held, AC current into S1
     - in-band impedance at S1 with its own load (XCL, XRL and the tank coil)
       in place
   * - ``stage1_ac``
     - N1G and FBI driven together, GATE held
     - stage 1's own in-band gain, for the check of its DC gain
   * - ``pair_dc``
     - N2G and P2G swept together, X held
     - current that the pair sinks from X
   * - ``noise``
     - ``.noise`` at 7.4 to 7.6 GHz, source at 290 K
     - noise figure at 7.5 GHz, the model's nf
   * - ``main_twotone``
     - whole circuit at code 0, -25 dBm a tone at 7.4 and 7.6 GHz, 1 ps step
     - the tones and both IM3 products at the port, the main path alone with
       the buffer's cubic riding on it
   * - ``cds_twotone``
     - whole circuit at the nominal code, the same tones
     - the tones and both IM3 products at the port, and the pair's own
       current at X, printed beside them

Each sweep spans twice the two-tone peak of its input at -25 dBm a tone, as
the AC run gives it, in 81 points. A polynomial of degree 7 is fitted to it
and its first three derivatives at the operating point are the DC terms.
Stage 1 is turned into a voltage transfer by its in-band load, the real part
of the admittance of ``stage1_load``, and its DC gain must agree within 10 %
with its own AC gain with the load's phase divided out; the benches exit
non-zero otherwise.

The fit then takes four steps, each printed in the bench's log:

1. The filters. The main pole pair is fitted to GATE's shape from 6 to 9 GHz
   (magnitude, and phase at 0.3 of its weight), the CDS pole pair to the
   pair's gates over GATE (magnitude and phase), by least squares on the
   logarithm with the scale and the phase at the centre left free, from a
   fixed grid of starting points. The log prints how far each pair is from
   what it follows.
2. The first-order terms. What the CDS path takes off each tone (the nominal
   two-tone's tones against code 0's) gives a1c over a1m. The output pole
   pair is fitted to the magnitude of S21 over the two branches' shape, and
   its scale gives a1m, with rt the transfer from X at 7.5 GHz. So the
   model's small-signal gain follows S21 across the band.
3. The third-order terms. The intercept is set by the larger IM3 product,
   so both branches are read on that side of the nominal two-tone: a3m from
   the main path's product at code 0, a3c from what the CDS path adds to it
   at the nominal code, each through the filters' part of that product,
   H(fa)^2 H(fb)*. The sign of a3m is the one that puts the main product
   against the cube of the tones as the circuit has it.
4. The relative phase. The CDS pole pair is moved in frequency, its q kept,
   to the nearest point at which the two branches' products on the worse
   side stand at the circuit's relative phase (modulo 180 degrees, which a3c's
   sign takes); the log prints the move.

The a2 terms and the scales against the DC transfers (``in-band a1 and a3
over the DC transfers'``) come from the DC transfers through the same
filters. The mismatch bench takes its transistor figure from the same
``cds_twotone``, so a sample runs two transients.

What the rows check. The CDS branch is read from the schematic's whole
circuit at the nominal code, which is also the mismatch bench's transistor
figure, so model_agreement_mismatch checks that the model's own two-tone
(the Verilog-A transient at -30 and -25 dBm) gives back the products that
it was fitted to; model_agreement holds it to the extracted core, a separate
netlist; model_gain holds its small-signal gain to the extracted core's S21
at 6, 7.5 and 9 GHz. Beyond the fitted point, ``make sweep-iip3`` holds the
model's band to the transistors' band points and ``make blocker`` its
desensitisation to one transistor run.

Results
-------

From ``signoff sim signoff/kardis.toml model --corner
tt,ss_hot,ss_cold,ff_cold`` at ce31717 (the model against the extracted
core; 127 s on four cores):

.. list-table::
   :header-rows: 1

   * - corner
     - model IIP3 (dBm)
     - transistors at the port (dBm)
     - at DRAIN (dBm)
     - model minus port (dB)
     - residual ratio
     - model gain minus S21 at 6, 7.5 and 9 GHz (dB)
   * - tt
     - +7.07
     - +7.05
     - +7.25
     - +0.02
     - 0.40
     - +0.74, -0.02, -0.27
   * - ss_hot
     - +5.24
     - +5.23
     - +6.50
     - +0.01
     - 0.51
     - +0.81, -0.05, -0.33
   * - ss_cold
     - +5.49
     - +5.48
     - +6.38
     - +0.01
     - 0.45
     - +0.75, -0.05, -0.29
   * - ff_cold
     - +7.11
     - +7.16
     - +5.77
     - -0.04
     - 0.66
     - +0.57, +0.03, -0.14

model_agreement (at most 1.5 dB) and model_gain (at most 1 dB) are met at
every corner. The worse product is 2 f2 - f1 at tt and the slow corners and
2 f1 - f2 at ff_cold. The CDS pole pair moved by +2.6 to +6.0 % from its
band fit, and the pair's own current through the transfer from X gives 0.58
to 0.66 of what the CDS path adds at the port: the path also moves GATE and
M1. The model's gain is 0.57 to 0.81 dB high at 6 GHz, where GATE's shape
leaves the main pole pair.

The mismatch bench at tt (``signoff sim signoff/kardis.toml mismatch
--corner tt``, 30 seeds, 303 s on 8 cores) gives the model's IIP3 a mean of
+7.06 dBm and a sigma of 0.50 dB, a mean minus 3 sigma of +5.55 dBm
(iip3_mismatch, at least -7 dBm), with the model 0.010 to 0.022 dB from the
transistors (+5.80 to +7.74 dBm) on every seed, residual ratios of 0.36 to
0.49. On the copy with the planted fault m1_replica_widened the same bench
gives the model -7.06 to -5.63 dBm, a mean minus 3 sigma of -7.53 dBm, so
the fault fails iip3_mismatch; there the model reads 0.25 to 0.35 dB above
the transistors (-7.38 to -5.88 dBm), whose tones compress more with M1 at
1 mA than the model's.

Band sweep and blocker
----------------------

Two runs take the model beyond its fitted point, and each holds it to a
transistor run. Their benches, ``band``, ``sweep_iip3`` and ``blocker``, are
in ``sweeps/kardis_sweeps.toml``, which includes ``signoff/kardis.toml`` so
that CI does not run them; each corner is one ``signoff sim`` in its own
folder.

``make sweep-iip3`` runs the extracted core's two-tones at 6.3, 7.5 and
8.9 GHz at the nominal code and at code 0, and the model's two-tone at 15
centres (every 0.25 GHz from 6 to 9 GHz, and 6.3 and 8.9 GHz), at the four
corners, four runs at a time. The tones sit 0.1 GHz either side of each
centre at -30 and -25 dBm a tone; the model's are read over 20 ns, the
transistors' over 5 ns. It writes ``doc/sweep_iip3.csv``, ``doc/band_iip3.csv``
(each band point with the model's IIP3 beside it and their distance) and
``doc/sweep_iip3.png``, and exits non-zero when a distance passes 1.5 dB.
At 7d60791 it took 1347 s, most of it the transistors' band runs (1176 to
1239 s each):

.. list-table::
   :header-rows: 1

   * - corner
     - 6.3 GHz: transistors, model (dBm)
     - 7.5 GHz
     - 8.9 GHz
   * - tt
     - +1.35, +0.96
     - +7.02, +7.07
     - +6.07, +6.33
   * - ss_hot
     - +0.40, +0.05
     - +5.30, +5.24
     - +5.26, +5.17
   * - ss_cold
     - -0.51, -0.24
     - +5.49, +5.49
     - +4.93, +5.05
   * - ff_cold
     - +1.49, +3.04
     - +6.88, +7.11
     - +6.87, +9.08

The model lies within 0.39 dB of ten of the twelve points and 1.55 and
2.21 dB above the transistors at ff_cold and 6.3 and 8.9 GHz, where GATE's
shape and the buffer's share of the main path's cubic leave the main pole
pair (``doc/attempts.rst``, model-band, and ``signoff/pending``). Its IIP3
rises from 6 GHz (-1.39 dBm at ss_cold, the lowest of its sweep) to the
centre; above it, it stays within 1.1 dB of its centre's value at tt,
ss_hot and ss_cold and rises by 2 dB at ff_cold. Every point of the sweep
meets -5 dBm.

``make blocker`` fits the model at tt and drives it with a wanted tone at
7.5 GHz and -60 dBm and a blocker at 6.0 GHz, then at 9.0 GHz, from -40 to
-10 dBm in 1 dB steps, over a 20 ns window. Then the whole circuit, with the
extracted core, runs once under the blocker at 6.0 GHz at the level where
the model's desensitisation reaches 1 dB (interpolated between the two steps
around it), and once with the wanted tone alone, over a 4 ns window after
2 ns, which holds whole periods of 7.5 and 6.0 GHz. The run fails unless
the transistors' desensitisation there lies within 1 dB of the model's 1 dB.
At 7d60791 (256 s):

.. list-table::
   :header-rows: 1

   * - blocker
     - gain at -40 dBm
     - desensitisation at -20 dBm
     - desensitisation at -10 dBm
     - 1 dB desensitisation
   * - 6.0 GHz
     - 12.04 dB
     - 0.16 dB
     - 1.71 dB
     - -12.2 dBm
   * - 9.0 GHz
     - 12.04 dB
     - 0.03 dB
     - 0.34 dB
     - not reached by -10 dBm

The extracted core under the blocker at 6.0 GHz and -12.18 dBm loses
0.22 dB of the wanted tone's 12.06 dB (its S21 at 7.5 GHz), so it lies
0.78 dB from the model's 1 dB, within the 1 dB that the run asks. The
model's cubics are fitted at 7.4 and 7.6 GHz, and a blocker at 6 GHz meets
them through the pole pairs' shapes only, so the model reads the 6 GHz
blocker as the stronger; it errs on the side of more desensitisation. The
9 GHz blocker leaves the input match's peak and desensitises far less.

Earlier fits
------------

The model had single poles before this fit: a flat gain, a CDS branch that
turned a few degrees where stage 1's tank turns its cubic by tens, and, up
to the follower's coil return, no part for the buffer's cubic. Its results
on each circuit are in ``doc/attempts.rst`` (model_agreement, attempts 1 to
7) and its causes in ``doc/design_notes.rst``; the sections below record
those runs as they were made.

On the circuit before the layout
--------------------------------

The figures below come from ``signoff sim signoff/kardis.toml model
--corner C`` on the schematic of the circuit before the layout (M1 at 7 mA,
stage 1 at 0.5 mA with the S1 divider, the held sink gate of the buffer,
the 15.9 nH tank and the schematic's coils). The figures of the drawn core,
with the tank and the match retuned for its wiring, are under "On the drawn
core" below.
The model's IIP3 comes from its own two-tone at 7.4 and 7.6 GHz, -30 and
-25 dBm a tone, and the transistors' from a two-tone of the whole circuit at
-25 dBm a tone.

.. list-table::
   :header-rows: 1

   * - corner
     - model IIP3 (dBm)
     - transistor IIP3 at the port (dBm)
     - transistor IIP3 at DRAIN (dBm)
     - error (dB)
     - CDS over main cubic
     - stage-1 DC against AC gain
   * - tt
     - -0.32
     - -2.14
     - 4.11
     - 1.82
     - 0.46
     - -7.4 %
   * - ss_hot
     - 1.12
     - -2.38
     - 5.16
     - 3.50
     - 0.64
     - -8.3 %
   * - ss_cold
     - -0.13
     - -3.43
     - 3.17
     - 3.30
     - 0.61
     - -7.7 %
   * - ff_cold
     - 0.24
     - -0.56
     - 5.94
     - 0.80
     - 0.47
     - -6.7 %

The model meets the 1.5 dB of the specification at ff_cold only. Two causes
are known, and the bench's own prints show both:

- The follower's IM3 is outside the model, and it is the larger part of the
  IM3 at the port. At tt the transistors give +4.11 dBm at DRAIN and
  -2.14 dBm at the port.
- The model lands 3.3 to 5.7 dB under the transistors' IIP3 at DRAIN, so the
  core cancels more in the whole circuit than the fit predicts. On the
  previous circuit (stage 1 at 0.8 mA), the code-4 and code-0 two-tones at
  DRAIN showed the CDS path's cubic in the whole circuit to be about twice
  that of its block run. GATE carries the main path's own products (its IM3
  lay 53 dB under the tones at code 0), and the CDS path mixes them with the
  tones, while the block run drives GATE with clean tones.

Stage 1's DC gain stays within the 10 % of its AC gain, but 6.7 to 8.3 %
under it since the S1 divider joined the Rf loop, so a mismatch sample can
come near the bound.

Two earlier circuits gave other errors on the same bench. With the first
tank load (stage 1 at 1.5 mA), the errors were 0.28, 0.09, 0.20 and 0.84 dB
at tt, ss_hot, ss_cold and ff_cold, because there the CDS path's cubic was
several times the main path's and the follower's IM3 partly cancelled it.
With stage 1 at 0.8 mA, they were 3.31, 5.11, 6.52 and 2.11 dB.

Mismatch
--------

The ``mismatch`` bench runs the same fit on each seeded sample at tt and
prints the model's IIP3 (``iip3_dbm``), the CDS branch's in-band cubic over
the main branch's (``cancelled_ratio``), the residual cubic over the main
branch's (``residual_ratio``) and the distance to the transistors' two-tone
of the same sample (``model_error_db``). The run below is ``signoff sim
signoff/kardis.toml mismatch --corner tt --samples 30 -j 2`` on the
schematic of the circuit before the layout.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - range
   * - IIP3 of the model (dBm)
     - -0.23
     - 0.46
     - -1.62
     - -1.14 to 0.71
   * - IIP3 of the transistors at the port (dBm)
     - -2.01
     - 0.55
     - -3.66
     - -3.35 to -0.94
   * - IIP3 of the transistors at DRAIN (dBm)
     - 4.26
     - 0.80
     - 1.87
     - 2.63 to 5.56
   * - cancelled ratio
     - 0.485
     - 0.057
     -
     - 0.386 to 0.595
   * - residual ratio
     - 0.585
     - 0.047
     -
     - 0.493 to 0.670
   * - model error at the port (dB)
     - 1.78
     - 0.21
     -
     - 1.46 to 2.21
   * - stage-1 DC against AC gain (%)
     - -7.45
     - 0.26
     -
     - -8.35 to -7.12

The model's figure meets the specification's -7 dBm, and so do the
transistors at the port, but the model is 1.5 to 2.2 dB optimistic at the
port on every sample, for the causes given under Results. The spread of the
cancelled term (sigma 0.057) is 0.10 times the nominal residual, inside the
0.4 that the plan budgets.

A sample takes 19 to 27 s on one core (22 s on average), so 30 samples take
about 5.7 minutes on two cores (10.9 minutes of CPU). ``make mismatch-groups`` repeats the run with
the kit's mismatch kept on one group of devices at a time and writes
``doc/mismatch_groups.rst``.

Drawn core
----------

The block runs drive and hold nets inside ``kardis_cds`` and ``kardis_core``
(N1G, S1, N2G, P2G and X), which an extracted core does not keep. Every deck
of the fit therefore builds the core and the top from ``design/`` around the
leaf blocks of ``$SIGNOFF_NETLIST``, drops any ``kardis_core`` that the
netlist holds, and fails if those nets are missing. The whole circuit's
two-tone of the ``model`` bench takes ``kardis_core`` from the netlist where
the netlist holds it, so that it runs on the extracted core once
``kardis_core`` is listed in the bench's ``cell`` with its layout key, and
it says which it used. The ``mismatch`` bench keeps its whole-circuit
two-tone on the schematics, because an extracted core draws its devices in
another order and would give the transistors another sample than the block
runs.

On the drawn core
-----------------

The benches list ``kardis_core`` beside the five blocks, so
``$SIGNOFF_NETLIST`` holds the extracted core and the block schematics
together (each block has a ``[[cell]]`` entry with no layout in
``signoff/kardis.toml``). The block runs take the core and the top from
``design/`` and lay each wiring capacitor of the extracted core on the same
two nets of the schematic (``extracted_loads`` in ``kardis/decks.py``); an
unlabelled net of the extraction goes to ground. Without them the tank,
tuned for the drawn core's wiring, sat far above the band in the block runs
and the model missed the transistors by 4.7 dB at tt.

With them, with the stage-1 check made against the stage driven at its own
inputs (GATE held) and the load's phase divided out, and with every
transistor written as the drawn core holds it (an array of one-finger units,
``design/units_*.inc``), the model bench gives at the four corners
(``signoff sim signoff/kardis.toml model --corner CORNER``, extracted core
for the transistors):

.. list-table::
   :header-rows: 1

   * - corner
     - model IIP3 (dBm)
     - transistor IIP3 at the port (dBm)
     - transistor IIP3 at DRAIN (dBm)
     - error (dB)
     - stage-1 check (%)
     - S1 over the stage-1 inputs in the whole circuit
   * - tt
     - +0.02
     - -2.84
     - 1.76
     - 2.86
     - -0.58
     - 5.84 (stage alone 4.92)
   * - ss_hot
     - +0.23
     - -3.25
     - 1.56
     - 3.48
     - -0.97
     - 5.23 (4.34)
   * - ss_cold
     - -0.93
     - -4.54
     - 0.28
     - 3.61
     - -0.69
     - 5.96 (4.97)
   * - ff_cold
     - +0.98
     - -1.59
     - 2.80
     - 2.58
     - -0.24
     - 6.42 (5.49)

The model misses the row at every corner. It has no nonlinearity after its
branches, and the follower's own IM3 puts the port 4 to 5 dB under DRAIN.
Against the IIP3 at DRAIN it is 1.2 to 1.8 dB low. Before the unit arrays the
block runs held one instance of ng fingers with the kit's pre-layout
estimate, and the model then happened to lie within 1.4 dB of the port.

The mismatch bench at tt (``signoff sim signoff/kardis.toml mismatch
--corner tt -j 6``, 30 seeds, about 60 s a sample) gives a mean minus 3
sigma of -1.15 dBm for the model's IIP3 (-0.68 to +1.08 dBm), a cancelled
ratio of 0.165 to 0.367, and a model error of 2.54 to 3.13 dB against the
transistors (-3.46 to -1.85 dBm at the port). Their whole circuit runs on
the schematics with the wiring laid on, which with the unit arrays reads
-2.835 dBm with the kit's mismatch off, against -2.841 dBm for the extracted
core.

Band sweep and blocker of the one-pole model
--------------------------------------------

Two runs take the model beyond its single two-tone at 7.5 GHz. Both fit the
model from the block runs of their corner, exactly as the ``model`` bench
does, and then drive only the model. Their benches, ``sweep_iip3`` and
``blocker``, are in ``sweeps/kardis_sweeps.toml``, which includes
``signoff/kardis.toml`` so that CI does not run them. Each corner is one
``signoff sim`` in its own folder, ``build/signoff/sweep_iip3.CORNER`` or
``build/signoff/blocker.tt``, and the scripts read the figures from the
bench's own log there.

``make sweep-iip3`` runs the model's two-tone at 13 centre frequencies from
6 to 9 GHz in 0.25 GHz steps at the four locked corners, two corners at a
time. The tones sit 0.1 GHz either side of the centre at -30 and -25 dBm a
tone, and the IM3 slope between the two levels must lie within 2.7 to 3.3
as in the ``model`` bench. Every point is read over a 20 ns window (3 to
23 ns). The tones and IM3 products of every step fall on multiples of
50 MHz, so the window holds whole periods of each, and the script refuses a
grid or window that does not. It writes ``doc/sweep_iip3.csv``, every point
with its verdict against the -5 dBm of the ``iip3`` row, and
``doc/sweep_iip3.png``. It took 101 s.

The model's IIP3 from ``make sweep-iip3``:

.. list-table::
   :header-rows: 1

   * - corner
     - 6.00 GHz (dBm)
     - 7.50 GHz (dBm)
     - 9.00 GHz (dBm)
     - pole of the CDS branch
   * - tt
     - +0.29
     - +0.02
     - -0.16
     - 9.19 GHz
   * - ss_hot
     - +0.59
     - +0.23
     - -0.04
     - 11.24 GHz
   * - ss_cold
     - -0.61
     - -0.93
     - -1.12
     - 7.99 GHz
   * - ff_cold
     - +1.30
     - +0.98
     - +0.79
     - 9.05 GHz

The IIP3 falls steadily with frequency at every corner, and all 52 points
meet -5 dBm. The lowest is -1.12 dBm at ss_cold and 9 GHz. The 7.50 GHz
points equal ``iip3_model_dbm`` of the ``model`` bench at each corner.

Note that the sweep shows the model and not the transistors. The model is
fitted at 7.5 GHz, and the CDS branch's pole is its only finite one, since
the fit leaves the main branch and the output without lag. Nothing in it
rolls the gain off at the band edges, and its IIP3 moves by only 0.45 to
0.62 dB from 6 to 9 GHz. The extracted core's S21, its match and the lag between
its paths all change across the band, and the model does not follow them.

``make blocker`` fits the model at tt and drives it with a wanted tone at
7.5 GHz and -60 dBm and a blocker at 6.0 GHz, then at 9.0 GHz, from -40 to
-10 dBm in 1 dB steps. The gain of the wanted tone is read from its own bin
over the same 20 ns window, which holds 150 periods of 7.5 GHz, 120 of
6.0 GHz and 180 of 9.0 GHz. The desensitisation is the gain under the
-40 dBm blocker minus the gain at each level. The run fails unless the
-40 dBm blocker leaves the gain within 0.05 dB of the wanted tone alone.
The level at which the gain has fallen by 1 dB is interpolated linearly
between the two steps around it, and a blocker that never takes 1 dB off
the gain in the range is recorded as not reaching it. The results are in
``doc/blocker.csv`` and ``doc/blocker.png``. The run took 61 s.

The model under a blocker, from ``make blocker``:

.. list-table::
   :header-rows: 1

   * - blocker
     - gain at -40 dBm
     - desensitisation at -20 dBm
     - desensitisation at -10 dBm
     - 1 dB desensitisation
   * - 6.0 GHz
     - 14.29 dB
     - 0.16 dB
     - 1.80 dB
     - -12.4 dBm
   * - 9.0 GHz
     - 14.29 dB
     - 0.18 dB
     - 1.95 dB
     - -12.7 dBm

Both 1 dB levels lie within 0.3 dB of the -12.6 dBm that a pure cubic with
the model's IIP3 at tt (+0.02 dBm) gives, so the blocker's frequency
changes little in the model, for the cause given under the sweep. The gain
of the wanted tone alone is 14.29 dB, 0.32 dB above the circuit's AC gain
at 7.5 GHz in the same fit (13.97 dB, printed in the bench's log). Each
branch's pole is set by the lag of its cubic, and its first-order term
takes the phase that this pole gives, so the two first-order terms do not
add up exactly as the circuit's do.


The CDS path read in the whole circuit
--------------------------------------

The fit now reads the main path's cubic at the port at code 0 and the CDS
path's from the pair's current in the whole circuit at the nominal code
(the table of decks above). From ``signoff sim signoff/kardis.toml model
--corner tt,ss_hot,ss_cold,ff_cold -j 4`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - corner
     - model (dBm)
     - transistors (dBm)
     - distance (dB)
     - residual ratio
   * - tt
     - +6.54
     - +7.05
     - 0.52
     - 0.50
   * - ss_hot
     - +5.16
     - +5.23
     - 0.07
     - 0.57
   * - ss_cold
     - +4.99
     - +5.48
     - 0.49
     - 0.54
   * - ff_cold
     - +10.83
     - +7.16
     - 3.68
     - 0.25

The row is met at tt and the slow corners and missed at ff_cold, where the
centre phasors of the two branches nearly cancel (a residual ratio of 0.25)
while the transistors' two IM3 products do not: the CDS path's cubic turns by
47 to 61 degrees between 7.2 and 7.8 GHz, as two tones through stage 1's tank
give it, and the CDS branch's single pole cannot turn it so far
(``doc/design_notes.rst``, "CI's time went to the mismatch bench's
two-tones"). The mismatch bench at tt (``signoff sim signoff/kardis.toml
mismatch --corner tt -j 8``, 30 seeds) gives the model's IIP3 a mean of +6.71 dBm and a
sigma of 0.92 dB, so a mean minus 3 sigma of +3.94 dBm, with the model 0.05
to 1.22 dB from the transistors (+5.80 to +7.74 dBm) on every seed.

