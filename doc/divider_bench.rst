Divider readout on transistors
==============================

The divider's TSPC prescaler runs from ph0 and samples its own state (spre) on tsam, and the
logic counts pre1 in Gray code on both of its edges. At each refb edge the phase detector captures
both counts, picks one by the prescaler state, appends the snapshot's eighth and corrects the low
count bits from the snapshot when the state was caught one step off next to pair 0's crossing
(rtl/phase_detector.sv). The divider bench (benches/divider.py) checks this chain on the
ring, injector, sampler, divider and output buffer, at the fastest setting that the band search
can visit at each corner (ss band 0, ff band 8, both at fine 0).

Bench
-----

A probe run places the reset release in a low half of ph0 and measures the ring period with the
divider running. The sweep then pulses tsam two ring periods and 2.5 ps apart, so that the edges
walk through one whole prescaler cycle in 5 ps steps, the even edges through one half and the odd
ones through the other. A second reset follows the sweep, and one more read is taken half way
between the third and fourth ring edges after its release. A timing run of the reduced deck at the
same band and fine code gives the delay from refb to tsam, and the bench reads the Gray counts from
pre1 at that refb edge. A read is judged by these rules:

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - state against the ring's count
     - every read equals the count of ring edges since the release, modulo 4, except that a read
       within 2.5 ps of a ring edge may give the count on either side of that edge
   * - phase coverage
     - no hole in the prescaler cycle wider than 6 ps
   * - reset
     - spre and pre1 low in reset, and the read after the release right by the same rule
   * - corrected phase
     - within 2 eighths of the ring's own phase at every step (a count error is 8), with the
       detector's history loaded from the ring's phase over the first two steps

The count of ring edges starts at the reset's release, and the ring's phase at tsam is eight
eighths an edge plus the fraction of the period since the last one. The correction follows the
RTL bit for bit, which a test checks against the RTL in Icarus.

Results
-------

Schematic, 2 ps step limit, one run a column, commit 2a5d210 except the last column. The crossings
are c1 (ss at -40 C), c2 (ff at 125 C and 0.665 V), c3 (ss with cfac and rfac at 0.85) and c4 (ff
with cfac and rfac at 1.15), each run with the bench's --at option on the named corner's codes.
The last column is ss at the loop's 4 GHz codes (--codes 3,29, commit 65429e8, whose probe accepts
two ring edges in reset where the others needed three). One of its snapshots was not four ones in
a row, and its phase still read right.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - c1
     - c2
     - c3
     - c4
     - ss 4 GHz
   * - codes (band, fine)
     - 0, 0
     - 8, 0
     - 0, 0
     - 8, 0
     - 0, 0
     - 8, 0
     - 3, 29
   * - ring (GHz)
     - 5.333
     - 6.959
     - 6.713
     - 4.975
     - 5.580
     - 6.065
     - 3.997
   * - period running, in reset (ps)
     - 187.52, 187.67
     - 143.69, 143.76
     - 148.97, 149.09
     - 201.00, 201.08
     - 179.22, 179.37
     - 164.87, 164.91
     - 250.16, 250.32
   * - steps
     - 159
     - 123
     - 128
     - 169
     - 152
     - 140
     - 209
   * - mismatches, all within 2.5 ps of an edge
     - 3
     - 1
     - 3
     - 2
     - 1
     - 0
     - 2
   * - other mismatches
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - largest hole in the cycle (ps)
     - 5.1
     - 5.1
     - 5.2
     - 5.0
     - 5.1
     - 5.1
     - 5.4
   * - reset, restart read from the nearest edge (ps)
     - right, 58.3
     - right, 52.2
     - right, 43.6
     - right, 78.1
     - right, 59.9
     - right, 58.2
     - right, 56.1
   * - phases off before the correction
     - 21
     - 7
     - 21
     - 10
     - 21
     - 8
     - 22
   * - phases wrong after the correction
     - 6
     - 0
     - 9
     - 0
     - 7
     - 0
     - 0
   * - refb to tsam (ps)
     - 116.0
     - 75.4
     - 95.0
     - 101.4
     - 108.5
     - 84.5
     - 133.0
   * - largest refb lead with every phase right (ps)
     - 83
     - 89
     - 57
     - 131
     - 83
     - 108
     - 147
   * - CPU minutes
     - 12.01
     - 11.62
     - 10.10
     - 15.75
     - 11.26
     - 12.65
     - 20.15
   * - bench verdict
     - FAIL
     - PASS
     - FAIL
     - PASS
     - FAIL
     - PASS
     - PASS

Every phase that the correction changed was read with the snapshot already past pair 0's crossing
and the state one step behind, from 13.6 ps before to 0.5 ps after a ring edge, because the
sampler decides later after tsam than the prescaler state does. The rule took each of the 66 back
by one ring cycle to the ring's phase, and no correction went the other way.

The wrong phases at ss and at c1 and c3 lie from 2 ps before to 23 ps after the ring edge that
takes the prescaler to state 3, and each reads four ring cycles low. In state 3 the detector takes
the rising count less one, whose last step came one edge before tsam, so the delay from refb to
tsam plus the divider's delay from ph0 to pre1 (90 to 121 ps at ss) must stay under one ring
period. At the three slow columns the measured refb lead exceeds the largest lead that reads right,
by 33, 38 and 26 ps, while ff, c2 and c4 keep 14 to 30 ps in hand, and ss at 4 GHz keeps 14 ps. A
choice of counts that leaves two edges in every state is given in doc/failures.rst (Count captured
on refb too late at ss).

Not covered
-----------

- The Gray counts are read at pre1's own crossings, with no flop delay in the logic and no setup
  time at the capture, so the largest lead is an upper bound.
- The sweep's steps stand for reference periods with a steady advance of two ring periods and
  2.5 ps. A loop at a fractional word moves by other amounts, which the rule's window of 4 to 12
  eighths takes as it comes.
