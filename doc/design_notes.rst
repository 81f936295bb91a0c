Design notes

Each entry is a failure met while the first circuit was designed, with its
cause and its fix. The figures come from ngspice runs of the schematic at tt
unless a corner is named.

Cascode bias starved at 1.2 V
-----------------------------

VCAS first came from a stack of two diode-connected replicas (M1 under M2)
fed by a pMOS mirror leg. The stack needs VGS1 plus VGS2 with body effect,
about 1.38 V at 100 uA, so the leg ran in triode and VCAS sat at 1.146 V
with less than its current. VCAS is now held at VDD through 10 kohm and
decoupled, so X sits one VGS of M2 below VDD (0.51 V at tt).

Triode load made stage 1 expansive
----------------------------------

An AC-coupled triode nMOS biased from VBN1 was tried as the stage-1 load,
because its conductance tracks gm over temperature. The IM3 current of the
pair then arrived at X in phase with M1's (-110 degrees against -110
degrees), so the path added to M1's IM3. The triode channel loses
conductance with swing, so the voltage across it expands, and stage 1's own
IM3 (47 dB under its tone) set the pair's IM3. IIP3 with the path on was only
0.8 dB better than with it off. The load is now an AC-coupled rppd resistor.

Pair on the wrong side of its gm3 zero
--------------------------------------

With the pair at 20 A/m (VGS near 0.6 V) its gm3 was positive while M1 sat
at its zero, so the pair could only add to the IM3. The pair now runs at
62 to 83 A/m, where gm3 is negative, and ``make size`` checks the sign at
every corner.

M1 crossed its gm3 zero at ff_cold
----------------------------------

M1 at gm/ID 7.0 (95 um for 5 mA) sat just above its gm3 zero at tt, and
``make size`` failed because M1 moved below the zero at ff_cold while the
CDS devices stayed above theirs. M1 now runs at gm/ID 6.6 (83 um), which
keeps gm3 negative at all four corners.

Too much gain for the buffer
----------------------------

The first match gave 15 dB of S21 at 7.5 GHz, and the follower then swung
100 mV a tone into 50 ohm at -25 dBm a tone. The follower's IM3 set the
IIP3 (-7.5 dBm at the port against -4.6 dBm at DRAIN), and the drain swing
pushed M2 toward triode. The load was lowered to 340 ohm and the follower
raised to 10 mA, which brought the IIP3 to -3 dBm at tt for 14 dB of S21 at
7.5 GHz.

Cascode left M1 under its headroom
----------------------------------

With M2 at gm/ID 6 (66 um), X sat 0.42 V above ground at tt, and the
operating point left M1 only 77 mV over VDSAT at ss_cold and 74 mV at ss_hot,
with MN2 at 93 mV, against the 100 mV that the two-tone peak needs. M2 now
runs at gm/ID 8 (130 um), which raises X by 90 mV and leaves M1 161 mV and
MN2 177 mV over VDSAT at ss_cold (M2 keeps 0.43 V or more). The wider M2 loads
X, so the coils and loads were searched again to bring S21 back to 9.9 dB at
ss_hot. IIP3 rose by 0.7 to 1 dB at every corner.

Inductor currents are not saved in a transient
----------------------------------------------

A scratch bench read M1's current through the Ls coil as
``l.xdut.xls.lcoil#branch``. ngspice keeps that vector in the operating point
but not in the transient plot unless it is saved, so the write failed. The
current was read from the voltage across the coil's series resistor instead.

CDS path over-cancels with the tank load
----------------------------------------

With the first tank load (stage 1 at 1.5 mA, Lt of 10 nH), the model bench
fitted a CDS branch whose in-band cubic was 9.8 times the main branch's at
tt and 2 to 3.2 times at the other corners (``signoff sim
signoff/kardis.toml model --corner tt``). The transistors agreed: at DRAIN
the IIP3 was +2.8 dBm with the pair cut off (code 0) and -5.9 dBm at code 4.
The tank had raised abs(A1) to 5.3, and the pair's cubic grows with its cube.
The paths were then resized (stage 1 at 0.8 mA, the pair at 175 uA, Lt of
21.5 nH), and the CDS branch's cubic is now 0.27 to 0.61 times the main
branch's, with +2.55 dBm at DRAIN at tt.

Main path's in-band cubic is not its DC cubic
---------------------------------------------

The cubic of M1's DC transfer, reduced by the share that leaves the
degeneration loop, is not the in-band cubic that the code-0 two-tone reads at
DRAIN. With the first tank load the two had about the same size but phases
150 degrees apart, and in the resized circuit the in-band cubic is 10 times
the DC one at +39 degrees (tt). M1's second-order terms, fed back through Ls
at 2f and f2 - f1, and the cascode and drain load add to it in band. The
gm3 sign rule of ``make size`` therefore does not decide on which side the
CDS path cancels, and the model takes both branches' cubics from short
two-tones of each run.

Follower IM3 at the port
------------------------

In the resized circuit at tt, the IIP3 is -2.0 dBm at DRAIN and -5.9 dBm at
the port with the pair cut off, and +2.55 dBm at DRAIN and -3.66 dBm at the
port at code 4. The follower's IM3 is therefore far above the 15 dB margin
under the core's that the model needs, and it costs 6 dB of IIP3 at the port
with the CDS path on. The model has no nonlinearity after the branches, so
it misses the port by 2.1 to 6.5 dB until the follower is made more linear
(a lower-gain drain, a larger follower current, or a cascoded sink).

Noise source not at 290 K
-------------------------

ngspice 45 reads a resistor's instance ``temp`` as an offset from TNOM
(27 C), whatever the circuit's temperature, and ``dtemp`` as an offset from
the circuit's temperature. The noise bench's source with ``temp=16.85``
therefore sat at 317 K at every corner, and the bench read NF 0.17 dB high
at tt and 0.14 dB high at ss_hot (schematic, highest from 6 to 9 GHz).

The noise bench (``benches/noise.sp``) makes the source resistor noiseless
(``noisy=0``) and takes the noise figure from the input-referred noise,
NF = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)), so the figure no longer
depends on the source's temperature. The formula lives in
``benches/noise_figure.inc``, which ``tests/test_noise.py`` runs on a matched
6 dB pad at -40 and 85 C against F = 1 + (L - 1) T / 290 K. The model bench
holds its own source at 290 K with ``dtemp`` set from the corner's
temperature, which gives the same figure.

Stage-1 budget at ss_hot
------------------------

The first circuit loaded stage 1 with a 400 ohm rppd resistor. At ss_hot its
gain was 2.89 at 7.5 GHz with a lag of 38.7 degrees, so its pole sat near
9.4 GHz and its gain-bandwidth near 35 GHz, while M1's gate-source voltage
lagged GATE by only 14.5 degrees. The budget below was written from those
figures (``signoff sim signoff/kardis.toml paths --corner ss_hot`` and
``noise``, schematic) before any size was searched.

.. list-table::
   :header-rows: 1

   * - Quantity
     - First circuit at ss_hot
     - Needed at ss_hot
   * - share r of M1's a1 that the path removes
     - 0.15 (NF 5.90 dB)
     - about 0.10 for NF under 5.0 dB
   * - abs(A1) at 7.5 GHz for the same cancelled a3 (r falls as 1/abs(A1)^2)
     - 2.89
     - 3.5
   * - stage-1 lag (within 8 degrees of M1's 14.5 degrees)
     - 38.7 degrees
     - 22.5 degrees or less, a pole of 18 GHz or more
   * - gain-bandwidth of a one-pole stage
     - 35 GHz
     - about 70 GHz

A resistor load cannot close a factor of 2 in gain-bandwidth, because the
devices' own capacitance grows with their current. The load is therefore a
tank: the 3 pF coupling capacitor XCL feeds the pin TANK, where the rppd
XRL and a fifth off-core coil Lt (Q of 10) go to VSS. Lt resonates the
stage-1 capacitance just under 7.5 GHz, so the stage's phase at 7.5 GHz is
set by the resonance and not by a pole, and its gain is the tank's
resistance times gm. The resonance is placed so that the stage lags as much
as M1's gate-source voltage at every corner.

Tank coil in series with the load capacitor
-------------------------------------------

The first tank put Lt behind the 0.6 pF capacitor that had coupled the
resistor load. The two resonated in series near 6.5 GHz and shorted S1, so
abs(A1) fell to 0.25. The coupling capacitor is now 3 pF, which puts that
series resonance below 2 GHz.

Stage-1 noise reaches the gate
------------------------------

The noise budget assumed that stage 1's noise reaches the output only
through the pair, scaled by r squared. With the pair cut off at code 0 the
first circuit still showed N1 and P1 as large as the source in the noise
summary at 9 GHz, and the tank made it worse (NF 4.69 dB with the pair near
zero, against 4.0 dB with the resistor load). The noise voltage at S1 is fed
back into GATE through the gate-drain capacitance of N1 and P1 and the
coupling capacitors XCC1 and XCC1P. At a fixed abs(A1) this injection scales
with the stage-1 current, so stage 1 now runs at 0.5 mA with a larger tank
resistance. The gate bias resistors XRB1, XRBN2 and XRBP2 were raised from
5.2 to 26 kohm for the same reason, since their noise currents land on the
gate nodes.

N1 out of saturation at the slow corners
----------------------------------------

Stage 1 holds S1 one pMOS VSG under VDD, which put S1 at 0.33 V at ss_cold
with N1's VDSAT at 0.24 V. The -25 dBm two-tone swings S1 by about 0.3 V,
so N1 entered triode on every trough and the IM3 slope at DRAIN rose to 3.4
to 3.7 at ss_cold and ss_hot. A wider P1 lifts S1 but loads GATE and cost
0.9 dB of NF. The Rf loop now closes through a divider instead: XRDV from
FBO to VSS makes S1 sit 1.35 times above P1's gate, at 0.43 V at ss_cold
and 0.58 V at tt, which leaves N1 and P1 at least 0.18 V over VDSAT at every
corner.

Deep cancellation raises the IM3 slope
--------------------------------------

Near the pair current that cancels M1's in-band a3 exactly, the third-order
IM3 at -30 dBm nearly vanishes and the fifth-order product sets the IM3 at
-25 dBm. The fit then reads a slope of 4.2 to 5.1 and refuses the intercept,
as it must. The pair is sized to leave a third-order residual at every
corner, so the slope stays within 2.7 to 3.3.
The buffer figures below come from block runs of the buffer and the bias
block alone, driven at DRAIN with two clean tones of 154 mV (the level the
first buffer saw at -25 dBm a tone), unless the iip3 or sparam bench is
named. IM3 is given in dB under the output tones.

Sink gate rode on the output
----------------------------

The sink's 0.14 pF of gate overlap coupled the output onto VBF, whose only
decoupling was 0.6 pF in the bias block, so VBF moved with about a fifth of
the output swing and the sink drew signal current in phase with the
follower. The buffer gave a gain of 0.53 into 50 ohm and IM3 of -48.1 dB.
The sink's gate is now held by 5.4 pF at the device behind 2 kohm from VBF,
which gave 0.58 and -50.5 dB and lowered the input capacitance from 151 to
144 fF.

Wide follower detuned DRAIN
---------------------------

A follower at gm/ID 9.5 (418 um) behind 3.75 pF of coupling raised the
follower source by 64 mV and gave -50.8 dB, but the buffer's input
capacitance rose from 151 to 265 fF. The drain tank then peaked low, and
S21 from the sparam bench at tt ran from 16.3 dB at 6 GHz to 5.1 dB at 9 GHz.
The follower was returned to 220 um and 1.35 pF of coupling. A wider
follower needs Ld retuned for the added capacitance.

Longer sink lost to its capacitance
-----------------------------------

Sinks of L 0.18 and 0.25 um at the same VDSAT gave -50.1 and -49.2 dB
against -50.7 dB at 0.13 um, with a lower gain, because the added junction
and overlap capacitance at the output outweighs the higher output
resistance. An ideal current source in place of the sink gives -58.2 dB,
and the sink's capacitance alone (an ideal source beside a sink held off)
gives -54.9 dB, so the sink's channel and capacitance each cost 3 to 4 dB.

Sink driven from the follower's drain
-------------------------------------

A resistor in the follower's drain, AC-coupled to the sink's gate, makes
the sink push while the follower pulls. With 10 to 40 ohm IM3 rose to -47.0
to -33.5 dB, because the sink's gate rises at the trough, where its VDS is
lowest. With 2 to 7 ohm the best IM3 was 1 dB under the plain buffer's, and
the trough headroom fell by 20 to 40 mV, so the resistor was left out.

Auxiliary follower for derivative superposition
-----------------------------------------------

A second follower of 40 to 160 um beside the first, AC-coupled from DRAIN
and biased 0.15 to 0.4 V under VDD so that its gm3 has the other sign, gave
-48.4 to -48.9 dB against -48.8 dB at 158 mV a tone. The follower's feedback
turns its second-order term into most of its third-order one, which the
auxiliary device does not cancel.

Follower bulk at its source
---------------------------

Tying the follower's bulk to its source raised the gain from 0.53 to 0.58
but IM3 rose from -48.1 to -46.8 dB, since the body effect cancels part of
the follower's own third-order term. It would also need an isolated well.

Buffer input adds IM3 at DRAIN
------------------------------

The follower's gate current carries the IM3 of its source, and it makes IM3
of its own in DRAIN's impedance. On the resized paths at tt, the iip3 bench
gives +2.55 dBm at DRAIN with the first buffer, +1.51 dBm with the sink's
gate held locally and +0.94 dBm with the wider sink as well, while the same deck with a linear 151 fF load in place of
the buffer gives +3.58 dBm. The port reads -3.65, -3.36 and -4.00 dBm. The buffer
margin drives the buffer's copy from a voltage source, so it counts this
share with the core, and the model's path fits will not hold it.

Narrow sink lost the ss_hot slope
---------------------------------

With the sink at gm/ID 8.8 (338 um) and its gate held locally, the port on
the resized paths read -3.36 dBm at tt against -4.00 dBm with the sink at
gm/ID 10 (487 um). At ss_hot, though, the trough fell 5 mV under the sink's
VDSAT and the port's IM3 grew 3.32 dB per dB, so the iip3 row had no figure
there. The wider sink keeps 25 to 35 mV more headroom and an ss_hot slope
of 3.28 (-4.44 dBm), so it was kept.

Buffer cannot follow a +2 dBm core
----------------------------------

For its IM3 to lie 15 dB under that of a core with +2 dBm of IIP3 at DRAIN,
the buffer must keep its own IM3 69 dB under the tones at DRAIN's level,
about 0.2 V a tone on the resized paths, which is an output intercept near
+26 dBm from 12 mW. The buffer reaches 49 to 51 dB at 154 mV a tone. More
follower current gives about 1.7 dB per 60 % at a fixed width (block runs
at 10, 12, 14 and 16 mA), and the width is bounded by DRAIN's tuning. On the
resized paths the iip3 bench gives a margin of -7.3 dB at tt, -11.0 dB at
ss_hot, -14.6 dB at ss_cold and -4.6 dB at ff_cold. Closing the
gap needs less swing at DRAIN for the same S21 (a lower drain load with more
buffer gain) or a buffer of another kind.

Trough headroom at ss_cold
--------------------------

With the follower's gate at VDD the follower source sits one VGS under
1.14 V at ss_cold, about 0.37 V, and the -25 dBm trough takes 0.16 to 0.2 V
more. The iip3 bench gives 80 mV at tt, 19 mV at ss_hot, 0 mV at ss_cold and
146 mV at ff_cold. A lower-overdrive follower would add
about 60 mV, but detunes DRAIN as above.

Well notch at the tap of a pMOS row
-----------------------------------

The first pMOS rows had their NWell drawn just around the fingers and the
ntap1 strip. DRC reported NBL.b (buried layer notch under 1.5 um) at both
ends of the tap, because the deck derives a buried layer from the well shrunk
by 1 um and joins it with the tap's own nBuLay, which then formed a T. The
well now overhangs the tap's buried layer by 1.1 um on three sides, so the two
merge into one box.

Dummy fingers on a shared gate were compared
--------------------------------------------

The mirror rows first ended in dummy fingers of the same PCell, with drain
and source on the rail but the gate on the mirror's gate bar. LVS drops a
shorted dummy only when its gate is tied off too, so it found an extra nMOS
on IBIAS and an extra pMOS on VPB. Each mirror row now has two dummies of
its own finger size at its ends, with the gate strapped to the source.

Shorts between the CDS rows
---------------------------

The first routing of the CDS block shorted X, VBN1, VBN2, VBP2, N2G and P2G
into one net. The replica and pair tracks of equal finger width sit at the
same height, so a Metal2 extension of one crossed the next, and a Metal1 bar
joining two gates ran over a third. The pair's nMOS now sits under its pMOS
twin with X joined at one drain strip, the replicas reach their bias lines in
Metal3, the gate stacks sit on stubs clear of the drain strips, and the bias
resistors sit east of the rows so their Metal3 drops pass no other line.

Inner probes lost on the extracted core
---------------------------------------

Once the core ran extracted, the paths bench gave no stage-1 gain: ngspice
found no vector ``xdut.xcore.xcds.s1``. The extracted core is flat, so its
inner nets are named ``xcds_s1``, and signoff renames a probe only where the
deck itself holds the instance of the extracted cell, not inside the top
subcircuit that the deck includes. The paths bench now instances the core and
its coils from ``benches/core_dut.inc`` and probes ``v(xcore.xcds.s1)``, which
holds for the schematic and the extraction alike.

Odd trim leg in the interleaved mirror
--------------------------------------

After the trim legs were rescaled, MT0 came out at 7 fingers, and
``make layout`` stopped because the iref mirror row pairs its fingers on
shared drain strips. A device with an odd count now puts its last finger at
one end of the row on a drain strip of its own, which serves up to two such
devices a row.

Layout drew only the design's own counts
----------------------------------------

``make layout`` drew the core at the counts in ``design/`` but shorted nets
at others, because several parts were placed at fixed offsets that only
suited those counts. With the count changed in ``DESIGN`` or ``ARRAYS`` of
``kardis/sizing.py``, ``make size layout`` and then ``signoff run
signoff/kardis_core.toml --only drc,lvs`` found these faults:

========================================  ==========================================
count                                     verdict
========================================  ==========================================
follower MF of 20 to 50 units             LVS: DRAIN and FS shorted
VBN1 replica MRN of 5 units               LVS: FBI and VDD shorted
VBN1 replica MRN of 10 units              LVS: S1 joined to P2G
pair MN2 and MP2 at 1 mA                  LVS: S1 joined to N1G and N2G
MPG, MPN or MPF of 1 to 3 units           LVS: VDD and VSS shorted
MPN of 9 units                            DRC: TopMetal2 space (TM2.b)
trim leg MT2 of 3 units                   LVS: VBP2 open at RUP
follower replica MRF of 10 units          DRC: Metal1 space (M1.b, M1.e)
M1 of 30 units                            LVS: CC1P off GATE, DRC: TM1.b
========================================  ==========================================

The causes were these. CIN sat over the follower and COUT at the follower's
east end, so a narrow follower put CIN's plates on COUT's. The stage-1 pMOS
sat 4 um past the pair's dummy whatever the length of the VBN1 replica below
it, whose drain rise then climbed through P1's gate and tie stacks. The bias
resistors of the CDS block were placed from the rows' east end, and a longer
row put one of their drops on RF's S1 end. The VDD rail onto the pMOS mirror
started 40 um west of the row's end and crossed the VSS spine on TopMetal2
when the row was short. The VBP2 line ended at the trim switches, which a
short iref row pulled west of RUP's end. A wider VBN1 or VBF replica pushed
its west dummy onto the VSS riser beside it, and the GATE strap ended at M1's
gate bar, short of CC1P's tab when M1 was small.

Every part is now placed from the drawn extents of its neighbours. COUT goes
east of the follower, CIN and RFG, and CIN's drops land only where its plate
overlaps the gate bar. The pair's rows are laid out in columns as wide as the
wider twin, P1 goes east of the VBN1 replica's rise, and the resistors step
east until no drop meets RF's end. CL moves east so that the TANK strap still
lands on its plate and the S1 rise beside CC2N stays east of the resistors.
The VSS and VDD drops onto the mirror ties are spread along each tie clear of
every Metal3 line that crosses it, and the VDD drops stay east of the VSS
spine. The VBP2 line reaches both RUP and the switches, and the mirror tracks
run on to their lanes when a row ends short of them. The replicas grow east
from their source's west end, and the GATE strap runs on under CC1P's tab.
A mirror row holds two odd finger counts at its ends, so further odd counts
go in pairs into short rows beside it that share its track order.

At the design's counts the core keeps its 290.8 by 215.2 um, and each count
above, the M1 replica MRG at 5, 10 and 100 units, N1 from 1 to 15 units, M2
from gm/ID 7 to 11 and the three pMOS legs at 1 unit each now end with no DRC
violation and an LVS match (same commands). The mirror rows still need
fingers wide enough for their drain tracks: the iref row's five tracks need
fingers of about 2.4 um, and an MB at gm/ID 12 (1.94 um) stops ``make layout``.

Wiring detuned the stage-1 tank
-------------------------------

On the extracted core the stage-1 gain fell from 4.54 to 1.60 at tt and the
IIP3 gain of the CDS path from 3.6 to 0.3 dB. The 15.9 nH coil Lt had
resonated about 28 fF at S1 on the schematic, while the drawn core adds
30 fF of wiring at S1, 41 fF at TANK (30 fF of it the bottom plate of the
45 um CL to the substrate) and 20 and 17 fF at the pair's gates behind their
coupling capacitors, so the tank peaked at 4.0 GHz
(``signoff sim signoff/kardis.toml paths --corner tt``, extracted core). A
smaller CL, tried first, moved the TANK strap onto VDD in the layout. The
fix keeps the drawn core and retunes the tank for the capacitance it has:
Lt of 4.2 nH, and XRL lengthened from 13 to 50 um (1.7 to 6.5 kohm), since
the coil's own parallel resistance falls with its inductance at a Q of 10.
abs(A1) is then 4.62 at tt with the lag 6.4 degrees behind the main path's,
and r is 0.13.

Wiring cost the match 3 dB of S21
---------------------------------

With the schematic's coils the extracted core's S21 peaked at 18 dB near
6 GHz and fell to 8.6 dB at 9 GHz (7.7 dB once the tank was retuned), since
the drawn X, DRAIN and GATE carry 58, 47 and 37 fF. L1, Lg, Ls and Ld were
searched again on the extracted sparam and noise decks at ss_hot, the
corner that binds S21 and NF, and then checked at the four corners with a
two-tone at tt and ss_hot. L1 of 1.17 nH, Lg of 0.74 nH, Ls of 0.146 nH
and Ld of 1.648 nH give S21 of 9.15 dB and NF of 4.94 dB at ss_hot, the
two thinnest margins of the circuit.

Two-tone source joined to M1's source
-------------------------------------

Once the two-tone benches instanced the core and its coils in the deck (so
that signoff could rename the follower's source net inside the extracted
core), the IIP3 read -12.9 dBm at tt, and changing Ls moved it by less than
0.01 dB. The generator's own nodes were named ``s1`` and ``src``, and the
core's instance line in ``benches/core_dut.inc`` names M1's source net
``src``, so the generator drove M1's source. The generator's nodes are now
``gen_mid`` and ``gen`` in ``benches/twotone_source.inc``, which every
two-tone deck shares, and the IIP3 reads -2.85 dBm at tt.

Block benches on the schematic missed the wiring
------------------------------------------------

The model bench drives nets inside the blocks, so its block runs use the
schematics, where the tank retuned for the drawn core's wiring sat far above
the band: the fit read stage 1 66 degrees ahead of GATE and a cancelled ratio
of 0.009, and the model missed the transistors by 4.7 dB at tt. Each
capacitor of the extracted core is now laid on the same two nets of the
schematic in these decks (``kardis/decks.py``, ``extracted_loads``), and an
unlabelled net of the extraction goes to ground. The fit then reads a
cancelled ratio of 0.15 and a stage-1 lag of 31 degrees.

The main path feeds stage 1's output in band
-------------------------------------------

With the wiring laid on, the model bench stops at its own check: the DC
gain of stage 1 into its in-band load is 4.89 at tt, its AC gain with the
lag and the coupling divider divided out 5.90, 17 % apart against the 10 %
allowed. An AC run of the model bench's stage-1 deck with N1G and FBI
driven and S1 held gives 7.15 mS at 7.5 GHz and 6.33 mS at 1 kHz. With a
zero-volt source in each branch at S1, N1 and P1 carry 3.52 and 2.88 mS in
band, within 0.7 % of their DC values (a lone N1 at the same bias agrees to
0.2 %), while 0.62 mS flows in through CL and 0.18 mS through the nMOS
pair's coupling capacitor. GATE follows the driven inputs, the main path
amplifies it, and DRAIN reaches TANK through 1.4 fF where the DRAIN strap
crosses the TANK strap, and N2G most likely moves with X through the pair's
gate-drain capacitance (not separated by a run); the tank's high impedance turns these small currents into a
tenth of stage 1's output. Leaving out the DRAIN-TANK capacitor alone brings
the check to 12.1 %; the schematic of the earlier circuit, with the smaller
stage-1 gain and no wiring, read 7.5 %. The tank's Q is not the cause:
with XRL of 13 um and Lt of 4.4 nH (abs(A1) 3.63) the check reads 16.6 %.
The check was reading the whole circuit where its definition names the
transfer from N1G and FBI to S1, and it divided the whole lag out where only
the load's pole belongs. The model bench now runs stage 1 on its own, N1G
and FBI driven together with GATE held (``stage1_ac``), and divides the
load's measured phase out of that gain: the stage lags 36.8 degrees at tt,
of which the load takes 28.6 and gm's own phase in band the rest, which
moves no magnitude. The check then reads -0.8 % at tt and -0.4 to -1.2 %
at the other corners; the whole circuit's ratio is printed beside it as
``stage1_circuit_gain`` (5.90 at tt, against 4.93 from the stage alone).
The model's CDS branch keeps its scale from the whole circuit's S1, so what
the main path feeds into S1 stays in the model's linear term, and the
model meets its 1.5 dB at every corner (0.37 to 1.37 dB, ``signoff sim
signoff/kardis.toml model --corner tt,ss_hot,ss_cold,ff_cold``). Routing the
TANK strap clear of DRAIN would still take the 1.4 fF out of the circuit.

The schematic did not hold the drawn devices
--------------------------------------------

Under mismatch the model sat 2.0 to 2.7 dB from the transistors on every
sample, and the mismatch bench's whole circuit, which runs on the schematics
with the wiring laid on so that its devices take the same draws as the block
runs, read -4.44 dBm at tt with mismatch off where the extracted core read
-2.84 dBm. The cause was the devices, not the wiring. The extraction writes
one instance a drawn finger with its diffusion given and ``pre_layout=0``,
and the kit then leaves out its estimate of wiring overlap and fringe. The
schematic held one instance of ng fingers with the estimate in, and at
7.5 GHz a 70-finger M1 had 155 fF of gate capacitance as one instance and
200 fF as 70 single fingers with the estimate.

The fix is ``design/units_*.inc``, written by ``make size``: every sized
transistor is an array of one-finger units whose lines are those of the
extraction, one subcircuit an instance. The short matched devices (M1, N1,
P1, the pair and their replicas) hold one instance a unit, so that each
unit takes its own dL and dW draw as the drawn fingers do. The long mirrors
and the devices that match nothing are one instance of m units, which is
alike at nominal and in its area-scaled VT draw and costs the simulator one
device. The schematic whole circuit now reads -2.835 dBm against the
extracted core's -2.841 dBm. The layout script merges each array back into
one row of fingers, and the drawn core did not change.

The model's fit moved with the devices, and ``model_agreement`` is now
missed at every corner (``doc/attempts.rst``): its earlier agreement came
from block runs on devices that the drawn core does not have.


Budget of the whole band at ss_hot
----------------------------------

The extracted core held its IIP3 at 7.5 GHz but fell to -8.4 dBm at 6.3 GHz
at tt, and the CDS path gained 1.5, 2.4 and 0.5 dB at 6.3, 7.5 and 8.9 GHz.
The budget below was written at ss_hot before any size was searched. Its
figures come from the schematic with the drawn core's wiring laid on its nets
and the coil-returned follower in place (small-signal runs at ss_hot, two-tones
at tt and ss_cold). Band points are two-tones 0.2 GHz apart on the 5 ns window.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measured at ss_hot
     - What the band asks
   * - stage-1 gm (N1 and P1) and S1 capacitance
     - 5.34 mS and 112 fF, so a gain-bandwidth of 7.6 GHz
     -
   * - abs(A1) at 6, 7.5 and 9 GHz
     - 2.00, 4.01 and 2.15 (tank at 7.28 GHz, Q 3.9)
     - about 4 at each, within 10 %
   * - stage-1 lag minus M1's vgs lag at 6, 7.5 and 9 GHz
     - -59.5, +9.3 and +55.8 degrees (M1 lags 11.1, 14.0 and 17.6)
     - within 8 degrees at each
   * - NF with the pair at code 4 and at code 0
     - 4.72 and 3.64 dB, r of 0.12
     - at most 5.0 dB, so 0.28 dB of margin
   * - M1's gate swing over the source's wave at 6.0, 6.25, 6.75, 7.5 and 9 GHz
     - 6.8, 7.0, 6.0, 3.4 and 2.4 dB
     - as flat as the S21 window allows
   * - S21 window
     - 5.6 dB, lowest 11.8 dB at 9 GHz
     - at most 3 dB

Stage 1 cannot hold the band. A parallel tank of gain-bandwidth GBW has
abs(A1) times bandwidth equal to GBW. For its phase to follow M1's lag within
8 degrees at 6 and 9 GHz (M1's own lag rises 6.5 degrees across the band),
the tank's Q must stay under 0.5, a bandwidth of 15 GHz, which leaves an
abs(A1) of 0.5. A resistor load meeting the lag rule at 7.5 GHz alone needs a
pole at 18.6 GHz and gives 0.4. The cancellation needs about 4, so the whole
band asks eight times the gain-bandwidth that stage 1 has. The path therefore
stays a canceller centred on the locked tones at 7.5 GHz, and the band is held
by the match and the buffer.

The path does little at the edges. Its cubic at X follows abs(A1) cubed, so
at 6 and 9 GHz it falls to 0.12 and 0.15 of its value at 7.5 GHz. Since it is
at least 0.43 of M1's there, it is at least 0.05 to 0.07 of M1's at the
edges, which in the worst phase adds up to 0.6 dB of IM3. The two-tones at tt
show it helping: code 4 against code 0 gains 1.1 dB at 6.3 GHz and 0.4 dB at
8.9 GHz. Code 0 cuts off the pair alone, so stage 1's own load on GATE (a
negative conductance below its tank) is in both and this comparison does not
see it.

The pair is held where it is. At 7.5 GHz (tt) codes 4 to 7 give +2.11, +2.66,
+2.83 and +2.72 dBm at the port against -0.68 dBm at code 0, and +3.65,
+3.38, +2.82 and +2.26 dBm at DRAIN against +1.22 dBm. DRAIN's best is at
code 4 and the cancellation floors at 0.57 of M1's IM3, so the residual is a
mismatch of shape between the paths and not a lack of strength, and more pair
current would spend the 0.28 dB of NF margin for nothing. Lt of 3.6, 3.9, 4.5
and 4.8 nH gives -1.74, -0.12, +0.76 and +0.03 dBm at the port, against
+2.11 dBm at 4.2 nH.

The port's third-order term is the core's carried through the buffer plus the
buffer's own, read from the two-tone's phasors (``kardis/buffer.py``). At
7.5 GHz and code 0 the port holds 280 uV of the core's and 163 uV of the
buffer's, 28 degrees apart (the buffer 4.7 dB under the core). A 6 dB benefit
at the port asks the port's IM3 to fall 12 dB from their sum, about 110 uV,
so the core at DRAIN would have to cancel past zero to about 0.4 of its
code-0 term in the buffer's phase. With the floor at 0.57 that is out of reach
on this stage 1, and cds_benefit stays open.

The low edge is the gate swing. Band points at the port with code 4 read
-4.0, +2.1 and +2.5 dBm at 6.3, 7.5 and 8.9 GHz at tt, and at 6.3 GHz -4.7,
-5.6 and -3.5 dBm at ss_hot, ss_cold and ff_cold. The buffer's own IM3 lies
8.9 dB under the core's there. A matched series gate has a swing of
1 / (2 omega Rs Cgs), which alone falls 3.1 dB from 6.3 to 9 GHz, and today's
match adds a peak at 6.25 GHz on top. Each dB taken off the swing at 6.3 GHz
adds about a dB of IIP3 there, so the match is searched for about 2 dB less
swing at 6.3 GHz with NF at ss_hot at 4.8 dB or less, and the drain load is
moved up for the S21 window.

The match alone could not lower the gate swing
----------------------------------------------

A search of the four coils, Rd and C1 with M1 at 7 mA never took the swing at
6.25 GHz more than 1.4 dB down, and each such point put NF at ss_hot at
5.2 to 5.3 dB. With M1's gate admittance fixed, a match can only trade swing
for mismatch or loss, and both land in the NF. The gate's own Q was lowered
instead: M1 at 10 mA and 100 units has 10/7 of the gate capacitance at the
same gm/ID, so a matched gate swings about 3 dB less at the same Gm, and the
search then found coils with the swing at 6.25 GHz 4 dB under the first
match's and NF of 4.64 dB at ss_hot on the extracted core. The band points
at 6.3 GHz rose by about 4 dB with it (two-tones of the schematic with the
drawn wiring, tt and ss_cold).

The cascode squeezed M1 at 10 mA
--------------------------------

With M1 at 10 mA through the cascode sized for 7 mA, X fell and M1 kept only
34 mV over VDSAT at the two-tone peak at 6.3 GHz, ss_cold (schematic with
the drawn wiring). M2 now carries 10 mA at gm/ID 9.5 (105 units), whose
lower VGS lifts X. M1's lowest VDS over VDSAT at -25 dBm a tone is 198, 129,
115 and 265 mV at tt, ss_hot, ss_cold and ff_cold on the extracted core. M2 at gm/ID 10.5 kept more but loaded DRAIN
so much that S21 at 9 GHz fell to 5.6 dB.

Bench copies slowed the two-tones
---------------------------------

The iip3 bench first read VDSATs from copies of the feed, of one M1 unit and
of one pair unit at the bench, biased by ``alter`` from the core's operating
point. With the copies in the deck the two-tone ran past signoff's
30 minutes at ss_cold and at the crossing sf, where the same deck without
them took about 2 minutes, and holding them cut off during the transient did
not help. The copies now sit in the paths bench, which runs an operating
point and AC only, and the iip3 bench prints each device's swing under its
DC VDS.

A coarser two-tone step broke the IM3 slope
-------------------------------------------

The two-tones dominate CI's time, so the step of ``benches/twotone.inc`` was
tried at 1 ps in place of 0.5 ps. A schematic two-tone with the pair cut off
moved by only 0.03 dB and ran twice as fast, but on the extracted core at tt,
where the path cancels deeply, the port's IM3 slope rose from 3.20 to 3.31
and the iip3 and cds benches refused their intercepts. The step stays at
0.5 ps. The long bias mirrors were made one instance of ng fingers instead,
which changed the same schematic two-tone by 0.001 dB and cut its time by a
fifth. M2 and the follower as one instance each would have cut it by half
but moved the IIP3 by 0.37 and 0.2 dB against their drawn fingers, so they
stay one instance a unit.

CI's time went to the mismatch bench's two-tones
------------------------------------------------

A clean clone took about 70 minutes, where 30 are the aim. The spec phase
took 1744 s, and most of it was the mismatch bench: 30 samples at about
350 s each, each running three whole-circuit transients on the schematics
(the main path at code 0, the CDS path with X held, and the whole circuit),
and the planted fault m1_replica_widened runs the same 30 samples again on
4 of the 8 cores. Timed on one sample's deck of the whole circuit (1 ns of
it, one run alone):

- a transient costs about 0.03 s a device a nanosecond: 14.4, 9.0, 6.3, 4.1
  and 1.4 s with 460, 304, 200, 131 and 32 transistor instances;
- ``.options klu`` ran the 8 ns deck in 102.7 s against 106.7 s with the
  default solver, and a ``save`` of the read vectors alone saved memory but no
  time, so neither is used for speed;
- a window from 2 to 7 ns in place of 3 to 8 ns moved the IIP3 of four saved
  runs by 0.01 to 0.03 dB at the port (7.126, 3.352, 7.029 and 5.461 dBm from
  3 ns against 7.117, 3.356, 7.024 and 5.487 dBm from 2 ns), so every
  two-tone now settles for 2 ns (``kardis/iip3.py``);
- a 1 ps step on the whole circuit at the nominal code gives 7.085 dBm at
  the port against 7.080 dBm with 0.25 ps and 7.063 dBm with 0.5 ps, and
  3.698 against 3.680 dBm at code 0, in half the time of 0.5 ps. At DRAIN it
  sits 0.03 to 0.08 dB from the 0.25 ps run. The whole circuit's two-tones
  of the model's fit, which read one level, take 1 ps; the iip3, cds and band
  benches, which read the IM3 slope from -30 dBm as well, keep 0.5 ps (see
  "A coarser two-tone step broke the IM3 slope").

The fit now reads the CDS path in the whole circuit at the nominal code, from
the pair's device currents at X (X loaded as it runs), and the main path's
cubic at the port at code 0, so the buffer's own cubic rides on the main
branch. The mismatch bench takes its transistor figure from that same run,
so a sample runs two transients in place of three, about 90 s in place of
350 s. At tt the model bench moved from 1.17 to 0.52 dB from the extracted
core, and two seeds of the mismatch bench from about 2 dB to 0.17 and 0.48 dB
(``signoff sim signoff/kardis.toml model mismatch --corner tt --samples 2``).

In the copy with the planted fault m1_replica_widened the same fit reads
-5.62 to -3.94 dBm on the 30 seeds where the transistors read -7.38 to
-5.88 dBm, 1.73 to 1.94 dB high, and iip3_mismatch, at -6.20 dBm mean minus
3 sigma, no longer catches it (``signoff sim signoff/kardis.toml mismatch
--corner tt`` on the fault's copy). Read side by
side at each IM3 product, the pair's current times the transimpedance from X
gives 0.63 to 0.76 of what the CDS path adds at the port (the port at code 4
less the port at code 0), within 15 degrees of its phase, in the fault's copy
and in the design alike. What the CDS path adds turns by 47 to 61 degrees
between the products at 7.2 and 7.8 GHz, as a cubic of two tones that pass
stage 1's tank (Q near 8) turns by three times the tank's phase between them. The model's CDS
branch is one pole, which turns a few degrees there, so it cannot hold both
products; the centre phasors stand in for both sides. Where the paths
cancel, that error makes the model read low; in the fault, where the CDS path
adds to M1's cubic, it reads high. The fault stays in as a listed miss in
``signoff/pending`` until the model's CDS branch holds the tank.

The remaining lever on time is the count of devices: M2 (105 units) and the
follower (70) at twice their finger width would take a third off every
transient, at the cost of redrawing their rows and, for the follower, a
replica at twice the bench current.


A one-pole model could not follow a band of tanks
-------------------------------------------------

Cause: the model's three filters were single poles, so its gain was flat and
its CDS branch turned a few degrees where stage 1's tank turns its cubic by
tens. Measured on the block runs of ``make sweep-iip3`` at 93a11ee and an AC
run of the whole circuit from 5.5 to 9.5 GHz (schematic with the drawn
core's wiring laid on, which gives S21 within 0.02 dB of the extracted
core), the input match peaks GATE near 6 GHz (1.74, 1.15 and 1.00 per volt
of wave at 6, 7.5 and 9 GHz at tt), stage 1's tank peaks the pair's gates
near 7.2 GHz, and the drain's tank peaks the output near 7.7 GHz; S21 itself
stays within 1.5 dB. Read per IM3 product, a cubic behind these transfers
gives the two products of the two-tones at 7.4 and 7.6 GHz within 5 to 16
degrees of the transistors' relative phase at the four corners, for the main
path (from vgs) and for what the CDS path adds at the port (from the pair's
gates).

Fix: each filter of ``model/kardis.va`` is a pole pair in the form of a tank
(one at its frequency, none at DC): the main branch's follows GATE, the CDS
branch sits behind it and its own follows the pair's gates over GATE
(stage 1's tank), and the output's takes what the gain needs beyond them.
A lowpass pole pair could not hold the tank's phase: at its own frequency it
lags 90 degrees where a tank lags none, so the CDS branch's cubic stood 110
degrees from where the circuit has it, and no move of its frequency by 0.7
to 1.4 times set it right. The CDS branch's a3 is read as what the CDS path
adds to the port's products (the nominal code's two-tone less code 0's):
the pair's own current through the transimpedance from X gives only 0.58 to
0.66 of it at the four corners, since the path also moves GATE and M1. The intercept is set by
the worse product, so both branches' a3 are read on that side, and the CDS
pole pair is moved until the two branches' products there
stand at the transistors' relative phase (a move of 2.6 to 6.0 % at the
four corners). The model bench then meets
model_agreement at every corner (0.015, 0.008, 0.008 and 0.042 dB at tt,
ss_hot, ss_cold and ff_cold against the extracted core) and the new row
model_gain (0.74, 0.81, 0.75 and 0.57 dB), and the fault m1_replica_widened
fails iip3_mismatch again (-7.53 dBm mean minus 3 sigma against -7 dBm,
``signoff sim signoff/kardis.toml mismatch --corner tt`` on the fault's
copy; the model reads 0.25 to 0.35 dB above the transistors on each of its
30 seeds).

What the rows now check: the CDS branch is read from the schematic's
whole circuit at the nominal code, which is also the mismatch bench's
transistor figure, so model_agreement_mismatch now checks that the model's
own two-tone gives back the products that it was fitted to (the Verilog-A
transient against the fit's phasors, the other product, the compression of
the tones); model_agreement holds it to the extracted core, a separate
netlist. What the model adds beyond the fitted point is its band and its
blocker, which ``make sweep-iip3`` and ``make blocker`` hold to transistor
runs. The band is where a pole pair is too simple: GATE falls to 8.5 GHz and
rises again to 9 GHz, which no tank follows, so the main pole pair is up to
1.2 dB from GATE's shape at the band edges, and at ff_cold the model reads
the band points at 6.3 and 8.9 GHz 1.55 and 2.21 dB high (``make
sweep-iip3`` at 7d60791; ``doc/attempts.rst``, model-band).


The path's term bends between the two IM3 products
--------------------------------------------------

The band redesign met every binding row but gained only 3.36 dB of IIP3 at the
port from the CDS path. The split bench takes the two-tones of the extracted
core apart product by product (``signoff sim sweeps/kardis_sweeps.toml split
--corner tt,ss_hot`` on the core of 5d72a60, whose drawing and design/ are
those of 186b566). It runs the nominal code and code 0 at -35, -30 and
-25 dBm a tone at 7.5 GHz and at -25 dBm at 6.3 and 8.9 GHz, and gives for each
product what the CDS path adds over the code-0 term (its size, and its angle
away from antiphase), the buffer's own IM3 over the core's carried to the port
(``kardis/buffer.py``), and the fifth-order share from the -35 and -25 dBm
runs, checked against the -30 dBm run within 0.85 to 1.12.

.. list-table:: The CDS path's term over the code-0 term at -25 dBm
   :header-rows: 1

   * - Point
     - Lower product (2f1 - f2)
     - Upper product (2f2 - f1)
   * - port, tt, 7.5 GHz
     - 1.00 at 15 deg, residual 0.26
     - 0.71 at -20 deg, residual 0.41
   * - DRAIN, tt, 7.5 GHz
     - 1.80 at -5 deg, residual 0.81
     - 0.97 at -40 deg, residual 0.67
   * - port, ss_hot, 7.5 GHz
     - 0.85 at 10 deg, residual 0.22
     - 0.60 at -24 deg, residual 0.51
   * - port, tt, 6.3 GHz
     - 0.47 at 73 deg
     - 0.60 at 58 deg
   * - port, tt, 8.9 GHz
     - 0.24 at -6 deg
     - 0.22 at -6 deg
   * - buffer's own over the core's, code 0, tt
     - 1.31 at -47 deg
     - 0.88 at -49 deg
   * - fifth-order share at the port, code 4 and code 0, tt
     - 0.18 and 0.09
     - 0.08 and 0.03

The upper product sets the intercept. There the path's term arrives 20 deg
from antiphase at 0.71 of the size that cancels, while on the lower product it
sits 15 deg the other way at the full size. The two lie 35 deg and a factor
of 1.4 apart, so no code and no pair size cancels both, and the best residual
that one complex scale leaves on the pair of products is 0.34.

The term that stays is the path's own shape, not the main path's. Referred to
the gate's tones and to the main path's gain at each IM3 frequency, the
code-0 terms of the core and of the buffer each turn by only 9 to 11 deg
between the products, while the path's term turns 25 deg the other way and
falls by 1.4. Two things put the tank into it:

- The pair's cubic acts on the tones after stage 1's tank, whose group delay
  is 130 ps at 7.5 GHz against 9 ps for M1's vgs (``stage1_delay_ps`` and
  ``vgs_delay_ps`` of the paths bench at tt), and the tank peaks at 7.08 GHz,
  under the tones.
- Stage 1 makes IM3 of its own. A copy of the cds bench's deck at tt that also
  saves S1 shows 0.29 and 0.20 mV at 7.2 and 7.8 GHz against tones of 85 mV
  at code 0, 49 dB down, shaped by the tank at the IM3 frequencies. The pair
  passes it on linearly. From DC sweeps of the pair at its bias (1.18 mS and
  0.83 mA/V^3 together) this relayed term and the pair's own cubic are of the
  same size, 0.32 uA each at X.

The main path's term is not the one to blame here, and the buffer does not
cap the port as it did on the nMOS sink: its own IM3 is about the core's, and
the CDS path cancels the sum. The fifth-order share stays under 0.3 of the
residual at the depth that 6 dB asks (0.18 of 0.26 on the lower product is
0.21 of 0.22). Note that the slope window binds first: a fifth-order share of
0.21 in phase already reads a slope of 3.27 between -30 and -25 dBm, so the
share must stay under about 0.2. At 6.3 GHz the tank lies far from the tones and the path's term
arrives 58 to 73 deg off, which is why code 0 costs only 0.2 to 0.9 dB at the
band's low edge, and at 8.9 GHz it is in phase but a fifth of the size.

The lever is therefore the tank's group delay against the strength that the
path needs, which the budget below writes down at ss_hot.


Budget of the cancellation at ss_hot
------------------------------------

The figures come from the extracted core of 5d72a60 at ss_hot: the split
bench, the paths bench, and AC and ``.noise`` runs of copies of the paths and
noise benches' decks (with a current injected at S1 and the tank coil opened
for the capacitance, and the output noise summed by device group).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measured at ss_hot
     - What 6 dB asks
   * - angle of the path's term at the port, worse product, 7.5 GHz
     - 24 deg (upper), 10 deg on the lower
     - 10 deg at most
   * - size of the path's term over the code-0 term
     - 0.60 and 0.85
     - within about 10 % of 1 on both
   * - group delay of stage 1 less M1's vgs at 7.5 GHz
     - 134 less 9 ps
     - what turns the path's term between the products as the code-0 term
       turns, which the split bench reads (about 10 deg against the path's
       25 deg the other way)
   * - capacitance at S1, pair gates included
     - 116 fF: 30 fF of wiring at S1, 43 fF at TANK (30 fF of it CL's
       plate), 22 and 17 fF on the pair's gate nets
     -
   * - stage-1 gm and gm / (2 pi C)
     - 5.3 mS, 7.3 GHz
     - 32 GHz (abs(A1) of 4 on a tank of 40 ps)
   * - the pair's abs(a3/a1), strong inversion
     - 0.70 V^-2 at its bias, 1.2 V^-2 at most (DC sweeps)
     -
   * - fifth-order share at the port at -25 dBm, code 4
     - 0.14 and 0.02 of the IM3, 0.13 and 0.04 of the target residual
     - under 0.2 of the residual, for the slope window
   * - the path at 6.3 and 8.9 GHz
     - 70 and 56 deg off at 0.42 and 0.52; 10 deg off at 0.19 and 0.18
     - no worse than code 0
   * - M1's density against its gm3 zero (A/m)
     - 61.1 at 10 mA on 166 um; zero at 28.3 (ss_hot) and 56.4 (ff_cold)
     - above 56.4 at every corner, so at most 177 um at 10 mA or 106 um at
       6 mA
   * - S21 at 9 GHz
     - gate 1.06 per volt of wave, Gm 43.4 mS, 118 ohm at DRAIN per ampere
       of M1 (127 ohm at code 0, so (1 - r) of 0.93 is inside it) and buffer
       0.59, whose product is S21: 10.18 dB
     - 9 dB, so 1.18 dB to spend
   * - NF, highest from 6 to 9 GHz
     - 4.64 dB; of the added output noise at 7.5 and 9 GHz, stage 1 34 and
       16 %, M1 22 and 26 %, the cascode 11 and 19 %, the pair 3 %
     - 5.0 dB, so 0.36 dB to spend
   * - the follower's current
     - 8.4 mA at ss_hot; the two-tone peak at FS is 164 mV at tt into
       22.6 mS (50 ohm beside Lo), 3.7 mA
     - about twice the peak, 7.4 mA

The budget was first written against M1's vgs, whose group delay is 9 ps. A
tank whose delay stays within 30 ps of it has a Q of 0.94 or less at
7.5 GHz, so a bandwidth of 8 GHz and an abs(A1) of about 0.9 at today's
7.3 GHz of gm/C. The review of this budget (``doc/design_review.rst``, D3)
showed that the reference is the code-0 term's own turn between the products,
which the split bench measures, and not M1's vgs. The path cancels M1's in-band term at r near 0.1 only
with abs(A1) near 4, because the pair's abs(a3/a1) is at most 1.2 V^-2 in
strong inversion and r falls as 1/abs(A1)^2. The gap is a factor of 4.4 in
gm/C at S1. About 70 % of S1's capacitance is wiring and CL's plate, so a
compact S1 (CL's plate off TANK, the pair beside stage 1) can give a factor
near 2, and the rest must come from stage-1 current, whose noise reaches
GATE through N1's and P1's gate-drain capacitance: stage 1 already makes a
third of the added noise at 7.5 GHz. The attempts of this budget are in
``doc/attempts.rst`` (cds_benefit 15 to 17).

The cancellation on the core as drawn
-------------------------------------

Stage 1 now runs at 1 mA on a tank of Q near 2 (XRL of 8 um), the pair sits
deep in strong inversion in eight fingers at about 0.3 and 0.47 mA, and Lt
is 4.5 nH (``doc/attempts.rst``, cds_benefit 18). The split bench on the
extracted core in place (``signoff sim sweeps/kardis_sweeps.toml split
--corner tt,ss_hot``, at 60035d2):

.. list-table:: The CDS path's term over the code-0 term at -25 dBm, core as drawn
   :header-rows: 1

   * - Point
     - Lower product (2f1 - f2)
     - Upper product (2f2 - f1)
   * - port, tt, 7.5 GHz
     - 0.95 at 11 deg, residual 0.20
     - 0.80 at -4 deg, residual 0.21
   * - DRAIN, tt, 7.5 GHz
     - 1.67 at -18 deg, residual 0.78
     - 1.21 at -25 deg, residual 0.51
   * - port, ss_hot, 7.5 GHz
     - 0.76 at 5 deg, residual 0.26
     - 0.64 at -7 deg, residual 0.38
   * - port, tt, 6.3 GHz
     - 0.91 at 58 deg, residual 0.94
     - 1.20 at 51 deg, residual 0.97
   * - port, ss_hot, 6.3 GHz
     - 0.74 at 57 deg, residual 0.86
     - 0.97 at 51 deg, residual 0.84
   * - port, tt, 8.9 GHz
     - 0.60 at 2 deg, residual 0.40
     - 0.54 at -3 deg, residual 0.46
   * - fifth-order share at the port, code 4 and code 0, tt
     - 0.21 and 0.21
     - 0.19 and 0.13

At 7.5 GHz the two products now lie 15 deg and a factor of 1.2 apart at tt,
and the worse one keeps a residual of 0.21, which is the 6.21 dB of the cds
row (6.35 dB on the lower product). The tank's group delay fell from 130 to
72 ps (``stage1_delay_ps`` of the paths bench at tt, against 12 ps for M1's
vgs), which is what closed the gap between the products. At ss_hot the path
is weaker (0.64 on the upper product), since stage 1's gm falls at a fixed
iref, and the gain there is 3.7 dB.

What stays is the band's low edge. At 6.3 GHz the path's term is now as large
as the code-0 term (0.9 to 1.2, where the high-Q tank gave 0.5) and still sits
51 to 58 deg off antiphase, so it neither cancels nor adds much at tt and
ss_hot, and at tt, ss_cold and ff_cold the band points read 0.45 to 1.53 dB
under code 0 (``make sweep-iip3``, ``doc/band_iip3.csv``). The lower tank Q
that raised abs(A1) at the edges raised the path's weight where its phase is
wrong. A stage 1 whose group delay follows M1's across the band is the fix;
retuning Lt does not move the 6.3 GHz angle (``doc/attempts.rst``, IIP3
across the band, 6). The row ``band-cds-no-worse`` of ``signoff/pending``
holds it.

The fifth-order share is 0.21 and 0.19 of the IM3 at -25 dBm at tt, at the
0.2 that the slope window leaves (``doc/design_review.rst``, D4; the lower
product is 0.01 over it), and the slopes at the port are 3.20, 3.02, 2.96
and 2.88 at tt, ss_hot, ss_cold and ff_cold, but at the crossing sf the slope falls to
2.70 and the iip3 bench refuses its intercept (``make crossings``,
``crossing-iip3-sf`` in ``signoff/pending``).

Stage 1's load on GATE, measured again on this core with the stage1_load
bench (``signoff sim sweeps/kardis_sweeps.toml stage1_load --corner
tt,ss_hot``, extracted): -0.443 mS at 6 GHz, the lowest from 6 to 9 GHz,
and -0.070 mS at 6.25 GHz at ss_hot (-0.427 and -0.033 mS at tt), against
-0.66 mS at 6.25 GHz on the earlier match. The 1 mA stage 1 on a low-Q tank
moved its negative conductance down and out of the band's low edge.

The pair's headroom is thin. Eight fingers in strong inversion raise MN2's
VDSAT, and it keeps 156 mV over it at DC at ss_cold (``mn2_dc_margin_mv`` of
the paths bench) with a 73 mV fall at the -25 dBm trough (``mn2_swing_mv`` of
the iip3 bench): 83 mV against the 100 mV of the headroom rule, 92 mV at
ss_hot. M1 keeps 119 mV. X is set by M2, and raising it costs M1's share;
the row ``pair-headroom`` of ``signoff/pending`` holds it.
