Test-mode controller
====================

1. Design
---------

nanbgr_testctl receives serial frames from the tester on tck and drives the
four selects of the test mux, tsel[3:0]. It runs in the VDDL domain, is
synthesised to sky130_fd_sc_hd and holds 40 flip-flops: a 24-bit shift
register, a 5-bit bit count, the pending select, a 3-bit gap count and the
tsel register itself. Every output comes straight from a flip-flop.

The ports of the controller are listed below.

=========  =========  ===========  ==================================================
Port       Direction  Level        Use
=========  =========  ===========  ==================================================
tck        input      VDDL         tester clock, 10 MHz at most, rising edge active
tdi        input      VDDL         serial data, first bit of the frame first
ten        input      VDDL         frame enable, high while a frame is shifted in
rst_n      input      VDDL         asynchronous reset from the power-on reset, active low
tsel[3:0]  output     VDDL         one-hot selects of the test mux, all low is off
=========  =========  ===========  ==================================================

2. Frame
--------

While ten is high, tdi is shifted in on each rising edge of tck, and the first
bit shifted in becomes bit 23 of the frame. The tester changes tdi and ten on
the falling edge. The frame ends at the first rising edge of tck that samples
ten low. The frame is 24 bits long and is laid out as follows.

=======  ==========  ===================================================
Bits     Field       Content
=======  ==========  ===================================================
23 to 8  key         unlock key, 0xA53C
7 to 3   spare       ignored
2 to 0   node        node to put on VTEST
=======  ==========  ===================================================

The node field selects one tsel bit, as given in the next table.

====  =========  =========
Code  Node       tsel
====  =========  =========
0     off        0000
1     VREF       0001
2     VREG       0010
3     VBE of Q0  0100
4     VPTAT      1000
5-7   off        0000
====  =========  =========

A frame selects its node only if it holds exactly 24 bits and its key field
equals the unlock key. Any other frame (a wrong key, fewer bits or more bits)
clears tsel. The bit count stops at 31, so no frame longer than 24 bits can
pass for a valid one, however long it is. A frame of one bit is the shortest
way to turn the mux off.

3. Timing
---------

tck runs at 10 MHz at most. Every frame end drops tsel on that edge, and the
new select is applied on the fourth rising edge after it. tsel is therefore
all low for four tck periods, 400 ns at 10 MHz, before any node is connected,
which is more than the 195 ns that a select shifter takes to turn off at ss,
-40 C. No two nodes are ever joined on VTEST. A select lands 2.9 us after the
first bit of its frame at 10 MHz.

The gap is counted on tck, so the tester must give at least four more rising
edges after the frame end for a select to land. A frame that names the node
already selected also passes through the gap.

4. Key handling
---------------

The key is a constant of the RTL and cannot be read back. A frame with a
wrong key never selects a node and always turns the mux off, so a tester
that loses framing leaves the pin disconnected. The spare bits are not
checked and can carry anything.

5. Reset
--------

rst_n low clears tsel, the shift register, the bit count, the pending select
and the gap count at once, without tck. rst_n comes from the power-on reset
and is low while VDDL ramps, so the mux powers up off. Frames shifted while
rst_n is low are lost. A frame that is cut by rst_n ends, after the release,
as a short frame and clears tsel.

6. Verification
---------------

The self-checking testbench runs the RTL in Icarus against a behavioural
model of the mux in which a gate closes as its select rises and opens 195 ns
after it falls. It sends valid frames with every node code, every change from
one node to another, back-to-back frames, the key with each of its 16 bits
inverted, short and long frames (up to 56 bits), rst_n in the middle of a
frame, in the gap and held low during a frame. A monitor checks every rise of
tsel for the gap of four periods, and the model counts joined nodes. A second
testbench starts the controller with unknown inputs and counts unknown
outputs after reset. Both run as the logic bench (`make logic`), which
printed the figures below.

================  ======  ====================
Figure            Value   Row
================  ======  ====================
failures          0       logic_bench
reset_unknowns    0       logic_reset
================  ======  ====================

The testmode bench runs the same RTL inside the analog simulation through
d_cosim. The tester's tck, tdi, ten and rst_n are PWL sources with 2 ns edges
at VDDL levels, and the controller's selects reach the mux through bridges
with 2 ns edges and the harness's 1 kohm resistors. Each pass sends a frame
with a wrong key, a valid frame to each node, each followed by a one-bit frame
that turns the mux off, a frame cut by rst_n, a long frame and a frame while
VDDL is absent and rst_n is low. The pin is precharged to 0 V in the first
pass and to VDD in the second. `signoff sim signoff/nanbgr.toml testmode
--corner CORNER --samples 0` printed the figures below, with the extracted
core.

=======  ===============  ===============  ==========
Corner   vref_shift_mv    pin_error_mv     Run time
=======  ===============  ===============  ==========
tt       0.0054           0.00013          58 s
ss_cold  0.0064           0.00024          57 s
ff_hot   0.064            0.00024          53 s
=======  ===============  ===============  ==========

The run time at tt was 34 s with the tester driving tsel directly. The tck
bursts add about 16,000 time points over the two passes.

7. Layout flow
--------------

flow/flow.py runs the controller through the stock OpenROAD flow for
sky130hd with the slow library (ss, -40 C, 1.60 V) and the fast library (ff,
-40 C, 1.95 V), a derate of 5 % (late 1.05, early 0.95), a clock uncertainty
of 0.5 ns for setup and 0.2 ns for hold, and hold repair after the clock tree
with a margin of 0.1 ns. The routed design is then timed with one library
loaded at a time and with the extracted parasitics. The input delays model a
tester that changes tdi and ten within 10 ns of the falling edge, and rst_n
is a false path. Every output of the flow stays in the run folder.
`signoff sim signoff/nanbgr.toml flow --corner tt --samples 0` (`make flow`)
printed the figures below. The sign-off tool files the flow's figures under
the corner tt, because the flow bench has no corners of its own, but every
slack comes from the slow (ss, -40 C, 1.60 V) or the fast (ff, -40 C,
1.95 V) library of sky130_fd_sc_hd, the nearest that the kit has to VDDL
1.62 V and 1.98 V.

=========================  ================
Figure                     Value
=========================  ================
setup slack, slow          37.31 ns
setup slack, fast          38.90 ns
hold slack, slow           0.777 ns
hold slack, fast           0.098 ns
route violations           0
die                        82.8 by 82.8 um
cells, fill and taps aside 143
run time                   63 s
=========================  ================
