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
to 50 ohm. A main branch and a CDS branch read the same gate voltage, each
through its own pole and its own cubic, and their currents are summed at X.
An output pole and a transimpedance carry the sum to the port.

.. list-table::
   :header-rows: 1

   * - quantity
     - equation
   * - gate voltage
     - v_g = gin (v_in + v_n), with v_n^2 = k T rin (10^(nf/10) - 1) per Hz
   * - main branch
     - tau_m dx_m/dt + x_m = v_g, i_m = a1m x_m + a2m x_m^2 + a3m x_m^3
   * - CDS branch
     - tau_c dx_c/dt + x_c = v_g, i_c = a1c x_c + a2c x_c^2 + a3c x_c^3
   * - output pole
     - tau_o dy/dt + y = rt (i_m + i_c)
   * - output port
     - v_out = y into rout

Each tau is 1 / (2 pi f) of the pole frequency fpm, fpc or fpo.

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
     - gain from the available wave of the source to GATE
   * - a1m, a2m, a3m
     - A/V, A/V^2, A/V^3
     - in-band terms of the main branch at X, per volt at GATE
   * - fpm
     - Hz
     - pole of the main branch
   * - a1c, a2c, a3c
     - A/V, A/V^2, A/V^3
     - in-band terms of the CDS branch at X, stage 1 composed with the pair
   * - fpc
     - Hz
     - pole of the CDS branch, the stage-1 lag ahead of the pair
   * - rt
     - ohm
     - transimpedance from X to the port
   * - fpo
     - Hz
     - output pole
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
     - operating point, AC at 7.2 to 7.8 GHz from the source, from a current
       sunk at X and from a current across M1's channel
     - operating point of every driven net, the in-band phasors of GATE,
       vgs, N1G and FBI, S1, N2G and P2G, and the transfers from X to the port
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
   * - ``pair_dc``
     - N2G and P2G swept together, X held
     - current that the pair sinks from X
   * - ``noise``
     - ``.noise`` at 7.4 to 7.6 GHz, source at 290 K
     - noise figure at 7.5 GHz, the model's nf
   * - ``main_twotone``
     - whole circuit at code 0, -25 dBm a tone, 1 ps step
     - in-band cubic of the main path at the port
   * - ``cds_twotone``
     - whole circuit at the nominal code, -25 dBm a tone, 1 ps step
     - in-band cubic of the current that the pair sinks from X, X loaded as
       the circuit loads it, and the schematic circuit's IIP3

Each sweep spans twice the two-tone peak of its input at -25 dBm a tone, as
the AC run gives it, in 81 points. A polynomial of degree 7 is fitted to it
and its first three derivatives at the operating point are the DC terms.

Stage 1 is turned into a voltage transfer by its in-band load, the real part
of the admittance of ``stage1_load``. Its DC gain must agree within 10 % with
the AC gain from N1G and FBI to S1 divided by the cosine of its lag, which
removes the pole, and measured from the mean of N1G and FBI, which removes
the coupling divider. The benches exit non-zero otherwise. The pair's cubic
is composed with stage 1 through the magnitude of the pair coupling, and the
divider, the stage-1 response and the coupling phase go ahead of the
composed cubic as the CDS branch's pole.

The DC terms are then scaled to their in-band values within the same run. The
main branch's a1 is scaled so that the two branches add up to the circuit's
AC gain. Its cubic is scaled, in magnitude and phase, by the cubic that
``main_twotone`` reads at the port, so the buffer's own cubic, driven by the
main path's swing at DRAIN, rides on the main branch. The CDS branch's cubic
is scaled the same way by the pair's current in ``cds_twotone``, per volt at
GATE, where the whole circuit runs as it is and X moves. The mismatch bench
takes its transistor figure from the same ``cds_twotone``, so a sample runs
two transients. Only the lag between the branches sets the cancellation,
so the phase advance of the less lagging branch is removed from both, and each
branch's pole is the lag that remains.

The follower's cubic enters the model through the main branch's scale, read
at code 0. The ``model`` bench prints the transistors' IIP3 at DRAIN
(``iip3_transistor_drain_dbm``) beside the one at the port to show how much
the follower adds.

Results
-------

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

Band sweep and blocker
----------------------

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

