Design notes
============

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

ngspice 45 takes a resistor's ``temp`` as an offset from the circuit's
temperature, as it does ``dtemp``. A 50 ohm source with ``temp=16.85`` reads
317 K of noise at 27 C in a bare ``.noise`` run, and 290 K with
``dtemp=-10.15``. The noise figure of the model bench therefore sets
``dtemp`` from the corner's temperature, and reads 5.64 dB at 7.5 GHz at tt
where ``temp=16.85`` gives 5.74 dB. The noise bench (``benches/noise.sp``)
still uses ``temp=16.85``, so its source sits at 317 K at tt, 375 K at
ss_hot and 250 K at ss_cold, and its figures must be taken again with the
source at 290 K.
