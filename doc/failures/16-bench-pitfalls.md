# Bench faults met on the way

These were faults in the benches, not in the circuit.

- The ADC sampler's track clock is a pulse that starts low, so every ac, noise and psrr run held the sampler in hold, with its capacitors floating. The sampler now has a `track` parameter that sets the clock's DC value (1 by default), and the stability bench runs both values.
- In an ngspice `foreach`, a function made with `define` returned 0, and `alter @e[gain]` did not change the source. The benches compute the trim bits with `floor` and use `alter ename gain = value`.
- ngspice's `max` and `min` take one vector; two-argument forms fail. Vectors made in one plot are gone after the next analysis, so values that must survive are kept in `set` variables.
- `meas` does not take `vdb(a, b)`; the psrr bench measures a `let` vector.
