Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Threshold ladder gain error
---------------------------

The first ladder put a 4 um PMOS switch in series with the half unit at each end. The switches
carried the ladder current and measured about 1.4 kohm each, so the 64 units spanned 60.9 mV
instead of 64 mV and a trimmed threshold two fell 0.7 mV short of its 15 mV target. The switches
were widened to 128 um (about 50 ohm), which leaves a gain error under 0.2%
(``signoff sim`` of the ladder testbench, tt and ss_cold).

Threshold ladder step
---------------------

A ladder of 64 units plus a half unit gives steps of 64/64.5 mV, so subtracting 15 codes moved
threshold two by 14.88 mV and the noise-free controller bench found trims 0.6 mV off. The last unit
below VREFH is now a half unit, so 64 units lie between the references in either state and the
step is exactly 1 mV.

Ladder settling
---------------

With 2 kohm units the tree and the 0.5 pF output settled to only 0.4 mV within 100 ns at ss_cold,
because the ladder's source impedance reached 32 kohm at mid-scale. Units of 1 kohm (about 1 uA)
and wider tree switches at the upper levels settle within 0.03 mV in 125 ns at every corner.

Double clock edges at the controller
------------------------------------

The first channel run finished calibration in half the planned time. The bridge into the
controller had separate low and high input levels, so every clock edge passed through an unknown
level, and Verilog counts both 0 to x and x to 1 as a rising edge. The controller therefore ran at
twice the clock rate. The bridge now has a single threshold at half the supply.

Preamplifier loop gain
----------------------

A single folded cascode with an unregulated 0.13 um input device reached only 45 dB, because the
output resistance of sg13_lv NMOS stays near 16 to 24 kohm whatever its length. Cascoding the input
device and the sink raised the loop gain to about 60 dB.

Bias noise in the preamplifier
------------------------------

With the cascode gate fed from an unfiltered mirror, the bias reference's noise added 0.23 fC. Every
current-source and cascode gate now sits behind an rhigh and cap_cmim filter of 2.5 to 10 us, and
transmission gates short the resistors while PARK is high so that start-up stays within about 1 us.
The bias contribution is now about 0.016 fC at tt.

Preamplifier reset at power-up
------------------------------

The NMOS reset switch could not conduct while CSAOUT sat near VDD at power-up, which held the output
there for about 0.5 us. A PMOS driven by PARK now closes the same path during calibration.

Parked shaper loading REF
-------------------------

The parked shaper draws the DC current of its pole-zero resistor, 8 to 13 uA, from REF. REF came
from a 10 uA replica behind a 30 ns RC filter, so it rose by 110 mV and crept for microseconds, and
the baseline moved during the search. The thresholds of the first channel run sat 15 and 25 mV below
the baseline instead of 5 and 15 mV. The filter resistor was removed and the replica's sink raised
to 25 uA, which holds REF within 5 mV of CSAOUT under that load.

Baseline servo noise and mode switch
------------------------------------

The first servo cut its transconductance thirtyfold in slow mode by degenerating its input pair,
which multiplies its tail-source noise by the same factor below its 16 kHz crossover, and its tail
and load mismatch too: 105 mV rms of baseline shift between the modes at tt. A second servo switched
its tail current between 5 uA and 40 nA instead, but when FAST fell SHOUT rose by 43 mV and stayed
there for tens of microseconds: the load mirror's 2 pF gate node recharges with about 20 nA.

Steering r - 1 of r output legs into a dump node leaves the mismatch of the one remaining leg in the
slow-mode balance. The offset difference is that leg's
relative error times the output branch's current over gm, of order a percent of nUt, which only a
leg far larger and slower than the fast loop allows would bring under 0.1 mV. The servo therefore
switches capacitance and keeps a single state node: g2, the gate of the correction source, always
carries the 40 pF slow capacitor. In operation the folded-cascode transconductor drives g2
directly; with FAST high it drives 1.17 pF on a node x, and a 16 uA source follower copies x onto
g2. The follower's level shift lies inside the fast loop, so both modes settle where the
transconductor delivers no current, and when FAST falls g2 keeps its charge: nothing is precharged,
tracked or shared. What remains between the modes is the transconductor's output conductance
times the follower's 0.1 to 0.3 V of level shift; an output branch of only 0.1 uA, cascodes on the
input pair and regulated mirror cascodes hold it to 0.1 mV/V, so the measured shift is 8 to 31 uV
over 24 mismatch samples. The follower's switch has half-size dummies, and the fast switches open
before the slow ones close; FAST falling alone moves SHOUT by 15 to 31 uV.

The slow capacitor is MIM (27,000 um2): a lv mos capacitor of the same value leaks up to 100 nA at
ff_hot, which in slow mode is a mV of offset. The fast-mode noise is thermal and set by the fast
capacitor much as kT/C: the servo carries 17 to 21% of the noise between SHOUT and TH during the search,
about 0.12 mV rms, a third of it from the correction source. In operation it carries 1.2 to 1.4% of
the noise at SHOUT and the ENC is 0.11 to 0.16 fC.

The noise2 plot of ngspice lists a total for each device beside its sources, and for the kit's OSDI
devices (PSP transistors, r3_cmc resistors) that total holds the value of another vector. The noise
bench therefore sums the sources of each block; an earlier breakdown that read the totals had the
first servo's input pair carrying 77% of the calibration-state noise, where its bias and second
stage did.

Shaper peaking and swing
------------------------

With the op-amp's bandwidth setting the second pole, the first shaper peaked 26 ns after the hit at
tt and 31.6 ns at ss_hot. A lower-impedance network (R1 406 ohm, R2 19.9 kohm, R3 103 ohm, C2
0.56 pF) brought it to 20 ns at tt. The park transmission gates of 20 um lost drive at 1.14 V and
-40 C while charging C_pz, which compressed a 100 fC hit by 12%. They are now 60 um.

Multiple-feedback shaper
------------------------

The second shaper's second pole was its op-amp's own, so peaking spread from 18.2 to 27.6 ns over
the corners and the model's low-pass could not follow it. The multiple-feedback low-pass now sets
both poles with its own R and C. A low-Q first cut (Q about 0.1 to 0.2) had the lowest noise, but
its peaking still tracked R·C badly, because much of the 20 ns comes from the preamplifier's
settling in two parts (about 60% within 5 ns, the rest over about 16 ns) whose split moves with the
corner. Changing Q or the split of the time constants moved the tracking by under 1%, so the poles
were left at Q about 0.2 with R1·C_pz about 4 ns. Lengthening the op-amp's PMOS loads to 0.4 um for
noise brought the mirror pole down to 53.6 deg of margin at ss_cold, and 0.3 um gives 58 to 70 deg.
At 1.14 V an 84 um output PMOS in triode could not source the 480 uA sink above about 0.95 V, and
168 um lets the output reach 1.08 V.

Comparator gain and hysteresis
------------------------------

A simple mirror-loaded first stage gave a gain of only 51 and 12 to 17 ns of delay. A cascoded
mirror with a copy ratio of 2 gives 350 to 440. The weak keeper first sat right after the first
inverter and added 139 uV of hysteresis, and one more inverter ahead of the latch brought it to
18 uV.

Model of the preamplifier step
------------------------------

A first-order preamplifier in the model put the 20 fC peak 12% above the transistors at tt, because
the shaper's input (about 650 ohm in series with 4 pF) loads CSAOUT and only half the step arrives
within 1 ns. A fitted pole-zero pair for that settling, driving the shaper's network from an ideal
source, still left the peak 1.9% high at tt once the network used its measured R and C (a trial model
on the waveforms of ``signoff sim signoff/nestrak.toml model --corner tt`` at 4e79c7d). CSAOUT
settles over a spread of time constants (its slope falls to between 0.76 and 0.88 of itself every
0.5 ns from 4 to 10 ns after the hit), which two exponentials do not follow, and the error of up to
1.5% of the step between 2 and 10 ns reached the peak. The model's preamplifier is now a
transconductor with the input transistor's gm and an output node of its own, loaded by the model's
network as CSAOUT is by the shaper, and only its output resistance and its input and output
capacitances are fitted. The fitted input capacitance comes out at 7.7 to 8.8 pF, far above the
input transistor's gate. A pole at the folded cascode's fold node in its place fitted worse (0.6%
rms of the step against 0.02%), and the cause was not found further. A one-pole op-amp left up to 7% of the shaper's transfer above 100 MHz, and a second pole (300 to
360 MHz) brings the fit to 0.1 to 0.9% rms. The 20 fC peak then agrees within 0.47% at tt and
1.62% at ss_cold (``make record-linearity`` at c451052).

Threshold read-out sign
-----------------------

The first trim runs found every threshold at the end of the read-out span. The read-out source was
wired with its plus node on the shaper side, so a negative offset raised the comparator input
instead of lowering it and no comparator ever fired. The source now adds its offset to SHOUT.

Co-simulation path with a dot
-----------------------------

In a clone whose folder name held a dot, the trim bench's controller came up with no ports and
calibration never finished, because Icarus's loader misreads such a path. The ngspice decks were not
affected, since signoff hands them a local copy. The trim bench now copies the compiled controller
into its run folder and loads it from there.

Drawn preamplifier core
-----------------------

The replica finger sits between the two halves of the input device, and each half's drain was first
wired only to its own cascode half, so LVS found two input-drain nets. A metal4 strap over the drain
verticals now joins the halves. The unused gate contact of a single-finger generator device is
0.43 x 0.21 um of Metal1, under the minimum area (M1.d), so those devices are drawn with ``topc 0``.
Dropping the bottom contact instead (``botc 0``) moves the generator's origin by the contact row and
left the replica's gate unconnected. A circuit fault that patches only ``circuits/csa_core.sp``
changes nothing that the benches simulate once they take the extracted core, so the doubled-Cf fault
patches the layout script as well.

Magic writes every finger of a generated transistor as a device of its own: 218 fingers for the
core's 11 transistors. The benches then took about twice as long, and the kit's model gives each
single-finger device its whole edge capacitance, which its multi-finger form (ng) counts once. For
the input device at tt the gate capacitance is 539 fF as 25 single fingers and 354 fF as one
25-finger device, both post-layout, against 513 fF for the schematic. The channel's benches
therefore take the extracted netlist with its parallel fingers merged into multi-finger devices
with summed junction areas (``layout/merge_fingers.py``), which is the form the kit's model is
written for. The wiring capacitance alone lowers the sensitivity at tt by 1.7%.

One-shot on hits above the range
--------------------------------

The first one-shot armed on a level, comparator one fired and not busy, and TIME_DIFF set busy. A
hit far above the range fires both comparators within picoseconds, so comparator two cleared
TIME_DIFF before it could set busy, no reset followed, and when comparator two released with
comparator one still fired the level armed a second TIME_DIFF that the time-out ended (review runs
of the channel at ss_cold with 1 pC, and at tt). The over-range bench run on the first one-shot
reproduced it at ss_cold: no TIME_DIFF for the 1 pC hit, comparator one fired for 1 us, and a
39 ns TIME_DIFF 970 ns later that swallowed the next 10 fC hit.

Comparator one now sets busy itself, through an armed state that is set only while both
comparators, busy and CAL are low, so a comparator still fired when a hit or CAL ends can never
start another. Start lasts until busy has been high for about a nanosecond (a delayed copy of busy
disarms it), so busy never depends on a pulse of a few hundred picoseconds. TIME_DIFF is busy
until comparator two, ANDed with busy and delayed by about 0.7 ns, or the time-out sets the end
latch. Its width is therefore the crossing difference plus that delay and never less than the
delay, about 1 ns for 1 pC, where comparator two fires with comparator one (datasheet,
Over-range behaviour).

Transient stops in the one-shot
-------------------------------

The same over-range hit at tt stopped the channel bench 134 ns after the hit on a time step of
6e-21 s, and reworked one-shots stopped the timediff, pileup and channel benches at ss_cold, most
often as the hold-off ramp ended and once as comparator one released slowly after 1 pC. A
stand-alone deck of the one-shot with ideal comparator edges, 30 hits of random kind and timing at
a 5 ns largest step, reproduced both failures in seconds: in 12 runs of the first one-shot, 4
stopped and most of the others gave a second TIME_DIFF or a reset without one.

Two mechanisms were found. After a rejected time step ngspice restarts Newton from the rejected
solution, and for Verilog-A devices such as the kit's transistors it makes no prediction from the
accepted points (its loader for compiled Verilog-A reads the last solution). A latch of a few fF that changed state
inside the rejected step can then stay in that state in the shorter retry while its cause, a ramp
on a large capacitor, is pulled back: the end latch flipped with every input idle and re-opened
TIME_DIFF. The kit's transistor model also has no Newton limiting. A kit model compiled here with
a print of every evaluation beyond 4 V showed iterates of tens to thousands of volts on stack nodes
and keeper nodes, nodes of a few fF with almost no conductance, before the solution turned to nan;
every later retry starts from it, and the step shrinks until it is too small. The same deck on
another kit's built-in transistor models, which limit and predict, stopped in none of 18 runs.

The one-shot therefore holds every latch with a level of a large capacitor wherever a retry could
leave it inconsistent: the time-out ramp runs from start to the end of busy and keeps the end latch
set, and start is acknowledged by the delayed busy. Every stack node carries 10 fF, and the timer
sources are steered to ground while their ramps are held, so no node of a few fF floats. In the
stand-alone deck this version stopped in none of 36 runs, and one run gave a time-out hit without
its reset; with 10 fF on the gate outputs instead of the stack nodes an earlier version stopped in
13 of 24. The stops depend on the step history, so another deck can still meet one: holding the
states on 0.1 pF with weak keepers, or making ready a level, moved the stops to other benches and
corners, and the channel bench stopped at ss_cold with ``set xtrtol=7``, which lengthens its steps,
where ngspice sets a trtol of 1 for decks with co-simulated parts.

With trtol 7 the channel bench took 7746 time points at tt instead of 12524 and about a third less
CPU time, and it stopped at ss_cold as the 50 fC hit's hold-off ended (8.858 us). The model that
prints large iterates showed ``ready`` at 8.4 V in that step: the hold-off inverter switches slowly
on its ramp, but the nor after it and the busy latch flipped inside one step of about 1.5 ns. 37 fF
of cap_cmim on each timer's first inverter (time-out, reset and hold-off) did not remove the stop
(8.810 us) and delayed each timer's end by 5 to 10 ns, so that the 2 fC hit at ss_hot was ready only
after 205.8 ns (``signoff sim`` of the channel, over-range, time-difference and pile-up benches at
the four corners on the working tree); the loads were taken out again. At trtol 2 the channel bench completed at the four corners with
10565 time points at tt, and every figure within 0.02 ns, 0.1 us and 0.2 uV of the CI run of
9201835 at trtol 1; it keeps 2.

Time-out path
-------------

A 2 fC hit, which crosses threshold one only, was ready 204.6 ns after arrival at ss_hot (CI run of
4e79c7d): comparator one fires about 12 ns after the hit, then came the 35 ns time-out, T_R and
T_H. The time-out is now 25 ns, still more than three times the longest TIME_DIFF of a hit in the
range (6.8 ns at 5 fC, ss_hot), and the path is ready within 196.7 ns at every corner
(``signoff sim signoff/nestrak.toml channel`` at each corner).

Recovery after 1 pC at ss_cold
------------------------------

After 1 pC at ss_cold the channel is ready only 479 ns after the hit, against 123 to 152 ns at
the other corners, and a 10 fC hit 1 us later fires comparator one 0.72 ns late (over-range bench,
CI run of 71d9f76). The reset switch is an nmos whose source sits near IN, which 1 pC pulls to
0.45 V; at 1.14 V and -40 C it has about 0.1 V of overdrive and drains only about 0.9 pC within
the 90 ns reset. IN is still 7 mV low when the reset opens, the preamplifier drains the rest
through Rf, SHOUT stays below threshold one for about 300 ns and the servo integrates that
excursion. Three attempts:

1. Re-closing the reset whenever comparator one fired during the hold-off: 200 fC at ss_hot and
   1 pC at ff_hot gave two resets, which the over-range rows forbid.
2. The core's pmos switch, which closes the same path while PARK is high, closed during every
   reset too (PARK or RESET, from a gate in the bias leaf; the core and its layout unchanged). Its
   source lies on the output's side, near VDD after such a hit, so it conducts hardest where the
   nmos is weakest. Every over-range row was met at the four corners, with the channel ready
   159 ns after 1 pC at ss_cold and the 10 fC hit 1 us later firing 0.25 ns early (-0.11 to
   -0.25 ns over the corners), and the small hits' ready times did not move (a clean-clone CI run of
   a working tree with the gate). But with a nor as the gate the noise bench's operating point at
   ss_cold fell to a transient start that settled 90 mV off; with a nand and an inverter the loop
   bench's last operating point at ss_cold failed (its reset-closed copy now has the pmos on) and
   the pile-up bench at tt stopped on its time step as the 5 fC hit set busy (a run with a build of
   the kit's PSP model that prints large Newton iterates showed busy at 8 V and TIME_DIFF's buffer
   at 17 V in that step).
3. The pmos closed only for the first 50 ns of each reset (RESET delayed through 360 kohm and
   0.2 pF), so that it opens while the nmos still conducts and stays open with RESET held high, as
   in the loop bench: that bench converged at ss_cold, and the over-range bench's operating point
   there failed.

The electrical fix of the second and third attempts meets the rows; what stops it is the operating
point at ss_cold, which already needs source stepping in the over-range, loop and servo-shift
benches of 71d9f76 and which each added gate tips one way or the other (gmin stepping with 20
steps, 20 source steps or 500 iterations did not rescue the third attempt's). The row stays open
with 71d9f76's circuits.

Controller outputs at the operating point
-----------------------------------------

d_cosim holds its outputs low while ngspice finds the operating point, and Verilog leaves the
controller's flops unknown until the first clock edge while RST_N is held low. The trim bench
therefore started in operation and spent its first microsecond entering the calibration state,
with the thresholds searched against a baseline still moving by 15 mV. The co-simulation wrapper
now passes the mode lines out inverted, and the output cells invert them back, so that both a low
and an unknown output put CAL, PARK and FAST at their reset state, as the hardware's asynchronous
reset does from the start.

Baseline filters and start-up
-----------------------------

With the references rising with the supply, the op-amp's filtered VBL (then 200 kohm and 4 pF,
later 400 kohm and 2 pF with a bypass while PARK was high) was the slowest node of the channel. The
bypass switch carried 14% of the calibration-state noise, and when PARK fell it kicked the filtered
VBL by 1.2 mV, which then crept back with the filter's 0.8 us while the servo was already slow: the
trim read-out saw the baseline move by 0.14 mV. The op-amp now takes VBL itself, and the divider's
own filter is 6 pF against its 15 kohm (90 ns), which settles within the start-up wait at every
corner. The op-amp's bias filter has 0.1 us and needs no bypass either.

After the ramp the search-state servo rings for about 1.5 us before it settles within 0.1 mV: at
tt the baseline still moved by 1.8 mV between the first and the last vote with a 1 us start-up
wait. The start-up wait became 80 clocks (2 us).

With that wait the baseline still moved by 0.32 mV between the first and the last vote at ss_cold
(0.02 to 0.04 mV elsewhere; full ``signoff run`` of 98d166d). Two causes, read off a power-up run of
the parked shaper and servo alone (4 s a run). First, the switch from the follower onto the 40 pF
slow capacitor measured 4.9 kohm at ss_cold with g2 at mid-rail, which put the 40 pF pole below the
fast loop's crossover and left 50.6 deg in the search state, so the baseline rang with a period near
1 us. Second, the pole-zero network, held at REF while parked, puts a doublet at 0.7 to 0.9 MHz into
the fast loop, and the baseline closes its last 0.3 mV with a time constant of 0.25 to 0.4 us.

Three attempts, each a full ``signoff run`` of the channel's configuration:

1. A follower switch four times as wide (with its dummies), a zero resistor of 82 kohm instead of
   150 kohm and a start-up wait of 100 clocks (2.5 us): 66 to 71 deg in the search state, no
   ringing, and 0.020 mV of excursion at ss_cold. But with 160 mV across it in slow mode the wide
   switch leaked at ff_hot: the shift between the modes doubled there (0.06 mV) and the baseline
   drifted 0.12 mV in the 2 us after DONE; and the operating points of the pulse, timediff and
   pileup benches at ss_cold no longer converged.
2. Twice the width with the same resistor and wait: 62 to 70 deg, a mode shift of 0.045 mV at
   ff_hot, but 0.108 mV of drift after DONE at ff_hot; the operating points of ss_cold mismatch
   sample 3 (trim, servo_shift) and of the model bench at ss_cold no longer converged, and the
   timediff and pileup transients at ff_hot stopped with a time step of 1e-21 s at node vdd. A
   ``.nodeset`` on g2 at the top level of the failing deck converged it; the same line inside the
   servo's subcircuit did not.
3. The first switch with the 100-clock wait, and a 5 ns largest step in the timediff and pileup
   transients: the channel at ss_cold, the timediff bench at two corners and the pileup bench at
   two corners stopped with a time step of 6e-21 s during a hit.

A fourth attempt went the other way, with the first switch: a fast integrating capacitor of 1.87 pF
instead of 1.17 pF and a zero resistor of 120 kohm instead of 150 kohm raised the search-state margin
at ss_cold from 50.5 to 66.9 deg (crossover 0.72 MHz), but the fast loop's crossover fell to 0.50 MHz
at ss_hot, and at ss_cold the channel bench gave 0.51 mV of excursion and a 2.30 us start-up, over
the locked 2 us (``signoff sim signoff/nestrak.toml channel --corner ss_cold`` on a scratch copy).
A power-up run of the channel with the controller's reset state held (18 s a run) shows why: from
1.8 us on g2 lags the follower's output by the switch's 6.1 kohm against the 40 pF, 0.245 us, and a
slower loop only stretches the approach. A longer degeneration resistor under the correction source
(100 and 140 um instead of 70 um, to lower g2 and open the switch's nmos) did not help either (0.88
and 0.32 mV in the same power-up run). The switch's resistance at ss_cold stays the cause.

The channel keeps the servo, wait and benches of 98d166d, whose full run completed every bench at
every corner, and the row stands in ``signoff/pending`` with its 0.32 mV. The next step is the
time-step failure during hits, which decides which of these servos can land.

Calibration-state noise
-----------------------

The multiple-feedback low-pass keeps a noise gain of six to seven near its poles, and its op-amp's
noise gain stays near one up to the op-amp's crossover at about 500 MHz, so the noise between SHOUT
and a threshold during the search was 0.41 mV rms at tt against the 0.25 mV that three votes need,
0.23 mV of it above 100 MHz. While PARK is high a 2.5 pF capacitor now sits across C2 and 3 pF of
Miller capacitance is added in the op-amp. Both carry no DC, so the baseline does not move, and
together they bring the calibration-state noise to 0.24 mV at tt. The narrowed shaper left the
servo's fast loop with 41 deg of margin in the search state, and a fast integrating capacitor of
1.17 pF instead of 0.88 pF restored it to 62 deg.

That left 0.220 to 0.271 mV over the corners (full ``signoff run`` of 98d166d), above 0.25 at three
of them. Band-limited noise runs of the search state at tt (1 kHz to 10 MHz and 100 MHz to 1 GHz,
per device) put 0.15 mV of the 0.255 mV above 100 MHz, with a density rising to 5.3 nV/rtHz at
1 GHz, carried by the op-amp's devices, its Miller switch, R3 and the band switch. Above the
op-amp's crossover the Miller capacitor ties the output device's gate to its drain, so the first
stage's noise current reaches SHOUT through 1/gm of the output device, flat up to the output pole;
a narrower op-amp cannot remove it. While PARK is high 5 pF now hangs on SHOUT through a 32 um
switch, which puts that pole near 200 MHz, past the parked op-amp's 60 to 130 MHz crossover. The
first cut left the capacitor's node floating in operation, and the pulse bench's operating point
at ss_cold no longer converged; 200 kohm from that node to SHOUT holds it. The calibration-state
noise is then within 0.25 mV at every corner (``signoff sim signoff/nestrak.toml noise`` at each
corner).

Simulation cost of the clock
----------------------------

Each edge of the 40 MHz clock cost about 40 time points, four times the points of a quiet
nanosecond, whether the edge was a PWL corner or a smooth waveform. The channel bench therefore stops
the clock after DONE, and the trim bench starts from the calibration-state operating point with a
controller whose start-up wait is four clocks.

Even so the trim bench took 91 to 119 of the 176 to 232 CPU minutes of a clean-clone CI run. The
time points of its tt deck showed the cause: 95 a clock period, about 45 on each edge, rising or
falling, while a falling edge changes nothing in the controller. The clock passed through two
input inverters before the controller's bridge, and the solver followed their switching with steps
of 5 to 60 ps whatever the clock's own edge. The bridge now takes the clock's ideal 0.5 ns
edge at its single threshold directly. A quiet period then takes 32 points, and the trim deck at tt
without mismatch (the deck of 924910b) took 97 s instead of 246 s with the same flip points and
SHOUT to 1 uV; the channel deck at tt took 13199 time points instead of 24919 with the same rows met.
The trim bench's supply is ideal, and on the channel bench's 0.5 ohm and 1 nF supply the cells'
few femtocoulombs an edge would move VDD by microvolts (an estimate from their gate sizes, not a
run), so they reached no analog node of the trim bench and next to none of the channel bench's. The
input cells of the reset and the comparators and the output cells stay. The mismatch samples of the
trim bench changed with the four devices fewer, since the kit's mismatch draws follow the netlist's
order.

Simulation cost of the benches
------------------------------

The trim bench's quiet clock periods took 32 time points each, and fewer than half of them followed
the circuit. Every corner of a PWL source is a breakpoint, after which ngspice restarts at a tenth
of its last step, so each 0.5 ns clock edge cost about 12 points and each 10 ns step of the injected
noise about 5, and the noise ran on for 1.1 us after the last vote. The clock now comes from
digital events through a bridge, whose edge costs one breakpoint, the noise stops at 1.6 us, after
PARK has fallen, which the post checks, and the deck sets xtrtol to 7 instead of the trtol of 1
that ngspice imposes on a deck with co-simulated parts. The trim deck at tt takes 2990 time points
instead of 6039, and the errors, flip points and windows are unchanged at all four corners
(``signoff sim signoff/nestrak.toml trim --samples 2`` at each corner, fd6049c against 4e79c7d).
The channel bench takes its clock from a gated digital oscillator in the same way, with a trtol
of 2 (Transient stops in the one-shot).

Every tran, ac and noise command solves its own operating point, about 1700 Newton iterations of
gmin stepping in these decks. The servo-shift bench takes each state's operating point from the
first point of its drift transient, and the noise, loop and calibration-noise decks read the
supply from its source. Source stepping alone found the loop bench's operating points in 600
iterations at tt but failed at ss_cold, so the default order stays.

The pulse, noise and model benches then still ran their transients at a largest step of 0.1 ns:
the pulse bench 4400 ns of it, and the feedback-capacitor faults ran it again. With a largest step
of 0.5 ns, where the parabola through the lowest three points still finds each peak, the pulse
bench's sensitivity moved by 0.03% at tt (5.1193 to 5.1209 mV/fC), its hit to peak by 8 ps and
its linearity from 0.261 to 0.245%, the noise bench's 10 fC gain by 0.03% (ENC 0.1386 to
0.1385 fC rms at tt), and the model's agreement by at most 0.03 points (clean-clone CI run of a
working tree with these settings against the CI run of 71d9f76); the pulse, noise and model
benches took 101, 156 and 127 s over the four corners instead of 436, 296 and 418. A largest step
of 5 ns made the gain 0.65% high. The time-difference and pile-up benches ran at a largest step of
1 ns through their idle stretches; at 5 ns the time-difference bench, whose one-shot then switched
within one step, stopped at ss_cold, and at 2 ns both completed at the four corners with 23 and 20%
fewer time points at tt, 5 fC widths within 17 ps and pile-up shifts within 0.01 ns of the CI run of
9201835 (``signoff sim`` on the working tree).

In the trim bench the injected noise's 10 ns samples were still breakpoints of a pwl source. The
same piecewise-linear waveform as a function of time in a B-source sets none; at tt sample 1 the
run took 2452 time points instead of 2990 and 54.6 s instead of 62.5, with the same flip points.
Its calibration-state noise deck runs at 10 points a decade instead of 40: interpolated onto the
record's bins, a spectrum of 10 points a decade gives the rms up to the record's Nyquist frequency
within 0.3% of 20 points a decade, and each bin's density within 4%.

The bridge's clock edge was still a breakpoint, and the trim and channel benches spent about 10
time points on every clock period. A clock of digital events straight into the controller's
co-simulation stopped both benches ('time reversal in Icarus Shim VPI': a clock event ran ahead of
a rejected analog step). The trim bench's clock is now a smooth B-source with edges of about
0.5 ns, switched on and off in its low half; its edges fall on the solver's own points, at most one
largest step (less than a half period) late, which the controller, counting edges, does not see. At
tt sample 1 the trim run took 1608 time points instead of 2306, and at each corner's two samples
the errors, flip points and windows were those of the CI run of 9201835. With that clock and a
largest step of 10 ns, the noise's sample step, two of the 24 trim runs of a clean-clone CI run
stopped on their time step (ff_hot sample 4 in the search, ss_hot sample 5 in the read-out); at
7.5 ns all 24 completed (``signoff sim signoff/nestrak.toml trim`` on the working tree), with 1727
time points at tt sample 1. The read-out halves a span of 6 mV six times instead of 12 mV seven
times, the same 0.094 mV step; a flip point more than 3 mV from its target, three times the row's
limit, fails the run.

The time-difference, pile-up, over-range, channel and preamplifier-model transients end 50 to
250 ns sooner, each still past its last hit's ready time or its fit's span. The channel bench
with the same clock stopped at ss_hot as the 3 fC hit fired (9.340 us), so it keeps the bridge.

The servo-shift bench runs on the noise bench's channel less its ladders and comparators, which
hold about half of its transistors and set no DC level of SHOUT: the ladders draw the same current
from the reference pins in both modes, since CAL moves a half unit from the bottom of the string to
its top, and the comparators load SHOUT with their gates only. Its operating points, which needed
source stepping at ss_cold with the ladders, converged in gmin stepping at every corner and sample:
the 24 runs took 66 s of CPU time instead of about 500, with shifts of 0.0107 to 0.0329 mV against
0.0105 to 0.0321 in the CI run of 9201835 (``signoff sim signoff/nestrak.toml servo_shift`` on the
working tree). The ladders' binary trees leave the nodes between off switches joined to the rest
only through off devices, a likely cause of the operating points that needed source stepping in
the over-range bench; the loop bench, which has no ladders, needed it too, so there is at least one
other, and neither is tested yet.

Calibration bench on the model
------------------------------

Icarus cannot be run a second time inside one ngspice process: a second ``tran`` left the
controller frozen with only a message. The bench therefore runs all its calibrations in one
transient, pulses RST_N low between them and changes the model's offsets with ``altermod`` at a
``stop``. ``echo $&vec`` keeps six significant digits, which could no longer tell a read time from
its calibration's end beyond a millisecond, so the bench prints differences. ngspice writes an
unknown model parameter to stderr and runs on, so the first runs against a model without offset
parameters reported 21 failed checks instead of an error; every deck run by the measurement code
now fails on such a message. The model's op-amp first drove its output from an ideal source, and
the co-simulated calibration stopped on its time step at a breakpoint of the vote-noise source at
tt; through its 100 ohm output resistance the same run completes.

Hold margin of the controller
-----------------------------

A hold margin of 0.25 ns at clock-tree synthesis needed more than 100 hold buffers, and the flow
stopped at its maximum buffer count. A margin of 0.13 ns gave 0.105 ns of hold slack at the fast
corner with the 5% derate, until the counters were sized from their waits: with 56 flops the same
margin again reached the maximum of 101 buffers. A margin of 0.1 ns inserts 95 and leaves 0.082 ns
after routing at the fast corner (``signoff sim signoff/nestrak.toml flow --corner tt``), on top of
the SDC's 0.25 ns clock uncertainty, which applies to hold too.

Time-out hit
------------

With the multiple-feedback shaper at 5.0 mV/fC a 3 fC hit peaks at 15.1 mV at tt and fires comparator
two about 12 ns after comparator one, so it no longer exercises the time-out. The channel bench
keeps it and adds a 2 fC hit, which lies between the thresholds at every corner.

Peaking against R·C
-------------------

The 5 fC hit-to-peak time should follow the shaper's R·C (rppd and cap_cmim, 0.82 to 1.22 of typical
over the corners) within 5%. It missed by -5.7% at ss_cold and +8.9% at ff_hot (full ``signoff run``
of 98d166d). Fitting hit-to-peak as a + b·(R·C) between tt and ff_hot gives a part a of about 8 ns
that does not scale; the row needs a under about 4.5 ns at 19.8 ns. Three attempts, the first two
made when the multiple-feedback low-pass was built (Multiple-feedback shaper above), the third
measured with one 5 fC hit on the pulse bench's channel at tt and ff_hot:

1. A low-Q first cut of the multiple-feedback low-pass (Q about 0.1 to 0.2): lowest noise, but the
   tracking was no better.
2. Other Q values and another split between R1·C_pz and the low-pass's poles: the tracking moved by
   under 1%.
3. The shaper network at twice the impedance (four pole-zero copies instead of eight, R1, R2 and R3
   doubled, C1, C2 and the search capacitor halved), so that the preamplifier drives half the
   load: its output reached 77% instead of 64% of its step in 5 ns, but hit-to-peak went from 19.79
   to 18.56 ns at tt and from 17.66 to 16.57 ns at ff_hot, still +8.9% against R·C (a from 8.0 to
   7.5 ns), and the network's noise power would double.

Where a comes from, by replacing blocks of the same run with ideal ones: an ideal preamplifier (the
hit's charge on 0.5 pF and 398 kohm) still leaves +7.0% at ff_hot, and an ideal preamplifier and an
ideal op-amp (10 GHz) +5.5%, with a = 3.4 ns, 2 ns of it the centroid of the 1-2-1 ns hit itself
and the rest from what the ideal blocks leave (switch and device capacitance on the network's nodes,
the comparators' load), not split further. The real preamplifier adds about 4.6 ns. Its loop
gain near its 66 MHz crossover being set by gm·R1 against the pole-zero network would explain that,
but this was not run on its own; a first-order estimate puts a settling near 1 ns on 10 pF at
roughly 95 mS, some 5 mA in its input device against the channel's 3.8 mA. The row stays in
``signoff/pending`` with these figures.

Operating point of the model bench
----------------------------------

With the search load on SHOUT the model bench's shaper deck no longer found its operating point at
ss_cold (full ``signoff run`` of febda91): gmin stepping fails in every deck of this channel, and
source stepping gave up there. The same deck converged with 50 kohm, 1 Mohm or no resistor on the
search capacitor's node, and with 200 kohm under a 1 or 10 Gohm shunt, so the failure follows the
solver's path rather than the circuit. The deck now takes the loop bench's 1 Gohm shunt, and the model
figures of the four corners are 1.07 to 2.54% (CI run of 924910b).
