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

Leakage read from drift
   Reading the leakage into vint from its drift on 20 pF stepped between 0 and -0.25 nA. The testbench holds vint with a source and reads the current instead.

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
   At 200 and then 100 steps a ring cycle, ngspice stopped at a pump edge with a time step too small on an internal source node of the pump's replica amplifier (tt at 25 ns, ss at 45 ns). The same pump ran the whole settling run at 50 steps a ring cycle, so the transistor cycles now run at 50 steps a ring cycle too. The pump's replica amplifier should be looked at when the pump is finished.

Correction sign judged against the wrong pairing
   The first check paired each divided edge with its nearest reference edge. After the divider's reset release the first divided edge lands 2.5 to 5 ns after a reference edge, and the PFD, which had set UP on an earlier reference edge, paired it with the next one instead, so the pump pulled vctrl down while the nearest-edge error said the ring lagged. The check now judges the correction against the ring's known 1% excess, and the count from the second divided period on, because the first runs from the reset release (23 ring cycles at tt).
