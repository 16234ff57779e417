Dithered modulator with four extra bits leaves a wandering skirt
================================================================

What was seen
-------------

The first dithered modulator widened both accumulators by four bits, with the 16-bit word
shifted up and the LFSR's bit added in the new LSB, to bring the dither's mean offset down to
fref / 2^20 (238 Hz). In the loop model at tt, 3/8 above k_int 2 showed no bin 15 dB over its
neighbours, but the largest bin of a 32768-cycle record sat at -40.6, -39.0 and -37.9 dBc for
records that start 2000, 20000 and 60000 cycles after lock, and shorter records (8192 cycles)
called fifteen lines near -30 dBc between 14 and 17 MHz, around mode 1's 15.6 MHz line. The
power between 14 and 17 MHz moved between -25 and -43 dBc from one record length to the
next. 1/16 behaved the same way around 7.8 MHz.

Cause
-----

One LSB of a 20-bit accumulator moves its 16-bit part by one step only every 32 edges on
average, so the first stage runs 3/8's pattern for long stretches between its random steps.
Mode 1's line is not removed but spread into a skirt a few kHz wide that wanders with the
dither's history, which a fixed record sees as lines or as a high floor depending on where it
starts.

Fix
---

Two extra bits. The mean offset is then fref / 2^18 (954 Hz at 250 MHz, an eighth of the word's
7.63 kHz step), and the same three records of 3/8 give -42.7, -42.7 and -44.4 dBc with no line,
close to a dither in the word's own LSB (-43.1 to -44.2 dBc), whose offset of 3.8 kHz would be
half a step. The runs were made with the loop model on the committed tt plant file, with the
accumulator width changed in a copy of the reference.
