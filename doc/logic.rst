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
     - [2:0] integer part k_int, [4:3] mode (0 integer, 1 fractional)
   * - 1
     - FRAC
     - read, write
     - 0x0000
     - [15:0] fraction F of 65536, used in fractional mode
   * - 2
     - STATUS
     - read
     -
     - [0] lock, [1] loss of lock since the last restart, [2] cal_error, [3] write refused
       (held until the next accepted write), [6:4] band, [11:7] trim, [15:12] state
   * - 3
     - TRIM_TARGET
     - read, write
     - 0x4042
     - [7:0] target sum of two probe counts for k_trim 1 to 6, [15:8] the same for k_trim 0
   * - 4
     - SETTLE
     - read, write
     - 675
     - [11:0] wait before trim, in reference cycles
   * - 5
     - COUNTS
     - read
     -
     - [7:0] sum of the first measurement, [15:8] sum of the second

The output is 500 MHz x (8 + k_int + F / 65536). Integer mode takes k_int 0 to 6 (4.0 to 7.0
GHz) and fractional mode k_int 1 to 5. A write that would give any other word is refused, as is
mode 2 or 3, a write to an unknown address or a read-only register, and a zero target or wait.
A refused write sets STATUS[3] and changes nothing else. An accepted write to FREQ or FRAC
restarts the sequence from band search and gives back the retry. TRIM_TARGET and SETTLE take
effect at the next calibration. For example, 5.3 GHz is FRAC = 39322 (0x999A) and then FREQ =
0x000A (k_int 2, fractional).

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
5 ps of the point the loop settles to (526 cycles, ss at 5.0 GHz integer, on the plant files of
ccc4582), rounded up to 675. The loop settles where the pump's net charge is zero, which lies up
to 5 ps from zero phase error at ss, so the wait is judged from that point.

Verification
------------

``tests/test_logic_rtl.py`` lints the RTL with Verilator, synthesises it with Yosys (no latch;
2885 generic cells, 430 of them flops, in the test run of this revision) and runs the cocotb unit benches on Icarus with a stand-in
``clk_div`` and ``early``. The logic bench (``make logic``, bench ``logic`` in sign-off) closes
the RTL around the loop model's plant at tt and runs the cases of doc/design_review.rst; it
first runs the reset test, which counts output bits that are X or Z from reset through 100
cycles after its release.
