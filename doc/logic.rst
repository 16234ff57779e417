Start-up logic
==============

The logic brings the loop up from reset and watches it: it picks the band, closes the loop,
trims the pump current for 4.2 MHz of closed-loop bandwidth, switches the modulator in and
declares lock. Its top is ``qs_logic`` (rtl/). Everything runs on the 250 MHz reference except
the modulator and the divider's edge counter, which run on the divider output. The word and the
trim probes cross into the divider domain by toggle synchronisers, and the edge count comes back
in Gray code.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - clock
     - function
   * - clk_ref
     - in
     - 1
     -
     - 250 MHz reference
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, asserted low; each domain releases it through its own synchroniser
   * - sel, write
     - in
     - 1 each
     - clk_ref
     - register access; a write is taken at a rising clk_ref with both high
   * - addr
     - in
     - 4
     - clk_ref
     - register address
   * - wdata
     - in
     - 16
     - clk_ref
     - write data
   * - rdata
     - out
     - 16
     - clk_ref
     - read data of addr, combinational; 0 for an unknown address
   * - early
     - in
     - 1
     - asynchronous
     - qs_sampler's decision, through a two-flop synchroniser
   * - clk_div
     - in
     - 1
     -
     - divider output
   * - k
     - out
     - 3
     - clk_div
     - divider word, a flop output
   * - band
     - out
     - 3
     - clk_ref
     - ring band b0 to b2
   * - trim
     - out
     - 5
     - clk_ref
     - pump trim t0 to t4
   * - en
     - out
     - 1
     - clk_ref
     - pump enable
   * - preset
     - out
     - 1
     - clk_ref
     - preset switch on the C1 node
   * - pd
     - out
     - 1
     - clk_ref
     - bias power-down, high while reset is asserted
   * - lock
     - out
     - 1
     - clk_ref
     - lock
   * - cal_error
     - out
     - 1
     - clk_ref
     - calibration failed

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - fields
   * - 0
     - FREQ
     - read, write
     - 0x0004
     - [2:0] integer part k_int, [4:3] mode (0 integer, 1 fractional, 2 dithered fractional)
   * - 1
     - FRAC
     - read, write
     - 0x0000
     - [15:0] fraction F of 65536, used in both fractional modes
   * - 2
     - STATUS
     - read
     -
     - [0] lock, [1] loss of lock since the last restart, [2] cal_error, [3] write refused
       (held until the next accepted write), [6:4] band, [11:7] trim, [15:12] state
   * - 3
     - TRIM_TARGET
     - read, write
     - 0x3f41
     - [7:0] target sum of two probe counts for k_trim 1 to 6, [15:8] the same for k_trim 0
   * - 4
     - SETTLE
     - read, write
     - 650
     - [11:0] wait before trim, in reference cycles
   * - 5
     - COUNTS
     - read
     -
     - [7:0] sum of the first measurement, [15:8] sum of the second

FREQ's mode field selects how the divider word is made:

.. list-table::
   :header-rows: 1

   * - mode
     - name
     - k_int
     - divider word
   * - 0
     - integer
     - 0 to 6
     - k = k_int on every cycle
   * - 1
     - fractional
     - 1 to 5
     - plain MASH 1-1 (below)
   * - 2
     - dithered fractional
     - 1 to 5
     - MASH 1-1 with one LSB of LFSR dither (below)
   * - 3
     - none
     -
     - refused

The output is 500 MHz x (8 + k_int + F / 65536), in steps of fref / 32768 (7.63 kHz). For
fractional synthesis a user should set mode 2. Its dither breaks up the repeating patterns that
give the plain modulator its fractional lines, at the price of a fixed 954 Hz offset. Mode 1 is
the plain MASH 1-1 and runs exactly the sequence of the modulator before the dither was added.

A write that would give a word outside the table is refused, as is mode 3, a write to an unknown
address or a read-only register, and a zero target or wait. A FRAC write is checked against the
stored mode. A refused write sets STATUS[3] and changes nothing else. An accepted write to FREQ
or FRAC restarts the sequence from band search and gives back the retry. TRIM_TARGET and SETTLE
take effect at the next calibration. For example, 5.3 GHz is FRAC = 39322 (0x999A) and then
FREQ = 0x0012 (k_int 2, dithered), or 0x000A for the plain mode.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1

   * - state
     - code
     - what happens
     - length
   * - reset
     - 0
     - pd high, preset closed, pump off, band 4, trim 16, k = 0
     -
   * - bias wait
     - 1
     - pd low, preset closed
     - 50 cycles (200 ns)
   * - band search
     - 2
     - binary search from band 4 with the divider at N = 16; each step waits 48 cycles the first
       time and 4 after, then counts divider edges over 64 cycles against an aim half way
       between 4 N_target and the trim ratio's count 4 (16 + 2 k_trim) (14 fractional bits);
       the visited band nearest the aim is kept, so that it holds both the trim point and the
       target (design failure "Trim lands high at ss after the pump was resized")
     - 3 or 4 steps, 248 to 316 cycles
   * - settle
     - 3
     - preset open, pump on at trim 16, divider at k_trim, the integer ratio nearest the target
     - SETTLE cycles
   * - trim
     - 4
     - four probes 150 cycles apart, lengthen, shorten, lengthen, shorten (all lengthen at
       k_trim 0); the first pair gives the new code, the second refines it by one code
     - 600 cycles and 150 more
   * - acquire
     - 5
     - the final word (integer, or fractional through the modulator); the count difference
       starts from zero here
     - up to 750 cycles
   * - locked
     - 6
     - lock high
     -
   * - cal_error
     - 7
     - cal_error high, the loop left as it is, until a write or reset
     -

A probe is one request that makes exactly one divide cycle k_trim + 1 (lengthen) or k_trim - 1
(shorten), which steps the phase by one prescaler period. Its count runs in reference cycles from
the request. Readings of ``early`` in the first ten cycles are ignored, because the step needs
about eight to reach the detector and come back through the synchroniser. The count then waits
for the probe's own sign and stops at the first cycle of the other sign. With the two sums S1 (at
code 16) and S2 (at code1),

    code1 = round((8 + 16) S1 / S_T) - 8,
    code2 = round((8 + code1) S2 / S_T) - 8, limited to code1 +- 1,

where 8 is the pump's fixed units and S_T the target. A probe with no stop within 3 S_T / 2
cycles is repeated once, and a second miss raises cal_error, as does a code outside 1 to 30.

Lock is declared after 256 consecutive cycles in which the difference between divider and
reference edges since the switch has not moved, and lost when it moves two from its value at
lock (a 0.1 % error is caught within 2000 cycles). The divider's Gray count is caught on the
falling edge of clk_ref, half a period away from the locked divider edge, so in lock the
difference does not dither. No lock within 750 cycles, or a loss of lock, restarts from band
search once. A second failure raises cal_error.

The trim target and the wait come from the loop model (``make calibrate``, doc/model.rst). The
target is the sum that a 4.2 MHz loop gives, fitted over cold starts at tt, ss and ff, and the
wait is 1.25 times the longest time from the loop's closing to a phase error that stays within
5 ps of the point the loop settles to (518 cycles, ss at 5.0 GHz integer, on the plant files of
7314327), rounded up to 650. The loop settles where the pump's net charge is zero, which lies up
to 5 ps from zero phase error at ss, so the wait is judged from that point.

Modulator
---------

``qs_mash`` runs on the divider output and registers a new k at every rising edge. Two 18-bit
accumulators are cascaded, the second integrating the first. F enters two bits up (4 F), so
the two low bits belong to the dither. Each edge gives the carries c1 and c2 and the offset
m = c1 + c2 - c2(n-1), from -1 to +2, and k = k_int + m. In mode 1 the low bits stay zero and the
carries are those of a 16-bit MASH 1-1. tests/cases/mash holds that sequence from reset for six
words, made by its own generator from the equations of the 16-bit modulator.

Mode 2 adds a dither bit d to the first accumulator on every edge. It comes from a 23-stage
Fibonacci LFSR:

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - polynomial
     - x^23 + x^18 + 1 (maximal length, period 2^23 - 1 edges)
   * - step
     - shift up by one, s[22] xor s[17] into s[0]
   * - dither bit
     - s[22] before the shift, added at bit 0 of the word operand
   * - seed
     - 0x5A5A5A, loaded at reset and at every clear
   * - stepping
     - only on edges of mode 2

Since 4 F has its two low bits at zero, d simply fills bit 0 of that operand, and the three-
operand sum that gives both carries at once stays as it was (design failure "Modulator misses
the divider clock at the slow corner"). Over the LFSR's period 2^22 of its 2^23 - 1 bits are ones, so
the mean ratio is N = 16 + 2 (k_int + F / 65536 + 1 / 2^19). That is half a wide LSB, an output offset
of fref / 2^18 (954 Hz at 250 MHz, an eighth of the step) above the word's frequency. Two extra
bits, not four, because with four the dither moves the 16-bit part of the first accumulator so
slowly that mode 1's lines come back as a wandering skirt (design failure "Dithered modulator
with four extra bits leaves a wandering skirt").

Reset, integer mode and the first edge after any change between modes 1 and 2 clear the
modulator: both accumulators and c2(n-1) go to zero, the LFSR takes its seed, the new mode is
registered and k = k_int. In the logic a fractional word only follows integer words, which carry
no dither, so the modulator always starts from that cleared state. A dithered word's first edge
is then a clear, and its sequence starts one edge after mode 1's would. The word crosses into the
divider domain as 21 bits: k_int, F, the fractional enable and the dither bit, which the
sequencer sets only in the fractional word of acquire.

Verification
------------

``tests/test_logic_rtl.py`` lints the RTL with Verilator, synthesises it with Yosys (no latch;
3027 generic cells, 466 of them flops, in the test run of this revision) and runs the cocotb unit
benches on Icarus with a stand-in ``clk_div`` and ``early``. The logic bench (``make logic``,
bench ``logic`` in sign-off) closes the RTL around the loop model's plant at tt and runs the
cases of doc/design_review.rst and two of the dithered mode; it first runs the reset test, which
counts output bits that are X or Z from reset through 100 cycles after its release.

The modulator's own cocotb bench (``tests/cocotb/test_qs_mash.py``) compares ``qs_mash`` edge by
edge with the Python reference in model/ (100000 edges a word in each fractional mode for the six
recorded words, then each word through integer mode and modes 2, 1 and 2), and checks mode 1
against the record's sha256. It also checks, from the RTL's own registers and an LFSR that the
test builds from the polynomial, that over E edges of mode 2 with no clear between

    2^18 (sum m - c2_end + c2_start) = acc1_start - acc1_end + E 4 F + sum d.

A copy of ``qs_mash`` with d tied to zero (tests/faults/mash_dither_zero.patch, a unit-test
fault that sign-off does not use) must fail that check. The bench takes about two CPU-minutes.

The logic bench's case ``dithered_5g3`` locks at 5.3 GHz in mode 2, reads FREQ back, follows k
from the acquire on against the reference's dithered sequence (which leaves mode 1's at the
247th edge after the clear), and then writes mode 3, which must be refused with FREQ, lock and k
unchanged. ``mode_switches`` writes modes 1 and 2 in turn after each lock, and each leg's k must
be the reference's dithered sequence or mode 1's record exactly.
