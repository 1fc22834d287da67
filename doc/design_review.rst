Design review: cases held against the plan
==========================================

Cases from the second review of the plan of sram16x16 that held, each in a few lines: what
fails, and what the design now does about it. The project's answer to every finding, with the
test or run behind it, is the project's review table ("Review table of sram16x16").

Entry clock frequency against a counted boost
---------------------------------------------
The boosted entry was counted in clocks with no bound on the clock, so a fast clock could end
BOOST long before the rail reached its code, leaving a nanoamp OTA to stop the pull-down.
Now: the datasheet bounds the clock through entry and wake at 2 MHz; the sequencer counts
N_ENTER = 24 clocks on a 5-bit counter, at least 12 us at that bound; the pattern bench enters
at 2 MHz.

Retention request on the edge of an access
------------------------------------------
With RDQ = EN & !WE & RDY, an access and a retention entry could start at one clock edge, and
the row clamps and the falling VDDP would cut the write short. Now RET wins:
RDQ = EN & !WE & RDY & !RET and WRQ = EN & WE & RDY & !RET; the pattern bench presents a write
of the inverted word with RET at its first entry edge and reads the row back unchanged at tt,
ff_hot, sf_hot and fs_hot. At ss_cold, 1.1 V, 0 C it does not: RET at its 3 ns setup did not
stop the write, and the row comes back inverted (the pattern row stands in signoff/pending).

The tap after a reset
---------------------
A trim register that resets to 0 leaves the 1 pF hold capacitor at code 0 through a long reset;
the ladder needs seconds at ss and 0 C to bring it to the trimmed code, so the first sleep after
a reset could regulate far too low. Now the trim register resets to 15, the highest rail, and
the datasheet's settling wait runs from the first clock that loads TRIM after any reset or TRIM
change. TRIM loads only at an edge with RDY = 1 and RET = 0, so a sleep runs at the code loaded
before its entry edge; the pattern bench swings TRIM from before the first entry edge to the
end of that sleep and checks that the register holds its code (trim_moves) and the rail its
level.

Reset in retention
------------------
A reset defined as "macro active" would release the clamps and raise RDY while VDDP and the
bitlines were still low, and timing's latches could start with a word line enabled. Now reset
enters the clamped wake (SLEEP = 1, RDY = 0, VDDP and bypass on) and counts the wake before RDY;
SLEEP clears the timing block's latches. The pattern bench ends its second sleep with a reset
and reads the retained inverse back.

Hold SNM and the sleeping bitlines
----------------------------------
In a long sleep the floating bitlines leak towards 0 V, so each high node leaks through its
access device too; a hold bench with bitlines at VDD hides that. Now the hold SNM bench runs
with the bitlines at 0 V and at VRET and reports the worse; the model's hold margin, when it is
built, takes the same definition.

Review of the retention generator's current-mode architecture
=============================================================

The generator's output stage was changed from an integrating header drive to a class-A,
current-mode stage: the header and the pull-down are unit mirrors (6 and 5) of the input pair's
two branches, so no node of the loop integrates. Before it was built out, the design (the
generator's cell file and its design notes at commit fe22476) and the specification were handed
to a reviewer that had no part in it, who worked the cases below by hand and by simulation
(schematic, `signoff sim` of the generator benches and copies of them; each corner at its own
supply and temperature unless another supply is named; a step is VDD / 30). Faults are reported
only where a failing case was shown. How each was answered is in the project's review table
(rows GR-1 to GR-6).

Faults shown
------------
GR-1, the rail leaves its one-step band under mismatch. Retention bench, four fixed-seed
samples (seed 1): at sf_hot, code 6, errors 1.13, 0.50, 0.55 and 0.46 steps (the first sample
ends the 2 ms sleep at 325.2 mV against a target of 366.7 mV); at sf_hot, code 15, 0.91, 0.74,
1.33 and 0.59 steps (nominal 0.82, a standing offset: 666.4 mV after 10 ms against 696.7 mV);
at fs_hot, code 0, 0.46, 1.35, 0.27 and 1.01 steps. Cause: systematic offsets use most of the
step. The loop has no integrator, so the array's load moves the rail by I_load / gm (26 mV at
sf_hot, code 15, for 1.5 nA); the header's drive NH copies the pair's diode with about 30% error
from drain-induced barrier lowering (ratio 1.31 at ff_hot, 1.19 at sf_hot), so the stage is not
at its 6 : 5 point; at fs_hot, code 0, the pair leaves saturation (GR-4).

GR-2, power-up from a VDD ramp leaves the tap far from its code at the first entry. Start-up
from a ramp, entry 6 ms later: the tap's error at entry is -144.8 mV at tt, -278.7 mV at ss_cold
and -277.8 mV at sf_hot, and the rail 160 us after entry is 155.5, 38.8 and 105.5 mV against
floors of 240, 256.7 and 330 mV. ff_hot and fs_hot pass; the reference starts at every corner.
Cause: the ladder's own current (0.2 pA at ss_cold, 10 pA at sf_hot, 2.1 nA at ff_hot) charges
the 1.25 pF hold capacitor over tens of milliseconds (sf_hot: 351.7 mV after 100 ms against
366.7 mV) and, at ss_cold, about a second by hand.

GR-3, a TRIM change barely moves the rail. Code 7 to 8 in quiescent retention, followed for
3 ms: at sf_hot the tap moves from 394.0 to 401.8 mV against 440 mV and the rail ends 1.27 steps
low; at ss_cold the tap moves 1.4 mV (rail 0.75 step low), at tt 12.4 mV (0.44 step low). Cause
as GR-2. The pair's well switch between codes 7 and 8 caused no glitch.

GR-4, the input stage leaves its range. Code 15 at 1.1 V, boosted: the tail's headroom is
5.6 mV at ss_cold and 27 mV at sf_hot; the boosted tail there carries 16.5 nA against 114.6 nA
at code 0, so the boost loses most of its current (the rail still held: entry minimum 678.2 mV
against a floor of 660 mV). Code 0 at fs_hot, quiescent: the pair sits 33 and 48 mV from its
diode loads, in triode, and the rail 0.81 step high.

GR-5, the loop bench reads no phase margin at ss_cold. Code 15, quiescent: the loop's gain at
1 Hz is -1.93 dB, no unity crossing, pm 0; ff_hot at 1.1 V the same (-57.4 dB). With an explicit
operating point before the AC analysis the regulated state is found (VRET 691.7 mV) and the
margin is 82.6 deg at 9.1 kHz (84.7 deg at ff_hot, 1.1 V): the bench's operating point had
fallen to another solution through gmin stepping.

GR-6, quiescent current at fs_hot is 20.2 nA (retention, code 5), 17.8 to 23.6 nA over the
samples at code 0, above the 15 nA share that the plan states at ff_hot (11.9 nA there). The
header's 5.3 nA runs straight into the pull-down at code 0.

Cases that held (nominal devices)
---------------------------------
Retention at the trim code through 2 ms after the boost, error in steps (rail's least and
greatest, generator current): tt 0.36 (291.5 to 300.9 mV, 7.83 nA), ss_cold 0.50 (303.7 to
312.3 mV, 6.58 nA), ff_hot 0.36 (311.7 to 328.3 mV, 11.88 nA), sf_hot 0.41 (351.8 to 373.8 mV,
6.10 nA), fs_hot 0.31 (333.8 to 348.4 mV, 20.2 nA). Start-up from zero current: 2.05 us at tt,
3.45 us at ss_cold, 1.36 us at ff_hot, 2.67 us at sf_hot, 2.65 us at fs_hot. Code 15: 0.09 step at
tt, 0.14 and 0.06 at ss_cold at 1.1 and 1.3 V, 0.27 and 0.19 at ff_hot at 1.1 and 1.3 V, 0.82 at
sf_hot. Code 0: 0.46 at ff_hot, 0.79 at fs_hot. Loop, worst of its four cases: 62.9 deg at tt,
63.6 at ff_hot, 62.8 at sf_hot, 82.0 at fs_hot, 62.4 at ss_cold at 1.3 V.

Not run by the review: the ladder bench, mismatch beyond four samples, the loop at 1.3 V on the
skew corners, the whole macro (pattern, standby), TRIM changes of more than one code, active
mode, power-up at ss_cold beyond 6 ms, anything extracted.

The tap's capacitive hold, reviewed before it was built out
===========================================================

At commit ac2b29b the hold capacitor on SEL became a capacitive divider of the ladder: 30 MIM
units on SEL, 4 with their bottom plates on VDD, 11 on VSS and 1, 2, 4 and 8 on TQ0..TQ3 through
local inverter pairs, so that SEL moves to (code + 4) VDD / 30 by charge alone when TQ or VDD
moves, and no settling wait or aid is kept. The cases below were worked on that commit's
schematic by `signoff sim` of scratch copies of the startup_ramp and retention benches, with a
configuration outside signoff/ that includes signoff/sram16x16.toml and adds the crossing sf,
1.1 V, 0 C (sf_cold); the decks are not in the repository. The copies: the generator alone in
active mode after a VDD ramp from 0 V (every node at 0 V) of 10 us or 10 ms, TQ at 15 (the trim
register's reset value) and a TRIM load to the corner's trim code 0.1 ms or 10 ms later,
followed to 1 s; the same ramps with the array's retention load (one tile4x4 and 15 times its
current), the TRIM load 2 us before entry and 2 ms of sleep; TRIM steps trim + 1 to trim, trim -
1 to trim, 15 to 0 and 0 to 15 from the operating point, entry 2 us later, 2 ms of sleep, at
every corner and with three fixed-seed samples (seed 1) at tt; the trim's walk from 15 down to 0
at one code a millisecond at sf_hot and fs_hot; VDD stepped in 1 us to the other end of its
range and back in retention, then a 0.2 V dip for 50 us, at ss_cold and ff_hot; and the entry's
least rail, with and without a TRIM step, at step bounds of 1 us down to 0.005 us, and at 1 and
0.1 us against the generator of 54db565 (one 1.25 pF capacitor) in the same deck. A step is VDD
/ 30; each corner runs at its own supply and temperature.

GR-7, after power-up the tap sits up to 0.41 step under its code
-----------------------------------------------------------------
Case: VDD from 0 V in 10 us with every node at 0 V, TQ at 15, TRIM loaded to code 4 at 10 ms,
ss_cold (generator alone, active): SEL is 13.5 mV (0.37 step) under its code at the load, 14.5
mV (0.39 step) 10 ms after it, at most 14.9 mV (0.41 step) between 20 and 100 ms, 11.4 mV (0.31
step) at 0.3 s and 3.5 mV at 1 s (the reset taken as released at the ramp's end). With a 10 ms
ramp and the load 0.1 ms after it: 0.24 step low at the load, 0.27 step 10 ms after the ramp's
end, 0.34 step at 0.1 s, 0.08 step at 1 s. At tt (10 us ramp, load at 0.1 ms) the tap is 0.31
step low at the load and 0.37 step low 0.9 ms later, 0.12 step at 10 ms. With the load 2 us
before entry and a 2 ms sleep, the tap at entry is 0.33 step low at ss_cold (10 us ramp, entry
at 6 ms; 0.34 step through the sleep) and 0.35 step low after the 10 ms ramp (entry 6 ms after
its end); the rail held there (least 296.0 and 296.9 mV after the boost, floor 256.7 mV) only
because the loop's own offset sits half a step high at ss_cold. The architecture asks 0.25 step
within 1 ms of a TRIM load and within 10 ms of a reset's release on power-up, at every corner,
with a counted wait and RDY low; the design keeps none. Cause: the capacitors set SEL's charge,
but the selector ties SEL to a tap of a ladder whose own nodes come up far under their DC values
(at ss_cold, 10.5 ms after the 10 us ramp, T10 sits 87 mV, T7 45 mV and T19 32 mV under theirs,
within 1.4 to 7 mV only at 1 s), and the ladder's devices next to the selected tap draw charge
from SEL until those nodes have risen, at the ladder's own picoamps; a TRIM load then carries
the error to the new code (code 15 before the load 14.2 mV low, code 4 after it 11.9 mV low, at
ss_cold). Fix asked: keep the architecture's power-up wait, counted with RDY low and sized at
ss_cold, with an aid that brings the ladder's own nodes (not SEL alone) to their DC values and
is off in retention; bench it at every corner with both ramps and with the TRIM load at any time
after the reset.

GR-8, the generator's retention benches hide an entry undershoot under the floor
---------------------------------------------------------------------------------
Case: a copy of the retention bench, entry at the trim code, no TRIM step, the array's load.
The rail's least value from the bypass opening, by the gear step bound, at tt: 281.5 mV at
1 us (the retention bench's bound), 231.2 mV at 0.1 us, 220.1 mV at 0.02 us, 219.6 mV at
0.01 us and 219.2 mV at 0.005 us, about 1.9 us after the bypass opens, against a floor of
240 mV. At 0.01 and 0.005 us (converged): ss_cold 234.3 and 234.4 mV (floor 256.7 mV; 276.2 mV
at 1 us), sf_hot 315.8 and 315.9 mV (floor 330 mV; 351.4 mV at 1 us), ff_hot 261.1 and 260.6 mV
(floor 260 mV), fs_hot 299.1 and 299.3 mV (floor 293.3 mV). The generator of 54db565 gives the
same at tt (281.5 mV at 1 us, 231.2 mV at 0.1 us) and at ss_cold (276.2 and 239.1 mV), so the
undershoot is not the new hold's; a TRIM step 2 us before entry leaves it as it is (tt, 231.7
mV at 0.1 us against 231.2 mV without). At the 1 us bound the figure also moves with the record's length (one TRIM
step case at ss_cold: -0.82 step in a 2 ms record, -0.48 step in a 0.5 ms one). The converged
figures agree with the whole macro's first-entry minima (222.3 mV at tt, 231.4 mV at ss_cold,
325.5 mV at sf_hot in signoff/pending: entry-undershoot), which that item calls deeper than the
generator bench predicts: the generator bench's 281.4, 276.4 and 351.2 mV there are the 1 us
bound's. Fix asked: a step bound through entry and boost that is shown converged (0.01 us or
finer), the entry-undershoot item's generator figures taken again with it, and the undershoot
then brought within the architecture's half step.

Cases that held (nominal devices unless said)
---------------------------------------------
TRIM steps with entry 2 us later, SEL against the new code at entry and through 2 ms of sleep
(steps): tt -0.04 to +0.02 for one code, +0.18 for 15 to 0, -0.08 to -0.14 for 0 to 15; ss_cold
+0.11 to +0.12 for one code (its DC value, 4 mV high, carried), -0.01 for 15 to 0, +0.05 to
+0.11 for 0 to 15; ff_hot (1.3 V) -0.02 to -0.04, +0.22 for 15 to 0 (settled within the sleep),
-0.14 to -0.17 for 0 to 15; fs_hot 0.00 to -0.04, +0.18 for 15 to 0, -0.05 to -0.07 for 0 to 15;
sf_hot -0.23 to -0.24 for one code (its DC error, the ladder's well leakage, signoff/pending:
retention-mismatch), -0.05 for 15 to 0, -0.19 to -0.27 for 0 to 15. The divider moves SEL 0.5 to
1.3% short of the code difference (the tree's and the OTA's own capacitance on SEL: 592.5 mV for
600 mV at tt, 15 to 0). From 10 us after the boost to the end of those sleeps the rail stayed
within one step of its code in every case (at most 0.99 step at fs_hot, 0.86 at tt and 0.80 at
ff_hot, each 15 to 0; at least -0.57 step at sf_hot, 0 to 15). Three samples at tt: the tap at
entry carries the old tap's own error (one sample: +15.1 mV at code 3 from code 4, +6.1 mV from
code 2; at most 0.47 step, 15 to 0) and moves towards the new tap's value during the sleep. The
trim's walk from 15 to 0 at 1 ms a code: never above its code (sf_hot -0.10 to -0.24 step,
fs_hot within 0.001 step). Power-up at ff_hot and fs_hot: within 0.07 step at the load, 0.001
step after 1 ms; sf_hot -0.21 to -0.26 step, its DC value at 1 s (-0.24 step). VDD moving in
retention: SEL follows the supply within 0.06 step at ff_hot, and at 0.11 to 0.14 step at
ss_cold where its DC value is 0.13 step, through the 1 us steps between 1.1 and 1.3 V and the
0.2 V dip; the rail does not (1.55 steps high at ff_hot and 1.72 at ss_cold after the fall to
1.1 V, 1.17 and 1.44 after the dip, 0.55 and 0.34 step low after the rise), which is the loop's
slew, not the hold's; no supply slew is specified, and a slower drift was not run. The kit's MIM
mismatch is 2.8% over sqrt(area in um2) a unit, 0.6% for 4.5 x 4.5 um: about 1 mV on SEL by
arithmetic, which the ladder takes out (the three samples draw it with every other device). At
the crossing sf_cold the TRIM-step runs start from an operating point whose taps sit up to 22 mV
from their codes (code 0 +22.3 mV, code 15 -26.0 mV) while the 1 s transient from zero holds
code 6 within 0.11 step; the operating point there is not trusted (signoff/pending:
generator-dc-path) and those runs are not used.

Not run: the whole macro (pattern, longret) on this generator; a clock stopped high or low after
the TRIM load and a reset in retention, which reach the hold only through TQ, here a source
through the kit's buffer (the sequencer's netlist not in these decks); the ladder and loop
benches; mismatch beyond three samples at tt; charge injection apart from what the step records
hold; leakage over sleeps longer than 2 ms in retention (the generator alone was followed to 1 s
in active mode only); anything extracted.
