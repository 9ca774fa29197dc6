Fine range against supply and temperature drift
===============================================

After the band search and the neighbour check the FLL trims the fine code, and once injection
is on the tracker keeps following the ring's drift on the fine code alone. When the drift takes
the fine code to 0 or 255, the tracker saturates, the phase walks off the pointer, lock detection
flags a loss after four periods and the sequencer relocks from the band search. This note works
out how much drift the fine range holds from the worst code that the search can leave, and
whether that covers the supply and temperature range of the part.

Code left by the search
-----------------------

The search ends on the slowest band that still runs faster than the word, counts the next band
as well and keeps the nearer of the two, both at fine 128. The word therefore lies within half a
band step of the kept band's frequency at fine 128, up to the count's resolution of about 1 MHz
(one eighth of a ring cycle over 32 reference periods). The FLL then moves the fine code by up to
half a band step. In the worst case the headroom left toward one end of the fine range is

- toward fine 0 (the ring slows and the code must speed it up): the upper half range less half
  the step to the faster band,
- toward fine 255 (the ring speeds up): the lower half range less half the step to the slower
  band.

With equal half ranges this is o·R/2 of the whole fine range R, where o is the band overlap. The
least overlap that the osc bench reads is 0.399 (run CI2, ff at -40 C), so the worst headroom is
0.20 of the fine range at any corner.

Measured figures
----------------

We ran the reduced deck (every load on ph0 to ph7) at tt with blocks.ring_edges, one short run a
setting, 0.35 ns of start-up and 1.25 ns measured, at the 2 ps step limit of every transistor
bench. All runs are schematic simulations on commit 3e6029a.

.. list-table::
   :header-rows: 1

   * - Setting (tt)
     - Ring frequency (GHz)
   * - band 9, fine 128, 25 C
     - 4.0712
   * - band 10, fine 0, 25 C
     - 4.0440
   * - band 10, fine 128, 25 C
     - 3.8754
   * - band 10, fine 255, 25 C
     - 3.7223
   * - band 11, fine 128, 25 C
     - 3.6984
   * - band 10, fine 128, 125 C
     - 3.4678

At band 10 the fine range is 322 MHz (8.3 % of the frequency at fine 128), split 169 MHz above
fine 128 and 153 MHz below. The steps to bands 9 and 11 are 196 and 177 MHz. The worst headroom is
therefore 169 - 98 = 71 MHz toward fine 0 and 153 - 88.5 = 64.6 MHz toward fine 255, or 1.67 % of the
frequency, in line with o·R/2 from the osc bench's overlap (0.20 of 8.3 %).

The drift figures are:

- supply: the ring follows its supply at 1.1 to 1.6 % per % (osc bench, run CI2), and the supply
  may sit anywhere in 0.7 V ±5 %,
- temperature: band 10, fine 128 runs 10.5 % slower at 125 C than at 25 C, so the coefficient is
  -0.105 % per degree at tt (two runs above).

Worst case
----------

.. list-table::
   :header-rows: 1

   * - Drift
     - Ring moves by
     - Held by 1.67 % of headroom
   * - supply, 1.6 % per %
     - ±8.0 % over ±5 % (16 % end to end)
     - 1.04 % of supply, 7.3 mV
   * - supply, 1.1 % per %
     - ±5.5 % over ±5 % (11 % end to end)
     - 1.52 % of supply, 10.6 mV
   * - temperature, -0.105 % per degree
     - 17 % over -40 to 125 C
     - 16 C

The fine range does not cover the drift. From the worst code it holds about 7 mV of slow supply
drift or 16 C of temperature drift, and from the best code (the far end of the range, 4.35 % +
2.5 %) about 30 mV or 65 C. Injection adds only about 2 MHz (0.05 %) beyond the end of the fine
code. Both drifts can also add, because a hotter part with a lower supply is slower on both
counts.

A drift beyond the headroom is therefore handled by the relock from the band search, not by the
tracker. Each relock drops injection for the length of the acquisition (2.9 to 3.5 us after a
7 mV step in the model bench, run CI2), so the datasheet must state the drift that the part
follows without a relock (7 mV or 16 C from the worst code, both at tt) and that a larger drift
costs a relock. A fine range wide enough for the whole supply and temperature range would have to
hold over 30 % of the frequency, about four times the present range, and an 8-bit code over it
would raise the tracker's dither jitter, which already scales with the fine step. A regulated ring supply, the first mode planned beyond the specification, would remove
most of the supply term.

Not covered here
----------------

- The temperature coefficient was measured at tt only, at one code. In the osc bench the
  highest frequency (band 0, fine 0) falls by 20 to 21 % from -40 to 125 C at tt, ss and ff
  (run CI2), so the spread of the coefficient over corners is small, but it was not measured
  at the codes near 4 GHz.
- The fine range was measured at band 10 only. At ss one fine code moves the ring by about
  2.2 MHz, so the fine range there is wider in percent and the headroom larger, and the overlap
  rule above gives the bound for every band.
