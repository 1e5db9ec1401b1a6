Design failures
===============

Each failure met while building stoic-bias, with its cause and the fix that stands in the netlists or benches now.

Sink outputs 38% low at typical
-------------------------------

The first operating point of the whole macro gave 12.4 uA from every sink while its mirror device M1 carried 20 uA, and the supply currents did not sum to zero (30 uA missing). The kit's p-well to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``) on X was the cause, and the n-well diode on XS did the same. We first put it down to the diode itself not conserving current, but a lone diode between two voltage sources (area=400 pj=80, 4.7 V reverse bias, tt) reads 8.5 fA at both terminals, so that was wrong.

The failure needs the diode on a node that only transistor channels hold, as X is. ``tests/cases/well_diode_kcl.sp`` is one sink stack with ideal bias and the diode written as the kit asks (``XDW X VDDH sky130_fd_pr__model__parasitic__diode_pw2dn area=400 pj=80``). Its operating point puts X at 3.18 V instead of 0.40 V and breaks KCL by 56 uA, while the same deck with a 90 fF capacitor in its place is exact. A copy of the model with its series resistance set to zero gives the right answer as well. ngspice shows the model's rs as 9e-10 ohm and no value for its minr parameter, so nothing holds the series resistance at the 1 mohm floor that the model card asks for. We take the ill-conditioned internal node to be what breaks the solution. ``tests/test_well_diode.py`` runs the case both ways.

Fix: the well junctions under the cascodes were written as capacitors of the value the kit's diode model gives at 4.7 V reverse bias. Both stacks are now drawn, so their schematics hold kit devices only and their junctions come from the extraction (see below). The leakage that is left out is 0.25 nA for the sink's pocket at 125 C by the same case with the series resistance removed, which is 0.0013% of the output current.

Well junctions counted once
---------------------------

Magic extracts the p-well to deep n-well overlap under MC as a fixed capacitance of 120 aF/um2, the deep n-well and MCp's n-well to the substrate the same way, all with no diode and no leakage. Each junction is therefore counted once, and only in one place:

.. list-table::
   :header-rows: 1

   * - Junction
     - On the schematic
     - With the drawn branches
   * - MC p-well to deep n-well (X to VDDH)
     - not simulated on the schematic; the diagnostics bench, which runs on the schematic, reads DC figures only
     - Magic's fixed capacitance in the extraction of ``sink_stack`` (14.9 fF), which the swing, ratio and loop benches all use
   * - Deep n-well to substrate (VDDH to VSS)
     - not written (it sits on a supply)
     - Magic's fixed capacitance in the extraction
   * - MCp n-well to substrate (XS to VSS)
     - not simulated on the schematic
     - Magic's fixed capacitance in the extraction of ``source_stack`` (32.0 fF for 267 um2)
   * - Deep n-well tie's source and drain (X to VDDH)
     - ``XTIE`` with the junctions of its own p+ (1.0 fF at 4.7 V)
     - ``XTIE`` with the area and perimeter of all the p+ on X (10.7 fF)

Magic's fixed figure is low for the pocket. The kit's pw2dn diode gives 32.3 fF at 4.7 V for the pocket's area and perimeter (123.9 um2, 44.9 um), against the 14.9 fF that Magic extracts. Magic also hands the tie's source the area and perimeter of MC's p-tap body ring (12.2 um2, 85.5 um), which forms no junction, so the extraction carries 9.7 fF more than the drawn tie. On balance the extracted X is about 8 fF short. With 20 fF more from each X to VDDH in a copy of the sink_loop deck, the sink phase margin moved from 81.70 to 81.61 degrees at tt and from 79.85 to 79.76 degrees at sf_cold (``signoff sim signoff/stoic_bias.toml sink_loop`` at each corner, then ngspice on the copy). That agrees with a hand estimate of the X pole: MC's 274 uS against 20 fF costs about 0.08 degrees at the 3.1 MHz unity-gain frequency. For MCp's n-well, Magic's 32.0 fF agrees with the kit's pd2nw parasitic diode at 4.7 V (31.2 fF).

Leakage of the wells is in no netlist. Its size at 125 C is given above.

Deep n-well tie that LVS did not see
------------------------------------

In the first drawn ``sink_stack``, VDDH reached no schematic device. LVS therefore matched the pocket's n-well ring and deep n-well to anything, and with the strap between the OTA's n-well ring and the pocket's ring removed it still passed, while the extraction showed the deep n-well floating under MC's high-voltage drain.

We first tried the kit's p+ diode in an n-well (``sky130_fd_pr__diode_pd2nw_11v0``, which Magic extracts for an ``mvpdiode``) in the pocket's n-well ring with its anode on X. ``tests/cases/well_tie_kcl.sp`` puts it on X of one sink stack, where it breaks KCL by 0.027 uA at 5 uA of output (0.5%), like the pw2dn diode above. Its subcircuit sets the series resistance to 6e-10 ohm.

Fix: the tie is a small pfet (``XTIE``, W=1 L=1) in a bay of the pocket's n-well ring, held off with its gate and body on VDDH and its source and drain on X. Its p+ forms the same junction as the diode, the transistor keeps KCL exact in the same case, and LVS now compares the ring's net with VDDH. The planted fault ``tests/faults/sink_dnwell_strap_missing.patch`` leaves the strap out of the placed branch, and LVS of ``sink_branch`` fails on the tie's gate and body, which land on a net of their own.

Reference stuck at zero after power-up
--------------------------------------

With the 10 us supply ramp at typical, every output stayed below 5 pA. The start-up device injected current into N1, but the core cascodes take their gate voltage VB from the PMOS mirror, which carries no current in the zero state. With VB at 0 V the cascodes are off, and charging N1 alone never restarts the loop.

Fix: the start-up device XSI pulls the mirror gate P to VSS instead of into N1. That turns on the PMOS mirror, VB rises, and the loop starts. Once the core current flows, XSN pulls SU low and XSI turns off. The start-up row then reads 0 us at every corner for both ramps, and the planted fault that leaves XSI's drain unconnected makes it read the whole run (110 us and 1100 us).

Cascode figures read the impact-ionisation current as a loss
------------------------------------------------------------

The first ratio bench compared each 5 V cascode's ``[id]`` with the current of the mirror device below it and read -0.6% for the master B cascode at typical, although its body is on its own source. BSIM4's ``[id]`` in ngspice is the channel current only. The drain terminal also carries ``[isub]``, which the body tie returns into the mirror device. The bench now adds ``[isub]`` to the drain current, reads under 0.001% for every cascode, and prints ``isub_*_pct`` beside it. These figures have since moved to the diagnostics bench (``signoff/diagnostics.toml``), which keeps every block on its schematic so that the current the tie returns (0.6% for the master B cascode at typical) stays visible.

Sink mismatch over 1% at the slow cold corner
---------------------------------------------

With the mirror devices first sized at W=80 L=5 (400 um2, one instance for M1), the mismatch bench at ss_cold gave sink sigmas from 0.94% to 1.01%, so mismatch_sink3 missed the 1.0% limit. At -40 C that device runs in weak inversion with gm/ID near 17, so its V_T mismatch turns into current error at a high gain. A second try with four units of W=40 L=5 (800 um2) still read up to 1.01% (mismatch_sink2), because doubling the width at the same length only lowered the density and raised gm/ID again.

Fix: the sink-domain unit became W=40 L=10 nf=4 (four units, 1600 um2 per mirror device), which brings gm/ID at ss_cold down to about 13 and halves sigma V_T. The source-domain unit moved to W=80 L=10 nf=8 for the same reason. The largest sigma is now 0.58% for the sinks and 0.44% for the sources at ss_cold, with V_DSsat still below 0.15 V at the 0.3 V drain voltage.

Master array DRC at the tap ring's corners
------------------------------------------

The first drawing of the master array failed KLayout's licon.1, licon.3, ct.1 and ct.2 and Magic's mcon.1, mcon.2 and licon.1, all at the four corners of the substrate tap ring. The contact arrays of the top and bottom rows overlapped those of the side columns, which made cuts that were not rectangles and stood too close together. The side columns now stop one tap width plus 0.2 um short of each corner and leave the corners to the rows.

Sink ratio off by up to 1.5% once the sink branch was extracted
----------------------------------------------------------------

With the drawn sink branch in the whole macro, the ratio bench gave sink errors of -0.61% at ss_cold, +1.47% at sf_cold and -0.80% at fs_hot, against +0.08% to +0.09% on the schematic, so sink_ratio missed its 0.5% limit at three corners and at two crossings. At tt nothing moved. Magic extracts the drawn M1 as sixteen single 10 um fingers (nf=1), while the sink-domain reference in ``cross_domain`` was written as four W=40 nf=4 devices. The kit's corner models do not treat the two alike. In a deck of two devices at the same bias (V_GS 0.9 V, V_DS 0.3 V, 27 C) four nf=1 fingers carry 0.61% less current than one nf=4 device at ss and 0.53% more at ff, and the difference reaches 1.7% at fs and -40 C. The nfet_01v8 shows 0.1% between two fingers and one nf=2 device, but the master array's A and B units are both drawn, so they stay alike.

Fix: the sink-domain reference and the schematic of M1 are written finger by finger (W=10 L=10 nf=1, four fingers a unit), as the extraction sees M1. The ratio bench with the drawn cells is back to +0.057% to +0.093% over the five corners. LVS still matches, since parallel fingers are merged before sizes are compared.

The source side was written the same way before its array was drawn. In a deck of three
pfet_g5v0d10v5 forms at one bias (V_SG 1.3 V, V_SD 0.3 V, 27 C), one W=80 nf=8 device and eight
W=10 nf=1 fingers differ by 0.45% at sf and 0.14% at ff, and four W=20 fingers differ from both by
0.6 to 1%. The source-domain reference, every source mirror device and the transfer and VCN copies
on VGP are therefore all written and drawn as W=20 L=10 nf=1 fingers, four a unit.

Tap ring corners in the sink OTA
--------------------------------

Magic reported licon.7 (p-tap overlap of a p-tap contact under 0.12 um in one direction) eight times at the corners of the OTA load's tap ring, in ``sink_ota`` and again in ``sink_branch``. The ring rows' contacts started 0.10 um from the ring's ends. They now start at 0.15 um.

A short between a load dummy's gate bar and its neighbour was found by reading the drawing code before any check ran. The met1 that tied the dummy's bar to its outer strip also covered the next strip, which would have shorted MIRROR to VSS. Each dummy bar now joins its own outer strip only.

Branch layout DRC
-----------------

The first drawing of both branches had two findings. KLayout reported via2.1a at the sink OTA's output, where the placed branch put a via stack from met2 up to met4 over the via2 array that already took the output to the capacitor's met3 island. The two arrays overlapped and made cuts that were not squares. The branch now adds only a via3 there. Magic reported LU.3 in ``sink_ota``, because the middle of the tail's 20 um fingers was more than 15 um from the nearest n-tap. A tap row now runs across the input devices' ring between the pair and the tail, in both OTAs.

Bench faults
------------

These stopped a bench rather than the circuit and are kept here because each one looked like a circuit fault at first.

* The swing benches read ``v(vddh)`` for the top of the sweep, but their ``save`` line did not list it, so the sweep had no end point. Fixed by saving it.
* The startup bench computed its target current in the operating-point plot and read it after the transient, where that plot is no longer current. The values now pass through control variables.
* The startup bench used a measure for the last 1% crossing. In a dead reference there is no crossing, and the failed measure voided the run instead of giving a figure. The bench now takes the run length whenever the final current is outside 1%, and only measures a crossing that must exist.
* The startup bench's transient first began from the operating point at full supply, because ngspice uses a source's DC value for the transient's initial point. The supplies then dropped to 0 V at t = 0 and ramped back, which is not a power-up from zero. The power-up transients of the function, quiescent and startup benches now start from every node at 0 V (``uic``).
* The loop benches measured the unity-gain crossing inside a loop over branches and levels, where a failed measure would have kept the previous branch's value. Each crossing is now reset before it is measured, and a loop without one reads a margin of -180 degrees.
* The ratio, sink_swing and sink_loop benches probed devices inside the master array and the sink stack by name (``@m.xdut.xmaster.xa1...``). Once those cells are simulated from their extraction, whose devices are renumbered, ngspice reports no such device and the run is void. The benches of drawn cells now read port currents and node voltages only. The device figures (cascode currents, body ties, OTA headroom) are in ``benches/diagnostics.sp``, which runs in its own configuration with every block on its schematic.
* The absent-supply bench built its figures from vectors of an earlier transient, which the next transient had replaced ("vector ... is not available or has zero length"). Each case now prints its figures right after its own transient.
* Once the ratio bench read each branch's X and XS against XN and XP, the plain cascode's top had no such nets, and its sink_ratio and source_ratio rows read "not measured" at every corner. Those rows are stretch rows, so the run still ended in SIGNOFF PASS, and the datasheet's generator was the first to stop on the missing figure. The plain branches now take M1's and M1p's drains as ports, wired to X1..X4 and XS1..XS4 in the plain top as in the product, so the bench reads the plain design's drain offsets too (5.1 mV and 3.4 mV at tt).
* ``benches/datasheet.py`` read the commit for its record when the runs ended, so a run that started at abf6193 and ended an hour later was filed under a later commit. It now reads the commit when the runs start. The record of that run was corrected by hand in ``build/datasheet/run.txt``, since none of the benches or circuits that it runs changed in between.

Model line tilted by its own roll-off
-------------------------------------

The first fit of the model took the whole sweep of a branch's ratio against its output voltage
(0.02 V from its rail to the other rail) in one least-squares fit, with a compliance term of the
form x / (1 + x^n)^(1/n). That term approaches one only as a power of u, while the branch is flat
within 0.005% from 0.4 V on. The fit bent the line to follow the tail, gave the sink a slope of
-0.1%/V where the transistors show none, and missed the operating point at mid-domain by 0.106%,
which the bench checks and refused. Fix: the compliance term is now sign(u) tanh(|u/k|^n)^(1/n),
which reaches one within a few knees, and the line and the roll-off are fitted in turns, the line
on the flat part with the roll-off divided out. The fit's residual inside the range fell to a few
ppm at tt.

Block decks fifteen times slower under signoff
----------------------------------------------

The model's block decks took 3.7 s at tt when run by hand and 52 s under signoff. signoff's
start-up file sets ngspice's HSPICE compatibility mode (``ngbehavior=hsa``), in which every point
of a DC sweep of the beta reference needs gmin stepping to converge, so each point costs about as
much as an operating point. The mode also moves I_REF by 0.005% at tt, so the model bench keeps
signoff's start-up file in every deck, and the block and comparison sweeps were thinned instead
(0.02 V steps only through the roll-off, 0.1 V across the flat part). A corner now took about a
minute of simulation at tt and three at the cold corners.

With the OTA tail lines and the well line in the chain, the same decks took 3.5, 6 and 5 minutes
at ss_cold in a CI run on 8 busy cores, one after the other, and the model bench ran twice at
every corner (the row and the planted fault). ``.ci/run`` took 44 minutes and 160 CPU-minutes.
Fix: the block decks now run without the compatibility mode, side by side in folders of their
own. The reference deck at ss_cold took 27 s instead of 108 s on an idle core. Against the same
deck with the mode, I_REF moved by at most 0.015% and a sink's ratio by under 0.00004% (ss_cold,
every sweep point except the one at 0 V, where the current itself is zero). The comparison with
the macro still runs under signoff's start-up file, so the model is judged against signoff's own
simulation of the transistors. The model bench at ss_cold then took 1 minute 51 seconds.

Plain cascode source ratio from an uncascoded bias stack
--------------------------------------------------------

In the first bias of the plain cascode comparison, the four VGN copies that feed the VBP stack
had no cascode. At tt XS sat 17 mV below XP and the source ratio error read +0.175%, against
+0.068% now. The copies ran at a V_DS of about 3.5 V instead of the reference's 0.3 V, which gave
them about 5% more current through output conductance and impact ionisation. Fix: the copies are
cascoded from VBN. The VBN stack's own cascodes take their gate from a 1.25 uA helper branch
instead of VBP, because VBP there would close a loop through both stacks that can rest at zero
current.

Noise analysis aborted at every corner
--------------------------------------

The first noise bench stopped with "doAnalyses: Too many iterations without convergence",
although the operating point and the AC analysis of the same deck converged. Its input source
(VCORE) had no AC value. Fix: ``AC 1`` on VCORE in ``benches/noise.sp``, which only scales the
input-referred noise that the bench does not use.

Compliance bench of eight minutes at tt
---------------------------------------

Every point of a DC sweep of the whole macro falls back to gmin stepping under signoff's
start-up file (see the block decks above), about 0.3 s a point at tt and 1 s at the cold
corners. The first compliance deck swept the whole domain in 5 mV steps and took 8.5 minutes at
tt. Fix: 5 mV steps only over the volt next to each bank's own rail, 50 mV elsewhere.

Source return of the mirror arrays (L2)
---------------------------------------

When M1 was drawn inside each sink branch, all of its source current returned through the p-tap
ring's 0.34 um met1 to a 2 um VSS pin a third of the way along the ring, and the OTA's 5 uA
returned into the same ring. At 0.125 ohm/sq that gives a current-weighted source rise of 127 to
169 uV, and 225 to 324 uV at the far end, which is -0.14 to -0.23% of ratio at tt and ss. The
extraction is capacitance only, so no bench saw it. The figures are the hand estimate of the
review of the signed-off macro, row L2.

Fix: the references and the mirror devices now sit in two common-centroid arrays
(``sink_mirror`` and ``source_mirror``). Every source strip has a via stack into one met3 plane
(0.047 ohm/sq) over the whole array, and the plane's only supply point is a met4 pad at the
array's centre, where the cell's VSS (VDDH) pin sits. No other block returns current through it.
By hand, with 20 uA a device, the largest difference between two units' sources is about 4.3 uV
in ``sink_mirror`` (230.7 um x 49.3 um of plane) and 3.6 uV in ``source_mirror`` (230.7 um x
89.3 um), against 10 uV allowed. The working is written beside the code that draws the plane in
``layout/mirrors.py``. The extraction is still capacitance only, so the ratio rows of
``signoff run signoff/sink_mirror.toml`` and ``signoff run signoff/source_mirror.toml`` do not
see this drop either.

Mirror arrays too far from a tap (LU.2)
---------------------------------------

The first drawing of ``sink_mirror`` had its four rows inside one p-tap ring and nothing between
them. Magic reported 38 places on the two middle rows where the n-diffusion lay 15 um or more from
a p-tap (LU.2). A tap strip now runs between every two rows, 0.85 um from each, and the source
array has the same n-tap strips. Every row therefore sees a tap on both sides, as the outer rows
see the ring.

Model comparison that could not fail
------------------------------------

The first comparison of the model with the macro ran the macro at the corner's own supplies and
temperature, at output settings that the fit's sweep already held, with the same loads. The
shared bias lines carry no DC current, so the four branches of a bank in the macro sat at
exactly the operating point of the one branch in the fit deck. At ff_hot SINK1 differed from the
fit data by 8e-6 % at every shared point, and ``iout_error_pct`` (0.0269%) was the fit's own
residual (0.0270%). No supply or temperature term was ever compared with transistors. Fix:
``model/conditions.py`` places the comparison between the fit's points, at three combinations of
core supply, high supply and temperature near the corner and five settings that move both banks
together, and ``tests/test_model_conditions.py`` fails if any of them lies on a fitted value.
The model met 0.5% there without change (0.059% at ff_hot, the worst corner).

Overdrive figures read at the setting instead of the pin
---------------------------------------------------------

The overdrive bench set its ideal source 0.3 V past a rail behind the predriver's 1 k. The reversed
current then dropped a tenth of a volt across the resistor, so the pin reached only about -0.2 V
(sink) and VDDH + 0.21 V (source), where 96 to 114 uA already flowed, and the datasheet said that
the currents inside the rating stay small. Fix: the bench sweeps the setting well past the rail
and reads each current where the pin itself reaches 0, 0.1, 0.2 and 0.3 V past it. The rating
stays at 0.3 V past either rail, and the datasheet now quotes the current there (up to 237 uA out
of a sink at sf_cold).

Model reversal past its own rail taken as modelled
--------------------------------------------------

The model's compliance term is odd in u, and its description said that an output pulled past its
own rail reverses smoothly. The transistors conduct far harder there: at tt a sink 0.2 V below VSS
gives -93 uA, the model -19 uA. Fix: the model's valid range is stated as the own rail to 0.3 V
past the other rail, ``tests/test_model_range.py`` checks both edges against the overdrive run,
and ``model/sweeps.py`` refuses a load sweep outside it.

Source rows labelled as extracted
---------------------------------

The characteristics generator gave every transistor row the label "drawn cells extracted",
including the source rows, whose branches were simulated from their schematics. Fix:
``doc/characteristics.py`` builds each label from the configuration and the top level, naming
the extracted and the schematic blocks that the row's outputs see.

Swing sweeps of seven minutes a corner
--------------------------------------

With the mirror arrays written finger by finger and extracted, the macro holds about three times
as many transistors as before, and a run of every configuration took about three quarters of an
hour on 8 cores. Most of it went to the sink_swing, source_swing and diagnostics benches (up to
420 s a corner for sink_swing at ss_cold). Under signoff's start-up file ngspice runs in HSPICE
compatibility mode, in which a ``.dc`` sweep solves every point from scratch with gmin stepping
instead of starting from the last point. Raising the iteration limit (``itl2`` up to 1000)
changed nothing.

Fix: the three benches sweep their ranges as a slow transient ramp of the same setting source
(100 s a volt, a step of at most 20 mV, Gear integration), in which each point starts from the
last. The 2 pF loads then carry 1e-9 of the output current. Each ramp checks that it reached the
end of its range and prints an error otherwise. At tt the sink figure moved from 0.000505% to
0.000512% and the source figure from 0.00164% to 0.00166%, well inside the solver's own
tolerance (reltol 1e-5, that is 0.001%), and ramps of 10 and 1000 s a volt gave the sink
0.000513% and 0.000512%. sink_swing at tt took 239 s in a full run of
``signoff/stoic_bias.toml`` and now takes 4 s (``signoff sim`` at tt). The compliance and overdrive benches of the datasheet still use ``.dc`` with the
sweeps thinned as described above.

VDDH ripple paths
-----------------

The outputs carried about twice the plain cascode's current per volt of VDDH ripple from 10 kHz to
1 MHz (0.363 uA/V into a sink and 0.287 uA/V into a source at 100 kHz, tt, schematic). Each output
follows its domain's gate line, so we read the ripple on VGN, VGP, XN, XP and X1 in an ``.ac`` deck
and took one suspect out at a time on copies of the schematic, feeding it from an ideal copy of its
node or moving its load. The copies and the deck stayed outside the project. Figures at tt, in
uA/V into a sink and a source:

.. list-table::
   :header-rows: 1

   * - Copy
     - Sink 100 kHz
     - Source 100 kHz
     - Sink 1 MHz
     - Source 1 MHz
   * - As it stood
     - 0.363
     - 0.287
     - 2.44
     - 1.90
   * - Sink OTA tails on an ideal copy of VGP
     - 0.328
     - 0.252
     - 2.39
     - 1.84
   * - Source OTA tails on an ideal copy of VGN
     - 0.339
     - 0.287
     - 2.36
     - 1.90
   * - Sink OTA pairs' n-well on a quiet 5.0 V
     - 0.336
     - 0.294
     - 2.21
     - 1.94
   * - VGP and XP wire loads on VDDH instead of VSS
     - 0.176
     - 0.100
     - 1.32
     - 0.71
   * - All of the above, with real tail lines, the VWN stack and the narrower MCp
     - 0.084
     - 0.060
     - 0.77
     - 0.48

VGN moved 1.68 mV per volt of VDDH at 100 kHz, and 1.3 mV of that came through the transfer copy
from VGP, which moved 1.39 mV against VDDH. The 150 fF estimated on each of VGP and XP was written
to VSS, so VDDH ripple drove about 94 nA/V through each into the source-domain reference, and every
output followed. Those wires run in the source domain, so they are to be routed over an n-well on
VDDH, and the estimates now sit on VDDH (the XS wires too). The OTA changes then halve what is
left.

Fix: the wire loads as above, with the routing in ``signoff/pending`` until the top is drawn; a
tail line for each domain's OTAs (a diode fed through a cascoded copy, 10 uA in all); the sink
OTA pairs in an n-well held at 3.4 to 4.0 V by three diodes from VSS (1.25 uA), which keeps the
OTA's reach (0.34 V of headroom at fs_hot, where a well on COMMON had left -0.07 V). The
source OTAs' pairs sit on the substrate at XP, and an ideal copy of XP at their inputs would
halve the source figure again (0.060 to 0.028 uA/V). That path is still open. The plain design,
which shares cross_domain and has its own VBP line written to VDDH too, reads 0.014 and 0.055
uA/V at 100 kHz with the same loads, lower than the product, and ``signoff/pending`` says so.

One clipping output
-------------------

With sink 1 and source 1 driven 0.1 V from their own rails, sink 2 moved by about -13% on the
overload edge and +17% on the release edge at tt, and source 2 by about 6%. The clipped output's
cascode loses saturation, its OTA drives the cascode gate to the rail, X follows the pin, and the
mirror device M1 goes into triode, so its gate takes about 0.5 pC from the shared line. The
crosstalk rows ask for 2% at the peak and 0.1% within 2 us of each edge. Five tries were made
with the crosstalk deck on copies of the schematic at tt. None is in the netlists.

1. A resistor between the gate line and each mirror device's gate (ideal resistors on both
   domains). 200 kohm gave 1.1% at the peak but 4.7 us to 0.1%, and 500 kohm 0.6% and 8.5 us.
   The resistor slows the same charge down rather than removing it, so the peak and the settling
   rows pull against each other, and no value meets both.
2. A detector on the pin (a small device from OUT, gate on VCN, that pulls a node low once the pin
   falls below about 0.45 V) switching on a follower that holds X at XN + 0.1 V. The follower
   held X, but the OTA still drove the cascode gate high, so the cascode passed the follower's
   current to the pin and X fell to 0.16 V. Sink 2 moved by 25%.
3. The same detector with a follower at XN - 0.06 V and a two-device inverter that pulls the
   cascode gate to VSS while the pin clips, released before the follower so that the OTA takes
   the cascode back first. The release edge then moved sink 2 by 0.25% and source 2 by 0.07%,
   but the overload edge still moved them by 16% and 17%: on a 100 ns edge the detector trips
   only about 6 ns before the cascode leaves saturation, and X has already fallen.

A fourth try moved the follower off X while idle. Idle followers sat with their channels
inverted, so a bump on their shared gate line (up to 73 mV when one of them switched on) reached
every other X through their gate capacitance, and sink 2 moved by 20%. With each follower fed
from VDDH and joined to X through a pass device, the other branches no longer saw the bump, but
the switching follower pulled its gate line down by 130 mV (a 5 uA replica stack against about
5 pF of gates), X fell to 0.13 V, and sink 2 still moved by 7.5% on the overload edge. A
0.5 uA idle current through each follower cut the dip to 84 mV, but X still fell to 0.16 V
(6.0% on sink 2), and the slow release of the follower, which has to wait for the OTA to take
the cascode back, moved sink 2 by 8% about 2 us after the release edge.

A fifth try left X alone and cut the clipped mirror device off the line instead: the same
detector drives a pass device between the gate line and that output's mirror gates, which opens
while the pin clips, so the clipped M1 keeps its own gate charge, and closes again about 0.6 us
after the release, once M1 is back in saturation with the same gate voltage. Sink 2 then moved
by 5.5% and source 2 by 1.3%. Most of what was left came through XN, which dipped by 37 mV as
the clipped branch's OTA pair steered fully, and input pairs of a quarter the size (W=1.25 um
fingers) brought sink 2 to 3.5%. This is the most promising route, but it needs each mirror
device's gate brought out of the drawn arrays, a pass device and detector drawn in each branch,
and the smaller pairs checked for the OTA's reach, so it was not taken further here.

The row stays in ``signoff/pending`` with the figure of the macro as built (17.5% at tt, 20.1%
at ss_cold).

A missed row stops the typical run
----------------------------------

``signoff sim`` ends with exit 1 both for a run that could not measure its rows and for a row
that was measured and missed. Once the crosstalk row was in the configuration and missed,
``make typical`` stopped at the crosstalk bench and never ran the benches after it, and
``benches/datasheet.py`` threw away every crosstalk run. Fix: ``make typical`` runs every bench
and names at the end those that missed a row or failed, and then fails. ``benches/datasheet.py``
keeps a run that exited 1 only when signoff's table shows every row measured, with at least one
missed and the rest met.

The plain comparison's binding row (quiescent current within 5% of the product's) missed at the
same time, at 153.0 uA against 135.2 to 149.4 uA, because both designs share cross_domain and
the plain design now carries the new tail and well lines unused. Fix: the window is centred on the
product's new 152.0 uA, still 5% wide, and ``signoff/plain_cascode.toml`` says why.

Set B's code steps
------------------

The first cut of set B switched each group through a replica line before it joined the real gate line, and its sink OTAs had a well line of their own (VWNB, as set A's VWN). A PSINK1 and PSRC1 step from k = 1 to 15 (``benches/prog_step.sp`` at tt, whole macro on its schematic) moved PSINK2 by 7.7% and every set A sink by 1.07%. The mixed-signal register bench saw the same thing, 2.26% on set A when one frame stepped PSINK1 from 4 to 15. Node traces over the step showed set B's reference drains XNB and XPB kicked by 12 to 15 mV. The culprit was the OTA of the stepped output, which slews when fourteen units join its X node, and pushes its input pair's gate charge into the reference drain that all OTAs of the domain use as their input. The reference cascodes then carried that charge in two directions. Through their C_gs it reached set A's VCN and VCP (7 to 9 mV) and from there set A's XN and XP, and through the diode loop it reached VGNB and VGPB, which moved the other output of the line.

We made three tries, each run with the same bench (the third at every corner):

1. Set B's cascodes on bias lines of their own (VCNB, VCPB, built as VCN and VCP) and 2 pF on XNB and XPB. VGN then moved by 0.1 mV instead of 0.6 mV and set A by 0.18%, but PSINK2 moved by 9.2%. A capacitor on the reference drain only spreads the charge in time, and the cascode still conveys all of it to the gate line.
2. On top of the first try: every set B OTA takes its input from a filtered copy of the reference drain (XNF and XPF, 100 k and 2 pF), so the charge goes back out of the pair before it reaches the reference. The set B sink OTAs' wells sit on VDDH instead of a diode line that the stepped OTA's well moved by 100 mV. The group switches' ON pairs are weak (about 80 k for the sinks and 60 k for the sources), so the charge that the replica leaves reaches the line slowly enough for the reference loop to follow. The sixteen turn-on delays run from a bias line of their own (VDB) instead of VTNB, which their drains moved by 15 mV. At tt every step row was met (PSINK2 and PSRC2 moved by 1.22% at most, set A by 0.29%), but at fs_hot PSINK2 was still 0.115% off 5 us after the 0 to 15 step, against 0.1%, and the stepped output took 4.85 us to settle. At 125 C the weak pair was still passing charge to VGNB.
3. What is in the netlists now: the ON pairs at half that resistance (about 40 k and 30 k), and the sink replica's follower and its matching diode at L=4 instead of 1, which takes the replica's offset against VGNB from +1.8 mV to -1.1 mV at tt (drain-induced barrier lowering between the follower at VDDH and its diode; the source replica is within 0.2 mV). Every step row is met at every corner: the stepped outputs settle within 1% in 2.89 us at most (fs_hot), PSINK2 and PSRC2 move by 3.48% at most and by 0.019% after 5 us, set A moves by 0.154% at most (ss_cold) and by 0.00002% after 5 us, and the control windows read 0.0001% at most. The mixed-signal register bench now reads 0.108% on set A at tt (its row register_step_set_a, binding since).

The set B sink OTAs lose nothing by the VDDH well, because no row asks for set B's supply rejection, and the gate drive that the well adds is headroom (0.76 V at k = 15 at tt in ``benches/prog_diagnostics.sp``).

Operating points with set B
---------------------------

Every operating point of the macro with set B's switches fell back to a transient operating point at the configuration's gmin of 1e-15 S, after dynamic gmin stepping, true gmin stepping and source stepping had all failed, and took about 45 s each. The two halves of each switch pair leave their middle node floating when both are off, and nothing but gmin holds it. Set B's DC benches (``prog_ratio``, ``prog_loop``, ``prog_mismatch``, ``prog_diagnostics``) set gmin to 1e-12 S in the deck, which converges in about 5 s and puts at most a few pA on any node. They also drive the switches' 5 V inputs themselves (``stoic_bias_b``), so no level shifter latch is left to an operating point.

The enable's clamps did the same to set A's diagnostics bench, whose ramps start from a fresh operating point: at sf_cold the operating point failed outright, transient fallback included, with every row unmeasured. Taking out one device at a time on copies of the schematic, only the VB clamp mattered (with it, every try failed, without it the run passed; the N1 clamp, the series switch and the P pull-up each made no difference). VB needs no clamp, since with P at VDD the cascode bias device MPB is off and MNB's diode takes VB down, while the N1 clamp already stops the core. The VB clamp is out, and EN low now holds SU and N1 at VSS and P at VDD.

The code step bench met the same trap when it was moved from a power-up to an operating point to save CI time. At the configuration's gmin every stepping method failed at tt, under ngspice's Sparse solver and under KLU alike, and ngspice fell back to a transient operating point without stopping. Every row was still met, but the control window with no step read 0.0009% on PSINK2, against 0.00012% at most from the power-up (limit 0.002%), because the fallback's state was not quite settled. The deck now sets gmin to 1e-12 S as set B's DC decks do; the operating point converges by dynamic gmin stepping, and over the 15 us window with no step no output moves by more than 0.000001% at tt.


The ratio bench of set B met it the other way round. With every configuration sent straight to gmin stepping (noopiter, for CI time), the first operating point of ``benches/prog_ratio.sp`` at sf_cold failed every stepping method and took the transient fallback, which signoff noted in the CI run at commit dfb216a; its figures moved only in the off current (0.016 nA in place of 0.0038 nA). Without noopiter, the failed first Newton attempt leaves a starting point from which true gmin stepping converges. The deck now sets ``noopiter=0`` and every operating point converges at sf_cold.

The register's flow in CI
-------------------------

The register's flow passed every row when its benches ran through ``signoff sim``, and stopped in its first CI run (commit 4ad04b1) with "No rule to make target ... 2_1_floorplan.sdc". ``make test`` runs pytest and the configurations under ``make -j``, and its flags reached OpenROAD-flow-scripts' own make through the environment, which then ran its stages out of order. ``rtl/flow.sh`` now unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls the flow, and the next CI run (commit 3791c90) passed every register row.

The gate-level run of the routed register first used the kit's cell models with a 1 ns unit delay, which only the flip-flops take. Its reset case reads PCODE 1 ns after RSTN falls, the same time step in which the flip-flops change, so it read the old code and failed. The models now run without unit delay, as the tool notes give them, so the run checks the routed logic and the flow's STA gives the timing (RSTN to PCODE 2.52 ns at the slow corner).
