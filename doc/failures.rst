Design failures
===============

Each failure met while the first loop was built is kept here with its cause and fix, so that you do not meet it again.

Logic and its simulation link
-----------------------------

Relock timer never started
   A loss of lock from the locked state left the loop in pull-in for good, because the branch that clears the timer while locked had priority over the loss. The logic testbench's 256-cycle restart case showed it. The timer is now armed by the loss itself, and a testbench case checks that a second loss while relocking keeps the first deadline.

Two d_cosim libraries in one ngspice run
   ngspice crashed when a deck loaded two Verilator libraries, because both export the same entry points and d_cosim loads them globally. Each deck now loads one library, so the bit-order check is two decks.

Testbench race
   Checks that ran at the same instant as the edge monitor read stale values. The monitor now records 0.5 ns after the edge and the checks run at 1 ns.

vlnggen output name
   ngspice's vlnggen script names its library after the first argument that ends in ``.v``, so ``.sv`` sources gave a library under another name. The build links each top in as a ``.v`` file first.

Ring model and behavioural loop
-------------------------------

Phase model diverged at the first reference edge
   OpenVAF turned a ``ddt()`` inside an if/else into an implicit equation that failed with a time step too small. The derivative is now taken outside the branch.

No operating point for the phase
   The first transient point is not ``analysis("static")``, so the phase started wrong. The model also tests ``$abstime <= 0``.

Static lag under injection
   The injection pull let go late and left 66 to 86 ps of lag behind ref, which the loop would turn into a spur. The pull's target now leads by the pull's own settling, which leaves 0.1 ps.

fb edge moved by injection
   A wide plateau window moved the Nth fb edge by 23 ps when the ring lagged. A narrower window and a faster catch-up keep it in place.

XSPICE flip-flops added 1 ns
   ``d_dff`` and ``d_dlatch`` add their own rise and fall delays on top of the clock delay. Both are set to 1 ps in the stand-ins.

Register writes lost after reset
   The logic releases its registers through a two-flop reset synchroniser, so a write in the first cycles after reset is ignored. Benches write two cycles later.

Singular operating point on the spare bias output
   ibias_amp has no consumer in the behavioural loop. It is terminated there as in the core.

Bias
----

Start-up circuit never let go
   At tt the start-up node sat at 1.18 V and the output was 6.8 µA, and at ff and at ss -40 C it stuck near 1.69 V. The pull-down was too weak against the pull-up, so it became a 4:1 mirror of the bias node.

Model error at ss
   ngspice stopped with "Pclm is not positive" on a 20 µm long PMOS. The device is 10 µm long now.

No headroom at ss, -40 C, 1.71 V
   A standard-Vt PMOS mirror over the NMOS pair gave 0.25 µA. A low-Vt PMOS mirror gives 6.9 µA there.

DAC
---

Thevenin resistance too high
   A standard-Vt transmission gate is about 2.5 kΩ near 1 V at ss, so three in series passed 4 kΩ. The switches are low-Vt now, and the tap switches form the inner half of the T-switch.

Top tap low by 3.5 mV
   The wide PMOS power-down switch at the top of the string dropped 4.7 mV. An NMOS switch at the bottom drops about 1 mV.

rail_hi tripped 30 mV early
   The comparator's second stage mixed a standard-Vt PMOS with a low-Vt load. Matched device types and twice the load W/L hold both thresholds within 4 mV.

Bias pin near its limit
   The DAC's ibias pin sat at 0.36 V at ss, -40 C, close to the 0.3 V that tc_bias needs. A low-Vt diode raised it to 0.79 V.

Binary tap tree settled slowly
   A four-level tree on c0 to c3 met 4 kΩ, but half of its switches are always on, so about 5 pF of channel capacitance hung on the string and vint and full-scale settling was 23% slower. A two-level one-hot select (one switch per tap within a group of four, one switch per group carrying drive) keeps five switches on, halves the DAC's CPU and settles within 2% of the old decode on SAR-size steps.

Lone PMOS near 0.9 V at ss cold
   A PMOS-only path to the upper taps reached 4.26 kΩ at tap 8 at ss and -40 °C. NMOS devices in parallel on the paths to taps 8 and 9 bring it to 3.43 kΩ.

Step-based resistance read low
   The resistance taken from the 6 to 9 step can read low, because charge left on other switch nodes helps the step. The testbench now sweeps every code with an AC probe and fails above 4 kΩ or above 5 nA of leakage.

Leakage read from drift
   Reading the leakage into vint from its drift on 20 pF stepped between 0 and -0.25 nA. The testbench holds vint with a source and reads the current instead.

PFD and pump
------------

Lag overshoot at ss (open)
   UP minus DN matches a leading reference within 0 to 28 ps, but overshoots a lagging one by 30 to 46 ps at tt and ff and by 46 to 64 ps at ss, so ``dn_lag_ok`` is 0 at ss in ``bench/pfd_cp.sp``. With aligned inputs DN is 13 to 21 ps longer than UP. Widening sel changes the aligned case only. A likely cause, not yet checked, is that the DN flip-flop enters reset from a lower q level than the UP flip-flop when fb leads, because the gated fb pulse ends and only a weak keeper holds q_dn.

Leaner slip path not found
   A latch that sets once t_ld has passed with exactly one output high, and clears when both are high before that, has a dead band of about 100 ps of phase error in which neither write finishes, so slip keeps its old value. A lean slip path still needs a regenerative sample on one clock edge, and the slip path keeps its 78 transistors for now.

Testbench scripting
   In an ngspice control block, ``<``, ``>`` and ``|`` are taken as redirection and pipe, ``compose`` reads ``a -b`` as a subtraction, and vectors made after a ``tran`` are lost when the next run's plot takes over. The testbench uses ``lt``, ``gt`` and ``or``, brackets negative values, and copies results into variables before ``destroy all``.

Static phase offset at 0.22 vdd (open)
   The spo testbench misses its 40 ps at every corner. The worst sample is 72.9 ps at tt, 81.9 ps at ss and 77.5 ps at ff, and 9, 11 and 11 of the 20 samples lie outside. At tt the offset at 0.22 vdd spreads from -29.7 to 72.9 ps, against -28.5 to 35.8 ps at 0.5 vdd and -48.1 to 19.7 ps at 0.78 vdd, and without mismatch it is 33.0, 5.6 and -4.7 ps. Timing the pulses at the balance point splits the 33 ps at 0.22 vdd into 12.3 ps of PFD path skew (ref to UP slower than fb to DN), -5.5 ps of reset release, 25.4 ps of extra UP width that the pump needs, and 0.1 ps of leakage. In sample 3 (72.9 ps) the same split gives 27.5, -11.3 and 51.8 ps, in sample 5 (-29.7 ps) -11.1, 22.6 and -41.6 ps, so the pump carries most of the spread. The likely source of that share is the steering switches. At 0.22 vdd vrep sits 8 to 9.5 mV above vctrl, and the common source node of each pair moves by 3.8 to 8.8 mV (UP) and 5.5 to 7.5 mV (DN) between idle and on, with the step changing from sample to sample. The wide current source's drain puts roughly 100 fF on that node, so each millivolt of step is about 0.1 fC taken out of a pulse, which matches the pump's share of 0.2 to 0.5 fC a cycle. At 0.22 vdd the pump carries only 8 uA, so that charge becomes 25 to 65 ps. Which device's mismatch moves the step most has not been checked. At ss the PFD's share grows. In the worst ss sample (sample 10, -81.9 ps at 0.78 vdd) the cycle at -72 ps splits into -19.4 ps of path skew, -26.9 ps of reset release and -25.8 ps of pump, with 0.2 nA of leakage. A smaller replica offset, matched steering pairs with longer channels, or a smaller source node would each act on the cause. The first change is the next note.

Cascoded pump sources, first attempt on the offset (open)
   Every copy of icp_ref in the pump now sits under a cascode (p0c, p1c and p2c on vcascp), and n0c and n1c keep their W/L at a quarter of the drain area, so each steering pair's source node carries a small cascode drain instead of the 160/4 source's. vcascp is biased from the amplifier's bias and not from icp_ref, because a cascoded diode biased from its own current can rest with no current. Without mismatch the spo testbench at tt now gives 21.0, -12.9 and -5.3 ps at 0.22, 0.5 and 0.78 vdd (``--samples 0``). With its 20 samples the worst is 71.1 ps at tt (sample 14, 0.22 vdd, 9 outside), 72.6 ps at ss (sample 10, 0.5 vdd, 13 outside) and 71.3 ps at ff (sample 13, 0.22 vdd, 9 outside), against 72.9, 81.9 and 77.5 ps before, so the row is still missed by about 30 ps. The worst case hardly moved, so the source node's capacitance was not the main cause that the note above inferred. The cascodes also moved the middle of the range negative (at tt without mismatch from 5.6 to -12.9 ps), and at ss the offset at 0.5 vdd now spreads from -72.6 to 10.3 ps. These are the runs ``signoff sim signoff/treeclock.toml spo --corner C`` on commit f342684 (run folders build/signoff/spo_tt, spo_ss and spo_ff). The PFD and pump testbench on the same commit gives on-time 235, 290.5 and 186.4 ps and UP to DN mismatch 1.01, 0.93 and 1.11 % at tt, ss and ff (235, 291 and 187 ps and 1.02, 1.22 and 0.89 % before), from ``signoff sim bench/blocks.toml pfd_cp --corner C`` (build/signoff/pfd_cp_C). It runs at 200 steps a 750 MHz ring cycle without a time step too small and still has ``dn_lag_ok`` at 0 at ss. The loop bench, whose transistor cycles also run the pump at 200 steps a ring cycle, was not rerun on this change.

   An operating point of each tt sample at 0.22 vdd, with the sample's seed (sample N runs with seed N), gives vrep - vctrl, each steering pair's threshold difference and the UP to DN current mismatch. A least-squares fit over samples 1 to 6, 10, 11, 13, 14, 15 and 17 gives about -4 ps per mV of vrep - vctrl, 1.3 ps per mV of the UP pair's difference and -0.7 ps per mV of the DN pair's, 45 ps at zero amplifier offset, and 16 ps rms left over, which the PFD's paths, not in the fit, likely carry. vrep - vctrl spreads over -7.4 to 15.9 mV in those samples, so the amplifier's random offset is the largest single share. Its systematic part (+8.5 mV at 0.22 vdd and -7.5 mV at 0.78 vdd, from channel-length modulation in the 4x output copies) pulls the offset toward zero. Drawing those copies at 3.42x cancelled it (1.3 and -1.1 mV) but moved the offset without mismatch at 0.22 vdd from 21.0 to 39.1 ps (``--samples 0`` at tt), so that change was dropped. For sample 14 the fit predicts 31 ps against 71.1 ps, with only 3.6 mV of amplifier offset, so its pulses should be timed next.

   The amplifier's mirrors at twice the width and length were tried by hand on a copy of the spo deck at tt with the samples' seeds. It gave 29.9 ps at 0.22 vdd without mismatch, -49.1 ps in sample 5 (was -60.0), 49.4 ps in sample 13 (was 63.7) and 75.9 ps in sample 14 (was 71.1), so it was not kept. Meeting 40 ps needs the amplifier offset, the pairs' threshold difference and the PFD's path skew all cut, and the 45 ps that the pump leaves at 0.22 vdd with no amplifier offset explained.

Offset moved with the time step
   At the default reltol and 50 ps steps the PFD's pulses moved by up to 25 ps and the offset at 0.22 vdd read 8 ps, against 39 ps at 2 ps steps. The testbench runs at reltol 1e-4, which stays within 0.6 ps of a run at reltol 1e-5 and 5 ps steps.

Offset line through points 40 ps apart
   The charge is not a straight line in the phase at 0.22 vdd, and a line through two cycles 50 ps apart missed the balance by up to 8 ps. The testbench now repeats one cycle at that line's zero and corrects it with a step along the same slope.

Offset search read from rounded strings
   The search copies results into variables as strings before ``destroy all``. Outside sign-off ngspice writes six digits, which rounded vint to 10 uV and the charge by 0.1 fC in the known-answer test. The search now takes the differences of vint, vctrl and the edge times before it copies them.

Output buffer
-------------

Slow rise at ss
   The rise into 200 fF was 116 ps at ss. A larger last inverter gives 88 ps.

Testbench missed a bypassed latch
   Without the enable latch, 130 ps pulses still reached full swing and the runt check passed. The testbench also fails on any pulse shorter than 0.4 of a period now, and it fails a copy with the latch bypassed.

Divider
-------

Counter clocked from the ring output
   Clocked from the buffered ring output, the window would have needed a crossing into the tap domain whose safe phase depends on the ring's buffer delay. The counter is clocked from tap, so the window changes only while tap is low.

sel opened late
   sel reached 90% only 76 ps ahead of fb at tt and 780 MHz because two gates followed tap, one pulling up through stacked PMOS. A wider tap inverter with a low-Vt NMOS and wider pull-ups give 136 ps at tt and 102 ps at ss.

Window flip-flop late
   The window flip-flop shared the counter's clock and settled 167 ps before tap rose at ss. It has its own early clock now.

Testbench checks
   The first mux_sel check counted mux_sel's own edges, which follow sel by design, and the first margin check assumed a 50% tap duty. The checks now read the request node inside the block and take the margin from the tap fall.

Benches overrode the corner
   Decks that set ``.param vdd`` or ``.temp`` override the corner that sign-off supplies, because the deck's line comes last. The block testbenches now take both from the corner.

Ring
----

Finger width under the wrong compatibility mode
   ngspice run without the kit's compatibility mode (``set ngbehavior=hsa``) takes w as the width of each finger when nf is above 1, so every multi-finger device was nf times too wide and the first band plan came out 35% fast. Every ngspice run here now starts with that mode: sign-off writes it for its own decks, and the loop bench writes it into its run folder.

PMOS-only V-to-I amplifier
   A PMOS input pair cannot force the top of the control range, where 0.22·vdd of headroom is less than its source-gate voltage plus the tail. An NMOS pair beside it covers the top.

Miller capacitor across the forcing device
   Its current flowed through the current copy and put a zero near 7 MHz, with up to 12 dB of peaking, into I_vtoi. The compensation capacitor now runs from the amplifier output to vdd.

PMOS pair in triode at the bottom of the range at ss
   The summing diodes sat too high and the amplifier's loop gain collapsed. Low-Vt diodes fixed it.

Slow starving bias
   With a 1:8 diode ratio the bias pole sat near 11 MHz at ss. It is 1:4 now.

Band plan short at ss cold
   The first plan topped out at 822 MHz at ss and -40 C, where the starved ring is threshold-limited. The band spread was widened.

Select reached the mux after the ring's own edge
   With injection on in the transistor cycles at tt, the select opened on the tap's rise reached the mux 10 to 120 ps after fb's own Nth edge, because the ring's fb edge reaches the mux about 200 ps ahead of ref. fb's edge passed, the mux then turned to the still-low reference, and the period at the injected edge came out about 180 ps long with a partial runt. The divider's mux_sel now spans the whole Nth ring cycle, and the ring opens its own select on fb's fall, while fb and ref are both low, and closes it on the tap's fall. The select gate and its matching dummy loads on the other ring nodes slowed the ring by about 8% at tt.

Injection skew (open)
   With injection on at tt and 750 MHz, the ring's own fb edge arrives about 209 ps before ref at matched NAND gates, because the mux answers the slow starved fb edge early and the sharp ref edge late. By the plan's spur estimate that is near -16 dBc. The reference spur row stays pending until the mux or the reference path is matched.

Loop bench
----------

Ring stalled by the divider's starting state
   The first ring sweep held ref low and the divider out of reset. The operating point left the divider's window flip-flop set, so mux_sel stayed high and the ring sat on the static reference. The sweep now runs the reference and holds the divider in reset, as the logic does at start.

Behavioural ring at its metastable point
   The ring model's fb started at exactly vdd/2, the threshold of the logic's input bridge, and ngspice gave up after too many analog and event-driven alternations. The loop decks set fb low at the start.

Pump reference fit
   A straight line through the ring's icp_ref current has a negative offset, because the current bends upwards with vctrl, and the ring model refused a negative fixed current. The model takes any offset now, and the fit checks that the current is positive over the control range.

Breakpoints that slowed the run
   A pulse source on a spare node forced 200 steps a ring cycle, but ngspice cuts its step after every breakpoint, so ten refined reference cycles cost more than the rest of the run. The settling run no longer refines, and the transistor cycles run with a maximum step of a two-hundredth of a ring period instead.

Full transistor pull-in too long
   The whole pull-in on transistors needs about 220 reference cycles at 50 steps a ring cycle. A first attempt with behavioural PFD and pump was stopped after 30 minutes of CPU time, unfinished, so CI uses the two-run split.

Time step too small in the transistor cycles
   At 200 and then 100 steps a ring cycle, ngspice stopped at a pump edge with a time step too small on an internal source node of the pump's replica amplifier (tt at 25 ns, ss at 45 ns). The replica amplifier could give vrep only about one 10 µA tail while the pump steered 10 to 30 µA onto it, so vrep ran up to 137 mV away from vctrl and the idle input pair's tail node collapsed to millivolts. Each pair now drives vrep through 1:4 mirrors of 1 µm length, which keeps vrep within about 43 mV at every corner. The failure was not reproduced in a reduced deck, so the link is likely but unproven. The lock run of the transistor cycles now runs at 200 steps a ring cycle.

Reference level moves the ring's period (open)
   With injection off, the ring's period is 1.4% longer while the reference is high than while it is low, and each reference edge moves the next ring edge by 20 to 45 ps. The mux's idle reference branch switches its inner node onto n5 with the reference level. Moving the reference branch's select device to n5 removed the effect but made the injected path 300 to 700 ps slower than the fb path, a larger skew than the one it removed, so the mux was put back as it was. It stays open with the spur row.

Reference driver in the bench too weak for a wider mux
   With the reference devices of the mux doubled, the bench's two-inverter reference driver took 204 ps instead of 150 ps, and the ring in the core ran 3% slower than the ring bench's curve predicted. The mux change was dropped, and the transistor cycles now scale their search points by the ratio of the core's ring frequency to the ring bench's, measured in the alignment run.

Correction sign judged against the wrong pairing
   The first check paired each divided edge with its nearest reference edge. After the divider's reset release the first divided edge lands 2.5 to 5 ns after a reference edge, and the PFD, which had set UP on an earlier reference edge, paired it with the next one instead, so the pump pulled vctrl down while the nearest-edge error said the ring lagged. That check also judged the correction against the ring's starting 1% excess, which the first transient could erase. The transistor cycles now start in lock with injection on, and each step cycle's correction is judged against that cycle's own phase error.

Ring parked by the operating point
   The mux select can come out of the operating point high, and with the reference low the mux then holds the ring still until the reference rises. Each transistor run had its own first reference edge, so the ring started at a different time in each and the divider's first window moved by 1.5 ns between the alignment run and the search runs. Every transistor-cycle run now gives the reference one edge at 1 ns, and the injection request rises at the divider's release, as the logic raises it.

Reference placed late by its bench driver
   The reference was placed on the first divided edge at its source, but the two bench inverters delay it by about 150 ps at the core pin, which used up the mux window's early margin. The alignment run now measures that delay and the reference is placed so that it reaches the core on the divided edge.

Init file rewritten under a running deck
   With the settling run and the transistor cycles started side by side, each start rewrote the run folder's ngspice init file, and the settling run read it while it was empty. It then ran without the kit's compatibility mode and stopped on a model check of a multi-finger device. The init file is now written once per run folder, by a rename.

Divider released on a tap edge
   The divider's reset synchroniser samples on the tap's fall. A release about 170 ps from that edge left reset a ring cycle earlier or later depending on the time step, so the lock run at 200 steps a ring cycle missed the window that the alignment run at 50 steps had found. Two alignment runs now release half a ring period apart, and the one whose release lies farther from a tap fall is used.

Runs at different vint left reset at different counts
   Search runs started at their own vint reached the divider's release with the ring's phase moved by up to 0.5 ns, which again moved the first window by a ring cycle. Every transistor-cycle run now starts at the lock voltage, exactly like the alignment run, and a charge pulse onto the filter after the first injected edge moves vint to the run's own point.

UP held for a cycle after the PFD was enabled
   In one step run the PFD was enabled while the vint step's transient had fb lagging the reference by about 160 ps. UP then stayed on for most of the next reference period, vctrl rose 130 mV and slip was set. The same enable with fb leading worked. The cause in the PFD has not been found, and the PFD is now enabled only once injection has held the ring for four cycles, with fb leading by about 70 ps. The case stays open with the PFD testbench.

Step run at 50 steps a ring cycle
   In the CI run of the first injected transistor cycles, the step run at 50 steps a ring cycle settled with fb about 150 ps later against the reference than the lock run at 200 steps did at the same vint. With fb lagging by about 180 ps the PFD then kept UP on for most of a reference period, as in the enable case above, and the step checks failed at tt. The step run now runs at 200 steps a ring cycle too.

Search run outside the mux window
   A search run started at the ring's own lock voltage lagged the reference, so the reference edge arrived before the mux window opened, the ring was never injected and its phase walked away by 150 ps a cycle. Both search runs now start fast, and a search run with a reference edge outside the mux window stops the bench.

SAR left driving after a restart into manual mode
   The first wiring of the SAR kept its search running when a CTRL write switched to manual mode, so its trial code and its switch drive overrode the manual hold. The manual-path testbench caught it. A register restart now cancels the search.

Rail at the end tap
   The DAC's end taps and the rail comparators share the same two voltages, so a search that ends on DAC code 0 or 15 leaves vint on a comparator threshold. In the logic bench's core a vint that settles onto tap 0 from below reads as a low rail until the pump lifts it. No bench case has tripped on it, because the pump moves vint off the tap within a few cycles, but a comparator offset or a target just inside the tap could count 8 cycles and step a band that is not needed. The comparators' offset against the end taps is not measured yet.

Model bench
-----------

Comparison read as an output redirect
   In the model's behavioural decks, ``let rail_hit = high_max > 0.9`` made ngspice write to a file named ``0.9`` and left the vector undefined. Every comparison in a control block now uses ``gt`` and ``lt``.

Fit values lost between operating points
   Vectors made with ``let`` after an ``op`` belong to that analysis's plot, so ``destroy all`` before the next ``op`` removed them. The DAC and pump fits now keep each value in a string variable between the two solutions.

Settling run started from unknown logic levels
   Resistors were tried in place of the settling run's sixteen logic-pin drivers, to save their 64 transistors. The level bridges drive 0.9 V while the logic outputs are still unknown at the operating point, and a resistor passes that level where the two inverters did not, so vint started at 0.89 V instead of 0.40 V and was still 0.25 V apart 0.2 µs later. The settling run keeps its inverter drivers. Its start state therefore depends on how the drivers resolve an unknown level, which should be fixed before the drivers change.

Device bypass in the settling run
   ngspice's ``bypass`` option cut the settling run's CPU time by about 12% over its first 1.2 µs at tt, but the fb edges had moved by up to 1.6 ns and vint by 0.75 mV by then, one fb edge short. The option is not used.

Static pins on resistors moved the period error
   The transistor cycles' thirteen static pins were driven through 1 kOhm from their levels instead of through the two-inverter drivers, which moved the ring's edges by about 1 ps over the first 50 ns. At tt the transistor cycles then took 1379 s of CPU against 1666 s with the drivers (runs loop_tt_resistors and loop_tt on two cores). The search found vint 0.5853 V against 0.5857 V, and the lock run gave a period error of -127.8 ps against -97.2 ps, select lead 254 ps against 262 ps and spur -14.0 dBc against -14.2 dBc, while the count, the correction signs, the lock flag, the phase error and the power stayed. The drivers are back, so that the figures stay. The period error is taken while fb still walks by 75 to 86 ps over the last ten cycles, so it moves with any small change to the start.

Random jitter estimate
----------------------

Band legs and starving bias left out of the jitter estimate
   The control path's noise was taken from icp_ref, which mirrors nv beside the band legs, so the noise of the band legs, the vbp diode and the vbn mirror reached no term of the estimate. The deck now runs .noise on vbp and on vbn, whose devices set the starving currents, and takes the mean of the two noises referred to vctrl, device by device.

V-to-I noise above the specification's jitter limit
   The control path gave most of the estimate because xmnv, xmpr, xmprc, the band legs and the vbp and vbn diodes all ran at small currents and low overdrive, so their thermal noise was large beside their current. The amplifier itself gave little. I_vtoi now runs at eight times its first value through two resistors in parallel, xmnv and the legs are at 2 um L, the vbp diode is as large as a starving PMOS at four times its first current, and the vbn chain runs at twice the starving current. A single shorter resistor with xmnv at its old width was tried first, and it left I_vtoi 3 to 7% low and sloping over the control range, because the shorter resistor reads differently and nv rose. The ring's currents, the band curves and icp_ref stay close to their first values, at the cost of a larger supply current in the V-to-I and the bias diodes.

Select latch and windows
------------------------

Set held back by its own clear
   The first select latch cleared while fb and n1 were high, with fb on an NMOS of the clear stack. n1 stays high for two stages after fb falls, so at the set the clear stack stayed on until fb dropped below the NMOS threshold, and the set PMOS had to win against it. selp rose 221 ps after fb's fall at tt, and the select reached the mux only 0.22 T ahead of fb's rise at 664 MHz. The clear now qualifies n1 with n3 low, which turns off a stage before fb falls, and the set device is driven by its own sharpened copy of fb. The set then moves n5's rise by less than 1.5 ps at tt and ss.

PFD window from tap and clk
   clk is n1 through the ring's output buffer, which takes about 150 ps at tt, so its fall comes no earlier than tap's rise, two stages before fb's Nth rise. A window opened there keeps T/5 less a gate delay of lead, about 0.15 T at tt, too close to T/8 for ss. tc_div therefore takes fb as a port and passes the window on at fb's falls.

Slow n5 rise after the injected edge
   In the select bench, n5 rises 16 to 33 ps (tt) and 21 to 73 ps (ss) later after fb's first fall following an injected edge than in the other cycles with the reference high, even where the select closed 80 to 580 ps before that fall. With injection off, the first cycle after the reference's rise shows no such step (221.0 ps against 220.7 ps at tt). The cause is not found. The charge that the 24 um select devices move onto the mux's starving nodes at the clear, and the state that the mux's inner nodes keep from the injected cycle, are the candidates, and the mux section is being changed. The same runs show that the period after an injected edge follows the reference's phase by about 0.8 ps a ps at 480 MHz tt (1983 ps after a reference 113 ps early, 2359 ps after one 372 ps late, about 2124 ps on time), so one reference period moved by t_inj moves the next cycle's phase the other way by most of that. The bench therefore cannot place the reference at exactly ±t_inj, and it prints the phase of every judged cycle.

Late edge after a removed reference pulse
   The starved copy of fb was meant to clear a select that saw no reference edge about 3T/10 after fb's rise. In the bench the longest period around a removed pulse is 1.65 to 1.71 T at tt and ss, so the edge comes about 0.7 T late. The ring does not park, but the delay and the clear path are not yet trimmed to the plan's figure.

Close margin with an early reference at ss
   At ss and 780 MHz the select closes only 11.5 ps ahead of fb's next fall with the reference 89 ps early, and 12.4 ps after it with the reference 112 ps early. An early reference shortens the stages after the injected edge, while the clear still takes n1's rise, the latch and two drivers. A faster clear path or a clear from an earlier node is needed.

Ring held on the pulse after a removed one
   In the select bench at 480 MHz, the reference pulse that follows the removed one sets the select with the reference already high, and the ring stops until that pulse falls. At ff (-40 °C, 1.89 V) ref_rep rose 173 ps after fb's fall and 33 ps before selb fell, at tt 167 ps after fb's fall and 83 ps before selb fell. With sel high and ref_rep high, n5 stays low, so n1 stays high and n3 high, n3b keeps the clear stack off, and fbd follows fb low. The ring and the divider were held for about 10 ns, from n5's expected rise to ref_rep's fall. Once ref_rep fell, the wave went round, fbd cleared the select 0.75 ns (ff) and 0.91 ns (tt) after fb's rise, and mux_sel then fell. The cause is the late edge after the removed pulse, 0.57 T at ff and tt, which makes the next reference lead fb's own Nth rise by about 0.48 T, while the select reaches the mux about 0.45 T ahead of that rise at ff 480 MHz. A reference that leads by more than the select's lead will always meet this state, so a shorter starved delay alone leaves the hazard in place for a larger phase step. These runs used the ff deck that signoff wrote, and a tt copy with the tt model header, at 480 MHz only, with n3, tap, fbd, selp and n3b saved and the judged run extended by 14 ns.

   The bench stopped three periods after that pulse and judged the removed pulse only up to it, so no figure showed the hold. It now runs past the pulse's fall, and the removed pulse is judged to the end of the run, with the time since fb's last rise counted as a period. On the runs above this gives 5.12 T at ff and 5.11 T at tt for ``missing_late``, where the rows read 0.5702 T (ff) and 0.5751 T (tt) before. The circuit is not changed here. Gating the set with the reference low, or a clear term for ref_rep high with n5 low, would need a matching load on fb and would move the tt timing.

   On commit a15c373 the bench gives every row at ff and at its crossings, so the calibration run that found no fb rise on an earlier commit was not reproduced. The same runs show that the bench places its judged edges loosely at ff, where the entry edge reached the mux 200 ps after fb's own rise and the first period after an injected edge grew by about 0.8 ps for each ps of lateness, so the cycles meant to be on time landed 186 ps and 427 ps late and the late case 33 ps early. The BSIM error "u0 at current temperature is not positive" on xring.xmnss appears when the written deck is run by hand without the run's .spiceinit (ngbehavior=hsa and the other settings that signoff writes). With that file the deck runs cleanly.

Settling run and bench CPU time
-------------------------------

Gated output buffer in the settling run
   Over the settling run's first 0.6 µs at tt the output enable stays low, yet the transistor output buffer made the run take 152,846 Newton iterations at 35,365 time points (7,703 of them rejected), against 106,980 at 28,588 (3,550 rejected) with the behavioural buffer, and 293 s against 137 s of CPU time (user and system, one run each on a loaded machine). The buffer's input inverter, delay chain and enable latch switch with the ring in every cycle whether the gate is open or not, and their sharp edges after each ring edge cut the time step and add iterations for the whole circuit. With a static input and the enable low the buffer needs only two iterations a step, so no node is left drifting or at mid-rail, and its output stage does not switch. The gated chain draws about 0.1 mW at 750 MHz against 0.97 mW enabled (``gated_power_mw`` and ``power_mw`` of the output buffer testbench). Stopping the chain while the buffer is gated was not tried, because a chain restarted by the enable could open the latch for only a sliver of a window, which could leave its store node undecided as the gate opens. The settling run therefore uses the behavioural buffer, whose input load the fitted ring already carries, and the transistor cycles keep the transistor buffer for the power and the spur.

ngspice analysis time is wall time
   The loop and model benches took each run's CPU time from ngspice's "Total analysis time", which in this build is elapsed time. The settling profile above reported 558.7 s for a run that used 293.3 s of user and system time, on a machine with a load average near 14. The fits and model benches now add up the kernel's user and system time of their finished child processes, which the load does not inflate. The loop bench still prints ngspice's own figure.

Coarser steps in the model's behavioural loops
   A maximum step of 53.2 ps instead of 26.6 ps, with the ring model's output sharpness at 3 instead of 6, cut the SAR run at N = 15 from 491,650 to 322,073 time points and at N = 10 from 432,061 to 262,035, with the same final codes and lock times of 9.37 and 9.59 µs against 9.39 and 9.55 µs. With the sharpness left at 6 the coarser step gave 516,560 time points, because the ring model's edges then set the step and 154,256 steps were rejected. The change is not used, because the input bridges place every edge on the step grid, and 53 ps is half of t_ld, and because the hand-over sweep and the fallback run were not rerun with it.

Next terms of the settling run
   With the output buffer behavioural, a behavioural DAC cut the run's first 0.6 µs at tt from 106,980 to 99,677 Newton iterations and a behavioural PFD to 102,341, while the CPU time of the three runs (137, 136 and 148 s) lay within the noise of the loaded machine. From a static buffer's cost of about 1.6 µs a transistor and iteration, the DAC's 159 and the PFD's 162 transistors are each estimated at a fifth of the run's time. Both blocks stay transistors in the settling run, and neither was made leaner here.

Ring phase after a shorter bias wait
   The settling run's bias wait now runs on a 4 ns reference, which ends the run 672 ns sooner, and the bands that the ring sweep leaves untimed take band 3's curve in the model card. Both were expected to leave every figure the same. The lock flag did rise exactly 672 ns sooner at tt and ss (at ff one reference cycle after that), with vint at the end of the hold the same to 1 uV at every corner. The first phase error moved from -1351.0 to -1514.9 ps at tt, from -1515.7 to -1410.5 ps at ss and from -1563.4 to -1241.9 ps at ff, and ``phase_error_ps`` from 2.5 to 3.4, from 4.0 to 4.1 and from 11.1 to 12.7 ps. The ring runs free through the wait in the logic's reset band, so its phase when the divider leaves reset depends on the wait's length and on that band's curve. Its next rise after edge 67 moved by 169, 108 and 337 ps at tt, ss and ff, which accounts for the first phase error's change. With band 0's own curve kept, the shorter wait alone moved that rise by 7.6 ps at tt and the first phase error by 7.9 ps, left ``phase_error_ps`` at 2.5 and moved the lock flag one reference cycle later, so the lock flag's time holds only to a reference cycle. Both changes were kept, because that phase was never set by the design (the runs are listed in "Bench CPU time", section "Settling run and loop ring sweep").

Pump offset, second round
-------------------------

Offset testbench too slow
   The spo testbench took 46 to 63 s of ngspice analysis time a sample at tt, most of it in fb's edges behind the closed gate, which toggled through every reference cycle. fb now gives only the (N-1)th and Nth ring cycles around each Nth edge, the step is capped at 200 ps instead of 50 ps, and the zero comes from the parabola through the three cycles. Three attempts on the way were dropped. Without the (N-1)th cycle the offset at 0.22 vdd moved by 1.9 ps, because the PFD's fb path then meets its first edge for a long time. A step cap of 300 or 500 ps moved the third cycle's charge at 0.22 vdd by 22 aC (2.6 ps), while 200 ps stays within 0.1 aC of 50 ps. A parabola through a third cycle 2.4 ps from the first failed a sample, because a cycle's charge scatters by about 20 aC with the time steps, so the line is kept when the third cycle lies within 5 ps of another. The testbench now takes 19.5 to 22.2 s of analysis time a sample at tt in runs beside the old search (25.5 to 50.8 s in a 20-sample run with the machine's load near 12), against the plan's 11 s, so its CPU time stays open.

Offset under-read far from the first two cycles
   On the returned circuit (commit 40c5296) the testbench's 20 samples give a worst of 69.6 ps at tt (sample 14, 9 outside) and 80.2 ps at ss (sample 10, 13 outside), where the old search had read 67.6 and 72.7 ps. In ss sample 10 at 0.5 vdd the first line's zero lies at -61 ps, 50 ps outside its two cycles, and the third cycle there still carries 0.27 fC. The old step along the line's slope (24.6 uA) gives -72.7 ps, while the parabola's slope there is 15.9 uA and its zero -80.2 ps. Such a sample needs a fourth cycle at the parabola's zero, which the testbench does not run yet, so its figure can still be a few ps short.

Steering pairs at 8/0.5 um
   Both steering pairs were drawn at 8/0.5 um (nf=2) for threshold matching, with the old amplifier. Without mismatch at tt the charge into the filter at 0.22 vdd was -3.8 fC a cycle whatever the phase (the line's slope came out at -9.4 uA), and at 0.78 vdd the slope was 56 uA against 33 uA and the offset -35.8 ps. The switches' channel charge and gate overlap are about seven and two times larger than at 4/0.15 um and 2/0.15 um, and they feed through onto vctrl on every edge. This was run by hand on a copy of the spo deck (``--samples 0``, 0.22 and 0.78 vdd only). The pairs stay at 4/0.15 um and 2/0.15 um. Larger pairs need matched dummy switches on vctrl or a smaller channel charge.

Replica amplifier at 16 and 4 times the area (dropped)
   The amplifier's mirrors were drawn 4 um long at four times their width (16 times the area) and its input pairs 2 um long at twice their width (4 times). Without mismatch the offset at tt went from 20.4, -12.9 and -5.6 ps to 35.8, -12.9 and -8.5 ps at 0.22, 0.5 and 0.78 vdd, because the long copies lost the channel-length modulation whose +8.5 mV of systematic amplifier offset had pulled the offset toward zero (the note on the cascoded sources above). With its 20 samples (``signoff sim signoff/treeclock.toml spo --corner C`` on commit 1bac6f5) the worst was 73.3 ps at tt (sample 14, 0.22 vdd, 9 outside 40 ps) and 90.0 ps at ss (sample 10, 0.5 vdd, 15 outside), against 67.6 to 72.7 ps before, so the amplifier was returned to its old sizes (commit a6825f2). Its random share at 0.22 vdd fell from about 20 ps rms to about 6 ps rms (the fit below), so it should come back together with a larger pump current at the bottom of the range.

Pump current raised through the V-to-I's fixed part (dropped)
   Doubling icp_ref alone (xmncp at 5.1 um, by hand, tt, no mismatch) moved the offset at 0.22 vdd from 35.8 to 11.2 ps with the large amplifier, so most of the systematic term is a charge of about 0.3 fC. The V-to-I's fixed current (xmpf at 37 um, nf=8) was then raised, R_deg lengthened to 27.3 um so that I_vtoi at 1.4 V held, and alpha raised to 3.11/32. icp_ref went from 5.75 to 9.69 uA at 0.4 V and from 22.69 to 27.80 uA at 1.4 V, and I_cp*k_n by about 6%. The ring bench met its rows (lowest output 338.6, 333.3 and 369.7 MHz, highest 1299, 1108 and 1621 MHz, overlap at least 64.3, 58.2 and 67.2% at tt, ss and ff, icp_kn_min_uav 7.90, 5.54 and 9.99). The spo testbench's 20 samples at tt gave a worst of 45.9 ps (sample 10, 0.5 vdd), 3 outside, against 71.1 ps. The model bench at ss (commit 3135817, ``signoff sim signoff/treeclock.toml model --corner ss``, 962 s of user time) kept the loop inside its rows (bw_mhz 1.404 to 1.833, pm_deg 61.91), but rj_ps rose from 8.34 to 13.43 ps, with tc_bias's term at 10.95 ps against 3.06 ps, because xmpf mirrors the bias current and the fixed part was then about a third of I_vtoi at 750 MHz. In the same run no SAR run locked within 20 us and neither manual hand-over enabled the pump, and the cause was not found. The V-to-I and alpha were returned to their old sizes (commit 1bac6f5), and the model bench at ff was not run. The fixed part needs a source whose noise is small beside I_vtoi, for example a resistor, and the SAR failure must be understood first.

Offset sensitivities with the large amplifier
   An operating point of each of the 20 tt samples of the raised-current run, with the sample's seed, gives vrep - vctrl and the threshold differences of su1 and su2 and of sd1 and sd2. A least-squares fit of each sample's offset on them gives the following. At 0.22 vdd (9.7 uA) the amplifier gives -3.0 ps/mV over 1.9 mV rms (5.8 ps rms), the UP pair 0.66 ps/mV over 9.5 mV rms (6.2 ps), the DN pair -0.31 ps/mV over 15.8 mV rms (4.9 ps), 13.9 ps rms is left over, and the fit's offset at zero is 20.1 ps. At 0.5 vdd the shares are 5.4 ps (amplifier, -5.0 ps/mV), 0.8 ps (UP) and 8.8 ps (DN, -0.56 ps/mV) with 11.0 ps left and -22.9 ps at zero, and at 0.78 vdd 4.6, 0.8 and 11.1 ps with 11.6 ps left and -24.1 ps at zero. The residual of 11 to 14 ps rms, likely the PFD's paths, is now the largest single term, and the DN pair the largest in the pump.

Transistor cycles and injection entry
-------------------------------------

The figures below come from runs at tt on commits 86994fb to b558485, and at ff on 9dc94e7, made outside CI on two cores shared with other runs, so their CPU times read high.

Zero-charge search extrapolated outside its points
   The search ran at 1.5% and 3% fast and put the zero on the secant through the two drifts. At tt both drifted down (-51.6 and -132.2 uV a cycle), the secant gave 0.5848 V, and the lock run there drifted +53 uV a cycle with fb 69 to 86 ps late. At ff in the CI run of b473a26 the secant lay 13 mV below both points, and the lock run paired the wrong edges. The drift is far from linear in vint: at tt it was +1202 uV a cycle at 0%, +2293 uV at 0.5%, +40 uV at 1% and -45 uV at 1.5%. The search now starts at 0% and 1.5%, widens once beyond the nearer end when both drift alike, and splits the bracket in three, so the zero is interpolated between two neighbouring points of opposite drift. A search that cannot bracket stops the bench.

Lock run at the first bracket's secant
   Interpolating inside the first bracket (0% and 1.5% at tt) put the zero at 0.5937 V, beside the 1.5% point, because the 0% point's drift is twenty-five times the other's. The lock run there drifted -61.7 uV a cycle with fb 130 to 142 ps early. That is why the bracket is split once more before the lock run. With the split, the zero came out at 0.5916 V, between +40.2 uV a cycle at 1% and -45.0 uV at 1.5%, but the lock run there still drifted -49.5 uV a cycle with fb 104 to 122 ps early, against +53 uV and fb 69 to 86 ps late at 0.5848 V. The drift over cycles 2 to 5 of a search run is not yet the locked drift, so a search of five cycles a run does not find the locked zero. Taking the zero from the lock run itself, or a longer last run, was not tried.

Search point that pumped away
   At ff the 0% point pumped vint up by 7.06 mV a cycle, so its mean vint (0.4500 V) lay above the 1.5% point's (0.4492 V), and a bracket ordered by the mean vint paired those two and put the zero at 0.4493 V. The points are now ordered and interpolated by the vint each run was set to, which at ff brackets the zero between 0% and 0.5% (-7.6 uV a cycle) and puts it at 0.4407 V.

Two-cycle pattern at ff
   The ff lock run at 0.4407 V held 15 ring edges in every cycle with the slip flag low, where the CI run of b473a26 had paired the wrong edges, but fb's error alternated between about -110 and +30 ps from cycle to cycle (as in review item T13). The step back at cycle 16 then read only +17 ps against the mean of that pattern, below the 50 ps that the check needs, so cycles_sign_right was 0 although both corrections had the sign of their errors (-148 ps with -43.2 uV, +17 ps with +15.0 uV). The period error was 120.6 ps, the select closed 59 ps after fb's fall, and the spur was -16.0 dBc. Judging each step against the same parity of the pattern was not tried.

Stall after the injected edge
   The period pattern of every locked cycle shows the select closing after fb's next fall (the stall of the plan's injection timing section). On 86994fb at vint 0.5848 V the fifteen periods of a cycle ran 1150 to 1165 ps into the injected edge, 1631 to 1639 ps after it, 1333 ps while the reference was high, 1302 ps across its fall and 1317 ps while it was low. The select closed 308 to 326 ps after fb's fall, so the period error by the new definition (the largest deviation from the cycle's mean) was 306.5 ps. At 0.5937 V with fb leading, the periods were 1391 to 1405 ps, 1481 ps, 1327 ps, 1288 ps and 1311 ps, the select closed 84 ps after fb's fall, and the period error was 148 ps. The remedy is the select latch in the ring, which is a separate change, and the bench only measures it.

Injection entry slips at every corner
   The entry run (``make entry``) starts the pump-only loop at the vint where the core's ring runs at N times the reference, enables the PFD on an aligned pair of edges, and raises the injection request after six reference cycles. At tt the pump-only cycles settled at +13 to +18 ps with the slip flag low, and the injected cycles then went +192, -665, -1531, -255 and -22 ps before settling near +100 ps, with the slip flag high in 17 of the 20 held cycles. At ss the last pump-only cycles were at -8 to -64 ps with slip low, and the injected error ran up to +1522 ps with one count of 14 and slip high in 19 cycles. At ff the pump-only loop had not settled (+77 to +251 ps over its last four cycles, slip high), so that run does not show an entry the sequencer would make, and its injected cycles lost the window altogether. At tt and ss the entry fails as in review item T13. The select's late closing is the likely start and has to be fixed before the entry is judged again. The ff run needs more pump-only cycles or a better start, which was not tried.

Injection mux and reference replica
-----------------------------------

Idle reference branch on n5
   With injection off, the ring's period at tt was 1344 ps while the reference was high and 1327 ps while it was low, because the mux's idle reference branch, with its data device at n5, joined its inner node to n5 at one reference level. The select devices now sit at n5 in both branches, so the off select device keeps the idle branch's inner nodes off n5.

Select devices at n5 slowed the mux
   With the select devices moved to n5 at their former width (twice the data devices), the ring ran about 26% slower at tt (band 3 tap 3 561 MHz against 763 MHz). Setting the inner nodes' junction areas to zero changed nothing, so the on select device's channel, which now swings with n5, was the load. The mux's delays from fb to n5 were 144 and 432 ps against 69 and 189 ps before. Select devices at half the data devices' width gave 114 and 271 ps, and starving devices at twice a stage's width then gave 80 and 180 ps, close to the other stages, and a period within 3% of the former one at the same control voltage.

Shared starving node followed the reference level
   With the select devices at n5 but both branches on one starving pair, the period was still 0.87% longer while the reference was high (1300.5 ps against 1289.2 ps at band 3, 0.58 V, tt), because the idle branch's data device joined its channel and inner node to the shared starving node at one level. Each branch now has its own starving pair, which took the difference to about 0.01%.

Reference edges kicked the ring's bias
   With each branch on its own starving pair fed from vbp and vbn, the periods next to a reference edge still moved by up to 4.4 ps (the period holding the second fall) and settled over three periods, because the replica's and the reference branch's starving devices couple their source nodes' swing into vbp and vbn. Those four devices now take their gates through an RC of about 40 ns, which left every period within 0.5 ps of its plateau.

Plain inverter ahead of the replica
   The first replica was a plain inverter followed by one copy of stage 4. Its sharp input and its starving node, which recovers fully in the 10 ns between reference edges, gave ref_rep a fast start and a slow top (0.2 to 0.5 V in 32 ps against fb's 92 ps, 0.9 to 1.1 V in 145 ps against 96 ps, band 1 at 480 MHz, tt). With both edges aligned at the PFD, the reference then reached n5 14.4 ps after fb at 480 MHz and 2.4 ps after at 750 MHz. A copy of stage 3 with n3's loads in place of the inverter brought the same case to 6.3 and 0.2 ps.

Stall in the skew bench
   The first skew bench raised mux_sel three ring periods before the reference edge. The present select opens at once, so the mux held n5 on the low reference and the ring stood still until the edge came, which left the next stages' starving nodes fully recovered and gave 6.3 ps at 480 MHz. The bench now takes fb's edges from a first run and times the reference on the ring's own next two rises, so no select design stalls the ring. Band 1 at 480 MHz then gave 1.9 ps.

Replica skew under mismatch
   The skew bench's 20 fixed-seed samples at tt put the mux's own share (the reference branch's delay from ref_rep to n5 less the fb branch's from fb) at a mean of 2.9 to 3.5 ps with a sigma of 4.3 to 4.5 ps and a worst of 13.7 ps at 480 MHz, and a mean of -2.3 ps, sigma 2.1 ps and worst -6.3 ps at 750 MHz, against the plan's 5 ps. The PFD gates' share, taken on bench copies of tc_pfd's minimum input gates, is larger still (sigma 9.5 to 15.3 ps, worst 41.5 ps), because those gates switch on the ring's slow edges. No attempt on either has been made yet. Wider mux data and select devices would cut the mux's share at the cost of load on fb and n5, and larger PFD input gates would cut the PFD's.

Ring bench CPU time
   On a quiet machine the ring bench at tt took 78.0 s of CPU before these changes and 108.9 s after (40% more, against an aim of about 30%). Every sweep point now carries about 26 more devices (the two replica stages and their loads, the RC filter, the reference branch's starving pair and the bench's PFD gate on ref_rep), and the run at the 750 MHz lock point adds 51 ns. No attempt to trim it has been made yet.

Logic recovery paths
--------------------

Each case below was added to the logic bench and run on the logic as it stood (commit 0fda6fc) with ``taskset -c 4 vvp -n`` on the bench's own Icarus build. All 23 earlier cases passed in that run, and the eight new cases failed as described.

Search that ended with the switch open
   The SAR raised its done flag on the edge after its last window, and the stepper loaded the search's code one edge later. For that one reference cycle the switch was open and the band and DAC showed the stepper's old code. The new case ``search_end`` checks every cycle of the six SAR searches and their holds, and found 6 of 1894 cycles with the switch open or another code, one at the end of each search. The SAR's code and the switch are now kept for the cycle of the done flag, so the stepper's load on the next edge changes neither, and the case finds 0.

No wait for the bias
   The sequencer left its start state on the first edge after the synchronised reset release, so the switch drove the DAC 59 ns after release in both SAR and fallback modes, while the bias may still be starting. The case ``bias_wait`` expects the first drive 1.0 to 1.1 µs after release. The sequencer now stays in its start state for 48 cycles after the synchronised release, so the switch first drives 999 ns after the pin's release in both modes (50 cycles less the bench's 1 ns offset), and the model's SAR lock time grows by the same amount. The wait is counted once after reset and not again at a restart. The loop bench writes its registers during the wait, so its hold now ends at edge 67 instead of 24, and its phase step and vint step moved with it.

Strap pins followed live
   N followed the strap pins until the first CTRL write. A strap of 9 read back as N = 9 without bad_write, and the case ``strap_illegal`` showed that a later strap change to 12 moved N to 12 with no restart. The case ``strap_change`` moved the strap from 13 to 11 after release, and N followed it to 11. The straps are now taken once, on the first edge after the synchronised release, as a CTRL write of N. A value below 10 sets bad_write and leaves N at its reset value of 10.

MANUAL write and mode change in lock
   A MANUAL write in manual mode moved the band and DAC on the same edge that raised the restart, while the core's retimed output enable was still high (``manual_write_in_lock``). A change of mode from lock moved the code the same way, from manual to SAR and from SAR to manual (``mode_change_in_lock``). The restart from SAR lock through CTRL already showed the enable low, because the SAR's first trial code comes a cycle later, and it is now judged as well. The register file now keeps the written fields apart from those that the core sees, and the sequencer applies them when it leaves its start state, no sooner than 8 cycles after the enable request was last high, as the stepper's band step does. N, mode, band and DAC therefore all wait, and the new mode's first code (the SAR's code 32 or the stepper's code 32) shows on the same edge.

Step count kept over a locked life
   The fallback stepper cleared its step count only at a start or a search's load. In the case ``four_relocked_steps`` the rails were forced in turn at N = 12, so that each step moved between bands 1 and 2 and relocked. The first three steps relocked, and the fourth set out_of_range with the loop in band 1. The count is now cleared while the lock flag is high, and all four steps relock with no search. The rails are forced on the comparators' outputs, because four drifts between bands 1 and 2 on the behavioural core would take several thousand cycles each.

Livelock on slips under injection
   With slip raised whenever injection was requested, each loss of lock in the INJECT state set loss_of_lock and started the 256-cycle relock timer, which restarted acquisition before the 512-cycle acquisition timer could count its restart. The case ``inject_slip`` ran 6 searches in 4000 reference cycles with out_of_range never set and loss_of_lock set without any lock. loss_of_lock and the relock timer now start only from the lock flag, so the acquisition timer restarts once and then sets out_of_range, after 2 searches and 1674 cycles, with loss_of_lock clear.

Hand-over from tap 0 after the bias wait
   The model bench at tt on commit 9a78f69 (``taskset -c 4 signoff sim signoff/treeclock.toml model --corner tt``) gave ``sar_lock_us`` 10.51 and ``fallback_lock_us`` 5.47, about 0.9 µs later than before, as the wait adds. Its manual hand-over at N = 10 from band 2, tap 0 (lock point 0.441 V) now ends in out_of_range at all four reference phases, the unmoved one included, against three of four before, so ``handover_misses`` went from 3 to 4. The divider is now released 43 cycles later, so the ring's free-running phase at the first comparison differs. This points to the known trip near the lower rail at one more phase rather than to a new path, which was not checked further. The loop bench at tt on commit 33e8126 still locks (lock flag at 4.23 µs against 3.37 µs, ``phase_error_ps`` 1.7).

Logic bench CPU time
   On commit 0fda6fc the bench (``taskset -c 4 signoff sim signoff/treeclock.toml logic``) took 89.9 s of CPU for its 23 cases, at the plan's 90 s. The eight new cases took it to 132 s on the old logic and 121 s on a first version of the mended one. The behavioural core now takes 200 steps a reference period instead of 400. It splits its steps at every divided edge and times the phase detector's pulses from exact edge times, so every case still passes with the same codes and lock times within 0.15 µs, except ``boundary_band3``, whose target sits on band 3's lowest tap and whose search now ends on code 36 instead of 35. The 31 cases now take 63.5 s.

Jitter estimate and model figures
---------------------------------

Whole-period reset weighting
   The jitter estimate weighted every source by 4·sin²(πf/f_ref), the error built up over a whole reference period, which only the last ring edge before the injected one carries. Edge n of a cycle carries n ring periods of it. In the band from 10 kHz to 25 MHz at N = 15 the whole-period weighting gives 2.95 times the edge-averaged variance for a white frequency source and 3.4 times for a flicker frequency source, against a seeded Monte Carlo of the reset process that agrees with the edge-averaged weight within 1% and 4%. On the same circuits the estimate at tt fell from 9.88 ps (commit 0fda6fc) to 5.98 ps (commit ccfb612). At ss it is 5.07 ps on commit ccfb612, against 8.34 ps on commit 4de6b73, whose tc_cp and tc_dac differ. The estimate now averages the weight over the N edges of a cycle.

Band cut at 19.95 MHz
   Every .noise deck sweeps 10 points a decade, and the integral took only the sweep's points inside the band, so it stopped at 19.95 MHz. The densities are now interpolated log-log onto a grid that ends exactly at 25 MHz, and a sweep that does not reach either end of the band stops the estimate.

Figure of merit on the kick run's supply
   The figure of merit took the kick run's whole supply, which held the ring, tc_bias and the bench's own gate loads (2.209 mW at tt on commit 0fda6fc). The loop's power at 750 MHz, summed from the bench's block runs, is 4.161 mW at tt and 3.887 mW at ss on commit ccfb612, of which the output buffer draws 0.965 and 0.886 mW.

Rail thresholds at the end taps
   The behavioural DAC tripped its rails at the end taps, while the transistor DAC compares vint with string nodes half a step outside them (33.6 mV at tt). Hand-over settings driven from tap 0 then set out_of_range in the model (three of eight at tt on commit 0fda6fc, four of eight at ss on commit 4de6b73). The model now reads both thresholds from the DAC's string at the corner, and every setting locks.

Model bench CPU time
   On commit ccfb612 the model bench printed ``model_cpu_s`` 638 s at ss and 789 s at tt against the plan's 600 s a corner, on a machine whose load average was about 14. Run side by side on one core at tt, commit 0fda6fc printed 693 s and commit ccfb612 677 s with the figures of the runs above, so the new power runs (the output buffer and the DAC in lock, 3.7 and 4.5 s of CPU alone) are inside the runs' spread. The same bench printed 529 s at tt on commit 0fda6fc on a quiet machine. No cut of the kick run or the SAR runs was tried. The SAR runs already end about 0.2 µs after the lock flag, so only their time step is left to cut. No run with a coarser step has been made.

Rail comparators
----------------

Rail decision after a search that ends on an end tap
   The rail comparators compared vint with the end taps themselves, so a search that ends on DAC code 0 or 15 left vint on a comparator threshold (see Rail at the end tap above). The logic bench's two end-tap cases were run against a copy of the core with its thresholds on the taps and a comparator offset of one sigma towards each tap (13.2 mV low, 4.8 mV high, from the DAC testbench's 20 mismatch samples at tt). At N = 10 and 285.2 MHz the search ended on code 0, rail_lo was counted for 8 cycles while the pump lifted vint off the tap, and the refused step below band 0 set out_of_range for a target inside band 0. At N = 15 and 1311 MHz the search ended on code 63, vint stayed above the shifted threshold for 8 cycles while the pump moved it from tap 15 towards its lock point 4 mV below the tap, and out_of_range was set the same way. The string now brings out a node half a DAC step (33.6 mV at 1.8 V) outside each end tap, between two pairs of unit segments, and the comparators compare vint with those nodes. The core's thresholds follow them, and with an offset of 28 mV towards each tap both cases lock with no rail decision.

Low rail comparator offset
   Over 20 mismatch samples at tt the low comparator's input-referred offset had a sigma of 13.2 mV and a worst of 27.2 mV towards tap 0, so its threshold lay only 2.5 sigma outside the tap against the 5.6 sigma that the half step was meant to give. The high comparator had 4.8 mV (7.1 sigma). The low comparator's low-Vt PMOS pair (4/0.5 um) and NMOS mirror load (1/1 um) were the smallest devices in either comparator. At 16/1 um and 2/2 um the same 20 samples give 4.6 mV sigma (7.3 sigma of margin) and a worst of 10.2 mV. The larger devices slow the low comparator, so on the testbench's 0.14 mV/ns ramp its decision comes 6.9 mV past the threshold instead of 1.4 mV, which is still 26.6 mV outside tap 0.

DC sweep of a PWL source
   An offset sweep with ``dc`` on the PWL source that drives vint gave rows at the wrong level, some with en and vint taken from late in the PWL. Every source that a DC sweep sees now has an explicit ``dc`` value.

Offset sweep slowed by the hold instance
   With instance c holding vint and vrep at 0.5 V, every point of the offset sweep fell back on gmin stepping and cost about 1.5 s of CPU. The deck moves c to 0.9 V for the sweeps and back before the transient.

Select latch parked by an early reference
-----------------------------------------

The figures below come from ``signoff sim signoff/treeclock.toml loop --corner tt`` and ``signoff sim signoff/treeclock.toml select --corner tt``, and from a search deck of the loop bench rerun by hand with more nodes saved, at tt.

Clear overpowered by the set
   In the loop bench's search run at 0.75% slow (circuit of commit adf73d0, rerun with the latch's nodes saved), fb fell at 56.567 ns, the select opened at 56.848 ns with ref_rep still low, and ref_rep rose at 57.058 ns, 270 ps ahead of fb's own rise at 57.328 ns. The injected edge reached n1 at 57.254 ns while the ring's own edge had just pulled n3 low, so the clear term (n1 high, n3 low) was on from 57.254 to 57.530 ns. fb was still low and armb was still low, so the set path was on too. selp fell only to 0.86 V and went back to 1.8 V once n3 rose. fb made a 56 ps runt that did not clock the arm flip-flops. The ring then settled with n5 held low by the reference, n1 and n3 high and fb and fbd low, so no clear term could act until the reference fell 10 ns later. The park was therefore neither a re-arm on the runt nor a set with the reference already high, but a clear that lost to a set that was still on.

Set gated on the reference, and a clear for the settled ring
   The arm gate now takes ref_rep through a copy of fb's input inverter, which replaces the dummy that matched fb's load, so the set is off while ref_rep is high and a reference that is already high at fb's fall is not injected. That alone leaves the park in place when the injected edge cuts the ring's own edge down before n3 falls, so the latch gets a third clear term. It acts when the whole ring has settled at the reference's level (n5 low, n1 high, tap low, n3 high, fb low) with ref_rep high, which no ring edge in flight can give, so it never hands back to a rising fb. A clear on mux_sel low was not used, because mux_sel is timed from tap and stays high when the cut edge dies before tap.

Park gate too slow as a stack on selp
   The first park term was a five-high stack of minimum devices straight on selp, with gates on n1, n3 and a new inverter on tap. selp carries the select drivers' gates, and in the select bench at 780 MHz it took 1.56 ns from ref_rep's rise to the select's fall. The gates also slowed the ring by about 2% (the SAR's code 52 gave 765.2 MHz against 781.2 MHz). The gate now takes n1 and n3 from the inverters already on them and only tap and n5 get a new input, and two NOR3 gates drive a two-high pair of 2 um devices on selp. That took the same clear to 0.5 ns.

Late edge after a removed pulse still over T/2
   With the starving devices on fbd's rise at an eighth of a stage's instead of a sixteenth, the late edge after the removed pulse itself came to 0.40 T at 780 MHz at tt, where the bench had read 0.58 T. The pulse after it then leads fb's own rise by about 0.28 T, the injected edge cuts the ring's own edge (n5 high for only 162 ps), and the park term restarts the ring. The ring no longer stops (``missing_late`` 0.46 to 0.57 T at tt, 0.56 T with the tt models at -40 °C and 0.63 T at 125 °C and 1.71 V, against 5.11 T before), but the period that holds the cut edge is still 1.54 T. Devices at a quarter of a stage's gave 0.54 to 0.66 T, because the next pulse then met the ring in a worse phase, so the eighth was kept. The cut edge itself has to go: the mux takes 176 ps from fb's fall to n5's rise but 58 ps from ref_rep's rise to n5's fall, which shortens the ring's own pulse by about 0.09 T before the reference even arrives.

Search point lost to a runt at fb
   In the loop bench's first run after the change, the search point at 0% ran 0.9% slow in the core, and in its second cycle the reference led fb's own rise by 184 ps. fb's high time fell from 600 ps to 273 ps, the PFD window's sampler missed that rise and closed one cycle late, so the PFD met two fb rises, held DN for the rest of the cycle with the slip flag high, and vctrl fell by 0.14 V in 19 ns. The reference then led by T/2 and left the mux window. With the drift of the other points alike in sign, the search could not bracket the zero. It now closes in on a point left out on the zero's side, at a third and two thirds of the way from the nearest kept point, up to three times.

PFD window held open by a short injected fb pulse
   The tt lock run of commit bf41ba1 started at the zero-charge vint of its search (0.6637 V), and in its second cycle the reference led fb's own rise by 188 ps. fb was high for only 262 ps, against 595 ps in a free cycle, because the injected edge caught up with the ring's own one. window fell 303 ps after fb's rise, 57 ps before fb_b rose at fb's fall, so the second flip-flop kept sel open for the next rise, the PFD held DN with the slip flag high, and the counts went 15, 15, 12, 13. The search runs at -0.5% and 0% showed the same slip, so their drifts were not those of a lock either. The second flip-flop now clocks from fb_b through two more inverters, about 110 ps later. On the same deck sel then closed 322 ps after that fall.

Lock run stopped at ss
   On commit bf41ba1 at ss every search point kept the reference inside the mux window (0% +29.8 uV a cycle, +0.5% -24.1 uV, +1% -59.3 uV, +1.5% -91.0 uV), and the zero came out at 0.8157 V. The lock run there stopped at 46.2 ns with "Timestep too small" on node v_inj_req#branch, at the start of the first reference fall after the PFD was enabled. The same deck with a maximum step of 1.3e-11 s instead of 1.333e-11 s ran to the end, which points to a time point landing just short of the reference source's breakpoint rather than to the circuit. The bench now rounds the maximum step of 100 points a ring cycle down to 10 fs (1.333e-11 s at N = 15). On the circuits of b07507c the lock deck stopped at 46.2 ns with the exact step and ran through with 1.333e-11 s and with 1.33e-11 s, and the loop bench at ss on commit a76a092 then gave locked = 1, 15 ring edges in every cycle, both corrections of the right sign, a spur of -28.9 dBc and a period error of 62.0 ps.

Period error after the mend
   On commit b07507c at tt the lock run held 15 ring edges in every cycle, and both corrections had the sign of their errors (-101 ps gave -38.0 uV, +71 ps gave +32.9 uV). The spur was -41.2 dBc and the power 4.516 mW, but ``period_error_ps`` was 70.7 ps, from cycles 3 and 4, where fb's error was still swinging (+199, -215 and +77 ps) after the start. Over cycles 7 to 12 the worst deviation was 15.3 to 19.1 ps, with the first period after the injected edge 5 to 13 ps long and the second 16 to 18 ps short. The ss lock deck was rerun by hand at the ss search's zero (0.8157 V) with b07507c's divider and the smaller step above. It held 15 edges in every cycle with both signs right (-101 ps gave -30.9 uV, +93 ps gave +32.4 uV), but the first period after the injected edge stayed 52 ps long in every settled cycle (1382 ps against 1330 ps) with fb settled 37 ps early, which gave a period error of 60.9 ps and a spur of -29.3 dBc. That is the slow n5 rise after the injected edge noted above. Neither was mended here.

Two-cycle pattern at ff after the mend
   On commit b738a21 (the circuits of b07507c) at ff the lock run held 15 ring edges in every cycle with the slip flag low, the spur was -35.1 dBc and the power 4.792 mW, but fb's error alternated from cycle to cycle and decayed only slowly (-351, +133, -172, +95, -118, +70, -86, +54, -67, +41, -52, +31 ps), as in the earlier ff note. The first period after the injected edge alternated with it (1192.9 and 1521.6 ps in cycles 3 and 4, 1291.8 and 1390.9 ps in cycles 11 and 12, against a mean near 1333 ps), which gave a period error of 170.8 ps. The step back at cycle 16 then read only +18 ps against the pattern's mean, below the 50 ps the check needs, so ``cycles_sign_right`` and ``locked`` were 0 although both corrections had the sign of their errors (-122 ps gave -43.2 uV, +18 ps gave +12.6 uV). The cause of the alternation was not looked into.

PFD lag overshoot and enable
----------------------------

Lag overshoot at ss, its causes
   Node waveforms of the pfd_cp testbench's duty runs at ss (scratch decks with the testbench's circuit and stimulus, ngspice on one core) split the overshoot into three parts. The testbench's drivers bring fb to the PFD's pin 10.5 ps ahead of ref in the aligned run, because ref carries 8 fF of wire against fb's 3 fF, and the duty runs judge against the phase at the sources, so the lag side reads 21 ps worse than the lead side. The earlier flip-flop's nodes then sit at the rails when the reset comes, while the later one's are still moving. When rstb falls, the late q is at 1.49 V of 1.71 V and up_n at 0.30 V, because q is set through the stacked pair into about 16 fF, and the reset delay's stacked inverters are 5 um of the 7.8 um of gate on q. The early output falls 44 to 52 ps later after rstb than the late one, 20 ps of it at q and about 25 ps between q and up_n, which overshoots both signs by about 35 ps. When fb leads, fb_gated falls a quarter ring period after its edge, and q_dn is then held by its long keeper alone. q_dn climbs from 1.39 V after 1 ns to 1.66 V after 5 ns and 1.71 V after 15 ns, which adds up to 17 ps between the 1 ns and the 15 ns runs. The re-arm stack also slows armb_dn's rise by 6 to 9 ps, because a2 conducts until rstb falls below its threshold while a1 is on.

Lag overshoot, attempts on the reset path (dropped)
   The changes below were run on scratch copies of tc_pfd with the duty runs at 1 and 5 ns of each sign and the aligned run. Errors are UP minus DN minus the source phase, lead and lag, with the on-time of the aligned run. The present circuit gives +24.6 and -45.6 ps at 1 ns and +22.4 and -58.6 ps at 5 ns at ss, with an on-time of 278 to 291 ps.

   .. list-table::
      :header-rows: 1

      * - Change
        - ss, 1 ns
        - ss, 5 ns
        - ss on-time
        - spo at tt, no mismatch
      * - Set pair at 3.36 um
        - +1.6, -51.1
        - +0.1, -55.8
        - 313 to 340 ps
        - not run
      * - 3 fF on each stack output
        - +9.9, -28.4
        - +8.0, -41.0
        - 341 to 349 ps
        - 22.8, -21.0, -10.1 ps
      * - Reset delay from up_n through one 1.26/0.64 inverter, stack removed, up_n driver 1.68/0.84
        - -6.3, -37.7
        - -6.4, -43.2
        - 309 to 332 ps
        - 26.1, -18.5, -13.2 ps
      * - The same with a 2.52/1.26 delay inverter
        - -0.3, -44.4
        - -0.3, -50.1
        - 294 to 319 ps
        - 24.0, -19.4, -14.5 ps
      * - Stack at half width
        - -3.1, -34.5
        - -5.9, -42.6
        - 339 to 358 ps
        - not run

   The overshoot follows the on-time. It is about 35 ps at 278 to 291 ps, 22 to 25 ps at 294 to 319 ps, 16 to 18 ps at 309 to 332 ps, and 7 to 8 ps with the stacked delay driven from up_n (402 to 422 ps, over the 350 ps limit). The delay from up_n also passed at tt and ff (-7.2 and -26.5 ps at 1 ns at tt, -8.5 and -19.5 ps at ff). Every change that cut the overshoot moved the spo testbench's offsets without mismatch (``signoff sim signoff/treeclock.toml spo --corner tt --samples 0``) from 20.4, -12.9 and -5.6 ps at 0.22, 0.5 and 0.78 vdd to between 22.8 and 26.1, -18.5 and -21.0, and -10.1 and -14.5 ps, so none was kept, and ``dn_lag_ok`` stays 0 at ss. Judging the duty runs at the pins, as the slip runs do, would take the testbench's 10.5 ps off the lag side, but the 15 ns lag run would still read 53 ps at ss.

UP or DN held after the PFD is enabled
   The pfd_cp testbench now enables the PFD 50 to 450 ps ahead of a reference edge, with fb 160 ps late and 160 ps early, and prints each output's on-time up to the next pair (``enable_hold_ps``). With fb early, UP is held for about 20 ns after an enable 250 to 450 ps ahead of the reference's source edge at tt, 450 ps ahead at ss and 250 to 350 ps ahead at ff. With fb late, DN is held for 20.0 ns after an enable 150 ps ahead at ff, and for 1.58 ns after one 250 ps ahead at tt. Enables closer to the edges miss both, and the next pair is compared normally. The cause is the enable's release. en releases rstb through the minimum enb inverter and a series pull-up, rstb takes about 250 ps to rise at tt, and each flip-flop then arms through its minimum re-arm stack against armb's keeper. An edge that arrives while its flip-flop is still arming is missed (at tt fb_gated rose while rstb was at 1.16 V), while the other flip-flop arms in time and sets on its own edge. Its output then stays on until the missed input's next edge, a reference period later. The slip latch plays no part, and which output is held depends only on which edge comes first. The transistor cycles enable the PFD 3 ns ahead of their first pair, outside this window, and the sequencer enables it before pump-only acquisition, where one wrong pairing is an ordinary acquisition transient. A synchronised enable, taken on the reference's fall 10 ns away from the compared edges, would remove the window. Every testbench that holds en high from the start, and the transistor cycles with their enable 3 ns ahead, would then lose their first pair, so it was not built.

Matched switch loads on the PFD outputs, fourth attempt on the offset (dropped)
   up and upb drive the p switches' gates (4/0.15 um) and dn and dnb the n switches' (2/0.15 um), so UP's outputs carry about twice DN's load, and DN's output stage switches about 5 ps sooner at ss. Dummy gates in tc_cp (an n device of 2/0.15 um on up and on upb, a p device of 4/0.15 um on dn and on dnb) gave each output one n and one p switch gate. In the pfd_cp testbench at ss (``signoff sim bench/blocks.toml pfd_cp --corner ss``) the aligned pulses went from 277.6 and 290.5 ps (UP and DN) to 283.9 and 281.2 ps, and the duty errors to +41.7, +39.4 and +46.2 ps (lead, 1, 5 and 15 ns) and -29.7, -42.9 and -48.0 ps (lag), so ``dn_lag_ok`` was 1, with UP to DN mismatch 0.99% and idle leakage 0.246 nA. With 20 samples (``signoff sim signoff/treeclock.toml spo --corner C --samples 20``) the worst offset at tt went from 71.9 ps (9 samples outside 40 ps, the clean-clone CI run of 9ad6fc9) to 51.2 ps (sample 13, 0.5 vdd, 3 outside), but at ss from 79.4 ps (13 outside) to 111.4 ps (sample 10, 0.5 vdd, 11 outside), with every ss sample's offset at 0.5 vdd between -111.4 and -3.2 ps. The loads were therefore removed, and the tt, ff and model runs were not made. The ss result suggests that the load asymmetry had been cancelling another systematic term at ss, which should be found before the loads come back.

Bench CPU time
--------------

Swap profile on a shared core
   The settling run's first 0.6 us at tt took 108.7 s of CPU and 108,091 Newton iterations with every loop block on transistors, 54.5 s with a behavioural DAC and 62.0 s with a behavioural PFD, at 99,677 and 104,345 iterations. The same deck run later, beside other runs on the same core, took 211.5 s and 248.4 s with exactly the same iterations, and swaps of the pump, filter and bias then read 127 to 180 s. A CPU time from one run therefore says little on this machine, and a change is judged only against a copy of the old deck started at the same moment on the same core. The DAC and the PFD each cost about half of the device evaluations because they hold most of the 440 transistors, and both stay on transistors, because they are in the loop.

Device bypass in the spo bench
   ngspice evaluates every transistor at every Newton iteration unless the option bypass is set. In the spo bench it cut a control voltage's runs from 17.5 to 13.5 s of CPU, but it moved the offsets by up to 123 ps (sample 3 at tt gave 96.7 ps at 0.5 vdd against 1.7 ps) and left one sample's runs unread. The charge balance of a cycle is a few aC, so the stale currents of bypassed devices are the likely cause. The spo bench keeps full evaluation.

Sources moved by alter in the spo bench
   Each alterparam needs a reset, which reads the deck again (about 0.26 s of CPU each, 12 a sample). Moving the hold, the code, the probes and the fb and sel pulses by alter instead left every offset within 0.003 ps, but three samples took 146.8 s of CPU against 147.5 s for the old bench started beside them. One control voltage's runs without a reset took 19.5 s against 17.2 s with one, at almost the same iterations, for a reason not found. The change was dropped. Starting the operating points with gmin stepping (noopiter) saves about 100 of 440 to 545 iterations at each of the 12 operating points of a sample and was kept.

Device bypass in the settling run
   With bypass set, the settling run's first 0.6 us at tt took 196.7 s of CPU against 248.4 s for the unchanged deck started beside it (21% less, at 106,810 against 108,091 iterations). The whole run at tt, again beside the unchanged deck, took 1092 s against 1282 s, but the lock flag rose at 3.466 us against 3.366 us, one lock-count window later, and ``phase_error_ps`` went from 1.5 to 6.8 ps. Devices on vint and vctrl, which move by a few uV a step, are the likely ones to keep stale currents. The settling run keeps full evaluation, and no other change to its solver settings was found that leaves its figures where they are.

Static phase offset bench at 15 s a sample
------------------------------------------

Free-running ring in the spo bench
   The spo bench holds the ring's reference and mux_sel high so that its select latch parks the ring, but the park gate added to the ring clears a select that the reference holds, and a select never sets while the reference is high. The ring therefore leaves its operating point at about 2 ns and runs in band 1 for the rest of every run (ring_fb crosses mid-rail 18 times in the first run of sample 1 at 0.22 vdd, tt). In the old 41.5 ns runs it held the time step near 25 ps throughout, with about 30 accepted points a nanosecond between edges. No setting of the ring's pins parks it. With the first ring stage's input tied low in a private copy of the cells, a 4.5 ns run took 240 accepted points against 275, and band 0 against band 1 saved 29 of 794 points, so the ring costs little once the runs are short.

Short windows at the pump's pin
   The bench now reads a cycle's charge at a 0 V source on the pump's output over 2.5 ns from half a nanosecond before the reference edge, and adds the pump's idle current over the rest of the 20 ns period and the hold's current over the whole period, both from the operating point. The two AC runs for the node capacitances and 18 ns of every cycle's tail are gone, and the first run's two cycles are 3.5 ns apart. Sample 1 at tt went from 103.8 s to 22.1 s of CPU, and the five tt runs from 99 to 142 s to 22 to 27 s, but ss sample 1 took 23.5 s and ff sample 1 29.6 s, against the 15 s line. What remains is about 1.9 s to load the deck, six operating points of about 0.9 s (553 Newton iterations each under gmin stepping) with six resets of 0.26 s, and about 800 accepted points a control voltage at 4 to 7 ms each, mostly on the source, inverter, PFD and pump edges of the three cycles at reltol 1e-4. The fifteen offsets (nominal and samples 1 to 4 at three control voltages) moved by 0.04 to 1.93 ps, 0.68 ps on average, with no common sign. The old bench itself moved by up to 1.35 ps when only the transient's print step went from 5 to 4 ps (sample 1 at 0.5 vdd, -23.21 to -24.55 ps), and the new bench's sample 1 lies within 0.2 ps of that run. The largest move at the corners was at ss sample 1, 0.78 vdd (-7.87 to -10.21 ps). There, one 21.5 ns cycle at the first cycle's phase read -50.05 aC from the node capacitances, -49.81 aC at the pump's pin with the idle currents and -49.44 aC at the filter's pins, so the pump's pin misses no charge from the DAC or the ring even at 125 C. The same cycle read -26 aC in the new bench's run and -71 aC in the old bench's, which is the scatter with the time steps that the bench gives as about 20 aC.

Third cycle in the same run
   The third cycle was also run 3.5 ns after the second in the same run, with the run stopped after the second cycle, the third cycle's fb and sel pulses moved by alter, and a stop at each of their corners (a pulse moved by alter sets none of its own breakpoints, so its edges were otherwise stepped over at the 200 ps cap). That saved an operating point, a reset and a lead-in, about 1 s a control voltage, but the third cycle read 13 to 43 aC away from a fresh one at the same phase (43 aC low after a second cycle of 1.9 fC, sample 2 at 0.78 vdd), even with each window's baseline taken from the pump current just before it. vctrl is still displaced by the second cycle's charge, and the pump's charge depends on it. The nominal offset at 0.22 vdd moved from 20.42 to 17.41 ps, so the third cycle keeps a run of its own.

Solver settings tried for the spo bench
   In the single run of three cycles at 0.22 vdd, gear integration took 1031 accepted and 316 rejected points against 794 and 214 for trap, so trap stays. Static gmin stepping, source stepping and plain Newton first all took more iterations at the operating point (654 to 1193) than dynamic gmin stepping (553).

Operating point carried to the third cycle's run
   No way was found in plain ngspice to reuse the first run's operating point. ``reset`` reads no included file again (an ``.ic`` file rewritten between two runs of a small deck kept its first value), so node values written after the first run, as ``wrnodev`` writes them, never reach the second. ``tran ... uic`` starts every node without an ``.ic`` at 0 V, and the bench has 1776 internal BSIM4 body nodes whose names hold a # besides its 403 named nodes. Nodesets on all 403 named nodes found the point in 10 plain Newton iterations (0.10 s) against 663 under gmin stepping (0.53 s) at 0.22 vdd, nominal tt, but without the pump's 19 or the ring's 109 they fell back to gmin stepping, and they need the deck read again (about 1.8 s). Moving the pulses by ``alter`` without a reset made the nominal and sample 1 runs slower (23.1 and 22.9 s against 22.5 s, each run's analysis 0.4 to 0.7 s longer) and moved the offsets by up to 1.0 ps. A gminfactor of 30, 100 or 1000 took 978, 815 and 1014 iterations.

Looser transient tolerance
   reltol 2e-4 took 19.4 to 19.7 s a tt sample and 3e-4 took 17.1 to 18.6 s, against 22.0 to 22.5 s, but they moved the offsets at 0.22 vdd by up to 4.45 ps (sample 3, 42.35 to 37.90 ps) and 6.83 ps (42.35 to 35.52 ps), and 3e-4 moved sample 3 at 0.5 vdd by 3.10 ps. Both lie outside the bench's scatter, so reltol stays at 1e-4.

Shorter windows
   A 2.0 ns window with runs of 7.1 and 3.6 ns took about 20 s a tt sample, but the nominal offset at 0.22 vdd moved from 19.57 to 21.79 ps (21.87 ps with a 2.2 ns window), because the third cycle's charge changed by 23 aC. At the low voltage the pump still moves charge 1.5 ns after the edge, so the window stays at 2.5 ns. Cycles 3.0 ns apart in the first run (a 7.2 ns run) saved no CPU that stood out of the spread and moved samples 3 and 4 at 0.22 vdd by 1.53 and 1.63 ps, so they stay 3.5 ns apart. The lead-in ahead of the (N-1)th fb edge holds only the enable's edge and was left as it is.

Windows past the end of their runs
   The second and third cycles' windows ended about 0.1 ns after their runs (7.60 ns against 7.5 ns and 4.10 ns against 4 ns at tt), and the integ measure took the charge up to the run's end without an error. The runs now last 7.7 and 4.2 ns, and a window that outruns its run fails the control voltage. The fifteen tt offsets moved by at most 0.15 ps. A tt sample took 20.8 to 22.0 s against 22.0 to 22.5 s before, which is within the spread between batches on this machine. Sample 1 took 19.5 s at ss and 24.6 s at ff, against 19.2 and 23.9 s for the old deck in the same batch (the 23.5 and 29.6 s above were read under another load). The bench therefore still needs about 22 s a tt sample against the 15 s line. Of that, the six runs' analyses take about 19 s, and the operating points about 0.5 s each of it.

Ring sweep CPU time
-------------------

Stepped control voltage and band
   One transient a band with vctrl stepped from tap to tap settles more slowly than a fresh start. At band 3 and tt, with vctrl stepped from tap 14 to tap 15 in 100 ps, the ring took 13 ns to come within 0.1% of the frequency that a start from the operating point gives, and icp_ref took 9 ns to come within 0.5%, so the V-to-I sets the settling. Stepping the band at a fixed tap was no better: 9 ns after the step from band 0 to band 1 at tap 15 the ring still ran 0.6% slow. A start from each code's own operating point settles in periods instead. At tt the fourth period was 0.06% long at band 0 tap 0, and at ss the fifth was 0.18% and the sixth 0.04% long there. The old 12 ns delay left that code 0.31% fast at ss (230.60 MHz against 229.88 MHz after 30 ns).

Larger time steps
   ngspice takes exactly the 10 ps step here, 100 time points a nanosecond, and the figures depend on it. At 20 ps band 3 tap 14 ran 0.29% slower at tt, and at 40 ps band 0 tap 0 ran 0.12% slower, so the step was kept.

Timed periods and pauses
   Each code now starts from its own operating point, and the run times the first period within 0.05% of the one before it, from the fifth to the seventh. It pauses on a count of time points and counts fb's rises before it measures one. The 64 periods at tt add up to 113 ns, and the five to seven periods that each code needs from its operating point come to about 690 ns of ring in all (68,900 time points), against 1,090 ns for the old delays. Alone on the core and run one after the other, the new deck took 117 s at tt and the old one 159 s. Beside a copy with a fixed five skipped periods and one timed, the pausing deck took 205 s against 238 s, at 287,991 against 363,875 Newton iterations. At 100 time points a nanosecond that settling now sets the CPU, and the 70 s goal for the ring benches is not met at the 10 ps step.

Select bench CPU time
---------------------

Select bench within 50 s a run (missed)
   One select run at tt makes twelve transients, and each is preceded by a reset that reads the deck again. At 480 MHz the three search runs take 2208 points each (43.8 ns at 20 ps), the free run 1597, the calibration 1565 and the main run 6245 (206 ns at 34 ps, a sixtieth of the target period), and at 780 MHz the search runs take 1372 points each and the main run about 6080. Every step is the maximum step, so the CPU follows the simulated time over the step. A point costs 3.8 Newton iterations in the search and 5.2 in the main run, and the device load is about 70% of the analysis time (``rusage all`` after each run, at tt). The two main runs alone hold about 12,300 points, or 60 to 80 s at 5 to 6.7 ms a point, so 50 s a run cannot be reached while the main run keeps 60 steps a ring cycle, which the set shift row's 2 ps allowance assumes, and its nine reference pulses. The search points above the low end now stop five and a half low-end periods after the wait, and the search and free runs move their sources by alter with each value exactly as a parameter would give it (below), so a run reads the deck four times instead of twelve. This saves about 2200 of about 29,000 points and eight resets a run, and leaves every waveform the bench writes byte for byte as before. The tt run took 141.2 s of CPU against 146.6 s for the old deck started beside it on the same core (``/usr/bin/time`` around ngspice), so the resets cost little.

Select bench without resets (first attempt, dropped)
   Moving the control voltage, the band and the two PWL sources by alter instead of alterparam and reset, and pausing each search run (stop and resume) at its fifth fb rise, took 547 s for the three runs at tt against 755 s for the old bench, run earlier on the same core and not beside it. It moved every figure, though. A parameter reaches a source through numparam, which prints it to 16 digits for the device parser, so vctl at the high end after alterparam and reset is 1.40400000000000014 V, while alter with the control language's 1.404 gives 1.40399999999999991 V. That last bit moved the operating point by about a picovolt (``xring.sampled`` 9.81516e-07 against 9.81515e-07 V), and the ring, which starts from that unstable point, grew it into a start 0.65 ns earlier (the second search run's first fb rise after the wait). At -40 C the high end read 509.872 against 509.889 MHz and the control voltage 1.32133 against 1.32128 V. At tt ``set_shift_ps`` went from 4.36 to 1.19 ps and from 3.94 to 0.40 ps, ``period_480_10_ps`` from 2164.9 to 2170.3 ps and the phases by up to 4.4 ps. A paused run also takes a few more points after each resume (1529 against 1520 over 30 ns), which moved fb's fifth rise by 0.03 ps, so pausing was dropped. The operating point itself does not depend on the last run: the same run without a reset, given the parameter's value (the 6 digits times 10^10, times the power of ten), gave fb's rises to the last printed digit of the run after a reset. The set shift changes by about 3 ps with a one-bit change of one source, more than its 2 ps limit, so a bench change can only be judged against unchanged figures if its waveforms stay the same.

Injection shift on the select bench
-----------------------------------

The figures below come from ``signoff sim signoff/treeclock.toml select`` on branch commit 3844bbb, whose circuits are those of e5cba40, with ``--corner`` and ``--at`` set to one point a command (tt at 27 °C and 1.8 V, ss at 125 °C and 1.71 V, ff at -40 °C and 1.89 V, and the two crossings).

Ring overshoot after the injected edge (unmet)
   The select bench now prints the ring's phase shift after the injected edge per unit of reference phase. A cycle's span runs from fb's own Nth rise at its reference edge to fb's own Nth rise at the next one, and the figure is the change of that span against the first on-time cycle, where the calibration puts the reference on fb's own edge, over the change of the reference's phase against fb at the mux. An ideal injection reads 1 and a ring that ignores the reference reads 0. The pattern's early and late cycles do not lead and lag fb by t_inj on this ring, because fb's own edge still carries the overshoot of the cycle before. At tt and 480 MHz the late cycle's reference lags fb by only 7 ps more than in the on-time cycle, while the second on-time cycle's lags by 118 ps. Of the cycles whose reference leads fb (or lags it), the bench therefore reads the one whose measured phase lies nearest t_inj, and a phase under half of t_inj fails. t_inj stays at 100 ps, the largest error at which injection is requested. The spans come from the same interpolated fb edges as the set shift, whose row allows 2 ps for them, so the figure is good to about 0.05 there. Every figure but the two lag figures at ss and -40 °C misses the plan's 0.7 to 1.15, and the lead is worse than the lag at every point:

   .. list-table::
      :header-rows: 1

      * - Point
        - lead, 480 MHz
        - lag, 480 MHz
        - lead, 780 MHz
        - lag, 780 MHz
      * - tt
        - 2.111 (-87.5 ps)
        - 1.832 (118.4 ps)
        - 1.581 (-86.0 ps)
        - 1.325 (79.4 ps)
      * - ss
        - 1.956 (-83.7 ps)
        - 1.721 (79.7 ps)
        - 1.484 (-87.1 ps)
        - 1.274 (87.8 ps)
      * - ff
        - 2.134 (-104.3 ps)
        - 1.930 (186.9 ps)
        - 1.881 (-82.4 ps)
        - 1.549 (60.1 ps)
      * - ss, -40 °C
        - 1.439 (-90.2 ps)
        - 1.143 (101.0 ps)
        - 1.232 (-92.3 ps)
        - 1.095 (98.4 ps)
      * - ff, 125 °C, 1.71 V
        - 1.951 (-83.5 ps)
        - 1.662 (63.9 ps)
        - 1.761 (-87.9 ps)
        - 1.403 (69.3 ps)

   The phase in parentheses is the reference's against the on-time cycle. The slope b of the plan is 1 less the figure, so it runs from -1.13 (ff, 480 MHz, reference leading) to -0.10, and at 780 MHz it is about -0.5 at ss and -0.9 at ff for a leading reference, as the design review found from the loop bench's pump-off runs in its review of the injected loop on the select latch. The review puts the overshoot down to the starved stages' rising outputs, which are much slower than their falling ones, so the pulse narrowed by an early injected edge shrinks at every stage. The fix is to balance each stage's rise and fall over the control range, which is a change to the ring and not to this bench.

Ring overshoot, first attempt: starving currents balanced (kept, unmet)
   The starving NMOS of every stage sank 1.4 to 1.75 times what the starving PMOS gave (0.4 V across each, at the operating point of band 3's lock point at ss, tt and ff), because vbn comes from a copy of the PMOS diode whose drain sits about 0.7 V further from its source. At ff and 750 MHz each stage's rising output took 426 to 466 ps from 20% to 80% against 204 to 224 ps for its fall, and no rising node reached vdd before its next fall (n1 peaked at 1.796 V of 1.89 V). An injected edge that comes early meets nodes that are still rising and falls through them sooner, so it gains about 0.08 to 0.28 of its lead at each of stages 2 to 4, and the ring's later edges moved by about 1.9 times the reference's move. The diode xmpbd and its vbn copy xmpbn are now 0.56 of their former width, so every starving PMOS carries 1.8 times the leg current and every starving NMOS the same as before. On the select bench (``signoff sim signoff/treeclock.toml select`` at each corner on main at b123500) the shift per unit of reference phase fell, lead and lag worst over 480 and 780 MHz, from 2.111 and 1.832 to 1.493 and 1.311 at tt, from 1.956 and 1.721 to 1.627 and 1.352 at ss, from 2.134 and 1.930 to 1.568 and 1.204 at ff, from 1.439 and 1.143 to 1.156 and 1.049 at ss and -40 C, and from 1.951 and 1.662 to 1.593 and 1.301 at ff, 125 C and 1.71 V. Only the lag at ss and -40 C meets 0.7 to 1.15. The set shift at ff fell from 39.3 to 20.3 ps. The ring bench gives 194 to 1098 MHz at ss, 208 to 1315 MHz at tt and 235 to 1641 MHz at ff, and the model bench's jitter estimate at ss rose from 4.34 to 5.14 ps (``signoff sim`` of the ring and model benches on branch commit 3afe5a5). Beyond 1.8 the gain did not fall further: at 2.5 times the current it read 1.33 at ff but 1.49 at ss.

Ring overshoot, second attempt: PMOS starving devices widened or NMOS bias lowered (dropped)
   At ff and a fixed control voltage (0.51 V, band 3), widening every starving PMOS by 1.8 times gave about the same shift as the narrower diode (1.54 and 1.40 one period after the injected edge, against 1.92 and 1.80 before), with 80% more device area and drain capacitance on every sp node. A vbn diode 1.6 times wider, which lowers the NMOS's current instead, lengthened the ring's period by 46% at the same code, and a reference 100 ps early still moved the ring by 2.4 to 2.5 times its lead, against 2.6 to 2.7 before. Both were dropped for the first attempt.

Ring overshoot, third attempt: reservoir capacitors or half-width switches (dropped)
   Capacitors of 25 to 300 fF from every starving node to its rail hold sp and sn during a transition, so each stage switches fully and at once. At ff and a fixed control voltage 50 fF gave a shift of 0.90 and 1.05 and 300 fF 0.52, but the ring ran 1.9 to 2.8 times faster at the same code and its frequency no longer followed the starving current (at ff with the balanced currents and 20 fF, band 1 spans 1082 to 1188 MHz and band 0 916 to 998 MHz), so no band plan is left. Switches at half width, which cut the load on every node, did the same (band 0 890 to 1193 MHz at ff). Both need the stage currents and the band legs planned again, and were dropped.

   The second and third attempts and the first attempt's sweep ran on a probe deck outside the sign-off: tc_ring alone at a fixed control voltage with a bench bias current, mux_sel raised over fb's (N-1)th and Nth rises, and one reference edge placed at fb's own Nth rise less 30 ps, 0 and +30 ps, where the shift is the move of fb's rises 9 to 12 periods later against the run at 0. The script that wrote those decks is not kept in the project, and only the select bench's figures above are the rows' record.

Select bench paused at its edges
   The search, free and calibration runs now pause on a count of time points every half target period and stop once their edges are in, as the ring benches do. The first attempt's pauses added a few time points after each resume and moved fb's fifth rise by 0.03 ps. A pause on a count of time points leaves the time steps alone, so at tt the two waveform files and every figure printed before are byte for byte the same, and the run holds 23,171 time points against 27,160. Beside the old deck at tt it took 121.7 s of CPU against 139.3 s, 13% less, where the two earlier changes cut 4 to 8%. The two main runs hold 12,294 of those points at the 60 steps a ring cycle that the set shift's 2 ps assumes, so the 240 s for five runs is still out of reach (the document Bench CPU time gives the runs in its section Select bench).

Search point short of its fifth rise
   At ss and -40 °C band 0's low end (0.376 V) never reaches its fifth fb rise before its stop time. The measure of that rise failed, and because other lines use its name, sign-off discarded the whole run, so the crossing printed no figure although the deck went on to band 2. A search point now measures only the edges it has counted, so such a point gives no frequency and no failed measure, and the search moves up a band as it was written to. At that crossing band 0 gives no low end, band 1 tops out at 470.0 MHz and band 2 holds 480 MHz at 1.01317 V. The crossing's rows are now judged there, with ``select_lead`` 0.1874 T, ``select_close_margin_ps`` 102.1 ps, ``set_shift_ps`` 1.83 ps, ``pfd_open_lead`` 0.2576 T and ``pfd_close_lag`` 0.6013 T met and ``missing_late`` 0.7557 T missed. The deck of e5cba40 rerun at that crossing was discarded for the failed measure of ``tb`` and wrote the same two waveform files, byte for byte, so only the judging changed. The other points do not depend on it, because their search points all reach their fifth rise.

Static phase offset bench at 11 s a sample
------------------------------------------

Every run below is one deck built as ``signoff sim signoff/treeclock.toml spo --corner C`` builds it, started beside another on the shared 8-core machine. Iterations and time points are more reliable than CPU there, so they are quoted first. The kept changes are in commit 15fa282 and the bench's CPU time gives their figures.

Ring stopped by its tap (kept)
   The ring's select cannot hold the ring, since the park gate clears any select that a static reference holds, and no band stops it because leg 0 is always on. The tap is now tied to ground, which breaks the stage loop with one stage driving into the tie. icp_ref, vrep and both idle currents at the operating point are the same as with the tap open to every printed digit (sample 1 at 0.22 vdd, icp_ref 0.740096 V), and the ring's nodes then move by less than 3 uV in a run at ss and ff. A tt sample took 2,271 time points and 13,217 iterations against 2,678 and 18,336, and each operating point about 390 iterations instead of 780, likely because the ring no longer sits at its unstable point.

Sources moved by alter after one reset (kept)
   With no reset at all the analyses took 19.2 s against 16.3 s for the same iterations, which is the slowdown that the earlier attempt could not explain. The first load keeps every model card of the kit (104,578 lines in ngspice's count) and a reset only those in use (6,550 lines), and the device loops probably run over fewer models. One reset at the start keeps the faster loop and saves the other five resets, about 0.45 s each. The pulses must be given as vectors: ``$&`` prints six digits, which split edges that coincide in the deck by a few fs, and the first run took 539 time points instead of 509. The runs after the change differ from those with a reset before each by a few time points (498 against 509 in the first run), because the altered pulses set a breakpoint at fb's last edge (6.873 ns) that the parsed ones did not.

Scatter of the bench with its time steps
   At reltol 1e-4 a cycle's charge moved by about 24 aC between a normal run and one at reltol 1e-5 with a 5 ps step cap (the third cycle at 0.22 vdd, nominal tt), and all of it moved inside the pump's pulse, whose edges came up to 2.6 ps late and DN's start 0.9 ps later than UP's. At 7.6 uA of slope that is about 3 ps. The old deck moved by up to 2.33 ps with only its print step changed, and the fine runs themselves by up to 0.85 ps when the cap went from 5 to 4.8 ps. A change to this bench that moves its time steps therefore cannot be held to 0.5 ps in the normal runs, and only the fine runs say what it does to the circuit.

(N-1)th ring cycle left out (dropped)
   fb with only its Nth cycle took 1,886 time points a nominal tt sample against 2,241. In the fine runs the offset at 0.22 vdd of sample 3 moved from 42.33 to 43.87 ps at the 5 ps cap and from 41.48 to 43.02 ps at 4.8 ps, so the 1.5 ps is the circuit and not the scatter. The other fine offsets of samples 0 to 4 moved by at most 0.51 ps.

Source edges without breakpoints (dropped)
   Edges of tanh form in behavioural sources gave 1,778 time points against 2,271 but 12,884 iterations against 13,217, since the steps that land on an edge are rejected, and the nominal offset at 0.22 vdd moved from 19.50 to 24.02 ps. Ramps of 10 ps took 2,427 points and of 100 ps 2,217 points at almost the same iterations, so the sources keep their 50 ps ramps.

Other settings tried
   A step cap of 20 ps took 2,825 points. abstol 1e-10 and vntol 1e-5 changed the iterations by less than 2%. Driving the DAC's clock from ground took the same points and moved the nominal offset at 0.5 vdd by 2.3 ps, so the DAC stays on the reference. Starting every run 0.3 ns earlier saved 33 of 2,271 points. Plain Newton still fails the operating point with itl1 at 400 or 500 and the ring stopped. At ff, 0.78 vdd and sample 1, source stepping alone took 702 iterations against 805 for dynamic gmin stepping and spice3 gmin steps 966, which is too small a gain to change the start for every corner. The operating points remain 18% of a tt sample's iterations and 31% of an ff sample's.

11 s a sample (missed)
   A sample now takes about 16 to 18 s at tt, 17 s at ss and 18 s at ff (sample 1), against 21 to 27 s before. The transient runs need about 2,250 time points a sample for the three cycles, the two lead-ins and the (N-1)th cycles at reltol 1e-4, the six operating points about 2,300 to 5,000 iterations, and loading the kit about 1.7 s. 11 s would need about 1,300 points a sample, which none of the attempts above came near without moving the offsets.
Ring sweep for the loop decks
-----------------------------

The figures below come from the tt ring deck of ``signoff sim signoff/treeclock.toml fits --corner tt`` on commit e5cba40, rerun by hand in its own folder.

Fewer settled periods (not used)
   A copy of the deck that ran on to the fourteenth rise of fb at every code showed how each code settles from its operating point. Against the thirteenth period, the first is up to 36% off, the second up to 3.5%, the third up to 0.48% and the fourth up to 0.05%. From the fifth on every period lies within 130 ppm, partly from a slow tail (about 100 ppm at band 0 tap 0, decaying over the fifth to the twelfth period) and partly from the scatter of a crossing read between 10 ps points, so the timed period is good to about 0.01%. Checking from the fifth rise instead of the sixth would have cut the simulated time by 11% and moved a frequency by up to 0.016% (band 3 tap 12), and with a tolerance of 0.02% it cut only 1.5%. The sixth rise was kept.

Operating point by source stepping (not used)
   Four operating points with ``gminsteps=0``, so that ngspice steps the sources instead of gmin, took 1,664 Newton iterations against 2,203 (0.53 against 0.66 s). The ring's nodes sit at the metastable point, where the two methods stop 55 uV apart (xring.n1 0.684213 against 0.684268 V at band 1 tap 0), so every transient would start from another state. The saving is about 2% of a sweep, so gmin stepping was kept.

Pump current from the operating point
   The pump current averaged over a timed period matches the one at the code's operating point to within 9 ppm at every tt code, and is the same to six digits from the first period on. The fits bench therefore takes the operating point's current at every code whose frequency it does not read.
Equilibrium start and pump-off slopes
-------------------------------------

The figures below come from ``signoff sim signoff/treeclock.toml loop --corner C`` and ``signoff sim bench/blocks.toml entry --corner C`` on branch commit 2f3c7eb, and for the old start from the first command on e5cba40, all on this machine while other helpers' benches ran.

Lock run at the search's 50-step zero
   On e5cba40 at ss the lock run started at the search's zero (0.8159 V) and drifted -7.88 uV a cycle with fb 39 ps early, which reproduces the CI run of 79a029e (spur -28.9 dBc, period error 62.0 ps). Two 7-cycle runs at 100 steps from that zero drifted -8.73 uV a cycle at fb -40.5 ps and -4.38 uV a cycle at fb -33.4 ps 1.03 mV lower, a static slope of 0.61 uV a cycle per ps, so the old lock run sat about 13 ps from equilibrium, as the review found. The search bracket's slope (-8.5 uV a cycle per mV between its 0% and 0.5% points) is twice the local slope at 100 steps (-4.2 uV a cycle per mV between the two short runs), so a single short run corrected by the bracket's slope would have left the lock run about half its distance away. The lock run now goes to the secant zero of the two short runs. At ss it landed at 0.81751 V, drifted +1.34 uV a cycle with fb 25.0 ps early and started +2.06 ps from equilibrium (static slope 0.648 uV a cycle per ps against the first short run), so no correction was needed. There the spur is -33.6 dBc, the period error 51.8 ps and the equilibrium's phase error -27.1 ps.

Start transient in the lock cycles
   fb's error still rings through the first lock cycles: -105, +204, -164 and +29 ps at edges 0 to 3 against a settled -24 ps in the ss lock run. The ring reaches its first divided edge about 105 ps early, because vint is stepped up by about 32 mV after the alignment run, which was made at the ring bench's lock voltage, while the ring in the core runs at 0.98 of that bench's frequency. The drift and the mean error are therefore read from the fourth edge on. The period pattern still carries it: the first period of cycle 4 is 1386.7 ps against 1369 ps in the settled cycles, and it sets the 51.8 ps period error at ss, where the settled cycles alone give about 36 ps (1369.1 ps against a mean of 1333.3 ps). Placing the reference grid for the ring's speed after the vint step was not tried.

Short runs read inside the start transient at tt
   At tt the ringing lasts longer (fb errors -60, +34, -18, +13, -5 and +6 ps at edges 4 to 9 of a lock run that settles near +2 ps), so the short runs' cycles 4 to 7 lie inside it. Their drifts (-3.77 uV a cycle at +20.40 mV and -1.57 uV a cycle at +19.90 mV from the lock voltage) lie about 3 uV a cycle below the lock runs' curve, and the first lock run at their secant zero (+19.54 mV) drifted +4.23 uV a cycle, +6.58 ps from equilibrium. The first correction took the secant of that run and the short run nearest in vint, whose slope (-42.6 uV a cycle per mV) mixed the two curves, so the two corrections moved vint by only 0.26 and 0.06 mV and the last lock run still started +3.68 ps away (+2.34 uV a cycle at +19.86 mV, static slope 0.636 uV a cycle per ps). The three lock runs alone lie on one line of -5.9 uV a cycle per mV, whose zero is +20.26 mV. The bench now takes the secant from the lock runs alone once there are two (branch commit e8a5ec0). The third lock run's deck, run by hand with ngspice at that zero (+20.25 mV), drifted -0.11 uV a cycle with fb 5.8 ps early, -0.17 ps from equilibrium, and gave a spur of -39.5 dBc, a period error of 75.5 ps (the start transient again), 4.516 mW and slopes of -0.591 and -0.508. The bench itself was not run again on e8a5ec0. At tt the equilibrium's phase error is -6.0 ps. Short runs read over more cycles, or a start without the transient, would also place the first lock run better.

Pump-off slopes on today's ring
   With the PFD's enable low after edge 17, the reference 100 ps late at edge 18 and back at edge 20, the ss lock run gave fb errors of -111, 0, +69, -69 and -10 ps at edges 18 to 22 (vint moved -2.9 uV over those cycles). Against the settled -25.0 ps that is a lead pair of +94 ps followed by -44 ps, a slope of -0.469, and lag pairs of -86 to +25 ps and -44 to +15 ps, a slope of -0.300. At tt the last lock run gave a lead slope of -0.587 (+90 to -55 ps) and a lag slope of -0.537 (-72 to +38 ps and -53 to +30 ps), and the three lock runs agree within 0.01 and 0.016. All four miss the plan's -0.15 to +0.3, as review item W1 expects of this ring, whose stages rise more slowly than they fall. The rows stay unmet until the ring is mended, and ff was not run.

Entry from the injected equilibrium
   The entry run now starts the pump-only loop at the equilibrium that the lock runs found, at 100 steps a ring cycle. At ss (0.81751 V) the pump-only errors were -121, +56, +112, +105, +69 and +24 ps with the slip flag low, so the start transient of the first divided edge had not died out, and cycle 3 missed t_ld by 4.7 ps (``entry_settled`` 0). After the request the injected loop went -3, -45, -22 and -27 ps and then held -25 ps for 16 cycles with the slip flag low and 15 ring edges in every cycle (``entry_slip_cycles`` 0, ``entry_phase_error_ps`` 45.5). The same early first divided edge, about 120 ps, starts both this run and the lock runs, so a reference grid placed for the ring's speed at the run's own vint is the likely remedy at ss.

   The tt entry run of the bench was stopped before it reached its entry, because its lock runs would not have ended in the time left. Its entry deck was run instead from a Tcl script that calls the bench's ``cycles_entry`` with the tt bench run's alignment and the hand-run equilibrium above (0.66314 V, branch commit e8a5ec0). The pump-only errors were -131, +42, +106, +122, +116 and +103 ps with the slip flag low, so the pump-only loop at the injected loop's equilibrium settles towards its own lock point only slowly and sits just outside t_ld after six cycles (``entry_settled`` 0, 121.8 ps). After the request the error went +100, -105, +36, -29 and +9 ps and then held -3 to -4 ps, with the slip flag low in all 20 cycles and 15 ring edges in each (``entry_phase_error_ps`` 104.8). At tt the equilibrium start alone does not settle the pump-only cycles, and more of them, or a start at the pump-only loop's own lock point, is needed. ff was not run, because it waits for the mended ring.

Start transient and entry, second round
---------------------------------------

The figures below come from a Tcl script outside the project that runs the transistor cycles, or the loop bench's entry path, of branch wip/cycles21 (commit 39d6fc1 and the entry changes after it) on the header, netlist and ring table of each corner's loop bench in the clean-clone CI run of cddb5cb, three corners at once while another helper's benches ran.

vctrl behind vint after the step
   Every transistor run moves vint from the lock voltage by a charge pulse onto vint 4 ns after the divider's release. vctrl follows through the filter's R and C2, about 17 ns at tt, so at the first reference edge the ring still ran slower than its vint asks, and fb came late in the cycle after it. With the reference placed for the ring's full speed after the step, the first short run at tt went +96, +54 and -10 ps against a settled -12 ps, and with the alignment run's timing the CI run's lock run went -115, +156, -74 and +31 ps. C2's share of the step now goes straight onto vctrl, each run places its reference for the phase that its own step gains, and the first short run measures what share of that estimate the ring really gains (0.94, 0.86 and 1.03 at tt, ss and ff). The tt lock run then went -15, +22, -2 and +3 ps and held +1 ps from the fifth edge. The period error, which the start's ringing in reference cycle 3 had set, fell from 30.1 to 13.9 ps at tt and from 54.7 to 29.6 ps at ff. At ss it went from 20.3 to 20.4 ps, which is the settled pattern: in every lock cycle the period that begins at the injected edge is 1353.7 ps against a mean of 1333.3 ps.

Search dropped from the normal path
   The first short run now starts 0.25% below the lock frequency, scaled by the core's ring against the ring bench's, because the injected loop's equilibrium lay 0 to 0.45% below it in the CI runs of 9938b6a and cddb5cb. The second moves by the first's drift over -8 uV a cycle per mV, the middle of the -5 to -13 uV of those runs' short-run pairs. The zero-charge search at 50 steps runs only when a short run loses the reference from the mux window. In the runs here the first lock run met the start row at every corner (+0.33, -0.14 and +0.73 ps).

Entry from the pump-only lock
   The sequencer raises the request from a pump-only lock, and that lock does not sit at the injected loop's equilibrium, which made the pump-only cycles of the entry run miss t_ld before (see "Entry from the injected equilibrium"). Started instead where the ring bench's curve, scaled by the alignment run, puts the ring at 750 MHz, the pump-only loop still drifted: fb went -30, -71, -107, -134 and -152 ps at tt and -104 to -269 ps at ff, with the slip flag high from the fifth cycle at tt and the third at ff. A free ring at that vint with the PFD off, timed over a whole reference cycle, ran at 749.76 MHz at tt, and with the pump working it ran at 751.45 MHz. Why the ring runs 0.2 to 0.3% faster in a pump-only loop than free at the same vint was not found. A four-cycle pump-only run now times the ring with the pump working, and the entry starts where the ring bench's slope puts 750 MHz from there (0.60612, 0.69474 and 0.50473 V at tt, ss and ff). ``entry_settled`` is 1 at every corner. The pump-only errors stayed within 25, 66 and 66 ps, the slip flag stayed low in all 26 cycles, and the injected loop held -16, -5 and -21 ps after its 20 cycles with 15 ring edges in each (``entry_phase_error_ps`` 18.8, 44.2 and 59.2, ``entry_cpu_s`` 596, 574 and 672).

Faster Newton options for the transistor cycles
   ``.option bypass=1`` cut the tt short run's CPU from 209 to 146 s, but its settled phase error moved from -9.0 to -26.4 ps and vint by about 100 uV, so it was not used. A step cap of a 25th instead of a 50th of a ring period over the settling run's first 2.5 us at tt saved only 4% (407 against 425 s, 103,839 against 114,988 time points, 25,210 of them rejected), because the Verilog-A ring's output edges set the step either way.

Model comparison
----------------

Model comparison at 50 steps
   The transistor step run of the model comparison was made at 50 and at 100 steps a ring cycle at tt from the same pump-only lock (0.60612 V, found by the four-cycle pump-only run at 100 steps), with a Tcl script outside the project on branch commit 3429b4c and the tt loop bench's inputs from the clean-clone CI run of 657a9ad. At 100 steps fb went -5, 0, -5 and -12 ps over the three cycles before the step and ``model_error_pct`` was 3.99. At 50 steps fb went +88, +129, +143 and +146 ps, so the ring ran slow and vctrl was still climbing at the step (+0.130 mV in the first cycle after it, against -0.047 mV at 100 steps), and ``model_error_pct`` was 16.67. As in the lock runs, the ring settles at another phase and speed at 50 steps, so the lock point found at 100 steps does not hold there. The step run stays at 100 steps. A pump-only run at 50 steps would be needed before the step run could drop to 50, which was not tried.

Spur under mismatch at ss
-------------------------

``make spur-samples`` runs the loop bench at ss under mismatch seeds 1 to 4 (``signoff sim -j 4 --out build/spur_samples signoff/treeclock.toml loop --corner ss --samples 4`` on commit 22bf98b). Every lock run started within 0.6 ps of its own equilibrium, whose phase error is that die's static offset. The spur follows the offset: -42.5 dBc at -12.5 ps (nominal), -35.3 and -32.8 dBc at +15.0 and +16.6 ps, -31.3 dBc at -34.4 ps and -25.7 dBc at +40.9 ps, so a die at the edge of the offset row misses -30 dBc by 4.3 dB. The period that begins at the injected edge grows with the offset as well (period errors 15.5 to 42.3 ps). The spur row is judged at the nominal ss die, and the offset row, which the spo bench misses with up to 79.4 ps, is where a fix has to come from.

First window far from the estimated advance
   In sample 4 the core's ring ran at 1.0006 of the ring bench's frequency, so the short runs' vint step was only -3.7 mV and its estimated advance -39 ps, while fb reached the first window 78 ps ahead of its settled error for another reason. The share of the advance came out at -0.98, and the transistor cycles stopped. A share outside 0.3 to 2, or an estimate under 20 ps, now trims the reference by the whole difference instead (commit 2131dbf). Rerun on the same header, netlist and ring tables by a script outside the project, the short runs were trimmed by -77.7 ps, and the lock run met the start row (+0.32 ps).
