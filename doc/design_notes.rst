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
