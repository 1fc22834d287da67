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
