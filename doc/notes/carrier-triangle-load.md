# The carrier ran 15 % slow in the whole circuit

**Seen:** the carrier bench gave 0.95 MHz at tt (85 C, 3.6 V) and 0.79-1.19 MHz over the corners, but in the
whole-circuit runs the clock period at tt was 1.21-1.25 us (0.80-0.83 MHz), and the static run at ss_cold,
85 C held only 48 carrier cycles where its window needs 50 (CI run of this issue, `static` at
ss_cold_temp_85: "the run holds 48 carrier cycles after 33.001 us").

**Cause:** the carrier bench loaded TRI with two 20u/1u PMOS gates (0.2 pF), but TRI drives the INN input
pairs of both PWM comparators, 4 x 28u/2u PMOS each, about 1.3 pF with the wire against a 5 pF timing
capacitor.

**Fix:** the carrier bench now loads TRI with the two real `pwmcmp` cells (other input at VCM, biased from
the bias cell, outputs on their wire), and the timing capacitor CT is 4.0 pF (51.5u x 51.5u) so that the
triangle again sees about 5.3 pF. Carrier bench, all 12 corner, supply and temperature ends: 0.81-1.23 MHz
(tt 0.95-1.04 MHz), run `car4` of the development folder. The comparators' gate capacitance does not follow
the cap_cmim corners, so the spread is a little wider than the RC product alone gives.
