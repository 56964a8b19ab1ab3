half_duty_cycle, second attempt: coupled input with an offset loop
=================================================================

Each input gate was coupled to div2 through 50 fF of MIM and fed back from
the opposite output through 50 kOhm, so that the operating point nulls the
offset of both stages and the running output pulls its own average toward
the middle. Buffer bench at all three corners, nominal, and at typical with
20 mismatch samples, schematic.

Result: the nominal duty moved away from the middle, to 49.44, 52.47 and
48.99 % at typical, slow and fast (50.01, 49.90 and 50.02 % without the
loop), and the typical samples spread from 47.46 to 52.46 %, nine outside
48 to 52 %.

The loop's time constant, 2.5 ns with the coupling, is as long as the whole
bench, and whatever the divider does in its first cycles after the tank
starts is still held on the coupling capacitors when the duty is read. Even
settled, the loop would only halve an error. Once the stages limit, the
output's average moves by about 1.3 times the input offset's share of the
swing, so the loop gain for the duty is near 1.3. A loop that could hold
the duty within a few tenths of a point needs an integrator, with a
settling time of several nanoseconds, and the buffer bench would have to
run several times longer to judge it, which the CPU budget of CI does not
allow.
