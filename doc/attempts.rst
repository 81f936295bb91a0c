Attempts at missed rows
=======================

Each attempt at a row that is still missed is recorded with what was changed
and the figure it gave. Figures are at tt, from the cds, noise, iip3 and
paths benches (``signoff sim signoff/kardis.toml BENCH --corner tt``) or
from the same decks run with the listed values. Attempts 1 to 10 of
cds_benefit and 1 to 6 of nf ran on the schematic; later ones on the
extracted core, as each says.

cds_benefit (at least 6 dB)
---------------------------

1. Triode-nMOS load on stage 1, M1 of 110 um, S21 of 15 dB: 0.8 dB. The pair
   added to M1's IM3 (see the design notes).
2. 480 ohm rppd load (abs(A1) near 3.4), Ls of 0.4 nH, pair at 250 uA:
   6.1 dB (+4.3 dBm against -1.8 dBm), but S21 fell to 6.2 dB at the band
   edge, so the match was reworked.
3. Match retuned for S21 (Ls of 0.2 nH, Lg of 0.6 nH, 270 ohm drain load):
   2.7 dB, with S21 of 9.9 dB at the band minimum.
4. M1 moved to 83 um for the gm3 sign rule, coils and loads from a search of
   400 points for S21 above 10.3 dB and S11 under -9.5 dB: 3.2 dB (-2.97 dBm
   against -6.17 dBm). The stage-1 lag is 15 degrees behind the main path's
   at 7.5 GHz against the 8 degrees that the cancellation needs.
5. Trim code swept on the same circuit: 1.7, 2.5, 3.2, 3.8, 4.2 and 4.6 dB
   for codes 2 to 7, with NF rising from 4.84 to 5.98 dB, so more pair
   current alone trades the nf row for this one.
6. Search of 600 points over M1 current (5, 6 and 7 mA), stage-1 current
   (1.5, 2 and 2.5 mA), pair current (0.5 to 1.5 times), both loads and the
   four coils, kept where NF at ss_hot was under 5.2 dB and S21 above 9.3 dB:
   11 points passed, and the best of them gained 1.75 dB. On the circuit of
   attempt 4 the IIP3 at DRAIN is -0.75 dBm with the path on and -3.54 dBm
   with it off, while the port reads -2.97 and -6.17 dBm, so the follower's
   own IM3 is about as large as the core's and caps what the path can show
   at the port.
7. M2 widened for headroom (gm/ID 8), coils and loads searched again over
   400 points, and finger counts of unmirrored devices set by their largest
   finger: 2.94 dB (-2.23 dBm against -5.17 dBm). The smaller Ls of this
   match lowers the main path's lag to 17 degrees, so the phase gap grew to
   19 degrees. This is the circuit now in ``design/``.

8. Tank load on stage 1 (a 3 pF coupling capacitor to the pin TANK, rppd
   and a 10 nH off-core coil to VSS), stage 1 at 1.5 mA: the lag gap fell
   from 19 to 5 degrees at tt (paths bench), but the IIP3 at DRAIN fell as
   the pair current rose (+3.4 dBm at code 0, +1.1 dBm with the pair at 0.2
   of its first size), and NF was 4.69 dB with the pair nearly off. The
   stage-1 noise reached GATE through N1's and P1's gate-drain capacitance.
9. Stage 1 at 0.8 mA, M1 at 6 mA, the pair at 175 uA, coils and loads from a
   search of 300 points: 2.26 dB at the port (-3.79 against -6.04 dBm) and
   about 4.6 dB at DRAIN (+2.55 against -2.04 dBm), but the IM3 slope at
   DRAIN reached 4.2 to 5.1 at ss_hot and ss_cold, because N1 left
   saturation on the two-tone trough.
10. A divider in the Rf loop (S1 1.35 times above P1's gate), gate bias
    resistors of 26 kohm, M1 at 7 mA, stage 1 at 0.5 mA and the pair widened
    to 2.72 and 4.76 um at 175 uA, coils from a search of 150 points with a
    two-tone at tt: 3.58 dB at the port (-2.14 against -5.71 dBm). At DRAIN
    the gain is 6.33 dB (+4.09 against -2.24 dBm), so the core meets the
    row and the follower takes the rest: its own IM3 sits 14.5 dB above the
    core's at tt (``buffer_im3_margin_db`` from the iip3 bench). This is the
    circuit now in ``design/``.

11. Extracted core (``make layout``), tank retuned for its wiring (Lt of
    4.2 nH, XRL of 6.5 kohm) and the match searched again for S21 and NF at
    ss_hot: 2.08 dB at tt (-2.84 against -4.92 dBm), 2.08 dB at ss_hot,
    1.95 dB at ss_cold and 2.38 dB at ff_cold (``signoff sim
    signoff/kardis.toml cds --corner tt,ss_hot,ss_cold,ff_cold``). The
    IIP3 at DRAIN is +1.77 dBm at tt, 4.6 dB above the port's, and the
    follower's IM3 lies 11.8 dB above the core's. Trading Ls for S21 on the
    drawn core cost the CDS path its margin: with the schematic's coils the
    same core reads +1.86 against -1.62 dBm (3.5 dB) but S21 of 7.7 dB.
    This is the circuit now in ``design/``.

The attempts below ran on the schematic with the drawn core's wiring laid on
its nets (``kardis/decks.py``, ``extracted_loads``), two-tones of
``benches/cds.sp``'s form at tt, unless they name the extracted core.

12. The follower's source returned through the off-core coil Lo (2 nH) in
    place of the nMOS sink, the rest as in attempt 11: 2.79 dB at the port
    (+2.11 against -0.68 dBm) and 2.43 dB at DRAIN. The buffer's own IM3
    now lies 4.7 dB under the core's at code 0. Codes 5, 6 and 7 give 3.34,
    3.51 and 3.40 dB at the port while DRAIN falls from its best at code 4,
    and Lt of 3.6, 3.9, 4.5 and 4.8 nH gives less than 4.2 nH (budget in
    ``doc/design_notes.rst``, "Budget of the whole band at ss_hot").
13. M1 at 10 mA (100 units) with the match searched again for a low-Q gate,
    the pair at 250 uA and M2 at 10 mA: 3.36 dB at the port (+6.63 against
    +3.27 dBm), 0.76 dB at DRAIN, with NF of 4.56 dB at ss_hot.
14. The same circuit with the pair at 300 and 350 uA: 3.63 and 3.10 dB at
    the port (+6.90 and +6.37 dBm), with NF at ss_hot of 4.70 and 4.81 dB.
    The pair stays at 250 uA.

The port's benefit floors near 3.5 dB whatever the pair's strength, because
the two paths' third-order terms differ in shape and not only in size
(``doc/design_notes.rst``). With the wider, lower-Q gate the code-0 IIP3
itself rose from -0.68 to +3.27 dBm, and the IIP3 with the path on reaches
the stretch row at tt.

The attempts below follow the budget of ``doc/design_notes.rst``
("Budget of the cancellation at ss_hot"). They ran on the extracted core of
5d72a60 with the named parts added to its extracted netlist in copies of the
cds, paths, sparam and noise benches' decks (so the added devices carry no
wiring of their own): two-tones at -25 dBm a tone at tt, nominal code against
code 0, the IIP3 of each product and the worse one for the benefit.

15. A lower-Q tank with a stronger pair. A resistor across TANK (3 kohm, then
    1.5 kohm, Lt raised to 4.7 nH for the same lag) takes stage 1's group
    delay from 130 to 103 and 88 ps and abs(A1) from 4.10 to 3.27 and 2.82.
    The products then lie 19 and 14 deg apart in place of 35 deg, but the
    path's term falls to 0.49 of the code-0 term. More pair current in the
    same width gives little: 1.5, 2 and 2.5 times give 1.90, 2.24 and
    2.44 dB with 1.5 kohm and 2.75 and 3.30 dB (1.5 and 2 times) with
    3 kohm. Two and four times the pair's width with 1.5 kohm give 4.52 and
    5.43 dB, but r rises to 0.23 and 0.28 and S21 at tt falls to 9.2 dB and
    then 5.2 dB, with the NF past 11 dB. The present tank with the pair at
    1.25 times (312 uA) gives 3.95 dB with NF at ss_hot of 4.84 dB.
16. Stage 1 at 1 mA (N1 and P1 doubled) with the tank's Q halved (1.5 kohm
    across TANK, Lt of 4.55 nH): abs(A1) 3.99, group delay 60 ps over M1's,
    5.44 dB at the pair's present current and 5.31 dB at 1.25 times, with the
    products 22 deg and a factor of 1.27 apart. NF 5.37 dB at tt and
    5.67 dB at ss_hot, and S11 -7.93 dB at ff_cold. The NF came from the
    ideal 1.5 kohm across TANK and the tank's tuning, not from stage 1's
    current: with XRL itself shortened in its place the same stage reads
    4.17 and 4.61 dB (attempt 18).
17. The same stage 1 with P1 cascoded (a pMOS cascode of P1's size with its
    gate held at 0 V, Lt of 4.2 nH), so that S1 no longer drives GATE
    through P1's gate-drain capacitance: NF 4.95 dB at tt and 5.00 dB at
    ss_hot, abs(A1) 3.86, group delay 74 ps over M1's, and 4.71 dB at the
    pair's current times 0.9 (4.54 dB at 1.0 and 4.33 dB at 0.8), the
    products 30 deg and a factor of 1.3 apart. P1 keeps only 0.27 V of VSD at
    ss_cold and S1 falls to 0.37 V there, and S11 is -8.4 to -8.9 dB before
    the match is searched again.

18. Stage 1 at 1 mA with XRL shortened from 50 to 8 um (1.07 kohm), so the
    tank's Q falls near 2 without an added noise source, Lt of 4.8 nH, and the
    pair's current raised 1.2 times, again in the extracted netlist of
    5d72a60: 6.70 dB at tt (+11.06 against +4.36 dBm), the products 19 deg and
    a factor of 1.23 apart, NF 4.65 dB at ss_hot, S21 9.45 dB at ss_hot and
    S11 -8.04 dB at ff_cold.

Attempt 18 was then built and drawn. On the drawn core the tank sees the
wiring of the larger stage 1, and the follower runs at 60 units, so the pair
was moved deep into strong inversion (eight fingers of 0.34 and 0.60 um at
about 0.3 and 0.47 mA, from one-finger replicas and a 75 uA trim leg), Rd
lengthened to 3.2 um, the four coils searched again on the extracted sparam
and noise decks, and Lt set to 4.5 nH for the products' balance. The extracted
core meets the row: 6.21 dB at tt at the port (+9.04 against +2.83 dBm),
6.35 dB on the lower product and 6.21 dB on the upper, 1.58 dB at DRAIN
(``signoff sim signoff/kardis.toml cds --corner tt``). The cost is thin
margins elsewhere: NF 4.91 dB at ss_hot, S21 9.27 dB at ss_hot and S11
-8.60 dB at ff_cold.

IIP3 across the band (at least -5 dBm at 6.3, 7.5 and 8.9 GHz, no worse than code 0)
--------------------------------------------------------------------------------------

These are the project's own points. Attempts 1 to 3 ran on the schematic with
the drawn wiring laid on, attempt 4 on the extracted core (``make
sweep-iip3``, ``doc/band_iip3.csv``).

1. The follower returned through Lo: -4.0, +2.1 and +2.5 dBm at 6.3, 7.5 and
   8.9 GHz at tt, and -4.7, -5.6 and -3.5 dBm at 6.3 GHz at ss_hot, ss_cold
   and ff_cold.
2. The stage-1 tank moved down (Lt of 4.5, 4.8 and 5.2 nH): -3.3, -3.3 and
   -3.0 dBm at 6.3 GHz at tt, while 7.5 GHz fell from +2.1 to +0.8 dBm and
   below. Lt was kept for 7.5 GHz.
3. M1 at 10 mA with the match searched again for a low-Q gate: -0.01 dBm at
   6.3 GHz at tt and -2.2 dBm at ss_cold, +4.0 and +3.2 dBm at 7.5 and
   8.9 GHz.
4. The circuit now in ``design/`` (M2 at 10 mA, the coils searched on the
   extracted core): the lowest point is -0.53 dBm at 6.3 GHz at ss_cold, and
   every point meets -5 dBm. The CDS path is no worse than code 0 at eleven
   of the twelve points; at 6.3 GHz at ff_cold it reads +1.47 against
   +1.61 dBm, 0.14 dB under.
5. The core of cds_benefit attempt 18 as drawn (stage 1 at 1 mA on a tank
   of Q near 2, the pair in eight fingers, Lt of 4.5 nH; ``make
   sweep-iip3`` at 60035d2): every point meets -5 dBm, the lowest -1.56 dBm
   at 6.3 GHz at ss_cold, and at 7.5 GHz the path gains 2.1 to 6.2 dB. At
   6.3 GHz it is worse than code 0 at tt, ss_cold and ff_cold: +0.25
   against +0.70, -1.56 against -1.08 and -0.30 against +1.22 dBm. The
   split bench at tt puts the path's term at 6.3 GHz 58 and 51 degrees off
   the code-0 term on the two products, against 11 and -4 degrees at
   7.5 GHz (``signoff sim sweeps/kardis_sweeps.toml split --corner tt``).
6. Lt of 4.2 and 4.8 nH on the extracted netlist of attempt 5 (two-tones at
   -25 dBm a tone, tt, code 4 against code 0): at 6.3 GHz -0.18 and
   -0.71 dB, and the 7.5 GHz benefit falls from 6.21 to 4.28 and 4.53 dB.
   Moving the tank turns both products' balance at 7.5 GHz but not the
   path's phase at 6.3 GHz, which stays 52 to 58 degrees off.

The budget: for the path to be no worse with a term about as large as the
code-0 term, it must sit within 60 degrees of it; at 6.3 GHz it sits at the
edge of that. Stage 1 delays 72 ps against 12 ps for M1's vgs at tt (paths
bench), 26 degrees over the 1.2 GHz from 7.5 GHz, and the code-0 term turns
the other way. A stage 1 whose delay follows M1's, which the Q-near-2 tank
does not give, is what the point asks. It stays in ``signoff/pending``.

nf (at most 5.0 dB)
-------------------

1. First match (Ls of 0.2 nH, M1 of 100 um): 5.28 dB at tt, 5.84 dB at
   ss_hot. With the pair cut off (code 0) the same circuit gives 3.83 dB,
   and noiseless coils give 4.96 dB.
2. Search of 400 points of the match and loads: 4.83 dB at tt, but IIP3 fell
   to -5.47 dBm at ss_hot and the iip3 row failed.
3. Circuit of cds_benefit attempt 4: 5.45 dB at tt and 5.95 dB at ss_hot.
   The path removes r = 0.21 of M1's a1 at tt, which alone costs about 2 dB
   of gain and NF.
4. The search of cds_benefit attempt 6 found points with NF of 4.4 to
   5.0 dB at ss_hot (M1 at 7 mA), but each of them left IIP3 at -3.8 dBm or
   lower at tt with a CDS gain under 1.8 dB.
5. Circuit of cds_benefit attempt 7: 5.45 dB at tt and 5.90 dB at ss_hot,
   with r = 0.18 at tt.
6. Circuit of cds_benefit attempt 10, now in ``design/``: 4.29 dB at tt,
   4.67 dB at ss_hot, 3.66 dB at ss_cold and 3.90 dB at ff_cold, with r of
   0.15 to 0.18. The row is met on the schematic at every corner. Stage 1
   at 0.5 mA injects less noise into GATE, and the larger gate bias
   resistors keep their noise off it.

7. Extracted core, circuit of cds_benefit attempt 11: 4.49 dB at tt,
   4.94 dB at ss_hot, 3.88 dB at ss_cold and 3.98 dB at ff_cold, with r of
   0.12 to 0.15 (``signoff sim signoff/kardis.toml noise paths --corner
   tt,ss_hot,ss_cold,ff_cold``). The row is met on the drawn core at every
   corner, by 0.06 dB at ss_hot.

The two rows pulled against each other through r. With the tank, stage 1
reaches an abs(A1) of 4.5 at the main path's lag, so the same cancellation
needs less of M1's a1.

nf at 85 C and 1.26 V (the crossings tt_hot_high, ss_hot_high and ff_hot_high)
-------------------------------------------------------------------------------

The core of cds_benefit attempt 18 read 5.04, 5.07 and 5.07 dB at tt,
ss (wcs) and ff (bcs) at 1.26 V and 85 C, and 4.92, 4.90 and 4.97 dB at
1.14 V (``signoff sim crossings/kardis_crossings.toml noise``, extracted
core). Code 0 reads 3.34 dB at tt, 1.26 V, 85 C. The pair's nMOS takes its
bias from MPM, which runs in triode (0.30 V of VDS against 0.47 V of VDSAT at
tt, 1.14 V, 85 C), so its current follows VDD - VBN2: MN2 rises from 0.276
to 0.344 mA from 1.14 to 1.26 V, MP2 from 0.459 to 0.494 mA (its trim leg
sits at the edge of saturation) and stage 1 from 1.03 to 1.14 mA (S1 rises
by 0.13 V). With ideal sources on the extracted netlist at tt,
1.26 V, 85 C, holding VBN2 at its 1.14 V value lowers the NF by 0.08 dB,
holding VBP2 by 0.05 dB and holding N1's current by 0.06 dB, while holding
VCAS at 1.14 V raises it by 0.02 dB, because M1 then loses current. Attempts
8 to 10 ran on the extracted netlist of that core with the changed devices
edited in, without wiring of their own; attempt 11 was drawn.

8. VBN2 from a supply-independent feed: MPM replaced by a second code-4 leg
   of six units into a long-channel pMOS diode of six units, mirrored by
   seven units into MRN2. NF 5.03, 5.09 and 5.02 dB at tt, ss and ff at
   1.26 V and 85 C and 4.95, 4.98 and 4.96 dB at 1.14 V, with the CDS
   benefit at 6.26 dB. The fixed ratio raises MN2 where the triode feed
   held it low: 0.251 against 0.209 mA at ss_cold, which takes the pair's
   DC margin over VDSAT from 156 to 139 mV. Left out, since the NF got worse
   at ss and the pair's headroom by more than a tenth.
9. Stage 1's pMOS in six fingers, XRL lengthened to 8.55 um to hold abs(A1)
   at ss_hot, and Lg of 0.21 nH: NF 4.99 dB at worst (ff, 1.26 V, 85 C),
   CDS benefit 6.46 dB. At 6.3 GHz at ss_cold code 4 reads -1.89 against
   -0.83 dBm at code 0, 1.06 dB under where the core read 0.48 dB under.
   Left out.
10. The pair's nMOS in seven fingers, Lg of 0.21 nH and Lt of 4.45 nH: NF
    4.89 dB at worst, and the 6.3 GHz points 0.32, 0.35 and 1.48 dB under
    code 0 at tt, ss_cold and ff_cold, but the CDS benefit falls to
    5.75 dB. Left out.
11. The pair's nMOS in six fingers (0.23 mA at tt), the follower at 64
    units, Lg of 0.21 nH, Ld of 0.925 nH and Lt of 4.42 nH, drawn and
    extracted: NF 4.72, 4.77 and 4.72 dB at tt, ss and ff at 1.26 V and
    85 C (``make crossings``) and 4.66 dB at ss_hot, the CDS benefit
    6.27 dB, and at 6.3 GHz code 4 is 0.33, 0.48 and 1.59 dB under code 0
    at tt, ss_cold and ff_cold (``make sweep-iip3``). The row is met at
    every crossing, but Lt of 4.42 nH puts stage 1's tank higher, and the
    negative conductance with which stage 1 loads GATE (``signoff sim
    sweeps/kardis_sweeps.toml stage1_load --corner tt,ss_hot``, code 4,
    extracted core) grows from -0.443 to -0.544 mS at 6 GHz and from -0.070
    to -0.217 mS at 6.25 GHz at ss_hot (-0.427 to -0.541 and -0.033 to
    -0.193 mS at tt), far more than a tenth of the listed stage1-input
    figure. Left out, and the core of cds_benefit attempt 18 restored.

Every nMOS finger of the pair carries stage 1's noise into X. Removing
one lowers the NF at ss, 1.26 V, 85 C by 0.12 dB, where lowering MN2's
current by about the same share through MPM's width lowers it by 0.04 dB:
at a fixed density the pair's gm falls in step with its current, at a lower
density it falls less. Each fewer finger takes from the benefit at the
port (attempt 10 kept 5.75 dB), and in attempt 11 what returned it, a
lower Lt among it, moved the tank that sets stage 1's input conductance.
Attempt 9 kept the benefit and lowered the 6.3 GHz band point at ss_cold.
After four attempts the row stays unmet at these crossings, at
5.04, 5.07 and 5.07 dB at tt, ss and ff on the restored core (``make
crossings``, ``doc/crossings.rst``), and stands in ``signoff/pending`` as
``crossing-nf-hot-high``.

stage1_gain (4.09 to 4.99, within 10 % of the typical value)
------------------------------------------------------------

1. rppd load of 400 ohm, schematic: 3.25 at tt, 2.89 at ss_hot (11 % low),
   since the resistor keeps its value while gm falls with temperature at a
   fixed iref.
2. AC-coupled triode nMOS load biased from VBN1, schematic: the gain tracked
   gm, but the load made stage 1 expansive and the row was dropped for the
   rppd load (design notes).
3. Tank load (3 pF to TANK, rppd and Lt of 15.9 nH), schematic: 4.54 at tt,
   4.12 at ss_hot and 4.87 at ff_cold, all inside the row as recentred on
   4.54; at the crossings 3.74 at ss_hot_bcs and 5.34 at ff_cold_wcs.
4. Extracted core with the tank retuned (Lt of 4.2 nH, XRL of 6.5 kohm):
   4.62 at tt, 4.13 at ss_hot, 4.69 at ss_cold and 5.05 at ff_cold, 1 %
   over the top at ff_cold. The spread from ss_hot to ff_cold is 22 %,
   the whole width of the row, so no centring meets both ends; a shorter
   XRL (30 um) narrows it to 21.7 % at a lower gain.

5. Extracted core of the band redesign (M1 at 10 mA, Lt of 4.484 nH):
   4.10 at tt, 3.64 at ss_hot, 4.11 at ss_cold and 4.51 at ff_cold. The
   spread is again 22 %, now centred 6 % low, because the wider gate
   drives stage 1 with less swing and the tank was retuned for the band.
6. Stage 1 at 1 mA on a tank of Q near 2 (cds_benefit attempt 18), drawn
   and extracted: 3.89 at tt, 3.55 at ss_hot, 3.99 at ss_cold and 4.15 at
   ff_cold. The row of ``signoff/kardis.toml`` is the project's
   ("within 10 % of its typical value") and was centred on the new typical,
   3.50 to 4.27, with its 10 % width kept; the row is met at the four
   corners, 1.5 % above its floor at ss_hot (``signoff sim
   signoff/kardis.toml paths --corner tt,ss_hot,ss_cold,ff_cold``). At the
   crossings it reads 3.22 at ss_hot_bcs and 4.58 at ff_cold_wcs (``make
   crossings``), listed in ``signoff/pending``.

The budget: abs(A1) is gm times the tank's resistance, and gm at a fixed
iref moves by 22 % from ss_hot to ff_cold while the rppd and the coil do
not follow it. A load whose conductance tracks gm (a diode-connected
device) would hold the ratio, but it adds its own capacitance to a node
whose wiring already sets the tank.

s21 at the crossing ss_hot_bcs (at least 9 dB)
----------------------------------------------

``make crossings`` on the extracted core reads 8.58 dB at ss_hot_bcs (slow
devices at 85 C and 1.14 V with best-case passives), against 9.15 dB at
ss_hot. S21 peaks near 6.5 GHz and its minimum is at 9 GHz.

1. Rd lengthened from 2.17 to 2.5 and 2.8 um: 8.76 and 8.89 dB at
   ss_hot_bcs, with K at ss_cold falling from 4.0 to 3.2.
2. Search of 160 points of L1, Lg, Ls and Ld within 15 % and Rd of 2.17 to
   3.2 um on the extracted sparam and noise decks, kept where S11 stayed
   under -8.7 dB and the NF at ss_hot under 4.97 dB: one point passed,
   8.94 dB at ss_hot_bcs and 9.41 dB at ss_hot, with NF of 4.95 dB.
3. The circuit of cds_benefit attempt 11 stays, since the search's point
   trades 0.36 dB here for 0.01 dB of NF margin at ss_hot.

4. The band redesign (M1 at 10 mA on a low-Q gate, the drain peaked near
   9 GHz, the coils searched on the extracted core with S21 at ss_hot_bcs
   in the objective): 9.37 dB at ss_hot_bcs (``make crossings``). The row
   is met at every crossing.

The budget: at 9 GHz the drain load and the input match both roll off, and
the NF at ss_hot, which binds within 0.06 dB, leaves no Ls or Lg to widen
the match with.

model_agreement and model_agreement_mismatch (at most 1.5 dB)
-------------------------------------------------------------

1. Schematic of the circuit before the layout: 1.82 dB at tt, 3.50 at
   ss_hot, 3.30 at ss_cold and 0.80 at ff_cold; under mismatch -3.12 dBm
   mean - 3 sigma (met) with the model 1.46 to 2.21 dB from the transistors
   (``doc/model.rst``). The follower's IM3 is outside the model.
2. Drawn core, block runs on the bare schematics: the check passed (8.0 %),
   but the tank tuned for the drawn wiring sat far above the band in the
   block runs, the fit read a cancelled ratio of 0.009 and the model missed
   the transistors by 4.71 dB at tt (-7.55 against -2.84 dBm).
3. Drawn core, the extracted core's wiring laid on the block runs'
   schematics: cancelled ratio 0.15, but the stage-1 check stops the bench at
   -17.2 %; with the DRAIN-TANK wiring capacitor left out of the block runs
   it reads -12.1 %, and with a lower-Q tank (XRL of 13 um, Lt of 4.4 nH)
   -16.6 %.

4. Drawn core, the check made against stage 1 driven at its own inputs with
   GATE held and the load's phase divided out (-0.4 to -1.2 %): the model
   bench meets the row at every corner, 0.75, 1.03, 1.37 and 0.37 dB at tt,
   ss_hot, ss_cold and ff_cold against the extracted core. The mismatch
   bench gives -2.77 dBm mean - 3 sigma for iip3_mismatch (met), and a model
   error of 2.04 to 2.66 dB on its 30 samples, whose whole circuit runs on
   the schematics.

5. Every transistor written as an array of one-finger units with the drawn
   diffusion and ``pre_layout=0``, as the extraction writes each finger. The
   schematic whole circuit with the wiring laid on now reads -2.835 dBm at tt
   with mismatch off, where the extracted core reads -2.841 dBm, so the
   mismatch bench's transistors are the drawn core. The fit, now taken from
   the same devices, reads higher: the model bench misses by 2.86, 3.48, 3.61
   and 2.58 dB at tt, ss_hot, ss_cold and ff_cold (model 0.02, 0.23, -0.93
   and 0.98 dBm against -2.84, -3.25, -4.54 and -1.59 dBm), and the mismatch
   bench by 2.54 to 3.13 dB on its 30 samples, with iip3_mismatch at
   -1.15 dBm (met). Attempt 4 met the row only because its block runs held
   devices that the drawn core does not have.

6. Extracted core of the band redesign, with the follower returned through
   Lo: 1.17, 2.47, 2.86 and 0.48 dB at tt, ss_hot, ss_cold and ff_cold
   (model -> transistors: +8.20 -> +7.03, +7.74 -> +5.28, +8.32 -> +5.46
   and +7.36 -> +6.88 dBm, ``signoff sim signoff/kardis.toml model --corner
   ...``). The row is met at tt and ff_cold. At the slow corners the core
   cancels deeply and the buffer's own IM3 is about as large as the core's
   at the port (``buffer_im3_margin_db`` of +0.92 and -0.08 dB), which the
   model does not hold.

7. The main branch scaled by its cubic at the port at code 0 (the buffer's
   cubic rides on it) and the CDS branch by the pair's current in the whole
   circuit at the nominal code, X loaded; the whole circuit's two-tones of
   the fit at a 1 ps step: 0.52, 0.07, 0.49 and 3.68 dB at tt, ss_hot,
   ss_cold and ff_cold (model -> transistors: +6.54 -> +7.05, +5.16 -> +5.23,
   +4.99 -> +5.48 and +10.83 -> +7.16 dBm, ``signoff sim
   signoff/kardis.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4``). The
   mismatch bench meets model_agreement_mismatch on all 30 seeds (0.05 to
   1.22 dB, ``signoff sim signoff/kardis.toml mismatch --corner tt -j 8``).
   At ff_cold the branches' centre phasors cancel to a residual of 0.25
   where the transistors' two IM3 products, turned apart by stage 1's tank,
   do not.

8. Each filter a pole pair in the form of a tank (the main branch's on
   GATE's shape, the CDS branch's behind it on stage 1's tank, the output's
   on the rest of S21's shape), both branches' a3 read on the worse IM3
   product, the CDS branch's as what the path adds to the port's product
   (the nominal code's two-tone less code 0's), and the CDS pole pair moved
   to the circuit's relative phase of the two products there: 0.015, 0.008,
   0.008 and 0.042 dB at tt, ss_hot, ss_cold and ff_cold (model ->
   transistors: +7.07 -> +7.05, +5.24 -> +5.23, +5.49 -> +5.48 and +7.11 ->
   +7.16 dBm, ``signoff sim signoff/kardis.toml model --corner
   tt,ss_hot,ss_cold,ff_cold`` at ce31717, extracted core). The row is met
   at every corner, and model_agreement_mismatch on all 30 seeds (0.010 to
   0.022 dB, ``signoff sim signoff/kardis.toml mismatch --corner tt``). The
   mismatch figure is now close to zero by construction, since the CDS branch
   is read from the same schematic run (``doc/model.rst``, "What the rows
   check").

The budget: up to attempt 6 the model had no nonlinearity after its two
branches while the follower's own IM3 lay 12.2 to 18.0 dB above the core's,
so the port sat 4.4 to 4.8 dB under DRAIN; attempt 7 carries the buffer's
cubic on the main branch and lets X move when the CDS branch is read. What
is left is the CDS branch's shape. Stage 1's tank (Q near 8) turns the CDS
path's cubic by 47 to 61 degrees between the IM3 products at 7.2 and 7.8 GHz,
and the model's CDS branch, one pole, turns it by a few degrees, so the model
holds the centre phasor of both products. Where the branches nearly cancel
at the centre (ff_cold, residual ratio 0.25), the model reads the
cancellation deeper than either product has it. A CDS branch that holds the
tank's turn of phase would hold both products. Attempt 8 gives it a tank of
its own and reads both branches on the worse product, and the row is met at
every corner and on every seed.

model-band (the model within 1 dB of S21 and within 1.5 dB of the band points)
-------------------------------------------------------------------------------

The band points are the extracted core's two-tones at 6.3, 7.5 and 8.9 GHz
(``make sweep-iip3``, ``doc/band_iip3.csv``). Attempts 1 and 2 were read
without running the model: the fit's phasors (``Fit.iip3_dbm`` and
``Fit.fundamental`` in ``kardis/model.py``) were evaluated on the block runs
that ``make sweep-iip3`` left at 93a11ee at each corner, with the band
phasors of an AC run of the whole circuit from 5.5 to 9.5 GHz (schematic
with the drawn core's wiring), against the band points of the same run and
the S21 of the extracted core.

1. Each filter a low-pass pole pair (one at DC), the main one on vgs, the
   output one on the rest of the gain's shape: the CDS branch could not be
   turned to the circuit's relative phase by any move of 0.7 to 1.4 times
   its frequency, since a low-pass pair lags 90 degrees at its resonance
   where a tank lags none. With the CDS branch's and the output's pairs in
   the form of a tank and the main one low-pass, the gain lay within 0.71 dB
   of S21, and the model 3.39 dB above the band point at ff_cold and
   8.9 GHz.
2. Every pole pair in the form of a tank, the main one on vgs: the gain
   within 0.78 dB of S21, the band points within 0.60 dB at tt, ss_hot and
   ss_cold, and at ff_cold +1.40 dB at 6.3 GHz and +2.76 dB at 8.9 GHz.
3. The main pole pair on GATE in place of vgs, since GATE follows the main
   path's IIP3 across the band more closely (within 0.7 dB at 6.3 and
   8.9 GHz at the four corners, from GATE's own phasors, against 0.9 dB for
   vgs): ``make sweep-iip3`` at 7d60791 puts the model within 0.39 dB of
   the ten band points at tt, ss_hot and ss_cold and at ff_cold and
   7.5 GHz, and +1.55 dB and +2.21 dB from them at ff_cold and 6.3 and
   8.9 GHz; the model bench gives the gain within 0.57 to 0.81 dB of S21 at
   the four corners (``model_gain``, met). This is the model as it stands.

4. Two other fits of the main pole pair on GATE, read as attempts 1 and 2
   were: the least largest magnitude error in place of least squares, and
   least squares weighted five times at the band points. At ff_cold they
   give +2.10 and +1.78 dB at 6.3 GHz and +1.92 and +2.07 dB at 8.9 GHz;
   the model at code 0 already reads 0.4 to 0.5 dB high at ff_cold at
   7.5 GHz, since the code-0 two-tone's worse product there is the other
   side from the nominal code's, on which the branches are fitted.

5. The main branch read on the worse product of the code-0 two-tone, so
   that the model gives the code-0 intercept at 7.5 GHz, and the CDS branch
   as what it must add to the main branch's product on the nominal worse
   side (read as attempts 1 and 2 were): at ff_cold the band points move to
   +1.57 dB at 6.3 GHz and +1.67 dB at 8.9 GHz, but at 7.5 GHz the model's
   other product becomes its larger one and the fit reads 0.41 dB under
   the schematic's nominal two-tone (+7.09 dBm), which the model as it
   stands gives within 0.02 dB. Not kept.

The budget: a tank-shaped pole pair has two degrees of freedom, and GATE
falls from 6 to 8.5 GHz and rises again to 9 GHz, so the main pole pair lies
1.03 to 1.20 dB from its shape at the band's edges. At ff_cold the buffer's
own cubic is the larger part of the main path's at the port (DRAIN's IIP3
at code 0 lies 2.4 dB above the port's at tt and 2.6 dB at ff_cold), and the
buffer is driven by DRAIN, whose swing stays flat where GATE's falls, so the
port's IIP3 at code 0 rises by only 0.88 dB from 7.5 to 8.9 GHz where GATE
gives 1.44 dB. The specification's structure has no cubic after the output
pole, which is where the buffer's would sit. The row stays in
``signoff/pending`` with these figures.

6. The core of cds_benefit attempt 18 with the CDS branch fitted to both IM3
   products of the nominal two-tone (a tank pole pair whose frequency, Q and
   a3 factor are searched by least squares, ``kardis/model.py``): the model
   bench gives the model within 0.18 dB of the transistors' IIP3 and its
   gain within 0.64 dB of S21 at the four corners, and ``make sweep-iip3``
   at 60035d2 puts it within 1.5 dB of 8 of the 12 band points; beyond it
   at 6.3 GHz at ss_hot (+2.18 dB), ss_cold (+1.78 dB) and ff_cold
   (+2.07 dB) and at 8.9 GHz at ff_cold (-3.61 dB). At 6.3 GHz the path's
   term sits 50 to 60 degrees off the code-0 term (split bench), where the
   transistors lose what the model's branch, held at 7.5 GHz, still gives.

cds-phase (stage-1 lag within 8 degrees of the main path's)
-----------------------------------------------------------

Gathered from the attempts above and ``doc/design_notes.rst``; each figure
is from the paths bench.

1. A 400 ohm rppd load on stage 1 (the first circuit): stage 1 lagged
   38.7 degrees against M1's 14.5 degrees at ss_hot, 24 degrees apart
   (schematic, "Stage-1 budget at ss_hot" in the design notes).
2. M2 widened and the match searched again (cds_benefit attempt 7): the
   smaller Ls lowered the main path's lag to 17 degrees and the gap grew to
   19 degrees at tt (schematic).
3. A tank load on stage 1 (cds_benefit attempt 8): 5 degrees apart at tt
   (schematic).
4. The tank retuned for the drawn core's wiring, Lt of 4.2 nH and XRL of
   6.5 kohm (cds_benefit attempt 11): 6.4, 11.7, 9.3 and 1.5 degrees at tt,
   ss_hot, ss_cold and ff_cold on the extracted core (``signoff sim
   signoff/kardis.toml paths --corner tt,ss_hot,ss_cold,ff_cold``).

The budget: the tank's resonance is set by Lt and the stage's capacitance,
and M1's lag by the input match. The two move apart with the devices'
capacitance at the slow corners, by 1.3 and 3.7 degrees more than the 8
degrees allow at ss_cold and ss_hot.

5. The band redesign, tank at Lt of 4.484 nH on the extracted core: 0.13,
   5.60, 2.75 and -5.28 degrees at tt, ss_hot, ss_cold and ff_cold. The
   budget is met at every corner.

buffer-margin (the follower's IM3 at least 15 dB under the core's)
------------------------------------------------------------------

Gathered from ``doc/design_notes.rst`` ("Follower IM3 at the port" and the
notes after it). The IM3 figures are of the buffer alone, driven at DRAIN's
tone level, relative to its tones at the 50 ohm load.

1. The sink's gate held by 5.4 pF at the device behind 2 kohm from VBF, so
   that its overlap no longer lifts VBF with the output: IM3 from -48.1 to
   -50.5 dB, gain from 0.53 to 0.58.
2. A wide follower at gm/ID 9.5 (418 um): -50.8 dB, but its input
   capacitance detuned DRAIN and S21 at tt fell to 5.1 dB at 9 GHz.
3. Longer sinks (L of 0.18 and 0.25 um at the same VDSAT): -50.1 and
   -49.2 dB against -50.7 dB, lost to their capacitance.
4. The sink driven from a resistor in the follower's drain: 10 to 40 ohm
   raised IM3 to -47.0 to -33.5 dB; 2 to 7 ohm gained 1 dB and cost 20 to
   40 mV of trough headroom.
5. Follower current 10, 12, 14 and 16 mA at a fixed width: about 1.7 dB
   per 60 % of current.

On the extracted core the iip3 bench gives a margin of -12.2, -15.0, -17.9
and -18.0 dB at tt, ss_hot, ss_cold and ff_cold (``buffer_im3_margin_db``).

The budget: for its IM3 to lie 15 dB under a core with +2 dBm of IIP3 at
DRAIN the buffer needs its IM3 69 dB under its tones at DRAIN's swing, an
output intercept near +26 dBm, where a source follower into 50 ohm gives 49
to 51 dB from 12 mW. Closing it takes less swing at DRAIN for the same S21 or
an output stage of another kind, which is a change of the architecture.

The sink is gone. The follower's source returns through the off-core coil
Lo, and the 15 dB rule is replaced by the port's sum (``doc/design_review.rst``,
O1): ``buffer_im3_margin_db`` reads +0.62, +0.92, -0.08 and +5.27 dB at tt,
ss_hot, ss_cold and ff_cold, where the core now cancels deeply.

buffer-headroom (follower source at least 100 mV above the sink's VDSAT)
------------------------------------------------------------------------

Gathered from ``doc/design_notes.rst``; each figure is the iip3 bench's
``buffer_headroom_mv`` at the -25 dBm trough.

1. The follower's gate AC-coupled and held at VDD: 80, 19, 0 and 146 mV at
   tt, ss_hot, ss_cold and ff_cold on the resized paths (schematic).
2. A sink at gm/ID 8.8 (338 um): the trough fell 5 mV under the sink's VDSAT
   at ss_hot; the sink at gm/ID 10 (487 um) keeps 25 to 35 mV more, and was
   kept.
3. The sink driven from the follower's drain (buffer-margin attempt 4): 20 to
   40 mV less, so it was left out.
4. The drawn core with its retuned match (extracted): 117, 55, 36 and
   182 mV at tt, ss_hot, ss_cold and ff_cold.

The budget: with its gate at VDD the follower's source sits one VGS under
1.14 V at the slow corners, about 0.37 V, and the -25 dBm trough takes 0.16
to 0.2 V more. A lower-overdrive follower would add about 60 mV, but its
width detunes DRAIN (buffer-margin attempt 2).

The sink is gone, so this budget is replaced by the replica feed's
headroom: 235.6, 124.9, 143.8 and 342.0 mV at tt, ss_hot, ss_cold and
ff_cold (``feed_headroom_mv`` of the paths bench), and M1 keeps 114.9 mV over
VDSAT at the two-tone trough at ss_cold (its DC margin from the paths bench
less its swing from the iip3 bench).

s11_stretch (at most -10 dB at the worst corner)
------------------------------------------------

1. Ls raised from 0.146 to 0.165 nH, to lift the real part of the input
   at the slow corners (``signoff sim signoff/kardis.toml sparam noise
   --corner ss_hot,ss_cold,ff_cold,tt``, extracted core): the worst S11
   fell from -9.33 to -9.77 dB at ss_hot, still short of -10 dB, while S21
   fell to 8.995 dB and the NF rose to 5.01 dB there, both out of their
   rows. Ls stays at 0.146 nH.

2. On the band redesign (S11 highest -9.48 dB at tt and -9.23 dB at
   ff_cold), Ls raised from 0.241 to 0.285 nH and Lg from 0.347 to 0.365 nH,
   after single steps of Ls, Lg and L1 at tt and six pairs at the four
   corners (``signoff sim signoff/kardis.toml sparam noise iip3 cds --corner
   tt,ss_hot,ss_cold,ff_cold`` on a copy of 80197a2, extracted core): S11
   highest -10.26 dB at ss_hot (6 GHz) and -10.43 to -10.77 dB at the other
   corners, so the stretch row is met at every corner; S21 lowest 9.72 dB at
   ss_hot, NF highest 4.86 dB at ss_hot (0.14 dB from its row, against
   0.36 dB now), IIP3 +7.64, +6.82, +6.61 and +5.03 dBm at tt, ss_hot,
   ss_cold and ff_cold. But the CDS path's gain in IIP3 falls to 3.22 dB at
   tt and turns to -0.98 dB at ff_cold, where the code-0 main path alone
   would read better than the nominal code: the pair, set for the gate
   swing of the present match, adds to the main path's cubic there. The design keeps Ls of 0.241 nH and Lg of 0.347 nH,
   since the stretch row gates nothing and the change spends the NF margin
   and the CDS path's benefit.

iip3_stretch (at least +5 dBm at tt)
------------------------------------

1. M1 at half its current, its VG1 replica drawn as two units in place of
   one (``signoff sim signoff/kardis.toml model iip3 function --corner tt``,
   extracted core): IIP3 +1.55 dBm at the port, against -2.84 dBm at 7 mA,
   with the gain of the function bench down from 13.9 to 11.3 dB. M1 moves
   further from its gm3 zero, but the follower's own IM3 still holds the
   port 4 to 5 dB under DRAIN. The highest trim code gives -1.88 dBm at tt
   (``make modes``, extracted core). The design keeps M1 at 7 mA for S21 and
   NF.

2. The band redesign (M1 at 10 mA on a low-Q gate, the coil-returned
   follower): +7.03 dBm at tt on the extracted core (``signoff sim
   signoff/kardis.toml iip3 --corner tt``), and +5.28, +5.46 and +6.88 dBm
   at ss_hot, ss_cold and ff_cold. The row is met.

power-budget (15 mW at tt, the design's own budget)
---------------------------------------------------

The 30 mW row is met (23.3 mW at tt, extracted core). Attempts 1 to 3
lower the currents of M1 and the follower in a copy of 7d60791 and run
``signoff sim signoff/kardis.toml power sparam noise iip3 cds function
--corner tt``. The layout script of that commit drew M1 from 90 to 110
units and the follower at its own 70; at the counts below the extraction
found DRAIN and FS shorted, so these runs are on the schematic without the drawn core's
wiring, beside the same schematic at the design's currents (24.58 mW,
S21 lowest 9.45 dB, S11 highest -6.06 dB, NF 3.16 dB, IIP3 +0.25 dBm; the
stage-1 tank and the match are tuned for the wiring, so the schematic sits
apart from the extracted core).

1. M1 at 6 mA (60 units at its design density) and the follower at 4 mA
   (40 units, its replica's rppd shortened to 1.31 um for the new ratio):
   15.80 mW, S21 lowest 2.21 dB, S11 highest -3.17 dB, NF 4.80 dB, IIP3
   +0.75 dBm and a gain of 8.15 dB in the function bench (under its 9 dB).
   M1's gate capacitance falls with its width, and the input match, tuned
   for 100 units, leaves the band.
2. M1 at 6 mA on its full width (gm/ID 8.3 in place of 6.6) and the
   follower at 4 mA on 40 units of 3.57 um: ``make size`` refuses it, since
   M1 then sits past its gm3 zero at tt, ss_cold and ff_cold, where the CDS
   path would add to its third-order term.
3. The follower alone at 5 mA (50 units, rppd 1.64 um), M1 as designed:
   21.77 mW, S21 lowest 8.45 dB (1.0 dB down), IIP3 -0.58 dBm (0.83 dB
   down), NF 3.22 dB.

4. The core of cds_benefit attempt 18, drawn and extracted, where the
   layout script now draws any unit count: the follower cut from 70 to 60
   units (its bound, about twice the port's two-tone peak current), the bias
   network taken under 0.5 mA (one-finger replicas of the pair, the pMOS
   reference at a quarter of iref, trim legs of 12.5, 25 and 75 uA), stage 1
   at 1 mA. ``signoff sim signoff/kardis.toml power --corner
   tt,ss_hot,ss_cold,ff_cold`` gives 23.33 mW at tt (19.44 mA), and 20.5,
   19.3 and 26.5 mW at ss_hot, ss_cold and ff_cold. The split at tt, from
   the operating point of the same deck: M1 and M2 9.76 mA, the follower
   7.63 mA, stage 1 1.07 mA, the pair's pMOS 0.47 mA (its nMOS's 0.30 mA
   returns through X), the bias network 0.48 mA (0.51 mA at ff_cold).

The budget: M1 must stay near 10 mA on its 100 units for the low-Q gate and
its compressive a3 (design review C3), and the follower at its bound of
about twice the port's two-tone peak, 7.63 mA against a 3.4 to 3.7 mA peak
(C2); together they take 21.4 of the 23.3 mW. 15 mW asks for a new match
around a smaller M1 biased above its gm3 zero, and a follower that drives
50 ohm on half its current, under its bound. It stays in
``signoff/pending``.

fault-model (a circuit fault that moves a figure of the model)
--------------------------------------------------------------

The only row of the model that is met is iip3_mismatch (the model's IIP3,
mean - 3 sigma, at least -7 dBm, -1.15 dBm now), so the fault must pull the
model's IIP3 under -7 dBm. Each slip below ran through the model bench at tt
(``signoff sim signoff/kardis.toml model --corner tt``) after ``make size
layout``:

1. The pair's pMOS gate bias taken from VBN2: the model reads +3.08 dBm.
2. The pair's nMOS gate bias taken from VBP2: +3.55 dBm.
3. The VG1 replica drawn as two units, M1 at half its current: +4.52 dBm;
   as four units: -1.59 dBm, with the transistors at -5.24 dBm.
4. The trim leg of code 4 given the current of code 1's leg: -2.67 dBm
   (cancelled ratio 0.22), with the transistors at -4.65 dBm.

None of these moves the model under -7 dBm: every slip of the CDS path only
takes part of its benefit away, and the model's main path alone reads about
-1.7 dBm (slip 5's -3.01 dBm with its residual ratio of 1.35 taken out). The slips below were run the same way, on top of the unit
arrays:

5. The trim leg of code 4 drawn as 3 units instead of 28, the pair at 19 uA:
   the pair's third-order term turns and adds to M1's (residual ratio 1.35),
   and the model reads -3.01 dBm.
6. The VBN1 pMOS feed drawn as 3 units instead of 18: the layout script
   draws it, but the extraction finds VDD and VSS shorted, so no figure. The
   N1 replica drawn at N1's full five units gives the same kind of short
   (FBI to VDD); drawn as two units, N1 at 250 uA, the model reads
   -1.02 dBm.
7. The VG1 replica widened from one unit to ten while it still carries the
   bench current, so M1 runs at a tenth of its current, past its gm3 zero,
   and the CDS path adds to its third-order term: the model reads
   -10.46 dBm at tt (residual ratio 2.12, transistors -14.08 dBm), and the
   30-seed mismatch bench gives a mean of -9.12 dBm and a mean minus 3 sigma
   of -11.45 dBm, against -7 dBm
   (``signoff sim signoff/kardis.toml mismatch --corner tt``, 4.7 minutes
   on 8 cores). At eight units the model read -6.42 dBm.

Slip 7 is the fault ``m1_replica_widened`` of ``signoff/kardis.toml``
(``tests/faults/m1_replica_widened.patch``, with ``build = "make layout"``
so that the drawn core carries it), and it fails the row iip3_mismatch.

8. Slip 7 on the band redesign (M1 at 10 mA in 100 units, so the fault runs
   it at 1 mA) with the fit of model_agreement attempt 7: the 30-seed
   mismatch bench on the fault's copy gives the model -5.62 to -3.94 dBm and
   a mean minus 3 sigma of -6.20 dBm, against -7 dBm, so the fault is no
   longer caught (``signoff sim signoff/kardis.toml mismatch --corner tt``
   on the fault's copy, and ``.ci/run``). The transistors of the same seeds
   read -7.38 to -5.88 dBm, far nearer the row than the -14.08 dBm of the
   earlier circuit, and the model reads them 1.73 to 1.94 dB high. The fault
   stays as a listed miss in ``signoff/pending``.
9. Slip 7 with the fit of model_agreement attempt 8: the 30-seed mismatch
   bench on the fault's copy gives the model -7.06 to -5.63 dBm and a mean
   minus 3 sigma of -7.53 dBm against -7 dBm, so the fault is caught again;
   the transistors of the same seeds read -7.38 to -5.88 dBm, 0.25 to
   0.35 dB under the model (``signoff sim signoff/kardis.toml mismatch
   --corner tt`` on a copy of ce31717 with the patch applied and ``make
   layout`` run). Its row in ``signoff/pending`` is gone. The margin is
   0.53 dB: the fault runs M1 at 1 mA, where the transistors themselves sit
   near the row.
10. Slip 7 on the core of cds_benefit attempt 18, where N1 takes its gate
    bias from VG1 as M1 does, so the slip runs stage 1 at a tenth of its
    current with M1: in ``signoff run signoff/kardis.toml`` the fault's copy
    gives the model -3.58 to -1.92 dBm on the 30 seeds and a mean minus
    3 sigma of -3.63 dBm against -7 dBm, with the transistors within
    0.03 dB of it, so the fault is not caught. With the path cut to a tenth
    as well, the two paths' third-order terms fall together and the port
    keeps an IIP3 near -2.7 dBm. The fault stays as a listed miss in
    ``signoff/pending`` (``kardis:faults:m1_replica_widened``).

Slip 6 pointed at a weakness of the layout script, which drew the bias rows
only at the design's own counts. It now draws them at any count (``Layout
drew only the design's own counts`` in ``doc/design_notes.rst``), and slip 6
has not been run again since.
