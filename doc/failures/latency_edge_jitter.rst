.. ----------------------------------------------------------------------------
.. latency_edge_jitter.rst  latency bench repeated one input near a clock edge
.. ----------------------------------------------------------------------------

Latency bench repeated one input near a clock edge
==================================================

Symptom
-------
With four edge inputs, the latency bench at tt_1v20_27c placed the rise of
the VT(0) pulse on the rising clock edge no nearer than 0.605 ns after four
conversions, against the 0.5 ns of the latency_edge_offset row (signoff sim
of commit 4347187, 2026-12-22, extracted core). Its first try at 250.092 nA
landed 0.614 ns late and its first retry at 250.168 nA 0.605 ns early. The
last two retries both converted 250.091 nA, 0.9 pA from the first try, and
both landed 0.638 ns late. The other three edge inputs landed within
0.46 ns.

The EVENT rise near that edge does not follow the input. The following table
gives it for the bench's conversions and four scratch conversions at inputs
between them (trim code 16, the bench's header and netlist, 2026-12-22). At
the nominal 8 ns/nA the inputs from 250.09 to 250.17 nA would move the rise
by 0.6 ns in one direction.

.. list-table::
   :header-rows: 1

   * - input
     - EVENT rise from the clock edge
   * - 250.000 nA
     - +0.732 ns
   * - 250.092 nA
     - +0.614 ns
   * - 250.110 nA
     - +1.163 ns
   * - 250.120 nA
     - -0.335 ns
   * - 250.130 nA
     - -0.007 ns
   * - 250.150 nA
     - +0.210 ns
   * - 250.168 nA
     - -0.605 ns

Cause
-----
In these conversions the comparator decides 0.2 to 1.5 ns before the clock
crosses half the supply, while the clock's 1 ns edge is already under way.
Its breakpoints cut the time step while the latch regenerates, which most
likely moves the decision by about a nanosecond with the time points. The
bench went from the nearest event along the line to an event at least 2 nA
away. After the try 0.605 ns early, that line led back to the input of the
try 0.614 ns late, and an input converted again gives its time again
exactly.

Fix
---
Where two events next to each other in input lie on either side of the edge,
the bench now interpolates between the pair nearest the edge, so each try
falls inside a span that holds no earlier one and takes a new input. When
the longest inputs are done, a retry that would leave a slot idle comes
with a second try 0.02 nA away. The window is unchanged.

The rerun met the row at tt_1v20_27c (0.163 ns, signoff sim of 63de239) and
ff_1v32_70c (0.472 ns), but at ss_1v08_0c the rise on the falling edge came
no nearer than 0.610 ns after four tries (signoff sim of 2345d08,
2026-12-22). Four scratch conversions between those tries (312.120 to
312.145 nA, the bench's deck) put the rise 0.251, 0.843, -0.136 and
-0.339 ns from the edge, so the window is reached but only about half the
tries near the edge land in it: three of the seven at ss_1v08_0c. The
retries were therefore raised from three to seven, after which a miss of
all eight tries of one input is expected about once in 250 inputs.
