.. ==============================================================================
.. design_failures.rst         Design failures met and their fixes
.. ==============================================================================

====================================
1.5-bit Front Stage: Design Failures
====================================

1. Failures
===========

Each entry gives what failed, its cause and the fix that was kept. Every
figure is from the schematic, in `signoff sim` runs of the bench named in the
entry, or in design runs of single blocks that were made in private run
folders and are not committed.

1.1 Low opamp gain in the first cut
-----------------------------------

The first opamp reached 37 dB of DC gain at tt in the open-loop design runs,
far below the 62 dB target, because the output mirrors and sources ran at
minimum length. All output-stack devices were lengthened to L = 1 um, which
gave 54.5 dB at tt and 50.4 dB at slow in the same runs. The shortfall against
62 dB is still open, while gain_error is met at every corner.

1.2 Residue driven to the rail
------------------------------

The first whole-stage transfer run drove the residue to about +1.5 V in every
amplification phase, whatever the input. The stage netlist tied the opamp's
non-inverting input to xp, while Cf of the xp side flips to voutp, so the loop
was positive. The opamp's non-inverting input now connects to xn and its
inverting input to xp.

1.3 Positive common-mode loop through X
---------------------------------------

The cmloop bench read a low-frequency loop phase of 180 deg at tt. In
amplification X is charge-held and follows the output common mode through Cf,
a higher X raises the tail current through the output conductance of M0, the
M3 currents fall and the output common mode rises. That inner loop had a gain
of about 8, larger than the CMFB loop. A cascode (M0C, on nb_casc) was added to
the tail, and the input pair was widened to 80/0.3 um so that its lower VGS
leaves the cascode room. The cmloop bench then read 93 deg of phase margin at
tt and 87 deg at slow.

1.4 Bootstrap recharge leakage
------------------------------

At fast the recharge PMOS of each bootstrap, with its gate at its source,
leaked 0.54 uA at minimum length and the switch gate drooped 36 mV in one
phase, in the sampler's design runs. It was lengthened to 0.8 um, which left
1.4 mV of droop there.

1.5 AC-bench search trapped by clipped outputs
----------------------------------------------

The first DC search of the static phase-2 circuit stepped the X difference and
the cmc level together. Early coarse steps clipped one output, so the
common-mode decision was wrong and the search excluded the true cmc level for
good (output common mode 470 mV off at fast). The search now settles the X
difference for every trial cmc level before it judges the common mode.

1.6 Output common mode settled off vcm
--------------------------------------

The transfer bench's prelude settled 7.7 mV above vcm at tt, and a design run
with the cmc loop of the static phase-2 circuit broken put the balance 27 mV
off at fast. The switched-capacitor CMFB settles with cmc minus the output common mode
equal to pb_out minus vcm, while the opamp holds cmc at its own balance level,
so any offset between that level and pb_out appears one for one at the output.
pb_out came from a PMOS diode fed by a scaled mirror current, which tracked the
output sink current only at tt. pb_out is now made by a one-finger replica of
the opamp half and its output branch, whose PMOS source is the diode, so it is
the gate level at which the output sources carry exactly the sink current. The
replica source is 1.8% wider than one output finger to centre the slow and fast
corners, and the CMFB sense and refresh capacitors became 50 fF and 100 fF for
faster settling (they were changed again later, see 1.8 and 1.9).

1.7 Flip gate not held in the fast loop bench
---------------------------------------------

At fast the static phase-2 circuit left the flip-switch gate 15% below its
output plus vdd, so the loop bench refused to measure. The bootstrap's devices
leak about 14 nA at 105 C (the loop bench's flip_tie_na at fast), which a 1 GOhm tie at the bare target level cannot
supply. The bench now moves each bootstrap tie by a secant step until the held
gate sits at its output plus vdd, and prints the voltage across the flip tie.

1.8 Common-mode loop held back by the M7 gates
----------------------------------------------

The cmloop bench read 13.0 MHz at tt on the first cut. Raising the sense and
refresh capacitors to 0.2 and 0.4 pF a side gave 16.4 MHz at slow, and
shortening M7 alone (L 0.5, half the width) gave 18.9 MHz at slow, in
`signoff sim` runs of private copies of the project. At slow the refresh gates
barely conduct at the loop's frequencies, so the refresh capacitors did not
join the sense divider, and the larger capacitors loaded the outputs. Both
changes together, with 0.1 and 0.2 pF, gave 35.5 MHz at slow with the
differential loop still at 98 MHz there.

1.9 Prelude not settled with larger refresh capacitors
------------------------------------------------------

With 0.2 and 0.4 pF and the first refresh gates (1 and 2 um), the transfer
bench ended its prelude 57 mV from vcm at slow, because each period moved the
common mode by only about 9%. The 0.2 and 0.4 pF pair also gave 1.16% of gain
error at slow. The refresh gates were widened four times and the pair set to
0.1 and 0.2 pF, which settled the prelude to 0.5 mV and gave 0.70% at slow
(private-copy runs of the transfer bench).

1.10 Output stage held off by pb_casc after the rail ramp
---------------------------------------------------------

The cmstart bench took 23 periods at slow. A saved record of the run showed
the outputs at ground for ten periods after the rail was up, with the PMOS
cascode source s8p at the rail: pb_casc came from a 5 uA diode that drives the
gates of both 800 um cascodes, about 13 pF, and took about 1 us to fall to its
level. The pb_casc generator now carries four times the current, and the
bench read 2, 5 and 3 periods at tt, slow and fast (private-copy runs).

1.11 Bootstrap bottom plate below ground
----------------------------------------

The first stress run gave 349 mV above the rail at tt. When a boost started,
the boost switch's gate charge was dumped through MB7 into the bottom plate
while MB1 (1 um) released it, and the plate fell 0.35 V below ground, which
put the gate-at-rail devices MB7 and MB8 0.35 V over the rail. Releasing MB1
through an RC alone brought this to about 0.2 V. The gate of the boost switch
now discharges to ground through MB7S, and MB1 (8 um) holds the plate until
the boost switch has closed.

1.12 Discharge cascode over the rail at slow
--------------------------------------------

In single-cell runs of the first sampler at ss, -40 C and 1.35 V, the gate
discharge cascode MB3C saw 440 mV over the rail when MB3 pulled its source
down while the gate was still boosted. Grounding the bottom plate first, so
that the gate falls with the boost capacitor by the input level, and a boost of
about 0.84 vdd (0.17 pF) keep it within the rail.

1.13 Edge overshoot in the clock chains
---------------------------------------

Inverters with 0.6 um devices driven by the fast ph1 edge pushed their outputs
0.23 V past the rail by channel charge, and the bench's kit clock buffers
overshoot by about 52 mV at tt. The chains now use minimum-size devices with
small MIM loads on every node, and the clock and select inputs enter through
RC filters.

1.14 Input switches opening after ph2 in an intermediate sampler
----------------------------------------------------------------

One intermediate sampler with the slow, loaded chains still met gain_error at
slow, but its input switches opened 3.4 ns after ph1 fell at slow, after ph2
had risen. The control was restructured so that the bottom-plate ground and
the boost switch are set from chain taps two stages apart; the input switches
now open 2.2 ns after ph1 falls at slow, before the DAC switches close.

1.15 Common-mode phase margin read as 428 deg
---------------------------------------------

At fast the cmloop bench printed a phase margin of 428 deg, because the
unwrapped phase started at +360 deg. The loop benches now take the phase from
the low-frequency branch, so a start at +360 reads as zero and a start at
180 deg (positive feedback) still fails.

1.16 Sampler stress missed at two crossings
-------------------------------------------

The first crossing run of the repaired sampler met every row but
sampler_stress, which read 63.9 mV at sf, -40 C, 1.35 V and 109.8 mV at ff,
-40 C, 1.95 V. At sf the boost switch MB5 (2 um) could not carry the gate down
as fast as MB1 pulled the bottom plate, so the gate stood 1.41 V over the
plate. At ff and 1.95 V the strong bottom-plate switch MB4 pulled the output
towards ground through MB1 while the flip switch was still closed, which
dragged X and the floating Cs bottom plates 0.11 V below ground under the
DAC switch gates. MB5 became 4 um and MB4 0.42/0.5 um, and the stress bench
then read 32.5 and 37.9 mV at those crossings and 40.3, 33.4 and 46.9 mV at
tt, slow and fast (private-copy runs).

1.17 Loop benches holding the flip gate at a full vdd boost
-----------------------------------------------------------

After the boost capacitor shrank to 0.17 pF, the static phase-2 search still
aimed every held gate at its output plus vdd, which made the flip switch
stronger in the loop benches than in operation. The search now takes the
boost from one phase-2 edge of the same circuit (0.81 vdd at tt).

1.18 Drawn devices in other model bins
--------------------------------------

The first drawn opamp split M2 into four 7 um fingers and M0 into ten 4 um
fingers, and the first drawn bias split the replica and mirror devices M3Y,
M3Z, M3W, M4R, M0WC and M5R into two 3 um fingers, M1Z into two 4 um fingers,
M6R into three 4.75 um fingers and M8R into eight 5 um fingers. LVS passed,
because it merges parallel devices and compares summed widths, but the kit's
models are binned by finger width, so the drawn devices ran at other
thresholds than the schematic's. At slow the drawn opamp read 55.5 dB of loop
gain and 68.6 deg of phase margin, against 49.6 dB and 77.5 deg with the
schematic's finger widths (loop bench, private runs), and with the drawn bias the
transfer bench refused to measure because the output common mode settled
17.1, 10.4 and 15.9 mV below vcm at tt, slow and fast (5 mV is the bench's
limit; the schematic gives 1.2, 0.7 and 2.4 mV). Every drawn device now keeps
its schematic finger width. M6 (28 um) and M8 (40 um) of the opamp are drawn
as 14 and 25 um fingers, which lie in the same bin of pfet_01v8_lvt (7 um and
wider). The transfer bench at tt then read 3.3 mV (private run).

1.19 Output and mirror wiring in the first drawn opamp
------------------------------------------------------

The first drawn opamp carried 214 fF of wiring on each output, 286 fF on s8p
and s8n and 100 fF on d1a and d1b, and the loop bench on it gave phase margins
of 70.3, 68.6 and 69.5 deg at tt, slow and fast against 76.0, 79.5 and 72.7 deg
on the schematic (signoff run of signoff/opamp.toml). The metal2 bands over M8
were cut from 11.7 to 2 um, and the mirror gates were given contacts on the top
side only with no metal2 gate strap. Outputs then carried 155 fF, s8 205 fF
and d1 76 fF, and the phase margins became 74.7, 78.5 and 71.2 deg.

1.20 DRC of the first drawn cells
---------------------------------

Guard rings with contacts on all four sides crowded the ring corners (KLayout
ct.2 and m1.1, Magic mcon.2 and met1.1, about 120 each), so the rings carry
contacts on the top and bottom sides only. A 0.26 um via1 stands out of the
kit's 0.23 um source, drain and gate strips (via.5a), so metal1 is painted
over each via first. In the bias, the ring of RC overlapped the ring of MC1
with contact rows out of line (licon.2); RC moved 0.6 um away with its own
ring tied to vss.

1.21 Extracted benches four times slower than the schematic
-----------------------------------------------------------

Magic writes one device a finger, so the drawn opamp came out as 322
transistors against the schematic's 18, and the loop bench, which holds two
opamps, took 17 CPU-minutes at tt against 4 on the schematic. With the loop,
cmloop and noise benches and the loop_ugf fault at that cost, CI would have
run well past its 30-minute aim. The simulated netlist of each drawn block is
now its extraction with the parallel fingers merged into m devices
(scripts/merge_parallel.py), which keeps every wiring capacitor and the sums of
the junction areas and perimeters. The loop bench at tt then read 74.73 deg
and 109.1 MHz against 74.72 deg and 109.2 MHz on the unmerged extraction, in
about a quarter of the time (signoff/opamp.toml, private runs).

1.22 Model settling from two poles
----------------------------------

The model's first settling term took two poles placed by the measured loop
gain, UGF and phase margin, with the output's rate limited to the measured
slew rate. It read 0.239% at tt against the stage's 0.243%, but 0.334% at
slow against 0.710%, 0.38 pp apart where model_agreement allows 0.3. At slow
the loop's gain-bandwidth product rises from 157 MHz at 1 MHz to 179 MHz at
30 MHz, so pole-zero pairs leave a slow settling tail that two poles cannot
have, and the stage's transfer at slow with the phases made twice as long read
0.346%, close to the static error alone. Three models were tried, each on the
model bench at tt and slow in private run folders (`signoff sim` on a copy of
the configuration, extracted opamp, CMFB and bias).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Settling term
     - tt (model / stage)
     - slow (model / stage)
     - worst difference
   * - two poles from T0, UGF and phase margin, slew-limited
     - 0.239 / 0.243
     - 0.334 / 0.710
     - 0.38 pp
   * - the same with one pole-zero pair fitted to the measured loop below UGF
     - 0.266 / 0.243
     - 1.094 / 0.710
     - 0.38 pp
   * - the closed loop's step response from the measured loop gain, after slewing
     - 0.239 / 0.243
     - 0.672 / 0.710
     - 0.04 pp

The third is the model. A single fitted pair could not follow a spread of
pairs between about 0.3 and 30 MHz, while the measured loop gives the tail
directly (0.42% left at 23 ns at slow).

1.23 Slower selects after the code rule changed
-----------------------------------------------

The code register first counted a comparator as high from its q rail alone.
When the code was made to follow the same decided rails as the selects,
synthesis shared one decision gate a comparator between the code and the
selects and drove the selects from nor2_1 and and2_0 gates instead of one
and3b_1 each. The DAC switches then closed later at slow, and the stage's
gain error at slow rose from 0.624% to 0.710% (model bench, private run),
within the row's 1.0%. With the final rule, in which every state other than
q = 1, qb = 0 counts as low (DR-28), the selects come from nor2_1 and and2_0
gates behind one nand2b_1 a comparator, and the sign-off run reads 0.719%. The lpflow cells that synthesis also picked are
excluded in flow/synth.ys, because the stage has one supply domain.

1.24 Clock-tree buffers ahead of the selects
--------------------------------------------

The kit's stock flow built a clock tree from the ph2 port that put two levels
of buffers, about 0.85 ns at slow, ahead of the four select gates, because ph2
is also their data input. The falling select then missed the 2.0 ns budget
before ph1 rises by about 0.2 ns. A first set-up allowed 2.5 ns, which would
have let a select overlap ph1 by 0.1 ns at slow, and was not kept. A hook
after the clock-tree step (flow/post_cts.tcl) now removes the buffers between
the port and the select gates, keeps the registers' tree and repairs the
placement. The worst select slack at slow became +0.51 ns. A first version of the
hook called the flow's buffer removal with an empty list, which removes every
buffer in the design, so the hook now stops when it finds no buffer there.

1.25 Floating plate in the first model fault
--------------------------------------------

The first planted fault for the model's row left the wire stub of one p-side
flip capacitor unit out, so that unit's plate floated. With the plate on no
DC path, the static phase-2 search of the model deck ended with the outputs
633 mV below vcm and the flip gates unboosted, so the model bench stopped,
and a bench that stops catches nothing. The slip kept instead places that
unit at the boost capacitors' size, 9 x 9 um, which the circuit can still
settle and the model reads from the netlist.

1.26 Level memory at slow
-------------------------

The transfer bench steps its 25 levels upward, so each residue starts close
to the one before. With the same levels interleaved in sign (`make
transfer-order`, extracted opamp, CMFB and bias, 2026-12-21) the gain error
reads 0.243%, 1.023% and 0.253% at tt, slow and fast, against 0.243%, 0.719%
and 0.252% in ascending order, so at slow the stage misses the 1.0% limit for
that input. At slow the output is kicked in ph1 and relaxes with about 8 ns,
so ph2 starts from up to 0.17 V of the previous residue with its sign
reversed, and the loop's slow pole-zero pairs (section 1.22) carry that start
into the settled residue. At tt the output is back at vcm 12 ns into ph1.

Two repairs were tried on the whole stage at slow in private runs (`signoff
sim` of both orders with a modified sampler netlist). Output reset switches
four times wider (NMOS 8 um, PMOS 16 um) gave 0.951% interleaved and 0.732%
ascending, but raised the output common mode left at the end of the transfer
prelude at tt from 3.2 mV to 4.1 mV against the bench's 5 mV, and the PMOS
gates load ph1_b, the net that sequences the bottom-plate switches. The NMOS
alone four times wider gave 0.975% and the same 4.1 mV. Neither was kept: the
start is set by the amplifier's own relaxation in ph1, not by the reset
switches alone, and the repair belongs with the loop's pole-zero pairs in the
opamp. The transfer bench's memory block (section 1.27) replaced the
interleaved order, which could not show memory carried by a node that both
halves share, and sections 1.27 to 1.30 give the cause and the mends tried.

1.27 Memory block on the unchanged stage
----------------------------------------

The transfer bench keeps its 25 ascending levels and adds a memory block of
45 levels, in which each test level (0, +/-90, +/-200, +/-360 and +/-480 mV)
follows -480 mV, 0 and +480 mV exactly once. On the stage as it was signed
off (private `signoff sim` runs of the new bench, extracted opamp, CMFB and
bias, 2026-12-21) it reads the following.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - figure
     - tt
     - slow
     - fast
   * - gain error, ascending (%)
     - 0.2430
     - 0.7186
     - 0.2524
   * - gain error, worst predecessor class (%)
     - 0.2451
     - 0.9372
     - 0.2583
   * - residue memory (mV)
     - 0.007
     - 2.126
     - 0.009

At slow the 0 mV level settles to -0.63, +0.29 and +1.21 mV after -480 mV,
0 and +480 mV, so the memory is odd in the previous residue.

1.28 Slow settling tail from the CMFB refresh capacitors
--------------------------------------------------------

The cause was found in private runs of the loop bench at slow (extracted
opamp, CMFB and bias, AC from 10 kHz to 1 GHz), which read the amplifier's
gain A and the feedback factor apart. The loop gain times frequency is
67.1 MHz at 1 MHz, 69.0 at 3 MHz, 72.0 at 10 MHz and 76.6 at 30 MHz, with
the unity-gain frequency at 83.4 MHz and 49.5 dB at DC. The feedback factor
stays at 0.428 up to 30 MHz, while A times frequency climbs from 157 MHz at
1 MHz to 179 MHz at 30 MHz and 197 MHz at 100 MHz, so the load that the
amplifier drives shrinks with frequency.

Each node was then held at its operating point by 1 F to ground, one at a
time. Holding pb_casc, nb_casc, pb_out, pb_src or cmc changed no figure in
the fourth digit, because a differential signal does not move a node that
both halves share. Holding s8 took the DC loop gain to 28 dB (the PMOS
sources' output resistance) and left the rise, and s4 and d1 lie on the
signal path. Holding the next-stage load's X nodes cut the rise above 30 MHz
only (74.9 MHz at 30 MHz). Replacing the four phase-2 switches of the CMFB
by 100-ohm resistors made the loop flat, 67.2, 68.8, 69.1 and 70.2 MHz at 1,
3, 10 and 30 MHz, and moved the unity-gain frequency to 73.8 MHz.

The refresh capacitors (0.2 pF a side) join the outputs in ph2 through
transmission gates at the output level (0.675 V) and at cmc (0.63 V at
slow), which are both subthreshold at slow. Each refresh capacitor is then a
series RC load with its corner between 1 and 30 MHz: a residue step first
settles against the load without it, and the refresh capacitor takes its
share of the charge over tens of ns. It also holds charge set by the previous
residue, so the tail carries the level before. At slow the operating point
also shows the PMOS output sources M6 and M7 at 0.158 V of source-drain
voltage against saturation voltages of 0.076 and 0.092 V, whose output
conductance (221 uS a side) sets the 0.33% static error.

The phase-1 record of the same slow transfer (X nodes saved) shows the input
step reaching X through Cs: the X nodes differ by up to 220 mV 6 ns into ph1
and by 0.02 mV at the sampling instant, so the sample itself carries no
memory. The output, which the opamp drives hard while X differs and which the
subthreshold reset pulls back only slowly, ends ph1 at about 35% of the
previous residue, and that start is what the tail carries into the next
residue.

The following table gives the settling of the 0 mV test level at slow from
the same record, as the differential output in mV at times after ph2 rises.
From rest means after a 0 mV level, held means after +/-480 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - predecessor
     - 0 ns
     - 5 ns
     - 10 ns
     - 22.5 ns
   * - +480 mV (held)
     - 163.1
     - 272.1
     - 31.1
     - 1.21
   * - 0 (from rest)
     - 2.1
     - 105.4
     - 6.2
     - 0.29
   * - -480 mV (held)
     - -163.6
     - -93.8
     - -13.3
     - -0.63

1.29 Refresh moved to ph1, not kept
-----------------------------------

The first mend left the refresh capacitors off the outputs in ph2: the stage
wired its ph2 to the CMFB cell's refresh phase and its ph1 to the cell's
transfer phase, with the sense capacitors raised from 0.1 to 0.3 pF a side to
keep the common-mode loop's gain in ph2. At slow the tail went (0.459% on the
worst class, 0.72 mV of residue memory, common-mode loop 76 MHz and
95 degrees, start-up in 12 periods), but the common-mode loop then equalised
in ph1, and the charge that the opening transfer switches put on cmc at the
ph1 edge (about 10 fC at tt) moved the ph2 output common mode by 3.5 times
its step on cmc. The prelude ended 12.6 mV and 48.0 mV from vcm at tt and
fast against the bench's 5 mV. An output reset between outp and outn, with
no path to vcm, left 14.1 and 58.8 mV. The change was reverted (review
DR-36).

1.30 Refresh capacitor size
---------------------------

The tail's size follows the refresh capacitance on the output, while the
common-mode refresh and its offset need a large one, since the charge that
the CMFB switches inject each period moves the output common mode by about
that charge over the refresh capacitance. The sizes below were run on the
stage with the refresh in ph2, the next-stage load driving its own DAC and
the sense capacitors at 0.1 pF and the output reset to vcm unless given
(private `signoff sim` runs,
extracted opamp, CMFB and bias, 2026-12-21). Common mode is the distance from
vcm at the end of the transfer prelude, against the bench's 5 mV, and
start-up is the cmstart bench's periods, against 15.

.. list-table::
   :header-rows: 1
   :widths: 26 20 18 18 18

   * - refresh capacitor
     - slow worst class, memory
     - common mode tt / slow / fast (mV)
     - start-up tt / slow / fast
     - verdict
   * - 10 x 10 um (as signed off)
     - 0.949%, 2.20 mV
     - 3.4 / 1.3 / 1.1
     - 2 / 6 / 3
     - memory missed
   * - 5 x 5 um, sense 10 x 10 um, reset between outp and outn
     - prelude refused
     - - / 29.2 / -
     - - / 23 / -
     - common mode missed
   * - 7 x 7 um, sense 12 x 12 um, reset between outp and outn
     - prelude refused
     - - / 15.2 / -
     - - / 17 / -
     - common mode missed
   * - 5 x 5 um, reset between outp and outn
     - 0.433%, 0.55 mV
     - 3.5 / 3.6 / 14.1
     - 5 / 13 / fails
     - common mode missed at fast
   * - 7 x 7 um
     - 0.560%, 1.03 mV
     - 4.2 / 0.8 / 3.3
     - 3 / 8 / 6
     - memory missed by 0.03 mV
   * - 6 x 6 um
     - 0.481%, 0.74 mV
     - 4.5 / 1.6 / 5.2
     - 4 / 10 / 41
     - common mode missed at fast
   * - 6.5 x 6.5 um (kept)
     - 0.517%, 0.88 mV
     - 4.4 / 1.2 / 4.1
     - 4 / 8 / 7
     - every row met

The 6.5 x 6.5 um refresh capacitors (about 0.09 pF a side) were kept. The
clean-clone CI run of 2026-12-21 reads the same figures (gain error 0.2454%,
0.5165% and 0.2550%, residue memory 0.007, 0.875 and 0.009 mV at tt, slow and
fast), with the common-mode loop at 52, 40 and 51 MHz and 97, 93 and
94 degrees. The project's goal of 0.5% on the worst class is missed at slow
by 0.017 pp, and the output common mode ends the prelude 4.4 mV from vcm at
tt against the bench's 5 mV, so neither the tail nor the common mode has
margin left in this CMFB. Removing the tail needs phase-2 transfer switches
that conduct at slow (a boosted gate) or a CMFB whose refresh does not load
the outputs in ph2, which changes the drawn CMFB.

1.31 DAC fault refused by the prelude check
-------------------------------------------

In the clean-clone CI run of ac153df (2026-12-21) the planted fault with the
two DAC halves on swapped selects was not caught. Under the fault the output
common mode ends the transfer prelude 7.9 mV from vcm at tt, against 4.4 mV
without it and the bench's 5 mV, so the transfer bench refuses the record
and function_typical gives no value instead of failing. With the refresh
capacitors at 10 x 10 um the same fault had passed the prelude check and
failed function_typical. The common mode's offset grows about as the inverse
of the refresh capacitance, so the smaller capacitors that cut the tail also
took the margin of the prelude check. The fault stays in as a listed miss in
signoff/pending.

1.32 Output common mode set by the CMFB switches' charge
--------------------------------------------------------

The prelude check of design failure 1.31 reads the output common mode at zero
input only. Private ``signoff sim`` runs of one deck (16 periods at zero
input, then 8 at +0.48 V and 8 at -0.48 V; the common mode minus vcm read at
47.5 ns of the period, the instant at which the transfer bench reads the
residue; 2026-12-21) show that the common mode also moves with the residue,
and where the offset comes from. Figures in mV, zero / +0.48 V / -0.48 V:

============================================  =====================  =====================  =====================
netlist                                       tt                     slow                   fast
============================================  =====================  =====================  =====================
extracted opamp, CMFB and bias, as landed     -4.36 / -7.58 / -5.88  -1.15 / -3.21 / -3.25  +4.09 / +4.61 / +4.67
the same, ideal 100 ohm switches beside all   -7.49 / -9.79 / -10.0  -2.09 / -2.10 / -2.12  -0.72 / +3.02 / +2.41
eight gates (their charge still injected)
schematic, as landed                          -2.92 / -4.39 / -3.11  -0.58 / -2.30 / -2.33  +2.56 / +4.44 / +5.33
schematic, gates replaced by ideal 200 ohm    -1.95 / -2.02 / -2.02  -0.83 / -0.74 / -0.73  +0.91 / +0.76 / +0.75
switches (no channel charge)
============================================  =====================  =====================  =====================

- With switches that carry no channel charge the common mode sits within
  2 mV of vcm at every corner and does not move with the residue, and the ph1
  common mode is within 0.8 mV of vcm (against -11, +5 and -30 mV as
  landed). So the offset, its spread over the corners and its dependence on
  the residue all come from the charge that the eight transmission gates
  inject. The largest kick read is at cmc: it rises by about 10 mV at the
  end of each ph2 (1.1067 to 1.116 V at tt, extracted), the ph1 common mode
  follows it, and the common mode then settles back in ph2 with a tail of
  about 16 ns that the residue instant does not wait out. Which gate gives
  most of the charge was not split out; the size changes below show that no
  single one does.
- At tt the landed stage puts its common mode 7.6 mV from vcm at a +461 mV
  residue. The 5 mV of the transfer bench's prelude check is therefore met
  only at zero input, and the swapped-DAC fault, which makes a 496 mV
  residue at zero input, is refused rather than caught.
- Holding pb_casc, nb_casc or pb_src with 1 F changed the extracted figures
  by under 0.6 mV at tt and fast, so the bias lines are not the cause.

Sizes and capacitors tried on the schematic, same deck (zero / +0.48 V /
-0.48 V, mV):

==========================================  =====================  =====================  =====================
change in the CMFB                          tt                     slow                   fast
==========================================  =====================  =====================  =====================
every PMOS W 8 to 4 um                      -3.12 / -5.42 / -6.19  -0.10 / -2.20 / -2.23  +0.26 / +0.12 / -0.29
every PMOS W 8 to 2 um                      -2.51 / -5.19 / -5.22  +0.58 / -0.48 / -0.45  +1.51 / +1.46 / +1.42
cmc- and pb_out-side PMOS W 2 um            -2.60 / -4.48 / -4.61  -0.46 / -3.32 / -3.38  +1.01 / +1.35 / +1.58
every NMOS W 4 to 8 um                      -5.43 / -22.1 / -20.9  -1.47 / -0.72 / -0.72  +1.95 / +5.38 / +6.12
PMOS dummies W 4 um on the four refresh     +4.79 / +2.20 / +2.04  +1.94 / -0.05 / -0.08  -2.72 / -5.44 / -5.17
plates and on cmc
the same dummies at W 2 um                  -1.09 / -3.04 / -3.26  +0.78 / -1.08 / -1.11  +2.74 / +1.51 / +2.46
dummy on cmc only, W 4 um                   -3.57 / -7.03 / -5.89  -0.59 / -2.30 / -2.32  +1.44 / +0.03 / +0.83
dummies on the four plates only, W 4 um     +6.83 / +5.82 / +5.78  +1.94 / -0.13 / -0.09  +3.18 / +1.83 / +2.29
sense capacitors 5 x 5 um                   -3.38 / -4.88 / -3.60  -0.71 / -2.28 / -2.28  +2.85 / +3.65 / +4.48
sense capacitors 6 x 6 um                   -3.14 / -4.62 / -3.33  -0.56 / -2.30 / -2.31  +3.33 / +4.12 / +4.96
sense capacitors 9 x 9 um                   -1.84 / -3.94 / -2.79  -2.53 / -2.34 / -2.35  +6.79 / +5.18 / +5.87
sense and refresh capacitors 5 x 5 um       -3.63 / -5.35 / -3.22  -1.03 / -1.14 / -1.16  +5.21 / +8.61 / +9.48
dummies W 4 um on rpt and rnt only          -9.08 / -11.1 / -10.5  -0.56 / -2.41 / -2.45  -14.8 / -18.2 / -17.6
the same with a W 8 um dummy on cmc         -11.5 / -15.7 / -15.2  -0.55 / -2.41 / -2.44  -25.4 / -28.9 / -28.0
half-size dummies on every plate (W 4 um)   +2.80 / -0.02 / -0.17  +1.92 / -0.04 / -0.07  -10.5 / -13.0 / -12.5
and on cmc (W 8 um)
dummies W 4 um on rpb and rnb only          +11.2 / +10.0 / +9.96  +1.89 / +0.05 / +0.02  +29.3 / +29.2 / +30.4
the same with a W 8 um dummy on cmc         +8.16 / +4.56 / +4.34  +1.83 / +0.05 / +0.03  +16.6 / +16.0 / +16.1
ph1 gates at a quarter (NMOS 1, PMOS 2 um)  +13.0 / +13.7 / +13.8  -25.0 / -29.9 / -30.1  -4.52 / -1.70 / -1.35
the same and the cmc-side gates too         +3.82 / +4.34 / +4.02  -3.82 / -13.2 / -13.5  -7.96 / -6.73 / -6.56
==========================================  =====================  =====================  =====================

The capacitors move the tt figure by about a millivolt and worsen fast, so
the schematic leaf alone cannot mend it. Dummies on single nodes move the
figures by 6 to 30 mV, in directions that differ between the corners, so
the landed offset is a small difference of large charges. Half-size dummies
on every switched plate and on cmc, the usual cancelling set, centre tt and
slow and take the residue's effect away there, but put fast at -10.5 mV. Smaller refresh gates do not
finish charging the refresh capacitors at slow (-25 mV). The gates near
vdd - 0.55 V (pb_out and cmc) and at vcm have too little drive at slow to be
made small, and too much charge at fast to be left large. The mend needs switches that carry little charge and still conduct at slow,
which means a gate drive above the rail, as the sampler's input and flip
switches have. A first look on the schematic replaced the eight gates by
single nfet_01v8_lvt of W 0.42 um, L 0.15 um, whose gates ideal sources
(ngspice B sources) hold at their source plus vdd during their phase and at
vss outside it:

==========================================  =====================  =====================  =====================
CMFB on the schematic                       tt                     slow                   fast
==========================================  =====================  =====================  =====================
eight ideally bootstrapped NMOS, landed     -1.62 / -1.72 / -1.68  -0.90 / -0.81 / -0.82  +2.81 / +2.59 / +2.57
capacitors
the same with every CMFB capacitor          -1.65 / -1.77 / -1.74  -0.85 / -0.71 / -0.71  +3.02 / +2.88 / +2.86
12 x 12 um
bootstrapped NMOS at vcm and the outputs,   -1.86 / -1.79 / -1.83  -196 / -139 / -117     +2.06 / +1.87 / +1.88
PMOS-only W 1 um at pb_out and cmc
==========================================  =====================  =====================  =====================

On the transfer bench (schematic, private ``signoff sim`` runs) the eight
ideally bootstrapped switches with the landed capacitors give gain_error
0.381% and residue_memory 0.375 mV at slow (0.456% and 0.727 mV with the
landed gates on the same netlists, make schematic-values on ac153df), and
0.234% and 0.007 mV at tt; the output common mode stays within 1.8 mV of
vcm over every level at both. With 12 x 12 um capacitors slow reads 0.578%
and 1.39 mV, so the capacitors stay small. A PMOS alone at pb_out and cmc
does not refresh at slow. The ideal gate sources stand for bootstrap
circuits that are not designed yet: their own charge, leakage and stress are
not in these figures. A bootstrapped CMFB changes the drawn CMFB and the
plan's switch table, so it went to review (design review, fifth round);
until it is built the fault stays a listed miss.

After the review, boosters of the sampler's kind were put in place of the
ideal sources (a 5 x 5 um boost capacitor, the sampler's booster devices at
small widths, clocked from the sampler's own booster clocks, 1 to 2 fF of
estimated wiring on each booster node; private runs at tt on the
schematic, same deck). The node that each booster's bottom plate follows
decides the result, as DR-42 and DR-43 foresaw:

=============================================  =====================
booster reference                              tt (mV, zero / + / -)
=============================================  =====================
cmc-side boosters on cmc, the others on their  +911 / +913 / +913
own nodes
cmc-side boosters on pb_out                    +61.0 / +64.5 / +62.7
pb_out- and cmc-side boosters on vcm           -6.86 / -6.24 / -6.10
every booster on vcm                           -6.92 / -6.38 / -6.11
=============================================  =====================

On cmc the boosters drain the node that only the refresh restores. On pb_out
each phase start pulls the line down by about 80 mV, and it recovers with a
time constant of about 20 ns, so the refresh capacitors take a level that
has not settled. On vcm, which the bench drives through 50 ohm, the common
mode no longer follows the residue (within 0.8 mV), but it sits 6.9 mV from
vcm: the switches' own channel charge and the boosted gates' overlap, which
a landed design would have to balance between the two plates of each
refresh capacitor. With every booster on vcm the output switches' gates sit
up to 0.25 V more than vdd above an output at vcm - 0.25 V, which the plan's
rule for boosted gates forbids, so the output-side boosters stay on the
outputs. With that arrangement (pb_out- and cmc-side boosters on vcm, the
output-side ones on the outputs) slow reads -2.38 / -3.35 / -3.37 mV and
fast +0.78 / +0.08 / +0.22 mV, and on the transfer bench slow gives
gain_error 0.381% and residue_memory 0.389 mV, as the ideal sources did, so
the real boosters keep the settling. At tt the transfer bench refuses the
record (-6.82 mV at the end of the prelude). Widening the pb_out- and
cmc-side switches to 0.6 um, or the vcm-side ones, moved tt by under 0.8 mV.
The common mode at tt dips 65 mV at the start of ph2 against 45 mV with the
ideal sources and settles to about -7 mV within the phase, so the boosters'
charge at the phase edges, not the switches' width, sets the offset there.
With real boosters on the ph1 switches and ideal sources on the ph2 ones tt
reads -4.61 mV at zero input, and the other way round -4.07 mV, against
-1.62 and -6.86 mV with all ideal and all real, so both phases' boosters
add about the same.
The next step was a booster arrangement that balances that charge at all
three corners (design failure 1.33).

1.33 Boosters on the sampler's late clocks
------------------------------------------

The 6.9 mV of design failure 1.32 came from the clocks, not from the
boosters' charge. The sampler's booster clocks open its input switches about
2.25 ns after ph1 falls, for bottom-plate sampling. Driven by them, the CMFB's
ph1 switches stayed closed until 0.25 ns into ph2, and its ph2 switches until
0.25 ns into the next ph1, while the outputs start their reset there and the
common mode dips by about 113 mV. Private ngspice runs of the common-mode deck
of design failure 1.32 (16 periods at zero input, schematic, tt, 2026-12-22)
split it, in mV at the end of the prelude:

===============================================================  ===========
CMFB switches                                                    tt
===============================================================  ===========
boosters on the sampler's clocks, every booster on vcm           -7.25
the same, the boosters' reference an ideal copy of vcm           -7.02
ideal gate sources (gate = node + vdd, edges on ph1 and ph2)     -1.87
the boosters on the cell's own clocks                            -1.64
===============================================================  ===========

The fix kept: each booster runs on the cell's own clocks, on with ph and its
bottom plate grounded and its gate discharged with phb, so the CMFB's
switches stay within their own phase and its ports do not change. The same
deck at three corners (private ``signoff sim`` runs, schematic, zero /
+0.48 V / -0.48 V, mV):

============================================  =====================  =====================  =====================
boosters on the cell's clocks                 tt                     slow                   fast
============================================  =====================  =====================  =====================
5 x 5 um MIM boost capacitors                 -1.48 / -1.57 / -1.62  -1.66 / -1.24 / -1.33  +3.31 / +2.67 / +2.65
nfet gate capacitors W 3 um, L 2 um           -1.69 / -1.80 / -1.82  -1.57 / -1.16 / -1.28  +3.28 / +2.64 / +2.63
the same, the output boosters on vcm too      -1.73 / -1.70 / -1.72  -0.99 / -0.30 / -0.32  +3.01 / +2.39 / +2.34
============================================  =====================  =====================  =====================

With the MIM boost capacitors the transfer bench read gain_error 0.3834% and
residue_memory 0.39 mV at slow (0.456% and 0.73 mV with the landed gates on
the same netlists), and 0.2345% and 0.007 mV at tt, with the common mode
within 1.9 mV of vcm over every level. Gate capacitors inside the cell keep
the CMFB's ports and the cmfb_caps leaf as they were. Putting every booster
on vcm takes the boosters' edges off the outputs (design review, DR-52). An
output switch's gate then stands up to 0.85 vdd + 0.25 V above its output at
full swing, which is more than vdd at slow (design failure 1.34).

1.34 Boosters that did not start on the drawn cell
--------------------------------------------------

The first drawn cell (nfet boost capacitors W 3 um, L 2 um, pg pulled to vss
through MB7 and MB7S in series, MB7S on phb) passed DRC and LVS, and on its
extraction the transfer bench read gain_error 0.2436%, residue_memory
0.013 mV and the common mode within 2.9 mV of vcm at tt. At slow and fast it
refused the record: the common mode ended the prelude 333 mV below and 43 mV
above vcm (private ``signoff sim`` runs, 2026-12-22). A short deck that saves
the booster nets over eight periods showed the ph1 boosters' gates below vcm
in the middle of their phase at slow and fast, so those switches never
closed.

- MB7 and MB7S pull pg low only while ph and phb are both high, which lasts
  one delay of the kit inverter that makes phb. The extraction puts 2.8 fF of
  wiring on pg, 5.8 fF on g and 3.5 fF on bt. With those loads estimated on
  the schematic, slow failed the same way.
- Fix: MB7 ties pg to the bottom plate, which MB1 holds at vss until phb
  falls and MB4 then lifts to vcm, so the start no longer needs the overlap
  (MB7S removed, design review DR-53). The boosters then started at every
  corner, with a boost of 0.73 to 0.74 vdd.
- With that boost the cmc-side switch had 0.55 V of gate drive at fast while
  the outputs were still near 1.55 V after power-up, did not close, and held
  the common mode there. The boost capacitor was doubled (W 3 um, L 4 um,
  about 100 fF), which raised the boost to 0.85 vdd at every corner.

The short deck's worst voltage across any device of boosters 1, 2, 5 and 6
over its last three periods (schematic with the extracted loads estimated,
mV above the rail, tt / slow / fast) stayed above the 50 mV of the stress
rows in every variant tried:

===================================================  =====================  ========================================
booster variant                                      tt / slow / fast       worst
===================================================  =====================  ========================================
landed: pg to bb, MB4 W 0.42 L 0.5, MB5 W 1          119 / 112 / 115        MB8 Vds, pg below vss with bb
MB4 W 0.42 L 0.15                                    95 / 105 / 72          MB8 Vds
MB4 W 1 L 0.15                                       80 / 97 / 59           MB8 Vds; pg above vdd at fast
MB4 W 1 L 0.15, MB5 W 0.42                           78 / 96 / 64           the same
MB4 W 2 L 0.15, MB5 W 0.42                           71 / 93 / 64           the same
MB4 W 1 L 0.15, MB5 W 0.42, MB8 pfet_01v8 L 0.15     82 / 96 / 63           the same
MB1 on a delayed copy of phb (two inverters)         100 / 139 / 75         MB3 Vgs (phb above vdd), MB3C Vds
a 1 x 1 um nfet capacitor on pg                      89 / 92 / 63           MB5 Vds, bt above vdd
===================================================  =====================  ========================================

Two edges remain. When phb falls, MB1 lets go of the bottom plate while
MB5 is still charging the gate, so bb, and pg with it, dips about 0.1 V below
vss until MB4 lifts it; and the rising ph pushes pg about 60 mV above vdd
through MB8's channel before MB7 pulls it down. The sampler's boosters avoid
both with clocks of their own, which release the bottom plate after the gate
is up and slow the edge at MB8. Resizing MB4 and MB5 gains about
20 mV and meets the row in no variant, so the drawn cell keeps them as they
are. The cmfb_stress row stays open in signoff/pending with these attempts;
the CMFB's own ground and discharge clocks are the next change.

On the drawn cell as landed (extraction, private ``signoff sim`` runs of the
transfer and stress benches, 2026-12-22):

===========================  ==========  ==========  ==========
figure                       tt          slow        fast
===========================  ==========  ==========  ==========
gain_error (%)               0.2426      0.4411      0.2585
residue_memory (mV)          0.0071      0.6317      0.0096
cm_error_mv                  1.88        1.25        3.16
cm_worst_mv                  2.26        1.49        3.33
power (mW)                   1.934       1.012       3.452
cmfb_stress_mv               137.7       158.9       142.0
===========================  ==========  ==========  ==========

The common mode stays within 3.4 mV of vcm over every level at every corner,
and with the DAC halves on swapped selects the transfer bench at tt now
accepts the record (2.0 mV at the end of the prelude) and reads an input
error of 248 mV, so function_typical catches that fault. The gain error at
slow is 0.075 pp lower than with the transmission gates (0.5165%), within
the project's goal of 0.5%. On the extraction the dip of the bottom plates
reaches 0.14 V below vss, pg rises 0.10 V above vdd, and at slow the output
switches' gates stand 0.159 V more than vdd above their outputs at full
swing, so the stress row reads higher than the schematic estimate above.
The clocks that reach the cell set a floor as well: in the same records ph1b
and ph2b, from the kit inverters beside the cell, rise up to 85 and 93 mV
above vdd at tt and fast (ph1 and ph2 up to 39 mV), so every device gated by
phb reads that much before any booster edge. Meeting the row needs the
boosters' clocks made inside the cell, as the sampler makes its own.
