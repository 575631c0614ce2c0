# Lock flag: the first settings let it rise before the loop settled

With 4.0 µs of gear and 4.48 µs of settling, and a detector that spent its first window taking a base count, the flag rose 17.69 µs after reset at 2.40 GHz. The harness's own loop reached 1 ppm and 20 ps only at 18.79 µs, because gear ended before the loop had settled and the switch back to the full R1 left a slow tail of about 8 ppm. Longer gear settled faster in this loop (12.9 to 14.8 µs for 6.4 µs of gear at the three targets), but how much gear is best depends on the pump and the corner.

The detector now takes its base count as detection starts, and the provisional settings are 5.12 µs of gear and 5.76 µs of settling. The flag then rises at 18.82 µs and the loop settles by 16.58 µs at the slowest of the three targets. The loop model sets the final values.
